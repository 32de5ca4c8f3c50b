# Flip-flop constraint check tests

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


namespace eval ::shoal::test::seq_check {
    variable hand [::shoal::test::path tests cases seq_check_hand.lib]
    variable pvt typ_1p20V_25C
    # The stand-in's fresh value of each kind and table, in ps, near the hand tables' values
    # at their off-grid points
    variable default_fresh {
        setup {rise_constraint 24.0 fall_constraint 43.0}
        hold {rise_constraint -14.0 fall_constraint 3.5}
        recovery {rise_constraint 45.0}
        removal {rise_constraint -61.0}
        pulse_clock {rise_constraint 66.5 fall_constraint 78.0}
        pulse_reset {fall_constraint 84.2}
    }
    variable fresh $default_fresh
    # The stand-in's verdict by probe side, or by job name where one is given
    variable outcomes {minus 0 plus 1}
    # What the stand-ins were given
    variable calls {}
    variable jobs {}
    variable verdicts {}
}

# The stand-in for the bisection: each table's fresh value, and a reference delay of 100 ps
# plus the point's place where the push-out rule needs one
proc ::shoal::test::seq_check::fake_points {ctx kind points {starts {}} {divide 1} {only {}}} {
    variable fresh
    variable calls
    lappend calls [list $kind $points]
    set tables [expr {[dict exists $::shoal::seq::kinds $kind] ? [dict get $::shoal::seq::kinds $kind tables]
                      : [::shoal::seq::pulse_tables $kind]}]
    set out [dict create]
    set n 0
    foreach p $points {
        set k [::shoal::char::pt {*}$p]
        foreach {table dir} $tables {
            dict set out $k $table [dict get $fresh $kind $table]
            dict set out $k floored_$table [expr {[info exists ::shoal::test::seq_check::floored]
                                                  && [list $kind $table] in $::shoal::test::seq_check::floored}]
            dict set out $k reference_$table [expr {$kind in {hold removal} ? {} : 100 + [incr n]}]
            dict set out $k steps_$table 0
        }
    }
    return $out
}

# The stand-in for ngspice: each job's name and probe side as its measures
proc ::shoal::test::seq_check::fake_simulate {jobs label} {
    set ::shoal::test::seq_check::jobs $jobs
    set out [dict create]
    dict for {name deck} $jobs {
        if {![regexp {_(minus|plus)$} $name - side]} {
            error "stand-in: job name '$name' has no probe side"
        }
        dict set out $name [dict create name $name side $side]
    }
    return $out
}

proc ::shoal::test::seq_check::fake_verdict {ctx kind dir m {reference {}}} {
    variable outcomes
    lappend ::shoal::test::seq_check::verdicts [list [dict get $m name] $kind $dir $reference]
    set key [expr {[dict exists $outcomes [dict get $m name]] ? [dict get $m name] : [dict get $m side]}]
    return [list [dict get $outcomes $key] stand-in]
}

# Run a script with the stand-ins in place of the bisection, ngspice and the verdict
proc ::shoal::test::seq_check::with_stubs {script} {
    variable default_fresh
    set ::shoal::test::seq_check::calls {}
    set ::shoal::test::seq_check::jobs {}
    set ::shoal::test::seq_check::verdicts {}
    set names {::shoal::seq::constraint_points ::shoal::seq::simulate ::shoal::seq::verdict}
    set fakes {fake_points fake_simulate fake_verdict}
    foreach name $names fake $fakes {
        rename $name ${name}_saved
        interp alias {} $name {} ::shoal::test::seq_check::$fake
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name $names {
            interp alias {} $name {}
            rename ${name}_saved $name
        }
        set ::shoal::test::seq_check::fresh $default_fresh
        set ::shoal::test::seq_check::outcomes {minus 0 plus 1}
    }
}

# A copy of the hand Liberty with texts replaced, each of which must occur once
proc ::shoal::test::seq_check::hand_with {args} {
    variable hand
    set path [file join [::shoal::test::scratch hand] shoal_typ_1p20V_25C.lib]
    file copy $hand $path
    foreach {old new} $args {
        ::shoal::test::replace_once $path $old $new
    }
    return $path
}

# The hand Liberty's tables with their points, as judge plans them
proc ::shoal::test::seq_check::planned {{path {}}} {
    variable hand
    variable pvt
    if {$path eq {}} {
        set path $hand
    }
    set ctx [::shoal::seq::context $pvt sg13g2_dfrbp_1]
    return [::shoal::seq_check::plan [::shoal::seq_check::flop_tables [::shoal::test::read $path] $path \
                                          [dict get $ctx roles]]]
}

proc ::shoal::test::seq_check::judge {{path {}}} {
    variable hand
    variable pvt
    return [::shoal::seq_check::judge $pvt [expr {$path eq {} ? $hand : $path}]]
}

proc ::shoal::test::seq_check::column {rows key} {
    return [lmap row $rows {dict get $row $key}]
}

# A row as judge gives it, with the given timing_type, table and error, the rest fixed
proc ::shoal::test::seq_check::row {type table error_ps {pass 1}} {
    return [dict create pvt typ_1p20V_25C pin D related CLK timing_type $type table $table when RESET_B \
                slew_ps 20 clock_slew_ps 22.5 table_ps [expr {50 + $error_ps}] fresh_ps 50.0 error_ps $error_ps \
                error_pct [expr {2.0 * $error_ps}] bound_ps 2.5 within 1 minus fail plus pass pass $pass]
}

# Check the point rule

test seq_check-points-1 {the hand Liberty: nine tables in file order, even ones with index_1 a third into its last interval and index_2 mid-middle, odd ones the other way round, 1-D ones a third into the last interval; values by hand} -body {
    set out {}
    foreach t [::shoal::test::seq_check::planned] {
        lappend out [list [dict get $t pin] [dict get $t timing_type] [dict get $t table] [dict get $t kind] \
                         [dict get $t slew_ps] [dict get $t clock_slew_ps] [dict get $t table_ps]]
    }
    ::shoal::test::same_numbers $out [list \
        [list CLK min_pulse_width rise_constraint pulse_clock 40 {} [expr {64 + 6 / 3.0}]] \
        [list CLK min_pulse_width fall_constraint pulse_clock 40 {} [expr {75 + 8 / 3.0}]] \
        [list D setup_rising rise_constraint setup 20 22.5 [expr {(21 + 23) / 3.0 + (26 + 31) / 6.0}]] \
        [list D setup_rising fall_constraint setup 25 40 [expr {(2 * 34 + 40 + 2 * 43 + 58) / 6.0}]] \
        [list D hold_rising rise_constraint hold 20 22.5 [expr {(-11 - 13) / 3.0 + (-15 - 20) / 6.0}]] \
        [list D hold_rising fall_constraint hold 25 40 [expr {(2 * -3 - 8 + 2 * 7 + 15) / 6.0}]] \
        [list RESET_B recovery_rising rise_constraint recovery 40 22.5 [expr {(41 + 44) / 3.0 + (47 + 55) / 6.0}]] \
        [list RESET_B removal_rising rise_constraint removal 50 40 [expr {(2 * -53 - 58 + 2 * -61 - 73) / 6.0}]] \
        [list RESET_B min_pulse_width fall_constraint pulse_reset 40 {} [expr {81 + 8 / 3.0}]]]
} -result 1

test seq_check-points-2 {a third into the last interval of {10 20 40 80} is 53.33; the middle interval of {10 20 40 80} is 20-40 and of {1 2 4 8 16} the lower middle 2-4; a one-point axis is an error} -body {
    list [::shoal::test::same_numbers [list [::shoal::seq_check::third {10 20 40 80}] \
              [::shoal::seq_check::middle {10 20 40 80}] [::shoal::seq_check::middle {1 2 4 8 16}] \
              [::shoal::seq_check::middle {10 40}]] [list [expr {40 + 40 / 3.0}] 30 3 25]] \
        [catch {::shoal::seq_check::third {10}} message options] [dict get $options -errorcode]
} -result {1 1 {SHOAL SEQ_CHECK AXIS}}

# A 3x3 table with every corner different and curved both ways, whose bilinear values at the
# points below are worked by hand
test seq_check-points-3 {a 3x3 table first in order (index_1 at 26.67 in its last interval, u 1/3; index_2 at 22.5, v 1/2) gives 32.0; second (index_1 15, u 1/2; index_2 40, v 1/3) 28.5; a 1-D table 25 at 26.67} -body {
    set t [dict create dimensions 2 index_1_ps {10 20 40} index_2_ps {15 30 60} \
               values_ps {{10 12 20} {21 27 40} {30 44 70}}]
    set one [dict create dimensions 1 index_1_ps {10 20 40} index_2_ps {} values_ps {{10 22 40}}]
    set p [::shoal::seq_check::plan [list $t $t $one]]
    set out {}
    foreach q $p {
        lappend out [dict get $q slew_ps] [dict get $q clock_slew_ps] [dict get $q table_ps]
    }

    # Work the values: first 2/3 (21/2 + 27/2) + 1/3 (30/2 + 44/2), second 1/2 (2/3 12 + 1/3 20)
    # + 1/2 (2/3 27 + 1/3 40), then 22 + 18/3
    ::shoal::test::same_numbers $out [list [expr {20 + 20 / 3.0}] 22.5 [expr {2 / 3.0 * 24 + 1 / 3.0 * 37}] \
        15.0 40.0 [expr {0.5 * (8 + 20 / 3.0) + 0.5 * (18 + 40 / 3.0)}] \
        [expr {20 + 20 / 3.0}] {} 28.0]
} -result 1

# Check the pass rule

test seq_check-within-1 {against a fresh 100 ps: 105.1 and 94.9 (5.1%) miss, 104.9 and 95.1 (4.9%) pass} -body {
    lmap table {105.1 94.9 104.9 95.1} {::shoal::seq_check::within 100.0 $table}
} -result {0 0 1 1}

test seq_check-within-2 {against a fresh 20 ps, where 2 ps is more than 5%: 22.1 and 17.9 miss, 21.9 and 18.1 pass} -body {
    lmap table {22.1 17.9 21.9 18.1} {::shoal::seq_check::within 20.0 $table}
} -result {0 0 1 1}

test seq_check-within-3 {a negative hold: against -62.5 ps (5% is 3.125 ps) -60 passes and -59.3 misses; the bound of -60 ps is 3 ps, of 20 ps 2 ps and of 100 ps 5 ps} -body {
    list [::shoal::seq_check::within -62.5 -60.0] [::shoal::seq_check::within -62.5 -59.3] \
        [::shoal::test::same_numbers [lmap v {-60 20 100} {::shoal::seq_check::bound $v}] {3.0 2.0 5.0}]
} -result {1 0 1}

test seq_check-bound-1 {the bound turns from 2 ps to 5% at 40 ps: 39.9 ps gives 2 ps, 40.1 ps 2.005 ps, either sign} -body {
    ::shoal::test::same_numbers [lmap v {39.9 40.1 -39.9 -40.1} {::shoal::seq_check::bound $v}] {2.0 2.005 2.0 2.005}
} -result 1

# Check judge with the stand-ins

test seq_check-judge-1 {the hand Liberty: one bisection call per kind with its points, nine rows; CLK's high pulse fails for its minus probe below the floor, every other row passes} -body {
    ::shoal::test::seq_check::with_stubs {
        set rows [::shoal::test::seq_check::judge]
    }
    list $::shoal::test::seq_check::calls [llength $rows] \
        [lmap row $rows {list [dict get $row pin] [dict get $row table] [dict get $row minus] [dict get $row plus] \
                             [dict get $row pass]}]
} -result {{{pulse_clock {{40.0 40.0}}} {setup {{20.0 22.5} {25.0 40.0}}} {hold {{20.0 22.5} {25.0 40.0}}} {recovery {{40.0 22.5}}} {removal {{50.0 40.0}}} {pulse_reset {{40.0 40.0}}}} 9 {{CLK rise_constraint {below floor} pass 0} {CLK fall_constraint fail pass 1} {D rise_constraint fail pass 1} {D fall_constraint fail pass 1} {D rise_constraint fail pass 1} {D fall_constraint fail pass 1} {RESET_B rise_constraint fail pass 1} {RESET_B rise_constraint fail pass 1} {RESET_B fall_constraint fail pass 1}}}

test seq_check-judge-floor-1 {CLK's high pulse at its floor: with the fresh bisection also stopped at the floor, its row passes without the minus probe; not stopped there, it fails} -body {
    set out {}
    foreach floored {{{pulse_clock rise_constraint}} {}} {
        set ::shoal::test::seq_check::floored $floored
        ::shoal::test::seq_check::with_stubs {
            set rows [::shoal::test::seq_check::judge]
        }
        set row [lindex $rows 0]
        lappend out [dict get $row table] [dict get $row minus] [dict get $row floored] [dict get $row pass]
    }
    unset ::shoal::test::seq_check::floored
    set out
} -result {rise_constraint {below floor} 1 1 rise_constraint {below floor} 0 0}

test seq_check-judge-2 {a row's figures: setup rise at 20 ps, CLK 22.5 ps, table 24.17 ps, fresh 24 ps, error +0.17 ps (+0.69%), bound 2 ps; removal -59.83 against -61 ps, error +1.17 ps (+1.91%), bound 2.99 ps} -body {
    ::shoal::test::seq_check::with_stubs {
        set rows [::shoal::test::seq_check::judge]
    }
    set out {}
    foreach i {2 7} {
        set row [lindex $rows $i]
        lappend out [::shoal::test::same_numbers [lmap key {slew_ps clock_slew_ps table_ps fresh_ps error_ps error_pct bound_ps} {
            dict get $row $key
        }] [lindex {
            {20 22.5 24.166666666666664 24.0 0.166666666666664 0.69444444444443 2.0}
            {50 40 -59.833333333333336 -61.0 1.166666666666664 1.912568306010925 2.9916666666666667}
        } [expr {$i == 2 ? 0 : 1}]]] [dict get $row pvt] [dict get $row related] [dict get $row when]
    }
    set out
} -result {1 typ_1p20V_25C CLK RESET_B 1 typ_1p20V_25C CLK {}}

test seq_check-judge-probes-1 {the probes stand at the table value minus and plus the bound: setup rise 22.17 and 26.17 ps, hold rise -15.83 and -11.83 ps, CLK's low pulse 73.78 and 81.55 ps; 17 probes, CLK's high minus below its 66.67 ps floor not among them} -body {
    ::shoal::test::seq_check::with_stubs {
        ::shoal::test::seq_check::judge
    }
    set titles [dict create]
    dict for {name deck} $::shoal::test::seq_check::jobs {
        dict set titles $name [lindex [split $deck \n] 0]
    }
    list [dict size $titles] \
        [dict get $titles sg13g2_dfrbp_1_check_3_setup_rise_constraint_minus] \
        [dict get $titles sg13g2_dfrbp_1_check_3_setup_rise_constraint_plus] \
        [dict get $titles sg13g2_dfrbp_1_check_5_hold_rise_constraint_minus] \
        [dict get $titles sg13g2_dfrbp_1_check_5_hold_rise_constraint_plus] \
        [dict get $titles sg13g2_dfrbp_1_check_2_pulse_clock_fall_constraint_minus] \
        [dict get $titles sg13g2_dfrbp_1_check_2_pulse_clock_fall_constraint_plus] \
        [dict exists $titles sg13g2_dfrbp_1_check_1_pulse_clock_rise_constraint_minus] \
        [::shoal::test::near [::shoal::seq::floor [::shoal::seq::context typ_1p20V_25C sg13g2_dfrbp_1] 40] [expr {40 / 0.6}] 1e-12]
} -result {17 {* Flip-flop probe sg13g2_dfrbp_1: setup, rise, x 22.1667ps, slew 20ps, clock_slew 22.5ps, load 1fF} {* Flip-flop probe sg13g2_dfrbp_1: setup, rise, x 26.1667ps, slew 20ps, clock_slew 22.5ps, load 1fF} {* Flip-flop probe sg13g2_dfrbp_1: hold, rise, x -15.8333ps, slew 20ps, clock_slew 22.5ps, load 1fF} {* Flip-flop probe sg13g2_dfrbp_1: hold, rise, x -11.8333ps, slew 20ps, clock_slew 22.5ps, load 1fF} {* Flip-flop probe sg13g2_dfrbp_1: low, rise, x 73.7833ps, slew 40ps, clock_slew 40ps, load 1fF} {* Flip-flop probe sg13g2_dfrbp_1: low, rise, x 81.55ps, slew 40ps, clock_slew 40ps, load 1fF} 0 1}

test seq_check-judge-floor-1 {CLK's high pulse at 40 ps, whose floor is 66.67 ps: a table value of 70.2 ps puts the minus probe at 66.69 ps, which runs; 70.1 ps puts it at 66.595 ps, below the floor, not run, and the row fails though the fresh 70 ps is within} -body {
    set out {}
    foreach last {0.0822 0.0819} {
        set path [::shoal::test::seq_check::hand_with {values ("0.061, 0.064, 0.07");} "values (\"0.061, 0.0642, $last\");"]
        ::shoal::test::seq_check::with_stubs {
            dict set ::shoal::test::seq_check::fresh pulse_clock rise_constraint 70.0
            set row [lindex [::shoal::test::seq_check::judge $path] 0]
        }
        lappend out [format %.2f [dict get $row table_ps]] \
            [dict exists $::shoal::test::seq_check::jobs sg13g2_dfrbp_1_check_1_pulse_clock_rise_constraint_minus] \
            [dict get $row minus] [dict get $row pass]
    }
    set out
} -result {70.20 1 fail 1 70.10 0 {below floor} 0}

test seq_check-judge-reference-1 {setup, recovery and pulse probes take the bisection's reference delay of their own point and table; hold and removal probes none} -body {
    ::shoal::test::seq_check::with_stubs {
        ::shoal::test::seq_check::judge
    }
    lsort -unique [lmap v $::shoal::test::seq_check::verdicts {
        regsub {^sg13g2_dfrbp_1_check_[0-9]+_} [lindex $v 0] {} name
        list [regsub {_(minus|plus)$} $name {}] [lrange $v 1 3]
    }]
} -result {{hold_fall_constraint {hold fall {}}} {hold_rise_constraint {hold rise {}}} {pulse_clock_fall_constraint {low rise 102}} {pulse_clock_rise_constraint {high rise 101}} {pulse_reset_fall_constraint {pulse rise 101}} {recovery_rise_constraint {recovery rise 101}} {removal_rise_constraint {removal rise {}}} {setup_fall_constraint {setup fall 104}} {setup_rise_constraint {setup rise 101}}}

test seq_check-judge-verdicts-1 {a minus probe that passes fails its row, and so does a plus probe that fails; the value stays within} -body {
    set out {}
    foreach outcomes {{minus 1 plus 1} {minus 0 plus 0} {minus 1 plus 0}} {
        ::shoal::test::seq_check::with_stubs {
            set ::shoal::test::seq_check::outcomes $outcomes
            set row [lindex [::shoal::test::seq_check::judge] 2]
        }
        lappend out [lmap key {minus plus within pass} {dict get $row $key}]
    }
    set out
} -result {{pass pass 1 0} {fail fail 1 0} {pass fail 1 0}}

test seq_check-judge-verdicts-2 {one table's minus probe passing fails that row alone} -body {
    ::shoal::test::seq_check::with_stubs {
        set ::shoal::test::seq_check::outcomes {minus 0 plus 1 sg13g2_dfrbp_1_check_8_removal_rise_constraint_minus 1}
        set rows [::shoal::test::seq_check::judge]
    }
    ::shoal::test::seq_check::column $rows pass
} -result {0 1 1 1 1 1 1 0 1}

test seq_check-judge-within-1 {a fresh setup rise of 26.3 ps against the table's 24.17 ps (2.13 ps, 8.1%) misses though both probes hold; 26.1 ps (1.93 ps) passes} -body {
    set out {}
    foreach value {26.3 26.1} {
        ::shoal::test::seq_check::with_stubs {
            dict set ::shoal::test::seq_check::fresh setup rise_constraint $value
            set row [lindex [::shoal::test::seq_check::judge] 2]
        }
        lappend out [lmap key {minus plus within pass} {dict get $row $key}]
    }
    set out
} -result {{fail pass 0 0} {fail pass 1 1}}

test seq_check-judge-value-1 {a bisection that gives no number and one that gives no value are errors, never rows} -body {
    set out {}
    ::shoal::test::seq_check::with_stubs {
        dict set ::shoal::test::seq_check::fresh hold rise_constraint {}
        lappend out [catch {::shoal::test::seq_check::judge} message options] [dict get $options -errorcode] $message
    }
    ::shoal::test::seq_check::with_stubs {
        rename ::shoal::test::seq_check::fake_points ::shoal::test::seq_check::fake_points_kept
        proc ::shoal::test::seq_check::fake_points {ctx kind points {starts {}} {divide 1} {only {}}} {
            set out [::shoal::test::seq_check::fake_points_kept $ctx $kind $points $starts $divide $only]
            return [expr {$kind eq "recovery" ? {} : $out}]
        }
        try {
            lappend out [catch {::shoal::test::seq_check::judge} message options] [dict get $options -errorcode]
        } finally {
            rename ::shoal::test::seq_check::fake_points {}
            rename ::shoal::test::seq_check::fake_points_kept ::shoal::test::seq_check::fake_points
        }
    }
    set out
} -result {1 {SHOAL SEQ_CHECK NO_VALUE} {typ_1p20V_25C sg13g2_dfrbp_1 D hold_rising rise_constraint at 20 ps, 22.5 ps: the bisection gave '', not a finite number} 1 {SHOAL SEQ_CHECK NO_VALUE}}

test seq_check-judge-run-1 {a probe that gives no measures is an error, never a pass} -body {
    ::shoal::test::seq_check::with_stubs {
        rename ::shoal::test::seq_check::fake_simulate ::shoal::test::seq_check::fake_simulate_kept
        proc ::shoal::test::seq_check::fake_simulate {jobs label} {
            return [dict remove [::shoal::test::seq_check::fake_simulate_kept $jobs $label] \
                        sg13g2_dfrbp_1_check_6_hold_fall_constraint_plus]
        }
        try {
            list [catch {::shoal::test::seq_check::judge} message options] [dict get $options -errorcode] $message
        } finally {
            rename ::shoal::test::seq_check::fake_simulate {}
            rename ::shoal::test::seq_check::fake_simulate_kept ::shoal::test::seq_check::fake_simulate
        }
    }
} -result {1 {SHOAL SEQ_CHECK NO_RUN} {typ_1p20V_25C sg13g2_dfrbp_1 D hold_rising fall_constraint at 25 ps, 40 ps: the plus probe gave no measures}}

# Check the tables judge reads

test seq_check-missing-1 {a flop lacking CLK's low pulse table gives the other eight rows and names the table as not checked; with the header leaving out that table judge gives the other eight rows, and leaving out CLK's whole min_pulse_width group, whose two tables are gone, the other seven} -body {
    set low "        fall_constraint (mpw_template_1) \{\n          index_1 (\"0.015, 0.03, 0.06\");\n          values (\"0.071, 0.075, 0.083\");\n        \}\n"
    set high "        rise_constraint (mpw_template_1) \{\n          index_1 (\"0.015, 0.03, 0.06\");\n          values (\"0.061, 0.064, 0.07\");\n        \}\n"
    set lacking [::shoal::test::seq_check::hand_with $low {}]
    set ::shoal::seq_check::absent_tables {}
    ::shoal::test::seq_check::with_stubs {
        set rows [::shoal::test::seq_check::judge $lacking]
    }
    set out [list [llength $rows] [string match "*: sg13g2_dfrbp_1 CLK min_pulse_width fall_constraint" [lindex $::shoal::seq_check::absent_tables 0]] \
                 [string match "*These tables are not in the Liberty, since char left them out*" [join [::shoal::seq_check::report $rows] \n]]]
    foreach entry {{sg13g2_dfrbp_1 CLK min_pulse_width fall_constraint} {sg13g2_dfrbp_1 CLK min_pulse_width}} \
        gone [list [list $low {}] [list $low {} $high {}]] {
        set left [::shoal::test::seq_check::hand_with {*}$gone \
                      " */\nlibrary" " * [::shoal::liberty::left_out_line [list $entry]]\n */\nlibrary"]
        ::shoal::test::seq_check::with_stubs {
            set rows [::shoal::test::seq_check::judge $left]
        }
        lappend out [llength $rows] [lmap row [lrange $rows 0 1] {list [dict get $row pin] [dict get $row table]}]
    }
    set ::shoal::seq_check::absent_tables {}
    set out
} -result {8 1 1 8 {{CLK rise_constraint} {D rise_constraint}} 7 {{D rise_constraint} {D fall_constraint}}}

test seq_check-missing-2 {a table that stands though the header leaves it out is an error} -body {
    set path [::shoal::test::seq_check::hand_with " */\nlibrary" \
                  " * [::shoal::liberty::left_out_line {{sg13g2_dfrbp_1 D hold_rising}}]\n */\nlibrary"]
    list [catch {::shoal::test::seq_check::planned $path} message options] [dict get $options -errorcode]
} -result {1 {SHOAL SEQ_CHECK LEFT_OUT}}

test seq_check-missing-3 {a Liberty without the flop gives no row and runs nothing; a missing Liberty is an error} -body {
    set path [::shoal::test::path tests cases draw_hand.lib]
    ::shoal::test::seq_check::with_stubs {
        set rows [::shoal::seq_check::judge typ_1p20V_25C $path]
    }
    list $rows $::shoal::test::seq_check::calls \
        [catch {::shoal::seq_check::judge typ_1p20V_25C [file join [::shoal::test::scratch none] none.lib]} message options] \
        [dict get $options -errorcode]
} -result {{} {} 1 {SHOAL FILE MISSING}}

test seq_check-garbled-1 {a table value that is no number and a Liberty without time_unit are errors naming the table} -body {
    set out {}
    set path [::shoal::test::seq_check::hand_with {"0.021, 0.023, 0.028"} {"0.021, 0.0x23, 0.028"}]
    lappend out [catch {::shoal::test::seq_check::judge $path} message options] [dict get $options -errorcode] \
        [string match "*sg13g2_dfrbp_1/D rise_constraint (related_pin CLK) holds '0.0x23' in row 1 of its values, not a finite number" $message]
    set path [::shoal::test::seq_check::hand_with "  time_unit : \"1ns\";\n" {}]
    lappend out [catch {::shoal::test::seq_check::judge $path} message options] [dict get $options -errorcode]
} -result {1 {SHOAL LIBERTY VALUE} 1 1 {SHOAL LIBERTY UNIT}}

test seq_check-garbled-2 {a constraint table of no known kind (recovery_falling), one given twice and a min_pulse_width with two indices are errors naming the table} -body {
    set out {}
    set path [::shoal::test::seq_check::hand_with {timing_type : recovery_rising;} {timing_type : recovery_falling;}]
    lappend out [catch {::shoal::test::seq_check::planned $path} message options] [dict get $options -errorcode] \
        [string match "*sg13g2_dfrbp_1 RESET_B recovery_falling rise_constraint (related_pin CLK) is no constraint table of a known kind*" $message]
    set path [::shoal::test::seq_check::hand_with {timing_type : removal_rising;} {timing_type : recovery_rising;}]
    lappend out [catch {::shoal::test::seq_check::planned $path} message options] [dict get $options -errorcode]
    set path [::shoal::test::seq_check::hand_with "          index_1 (\"0.02, 0.08\");\n          values (\"0.081, 0.089\");" \
                  "          index_1 (\"0.02, 0.08\");\n          index_2 (\"0.02\");\n          values (\"0.081\", \"0.089\");"]
    lappend out [catch {::shoal::test::seq_check::planned $path} message options] [dict get $options -errorcode]
} -result {1 {SHOAL SEQ_CHECK UNKNOWN_KIND} 1 1 {SHOAL SEQ_CHECK TWICE} 1 {SHOAL SEQ_CHECK DIMENSIONS}}

# Check the worst and the report

test seq_check-worst-1 {errors of -3, +2 and +1 ps on setup and +1.5 ps on hold, in both orders: setup's -3 ps first by its size, then +2, +1; hold's one row after} -body {
    set rows [list [::shoal::test::seq_check::row setup_rising rise_constraint 2] \
                  [::shoal::test::seq_check::row setup_rising fall_constraint -3] \
                  [::shoal::test::seq_check::row setup_rising rise_constraint 1] \
                  [::shoal::test::seq_check::row hold_rising rise_constraint 1.5]]
    set out {}
    foreach given [list $rows [lreverse $rows]] {
        lappend out [lmap row [::shoal::seq_check::order $given] {list [dict get $row timing_type] [dict get $row error_ps]}] \
            [dict map {type row} [::shoal::seq_check::worst $given] {dict get $row error_ps}]
    }
    set out
} -result {{{setup_rising -3} {setup_rising 2} {setup_rising 1} {hold_rising 1.5}} {setup_rising -3 hold_rising 1.5} {{hold_rising 1.5} {setup_rising -3} {setup_rising 2} {setup_rising 1}} {hold_rising 1.5 setup_rising -3}}

test seq_check-worst-2 {a +3.1 against a -3 ps error, both orders: +3.1 is the worst} -body {
    set a [::shoal::test::seq_check::row setup_rising rise_constraint 3.1]
    set b [::shoal::test::seq_check::row setup_rising fall_constraint -3]
    list [dict get [::shoal::seq_check::worst [list $a $b]] setup_rising error_ps] \
        [dict get [::shoal::seq_check::worst [list $b $a]] setup_rising error_ps]
} -result {3.1 3.1}

test seq_check-misses-1 {misses gives the rows that do not pass, in order} -body {
    set rows [list [::shoal::test::seq_check::row setup_rising rise_constraint 1 0] \
                  [::shoal::test::seq_check::row setup_rising fall_constraint 2 1] \
                  [::shoal::test::seq_check::row hold_rising rise_constraint 3 0]]
    ::shoal::test::seq_check::column [::shoal::seq_check::misses $rows] error_ps
} -result {1 3}

test seq_check-row-line-1 {one console line: the point, the table, fresh and error, the bound, the probes and the verdict} -body {
    ::shoal::seq_check::row_line [::shoal::test::seq_check::row setup_rising rise_constraint -1.25 0]
} -result {typ_1p20V_25C D setup_rising rise_constraint at 20 ps, CLK 22.5 ps: table 48.75 ps, fresh 50.00 ps, error -1.25 ps (-2.50%), bound 2.50 ps, minus fail, plus pass: miss}

test seq_check-report-1 {the report of the hand Liberty: its heading, what ran, nine rows with each timing_type's largest error first, and the count} -body {
    ::shoal::test::seq_check::with_stubs {
        dict set ::shoal::test::seq_check::fresh setup fall_constraint 41.5
        set lines [::shoal::seq_check::report [::shoal::test::seq_check::judge]]
    }
    set table [lsearch -all -inline -glob $lines "| typ_1p20V_25C *"]
    set order [lmap line $table {
        lassign [lmap cell [split $line |] {string trim $cell}] - - pin - type name
        list $pin $type $name
    }]
    list [lindex $lines 0] \
        [string match "*a third of the way into the last interval*within 5% of the fresh value or 2 ps*minus and plus its bound*" \
             [lindex $lines 2]] \
        [llength $table] $order [lindex $table 0] [lindex $lines end]
} -result {{## Flip-flop constraints off the grid} 1 9 {{RESET_B min_pulse_width fall_constraint} {CLK min_pulse_width rise_constraint} {CLK min_pulse_width fall_constraint} {D setup_rising fall_constraint} {D setup_rising rise_constraint} {D hold_rising fall_constraint} {D hold_rising rise_constraint} {RESET_B recovery_rising rise_constraint} {RESET_B removal_rising rise_constraint}} {| typ_1p20V_25C | RESET_B | RESET_B | min_pulse_width | fall_constraint |  | 40 |  | 83.67 | 84.20 | -0.53 | -0.63 | 4.18 | fail | pass | pass |} {Passed 8 of 9 tables; missed 1.}}

test seq_check-report-2 {no row and no absent PVT is an error; no row with an absent PVT names it} -body {
    list [catch {::shoal::seq_check::report {}} message options] [dict get $options -errorcode] \
        [lindex [::shoal::seq_check::report {} {slow_1p08V_125C}] end]
} -result {1 {SHOAL SEQ_CHECK NO_ROW} {The Liberty of slow_1p08V_125C holds no sg13g2_dfrbp_1, so nothing was checked there.}}

# Check one table through ngspice

test seq_check-ngspice-1 {the hand Liberty's setup_rising rise_constraint at typ through ngspice: one row, and each probe's verdict agrees with the fresh bisection's value on its side} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch pool] -workers 2]
} -body {
    set all [::shoal::test::seq_check::planned]
    set one [lmap t $all {
        expr {[dict get $t timing_type] eq "setup_rising" && [dict get $t table] eq "rise_constraint" ? $t : [continue]}
    }]
    if {[llength $one] != 1} {
        error "[llength $one] setup_rising rise_constraint tables in the hand Liberty, not one"
    }
    set ::shoal::char::counts [dict create ran 0 hit 0]
    set start [clock milliseconds]
    set rows [::shoal::seq_check::measure typ_1p20V_25C [::shoal::seq::context typ_1p20V_25C sg13g2_dfrbp_1] $one]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "seq_check-ngspice-1: [dict get $::shoal::char::counts ran] ngspice runs,\
        [dict get $::shoal::char::counts hit] cached, [format %.1f $wall] s wall on 2 workers"
    set row [lindex $rows 0]
    puts "seq_check-ngspice-1: [::shoal::seq_check::row_line $row]"

    # Expect each probe to fail below the fresh value and pass at or above it, leaving out
    # the bisection's 0.1 ps resolution around it
    set fresh [dict get $row fresh_ps]
    set agree {}
    foreach side {minus plus} sign {-1 1} {
        set x [expr {[dict get $row table_ps] + $sign * [dict get $row bound_ps]}]
        if {$x >= $fresh} {
            lappend agree [expr {[dict get $row $side] eq "pass"}]
        } elseif {$x < $fresh - 0.1} {
            lappend agree [expr {[dict get $row $side] eq "fail"}]
        } else {
            lappend agree 1
        }
    }
    list [llength $rows] [string is double -strict $fresh] $agree [dict get $row pass] \
        [expr {[dict get $row pass] == ([dict get $row within] && [dict get $row minus] eq "fail" && [dict get $row plus] eq "pass")}]
} -cleanup {
    set ::shoal::char::pool_opts {}
} -match glob -result {1 1 {1 1} * 1}

cleanupTests
