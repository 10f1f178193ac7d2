# ----------------------------------------------------------------------------
# test_foot_tri.py    FOOT_TRI layout from its schematic, and its refusals
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from cestor import cdl, template

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
SCHEMATIC = ROOT / "cdl/FOOT_TRI.cdl"
BENCH = ROOT / "bench/foot_tri.sp"


def schematic_with(tmp_path, changes):
    """A copy of the FOOT_TRI schematic with device parameters changed."""
    text = SCHEMATIC.read_text()
    for device, key, value in changes:
        changed = re.sub(rf"(?m)^({device} .*? {key}=)\S+", rf"\g<1>{value}", text)
        assert changed != text
        text = changed
    path = tmp_path / "FOOT_TRI.cdl"
    path.write_text(text)
    return path


@pytest.fixture
def source(layout_source):
    return layout_source("FOOT_TRI")


def refused(module, monkeypatch, path, words):
    monkeypatch.setattr(module, "SCHEMATIC", path)
    with pytest.raises(ValueError, match=words):
        module.build()


# ------------------------------------------------------------- drawn ---

def test_builds_from_its_schematic(source):
    cell = source.build()
    assert set(cell.pins) == {"SLEEP", "DROWSY", "VGND", "VDD", "VSS"}
    assert template.sites(cell.width) == source.SITES


def test_control_pins_on_even_free_tracks(source):
    cell = source.build()
    for net in ("SLEEP", "DROWSY"):
        (metal, (x0, _, x1, _)), = cell.pins[net]
        track = round((x0 + x1) / 2 / template.TRACK_PITCH - 0.5)
        assert metal == "Metal2" and track % 2 == 0 and track not in template.TRACK_OWNERS
        assert template.track_x(track) == pytest.approx((x0 + x1) / 2)


@pytest.mark.parametrize("changes", [
    [("MD1", "w", "0.36u"), ("MS2", "w", "0.36u")],
    [("MD2", "w", "0.36u"), ("MNI", "w", "0.36u")],
])
def test_nmos_row_takes_a_finger_at_its_limit(tmp_path, monkeypatch, source, changes):
    monkeypatch.setattr(source, "SCHEMATIC", schematic_with(tmp_path, changes))
    source.build()


# ---------------------------------------------------------- refusals ---

@pytest.mark.parametrize("case, words", [
    ("foot_tri_wide_switch.cdl", "MS of 2.01 um do not fit"),
    ("foot_tri_wide_pullup.cdl", "MS1 of 0.65 um do not fit the hv PMOS row"),
    ("foot_tri_wide_control.cdl", "MS2 of 0.37 um do not fit the hv NMOS row"),
])
def test_device_just_too_wide_is_refused(monkeypatch, source, case, words):
    refused(source, monkeypatch, CASES / case, words)


@pytest.mark.parametrize("changes, words", [
    ([("MNI", "w", "0.37u"), ("MD2", "w", "0.37u")], "MD2 of 0.37 um do not fit the hv NMOS row"),
    ([("MD2", "w", "0.29u")], "MD2 and MNI share one Activ"),
    ([("MS2", "w", "0.31u")], "MD1 and MS2 share one Activ"),
    ([("MPI", "w", "0.63u")], "MPI shares one Activ with MS1"),
    ([("MS1", "w", "1.92u"), ("MS1", "ng", "3")], "even number of fingers, four or more, not 3"),
    ([("MS1", "w", "1.28u"), ("MS1", "ng", "2")], "even number of fingers, four or more, not 2"),
    ([("MD1", "ng", "2"), ("MD1", "w", "0.6u")], "MD1 is drawn with one finger"),
    ([("MPI", "l", "0.5u")], "one length"),
    ([("MS2", "m", "2")], "MS2 has m = 2, the layout draws m = 1"),
])
def test_schematic_it_is_not_drawn_for_is_refused(tmp_path, monkeypatch, source, changes, words):
    refused(source, monkeypatch, schematic_with(tmp_path, changes), words)


def test_wrong_device_model_is_refused(tmp_path, monkeypatch, source):
    text = re.sub(r"(?m)^(MS1 .*?)sg13_hv_pmos", r"\1sg13_lv_pmos", SCHEMATIC.read_text())
    path = tmp_path / "FOOT_TRI.cdl"
    path.write_text(text)
    refused(source, monkeypatch, path, "MS1 is sg13_lv_pmos, the layout draws sg13_hv_pmos")


def test_frame_too_narrow_is_refused(monkeypatch, source):
    monkeypatch.setattr(source, "SITES", source.SITES - 1)
    with pytest.raises(ValueError, match="does not fit in 50 sites"):
        source.build()


# ------------------------------------------------------- bad inputs ---

def test_missing_device_is_refused(tmp_path, monkeypatch, source):
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("MNI "))
    path = tmp_path / "FOOT_TRI.cdl"
    path.write_text(text + "\n")
    refused(source, monkeypatch, path, "has no device MNI")


def test_missing_schematic_is_refused(tmp_path, monkeypatch, source):
    refused(source, monkeypatch, tmp_path / "FOOT_TRI.cdl", "is missing")


def test_garbled_size_is_refused(tmp_path, monkeypatch, source):
    refused(source, monkeypatch, schematic_with(tmp_path, [("MS1", "w", "2.5x6u")]), "is not a number")


def test_cdl_error_is_a_value_error():
    assert issubclass(cdl.CdlError, ValueError)


# ------------------------------------------------------------- bench ---

def test_bench_width_is_the_schematic_width():
    # the deck runs on the extracted netlist, so it carries its own copy
    found = re.findall(r"(?m)^let gate_um = (\S+)$", BENCH.read_text())
    assert found and float(found[0]) == cdl.subcircuit(SCHEMATIC, "FOOT_TRI").device("MS").um("w")
