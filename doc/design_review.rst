=============
Design review
=============

1 Findings on the plan
======================

The first review of the plan found the cases below. Each row gives the
failing case, its severity, the fix that the plan took and the test or run
that covers it. A run marked "not yet run" belongs to a part that is not built
and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - An hv footer finger under the template's NWell edge is at most
       0.37 um wide, so the footer needs over twenty rows, and a wide Metal2
       VGND strap shorts the tracks beside it.
     - high
     - NWell-free footer slices with 2 um fingers (y = 0.77 to 2.77), VGND
       strap on Metal3.
     - FOOT_SLP drc, abutment and lvs items of ``signoff run`` pass with
       20 fingers of 2 um. COL16 area and the column retention bench: not
       yet run.
   * - B2, O2
     - Rows that share a VSS rail have separate VDD rails, so facing tubs are
       on different DRC nets (NBL.c), and the column's rails are out of the
       block's grid.
     - high
     - The tiler joins every rail with Metal3 straps, and the block has its
       own macro grid.
     - Kit DRC on a four-high stack of the acceptance structure: NBL.c,
       NBL.d and NW.b1 without a VDD strap, clean with it
       (``doc/isolated_nmos.rst``, section 4). ``make tub-arrays``:
       CPFF_X1 over itself across VSS at all 52 offsets, VDD rails joined,
       is clean. Column DRC and the routed block: not yet run.
   * - B3
     - With the nBuLay 0.75 um above VSS, kit cells with N+ Activ 0.18 um
       above their VSS edge sit 0.93 um from it across a shared rail (NBL.e).
     - high
     - Tub raised to y = 0.82 to 3.93, iso Activ y = 2.06 to 2.69.
     - ``tests/test_template.py`` holds the numbers to NBL.e and nmosi.b.
       Kit DRC with sg13g2_fill_2 and sg13g2_dfrbpq_1 mirrored across VSS
       is clean (``doc/isolated_nmos.rst``, section 4).
   * - B4
     - At ss one bit leaks 122 to 144 pA in sleep plus up to 82 pA of tub
       diode, against about 110 pA.
     - medium
     - Target kept, per-part table and a study of the inner pass gates,
       footer width and tub area.
     - bench/standby.sp (``doc/standby.rst``): CPFF_X1 400 pA a bit at
       ss with D high and CLK low, 0.174 of the kit flip-flop. FOOT_SLP off
       leakage is 4.17 pA/um at ss (``foot_slp_leak`` row).
   * - B5
     - Kit-sized tables and 11-step searches need about 9,800 runs, over
       30 minutes on 2 cores.
     - medium
     - 5 by 5 delay and 3 by 3 constraint tables, 8-step searches in one
       ngspice process, stage minutes printed by CI.
     - ``make liberty``: both corners of the four timed cells in 10.5 min
       on two cores in the checkout (finished at 15:38 UTC on 2026-12-20)
       and 10.0 min with the extraction in CI at a5fa8fb, against 12.6 min
       in CI at 3e92d4a before the shorter searches. That is within the
       12 minutes of its issue and at the 10 minutes planned
       (``plan:budget:characterisation``). 5 by 5 delay
       tables with points added where they bend, 3 by 3 constraint tables.
       CI prints the minutes of each stage.
   * - O1
     - Kit cells tie their VSS rail to the substrate, so a kit incrementer on
       VGND shorts VGND to VSS.
     - high
     - Kit cells stay on VSS, gated logic comes from own slices.
     - Routed block and a check that no kit cell's VSS pin is on VGND: not
       yet run.
   * - O3, L1
     - A keeper margin taken at every instant reads 0 V on a correct write,
       and a DC start can settle at the keeper's metastable point.
     - high
     - Margin window from the SC_FF rise to the first CLK edge after its
       fall, signed by the bit, and a start from ``.ic``.
     - ``signoff run``, bench/retention.sp on the extracted pair:
       keeper_margin_ratio 0.953 (tt) and 0.967 (ss). Under the fault
       keeper_source_on_vgnd it is -1.01 at both corners.
   * - O4
     - One 0.63 um finger per pass gate loses the write, and the CPFF_X2
       driver slows the restore past 1 ns.
     - medium
     - Two fingers per pass gate, a two-stage CPFF_X2 driver, and
       bench/write.sp for every variant. CPFF_X2 has a single-stage driver
       of two fingers instead (C7, C9).
     - ``signoff run``, bench/write.sp on the extracted cells: the high
       node reaches 90% of VDD in 0.225 ns (tt) and 0.330 ns (ss) in
       CPFF_X1, with P1-2 (C1, C2), 0.274 and 0.412 ns in CPFF_X2, and
       0.577 and 0.933 ns from the GATE edge in CPLT_X1 (C8).
   * - O5
     - CKP re-arms through the hv MP1 in about 0.8 ns at ss, so a short CLK
       low phase loses the next write.
     - medium
     - min_pulse_width on CLK (low) and GATE (high), MP1 sized for 100 MHz.
     - ``make clk-low`` (``doc/clk_low_sweep.rst``): CKP re-arms in
       2.44 ns at ss and 1.50 ns at tt, about three times the plan's
       figure, and every write passes from a low phase of 1.9 ns (ss) and
       1.2 ns (tt). The Liberty carries the characteriser's own limit
       plus 25% (1.76 ns at tt, 3.01 ns at ss for CPFF_X1), and the
       min_pulse_width items of signoff's arcs check pass.
   * - L2
     - Without the wake wait only Q read before VGND settles shows the
       fault, and the plan never said when Q is read.
     - high
     - Wake condition stated, vgnd_restore_ratio row, readback 100 ps after
       the SC_FF fall.
     - ``signoff run``: vgnd_restore_ratio is -0.001 at both corners with
       the wait. Under the fault wait_removed it is 1.01 (tt) and 1.03 (ss)
       and both bits read back wrong.
   * - L3
     - In drowsy mode VGND sits at 0.08 to 0.19 VDD, below the first
       window of 0.2 to 0.6.
     - high
     - Window 0.05 to 0.4 VDD and a gap of at least 0.3 VDD to the sleep
       level.
     - ``signoff run``, bench/retention_tri.sp on the extracted cells:
       vgnd_drowsy_ratio 0.169 (tt) and 0.131 (ss), vgnd_mode_gap_ratio
       0.720 and 0.778. Under the fault sleep_drowsy_swapped the sleep
       level is under 0.001 VDD and the gap -0.18 and -0.14, both caught.
   * - L4
     - Under a layout fault only labelled nets can be probed, so probes on S
       and SB void the run.
     - medium
     - S and SB carry Metal1 labels in every keeper cell.
     - CPFF_X1 labels S and SB as Metal1 text. The faults check catches
       keeper_source_on_vgnd through retention_keeper_margin and
       retention_readback, on the patched and extracted layout.
   * - L5
     - Magic reads thin-oxide p+ near a narrow NWell and nBuLay band as a
       pnpMPA, and the tub's isolbox diode is in no netlist.
     - medium
     - Thin-oxide p+ 1.05 um from nBuLay unless the band is 2.28 um wide, lv
       PMOS over and beside the band in the acceptance structure, isolbox
       diode added in the standby bench.
     - ``signoff extract`` on the acceptance structure gives both PMOS as
       sg13_lv_pmos on a 2.38 um band, and a pnpMPA on a band of exactly
       2.28 um, so the band must be wider than 2.28 um
       (``doc/isolated_nmos.rst``, sections 6 to 8). Standby tub line: not
       yet run.

2 Second review
===============

A second reading of the plan raised the cases below. Each was tried with the
shortest ngspice run that could show it, on small schematics at ss
(1.08 V, 125 C) in ``tests/cases/review2_case1.sp`` to ``review2_case3.sp``.
The cells, column and block they concern are not built yet, so the rule goes
into the part's row here and into ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A Q output on VGND floats up slowly in sleep and sits at 0.08 to
       0.2 VDD in drowsy mode, and it drives always-on kit cells. At ss a
       kit inverter draws 0.84 nA with its input at 0.08 VDD, 16.6 nA at
       0.2 VDD and 6.2 uA at mid-rail, against 0.12 nA with a grounded
       input. The per-bit target is about 110 pA.
     - high
     - Every Q that feeds always-on logic passes an AON_NOR with SC_FF on B.
       The run also showed AON_NOR leaking 220 pA itself with the hv device
       at VDD, from the lv PMOS junctions held near 0 V. The lv PMOS now sits
       at VDD and the hv MP1 at the output, which brings AON_NOR to 15 pA.
     - ``aon_nor_isolation`` and ``aon_nor_leak`` rows on the extracted
       AON_NOR (the 15 pA is the VDD pin, and the row now counts the input
       current too, R3-2). The block's isolation: not yet run
       (``plan:review2:q_isolation``).
   * - S2
     - BUF sits on VGND, so in sleep CLK floats towards VDD and N1 and N2
       are on. With a stored 1 only N4 blocks the path from DB to SB. One
       off lv NMOS of 1.26 um leaks 176 to 188 pA at ss, against 47 pA for
       two in series, and the per-bit target is about 110 pA.
     - high
     - The standby bench holds CLK at the level BUF leaves in sleep, for
       both stored bits and both D, and N3, N4 or BUF are sized to that.
     - bench/standby.sp: not yet run (``plan:review2:clk_in_sleep``).
   * - S3
     - vgnd_active_ratio samples VGND at the clock edges, but the Q outputs
       discharge into VGND after the edge. With a 540 Ohm footer and
       0.4 pF, VGND peaks at 0.32 VDD 157 ps after the edge, is back under
       0.1 VDD 0.41 ns after it and reads 0 at the next edge, so the row
       passes a footer ten times too weak.
     - high
     - Project rows ``retention_vgnd_bounce`` (highest VGND from each CLK
       edge until Q settles) and ``retention_tri_vgnd_active`` and
       ``retention_tri_vgnd_restore`` at the same limits. The column
       variant loads all 16 Q outputs with 10 fF.
     - ``signoff run``: retention_vgnd_bounce 0.026 (tt) and 0.038 (ss),
       retention_tri_vgnd_active 0.009 and 0.017, retention_tri_vgnd_restore
       under 0.001. The column variant: not yet run
       (``plan:bench:column_retention``).

3 Acceptance study
==================

The isolated-NMOS acceptance study (``doc/isolated_nmos.rst``) passed its four
steps. It found A1 in the sign-off abutment check, and a fresh reading of the
study on template T2, with Magic and kit DRC runs of its own, found A2 to A5.
The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Two tub cells in rows that share a VDD rail fail NBL.b. The kit deck
       adds nBuLay 1.0 um inside a merged NWell wider than about 3 um, which
       leaves a 0.15 um gap to a 0.85 um side ring, and tubs at different x
       offsets leave gaps under 1.5 um.
     - high
     - Template T2 (ring of 1.0 um on the sides and the top, nBuLay up to
       y = 4.08 um), and the placement rule of the plan's section 5.1, by
       which tub slices are blocks that the tiler aligns.
     - ``make acceptance``: the ``self`` island (aligned across VDD, every
       offset across VSS) is clean, ``over_vdd_1`` fails on NBL.b
       (``doc/isolated_nmos.rst``, section 9). COL16 DRC: not yet run.

   * - A2
     - Thin-oxide p+ of a kit cell flipped across VDD from a tub, up to
       y = 3.60 um in sg13g2_tiehi and sg13g2_dfrbpq_1, lies on the 0.30 um
       of nBuLay past the tub's edge. The kit's DRC passes it, and Magic
       reads a pnpMPA, so sign-off LVS would fail where the plan allows any
       kit cell.
     - high
     - The rule in the README and ``doc/isolated_nmos.rst`` allows across
       VDD only cells whose thin p+ stays below y = 3.48 um. The plan's
       section 5.1 still allows any kit cell
       (``plan:template:tub_pplus_across_vdd``).
     - ``make accept-controls``: ``tiehi_row`` gives ``pnpmpa 1``. The
       inverter rows give none. A p+ check of TIE, BUF and TAP: not yet run.
   * - A3
     - Signoff needs no Liberty or arcs for a block (row = false), so a
       tub slice missing from the Liberty would pass.
     - high
     - A project check that every tub slice has its Liberty cell and arcs
       at each corner, with the Liberty.
     - Not yet run (``plan:check:tub_liberty``, a 'tool:' row).
   * - A4
     - The acceptance arrays are built from ISO_ACCEPT only, and signoff no
       longer pairs the tub slices, so a drawn tub slice would meet the kit
       cells in no check but the COL16 DRC, which holds only its own rows.
     - medium
     - Each tub slice goes through the same arrays when it is drawn.
     - ``make tub-arrays``: CPFF_X1 against sg13g2_fill_2, sg13g2_inv_1 and
       sg13g2_dfrbpq_1 at every offset and against itself gives no marker,
       and Magic finds no pnp under rows of sg13g2_inv_1. The same holds
       for CPFF_X2 and CPLT_X1.
   * - A5
     - Signoff's routed check compares the block's own instances with their
       drawing, so a stale tub slice inside COL16 would go unseen.
     - medium
     - The tiler builds COL16 from the slices that the same ``make`` run
       draws.
     - Not yet run (COL16 is not tiled).

4 Revision of the tub abutment
==============================

The plan's section on the tub was revised from kit DRC runs on abutment
arrays, and a fresh reading of the revision found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The block would place CPFF_X2, CPLT_X1, FOOT_TRI and DECAP in its
       control logic, where OpenROAD knows no placement rule, and FOOT_TRI
       under a tub across VDD breaks NBL.e.
     - high
     - Tub slices are never placed by OpenROAD. Signoff judges them as
       blocks (row = false), COL16 is their array, and the rule names the
       footers and DECAP.
     - ``signoff/cestor.toml`` lists the three tub slices with row = false.
       The ``footer_over_vdd`` island fails on NBL.e in ``make acceptance``.
       Routed-block DRC: not yet run.
   * - R2-2
     - The acceptance demanded no marker on every abutment array, which
       would have called the common p-well fallback.
     - high
     - Only the allowed pairs must be clean, and the forbidden pairs are
       controls that must fail.
     - ``make acceptance``: the ``arrays`` layout has no marker, and the
       ``controls`` layout is judged island by island by ``cestor.markers``
       (``doc/isolated_nmos.rst``, section 9). ``over_vdd_6`` gives no
       marker and is listed in ``signoff/pending``.
   * - R2-3
     - A pending row on signoff's abutment item would hide any new
       abutment fault of the slices without a tub.
     - high
     - No pending row on abutment for a drawn cell. The tub slices leave
       the pairing as blocks and keep every other check.
     - ``signoff run``: the abutment items of AON_NOR and FOOT_SLP pass,
       and the only abutment rows left in ``signoff/pending`` are those of
       slices not drawn yet.
   * - R2-4
     - Two tubs across a VSS rail are clean only when the VDD rails of both
       rows are one net (NBL.c 3.2 um between nets).
     - medium
     - The tiler and the block join every VDD rail.
     - ``make acceptance``: the ``self`` island with strapped VDD rails is
       clean, and the unstrapped ``stack4`` island fails on NBL.c. COL16
       DRC: not yet run.
   * - R2-5
     - The tub diode of T2 (6.30 by 3.26 um) is about 90 pA at ss, so a bit
       leaks 212 to 235 pA in sleep against about 110 pA.
     - medium
     - Figures updated, and the standby study works on the footer share,
       the tub area and the inner pass gates. A row still missed after three
       recorded attempts stays pending, marked out of reach.
     - bench/standby.sp per-part table (``doc/standby.rst``): the tub
       diode is 99.7 pA at ss. The attempts: not yet run
       (``plan:study:standby_attempts``).

5 CPFF_X1
=========

Drawing and extracting CPFF_X1 raised the cases below. The figures are from
``signoff run`` and ``signoff sim`` on the extracted cell unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the plan's first sizing and a first floorplan whose keeper sat
       at the far end, S and SB carried 7.9 and 7.1 fF of Metal2 lane
       wiring. The pulse of 93 ps (tt, on the schematic) left the writes
       to the hv keeper, and the extracted write of 1 failed at ss.
     - high
     - Keeper and Q driver next to the tub, S on Metal1 and SB on Metal1
       and poly (3.0 and 4.5 fF). I1 and I2 with 0.26 um gates, which
       with the widths of C13 hold the pass gates open 223 ps (tt) and
       350 ps (ss) from a kit buffer's 97 ps edge, CLK at VDD/2 to CKP at
       VDD/2. P1-2 added, as the plan asks when the restore misses 1 ns.
     - write_errors and write_restore_cpff_x1 rows: 0 errors, 0.225 ns (tt)
       and 0.330 ns (ss).
   * - C2
     - P1-2 at 0.3 um with the 0.74 um MNQ gave a clock-to-Q of 1.03 (tt)
       and 1.07 (ss) times that of sg13g2_dfrbpq_1 at 100 MHz. Wider P1-2
       fight the pull-down of the low keeper node, and P1-2 alone would
       have to be 0.5 um wide.
     - medium
     - P1-2 at 0.4 um and MNQ at 0.94 um. One of P1-2 is off in sleep and
       leaks; by the device survey's per-um figures about 17 pA (tt) and
       156 pA (ss) a bit.
     - write_clk_q_cpff_x1 row: 0.957 (tt) and 0.958 (ss). Leakage:
       bench/standby.sp gives P1-2 23.3 pA (tt) and 146 pA (ss) a bit,
       with D high and CLK low.
   * - C3
     - CKP re-arms through MP1 slowly, as O5 found. With a CLK low phase of
       1.9 ns CKP was at 0.82 V of 1.08 V at the next edge at ss, and the
       write of 1 failed.
     - medium
     - bench/write.sp uses the accumulator's 100 MHz clock, after whose
       4.9 ns low phase CKP is at 1.09 V. The min_pulse_width comes from
       the sweep.
     - ``make clk-low``: write limit 1.9 ns (ss) and 1.2 ns (tt). The
       Liberty carries 3.01 and 1.76 ns for CPFF_X1, and the 5 ns low
       phase of the 100 MHz clock is 1.66 times the ss value.
   * - C4
     - Five footer time constants with C from the extracted netlists fall
       10 to 12 times short of the simulated wake discharge, because the
       wiring is a small part of the charge on VGND.
     - medium
     - No change to the design. The hand model has to count the device and
       node charge on VGND.
     - ``tests/test_vgnd_discharge.py``, listed miss
       ``plan:check:vgnd_discharge_hand``.
   * - C5
     - The footer's gate couples into VGND. At ss VGND is at 1.11 V when SC
       crosses VDD/2 at wake, above its sleep level of 0.98 V.
     - low
     - None. The wake peak is discharged within 0.3 ns, well inside
       t_wait.
     - retention_vgnd_restore and retention_readback rows.
   * - C6
     - The tub with its side clearances takes 10.2 um and P1-2 with the keeper
       6 um, so the cell is 52 sites wide, 94.35 um2 against the goal of
       73.5 um2.
     - low
     - None yet, the goal stays open.
     - ``cestor:goals:CPFF_X1.area_um2`` in ``signoff/pending``.

6 CPFF_X2 and CPLT_X1
=====================

Drawing CPFF_X2 and CPLT_X1 raised the cases below, and a fresh review of
the change to CPFF_X2's driver added C9 to C11. The figures are from
``signoff sim`` on the extracted cells unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C7
     - The plan's two-stage Q driver of CPFF_X2, whose first stage equals
       CPFF_X1's, gives Q the wrong sense on SB. With the first stage on S
       the rise of Q follows the rise of S, the slow side of a write (S at
       VDD/2 142 ps after the edge, SB 86 ps, tt), and the clock-to-Q was
       1.106 (tt) and 1.111 (ss) times that of sg13g2_dfrbpq_1, 1.066 (ss)
       at best with a 2.4/0.8 um second stage and 1.03 with 0.6 um P1-2.
     - high
     - One inverter on SB with two fingers (2.24/1.88 um). SB carries twice
       CPFF_X1's load, which the restoring P1-2 now absorb.
     - write_clk_q_cpff_x2 and write_restore_cpff_x2 rows: 0.912 (tt) and
       0.909 (ss), 0.274 and 0.412 ns.
   * - C8
     - In the latch CKP must rise after GATE rises, through the hv MP1.
       With one 0.64 um finger the high keeper node reached 90% of VDD
       2.07 ns after the GATE edge at ss, 1.37 ns with two fingers and
       1.00 ns with four.
     - high
     - MP1 of the latch with five fingers (3.2 um) on one hv Activ, SC_FF's
       contact beside it. It is off in sleep, in series with MPA.
     - write_restore_cplt_x1 row: 0.577 ns (tt) and 0.933 ns (ss). Its
       sleep leakage: bench/standby.sp gives I3 with MP1 and the SC_FF gate
       39.8 pA at tt against 27.5 pA in CPFF_X1.
   * - C9
     - With SB's load doubled, CPFF_X2 loses writes with a slow CLK edge
       and a light load. With mismatch at tt, a 200 ps CLK slew and no
       load on Q, 7 of 20 samples failed, against none for CPFF_X1 and a
       two-stage driver. Without mismatch CPFF_X2 fails from 225 ps (tt)
       and 325 ps (ss), CPFF_X1 about 50 to 100 ps later.
     - high
     - A project row with a 150 ps CLK slew, 2 fF on Q and 20 mismatch
       samples. The Liberty limits the CLK transition of each register.
     - Row ``write_errors_slow_clock``: 0 errors in 20 samples at tt.
       CLK and GATE have a max_transition of 150 ps in both Liberty files,
       and every register wrote at 150 ps and 1 fF, the tables' lightest
       load, without mismatch. With mismatch the row holds at 2 fF only.
   * - C10
     - Q's faster rise couples back onto SB. At ss with a 300 ps CLK slew
       and no load the restore takes 2.28 ns and Q glitches from 1.0 to
       0.21 V before it settles. With the bench's 97 ps slew SB never
       comes back past VDD/2 for loads of 0 to 200 fF.
     - medium
     - The CLK transition limit of C9.
     - Review runs only (no row beyond that of C9).
   * - C11
     - Against sg13g2_dfrbpq_2 at 60 to 200 fF the single-stage driver is
       1.22 to 1.40 times slower (ss), the two-stage 1.04 to 1.15. A
       stronger drive is the point of an X2 cell.
     - low
     - None in this release. The Liberty gives the real tables, and a
       larger load point in the write bench is a candidate.
     - Review runs only.
   * - C12
     - GATE of the latch needs a Metal2 pin where the template reserves
       track 5 for CLK.
     - low
     - The template lets CLK or GATE take track 5, and no other net.
     - ``tests/test_template.py``.
   * - C13
     - With a kit buffer's CLK edge and VGND on the footer share, the
       window closed before the keeper turned.
     - high
     - I1 and I2 at 0.3/0.34 um; high pulses plus 25%.
     - ``write_column_*`` rows, ``make write-ff``.

7 FOOT_TRI
==========

Drawing FOOT_TRI and its benches raised the cases below. The figures are
from ``signoff run`` on the extracted cells unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - An operating point found in sleep from scratch puts the keepers of
       the CPFF_X1 load at their metastable point. A DC sweep of the modes
       in 0.05 V steps lost the keepers once and still gave a drowsy level
       (0.333 VDD) inside the window.
     - medium
     - bench/foot_tri.sp sweeps from active through sleep to drowsy in
       0.01 V steps and prints an ngspice error when a keeper flips, which
       voids the run.
     - foot_tri rows: sleep 0.876 (tt) and 0.906 (ss), drowsy 0.158 and
       0.112. A transient on the extracted cells settles to the same
       drowsy level within 0.5%.
   * - T2
     - The plan's footers have no NWell. Without NWell along its top edge
       FOOT_TRI failed NW.b in signoff's abutment check, its inner NWell
       edge 0.38 um from a kit cell's NWell reaching from the row above.
     - high
     - An NWell strip along the whole top edge (y = 3.39 to 4.17 um),
       where the kit's cells reach from the row above. The fingers keep
       NW.d1 from it.
     - signoff abutment item of FOOT_TRI: no violation. ``make
       footer-arrays``: no marker at any offset (T5).
   * - T3
     - MS1 of one finger took 7.95 ns to bring VGND under 0.1 VDD after
       SLEEP falls (ss, schematic), near the 20 ns wait. Four fingers leak
       about 40 pA in sleep at ss.
     - medium
     - MS1 of four fingers (2.56 um), 2.55 ns at ss.
     - foot_tri_vgnd_restore row, under 0.001 VDD. The leakage:
       ``leak_sleep_pa_um`` of bench/foot_tri.sp, 5.21 pA/um at ss.
   * - T4
     - The two patterns of bench/retention_tri.sp are mirror images, so
       both segments give the same levels and the bench's least picks are
       not exercised by the cells.
     - low
     - ``tests/test_retention_tri_bench.py`` replaces the footer by a
       source at chosen levels, in both orders and just past each limit.
     - That test.
   * - T5
     - FOOT_SLP had no NWell. Two FOOT_SLP rows offset by 37 sites across a
       shared VDD rail, with kit fillers beside them, left the fillers'
       NWell ends 0.48 um apart (NW.b). Signoff's abutment item passed it,
       because it stacks a cell only on itself, aligned.
     - high
     - FOOT_SLP has the NWell strip of FOOT_TRI (y = 3.39 to 4.17 um) and
       an n+ tap under its VDD rail that holds the strip at VDD. The
       fingers keep NW.d1 from it.
     - ``make footer-arrays``: both footers against each other, themselves,
       sg13g2_fill_*, sg13g2_inv_1 and sg13g2_dfrbpq_1 at every site offset
       across both rails and beside, in both orientations, give no marker.
       The control island, FOOT_SLP under the fault patch
       ``foot_slp_no_strip``, fails on NW.b at -37 and +37 sites. The
       shortfall of signoff stands as ``plan:check:footer_abutment``, a
       'tool:' row.

8 Liberty
=========

Characterising the timed cells and reading the Liberty back through signoff
raised the cases below. The figures are from ``make liberty`` and
``signoff run`` on the extracted cells unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - D of every register loads its driver with about 16 fF (18 fF in
       CPLT_X1), against 1.4 fF for sg13g2_dfrbpq_1. The Metal2 pin of D
       runs beside DB (4.0 fF) and CKP (2.4 fF) over most of the cell, and
       DB swings against D, so its coupling counts twice. CLK has 14 fF
       against 2.8 fF.
     - medium
     - None in this release. The Liberty gives the real figures, so the
       block's timing sees them. A shorter D pin or a wider gap to DB is a
       candidate for the register revision.
     - The capacitance items of signoff's arcs check. A ramp on D with
       50 and 500 ps slews gave the same 16.3 fF, so it is no artefact of
       the edge.
   * - V2
     - AON_NOR's output rises through the hv PMOS on B in series with the
       lv PMOS on A, which carries about 10 uA at Y = VDD/2. Y rises in
       1.4 ns at 23.4 fF (tt), eight to ten times slower than
       sg13g2_nor2_1.
     - low
     - None. The cell isolates Q in sleep and is not on a fast path. The
       Liberty gives the real tables.
     - The delay items of signoff's arcs check.
   * - V3
     - A slow SC_FF edge at ss meets a cliff in CPFF_X1's setup: with a
       1.26 ns slew the bit was kept at 124 ps and lost at 118 ps. A search
       with ngspice's default truncation error passed 118 ps, and signoff
       still lost the bit at 124.1 ps from its own start.
     - high
     - Each constraint and pulse width is found with the loose error and
       then confirmed with signoff's options, stepping up until it passes,
       and 5 ps are added (``cestor/characterise/measure.py``).
     - The setup items of signoff's arcs check, and
       ``tests/test_characterise.py``.
   * - V4
     - CKP re-arms through the hv MP1 after SC_FF falls as after CLK
       falls, so the setup of a falling SC_FF is 1.4 to 1.6 ns (tt) and
       2.3 to 2.9 ns (ss). signoff's logic check gives each vector 2 ns once
       a Liberty exists, and CPFF_X1 and CPFF_X2 lost writes at ss.
     - medium
     - ``step_ns = 5`` for the two flip-flops, the low phase of the
       100 MHz accumulator clock, so the logic check follows the Liberty's
       own setup.
     - The logic items of CPFF_X1 and CPFF_X2 at ss.
   * - V5
     - The CLK energy of CPFF_X1 at ss was a third of a hand estimate.
       CKP takes 3.4 ns at ss to recharge through MP1 after CLK falls, and
       the characteriser closed its window after 2 ns and took the current
       at the end of the run, still high, as the leakage.
     - medium
     - Each edge of an input is given 8 ns, and the standing current is
       taken at the end of each window.
     - ``tests/test_second_source.py``: CLK energy and leakage against a
       hand estimate at both corners.
   * - V6
     - An operating point of a register from scratch settles on the
       keeper's metastable point (6.2 uA at tt), so leakage read from it is
       four orders too high.
     - medium
     - The keeper nodes are pulled to their state through 10 kOhm during
       the operating point, and the power of the pulls is counted.
     - The leakage items of signoff's arcs check, and the second source
       of V5.

9 Revision 3 and the standby bench
==================================

The third revision of the plan's review raised R3-1 to R3-5, and building
the standby bench raised P1 to P4. The figures are from ``signoff run`` on
the extracted cells (16:02 UTC on 2026-12-20) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - With CLK high in sleep N1 and N2 are on, and an off N3 or N4 carries
       the full supply into the low keeper node, a penalty larger than the
       whole 110 pA row at ss.
     - medium
     - The levels are chosen from all four pairs of D and CLK at both
       corners. D high and CLK low is the least for every register, so BUF
       needs an always-on hv clamp from CLK to VSS that SC_FF turns on.
     - bench/standby.sp prints every pair (``doc/standby.rst``, section
       2); CLK high costs CPFF_X1 5.1% of the kit flip-flop at ss. The
       retention benches hold D high and CLK low through sleep and pass.
       BUF holding CLK low with VGND floating: not yet run.
   * - R3-2
     - The per-bit figure left out the AON_NOR that isolates each Q, which
       draws gate current into A and B with B high and A near VDD, and
       ``aon_nor_leak`` read the VDD pin alone.
     - medium
     - AON_NOR is its own line per bit with its input currents, and
       ``aon_nor_leak`` counts the current into every input above VSS. Its
       MNA and MNB join the thick-oxide attempt of the register revision.
     - bench/standby.sp ``aon_nor_pa`` (A from 0.8 to 1.0 VDD): 38.8 pA
       at tt and 17.2 pA at ss. ``aon_nor_leak`` (A from 0 to VDD, a kit
       inverter on Y): 39.6 pA at tt, over its 21 pA stretch row, and
       18.8 pA at ss. Thick-oxide MNA and MNB: not yet run.
   * - R3-3
     - OpenROAD cannot connect a row cell's Metal2 VGND pin, so footers
       and BUF placed as row cells could never pass the routed item.
     - medium
     - Every slice with VGND, and every slice that only the column needs,
       is a column slice (row = false) judged in COL16 and the arrays.
     - COL16 drc and lvs, the routed block: not yet run.
   * - R3-4
     - The COL16 area goal cannot be met at a row width of 24.96 um, even
       with fewer footer rows.
     - medium
     - The arithmetic is stated and the goal kept as a recorded miss.
     - COL16.area_um2: not yet run (COL16 not tiled).
   * - R3-5
     - The CI budget had no share for the acceptance stage, which took 9.2
       to 18.5 minutes with its kit DRC runs one after another.
     - high
     - The acceptance stage runs its kit DRC jobs two at a time and has
       its own 10-minute share, and signoff's share is 15 minutes.
     - The stage took 13.6 min in CI at a5fa8fb with one kit DRC run after
       another, and 7.4 min with two lanes on two cores in the checkout.
       CI prints the minutes of each stage.
   * - P1
     - ngspice puts gmin across each junction of the isolbox diodes, so
       the tub diode read 12.0 pA at tt, nearly all of it gmin.
     - medium
     - bench/standby.sp sets gmin to 1e-15. No MOSFET current moved.
     - The tub part of the standby run: 0.013 pA at tt, 99.7 pA at ss.
   * - P2
     - ``foot_tri_vgnd_active`` was judged at a DC point where only
       leakage flows (5e-7 of VDD), so it could not fail. The transient row
       ``retention_tri_vgnd_active`` samples VGND at the CLK edges only,
       before Q discharges into VGND.
     - medium
     - ``foot_tri_vgnd_active`` is removed. ``retention_tri_vgnd_bounce``
       takes the highest VGND from each CLK edge until Q settles, every Q
       falling into 10 fF, as ``retention_vgnd_bounce`` does for FOOT_SLP.
     - ``retention_tri_vgnd_bounce``: 0.026 at tt and 0.038 at ss, against
       0.009 and 0.017 at the edges.
   * - P3
     - An operating point in sleep from scratch puts the keepers at their
       metastable point (1.6 uA for a CPFF_X1 bit at tt).
     - medium
     - Each standby point is a DC sweep from pulled keepers to free ones,
       and the run fails when a keeper or a kit Q ends away from its state.
     - bench/standby.sp, both corners.
   * - P4
     - Aligned tub rows that share a VDD rail merge their nBuLay, so the
       column's tub diode is smaller than sixteen separate ones.
     - low
     - The per-cell figure is kept as the upper bound.
     - The column's own standby figure: not yet run (COL16 not tiled).
