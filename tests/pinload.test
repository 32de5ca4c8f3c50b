# Pin load fit tests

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

namespace eval ::shoal::test::pinload {
    variable ctx {}
    # A delay line d = 10 + 5 C ps over loads 1 to 4 fF
    variable loads {1 2 3 4}
    variable delays {15 20 25 30}
}

proc ::shoal::test::pinload::ctx {} {
    variable ctx
    if {$ctx eq {}} {
        set ctx [::shoal::char::context typ_1p20V_25C sg13g2_inv_1]
    }
    return $ctx
}

# The run folder of the tests that call ngspice, shared so that a deck run once is read
# from the cache after
proc ::shoal::test::pinload::rundir {} {
    variable rundir
    if {![info exists rundir] || ![file isdirectory $rundir]} {
        set rundir [::shoal::test::scratch ngspice]
    }
    return $rundir
}

# inv_1/A's fit at typ with ngspice, made once
proc ::shoal::test::pinload::fitted {} {
    variable fitted
    if {![info exists fitted]} {
        puts "pinload: fitting sg13g2_inv_1/A at typ_1p20V_25C"
        set fitted [::shoal::pinload::fit [ctx] A]
    }
    return $fitted
}

# Replace a proc for the length of a script
proc ::shoal::test::pinload::with {name arguments body script} {
    rename $name ${name}_saved
    proc $name $arguments $body
    try {
        uplevel 1 $script
    } finally {
        rename $name {}
        rename ${name}_saved $name
    }
}

# Invert a delay line

test pinload-invert-hand-1 {on d = 10 + 5 C, a target of 22.5 ps is 2.5 fF and 29 ps, in the last interval, 3.8 fF (hand)} -body {
    list [::shoal::test::near [::shoal::pinload::invert $::shoal::test::pinload::loads \
                                   $::shoal::test::pinload::delays 22.5 x] 2.5 1e-12] \
        [::shoal::test::near [::shoal::pinload::invert $::shoal::test::pinload::loads \
                                  $::shoal::test::pinload::delays 29 x] 3.8 1e-12]
} -result {1 1}

test pinload-invert-ends-1 {targets at the ends of the line give the ends of the load index} -body {
    list [::shoal::pinload::invert {1 2 3 4} {15 20 25 30} 15 x] [::shoal::pinload::invert {1 2 3 4} {15 20 25 30} 30 x]
} -result {1.0 4.0}

test pinload-invert-integers-1 {whole-number loads and delays give 3.8 fF at 29 ps, not a whole-number quotient} -body {
    ::shoal::pinload::invert {1 2 3 4} {15 20 25 30} 29 x
} -result 3.8

test pinload-invert-outside-1 {a target 0.001 ps below the first delay is a fit outside the load index, an error naming cell, pin and edge} -body {
    ::shoal::pinload::invert {1 2 3 4} {15 20 25 30} 14.999 "sg13g2_inv_1/A rise"
} -returnCodes error -match glob -result {sg13g2_inv_1/A rise: delay 14.9990 ps into the receiver lies outside 15.0000 to 30.0000 ps*1 to 4 fF}

test pinload-invert-outside-2 {a target 0.001 ps above the last delay is an error naming cell, pin and edge} -body {
    ::shoal::pinload::invert {1 2 3 4} {15 20 25 30} 30.001 "sg13g2_inv_1/A fall"
} -returnCodes error -match glob -result {sg13g2_inv_1/A fall: delay 30.0010 ps*outside*}

test pinload-invert-garbled-1 {delays that fall with load, a load index not rising, a word and unequal lengths are errors} -body {
    set out {}
    foreach case {
        {{1 2 3} {15 20 19} 16}
        {{1 3 2} {15 20 25} 16}
        {{1 2 3} {15 x 25} 16}
        {{1 2 3} {15 20} 16}
        {{1 2 3} {15 20 25} NaN}
    } {
        lassign $case l d t
        lappend out [catch {::shoal::pinload::invert $l $d $t "cell/pin rise"}]
    }
    set out
} -result {1 1 1 1 1}

# Fit on straight lines

# run is replaced by one that reads each stage's load from its deck and gives straight lines
# against it, on rise d = 10 + 5 C and t = 20 + 8 C, on fall d = 8 + 4 C and t = 15 + 6 C.
# The receiver's figures put the rise fit at 2.8 fF by delay and 3.4 fF by transition, the
# fall fit at 2.65 and 5.5 fF, the last in the last interval of inv_1's index, 5 to 6 fF.
namespace eval ::shoal::test::pinload {
    variable lines {rise {10 5} rise_transition {20 8} fall {8 4} fall_transition {15 6}}
    variable receiver {rise 24 rise_transition 47.2 fall 18.6 fall_transition 48}
}

proc ::shoal::test::pinload::line_run {dctx stages label} {
    variable lines
    variable receiver
    set out [dict create]
    dict for {name deck} $stages {
        if {[regexp -line {^cload out 0 (\S+)$} $deck - farads]} {
            set c [expr {$farads * 1e15}]
            dict for {measure line} $lines {
                dict set out $name $measure [expr {[lindex $line 0] + [lindex $line 1] * $c}]
            }
        } else {
            dict set out $name $receiver
        }
    }
    return $out
}

proc ::shoal::test::pinload::stub_run {} {
    rename ::shoal::pinload::run ::shoal::pinload::run_saved
    proc ::shoal::pinload::run {dctx stages label} {
        ::shoal::test::pinload::line_run $dctx $stages $label
    }
}

proc ::shoal::test::pinload::restore_run {} {
    variable receiver
    rename ::shoal::pinload::run {}
    rename ::shoal::pinload::run_saved ::shoal::pinload::run
    set receiver {rise 24 rise_transition 47.2 fall 18.6 fall_transition 48}
}

test pinload-mean-1 {the written load is the mean of the two: 2 and 3 fF give 2.5 fF, and in the other order too} -body {
    list [::shoal::pinload::mean 2 3] [::shoal::pinload::mean 3 2]
} -result {2.5 2.5}

test pinload-fit-lines-1 {on straight lines, rise fits 2.8 fF by delay, 3.4 by transition and 3.1 written; fall 2.65, 5.5 in the last interval and 4.075 (hand)} -setup {
    ::shoal::test::pinload::stub_run
} -body {
    set f [::shoal::pinload::fit [::shoal::test::pinload::ctx] A]
    set out {}
    foreach {key value} {rise_delay_ff 2.8 rise_transition_ff 3.4 rise 3.1
                         fall_delay_ff 2.65 fall_transition_ff 5.5 fall 4.075
                         rise_delay_ps 24 rise_transition_ps 47.2 fall_delay_ps 18.6 fall_transition_ps 48} {
        lappend out $key [::shoal::test::near [dict get $f $key] $value 1e-9]
    }
    set out
} -cleanup {
    ::shoal::test::pinload::restore_run
} -result {rise_delay_ff 1 rise_transition_ff 1 rise 1 fall_delay_ff 1 fall_transition_ff 1 fall 1 rise_delay_ps 1 rise_transition_ps 1 fall_delay_ps 1 fall_transition_ps 1}

test pinload-fit-lines-2 {on straight lines, a receiver rise transition of 100 ps, above the 68 ps at 6 fF, is an error naming the rise transition, never a value} -setup {
    ::shoal::test::pinload::stub_run
    dict set ::shoal::test::pinload::receiver rise_transition 100
} -body {
    ::shoal::pinload::fit [::shoal::test::pinload::ctx] A
} -cleanup {
    ::shoal::test::pinload::restore_run
} -returnCodes error -match glob -result {sg13g2_inv_1/A rise transition: * 100.0000 ps into the receiver lies outside 28.0000 to 68.0000 ps*}

test pinload-secant-kind-1 {a secant of a kind other than delay or transition is an error, before any run} -setup {
    ::shoal::test::pinload::stub_run
} -body {
    ::shoal::pinload::secant [::shoal::test::pinload::ctx] A rise slew
} -cleanup {
    ::shoal::test::pinload::restore_run
} -returnCodes error -result {secant: 'slew' is not delay or transition}

test pinload-secant-outside-1 {a receiver's rise transition of 100 ps, above the 68 ps at 6 fF, and of 20 ps, below the 28 ps at 1 fF, are errors naming the transition} -setup {
    ::shoal::test::pinload::stub_run
} -body {
    set out {}
    foreach target {100 20} {
        dict set ::shoal::test::pinload::receiver rise_transition $target
        lappend out [catch {::shoal::pinload::secant [::shoal::test::pinload::ctx] A rise transition} message] $message
    }
    join $out \n
} -cleanup {
    ::shoal::test::pinload::restore_run
} -match glob -result "1
sg13g2_inv_1/A rise fresh transition fit: transition 100.0000 ps into the receiver lies outside the transitions at 1 and 6 fF*
1
sg13g2_inv_1/A rise fresh transition fit: transition 20.0000 ps *outside the transitions at 1 and 6 fF*"

test pinload-secant-lines-1 {on straight lines the rise transition secant reaches 3.4 fF in one step, and refit gives 2.8 by delay, 3.4 by transition and their mean 3.1 (hand)} -setup {
    ::shoal::test::pinload::stub_run
} -body {
    set s [::shoal::pinload::secant [::shoal::test::pinload::ctx] A rise transition]
    set r [::shoal::pinload::refit [::shoal::test::pinload::ctx] A rise]
    list [::shoal::test::near [dict get $s value] 3.4 1e-9] [dict get $s steps] [dict get $s transition_ps] \
        [lsort [dict keys $r]] [::shoal::test::near [dict get $r value] 3.1 1e-9] \
        [::shoal::test::near [dict get $r delay value] 2.8 1e-9] [dict get $r delay delay_ps] \
        [::shoal::test::near [dict get $r transition value] 3.4 1e-9] [dict get $r transition transition_ps]
} -cleanup {
    ::shoal::test::pinload::restore_run
} -result {1 1 47.2 {delay transition value} 1 1 24 1 47.2}

# Judge a fresh fit

test pinload-refit-judge-1 {written 1.0099 against a fresh 1 fF passes the 1% check and 1.0101, just past, fails; rise and fall in both orders} -body {
    set a [::shoal::pinload::judge_refit c/A {rise 1.0099 fall 1.0101} {rise 1 fall 1} 1]
    set b [::shoal::pinload::judge_refit c/A {rise 1.0101 fall 1.0099} {rise 1 fall 1} 1]
    list [lmap r $a {dict get $r pass}] [lmap r $b {dict get $r pass}]
} -result {{1 0} {0 1}}

test pinload-refit-judge-2 {a written value 1.0101 below the fresh one (0.98990) fails by its size} -body {
    set r [::shoal::pinload::judge_refit c/A {rise 0.9899 fall 1} {rise 1 fall 1} 1]
    list [dict get [lindex $r 0] pass] [format %.2f [dict get [lindex $r 0] error_pct]]
} -result {0 -1.01}

test pinload-refit-judge-3 {a missing edge, a word and a value of 0 are errors, never a pass} -body {
    list [catch {::shoal::pinload::judge_refit c/A {rise 1} {rise 1 fall 1} 1}] \
        [catch {::shoal::pinload::judge_refit c/A {rise 1 fall x} {rise 1 fall 1} 1}] \
        [catch {::shoal::pinload::judge_refit c/A {rise 1 fall 1} {rise 0 fall 1} 1}]
} -result {1 1 1}

test pinload-stage-judge-1 {3% stage check on the delay: -2.99% and +20% pass, -3.01% fails, with the transition on the receiver's} -body {
    set rows {}
    foreach error {-2.99 20 -3.01} {
        lappend rows [dict create pin c/A edge rise error_pct $error transition_error_pct 0.0]
    }
    lmap r [::shoal::pinload::judge_stages $rows 3] {dict get $r pass}
} -result {1 1 0}

test pinload-stage-judge-2 {3% stage check on the transition: +2.99% and -20% pass, +3.01% fails, with the delay on the receiver's} -body {
    set rows {}
    foreach error {2.99 -20 3.01} {
        lappend rows [dict create pin c/A edge fall error_pct 0.0 transition_error_pct $error]
    }
    lmap r [::shoal::pinload::judge_stages $rows 3] {dict get $r pass}
} -result {1 1 0}

test pinload-stage-judge-3 {one measure just past the limit fails the row whichever of the two it is, and both just inside pass} -body {
    set rows [list {pin c/A edge rise error_pct -3.01 transition_error_pct 2.99} \
                  {pin c/A edge rise error_pct -2.99 transition_error_pct 3.01} \
                  {pin c/A edge rise error_pct -2.99 transition_error_pct 2.99}]
    list [lmap r [::shoal::pinload::judge_stages $rows 3] {dict get $r pass}] \
        [lmap r [::shoal::pinload::judge_stages [lreverse $rows] 3] {dict get $r pass}]
} -result {{0 0 1} {1 0 0}}

test pinload-stage-judge-4 {a transition error of NaN or a word, a delay error of NaN, and a row with no transition error are errors, never a pass} -body {
    set out {}
    foreach row {
        {pin c/A edge rise error_pct 0.5 transition_error_pct NaN}
        {pin c/A edge fall error_pct 0.5 transition_error_pct x}
        {pin c/A edge rise error_pct NaN transition_error_pct 0.5}
        {pin c/A edge rise error_pct 0.5}
    } {
        lappend out [catch {::shoal::pinload::judge_stages [list $row] 3} message] $message
    }
    join $out \n
} -match glob -result "1
c/A rise: transition_error_pct 'NaN' is not a number
1
c/A fall: transition_error_pct 'x' is not a number
1
c/A rise: error_pct 'NaN' is not a number
1
*transition_error_pct*"

test pinload-largest-1 {the largest error in size is picked with unequal errors in both orders, a negative one by its size} -body {
    set rows [list {name a error_pct 1.5} {name b error_pct -2.5} {name c error_pct 2.0}]
    list [dict get [::shoal::largest $rows error_pct] name] \
        [dict get [::shoal::largest [lreverse $rows] error_pct] name] \
        [catch {::shoal::largest {} error_pct}] [catch {::shoal::largest {{error_pct x}} error_pct}]
} -result {b b 1 1}

# Narrow the range

# check_points is replaced by one that gives each slew a known error: the error grows by
# 1% a step of the index, so 1440 ps gives 4% and misses 3%. The rise row's delay falls
# short by it and the fall row's transition runs over by it, so a miss of either measure
# narrows the range.
namespace eval ::shoal::test::pinload {
    variable errors {10 0.5 20 0.4 40 0.3 80 0 160 1.0 480 2.0 960 2.9 1440 4.0}
}

proc ::shoal::test::pinload::fake_points {rctx fits points} {
    variable errors
    set rows {}
    foreach point $points {
        lassign $point dctx darc slew
        set e [expr {[dict exists $errors $slew] ? [dict get $errors $slew] : 0.1}]
        foreach edge {rise fall} delay [list [expr {-$e}] 0.0] transition [list 0.0 $e] {
            lappend rows [dict create pin cell/A edge $edge driver [dict get $dctx cell] slew_ps $slew \
                receiver_ps 100 lumped_ps 100 error_pct $delay \
                receiver_transition_ps 50 lumped_transition_ps 50 transition_error_pct $transition]
        }
    }
    return [dict create A $rows]
}

test pinload-range-1 {errors of 2.9% at 960 ps and 4.0% at 1440 ps: max_transition 960 ps, the 1440 ps rows kept as the figure that stopped it} -body {
    ::shoal::test::pinload::with ::shoal::pinload::check_points {rctx fits points} {
        ::shoal::test::pinload::fake_points $rctx $fits $points
    } {
        set r [::shoal::pinload::range [::shoal::test::pinload::ctx] {A {rise 2 fall 2}} \
                   {drivers {sg13g2_buf_8} refit_pct 1 stage_pct 3} {10 20 40 80 160 480 960 1440}]
    }
    list [dict get $r pass] [dict get $r max_transition] [lsort -unique [lmap s [dict get $r stopped] {dict get $s slew_ps}]]
} -result {1 960 1440}

test pinload-range-2 {every slew passing gives the index's last slew and nothing stopped} -body {
    set ::shoal::test::pinload::errors {10 0.5 1440 2.99}
    try {
        ::shoal::test::pinload::with ::shoal::pinload::check_points {rctx fits points} {
            ::shoal::test::pinload::fake_points $rctx $fits $points
        } {
            set r [::shoal::pinload::range [::shoal::test::pinload::ctx] {A {rise 2 fall 2}} \
                       {drivers {} refit_pct 1 stage_pct 3} {10 80 1440}]
        }
    } finally {
        set ::shoal::test::pinload::errors {10 0.5 20 0.4 40 0.3 80 0 160 1.0 480 2.0 960 2.9 1440 4.0}
    }
    list [dict get $r pass] [dict get $r max_transition] [dict get $r stopped]
} -result {1 1440 {}}

test pinload-range-3 {a miss at the first slew, which no narrower range drops, fails the cell} -body {
    set ::shoal::test::pinload::errors {10 3.01 1440 0}
    try {
        ::shoal::test::pinload::with ::shoal::pinload::check_points {rctx fits points} {
            ::shoal::test::pinload::fake_points $rctx $fits $points
        } {
            set r [::shoal::pinload::range [::shoal::test::pinload::ctx] {A {rise 2 fall 2}} \
                       {drivers {} refit_pct 1 stage_pct 3} {10 80 1440}]
        }
    } finally {
        set ::shoal::test::pinload::errors {10 0.5 20 0.4 40 0.3 80 0 160 1.0 480 2.0 960 2.9 1440 4.0}
    }
    dict get $r pass
} -result 0

test pinload-range-4 {every slew above the middle missing stops at the middle slew, where the fit was made} -body {
    set ::shoal::test::pinload::errors {10 0.5 80 0 160 3.5 1440 5}
    try {
        ::shoal::test::pinload::with ::shoal::pinload::check_points {rctx fits points} {
            ::shoal::test::pinload::fake_points $rctx $fits $points
        } {
            set r [::shoal::pinload::range [::shoal::test::pinload::ctx] {A {rise 2 fall 2}} \
                       {drivers {} refit_pct 1 stage_pct 3} {10 80 160 1440}]
        }
    } finally {
        set ::shoal::test::pinload::errors {10 0.5 20 0.4 40 0.3 80 0 160 1.0 480 2.0 960 2.9 1440 4.0}
    }
    list [dict get $r pass] [dict get $r max_transition]
} -result {1 80}

test pinload-range-5 {misses at 480, 960 and 1440 ps: max_transition 160 ps, and the 480 ps rows, the least slew that missed, kept as the figure} -body {
    set ::shoal::test::pinload::errors {10 0.5 80 0 160 1.0 480 3.5 960 3.8 1440 4.0}
    try {
        ::shoal::test::pinload::with ::shoal::pinload::check_points {rctx fits points} {
            ::shoal::test::pinload::fake_points $rctx $fits $points
        } {
            set r [::shoal::pinload::range [::shoal::test::pinload::ctx] {A {rise 2 fall 2}} \
                       {drivers {} refit_pct 1 stage_pct 3} {10 80 160 480 960 1440}]
        }
    } finally {
        set ::shoal::test::pinload::errors {10 0.5 20 0.4 40 0.3 80 0 160 1.0 480 2.0 960 2.9 1440 4.0}
    }
    list [dict get $r max_transition] [lsort -unique [lmap s [dict get $r stopped] {dict get $s slew_ps}]]
} -result {160 480}

# check_points with run replaced by one that gives the receiver and each edge's capacitor
# fixed figures, {receiver rise fall} each a dict of run's keys, and keeps the load of each
# capacitor deck
proc ::shoal::test::pinload::hand_points {figures} {
    variable hand_figures $figures
    set ctx [ctx]
    with ::shoal::pinload::run {dctx stages label} {
        set out [dict create]
        dict for {name deck} $stages {
            set kind [lindex [split $name _] end]
            dict set out $name [dict get $::shoal::test::pinload::hand_figures $kind]
            if {[regexp -line {^cload out 0 (\S+)$} $deck - farads]} {
                dict set out $name load $farads
            }
        }
        set ::shoal::test::pinload::loaded [lmap name [lsort [dict keys $out]] {
            expr {[dict exists $out $name load] ? [dict get $out $name load] : "-"}
        }]
        return $out
    } {
        set rows [dict get [::shoal::pinload::check_points $ctx {A {rise 2 fall 3}} \
                                [list [list $ctx {A Y negative_unate {}} 80]]] A]
    }
    set out {}
    foreach row $rows {
        lappend out [dict get $row edge]
        foreach key {receiver_ps lumped_ps error_pct receiver_transition_ps lumped_transition_ps transition_error_pct} {
            lappend out [format %.4f [dict get $row $key]]
        }
    }
    variable loaded
    lappend out $loaded
}

test pinload-check-points-hand-1 {stage rows by hand: rise 97 against 100 ps is -3%, its transition 51 against 50 ps +2%; fall 82 against 80 ps +2.5%, 39 against 40 ps -2.5%; each edge's capacitor is the fit's value of that edge} -body {
    ::shoal::test::pinload::hand_points {
        receiver {rise 100.0 fall 80.0 rise_transition 50.0 fall_transition 40.0}
        rise {rise 97.0 fall 1.0 rise_transition 51.0 fall_transition 1.0}
        fall {rise 1.0 fall 82.0 rise_transition 1.0 fall_transition 39.0}
    }
} -result {rise 100.0000 97.0000 -3.0000 50.0000 51.0000 2.0000 fall 80.0000 82.0000 2.5000 40.0000 39.0000 -2.5000 {3e-15 - 2e-15}}

test pinload-check-points-hand-2 {whole-number stage figures divide in floating point: 97 against 100 ps gives -3% and 51 against 50 ps +2%} -body {
    set r [::shoal::test::pinload::hand_points {
        receiver {rise 100 fall 80 rise_transition 50 fall_transition 40}
        rise {rise 97 fall 1 rise_transition 51 fall_transition 1}
        fall {rise 1 fall 82 rise_transition 1 fall_transition 39}
    }]
    lrange $r 0 6
} -result {rise 100.0000 97.0000 -3.0000 50.0000 51.0000 2.0000}

test pinload-liberty-keep-1 {a cell whose stage check misses at a fixed point is left out and listed with its error} -body {
    set cell [dict create cell sg13g2_test_1 arcs {} range [dict create pass 0 rows [list \
        {pin sg13g2_test_1/A edge rise driver sg13g2_test_1 slew_ps 10 error_pct -3.2 transition_error_pct 1.0 pass 0} \
        {pin sg13g2_test_1/A edge fall driver sg13g2_test_1 slew_ps 10 error_pct -1.0 transition_error_pct 1.0 pass 1}]]]
    lassign [::shoal::liberty::keep [list $cell]] kept left
    list [llength $kept] [lrange [lindex $left 0] 0 2] [string match "*sg13g2_test_1/A rise driven by sg13g2_test_1 at 10 ps, delay -3.20%*" [lindex $left 0 3]]
} -result {0 {sg13g2_test_1 * *} 1}

test pinload-liberty-keep-2 {a cell left out by a transition 3.5% long is listed with its delay error of -1.00% and its transition error of +3.50%} -body {
    set cell [dict create cell sg13g2_test_1 arcs {} range [dict create pass 0 rows [list \
        {pin sg13g2_test_1/A edge rise driver sg13g2_test_1 slew_ps 10 error_pct -1.0 transition_error_pct 3.5 pass 0}]]]
    lassign [::shoal::liberty::keep [list $cell]] kept left
    set line [lindex $left 0 3 1]
    list [llength $kept] [string match "*at 10 ps, delay -1.00% and transition +3.50%" $line]
} -result {0 1}

test pinload-cell-left-out-1 {a cell whose stage check misses at its first slew has no max_transition on its inputs and is left out of the Liberty} -body {
    ::shoal::test::pinload::with ::shoal::pinload::range {rctx fits limits {slews {}}} {
        return [dict create pass 0 max_transition {} stopped {} rows [list \
            {pin sg13g2_inv_1/A edge rise driver sg13g2_inv_1 slew_ps 10 error_pct -3.5 transition_error_pct 1.0 pass 0}]]
    } {
        ::shoal::test::pinload::with ::shoal::char::arc {ctx states} {
            return [dict create index_1 {10 20} index_2 {1 2} misses {} narrowed {} states {} \
                        cell_rise {{1 2} {3 4}} cell_fall {{1 2} {3 4}} rise_transition {{1 2} {3 4}} fall_transition {{1 2} {3 4}}]
        } {
            ::shoal::test::pinload::with ::shoal::char::pincap {ctx arc} {
                return {rise 3 fall 3}
            } {
                ::shoal::test::pinload::with ::shoal::pinload::fit {ctx pin} {
                    return {rise 2.6 fall 2.5 driver sg13g2_inv_1 slew_ps 80}
                } {
                    set c [::shoal::char::cell typ_1p20V_25C sg13g2_inv_1]
                }
            }
        }
    }
    lassign [::shoal::liberty::keep [list $c]] kept left
    list [dict exists $c inputs A max_transition] [llength $kept] [lindex $left 0 0]
} -result {0 0 sg13g2_inv_1}

# Build the stage decks

test pinload-deck-1 {a lumped stage deck loads out with the capacitor and measures delay, slew and settle by the driven edge} -body {
    set ctx [::shoal::test::pinload::ctx]
    set d [::shoal::pinload::deck $ctx [lindex [dict get $ctx cellspec arcs] 0] 80 [list lumped 2.5]]
    list [regexp -line {^cload out 0 2.5e-15$} $d] [regexp -line {^xdriver out in vdd 0 sg13g2_inv_1$} $d] \
        [lsort [::shoal::pool::measures $d]] [string first "\{\{" $d]
} -result {1 1 {delay_fall delay_rise settle_fall settle_rise slew_fall slew_rise} -1}

test pinload-deck-2 {a receiver stage deck drives the receiver's A from out and loads it with one copy of itself} -body {
    set ctx [::shoal::test::pinload::ctx]
    set d [::shoal::pinload::deck $ctx [lindex [dict get $ctx cellspec arcs] 0] 80 [list receiver $ctx A]]
    list [regexp -line {^xreceiver next out vdd 0 sg13g2_inv_1$} $d] [regexp -line {^xcopy last next vdd 0 sg13g2_inv_1$} $d] \
        [regexp -line {^cload} $d]
} -result {1 1 0}

test pinload-deck-3 {a lumped load of 0, a word, and a load of another kind are errors} -body {
    set ctx [::shoal::test::pinload::ctx]
    set arc [lindex [dict get $ctx cellspec arcs] 0]
    list [catch {::shoal::pinload::deck $ctx $arc 80 {lumped 0}}] [catch {::shoal::pinload::deck $ctx $arc 80 {lumped x}}] \
        [catch {::shoal::pinload::deck $ctx $arc 80 {resistor 5}}]
} -result {1 1 1}

test pinload-delays-1 {delays and 20-80 transitions in ps by the driven edge; a missing measure and an unsettled output are errors naming the stage} -body {
    set ctx [::shoal::test::pinload::ctx]
    set good {delay_rise 4e-11 slew_rise 3e-11 settle_rise 1.2 delay_fall 3.5e-11 slew_fall 2.5e-11 settle_fall 0}
    set d [::shoal::pinload::delays $ctx $good stage]
    list [lmap key {rise fall rise_transition fall_transition} {format %.4f [dict get $d $key]}] \
        [catch {::shoal::pinload::delays $ctx [dict remove $good delay_fall] "inv_1/A stage"} m1] $m1 \
        [catch {::shoal::pinload::delays $ctx [dict remove $good slew_rise] "inv_1/A stage"} m2] $m2 \
        [catch {::shoal::pinload::delays $ctx [dict replace $good settle_rise 1.1] "inv_1/A stage"}]
} -result {{40.0000 35.0000 30.0000 25.0000} 1 {inv_1/A stage: no measure delay_fall} 1 {inv_1/A stage: no measure slew_rise} 1}

test pinload-missing-crossing-1 {a run whose receiver never crosses is an error naming cell, pin and edge} -body {
    ::shoal::test::pinload::with ::shoal::char::simulate {jobs label} {
        error "ngspice: delay_fall failed!"
    } {
        catch {::shoal::pinload::fit [::shoal::test::pinload::ctx] A} message
    }
    set message
} -match glob -result {sg13g2_inv_1/A pin capacitance fit: ngspice: delay_fall failed!}

# Each load must fail the check itself, not a later step: format %.6g refuses NaN and a word
# on its own, so only the message tells the check's refusal from format's.
test pinload-deck-4 {a lumped load of NaN, a word, 0 and -1 fF is refused by the check, naming the load; 0.001 fF is taken} -body {
    set ctx [::shoal::test::pinload::ctx]
    set arc [lindex [dict get $ctx cellspec arcs] 0]
    set out {}
    foreach load {NaN x 0 -1} {
        lappend out [catch {::shoal::pinload::deck $ctx $arc 80 [list lumped $load]} message] $message
    }
    lappend out [regexp -line {^cload out 0 1e-18$} [::shoal::pinload::deck $ctx $arc 80 {lumped 0.001}]]
    join $out \n
} -result "1
stage of sg13g2_inv_1: lumped load 'NaN' fF is not a positive number
1
stage of sg13g2_inv_1: lumped load 'x' fF is not a positive number
1
stage of sg13g2_inv_1: lumped load '0' fF is not a positive number
1
stage of sg13g2_inv_1: lumped load '-1' fF is not a positive number
1"

# Leave a flip-flop out

# A context of the flop at typ, made once
proc ::shoal::test::pinload::flop {} {
    variable flop
    if {![info exists flop]} {
        set flop [::shoal::char::context typ_1p20V_25C sg13g2_dfrbp_1]
    }
    return $flop
}

test pinload-seq-driver-points-1 {check drivers of the flop and buf_8, in either order, give buf_8's point alone; the inverter's own driver is left to the caller as before} -body {
    set out {}
    foreach drivers {{sg13g2_dfrbp_1 sg13g2_buf_8} {sg13g2_buf_8 sg13g2_dfrbp_1} {sg13g2_dfrbp_1 sg13g2_inv_1}} {
        lappend out [lmap point [::shoal::pinload::driver_points [::shoal::test::pinload::ctx] $drivers] {
            list [dict get [lindex $point 0] cell] [lindex $point 1 0] [lindex $point 2]
        }]
    }
    set out
} -result {{{sg13g2_buf_8 A 80}} {{sg13g2_buf_8 A 80}} {}}

test pinload-seq-check-points-1 {stage points driven by the flop and by inv_1, in either order: only inv_1's stages are run; points of the flop alone are an error, never an empty pass} -body {
    set inv [::shoal::test::pinload::ctx]
    set flop [::shoal::test::pinload::flop]
    set out {}
    ::shoal::test::pinload::with ::shoal::pinload::run {dctx stages label} {
        lappend ::shoal::test::pinload::ran [lsort [dict keys $stages]]
        set out [dict create]
        foreach name [dict keys $stages] {
            dict set out $name {rise 100 fall 100 rise_transition 50 fall_transition 50}
        }
        return $out
    } {
        foreach points [list [list [list $flop {} 80] [list $inv {A Y negative_unate {}} 80]] \
                            [list [list $inv {A Y negative_unate {}} 80] [list $flop {} 80]]] {
            set ::shoal::test::pinload::ran {}
            set rows [::shoal::pinload::check_points $inv {A {rise 2 fall 2}} $points]
            lappend out [lsort -unique [lmap row [dict get $rows A] {dict get $row driver}]] \
                [llength [lindex $::shoal::test::pinload::ran 0]]
        }
        lappend out [catch {::shoal::pinload::check_points $inv {A {rise 2 fall 2}} [list [list $flop {} 80]]} message options] \
            [dict get $options -errorcode]
    }
    set out
} -result {sg13g2_inv_1 3 sg13g2_inv_1 3 1 {SHOAL PINLOAD NO_POINT}}

test pinload-seq-receiver-1 {the flop's fit is driven by its spec's pinload driver, inv_1 through A -> Y; without that key its driver is an error naming the key, never the flop itself} -body {
    set flop [::shoal::test::pinload::flop]
    lassign [::shoal::pinload::driver $flop] dctx darc
    set out [list [dict get $dctx cell] [lrange $darc 0 1]]
    dict unset flop grid pinload driver
    lappend out [catch {::shoal::pinload::driver $flop} message options] [dict get $options -errorcode] \
        [string match "specs/char.spec: key 'cells/sg13g2_dfrbp_1/pinload/driver' is missing;*" $message]
    puts "pinload-seq-receiver-1: $out"
    set out
} -result {sg13g2_inv_1 {A Y} 1 {SHOAL PINLOAD SEQUENTIAL} 1}

test pinload-seq-receiver-2 {the stage deck of inv_1 into the flop's D: the flop with D on the driven node, CLK held at 0 and RESET_B at VDD by cells.spec's sides, Q on a node loaded by the pincap load of 8 fF and Q_N loaded the same; a pin with no sides is an error} -body {
    set flop [::shoal::test::pinload::flop]
    lassign [::shoal::pinload::driver $flop] dctx darc
    set deck [::shoal::pinload::deck $dctx $darc 80 [list receiver $flop D]]
    set lines [split $deck \n]
    set out [list [lsearch -all -inline -glob $lines "xreceiver *"] [lsearch -all -inline -glob $lines "vreceiver_side_*"] \
                 [lsearch -all -inline -glob $lines "cnext *"] [lsearch -all -inline -glob $lines "creceiver_* *"]]
    dict unset flop cellspec sides D
    lappend out [catch {::shoal::pinload::deck $dctx $darc 80 [list receiver $flop D]} message] $message
    puts "pinload-seq-receiver-2: [lindex $out 0]"
    set out
} -match glob -result {{{xreceiver * sg13g2_dfrbp_1}} {{vreceiver_side_CLK receiver_side_CLK 0 0.0} {vreceiver_side_RESET_B receiver_side_RESET_B 0 1.2}} {{cnext next 0 8e-15}} {{creceiver_Q_N receiver_open_Q_N 0 8e-15}} 1 {specs/cells.spec: sg13g2_dfrbp_1 gives input D no side levels}}

test pinload-seq-driver-1 {a fit whose spec names the flop as its driver is an error naming the key} -body {
    set ctx [::shoal::test::pinload::ctx]
    dict set ctx grid pinload driver sg13g2_dfrbp_1
    ::shoal::pinload::driver $ctx
} -returnCodes error -match glob -result {specs/char.spec: key 'cells/sg13g2_inv_1/pinload/driver' is sg13g2_dfrbp_1, a sequential cell*}

# Fit inv_1/A with ngspice and check the written value

test pinload-fit-1 {inv_1/A at typ: on each edge the delay-matched load lies below the transition-matched one and the written mean between 2 and 3.5 fF, rise 3.0075 and fall 2.8144 fF within 0.5%} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::pinload::rundir] -workers 2]
} -body {
    set f [::shoal::test::pinload::fitted]
    set out {}
    foreach edge {rise fall} value {3.0075 2.8144} {
        set delay [dict get $f ${edge}_delay_ff]
        set transition [dict get $f ${edge}_transition_ff]
        set written [dict get $f $edge]
        puts "pinload-fit-1: $edge [format %.4f $written] fF, delay-matched [format %.4f $delay],\
            transition-matched [format %.4f $transition]"
        lappend out [expr {$delay < $transition}] [expr {$written > 2 && $written < 3.5}] \
            [::shoal::test::near $written [::shoal::pinload::mean $delay $transition] 1e-12] \
            [::shoal::test::near $written $value 0.005]
    }
    lappend out [expr {[dict get $f rise] > [dict get $f fall]}] [dict get $f driver] [dict get $f arc] [dict get $f slew_ps]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {1 1 1 1 1 1 1 1 1 sg13g2_inv_1 {A Y} 80}

# The transition-matched load goes into a second simulation: the driver into a capacitor of
# that value must give the driven node the receiver's transition. Each edge takes its own
# load, so that a swap of rise and fall fails here.
test pinload-transition-second-1 {inv_1/A at typ: inv_1 at 80 ps into its fitted transition-matched load gives the receiver's rise and fall transitions within 0.5%} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::pinload::rundir] -workers 2]
} -body {
    set ctx [::shoal::test::pinload::ctx]
    set f [::shoal::test::pinload::fitted]
    lassign [::shoal::pinload::driver $ctx] dctx darc
    set slew [::shoal::pinload::middle_slew $dctx]
    set stages [dict create second_receiver [::shoal::pinload::deck $dctx $darc $slew [list receiver $ctx A]]]
    foreach edge {rise fall} {
        dict set stages second_$edge [::shoal::pinload::deck $dctx $darc $slew \
                                          [list lumped [dict get $f ${edge}_transition_ff]]]
    }
    set res [::shoal::pinload::run $dctx $stages "inv_1/A second simulation"]
    set out [list [dict get $dctx cell] [lrange $darc 0 1] $slew]
    foreach edge {rise fall} {
        set real [dict get $res second_receiver ${edge}_transition]
        set lumped [dict get $res second_$edge ${edge}_transition]
        puts "pinload-transition-second-1: $edge into [format %.4f [dict get $f ${edge}_transition_ff]] fF\
            [format %.3f $lumped] ps, into the receiver [format %.3f $real] ps"
        lappend out [::shoal::test::near $lumped $real 0.005]
    }
    set out
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {sg13g2_inv_1 {A Y} 80 1 1}

# The written value goes through the Liberty writer and reader, so that a swap of rise
# and fall on its way out fails here.
test pinload-refit-1 {inv_1/A at typ: the rise and fall capacitance written to Liberty are each within 1% of a fresh fit} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::pinload::rundir] -workers 2]
} -body {
    set ctx [::shoal::test::pinload::ctx]
    set f [::shoal::test::pinload::fitted]
    set cell [dict create cell sg13g2_inv_1 area 1 outputs [dict create Y {function "!A" max_capacitance 300}] \
        arcs {} inputs [dict create A [dict create rise [dict get $f rise] fall [dict get $f fall] max_transition 960]]]
    set text [::shoal::liberty::text shoal_test $ctx [list $cell] {}]
    set written [dict get [::shoal::liberty::pincaps $text written] sg13g2_inv_1/A]
    set fresh [dict create]
    foreach edge {rise fall} {
        set r [::shoal::pinload::refit $ctx A $edge]
        puts "pinload-refit-1: $edge fresh delay-matched [format %.4f [dict get $r delay value]] fF in\
            [dict get $r delay steps] steps, transition-matched [format %.4f [dict get $r transition value]] fF in\
            [dict get $r transition steps] steps"
        dict set fresh $edge [dict get $r value]
    }
    set rows [::shoal::pinload::judge_refit sg13g2_inv_1/A $written $fresh 1]
    foreach r $rows {
        puts "pinload-refit-1: [dict get $r edge] written [format %.4f [dict get $r written_ff]] fresh\
            [format %.4f [dict get $r fresh_ff]] fF, [format %+.3f [dict get $r error_pct]]%"
    }
    lmap r $rows {dict get $r pass}
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result {1 1}

test pinload-refit-steps-1 {a fresh fit, by delay or by transition, that needs more steps than the limit is an error, never a value} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::pinload::rundir] -workers 2]
    set saved $::shoal::pinload::max_steps
    set ::shoal::pinload::max_steps 1
} -body {
    set out {}
    lappend out [catch {::shoal::pinload::refit [::shoal::test::pinload::ctx] A rise} message] $message
    lappend out [catch {::shoal::pinload::secant [::shoal::test::pinload::ctx] A rise transition} message] $message
    join $out \n
} -cleanup {
    set ::shoal::pinload::max_steps $saved
    set ::shoal::char::pool_opts {}
} -match glob -result "1
sg13g2_inv_1/A rise fresh delay fit: no load within*of the receiver's delay after 1 steps
1
sg13g2_inv_1/A rise fresh transition fit: no load within*of the receiver's transition after 1 steps"

cleanupTests
