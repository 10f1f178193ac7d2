* ----------------------------------------------------------------------------
* hv_nmos_ron.sp    One 1 um hv NMOS at the VGND limit
* ----------------------------------------------------------------------------

Vg   g 0 {vdd}
Vd   d 0 {0.1 * vdd}
XM1  d g 0 0 sg13_hv_nmos w=1u l=0.45u

.control
set num_threads=1
op
let single_ron_kohm_um = v(d) / (-i(vd)) / 1e3
print single_ron_kohm_um
.endc

.end
