# ----------------------------------------------------------------------------
# test_draw_lef.py    Drawing guards and the LEF writer
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cestor import lef, template
from cestor.draw import Slice, psd_side_clearance

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "inverter.cdl"


def inverter(pins=("A", "Y"), sites=3):
    cell = Slice("INV", sites)
    cell.frame()
    cell.mos("n", 0.31, 0.50, 0.74, 0.13, 1, ["VSS", "Y"])
    cell.mos("p", 0.31, 2.10, 1.12, 0.13, 1, ["VDD", "Y"])
    if "A" in pins:
        cell.pin("Metal1", "A", 0.20, 1.50, 0.40, 1.90)
    if "Y" in pins:
        cell.pin("Metal1", "Y", 0.90, 0.60, 1.06, 3.10)
    return cell


def written(tmp_path, cell):
    path = tmp_path / f"{cell.name}.gds"
    cell.write(path)
    return path


# ---------------------------------------------------------------- guards ---

def test_gate_just_under_the_kit_length_fails():
    cell = Slice("SHORT", 4)
    cell.mos("n", 0.31, 0.50, 0.74, 0.13, 1, ["VSS", "Y"])
    with pytest.raises(ValueError, match="under the kit"):
        cell.mos("n", 0.31, 0.50, 0.74, 0.125, 1, ["VSS", "Y"])
    with pytest.raises(ValueError, match="under the kit"):
        cell.mos("n", 2.00, 1.50, 0.74, 0.445, 1, ["VSS", "Y"], thick=True)


def test_thick_oxide_near_the_edge_fails():
    cell = Slice("OXIDE", 8)
    cell.mos("n", 0.70, 0.77, 1.0, 0.45, 1, ["VSS", "Y"], thick=True)
    with pytest.raises(ValueError, match="ThickGateOx"):
        cell.mos("n", 0.70, 0.76, 1.0, 0.45, 1, ["VSS", "Y"], thick=True)
    with pytest.raises(ValueError, match="ThickGateOx"):
        cell.mos("n", 0.69, 0.77, 1.0, 0.45, 1, ["VSS", "Y"], thick=True)


def test_fingers_and_nets_must_agree():
    with pytest.raises(ValueError, match="diffusion nets"):
        Slice("NETS", 4).mos("n", 0.31, 0.50, 0.74, 0.13, 2, ["VSS", "Y"])


# ------------------------------------------------------------------- lef ---

def test_lef_of_a_row_cell(tmp_path):
    text = lef.write(written(tmp_path, inverter()), SCHEMATIC, "INV")
    assert "SIZE 1.44 BY 3.78 ;" in text and "SITE CoreSite ;" in text
    assert text.index("PIN A") < text.index("PIN Y") < text.index("PIN VDD") < text.index("PIN VSS")
    assert "USE POWER ;" in text and "USE GROUND ;" in text and "OBS" in text


def test_lef_starts_with_the_writer_comment(tmp_path):
    path = written(tmp_path, inverter())
    output = tmp_path / "lef" / "INV.lef"
    assert lef.main([str(path), str(SCHEMATIC), "INV", str(output)]) == 0
    first, second = output.read_text().splitlines()[:2]
    assert first == "# Written by cestor.lef from the GDS and the CDL of INV; do not edit"
    assert second == "VERSION 5.7 ;"


def test_lef_refuses_a_port_without_pin(tmp_path):
    with pytest.raises(lef.LefError, match="port A"):
        lef.write(written(tmp_path, inverter(pins=("Y",))), SCHEMATIC, "INV")


def test_lef_refuses_a_label_that_is_no_port(tmp_path):
    cell = inverter()
    cell.pin("Metal1", "Z", 1.20, 1.50, 1.36, 1.90)
    with pytest.raises(lef.LefError, match="label Z"):
        lef.write(written(tmp_path, cell), SCHEMATIC, "INV")


def test_lef_keeps_an_inner_net_label_as_obstruction(tmp_path):
    cell = inverter()
    cell.box("Metal1", 1.20, 1.50, 1.36, 1.90)
    cell.text("Metal1.text", "S", 1.28, 1.70)
    text = lef.write(written(tmp_path, cell), SCHEMATIC, "INV")
    assert "PIN S" not in text and "RECT 1.2 1.5 1.36 1.9 ;" in text.split("  OBS")[1]


def test_lef_refuses_a_label_off_its_pin(tmp_path):
    cell = inverter()
    cell.text("Metal1.text", "A", 1.30, 2.80)
    with pytest.raises(lef.LefError, match="lies on no pin"):
        lef.write(written(tmp_path, cell), SCHEMATIC, "INV")


def test_lef_refuses_a_wrong_height(tmp_path):
    cell = inverter()
    cell.box("prBoundary.boundary", 0, 0, cell.width, template.ROW_HEIGHT + 0.48)
    with pytest.raises(lef.LefError, match="row height"):
        lef.write(written(tmp_path, cell), SCHEMATIC, "INV")


def test_lef_refuses_a_missing_cell_and_schematic(tmp_path):
    path = written(tmp_path, inverter())
    with pytest.raises(lef.LefError, match="no cell"):
        lef.write(path, SCHEMATIC, "BUF")
    assert lef.main([str(path), str(tmp_path / "none.cdl"), "INV", str(tmp_path / "INV.lef")]) == 1
    assert not (tmp_path / "INV.lef").exists()


# ------------------------------------------------------------------- tub ---

def test_tub_side_clearance_and_ring():
    cell = Slice("TUB", 19)
    cell.frame()
    tub = cell.tub(2.39, 3.56)
    assert tub["nbulay"] == pytest.approx((1.00, 0.82, 4.95, 4.08))
    with pytest.raises(ValueError, match="within 1.0 um of a side"):
        Slice("TUB", 19).tub(2.385, 3.56)
    with pytest.raises(ValueError, match="NWell ring is 0.995 um on the left, under 1.0 um"):
        Slice("TUB", 19).tub(2.39, 3.56, nbulay_x0=1.005)
    with pytest.raises(ValueError, match="NWell ring is 0.995 um on the right, under 1.0 um"):
        Slice("TUB", 19).tub(2.39, 3.56, nbulay_x1=4.945)


def test_thin_pplus_on_a_narrow_band_is_refused():
    cell = Slice("BAND", 19)
    cell.frame()
    cell.tub(2.39, 3.56)
    cell.check_thin_pplus()
    cell.mos("p", 5.30, 2.10, 1.12, 0.13, 1, ["VDD", "Z"])
    with pytest.raises(ValueError, match="near a narrow tub band"):
        cell.check_thin_pplus()


def test_psd_just_inside_the_side_clearance_is_refused():
    cell = Slice("SIDE", 10)
    cell.frame()
    clearance = psd_side_clearance()
    cell.box("pSD", 1.0, 1.8, cell.width - clearance, 3.5)
    cell.check_psd_sides()
    cell.box("pSD", 0.5, 1.8, cell.width - clearance + 0.005, 3.5)
    with pytest.raises(ValueError, match="from the right side"):
        cell.check_psd_sides()