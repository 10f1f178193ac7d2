# Cestor

Cestor is a retention cell library for the IHP SG13G2 process. It holds the
registers, footer switches and column slices of a detector read-out chip that
keeps a 16-bit hit count per channel through power-gated sleep between beam
spills. The register bit is a data-preserving complementary pass-transistor
flip-flop whose keeper latch stays on the real supplies while the logic on the
virtual ground VGND is switched off.

Every cell is drawn on the kit's CoreSite (3.78 um rows, 0.48 um sites). The
cells without an isolated tub are row cells that abut the kit's standard cells
at any offset and are placed by OpenROAD. The flip-flops and the latch hold
their pass gates in an isolated p-well (a tub), and they are placed only by
the column tiler under the rule of section 6.

## 1 Cells

The library's cells are listed below with their state in this release.

| Cell      | Function                                      | State |
|-----------|-----------------------------------------------|-------|
| AON_NOR   | always-on two-input NOR, hv pull-up on B      | drawn, DRC and LVS clean, bench, Liberty tt and ss (logic, liberty and arcs pass) |
| FOOT_SLP  | bimodal footer, hv NMOS from VGND to VSS      | drawn, DRC and LVS clean, bench |
| CPFF_X1   | retention flip-flop, pass gates in a tub      | drawn, DRC and LVS clean, benches, Liberty tt and ss (logic, liberty and arcs pass) |
| CPFF_X2   | retention flip-flop, Q driver of two fingers  | drawn, DRC and LVS clean, bench, Liberty tt and ss (logic, liberty and arcs pass) |
| CPLT_X1   | retention latch, open while GATE is high      | drawn, DRC and LVS clean, bench, Liberty tt and ss (logic, liberty and arcs pass) |
| FOOT_TRI  | tri-modal footer (sleep, drowsy)              | drawn, DRC and LVS clean, bench |
| BUF, TIE, TAP, FILL_1 to FILL_8 | column slices           | not built |
| COL16     | 16-bit column                                 | not built |

`doc/cpff_x1.rst` describes CPFF_X1, its layout and its bench results, and
`doc/registers.rst` does the same for CPFF_X2 and CPLT_X1. `doc/clk_low_sweep.rst`
gives the shortest CLK low phase of CPFF_X1 (`make clk-low`).
`doc/characterisation.rst` compares the flip-flops' Liberty with the kit's
sg13g2_dfrbpq_1, and `doc/liberty_notes.rst` says how OpenSTA, Yosys and
OpenROAD read the power attributes. `doc/standby.rst` gives the sleep
leakage of a bit, its parts and the chosen sleep levels.
Everything that is not built or not met yet is listed in `signoff/pending`,
one row with its reason each.

## 2 Set-up

Two commands set up a fresh machine and prove the library:

```
make          # creates build/venv, draws every cell, writes the views and runs signoff
make test     # the project's own tests (pytest)
```

The machine needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice, KLayout, Magic, Netgen, Icarus Verilog and the sign-off command
`signoff`. The Makefile creates a virtual environment in `build/` and installs
the package with its dependencies from PyPI: lclayout 0.0.18, the klayout
module, liberty-parser 0.0.29 and pytest. The klayout module is held at
0.29.12, the newest release under which lclayout 0.0.18 runs. Under 0.30
lclayout stops in its notch filler after routing. The kit's own tools and
signoff keep the machine's KLayout.

## 3 Characterisation

The Liberty files `lib/cestor_tt.lib` and `lib/cestor_ss.lib` hold AON_NOR,
CPFF_X1, CPFF_X2 and CPLT_X1 at the two corners of the specification.
`make liberty` writes them into `build/lib` from the netlists that
`signoff extract` writes, with the project's characteriser
(`cestor/characterise`). It drives ngspice through a pipe, one process with
one thread for each core, so that the kit's models load once for a whole
table and every setup, hold and pulse-width search runs inside that process.
Thresholds and index grids come from the kit's Liberty of the same corner
(sg13g2_dfrbpq_1 for the registers, sg13g2_nor2_1 for AON_NOR), five slews by
five loads, with a point added on an axis wherever the centre of a cell of the
table lies more than 4% or 1.6 ps off the bilinear value. Constraint tables
are three by three and pulse tables three long. A setup, hold or pulse width
is the least value at which Q still switches within 10% of its settled delay,
or holds within 10% of the swing, worst over the stored bit where either can
be at stake. It is searched with a loose truncation error, confirmed with
that of signoff's own runs and raised by 5 ps. Of two stored bits, the one
that was worse at the grid point before is searched first, and the other is
run once at that result and searched only if it fails there. The low pulse
of CLK carries 25% more, as the CLK low-time sweep sets it, and so does the
high pulse, because a write in the column's conditions (section 4) needs up
to a fifth more at ss than with the characteriser's straight ramps. The clock
pins of the registers carry a max_transition of 150 ps, at which every
register writes from a kit buffer. On two cores (`taskset -c 0,1`) `make liberty` took
10.5 minutes for both corners in the checkout on 2026-12-20 (1,260 s of
ngspice in 5,781 runs), and the CI stage with the extraction 10.0 minutes at
a5fa8fb. That is within the 12 minutes of its issue and at the plan's ten
minutes with no margin (a row in `signoff/pending`). CI prints the minutes
of each stage.
`make lib-update` copies the Liberty into `lib/` and writes the Verilog
models with their specify blocks from it (`cestor/verilog.py`). signoff
compares both with the ones just built.

Two open characterisers were tried on AON_NOR before this one was written.
lctime, the characteriser of the lclayout suite, is not served by the package
registry here, and neither is its older name, so it was judged from its source:
it stops on latches and holds no supply beside VDD, VSS and the two wells.
charlib 1.0.0 installs but needs a PySpice fork that PyPI does not carry. With
PySpice 1.5 from PyPI it ran every simulation and then stopped while reading
the measures. Its own decks, run again in ngspice, were within 0.1% of a
direct run, but both tools take the index slew as a full 0 to 100% ramp, so
AON_NOR's cell_fall came out 6 to 24% fast against the kit's 20 to 80% slew.
charlib leaves every extra supply floating, writes no pg_pin and returns the
end of its search range as setup and hold. Neither writes the power-down
attributes. The project's characteriser was written for these reasons.

## 4 Sign-off

The project's sign-off is the `signoff` command, which the project needs and
does not contain. `make` runs `signoff run signoff/cestor.toml`. Only a last
line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending` with its reason. The
specification's corners, rows and goals are in `spec/cestor.limits.toml`, a
locked copy that signoff compares on every run.

Two benches judge the writes. `bench/write.sp` drives CLK and D with straight
ramps from ideal sources and ties VGND to VSS, and gives the clock-to-Q and
restore figures. `bench/write_column.sp` puts each register in the column's
conditions: CLK from its own sg13g2_buf_1 with the wire capacitance that
gives the edge at the pin its slew from 20% to 80%, D from its own
sg13g2_buf_1, VGND through 14.4 um of FOOT_SLP and 0.5 Ohm and 1 nH on VDD
and VSS. Its rows hold at 97, 115 and 150 ps at 1.08 and 1.2 V and 25 and
125 C, with mismatch at 150 ps, and with CLK high for the Liberty's
min_pulse_width (`bench/write_column_pulses.inc`, written by `make pulses`
and renewed by `make pulses-update`). signoff runs the tt and ss corners, so
`make write-ff` runs the same points with the kit's ff models, and CI runs it
after signoff.

## 5 Layout

| Folder | Holds |
|--------|-------|
| cdl/     | schematics, written by hand |
| layout/  | layout sources |
| lef/, lib/, verilog/ | committed views; the Verilog of the four timed cells is written from lib/ |
| cestor/  | the Python package: template, kit access, drawing, LEF writer, characteriser, Verilog writer, ngspice runs, abutment arrays and the acceptance checks |
| bench/   | ngspice benches |
| signoff/ | sign-off configuration and the pending list |
| tests/   | pytest tests, with their inputs in tests/cases and tests/fixtures, and fault patches in tests/faults |
| doc/     | reports and the design review |

After a layout change, `make lef-update` renews the committed LEF, which
signoff compares with the rebuilt one. `make acceptance` repeats the
isolated-NMOS acceptance study of `doc/isolated_nmos.rst`, and
`make accept-controls` shows that each of its steps can fail.
`make acceptance` runs its parts two at a time, and every kit DRC run in it
holds one of two lanes, because the kit's extra-rule deck crashed once with
seven runs at once. One part is `make tub-arrays`, which places every drawn tub
slice (the list `TUB_DRAWN`) against the kit cells at every site offset and
against itself across both rails, runs the kit DRC on these arrays, and
extracts the slice under rows of sg13g2_inv_1 with Magic. The results are
written to `build/arrays/CELL`. Another is `make footer-arrays`, which
does the same for the footer slices against each other, themselves and the
kit cells, and keeps FOOT_SLP without its NWell strip as a control that must
fail NW.b. `make clk-low` runs the CLK low-time sweep of
CPFF_X1 at ss and tt into `build/study/clk_low`.

## 6 Placement rule

The cells with a tub (CPFF_X1, CPFF_X2, CPLT_X1) are bit slices. Their LEF is
CLASS BLOCK, and signoff judges them as blocks (row = false) whose abutment is
judged by the DRC of the column COL16. The neighbours that a tub may face are
listed below.

| Where | Allowed neighbour |
|-------|-------------------|
| beside, in the same row | any cell |
| across the VSS rail | any cell, and a second tub only with the VDD rails of both rows joined by metal |
| across the VDD rail | a tub slice aligned in x, or a cell whose N+ Activ (except its VDD tap) stays below y = 2.48 um and whose thin-oxide p+ Activ stays below y = 3.48 um, both in its own frame |

The tub's nBuLay reaches 0.30 um past the VDD edge, to y = 3.48 um in the
frame of the cell across the rail. N+ Activ must keep 1.0 um from it (NBL.e),
which rules out the footer and DECAP slices (N+ Activ up to y = 2.77 um).
Thin-oxide p+ above y = 3.48 um sits on a narrow NWell and nBuLay band, which
Magic extracts as a pnpMPA, so sg13g2_tiehi and sg13g2_dfrbpq_1, whose p+
reaches y = 3.60 um, must not face a tub across VDD, although the kit's DRC
passes sg13g2_dfrbpq_1 there. Two tubs across VDD that are not aligned fail NBL.b or NBL.a at
many offsets, and which offsets pass depends on the tub's width, so every
offset but the aligned one is forbidden. The runs behind this rule, with
their commands, are in section 9 of `doc/isolated_nmos.rst`. OpenROAD knows
no such rule, so the tub slices reach a block only inside COL16.

## 7 Sleep levels and standby

In sleep SC_FF is high, the footers are off and VGND floats. The column holds
the registers' inputs at the levels below, which give the least leakage of
the four pairs at both corners (`doc/standby.rst`, section 2).

| Input | Level in sleep | Held by |
|-------|----------------|---------|
| D     | high | the accumulator's isolation logic, once SC_FF is high |
| CLK (GATE) | low | BUF, with an always-on hv clamp from CLK to VSS that SC_FF turns on |

`bench/standby.sp` (the signoff bench `standby`) gives the current of one
bit in sleep, with its footer share and tub diode, over that of
sg13g2_dfrbpq_1 held on, and its post step splits it into the parts of the
bit. After `make`, `make standby` prints the tables of `doc/standby.rst` from
the signoff run and fails when a figure is missing or does not add up;
`make standby-update` copies them into `doc/standby_tables.rst`. The
registers miss the specification's 5% at both corners, and the misses stand
in `signoff/pending`.
