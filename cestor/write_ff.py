# ----------------------------------------------------------------------------
# write_ff.py    Judge of the column write bench at ff
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from cestor import spice

CELLS = ("cpff_x1", "cpff_x2", "cplt_x1")

# a pin's slew must be within this share of the point's slew, or slower where
# no wire capacitance is left to take away
SLEW_SHARE = 0.03

POINT = re.compile(r"^(\d+\.\d+)_(\d+)_(\d+)p$")


class WriteError(RuntimeError):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise WriteError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("Error"):
            raise WriteError(f"{path}: ngspice reported '{line.strip()}'")
    return text


def judge(path):
    """Lost writes of one point's log, after its CLK pins are checked."""
    point = POINT.match(Path(path).stem)
    if not point:
        raise WriteError(f"{path}: the name is not VDD_TEMP_SLEWp")
    target = float(point.group(3))
    text = read_log(path)
    wanted = ["write_errors"] + [f"{kind}_{cell}" for kind in ("clk_slew_ps", "wire_ff") for cell in CELLS]
    try:
        found = spice.figures(text, wanted)
    except spice.FigureError as error:
        raise WriteError(f"{path}: {error}") from None
    for cell in CELLS:
        slew, wire = found[f"clk_slew_ps_{cell}"], found[f"wire_ff_{cell}"]
        if slew < (1 - SLEW_SHARE) * target or (slew > (1 + SLEW_SHARE) * target and wire > 0):
            raise WriteError(f"{path}: the CLK pin of {cell} has {slew:g} ps, not {target:g} ps")
    return found["write_errors"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cestor.write_ff", description="lost writes of the column bench at ff")
    parser.add_argument("logs", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for log in args.logs:
        try:
            errors = judge(log)
        except WriteError as error:
            print(f"cestor.write_ff: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"ff {Path(log).stem}: write_errors {errors:g}")
        if errors != 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
