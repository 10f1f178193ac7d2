# ----------------------------------------------------------------------------
# tables.py    Grids, table refinement and constraint tables
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from cestor.characterise import CharacteriseError

MOST_POINTS = 7
REFINE_ROUNDS = 2
ALLOWED_SHARE = 0.04
ALLOWED_SECONDS = 1.6e-12
SPREAD_SECONDS = 0.15e-9


@dataclass
class DelayTable:
    """Delay, transition and energy of one arc over slew (ns) by load (pF), both output edges."""

    slews: list
    loads: list
    values: dict = field(default_factory=dict)
    checked: int = 0
    inserted: list = field(default_factory=list)

    def grid(self, edge, part):
        index = {"delay": 0, "transition": 1, "energy": 2}[part]
        return np.array([[self.values[edge, slew, load][index] for load in self.loads] for slew in self.slews])


def interpolate(slews, loads, grid, slew, load):
    """Bilinear value inside a cell of the grid, as a timing tool reads it."""
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    a = (slew - slews[i]) / (slews[i + 1] - slews[i])
    b = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - a) * (1 - b) * grid[i, j] + a * (1 - b) * grid[i + 1, j]
            + (1 - a) * b * grid[i, j + 1] + a * b * grid[i + 1, j + 1])


def off(simulated, interpolated):
    """How far an interpolated value lies from the simulated one, as a share of what is allowed."""
    allowed = max(ALLOWED_SHARE * abs(simulated), ALLOWED_SECONDS)
    return abs(interpolated - simulated) / allowed


def _fill(table, point):
    for slew in table.slews:
        for load in table.loads:
            for edge in ("rise", "fall"):
                if (edge, slew, load) not in table.values:
                    table.values[edge, slew, load] = point(edge == "rise", slew, load)


def delay_table(point, slews, loads):
    """The arc's tables over the grid, with a point added to an axis where
    a cell's centre lies further from the bilinear value than allowed.
    point(rises, slew_ns, load_pf) gives (delay, transition, energy) in s and J."""
    table = DelayTable(list(slews), list(loads))
    _fill(table, point)
    seen = set()
    for _ in range(REFINE_ROUNDS):
        wanted = {"slew": set(), "load": set()}
        for i in range(len(table.slews) - 1):
            for j in range(len(table.loads) - 1):
                corners = (table.slews[i], table.slews[i + 1], table.loads[j], table.loads[j + 1])
                if corners in seen:
                    continue
                seen.add(corners)
                slew, load = (table.slews[i] + table.slews[i + 1]) / 2, (table.loads[j] + table.loads[j + 1]) / 2
                for edge in ("rise", "fall"):
                    centre = point(edge == "rise", slew, load)
                    table.checked += 1
                    worst = max(off(centre[part], interpolate(table.slews, table.loads, table.grid(edge, name), slew, load))
                                for part, name in ((0, "delay"), (1, "transition")))
                    if worst <= 1:
                        continue
                    # The axis along which the grid bends more takes the point.
                    along_slew = _bend(table, edge, i, j, axis=0)
                    along_load = _bend(table, edge, i, j, axis=1)
                    if along_slew >= along_load:
                        wanted["slew"].add(round(slew, 6))
                    if along_load >= along_slew:
                        wanted["load"].add(round(load, 6))
        if not wanted["slew"] and not wanted["load"]:
            break
        for axis, values in (("slew", table.slews), ("load", table.loads)):
            for value in sorted(wanted[axis]):
                if len(values) < MOST_POINTS and value not in values:
                    values.append(value)
                    values.sort()
                    table.inserted.append((axis, value))
        _fill(table, point)
    return table


def _bend(table, edge, i, j, axis):
    """Second difference of the delay about the cell, relative to its size, along one axis."""
    grid = table.grid(edge, "delay")
    index = table.slews if axis == 0 else table.loads
    at = i if axis == 0 else j
    line = grid[:, j] if axis == 0 else grid[i, :]
    if len(index) < 3:
        return 0.0
    low = max(at - 1, 0)
    low = min(low, len(index) - 3)
    x, y = np.array(index[low:low + 3]), line[low:low + 3]
    slopes = np.diff(y) / np.diff(x)
    return abs(slopes[1] - slopes[0]) * (x[2] - x[0]) / max(abs(y).max(), 1e-15)


def constraint_table(value, related, constrained):
    """value(related_ns, constrained_ns, guess, memory) over the grid. The
    first row is searched along the constrained pin's slew, each point round
    its neighbour's result within the change of slew, because a slower edge
    moves the constraint by about that much. Later rows start from the row
    before, since the clock's slew moves it little."""
    grid = np.zeros((len(related), len(constrained)))
    memory = {}
    for i, slew_related in enumerate(related):
        for j, slew_pin in enumerate(constrained):
            if i > 0:
                guess = (grid[i - 1, j], 0.0)
            elif j > 0:
                guess = (grid[i, j - 1], SPREAD_SECONDS + (slew_pin - constrained[j - 1]) * 1e-9)
            else:
                guess = None
            grid[i, j] = value(slew_related, slew_pin, guess, memory)
    return grid


def pulse_table(value, related):
    """value(slew_ns, guess, memory) along the slews, each from the one before."""
    found, memory = [], {}
    for slew in related:
        found.append(value(slew, (found[-1], 0.0) if found else None, memory))
    return np.array(found)


def check_grid(values, name):
    values = list(values)
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])) or values[0] <= 0:
        raise CharacteriseError(f"the {name} index {values} must rise from a positive first entry")
    return values

