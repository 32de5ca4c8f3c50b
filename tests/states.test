# Side state tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
# Send progress lines to stdout, since tcltest counts output on stderr as an error
set ::shoal::pool::progress stdout
proc tcltest::cleanupTestsHook {} {
    set ::shoal::char::pool_opts {}
    ::shoal::test::cleanup
}

namespace eval ::shoal::test::states {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable cells [dict get [::shoal::char::specs] cells]
    variable contexts [dict create]
}

proc ::shoal::test::states::ctx {cell} {
    variable contexts
    if {![dict exists $contexts $cell]} {
        dict set contexts $cell [::shoal::char::context typ_1p20V_25C $cell]
    }
    return [dict get $contexts $cell]
}

# Each group as {related pin count}
proc ::shoal::test::states::summary {groups} {
    set out {}
    foreach g $groups {
        lassign [lindex $g 0] related pin
        lappend out [list $related $pin [llength $g]]
    }
    return $out
}

# Group the spec's arcs

test states-groups-a21oi-1 {a21oi_1: three groups in spec order, A1 (1 state), A2 (1), B1 (3), B1's sides in spec order} -body {
    set g [::shoal::char::groups sg13g2_a21oi_1 [dict get $::shoal::test::states::cells sg13g2_a21oi_1 arcs]]
    list [::shoal::test::states::summary $g] [lmap a [lindex $g 2] {lindex $a 3}]
} -result {{{A1 Y 1} {A2 Y 1} {B1 Y 3}} {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}

test states-groups-mux2-1 {mux2_1: three groups of two states, A0, A1, S; S's states positive then negative} -body {
    set g [::shoal::char::groups sg13g2_mux2_1 [dict get $::shoal::test::states::cells sg13g2_mux2_1 arcs]]
    list [::shoal::test::states::summary $g] [lmap a [lindex $g 2] {lindex $a 2}]
} -result {{{A0 X 2} {A1 X 2} {S X 2}} {positive_unate negative_unate}}

test states-groups-nand2-1 {nand2_2: two groups of one state each, A then B} -body {
    ::shoal::test::states::summary [::shoal::char::groups sg13g2_nand2_2 \
        [dict get $::shoal::test::states::cells sg13g2_nand2_2 arcs]]
} -result {{A Y 1} {B Y 1}}

test states-groups-non-unate-1 {a non_unate entry is an error naming the cell and the arc} -body {
    ::shoal::char::groups sg13g2_test_4 {{A0 X positive_unate {A1 0 S 0}} {S X non_unate {A0 0 A1 1}}}
} -returnCodes error -match glob -result {*sg13g2_test_4 arc S -> X is 'non_unate'*}

test states-groups-twice-1 {the same side state {A1 0 S 0} twice on A0 -> X is an error naming it} -body {
    ::shoal::char::groups sg13g2_test_4 {{A0 X positive_unate {A1 0 S 0}} {A0 X positive_unate {A1 1 S 0}}
        {A0 X positive_unate {A1 0 S 0}}}
} -returnCodes error -match glob -result {*sg13g2_test_4 arc A0 -> X lists the side state 'A1 0 S 0' twice}

test states-groups-twice-2 {{S 0 A1 0} after {A1 0 S 0} is the same side state in another key order: an error} -body {
    ::shoal::char::groups sg13g2_test_4 {{A0 X positive_unate {A1 0 S 0}} {A0 X positive_unate {S 0 A1 0}}}
} -returnCodes error -match glob -result {*sg13g2_test_4 arc A0 -> X lists the side state 'S 0 A1 0' twice}

test states-groups-twice-3 {one side state on two related pins repeats nothing: two groups} -body {
    ::shoal::test::states::summary [::shoal::char::groups sg13g2_test_4 \
        {{A0 X positive_unate {S 0}} {A1 X positive_unate {S 0}}}]
} -result {{A0 X 1} {A1 X 1}}

test states-groups-words-1 {an entry of three words is an error naming the cell and the entry} -body {
    ::shoal::char::groups sg13g2_test_4 {{A0 X positive_unate {A1 0 S 0}} {S X positive_unate}}
} -returnCodes error -match glob -result {*sg13g2_test_4 arc 'S X positive_unate' is not {related pin sense side}}

# Check the sense of a group

test states-group-sense-1 {two positive states give positive_unate, two negative negative_unate} -body {
    list [::shoal::char::group_sense {{A0 X positive_unate {A1 0 S 0}} {A0 X positive_unate {A1 1 S 0}}}] \
        [::shoal::char::group_sense {{B1 Y negative_unate {A1 0 A2 0}} {B1 Y negative_unate {A1 0 A2 1}}}]
} -result {positive_unate negative_unate}

test states-group-sense-2 {a positive and a negative state give non_unate, in either order} -body {
    list [::shoal::char::group_sense {{S X positive_unate {A0 0 A1 1}} {S X negative_unate {A0 1 A1 0}}}] \
        [::shoal::char::group_sense {{S X negative_unate {A0 1 A1 0}} {S X positive_unate {A0 0 A1 1}}}]
} -result {non_unate non_unate}

# Check the when and sdf_cond strings

test states-when-1 {{A1 0 S 0} gives when !A1&!S and sdf_cond "A1 == 1'b0 && S == 1'b0"} -body {
    ::shoal::char::when {A1 0 S 0}
} -result {!A1&!S {A1 == 1'b0 && S == 1'b0}}

test states-when-2 {{A0 1 A1 0} gives when A0&!A1 and sdf_cond "A0 == 1'b1 && A1 == 1'b0"} -body {
    ::shoal::char::when {A0 1 A1 0}
} -result {A0&!A1 {A0 == 1'b1 && A1 == 1'b0}}

# Pick the slowest state from a memo built by hand

namespace eval ::shoal::test::states {
    # Three states on slews {10 20} ps by loads {1 4} fF. cell_rise: the slowest is state 0
    # at (10, 1), 1 at (10, 4), 2 at (20, 1) and 1 at (20, 4); at each point the slowest
    # state's rise_transition is not the largest. cell_fall: state 2 is slowest but at
    # (20, 1), where state 0 is.
    variable hand {
        {cell_rise {{30 31} {32 53}} rise_transition {{5 8} {9 7}}
         cell_fall {{11 14} {19 20}} fall_transition {{3 6} {7 12}}}
        {cell_rise {{20 41} {42 63}} rise_transition {{9 6} {8 3}}
         cell_fall {{12 15} {18 21}} fall_transition {{2 5} {8 11}}}
        {cell_rise {{10 21} {52 43}} rise_transition {{7 7} {4 5}}
         cell_fall {{13 16} {17 22}} fall_transition {{1 4} {9 10}}}
    }
}

# The memo fill would make from per-state tables on a grid: at each point, one dict of the
# four tables a state, in the order of the states
proc ::shoal::test::states::memo_of {s l states} {
    variable tables
    set memo [dict create]
    for {set i 0} {$i < [llength $s]} {incr i} {
        for {set j 0} {$j < [llength $l]} {incr j} {
            set per {}
            foreach state $states {
                set one [dict create]
                foreach t $tables {
                    dict set one $t [lindex [dict get $state $t] $i $j]
                }
                lappend per $one
            }
            dict set memo [::shoal::char::pt [lindex $s $i] [lindex $l $j]] $per
        }
    }
    return $memo
}

test states-slowest-rise-1 {cell_rise takes the largest state at each point, {{30 41} {52 63}}, and rise_transition the largest too, {{9 8} {9 7}}, not the slowest state's {{5 6} {4 3}}} -body {
    set memo [::shoal::test::states::memo_of {10 20} {1 4} $::shoal::test::states::hand]
    set r [::shoal::char::slowest $memo 3 {10 20} {1 4}]
    list [dict get $r cell_rise] [dict get $r rise_transition]
} -result {{{30 41} {52 63}} {{9 8} {9 7}}}

test states-slowest-fall-1 {cell_fall {{13 16} {19 22}} and fall_transition {{3 6} {9 12}}, each the largest state's at each point} -body {
    set memo [::shoal::test::states::memo_of {10 20} {1 4} $::shoal::test::states::hand]
    set r [::shoal::char::slowest $memo 3 {10 20} {1 4}]
    list [dict get $r cell_fall] [dict get $r fall_transition]
} -result {{{13 16} {19 22}} {{3 6} {9 12}}}

test states-slowest-tally-1 {the tally counts points a state, table by table: cell_rise 1, 2, 1 (of 4); cell_fall 1, 0, 3; rise_transition 3, 1, 0; fall_transition 3, 0, 1} -body {
    set memo [::shoal::test::states::memo_of {10 20} {1 4} $::shoal::test::states::hand]
    set r [::shoal::char::slowest $memo 3 {10 20} {1 4}]
    lmap t $::shoal::test::states::tables {dict get $r tally_$t}
} -result {{1 2 1} {1 0 3} {3 1 0} {3 0 1}}

test states-slowest-order-1 {the states in reversed order give the same four default tables and each tally reversed} -body {
    set s {10 20}
    set l {1 4}
    set forward [::shoal::char::slowest [::shoal::test::states::memo_of $s $l $::shoal::test::states::hand] 3 $s $l]
    set reversed [::shoal::char::slowest \
        [::shoal::test::states::memo_of $s $l [lreverse $::shoal::test::states::hand]] 3 $s $l]
    set out {}
    foreach t $::shoal::test::states::tables {
        lappend out $t [::shoal::test::same_numbers [dict get $reversed $t] [dict get $forward $t]] \
            [expr {[dict get $reversed tally_$t] eq [lreverse [dict get $forward tally_$t]]}]
    }
    set out
} -result {cell_rise 1 1 cell_fall 1 1 rise_transition 1 1 fall_transition 1 1}

test states-errors-default-1 {three states and a midpoint: the errors hold a fourth state, the default, whose table is the largest of the three at each point} -body {
    set memo [::shoal::test::states::memo_of {10 20} {1 4} $::shoal::test::states::hand]
    set errs [::shoal::char::errors $memo {10 20} {1 4} {{s 0 0 10 1}}]
    list [lsort -unique [lmap e $errs {lindex $e 7}]] [dict get [lindex [::shoal::char::entries $memo 20 4] 3] cell_rise]
} -result {{0 1 2 3} 63}

# Refine several states on one grid without ngspice
# The stub gives state i the tables of [lindex $functions i] at each point. The curved
# function is char.test's f = 10 + s^2 + l, refined on slews {1 2 4 8} to {1 2 3 4 5 6 8}
# and never on loads; the straight one, 10 + s + l, is exact under bilinear lookup.
namespace eval ::shoal::test::states {
    variable functions {}

    proc curved {s l} { return [expr {10.0 + $s * $s + $l}] }
    proc straight {s l} { return [expr {10.0 + $s + $l}] }

    # Tables of f at (s, l) with an offset each
    proc offset {f rise rise_slew fall fall_slew s l} {
        set v [$f $s $l]
        return [dict create cell_rise [expr {$v + $rise}] rise_transition [expr {$v + $rise_slew}] \
                    cell_fall [expr {$v + $fall}] fall_transition [expr {$v + $fall_slew}]]
    }

    proc stubfill {ctx states memoVar pts label} {
        variable functions
        upvar 1 $memoVar memo
        if {[llength $states] != [llength $functions]} {
            error "stub fill: [llength $states] states, [llength $functions] functions"
        }
        foreach p $pts {
            lassign $p x y
            set k [::shoal::char::pt $x $y]
            if {![dict exists $memo $k]} {
                dict set memo $k [lmap f $functions {::shoal::test::states::offset {*}$f $x $y}]
            }
        }
    }

    proc arcctx {} {
        return [dict create cell sg13g2_test_4 slews_ps {1 2 4 8} \
                    grid [dict create loads_ff {1 2 4}] \
                    refine [dict create tolerance_pct 2 max_points 12] \
                    finer [dict create divide 4 tolerance_pct 0.5]]
    }

    # Characterise states with fill replaced by the stub
    proc stub_arc {states given} {
        variable functions
        set functions $given
        rename ::shoal::char::fill ::shoal::test::states::realfill
        rename ::shoal::char::convention ::shoal::test::states::realconvention
        proc ::shoal::char::fill {ctx states memoVar pts label} {
            upvar 1 $memoVar memo
            ::shoal::test::states::stubfill $ctx $states memo $pts $label
        }
        proc ::shoal::char::convention {ctx states memo s l} {
            return [dict create finer {} spread {}]
        }
        try {
            return [::shoal::char::arc [arcctx] $states]
        } finally {
            rename ::shoal::char::fill {}
            rename ::shoal::char::convention {}
            rename ::shoal::test::states::realfill ::shoal::char::fill
            rename ::shoal::test::states::realconvention ::shoal::char::convention
        }
    }

    # A function's table on a grid
    proc expected {f table s l} {
        set rows {}
        foreach x $s {
            set row {}
            foreach y $l {
                lappend row [dict get [offset {*}$f $x $y] $table]
            }
            lappend rows $row
        }
        return $rows
    }

    # State 1 is slower on rising outputs with a smaller transition, state 0 on falling
    # ones with a smaller transition, so that each default table comes from the other
    # state than its edge's delay
    variable mux_states {{S X positive_unate {A0 0 A1 1}} {S X negative_unate {A0 1 A1 0}}}
    variable mixed {{curved 0 100 20 100} {curved 5 95 15 105}}
}

test states-arc-stub-1 {two states under the stub: states holds each one's sense, side and own four tables on the refined grid} -body {
    set r [::shoal::test::states::stub_arc $::shoal::test::states::mux_states $::shoal::test::states::mixed]
    set s [dict get $r index_1]
    set l [dict get $r index_2]
    set out [list [llength [dict get $r states]]]
    foreach state [dict get $r states] f $::shoal::test::states::mixed {
        lappend out [dict get $state sense] [dict get $state side]
        foreach t $::shoal::test::states::tables {
            lappend out [::shoal::test::same_numbers [dict get $state $t] \
                             [::shoal::test::states::expected $f $t $s $l]]
        }
    }
    set out
} -result {2 positive_unate {A0 0 A1 1} 1 1 1 1 negative_unate {A0 1 A1 0} 1 1 1 1}

test states-arc-stub-2 {the top-level tables are each the largest state's: cell_rise of state 1 (f + 5), rise_transition of state 0 (f + 100), cell_fall of state 0 (f + 20), fall_transition of state 1 (f + 105); tallies of 7 x 3 = 21 points} -body {
    set r [::shoal::test::states::stub_arc $::shoal::test::states::mux_states $::shoal::test::states::mixed]
    set s [dict get $r index_1]
    set l [dict get $r index_2]
    set out {}
    foreach t {cell_rise fall_transition} {
        lappend out $t [::shoal::test::same_numbers [dict get $r $t] \
                            [::shoal::test::states::expected [lindex $::shoal::test::states::mixed 1] $t $s $l]]
    }
    foreach t {rise_transition cell_fall} {
        lappend out $t [::shoal::test::same_numbers [dict get $r $t] \
                            [::shoal::test::states::expected [lindex $::shoal::test::states::mixed 0] $t $s $l]]
    }
    lappend out {*}[lmap t $::shoal::test::states::tables {dict get $r tally_$t}] [dict get $r misses]
} -result {cell_rise 1 fall_transition 1 rise_transition 1 cell_fall 1 {0 21} {21 0} {21 0} {0 21} {}}

test states-arc-grid-1 {one grid for all states: {1 2 3 4 5 6 8} by {1 2 4}, every state's tables 7 rows of 3} -body {
    set r [::shoal::test::states::stub_arc $::shoal::test::states::mux_states $::shoal::test::states::mixed]
    set out [list [dict get $r index_1] [dict get $r index_2]]
    foreach state [dict get $r states] {
        foreach t $::shoal::test::states::tables {
            lappend out [llength [dict get $state $t]] [lsort -unique [lmap row [dict get $state $t] {llength $row}]]
        }
    }
    set out
} -result {{1 2 3.0 4 5.0 6.0 8} {1 2 4} 7 3 7 3 7 3 7 3 7 3 7 3 7 3 7 3}

test states-arc-grid-2 {a miss in one state refines the shared grid: straight and curved give {1 2 3 4 5 6 8} in either order; two straight states keep {1 2 4 8} in one round} -body {
    set states $::shoal::test::states::mux_states
    set one [::shoal::test::states::stub_arc $states {{straight 0 0 0 0} {curved 0 0 0 0}}]
    set two [::shoal::test::states::stub_arc $states {{curved 0 0 0 0} {straight 0 0 0 0}}]
    set none [::shoal::test::states::stub_arc $states {{straight 0 0 0 0} {straight 1 1 1 1}}]
    list [dict get $one index_1] [dict get $two index_1] [dict get $none index_1] [dict get $none rounds] \
        [dict get $one index_2] [dict get $one misses]
} -result {{1 2 3.0 4 5.0 6.0 8} {1 2 3.0 4 5.0 6.0 8} {1 2 4 8} 1 {1 2 4} {}}

# Write a made-up cell whose S -> X arc has two side states

namespace eval ::shoal::test::states {
    # Kit thresholds
    variable lib_ctx [dict create pvt typ_1p20V_25C vdd 1.20 temp 25 note {} thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1}]

    # Slews {10 20} ps by loads {1 4} fF. State 1 is state 0 plus 100 ps but at (10, 1),
    # where it is 10 ps less, so that the default takes state 0 there and state 1 elsewhere.
    variable positive [dict create sense positive_unate side {A0 0 A1 1} \
        cell_rise {{11 12} {13 14}} rise_transition {{31 32} {33 34}} \
        cell_fall {{21 22} {23 24}} fall_transition {{41 42} {43 44}}]
    variable negative [dict create sense negative_unate side {A0 1 A1 0} \
        cell_rise {{1 112} {113 114}} rise_transition {{21 132} {133 134}} \
        cell_fall {{11 122} {123 124}} fall_transition {{31 142} {143 144}}]
    variable select [dict create index_1 {10 20} index_2 {1 4} related S pin X sense non_unate misses {} \
        states [list $positive $negative] \
        cell_rise {{11 112} {113 114}} rise_transition {{31 132} {133 134}} \
        cell_fall {{21 122} {123 124}} fall_transition {{41 142} {143 144}}]
    variable single [dict create index_1 {10 20} index_2 {1 4} related A0 pin X sense positive_unate misses {} \
        states [list [dict create sense positive_unate side {A1 0 S 0} \
            cell_rise {{51 52} {53 54}} rise_transition {{61 62} {63 64}} \
            cell_fall {{71 72} {73 74}} fall_transition {{81 82} {83 84}}]] \
        cell_rise {{51 52} {53 54}} rise_transition {{61 62} {63 64}} \
        cell_fall {{71 72} {73 74}} fall_transition {{81 82} {83 84}}]
    variable lib_cell [dict create cell sg13g2_test_4 pvt typ_1p20V_25C area 10.8864 \
        inputs [dict create A0 {rise 2.0 fall 2.1 max_transition 1440} \
                    A1 {rise 2.2 fall 2.3 max_transition 1440} \
                    S {rise 3.0 fall 3.1 max_transition 1440}] \
        outputs [dict create X {function "(A0&!S)|(A1&S)" max_capacitance 300}] \
        arcs [list $single $select]]
    variable lib_text [::shoal::liberty::text shoal_states $lib_ctx [list $lib_cell] {{made by tests/states.test}}]
}

# Split a Liberty text into its timing groups, each as {related sense when sdf} and the
# first values row of cell_rise, rise_transition, cell_fall and fall_transition, with -
# for what the group lacks
proc ::shoal::test::states::timings {text} {
    set out {}
    set depth 0
    set body {}
    foreach line [split $text \n] {
        if {$depth == 0 && [regexp {^\s*timing \(\) \{$} $line]} {
            set depth 1
            set body {}
            continue
        }
        if {$depth == 0} {
            continue
        }
        append body $line \n
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth > 0} {
            continue
        }
        set row {}
        foreach a {related_pin timing_sense when sdf_cond} {
            if {[regexp -line "^\\s*$a : (\[^;\]*);" $body - v]} {
                lappend row [string trim $v \"]
            } else {
                lappend row -
            }
        }
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            set first -
            set start [string first "$name (" $body]
            if {$start >= 0} {
                set table [string range $body $start [string first "\}" $body $start]]
                regexp {values \( \\\n\s*"([^"]*)"} $table - first
            }
            lappend row $first
        }
        lappend out $row
    }
    return $out
}

test states-liberty-groups-1 {S -> X of two states: three timing groups, the two states with when and sdf_cond and their own sense, then non_unate with neither} -body {
    lmap g [lsearch -all -inline -index 0 [::shoal::test::states::timings $::shoal::test::states::lib_text] S] {
        lrange $g 0 3
    }
} -result {{S positive_unate !A0&A1 {A0 == 1'b0 && A1 == 1'b1}} {S negative_unate A0&!A1 {A0 == 1'b1 && A1 == 1'b0}} {S non_unate - -}}

test states-liberty-tables-1 {each S -> X group writes its own four tables (first rows, ps to ns): state 0, state 1 (10 ps less at (10, 1), 100 ps more elsewhere), and the default taking state 0 at (10, 1) and state 1 at (10, 4)} -body {
    lmap g [lsearch -all -inline -index 0 [::shoal::test::states::timings $::shoal::test::states::lib_text] S] {
        lrange $g 4 end
    }
} -result {{{0.011, 0.012} {0.031, 0.032} {0.021, 0.022} {0.041, 0.042}} {{0.001, 0.112} {0.021, 0.132} {0.011, 0.122} {0.031, 0.142}} {{0.011, 0.112} {0.031, 0.132} {0.021, 0.122} {0.041, 0.142}}}

test states-liberty-single-1 {A0 -> X of one state: one timing group, positive_unate, no when and no sdf_cond} -body {
    lsearch -all -inline -index 0 [::shoal::test::states::timings $::shoal::test::states::lib_text] A0
} -result {{A0 positive_unate - - {0.051, 0.052} {0.061, 0.062} {0.071, 0.072} {0.081, 0.082}}}

test states-liberty-count-1 {the cell holds four timing groups in all: A0's one, then S's three} -body {
    lmap g [::shoal::test::states::timings $::shoal::test::states::lib_text] {lindex $g 0}
} -result {A0 S S S}

# Run a tool as a child process and return {status output}. A tool that is missing or
# cannot start is an error, so that it never passes a test.
proc ::shoal::test::states::tool {args} {
    if {[catch {exec {*}$args << {} 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\nchild process exited abnormally$} $out {} out
            return [list [lindex $code 2] $out]
        }
        return -options $opts $out
    }
    return [list 0 $out]
}

test states-liberty-sta-1 {OpenSTA reads the text with no warning, finds sg13g2_test_4 and lists one arc from A0 and three from S to X, two of them under when !A0*A1 and A0*!A1} -body {
    set dir [::shoal::test::scratch sta]
    set lib [::shoal::test::write [file join $dir shoal_states.lib] $::shoal::test::states::lib_text]
    set script [::shoal::test::write [file join $dir read.tcl] [string map [list LIB $lib] {
read_liberty {LIB}
puts "shoal-cells: [lsort [lmap c [get_lib_cells -quiet */*] {get_name $c}]]"
report_lib_cell [get_lib_cells */sg13g2_test_4]
}]]
    puts "states-liberty-sta-1: sta reads $lib"
    lassign [::shoal::test::states::tool sta -no_init -no_splash -exit $script] status out
    set problems {}
    foreach line [split $out \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems $line
        }
    }
    set cells {}
    regexp -line {^shoal-cells: (.*)$} $out - cells
    list $status $problems $cells [regexp -all {A0 -> X} $out] [regexp -all {S -> X} $out] \
        [regexp -all -line {^\s*when !A0\*A1$} $out] [regexp -all -line {^\s*when A0\*!A1$} $out]
} -result {0 {} sg13g2_test_4 1 3 1 1}

# Check the decks of mux2_1's S -> X states

# The deck's side sources as {port volts}, in port order
proc ::shoal::test::states::sides {deck} {
    set out {}
    foreach copy {a b} {
        set one {}
        foreach {- port volts} [regexp -all -inline -line "^v${copy}_side_(\\w+) ${copy}_side_\\w+ 0 (\\S+)\$" $deck] {
            lappend one $port [expr {double($volts)}]
        }
        lappend out $one
    }
    if {[lindex $out 0] ne [lindex $out 1]} {
        error "the two copies' side sources differ: [lindex $out 0] and [lindex $out 1]"
    }
    return [lindex $out 0]
}

# The output edge of each delay and slew measure, as {name edge}
proc ::shoal::test::states::measure_edges {deck} {
    set out {}
    foreach {- name edge} [regexp -all -inline -line {^\.meas tran (delay_\w|slew_\w) .* targ v\(out_\w\) val=\S+ (rise|fall)=1$} $deck] {
        lappend out $name $edge
    }
    return $out
}

test states-deck-side-1 {S -> X at {A0 0 A1 1}: A0 tied to 0 V and A1 to 1.2 V in both copies of the cell; at {A0 1 A1 0} the reverse; S drives each copy from its own source} -body {
    set ctx [::shoal::test::states::ctx sg13g2_mux2_1]
    set p [::shoal::char::nldm_deck $ctx {S X positive_unate {A0 0 A1 1}} 80 8]
    set n [::shoal::char::nldm_deck $ctx {S X negative_unate {A0 1 A1 0}} 80 8]
    regexp -line {^xa .*$} $p instance_a
    regexp -line {^xb .*$} $p instance_b
    list [::shoal::test::states::sides $p] [::shoal::test::states::sides $n] $instance_a $instance_b
} -result {{A0 0.0 A1 1.2} {A0 1.2 A1 0.0} {xa out_a a_side_A0 a_side_A1 in_a vdd 0 sg13g2_mux2_1} {xb out_b b_side_A0 b_side_A1 in_b vdd 0 sg13g2_mux2_1}}

test states-deck-edges-1 {positive state: the rising input (a) measures a rising output, the falling (b) a falling one; negative state: the reverse} -body {
    set ctx [::shoal::test::states::ctx sg13g2_mux2_1]
    list [::shoal::test::states::measure_edges [::shoal::char::nldm_deck $ctx {S X positive_unate {A0 0 A1 1}} 80 8]] \
        [::shoal::test::states::measure_edges [::shoal::char::nldm_deck $ctx {S X negative_unate {A0 1 A1 0}} 80 8]]
} -result {{delay_a rise slew_a rise delay_b fall slew_b fall} {delay_a fall slew_a fall delay_b rise slew_b rise}}

# Simulate each new cell a second time, with a finer step

# The deck with its .tran step divided by 4 and reltol=1e-5 in place of the spec's options
proc ::shoal::test::states::finer {ctx deck} {
    set options ".options [dict get $ctx options]\n"
    if {[llength [regexp -all -inline -indices -- [regsub -all {[][\\.*+?(){}^$|]} $options {\\&}] $deck]] != 1} {
        error "deck holds '[string trim $options]' other than once"
    }
    if {[regexp -all -line {^\.tran \S+ \S+$} $deck] != 1} {
        error "deck holds no single '.tran step stop' line"
    }
    regexp -line {^\.tran (\S+) (\S+)$} $deck line step stop
    set finer [format %.4g [expr {$step / 4.0}]]
    return [string map [list $options ".options reltol=1e-5\n" $line ".tran $finer $stop"] $deck]
}

# Both decks' tables at one point, 80 ps and 8 fF unless given, each table's agreement
# within 0.5% printed
proc ::shoal::test::states::second_sim {test cell arc {slew 80} {load 8}} {
    variable tables
    set ctx [ctx $cell]
    set deck [::shoal::char::nldm_deck $ctx $arc $slew $load]
    set r [::shoal::char::simulate [dict create nldm $deck finer [finer $ctx $deck]] $test]
    set t [::shoal::char::tables_of $ctx $arc [dict get $r nldm] "slew,load $slew,$load"]
    set f [::shoal::char::tables_of $ctx $arc [dict get $r finer] "slew,load $slew,$load (finer)"]
    set out {}
    foreach name $tables {
        set a [dict get $t $name]
        set b [dict get $f $name]
        puts [format "%s: %s %s -> %s %s: %s %.3f ps, finer %.3f ps, %+.3f%%" $test $cell \
                  [lindex $arc 0] [lindex $arc 1] [lindex $arc 3] $name $a $b [expr {100.0 * ($a - $b) / $b}]]
        lappend out $name [::shoal::test::near $a $b 0.005]
    }
    return $out
}

test states-second-sim-nand2-1 {nand2_2 A -> Y {B 1} at 80 ps, 8 fF: the nldm deck and its finer copy (step / 4, reltol 1e-5) agree within 0.5% on all four tables} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch second_nand2] -workers 2]
} -body {
    ::shoal::test::states::second_sim states-second-sim-nand2-1 sg13g2_nand2_2 {A Y negative_unate {B 1}}
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}

test states-second-sim-a21oi-1 {a21oi_1 B1 -> Y {A1 0 A2 1} at 80 ps, 8 fF: the nldm deck and its finer copy agree within 0.5% on all four tables} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch second_a21oi] -workers 2]
} -body {
    ::shoal::test::states::second_sim states-second-sim-a21oi-1 sg13g2_a21oi_1 {B1 Y negative_unate {A1 0 A2 1}}
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}

test states-second-sim-mux2-1 {mux2_1 S -> X {A0 0 A1 1} at 80 ps, 8 fF: the nldm deck and its finer copy agree within 0.5% on all four tables} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch second_mux2] -workers 2]
} -body {
    ::shoal::test::states::second_sim states-second-sim-mux2-1 sg13g2_mux2_1 {S X positive_unate {A0 0 A1 1}}
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}

# The step follows the slower of the input and the output, so a fast input into a large
# load takes steps of up to 5 ps; the output's own edge must still be resolved.
test states-second-sim-load-1 {a21oi_1 B1 -> Y {A1 0 A2 1} at 10 ps into 300 fF, 5 ps steps: the nldm deck and its finer copy agree within 0.5% on all four tables} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch second_load] -workers 2]
} -body {
    ::shoal::test::states::second_sim states-second-sim-load-1 sg13g2_a21oi_1 {B1 Y negative_unate {A1 0 A2 1}} 10 300
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}

test states-second-sim-load-2 {inv_1 A -> Y at 10 ps into 24 fF, where the output sets the step (20 x 24 / 40 / 30 = 0.4 ps): within 0.5% of its finer copy} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch second_load2] -workers 2]
} -body {
    ::shoal::test::states::second_sim states-second-sim-load-2 sg13g2_inv_1 {A Y negative_unate {}} 10 24
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1}

test states-finer-1 {the finer copy of an 80 ps deck has step 2.667 / 4 = 0.6667 ps and reltol=1e-5, the stop unchanged} -body {
    set ctx [::shoal::test::states::ctx sg13g2_nand2_2]
    set deck [::shoal::char::nldm_deck $ctx {A Y negative_unate {B 1}} 80 8]
    set finer [::shoal::test::states::finer $ctx $deck]
    regexp -line {^\.tran (\S+) (\S+)$} $deck - - stop
    regexp -line {^\.tran (\S+) (\S+)$} $finer - step finer_stop
    list $step [expr {$finer_stop eq $stop}] [regexp -all -line {^\.options reltol=1e-5$} $finer] \
        [regexp -all -line {^\.options} $finer]
} -result {6.667e-13 1 1 1}

# Simulate a21oi_1 B1 -> Y in its three side states

test states-a21oi-slowest-1 {a21oi_1 B1 -> Y at 80 ps, 8 fF in its three side states: the default cell_rise and rise_transition are each the largest of the three} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch a21oi_states] -workers 2]
} -body {
    set cell sg13g2_a21oi_1
    set ctx [::shoal::test::states::ctx $cell]
    set states [lindex [::shoal::char::groups $cell [dict get $::shoal::test::states::cells $cell arcs]] 2]
    set memo [dict create]
    ::shoal::char::fill $ctx $states memo {{80 8}} "states-a21oi-slowest-1"
    set per [dict get $memo [::shoal::char::pt 80 8]]
    set default [::shoal::char::slowest $memo [llength $states] 80 8]

    # Report each state and the slowest
    set rises {}
    foreach state $states one $per {
        lappend rises [dict get $one cell_rise]
        puts [format "states-a21oi-slowest-1: B1 -> Y {%s}: cell_rise %.3f ps, rise_transition %.3f ps,\
            cell_fall %.3f ps" [lindex $state 3] [dict get $one cell_rise] [dict get $one rise_transition] \
            [dict get $one cell_fall]]
    }
    set slews [lmap one $per {dict get $one rise_transition}]
    puts "states-a21oi-slowest-1: tally_cell_rise [dict get $default tally_cell_rise],\
        tally_rise_transition [dict get $default tally_rise_transition]"
    list [::shoal::test::same_numbers [lindex [dict get $default cell_rise] 0 0] [tcl::mathfunc::max {*}$rises]] \
        [::shoal::test::same_numbers [lindex [dict get $default rise_transition] 0 0] [tcl::mathfunc::max {*}$slews]]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {1 1}

cleanupTests
