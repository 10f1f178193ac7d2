=============================
CLK low-time sweep of CPFF_X1
=============================

1 Re-arm of CKP
===============

The inner pass gates N3 and N4 of CPFF_X1 are driven by CKP, the output of
the always-on NOR I3. While CLK is high, CLKD holds CKP low through MNA. When
CLK falls, CLKD follows through I1 and I2, MNA turns off, and CKP is charged
through the lv MPA and the hv MP1 in series. MP1 (0.64/0.4 um, gate on SC_FF)
is the weak device of the pair. A rising edge that comes before CKP is back
near VDD opens N1 and N2 while N3 and N4 conduct only weakly, and the keeper
keeps its old bit. CLK therefore has a minimum low time, which the Liberty
gives as min_pulse_width (low).

2 Testbench
===========

``bench/clk_low_sweep.sp`` runs the extracted CPFF_X1 at the ss and tt
corners of the specification. Each corner is one ngspice process on one
thread, which steps the low time with alterparam and reset. The stimulus
follows the write testbench, with a CLK and D slew of 97 ps (20 to 80%, so
ramps of 162 ps), Q into 23.4 fF, VGND at VSS and SC_FF low. D takes the
next bit 1 ns after the edge before its write. Times are taken between 50%
crossings of CLK, and every high phase is 5 ns.

Each run has the four rising edges listed below.

+------+-------------------------+--------+--------------------------------+
| Edge | Low phase before it     | Writes | Use                            |
+======+=========================+========+================================+
| a    | from the start          | 1      | sets the old bit for b         |
+------+-------------------------+--------+--------------------------------+
| b    | low time under test     | 0      | judged                         |
+------+-------------------------+--------+--------------------------------+
| c    | 10 ns                   | 0      | sets the old bit for d         |
+------+-------------------------+--------+--------------------------------+
| d    | low time under test     | 1      | judged                         |
+------+-------------------------+--------+--------------------------------+

A write passes when, 100 ps before the next falling edge of CLK, S and SB
are in the order of the new bit and Q is on its side of VDD/2. The old bit
is checked 300 ps before edges b and d, and it was right in every run at
both corners. CKP is read at the 50% crossing of the judged edge. The
re-arm time runs from the 50% crossing of the falling CLK after edge b to
CKP at 90% of VDD. The low time starts at 0.3 ns and rises in 0.1 ns steps
to 3 ns, and beyond 3 ns until three points in a row pass, up to 5 ns.

3 Results
=========

The results below come from ``make clk-low`` on the tree of the commit that
narrowed I1 and I2, run on 2026-12-21, with the logs in
``build/study/clk_low``. CKP is given at the edge of the write of 1, and at
the edge of the write of 0 it differs by at most 4 mV. The write and clock-to-Q columns give the write of 0, then the
write of 1. Every failed write left the keeper at the full old bit, so no
point is near the keeper's metastable state.

+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| Low (ns) | CKP ss (V) | Writes ss   | Clock-to-Q ss (ps) | CKP tt (V) | Writes tt   | Clock-to-Q tt (ps) |
+==========+============+=============+====================+============+=============+====================+
| 0.3      | 0.010      | fail / fail | - / -              | 0.107      | fail / fail | - / -              |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 0.4      | 0.063      | fail / fail | - / -              | 0.206      | fail / fail | - / -              |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 0.5      | 0.117      | fail / fail | - / -              | 0.305      | fail / fail | - / -              |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 0.6      | 0.170      | fail / fail | - / -              | 0.403      | fail / fail | - / -              |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 0.7      | 0.224      | fail / fail | - / -              | 0.499      | fail / fail | - / -              |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 0.8      | 0.277      | fail / fail | - / -              | 0.588      | fail / fail | - / -              |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 0.9      | 0.331      | fail / fail | - / -              | 0.670      | fail / fail | - / -              |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.0      | 0.384      | fail / fail | - / -              | 0.749      | fail / fail | - / -              |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.1      | 0.437      | fail / fail | - / -              | 0.831      | pass / fail | 297 / -            |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.2      | 0.488      | fail / fail | - / -              | 0.910      | pass / pass | 263 / 319          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.3      | 0.537      | fail / fail | - / -              | 0.982      | pass / pass | 247 / 248          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.4      | 0.583      | fail / fail | - / -              | 1.043      | pass / pass | 237 / 230          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.5      | 0.627      | fail / fail | - / -              | 1.093      | pass / pass | 231 / 223          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.6      | 0.670      | fail / fail | - / -              | 1.131      | pass / pass | 228 / 219          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.7      | 0.715      | fail / fail | - / -              | 1.158      | pass / pass | 226 / 216          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.8      | 0.759      | pass / fail | 514 / -            | 1.178      | pass / pass | 225 / 215          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 1.9      | 0.802      | pass / pass | 441 / 2681         | 1.191      | pass / pass | 224 / 214          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.0      | 0.844      | pass / pass | 413 / 531          | 1.200      | pass / pass | 223 / 214          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.1      | 0.882      | pass / pass | 394 / 414          | 1.205      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.2      | 0.918      | pass / pass | 380 / 375          | 1.209      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.3      | 0.950      | pass / pass | 370 / 357          | 1.212      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.4      | 0.977      | pass / pass | 362 / 346          | 1.214      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.5      | 1.001      | pass / pass | 357 / 339          | 1.215      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.6      | 1.021      | pass / pass | 353 / 334          | 1.215      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.7      | 1.037      | pass / pass | 350 / 331          | 1.216      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.8      | 1.050      | pass / pass | 348 / 328          | 1.216      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 2.9      | 1.061      | pass / pass | 346 / 327          | 1.216      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+
| 3.0      | 1.069      | pass / pass | 345 / 325          | 1.216      | pass / pass | 223 / 213          |
+----------+------------+-------------+--------------------+------------+-------------+--------------------+

The write of 0 passes one step before the write of 1 at both corners.
Just past the limit the write of 1 is slow, with a clock-to-Q of 2681 ps
at ss and 319 ps at tt. It comes within 10% of the write testbench 0.5 ns
(ss) and 0.2 ns (tt) later.

4 Pulse-width limit
===================

The write limit is the shortest low time from which every write passes.
The sweep proposes a min_pulse_width (low) on CLK of the write limit plus
25%, rounded up to 0.1 ns. The margin covers the 0.1 ns step of the sweep
and the slow writes just past the limit. The Liberty takes the same 25%
over the characteriser's own limit, at which Q switches within 10% of its
settled delay, and so carries 1.76 ns (tt) and 3.01 ns (ss) for CPFF_X1
(Characterisation of CPFF_X1 and CPFF_X2 against the kit, section 6). At
the proposed value the clock-to-Q is within 6% (ss) and 4% (tt) of that of
the write testbench at 100 MHz. The limits of each corner are listed below.

+--------+-------------+------------------+-----------------+-----------------+-----------------+
| Corner | Write limit | Re-arm to 90% of | Proposed        | Clock-to-Q at   | Write testbench |
|        | (ns)        | VDD (ns)         | min_pulse_width | the proposed    | clock-to-Q      |
|        |             |                  | low (ns)        | value (ps)      | (ps)            |
+========+=============+==================+=================+=================+=================+
| ss     | 1.9         | 2.44             | 2.4             | 362 / 346       | 342 / 322       |
+--------+-------------+------------------+-----------------+-----------------+-----------------+
| tt     | 1.2         | 1.50             | 1.5             | 231 / 223       | 223 / 213       |
+--------+-------------+------------------+-----------------+-----------------+-----------------+

The writes pass from a CKP of 0.74 VDD (ss) and 0.76 VDD (tt), before CKP
reaches 90% of VDD. The sweep uses one clock slew, an ideal VGND and no
mismatch.

5 Hand estimate
===============

After CLKD falls, MP1 in saturation charges the capacitance on CKP, whose
parts are listed below.

+------------------------------------------------------------+-----------+
| Part                                                       | C (fF)    |
+============================================================+===========+
| gates of N3 and N4, 2 x 1.26/0.13 um at 15.4 fF/um2        | 5.1       |
| (2.24 nm lv oxide)                                         |           |
+------------------------------------------------------------+-----------+
| CKP wiring in the extracted netlist                        | 6.7       |
+------------------------------------------------------------+-----------+
| junctions and gate overlaps of MP1, MNA and MNB            | 1.7       |
+------------------------------------------------------------+-----------+
| total                                                      | 13.5      |
+------------------------------------------------------------+-----------+

The device table of the plan (section 2) gives an hv PMOS at full drive
7.7 uA (ss) and 13.9 uA (tt) per um of width at 0.45 um length. Scaled to
the 0.64/0.4 um of MP1, this is 5.5 uA at ss and 10.0 uA at tt. MPA
(1.12 um lv PMOS) is about 25 times stronger and drops little. The charge
to 90% of VDD takes C times 0.9 VDD over I, after the delay of I1 and I2.
That delay is taken as two thirds of the write window of 350 ps (ss) and
223 ps (tt) with a 97 ps edge (CPFF_X1, section 4), so 0.23 and 0.15 ns.
The estimate is compared with the simulated re-arm time below.

+--------+--------+-------------+-----------+----------------+------------------+
| Corner | I (uA) | 0.9 VDD (V) | Hand (ns) | Simulated (ns) | Simulated / hand |
+========+========+=============+===========+================+==================+
| ss     | 5.5    | 0.97        | 2.61      | 2.44           | 0.93             |
+--------+--------+-------------+-----------+----------------+------------------+
| tt     | 10.0   | 1.08        | 1.61      | 1.50           | 0.93             |
+--------+--------+-------------+-----------+----------------+------------------+

The re-arm time is therefore set by MP1 charging about 13.5 fF, and it
scales with the inverse of the width of MP1. The figure of about 0.8 ns at
ss in the plan (section 3.1) and in finding O5 of the design review is about
three times too short.

6 Accumulator clock
===================

The 100 MHz accumulator clock has a low phase of 5 ns at 50% duty. This is
1.66 times the Liberty's 3.01 ns at ss and leaves 2.0 ns of margin, so the
clock is met for any duty cycle down to 30% low. MP1 needs no resizing for
the accumulator clock.
