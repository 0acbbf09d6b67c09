#------------------------------------------------------------------------------
# lookup.tcl    Reads device tables and interpolates them
#------------------------------------------------------------------------------

# A table is plain text: lines starting with # are comments, the first other
# line names the columns, and each further line holds one number per column,
# separated by white space.

namespace eval gmid {
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Returns a table value: a dict with path, columns and rows (lists of
# numbers in file order).
proc gmid::load {path} {
    variable number_re
    if {![file isfile $path] || ![file readable $path]} {
        error "table $path cannot be read"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set columns {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$columns eq ""} {
            foreach name $fields {
                if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
                    error "$path:$number: bad column name \"$name\""
                }
                if {$name in $columns} {
                    error "$path:$number: column \"$name\" named twice"
                }
                lappend columns $name
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: expected [llength $columns] fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![regexp $number_re $field]} {
                error "$path:$number: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    if {$columns eq ""} {
        error "table $path has no header line"
    }
    if {[llength $rows] == 0} {
        error "table $path has no rows"
    }
    return [dict create path $path columns $columns rows $rows]
}

proc gmid::columns {table} {
    return [dict get $table columns]
}

proc gmid::column_index {table name} {
    set index [lsearch -exact [dict get $table columns] $name]
    if {$index < 0} {
        error "table [dict get $table path] has no column \"$name\" (columns: [join [dict get $table columns] { }])"
    }
    return $index
}

# Distinct values of one column, in file order.
proc gmid::values {table name} {
    set index [column_index $table $name]
    set result {}
    foreach row [dict get $table rows] {
        set value [lindex $row $index]
        if {[lsearch -real $result $value] < 0} {
            lappend result $value
        }
    }
    return $result
}

# Rows whose columns equal the given values, as a list of rows.
proc gmid::select {table filters} {
    set tests {}
    foreach {name value} $filters {
        if {![regexp $gmid::number_re $value]} {
            error "filter $name = \"$value\" is not a number"
        }
        lappend tests [column_index $table $name] $value
    }
    set result {}
    foreach row [dict get $table rows] {
        set keep 1
        foreach {index value} $tests {
            set cell [lindex $row $index]
            if {abs($cell - $value) > 1e-9 * max(1.0, abs($value))} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend result $row
        }
    }
    if {[llength $result] == 0} {
        set wanted [join [lmap {name value} $filters {string cat "$name = $value"}] {, }]
        set have [join [lmap {name value} $filters {string cat "$name: [join [values $table $name] { }]"}] {; }]
        error "table [dict get $table path] has no rows with $wanted (tabled $have)"
    }
    return $result
}

# Interpolates one column linearly against another.
#   gmid::lookup TABLE COLUMN X ?-in XCOLUMN? ?-NAME VALUE ...?
# XCOLUMN defaults to vgs. Every other -NAME VALUE pair selects the rows
# whose column NAME equals VALUE (for example -l 0.15 -vds 0.9). When
# XCOLUMN is not monotonic over those rows, only its last strictly monotonic
# run in file order is used. The transistor tables list VGS rising, so for
# gm_id that is the branch towards strong inversion, and a subthreshold
# hump below it is never mistaken for it. A point outside the range of the
# run is an error.
proc gmid::lookup {table column x args} {
    variable number_re
    if {[llength $args] % 2} {
        error "gmid::lookup: options must be pairs, got \"$args\""
    }
    set xname vgs
    set filters {}
    foreach {option value} $args {
        if {![string match -* $option]} {
            error "gmid::lookup: bad option \"$option\""
        }
        if {$option eq "-in"} {
            set xname $value
        } else {
            lappend filters [string range $option 1 end] $value
        }
    }
    if {![regexp $number_re $x]} {
        error "gmid::lookup: $xname = \"$x\" is not a number"
    }
    set xi [column_index $table $xname]
    set yi [column_index $table $column]
    set rows [select $table $filters]
    set where [join [lmap {name value} $filters {string cat "$name = $value"}] {, }]
    set where [expr {$where eq "" ? "" : " at $where"}]
    if {[llength $rows] < 2} {
        error "table [dict get $table path] has fewer than two rows$where"
    }

    # last strictly monotonic run of x
    set xs [lmap row $rows {lindex $row $xi}]
    set ys [lmap row $rows {lindex $row $yi}]
    set last [expr {[llength $xs] - 1}]
    set sign 0
    set first $last
    while {$first > 0} {
        set step [expr {[lindex $xs $first] - [lindex $xs [expr {$first - 1}]]}]
        set s [expr {$step > 0 ? 1 : ($step < 0 ? -1 : 0)}]
        if {$s == 0 || ($sign != 0 && $s != $sign)} {
            break
        }
        set sign $s
        incr first -1
    }
    if {$first == $last} {
        error "table [dict get $table path]: $xname does not change at its last row$where"
    }
    set xs [lrange $xs $first $last]
    set ys [lrange $ys $first $last]
    set low  [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$x < $low || $x > $high} {
        error "$xname = $x is outside the table range $low to $high of [dict get $table path]$where"
    }

    # bracketing pair
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x - $x0) * ($x - $x1) <= 0} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "gmid::lookup: no bracket for $xname = $x in [dict get $table path]"
}
