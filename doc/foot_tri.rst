========
FOOT_TRI
========

1 Function
==========

FOOT_TRI is the tri-modal footer of the MTCMOS stack paper (Leakage Power
Reduction Through Hybrid Multi-Threshold CMOS Stack Technique In Power
Gating Switch, section 1.3, Table I).
The hv NMOS switch MS connects VGND to VSS with its gate on GS. The control
part sets GS from SLEEP and DROWSY, and its devices are hv and always on.
Its modes are listed below.

+-------+--------+------------+-----+-----------------------------------+
| SLEEP | DROWSY | Devices on | GS  | VGND                              |
+=======+========+============+=====+===================================+
| 0     | x      | MS1        | VDD | near VSS (active)                 |
+-------+--------+------------+-----+-----------------------------------+
| 1     | 0      | MS2, MD2   | VSS | floats towards VDD (sleep)        |
+-------+--------+------------+-----+-----------------------------------+
| 1     | 1      | MS2, MD1   | VGND| MS diode-connected, about 0.1 to  |
|       |        |            |     | 0.2 VDD (drowsy)                  |
+-------+--------+------------+-----+-----------------------------------+

In drowsy mode MS carries only the leakage of the gated logic and sits deep
in subthreshold, so VGND settles well below one threshold.

The pins are listed below.

+--------+-----------+---------------------------------------------+
| Pin    | Direction | Function                                    |
+========+===========+=============================================+
| SLEEP  | input     | 1 opens the switch, Metal2 on track 42      |
+--------+-----------+---------------------------------------------+
| DROWSY | input     | 1 clamps VGND in sleep, Metal2 on track 46  |
+--------+-----------+---------------------------------------------+
| VGND   | supply    | virtual ground, Metal2 on track 1           |
+--------+-----------+---------------------------------------------+
| VDD    | supply    | Metal1 rail, feeds the control part only    |
+--------+-----------+---------------------------------------------+
| VSS    | supply    | Metal1 rail                                 |
+--------+-----------+---------------------------------------------+

2 Devices
=========

The devices of ``cdl/FOOT_TRI.cdl`` are all hv with 0.45 um gates. Widths
are the total of all fingers.

+-----------------------+--------+----------+------------------+
| Part                  | Device | Type     | W (um), fingers  |
+=======================+========+==========+==================+
| switch                | MS     | hv NMOS  | 40, 20           |
+-----------------------+--------+----------+------------------+
| GS pull-up            | MS1    | hv PMOS  | 2.56, 4          |
+-----------------------+--------+----------+------------------+
| GS to X               | MS2    | hv NMOS  | 0.3, 1           |
+-----------------------+--------+----------+------------------+
| X to VGND             | MD1    | hv NMOS  | 0.3, 1           |
+-----------------------+--------+----------+------------------+
| X to VSS              | MD2    | hv NMOS  | 0.3, 1           |
+-----------------------+--------+----------+------------------+
| DROWSY inverter       | MPI    | hv PMOS  | 0.64, 1          |
+-----------------------+--------+----------+------------------+
| DROWSY inverter       | MNI    | hv NMOS  | 0.3, 1           |
+-----------------------+--------+----------+------------------+

MS is the 40 um of FOOT_SLP. MS1 has four fingers so that VGND is below
0.1 VDD 2.55 ns after SLEEP falls at ss with two CPFF_X1 on VGND, well
inside the wait of two 100 MHz cycles. One finger took 7.95 ns in a
schematic run. MS1 leaks in sleep, about 40 pA for the slice at ss.

3 Layout
========

The slice is 51 sites wide (24.48 by 3.78 um) and is a row cell that abuts
the kit's cells. The switch sits at the left with 2 um fingers and no
NWell, as in FOOT_SLP, and the control part at the right keeps the
template's NWell and its own n+ tap. One thick oxide covers both parts.
An NWell strip runs along the whole top edge (y = 3.39 to 4.17 um), where
the kit's cells reach from the row above, so that a row above meets no
inner NWell edge at any offset. Without it a kit cell's NWell in the row
above ended 0.38 um from the slice's (NW.b). The fingers keep NW.d1 from
the strip.

The slice passes the kit DRC and signoff's drc, lvs, pex, lef, original and
abutment items. ``make footer-arrays`` places it against FOOT_SLP, itself,
the kit's fillers, sg13g2_inv_1 and sg13g2_dfrbpq_1 at every site offset
across both rails and beside, in both orientations, and the kit DRC gives
no marker. FOOT_SLP has the same NWell strip (``doc/design_review.rst``,
section 7, T5).

4 Results
=========

The figures below are from ``signoff run signoff/cestor.toml`` (01:12 UTC on 2026-12-21) on
the extracted cells. bench/foot_tri.sp takes the mode levels from one DC sweep
from active through sleep to drowsy, with two CPFF_X1 on VGND, because an
operating point found in sleep from scratch settles at the keepers'
metastable point. bench/retention_tri.sp holds two CPFF_X1 bits through
sleep and then drowsy, and the inverse pattern through drowsy and then
sleep, with 1 nH and 0.5 Ohm on each supply.

+-----------------------------+--------+--------+--------------+
| Figure                      | tt     | ss     | Limit        |
+=============================+========+========+==============+
| foot_tri.vgnd_sleep_ratio   | 0.867  | 0.876  | 0.5 min      |
+-----------------------------+--------+--------+--------------+
| foot_tri.vgnd_drowsy_ratio  | 0.152  | 0.098  | 0.05 to 0.4  |
+-----------------------------+--------+--------+--------------+
| foot_tri.vgnd_mode_gap_ratio| 0.715  | 0.777  | 0.3 min      |
+-----------------------------+--------+--------+--------------+
| foot_tri.ron_limit_kohm_um  | 5.13   | 11.28  | 11.8 max     |
+-----------------------------+--------+--------+--------------+
| foot_tri.leak_pa_um         | 0.040  | 4.22   | 4.9 max      |
+-----------------------------+--------+--------+--------------+
| readback_errors             | 0      | 0      | 0            |
+-----------------------------+--------+--------+--------------+
| vgnd_sleep_ratio            | 0.892  | 0.896  | 0.5 min      |
+-----------------------------+--------+--------+--------------+
| vgnd_drowsy_ratio           | 0.174  | 0.139  | 0.05 to 0.4  |
+-----------------------------+--------+--------+--------------+
| vgnd_mode_gap_ratio         | 0.717  | 0.757  | 0.3 min      |
+-----------------------------+--------+--------+--------------+
| keeper_margin_ratio         | 0.973  | 0.967  | 0.5 min      |
+-----------------------------+--------+--------+--------------+
| vgnd_active_ratio           | 0.009  | 0.017  | 0.1 max      |
+-----------------------------+--------+--------+--------------+
| vgnd_restore_ratio          | -0.001 | -0.001 | 0.1 max      |
+-----------------------------+--------+--------+--------------+

In the retention bench VGND comes within 5% of its sleep level in 0.88 ms
(tt) and 0.075 ms (ss), and of its drowsy level in 13 and 3 us. The bench
sleeps 5 ms and stays drowsy 1 ms.

The fault sleep_drowsy_swapped exchanges SLEEP and DROWSY inside the slice.
With SLEEP high and DROWSY low MS1 then holds the switch on, VGND stays
under 0.001 VDD in sleep and the mode gap is -0.18 (tt) and -0.14 (ss), so
retention_tri_vgnd_sleep and retention_tri_mode_gap fail and the fault is
caught.
