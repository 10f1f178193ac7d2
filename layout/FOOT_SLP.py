# ----------------------------------------------------------------------------
# FOOT_SLP.py    Bimodal footer slice, NWell-free hv switch
# ----------------------------------------------------------------------------
import sys

from pathlib import Path

from cestor import cdl, kit, template
from cestor.draw import Slice, activ_length, snap

NAME      = "FOOT_SLP"
SITES     = 39
SCHEMATIC = Path(__file__).parent.parent / "cdl" / f"{NAME}.cdl"

SC_TRACK = 0
STRIP    = (0.38, 0.68)
BUS      = (2.96, 3.26)


def build():
    switch       = cdl.subcircuit(SCHEMATIC, NAME).device("MS")
    fingers      = switch.fingers
    finger_width = round(switch.um("w") / fingers, 3)
    span         = template.FOOTER_FINGER_SPAN
    if finger_width > span[1] - span[0] + 1e-9:
        raise ValueError(f"{NAME}: fingers of {finger_width} um do not fit between y = {span[0]} and {span[1]}")
    cell = Slice(NAME, SITES)
    cell.frame(nwell=False, ntap=True)

    # NWell along the top edge, where the kit's cells overhang from the row
    # above. Without it two footers offset across VDD can leave the
    # neighbours' NWell ends 0.48 um apart (NW.b). The tap under the rail
    # holds it at VDD, as the kit's cells hold theirs.
    side    = template.NWELL_SIDE_OVERHANG
    well_y0 = round(template.ROW_HEIGHT - template.NWELL_OVERHANG, 3)
    if span[0] + finger_width + kit.rule("NW.d1") > well_y0 + 1e-9:
        raise ValueError(f"{NAME}: fingers of {finger_width} um come within NW.d1 of the NWell at y = {well_y0}")
    cell.box("NWell", -side, well_y0, cell.width + side, template.ROW_HEIGHT + template.NWELL_OVERHANG)

    # switch fingers, centred
    size   = kit.rule("Cnt.a")
    x0     = snap((cell.width - activ_length(fingers, switch.um("l"))) / 2)
    y0     = span[0]
    nets   = ["VSS" if k % 2 == 0 else "VGND" for k in range(fingers + 1)]
    device = cell.mos("n", x0, y0, finger_width, switch.um("l"), fingers, nets, thick=True)

    # gate strip and SC pin
    sc_x      = template.track_x(SC_TRACK)
    last_gate = device["gates"][-1][1]
    cell.box("GatPoly", sc_x - 0.15, STRIP[0], last_gate, STRIP[1])
    for gx0, gx1 in device["gates"]:
        cell.box("GatPoly", gx0, STRIP[0], gx1, y0)
    strip_y = (STRIP[0] + STRIP[1]) / 2
    cell.poly_contact(sc_x, strip_y)
    via_y = 0.85
    cell.box("Metal1", sc_x - size / 2, strip_y - 0.13, sc_x + size / 2, via_y)
    cell.via1(sc_x, via_y)
    half = kit.rule("Mn.a") / 2
    cell.pin("Metal2", "SC", sc_x - half, template.SUPPLY_PIN_SPAN[0], sc_x + half, template.SUPPLY_PIN_SPAN[1])

    # sources down to VSS, drains up to the VGND bus
    drains = []
    for x, net in device["columns"]:
        bottom, top = device["spans"][x]
        if net == "VSS":
            cell.box("Metal1", x - size / 2, 0, x + size / 2, top)
        else:
            cell.box("Metal1", x - size / 2, bottom, x + size / 2, BUS[1])
            drains.append(x)

    vgnd_x = template.track_x(template.VGND_TRACK)
    via_y  = snap((BUS[0] + BUS[1]) / 2)
    cell.box("Metal1", vgnd_x - 0.15, BUS[0], drains[-1] + size / 2, BUS[1])
    cell.via1(vgnd_x, via_y)
    cell.pin("Metal2", "VGND", vgnd_x - half, template.SUPPLY_PIN_SPAN[0], vgnd_x + half, template.SUPPLY_PIN_SPAN[1])
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")
    build().write(sys.argv[1])
