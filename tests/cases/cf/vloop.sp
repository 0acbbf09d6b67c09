* divmag cf loop with a voltage-source loop
*------------------------------------------------------------------------------
* vloop.sp    Two-pole loop plus two sources in parallel
*------------------------------------------------------------------------------

.param cf = 0
.param rf = 1k
.param a0 = 20

* input node
iin   0    in    dc 0 ac 1
cin   in   0     1p
rin   in   0     1k

* gain stage
g1    0    a     in   0    1m
ra    a    0     1k
ca    a    0     0.1p
e1    out  0     a    0    {-a0}

* feedback
rf    out  in    {rf}
cf    out  in    {cf}

* no operating point exists with two unequal sources in parallel
v1    ref  0     1
v2    ref  0     2
rref  ref  0     1k

.end
