======================
Isolated NMOS in a tub
======================

1 Structure
===========

ISO_ACCEPT is a slice of 19 sites (9.12 um by 3.78 um) on the kit's
CoreSite. It holds one sg13_lv_nmos in an isolated p-well, the p+ tap of that
well and two lv PMOS. The well is closed below by nBuLay and on every side by
an NWell ring drawn over the nBuLay, and its body is the net VBN. Rails, pin
tracks and NWell follow the slice template, and the tub is the template's T2
(section 9). The tub is drawn by ``Slice.tub()`` and its tap by
``Slice.tub_tap()``, which read every number from the template and the kit's
rule table. Like every cell with a tub, the slice is a block for sign-off
(row = false) and abuts its own kind only aligned.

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
     - 1.00 to 6.48
     - 0.82 to 4.08
     - 1.0 from the sides (NBL.e)
   * - NWell opening over the well
     - 2.00 to 4.10
     - 1.67 to 3.08
     - 0.39 from iso Activ (nmosi.c)
   * - Iso Activ (tap, MN0)
     - 2.39 to 3.71
     - 2.06 to 2.69
     - 1.24 inside nBuLay below (nmosi.b)
   * - NWell ring over nBuLay
     - 1.00 left, 2.38 right
     - 0.85 below, 1.00 above
     - 1.0 where the derived band reaches (section 9)
   * - MPA p+ Activ
     - 4.41 to 5.22
     - 2.10 to 3.22
     - on a band wider than 2.28
   * - MPB p+ Activ
     - 7.53 to 8.34
     - 2.10 to 3.22
     - 1.05 from nBuLay
   * - MPB pSD
     - 7.35 to 8.52
     - 1.80 to 3.52
     - 0.60 from the right side (section 8.1)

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
     - KLayout 0.30.8, kit deck, main and extra rules
     - pass
     - no marker on the cell and on the arrays of the placement rule. Each
       control island fails on its named rule, except the pair offset by
       2.88 um (section 9)
   * - Kit LVS
     - KLayout 0.30.8, kit LVS deck, deep mode
     - pass
     - netlists match, MN0 extracted as sg13_lv_nmos with body VBN
   * - Sign-off LVS
     - signoff 1.6c (Magic 8.3.629, Netgen 1.5.321)
     - pass
     - 3 devices and 10 ports match, MN0 body on VBN, MPA and MPB are
       sg13_lv_pmos

All four steps pass, so the fallback of the plan (pass gates in the common
p-well with the body on VSS) is not called for by this study. A Magic
extraction of the slice under rows of sg13g2_inv_1 gives every PMOS as
sg13_lv_pmos, and under sg13g2_tiehi it gives a pnpMPA (section 9.3).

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

The run printed ``Rule nmosi.b: 0 error(s)`` for nmosi.b, c, d, f and g and
for NBL.a, and its log shows NBL.b to NBL.f executed. The report has no
marker. The abutment arrays are checked with the same command and are
described in section 9.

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

   build/venv/bin/python -m cestor.lef --block build/gds/ISO_ACCEPT.gds cdl/ISO_ACCEPT.cdl \
       ISO_ACCEPT build/acceptance/ISO_ACCEPT.lef
   signoff extract signoff/iso_accept.toml ISO_ACCEPT
   signoff run signoff/iso_accept.toml --only lvs,drc

The extraction wrote these device lines. MN0 has its body on VBN, and both
PMOS come back as sg13_lv_pmos, with no pnpMPA:

.. code-block:: text

   X0 ZA A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
   X1 ZB B VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
   X2 D G VGND VBN sg13_lv_nmos ad=0.2142p pd=1.94u as=0.2142p ps=1.94u w=0.63u l=0.13u pre_layout=0

The run printed ``PASS lvs 2 of 2 items passed`` (``3 devices and 10 ports
match``, port order as configured) and ``PASS drc 1 of 1 items passed``. Its
verdict is ``SIGNOFF PARTIAL``, because ``--only`` left the other checks out.

7 Controls
==========

Five broken copies were checked to show that each step can fail. Each was
refused, as listed below. The broken layouts are written next to the test
layouts in ``build/acceptance/controls`` and ``build/acceptance/magic_controls``.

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
   * - The same slice under a flipped row of sg13g2_inv_1
       (``band_exact_inv_row.gds``)
     - Magic, as in section 9.3
     - ``pnpmpa 1``, 8 of the 9 PMOS as sg13_lv_pmos
   * - The correct slice under a flipped row of sg13g2_tiehi
       (``tiehi_row.gds``)
     - Magic, as in section 9.3
     - ``pnpmpa 1``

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

The first drawing of the slice had a ring of 0.85 um on its narrow sides and
its nBuLay up to y = 3.93 um. Signoff's abutment check placed it at every
offset in rows that share a VDD rail and found 7 NBL.b markers there. Five
came from the nBuLay that the kit deck derives under merged NWell, which
starts 1.0 um inside every NWell edge and opening and so left a 0.15 um gap to
the drawn nBuLay. Two came from tubs offset sideways. Template T2 and the
placement rule of section 9 answer both causes, and the slice is now a block
that signoff no longer pairs at any offset.

8.4 Exit status of the kit's LVS script
---------------------------------------

``run_lvs.py`` exits with 0 when the netlists do not match, as the second
control shows. A build step must read its ``Comparison mode`` line.

9 Placement rule
================

9.1 Rule and reason
-------------------

A cell with a tub is a bit slice that only the column tiler places. Beside
any cell and across a VSS rail it may face anything, and a second tub across
VSS needs the VDD rails of both rows joined by metal. Across a VDD rail it may
face a tub slice aligned with it in x, or a cell whose N+ Activ (except its
VDD tap) stays 1.0 um or more below the tub's nBuLay and whose thin-oxide p+
Activ stays off it. In the frame of the cell across the rail the nBuLay
starts at y = 3.48 um. Footer and DECAP slices, whose N+ Activ runs up to
y = 2.77 um, never face a tub across VDD, and neither do kit cells with thin
p+ up to y = 3.60 um, such as sg13g2_tiehi and sg13g2_dfrbpq_1.

The kit's DRC deck derives nBuLay from NWell by sizing it by -1.495 um and
then by +0.495 um, and joins the result with the drawn nBuLay before it
judges NBL.a to NBL.f (IHP-SG13G2 DRC rule deck, common derivations, nBuLay,
and table 5.3 nBuLay). Two rows that share a VDD rail merge their NWell, so a
band of derived nBuLay runs along the rail, 1.0 um inside every NWell edge
and every opening. The tub merges with that band only if its NWell ring is
1.0 um wide wherever the band reaches it, which is why T2 has rings of 1.0 um
on the sides and the top and carries its nBuLay up to y = 4.08 um, 0.30 um
past the top edge. Below the opening the ring stays at 0.85 um, because the
derivation never reaches there and the nBuLay must keep NBL.e to the kit
cells' N+ Activ across the VSS rail.

Two tubs across a VDD rail have openings only 1.40 um apart, so no band forms
between them. When they are offset in x, the band beside the lower tub stops
at the upper tub's edge and leaves a notch as wide as the offset, which NBL.b
(1.5 um) refuses, and at some offsets the overlap of the two nBuLays breaks
NBL.a. Aligned tubs merge into one nBuLay and are clean. A footer across VDD
meets the 0.30 um of nBuLay past the tub's top edge 0.71 um from its N+
Activ, under the 1.0 um of NBL.e.

The kit's DRC passes thin p+ over that part of the nBuLay, but Magic does
not. Magic reads thin-oxide p+ on NWell and nBuLay as a pnpMPA where the band
vanishes when it is shrunk and grown by 1.14 um (kit Magic technology, CIF
input, pnpMPA recognition), and the 0.30 um of nBuLay past the edge is such a
band. A kit cell whose thin p+ Activ reaches y = 3.60 um puts 0.12 um of it
on the band when flipped across VDD.

9.2 Kit DRC on abutment arrays
------------------------------

``layout/ISO_ACCEPT.py`` writes two array layouts next to the slice, each a
row of islands 10 um apart with its expected result in a list beside it
(``NAME.islands.json``). Rows alternate in flip and share their rails, every
row starts and ends with sg13g2_fill_8 so that the wells continue as in a
placed block, and the VDD rails of each island are joined by a Metal2 strap
unless the island says otherwise. The runs were made by ``make accept-drc``:

.. code-block:: sh

   build/venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --mp=1 --no_density --path=build/acceptance/arrays.gds --topcell=ARRAYS \
       --run_dir=build/acceptance/drc/arrays
   build/venv/bin/python -m cestor.markers build/acceptance/drc/arrays/arrays_ARRAYS_full.lyrdb \
       build/acceptance/arrays.islands.json

and the same for ``controls``, whose judgement also reads the listed misses
from ``signoff/pending``. ``cestor.markers`` assigns every marker to its
island by position and fails on a marker outside every island, on a marker
in a clean island, and on a control island that misses one of its rules or
shows another. A row ``acceptance:drc:ISLAND`` in ``signoff/pending``
excuses only a missing rule, and fails once the island gives its expected
result. The islands of ``arrays`` are listed below. Each must be
clean.

.. list-table::
   :header-rows: 1
   :widths: 18 58 12 12

   * - Island
     - Rows
     - Markers
     - Result
   * - kit_fill_2, kit_inv_1, kit_dfrbpq_1
     - Row 0: abutted slices between two copies of the kit cell. Rows -1
       and 1: the kit cell tiled and flipped, across VSS and across VDD. The
       slice (19 sites) shares no factor with the kit cell's width (2, 3
       and 27 sites), so its 2, 3 and 27 copies meet the kit cell at every
       0.48 um offset.
     - 0
     - clean
   * - self
     - Rows 0 and 1: 19 slices aligned across VDD. Row -1: 19 slices,
       each followed by sg13g2_fill_1, flipped across VSS, so the slices
       below meet those above at every offset.
     - 0
     - clean

The islands of ``controls`` are pairs that the rule forbids. They are
listed below with the rules that each must show.

.. list-table::
   :header-rows: 1
   :widths: 22 44 16 18

   * - Island
     - Rows
     - Must fail on
     - Markers
   * - over_vdd_1
     - the slice, and a second one flipped over it across VDD, 0.48 um to
       the right
     - NBL.b
     - NBL.b 1
   * - over_vdd_6
     - the same, 2.88 um to the right
     - NBL.b
     - none (listed miss)
   * - footer_over_vdd
     - FOOT_SLP flipped over the slice across VDD
     - NBL.e
     - NBL.e 1
   * - stack4
     - four rows of the slice with the VDD rails not joined
     - NBL.c
     - NBL.c 1, NBL.d 1, NW.b1 1

The layout also places the second slice at every other offset from 0.96 to
8.64 um, and these islands are only recorded. The slice over itself fails on
NBL.b at 0.48 to 2.40 um and on NBL.a at 4.80 um, where the nBuLays overlap
by 0.68 um, and is clean at 2.88 to 4.32 um and from 5.28 um up. The failing offsets follow the width of the tub
and of its rings. The slice carries a band of 2.38 um right of its well for
MPA, where the plan's table was set on a tub of 6.30 um with rings of 1.0 um
on both sides. The pair at 2.88 um is therefore a miss of the expected
result, and it stays listed in ``signoff/pending`` as
``acceptance:drc:over_vdd_6``. The rule forbids every offset, clean or not,
because a clean offset of one slice fails for another.

9.3 Magic extraction under rows of inverters
--------------------------------------------

The slice was placed under a row of sg13g2_inv_1 flipped across VDD, with the
inverters shifted by 0, 1 and 2 sites (``inv_row_0`` to ``inv_row_2``). The
layouts are written flat, because Magic applies the kit's input rules cell by
cell, and a kit cell read as a cell of its own would never see the slice's
nBuLay. ``make accept-magic`` extracts each with the kit's start-up file and
counts the devices:

.. code-block:: sh

   CESTOR_GDS=build/acceptance/magic/inv_row_0.gds CESTOR_TOP=INV_ROW_0 \
   CESTOR_OUT=build/acceptance/extract/inv_row_0 \
       magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       cestor/tech/extract_devices.tcl
   build/venv/bin/python -m cestor.devices build/acceptance/extract/inv_row_0/INV_ROW_0.spice --pmos 9

Each layout holds 7 inverters and the slice's two PMOS. Each came back as
``sg13_lv_nmos 8, sg13_lv_pmos 9`` with no pnp. The thin p+ of sg13g2_inv_1
stops at y = 3.195 um, below the nBuLay past the tub's edge. Two controls
show that the step sees a pnp (section 7). The slice with a band of exactly
2.28 um under the same row came back with ``pnpmpa 1`` and 8 PMOS. The
correct slice under a flipped row of sg13g2_tiehi, whose thin p+ reaches
y = 3.60 um, came back with ``pnpmpa 1``. sg13g2_dfrbpq_1 has thin p+ up to
the same height and passes the kit's DRC across VDD at every offset (island
``kit_dfrbpq_1``), so the rule of section 9.1 keeps such cells from facing a
tub across VDD although the DRC allows them.

9.4 Tub slices
--------------

``make tub-arrays`` builds the same clean arrays and inverter rows from each
drawn tub slice (``python -m cestor.tub_arrays``), runs the kit's DRC on the
arrays and extracts the rows with Magic. For CPFF_X1 (52 sites) every island
(``kit_fill_2``, ``kit_inv_1``, ``kit_dfrbpq_1``, ``self``) had no marker,
and each of the three rows came back with 26 sg13_lv_pmos, the 18 inverters'
and the slice's 8, and no pnp.

9.5 Run time
------------

The acceptance stage of ``.ci/run`` (``make acceptance accept-controls``) took
4.5 minutes on a fresh clone with the run held to two cores
(``taskset -c 0,1 bash .ci/run``, commit "Tests extract the netlists they
read"). Its kit DRC runs took 26 s for the slice, 52 s for ``arrays``, 33 s
for ``controls`` and 90 s for the CPFF_X1 arrays of ``make tub-arrays``, and
each Magic extraction took about one second.

With the tub arrays of CPFF_X2 and CPLT_X1 and the footer arrays added, the
stage took 14.0 minutes on two cores with its kit DRC runs one after another.
It now runs its parts in a sub-make with two jobs, and every kit DRC run holds
one of two lanes (``cestor/tech/lane.py``), because the extra-rule deck
crashed once with seven runs at once. The stage then took 7.4 minutes on two
cores (``taskset -c 2,3 make acceptance accept-controls`` in the checkout on
2026-12-20), the footer arrays' 310 s of kit DRC beside the three tub
arrays' 100 s each.
