#------------------------------------------------------------------------------
# polelist.test    Pole-list model figures and two-pole fit
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools polelist.tcl]

proc near {value want tolerance} {
    expr {abs($value - $want) <= $tolerance * abs($want) ? "ok" : "$value against $want"}
}

#------------------------------------------------------------------------------
# figures against hand calculations
#------------------------------------------------------------------------------

# One pole of 100 MHz and T0 of 3: the closed loop has one pole at
# 100 MHz x (1 + 3) = 400 MHz and no peaking. |T| = 1 where
# 1 + (f/100 MHz)^2 = 9, so f = 282.8 MHz, and the phase margin is
# 180 - atan(2.828) = 180 - 70.53 = 109.47 degrees.
tcltest::test polelist-figures-1 {single pole against hand values} -body {
    set fig [polelist::figures 3 {100e6} 0]
    list [near [dict get $fig bw_hz] 400e6 0.01] \
         [near [dict get $fig crossover_hz] 282.84e6 0.01] \
         [near [dict get $fig pm_deg] 109.47 0.01] \
         [expr {[dict get $fig peaking_db] < 0.01}]
} -result {ok ok ok 1}

# Two poles of 100 MHz and T0 of 9: |T| = 1 where 1 + (f/100 MHz)^2 = 9,
# so f = 282.8 MHz, and the margin is 180 - 2 atan(2.828) = 38.94 degrees.
# The closed loop has w0 = 100 MHz x sqrt(10) and Q = sqrt(10)/2 = 1.581,
# so the peak is Q / sqrt(1 - 1/(4 Q^2)) = 1.669, or 4.45 dB.
tcltest::test polelist-figures-2 {two equal poles against hand values} -body {
    set fig [polelist::figures 9 {100e6 100e6} 0]
    list [near [dict get $fig crossover_hz] 282.84e6 0.01] \
         [near [dict get $fig pm_deg] 38.94 0.01] \
         [near [dict get $fig peaking_db] 4.45 0.01]
} -result {ok ok ok}

tcltest::test polelist-figures-3 {pole order does not change the figures} -body {
    set a [polelist::figures 3.5 {0.13e9 0.5e9 2.5e9} 1e9]
    set b [polelist::figures 3.5 {2.5e9 0.5e9 0.13e9} 1e9]
    expr {$a eq $b}
} -result 1

tcltest::test polelist-figures-4 {a phantom zero raises the margin} -body {
    set without [dict get [polelist::figures 3.5 {0.13e9 0.5e9 2.5e9} 0] pm_deg]
    set with [dict get [polelist::figures 3.5 {0.13e9 0.5e9 2.5e9} 1e9] pm_deg]
    expr {$with > $without + 10}
} -result 1

# Three poles of 100 MHz and T0 of 27: |T| = 1 where
# (1 + (f/100 MHz)^2)^1.5 = 27, so f = 100 MHz x sqrt(8) = 282.8 MHz. The
# loop phase there is -3 atan(sqrt 8) = -211.59 degrees, past -180 before
# crossover, so the margin is 180 - 211.59 = -31.59 degrees. The wrapped
# phase jumps by +360 on the way; a wrong unwrap moves the margin by 720.
tcltest::test polelist-figures-5 {loop phase past -180 before crossover} -body {
    set fig [polelist::figures 27 {100e6 100e6 100e6} 0]
    list [near [dict get $fig crossover_hz] 282.84e6 0.01] \
         [expr {abs([dict get $fig pm_deg] - (-31.59)) <= 1.0 ? "ok" : [dict get $fig pm_deg]}]
} -result {ok ok}

# Five poles of 100 MHz and T0 of 32: |T| = 1 where (1 + x^2)^2.5 = 32,
# so x = sqrt(3), f = 173.2 MHz, and the phase there is -5 x 60 = -300
# degrees, so the margin is -120 degrees.
tcltest::test polelist-figures-6 {five poles, margin of -120 degrees} -body {
    set fig [polelist::figures 32 {100e6 100e6 100e6 100e6 100e6} 0]
    list [near [dict get $fig crossover_hz] 173.21e6 0.01] \
         [expr {abs([dict get $fig pm_deg] - (-120.0)) <= 1.0 ? "ok" : [dict get $fig pm_deg]}]
} -result {ok ok}

#------------------------------------------------------------------------------
# bad input
#------------------------------------------------------------------------------

tcltest::test polelist-input-1 {T0 of zero} -body {
    polelist::figures 0 {1e8} 0
} -returnCodes error -result {polelist: T0 must be above zero, got 0}

tcltest::test polelist-input-2 {negative pole} -body {
    polelist::figures 3 {1e8 -2e9} 0
} -returnCodes error -result {polelist: a pole must be a positive number in Hz, got "-2e9"}

tcltest::test polelist-input-3 {non-numeric T0} -body {
    polelist::figures 3x {1e8} 0
} -returnCodes error -result {polelist: T0 must be a number, got "3x"}

tcltest::test polelist-input-4 {no poles} -body {
    polelist::figures 3 {} 0
} -returnCodes error -result {polelist: no poles given}

tcltest::test polelist-input-5 {negative zero} -body {
    polelist::figures 3 {1e8} -1e9
} -returnCodes error -result {polelist: the zero must be 0 (none) or above, got -1e9}

tcltest::test polelist-input-6 {a response that stays flat in the band} -body {
    polelist::figures 3 {1e12} 0
} -returnCodes error -result {polelist: the response does not fall 3 dB below 100 GHz}

#------------------------------------------------------------------------------
# two-pole fit
#------------------------------------------------------------------------------

# Poles of 100 and 400 MHz with T0 of 3 close into an exact second-order
# response: w0 = sqrt(100 x 400 x 4) MHz = 400 MHz and
# Q = (1 + T0) / (w0 (1/p1 + 1/p2)) = 4 / (400 x 0.0125) = 0.8. The target
# is taken against 1 MHz and the model against DC, which leaves under 0.1
# degree of phase error.
tcltest::test polelist-fit-1 {exact second-order target, grid in both orders} -body {
    set f0s {300e6 350e6 400e6 450e6 500e6}
    set qs {0.6 0.7 0.8 0.9 1.0}
    set a [polelist::two_pole_fit 3 {100e6 400e6} 0 $f0s $qs 700e6 350e6 10]
    set b [polelist::two_pole_fit 3 {100e6 400e6} 0 [lreverse $f0s] [lreverse $qs] 700e6 350e6 10]
    list [dict get $a f0_hz] [dict get $a q] [dict get $b f0_hz] [dict get $b q] \
         [expr {[dict get $a gain_err_db] < 0.01 && [dict get $a phase_err_deg] < 0.5}]
} -result {400e6 0.8 400e6 0.8 1}

tcltest::test polelist-fit-2 {no model within the phase limit} -body {
    polelist::two_pole_fit 3 {100e6 400e6} 0 {2e9} {0.5} 700e6 350e6 1
} -returnCodes error -result {polelist: no two-pole model keeps the phase within 1 degrees}
