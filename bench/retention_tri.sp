CPFF_X1 retention through sleep and drowsy on FOOT_TRI
* ----------------------------------------------------------------------------
* retention_tri.sp    Two CPFF_X1 bits held through sleep and drowsy
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------- timing ---

.param period   = 10n
.param slew     = 97p
.param ramp     = {slew / 0.6}
.param t_wait   = {2 * period}
.param t_read   = 100p

* On the extracted cells VGND comes within 5% of its sleep level in 0.9 ms at
* tt and 0.08 ms at ss, and of its drowsy level in 0.013 ms and 0.003 ms. The
* bench prints both as sleep_settle_ms and drowsy_settle_ms.
.param sleep_length  = 5m
.param drowsy_length = 1m

* first pattern, sleep then drowsy, wake from drowsy
.param t_write1   = 5n
.param t_enter1   = {t_write1 + 2 * period}
.param t_sleep1   = {t_enter1 + period / 2}
.param t_drowsy1  = {t_sleep1 + sleep_length}
.param t_wake1    = {t_drowsy1 + drowsy_length}
.param t_release1 = {t_wake1 + t_wait}

* inverse pattern, drowsy then sleep, wake from sleep
.param t_write2   = {t_release1 + period / 2}
.param t_enter2   = {t_write2 + 2 * period}
.param t_drowsy2  = {t_enter2 + period / 2}
.param t_sleep2   = {t_drowsy2 + drowsy_length}
.param t_wake2    = {t_sleep2 + sleep_length}
.param t_release2 = {t_wake2 + t_wait}

* the edge that closes the keeper window of the second pattern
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

Xfoot sleep drowsy vgnd vdd vss FOOT_TRI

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
* Xa holds 1 and Xb holds 0 through the first pattern, the inverse through the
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

Vsleep sleep 0  pwl(0 0
+ {t_sleep1}  0      {t_sleep1 + ramp}  {vdd}
+ {t_wake1}   {vdd}  {t_wake1 + ramp}   0
+ {t_drowsy2} 0      {t_drowsy2 + ramp} {vdd}
+ {t_wake2}   {vdd}  {t_wake2 + ramp}   0)

* DROWSY does not matter while SLEEP is low, so it stays high from the first
* drowsy period through the second write, and the second sleep starts in
* drowsy mode without passing through sleep.
Vdrowsy drowsy 0  pwl(0 0
+ {t_drowsy1} 0      {t_drowsy1 + ramp} {vdd}
+ {t_sleep2}  {vdd}  {t_sleep2 + ramp}  0)

* --------------------------------------------------------------- analysis ---

* The sleep float is driven by pA of leakage, far below the default abstol.
.option abstol=1e-15 method=gear
.tran 10u {t_stop}

.csparam supply        = {vdd}
.csparam period        = {period}
.csparam ramp          = {ramp}
.csparam t_wait        = {t_wait}
.csparam t_read        = {t_read}
.csparam sleep_length  = {sleep_length}
.csparam drowsy_length = {drowsy_length}
.csparam t_write1      = {t_write1}
.csparam t_write2      = {t_write2}
.csparam t_last        = {t_last}
.csparam t_enter1      = {t_enter1}
.csparam t_enter2      = {t_enter2}
.csparam t_sleep1      = {t_sleep1}
.csparam t_sleep2      = {t_sleep2}
.csparam t_drowsy1     = {t_drowsy1}
.csparam t_drowsy2     = {t_drowsy2}
.csparam t_wake1       = {t_wake1}
.csparam t_wake2       = {t_wake2}

* ---------------------------------------------------------------- figures ---

.control
set num_threads=1
run

* VGND is taken against VSS on the die, so the package bounce is not counted
let half   = supply / 2
let drop   = v(vgnd) - v(vss)
let held_a = v(xa.s) - v(xa.sb)
let held_b = v(xb.sb) - v(xb.s)

* Every mode change and wake is measured on a time scale that starts at the
* control edge. Absolute times of several ms lose the ps in the values that
* meas takes.
let before  = -period / 10
let release = t_wait + ramp / 2
let read    = release + t_read

* level at the end of each mode
let from_drowsy1 = time - t_drowsy1
setscale from_drowsy1
meas tran sleep_end1 find drop at=$&before
let from_sleep2 = time - t_sleep2
setscale from_sleep2
meas tran drowsy_end2 find drop at=$&before

* wake and readback
foreach k 1 2
  let from_wake$k = time - t_wake$k
  setscale from_wake$k
  meas tran wake_end$k     find drop at=$&before
  meas tran vgnd_release$k find drop at=$&release
  meas tran qa_read$k      find v(qa) at=$&read
  meas tran qb_read$k      find v(qb) at=$&read
end
setscale time
let drowsy_end1 = wake_end1
let sleep_end2  = wake_end2

* sleep and drowsy levels, and the gap between them in each pattern
let vgnd_sleep_ratio    = min(sleep_end1, sleep_end2) / supply
let vgnd_drowsy1_ratio  = drowsy_end1 / supply
let vgnd_drowsy2_ratio  = drowsy_end2 / supply
let vgnd_mode_gap_ratio = min(sleep_end1 - drowsy_end1, sleep_end2 - drowsy_end2) / supply
let vgnd_restore_ratio  = max(vgnd_release1, vgnd_release2) / supply

* Time from each mode change until VGND stays within 5% of the level at the
* end of the mode. It must be well short of the mode's length.
let in_sleep1  = (time ge t_sleep1) and (time lt t_drowsy1)
let in_drowsy1 = (time ge t_drowsy1) and (time lt t_wake1)
let in_drowsy2 = (time ge t_drowsy2) and (time lt t_sleep2)
let in_sleep2  = (time ge t_sleep2) and (time lt t_wake2)
let off_sleep1  = in_sleep1 and (abs(drop - sleep_end1) gt 0.05 * abs(sleep_end1))
let off_drowsy1 = in_drowsy1 and (abs(drop - drowsy_end1) gt 0.05 * abs(drowsy_end1))
let off_drowsy2 = in_drowsy2 and (abs(drop - drowsy_end2) gt 0.05 * abs(drowsy_end2))
let off_sleep2  = in_sleep2 and (abs(drop - sleep_end2) gt 0.05 * abs(sleep_end2))
let settle_sleep1  = vecmax(time * off_sleep1) - t_sleep1
let settle_drowsy1 = vecmax(time * off_drowsy1) - t_drowsy1
let settle_drowsy2 = vecmax(time * off_drowsy2) - t_drowsy2
let settle_sleep2  = vecmax(time * off_sleep2) - t_sleep2
let sleep_settle_ms  = max(settle_sleep1, settle_sleep2) * 1e3
let drowsy_settle_ms = max(settle_drowsy1, settle_drowsy2) * 1e3

* readback, Xa holds 1 through the first pattern and 0 through the second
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

* The drowsy level has a window, so both patterns are printed under one name
print readback_errors
print vgnd_sleep_ratio
let vgnd_drowsy_ratio = vgnd_drowsy1_ratio
print vgnd_drowsy_ratio
let vgnd_drowsy_ratio = vgnd_drowsy2_ratio
print vgnd_drowsy_ratio
print vgnd_mode_gap_ratio
print keeper_margin_ratio
print vgnd_active_ratio
print vgnd_bounce_ratio
print vgnd_restore_ratio
print sleep_settle_ms
print drowsy_settle_ms
.endc

.end
