=======
Standby
=======

1 Measurement
=============

The figure of merit of the library is the current that one stored bit draws
in sleep, over that of the kit's sg13g2_dfrbpq_1 held on. The specification
asks for at most 5% at tt and ss, and the library's goal is 1%.
``bench/standby.sp`` (the signoff bench ``standby``) takes it on the
extracted cells at both corners.

A bit in sleep is the register with SC_FF high, its share of the column's
footer switched off and VGND floating on it, and its tub diode. The bit's
current is the power delivered by every source at a level above VSS (VDD,
SC_FF and the D and CLK inputs that stand high), over VDD. The footer share
is 14.4 um of FOOT_SLP a bit, the upper end of the 190 to 230 um that the
column's VGND budget asks for sixteen bits, drawn as one FOOT_SLP with
m = 0.36. The tub diode is the kit's isolbox with the areas and perimeters
of the drawn nBuLay and of the p-well opening that NWell leaves over it,
measured from the built layout by ``python -m cestor.tub``
(``bench/standby_tubs.inc``, compared with the rebuilt file by signoff). The
three registers have the same tub, 8.18 by 3.26 um of nBuLay (26.67 um2,
22.88 um) and 6.18 by 1.41 um of opening (8.71 um2, 15.18 um), as the
hand calculation from the template's numbers gives (``tests/test_tub.py``).

The reference is sg13g2_dfrbpq_1 with RESET_B high, the mean over its eight
states of CLK, D and Q with the current of its high inputs, as the kit's
cell_leakage_power is a mean over states. Every figure is the worse of the
two stored values.

Three hazards of the measurement are handled in the bench:

* An operating point found in sleep from scratch puts the keepers at their
  metastable point. Each point is therefore a DC sweep that starts with every
  keeper and kit latch pulled to its stored value and ends with the pulls at
  zero current, and the run fails when a keeper or a kit Q ends away from it.
* ngspice puts gmin across each junction of the isolbox diodes, which alone
  gave 12.0 pA at tt against 0.013 pA for the diodes themselves. The bench
  sets gmin to 1e-15, which moved no MOSFET current.
* In the column, aligned rows that share a VDD rail merge their nBuLay (two
  bits give 48.4 um2 and 28.2 um against 53.3 um2 and 45.8 um for two
  separate tubs), so the per-cell tub diode is an upper bound.

BUF and TIE are not drawn, so their share of the column is not in the
figure yet (``plan:standby:buf_tie_share`` in ``signoff/pending``).

The parts of a bit are found by a second run (``python -m cestor.standby
parts``, signoff's post step of the bench) on the same extracted netlist,
with a 0 V source on every transistor terminal. The power that each
terminal takes is summed by the part its transistor belongs to, which is
decided from the nets it connects, and the terminals on D and CLK form the
part of the inputs. By Tellegen's theorem the parts add up to the bit's
current, and ``make standby`` fails when they differ from the bench's own
total by more than 1%. In the run below they agree to 0.01 pA.

2 Sleep levels of D and CLK
===========================

The levels of D and CLK in sleep were chosen from the per-bit figure of all
four pairs at both corners, the first table of section 3. D high and CLK low
gives the least figure for every register at both corners. A high CLK turns
N1 and N2 on and puts the full supply across an off N3 or N4, which costs
CPFF_X1 0.3% of the kit flip-flop at tt and 5.1% at ss. D low with CLK low
costs it 5.0% at tt and 2.3% at ss.

+--------+-------------+-----------------------------------------------------+
| Input  | Sleep level | Held by                                             |
+========+=============+=====================================================+
| D      | high        | the accumulator's isolation logic, once SC_FF is    |
|        |             | high                                                |
+--------+-------------+-----------------------------------------------------+
| CLK    | low         | BUF, with an always-on hv NMOS clamp from CLK to    |
|        |             | VSS that SC_FF turns on, because a driver on VGND   |
|        |             | cannot hold CLK low while VGND floats near VDD      |
+--------+-------------+-----------------------------------------------------+

The retention benches hold both D inputs high and CLK low through every
sleep, and their rows pass (``retention``, ``retention_tri``).

3 Results
=========

The tables below are written by ``make standby`` from the signoff run that
made them (``signoff run signoff/cestor.toml`` at 01:12 UTC on 2026-12-21,
on the tree of the commit that narrowed I1 and I2). The first gives each pair of levels, the
others the chosen pair.

.. include:: standby_tables.rst

Every register misses the 5% row at both corners, by a factor of 4.1 to 5.2
at tt and 3.5 to 3.8 at ss, and stays in ``signoff/pending`` with its
figure. At tt the largest parts of CPFF_X1 are I3 with the SC_FF gate, P1-2
and the Q driver, each 16 to 27 pA. At ss P1-2 and the tub
diode are 61% of the bit, and the footer share and the pass gates most of
the rest. The next register
revision works on these parts in recorded attempts (``plan:study:standby_attempts``).

The AON_NOR that isolates each Q draws most at tt with A at VDD, where the
current into A and B (gate current) is all of it. That is about twice the
21 pA stretch row ``aon_nor_leak`` at tt, which now counts the input
currents.

FOOT_SLP leaks nothing measurable when it is on, because its only device is
the hv switch. In sleep the off switch carries 4.17 pA/um at ss. FOOT_TRI
draws the current of its control part in every mode, and in drowsy mode its
figure is the current of its two CPFF_X1 loads through the clamp at the
drowsy level more than its own.
