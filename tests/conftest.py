"""Shared fixtures for the nepcorr tests"""

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def needs_magic():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, and these tests need it")
