"""Figures of a finished sign-off run against the library's own"""

import json

import pytest

from conftest import ROOT
from nepcorr.primitives import default_cells

REPORT = ROOT / "build" / "signoff" / "nepcorr" / "report.json"

pytestmark = pytest.mark.after_signoff


def figures():
    if not REPORT.is_file():
        pytest.fail(f"no sign-off report at {REPORT}; run signoff first")
    report = json.loads(REPORT.read_text())
    if "figures" not in report:
        pytest.fail("the sign-off report has no figures section")
    return report["figures"]


@pytest.mark.parametrize("cell", default_cells(), ids=lambda cell: cell.cell)
def test_footprint_matches_signoff_area(cell):
    key = f"{cell.cell}.area_um2"
    values = figures()
    assert key in values, f"sign-off measured no {key}"
    print(f"{cell.cell}: footprint {cell.footprint_um2:.3f} um2, sign-off {values[key]:.3f} um2")
    assert cell.footprint_um2 == pytest.approx(values[key], rel=0.01)
