# ----------------------------------------------------------------------------
# test_layouts.py    Layout sources refuse sizes that do not fit
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from cestor import cdl, register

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

def schematic_with(tmp_path, device, key, value, name="CPFF_X1"):
    """A copy of a register's schematic with one device parameter changed."""
    text = (ROOT / f"cdl/{name}.cdl").read_text()
    changed = re.sub(rf"(?m)^({device} .*? {key}=)\S+", rf"\g<1>{value}", text)
    assert changed != text
    path = tmp_path / f"{name}.cdl"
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
    module.check_rooms(cdl.subcircuit(path, "CPFF_X1"))


def test_cpff_x1_refuses_a_frame_too_narrow(monkeypatch, layout_source):
    module = layout_source("CPFF_X1")
    monkeypatch.setattr(module, "SITES", module.SITES - 1)
    with pytest.raises(ValueError, match="past the"):
        module.build()


# ------------------------------------------------------ CPFF_X2, CPLT_X1 ---

@pytest.mark.parametrize("name, clock", [("CPFF_X2", "CLK"), ("CPLT_X1", "GATE")])
def test_register_builds_with_its_pins_and_labels(layout_source, name, clock):
    cell, info = layout_source(name).build()
    assert set(cell.pins) == {"D", clock, "SC_FF", "Q", "VBN", "VGND", "VDD", "VSS"}
    labels = {shape.text.string for shape in cell.cell.shapes(cell.index("Metal1.text")).each() if shape.is_text()}
    assert {"S", "SB"} <= labels
    assert len(cell.tubs) == 1 and info["right"] <= cell.width


@pytest.mark.parametrize("name", ["CPFF_X2", "CPLT_X1"])
def test_register_refuses_a_frame_too_narrow(monkeypatch, layout_source, name):
    module = layout_source(name)
    monkeypatch.setattr(module, "SITES", module.SITES - 1)
    with pytest.raises(ValueError, match="past the"):
        module.build()


def test_latch_refuses_the_flip_flop_delay_and_the_flip_flop_needs_it(tmp_path, monkeypatch, layout_source):
    text = (ROOT / "cdl/CPFF_X1.cdl").read_text()
    latch = tmp_path / "CPLT_X1.cdl"
    latch.write_text(text.replace("CPFF_X1 D CLK", "CPLT_X1 D GATE").replace("D:I CLK:I", "D:I GATE:I")
                     .replace(" CLK ", " GATE "))
    module = layout_source("CPLT_X1")
    monkeypatch.setattr(module, "SCHEMATIC", latch)
    with pytest.raises(ValueError, match=r"adds \['MNI2', 'MPI2'\]"):
        module.build()
    flip_flop = tmp_path / "CPFF_X1.cdl"
    flip_flop.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("MPI2", "MNI2"))))
    module = layout_source("CPFF_X1")
    monkeypatch.setattr(module, "SCHEMATIC", flip_flop)
    with pytest.raises(ValueError, match=r"lacks \['MNI2', 'MPI2'\]"):
        module.build()


def test_cpff_x2_refuses_a_driver_of_one_finger(tmp_path, monkeypatch, layout_source):
    text = (ROOT / "cdl/CPFF_X2.cdl").read_text()
    single = text.replace("w=2.24u l=0.13u ng=2", "w=1.12u l=0.13u ng=1")
    assert single != text
    path = tmp_path / "CPFF_X2.cdl"
    path.write_text(single)
    module = layout_source("CPFF_X2")
    monkeypatch.setattr(module, "SCHEMATIC", path)
    with pytest.raises(ValueError, match="MPQ and MNQ must have 2 fingers"):
        module.build()


def test_latch_mp1_fingers_at_and_past_the_hv_row(tmp_path, layout_source):
    module = layout_source("CPLT_X1")
    at_limit = cdl.subcircuit(ROOT / "cdl/CPLT_X1.cdl", "CPLT_X1")
    assert round(at_limit.device("MP1").um("w") / at_limit.device("MP1").fingers, 3) == 0.64
    module.check_rooms(at_limit)
    past = cdl.subcircuit(schematic_with(tmp_path, "MP1", "w", "3.25u", "CPLT_X1"), "CPLT_X1")
    with pytest.raises(ValueError, match="MP1 fingers of 0.65 um do not fit the hv PMOS row"):
        module.check_rooms(past)


@pytest.mark.parametrize("clock, drive, words", [("CK", 1, "neither CLK nor GATE"), ("CLK", 3, "3 fingers")])
def test_register_refuses_a_member_it_does_not_draw(clock, drive, words):
    with pytest.raises(ValueError, match=words):
        register.Register("CPFF_X4", 60, ROOT / "cdl/CPFF_X1.cdl", clock=clock, drive=drive)
