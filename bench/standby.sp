Standby current per bit of the retention registers against sg13g2_dfrbpq_1
* ----------------------------------------------------------------------------
* standby.sp    Sleep leakage per bit against the kit flip-flop
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ sleep state ---

* Levels of D and CLK (GATE) in sleep, as BUF and the accumulator hold them
.param sleep_d   = 1
.param sleep_clk = 0

* Footer share of one bit: 230 um of hv switch for a 16-bit column, as one
* 40 um FOOT_SLP scaled down
.param foot_um    = 14.375
.param foot_share = {foot_um / 40}

* Keeper pulls, released along the DC sweep of rel
.param pull = 1m

.include $ROOT/bench/standby_tubs.inc

* ngspice puts gmin across each junction of the isolbox diodes, which alone
* gives 12 pA at tt, more than the diodes themselves.
.option gmin=1e-15

* --------------------------------------------------------------- controls ---

* pair runs from 0 to 3 as 2 D + CLK. A point found in sleep from scratch
* settles at a keeper's metastable point, so each pair is swept from rel = 0,
* with every keeper pulled to its stored value, to rel = 1, with the pulls
* gone.
Vpair pair  0 0
Vrel  rel   0 0
Bd    dlev  0 v = {vdd} * u(v(pair) - 1.5)
Bck   cklev 0 v = {vdd} * (u(v(pair) - 0.5) - u(v(pair) - 1.5) + u(v(pair) - 2.5))

* -------------------------------------------------------------- registers ---

* Each bit has its own supplies, so that its current is read alone. SC_FF is
* high, the footer share is off and VGND floats. VBN is at VSS.
* CPFF_X1, stored 0 and 1
Vdd_x1s0  dd_x1s0  0        {vdd}
Vd_x1s0   dlev     d_x1s0   0
Vck_x1s0  cklev    ck_x1s0  0
Vsc_x1s0  sc_x1s0  0        {vdd}
Vft_x1s0  ft_x1s0  0        {vdd}
Vtb_x1s0  tb_x1s0  0        {vdd}
Xbit_x1s0 d_x1s0 ck_x1s0 sc_x1s0 q_x1s0 0 vg_x1s0 dd_x1s0 0 CPFF_X1
Xft_x1s0  0 vg_x1s0 ft_x1s0 0 FOOT_SLP m={foot_share}
Xtb_x1s0  0 tb_x1s0 0 isolbox ab={tub_ab_cpff_x1} pb={tub_pb_cpff_x1} aw={tub_aw_cpff_x1} pw={tub_pw_cpff_x1}
Bs_x1s0   xbit_x1s0.s  0 i = {pull * (1 - v(rel)) * (v(xbit_x1s0.s) - 0)}
Bsb_x1s0  xbit_x1s0.sb 0 i = {pull * (1 - v(rel)) * (v(xbit_x1s0.sb) - vdd)}

Vdd_x1s1  dd_x1s1  0        {vdd}
Vd_x1s1   dlev     d_x1s1   0
Vck_x1s1  cklev    ck_x1s1  0
Vsc_x1s1  sc_x1s1  0        {vdd}
Vft_x1s1  ft_x1s1  0        {vdd}
Vtb_x1s1  tb_x1s1  0        {vdd}
Xbit_x1s1 d_x1s1 ck_x1s1 sc_x1s1 q_x1s1 0 vg_x1s1 dd_x1s1 0 CPFF_X1
Xft_x1s1  0 vg_x1s1 ft_x1s1 0 FOOT_SLP m={foot_share}
Xtb_x1s1  0 tb_x1s1 0 isolbox ab={tub_ab_cpff_x1} pb={tub_pb_cpff_x1} aw={tub_aw_cpff_x1} pw={tub_pw_cpff_x1}
Bs_x1s1   xbit_x1s1.s  0 i = {pull * (1 - v(rel)) * (v(xbit_x1s1.s) - vdd)}
Bsb_x1s1  xbit_x1s1.sb 0 i = {pull * (1 - v(rel)) * (v(xbit_x1s1.sb) - 0)}

* CPFF_X2, stored 0 and 1
Vdd_x2s0  dd_x2s0  0        {vdd}
Vd_x2s0   dlev     d_x2s0   0
Vck_x2s0  cklev    ck_x2s0  0
Vsc_x2s0  sc_x2s0  0        {vdd}
Vft_x2s0  ft_x2s0  0        {vdd}
Vtb_x2s0  tb_x2s0  0        {vdd}
Xbit_x2s0 d_x2s0 ck_x2s0 sc_x2s0 q_x2s0 0 vg_x2s0 dd_x2s0 0 CPFF_X2
Xft_x2s0  0 vg_x2s0 ft_x2s0 0 FOOT_SLP m={foot_share}
Xtb_x2s0  0 tb_x2s0 0 isolbox ab={tub_ab_cpff_x2} pb={tub_pb_cpff_x2} aw={tub_aw_cpff_x2} pw={tub_pw_cpff_x2}
Bs_x2s0   xbit_x2s0.s  0 i = {pull * (1 - v(rel)) * (v(xbit_x2s0.s) - 0)}
Bsb_x2s0  xbit_x2s0.sb 0 i = {pull * (1 - v(rel)) * (v(xbit_x2s0.sb) - vdd)}

Vdd_x2s1  dd_x2s1  0        {vdd}
Vd_x2s1   dlev     d_x2s1   0
Vck_x2s1  cklev    ck_x2s1  0
Vsc_x2s1  sc_x2s1  0        {vdd}
Vft_x2s1  ft_x2s1  0        {vdd}
Vtb_x2s1  tb_x2s1  0        {vdd}
Xbit_x2s1 d_x2s1 ck_x2s1 sc_x2s1 q_x2s1 0 vg_x2s1 dd_x2s1 0 CPFF_X2
Xft_x2s1  0 vg_x2s1 ft_x2s1 0 FOOT_SLP m={foot_share}
Xtb_x2s1  0 tb_x2s1 0 isolbox ab={tub_ab_cpff_x2} pb={tub_pb_cpff_x2} aw={tub_aw_cpff_x2} pw={tub_pw_cpff_x2}
Bs_x2s1   xbit_x2s1.s  0 i = {pull * (1 - v(rel)) * (v(xbit_x2s1.s) - vdd)}
Bsb_x2s1  xbit_x2s1.sb 0 i = {pull * (1 - v(rel)) * (v(xbit_x2s1.sb) - 0)}

* CPLT_X1, stored 0 and 1
Vdd_lts0  dd_lts0  0        {vdd}
Vd_lts0   dlev     d_lts0   0
Vck_lts0  cklev    ck_lts0  0
Vsc_lts0  sc_lts0  0        {vdd}
Vft_lts0  ft_lts0  0        {vdd}
Vtb_lts0  tb_lts0  0        {vdd}
Xbit_lts0 d_lts0 ck_lts0 sc_lts0 q_lts0 0 vg_lts0 dd_lts0 0 CPLT_X1
Xft_lts0  0 vg_lts0 ft_lts0 0 FOOT_SLP m={foot_share}
Xtb_lts0  0 tb_lts0 0 isolbox ab={tub_ab_cplt_x1} pb={tub_pb_cplt_x1} aw={tub_aw_cplt_x1} pw={tub_pw_cplt_x1}
Bs_lts0   xbit_lts0.s  0 i = {pull * (1 - v(rel)) * (v(xbit_lts0.s) - 0)}
Bsb_lts0  xbit_lts0.sb 0 i = {pull * (1 - v(rel)) * (v(xbit_lts0.sb) - vdd)}

Vdd_lts1  dd_lts1  0        {vdd}
Vd_lts1   dlev     d_lts1   0
Vck_lts1  cklev    ck_lts1  0
Vsc_lts1  sc_lts1  0        {vdd}
Vft_lts1  ft_lts1  0        {vdd}
Vtb_lts1  tb_lts1  0        {vdd}
Xbit_lts1 d_lts1 ck_lts1 sc_lts1 q_lts1 0 vg_lts1 dd_lts1 0 CPLT_X1
Xft_lts1  0 vg_lts1 ft_lts1 0 FOOT_SLP m={foot_share}
Xtb_lts1  0 tb_lts1 0 isolbox ab={tub_ab_cplt_x1} pb={tub_pb_cplt_x1} aw={tub_aw_cplt_x1} pw={tub_pw_cplt_x1}
Bs_lts1   xbit_lts1.s  0 i = {pull * (1 - v(rel)) * (v(xbit_lts1.s) - vdd)}
Bsb_lts1  xbit_lts1.sb 0 i = {pull * (1 - v(rel)) * (v(xbit_lts1.sb) - 0)}

* sg13g2_dfrbpq_1, RESET_B high, states k = 4 CLK + 2 D + Q
Vdd_k0  dd_k0  0  {vdd}
Vrb_k0  rb_k0  0  {vdd}
Vck_k0  ck_k0  0  0
Vd_k0   d_k0   0  0
Xkit_k0 q_k0 ck_k0 d_k0 rb_k0 dd_k0 0 sg13g2_dfrbpq_1
Bq_k0   xkit_k0.net5 0 i = {pull * (1 - v(rel)) * (v(xkit_k0.net5) - 0)}

Vdd_k1  dd_k1  0  {vdd}
Vrb_k1  rb_k1  0  {vdd}
Vck_k1  ck_k1  0  0
Vd_k1   d_k1   0  0
Xkit_k1 q_k1 ck_k1 d_k1 rb_k1 dd_k1 0 sg13g2_dfrbpq_1
Bq_k1   xkit_k1.net5 0 i = {pull * (1 - v(rel)) * (v(xkit_k1.net5) - vdd)}

Vdd_k2  dd_k2  0  {vdd}
Vrb_k2  rb_k2  0  {vdd}
Vck_k2  ck_k2  0  0
Vd_k2   d_k2   0  {vdd}
Xkit_k2 q_k2 ck_k2 d_k2 rb_k2 dd_k2 0 sg13g2_dfrbpq_1
Bq_k2   xkit_k2.net5 0 i = {pull * (1 - v(rel)) * (v(xkit_k2.net5) - 0)}

Vdd_k3  dd_k3  0  {vdd}
Vrb_k3  rb_k3  0  {vdd}
Vck_k3  ck_k3  0  0
Vd_k3   d_k3   0  {vdd}
Xkit_k3 q_k3 ck_k3 d_k3 rb_k3 dd_k3 0 sg13g2_dfrbpq_1
Bq_k3   xkit_k3.net5 0 i = {pull * (1 - v(rel)) * (v(xkit_k3.net5) - vdd)}

Vdd_k4  dd_k4  0  {vdd}
Vrb_k4  rb_k4  0  {vdd}
Vck_k4  ck_k4  0  {vdd}
Vd_k4   d_k4   0  0
Xkit_k4 q_k4 ck_k4 d_k4 rb_k4 dd_k4 0 sg13g2_dfrbpq_1
Bq_k4   xkit_k4.net4 0 i = {pull * (1 - v(rel)) * (v(xkit_k4.net4) - 0)}

Vdd_k5  dd_k5  0  {vdd}
Vrb_k5  rb_k5  0  {vdd}
Vck_k5  ck_k5  0  {vdd}
Vd_k5   d_k5   0  0
Xkit_k5 q_k5 ck_k5 d_k5 rb_k5 dd_k5 0 sg13g2_dfrbpq_1
Bq_k5   xkit_k5.net4 0 i = {pull * (1 - v(rel)) * (v(xkit_k5.net4) - vdd)}

Vdd_k6  dd_k6  0  {vdd}
Vrb_k6  rb_k6  0  {vdd}
Vck_k6  ck_k6  0  {vdd}
Vd_k6   d_k6   0  {vdd}
Xkit_k6 q_k6 ck_k6 d_k6 rb_k6 dd_k6 0 sg13g2_dfrbpq_1
Bq_k6   xkit_k6.net4 0 i = {pull * (1 - v(rel)) * (v(xkit_k6.net4) - 0)}

Vdd_k7  dd_k7  0  {vdd}
Vrb_k7  rb_k7  0  {vdd}
Vck_k7  ck_k7  0  {vdd}
Vd_k7   d_k7   0  {vdd}
Xkit_k7 q_k7 ck_k7 d_k7 rb_k7 dd_k7 0 sg13g2_dfrbpq_1
Bq_k7   xkit_k7.net4 0 i = {pull * (1 - v(rel)) * (v(xkit_k7.net4) - vdd)}

* ---------------------------------------------------------------- AON_NOR ---

* The isolation gate on each Q, B high and A at a share of VDD that stands
* for a Q on the floating VGND
Valev alev   0 1
Vnor  dd_nor 0 {vdd}
Vnb   b_nor  0 {vdd}
Ba    a_src  0 v = {vdd} * v(alev)
Vna   a_src  a_nor 0
Xnor  a_nor b_nor y_nor dd_nor 0 AON_NOR

* --------------------------------------------------------------- analysis ---

.csparam sleep_d   = {sleep_d}
.csparam sleep_clk = {sleep_clk}

.control
set num_threads=1

* every pair, each from pulled keepers to free ones
dc vrel 0 1 0.1 vpair 0 3 1
let supply = v(dd_x1s0)[0]
let last   = length(v(rel)) / 4
foreach bit x1s0 x1s1 x2s0 x2s1 lts0 lts1
  let pa_$bit = (v(dd_$bit) * -i(vdd_$bit) + v(d_$bit) * i(vd_$bit) + v(ck_$bit) * i(vck_$bit) + v(sc_$bit) * -i(vsc_$bit) + v(ft_$bit) * -i(vft_$bit) + v(tb_$bit) * -i(vtb_$bit)) / supply * 1e12
end
let kit = 0
foreach state 0 1 2 3 4 5 6 7
  let kit = kit + (v(dd_k$state) * -i(vdd_k$state) + v(rb_k$state) * -i(vrb_k$state) + v(ck_k$state) * -i(vck_k$state) + v(d_k$state) * -i(vd_k$state)) / 8 / supply * 1e12
end

* keepers and kit flip-flops must end where they were pulled
let held = supply
let margin = vecmin(v(xbit_x1s0.sb) - v(xbit_x1s0.s))
if margin lt held
  let held = margin
end
let margin = vecmin(v(xbit_x2s0.sb) - v(xbit_x2s0.s))
if margin lt held
  let held = margin
end
let margin = vecmin(v(xbit_lts0.sb) - v(xbit_lts0.s))
if margin lt held
  let held = margin
end
let margin = vecmin(v(xbit_x1s1.s) - v(xbit_x1s1.sb))
if margin lt held
  let held = margin
end
let margin = vecmin(v(xbit_x2s1.s) - v(xbit_x2s1.sb))
if margin lt held
  let held = margin
end
let margin = vecmin(v(xbit_lts1.s) - v(xbit_lts1.sb))
if margin lt held
  let held = margin
end
foreach state 0 2 4 6
  let margin = supply - vecmax(v(q_k$state))
  if margin lt held
    let held = margin
  end
end
foreach state 1 3 5 7
  let margin = vecmin(v(q_k$state))
  if margin lt held
    let held = margin
  end
end
if held lt 0.5 * supply
  echo "Error: a keeper lost its state"
end

* kit flip-flop, mean of its states with RESET_B high
let kit_pa = kit[last - 1]
print kit_pa

* each pair of D and CLK, worse stored value
let pair_number = 0
foreach pair d0_clk0 d0_clk1 d1_clk0 d1_clk1
  let at = pair_number * last + last - 1
  let pa_cpff_x1_s0_$pair = pa_x1s0[at]
  let pa_cpff_x1_s1_$pair = pa_x1s1[at]
  let ratio_cpff_x1_$pair = (pa_x1s0[at] + pa_x1s1[at] + abs(pa_x1s0[at] - pa_x1s1[at])) / 2 / kit_pa
  let pa_cpff_x2_s0_$pair = pa_x2s0[at]
  let pa_cpff_x2_s1_$pair = pa_x2s1[at]
  let ratio_cpff_x2_$pair = (pa_x2s0[at] + pa_x2s1[at] + abs(pa_x2s0[at] - pa_x2s1[at])) / 2 / kit_pa
  let pa_cplt_x1_s0_$pair = pa_lts0[at]
  let pa_cplt_x1_s1_$pair = pa_lts1[at]
  let ratio_cplt_x1_$pair = (pa_lts0[at] + pa_lts1[at] + abs(pa_lts0[at] - pa_lts1[at])) / 2 / kit_pa
  let pair_number = pair_number + 1
end
print pa_cpff_x1_s0_d0_clk0
print pa_cpff_x1_s1_d0_clk0
print ratio_cpff_x1_d0_clk0
print pa_cpff_x1_s0_d0_clk1
print pa_cpff_x1_s1_d0_clk1
print ratio_cpff_x1_d0_clk1
print pa_cpff_x1_s0_d1_clk0
print pa_cpff_x1_s1_d1_clk0
print ratio_cpff_x1_d1_clk0
print pa_cpff_x1_s0_d1_clk1
print pa_cpff_x1_s1_d1_clk1
print ratio_cpff_x1_d1_clk1
print pa_cpff_x2_s0_d0_clk0
print pa_cpff_x2_s1_d0_clk0
print ratio_cpff_x2_d0_clk0
print pa_cpff_x2_s0_d0_clk1
print pa_cpff_x2_s1_d0_clk1
print ratio_cpff_x2_d0_clk1
print pa_cpff_x2_s0_d1_clk0
print pa_cpff_x2_s1_d1_clk0
print ratio_cpff_x2_d1_clk0
print pa_cpff_x2_s0_d1_clk1
print pa_cpff_x2_s1_d1_clk1
print ratio_cpff_x2_d1_clk1
print pa_cplt_x1_s0_d0_clk0
print pa_cplt_x1_s1_d0_clk0
print ratio_cplt_x1_d0_clk0
print pa_cplt_x1_s0_d0_clk1
print pa_cplt_x1_s1_d0_clk1
print ratio_cplt_x1_d0_clk1
print pa_cplt_x1_s0_d1_clk0
print pa_cplt_x1_s1_d1_clk0
print ratio_cplt_x1_d1_clk0
print pa_cplt_x1_s0_d1_clk1
print pa_cplt_x1_s1_d1_clk1
print ratio_cplt_x1_d1_clk1

* chosen sleep levels
let at = (2 * sleep_d + sleep_clk) * last + last - 1
let leak_pa_cpff_x1    = (pa_x1s0[at] + pa_x1s1[at] + abs(pa_x1s0[at] - pa_x1s1[at])) / 2
let leak_ratio_cpff_x1 = leak_pa_cpff_x1 / kit_pa
let vgnd_cpff_x1       = (v(vg_x1s0)[at] + v(vg_x1s1)[at] + abs(v(vg_x1s0)[at] - v(vg_x1s1)[at])) / 2
let leak_pa_cpff_x2    = (pa_x2s0[at] + pa_x2s1[at] + abs(pa_x2s0[at] - pa_x2s1[at])) / 2
let leak_ratio_cpff_x2 = leak_pa_cpff_x2 / kit_pa
let vgnd_cpff_x2       = (v(vg_x2s0)[at] + v(vg_x2s1)[at] + abs(v(vg_x2s0)[at] - v(vg_x2s1)[at])) / 2
let leak_pa_cplt_x1    = (pa_lts0[at] + pa_lts1[at] + abs(pa_lts0[at] - pa_lts1[at])) / 2
let leak_ratio_cplt_x1 = leak_pa_cplt_x1 / kit_pa
let vgnd_cplt_x1       = (v(vg_lts0)[at] + v(vg_lts1)[at] + abs(v(vg_lts0)[at] - v(vg_lts1)[at])) / 2
print leak_ratio_cpff_x1
print leak_pa_cpff_x1
print vgnd_cpff_x1
print leak_ratio_cpff_x2
print leak_pa_cpff_x2
print vgnd_cpff_x2
print leak_ratio_cplt_x1
print leak_pa_cplt_x1
print vgnd_cplt_x1

* AON_NOR, VDD pin and both inputs, worst over A from 0.8 to 1.0 VDD
dc valev 0.8 1 0.05
let aon_nor_pa = vecmax(v(dd_nor) * -i(vnor) + v(b_nor) * -i(vnb) + v(a_nor) * i(vna)) / v(dd_nor)[0] * 1e12
print aon_nor_pa
.endc

.end
