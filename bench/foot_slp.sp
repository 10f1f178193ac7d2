FOOT_SLP on-resistance and off leakage
* ----------------------------------------------------------------------------
* foot_slp.sp    Footer slice on-resistance and off leakage
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- stimulus ---

* With on = 1 the switch is driven from VDD and VGND is held 50 mV above VSS,
* or 0.1 VDD above it with at_limit = 1.
* With on = 0 SC is grounded and VGND is raised to VDD.
.param on   = 1
.param drop = 0.05
.param at_limit = 0

Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vsc   sc   0  {on * vdd}
Vvgnd vgnd 0  {on * (at_limit * 0.1 * vdd + (1 - at_limit) * drop) + (1 - on) * vdd}

Xfoot sc vgnd vdd vss FOOT_SLP

* ---------------------------------------------------------------- figures ---

.control
set num_threads=1

* gate width of MS
let gate_um = 40

* on-resistance at 50 mV
op
let ron_ohm     = v(vgnd) / (-i(vvgnd))
let ron_kohm_um = ron_ohm * gate_um / 1e3
print ron_ohm
print ron_kohm_um

* on-resistance at the VGND limit of 0.1 VDD
alterparam at_limit = 1
reset
op
let ron_limit_kohm_um = v(vgnd) / (-i(vvgnd)) * gate_um / 1e3
print ron_limit_kohm_um

* off leakage
alterparam on = 0
reset
op
let leak_pa    = -i(vvgnd) * 1e12
let leak_pa_um = leak_pa / gate_um
print leak_pa
print leak_pa_um

* Leakage in each mode is the current drawn from VDD, from SC when it is high
* and from VGND, per um of MS. VGND sits at VSS when active and at VDD in
* sleep.
alterparam on = 1
alterparam at_limit = 0
alterparam drop = 0
reset
op
let leak_active_pa_um = -(i(vdd) + i(vsc) + i(vvgnd)) * 1e12 / gate_um
print leak_active_pa_um
alterparam on = 0
reset
op
let leak_sleep_pa_um = -(i(vdd) + i(vvgnd)) * 1e12 / gate_um
print leak_sleep_pa_um
.endc

.end
