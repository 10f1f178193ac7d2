CPFF and CPLT writes with the shortest pulse against sg13g2_dfrbpq_1
* ----------------------------------------------------------------------------
* write.sp    Retention register writes and clock-to-Q
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------- timing ---

* Every edge writes D. The first edge sets the kit flip-flop to 0, the second
* writes 1 and the third writes 0, each from the opposite stored value. The
* long high time leaves the write pulse to the cell. The latch has its own D,
* which changes while GATE is low, so that each GATE rise writes.
.param period = 10n
.param high   = 5n
.param slew   = 97p
.param ramp   = {slew / 0.6}
.param load   = 23.4f
.param t_edge = 1n
.param t_set  = 2n
.param t_late = {t_edge + high + 2n}
.param t_stop = {t_edge + 3 * period}

* --------------------------------------------------------------- supplies ---

* VGND is held at VSS, as it is in the active state with an ideal footer
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vscff sc_ff 0  0

* --------------------------------------------------------------- stimulus ---

* The kit's Liberty takes slew from 20% to 80%, so each ramp is slew / 0.6.
Vclk  clk   0  pulse(0 {vdd} {t_edge} {ramp} {ramp} {high} {period})
Vd    d     0  pwl(0 0
+ {t_set}              0      {t_set + ramp}              {vdd}
+ {t_set + period}     {vdd}  {t_set + period + ramp}     0)
Vdl   dl    0  pwl(0 0
+ {t_late}             0      {t_late + ramp}             {vdd}
+ {t_late + period}    {vdd}  {t_late + period + ramp}    0)

* ------------------------------------------------------------------ cells ---

Xcpff_x1 d clk sc_ff q_cpff_x1 vss vss vdd vss CPFF_X1
Cq_cpff_x1 q_cpff_x1 vss {load}
.ic v(xcpff_x1.s)=0 v(xcpff_x1.sb)={vdd}

Xcpff_x2 d clk sc_ff q_cpff_x2 vss vss vdd vss CPFF_X2
Cq_cpff_x2 q_cpff_x2 vss {load}
.ic v(xcpff_x2.s)=0 v(xcpff_x2.sb)={vdd}

* CPLT_X1 takes the clock as GATE
Xcplt_x1 dl clk sc_ff q_cplt_x1 vss vss vdd vss CPLT_X1
Cq_cplt_x1 q_cplt_x1 vss {load}
.ic v(xcplt_x1.s)=0 v(xcplt_x1.sb)={vdd}

* reference, RESET_B high
Xkit q_kit clk d vdd vdd vss sg13g2_dfrbpq_1
Cq_kit q_kit vss {load}

* --------------------------------------------------------------- analysis ---

.tran 10p {t_stop}

.csparam supply = {vdd}
.csparam period = {period}
.csparam t_edge = {t_edge}

* ---------------------------------------------------------------- figures ---

.control
set num_threads=1
run

let half     = supply / 2
let restored = 0.9 * supply

* edges of the writes of 1 and 0, and the ends of their cycles
let edge1 = t_edge + period
let edge0 = t_edge + 2 * period
let end1  = edge0 - 0.1n
let end0  = edge0 + period - 0.1n

* kit flip-flop
meas tran kit_rise trig v(clk) val=$&half rise=2 targ v(q_kit) val=$&half rise=1 td=$&edge1
meas tran kit_fall trig v(clk) val=$&half rise=3 targ v(q_kit) val=$&half fall=1 td=$&edge0
let clk_q_rise_ps_kit = kit_rise * 1e12
let clk_q_fall_ps_kit = kit_fall * 1e12
let kit_ps            = max(clk_q_rise_ps_kit, clk_q_fall_ps_kit)

* CPFF_X1
meas tran restore1_cpff_x1 trig v(clk) val=$&half rise=2 targ v(xcpff_x1.s)  val=$&restored rise=1 td=$&edge1
meas tran restore0_cpff_x1 trig v(clk) val=$&half rise=3 targ v(xcpff_x1.sb) val=$&restored rise=1 td=$&edge0
meas tran rise_cpff_x1     trig v(clk) val=$&half rise=2 targ v(q_cpff_x1)   val=$&half rise=1 td=$&edge1
meas tran fall_cpff_x1     trig v(clk) val=$&half rise=3 targ v(q_cpff_x1)   val=$&half fall=1 td=$&edge0
meas tran s1_cpff_x1  find v(xcpff_x1.s)  at=$&end1
meas tran sb1_cpff_x1 find v(xcpff_x1.sb) at=$&end1
meas tran q1_cpff_x1  find v(q_cpff_x1)   at=$&end1
meas tran s0_cpff_x1  find v(xcpff_x1.s)  at=$&end0
meas tran sb0_cpff_x1 find v(xcpff_x1.sb) at=$&end0
meas tran q0_cpff_x1  find v(q_cpff_x1)   at=$&end0

let errors_cpff_x1        = ((s1_cpff_x1 le sb1_cpff_x1) or (q1_cpff_x1 lt half)) + ((s0_cpff_x1 ge sb0_cpff_x1) or (q0_cpff_x1 gt half))
let restore_ns_cpff_x1    = max(restore1_cpff_x1, restore0_cpff_x1) * 1e9
let clk_q_rise_ps_cpff_x1 = rise_cpff_x1 * 1e12
let clk_q_fall_ps_cpff_x1 = fall_cpff_x1 * 1e12
let clk_q_ratio_cpff_x1   = max(clk_q_rise_ps_cpff_x1, clk_q_fall_ps_cpff_x1) / kit_ps

* CPFF_X2
meas tran restore1_cpff_x2 trig v(clk) val=$&half rise=2 targ v(xcpff_x2.s)  val=$&restored rise=1 td=$&edge1
meas tran restore0_cpff_x2 trig v(clk) val=$&half rise=3 targ v(xcpff_x2.sb) val=$&restored rise=1 td=$&edge0
meas tran rise_cpff_x2     trig v(clk) val=$&half rise=2 targ v(q_cpff_x2)   val=$&half rise=1 td=$&edge1
meas tran fall_cpff_x2     trig v(clk) val=$&half rise=3 targ v(q_cpff_x2)   val=$&half fall=1 td=$&edge0
meas tran s1_cpff_x2  find v(xcpff_x2.s)  at=$&end1
meas tran sb1_cpff_x2 find v(xcpff_x2.sb) at=$&end1
meas tran q1_cpff_x2  find v(q_cpff_x2)   at=$&end1
meas tran s0_cpff_x2  find v(xcpff_x2.s)  at=$&end0
meas tran sb0_cpff_x2 find v(xcpff_x2.sb) at=$&end0
meas tran q0_cpff_x2  find v(q_cpff_x2)   at=$&end0

let errors_cpff_x2        = ((s1_cpff_x2 le sb1_cpff_x2) or (q1_cpff_x2 lt half)) + ((s0_cpff_x2 ge sb0_cpff_x2) or (q0_cpff_x2 gt half))
let restore_ns_cpff_x2    = max(restore1_cpff_x2, restore0_cpff_x2) * 1e9
let clk_q_rise_ps_cpff_x2 = rise_cpff_x2 * 1e12
let clk_q_fall_ps_cpff_x2 = fall_cpff_x2 * 1e12
let clk_q_ratio_cpff_x2   = max(clk_q_rise_ps_cpff_x2, clk_q_fall_ps_cpff_x2) / kit_ps

* CPLT_X1, from the GATE rise
meas tran restore1_cplt_x1 trig v(clk) val=$&half rise=2 targ v(xcplt_x1.s)  val=$&restored rise=1 td=$&edge1
meas tran restore0_cplt_x1 trig v(clk) val=$&half rise=3 targ v(xcplt_x1.sb) val=$&restored rise=1 td=$&edge0
meas tran rise_cplt_x1     trig v(clk) val=$&half rise=2 targ v(q_cplt_x1)   val=$&half rise=1 td=$&edge1
meas tran fall_cplt_x1     trig v(clk) val=$&half rise=3 targ v(q_cplt_x1)   val=$&half fall=1 td=$&edge0
meas tran s1_cplt_x1  find v(xcplt_x1.s)  at=$&end1
meas tran sb1_cplt_x1 find v(xcplt_x1.sb) at=$&end1
meas tran q1_cplt_x1  find v(q_cplt_x1)   at=$&end1
meas tran s0_cplt_x1  find v(xcplt_x1.s)  at=$&end0
meas tran sb0_cplt_x1 find v(xcplt_x1.sb) at=$&end0
meas tran q0_cplt_x1  find v(q_cplt_x1)   at=$&end0

let errors_cplt_x1         = ((s1_cplt_x1 le sb1_cplt_x1) or (q1_cplt_x1 lt half)) + ((s0_cplt_x1 ge sb0_cplt_x1) or (q0_cplt_x1 gt half))
let restore_ns_cplt_x1     = max(restore1_cplt_x1, restore0_cplt_x1) * 1e9
let gate_q_rise_ps_cplt_x1 = rise_cplt_x1 * 1e12
let gate_q_fall_ps_cplt_x1 = fall_cplt_x1 * 1e12

* every variant
let write_errors = errors_cpff_x1 + errors_cpff_x2 + errors_cplt_x1

print write_errors
print restore_ns_cpff_x1
print clk_q_ratio_cpff_x1
print clk_q_rise_ps_cpff_x1
print clk_q_fall_ps_cpff_x1
print restore_ns_cpff_x2
print clk_q_ratio_cpff_x2
print clk_q_rise_ps_cpff_x2
print clk_q_fall_ps_cpff_x2
print restore_ns_cplt_x1
print gate_q_rise_ps_cplt_x1
print gate_q_fall_ps_cplt_x1
print clk_q_rise_ps_kit
print clk_q_fall_ps_kit
.endc

.end
