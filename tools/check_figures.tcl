#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# check_figures.tcl    Cross-checks between the amplifier's bench figures
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lookup.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file normalize [info script]]] fit_model.tcl]

namespace eval figures {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # tolerances
    # the step bench's rise time against the step that the AC curve of the
    # same extracted tia gives (section 11 of doc/tia.md)
    variable rise_tol     0.05
    variable tz_tol       0.02
    variable noise_tol    0.05
    # Two closed loops against the ac bench's on the extracted tia: the one
    # that the loop-gain bench predicts from the extracted cells' loop gain
    # (asymptotic-gain model, design review, finding 10), and the closed
    # loop of the extracted cells (ac_cells). tia's own wiring is a few fF,
    # so each bandwidth agrees within 5 percent and each peaking within
    # 0.5 dB.
    variable closed_bw_tol   0.05
    variable closed_peak_tol 0.5
    variable supply_tol   0.01
    variable offset_rel   0.02
    variable offset_abs   0.05

    # constants
    variable boltzmann    1.380649e-23
    variable band_hz      349e6
    variable number_re    {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable noise_terms  {noise_rd_na noise_cg_na noise_ch1_na noise_ch2_na
                           noise_followers_na noise_bias_na noise_reference_na}
    # Device figures and noise terms come from the schematic runs of
    # make levels, the rest from the sign-off run, whose loop gain is that
    # of the extracted cells and whose closed loop is the extracted tia.
    variable defaults {
        -run    build/signoff/tia/spec
        -levels build/levels/spec
        -tables build/tables
        -limits signoff/tia.limits.toml
    }
    variable usage {usage: tclsh tools/check_figures.tcl [-run DIR] [-levels DIR] [-tables DIR] [-limits FILE]}
    variable rows {}
}

#------------------------------------------------------------------------------
# results
#------------------------------------------------------------------------------

proc figures::number {name value} {
    variable number_re
    if {![regexp $number_re $value]} {
        error "$name = \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc figures::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        error "$name must be above zero, got $value"
    }
    return $value
}

# The difference is taken against the second value, as a fraction of it.
proc figures::relative {figure unit bench model tol} {
    if {$model == 0} {
        error "$figure: the second value is zero"
    }
    set diff [expr {($bench - $model) / double($model)}]
    return [dict create figure $figure unit $unit kind relative bench $bench \
                model $model diff $diff tol $tol pass [expr {abs($diff) <= $tol}]]
}

proc figures::absolute {figure unit bench model tol} {
    set diff [expr {$bench - $model}]
    return [dict create figure $figure unit $unit kind absolute bench $bench \
                model $model diff $diff tol $tol pass [expr {abs($diff) <= $tol}]]
}

#------------------------------------------------------------------------------
# checks
#------------------------------------------------------------------------------

# Sine integral Si(x) = integral of sin(u)/u from 0 to x, for x >= 0: its
# series up to 20, the asymptotic series beyond (error below 1e-7).
proc figures::si {x} {
    if {$x < 0} {error "si: x must be at least 0, got $x"}
    if {$x <= 20.0} {
        set term $x
        set sum $x
        set k 0
        while {abs($term) > 1e-17 * max(1.0, abs($sum))} {
            incr k
            # term_k = (-1)^k x^(2k+1) / ((2k+1) (2k+1)!)
            set term [expr {-$term * $x * $x * (2 * $k - 1) / ((2.0 * $k) * (2 * $k + 1) * (2 * $k + 1))}]
            set sum [expr {$sum + $term}]
            if {$k > 200} {error "si: the series does not settle at x = $x"}
        }
        return $sum
    }
    set y [expr {1.0 / ($x * $x)}]
    set f [expr {(1 - 2 * $y + 24 * $y * $y - 720 * $y ** 3 + 40320 * $y ** 4) / $x}]
    set g [expr {(1 - 6 * $y + 120 * $y * $y - 5040 * $y ** 3 + 362880 * $y ** 4) * $y}]
    return [expr {acos(-1) / 2 - $f * cos($x) - $g * sin($x)}]
}

# The step response at t of a response given as rows {f re im} of the
# transfer function: s(t) = 2/pi times the integral over w of
# Re H(w) sin(w t) / w, with Re H constant below the first row and taken
# as the mean of each pair of rows between them (exact in Si).
proc figures::step_at {rows t} {
    set pi [expr {acos(-1)}]
    lassign [lindex $rows 0] f0 re0
    set x0 [expr {2 * $pi * $f0 * $t}]
    set si0 [si $x0]
    set sum [expr {$re0 * $si0}]
    foreach row [lrange $rows 1 end] {
        lassign $row f re
        set si1 [si [expr {2 * $pi * $f * $t}]]
        set sum [expr {$sum + 0.5 * ($re0 + $re) * ($si1 - $si0)}]
        set re0 $re
        set si0 $si1
    }
    return [expr {2 / $pi * $sum}]
}

# Rise time from 10 to 90 percent of the step, in ps, by the step bench's
# definitions: the step at 0, its final value the mean from 2.4 to 2.9 ns
# after it, each crossing the first, found on a 10 ps grid and then by
# bisection to 0.05 ps. The rows must reach ten times the frequency at
# which the magnitude has fallen 3 dB from its first row.
proc figures::ac_rise_ps {rows} {
    if {[llength $rows] < 20} {
        error "the AC curve holds [llength $rows] rows, at least 20 needed"
    }
    set h0 [expr {hypot([lindex $rows 0 1], [lindex $rows 0 2])}]
    if {$h0 == 0} {error "the AC curve starts at zero"}
    set f3 ""
    foreach row $rows {
        lassign $row f re im
        if {hypot($re, $im) < $h0 / sqrt(2)} {set f3 $f; break}
    }
    if {$f3 eq "" || [lindex $rows end 0] < 10 * $f3} {
        error "the AC curve ends before ten times its -3 dB frequency"
    }
    set sum 0.0
    for {set k 0} {$k <= 50} {incr k} {
        set sum [expr {$sum + [step_at $rows [expr {2.4e-9 + $k * 1e-11}]]}]
    }
    set final [expr {$sum / 51}]
    set times {}
    foreach level {0.1 0.9} {
        set target [expr {$level * $final}]
        set lo 0.0
        set hi ""
        for {set t 1e-11} {$t <= 2.9e-9} {set t [expr {$t + 1e-11}]} {
            if {[step_at $rows $t] >= $target} {set hi $t; break}
            set lo $t
        }
        if {$hi eq ""} {error "the step does not reach [expr {round($level * 100)}] percent by 2.9 ns"}
        while {$hi - $lo > 5e-14} {
            set mid [expr {($lo + $hi) / 2}]
            if {[step_at $rows $mid] >= $target} {set hi $mid} else {set lo $mid}
        }
        lappend times [expr {($lo + $hi) / 2}]
    }
    return [expr {([lindex $times 1] - [lindex $times 0]) * 1e12}]
}

# The step bench's rise time against the rise of the step that the same
# extracted tia's AC curve gives (rows {f re im} of the transfer function).
proc figures::step_rise {rise_ps rows} {
    variable rise_tol
    set rise_ps [positive rise_ps $rise_ps]
    return [relative rise_ps ps $rise_ps [ac_rise_ps $rows] $rise_tol]
}

# The model bench's wrdata curve of one corner, -Tz, as rows of Tz.
proc figures::ac_curve {path} {
    return [lmap row [tzfit::read_curve $path] {
        lassign $row f re im
        list $f [expr {-$re}] [expr {-$im}]
    }]
}

proc figures::transimpedance {tz_ohm rf_ohm t0} {
    variable tz_tol
    set tz_ohm [number tz_1mhz_ohm $tz_ohm]
    set rf_ohm [positive rf_ohm $rf_ohm]
    set t0     [positive t0 $t0]
    set model [expr {2.0 * $rf_ohm * $t0 / (1.0 + $t0)}]
    return [relative tz_1mhz_ohm ohm $tz_ohm $model $tz_tol]
}

# Thermal noise of one resistor on each input, in nA rms over the band.
# Each side's current is half differential and half common mode, and the
# two sides are uncorrelated, hence the division by sqrt(2).
proc figures::thermal_na {ohm temp_c} {
    variable boltzmann
    variable band_hz
    set ohm    [positive resistance $ohm]
    set kelvin [expr {[number temperature $temp_c] + 273.15}]
    if {$kelvin <= 0} {
        error "temperature must be above 0 K, got $temp_c C"
    }
    return [expr {sqrt(4.0 * $boltzmann * $kelvin * $band_hz / $ohm) / sqrt(2.0) * 1e9}]
}

proc figures::noise {figure value ohm temp_c} {
    variable noise_tol
    set value [number $figure $value]
    return [relative $figure nA $value [thermal_na $ohm $temp_c] $noise_tol]
}

# The total must hold at least the sink and Rf terms.
proc figures::noise_floor {irn_na sink_na rf_na} {
    set irn_na  [number irn_na $irn_na]
    set sink_na [number noise_sink_na $sink_na]
    set rf_na   [number noise_rf_na $rf_na]
    set floor [expr {hypot($sink_na, $rf_na)}]
    return [dict create figure irn_na unit nA kind floor bench $irn_na model $floor \
                diff [expr {$irn_na - $floor}] tol 0 pass [expr {$irn_na >= $floor}]]
}

# A closed loop against the extracted tia's: the loop-gain bench's
# prediction or the closed loop of the extracted cells (architecture,
# section 1.3; design review, finding 10).
proc figures::closed_bw {other_mhz bw_mhz} {
    variable closed_bw_tol
    set other_mhz [positive bw_3db_mhz $other_mhz]
    set bw_mhz    [positive bw_3db_mhz $bw_mhz]
    return [relative bw_3db_mhz MHz $other_mhz $bw_mhz $closed_bw_tol]
}

proc figures::closed_peaking {other_db peak_db} {
    variable closed_peak_tol
    set other_db [number peaking_db $other_db]
    set peak_db  [number peaking_db $peak_db]
    return [absolute peaking_db dB $other_db $peak_db $closed_peak_tol]
}

# Every vdd current passes one of the levels bench's summed branches once,
# except each stage-2 RF current (y2 to x2) and each Rf current, signed.
proc figures::supply {idd_ma branch_ma rf_dc_ua x2_v y2_v rf2_ohm} {
    variable supply_tol
    set idd_ma    [number idd_ma $idd_ma]
    set branch_ma [number branch_sum_ma $branch_ma]
    set rf_dc_ua  [number rf_dc_ua $rf_dc_ua]
    set x2_v      [number x2_v $x2_v]
    set y2_v      [number y2_v $y2_v]
    set rf2_ohm   [positive ch2_rf $rf2_ohm]
    set model [expr {$branch_ma + 2.0 * $rf_dc_ua / 1e3 + 2.0 * ($y2_v - $x2_v) / $rf2_ohm * 1e3}]
    return [relative idd_ma mA $idd_ma $model $supply_tol]
}

proc figures::offset {vos_mv null_mv} {
    variable offset_rel
    variable offset_abs
    set vos_mv  [number vos_mv $vos_mv]
    set null_mv [number vos_null_mv $null_mv]
    set tol [expr {$offset_rel * abs($vos_mv) + $offset_abs}]
    return [absolute vos_mv mV $vos_mv $null_mv $tol]
}

#------------------------------------------------------------------------------
# inputs
#------------------------------------------------------------------------------

# Value of one res_high_po resistor of params.tcl ({width 1p41 units N
# length L}) from a table with columns w, rsq and rhead.
proc figures::resistor {table spec} {
    foreach key {width units length} {
        if {![dict exists $spec $key]} {
            error "resistor has no $key: $spec"
        }
    }
    set width  [positive width [string map {p .} [dict get $spec width]]]
    set units  [positive units [dict get $spec units]]
    set length [positive length [dict get $spec length]]
    set rows [gmid::select $table [list w $width]]
    if {[llength $rows] != 1} {
        error "table [dict get $table path] has [llength $rows] rows at w = $width"
    }
    set row [lindex $rows 0]
    set rsq   [lindex $row [gmid::column_index $table rsq]]
    set rhead [lindex $row [gmid::column_index $table rhead]]
    return [expr {$units * ($rsq * $length / $width + 2.0 * $rhead)}]
}

# Resistors of design/tia/params.tcl, read in an interpreter of their own.
proc figures::resistors {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set child [interp create]
    try {
        $child eval [list source $path]
        return [$child eval {dict get $tia::params resistor}]
    } finally {
        interp delete $child
    }
}

# Figures of one log as a dict of name and {line value rest}, each name
# with every line that printed it. Lines that start with a word but are
# not "name = value" are kept under unread, for the messages.
proc figures::read_log {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set found [dict create]
    set unread [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            dict lappend found $name [list $number $value $rest]
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)} $line -> name]} {
            dict lappend unread $name [list $number [string trim $line]]
        }
    }
    return [dict create path $path found $found unread $unread]
}

# Numeric values of the named figures of a log, in order. A name that is
# missing, printed twice, not a number or followed by anything other than
# measure fields (at= 1e5, from= 0 to= 1e-9) is an error.
proc figures::pick {path names} {
    variable number_re
    set log [read_log $path]
    set found [dict get $log found]
    set unread [dict get $log unread]
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            if {[dict exists $unread $name]} {
                lassign [lindex [dict get $unread $name] 0] number text
                error "$path:$number: cannot read \"$text\""
            }
            error "$path has no figure $name"
        }
        set entries [dict get $found $name]
        if {[llength $entries] > 1} {
            error "$path:[lindex $entries 1 0]: $name is printed twice (first at line [lindex $entries 0 0])"
        }
        lassign [lindex $entries 0] number value rest
        if {![regexp $number_re $value]} {
            error "$path:$number: $name = \"$value\" is not a number"
        }
        if {![regexp {^(\s+[A-Za-z_]+=\s*\S+)*\s*$} $rest]} {
            error "$path:$number: cannot read \"$name = $value$rest\""
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc figures::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        return -code error -errorcode {FIGURES USAGE} "options must be pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            return -code error -errorcode {FIGURES USAGE} "unknown option \"$key\""
        }
        dict set options $key $value
    }
    return $options
}

# Runs one check and keeps its row; an error is a failed row with the
# message.
proc figures::attempt {check where figure script} {
    variable rows
    if {[catch {uplevel 1 $script} result]} {
        set result [dict create figure $figure pass 0 message $result]
    }
    dict set result check $check
    dict set result where $where
    lappend rows $result
    return $result
}

proc figures::format_row {row} {
    set verdict [expr {[dict get $row pass] ? "pass" : "FAIL"}]
    set head [format "%-11s %-13s %-14s" [dict get $row check] [dict get $row where] \
                  [dict get $row figure]]
    if {[dict exists $row message]} {
        return [format "%s %12s %12s %12s %12s  %s  %s" $head - - - - $verdict \
                    [dict get $row message]]
    }
    set unit [dict get $row unit]
    switch -- [dict get $row kind] {
        relative {
            set diff [format "%+.2f %%" [expr {[dict get $row diff] * 100}]]
            set tol  [format "%g %%" [expr {[dict get $row tol] * 100}]]
        }
        absolute {
            set diff [format "%+.4g %s" [dict get $row diff] $unit]
            set tol  [format "%.3g %s" [dict get $row tol] $unit]
        }
        floor {
            set diff [format "%+.4g %s" [dict get $row diff] $unit]
            set tol  "at least"
        }
    }
    return [format "%s %12.6g %12.6g %12s %12s  %s" $head [dict get $row bench] \
                [dict get $row model] $diff $tol $verdict]
}

proc figures::log {run bench where} {
    return [file join $run $bench $where run.log]
}

proc figures::main {arguments} {
    variable root
    variable rows
    variable noise_terms
    set options [options $arguments]
    set run    [file normalize [file join $root [dict get $options -run]]]
    set levels [file normalize [file join $root [dict get $options -levels]]]
    set tables [file normalize [file join $root [dict get $options -tables]]]
    set limits [file normalize [file join $root [dict get $options -limits]]]
    set params [file join $root design tia params.tcl]
    set rows {}
    set corners [corners::read $limits]

    foreach corner $corners {
        set c [dict get $corner name]
        set temp [dict get $corner temp]
        set table [file join $tables res_high_po_$c.tbl]
        set post [file join $levels terms $c post.log]

        attempt step $c rise_ps {
            lassign [pick [log $run step $c] rise_ps] rise
            step_rise $rise [ac_curve [file join $run model $c tz_extracted.txt]]
        }
        attempt tz $c tz_1mhz_ohm {
            lassign [pick [log $run ac $c] tz_1mhz_ohm] tz
            lassign [pick [log $run op $c] rf_ohm] rf
            lassign [pick [log $run loopgain $c] t0] t0
            transimpedance $tz $rf $t0
        }
        attempt noise $c noise_sink_na {
            set rs [resistor [gmid::load $table] [dict get [resistors $params] sink]]
            lassign [pick $post noise_sink_na] sink
            noise noise_sink_na $sink $rs $temp
        }
        attempt noise $c noise_rf_na {
            lassign [pick [log $levels levels $c] rf_ohm] rf
            lassign [pick $post noise_rf_na] rf_na
            noise noise_rf_na $rf_na $rf $temp
        }
        attempt noise $c irn_na {
            lassign [pick [log $run noise $c] irn_na] irn
            lassign [pick $post {noise_sink_na noise_rf_na}] sink rf_na
            noise_floor $irn $sink $rf_na
        }
        attempt terms $c noise_terms {
            dict create figure noise_terms pass 1 terms [pick $post $noise_terms]
        }
        # finding 10: the closed loop that the extracted cells' loop gain
        # predicts, and the closed loop of the extracted cells, each against
        # the extracted tia
        foreach {check bench names} {loop loopgain {lg_bw_mhz lg_peaking_db}
                                     split ac_cells {bw_3db_mhz peaking_db}} {
            foreach figure {bw_3db_mhz peaking_db} name $names proc {closed_bw closed_peaking} {
                attempt $check $c $figure {
                    $proc {*}[pick [log $run $bench $c] $name] {*}[pick [log $run ac $c] $figure]
                }
            }
        }
        # on the schematic, whose device currents the levels bench prints;
        # the op bench on the extracted tia reads about 3 percent less
        attempt supply $c idd_ma {
            set rf2 [resistor [gmid::load $table] [dict get [resistors $params] ch2_rf]]
            lassign [pick [log $levels levels $c] idd_ma] idd
            supply $idd {*}[pick [log $levels levels $c] {branch_sum_ma rf_dc_ua x2_v y2_v}] $rf2
        }
    }

    # the offset without mismatch, from the operating point and from the
    # null sweep of the offset_null bench, at the typical corners
    set typical [lmap corner $corners {
        expr {[dict get $corner process] eq "tt" && [dict get $corner res] eq "typical"
              ? [dict get $corner name] : [continue]}
    }]
    if {[llength $typical] == 0} {
        attempt offset - vos_mv {error "the limits file has no typical corner"}
    }
    foreach c $typical {
        attempt offset $c vos_mv {
            offset {*}[pick [log $run offset_null $c] {vos_mv vos_null_mv}]
        }
    }

    # table, the noise terms left out
    puts [format "%-11s %-13s %-14s %12s %12s %12s %12s  %s" check corner figure \
              bench second difference tolerance verdict]
    set checks 0
    set failed 0
    foreach row $rows {
        if {[dict get $row check] eq "terms" && [dict get $row pass]} {
            continue
        }
        incr checks
        incr failed [expr {![dict get $row pass]}]
        puts [format_row $row]
    }

    # noise terms
    puts ""
    puts "Noise terms that are not checked (nA rms):"
    foreach corner $corners {
        set c [dict get $corner name]
        foreach row $rows {
            if {[dict get $row where] ne $c} {continue}
            if {[dict exists $row terms]} {
                puts [format "  %-8s %s" $c [join [lmap name $noise_terms value [dict get $row terms] {
                    format "%s %.4g" $name $value}] ", "]]
            }
        }
    }

    puts ""
    puts "[expr {$checks - $failed}] of $checks checks passed, $failed failed"
    return [expr {$failed == 0}]
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} ok options]} {
        puts stderr "check_figures: $ok"
        if {[dict get $options -errorcode] eq {FIGURES USAGE}} {
            puts stderr $figures::usage
        }
        exit 1
    }
    exit [expr {!$ok}]
}
