# ----------------------------------------------------------------------------
# tub.py    Tub diode areas and perimeters from a built layout
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from cestor import arrays, kit

GENERATOR = "python -m cestor.tub"


class TubError(ValueError):
    pass


@dataclass(frozen=True)
class Tub:
    """Drawn nBuLay and the isolated p-well that NWell leaves open over it, in um and um2."""
    cell:             str
    nbulay_area:      float
    nbulay_perimeter: float
    well_area:        float
    well_perimeter:   float

    def parameters(self):
        """isolbox parameters in SI units, by the kit's names."""
        return {"ab": self.nbulay_area * 1e-12, "pb": self.nbulay_perimeter * 1e-6,
                "aw": self.well_area * 1e-12, "pw": self.well_perimeter * 1e-6}


# -------------------------------------------------------------- measuring ---

def read_layout(path, name):
    try:
        return arrays.read_slice(path, name)
    except arrays.ArrayError as error:
        raise TubError(f"{name}: {error}") from None


def merged(layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def measure(path, name=None):
    """The tub of the cell named after the file (build/gds/CPFF_X1.gds holds CPFF_X1)."""
    name = name or Path(path).stem
    layout, cell = read_layout(path, name)
    where = f"{name} in {path}"
    nbulay = merged(layout, cell, "nBuLay")
    nwell = merged(layout, cell, "NWell")

    # one tub, one opening
    if nbulay.is_empty():
        raise TubError(f"{where} has no nBuLay, so it has no tub")
    if nbulay.count() > 1:
        raise TubError(f"{where} has {nbulay.count()} separate nBuLay shapes, and one tub diode is modelled")
    well = (nbulay - nwell).merged()
    if well.is_empty():
        raise TubError(f"{where}: NWell covers the whole nBuLay, so the tub has no p-well opening")
    if well.count() > 1:
        raise TubError(f"{where}: NWell leaves {well.count()} openings in the nBuLay, and one p-well is modelled")

    # An opening that reaches the nBuLay edge is a break in the NWell ring.
    outside = well - nbulay.sized(-1)
    if not outside.is_empty():
        edge = outside.bbox().to_dtype(layout.dbu)
        raise TubError(f"{where}: the p-well opening reaches the nBuLay edge at {edge}, so the well is not isolated")

    dbu = layout.dbu
    return Tub(cell=name,
               nbulay_area=round(nbulay.area() * dbu * dbu, 6),
               nbulay_perimeter=round(nbulay.perimeter() * dbu, 3),
               well_area=round(well.area() * dbu * dbu, 6),
               well_perimeter=round(well.perimeter() * dbu, 3))


# ---------------------------------------------------------------- include ---

def parameter_name(kind, cell):
    return f"tub_{kind}_{cell.lower()}"


def include_text(tubs):
    if not tubs:
        raise TubError("no layout to measure")
    names = [tub.cell.lower() for tub in tubs]
    if len(set(names)) != len(names):
        raise TubError(f"a cell is given twice among {', '.join(tub.cell for tub in tubs)}")
    width = max(len(parameter_name("ab", tub.cell)) for tub in tubs)
    lines = [f"* Tub diodes of the Cestor registers, written by {GENERATOR}"]
    for tub in tubs:
        lines += ["", f"* {tub.cell}"]
        for kind, value in tub.parameters().items():
            lines.append(f".param {parameter_name(kind, tub.cell):<{width}} = {value:.10g}")
    return "\n".join(lines) + "\n"


def write(out, paths):
    """Measure every layout before the include is written, so that a refusal leaves no file."""
    tubs = [measure(path) for path in paths]
    text = include_text(tubs)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return tubs


def main(argv=None):
    parser = argparse.ArgumentParser(description="isolbox parameters of the tub of each built register.")
    parser.add_argument("out", help="ngspice include to write")
    parser.add_argument("gds", nargs="+", help="built layout, named after its cell")
    arguments = parser.parse_args(argv)
    try:
        tubs = write(arguments.out, arguments.gds)
    except (TubError, kit.KitError, OSError) as error:
        print(f"tub: {error}", file=sys.stderr)
        return 1
    for tub in tubs:
        print(f"{tub.cell}: nBuLay {tub.nbulay_area:g} um2 and {tub.nbulay_perimeter:g} um, "
              f"p-well {tub.well_area:g} um2 and {tub.well_perimeter:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
