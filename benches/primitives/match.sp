* divmag primitive library matching bench
*------------------------------------------------------------------------------
* match.sp    Resistance and capacitance ratios of each size
*------------------------------------------------------------------------------

* res_array: 0.1 V across each resistor, every b end and the body at ground
Vs1  s1 0 0.1
Vs2  s2 0 0.1
Xrs  s1 0 s2 0 0 res_array_small

Vm1  m1 0 0.1
Vm2  m2 0 0.1
Vm3  m3 0 0.1
Xrm  m1 0 m2 0 m3 0 0 res_array_medium

Vl1  l1 0 0.1
Vl2  l2 0 0.1
Xrl  l1 0 l2 0 0 res_array_large

* cap_array: 1 V AC on one top plate, its bottom plate's current read through
* a 0 V source, every other plate at ground
Vst1 st1 0 dc 0 ac 1
Vsb1 sb1 0 dc 0
Xcs  st1 sb1 cap_array_small

Vmt1 mt1 0 dc 0 ac 1
Vmb1 mb1 0 dc 0
Vmt2 mt2 0 dc 0
Vmb2 mb2 0 dc 0
Xcm  mt1 mb1 mt2 mb2 cap_array_medium

Vlt1 lt1 0 dc 0
Vlb1 lb1 0 dc 0
Vlt2 lt2 0 dc 0 ac 1
Vlb2 lb2 0 dc 0
Xcl  lt1 lb1 lt2 lb2 cap_array_large

.control
op

* res_array_small
let r1 = 0.1 / abs(i(vs1))
let r2 = 0.1 / abs(i(vs2))
let err = 1e6 * abs(r2 / r1 - 1)
echo "res_array_small_r1_ohm = $&r1"
echo "res_array_small_ratio_err_ppm = $&err"

* res_array_medium
let r1 = 0.1 / abs(i(vm1))
let r2 = 0.1 / abs(i(vm2))
let r3 = 0.1 / abs(i(vm3))
let err = 1e6 * abs(r2 / r1 - 1)
let err3 = 1e6 * abs(r3 / r1 - 1)
if err3 > err
  let err = err3
end
echo "res_array_medium_r1_ohm = $&r1"
echo "res_array_medium_ratio_err_ppm = $&err"

* res_array_large
let r1 = 0.1 / abs(i(vl1))
let r2 = 0.1 / abs(i(vl2))
let err = 1e6 * abs(r2 / r1 - 1)
echo "res_array_large_r1_ohm = $&r1"
echo "res_array_large_ratio_err_ppm = $&err"

* cap_array, first drive: small t1, medium t1, large t2; values are kept in
* string variables because each ac run makes a new plot
ac lin 1 1meg 1meg
let cap = 1e15 * abs(i(vsb1)) / (2 * pi * 1e6)
set cs1 = "$&cap"
let cap = 1e15 * abs(i(vmb1)) / (2 * pi * 1e6)
set cm1 = "$&cap"
let cap = 1e15 * abs(i(vlb2)) / (2 * pi * 1e6)
set cl2 = "$&cap"

* second drive: medium t2, large t1
alter vmt1 ac = 0
alter vmt2 ac = 1
alter vlt2 ac = 0
alter vlt1 ac = 1
ac lin 1 1meg 1meg
let cm2 = 1e15 * abs(i(vmb2)) / (2 * pi * 1e6)
let cl1 = 1e15 * abs(i(vlb1)) / (2 * pi * 1e6)
let cm1 = $cm1
let cl2 = $cl2

echo "cap_array_small_c1_ff = $cs1"
let err = 1e6 * abs(cm2 / cm1 - 1)
echo "cap_array_medium_c1_ff = $&cm1"
echo "cap_array_medium_ratio_err_ppm = $&err"
let err = 1e6 * abs(cl2 / cl1 - 1)
echo "cap_array_large_c1_ff = $&cl1"
echo "cap_array_large_ratio_err_ppm = $&err"
.endc
.end
