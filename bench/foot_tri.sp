FOOT_TRI mode levels, on-resistance, leakage and wake
* ----------------------------------------------------------------------------
* foot_tri.sp    Tri-modal footer levels, on-resistance, leakage and wake
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------- timing ---

.param period = 10n
.param slew   = 97p
.param ramp   = {slew / 0.6}
.param t_wait = {2 * period}
.param t_wake = 1n
.param t_stop = {t_wake + t_wait + period}

* --------------------------------------------------------------- controls ---

* The mode line runs from 0 (active) through 1 (sleep) to 2 (drowsy). SLEEP
* follows it up to 1 and DROWSY from 1 to 2. The levels come from one DC
* sweep of the line, so each point starts from the last and the keepers stay
* latched; an operating point found in sleep from scratch settles at the
* keeper's metastable point. With wake = 1 the line falls from 1 to 0 at
* t_wake, as SLEEP does when the sequencer wakes the column.
.param wake = 0

Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vmode  mode   0  dc 0 pwl(0 1 {t_wake} 1 {t_wake + ramp} {1 - wake})
Bsleep sleep  0  v = {vdd} * min(max(v(mode), 0), 1)
Bdrow  drowsy 0  v = {vdd} * min(max(v(mode) - 1, 0), 1)

* ------------------------------------------------------------------ cells ---

* Two CPFF_X1 bits on VGND are the gated load, as in the retention bench.
* SC_FF stays high, as it does through sleep, drowsy and the wait after a
* wake, and CLK and D are held low. The slice has its own VDD source, which
* carries only its control part.
Vddf   vddf   0  {vdd}
Xfoot  sleep drowsy vgnd vddf vss FOOT_TRI
Xa     d clk sc_ff qa vss vgnd vdd vss CPFF_X1
Xb     d clk sc_ff qb vss vgnd vdd vss CPFF_X1
Cqa    qa vss 10f
Cqb    qb vss 10f
Vscff  sc_ff 0  {vdd}
Vclk   clk   0  0
Vd     d     0  0

.nodeset v(xa.s)=0 v(xa.sb)={vdd} v(xb.s)={vdd} v(xb.sb)=0
.ic      v(xa.s)=0 v(xa.sb)={vdd} v(xb.s)={vdd} v(xb.sb)=0

* A second slice with VGND forced gives the on-resistance in active mode,
* 50 mV above VSS or 0.1 VDD with at_limit = 1, and the off leakage in
* sleep (off = 1) with VGND at VDD.
.param drop     = 0.05
.param at_limit = 0
.param off      = 0
.param forced   = {(1 - off) * (at_limit * 0.1 * vdd + (1 - at_limit) * drop) + off * vdd}

Vsleepr sleepr 0  {off * vdd}
Vvgndr  vgndr  0  {forced}
Xron    sleepr vss vgndr vdd vss FOOT_TRI

* A third slice on its own sources gives the leakage in each mode. Its VGND
* is forced to VSS when active, to VDD in sleep and to the level that the
* mode sweep finds in drowsy mode.
.param sleep_share  = 0
.param drowsy_share = 0
.param vgnd_share   = 0

Vddl     vddl     0  {vdd}
Vsleepl  sleepl   0  {sleep_share * vdd}
Vdrowsyl drowsyl  0  {drowsy_share * vdd}
Vvgndl   vgndl    0  {vgnd_share * vdd}
Xleak    sleepl drowsyl vgndl vddl vss FOOT_TRI

* --------------------------------------------------------------- analysis ---

* The sleep level is set by a few pA of leakage, near the default abstol.
.option abstol=1e-15
.csparam ramp   = {ramp}
.csparam t_wait = {t_wait}
.csparam t_wake = {t_wake}
.csparam t_stop = {t_stop}

* ---------------------------------------------------------------- figures ---

.control
set num_threads=1

* gate width of MS
let gate_um = 40

* levels in the three modes, and the supply current of the control part.
* The sweep takes fine steps; where a step fails to converge ngspice starts
* again from scratch, and the keepers can land at their metastable point.
* That voids the run rather than giving a level with Q drivers half on.
dc vmode 0 2 0.01
let supply = v(vdd)[0]
let held   = min(vecmin(v(xa.sb) - v(xa.s)), vecmin(v(xb.s) - v(xb.sb))) / supply
if held lt 0.5
  echo "Error: a keeper lost its state in the mode sweep"
end
meas dc vgnd_active find v(vgnd) at=0
meas dc vgnd_sleep  find v(vgnd) at=1
meas dc vgnd_drowsy find v(vgnd) at=2
meas dc idd_sleep   find i(vddf) at=1
meas dc idd_drowsy  find i(vddf) at=2
let vgnd_active_ratio   = vgnd_active / supply
let vgnd_sleep_ratio    = vgnd_sleep / supply
let vgnd_drowsy_ratio   = vgnd_drowsy / supply
let vgnd_mode_gap_ratio = vgnd_sleep_ratio - vgnd_drowsy_ratio
let sleep_control_pa    = -idd_sleep * 1e12
let drowsy_control_pa   = -idd_drowsy * 1e12
* the active level is a DC point with leakage only, so it is not judged
print vgnd_active_ratio
print vgnd_sleep_ratio
print vgnd_drowsy_ratio
print vgnd_mode_gap_ratio
print sleep_control_pa
print drowsy_control_pa
set drowsy_level = $&vgnd_drowsy_ratio

* on-resistance at 50 mV and at the VGND limit of 0.1 VDD
op
let ron_ohm     = v(vgndr) / (-i(vvgndr))
let ron_kohm_um = ron_ohm * gate_um / 1e3
print ron_ohm
print ron_kohm_um
alterparam at_limit = 1
reset
op
let ron_limit_kohm_um = v(vgndr) / (-i(vvgndr)) * gate_um / 1e3
print ron_limit_kohm_um

* off leakage
alterparam off = 1
reset
op
let leak_pa    = -i(vvgndr) * 1e12
let leak_pa_um = leak_pa / gate_um
print leak_pa
print leak_pa_um

* wake from sleep, timed from the middle of the SLEEP fall
alterparam wake = 1
reset
tran 5p $&t_stop
let supply    = v(vdd)[0]
let gs_high   = 0.9 * supply
let vgnd_low  = 0.1 * supply
let from_wake = time - t_wake - ramp / 2
setscale from_wake
meas tran wake_gs   when v(xfoot.gs)=$&gs_high rise=1
meas tran wake_vgnd when v(vgnd)=$&vgnd_low fall=1
meas tran vgnd_read find v(vgnd) at=$&t_wait
setscale time
let wake_gs_ns         = wake_gs * 1e9
let wake_vgnd_ns       = wake_vgnd * 1e9
let vgnd_restore_ratio = vgnd_read / supply
print wake_gs_ns
print wake_vgnd_ns
print vgnd_restore_ratio

* Leakage in each mode is the current drawn from VDD, from SLEEP and DROWSY
* when they are high and from VGND, per um of MS. In drowsy mode most of it
* is the clamp current that the two bits' leakage sets at the drowsy level.
alterparam sleep_share = 0
alterparam drowsy_share = 0
alterparam vgnd_share = 0
reset
op
let leak_active_pa_um = -(i(vddl) + i(vvgndl)) * 1e12 / gate_um
print leak_active_pa_um

alterparam sleep_share = 1
alterparam vgnd_share = 1
reset
op
let leak_sleep_pa_um = -(i(vddl) + i(vsleepl) + i(vvgndl)) * 1e12 / gate_um
print leak_sleep_pa_um

alterparam drowsy_share = 1
alterparam vgnd_share = $drowsy_level
reset
op
let leak_drowsy_pa_um = -(i(vddl) + i(vsleepl) + i(vdrowsyl) + i(vvgndl)) * 1e12 / gate_um
print leak_drowsy_pa_um
.endc

.end
