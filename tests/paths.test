# Timed-path tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
# Send progress lines to stdout, since tcltest counts output on stderr as an error
set ::shoal::pool::progress stdout
proc tcltest::cleanupTestsHook {} {
    set ::shoal::char::pool_opts {}
    set ::shoal::paths::sta sta
    ::shoal::test::cleanup
}

# paths_inv_1_chain.txt is what OpenSTA 3.1.0 printed for the run.tcl that sta_delays
# writes for the sg13g2_inv_1 chain at typ_1p20V_25C (6 stages, 80 ps, 8 fF), run as
# sta -no_init -no_splash -exit run.tcl against liberty/shoal_typ_1p20V_25C.lib.
namespace eval ::shoal::test::paths {
    variable report [::shoal::test::path tests cases paths_inv_1_chain.txt]
    variable liberty [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]
    variable ctx {}
    variable rows {}
}

proc ::shoal::test::paths::ctx {} {
    variable ctx
    if {$ctx eq {}} {
        set ctx [::shoal::char::context typ_1p20V_25C sg13g2_inv_1]
    }
    return $ctx
}

proc ::shoal::test::paths::inv_chain {} {
    return [::shoal::paths::chain [ctx] {A Y negative_unate {}}]
}

# A made-up cell context: what chain and netlist read
proc ::shoal::test::paths::madectx {cell ports {stages 6}} {
    return [dict create cell $cell ports $ports slews_ps {10 20 40 80 160} \
        grid [dict create chain [dict create stages $stages load_ff 8 settle_ps 1000]]]
}

# One input edge's section of the captured OpenSTA log
proc ::shoal::test::paths::section {edge} {
    variable report
    set next [dict get {rise fall fall end} $edge]
    if {![regexp "shoal path $edge\n(.*?)shoal path $next" [::shoal::test::read $report] - text]} {
        error "$report: no $edge section"
    }
    return $text
}

proc ::shoal::test::paths::captured {edge} {
    return [::shoal::paths::report_path [section $edge] "captured $edge"]
}

# Check a path whose points were edited
proc ::shoal::test::paths::check_points {points} {
    ::shoal::paths::check_arcs [inv_chain] rise [dict create points $points arrival 199.54]
}

# A stand-in for OpenSTA: a shell script in a scratch folder
proc ::shoal::test::paths::fake_sta {label body} {
    set path [file join [::shoal::test::scratch $label] sta]
    ::shoal::test::write $path "#!/bin/sh\n$body\n"
    file attributes $path -permissions 0755
    return $path
}

# Run sta_delays on the inv_1 chain with another program as OpenSTA
proc ::shoal::test::paths::sta_with {program} {
    variable liberty
    set saved $::shoal::paths::sta
    set ::shoal::paths::sta $program
    try {
        return [::shoal::paths::sta_delays [ctx] [inv_chain] $liberty [::shoal::test::scratch sta_run]]
    } finally {
        set ::shoal::paths::sta $saved
    }
}

# Time the inv_1 chain with ngspice and OpenSTA once for the tests that read it
proc ::shoal::test::paths::real_rows {} {
    variable rows
    variable liberty
    if {$rows eq {}} {
        puts stdout "paths: timing the sg13g2_inv_1 chain at typ_1p20V_25C"
        set rows [::shoal::paths::cell typ_1p20V_25C sg13g2_inv_1 $liberty [::shoal::test::scratch cell]]
        foreach row $rows {
            puts stdout [format "paths: %s %s: OpenSTA %.2f ps, ngspice %.2f ps, error %+.2f%%" \
                [dict get $row chain] [dict get $row edge] [dict get $row sta_ps] \
                [dict get $row spice_ps] [dict get $row error_pct]]
        }
    }
    return $rows
}

# Parse OpenSTA's report

test paths-report-path-1 {captured inv_1 chain, rise input: arrival 199.54 ps and the 14 points as in the text} -body {
    set p [::shoal::test::paths::captured rise]
    list [dict get $p arrival] [dict get $p points]
} -result {199.54 {{in rise 0.00 in} {x1/A rise 0.00 sg13g2_inv_1} {x1/Y fall 44.20 sg13g2_inv_1}\
{x2/A fall 44.20 sg13g2_inv_1} {x2/Y rise 75.62 sg13g2_inv_1} {x3/A rise 75.62 sg13g2_inv_1}\
{x3/Y fall 102.55 sg13g2_inv_1} {x4/A fall 102.55 sg13g2_inv_1} {x4/Y rise 129.69 sg13g2_inv_1}\
{x5/A rise 129.69 sg13g2_inv_1} {x5/Y fall 155.71 sg13g2_inv_1} {x6/A fall 155.71 sg13g2_inv_1}\
{x6/Y rise 199.54 sg13g2_inv_1} {out rise 199.54 out}}}

test paths-report-path-2 {captured inv_1 chain, fall input: arrival 199.56 ps, first point in fall, last out fall} -body {
    set p [::shoal::test::paths::captured fall]
    list [dict get $p arrival] [llength [dict get $p points]] [lindex [dict get $p points] 0] \
        [lindex [dict get $p points] end]
} -result {199.56 14 {in fall 0.00 in} {out fall 199.56 out}}

test paths-report-path-garbled-1 {a line cut short between the rule and the arrival is an error quoting it} -body {
    set text [string map {"  26.93  102.55 v x3/Y (sg13g2_inv_1)" "  26.93  102.5"} \
        [::shoal::test::paths::section rise]]
    ::shoal::paths::report_path $text "captured rise"
} -returnCodes error -result {captured rise: OpenSTA's report line '26.93  102.5' is not a path point}

test paths-report-path-no-arrival-1 {a report cut after its last point, with no data arrival time, is an error} -body {
    set text [::shoal::test::paths::section rise]
    set text [string range $text 0 [string first "   0.00  199.54 ^ out (out)" $text]+27]
    ::shoal::paths::report_path $text "captured rise"
} -returnCodes error -match glob -result {captured rise: OpenSTA's report *}

test paths-report-path-no-arrival-2 {a whole report with its data arrival time line taken out is an error} -body {
    set text [string map {"         199.54   data arrival time\n" ""} [::shoal::test::paths::section rise]]
    ::shoal::paths::report_path $text "captured rise"
} -returnCodes error -match glob -result {captured rise: OpenSTA's report *}

test paths-report-path-empty-1 {an empty report is an error} -body {
    ::shoal::paths::report_path "" "captured rise"
} -returnCodes error -result {captured rise: OpenSTA's report has no data arrival time}

# Check the reported arcs

test paths-check-arcs-1 {the captured rise path of the inv_1 chain is the intended one} -body {
    ::shoal::paths::check_arcs [::shoal::test::paths::inv_chain] rise [::shoal::test::paths::captured rise]
} -result {}

test paths-check-arcs-pin-1 {a path through x3/B instead of x3/A is an error naming the chain} -body {
    set points [dict get [::shoal::test::paths::captured rise] points]
    lset points 5 0 x3/B
    ::shoal::test::paths::check_points $points
} -returnCodes error -result {chain_sg13g2_inv_1_A_Y rise: OpenSTA's path reaches 'x3/B rise' where the intended arc A -> Y of sg13g2_inv_1 gives 'x3/A rise'}

test paths-check-arcs-edge-1 {a path with x4/Y falling where it rises is an error naming the chain} -body {
    set points [dict get [::shoal::test::paths::captured rise] points]
    lset points 8 1 fall
    ::shoal::test::paths::check_points $points
} -returnCodes error -result {chain_sg13g2_inv_1_A_Y rise: OpenSTA's path reaches 'x4/Y fall' where the intended arc A -> Y of sg13g2_inv_1 gives 'x4/Y rise'}

test paths-check-arcs-kind-1 {a path through x3/Y of sg13g2_buf_1 is an error naming the chain and the other cell} -body {
    set points [dict get [::shoal::test::paths::captured rise] points]
    lset points 6 3 sg13g2_buf_1
    ::shoal::test::paths::check_points $points
} -returnCodes error -match glob -result {chain_sg13g2_inv_1_A_Y *: OpenSTA's path runs through x3/Y of sg13g2_buf_1, not of sg13g2_inv_1}

test paths-check-arcs-short-1 {a path one point short (no out) is an error naming the chain} -body {
    set points [lrange [dict get [::shoal::test::paths::captured rise] points] 0 end-1]
    ::shoal::test::paths::check_points $points
} -returnCodes error -match glob -result {chain_sg13g2_inv_1_A_Y rise: OpenSTA's path reaches '' where*gives 'out rise'}

test paths-check-arcs-swapped-1 {the fall input's path checked as the rise input's is an error (a swapped edge)} -body {
    ::shoal::paths::check_arcs [::shoal::test::paths::inv_chain] rise [::shoal::test::paths::captured fall]
} -returnCodes error -match glob -result {chain_sg13g2_inv_1_A_Y rise: OpenSTA's path reaches 'in fall' where*gives 'in rise'}

test paths-check-arcs-odd-1 {7 negative_unate stages: the intended path of the rise input passes} -body {
    set chain [::shoal::paths::chain [::shoal::test::paths::madectx sg13g2_inv_1 {Y A VDD VSS} 7] \
        {A Y negative_unate {}}]
    set points {}
    foreach p [::shoal::paths::intended $chain rise] {
        lassign $p pin edge
        lappend points [list $pin $edge 0.00 [expr {[string match */* $pin] ? "sg13g2_inv_1" : $pin}]]
    }
    ::shoal::paths::check_arcs $chain rise [dict create points $points arrival 230.0]
} -result {}

# Work out the intended edges

test paths-intended-1 {6 negative_unate stages from rise: the edges turn at each output and end on rise} -body {
    ::shoal::paths::intended [::shoal::test::paths::inv_chain] rise
} -result {{in rise} {x1/A rise} {x1/Y fall} {x2/A fall} {x2/Y rise} {x3/A rise} {x3/Y fall}\
{x4/A fall} {x4/Y rise} {x5/A rise} {x5/Y fall} {x6/A fall} {x6/Y rise} {out rise}}

test paths-intended-2 {6 positive_unate stages from fall: every point falls} -body {
    set chain [::shoal::paths::chain [::shoal::test::paths::madectx sg13g2_test_buf {X A VDD VSS}] \
        {A X positive_unate {}}]
    set points [::shoal::paths::intended $chain fall]
    list [llength $points] [lsort -unique [lmap p $points {lindex $p 1}]] [lindex $points 2] [lindex $points end]
} -result {14 fall {x1/X fall} {out fall}}

# Compare, judge and pick the worst

namespace eval ::shoal::test::paths {
    variable hand_chain {name chain_sg13g2_inv_1_A_Y cell sg13g2_inv_1 related A pin Y}
}

proc ::shoal::test::paths::row {chain edge error} {
    return [dict create chain $chain cell sg13g2_inv_1 arc {A -> Y} edge $edge \
        sta_ps 100 spice_ps 100 error_pct $error]
}

test paths-compare-1 {OpenSTA 230 and 170 ps against ngspice 200 ps, whole numbers: errors +15% and -15% (hand)} -body {
    set rows [::shoal::paths::compare $::shoal::test::paths::hand_chain {rise 230 fall 170} {rise 200 fall 200}]
    list [llength $rows] [::shoal::test::same_numbers [lindex $rows 0] \
        {chain chain_sg13g2_inv_1_A_Y cell sg13g2_inv_1 arc {A -> Y} edge rise fanout 1 sta_ps 230 spice_ps 200 error_pct 15}] \
        [dict get [lindex $rows 1] edge] [::shoal::test::near [dict get [lindex $rows 1] error_pct] -15 1e-12]
} -result {2 1 fall 1}

test paths-compare-2 {OpenSTA 199.54 ps against ngspice 195.8747 ps: 3.6653 / 1.958747 = +1.8712% (hand)} -body {
    set rows [::shoal::paths::compare $::shoal::test::paths::hand_chain {rise 199.54 fall 199.56} \
        {rise 195.8747 fall 199.56}]
    list [::shoal::test::near [dict get [lindex $rows 0] error_pct] 1.87125 1e-5] \
        [dict get [lindex $rows 1] error_pct]
} -result {1 0.0}

test paths-compare-missing-1 {an OpenSTA result with no fall edge is an error naming the chain and edge} -body {
    ::shoal::paths::compare $::shoal::test::paths::hand_chain {rise 230} {rise 200 fall 200}
} -returnCodes error -result {chain_sg13g2_inv_1_A_Y fall: no delay to compare}

test paths-compare-missing-2 {an ngspice result with no rise edge is an error} -body {
    ::shoal::paths::compare $::shoal::test::paths::hand_chain {rise 230 fall 170} {fall 200}
} -returnCodes error -result {chain_sg13g2_inv_1_A_Y rise: no delay to compare}

test paths-compare-spice-1 {an ngspice delay of 0 ps, or -5 ps, is an error} -body {
    list [catch {::shoal::paths::compare $::shoal::test::paths::hand_chain {rise 230 fall 170} {rise 0 fall 200}} m1] $m1 \
        [catch {::shoal::paths::compare $::shoal::test::paths::hand_chain {rise 230 fall 170} {rise 200 fall -5}} m2] $m2
} -result {1 {chain_sg13g2_inv_1_A_Y rise: ngspice's delay 0 ps is not positive} 1 {chain_sg13g2_inv_1_A_Y fall: ngspice's delay -5 ps is not positive}}

test paths-judge-1 {limit 10: +10.01% fails, +9.99% passes, -10.01% fails by its size, -9.99% passes} -body {
    set rows [lmap e {10.01 9.99 -10.01 -9.99} {::shoal::test::paths::row c rise $e}]
    lmap row [::shoal::paths::judge $rows 10] {dict get $row pass}
} -result {0 1 0 1}

test paths-judge-nan-1 {an error of NaN is an error naming the row} -body {
    ::shoal::paths::judge [list [::shoal::test::paths::row chain_sg13g2_inv_1_A_Y fall NaN]] 10
} -returnCodes error -result {chain_sg13g2_inv_1_A_Y fall: error 'NaN' is not a number}

test paths-judge-text-1 {an error of text is an error naming the row} -body {
    ::shoal::paths::judge [list [::shoal::test::paths::row chain_sg13g2_inv_1_A_Y rise 1.2%]] 10
} -returnCodes error -result {chain_sg13g2_inv_1_A_Y rise: error '1.2%' is not a number}

test paths-worst-1 {errors 3, 9.5 and 10 in both orders: the 10% row is the worst (numbers, not text)} -body {
    set rows [list [::shoal::test::paths::row a rise 3] [::shoal::test::paths::row b rise 9.5] \
        [::shoal::test::paths::row c fall 10]]
    list [dict get [::shoal::paths::worst $rows] chain] [dict get [::shoal::paths::worst [lreverse $rows]] chain]
} -result {c c}

test paths-worst-2 {-6% beats +5% in both orders: the size counts, not the sign} -body {
    set rows [list [::shoal::test::paths::row a rise 5] [::shoal::test::paths::row b fall -6]]
    list [dict get [::shoal::paths::worst $rows] error_pct] [dict get [::shoal::paths::worst [lreverse $rows]] error_pct]
} -result {-6 -6}

test paths-worst-empty-1 {no rows is an error} -body {
    ::shoal::paths::worst {}
} -returnCodes error -result {no timed path to judge}

# Build a chain from the specs

test paths-chain-1 {inv_1 at typ: name, 6 stages, 8 fF, the middle slew 80 ps, and 6 inverting stages give positive_unate} -body {
    set chain [::shoal::test::paths::inv_chain]
    lmap key {name stages load_ff settle_ps slew_ps sense total} {dict get $chain $key}
} -result {chain_sg13g2_inv_1_A_Y 6 8 1000 80 negative_unate positive_unate}

test paths-chain-2 {7 inverting stages give negative_unate; 6 or 7 positive_unate stages give positive_unate} -body {
    set out {}
    foreach {stages sense} {7 negative_unate 6 positive_unate 7 positive_unate} {
        set ctx [::shoal::test::paths::madectx sg13g2_inv_1 {Y A VDD VSS} $stages]
        lappend out [dict get [::shoal::paths::chain $ctx [list A Y $sense {}]] total]
    }
    set out
} -result {negative_unate positive_unate positive_unate}

test paths-chain-stages-1 {5 stages in the spec is an error naming the key} -body {
    set ctx [::shoal::test::paths::ctx]
    dict set ctx grid chain stages 5
    ::shoal::paths::chain $ctx {A Y negative_unate {}}
} -returnCodes error -result {specs/char.spec: key 'cells/sg13g2_inv_1/chain/stages' is '5', not a whole number of at least 6}

test paths-chain-non-unate-1 {a non_unate arc is an error naming the cell and arc} -body {
    ::shoal::paths::chain [::shoal::test::paths::madectx sg13g2_test_xor2 {X A B VDD VSS}] {A X non_unate {B 0}}
} -returnCodes error -result {specs/cells.spec: sg13g2_test_xor2 arc A -> X is non_unate; a chain needs a unate arc}

# Write the Verilog

test paths-netlist-1 {inv_1 chain: ports in and out, wires n1..n5, instances x1..x6, no cases} -body {
    ::shoal::paths::netlist [::shoal::test::paths::ctx] [::shoal::test::paths::inv_chain]
} -result {{// chain_sg13g2_inv_1_A_Y: generated by SHOAL's timed-path check; do not edit
module chain_sg13g2_inv_1_A_Y (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;
  sg13g2_inv_1 x1 (.Y(n1), .A(in));
  sg13g2_inv_1 x2 (.Y(n2), .A(n1));
  sg13g2_inv_1 x3 (.Y(n3), .A(n2));
  sg13g2_inv_1 x4 (.Y(n4), .A(n3));
  sg13g2_inv_1 x5 (.Y(n5), .A(n4));
  sg13g2_inv_1 x6 (.Y(out), .A(n5));
endmodule
} {}}

test paths-netlist-side-1 {made-up two-input cell, A -> Y with B at 1: B is port side_B on every stage and a case at 1} -body {
    set ctx [::shoal::test::paths::madectx sg13g2_test_2 {Y A B VDD VSS}]
    lassign [::shoal::paths::netlist $ctx [::shoal::paths::chain $ctx {A Y negative_unate {B 1}}]] verilog cases
    set lines [split $verilog \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 5] [lindex $lines 10] \
        [llength [lsearch -all $lines "*.B(side_B))*"]] $cases
} -result {{module chain_sg13g2_test_2_A_Y (in, out, side_B);} {  input in, side_B;} {  sg13g2_test_2 x1 (.Y(n1), .A(in), .B(side_B));} {  sg13g2_test_2 x6 (.Y(out), .A(n5), .B(side_B));} 6 {side_B 1}}

# Read ngspice's measures

test paths-spice-delays-1 {measures in seconds give ps; outputs 1.67% off their rails (limit 2%) are accepted} -body {
    ::shoal::test::same_numbers [::shoal::paths::spice_delays [::shoal::test::paths::ctx] \
        [::shoal::test::paths::inv_chain] {delay_rise 2e-10 settle_rise 1.18 delay_fall 2.1e-10 settle_fall 0.02}] \
        {rise 200 fall 210}
} -result 1

test paths-spice-delays-missing-1 {no settle_fall measure is an error naming the chain and measure} -body {
    ::shoal::paths::spice_delays [::shoal::test::paths::ctx] [::shoal::test::paths::inv_chain] \
        {delay_rise 2e-10 settle_rise 1.2 delay_fall 2.1e-10}
} -returnCodes error -result {chain_sg13g2_inv_1_A_Y: no measure settle_fall}

test paths-spice-delays-settle-1 {after the rise edge, out at 1.17 V (2.5% below 1.2 V, limit 2%) is an error naming the chain} -body {
    ::shoal::paths::spice_delays [::shoal::test::paths::ctx] [::shoal::test::paths::inv_chain] \
        {delay_rise 2e-10 settle_rise 1.17 delay_fall 2.1e-10 settle_fall 0}
} -returnCodes error -match glob -result {chain_sg13g2_inv_1_A_Y: output at 1.17 V after the input's rise edge, not within 2% of 1.2* V*}

test paths-spice-delays-settle-2 {after the fall edge, out at 0.03 V (2.5% above 0 V) is an error naming the chain} -body {
    ::shoal::paths::spice_delays [::shoal::test::paths::ctx] [::shoal::test::paths::inv_chain] \
        {delay_rise 2e-10 settle_rise 1.2 delay_fall 2.1e-10 settle_fall 0.03}
} -returnCodes error -match glob -result {chain_sg13g2_inv_1_A_Y: output at 0.03 V after the input's fall edge, not within 2% of 0.0 V*}

# Fail when ngspice fails

test paths-cell-ngspice-error-1 {a chain whose ngspice batch fails makes paths::cell an error, never rows} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch spice_error] -workers 2]
} -body {
    rename ::shoal::char::simulate ::shoal::test::paths::realsimulate
    proc ::shoal::char::simulate {jobs label} {
        error "ngspice: $label: doAnalyses: TRAN: Timestep too small"
    }
    try {
        list [catch {::shoal::paths::cell typ_1p20V_25C sg13g2_inv_1 $::shoal::test::paths::liberty \
            [::shoal::test::scratch spice_error_run]} message] $message
    } finally {
        rename ::shoal::char::simulate {}
        rename ::shoal::test::paths::realsimulate ::shoal::char::simulate
    }
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {1 {ngspice: sg13g2_inv_1 chains at typ_1p20V_25C: doAnalyses: TRAN: Timestep too small}}

# Leave a flip-flop out

test paths-seq-cell-1 {paths::cell of the flop gives no row and starts neither ngspice nor OpenSTA} -body {
    rename ::shoal::char::simulate ::shoal::test::paths::realsimulate
    proc ::shoal::char::simulate {jobs label} {
        error "stand-in: simulate was called for $label"
    }
    set saved $::shoal::paths::sta
    set ::shoal::paths::sta [::shoal::test::paths::fake_sta seq_cell "echo called; exit 1"]
    try {
        set dir [::shoal::test::scratch seq_cell_run]
        set rows [::shoal::paths::cell typ_1p20V_25C sg13g2_dfrbp_1 $::shoal::test::paths::liberty $dir]
        list $rows [glob -nocomplain -directory $dir *]
    } finally {
        set ::shoal::paths::sta $saved
        rename ::shoal::char::simulate {}
        rename ::shoal::test::paths::realsimulate ::shoal::char::simulate
    }
} -result {{} {}}

test paths-seq-cells-1 {the cells of a list that holds the flop between inv_1 and buf_8 are timed but for the flop, in order} -body {
    rename ::shoal::char::simulate ::shoal::test::paths::realsimulate
    rename ::shoal::paths::sta_delays ::shoal::test::paths::real_sta_delays
    proc ::shoal::char::simulate {jobs label} {
        set out [dict create]
        foreach name [dict keys $jobs] {
            dict set out $name {delay_rise 2e-10 settle_rise 1.2 delay_fall 2e-10 settle_fall 0.0}
        }
        return $out
    }
    proc ::shoal::paths::sta_delays {ctx chain liberty dir} {
        return {rise 200 fall 200}
    }
    try {
        set chains {}
        foreach cell {sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_buf_8} {
            foreach row [::shoal::paths::cell typ_1p20V_25C $cell $::shoal::test::paths::liberty [::shoal::test::scratch seq_cells]] {
                lappend chains [dict get $row chain]
            }
        }
        lsort -unique $chains
    } finally {
        rename ::shoal::char::simulate {}
        rename ::shoal::test::paths::realsimulate ::shoal::char::simulate
        rename ::shoal::paths::sta_delays {}
        rename ::shoal::test::paths::real_sta_delays ::shoal::paths::sta_delays
    }
} -result {chain_sg13g2_buf_8_A_X chain_sg13g2_buf_8_A_X_fanout4 chain_sg13g2_inv_1_A_Y chain_sg13g2_inv_1_A_Y_fanout4 chain_sg13g2_inv_1_A_Y_fanout6}

# Fail when OpenSTA fails

test paths-sta-delays-captured-1 {a stand-in OpenSTA that prints the captured log gives 199.54 and 199.56 ps} -body {
    ::shoal::test::paths::sta_with [::shoal::test::paths::fake_sta captured \
        "cat '$::shoal::test::paths::report'"]
} -result {rise 199.54 fall 199.56}

test paths-sta-delays-garbage-1 {an OpenSTA that prints garbage and exits 0 is an error naming the chain} -body {
    ::shoal::test::paths::sta_with [::shoal::test::paths::fake_sta garbage \
        "echo '#@! 0x7f3a 12 34'\necho 'segmentation of nothing'"]
} -returnCodes error -match glob -result {chain_sg13g2_inv_1_A_Y: OpenSTA's log */sta.log has no rise section}

test paths-sta-delays-exit-1 {an OpenSTA that exits 1, and one that cannot be found, are errors naming the chain} -body {
    set fake [::shoal::test::paths::fake_sta exit "cat '$::shoal::test::paths::report'\nexit 1"]
    list [catch {::shoal::test::paths::sta_with $fake} m1] [string match {chain_sg13g2_inv_1_A_Y: OpenSTA failed (*); see */sta.log} $m1] \
        [catch {::shoal::test::paths::sta_with [file join [::shoal::test::scratch none] sta]} m2] \
        [string match {chain_sg13g2_inv_1_A_Y: OpenSTA failed (*} $m2]
} -result {1 1 1 1}

test paths-sta-delays-error-line-1 {an Error or a Warning line beside a whole report is an error quoting it} -body {
    set out {}
    foreach word {Error Warning} {
        set fake [::shoal::test::paths::fake_sta [string tolower $word] \
            "echo '$word: run.tcl line 3, liberty cell sg13g2_inv_1 not found.'\ncat '$::shoal::test::paths::report'"]
        catch {::shoal::test::paths::sta_with $fake} message
        lappend out [string match "chain_sg13g2_inv_1_A_Y: OpenSTA says '$word: run.tcl line 3, *'; see */sta.log" $message]
    }
    set out
} -result {1 1}

test paths-sta-delays-no-path-1 {empty sections, or "No paths found." in each, are errors, never zero} -body {
    set out {}
    foreach body {
        "printf 'shoal path rise\\nshoal path fall\\nshoal path end\\n'"
        "printf 'shoal path rise\\nNo paths found.\\nshoal path fall\\nNo paths found.\\nshoal path end\\n'"
    } {
        lappend out [catch {::shoal::test::paths::sta_with [::shoal::test::paths::fake_sta no_path $body]} message] \
            $message
    }
    set out
} -result {1 {chain_sg13g2_inv_1_A_Y rise: OpenSTA's report has no data arrival time} 1 {chain_sg13g2_inv_1_A_Y rise: OpenSTA's report has no data arrival time}}

# Time the inv_1 chain with ngspice and OpenSTA

test paths-cell-real-1 {inv_1 at typ_1p20V_25C against liberty/shoal_typ_1p20V_25C.lib: rise and fall rows at fanouts 1, 4 and 6, each within 10%} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch pool] -workers 2]
} -body {
    set rows [::shoal::test::paths::real_rows]
    list [lmap row $rows {dict get $row edge}] [lmap row $rows {dict get $row fanout}] \
        [lmap row [::shoal::paths::judge $rows 10] {dict get $row pass}]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {{rise fall rise fall rise fall} {1 1 4 4 6 6} {1 1 1 1 1 1}}

test paths-cell-hand-1 {inv_1 chain at typ: OpenSTA's rise-input arrival and ngspice's delay lie in 100 to 400 ps (6 stages of 20 to 60 ps; ps read as ns gives 0.2)} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch pool_hand] -workers 2]
} -body {
    set row [lindex [::shoal::test::paths::real_rows] 0]
    list [dict get $row edge] [expr {[dict get $row sta_ps] >= 100 && [dict get $row sta_ps] <= 400}] \
        [expr {[dict get $row spice_ps] >= 100 && [dict get $row spice_ps] <= 400}]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {rise 1 1}

# Pick the chain's side state and the arcs the Liberty holds

test paths-state-1 {a21oi_1's B1 chain holds the spec's side state A1 1, A2 0, given in the spec's order or another} -body {
    set ctx [::shoal::char::context typ_1p20V_25C sg13g2_a21oi_1]
    set groups [::shoal::char::groups sg13g2_a21oi_1 [dict get $ctx cellspec arcs]]
    set b1 [lindex $groups 2]
    set a [::shoal::paths::state $ctx $b1]
    dict set ctx grid chain side B1 {A2 0 A1 1}
    set b [::shoal::paths::state $ctx $b1]
    list [lindex $a 3] [lindex $b 3] [lindex [::shoal::paths::state $ctx [lindex $groups 0]] 3]
} -result {{A1 1 A2 0} {A1 1 A2 0} {A2 1 B1 0}}

test paths-state-2 {a chain side that is no side state of the arc is an error naming the spec key} -body {
    set ctx [::shoal::char::context typ_1p20V_25C sg13g2_a21oi_1]
    dict set ctx grid chain side B1 {A1 1 A2 1}
    ::shoal::paths::state $ctx [lindex [::shoal::char::groups sg13g2_a21oi_1 [dict get $ctx cellspec arcs]] 2]
} -returnCodes error -match glob -result {specs/char.spec: key 'cells/sg13g2_a21oi_1/chain/side/B1' is 'A1 1 A2 1', not a side state*}

test paths-arcs-1 {the committed typ Liberty holds an arc for every related pin and pin of specs/cells.spec, flip-flops aside} -body {
    set specs [::shoal::spec::read [::shoal::test::path specs cells.spec]]
    set arcs [::shoal::liberty::arcs [::shoal::test::read [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]] typ]
    set arcs [lmap a $arcs {expr {[dict exists $specs [lindex $a 0] ff] ? [continue] : $a}}]
    set want {}
    dict for {cell spec} $specs {
        foreach a [dict get $spec arcs] {
            lappend want [list $cell [lindex $a 0] [lindex $a 1]]
        }
    }
    string equal $arcs [lsort -unique $want]
} -result 1

test paths-arcs-2 {a Liberty text with a group left open is an error, and one without the A -> Y group lists none for it} -body {
    set text [::shoal::test::read [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]]
    set open [catch {::shoal::liberty::arcs [string range $text 0 end-3] cut}]
    set start [string first {related_pin : "A";} $text]
    set dropped [string replace $text $start [expr {$start + 17}] {related_pin : "Z";}]
    list $open [expr {{sg13g2_inv_1 A Y} in [::shoal::liberty::arcs $dropped dropped]}]
} -result {1 0}

test paths-cell-left-out-1 {an arc the Liberty left out gets no chain, and the other arcs of the cell are still timed} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch left_out] -workers 2]
} -body {
    set text [::shoal::test::read [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]]
    set start [string first {cell (sg13g2_nand2_2)} $text]
    set at [string first {related_pin : "A";} $text $start]
    while {$at >= 0 && $at < [string first {cell (sg13g2_a21oi_1)} $text]} {
        set text [string replace $text $at [expr {$at + 17}] {related_pin : "B";}]
        set at [string first {related_pin : "A";} $text $start]
    }
    set lib [::shoal::test::write [file join [::shoal::test::scratch left_out_lib] shoal_typ_1p20V_25C.lib] $text]
    set rows [::shoal::paths::cell typ_1p20V_25C sg13g2_nand2_2 $lib [::shoal::test::scratch left_out_runs]]
    lsort -unique [lmap r $rows {dict get $r chain}]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result chain_sg13g2_nand2_2_B_Y

# Chains above fanout one

namespace eval ::shoal::test::paths {
    variable deck_fixture [::shoal::test::path tests cases paths_inv_1_deck_typ.sp]
}

proc ::shoal::test::paths::fanout_chain {fanout} {
    return [::shoal::paths::chain [ctx] {A Y negative_unate {}} $fanout]
}

# A made-up chain: what side_receivers and net_loads read
proc ::shoal::test::paths::made_chain {stages fanout {side_load_ff 2} {wire_ff 0.5}} {
    return [dict create name chain_sg13g2_test_inv_A_Y stages $stages fanout $fanout \
        side_load_ff $side_load_ff wire_ff $wire_ff]
}

# Run a script with specs/char.spec read from a scratch copy whose fanout_chains value is
# replaced, and give the copy's path in the variable spec. The kept proc stays in ::shoal,
# since path reads the namespace's root.
proc ::shoal::test::paths::with_fanout_chains {value script} {
    set spec [file join [::shoal::test::scratch fanout_spec] char.spec]
    file copy [::shoal::path specs char.spec] $spec
    ::shoal::test::replace_once $spec "fanout_chains {stages 8 side_load_ff 2 wire_ff 0.5 settle_ps 2000}" $value
    uplevel 1 [list set spec $spec]
    rename ::shoal::path ::shoal::path_kept
    proc ::shoal::path {args} [list if {$args eq {specs char.spec}} [list return $spec] \
        else {return [::shoal::path_kept {*}$args]}]
    try {
        uplevel 1 $script
    } finally {
        rename ::shoal::path {}
        rename ::shoal::path_kept ::shoal::path
    }
}

# The lines of a text that match a pattern
proc ::shoal::test::paths::matching {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

test paths-chain-fanout-1 {inv_1 at typ, fanout 4: the fanout_chains values, 8 fF at the end (4 x 2 fF) and a name ending in _fanout4} -body {
    set chain [::shoal::test::paths::fanout_chain 4]
    lmap key {name stages load_ff side_load_ff wire_ff settle_ps fanout slew_ps total} {dict get $chain $key}
} -result {chain_sg13g2_inv_1_A_Y_fanout4 8 8 2 0.5 2000 4 80 positive_unate}

test paths-chain-fanout-2 {inv_1 at typ, fanout 6: 12 fF at the end (6 x 2 fF), not the 8 fF of fanout 4 or of the cell's chain key} -body {
    set chain [::shoal::test::paths::fanout_chain 6]
    lmap key {name stages load_ff fanout} {dict get $chain $key}
} -result {chain_sg13g2_inv_1_A_Y_fanout6 8 12 6}

test paths-chain-fanout-one-1 {fanout 1, given or left out: the keys of a chain before fanouts, in order, then fanout 1} -body {
    set given [::shoal::test::paths::fanout_chain 1]
    list [string equal $given [::shoal::test::paths::inv_chain]] $given
} -result {1 {cell sg13g2_inv_1 related A pin Y sense negative_unate side {} stages 6 load_ff 8 settle_ps 1000 total positive_unate slew_ps 80 name chain_sg13g2_inv_1_A_Y fanout 1}}

test paths-chain-fanout-limits-1 {fanout 0, 1.5 and four are errors naming the cell and the value; fanout 2, just inside, is a chain} -body {
    set out {}
    foreach fanout {0 1.5 four} {
        lappend out [catch {::shoal::test::paths::fanout_chain $fanout} message] $message
    }
    lappend out [dict get [::shoal::test::paths::fanout_chain 2] load_ff]
} -result {1 {sg13g2_inv_1 chain: fanout '0' is not a whole number of at least 1} 1 {sg13g2_inv_1 chain: fanout '1.5' is not a whole number of at least 1} 1 {sg13g2_inv_1 chain: fanout 'four' is not a whole number of at least 1} 4}

test paths-fanouts-1 {inv_1 is timed at 1 4 6, buf_8 at 1 4, and a cell whose chain key has no fanouts at 1 only} -body {
    list [::shoal::paths::fanouts [::shoal::test::paths::ctx]] \
        [::shoal::paths::fanouts [::shoal::char::context typ_1p20V_25C sg13g2_buf_8]] \
        [::shoal::paths::fanouts [::shoal::test::paths::madectx sg13g2_test_inv {Y A VDD VSS}]]
} -result {{1 4 6} {1 4} 1}

test paths-fanouts-limits-1 {fanouts holding 1, 4 twice, or four are errors naming the key; 2, just inside, is kept} -body {
    set out {}
    foreach fanouts {{4 1} {4 6 4} {4 four} {2}} {
        set ctx [::shoal::test::paths::madectx sg13g2_test_inv {Y A VDD VSS}]
        dict set ctx grid chain fanouts $fanouts
        lappend out [catch {::shoal::paths::fanouts $ctx} message] $message
    }
    set out
} -result {1 {specs/char.spec: key 'cells/sg13g2_test_inv/chain/fanouts' holds '1', not a whole number of at least 2} 1 {specs/char.spec: key 'cells/sg13g2_test_inv/chain/fanouts' holds 4 twice} 1 {specs/char.spec: key 'cells/sg13g2_test_inv/chain/fanouts' holds 'four', not a whole number of at least 2} 0 {1 2}}

test paths-fanout-spec-1 {specs/char.spec at fanout 4 and 6: the fanout_chains values and end loads of 8 and 12 fF} -body {
    list [::shoal::paths::fanout_spec 4] [dict get [::shoal::paths::fanout_spec 6] load_ff]
} -result {{stages 8 side_load_ff 2 wire_ff 0.5 settle_ps 2000 load_ff 8} 12}

test paths-fanout-spec-missing-1 {a fanout_chains without side_load_ff, and a spec without fanout_chains, are errors naming the key, from fanout_spec and chain} -body {
    set out {}
    foreach value {{fanout_chains {stages 8 wire_ff 0.5 settle_ps 2000}} {}} {
        ::shoal::test::paths::with_fanout_chains $value {
            lappend out [catch {::shoal::paths::fanout_spec 4} message] [string map [list $spec SPEC] $message] \
                [catch {::shoal::test::paths::fanout_chain 4} message] [string map [list $spec SPEC] $message]
        }
    }
    set out
} -result {1 {specs/char.spec: key 'fanout_chains/side_load_ff' is missing} 1 {specs/char.spec: key 'fanout_chains/side_load_ff' is missing} 1 {specs/char.spec: key 'fanout_chains' is missing} 1 {specs/char.spec: key 'fanout_chains' is missing}}

test paths-fanout-spec-value-1 {side_load_ff 0, settle_ps -1 and wire_ff -0.5 are errors naming the key; wire_ff 0, the limit, is accepted} -body {
    set out {}
    foreach value {
        {side_load_ff 0 wire_ff 0.5 settle_ps 2000}
        {side_load_ff 2 wire_ff 0.5 settle_ps -1}
        {side_load_ff 2 wire_ff -0.5 settle_ps 2000}
        {side_load_ff 2 wire_ff 0 settle_ps 2000}
    } {
        ::shoal::test::paths::with_fanout_chains "fanout_chains {stages 8 $value}" {
            lappend out [catch {dict get [::shoal::test::paths::fanout_chain 4] wire_ff} message] \
                [string map [list $spec SPEC] $message]
        }
    }
    set out
} -result {1 {specs/char.spec: key 'fanout_chains/side_load_ff' is '0', not a positive number} 1 {specs/char.spec: key 'fanout_chains/settle_ps' is '-1', not a positive number} 1 {specs/char.spec: key 'fanout_chains/wire_ff' is '-0.5', not 0 or more} 0 0}

test paths-fanout-spec-stages-1 {fanout_chains stages 5 and 7.5 are errors naming fanout_chains/stages; 6, the limit, is taken; Inf and 0x10 as side_load_ff are refused} -body {
    set out {}
    foreach value {
        {stages 5 side_load_ff 2 wire_ff 0.5 settle_ps 2000}
        {stages 7.5 side_load_ff 2 wire_ff 0.5 settle_ps 2000}
        {stages 6 side_load_ff 2 wire_ff 0.5 settle_ps 2000}
        {stages 8 side_load_ff Inf wire_ff 0.5 settle_ps 2000}
        {stages 8 side_load_ff 0x10 wire_ff 0.5 settle_ps 2000}
    } {
        ::shoal::test::paths::with_fanout_chains "fanout_chains {$value}" {
            lappend out [catch {dict get [::shoal::test::paths::fanout_chain 4] stages} message] $message
        }
    }
    set out
} -result {1 {specs/char.spec: key 'fanout_chains/stages' is '5', not a whole number of at least 6} 1 {specs/char.spec: key 'fanout_chains/stages' is '7.5', not a whole number of at least 6} 0 6 1 {specs/char.spec: key 'fanout_chains/side_load_ff' is 'Inf', not a positive number} 1 {specs/char.spec: key 'fanout_chains/side_load_ff' is '0x10', not a positive number}}

test paths-side-receivers-1 {a made-up chain of 4 stages at fanout 3: two receivers on each of n1 to n3, in order; at fanout 1 none} -body {
    list [::shoal::paths::side_receivers [::shoal::test::paths::made_chain 4 3]] \
        [::shoal::paths::side_receivers [::shoal::test::paths::made_chain 4 1]]
} -result {{{n1 s1_1 s1_1_out} {n1 s1_2 s1_2_out} {n2 s2_1 s2_1_out} {n2 s2_2 s2_2_out} {n3 s3_1 s3_1_out} {n3 s3_2 s3_2_out}} {}}

test paths-net-loads-1 {fanout 1 gives no load; fanout 3 gives each side output 2 fF and n1 to n3 0.5 fF; wire_ff 0 gives no wire rows} -body {
    list [::shoal::paths::net_loads [::shoal::test::paths::made_chain 4 1]] \
        [::shoal::paths::net_loads [::shoal::test::paths::made_chain 4 3 2 0.5]] \
        [::shoal::paths::net_loads [::shoal::test::paths::made_chain 4 3 2 0]]
} -result {{} {s1_1_out 2 s1_2_out 2 s2_1_out 2 s2_2_out 2 s3_1_out 2 s3_2_out 2 n1 0.5 n2 0.5 n3 0.5} {s1_1_out 2 s1_2_out 2 s2_1_out 2 s2_2_out 2 s3_1_out 2 s3_2_out 2}}

test paths-deck-fanout-one-1 {the inv_1 deck at typ, fanout 1, is byte for byte the deck of the code before fanout chains (paths_inv_1_deck_typ.sp)} -body {
    set text [::shoal::test::read $::shoal::test::paths::deck_fixture]
    set want [string range $text [string first \n $text]+1 end]
    set deck [::shoal::paths::deck [::shoal::test::paths::ctx] [::shoal::test::paths::fanout_chain 1]]
    expr {$deck eq $want ? 1 : "deck differs from the fixture:\n$deck"}
} -result 1

test paths-deck-fanout-1 {inv_1 deck at fanout 4: 8 chain instances, 21 side instances each with a 2 fF cap, 7 wire caps of 0.5 fF and 8 fF at out} -body {
    set deck [::shoal::paths::deck [::shoal::test::paths::ctx] [::shoal::test::paths::fanout_chain 4]]
    list [lindex [split $deck \n] 0] \
        [llength [::shoal::test::paths::matching $deck {^x[0-9]+ .* sg13g2_inv_1$}]] \
        [llength [::shoal::test::paths::matching $deck {^xs[1-7]_[1-3] s[1-7]_[1-3]_out n[1-7] vdd 0 sg13g2_inv_1$}]] \
        [llength [::shoal::test::paths::matching $deck {^cs[1-7]_[1-3] s[1-7]_[1-3]_out 0 2e-15$}]] \
        [::shoal::test::paths::matching $deck {^cwire}] [::shoal::test::paths::matching $deck {^x(8|s7_3) }] \
        [::shoal::test::paths::matching $deck {^cload }]
} -result {{* Chain of 8 sg13g2_inv_1 A to Y, 80 ps, 8 fF at its end} 8 21 21 {{cwire1 n1 0 5e-16} {cwire2 n2 0 5e-16} {cwire3 n3 0 5e-16} {cwire4 n4 0 5e-16} {cwire5 n5 0 5e-16} {cwire6 n6 0 5e-16} {cwire7 n7 0 5e-16}} {{x8 out n7 vdd 0 sg13g2_inv_1} {xs7_3 s7_3_out n7 vdd 0 sg13g2_inv_1}} {{cload out 0 8e-15}}}

test paths-deck-fanout-wire-1 {a fanout-4 chain with wire_ff 0 has the side caps but no wire cap} -body {
    set chain [::shoal::test::paths::fanout_chain 4]
    dict set chain wire_ff 0
    set deck [::shoal::paths::deck [::shoal::test::paths::ctx] $chain]
    list [llength [::shoal::test::paths::matching $deck {^cs}]] [llength [::shoal::test::paths::matching $deck {^cwire}]]
} -result {21 0}

test paths-deck-fanout-side-1 {nand2_2 A -> Y with B at 1, fanout 2: each of the 8 stages and 7 side receivers ties its B to its own 1.2 V source} -body {
    set ctx [::shoal::char::context typ_1p20V_25C sg13g2_nand2_2]
    set deck [::shoal::paths::deck $ctx [::shoal::paths::chain $ctx {A Y negative_unate {B 1}} 2]]
    list [llength [::shoal::test::paths::matching $deck {^vx[1-8]_side_B x[1-8]_side_B 0 1.2$}]] \
        [llength [::shoal::test::paths::matching $deck {^vs[1-7]_1_side_B s[1-7]_1_side_B 0 1.2$}]] \
        [::shoal::test::paths::matching $deck {^xs3_1 }]
} -result {8 7 {{xs3_1 s3_1_out n3 s3_1_side_B vdd 0 sg13g2_nand2_2}}}

test paths-netlist-fanout-1 {inv_1 netlist at fanout 4: 8 chain and 21 side instances, and wires n1 to n7, then s1_1_out to s7_3_out} -body {
    lassign [::shoal::paths::netlist [::shoal::test::paths::ctx] [::shoal::test::paths::fanout_chain 4]] verilog cases
    set wires {}
    foreach k {1 2 3 4 5 6 7} {
        lappend wires n$k
    }
    foreach k {1 2 3 4 5 6 7} {
        foreach j {1 2 3} {
            lappend wires s${k}_${j}_out
        }
    }
    list [lindex [split $verilog \n] 1] \
        [string equal [::shoal::test::paths::matching $verilog {^  wire }] [list "  wire [join $wires {, }];"]] \
        [llength [::shoal::test::paths::matching $verilog {^  sg13g2_inv_1 x[1-8] }]] \
        [llength [::shoal::test::paths::matching $verilog {^  sg13g2_inv_1 s[1-7]_[1-3] \(\.Y\(s[1-7]_[1-3]_out\), \.A\(n[1-7]\)\);$}]] \
        [::shoal::test::paths::matching $verilog {^  sg13g2_inv_1 s4_2 }] $cases
} -result {{module chain_sg13g2_inv_1_A_Y_fanout4 (in, out);} 1 8 21 {{  sg13g2_inv_1 s4_2 (.Y(s4_2_out), .A(n4));}} {}}

test paths-netlist-fanout-side-1 {made-up two-input cell at fanout 2, B at 1: the 7 side receivers tie B to side_B too, and the case stays one} -body {
    set ctx [::shoal::test::paths::madectx sg13g2_test_2 {Y A B VDD VSS}]
    lassign [::shoal::paths::netlist $ctx [::shoal::paths::chain $ctx {A Y negative_unate {B 1}} 2]] verilog cases
    list [llength [::shoal::test::paths::matching $verilog {\.B\(side_B\)\);$}]] \
        [::shoal::test::paths::matching $verilog {^  sg13g2_test_2 s[17]_1 }] $cases
} -result {15 {{  sg13g2_test_2 s1_1 (.Y(s1_1_out), .A(n1), .B(side_B));} {  sg13g2_test_2 s7_1 (.Y(s7_1_out), .A(n7), .B(side_B));}} {side_B 1}}

test paths-compare-fanout-1 {compare rows carry fanout 4 from a fanout chain, and 1 from a chain dict without the key} -body {
    set chain [dict merge $::shoal::test::paths::hand_chain {name chain_sg13g2_inv_1_A_Y_fanout4 fanout 4}]
    list [lmap row [::shoal::paths::compare $chain {rise 230 fall 170} {rise 200 fall 200}] {dict get $row fanout}] \
        [lmap row [::shoal::paths::compare $::shoal::test::paths::hand_chain {rise 230 fall 170} {rise 200 fall 200}] \
             {dict get $row fanout}]
} -result {{4 4} {1 1}}

test paths-cell-fanouts-1 {a21oi_1 with stand-ins for ngspice and OpenSTA: its first arc A1 at fanouts 1 and 4, A2 and B1 at 1 only, in order} -body {
    rename ::shoal::char::simulate ::shoal::test::paths::realsimulate
    rename ::shoal::paths::sta_delays ::shoal::test::paths::real_sta_delays
    proc ::shoal::char::simulate {jobs label} {
        set out [dict create]
        foreach name [dict keys $jobs] {
            dict set out $name {delay_rise 2e-10 settle_rise 1.2 delay_fall 2e-10 settle_fall 0.0}
        }
        return $out
    }
    proc ::shoal::paths::sta_delays {ctx chain liberty dir} {
        return {rise 200 fall 200}
    }
    try {
        set rows [::shoal::paths::cell typ_1p20V_25C sg13g2_a21oi_1 $::shoal::test::paths::liberty \
            [::shoal::test::scratch cell_fanouts]]
        lmap {rise fall} $rows {list [dict get $rise chain] [dict get $rise fanout] [dict get $fall fanout]}
    } finally {
        rename ::shoal::char::simulate {}
        rename ::shoal::test::paths::realsimulate ::shoal::char::simulate
        rename ::shoal::paths::sta_delays {}
        rename ::shoal::test::paths::real_sta_delays ::shoal::paths::sta_delays
    }
} -result {{chain_sg13g2_a21oi_1_A1_Y 1 1} {chain_sg13g2_a21oi_1_A1_Y_fanout4 4 4} {chain_sg13g2_a21oi_1_A2_Y 1 1} {chain_sg13g2_a21oi_1_B1_Y 1 1}}

test paths-cell-fanout-real-1 {inv_1 at typ_1p20V_25C against liberty/shoal_typ_1p20V_25C.lib: rise and fall rows at fanouts 1, 4 and 6, in order (errors printed, not judged)} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch pool_fanout] -workers 2]
} -body {
    set rows [::shoal::test::paths::real_rows]
    foreach row $rows {
        puts stdout [format "paths: fanout %d %s: error %+.2f%%" [dict get $row fanout] [dict get $row edge] \
            [dict get $row error_pct]]
    }
    list [llength $rows] [lmap row $rows {dict get $row fanout}] [lmap row $rows {dict get $row edge}] \
        [lsort -unique [lmap row $rows {dict get $row chain}]]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {6 {1 1 4 4 6 6} {rise fall rise fall rise fall} {chain_sg13g2_inv_1_A_Y chain_sg13g2_inv_1_A_Y_fanout4 chain_sg13g2_inv_1_A_Y_fanout6}}

cleanupTests
