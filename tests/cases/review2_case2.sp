* review2_case2: off pass-gate leakage, single versus stacked
* ----------------------------------------------------------------------------
* review2_case2.sp    Off lv NMOS leakage, one device and two stacked
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and corner (ss, 1.08 V, 125 C)
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd  = 1.08
.param drop = 0

* ----------------------------------------------------------------------------
* Off devices, gates and bodies at 0
* ----------------------------------------------------------------------------
* Each drain sits at VDD - drop, the level of a floating DB. The stack has
* its own copy of the drain supply so both currents are read in one run.
Vsingle dsingle 0  {vdd - drop}
Vstack  dstack  0  {vdd - drop}

Xsingle dsingle 0 0   0  sg13_lv_nmos w=1.26u l=0.13u ng=2 m=1
Xupper  dstack  0 mid 0  sg13_lv_nmos w=1.26u l=0.13u ng=2 m=1
Xlower  mid     0 0   0  sg13_lv_nmos w=1.26u l=0.13u ng=2 m=1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The kit corners are parameter sets, so tt is reached by altering the lv
* NMOS set and the temperature. A .lib inside .if is not honoured by ngspice.
.control
set num_threads=1

op
let ss_single_pa = -i(vsingle) * 1e12
let ss_stack_pa  = -i(vstack)  * 1e12
let ss_ratio     = ss_single_pa / ss_stack_pa
let ss_mid_v     = v(mid)
print ss_single_pa ss_stack_pa ss_ratio ss_mid_v

alterparam drop = 0.1
reset
op
let ss_single_drop_pa = -i(vsingle) * 1e12
let ss_stack_drop_pa  = -i(vstack)  * 1e12
print ss_single_drop_pa ss_stack_drop_pa

* tt, 1.20 V, 25 C
alterparam vdd  = 1.20
alterparam drop = 0
alterparam sg13g2_lv_nmos_ctl      = 1.2080
alterparam sg13g2_lv_nmos_rsw1     = 0.7200
alterparam sg13g2_lv_nmos_muew     = 0.8500
alterparam sg13g2_lv_nmos_dphibo   = 0.9915
alterparam sg13g2_lv_nmos_dphibl   = 0.9693
alterparam sg13g2_lv_nmos_dphibw   = 0.9749
alterparam sg13g2_lv_nmos_dphiblw  = 0.9754
alterparam sg13g2_lv_nmos_themuo   = 0.8757
alterparam sg13g2_lv_nmos_thesatl  = 0.7850
alterparam sg13g2_lv_nmos_thesatw  = 1.5000
alterparam sg13g2_lv_nmos_thesatlw = 0.6127
alterparam sg13g2_lv_nmos_toxo     = 1.0000
alterparam sg13g2_lv_nmos_toxovo   = 1.0000
alterparam sg13g2_lv_nmos_cjorbot  = 1.0000
alterparam sg13g2_lv_nmos_cjorsti  = 1.0000
alterparam sg13g2_lv_nmos_cjorgat  = 1.0000
reset
option temp=25
op
let tt_single_pa = -i(vsingle) * 1e12
let tt_stack_pa  = -i(vstack)  * 1e12
let tt_ratio     = tt_single_pa / tt_stack_pa
print tt_single_pa tt_stack_pa tt_ratio

alterparam drop = 0.1
reset
option temp=25
op
let tt_single_drop_pa = -i(vsingle) * 1e12
let tt_stack_drop_pa  = -i(vstack)  * 1e12
print tt_single_drop_pa tt_stack_drop_pa
.endc

.end
