#------------------------------------------------------------------------------
# route.tcl    Placement offsets, port lookup and straight wires
#------------------------------------------------------------------------------

namespace eval divmag {
    variable metals {metal1 metal2 metal3 metal4 metal5}
}

#------------------------------------------------------------------------------
# Boxes and ports
#------------------------------------------------------------------------------

proc divmag::shift_box {box dx dy} {
    if {[llength $box] != 4} {
        error "shift_box: a box needs four numbers, got \"$box\""
    }
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# The layer and box of one port of a primitive's result, moved by the
# offset at which the primitive's cell was placed.
proc divmag::port_of {result name {dx 0} {dy 0}} {
    foreach port [dict get $result ports] {
        lassign $port pname layer box
        if {$pname eq $name} {
            return [list $layer [divmag::shift_box $box $dx $dy]]
        }
    }
    error "port_of: no port \"$name\" among \"[lmap p [dict get $result ports] {lindex $p 0}]\""
}

proc divmag::box_centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

#------------------------------------------------------------------------------
# Wires
#------------------------------------------------------------------------------

# The rectangle of a straight wire of the given width from one point to
# another, running past each end by half its width so that two wires
# meeting at a point overlap in a full square.
proc divmag::wire_box {x0 y0 x1 y1 width} {
    if {!($width > 0)} {
        error "wire: width must be above zero, got $width"
    }
    set half [expr {$width / 2.0}]
    if {abs($y1 - $y0) < 1e-9} {
        return [list [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
                     [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]]
    }
    if {abs($x1 - $x0) < 1e-9} {
        return [list [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
                     [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]]
    }
    error "wire: $x0 $y0 to $x1 $y1 is neither horizontal nor vertical"
}

# Boxes of a wire through a list of points, one straight run each.
proc divmag::path_boxes {points width} {
    if {[llength $points] < 4 || [llength $points] % 2 != 0} {
        error "path: needs two or more x y points, got \"$points\""
    }
    set boxes {}
    set n [expr {[llength $points] / 2}]
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] x0 y0 x1 y1
        lappend boxes [divmag::wire_box $x0 $y0 $x1 $y1 $width]
    }
    return $boxes
}

# Paints a wire through the points on one metal and returns its boxes.
proc divmag::path {layer points width} {
    variable metals
    if {$layer ni $metals} {
        error "path: layer must be one of $metals, got \"$layer\""
    }
    set boxes [divmag::path_boxes $points $width]
    foreach box $boxes {divmag::rect $layer {*}$box}
    return $boxes
}

# Side of the smallest square on the 0.005 um grid that holds a metal's
# minimum area.
proc divmag::area_side {metal} {
    set side [expr {sqrt([divmag::rule ${metal}_area])}]
    return [expr {ceil($side / 0.005 - 1e-9) * 0.005}]
}

# A via stack centred on a point, each tile of its own size, from one
# metal (m1 to m4) up to another. A metal that only the stack reaches
# would fall under its minimum area, so each metal of the stack gets a
# square pad of that area as well. The centre is put on the grid first,
# so that each tile keeps its full size where the centre of a port box lies
# half a grid step off.
proc divmag::via_at {from to x y} {
    set x [divmag::ongrid $x]
    set y [divmag::ongrid $y]
    set order {m1 m2 m3 m4}
    lassign [divmag::via_span $from $to] lower upper
    for {set k $lower} {$k < $upper} {incr k} {
        set half [expr {[divmag::rule v[expr {$k + 1}]_tile] / 2.0}]
        divmag::via_stack [lindex $order $k] [lindex $order [expr {$k + 1}]] \
            [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set k $lower} {$k <= $upper} {incr k} {
        set metal [lindex $order $k]
        set half [expr {[divmag::area_side $metal] / 2.0}]
        divmag::rect metal[expr {$k + 1}] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}
