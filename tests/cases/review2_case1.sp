* review2_case1: kit gate current with a floating Q input
* ----------------------------------------------------------------------------
* review2_case1.sp    Kit gate supply current, floating versus isolated input
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and corner (ss, 1.08 V, 125 C)
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.param vdd = 1.08

* ----------------------------------------------------------------------------
* Always-on NOR
* ----------------------------------------------------------------------------
* Same devices as cdl/AON_NOR.cdl, with X prefixes because the kit devices
* are subcircuits in ngspice.
.subckt AON_NOR A B Y VDD VSS
XP1 n1 B VDD VDD sg13_hv_pmos w=0.64u l=0.4u  ng=1 m=1
XPA Y  A n1  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNA Y  A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNB Y  B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Q stands in for a floating register output, swept 0 to VDD.
Vq    q    0  0
Vhigh high 0  {vdd}

* ----------------------------------------------------------------------------
* Direct loads, one supply each
* ----------------------------------------------------------------------------
Vinv  vdd_inv  0  {vdd}
Vxor0 vdd_xor0 0  {vdd}
Vand0 vdd_and0 0  {vdd}
Vxor1 vdd_xor1 0  {vdd}
Vand1 vdd_and1 0  {vdd}

Xinv  inv_y  q       vdd_inv  0  sg13g2_inv_1
Xxor0 sum0   q  0    vdd_xor0 0  sg13g2_xor2_1
Xand0 carry0 q  0    vdd_and0 0  sg13g2_and2_1
Xxor1 sum1   q  high vdd_xor1 0  sg13g2_xor2_1
Xand1 carry1 q  high vdd_and1 0  sg13g2_and2_1

* ----------------------------------------------------------------------------
* Isolated loads behind the always-on NOR
* ----------------------------------------------------------------------------
* B of the NOR is SC_FF, which is high in sleep.
Vaon   vdd_aon   0  {vdd}
Visinv vdd_isinv 0  {vdd}
Visha0 vdd_isha0 0  {vdd}
Visha1 vdd_isha1 0  {vdd}

Xaon   q high iso vdd_aon 0  AON_NOR
Xisinv isinv_y  iso        vdd_isinv 0  sg13g2_inv_1
Xisxr0 issum0   iso  0     vdd_isha0 0  sg13g2_xor2_1
Xisan0 iscarry0 iso  0     vdd_isha0 0  sg13g2_and2_1
Xisxr1 issum1   iso  high  vdd_isha1 0  sg13g2_xor2_1
Xisan1 iscarry1 iso  high  vdd_isha1 0  sg13g2_and2_1

.dc Vq 0 {vdd} {vdd / 100}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Currents are drawn from each VDD source, in pA. Level names give the
* input as a fraction of VDD (008 is 0.08 VDD).
.control
set num_threads=1
run

let vdd   = 1.08
let inv   = -i(vinv)  * 1e12
let xor0  = -i(vxor0) * 1e12
let xor1  = -i(vxor1) * 1e12
let ha0   = -(i(vxor0) + i(vand0)) * 1e12
let ha1   = -(i(vxor1) + i(vand1)) * 1e12
let aon   = -i(vaon)   * 1e12
let isinv = -i(visinv) * 1e12
let isha0 = -i(visha0) * 1e12
let isha1 = -i(visha1) * 1e12

foreach block inv xor0 xor1 ha0 ha1 aon isinv isha0 isha1
  foreach level 000 008 020 050
    let at = $level / 100 * vdd
    meas dc {$block}_pa_{$level} find {$block} at=$&at
  end
end

* rise over the grounded-input value
let inv_rise_008  = inv_pa_008  / inv_pa_000
let inv_rise_020  = inv_pa_020  / inv_pa_000
let xor0_rise_008 = xor0_pa_008 / xor0_pa_000
let xor0_rise_020 = xor0_pa_020 / xor0_pa_000
let xor1_rise_008 = xor1_pa_008 / xor1_pa_000
let xor1_rise_020 = xor1_pa_020 / xor1_pa_000
let ha0_rise_008  = ha0_pa_008  / ha0_pa_000
let ha0_rise_020  = ha0_pa_020  / ha0_pa_000
let ha1_rise_008  = ha1_pa_008  / ha1_pa_000
let ha1_rise_020  = ha1_pa_020  / ha1_pa_000
print inv_rise_008 inv_rise_020 xor0_rise_008 xor0_rise_020
print xor1_rise_008 xor1_rise_020 ha0_rise_008 ha0_rise_020
print ha1_rise_008 ha1_rise_020

* isolated path, NOR plus the gates behind it
let path_inv_pa_050 = aon_pa_050 + isinv_pa_050
let path_ha1_pa_050 = aon_pa_050 + isha1_pa_050
print path_inv_pa_050 path_ha1_pa_050
.endc

.end
