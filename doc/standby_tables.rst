.. Written by python -m cestor.standby report from the signoff run; do not edit.

Each bit draws the current below at the chosen sleep levels, in pA with its ratio to the kit flip-flop.

===============  ==============  ==============
Cell             tt              ss
===============  ==============  ==============
CPFF_X1          83.2  (0.205)   399.7  (0.174)
CPFF_X2          99.5  (0.245)   405.8  (0.177)
CPLT_X1          105.7  (0.260)  434.0  (0.189)
sg13g2_dfrbpq_1  406.3           2295.5
===============  ==============  ==============

Each pair of sleep levels gives the currents below, in pA with 0 and 1 stored and the ratio of the worse.

=======  =========  ======================  ======================
Cell     Levels     tt                      ss
=======  =========  ======================  ======================
CPFF_X1  D=0 CLK=0  81.4 / 101.9  (0.251)   353.9 / 449.2  (0.196)
CPFF_X1  D=0 CLK=1  107.4 / 171.9  (0.423)  359.4 / 718.9  (0.313)
CPFF_X1  D=1 CLK=0  67.5 / 83.2  (0.205)    395.0 / 399.7  (0.174)
CPFF_X1  D=1 CLK=1  77.5 / 94.4  (0.232)    516.4 / 520.5  (0.227)
CPFF_X2  D=0 CLK=0  81.9 / 117.9  (0.290)   355.2 / 455.1  (0.198)
CPFF_X2  D=0 CLK=1  107.2 / 188.8  (0.465)  360.4 / 725.0  (0.316)
CPFF_X2  D=1 CLK=0  67.7 / 99.5  (0.245)    396.1 / 405.8  (0.177)
CPFF_X2  D=1 CLK=1  77.5 / 111.2  (0.274)   517.4 / 526.7  (0.229)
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
pass gates N1 to N4 (VBN)  7.0         48.0        7.0         48.0        7.1         47.3
I3 and the SC_FF gate      26.9        16.3        26.8        16.3        39.8        48.7
clock chain on VGND        7.2         7.1         7.2         7.1         17.3        6.0
data inverter on VGND      0.8         3.5         0.9         3.5         0.2         10.0
Q driver on VGND           16.3        6.4         32.7        12.4        16.4        6.3
D and CLK pins             1.0         1.2         1.0         1.2         1.0         1.2
footer share               0.5         52.1        0.5         52.1        0.5         49.3
tub diode                  0.0         99.7        0.0         99.7        0.0         99.7
total                      83.2        399.7       99.5        405.8       105.7       434.0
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
FOOT_TRI  drowsy  2.51      17.5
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
CPLT_X1  tt      0.260
CPFF_X2  tt      0.245
CPFF_X1  tt      0.205
CPLT_X1  ss      0.189
CPFF_X2  ss      0.177
CPFF_X1  ss      0.174
=======  ======  =====

The registers below miss 1% of the kit flip-flop.

=======  ======  =====
Cell     Corner  Ratio
=======  ======  =====
CPLT_X1  tt      0.260
CPFF_X2  tt      0.245
CPFF_X1  tt      0.205
CPLT_X1  ss      0.189
CPFF_X2  ss      0.177
CPFF_X1  ss      0.174
=======  ======  =====

