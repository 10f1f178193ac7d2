=========================================================
Characterisation of CPFF_X1 and CPFF_X2 against the kit
=========================================================

1 Characterisation
==================

The timing and power views of the Cestor cells are made by the project's
characteriser from the netlists that signoff extracts. Each task runs
ngspice on one thread with the kit's models of the corner, tt at 1.20 V and
25 C or ss at 1.08 V and 125 C. VGND and VBN are held at 0 V, as in the
active state with an ideal footer. Delay is taken between 50% crossings
and transition between 20% and 80%, both thresholds read from the kit's
standard-cell Liberty of the same corner. Every input edge is a straight
ramp of slew / 0.6, and the slew and load grids are taken from
sg13g2_dfrbpq_1 in that Liberty. The CLK slew axis stops at the CLK
max_transition of 150 ps.

A transient starts from the DC operating point with the keeper nodes S and
SB set by .ic, and every input has stood at its level since the start.
Every constraint and pulse width is searched with a loose truncation
error, confirmed with that of signoff's own runs, and raised by 5 ps. Where
the figure is the worse of two stored bits, the bit that was worse at the
grid point before is searched first; the other is run once, with signoff's
truncation error, at that result less the 5 ps, and searched only if it
fails there. The figures are defined as follows.

+----------------------+---------------------------------------------------------------+
| Figure               | Definition in the characteriser                               |
+======================+===============================================================+
| CLK to Q             | one rising CLK edge that writes D, 50% of CLK to 50% of Q     |
+----------------------+---------------------------------------------------------------+
| setup, hold          | least time of D before (setup) or after (hold) the CLK edge   |
|                      | at which Q still switches within 10% of its delay with D      |
|                      | 6 ns away, with 1 fF on Q                                     |
+----------------------+---------------------------------------------------------------+
| min_pulse_width      | least CLK pulse after which Q switches within 10% of its      |
|                      | delay after a 6 ns pulse, with 1 fF on Q, worst of both bits, |
|                      | plus 25%, as the CLK low-time sweep sets it for the low pulse |
|                      | and bench/write_column.sp for the high pulse                  |
+----------------------+---------------------------------------------------------------+
| hold of a level      | Q within 10% of the swing of its old level                    |
+----------------------+---------------------------------------------------------------+
| internal energy of Q | VDD times the charge drawn from VDD from the start of the     |
|                      | CLK edge until the cell has settled, less C V^2 of the load   |
|                      | on a rising Q                                                 |
+----------------------+---------------------------------------------------------------+
| pin capacitance and  | the input toggled in a state in which Q stays, 8 ns for each  |
| pin energy           | edge, charge from the pin's source and from VDD               |
+----------------------+---------------------------------------------------------------+
| leakage              | DC power from the supplies in every rest state, and           |
|                      | cell_leakage_power as their mean                              |
+----------------------+---------------------------------------------------------------+

The files that the figures of this document come from are listed below.

+---------------------+--------------------------------------+----------------------------------------------+
| Cells, corner       | Liberty file                         | Made by                                      |
+=====================+======================================+==============================================+
| CPFF_X1, CPFF_X2,   | lib/cestor_tt.lib                    | characterisation run of the committed        |
| tt                  |                                      | characteriser on two cores, written          |
|                     |                                      | 2026-12-20 13:02 UTC and committed with it   |
+---------------------+--------------------------------------+----------------------------------------------+
| CPFF_X1, CPFF_X2,   | lib/cestor_ss.lib                    | the same run                                 |
| ss                  |                                      |                                              |
+---------------------+--------------------------------------+----------------------------------------------+
| sg13g2_dfrbpq_1, tt | sg13g2_stdcell_typ_1p20V_25C.lib     | the kit's Liberty, revision 0.1.4            |
+---------------------+--------------------------------------+----------------------------------------------+
| sg13g2_dfrbpq_1, ss | sg13g2_stdcell_slow_1p08V_125C.lib   | the kit's Liberty, revision 0.1.4            |
+---------------------+--------------------------------------+----------------------------------------------+

2 Comparison point
==================

The cells are compared at the operating point of the write testbench, with
a CLK and D slew of 97 ps and 23.4 fF on Q. Each figure is read from its
table by bilinear interpolation, as a timing tool reads it, and a point
outside a table's index is refused rather than extrapolated. The tables
are read by ``python -m cestor.kit_compare lib/cestor_tt.lib
lib/cestor_ss.lib``, which takes the kit's Liberty of each corner from
PDK_ROOT.

Setup and hold are those of D against the rising CLK, the larger of the
rise and fall constraints. The minimum low pulse is the fall_constraint of
the min_pulse_width of CLK at a CLK slew of 97 ps. The area is the
Liberty area, which is the cell boundary. Signoff measures a block's area
with its overhangs, which gives 111.68 um2 for CPFF_X1 and 113.79 um2 for
CPFF_X2.

The energy per toggle is the mean of rise_power and fall_power of the
internal power of Q related to CLK, plus the rise_power and fall_power of
CLK's own internal power, all at the comparison point. Where CLK has
several internal_power groups, the one without a ``when`` condition is
used, which is the group that a tool takes when it knows no state.

3 Results
=========

The figures at the tt corner are listed below.

+--------------------------------------+------------+------------+-----------------+
| Figure                               | CPFF_X1    | CPFF_X2    | sg13g2_dfrbpq_1 |
+======================================+============+============+=================+
| Area (um2)                           | 94.35      | 96.16      | 48.99           |
+--------------------------------------+------------+------------+-----------------+
| CLK to Q rise (ps)                   | 215        | 192        | 260             |
+--------------------------------------+------------+------------+-----------------+
| CLK to Q fall (ps)                   | 224        | 213        | 247             |
+--------------------------------------+------------+------------+-----------------+
| Setup of D (ps)                      | 208        | 226        | 126             |
+--------------------------------------+------------+------------+-----------------+
| Hold of D (ps)                       | 191        | 199        | -43             |
+--------------------------------------+------------+------------+-----------------+
| CLK capacitance (fF)                 | 12.64      | 12.79      | 2.77            |
+--------------------------------------+------------+------------+-----------------+
| CLK minimum low pulse (ps)           | 1761       | 1820       | 245             |
+--------------------------------------+------------+------------+-----------------+
| Leakage, cell (pW)                   | 289        | 355        | 511             |
+--------------------------------------+------------+------------+-----------------+
| Leakage over states (pW)             | 219 to 405 | 263 to 492 | 443 to 594      |
+--------------------------------------+------------+------------+-----------------+
| Q energy, mean of rise and fall (fJ) | 24.6       | 28.2       | 25.6            |
+--------------------------------------+------------+------------+-----------------+
| CLK energy, rise plus fall (fJ)      | 27.5       | 27.8       | 31.0            |
+--------------------------------------+------------+------------+-----------------+
| Energy per toggle (fJ)               | 52.1       | 56.0       | 56.6            |
+--------------------------------------+------------+------------+-----------------+

The figures at the ss corner are listed below.

+--------------------------------------+--------------+--------------+-----------------+
| Figure                               | CPFF_X1      | CPFF_X2      | sg13g2_dfrbpq_1 |
+======================================+==============+==============+=================+
| Area (um2)                           | 94.35        | 96.16        | 48.99           |
+--------------------------------------+--------------+--------------+-----------------+
| CLK to Q rise (ps)                   | 326          | 291          | 388             |
+--------------------------------------+--------------+--------------+-----------------+
| CLK to Q fall (ps)                   | 344          | 326          | 375             |
+--------------------------------------+--------------+--------------+-----------------+
| Setup of D (ps)                      | 413          | 444          | 207             |
+--------------------------------------+--------------+--------------+-----------------+
| Hold of D (ps)                       | 246          | 260          | -58             |
+--------------------------------------+--------------+--------------+-----------------+
| CLK capacitance (fF)                 | 12.43        | 12.57        | 2.59            |
+--------------------------------------+--------------+--------------+-----------------+
| CLK minimum low pulse (ps)           | 3013         | 3093         | 315             |
+--------------------------------------+--------------+--------------+-----------------+
| Leakage, cell (pW)                   | 1603         | 1931         | 2384            |
+--------------------------------------+--------------+--------------+-----------------+
| Leakage over states (pW)             | 1068 to 2230 | 1248 to 2706 | 2038 to 2901    |
+--------------------------------------+--------------+--------------+-----------------+
| Q energy, mean of rise and fall (fJ) | 19.3         | 22.0         | 20.3            |
+--------------------------------------+--------------+--------------+-----------------+
| CLK energy, rise plus fall (fJ)      | 22.1         | 22.3         | 24.9            |
+--------------------------------------+--------------+--------------+-----------------+
| Energy per toggle (fJ)               | 41.3         | 44.3         | 45.3            |
+--------------------------------------+--------------+--------------+-----------------+

At the write point, with the straight ramps from ideal sources and VGND
tied to VSS in which the characteriser works, CPFF_X1 is 8 to 17% faster
from CLK to Q than the kit flip-flop and CPFF_X2 13 to 26% faster. In the
column's conditions, with kit buffers on CLK and D and VGND on the footer
share (bench/write_column.sp), both are slower than sg13g2_dfrbpq_1. The
price is twice the area, four to five times the CLK capacitance and a hold
time that is positive by about the length of the write pulse, so a short
path into D can need a hold buffer. The minimum low time of CLK is set by
the re-arm of CKP through MP1 (CLK low-time sweep of CPFF_X1, section 6)
and is seven to ten times that of the kit flip-flop.

The setup and hold of the project's cells at 97 ps are read across a
constrained-slew axis of 18.6, 1263 and 2507 ps, and the constraint does
not grow linearly along it. A check at tt with the extracted CPFF_X1, set
up as the characteriser sets up a setup or hold point, found the 10% point
of the setup of a falling D at about 140 ps and that of the hold of a
rising D at about 168 ps with 97 ps slews, against 210 and 183 ps read
from tables that then gave 210 and 183 ps (208 and 191 ps in the present
files). At the grid node of 84 ps CLK slew and 18.6 ps D slew the same
check gave about 170 ps of setup against 181 ps in the table. The tables
are therefore pessimistic between their nodes, and most so for setup.

4 Energy accounting
===================

The kit's Liberty gives the internal power of CLK in six groups under a
``when`` condition and one default group. In the two states in which a
rising CLK switches Q, the rise_power of CLK is 0, so the energy of that
edge can only be in the internal power of Q. The fall_power runs
from 10.4 to 35.3 fJ at tt (8.3 to 24.4 fJ at ss) by state, against
20.3 fJ (16.4 fJ) in the default group. The project's cells have a single
CLK group, measured in a state in which Q stays. Their internal power of Q
is measured from the start of the CLK edge, so it also holds the energy of
the rising CLK, and the energy per toggle of section 2 counts the CLK rise
twice for every cell, 6.7 fJ for CPFF_X1 and 10.7 fJ for the kit
flip-flop at tt.

The energy per toggle with the CLK rise counted once, inside the internal
power of Q, is listed below for comparison. It is the mean of the Q
energies plus the fall_power of the CLK group without a condition.

+--------+---------------+---------------+-----------------------+
| Corner | CPFF_X1 (fJ)  | CPFF_X2 (fJ)  | sg13g2_dfrbpq_1 (fJ)  |
+========+===============+===============+=======================+
| tt     | 51.3          | 55.2          | 45.9                  |
+--------+---------------+---------------+-----------------------+
| ss     | 40.6          | 43.6          | 36.8                  |
+--------+---------------+---------------+-----------------------+

The kit's Liberty is built differently in a few other ways that the
comparison takes care of. Its tables carry their own index_1 and index_2,
which replace those of the template. Its constraint template has the
constrained pin's slew as variable_1 and the clock's as variable_2, the
reverse of the project's order, so the figures are read by variable name.
Its leakage_power groups carry no related_pg_pin, and it has no pg_pin
groups.

5 Clock-to-Q against the write testbench
========================================

The write testbench of signoff was run with ``signoff sim
signoff/cestor.toml write --corner tt`` and then ``--corner ss`` on
2026-12-20, on commit c1869d7 with the extracted netlists of that tree. It
gives the clock-to-Q of the second and third writes of a 100 MHz clock, a
write of 1 and a write of 0. The Liberty figures at 97 ps and 23.4 fF are
compared with it below.

+--------+-----------------+----------------+----------------+------------+
| Corner | Figure          | Liberty (ps)   | Testbench (ps) | Difference |
+========+=================+================+================+============+
| tt     | CPFF_X1 rise    | 222.9          | 219.3          | +1.7%      |
+--------+-----------------+----------------+----------------+------------+
| tt     | CPFF_X1 fall    | 225.6          | 225.0          | +0.3%      |
+--------+-----------------+----------------+----------------+------------+
| tt     | CPFF_X2 rise    | 203.4          | 198.6          | +2.4%      |
+--------+-----------------+----------------+----------------+------------+
| tt     | CPFF_X2 fall    | 215.6          | 215.0          | +0.3%      |
+--------+-----------------+----------------+----------------+------------+
| ss     | CPFF_X1 rise    | 342.4          | 334.5          | +2.4%      |
+--------+-----------------+----------------+----------------+------------+
| ss     | CPFF_X1 fall    | 346.7          | 345.2          | +0.4%      |
+--------+-----------------+----------------+----------------+------------+
| ss     | CPFF_X2 rise    | 313.8          | 303.3          | +3.5%      |
+--------+-----------------+----------------+----------------+------------+
| ss     | CPFF_X2 fall    | 329.6          | 328.1          | +0.5%      |
+--------+-----------------+----------------+----------------+------------+

Every figure agrees within 5%. The Liberty is slower on every edge and
most so on the rise. Check runs of the extracted netlists at the
comparison point in ngspice, outside the project, separate the causes.
A single edge from the operating point, as the characteriser runs it,
gives the Liberty figures within 1.2 ps, so the table interpolation adds
nothing of note. The same edge after CLK has been high and then low for
6 ns gives the testbench figures within 1 ps, for both cells at both
corners. The difference is therefore the start state. In CPFF_X1 at tt
the inner pass-gate node X2 between N2 and N4 settles at 1.03 V at the
operating point, charged from SB through N4 below threshold. After a real
high phase, in which N2 has discharged it, it has reached only 0.84 V by
the next edge. A write of 1 pulls SB low through N4 and N2, and the extra
charge on X2 slows it. The single edge from the operating point with X2
alone set to 0.84 V by .ic gave 219.4 ps, the testbench figure. The rise
edges differ by 4 to 9 ps over both cells and corners, and the Liberty is
therefore a little pessimistic for a running clock.

Note that the kit's own Liberty is 5 to 12% slower than the same
testbench's run of the kit flip-flop from its extracted netlist. The
clock-to-Q ratio of CPFF_X1 to the kit flip-flop is 0.97 in the testbench
at both corners and 0.87 (tt) or 0.89 (ss) between the two Liberty files.
A ratio should therefore be taken from one source only.

6 CLK low time against the low-time sweep
=========================================

The CLK low-time sweep of CPFF_X1 (section 4 of that document) runs the
write testbench's stimulus with 23.4 fF on Q, after a 5 ns high phase and
with D moved 1 ns after the edge before, and judges pass or fail of the
bit. Every write passes from 1.2 ns at tt and 1.9 ns at ss, and the sweep
proposes a limit of that time plus 25%, 1.5 and 2.4 ns. The characteriser
finds its own least low time, after which Q switches within 10% of its
delay after a 6 ns low time, with 1 fF on Q and D long settled, and the
Liberty's min_pulse_width (low) is that time plus the sweep's 25%. The
figures are compared below at a CLK slew of 97 ps.

+--------+-------------------+-----------------+-------------------+-------------------+
| Corner | Every write       | Sweep proposal  | Characteriser,    | Liberty, CPFF_X1  |
|        | passes from (ns)  | (ns)            | CPFF_X1 (ns)      | (ns)              |
+========+===================+=================+===================+===================+
| tt     | 1.2               | 1.5             | 1.41              | 1.76              |
+--------+-------------------+-----------------+-------------------+-------------------+
| ss     | 1.9               | 2.4             | 2.41              | 3.01              |
+--------+-------------------+-----------------+-------------------+-------------------+

The characteriser's time lies above the sweep's write limit and near its
proposal, because it asks for less push-out than a bare pass. The push-out
that a low time allows depends on the load, which a min_pulse_width table
cannot express. In the sweep, with 23.4 fF on Q, the write of 1 comes within
10% of the write testbench's clock-to-Q only from a low time of 1.4 ns at
tt and 2.4 ns at ss. The Liberty's 1.76 and 3.01 ns, with the 25% margin,
lie above both, so a low phase that a timing tool accepts keeps the write
of 1 within 10% at the write point's load too. The 100 MHz
accumulator clock, with a 5 ns low phase, is clear of every limit.
