VGND discharge at wake, two CPFF_X1 on one FOOT_SLP
* ----------------------------------------------------------------------------
* vgnd_wake.sp    Wake of the retention pair from sleep
* ----------------------------------------------------------------------------

* The run starts asleep, so the operating point puts VGND at its sleep level.
* Stimulus, loads and the measure follow the retention testbench. The supplies
* are ideal, because VGND is taken against VSS there as well.
.param slew   = 97p
.param ramp   = {slew / 0.6}
.param t_wake = 1n

Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vsc   sc    0  pwl(0 0 {t_wake} 0 {t_wake + ramp} {vdd})
Vscff sc_ff 0  {vdd}
Vclk  clk   0  0
Vda   da    0  {vdd}
Vdb   db    0  0

Xfoot sc vgnd vdd vss FOOT_SLP
Xa    da clk sc_ff qa vss vgnd vdd vss CPFF_X1
Xb    db clk sc_ff qb vss vgnd vdd vss CPFF_X1
Cqa   qa vss 10f
Cqb   qb vss 10f
.ic v(xa.s)={vdd} v(xa.sb)=0 v(xb.s)=0 v(xb.sb)={vdd}

.option abstol=1e-15 method=gear
.tran 1p {t_wake + 3n}
.csparam ramp   = {ramp}
.csparam t_wake = {t_wake}

.control
set num_threads=1
run
let drop = v(vgnd) - v(vss)
let from_wake = time - t_wake
setscale from_wake
let sc_half = ramp / 2
meas tran vgnd_wake find drop at=$&sc_half
let floor = vgnd_wake / 100
meas tran vgnd_low when drop=$&floor fall=1 td=$&sc_half
let wake_discharge_ns = (vgnd_low - sc_half) * 1e9
print wake_discharge_ns
.endc

.end
