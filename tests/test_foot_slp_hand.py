# ----------------------------------------------------------------------------
# test_foot_slp_hand.py    FOOT_SLP bench against the hand figures
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from cestor import cdl, spice

ROOT = Path(__file__).resolve().parents[1]

BENCH = ROOT / "bench/foot_slp.sp"
SCHEMATIC = ROOT / "cdl/FOOT_SLP.cdl"
LIMITS = ROOT / "spec/cestor.limits.toml"
CASES = ROOT / "tests/cases"

# ------------------------------------------------------------ hand values ---

# Survey of a 1 um sg13_hv_nmos at l = 0.45 um, scaled to the 40 um switch.
# At the VGND limit of 0.1 VDD the survey has a figure at ss only, so a single
# 1 um device simulated apart from the bench (SINGLE) gives the hand value at
# both corners, and is held to the survey's figure at ss.
GATE_UM = cdl.subcircuit(SCHEMATIC, "FOOT_SLP").device("MS").um("w")
SINGLE  = CASES / "hv_nmos_ron.sp"
SURVEY  = {
    "tt": {"ron_kohm_um": 4.8,  "leak_pa_um": 0.038},
    "ss": {"ron_kohm_um": 10.5, "leak_pa_um": 4.3,   "ron_limit_kohm_um": 11.8},
}
TOLERANCE = 0.25


def single_ron(corner, folder):
    deck = spice.wrap(f"single hv NMOS at {corner['name']}", corner, "", SINGLE.read_text())
    return spice.figure(spice.run(deck, folder, "hv_nmos_ron.sp"), "single_ron_kohm_um")


def hand(corner, single=None):
    values = dict(SURVEY[corner])
    values["ron_ohm"] = values["ron_kohm_um"] * 1e3 / GATE_UM
    values["leak_pa"] = values["leak_pa_um"] * GATE_UM
    if single is not None:
        values["ron_limit_kohm_um"] = single
    return values


# -------------------------------------------------------------- schematic ---

@pytest.fixture(scope="module", params=["tt", "ss"])
def printed(request, tmp_path_factory):
    name = request.param
    corner = spice.corners(LIMITS)[name]
    cells = spice.cdl_to_spice(SCHEMATIC.read_text())
    deck = spice.wrap(f"FOOT_SLP schematic bench at {name}", corner, cells, BENCH.read_text())
    text = spice.run(deck, tmp_path_factory.mktemp(f"foot_slp_{name}"), "foot_slp.sp")
    single = single_ron(corner, tmp_path_factory.mktemp(f"single_{name}"))
    return name, spice.figures(text, hand(name, single)), single


@pytest.mark.parametrize("figure", ["ron_kohm_um", "ron_limit_kohm_um", "leak_pa_um", "ron_ohm", "leak_pa"])
def test_figure_near_hand(printed, figure):
    corner, values, single = printed
    expected = hand(corner, single)[figure]
    ratio = values[figure] / expected
    assert abs(ratio - 1) <= TOLERANCE, f"{figure} at {corner} is {values[figure]:.4g}, hand {expected:.4g}, ratio {ratio:.3f}"


def test_single_device_agrees_with_the_survey_at_ss(printed):
    corner, _, single = printed
    if corner == "ss":
        assert abs(single / SURVEY["ss"]["ron_limit_kohm_um"] - 1) <= 0.05, f"single device {single:.3g} kOhm um"


def test_bench_width_is_the_schematic_width():
    # signoff runs the deck on the extracted netlist, so the deck carries its own copy
    found = re.findall(r"(?m)^let gate_um = (\S+)$", BENCH.read_text())
    assert found and float(found[0]) == GATE_UM


def test_corners_as_specified():
    found = spice.corners(LIMITS)
    assert (found["tt"]["vdd"], found["tt"]["temp"]) == (1.20, 25)
    assert (found["ss"]["vdd"], found["ss"]["temp"]) == (1.08, 125)


def test_failed_run_raises(tmp_path):
    deck = "broken deck\nX1 a b NO_SUCH_CELL\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


# ----------------------------------------------------------------- parser ---

LOG = (CASES / "foot_slp_tt.txt").read_text()


def test_parser_reads_log():
    values = spice.figures(LOG, ["ron_ohm", "ron_kohm_um", "leak_pa", "leak_pa_um"])
    assert values == {"ron_ohm": 114.7303, "ron_kohm_um": 4.58921, "leak_pa": 1.557573, "leak_pa_um": 0.03893932}


@pytest.mark.parametrize("garbled", [
    "ron_ohm = 1.147303e+0x2",
    "ron_ohm =",
    "ron_ohm = nan",
    "ron_ohm = 1.147303e+02, 0.000000e+00",
])
def test_parser_rejects_garbled_line(garbled):
    text = LOG.replace("ron_ohm = 1.147303e+02", garbled)
    with pytest.raises(spice.FigureError):
        spice.figure(text, "ron_ohm")


def test_parser_rejects_missing_figure():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("leak_pa_um"))
    with pytest.raises(spice.FigureError, match="leak_pa_um"):
        spice.figures(text, ["ron_ohm", "leak_pa_um"])


def test_parser_rejects_disagreeing_repeats():
    text = LOG + "ron_ohm = 2.0e+02\n"
    with pytest.raises(spice.FigureError):
        spice.figure(text, "ron_ohm")
