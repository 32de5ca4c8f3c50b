# Characteriser tests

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

namespace eval ::shoal::test::char {
    # Thresholds as the kit's typ_1p20V_25C header: 50% delay points, 20/80 slews, derate 1.
    variable kit_th {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1}
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# A context holding only thresholds (what ramp reads).
proc ::shoal::test::char::thctx {args} {
    variable kit_th
    return [dict create thresholds [dict merge $kit_th $args]]
}

# Check the input ramp's full swing

test char-ramp-1 {100 ps slew, 20/80, derate 1: full swing 100/0.6 = 166.67 ps (hand)} -body {
    ::shoal::test::near [::shoal::char::ramp [::shoal::test::char::thctx] 100 rise] [expr {100 / 0.6}] 1e-12
} -result 1

test char-ramp-2 {100 ps slew, 20/80, derate 0.5: 50 ps between 20% and 80%, full swing 83.33 ps (hand)} -body {
    ::shoal::test::near [::shoal::char::ramp [::shoal::test::char::thctx slew_derate_from_library 0.5] \
        100 fall] [expr {50 / 0.6}] 1e-12
} -result 1

test char-ramp-3 {rise reads the rise thresholds (20/80: 166.67 ps), fall the fall ones (10/90: 125 ps)} -body {
    set ctx [::shoal::test::char::thctx slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90]
    list [::shoal::test::near [::shoal::char::ramp $ctx 100 rise] [expr {100 / 0.6}] 1e-12] \
        [::shoal::test::near [::shoal::char::ramp $ctx 100 fall] 125 1e-12]
} -result {1 1}

# Check the output direction

test char-outdir-1 {positive_unate keeps the direction, negative_unate turns it} -body {
    list [::shoal::char::outdir positive_unate rise] [::shoal::char::outdir positive_unate fall] \
        [::shoal::char::outdir negative_unate rise] [::shoal::char::outdir negative_unate fall]
} -result {rise fall fall rise}

test char-outdir-error-1 {non_unate is an error naming it} -body {
    ::shoal::char::outdir non_unate rise
} -returnCodes error -match glob -result {timing_sense 'non_unate' is not*}

# Check halving

test char-halve-1 {halving intervals 0 and 2 of {10 20 40 80} adds 15 and 60} -body {
    ::shoal::test::same_numbers [::shoal::char::halve {10 20 40 80} {0 2}] {10 15 20 40 60 80}
} -result 1

test char-halve-2 {halving the last interval of {10 20 40} adds 30; halving none changes nothing} -body {
    list [::shoal::test::same_numbers [::shoal::char::halve {10 20 40} {1}] {10 20 30 40}] \
        [::shoal::char::halve {10 20 40} {}]
} -result {1 {10 20 40}}

# Check midpoints and centres on slews {10 20 40} by loads {1 4}

test char-checks-1 {3x2 grid: 2 slew intervals x 2 load lines + 1 load interval x 3 slew lines = 7 midpoints} -body {
    set c [::shoal::char::checks {10 20 40} {1 4}]
    list [llength $c] [::shoal::test::same_numbers $c {
        {s 0 0 15 1} {s 0 1 15 4} {s 1 0 30 1} {s 1 1 30 4}
        {l 0 0 10 2.5} {l 1 0 20 2.5} {l 2 0 40 2.5}}]
} -result {7 1}

test char-round-points-1 {3x2 grid: the 6 grid points, then the 7 midpoints in the order of checks} -body {
    set p [::shoal::char::round_points {10 20 40} {1 4}]
    list [llength $p] [lrange $p 0 5] [lrange $p 6 end]
} -result {13 {{10 1} {10 4} {20 1} {20 4} {40 1} {40 4}} {{15.0 1} {15.0 4} {30.0 1} {30.0 4} {10 2.5} {20 2.5} {40 2.5}}}

test char-centres-1 {3x2 grid: two cell centres, (15, 2.5) and (30, 2.5)} -body {
    ::shoal::test::same_numbers [::shoal::char::centres {10 20 40} {1 4}] {{c 0 0 15 2.5} {c 1 0 30 2.5}}
} -result 1

test char-checks-2 {2x2 grid: 2 + 2 midpoints, one centre} -body {
    list [llength [::shoal::char::checks {10 20} {1 4}]] [llength [::shoal::char::centres {10 20} {1 4}]]
} -result {4 1}

# Check the intervals to halve

test char-splits-worst-1 {slew intervals worst first: interval 2 (9%) before 0 (7%, its worse miss)} -body {
    ::shoal::char::splits {{5.0 s 0 0} {9.0 s 2 1} {3.0 l 1 1} {7.0 s 0 3}} s 7 12
} -result {2 0}

test char-splits-worst-2 {the same misses in the reverse order give the same answer} -body {
    ::shoal::char::splits {{7.0 s 0 3} {3.0 l 1 1} {9.0 s 2 1} {5.0 s 0 0}} s 7 12
} -result {2 0}

test char-splits-worst-3 {10% before 9%: numbers, not text, are compared (both orders)} -body {
    list [::shoal::char::splits {{10.0 s 0 0} {9.0 s 2 1}} s 7 12] \
        [::shoal::char::splits {{9.0 s 2 1} {10.0 s 0 0}} s 7 12]
} -result {{0 2} {0 2}}

test char-splits-axis-1 {load misses blame the load interval (j); slew misses are left aside} -body {
    ::shoal::char::splits {{5.0 s 0 0} {9.0 s 2 1} {3.0 l 1 1} {7.0 s 0 3} {4.0 l 2 0}} l 7 12
} -result {0 1}

test char-splits-max-1 {three intervals missing with 9 of 12 points: all three fit exactly} -body {
    ::shoal::char::splits {{5.0 s 0 0} {9.0 s 2 1} {3.0 s 1 1}} s 9 12
} -result {2 0 1}

test char-splits-max-2 {three intervals missing with 10 of 12 points (one past): the two worst} -body {
    list [::shoal::char::splits {{5.0 s 0 0} {9.0 s 2 1} {3.0 s 1 1}} s 10 12] \
        [::shoal::char::splits {{3.0 s 1 1} {9.0 s 2 1} {5.0 s 0 0}} s 10 12]
} -result {{2 0} {2 0}}

test char-splits-max-3 {at the limit (12 of 12) and past it (13 of 12): none} -body {
    list [::shoal::char::splits {{5.0 s 0 0}} s 12 12] [::shoal::char::splits {{5.0 s 0 0}} s 13 12]
} -result {{} {}}

# Check the worst error per table

test char-worst-1 {per table the largest error, given in both orders} -body {
    set errs {
        {1.5 s 0 0 cell_rise 15 1} {3.25 l 1 0 cell_rise 20 2.5}
        {0.5 s 1 1 cell_fall 30 4} {0.25 l 0 0 cell_fall 10 2.5}
        {2 s 0 1 rise_transition 15 4} {2.5 s 1 0 rise_transition 30 1}
        {4 l 2 0 fall_transition 40 2.5} {1 l 1 0 fall_transition 20 2.5}}
    set want {{cell_rise 3.25 20 2.5} {cell_fall 0.50 30 4} {rise_transition 2.50 30 1}
        {fall_transition 4.00 40 2.5}}
    list [::shoal::test::same_numbers [::shoal::char::worst $errs] $want] \
        [::shoal::test::same_numbers [::shoal::char::worst [lreverse $errs]] $want]
} -result {1 1}

test char-worst-2 {10% before 9.5%: numbers, not text, are compared} -body {
    set errs {{9.5 s 0 0 cell_rise 15 1} {10 s 1 0 cell_rise 30 1}
        {1 s 0 0 cell_fall 15 1} {1 s 0 0 rise_transition 15 1} {1 s 0 0 fall_transition 15 1}}
    lindex [::shoal::char::worst $errs] 0
} -result {cell_rise 10.00 30 1}

# Check the instance hookup

# A made-up two-input cell, Y = !(A&B), ports Y A B VDD VSS.
proc ::shoal::test::char::nandctx {} {
    return [dict create cell sg13g2_test_2 vdd 1.20 ports {Y A B VDD VSS} \
        cellspec {inputs {A B} outputs {Y "!(A&B)"}}]
}

test char-hookup-1 {side input B at 1: ports out in side_B vdd 0 and a 1.20 V source} -body {
    ::shoal::char::hookup [::shoal::test::char::nandctx] A Y {B 1}
} -result {{out in side_B vdd 0} {vside_B side_B 0 1.2}}

test char-hookup-error-1 {an input with no side level is an error naming the cell, arc and input} -body {
    ::shoal::char::hookup [::shoal::test::char::nandctx] A Y {}
} -returnCodes error -match glob -result {*sg13g2_test_2 arc A -> Y gives input B no side level}

test char-hookup-error-2 {a side level 2 (neither 0 nor 1) is an error naming it} -body {
    ::shoal::char::hookup [::shoal::test::char::nandctx] A Y {B 2}
} -returnCodes error -match glob -result {*sg13g2_test_2 side input B is '2', not 0 or 1}

test char-hookup-error-3 {an output not in the netlist's ports is an error} -body {
    ::shoal::char::hookup [::shoal::test::char::nandctx] A Z {B 1}
} -returnCodes error -match glob -result {*sg13g2_test_2*}

# Check measures against table values

proc ::shoal::test::char::tctx {args} {
    variable kit_th
    return [dict merge [dict create cell sg13g2_test_1 vdd 1.2 settle {settle_ps 400 settle_pct 2} \
        thresholds $kit_th] $args]
}

test char-tables-of-1 {negative_unate: edge a gives cell_fall and fall_transition, edge b the rise ones, in ps} -body {
    set m {delay_a 6e-11 slew_a 3.5e-11 settle_a 0.001 delay_b 7e-11 slew_b 4.5e-11 settle_b 1.199}
    ::shoal::test::same_numbers [::shoal::char::tables_of [::shoal::test::char::tctx] \
        {A Y negative_unate {}} $m here] {cell_fall 60 fall_transition 35 cell_rise 70 rise_transition 45}
} -result 1

test char-tables-of-2 {derate 0.5: a 35 ps measured slew is a 70 ps table transition} -body {
    set ctx [::shoal::test::char::tctx]
    dict set ctx thresholds slew_derate_from_library 0.5
    set m {delay_a 6e-11 slew_a 3.5e-11 settle_a 0.001 delay_b 7e-11 slew_b 4.5e-11 settle_b 1.199}
    ::shoal::test::near [dict get [::shoal::char::tables_of $ctx {A Y negative_unate {}} $m here] \
        fall_transition] 70 1e-12
} -result 1

test char-tables-of-settle-1 {an output 1.9% of 1.2 V off its rail (limit 2%) is accepted} -body {
    # 0.019 * 1.2 = 0.0228 V above 0 after the fall edge
    set m {delay_a 6e-11 slew_a 3.5e-11 settle_a 0.0228 delay_b 7e-11 slew_b 4.5e-11 settle_b 1.2}
    dict get [::shoal::char::tables_of [::shoal::test::char::tctx] {A Y negative_unate {}} $m here] cell_fall
} -result 60.0

test char-tables-of-settle-2 {an output 2.1% of 1.2 V off its rail (just past 2%) is an error naming the cell} -body {
    # 0.021 * 1.2 = 0.0252 V above 0 after the fall edge
    set m {delay_a 6e-11 slew_a 3.5e-11 settle_a 0.0252 delay_b 7e-11 slew_b 4.5e-11 settle_b 1.2}
    ::shoal::char::tables_of [::shoal::test::char::tctx] {A Y negative_unate {}} $m here
} -returnCodes error -match glob -result {sg13g2_test_1 A -> Y at here: output at 0.0252 V*not within 2%*}

# Simulate sg13g2_inv_1 at typ_1p20V_25C

namespace eval ::shoal::test::char {
    variable ctx {}
    variable arc {A Y negative_unate {}}
}

proc ::shoal::test::char::ctx {} {
    variable ctx
    if {$ctx eq {}} {
        set ctx [::shoal::char::context typ_1p20V_25C sg13g2_inv_1]
    }
    return $ctx
}

test char-edges-1 {80 ps slew, 8 fF on inv_1 with a straight ramp: edge times as worked by hand} -body {
    # ramp 80/0.6 = 133.333 ps both ways; settle 400 + 20*8 = 560 ps (specs/char.spec);
    # T0 50, T1 183.333, T2 743.333, T3 876.667, T4 1436.667 ps; step 80/30 = 2.667 ps
    set e [::shoal::char::edges [dict replace [::shoal::test::char::ctx] waveform {{0 0} {1 1}}] 80 8]
    ::shoal::test::same_numbers [list [dict get $e T0] [dict get $e T1] [dict get $e T2] \
        [dict get $e T3] [dict get $e T4] [dict get $e STEP] [dict get $e V1]] \
        {5e-11 1.833333e-10 7.433333e-10 8.766667e-10 1.436667e-09 2.667e-12 1.20}
} -result 1

test char-edges-2 {a shaped edge {0 0} {1 0.2} {2 0.8} {4 1} at 80 ps, 20/80: 80 ps a unit, full swing 320 ps, PWL as worked by hand} -body {
    # 20% at unit 1 and 80% at unit 2, so 80 ps of slew is 80 ps a unit. Rise from T0 = 50
    # ps: 50, 130, 210, 370 ps at 0, 0.24, 0.96, 1.2 V. T2 = 370 + 560 = 930 ps, and the fall
    # runs 930, 1010, 1090, 1250 ps at 1.2, 0.96, 0.24, 0 V.
    set e [::shoal::char::edges [dict replace [::shoal::test::char::ctx] waveform {{0 0} {1 0.2} {2 0.8} {4 1}}] 80 8]
    ::shoal::test::same_numbers [dict get $e PWL] \
        {0 0 5e-11 0 1.3e-10 0.24 2.1e-10 0.96 3.7e-10 1.2 9.3e-10 1.2 1.01e-09 0.96 1.09e-09 0.24 1.25e-09 0}
} -result 1

test char-nldm-deck-1 {the nldm deck of inv_1 is filled: title, no slot left, kit models, two copies of the cell, .end} -body {
    set d [::shoal::char::nldm_deck [::shoal::test::char::ctx] $::shoal::test::char::arc 80 8]
    list [string index $d 0] [string first "\{\{" $d] \
        [expr {[string first ".lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice" $d] > 0}] \
        [expr {[string first "xa out_a in_a vdd 0 sg13g2_inv_1" $d] > 0}] \
        [expr {[string first "xb out_b in_b vdd 0 sg13g2_inv_1" $d] > 0}] [string trim [lindex [split [string trim $d] \n] end]]
} -result {* -1 1 1 1 .end}

# Write the edges of the NLDM deck and of the one-edge deck

test char-nldm-timing-1 {80 ps slew, 8 fF on inv_1 with a straight ramp: both edges start at 50 ps, copy a rising from 0 V and copy b falling from 1.2 V, settled at 743.333 ps (hand)} -body {
    # ramp 80/0.6 = 133.333 ps; settle 400 + 20*8 = 560 ps; T_END 50 + 133.333 + 560 =
    # 743.333 ps; step 80/30 = 2.667 ps, the stop 743.333 + 10 + 2.667/3 = 754.222 ps
    set e [::shoal::char::nldm_timing [dict replace [::shoal::test::char::ctx] waveform {{0 0} {1 1}}] 80 8]
    list [::shoal::test::same_numbers [dict get $e PWL_A] {0 0 5e-11 0 1.833333e-10 1.2}] \
        [::shoal::test::same_numbers [dict get $e PWL_B] {0 1.2 5e-11 1.2 1.833333e-10 0}] \
        [::shoal::test::same_numbers [dict get $e T_END] 7.433333e-10] \
        [::shoal::test::same_numbers [dict get $e STEP] 2.667e-12] \
        [::shoal::test::near [dict get $e STOP] 7.542223e-10 1e-6]
} -result {1 1 1 1 1}

test char-edge-deck-1 {a rising edge one settle after the falling one: the input starts at 1.2 V, falls at 50 ps and rises at 743.333 ps, and the deck measures the first rise and the output's first fall} -body {
    set ctx [dict replace [::shoal::test::char::ctx] waveform {{0 0} {1 1}}]
    set d [::shoal::char::edge_deck $ctx $::shoal::test::char::arc 80 8 rise after]
    regexp -line {^vin in 0 pwl\((.*)\)$} $d - pwl
    regexp -line {^\.meas tran settle find v\(out\) at=(\S+)$} $d - end
    list [::shoal::test::same_numbers $pwl {0 1.2 5e-11 1.2 1.833333e-10 0 7.433333e-10 0 8.766667e-10 1.2}] \
        [::shoal::test::same_numbers $end 1.436667e-09] \
        [regexp -line {^\.meas tran delay trig v\(in\) val=0\.6 rise=1 targ v\(out\) val=0\.6 fall=1$} $d] \
        [regexp -line {^\.meas tran slew trig v\(out\) val=0\.96 fall=1 targ v\(out\) val=0\.24 fall=1$} $d] \
        [regexp -line {^x1 out in vdd 0 sg13g2_inv_1$} $d]
} -result {1 1 1 1 1}

test char-edge-deck-2 {a falling edge from DC at a step 4 times finer: the input starts at 1.2 V and falls at 50 ps; step 2.667 / 4 ps} -body {
    set ctx [dict replace [::shoal::test::char::ctx] waveform {{0 0} {1 1}}]
    set d [::shoal::char::edge_deck $ctx $::shoal::test::char::arc 80 8 fall dc 4]
    regexp -line {^vin in 0 pwl\((.*)\)$} $d - pwl
    regexp -line {^\.tran (\S+) (\S+)$} $d - step stop
    list [::shoal::test::same_numbers $pwl {0 1.2 5e-11 1.2 1.833333e-10 0}] \
        [::shoal::test::same_numbers $step 6.6675e-13] [::shoal::test::near $stop 7.535558e-10 1e-6] \
        [regexp -line {^\.meas tran delay trig v\(in\) val=0\.6 fall=1 targ v\(out\) val=0\.6 rise=1$} $d]
} -result {1 1 1 1}

test char-edge-deck-3 {an edge that is not rise or fall, a start that is not dc or after, and a divide of 0.5 or text are errors} -body {
    set ctx [::shoal::test::char::ctx]
    set out {}
    foreach args {{up dc 1} {rise later 1} {rise dc 0.5} {rise dc four}} {
        lappend out [catch {::shoal::char::edge_deck $ctx $::shoal::test::char::arc 80 8 {*}$args} message]
    }
    list $out $message
} -result {{1 1 1 1} {shoal::char::edge_deck: divide 'four' is not a number of at least 1}}

test char-edge-tables-1 {a negative arc's rising input gives cell_fall and fall_transition, with the slew over the derate; an output short of its rail is an error} -body {
    set ctx [::shoal::test::char::ctx]
    set derate [dict get $ctx thresholds slew_derate_from_library]
    set t [::shoal::char::edge_tables $ctx $::shoal::test::char::arc {delay 2e-11 slew 3e-11 settle 0.0} rise here]
    set bad [catch {::shoal::char::edge_tables $ctx $::shoal::test::char::arc {delay 2e-11 slew 3e-11 settle 0.6} rise here} message]
    list [dict keys $t] [::shoal::test::same_numbers [dict get $t cell_fall] 20] \
        [::shoal::test::same_numbers [dict get $t fall_transition] [expr {30.0 / $derate}]] $bad \
        [string match "*output at 0.6 V after the rise input edge*" $message]
} -result {{cell_fall fall_transition} 1 1 1 1}

test char-largest-1 {the default of two states takes each table's larger value, whichever state holds it, in both orders} -body {
    set a {cell_rise 10 cell_fall 30 rise_transition 7 fall_transition 2}
    set b {cell_rise 12 cell_fall 20 rise_transition 5 fall_transition 9}
    list [::shoal::char::largest [list $a $b]] [::shoal::char::largest [list $b $a]]
} -result {{cell_rise 12 cell_fall 30 rise_transition 7 fall_transition 9} {cell_rise 12 cell_fall 30 rise_transition 7 fall_transition 9}}

# The second simulation, written by hand for sg13g2_inv_1, A -> Y, 80 ps slew, 8 fF at
# typ_1p20V_25C: each edge in its own copy of the cell from its DC operating point, the
# edges 133.333 ps long from 50 ps, the settle 400 + 20 x 8 = 560 ps to 743.333 ps, .tran
# step 0.6667 ps (a quarter of 2.667 ps), reltol=1e-5 (specs/char.spec: 1e-4), the stop a
# little after 743.333 + 10 ps. Output thresholds 50%: 0.6 V; slews between 20% (0.24 V)
# and 80% (0.96 V).
namespace eval ::shoal::test::char {
    variable hand_deck {* inv_1 by hand: A -> Y, 80 ps input slew, 8 fF, typ_1p20V_25C, step 0.6667 ps
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-5
vdd vdd 0 1.2
vup up 0 pwl(0 0 50p 0 183.3333p 1.2)
vdown down 0 pwl(0 1.2 50p 1.2 183.3333p 0)
xup yup up vdd 0 sg13g2_inv_1
xdown ydown down vdd 0 sg13g2_inv_1
cup yup 0 8f
cdown ydown 0 8f
.tran 0.6667p 753.6p
.meas tran fall_delay trig v(up) val=0.6 rise=1 targ v(yup) val=0.6 fall=1
.meas tran fall_slew trig v(yup) val=0.96 fall=1 targ v(yup) val=0.24 fall=1
.meas tran rise_delay trig v(down) val=0.6 fall=1 targ v(ydown) val=0.6 rise=1
.meas tran rise_slew trig v(ydown) val=0.24 rise=1 targ v(ydown) val=0.96 rise=1
.end
}
}

test char-nldm-second-sim-1 {inv_1 at 80 ps, 8 fF, straight ramp: nldm deck and the hand deck (4x finer step, reltol 1e-5) agree within 0.5%} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch nldm] -workers 2]
} -body {
    set ctx [dict replace [::shoal::test::char::ctx] waveform {{0 0} {1 1}}]
    set arc $::shoal::test::char::arc
    set r [::shoal::char::simulate [dict create \
        nldm [::shoal::char::nldm_deck $ctx $arc 80 8] hand $::shoal::test::char::hand_deck] second-sim]
    set t [::shoal::char::tables_of $ctx $arc [dict get $r nldm] "slew,load 80,8"]
    set h [dict get $r hand]
    set out {}
    foreach {table m} {cell_fall fall_delay fall_transition fall_slew cell_rise rise_delay rise_transition rise_slew} {
        lappend out $table [::shoal::test::near [dict get $t $table] [expr {[dict get $h $m] * 1e12}] 0.005]
    }
    set out
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {cell_fall 1 fall_transition 1 cell_rise 1 rise_transition 1}

# Hand figure of the input capacitance of sg13g2_inv_1: the gate area of its two
# transistors times Cox.
#   W, L: the kit netlist sg13g2_stdcell.spice, .subckt sg13g2_inv_1: XN0 w=740n l=130n,
#     XP0 w=1.12u l=130n.
#   Cox = EPSROXO * eps0 / TOXO, from sg13g2_moslv_parm.lib (loaded by sg13g2_moslv_mod.lib
#     of cornerMOSlv.lib): EPSROXO 3.9; TOXO 2.2404 nm * sg13g2_lv_nmos_toxo (nmos) and
#     1.9704 nm * sg13g2_lv_pmos_toxo (pmos); both factors 1.0000 in section mos_tt of
#     cornerMOSlv.lib. eps0 = 8.8542e-12 F/m.
#   nmos: Cox 15.413 fF/um^2, 0.74 * 0.13 um^2: 1.483 fF
#   pmos: Cox 17.525 fF/um^2, 1.12 * 0.13 um^2: 2.552 fF
#   sum: 4.034 fF.
# Charge over swing counts more than W*L*Cox: the gate-drain overlap charge (LOV about
# 29 nm and 25 nm a side) and its Miller charge, the output swinging against the input,
# make it larger. It counts less where the channel is not inverted (Cox in series with
# the depletion capacitance below threshold) and through the electrical oxide thickness
# above TOXO. The bound is 20% either way. In the run of this file with ngspice-45 on the
# kit here, charge over swing gave rise 3.748 fF and fall 3.746 fF: 7.1% under the hand
# figure; the nldm and hand decks of char-nldm-second-sim-1 differed by 0.03% (cell_fall),
# 0.21% (fall_transition), 0.003% (cell_rise) and 0.15% (rise_transition).
namespace eval ::shoal::test::char {
    variable cgate_ff [expr {(0.74 * 0.13 * 3.9 * 8.8542e-12 / 2.2404e-9
                              + 1.12 * 0.13 * 3.9 * 8.8542e-12 / 1.9704e-9) * 1e3}]
}

# Check the pin capacitance bounds

test char-pincap-check-ok-1 {rise 2.5 fF and fall 2.4 fF, bound 1000 fF: accepted} -body {
    ::shoal::char::pincap_check sg13g2_inv_1 A 2.5 2.4 1000
} -result {}

test char-pincap-check-rise-1 {rise -0.1 fF with fall 2.4 fF: an error naming cell, pin and edge} -body {
    ::shoal::char::pincap_check sg13g2_inv_1 A -0.1 2.4 1000
} -returnCodes error -errorCode {SHOAL CHAR PINCAP} -match glob -result {sg13g2_inv_1/A: rise capacitance -0.1 fF*}

test char-pincap-check-fall-1 {fall -0.1 fF with rise 2.5 fF: an error naming the fall edge} -body {
    ::shoal::char::pincap_check sg13g2_inv_1 A 2.5 -0.1 1000
} -returnCodes error -errorCode {SHOAL CHAR PINCAP} -match glob -result {sg13g2_inv_1/A: fall capacitance -0.1 fF*}

test char-pincap-check-zero-1 {fall exactly 0 fF (the limit: positive) is an error} -body {
    ::shoal::char::pincap_check sg13g2_inv_1 A 2.5 0 1000
} -returnCodes error -errorCode {SHOAL CHAR PINCAP} -match glob -result {*fall capacitance 0 fF*}

test char-pincap-check-bound-1 {rise 1000.1 fF, just past the 1000 fF bound, is an error; 999.9 is accepted} -body {
    list [catch {::shoal::char::pincap_check sg13g2_buf_8 A 1000.1 2.4 1000} message] $message \
        [::shoal::char::pincap_check sg13g2_buf_8 A 999.9 2.4 1000]
} -result {1 {sg13g2_buf_8/A: rise capacitance 1000.1 fF by charge over swing is not within 0 < C < 1000 fF} {}}

test char-pincap-check-cut-1 {a value whose exponent was cut (4.49482e-1 C over 1.2 V, 3.7e14 fF) is an error} -body {
    ::shoal::char::pincap_check sg13g2_inv_1 A 2.5 [expr {4.49482e-1 / 1.2 * 1e15}] 1000
} -returnCodes error -errorCode {SHOAL CHAR PINCAP} -match glob -result {*fall capacitance 3.74568e+14 fF*}

test char-pincap-check-nan-1 {NaN and a word are errors} -body {
    list [catch {::shoal::char::pincap_check sg13g2_inv_1 A NaN 2.4 1000}] \
        [catch {::shoal::char::pincap_check sg13g2_inv_1 A 2.5 q 1000}]
} -result {1 1}

test char-pincap-hand-0 {the hand figure W*L*Cox of inv_1's two gates is 4.034 fF} -body {
    format %.3f $::shoal::test::char::cgate_ff
} -result 4.034

test char-pincap-hand-1 {inv_1 pin A capacitance (charge over swing) within 20% of W*L*Cox, 4.034 fF} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch pincap] -workers 2]
} -body {
    set c [::shoal::char::pincap [::shoal::test::char::ctx] $::shoal::test::char::arc]
    list [::shoal::test::near [dict get $c rise] $::shoal::test::char::cgate_ff 0.20] \
        [::shoal::test::near [dict get $c fall] $::shoal::test::char::cgate_ff 0.20]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {1 1}

# Refine a table of known curvature without ngspice
# fill is replaced by a stub that gives every table f(s, l) = 10 + s^2 + l. Along the
# load axis f is linear (no load interval misses); along the slew axis the midpoint of
# [a, b] lies (b - a)^2 / 4 below the bilinear value (hand). At l = 1, the worst load
# line, the starting intervals [1, 2], [2, 4], [4, 8] miss by 0.25/13.25 = 1.89% (within
# 2%), 1/20 = 5.00% and 4/47 = 8.51%; after halving, [2, 3] 0.25/16.25, [3, 4] 0.25/23.25,
# [4, 6] 1/36 = 2.78% (halved again), [6, 8] 1/60 = 1.67%, [4, 5] and [5, 6] below 1%.
namespace eval ::shoal::test::char {
    proc curved {s l} { return [expr {10.0 + $s * $s + $l}] }
    proc stubfill {ctx states memoVar pts label} {
        upvar 1 $memoVar memo
        foreach p $pts {
            lassign $p x y
            set k [::shoal::char::pt $x $y]
            if {![dict exists $memo $k]} {
                set v [curved $x $y]
                dict set memo $k [lrepeat [llength $states] [dict create cell_rise $v cell_fall $v \
                                      rise_transition $v fall_transition $v]]
            }
        }
    }
    proc arcctx {max} {
        return [dict create cell sg13g2_inv_1 slews_ps {1 2 4 8} \
                    grid [dict create loads_ff {1 2 4}] \
                    refine [dict create tolerance_pct 2 max_points $max] \
                    finer [dict create divide 4 tolerance_pct 0.5]]
    }

    # Replace fill by the stub and the runs of the edge convention by none
    proc with_stub {script} {
        rename ::shoal::char::fill ::shoal::test::char::realfill
        rename ::shoal::char::convention ::shoal::test::char::realconvention
        proc ::shoal::char::fill {ctx states memoVar pts label} {
            upvar 1 $memoVar memo
            ::shoal::test::char::stubfill $ctx $states memo $pts $label
        }
        proc ::shoal::char::convention {ctx states memo s l} {
            return [dict create finer {} spread {}]
        }
        try {
            uplevel 1 $script
        } finally {
            rename ::shoal::char::fill {}
            rename ::shoal::char::convention {}
            rename ::shoal::test::char::realfill ::shoal::char::fill
            rename ::shoal::test::char::realconvention ::shoal::char::convention
        }
    }
}

# Check the misses of the finer step

# The stub's convention gives one finer row of the given error
proc ::shoal::test::char::finer_arc {error_pct} {
    rename ::shoal::char::convention ::shoal::test::char::saved_convention
    proc ::shoal::char::convention {ctx states memo s l} [list return [dict create spread {} finer \
        [list [dict create when {no side pin} table cell_rise slew_ps 2 load_ff 2 table_ps 100.0 \
                   finer_ps 100.0 error_pct $error_pct]]]]
    try {
        rename ::shoal::char::fill ::shoal::test::char::realfill
        proc ::shoal::char::fill {ctx states memoVar pts label} {
            upvar 1 $memoVar memo
            ::shoal::test::char::stubfill $ctx $states memo $pts $label
        }
        try {
            return [::shoal::char::arc [::shoal::test::char::arcctx 12] {{A Y negative_unate {}}}]
        } finally {
            rename ::shoal::char::fill {}
            rename ::shoal::test::char::realfill ::shoal::char::fill
        }
    } finally {
        rename ::shoal::char::convention {}
        rename ::shoal::test::char::saved_convention ::shoal::char::convention
    }
}

test char-finer-miss-1 {a table 0.51% from its finer run misses, either sign, and names the step; 0.49% does not (limit 0.5%)} -body {
    list [dict get [::shoal::test::char::finer_arc 0.51] misses] \
        [dict get [::shoal::test::char::finer_arc -0.51] misses] \
        [dict get [::shoal::test::char::finer_arc 0.49] misses] \
        [dict get [::shoal::test::char::finer_arc -0.49] misses]
} -result {{{{cell_rise (no side pin, 4x finer step)} 0.51 2 2}} {{{cell_rise (no side pin, 4x finer step)} 0.51 2 2}} {} {}}

test char-arc-refine-1 {f = 10 + s^2 + l on slews {1 2 4 8}: the slew axis is halved until every midpoint is within 2%, the load axis kept} -body {
    ::shoal::test::char::with_stub {
        set r [::shoal::char::arc [::shoal::test::char::arcctx 12] {{A Y negative_unate {}}}]
    }
    list [dict get $r index_1] [dict get $r index_2] [dict get $r misses]
} -result {{1 2 3.0 4 5.0 6.0 8} {1 2 4} {}}

test char-arc-refine-2 {each worst midpoint of the final grid is the hand figure (b - a)^2/4 over f at the midpoint, below 2%} -body {
    ::shoal::test::char::with_stub {
        set r [::shoal::char::arc [::shoal::test::char::arcctx 12] {{A Y negative_unate {}}}]
    }
    # Worst: interval [1, 2] at l = 1: 0.25 / 13.25 = 1.887%; next [6, 8]: 1.67%.
    lindex [dict get $r worst] 0
} -result {cell_rise 1.89 1.5 1}

test char-arc-limit-1 {the same table with at most 5 points an axis: the arc still misses and lists its measured midpoint error} -body {
    ::shoal::test::char::with_stub {
        set r [::shoal::char::arc [::shoal::test::char::arcctx 5] {{A Y negative_unate {}}}]
    }
    # Round 1 has room for one point and halves the worst interval, [4, 8] (8.51%):
    # {1 2 4 6 8}. [2, 4] still misses at l = 1 by 1 / 20 = 5.00% (hand), the worst, and
    # no point is left.
    list [dict get $r index_1] [lindex [dict get $r misses] 0]
} -result {{1 2 4 6.0 8} {cell_rise 5.00 3 1}}

test char-arc-limit-2 {an arc whose starting axis already has more than max_points is an error naming the spec} -body {
    ::shoal::test::char::with_stub {
        ::shoal::char::arc [::shoal::test::char::arcctx 3] {{A Y negative_unate {}}}
    }
} -returnCodes error -match glob -result {*slews_ps of sg13g2_inv_1 has 4 points, not 2 to 3*}

# Narrow a table that misses at its far end

test char-arc-narrow-1 {f = 10 + s^2 + l on slews {1 2 4 8} with 4 points at most: [4, 8] misses by 4/47 = 8.51%, so 8 goes, then [2, 4] by 1/20 = 5.00%, so 4 goes (hand)} -body {
    ::shoal::test::char::with_stub {
        set r [::shoal::char::arc [::shoal::test::char::arcctx 4] {{A Y negative_unate {}}}]
    }
    list [dict get $r index_1] [dict get $r misses] [lmap n [dict get $r narrowed] {lrange $n 0 3}]
} -result {{1 2} {} {{index_1 8 cell_rise 8.51} {index_1 4 cell_rise 5.00}}}

# The stub's function turns in slew 8 and is straight beyond it, f = 10 + l + s^2 up to 8
# and 74 + l + 100 (s - 8) above, so only the inner interval [4, 8] misses.
test char-arc-narrow-2 {a miss in an inner interval is not narrowed away: the arc keeps its grid and its miss} -body {
    rename ::shoal::test::char::curved ::shoal::test::char::curved_saved
    proc ::shoal::test::char::curved {s l} {
        return [expr {$s <= 8 ? 10.0 + $s * $s + $l : 74.0 + $l + 100.0 * ($s - 8)}]
    }
    try {
        ::shoal::test::char::with_stub {
            set ctx [dict replace [::shoal::test::char::arcctx 5] slews_ps {1 2 4 8 16}]
            set r [::shoal::char::arc $ctx {{A Y negative_unate {}}}]
        }
    } finally {
        rename ::shoal::test::char::curved {}
        rename ::shoal::test::char::curved_saved ::shoal::test::char::curved
    }
    list [dict get $r index_1] [lindex [dict get $r misses] 0] [dict get $r narrowed]
} -result {{1 2 4 8 16} {cell_rise 8.51 6 1} {}}

# The stub's f = 10 + s + l + 0.9 s / l is straight along the slews and bends at small loads,
# most at the last slew: the midpoint of [1, 2] lies 0.0833 x 0.9 x s above the table's, 2.47%
# at slew 8 and 1.68% at slew 4 (hand), so the miss sits on the last slew line in the first
# load interval, and no point is left to add.
test char-arc-narrow-3 {a miss on the last slew line, in an inner load interval, drops the last slew: 2.47% at (8, 1.5), then none (hand)} -body {
    rename ::shoal::test::char::curved ::shoal::test::char::curved_saved
    proc ::shoal::test::char::curved {s l} {
        return [expr {10.0 + $s + $l + 0.9 * $s / $l}]
    }
    try {
        ::shoal::test::char::with_stub {
            set ctx [dict replace [::shoal::test::char::arcctx 3] slews_ps {2 4 8}]
            set r [::shoal::char::arc $ctx {{A Y negative_unate {}}}]
        }
    } finally {
        rename ::shoal::test::char::curved {}
        rename ::shoal::test::char::curved_saved ::shoal::test::char::curved
    }
    list [dict get $r index_1] [dict get $r index_2] [dict get $r misses] [lmap n [dict get $r narrowed] {lrange $n 0 5}]
} -result {{2 4} {1 2 4} {} {{index_1 8 cell_rise 2.47 8 1.5}}}

# The context of inv_1 at typ with one key of char.spec set to VALUE
proc ::shoal::test::char_with {path value} {
    rename ::shoal::char::specs ::shoal::char::specs_kept
    proc ::shoal::char::specs {} [list apply {{path value} {
        set specs [::shoal::char::specs_kept]
        dict set specs char {*}$path $value
        return $specs
    }} $path $value]
    try {
        return [::shoal::char::context typ_1p20V_25C sg13g2_inv_1]
    } finally {
        rename ::shoal::char::specs {}
        rename ::shoal::char::specs_kept ::shoal::char::specs
    }
}

test char-pincap-max-1 {a pincap_max_ff of 0 is refused naming the key, and one of 0.001 fF is taken} -body {
    set rc [catch {::shoal::test::char_with pincap_max_ff 0} message options]
    puts "char-pincap-max-1: $message"
    list $rc [dict get $options -errorcode] [string match "*key 'pincap_max_ff' is '0', not a positive number" $message] \
        [dict get [::shoal::test::char_with pincap_max_ff 0.001] pincap_max_ff]
} -result {1 {SHOAL SPEC VALUE} 1 0.001}

test char-max-points-1 {refine max_points of 1, 012 and 2.5 are refused naming the key, and 2 is taken} -body {
    set out {}
    foreach value {1 012 2.5} {
        catch {::shoal::test::char_with {refine max_points} $value} message
        lappend out [string match "*key 'refine/max_points' is '$value', not a whole number of at least 2*" $message]
    }
    lappend out [dict get [::shoal::test::char_with {refine max_points} 2] refine max_points]
} -result {1 1 1 2}

# Bound each input's max_transition by its arcs

# Replace procs for the length of a script, each given as {name arguments body}
proc ::shoal::test::char::with_procs {stubs script} {
    set saved {}
    try {
        foreach stub $stubs {
            lassign $stub name arguments body
            rename $name ${name}_saved
            lappend saved $name
            proc $name $arguments $body
        }
        uplevel 1 $script
    } finally {
        foreach name [lreverse $saved] {
            rename $name {}
            rename ${name}_saved $name
        }
    }
}

# inv_1 at typ with two arcs from A, stubbed in place of the solves: the stage check passes to
# 720 ps; the first arc fits without misses on slews up to 240 ps and loads up to 150 fF; the
# second keeps a miss on slews up to 80 ps and loads up to 72 fF. The arc without misses bounds
# the input, 240 ps, below the stage check's 720 ps; the arc that misses, left out, does not
# (80 ps). The output is bounded likewise: 150 fF, not the grid's 300 fF nor 72 fF.
test char-max-transition-arc-1 {an arc whose slews end at 240 ps, below the stage check's 720 ps, bounds max_transition; an arc with misses ending at 80 ps does not} -body {
    set ::shoal::test::char::calls 0
    ::shoal::test::char::with_procs {
        {::shoal::char::groups {cell arcs} {
            return [list {{A Y negative_unate {}}} {{A Y negative_unate {}}}]
        }}
        {::shoal::char::arc {ctx states} {
            set t {{1 2} {3 4}}
            if {[incr ::shoal::test::char::calls] == 1} {
                return [dict create index_1 {10 20 40 80 240} index_2 {1 4 8 24 72 150} misses {} \
                            narrowed {} states {} cell_rise $t cell_fall $t rise_transition $t fall_transition $t]
            }
            return [dict create index_1 {10 20 40 80} index_2 {1 4 8 24 72} misses {{cell_rise 5.00 1 1}} \
                        narrowed {} states {} cell_rise $t cell_fall $t rise_transition $t fall_transition $t]
        }}
        {::shoal::char::pincap {ctx arc} {
            return {rise 3 fall 3}
        }}
        {::shoal::pinload::fit {ctx pin} {
            return {rise 2.6 fall 2.5 driver sg13g2_inv_1 slew_ps 80}
        }}
        {::shoal::pinload::range {rctx fits limits {slews {}}} {
            return [dict create pass 1 max_transition 720 stopped {} rows [list \
                {pin sg13g2_inv_1/A edge rise driver sg13g2_inv_1 slew_ps 720 error_pct 1.0 pass 1}]]
        }}
    } {
        set c [::shoal::char::cell typ_1p20V_25C sg13g2_inv_1]
    }
    list $::shoal::test::char::calls [lmap a [dict get $c arcs] {llength [dict get $a misses]}] \
        [dict get $c inputs A max_transition] [dict get $c outputs Y max_capacitance] \
        [lindex [dict get $c ctx grid loads_ff] end]
} -result {2 {0 1} 240 150 300}

# Give each combinational output its cell's max_fanout

# The same stubs as above, with char.spec's max_fanout of inv_1 set to 9 so that the value
# must come from the spec, not from the committed 7
test char-max-fanout-cell-1 {cell gives output Y of inv_1 the max_fanout of its char.spec entry, 9, beside its max_capacitance} -body {
    ::shoal::test::char::with_procs {
        {::shoal::char::specs {} {
            set specs [::shoal::char::specs_saved]
            dict set specs char cells sg13g2_inv_1 max_fanout 9
            return $specs
        }}
        {::shoal::char::groups {cell arcs} {
            return [list {{A Y negative_unate {}}}]
        }}
        {::shoal::char::arc {ctx states} {
            set t {{1 2} {3 4}}
            return [dict create index_1 {10 20 40 80 240} index_2 {1 4 8 24 72 150} misses {} \
                        narrowed {} states {} cell_rise $t cell_fall $t rise_transition $t fall_transition $t]
        }}
        {::shoal::char::pincap {ctx arc} {
            return {rise 3 fall 3}
        }}
        {::shoal::pinload::fit {ctx pin} {
            return {rise 2.6 fall 2.5 driver sg13g2_inv_1 slew_ps 80}
        }}
        {::shoal::pinload::range {rctx fits limits {slews {}}} {
            return [dict create pass 1 max_transition 720 stopped {} rows [list \
                {pin sg13g2_inv_1/A edge rise driver sg13g2_inv_1 slew_ps 720 error_pct 1.0 pass 1}]]
        }}
    } {
        puts "char-max-fanout-cell-1: characterising sg13g2_inv_1 on stubbed arcs"
        set c [::shoal::char::cell typ_1p20V_25C sg13g2_inv_1]
    }
    dict get $c outputs Y
} -result {function !A max_capacitance 150 max_fanout 9}

cleanupTests
