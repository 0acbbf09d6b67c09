#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# cf_tia.tcl    Cf of the amplifier at each corner
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cf.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval cf_tia {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable pi        [expr {acos(-1)}]
    variable amp_ports {inp inn outp outn vdd vss}
    variable fb_ports  {a b vss}
    variable defaults {
        -limits  signoff/tia.limits.toml
        -corners {tt ss_125c ff_m40c}
        -amp     build/design/tia_amp.spice
        -fb      build/design/tia_fb.spice
        -out     build/cf/tia
        -method  {formula locus}
        -from    0
        -to      200f
        -count   21
        -type    cur
    }
    variable usage {usage:
  tclsh tools/cf_tia.tcl [-corners {NAME ...}] [-limits TOML]
        [-amp SPICE] [-fb SPICE] [-out DIR] [-method {formula locus peaking}]
        [-from CF -to CF -count N] [-type cur|vol]}
}

#------------------------------------------------------------------------------
# netlists
#------------------------------------------------------------------------------

proc cf_tia::read_netlist {label path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$label netlist $path cannot be read (run make netlists)"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Lines of one subcircuit, continuation lines joined to their element.
proc cf_tia::subckt {text name path} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string trim [string range [string trimleft $line] 1 end]]"
        } else {
            lappend joined $line
        }
    }
    set lines  {}
    set inside 0
    foreach line $joined {
        set words [string tolower [string trim $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
                set inside 1
                lappend lines [string trim $line]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            lappend lines ".ends $name"
            return $lines
        }
        if {$words eq "" || [string index $words 0] eq "*"} {
            continue
        }
        lappend lines [string trim $line]
    }
    if {$inside} {
        error "subcircuit $name in $path has no .ends"
    }
    error "$path holds no subcircuit $name"
}

proc cf_tia::check_ports {lines name ports path} {
    set found [lrange [string tolower [lindex $lines 0]] 2 end]
    if {$found ne $ports} {
        error "subcircuit $name in $path has ports \"$found\", expected \"$ports\""
    }
}

# tia_fb with every capacitor left out, renamed tia_rf.
proc cf_tia::rf_cell {fb_lines path} {
    variable fb_ports
    check_ports $fb_lines tia_fb $fb_ports $path
    set lines [list ".subckt tia_rf $fb_ports"]
    set resistors 0
    foreach line [lrange $fb_lines 1 end-1] {
        set lower [string tolower $line]
        if {[string index $lower 0] eq "c" || [string match *sky130_fd_pr__cap_* $lower]} {
            continue
        }
        if {[string match *sky130_fd_pr__res_high_po* $lower]} {
            incr resistors
        }
        lappend lines $line
    }
    if {$resistors == 0} {
        error "subcircuit tia_fb in $path holds no res_high_po"
    }
    lappend lines ".ends tia_rf"
    return $lines
}

# Text of cells.spice: tia_amp as netlisted and the bare Rf cell.
proc cf_tia::cells {amp_path fb_path} {
    variable amp_ports
    set amp [subckt [read_netlist tia_amp $amp_path] tia_amp $amp_path]
    check_ports $amp tia_amp $amp_ports $amp_path
    set fb [subckt [read_netlist tia_fb $fb_path] tia_fb $fb_path]
    return "[join $amp \n]\n\n[join [rf_cell $fb $fb_path] \n]\n"
}

#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------

proc cf_tia::banner {name text} {
    set rule "*[string repeat - 78]"
    return [join [list $rule "* [format %-12s $name] $text" $rule] \n]
}

# The photodiode connection of the sign-off benches.
proc cf_tia::network {} {
    return [join {
        "* source network"
        "Vvdd vdd 0 {vdd}"
        "Cpdp inp 0 {cpd}"
        "Cpdn inn 0 {cpd}"
        "Clp  outp 0 {cload}"
        "Cln  outn 0 {cload}"
    } \n]
}

proc cf_tia::loop_deck {corner} {
    set lines [list \
        "* divmag tia loop gain without Cf, [dict get $corner name]" \
        [banner loopgain.sp "Loop gain with bare Rf branches"] \
        [string trimright [corners::header $corner] \n] \
        ".include cells.spice" \
        "" \
        "* amplifier and feedback branches" \
        "xamp inp inn outp outn vdd 0 tia_amp" \
        "xrfp outn fbp 0 tia_rf" \
        "xrfn outp fbn 0 tia_rf" \
        "" \
        [network] \
        "" \
        "* Tian probes in antiphase" \
        "Vtp fbp inp dc 0 ac 1" \
        "Vtn fbn inn dc 0 ac -1" \
        "Itp 0 inp dc 0 ac 0" \
        "Itn 0 inn dc 0 ac 0" \
        "" \
        "* Rf alone" \
        "xrfm rfa 0 0 tia_rf" \
        "Vrf rfa 0 0.1" \
        "" \
        ".control" \
        "op" \
        "let rf_ohm = 0.1 / abs(i(vrf))" \
        "print rf_ohm" \
        "ac dec 50 1e5 1e10" \
        "let vx1 = v(inp)" \
        "let ip1 = i(vtp)" \
        "alter vtp ac = 0" \
        "alter vtn ac = 0" \
        "alter itp ac = 1" \
        "alter itn ac = -1" \
        "ac dec 50 1e5 1e10" \
        "let vx2 = v(inp)" \
        "let ip2 = i(vtp)" \
        "let tian = 2 * (ac1.ip1 * vx2 - ac1.vx1 * ip2) - ac1.vx1 - ip2" \
        "let t = -1 / (1 - 1 / tian)" \
        "wrdata loopgain.txt t" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

proc cf_tia::closed_deck {corner} {
    set lines [list \
        "* divmag tia closed loop for the Cf locus, [dict get $corner name]" \
        [banner closed.sp "Closed loop with an ideal Cf per branch"] \
        [string trimright [corners::header $corner] \n] \
        ".param cf = 0" \
        ".include cells.spice" \
        "" \
        "* amplifier and feedback branches" \
        "xamp inp inn outp outn vdd 0 tia_amp" \
        "xrfp outn inp 0 tia_rf" \
        "xrfn outp inn 0 tia_rf" \
        "Cfp  outn inp {cf}" \
        "Cfn  outp inn {cf}" \
        "" \
        [network] \
        "" \
        "* signal" \
        "Iin inp inn dc 0 ac 1" \
        ".end"]
    return "[join $lines \n]\n"
}

proc cf_tia::write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Corner folder with its .spiceinit and cells.spice.
proc cf_tia::folder {out corner cells} {
    set dir [file normalize [file join $out [dict get $corner name]]]
    file mkdir $dir
    write [file join $dir .spiceinit] [corners::spiceinit]
    write [file join $dir cells.spice] $cells
    return $dir
}

# Runs a script in a folder, because ngspice reads .spiceinit from there.
proc cf_tia::inside {dir script} {
    set here [pwd]
    cd $dir
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

#------------------------------------------------------------------------------
# loop-gain figures
#------------------------------------------------------------------------------

# For a two-pole T the phase is -atan(f/p1) - atan(f/p2), so at f135, where
# it reaches -135 degrees, p2 = f135 / tan(135 deg - atan(f135/p1)).
proc cf_tia::p2_from_phase {f135 p1} {
    variable pi
    set rest [expr {135.0 - atan($f135 / $p1) * 180.0 / $pi}]
    if {$rest <= 0 || $rest >= 90} {
        error "p1 of [cf::eng $p1 Hz] and f135 of [cf::eng $f135 Hz] admit no second pole"
    }
    return [expr {$f135 / tan($rest * $pi / 180.0)}]
}

# Frequency where y crosses level between two samples, log f interpolated.
proc cf_tia::cross {fa ya fb yb level} {
    set k [expr {($level - $ya) / ($yb - $ya)}]
    return [expr {exp(log($fa) + $k * (log($fb) - log($fa)))}]
}

# Figures of T from samples {f re im} in rising f: T0 at 1 MHz, p1 where |T|
# falls 3 dB below T0, f135 and p2. The phase is unwrapped from 1 MHz.
proc cf_tia::loop_figures {samples} {
    variable pi
    if {[llength $samples] < 3} {
        error "loop gain has [llength $samples] samples, too few"
    }
    set points {}
    set last ""
    foreach sample $samples {
        lassign $sample f re im
        set mag [expr {hypot($re, $im)}]
        set ph [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$last ne ""} {
            set ph [expr {$ph - 360.0 * round(($ph - $last) / 360.0)}]
        }
        set last $ph
        lappend points [list $f $mag $ph]
    }

    # T0 at 1 MHz
    set t0 ""
    set i0 ""
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] fa ma pa
        lassign [lindex $points $i] fb mb pb
        if {$fa <= 1e6 && $fb >= 1e6} {
            set k  [expr {(log(1e6) - log($fa)) / (log($fb) - log($fa))}]
            set t0 [expr {$ma + $k * ($mb - $ma)}]
            set p0 [expr {$pa + $k * ($pb - $pa)}]
            set i0 $i
            break
        }
    }
    if {$t0 eq ""} {
        error "loop gain does not span 1 MHz"
    }
    set turns [expr {round($p0 / 360.0)}]
    set p0 [expr {$p0 - 360.0 * $turns}]
    if {abs($p0) > 45} {
        error "loop gain phase at 1 MHz is [format %.1f $p0] deg, not a negative feedback loop"
    }
    set points [lmap point $points {
        lassign $point f mag ph
        list $f $mag [expr {$ph - 360.0 * $turns}]
    }]

    # -3 dB and -135 deg
    set level [expr {$t0 / sqrt(2.0)}]
    set p1   ""
    set f135 ""
    for {set i $i0} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] fa ma pa
        lassign [lindex $points $i] fb mb pb
        if {$p1 eq "" && $ma >= $level && $mb < $level} {
            set p1 [cross $fa $ma $fb $mb $level]
        }
        if {$f135 eq "" && $pa >= -135 && $pb < -135} {
            set f135 [cross $fa $pa $fb $pb -135.0]
        }
    }
    set top [cf::eng [lindex $points end 0] Hz]
    if {$p1 eq ""} {
        error "|T| never falls 3 dB below T0 up to $top"
    }
    if {$f135 eq ""} {
        error "phase of T never reaches -135 deg up to $top"
    }
    return [dict create t0 $t0 p1 $p1 f135 $f135 p2 [p2_from_phase $f135 $p1]]
}

proc cf_tia::read_samples {path} {
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set samples {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {continue}
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]} {
            error "cannot read line \"$line\" of $path"
        }
        lappend samples $line
    }
    return $samples
}

# First error line of a log, else its last line.
proc cf_tia::log_failure {path} {
    if {![file readable $path]} {
        return "no log"
    }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    foreach line $lines {
        if {[regexp -nocase {error|abort|singular|fail} $line]} {
            return [string trim $line]
        }
    }
    return [string trim [lindex $lines end]]
}

#------------------------------------------------------------------------------
# methods
#------------------------------------------------------------------------------

# One ngspice run: the loop gain without Cf and Rf alone, then Cf by formula.
proc cf_tia::formula_study {corner dir} {
    set deck [write [file join $dir loopgain.sp] [loop_deck $corner]]
    set log  [file join $dir loopgain.log]
    set data [file join $dir loopgain.txt]
    file delete $log $data
    inside $dir {
        set status [catch {exec ngspice -b -o $log $deck 2>@1} output]
    }
    if {$status} {
        error "loop-gain run failed: [log_failure $log]"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^rf_ohm\s*=\s*(\S+)\s*$} $text -> rf] || ![cf::finite $rf] || $rf <= 0} {
        error "loop-gain run printed no Rf: [log_failure $log]"
    }
    set result [loop_figures [read_samples $data]]
    dict with result {}
    dict set result rf $rf
    dict set result zf [cf::zero_hz $t0 $p1 $p2]
    dict set result cf [cf::formula $t0 $p1 $p2 $rf]
    return $result
}

# One ngspice run of cf::sweep over the closed loop.
proc cf_tia::locus_study {corner dir values type} {
    set deck [write [file join $dir closed.sp] [closed_deck $corner]]
    inside $dir {
        set steps [cf::sweep $deck $values {inp inn} {outp outn} -param cf -type $type -run $dir]
    }
    return $steps
}

# One ngspice run of closed-loop AC over the same Cf values, as the sign-off
# ac bench measures it.
proc cf_tia::peaking_study {corner dir values} {
    set lines [list .control]
    set i 0
    foreach value $values {
        incr i
        lappend lines \
            "alterparam cf=[format %.10g $value]" \
            reset \
            "ac dec 50 1e5 1e10" \
            "let tz = abs(v(outp) - v(outn))" \
            "meas ac tz_1mhz find tz at=1e6" \
            "let rel = tz / tz_1mhz" \
            "meas ac bw_hz when rel = 0.70710678 fall=1" \
            "meas ac rel_max max rel" \
            "let peak_db = 20 * log10(rel_max)" \
            "echo cf_peak $i \$&tz_1mhz \$&bw_hz \$&peak_db"
    }
    lappend lines .endc .end
    set text [string map [list "\n.end\n" "\n[join $lines \n]\n"] [closed_deck $corner]]
    set text [string map {closed.sp peaking.sp "an ideal Cf per branch" "AC over the Cf values"} $text]
    set deck [write [file join $dir peaking.sp] $text]
    set log  [file join $dir peaking.log]
    file delete $log
    inside $dir {
        set status [catch {exec ngspice -b -o $log $deck 2>@1} output]
    }
    if {$status} {
        error "peaking run failed: [log_failure $log]"
    }
    set fh [open $log r]
    set found [regexp -all -inline -line {^cf_peak \d+ .*$} [read $fh]]
    close $fh
    if {[llength $found] != [llength $values]} {
        error "peaking run gave [llength $found] of [llength $values] steps: [log_failure $log]"
    }
    set steps {}
    foreach line $found value $values {
        if {$line eq "" || [llength $line] != 5
                || ![cf::finite [lindex $line 2]] || ![cf::finite [lindex $line 3]]
                || ![cf::finite [lindex $line 4]]} {
            error "peaking run gave no figures at Cf [cf::eng $value F]: [log_failure $log]"
        }
        lassign $line -> index tz bw peak
        lappend steps [dict create index $index cf $value tz $tz bw $bw \
            peak [expr {max(0.0, $peak)}]]
    }
    return $steps
}

#------------------------------------------------------------------------------
# report
#------------------------------------------------------------------------------

proc cf_tia::formula_lines {result} {
    dict with result {}
    return [list \
        [format "  %-5s %s" T0 [format %.4g $t0]] \
        [format "  %-5s %s" p1 [cf::eng $p1 Hz]] \
        [format "  %-5s %s (f135 %s)" p2 [cf::eng $p2 Hz] [cf::eng $f135 Hz]] \
        [format "  %-5s %s" Rf [cf::eng $rf Ohm]] \
        [format "  %-5s %s" Zf [cf::eng $zf Hz]] \
        [format "  %-5s %s" Cf [cf::eng $cf F]]]
}

proc cf_tia::table_line {name formula locus} {
    set cells [list $name]
    if {[dict exists $formula t0]} {
        dict with formula {}
        lappend cells [format %.3f $t0] [format %.1f [expr {$p1 / 1e6}]] \
            [format %.1f [expr {$p2 / 1e6}]] [format %.1f $rf] \
            [format %.1f [expr {$zf / 1e6}]] [format %.1f [expr {$cf * 1e15}]]
    } else {
        lappend cells - - - - - -
    }
    if {[dict exists $locus pick]} {
        set pick [dict get $locus pick]
        lappend cells [format %.1f [expr {[dict get $pick cf] * 1e15}]] \
            [format %.2f [dict get $pick angle]]
    } else {
        lappend cells - -
    }
    return [format "%-8s  %6s  %8s  %8s  %8s  %8s  %9s  %8s  %6s" {*}$cells]
}

proc cf_tia::table_header {} {
    return [format "%-8s  %6s  %8s  %8s  %8s  %8s  %9s  %8s  %6s" \
        corner T0 p1/MHz p2/MHz Rf/Ohm Zf/MHz formula/fF locus/fF deg]
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc cf_tia::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        return -code error -errorcode {CF USAGE} "option [lindex $arguments end] needs a value"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            return -code error -errorcode {CF USAGE} "unknown option \"$key\""
        }
        dict set options $key $value
    }
    set methods [dict get $options -method]
    if {[llength $methods] == 0} {
        return -code error -errorcode {CF USAGE} "no method given"
    }
    foreach method $methods {
        if {$method ni {formula locus peaking}} {
            return -code error -errorcode {CF USAGE} \
                "method must be formula, locus or peaking, got \"$method\""
        }
    }
    return $options
}

# Returns 1 when every method gave its figure at every corner.
proc cf_tia::main {arguments} {
    variable root
    set options [options $arguments]
    set methods [dict get $options -method]
    set paths {}
    foreach key {-limits -amp -fb -out} {
        dict set paths $key [file normalize [file join $root [dict get $options $key]]]
    }

    # inputs, all checked before the first run
    set list [corners::pick [corners::read [dict get $paths -limits]] [dict get $options -corners]]
    if {[llength $list] == 0} {
        error "no corner given"
    }
    set cells [cells [dict get $paths -amp] [dict get $paths -fb]]
    set values {}
    if {"locus" in $methods || "peaking" in $methods} {
        set values [cf::steps [dict get $options -from] [dict get $options -to] \
            [dict get $options -count]]
        if {[dict get $options -type] ni {cur vol}} {
            error "pz type must be cur or vol, got \"[dict get $options -type]\""
        }
    }
    foreach corner $list {
        corners::header $corner
    }

    # corners
    set ok 1
    set rows {}
    foreach corner $list {
        set name [dict get $corner name]
        set dir [folder [dict get $paths -out] $corner $cells]
        puts "== $name ([corners::describe $corner])"
        set formula {}
        set locus {}

        if {"formula" in $methods} {
            puts "formula method"
            if {[catch {formula_study $corner $dir} result]} {
                puts "  failed: $result"
                set ok 0
            } else {
                set formula $result
                puts [join [formula_lines $formula] \n]
            }
        }

        if {"locus" in $methods} {
            puts "root-locus method, pz [dict get $options -type], inp inn to outp outn"
            if {[catch {locus_study $corner $dir $values [dict get $options -type]} steps]} {
                puts "  failed: $steps"
                set ok 0
            } else {
                puts [cf::step_header]
                foreach step $steps {
                    puts [cf::step_line $step]
                }
                if {[catch {cf::pick $steps} pick]} {
                    puts "pick  none: $pick"
                    set ok 0
                } else {
                    dict set locus pick $pick
                    puts "pick  Cf [cf::eng [dict get $pick cf] F] (step [dict get $pick index],\
                        [format %.2f [dict get $pick angle]] deg)"
                }
            }
        }

        if {"peaking" in $methods} {
            puts "closed-loop AC, ideal Cf"
            if {[catch {peaking_study $corner $dir $values} steps]} {
                puts "  failed: $steps"
                set ok 0
            } else {
                puts [format "%4s  %9s  %12s  %9s  %7s" step Cf/fF Tz(1MHz)/Ohm bw/MHz peak/dB]
                foreach step $steps {
                    dict with step {}
                    puts [format "%4d  %9.3f  %12.1f  %9.1f  %7.3f" $index [expr {$cf * 1e15}] \
                        $tz [expr {$bw / 1e6}] $peak]
                }
            }
        }
        puts ""
        lappend rows [table_line $name $formula $locus]
    }

    puts [table_header]
    puts [join $rows \n]
    return $ok
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cf_tia::main $argv} ok options]} {
        puts stderr "cf_tia: $ok"
        if {[dict get $options -errorcode] eq {CF USAGE}} {
            puts stderr $cf_tia::usage
        }
        exit 1
    }
    exit [expr {!$ok}]
}
