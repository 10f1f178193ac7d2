# ----------------------------------------------------------------------------
# ISO_ACCEPT.py    Isolated NMOS acceptance slice and its test layouts
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

from cestor import kit, template
from cestor.draw import DBU, Slice, activ_length, snap

NAME = "ISO_ACCEPT"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_NEIGHBOURS = ("sg13g2_fill_2", "sg13g2_dfrbpq_1")
STACK = 4

PMOS_SPAN = (2.10, 3.22)
LENGTH = 0.13
VGND_BAR = (1.32, 1.52)
GATE_PIN_BOTTOM = 1.30
DRAIN_PIN_BOTTOM = 1.70

# Magic shrinks the NWell and nBuLay band by half of WIDE_BAND from each side,
# so a band of exactly WIDE_BAND vanishes and is read as narrow.  Keep a margin.
BAND_MARGIN = 0.10

# how far the ring_narrow control breaks nmosi.c and nmosi.d
SHORT = 0.10


def gate_contact_below(cell, gate, activ_y0, net):
    """Poly contact under a gate, with a Metal1 pin long enough for M1.d."""
    size = kit.rule("Cnt.a")
    drop = max(kit.rule("Cnt.e"), kit.rule("Gat.d") + kit.rule("Cnt.d")) + size / 2
    x, y = snap((gate[0] + gate[1]) / 2), snap(activ_y0 - drop)
    cell.box("GatPoly", gate[0], y, gate[1], activ_y0)
    cell.poly_contact(x, y)
    top = y + size / 2 + kit.rule("M1.c1")
    cell.pin("Metal1", net, x - size / 2, GATE_PIN_BOTTOM, x + size / 2, top)


def pmos(cell, x0, gate_net, drain_net):
    width = snap(PMOS_SPAN[1] - PMOS_SPAN[0])
    device = cell.mos("p", x0, PMOS_SPAN[0], width, LENGTH, 1, ["VDD", drain_net])
    half = kit.rule("Cnt.a") / 2
    (source_x, _), (drain_x, _) = device["columns"]
    cell.box("Metal1", source_x - half, device["spans"][source_x][1], source_x + half, template.VDD_RAIL[0])
    drain_y0, drain_y1 = device["spans"][drain_x]
    cell.pin("Metal1", drain_net, drain_x - half, drain_y0, drain_x + half, drain_y1)
    gate_contact_below(cell, device["gates"][0], PMOS_SPAN[0], gate_net)
    return device


# ------------------------------------------------------------- the slice ---

def build(layout=None, band_margin=BAND_MARGIN, checked=True):
    size = kit.rule("Cnt.a")
    half = size / 2
    activ_y0, activ_y1 = template.ISO_ACTIV_SPAN

    # left to right: body tap, isolated NMOS, wide band with MPA, MPB outside
    nbulay_x0 = template.NBULAY_SIDE_CLEARANCE
    tap_x0 = snap(nbulay_x0 + kit.rule("nmosi.b"))
    tap_x1 = snap(tap_x0 + size + 2 * kit.rule("Cnt.c"))
    tap_psd = tap_x1 + kit.rule("pSD.c1")
    nmos_x0 = snap(max(tap_x1 + kit.rule("Act.b"), tap_psd + kit.rule("pSD.d")))
    nmos_x1 = snap(nmos_x0 + activ_length(1, LENGTH))
    hole_x1 = snap(nmos_x1 + max(template.TUB_RING_ACTIV_CLEARANCE, kit.rule("nmosi.c")))
    nbulay_x1 = snap(hole_x1 + template.WIDE_BAND + band_margin)
    mpa_x0 = snap(hole_x1 + kit.rule("NW.c"))
    mpb_x0 = snap(nbulay_x1 + template.THIN_PPLUS_NBULAY_CLEARANCE)
    mpb_x1 = mpb_x0 + activ_length(1, LENGTH)
    # kit cells carry pSD 0.07 um past their sides, so keep pSD.b from that overhang
    edge = mpb_x1 + kit.rule("pSD.c") + kit.rule("pSD.b") + template.PSD_SIDE_OVERHANG
    sites = math.ceil(edge / template.SITE_WIDTH - 1e-9)

    cell = Slice(NAME, sites, layout)
    cell.frame()
    tub = cell.tub(tap_x0, nmos_x1, nbulay_x0, nbulay_x1)

    # body tap and the isolated NMOS
    tap_x = snap((tap_x0 + tap_x1) / 2)
    tap_span = cell.tub_tap(tap_x0, tap_x1)
    mn = cell.mos("n", nmos_x0, activ_y0, snap(activ_y1 - activ_y0), LENGTH, 1, ["VGND", "D"])
    (source_x, _), (drain_x, _) = mn["columns"]
    gate = mn["gates"][0]
    lift = max(kit.rule("Cnt.e"), kit.rule("Gat.d") + kit.rule("Cnt.d")) + half
    gate_x, gate_y = snap((gate[0] + gate[1]) / 2), snap(activ_y1 + lift)
    cell.box("GatPoly", gate[0], activ_y1, gate[1], gate_y)
    cell.poly_contact(gate_x, gate_y)
    gate_top = template.VDD_RAIL[0] - kit.rule("M1.b")
    cell.pin("Metal1", "G", gate_x - half, gate_y - half - kit.rule("M1.c1"), gate_x + half, gate_top)
    cell.pin("Metal1", "D", drain_x - half, DRAIN_PIN_BOTTOM, drain_x + half, mn["spans"][drain_x][1])

    # VBN: tap to its Metal2 pin on track 3
    vbn_x = template.track_x(template.VBN_TRACK)
    vbn_y = snap((tap_span[0] + tap_span[1]) / 2)
    cell.via1(vbn_x, vbn_y)
    cell.box("Metal1", vbn_x, tap_span[0], tap_x + half, tap_span[1])
    pin_half = kit.rule("V1.a") / 2 + kit.rule("Mn.c")
    cell.pin("Metal2", "VBN", vbn_x - pin_half, template.SUPPLY_PIN_SPAN[0], vbn_x + pin_half,
             template.SUPPLY_PIN_SPAN[1])

    # VGND: NMOS source to its Metal2 pin on track 1
    vgnd_x = template.track_x(template.VGND_TRACK)
    vgnd_y = snap(sum(VGND_BAR) / 2)
    cell.via1(vgnd_x, vgnd_y)
    cell.box("Metal1", vgnd_x, VGND_BAR[0], source_x + half, VGND_BAR[1])
    cell.box("Metal1", source_x - half, VGND_BAR[0], source_x + half, mn["spans"][source_x][1])
    cell.pin("Metal2", "VGND", vgnd_x - pin_half, template.SUPPLY_PIN_SPAN[0], vgnd_x + pin_half,
             template.SUPPLY_PIN_SPAN[1])

    # MPA over the wide NWell and nBuLay band, MPB outside the tub
    pmos(cell, mpa_x0, "A", "ZA")
    pmos(cell, mpb_x0, "B", "ZB")
    if checked:
        check_thin_pplus(cell, tub)
    return cell, tub


def check_thin_pplus(cell, tub):
    """Refuse thin p+ near the nBuLay unless it lies wholly on the wide band."""
    def shapes(name):
        return db.Region(cell.cell.shapes(cell.index(name)))

    nwell = shapes("NWell")
    thin = (shapes("Activ") & shapes("pSD") & nwell) - shapes("ThickGateOx")
    nbulay = db.Region(db.Box(*(round(v / DBU) for v in tub["nbulay"])))
    band = nwell & nbulay
    half = round(template.WIDE_BAND / 2 / DBU)
    wide = band.sized(-half).sized(half) & band
    reach = round(template.THIN_PPLUS_NBULAY_CLEARANCE / DBU) - 1
    near = (thin - thin.inside(wide)).interacting(nbulay.sized(reach))
    if not near.is_empty():
        raise ValueError(f"{cell.name}: thin p+ at {near.bbox().to_dtype(DBU)} is near a narrow tub band")


# --------------------------------------------------------- test layouts ---

def place(top, child, x, y, mirrored=False):
    trans = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0, round(x / DBU), round(y / DBU))
    top.insert(db.CellInstArray(child.cell_index(), trans))


def width_of(cell):
    boundary = cell.layout().layer(*kit.layer("prBoundary.boundary"))
    return cell.dbbox_per_layer(boundary).width()


def stack(slice_cell, strapped):
    """Rows alternate in flip and share their rails; a strap joins the VDD rails."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("STACK4_STRAP" if strapped else "STACK4")
    child = layout.create_cell(NAME)
    child.copy_tree(slice_cell.cell)
    height = template.ROW_HEIGHT
    for row in range(STACK):
        if row % 2:
            place(top, child, 0, (row + 1) * height, mirrored=True)
        else:
            place(top, child, 0, row * height)
    if strapped:
        # Metal2 on track 0 is free in the slice; one via on every VDD rail
        x = template.track_x(0)
        metal2 = layout.layer(*kit.layer("Metal2"))
        via = layout.layer(*kit.layer("Via1"))
        cut = kit.rule("V1.a") / 2
        half = cut + kit.rule("Mn.c")
        reach = (template.VDD_RAIL[1] - template.VDD_RAIL[0]) / 2
        rails = [row * height for row in range(1, STACK, 2)]
        top.shapes(metal2).insert(db.DBox(x - half, rails[0] - reach, x + half, rails[-1] + reach))
        for y in rails:
            top.shapes(via).insert(db.DBox(x - cut, y - cut, x + cut, y + cut))
    return layout, top


def neighbours(slice_cell, kit_layout, kit_name):
    """The slice between two kit cells, over a flipped row of them across VSS."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("NEIGHBOURS_" + kit_name.upper().replace("SG13G2_", ""))
    child = layout.create_cell(NAME)
    child.copy_tree(slice_cell.cell)
    other = layout.create_cell(kit_name)
    other.copy_tree(kit_layout.cell(kit_name))

    side, own = width_of(other), width_of(child)
    place(top, other, 0, 0)
    place(top, child, side, 0)
    place(top, other, side + own, 0)
    total = 2 * side + own
    x = 0.0
    while x < total - 1e-6:
        place(top, other, x, 0, mirrored=True)
        x += side
    return layout, top


# ------------------------------------------------------------- controls ---

def controls(folder):
    """Broken copies of the slice that the checks must refuse."""
    folder = Path(folder)
    (folder / "band_exact").mkdir(parents=True, exist_ok=True)
    exact, _ = build(band_margin=0.0, checked=False)
    exact.write(folder / "band_exact" / f"{NAME}.gds")

    # ring under nmosi.d on the left, NWell under nmosi.c from the iso Activ on the right
    narrow, tub = build()
    nbulay_x0 = tub["nbulay"][0]
    hole_x0, hole_y0, hole_x1, hole_y1 = tub["hole"]
    layer = narrow.index("NWell")
    well = db.Region(narrow.cell.shapes(layer))
    well -= db.Region(db.DBox(nbulay_x0 + kit.rule("nmosi.d") - SHORT, hole_y0, hole_x0, hole_y1).to_itype(DBU))
    well += db.Region(db.DBox(hole_x1 - SHORT, hole_y0, hole_x1, hole_y1).to_itype(DBU))
    narrow.cell.shapes(layer).clear()
    narrow.cell.shapes(layer).insert(well.merged())
    narrow.write(folder / "ring_narrow.gds")


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)


def main(output, tests=None):
    cell, _ = build()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    cell.write(output)
    if tests is None:
        return
    folder = Path(tests)
    folder.mkdir(parents=True, exist_ok=True)
    for strapped in (False, True):
        layout, top = stack(cell, strapped)
        write(layout, folder / f"{top.name.lower()}.gds")
    kit_layout = db.Layout()
    kit_layout.read(str(kit.kit_root() / KIT_GDS))
    for kit_name in KIT_NEIGHBOURS:
        layout, top = neighbours(cell, kit_layout, kit_name)
        write(layout, folder / f"{top.name.lower()}.gds")
    controls(folder / "controls")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds [TEST_FOLDER]")
    main(*sys.argv[1:])
