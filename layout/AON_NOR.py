# ----------------------------------------------------------------------------
# AON_NOR.py    Always-on NOR, hv pull-up on input B
# ----------------------------------------------------------------------------
import sys

from pathlib import Path

from cestor import cdl, kit, template
from cestor.draw import Slice

NAME = "AON_NOR"
SITES = 8
SCHEMATIC = Path(__file__).parent.parent / "cdl" / f"{NAME}.cdl"

# lowest and highest y of each device row
NMOS_ROOM = (0.50, 1.44)
LV_PMOS_ROOM = (2.10, 3.30)
HV_PMOS_ROOM = (2.37, 3.01)
BRIDGE = (1.62, 1.92)


def span(device, room):
    width = device.um("w") / device.fingers
    if room[0] + width > room[1] + 1e-9:
        raise ValueError(f"{NAME}: {device.name} of {width} um does not fit between y = {room[0]} and {room[1]}")
    return room[0], round(room[0] + width, 3)


def build():
    schematic = cdl.subcircuit(SCHEMATIC, NAME)
    mp1_device, mpa_device = schematic.device("MP1"), schematic.device("MPA")
    mna_device, mnb_device = schematic.device("MNA"), schematic.device("MNB")
    if (mna_device.um("w"), mna_device.um("l")) != (mnb_device.um("w"), mnb_device.um("l")):
        raise ValueError(f"{NAME}: MNA and MNB share one Activ and must be equal")
    nmos_span = span(mna_device, NMOS_ROOM)
    lv_pmos_span = span(mpa_device, LV_PMOS_ROOM)
    hv_pmos_span = span(mp1_device, HV_PMOS_ROOM)

    cell = Slice(NAME, SITES)
    cell.frame()
    size = kit.rule("Cnt.a")
    half = size / 2

    # hv pull-up MP1 on B, then lv MPA on A
    mp1 = cell.mos("p", 0.70, hv_pmos_span[0], hv_pmos_span[1] - hv_pmos_span[0], mp1_device.um("l"), 1,
                  ["VDD", "n1"], thick=True)
    mpa = cell.mos("p", 2.32, lv_pmos_span[0], lv_pmos_span[1] - lv_pmos_span[0], mpa_device.um("l"), 1, ["n1", "Y"])
    pplus = (0.52, 1.80, 3.31, 3.52)
    cell.box("pSD", *pplus)

    # pull-down, B then A
    mn = cell.mos("n", 1.81, nmos_span[0], nmos_span[1] - nmos_span[0], mna_device.um("l"), 2, ["VSS", "Y", "VSS"])

    # gate B: bridge from the lv gate to the hv gate, with the pin contact
    (hv0, hv1), = mp1["gates"]
    (nb0, nb1), (na0, na1) = mn["gates"]
    cell.box("GatPoly", nb0, nmos_span[1], nb1, BRIDGE[1])
    cell.box("GatPoly", hv0, BRIDGE[0], nb1, BRIDGE[1])
    cell.box("GatPoly", hv0, BRIDGE[0], hv1, hv_pmos_span[0])
    b_x, b_y = 1.24, (BRIDGE[0] + BRIDGE[1]) / 2
    cell.poly_contact(b_x, b_y)
    cell.pin("Metal1", "B", 0.98, 1.57, 1.43, 1.97)

    # gate A: one poly line through both rows, pad on the right
    (pa0, pa1), = mpa["gates"]
    assert (pa0, pa1) == (na0, na1), "gate A columns must line up"
    cell.box("GatPoly", na0, nmos_span[1], na1, lv_pmos_span[0])
    a_x, a_y = 3.40, 1.80
    cell.box("GatPoly", na0, a_y - 0.15, a_x, a_y + 0.15)
    cell.poly_contact(a_x, a_y)
    cell.pin("Metal1", "A", 3.30, 1.45, 3.50, 2.60)

    # rails
    columns = dict((net, x) for x, net in mp1["columns"])
    vdd_x = columns["VDD"]
    cell.box("Metal1", vdd_x - half, mp1["spans"][vdd_x][0], vdd_x + half, template.VDD_RAIL[0])
    for x, net in mn["columns"]:
        if net == "VSS":
            cell.box("Metal1", x - half, template.VSS_RAIL[1], x + half, mn["spans"][x][1])

    # n1 between the pull-up devices
    n1_left = columns["n1"]
    n1_right = mpa["columns"][0][0]
    link = (mpa["spans"][n1_right][1] - 0.20, mpa["spans"][n1_right][1])
    cell.box("Metal1", n1_left - half, link[0], n1_right + half, link[1])
    cell.box("Metal1", n1_left - half, mp1["spans"][n1_left][1], n1_left + half, link[1])

    # output Y
    y_low = mn["columns"][1][0]
    y_high = mpa["columns"][1][0]
    jog = (1.45, 1.65)
    cell.box("Metal1", y_low - half, mn["spans"][y_low][1], y_low + half, jog[1])
    cell.box("Metal1", y_low - half, jog[0], y_high + half, jog[1])
    cell.pin("Metal1", "Y", y_high - half, jog[0], y_high + half, mpa["spans"][y_high][0])
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")
    build().write(sys.argv[1])
