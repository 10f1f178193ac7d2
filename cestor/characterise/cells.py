# ----------------------------------------------------------------------------
# cells.py    What is characterised of each cell
# ----------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

from cestor.characterise import CharacteriseError

# The registers lose writes with a slow clock edge (design review C9), so
# their clock pins carry this transition limit. The writes of
# bench/write_column.sp hold at 150 ps from a kit buffer, with mismatch.
CLOCK_MAX_TRANSITION_NS = 0.15

# A constraint or pulse width is the least value at which the output still
# switches within this share of its settled delay, or holds its level within
# this share of the swing.
PUSH_OUT = 0.10
GLITCH = 0.10


@dataclass(frozen=True)
class Start:
    """Input levels and the stored value before an event."""

    levels: tuple
    stored: int = None

    @property
    def level(self):
        return dict(self.levels)


def start(stored=None, **levels):
    return Start(tuple(sorted(levels.items())), stored)


@dataclass(frozen=True)
class Delay:
    output: str
    related: str
    kind: str
    sense: str = None
    when: str = None
    rise: Start = None
    fall: Start = None


@dataclass(frozen=True)
class Constraint:
    """The constrained pin moves x before (setup) or after (hold) the related pin's edge."""

    pin: str
    related: str
    kind: str
    clock_rises: bool
    rise: tuple = ()
    fall: tuple = ()


@dataclass(frozen=True)
class Case:
    start: Start
    switches: bool


@dataclass(frozen=True)
class Pulse:
    """A pulse of pin, high or low, after which the output must have switched.
    The stated width is the least one found times margin."""

    pin: str
    high: bool
    starts: tuple
    margin: float = 1.0


@dataclass(frozen=True)
class Cell:
    name: str
    reference: str
    inputs: tuple
    outputs: tuple
    supplies: dict
    pins: dict
    keeper: tuple = None
    storage: dict = None
    delays: tuple = ()
    constraints: tuple = ()
    pulses: tuple = ()
    quiet: dict = field(default_factory=dict)
    attributes: dict = field(default_factory=dict)
    pg_pins: dict = field(default_factory=dict)

    def leakage_states(self):
        """(input levels, stored value) of every state the cell can rest in."""
        found = []
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, values))
            for stored in ((0, 1) if self.keeper else (None,)):
                if self.storage and self.storage.get("kind") == "latch" and self.storage["open"](levels) and stored != levels["D"]:
                    continue
                found.append((levels, stored))
        return found

    def output_level(self, levels, stored):
        if self.keeper:
            return stored
        return self.storage["function"](levels)


# ------------------------------------------------------------------ cells ---

def _aon_nor():
    return Cell(
        name="AON_NOR", reference="sg13g2_nor2_1", inputs=("A", "B"), outputs=("Y",),
        supplies={"VDD": "vdd", "VSS": 0},
        pins={"A": {"related_power_pin": "VDD", "related_ground_pin": "VSS"},
              "B": {"related_power_pin": "VDD", "related_ground_pin": "VSS"},
              "Y": {"related_power_pin": "VDD", "related_ground_pin": "VSS", "function": "!(A+B)"}},
        storage={"kind": "logic", "function": lambda levels: int(not (levels["A"] or levels["B"]))},
        delays=(Delay("Y", "A", "combinational", "negative_unate", "!B", rise=start(A=1, B=0), fall=start(A=0, B=0)),
                Delay("Y", "B", "combinational", "negative_unate", "!A", rise=start(A=0, B=1), fall=start(A=0, B=0))),
        quiet={"A": start(A=0, B=1), "B": start(A=1, B=0)},
        attributes={"always_on": "true"},
        pg_pins={"VDD": "primary_power", "VSS": "primary_ground"},
    )


def _register_pins(clock):
    return {"D": {"related_power_pin": "VDD", "related_ground_pin": "VGND"},
            clock: {"related_power_pin": "VDD", "related_ground_pin": "VGND", "clock": "true",
                    "max_transition": CLOCK_MAX_TRANSITION_NS},
            "SC_FF": {"related_power_pin": "VDD", "related_ground_pin": "VSS"},
            "Q": {"related_power_pin": "VDD", "related_ground_pin": "VGND", "function": "IQ",
                  "power_down_function": "!VDD + VGND"}}


# The CLK low phase re-arms CKP through the hv MP1, whose time varies with
# the write pattern, so the low width carries the margin of the CLK low-time
# sweep, its write limit plus 25%.
LOW_PULSE_MARGIN = 1.25

# The high width is searched with straight ramps, an ideal D and VGND at VSS.
# With the kit buffers and the footer share of bench/write_column.sp a write
# at ss needs up to a fifth more (the latch at 1.08 V, 25 C and a 150 ps
# edge), so the stated width carries 25%.
HIGH_PULSE_MARGIN = 1.25

REGISTER_SUPPLIES = {"VDD": "vdd", "VSS": 0, "VGND": 0, "VBN": 0}
REGISTER_PG_PINS = {"VDD": "primary_power", "VGND": "primary_ground", "VSS": "backup_ground", "VBN": "pwell"}


def _flip_flop(name):
    both = lambda **levels: (Case(start(0, D=1, **levels), None), Case(start(1, D=0, **levels), None))
    stand = lambda cases: tuple(Case(case.start, False) for case in cases)
    switch = lambda cases: tuple(Case(case.start, True) for case in cases)
    return Cell(
        name=name, reference="sg13g2_dfrbpq_1", inputs=("D", "CLK", "SC_FF"), outputs=("Q",),
        supplies=REGISTER_SUPPLIES, pins=_register_pins("CLK"), keeper=("s", "sb"),
        storage={"kind": "ff", "clocked_on": "CLK", "next_state": "(D&!SC_FF)|(IQ&SC_FF)"},
        delays=(Delay("Q", "CLK", "rising_edge", rise=start(0, CLK=0, D=1, SC_FF=0), fall=start(1, CLK=0, D=0, SC_FF=0)),),
        constraints=(
            Constraint("D", "CLK", "setup", True,
                       rise=(Case(start(0, CLK=0, D=0, SC_FF=0), True),), fall=(Case(start(1, CLK=0, D=1, SC_FF=0), True),)),
            Constraint("D", "CLK", "hold", True,
                       rise=(Case(start(1, CLK=0, D=0, SC_FF=0), True),), fall=(Case(start(0, CLK=0, D=1, SC_FF=0), True),)),
            Constraint("SC_FF", "CLK", "setup", True,
                       rise=stand(both(CLK=0, SC_FF=0)), fall=switch(both(CLK=0, SC_FF=1))),
            Constraint("SC_FF", "CLK", "hold", True,
                       rise=switch(both(CLK=0, SC_FF=0)), fall=stand(both(CLK=0, SC_FF=1))),
        ),
        pulses=(Pulse("CLK", True, (start(0, CLK=0, D=1, SC_FF=0), start(1, CLK=0, D=0, SC_FF=0)), HIGH_PULSE_MARGIN),
                Pulse("CLK", False, (start(0, CLK=1, D=1, SC_FF=0), start(1, CLK=1, D=0, SC_FF=0)), LOW_PULSE_MARGIN)),
        quiet={"D": start(0, CLK=0, D=0, SC_FF=0), "CLK": start(0, CLK=0, D=0, SC_FF=0),
               "SC_FF": start(0, CLK=0, D=0, SC_FF=0)},
        attributes={"retention_cell": "cpff"}, pg_pins=REGISTER_PG_PINS,
    )


def _latch():
    return Cell(
        name="CPLT_X1", reference="sg13g2_dfrbpq_1", inputs=("D", "GATE", "SC_FF"), outputs=("Q",),
        supplies=REGISTER_SUPPLIES, pins=_register_pins("GATE"), keeper=("s", "sb"),
        storage={"kind": "latch", "enable": "GATE&!SC_FF", "data_in": "D",
                 "open": lambda levels: levels["GATE"] == 1 and levels["SC_FF"] == 0},
        delays=(Delay("Q", "GATE", "rising_edge", rise=start(0, GATE=0, D=1, SC_FF=0), fall=start(1, GATE=0, D=0, SC_FF=0)),
                Delay("Q", "D", "combinational", "positive_unate", "GATE&!SC_FF",
                      rise=start(0, GATE=1, D=0, SC_FF=0), fall=start(1, GATE=1, D=1, SC_FF=0)),
                Delay("Q", "SC_FF", "falling_edge", when="GATE", rise=start(0, GATE=1, D=1, SC_FF=1), fall=start(1, GATE=1, D=0, SC_FF=1))),
        constraints=(
            Constraint("D", "GATE", "setup", False,
                       rise=(Case(start(0, GATE=1, D=0, SC_FF=0), True),), fall=(Case(start(1, GATE=1, D=1, SC_FF=0), True),)),
            Constraint("D", "GATE", "hold", False,
                       rise=(Case(start(0, GATE=1, D=0, SC_FF=0), False),), fall=(Case(start(1, GATE=1, D=1, SC_FF=0), False),)),
        ),
        pulses=(Pulse("GATE", True, (start(0, GATE=0, D=1, SC_FF=0), start(1, GATE=0, D=0, SC_FF=0)), HIGH_PULSE_MARGIN),),
        quiet={"D": start(0, GATE=0, D=0, SC_FF=0), "GATE": start(0, GATE=0, D=0, SC_FF=0),
               "SC_FF": start(0, GATE=0, D=0, SC_FF=0)},
        attributes={"retention_cell": "cplt"}, pg_pins=REGISTER_PG_PINS,
    )


CELLS = {cell.name: cell for cell in (_aon_nor(), _flip_flop("CPFF_X1"), _flip_flop("CPFF_X2"), _latch())}


def cell(name):
    if name not in CELLS:
        raise CharacteriseError(f"no characterisation is defined for {name}; known cells: {', '.join(CELLS)}")
    return CELLS[name]
