# ----------------------------------------------------------------------------
# test_footer_arrays.py    Footer NWell strip and footer abutment arrays
# ----------------------------------------------------------------------------
import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cestor import arrays, footer_arrays, kit, markers, template
from cestor.draw import Slice

ROOT  = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
FAULT = Path(__file__).parent / "faults" / "foot_slp_no_strip.patch"


@pytest.fixture(scope="module")
def footer(layout_source):
    return layout_source("FOOT_SLP")


@pytest.fixture(scope="module")
def footer_gds(footer, tmp_path_factory):
    path = tmp_path_factory.mktemp("footer") / "FOOT_SLP.gds"
    footer.build().write(path)
    return path


def region(cell, name):
    return db.Region(cell.cell.begin_shapes_rec(cell.index(name))).merged()


def placements(array, name):
    """(x, y) of every instance of a cell in the top cell, in um."""
    return [(round(instance.dcplx_trans.disp.x, 3), round(instance.dcplx_trans.disp.y, 3))
            for instance in array.top.each_inst() if instance.cell.name == name]


# ------------------------------------------------------------ the strip ---

def test_strip_runs_along_the_top_edge_with_its_tap(footer):
    cell = footer.build()
    well = region(cell, "NWell")
    assert well.count() == 1
    box = well.bbox().to_dtype(cell.layout.dbu)
    side = template.NWELL_SIDE_OVERHANG
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((-side, 3.39, cell.width + side, 4.17))
    tap = region(cell, "Activ") & well
    assert tap.bbox().to_dtype(cell.layout.dbu).bottom == pytest.approx(template.NTAP_ACTIV[0])


def test_fingers_keep_nw_d1_from_the_strip(footer):
    cell = footer.build()
    fingers = region(cell, "Activ") & region(cell, "ThickGateOx")
    top = fingers.bbox().to_dtype(cell.layout.dbu).top
    assert round(3.39 - top, 3) >= kit.rule("NW.d1")


def test_fingers_just_past_nw_d1_are_refused(footer, monkeypatch):
    low, high = template.FOOTER_FINGER_SPAN
    monkeypatch.setattr(template, "FOOTER_FINGER_SPAN", (low + 0.005, high + 0.005))
    with pytest.raises(ValueError, match="within NW.d1"):
        footer.build()


def test_fault_patch_removes_the_strip_from_a_copy(tmp_path):
    for folder in ("layout", "cdl"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "layout/FOOT_SLP.py", tmp_path / "layout")
    shutil.copy(ROOT / "cdl/FOOT_SLP.cdl", tmp_path / "cdl")
    assert FAULT.read_text().startswith("Deliberate test bug: ")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], check=True)
    spec = importlib.util.spec_from_file_location("control", tmp_path / "layout/FOOT_SLP.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert region(module.build(), "NWell").is_empty()


# -------------------------------------------------------------- stepping ---

@pytest.mark.parametrize("width, period, pitch", [
    (39, 41, 40),
    (39, 40, 41),
    (39, 15, 41),
    (51, 15, 52),
    (51, 52, 53),
    (39, 1, 40),
])
def test_pitch_is_the_least_coprime_after_the_spacer(width, period, pitch):
    assert footer_arrays.footer_pitch(width, period) == pitch


def test_pitch_refuses_an_empty_footer():
    with pytest.raises(arrays.ArrayError, match="cannot be stepped"):
        footer_arrays.footer_pitch(0, 3)


def test_island_meets_every_phase_in_both_orientations(footer_gds):
    kit_layout = arrays.kit_cells()
    array = arrays.Array("ARRAYS", kit_layout.cell(arrays.END_CELL))
    for _, filler in arrays.KIT_FILLERS:
        array.add(kit_layout.cell(filler))
    array.add(kit_layout.cell("sg13g2_inv_1"))
    layout, cell = footer_arrays.read_slice(footer_gds, "FOOT_SLP")
    array.add(cell)
    footer_arrays.footer_island(array, "inv", "FOOT_SLP", ["sg13g2_inv_1"], "sg13g2_inv_1")
    array.close()

    height = template.ROW_HEIGHT
    normal = placements(array, "FOOT_SLP")
    mirrored = placements(array, "FOOT_SLP" + footer_arrays.MIRROR_SUFFIX)
    inverters = placements(array, "sg13g2_inv_1")
    assert len(normal) == len(mirrored) == 3
    assert sorted(x for x, _ in normal) == sorted(x for x, _ in mirrored)
    start = min(x for x, y in inverters if y == pytest.approx(2 * height))
    phases = {round((x - start) / template.SITE_WIDTH) % 3 for x, _ in normal}
    assert phases == {0, 1, 2}

    # rows -1, 1 and 3 are flipped, so they stand at y = 0, 2 and 4 row heights,
    # and each reaches a whole period past the footers at both ends
    period = 3 * template.SITE_WIDTH
    first = min(x for x, _ in normal)
    last = max(x for x, _ in normal) + arrays.width_of(array.cells["FOOT_SLP"])
    for y in (0.0, 2 * height, 4 * height):
        row = [x for x, at in inverters if at == pytest.approx(y)]
        assert row
        assert min(row) <= first - period + 1e-6
        assert max(row) + period >= last + period - 1e-6, "the last inverter ends short of a period past the footers"


def test_mirrored_cell_keeps_the_frame(footer_gds):
    array = arrays.Array("ARRAYS")
    layout, cell = footer_arrays.read_slice(footer_gds, "FOOT_SLP")
    array.add(cell)
    name = footer_arrays.mirrored(array, "FOOT_SLP")
    assert arrays.width_of(array.cells[name]) == arrays.width_of(array.cells["FOOT_SLP"])
    pin = array.cells[name].dbbox_per_layer(array.layout.find_layer(*kit.layer("Metal2.pin")))
    width = arrays.width_of(array.cells["FOOT_SLP"])
    assert pin.left > width / 2


# ---------------------------------------------------------------- inputs ---

def plain_slice(path, name="PLAIN"):
    cell = Slice(name, 4)
    cell.frame()
    cell.write(path)
    return path


def test_missing_footer_layout_is_refused(tmp_path, capsys):
    status = footer_arrays.main(["layout", str(tmp_path / "out"), str(tmp_path / "FOOT_SLP.gds")])
    assert status == 1
    assert "FOOT_SLP.gds is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_footer_layout_without_its_cell_is_refused(tmp_path):
    gds = plain_slice(tmp_path / "FOOT_SLP.gds")
    with pytest.raises(arrays.ArrayError, match="has no cell FOOT_SLP"):
        footer_arrays.build([gds])


def test_unreadable_layout_is_refused(tmp_path):
    gds = tmp_path / "FOOT_SLP.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(arrays.ArrayError, match="cannot be read"):
        footer_arrays.read_slice(gds, "FOOT_SLP")


def test_layout_of_another_cell_is_refused(tmp_path):
    gds = plain_slice(tmp_path / "PLAIN.gds")
    with pytest.raises(arrays.ArrayError, match="is not a footer slice layout"):
        footer_arrays.build([gds])


def test_footer_given_twice_is_refused(footer_gds):
    with pytest.raises(arrays.ArrayError, match="given once"):
        footer_arrays.build([footer_gds, footer_gds])


def test_control_without_its_cell_is_refused(footer_gds, tmp_path):
    control = plain_slice(tmp_path / "FOOT_SLP.gds")
    with pytest.raises(arrays.ArrayError, match="has no cell FOOT_SLP"):
        footer_arrays.build([footer_gds], control)


# --------------------------------------------------------------- judging ---

def island_list(tmp_path, control=True):
    islands = [{"name": "foot_slp_self", "x0": 0.0, "x1": 10.0, "expect": "clean", "required": [], "allowed": []}]
    if control:
        islands.append({"name": "foot_slp_control_self", "x0": 20.0, "x1": 30.0, "expect": "fail",
                        "required": ["NW.b"], "allowed": ["NW.b"]})
    path = tmp_path / "arrays.islands.json"
    path.write_text(json.dumps(islands))
    return path


def report(tmp_path, items):
    body = "".join(f"<item><category>'{rule}'</category><values><value>edge-pair: ({x0},3.39;{x0},4.17)|"
                   f"({x1},4.17;{x1},3.39)</value></values></item>" for rule, x0, x1 in items)
    path = tmp_path / "arrays.lyrdb"
    path.write_text(f"<report-database><items>{body}</items></report-database>")
    return path


def test_control_failing_and_clean_islands_pass(tmp_path):
    lines, failures = footer_arrays.judge(report(tmp_path, [("NW.b", 25.52, 26.0)]), island_list(tmp_path))
    assert failures == [] and lines[1].split()[:2] == ["fail", "foot_slp_control_self"]


def test_marker_on_a_footer_island_fails(tmp_path):
    _, failures = footer_arrays.judge(report(tmp_path, [("NW.b", 25.52, 26.0), ("NW.b", 5.52, 6.0)]),
                                      island_list(tmp_path))
    assert failures == ["foot_slp_self: must be clean"]


def test_control_that_passes_fails(tmp_path):
    _, failures = footer_arrays.judge(report(tmp_path, []), island_list(tmp_path))
    assert failures == ["foot_slp_control_self: must fail on NW.b"]


def test_islands_without_a_control_are_refused(tmp_path):
    with pytest.raises(markers.MarkerError, match="holds no control"):
        footer_arrays.judge(report(tmp_path, []), island_list(tmp_path, control=False))


def test_garbled_marker_file_is_refused(tmp_path, capsys):
    garbled = tmp_path / "arrays.lyrdb"
    garbled.write_text("<report-database><items><item>")
    status = footer_arrays.main(["judge", str(garbled), str(island_list(tmp_path))])
    assert status == 1
    assert "does not parse" in capsys.readouterr().err


def test_missing_marker_file_is_refused(tmp_path, capsys):
    status = footer_arrays.main(["judge", str(tmp_path / "none.lyrdb"), str(island_list(tmp_path))])
    assert status == 1
    assert "none.lyrdb is missing" in capsys.readouterr().err
