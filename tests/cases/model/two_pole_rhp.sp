* divmag fit_model case: two poles and a right-half-plane zero
*------------------------------------------------------------------------------
* two_pole_rhp.sp    Known bench curve from ideal elements
*------------------------------------------------------------------------------

.param tz0 = 3150
.param f0  = 480meg
.param q   = 0.62
.param fz  = 1.7g
.param c0  = 1p
.param w0  = {6.283185307179586 * f0}
.param wz  = {6.283185307179586 * fz}
.param l0  = {1 / (c0 * w0 * w0)}
.param r0  = {sqrt(l0 / c0) / q}

* the bench's source, 1 A out of inp and into inn
Iin  inp  inn  dc 0 ac 1
Rp   inp  0    1
Rn   inn  0    1

* series RLC driven by tz0 times the current into inp
Ed   d    0    inp inn {tz0 / 2}
R1   d    a    {r0}
L1   a    b    {l0}
Vs   b    c    0
C1   c    0    {c0}

* right-half-plane zero from the capacitor current
Hz   y    c    Vs   {-1 / (c0 * wz)}
Eop  outp 0    y 0 0.5
Eon  outn 0    y 0 -0.5

.control
ac dec 50 1e5 1e10
let tzc = v(outp) - v(outn)
wrdata tz_curve.txt tzc
.endc
.end
