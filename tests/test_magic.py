"""Magic batch runs and their failure lines"""

import pytest

from nepcorr import magic
from nepcorr.primitives import PTapRing
from nepcorr.tcl import Script


def test_clean_log_passes():
    assert magic.failure_line("Loading sky130A\nNEPCORR BBOX 0 0 1 1\nNEPCORR DONE\n") is None


def test_error_line_is_reported():
    log = "Loading\nError parsing \"x.tcl\": invalid command name \"pant\"\nNEPCORR DONE\n"
    assert magic.failure_line(log).startswith("Error parsing")


def test_generator_complaint_is_reported():
    log = "Mcon width must be at least 0.17um\nNEPCORR DONE\n"
    assert "must be at least" in magic.failure_line(log)


def test_log_without_end_marker_fails():
    assert "stopped before its end" in magic.failure_line("Loading sky130A\n")


def test_empty_log_fails():
    assert magic.failure_line("") is not None


def test_garbled_script_fails_the_build(tmp_path, needs_magic):
    print("drawing a cell whose Tcl holds a garbled command")
    script = Script("garbled")
    script.add("box values 0um 0um 1um 1um")
    script.add("paint nosuchlayer")
    script.add("pant m1 {")
    with pytest.raises(magic.MagicError) as caught:
        magic.run("garbled", script.text(), tmp_path)
    assert "garbled" in str(caught.value)
    assert not (tmp_path / "mag" / "garbled.mag").exists()


def test_unbalanced_script_fails_the_build(tmp_path, needs_magic):
    with pytest.raises(magic.MagicError):
        magic.run("unbalanced", "if {[catch {\n box values 0 0 1 1\n", tmp_path)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.run("ring", PTapRing().magic_tcl(), tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="no magicrc"):
        magic.rcfile()


def test_ring_builds_mag_gds_and_spice(tmp_path, needs_magic):
    print("drawing the default ring into a scratch build folder")
    paths = PTapRing().build(tmp_path)
    for key in ("mag", "gds", "spice", "log"):
        assert paths[key].is_file(), key
    mag = paths["mag"].read_text()
    assert "rlabel metal1" in mag and " VSS" in mag
    assert "NEPCORR DONE" in paths["log"].read_text()


def test_missing_layout_fails_extraction(tmp_path):
    with pytest.raises(magic.MagicError, match="no layout"):
        magic.extract("ptap_ring", tmp_path)
