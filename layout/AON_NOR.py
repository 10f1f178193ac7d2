# ----------------------------------------------------------------------------
# AON_NOR.py    Always-on NOR, hv pull-up on input B
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

from cestor import cdl, kit, template
from cestor.draw import Slice

NAME      = "AON_NOR"
SITES     = 8
SCHEMATIC = Path(__file__).parent.parent / "cdl" / f"{NAME}.cdl"

# lowest and highest y of each device row
NMOS_ROOM    = (0.50, 1.44)
LV_PMOS_ROOM = (2.10, 3.30)
HV_PMOS_ROOM = (2.37, 3.01)
BRIDGE       = (1.62, 1.92)
Y_JOG        = (1.45, 1.65)
N1_LINK      = 0.20


def span(device, room):
    width = device.um("w") / device.fingers
    if room[0] + width > room[1] + 1e-9:
        raise ValueError(f"{NAME}: {device.name} of {width} um does not fit between y = {room[0]} and {room[1]}")
    return room[0], round(room[0] + width, 3)


def build():
    schematic = cdl.subcircuit(SCHEMATIC, NAME)
    mpa_device, mp1_device = schematic.device("MPA"), schematic.device("MP1")
    mna_device, mnb_device = schematic.device("MNA"), schematic.device("MNB")
    if (mna_device.um("w"), mna_device.um("l")) != (mnb_device.um("w"), mnb_device.um("l")):
        raise ValueError(f"{NAME}: MNA and MNB share one Activ and must be equal")
    nmos_span    = span(mna_device, NMOS_ROOM)
    lv_pmos_span = span(mpa_device, LV_PMOS_ROOM)
    hv_pmos_span = span(mp1_device, HV_PMOS_ROOM)

    cell = Slice(NAME, SITES)
    cell.frame()
    size = kit.rule("Cnt.a")
    half = size / 2

    # pull-up: lv MPA from VDD, hv MP1 to Y, so MP1 alone holds off VDD in sleep
    mpa = cell.mos("p", 0.31, lv_pmos_span[0], lv_pmos_span[1] - lv_pmos_span[0], mpa_device.um("l"), 1,
                   ["VDD", "n1"])
    mp1 = cell.mos("p", 1.66, hv_pmos_span[0], hv_pmos_span[1] - hv_pmos_span[0], mp1_device.um("l"), 1,
                   ["n1", "Y"], thick=True)
    cell.box("pSD", -template.PSD_SIDE_OVERHANG, template.PMOS_PSD[0],
             cell.width + template.PSD_SIDE_OVERHANG, template.PMOS_PSD[1])

    # pull-down, A then B
    mn = cell.mos("n", 0.31, nmos_span[0], nmos_span[1] - nmos_span[0], mna_device.um("l"), 2, ["VSS", "Y", "VSS"])
    (na0, na1), (nb0, nb1) = mn["gates"]
    (pa0, pa1), = mpa["gates"]
    (hv0, hv1), = mp1["gates"]
    if (pa0, pa1) != (na0, na1):
        raise ValueError(f"{NAME}: gate A of MPA and MNA must line up")

    # gate A: one poly line through both rows, pad on the left
    cell.box("GatPoly", na0, nmos_span[1], na1, lv_pmos_span[0])
    a_x, a_y = 0.40, 1.80
    cell.box("GatPoly", a_x - 0.15, a_y - 0.15, na1, a_y + 0.15)
    cell.poly_contact(a_x, a_y)
    cell.pin("Metal1", "A", a_x - 0.12, 1.50, a_x + 0.10, 1.98)

    # gate B: bridge from the lv gate to the hv gate, pad on the right
    b_x, b_y = 3.30, (BRIDGE[0] + BRIDGE[1]) / 2
    cell.box("GatPoly", nb0, nmos_span[1], nb1, BRIDGE[1])
    cell.box("GatPoly", nb0, BRIDGE[0], b_x + 0.15, BRIDGE[1])
    cell.box("GatPoly", hv0, BRIDGE[0], hv1, hv_pmos_span[0])
    cell.poly_contact(b_x, b_y)
    cell.pin("Metal1", "B", b_x - 0.10, 1.45, b_x + 0.20, 2.60)

    # rails
    vdd_x = mpa["columns"][0][0]
    cell.box("Metal1", vdd_x - half, mpa["spans"][vdd_x][0], vdd_x + half, template.VDD_RAIL[0])
    for x, net in mn["columns"]:
        if net == "VSS":
            cell.box("Metal1", x - half, template.VSS_RAIL[1], x + half, mn["spans"][x][1])

    # n1 between the pull-up devices
    n1_left, n1_right = mpa["columns"][1][0], mp1["columns"][0][0]
    top = mpa["spans"][n1_left][1]
    cell.box("Metal1", n1_left - half, top - N1_LINK, n1_right + half, top)
    cell.box("Metal1", n1_right - half, mp1["spans"][n1_right][1], n1_right + half, top)

    # output Y
    y_low, y_high = mn["columns"][1][0], mp1["columns"][1][0]
    cell.box("Metal1", y_low - half, mn["spans"][y_low][1], y_low + half, Y_JOG[1])
    cell.box("Metal1", y_low - half, Y_JOG[0], y_high + half, Y_JOG[1])
    cell.pin("Metal1", "Y", y_high - half, Y_JOG[0], y_high + half, mp1["spans"][y_high][0])
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")
    build().write(sys.argv[1])
