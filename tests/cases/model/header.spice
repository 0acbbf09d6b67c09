* divmag model_bench case: corner header without a kit
*------------------------------------------------------------------------------
* header.spice    Temperature and parameters of one corner
*------------------------------------------------------------------------------
.temp 27
.param vdd=1.8
.param cpd=2p
.param cload=100f
