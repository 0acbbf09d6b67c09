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
.endc
.end
