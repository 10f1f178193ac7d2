CPFF_X1 writes against the CLK low time
* ----------------------------------------------------------------------------
* clk_low_sweep.sp    CLK low-time sweep of CPFF_X1
* ----------------------------------------------------------------------------

* The corner header (models, .temp, vdd and the extracted CPFF_X1) is written
* into the run folder by the make recipe, one folder for each corner.
.include header.sp

* ----------------------------------------------------------------- timing ---

* Phases run between 50% crossings of CLK. Each bit value is first written
* after a long low phase and then overwritten after the low phase under test.
.param low_ns = 0.3
.param low    = {low_ns * 1n}
.param high   = 5n
.param rest   = 10n
.param slew   = 97p
.param ramp   = {slew / 0.6}
.param load   = 23.4f
.param data   = 1n

.param rise_a = 1n
.param fall_a = {rise_a + high}
.param rise_b = {fall_a + low}
.param fall_b = {rise_b + high}
.param rise_c = {fall_b + rest}
.param fall_c = {rise_c + high}
.param rise_d = {fall_c + low}
.param fall_d = {rise_d + high}
.param t_stop = {fall_d + 1n}

* --------------------------------------------------------------- supplies ---

* VGND is held at VSS, as it is in the active state with an ideal footer
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vscff sc_ff 0  0

* --------------------------------------------------------------- stimulus ---

* The kit's Liberty takes slew from 20% to 80%, so each ramp is slew / 0.6.
Vclk  clk   0  pwl(0 0
+ {rise_a - ramp / 2}  0      {rise_a + ramp / 2}  {vdd}
+ {fall_a - ramp / 2}  {vdd}  {fall_a + ramp / 2}  0
+ {rise_b - ramp / 2}  0      {rise_b + ramp / 2}  {vdd}
+ {fall_b - ramp / 2}  {vdd}  {fall_b + ramp / 2}  0
+ {rise_c - ramp / 2}  0      {rise_c + ramp / 2}  {vdd}
+ {fall_c - ramp / 2}  {vdd}  {fall_c + ramp / 2}  0
+ {rise_d - ramp / 2}  0      {rise_d + ramp / 2}  {vdd}
+ {fall_d - ramp / 2}  {vdd}  {fall_d + ramp / 2}  0)

* edges a and b write 1 then 0, edges c and d write 0 then 1
Vd    d     0  pwl(0 {vdd}
+ {rise_a + data}  {vdd}  {rise_a + data + ramp}  0
+ {rise_c + data}  0      {rise_c + data + ramp}  {vdd})

* ------------------------------------------------------------------- cell ---

Xcpff_x1 d clk sc_ff q vss vss vdd vss CPFF_X1
Cq q vss {load}
.ic v(xcpff_x1.s)=0 v(xcpff_x1.sb)={vdd}

* --------------------------------------------------------------- analysis ---

.csparam supply = {vdd}
.csparam rise_b = {rise_b}
.csparam fall_b = {fall_b}
.csparam rise_d = {rise_d}
.csparam fall_d = {fall_d}
.csparam t_stop = {t_stop}

* ---------------------------------------------------------------- figures ---

.control
set num_threads=1

* Low times run in 0.1 ns steps from 0.3 ns to at least 3 ns, and on from
* there until three points in a row pass at both bit values. The sweep ends
* at 5 ns, the low phase of the 100 MHz accumulator clock.
let step         = 3
let step_last    = 50
let step_sweep   = 30
let streak       = 0
let min_low      = 0
let setup_errors = 0

echo "clk_low   low_ns   ckp_v w0 w1   keeper_ratio w0 w1   clk_q_ps w0 w1   write w0 w1"

while step le step_last
  let low = step / 10
  alterparam low_ns = $&low
  reset
  tran 10p $&t_stop 0 20p

  let half     = supply / 2
  let armed    = 0.9 * supply
  let judge_b  = fall_b - 0.1n
  let judge_d  = fall_d - 0.1n
  let before_b = rise_b - 0.3n
  let before_d = rise_d - 0.3n

  * state before each judged edge, set by the long-low writes a and c
  meas tran s_before_b  find v(xcpff_x1.s)  at=$&before_b
  meas tran sb_before_b find v(xcpff_x1.sb) at=$&before_b
  meas tran s_before_d  find v(xcpff_x1.s)  at=$&before_d
  meas tran sb_before_d find v(xcpff_x1.sb) at=$&before_d

  * CKP at the judged edges
  meas tran ckp_b find v(xcpff_x1.ckp) at=$&rise_b
  meas tran ckp_d find v(xcpff_x1.ckp) at=$&rise_d

  * bits written after the short low phases
  meas tran s_b  find v(xcpff_x1.s)  at=$&judge_b
  meas tran sb_b find v(xcpff_x1.sb) at=$&judge_b
  meas tran q_b  find v(q)           at=$&judge_b
  meas tran s_d  find v(xcpff_x1.s)  at=$&judge_d
  meas tran sb_d find v(xcpff_x1.sb) at=$&judge_d
  meas tran q_d  find v(q)           at=$&judge_d

  * clock-to-Q of the judged writes. A failed write logs a measure error
  * here and prints 0.
  let clk_q_b = 0
  let clk_q_d = 0
  meas tran clk_q_b trig at=$&rise_b targ v(q) val=$&half fall=1 td=$&rise_b
  meas tran clk_q_d trig at=$&rise_d targ v(q) val=$&half rise=1 td=$&rise_d

  * re-arm after the fall that leads into the long low phase
  let rearm = 0
  meas tran rearm trig at=$&fall_b targ v(xcpff_x1.ckp) val=$&armed rise=1 td=$&fall_b

  let setup_errors = setup_errors + (s_before_b le sb_before_b) + (s_before_d ge sb_before_d)
  let write0   = (s_b lt sb_b) and (q_b lt half)
  let write1   = (s_d gt sb_d) and (q_d gt half)
  let ckp0     = floor(ckp_b * 1000 + 0.5) / 1000
  let ckp1     = floor(ckp_d * 1000 + 0.5) / 1000
  let keeper0  = floor((sb_b - s_b) / supply * 100 + 0.5) / 100
  let keeper1  = floor((s_d - sb_d) / supply * 100 + 0.5) / 100
  let clk_q0   = floor(clk_q_b * 1e12 + 0.5) * write0
  let clk_q1   = floor(clk_q_d * 1e12 + 0.5) * write1
  let rearm_ns = floor(rearm * 1e12 + 0.5) / 1000

  set result0 = fail
  set result1 = fail
  if write0
    set result0 = pass
  end
  if write1
    set result1 = pass
  end

  if write0 and write1
    if streak eq 0
      let min_low = low
    end
    let streak = streak + 1
  else
    let streak = 0
  end
  echo "clk_low   $&low   $&ckp0 $&ckp1   $&keeper0 $&keeper1   $&clk_q0 $&clk_q1   $result0 $result1"

  if (step ge step_sweep) and (streak ge 3)
    break
  end
  let step = step + 1
end

* A sweep that ends without a passing point leaves min_low_ns at 0.
if streak eq 0
  let min_low = 0
end
let min_low_ns = min_low
print min_low_ns
print rearm_ns
print setup_errors
.endc

.end
