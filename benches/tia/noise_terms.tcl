#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# noise_terms.tcl    Input-referred noise of the amplifier by device group
#------------------------------------------------------------------------------

# Reads the terms bench's terms.txt (ngspice's integrated noise of every
# device) and prints each group's input-referred noise in nA. The group
# powers must add up to the bench's total within 0.1 percent, and a device
# that no group names fails the run, so that a new device or a renamed one
# cannot drop out of the figures unseen.

namespace eval terms {
    # groups by instance name inside xdut, first match wins
    variable groups {
        sink      {xamp.xrs[pn]*}
        rd        {xamp.xrd[pn]*}
        rf        {xfb[pn].xrf*}
        cg        {xamp.xmcg[pn]}
        ch1       {xamp.xm[12][pn] xamp.xmt[12] xamp.xr[ab][pn]* xamp.xrf1[pn]*}
        ch2       {xamp.xm[34][pn] xamp.xmt[34] xamp.xr[ce][pn]* xamp.xrf2[pn]*}
        followers {xamp.xmb[pn] xamp.xmbs[pn] xamp.xmo[pn] xamp.xmos[pn]}
        bias      {xamp.xmref xamp.xmpref xamp.xmpdio xamp.xmrsrc xamp.xmrep xamp.xrrep*}
        reference {xamp.xmp[ab] xamp.xme[ab] xamp.xml[ab] xamp.xmtail xamp.xmrout xamp.xms[iu]
                   xamp.xrsh[ab]* xamp.xrptat* xamp.xrst* xamp.xq[ab]}
    }
}

proc terms::read_file {path} {
    if {![file isfile $path]} {
        error "noise_terms: $path was not written"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {continue}
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "noise_terms: [file tail $path]:$number: cannot read \"$line\""
        }
        dict set values $name $value
    }
    if {![dict exists $values inoise_total]} {
        error "noise_terms: [file tail $path] holds no inoise_total"
    }
    return $values
}

# Device totals: transistors by their model instance, resistors by body
# and head, pnp by their total, each as {instance power}.
proc terms::devices {values} {
    set out {}
    dict for {name value} $values {
        if {[regexp {^inoise_total\.m\.xdut\.(\S+)\.msky130_fd_pr__[np]fet_01v8$} $name -> path]} {
            lappend out $path [expr {$value * $value}]
        } elseif {[regexp {^inoise_total_r\.xdut\.(\S+)\.x0\.(rbody|rhead)$} $name -> path]} {
            lappend out $path [expr {$value * $value}]
        } elseif {[regexp {^inoise_total_q\.xdut\.(\S+)\.qsky130_fd_pr__pnp_05v5_w[0-9p]+l[0-9p]+$} $name -> path]} {
            lappend out $path [expr {$value * $value}]
        }
    }
    return $out
}

proc terms::group_of {path} {
    variable groups
    dict for {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $path]} {return $group}
        }
    }
    error "noise_terms: device $path belongs to no group"
}

proc terms::main {path} {
    variable groups
    set values [read_file $path]
    set total [dict get $values inoise_total]
    set power [dict create]
    foreach group [dict keys $groups] {dict set power $group 0.0}
    set sum 0.0
    foreach {instance p} [devices $values] {
        dict set power [group_of $instance] [expr {[dict get $power [group_of $instance]] + $p}]
        set sum [expr {$sum + $p}]
    }
    if {!($total > 0) || abs(sqrt($sum) / $total - 1) > 1e-3} {
        error "noise_terms: device terms add up to [expr {sqrt($sum)}] A against inoise_total $total A"
    }
    dict for {group p} $power {
        puts [format "noise_%s_na = %.4g" $group [expr {sqrt($p) * 1e9}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {error "noise_terms: SIGNOFF_DIR is not set"}
        terms::main [file join $::env(SIGNOFF_DIR) terms.txt]
    } message]} {
        puts stderr $message
        exit 1
    }
}
