* divmag cf loop with a floating node
*------------------------------------------------------------------------------
* floating.sp    Two-pole loop plus a node with no DC path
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

* node float reaches ground through capacitors only
cx    out  float 10f
cy    float 0    10f

.end
