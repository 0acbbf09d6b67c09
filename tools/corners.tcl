#------------------------------------------------------------------------------
# corners.tcl    Specification corners and their kit headers
#------------------------------------------------------------------------------

namespace eval corners {
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable key_re    {^[A-Za-z_][A-Za-z0-9_-]*$}
    variable processes {tt ss ff sf fs}
    variable keys      {name process vdd temp res cap params}
}

proc corners::is_number {text} {
    variable number_re
    return [regexp $number_re $text]
}

#------------------------------------------------------------------------------
# TOML subset
#------------------------------------------------------------------------------

# Walks a text, honouring quoted strings and brackets, up to the first
# character of stops at the top level; a "#" in stops is a comment and ends
# the walk at any depth. Returns {index depth quote}, index -1 when no stop
# was met and quote the open string's quote character or "".
proc corners::walk {text stops} {
    set depth 0
    set quote ""
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $text $i]
        if {$quote ne ""} {
            if {$c eq "\\" && $quote eq "\""} {
                incr i
            } elseif {$c eq $quote} {
                set quote ""
            }
            continue
        }
        if {[string first $c $stops] >= 0 && ($depth == 0 || $c eq "#")} {
            return [list $i $depth ""]
        }
        switch -- $c {
            "\"" - "'" { set quote $c }
            "\[" - "\{" { incr depth }
            "\]" - "\}" { incr depth -1 }
        }
    }
    return [list -1 $depth $quote]
}

# Splits a text at the first stop character that walk meets. Returns
# {head rest}, with rest starting at the stop.
proc corners::split_at {text stops} {
    set i [lindex [walk $text $stops] 0]
    if {$i < 0} {
        return [list $text ""]
    }
    return [list [string range $text 0 [expr {$i - 1}]] [string range $text $i end]]
}

# Nesting depth at the end of a text, comments left out, or -1 inside an
# open string.
proc corners::depth {text} {
    lassign [walk $text "#"] i depth quote
    if {$quote ne ""} {
        return -1
    }
    return $depth
}

# Parses one TOML value into {type value}: string, number, bool, table
# (a dict of parsed values) or array (a list of parsed values).
proc corners::value {text} {
    set text [string trim $text]
    set first [string index $text 0]
    if {$first eq "\"" || $first eq "'"} {
        if {[string length $text] < 2 || [string index $text end] ne $first} {
            error "unterminated string $text"
        }
        set body [string range $text 1 end-1]
        if {[string first $first $body] >= 0 && $first eq "'"} {
            error "bad string $text"
        }
        if {$first eq "\""} {
            if {[regexp {(^|[^\\])"} $body]} {
                error "bad string $text"
            }
            set body [string map {\\\" \" \\\\ \\} $body]
        }
        return [list string $body]
    }
    if {[is_number [string map {_ {}} $text]]} {
        return [list number [string map {_ {}} $text]]
    }
    if {$text in {true false}} {
        return [list bool $text]
    }
    if {$first eq "\{"} {
        if {[string index $text end] ne "\}"} {
            error "unterminated inline table $text"
        }
        set body [string trim [string range $text 1 end-1]]
        set result [dict create]
        while {$body ne ""} {
            lassign [split_at $body ","] item body
            set body [string trim [string range $body 1 end]]
            lassign [split_at $item "="] key rest
            set key [string trim $key]
            if {$rest eq "" || ![regexp $corners::key_re $key]} {
                error "bad inline table entry \"[string trim $item]\""
            }
            if {[dict exists $result $key]} {
                error "key \"$key\" given twice in $text"
            }
            dict set result $key [value [string range $rest 1 end]]
        }
        return [list table $result]
    }
    if {$first eq "\["} {
        if {[string index $text end] ne "\]"} {
            error "unterminated array $text"
        }
        set body [string trim [string range $text 1 end-1]]
        set result {}
        while {$body ne ""} {
            lassign [split_at $body ","] item body
            set body [string trim [string range $body 1 end]]
            if {[string trim $item] ne ""} {
                lappend result [value $item]
            }
        }
        return [list array $result]
    }
    error "cannot read value \"$text\""
}

# Reads every line of a TOML file into a list of {section line key value}
# records, where section is the table header in force ("" at the top).
# Any line that is not a header, a key = value pair, a comment or blank
# is an error that names its line.
proc corners::toml_records {path text} {
    set records {}
    set section ""
    set lines [split $text \n]
    set count [llength $lines]
    for {set n 0} {$n < $count} {incr n} {
        set number [expr {$n + 1}]
        set line [string trim [lindex $lines $n]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            set section "\[\[$name\]\]"
            lappend records [list $section $number "" {header {}}]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            set section "\[$name\]"
            lappend records [list $section $number "" {header {}}]
            continue
        }
        lassign [split_at $line "="] key rest
        set key [string trim $key]
        if {$rest eq "" || ![regexp $corners::key_re $key]} {
            error "$path:$number: cannot read line \"$line\""
        }
        set rest [string range $rest 1 end]

        # arrays and inline tables may run over several lines
        while {[depth $rest] != 0} {
            if {[depth $rest] < 0 || $n + 1 >= $count} {
                error "$path:$number: unterminated value for \"$key\""
            }
            incr n
            append rest " " [string trim [lindex $lines $n]]
        }
        set rest [string trim [lindex [split_at $rest "#"] 0]]
        if {[catch {value $rest} parsed]} {
            error "$path:$number: $parsed"
        }
        lappend records [list $section $number $key $parsed]
    }
    return $records
}

#------------------------------------------------------------------------------
# corner tables
#------------------------------------------------------------------------------

# Returns the [[corner]] tables of a limits file as a list of dicts with
# name, process, vdd, temp, res, cap and params. Absent res and cap are
# "typical"; params is a dict of name and value.
proc corners::read {path} {
    variable processes
    variable keys
    if {![file isfile $path] || ![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set fh [open $path r]
    set text [::read $fh]
    close $fh
    set records [toml_records $path $text]

    # gather corner tables
    set tables {}
    set current ""
    foreach record $records {
        lassign $record section number key parsed
        if {$key eq ""} {
            if {$current ne ""} {
                lappend tables $current
                set current ""
            }
            if {$section eq "\[\[corner\]\]"} {
                set current [dict create line $number fields {}]
            }
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {$key ni $keys} {
            error "$path:$number: unknown corner key \"$key\""
        }
        if {[dict exists $current fields $key]} {
            error "$path:$number: corner key \"$key\" given twice"
        }
        dict set current fields $key [list $number {*}$parsed]
    }
    if {$current ne ""} {
        lappend tables $current
    }
    if {[llength $tables] == 0} {
        error "limits file $path holds no \[\[corner\]\] table"
    }

    # check and convert
    set result {}
    set names {}
    foreach table $tables {
        set at "$path:[dict get $table line]"
        set fields [dict get $table fields]
        foreach key {name process vdd temp} {
            if {![dict exists $fields $key]} {
                error "$at: corner has no \"$key\""
            }
        }
        set corner [dict create]
        foreach key {name process res cap} {
            if {![dict exists $fields $key]} {
                continue
            }
            lassign [dict get $fields $key] number type value
            if {$type ne "string" || $value eq ""} {
                error "$path:$number: corner $key must be a non-empty string"
            }
            dict set corner $key $value
        }
        foreach key {vdd temp} {
            lassign [dict get $fields $key] number type value
            if {$type ne "number"} {
                error "$path:$number: corner $key must be a number"
            }
            dict set corner $key $value
        }
        set name [dict get $corner name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$at: corner name \"$name\" must be letters, digits and _"
        }
        if {$name in $names} {
            error "$at: corner \"$name\" given twice"
        }
        lappend names $name
        if {[dict get $corner process] ni $processes} {
            error "$at: corner $name: process \"[dict get $corner process]\" is not one of $processes"
        }
        if {[dict get $corner vdd] <= 0} {
            error "$at: corner $name: vdd must be positive"
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typical
            } elseif {[dict get $corner $key] ni {high low}} {
                error "$at: corner $name: $key must be \"high\" or \"low\""
            }
        }
        if {([dict get $corner res] eq "typical") != ([dict get $corner cap] eq "typical")} {
            error "$at: corner $name: res and cap must both be given or both left out"
        }
        set params [dict create]
        if {[dict exists $fields params]} {
            lassign [dict get $fields params] number type value
            if {$type ne "table"} {
                error "$path:$number: corner params must be an inline table"
            }
            dict for {key item} $value {
                lassign $item itype ivalue
                if {$itype ni {string number} || ![regexp {^[A-Za-z0-9_.+-]+$} $ivalue]} {
                    error "$path:$number: corner parameter $key must be a number or a SPICE value"
                }
                dict set params $key $ivalue
            }
        }
        dict set corner params $params
        lappend result $corner
    }
    return $result
}

# Returns the corners named in a list, in the list's order.
proc corners::pick {corners names} {
    set known [lmap corner $corners {dict get $corner name}]
    set result {}
    foreach name $names {
        set index [lsearch -exact $known $name]
        if {$index < 0} {
            error "no corner \"$name\" (known: [join $known {, }])"
        }
        lappend result [lindex $corners $index]
    }
    return $result
}

#------------------------------------------------------------------------------
# kit header
#------------------------------------------------------------------------------

# Model header for one corner, as sign-off builds it: the continuous
# parameter and model files, then the process corner and the res/cap pair.
proc corners::header {corner {pdk_root ""}} {
    if {$pdk_root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        set pdk_root $::env(PDK_ROOT)
    }
    set kit [file join $pdk_root sky130A libs.tech combined]
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set res_param [expr {$res eq "typical" ? "nom" : $res}]
    set cap_param [expr {$cap eq "typical" ? "nom" : $cap}]

    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res_param.spice \
        continuous/parameters_cap_$cap_param.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_$cap.spice \
        rescap/res_${res}__cap_${cap}__lin.spice]

    set lines [list \
        ".param MC_MM_SWITCH=0" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach name $files {
        set path [file join $kit $name]
        if {![file isfile $path]} {
            error "corner [dict get $corner name]: kit file $path is missing"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    dict for {key value} [dict get $corner params] {
        lappend lines ".param $key=$value"
    }
    return "[join $lines \n]\n"
}

# The .spiceinit that sign-off uses, one thread a run.
proc corners::spiceinit {} {
    return [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    } \n]\n
}

# One-line description, e.g. "ss, 1.8 V, 125 C, res high, cap high".
proc corners::describe {corner} {
    set text "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    if {[dict get $corner res] ne "typical"} {
        append text ", res [dict get $corner res], cap [dict get $corner cap]"
    }
    return $text
}
