#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# cf.tcl    Phantom-zero capacitor by formula and root locus
#------------------------------------------------------------------------------

namespace eval cf {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable pi        [expr {acos(-1)}]
    variable max_steps 500
    variable usage {usage:
  tclsh tools/cf.tcl formula -t0 T0 -p1 P1 -p2 P2 -rf RF
  tclsh tools/cf.tcl locus -deck DECK -in NODES -out NODES
        (-from CF -to CF -count N | -list {CF ...})
        [-param cf] [-type cur|vol] [-run DIR]
Poles in Hz, Rf in Ohm, Cf in F; SPICE suffixes (f p n u m k meg g t) allowed.
NODES is one node, referenced to 0, or a pair such as {inp inn}.}
}

#------------------------------------------------------------------------------
# numbers
#------------------------------------------------------------------------------

# Reads a number with an optional SPICE scale suffix, nothing else.
proc cf::number {name text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string trim $text]
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        error "$name is not a number: \"$text\""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    if {!($value > -1e300 && $value < 1e300)} {
        error "$name is out of range: \"$text\""
    }
    return $value
}

proc cf::eng {value unit} {
    set prefixes {1e12 T 1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f}
    foreach {scale prefix} $prefixes {
        if {abs($value) >= $scale * 0.9995} {
            return "[format %.4g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.4g [expr {$value / 1e-15}]] f$unit"
}

#------------------------------------------------------------------------------
# formula method
#------------------------------------------------------------------------------

# Phantom zero |Zf| in Hz from T0 = 2 |Zf|^2 / (|p1| |p2|).
proc cf::zero_hz {t0 p1 p2} {
    set t0 [number T0 $t0]
    set p1 [expr {abs([number p1 $p1])}]
    set p2 [expr {abs([number p2 $p2])}]
    if {$t0 <= 0} {
        error "T0 must be above zero, got $t0"
    }
    if {$p1 == 0 || $p2 == 0} {
        error "p1 and p2 must not be zero"
    }
    return [expr {sqrt($t0 * $p1 * $p2 / 2.0)}]
}

# Cf in F from Zf = 1/(2 pi Rf Cf).
proc cf::formula {t0 p1 p2 rf} {
    variable pi
    set rf [number Rf $rf]
    if {$rf <= 0} {
        error "Rf must be above zero, got $rf"
    }
    set zf [zero_hz $t0 $p1 $p2]
    return [expr {1.0 / (2.0 * $pi * $rf * $zf)}]
}

#------------------------------------------------------------------------------
# sweep values
#------------------------------------------------------------------------------

proc cf::steps {from to count} {
    variable max_steps
    set from [number "Cf start" $from]
    set to   [number "Cf stop" $to]
    if {![string is integer -strict $count] || $count < 2} {
        error "step count must be an integer of 2 or more, got \"$count\""
    }
    if {$from < 0} {
        error "Cf must not be negative, got $from"
    }
    if {$to <= $from} {
        error "Cf stop must be above Cf start"
    }
    if {$count > $max_steps} {
        error "step count $count is above the limit of $max_steps"
    }
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$from + ($to - $from) * $i / ($count - 1.0)}]
    }
    return $values
}

proc cf::value_list {items} {
    variable max_steps
    set values {}
    foreach item $items {
        set value [number Cf $item]
        if {$value < 0} {
            error "Cf must not be negative, got \"$item\""
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "the Cf list is empty"
    }
    if {[llength $values] > $max_steps} {
        error "[llength $values] Cf values are above the limit of $max_steps"
    }
    return [lsort -real -unique $values]
}

proc cf::port {label nodes} {
    if {[llength $nodes] == 1} {
        lappend nodes 0
    }
    if {[llength $nodes] != 2} {
        error "$label must be one node or a pair of nodes, got \"$nodes\""
    }
    return [string tolower $nodes]
}

#------------------------------------------------------------------------------
# sweep deck
#------------------------------------------------------------------------------

# Copies the deck without its control blocks and .end, with include paths
# made absolute, because the copy runs from the run folder.
proc cf::deck_body {deck param} {
    if {![file readable $deck]} {
        error "cannot read deck \"$deck\""
    }
    set fh [open $deck r]
    set lines [split [read $fh] \n]
    close $fh
    set dir [file dirname [file normalize $deck]]

    set body    [list [lindex $lines 0]]
    set tokens  {0 gnd}
    set defined 0
    set used    0
    set control 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$control} {
            if {$word eq ".endc"} {set control 0}
            continue
        }
        switch -- $word {
            .control {set control 1; continue}
            .end     {break}
        }

        # include paths
        if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+)(["']?)([^"'\s]+)(["']?)(.*)$} \
                $line -> head open path close tail]
                && ($word ne ".lib" || [string trim $tail] ne "")
                && [file pathtype $path] eq "relative"} {
            set line "$head$open[file join $dir $path]$close$tail"
        }
        lappend body $line

        # parameter and node names
        set text [string tolower [string trim $line]]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[regexp "^\\.param\\M.*\\m[string tolower $param]\\s*=" $text]} {
            incr defined
            continue
        }
        set rest [lrange [regexp -all -inline {[^\s(),=]+} $text] 1 end]
        if {[regexp "\\m[string tolower $param]\\M" [join $rest " "]]} {
            incr used
        }
        if {[string index $text 0] ne "."} {
            lappend tokens {*}$rest
        }
    }
    if {!$defined} {
        error "deck \"$deck\" has no .param $param"
    }
    if {!$used} {
        error "deck \"$deck\" never uses parameter $param"
    }
    return [list [join $body \n] $tokens]
}

proc cf::control {values param in out type} {
    set lines {.control set\ num_threads=1 set\ numdgt=10}
    set i 0
    foreach value $values {
        incr i
        lappend lines \
            "alterparam $param=[format %.10g $value]" \
            reset \
            "echo cf_step $i" \
            "pz $in $out $type pol" \
            "echo cf_plot \$curplot" \
            "print all" \
            "echo cf_end $i"
    }
    lappend lines "echo cf_done" .endc .end
    return [join $lines \n]
}

#------------------------------------------------------------------------------
# log parsing
#------------------------------------------------------------------------------

proc cf::step_name {values i} {
    return "at step $i (Cf [eng [lindex $values [expr {$i - 1}]] F])"
}

proc cf::finite {text} {
    if {[regexp -nocase {nan|inf} $text] || ![string is double -strict $text]} {
        return 0
    }
    return [expr {abs($text) < 1e300}]
}

# Names the first error line of a step, else its first unknown line.
proc cf::step_failure {lines where} {
    if {[llength $lines] == 0} {
        return
    }
    set line [lindex $lines 0]
    foreach candidate $lines {
        if {[regexp -nocase {error|abort} $candidate]} {
            set line $candidate
            break
        }
    }
    error "pz failed $where: $line"
}

# Returns one list of poles {re im} in rad/s per step.
proc cf::parse_log {text values} {
    set count   [llength $values]
    set step    0
    set inside  0
    set done    0
    set results {}
    set plots   {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {continue}

        # step markers
        if {[regexp {^cf_step (\d+)$} $line -> i]} {
            if {$inside || $i != $step + 1} {
                error "ngspice log out of order [step_name $values $i]"
            }
            set step   $i
            set inside 1
            set plot   ""
            set poles  {}
            set bad    {}
            continue
        }
        if {[regexp {^cf_end (\d+)$} $line -> i]} {
            if {!$inside || $i != $step} {
                error "ngspice log out of order [step_name $values $i]"
            }
            set where [step_name $values $step]
            step_failure $bad $where
            if {![string match pz* $plot] || $plot in $plots} {
                error "pz produced no result $where"
            }
            if {[llength $poles] == 0} {
                error "pz printed no poles $where"
            }
            foreach pole $poles {
                lassign $pole re im
                if {$re == 0 && $im == 0} {
                    error "pz found a pole at the origin $where (floating node?)"
                }
            }
            lappend plots $plot
            lappend results $poles
            set inside 0
            continue
        }
        if {$line eq "cf_done"} {
            set done 1
            continue
        }

        # outside a step only errors count
        if {!$inside} {
            if {[regexp -nocase {error|abort} $line]} {
                if {$step == 0} {
                    error "ngspice while loading the deck: $line"
                }
                if {$step == $count} {
                    error "ngspice after the last step: $line"
                }
                error "ngspice while loading the deck [step_name $values [expr {$step + 1}]]: $line"
            }
            continue
        }

        # inside a step every line must be known
        if {[regexp {^cf_plot (\S+)$} $line -> plot]} {continue}
        if {[regexp {^Doing analysis at TEMP} $line]} {continue}
        if {[regexp {^Using \S+( \S+)? as Direct Linear Solver$} $line]} {continue}
        if {[regexp {^No\. of Data Rows : \d+$} $line]} {continue}
        if {[regexp -nocase {^Note: } $line]
                && ![regexp -nocase {fail|error|singular|abort|converge} $line]} {
            continue
        }
        if {[regexp {^(pole\(\d+\)|all) = ([^,\s]+)(?:,([^,\s]+))?$} $line -> name re im]} {
            if {$im eq ""} {set im 0}
            if {![finite $re] || ![finite $im]} {
                error "pz returned a pole that is not a number [step_name $values $step]: $line"
            }
            lappend poles [list [expr {double($re)}] [expr {double($im)}]]
            continue
        }
        lappend bad $line
    }
    if {$inside} {
        step_failure $bad [step_name $values $step]
    }
    if {$inside || !$done || [llength $results] != $count} {
        error "ngspice log ends early [step_name $values [expr {$step + ($inside ? 0 : 1)}]]"
    }
    return $results
}

#------------------------------------------------------------------------------
# dominant pair
#------------------------------------------------------------------------------

# The two poles nearest the origin. The pair counts as within 45 degrees
# only when both lie in the left half plane with |Im| <= |Re|; the angle
# shown is the larger of the two.
proc cf::dominant {poles} {
    variable pi
    set keyed {}
    foreach pole $poles {
        lassign $pole re im
        lappend keyed [list [expr {hypot($re, $im)}] [expr {-$im}] $re $im]
    }
    set pair  {}
    set angle 0.0
    set ok    1
    foreach item [lrange [lsort -real -index 0 [lsort -real -index 1 $keyed]] 0 1] {
        lassign $item magnitude key re im
        lappend pair [list $re $im]
        set angle [expr {max($angle, atan2(abs($im), -$re) * 180.0 / $pi)}]
        if {!($re < 0 && abs($im) <= abs($re))} {
            set ok 0
        }
    }
    return [list [lsort -real -decreasing -index 1 $pair] $angle $ok]
}

#------------------------------------------------------------------------------
# root-locus method
#------------------------------------------------------------------------------

# Runs one ngspice .pz per Cf value in a single batch run and returns one
# dictionary per step (index, cf, poles, pair, angle, ok).
proc cf::sweep {deck values in out args} {
    variable root

    # options
    set options [dict merge {-param cf -type cur -run ""} $args]
    dict for {key value} $options {
        if {$key ni {-param -type -run}} {
            error "unknown option \"$key\""
        }
    }
    set param [dict get $options -param]
    set type  [dict get $options -type]
    set run   [dict get $options -run]
    if {$type ni {cur vol}} {
        error "pz type must be cur or vol, got \"$type\""
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $param]} {
        error "bad parameter name \"$param\""
    }
    set in  [port "input" $in]
    set out [port "output" $out]
    if {[llength $values] == 0} {
        error "no Cf values to sweep"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }

    # deck and nodes
    lassign [deck_body $deck $param] body tokens
    foreach node [concat $in $out] {
        if {$node ni $tokens} {
            error "node \"$node\" is not in deck \"$deck\""
        }
    }

    # run folder
    if {$run eq ""} {
        set run [file join $root build cf [file rootname [file tail $deck]]-[pid]]
    }
    file mkdir $run
    set run     [file normalize $run]
    set netlist [file join $run sweep.sp]
    set log     [file join $run sweep.log]
    file delete $log
    set fh [open $netlist w]
    puts $fh $body
    puts $fh [control $values $param $in $out $type]
    close $fh

    # one batch run
    set status [catch {exec ngspice -b -o $log $netlist 2>@1} output]
    if {![file readable $log]} {
        error "ngspice wrote no log: $output"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set results [parse_log $text $values]
    if {$status} {
        error "ngspice failed: $output"
    }

    # steps
    set steps {}
    set i 0
    foreach value $values poles $results {
        incr i
        lassign [dominant $poles] pair angle ok
        lappend steps [dict create index $i cf $value poles $poles \
            pair $pair angle $angle ok $ok]
    }
    return $steps
}

# Smallest Cf whose dominant pair is within 45 degrees.
proc cf::pick {steps} {
    set best {}
    foreach step $steps {
        if {[dict get $step ok]
                && ($best eq "" || [dict get $step cf] < [dict get $best cf])} {
            set best $step
        }
    }
    if {$best eq ""} {
        set widest [lindex [lsort -real -index 1 [lmap step $steps {
            list [dict get $step cf] [dict get $step angle]}]] 0]
        error "no Cf in the sweep puts the dominant pair within 45 degrees\
            (nearest: [format %.1f [lindex $widest 1]] deg at Cf [eng [lindex $widest 0] F])"
    }
    return $best
}

proc cf::root_locus {deck values in out args} {
    set steps [sweep $deck $values $in $out {*}$args]
    return [dict create steps $steps pick [pick $steps]]
}

#------------------------------------------------------------------------------
# report lines
#------------------------------------------------------------------------------

proc cf::pole_text {pole} {
    variable pi
    lassign $pole re im
    set re [expr {$re / (2.0 * $pi) / 1e9}]
    set im [expr {$im / (2.0 * $pi) / 1e9}]
    return [format "%.4g%sj%.4g" $re [expr {$im < 0 ? "-" : "+"}] [expr {abs($im)}]]
}

proc cf::step_line {step} {
    set pair [lmap pole [dict get $step pair] {pole_text $pole}]
    lassign $pair a b
    return [format "%4d  %9.3f  %-20s  %-20s  %6.2f  %s" \
        [dict get $step index] [expr {[dict get $step cf] * 1e15}] \
        $a $b [dict get $step angle] [expr {[dict get $step ok] ? "yes" : "no"}]]
}

proc cf::step_header {} {
    return [format "%4s  %9s  %-20s  %-20s  %6s  %s" \
        step Cf/fF "pole a/GHz" "pole b/GHz" deg "<=45"]
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc cf::usage_error {message} {
    return -code error -errorcode {CF USAGE} $message
}

proc cf::options {arguments allowed} {
    set options {}
    for {set i 0} {$i < [llength $arguments]} {incr i 2} {
        set key   [lindex $arguments $i]
        set value [lindex $arguments [expr {$i + 1}]]
        if {$key ni $allowed} {
            usage_error "unknown option \"$key\""
        }
        if {$i + 1 >= [llength $arguments] || $value in $allowed} {
            usage_error "option $key needs a value"
        }
        dict set options $key $value
    }
    return $options
}

proc cf::need {options key} {
    if {![dict exists $options $key]} {
        usage_error "missing option $key"
    }
    return [dict get $options $key]
}

proc cf::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        formula {
            set options [options $arguments {-t0 -p1 -p2 -rf}]
            set t0 [need $options -t0]
            set p1 [need $options -p1]
            set p2 [need $options -p2]
            set rf [need $options -rf]
            set cf [formula $t0 $p1 $p2 $rf]
            puts [format "%-4s %s" T0 [format %.4g [number T0 $t0]]]
            puts [format "%-4s %s" p1 [eng [expr {abs([number p1 $p1])}] Hz]]
            puts [format "%-4s %s" p2 [eng [expr {abs([number p2 $p2])}] Hz]]
            puts [format "%-4s %s" Rf [eng [number Rf $rf] Ohm]]
            puts [format "%-4s %s" Zf [eng [zero_hz $t0 $p1 $p2] Hz]]
            puts [format "%-4s %s" Cf [eng $cf F]]
        }
        locus {
            set options [options $arguments \
                {-deck -in -out -from -to -count -list -param -type -run}]
            set deck [need $options -deck]
            set in   [need $options -in]
            set out  [need $options -out]
            if {[dict exists $options -list]} {
                if {[dict exists $options -from] || [dict exists $options -count]} {
                    usage_error "give either -list or -from, -to and -count"
                }
                set values [value_list [dict get $options -list]]
            } else {
                set values [steps [need $options -from] [need $options -to] \
                    [need $options -count]]
            }
            set extra [dict filter $options key -param -type -run]
            set steps [sweep $deck $values $in $out {*}$extra]
            puts [step_header]
            foreach step $steps {
                puts [step_line $step]
            }
            set best [pick $steps]
            puts "pick  Cf [eng [dict get $best cf] F] (step [dict get $best index],\
                [format %.2f [dict get $best angle]] deg)"
        }
        default {
            usage_error "unknown command \"$command\""
        }
    }
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cf::main $argv} message options]} {
        puts stderr "cf: $message"
        if {[dict get $options -errorcode] eq {CF USAGE}} {
            puts stderr $cf::usage
        }
        exit 1
    }
    exit 0
}
