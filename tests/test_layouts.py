# ----------------------------------------------------------------------------
# test_layouts.py    Layout sources refuse sizes that do not fit
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["AON_NOR", "FOOT_SLP"])
def test_cell_builds_from_its_schematic(name, layout_source):
    cell = layout_source(name).build()
    assert cell.cell.name == name and {"VDD", "VSS"} <= set(cell.pins)


@pytest.mark.parametrize("name, case", [("AON_NOR", "aon_nor_wide.cdl"), ("FOOT_SLP", "foot_slp_wide.cdl")])
def test_device_just_too_wide_is_refused(name, case, monkeypatch, layout_source):
    module = layout_source(name)
    monkeypatch.setattr(module, "SCHEMATIC", CASES / case)
    with pytest.raises(ValueError, match="fit"):
        module.build()
