#------------------------------------------------------------------------------
# params.tcl    Device sizes of the amplifier
#------------------------------------------------------------------------------

# Started from build/sizing/proposal.tcl of `make sizing` on 2026-12-23
# (proposal point 0.5e-3 0.5 1200 0.3e-3 1000 800 1500 0.3e-3 0.3e-3 2000
# 1000 1500 0.3e-3 2300 0.8e-12 90e-15), W rounded to 0.01 um, and the
# mirrors drawn at the finger width of their reference. The levels were then
# re-centred for the PTAT reference, whose current goes as T/R: the bias
# mirrors at twice the width, the stage-2 load, input pair and feedback pair,
# the CG drain resistor, and cdom. The resistors and capacitors drawn are
# those of another point of the search's grid (design grid point 0.5e-3 0.5
# 1150.8 0.3e-3 1000 800 1500 0.3e-3 0.3e-3 1774.9 1000 1500 0.3e-3 2300
# 0.9202e-12 90e-15), and the stage-2 pairs depart from the search's gm/ID.
# For the layout every finger W lies on the 0.01 um grid of the primitives
# and every pair has a finger count that a common-centroid pattern takes;
# Cdom is two equal squares a side so that cap_array can centre the pair.
# Cf was trimmed again by the closed-loop sweep on the extracted tia_amp
# (make cf-extracted, 2026-12-24; doc/tia.md, section 14): 240 fF at tt, a
# 10.80 um square, in place of the grid point's 90 fF.
# The bias chain was resized by the study of doc/tia.md, section 16 (make
# bias-study of 2026-12-24): the PTAT core sources, the error amplifier's
# pair, Rptat and Rsh (2p85, Rsh two units), Mrout at L 2 um, the nfet
# mirror unit at W 6.3 um, the replica at a quarter of the CG current, the
# stage-2 feedback tail at 42 units for the levels at 1.71 V and -40 C, and
# a weak startup pull-down against the power-up overshoot.
# Values are per side unless a comment says otherwise.

namespace eval tia {
    variable params [dict create]
}

# bias currents per side (A) at tt; the reference goes as T/R
dict set tia::params current {
    reference 50e-6
    cg        0.5e-3
    ch1       0.3e-3
    buffer    0.3e-3
    ch2       0.3e-3
    output    0.3e-3
}

# transistors: total W and L in um, fingers; the tails (ch1_tail, ch1_tfb,
# ch2_tail, ch2_tfb) are one device a pair, shared by both sides, and the
# bias, reference and startup devices are one each. Mirrors keep the
# reference's finger width.
dict set tia::params device {
    cg          {type nfet_01v8 w 28.4   l 0.15 nf 8}
    cg_replica  {type nfet_01v8 w 7.12   l 0.15 nf 8}
    ch1_in      {type nfet_01v8 w 52.8   l 0.15 nf 10}
    ch1_fb      {type nfet_01v8 w 52.8   l 0.15 nf 10}
    ch1_tail    {type nfet_01v8 w 302.4  l 0.5  nf 48}
    ch1_tfb     {type nfet_01v8 w 302.4  l 0.5  nf 48}
    buffer      {type nfet_01v8 w 22.0   l 0.15 nf 4}
    buf_sink    {type nfet_01v8 w 151.2  l 0.5  nf 24}
    ch2_in      {type pfet_01v8 w 148.32 l 0.15 nf 24}
    ch2_tail    {type pfet_01v8 w 904.32 l 0.5  nf 192}
    ch2_fb      {type nfet_01v8 w 158.4  l 0.15 nf 30}
    ch2_tfb     {type nfet_01v8 w 264.6  l 0.5  nf 42}
    output      {type nfet_01v8 w 22.0   l 0.15 nf 4}
    out_sink    {type nfet_01v8 w 151.2  l 0.5  nf 24}
    bias_ref    {type nfet_01v8 w 25.2   l 0.5  nf 4}
    bias_nfet   {type nfet_01v8 w 25.2   l 0.5  nf 4}
    bias_pdiode {type pfet_01v8 w 75.36  l 0.5  nf 16}
    rep_source  {type pfet_01v8 w 188.4  l 0.5  nf 40}
    ref_source  {type pfet_01v8 w 80     l 4    nf 8}
    ref_out     {type pfet_01v8 w 90     l 2    nf 10}
    ref_pair    {type nfet_01v8 w 64     l 4    nf 8}
    ref_load    {type pfet_01v8 w 8      l 4    nf 1}
    ref_tail    {type nfet_01v8 w 2.1    l 0.5  nf 2}
    start_sense {type pfet_01v8 w 1      l 0.15 nf 2}
    start_pull  {type nfet_01v8 w 0.84   l 4    nf 2}
}

# substrate pnp_05v5 units of the PTAT core, in parallel
dict set tia::params bipolar {
    ref_unit    {type pnp_05v5_W3p40L3p40 m 1}
    ref_ratio   {type pnp_05v5_W3p40L3p40 m 8}
}

# resistors: res_high_po width, units in series, unit length in um; the
# startup load is the narrow 0p35 body, for its 51 kOhm in little area
dict set tia::params resistor {
    sink      {width 1p41 units 1 length 3.135}
    rd        {width 1p41 units 1 length 3.790}
    ch1_load  {width 1p41 units 1 length 3.135}
    ch1_out   {width 1p41 units 1 length 2.265}
    ch1_rf    {width 1p41 units 1 length 5.305}
    ch2_load  {width 1p41 units 1 length 6.500}
    ch2_out   {width 1p41 units 1 length 3.135}
    ch2_rf    {width 1p41 units 1 length 5.305}
    rf        {width 1p41 units 1 length 8.780}
    ref_ptat  {width 2p85 units 1 length 22.990}
    ref_shift {width 2p85 units 2 length 28.480}
    startup   {width 0p35 units 2 length 24.650}
}

# cap_mim_m3_1 squares, side in um, and units in parallel where more
# than one
dict set tia::params capacitor {
    cdom      {side 15.060 units 2}
    cf        {side 10.800}
}

# replica of the CG device and its sink (ratio units of the sink in
# series), at 1/ratio of the CG current
dict set tia::params replica {
    ratio     4
}
