# Input edge tests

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

namespace eval ::shoal::test::waveform {
    variable spec [::shoal::test::path specs waveform.spec]
    variable toml [::shoal::test::path signoff shoal.toml]
    # Thresholds as the kit's typ_1p20V_25C header: 50% delay points, 20/80 slews, derate 1
    variable kit_th {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1}
    # The hand waveform: 20% at 1, 80% at 2, the full swing at 4
    variable hand {{0 0} {1 0.2} {2 0.8} {4 1}}
}

# Crossing times in s of a straight ramp through 0 at 0 and the full swing at 100 ps
proc ::shoal::test::waveform::ramp_times {} {
    set out {}
    foreach share $::shoal::waveform::shares {
        lappend out [expr {$share * 100e-12}]
    }
    return $out
}

# A context of thresholds, with a waveform unless it is {}
proc ::shoal::test::waveform::ctx {waveform args} {
    variable kit_th
    set ctx [dict create thresholds [dict merge $kit_th $args]]
    if {$waveform ne {}} {
        dict set ctx waveform $waveform
    }
    return $ctx
}

proc ::shoal::test::waveform::times {points} {
    set out {}
    foreach p $points {
        lappend out [format %.6g [lindex $p 0]]
    }
    return $out
}

# The committed spec's points
proc ::shoal::test::waveform::committed {} {
    variable spec
    return [::shoal::spec::get $spec [::shoal::spec::read $spec] waveform]
}

# The points of the line 'waveform = [[t, s], ...]' in the [models] table of the sign-off
# configuration
proc ::shoal::test::waveform::toml_points {path} {
    set table {}
    set found {}
    foreach line [split [::shoal::test::read $path] \n] {
        if {[regexp {^\s*\[+([^]]*)\]+\s*$} $line - name]} {
            set table [string trim $name]
            continue
        }
        if {$table eq "models" && [regexp {^\s*waveform\s*=\s*(\[.*\])\s*$} $line - value]} {
            if {$found ne {}} {
                error "$path: \[models\] holds waveform twice"
            }
            set found $value
        }
    }
    if {$found eq {}} {
        error "$path: no line 'waveform = ...' under \[models\]"
    }
    set points {}
    foreach {- t s} [regexp -all -inline {\[\s*([^][,\s]+)\s*,\s*([^][,\s]+)\s*\]} $found] {
        lappend points [list $t $s]
    }
    return $points
}

# Normalise measured crossing times

test waveform-normalise-ramp-1 {straight ramp, crossing at share * 100 ps: times (share - 0.5)/0.6, ends -0.5/0.6 = -0.8333 and +0.8333 (hand)} -body {
    set u [::shoal::waveform::normalise [::shoal::test::waveform::ramp_times] ramp]
    set out {}
    foreach v $u {
        lappend out [format %.4f $v]
    }
    set out
} -result {-0.8333 -0.8000 -0.7500 -0.6667 -0.5000 -0.3333 -0.1667 0.0000 0.1667 0.3333 0.5000 0.6667 0.7500 0.8000 0.8333}

test waveform-normalise-count-1 {12 crossing times for the 13 shares is an error} -body {
    ::shoal::waveform::normalise [lrange [::shoal::test::waveform::ramp_times] 0 end-1] ramp
} -returnCodes error -result {ramp: 12 crossing times for 13 shares}

test waveform-normalise-nan-1 {a NaN crossing time is an error naming it} -body {
    ::shoal::waveform::normalise [lreplace [::shoal::test::waveform::ramp_times] 3 3 NaN] ramp
} -returnCodes error -result {ramp: crossing time 'NaN' is not a number}

test waveform-normalise-text-1 {a crossing time of text ('failed') is an error naming it} -body {
    ::shoal::waveform::normalise [lreplace [::shoal::test::waveform::ramp_times] 3 3 failed] ramp
} -returnCodes error -result {ramp: crossing time 'failed' is not a number}

test waveform-normalise-order-1 {40% crossed at 30 ps and 30% at 40 ps: an error naming both shares} -body {
    set t [::shoal::test::waveform::ramp_times]
    ::shoal::waveform::normalise [lreplace $t 4 5 [lindex $t 5] [lindex $t 4]] ramp
} -returnCodes error -result {ramp: the share 0.4 is crossed before 0.3}

test waveform-normalise-slew-1 {80% crossed at 20 ps and 20% at 80 ps (a reversed ramp) is an error} -body {
    set t {}
    foreach share $::shoal::waveform::shares {
        lappend t [expr {(1.0 - $share) * 100e-12}]
    }
    ::shoal::waveform::normalise $t ramp
} -returnCodes error -result {ramp: 80% is not crossed after 20%}

test waveform-normalise-slew-2 {80% crossed at the same time as 20% is an error} -body {
    set t [::shoal::test::waveform::ramp_times]
    ::shoal::waveform::normalise [lreplace $t 9 9 [lindex $t 3]] ramp
} -returnCodes error -result {ramp: 80% is not crossed after 20%}

# Combine the two edges

namespace eval ::shoal::test::waveform {
    # Rise (share - 0.5)/0.6, fall twice that plus 0.0008: the mean is (share - 0.5) * 2.5
    # + 0.0004, which the thousandth rounds away
    variable rise [::shoal::waveform::normalise [ramp_times] ramp]
    variable fall [lmap u $rise {expr {2.0 * $u + 0.0008}}]
}

test waveform-shape-1 {mean of rise u and fall 2u + 0.0008 is 1.5u + 0.0004: (share - 0.5) * 2.5 to a thousandth, shares 0 and 1 at the ends} -body {
    ::shoal::waveform::shape $::shoal::test::waveform::rise $::shoal::test::waveform::fall
} -result {{-1.250 0} {-1.200 0.02} {-1.125 0.05} {-1.000 0.1} {-0.750 0.2} {-0.500 0.3} {-0.250 0.4} {0.000 0.5} {0.250 0.6} {0.500 0.7} {0.750 0.8} {1.000 0.9} {1.125 0.95} {1.200 0.98} {1.250 1}}

test waveform-shape-2 {the edges swapped give the same shape} -body {
    string equal [::shoal::waveform::shape $::shoal::test::waveform::fall $::shoal::test::waveform::rise] \
        [::shoal::waveform::shape $::shoal::test::waveform::rise $::shoal::test::waveform::fall]
} -result 1

# Write the spec text

test waveform-text-1 {the first line names the generator and the run; the waveform key reads back as the same points} -body {
    set shape [::shoal::waveform::shape $::shoal::test::waveform::rise $::shoal::test::waveform::fall]
    set text [::shoal::waveform::text $shape "bin/shoal waveform -pvt typ_1p20V_25C -cell sg13g2_inv_1" 0123456789abcdef]
    set path [::shoal::test::write [file join [::shoal::test::scratch text] waveform.spec] $text]
    set back [::shoal::spec::get $path [::shoal::spec::read $path] waveform]
    list [string match "# *generated by bin/shoal waveform -pvt typ_1p20V_25C -cell sg13g2_inv_1, run 0123456789abcdef;*" \
              [lindex [split $text \n] 0]] \
        [llength $back] [::shoal::test::same_numbers $back $shape]
} -result {1 15 1}

# Scale the waveform to a slew

test waveform-char-shape-hand-1 {hand waveform, 20/80, derate 1, 80 ps: 20% to 80% is 1 unit, so 80 ps a unit: times 0 80 160 320 ps} -body {
    set ctx [::shoal::test::waveform::ctx $::shoal::test::waveform::hand]
    list [::shoal::test::waveform::times [::shoal::char::shape $ctx 80 rise]] \
        [::shoal::test::waveform::times [::shoal::char::shape $ctx 80 fall]]
} -result {{0 80 160 320} {0 80 160 320}}

test waveform-char-shape-hand-2 {derate 0.5: 40 ps between 20% and 80%, times 0 40 80 160 ps} -body {
    set ctx [::shoal::test::waveform::ctx $::shoal::test::waveform::hand slew_derate_from_library 0.5]
    ::shoal::test::waveform::times [::shoal::char::shape $ctx 80 rise]
} -result {0 40 80 160}

test waveform-char-shape-hand-3 {straight ramp, 10/90 on the fall edge: 0.8 of the swing in 80 ps, full swing 100 ps; the rise edge at 20/80 133.33 ps} -body {
    set ctx [::shoal::test::waveform::ctx {{0 0} {1 1}} slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90]
    list [::shoal::test::waveform::times [::shoal::char::shape $ctx 80 fall]] \
        [::shoal::test::waveform::times [::shoal::char::shape $ctx 80 rise]]
} -result {{0 100} {0 133.333}}

test waveform-char-shape-hand-4 {no waveform is the straight ramp: 80 ps at 20/80 is 0 to 133.33 ps} -body {
    ::shoal::test::waveform::times [::shoal::char::shape [::shoal::test::waveform::ctx {}] 80 rise]
} -result {0 133.333}

test waveform-char-ramp-1 {char::ramp is the last time of char::shape: 320 ps (hand waveform), 100 ps (ramp at 10/90), 133.33 ps (no waveform)} -body {
    set out {}
    foreach ctx [list [::shoal::test::waveform::ctx $::shoal::test::waveform::hand] \
                     [::shoal::test::waveform::ctx {{0 0} {1 1}} slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90] \
                     [::shoal::test::waveform::ctx {}]] {
        set ramp [::shoal::char::ramp $ctx 80 fall]
        lappend out [format %.6g $ramp] [expr {$ramp == [lindex [::shoal::char::shape $ctx 80 fall] end 0]}]
    }
    set out
} -result {320 1 100 1 133.333 1}

test waveform-char-shape-fall-1 {fall thresholds 10/70, hand waveform, 55 ps: the falling voltage crosses 70% at share 0.3 (unit 7/6) and 10% at share 0.9 (unit 3), 11/6 units apart, so 30 ps a unit: times 0 30 60 120 ps} -body {
    set ctx [::shoal::test::waveform::ctx $::shoal::test::waveform::hand \
        slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 70]
    set points [::shoal::char::shape $ctx 55 fall]
    list [::shoal::test::waveform::times $points] \
        [format %.6g [expr {[::shoal::char::crossing $points 0.9] - [::shoal::char::crossing $points 0.3]}]]
} -result {{0 30 60 120} 55}

test waveform-char-shape-rise-1 {rise thresholds 10/70, hand waveform, 55 ps: 10% at unit 0.5 and 70% at unit 11/6, 4/3 units apart, so 41.25 ps a unit} -body {
    set ctx [::shoal::test::waveform::ctx $::shoal::test::waveform::hand \
        slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 70]
    set points [::shoal::char::shape $ctx 55 rise]
    list [::shoal::test::waveform::times $points] \
        [format %.6g [expr {[::shoal::char::crossing $points 0.7] - [::shoal::char::crossing $points 0.1]}]]
} -result {{0 41.25 82.5 165} 55}

test waveform-char-shape-committed-1 {committed waveform, kit thresholds: crossing(0.8) - crossing(0.2) of the scaled edge is the slew, 10 and 1440 ps, both edges} -body {
    set ctx [::shoal::char::context typ_1p20V_25C sg13g2_inv_1]
    dict set ctx waveform [::shoal::test::waveform::committed]
    set out {}
    foreach slew {10 1440} {
        foreach dir {rise fall} {
            set points [::shoal::char::shape $ctx $slew $dir]
            set width [expr {[::shoal::char::crossing $points 0.8] - [::shoal::char::crossing $points 0.2]}]
            lappend out $slew $dir [::shoal::test::near $width [expr {$slew * [dict get $ctx thresholds slew_derate_from_library]}] 1e-9]
        }
    }
    set out
} -result {10 rise 1 10 fall 1 1440 rise 1 1440 fall 1}

# Refuse an unsound waveform

test waveform-points-one-1 {one point is an error} -body {
    ::shoal::char::waveform_points [::shoal::test::waveform::ctx {{0 0}}]
} -returnCodes error -result {specs/waveform.spec: key 'waveform' has 1 points, not two or more}

test waveform-points-time-1 {a time that does not rise (1 after 1) is an error naming the point} -body {
    ::shoal::char::waveform_points [::shoal::test::waveform::ctx {{0 0} {1 0.5} {1 0.7} {2 1}}]
} -returnCodes error -result {specs/waveform.spec: key 'waveform': point '1 0.7' does not rise in time and share after '1 0.5'}

test waveform-points-share-1 {a share that does not rise (0.5 after 0.5) is an error naming the point} -body {
    ::shoal::char::waveform_points [::shoal::test::waveform::ctx {{0 0} {1 0.5} {2 0.5} {3 1}}]
} -returnCodes error -result {specs/waveform.spec: key 'waveform': point '2 0.5' does not rise in time and share after '1 0.5'}

test waveform-points-first-1 {a first share of 0.1 is an error} -body {
    ::shoal::char::waveform_points [::shoal::test::waveform::ctx {{0 0.1} {1 1}}]
} -returnCodes error -result {specs/waveform.spec: key 'waveform' runs from share 0.1 to 1, not from 0 to 1}

test waveform-points-last-1 {a last share of 0.9 is an error} -body {
    ::shoal::char::waveform_points [::shoal::test::waveform::ctx {{0 0} {1 0.9}}]
} -returnCodes error -result {specs/waveform.spec: key 'waveform' runs from share 0 to 0.9, not from 0 to 1}

test waveform-points-three-1 {a point of three numbers is an error naming it} -body {
    ::shoal::char::waveform_points [::shoal::test::waveform::ctx {{0 0} {1 0.5 2} {2 1}}]
} -returnCodes error -result {specs/waveform.spec: key 'waveform' holds '1 0.5 2', not {time share}}

test waveform-points-text-1 {a point of text is an error naming it} -body {
    ::shoal::char::waveform_points [::shoal::test::waveform::ctx {{0 0} {half 0.5} {2 1}}]
} -returnCodes error -result {specs/waveform.spec: key 'waveform' holds 'half 0.5', not two numbers}

# Hold the committed copies equal

test waveform-committed-toml-1 {specs/waveform.spec and waveform under [models] of signoff/shoal.toml hold the same 15 points} -body {
    set spec [::shoal::test::waveform::committed]
    set toml [::shoal::test::waveform::toml_points $::shoal::test::waveform::toml]
    list [llength $spec] [::shoal::test::same_numbers $toml $spec]
} -result {15 1}

test waveform-committed-sound-1 {the committed waveform passes waveform_points, runs from share 0 to 1, and has 20% to 80% one unit apart} -body {
    set points [::shoal::char::waveform_points [::shoal::test::waveform::ctx [::shoal::test::waveform::committed]]]
    list [lindex $points 0 1] [lindex $points end 1] \
        [format %.3f [expr {[::shoal::char::crossing $points 0.8] - [::shoal::char::crossing $points 0.2]}]]
} -result {0 1 1.000}

# Build the chain deck

test waveform-deck-1 {inv_1's six-stage chain: 13 falling measures on n3 and 13 rising on n4, 20% at 0.96 V falling and 0.24 V rising} -body {
    set ctx [::shoal::char::context typ_1p20V_25C sg13g2_inv_1]
    set chain [::shoal::paths::chain $ctx [lindex [dict get $ctx cellspec arcs] 0]]
    set deck [::shoal::waveform::deck $ctx $chain]
    list [regexp -all -line {^\.meas tran fall_\d+ when v\(n3\)=} $deck] \
        [regexp -all -line {^\.meas tran rise_\d+ when v\(n4\)=} $deck] \
        [regexp -line {^\.meas tran fall_4 when v\(n3\)=0.96 fall=1$} $deck] \
        [regexp -line {^\.meas tran rise_4 when v\(n4\)=0.24 rise=1$} $deck] \
        [lindex [split [string trim $deck] \n] end]
} -result {13 13 1 1 .end}

test waveform-deck-sense-1 {buf_8's chain is not inverting: an error naming the cell} -body {
    set ctx [::shoal::char::context typ_1p20V_25C sg13g2_buf_8]
    set chain [::shoal::paths::chain $ctx [lindex [dict get $ctx cellspec arcs] 0]]
    ::shoal::waveform::deck $ctx $chain
} -returnCodes error -result {waveform: the chain of sg13g2_buf_8 must be inverting and of six stages or more}

test waveform-deck-stages-1 {inv_1's chain cut to five stages is an error naming the cell} -body {
    set ctx [::shoal::char::context typ_1p20V_25C sg13g2_inv_1]
    set chain [::shoal::paths::chain $ctx [lindex [dict get $ctx cellspec arcs] 0]]
    dict set chain stages 5
    ::shoal::waveform::deck $ctx $chain
} -returnCodes error -result {waveform: the chain of sg13g2_inv_1 must be inverting and of six stages or more}

# Measure the edge again in ngspice

test waveform-measure-1 {the inv_1 chain at typ_1p20V_25C gives the committed shape, time for time to a thousandth} -setup {
    set ::shoal::char::pool_opts [list -dir [::shoal::test::scratch measure] -workers 2]
} -body {
    puts "waveform-measure-1: measuring the sg13g2_inv_1 chain at typ_1p20V_25C"
    set shape [dict get [::shoal::waveform::measure typ_1p20V_25C sg13g2_inv_1] shape]
    set committed [::shoal::test::waveform::committed]
    set out [llength $shape]
    foreach p $shape c $committed {
        if {[lindex $p 1] != [lindex $c 1] || [lindex $p 0] ne [lindex $c 0]} {
            lappend out "share [lindex $c 1]: measured {$p}, committed {$c}"
        }
    }
    set out
} -cleanup {
    set ::shoal::char::pool_opts {}
} -result 15

cleanupTests
