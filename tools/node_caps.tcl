#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# node_caps.tcl    Extracted node capacitance against its budget
#------------------------------------------------------------------------------

# tclsh tools/node_caps.tcl NETLIST [-prefix P]
# tclsh tools/node_caps.tcl -joined TIA_NETLIST AMP_NETLIST FB_NETLIST
#
# Reads a flat extracted netlist (signoff extract) and prints, for every
# budgeted node of each side, the wiring capacitance on the node and its RC
# pieces NODE__*, with its budget; in a netlist of tia, P is the prefix of
# the nodes inside tia_amp (xamp_). With -joined it prints tia's own wiring
# on each of the four joined nodes, the node in tia less the same node in
# tia_amp and the tia_fb pin it joins, against 10 fF. Exits 1 when a node is
# over, and 2 when a netlist cannot be read or lacks a node.

namespace eval nodecaps {
    # node of each side (p, n) and its budget in fF, architecture section 1.5
    variable budgets {
        d1  {d1p d1n}   150
        x1  {x1p x1n}   50
        y1  {y1p y1n}   50
        b   {bp bn}     50
        x2  {x2p x2n}   50
        y2  {y2p y2n}   50
        out {outp outn} 50
        in  {inp inn}   100
    }
    # the ports of tia, and its joined nodes with the tia_fb pin each joins
    variable ports {inp inn outp outn}
    variable joins {inp b inn b outn a outp a}
    # tia's own wiring on a joined node stays under this, in fF
    variable joined_limit 10.0
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

#------------------------------------------------------------------------------
# netlist
#------------------------------------------------------------------------------

proc nodecaps::number {text what} {
    variable scales
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
              $text - value - - suffix]} {
        error "$what: \"$text\" is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

proc nodecaps::on_node {name node} {
    return [expr {$name eq $node || [string match ${node}__* $name]}]
}

# The parsed netlist: every capacitor as {n1 n2 farad}, every MIM device
# as {top bottom w l m} with sizes in um, and the set of nets seen.
proc nodecaps::read_netlist {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "node_caps: $path cannot be read"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]

    set caps {}
    set mims {}
    set nets [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind in {"" * .}} {
            if {[string tolower [lindex $fields 0]] eq ".subckt"} {
                foreach name [lrange $fields 2 end] {dict set nets $name 1}
            }
            continue
        }
        set pins [lmap field [lrange $fields 1 end] {
            if {[string match *=* $field]} {break}
            set field
        }]
        foreach name [lrange $pins 0 end-1] {dict set nets $name 1}

        # capacitors
        if {$kind eq "c"} {
            if {[llength $fields] != 4} {
                error "node_caps: capacitor line \"$line\" is not NAME N1 N2 VALUE"
            }
            lappend caps [list [lindex $fields 1] [lindex $fields 2] \
                              [number [lindex $fields 3] "node_caps: capacitor [lindex $fields 0]"]]
            continue
        }

        # MIM devices, sizes in um as Magic writes them
        if {$kind ne "x" || ![string match *cap_mim_m3_1 [lindex $pins end]]} {continue}
        set size [dict create m 1]
        foreach field [lrange $fields [llength $pins]+1 end] {
            if {![regexp {^([A-Za-z]+)=(.*)$} $field - key value]} {
                error "node_caps: MIM line \"$line\" has a bad parameter \"$field\""
            }
            dict set size [string tolower $key] [number $value "node_caps: MIM [lindex $fields 0] $key"]
        }
        if {![dict exists $size w] || ![dict exists $size l] ||
            [dict get $size w] < 0.1 || [dict get $size l] < 0.1} {
            error "node_caps: MIM line \"$line\" lacks w or l in um"
        }
        lappend mims [list [lindex $pins 0] [lindex $pins 1] [dict get $size w] \
                          [dict get $size l] [dict get $size m]]
    }
    return [dict create caps $caps mims $mims nets $nets path $path]
}

# Capacitance of one node in F: its MIM devices at the coefficients ca
# (F/um2) and cp (F/um), and every capacitor on the node or its pieces.
# Returns a dict of mim and wiring; a node that is not in the netlist fails.
proc nodecaps::node_cap {parsed node {ca 0.0} {cp 0.0}} {
    set seen 0
    dict for {name -} [dict get $parsed nets] {
        if {[on_node $name $node]} {set seen 1; break}
    }
    if {!$seen} {
        error "node_caps: [dict get $parsed path] has no node \"$node\""
    }
    set wiring 0.0
    foreach cap [dict get $parsed caps] {
        lassign $cap a b value
        if {[on_node $a $node] || [on_node $b $node]} {
            set wiring [expr {$wiring + $value}]
        }
    }
    set mim 0.0
    foreach device [dict get $parsed mims] {
        lassign $device top bottom w l m
        if {[on_node $top $node] || [on_node $bottom $node]} {
            set mim [expr {$mim + $m * ($ca * $w * $l + $cp * 2 * ($w + $l))}]
        }
    }
    return [dict create mim $mim wiring $wiring]
}

#------------------------------------------------------------------------------
# table
#------------------------------------------------------------------------------

# Rows {group node fF budget verdict} of every budgeted node. In a netlist
# of tia the nodes inside tia_amp carry the instance's prefix, the ports
# do not.
proc nodecaps::table {parsed {prefix ""}} {
    variable budgets
    variable ports
    set rows {}
    foreach {group nodes budget} $budgets {
        foreach node $nodes {
            set net [expr {$node in $ports ? $node : "$prefix$node"}]
            set ff [expr {[dict get [node_cap $parsed $net] wiring] * 1e15}]
            # a node exactly at its budget is within, whatever the rounding of fF
            set within [expr {$ff <= $budget * (1 + 1e-9)}]
            lappend rows [list $group $node $ff $budget [expr {$within ? "within" : "OVER"}]]
        }
    }
    return $rows
}

# Rows {node fF limit verdict} of tia's own wiring on each joined node: the
# node in the extracted tia less the same node in the extracted tia_amp and
# the pin of tia_fb that it joins (architecture, section 1.3).
proc nodecaps::joined {tia amp fb} {
    variable joins
    variable joined_limit
    set rows {}
    foreach {node pin} $joins {
        set own [expr {([dict get [node_cap $tia $node] wiring]
                        - [dict get [node_cap $amp $node] wiring]
                        - [dict get [node_cap $fb $pin] wiring]) * 1e15}]
        # under the limit: a node at it, whatever the rounding of fF, is over
        set within [expr {$own < $joined_limit * (1 - 1e-9)}]
        lappend rows [list $node $own $joined_limit [expr {$within ? "within" : "OVER"}]]
    }
    return $rows
}

proc nodecaps::usage {} {
    puts stderr "usage: tclsh tools/node_caps.tcl NETLIST \[-prefix P\]\n\
       tclsh tools/node_caps.tcl -joined TIA_NETLIST AMP_NETLIST FB_NETLIST"
    return 2
}

proc nodecaps::main {argv} {
    if {[lindex $argv 0] eq "-joined"} {
        if {[llength $argv] != 4} {return [usage]}
        if {[catch {
            joined {*}[lmap path [lrange $argv 1 end] {read_netlist $path}]
        } rows]} {
            puts stderr $rows
            return 2
        }
        puts [format "%-5s  %9s  %9s  %s" node "own fF" "limit fF" verdict]
        set over 0
        foreach row $rows {
            lassign $row node ff limit verdict
            puts [format "%-5s  %9.2f  %9g  %s" $node $ff $limit $verdict]
            if {$verdict ne "within"} {incr over}
        }
        puts "[expr {[llength $rows] - $over}] of [llength $rows] joined nodes within [lindex $rows 0 2] fF"
        return [expr {$over > 0}]
    }
    set prefix ""
    if {[llength $argv] == 3 && [lindex $argv 1] eq "-prefix"} {
        set prefix [lindex $argv 2]
    } elseif {[llength $argv] != 1} {
        return [usage]
    }
    if {[catch {table [read_netlist [lindex $argv 0]] $prefix} rows]} {
        puts stderr $rows
        return 2
    }
    puts [format "%-4s  %-5s  %9s  %9s  %s" node net "wiring fF" "budget fF" verdict]
    set over 0
    foreach row $rows {
        lassign $row group node ff budget verdict
        puts [format "%-4s  %-5s  %9.2f  %9d  %s" $group $node $ff $budget $verdict]
        if {$verdict ne "within"} {incr over}
    }
    puts "[expr {[llength $rows] - $over}] of [llength $rows] nodes within budget"
    return [expr {$over > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [nodecaps::main $::argv]
}
