#------------------------------------------------------------------------------
# params.tcl    Device sizes of the amplifier
#------------------------------------------------------------------------------

# Started from build/sizing/proposal.tcl of `make sizing` on 2026-12-23
# (design grid point 0.5e-3 0.5 1200 0.3e-3 1000 800 1500 0.3e-3 0.3e-3
# 2000 1000 1500 0.3e-3 2300 0.8e-12 90e-15), W rounded to 0.01 um, and the
# mirrors drawn at the finger width of their reference. Values are per side
# unless a comment says otherwise.

namespace eval tia {
    variable params [dict create]
}

# bias currents per side (A)
dict set tia::params current {
    ibias   50e-6
    cg      0.5e-3
    ch1     0.3e-3
    buffer  0.3e-3
    ch2     0.3e-3
    output  0.3e-3
}

# transistors: total W and L in um, fingers; the tails (ch1_tail, ch1_tfb,
# ch2_tail, ch2_tfb) are one device a pair, shared by both sides, and the
# bias devices are one each. Mirrors keep the reference's finger width.
dict set tia::params device {
    cg          {type nfet_01v8 w 28.37  l 0.15 nf 8}
    cg_replica  {type nfet_01v8 w 3.546  l 0.15 nf 1}
    ch1_in      {type nfet_01v8 w 52.78  l 0.15 nf 10}
    ch1_fb      {type nfet_01v8 w 52.78  l 0.15 nf 10}
    ch1_tail    {type nfet_01v8 w 100.8  l 0.5  nf 24}
    ch1_tfb     {type nfet_01v8 w 100.8  l 0.5  nf 24}
    buffer      {type nfet_01v8 w 21.98  l 0.15 nf 4}
    buf_sink    {type nfet_01v8 w 50.4   l 0.5  nf 12}
    ch2_in      {type pfet_01v8 w 237.25 l 0.15 nf 40}
    ch2_tail    {type pfet_01v8 w 452.16 l 0.5  nf 96}
    ch2_fb      {type nfet_01v8 w 52.78  l 0.15 nf 10}
    ch2_tfb     {type nfet_01v8 w 100.8  l 0.5  nf 24}
    output      {type nfet_01v8 w 21.98  l 0.15 nf 4}
    out_sink    {type nfet_01v8 w 50.4   l 0.5  nf 12}
    bias_ref    {type nfet_01v8 w 8.4    l 0.5  nf 2}
    bias_nfet   {type nfet_01v8 w 8.4    l 0.5  nf 2}
    bias_pdiode {type pfet_01v8 w 37.68  l 0.5  nf 8}
    rep_source  {type pfet_01v8 w 47.1   l 0.5  nf 10}
}

# resistors: res_high_po width, units in series, unit length in um
dict set tia::params resistor {
    sink      {width 1p41 units 1 length 3.135}
    rd        {width 1p41 units 1 length 4.005}
    ch1_load  {width 1p41 units 1 length 3.135}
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
    cf        {side 6.560}
}

# replica of the CG device and its sink (ratio units of the sink in
# series), at 1/ratio of the CG current
dict set tia::params replica {
    ratio     8
}
