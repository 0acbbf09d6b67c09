* divmag cf two-pole shunt-feedback loop
*------------------------------------------------------------------------------
* loop_2pole.sp    Ideal two-pole loop with Rf parallel Cf
*------------------------------------------------------------------------------

.param cf = 0
.param rf = 1k
.param a0 = 20

* input node
iin   0    in    dc 0 ac 1
cin   in   0     1p
rin   in   0     1k

* gain stage, pole at 1e10 rad/s
g1    0    a     in   0    1m
ra    a    0     1k
ca    a    0     0.1p
e1    out  0     a    0    {-a0}

* feedback
rf    out  in    {rf}
cf    out  in    {cf}

.end
