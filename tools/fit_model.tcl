#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# fit_model.tcl    Two-pole transimpedance fit to AC runs
#------------------------------------------------------------------------------

# Every curve is ngspice wrdata of the complex v(outp) - v(outn) in a bench
# whose source is `Iin inp inn dc 0 ac 1`, so 1 A leaves the amplifier at
# inp. The model's Tz is taken for current entering inp, so a bench curve
# holds -Tz(s).

namespace eval tzfit {
    variable pi          [expr {acos(-1)}]
    variable usage       {usage: tclsh tools/fit_model.tcl -out PARAMS [-method worst|squares] CORNER=CURVE ...}

    # row bands in Hz and limits
    variable gain_band   {1e6 700e6}
    variable phase_band  {1e6 350e6}
    variable gain_limit  1.0
    variable phase_limit 10.0
    variable min_points  20

    # least squares
    variable start_passes 6
    variable powers       {2 4 8 16 32 64}
    variable iterations   2000
    variable tolerance    1e-10

    # view
    variable columns      {tz0 f0 q fz gain_err_db phase_err_deg}
}

#------------------------------------------------------------------------------
# complex numbers as {re im}, and the two-pole shape, from the pole-list
# model
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] polelist.tcl]

#------------------------------------------------------------------------------
# tables
#------------------------------------------------------------------------------

proc tzfit::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# Rows {f re im} of a wrdata table. A header line written under
# wr_vecnames is allowed before the first row.
proc tzfit::read_curve {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "fit_model: $path cannot be read"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {continue}
        if {[llength $rows] == 0 && [lindex $fields 0] eq "frequency"} {continue}
        if {[llength $fields] != 3 || ![is_number [lindex $fields 0]]
            || ![is_number [lindex $fields 1]] || ![is_number [lindex $fields 2]]} {
            error "fit_model: $path line $number is not frequency, real, imaginary: \"[string trim $line]\""
        }
        lassign $fields f re im
        if {$f <= 0 || ([llength $rows] > 0 && $f <= [lindex $rows end 0])} {
            error "fit_model: $path line $number: frequency $f does not rise above the line before"
        }
        lappend rows [list [expr {double($f)}] [expr {double($re)}] [expr {double($im)}]]
    }
    if {[llength $rows] == 0} {
        error "fit_model: $path holds no rows"
    }
    return $rows
}

proc tzfit::in_band {f band} {
    lassign $band low high
    return [expr {$f >= $low * (1 - 1e-9) && $f <= $high * (1 + 1e-9)}]
}

proc tzfit::band_label {band} {
    lassign $band low high
    return [format "%g MHz to %g MHz" [expr {$low / 1e6}] [expr {$high / 1e6}]]
}

#------------------------------------------------------------------------------
# model
#------------------------------------------------------------------------------

# The bench curve of the model: -tz0 (1 - s/wz) / (1 + s/(w0 q) + (s/w0)^2).
# A zero frequency of 0 stands for no zero.
proc tzfit::response {params f} {
    set shape [polelist::two_pole $f [dict get $params f0] [dict get $params q] [dict get $params fz]]
    return [polelist::scale [expr {-[dict get $params tz0]}] $shape]
}

proc tzfit::model_rows {params rows} {
    return [lmap row $rows {
        set f [lindex $row 0]
        list $f {*}[response $params $f]
    }]
}

#------------------------------------------------------------------------------
# error against a response
#------------------------------------------------------------------------------

# The largest |20 log10 |model/measured|| over the gain band and the largest
# |phase of model/measured| over the phase band, both tables at the same
# frequencies. Each band needs min_points rows.
proc tzfit::errors {model measured} {
    variable gain_band
    variable phase_band
    variable min_points
    variable pi

    if {[llength $model] != [llength $measured]} {
        error "fit_model: the model has [llength $model] rows and the response [llength $measured]"
    }
    set gain_err  0.0
    set gain_at   0.0
    set gain_n    0
    set phase_err 0.0
    set phase_at  0.0
    set phase_n   0
    foreach m $model d $measured {
        lassign $m fm mre mim
        lassign $d f dre dim
        if {abs($fm - $f) > 1e-6 * $f} {
            error "fit_model: model frequency $fm does not match response frequency $f"
        }
        set in_gain  [in_band $f $gain_band]
        set in_phase [in_band $f $phase_band]
        if {!$in_gain && !$in_phase} {continue}
        if {[polelist::abs [list $dre $dim]] == 0 || [polelist::abs [list $mre $mim]] == 0} {
            error "fit_model: zero magnitude at [format %g $f] Hz"
        }
        set ratio [polelist::div [list $mre $mim] [list $dre $dim]]
        if {$in_gain} {
            incr gain_n
            set e [expr {abs(20 * log10([polelist::abs $ratio]))}]
            if {$e > $gain_err} {
                set gain_err $e
                set gain_at  $f
            }
        }
        if {$in_phase} {
            incr phase_n
            set e [expr {abs(atan2([lindex $ratio 1], [lindex $ratio 0]) * 180 / $pi)}]
            if {$e > $phase_err} {
                set phase_err $e
                set phase_at  $f
            }
        }
    }
    foreach {n band} [list $gain_n $gain_band $phase_n $phase_band] {
        if {$n < $min_points} {
            error "fit_model: $n points from [band_label $band], at least $min_points needed"
        }
    }
    return [dict create gain_err_db $gain_err gain_at_hz $gain_at gain_points $gain_n \
                phase_err_deg $phase_err phase_at_hz $phase_at phase_points $phase_n]
}

# Each error against its limit: within at the limit, PAST above it.
proc tzfit::verdicts {errs} {
    variable gain_limit
    variable phase_limit
    return [list [expr {[dict get $errs gain_err_db] > $gain_limit ? "PAST" : "within"}] \
                 [expr {[dict get $errs phase_err_deg] > $phase_limit ? "PAST" : "within"}]]
}

#------------------------------------------------------------------------------
# linear algebra
#------------------------------------------------------------------------------

# Solves a x = b for a small square system by Gaussian elimination with
# partial pivoting.
proc tzfit::solve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} {set pivot $i}
        }
        if {abs([lindex $a $pivot $k]) < 1e-300} {
            error "fit_model: singular normal equations"
        }
        if {$pivot != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $pivot]
            lset a $pivot $row
            set value [lindex $b $k]
            lset b $k [lindex $b $pivot]
            lset b $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# Normal equations of weighted rows {weight target c1 c2 ...}.
proc tzfit::normal {rows} {
    set n [expr {[llength [lindex $rows 0]] - 2}]
    set a [lrepeat $n [lrepeat $n 0.0]]
    set b [lrepeat $n 0.0]
    foreach row $rows {
        set w2 [expr {[lindex $row 0] ** 2}]
        set target [lindex $row 1]
        set c [lrange $row 2 end]
        for {set i 0} {$i < $n} {incr i} {
            lset b $i [expr {[lindex $b $i] + $w2 * [lindex $c $i] * $target}]
            for {set j 0} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + $w2 * [lindex $c $i] * [lindex $c $j]}]
            }
        }
    }
    return [list $a $b]
}

#------------------------------------------------------------------------------
# fit
#------------------------------------------------------------------------------

# Start from a linear fit of Tz (1 + a1 s + a2 s^2) = b0 + b1 s over the
# gain band, reweighted by the last denominator (Sanathanan-Koerner), with s
# scaled to 100 MHz. Returns {tz0 f0 q kz} with kz = f0 / fz.
proc tzfit::start {rows} {
    variable gain_band
    variable start_passes
    set fs 1e8

    set points {}
    foreach row $rows {
        lassign $row f re im
        if {![in_band $f $gain_band]} {continue}
        lappend points [list [expr {$f / $fs}] [expr {-$re}] [expr {-$im}]]
    }
    set a1 0.0
    set a2 0.0
    for {set pass 0} {$pass < $start_passes} {incr pass} {
        set equations {}
        foreach point $points {
            lassign $point w tr ti
            set dabs [polelist::abs [list [expr {1 - $a2 * $w * $w}] [expr {$a1 * $w}]]]
            set weight [expr {1.0 / ([polelist::abs [list $tr $ti]] * $dabs)}]
            lappend equations [list $weight $tr [expr {$w * $ti}] [expr {$w * $w * $tr}] 1.0 0.0]
            lappend equations [list $weight $ti [expr {-$w * $tr}] [expr {$w * $w * $ti}] 0.0 $w]
        }
        lassign [solve {*}[normal $equations]] a1 a2 b0 b1
    }
    if {!($a1 > 0 && $a2 > 0 && $b0 > 0)} {
        error "fit_model: the linear start is no stable two-pole response (a1 $a1, a2 $a2, b0 $b0)"
    }
    set kz [expr {-$b1 / $b0 / sqrt($a2)}]
    return [list $b0 [expr {$fs / sqrt($a2)}] [expr {sqrt($a2) / $a1}] [expr {max($kz, 0.0)}]]
}

# Residuals, each error over its limit, and their derivatives with respect
# to {ln tz0, ln f0, ln q, kz}. With power above 2 each residual r becomes
# (r/scale) |r/scale|^(power/2 - 1), so that the sum of squares is the sum
# of |r/scale|^power.
proc tzfit::residuals {rows p {power 2} {scale 1.0}} {
    variable gain_band
    variable phase_band
    variable gain_limit
    variable phase_limit
    variable pi
    lassign $p ltz lf0 lq kz
    set f0 [expr {exp($lf0)}]
    set q  [expr {exp($lq)}]
    set to_db  [expr {20 / log(10) / $gain_limit}]
    set to_deg [expr {180 / $pi / $phase_limit}]

    set r {}
    set jacobian {}
    foreach row $rows {
        lassign $row f re im
        set in_gain  [in_band $f $gain_band]
        set in_phase [in_band $f $phase_band]
        if {!$in_gain && !$in_phase} {continue}

        # u = s / w0, N = 1 - kz u, D = 1 + u/q + u^2
        set u [list 0.0 [expr {$f / $f0}]]
        set n [list 1.0 [expr {-$kz * $f / $f0}]]
        set d [list [expr {1 - ($f / $f0) ** 2}] [expr {$f / $f0 / $q}]]
        set ratio [polelist::div [polelist::mul [list [expr {-exp($ltz)}] 0.0] [polelist::div $n $d]] [list $re $im]]
        set log_ratio [list [expr {log([polelist::abs $ratio])}] \
                           [expr {atan2([lindex $ratio 1], [lindex $ratio 0])}]]

        # d ln T / d p for each parameter
        set u2    [polelist::mul $u $u]
        set g_lf0 [polelist::sub [polelist::div [polelist::scale $kz $u] $n] \
                       [polelist::div [polelist::scale -1 [polelist::add [polelist::scale [expr {1.0 / $q}] $u] [polelist::scale 2 $u2]]] $d]]
        set g_lq  [polelist::div [polelist::scale [expr {1.0 / $q}] $u] $d]
        set g_kz  [polelist::div [polelist::scale -1 $u] $n]
        set derivatives [list {1.0 0.0} $g_lf0 $g_lq $g_kz]

        set parts {}
        if {$in_gain}  {lappend parts 0 $to_db}
        if {$in_phase} {lappend parts 1 $to_deg}
        foreach {part factor} $parts {
            set value [expr {$factor * [lindex $log_ratio $part]}]
            set row [lmap g $derivatives {expr {$factor * [lindex $g $part]}}]
            if {$power != 2} {
                set x [expr {abs($value) / $scale}]
                set slope [expr {$power / 2.0 * $x ** ($power / 2.0 - 1) / $scale}]
                set value [expr {($value < 0 ? -1 : 1) * $x ** ($power / 2.0)}]
                set row [lmap element $row {expr {$slope * $element}}]
            }
            lappend r $value
            lappend jacobian $row
        }
    }
    return [list $r $jacobian]
}

proc tzfit::cost {r} {
    set sum 0.0
    foreach value $r {set sum [expr {$sum + $value * $value}]}
    return $sum
}

# Levenberg-Marquardt from p with kz held at or above 0. Fails when the
# steps do not settle within the iteration limit.
proc tzfit::descend {rows p power scale} {
    variable iterations
    variable tolerance

    lassign [residuals $rows $p $power $scale] r jacobian
    set c [cost $r]
    set lambda 1e-3
    set converged 0
    for {set step 0} {$step < $iterations && !$converged} {incr step} {
        set normal_rows {}
        foreach value $r row $jacobian {
            lappend normal_rows [list 1.0 [expr {-$value}] {*}$row]
        }
        lassign [normal $normal_rows] a g
        while 1 {
            set damped $a
            for {set i 0} {$i < 4} {incr i} {
                lset damped $i $i [expr {[lindex $a $i $i] * (1 + $lambda) + 1e-30}]
            }
            set trial [lmap value $p change [solve $damped $g] {expr {$value + $change}}]
            if {[lindex $trial 3] < 0} {lset trial 3 0.0}
            lassign [residuals $rows $trial $power $scale] trial_r trial_jacobian
            set trial_c [cost $trial_r]
            if {$trial_c <= $c} {
                set moved 0.0
                foreach old $p new $trial {set moved [expr {max($moved, abs($new - $old))}]}
                set gain [expr {($c - $trial_c) / max($c, 1e-300)}]
                set p $trial
                set r $trial_r
                set jacobian $trial_jacobian
                set c $trial_c
                set lambda [expr {max($lambda / 10, 1e-12)}]
                if {$gain < $tolerance || $moved < 1e-10} {set converged 1}
                break
            }
            set lambda [expr {$lambda * 10}]
            if {$lambda > 1e12} {
                # no step lowers the cost: a minimum, or kz at its bound
                set converged 1
                break
            }
        }
    }
    if {!$converged} {
        error "fit_model: the fit did not converge in $iterations iterations (power $power)"
    }
    foreach value $p {
        if {!($value == $value && abs($value) < 1e300)} {
            error "fit_model: the fit ended on a value that is not finite"
        }
    }
    return $p
}

proc tzfit::params {p} {
    lassign $p ltz lf0 lq kz
    set f0 [expr {exp($lf0)}]
    return [dict create tz0 [expr {exp($ltz)}] f0 $f0 q [expr {exp($lq)}] \
                fz [expr {$kz > 0 ? $f0 / $kz : 0.0}]]
}

# The worse of the two errors, each over its limit.
proc tzfit::worst {errs} {
    variable gain_limit
    variable phase_limit
    return [expr {max([dict get $errs gain_err_db] / $gain_limit,
                      [dict get $errs phase_err_deg] / $phase_limit)}]
}

# This fit and polelist::two_pole_fit share the two-pole shape but not the
# search: the pole-list fit grid-searches f0, Q and fz against a normalised
# pole-list response with the gain offset free (can any two-pole shape
# follow?), while this one fits tz0 too, by Levenberg-Marquardt on the
# complex curve, because the model bench judges the absolute model against
# the absolute extracted response.
#
# Least squares from a linear start, then sums of ever higher powers of the
# residuals from each result in turn, which approach the smallest worst
# error. The result of the stage with the smallest worst error is kept,
# the earlier stage on a tie.
proc tzfit::fit {rows} {
    variable gain_band
    variable powers

    # enough points before any arithmetic
    errors $rows $rows

    foreach row $rows {
        lassign $row f re
        if {![in_band $f $gain_band]} {continue}
        if {$re >= 0} {
            error "fit_model: the response at [format %g $f] Hz has no negative real part, and a bench curve holds -Tz: the source or the outputs are reversed"
        }
        break
    }

    lassign [start $rows] tz0 f0 q kz
    set p [list [expr {log($tz0)}] [expr {log($f0)}] [expr {log($q)}] $kz]
    set best ""
    foreach power $powers {
        set scale 1.0
        if {$best ne ""} {
            # an exact fit leaves nothing for the higher powers
            if {[dict get $best worst] < 1e-9} {break}
            set scale [dict get $best worst]
        }
        set p [descend $rows $p $power $scale]
        set params [params $p]
        set errs [errors [model_rows $params $rows] $rows]
        set worst [worst $errs]
        if {$best eq "" || $worst < [dict get $best worst]} {
            set best [dict merge $params $errs [dict create worst $worst power $power]]
        }
    }
    return $best
}

#------------------------------------------------------------------------------
# parameter view
#------------------------------------------------------------------------------

# Each corner's fitted parameters, rounded as the view holds them.
proc tzfit::view_line {corner fitted} {
    return [format "%-12s %12.6g %12.6g %10.6g %12.6g %12.4f %14.3f" $corner \
                {*}[lmap key {tz0 f0 q fz gain_err_db phase_err_deg} {dict get $fitted $key}]]
}

proc tzfit::write_view {path command runs lines} {
    set text "# Generated by tools/fit_model.tcl; a new fit overwrites it.\n"
    append text "# command: $command\n"
    foreach run $runs {
        append text "# run: $run\n"
    }
    append text "#[string repeat - 78]\n"
    append text "# [file tail $path]    Fitted two-pole model of the tia per corner\n"
    append text "#[string repeat - 78]\n"
    append text [format "# %-10s %12s %12s %10s %12s %12s %14s\n" \
                     corner tz0_ohm f0_hz q fz_hz gain_err_db phase_err_deg]
    append text [join $lines \n]\n
    set temporary $path.new
    set fh [open $temporary w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $temporary $path
}

# {corner {tz0 .. f0 .. q .. fz .. gain_err_db .. phase_err_deg ..}} from a view.
proc tzfit::read_view {path} {
    variable columns
    if {![file isfile $path] || ![file readable $path]} {
        error "fit_model: $path cannot be read"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set view [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {continue}
        set corner [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {[llength $values] != [llength $columns] || ![regexp {^[A-Za-z0-9_]+$} $corner]
            || [lsearch -exact [lmap value $values {is_number $value}] 0] >= 0} {
            error "fit_model: $path line $number is not CORNER [join $columns { }]: \"[string trim $line]\""
        }
        lassign $values tz0 f0 q fz
        if {!($tz0 > 0 && $f0 > 0 && $q > 0 && $fz >= 0)} {
            error "fit_model: $path line $number: tz0, f0 and q must be above 0 and fz at least 0"
        }
        if {[dict exists $view $corner]} {
            error "fit_model: $path line $number: corner $corner again"
        }
        set entry [dict create]
        foreach key $columns value $values {dict set entry $key [expr {double($value)}]}
        dict set view $corner $entry
    }
    if {[dict size $view] == 0} {
        error "fit_model: $path holds no corner"
    }
    return $view
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc tzfit::main {argv} {
    variable usage
    variable powers
    set out ""
    set method worst
    set pairs {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set word [lindex $argv $k]
        if {$word eq "-out"} {
            set out [lindex $argv [incr k]]
        } elseif {$word eq "-method"} {
            set method [lindex $argv [incr k]]
            if {$method ni {worst squares}} {
                puts stderr $usage
                return 2
            }
        } elseif {[regexp {^([A-Za-z0-9_]+)=(.+)$} $word - corner path]} {
            if {[dict exists $pairs $corner]} {
                puts stderr "fit_model: corner $corner given twice"
                return 2
            }
            dict set pairs $corner $path
        } else {
            puts stderr $usage
            return 2
        }
    }
    if {$out eq "" || [dict size $pairs] == 0} {
        puts stderr $usage
        return 2
    }

    if {$method eq "squares"} {set powers {2}}

    set lines {}
    set runs {}
    set past 0
    set report [list [format "%-12s %9s %9s %7s %9s %9s %-7s %10s %-7s" \
                          corner tz0_ohm f0_mhz q fz_mhz gain_db "" phase_deg ""]]
    dict for {corner path} $pairs {
        if {[catch {
            set rows [read_curve $path]
            set fitted [fit $rows]
            # the view's rounded values are judged, as the bench will use them
            set line [view_line $corner $fitted]
            set rounded [dict create]
            foreach key {tz0 f0 q fz} value [lrange $line 1 4] {dict set rounded $key $value}
            set fitted [dict merge $rounded [errors [model_rows $rounded $rows] $rows]]
            set line [view_line $corner $fitted]
        } message]} {
            puts stderr "$message (corner $corner)"
            return 2
        }
        lassign [verdicts $fitted] gain_verdict phase_verdict
        if {"PAST" in [list $gain_verdict $phase_verdict]} {incr past}
        lappend lines $line
        lappend runs "$corner $path, [llength $rows] rows, crc32 [format %08x [zlib crc32 [read_bytes $path]]]"
        dict with fitted {
            lappend report [format "%-12s %9.2f %9.2f %7.4f %9.1f %9.4f %-7s %10.3f %-7s" \
                                $corner $tz0 [expr {$f0 / 1e6}] $q [expr {$fz / 1e6}] \
                                $gain_err_db $gain_verdict $phase_err_deg $phase_verdict]
        }
    }
    set command [join [list tclsh tools/fit_model.tcl {*}$argv] " "]
    write_view $out $command $runs $lines
    puts [join $report \n]
    puts "wrote $out"
    if {$past > 0} {
        puts "$past corner(s) past a limit"
        return 1
    }
    return 0
}

proc tzfit::read_bytes {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    return $data
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [tzfit::main $::argv]
}
