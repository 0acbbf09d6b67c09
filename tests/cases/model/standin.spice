* divmag model_bench case: a tia that is the two-pole model itself
*------------------------------------------------------------------------------
* standin.spice    Stand-in tia for the model bench
*------------------------------------------------------------------------------

.model standin_fit tia_2pole tz0=3150 f0=480e6 q=0.62 fz=1.7e9

.subckt tia inp inn outp outn vdd vss
Nfit   inp inn outp outn standin_fit
Rsup   vdd vss 1k
.ends tia
