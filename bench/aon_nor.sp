AON_NOR isolation of a floating input and sleep leakage
* ----------------------------------------------------------------------------
* aon_nor.sp    AON_NOR isolation and leakage with B high
* ----------------------------------------------------------------------------

* --------------------------------------------------------------- stimulus ---

* B is SC_FF, high in sleep. A stands in for a Q output on VGND, which rises
* slowly to about 0.9 VDD in sleep and sits near 0.1 to 0.2 VDD in drowsy
* mode.
.param level = 0

Vnor  vnor  0  {vdd}
Vload vload 0  {vdd}
Vref  vref  0  {vdd}
Va    a     0  {level * vdd}
Vb    b     0  {vdd}

Xnor  a b y vnor 0   AON_NOR
Xload out  y vload 0 sg13g2_inv_1
Xref  outr 0 vref  0 sg13g2_inv_1

* ---------------------------------------------------------------- figures ---

.control
set num_threads=1

* Leakage is the current from VDD and from every input source above VSS,
* because a gate current on A or B is also drawn from the supply in sleep.
let leak_pa       = 0
let leak_vdd_pa   = 0
let leak_input_pa = 0
let load_ratio    = 0
foreach share 0 0.08 0.2 0.5 0.8 0.9 1
  alterparam level = $share
  reset
  op
  let vdd_pa   = -i(vnor) * 1e12
  let input_pa = -(i(vb) + ($share gt 0) * i(va)) * 1e12
  let ratio    = i(vload) / i(vref)
  if vdd_pa + input_pa > leak_pa
    let leak_pa       = vdd_pa + input_pa
    let leak_vdd_pa   = vdd_pa
    let leak_input_pa = input_pa
  end
  if ratio > load_ratio
    let load_ratio = ratio
  end
end
print leak_pa
print leak_vdd_pa
print leak_input_pa
print load_ratio
.endc

.end
