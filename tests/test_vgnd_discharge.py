# ----------------------------------------------------------------------------
# test_vgnd_discharge.py    VGND wake discharge against the hand figure
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from cestor import discharge, spice

ROOT = Path(__file__).resolve().parents[1]

CONFIG    = ROOT / "signoff/cestor.toml"
LIMITS    = ROOT / "spec/cestor.limits.toml"
EXTRACTED = ROOT / "build/extracted"
FOOTER    = ROOT / "bench/foot_slp.sp"
WAKE      = ROOT / "tests/cases/vgnd_wake.sp"
CASES     = ROOT / "tests/cases"

# The wake deck holds two bits on one footer slice
INSTANCES = ["CPFF_X1", "CPFF_X1", "FOOT_SLP"]

# A figure off by a factor of 2 either way must fall outside. The band reaches
# further above 1 than below, because the footer starts the discharge in
# saturation with its gate still rising, which 5 R C does not count.
LOW  = 0.6
HIGH = 1.6


# ------------------------------------------------------------- simulation ---

def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run 'signoff extract {CONFIG.relative_to(ROOT)} {name}'")
    return path


def run(title, corner, cells, deck, folder):
    text = spice.wrap(f"{title} at {corner['name']}", corner, cells, deck.read_text())
    return spice.run(text, folder, deck.name)


@pytest.fixture(scope="module", params=["tt", "ss"])
def wake(request, tmp_path_factory):
    corner = spice.corners(LIMITS)[request.param]
    paths = [extracted(name) for name in INSTANCES]
    footer = extracted("FOOT_SLP").read_text()
    cells = footer + extracted("CPFF_X1").read_text()

    printed = run("extracted FOOT_SLP", corner, footer, FOOTER, tmp_path_factory.mktemp(f"footer_{corner['name']}"))
    resistance = spice.figure(printed, "ron_ohm")
    printed = run("extracted wake", corner, cells, WAKE, tmp_path_factory.mktemp(f"wake_{corner['name']}"))
    simulated = spice.figure(printed, "wake_discharge_ns") * 1e-9

    capacitance = discharge.total_capacitance(paths)
    return corner["name"], simulated, discharge.hand_discharge_s(resistance, capacitance), resistance, capacitance


# A miss is listed in signoff/pending under this key, and must go once met.
MISS = "plan:check:vgnd_discharge_hand"


def listed(key, pending=ROOT / "signoff/pending"):
    return any(line.split()[:1] == [key] for line in pending.read_text().splitlines())


def test_discharge_near_five_time_constants(wake):
    corner, simulated, hand, resistance, capacitance = wake
    report = (f"at {corner} VGND falls to 1% in {simulated * 1e12:.1f} ps, 5 R C is {hand * 1e12:.1f} ps "
              f"(R {resistance:.1f} Ohm, C {capacitance * 1e15:.2f} fF), ratio {simulated / hand:.2f}")
    if discharge.agrees(simulated, hand, LOW, HIGH):
        assert not listed(MISS), f"{report}; remove {MISS} from signoff/pending"
    else:
        assert listed(MISS), f"{report}; not listed in signoff/pending"
        print(f"listed miss {MISS}: {report}")


def test_listed_miss_is_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"cestor:drc:X   not drawn\n{MISS}   ratio 10\n")
    assert listed(MISS, pending) and not listed("plan:check:other", pending)


def test_wake_deck_measures_as_the_testbench():
    decks = [(ROOT / "bench/retention.sp").read_text(), WAKE.read_text()]
    for pattern in (r"(?m)^\.param slew\s+=\s*(\S+)$", r"(?m)^\.param ramp\s+=\s*(.+)$", r"(?m)^\s*let floor = vgnd_wake\S* (/ \d+)$"):
        found = [re.findall(pattern, deck) for deck in decks]
        assert found[0] and found[0] == found[1], pattern


# -------------------------------------------------------------- netlists ---

CAPS = CASES / "vgnd_caps.spice"

# C0 to C3 lie on VGND or a piece of it, C4 joins two pieces, C5 and C6 lie off it
CAPS_ON_VGND = 2.5e-15 + 1.5e-15 + 0.5e-15 + 0.25e-15


def test_capacitance_of_case():
    assert discharge.net_capacitance(CAPS) == pytest.approx(CAPS_ON_VGND)


def test_capacitance_in_either_node_order(tmp_path):
    swapped = []
    for line in CAPS.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and len(words) >= 3:
            words[1], words[2] = words[2], words[1]
            line = " ".join(words)
        swapped.append(line)
    path = tmp_path / "swapped.spice"
    path.write_text("\n".join(swapped) + "\n")
    assert discharge.net_capacitance(path) == pytest.approx(CAPS_ON_VGND)


def test_instances_add_up():
    assert discharge.total_capacitance([CAPS, CAPS]) == pytest.approx(2 * CAPS_ON_VGND)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(discharge.NetlistError, match="netlist .* is missing"):
        discharge.net_capacitance(tmp_path / "CPFF_X1.spice")


def test_netlist_without_vgnd_capacitor_raises():
    with pytest.raises(discharge.NetlistError, match="no capacitor on VGND"):
        discharge.net_capacitance(CASES / "vgnd_none.spice")


@pytest.mark.parametrize("garbled", [
    "C1 VDD VGND 1.5x",
    "C1 VDD VGND",
    "C1 VDD VGND -1.5f",
    "C1 VDD VGND 1.5f tc1=0.01",
])
def test_garbled_capacitor_raises(tmp_path, garbled):
    path = tmp_path / "garbled.spice"
    path.write_text(CAPS.read_text().replace("C1 VDD VGND 1.5f", garbled))
    with pytest.raises(discharge.NetlistError, match=r"garbled\.spice:5: capacitor C1"):
        discharge.net_capacitance(path)


# -------------------------------------------------------------- tolerance ---

HAND = 100e-12


@pytest.mark.parametrize("ratio, inside", [
    (LOW - 0.001, False),
    (LOW + 0.001, True),
    (HIGH - 0.001, True),
    (HIGH + 0.001, False),
    (0.5, False),
    (2.0, False),
])
def test_tolerance_edges(ratio, inside):
    assert discharge.agrees(ratio * HAND, HAND, LOW, HIGH) is inside


def test_hand_figure_is_five_time_constants():
    assert discharge.hand_discharge_s(200.0, 50e-15) == pytest.approx(50e-12)
    with pytest.raises(ValueError):
        discharge.hand_discharge_s(200.0, 0.0)
