# ----------------------------------------------------------------------------
# FOOT_TRI.py    Tri-modal footer slice, hv switch and control
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

from cestor import cdl, kit, template
from cestor.draw import GRID, Slice, activ_length, gate_pitch, snap

NAME      = "FOOT_TRI"
SITES     = 51
SCHEMATIC = Path(__file__).parent.parent / "cdl" / f"{NAME}.cdl"

SLEEP_PIN  = "SLEEP"
DROWSY_PIN = "DROWSY"

# switch part, as FOOT_SLP
STRIP = (0.38, 0.68)
BUS   = (2.96, 3.26)

# control part: links under the NMOS row, GS route between the rows. The
# links run along the wide VSS rail, so they keep M1.e (0.22 um) from it.
LINK     = (0.44, 0.60)
GS_ROUTE = (1.60, 1.76)

HV_NMOS = "sg13_hv_nmos"
HV_PMOS = "sg13_hv_pmos"
MODELS  = {"MS": HV_NMOS, "MS1": HV_PMOS, "MS2": HV_NMOS, "MD1": HV_NMOS, "MD2": HV_NMOS,
           "MPI": HV_PMOS, "MNI": HV_NMOS}


# ------------------------------------------------------------- rooms ---

def nmos_room():
    """hv NMOS of the control part, between the substrate tap and the NWell edge."""
    return template.FOOTER_FINGER_SPAN[0], round(template.NWELL_BOTTOM - kit.rule("NW.d1"), 3)


def pmos_room():
    """hv PMOS of the control part, inside the NWell, its oxide clear of the n+ tap and the top edge."""
    over = max(kit.rule("TGO.a"), kit.rule("TGO.c"))
    top = min(template.NTAP_ACTIV[0] - kit.rule("TGO.b"), template.ROW_HEIGHT - kit.rule("TGO.e") / 2) - over
    return round(template.NWELL_BOTTOM + kit.rule("NW.c1"), 3), round(top, 3)


def finger_width(device):
    return round(device.um("w") / device.fingers, 3)


def check_fits(device, room, row):
    width = finger_width(device)
    if width > room[1] - room[0] + 1e-9:
        raise ValueError(f"{NAME}: fingers of {device.name} of {width} um do not fit the {row} "
                         f"between y = {room[0]} and {room[1]}")


def read_devices(schematic):
    """The devices of the slice, checked against what the layout draws."""
    devices = {name: schematic.device(name) for name in MODELS}
    for name, model in MODELS.items():
        if devices[name].model != model:
            raise ValueError(f"{NAME}: {name} is {devices[name].model}, the layout draws {model}")
        if devices[name].values.get("m", 1) != 1:
            raise ValueError(f"{NAME}: {name} has m = {devices[name].values['m']:g}, the layout draws m = 1")

    span = template.FOOTER_FINGER_SPAN
    if finger_width(devices["MS"]) > span[1] - span[0] + 1e-9:
        raise ValueError(f"{NAME}: fingers of MS of {finger_width(devices['MS'])} um do not fit "
                         f"between y = {span[0]} and {span[1]}")

    pull_up = devices["MS1"]
    if pull_up.fingers < 4 or pull_up.fingers % 2:
        raise ValueError(f"{NAME}: MS1 is drawn with an even number of fingers, four or more, not {pull_up.fingers}")
    check_fits(pull_up, pmos_room(), "hv PMOS row")
    if finger_width(devices["MPI"]) != finger_width(pull_up) or devices["MPI"].fingers != 1:
        raise ValueError(f"{NAME}: MPI shares one Activ with MS1 and must be one finger of its width")
    for name in ("MS2", "MD1", "MD2", "MNI"):
        if devices[name].fingers != 1:
            raise ValueError(f"{NAME}: {name} is drawn with one finger")
        check_fits(devices[name], nmos_room(), "hv NMOS row")
    for first, second in (("MD1", "MS2"), ("MD2", "MNI")):
        if devices[first].um("w") != devices[second].um("w"):
            raise ValueError(f"{NAME}: {first} and {second} share one Activ and must be equal")

    lengths = {devices[name].um("l") for name in MODELS if name != "MS"}
    if len(lengths) != 1:
        raise ValueError(f"{NAME}: the control devices are drawn on one gate pitch and need one length, "
                         f"not {sorted(lengths)}")
    return devices


def nearest_even_track(x):
    return template.track_x(2 * round((x - template.TRACK_OFFSET) / (2 * template.TRACK_PITCH)))


# ------------------------------------------------------------- build ---

def build():
    devices = read_devices(cdl.subcircuit(SCHEMATIC, NAME))
    switch, pull_up = devices["MS"], devices["MS1"]
    length = pull_up.um("l")
    pitch = gate_pitch(length)
    size = kit.rule("Cnt.a")
    half = size / 2
    metal2 = kit.rule("Mn.a") / 2

    cell = Slice(NAME, SITES)
    cell.frame(nwell=False, ntap=False)

    # switch fingers from the left, VGND on the outer columns
    fingers = switch.fingers
    ms_x0 = snap(template.NWELL_SIDE_OVERHANG + kit.rule("NW.d1"))
    ms_y0 = template.FOOTER_FINGER_SPAN[0]
    nets = ["VGND" if k % 2 == 0 else "VSS" for k in range(fingers + 1)]
    ms = cell.mos("n", ms_x0, ms_y0, finger_width(switch), switch.um("l"), fingers, nets, thick=True)
    ms_x1 = ms["activ"][2]

    # control grid: the NWell edge keeps NW.d1 from the switch and NW.c1 from the PMOS
    nwell_x0 = snap(ms_x1 + kit.rule("NW.d1"))
    pmos_x0 = snap(nwell_x0 + kit.rule("NW.c1"))
    pmos_y0 = pmos_room()[0]
    count = pull_up.fingers
    right_edge = pmos_x0 + activ_length(count + 1, length) + kit.rule("TGO.e") / 2 + kit.rule("TGO.a")
    if right_edge > cell.width + 1e-9:
        raise ValueError(f"{NAME}: the control part reaches x = {right_edge:.3f} um and does not fit in "
                         f"{SITES} sites ({cell.width} um)")
    upper_nets = ["VDD" if k % 2 == 0 else "GS" for k in range(count + 1)] + ["DROWSYB"]
    upper = cell.mos("p", pmos_x0, pmos_y0, finger_width(pull_up), length, count + 1, upper_nets, thick=True)

    # the NMOS row sits under the last five upper gates
    columns = [x for x, _ in upper["columns"]][-6:]
    gates = upper["gates"][-5:]
    nmos_y0 = nmos_room()[0]
    enclosure = kit.rule("Cnt.c")
    left = cell.mos("n", columns[0] - half - enclosure, nmos_y0, devices["MD1"].um("w"), length, 2,
                    ["VGND", "X", "GS"], thick=True)
    right = cell.mos("n", columns[3] - half - enclosure, nmos_y0, devices["MD2"].um("w"), length, 2,
                     ["X", "VSS", "DROWSYB"], thick=True)
    if [x for x, _ in left["columns"] + right["columns"]] != columns:
        raise ValueError(f"{NAME}: the NMOS row is off the PMOS gate grid")

    # one thick oxide over all, because the rows are closer than TGO.e
    over = max(kit.rule("TGO.a"), kit.rule("TGO.c"))
    oxide = (ms_x0 - kit.rule("TGO.a"), nmos_y0 - over, upper["activ"][2] + kit.rule("TGO.a"),
             upper["activ"][3] + over)
    cell.inside_half_space(oxide, kit.rule("TGO.e"), "ThickGateOx")
    cell.box("ThickGateOx", *oxide)

    # NWell over the control part, and along the top edge over the switch.
    # The strip lies where the kit's cells overhang from the row above, so a
    # row above meets no inner NWell edge at any offset (NW.b).
    side = template.NWELL_SIDE_OVERHANG
    well_top = template.ROW_HEIGHT + template.NWELL_OVERHANG
    band_y0 = round(template.ROW_HEIGHT - template.NWELL_OVERHANG, 3)
    if ms_y0 + finger_width(switch) + kit.rule("NW.d1") > band_y0 + 1e-9:
        raise ValueError(f"{NAME}: the switch fingers come within NW.d1 of the NWell at y = {band_y0} um")
    cell.box("NWell", nwell_x0, template.NWELL_BOTTOM, cell.width + side, well_top)
    cell.box("NWell", -side, band_y0, cell.width + side, well_top)

    # the tap starts on a site edge, where the kit's taps start and end
    tap_x0 = round(template.SITE_WIDTH * math.ceil((nwell_x0 + kit.rule("NW.e")) / template.SITE_WIDTH - 1e-9), 3)
    cell.box("Activ", tap_x0, template.NTAP_ACTIV[0], cell.width, template.NTAP_ACTIV[1])
    cell.contact_row(tap_x0, cell.width, template.ROW_HEIGHT, rail=True)

    # switch gates to the strip, strip to the GS riser beside the switch
    riser_x = snap(ms_x1 + kit.rule("Gat.d") + size / 2 + kit.rule("Cnt.d"))
    riser_y = snap(sum(GS_ROUTE) / 2)
    for gx0, gx1 in ms["gates"]:
        cell.box("GatPoly", gx0, STRIP[0], gx1, ms_y0)
    cell.box("GatPoly", ms["gates"][0][0], STRIP[0], riser_x + half + kit.rule("Cnt.d"), STRIP[1])
    cell.box("GatPoly", riser_x - half - kit.rule("Cnt.d"), STRIP[0], riser_x + half + kit.rule("Cnt.d"), riser_y)
    cell.poly_contact(riser_x, riser_y)

    # switch sources down to VSS, drains up to the VGND bus and the control link
    outer = ms["columns"][-1][0]
    for x, net in ms["columns"]:
        bottom, top = ms["spans"][x]
        if net == "VSS":
            cell.box("Metal1", x - half, 0, x + half, top)
        else:
            cell.box("Metal1", x - half, LINK[0] if x == outer else bottom, x + half, BUS[1])
    vgnd_x = template.track_x(template.VGND_TRACK)
    cell.box("Metal1", vgnd_x - 0.15, BUS[0], outer + half, BUS[1])
    cell.via1(vgnd_x, snap(sum(BUS) / 2))
    cell.pin("Metal2", "VGND", vgnd_x - metal2, template.SUPPLY_PIN_SPAN[0], vgnd_x + metal2,
             template.SUPPLY_PIN_SPAN[1])

    # upper row: VDD up to the rail, GS down to the route, DROWSYB down to the NMOS
    for x, net in upper["columns"]:
        bottom, top = upper["spans"][x]
        if net == "VDD":
            cell.box("Metal1", x - half, bottom, x + half, template.VDD_RAIL[0])
        elif net == "GS":
            cell.box("Metal1", x - half, GS_ROUTE[0], x + half, top)
    cell.box("Metal1", riser_x - half, GS_ROUTE[0], columns[3] + half, GS_ROUTE[1])

    # lower row, left to right: VGND link, X, GS, X, VSS, DROWSYB
    spans = {**left["spans"], **right["spans"]}
    nmos_top = spans[columns[0]][1]
    cell.box("Metal1", outer - half, LINK[0], columns[0] + half, LINK[1])
    for x in (columns[0], columns[1], columns[3]):
        cell.box("Metal1", x - half, LINK[0], x + half, spans[x][1])
    cell.box("Metal1", columns[1] - half, LINK[0], columns[3] + half, LINK[1])
    cell.box("Metal1", columns[2] - half, spans[columns[2]][0], columns[2] + half, GS_ROUTE[1])
    cell.box("Metal1", columns[4] - half, 0, columns[4] + half, spans[columns[4]][1])
    cell.box("Metal1", columns[5] - half, spans[columns[5]][0], columns[5] + half, upper["spans"][columns[5]][1])

    # gates shared by both rows: MS2 under MS1, MNI under MPI
    for gate in (gates[1], gates[4]):
        cell.box("GatPoly", gate[0], min(left["activ"][3], right["activ"][3]), gate[1], pmos_y0)

    # MD2 gate from DROWSYB, contacted above the NMOS row
    drop = max(kit.rule("Cnt.e"), kit.rule("Gat.d") + kit.rule("Cnt.d")) + half
    md2_x = snap(sum(gates[3]) / 2)
    md2_y = snap(right["activ"][3] + drop)
    cell.box("GatPoly", gates[3][0], right["activ"][3], gates[3][1], md2_y)
    cell.poly_contact(md2_x, md2_y)
    route_y0 = snap(nmos_top + kit.rule("M1.b"))
    route_y1 = snap(max(route_y0 + kit.rule("M1.a"), md2_y + half + kit.rule("M1.c1")))
    if route_y1 + kit.rule("M1.b") > upper["spans"][columns[4]][0] + 1e-9:
        raise ValueError(f"{NAME}: the DROWSYB route up to y = {route_y1} um meets the PMOS row")
    cell.box("Metal1", md2_x - half, route_y0, columns[5] + half, route_y1)

    # pads with a via: Metal1 stretched over the gate to the kit's least area
    via = kit.rule("V1.a")
    pad_width = via + 2 * kit.rule("V1.c")
    pad_height = round(math.ceil(kit.rule("M1.d") / pad_width / GRID - 1e-9) * GRID, 3)

    def via_pad(x, y, upward):
        cell.via1(x, y)
        low = y - via / 2 - kit.rule("V1.c1")
        high = y + via / 2 + kit.rule("V1.c1")
        box = (low, low + pad_height) if upward else (high - pad_height, high)
        cell.box("Metal1", x - pad_width / 2, box[0], x + pad_width / 2, box[1])

    # DROWSY: contacts under MD1 and MNI, joined on Metal2
    drowsy_y = snap(nmos_y0 - drop)
    drowsy_x = []
    for gate in (gates[0], gates[4]):
        x = snap(sum(gate) / 2)
        cell.box("GatPoly", gate[0], drowsy_y, gate[1], nmos_y0)
        cell.poly_contact(x, drowsy_y)
        via_pad(x, drowsy_y, upward=True)
        drowsy_x.append(x)
    # M2.c1 is not in the kit's rule table; it equals the Metal1 endcap V1.c1
    endcap = via / 2 + kit.rule("V1.c1")
    bar = (snap(drowsy_y - metal2), snap(drowsy_y + metal2))
    cell.box("Metal2", drowsy_x[0] - endcap, bar[0], drowsy_x[1] + endcap, bar[1])

    # SLEEP: strip over the MS1 gates, contacted over the gate shared with MS2
    strip_y0 = snap(upper["activ"][3] + kit.rule("Gat.d"))
    sleep_y = snap(upper["activ"][3] + drop)
    strip_y1 = snap(sleep_y + half + kit.rule("Cnt.d"))
    for gx0, gx1 in upper["gates"][:-1]:
        cell.box("GatPoly", gx0, upper["activ"][3], gx1, strip_y1)
    cell.box("GatPoly", upper["gates"][0][0], strip_y0, upper["gates"][-2][1], strip_y1)
    # the contact slides along the strip onto the pin track where the columns allow
    sleep_track = nearest_even_track(sum(gates[1]) / 2)
    slack = pitch / 2 - half - kit.rule("M1.b") - pad_width / 2
    sleep_x = snap(sum(gates[1]) / 2)
    if abs(sleep_track - sleep_x) <= slack + 1e-9:
        sleep_x = sleep_track
    cell.poly_contact(sleep_x, sleep_y)
    via_pad(sleep_x, sleep_y, upward=False)

    # pins on even tracks
    pin_top = template.SUPPLY_PIN_SPAN[1]
    drowsy_track = nearest_even_track(sum(gates[3]) / 2)
    if abs(drowsy_track - sleep_track) < 2 * template.TRACK_PITCH - 1e-6:
        raise ValueError(f"{NAME}: the SLEEP and DROWSY tracks are too close")
    sleep_bottom = snap(bar[1] + kit.rule("Mn.b"))
    sleep_top = snap(sleep_y + endcap)
    cell.box("Metal2", min(sleep_x, sleep_track) - metal2, sleep_y - metal2, max(sleep_x, sleep_track) + metal2,
             sleep_top)
    cell.box("Metal2", sleep_track - metal2, sleep_bottom, sleep_track + metal2, sleep_top)
    cell.pin("Metal2", SLEEP_PIN, sleep_track - metal2, sleep_bottom, sleep_track + metal2, pin_top)
    cell.pin("Metal2", DROWSY_PIN, drowsy_track - metal2, bar[0], drowsy_track + metal2, pin_top)

    cell.check_psd_sides()
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")
    build().write(sys.argv[1])
