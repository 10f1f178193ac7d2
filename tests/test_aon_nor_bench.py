# ----------------------------------------------------------------------------
# test_aon_nor_bench.py    AON_NOR bench worst-case pick
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cestor import kit, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench/aon_nor.sp"
SCHEMATIC = ROOT / "cdl/AON_NOR.cdl"
LIMITS = ROOT / "spec/cestor.limits.toml"
LEVELS = "0 0.08 0.2 0.5 0.8 0.9 1"


def cells():
    library = kit.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return spice.cdl_to_spice(SCHEMATIC.read_text()) + f".include {library}\n"


def run(folder, levels=LEVELS):
    corner = spice.corners(LIMITS)["ss"]
    text = BENCH.read_text().replace(f"foreach share {LEVELS}", f"foreach share {levels}")
    assert f"foreach share {levels}" in text
    deck = spice.wrap("AON_NOR bench at ss", corner, cells(), text)
    return spice.figures(spice.run(deck, folder), ["leak_pa", "load_ratio"])


@pytest.fixture(scope="module")
def forward(tmp_path_factory):
    return run(tmp_path_factory.mktemp("aon_forward"))


def test_worst_is_the_same_in_both_orders(forward, tmp_path):
    backward = run(tmp_path, " ".join(reversed(LEVELS.split())))
    assert backward == pytest.approx(forward, rel=1e-9)


def test_worst_is_the_largest_single_level(forward, tmp_path):
    singles = [run(tmp_path / level, level)["leak_pa"] for level in LEVELS.split()]
    assert len(set(singles)) > 1
    assert forward["leak_pa"] == pytest.approx(max(singles), rel=1e-9)


def test_isolation_holds_on_the_schematic(forward):
    assert forward["load_ratio"] < 1.05
