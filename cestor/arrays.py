# ----------------------------------------------------------------------------
# arrays.py    Rows of abutted cells for the kit's DRC
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import klayout.db as db

from cestor import kit, template
from cestor.draw import DBU, write_gds

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# fillers by width in sites, widest first
KIT_FILLERS = ((8, "sg13g2_fill_8"), (4, "sg13g2_fill_4"), (2, "sg13g2_fill_2"), (1, "sg13g2_fill_1"))

# islands of one layout are far enough apart for every well and nBuLay rule
ISLAND_GAP      = 10.0
STRAP_CLEARANCE = 1.0
EXPECTATIONS    = ("clean", "fail", "record")

# neighbours of a tub slice
END_CELL        = "sg13g2_fill_8"
KIT_NEIGHBOURS  = ("sg13g2_fill_2", "sg13g2_inv_1", "sg13g2_dfrbpq_1")
ROW_CELL        = "sg13g2_inv_1"
ROW_OFFSETS     = 3


class ArrayError(ValueError):
    pass


def kit_cells():
    layout = db.Layout()
    layout.read(str(kit.kit_root() / KIT_GDS))
    return layout


def read_slice(path, name):
    """The layout of a built slice and its named cell."""
    path = Path(path)
    if not path.is_file():
        raise ArrayError(f"slice layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ArrayError(f"slice layout {path} cannot be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise ArrayError(f"{path} has no cell {name}")
    return layout, cell


def width_of(cell):
    boundary = cell.layout().find_layer(*kit.layer("prBoundary.boundary"))
    if boundary is None or cell.dbbox_per_layer(boundary).empty():
        raise ArrayError(f"{cell.name} has no prBoundary")
    return cell.dbbox_per_layer(boundary).width()


def sites_of(cell):
    return template.sites(round(width_of(cell), 3))


def fillers(sites):
    """Kit fillers that make up a run of whole sites."""
    names = []
    for size, name in KIT_FILLERS:
        while sites >= size:
            names.append(name)
            sites -= size
    return names


def spacer_for(tub_sites, period):
    """Fewest sites between tubs so that tub positions step through every residue of a period."""
    spacer = 0
    while math.gcd(tub_sites + spacer, period) != 1:
        spacer += 1
    return spacer


class Array:
    """Islands of rows on the row pitch; row r is flipped about x when r is odd.

    Rows that share a VDD rail are r = 2k and 2k + 1, so VDD lines lie at odd
    multiples of the row height and VSS lines at even ones.  Each island has
    its VDD rails strapped unless told otherwise, and islands are ISLAND_GAP
    apart.  Every row starts and ends with the end cell, so that the wells at
    the ends of a row continue as they do in a placed block.
    """

    def __init__(self, name, end=None):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.name = name
        self.cells = {}
        self.islands = []
        self.current = None
        self.right = 0.0
        self.ends = [self.add(end).name] if end is not None else []

    def add(self, source):
        """Copy a cell and its tree in once, from any layout."""
        name = source.name
        if name not in self.cells:
            target = self.layout.create_cell(name)
            target.copy_tree(source)
            self.cells[name] = target
        return self.cells[name]

    # ------------------------------------------------------- islands ---

    def island(self, name, expect="clean", required=(), allowed=(), strapped=True):
        """Start a named island right of the last, with the result the kit's DRC must give."""
        if expect not in EXPECTATIONS:
            raise ArrayError(f"{self.name}: island {name} expects {expect!r}, not one of {EXPECTATIONS}")
        if expect == "fail" and not required:
            raise ArrayError(f"{self.name}: island {name} must fail but names no rule")
        if any(island["name"] == name for island in self.islands):
            raise ArrayError(f"{self.name}: island {name} is named twice")
        self.close()
        origin = STRAP_CLEARANCE if not self.islands else round(self.right + ISLAND_GAP + STRAP_CLEARANCE, 3)
        self.current = {"name": name, "expect": expect, "required": sorted(required),
                        "allowed": sorted(set(allowed) | set(required)), "strapped": strapped,
                        "origin": origin, "vdd": {}}
        self.islands.append(self.current)

    def close(self):
        island = self.current
        if island is None:
            return
        if island["strapped"]:
            self.strap_vdd(island["vdd"])
        island["x0"] = round(island["origin"] - 2 * STRAP_CLEARANCE, 3)
        island["x1"] = round(self.right + STRAP_CLEARANCE, 3)
        self.current = None

    # ---------------------------------------------------------- rows ---

    def row(self, index, x, names):
        """Abut the named cells in row index from x; returns the x where the row ends."""
        if self.current is None:
            raise ArrayError(f"{self.name}: a row needs an island")
        if not names:
            raise ArrayError(f"{self.name}: row {index} is empty")
        names = self.ends + list(names) + self.ends
        height = template.ROW_HEIGHT
        flipped = index % 2 == 1
        y = (index + 1) * height if flipped else index * height
        origin = self.current["origin"]
        x = start = round(origin + x, 3)
        for name in names:
            if name not in self.cells:
                raise ArrayError(f"{self.name}: {name} was not added")
            cell = self.cells[name]
            trans = db.Trans(db.Trans.M0 if flipped else db.Trans.R0, round(x / DBU), round(y / DBU))
            self.top.insert(db.CellInstArray(cell.cell_index(), trans))
            x = round(x + width_of(cell), 3)
        rail = round((index + 1) * height if index % 2 == 0 else index * height, 3)
        vdd = self.current["vdd"]
        low, high = vdd.get(rail, (start, x))
        vdd[rail] = (min(low, start), max(high, x))
        self.right = max(self.right, x)
        return round(x - origin, 3)

    def strap_vdd(self, vdd):
        """Join the VDD rails by Metal1 stubs, Via1 and a Metal2 bar left of the rows."""
        if len(vdd) < 2:
            return
        metal1 = self.layout.layer(*kit.layer("Metal1"))
        metal2 = self.layout.layer(*kit.layer("Metal2"))
        via = self.layout.layer(*kit.layer("Via1"))
        cut = kit.rule("V1.a") / 2
        half = cut + kit.rule("Mn.c")
        rail = (template.VDD_RAIL[1] - template.VDD_RAIL[0]) / 2
        x = min(start for start, _ in vdd.values()) - STRAP_CLEARANCE
        lines = sorted(vdd)
        for y in lines:
            self.top.shapes(metal1).insert(db.DBox(x - rail, y - rail, vdd[y][0], y + rail))
            self.top.shapes(via).insert(db.DBox(x - cut, y - cut, x + cut, y + cut))
        self.top.shapes(metal2).insert(db.DBox(x - half, lines[0] - rail, x + half, lines[-1] + rail))

    # --------------------------------------------------------- write ---

    def write(self, path, islands=True, flat=False):
        """Write the GDS and, beside it, the islands with their x spans and expected results."""
        self.close()
        if not self.islands:
            raise ArrayError(f"{self.name}: no island to write")
        if flat:
            self.top.flatten(-1, True)
        write_gds(self.layout, path)
        if not islands:
            return
        keys = ("name", "x0", "x1", "expect", "required", "allowed")
        islands = [{key: island[key] for key in keys} for island in self.islands]
        Path(path).with_suffix(".islands.json").write_text(json.dumps(islands, indent=1) + "\n")


# ----------------------------------------------------------- tub arrays ---

def kit_islands(array, cell, kit_layout):
    """The tub under, beside and over each kit neighbour at every site offset.

    Row 0 holds abutted tubs between two kit cells, and rows -1 and 1 hold
    the kit cell tiled and flipped, across VSS and across VDD.  Spacers
    between the tubs step them through every residue of the kit cell's width.
    """
    tub = sites_of(cell)
    for kit_name in KIT_NEIGHBOURS:
        array.island(kit_name.replace("sg13g2_", "kit_"))
        period = sites_of(array.add(kit_layout.cell(kit_name)))
        spacer = fillers(spacer_for(tub, period))
        for name in spacer:
            array.add(kit_layout.cell(name))
        middle = [kit_name]
        for _ in range(period):
            middle += [cell.name] + spacer
        end = array.row(0, 0, middle + [kit_name])
        count = -(-round(end / template.SITE_WIDTH) // period)
        array.row(-1, 0, [kit_name] * count)
        array.row(1, 0, [kit_name] * count)


def self_island(array, cell, kit_layout):
    """The tub against itself, across VSS at every site offset and across VDD aligned."""
    array.island("self")
    array.add(kit_layout.cell("sg13g2_fill_1"))
    tub = sites_of(cell)
    array.row(0, 0, [cell.name] * tub)
    array.row(1, 0, [cell.name] * tub)
    array.row(-1, 0, [cell.name, "sg13g2_fill_1"] * tub)


def clean_arrays(cell, kit_layout):
    """Every pair of the placement rule that must pass the kit's DRC."""
    array = Array("ARRAYS", kit_layout.cell(END_CELL))
    array.add(cell)
    kit_islands(array, cell, kit_layout)
    self_island(array, cell, kit_layout)
    return array


def kit_row_over(cell, kit_layout, offset, name, kit_name=ROW_CELL):
    """The tub under a flipped row of a kit cell, shifted by offset sites; returns the kit cell count."""
    array = Array(name, kit_layout.cell(END_CELL))
    other = array.add(kit_layout.cell(kit_name))
    own = array.add(cell)
    pad = fillers(offset)
    for filler in set(pad):
        array.add(kit_layout.cell(filler))
    count = -(-(offset + sites_of(own)) // sites_of(other))
    array.island(kit_name, "record")
    array.row(0, 0, pad + [cell.name])
    array.row(1, 0, [kit_name] * count)
    return array, count


def magic_rows(cell, kit_layout, folder, own_pmos):
    """The tub under rows of inverters at each offset, with the PMOS count each must give.

    The layouts are flat because Magic reads the kit's layers cell by cell,
    and a kit cell read on its own would not see the tub.  Each inverter
    holds one PMOS.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for offset in range(ROW_OFFSETS):
        array, inverters = kit_row_over(cell, kit_layout, offset, f"INV_ROW_{offset}")
        stem = array.name.lower()
        array.write(folder / f"{stem}.gds", islands=False, flat=True)
        (folder / f"{stem}.pmos").write_text(f"{inverters + own_pmos}\n")
