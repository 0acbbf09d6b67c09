#------------------------------------------------------------------------------
# size_report.test    The report's grid search and its two models
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools size_tia.tcl]
source [file join $::divmag_root tools size_report.tcl]

set report_tool   [file join $::divmag_root tools size_tia.tcl]
set report_tables [kit_tables]
set report_model  [size::report::model report]

proc report_tool {args} {
    set status [catch {exec [info nameofexecutable] $::report_tool report {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Names of the failed verdicts of one point under the report model.
proc report_fails {args} {
    return [dict get [size::report::evaluate [dict create {*}$args] $::report_model] fails]
}

proc report_figure {point name} {
    return [dict get [size::report::evaluate $point $::report_model] $name]
}

proc report_grid {args} {
    return [dict create {*}$args]
}

# Error code and message of a failed script.
proc report_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Counts, feasible count and pick by evaluating every point on its own, in
# the search's order of filters, with the pick key built here.
proc report_brute {grid model} {
    set names [dict get $size::report::names]
    set order $size::report::search_order
    set counts [lrepeat [llength $order] 0]
    foreach key {ix Rx r1 r2 i2 i1 Rf} {
        set sorted($key) [lsort -real [dict get $grid $key]]
    }
    set best {}
    set pick {}
    foreach ix [dict get $grid ix] { foreach Rx [dict get $grid Rx] {
    foreach r1 [dict get $grid r1] { foreach r2 [dict get $grid r2] {
    foreach i2 [dict get $grid i2] { foreach i1 [dict get $grid i1] {
    foreach Rf [dict get $grid Rf] {
        set point [dict create ix $ix Rx $Rx r1 $r1 r2 $r2 i2 $i2 i1 $i1 Rf $Rf]
        set figures [size::report::evaluate $point $model]
        set verdicts [dict create {*}[concat {*}[dict get $figures verdicts]]]
        set k 0
        foreach id $order {
            if {$id ne "points" && [dict get $verdicts [dict get $names $id]] ne "pass"} {
                break
            }
            lset counts $k [expr {[lindex $counts $k] + 1}]
            incr k
        }
        if {$k < [llength $order]} continue
        set key [list [expr {max([dict get $figures taub], [dict get $figures tauA], [dict get $figures tauC])}] \
            [expr {double([format %.9g [expr {$ix + $i1 + $i2}]])}]]
        foreach name {ix Rx r1 r2 i2 i1 Rf} {
            lappend key [lsearch -exact -real $sorted($name) [dict get $point $name]]
        }
        if {$best eq "" || [size::better $key $best]} {
            set best $key
            set pick [dict map {name value} $point {expr {double($value)}}]
        }
    }}}}}}}
    return [list $counts [lindex $counts end] $pick]
}

proc report_search {grid model} {
    set result [size::report::search $grid $model]
    set counts [lmap pair [dict get $result counts] {lindex $pair 1}]
    set pick [dict map {key value} [dict get $result pick] {expr {double($value)}}]
    return [list $counts [dict get $result feasible] $pick]
}

#------------------------------------------------------------------------------
# single points, report model
#------------------------------------------------------------------------------

# Report model: gm = 10 I, Cgs = 50 fF per mA, Cgd = 12 fF per mA.
# Point A: ix 2 mA, Rx 500, r1 10, r2 790, i2 1.2 mA, i1 0.4 mA, Rf 50.
#   gmx 20 mS, Cgsx 100 fF, Cgdx 24 fF; gm5 4 mS (1/gm5 250), Cgs1 20 fF,
#   Cgd1 4.8 fF; gm3 12 mS (1/gm3 83.33), Cgd3 14.4 fF
#   Va = 1.0; part1 = 1 + 4e-3 x 50 = 1.2; part2 = 12e-3 x 800 = 9.6
#   (1) 1.0 < 1.7 - 0.012 - 0.02 = 1.668      (2) 0.948 - 0.02 = 0.928 < 1.5
#   (3) 1.2e-3 x 800 = 0.96 <= 1.45           (4) 0.02 + 0.012 = 0.032 < 0.1
#   (5) 1.0 + 0.96 >= 1                       (6) 1.6 mA < 2.5 mA
#   Av_ch = 800 x 1.2 / 93.33 = 10.286; Avtot = 0.5 x 105.80 x 500 x 1/2 = 13224
#   tau_dominant = (100 + 2000 + 48) fF / 20 mS = 107.4 ps
#   taub = (20 x 1.833 + 20 x 10.6 + 50) fF x 300 = 298.7 fF x 300 = 89.6 ps
#   tauA = (24 + 20 + 4.8 x 2.2) fF x 500 = 54.56 fF x 500 = 27.28 ps
#   tauC = (14.4 x (1 + 1/9.6) + 20 + 10.56) fF x 800 = 46.46 fF x 800 = 37.17 ps
set point_a {ix 2e-3 Rx 500 r1 10 r2 790 i2 1.2e-3 i1 0.4e-3 Rf 50}

tcltest::test report-point-pass {point A passes every inequality and bound} -body {
    set figures [size::report::evaluate $point_a $report_model]
    list [report_fails {*}$point_a] [lsort -unique [lmap pair [dict get $figures verdicts] {lindex $pair 1}]] \
        [format %.0f [dict get $figures Avtot]] \
        [format %.2f [expr {[dict get $figures tau_dominant] * 1e12}]] \
        [format %.2f [expr {[dict get $figures taub] * 1e12}]] \
        [format %.2f [expr {[dict get $figures tauA] * 1e12}]] \
        [format %.2f [expr {[dict get $figures tauC] * 1e12}]]
} -result {{} pass 13224 107.40 89.60 27.28 37.17}

# A with ix 1.78 mA: Va = 0.89 < 0.9. tau_dominant = 7.4 + 112.4 = 119.8 ps,
# Avtot = 0.5 x 105.80 x 500 x 0.89/1.89 = 12455, tauA = (21.36 + 30.56) fF
# x 500 = 25.96 ps, (5) 0.89 + 0.96 >= 1.
tcltest::test report-point-window {Va just below 0.9 fails only the window} -body {
    report_fails {*}[dict replace $point_a ix 1.78e-3]
} -result {{Va window 0.9 <= ix Rx <= 1.6 (visits)}}

# (1) can never fail alone: with (4), i2 r1 + i1 Rf < 0.1, so its right side
# is above 1.6, and the window holds Va at 1.6 or below. Point: ix 2 mA,
# Rx 760, r1 90, r2 100, i2 1.9 mA, i1 0.2 mA, Rf 50: Va = 1.52 and
# 1.7 - 0.171 - 0.01 = 1.519, so (1) fails, and so do (4) (0.181) and the
# gain (Av_ch = 190 x 1.1 / 142.6 = 1.47, Avtot = 408).
tcltest::test report-point-1 {(1) fails together with (4)} -body {
    report_fails ix 2e-3 Rx 760 r1 90 r2 100 i2 1.9e-3 i1 0.2e-3 Rf 50
} -result {{(1) Va < 1.7 - i2 r1 - i1 Rf} {(4) i1 Rf + i2 r1 < 0.1} {gain Avtot > 1.2e4}}

# Point C: ix 2 mA, Rx 460, r1 10, r2 800, i2 1.8 mA, i1 0.5 mA, Rf 20.
#   (3) 1.8e-3 x 810 = 1.458 > 1.45; (2) 1.44 - 0.01 = 1.43 < 1.5
#   part1 = 5e-3 x 220 = 1.1, part2 = 18e-3 x 810 = 14.58
#   Av_ch = 810 x 1.1 / 65.56 = 13.59; Avtot = 0.5 x 184.7 x 460 x 0.4/1.4 = 12139
#   taub = (38.18 + 311.6 + 50) fF x 220 = 87.95 ps
#   tauA = (24 + 25 + 12.6) fF x 460 = 28.34 ps; tauC = 60.68 fF x 810 = 49.15 ps
set point_c {ix 2e-3 Rx 460 r1 10 r2 800 i2 1.8e-3 i1 0.5e-3 Rf 20}

tcltest::test report-point-3 {i2 (r1 + r2) of 1.458 fails only (3)} -body {
    report_fails {*}$point_c
} -result {{(3) i2 (r1 + r2) <= 1.45}}

# (2) can never fail alone: i2 r2 - i1 Rf <= i2 (r1 + r2) <= 1.45 whenever
# (3) holds. C with i2 1.9 mA: (2) 1.52 - 0.01 = 1.51 >= 1.5 and (3) 1.539;
# taub = (38.18 + 327.8 + 50) fF x 220 = 91.5 ps, (6) 2.4 mA.
tcltest::test report-point-2 {(2) fails together with (3)} -body {
    report_fails {*}[dict replace $point_c i2 1.9e-3]
} -result {{(2) i2 r2 - i1 Rf < 1.5} {(3) i2 (r1 + r2) <= 1.45}}

# Point D: ix 2.1 mA, Rx 450, r1 18, r2 410, i2 1.9 mA, i1 0.5 mA, Rf 135.
#   (4) 0.0675 + 0.0342 = 0.1017 >= 0.1; (1) 0.945 < 1.598
#   part1 = 5e-3 x 335 = 1.675, part2 = 19e-3 x 428 = 8.132
#   Av_ch = 428 x 1.675 / 70.63 = 10.15; Avtot = 0.5 x 103.0 x 450 x 2.835/3.835 = 17135
#   tau_dominant = 2155.4 fF / 21 mS = 102.6 ps
#   taub = (31.94 + 182.6 + 50) fF x 335 = 88.63 ps
#   tauA = (25.2 + 25 + 16.05) fF x 450 = 29.81 ps; tauC = 66.65 fF x 428 = 28.53 ps
tcltest::test report-point-4 {i1 Rf + i2 r1 of 0.1017 fails only (4)} -body {
    report_fails ix 2.1e-3 Rx 450 r1 18 r2 410 i2 1.9e-3 i1 0.5e-3 Rf 135
} -result {{(4) i1 Rf + i2 r1 < 0.1}}

# (5) cannot fail while the gain holds: (4) gives gm5 Rf < 1, so
# Av_ch < 2 gm3 (r1 + r2) = 20 i2 (r1 + r2), and (5) failing with Va >= 0.9
# gives i2 (r1 + r2) < 0.1, so Avtot < 0.5 x 2^2 x Rx = 2 Rx. 1.2e4 would
# need Rx above 6 kOhm, so ix below 0.27 mA and tau_dominant above 750 ps.
# A with Rx 460 and r2 50: Va + i2 (r1 + r2) = 0.92 + 0.072 = 0.992 < 1,
# Av_ch = 60 x 1.2 / 93.33 = 0.771, Avtot = 68.
tcltest::test report-point-5 {(5) fails together with the gain} -body {
    report_fails {*}[dict replace $point_a Rx 460 r2 50]
} -result {{(5) Va + i2 (r1 + r2) >= 1} {gain Avtot > 1.2e4}}

# Point E: ix 1.5 mA, Rx 610, r1 10, r2 240, i2 2.2 mA, i1 0.35 mA, Rf 180.
#   (6) 2.55 mA >= 2.5 mA; (3) 2.2e-3 x 250 = 0.55; (4) 0.063 + 0.022 = 0.085
#   part1 = 3.5e-3 x 465.7 = 1.63, part2 = 22e-3 x 250 = 5.5
#   Av_ch = 250 x 1.63 / 55.45 = 7.348; Avtot = 0.5 x 54.0 x 610 x 2.7/3.7 = 12018
#   tau_dominant = 2111 fF / 15 mS = 140.7 ps
#   taub = (32.27 + 130 + 50) fF x 465.7 = 98.86 ps
#   tauA = (18 + 17.5 + 11.05) fF x 610 = 28.39 ps; tauC = 59.75 fF x 250 = 14.94 ps
tcltest::test report-point-6 {i1 + i2 of 2.55 mA fails only (6)} -body {
    report_fails ix 1.5e-3 Rx 610 r1 10 r2 240 i2 2.2e-3 i1 0.35e-3 Rf 180
} -result {{(6) i1 + i2 < 2.5 mA}}

# A with r2 750: Av_ch = 760 x 1.2 / 93.33 = 9.771, Avtot = 0.5 x 95.48 x 250
# = 11935 < 1.2e4; taub = (36.67 + 202.4 + 50) fF x 300 = 86.7 ps,
# tauC = 35.4 ps.
tcltest::test report-point-gain {Avtot of 11935 fails only the gain} -body {
    list [report_fails {*}[dict replace $point_a r2 750]] \
        [format %.0f [report_figure [dict replace $point_a r2 750] Avtot]]
} -result {{{gain Avtot > 1.2e4}} 11935}

# Point F: ix 1.4 mA, Rx 720, r1 10, r2 1100, i2 0.5 mA, i1 0.3 mA, Rf 130.
#   tau_dominant = (70 + 2000 + 33.6) fF / 14 mS = 150.26 ps > 150 ps
#   part1 = 3e-3 x 463.3 = 1.39, part2 = 5e-3 x 1110 = 5.55
#   Av_ch = 1110 x 1.39 / 210 = 7.347; Avtot = 0.5 x 53.98 x 720 x 1.82/2.82 = 12542
#   taub = (34.39 + 131 + 50) fF x 463.3 = 99.80 ps
#   tauA = (16.8 + 15 + 8.60) fF x 720 = 29.09 ps; tauC = 30.68 fF x 1110 = 34.06 ps
tcltest::test report-point-dominant {tau_dominant of 150.26 ps fails only its bound} -body {
    report_fails ix 1.4e-3 Rx 720 r1 10 r2 1100 i2 0.5e-3 i1 0.3e-3 Rf 130
} -result {{tau_dominant < 150 ps}}

# A with Rf 90: part1 = 4e-3 x 340 = 1.36, taub = (20 x 1.735 + 212 + 50) fF
# x 340 = 100.88 ps; tauA = (24 + 20 + 11.33) fF x 500 = 27.66 ps; (4) 0.048.
tcltest::test report-point-taub {taub of 100.88 ps fails only its bound} -body {
    report_fails {*}[dict replace $point_a Rf 90]
} -result {{taub < 100 ps}}

# A with Rx 550: tauA = 54.56 fF x 550 = 30.008 ps; Va 1.1, Avtot 14547.
tcltest::test report-point-tauA {tauA of 30.008 ps fails only its bound} -body {
    report_fails {*}[dict replace $point_a Rx 550]
} -result {{tauA < 30 ps}}

# Point G: ix 2 mA, Rx 460, r1 10, r2 2200, i2 0.3 mA, i1 0.5 mA, Rf 140.
#   part1 = 5e-3 x 340 = 1.7, part2 = 3e-3 x 2210 = 6.63
#   tauC = (3.6 x (1 + 1/6.63) + 25 + 6 x 2.7) fF x 2210 = 45.34 fF x 2210 = 100.2 ps
#   Av_ch = 2210 x 1.7 / 343.3 = 10.94; Avtot = 0.5 x 119.7 x 460 x 2.8/3.8 = 20293
#   taub = (31.76 + 152.6 + 50) fF x 340 = 79.68 ps; tauA = 65.2 fF x 460 = 29.99 ps
tcltest::test report-point-tauC {tauC of 100.2 ps fails only its bound} -body {
    report_fails ix 2e-3 Rx 460 r1 10 r2 2200 i2 0.3e-3 i1 0.5e-3 Rf 140
} -result {{tauC < 100 ps}}

# The published point (R1 10, R2 635, Rf 125, I1 0.5 mA, I2 0.9 mA,
# Ix 2.3 mA, Rx 400): Av_ch = 645 x 1.625 / 121.1 = 8.654, Avtot =
# 0.5 x 74.90 x 400 x 2.875/3.875 = 11114, below the report's own 1.2e4.
tcltest::test report-point-published {the published point fails only the gain} -body {
    set point {ix 2.3e-3 Rx 400 r1 10 r2 635 i2 0.9e-3 i1 0.5e-3 Rf 125}
    list [report_fails {*}$point] [format %.0f [report_figure $point Avtot]]
} -result {{{gain Avtot > 1.2e4}} 11114}

#------------------------------------------------------------------------------
# search against single points
#------------------------------------------------------------------------------

set small_grid [report_grid ix {1.9e-3 2.1e-3 2.3e-3} Rx {400 450 500} r1 {10 30} \
    r2 {385 635 685} i2 {0.9e-3 1.3e-3 1.9e-3} i1 {0.5e-3 0.7e-3} Rf {60 110 135}]

tcltest::test report-search-brute {search counts and pick equal a point-by-point count} -body {
    set search [report_search $small_grid $report_model]
    set brute [report_brute $small_grid $report_model]
    list [expr {$search eq $brute}] [lindex $search 0] [lindex $search 2]
} -result {1 {972 648 540 540 378 378 378 378 167 167 143 37 37} {ix 0.0021 Rx 450.0 r1 10.0 r2 685.0 i2 0.0009 i1 0.0005 Rf 110.0}}

tcltest::test report-search-brute-tables {the tables model agrees with single points too} -body {
    set grid [report_grid ix {2.1e-3 2.3e-3} Rx {400 450} r1 {10} r2 {635} \
        i2 {0.9e-3 1.3e-3} i1 {0.5e-3 0.7e-3} Rf {60 110}]
    set model [size::report::model tables $report_tables]
    set search [report_search $grid $model]
    expr {$search eq [report_brute $grid $model] ? "same" : "$search against [report_brute $grid $model]"}
} -result same

#------------------------------------------------------------------------------
# pick order
#------------------------------------------------------------------------------

tcltest::test report-better-1 {unequal keys give opposite answers in both orders} -body {
    list [size::better {70e-12 3.5e-3 0 0} {71e-12 3.1e-3 0 0}] \
         [size::better {71e-12 3.1e-3 0 0} {70e-12 3.5e-3 0 0}]
} -result {1 0}

tcltest::test report-better-2 {equal first values are split by the next} -body {
    list [size::better {70e-12 3.5e-3 4 1} {70e-12 3.7e-3 0 0}] \
         [size::better {70e-12 3.7e-3 0 0} {70e-12 3.5e-3 4 1}] \
         [size::better {70e-12 3.5e-3 0 1} {70e-12 3.5e-3 0 2}] \
         [size::better {70e-12 3.5e-3 0 1} {70e-12 3.5e-3 0 1}]
} -result {1 0 1 0}

# Two feasible points: ix 2.3 mA with Rf 60 (max tau = taub 71.00 ps, 4.1 mA)
# and ix 2.1 mA with Rf 110 (taub 83.89 ps, 3.9 mA). The first key picks the
# one with the larger current and the larger ranks.
tcltest::test report-pick-first {a two-point grid picks the same point in both orders} -body {
    set forward [report_grid ix {2.1e-3 2.3e-3} Rx {450} r1 {10} r2 {635} i2 {1.3e-3} \
        i1 {0.5e-3} Rf {60 110}]
    set backward [dict replace $forward ix {2.3e-3 2.1e-3} Rf {110 60}]
    set a [size::report::search $forward $report_model]
    set b [size::report::search $backward $report_model]
    list [dict get $a feasible] [dict get $a pick] [expr {[dict get $a pick] eq [dict get $b pick]}]
} -result {2 {ix 0.0023 Rx 450.0 r1 10.0 r2 635.0 i2 0.0013 i1 0.0005 Rf 60.0} 1}

# ix 2.1 and 2.3 mA at Rx 440 share the Cherry-Hooper point, so both have
# max tau = taub = 70.68 ps; the total current (3.5 against 3.7 mA) decides.
tcltest::test report-pick-current {equal max tau is split by the total current} -body {
    set forward [report_grid ix {2.1e-3 2.3e-3} Rx {440} r1 {10} r2 {685} i2 {0.9e-3} \
        i1 {0.5e-3} Rf {110}]
    set a [size::report::search $forward $report_model]
    set b [size::report::search [dict replace $forward ix {2.3e-3 2.1e-3}] $report_model]
    list [dict get $a feasible] [format %.3f [expr {[lindex [dict get $a key] 0] * 1e12}]] \
        [lrange [dict get $a key] 1 2] [dict get $a pick ix] [dict get $b pick ix]
} -result {2 70.681 {0.0035 0} 0.0021 0.0021}

# Rx 440 and 450 at ix 2.1 mA: the same max tau and current, so the rank of
# Rx in its ascending list decides, whatever order the list is given in.
tcltest::test report-pick-rank {equal tau and current are split by the grid ranks} -body {
    set forward [report_grid ix {2.1e-3} Rx {440 450} r1 {10} r2 {685} i2 {0.9e-3} \
        i1 {0.5e-3} Rf {110}]
    set a [size::report::search $forward $report_model]
    set b [size::report::search [dict replace $forward Rx {450 440}] $report_model]
    list [dict get $a feasible] [dict get $a pick Rx] [dict get $b pick Rx] \
        [expr {[dict get $a key] eq [dict get $b key]}] [lrange [dict get $b key] 1 end]
} -result {2 440.0 440.0 1 {0.0035 0 0 0 0 0 0 0}}

#------------------------------------------------------------------------------
# no feasible point
#------------------------------------------------------------------------------

tcltest::test report-empty {an empty grid list fails as SIZE EMPTY} -body {
    report_error {size::report::search [dict replace $small_grid Rf {}] $report_model}
} -result {{SIZE EMPTY} {size: report grid, model report: the grid is empty}}

tcltest::test report-infeasible {the published point alone fails on the gain} -body {
    report_error {size::report::search [report_grid ix {2.3e-3} Rx {400} r1 {10} r2 {635} \
        i2 {0.9e-3} i1 {0.5e-3} Rf {125}] $report_model}
} -result {{SIZE INFEASIBLE} {size: report grid, model report: no feasible point; "gain Avtot > 1.2e4" removed the last points}}

tcltest::test report-infeasible-window {a grid outside the window names the window} -body {
    report_error {size::report::search [dict replace $small_grid Rx {100 150}] $report_model}
} -result {{SIZE INFEASIBLE} {size: report grid, model report: no feasible point; "Va window 0.9 <= ix Rx <= 1.6 (visits)" removed the last points}}

tcltest::test report-no-proposal {a run without a feasible point writes no proposal} -body {
    set out [file join [scratch size_report] none.tcl]
    file delete $out
    set code [report_error {size::report::run [dict replace $small_grid Rf {}] \
        [list $report_model] $out}]
    list [lindex $code 0] [file exists $out]
} -match glob -output {*grid points*} -result {{SIZE EMPTY} 0}

tcltest::test report-proposal {a run with a pick writes the proposal} -body {
    set out [file join [scratch size_report] pick.tcl]
    file delete $out
    size::report::run $small_grid [list $report_model] $out
    source $out
    set report_pick(report)
} -match glob -output {*pick: ix 2.1 mA*} -result {ix 0.0021 Rx 450 r1 10 r2 685 i2 0.0009 i1 0.0005 Rf 110}

#------------------------------------------------------------------------------
# tables model
#------------------------------------------------------------------------------

tcltest::test report-tables-device {W, Cgs and Cgd follow id_w, cgg_w and cgd_w at gm/ID 10} -body {
    set model [size::report::model tables $report_tables]
    set table [dict get $model table]
    set at {-in gm_id -l 0.15 -vds 0.9}
    set w [expr {1e-3 / [gmid::lookup $table id_w 10 {*}$at]}]
    set cgd_w [gmid::lookup $table cgd_w 10 {*}$at]
    set cgs [expr {([gmid::lookup $table cgg_w 10 {*}$at] - $cgd_w) * $w}]
    set device [size::report::device $model 1e-3]
    list [expr {[dict get $device gm] == 10e-3}] [expr {[dict get $device w] == $w}] \
        [expr {[dict get $device cgs] == $cgs}] [expr {[dict get $device cgd] == $cgd_w * $w}] \
        [string match {*L 0.15 um, VDS 0.9 V, gm/ID 10*} [dict get $model label]]
} -result {1 1 1 1 1}

# Three lookups (id_w, cgg_w, cgd_w) per distinct grid current, all before
# the loops: 13 currents on the report grid give 39.
tcltest::test report-tables-lookups {the full grid looks up each current once} -body {
    set model [size::report::model tables $report_tables]
    set ::report_lookups 0
    trace add execution ::gmid::lookup enter {apply {args {incr ::report_lookups}}}
    set result [size::report::search [size::report::report_grid] $model]
    trace remove execution ::gmid::lookup enter {apply {args {incr ::report_lookups}}}
    list $::report_lookups [dict get $result feasible]
} -result {39 1903}

tcltest::test report-tables-missing {a missing table names the file and make tables} -body {
    size::report::model tables [scratch size_report_none]
} -returnCodes error -match glob -result {size: report: table */size_report_none/nfet_01v8_tt.tbl not found; build the tables with make tables}

tcltest::test report-tables-garbled {a garbled table row fails with its line} -body {
    set dir [scratch size_report_garbled]
    write_file [file join $dir nfet_01v8_tt.tbl] \
        "# garbled\nl vds vgs id_w gm_id cgg_w cgd_w\n0.15 0.9 0.8 2e-5 10.4 1.2e-15 x2.4e-16\n"
    size::report::model tables $dir
} -returnCodes error -match glob -result {size: report: tables model: */nfet_01v8_tt.tbl:3: "x2.4e-16" is not a number}

tcltest::test report-tables-no-length {a table without L 0.15 fails on the lookup} -body {
    set dir [scratch size_report_length]
    write_file [file join $dir nfet_01v8_tt.tbl] \
        "l vds vgs id_w gm_id cgg_w cgd_w\n0.3 0.9 0.7 1e-5 12 1.1e-15 2e-16\n0.3 0.9 0.8 2e-5 9 1.2e-15 2e-16\n"
    size::report::model tables $dir
} -returnCodes error -match glob -result {size: report: tables model: table * has no rows with l = 0.15, vds = 0.9 *}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

tcltest::test report-cli-model {an unknown model fails} -body {
    report_tool -model level1
} -result {1 {size: report: unknown model "level1" (known: report, tables, both)}}

tcltest::test report-cli-option {an unknown option fails} -body {
    report_tool -grid full
} -result {1 {size: unknown option "-grid" (known: -model, -tables, -out, -bench)}}

tcltest::test report-cli-bench {a bench count below 1 fails} -body {
    report_tool -bench 0
} -result {1 {size: report: -bench needs a survivor count of 1 or more, got "0"}}

tcltest::test report-cli-tables {a missing table folder fails under -model tables} -body {
    report_tool -model tables -tables [scratch size_report_cli]
} -match glob -result {1 {size: report: table */size_report_cli/nfet_01v8_tt.tbl not found; build the tables with make tables}}

#------------------------------------------------------------------------------
# full report grid
#------------------------------------------------------------------------------

tcltest::test report-full-grid {the report grid's visits and survivors, model report} -body {
    set start [clock milliseconds]
    set result [size::report::search [size::report::report_grid] $report_model]
    puts [format "size_report: full grid in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]
    list [lmap pair [dict get $result counts] {lindex $pair 1}] [dict get $result pick]
} -match glob -output {size_report: full grid in *} -result {{239912400 48739600 22495200 22396320 5676639 5676639 5474085 5474085 594202 188735 33602 681 681} {ix 0.0021 Rx 450.0 r1 10.0 r2 685.0 i2 0.0009000000000000001 i1 0.0005 Rf 110.0}}
