* divmag current_mirror matching bench
*------------------------------------------------------------------------------
* current_mirror.sp    Output current ratios of each mirror size
*------------------------------------------------------------------------------

* Each reference is fed by an ideal source at its size's nominal current.
* Every output drain is held at the reference voltage by a VCVS, and its
* current is read through a 0 V source in series.
Vvdd vdd 0 {vdd}

* current_mirror_small: nfet 1:2, 10 uA
Isr   0 sr 10u
Eso1  xso1 0 sr 0 1
Vso1  xso1 so1 0
Xcs   sr so1 0 0 current_mirror_small

* current_mirror_medium: nfet 2:12:6, 50 uA
Imr   0 mr 50u
Emo1  xmo1 0 mr 0 1
Vmo1  xmo1 mo1 0
Emo2  xmo2 0 mr 0 1
Vmo2  xmo2 mo2 0
Xcm   mr mo1 mo2 0 0 current_mirror_medium

* current_mirror_large: pfet 4:24:12, 25 uA drawn out of the reference
Ilr   lr 0 25u
Elo1  xlo1 0 lr 0 1
Vlo1  lo1 xlo1 0
Elo2  xlo2 0 lr 0 1
Vlo2  lo2 xlo2 0
Xcl   lr lo1 lo2 vdd vdd current_mirror_large

.control
op

* error of each output against its drawn ratio, ppm of the ratio
let e1 = 1e6 * (i(vso1) / (2 * 10u) - 1)
let worst = abs(e1)
let vgs = v(sr)
echo "current_mirror_small_vref_v = $&vgs"
echo "current_mirror_small_out1_err_ppm = $&e1"
echo "current_mirror_small_ratio_err_ppm = $&worst"

let e1 = 1e6 * (i(vmo1) / (6 * 50u) - 1)
let e2 = 1e6 * (i(vmo2) / (3 * 50u) - 1)
let worst = abs(e1)
if abs(e2) > worst
  let worst = abs(e2)
end
let vgs = v(mr)
echo "current_mirror_medium_vref_v = $&vgs"
echo "current_mirror_medium_out1_err_ppm = $&e1"
echo "current_mirror_medium_out2_err_ppm = $&e2"
echo "current_mirror_medium_ratio_err_ppm = $&worst"

let e1 = 1e6 * (i(vlo1) / (6 * 25u) - 1)
let e2 = 1e6 * (i(vlo2) / (3 * 25u) - 1)
let worst = abs(e1)
if abs(e2) > worst
  let worst = abs(e2)
end
let vsg = v(vdd) - v(lr)
echo "current_mirror_large_vref_v = $&vsg"
echo "current_mirror_large_out1_err_ppm = $&e1"
echo "current_mirror_large_out2_err_ppm = $&e2"
echo "current_mirror_large_ratio_err_ppm = $&worst"
.endc
.end
