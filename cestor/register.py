# ----------------------------------------------------------------------------
# register.py    Layout of the CPFF and CPLT retention registers
# ----------------------------------------------------------------------------
from cestor import cdl, kit, template
from cestor.draw import Slice, gate_pitch, snap

# Metal2 lanes, centres
CLK_LANE   = 0.56
VGND_LANE  = 0.97
DB_LANE    = 1.79
D_LANE     = 2.20
CKP_LANE   = 2.61
SC_FF_LANE = 3.02

# Metal1 lanes in the tub, (bottom, top)
X_LANE     = (2.69, 2.85)
PAIR_LANE  = (1.90, 2.06)
SB_LINE    = (1.26, 1.42)
S_ENTRY    = (1.78, 1.94)
VGND_BAR   = (0.86, 1.02)
CLK_BAR    = (0.48, 0.64)

# poly bars in the tub
CKP_POLY   = (3.05, 3.25)
CLK_POLY   = (1.40, 1.60)

# device rows outside the tub
N_BOTTOM   = 0.50
P_BOTTOM   = 2.10
HV_P_ROOM  = (2.37, 3.01)
RAISED_N_BOTTOM = 0.80
RAISED_N_TOP    = 1.30
HV_N_BOTTOM     = 0.77

# lowest and highest y of each device row, and the devices in it
ROOMS = {
    "lv NMOS":        ((N_BOTTOM, 1.44), ("MND", "MNA", "MNB", "MNQ")),
    "raised lv NMOS": ((RAISED_N_BOTTOM, 1.44), ("MNI1", "MNI2")),
    "lv PMOS":        ((P_BOTTOM, 3.30), ("MPD", "MPA", "MPI1", "MPI2", "MPR1", "MPR2", "MPQ")),
    "hv PMOS":        (HV_P_ROOM, ("MP1", "MPC1", "MPC2")),
    "hv NMOS":        ((HV_N_BOTTOM, 1.13), ("MNC1", "MNC2")),
}
KEEPER_BARS     = (1.33, 1.86)
Q_PAD_Y         = 1.61
D_BAR           = 1.38
Q_PAD_ROOM      = 0.40
GROUP_SPACE     = 0.40
EDGE_SPACE      = 0.20


class Register:
    """One member of the family: its clock pin (CLK with I1 and I2 for the
    flip-flop, GATE with I1 alone for the latch) and the fingers of its Q
    driver."""

    def __init__(self, name, sites, schematic, clock="CLK", drive=1):
        if clock not in ("CLK", "GATE"):
            raise ValueError(f"{name}: clock pin {clock} is neither CLK nor GATE")
        if drive not in (1, 2):
            raise ValueError(f"{name}: a Q driver of {drive} fingers is not drawn")
        self.name, self.sites, self.schematic = name, sites, schematic
        self.clock, self.drive = clock, drive

    @property
    def devices(self):
        """Device names that this member must have and no other."""
        names = {"MPD", "MND", "MN1", "MN2", "MN3", "MN4", "MPI1", "MNI1", "MPA", "MP1", "MNA", "MNB",
                 "MPC1", "MNC1", "MPC2", "MNC2", "MPR1", "MPR2", "MPQ", "MNQ"}
        if self.clock == "CLK":
            names |= {"MPI2", "MNI2"}
        return names


class Cell(Slice):
    """The slice with the wiring helpers of this cell."""

    def m1(self, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)

    def m2(self, net, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        template.check_metal2(x0, y0, x1, y1, net)
        self.box("Metal2", x0, y0, x1, y1)

    def via(self, net, x, y, along="y", metal2="x"):
        """Via1 with its covers; the end caps of each metal lie along x or y."""
        half = kit.rule("V1.a") / 2
        end, side = half + kit.rule("V1.c1"), half + kit.rule("V1.c")
        self.box("Via1", x - half, y - half, x + half, y + half)
        if along == "y":
            self.m1(x - side, y - end, x + side, y + end)
        else:
            self.m1(x - end, y - side, x + end, y + side)
        side = half + kit.rule("Mn.c")
        if metal2 == "x":
            self.m2(net, x - end, y - side, x + end, y + side)
        else:
            self.m2(net, x - side, y - end, x + side, y + end)

    def landing(self, x, y):
        """Metal1 around a via on a single contact column, for the least Metal1 area."""
        self.m1(x - 0.18, y - 0.13, x + 0.18, y + 0.13)

    def lane(self, net, y, x0, x1):
        half = kit.rule("Mn.a") / 2
        self.m2(net, x0, y - half, x1, y + half)

    def drop(self, net, x, y0, y1):
        """Vertical Metal2 from one lane to another."""
        half = kit.rule("Mn.a") / 2
        self.m2(net, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)

    def gate_pad(self, x, y, area=True):
        """Poly contact; alone its Metal1 cover is grown to the kit's least Metal1 area."""
        self.poly_contact(x, y)
        if area:
            half = 0.15
            self.m1(x - half, y - half, x + half, y + half)


HALF = kit.rule("Cnt.a") / 2


def column(device, net, which=0):
    """x of the which-th diffusion column of a net."""
    found = [x for x, name in device["columns"] if name == net]
    return found[which]


def span(device, x):
    return device["spans"][x]


def check_devices(register, schematic):
    """Refuse a schematic with devices missing or more than the layout draws."""
    names = set(schematic.devices)
    missing, extra = sorted(register.devices - names), sorted(names - register.devices)
    if missing or extra:
        raise ValueError(f"{register.name}: the layout draws {', '.join(sorted(register.devices))}; "
                         f"the schematic lacks {missing} and adds {extra}")


def check_rooms(register, schematic):
    """Refuse a finger that does not fit its device row."""
    NAME = register.name
    for row, (room, names) in ROOMS.items():
        for name in names:
            if name not in register.devices:
                continue
            device = schematic.device(name)
            low, high = room
            width = round(device.um("w") / device.fingers, 3)
            if low + width > high + 1e-9:
                raise ValueError(f"{NAME}: {name} fingers of {width} um do not fit the {row} row "
                                 f"from y = {low} to {high}")


def q_rails(cell, q_n, q_p):
    """Sources of a Q stage to the VGND lane and the VDD rail."""
    for cx, net in q_n["columns"]:
        if net == "VGND":
            cell.via("VGND", cx, VGND_LANE)
            cell.m1(cx - HALF, span(q_p, cx)[1] - 0.01, cx + HALF, template.VDD_RAIL[0] + 0.01)


def q_stage(cell, x0, pmos, nmos, fingers, feed):
    """The Q driver with its gate pad left of the Activ, fed on Metal1 from
    the column at feed[0] along the line feed[1]; returns its right end."""
    out = "Q"
    nets = ["VGND", out, "VGND"][:fingers + 1]
    q_n = cell.mos("n", x0, N_BOTTOM, nmos.um("w") / fingers, nmos.um("l"), fingers, nets)
    q_p = cell.mos("p", x0, P_BOTTOM, pmos.um("w") / fingers, pmos.um("l"), fingers,
                   ["VDD" if net == "VGND" else net for net in nets])
    for gx0, gx1 in q_n["gates"]:
        cell.box("GatPoly", gx0, q_n["activ"][3], gx1, q_p["activ"][1])
    pad_x = snap(x0 + kit.rule("Cnt.c") - kit.rule("M1.b") - 0.15)
    cell.box("GatPoly", pad_x - 0.15, Q_PAD_Y - 0.10, q_n["gates"][-1][1], Q_PAD_Y + 0.10)
    cell.gate_pad(pad_x, Q_PAD_Y, area=False)
    feed_x, (feed_y0, feed_y1) = feed
    cell.m1(feed_x, feed_y0, pad_x + HALF, feed_y1)
    cell.m1(pad_x - HALF, min(feed_y0, Q_PAD_Y), pad_x + HALF, max(feed_y1, Q_PAD_Y))
    q_rails(cell, q_n, q_p)
    q_col = column(q_n, out)
    cell.pin("Metal1", out, q_col - HALF, span(q_n, q_col)[0], q_col + HALF, span(q_p, q_col)[1])
    return q_n["activ"][2]


# ------------------------------------------------------------ the slice ---

def build(register):
    NAME, clock = register.name, register.clock
    schematic = cdl.subcircuit(register.schematic, NAME)
    device = schematic.device
    check_devices(register, schematic)
    check_rooms(register, schematic)
    cell = Cell(NAME, register.sites)
    cell.frame()
    size = kit.rule("Cnt.a")
    length = device("MN1").um("l")
    finger = round(device("MN1").um("w") / device("MN1").fingers, 3)
    activ_y0, activ_y1 = template.ISO_ACTIV_SPAN
    if abs(finger - (activ_y1 - activ_y0)) > 1e-6:
        raise ValueError(f"{NAME}: pass gate fingers of {finger} um do not fill the iso Activ")
    for name in ("MN2", "MN3", "MN4"):
        if (device(name).um("w"), device(name).fingers) != (device("MN1").um("w"), device("MN1").fingers):
            raise ValueError(f"{NAME}: {name} must equal MN1")

    # --------------------------------------------------------- tub ---

    clearance = max(template.TUB_RING_ACTIV_CLEARANCE, kit.rule("nmosi.c"))
    nbulay_x0 = template.NBULAY_SIDE_CLEARANCE
    tap_x0 = snap(nbulay_x0 + template.TUB_RING_WIDTH + clearance)
    tap_x1 = snap(tap_x0 + size + 2 * kit.rule("Cnt.c"))
    pass_x0 = snap(max(tap_x1 + kit.rule("Act.b"), tap_x1 + kit.rule("pSD.c1") + kit.rule("pSD.d")))

    # SB side first, so that S leaves on the pair lane and SB under it
    false_side = cell.mos("n", pass_x0, activ_y0, finger, length, 4, ["SB", "X2", "DB", "X2", "SB"])
    other_x0 = snap(false_side["activ"][2] + kit.rule("Act.b"))
    true_side = cell.mos("n", other_x0, activ_y0, finger, length, 4, ["S", "X1", "D", "X1", "S"])
    hole_x1 = snap(true_side["activ"][2] + clearance)
    nbulay_x1 = snap(hole_x1 + template.TUB_RING_WIDTH)
    tub = cell.tub(tap_x0, true_side["activ"][2], nbulay_x0, nbulay_x1)

    # body tap to VBN on track 3
    tap_x = snap((tap_x0 + tap_x1) / 2)
    tap_span = cell.tub_tap(tap_x0, tap_x1)
    vbn_x = template.track_x(template.VBN_TRACK)
    tap_y = snap(sum(tap_span) / 2)
    cell.via("VBN", vbn_x, tap_y, metal2="y")
    cell.m1(vbn_x, tap_span[0], tap_x + HALF, tap_span[1])
    pin_half = kit.rule("Mn.a") / 2
    cell.pin("Metal2", "VBN", vbn_x - pin_half, template.SUPPLY_PIN_SPAN[0], vbn_x + pin_half,
             template.SUPPLY_PIN_SPAN[1])

    # gates: CKP up to a bar above the Activ, CLK down to a bar below
    clk_gates = true_side["gates"][1:3] + false_side["gates"][1:3]
    ckp_gates = [true_side["gates"][0], true_side["gates"][3], false_side["gates"][0], false_side["gates"][3]]
    for gx0, gx1 in ckp_gates:
        cell.box("GatPoly", gx0, activ_y1, gx1, CKP_POLY[1])
    for gx0, gx1 in clk_gates:
        cell.box("GatPoly", gx0, CLK_POLY[0], gx1, activ_y0)
    clk_x = template.track_x(template.CLK_TRACK)
    clk_y = snap(sum(CLK_POLY) / 2)
    cell.box("GatPoly", clk_x, CLK_POLY[0], max(gate[1] for gate in clk_gates), CLK_POLY[1])
    cell.gate_pad(clk_x, clk_y)

    # CLK: Metal2 pin on track 5, Metal1 under track 7, then its lane
    cell.pin("Metal2", clock, clk_x - pin_half, template.SUPPLY_PIN_SPAN[0], clk_x + pin_half,
             template.SUPPLY_PIN_SPAN[1])
    cell.via(clock, clk_x, clk_y, metal2="y")
    clk_bar_y = snap(sum(CLK_BAR) / 2)
    cell.via(clock, clk_x, clk_bar_y, along="x", metal2="y")
    clk_via_x = snap(template.track_x(template.SC_FF_TRACK) + kit.rule("Mn.a") / 2 + kit.rule("Mn.b") + 0.145)
    cell.m1(clk_x, CLK_BAR[0], clk_via_x, CLK_BAR[1])
    cell.via(clock, clk_via_x, CLK_LANE, along="x")

    # X1 and X2 pairs over the top
    for side, net in ((true_side, "X1"), (false_side, "X2")):
        left, right = column(side, net, 0), column(side, net, 1)
        for x in (left, right):
            cell.m1(x - HALF, span(side, x)[1] - 0.01, x + HALF, X_LANE[1])
        cell.m1(left - HALF, X_LANE[0], right + HALF, X_LANE[1])

    # S and SB pairs under the bottom, SB dropped to its own line
    for side, net in ((true_side, "S"), (false_side, "SB")):
        left, right = column(side, net, 0), column(side, net, 1)
        for x in (left, right):
            cell.m1(x - HALF, PAIR_LANE[0], x + HALF, span(side, x)[0] + 0.01)
        cell.m1(left - HALF, PAIR_LANE[0], right + HALF, PAIR_LANE[1])
    sb_x = column(false_side, "SB", 0)
    cell.m1(sb_x - HALF, SB_LINE[0], sb_x + HALF, PAIR_LANE[0])

    # keeper nodes labelled for the benches
    for side, net in ((true_side, "S"), (false_side, "SB")):
        left, right = column(side, net, 0), column(side, net, 1)
        cell.text("Metal1.text", net, snap((left + right) / 2), snap(sum(PAIR_LANE) / 2))

    # D and DB on Metal2 from their columns
    d_x = column(true_side, "D")
    d_y = snap(sum(span(true_side, d_x)) / 2)
    cell.via("D", d_x, d_y, along="x", metal2="y")
    cell.landing(d_x, d_y)
    cell.pin("Metal2", "D", d_x - pin_half, D_LANE - pin_half, d_x + pin_half, d_y + pin_half)
    db_x = column(false_side, "DB")
    cell.via("DB", db_x, d_y, along="x", metal2="y")
    cell.landing(db_x, d_y)
    cell.drop("DB", db_x, DB_LANE, d_y)

    # SC_FF: Metal2 pin on track 7 and its lane
    sc_x = template.track_x(template.SC_FF_TRACK)
    cell.pin("Metal2", "SC_FF", sc_x - pin_half, template.SUPPLY_PIN_SPAN[0], sc_x + pin_half,
             template.SUPPLY_PIN_SPAN[1])

    # VGND: Metal2 pin on track 1, Metal1 across the tub, then its lane
    vgnd_x = template.track_x(template.VGND_TRACK)
    cell.pin("Metal2", "VGND", vgnd_x - pin_half, template.SUPPLY_PIN_SPAN[0], vgnd_x + pin_half,
             template.SUPPLY_PIN_SPAN[1])
    vgnd_y = snap(sum(VGND_BAR) / 2)
    cell.via("VGND", vgnd_x, vgnd_y, along="x", metal2="y")
    vgnd_via_x = snap(db_x + 0.50)
    cell.m1(vgnd_x, VGND_BAR[0], vgnd_via_x, VGND_BAR[1])
    cell.via("VGND", vgnd_via_x, VGND_LANE, along="x")

    # ------------------------------------------------------- zone ---

    # Between the tub and the first device only wiring may sit (N+ and thin
    # p+ keep their distance from the nBuLay).  CKP leaves its poly bar for
    # its lane.  S goes on in Metal1 and SB in Metal1 and poly, so the
    # keeper nodes stay short and clear of the lanes.
    s_right = column(true_side, "S", 1)
    ckp_x = snap(s_right + 0.45)
    ckp_y = snap(sum(CKP_POLY) / 2)
    cell.box("GatPoly", min(gate[0] for gate in ckp_gates), CKP_POLY[0], ckp_x, CKP_POLY[1])
    cell.gate_pad(ckp_x, ckp_y)
    cell.m1(ckp_x - HALF, CKP_LANE - 0.145, ckp_x + HALF, ckp_y)
    cell.via("CKP", ckp_x, CKP_LANE)
    s_jog_x = snap(ckp_x + 0.45)
    cell.m1(s_right, PAIR_LANE[0], s_jog_x + HALF, PAIR_LANE[1])
    cell.m1(s_jog_x - HALF, S_ENTRY[0], s_jog_x + HALF, PAIR_LANE[1])
    sb_contact_x = snap(s_jog_x + 0.45)
    cell.m1(sb_x - HALF, SB_LINE[0], sb_contact_x + HALF, SB_LINE[1])

    n_start = nbulay_x1 + kit.rule("NBL.e")
    p_start = nbulay_x1 + template.THIN_PPLUS_NBULAY_CLEARANCE

    # ------------------------------------------------- P1-2 restore ---

    # SB, S gate, VDD, SB gate, S: the S gate meets S on its way to the
    # keeper, the SB gate joins the keeper's SB bar.
    mpr = device("MPR1")
    if (device("MPR2").um("w"), device("MPR2").um("l")) != (mpr.um("w"), mpr.um("l")):
        raise ValueError(f"{NAME}: MPR2 must equal MPR1")
    restore = cell.mos("p", snap(p_start), P_BOTTOM, mpr.um("w"), mpr.um("l"), 2, ["SB", "VDD", "S"])
    (rs_gate, rsb_gate) = restore["gates"]
    r_sb, r_vdd, r_s = (x for x, _ in restore["columns"])
    # SB column to the SB bar through a poly jumper under the S line
    jumper_x = snap(restore["activ"][0] - kit.rule("Cnt.e") - size / 2)
    cell.m1(jumper_x - HALF, span(restore, r_sb)[0], r_sb + HALF, span(restore, r_sb)[1])
    jumper_y = snap(sum(span(restore, r_sb)) / 2)
    cell.gate_pad(jumper_x, jumper_y, area=False)
    cell.box("GatPoly", jumper_x - 0.08, KEEPER_BARS[0], jumper_x + 0.08, jumper_y)
    cell.m1(r_vdd - HALF, span(restore, r_vdd)[1] - 0.01, r_vdd + HALF, template.VDD_RAIL[0] + 0.01)
    cell.m1(r_s - HALF, S_ENTRY[0], r_s + HALF, span(restore, r_s)[0] + 0.01)
    # the pad sits low on the S line to keep clear of the column ends above
    s_level = snap(S_ENTRY[1] - size / 2 - kit.rule("M1.c1"))
    rs_x = snap(sum(rs_gate) / 2)
    cell.box("GatPoly", rs_gate[0], s_level, rs_gate[1], restore["activ"][1])
    cell.gate_pad(rs_x, s_level, area=False)
    restore_right = restore["activ"][2]

    # -------------------------------------------------------- keeper ---

    # Two inverters on one hv PMOS Activ (VDD, S, VDD, SB, VDD) and two hv
    # NMOS Activs under their outputs.  Each inverter's gates meet on one
    # poly bar: SB gates low with their pad on the right, S gates high with
    # their pad on the left, so the cross-coupling needs no second metal.
    mpc, mnc = device("MPC1"), device("MNC1")
    for name, model in (("MPC2", mpc), ("MNC2", mnc)):
        if (device(name).um("w"), device(name).um("l"), device(name).fingers) != \
                (model.um("w"), model.um("l"), model.fingers):
            raise ValueError(f"{NAME}: {name} must equal the other side of the keeper")
    if mpc.fingers != 2 or mnc.fingers != 1:
        raise ValueError(f"{NAME}: the keeper is drawn for two PMOS fingers and one NMOS finger a side")
    p_width = round(mpc.um("w") / mpc.fingers, 3)
    n_pitch = gate_pitch(mnc.um("l"))
    n_overhang = kit.rule("Cnt.c") + size / 2
    oxide_reach = kit.rule("TGO.b") + kit.rule("TGO.a")
    k_x0 = snap(max(restore_right + oxide_reach + n_pitch - gate_pitch(mpc.um("l")),
                    n_start + n_pitch - gate_pitch(mpc.um("l")), restore_right + oxide_reach))
    keep_p = cell.mos("p", k_x0, HV_P_ROOM[0], p_width, mpc.um("l"), 4, ["VDD", "S", "VDD", "SB", "VDD"],
                      thick=True)
    s_col, sb_col = column(keep_p, "S"), column(keep_p, "SB")
    n_a = cell.mos("n", snap(s_col - n_overhang - n_pitch), HV_N_BOTTOM, mnc.um("w"), mnc.um("l"), 1,
                   ["VSS", "S"], thick=True)
    n_b = cell.mos("n", snap(sb_col - n_overhang), HV_N_BOTTOM, mnc.um("w"), mnc.um("l"), 1,
                   ["SB", "VSS"], thick=True)
    if n_a["activ"][0] < n_start - 1e-6:
        raise ValueError(f"{NAME}: keeper NMOS at x = {n_a['activ'][0]} is within NBL.e of the nBuLay")
    p_x1 = keep_p["activ"][2]
    oxide = (min(k_x0, n_a["activ"][0]) - kit.rule("TGO.a"), HV_N_BOTTOM - kit.rule("TGO.c"),
             max(p_x1, n_b["activ"][2]) + kit.rule("TGO.a"), HV_P_ROOM[0] + p_width + kit.rule("TGO.c"))
    cell.box("ThickGateOx", *oxide)

    # outputs: S and SB straight from the NMOS drains to the PMOS middle columns
    for device_n, cx in ((n_a, s_col), (n_b, sb_col)):
        cell.m1(cx - HALF, span(device_n, cx)[1] - 0.01, cx + HALF, span(keep_p, cx)[0] + 0.01)

    # gate bars: SB drives the first inverter, S the second
    s_gates = keep_p["gates"][2:] + n_b["gates"]
    low, high = KEEPER_BARS
    sb_pad = snap(s_col + 2 * HALF + kit.rule("M1.b"))
    s_pad = snap(sb_col - 2 * HALF - kit.rule("M1.b"))
    cell.box("GatPoly", sb_contact_x - 0.15, low - 0.15, sb_pad + 0.15, low + 0.15)
    cell.gate_pad(sb_contact_x, low, area=False)
    cell.box("GatPoly", s_pad - 0.15, high - 0.15, max(g[1] for g in s_gates), high + 0.15)
    for gx0, gx1 in keep_p["gates"][:2]:
        cell.box("GatPoly", gx0, low, gx1, HV_P_ROOM[0])
    for gx0, gx1 in keep_p["gates"][2:]:
        cell.box("GatPoly", gx0, high, gx1, HV_P_ROOM[0])
    for gx0, gx1 in n_a["gates"]:
        cell.box("GatPoly", gx0, n_a["activ"][3], gx1, low)
    cell.box("GatPoly", rsb_gate[0], low, rsb_gate[1], restore["activ"][1])
    for gx0, gx1 in n_b["gates"]:
        cell.box("GatPoly", gx0, n_b["activ"][3], gx1, high)
    cell.gate_pad(sb_pad, low, area=False)
    cell.gate_pad(s_pad, high, area=False)
    cell.m1(sb_pad - HALF, low - 0.08, sb_col + HALF, low + 0.08)
    cell.m1(s_jog_x - HALF, S_ENTRY[0], s_pad + HALF, S_ENTRY[1])
    if abs(sum(S_ENTRY) / 2 - high) > 1e-6:
        raise ValueError(f"{NAME}: S must enter the keeper on the level of its pad")

    # rails
    for device_n in (n_a, n_b):
        cx = column(device_n, "VSS")
        cell.m1(cx - HALF, template.VSS_RAIL[1] - 0.01, cx + HALF, span(device_n, cx)[1])
    for cx, net in keep_p["columns"]:
        if net == "VDD":
            cell.m1(cx - HALF, span(keep_p, cx)[1] - 0.01, cx + HALF, template.VDD_RAIL[0] + 0.01)
    keeper_right = oxide[2]

    # ------------------------------------------------------ Q driver ---

    mpq, mnq = device("MPQ"), device("MNQ")
    if not mpq.fingers == mnq.fingers == register.drive:
        raise ValueError(f"{NAME}: MPQ and MNQ must have {register.drive} fingers each")
    q_right = q_stage(cell, snap(keeper_right + kit.rule("TGO.b") + Q_PAD_ROOM), mpq, mnq, register.drive,
                      (sb_col, SB_LINE))

    # ------------------------------------------------ I3, always on ---

    mp1_device, mpa_device = device("MP1"), device("MPA")
    mna_device, mnb_device = device("MNA"), device("MNB")
    if (mna_device.um("w"), mna_device.um("l")) != (mnb_device.um("w"), mnb_device.um("l")):
        raise ValueError(f"{NAME}: MNA and MNB share one Activ and must be equal")
    # One MP1 finger has SC_FF's pad over its gate. With more fingers CKP
    # leaves every other column downwards, N5 runs over the top and the pad
    # sits left of the Activ.
    split = mp1_device.fingers
    x = snap(q_right + kit.rule("TGO.b") + kit.rule("TGO.a") + (Q_PAD_ROOM if split > 1 else 0))
    nets = ["CKP", "N5"] if split == 1 else [("N5", "CKP")[k % 2] for k in range(split + 1)]
    mp1 = cell.mos("p", x, HV_P_ROOM[0], mp1_device.um("w") / split, mp1_device.um("l"), split, nets, thick=True)
    tgo_right = mp1["activ"][2] + kit.rule("TGO.a")
    mpa_x0 = snap(tgo_right + kit.rule("TGO.b"))
    mpa = cell.mos("p", mpa_x0, P_BOTTOM, mpa_device.um("w"), mpa_device.um("l"), 1, ["N5", "VDD"])
    clkd_gate = mpa["gates"][0]
    n_x0 = snap(clkd_gate[0] - gate_pitch(mna_device.um("l")) - kit.rule("Cnt.c") - size - kit.rule("Cnt.f"))
    mn = cell.mos("n", n_x0, N_BOTTOM, mna_device.um("w"), mna_device.um("l"), 2, ["VSS", "CKP", "VSS"])
    if mn["gates"][1] != clkd_gate:
        raise ValueError(f"{NAME}: gates of MNA and MPA do not line up")

    # CKP: zone, MP1 drains, MNA and MNB drain
    ckp_left = column(mp1, "CKP")
    ckp_low = 1.40
    cell.via("CKP", ckp_left, CKP_LANE)
    cell.lane("CKP", CKP_LANE, ckp_x, ckp_left)
    for cx, net in mp1["columns"]:
        if net == "CKP":
            cell.m1(cx - HALF, ckp_low, cx + HALF, span(mp1, cx)[1])
    ckp_mid = column(mn, "CKP")
    cell.m1(ckp_left - HALF, ckp_low, ckp_mid + HALF, ckp_low + 0.16)
    cell.m1(ckp_mid - HALF, span(mn, ckp_mid)[1] - 0.01, ckp_mid + HALF, ckp_low + 0.16)

    # N5 over the top, above the CKP columns where MP1 has several fingers
    n5_left, n5_right = column(mp1, "N5"), column(mpa, "N5")
    top = span(mp1, n5_left)[1]
    if split > 1:
        top = snap(top + kit.rule("M1.b") + 0.16)
        if top + kit.rule("M1.b") > template.VDD_RAIL[0] + 1e-6:
            raise ValueError(f"{NAME}: N5 over MP1 at y = {top} um comes too near the VDD rail")
        for cx, net in mp1["columns"]:
            if net == "N5":
                cell.m1(cx - HALF, span(mp1, cx)[0], cx + HALF, top)
    cell.m1(n5_left - HALF, top - 0.16, n5_right + HALF, top)
    cell.m1(n5_right - HALF, span(mpa, n5_right)[0], n5_right + HALF, top)

    # SC_FF: contact over MP1 or left of it, bridge to MNB
    bridge = (1.80, 1.96)
    mnb_gate = mn["gates"][0]
    if split == 1:
        sc_gate = mp1["gates"][0]
        sc_x = snap(sum(sc_gate) / 2)
        sc_y = snap(HV_P_ROOM[0] + mp1_device.um("w") + kit.rule("Cnt.e") + size / 2)
        cell.box("GatPoly", sc_gate[0], mp1["activ"][3], sc_gate[1], sc_y)
        cell.gate_pad(sc_x, sc_y)
        cell.via("SC_FF", sc_x, sc_y, metal2="y")
        cell.drop("SC_FF", sc_x, SC_FF_LANE, sc_y)
        bridge_x0 = sc_gate[0]
    else:
        sc_x = snap(n5_left - HALF - kit.rule("M1.b") - 0.15)
        sc_y = SC_FF_LANE
        cell.gate_pad(sc_x, sc_y)
        cell.via("SC_FF", sc_x, sc_y, along="x")
        cell.box("GatPoly", sc_x - 0.08, bridge[0], sc_x + 0.08, sc_y)
        bridge_x0 = sc_x - 0.08
    cell.lane("SC_FF", SC_FF_LANE, template.track_x(template.SC_FF_TRACK), sc_x)
    for gx0, gx1 in mp1["gates"]:
        cell.box("GatPoly", gx0, bridge[0], gx1, HV_P_ROOM[0])
    cell.box("GatPoly", bridge_x0, bridge[0], mnb_gate[1], bridge[1])
    cell.box("GatPoly", mnb_gate[0], mn["activ"][3], mnb_gate[1], bridge[1])

    # CLKD: one poly line through MNA and MPA, pad on the right
    clkd_y = 1.67
    clkd_x = snap(column(mpa, "VDD") + 0.17)
    cell.box("GatPoly", clkd_gate[0], mn["activ"][3], clkd_gate[1], mpa["activ"][1])
    cell.box("GatPoly", clkd_gate[0], clkd_y - 0.15, clkd_x, clkd_y + 0.15)
    cell.gate_pad(clkd_x, clkd_y)

    # rails
    for device_rows in (mn,):
        for cx, net in device_rows["columns"]:
            if net == "VSS":
                cell.m1(cx - HALF, template.VSS_RAIL[1] - 0.01, cx + HALF, span(device_rows, cx)[1])
    vdd_x = column(mpa, "VDD")
    cell.m1(vdd_x - HALF, span(mpa, vdd_x)[0], vdd_x + HALF, template.VDD_RAIL[0] + 0.01)
    i3_right = max(mn["activ"][2], mpa["activ"][2], clkd_x + 0.15)

    # ------------------------------------------------------ I1, I2 ---

    # flip-flop, left to right: CLKD, I2 gate, VGND and VDD, I1 gate, CLKB;
    # latch: VGND and VDD, I1 gate, GATE_B
    i1p, i1n = device("MPI1"), device("MNI1")
    pulsed = clock == "CLK"
    if pulsed:
        i2p, i2n = device("MPI2"), device("MNI2")
        for other, first in ((i2p, i1p), (i2n, i1n)):
            if (other.um("w"), other.um("l")) != (first.um("w"), first.um("l")):
                raise ValueError(f"{NAME}: I1 and I2 share their Activ and must be equal")
        nets, out = ["CLKD", "VGND", "CLKB"], "CLKB"
    else:
        nets, out = ["VGND", "GATE_B"], "GATE_B"
    g3_x0 = snap(i3_right + GROUP_SPACE)
    # a narrow I1 and I2 hang from the top of their row, clear of the CLK pad
    i_n = cell.mos("n", g3_x0, snap(RAISED_N_TOP - i1n.um("w")), i1n.um("w"), i1n.um("l"), len(nets) - 1, nets)
    i_p = cell.mos("p", g3_x0, P_BOTTOM, i1p.um("w"), i1p.um("l"), len(nets) - 1,
                   [net if net != "VGND" else "VDD" for net in nets])
    i1_gate = i_n["gates"][-1]
    for gx0, gx1 in i_n["gates"]:
        cell.box("GatPoly", gx0, i_n["activ"][3], gx1, i_p["activ"][1])
    for net in nets:
        if net != "VGND":
            cx = column(i_n, net)
            cell.m1(cx - HALF, span(i_n, cx)[1] - 0.01, cx + HALF, span(i_p, cx)[0] + 0.01)
    out_col = column(i_n, out)
    mid = column(i_n, "VGND")

    # CLKD, or GATE_B over the VGND column, back to the pad of I3
    clkd_col = column(i_n, "CLKD") if pulsed else out_col
    cell.m1(clkd_x, clkd_y - 0.08, clkd_col + HALF, clkd_y + 0.08)

    # CLKB to the gate of I2, pad over the middle column
    if pulsed:
        i2_gate = i_n["gates"][0]
        clkb_y = 1.67
        clkb_x = snap(i1_gate[0] - kit.rule("Gat.b") - 0.15)
        cell.box("GatPoly", i2_gate[0], clkb_y - 0.15, clkb_x + 0.15, clkb_y + 0.15)
        cell.gate_pad(clkb_x, clkb_y, area=False)
        cell.m1(clkb_x, clkb_y - 0.08, out_col + HALF, clkb_y + 0.08)

    # the clock from its lane to the gate of I1, pad under the output column
    clk_pad_y = CLK_LANE
    cell.box("GatPoly", i1_gate[0], clk_pad_y - 0.15, i1_gate[1], i_n["activ"][1])
    cell.box("GatPoly", i1_gate[0], clk_pad_y - 0.15, out_col, clk_pad_y + 0.15)
    cell.gate_pad(out_col, clk_pad_y)
    cell.via(clock, out_col, CLK_LANE, along="x")
    cell.lane(clock, CLK_LANE, clk_via_x, out_col)

    # VGND and VDD
    cell.via("VGND", mid, VGND_LANE)
    cell.landing(mid, VGND_LANE)
    cell.m1(mid - HALF, span(i_p, mid)[0], mid + HALF, template.VDD_RAIL[0] + 0.01)
    g3_right = i_n["activ"][2]

    # ------------------------------------------------- data inverter ---

    mpd, mnd = device("MPD"), device("MND")
    g1_x0 = snap(g3_right + GROUP_SPACE)
    d_n = cell.mos("n", g1_x0, N_BOTTOM, mnd.um("w") / mnd.fingers, mnd.um("l"), mnd.fingers,
                   ["VGND", "DB", "VGND"])
    d_p = cell.mos("p", g1_x0, P_BOTTOM, mpd.um("w") / mpd.fingers, mpd.um("l"), mpd.fingers,
                   ["VDD", "DB", "VDD"])
    for gx0, gx1 in d_n["gates"]:
        cell.box("GatPoly", gx0, d_n["activ"][3], gx1, d_p["activ"][1])
    db_col = column(d_n, "DB")
    cell.m1(db_col - HALF, span(d_n, db_col)[1] - 0.01, db_col + HALF, span(d_p, db_col)[0] + 0.01)
    cell.via("DB", db_col, DB_LANE)
    cell.lane("DB", DB_LANE, db_x, db_col)

    # D: both gates on one bar, pad past the right end on the D lane
    left, right = column(d_n, "VGND", 0), column(d_n, "VGND", 1)
    d_pad_x = snap(d_n["activ"][2] - kit.rule("Cnt.c") + kit.rule("M1.b") + 0.15)
    cell.box("GatPoly", d_n["gates"][0][0], D_BAR - 0.10, d_pad_x + 0.15, D_BAR + 0.10)
    cell.box("GatPoly", d_pad_x - 0.15, D_BAR - 0.10, d_pad_x + 0.15, D_LANE)
    cell.gate_pad(d_pad_x, D_LANE)
    cell.via("D", d_pad_x, D_LANE, along="x")
    cell.lane("D", D_LANE, d_x, d_pad_x)

    # sources
    for cx in (left, right):
        cell.via("VGND", cx, VGND_LANE)
        cell.m1(cx - HALF, span(d_p, cx)[1] - 0.01, cx + HALF, template.VDD_RAIL[0] + 0.01)
    g1_right = d_pad_x + 0.15

    # lanes to their last stops
    cell.lane("VGND", VGND_LANE, vgnd_via_x, right)

    # pSD over every PMOS right of the tub
    cell.box("pSD", restore["activ"][0] - kit.rule("pSD.c"), template.PMOS_PSD[0],
             cell.width + template.PSD_SIDE_OVERHANG, template.PMOS_PSD[1])

    right_edge = g1_right + EDGE_SPACE
    if right_edge > cell.width + 1e-6:
        raise ValueError(f"{NAME}: devices reach x = {right_edge} um, past the {cell.width} um frame")
    cell.check_thin_pplus()
    cell.check_psd_sides()
    return cell, {"tub": tub, "right": right_edge}


