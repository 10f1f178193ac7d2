# ----------------------------------------------------------------------------
# lclayout_sg13g2.py    lclayout technology for the Cestor row cells
# ----------------------------------------------------------------------------
import inspect
import math
import sys
from pathlib import Path

# lclayout runs this file in a bare module without __file__, so the project
# root is found from the code object and put on the path
ROOT = Path(inspect.currentframe().f_code.co_filename).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cestor import kit, template  # noqa: E402
from lclayout.layout.layers import *  # noqa: E402,F401,F403
from lclayout.writer.gds_writer import GdsWriter  # noqa: E402

db_unit = 1e-9


def nm(value):
    return int(round(value * 1000))


def rule(name):
    return nm(kit.rule(name))


def area(name):
    return int(round(kit.rule(name) * 1e6))


# ----------------------------------------------------------- output map ---

# pSD is written on the PMOS Activ itself and the frame step grows it to the
# pSD.c and pSD.i enclosures
output_map = {
    l_ndiffusion:    kit.layer("Activ"),
    l_pdiffusion:    [kit.layer("Activ"), kit.layer("pSD")],
    l_nplus:         kit.layer("Activ"),
    l_pplus:         [kit.layer("Activ"), kit.layer("pSD")],
    l_nwell:         kit.layer("NWell"),
    l_poly:          kit.layer("GatPoly"),
    l_ndiff_contact: kit.layer("Cont"),
    l_pdiff_contact: kit.layer("Cont"),
    l_poly_contact:  kit.layer("Cont"),
    l_metal1:        kit.layer("Metal1"),
    l_metal1_label:  kit.layer("Metal1.text"),
    l_metal1_pin:    kit.layer("Metal1.pin"),
    l_via1:          kit.layer("Via1"),
    l_metal2:        kit.layer("Metal2"),
    l_metal2_label:  kit.layer("Metal2.text"),
    l_metal2_pin:    kit.layer("Metal2.pin"),
    l_abutment_box:  kit.layer("prBoundary.boundary"),
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# ------------------------------------------------------------- devices ---

# No gate length is set, so lclayout 0.0.18 draws each gate at its netlist L.
# It truncates L to whole nanometres, and of the kit's lengths only 0.13 um
# survives exactly (0.4 um comes out at 399 nm, off the 5 nm grid).
gate_extension = rule("Gat.c")
transistor_channel_width_sizing = 1

# A contacted Activ is the narrowest device the router can reach
minimum_gate_width_nfet = rule("Cnt.a") + 2 * rule("Cnt.c")
minimum_gate_width_pfet = minimum_gate_width_nfet

# ---------------------------------------------------------------- row ---

site = nm(template.SITE_WIDTH)
unit_cell_height = nm(template.ROW_HEIGHT)

# One gate per column with a source/drain contact between neighbours. The
# contacted pitch is rounded up to half sites, so a cell can come out half a
# site short of CoreSite and the frame step pads it.
contacted_pitch = rule("Gat.a") + rule("Cnt.a") + 2 * rule("Cnt.f")
unit_cell_width = math.ceil(contacted_pitch / (site / 2)) * site // 2

power_layer = [l_metal1]
power_rail_width = nm(template.VSS_RAIL[1] - template.VSS_RAIL[0])
pin_layer = l_metal1
minimum_pin_width = rule("M1.a")

# Distance from the row edge to the nearest Activ. The transistors keep
# clear of the tap stripes, their pSD and the rails at both edges.
tap_edge = nm(template.PTAP_ACTIV[1])
ntap_edge = unit_cell_height - nm(template.NTAP_ACTIV[0])
transistor_offset_y = max(
    tap_edge + rule("Act.b"),
    tap_edge + rule("Gat.d") + rule("Gat.c"),
    nm(template.PTAP_PSD[1]) + rule("pSD.j"),
    ntap_edge + rule("pSD.d1") + rule("pSD.i"),
    nm(template.VSS_RAIL[1]) + rule("M1.b") + rule("M1.c1") - rule("Cnt.c"),
)

# ------------------------------------------------------------- routing ---

routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly:       "hv",
    l_metal1:     "hv",
}

routing_grid_pitch_x = unit_cell_width // 2
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 0

# Horizontal tracks run rail to rail at the densest Metal1 pitch that
# divides the row on the manufacturing grid
grid = rule("grid")
metal1_pitch = rule("M1.a") + rule("M1.b")
track_count = max(
    count for count in range(1, unit_cell_height // metal1_pitch + 1)
    if unit_cell_height % (count * grid) == 0
)
routing_grid_pitch_y = unit_cell_height // track_count
grid_ys = [k * routing_grid_pitch_y for k in range(track_count + 1)]

orientation_change_penalty = 100

weights_horizontal = {
    l_poly:   2,
    l_metal1: 1,
    l_metal2: 1,
}
weights_vertical = {
    l_poly:   2,
    l_metal1: 1,
    l_metal2: 2,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly):       500,
    (l_metal1, l_metal2):     400,
}

multi_via = {
    (l_metal1, l_poly):   1,
    (l_metal1, l_metal2): 1,
}

connectable_layers = {l_nwell}

# -------------------------------------------------------------- widths ---

wire_width = {
    l_poly:   rule("Gat.a"),
    l_metal1: rule("M1.a"),
    l_metal2: rule("Mn.a"),
}
wire_width_horizontal = dict(wire_width)

minimum_width = {
    l_poly:   rule("Gat.a"),
    l_metal1: rule("M1.a"),
    l_metal2: rule("Mn.a"),
}

via_size = {
    l_ndiff_contact: rule("Cnt.a"),
    l_pdiff_contact: rule("Cnt.a"),
    l_poly_contact:  rule("Cnt.a"),
    l_via1:          rule("V1.a"),
}

# ------------------------------------------------------------- spacing ---

# lclayout 0.0.18 checks a contact cover against wires only from the contact
# side, and its single-net pass can then lay a wire on the next column within
# M1.b of the cover. Metal1 is spaced so that neighbouring columns always
# conflict, which keeps such a wire out.
metal1_space = max(rule("M1.b"), routing_grid_pitch_x - rule("M1.a"))

min_spacing = {
    (l_ndiffusion, l_ndiffusion):       rule("Act.b"),
    (l_pdiffusion, l_pdiffusion):       rule("Act.b"),
    (l_ndiffusion, l_pdiffusion):       rule("Act.b"),
    (l_ndiffusion, l_poly_contact):     rule("Cnt.e"),
    (l_pdiffusion, l_poly_contact):     rule("Cnt.e"),
    (l_poly, l_ndiffusion):             rule("Gat.d"),
    (l_poly, l_pdiffusion):             rule("Gat.d"),
    (l_poly, l_poly):                   rule("Gat.b"),
    (l_poly, l_ndiff_contact):          rule("Cnt.f"),
    (l_poly, l_pdiff_contact):          rule("Cnt.f"),
    (l_ndiff_contact, l_ndiff_contact): rule("Cnt.b"),
    (l_pdiff_contact, l_pdiff_contact): rule("Cnt.b"),
    (l_poly_contact, l_poly_contact):   rule("Cnt.b"),
    (l_ndiff_contact, l_pdiff_contact): rule("Cnt.b"),
    (l_ndiff_contact, l_poly_contact):  rule("Cnt.b"),
    (l_pdiff_contact, l_poly_contact):  rule("Cnt.b"),
    (l_nwell, l_nwell):                 rule("NW.b"),
    (l_nwell, l_pwell):                 0,
    (l_nwell, l_ndiffusion):            rule("NW.d"),
    (l_metal1, l_metal1):               metal1_space,
    (l_via1, l_via1):                   rule("V1.b"),
    (l_metal2, l_metal2):               rule("Mn.b"),
}

# ----------------------------------------------------------- enclosure ---

# A gate contact is often a pin stub of nothing but its cover, so that cover
# is grown to the Metal1 area rule
stub_side = math.ceil(area("M1.d") ** 0.5 / grid) * grid
gate_contact_cover = max(rule("M1.c1"), math.ceil((stub_side - rule("Cnt.a")) / 2 / grid) * grid)

# Every other metal cover takes the endcap value on all four sides. The rule
# table holds no Metal2 endcap over Via1, so the Metal1 endcap of the same
# via stands in for it.
metal2_endcap = max(rule("Mn.c"), rule("V1.c1"))

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rule("Cnt.c"),
    (l_pdiffusion, l_pdiff_contact): rule("Cnt.c"),
    (l_nplus, l_ndiff_contact):      rule("Cnt.c"),
    (l_pplus, l_pdiff_contact):      rule("Cnt.c"),
    (l_poly, l_poly_contact):        rule("Cnt.d"),
    (l_metal1, l_ndiff_contact):     rule("M1.c1"),
    (l_metal1, l_pdiff_contact):     rule("M1.c1"),
    (l_metal1, l_poly_contact):      gate_contact_cover,
    (l_metal1, l_via1):              rule("V1.c1"),
    (l_metal2, l_via1):              metal2_endcap,
    (l_nwell, l_pdiffusion):         rule("NW.c"),

    # The tap stripes under the rails are drawn by the frame step. An
    # enclosure as tall as the row leaves lclayout no room for taps of its own.
    (l_nwell, l_nplus):              unit_cell_height,
    (l_pwell, l_pplus):              unit_cell_height,
}

minimum_notch = {
    l_ndiffusion: rule("Act.b"),
    l_pdiffusion: rule("Act.b"),
    l_poly:       rule("Gat.b"),
    l_metal1:     rule("M1.b"),
    l_metal2:     rule("Mn.b"),
    l_nwell:      rule("NW.b"),
}

min_area = {
    l_metal1: area("M1.d"),
    l_metal2: area("Mn.d"),
}
