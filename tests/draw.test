# Off-grid check tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
# Send progress lines to stdout, since tcltest counts output on stderr as an error
set ::shoal::pool::progress stdout
proc tcltest::cleanupTestsHook {} {
    set ::shoal::char::pool_opts {}
    set ::shoal::draw::file {}
    ::shoal::test::cleanup
}

source [::shoal::test::path tests cases check_seq_flop.tcl]

namespace eval ::shoal::test::draw {
    variable hand [::shoal::test::path tests cases draw_hand.lib]
    variable committed [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]
    # Job names and decks the stand-in simulate was given
    variable jobs {}
    # Folder of the decks judge wrote last
    variable decks {}
    # Measures of the stand-in, in ps, by side state and input edge. State 0 is slower in
    # cell_rise and fall_transition, state 1 in rise_transition and cell_fall.
    variable measures {
        0 {rise {delay 40 slew 30} fall {delay 20 slew 25}}
        1 {rise {delay 35 slew 33} fall {delay 22 slew 21}}
    }
}

# A copy of specs/draw.spec with one text replaced, made the spec draw reads
proc ::shoal::test::draw::spec_with {old new} {
    set path [file join [::shoal::test::scratch spec] draw.spec]
    file copy [::shoal::test::path specs draw.spec] $path
    ::shoal::test::replace_once $path $old $new
    set ::shoal::draw::file $path
    return $path
}

# A copy of the hand Liberty with texts replaced, each of them everywhere
proc ::shoal::test::draw::hand_with {args} {
    variable hand
    set path [file join [::shoal::test::scratch hand] draw_hand.lib]
    return [::shoal::test::write $path [string map $args [::shoal::test::read $hand]]]
}

# A point of the mux2_1 A0 -> X arc at typ, as judge takes it
proc ::shoal::test::draw::point {source groups tables slew load} {
    return [dict create source $source pvt typ_1p20V_25C cell sg13g2_mux2_1 related A0 pin X \
                groups $groups tables $tables slew_ps $slew load_ff $load]
}

# The stand-in for ngspice: each run's measures by its state and edge, output at its rail
proc ::shoal::test::draw::fake_simulate {jobs label} {
    variable measures
    set ::shoal::test::draw::jobs $jobs
    set out [dict create]
    dict for {name deck} $jobs {
        if {![regexp {_([0-9]+)_(rise|fall)$} $name - state edge]} {
            error "stand-in: job name '$name' has no state and edge"
        }
        set m [dict get $measures $state $edge]
        dict set out $name [dict create delay [expr {[dict get $m delay] * 1e-12}] \
            slew [expr {[dict get $m slew] * 1e-12}] settle [expr {$edge eq "rise" ? 1.2 : 0.0}]]
    }
    return $out
}

# Run judge with a stand-in for ::shoal::char::simulate
proc ::shoal::test::draw::judge_with {simulate liberty points} {
    variable jobs
    variable decks
    set jobs {}
    set decks [::shoal::test::scratch decks]
    rename ::shoal::char::simulate ::shoal::test::draw::real_simulate
    proc ::shoal::char::simulate {jobs label} "$simulate \$jobs \$label"
    try {
        return [::shoal::draw::judge typ_1p20V_25C $liberty $points $decks]
    } finally {
        rename ::shoal::char::simulate {}
        rename ::shoal::test::draw::real_simulate ::shoal::char::simulate
    }
}

# The rows' values at one key, as a list
proc ::shoal::test::draw::column {rows key} {
    return [lmap row $rows {dict get $row $key}]
}

# A made-up judged row
proc ::shoal::test::draw::row {source pvt table bar pass args} {
    return [dict merge [dict create source $source point 1 pvt $pvt cell sg13g2_inv_1 related A pin Y \
        group default table $table slew_ps 50 load_ff 5 liberty_ps 30 ngspice_ps 31 error_pct -3.2 \
        diff_ps -1 bar_share $bar pass $pass status [expr {$pass ? "pass" : "miss"}]] $args]
}

namespace eval ::shoal::test::draw {
    namespace export spec_with hand_with point judge_with column row
}
namespace import ::shoal::test::draw::*

# Read the spec

test draw-settings-1 {specs/draw.spec: seed, 2 points, signoff's 5% or 2 ps and 23 review points, 6, 7, 7 and 3 a PVT} -body {
    set s [::shoal::draw::settings]
    list [::shoal::spec::whole [dict get $s seed]] [dict get $s points] [dict get $s limit_pct] \
        [dict get $s limit_ps] [llength [dict get $s review]] \
        [lmap pvt {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C slow_1p08V_150C} {
            llength [::shoal::draw::review $pvt]
        }]
} -result {1 2 5 2 23 {6 7 7 3}}

test draw-settings-2 {the first review point as judge takes it: one group and one table} -body {
    set p [lindex [::shoal::draw::review typ_1p20V_25C] 0]
    lmap key {source cell related pin groups tables slew_ps load_ff} {dict get $p $key}
} -result {review sg13g2_a21oi_1 A1 Y default cell_rise 10.3 1.33}

test draw-settings-garbled-1 {text where a number belongs is an error naming the file, key and value} -body {
    set out {}
    spec_with {limit_pct 5} {limit_pct five}
    lappend out [catch {::shoal::draw::settings} m] [string match {*draw.spec: key 'draw/limit_pct' is 'five', not a positive number} $m]
    spec_with {slew_ps 233.7} {slew_ps 233.7ps}
    lappend out [catch {::shoal::draw::settings} m] [string match {*draw.spec: key 'review/2/slew_ps' is '233.7ps', not a positive number} $m]
    spec_with {ngspice_ps 49.82} {ngspice_ps about}
    lappend out [catch {::shoal::draw::settings} m] [string match {*draw.spec: key 'review/1/seen/ngspice_ps' is 'about', not a number} $m]
} -cleanup {
    set ::shoal::draw::file {}
} -result {1 1 1 1 1 1}

test draw-settings-garbled-2 {a pvt not in specs/corners.spec is an error naming the key and value} -body {
    spec_with {pvt slow_1p08V_150C cell sg13g2_mux2_1  related A0} {pvt nokit cell sg13g2_mux2_1  related A0}
    ::shoal::draw::settings
} -cleanup {
    set ::shoal::draw::file {}
} -returnCodes error -match glob -result {*draw.spec: key 'review/21/pvt' is 'nokit', not a PVT of specs/corners.spec*}

test draw-settings-garbled-3 {a group that is no side state of the arc, a missing key and a review entry of odd words are errors} -body {
    set out {}
    spec_with {related A0 pin X group !A1&!S   table fall_transition slew_ps 687.1} \
        {related A0 pin X group !A1&S   table fall_transition slew_ps 687.1}
    lappend out [catch {::shoal::draw::settings} m] [string match {*key 'review/3/group' is '!A1&S', not default or the when*} $m]
    spec_with {table cell_rise       slew_ps 10.3   load_ff 1.33} {table cell_rise       slew_ps 10.3}
    lappend out [catch {::shoal::draw::settings} m] [string match {*key 'review/1' is '*', not a dict of pvt, cell*} $m]
    spec_with {draw {seed 7321 points 2 limit_pct 5 limit_ps 2}} {draw {seed 7321 points 2 limit_pct 5}}
    lappend out [catch {::shoal::draw::settings} m] [string match {*draw.spec: key 'draw/limit_ps' is missing} $m]
} -cleanup {
    set ::shoal::draw::file {}
} -result {1 1 1 1 1 1}

test draw-settings-limits-1 {points 1 and seed 2147483647 are taken; points 0 and seed 2147483648, each one past, are errors} -body {
    set out {}
    foreach {old new} {{points 2} {points 1} {seed 7321} {seed 2147483647}} {
        spec_with $old $new
        lappend out [catch {::shoal::draw::settings}]
    }
    foreach {old new} {{points 2} {points 0} {seed 7321} {seed 2147483648}} {
        spec_with $old $new
        lappend out [catch {::shoal::draw::settings} m] [string match {*key 'draw/*' is '*', not a whole number from*} $m]
    }
    set out
} -cleanup {
    set ::shoal::draw::file {}
} -result {0 0 1 1 1 1}

test draw-settings-missing-1 {a missing spec file is an error naming it} -body {
    set ::shoal::draw::file [file join [::shoal::test::scratch nospec] draw.spec]
    ::shoal::draw::settings
} -cleanup {
    set ::shoal::draw::file {}
} -returnCodes error -match glob -result {*_nospec/draw.spec: no such file}

# Draw the points

test draw-on-grid-1 {0.499% from an index value is on the grid and 0.501% off, above and below it} -body {
    lmap v {100.499 100.501 99.501 99.499} {::shoal::draw::on_grid $v {10 100 1000}}
} -result {1 0 1 0}

test draw-points-1 {the hand Liberty at typ: 2 points of A0 -> X, the same twice, inside the index and off every index value by more than 0.5%} -body {
    set a [::shoal::draw::points typ_1p20V_25C $::shoal::test::draw::hand]
    set b [::shoal::draw::points typ_1p20V_25C $::shoal::test::draw::hand]
    set out [list [llength $a] [string equal $a $b]]
    foreach p $a {
        set s [dict get $p slew_ps]
        set l [dict get $p load_ff]
        puts "draw-points-1: $s ps, $l fF"
        lappend out [expr {$s > 10 && $s < 1000 && $l > 1 && $l < 100}] \
            [expr {min(abs($s - 10) / 10.0, abs($s - 100) / 100.0, abs($s - 1000) / 1000.0) > 0.005
                   && min(abs($l - 1) / 1.0, abs($l - 10) / 10.0, abs($l - 100) / 100.0) > 0.005}]
    }
    lappend out [dict get [lindex $a 0] groups] [dict get [lindex $a 0] tables]
} -result {2 1 1 1 1 1 {!A1&!S A1&!S default} {cell_rise cell_fall rise_transition fall_transition}}

test draw-points-2 {seed 11 at typ (place 0): the first point is 10 ps x 100^rand() and 1 fF x 100^rand() of Tcl's own generator, 78.31 ps and 4.201 fF} -body {
    spec_with {seed 7321} {seed 11}
    set p [lindex [::shoal::draw::points typ_1p20V_25C $::shoal::test::draw::hand] 0]
    expr {srand(11)}
    set slew [format %.4g [expr {10 * pow(100, rand())}]]
    set load [format %.4g [expr {1 * pow(100, rand())}]]
    list [dict get $p slew_ps] [dict get $p load_ff] $slew $load
} -cleanup {
    set ::shoal::draw::file {}
} -result {78.31 4.201 78.31 4.201}

test draw-points-3 {two PVTs draw other points from one Liberty, since each adds its place to the seed} -body {
    set a [::shoal::draw::points typ_1p20V_25C $::shoal::test::draw::hand]
    set b [::shoal::draw::points slow_1p08V_125C $::shoal::test::draw::hand]
    expr {[column $a slew_ps] ne [column $b slew_ps]}
} -result 1

test draw-points-committed-1 {the committed typ Liberty: 2 points for each of its 10 arc groups, every one off the grid of its table} -body {
    set lib [::shoal::draw::library $::shoal::test::draw::committed]
    set points [::shoal::draw::points typ_1p20V_25C $::shoal::test::draw::committed]
    set off 1
    foreach p $points {
        dict with p {}
        set t [dict get $lib tables [list $cell $related $pin default cell_rise]]
        if {[::shoal::draw::on_grid $slew_ps [dict get $t index_1]] || [::shoal::draw::on_grid $load_ff [dict get $t index_2]]} {
            set off "$cell $related at $slew_ps ps, $load_ff fF lies on the grid"
        }
    }
    list [llength $points] $off
} -result {20 1}

test draw-points-range-1 {an index range that lies all within 0.5% of its values gives no point, an error; one a little wider gives points} -body {
    set narrow [hand_with {index_1 ("0.01, 0.1, 1")} {index_1 ("0.01, 0.01004, 0.01008")}]
    set wider [hand_with {index_1 ("0.01, 0.1, 1")} {index_1 ("0.01, 0.0102, 0.0104")}]
    list [catch {::shoal::draw::points typ_1p20V_25C $narrow} m] \
        [string match {*draw_hand.lib: sg13g2_mux2_1 A0 -> X: no point off the grid in 1000 draws} $m] \
        [llength [::shoal::draw::points typ_1p20V_25C $wider]]
} -result {1 1 2}

test draw-points-missing-1 {a Liberty lacking a cell of the spec with no Left out line, a missing Liberty and an unknown pvt are errors} -body {
    set lib [hand_with { * Left out: sg13g2_inv_1, sg13g2_buf_8, sg13g2_nand2_2, sg13g2_a21oi_1, each with its misses in the report of this run} { *}]
    set out {}
    lappend out [catch {::shoal::draw::points typ_1p20V_25C $lib} m] \
        [string match {*draw_hand.lib: no cell sg13g2_inv_1 of specs/cells.spec, and no Left out line names it} $m]
    lappend out [catch {::shoal::draw::points typ_1p20V_25C [file join [::shoal::test::scratch none] shoal.lib]} m] \
        [string match {*_none/shoal.lib: no such file} $m]
    lappend out [catch {::shoal::draw::points nokit $::shoal::test::draw::hand} m] \
        [string match {specs/corners.spec: no device corner 'nokit'*} $m]
} -result {1 1 1 1 1 1}

# Look up the Liberty

test draw-lookup-1 {A1&!S cell_fall off the grid: 32.5 ps, 7.75 fF (u 0.25, v 0.75) gives 25.75 ps and 775 ps, 77.5 fF in the last interval (u 0.75, v 0.75) 206 ps (hand)} -body {
    set lib [::shoal::draw::library $::shoal::test::draw::hand]
    list [::shoal::test::near [::shoal::draw::lookup $lib sg13g2_mux2_1 A0 X A1&!S cell_fall 32.5 7.75] 25.75 1e-12] \
        [::shoal::test::near [::shoal::draw::lookup $lib sg13g2_mux2_1 A0 X A1&!S cell_fall 775 77.5] 206.0 1e-12]
} -result {1 1}

test draw-lookup-2 {the same point in the default group's cell_fall, 4 ps above at every corner, gives 29.75 ps, and in !A1&!S's, 4 ps below, 21.75 ps (hand)} -body {
    set lib [::shoal::draw::library $::shoal::test::draw::hand]
    list [::shoal::test::near [::shoal::draw::lookup $lib sg13g2_mux2_1 A0 X default cell_fall 32.5 7.75] 29.75 1e-12] \
        [::shoal::test::near [::shoal::draw::lookup $lib sg13g2_mux2_1 A0 X !A1&!S cell_fall 32.5 7.75] 21.75 1e-12]
} -result {1 1}

test draw-lookup-3 {a point past the last index value and a group the Liberty lacks are errors naming the Liberty and table} -body {
    set lib [::shoal::draw::library $::shoal::test::draw::hand]
    list [catch {::shoal::draw::lookup $lib sg13g2_mux2_1 A0 X A1&!S cell_fall 1001 7.75} m] \
        [string match {*draw_hand.lib line *: sg13g2_mux2_1 A0 -> X group A1&!S cell_fall at 1001 ps, 7.75 fF: value '1001' lies outside the axis*} $m] \
        [catch {::shoal::draw::lookup $lib sg13g2_mux2_1 A0 X A1&S cell_fall 32.5 7.75} m] \
        [string match {*draw_hand.lib: no cell_fall in group A1&S of sg13g2_mux2_1 A0 -> X} $m]
} -result {1 1 1 1}

test draw-library-garbled-1 {a Liberty without time_unit, or in 1s, is an error} -body {
    list [catch {::shoal::draw::library [hand_with {  time_unit : "1ns";} {}]} m1] [string match {*draw_hand.lib: no time_unit} $m1] \
        [catch {::shoal::draw::library [hand_with {time_unit : "1ns";} {time_unit : "1s";}]} m2] \
        [string match {*draw_hand.lib line 8: 'time_unit : "1s";' is not "1ns" or "1ps"} $m2]
} -result {1 1 1 1}

test draw-library-garbled-2 {a Liberty whose arc has two groups without when is an error naming the second table} -body {
    ::shoal::draw::library [hand_with {when : "!A1&!S";} {}]
} -returnCodes error -match glob -result {*draw_hand.lib line *: sg13g2_mux2_1/X cell_rise: a second cell_rise for A0 -> X, group default}

# Take the largest value of each table over the states

test draw-largest-1 {each table's largest value over two states, given in both orders} -body {
    set a {cell_rise 40 rise_transition 30 cell_fall 20 fall_transition 25}
    set b {cell_rise 35 rise_transition 33 cell_fall 22 fall_transition 21}
    list [::shoal::draw::largest [list $a $b]] [::shoal::draw::largest [list $b $a]]
} -result {{cell_rise 40 rise_transition 33 cell_fall 22 fall_transition 25} {cell_rise 40 rise_transition 33 cell_fall 22 fall_transition 25}}

test draw-largest-2 {numbers, not text, are compared: 9.5 against 10, in both orders; a value that is no number is an error} -body {
    list [::shoal::draw::largest {{cell_rise 9.5} {cell_rise 10}}] [::shoal::draw::largest {{cell_rise 10} {cell_rise 9.5}}] \
        [catch {::shoal::draw::largest {{cell_rise 10} {cell_rise NaN}}} m] $m
} -result {{cell_rise 10} {cell_rise 10} 1 {cell_rise 'NaN' is not a number}}

# Judge a value against the bar

test draw-verdict-pct-1 {against 100 ps: 104.99 and 95.01 pass within 5%; 105.01 and 94.99, just past 5% and 2 ps, miss} -body {
    lmap v {104.99 95.01 105.01 94.99} {dict get [::shoal::draw::verdict $v 100 {limit_pct 5 limit_ps 2}] pass}
} -result {1 1 0 0}

test draw-verdict-ps-1 {against 20 ps: 21.99 and 18.01 pass within 2 ps though 10% off; 22.01 and 17.99 miss} -body {
    lmap v {21.99 18.01 22.01 17.99} {dict get [::shoal::draw::verdict $v 20 {limit_pct 5 limit_ps 2}] pass}
} -result {1 1 0 0}

test draw-verdict-2 {the error, difference and share of bar of 46.85 against 49.82 ps: -5.96%, -2.97 ps, 1.19} -body {
    set v [::shoal::draw::verdict 46.85 49.82 {limit_pct 5 limit_ps 2}]
    list [format %.2f [dict get $v error_pct]] [format %.2f [dict get $v diff_ps]] \
        [format %.2f [dict get $v bar_share]] [dict get $v pass]
} -result {-5.96 -2.97 1.19 0}

test draw-verdict-3 {a Liberty or ngspice value that is no finite number is an error} -body {
    list [catch {::shoal::draw::verdict {} 20 {limit_pct 5 limit_ps 2}}] \
        [catch {::shoal::draw::verdict 20 Inf {limit_pct 5 limit_ps 2}}]
} -result {1 1}

# Judge points with a stand-in for ngspice

test draw-judge-default-1 {one drawn point of A0 -> X: each when group takes its state, and the default group the largest of each table, from state 0 or 1} -body {
    set point [point draw {!A1&!S A1&!S default} {cell_rise rise_transition cell_fall fall_transition} 32.5 7.75]
    set rows [judge_with ::shoal::test::draw::fake_simulate $::shoal::test::draw::hand [list $point]]
    set out [list [dict size $::shoal::test::draw::jobs]]
    foreach group {!A1&!S A1&!S default} {
        lappend out [lmap row $rows {expr {[dict get $row group] eq $group ? [format %.6g [dict get $row ngspice_ps]] : [continue]}}]
    }
    set fall [lmap row $rows {expr {[dict get $row group] eq "A1&!S" && [dict get $row table] eq "cell_fall" ? $row : [continue]}}]
    lappend out [format %.6g [dict get [lindex $fall 0] liberty_ps]] [lsort -unique [column $rows source]]
} -result {4 {40 30 20 25} {35 33 22 21} {40 33 22 25} 25.75 draw}

test draw-judge-default-2 {the stand-in's states swapped: the default group's values stay the largest, and the when groups swap} -body {
    set saved $::shoal::test::draw::measures
    set ::shoal::test::draw::measures [dict create 0 [dict get $saved 1] 1 [dict get $saved 0]]
    try {
        set point [point draw {!A1&!S A1&!S default} {cell_rise rise_transition cell_fall fall_transition} 32.5 7.75]
        set rows [judge_with ::shoal::test::draw::fake_simulate $::shoal::test::draw::hand [list $point]]
    } finally {
        set ::shoal::test::draw::measures $saved
    }
    set out {}
    foreach group {!A1&!S A1&!S default} {
        lappend out [lmap row $rows {expr {[dict get $row group] eq $group ? [format %.6g [dict get $row ngspice_ps]] : [continue]}}]
    }
    set out
} -result {{35 33 22 21} {40 30 20 25} {40 33 22 25}}

test draw-judge-review-1 {a review point of the !A1&!S group runs that state alone, both edges, and gives one row saying review; its fall_transition, 3 ps below cell_fall's, is 22.75 ps (hand)} -body {
    set point [dict merge [point review !A1&!S fall_transition 32.5 7.75] {seen {table_ps 1 ngspice_ps 1 error_pct 0}}]
    set rows [judge_with ::shoal::test::draw::fake_simulate $::shoal::test::draw::hand [list $point]]
    set row [lindex $rows 0]
    list [lsort [dict keys $::shoal::test::draw::jobs]] [llength $rows] [dict get $row source] \
        [format %.6g [dict get $row ngspice_ps]] [format %.6g [dict get $row liberty_ps]]
} -result {{draw_1_sg13g2_mux2_1_A0_X_0_fall draw_1_sg13g2_mux2_1_A0_X_0_rise} 1 review 25 22.75}

test draw-judge-decks-1 {judge writes each deck it runs to its folder, from the DC operating point} -body {
    set point [point review A1&!S cell_rise 32.5 7.75]
    judge_with ::shoal::test::draw::fake_simulate $::shoal::test::draw::hand [list $point]
    set out {}
    dict for {name deck} $::shoal::test::draw::jobs {
        lappend out [string match "*, from DC\n*" $deck] \
            [string equal [::shoal::test::read [file join $::shoal::test::draw::decks $name.sp]] $deck]
    }
    set out
} -result {1 1 1 1}

test draw-judge-left-out-1 {a review point of a cell the header leaves out is a row marked left out, no pass, and no run} -body {
    set point [dict create source review pvt typ_1p20V_25C cell sg13g2_a21oi_1 related A1 pin Y \
        groups default tables cell_rise slew_ps 10.3 load_ff 1.33]
    set rows [judge_with ::shoal::test::draw::fake_simulate $::shoal::test::draw::hand [list $point]]
    list [dict size $::shoal::test::draw::jobs] [column $rows status] [column $rows pass] [llength [::shoal::draw::misses $rows]]
} -result {0 {{left out}} 0 1}

test draw-judge-missing-1 {a review point whose group the Liberty lacks, and one whose cell it lacks with no Left out line, are errors} -body {
    set noGroup [hand_with {when : "!A1&!S";} {when : "!A1&S";}]
    set noLine [hand_with { * Left out: sg13g2_inv_1, sg13g2_buf_8, sg13g2_nand2_2, sg13g2_a21oi_1, each with its misses in the report of this run} { *}]
    set a [point review !A1&!S fall_transition 32.5 7.75]
    set b [dict create source review pvt typ_1p20V_25C cell sg13g2_a21oi_1 related A1 pin Y \
        groups default tables cell_rise slew_ps 10.3 load_ff 1.33]
    list [catch {judge_with ::shoal::test::draw::fake_simulate $noGroup [list $a]} m1] \
        [string match {*draw_hand.lib: no fall_transition in group !A1&!S of sg13g2_mux2_1 A0 -> X} $m1] \
        [catch {judge_with ::shoal::test::draw::fake_simulate $noLine [list $b]} m2] \
        [string match {*draw_hand.lib: no cell sg13g2_a21oi_1, and no Left out line names it} $m2]
} -result {1 1 1 1}

test draw-judge-missing-2 {a missing Liberty is an error naming it, and a point of another PVT is an error} -body {
    set point [point review A1&!S cell_rise 32.5 7.75]
    list [catch {judge_with ::shoal::test::draw::fake_simulate [file join [::shoal::test::scratch none] shoal.lib] [list $point]} m1] \
        [string match {*_none/shoal.lib: no such file} $m1] \
        [catch {judge_with ::shoal::test::draw::fake_simulate $::shoal::test::draw::hand [list [dict replace $point pvt fast_1p32V_m40C]]} m2] $m2
} -result {1 1 1 {point 1 of sg13g2_mux2_1 is for fast_1p32V_m40C, not typ_1p20V_25C}}

test draw-judge-empty-1 {no point to judge and no row to report are errors, never a pass} -body {
    list [catch {judge_with ::shoal::test::draw::fake_simulate $::shoal::test::draw::hand {}} m1] \
        [string match {*draw_hand.lib: no point to judge at typ_1p20V_25C} $m1] \
        [catch {::shoal::draw::report {}} m2] $m2
} -result {1 1 1 {shoal::draw::report: no row to report}}

proc ::shoal::test::draw::failing_simulate {jobs label} {
    return -code error -errorcode {SHOAL POOL RUN_FAILED} \
        "ngspice run failed: deck [lindex [dict keys $jobs] 0].sp, log run.log: ngspice: doAnalyses: TRAN: Timestep too small"
}

proc ::shoal::test::draw::unsettled_simulate {jobs label} {
    set out [fake_simulate $jobs $label]
    dict for {name m} $out {
        dict set out $name settle 0.6
    }
    return $out
}

proc ::shoal::test::draw::empty_simulate {jobs label} {
    return {}
}

test draw-judge-spice-1 {a failed ngspice run, an output that never settles and a run with no measures are errors, never rows} -body {
    set point [point review A1&!S cell_rise 32.5 7.75]
    set out {}
    foreach stand {failing_simulate unsettled_simulate empty_simulate} pattern {
        {ngspice run failed: deck draw_1_sg13g2_mux2_1_A0_X_1_rise.sp, log run.log: ngspice: doAnalyses: TRAN: Timestep too small}
        {sg13g2_mux2_1 A0 -> X at slew,load 32.5,7.75 (off-grid check): output at 0.6 V after the rise input edge, not within 2% of 1.2* V*}
        {off-grid points at typ_1p20V_25C: run draw_1_sg13g2_mux2_1_A0_X_1_rise gave no measures}
    } {
        lappend out [catch {judge_with ::shoal::test::draw::$stand $::shoal::test::draw::hand [list $point]} m] \
            [expr {[string match $pattern $m] ? 1 : $m}]
    }
    set out
} -result {1 1 1 1 1 1}

# Report

test draw-worst-1 {the drawn row of the larger share of bar per PVT and table, given in both orders; review and left-out rows are passed over} -body {
    set a [row draw typ_1p20V_25C cell_rise 0.8 1 point 1]
    set b [row draw typ_1p20V_25C cell_rise 1.2 0 point 2]
    set c [row review typ_1p20V_25C cell_rise 3.0 0 point 3]
    set d [row draw typ_1p20V_25C cell_rise {} 0 point 4 status {left out}]
    list [column [::shoal::draw::worst [list $a $b $c $d]] point] [column [::shoal::draw::worst [list $d $c $b $a]] point]
} -result {2 2}

test draw-worst-2 {one row per PVT and table} -body {
    set rows [list [row draw typ_1p20V_25C cell_rise 0.8 1 point 1] [row draw typ_1p20V_25C cell_fall 0.1 1 point 1] \
        [row draw fast_1p32V_m40C cell_rise 0.2 1 point 2] [row draw typ_1p20V_25C cell_rise 0.9 1 point 3]]
    lmap r [::shoal::draw::worst $rows] {list [dict get $r pvt] [dict get $r table] [dict get $r point]}
} -result {{typ_1p20V_25C cell_rise 3} {typ_1p20V_25C cell_fall 1} {fast_1p32V_m40C cell_rise 2}}

test draw-report-1 {the report: what ran, each review row and the worst drawn row, and the counts} -body {
    set rows [list \
        [row review typ_1p20V_25C cell_rise 1.19 0 point 1 seen {table_ps 46.85 ngspice_ps 49.82 error_pct -6.0}] \
        [row review typ_1p20V_25C cell_rise {} 0 point 2 status {left out} seen {table_ps 1 ngspice_ps 2 error_pct 0}] \
        [row draw typ_1p20V_25C cell_rise 0.4 1 point 3] [row draw typ_1p20V_25C cell_rise 0.6 1 point 4]]
    set lines [::shoal::draw::report $rows]
    list [llength $lines] [string match {Checked typ_1p20V_25C at 2 points of the review and 2 drawn points (seed 7321,*largest value of each table over the states*within 5% or 2 ps of ngspice, signoff's arcs bar*} [lindex $lines 0]] \
        [llength [lsearch -all $lines {| review *}]] [llength [lsearch -all $lines {| draw *}]] \
        [string match {*| 0.60 | pass |*} [lsearch -inline $lines {| draw *}]] \
        [string match {*| left out | not run |*| 1.00 / 2.00 |} [lindex [lsearch -all -inline $lines {| review *}] 1]] \
        [lindex $lines end]
} -result {9 1 2 1 1 1 {Passed 2 of 4 rows (2 review, 2 drawn); missed 2, 1 of them left out.}}

test draw-absent-1 {the hand Liberty holds mux2_1's A0 arc alone: A1 and S are absent, and the cells it leaves out are not listed} -body {
    ::shoal::draw::absent $::shoal::test::draw::hand
} -result {{sg13g2_mux2_1 A1 X} {sg13g2_mux2_1 S X}}

test draw-report-2 {the report names each arc that got no point, and its PVT} -body {
    set lines [::shoal::draw::report [list [row draw typ_1p20V_25C cell_rise 0.4 1]] \
        [dict create typ_1p20V_25C [::shoal::draw::absent $::shoal::test::draw::hand]]]
    lindex $lines 2
} -result {No point was drawn for sg13g2_mux2_1 A1 -> X at typ_1p20V_25C, sg13g2_mux2_1 S -> X at typ_1p20V_25C, which the Liberty does not hold; the review points and the arcs it holds were checked.}

test draw-misses-1 {misses gives the rows that do not pass, in order} -body {
    set rows [list [row draw typ_1p20V_25C cell_rise 0.8 1 point 1] [row draw typ_1p20V_25C cell_rise 1.2 0 point 2] \
        [row review typ_1p20V_25C cell_fall 1.5 0 point 3]]
    column [::shoal::draw::misses $rows] point
} -result {2 3}

# Leave a flip-flop's tables out

# A Liberty with the hand flop beside the cells of the given one, under the same file name
proc ::shoal::test::draw::with_flop {path} {
    return [::shoal::test::write [file join [::shoal::test::scratch flop] [file tail $path]] \
                [::shoal::test::check_seq::with_flop [::shoal::test::read $path]]]
}
namespace eval ::shoal::test::draw {
    namespace export with_flop
}
namespace import ::shoal::test::draw::with_flop

test draw-seq-library-1 {the committed typ Liberty with the flop gives the same delay and transition tables and arcs as without it; the flop is present and listed as sequential} -body {
    set plain [::shoal::draw::library $::shoal::test::draw::committed]
    set flop [::shoal::draw::library [with_flop $::shoal::test::draw::committed]]
    puts "draw-seq-library-1: [dict size [dict get $plain tables]] tables without the flop, [dict size [dict get $flop tables]] with it"
    list [string equal [dict get $plain tables] [dict get $flop tables]] [string equal [dict get $plain arcs] [dict get $flop arcs]] \
        [lsearch -all -inline [dict get $flop present] *dfrbp*] [dict get $flop sequential] \
        [llength [lsearch -all -index 0 [dict keys [dict get $flop tables]] sg13g2_dfrbp_1]]
} -result {1 1 sg13g2_dfrbp_1 sg13g2_dfrbp_1 0}

test draw-seq-library-2 {only cell_rise, cell_fall, rise_transition and fall_transition are read: a min_pulse_width group of one index and a setup_rising group put on mux2_1's X are left out} -body {
    set text [::shoal::test::read $::shoal::test::draw::hand]
    set extra [join {
        {      timing () {}
        {        related_pin : "A0";}
        {        timing_type : min_pulse_width;}
        {        rise_constraint (mpw_template_1) {}
        {          index_1 ("0.01, 0.04");}
        {          values ("0.05, 0.06");}
        {        }}
        {      }}
        {      timing () {}
        {        related_pin : "A0";}
        {        timing_type : setup_rising;}
        {        rise_constraint (constraint_template_1) {}
        {          index_1 ("0.01, 0.04");}
        {          index_2 ("0.02, 0.08");}
        {          values ("0.01, 0.02", "0.03, 0.04");}
        {        }}
        {      }}
    } \n]
    set at [string first "      function : \"(A0&!S)|(A1&S)\";\n" $text]
    set at [expr {[string first "\n" $text $at] + 1}]
    set path [::shoal::test::write [file join [::shoal::test::scratch checks] draw_hand.lib] \
                  "[string range $text 0 [expr {$at - 1}]]$extra\n[string range $text $at end]"]
    set plain [::shoal::draw::library $::shoal::test::draw::hand]
    set with [::shoal::draw::library $path]

    # Compare the tables but for their lines, which the added groups move
    set tables {}
    foreach lib [list $plain $with] {
        lappend tables [dict map {key table} [dict get $lib tables] {dict remove $table line}]
    }
    list [llength [lsearch -all [split [::shoal::test::read $path] \n] *timing_type*]] \
        [llength [lsearch -all [split $text \n] *timing_type*]] [dict size [lindex $tables 0]] \
        [string equal {*}$tables] [string equal [dict get $plain arcs] [dict get $with arcs]]
} -result {5 3 12 1 1}

test draw-seq-points-1 {the committed typ Liberty with the flop draws the same points as without it, and the hand one too} -body {
    list [string equal [::shoal::draw::points typ_1p20V_25C $::shoal::test::draw::committed] \
              [::shoal::draw::points typ_1p20V_25C [with_flop $::shoal::test::draw::committed]]] \
        [string equal [::shoal::draw::points typ_1p20V_25C $::shoal::test::draw::hand] \
             [::shoal::draw::points typ_1p20V_25C [with_flop $::shoal::test::draw::hand]]]
} -result {1 1}

test draw-seq-judge-1 {a drawn point of mux2_1 A0 -> X judged on the hand Liberty with the flop gives the same rows and runs as without it} -body {
    set point [point draw {!A1&!S A1&!S default} {cell_rise rise_transition cell_fall fall_transition} 32.5 7.75]
    set plain [judge_with ::shoal::test::draw::fake_simulate $::shoal::test::draw::hand [list $point]]
    set plain_jobs [lsort [dict keys $::shoal::test::draw::jobs]]
    set flop [judge_with ::shoal::test::draw::fake_simulate [with_flop $::shoal::test::draw::hand] [list $point]]
    list [llength $plain] [string equal $plain $flop] [string equal $plain_jobs [lsort [dict keys $::shoal::test::draw::jobs]]]
} -result {12 1 1}

test draw-seq-judge-2 {a point of the flop is an error naming it, never a row or a run} -body {
    set point [dict create source draw pvt typ_1p20V_25C cell sg13g2_dfrbp_1 related CLK pin Q \
        groups default tables cell_rise slew_ps 32.5 load_ff 7.75]
    set code [catch {judge_with ::shoal::test::draw::fake_simulate [with_flop $::shoal::test::draw::hand] [list $point]} message options]
    list $code [dict get $options -errorcode] $message [dict size $::shoal::test::draw::jobs]
} -result {1 {SHOAL DRAW SEQUENTIAL} {point 1 is of sg13g2_dfrbp_1, a sequential cell, whose tables this check leaves out} 0}

test draw-seq-absent-1 {absent gives the same arcs on the hand Liberty with the flop, whose arcs list in the specs is empty, as without it} -body {
    list [::shoal::draw::absent [with_flop $::shoal::test::draw::hand]] [::shoal::draw::absent $::shoal::test::draw::hand]
} -result {{{sg13g2_mux2_1 A1 X} {sg13g2_mux2_1 S X}} {{sg13g2_mux2_1 A1 X} {sg13g2_mux2_1 S X}}}

test draw-seq-settings-1 {a review point of the flop is an error naming the key and the cell} -body {
    spec_with {pvt slow_1p08V_150C cell sg13g2_mux2_1  related A0} {pvt slow_1p08V_150C cell sg13g2_dfrbp_1  related A0}
    ::shoal::draw::settings
} -cleanup {
    set ::shoal::draw::file {}
} -returnCodes error -match glob -result {*draw.spec: key 'review/21/cell' is 'sg13g2_dfrbp_1', a sequential cell, whose tables this check leaves out}

test draw-seq-report-1 {the paragraph of what ran says that no table of the flop was judged, and why} -body {
    set lines [::shoal::draw::report [list [row draw typ_1p20V_25C cell_rise 0.4 1]]]
    string match {Checked *A point whose cell the header leaves out is not a pass. No table of sg13g2_dfrbp_1, the sequential cell of specs/cells.spec, was judged, since *clock edge, clear, preset or check.} [lindex $lines 0]
} -result 1

# Run ngspice

test draw-live-review-1 {typ a21oi_1 A1 -> Y cell_rise at 10.3 ps, 1.33 fF from DC lies within 0.5% of the review's 49.82 ps} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch pool_review] -workers 2]
} -body {
    set point [lindex [::shoal::draw::review typ_1p20V_25C] 0]
    set rows [::shoal::draw::judge typ_1p20V_25C $::shoal::test::draw::committed [list $point] [::shoal::test::scratch decks_review]]
    set row [lindex $rows 0]
    puts "draw-live-review-1: ngspice [format %.2f [dict get $row ngspice_ps]] ps, Liberty\
        [format %.2f [dict get $row liberty_ps]] ps, [format %+.2f [dict get $row error_pct]]%"
    list [llength $rows] [dict get $row table] [::shoal::test::near [dict get $row ngspice_ps] 49.82 0.005]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {1 cell_rise 1}

test draw-live-default-1 {the first drawn point of a21oi_1 B1 -> Y at typ: three when groups and the default, whose every table is the largest of the three} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch pool_default] -workers 2]
} -body {
    set points [::shoal::draw::points typ_1p20V_25C $::shoal::test::draw::committed]
    set point [lindex [lmap p $points {expr {[dict get $p related] eq "B1" ? $p : [continue]}}] 0]
    set rows [::shoal::draw::judge typ_1p20V_25C $::shoal::test::draw::committed [list $point] [::shoal::test::scratch decks_default]]
    set out [list [llength $rows] [lsort -unique [column $rows group]]]
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        set whens {}
        set default {}
        foreach row $rows {
            if {[dict get $row table] ne $table} {
                continue
            }
            if {[dict get $row group] eq "default"} {
                set default [dict get $row ngspice_ps]
            } else {
                lappend whens [dict get $row ngspice_ps]
            }
        }
        puts "draw-live-default-1: $table states [join [lmap v $whens {format %.2f $v}] {, }] ps, default [format %.2f $default] ps"
        lappend out [expr {$default == [::tcl::mathfunc::max {*}$whens]}]
    }
    set out
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {16 {!A1&!A2 !A1&A2 A1&!A2 default} 1 1 1 1}

cleanupTests
