# Flip-flop report tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::seq_report {
    # The context of a combinational run, as the report reads it
    variable ctx {refine {tolerance_pct 2 max_points 16} finer {divide 4 tolerance_pct 0.5} header typ_1p20V_25C}
    variable median {value {2.5 % (at most 25), the median of 10 entries}}
}

# Take a fixed stage limit, so that the expected text does not follow specs/char.spec
rename ::shoal::pinload::limits ::shoal::pinload::limits_saved
proc ::shoal::pinload::limits {} {
    return {drivers {sg13g2_buf_8 sg13g2_a21oi_1} refit_pct 1 stage_pct 3}
}

# One check-point error as ::shoal::seq::cell gives it
proc ::shoal::test::seq_report::point_error {table kind x y error_ps error_pct} {
    return [dict create table $table kind $kind i 0 j 0 x $x y $y value 100 bilinear [expr {100 + $error_ps}] \
                error_ps $error_ps error_pct $error_pct]
}

# The hand-made flip-flop with the keys of ::shoal::seq::cell beyond the Liberty's, each
# figure distinct: bisect steps of 7 ps out to 1900 ps, to 0.3 ps or 21 steps, push-out 9%,
# keep 11%, checks refined to 2.25% and 1.5 ps within 13 points, arcs to 1.75% within 12,
# each input's pin fit and charge over swing, and max_fanout 5 on Q and 6 on Q_N
proc ::shoal::test::seq_report::flop {} {
    puts "seq-report: building the hand-made sg13g2_dfrbp_1"
    set c [source [::shoal::test::path tests cases seq_dfrbp_hand.tcl]]
    dict set c ctx [dict create header typ_1p20V_25C \
        seq {bisect {step_ps 7 reach_ps 1900 resolution_ps 0.3 max_steps 21} pushout_pct 9 keep_pct 11
             refine {tolerance_pct 2.25 tolerance_ps 1.5 max_points 13} set_slew_ps 40 margin_ps 250} \
        roles {clock CLK data D reset RESET_B q Q qn Q_N} \
        thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50
            output_threshold_pct_rise 50 output_threshold_pct_fall 50
            slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
            slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
            slew_derate_from_library 1} \
        constraint_slews_ps {10 40} pulse_slews_ps {15 60} \
        refine {tolerance_pct 1.75 max_points 12} \
        grid {slews_ps {15 30} loads_ff {2 6} pincap {slew_ps 90 load_ff 7}}]

    # Give each delay arc its refinement figures
    set arcs {}
    set n 0
    foreach a [dict get $c arcs] {
        incr n
        set prefix [expr {[dict get $a pin] eq "Q" ? "q" : "qn"}]
        set tables [lmap t {cell_rise rise_transition cell_fall fall_transition} {expr {[dict exists $a $t] ? $t : [continue]}}]
        set worst {}
        set centres {}
        set k 0
        foreach t $tables {
            incr k
            lappend worst [point_error ${prefix}_$t s 22.5 [expr {$k % 2 ? 2 : 6}] 0.$n$k 0.$k$n]
            lappend centres [point_error ${prefix}_$t c 22.5 4 1.$n$k 1.$k$n]
        }
        lappend arcs [dict merge $a [dict create rounds [expr {$n + 1}] points [expr {9 + $n}] \
                                         worst $worst centres $centres misses {}]]
    }
    dict set c arcs $arcs

    # Give each check its refinement figures and its push-out references
    set constraints {}
    set n 0
    foreach con [dict get $c constraints] {
        incr n
        set tables [lmap t {rise_constraint fall_constraint} {expr {[dict exists $con $t] ? $t : [continue]}}]
        set two [expr {[dict exists $con index_2] && [llength [dict get $con index_2]]}]
        set worst [lmap t $tables {point_error $t [expr {$two ? "c" : "s"}] 25 [expr {$two ? 22.5 : {}}] -0.$n 1.$n}]
        set references [expr {[dict get $con type] in {hold_rising removal_rising} ? {} : [list 5$n.25 6$n.5]}]
        lappend constraints [dict merge $con [dict create rounds $n points [expr {20 + $n}] worst $worst \
                                                  misses {} references $references load 2 floored {}]]
    }
    dict set c constraints $constraints

    # Give each input the other inputs' levels, its fit about its written rise and fall, and
    # its charge over swing
    foreach {pin side} {CLK {D 0 RESET_B 1} D {CLK 0 RESET_B 1} RESET_B {CLK 0 D 0}} {
        set p [dict get $c inputs $pin]
        dict set c inputs $pin side $side
        dict set c inputs $pin fit [dict create driver sg13g2_inv_1 arc {A Y} slew_ps 80 \
            rise_delay_ff [expr {[dict get $p rise] - 0.05}] rise_transition_ff [expr {[dict get $p rise] + 0.05}] \
            fall_delay_ff [expr {[dict get $p fall] - 0.15}] fall_transition_ff [expr {[dict get $p fall] + 0.15}] \
            rise [dict get $p rise] fall [dict get $p fall]]
        dict set c inputs $pin charge [dict create rise [expr {[dict get $p rise] - 0.4}] fall [expr {[dict get $p fall] - 0.7}]]
    }

    # Give each output its max_fanout
    foreach {pin limit} {Q 5 Q_N 6} {
        dict set c outputs $pin max_fanout $limit
    }
    return $c
}

# Replace one check's value at key, the check found by its pin and timing_type
proc ::shoal::test::seq_report::with_check {c pin type key value} {
    set out {}
    foreach con [dict get $c constraints] {
        if {[dict get $con pin] eq $pin && [dict get $con type] eq $type} {
            dict set con $key $value
        }
        lappend out $con
    }
    dict set c constraints $out
    return $c
}

proc ::shoal::test::seq_report::with_arc {c related pin key value} {
    set out {}
    foreach a [dict get $c arcs] {
        if {[dict get $a related] eq $related && [dict get $a pin] eq $pin} {
            dict set a $key $value
        }
        lappend out $a
    }
    dict set c arcs $out
    return $c
}

proc ::shoal::test::seq_report::combinational {} {
    return [source [::shoal::test::path tests cases seq_report_combinational.tcl]]
}

# The combinational results with the max_fanout that char gives each output: 7 on inv_1's Y
# and 10 on mux2_1's X
proc ::shoal::test::seq_report::combinational_fanout {} {
    set out {}
    foreach c [combinational] pin {Y X} limit {7 10} {
        dict set c outputs $pin max_fanout $limit
        lappend out $c
    }
    return $out
}

# The report of a run on results, left out as ::shoal::liberty::keep gives them unless given
proc ::shoal::test::seq_report::report {results args} {
    variable ctx
    variable median
    if {[llength $args]} {
        set left [lindex $args 0]
    } else {
        lassign [::shoal::liberty::keep $results] kept left
    }
    return [::shoal::report::char typ_1p20V_25C $results $left 0123456789abcdef \
                {bin/shoal char -pvt typ_1p20V_25C} {ran 40 hit 2} 12.25 2 $ctx {} $median]
}

# The lines of a report between a heading and the next of the same level
proc ::shoal::test::seq_report::section {text heading} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        return {}
    }
    regexp {^#+} $heading level
    set out {}
    foreach line [lrange $lines $start+1 end] {
        if {[regexp {^(#+) } $line - hashes] && [string length $hashes] <= [string length $level]} {
            break
        }
        lappend out $line
    }
    return $out
}

# The row of a table whose first cells match a glob
proc ::shoal::test::seq_report::row {lines pattern} {
    return [lsearch -all -inline -glob $lines $pattern]
}

# Check that combinational runs read as before

# The expected texts are those the char report made before flip-flops on the same results,
# context and arguments, but for the max_fanout of each output: their pin capacitance
# paragraph times the paths up to each output's max_fanout, and their Ranges section adds the
# sentence on max_fanout and a max_fanout row after each output's max_capacitance
test seq-report-combinational-1 {two combinational cells with max_fanout 7 and 10, one left out: the text is the committed combinational report, byte for byte} -body {
    set text [::shoal::test::seq_report::report [::shoal::test::seq_report::combinational_fanout]]
    puts "seq-report-combinational-1: [string length $text] characters"
    expr {$text eq [::shoal::test::read [::shoal::test::path tests cases seq_report_combinational.md]]}
} -result 1

test seq-report-combinational-2 {one combinational cell with max_fanout 7, nothing left out, with a bench and no kit median: the text is the committed combinational report} -body {
    set text [::shoal::report::char typ_1p20V_25C [lrange [::shoal::test::seq_report::combinational_fanout] 0 0] {} \
                  0123456789abcdef {bin/shoal char -pvt typ_1p20V_25C -workers 2 -bench {1 2}} {ran 40 hit 2} 12.25 2 \
                  $::shoal::test::seq_report::ctx \
                  {cell sg13g2_inv_1 arc {A Y} runs 13 cores 8 rows {{1 10.5 1.0} {2 5.5 1.909}}} \
                  {none {no reference check was run}}]
    expr {$text eq [::shoal::test::read [::shoal::test::path tests cases seq_report_combinational_bench.md]]}
} -result 1

test seq-report-combinational-3 {a combinational run has no flip-flop section and keeps its closing lines on tolerances} -body {
    set text [::shoal::test::seq_report::report [::shoal::test::seq_report::combinational]]
    list [string match "*## Flip-flop*" $text] [string match "*A flip-flop has no stage check*" $text]
} -result {0 0}

# Check the section's place and its figures

test seq-report-place-1 {a mixed run: the flip-flop section follows the start of each edge and comes before pin capacitance; the combinational sections leave the flop out} -body {
    set text [::shoal::test::seq_report::report [list {*}[::shoal::test::seq_report::combinational] [::shoal::test::seq_report::flop]]]
    set lines [split $text \n]
    set places [lmap h {{## Arcs} {## Start of each edge} {## Flip-flop} {### sg13g2_dfrbp_1} {## Pin capacitance} {## Left out} {## Ranges}} {
        lsearch -exact $lines $h
    }]
    list [expr {[lsort -integer $places] eq $places && [lindex $places 0] >= 0}] \
        [llength [::shoal::test::seq_report::row [::shoal::test::seq_report::section $text {## Arcs}] "| sg13g2_dfrbp_1 *"]] \
        [llength [::shoal::test::seq_report::row [::shoal::test::seq_report::section $text {## Pin capacitance}] "| sg13g2_dfrbp_1 *"]]
} -result {1 0 0}

test seq-report-place-2 {a run of the flip-flop alone: no combinational section, one blank line before the flip-flop section, its pins in the ranges beside the kit's} -body {
    set text [::shoal::test::seq_report::report [list [::shoal::test::seq_report::flop]]]
    set ranges [::shoal::test::seq_report::section $text {## Ranges}]
    list [string match "*## Arcs*" $text] [string match "*## Pin capacitance*" $text] \
        [string match "*run 0123456789abcdef.\n\n## Flip-flop\n\n### sg13g2_dfrbp_1\n*" $text] \
        [::shoal::test::seq_report::row $ranges "| sg13g2_dfrbp_1 | CLK *"] \
        [::shoal::test::seq_report::row $ranges "| sg13g2_dfrbp_1 | Q_N *"] \
        [string match "*No table lost a point*" $text] \
        [llength [::shoal::test::seq_report::row $ranges "A flip-flop's range takes no stage check*"]]
} -result {0 0 1 {{| sg13g2_dfrbp_1 | CLK | max_transition 2510 ps | 2507.4 ps |}} {{| sg13g2_dfrbp_1 | Q_N | max_capacitance 310 fF | 300 fF |} {| sg13g2_dfrbp_1 | Q_N | max_fanout 6 | default_max_fanout 8 |}} 0 1}

# Give each output's max_fanout beside the kit's default

test seq-report-ranges-fanout-1 {a mixed run: inv_1's Y, mux2_1's X and the flop's Q and Q_N each give a max_fanout row, 7, 10, 5 and 6, right after their max_capacitance, beside the kit's default_max_fanout 8} -body {
    set text [::shoal::test::seq_report::report [list {*}[::shoal::test::seq_report::combinational_fanout] [::shoal::test::seq_report::flop]]]
    set ranges [::shoal::test::seq_report::section $text {## Ranges}]
    set out {}
    foreach {cell pin} {sg13g2_inv_1 Y sg13g2_mux2_1 X sg13g2_dfrbp_1 Q sg13g2_dfrbp_1 Q_N} {
        set capacitance [lsearch -glob $ranges "| $cell | $pin | max_capacitance *"]
        set fanout [lsearch -all -glob $ranges "| $cell | $pin | max_fanout *"]
        lappend out $pin [expr {[llength $fanout] == 1 && $fanout == $capacitance + 1 ? [lindex $ranges $fanout] : [llength $fanout]}]
    }
    join $out \n
} -result {Y
| sg13g2_inv_1 | Y | max_fanout 7 | default_max_fanout 8 |
X
| sg13g2_mux2_1 | X | max_fanout 10 | default_max_fanout 8 |
Q
| sg13g2_dfrbp_1 | Q | max_fanout 5 | default_max_fanout 8 |
Q_N
| sg13g2_dfrbp_1 | Q_N | max_fanout 6 | default_max_fanout 8 |}

# A stand-in for the kit's Liberty, a copy with default_max_fanout 9 and one without it
test seq-report-ranges-fanout-2 {the kit's column follows the kit's Liberty: default_max_fanout 9 in a copy gives 9; a copy without it gives none} -body {
    set kit [::shoal::test::read [::shoal::kit::liberty typ_1p20V_25C]]
    set out {}
    foreach {label new} {nine "  default_max_fanout : 9;\n" without {}} {
        set path [::shoal::test::write [file join [::shoal::test::scratch kit_$label] kit.lib] $kit]
        ::shoal::test::replace_once $path "  default_max_fanout : 8;\n" $new
        rename ::shoal::kit::liberty ::shoal::kit::liberty_real
        proc ::shoal::kit::liberty {pvt} [list return $path]
        try {
            puts "seq-report-ranges-fanout-2: reporting with the kit Liberty $label"
            set text [::shoal::test::seq_report::report [lrange [::shoal::test::seq_report::combinational_fanout] 0 0]]
        } finally {
            rename ::shoal::kit::liberty {}
            rename ::shoal::kit::liberty_real ::shoal::kit::liberty
        }
        lappend out {*}[::shoal::test::seq_report::row [::shoal::test::seq_report::section $text {## Ranges}] "| sg13g2_inv_1 | Y | max_fanout *"]
    }
    join $out \n
} -result {| sg13g2_inv_1 | Y | max_fanout 7 | default_max_fanout 9 |
| sg13g2_inv_1 | Y | max_fanout 7 | none |}

test seq-report-figures-1 {the method gives each figure of the flop's context: 7, 1900, 0.3 ps, 21 steps, 9%, 11%, 2 fF, S/0.6, slews, 2.25% and 1.5 ps, 13 points, arcs 1.75% and 12 points} -body {
    set text [::shoal::test::seq_report::report [list [::shoal::test::seq_report::flop]]]
    lmap part {
        {doubling a step of 7 ps} {out to 1900 ps either way} {to 0.3 ps or 21 steps}
        {CLK to Q is at most 9% above its delay at the reach} {takes D's old level within 11% of VDD}
        {loaded with 2 fF, the smallest load of the delay index} {from the floor, S/0.6 for a slew S}
        {to the floor plus 1900 ps} {starts on 10, 40 ps in both axes} {table on 15, 60 ps}
        {misses both 2.25% and 1.5 ps, up to 13 points an axis}
        {more than 1.75% from the bilinear value, up to 12 points an axis}
        {each output at 7 fF} {over a full swing divided by VDD at 90 ps (pincap in specs/char.spec)}
    } {
        string match "*[string map {* \\* ? \\? [ \\[} $part]*" $text
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test seq-report-figures-2 {push-out 9% changed to 12%: the text says 12% and no longer 9%} -body {
    set c [::shoal::test::seq_report::flop]
    dict set c ctx seq pushout_pct 12
    set text [::shoal::test::seq_report::report [list $c]]
    list [string match "*at most 12% above its delay*" $text] [string match "*at most 9% above*" $text]
} -result {1 0}

test seq-report-figures-3 {slew thresholds 10/90: the floor is S/0.8; 20/80 with a derate of 0.5 gives S/1.2 and names the derate} -body {
    set c [::shoal::test::seq_report::flop]
    foreach dir {rise fall} {
        dict set c ctx thresholds slew_lower_threshold_pct_$dir 10
        dict set c ctx thresholds slew_upper_threshold_pct_$dir 90
    }
    set d [::shoal::test::seq_report::flop]
    dict set d ctx thresholds slew_derate_from_library 0.5
    list [string match "*the floor, S/0.8 for a slew S,*" [::shoal::test::seq_report::report [list $c]]] \
        [string match "*the floor, S/1.2 for a slew S,*slew_derate_from_library of 0.5,*" [::shoal::test::seq_report::report [list $d]]]
} -result {1 1}

test seq-report-figures-4 {rise thresholds 20/80 and fall 10/90: the floor takes the narrower share, S/0.6} -body {
    set c [::shoal::test::seq_report::flop]
    dict set c ctx thresholds slew_lower_threshold_pct_fall 10
    dict set c ctx thresholds slew_upper_threshold_pct_fall 90
    string match "*the floor, S/0.6 for a slew S,*" [::shoal::test::seq_report::report [list $c]]
} -result 1

test seq-report-loads-1 {checks at 2 and 4 fF are both named, least first} -body {
    set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] D hold_rising load 4]
    string match "*loaded with 2, 4 fF,*" [::shoal::test::seq_report::report [list $c]]
} -result 1

# Check the delay arcs' table

test seq-report-arcs-1 {each delay arc is a row with its timing_type, grid, rounds, points and Liberty's table names} -body {
    set text [::shoal::test::seq_report::report [list [::shoal::test::seq_report::flop]]]
    ::shoal::test::seq_report::row [split $text \n] "| RESET_B -> Q_N *"
} -result {{| RESET_B -> Q_N | preset | 2x2 | 5 | 13 | cell_rise 0.14 (22.5, 2); rise_transition 0.24 (22.5, 6) | cell_rise 1.14 (22.5, 4); rise_transition 1.24 (22.5, 4) | yes |}}

test seq-report-arcs-worst-1 {two centre errors of cell_rise, 1.25% and 1.5%, in both orders: the row gives 1.50%} -body {
    set out {}
    foreach centres [list {{q_cell_rise c 15 4 0.5 1.25} {q_cell_rise c 30 4 0.75 1.5}} {{q_cell_rise c 30 4 0.75 1.5} {q_cell_rise c 15 4 0.5 1.25}}] {
        set errors [lmap e $centres {::shoal::test::seq_report::point_error {*}$e}]
        set c [::shoal::test::seq_report::with_arc [::shoal::test::seq_report::flop] CLK Q centres $errors]
        set row [::shoal::test::seq_report::row [split [::shoal::test::seq_report::report [list $c]] \n] "| CLK -> Q *"]
        lappend out [lindex [split [lindex $row 0] |] 7]
    }
    set out
} -result {{ cell_rise 1.50 (30, 4) } { cell_rise 1.50 (30, 4) }}

test seq-report-arcs-worst-2 {errors of -2% and 1.5% in both orders: the larger in size, -2.00, is given} -body {
    set out {}
    foreach worst [list {{q_cell_fall s 15 2 0.5 1.5} {q_cell_fall s 30 6 -0.75 -2}} {{q_cell_fall s 30 6 -0.75 -2} {q_cell_fall s 15 2 0.5 1.5}}] {
        set errors [lmap e $worst {::shoal::test::seq_report::point_error {*}$e}]
        set c [::shoal::test::seq_report::with_arc [::shoal::test::seq_report::flop] CLK Q worst $errors]
        set row [::shoal::test::seq_report::row [split [::shoal::test::seq_report::report [list $c]] \n] "| CLK -> Q *"]
        lappend out [lindex [split [lindex $row 0] |] 6]
    }
    set out
} -result {{ cell_fall -2.00 (30, 6) } { cell_fall -2.00 (30, 6) }}

test seq-report-arcs-worst-3 {an error that is no number is an error} -body {
    set errors [list [::shoal::test::seq_report::point_error q_cell_rise c 15 4 0.5 high]]
    ::shoal::test::seq_report::report [list [::shoal::test::seq_report::with_arc [::shoal::test::seq_report::flop] CLK Q centres $errors]]
} -returnCodes error -errorCode {SHOAL REPORT VALUE} -match glob -result {*CLK -> Q centres has error_pct 'high', not a number}

test seq-report-arcs-written-1 {an arc with one miss is written no; the others yes} -body {
    set c [::shoal::test::seq_report::with_arc [::shoal::test::seq_report::flop] CLK Q_N misses {{qn_cell_fall 2.60 30 6}}]
    set lines [split [::shoal::test::seq_report::report [list $c]] \n]
    list [string match "*| no: left out |" [lindex [::shoal::test::seq_report::row $lines "| CLK -> Q_N *"] 0]] \
        [string match "*| yes |" [lindex [::shoal::test::seq_report::row $lines "| CLK -> Q |*"] 0]]
} -result {1 1}

# Check the checks' table

test seq-report-checks-1 {setup on D: when, both tables, 2x3 grid, rounds, points, worst check with its ps and both slews, the push-out range} -body {
    set text [::shoal::test::seq_report::report [list [::shoal::test::seq_report::flop]]]
    ::shoal::test::seq_report::row [split $text \n] "| D | CLK | setup_rising *"
} -result {{| D | CLK | setup_rising | RESET_B | rise_constraint, fall_constraint | 2x3 | 1 | 21 | rise_constraint 1.10, -0.10 (25, 22.5); fall_constraint 1.10, -0.10 (25, 22.5) | 51.25 to 61.50 | yes |}}

test seq-report-checks-2 {hold and removal give no push-out reference; min_pulse_width is 1-D with a worst at one slew} -body {
    set lines [split [::shoal::test::seq_report::report [list [::shoal::test::seq_report::flop]]] \n]
    list [lindex [split [lindex [::shoal::test::seq_report::row $lines "| D | CLK | hold_rising *"] 0] |] 10] \
        [lindex [split [lindex [::shoal::test::seq_report::row $lines "| RESET_B | CLK | removal_rising *"] 0] |] 10] \
        [lindex [::shoal::test::seq_report::row $lines "| RESET_B | RESET_B | min_pulse_width *"] 0]
} -result {{ - } { - } {| RESET_B | RESET_B | min_pulse_width | - | fall_constraint | 2 | 6 | 26 | fall_constraint 1.60, -0.60 (25) | 56.25 to 66.50 | yes |}}

test seq-report-checks-worst-1 {two worst checks of rise_constraint, 3% at -2 ps and 2.5% at 4 ps, in both orders: the row gives 3.00, -2.00} -body {
    set out {}
    foreach worst [list {{rise_constraint c 25 22.5 -2 3} {rise_constraint s 10 15 4 2.5}} {{rise_constraint s 10 15 4 2.5} {rise_constraint c 25 22.5 -2 3}}] {
        set errors [lmap e $worst {::shoal::test::seq_report::point_error {*}$e}]
        set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] RESET_B recovery_rising worst $errors]
        set row [::shoal::test::seq_report::row [split [::shoal::test::seq_report::report [list $c]] \n] "| RESET_B | CLK | recovery_rising *"]
        lappend out [lindex [split [lindex $row 0] |] 9]
    }
    set out
} -result {{ rise_constraint 3.00, -2.00 (25, 22.5) } { rise_constraint 3.00, -2.00 (25, 22.5) }}

test seq-report-checks-worst-2 {worst checks of -4% and 3.5% in both orders: -4.00 by its size} -body {
    set out {}
    foreach worst [list {{fall_constraint s 10 15 0.5 3.5} {fall_constraint s 20 15 -0.25 -4}} {{fall_constraint s 20 15 -0.25 -4} {fall_constraint s 10 15 0.5 3.5}}] {
        set errors [lmap e $worst {::shoal::test::seq_report::point_error {*}$e}]
        set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] CLK min_pulse_width worst $errors]
        set row [::shoal::test::seq_report::row [split [::shoal::test::seq_report::report [list $c]] \n] "| CLK | CLK | min_pulse_width *"]
        lappend out [lindex [split [lindex $row 0] |] 9]
    }
    set out
} -result {{ fall_constraint -4.00, -0.25 (20) } { fall_constraint -4.00, -0.25 (20) }}

test seq-report-checks-none-1 {a table without check points, an empty element of worst: the row says none} -body {
    set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] RESET_B min_pulse_width worst {{}}]
    lindex [split [lindex [::shoal::test::seq_report::row [split [::shoal::test::seq_report::report [list $c]] \n] "| RESET_B | RESET_B | min_pulse_width *"] 0] |] 9
} -result { none }

test seq-report-checks-reference-1 {a setup with one reference delay, or none, is an error; a word is an error} -body {
    set out {}
    foreach references {{51.25} {} {51.25 late}} {
        set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] D setup_rising references $references]
        lappend out [catch {::shoal::test::seq_report::report [list $c]} message options] [dict get $options -errorcode]
        puts "seq-report-checks-reference-1: $message"
    }
    set out
} -result {1 {SHOAL REPORT VALUE} 1 {SHOAL REPORT VALUE} 1 {SHOAL REPORT VALUE}}

# Check the entries the floor set

test seq-report-floored-1 {no entry floored: the sentence says so} -body {
    string match "*The floor set no min_pulse_width entry: each passed only above it.*" \
        [::shoal::test::seq_report::report [list [::shoal::test::seq_report::flop]]]
} -result 1

test seq-report-floored-2 {CLK's high pulse at 15 ps and RESET_B's low pulse at 80 ps floored: both listed with their values} -body {
    set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] CLK min_pulse_width floored {{rise_constraint 15}}]
    set c [::shoal::test::seq_report::with_check $c RESET_B min_pulse_width floored {{fall_constraint 80}}]
    set lines [split [::shoal::test::seq_report::report [list $c]] \n]
    ::shoal::test::seq_report::row $lines "- * min_pulse_width *"
} -result {{- CLK min_pulse_width rise_constraint (high pulse) at 15 ps: 61 ps.} {- RESET_B min_pulse_width fall_constraint (low pulse) at 80 ps: 82 ps.}}

test seq-report-floored-3 {a floored slew not in index_1 (45 ps), a table the check lacks, and a setup entry are errors} -body {
    set out {}
    foreach {pin type entry} {CLK min_pulse_width {rise_constraint 45} RESET_B min_pulse_width {rise_constraint 20} D setup_rising {rise_constraint 10}} {
        set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] $pin $type floored [list $entry]]
        lappend out [catch {::shoal::test::seq_report::report [list $c]} message options] [dict get $options -errorcode]
        puts "seq-report-floored-3: $message"
    }
    set out
} -result {1 {SHOAL REPORT VALUE} 1 {SHOAL REPORT VALUE} 1 {SHOAL REPORT VALUE}}

# Check the input capacitances

test seq-report-pincap-1 {each input by its fit's driver and slew, its written rise and fall with their delay- and transition-matched loads, its charge over swing, the other inputs' levels and the kit's figures beside} -body {
    set lines [split [::shoal::test::seq_report::report [list [::shoal::test::seq_report::flop]]] \n]
    set table [lrange $lines [lsearch -exact $lines "| pin | driver, slew ps | rise fF | rise delay-matched, transition-matched fF | fall fF | fall delay-matched, transition-matched fF | charge over swing rise, fall fF | other inputs | kit rise, fall fF |"] end]
    lrange $table 2 [expr {[lsearch -exact $table {}] - 1}]
} -result {{| CLK | sg13g2_inv_1, 80 | 3.1000 | 3.0500, 3.1500 | 3.3000 | 3.1500, 3.4500 | 2.7000, 2.6000 | !D&RESET_B | 2.9700, 2.5358 |} {| D | sg13g2_inv_1, 80 | 1.1000 | 1.0500, 1.1500 | 1.3000 | 1.1500, 1.4500 | 0.7000, 0.6000 | !CLK&RESET_B | 1.4166, 1.6825 |} {| RESET_B | sg13g2_inv_1, 80 | 4.1000 | 4.0500, 4.1500 | 4.3000 | 4.1500, 4.4500 | 3.7000, 3.6000 | !CLK&!D | 5.2146, 5.0747 |}}

# Check the left-out list

test seq-report-left-1 {a setup check that misses: listed with its measured error and both slews, and its row written no} -body {
    set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] D setup_rising misses {{rise_constraint 3.10 40 30} {fall_constraint 2.80 10 60}}]
    set text [::shoal::test::seq_report::report [list $c]]
    list [::shoal::test::seq_report::section $text {## Left out}] \
        [string match "*| no: left out |" [lindex [::shoal::test::seq_report::row [split $text \n] "| D | CLK | setup_rising *"] 0]]
} -result {{{} {- sg13g2_dfrbp_1 D setup_rising to CLK: rise_constraint 3.10% at D 40 ps, CLK 30 ps; fall_constraint 2.80% at D 10 ps, CLK 60 ps} {}} 1}

test seq-report-left-2 {a pulse width miss has no clock slew; a delay arc miss gives its slew and load} -body {
    set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] RESET_B min_pulse_width misses {{fall_constraint 2.90 80 {}}}]
    set c [::shoal::test::seq_report::with_arc $c RESET_B Q misses {{q_cell_fall 2.60 30 6}}]
    lrange [::shoal::test::seq_report::section [::shoal::test::seq_report::report [list $c]] {## Left out}] 1 2
} -result {{- sg13g2_dfrbp_1 RESET_B -> Q: cell_fall 2.60% at 30 ps, 6 fF} {- sg13g2_dfrbp_1 RESET_B min_pulse_width to RESET_B: fall_constraint 2.90% at RESET_B 80 ps}}

test seq-report-left-3 {no clock edge arc left: the whole flop is listed with the reason, beside each arc} -body {
    set c [::shoal::test::seq_report::with_arc [::shoal::test::seq_report::flop] CLK Q misses {{q_cell_rise 2.60 30 6}}]
    set c [::shoal::test::seq_report::with_arc $c CLK Q_N misses {{qn_rise_transition 2.70 15 6}}]
    lrange [::shoal::test::seq_report::section [::shoal::test::seq_report::report [list $c]] {## Left out}] 1 3
} -result {{- sg13g2_dfrbp_1 CLK -> Q: cell_rise 2.60% at 30 ps, 6 fF} {- sg13g2_dfrbp_1 CLK -> Q_N: rise_transition 2.70% at 15 ps, 6 fF} {- sg13g2_dfrbp_1: no rising_edge or falling_edge arc is left}}

test seq-report-left-4 {nothing left out of a run with a flop: the sentence names the checks too} -body {
    lindex [::shoal::test::seq_report::section [::shoal::test::seq_report::report [list [::shoal::test::seq_report::flop]]] {## Left out}] 1
} -result {None: every arc met the midpoint tolerance and every check its refine tolerance.}

test seq-report-left-5 {a garbled miss (an error that is a word, three fields) and a pin field of three words are errors} -body {
    set out {}
    foreach miss {{rise_constraint high 40 30} {rise_constraint 3.10 40}} {
        set c [::shoal::test::seq_report::with_check [::shoal::test::seq_report::flop] D setup_rising misses [list $miss]]
        lappend out [catch {::shoal::test::seq_report::report [list $c]} message options] [dict get $options -errorcode]
        puts "seq-report-left-5: $message"
    }
    set ctx $::shoal::test::seq_report::ctx
    lappend out [catch {::shoal::report::char typ_1p20V_25C [list [::shoal::test::seq_report::flop]] \
                            {{sg13g2_dfrbp_1 CLK {D setup_rising extra} {{rise_constraint 3.10 40 30}}}} \
                            0123456789abcdef {bin/shoal char} {ran 1 hit 0} 1 2 $ctx {} {none {}}} message options] \
        [dict get $options -errorcode]
    set out
} -result {1 {SHOAL REPORT VALUE} 1 {SHOAL REPORT VALUE} 1 {SHOAL REPORT VALUE}}

# Check that a missing key is an error

test seq-report-missing-1 {a flop without an input's side, without ctx seq pushout_pct or without arcs' centres: each an error naming what lacks it} -body {
    set out {}
    set cases {}
    foreach path {{inputs D side} {ctx seq pushout_pct} constraints} {
        set c [::shoal::test::seq_report::flop]
        dict unset c {*}$path
        lappend cases $c
    }
    set c [::shoal::test::seq_report::flop]
    set a [lindex [dict get $c arcs] 0]
    dict set c arcs [list [dict remove $a centres] {*}[lrange [dict get $c arcs] 1 end]]
    lappend cases $c
    foreach case $cases {
        lappend out [catch {::shoal::test::seq_report::report [list $case] {}} message options] [dict get $options -errorcode]
        puts "seq-report-missing-1: $message"
        lappend out $message
    }
    set out
} -result {1 {SHOAL REPORT MISSING} {char report: sg13g2_dfrbp_1 input D has no side} 1 {SHOAL REPORT MISSING} {char report: sg13g2_dfrbp_1 ctx has no seq/pushout_pct} 1 {SHOAL REPORT MISSING} {char report: sg13g2_dfrbp_1 has no constraints} 1 {SHOAL REPORT MISSING} {char report: sg13g2_dfrbp_1 CLK -> Q has no centres}}

test seq-report-missing-2 {a setup check without references is an error naming the check} -body {
    set c [::shoal::test::seq_report::flop]
    set out {}
    foreach con [dict get $c constraints] {
        if {[dict get $con type] eq "setup_rising"} {
            set con [dict remove $con references]
        }
        lappend out $con
    }
    dict set c constraints $out
    ::shoal::test::seq_report::report [list $c]
} -returnCodes error -errorCode {SHOAL REPORT MISSING} -result {char report: sg13g2_dfrbp_1 D setup_rising has no references}

test seq-report-missing-3 {a flop input without its fit or its charge over swing, or with its fit's rise_delay_ff garbled to 3.0x, is an error naming the input and the key} -body {
    set out {}
    foreach {label edit} {fit {dict unset c inputs D fit} charge {dict unset c inputs CLK charge}
                          garbled {dict set c inputs RESET_B fit rise_delay_ff 3.0x}} {
        set c [::shoal::test::seq_report::flop]
        eval $edit
        set code [catch {::shoal::test::seq_report::report [list $c] {}} message options]
        lappend out [list $label $code [dict get $options -errorcode] $message]
        puts "seq-report-missing-3: $label: $message"
    }
    join $out \n
} -result {fit 1 {SHOAL REPORT MISSING} {char report: sg13g2_dfrbp_1 input D has no fit}
charge 1 {SHOAL REPORT MISSING} {char report: sg13g2_dfrbp_1 input CLK has no charge}
garbled 1 {SHOAL REPORT VALUE} {char report: sg13g2_dfrbp_1 input RESET_B has rise_delay_ff '3.0x', not a number}}

rename ::shoal::pinload::limits {}
rename ::shoal::pinload::limits_saved ::shoal::pinload::limits
cleanupTests
