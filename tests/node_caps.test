#------------------------------------------------------------------------------
# node_caps.test    Extracted node capacitance and its budget table
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools node_caps.tcl]

proc nc_cap {path node ca cp} {
    return [nodecaps::node_cap [nodecaps::read_netlist $path] $node $ca $cp]
}

#------------------------------------------------------------------------------
# netlist
#------------------------------------------------------------------------------

tcltest::test node_caps-parse-1 {MIMs and capacitors on a and its pieces, either terminal first} -body {
    set path [write_file [file join [scratch nc_parse] pieces.spice] [join {
        {* tia_fb, extracted by Magic}
        {.subckt tia_fb a b vss}
        {X1 b a__1 vss sky130_fd_pr__res_high_po_1p41 l=8.78}
        {X3 a b sky130_fd_pr__cap_mim_m3_1 l=6.56}
        {+ w=6.56}
        {X4 b a__1 sky130_fd_pr__cap_mim_m3_1 w=2 l=3 m=2}
        {X5 b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5}
        {C0 a b 4.5f}
        {C1 vss a__1 2e-15}
        {C2 a__12 vss 0.5f}
        {C3 b vss 7e-15}
        {C4 a_237_n862# vss 1f}
        {.ends tia_fb}
    } \n]\n]
    set cap [nc_cap $path a 2e-15 1.5e-16]
    list [format %.4f [expr {[dict get $cap mim] * 1e15}]] \
        [format %.4f [expr {[dict get $cap wiring] * 1e15}]]
} -result {117.0032 7.0000}

tcltest::test node_caps-parse-2 {a missing netlist fails} -body {
    nc_cap [file join [scratch nc_parse] absent.spice] a 2e-15 1.5e-16
} -returnCodes error -match glob -result {node_caps: *absent.spice cannot be read}

tcltest::test node_caps-parse-3 {garbled capacitor and MIM lines fail} -body {
    set out {}
    foreach line {
        {C1 a vss 3.8x}
        {C1 a vss}
        {C1 a vss 3.8f 2}
        {X3 a b sky130_fd_pr__cap_mim_m3_1 l=6.56}
        {X3 a b sky130_fd_pr__cap_mim_m3_1 l=6.56u w=6.56u}
        {X3 a b sky130_fd_pr__cap_mim_m3_1 l=6.56 w=six}
    } {
        set path [write_file [file join [scratch nc_parse] garbled.spice] \
                      ".subckt tia_fb a b vss\n$line\n.ends tia_fb\n"]
        catch {nc_cap $path a 2e-15 1.5e-16} message
        lappend out $message
    }
    join $out \n
} -result {node_caps: capacitor C1: "3.8x" is not a number
node_caps: capacitor line "C1 a vss" is not NAME N1 N2 VALUE
node_caps: capacitor line "C1 a vss 3.8f 2" is not NAME N1 N2 VALUE
node_caps: MIM line "X3 a b sky130_fd_pr__cap_mim_m3_1 l=6.56" lacks w or l in um
node_caps: MIM line "X3 a b sky130_fd_pr__cap_mim_m3_1 l=6.56u w=6.56u" lacks w or l in um
node_caps: MIM X3 w: "six" is not a number}

tcltest::test node_caps-parse-4 {a netlist without node a fails} -body {
    set path [write_file [file join [scratch nc_parse] other.spice] [join {
        {.subckt tia_fb an b vss}
        {C0 an b 4.5f}
        {C1 a_1 vss 1f}
        {.ends tia_fb}
    } \n]\n]
    nc_cap $path a 2e-15 1.5e-16
} -returnCodes error -match glob -result {node_caps: *other.spice has no node "a"}


# A comment line is no device: its words name no node, even one that the
# netlist lacks, nor does a title or a dot line.
tcltest::test node_caps-parse-5 {a node named only in a comment is no node} -body {
    set path [write_file [file join [scratch nc_parse] comment.spice] [join {
        {* a b vss: the nodes of tia_fb}
        {.subckt tia_fb an b vss}
        {C0 an b 4.5f}
        {*C1 a vss 1f}
        {.ends tia_fb}
    } \n]\n]
    nc_cap $path a 2e-15 1.5e-16
} -returnCodes error -match glob -result {node_caps: *comment.spice has no node "a"}

#------------------------------------------------------------------------------
# budget table
#------------------------------------------------------------------------------

# A netlist with every budgeted net of both sides, each node given the
# wiring named in `values` (fF) and 1 fF otherwise.
proc nc_case {name values} {
    set nets {d1p d1n x1p x1n y1p y1n bp bn x2p x2n y2p y2n outp outn inp inn}
    set lines [list "* $name" ".subckt tia_amp inp inn outp outn vdd vss"]
    set k 0
    foreach net $nets {
        set ff 1.0
        if {[dict exists $values $net]} {set ff [dict get $values $net]}
        lappend lines "C[incr k] ${net}__1 vss ${ff}f"
    }
    lappend lines ".ends tia_amp"
    return [write_file [file join [scratch nc_table] $name.spice] "[join $lines \n]\n"]
}

proc nc_verdicts {path} {
    return [lmap row [nodecaps::table [nodecaps::read_netlist $path]] {
        lassign $row group node ff budget verdict
        if {$verdict eq "within"} {continue}
        list $node [format %.2f $ff] $verdict
    }]
}

tcltest::test node_caps-table-1 {a node at its budget is within and just past it is over, either side} -body {
    list [nc_verdicts [nc_case at {x1p 50 d1n 150 inp 100}]] \
         [nc_verdicts [nc_case past_p {x1p 50.01 d1n 150}]] \
         [nc_verdicts [nc_case past_n {x1n 50.01 d1p 150.01}]]
} -result {{} {{x1p 50.01 OVER}} {{d1p 150.01 OVER} {x1n 50.01 OVER}}}

tcltest::test node_caps-table-2 {the command exits 1 when a node is over and 0 when all are within} -body {
    set over [nc_case cli_over {outn 60}]
    set fine [nc_case cli_fine {}]
    set tool [file join $::divmag_root tools node_caps.tcl]
    set code_over [catch {exec tclsh $tool $over} out_over]
    set code_fine [catch {exec tclsh $tool $fine} out_fine]
    list $code_over [regexp -line {^out\s+outn\s+60.00\s+50\s+OVER$} $out_over] \
         [regexp -line {^15 of 16 nodes within budget$} $out_over] \
         $code_fine [regexp -line {^16 of 16 nodes within budget$} $out_fine]
} -result {1 1 1 0 1}

tcltest::test node_caps-table-3 {a netlist without a budgeted node fails} -body {
    set path [write_file [file join [scratch nc_table] short.spice] \
                  ".subckt tia_amp inp inn\nC1 inp vss 1f\n.ends tia_amp\n"]
    nc_verdicts $path
} -returnCodes error -match glob -result {node_caps: *short.spice has no node "d1p"}

tcltest::test node_caps-table-4 {the command with no readable netlist exits 2} -body {
    set code [catch {exec tclsh [file join $::divmag_root tools node_caps.tcl] \
                         [file join [scratch nc_table] absent.spice]} out opts]
    list [lindex [dict get $opts -errorcode] 2] [string match "*cannot be read*" $out]
} -result {2 1}

#------------------------------------------------------------------------------
# tia: prefixed nodes and the joined nodes' own wiring
#------------------------------------------------------------------------------

tcltest::test node_caps-prefix-1 {in a netlist of tia the inner nodes carry the prefix and the ports do not} -body {
    set lines [list ".subckt tia inp inn outp outn vdd vss"]
    set k 0
    foreach net {d1p d1n x1p x1n y1p y1n bp bn x2p x2n y2p y2n} {
        lappend lines "C[incr k] xamp_${net}__1 vss 1f"
    }
    foreach net {outp outn inp inn} {lappend lines "C[incr k] ${net} vss 2f"}
    lappend lines "C[incr k] xamp_bn vss 60f" ".ends tia"
    set path [write_file [file join [scratch nc_tia] prefix.spice] "[join $lines \n]\n"]
    set rows [nodecaps::table [nodecaps::read_netlist $path] xamp_]
    list [llength $rows] [lmap row $rows {
        lassign $row - node ff - verdict
        if {$verdict eq "within" && $ff < 1.5} {continue}
        list $node [format %.1f $ff] $verdict
    }]
} -result {16 {{bn 61.0 OVER} {outp 2.0 within} {outn 2.0 within} {inp 2.0 within} {inn 2.0 within}}}

# tia, tia_amp and tia_fb netlists where tia's own wiring on each joined
# node is given in `own` (fF): amp 30 fF on each node, fb 12 fF on a and
# 8 fF on b, and tia the sum plus its own.
proc nc_joined {name own} {
    set dir [scratch nc_tia]
    set amp [list ".subckt tia_amp inp inn outp outn vdd vss"]
    foreach net {inp inn outp outn} {lappend amp "C$net $net vss 30f"}
    lappend amp ".ends tia_amp"
    set fb [list ".subckt tia_fb a b vss" "C1 a vss 12f" "C2 b__3 vss 8f" ".ends tia_fb"]
    set tia [list ".subckt tia inp inn outp outn vdd vss"]
    foreach {net pin} {inp 8 inn 8 outn 12 outp 12} {
        set extra [expr {[dict exists $own $net] ? [dict get $own $net] : 1.0}]
        lappend tia "C$net ${net}__2 vss [expr {30 + $pin + $extra}]f"
    }
    lappend tia ".ends tia"
    lmap text [list $tia $amp $fb] part {tia amp fb} {
        write_file [file join $dir ${name}_$part.spice] "[join $text \n]\n"
    }
}

proc nc_joined_verdicts {paths} {
    return [lmap row [nodecaps::joined {*}[lmap path $paths {nodecaps::read_netlist $path}]] {
        lassign $row node ff limit verdict
        if {$verdict eq "within"} {continue}
        list $node [format %.2f $ff] $verdict
    }]
}

tcltest::test node_caps-joined-1 {own wiring just under 10 fF is within, at and past it over, on either half} -body {
    list [nc_joined_verdicts [nc_joined under {inp 9.99 outp 9.99}]] \
         [nc_joined_verdicts [nc_joined at_in {inn 10.0}]] \
         [nc_joined_verdicts [nc_joined past_out {outn 10.01 inp 2}]] \
         [nc_joined_verdicts [nc_joined past_both {outp 10.01 inn 12}]]
} -result {{} {{inn 10.00 OVER}} {{outn 10.01 OVER}} {{inn 12.00 OVER} {outp 10.01 OVER}}}

tcltest::test node_caps-joined-2 {the command exits 1 over, 0 within and 2 for a netlist missing a joined node} -body {
    set tool [file join $::divmag_root tools node_caps.tcl]
    set code_over [catch {exec tclsh $tool -joined {*}[nc_joined cli_over {outp 11}]} out_over]
    set code_fine [catch {exec tclsh $tool -joined {*}[nc_joined cli_fine {}]} out_fine]
    lassign [nc_joined cli_short {}] tia amp fb
    write_file $fb ".subckt tia_fb a c vss\nC1 a vss 12f\n.ends tia_fb\n"
    set code_short [catch {exec tclsh $tool -joined $tia $amp $fb} out_short opts]
    list $code_over [regexp -line {^outp\s+11.00\s+10\s+OVER$} $out_over] \
         $code_fine [regexp -line {^4 of 4 joined nodes within 10.0 fF$} $out_fine] \
         [lindex [dict get $opts -errorcode] 2] [string match {*has no node "b"*} $out_short]
} -result {1 1 0 1 2 1}
