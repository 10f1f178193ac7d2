# ----------------------------------------------------------------------------
# ISO_ACCEPT.py    Isolated NMOS acceptance slice and its test layouts
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

from cestor import kit, template
from cestor.arrays import (END_CELL, KIT_FILLERS, Array, clean_arrays, fillers, kit_cells, kit_row_over, magic_rows,
                           sites_of)
from cestor.draw import DBU, Slice, activ_length, psd_side_clearance, snap

NAME             = "ISO_ACCEPT"
STACK            = 4
OVER_VDD_FAILING = (1, 6)
PMOS_PER_SLICE   = 2

PMOS_SPAN        = (2.10, 3.22)
LENGTH           = 0.13
VGND_BAR         = (1.32, 1.52)
GATE_PIN_BOTTOM  = 1.30
DRAIN_PIN_BOTTOM = 1.70

# Magic shrinks the NWell and nBuLay band by half of WIDE_BAND from each side,
# so a band of exactly WIDE_BAND vanishes and is read as narrow.  Keep a margin.
BAND_MARGIN = 0.10

# how far the ring_narrow control breaks nmosi.c and nmosi.d
SHORT = 0.10


def pmos(cell, x0, gate_net, drain_net):
    width = snap(PMOS_SPAN[1] - PMOS_SPAN[0])
    device = cell.mos("p", x0, PMOS_SPAN[0], width, LENGTH, 1, ["VDD", drain_net])
    half = kit.rule("Cnt.a") / 2
    (source_x, _), (drain_x, _) = device["columns"]
    cell.box("Metal1", source_x - half, device["spans"][source_x][1], source_x + half, template.VDD_RAIL[0])
    drain_y0, drain_y1 = device["spans"][drain_x]
    cell.pin("Metal1", drain_net, drain_x - half, drain_y0, drain_x + half, drain_y1)
    cell.gate_contact_below(device["gates"][0], PMOS_SPAN[0], gate_net, GATE_PIN_BOTTOM)
    return device


# ------------------------------------------------------------- the slice ---

def build(layout=None, band_margin=BAND_MARGIN, checked=True):
    size = kit.rule("Cnt.a")
    half = size / 2
    activ_y0, activ_y1 = template.ISO_ACTIV_SPAN

    # left to right: body tap, isolated NMOS, wide band with MPA, MPB outside
    nbulay_x0 = template.NBULAY_SIDE_CLEARANCE
    clearance = max(template.TUB_RING_ACTIV_CLEARANCE, kit.rule("nmosi.c"))
    tap_x0 = snap(nbulay_x0 + template.TUB_RING_WIDTH + clearance)
    tap_x1 = snap(tap_x0 + size + 2 * kit.rule("Cnt.c"))
    tap_psd = tap_x1 + kit.rule("pSD.c1")
    nmos_x0 = snap(max(tap_x1 + kit.rule("Act.b"), tap_psd + kit.rule("pSD.d")))
    nmos_x1 = snap(nmos_x0 + activ_length(1, LENGTH))
    hole_x1 = snap(nmos_x1 + clearance)
    nbulay_x1 = snap(hole_x1 + template.WIDE_BAND + band_margin)
    mpa_x0 = snap(hole_x1 + kit.rule("NW.c"))
    mpb_x0 = snap(nbulay_x1 + template.THIN_PPLUS_NBULAY_CLEARANCE)
    mpb_x1 = mpb_x0 + activ_length(1, LENGTH)
    edge = mpb_x1 + kit.rule("pSD.c") + psd_side_clearance()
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
        cell.check_thin_pplus()
        cell.check_psd_sides()
    return cell, tub


# --------------------------------------------------------- test layouts ---

def control_arrays(slice_cell, kit_layout, footer_gds):
    """Pairs that the placement rule forbids, and the stack without its VDD strap."""
    array = Array("CONTROLS", kit_layout.cell(END_CELL))
    array.add(slice_cell.cell)
    for _, name in KIT_FILLERS:
        array.add(kit_layout.cell(name))

    # a second tub flipped over the first across VDD, offset by whole sites
    for offset in range(1, sites_of(slice_cell.cell)):
        pad = fillers(offset)
        if offset in OVER_VDD_FAILING:
            array.island(f"over_vdd_{offset}", "fail", required=["NBL.b"], allowed=["NBL.a"])
        else:
            array.island(f"over_vdd_{offset}", "record")
        array.row(0, 0, [NAME] + pad)
        array.row(1, 0, pad + [NAME])

    footer = db.Layout()
    footer.read(str(footer_gds))
    array.add(footer.cell("FOOT_SLP"))
    array.island("footer_over_vdd", "fail", required=["NBL.e"])
    array.row(0, 0, [NAME])
    array.row(1, 0, ["FOOT_SLP"])

    array.island("stack4", "fail", required=["NBL.c"], allowed=["NBL.d", "NW.b1"], strapped=False)
    for row in range(STACK):
        array.row(row, 0, [NAME])
    return array


# ------------------------------------------------------------- controls ---

def controls(folder, kit_layout):
    """Broken copies of the slice that the checks must refuse."""
    folder = Path(folder)
    (folder / "band_exact").mkdir(parents=True, exist_ok=True)
    exact, _ = build(band_margin=0.0, checked=False)
    exact.write(folder / "band_exact" / f"{NAME}.gds")
    magic = folder.parent / "magic_controls"
    magic.mkdir(exist_ok=True)
    array, _ = kit_row_over(exact.cell, kit_layout, 0, "BAND_EXACT_INV_ROW")
    array.write(magic / "band_exact_inv_row.gds", islands=False, flat=True)

    # thin p+ of sg13g2_tiehi reaches y = 3.60 um, over the nBuLay past the top edge
    correct, _ = build()
    array, _ = kit_row_over(correct.cell, kit_layout, 0, "TIEHI_ROW", "sg13g2_tiehi")
    array.write(magic / "tiehi_row.gds", islands=False, flat=True)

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


def main(output, tests=None, footer_gds=None):
    cell, _ = build()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    if tests is not None:
        layouts(cell, Path(tests), footer_gds)

    # the slice last, so that make sees no target after a failed run
    cell.write(output)


def layouts(cell, folder, footer_gds):
    folder.mkdir(parents=True, exist_ok=True)
    kit_layout = kit_cells()

    # kit DRC: arrays that must be clean, pairs that must fail
    clean_arrays(cell.cell, kit_layout).write(folder / "arrays.gds")
    control_arrays(cell, kit_layout, footer_gds).write(folder / "controls.gds")

    # Magic: the tub under a flipped row of inverters
    magic_rows(cell.cell, kit_layout, folder / "magic", PMOS_PER_SLICE)
    controls(folder / "controls", kit_layout)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 4):
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds [TEST_FOLDER FOOT_SLP.gds]")
    main(*sys.argv[1:])
