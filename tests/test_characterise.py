# ----------------------------------------------------------------------------
# test_characterise.py    Characteriser searches, tables, readers and writer
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from cestor.characterise import CharacteriseError, __main__ as command, cells, kitlib, liberty, measure, present, tables
from cestor.characterise.run import Grids, Result
from cestor.characterise.session import Waves, netlist_ports, printed
from cestor.characterise.tables import DelayTable

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "spec/cestor.limits.toml"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
THRESHOLDS = {key: value for key, value in zip(kitlib.THRESHOLDS, (50, 50, 50, 50, 20, 20, 80, 80, 1))}
REFERENCE = kitlib.KitReference(Path("kit.lib"), "sg13g2_dfrbpq_1", THRESHOLDS, (0.0186, 0.3, 2.5), (0.001, 0.3),
                                (0.0186, 1.263, 2.5074), (0.0186, 1.263, 2.5074))
VDD = 1.2


# ------------------------------------------------------------------ fakes ---

def crossing(points, share=0.5):
    """The time a PWL wave passes half the supply."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - share * VDD) * (v1 - share * VDD) < 0:
            return t0 + (share * VDD - v0) / (v1 - v0) * (t1 - t0)
    return None


class FakeSession:
    """Stands in for ngspice: Q moves to 1 - stored when outcome(crossings) says so."""

    def __init__(self, outcome):
        self.outcome, self.runs, self.memory = outcome, 0, {}

    def transient(self, waves, loads, stop, stored, options):
        self.runs += 1
        time = np.linspace(0, stop, 40001)
        moves = {pin: crossing(points) for pin, points in waves.items()}
        switch, glitch = self.outcome(moves, stored)
        level = np.full(time.shape, float(stored))
        if switch is not None:
            level = np.where(time < switch, stored, 1 - stored).astype(float)
            level = np.convolve(level, np.ones(201) / 201, mode="same")
            level[:100], level[-100:] = stored, 1 - stored
        if glitch:
            bump = glitch * np.exp(-((time - stop / 2) / (stop / 50)) ** 2)
            level = level + (bump if not stored else -bump)
        final = level[-1]
        volts = {"q": level * VDD, "xdut.s": np.full(time.shape, final * VDD), "xdut.sb": np.full(time.shape, (1 - final) * VDD)}
        volts |= {pin.lower(): np.interp(time, *zip(*points)) for pin, points in waves.items()}
        return Waves(time, volts, {"vvdd": np.zeros(time.shape)})


def flip_flop_outcome(boundary, delay=100e-12):
    """Q switches delay after CLK while D moved at least boundary before it,
    and later the nearer D comes, 10% late at 50 ps from the boundary."""
    def outcome(moves, stored):
        setup = moves["CLK"] - moves["D"]
        if setup < boundary[stored]:
            return None, 0.0
        return moves["CLK"] + delay * (1 + 0.5e-9 / (setup - boundary[stored] + 1e-12) * 0.01), 0.0
    return outcome


CPFF = cells.cell("CPFF_X1")
SETUP_D = CPFF.constraints[0]


# ----------------------------------------------------------------- kitlib ---

def test_kit_thresholds_and_grid():
    reference = kitlib.reference(TT, "sg13g2_dfrbpq_1")
    assert reference.fraction("slew_lower", "rise") == pytest.approx(0.2)
    assert reference.ramp(0.06) == pytest.approx(0.1)
    assert len(reference.delay_slews) == 7 and len(reference.constraint_slews) == 4
    assert kitlib.reference(TT, "sg13g2_nor2_1").constraint_slews is None


@pytest.mark.parametrize("corner, words", [
    ({"name": "cold", "process": "tt", "vdd": 1.2, "temp": -55}, "no sg13g2_stdcell_typ_1p20V_m55C.lib"),
    ({"name": "odd", "process": "nokit", "vdd": 1.2, "temp": 25}, "no Liberty of process"),
])
def test_kit_corner_missing(corner, words):
    with pytest.raises(CharacteriseError, match=words):
        kitlib.reference(corner, "sg13g2_dfrbpq_1")


def test_kit_cell_missing():
    with pytest.raises(CharacteriseError, match="no cell nokit_dff"):
        kitlib.reference(TT, "nokit_dff")


def test_grids_keep_ends_and_limit():
    values = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert kitlib.pick(values, 5)[0] == 0.0186 and kitlib.pick(values, 5)[-1] == 2.5074
    assert kitlib.limited(values, 0.15, 5) == (0.0186, 0.0576, 0.0966, 0.1233, 0.15)
    with pytest.raises(CharacteriseError):
        kitlib.pick(values, 1)


# ---------------------------------------------------------------- session ---

def test_netlist_without_the_cell(tmp_path):
    with pytest.raises(CharacteriseError, match="has no .subckt CPFF_X1"):
        netlist_ports(CASES / "netlist_other_cell.spice", "CPFF_X1")
    with pytest.raises(CharacteriseError, match="missing"):
        netlist_ports(tmp_path / "none.spice", "CPFF_X1")
    assert netlist_ports(CASES / "netlist_other_cell.spice", "OTHER") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, words", [
    ("i(vvdd) = nan\n", "nan"),
    ("i(vvdd) = -1.2e-10 A\n", "0 times"),
    ("i(vvdd) = garbled\n", "not a number"),
    ("v(q) = 1.2\n", "0 times"),
    ("i(vvdd) = 1e-10\ni(vvdd) = 2e-10\n", "2 times"),
])
def test_garbled_prints_fail(text, words):
    with pytest.raises(CharacteriseError, match=words):
        printed(text, ["i(vvdd)"])


def test_prints_read():
    assert printed("ngspice 4 -> print i(vvdd)\ni(vvdd) = -3.83e-10\n", ["i(vvdd)"]) == {"i(vvdd)": -3.83e-10}


# ----------------------------------------------------------------- search ---

def test_bisection_finds_the_boundary():
    found = measure.bisect(lambda x: x >= 0.37, 0.0, 1.0, steps=8)
    assert 0.37 <= found <= 0.37 + 1 / 2 ** 8


def test_bisection_widens_to_a_boundary_outside():
    assert 1.3 <= measure.bisect(lambda x: x >= 1.3, 0.0, 1.0, steps=6) <= 1.3 + 1 / 2 ** 6
    assert -0.6 <= measure.bisect(lambda x: x >= -0.6, 0.0, 1.0, steps=6) <= -0.6 + 1 / 2 ** 6


@pytest.mark.parametrize("passes, words", [(lambda x: True, "no pass and fail"), (lambda x: False, "no pass and fail")])
def test_bisection_that_never_crosses_fails(passes, words):
    with pytest.raises(measure.SearchError, match=words):
        measure.bisect(passes, 0.0, 1.0, steps=4, widen=2)


def test_bracket_gives_the_last_fail_and_first_pass():
    bottom, top = measure.bracket(lambda x: x >= 0.37, 0.0, 1.0, steps=8)
    assert bottom < 0.37 <= top and top - bottom == pytest.approx(1 / 2 ** 8)


def test_coarse_search_narrows_its_own_bracket():
    seen = []

    def passes(x):
        seen.append(x)
        return x >= 100e-12
    found = measure.search(passes, None, measure.COARSE)
    step = 2 * measure.FINE_SPAN / 2 ** measure.SEARCH_STEPS
    # 5 coarse steps leave 125 ps, which 5 fine steps take below one step
    assert len(seen) == measure.COARSE_STEPS + 5
    assert 100e-12 <= found <= 100e-12 + step


def test_bisection_empty_bracket_fails():
    with pytest.raises(measure.SearchError, match="empty"):
        measure.bisect(lambda x: True, 1.0, 1.0)


# ------------------------------------------------------------------ judge ---

def switch_after(delay):
    return lambda moves, stored: (moves["CLK"] + delay, 0.0)


@pytest.mark.parametrize("share, passes", [(1.099, True), (1.101, False)])
def test_push_out_just_inside_and_past(share, passes):
    case = SETUP_D.rise[0]
    events = measure.constraint_events(SETUP_D, case, 0.5e-9, 20e-12, 20e-12)
    nominal = 100e-12
    session = FakeSession(switch_after(share * nominal))
    result, delay = measure.judge(session, CPFF, REFERENCE, case, events, 0, "Q", VDD, nominal)
    assert result is passes
    assert delay == pytest.approx(share * nominal, rel=2e-3)


@pytest.mark.parametrize("glitch, passes", [(0.099, True), (0.101, False)])
def test_glitch_just_inside_and_past(glitch, passes):
    arc = CPFF.constraints[2]
    case = arc.rise[0]
    events = measure.constraint_events(arc, case, 0.5e-9, 20e-12, 20e-12)
    session = FakeSession(lambda moves, stored: (None, glitch))
    result, seen = measure.judge(session, CPFF, REFERENCE, case, events, 0, "Q", VDD)
    assert result is passes and seen == pytest.approx(glitch, abs=2e-3)


def test_switch_that_never_happens_fails():
    case = SETUP_D.rise[0]
    events = measure.constraint_events(SETUP_D, case, 0.5e-9, 20e-12, 20e-12)
    assert measure.judge(FakeSession(lambda moves, stored: (None, 0.0)), CPFF, REFERENCE, case, events, 0, "Q", VDD, 1e-10) == (False, None)


def test_output_that_never_moves_fails():
    arc = CPFF.delays[0]
    session = FakeSession(lambda moves, stored: (None, 0.0))
    with pytest.raises(CharacteriseError, match="makes no rise"):
        measure.delay_point(session, CPFF, REFERENCE, arc, True, 50e-12, 1e-15, VDD)


@pytest.mark.parametrize("boundary", [{0: 40e-12, 1: 90e-12}, {0: 90e-12, 1: 40e-12}])
def test_constraint_takes_the_worse_case_in_both_orders(boundary):
    # both stored values, as the SC_FF constraints take them
    cases = (cells.Case(cells.start(0, CLK=0, D=0, SC_FF=0), True), cells.Case(cells.start(1, CLK=0, D=1, SC_FF=0), True))
    found = measure.constraint_value(FakeSession(flip_flop_outcome(boundary)), CPFF, REFERENCE, SETUP_D, cases,
                                     20e-12, 20e-12, VDD)
    # The settled delay, taken 6 ns out, is itself 0.07% late, which moves
    # the 10% point 1 ps nearer the boundary.
    worse = max(boundary.values()) + 50e-12 + measure.GUARD
    assert worse - 1.5e-12 <= found <= worse + 0.3e-9 / 2 ** measure.SEARCH_STEPS


@pytest.mark.parametrize("boundaries", [(40e-12, 90e-12), (90e-12, 40e-12)])
def test_worst_case_in_both_orders_searches_only_what_fails(boundaries):
    searched, held = [], []

    def search(number, guess):
        searched.append(number)
        return boundaries[number] + measure.GUARD

    def holds(number, x):
        held.append(number)
        return x >= boundaries[number]
    memory = {}
    assert measure.worst_case(2, search, holds, None, memory) == max(boundaries) + measure.GUARD
    # The worse state is searched; the lesser is run once at the result.
    assert held == [1] and searched == ([0, 1] if boundaries[1] > boundaries[0] else [0])
    assert memory["worst"] == boundaries.index(max(boundaries))


def test_worst_case_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        measure.worst_case(0, None, None, None, {})


def test_worst_case_starts_with_the_last_worst():
    searched = []

    def search(number, guess):
        searched.append(number)
        return (30e-12, 70e-12)[number] + measure.GUARD
    memory = {"worst": 1}
    assert measure.worst_case(2, search, lambda number, x: True, None, memory) == 70e-12 + measure.GUARD
    assert searched == [1]


def test_pulse_takes_the_worse_start_in_both_orders():
    # each start must hold its own width; the worse one is the result
    pulse = CPFF.pulses[0]
    for least in ({0: 200e-12, 1: 350e-12}, {0: 350e-12, 1: 200e-12}):
        session = PulseSession(least)
        found = measure.pulse_value(session, CPFF, REFERENCE, pulse, 20e-12, VDD)
        assert 350e-12 + measure.GUARD <= found <= 350e-12 + measure.GUARD + 2 * measure.FINE_SPAN / 2 ** measure.SEARCH_STEPS


class PulseSession(FakeSession):
    """Q is written 100 ps after the clock's first edge when the pulse is at least least[stored] wide."""

    def __init__(self, least):
        super().__init__(None)
        self.least = least

    def transient(self, waves, loads, stop, stored, options):
        edges = crossings(waves["CLK"])
        wide = len(edges) < 2 or edges[1] - edges[0] >= self.least[stored]
        self.outcome = lambda moves, stored: ((edges[0] + 100e-12) if wide else None, 0.0)
        return super().transient(waves, loads, stop, stored, options)


def crossings(points, share=0.5):
    """Every time a PWL wave passes half the supply."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - share * VDD) * (v1 - share * VDD) < 0:
            found.append(t0 + (share * VDD - v0) / (v1 - v0) * (t1 - t0))
    return found


# ----------------------------------------------------------------- tables ---

def test_bilinear_interpolation():
    grid = np.array([[1.0, 2.0], [3.0, 5.0]])
    assert tables.interpolate([0, 1], [0, 1], grid, 0.5, 0.5) == pytest.approx(2.75)


def test_straight_table_gets_no_point():
    point = lambda rises, slew, load: (1e-10 + 0.3 * slew * 1e-9 + 2e3 * load * 1e-12, 5e-11, 0.0)
    found = tables.delay_table(point, [0.02, 0.1, 0.5, 1.0, 2.5], [0.001, 0.02, 0.06, 0.18, 0.3])
    assert found.inserted == [] and found.checked == 32


def test_bent_table_gets_points_along_the_bend():
    def point(rises, slew, load):
        return 1e-10 + 2e-9 * max(0.0, slew - 0.7) ** 2 + 2e3 * load * 1e-12, 5e-11, 0.0
    found = tables.delay_table(point, [0.02, 0.1, 0.5, 1.0, 2.5], [0.001, 0.02, 0.06, 0.18, 0.3])
    assert found.inserted and {axis for axis, _ in found.inserted} == {"slew"}
    assert len(found.slews) <= tables.MOST_POINTS and found.loads == [0.001, 0.02, 0.06, 0.18, 0.3]


def test_constraint_table_starts_from_its_neighbours():
    seen = []

    def value(related, constrained, guess, nominals):
        seen.append(guess)
        return 1e-10 * related + 1e-10 * constrained

    grid = tables.constraint_table(value, [0.02, 0.08, 0.15], [0.02, 1.26, 2.5])
    assert seen[0] is None and seen[1][1] > tables.SPREAD_SECONDS and seen[3] == (grid[0, 0], 0.0)


# ------------------------------------------------------------------ cells ---

@pytest.mark.parametrize("name, count", [("AON_NOR", 4), ("CPFF_X1", 16), ("CPLT_X1", 14)])
def test_leakage_states(name, count):
    assert len(cells.cell(name).leakage_states()) == count


def test_unknown_cell_fails():
    with pytest.raises(CharacteriseError, match="no characterisation is defined for NOKIT_DFF"):
        cells.cell("NOKIT_DFF")


# ---------------------------------------------------------------- liberty ---

def test_lef_area(tmp_path):
    assert liberty.lef_area(ROOT / "lef/CPFF_X1.lef", "CPFF_X1") == pytest.approx(24.96 * 3.78)
    with pytest.raises(CharacteriseError, match="missing"):
        liberty.lef_area(tmp_path / "none.lef", "CPFF_X1")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        liberty.lef_area(ROOT / "lef/CPFF_X1.lef", "CPLT_X1")


def fake_result(cell, leakage=True):
    grids = Grids(REFERENCE, (0.001, 0.3), {arc.related: (0.0186, 0.15) for arc in cell.delays},
                  {(arc.related, arc.pin): ((0.0186, 0.15), (0.0186, 2.5)) for arc in cell.constraints},
                  {arc.pin: (0.0186, 0.15) for arc in cell.pulses})
    result = Result(cell, TT, grids)
    for number, arc in enumerate(cell.delays):
        table = DelayTable([0.0186, 0.15], [0.001, 0.3])
        table.values = {(edge, slew, load): (2e-10, 5e-11, 1e-14) for edge in ("rise", "fall")
                        for slew in table.slews for load in table.loads}
        result.delays[number] = table
    result.constraints = {(number, edge): np.full((2, 2), 5e-11) for number in range(len(cell.constraints)) for edge in ("rise", "fall")}
    result.pulses = {number: np.array([1e-10, 1.2e-10]) for number in range(len(cell.pulses))}
    result.pins = {pin: (2e-15, 2e-15, 1e-15, 1e-15) for pin in cell.inputs}
    result.leakage = [(levels, stored, 1e-10) for levels, stored in cell.leakage_states()] if leakage else []
    return result


def test_written_library_reads_back(tmp_path):
    results = {name: fake_result(cells.cell(name)) for name in ("AON_NOR", "CPFF_X1", "CPLT_X1")}
    group = liberty.library("cestor_tt", TT, REFERENCE, results, {"AON_NOR": 14.5, "CPFF_X1": 94.35, "CPLT_X1": 105.24})
    liberty.write(tmp_path / "cestor_tt.lib", group, ["cestor_tt.lib    test"])
    library = parse_liberty((tmp_path / "cestor_tt.lib").read_text())
    flop = library.get_group("cell", "CPFF_X1")
    assert {pin.args[0]: pin["pg_type"] for pin in flop.get_groups("pg_pin")} == {
        "VDD": "primary_power", "VGND": "primary_ground", "VSS": "backup_ground", "VBN": "pwell"}
    assert flop.get_group("pin", "SC_FF")["retention_pin"] == ["save_restore", 0]
    assert str(flop.get_group("pin", "Q")["power_down_function"]).strip('"') == "!VDD + VGND"
    assert flop["dont_use"] == "true" and len(flop.get_groups("leakage_power")) == 16
    assert library.get_group("cell", "AON_NOR")["always_on"] == "true"
    pulse = [timing for timing in flop.get_group("pin", "CLK").get_groups("timing") if timing["timing_type"] == "min_pulse_width"]
    assert len(pulse) == 1 and {table.group_name for table in pulse[0].groups} == {"rise_constraint", "fall_constraint"}


def test_library_without_leakage_or_area_fails():
    with pytest.raises(CharacteriseError, match="no leakage state"):
        liberty.library("cestor_tt", TT, REFERENCE, {"CPFF_X1": fake_result(CPFF, leakage=False)}, {"CPFF_X1": 94.35})
    with pytest.raises(CharacteriseError, match="no area"):
        liberty.library("cestor_tt", TT, REFERENCE, {"CPFF_X1": fake_result(CPFF)}, {})


# ------------------------------------------------------------ command line ---

@pytest.mark.parametrize("words, said", [
    (["--corners", "ff"], "has no corner 'ff'"),
    (["--corners", "tt", "--cells", "NOKIT_DFF"], "no characterisation is defined"),
])
def test_command_refuses_bad_input(tmp_path, capsys, words, said):
    argv = [str(LIMITS), str(tmp_path), *words]
    if "--cells" not in words:
        argv += ["--cells", "AON_NOR"]
    assert command.main(argv) == 1
    assert said in capsys.readouterr().err


def test_command_refuses_a_missing_netlist(tmp_path, capsys):
    argv = [str(LIMITS), str(tmp_path), "--corners", "tt", "--cells", "AON_NOR", "--netlists", str(tmp_path), "--lef", str(ROOT / "lef")]
    assert command.main(argv) == 1
    assert "AON_NOR.spice is missing" in capsys.readouterr().err


# ---------------------------------------------------------------- present ---

def test_every_arc_present_in_the_draft():
    assert present.check([CASES / "liberty_tt.lib"], ["AON_NOR", "CPFF_X1"]) == []


def test_absent_cell_and_arc_are_named(tmp_path):
    text = (CASES / "liberty_tt.lib").read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text.replace("timing_type : hold_rising;", "timing_type : hold_falling;", 1))
    lacks = present.check([cut], ["CPFF_X1", "CPFF_X2"])
    assert any("hold_rising of D to CLK" in line for line in lacks)
    assert any("no cell CPFF_X2" in line for line in lacks)


def test_present_refuses_bad_files(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        present.check([tmp_path / "none.lib"], ["CPFF_X1"])
    with pytest.raises(CharacteriseError, match="cannot be read"):
        present.check([CASES / "liberty_garbled.lib"], ["CPFF_X1"])


# ---------------------------------------------------------------- confirm ---

def test_confirm_moves_a_loose_result_up():
    found = measure.search(lambda x: x >= 100e-12, None, measure.COARSE, confirm=lambda x: x >= 108e-12)
    assert 108e-12 + measure.GUARD <= found <= 108e-12 + measure.GUARD + 2 * 0.3e-9 / 2 ** measure.SEARCH_STEPS


def test_confirm_that_never_passes_fails():
    with pytest.raises(measure.SearchError, match="fails with fine steps"):
        measure.search(lambda x: x >= 100e-12, None, measure.COARSE, confirm=lambda x: False)
