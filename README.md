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
the column tiler under the rule of section 5.

## 1 Cells

The library's cells are listed below with their state in this release.

| Cell      | Function                                      | State |
|-----------|-----------------------------------------------|-------|
| AON_NOR   | always-on two-input NOR, hv pull-up on B      | drawn, DRC and LVS clean, bench |
| FOOT_SLP  | bimodal footer, hv NMOS from VGND to VSS      | drawn, DRC and LVS clean, bench |
| CPFF_X1   | retention flip-flop, pass gates in a tub      | drawn, DRC and LVS clean, benches |
| CPFF_X2   | retention flip-flop, Q driver of two fingers  | drawn, DRC and LVS clean, bench |
| CPLT_X1   | retention latch, open while GATE is high      | drawn, DRC and LVS clean, bench |
| FOOT_TRI  | tri-modal footer (sleep, drowsy)              | drawn, DRC and LVS clean, bench |
| BUF, TIE, TAP, FILL_1 to FILL_8 | column slices           | not built |
| COL16     | 16-bit column                                 | not built |

`doc/cpff_x1.rst` describes CPFF_X1, its layout and its bench results, and
`doc/registers.rst` does the same for CPFF_X2 and CPLT_X1. `doc/clk_low_sweep.rst`
gives the shortest CLK low phase of CPFF_X1 (`make clk-low`).
Everything that is not built or not met yet is listed in `signoff/pending`,
one row with its reason each.

## 2 Set-up

Two commands set up a fresh machine and prove the library:

```
make          # creates build/venv, draws every cell, writes the views and runs signoff
make test     # the project's own tests (pytest)
```

The machine needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
ngspice, KLayout, Magic, Netgen and the sign-off command `signoff`. The
Makefile creates a virtual environment in `build/` and installs the package
with its dependencies from PyPI: lclayout 0.0.18, the klayout module and
pytest. The klayout module is held at 0.29.12, the newest release under which
lclayout 0.0.18 runs. Under 0.30 lclayout stops in its notch filler after
routing. The kit's own tools and signoff keep the machine's KLayout.

## 3 Sign-off

The project's sign-off is the `signoff` command, which the project needs and
does not contain. `make` runs `signoff run signoff/cestor.toml`. Only a last
line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending` with its reason. The
specification's corners, rows and goals are in `spec/cestor.limits.toml`, a
locked copy that signoff compares on every run.

## 4 Layout

| Folder | Holds |
|--------|-------|
| cdl/     | schematics, written by hand |
| layout/  | layout sources |
| lef/, verilog/ | committed views |
| cestor/  | the Python package: template, kit access, drawing, LEF writer, ngspice runs, abutment arrays and the acceptance checks |
| bench/   | ngspice benches |
| signoff/ | sign-off configuration and the pending list |
| tests/   | pytest tests, with their inputs in tests/cases and tests/fixtures, and fault patches in tests/faults |
| doc/     | reports and the design review |

After a layout change, `make lef-update` renews the committed LEF, which
signoff compares with the rebuilt one. `make acceptance` repeats the
isolated-NMOS acceptance study of `doc/isolated_nmos.rst`, and
`make accept-controls` shows that each of its steps can fail.
`make acceptance` ends with `make tub-arrays`, which places every drawn tub
slice (the list `TUB_DRAWN`) against the kit cells at every site offset and
against itself across both rails, runs the kit DRC on these arrays, and
extracts the slice under rows of sg13g2_inv_1 with Magic. The results are
written to `build/arrays/CELL`. It then runs `make footer-arrays`, which
does the same for the footer slices against each other, themselves and the
kit cells, and keeps FOOT_SLP without its NWell strip as a control that must
fail NW.b. `make clk-low` runs the CLK low-time sweep of
CPFF_X1 at ss and tt into `build/study/clk_low`.

## 5 Placement rule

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
