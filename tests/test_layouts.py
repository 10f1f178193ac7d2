# ----------------------------------------------------------------------------
# test_layouts.py    Layout sources refuse sizes that do not fit
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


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


# ---------------------------------------------------------------- CPFF_X1 ---

def schematic_with(tmp_path, device, key, value):
    """A copy of the CPFF_X1 schematic with one device parameter changed."""
    text = (ROOT / "cdl/CPFF_X1.cdl").read_text()
    changed = re.sub(rf"(?m)^({device} .*? {key}=)\S+", rf"\g<1>{value}", text)
    assert changed != text
    path = tmp_path / "CPFF_X1.cdl"
    path.write_text(changed)
    return path


def test_cpff_x1_builds_with_its_pins_and_labels(layout_source):
    cell, info = layout_source("CPFF_X1").build()
    assert set(cell.pins) == {"D", "CLK", "SC_FF", "Q", "VBN", "VGND", "VDD", "VSS"}
    labels = {shape.text.string for shape in cell.cell.shapes(cell.index("Metal1.text")).each() if shape.is_text()}
    assert {"S", "SB"} <= labels
    assert len(cell.tubs) == 1 and info["right"] <= cell.width


@pytest.mark.parametrize("device, key, value, words", [
    ("MN1", "w", "1.28u", "do not fill the iso Activ"),
    ("MN3", "w", "1.2u", "must equal MN1"),
    ("MNC2", "w", "0.32u", "must equal the other side"),
    ("MNB", "w", "0.64u", "MNA and MNB share one Activ"),
    ("MND", "w", "1.9u", "do not fit the lv NMOS row"),
    ("MNI1", "w", "0.66u", "do not fit the raised lv NMOS row"),
    ("MPC1", "w", "1.3u", "do not fit the hv PMOS row"),
    ("MNC1", "w", "0.37u", "do not fit the hv NMOS row"),
])
def test_cpff_x1_refuses_a_schematic_it_is_not_drawn_for(tmp_path, monkeypatch, layout_source, device, key, value,
                                                         words):
    module = layout_source("CPFF_X1")
    monkeypatch.setattr(module, "SCHEMATIC", schematic_with(tmp_path, device, key, value))
    with pytest.raises(ValueError, match=words):
        module.build()


@pytest.mark.parametrize("device, value", [("MND", "1.88u"), ("MNI1", "0.64u"), ("MPC1", "1.28u"),
                                           ("MNC1", "0.36u")])
def test_cpff_x1_rows_take_a_finger_at_their_limit(tmp_path, layout_source, device, value):
    module = layout_source("CPFF_X1")
    path = schematic_with(tmp_path, device, "w", value)
    module.check_rooms(module.cdl.subcircuit(path, "CPFF_X1"))


def test_cpff_x1_refuses_a_frame_too_narrow(monkeypatch, layout_source):
    module = layout_source("CPFF_X1")
    monkeypatch.setattr(module, "SITES", module.SITES - 1)
    with pytest.raises(ValueError, match="past the"):
        module.build()
