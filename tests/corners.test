# Joint corner run tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
# Send progress lines to stdout, since tcltest counts output on stderr as an error
set ::shoal::pool::progress stdout
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::corners {
    variable stack [::shoal::stack::load]
    variable specfile [::shoal::path specs corners.spec]
    variable settings [::shoal::corner::settings $specfile {Metal2 Metal3}]
    variable structures {{1x/1x 1 1} {1x/4x 1 4} {4x/1x 4 1}}
    variable dir [::shoal::test::scratch corners_run]

    # Run three Metal2 structures at 30 samples, a count small enough for the tests
    puts "corners.test: Metal2 1x/1x, 1x/4x and 4x/1x at 30 samples"
    variable result [::shoal::corner::layer $stack Metal2 $settings 30 -structures $structures \
                         -dir $dir -workers 2]
    variable rows [::shoal::corner::rows $stack $result [dict get $settings temperatures]]
}

# Rows of one structure and RC corner, one a temperature
proc ::shoal::test::corners::pick {structure rc} {
    variable rows
    return [lmap row $rows {
        if {[dict get $row structure] ne $structure || ![string match ${rc}_* [dict get $row corner]]} continue
        set row
    }]
}

# A spec file with one replacement in the shipped one
proc ::shoal::test::corners::spec {from to} {
    variable specfile
    set text [::shoal::readfile $specfile]
    if {[string first $from $text] < 0} {
        error "test spec: '$from' is not in $specfile"
    }
    set path [file join [::shoal::test::scratch spec] corners.spec]
    ::shoal::test::write $path [string map [list $from $to] $text]
    return $path
}

# Table

test corners-rows-1 {each structure has 12 rows: typ, cmax and cmin at -40, 25, 125 and 150 C} -body {
    set names [lsort -unique [lmap row $::shoal::test::corners::rows {dict get $row corner}]]
    list [llength $::shoal::test::corners::rows] $names
} -result {36 {cmax_125c cmax_150c cmax_25c cmax_m40c cmin_125c cmin_150c cmin_25c cmin_m40c typ_125c typ_150c typ_25c typ_m40c}}

test corners-outer-1 {Metal2 1x/1x: each outer wire's own Cg exceeds the victim's at typ, cmax and cmin} -body {
    set out {}
    foreach rc {typ cmax cmin} {
        set row [lindex [::shoal::test::corners::pick 1x/1x $rc] 0]
        puts "corners-outer-1: $rc Cg [format %.5f [dict get $row Cg_point]], Cg_left [format %.5f [dict get $row Cg_left]],\
            Cg_right [format %.5f [dict get $row Cg_right]] fF/um"
        lappend out [expr {[dict get $row Cg_left] > [dict get $row Cg_point] && [dict get $row Cg_right] > [dict get $row Cg_point]}]
    }
    set out
} -result {1 1 1}

test corners-sides-1 {Metal2 1x/4x has Cc_left above Cc_right at every corner, and 4x/1x the reverse} -body {
    set out {}
    foreach row $::shoal::test::corners::rows {
        set left [dict get $row Cc_left]
        set right [dict get $row Cc_right]
        switch -- [dict get $row structure] {
            1x/4x {lappend out [expr {$left > $right}]}
            4x/1x {lappend out [expr {$right > $left}]}
        }
    }
    set row [lindex [::shoal::test::corners::pick 1x/4x cmax] 0]
    puts "corners-sides-1: 1x/4x cmax Cc_left [format %.5f [dict get $row Cc_left]], Cc_right [format %.5f [dict get $row Cc_right]] fF/um"
    list [llength $out] [lsort -unique $out]
} -result {24 1}

test corners-mirror-1 {Metal2 1x/4x and 4x/1x solve mirror images at their points: the sides swap} -body {
    set a [lindex [::shoal::test::corners::pick 1x/4x cmax] 0]
    set b [lindex [::shoal::test::corners::pick 4x/1x cmax] 0]
    list [expr {abs([dict get $a Cc_left_point] - [dict get $b Cc_right_point]) < 1e-9}] \
        [expr {abs([dict get $a Cg_left] - [dict get $b Cg_right]) < 1e-9}]
} -result {1 1}

# Largest gap between the kM and km of two structures
proc ::shoal::test::corners::mirror_gap {a b} {
    set gap 0.0
    foreach side {max min} {
        set gap [expr {max($gap, abs([dict get $a joint $side k] - [dict get $b joint $side k]))}]
    }
    return $gap
}

test corners-mirror-2 {antithetic offsets: Metal2 1x/4x and 4x/1x give kM and km equal within 1e-9 at 30 draws} -body {
    set structures [dict get $::shoal::test::corners::result structures]
    set gap [::shoal::test::corners::mirror_gap [dict get $structures 1x/4x] [dict get $structures 4x/1x]]
    foreach side {max min} label {kM km} {
        puts "corners-mirror-2: $label 1x/4x [format %.9f [dict get $structures 1x/4x joint $side k]],\
            4x/1x [format %.9f [dict get $structures 4x/1x joint $side k]]"
    }
    puts "corners-mirror-2: largest gap [format %.2e $gap]"
    expr {$gap < 1e-9}
} -result 1

test corners-mirror-3 {planted case: one -M solve of 1x/4x replaced by a solve at a fresh M fails the mirror test} -body {
    set stack $::shoal::test::corners::stack
    set settings $::shoal::test::corners::settings
    set structure [dict get $::shoal::test::corners::result structures 1x/4x]
    lassign [::shoal::corner::samples $stack Metal2 $settings 30] - sigma joint

    # Solve draw 7 at a fresh offset, drawn from another seed
    set draw 6
    lassign [lindex $joint $draw] W T H
    set fresh [expr {[lindex $sigma 3] * [lindex [::shoal::sample::normal 4242 1] 0]}]
    set jobs [dict create fresh [::shoal::sample::job $stack Metal2 1 4 [list $W $T $H $fresh]]]
    set solved [::shoal::sample::solve $jobs -workers 1 -dir $::shoal::test::corners::dir -label "fresh offset"]
    set C4 [dict get $structure C4]
    lset C4 $draw 1 [dict get $solved fresh Ctot]

    # Work out 1x/4x again on the changed set
    set points [dict create max [dict get $structure splits max] min [dict get $structure splits min]]
    dict set structure joint [::shoal::corner::joint [dict get $structure C3] $C4 $points \
                                  [dict get $::shoal::test::corners::result resamples]]
    set gap [::shoal::test::corners::mirror_gap $structure \
                 [dict get $::shoal::test::corners::result structures 4x/1x]]
    puts "corners-mirror-3: M [format %.5f $fresh] um in place of -M at draw [expr {$draw + 1}]: largest gap [format %.2e $gap]"
    expr {$gap > 1e-9}
} -result 1

test corners-antithetic-1 {each draw is solved at +M and -M on the same W, T and H, so M has no covariance with them} -body {
    lassign [::shoal::corner::samples $::shoal::test::corners::stack Metal2 $::shoal::test::corners::settings 30] \
        - - joint aligned opposed
    set same 1
    set sums {0.0 0.0 0.0 0.0}
    foreach plus $joint zero $aligned minus $opposed {
        lassign $plus W T H M
        if {[lrange $minus 0 2] ne [lrange $plus 0 2] || [lindex $minus 3] != -$M ||
            [lrange $zero 0 2] ne [lrange $plus 0 2] || [lindex $zero 3] != 0.0} {
            set same 0
        }

        # Add each draw's two solves first, which cancel exactly
        set Mminus [lindex $minus 3]
        foreach i {0 1 2} value [list $W $T $H] {
            lset sums $i [expr {[lindex $sums $i] + ($M * $value + $Mminus * $value)}]
        }
        lset sums 3 [expr {[lindex $sums 3] + ($M + $Mminus)}]
    }
    puts "corners-antithetic-1: sums of M W, M T, M H and M over the 4-variable set: $sums"
    list $same $sums
} -result {1 {0.0 0.0 0.0 0.0}}

test corners-scale-1 {at cmax and cmin the written split sums to Cmax and Cmin of the 3-variable set} -body {
    set out {}
    foreach {rc side} {cmax Cmax cmin Cmin} {
        foreach structure {1x/1x 1x/4x 4x/1x} {
            set row [lindex [::shoal::test::corners::pick $structure $rc] 0]
            set bound [dict get $::shoal::test::corners::result structures $structure joint $side]
            set sum [expr {[dict get $row Cg] + [dict get $row Cc_left] + [dict get $row Cc_right]}]
            lappend out [expr {abs($sum - $bound) < 1e-12 * $bound}]
        }
    }
    lsort -unique $out
} -result 1

test corners-fresh-1 {a fresh solve at the recorded cmax geometry of 1x/4x gives the unscaled split and the aggressors' Cg} -body {
    set row [lindex [::shoal::test::corners::pick 1x/4x cmax] 0]
    set section [::shoal::fd::cross_section $::shoal::test::corners::stack Metal2 -left 1 -right 4 \
                     -width [dict get $row W] -thickness [dict get $row T] -height [dict get $row H] -offset [dict get $row M]]
    set fresh [::shoal::fd::capacitance $section -matrix 1]
    set worst 0.0
    foreach {name column} {Cg Cg_point Cc_left Cc_left_point Cc_right Cc_right_point Cg_left Cg_left Cg_right Cg_right} {
        set worst [expr {max($worst, abs([dict get $fresh $name] - [dict get $row $column]) / [dict get $fresh $name])}]
    }
    puts "corners-fresh-1: worst relative difference [format %.2e $worst] against the table's 6 decimals"
    # The table keeps 6 decimals of values near 0.01 to 0.1 fF/um, so allow 1e-4 relative
    expr {$worst < 1e-4}
} -result 1

test corners-r-1 {R at cmax_125c of 1x/1x equals RPSQ x (T_nom / T) / W x (1 + TC1 (125 - 26.85)) by hand} -body {
    set row [lindex [::shoal::test::corners::pick 1x/1x cmax] 2]
    set hand [expr {0.088 * (0.49 / [dict get $row T]) / [dict get $row W] * (1 + 3500e-6 * (125 - 26.85))}]
    puts "corners-r-1: [dict get $row corner] R [format %.6f [dict get $row R]] ohm/um, by hand [format %.6f $hand]"
    list [dict get $row corner] [expr {abs([dict get $row R] - $hand) < 1e-12}]
} -result {cmax_125c 1}

test corners-typ-1 {typ is the nominal geometry, the LEF WIDTH plus the width bias, with k 1} -body {
    set row [lindex [::shoal::test::corners::pick 1x/1x typ] 0]
    list [format %.4f [dict get $row W]] [dict get $row T] [dict get $row H] [dict get $row M] [dict get $row k] [dict get $row unresolved]
} -result {0.1840 0.49 0.5 0.0 1.0 0}

# Cache

# The first run solved 3 structures x 30 draws x 3 offsets and 9 points
test corners-cache-1 {a second run, with the corner arithmetic changed, solves nothing and reads every result from the cache} -body {
    rename ::shoal::corner::joint ::shoal::corner::joint_before_test
    proc ::shoal::corner::joint {args} {
        set out [joint_before_test {*}$args]
        dict set out changed 1
        return $out
    }
    try {
        set again [::shoal::corner::layer $::shoal::test::corners::stack Metal2 $::shoal::test::corners::settings 30 \
                       -structures $::shoal::test::corners::structures -dir $::shoal::test::corners::dir -workers 2]
    } finally {
        rename ::shoal::corner::joint {}
        rename ::shoal::corner::joint_before_test ::shoal::corner::joint
    }
    puts "corners-cache-1: first run [dict get $::shoal::test::corners::result counts], second [dict get $again counts]"
    list [dict get $::shoal::test::corners::result counts] [dict get $again counts] \
        [dict get $again structures 1x/4x joint changed]
} -result {{ran 279 hit 0} {ran 0 hit 279} 1}

# Settings

test corners-settings-1 {the shipped spec gives each layer its width bias and four sigmas with sources} -body {
    set layer [dict get $::shoal::test::corners::settings layers Metal2]
    list [dict get $layer bias] [dict get $layer sigma] [lsort [dict keys [dict get $layer sources]]] \
        [dict get $::shoal::test::corners::settings temperatures] [dict get $::shoal::test::corners::settings samples]
} -result {-0.016 {0.01333 0.02784 0.03431 0.005} {H M T W width_bias} {-40 25 125 150} {ci 200 full 3000}}

test corners-settings-2 {a missing sigma, a sigma of 0, a wrong unit and a sigma with no source are errors naming the key} -body {
    set m3 {value 0.005 unit um source {An assumption of its own, as for Metal2: a 3 sigma of 15 nm.}}
    set w3 {value 0.01333 unit um source {SG13G2 Process Specification Rev. 1.2, section 2.13, DWMET3 min -56 and max 24 nm about the target -16 nm: 40 nm / 3.}}
    set out {}
    foreach {from to} [list "M \{$m3\}" {} $m3 [dict replace $m3 value 0] $w3 [dict replace $w3 unit nm] \
                           $m3 [dict replace $m3 source {}]] {
        set rc [catch {::shoal::corner::settings [::shoal::test::corners::spec $from $to] {Metal2 Metal3}} message options]
        lappend out $rc [dict get $options -errorcode] [regsub {^.*?: } $message {}]
    }
    join $out \n
} -result "1
SHOAL SPEC VALUE
key 'interconnect/assumptions/sigma/Metal3/M' is missing
1
SHOAL SPEC VALUE
key 'interconnect/assumptions/sigma/Metal3/M/value' is 0, not above 0
1
SHOAL SPEC VALUE
key 'interconnect/assumptions/sigma/Metal3/W/unit' is 'nm', not um
1
SHOAL SPEC VALUE
key 'interconnect/assumptions/sigma/Metal3/M' states no source"

test corners-settings-3 {just past each limit: 9 samples, seed -1 and 2^64, 1 resample, a repeated temperature} -body {
    set out {}
    foreach {from to} {
        {samples {ci 200 full 3000}} {samples {ci 9 full 3000}}
        {seed 9781} {seed -1}
        {seed 9781} {seed 18446744073709551616}
        {resamples 200} {resamples 1}
        {temperatures {-40 25 125 150}} {temperatures {-40 25 125 125}}
    } {
        catch {::shoal::corner::settings [::shoal::test::corners::spec $from $to] {Metal2}} message
        lappend out [regsub {^.*?: } $message {}]
    }
    join $out \n
} -result "key 'interconnect/samples/ci' is '9', not a whole number of at least 10 in decimal digits
key 'interconnect/seed' is '-1', not a whole number from 0 to 2^64 - 1
key 'interconnect/seed' is '18446744073709551616', not a whole number from 0 to 2^64 - 1
key 'interconnect/bootstrap/resamples' is '1', not a whole number of at least 2 in decimal digits
key 'interconnect/temperatures' repeats a temperature: -40 25 125 125"

test corners-settings-4 {at the limits: 10 samples, seed 0 and 2^64 - 1, 2 resamples pass} -body {
    set path [::shoal::test::corners::spec {samples {ci 200 full 3000}} {samples {ci 10 full 3000}}]
    set a [dict get [::shoal::corner::settings $path {Metal2}] samples ci]
    set b [dict get [::shoal::corner::settings [::shoal::test::corners::spec {seed 9781} {seed 0}] {Metal2}] seed]
    set c [dict get [::shoal::corner::settings [::shoal::test::corners::spec {seed 9781} {seed 18446744073709551615}] {Metal2}] seed]
    set d [dict get [::shoal::corner::settings [::shoal::test::corners::spec {resamples 200} {resamples 2}] {Metal2}] resamples]
    list $a $b $c $d
} -result {10 0 18446744073709551615 2}

test corners-settings-5 {a garbled spec and a layer without assumptions are errors} -body {
    set path [file join [::shoal::test::scratch garbled] corners.spec]
    ::shoal::test::write $path "interconnect \{temperatures \{-40 25\}\n"
    set a [catch {::shoal::corner::settings $path {Metal2}} message]
    set b [catch {::shoal::corner::settings $::shoal::test::corners::specfile {Metal4}} message2]
    list $a [string match "*not a well-formed dict*" $message] $b $message2
} -result [list 1 1 1 "[::shoal::path specs corners.spec]: key 'interconnect/assumptions/width_bias/Metal4' is missing"]

# Names and CSV

test corners-name-1 {corner temperatures are named m40c, 25c, 125c and 150c, a fraction with p} -body {
    lmap t {-40 25 125 150 12.5} {::shoal::corner::temperature_name $t}
} -result {m40c 25c 125c 150c 12p5c}

test corners-csv-1 {the table opens with comment lines and states at 150 C that the models are extrapolated} -body {
    set lines [::shoal::corner::provenance $::shoal::test::corners::stack $::shoal::test::corners::settings \
                   $::shoal::test::corners::result "run x" "bin/shoal corners"]
    set text [::shoal::corner::csv $::shoal::test::corners::rows $lines]
    set body [lmap line [split [string trim $text] \n] {if {[string match #* $line]} continue; set line}]
    set cold [dict replace $::shoal::test::corners::settings temperatures {-40 25 125}]
    set without [::shoal::corner::provenance $::shoal::test::corners::stack $cold $::shoal::test::corners::result "run x" "x"]
    list [llength $body] [lindex [split [lindex $body 0] ,] 4] [string match "*At 150 C the models are extrapolated*" $text] \
        [string match "*At 150 C*" $without] [llength [lsort -unique [lmap line $body {llength [split $line ,]}]]]
} -result {37 corner 1 0 1}

test corners-bias-1 {a width bias that leaves 1 nm of width passes, one that leaves 0 fails naming the key} -body {
    set stack $::shoal::test::corners::stack
    set width [dict get $stack layers Metal2 width]
    set near $::shoal::test::corners::settings
    dict set near layers Metal2 bias [expr {0.001 - $width}]
    set W [lindex [::shoal::corner::nominal $stack Metal2 $near] 0]
    dict set near layers Metal2 bias [expr {-$width}]
    catch {::shoal::corner::nominal $stack Metal2 $near} message options
    puts "corners-bias-1: $message"
    list [::shoal::test::near $W 0.001 1e-9] [dict get $options -errorcode] \
        [string match "*key 'interconnect/assumptions/width_bias/Metal2' is -* um, which leaves the nominal width at 0 um*" $message]
} -result {1 {SHOAL SPEC VALUE} 1}

test corners-settings-6 {samples of 012 and resamples of 0200 are refused as not decimal} -body {
    set out {}
    foreach {from to} {{samples {ci 200 full 3000}} {samples {ci 012 full 3000}} {resamples 200 seed} {resamples 0200 seed}} {
        catch {::shoal::corner::settings [::shoal::test::corners::spec $from $to] {Metal2}} message
        lappend out [regsub {^.*corners.spec: } $message {}]
    }
    join $out \n
} -result "key 'interconnect/samples/ci' is '012', not a whole number of at least 10 in decimal digits
key 'interconnect/bootstrap/resamples' is '0200', not a whole number of at least 2 in decimal digits"

# Refuse a sigma of M too small to move the wires

test corners-input-1 {the solver's geometry rounds a wire's edge to 1e-9 um: 1e-9 um stays, 4.9e-10 um rounds to 0} -body {
    list [::shoal::stack::number 1e-9] [::shoal::stack::number 4.9e-10] [::shoal::stack::number [expr {3 * 1e-12}]]
} -result {1e-09 0 0}

test corners-input-2 {-sigma_m 1e-12 and 3.3e-9 um, under the least sigma of M (3 sigma spans 10 steps of 1e-9 um), are errors naming the option and value; 3.4e-9 um is taken} -body {
    set out {}
    foreach value {1e-12 3.3e-9 3.4e-9} {
        if {[catch {::shoal::corner::offset_sigma $::shoal::test::corners::settings $value} result options]} {
            puts "corners-input-2: $value: $result"
            lappend out [dict get $options -errorcode] [string match "-sigma_m '$value' is below *" $result]
        } else {
            lappend out [lindex [dict get $result layers Metal2 sigma] 3] [lindex [dict get $result layers Metal3 sigma] 3]
        }
    }
    set out
} -result {{SHOAL USAGE VALUE} 1 {SHOAL USAGE VALUE} 1 3.4e-9 3.4e-9}

test corners-input-3 {a sigma of M given by -sigmas is named so: 0 and 1e-12 name -sigmas and the value} -body {
    set out {}
    foreach value {0 1e-12} {
        catch {::shoal::corner::offset_sigma $::shoal::test::corners::settings $value -sigmas} result options
        puts "corners-input-3: $value: $result"
        lappend out [dict get $options -errorcode] [string match "-sigmas '$value' is *" $result]
    }
    set out
} -result {{SHOAL USAGE VALUE} 1 {SHOAL USAGE VALUE} 1}

test corners-input-4 {a coefficient with SE 0 is unresolved, at k 1, above 1 and below 1; a coefficient 2 SE from 1 at the least SE above 0 is resolved} -body {
    set out {}
    foreach {k se} {1.0 0.0 1.2 0.0 0.8 0 1.2 1e-300 0.8 1e-300} {
        lappend out [::shoal::corner::resolved $k $se]
    }
    puts "corners-input-4: $out"
    set out
} -result {0 0 0 1 1}

test corners-input-5 {a spec whose sigma of M on Metal3 is 3.3e-9 um, read as 3e-9 since the spec keeps steps of 1e-9 um, is an error naming the key and value; 4e-9 um, the next step above the least sigma, is taken} -body {
    set from "M \{value 0.005 unit um source \{An assumption of its own, as for Metal2"
    set out {}
    foreach value {3.3e-9 4e-9} {
        set to [string map [list 0.005 $value] $from]
        if {[catch {::shoal::corner::settings [::shoal::test::corners::spec $from $to] {Metal2 Metal3}} result options]} {
            puts "corners-input-5: $value: $result"
            lappend out [dict get $options -errorcode] [regsub {^.*?: } $result {}]
        } else {
            lappend out [lindex [dict get $result layers Metal3 sigma] 3]
        }
    }
    set out
} -match glob -result {{SHOAL SPEC VALUE} {key 'interconnect/assumptions/sigma/Metal3/M/value' is 3e-09, below the least sigma of M, 3.33333e-09 um*} 4e-09}

cleanupTests
