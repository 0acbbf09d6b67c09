#------------------------------------------------------------------------------
# draw.tcl    Magic drawing helpers in microns
#------------------------------------------------------------------------------

namespace eval divmag {
    variable rules [dict create]
    variable scale 0
}

#------------------------------------------------------------------------------
# Design rules
#------------------------------------------------------------------------------

# The kit's generator ruleset gives the front-end values. The metal and via
# values below are the minimum widths and enclosures of the kit's Magic DRC
# section, where a contact tile already includes the via's metal enclosure.
proc divmag::load_rules {} {
    variable rules
    set rules [dict create]
    if {[info exists ::sky130::ruleset]} {
        set rules [dict merge $rules $::sky130::ruleset]
    }
    dict set rules contact_size   0.17  ;# licon.1, mcon.1
    dict set rules tap_surround   0.12  ;# licon.7 tap enclosure, one direction
    dict set rules li_surround    0.08  ;# li.5
    dict set rules li_width       0.17  ;# li.1
    dict set rules li_spacing     0.17  ;# li.3
    dict set rules m1_surround    0.06  ;# met1 over mcon, one direction (ct.4)
    dict set rules m1_width       0.14  ;# met1.1
    dict set rules m1_spacing     0.14  ;# met1.2
    dict set rules m1_wide_space  0.28  ;# met1.3b
    dict set rules v1_tile        0.26  ;# via.1a + 2 via.4a
    dict set rules v1_surround    0.03  ;# via.5a - via.4a
    dict set rules m2_width       0.14  ;# met2.1
    dict set rules m2_spacing     0.14  ;# met2.2
    dict set rules m2_wide_space  0.28  ;# met2.3b
    dict set rules v2_tile        0.28  ;# via2.1a + 2 via2.4
    dict set rules v2_surround    0.045 ;# via2.4a - via2.4
    dict set rules m3_width       0.30  ;# met3.1
    dict set rules m3_spacing     0.30  ;# met3.2
    dict set rules m3_wide_space  0.40  ;# met3.3d
    dict set rules v3_tile        0.32  ;# via3.1 + 2 via3.4
    dict set rules v3_surround    0.03  ;# via3.5 - via3.4
    dict set rules m4_width       0.30  ;# met4.1
    dict set rules m4_spacing     0.30  ;# met4.2
    dict set rules m4_wide_space  0.40  ;# met4.5b
    dict set rules m1_area        0.083 ;# met1.6
    dict set rules m2_area        0.0676 ;# met2.6
    dict set rules m3_area        0.24  ;# met3.6
    dict set rules m4_area        0.24  ;# met4.4a
    dict set rules mim_width      1.00  ;# capm.1
    dict set rules mim_spacing    0.84  ;# capm.2a
    dict set rules mim_m3_space   1.34  ;# capm.11 unrelated metal3
    dict set rules mim_m3_surround 0.14 ;# capm.3
    dict set rules polyres_diff   0.48  ;# poly.9
    return $rules
}

proc divmag::rule {name} {
    variable rules
    if {[dict size $rules] == 0} {
        divmag::load_rules
    }
    if {![dict exists $rules $name]} {
        error "no design rule named $name"
    }
    return [dict get $rules $name]
}

#------------------------------------------------------------------------------
# Units and grid
#------------------------------------------------------------------------------

# Internal units per micron, read from Magic once.
proc divmag::units_per_um {} {
    variable scale
    if {$scale == 0} {
        pushbox
        box values 0 0 1um 1um
        set scale [lindex [box values] 2]
        popbox
    }
    return $scale
}

proc divmag::ongrid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc divmag::um {value} {
    return [format %.3fum [divmag::ongrid $value]]
}

# Sets the Magic box to a rectangle given in um.
proc divmag::setbox {llx lly urx ury} {
    if {$urx <= $llx || $ury <= $lly} {
        error "empty box $llx $lly $urx $ury"
    }
    box values [divmag::um $llx] [divmag::um $lly] [divmag::um $urx] [divmag::um $ury]
}

# Reads the Magic box back in um.
proc divmag::box_um {} {
    set s [divmag::units_per_um]
    set out {}
    foreach v [box values] {
        lappend out [divmag::ongrid [expr {double($v) / $s}]]
    }
    return $out
}

proc divmag::rect {layer llx lly urx ury} {
    divmag::setbox $llx $lly $urx $ury
    paint $layer
}

# Paints a rectangle and grows the caller's `extent` box to cover it.
proc divmag::rect_extent {layer box} {
    upvar 1 extent extent
    divmag::rect $layer {*}$box
    set extent [divmag::union $extent $box]
}

proc divmag::grow {box by} {
    lassign $box llx lly urx ury
    return [list [expr {$llx - $by}] [expr {$lly - $by}] \
                 [expr {$urx + $by}] [expr {$ury + $by}]]
}

proc divmag::union {a b} {
    if {[llength $a] == 0} {return $b}
    if {[llength $b] == 0} {return $a}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

#------------------------------------------------------------------------------
# Unit cells
#------------------------------------------------------------------------------

# The kit's generators always draw at the origin of the edit cell, so each
# unit is drawn once into a cell of its own and placed as instances.
proc divmag::unit_cell {name generator params} {
    if {[cellname list exists $name] eq "0"} {
        # `cellname list self` names the selected cell while a selection
        # exists, so the selection is cleared first
        select clear
        set top [cellname list self]
        load $name -silent
        box values 0 0 0 0
        $generator $params
        load $top
    }
    return $name
}

# Places a unit cell with its origin at x y (um).
proc divmag::place {name x y} {
    box values [divmag::um $x] [divmag::um $y] [divmag::um $x] [divmag::um $y]
    getcell $name child 0 0
}

#------------------------------------------------------------------------------
# Contacts and vias
#------------------------------------------------------------------------------

# Indexes of the lower and upper metal of a via stack, m1 to m4.
proc divmag::via_span {from to} {
    set lower [lsearch {m1 m2 m3 m4} $from]
    set upper [lsearch {m1 m2 m3 m4} $to]
    if {$lower < 0 || $upper < 0 || $upper <= $lower} {
        error "no via stack from $from to $to"
    }
    return [list $lower $upper]
}

# Each step paints the contact tile over the box and the metal above it grown
# by the step's enclosure in every direction, which meets the one-direction
# rule on all sides.
proc divmag::via_stack {from to llx lly urx ury} {
    set box [list $llx $lly $urx $ury]
    lassign [divmag::via_span $from $to] lower upper
    for {set k $lower} {$k < $upper} {incr k} {
        set tile [divmag::rule v[expr {$k + 1}]_tile]
        set surround [divmag::rule v[expr {$k + 1}]_surround]
        lassign $box x0 y0 x1 y1
        if {$x1 - $x0 < $tile - 1e-9 || $y1 - $y0 < $tile - 1e-9} {
            error "via box [divmag::fmt $box] is smaller than the $tile um tile"
        }
        set metal [divmag::grow $box $surround]
        divmag::rect [lindex {metal1 metal2 metal3 metal4} $k] {*}$metal
        divmag::rect [lindex {metal1 metal2 metal3 metal4} [expr {$k + 1}]] {*}$metal
        divmag::rect [lindex {via1 via2 via3} $k] {*}$box
    }
}

# A substrate or well tap row with licon, li, mcon and metal1, centred on a
# line. The row box is the diffusion; the metal1 box is returned.
proc divmag::tap_row {kind llx lly urx ury} {
    switch -- $kind {
        p {set diff psubdiff; set cont psubdiffcont}
        n {set diff nsubdiff; set cont nsubdiffcont}
        default {error "tap kind must be p or n, got $kind"}
    }
    set enc [divmag::rule tap_surround]
    set cont_box [list [expr {$llx + $enc}] [expr {$lly + $enc}] \
                       [expr {$urx - $enc}] [expr {$ury - $enc}]]
    lassign $cont_box cx0 cy0 cx1 cy1
    set size [divmag::rule contact_size]
    if {$cx1 - $cx0 < $size - 1e-9 || $cy1 - $cy0 < $size - 1e-9} {
        error "tap row [divmag::fmt [list $llx $lly $urx $ury]] is too small for a contact"
    }
    divmag::rect $diff $llx $lly $urx $ury
    divmag::rect locali {*}[divmag::grow $cont_box [divmag::rule li_surround]]
    divmag::rect $cont {*}$cont_box
    set m1_box [divmag::grow $cont_box [divmag::rule m1_surround]]
    divmag::rect metal1 {*}$m1_box
    divmag::rect mcon {*}$cont_box
    return $m1_box
}

#------------------------------------------------------------------------------
# Labels and ports
#------------------------------------------------------------------------------

# Labels a port on a metal shape of the edit cell and makes it a port, in
# the order given by index.
proc divmag::add_port {name layer llx lly urx ury index} {
    divmag::setbox $llx $lly $urx $ury
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    return [list $name $layer [list $llx $lly $urx $ury]]
}

# Labels every port of a dict name -> {layer llx lly urx ury}, numbered in
# the given order, and returns the port list.
proc divmag::add_ports {port_boxes order} {
    set ports {}
    set index 0
    foreach name $order {
        if {![dict exists $port_boxes $name]} {
            error "port $name has no shape to label"
        }
        lassign [dict get $port_boxes $name] layer x0 y0 x1 y1
        lappend ports [divmag::add_port $name $layer $x0 $y0 $x1 $y1 [incr index]]
    }
    return $ports
}

proc divmag::fmt {box} {
    set out {}
    foreach v $box {
        lappend out [format %.3f $v]
    }
    return [join $out " "]
}
