# ----------------------------------------------------------------------------
# test_template.py    Template numbers against the kit's rules
# ----------------------------------------------------------------------------
import re

import pytest

from cestor import kit, template


def close(a, b):
    return abs(a - b) < 1e-6


# ------------------------------------------------------------------- tub ---

def test_tub_encloses_iso_activ_by_nmosi_b():
    assert close(template.ISO_ACTIV_SPAN[0] - template.NBULAY_SPAN[0], kit.rule("nmosi.b"))
    assert template.NBULAY_SPAN[1] - template.ISO_ACTIV_SPAN[1] >= kit.rule("nmosi.b")


def derived_band_inset():
    """How far inside merged NWell the kit deck's derived nBuLay starts."""
    deck = (kit.kit_root() / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc").read_text()
    found = re.search(r"nwell_drw\.sized\(-([\d.]+)\.um\)\.sized\(([\d.]+)\.um\)", deck)
    assert found, "the kit deck no longer derives nBuLay from NWell as expected"
    return float(found.group(1)) - float(found.group(2))


def test_tub_ring_reaches_the_derived_band():
    band = derived_band_inset()
    top_ring = template.NBULAY_SPAN[1] - template.ISO_ACTIV_SPAN[1] - template.TUB_RING_ACTIV_CLEARANCE
    bottom_ring = template.ISO_ACTIV_SPAN[0] - template.TUB_RING_ACTIV_CLEARANCE - template.NBULAY_SPAN[0]
    assert close(template.TUB_RING_WIDTH, band) and close(top_ring, band)
    assert close(bottom_ring, 0.85) and bottom_ring >= kit.rule("nmosi.d")


def test_tub_clearances_are_the_kit_rules():
    assert close(template.TUB_RING_ACTIV_CLEARANCE, kit.rule("nmosi.c"))
    assert close(template.NBULAY_NACTIV_CLEARANCE, kit.rule("NBL.e"))


def test_tub_keeps_nbl_e_to_kit_nactiv_across_vss():
    # kit cells' N+ Activ starts 0.18 um above their VSS edge, mirrored below ours
    assert close(template.NBULAY_SPAN[0] + template.NACTIV_VSS_CLEARANCE, kit.rule("NBL.e"))


def test_facing_tubs_need_joined_nets():
    gap = 2 * template.NBULAY_SPAN[0]
    assert gap >= kit.rule("NBL.b") and gap < kit.rule("NBL.c")


# --------------------------------------------------------------- footers ---

def test_footer_fingers_keep_nw_d1_to_a_mirrored_neighbour():
    neighbour_well = template.ROW_HEIGHT - template.NWELL_OVERHANG
    assert close(neighbour_well - template.FOOTER_FINGER_SPAN[1], kit.rule("NW.d1"))


def test_footer_oxide_keeps_tgo_e_across_vss():
    oxide = template.FOOTER_FINGER_SPAN[0] - kit.rule("TGO.c")
    assert close(2 * oxide, kit.rule("TGO.e"))


# ---------------------------------------------------------------- limits ---

def test_track_centres():
    assert template.track_x(0) == 0.24
    assert template.track_x(template.VBN_TRACK) == 1.68
    with pytest.raises(ValueError):
        template.track_x(-1)


def test_sites_refuse_a_width_off_grid():
    assert template.sites(3.84) == 8
    with pytest.raises(ValueError, match="whole number"):
        template.sites(3.845)
    with pytest.raises(ValueError):
        template.sites(0.0)


def test_metal2_off_reserved_tracks_and_edges():
    x = template.track_x(2)
    template.check_metal2(x - 0.10, 0.30, x + 0.10, template.ROW_HEIGHT - 0.30, "SC")
    vgnd = template.track_x(template.VGND_TRACK)
    template.check_metal2(vgnd - 0.10, 0.50, vgnd + 0.10, 3.28, "VGND")
    clk = template.track_x(template.CLK_TRACK)
    with pytest.raises(ValueError, match="track 5 of CLK or GATE"):
        template.check_metal2(clk - 0.10, 0.50, clk + 0.10, 3.0, "SC")
    template.check_metal2(clk - 0.10, 0.50, clk + 0.10, 3.0, "GATE")
    with pytest.raises(ValueError, match="track 7 of SC_FF"):
        sc_ff = template.track_x(template.SC_FF_TRACK)
        template.check_metal2(sc_ff - 0.10, 0.50, sc_ff + 0.10, 3.0, "GATE")
    with pytest.raises(ValueError, match="track 3 of VBN"):
        template.check_metal2(x - 0.10, 0.50, template.track_x(template.VBN_TRACK) - 0.235, 3.0, "SC")
    template.check_metal2(x - 0.10, 0.50, template.track_x(template.VBN_TRACK) - 0.245, 3.0, "SC")
    with pytest.raises(ValueError, match="edge"):
        template.check_metal2(x - 0.10, 0.295, x + 0.10, 3.0, "SC")
    with pytest.raises(ValueError, match="edge"):
        template.check_metal2(x - 0.10, 0.5, x + 0.10, template.ROW_HEIGHT - 0.295, "SC")
