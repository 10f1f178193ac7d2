# ----------------------------------------------------------------------------
# test_cdl.py    Schematic reader
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cestor import cdl

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def test_footer_switch_sizes():
    switch = cdl.subcircuit(ROOT / "cdl/FOOT_SLP.cdl", "FOOT_SLP").device("MS")
    assert (switch.model, switch.um("w"), switch.um("l"), switch.fingers) == ("sg13_hv_nmos", 40.0, 0.45, 20)


def test_numbers():
    assert cdl.number("740.00n") == pytest.approx(0.74e-6)
    assert cdl.number("1.3u") == pytest.approx(1.3e-6)
    assert cdl.number("2meg") == pytest.approx(2e6)
    with pytest.raises(cdl.CdlError):
        cdl.number("1.3x")


@pytest.mark.parametrize("case, words", [
    ("unknown_device.cdl", "nokit_nmos"),
    ("garbled_size.cdl", "'wide' is not a number"),
    ("unclosed.cdl", "no .ENDS"),
])
def test_bad_schematics_fail(case, words):
    with pytest.raises(cdl.CdlError, match=words):
        cdl.read(CASES / case)


def test_port_without_direction_fails():
    with pytest.raises(cdl.CdlError, match="B"):
        cdl.subcircuit(CASES / "no_pininfo.cdl", "NOPIN")


def test_missing_schematic_and_cell_fail(tmp_path):
    with pytest.raises(cdl.CdlError, match="missing"):
        cdl.read(tmp_path / "none.cdl")
    with pytest.raises(cdl.CdlError, match="no .SUBCKT"):
        cdl.subcircuit(ROOT / "cdl/AON_NOR.cdl", "AON_NAND")
