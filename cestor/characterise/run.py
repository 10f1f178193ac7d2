# ----------------------------------------------------------------------------
# run.py    Characterisation tasks, run side by side
# ----------------------------------------------------------------------------
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from cestor.characterise import CharacteriseError, kitlib, measure, tables
from cestor.characterise.session import Session

DELAY_POINTS = 5
CONSTRAINT_POINTS = 3
NS, PF = 1e-9, 1e-12


@dataclass
class Grids:
    reference: kitlib.KitReference
    loads: tuple
    slews: dict
    constraint: dict
    pulse: dict


@dataclass
class Result:
    cell: object
    corner: dict
    grids: Grids
    delays: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    pulses: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    runs: int = 0
    seconds: float = 0.0
    tasks: dict = field(default_factory=dict)


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


# ------------------------------------------------------------------ grids ---

def slew_axis(cell, reference, pin, count):
    most = cell.pins.get(pin, {}).get("max_transition")
    values = reference.delay_slews if count == DELAY_POINTS else reference.constraint_slews
    if values is None:
        raise CharacteriseError(f"{reference.cell} gives no grid for the constraints of {cell.name}")
    return kitlib.limited(values, most, count) if most else kitlib.pick(values, count)


def grids(cell, corner, pdk_root=None):
    reference = kitlib.reference(corner, cell.reference, pdk_root)
    slews = {arc.related: slew_axis(cell, reference, arc.related, DELAY_POINTS) for arc in cell.delays}
    constraint = {(arc.related, arc.pin): (slew_axis(cell, reference, arc.related, CONSTRAINT_POINTS),
                                           kitlib.pick(reference.constraint_slews, CONSTRAINT_POINTS))
                  for arc in cell.constraints}
    pulse = {}
    for arc in cell.pulses:
        most = cell.pins[arc.pin].get("max_transition")
        values = reference.pulse_slews
        pulse[arc.pin] = kitlib.limited(values, most, CONSTRAINT_POINTS) if most else kitlib.pick(values, CONSTRAINT_POINTS)
    return Grids(reference, kitlib.pick(reference.delay_loads, DELAY_POINTS), slews, constraint, pulse)


# ------------------------------------------------------------------ tasks ---

def _session(cell, corner, netlist, folder, pdk_root):
    vdd = corner["vdd"]
    supplies = {port: (vdd if value == "vdd" else value) for port, value in cell.supplies.items()}
    probes = [f"v(xdut.{node})" for node in cell.keeper] if cell.keeper else []
    return Session(folder, corner, cell.name, netlist, cell.inputs, cell.outputs, supplies, cell.keeper, probes, pdk_root)


def tasks(result):
    """(name, work(session) -> value, where the value goes) for one cell at one corner."""
    cell, grid, vdd = result.cell, result.grids, result.corner["vdd"]
    reference = grid.reference
    found = []
    for number, arc in enumerate(cell.delays):
        def work(session, arc=arc):
            point = lambda rises, slew, load: measure.delay_point(session, cell, reference, arc, rises, slew * NS, load * PF, vdd)
            return tables.delay_table(point, grid.slews[arc.related], grid.loads)
        found.append((f"delay-{arc.related}-{arc.output}", work, ("delays", number)))
    for number, arc in enumerate(cell.constraints):
        related, constrained = grid.constraint[arc.related, arc.pin]
        for edge in ("rise", "fall"):
            def work(session, arc=arc, edge=edge, related=related, constrained=constrained):
                value = lambda slew_related, slew_pin, guess, memory: measure.constraint_value(
                    session, cell, reference, arc, getattr(arc, edge), slew_related * NS, slew_pin * NS, vdd, guess, memory)
                return tables.constraint_table(value, related, constrained)
            found.append((f"{arc.kind}-{arc.pin}-{edge}", work, ("constraints", (number, edge))))
    for number, arc in enumerate(cell.pulses):
        def work(session, arc=arc):
            value = lambda slew, guess, memory: measure.pulse_value(session, cell, reference, arc, slew * NS, vdd, guess, memory)
            return tables.pulse_table(value, grid.pulse[arc.pin]) * arc.margin
        found.append((f"pulse-{arc.pin}-{'high' if arc.high else 'low'}", work, ("pulses", number)))

    def pins(session):
        return {pin: measure.input_pin(session, cell, reference, pin, vdd) for pin in cell.inputs}

    def leakage(session):
        return [(levels, stored, measure.leakage(session, cell, levels, stored, vdd)) for levels, stored in cell.leakage_states()]

    found += [("pins", pins, ("pins", None)), ("leakage", leakage, ("leakage", None))]
    return found


def _weight(name):
    """Rough cost of a task, so that the long ones start first."""
    return 3 if name.startswith("delay") else 2 if "SC_FF" in name else 0 if name in ("pins", "leakage") else 1


def characterise(cells, corners, netlists, work, jobs=None, pdk_root=None):
    """{corner name: {cell name: Result}}, every task of every corner spread
    over jobs ngspice processes."""
    work = Path(work)
    results, queue = {}, []
    for corner in corners:
        results[corner["name"]] = {cell.name: Result(cell, corner, grids(cell, corner, pdk_root)) for cell in cells}
        for result in results[corner["name"]].values():
            netlist = Path(netlists) / f"{result.cell.name}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"netlist {netlist} is missing; run signoff extract for {result.cell.name}")
            queue += [(result, netlist, name, job, place) for name, job, place in tasks(result)]
    queue.sort(key=lambda item: -_weight(item[2]))

    def one(item):
        result, netlist, name, job, place = item
        folder = work / result.corner["name"] / result.cell.name / name
        shutil.rmtree(folder, ignore_errors=True)
        began = time.time()
        try:
            with _session(result.cell, result.corner, netlist, folder, pdk_root) as session:
                value = job(session)
                runs = session.runs
        except CharacteriseError as error:
            raise CharacteriseError(f"{result.cell.name} {name} at {result.corner['name']}: {error}") from None
        return result, place, name, value, runs, time.time() - began

    with ThreadPoolExecutor(max_workers=max(1, jobs or cores())) as pool:
        futures = [pool.submit(one, item) for item in queue]
        try:
            for future in as_completed(futures):
                result, (key, index), name, value, runs, seconds = future.result()
                if index is None:
                    setattr(result, key, value)
                else:
                    getattr(result, key)[index] = value
                result.runs += runs
                result.seconds += seconds
                result.tasks[name] = (runs, seconds)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def summary(results):
    lines = []
    for name, result in results.items():
        inserted = sum(len(table.inserted) for table in result.delays.values())
        lines.append(f"{name} at {result.corner['name']}: {result.runs} runs, {result.seconds:.0f} s of ngspice, "
                     f"{inserted} grid points added")
    return lines



def write_tasks(path, results):
    """Runs and seconds of each task, for the time budget."""
    lines = ["cell,task,runs,seconds"]
    for name, result in results.items():
        lines += [f"{name},{task},{runs},{seconds:.1f}" for task, (runs, seconds) in sorted(result.tasks.items())]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
