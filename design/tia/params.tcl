#------------------------------------------------------------------------------
# params.tcl    Device sizes of the amplifier
#------------------------------------------------------------------------------

# Started from build/sizing/proposal.tcl of `make sizing` on 2026-12-23
# (design grid point 0.6e-3 0.5 900 0.3e-3 1500 800 1500 0.2e-3 0.3e-3 2000
# 1000 1500 0.3e-3 2300 0.8e-12 60e-15), W rounded to 0.01 um and split
# into fingers of at most 6 um. Values are per side; every device and
# resistor below is drawn once per side unless its name says otherwise.

namespace eval tia {
    variable params [dict create]
}

# bias currents per side (A)
dict set tia::params current {
    ibias   50e-6
    cg      0.6e-3
    ch1     0.3e-3
    buffer  0.2e-3
    ch2     0.3e-3
    output  0.3e-3
}

# transistors: total W and L in um, fingers
dict set tia::params device {
    cg        {type nfet_01v8 w 34.05  l 0.15 nf 6}
    ch1_in    {type nfet_01v8 w 21.98  l 0.15 nf 4}
    ch1_fb    {type nfet_01v8 w 21.98  l 0.15 nf 4}
    ch1_tail  {type nfet_01v8 w 100.95 l 0.5  nf 17}
    ch1_tfb   {type nfet_01v8 w 100.95 l 0.5  nf 17}
    buffer    {type nfet_01v8 w 14.65  l 0.15 nf 3}
    buf_sink  {type nfet_01v8 w 33.65  l 0.5  nf 6}
    ch2_in    {type pfet_01v8 w 113.07 l 0.15 nf 19}
    ch2_tail  {type pfet_01v8 w 452.03 l 0.5  nf 76}
    ch2_fb    {type nfet_01v8 w 21.98  l 0.15 nf 4}
    ch2_tfb   {type nfet_01v8 w 100.95 l 0.5  nf 17}
    output    {type nfet_01v8 w 21.98  l 0.15 nf 4}
    out_sink  {type nfet_01v8 w 50.48  l 0.5  nf 9}
}

# resistors: res_high_po width, units in series, unit length in um
dict set tia::params resistor {
    sink      {width 1p41 units 1 length 2.410}
    rd        {width 1p41 units 1 length 2.700}
    ch1_load  {width 1p41 units 1 length 5.305}
    ch1_out   {width 1p41 units 1 length 2.265}
    ch1_rf    {width 1p41 units 1 length 5.305}
    ch2_load  {width 1p41 units 1 length 7.475}
    ch2_out   {width 1p41 units 1 length 3.135}
    ch2_rf    {width 1p41 units 1 length 5.305}
    rf        {width 1p41 units 1 length 8.780}
}

# cap_mim_m3_1 squares, side in um
dict set tia::params capacitor {
    cdom      {side 19.850}
    cf        {side 5.330}
}

# replica of the CG device and its sink, at 1/8 of the CG current
dict set tia::params replica {
    ratio     8
}
