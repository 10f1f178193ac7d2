# ----------------------------------------------------------------------------
# footer_arrays.py    Abutment arrays of the footer slices
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from cestor import arrays, kit, markers, template
from cestor.arrays import Array, ArrayError, fillers, sites_of
from cestor.draw import DBU

FOOTERS = ("FOOT_SLP", "FOOT_TRI")

# neighbour rows: a repeated pattern, and the cell placed beside the footers
KIT_PATTERNS = {
    "fill":     (["sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1"], "sg13g2_fill_1"),
    "inv_1":    (["sg13g2_inv_1"], "sg13g2_inv_1"),
    "dfrbpq_1": (["sg13g2_dfrbpq_1"], "sg13g2_dfrbpq_1"),
}

# Footers in a row keep at least one filler site between them, because an
# NWell gap between two offset footers opens only where kit cells stand
# beside both.
LEAST_SPACER = 1

CONTROL_SUFFIX = "_CONTROL"
CONTROL_RULE   = "NW.b"
MIRROR_SUFFIX  = "_MY"


# ------------------------------------------------------------- slices ---

def read_slice(path, name):
    """The layout of a built slice and its named cell, refused without a whole number of sites."""
    layout, cell = arrays.read_slice(path, name)
    sites_of(cell)
    return layout, cell


def footer_pitch(width, period, least=LEAST_SPACER):
    """Least pitch of footers in a row, spacer included, that is coprime with the neighbour period."""
    if width < 1 or period < 1 or least < 0:
        raise ArrayError(f"footer of {width} sites against a period of {period} sites cannot be stepped")
    pitch = width + least
    while math.gcd(pitch, period) != 1:
        pitch += 1
    return pitch


def mirrored(array, name):
    """A cell holding the named cell mirrored left to right within the same frame."""
    mirror = name + MIRROR_SUFFIX
    if mirror not in array.cells:
        source = array.cells[name]
        wrapper = array.layout.create_cell(mirror)
        width = round(arrays.width_of(source) / DBU)
        wrapper.insert(db.CellInstArray(source.cell_index(), db.Trans(db.Trans.M90, width, 0)))
        array.cells[mirror] = wrapper
    return mirror


# ------------------------------------------------------------ islands ---

def footer_island(array, name, footer, pattern, beside, expect="clean", required=()):
    """The footer at every site phase of a repeated neighbour row, across VSS and VDD and beside.

    Rows -1, 1 and 3 repeat the pattern. Rows 0 and 2 hold as many footers
    as the pattern has sites, on a pitch coprime with it, so that each
    footer meets the pattern at another phase. Row 2 holds them mirrored
    left to right, and by symmetry this covers both orientations of each
    pair across both rails.
    """
    period = sum(sites_of(array.cells[cell]) for cell in pattern)
    width = sites_of(array.cells[footer])
    pitch = footer_pitch(width, period)
    spacer = fillers(pitch - width)
    lead = fillers(period)

    array.island(name, expect, required)
    for row, cell in ((0, footer), (2, mirrored(array, footer))):
        entries = lead + [beside]
        for count in range(period):
            entries += [cell] + (spacer if count < period - 1 else [])
        entries += [beside]
        end = array.row(row, 0, entries)

    sites = round(end / template.SITE_WIDTH)
    repeats = -(-sites // period) + 1
    for row in (-1, 1, 3):
        array.row(row, 0, pattern * repeats)
    return f"{name}: {period} footers on a {pitch}-site pitch over a row that repeats every {period} sites"


def footer_pattern(footer, least=LEAST_SPACER):
    """A footer with fillers after it, as a repeated neighbour row."""
    return [footer] + fillers(least)


def build(slices, control=None):
    """The arrays of the footer slices, with the control slice against itself when given, and one line per island."""
    kit_layout = arrays.kit_cells()
    array = Array("ARRAYS", kit_layout.cell(arrays.END_CELL))
    for _, filler in arrays.KIT_FILLERS:
        array.add(kit_layout.cell(filler))
    for pattern, _ in KIT_PATTERNS.values():
        for cell in pattern:
            array.add(kit_layout.cell(cell))

    # each slice is copied in, so its own layout may go
    for path in slices:
        name = Path(path).stem
        if name not in FOOTERS:
            raise ArrayError(f"{path} is not a footer slice layout ({' or '.join(FOOTERS)})")
        layout, cell = read_slice(path, name)
        array.add(cell)
    names = [name for name in FOOTERS if name in array.cells]
    if len(names) != len(slices):
        raise ArrayError(f"each footer slice must be given once, not {[Path(path).name for path in slices]}")

    # kit neighbours
    lines = []
    for footer in names:
        for key, (pattern, beside) in KIT_PATTERNS.items():
            lines.append(footer_island(array, f"{footer.lower()}_{key}", footer, pattern, beside))

    # footers against themselves and each other
    for number, footer in enumerate(names):
        for other in names[number:]:
            label = "self" if other == footer else other.lower()
            lines.append(footer_island(array, f"{footer.lower()}_{label}", footer, footer_pattern(other), other))

    # the control, which must fail
    if control is not None:
        name = Path(control).stem
        layout, cell = read_slice(control, name)
        cell.name = name + CONTROL_SUFFIX
        array.add(cell)
        lines.append(footer_island(array, f"{cell.name.lower()}_self", cell.name, footer_pattern(cell.name),
                                   cell.name, expect="fail", required=[CONTROL_RULE]))
    return array, lines


# ------------------------------------------------------------ judging ---

def judge(report, islands):
    """Verdict lines and failures of a kit DRC report on the arrays, which must hold their control."""
    found = markers.read_islands(islands)
    if not any(island["expect"] == "fail" and CONTROL_RULE in island["required"] for island in found):
        raise markers.MarkerError(f"island list {islands} holds no control that must fail {CONTROL_RULE}, "
                                  "so clean islands would prove nothing")
    return markers.judge(markers.read_report(report), found)


# -------------------------------------------------------- command line ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Abutment arrays of the footer slices and their verdict.")
    steps = parser.add_subparsers(dest="step", required=True)
    layout = steps.add_parser("layout", help="write FOLDER/arrays.gds and its islands")
    layout.add_argument("folder")
    layout.add_argument("slices", nargs="+", help="built footer layouts, named CELL.gds")
    layout.add_argument("--control", help="FOOT_SLP drawn before its NWell strip, named CELL.gds")
    verdict = steps.add_parser("judge", help="judge the kit DRC report island by island")
    verdict.add_argument("report")
    verdict.add_argument("islands")
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "layout":
            array, lines = build(arguments.slices, arguments.control)
            folder = Path(arguments.folder)
            folder.mkdir(parents=True, exist_ok=True)
            array.write(folder / "arrays.gds")
            print(f"{folder / 'arrays.gds'}:")
            for line in lines:
                print(f"  {line}")
            return 0
        lines, failures = judge(arguments.report, arguments.islands)
    except (ValueError, kit.KitError, OSError) as error:
        print(f"footer_arrays: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for failure in failures:
        print(f"footer_arrays: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
