* divmag pnp_array matching bench
*------------------------------------------------------------------------------
* pnp_array.sp    Emitter voltage difference of each pnp array size
*------------------------------------------------------------------------------

* Each side's emitters are fed by an ideal source at the size's nominal
* current, the same on both sides, so the current density of the reference
* is eight times that of the ratioed side. Base and collector are at ground.
* The nominal currents put the reference unit near 5 percent of its model's
* high-injection knee (ikf 33 uA for W0p68L0p68, 386 uA for W3p40L3p40).
Vvdd vdd 0 {vdd}

* thermal voltage of the run's temperature, in V
Bvt vt 0 V = (temper + 273.15) * 8.617333262e-5

* pnp_array_small: 3 x 3 of W0p68L0p68, 1:8, 2 uA a side
Isr  0 sr 2u
Iso  0 so 2u
Xps  sr so 0 0 pnp_array_small

* pnp_array_medium: the small array in a dummy ring, 2 uA a side
Imr  0 mr 2u
Imo  0 mo 2u
Xpm  mr mo 0 0 pnp_array_medium

* pnp_array_large: 3 x 3 of W3p40L3p40, 1:8, 20 uA a side
Ilr  0 lr 20u
Ilo  0 lo 20u
Xpl  lr lo 0 0 pnp_array_large

.control
op

* emitter voltage difference against kT/q ln 8, and its error in percent
let ideal = 1000 * v(vt) * ln(8)
echo "pnp_array_ideal_mv = $&ideal"

let dvbe = 1000 * (v(sr) - v(so))
let err = 100 * (dvbe / ideal - 1)
let err_abs = abs(err)
let vbe = v(sr)
echo "pnp_array_small_vbe_v = $&vbe"
echo "pnp_array_small_dvbe_mv = $&dvbe"
echo "pnp_array_small_err_pct = $&err"
echo "pnp_array_small_err_abs_pct = $&err_abs"

let dvbe = 1000 * (v(mr) - v(mo))
let err = 100 * (dvbe / ideal - 1)
let err_abs = abs(err)
let vbe = v(mr)
echo "pnp_array_medium_vbe_v = $&vbe"
echo "pnp_array_medium_dvbe_mv = $&dvbe"
echo "pnp_array_medium_err_pct = $&err"
echo "pnp_array_medium_err_abs_pct = $&err_abs"

let dvbe = 1000 * (v(lr) - v(lo))
let err = 100 * (dvbe / ideal - 1)
let err_abs = abs(err)
let vbe = v(lr)
echo "pnp_array_large_vbe_v = $&vbe"
echo "pnp_array_large_dvbe_mv = $&dvbe"
echo "pnp_array_large_err_pct = $&err"
echo "pnp_array_large_err_abs_pct = $&err_abs"
.endc
.end
