# ----------------------------------------------------------------------------
# test_tub.py    Tub diode areas and perimeters of the registers
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db
import pytest

from cestor import kit, spice, template, tub
from cestor.draw import write_gds

CASES = Path(__file__).parent / "cases"

# pass gates of CPFF_X1, four fingers on each Activ
PASS_FINGERS = 4
PASS_LENGTH  = 0.13

PARAMETER = re.compile(r"\.param (tub_(ab|pb|aw|pw)_([a-z0-9_]+)) += (\S+)")


@pytest.fixture(scope="module")
def cpff_x1_gds(layout_source, tmp_path_factory):
    path = tmp_path_factory.mktemp("tub") / "CPFF_X1.gds"
    cell, _ = layout_source("CPFF_X1").build()
    cell.write(path)
    return path


def box_gds(path, name, layers):
    """A one-cell GDS of boxes in um, by kit layer name."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in layers.items():
        index = layout.layer(*kit.layer(layer))
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    write_gds(layout, path)
    return path


def parse(text):
    """Every line of an include as a comment, a blank or one .param, values by name."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        found = PARAMETER.fullmatch(line)
        assert found, f"line {number} is not a .param line: {line!r}"
        assert found.group(1) not in values, f"{found.group(1)} is set twice"
        values[found.group(1)] = float(found.group(4))
    return values


# -------------------------------------------------------------- measuring ---

def test_cpff_x1_matches_the_hand_calculation(cpff_x1_gds):
    clearance = template.TUB_RING_ACTIV_CLEARANCE
    ring = template.TUB_RING_WIDTH

    # iso Activ row: tap, then the SB and S pass gate Activ
    tap = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    pitch = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.f") + PASS_LENGTH
    pass_gate = 2 * kit.rule("Cnt.c") + kit.rule("Cnt.a") + PASS_FINGERS * pitch
    row = tap + 2 * (kit.rule("Act.b") + pass_gate)

    # opening around the row, nBuLay a ring wider
    well_width = row + 2 * clearance
    well_height = template.ISO_ACTIV_SPAN[1] - template.ISO_ACTIV_SPAN[0] + 2 * clearance
    nbulay_width = well_width + 2 * ring
    nbulay_height = template.NBULAY_SPAN[1] - template.NBULAY_SPAN[0]
    assert (round(nbulay_width, 3), round(nbulay_height, 3)) == (8.18, 3.26)
    assert (round(well_width, 3), round(well_height, 3)) == (6.18, 1.41)

    measured = tub.measure(cpff_x1_gds)
    assert measured.cell == "CPFF_X1"
    assert measured.nbulay_area == pytest.approx(nbulay_width * nbulay_height, abs=1e-6)
    assert measured.nbulay_perimeter == pytest.approx(2 * (nbulay_width + nbulay_height), abs=1e-6)
    assert measured.well_area == pytest.approx(well_width * well_height, abs=1e-6)
    assert measured.well_perimeter == pytest.approx(2 * (well_width + well_height), abs=1e-6)


def test_parameters_are_in_si_units(cpff_x1_gds):
    found = tub.measure(cpff_x1_gds).parameters()
    assert found["ab"] == pytest.approx(26.6668e-12, rel=1e-9)
    assert found["pb"] == pytest.approx(22.88e-6, rel=1e-9)
    assert found["aw"] == pytest.approx(8.7138e-12, rel=1e-9)
    assert found["pw"] == pytest.approx(15.18e-6, rel=1e-9)


def test_tub_in_a_placed_cell_is_measured(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, inner = layout.create_cell("HOLDER"), layout.create_cell("INNER")
    inner.shapes(layout.layer(*kit.layer("nBuLay"))).insert(db.DBox(0, 0, 4, 3))
    well = layout.layer(*kit.layer("NWell"))
    for box in ((0, 0, 4, 1), (0, 2, 4, 3), (0, 1, 1, 2), (3, 1, 4, 2)):
        inner.shapes(well).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(10, 5))))
    write_gds(layout, tmp_path / "HOLDER.gds")

    measured = tub.measure(tmp_path / "HOLDER.gds")
    assert (measured.nbulay_area, measured.nbulay_perimeter) == pytest.approx((12, 14))
    assert (measured.well_area, measured.well_perimeter) == pytest.approx((2, 6))


# --------------------------------------------------------------- refusals ---

def test_cell_without_a_tub_is_refused(layout_source, tmp_path):
    path = tmp_path / "AON_NOR.gds"
    layout_source("AON_NOR").build().write(path)
    with pytest.raises(tub.TubError, match=r"AON_NOR in .*AON_NOR\.gds has no nBuLay"):
        tub.measure(path)


@pytest.mark.parametrize("layers, words", [
    ({"nBuLay": [(0, 0, 4, 3), (6, 0, 10, 3)], "NWell": [(0, 0, 10, 1)]}, "2 separate nBuLay"),
    ({"nBuLay": [(0, 0, 4, 3)], "NWell": [(-1, -1, 5, 4)]}, "no p-well opening"),
    ({"nBuLay": [(0, 0, 7, 3)], "NWell": [(0, 0, 7, 1), (0, 2, 7, 3), (0, 1, 1, 2), (3, 1, 4, 2), (6, 1, 7, 2)]},
     "2 openings"),
    ({"nBuLay": [(0, 0, 4, 3)], "NWell": [(0, 0, 4, 1), (0, 2, 4, 3), (0, 1, 1, 2)]}, "reaches the nBuLay edge"),
])
def test_tub_that_is_not_one_isolated_well_is_refused(tmp_path, layers, words):
    path = box_gds(tmp_path / "ODD.gds", "ODD", layers)
    with pytest.raises(tub.TubError, match=rf"ODD.*{words}"):
        tub.measure(path)


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(tub.TubError, match=r"CPFF_X1: slice layout .* is missing"):
        tub.measure(tmp_path / "CPFF_X1.gds")


def test_garbled_layout_is_refused():
    with pytest.raises(tub.TubError, match="cannot be read"):
        tub.measure(CASES / "cpff_x1_garbled_gds.txt", "CPFF_X1")


def test_cut_short_layout_is_refused(cpff_x1_gds, tmp_path):
    path = tmp_path / "CPFF_X1.gds"
    path.write_bytes(cpff_x1_gds.read_bytes()[:4000])
    with pytest.raises(tub.TubError, match="cannot be read"):
        tub.measure(path)


def test_layout_without_the_named_cell_is_refused(cpff_x1_gds):
    with pytest.raises(tub.TubError, match="has no cell CPFF_X2"):
        tub.measure(cpff_x1_gds, "CPFF_X2")


# ---------------------------------------------------------------- include ---

def test_include_reads_back(cpff_x1_gds, tmp_path):
    other = box_gds(tmp_path / "SMALL.gds", "SMALL",
                    {"nBuLay": [(0, 0, 4, 3)], "NWell": [(0, 0, 4, 1), (0, 2, 4, 3), (0, 1, 1, 2), (3, 1, 4, 2)]})
    out = tmp_path / "standby" / "tubs.inc"
    measured = tub.write(out, [cpff_x1_gds, other])

    text = out.read_text()
    assert text.splitlines()[0] == f"* Tub diodes of the Cestor registers, written by {tub.GENERATOR}"
    values = parse(text)
    assert len(values) == 8
    for cell in measured:
        for kind, value in cell.parameters().items():
            assert values[f"tub_{kind}_{cell.cell.lower()}"] == pytest.approx(value, rel=1e-9)
    assert values["tub_aw_small"] == pytest.approx(2e-12) and values["tub_pw_small"] == pytest.approx(6e-6)


def test_include_is_read_by_ngspice(cpff_x1_gds, tmp_path):
    include = tmp_path / "tubs.inc"
    tub.write(include, [cpff_x1_gds])
    diodes = kit.kit_root() / spice.MODEL_FOLDER / "diodes.lib"

    def isolbox(name, scale):
        values = " ".join(f"{kind}={{{scale}*tub_{kind}_cpff_x1}}" for kind in ("aw", "pw", "ab", "pb"))
        return f"x{name} 0 well_{name} 0 isolbox {values}"

    # The doubled tub must draw twice the current. At 27 C the default gmin of
    # each junction carries more than the diodes, so gmin is lowered and the
    # tubs are run at 125 C.
    deck = "\n".join([
        "tub include in ngspice",
        f".include {diodes}",
        f".include {include}",
        ".option gmin=1e-18",
        ".temp 125",
        "vone well_one 0 1.2",
        "vtwo well_two 0 1.2",
        isolbox("one", 1),
        isolbox("two", 2),
        ".control", "op", "let one = -i(vone)", "let two = -i(vtwo)", "print one", "print two", ".endc",
        ".end", ""])
    found = spice.figures(spice.run(deck, tmp_path / "run"), ["one", "two"])
    assert found["one"] > 0
    assert found["two"] == pytest.approx(2 * found["one"], rel=0.02)


def test_same_cell_twice_is_refused(cpff_x1_gds, tmp_path):
    with pytest.raises(tub.TubError, match="given twice"):
        tub.write(tmp_path / "tubs.inc", [cpff_x1_gds, cpff_x1_gds])
    assert not (tmp_path / "tubs.inc").exists()


def test_command_line_refusal(tmp_path, capsys):
    out = tmp_path / "tubs.inc"
    assert tub.main([str(out), str(tmp_path / "CPFF_X1.gds")]) == 1
    assert capsys.readouterr().err.startswith("tub: CPFF_X1: slice layout ")
    assert not out.exists()
