Retention register writes with kit buffers, supply inductance and the footer share
* ----------------------------------------------------------------------------
* write_column.sp    Register writes in the column's conditions
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------- timing ---

* Each register has its own CLK and D buffer, supply and footer share. The
* wire capacitance on each CLK pin is searched so that the rising edge at the
* pin has the given slew from 20% to 80%. With pulse = 1 the CLK high time at
* the pin is the Liberty's min_pulse_width at that slew, for the Liberty named
* by liberty (1 typical, 2 slow), and Q carries the characterised load.
.param period  = 10n
.param high    = 5n
.param slew    = 150p
.param pulse   = 0
.param liberty = 1
.param load    = {pulse > 0 ? 23.4f : 2f}
.param t_edge  = 1n
.param t_stop  = {t_edge + 3 * period + 4.5n}

* source edge at each buffer input
.param ramp_in = 80p

* 14.4 um of the 40 um FOOT_SLP slice, the share of one bit
.param foot_share = {14.375 / 40}

* starting wire capacitance, searched in the control section
.param cw_x1 = 20f
.param cw_x2 = 20f
.param cw_lt = 20f

.include $ROOT/bench/write_column_pulses.inc

.param pw_x1 = {liberty > 1 ? mpw_ss_cpff_x1 : mpw_tt_cpff_x1}
.param pw_x2 = {liberty > 1 ? mpw_ss_cpff_x2 : mpw_tt_cpff_x2}
.param pw_lt = {liberty > 1 ? mpw_ss_cplt_x1 : mpw_tt_cplt_x1}

* CLK high time at the source, corrected for the buffer's skew in the search
.param hs_x1 = {pulse > 0 ? pw_x1 : high}
.param hs_x2 = {pulse > 0 ? pw_x2 : high}
.param hs_lt = {pulse > 0 ? pw_lt : high}

* --------------------------------------------------------------- stimulus ---

* D changes 2.5 ns after each CLK fall: writes of 1, 0, 1 and 0, each from
* the opposite stored value.
.param t_d1 = {t_edge + period - 2.5n}
.param t_d2 = {t_d1 + period}
.param t_d3 = {t_d2 + period}

Vdin  d_in  0  pwl(0 {vdd}
+ {t_d1} {vdd}  {t_d1 + ramp_in} 0
+ {t_d2} 0      {t_d2 + ramp_in} {vdd}
+ {t_d3} {vdd}  {t_d3 + ramp_in} 0)

Vsupply vdd_board 0 {vdd}

* ---------------------------------------------------------------- CPFF_X1 ---

* 0.5 Ohm and 1 nH on each supply
Rdd_x1 vdd_board dp_x1 0.5
Ldd_x1 dp_x1     dd_x1 1n
Lss_x1 ss_x1     sp_x1 1n
Rss_x1 sp_x1     0     0.5

Vck_x1 ck_in_x1 0 pulse(0 {vdd} {t_edge} {ramp_in} {ramp_in} {hs_x1} {period})
Xbc_x1 ck_x1 ck_in_x1 dd_x1 ss_x1 sg13g2_buf_1
Cw_x1  ck_x1 ss_x1 {cw_x1}
Xbd_x1 d_x1 d_in dd_x1 ss_x1 sg13g2_buf_1

Xr_x1  d_x1 ck_x1 ss_x1 q_x1 ss_x1 vg_x1 dd_x1 ss_x1 CPFF_X1
Xf_x1  dd_x1 vg_x1 dd_x1 ss_x1 FOOT_SLP m={foot_share}
Cq_x1  q_x1 ss_x1 {load}
.ic v(xr_x1.s)=0 v(xr_x1.sb)={vdd}

* ---------------------------------------------------------------- CPFF_X2 ---

Rdd_x2 vdd_board dp_x2 0.5
Ldd_x2 dp_x2     dd_x2 1n
Lss_x2 ss_x2     sp_x2 1n
Rss_x2 sp_x2     0     0.5

Vck_x2 ck_in_x2 0 pulse(0 {vdd} {t_edge} {ramp_in} {ramp_in} {hs_x2} {period})
Xbc_x2 ck_x2 ck_in_x2 dd_x2 ss_x2 sg13g2_buf_1
Cw_x2  ck_x2 ss_x2 {cw_x2}
Xbd_x2 d_x2 d_in dd_x2 ss_x2 sg13g2_buf_1

Xr_x2  d_x2 ck_x2 ss_x2 q_x2 ss_x2 vg_x2 dd_x2 ss_x2 CPFF_X2
Xf_x2  dd_x2 vg_x2 dd_x2 ss_x2 FOOT_SLP m={foot_share}
Cq_x2  q_x2 ss_x2 {load}
.ic v(xr_x2.s)=0 v(xr_x2.sb)={vdd}

* ---------------------------------------------------------------- CPLT_X1 ---

Rdd_lt vdd_board dp_lt 0.5
Ldd_lt dp_lt     dd_lt 1n
Lss_lt ss_lt     sp_lt 1n
Rss_lt sp_lt     0     0.5

Vck_lt ck_in_lt 0 pulse(0 {vdd} {t_edge} {ramp_in} {ramp_in} {hs_lt} {period})
Xbc_lt ck_lt ck_in_lt dd_lt ss_lt sg13g2_buf_1
Cw_lt  ck_lt ss_lt {cw_lt}
Xbd_lt d_lt d_in dd_lt ss_lt sg13g2_buf_1

Xr_lt  d_lt ck_lt ss_lt q_lt ss_lt vg_lt dd_lt ss_lt CPLT_X1
Xf_lt  dd_lt vg_lt dd_lt ss_lt FOOT_SLP m={foot_share}
Cq_lt  q_lt ss_lt {load}
.ic v(xr_lt.s)=0 v(xr_lt.sb)={vdd}

* --------------------------------------------------------------- analysis ---

.tran 10p {t_stop} 0 200p

.csparam supply = {vdd}
.csparam target = {slew}
.csparam period = {period}
.csparam t_edge = {t_edge}
.csparam ramp_in = {ramp_in}
.csparam pulsed = {pulse}
.csparam pw_x1  = {pw_x1}
.csparam pw_x2  = {pw_x2}
.csparam pw_lt  = {pw_lt}

* ---------------------------------------------------------------- figures ---

.control
set num_threads=1

let p20  = 0.2 * supply
let p80  = 0.8 * supply
let half = 0.5 * supply

* Search the wire capacitance by secant steps on the first edge's slew, then
* in pulse mode the source's high time by the pin's high time.
let c_x1 = vector(2)
let c_x2 = vector(2)
let c_lt = vector(2)
let s_x1 = vector(2)
let s_x2 = vector(2)
let s_lt = vector(2)
let c_x1[0] = target * 80u
let c_x2[0] = target * 80u
let c_lt[0] = target * 80u
let c_x1[1] = target * 160u
let c_x2[1] = target * 160u
let c_lt[1] = target * 160u
let t_cal = t_edge + 0.6n

* Vectors carried across runs are made before the first one, because a
* vector made after a run belongs to that run's plot.
let n_x1 = 0
let n_x2 = 0
let n_lt = 0
let h_x1 = 5n
let h_x2 = 5n
let h_lt = 5n
let k = 0
let step = 0
while step < 4
  if step < 2
    let n_x1 = c_x1[step]
    let n_x2 = c_x2[step]
    let n_lt = c_lt[step]
  else
    let n_x1 = c_x1[1] + (target - s_x1[1]) * (c_x1[1] - c_x1[0]) / (s_x1[1] - s_x1[0] + 1e-18)
    let n_x1 = n_x1 * (n_x1 gt 0)
    let n_x2 = c_x2[1] + (target - s_x2[1]) * (c_x2[1] - c_x2[0]) / (s_x2[1] - s_x2[0] + 1e-18)
    let n_x2 = n_x2 * (n_x2 gt 0)
    let n_lt = c_lt[1] + (target - s_lt[1]) * (c_lt[1] - c_lt[0]) / (s_lt[1] - s_lt[0] + 1e-18)
    let n_lt = n_lt * (n_lt gt 0)
    let c_x1[0] = c_x1[1]
    let c_x2[0] = c_x2[1]
    let c_lt[0] = c_lt[1]
    let s_x1[0] = s_x1[1]
    let s_x2[0] = s_x2[1]
    let s_lt[0] = s_lt[1]
  end
  alterparam cw_x1=$&n_x1
  alterparam cw_x2=$&n_x2
  alterparam cw_lt=$&n_lt
  alterparam hs_x1=5n
  alterparam hs_x2=5n
  alterparam hs_lt=5n
  reset
  tran 10p $&t_cal 0 200p
  meas tran sl_x1 trig v(ck_x1) val=$&p20 rise=1 targ v(ck_x1) val=$&p80 rise=1
  meas tran sl_x2 trig v(ck_x2) val=$&p20 rise=1 targ v(ck_x2) val=$&p80 rise=1
  meas tran sl_lt trig v(ck_lt) val=$&p20 rise=1 targ v(ck_lt) val=$&p80 rise=1
  let k = step
  if step > 0
    let k = 1
  end
  let c_x1[k] = n_x1
  let c_x2[k] = n_x2
  let c_lt[k] = n_lt
  let s_x1[k] = sl_x1
  let s_x2[k] = sl_x2
  let s_lt[k] = sl_lt
  let step = step + 1
end

* The source's 50% width is its flat top plus one ramp.
if pulsed > 0
  let h_x1 = pw_x1 - ramp_in
  let h_x2 = pw_x2 - ramp_in
  let h_lt = pw_lt - ramp_in
  let t_cal = t_edge + pw_lt + 0.6n
  let step = 0
  while step < 3
    alterparam hs_x1=$&h_x1
    alterparam hs_x2=$&h_x2
    alterparam hs_lt=$&h_lt
    reset
    tran 10p $&t_cal 0 200p
    meas tran w_x1 trig v(ck_x1) val=$&half rise=1 targ v(ck_x1) val=$&half fall=1
    meas tran w_x2 trig v(ck_x2) val=$&half rise=1 targ v(ck_x2) val=$&half fall=1
    meas tran w_lt trig v(ck_lt) val=$&half rise=1 targ v(ck_lt) val=$&half fall=1
    let h_x1 = h_x1 + pw_x1 - w_x1
    let h_x2 = h_x2 + pw_x2 - w_x2
    let h_lt = h_lt + pw_lt - w_lt
    let step = step + 1
  end
end

* the full run with the last values
alterparam cw_x1=$&n_x1
alterparam cw_x2=$&n_x2
alterparam cw_lt=$&n_lt
alterparam hs_x1=$&h_x1
alterparam hs_x2=$&h_x2
alterparam hs_lt=$&h_lt
reset
run

* slew and high time reached at each CLK pin
meas tran cs_x1 trig v(ck_x1) val=$&p20 rise=1 targ v(ck_x1) val=$&p80 rise=1
meas tran cs_x2 trig v(ck_x2) val=$&p20 rise=1 targ v(ck_x2) val=$&p80 rise=1
meas tran cs_lt trig v(ck_lt) val=$&p20 rise=1 targ v(ck_lt) val=$&p80 rise=1
meas tran ch_x1 trig v(ck_x1) val=$&half rise=1 targ v(ck_x1) val=$&half fall=1
meas tran ch_x2 trig v(ck_x2) val=$&half rise=1 targ v(ck_x2) val=$&half fall=1
meas tran ch_lt trig v(ck_lt) val=$&half rise=1 targ v(ck_lt) val=$&half fall=1
let clk_slew_ps_cpff_x1 = cs_x1 * 1e12
let clk_slew_ps_cpff_x2 = cs_x2 * 1e12
let clk_slew_ps_cplt_x1 = cs_lt * 1e12
let clk_high_ps_cpff_x1 = ch_x1 * 1e12
let clk_high_ps_cpff_x2 = ch_x2 * 1e12
let clk_high_ps_cplt_x1 = ch_lt * 1e12
let wire_ff_cpff_x1 = n_x1 * 1e15
let wire_ff_cpff_x2 = n_x2 * 1e15
let wire_ff_cplt_x1 = n_lt * 1e15

* Each pin must be within 3% of its slew, and in pulse mode within 2 ps of
* its high time. Where the buffer alone is slower than the slew (GATE at ss
* and 97 ps), the wire capacitance stays at zero and the slower edge is
* taken.
let slew_misses = ((cs_x1 lt 0.97 * target) or ((cs_x1 gt 1.03 * target) and (n_x1 gt 0))) + ((cs_x2 lt 0.97 * target) or ((cs_x2 gt 1.03 * target) and (n_x2 gt 0))) + ((cs_lt lt 0.97 * target) or ((cs_lt gt 1.03 * target) and (n_lt gt 0)))
let pulse_misses = pulsed * ((abs(ch_x1 - pw_x1) gt 2p) + (abs(ch_x2 - pw_x2) gt 2p) + (abs(ch_lt - pw_lt) gt 2p))
if slew_misses + pulse_misses > 0
  echo "Error: a CLK pin missed its slew or high time"
end

* A write fails when, 4 ns after its edge, S and SB are less than 0.8 VDD
* apart the right way or Q is wrong.
let apart = 0.8 * supply
let errors_cpff_x1 = 0
let errors_cpff_x2 = 0
let errors_cplt_x1 = 0
let bit = 1
let n = 0
while n < 4
  let t_check = t_edge + n * period + 4n
  meas tran sv_x1 find v(xr_x1.s)  at=$&t_check
  meas tran bv_x1 find v(xr_x1.sb) at=$&t_check
  meas tran qv_x1 find v(q_x1)     at=$&t_check
  meas tran sv_x2 find v(xr_x2.s)  at=$&t_check
  meas tran bv_x2 find v(xr_x2.sb) at=$&t_check
  meas tran qv_x2 find v(q_x2)     at=$&t_check
  meas tran sv_lt find v(xr_lt.s)  at=$&t_check
  meas tran bv_lt find v(xr_lt.sb) at=$&t_check
  meas tran qv_lt find v(q_lt)     at=$&t_check
  let sign = 2 * bit - 1
  let errors_cpff_x1 = errors_cpff_x1 + ((sign * (sv_x1 - bv_x1) lt apart) or (sign * (qv_x1 - half) lt 0))
  let errors_cpff_x2 = errors_cpff_x2 + ((sign * (sv_x2 - bv_x2) lt apart) or (sign * (qv_x2 - half) lt 0))
  let errors_cplt_x1 = errors_cplt_x1 + ((sign * (sv_lt - bv_lt) lt apart) or (sign * (qv_lt - half) lt 0))
  let bit = 1 - bit
  let n = n + 1
end
let write_errors = errors_cpff_x1 + errors_cpff_x2 + errors_cplt_x1

* pass gates open from the first CLK edge until CKP falls
meas tran open_x1 trig v(ck_x1) val=$&half rise=1 targ v(xr_x1.ckp) val=$&half fall=1
meas tran open_x2 trig v(ck_x2) val=$&half rise=1 targ v(xr_x2.ckp) val=$&half fall=1
let window_ps_cpff_x1 = open_x1 * 1e12
let window_ps_cpff_x2 = open_x2 * 1e12

print write_errors
print errors_cpff_x1
print errors_cpff_x2
print errors_cplt_x1
print window_ps_cpff_x1
print window_ps_cpff_x2
print clk_slew_ps_cpff_x1
print clk_slew_ps_cpff_x2
print clk_slew_ps_cplt_x1
print clk_high_ps_cpff_x1
print clk_high_ps_cpff_x2
print clk_high_ps_cplt_x1
print wire_ff_cpff_x1
print wire_ff_cpff_x2
print wire_ff_cplt_x1
.endc

.end
