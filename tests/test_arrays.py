# ----------------------------------------------------------------------------
# test_arrays.py    Abutment arrays of the acceptance study
# ----------------------------------------------------------------------------
import json

import pytest

from cestor import arrays, template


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
    array = arrays.Array("ARRAYS", kit_layout.cell(source.END_CELL))
    array.add(cell.cell)
    source.kit_islands(array, cell, kit_layout)
    array.close()
    for island, kit_name in zip(array.islands, source.KIT_NEIGHBOURS):
        def inside(found):
            return [x for x, _, _ in found if island["x0"] <= x <= island["x1"]]

        period = arrays.sites_of(kit_layout.cell(kit_name))
        above = inside(item for item in placements(array, kit_name) if item[1] and item[2] > 0)
        offsets = {round((x - min(above)) / template.SITE_WIDTH) % period
                   for x in inside(placements(array, source.NAME))}
        assert offsets == set(range(period)), kit_name


def test_self_island_meets_every_offset_across_vss(source, kit_layout):
    cell, _ = source.build()
    array = arrays.Array("SELF", kit_layout.cell(source.END_CELL))
    array.add(cell.cell)
    source.self_island(array, cell, kit_layout)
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

