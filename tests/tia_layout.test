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

proc tl_hand_wiring {side} {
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
# [library] and the cell's own block, with paths made absolute.
proc tl_config {out cell {schematic ""}} {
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
        set own [expr {$head eq {[[cell]]} && [lsearch -regexp $block "^name\\s*=\\s*\"$cell\""] >= 0}]
        if {[string match {\[*} $head] && $head ne {[library]} && !$own} {continue}
        foreach line $block {
            if {[regexp {^(\s*layout\s*=\s*)"[^"]+"} $line - lead]} {
                set line "$lead\"$out/{cell}.gds\""
            } elseif {$schematic ne "" && [regexp {^(\s*schematic\s*=\s*")[^"]+"} $line - lead]} {
                set line "$lead$schematic\""
            } elseif {[regexp {^(\s*(include|schematic)\s*=\s*")([^/"][^"]*")} $line - lead - rest]} {
                set line "$lead$root/$rest"
            }
            lappend kept $line
        }
    }
    return [write_file [file join $out $cell.toml] [join $kept \n]\n]
}

# A copy of design/tia in a scratch folder with params.tcl edited by a
# string map, each key of which must be found; returns the folder.
proc tl_design_copy {name map {patch ""}} {
    set out [scratch $name]
    file delete -force [file join $out design] [file join $out lib]
    file mkdir [file join $out design]
    file copy [file join $::divmag_root design tia] [file join $out design tia]
    file link -symbolic [file join $out lib] [file join $::divmag_root lib]
    set params [file join $out design tia params.tcl]
    set f [open $params r]
    set text [read $f]
    close $f
    foreach {from to} $map {
        if {[string first $from $text] < 0} {error "tl_design_copy: params.tcl has no \"$from\""}
    }
    write_file $params [string map $map $text]
    if {$patch ne ""} {
        exec patch -s -p1 -d $out -i [file join $::divmag_root tests faults $patch]
    }
    return $out
}

# Draws one cell into a scratch folder and extracts it there, once per run
# and cell. With a map, the cell is drawn from a copy of design/tia whose
# params.tcl the map edits. Returns the extracted netlist.
proc tl_extract {{cell tia_fb} {map {}} {patch ""}} {
    set key [list $cell $map $patch]
    if {[info exists ::tl_netlist($key)]} {return $::tl_netlist($key)}
    set name tl_build_$cell[expr {[llength $map] || $patch ne "" ? "_copy[file rootname $patch]" : ""}]
    set layout [file join $::divmag_root design tia layout.tcl]
    if {[llength $map] || $patch ne ""} {
        set layout [file join [tl_design_copy ${name}_src $map $patch] design tia layout.tcl]
    }
    set out [scratch $name]
    run_magic $layout [list DIVMAG_OUT $out DIVMAG_CELLS $cell]
    # a copy is matched against its own device list
    set schematic ""
    if {[llength $map] || $patch ne ""} {
        set child [interp create]
        set text [$child eval [list source [file join [file dirname $layout] circuit.tcl]]\;tia::spice_top]
        interp delete $child
        foreach c {tia tia_amp tia_fb} {write_file [file join $out schematic $c.spice] $text}
        set schematic "[file join $out schematic]/{cell}.spice"
    }
    set config [tl_config $out $cell $schematic]
    set here [pwd]
    cd $out
    set failed [catch {exec signoff extract $config $cell 2>@1} output]
    cd $here
    if {$failed} {error "signoff extract failed: $output"}
    set ::tl_netlist($key) [file join $out build extracted $cell.spice]
    return $::tl_netlist($key)
}

# The piece-by-piece sum of node a was taken from a tia_fb with a Cf of
# 6.56 um, so it is checked on a copy drawn at that size by the same
# generator; params.tcl now gives Cf its trimmed size.
proc tl_cf_656 {} {
    set side [format %.3f [dict get $tia::params capacitor cf side]]
    return [list "cf        {side $side}" "cf        {side 6.560}"]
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
    set cap [tl_node_cap [tl_extract tia_fb [tl_cf_656]] a $ca $cp]
    set side 6.56
    set hand [expr {$ca * $side * $side + $cp * 4 * $side + [tl_hand_wiring 6.56]}]
    tl_within $hand [expr {[dict get $cap mim] + [dict get $cap wiring]}]
} -result {within 10%}

# The MIM is nine tenths of node a, so the wiring is held on its own too.
tcltest::test tia_layout-build-2 {the wiring of node a alone against its hand sum} -body {
    lassign [tl_mim_tt] ca cp
    set cap [tl_node_cap [tl_extract tia_fb [tl_cf_656]] a $ca $cp]
    tl_within [tl_hand_wiring 6.56] [dict get $cap wiring]
} -result {within 10%}

# A copy of design/tia with Rf in two units of 5 um and Cf of 8 um drawn
# with the same generator: the devices that Magic extracts follow the
# copy's params.tcl with no other edit.
tcltest::test tia_layout-sizes-1 {a size change in params.tcl reaches the layout} -body {
    set side [format %.3f [dict get $tia::params capacitor cf side]]
    set out [tl_design_copy tl_sizes [list \
        "rf        {width 1p41 units 1 length 8.780}" "rf        {width 1p41 units 2 length 5.000}" \
        "cf        {side $side}" "cf        {side 8.000}"]]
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
# The fault's patch must make a drawn amplifier that still matches its
# schematic, or the bandwidth row would judge a broken layout: with four
# CG fingers the gate tracks once ended short of the vgcg spine, the gates
# floated and the bandwidth fell to 70 MHz. signoff extract runs the match
# and fails on a mismatch; the CG devices of the copy are counted.
tcltest::test tia_layout-fault-1 {the cg_w_halved copy draws a tia_amp that matches its schematic} -body {
    set netlist [tl_extract tia_amp {} cg_w_halved.patch]
    set f [open $netlist r]
    set text [read $f]
    close $f
    set widths {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8 .* w=([0-9.]+) l=0\.15} $line -> a g b w]
                && [string match vgcg* $g] && ([string match inp* $a] || [string match inp* $b])} {
            lappend widths $w
        }
    }
    list [llength $widths] [lsort -unique $widths]
} -result {4 3.55}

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

#------------------------------------------------------------------------------
# tia_amp node inp
#------------------------------------------------------------------------------

# The spines and wire sizes of layout.tcl, read from its namespace block in
# a child interpreter, since the rest of the file needs Magic.
proc tl_amp_layout {} {
    set fh [open [file join $::divmag_root design tia layout.tcl] r]
    set text [read $fh]
    close $fh
    set start [string first "namespace eval layout \{" $text]
    set end [string first \n $text $start]
    while {![info complete [string range $text $start $end]]} {
        set end [string first \n $text [expr {$end + 1}]]
        if {$end < 0} {error "tl_amp_layout: layout.tcl has no complete namespace block"}
    }
    set child [interp create]
    $child eval [string map {{[info script]} {layout.tcl}} [string range $text $start $end]]
    set layout [dict create]
    foreach name {amp_spines amp_wire amp_pitch} {
        dict set layout $name [$child eval [list set layout::$name]]
    }
    interp delete $child
    return $layout
}

# The pieces hold only for the CG pair, Rs and the inp route as drawn, so
# a change to the sizes or spines they rest on fails here.
proc tl_amp_check {params layout} {
    set expected {
        {device cg w}             28.4
        {device cg l}             0.15
        {device cg nf}            8
        {resistor sink width}     1p41
        {resistor sink units}     1
        {resistor sink length}    3.135
    }
    set changed {}
    foreach {path value} $expected {
        set now [dict get $params {*}$path]
        if {$now != $value} {lappend changed "$path $now, not $value"}
    }
    set spines [dict get $layout amp_spines]
    foreach {key value} {inp 3.0 d1 1.5 port_in 43.0 d1cap 38.5} {
        if {[dict get $spines $key] != $value} {
            lappend changed "spine $key [dict get $spines $key], not $value"
        }
    }
    foreach {key value} {amp_wire 0.5 amp_pitch 0.9} {
        if {[dict get $layout $key] != $value} {
            lappend changed "$key [dict get $layout $key], not $value"
        }
    }
    if {[llength $changed] > 0} {
        error "tl_amp_check: the inp pieces no longer fit the layout: [join $changed {; }]"
    }
}

# A fringe share between d0 and d1 um out from an edge, for a plate that
# starts past a gap; other kinds as tl_piece.
proc tl_amp_piece {kind length span coefficient extra} {
    if {$kind eq "band"} {
        lassign $span d0 d1
        return [expr {$length * $coefficient * ([tl_reach $extra $d1] - [tl_reach $extra $d0])}]
    }
    return [tl_piece $kind $length $span $coefficient $extra]
}

# Node inp of tia_amp on side A: eight CG source strips of 3.59 um in two
# rows, their source tracks, the metal3 spine at x -3 and the metal2 run
# out to the port spine at x -43, and Rs's b1 head and track.
# Coefficients of the kit's Magic tech file, style ngspice, in aF.
set tl_amp_pieces {
    # kind layer length span         lies over or faces           coeff   extra
    # source li to the drain li across the gate
    side  li   28.72  0.27           "drain li (d1p, d1n)"        25.5    0.14
    # source li to the next finger's li across the diffusion break
    side  li   28.72  0.40           "next finger's li"           25.5    0.14
    # fringe of the gate-side li edges, up to the drain li
    near  li   28.72  0.27           "substrate"                  40.70   36.99
    # fringe of the outer li edges, up to the next finger
    near  li   28.72  0.40           "substrate"                  40.70   36.99
    # gate-side li edges onto the gate poly 0.06 to 0.21 um out
    band  li   28.72  {0.06 0.21}    "gate poly (vgcg)"           51.85   94.16
    # gate poly edges up onto the source li
    band  po   28.72  {0.06 0.23}    "gate poly (vgcg)"           25.14   94.16
    # gate-side li edges up onto the drain metal1
    band  li   28.72  {0.24 0.47}    "drain m1"                   34.70   114.20
    # outer li edges up onto the next finger's metal1
    band  li   28.72  {0.37 0.60}    "next finger's m1"           34.70   114.20
    # li strip ends and Rs head ends, 2 to 3 um clear
    side  li   3.9    2.5            "gate pads, Rs dummies"      25.5    0.14
    # fringe of the li ends and the free head edge
    edge  li   5.46   -              "substrate"                  40.70   -
    # Rs head li sides to the dummy heads
    side  li   4.3    0.48           "dummy heads (vss)"          25.5    0.14
    # fringe of the head sides, up to the dummy heads
    near  li   4.3    0.48           "substrate"                  40.70   36.99
    # source metal1 to the drain metal1, 4.46 um a strip
    side  m1   35.7   0.21           "drain m1"                   44.0    0.25
    # source metal1 to the next finger's metal1
    side  m1   35.7   0.34           "next finger's m1"           44.0    0.25
    # fringe of the gate-side metal1 edges, up to the drain metal1
    near  m1   35.7   0.21           "substrate"                  40.57   25.78
    # fringe of the outer metal1 edges, up to the next finger
    near  m1   35.7   0.34           "substrate"                  40.57   25.78
    # gate-side metal1 edges down onto the drain li
    band  m1   35.7   {0.24 0.41}    "drain li"                   59.50   114.20
    # outer metal1 edges down onto the next finger's li
    band  m1   35.7   {0.37 0.54}    "next finger's li"           59.50   114.20
    # metal1 edges onto the gate poly, 3.68 um a strip
    band  m1   29.4   {0.03 0.18}    "gate poly (vgcg)"           46.72   44.81
    # gate poly edges up onto the source metal1
    band  po   29.4   {0.03 0.26}    "gate poly (vgcg)"           16.69   44.81
    # via pads of the strips to the strips beside them, 0.16 um
    side  m1   1.6    0.16           "drain m1"                   44.0    0.25
    # via pads, 0.17 um
    side  m1   1.28   0.17           "drain m1"                   44.0    0.25
    # via pads, 0.29 um
    side  m1   1.28   0.29           "next finger's m1"           44.0    0.25
    # via pads, 0.30 um
    side  m1   1.28   0.30           "next finger's m1"           44.0    0.25
    # via pads, 0.46 um
    side  m1   1.28   0.46           "next finger's m1"           44.0    0.25
    # fringe of the via pads, up to the strips beside them
    near  m1   6.72   0.27           "substrate"                  40.57   25.78
    # strip ends to the gate risers
    side  m1   2.68   2.02           "gate risers (vgcg)"         44.0    0.25
    # links between the two source tracks to the strips beside them
    side  m1   8.76   0.28           "drain m1"                   44.0    0.25
    # fringe of those link sides
    near  m1   8.76   0.28           "substrate"                  40.57   25.78
    # left link's inner side
    side  m1   3.44   0.40           "drain m1"                   44.0    0.25
    # fringe of that side
    near  m1   3.44   0.40           "substrate"                  40.57   25.78
    # link ends
    side  m1   1.56   0.94           "tracks' m1"                 44.0    0.25
    # Rs head metal1 sides to the dummies' metal1
    side  m1   4.2    0.58           "dummy heads' m1 (vss)"      44.0    0.25
    # fringe of the head sides
    near  m1   4.2    0.58           "substrate"                  40.57   25.78
    # Rs head ends and stub, 1.6 to 3 um clear
    side  m1   3.48   2.4            "dummy heads' m1 (vss)"      44.0    0.25
    # fringe of the strip ends, link ends and head ends
    near  m1   7.72   2.0            "substrate"                  40.57   25.78
    # free metal1 edges
    edge  m1   2.86   -              "substrate"                  40.57   -
    # links, 2 x 2.86 um at 0.32 um
    area  m1   5.72   0.32           "substrate"                  25.78   -
    # strip tops and via pads clear of the li
    area  m1   3.07   1.0            "substrate"                  25.78   -
    # source tracks over the 38 strips and pads they cross, 13.16 um wide in all
    area  m2   13.16  0.5            "m1 crossings"               133.86  -
    # track edges down onto the strips they cross
    near  m2   26.32  0.28           "m1 crossings"               67.05   133.86
    # edges of the crossed strips up onto the tracks
    near  m1   38.0   0.28           "m1 crossings"               48.19   133.86
    # source tracks clear of the strips
    area  m2   20.48  0.5            "substrate"                  17.5    -
    # run to the port spine, 40.5 x 0.5 um
    area  m2   40.5   0.5            "substrate"                  17.5    -
    # Rs b1 track, 9.42 x 0.32 um
    area  m2   9.42   0.32           "substrate"                  17.5    -
    # three track sides to the drain and source tracks 0.28 um away
    side  m2   50.46  0.28           "CG tracks"                  50.0    0.3
    # Rs b1 track to the Rs track beside it
    side  m2   8.74   0.28           "Rs track"                   50.0    0.3
    # fringe of those sides
    near  m2   59.2   0.28           "substrate"                  37.76   17.5
    # run to the port spine beside the d1p run
    side  m2   36.0   0.40           "d1p run"                    50.0    0.3
    # fringe of that side
    near  m2   36.0   0.40           "substrate"                  37.76   17.5
    # free sides and ends: the run's top side, the lower track's bottom, Rs b1
    edge  m2   76.46  -              "substrate"                  37.76   -
    # spine over the ten metal2 tracks it crosses, 4.1 um wide in all
    area  m3   4.1    0.5            "m2 crossings"               86.19   -
    # spine edges onto those tracks
    near  m3   8.2    1.0            "m2 crossings"               69.85   86.19
    # edges of those tracks up onto the spine
    near  m2   10.0   0.28           "m2 crossings"               44.43   86.19
    # spine over the metal1 below it
    area  m3   1.527  1.0            "m1"                         34.54   -
    # spine and port riser clear of the layers below
    area  m3   37.08  0.5            "substrate"                  12.37   -
    # spine to the d1p spine 1 um away
    side  m3   23.8   1.0            "d1p spine"                  74.0    0.4
    # fringe of that side
    near  m3   23.8   1.0            "substrate"                  40.99   12.37
    # free sides: spine left side, riser both sides, ends
    edge  m3   76.83  -              "substrate"                  40.99   -
}

proc tl_amp_hand {} {
    tl_amp_check $tia::params [tl_amp_layout]
    set total 0.0
    foreach line [split $::tl_amp_pieces \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {continue}
        lassign $line kind layer length span over coefficient extra
        set total [expr {$total + [tl_amp_piece $kind $length $span $coefficient $extra]}]
    }
    return [expr {$total * 1e-18}]
}

# The node holds no MIM device, so its wiring is the whole of it.
tcltest::test tia_layout-amp-1 {node inp of the extracted tia_amp against its hand sum} -body {
    tl_within [tl_amp_hand] [dict get [tl_node_cap [tl_extract tia_amp] inp 0.0 0.0] wiring]
} -result {within 10%}

tcltest::test tia_layout-amp-2 {a moved inp spine fails the geometry check of the pieces} -body {
    set layout [tl_amp_layout]
    dict set layout amp_spines inp 3.5
    tl_amp_check $tia::params $layout
} -returnCodes error -result {tl_amp_check: the inp pieces no longer fit the layout: spine inp 3.5, not 3.0}
