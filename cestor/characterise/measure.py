# ----------------------------------------------------------------------------
# measure.py    Delays, constraints, pulses, capacitance, energy, leakage
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from cestor.characterise import CharacteriseError
from cestor.characterise.cells import GLITCH, PUSH_OUT
from cestor.characterise.session import FINE, SEARCH, TABLE

LEAD = 50e-12
QUICK_SLEW = 50e-12
SETTLE = 1e-9
LONGEST = 80e-9
STOP_TRIES = 5
SEARCH_STEPS = 6
WIDEN_TRIES = 4
FAR = 6e-9
COARSE = (-2e-9, 2e-9)
FINE_SPAN = 0.15e-9
CONFIRM_STEPS = 8
GUARD = 5e-12
COARSE_STEPS = 5
PIN_SETTLE = 8e-9
ENERGY_SETTLE = 0.8e-9
PULSES = (0.02e-9, 4e-9)


class SearchError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Event:
    pin: str
    time: float
    rises: bool
    slew: float


# ------------------------------------------------------------------ waves ---

def waves(cell, reference, start, events, vdd):
    """PWL points of every input: its start level plus straight ramps, each
    crossing the input threshold at its event time."""
    levels = start.level
    found = {}
    for pin in cell.inputs:
        mine = sorted((event for event in events if event.pin == pin), key=lambda event: event.time)
        level = levels[pin]
        shapes = []
        for event in mine:
            if event.rises == bool(level):
                raise CharacteriseError(f"{cell.name}: {pin} cannot {'rise' if event.rises else 'fall'} from {level}")
            edge = "rise" if event.rises else "fall"
            ramp = reference.ramp(event.slew)
            crossing = reference.fraction("input", edge) if event.rises else 1 - reference.fraction("input", edge)
            begin = event.time - crossing * ramp
            shapes.append((begin, begin + ramp, 1 if event.rises else -1))
            level = 1 - level
        times = sorted({0.0, *(time for begin, end, _ in shapes for time in (begin, end))})
        if times[0] < 0 or (len(times) > 1 and times[1] < 0):
            raise CharacteriseError(f"{cell.name}: an edge of {pin} begins before the start")
        share = np.full(len(times), float(levels[pin]))
        for begin, end, sign in shapes:
            share += sign * np.clip((np.array(times) - begin) / (end - begin), 0, 1)
        share = np.clip(share, 0, 1)
        points = [(time, value * vdd) for time, value in zip(times, share)]
        points.append((max(times[-1], 0) + 1.0, points[-1][1]))
        found[pin] = points
    return found


def first_time(reference, events):
    """Shift that makes the earliest ramp begin at LEAD."""
    begins = [event.time - reference.ramp(event.slew) for event in events]
    return LEAD - min(begins + [0.0])


def shifted(events, by):
    return [Event(event.pin, event.time + by, event.rises, event.slew) for event in events]


# -------------------------------------------------------------- crossings ---

def output_edge(wave, reference, output, rises, after, vdd):
    """(time of the output threshold, transition), or None where the output
    does not reach the far slew threshold."""
    edge = "rise" if rises else "fall"
    middle = wave.crossing(output, reference.fraction("output", edge) * vdd, rises, after)
    lower = wave.crossing(output, reference.fraction("slew_lower", edge) * vdd, rises, after)
    upper = wave.crossing(output, reference.fraction("slew_upper", edge) * vdd, rises, after)
    if middle is None or lower is None or upper is None:
        return None
    derate = reference.thresholds["slew_derate_from_library"]
    return middle, abs(upper - lower) / derate


def run_to_edge(session, cell, reference, start, events, loads, output, rises, vdd, options=FINE):
    """Run until the output has made its edge, lengthening the run a few
    times. Returns (waves, events, time of the output threshold, transition).
    The length is guessed from the last edge of the output at a lighter load."""
    shift = first_time(reference, events)
    events = shifted(events, shift)
    last = max(event.time + reference.ramp(event.slew) for event in events)
    load = max(loads.values(), default=0.0)
    known = session.memory.setdefault((output, rises), {})
    lighter = [before for before in known if before <= load]
    after = SETTLE + ENERGY_SETTLE
    if lighter:
        before = max(lighter)
        after = max(after, known[before] * (load + 2e-15) / (before + 2e-15) * 1.3)
    stop = last + after
    for _ in range(STOP_TRIES):
        wave = session.transient(waves(cell, reference, start, events, vdd), loads, stop, start.stored, options)
        found = output_edge(wave, reference, output, rises, events[0].time - reference.ramp(events[0].slew), vdd)
        if found and found[0] + 2 * found[1] + ENERGY_SETTLE < stop:
            known[load] = max(known.get(load, 0.0), found[0] + 2 * found[1] + ENERGY_SETTLE - last)
            return wave, events, found[0], found[1]
        stop = min(last + 2 * (stop - last), LONGEST)
    raise CharacteriseError(f"{cell.name}: {output} makes no {'rise' if rises else 'fall'} within {stop * 1e9:.3g} ns "
                            f"from {dict(start.levels)} stored {start.stored}")


# ------------------------------------------------------------------ delay ---

def delay_point(session, cell, reference, arc, rises, slew, load, vdd):
    """(delay, transition, internal energy) of one grid point of a delay arc."""
    start = arc.rise if rises else arc.fall
    level = start.level[arc.related]
    event = Event(arc.related, 0.0, not level, slew)
    loads = {pin: (load if pin == arc.output else 0.0) for pin in cell.outputs}
    wave, events, crossing, transition = run_to_edge(session, cell, reference, start, [event], loads, arc.output, rises, vdd, TABLE)
    begin = events[0].time - reference.ramp(slew)
    energy = vdd * wave.charge("vvdd", begin, wave.time[-1])
    if rises:
        energy -= load * vdd ** 2
    return crossing - events[0].time, transition, energy


# ------------------------------------------------------------------ judge ---

def judge(session, cell, reference, case, events, active, output, vdd, nominal=None, options=SEARCH):
    """Whether the case turns out right: a switch within PUSH_OUT of its
    nominal delay from the active event, or a stand within GLITCH of the
    swing. Returns (passed, delay or glitch)."""
    stored = case.start.stored
    shift = first_time(reference, events)
    events = shifted(events, shift)
    last = max(event.time + reference.ramp(event.slew) for event in events)
    begin = events[active].time
    stop = last + SETTLE + (3 * nominal if nominal else 0)
    loads = {pin: reference.delay_loads[0] * 1e-12 for pin in cell.outputs}
    wave = session.transient(waves(cell, reference, case.start, events, vdd), loads, stop, stored, options)
    earliest = min(event.time - reference.ramp(event.slew) for event in events)
    final = wave.volts[output.lower()][-1] / vdd
    high, low = cell.keeper
    kept = wave.volts[f"xdut.{high}"][-1] - wave.volts[f"xdut.{low}"][-1]
    if case.switches:
        wanted = 1 - stored
        crossing = wave.crossing(output.lower(), reference.fraction("output", "rise" if wanted else "fall") * vdd, bool(wanted),
                                 earliest)
        ends = abs(final - wanted) < 0.3 and kept * (1 if wanted else -1) > 0.5 * vdd
        if crossing is None or not ends:
            return False, None
        delay = crossing - begin
        return bool(nominal is None or delay <= (1 + PUSH_OUT) * nominal), delay
    glitch = wave.extreme(output.lower(), earliest, stop, highest=not stored) / vdd
    glitch = glitch if not stored else 1 - glitch
    ends = abs(final - stored) < 0.3 and kept * (1 if stored else -1) > 0.5 * vdd
    return bool(ends and glitch <= GLITCH), glitch


# ----------------------------------------------------------------- search ---

def bisect(passes, low, high, steps=SEARCH_STEPS, widen=WIDEN_TRIES):
    """Least x at which passes(x) holds, to (high - low) / 2**steps, with
    passes failing below it. Ends that were not crossed are checked, and the
    bracket is widened a few times before the search gives up."""
    return bracket(passes, low, high, steps, widen)[1]


def bracket(passes, low, high, steps=SEARCH_STEPS, widen=WIDEN_TRIES):
    """(last x that failed, first x that passed) after bisection, as bisect."""
    if not high > low:
        raise SearchError(f"bracket [{low:.4g}, {high:.4g}] is empty")
    for _ in range(widen + 1):
        top, bottom = high, low
        passed = failed = False
        for _ in range(steps):
            middle = (top + bottom) / 2
            if passes(middle):
                top, passed = middle, True
            else:
                bottom, failed = middle, True
        width = high - low
        if not passed and not passes(high):
            low, high = high, high + width
            continue
        if not failed and passes(low):
            low, high = low - width, low
            continue
        return bottom, top
    raise SearchError(f"no pass and fail were found between {low - widen * (high - low):.4g} and {high:.4g} "
                      f"after widening {widen} times")


def constraint_events(arc, case, x, slew_related, slew_pin):
    """The related pin's clock edge at 0 and the constrained pin's move at -x (setup) or x (hold)."""
    levels = case.start.level
    clock = Event(arc.related, 0.0, arc.clock_rises, slew_related)
    moved = Event(arc.pin, -x if arc.kind == "setup" else x, not levels[arc.pin], slew_pin)
    if levels[arc.related] == int(arc.clock_rises):
        raise CharacteriseError(f"{arc.pin} {arc.kind}: {arc.related} already stands at its edge's level")
    return [clock, moved]


def search(passes, guess, coarse, least=None, confirm=None):
    """A point with no guess is found in the coarse bracket, and one whose
    guess is loose (centre, spread) in a bracket of that spread; the bracket
    that either leaves is then narrowed to the fine step. A point with a
    close guess is found at once in a narrow bracket round it. The fine step
    is a 2**SEARCH_STEPS part of that narrow bracket. The searches run with a
    loose truncation error, so confirm, with signoff's own, moves the result
    up a step at a time until it passes there too. A boundary can be a cliff
    a few ps wide (the setup of a slow SC_FF edge at ss lost the bit between
    118 and 124 ps), where a start from .ic and one from a run of writes
    differ, so GUARD is added. It is well under the 30% by which signoff
    looks for a disturbed output short of the stated value."""
    floor = (lambda value: value) if least is None else (lambda value: max(least, value))
    if guess is None:
        low, high = bracket(passes, *coarse, steps=COARSE_STEPS)
    elif guess[1] > FINE_SPAN:
        centre, spread = guess
        low, high = bracket(passes, floor(centre - spread), centre + spread, steps=COARSE_STEPS - 1)
    else:
        centre = guess[0]
        span = max(FINE_SPAN, 0.2 * abs(centre))
        low, high = floor(centre - span), centre + span
    step = 2 * max(FINE_SPAN, 0.2 * abs(low + high) / 2) / 2 ** SEARCH_STEPS
    steps = max(1, int(np.ceil(np.log2((high - low) / step - 1e-9))))
    found = bisect(passes, low, high, steps=steps)
    if confirm is None:
        return found
    for _ in range(CONFIRM_STEPS):
        if confirm(found):
            return found + GUARD
        found += step
    raise SearchError(f"the result fails with fine steps up to {found * 1e12:.4g} ps")


def worst_case(count, searched, holds, guess, memory):
    """The constraint over side states: the largest of their searched
    results. The state that was worst at the last point is searched first;
    each other state is then run once with signoff's options at that
    result less GUARD, and searched only where it fails there, since a state
    that holds there has its own boundary below it. searched(k, guess) is a
    state's confirmed result and holds(k, x) its run with signoff's options."""
    if count < 1:
        raise CharacteriseError("no side state to measure")
    first = memory.get("worst", 0)
    order = [first] + [number for number in range(count) if number != first]
    found, chosen = searched(first, guess), first
    for number in order[1:]:
        if holds(number, found - GUARD):
            continue
        value = searched(number, (found, 0.0))
        if value > found:
            found, chosen = value, number
    memory["worst"] = chosen
    return found


def constraint_value(session, cell, reference, arc, cases, slew_related, slew_pin, vdd, guess=None, memory=None):
    """The constraint of one grid point, the worst over the cases. memory
    keeps the settled delays, which do not hang on the constrained pin's slew
    where the delay runs from the clock edge, and the worst case of the
    point before."""
    output = cell.outputs[0]
    memory = {} if memory is None else memory

    def nominal(number):
        case = cases[number]
        if not case.switches:
            return None
        from_pin = arc.kind == "setup" and cell.storage.get("kind") == "latch"
        key = (number, slew_related, slew_pin if from_pin else None)
        if key not in memory:
            events = constraint_events(arc, case, FAR, slew_related, slew_pin)
            passed, memory[key] = judge(session, cell, reference, case, events, active(number), output, vdd)
            if not passed or memory[key] is None:
                raise CharacteriseError(f"{cell.name} {arc.pin} {arc.kind}: the output does not switch with "
                                        f"{arc.pin} {FAR * 1e9:g} ns from {arc.related}")
        return memory[key]

    def active(number):
        from_pin = cases[number].switches and arc.kind == "setup" and cell.storage.get("kind") == "latch"
        return 1 if from_pin else 0

    def passes(number, x, options=SEARCH):
        events = constraint_events(arc, cases[number], x, slew_related, slew_pin)
        return judge(session, cell, reference, cases[number], events, active(number), output, vdd, nominal(number), options)[0]

    def searched(number, start):
        nominal(number)
        return search(lambda x: passes(number, x), start, COARSE, confirm=lambda x: passes(number, x, FINE))

    return worst_case(len(cases), searched, lambda number, x: passes(number, x, FINE), guess, memory)


def pulse_events(pulse, start, width, slew):
    level = start.level[pulse.pin]
    if level == int(pulse.high):
        raise CharacteriseError(f"a {'high' if pulse.high else 'low'} pulse of {pulse.pin} cannot start at {level}")
    return [Event(pulse.pin, 0.0, pulse.high, slew), Event(pulse.pin, width, not pulse.high, slew)]


def pulse_value(session, cell, reference, pulse, slew, vdd, guess=None, memory=None):
    """Least pulse width at which the output still switches, the worst over the starts."""
    from cestor.characterise.cells import Case
    output = cell.outputs[0]
    active = 0 if pulse.high else 1
    memory = {} if memory is None else memory
    cases = [Case(start, True) for start in pulse.starts]
    nominals = {}

    def nominal(number):
        if number not in nominals:
            events = pulse_events(pulse, cases[number].start, FAR, slew)
            passed, nominals[number] = judge(session, cell, reference, cases[number], events, active, output, vdd)
            if not passed:
                raise CharacteriseError(f"{cell.name}: no write after a {FAR * 1e9:g} ns pulse of {pulse.pin}")
        return nominals[number]

    def passes(number, width, options=SEARCH):
        events = pulse_events(pulse, cases[number].start, width, slew)
        return judge(session, cell, reference, cases[number], events, active, output, vdd, nominal(number), options)[0]

    def searched(number, start):
        nominal(number)
        return search(lambda width: passes(number, width), start, PULSES, least=PULSES[0] / 2,
                      confirm=lambda width: passes(number, width, FINE))

    return worst_case(len(cases), searched, lambda number, width: passes(number, width, FINE), guess, memory)


# ----------------------------------------------- capacitance, energy, leak ---

def input_pin(session, cell, reference, pin, vdd):
    """(rise capacitance, fall capacitance, rise energy, fall energy) of an input, toggled where no output moves."""
    start = cell.quiet[pin]
    level = start.level[pin]
    # CKP re-arms through the hv MP1 after CLK falls or SC_FF falls, which
    # took 3.4 ns at ss, so every edge is given long enough to settle.
    gap = PIN_SETTLE
    events = [Event(pin, 0.0, not level, QUICK_SLEW), Event(pin, gap, bool(level), QUICK_SLEW)]
    events = shifted(events, first_time(reference, events))
    stop = events[1].time + gap
    loads = {output: reference.delay_loads[0] * 1e-12 for output in cell.outputs}
    wave = session.transient(waves(cell, reference, start, events, vdd), loads, stop, start.stored)
    for output in cell.outputs:
        expected = cell.output_level(start.level, start.stored) * vdd
        if abs(wave.extreme(output.lower(), 0, stop, highest=not expected) - expected) > 0.5 * vdd:
            raise CharacteriseError(f"{cell.name}: {output} moves while {pin} toggles from {dict(start.levels)}")
    source = f"v{pin.lower()}"
    edges = [(events[0].time - reference.ramp(QUICK_SLEW), events[1].time - reference.ramp(QUICK_SLEW)),
             (events[1].time - reference.ramp(QUICK_SLEW), stop)]
    charges = [wave.charge(source, begin, end) for begin, end in edges]
    energies = [vdd * wave.charge("vvdd", begin, end) for begin, end in edges]
    first, second = (abs(charge) / vdd for charge in charges)
    rise, fall = (first, second) if not level else (second, first)
    energy_rise, energy_fall = (energies[0], energies[1]) if not level else (energies[1], energies[0])
    return rise, fall, energy_rise, energy_fall


def leakage(session, cell, levels, stored, vdd):
    """Power drawn from the supplies at rest."""
    amperes, volts, pulled = session.operating_point(levels, stored)
    expected = cell.output_level(levels, stored)
    for output in cell.outputs:
        if abs(volts[output.lower()] - expected * vdd) > 0.1 * vdd:
            raise CharacteriseError(f"{cell.name}: {output} rests at {volts[output.lower()]:.3g} V in state {levels} "
                                    f"stored {stored}, not at {expected}")
    return pulled + sum(volts_of(port, vdd, cell) * amperes[f"v{port.lower()}"] for port in cell.supplies)


def volts_of(port, vdd, cell):
    value = cell.supplies[port]
    return vdd if value == "vdd" else float(value)
