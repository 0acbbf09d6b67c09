#------------------------------------------------------------------------------
# layout.tcl    Layout of the amplifier cells from the primitives
#------------------------------------------------------------------------------

# Run in batch Magic (tools/magic.sh design/tia/layout.tcl). DIVMAG_OUT
# names the output folder (build/tia by default) and DIVMAG_CELLS the
# cells to draw (every drawn cell by default). Each cell is written as
# CELL.gds with its subcells, and CELL.info holds its box and area.

namespace eval layout {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable cells {tia_fb}

    # tia_fb spacing, um
    variable fb_gap       1.5   ;# Rf array to Cf array
    variable fb_drop      2.5   ;# Cf top-plate via below the plate's stub
    variable fb_wire      0.5   ;# signal wires on metal2 to metal4
    variable fb_clearance 0.6   ;# guard ring from the feedback network
    variable fb_ring      0.44  ;# ring band width
    variable fb_port      1.0   ;# port pads outside the ring
}
source [file join $layout::root lib divmag.tcl]
source [file join $layout::here circuit.tcl]

#------------------------------------------------------------------------------
# cells
#------------------------------------------------------------------------------

# Opens a new edit cell with the selection cleared, since unit_cell and
# place_named read `cellname list self`, which names the selection.
proc layout::open_cell {name} {
    select clear
    load $name -silent
    select clear
}

proc layout::cell_bbox {} {
    select top cell
    set box [divmag::box_um]
    select clear
    return $box
}

# Draws one primitive into a cell of its own and returns its result, with
# the edit cell put back.
proc layout::primitive {cell procedure params} {
    select clear
    set top [cellname list self]
    open_cell $cell
    set result [divmag::$procedure [dict merge [dict create procedure $procedure] $params]]
    open_cell $top
    return $result
}

#------------------------------------------------------------------------------
# tia_fb: one Rf parallel Cf branch inside its guard ring
#------------------------------------------------------------------------------

# Rf through res_array with a dummy each side, its units in series in one
# column run; Cf as one cap_mim_m3_1 square through cap_array.
proc layout::fb_parts {} {
    set res [dict get $tia::params resistor rf]
    set side [dict get $tia::params capacitor cf side]
    set rf [primitive tia_fb_rf res_array [dict create \
        width [dict get $res width] length [dict get $res length] \
        units [dict get $res units] count 1 dummies 1]]
    set cf [primitive tia_fb_cf cap_array [dict create \
        unit_w $side unit_l $side units 1 count 1 dummies 0]]
    return [list $rf $cf]
}

# The feedback network: Rf on the left, Cf to its right with their tops
# level, Rf's a1 track and Cf's top plate joined as node a, Rf's b1 track
# and Cf's bottom plate as node b. Both nodes leave downwards on metal2 at
# the x returned, below the network's box.
proc layout::fb_network {rf cf} {
    variable fb_gap
    variable fb_drop
    variable fb_wire
    open_cell tia_fb_network
    lassign [dict get $rf bbox] rx0 ry0 rx1 ry1
    lassign [dict get $cf bbox] cx0 cy0 cx1 cy1
    divmag::place tia_fb_rf 0 0
    set dx [expr {$rx1 + $fb_gap - $cx0}]
    set dy [expr {$ry1 - $cy1}]
    divmag::place tia_fb_cf $dx $dy
    set half [expr {$fb_wire / 2.0}]

    # node a: Cf top plate down on metal4, to metal2, down past Rf's a1 track
    lassign [divmag::port_of $cf t1 $dx $dy] layer t1
    lassign [divmag::box_centre $t1] xa ya
    set yv [expr {$ya - $fb_drop}]
    divmag::path metal4 [list $xa $ya $xa $yv] $fb_wire
    divmag::via_at m2 m4 $xa $yv
    lassign [divmag::port_of $rf a1] layer a1
    lassign [divmag::box_centre $a1] xr yr
    set ybottom [expr {$ry0 - 1.0}]
    divmag::path metal2 [list $xa $yv $xa $ybottom] $fb_wire
    divmag::path metal2 [list [lindex $a1 2] $yr $xa $yr] [expr {[lindex $a1 3] - [lindex $a1 1]}]

    # node b: Rf's b1 track over the top to the right of Cf, Cf's bottom plate to it
    lassign [divmag::port_of $rf b1] layer b1
    set track_w [expr {[lindex $b1 3] - [lindex $b1 1]}]
    lassign [divmag::box_centre $b1] xr yb
    set xb [expr {$dx + $cx1 + $fb_gap}]
    divmag::path metal2 [list [lindex $b1 2] $yb $xb $yb $xb $ybottom] $track_w
    lassign [divmag::port_of $cf b1 $dx $dy] layer cb
    lassign [divmag::box_centre $cb] xc yc
    divmag::via_at m2 m3 $xc $yc
    divmag::path metal2 [list $xc $yc $xb $yc] $fb_wire

    set bbox [cell_bbox]
    return [dict create bbox $bbox a [list $xa $ybottom] b [list $xb $ybottom] \
                body [lindex [divmag::port_of $rf body] 1]]
}

proc layout::tia_fb {} {
    variable fb_clearance
    variable fb_ring
    variable fb_wire
    variable fb_port
    lassign [fb_parts] rf cf
    set net [fb_network $rf $cf]

    # ring around the network
    set ring [primitive tia_fb_ring guard_ring [dict create \
        tap p net vss inner [dict get $net bbox] clearance $fb_clearance \
        width $fb_ring metal m1]]

    open_cell tia_fb
    divmag::place_named tia_fb_network 0 0 feedback
    divmag::place_named tia_fb_ring 0 0 feedback_ring
    lassign [dict get $ring bbox] gx0 gy0 gx1 gy1
    set inner_left [expr {[lindex [dict get $net bbox] 0] - $fb_clearance}]

    # Rf's body tap to the ring on metal1
    lassign [dict get $net body] bx0 by0 bx1 by1
    divmag::rect metal1 [expr {$inner_left - $fb_ring / 2.0}] $by0 $bx1 $by1

    # a and b across the ring to pads below it
    set ypad [expr {$gy0 - $fb_port}]
    set ports [dict create]
    foreach name {a b} {
        lassign [dict get $net $name] x y
        divmag::path metal2 [list $x $y $x $ypad] $fb_wire
        set half [expr {$fb_wire / 2.0}]
        dict set ports $name [list metal2 [expr {$x - $half}] [expr {$ypad - $half}] \
                                  [expr {$x + $half}] [expr {$ypad + $half}]]
    }
    lassign [divmag::port_of $ring vss] layer vss_box
    dict set ports vss [list $layer {*}$vss_box]
    divmag::add_ports $ports [dict get $tia::ports tia_fb]
    return [cell_bbox]
}

#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------

proc layout::write_cell {cell out} {
    load $cell
    gds write [file join $out $cell.gds]
    set bbox [cell_bbox]
    lassign $bbox x0 y0 x1 y1
    set fh [open [file join $out $cell.info] w]
    puts $fh "cell     $cell"
    puts $fh "bbox     {[divmag::fmt $bbox]}"
    puts $fh "area_um2 [format %.3f [expr {($x1 - $x0) * ($y1 - $y0)}]]"
    close $fh
}

proc layout::main {} {
    variable cells
    variable root
    set out [file join $root build tia]
    if {[info exists ::env(DIVMAG_OUT)]} {set out $::env(DIVMAG_OUT)}
    set wanted $cells
    if {[info exists ::env(DIVMAG_CELLS)] && $::env(DIVMAG_CELLS) ne ""} {
        set wanted $::env(DIVMAG_CELLS)
    }
    foreach cell $wanted {
        if {$cell ni $cells} {error "layout: no layout procedure for cell \"$cell\""}
    }
    file mkdir $out
    foreach cell $wanted {
        layout::$cell
        write_cell $cell $out
    }
}

if {[catch {layout::main} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
