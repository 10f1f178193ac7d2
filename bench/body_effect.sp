Body effect of sg13_lv_nmos with its body apart from the source
* ----------------------------------------------------------------------------
* body_effect.sp    Isolated NMOS body effect at tt
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25

.param width  = 0.63u
.param length = 0.13u
.param vdd    = 1.2

* The threshold is read where Id reaches 100 nA times W/L in saturation.
.csparam width  = {width}
.csparam length = {length}

* ------------------------------------------------------------- device ---

XMN0 d g s b sg13_lv_nmos w={width} l={length} ng=1 m=1

VD d 0 {vdd}
VG g 0 {vdd}
VS s 0 0
VB b 0 0

* -------------------------------------------------------------- runs ---

.control
set num_threads=1
let icrit = -100e-9 * width / length
set icrit = $&icrit

foreach vsb 0 0.3
  alter vb dc = -$vsb
  alter vg dc = 1.2
  op
  set id_vgs1p2_{$vsb} = $&i(vd)
  alter vg dc = 0.6
  op
  set id_vgs0p6_{$vsb} = $&i(vd)
  dc vg 0 1.2 0.001
  meas dc vth when vd#branch=$icrit
  set vth_{$vsb} = $&vth
end

let id_vsb0_vgs1p2     = -$id_vgs1p2_0
let id_vsb0p3_vgs1p2   = -$id_vgs1p2_0.3
let id_ratio_vgs1p2    = id_vsb0p3_vgs1p2 / id_vsb0_vgs1p2
let id_vsb0_vgs0p6     = -$id_vgs0p6_0
let id_vsb0p3_vgs0p6   = -$id_vgs0p6_0.3
let id_ratio_vgs0p6    = id_vsb0p3_vgs0p6 / id_vsb0_vgs0p6
let vth_vsb0           = $vth_0
let vth_vsb0p3         = $vth_0.3
let vth_shift          = vth_vsb0p3 - vth_vsb0

print id_vsb0_vgs1p2 id_vsb0p3_vgs1p2 id_ratio_vgs1p2
print id_vsb0_vgs0p6 id_vsb0p3_vgs0p6 id_ratio_vgs0p6
print vth_vsb0 vth_vsb0p3 vth_shift
quit
.endc

.end
