# ----------------------------------------------------------------------------
# test_arrays.py    Abutment arrays of the tub slices
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import klayout.db as db
import pytest

from cestor import arrays, cdl, kit, template, tub_arrays
from cestor.draw import Slice

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def source(layout_source):
    return layout_source("ISO_ACCEPT")


@pytest.fixture(scope="module")
def kit_layout():
    return arrays.kit_cells()


def placements(array, name):
    """(x, flipped) of every instance of a cell in the top cell, in um."""
    found = []
    for instance in array.top.each_inst():
        if instance.cell.name == name:
            trans = instance.dcplx_trans
            found.append((round(trans.disp.x, 3), trans.is_mirror(), round(trans.disp.y, 3)))
    return found


# ---------------------------------------------------------------- helpers ---

def test_fillers_make_up_the_sites():
    assert arrays.fillers(15) == ["sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1"]
    assert arrays.fillers(0) == []


@pytest.mark.parametrize("tub, period, spacer", [(19, 27, 0), (18, 27, 1), (20, 2, 1), (21, 3, 1), (19, 2, 0)])
def test_spacer_makes_the_pitch_coprime(tub, period, spacer):
    assert arrays.spacer_for(tub, period) == spacer


def test_island_rules(kit_layout):
    array = arrays.Array("GUARD", kit_layout.cell("sg13g2_fill_8"))
    with pytest.raises(arrays.ArrayError, match="needs an island"):
        array.row(0, 0, ["sg13g2_fill_8"])
    with pytest.raises(arrays.ArrayError, match="names no rule"):
        array.island("a", "fail")
    with pytest.raises(arrays.ArrayError, match="not one of"):
        array.island("a", "dirty")
    array.island("a")
    with pytest.raises(arrays.ArrayError, match="named twice"):
        array.island("a")
    with pytest.raises(arrays.ArrayError, match="was not added"):
        array.row(0, 0, ["sg13g2_inv_1"])


def test_write_needs_an_island(tmp_path):
    with pytest.raises(arrays.ArrayError, match="no island"):
        arrays.Array("EMPTY").write(tmp_path / "empty.gds")


# ----------------------------------------------------------------- arrays ---

def test_tubs_meet_every_offset_of_each_kit_cell(source, kit_layout):
    cell, _ = source.build()
    array = arrays.Array("ARRAYS", kit_layout.cell(arrays.END_CELL))
    array.add(cell.cell)
    arrays.kit_islands(array, cell.cell, kit_layout)
    array.close()
    for island, kit_name in zip(array.islands, arrays.KIT_NEIGHBOURS):
        def inside(found):
            return [x for x, _, _ in found if island["x0"] <= x <= island["x1"]]

        period = arrays.sites_of(kit_layout.cell(kit_name))
        above = inside(item for item in placements(array, kit_name) if item[1] and item[2] > 0)
        offsets = {round((x - min(above)) / template.SITE_WIDTH) % period
                   for x in inside(placements(array, source.NAME))}
        assert offsets == set(range(period)), kit_name


def test_self_island_meets_every_offset_across_vss(source, kit_layout):
    cell, _ = source.build()
    array = arrays.Array("SELF", kit_layout.cell(arrays.END_CELL))
    array.add(cell.cell)
    arrays.self_island(array, cell.cell, kit_layout)
    tub = arrays.sites_of(cell.cell)
    below = [x for x, mirror, y in placements(array, source.NAME) if mirror and y == 0]
    above = [x for x, mirror, y in placements(array, source.NAME) if not mirror]
    assert len(below) == tub
    offsets = {round((x - min(above)) / template.SITE_WIDTH) % tub for x in below}
    assert offsets == set(range(tub))


def test_islands_are_written_beside_the_layout(source, kit_layout, layout_source, tmp_path):
    cell, _ = source.build()
    footer = tmp_path / "FOOT_SLP.gds"
    layout_source("FOOT_SLP").build().write(footer)
    source.control_arrays(cell, kit_layout, footer).write(tmp_path / "controls.gds")
    islands = json.loads((tmp_path / "controls.islands.json").read_text())
    failing = {island["name"]: island["required"] for island in islands if island["expect"] == "fail"}
    assert failing == {"over_vdd_1": ["NBL.b"], "over_vdd_6": ["NBL.b"], "footer_over_vdd": ["NBL.e"],
                       "stack4": ["NBL.c"]}
    spans = sorted((island["x0"], island["x1"]) for island in islands)
    assert all(left[1] < right[0] for left, right in zip(spans, spans[1:]))


def test_self_island_joins_the_vdd_rails(source, kit_layout):
    cell, _ = source.build()
    array = arrays.Array("SELF", kit_layout.cell(arrays.END_CELL))
    array.add(cell.cell)
    arrays.self_island(array, cell.cell, kit_layout)
    array.close()
    metal2 = array.layout.find_layer(*kit.layer("Metal2"))
    strap = db.Region(array.top.shapes(metal2)).bbox().to_dtype(array.layout.dbu)
    assert strap.bottom < -template.ROW_HEIGHT < template.ROW_HEIGHT < strap.top


@pytest.mark.parametrize("offset", range(arrays.ROW_OFFSETS))
def test_kit_row_covers_the_shifted_slice(source, kit_layout, offset):
    cell, _ = source.build()
    array, count = arrays.kit_row_over(cell.cell, kit_layout, offset, f"ROW_{offset}")
    inverters = placements(array, arrays.ROW_CELL)
    assert len(inverters) == count and all(mirror for _, mirror, _ in inverters)
    row = count * arrays.sites_of(kit_layout.cell(arrays.ROW_CELL))
    assert offset + arrays.sites_of(cell.cell) <= row


# ------------------------------------------------------------- generator ---

def plain_slice(path):
    """A framed slice with no tub."""
    cell = Slice("PLAIN", 4)
    cell.frame()
    cell.write(path)
    return path


def test_missing_slice_layout_is_refused(tmp_path, capsys):
    status = tub_arrays.main([str(tmp_path / "CPFF_X1.gds"), "CPFF_X1", str(tmp_path / "out")])
    assert status == 1
    assert "CPFF_X1.gds is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_cell_is_refused(tmp_path):
    with pytest.raises(arrays.ArrayError, match="has no cell CPFF_X1"):
        tub_arrays.read_slice(plain_slice(tmp_path / "plain.gds"), "CPFF_X1")


def test_slice_without_nbulay_is_refused(tmp_path, capsys):
    gds = plain_slice(tmp_path / "plain.gds")
    status = tub_arrays.main([str(gds), "PLAIN", str(tmp_path / "out"), "--cdl", str(CASES / "inverter.cdl")])
    assert status == 1
    assert "PLAIN in" in capsys.readouterr().err and not (tmp_path / "out").exists()
    with pytest.raises(arrays.ArrayError, match="no nBuLay, so it is not a tub slice"):
        tub_arrays.read_slice(gds, "PLAIN")


def test_missing_schematic_is_refused(source, tmp_path, capsys):
    gds = tmp_path / "ISO_ACCEPT.gds"
    source.build()[0].write(gds)
    status = tub_arrays.main([str(gds), "ISO_ACCEPT", str(tmp_path / "out"), "--cdl", str(tmp_path / "none.cdl")])
    assert status == 1
    assert "none.cdl is missing" in capsys.readouterr().err


def test_only_lv_pmos_are_counted_per_finger_and_multiple():
    assert tub_arrays.lv_pmos(CASES / "pmos_lv_hv.cdl", "PMOS_MIX") == 4


def test_nested_schematic_is_refused():
    with pytest.raises(cdl.CdlError, match="only a flat schematic"):
        tub_arrays.lv_pmos(CASES / "pmos_nested.cdl", "BUF")


def test_generator_writes_arrays_and_rows(source, tmp_path):
    gds = tmp_path / "ISO_ACCEPT.gds"
    source.build()[0].write(gds)
    folder = tmp_path / "ISO_ACCEPT"
    status = tub_arrays.main([str(gds), "ISO_ACCEPT", str(folder), "--cdl", str(ROOT / "cdl/ISO_ACCEPT.cdl")])
    assert status == 0
    islands = json.loads((folder / "arrays.islands.json").read_text())
    assert [island["name"] for island in islands] == ["kit_fill_2", "kit_inv_1", "kit_dfrbpq_1", "self"]
    assert all(island["expect"] == "clean" for island in islands)
    stems = [f"inv_row_{offset}" for offset in range(arrays.ROW_OFFSETS)]
    rows = sorted(path.name for path in (folder / "magic").iterdir())
    assert rows == [f"{stem}.{suffix}" for stem in stems for suffix in ("gds", "pmos")]

    # 7 inverters over 19 sites at each offset, and the slice's MPA and MPB
    assert {(folder / "magic" / f"{stem}.pmos").read_text() for stem in stems} == {"9\n"}
