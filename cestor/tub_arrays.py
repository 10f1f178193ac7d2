# ----------------------------------------------------------------------------
# tub_arrays.py    Abutment arrays and Magic rows of a built tub slice
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

from cestor import arrays, cdl, kit
from cestor.arrays import ArrayError

PMOS = "sg13_lv_pmos"


def read_slice(path, name):
    """The layout of a slice and its named cell, refused unless the cell holds nBuLay."""
    layout, cell = arrays.read_slice(path, name)
    layer = layout.find_layer(*kit.layer("nBuLay"))
    if layer is None or db.Region(cell.begin_shapes_rec(layer)).is_empty():
        raise ArrayError(f"{name} in {path} has no nBuLay, so it is not a tub slice")
    return layout, cell


def lv_pmos(path, name):
    """sg13_lv_pmos of a flat schematic, counted as Magic lists them (one per finger and multiple)."""
    cells = cdl.read(path)
    if name not in cells:
        raise cdl.CdlError(f"{path} has no .SUBCKT {name}")
    total = 0
    for device in cells[name].devices.values():
        if device.model in cells:
            raise cdl.CdlError(f"{path}: {name} places {device.model} as {device.name}, and only a flat "
                               "schematic can be counted")
        if device.model.lower() == PMOS:
            total += device.fingers * int(device.values.get("m", 1))
    return total


def write(gds, name, folder, schematic):
    """Write folder/arrays.gds with its islands, and folder/magic with the PMOS count of each row."""
    # the layout is held, because its cells are gone once it is freed
    layout, cell = read_slice(gds, name)
    own = lv_pmos(schematic, name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_layout = arrays.kit_cells()
    clean = arrays.clean_arrays(cell, kit_layout)
    clean.write(folder / "arrays.gds")
    arrays.magic_rows(cell, kit_layout, folder / "magic", own)
    return [island["name"] for island in clean.islands], own


def main(argv=None):
    parser = argparse.ArgumentParser(description="Abutment arrays and Magic rows of a built tub slice.")
    parser.add_argument("gds", help="built slice layout")
    parser.add_argument("cell", help="top cell of the slice")
    parser.add_argument("folder", help="output folder")
    parser.add_argument("--cdl", help="schematic of the slice, cdl/CELL.cdl unless given")
    arguments = parser.parse_args(argv)
    schematic = arguments.cdl or f"cdl/{arguments.cell}.cdl"
    try:
        islands, own = write(arguments.gds, arguments.cell, arguments.folder, schematic)
    except (ValueError, kit.KitError, OSError) as error:
        print(f"tub_arrays: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.folder}: islands {', '.join(islands)}; {own} {PMOS} of {arguments.cell} under each "
          f"of {arrays.ROW_OFFSETS} inverter rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
