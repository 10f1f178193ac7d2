.. Written by python -m cestor.standby report from the signoff run; do not edit.

Each bit draws the current below at the chosen sleep levels, in pA with its ratio to the kit flip-flop.

===============  ==============  ==============
Cell             tt              ss
===============  ==============  ==============
CPFF_X1          94.3  (0.232)   404.1  (0.176)
CPFF_X2          110.6  (0.272)  410.3  (0.179)
CPLT_X1          105.7  (0.260)  434.0  (0.189)
sg13g2_dfrbpq_1  406.3           2295.5
===============  ==============  ==============

Each pair of sleep levels gives the currents below, in pA with 0 and 1 stored and the ratio of the worse.

=======  =========  ======================  ======================
Cell     Levels     tt                      ss
=======  =========  ======================  ======================
CPFF_X1  D=0 CLK=0  92.5 / 114.4  (0.282)   358.3 / 455.8  (0.199)
CPFF_X1  D=0 CLK=1  108.6 / 172.6  (0.425)  360.2 / 720.0  (0.314)
CPFF_X1  D=1 CLK=0  78.7 / 94.3  (0.232)    399.1 / 404.1  (0.176)
CPFF_X1  D=1 CLK=1  78.8 / 95.4  (0.235)    517.2 / 521.5  (0.227)
CPFF_X2  D=0 CLK=0  93.1 / 130.4  (0.321)   359.3 / 461.9  (0.201)
CPFF_X2  D=0 CLK=1  108.5 / 189.2  (0.466)  361.1 / 726.1  (0.316)
CPFF_X2  D=1 CLK=0  79.0 / 110.6  (0.272)   400.1 / 410.3  (0.179)
CPFF_X2  D=1 CLK=1  78.8 / 111.9  (0.276)   518.1 / 527.6  (0.230)
CPLT_X1  D=0 CLK=0  103.8 / 129.3  (0.318)  388.4 / 467.3  (0.204)
CPLT_X1  D=0 CLK=1  107.3 / 166.1  (0.409)  392.9 / 753.2  (0.328)
CPLT_X1  D=1 CLK=0  89.4 / 105.7  (0.260)   429.6 / 434.0  (0.189)
CPLT_X1  D=1 CLK=1  78.2 / 91.5  (0.225)    549.6 / 554.4  (0.242)
=======  =========  ======================  ======================

The worse stored value at the chosen levels splits into the parts below, in pA.

=========================  ==========  ==========  ==========  ==========  ==========  ==========
Part                       CPFF_X1 tt  CPFF_X1 ss  CPFF_X2 tt  CPFF_X2 ss  CPLT_X1 tt  CPLT_X1 ss
=========================  ==========  ==========  ==========  ==========  ==========  ==========
keeper (hv)                0.1         19.1        0.1         19.1        0.1         19.1
P1-2 (lv PMOS on VDD)      23.3        146.4       23.3        146.4       23.3        146.4
pass gates N1 to N4 (VBN)  7.0         48.1        7.0         48.1        7.1         47.3
I3 and the SC_FF gate      27.5        16.9        27.4        16.8        39.8        48.7
clock chain on VGND        17.9        10.6        17.9        10.6        17.3        6.0
data inverter on VGND      0.6         2.5         0.7         2.5         0.2         10.0
Q driver on VGND           16.3        6.4         32.7        12.5        16.4        6.3
D and CLK pins             1.0         1.2         1.0         1.2         1.0         1.2
footer share               0.5         53.4        0.5         53.4        0.5         49.3
tub diode                  0.0         99.7        0.0         99.7        0.0         99.7
total                      94.3        404.1       110.6       410.3       105.7       434.0
=========================  ==========  ==========  ==========  ==========  ==========  ==========

The isolation gate on each Q draws the current below, in pA a bit.

==================================  ====  ====
Cell                                tt    ss
==================================  ====  ====
AON_NOR (B high, A 0.8 to 1.0 VDD)  38.8  17.2
==================================  ====  ====

The footers leak as below in each mode, in pA per um of switch.

========  ======  ========  ========
Slice     Mode    tt        ss
========  ======  ========  ========
FOOT_SLP  active  -5.2e-07  2.26e-06
FOOT_SLP  sleep   0.0395    4.17
FOOT_TRI  active  0.0007    0.0933
FOOT_TRI  drowsy  3.02      23.3
FOOT_TRI  sleep   0.0442    5.21
========  ======  ========  ========

The kit flip-flop with RESET_B high, as the mean of its eight states in pA, compares with its Liberty as below.

======  =========  =======  =====
Corner  Simulated  Liberty  Ratio
======  =========  =======  =====
tt      406.3      452.7    0.897
ss      2295.5     2329.8   0.985
======  =========  =======  =====

The registers below miss 5% of the kit flip-flop.

=======  ======  =====
Cell     Corner  Ratio
=======  ======  =====
CPFF_X2  tt      0.272
CPLT_X1  tt      0.260
CPFF_X1  tt      0.232
CPLT_X1  ss      0.189
CPFF_X2  ss      0.179
CPFF_X1  ss      0.176
=======  ======  =====

The registers below miss 1% of the kit flip-flop.

=======  ======  =====
Cell     Corner  Ratio
=======  ======  =====
CPFF_X2  tt      0.272
CPLT_X1  tt      0.260
CPFF_X1  tt      0.232
CPLT_X1  ss      0.189
CPFF_X2  ss      0.179
CPFF_X1  ss      0.176
=======  ======  =====

