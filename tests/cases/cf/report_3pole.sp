* divmag cf three-pole model of the EE214 report loop
*------------------------------------------------------------------------------
* report_3pole.sp    Loop with the report's T0, p1, p2, p3 and Rf
*------------------------------------------------------------------------------

.param cf    = 0
.param rf    = 1k
.param cin   = 2p
.param t0    = 14.44
.param fp1   = 1.53g
.param fp2   = 1.778g
.param fp3   = 52.84g
.param twopi = 6.283185307179586

* Cf adds to cin, so p1 moves down by about 2 percent at 40 fF.
.param gin   = {twopi*fp1*cin - 1/rf}
.param a0    = {t0*(gin + 1/rf)*rf}

* input node
iin   0    in    dc 0 ac 1
cpd   in   0     {cin}
rin   in   0     {1/gin}

* gain stages, unity gain each
g2    0    n2    in   0    1m
r2    n2   0     1k
c2    n2   0     {1/(twopi*fp2*1k)}
g3    0    n3    n2   0    1m
r3    n3   0     1k
c3    n3   0     {1/(twopi*fp3*1k)}
e4    out  0     n3   0    {-a0}

* feedback
rf    out  in    {rf}
cf    out  in    {cf}

.end
