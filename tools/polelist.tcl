#------------------------------------------------------------------------------
# polelist.tcl    Closed-loop response of a pole-list loop model
#------------------------------------------------------------------------------

# The loop gain is T(s) = T0 (1 + s/z) / prod(1 + s/p), with the zero z from
# the feedback capacitor, so the closed-loop transimpedance is proportional to
# T0 / (prod(1 + s/p) + T0 (1 + s/z)). Frequencies are in Hz; a zero of 0
# means no phantom zero.

namespace eval polelist {}

#------------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
#------------------------------------------------------------------------------

proc polelist::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc polelist::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc polelist::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc polelist::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc polelist::scale {k a} {
    return [list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]]
}

proc polelist::abs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc polelist::db {a} {
    lassign $a re im
    return [expr {10.0 * log10($re * $re + $im * $im)}]
}

proc polelist::deg {a} {
    lassign $a re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

#------------------------------------------------------------------------------
# Model
#------------------------------------------------------------------------------

proc polelist::check {t0 poles zero} {
    foreach {name value} [list T0 $t0 zero $zero] {
        if {![string is double -strict $value]} {
            error "polelist: $name must be a number, got \"$value\""
        }
    }
    if {$t0 <= 0} {
        error "polelist: T0 must be above zero, got $t0"
    }
    if {$zero < 0} {
        error "polelist: the zero must be 0 (none) or above, got $zero"
    }
    if {[llength $poles] == 0} {
        error "polelist: no poles given"
    }
    foreach p $poles {
        if {![string is double -strict $p] || $p <= 0} {
            error "polelist: a pole must be a positive number in Hz, got \"$p\""
        }
    }
}

proc polelist::denominator {poles f} {
    set d {1.0 0.0}
    foreach p $poles {
        set d [polelist::mul $d [list 1.0 [expr {double($f) / $p}]]]
    }
    return $d
}

proc polelist::loop {t0 poles zero f} {
    set num [list $t0 [expr {$zero > 0 ? $t0 * $f / $zero : 0.0}]]
    return [polelist::div $num [polelist::denominator $poles $f]]
}

proc polelist::closed {t0 poles zero f} {
    lassign [polelist::denominator $poles $f] dr di
    set zi [expr {$zero > 0 ? $t0 * $f / $zero : 0.0}]
    return [polelist::div [list $t0 0.0] [list [expr {$dr + $t0}] [expr {$di + $zi}]]]
}

# Closed-loop response against its value at fref, as {dB deg}.
proc polelist::relative {t0 poles zero f {fref 1e6}} {
    set h [polelist::div [polelist::closed $t0 $poles $zero $f] \
                         [polelist::closed $t0 $poles $zero $fref]]
    return [list [polelist::db $h] [polelist::deg $h]]
}

# Log-spaced frequencies, count per decade, from f0 to f1 inclusive.
proc polelist::grid {f0 f1 per_decade} {
    set n [expr {int(ceil(log10(double($f1) / $f0) * $per_decade))}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend out [expr {$f0 * pow(10.0, double($k) / $per_decade)}]
    }
    return $out
}

# Peaking, -3 dB bandwidth, loop crossover and phase margin. The bandwidth
# and crossover are interpolated on a 200-per-decade grid from 1 MHz to
# 100 GHz; a response that never falls 3 dB or never crosses unity is an
# error, never a figure.
proc polelist::figures {t0 poles zero} {
    polelist::check $t0 $poles $zero
    set peak -1e9
    set bw ""
    set fc ""
    set pm ""
    set last_db 0.0
    set last_f 1e6
    set last_t [polelist::db [polelist::loop $t0 $poles $zero 1e6]]
    set phase_unwrap 0.0
    set last_phase [polelist::deg [polelist::loop $t0 $poles $zero 1e6]]
    foreach f [polelist::grid 1e6 1e11 200] {
        lassign [polelist::relative $t0 $poles $zero $f] gain
        set peak [expr {max($peak, $gain)}]
        if {$bw eq "" && $gain < -3.0} {
            set bw [expr {$last_f * pow($f / $last_f, (-3.0 - $last_db) / ($gain - $last_db))}]
        }
        set loop [polelist::loop $t0 $poles $zero $f]
        set phase [polelist::deg $loop]
        # The wrapped phase jumps by +360 where the loop phase falls through
        # -180 degrees. It never rises through -180 for a loop of LHP poles
        # and at most one LHP zero: there the poles' phase slope always
        # exceeds the zero's (doc/design_tools.md, section 3), so no -360
        # jump needs undoing.
        set step [expr {$phase - $last_phase}]
        if {$step > 180} {set step [expr {$step - 360}]}
        set phase_unwrap [expr {$phase_unwrap + $step}]
        set last_phase $phase
        set tdb [polelist::db $loop]
        if {$fc eq "" && $tdb < 0 && $last_t >= 0} {
            set fc [expr {$last_f * pow($f / $last_f, $last_t / ($last_t - $tdb))}]
            set start [polelist::deg [polelist::loop $t0 $poles $zero 1e6]]
            set pm [expr {180.0 + $start + $phase_unwrap}]
        }
        set last_db $gain
        set last_t $tdb
        set last_f $f
    }
    if {$bw eq ""} {
        error "polelist: the response does not fall 3 dB below 100 GHz"
    }
    if {$fc eq ""} {
        error "polelist: the loop gain does not cross unity between 1 MHz and 100 GHz"
    }
    return [dict create peaking_db [expr {max($peak, 0.0)}] bw_hz $bw \
                crossover_hz $fc pm_deg $pm]
}

#------------------------------------------------------------------------------
# Two-pole fit
#------------------------------------------------------------------------------

# The two-pole shape (1 - s/wz) / (1 + s/(w0 Q) + (s/w0)^2) at f, as a
# complex pair; a zero of 0 means none.
proc polelist::two_pole {f f0 q fz} {
    set x [expr {double($f) / $f0}]
    set num [list 1.0 [expr {$fz > 0 ? -$f / $fz : 0.0}]]
    return [polelist::div $num [list [expr {1.0 - $x * $x}] [expr {$x / $q}]]]
}

# Gain and phase error of one model k (1 - s/wz) / (1 + s/(w0 Q) + (s/w0)^2)
# against target points {f dB deg}, with k chosen to halve the spread of
# the dB error. A zero of 0 means none.
proc polelist::model_error {target f0 q fz fphase} {
    set low 1e9
    set high -1e9
    set phase_err 0.0
    foreach point $target {
        lassign $point f want_db want_deg
        set h [polelist::two_pole $f $f0 $q $fz]
        set err [expr {[polelist::db $h] - $want_db}]
        set low [expr {min($low, $err)}]
        set high [expr {max($high, $err)}]
        if {$f <= $fphase} {
            set dp [expr {[polelist::deg $h] - $want_deg}]
            set dp [expr {abs(fmod($dp + 540.0, 360.0) - 180.0)}]
            set phase_err [expr {max($phase_err, $dp)}]
        }
    }
    return [list [expr {($high - $low) / 2.0}] $phase_err [expr {-($high + $low) / 2.0}]]
}

# Best two-pole model against the pole-list response from 1 MHz to fgain,
# over counted grids of f0, Q and right-half-plane zeros. Among points whose
# phase error up to fphase stays within phase_limit, the least gain error
# wins; ties keep the earlier point in list order.
proc polelist::two_pole_fit {t0 poles zero f0_list q_list fgain fphase phase_limit {zeros {0}}} {
    polelist::check $t0 $poles $zero
    set target {}
    foreach f [polelist::grid 1e6 $fgain 50] {
        lappend target [list $f {*}[polelist::relative $t0 $poles $zero $f]]
    }
    set best ""
    foreach fz $zeros {
        foreach f0 $f0_list {
            foreach q $q_list {
                lassign [polelist::model_error $target $f0 $q $fz $fphase] gain_err phase_err offset
                if {$phase_err > $phase_limit} {continue}
                if {$best eq "" || $gain_err < [dict get $best gain_err_db]} {
                    set best [dict create gain_err_db $gain_err phase_err_deg $phase_err \
                                  f0_hz $f0 q $q zero_hz $fz offset_db $offset]
                }
            }
        }
    }
    if {$best eq ""} {
        error "polelist: no two-pole model keeps the phase within $phase_limit degrees"
    }
    return $best
}
