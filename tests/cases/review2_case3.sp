* review2_case3: VGND bounce from Q discharge, sampled at the clock edge
* ----------------------------------------------------------------------------
* review2_case3.sp    Lumped VGND bounce for a strong and weak footer
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Operating point (1.08 V, 100 MHz)
* ----------------------------------------------------------------------------
.param vdd     = 1.08
.param cvgnd   = 0.4p
.param outputs = 16
.param cload   = 10f
.param edge    = 1n
.param period  = 10n
.param delay   = 50p
.param width   = 100p
.param ramp    = 10p
.param charge  = {outputs * cload * vdd}
.param current = {charge / width}

* ----------------------------------------------------------------------------
* VGND nodes
* ----------------------------------------------------------------------------
* Both footers see the same charge, each on its own VGND node. The pulse
* area is exactly current * width because its ramps are symmetric.
Cweak   vgnd_weak   0  {cvgnd}
Rweak   vgnd_weak   0  540
Iweak   0  vgnd_weak   pulse(0 {current} {edge + delay} {ramp} {ramp} {width - ramp} {2 * period})

Cstrong vgnd_strong 0  {cvgnd}
Rstrong vgnd_strong 0  54
Istrong 0  vgnd_strong pulse(0 {current} {edge + delay} {ramp} {ramp} {width - ramp} {2 * period})

.tran 1p 12n 0 1p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Times are counted from the clock edge, in ps. The limit is 0.1 VDD. The
* strong footer peaks below it, so only the weak one has a crossing.
.control
set num_threads=1
run

let vdd          = 1.08
let edge         = 1n
let limit        = 0.1 * vdd
let weak_ratio   = v(vgnd_weak)   / vdd
let strong_ratio = v(vgnd_strong) / vdd

meas tran weak_peak          max  weak_ratio   from=$&edge to=5n
meas tran strong_peak        max  strong_ratio from=$&edge to=5n
meas tran weak_cross_time    when v(vgnd_weak)=$&limit   fall=1
meas tran weak_next_edge     find weak_ratio   at=11n
meas tran strong_next_edge   find strong_ratio at=11n

let weak_settle_ps = (weak_cross_time - edge) * 1e12
print weak_settle_ps
.endc

.end
