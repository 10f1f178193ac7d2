# ----------------------------------------------------------------------------
# CPLT_X1.py    Retention latch, pass gates in the isolated p-well
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

from cestor import register

NAME      = "CPLT_X1"
SITES     = 58
SCHEMATIC = Path(__file__).parent.parent / "cdl" / f"{NAME}.cdl"


def member():
    return register.Register(NAME, SITES, SCHEMATIC, clock="GATE", drive=1)


def check_rooms(schematic):
    register.check_rooms(member(), schematic)


def build():
    return register.build(member())


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")
    cell, _ = build()
    cell.write(sys.argv[1])
