# ----------------------------------------------------------------------------
# test_retention_tri_bench.py    Figures of the FOOT_TRI retention bench
# ----------------------------------------------------------------------------
import math
import re
import tomllib
from pathlib import Path

import pytest

from cestor import spice

ROOT = Path(__file__).resolve().parents[1]

BENCH  = ROOT / "bench/retention_tri.sp"
LIMITS = ROOT / "spec/cestor.limits.toml"
CELL   = ROOT / "cdl/CPFF_X1.cdl"

# VGND held by an ideal source at a chosen fraction of VDD in each mode and
# pattern, so that the bench's picks can be checked against known levels.
STAND_IN = """
.subckt FOOT_TRI SLEEP DROWSY VGND VDD VSS
Bvgnd VGND VSS V = V(SLEEP, VSS) * (time < t_write2
+   ? {sleep1} + ({drowsy1} - {sleep1}) * V(DROWSY, VSS) / vdd
+   : {sleep2} + ({drowsy2} - {sleep2}) * V(DROWSY, VSS) / vdd)
.ends FOOT_TRI
"""


# ----------------------------------------------------------------- helpers ---

def values(text, name):
    """Every number printed as 'name = number', in order."""
    found = [line.split()[0] for line in re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)]
    if not found:
        raise AssertionError(f"no line '{name} = number' was printed")
    return [float(word) for word in found]


def row(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def meets(entry, value):
    return entry.get("min", -math.inf) <= value <= entry.get("max", math.inf)


def run(folder, sleep1, drowsy1, sleep2, drowsy2, footer=STAND_IN):
    corner = spice.corners(LIMITS)["tt"]
    levels = dict(sleep1=sleep1, drowsy1=drowsy1, sleep2=sleep2, drowsy2=drowsy2)
    cells = spice.cdl_to_spice(CELL.read_text()) + footer.format(**levels)
    deck = spice.wrap("retention_tri with a stand-in footer", corner, cells, BENCH.read_text())
    return spice.run(deck, folder, "retention_tri.sp")


# ------------------------------------------------------------------- picks ---

@pytest.mark.parametrize("order", ["first_low", "second_low"])
def test_least_sleep_and_gap_in_both_orders(order, tmp_path):
    low, high = (0.6, 0.9)
    levels = (low, 0.2, high, 0.1) if order == "first_low" else (high, 0.1, low, 0.2)
    text = run(tmp_path, *levels)
    assert values(text, "vgnd_sleep_ratio") == [pytest.approx(0.6, abs=1e-3)]
    assert values(text, "vgnd_mode_gap_ratio") == [pytest.approx(0.4, abs=1e-3)]
    expected = [0.2, 0.1] if order == "first_low" else [0.1, 0.2]
    assert values(text, "vgnd_drowsy_ratio") == [pytest.approx(level, abs=1e-3) for level in expected]
    assert values(text, "readback_errors") == [0]


# ----------------------------------------------------------------- limits ---

def test_just_past_each_limit(tmp_path):
    text = run(tmp_path, 0.49, 0.04, 0.70, 0.41)
    assert not meets(row("retention_tri_vgnd_sleep"), values(text, "vgnd_sleep_ratio")[0])
    drowsy = values(text, "vgnd_drowsy_ratio")
    assert [meets(row("retention_tri_vgnd_drowsy"), value) for value in drowsy] == [False, False]
    assert not meets(row("retention_tri_mode_gap"), values(text, "vgnd_mode_gap_ratio")[0])


def test_just_inside_each_limit(tmp_path):
    text = run(tmp_path, 0.51, 0.06, 0.71, 0.39)
    assert meets(row("retention_tri_vgnd_sleep"), values(text, "vgnd_sleep_ratio")[0])
    drowsy = values(text, "vgnd_drowsy_ratio")
    assert [meets(row("retention_tri_vgnd_drowsy"), value) for value in drowsy] == [True, True]
    assert meets(row("retention_tri_mode_gap"), values(text, "vgnd_mode_gap_ratio")[0])


# ---------------------------------------------------------------- garbled ---

def test_missing_footer_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="retention_tri.sp"):
        run(tmp_path, 0.9, 0.1, 0.9, 0.1, footer="")


def test_unprinted_figure_is_reported(tmp_path):
    with pytest.raises(AssertionError, match="vgnd_sleep_level"):
        values("vgnd_sleep_ratio = 0.9\n", "vgnd_sleep_level")
