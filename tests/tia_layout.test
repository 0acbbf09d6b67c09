#------------------------------------------------------------------------------
# tia_layout.test    Extracted capacitance of tia_fb against hand sums
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools lookup.tcl]
source [file join $::divmag_root tools node_caps.tcl]
source [file join $::divmag_root design tia params.tcl]

#------------------------------------------------------------------------------
# extracted netlist
#------------------------------------------------------------------------------

proc tl_node_cap {path node ca cp} {
    return [nodecaps::node_cap [nodecaps::read_netlist $path] $node $ca $cp]
}

# A hand value passes within 10 percent of the extracted one.
proc tl_within {hand extracted} {
    if {!($extracted > 0)} {
        error "tl_within: extracted value $extracted is not above zero"
    }
    set ratio [expr {$hand / $extracted}]
    if {$ratio >= 0.9 && $ratio <= 1.1} {
        return "within 10%"
    }
    return [format "hand %.4g against extracted %.4g, ratio %.3f" $hand $extracted $ratio]
}

#------------------------------------------------------------------------------
# hand sum
#------------------------------------------------------------------------------

# Share of an edge's fringe that reaches a plate d um out from the edge, as
# Magic spreads the deck's fringe coefficients: 2/pi atan(0.02 Ca d), with
# Ca the area coefficient of the pair in aF/um2.
proc tl_reach {ca d} {
    return [expr {0.6366 * atan(0.02 * $ca * $d)}]
}

# One piece in aF. area: length x width x aF/um2; edge: length x aF/um;
# near: the fringe that reaches a plate or neighbour span um out; past: the
# fringe beyond a plate span um wide; side: sidewall at spacing span, with
# the deck's offset in extra.
proc tl_piece {kind length span coefficient extra} {
    switch -- $kind {
        area {return [expr {$length * $span * $coefficient}]}
        edge {return [expr {$length * $coefficient}]}
        near {return [expr {$length * $coefficient * [tl_reach $extra $span]}]}
        past {return [expr {$length * $coefficient * (1 - [tl_reach $extra $span])}]}
        side {return [expr {$length * $coefficient / ($span + $extra)}]}
    }
    error "tl_piece: unknown kind \"$kind\""
}

# Node a of tia_fb as layout.tcl draws it for Cf side 6.56 um and Rf length
# 8.78 um. Coefficients of the kit's Magic tech file, style ngspice, in aF.
set tl_pieces {
    # kind layer length span   lies over or faces            coeff  extra
    # Cf top plate, metal4 over the bottom plate
    area  m4  6.17   6.17   "m3 plate (b)"                84.03  -
    # plate left, top and bottom edges, bottom plate 0.395 um beyond
    near  m4  18.01  0.395  "m3 plate rim (b)"            70.52  84.03
    # plate right edge, up to b's contact strip 1.355 um away
    near  m4  6.17   1.355  "m3 plate (b)"                70.52  84.03
    # sides of the metal4 drop where it crosses the bottom plate
    near  m4  0.79   3.23   "m3 plate (b)"                70.52  84.03
    # plate to b's metal4 contact strip
    side  m4  6.17   1.355  "m4 strip (b)"                94.0   0.57
    # metal2 down-lead to b's metal2 down-lead
    side  m2  8.26   6.0    "m2 down-lead (b)"            50.0   0.3
    # plate edges past the bottom plate rim
    past  m4  18.01  0.395  "substrate"                   36.68  8.42
    # metal4 drop, 3.795 x 0.5 um, sides and end
    edge  m4  8.09   -      "substrate"                   36.68  -
    # metal3 pad of the via stack, 0.49 um square
    edge  m3  1.96   -      "substrate"                   40.99  -
    # down-lead, via stack to pad, less the ring crossing
    area  m2  7.94   0.5    "substrate"                   17.5   -
    # Rf's a1 track out to the down-lead
    area  m2  12.26  0.32   "substrate"                   17.5   -
    # down-lead across the guard ring's metal1
    area  m2  0.5    0.32   "ring m1 (vss)"               133.86 -
    # down-lead left edge and both ends
    edge  m2  8.62   -      "substrate"                   37.76  -
    # down-lead right edge, up to b's down-lead
    near  m2  7.94   6.0    "substrate"                   37.76  17.5
    # down-lead edges across the ring, which runs on past the 8 um halo
    near  m2  0.64   8.0    "ring m1 (vss)"               67.05  133.86
    # a1 track, both sides and the far end
    edge  m2  24.84  -      "substrate"                   37.76  -
    # Rf's head contact, 1.41 x 2.16 um
    area  li  1.41   2.16   "substrate"                   36.99  -
    # Magic keeps the head contact on the poly and the li plane and charges
    # the li edge and sidewall terms on each, so the head's edges count twice.
    # head ends
    edge  li  5.64   -      "substrate"                   40.70  -
    # head sides, up to the dummy heads 0.48 um away
    near  li  8.64   0.48   "substrate"                   40.70  36.99
    # head sides to the dummy heads
    side  li  8.64   0.48   "dummy heads (vss)"           25.5   0.14
    # head metal1 sides, up to the dummies' metal1 0.58 um away
    near  m1  4.21   0.58   "substrate"                   40.57  25.78
    # head metal1 ends, stub to the track and its via pad
    edge  m1  4.46   -      "substrate"                   40.57  -
    # head metal1 sides to the dummies' metal1
    side  m1  4.21   0.58   "dummy heads' m1 (vss)"       44.0   0.25
}

proc tl_hand_wiring {} {
    set side [dict get $tia::params capacitor cf side]
    set length [dict get $tia::params resistor rf length]
    if {$side != 6.56 || $length != 8.78} {
        error "tl_hand_wiring: the pieces are for Cf side 6.56 um and Rf length 8.78 um,\
               params.tcl has $side and $length um"
    }
    set total 0.0
    foreach line [split $::tl_pieces \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {continue}
        lassign $line kind layer length span over coefficient extra
        set total [expr {$total + [tl_piece $kind $length $span $coefficient $extra]}]
    }
    return [expr {$total * 1e-18}]
}

proc tl_mim_tt {} {
    return [lindex [dict get [gmid::load [file join [kit_tables] cap_mim_m3_1_tt.tbl]] rows] 0]
}

#------------------------------------------------------------------------------
# layout and extraction
#------------------------------------------------------------------------------

# Sign-off configuration for a scratch layout folder: tia.toml's head, its
# [library] and its tia_fb cell, with paths made absolute.
proc tl_config {out} {
    set root $::divmag_root
    set fh [open [file join $root signoff tia.toml] r]
    set text [read $fh]
    close $fh
    set blocks {}
    set block {}
    foreach line [split $text \n] {
        if {[string match {\[*} $line]} {
            lappend blocks $block
            set block {}
        }
        lappend block $line
    }
    lappend blocks $block

    set kept {}
    foreach block $blocks {
        set head [lindex $block 0]
        set cell [expr {$head eq {[[cell]]} && [lsearch -regexp $block {^name\s*=\s*"tia_fb"}] >= 0}]
        if {[string match {\[*} $head] && $head ne {[library]} && !$cell} {continue}
        foreach line $block {
            if {[regexp {^(\s*layout\s*=\s*)"[^"]+"} $line - lead]} {
                set line "$lead\"$out/{cell}.gds\""
            } elseif {[regexp {^(\s*(include|schematic)\s*=\s*")([^/"][^"]*")} $line - lead - rest]} {
                set line "$lead$root/$rest"
            }
            lappend kept $line
        }
    }
    return [write_file [file join $out tia_fb.toml] [join $kept \n]\n]
}

# Draws tia_fb into a scratch folder and extracts it there, once per run.
# Returns the extracted netlist.
proc tl_extract {} {
    if {[info exists ::tl_netlist]} {return $::tl_netlist}
    set out [scratch tl_build]
    run_magic [file join $::divmag_root design tia layout.tcl] \
        [list DIVMAG_OUT $out DIVMAG_CELLS tia_fb]
    set config [tl_config $out]
    set here [pwd]
    cd $out
    set failed [catch {exec signoff extract $config tia_fb 2>@1} output]
    cd $here
    if {$failed} {error "signoff extract failed: $output"}
    set ::tl_netlist [file join $out build extracted tia_fb.spice]
    return $::tl_netlist
}

#------------------------------------------------------------------------------
# parser and comparison
#------------------------------------------------------------------------------

tcltest::test tia_layout-compare-1 {9.5 percent off passes and 10.5 percent fails, above and below} -body {
    lmap hand {1.095 1.105 0.905 0.895} {tl_within $hand 1.0}
} -result {{within 10%} {hand 1.105 against extracted 1, ratio 1.105} {within 10%} {hand 0.895 against extracted 1, ratio 0.895}}

tcltest::test tia_layout-compare-2 {an extracted value of zero fails} -body {
    tl_within 1.0 0.0
} -returnCodes error -result {tl_within: extracted value 0.0 is not above zero}

#------------------------------------------------------------------------------
# drawn cell
#------------------------------------------------------------------------------

tcltest::test tia_layout-build-1 {node a of the extracted tia_fb against the hand sum} -body {
    lassign [tl_mim_tt] ca cp
    set cap [tl_node_cap [tl_extract] a $ca $cp]
    set side [dict get $tia::params capacitor cf side]
    set hand [expr {$ca * $side * $side + $cp * 4 * $side + [tl_hand_wiring]}]
    tl_within $hand [expr {[dict get $cap mim] + [dict get $cap wiring]}]
} -result {within 10%}

# The MIM is nine tenths of node a, so the wiring is held on its own too.
tcltest::test tia_layout-build-2 {the wiring of node a alone against its hand sum} -body {
    lassign [tl_mim_tt] ca cp
    set cap [tl_node_cap [tl_extract] a $ca $cp]
    tl_within [tl_hand_wiring] [dict get $cap wiring]
} -result {within 10%}

# A copy of design/tia with Rf in two units of 5 um and Cf of 8 um drawn
# with the same generator: the devices that Magic extracts follow the
# copy's params.tcl with no other edit.
tcltest::test tia_layout-sizes-1 {a size change in params.tcl reaches the layout} -body {
    set out [scratch tl_sizes]
    file delete -force [file join $out design] [file join $out lib]
    file mkdir [file join $out design]
    file copy [file join $::divmag_root design tia] [file join $out design tia]
    file link -symbolic [file join $out lib] [file join $::divmag_root lib]
    set params [file join $out design tia params.tcl]
    set f [open $params r]
    set text [read $f]
    close $f
    set text [string map {
        "rf        {width 1p41 units 1 length 8.780}" "rf        {width 1p41 units 2 length 5.000}"
        "cf        {side 6.560}" "cf        {side 8.000}"
    } $text]
    write_file $params $text
    run_magic [file join $out design tia layout.tcl] [list DIVMAG_OUT $out DIVMAG_CELLS tia_fb]
    set script [write_file [file join $out extract.tcl] [join {
        {cd $env(TL_OUT)}
        {gds read tia_fb.gds}
        {load tia_fb}
        {extract all}
        {ext2spice lvs}
        {ext2spice hierarchy off}
        {ext2spice}
        {quit -noprompt}
    } \n]]
    run_magic $script [list TL_OUT $out]
    set f [open [file join $out tia_fb.spice] r]
    set netlist [read $f]
    close $f
    set found {}
    foreach line [split $netlist \n] {
        if {[regexp {^X\S+ (\S+) (\S+) \S+ sky130_fd_pr__res_high_po_1p41 .*l=([0-9.]+)} $line -> p m l]} {
            lappend found [list res [expr {$p eq $m ? "dummy" : "unit"}] [format %.3f $l]]
        }
        if {[regexp {cap_mim_m3_1 .*l=([0-9.]+) w=([0-9.]+)} $line -> l w]} {
            lappend found [list cap [format %.3f $l] [format %.3f $w]]
        }
    }
    lsort $found
} -result {{cap 8.000 8.000} {res dummy 5.000} {res dummy 5.000} {res unit 5.000} {res unit 5.000}}

#------------------------------------------------------------------------------
# sizes the primitives can draw
#------------------------------------------------------------------------------

# Devices of a params.tcl whose finger W is off the primitives' 0.01 um
# grid, whose resistor length is off the 0.005 um grid, or whose MIM side
# is off the 0.01 um grid.
proc tl_off_grid {path} {
    set child [interp create]
    $child eval [list source $path]
    set params [$child eval {set tia::params}]
    interp delete $child
    set off {}
    dict for {name dev} [dict get $params device] {
        set steps [expr {[dict get $dev w] / [dict get $dev nf] / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {lappend off $name}
    }
    dict for {name res} [dict get $params resistor] {
        set steps [expr {[dict get $res length] / 0.005}]
        if {abs($steps - round($steps)) > 1e-6} {lappend off $name}
    }
    dict for {name cap} [dict get $params capacitor] {
        set steps [expr {[dict get $cap side] / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {lappend off $name}
    }
    return $off
}

# The cg_w_halved patch halves the CG finger count, so its sizes must be
# drawable too; a CG of 28.37 um in 8 fingers, as params.tcl first had it,
# is not.
tcltest::test tia_layout-grid-1 {every size of params.tcl and of the cg_w_halved patch lies on the primitives' grid} -body {
    set out [scratch tl_grid]
    file delete -force [file join $out design]
    file mkdir [file join $out design]
    file copy [file join $::divmag_root design tia] [file join $out design tia]
    exec patch -s -p1 -d $out -i [file join $::divmag_root tests faults cg_w_halved.patch]
    set bad [file join $out bad_params.tcl]
    set f [open [file join $::divmag_root design tia params.tcl] r]
    set text [read $f]
    close $f
    set lines [lmap line [split $text \n] {
        expr {[regexp {^\s+cg\s} $line] ? [string map {28.4 28.37} $line] : $line}
    }]
    set text [join $lines \n]
    write_file $bad $text
    list [tl_off_grid [file join $::divmag_root design tia params.tcl]] \
         [tl_off_grid [file join $out design tia params.tcl]] [tl_off_grid $bad]
} -result {{} {} cg}
