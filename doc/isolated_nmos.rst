======================
Isolated NMOS in a tub
======================

1 Structure
===========

ISO_ACCEPT is a row cell of 19 sites (9.12 um by 3.78 um) on the kit's
CoreSite. It holds one sg13_lv_nmos in an isolated p-well, the p+ tap of that
well and two lv PMOS. The well is closed below by nBuLay and on every side by
an NWell ring drawn over the nBuLay, and its body is the net VBN. Rails, pin
tracks and NWell follow the slice template. The tub is drawn by
``Slice.tub()`` and its tap by ``Slice.tub_tap()``, which read every number
from the template and the kit's rule table.

The devices and their nets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 8 8 10 8 28

   * - Device
     - Model
     - W/L (um)
     - Drain
     - Gate
     - Source
     - Body
     - Placed
   * - MN0
     - sg13_lv_nmos
     - 0.63/0.13
     - D
     - G
     - VGND
     - VBN
     - in the isolated p-well
   * - MPA
     - sg13_lv_pmos
     - 1.12/0.13
     - ZA
     - A
     - VDD
     - VDD
     - on the NWell and nBuLay band right of the well
   * - MPB
     - sg13_lv_pmos
     - 1.12/0.13
     - ZB
     - B
     - VDD
     - VDD
     - in the template NWell, outside the tub

The ports are given in the next table, in the order of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Port
     - Layer
     - Use
   * - A, B, G
     - Metal1
     - gates of MPA, MPB and MN0
   * - D
     - Metal1
     - drain of MN0
   * - ZA, ZB
     - Metal1
     - drains of MPA and MPB
   * - VBN
     - Metal2, track 3
     - body of MN0, x = 1.58 to 1.78, y = 0.50 to 3.28
   * - VGND
     - Metal2, track 1
     - source of MN0, x = 0.62 to 0.82, y = 0.50 to 3.28
   * - VDD, VSS
     - Metal1 rails
     - VSS reaches only the substrate tap

The tub geometry that the checks judge is given below. Coordinates are in um
from the cell's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Feature
     - x
     - y
     - Governing number
   * - nBuLay
     - 1.00 to 6.33
     - 0.82 to 3.93
     - 1.0 from the sides (NBL.e)
   * - NWell opening over the well
     - 1.85 to 3.95
     - 1.67 to 3.08
     - 0.39 from iso Activ (nmosi.c)
   * - Iso Activ (tap, MN0)
     - 2.24 to 3.56
     - 2.06 to 2.69
     - 1.24 inside nBuLay (nmosi.b)
   * - NWell ring over nBuLay
     - 0.85 left, 2.38 right
     - 0.85 below and above
     - at least 0.62 (nmosi.d)
   * - MPA p+ Activ
     - 4.26 to 5.07
     - 2.10 to 3.22
     - on a band wider than 2.28
   * - MPB p+ Activ
     - 7.38 to 8.19
     - 2.10 to 3.22
     - 1.05 from nBuLay
   * - MPB pSD
     - 7.20 to 8.37
     - 1.80 to 3.52
     - 0.75 from the right side (section 8.1)

The NWell below y = 1.75 is drawn only over the nBuLay, so the well's ring is
closed at the bottom by NWell from y = 0.82 to 1.67.

2 Results
=========

Each step of the acceptance was answered by a run, with the results below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - Step
     - Tool
     - Result
     - Evidence
   * - Models
     - ngspice-45, kit models at tt
     - pass
     - Id falls by 9.0% at VGS = 1.2 V and by 28.6% at 0.6 V with
       VSB = 0.3 V, threshold rises by 32 mV
   * - Kit DRC
     - KLayout module 0.29.12, kit deck, main and extra rules
     - pass
     - no marker on the cell, the strapped stack and both kit neighbour
       layouts. The stack without a strap shows NBL.c, NBL.d and NW.b1,
       as expected
   * - Kit LVS
     - KLayout module 0.29.12, kit LVS deck, deep mode
     - pass
     - netlists match, MN0 extracted as sg13_lv_nmos with body VBN
   * - Sign-off LVS
     - signoff 1.6c (Magic 8.3.629, Netgen 1.5.321)
     - pass
     - 3 devices and 10 ports match, MN0 body on VBN, MPA and MPB are
       sg13_lv_pmos

All four steps pass, so the fallback of the plan (pass gates in the common
p-well with the body on VSS) is not called for by this study. The sign-off
abutment check, which is not one of the four steps, fails on NBL.b for this
structure (section 8.3).

3 Models
========

The testbench drives MN0 (W/L = 0.63/0.13 um) at the tt corner and 25 C with
VDS = 1.2 V and its body as a node apart from the source. The threshold is
read where Id reaches 100 nA times W/L. The run was:

.. code-block:: sh

   mkdir -p build/acceptance/ngspice
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/acceptance/ngspice/
   cd build/acceptance/ngspice
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../bench/body_effect.sp

It printed the values below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - VSB = 0
     - VSB = 0.3 V
     - Ratio or shift
   * - Id at VGS = 1.2 V (A)
     - 2.442010e-04
     - 2.222440e-04
     - 0.9101
   * - Id at VGS = 0.6 V (A)
     - 1.382090e-05
     - 9.868480e-06
     - 0.7140
   * - Threshold (V)
     - 0.3861
     - 0.4183
     - +0.0322

4 Kit DRC
=========

Every layout was checked with the kit's ``run_drc.py`` on one core, with the
extra rule set on. Density rules were left out (``--no_density``) because
they judge a whole chip, and signoff leaves them out of cells too. The
command for the cell was:

.. code-block:: sh

   build/venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --mp=1 --no_density --path=build/gds/ISO_ACCEPT.gds --topcell=ISO_ACCEPT \
       --run_dir=build/acceptance/drc/ISO_ACCEPT

The test layouts were checked with the same command on
``build/acceptance/NAME.gds`` and top cell ``NAME`` in capitals. They are
written by the cell's layout script and are never committed:

* ``stack4``, four rows of the cell, alternate rows flipped about x, with
  shared rails.
* ``stack4_strap``, the same with a Metal2 strap on track 0 and a Via1 on
  each VDD rail, so both VDD rail pairs are one net.
* ``neighbours_fill_2`` and ``neighbours_dfrbpq_1``, the cell between two
  copies of the kit cell over a row of that kit cell flipped across the
  shared VSS rail. The kit cells are read from the kit's GDS at build time.

The markers in each report (``*_full.lyrdb``) are counted below. The run of
the cell printed ``Rule nmosi.b: 0 error(s)`` for nmosi.b, c, d, f and g and
for NBL.a, and its log shows NBL.b to NBL.f executed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Layout
     - Markers
     - Rules
   * - ISO_ACCEPT
     - 0
     -
   * - stack4_strap
     - 0
     -
   * - neighbours_fill_2
     - 0
     -
   * - neighbours_dfrbpq_1
     - 0
     -
   * - stack4
     - 3
     - NBL.c 1, NBL.d 1, NW.b1 1, all on the VSS rail between rows 1
       and 2 (x = 1.00 to 6.33, y = 6.74 to 8.38)

The unstrapped stack fails as it must. The two tubs across the shared VSS
rail are 1.64 um apart, which NBL.b allows for one net (1.5 um) and NBL.c
refuses for two (3.2 um). The kit deck joins nets by geometry only, so the
VDD rails of the two row pairs must be joined by metal wherever such rows
meet. A power grid that straps every VDD rail does this.

5 Kit LVS
=========

The kit's LVS deck was run in deep mode against ``cdl/ISO_ACCEPT.cdl``:

.. code-block:: sh

   build/venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
       --run_mode=deep --layout=build/gds/ISO_ACCEPT.gds --netlist=cdl/ISO_ACCEPT.cdl \
       --topcell=ISO_ACCEPT --run_dir=build/acceptance/lvs

It reported ``Comparison mode: PASS (netlists match)``. The extracted
netlist holds this device line, with the body on VBN:

.. code-block:: text

   M$1 VGND G D VBN sg13_lv_nmos L=0.13u W=0.63u AS=0.2142p AD=0.2142p PS=1.94u

The deck takes the isolated p-well as nBuLay within a hole of the NWell
(kit LVS deck, general derivations), so the ring must be closed for the body
to leave VSS.

6 Sign-off LVS
==============

The configuration ``signoff/iso_accept.toml`` lists the cell alone. Without
a LEF and a port order, signoff failed both checks with these messages:

.. code-block:: text

   error ISO_ACCEPT: ISO_ACCEPT has no lef: set it in [library] or its [[cell]]
   fail ISO_ACCEPT/port_order: the .subckt line has A B D G ZA ZB VBN VGND VDD VSS; state the order that is meant as ports in its [[cell]]

The LEF is therefore written into the build by ``cestor.lef``, and the port
order is given in the configuration. The runs were:

.. code-block:: sh

   build/venv/bin/python -m cestor.lef build/gds/ISO_ACCEPT.gds cdl/ISO_ACCEPT.cdl \
       ISO_ACCEPT build/acceptance/ISO_ACCEPT.lef
   signoff extract signoff/iso_accept.toml ISO_ACCEPT
   signoff run signoff/iso_accept.toml --only lvs,drc

The extraction wrote these device lines. MN0 has its body on VBN, and both
PMOS come back as sg13_lv_pmos, with no pnpMPA:

.. code-block:: text

   X0 ZB B VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
   X1 D G VGND VBN sg13_lv_nmos ad=0.2142p pd=1.94u as=0.2142p ps=1.94u w=0.63u l=0.13u pre_layout=0
   X2 ZA A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0

The run printed ``PASS lvs 2 of 2 items passed`` (``3 devices and 10 ports
match``, port order as configured) and ``PASS drc 1 of 1 items passed``. Its
verdict is ``SIGNOFF PARTIAL``, because ``--only`` left the other checks out.

7 Controls
==========

Three broken copies were checked to show that each step can fail. Each was
refused, as listed below. The broken layouts are written next to the test
layouts in ``build/acceptance/controls``.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Control
     - Run
     - Result
   * - Ring cut to 0.52 um on the left, NWell 0.29 um from the iso Activ on
       the right (``ring_narrow.gds``)
     - ``run_drc.py`` as in section 4
     - 8 markers: nmosi.c 3, nmosi.d 1, NW.d 3, NW.a 1
   * - Schematic with the body of MN0 on VSS
     - ``run_lvs.py`` as in section 5
     - ``Comparison mode: FAIL (netlists do not match)``
   * - Band right of the well exactly 2.28 um wide
     - ``signoff extract`` on a copy of the configuration
     - FAIL, ``pnpmpa: 1 in the layout``, MPA missing

8 Findings
==========

8.1 pSD at the cell sides
-------------------------

The kit's cells carry pSD 0.07 um beyond both sides from y = 1.76 to
3.60 um (seen in sg13g2_fill_2, sg13g2_inv_1, sg13g2_nand2_1 and
sg13g2_dfrbpq_1). A pSD of this cell closer than 0.38 um (pSD.b plus that
overhang) to a side gives a pSD.b marker against a kit neighbour. The first drawing of
ISO_ACCEPT had the pSD of MPB 0.27 um from the right side and showed one
pSD.b marker in each neighbour layout. The template has no number for this,
so every slice should keep its pSD 0.38 um from the sides or carry it 0.07 um
beyond them as the kit does.

8.2 Width of the band under a PMOS
----------------------------------

Magic reads thin-oxide p+ on a narrow NWell and nBuLay band as a pnpMPA. A
band is narrow unless a square of 2.28 um fits in it, and Magic tests this by
shrinking by 1.14 um and growing back (kit Magic technology, CIF input,
pnpMPA recognition). A band of exactly 2.28 um vanishes in that test, as the
third control shows, so the band must be wider than 2.28 um. ISO_ACCEPT uses
2.38 um.

8.3 Abutment on a shared VDD rail
---------------------------------

The nBuLay reaches 0.15 um beyond the top edge, because nmosi.b places it
1.24 um above the iso Activ at y = 2.69 um. The sign-off abutment check was
run on the study configuration:

.. code-block:: sh

   signoff run signoff/iso_accept.toml --only abutment

It failed with 7 NBL.b markers, all at VDD rails shared by two rows. Two
causes were seen:

* Where the NWell of two rows merges across a VDD rail and is wider than
  about 3 um, the kit deck adds nBuLay that starts 1.0 um from every NWell
  edge, the well's opening included (kit DRC deck, common derivations). The template ring is 0.85 um on the
  narrow sides (1.24 less 0.39), so the drawn nBuLay ends 0.15 um short of the
  added one. This gave 5 of the 7 markers.
* Tubs of the two rows that are offset sideways leave gaps or notches under
  1.5 um (0.08 um and 0.54 um in the run).

A one-off variant with the narrow rings widened to 1.0 um, built in the
scratch area and not kept, left 2 markers, both from sideways offsets. Two
changes are therefore needed for tub cells in rows that share a VDD rail. The
side rings must be at least 1.0 um wide over the nBuLay (the nBuLay 1.39 um
from the iso Activ at the sides), and the tubs of the two rows must be
aligned in x or kept 1.5 um apart. The sign-off abutment array places cells
at any offset, and the library's sign-off runs this check on every row cell,
so the flip-flops with tubs will meet this failure there.

8.4 Exit status of the kit's LVS script
---------------------------------------

``run_lvs.py`` exits with 0 when the netlists do not match, as the second
control shows. A build step must read its ``Comparison mode`` line.
