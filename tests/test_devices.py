# ----------------------------------------------------------------------------
# test_devices.py    Device counts of extracted netlists
# ----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

from cestor import arrays, devices, kit

CASES = Path(__file__).parent / "cases"


def run(capsys, *argv):
    status = devices.main([str(argv[0]), *argv[1:]])
    out, err = capsys.readouterr()
    return status, out + err


# ----------------------------------------------------------------- counts ---

def test_counts_by_model():
    assert devices.count(CASES / "magic_clean.spice") == {"sg13_lv_nmos": 3, "sg13_lv_pmos": 4}


def test_clean_netlist_passes(capsys):
    status, text = run(capsys, CASES / "magic_clean.spice", "--pmos", "4")
    assert status == 0 and "sg13_lv_pmos 4" in text


@pytest.mark.parametrize("pmos, found", [(3, 4), (5, 4)])
def test_one_pmos_off_either_way_fails(capsys, pmos, found):
    status, text = run(capsys, CASES / "magic_clean.spice", "--pmos", str(pmos))
    assert status == 1 and f"{found} sg13_lv_pmos where {pmos} are expected" in text


def test_pmos_read_as_pnp_fails(capsys):
    status, text = run(capsys, CASES / "magic_pnp.spice", "--pmos", "2")
    assert status == 1 and "pnp device: pnpmpa 1" in text


def test_pnp_is_what_the_control_needs(capsys):
    assert run(capsys, CASES / "magic_pnp.spice", "--expect-pnp")[0] == 0


def test_control_without_pnp_fails(capsys):
    status, text = run(capsys, CASES / "magic_clean.spice", "--expect-pnp")
    assert status == 1 and "no pnp device" in text


def test_short_netlist_fails(capsys):
    status, text = run(capsys, CASES / "magic_pmos_short.spice", "--pmos", "4")
    assert status == 1 and "3 sg13_lv_pmos where 4 are expected" in text


# ------------------------------------------------------------ bad input ---

def test_missing_netlist_fails(capsys, tmp_path):
    status, text = run(capsys, tmp_path / "INV_ROW_0.spice", "--pmos", "4")
    assert status == 1 and "is missing" in text


def test_empty_netlist_fails(capsys):
    status, text = run(capsys, CASES / "magic_empty.spice", "--pmos", "0")
    assert status == 1 and "is empty" in text


def test_garbled_line_fails():
    with pytest.raises(devices.NetlistError, match="line 6: parameters are not all NAME=VALUE"):
        devices.count(CASES / "magic_garbled.spice")


@pytest.mark.parametrize("text, words", [
    ("* only a comment\n.subckt TOP\n.ends\n", "holds no device"),
    (".subckt TOP\nX0 a b c d sg13_lv_pmos w=1u l=0.13u\n", "has no .ends"),
    (".subckt TOP\n.subckt INNER\n.ends\n.ends\n", "not flat"),
    (".subckt TOP\nX0 a b c sg13_lv_pmos w=1u l=0.13u\n.ends\n", "sg13_lv_pmos has 3 nodes, not 4"),
    (".subckt TOP\nX0 a b c d sg13_lv_pmos w=1u 0.13u\n.ends\n", "NAME=VALUE"),
    (".subckt TOP\nX0 a\n.ends\n", "too few words"),
    (".subckt TOP\nV1 a b 1.2\n.ends\n", "cannot read"),
    ("+ w=1u\n", "continuation line with no card"),
])
def test_unreadable_netlists_fail(tmp_path, text, words):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(devices.NetlistError, match=words):
        devices.count(path)


def test_pmos_count_or_control_is_required():
    with pytest.raises(SystemExit) as stop:
        devices.main([str(CASES / "magic_clean.spice")])
    assert stop.value.code == 2


# ------------------------------------------------------------------ magic ---

def extract(tmp_path, gds, top):
    rcfile = kit.kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    script = Path(__file__).resolve().parents[1] / "cestor/tech/extract_devices.tcl"
    environment = dict(os.environ, CESTOR_GDS=str(gds), CESTOR_TOP=top, CESTOR_OUT=str(tmp_path / "out"))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


def test_extraction_refuses_a_missing_layout(tmp_path):
    done = extract(tmp_path, tmp_path / "none.gds", "NONE")
    assert done.returncode == 1 and "no GDS file" in done.stderr


def test_extraction_refuses_a_layout_with_subcells(tmp_path):
    kit_layout = arrays.kit_cells()
    array = arrays.Array("NESTED")
    array.add(kit_layout.cell("sg13g2_inv_1"))
    array.island("row", "record")
    array.row(0, 0, ["sg13g2_inv_1"])
    array.write(tmp_path / "nested.gds", islands=False)
    done = extract(tmp_path, tmp_path / "nested.gds", "NESTED")
    assert done.returncode == 1 and "NESTED is not flat" in done.stderr
    array = arrays.Array("FLAT")
    array.add(kit_layout.cell("sg13g2_inv_1"))
    array.island("row", "record")
    array.row(0, 0, ["sg13g2_inv_1"])
    array.write(tmp_path / "flat.gds", islands=False, flat=True)
    assert extract(tmp_path, tmp_path / "flat.gds", "FLAT").returncode == 0
    assert devices.count(tmp_path / "out" / "FLAT.spice") == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
