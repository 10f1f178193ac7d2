===================
CPFF_X2 and CPLT_X1
===================

1 Function
==========

CPFF_X2 is CPFF_X1 with a Q driver of twice the strength. CPLT_X1 is the
latch of the same family. It is open while GATE is high and keeps its bit
in the hv keeper on VDD and VSS while VGND floats in sleep, as the flip-flop
does. Both are tub slices, blocks (LEF CLASS BLOCK) that the tiler places
under the rule of the README's section 5.

In the latch N1 and N2 are driven by GATE, and N3 and N4 by CKP, the output
of the always-on NOR I3 of GATE_B and SC_FF. GATE_B is GATE inverted by I1
on VGND. With SC_FF high, CKP is held low and the latch keeps its bit
whatever GATE does. Q is valid only while VGND is low in both cells.

The pins of CPFF_X2 are those of CPFF_X1 (``doc/cpff_x1.rst``). The pins of
CPLT_X1 are listed below.

+-------+-----------+---------------------------------------------+
| Pin   | Direction | Function                                    |
+=======+===========+=============================================+
| D     | input     | data, pass-transistor input, Metal2         |
+-------+-----------+---------------------------------------------+
| GATE  | input     | open while high, Metal2 on track 5          |
+-------+-----------+---------------------------------------------+
| SC_FF | input     | 1 holds the bit, Metal2 on track 7          |
+-------+-----------+---------------------------------------------+
| Q     | output    | stored bit, Metal1, valid with VGND low     |
+-------+-----------+---------------------------------------------+
| VBN   | bias      | body of N1 to N4, Metal2 on track 3         |
+-------+-----------+---------------------------------------------+
| VGND  | supply    | virtual ground, Metal2 on track 1           |
+-------+-----------+---------------------------------------------+
| VDD   | supply    | Metal1 rail                                 |
+-------+-----------+---------------------------------------------+
| VSS   | supply    | Metal1 rail                                 |
+-------+-----------+---------------------------------------------+

GATE takes the track of CLK, which the template reserves for the clock of
a register. S and SB carry Metal1 text labels that are not pins.

As in CPFF_X1, D of every variant is a pass-transistor input that carries
the keeper's current during a write, so every D pin needs its own kit output.
One sg13g2_buf_1 shared by the D of four CPFF_X1 loses writes with a
150 ps CLK edge (CPFF_X1, section 1).

2 Devices
=========

Every device not listed below is that of CPFF_X1. The latch has no I2.

+-----------+-------------------+-----------------+-------------------------+
| Cell      | Part              | Devices         | W / L (um), fingers     |
+===========+===================+=================+=========================+
| CPFF_X2   | Q driver on SB    | MNQ, MPQ        | 1.88, 2.24 / 0.13, 2    |
+-----------+-------------------+-----------------+-------------------------+
| CPLT_X1   | I1 on GATE        | MNI1, MPI1      | 0.5, 0.75 / 0.26, 1     |
+-----------+-------------------+-----------------+-------------------------+
| CPLT_X1   | I3 pull-up on     | MP1             | 3.2 / 0.4, 5            |
|           | SC_FF             |                 |                         |
+-----------+-------------------+-----------------+-------------------------+

The plan's CPFF_X2 has a two-stage driver whose first stage equals that of
CPFF_X1. A second inverter on SB would give Q the wrong sense, and a first
stage on S makes the rise of Q follow the rise of S, the slow side of every
write. That driver missed the clock-to-Q of sg13g2_dfrbpq_1 by 6 to 11%
(``doc/design_review.rst``, section 6, C7), so the driver of CPFF_X2 is a
single inverter on SB with two fingers.

In the flip-flop CKP re-arms while CLK is low, long before the next edge.
In the latch CKP must rise after GATE rises, through the hv MP1, and with
one 0.64 um finger the high keeper node took 2.07 ns at ss to reach 90% of
VDD. MP1 of the latch therefore has five fingers (C8).

3 Layout
========

The three registers are drawn by one source, ``cestor/register.py``, from
their schematics. ``layout/CPFF_X2.py`` and ``layout/CPLT_X1.py`` name the
member, its width and its clock pin. The floorplan is that of CPFF_X1. The
Q driver of CPFF_X2 is one Activ of two fingers, and the latch has a single
I1 in place of I1 and I2. The five MP1 fingers of the latch share one hv
Activ with CKP on every other column, N5 runs over the top to MPA, and the
SC_FF contact sits left of the Activ.

The widths of the cells are listed below.

+---------+-------+-----------------+----------------------------+
| Cell    | Sites | Boundary (um)   | Area as signoff measures a |
|         |       |                 | block (um2)                |
+=========+=======+=================+============================+
| CPFF_X1 | 52    | 24.96 x 3.78    | 111.68                     |
+---------+-------+-----------------+----------------------------+
| CPFF_X2 | 53    | 25.44 x 3.78    | 113.79                     |
+---------+-------+-----------------+----------------------------+
| CPLT_X1 | 58    | 27.84 x 3.78    | 124.32                     |
+---------+-------+-----------------+----------------------------+

``make tub-arrays`` places each cell against sg13g2_fill_2, sg13g2_inv_1 and
sg13g2_dfrbpq_1 at every offset and against itself across both rails. The
kit DRC gives no marker for either cell, and Magic gives back every PMOS of
the slice under rows of sg13g2_inv_1 as sg13_lv_pmos, with no pnp.

4 Results
=========

The figures below are from ``signoff run signoff/cestor.toml`` (01:12 UTC on
2026-12-21) on the extracted cells. bench/write.sp drives CLK and D with
straight 97 ps ramps from ideal sources at the 100 MHz clock of the
accumulator, ties VGND to VSS and puts 23.4 fF on Q. The latch takes the same
clock as GATE, and its D changes while GATE is low.

+-----------------------------+--------+--------+----------+
| Figure                      | tt     | ss     | Limit    |
+=============================+========+========+==========+
| write_errors (all variants) | 0      | 0      | 0        |
+-----------------------------+--------+--------+----------+
| restore_ns_cpff_x2          | 0.274  | 0.412  | 1.0 max  |
+-----------------------------+--------+--------+----------+
| clk_q_ratio_cpff_x2         | 0.912  | 0.909  | 1.0 max  |
+-----------------------------+--------+--------+----------+
| restore_ns_cplt_x1          | 0.577  | 0.933  | 1.0 max  |
+-----------------------------+--------+--------+----------+

The latch's restore time runs from the GATE edge, so it holds the rise of
CKP through MP1. Its GATE-to-Q is 577 and 585 ps (rise and fall) at tt and
932 and 951 ps at ss, against a CLK-to-Q of 191 and 213 ps (tt) and 287 and
325 ps (ss) for CPFF_X2.

In the column's conditions (bench/write_column.sp) both variants write at
every point that CPFF_X1 writes at (CPFF_X1, section 4), also with CLK or
GATE high for the Liberty's min_pulse_width at 97 ps: 214 and 291 ps for
CPFF_X2 and 638 and 1005 ps for CPLT_X1 (tt and ss). With a 5 ns CLK high
phase the window of CPFF_X2 is that of CPFF_X1 within 1 ps. In these
conditions CPFF_X2 is slower from CLK to Q than sg13g2_dfrbpq_1 at tt and
ss, so its clock-to-Q ratio above holds for ideal sources only.
