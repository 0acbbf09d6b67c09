* divmag primitive library diff_pair offset bench
*------------------------------------------------------------------------------
* diff_pair.sp    Input offset of each diff_pair size
*------------------------------------------------------------------------------

* diff_pair_small: pfet, 5 uA a side, body and tail from vdd
Vds   drs  0    0.3
Vdas  drs  das  0
Vdbs  drs  dbs  0
Vgcs  gcs  0    0.8
Vgas  gas  gcs  dc 0
Vgbs  gbs  gcs  dc 0
Its   vdd  ss   10u
Xps   das dbs gas gbs ss vdd diff_pair_small

* diff_pair_medium: nfet, 0.3 mA a side as the stage-1 input pair
Vdm   drm  0    1.3
Vdam  drm  dam  0
Vdbm  drm  dbm  0
Vgcm  gcm  0    1.2
Vgam  gam  gcm  dc 0
Vgbm  gbm  gcm  dc 0
Itm   sm   0    0.6m
Xpm   dam dbm gam gbm sm 0 diff_pair_medium

* diff_pair_large: nfet, 0.5 mA a side as the common-gate pair; both sources
* meet one tail outside the cell, so each side's own source wiring counts
Vdl   drl  0    1.2
Vdal  drl  dal  0
Vdbl  drl  dbl  0
Vgcl  gcl  0    1.1
Vgal  gal  gcl  dc 0
Vgbl  gbl  gcl  dc 0
Itl   sl   0    1m
Xpl   dal dbl gal gbl sl sl 0 diff_pair_large

Vvdd  vdd  0    {vdd}

.control
* vd = 0
op
let fs = i(vdas) - i(vdbs)
let fm = i(vdam) - i(vdbm)
let fl = i(vdal) - i(vdbl)
set vs0 = 0
set vm0 = 0
set vl0 = 0
set fs0 = "$&fs"
set fm0 = "$&fm"
set fl0 = "$&fl"

* vd = 1 mV
set vs1 = 1e-3
set vm1 = 1e-3
set vl1 = 1e-3
alter vgas dc = 0.5e-3
alter vgbs dc = -0.5e-3
alter vgam dc = 0.5e-3
alter vgbm dc = -0.5e-3
alter vgal dc = 0.5e-3
alter vgbl dc = -0.5e-3
op
let fs = i(vdas) - i(vdbs)
let fm = i(vdam) - i(vdbm)
let fl = i(vdal) - i(vdbl)
set fs1 = "$&fs"
set fm1 = "$&fm"
set fl1 = "$&fl"

* Secant steps on the drain current difference, a fixed count; a step whose
* two currents are equal keeps its vd.
repeat 6
  let den = ($fs1) - ($fs0)
  let vs = ($vs1)
  if abs(den) > 0
    let vs = ($vs1) - ($fs1) * (($vs1) - ($vs0)) / den
  end
  let den = ($fm1) - ($fm0)
  let vm = ($vm1)
  if abs(den) > 0
    let vm = ($vm1) - ($fm1) * (($vm1) - ($vm0)) / den
  end
  let den = ($fl1) - ($fl0)
  let vl = ($vl1)
  if abs(den) > 0
    let vl = ($vl1) - ($fl1) * (($vl1) - ($vl0)) / den
  end
  set vs0 = "$vs1"
  set vm0 = "$vm1"
  set vl0 = "$vl1"
  set fs0 = "$fs1"
  set fm0 = "$fm1"
  set fl0 = "$fl1"
  set vs1 = "$&vs"
  set vm1 = "$&vm"
  set vl1 = "$&vl"
  let half = vs / 2
  let minus = -vs / 2
  alter vgas dc = $&half
  alter vgbs dc = $&minus
  let half = vm / 2
  let minus = -vm / 2
  alter vgam dc = $&half
  alter vgbm dc = $&minus
  let half = vl / 2
  let minus = -vl / 2
  alter vgal dc = $&half
  alter vgbl dc = $&minus
  op
  let fs = i(vdas) - i(vdbs)
  let fm = i(vdam) - i(vdbm)
  let fl = i(vdal) - i(vdbl)
  set fs1 = "$&fs"
  set fm1 = "$&fm"
  set fl1 = "$&fl"
end

* figures: vd in uV, signed and as a magnitude, the current a side in uA
* and the current difference left after the search in ppm of it
let vd = ($vs1) * 1e6
let vd_abs = abs(vd)
let id = abs(i(vdas) + i(vdbs)) / 2
let left = 1e6 * abs(i(vdas) - i(vdbs)) / id
let id = id * 1e6
echo "diff_pair_small_vos_uv = $&vd"
echo "diff_pair_small_vos_abs_uv = $&vd_abs"
echo "diff_pair_small_id_ua = $&id"
echo "diff_pair_small_residual_ppm = $&left"

let vd = ($vm1) * 1e6
let vd_abs = abs(vd)
let id = abs(i(vdam) + i(vdbm)) / 2
let left = 1e6 * abs(i(vdam) - i(vdbm)) / id
let id = id * 1e6
echo "diff_pair_medium_vos_uv = $&vd"
echo "diff_pair_medium_vos_abs_uv = $&vd_abs"
echo "diff_pair_medium_id_ua = $&id"
echo "diff_pair_medium_residual_ppm = $&left"

let vd = ($vl1) * 1e6
let vd_abs = abs(vd)
let id = abs(i(vdal) + i(vdbl)) / 2
let left = 1e6 * abs(i(vdal) - i(vdbl)) / id
let id = id * 1e6
echo "diff_pair_large_vos_uv = $&vd"
echo "diff_pair_large_vos_abs_uv = $&vd_abs"
echo "diff_pair_large_id_ua = $&id"
echo "diff_pair_large_residual_ppm = $&left"
.endc
.end
