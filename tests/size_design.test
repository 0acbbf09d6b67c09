#------------------------------------------------------------------------------
# size_design.test    Level chain and loop search of the amplifier
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools size_tia.tcl]
source [file join $::divmag_root tools size_design.tcl]

set design_limits [file join $::divmag_root signoff tia.limits.toml]

proc design_tables_dir {} {
    return [kit_tables]
}

proc design_tables {{dir ""}} {
    if {$dir eq ""} {set dir [design_tables_dir]}
    set tables [dict create]
    foreach corner [corners::pick [corners::read $::design_limits] {tt ss_125c ff_m40c}] {
        dict set tables [dict get $corner name] [size::design::load_corner $dir $corner]
    }
    return $tables
}

# One grid point of the default grid's first values, with overrides.
proc design_grid {args} {
    set grid [dict create]
    dict for {name values} $size::design::grid {
        dict set grid $name [list [lindex $values 0]]
    }
    foreach {name values} $args {
        dict set grid $name $values
    }
    return $grid
}

#------------------------------------------------------------------------------
# level chain, design review finding 7
#------------------------------------------------------------------------------

# An nfet Cherry-Hooper input at 0.9 V at ss_125c: the pair's source sits
# one body-affected Vgs below its gate, near 0.1 V, under the tail's Vdsat
# of about 0.14 V at gm/ID 12 and L 0.5 um, so the tail is in triode. At
# 1.15 V the source is near 0.35 V and the tail keeps over 50 mV.
tcltest::test design-chain-1 {a Cherry-Hooper input at 0.9 V is rejected at ss_125c, 1.15 V is accepted} -body {
    set tables [design_tables]
    set spec [dict get $size::design::roles m1]
    set pair [dict get [size::design::device $tables m1 $spec 0.3e-3] ss_125c]
    set tail [dict get [size::design::device $tables t1 [dict get $size::design::roles t1] 0.6e-3] ss_125c]
    lassign [size::design::input_pair $pair $tail 0.9 1.4] s_low low
    lassign [size::design::input_pair $pair $tail 1.15 1.4] s_high high
    # the tail, not the pair, is what fails
    list [expr {$low < $size::design::margin_min}] \
         [expr {abs($low - ($s_low - [dict get $tail vdsat])) < 1e-12}] \
         [expr {$high >= $size::design::margin_min}]
} -result {1 1 1}

# The threshold lies between: a gate 10 mV above the lowest accepted level
# passes and 10 mV below fails.
tcltest::test design-chain-2 {the input level just inside and just outside the chain} -body {
    set tables [design_tables]
    set pair [dict get [size::design::device $tables m1 [dict get $size::design::roles m1] 0.3e-3] ss_125c]
    set tail [dict get [size::design::device $tables t1 [dict get $size::design::roles t1] 0.6e-3] ss_125c]
    set low 0.9
    set high 1.3
    for {set k 0} {$k < 40} {incr k} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex [size::design::input_pair $pair $tail $mid 1.4] 1] < 0.05} {set low $mid} else {set high $mid}
    }
    list [expr {$high > 0.9 && $high < 1.15}] \
         [expr {[lindex [size::design::input_pair $pair $tail [expr {$high + 0.01}] 1.4] 1] >= 0.05}] \
         [expr {[lindex [size::design::input_pair $pair $tail [expr {$high - 0.01}] 1.4] 1] < 0.05}]
} -result {1 1 1}

# A one-point grid whose CG drain sits near 0.88 V at ss_125c (1.1 kOhm at
# tt is about 1.32 kOhm there, times 0.7 mA) fails in the chain, and the
# search names the Cherry-Hooper stage.
tcltest::test design-chain-3 {a search whose only point fails the chain names the binding stage} -body {
    set result [size::design::search [design_tables] [design_grid icg 0.7e-3 rd 1100] 0]
    list [catch {size::design::pick $result 0} message options] \
         [dict get $options -errorcode] $message
} -result {1 {SIZE INFEASIBLE} {size: design: no feasible point; "ch1 levels" removed the last points}}

#------------------------------------------------------------------------------
# gain bound, design review finding 1
#------------------------------------------------------------------------------

# Rf of 1.3 kOhm drawn by res_array at tt: at ff_m40c its sheet and head
# resistance fall to about 0.84 of typical, so Rf is near 1.09 kOhm and
# Tz = 2 Rf T/(1 + T) with T = 6 is about 1.87 kOhm, under 2 kOhm. The test
# computes the ff value from the table itself.
tcltest::test design-tz-1 {Rf of 1.3 kOhm with T0 of 6 misses Tz at ff_m40c} -body {
    set tables [design_tables]
    set res [size::design::resistor $tables 1300]
    set table [dict get $tables ff_m40c res_high_po]
    set w [dict get {1p41 1.41 2p85 2.85 5p73 5.73} [dict get $res width]]
    set rsq [gmid::lookup $table rsq $w -in w]
    set rhead [gmid::lookup $table rhead $w -in w]
    set rf [expr {[dict get $res units] * ($rsq * [dict get $res length] / $w + 2 * $rhead)}]
    set tz [size::design::tz [dict get $res ff_m40c] 6]
    list [expr {abs($rf - [dict get $res ff_m40c]) < 1e-9 * $rf}] \
         [expr {abs($tz - 2 * $rf * 6 / 7.0) < 1e-9 * $tz}] \
         [expr {$rf > 1050 && $rf < 1130}] \
         [expr {$tz < $size::design::tz_min}]
} -result {1 1 1 1}

# The same Rf at 1.9 kOhm meets the bound: 2 x 1.9 x 0.84 x 6/7 = 2.7 kOhm.
tcltest::test design-tz-2 {Rf of 1.9 kOhm with T0 of 6 meets Tz at ff_m40c} -body {
    set res [size::design::resistor [design_tables] 1900]
    expr {[size::design::tz [dict get $res ff_m40c] 6] >= $size::design::tz_min}
} -result 1

#------------------------------------------------------------------------------
# drawn values
#------------------------------------------------------------------------------

# 790 Ohm with 1p41 units: (790 - 2 x 138.9) x 1.41 / 324.7 = 2.22 um.
tcltest::test design-res-1 {a resistor is drawn at the tt value within the length grid} -body {
    set res [size::design::resistor [design_tables] 790]
    list [dict get $res width] [dict get $res units] \
         [expr {abs([dict get $res tt] - 790) < 2}] \
         [expr {abs([dict get $res length] / 0.005 - round([dict get $res length] / 0.005)) < 1e-6}]
} -result {1p41 1 1 1}

tcltest::test design-res-2 {a value too small for any width fails} -body {
    size::design::resistor [design_tables] 20
} -returnCodes error -result {size: design: res_array cannot draw 20 ohm}

# A res_high_po table of one sheet and head value at every width, so that
# the unit length comes out exactly: (8200 - 2 x 100) x 1.41 / 282 = 40 um.
proc flat_res_tables {{columns {w rsq rhead}}} {
    set table [dict create path flat.tbl columns $columns rows {{0.35 282 100} {5.73 282 100}}]
    return [dict create tt [dict create res_high_po $table]]
}

tcltest::test design-res-3 {a unit exactly 40 um long is drawn as one unit} -body {
    set res [size::design::resistor [flat_res_tables] 8200]
    list [dict get $res units] [dict get $res length] [dict get $res tt]
} -result {1 40.0 8200.0}

# 1 Ohm more puts one unit 0.005 um past 40 um, so two units of half the
# value are drawn: (4100.5 - 200) x 1.41 / 282 = 19.5025 um.
tcltest::test design-res-4 {a unit just over 40 um is split into two} -body {
    set res [size::design::resistor [flat_res_tables] 8201]
    list [dict get $res units] [dict get $res length]
} -result {2 19.5}

tcltest::test design-res-5 {a resistor table without head resistance fails} -body {
    size::design::resistor [flat_res_tables {w rsq rhead_x}] 8200
} -returnCodes error -result {table flat.tbl has no column "rhead" (columns: w rsq rhead_x)}

# 1 pF of MIM at 2.00 fF/um^2 and 0.152 fF/um of edge is a square of
# about 22.2 um.
tcltest::test design-cap-1 {a capacitor is a square of the tt value} -body {
    set cap [size::design::capacitor [design_tables] 1e-12]
    list [expr {abs([dict get $cap tt] - 1e-12) < 0.01e-12}] \
         [expr {[dict get $cap side] > 21.5 && [dict get $cap side] < 22.6}] \
         [expr {[dict get $cap ss_125c] > [dict get $cap tt] && [dict get $cap ff_m40c] < [dict get $cap tt]}]
} -result {1 1 1}

#------------------------------------------------------------------------------
# Cherry-Hooper stage
#------------------------------------------------------------------------------

# With RF infinite the stage is two common-source stages in cascade,
# gm1 ra x gm2 rb; 2 mS x 2 kOhm x 3 mS x 1 kOhm = 12.
tcltest::test design-ch-1 {gain with the local feedback opened} -body {
    lassign [size::design::ch_small 2e-3 3e-3 2000 1000 1e12 10e-15 10e-15] gain
    expr {abs($gain - 12.0) < 1e-6}
} -result 1

# DC levels of an nfet stage: with RF infinite, x = vdd - ia ra and
# y = vdd - ib rb.
tcltest::test design-ch-2 {levels with the local feedback opened} -body {
    lassign [size::design::ch_levels 1.8 0.3e-3 0.2e-3 2000 1500 1e12 0] x y
    list [format %.4f $x] [format %.4f $y]
} -result {1.2000 1.5000}

# A pfet input sources ia into x: x = ia ra.
tcltest::test design-ch-3 {levels of the pfet stage with the local feedback opened} -body {
    lassign [size::design::ch_levels 1.8 0.3e-3 0.2e-3 3000 1500 1e12 1] x y
    list [format %.4f $x] [format %.4f $y]
} -result {0.9000 1.5000}

#------------------------------------------------------------------------------
# pick order, design review finding 8
#------------------------------------------------------------------------------

# Two values of the last variable in either order give the same pick.
tcltest::test design-pick-1 {the pick does not depend on the order of grid values} -body {
    set tables [design_tables]
    set grid [dict get $size::design::grid]
    set a [size::design::search $tables [dict replace $grid cf {60e-15 90e-15} icg {0.5e-3} vin {0.5} rd {1200}] 0]
    set b [size::design::search $tables [dict replace $grid cf {90e-15 60e-15} icg {0.5e-3} vin {0.5} rd {1200}] 0]
    set pa [size::design::pick $a 0]
    set pb [size::design::pick $b 0]
    list [expr {[dict get $pa point] eq [dict get $pb point]}] \
         [expr {[dict get $a counts] eq [dict get $b counts]}]
} -result {1 1}

tcltest::test design-pick-2 {an empty grid fails and names the grid} -body {
    set result [size::design::search [design_tables] [design_grid cf {}] 0]
    list [catch {size::design::pick $result 0} message options] [dict get $options -errorcode] $message
} -result {1 {SIZE EMPTY} {size: design: the grid is empty}}

#------------------------------------------------------------------------------
# followers
#------------------------------------------------------------------------------

# A body-effect follower of flat Vgs 0.6 V, so its source sits at 0.6 V for
# a gate at 1.2 V, with Vdsat 0.14 V at that VSB and a sink of Vdsat 0.2 V.
set follower_device {vgs_vsb {0.6 0.6 0.6 0.6} vdsat_vsb {0.1 0.12 0.14 0.16}}

tcltest::test design-follower-1 {the sink's margin is returned when it is the lesser} -body {
    lassign [size::design::follower $follower_device {vdsat 0.2} 1.8 1.2] s margin
    format "%.3f %.3f" $s $margin
} -result {0.600 0.400}

# With vdd at 0.9 V the follower keeps 0.9 - 0.6 - 0.14 = 0.16 V.
tcltest::test design-follower-2 {the follower's own margin is returned when it is the lesser} -body {
    lassign [size::design::follower $follower_device {vdsat 0.2} 0.9 1.2] s margin
    format "%.3f %.3f" $s $margin
} -result {0.600 0.160}

tcltest::test design-follower-3 {a sink without Vdsat fails} -body {
    size::design::follower $follower_device {vgs 0.7} 1.8 1.2
} -returnCodes error -match glob -result {*vdsat*}

#------------------------------------------------------------------------------
# loop without crossover
#------------------------------------------------------------------------------

# One pole p and T0 below unity: the closed loop has one pole at p (1 + T0),
# and it is 3.0 dB down at sqrt(10^0.3 - 1) of that.
proc one_pole_bw {t0 p} {
    return [expr {$p * (1 + $t0) * sqrt(10 ** 0.3 - 1)}]
}

tcltest::test design-nocross-1 {T0 of 0.5 with one pole has the closed-form bandwidth} -body {
    set fig [size::design::loop_figures 0.5 {100e6} 0]
    list [expr {abs([dict get $fig bw_hz] / [one_pole_bw 0.5 100e6] - 1) < 1e-4}] \
         [dict get $fig pm_deg] [dict get $fig crossover_hz] [dict get $fig peaking_db]
} -result {1 180.0 0.0 0.0}

tcltest::test design-nocross-2 {T0 of 0.99 is still a loop without crossover} -body {
    set fig [size::design::loop_figures 0.99 {100e6} 0]
    expr {abs([dict get $fig bw_hz] / [one_pole_bw 0.99 100e6] - 1) < 1e-4}
} -result 1

tcltest::test design-nocross-3 {T0 of 1.0 that does not cross unity is an error} -body {
    size::design::loop_figures 1.0 {100e6} 0
} -result {error {polelist: the loop gain does not cross unity between 1 MHz and 100 GHz}}

tcltest::test design-nocross-4 {a response that stays within 3 dB up to 100 GHz is an error} -body {
    size::design::loop_figures 0.5 {200e9} 0
} -result {error {polelist: the response does not fall 3 dB below 100 GHz}}

tcltest::test design-nocross-5 {a garbled pole is an error} -body {
    size::design::loop_figures 0.5 {1x0e6} 0
} -result {error {polelist: a pole must be a positive number in Hz, got "1x0e6"}}

#------------------------------------------------------------------------------
# node capacitances at the proposal
#------------------------------------------------------------------------------

# The grid point that params.tcl names in its header, searched as a
# one-point grid; returns the search result, its figures and the point.
# With cf given (F), the grid point's figures at that Cf in place of the
# grid point's, such as the Cf that params.tcl draws.
proc design_proposal {{cf ""}} {
    if {$cf ne ""} {
        lassign [design_proposal] - - point
        set point [lreplace $point end end $cf]
        set grid {}
        foreach name {icg vin rd i1 r1 r2 rf1 if1 i2 r3 r4 rf2 if2 rf cdom cf} value $point {
            lappend grid $name [list $value]
        }
        set result [size::design::search [design_tables] [design_grid {*}$grid] 0]
        return [list $result [size::design::figures $result $point] $point]
    }
    if {![info exists ::design_proposal]} {
        set text [read [set f [open [file join $::divmag_root design tia params.tcl] r]]][close $f]
        if {![regexp {design grid point ([^)]*)\)} $text -> point]} {
            error "params.tcl names no design grid point"
        }
        set point [regexp -all -inline {[^\s#]+} $point]
        set grid {}
        foreach name {icg vin rd i1 r1 r2 rf1 if1 i2 r3 r4 rf2 if2 rf cdom cf} value $point {
            lappend grid $name [list $value]
        }
        set result [size::design::search [design_tables] [design_grid {*}$grid] 0]
        set ::design_proposal [list $result [size::design::figures $result $point] $point]
    }
    return $::design_proposal
}

# Per-device values and resistors at tt of the proposal, into the caller's
# arrays gm, gmb, gds, cgs, cgd, cj (by role) and R (by grid variable).
proc proposal_values {} {
    upvar 1 gm gm gmb gmb gds gds cgs cgs cgd cgd cj cj R R
    lassign [design_proposal] result figs point
    lassign $point icg vin rdv i1 r1v r2v rf1v if1 i2 r3v r4v rf2v if2 rfv
    set prep [dict get $result prep]
    foreach role {cg m1 m2 f1 k1 m3 m4 f2 k2} current [list $icg $i1 $i1 $if1 $if1 $i2 $i2 $if2 $if2] {
        set dev [dict get $prep dev $role $current]
        foreach key {gm gmb gds cgs cgd} {
            set ${key}($role) [dict get $dev tt $key]
        }
        set cj($role) [expr {$size::design::cj_per_um * [dict get $dev w]}]
    }
    foreach name {rd r1 r2 rf1 r3 r4 rf2 rf} value [list $rdv $r1v $r2v $rf1v $r3v $r4v $rf2v $rfv] {
        set R($name) [dict get $prep res $name $value tt]
    }
    set R(rs) [dict get $prep res rs $icg,$vin tt]
}

# Each node of one side at tt, summed term by term. The shunt pairs see
# R2 || RF1 and R4 || RF2 without their own gds, as the model takes them.
proc hand_nodes {} {
    proposal_values
    set cload [dict get [dict get [lindex [design_proposal] 0] cload] tt]
    set par1 [expr {1.0 / (1.0 / $R(r1) + $gds(m1) + 1.0 / $R(rf1))}]
    set par2 [expr {1.0 / (1.0 / $R(r2) + 1.0 / $R(rf1))}]
    set par3 [expr {1.0 / (1.0 / $R(r3) + $gds(m3) + 1.0 / $R(rf2))}]
    set par4 [expr {1.0 / (1.0 / $R(r4) + 1.0 / $R(rf2))}]
    set af1 [expr {$gm(f1) / ($gm(f1) + $gmb(f1) + $gds(f1) + $gds(k1))}]
    set af2 [expr {$gm(f2) / ($gm(f2) + $gmb(f2) + $gds(f2) + $gds(k2) + 1.0 / $R(rf))}]
    return [dict create \
        cx1  [expr {$cgs(m2) + $cgd(m1) + $cgd(m2) * (1 + $gm(m2) * $par2) + $cj(m1)}] \
        cy1  [expr {$cgd(m2) + $cgd(f1) + $cgs(f1) * (1 - $af1) + $cj(m2)}] \
        cx2  [expr {$cgs(m4) + $cgd(m3) + $cgd(m4) * (1 + $gm(m4) * $par4) + $cj(m3)}] \
        cy2  [expr {$cgd(m4) + $cgd(f2) + $cgs(f2) * (1 - $af2) + $cj(m4)}] \
        cb1  [expr {$cgs(m3) + $cgd(m3) * (1 + $gm(m3) * $par3) + $cgd(k1) + $cj(f1) + $cj(k1)}] \
        cout [expr {$cload + $cgd(k2) + $cj(f2) + $cj(k2)}] \
        cd1  [expr {$cgd(cg) + $cgs(m1) + $cgd(m1) * (1 + $gm(m1) * $par1)}] \
        cin  $cgs(cg)]
}

# Names whose two values differ by more than 1e-9 relative.
proc differ {names hand model} {
    lmap name $names a $hand b $model {
        expr {abs($a - $b) <= 1e-9 * abs($a) ? [continue] : $name}
    }
}

# params.tcl rounds the proposal's W of three decimals to 0.01 um (237.245
# to 237.25) and draws the tails and sinks at their reference's finger
# width, so only the signal path is compared, within 6 nm. Returns the
# names that differ.
proc params_mismatches {} {
    lassign [design_proposal] result figs point
    lassign $point icg vin rdv i1 r1v r2v rf1v if1 i2 r3v r4v rf2v if2 rfv cdomv cfv
    set prep [dict get $result prep]
    set child [interp create]
    $child eval [list source [file join $::divmag_root design tia params.tcl]]
    set params [$child eval {set tia::params}]
    interp delete $child
    set bad {}
    foreach {name role current} [list cg cg $icg ch1_in m1 $i1 ch1_fb m2 $i1 buffer f1 $if1 \
            ch2_in m3 $i2 ch2_fb m4 $i2 output f2 $if2] {
        # W is rounded to 0.01 um and then drawn on the 0.01 um finger
        # grid, which moves it by up to half a step a finger
        set w [dict get $prep dev $role $current w]
        set device [dict get $params device $name]
        set slack [expr {0.006 + [dict get $device nf] * 0.005}]
        if {abs([dict get $device w] - $w) > $slack} {lappend bad $name}
    }
    foreach {name var value} [list sink rs $icg,$vin rd rd $rdv ch1_load r1 $r1v ch1_out r2 $r2v \
            ch1_rf rf1 $rf1v ch2_load r3 $r3v ch2_out r4 $r4v ch2_rf rf2 $rf2v rf rf $rfv] {
        set res [dict get $prep res $var $value]
        set drawn [dict get $params resistor $name]
        if {[dict get $drawn width] ne [dict get $res width] || [dict get $drawn units] != [dict get $res units]
                || abs([dict get $drawn length] - [dict get $res length]) > 1e-9} {lappend bad $name}
    }
    # a capacitor drawn as equal squares in parallel keeps the square's
    # area within 0.1 percent
    foreach {name value} [list cdom $cdomv cf $cfv] {
        set drawn [dict get $params capacitor $name]
        set units [expr {[dict exists $drawn units] ? [dict get $drawn units] : 1}]
        set side [dict get $prep cap $name $value side]
        if {abs($units * [dict get $drawn side] ** 2 / $side ** 2 - 1) > 1e-3} {
            lappend bad $name
        }
    }
    return $bad
}

# Roles whose W, gm, gds, Cgs or Cgd at tt differ from a lookup in the tt
# table at the role's gm/ID, L and current.
proc device_mismatches {} {
    lassign [design_proposal] result figs point
    lassign $point icg vin rdv i1 r1v r2v rf1v if1 i2
    set prep [dict get $result prep]
    set tables [design_tables]
    set bad {}
    foreach role {cg m1 f1 k1 m3} current [list $icg $i1 $if1 $if1 $i2] {
        set spec [dict get $size::design::roles $role]
        set table [dict get $tables tt [dict get $spec type]]
        set l [dict get $spec l]
        set idw [gmid::lookup $table id_w [dict get $spec gmid] -in gm_id -l $l -vds 0.9]
        set at [list [gmid::lookup $table vgs $idw -in id_w -l $l -vds 0.9] -l $l -vds 0.9]
        set w [expr {$current / $idw}]
        set cgd_w [gmid::lookup $table cgd_w {*}$at]
        set hand [list $w [expr {[gmid::lookup $table gm_id {*}$at] * $current}] \
                      [expr {[gmid::lookup $table gds_id {*}$at] * $current}] \
                      [expr {([gmid::lookup $table cgg_w {*}$at] - $cgd_w) * $w}] [expr {$cgd_w * $w}]]
        set dev [dict get $prep dev $role $current]
        set model [list [dict get $dev w] {*}[lmap key {gm gds cgs cgd} {dict get $dev tt $key}]]
        lappend bad {*}[lmap name [differ {w gm gds cgs cgd} $hand $model] {string cat $role.$name}]
    }
    return $bad
}

# Both Cherry-Hooper stages from the hand sums through the 2 x 2 nodal
# matrix, with each node loaded by its device's gds, then the buffer and
# output followers.
proc hand_stage_poles {} {
    set hand [hand_nodes]
    proposal_values
    set twopi [expr {2 * acos(-1)}]
    foreach {name role} {r1 m1 r2 m2 r3 m3 r4 m4} {
        set load($name) [expr {1.0 / (1.0 / $R($name) + $gds($role))}]
    }
    lassign [size::design::ch_small $gm(m1) $gm(m2) $load(r1) $load(r2) $R(rf1) \
                 [dict get $hand cx1] [dict get $hand cy1]] a1 p11 p12
    lassign [size::design::ch_small $gm(m3) $gm(m4) $load(r3) $load(r4) $R(rf2) \
                 [dict get $hand cx2] [dict get $hand cy2]] a2 p21 p22
    set pb1 [expr {($gm(f1) + $gmb(f1)) / ($twopi * [dict get $hand cb1])}]
    set pout [expr {($gm(f2) + $gmb(f2) + 1.0 / $R(rf)) / ($twopi * [dict get $hand cout])}]
    return [list $p11 $p12 $pb1 $p21 $p22 $pout]
}

# The dominant pole is RD with Cdom and the CG drain's devices; the input
# pole is the input conductance with Cpd, the CG device's Cgs and Cf.
proc hand_front_poles {} {
    set hand [hand_nodes]
    proposal_values
    lassign [design_proposal] result figs point
    set prep [dict get $result prep]
    set twopi [expr {2 * acos(-1)}]
    set cdom [dict get $prep cap cdom [lindex $point 14] tt]
    set cf [dict get $prep cap cf [lindex $point 15] tt]
    set cpd [dict get [dict get $result cpd] tt]
    set g [expr {($gm(cg) + $gmb(cg) + $gds(cg)) / (1 + $gds(cg) * $R(rd))}]
    set pd1 [expr {1.0 / ($twopi * $R(rd) * ($cdom + [dict get $hand cd1]))}]
    set pin [expr {($g + 1.0 / $R(rs) + 1.0 / $R(rf)) / ($twopi * ($cpd + [dict get $hand cin] + $cf))}]
    return [list $pd1 $pin]
}

proc proposal_loop {} {
    return [dict get [lindex [design_proposal] 1] tt loop]
}

# The stage-2 pairs were re-centred outside the search for the PTAT
# reference, at a W that the search's gm/ID does not give; params.tcl says
# so in its header.
# The stage-2 pairs depart from the search's gm/ID, and Cf was trimmed
# again on the extracted netlist (params.tcl's header).
tcltest::test design-node-1 {params.tcl holds the devices and resistors of its grid point} -body {
    params_mismatches
} -result {ch2_in ch2_fb cf}

tcltest::test design-node-2 {the device values are the tt table's at each role's W} -body {
    device_mismatches
} -result {}

tcltest::test design-node-3 {each node capacitance at tt equals its sum written out term by term} -body {
    set names {cx1 cy1 cx2 cy2 cb1 cout cd1 cin}
    differ $names [lmap name $names {dict get [hand_nodes] $name}] \
        [concat [lmap name [lrange $names 0 5] {dict get [proposal_loop] nodes $name}] \
             [dict get [proposal_loop] cd1_dev] [dict get [proposal_loop] cin_dev]]
} -result {}

tcltest::test design-node-4 {the stage poles at tt follow from the hand node sums} -body {
    differ {p11 p12 pb1 p21 p22 pout} [hand_stage_poles] [dict get [proposal_loop] stage_poles]
} -result {}

tcltest::test design-node-5 {the dominant and input poles at tt follow from the hand node sums} -body {
    differ {pd1 pin} [hand_front_poles] [lrange [dict get [lindex [design_proposal] 1] tt poles] 0 1]
} -result {}

tcltest::test design-node-6 {a point off the searched grid fails} -body {
    size::design::figures [lindex [design_proposal] 0] [lreplace [lindex [design_proposal] 2] 2 2 1400]
} -returnCodes error -match glob -result {*cgopt(tt,*,1400)*}

#------------------------------------------------------------------------------
# model against the loop-gain bench
#------------------------------------------------------------------------------

# Figures of one corner from what `signoff sim` prints for the loopgain
# bench, as a dict; T0 and p1 must be there.
proc loopgain_figures {text corner} {
    if {![regexp -line "^loopgain $corner: (.*)$" $text -> line]} {
        error "loopgain: no figures for $corner"
    }
    set figures [dict create]
    foreach pair [split $line ,] {
        lassign [split [string trim $pair] =] name value
        dict set figures $name $value
    }
    foreach name {t0 p1_hz} {
        if {![dict exists $figures $name] || ![regexp $gmid::number_re [dict get $figures $name]]} {
            error "loopgain: no number for $name at $corner"
        }
    }
    return $figures
}

# The bench on the schematic at tt, run once: about 2 s.
proc loopgain_bench {} {
    if {![info exists ::loopgain_bench]} {
        catch {exec signoff sim signoff/tia.toml loopgain --corner tt --schematic \
                   --out [scratch loopgain_tt] -j 1 2>@1} text
        if {[catch {loopgain_figures $text tt} figures]} {
            error "$figures in:\n$text"
        }
        set ::loopgain_bench $figures
    }
    return $::loopgain_bench
}

# The bench runs the drawn Cf of params.tcl, which was trimmed again on the
# extracted netlist away from the grid point's, so the model is taken at
# that Cf (its capacitance at tt from the MIM table).
proc params_cf {} {
    set side [dict get [params_dict] capacitor cf side]
    lassign [lindex [dict get [gmid::load [file join [design_tables_dir] cap_mim_m3_1_tt.tbl]] rows] 0] ca cp
    return [expr {$ca * $side * $side + $cp * 4 * $side}]
}

proc params_dict {} {
    set child [interp create]
    $child eval [list source [file join $::divmag_root design tia params.tcl]]
    set params [$child eval {set tia::params}]
    interp delete $child
    return $params
}

proc proposal_at_params_cf {} {
    if {![info exists ::proposal_at_params_cf]} {
        set ::proposal_at_params_cf [design_proposal [params_cf]]
    }
    return $::proposal_at_params_cf
}

# The bench's p1 is where |T| falls 3 dB, which the feedback zero of Rf
# and Cf moves once Cf is large, so the model's is found the same way: the
# first frequency where |1 + jf/z| / prod |1 + jf/p| falls to 1/sqrt(2).
proc t_fall_3db {poles zero} {
    set rel {{f poles zero} {
        set m [expr {$zero > 0 ? hypot(1.0, $f / $zero) : 1.0}]
        foreach p $poles {set m [expr {$m / hypot(1.0, $f / $p)}]}
        return $m
    }}
    set lo 1e6
    set hi 1e6
    while {[apply $rel $hi $poles $zero] > sqrt(0.5)} {
        set lo $hi
        set hi [expr {$hi * 1.1}]
        if {$hi > 1e11} {error "t_fall_3db: |T| does not fall 3 dB below 100 GHz"}
    }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[apply $rel $mid $poles $zero] > sqrt(0.5)} {set lo $mid} else {set hi $mid}
    }
    return [expr {sqrt($lo * $hi)}]
}

tcltest::test design-bench-4 {the 3 dB fall of T: one pole alone, and a zero that moves it out} -body {
    list [format %.4g [t_fall_3db {100e6} 0]] [expr {[t_fall_3db {100e6 1e9} 300e6] > 100e6}]
} -result {1e+08 1}

# The model's T0 is under the bench's at tt; both stay within 25 percent.
tcltest::test design-bench-1 {the model's T0 at tt is within 25 percent of the bench's} -body {
    expr {abs([dict get [lindex [proposal_at_params_cf] 1] tt t0] / [dict get [loopgain_bench] t0] - 1) < 0.25}
} -result 1

# The model's 3 dB fall of T against the bench's p1, both with the drawn
# Cf. At the grid point's Cf the dominant pole was 3.9 percent over the
# bench's p1 (135.6 against 130.6 MHz), and Cgs of the stage-1 pair taken
# with the wrong sign in the CG drain moved it 15 percent over, so 10
# percent tells the two.
tcltest::test design-bench-2 {the model's 3 dB fall of T at tt is within 10 percent of the bench's p1} -body {
    set figs [dict get [lindex [proposal_at_params_cf] 1] tt]
    set model [t_fall_3db [dict get $figs poles] [dict get $figs zero]]
    expr {abs($model / [dict get [loopgain_bench] p1_hz] - 1) < 0.10}
} -result 1

tcltest::test design-bench-3 {bench output without p1 fails} -body {
    loopgain_figures "loopgain tt: t0=2.136, fc_hz=2.5946e+08, p1_hz=nan" tt
} -returnCodes error -result {loopgain: no number for p1_hz at tt}

#------------------------------------------------------------------------------
# bad input
#------------------------------------------------------------------------------

proc design_cli {args} {
    set status [catch {exec tclsh [file join $::divmag_root tools size_tia.tcl] design {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

tcltest::test design-input-1 {a missing table fails and writes no proposal} -body {
    set out [scratch design_missing]
    set dir [scratch design_missing_tables]
    file copy -force {*}[glob -directory [design_tables_dir] *.tbl] $dir
    file delete [file join $dir pfet_01v8_ss_125c.tbl]
    lassign [design_cli -tables $dir -out $out] status output
    list $status [regexp {table \S+pfet_01v8_ss_125c.tbl is missing} $output] [file exists [file join $out proposal.tcl]]
} -result {1 1 0}

tcltest::test design-input-2 {a garbled table fails} -body {
    set dir [scratch design_garbled_tables]
    file copy -force {*}[glob -directory [design_tables_dir] *.tbl] $dir
    set path [file join $dir nfet_01v8_body_tt.tbl]
    set f [open $path a]
    puts $f "0.3 0.9 0.5 1e-6 x 1 0.1"
    close $f
    lassign [design_cli -tables $dir -out [scratch design_garbled]] status output
    list $status [regexp {nfet_01v8_body_tt.tbl:\d+: "x" is not a number} $output]
} -result {1 1}

tcltest::test design-input-3 {a limits file without the ss_125c corner fails} -body {
    set text [read [set f [open $design_limits r]]][close $f]
    regsub {name    = "ss_125c"} $text {name    = "ss_hot"} text
    set limits [file join [scratch design_corner] tia.limits.toml]
    write_file $limits $text
    lassign [design_cli -tables [design_tables_dir] -limits $limits -out [scratch design_corner_out]] status output
    list $status [regexp {no corner "ss_125c"} $output]
} -result {1 1}

tcltest::test design-input-4 {a garbled corner fails} -body {
    set text [read [set f [open $design_limits r]]][close $f]
    regsub {temp    = 125} $text {temp    = 12x5} text
    set limits [file join [scratch design_corner_garbled] tia.limits.toml]
    write_file $limits $text
    lassign [design_cli -tables [design_tables_dir] -limits $limits -out [scratch design_corner_garbled_out]] status output
    list $status [regexp {tia.limits.toml:\d+: cannot read value "12x5"} $output]
} -result {1 1}

tcltest::test design-input-5 {an unknown option fails} -body {
    design_cli -table x
} -result {1 {size: unknown option "-table" (known: -tables, -limits, -out)}}

tcltest::test design-input-6 {a grid value that is not a number fails} -body {
    size::design::grid_check [design_grid rd {900 9x0}]
} -returnCodes error -result {size: grid value of rd is not a number: "9x0"}
