=============
Layout report
=============

1 Method
========

Every cell is drawn on the kit's CoreSite. Its layout source in
``layout/`` reads the device sizes from the cell's schematic in ``cdl/`` and
the template numbers from ``cestor/template.py``. The template numbers are
typed once, in ``cestor/template.py``, and some of them are copies of numbers
that follow from the kit's rules. ``tests/test_template.py`` checks those
copies against the kit's DRC rule table: the nBuLay span against the iso Activ
span (nmosi.b at both ends), the tub ring width (nmosi.d), the ring's clearance
to Activ (nmosi.c), the nBuLay clearance to N+ Activ (NBL.e), also across the
VSS rail to a kit cell's N+ Activ, the gap between the tubs of two rows that
face each other (at least NBL.b and under NBL.c), the footer fingers' distance
to the NWell edge of a mirrored neighbour row, given by the row height and the
NWell overhang (NW.d1), and the footer's ThickGateOx across the VSS rail
(TGO.c, TGO.e). The other template numbers, such as the rails, taps, pSD
edges and tracks, are not checked against the kit. The layer numbers, and the
rule values that the sources ask for by name, are read at run time from the
kit's layer properties and DRC rule table by ``cestor/kit.py``.

lclayout is the first choice for placing and routing a cell's transistors. Its
technology file ``cestor/tech/lclayout_sg13g2.py`` takes every value from the
same two modules. A cell that lclayout cannot make clean in the kit's DRC is
drawn with ``klayout.db`` through ``cestor/draw.py`` instead. Every cell of
this release is drawn that way, for the reasons in section 2.

2 Cells drawn in klayout.db
===========================

The table below names each cell drawn without lclayout and the reason.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cell
     - Reason
   * - AON_NOR
     - The hv pull-up MP1 (sg13_hv_pmos, 0.4 um gate) sits in series with
       lv devices. lclayout has no notion of gate oxide and shares one Activ
       between the hv and the lv PMOS (TGO.a, TGO.d, Gat.d). A 0.4 um gate on
       the lv gate pitch leaves no legal contact on its outer side, so a
       terminal is left open. lclayout truncates the gate length to whole
       nanometres, which puts Activ and pSD off the 5 nm grid. The thick
       PMOS also needs 0.62 um of NWell around it (NW.c1) and 0.4 um of pSD
       beyond its gate (pSD.i1), which the lv row template does not give.
   * - FOOT_SLP
     - The footer has one hv NMOS with 2 um fingers from y = 0.77 to
       2.77 um and NWell only in a strip along its top edge (y = 3.39 to
       4.17 um) over an n+ tap, a template of its own that lclayout's row
       model (an NMOS and a PMOS row under an NWell) cannot express.
   * - CPFF_X1
     - The pass gates sit in the isolated p-well of the tub, whose NWell
       ring, nBuLay and body tap lclayout cannot draw, and the keeper, MP1
       and the lv devices mix two gate oxides as in AON_NOR. The layout
       source places the tub at the left edge under the pin tracks, then
       I3, I1 and I2, the data inverter, the keeper and the Q driver, and
       routes the long nets on Metal2 lanes across the cell.
   * - CPFF_X2, CPLT_X1
     - As CPFF_X1, from the same source (``cestor/register.py``), which
       draws every register of the family from its schematic.
   * - FOOT_TRI
     - The NWell-free hv switch sits beside a control part with the
       template's NWell, and the two parts share one thick oxide and gate
       rows that lclayout has no notion of. An NWell strip runs along the
       whole top edge, where the kit's cells reach from the row above, so
       that a row above meets no inner NWell edge at any offset (NW.b).

3 lclayout trial on AON_NOR
===========================

AON_NOR was run through lclayout 0.0.18 (klayout module 0.29.12) with
``lclayout --tech cestor/tech/lclayout_sg13g2.py --netlist AON_NOR.sp
--cell AON_NOR``, on a copy of ``cdl/AON_NOR.cdl`` whose models were renamed
NMOS and PMOS (lclayout takes the channel type from the model name). The
result was framed with ``Slice.frame()`` and checked with the kit's
``run_drc.py`` (main and extra rules, one core). The trial scripts are not
part of the project.

The trial results are listed below. The nine density markers (AFil.g,
GFil.g, M1.j to M5.j, TM1.c, TM2.c) are chip-level rules that the kit's own
sg13g2_nor2_1 also shows in a lone run. Signoff does not run them on cells.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Trial
     - lclayout
     - Kit DRC markers after framing
   * - MP1 made lv (lclayout's own test of the technology file)
     - finished in 3.5 s, its LVS passed
     - density only (9)
   * - AON_NOR as drawn (MP1 hv)
     - its LVS failed (Y left open), no GDS
     - with ``--ignore-lvs``: Cnt.g1 5, NW.c1 4, NW.c 2, TGO.a 1, TGO.d 1,
       Gat.d 1, pSD.e 1, pSD.f 1, off-grid 4, density 9

The lv trial shows that the technology file gives clean lv cells. The hv
failures come from lclayout's single gate oxide and single gate pitch, which
the technology file cannot change.
