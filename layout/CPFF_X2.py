# ----------------------------------------------------------------------------
# CPFF_X2.py    Retention flip-flop, Q driver of two fingers
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

from cestor import register

NAME      = "CPFF_X2"
SITES     = 53
SCHEMATIC = Path(__file__).parent.parent / "cdl" / f"{NAME}.cdl"


def member():
    return register.Register(NAME, SITES, SCHEMATIC, clock="CLK", drive=2)


def check_rooms(schematic):
    register.check_rooms(member(), schematic)


def build():
    return register.build(member())


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")
    cell, _ = build()
    cell.write(sys.argv[1])
