# Flip-flop characteriser tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::shoal::pool::progress stdout
proc tcltest::cleanupTestsHook {} {
    set ::shoal::char::pool_opts {}
    ::shoal::test::cleanup
}

namespace eval ::shoal::test::seq {
    variable ctx [::shoal::seq::context typ_1p20V_25C sg13g2_dfrbp_1]
    variable vdd [dict get $ctx vdd]
}

# Measures of a probe: Q's levels, with the crossing only where given
proc ::shoal::test::seq::measures {args} {
    return [dict merge {q_end 1.2 q_max 1.2 q_min 0.0 q_at 0.0 qn_end 0.0} $args]
}

proc ::shoal::test::seq::verdict {kind dir m {reference {}}} {
    variable ctx
    return [lindex [::shoal::seq::verdict $ctx $kind $dir $m $reference] 0]
}

# Run a search on a hand function that passes at x >= boundary, and return {value probes steps floored}
proc ::shoal::test::seq::hunt {boundary args} {
    set defaults [dict create start 0.0 low -2000 high 2000 step 10 resolution 0.1 max_steps 24 floor 0]
    set o [dict merge $defaults $args]
    set s [::shoal::seq::search_start [dict get $o start] [dict get $o low] [dict get $o high] \
               [dict get $o step] [dict get $o resolution] [dict get $o max_steps] [dict get $o floor]]
    set n 0
    while {![dict get $s done]} {
        set x [dict get $s next]
        set s [::shoal::seq::search_step $s [expr {$x >= $boundary}] "sg13g2_dfrbp_1 setup rise_constraint at 40 ps, 40 ps"]
        incr n
    }
    return [list [dict get $s value] $n [dict get $s steps] [dict get $s floored] [dict get $s failing]]
}

puts "seq: the verdict of a probe"

test seq-verdict-1 {setup: Q never crosses its threshold (no q_delay) is a fail verdict, not an error} -body {
    ::shoal::test::seq::verdict setup rise [::shoal::test::seq::measures q_end 0.0 q_max 0.01] 200.0
} -result 0

test seq-verdict-2 {setup rise: CLK to Q 10.9% over a 200 ps reference (221.8 ps) fails, 9.9% (219.8 ps) passes} -body {
    list [::shoal::test::seq::verdict setup rise [::shoal::test::seq::measures q_delay 221.8e-12] 200.0] \
         [::shoal::test::seq::verdict setup rise [::shoal::test::seq::measures q_delay 219.8e-12] 200.0]
} -result {0 1}

test seq-verdict-3 {hold rise: Q starts high and must take D's old 0; ending 10.1% of VDD (0.1212 V) above 0 fails, 9.9% (0.1188 V) passes, with no push-out rule} -body {
    list [::shoal::test::seq::verdict hold rise [::shoal::test::seq::measures q_at 1.2 q_end 0.1212 q_delay 900e-12]] \
         [::shoal::test::seq::verdict hold rise [::shoal::test::seq::measures q_at 1.2 q_end 0.1188 q_delay 900e-12]]
} -result {0 1}

test seq-verdict-4 {hold fall: Q starts low and must take D's old 1.2 V; never crossing fails, ending 9.9% of VDD below it passes} -body {
    list [::shoal::test::seq::verdict hold fall [::shoal::test::seq::measures q_end 0.0 q_max 0.01]] \
         [::shoal::test::seq::verdict hold fall [::shoal::test::seq::measures q_end 1.0812 q_delay 200e-12]]
} -result {0 1}

test seq-verdict-10 {removal: Q 10.1% of VDD (0.1212 V) above its reset 0 fails, 9.9% (0.1188 V) passes} -body {
    list [::shoal::test::seq::verdict removal rise [::shoal::test::seq::measures q_end 0.0 q_max 0.1212]] \
         [::shoal::test::seq::verdict removal rise [::shoal::test::seq::measures q_end 0.0 q_max 0.1188]]
} -result {0 1}

test seq-verdict-5 {setup fall: Q crosses but ends at 0.2 V, more than 10% of VDD from 0 V, fails} -body {
    ::shoal::test::seq::verdict setup fall [::shoal::test::seq::measures q_at 1.2 q_end 0.2 q_delay 150e-12] 200.0
} -result 0

test seq-verdict-6 {reset pulse: Q at 0.13 V at the release fails though the capture is fast; 0.11 V passes} -body {
    list [::shoal::test::seq::verdict pulse rise [::shoal::test::seq::measures q_at 0.13 q_delay 150e-12] 200.0] \
         [::shoal::test::seq::verdict pulse rise [::shoal::test::seq::measures q_at 0.11 q_delay 150e-12] 200.0]
} -result {0 1}

test seq-verdict-7 {a probe that did not set its state (Q high before a setup rise) is an error} -body {
    ::shoal::test::seq::verdict setup rise [::shoal::test::seq::measures q_at 1.2 q_delay 150e-12] 200.0
} -returnCodes error -match glob -result {*the state was not set*}

test seq-verdict-8 {a missing level measure is an error, and a push-out probe without a reference too} -body {
    list [catch {::shoal::test::seq::verdict removal rise [dict remove [::shoal::test::seq::measures] q_max]} a] $a \
         [catch {::shoal::test::seq::verdict recovery rise [::shoal::test::seq::measures q_delay 1e-10]} b] $b
} -result {1 {probe removal rise: measure q_max is missing or not a number} 1 {probe recovery rise: no reference delay for the push-out rule}}

test seq-verdict-9 {a measure garbled to text is an error} -body {
    ::shoal::test::seq::verdict removal rise [::shoal::test::seq::measures q_max 0.1x]
} -returnCodes error -result {probe removal rise: measure q_max is missing or not a number}

puts "seq: a log with an ngspice error, and the optional crossings"

test seq-log-1 {a probe log with an ngspice error line is an error of the run, not a verdict} -body {
    set deck [::shoal::seq::deck $::shoal::test::seq::ctx {kind setup dir rise x 100 slew 40 clock_slew 40 load 1}]
    set log [::shoal::test::write [file join [::shoal::test::scratch log] a.log] \
        "q_end = 1.2\nq_max = 1.2\nq_min = 0\nq_at = 0\nqn_end = 0\nError: measure  q_delay  trig(TARG) : out of interval\n"]
    ::shoal::pool::parse $deck $log 0
} -returnCodes error -match glob -result {ngspice: Error: measure*}

test seq-log-2 {a log without the crossings gives the levels alone; with them, the crossings too} -body {
    set deck [::shoal::seq::deck $::shoal::test::seq::ctx {kind setup dir rise x 100 slew 40 clock_slew 40 load 1}]
    set dir [::shoal::test::scratch log]
    set a [::shoal::test::write $dir/a.log "q_end = 0\nq_max = 0.01\nq_min = 0\nq_at = 0\nqn_end = 1.2\n"]
    set b [::shoal::test::write $dir/b.log "q_end = 1.2\nq_max = 1.2\nq_min = 0\nq_at = 0\nqn_end = 0\nq_delay = 1.9e-10 targ= 1 trig= 1\nq_slew = 2e-11\nqn_delay = 1.7e-10\nqn_slew = 3e-11\n"]
    list [dict keys [::shoal::pool::parse $deck $a 0]] [dict get [::shoal::pool::parse $deck $b 0] q_delay]
} -result {{q_end q_max q_min q_at qn_end} 1.9e-10}

test seq-log-3 {an optional crossing garbled to text, or given twice, is an error} -body {
    set deck [::shoal::seq::deck $::shoal::test::seq::ctx {kind setup dir rise x 100 slew 40 clock_slew 40 load 1}]
    set dir [::shoal::test::scratch log]
    set base "q_end = 1.2\nq_max = 1.2\nq_min = 0\nq_at = 0\nqn_end = 0\n"
    set a [::shoal::test::write $dir/a.log "${base}q_delay = 1.9e-1x\n"]
    set b [::shoal::test::write $dir/b.log "${base}q_delay = 1.9e-10\nq_delay = 2e-10\n"]
    list [catch {::shoal::pool::parse $deck $a 0} x] $x [catch {::shoal::pool::parse $deck $b 0} y] $y
} -result {1 {optional measure q_delay is '1.9e-1x' in the log, not a number} 1 {optional measure q_delay has 2 values in the log}}

test seq-log-4 {the deck names its optional crossings and reads each only where Q lies on both sides of the level} -body {
    set deck [::shoal::seq::deck $::shoal::test::seq::ctx {kind setup dir rise x 100 slew 40 clock_slew 40 load 1}]
    list [::shoal::pool::optional $deck] [::shoal::pool::measures $deck] \
        [regexp {if \(q_top > 0.6\) & \(q_bottom < 0.6\)} $deck] [regexp {if \(q_top > 0.96\) & \(q_bottom < 0.24\)} $deck]
} -result {{q_delay q_slew qn_delay qn_slew} {q_end q_max q_min q_at qn_end} 1 1}

puts "seq: the bisection"

test seq-search-1 {a boundary at 73.37 ps: found from below within 0.1 ps, on the passing side} -body {
    lassign [::shoal::test::seq::hunt 73.37] value probes steps floored failing
    list [expr {$value >= 73.37 && $value - 73.37 <= 0.1}] [expr {abs($value - $failing) <= 0.1}] $floored
} -result {1 1 0}

test seq-search-2 {a negative boundary (hold) at -98.3 ps is found, bracketed from 0 down by 10, 20, 40, 80, 160 ps} -body {
    lassign [::shoal::test::seq::hunt -98.3] value probes steps
    list [expr {$value >= -98.3 && $value + 98.3 <= 0.1}] [expr {$probes - $steps}]
} -result {1 6}

test seq-search-3 {resolution 1e-9 ps: the bisection stops at 24 steps; resolution 0.1 stops first, at 9 (a 40 ps bracket halved 9 times)} -body {
    list [lindex [::shoal::test::seq::hunt 73.37 resolution 1e-9] 2] [lindex [::shoal::test::seq::hunt 73.37] 2]
} -result {24 9}

test seq-search-4 {a boundary beyond the reach (2100 ps) is an error naming cell, arc and point} -body {
    ::shoal::test::seq::hunt 2100
} -returnCodes error -result {sg13g2_dfrbp_1 setup rise_constraint at 40 ps, 40 ps: fails at 2000 ps, the end of the reach, so no bracket is found}

test seq-search-5 {a boundary below the reach (-2100 ps) is an error too} -body {
    ::shoal::test::seq::hunt -2100
} -returnCodes error -match glob -result {*passes at -2000 ps, the end of the reach*}

test seq-search-6 {pulse at a 2510 ps transition: the search starts at the floor 2510/0.6 = 4183.33 ps and, passing there, marks it} -body {
    set floor [::shoal::seq::floor $::shoal::test::seq::ctx 2510]
    lassign [::shoal::test::seq::hunt 100 start $floor low $floor high [expr {$floor + 2000}] floor 1] value probes steps floored
    list [format %.2f $floor] [format %.2f $value] $probes $floored
} -result {4183.33 4183.33 1 1}

test seq-search-7 {pulse whose boundary lies 55 ps above the floor: found, not marked} -body {
    set floor [::shoal::seq::floor $::shoal::test::seq::ctx 40]
    lassign [::shoal::test::seq::hunt [expr {$floor + 55}] start $floor low $floor high [expr {$floor + 2000}] floor 1] value probes steps floored
    list [expr {abs($value - $floor - 55) <= 0.1}] $floored
} -result {1 0}

test seq-search-8 {a start from a guess at 70 ps brackets in one step of 10 ps, at 70 and 80 ps} -body {
    lassign [::shoal::test::seq::hunt 73.37 start 70.0] value probes steps
    list [expr {abs($value - 73.37) <= 0.1}] [expr {$probes - $steps}]
} -result {1 2}

puts "seq: input edges"

test seq-pwl-1 {a 40 ps edge placed with its 50% point at 500 ps crosses 0.6 V there} -body {
    lassign [::shoal::seq::pwl $::shoal::test::seq::ctx CLK 0 {{500 rise 40 wave}}] text last
    set pts {}
    foreach {t v} [lrange $text 2 end] { lappend pts [list [expr {$t * 1e12}] [expr {$v / 1.2}]] }
    format %.6f [::shoal::char::crossing $pts 0.5]
} -result 500.000000

test seq-pwl-2 {a straight ramp at 100 ps slew spans 100/0.6 = 166.67 ps, centred on its 50% time} -body {
    lassign [::shoal::seq::pwl $::shoal::test::seq::ctx CLK 0 {{500 rise 100 ramp}}] text last
    list [format %.2f [expr {[lindex $text 2] * 1e12}]] [format %.2f [expr {[lindex $text 4] * 1e12}]] [format %.2f $last]
} -result {416.67 583.33 583.33}

test seq-pwl-3 {an edge that starts before the last ends is an error; a second edge at the same level too} -body {
    list [catch {::shoal::seq::pwl $::shoal::test::seq::ctx CLK 0 {{500 rise 100 ramp} {550 fall 100 ramp}}} a] \
         [catch {::shoal::seq::pwl $::shoal::test::seq::ctx CLK 0 {{500 rise 40 wave} {900 rise 40 wave}}} b] $b
} -result {1 1 {shoal::seq::pwl: CLK edge rise at 900 ps from level 1}}

test seq-pwl-4 {a pulse at its floor joins its two ramps at the top: times rise strictly} -body {
    set floor [::shoal::seq::floor $::shoal::test::seq::ctx 100]
    lassign [::shoal::seq::pwl $::shoal::test::seq::ctx CLK 0 [list {500 rise 100 ramp} [list [expr {500 + $floor}] fall 100 ramp]]] text
    set times [lmap {t v} $text {set t}]
    list [llength $times] [expr {[lsort -real -unique $times] eq $times}]
} -result {4 1}

test seq-pwl-5 {with a 0.8 ps step, a quiet gap of 1126.67 ps before an edge holds its level again 0.296 ps before the edge starts, and 416.67 ps of quiet from 0 the same} -body {
    lassign [::shoal::seq::pwl $::shoal::test::seq::ctx CLK 0 {{500 rise 100 ramp} {1793.3333333333333 fall 100 ramp}} 0.8] text
    list [lrange $text 0 1] [format %.4f [expr {[lindex $text 2] * 1e12}]] [lindex $text 3] \
        [format %.4f [expr {([lindex $text 8] - [lindex $text 6]) * 1e12}]] [lindex $text 7]
} -result {{0 0.0} 416.3707 0 1126.3707 1.2}

puts "seq: tables and their refinement"

test seq-interpolate-1 {linear on a 1-D table, off the grid and in the last interval: 10, 40, 160 ps of 100, 130, 70} -body {
    list [::shoal::seq::linear {10 40 160} {100 130 70} 25] [::shoal::seq::linear {10 40 160} {100 130 70} 130]
} -result {115.0 85.0}

test seq-interpolate-2 {bilinear on a 2-D table whose corners all differ, off the grid in both axes and in the last interval} -body {
    set s {10 40 160}
    set l {10 40 160}
    set rows {{1 2 4} {8 16 32} {64 128 256}}
    list [::shoal::seq::interpolate $s $l $rows 25 25] [::shoal::seq::interpolate $s $l $rows 100 100]
} -result {6.75 108.0}

test seq-misses-1 {2.6% and 1.1 ps misses; 2.6% and 0.9 ps passes; 2.4% and 3 ps passes; 2.1% misses with no ps floor} -body {
    list [::shoal::seq::misses {error_pct 2.6 error_ps 1.1} 2.5 1] [::shoal::seq::misses {error_pct 2.6 error_ps -0.9} 2.5 1] \
         [::shoal::seq::misses {error_pct 2.4 error_ps 3} 2.5 1] [::shoal::seq::misses {error_pct 2.1 error_ps 0.1} 2 {}]
} -result {1 0 0 1}

test seq-refine-1 {a table curved in index_1 only gains index_1 points, not index_2 ones; every check then passes} -body {
    proc ::shoal::test::seq::curved {points guesses} {
        set out [dict create]
        foreach p $points {
            lassign $p x y
            dict set out [::shoal::seq::key $x $y] rise_constraint [expr {100.0 + 0.002 * $x * $x + 0.01 * $y}]
        }
        return $out
    }
    set r [::shoal::seq::refine {10 40 160 640 2510} {10 40 160 640 2510} rise_constraint \
               ::shoal::test::seq::curved 2.5 1 16 1]
    list [expr {[llength [dict get $r index_1]] > 5}] [llength [dict get $r index_2]] [llength [dict get $r missed]]
} -result {1 5 0}

test seq-refine-2 {the check points get the grid's bilinear values as guesses} -body {
    set ::shoal::test::seq::seen {}
    proc ::shoal::test::seq::flat {points guesses} {
        lappend ::shoal::test::seq::seen $guesses
        set out [dict create]
        foreach p $points {
            lassign $p x y
            dict set out [::shoal::seq::key $x $y] fall_constraint [expr {$x + $y}]
        }
        return $out
    }
    ::shoal::seq::refine {10 30} {100 300} fall_constraint ::shoal::test::seq::flat 2.5 1 16 1
    list [lindex $::shoal::test::seq::seen 0] [dict get [lindex $::shoal::test::seq::seen 1] 20,200 fall_constraint]
} -result {{} 220.0}

test seq-refine-3 {a 1-D table with a kink misses at max points and keeps its miss} -body {
    proc ::shoal::test::seq::kink {points guesses} {
        set out [dict create]
        foreach p $points {
            lassign $p x
            dict set out [::shoal::seq::key $x {}] rise_constraint [expr {$x < 333 ? 100.0 : 100.0 + 5.0 * ($x - 333)}]
        }
        return $out
    }
    set r [::shoal::seq::refine {10 40 160 640 2510} {} rise_constraint ::shoal::test::seq::kink 2.5 1 6 0]
    list [llength [dict get $r index_1]] [expr {[llength [dict get $r missed]] > 0}] [lindex [::shoal::seq::miss_rows $r] 0 0]
} -result {6 1 rise_constraint}

test seq-split-1 {split_axis picks the worse interval first with unequal errors in both orders} -body {
    set a {kind s i 0 j 0 error_pct 5.0}
    set b {kind s i 2 j 0 error_pct 9.0}
    list [::shoal::seq::split_axis [list $a $b] s {1 2 3 4} 5] [::shoal::seq::split_axis [list $b $a] s {1 2 3 4} 5]
} -result {2 2}

test seq-split-2 {a centre miss blames both axes; a midpoint of kind l only index_2} -body {
    set c {kind c i 1 j 2 error_pct 3.0}
    set l {kind l i 0 j 0 error_pct 4.0}
    list [::shoal::seq::split_axis [list $c $l] s {1 2 3 4} 16] [::shoal::seq::split_axis [list $c $l] l {1 2 3 4} 16]
} -result {1 {0 2}}

puts "seq: decks"

test seq-deck-1 {a setup probe at 100 ps: D's 50% point lies 100 ps before CLK's, both after the reset release} -body {
    set deck [::shoal::seq::deck $::shoal::test::seq::ctx {kind setup dir rise x 100 slew 40 clock_slew 40 load 1}]
    regexp -line {^vclk clk 0 pwl\((.*)\)$} $deck - clk
    regexp -line {^vd d 0 pwl\((.*)\)$} $deck - d
    set c {}; foreach {t v} $clk { lappend c [list [expr {$t * 1e12}] [expr {$v / 1.2}]] }
    set x {}; foreach {t v} $d { lappend x [list [expr {$t * 1e12}] [expr {$v / 1.2}]] }
    format %.3f [expr {[::shoal::char::crossing $c 0.5] - [::shoal::char::crossing $x 0.5]}]
} -result 100.000

test seq-deck-2 {a hold probe of D rising starts D high, sets Q high with a clock pulse, lowers D and clocks it in: two CLK rises, Q falling} -body {
    set deck [::shoal::seq::deck $::shoal::test::seq::ctx {kind hold dir rise x -50 slew 40 clock_slew 40 load 1}]
    regexp -line {^vd d 0 pwl\((.*)\)$} $deck - d
    set rises 0
    set last 0.0
    foreach {t v} [lindex [regexp -inline -line {^vclk clk 0 pwl\((.*)\)$} $deck] 1] {
        if {$last < 0.6 && $v >= 0.6} { incr rises }
        set last $v
    }
    list [lindex $d 1] $rises \
        [regexp {targ v\(q\) val=0.6 fall=1} $deck]
} -result {1.2 2 1}

test seq-deck-3 {an unknown probe kind is an error naming it} -body {
    ::shoal::seq::deck $::shoal::test::seq::ctx {kind preset dir rise x 0 slew 40 clock_slew 40 load 1}
} -returnCodes error -match glob -result {*probe kind 'preset' is not clock, reset*}

test seq-deck-4 {every constraint probe and its push-out reference run at the smallest load of the delay index, 1 fF} -body {
    set ::shoal::test::seq::decks {}
    rename ::shoal::seq::simulate ::shoal::seq::simulate_kept
    proc ::shoal::seq::simulate {jobs label} {
        set out [dict create]
        dict for {name deck} $jobs {
            lappend ::shoal::test::seq::decks $deck
            regexp {x (-?[0-9.e+-]+)ps} [lindex [split $deck \n] 0] - x
            if {$x >= 50} {
                dict set out $name {q_end 1.2 q_max 1.2 q_min 0 q_at 0 qn_end 0 q_delay 1e-10}
            } else {
                dict set out $name {q_end 0 q_max 0.01 q_min 0 q_at 0 qn_end 1.2}
            }
        }
        return $out
    }
    try {
        ::shoal::seq::constraint_points $::shoal::test::seq::ctx recovery {{40 40}}
    } finally {
        rename ::shoal::seq::simulate {}
        rename ::shoal::seq::simulate_kept ::shoal::seq::simulate
    }
    list [lindex [dict get $::shoal::test::seq::ctx grid loads_ff] 0] [llength $::shoal::test::seq::decks] \
        [lsort -unique [lmap d $::shoal::test::seq::decks {lindex [regexp -inline -line {^cq q 0 .*$} $d] 0}]]
} -result {1 15 {{cq q 0 1e-15}}}

puts "seq: the spec"

test seq-context-1 {the roles come from the ff group and the outputs' functions} -body {
    dict get $::shoal::test::seq::ctx roles
} -result {clock CLK data D reset RESET_B q Q qn Q_N}

test seq-context-2 {the floor of a 40 ps full-swing trapezoid at 20/80 thresholds is 66.67 ps} -body {
    format %.2f [::shoal::seq::floor $::shoal::test::seq::ctx 40]
} -result 66.67

puts "seq: a second simulation"

test seq-finer-1 {setup of D rise at typ_1p20V_25C, mid-grid (160 ps, 160 ps), bisected again at a 4x finer step: within 1 ps} -body {
    set ::shoal::char::pool_opts [list -workers 2 -dir [::shoal::test::scratch finer]]
    set ctx $::shoal::test::seq::ctx
    set one [dict get [::shoal::seq::constraint_points $ctx setup {{160 160}}] 160,160 rise_constraint]
    set four [dict get [::shoal::seq::constraint_points $ctx setup {{160 160}} {} 4] 160,160 rise_constraint]
    puts "seq: setup rise at 160 ps, 160 ps: [format %.2f $one] ps, at a 4x finer step [format %.2f $four] ps"
    expr {abs($one - $four) <= 1.0}
} -result 1

puts "seq: the outputs' max_fanout"

# Characterise the flop with its simulations stood in: delays and checks linear in both
# slews and the load, so that no table gains a point, and a fixed charge and pin fit. The
# max_fanout of char.spec is set to the value given, or kept where it is {}.
proc ::shoal::test::seq::stood_in {max_fanout} {
    set stand_ins {::shoal::seq::delay_points ::shoal::seq::constraint_points ::shoal::char::pincap
                   ::shoal::pinload::fit ::shoal::char::specs}
    try {
        foreach name $stand_ins {
            rename $name ${name}_kept
        }
        proc ::shoal::seq::delay_points {ctx group points} {
            set out [dict create]
            foreach p $points {
                lassign $p slew load
                foreach table {q_cell_rise q_rise_transition q_cell_fall q_fall_transition
                               qn_cell_rise qn_rise_transition qn_cell_fall qn_fall_transition} {
                    dict set out [::shoal::char::pt $slew $load] $table [expr {100.0 + $slew + 2.0 * $load}]
                }
            }
            return $out
        }
        proc ::shoal::seq::constraint_points {ctx kind points {starts {}} {divide 1} {only {}}} {
            set out [dict create]
            foreach p $points {
                lassign $p slew clock_slew
                set k [::shoal::char::pt $slew $clock_slew]
                foreach table {rise_constraint fall_constraint} {
                    dict set out $k $table [expr {20.0 + $slew / 2.0 + $clock_slew / 4.0}]
                    dict set out $k floored_$table 0
                    dict set out $k reference_$table 150.0
                    dict set out $k steps_$table 5
                }
            }
            return $out
        }
        proc ::shoal::char::pincap {ctx arc} {
            return {rise 2.0 fall 2.1}
        }
        proc ::shoal::pinload::fit {rctx pin} {
            return {rise 2.2 fall 2.3}
        }
        proc ::shoal::char::specs {} [list apply {{max_fanout} {
            set specs [::shoal::char::specs_kept]
            if {$max_fanout ne {}} {
                dict set specs char cells sg13g2_dfrbp_1 max_fanout $max_fanout
            }
            return $specs
        }} $max_fanout]
        return [::shoal::seq::cell typ_1p20V_25C sg13g2_dfrbp_1]
    } finally {
        foreach name $stand_ins {
            if {[llength [info commands ${name}_kept]]} {
                catch {rename $name {}}
                rename ${name}_kept $name
            }
        }
    }
}

test seq-cell-fanout-1 {the flop's result gives Q and Q_N the max_fanout of char.spec, and 3 where the spec is set to 3, beside function and max_capacitance} -body {
    set spec [dict get $::shoal::test::seq::ctx grid max_fanout]
    set out {}
    foreach max_fanout {{} 3} {
        puts "seq-cell-fanout-1: sg13g2_dfrbp_1 with its simulations stood in, max_fanout [expr {$max_fanout eq {} ? "of char.spec, $spec" : $max_fanout}]"
        set c [::shoal::test::seq::stood_in $max_fanout]
        dict for {pin p} [dict get $c outputs] {
            lappend out $pin [lsort [dict keys $p]] [expr {$max_fanout eq {} ? [dict get $p max_fanout] == $spec : [dict get $p max_fanout]}]
        }
    }
    set out
} -result {Q {function max_capacitance max_fanout} 1 Q_N {function max_capacitance max_fanout} 1 Q {function max_capacitance max_fanout} 3 Q_N {function max_capacitance max_fanout} 3}

test seq-cell-pins-1 {the flop's inputs take the stand-in fit, 2.2 and 2.3 fF, as rise and fall, and keep the stand-in charge over swing, 2.0 and 2.1 fF, beside it} -body {
    set c [::shoal::test::seq::stood_in {}]
    set out {}
    dict for {pin p} [dict get $c inputs] {
        lappend out $pin [dict get $p rise] [dict get $p fall] [dict get $p charge rise] [dict get $p charge fall]
    }
    puts "seq-cell-pins-1: $out"
    set out
} -result {CLK 2.2 2.3 2.0 2.1 D 2.2 2.3 2.0 2.1 RESET_B 2.2 2.3 2.0 2.1}

test seq-cell-fanout-2 {the flop's result with max_fanout 3, read by the Liberty writer, gives Q and Q_N max_fanout : 3; and pincaps reads 3 back on each output} -body {
    set c [::shoal::test::seq::stood_in 3]
    set text [::shoal::liberty::text shoal_test [dict get $c ctx] [list $c] {{made by tests/seq.test}}]
    set outputs [::shoal::liberty::pincaps $text seq-cell-fanout-2 output]
    set out {}
    foreach pin {Q Q_N} {
        set start [string first "    pin ($pin) \{" $text]
        set head [string range $text $start [string first "      timing () \{" $text $start]]
        lappend out $pin [llength [regexp -all -inline {max_fanout : 3;} $head]] \
            [format %.6g [dict get $outputs sg13g2_dfrbp_1/$pin max_fanout]]
    }
    set out
} -result {Q 1 3 Q_N 1 3}

cleanupTests
