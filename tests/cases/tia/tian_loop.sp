* divmag Tian probe check on a loop of known gain
*------------------------------------------------------------------------------
* tian_loop.sp    Inverting gain of 10, divider of 1/2, loaded input
*------------------------------------------------------------------------------

* T0 = 10 x 1k/(1k + 1k) x 3k/(3k + 1k || 1k) = 4.2857, one pole at the
* input node of 1/(2 pi (3k || 500) 1n) = 371.4 kHz
e1    out  0    0    inp  10
r1    out  a    1k
r2    a    0    1k
rin   inp  0    3k
cin   inp  0    1n

* probe: voltage source from the divider to the input, current into the input
vtp   a    inp  dc 0 ac 1
itp   0    inp  dc 0 ac 0

.control
ac dec 100 1e3 1e8
let vx1 = v(inp)
let ip1 = i(vtp)
alter vtp ac = 0
alter itp ac = 1
ac dec 100 1e3 1e8
let vx2 = v(inp)
let ip2 = i(vtp)
TIAN_LINE
let t = -1 / (1 - 1 / tian)
let tmag = abs(t)
let tph = 180 / pi * cph(t)
meas ac t0 find tmag at=1e3
meas ac f3 when tmag = 3.0305 fall=1
meas ac ph0 find tph at=1e3
.endc
.end
