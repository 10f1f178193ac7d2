# ----------------------------------------------------------------------------
# lef.py    LEF abstracts written from the built GDS
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

from cestor import cdl, kit, template

METALS = ("Metal1", "Metal2", "Metal3")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
POWER = {"VDD": "POWER", "VSS": "GROUND", "VGND": "GROUND"}

# first line of every LEF; it names no path, so a rebuilt LEF equals the committed one
HEADER = "# Written by cestor.lef from the GDS and the CDL of {name}; do not edit"


class LefError(RuntimeError):
    pass


# ------------------------------------------------------------ schematic ---

def read_pins(path, name):
    """Port order and directions from the cell's .SUBCKT and *.PININFO lines."""
    cell = cdl.subcircuit(path, name)
    return [(port, cell.directions[port]) for port in cell.ports]


# --------------------------------------------------------------- layout ---

def _regions(layout, cell, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    found = []
    for item in cell.begin_shapes_rec(index).each():
        shape = item.shape()
        if shape.is_text():
            point = item.trans() * shape.text.trans.disp
            found.append((shape.text.string, db.Point(point.x, point.y)))
    return found


def _rects(region):
    boxes = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    rects = []
    for polygon in boxes.each():
        if not polygon.is_box():
            raise LefError(f"shape {polygon} is not Manhattan")
        rects.append(polygon.bbox())
    return sorted(rects, key=lambda box: (box.bottom, box.left, box.top, box.right))


def abstract(gds, cdl, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} has no cell {name}")
    pins = read_pins(cdl, name)
    boundary = _regions(layout, cell, "prBoundary.boundary")
    if boundary.is_empty():
        raise LefError(f"{name} has no prBoundary")
    frame = boundary.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(f"{name}: boundary does not start at the origin")

    ports, obstructions = {port: {} for port, _ in pins}, {}
    for metal in METALS:
        drawn = _regions(layout, cell, metal).merged()
        marked = _regions(layout, cell, metal + ".pin")
        taken = db.Region()
        for text, point in _labels(layout, cell, metal + ".text"):
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if text not in ports:
                # an inner net named for the benches, such as a keeper node
                if not marked.interacting(spot).is_empty():
                    raise LefError(f"{name}: label {text} on a {metal} pin is no port of the schematic")
                continue
            if marked.interacting(spot).is_empty():
                raise LefError(f"{name}: label {text} on {metal} lies on no pin shape")
            piece = drawn.interacting(spot)
            ports[text].setdefault(metal, db.Region())
            ports[text][metal] += piece
            taken += piece
        rest = drawn - taken
        if not rest.is_empty():
            obstructions[metal] = rest
    for port, _ in pins:
        if not ports[port]:
            raise LefError(f"{name}: port {port} has no labelled pin shape")
    return layout.dbu, frame, pins, ports, obstructions


# --------------------------------------------------------------- writer ---

def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rect_lines(dbu, regions, indent):
    lines = []
    for metal in METALS:
        if metal not in regions:
            continue
        lines.append(f"{indent}LAYER {metal} ;")
        for box in _rects(regions[metal]):
            values = " ".join(_number(v * dbu) for v in (box.left, box.bottom, box.right, box.top))
            lines.append(f"{indent}  RECT {values} ;")
    return lines


def write(gds, cdl, name, row=True):
    dbu, frame, pins, ports, obstructions = abstract(gds, cdl, name)
    width, height = frame.width() * dbu, frame.height() * dbu
    if row:
        template.sites(width)
        if abs(height - template.ROW_HEIGHT) > 1e-6:
            raise LefError(f"{name}: height {height} um is not the row height {template.ROW_HEIGHT} um")
    lines = [HEADER.format(name=name),
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             f"  CLASS {'CORE' if row else 'BLOCK'} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_number(width)} BY {_number(height)} ;",
             "  SYMMETRY X Y ;"]
    if row:
        lines.append(f"  SITE {template.SITE_NAME} ;")
    for port, direction in pins:
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[direction]} ;",
                  f"    USE {POWER.get(port, 'SIGNAL')} ;"]
        if row and port in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"] + _rect_lines(dbu, ports[port], "      ") + ["    END", f"  END {port}"]
    if obstructions:
        lines += ["  OBS"] + _rect_lines(dbu, obstructions, "    ") + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's LEF abstract from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("cdl")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--block", action="store_true", help="a block, not a row cell")
    arguments = parser.parse_args(argv)
    try:
        text = write(arguments.gds, arguments.cdl, arguments.cell, row=not arguments.block)
    except (LefError, cdl.CdlError, kit.KitError, ValueError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
