=======
CPFF_X1
=======

1 Function
==========

CPFF_X1 is a flip-flop that captures D on the rising edge of CLK and keeps
its bit in an hv keeper on VDD and VSS while VGND floats in sleep. It is the
complementary pass-transistor flip-flop of the power-down paper (Low-Power
Data-Preserving Complementary Pass-Transistor-Based Circuit for Power-Down
Circuit Scheme, section 2). The rising edge of CLK opens N1 and N2 while
CKP is still high, and the delay of I1, I2 and I3 closes N3 and N4 again, so
the keeper is written from both sides within the pulse. With SC_FF high, CKP
is held low by the always-on I3 and no edge reaches the keeper. Q is valid
only while VGND is low.

The pins are listed below.

+-------+-----------+---------------------------------------------+
| Pin   | Direction | Function                                    |
+=======+===========+=============================================+
| D     | input     | data, pass-transistor input, Metal2         |
+-------+-----------+---------------------------------------------+
| CLK   | input     | clock, rising edge, Metal2 on track 5       |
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

The keeper nodes S and SB carry Metal1 text labels that are not pins.

D is a pass-transistor input, which carries the keeper's current through
N1 and N3 during a write, so every D pin needs its own kit output. One
sg13g2_buf_1 that drives the D of four CPFF_X1 loses writes with a 150 ps
CLK edge at tt.

2 Devices
=========

The devices of ``cdl/CPFF_X1.cdl`` are listed below. Widths are the total of
all fingers.

+-------------------+-----------------+---------------+----------------+
| Part              | Devices         | Type          | W / L (um)     |
+===================+=================+===============+================+
| data inverter     | MND, MPD        | lv            | 1.0, 1.5 / 0.13|
+-------------------+-----------------+---------------+----------------+
| pass gates N1-4   | MN1 to MN4      | lv, body VBN  | 1.26 / 0.13    |
+-------------------+-----------------+---------------+----------------+
| I1, I2            | MNI1, MPI1 ...  | lv            | 0.3, 0.34/0.26 |
+-------------------+-----------------+---------------+----------------+
| I3                | MNA, MNB, MPA   | lv            | 0.74, 1.12/0.13|
+-------------------+-----------------+---------------+----------------+
| I3 pull-up on SC_FF | MP1           | hv PMOS       | 0.64 / 0.4     |
+-------------------+-----------------+---------------+----------------+
| keeper C1-2       | MNC1, MNC2      | hv NMOS       | 0.3 / 0.45     |
+-------------------+-----------------+---------------+----------------+
| keeper C1-2       | MPC1, MPC2      | hv PMOS       | 1.0 / 0.4      |
+-------------------+-----------------+---------------+----------------+
| restore P1-2      | MPR1, MPR2      | lv PMOS       | 0.4 / 0.13     |
+-------------------+-----------------+---------------+----------------+
| Q driver          | MNQ, MPQ        | lv            | 0.94, 1.12/0.13|
+-------------------+-----------------+---------------+----------------+

The pass gates, data inverter and keeper follow the plan's first sizing.
I1 and I2 are narrow devices with 0.26 um gates, so that the pass gates
stay open long enough for a write from a kit buffer's CLK edge of up to
150 ps with VGND on the footer share of a bit (section 4). P1-2 were added as the plan asks
when the high keeper node misses 90% of VDD within 1 ns at ss, and they and
MNQ were widened until the clock-to-Q met that of sg13g2_dfrbpq_1.

3 Layout
========

The cell is 52 sites wide (24.96 by 3.78 um) and is a block (LEF CLASS
BLOCK) placed by the tiler, as every tub slice (README, section 5). The tub
of template T2 sits at the left edge under the pin tracks, with the body tap
and the two Activs of the pass gates (SB side, then S side). Right of the
nBuLay only wiring runs for 1.0 um (N+) and 1.05 um (thin p+). Then follow
P1-2, the keeper, the Q driver, I3, I1 and I2, and the data inverter.

S leaves the tub on Metal1 and SB on Metal1 and a poly bar that is also the
gate bar of the keeper's first inverter, so both keeper nodes stay off the
Metal2 lanes. The long nets run on Metal2 lanes at fixed heights.

+---------+---------------+
| Net     | Metal2 lane y |
+=========+===============+
| CLK     | 0.56 um       |
+---------+---------------+
| VGND    | 0.97 um       |
+---------+---------------+
| DB      | 1.79 um       |
+---------+---------------+
| D       | 2.20 um       |
+---------+---------------+
| CKP     | 2.61 um       |
+---------+---------------+
| SC_FF   | 3.02 um       |
+---------+---------------+

``make tub-arrays`` places the cell against sg13g2_fill_2, sg13g2_inv_1 and
sg13g2_dfrbpq_1 at every offset and against itself across both rails
(across VSS with joined VDD rails at all 52 offsets). The kit DRC gives no
marker, and Magic gives back every PMOS of the slice under rows of
sg13g2_inv_1 as sg13_lv_pmos, with no pnp.

4 Results
=========

The figures below are from ``signoff run signoff/cestor.toml`` (01:12 UTC on
2026-12-21) on the extracted cell. bench/write.sp drives CLK and D with
straight 97 ps ramps from ideal sources at the 100 MHz clock of the
accumulator and ties VGND to VSS, and bench/retention.sp holds two bits on
one FOOT_SLP.

+-----------------------------+--------+--------+----------+
| Figure                      | tt     | ss     | Limit    |
+=============================+========+========+==========+
| write_errors                | 0      | 0      | 0        |
+-----------------------------+--------+--------+----------+
| restore_ns_cpff_x1          | 0.225  | 0.330  | 1.0 max  |
+-----------------------------+--------+--------+----------+
| clk_q_ratio_cpff_x1         | 0.957  | 0.958  | 1.0 max  |
+-----------------------------+--------+--------+----------+
| readback_errors             | 0      | 0      | 0        |
+-----------------------------+--------+--------+----------+
| vgnd_sleep_ratio            | 0.892  | 0.897  | 0.5 min  |
+-----------------------------+--------+--------+----------+
| vgnd_restore_ratio          | -0.001 | -0.002 | 0.1 max  |
+-----------------------------+--------+--------+----------+
| keeper_margin_ratio         | 0.953  | 0.967  | 0.5 min  |
+-----------------------------+--------+--------+----------+
| vgnd_active_ratio           | 0.009  | 0.017  | 0.1 max  |
+-----------------------------+--------+--------+----------+
| vgnd_bounce_ratio           | 0.026  | 0.038  | 0.1 max  |
+-----------------------------+--------+--------+----------+

The faults keeper_source_on_vgnd and wait_removed are caught in the same
run, through retention_keeper_margin and retention_vgnd_restore and each
through retention_readback. With the keeper sources on VGND the keeper
margin falls to -1.01 at both corners and both bits read back wrong. Without
the wait VGND is at 1.01 VDD (tt) and 1.03 VDD (ss) when SC_FF falls, and
both bits read back wrong.

In the column's conditions (bench/write_column.sp, README section 4) every
register writes at each of the twelve points of supply, temperature and
CLK slew at tt, ss and ff, in 20 mismatch samples with a 150 ps edge at tt
and at ss, and with CLK high for the Liberty's min_pulse_width at 97 ps
(201 ps at tt and 259 ps at ss for CPFF_X1). In these conditions CPFF_X1
and CPFF_X2 are slower from CLK to Q than sg13g2_dfrbpq_1 at tt and ss, so
the clock-to-Q ratios above hold for ideal sources only. The pass gates of
CPFF_X1 stay open from the CLK edge to the fall of CKP for the times below,
in ps, from the same signoff run and, at ff, from ``make write-ff``.

+--------------------+------------+-------------+
| Corner             | 97 ps edge | 150 ps edge |
+====================+============+=============+
| ff, 1.2 V, 25 C    | 187        | 194         |
+--------------------+------------+-------------+
| tt, 1.2 V, 25 C    | 223        | 234         |
+--------------------+------------+-------------+
| ss, 1.08 V, 125 C  | 350        | 368         |
+--------------------+------------+-------------+

CKP re-arms through MP1 after CLK falls. In a run of the extracted cell at
ss with a CLK low phase of 1.9 ns, CKP had reached only 0.82 V of 1.08 V at
the next rising edge and the write of 1 failed. After the 4.9 ns low phase
of a 100 MHz clock CKP is at 1.09 V and the write succeeds. The CLK low-time
sweep that sets the min_pulse_width is not run yet (``signoff/pending``).
