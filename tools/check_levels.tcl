#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# check_levels.tcl    Device levels, noise terms and reference startup
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] check_figures.tcl]

namespace eval levels {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # limits
    variable margin_min   50.0
    variable startup_max  2.0
    # The post script prints each group to four digits, so their root sum
    # of squares can stand up to 0.05 percent off the total it matched.
    variable terms_tol    2e-3

    variable benches      {levels terms startup_ref loopgain}
    variable groups       {sink rd rf cg ch1 ch2 followers bias reference}
    variable defaults {
        -config   signoff/levels.toml
        -out      build/levels
        -jobs     3
        -simulate yes
    }
    variable usage {usage: tclsh tools/check_levels.tcl [-config FILE] [-out DIR] [-jobs N] [-simulate yes|no]}
    variable rows {}
}

#------------------------------------------------------------------------------
# inputs
#------------------------------------------------------------------------------

# Transistors of tia_amp as {figure name}, read from circuit.tcl in an
# interpreter of its own.
proc levels::transistors {} {
    variable root
    set child [interp create]
    try {
        $child eval [list source [file join $root design tia circuit.tcl]]
        set records [$child eval {tia::amp_records}]
    } finally {
        interp delete $child
    }
    set out {}
    foreach record $records {
        lassign $record name kind
        if {$kind in {nfet pfet}} {
            lappend out m_[string tolower $name] $name
        }
    }
    if {[llength $out] == 0} {
        error "circuit.tcl lists no transistor"
    }
    return $out
}

# Lines of a log that void its figures, as {number text}: in a post log
# every line that is not "name = value", in an ngspice log every error
# line, because ngspice prints much else.
proc levels::stray {path strict} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {continue}
        if {$strict && ![regexp {^[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+$} $line]} {
            lappend out [list $number $line]
        } elseif {!$strict && [regexp {^Error\M} $line]} {
            lappend out [list $number $line]
        }
    }
    return $out
}

# Figures of one run, after its log is found free of errors.
proc levels::pick {path names {strict 0}} {
    set bad [stray $path $strict]
    if {[llength $bad]} {
        lassign [lindex $bad 0] number line
        error "$path:$number: $line"
    }
    return [figures::pick $path $names]
}

proc levels::log {out bench corner {name run.log}} {
    return [file join $out spec $bench $corner $name]
}

#------------------------------------------------------------------------------
# checks
#------------------------------------------------------------------------------

# The least Vds - Vdsat of a corner, from {name value} pairs; each device
# below the limit is named.
proc levels::margin {pairs} {
    variable margin_min
    if {[llength $pairs] == 0} {
        error "no device figure"
    }
    set least ""
    set low {}
    foreach {name value} $pairs {
        set value [figures::number $name $value]
        if {$least eq "" || $value < $least} {
            set least $value
            set device $name
        }
        if {$value < $margin_min} {
            lappend low [format "%s %.1f mV" $name $value]
        }
    }
    set result [dict create value $least device $device pass [expr {[llength $low] == 0}]]
    if {[llength $low]} {
        dict set result message "Vds - Vdsat below $margin_min mV: [join $low {, }]"
    }
    return $result
}

# Root sum of squares of the group terms against the run's total.
proc levels::terms {irn_na terms} {
    variable terms_tol
    set irn_na [figures::positive irn_na $irn_na]
    set power 0.0
    foreach value $terms {
        set power [expr {$power + $value * $value}]
    }
    set sum [expr {sqrt($power)}]
    set diff [expr {$sum / $irn_na - 1}]
    set result [dict create value $sum diff $diff pass [expr {abs($diff) <= $terms_tol}]]
    if {![dict get $result pass]} {
        dict set result message [format "group terms add up to %.4g nA against irn_na %.4g nA" $sum $irn_na]
    }
    return $result
}

proc levels::startup {err_pct} {
    variable startup_max
    set err_pct [figures::number iref_err_pct $err_pct]
    set result [dict create value $err_pct pass [expr {abs($err_pct) <= $startup_max}]]
    if {![dict get $result pass]} {
        dict set result message [format "reference current at 5 us %+.3f %% from its operating point, more than %g %%" \
                                     $err_pct $startup_max]
    }
    return $result
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc levels::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        return -code error -errorcode {LEVELS USAGE} "options must be pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            return -code error -errorcode {LEVELS USAGE} "unknown option \"$key\""
        }
        dict set options $key $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error -errorcode {LEVELS USAGE} "-jobs must be a whole number above zero"
    }
    if {![string is boolean -strict [dict get $options -simulate]]} {
        return -code error -errorcode {LEVELS USAGE} "-simulate must be yes or no"
    }
    return $options
}

# Runs one check and keeps its row; an error is a failed row with the
# message.
proc levels::attempt {check where script} {
    variable rows
    if {[catch {uplevel 1 $script} result]} {
        set result [dict create pass 0 message $result]
    }
    dict set result check $check
    dict set result where $where
    lappend rows $result
    return $result
}

# One entry of a row for the table, or "-" when the check found none.
proc levels::field {row key pattern {scale ""}} {
    if {![dict exists $row $key]} {
        return -
    }
    set value [dict get $row $key]
    if {$scale ne ""} {
        set value [expr {$value * $scale}]
    }
    return [format $pattern $value]
}

proc levels::row {check where} {
    variable rows
    foreach row $rows {
        if {[dict get $row check] eq $check && [dict get $row where] eq $where} {
            return $row
        }
    }
    error "no $check row at $where"
}

# signoff sim of every bench at every corner of the configuration. Its
# output is kept in the run folder, and a run that failed fails the check.
proc levels::simulate {config out jobs} {
    variable benches
    set status [catch {exec signoff sim $config {*}$benches --schematic -j $jobs --out $out 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "signoff sim did not run: $output"
    }
    file mkdir $out
    set fh [open [file join $out sim.log] w]
    puts $fh $output
    close $fh
    if {$status} {
        set failed [lmap line [split $output \n] {
            expr {[regexp {^(levels|terms|startup_ref|loopgain) \S+: [A-Za-z_][A-Za-z0-9_]*=} $line] ? [continue] : $line}
        }]
        set failed [lsearch -all -inline -not -exact $failed ""]
        set more [expr {[llength $failed] > 1 ? " (and [expr {[llength $failed] - 1}] more lines in sim.log)" : ""}]
        error "signoff sim exited with [lindex [dict get $options -errorcode] 2]: [lindex $failed 0]$more"
    }
    return [dict create pass 1]
}

proc levels::main {arguments} {
    variable root
    variable rows
    variable groups
    set options [options $arguments]
    set config [file normalize [file join $root [dict get $options -config]]]
    set out    [file normalize [file join $root [dict get $options -out]]]
    set rows {}
    set corners [lmap corner [corners::read $config] {dict get $corner name}]
    set devices [transistors]
    set names [dict keys $devices]
    set term_names [lmap group $groups {set group noise_${group}_na}]

    if {[dict get $options -simulate]} {
        cd $root
        attempt sim - {simulate $config $out [dict get $options -jobs]}
    }

    foreach c $corners {
        attempt margin $c {
            set values [pick [log $out levels $c] $names]
            margin [concat {*}[lmap name $names value $values {list [dict get $devices $name] $value}]]
        }
        attempt terms $c {
            set values [pick [log $out terms $c post.log] $term_names 1]
            lassign [pick [log $out terms $c] irn_na] irn
            terms $irn $values
        }
        attempt startup $c {
            lassign [pick [log $out startup_ref $c] iref_err_pct] err
            startup $err
        }
    }

    # least margin and startup error of each corner
    puts [format "%-20s %12s  %-7s %16s %13s  %s" corner "Vds-Vdsat mV" device "iref err 5us %" "terms vs irn" verdict]
    foreach c $corners {
        set least [row margin $c]
        set sum   [row terms $c]
        set start [row startup $c]
        set pass [expr {[dict get $least pass] && [dict get $sum pass] && [dict get $start pass]}]
        puts [format "%-20s %12s  %-7s %16s %13s  %s" $c [field $least value %.1f] \
                  [field $least device %s] [field $start value %+.4f] [field $sum diff %+.3f%% 100] \
                  [expr {$pass ? "pass" : "FAIL"}]]
    }

    set failed 0
    foreach row $rows {
        if {![dict get $row pass]} {
            if {$failed == 0} {puts ""}
            incr failed
            puts [format "FAIL  %-8s %-20s %s" [dict get $row check] [dict get $row where] [dict get $row message]]
        }
    }
    puts ""
    puts "[expr {[llength $rows] - $failed}] of [llength $rows] checks passed, $failed failed"
    return [expr {$failed == 0}]
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {levels::main $argv} ok options]} {
        puts stderr "check_levels: $ok"
        if {[dict get $options -errorcode] eq {LEVELS USAGE}} {
            puts stderr $levels::usage
        }
        exit 1
    }
    exit [expr {!$ok}]
}
