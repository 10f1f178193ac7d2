CPFF_X1 retention through sleep and wake on FOOT_SLP
* ----------------------------------------------------------------------------
* retention.sp    Two CPFF_X1 bits held through sleep on FOOT_SLP
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------- timing ---

.param period   = 10n
.param slew     = 97p
.param ramp     = {slew / 0.6}
.param t_wait   = {2 * period}
.param t_read   = 100p

* On the schematic VGND comes within 5% of its sleep level in about 0.6 ms at
* tt and 0.06 ms at ss. The longer sleep leaves room for extracted wiring.
.param t_sleep  = 5m

* first pattern, written on two edges from the opposite state
.param t_write1   = 5n
.param t_enter1   = {t_write1 + 2 * period}
.param t_off1     = {t_enter1 + period / 2}
.param t_wake1    = {t_off1 + t_sleep}
.param t_release1 = {t_wake1 + t_wait}

* inverse pattern, first edge half a period after SC_FF falls
.param t_write2   = {t_release1 + period / 2}
.param t_enter2   = {t_write2 + 2 * period}
.param t_off2     = {t_enter2 + period / 2}
.param t_wake2    = {t_off2 + t_sleep}
.param t_release2 = {t_wake2 + t_wait}

* the edge that closes the keeper window of the second sleep
.param t_last     = {t_release2 + period / 2}
.param t_stop     = {t_last + 2 * period}

* ---------------------------------------------------------------- package ---

* 1 nH and 0.5 Ohm on each supply, no decoupling on the die
Vdd   vdd_board 0         {vdd}
Rdd   vdd_board vdd_pin   0.5
Ldd   vdd_pin   vdd       1n
Lss   vss       vss_pin   1n
Rss   vss_pin   0         0.5

* ------------------------------------------------------------------ cells ---

* One 40 um slice for two bits. The column's budget is about 200 um of footer
* for 16 bits, 12.5 um a bit, so this footer is about 1.6 times as strong per
* bit and the active VGND figures here are not the column's.
Xfoot sc vgnd vdd vss FOOT_SLP

* VBN is tied to VSS as the TIE slice does
Xa    da clk sc_ff qa vss vgnd vdd vss CPFF_X1
Xb    db clk sc_ff qb vss vgnd vdd vss CPFF_X1
Cqa   qa vss 10f
Cqb   qb vss 10f

* Start from the state opposite to the first pattern. A DC start can settle
* at the keeper's metastable point.
.ic v(xa.s)=0 v(xa.sb)={vdd} v(xb.s)={vdd} v(xb.sb)=0

* --------------------------------------------------------------- stimulus ---

* The kit's Liberty takes slew from 20% to 80%, so each ramp is slew / 0.6.
* Xa holds 1 and Xb holds 0 through the first sleep, the inverse through the
* second. D takes the next write's level 1 ns after the first readback, and
* is forced high once SC_FF is high, the sleep level of D.
Vda   da    0  pwl(0 {vdd}
+ {t_release1 + 1n}    {vdd}  {t_release1 + 1n + ramp}    0
+ {t_enter2 + ramp}    0      {t_enter2 + 2 * ramp}       {vdd})
Vdb   db    0  pwl(0 0
+ {t_enter1 + ramp}    0      {t_enter1 + 2 * ramp}       {vdd})

Vclk  clk   0  pwl(0 0
+ {t_write1}              0  {t_write1 + ramp}              {vdd}
+ {t_write1 + period/2}   {vdd}  {t_write1 + period/2 + ramp}   0
+ {t_write1 + period}     0  {t_write1 + period + ramp}     {vdd}
+ {t_write1 + 1.5*period} {vdd}  {t_write1 + 1.5*period + ramp} 0
+ {t_write2}              0  {t_write2 + ramp}              {vdd}
+ {t_write2 + period/2}   {vdd}  {t_write2 + period/2 + ramp}   0
+ {t_write2 + period}     0  {t_write2 + period + ramp}     {vdd}
+ {t_write2 + 1.5*period} {vdd}  {t_write2 + 1.5*period + ramp} 0
+ {t_last}                0  {t_last + ramp}                {vdd}
+ {t_last + period/2}     {vdd}  {t_last + period/2 + ramp}     0)

Vscff sc_ff 0  pwl(0 0
+ {t_enter1}   0      {t_enter1 + ramp}   {vdd}
+ {t_release1} {vdd}  {t_release1 + ramp} 0
+ {t_enter2}   0      {t_enter2 + ramp}   {vdd}
+ {t_release2} {vdd}  {t_release2 + ramp} 0)

Vsc   sc    0  pwl(0 {vdd}
+ {t_off1}  {vdd}  {t_off1 + ramp}  0
+ {t_wake1} 0      {t_wake1 + ramp} {vdd}
+ {t_off2}  {vdd}  {t_off2 + ramp}  0
+ {t_wake2} 0      {t_wake2 + ramp} {vdd})

* --------------------------------------------------------------- analysis ---

* The sleep float is driven by pA of leakage, far below the default abstol.
.option abstol=1e-15 method=gear
.tran 10u {t_stop}

.csparam supply     = {vdd}
.csparam period     = {period}
.csparam ramp       = {ramp}
.csparam t_wait     = {t_wait}
.csparam t_sleep    = {t_sleep}
.csparam t_read     = {t_read}
.csparam t_write1   = {t_write1}
.csparam t_write2   = {t_write2}
.csparam t_last     = {t_last}
.csparam t_enter1   = {t_enter1}
.csparam t_enter2   = {t_enter2}
.csparam t_wake1    = {t_wake1}
.csparam t_wake2    = {t_wake2}

* ---------------------------------------------------------------- figures ---

.control
set num_threads=1
run

* VGND is taken against VSS on the die, so the package bounce is not counted
let half   = supply / 2
let drop   = v(vgnd) - v(vss)
let held_a = v(xa.s) - v(xa.sb)
let held_b = v(xb.sb) - v(xb.s)

* Each wake is measured on a time scale that starts when SC begins to rise.
* Absolute times of several ms lose the ps in the values that meas takes.
let sc_half = ramp / 2
let release = t_wait + ramp / 2
let read    = release + t_read
let early   = -t_sleep / 10
foreach k 1 2
  let from_wake$k = time - t_wake$k
  setscale from_wake$k
  meas tran vgnd_sleep$k   find drop at=0
  meas tran vgnd_early$k   find drop at=$&early
  meas tran vgnd_wake$k    find drop at=$&sc_half
  let floor = vgnd_wake$k / 100
  meas tran vgnd_low$k     when drop=$&floor fall=1 td=$&sc_half
  meas tran vgnd_release$k find drop at=$&release
  meas tran qa_read$k      find v(qa) at=$&read
  meas tran qb_read$k      find v(qb) at=$&read
end
setscale time

* sleep level, its drift over the last tenth, and the wake
let vgnd_sleep_ratio       = min(vgnd_sleep1, vgnd_sleep2) / supply
let vgnd_sleep_drift_ratio = max(1 - vgnd_early1 / vgnd_sleep1, 1 - vgnd_early2 / vgnd_sleep2)
let vgnd_restore_ratio     = max(vgnd_release1, vgnd_release2) / supply
let wake_discharge_ns      = (max(vgnd_low1, vgnd_low2) - sc_half) * 1e9

* readback, Xa holds 1 through the first sleep and 0 through the second
let readback_errors = (qa_read1 lt half) + (qb_read1 gt half) + (qa_read2 gt half) + (qb_read2 lt half)

* keeper, from the SC_FF rise to the next CLK edge after the SC_FF fall
* Points outside a window are lifted by 10 V, so vecmin passes over them.
let window1 = (time ge t_enter1) and (time le t_write2)
let window2 = (time ge t_enter2) and (time le t_last)
let keep1   = min(vecmin(held_a + 10 * (1 - window1)), vecmin(held_b + 10 * (1 - window1)))
let keep2   = min(vecmin(10 * (1 - window2) - held_a), vecmin(10 * (1 - window2) - held_b))
let keeper_margin_ratio = min(keep1, keep2) / supply

* VGND at every clock edge, and from each edge until Q settles
let vgnd_edge = -supply
foreach k 1 2 3 4 5 6 7 8 9 10
  meas tran vgnd_edge$k find drop when v(clk)=$&half cross=$k
  let vgnd_edge = max(vgnd_edge, vgnd_edge$k)
end
let vgnd_active_ratio = vgnd_edge / supply

* Q settles well within half a period, so each window runs to the next edge
let clocked1 = (time ge t_write1) and (time le t_write1 + 2 * period)
let clocked2 = (time ge t_write2) and (time le t_write2 + 2 * period)
let clocked3 = (time ge t_last) and (time le t_last + period)
let vgnd_bounce_ratio = vecmax(drop * (clocked1 or clocked2 or clocked3)) / supply

print readback_errors
print vgnd_sleep_ratio
print vgnd_sleep_drift_ratio
print vgnd_restore_ratio
print keeper_margin_ratio
print vgnd_active_ratio
print vgnd_bounce_ratio
print wake_discharge_ns
.endc

.end
