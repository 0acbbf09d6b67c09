#------------------------------------------------------------------------------
# make_cases.tcl    Builds the guard-ring check cases in Magic
#------------------------------------------------------------------------------

# tools/magic.sh tests/cases/guard/make_cases.tcl OUT
# writes one GDS per case, guard_a again as .mag files in OUT/mag, and a
# garbled GDS and .mag. expected.txt names each case's layout.

proc case_fail {message} {
    puts stderr "make_cases: $message"
    exit 1
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

# divmag::unit_cell returns to [cellname list self], which names the
# selected cell while anything is selected, so every cell starts with the
# selection cleared.
proc case_load {name} {
    select clear
    load $name -silent
    select clear
}

proc case_bbox {} {
    select top cell
    set box [divmag::box_um]
    select clear
    return $box
}

proc case_res {name} {
    case_load $name
    set result [divmag::res_array {procedure res_array width 0p69 length 4 units 2 count 2 dummies 1}]
    return [divmag::union [dict get $result bbox] [case_bbox]]
}

# Two nfet units, each with the kit's own tap ring around it.
proc case_kit_units {name} {
    set defaults [sky130::sky130_fd_pr__nfet_01v8_defaults]
    set unit [dict merge $defaults {w 2 l 0.5 nf 1 guard 1}]
    case_load $name
    divmag::unit_cell case_kit_nfet sky130::sky130_fd_pr__nfet_01v8_draw $unit
    divmag::place case_kit_nfet 0 0
    divmag::place case_kit_nfet 3.5 0
    return [case_bbox]
}

proc case_ring {name inner params} {
    case_load $name
    set result [divmag::guard_ring [dict merge \
        [dict create procedure guard_ring tap p net vss inner $inner clearance 0.5 width 0.44] \
        $params]]
    return [dict get $result bbox]
}

# Top cell of one case from {cell x y id} placements.
proc case_top {name placements} {
    case_load $name
    foreach placement $placements {
        lassign $placement cell x y id
        if {$id eq ""} {
            select clear
            divmag::place $cell $x $y
        } else {
            divmag::place_named $cell $x $y $id
        }
    }
    return [case_bbox]
}

proc case_gds {name out} {
    load $name
    gds write [file join $out $name.gds]
}

# Writes a cell and every cell below it as .mag files into the folder.
proc case_mag {name folder} {
    set pwd [pwd]
    cd $folder
    set todo [list $name]
    set done {}
    while {[llength $todo] > 0} {
        set todo [lassign $todo cell]
        if {$cell in $done} {continue}
        lappend done $cell
        load $cell
        save $cell
        foreach child [cellname list children $cell] {
            lappend todo $child
        }
    }
    cd $pwd
}

proc case_copy {from to count tail} {
    set fh [open $from rb]
    set data [read $fh $count]
    close $fh
    set fh [open $to wb]
    puts -nonewline $fh $data$tail
    close $fh
}

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

if {[catch {
    set script [lsearch -glob $argv *make_cases.tcl]
    set out [lindex $argv [expr {$script + 1}]]
    if {$script < 0 || $out eq ""} {
        error "usage: tools/magic.sh tests/cases/guard/make_cases.tcl OUT"
    }
    set out [file normalize $out]
    file mkdir $out [file join $out mag]
    source [file join [file dirname [file normalize [info script]]] .. .. .. lib divmag.tcl]
    drc off

    # protected cells
    set res [case_res case_feedback]
    set kit [case_kit_units case_kit_pair]

    # rings around them
    case_ring case_ring_closed $res {}
    case_ring case_ring_gap    $res {gap_side right gap_width 0.36}
    # p+ tap of another cell filling that gap exactly
    set plan [divmag::guard_ring_plan [divmag::guard_ring_check [dict create \
        procedure guard_ring tap p net vss inner $res clearance 0.5 width 0.44 \
        gap_side right gap_width 0.36]]]
    case_load case_plug
    divmag::rect psubdiff {*}[dict get $plan gap]
    case_ring case_ring_kit    $kit {}
    case_ring case_ring_kitgap $kit {gap_side left gap_width 0.36}
    case_ring case_ring_n      $res {tap n clearance 0.6}
    set nring [case_ring case_ring_n_bare $res {tap n clearance 0.6}]
    # the n+ ring without its well
    case_load case_ring_n_bare
    divmag::setbox {*}[divmag::grow $nring 1.0]
    erase nwell

    # a: closed p+ ring around the res_array
    case_top guard_a {{case_feedback 0 0 feedback} {case_ring_closed 0 0 feedback_ring}}
    # a_n: closed n+ ring in its own well
    case_top guard_a_n {{case_feedback 0 0 feedback} {case_ring_n 0 0 feedback_ring}}
    # nest: guard_a placed twice one level down, once turned by 90 degrees
    case_top guard_nest {{guard_a 20 0 blk}}
    box values [divmag::um -20] 0 [divmag::um -20] 0
    getcell guard_a 90
    identify blk_r
    select clear
    # b: the ring opened by one contact pitch
    case_top guard_b {{case_feedback 0 0 feedback} {case_ring_gap 0 0 feedback_ring}}
    # b_plugged: the same gap filled by the tap of another instance
    case_top guard_b_plugged {{case_feedback 0 0 feedback} {case_ring_gap 0 0 feedback_ring}
                              {case_plug 0 0 plug}}
    # c: no ring
    case_top guard_c {{case_feedback 0 0 feedback}}
    # d: units with the kit's rings inside an opened ring, and inside a closed one
    case_top guard_d {{case_kit_pair 0 0 input_pair} {case_ring_kitgap 0 0 input_pair_ring}}
    case_top guard_d_closed {{case_kit_pair 0 0 input_pair} {case_ring_kit 0 0 input_pair_ring}}
    # e: the protected res_array placed under the default instance id
    case_top guard_e {{case_feedback 0 0 {}} {case_ring_closed 0 0 feedback_ring}}
    # f: a p+ ring in an n-well of the top cell, and an n+ ring with no well
    set box [case_top guard_f_p {{case_feedback 0 0 feedback} {case_ring_closed 0 0 feedback_ring}}]
    divmag::rect nwell {*}[divmag::grow $box 1.0]
    case_top guard_f_n {{case_feedback 0 0 feedback} {case_ring_n_bare 0 0 feedback_ring}}

    foreach name {guard_a guard_a_n guard_nest guard_b guard_b_plugged guard_c guard_d guard_d_closed guard_e
                  guard_f_p guard_f_n} {
        case_gds $name $out
    }
    case_mag guard_a [file join $out mag]

    # g: guard_a cut off inside its data, and a .mag with a broken rect line
    set size [file size [file join $out guard_a.gds]]
    case_copy [file join $out guard_a.gds] [file join $out guard_g.gds] \
        [expr {$size * 2 / 3}] "\x00\x06garbled"
    set fh [open [file join $out mag guard_a.mag] r]
    set text [read $fh]
    close $fh
    set fh [open [file join $out mag guard_g.mag] w]
    puts -nonewline $fh [string map {"<< end >>" "<< metal1 >>\nrect 0 0 x y\n<< end >>"} $text]
    close $fh
} message]} {
    case_fail "$message\n$::errorInfo"
}
quit -noprompt
