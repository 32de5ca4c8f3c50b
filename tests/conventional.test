# Conventional corner tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::shoal::pool::progress stdout
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::conventional {
    # Hand split at a point, in fF/um
    variable base {Cg 0.05 Cc_left 0.10 Cc_right 0.10 Ctot 0.25}

    # Linear sensitivities in fF/um per um of move: moving the victim toward its left
    # neighbour by d adds 0.4 d to Cc_left and takes 0.3 d from Cc_right
    variable shift 0.015
}

# A split from its parts, Ctot their sum
proc ::shoal::test::conventional::split {cg left right} {
    return [dict create Cg $cg Cc_left $left Cc_right $right Ctot [expr {$cg + $left + $right}]]
}

# The moves of the hand case: widening the left spacing by d takes LEFT d from Cc_left, widening
# the right one takes RIGHT d from Cc_right, and each adds 0.1 d to Cg
proc ::shoal::test::conventional::widened {left right} {
    variable shift
    return [dict create \
        left [split [expr {0.05 + 0.1 * $shift}] [expr {0.10 - $left * $shift}] 0.10] \
        right [split [expr {0.05 + 0.1 * $shift}] 0.10 [expr {0.10 - $right * $shift}]]]
}

test conventional-max-1 {hand case: a move of 15 nm with +0.4 and -0.3 fF/um per um gives dCmax 0.0015 and kM 1.0075} -body {
    set d $::shoal::test::conventional::shift
    set moved [::shoal::test::conventional::split 0.05 [expr {0.10 + 0.4 * $d}] [expr {0.10 - 0.3 * $d}]]
    set result [::shoal::corner::shift_max $::shoal::test::conventional::base $moved]
    puts "conventional-max-1: $result"
    list [::shoal::test::near [dict get $result delta] 0.0015 1e-12] \
        [::shoal::test::near [dict get $result k] 1.0075 1e-12] \
        [::shoal::test::near [dict get $result changes Ctot] 0.6 1e-9] \
        [::shoal::test::near [dict get $result changes Cc_left] 6.0 1e-9] \
        [::shoal::test::near [dict get $result changes Cc_right] -4.5 1e-9]
} -result {1 1 1 1 1}

test conventional-min-1 {hand case: widening the left drops Ctot by 0.006 and the right by 0.0045, so dCmin takes the left and km is 0.97} -body {
    set result [::shoal::corner::shift_min $::shoal::test::conventional::base \
                    [::shoal::test::conventional::widened 0.5 0.4]]
    puts "conventional-min-1: $result"
    list [dict get $result side] [::shoal::test::near [dict get $result delta] 0.006 1e-12] \
        [::shoal::test::near [dict get $result k] 0.97 1e-12]
} -result {left 1 1}

test conventional-min-2 {the same sides given the other way round: dCmin takes the right, with the same km} -body {
    set result [::shoal::corner::shift_min $::shoal::test::conventional::base \
                    [::shoal::test::conventional::widened 0.4 0.5]]
    puts "conventional-min-2: $result"
    list [dict get $result side] [::shoal::test::near [dict get $result delta] 0.006 1e-12] \
        [::shoal::test::near [dict get $result k] 0.97 1e-12]
} -result {right 1 1}

test conventional-min-3 {the moves given in the other order of the dict pick the same side} -body {
    set moves [::shoal::test::conventional::widened 0.5 0.4]
    set reversed [dict create right [dict get $moves right] left [dict get $moves left]]
    dict get [::shoal::corner::shift_min $::shoal::test::conventional::base $reversed] side
} -result left

test conventional-eq5-1 {eq 5 puts kM,SL on Cc_left and kM,SR on Cc_right, Cg unscaled} -body {
    set result [::shoal::corner::conventional [::shoal::test::conventional::split 0.06 0.10 0.02] 1.01 1.001]
    puts "conventional-eq5-1: $result"
    list [::shoal::test::near [dict get $result Cc_left] 0.101 1e-12] \
        [::shoal::test::near [dict get $result Cc_right] 0.02002 1e-12] \
        [::shoal::test::near [dict get $result Cg] 0.06 1e-12] \
        [::shoal::test::near [dict get $result Ctot] 0.18102 1e-12]
} -result {1 1 1 1}

test conventional-eq5-2 {the sides swapped, split and coefficients, swap the figures} -body {
    set result [::shoal::corner::conventional [::shoal::test::conventional::split 0.06 0.02 0.10] 1.001 1.01]
    list [::shoal::test::near [dict get $result Cc_left] 0.02002 1e-12] \
        [::shoal::test::near [dict get $result Cc_right] 0.101 1e-12] \
        [::shoal::test::near [dict get $result Ctot] 0.18102 1e-12]
} -result {1 1 1}

# Hand figures of four structures: 1x/1x and 4x/4x give the coefficients, 1x/4x and 4x/1x take them
proc ::shoal::test::conventional::figures {} {
    set d $::shoal::test::conventional::shift
    set table {1x/1x {1 1} 4x/4x {4 4} 1x/4x {1 4} 4x/1x {4 1}}
    set splits [dict create]
    foreach {name split} [list 1x/1x {0.05 0.10 0.10} 4x/4x {0.10 0.01 0.01} 1x/4x {0.07 0.10 0.01} 4x/1x {0.07 0.01 0.10}] {
        foreach side {max min} {
            dict set splits $name $side [split {*}$split]
        }
    }

    # Move 1x/1x as the hand case, and 4x/4x so that its kM is 1.00375
    set moved [dict create]
    dict set moved 1x/1x max_shift [split 0.05 [expr {0.10 + 0.4 * $d}] [expr {0.10 - 0.3 * $d}]]
    dict set moved 4x/4x max_shift [split 0.10 [expr {0.01 + 0.04 * $d}] [expr {0.01 - 0.035 * $d}]]
    set w1 [widened 0.5 0.4]
    dict set moved 1x/1x min_left [dict get $w1 left]
    dict set moved 1x/1x min_right [dict get $w1 right]
    dict set moved 4x/4x min_left [split 0.10 [expr {0.01 - 0.05 * $d}] 0.01]
    dict set moved 4x/4x min_right [split 0.10 0.01 [expr {0.01 - 0.04 * $d}]]

    # Bound each structure at its split's own Ctot, so that nothing is scaled
    set bounds3 [dict create]
    set bounds4 [dict create]
    dict for {name sides} $splits {
        foreach side {max min} {
            dict set bounds3 $name $side [dict get $sides $side Ctot]
            dict set bounds4 $name $side [expr {[dict get $sides $side Ctot] * ($side eq "max" ? 1.001 : 0.999)}]
        }
    }
    return [::shoal::corner::conventional_figures $table $splits $moved $bounds3 $bounds4]
}

test conventional-figures-1 {hand figures: 1x/4x takes kM 1.0075 on Cc_left and 4x/4x's kM 1.00375 on Cc_right; 4x/1x the reverse} -body {
    set figures [::shoal::test::conventional::figures]
    set a [dict get $figures corners 1x/4x max]
    set b [dict get $figures corners 4x/1x max]
    puts "conventional-figures-1: 1x/4x $a"
    puts "conventional-figures-1: 4x/1x $b"
    list [::shoal::test::near [dict get $figures coefficients 4 max k] 1.00375 1e-12] \
        [::shoal::test::near [dict get $a k_left] 1.0075 1e-12] [::shoal::test::near [dict get $a k_right] 1.00375 1e-12] \
        [::shoal::test::near [dict get $b k_left] 1.00375 1e-12] [::shoal::test::near [dict get $b k_right] 1.0075 1e-12] \
        [::shoal::test::near [dict get $a Ctot] [expr {0.07 + 0.10 * 1.0075 + 0.01 * 1.00375}] 1e-12] \
        [::shoal::test::near [dict get $a Ctot] [dict get $b Ctot] 1e-15]
} -result {1 1 1 1 1 1 1}

test conventional-figures-2 {hand figures: the difference is (joint - conventional) / conventional in %, at Cmax and Cmin} -body {
    set figures [::shoal::test::conventional::figures]
    set max [dict get $figures corners 1x/4x max]
    set min [dict get $figures corners 1x/4x min]
    set cmax [expr {0.07 + 0.10 * 1.0075 + 0.01 * 1.00375}]
    set km4 [expr {1.0 - 0.05 * $::shoal::test::conventional::shift / 0.02}]
    set cmin [expr {0.07 + 0.10 * 0.97 + 0.01 * $km4}]
    puts "conventional-figures-2: Cmax difference [dict get $max difference], Cmin difference [dict get $min difference]"
    list [::shoal::test::near [dict get $max difference] [expr {100.0 * (0.18 * 1.001 - $cmax) / $cmax}] 1e-9] \
        [::shoal::test::near [dict get $min difference] [expr {100.0 * (0.18 * 0.999 - $cmin) / $cmin}] 1e-9]
} -result {1 1}

test conventional-garbled-1 {a split without Ctot, a split that does not sum, moves without a right side and a word as coefficient each fail} -body {
    set out {}
    foreach script {
        {::shoal::corner::shift_max {Cg 0.05 Cc_left 0.1 Cc_right 0.1} {Cg 0.05 Cc_left 0.1 Cc_right 0.1 Ctot 0.25}}
        {::shoal::corner::shift_max {Cg 0.05 Cc_left 0.1 Cc_right 0.1 Ctot 0.3} {Cg 0.05 Cc_left 0.1 Cc_right 0.1 Ctot 0.25}}
        {::shoal::corner::shift_min {Cg 0.05 Cc_left 0.1 Cc_right 0.1 Ctot 0.25} {left {Cg 0.05 Cc_left 0.1 Cc_right 0.1 Ctot 0.25}}}
        {::shoal::corner::conventional {Cg 0.05 Cc_left 0.1 Cc_right 0.1 Ctot 0.25} 1.01 high}
    } {
        catch $script message options
        puts "conventional-garbled-1: $message"
        lappend out [lrange [dict get $options -errorcode] 0 1]
    }
    set out
} -result {{SHOAL CORNER} {SHOAL CORNER} {SHOAL CORNER} {SHOAL CORNER}}

test conventional-slopes-1 {resampled slopes equal a Householder fit of each resample} -body {
    expr {srand(7)}
    set rows {}
    for {set i 0} {$i < 40} {incr i} {
        lappend rows [list [expr {0.18 + 0.02 * rand()}] [expr {0.47 + 0.04 * rand()}] [expr {0.48 + 0.05 * rand()}]]
    }
    set values [lmap row $rows {
        lassign $row w t h
        expr {0.05 + 0.3 * $w + 0.1 * $t - 0.2 * $h + 0.001 * rand()}
    }]
    set resamples [::shoal::sample::resamples 5 3 40]
    set slopes [dict get [::shoal::corner::resampled_slopes $rows [dict create a $values] $resamples] a]
    set out {}
    foreach indices $resamples s $slopes {
        set fit [::shoal::corner::fit [lmap i $indices {lindex $rows $i}] [lmap i $indices {lindex $values $i}]]
        foreach x $s y [dict get $fit slopes] {
            lappend out [::shoal::test::near $x $y 1e-9]
        }
    }
    lsort -unique $out
} -result 1

test conventional-structures-1 {1x/4x alone is an error naming 1x/1x and 4x/4x, and -method joint runs it} -body {
    set stack [::shoal::stack::load]
    set settings [::shoal::corner::settings [::shoal::path specs corners.spec] {Metal2}]
    catch {::shoal::corner::layer $stack Metal2 $settings 10 -structures {{1x/4x 1 4}} -method both \
               -dir [::shoal::test::scratch conventional_structures]} message
    puts "conventional-structures-1: $message"
    list [string match "*Metal2 1x/4x*1x/1x*-method joint*" $message] \
        [catch {::shoal::corner::symmetric_for Metal2 {{1x/4x 1 4} {1x/1x 1 1} {4x/4x 4 4}}}]
} -result {1 0}

test conventional-sigma-1 {a sigma of M of 0.1 um, 3 sigma past the 1x spacing, is an error naming layer, structure and value} -body {
    set stack [::shoal::stack::load]
    set settings [::shoal::corner::offset_sigma [::shoal::corner::settings [::shoal::path specs corners.spec] {Metal2}] 0.1]
    catch {::shoal::corner::layer $stack Metal2 $settings 10 -structures {{1x/1x 1 1}} -method conventional \
               -dir [::shoal::test::scratch conventional_sigma]} message options
    puts "conventional-sigma-1: $message"
    list [dict get $options -errorcode] [string match "*Metal2 1x/1x*0.3 um*0.1 um*touch*" $message]
} -result {{SHOAL CORNER GEOMETRY} 1}

test conventional-geometry-1 {a move that leaves 1 nm of left spacing at the Cmax point passes, one that leaves none fails naming layer, structure and value} -body {
    set points {max {0.2 0.49 0.5 0.0} min {0.17 0.49 0.5 0.0}}
    set moves [::shoal::corner::shift_geometry Metal2 1x/1x 1 1 $points 0.279 0.48]
    catch {::shoal::corner::shift_geometry Metal2 1x/1x 1 1 $points 0.28 0.48} message options
    puts "conventional-geometry-1: $message"
    list [lindex [dict get $moves max_shift] 2] [lrange [dict get $moves min_left] 0 1] \
        [lrange [dict get $moves min_right] 0 1] [dict get $options -errorcode] \
        [string match "*Metal2 1x/1x: 3 sigma of M, 0.28 um*Cmax point*spacing of *um; the wires touch" $message]
} -result {{0.2 0.49 0.5 -0.279} {1.58125 1} {1 1.58125} {SHOAL CORNER GEOMETRY} 1}

# A layer's results with hand differences in %, by structure: Cmax then Cmin
proc ::shoal::test::conventional::results {differences} {
    set structures [dict create]
    set corners [dict create]
    foreach {name max min} $differences {
        lassign [string map {x { } / { }} $name] left right
        dict set structures $name [dict create left $left right $right]
        dict set corners $name [dict create max [dict create difference $max] min [dict create difference $min]]
    }
    return [dict create Metal2 [dict create structures $structures \
                                    conventional [dict create figures [dict create corners $corners]]]]
}

test conventional-pessimism-1 {the largest pessimism on a symmetric structure and the largest optimism on an asymmetric one are found in either order} -body {
    set one [::shoal::corner::pessimism_summary [::shoal::test::conventional::results {
        1x/1x -0.5 0.2  2x/2x -0.1 0.9  1x/2x 0.3 0.1  2x/1x 0.1 -0.2}]]
    set two [::shoal::corner::pessimism_summary [::shoal::test::conventional::results {
        2x/1x 0.1 -0.2  1x/2x 0.3 0.1  2x/2x -0.1 0.9  1x/1x -0.5 0.2}]]
    puts "conventional-pessimism-1: $one"
    list [expr {$one eq $two}] [string match "*most pessimistic on 2x/2x at Cmin, 0.900%*largest optimism*0.300%, on 1x/2x at Cmax*" $one]
} -result {1 1}

test conventional-pessimism-2 {with no optimism on an asymmetric structure, the least pessimism is named, in either order} -body {
    set one [::shoal::corner::pessimism_summary [::shoal::test::conventional::results {
        1x/1x -0.5 0.2  1x/2x -0.3 0.4  2x/1x -0.2 0.6}]]
    set two [::shoal::corner::pessimism_summary [::shoal::test::conventional::results {
        2x/1x -0.2 0.6  1x/2x -0.3 0.4  1x/1x -0.5 0.2}]]
    puts "conventional-pessimism-2: $one"
    list [expr {$one eq $two}] [string match "*most pessimistic on 1x/1x at Cmax, 0.500%. It is optimistic on no asymmetric structure, where its least pessimism is 0.200%, on 2x/1x at Cmax." $one]
} -result {1 1}

test conventional-pessimism-3 {pessimism is the conventional corner beyond the joint one: minus the difference at Cmax, the difference at Cmin} -body {
    list [::shoal::corner::pessimism max -2.11] [::shoal::corner::pessimism min 6.70] [::shoal::corner::pessimism max 3.15]
} -result {2.11 6.7 -3.15}

test conventional-paper-1 {against the paper's Table 2, a difference within 2 SE of 0 is named as such, and the signs are compared only where resolved} -body {
    set result [dict create conventional [dict create shift 0.015 \
        figures [dict create coefficients [dict create 1 {max {k 1.003 changes {Cc_left 5.6 Cc_right -5.0}}} 4 {max {k 1.0001}}] \
                     corners [dict create 1x/1x {max {difference -0.23} min {difference 1.3}} \
                                  1x/4x {max {difference 0.025} min {difference -0.6}}]] \
        errors [dict create corners [dict create 1x/1x {max {difference 0.008} min {difference 0.01}} \
                                         1x/4x {max {difference 0.0126} min {difference 0.02}}]]]]
    set text [::shoal::corner::paper_summary {} [dict create Metal2 $result]]
    puts "conventional-paper-1: $text"
    list [string match "*falls from 1.00300 at 1x/1x to 1.00010 at 4x/4x*" $text] \
        [string match "*the paper's sign at 1x/1x Cmin, 1x/1x Cmax.*" $text] \
        [string match "*opposite sign at 1x/4x Cmin (-0.600% against +2.95%).*" $text] \
        [string match "*within two standard errors of 0 at 1x/4x Cmax (+0.025%, SE 0.013).*" $text]
} -result {1 1 1 1}

test conventional-csv-1 {each field keeps its column's format, and a figure the run did not make is left empty} -body {
    ::shoal::corner::csv [list {a 0.0 b 1.9e-5 c {} d 3}] {{a comment}} {a - %.6f b - %.6f c - %.4f d - %d}
} -result "# a comment\na,b,c,d\n0.000000,0.000019,,3\n"

test conventional-sigma-2 {a missing sigma of M is an error naming the layer's key} -body {
    set text [::shoal::readfile [::shoal::path specs corners.spec]]
    set start [string first "                M \{value 0.005 unit um source \{An assumption of its own. The" $text]
    set end [string first "\n" $text $start]
    set file [::shoal::test::write [file join [::shoal::test::scratch conventional_spec] corners.spec] \
                  [string replace $text $start $end]]
    catch {::shoal::corner::settings $file {Metal2}} message
    puts "conventional-sigma-2: $message"
    string match "*interconnect/assumptions/sigma/Metal2/M*missing*" $message
} -result 1

# Run Metal2 2x/2x at 30 draws by both methods, for the second simulation below
namespace eval ::shoal::test::conventional {
    variable stack [::shoal::stack::load]
    variable settings [::shoal::corner::settings [::shoal::path specs corners.spec] {Metal2}]
    puts "conventional.test: Metal2 2x/2x at 30 draws, joint and conventional"
    variable run [::shoal::corner::layer $stack Metal2 $settings 30 -structures {{2x/2x 2 2}} -method both \
                      -dir [::shoal::test::scratch conventional_run] -workers 2]
    variable rows [::shoal::corner::conventional_rows $stack $run [dict get $settings temperatures]]
}

test conventional-fresh-1 {second simulation: kM of Metal2 2x/2x at cmax_conv_125c from two direct FD solves, within 0.5% of kM - 1} -body {
    foreach r $::shoal::test::conventional::rows {
        if {[dict get $r corner] eq "cmax_conv_125c"} {
            set row $r
        }
    }
    set stack $::shoal::test::conventional::stack
    set shift [expr {3.0 * [lindex [dict get $::shoal::test::conventional::settings layers Metal2 sigma] 3]}]
    set geometry [list -left 2 -right 2 -width [dict get $row W] -thickness [dict get $row T] -height [dict get $row H]]

    # Solve at the point and with the victim moved toward its left neighbour
    set at [::shoal::fd::capacitance [::shoal::fd::cross_section $stack Metal2 {*}$geometry -offset 0.0]]
    set moved [::shoal::fd::capacitance [::shoal::fd::cross_section $stack Metal2 {*}$geometry -offset [expr {-$shift}]]]
    set k [expr {1.0 + ([dict get $moved Ctot] - [dict get $at Ctot]) / ([dict get $at Cc_left] + [dict get $at Cc_right])}]
    puts "conventional-fresh-1: kM [format %.8f [dict get $row k_left]] written, [format %.8f $k] from two solves"
    list [expr {abs(([dict get $row k_left] - 1.0) - ($k - 1.0)) <= 0.005 * abs($k - 1.0)}] \
        [expr {[dict get $row k_left] == [dict get $row k_right]}] [expr {$k > 1.0}]
} -result {1 1 1}

test conventional-rows-1 {each structure has a cmax_conv and a cmin_conv row at every temperature, and each 150 C row says the models are extrapolated} -body {
    set out {}
    foreach r $::shoal::test::conventional::rows {
        lappend out [dict get $r corner] [dict get $r note]
    }
    set out
} -result {cmax_conv_m40c {} cmax_conv_25c {} cmax_conv_125c {} cmax_conv_150c {models extrapolated} cmin_conv_m40c {} cmin_conv_25c {} cmin_conv_125c {} cmin_conv_150c {models extrapolated}}

test conventional-rows-2 {the joint Ctot and the difference of each row agree with the joint run} -body {
    set joint [dict get $::shoal::test::conventional::run structures 2x/2x joint]
    set out {}
    foreach r $::shoal::test::conventional::rows {
        set side [expr {[string match cmax* [dict get $r corner]] ? "Cmax4" : "Cmin4"}]
        lappend out [::shoal::test::near [dict get $r joint_Ctot] [dict get $joint $side] 1e-12] \
            [::shoal::test::near [dict get $r difference] \
                 [expr {100.0 * ([dict get $r joint_Ctot] - [dict get $r Ctot]) / [dict get $r Ctot]}] 1e-9]
    }
    lsort -unique $out
} -result 1

cleanupTests
