# Field solver tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::fd {
    variable stack [::shoal::stack::load]
    variable epsilon0 8.8541878128e-3
}

proc ::shoal::test::fd::split {layer left right args} {
    variable stack
    return [::shoal::fd::capacitance [::shoal::fd::cross_section $stack $layer -left $left -right $right {*}$args]]
}

proc ::shoal::test::fd::percent {a b} {
    return [expr {100.0 * ($a - $b) / $b}]
}

# A small valid section to garble
proc ::shoal::test::fd::small {args} {
    set section {box {-5 5 0 5} conductors {{victim -0.5 0.5 1 1.5}} dielectrics {{0 5 4.1}}}
    foreach {key value} $args {
        dict set section $key $value
    }
    return $section
}

# Grid convergence

test fd-grid-1 {Metal2 1x/1x: Cg, Cc_left and Cc_right within 1% of the grid twice as fine} -body {
    set d [::shoal::fd::grid_difference [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2]]
    puts "fd-grid-1: Metal2 1x/1x 2x-grid differences Cg [format %+.3f [dict get $d Cg]]%,\
        Cc_left [format %+.3f [dict get $d Cc_left]]%, Cc_right [format %+.3f [dict get $d Cc_right]]%,\
        Ctot [format %+.3f [dict get $d Ctot]]%"
    expr {[::shoal::fd::bound {Metal2 1x/1x grid} $d $::shoal::fd::grid_limit] < $::shoal::fd::grid_limit}
} -result 1

test fd-grid-2 {Metal2 1x/4x: Cg, Cc_left and Cc_right within 1% of the grid twice as fine} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -left 1 -right 4]
    set d [::shoal::fd::grid_difference $section]
    puts "fd-grid-2: Metal2 1x/4x worst 2x-grid difference [format %.3f [dict get $d worst]]%\
        ([dict get $d component]), Cg [format %+.3f [dict get $d Cg]]%"
    expr {[::shoal::fd::bound {Metal2 1x/4x grid} $d $::shoal::fd::grid_limit] < $::shoal::fd::grid_limit}
} -result 1

test fd-grid-3 {TopMetal1 1x/2x: Cg, Cc_left and Cc_right within 1% of the grid twice as fine} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack TopMetal1 -left 1 -right 2]
    set d [::shoal::fd::grid_difference $section]
    puts "fd-grid-3: TopMetal1 1x/2x worst 2x-grid difference [format %.3f [dict get $d worst]]%\
        ([dict get $d component]), Cg [format %+.3f [dict get $d Cg]]%"
    expr {[::shoal::fd::bound {TopMetal1 1x/2x grid} $d $::shoal::fd::grid_limit] < $::shoal::fd::grid_limit}
} -result 1

test fd-grid-4 {just past the limit: Metal2 1x/4x on a grid with 6 corner cells misses 1%} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -left 1 -right 4]
    set d [::shoal::fd::grid_difference $section -cells 6]
    puts "fd-grid-4: with -cells 6 the worst difference is [format %.3f [dict get $d worst]]%"
    expr {[dict get $d worst] > 1.0 && [dict get $d worst] < 1.5}
} -result 1

test fd-grid-5 {-refine 2 halves every cell in both directions} -body {
    set base [::shoal::fd::solve [::shoal::test::fd::small]]
    set fine [::shoal::fd::solve [::shoal::test::fd::small] -refine 2]
    list [expr {[lindex [dict get $fine cells] 0] == 2 * [lindex [dict get $base cells] 0]}] \
        [expr {[lindex [dict get $fine cells] 1] == 2 * [lindex [dict get $base cells] 1]}]
} -result {1 1}

test fd-grid-7 {an interface of two ERs is a grid line, an interface of equal ERs is none} -body {
    set plain [lindex [dict get [::shoal::fd::solve [::shoal::test::fd::small]] cells] 1]
    set equal [lindex [dict get [::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 2.2 4.1} {2.2 5 4.1}}]] cells] 1]
    set unequal [lindex [dict get [::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 2.2 4.1} {2.2 5 1.0}}]] cells] 1]
    list [expr {$equal == $plain}] [expr {$unequal > $plain}]
} -result {1 1}

test fd-grid-6 {a garbled section fails the grid check} -body {
    ::shoal::fd::grid_difference {box {0 1 0} conductors {} dielectrics {}}
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -match glob -result {box*expected 4 numbers*}

test fd-grid-8 {just past the limit: Metal3 1x/1x on a grid with 7 corner cells fails the bound} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack Metal3]
    set d [::shoal::fd::grid_difference $section -cells 7]
    set code [catch {::shoal::fd::bound {Metal3 1x/1x grid} $d $::shoal::fd::grid_limit} message options]
    puts "fd-grid-8: with -cells 7 the worst difference is [format %.3f [dict get $d worst]]%\
        ([dict get $d component]); $message"
    list $code [dict get $options -errorcode] [expr {[dict get $d worst] > 1.0 && [dict get $d worst] < 1.5}]
} -result {1 {SHOAL FD BOUND} 1}

test fd-grid-9 {Metal3 1x/1x at the default corner cells passes the 2x-grid bound} -body {
    set d [::shoal::fd::grid_difference [::shoal::fd::cross_section $::shoal::test::fd::stack Metal3]]
    puts "fd-grid-9: Metal3 1x/1x worst 2x-grid difference [format %.3f [dict get $d worst]]%\
        ([dict get $d component]), Cg [format %+.3f [dict get $d Cg]]%"
    expr {[::shoal::fd::bound {Metal3 1x/1x grid} $d $::shoal::fd::grid_limit] < $::shoal::fd::grid_limit}
} -result 1

# Grid against its Richardson value

test fd-converged-1 {Metal2 4x/4x, the layer's worst at the default grid: every component within 1% of its Richardson value} -body {
    set d [::shoal::fd::richardson_difference [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -left 4 -right 4]]
    puts "fd-converged-1: Metal2 4x/4x at $::shoal::fd::cells corner cells, worst difference from the Richardson value\
        [format %.3f [dict get $d worst]]% ([dict get $d component]), from the 2x grid\
        [format %.3f [dict get $d fine worst]]% ([dict get $d fine component])"
    expr {[::shoal::fd::bound {Metal2 4x/4x Richardson} $d $::shoal::fd::grid_limit] < $::shoal::fd::grid_limit}
} -result 1

test fd-converged-2 {Metal3 4x/1x, the layer's worst at the default grid: every component within 1% of its Richardson value} -body {
    set d [::shoal::fd::richardson_difference [::shoal::fd::cross_section $::shoal::test::fd::stack Metal3 -left 4 -right 1]]
    puts "fd-converged-2: Metal3 4x/1x at $::shoal::fd::cells corner cells, worst difference from the Richardson value\
        [format %.3f [dict get $d worst]]% ([dict get $d component])"
    expr {[::shoal::fd::bound {Metal3 4x/1x Richardson} $d $::shoal::fd::grid_limit] < $::shoal::fd::grid_limit}
} -result 1

test fd-converged-3 {just past the limit: Metal2 4x/1x with 11 corner cells lies over 1% from its Richardson value and fails the bound} -body {
    set d [::shoal::fd::richardson_difference [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -left 4 -right 1] -cells 11]
    set code [catch {::shoal::fd::bound {Metal2 4x/1x Richardson} $d $::shoal::fd::grid_limit} message options]
    puts "fd-converged-3: with -cells 11 the worst difference is [format %.3f [dict get $d worst]]%\
        ([dict get $d component]); $message"
    list $code [dict get $options -errorcode] [expr {[dict get $d worst] > 1.0 && [dict get $d worst] < 1.1}]
} -result {1 {SHOAL FD BOUND} 1}

test fd-converged-4 {just past the limit: Metal3 1x/1x with 10 corner cells lies over 1% from its Richardson value and fails the bound} -body {
    set d [::shoal::fd::richardson_difference [::shoal::fd::cross_section $::shoal::test::fd::stack Metal3] -cells 10]
    set code [catch {::shoal::fd::bound {Metal3 1x/1x Richardson} $d $::shoal::fd::grid_limit} message options]
    puts "fd-converged-4: with -cells 10 the worst difference is [format %.3f [dict get $d worst]]%\
        ([dict get $d component]); $message"
    list $code [dict get $options -errorcode] [expr {[dict get $d worst] > 1.0 && [dict get $d worst] < 1.1}]
} -result {1 {SHOAL FD BOUND} 1}

test fd-converged-5 {the 2x grid reads the error low: on Metal2 1x/1x the Richardson difference is 1 / (1 - 2^-order) times it, within 1%} -body {
    set d [::shoal::fd::richardson_difference [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2]]
    set order [dict get $d convergence Cc_left order]
    set ratio [expr {[dict get $d Cc_left] / [dict get $d fine Cc_left]}]
    set expected [expr {1.0 / (1.0 - 2.0 ** -$order)}]
    puts "fd-converged-5: Metal2 1x/1x Cc_left order [format %.3f $order], Richardson over 2x grid\
        [format %.4f $ratio] against [format %.4f $expected]"
    list [expr {$ratio > 1.3}] [expr {abs($ratio / $expected - 1.0) < 0.01}]
} -result {1 1}

test fd-converged-6 {a garbled section fails the Richardson check} -body {
    ::shoal::fd::richardson_difference {box {0 1 0} conductors {} dielectrics {}}
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -match glob -result {box*expected 4 numbers*}

test fd-converged-7 {an unknown option of the Richardson check is an error naming it} -body {
    ::shoal::fd::richardson_difference [::shoal::test::fd::small] -refine 2
} -returnCodes error -errorCode {SHOAL USAGE UNKNOWN_OPTION} -match glob -result {*unknown option '-refine'*}

# Box size

test fd-box-1 {Metal2 4x/4x: every component moves by less than 0.2% when the walls and top stand twice as far out} -body {
    set d [::shoal::fd::box_difference $::shoal::test::fd::stack Metal2 -left 4 -right 4]
    puts "fd-box-1: Metal2 4x/4x at walls $::shoal::fd::walls, worst 2x-box difference\
        [format %.4f [dict get $d worst]]% ([dict get $d component])"
    list [expr {[dict get $d worst] < 0.2}] \
        [expr {[::shoal::fd::bound {Metal2 4x/4x box} $d $::shoal::fd::box_limit] == [dict get $d worst]}]
} -result {1 1}

test fd-box-2 {just past the limit: walls at 41 on Metal2 4x/4x fail the bound} -body {
    set d [::shoal::fd::box_difference $::shoal::test::fd::stack Metal2 -left 4 -right 4 -walls 41]
    set code [catch {::shoal::fd::bound {Metal2 4x/4x box} $d $::shoal::fd::box_limit} message options]
    puts "fd-box-2: at walls 41 the worst difference is [format %.4f [dict get $d worst]]%; $message"
    list $code [dict get $options -errorcode] [expr {[dict get $d worst] > 0.2 && [dict get $d worst] < 0.25}]
} -result {1 {SHOAL FD BOUND} 1}

test fd-box-3 {Metal2 1x/1x: Cg, Cc_left and Cc_right each move by less than 0.2% in the box twice as far out} -body {
    set d [::shoal::fd::box_difference $::shoal::test::fd::stack Metal2]
    puts "fd-box-3: Metal2 1x/1x 2x-box differences Cg [format %+.4f [dict get $d Cg]]%,\
        Cc_left [format %+.4f [dict get $d Cc_left]]%, Cc_right [format %+.4f [dict get $d Cc_right]]%"
    lmap key {Cg Cc_left Cc_right} {expr {abs([dict get $d $key]) < 0.2}}
} -result {1 1 1}

test fd-box-4 {Metal3 1x/1x: Cg, Cc_left and Cc_right each move by less than 0.2% in the box twice as far out} -body {
    set d [::shoal::fd::box_difference $::shoal::test::fd::stack Metal3]
    puts "fd-box-4: Metal3 1x/1x 2x-box differences Cg [format %+.4f [dict get $d Cg]]%,\
        Cc_left [format %+.4f [dict get $d Cc_left]]%, Cc_right [format %+.4f [dict get $d Cc_right]]%"
    lmap key {Cg Cc_left Cc_right} {expr {abs([dict get $d $key]) < 0.2}}
} -result {1 1 1}

test fd-box-5 {a word for -walls is an error in the box check} -body {
    ::shoal::fd::box_difference $::shoal::test::fd::stack Metal2 -walls far
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {shoal::fd::box_difference: -walls far is not a positive number}

test fd-box-6 {-walls 0 is an error in the box check} -body {
    ::shoal::fd::box_difference $::shoal::test::fd::stack Metal2 -walls 0
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {shoal::fd::box_difference: -walls 0 is not a positive number}

test fd-box-7 {a word for -walls is an error in cross_section} -body {
    ::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -walls far
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {shoal::fd::cross_section: -walls far is not a positive multiple of the largest of pitch, T and H}

test fd-box-8 {-walls 0 is an error in cross_section} -body {
    ::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -walls 0
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {shoal::fd::cross_section: -walls 0 is not a positive multiple of the largest of pitch, T and H}

test fd-box-9 {every structure of Metal2 and Metal3 holds both bounds: 1% on the grid twice as fine, 0.2% in the box twice as large} -body {
    set worst {grid {0.0 {}} box {0.0 {}}}
    foreach layer {Metal2 Metal3} {
        foreach structure [::shoal::fd::structures] {
            lassign $structure name left right
            set section [::shoal::fd::cross_section $::shoal::test::fd::stack $layer -left $left -right $right]
            set figures [list grid [::shoal::fd::grid_difference $section] \
                             box [::shoal::fd::box_difference $::shoal::test::fd::stack $layer -left $left -right $right]]
            foreach {kind figure} $figures {
                ::shoal::fd::bound "$layer $name, $kind" $figure [set ::shoal::fd::${kind}_limit]
                if {[dict get $figure worst] > [lindex [dict get $worst $kind] 0]} {
                    dict set worst $kind [list [dict get $figure worst] "$layer $name [dict get $figure component]"]
                }
            }
        }
    }
    dict for {kind figure} $worst {
        puts "fd-box-9: largest $kind difference [format %.4f [lindex $figure 0]]% ([lindex $figure 1])"
    }
    llength [dict keys $worst]
} -result 2

# Differences and bounds

test fd-differences-1 {unequal values in both orders: Cg at 3% and Cc_right at 1% picks Cg, the reverse Cc_right} -body {
    set reference {Cg 1.0 Cc_left 2.0 Cc_right 2.0 Ctot 5.0}
    set ground [::shoal::fd::differences {Cg 1.03 Cc_left 2.01 Cc_right 2.02 Ctot 5.06} $reference]
    set right [::shoal::fd::differences {Cg 1.01 Cc_left 2.01 Cc_right 2.06 Ctot 5.08} $reference]
    lmap d [list $ground $right] {list [dict get $d component] [format %.6f [dict get $d worst]]}
} -result {{Cg 3.000000} {Cc_right 3.000000}}

test fd-differences-2 {the sign does not count: a larger difference below the reference is the worst} -body {
    set reference {Cg 1.0 Cc_left 2.0 Cc_right 2.0 Ctot 5.0}
    set ground [::shoal::fd::differences {Cg 0.97 Cc_left 2.0 Cc_right 2.02 Ctot 4.99} $reference]
    set right [::shoal::fd::differences {Cg 1.01 Cc_left 2.0 Cc_right 1.94 Ctot 4.95} $reference]
    lmap d [list $ground $right] {list [dict get $d component] [format %.6f [dict get $d worst]]}
} -result {{Cg 3.000000} {Cc_right 3.000000}}

test fd-differences-3 {Ctot is no component: moving most, it still leaves the worst to Cc_left} -body {
    set d [::shoal::fd::differences {Cg 1.0 Cc_left 2.04 Cc_right 2.0 Ctot 5.5} {Cg 1.0 Cc_left 2.0 Cc_right 2.0 Ctot 5.0}]
    list [dict get $d component] [format %.6f [dict get $d worst]] [format %.6f [dict get $d Ctot]]
} -result {Cc_left 2.000000 10.000000}

test fd-differences-4 {on a tie the first named component is the worst} -body {
    set d [::shoal::fd::differences {Cg 1.0 Cc_left 2.04 Cc_right 2.04 Ctot 5.08} {Cg 1.0 Cc_left 2.0 Cc_right 2.0 Ctot 5.0}]
    dict get $d component
} -result Cc_left

test fd-differences-5 {a split missing Cc_left is an error} -body {
    ::shoal::fd::differences {Cg 1.0 Cc_right 2.0 Ctot 5.0} {Cg 1.0 Cc_left 2.0 Cc_right 2.0 Ctot 5.0}
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {differences: the split has no number for Cc_left}

test fd-differences-6 {a word in place of a number is an error} -body {
    ::shoal::fd::differences {Cg 1.0 Cc_left 2.0 Cc_right 2.0 Ctot 5.0} {Cg 1.0 Cc_left 2.0 Cc_right wide Ctot 5.0}
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {differences: the reference has no number for Cc_right}

test fd-differences-7 {a reference component of zero is an error} -body {
    ::shoal::fd::differences {Cg 1.0 Cc_left 2.0 Cc_right 2.0 Ctot 5.0} {Cg 0.0 Cc_left 2.0 Cc_right 2.0 Ctot 5.0}
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {differences: Cg of the reference is 0, no relative difference}

test fd-bound-1 {just past the limit: a worst equal to the limit fails, just below it passes} -body {
    list [catch {::shoal::fd::bound check {worst 1.0 component Cg} 1.0} message options] \
        [dict get $options -errorcode] [::shoal::fd::bound check {worst 0.999 component Cg} 1.0]
} -result {1 {SHOAL FD BOUND} 0.999}

test fd-bound-2 {a figure without worst is an error} -body {
    ::shoal::fd::bound check {component Cg Cg 0.5} 1.0
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {check: the figure has no worst}

test fd-bound-3 {a limit of 0 is an error} -body {
    ::shoal::fd::bound check {worst 0.5 component Cg} 0
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {check: limit 0 is not a positive percentage}

test fd-bound-4 {a word for the limit is an error} -body {
    ::shoal::fd::bound check {worst 0.5 component Cg} tight
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {check: limit tight is not a positive percentage}

# Richardson extrapolation

test fd-richardson-1 {second order by hand: 1.04, 1.01, 1.0025 give order 2 and the value 1} -body {
    set r [::shoal::fd::richardson 1.04 1.01 1.0025]
    puts "fd-richardson-1: 1.04 1.01 1.0025 give order [format %.12f [dict get $r order]], value [format %.12f [dict get $r value]]"
    list [expr {abs([dict get $r order] - 2.0) < 1e-12}] [expr {abs([dict get $r value] - 1.0) < 1e-12}]
} -result {1 1}

test fd-richardson-2 {third order by hand: 1 + 0.08 h^3 at h 1, 1/2, 1/4 gives order 3 and the value 1} -body {
    set r [::shoal::fd::richardson 1.08 1.01 1.00125]
    puts "fd-richardson-2: 1.08 1.01 1.00125 give order [format %.12f [dict get $r order]], value [format %.12f [dict get $r value]]"
    list [expr {abs([dict get $r order] - 3.0) < 1e-12}] [expr {abs([dict get $r value] - 1.0) < 1e-12}]
} -result {1 1}

test fd-richardson-3 {figures rising to their limit: 0.96, 0.99, 0.9975 give order 2 and the value 1} -body {
    set r [::shoal::fd::richardson 0.96 0.99 0.9975]
    puts "fd-richardson-3: 0.96 0.99 0.9975 give order [format %.12f [dict get $r order]], value [format %.12f [dict get $r value]]"
    list [expr {abs([dict get $r order] - 2.0) < 1e-12}] [expr {abs([dict get $r value] - 1.0) < 1e-12}]
} -result {1 1}

test fd-richardson-4 {steps that grow have no order} -body {
    ::shoal::fd::richardson 1.0025 1.01 1.04
} -returnCodes error -errorCode {SHOAL FD ROUGH} -match glob -result {*do not shrink in one direction*}

test fd-richardson-5 {steps that change sign have no order} -body {
    ::shoal::fd::richardson 1.04 1.01 1.02
} -returnCodes error -errorCode {SHOAL FD ROUGH} -match glob -result {*do not shrink in one direction*}

test fd-richardson-6 {just past the limit: equal steps have no order} -body {
    ::shoal::fd::richardson 1.04 1.02 1.0
} -returnCodes error -errorCode {SHOAL FD ROUGH} -match glob -result {*do not shrink in one direction*}

test fd-richardson-7 {a word in place of a figure is an error} -body {
    ::shoal::fd::richardson 1.04 fine 1.0025
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {richardson: 'fine' is not a number}

test fd-convergence-1 {Metal2 1x/1x: Cg, Cc_left, Cc_right and Ctot converge at an order between 1 and 3} -body {
    set c [::shoal::fd::convergence [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2]]
    set checks {}
    foreach key {Cg Cc_left Cc_right Ctot} {
        set order [dict get $c $key order]
        puts "fd-convergence-1: Metal2 1x/1x $key at refine 1 2 4\
            [lmap v [dict get $c $key values] {format %.5f $v}] fF/um, order [format %.3f $order],\
            Richardson value [format %.5f [dict get $c $key value]] fF/um"
        lappend checks [expr {$order > 1.0 && $order < 3.0}]
    }
    set checks
} -result {1 1 1 1}

# Structures spec

proc ::shoal::test::fd::structures_spec {label spacings} {
    set path [file join [::shoal::test::scratch $label] structures.spec]
    ::shoal::test::write $path "# Coupled-wire structures\nspacings {$spacings}\n# Width from the tech LEF\nwidth lef\n"
    return $path
}

test fd-structures-1 {a spacing of 0 is an error naming the file and the value} -body {
    ::shoal::fd::structures [::shoal::test::fd::structures_spec fd_spacing_zero {1 0}]
} -returnCodes error -errorCode {SHOAL FD SPEC} -match glob \
    -result {*_fd_spacing_zero/structures.spec: key 'spacings' holds '0', not a whole number of pitches of at least 1 in decimal digits}

test fd-structures-2 {a spacing of -1 is an error naming the file and the value} -body {
    ::shoal::fd::structures [::shoal::test::fd::structures_spec fd_spacing_negative {1 -1}]
} -returnCodes error -errorCode {SHOAL FD SPEC} -match glob \
    -result {*_fd_spacing_negative/structures.spec: key 'spacings' holds '-1', not a whole number of pitches of at least 1 in decimal digits}

test fd-structures-3 {a spacing of 1.5 is an error naming the file and the value} -body {
    ::shoal::fd::structures [::shoal::test::fd::structures_spec fd_spacing_half {1 1.5}]
} -returnCodes error -errorCode {SHOAL FD SPEC} -match glob \
    -result {*_fd_spacing_half/structures.spec: key 'spacings' holds '1.5', not a whole number of pitches of at least 1 in decimal digits}

test fd-structures-4 {a word for a spacing is an error naming the file and the value} -body {
    ::shoal::fd::structures [::shoal::test::fd::structures_spec fd_spacing_word {1 wide}]
} -returnCodes error -errorCode {SHOAL FD SPEC} -match glob \
    -result {*_fd_spacing_word/structures.spec: key 'spacings' holds 'wide', not a whole number of pitches of at least 1 in decimal digits}

test fd-structures-5 {spacings 1 and 3 give the four structures 1x/1x, 1x/3x, 3x/1x and 3x/3x} -body {
    ::shoal::fd::structures [::shoal::test::fd::structures_spec fd_spacing_valid {1 3}]
} -result {{1x/1x 1 1} {1x/3x 1 3} {3x/1x 3 1} {3x/3x 3 3}}

# Parallel plates

test fd-plates-1 {two plates: C*H/(eps*W) - 1 falls through W/H 10, 20, 50, 100 and is below 3% at 100} -body {
    set excess {}
    foreach ratio {10 20 50 100} {
        lappend excess [::shoal::fd::plates_excess $ratio]
    }
    puts "fd-plates-1: excess over eps*W/H in % at W/H 10 20 50 100: [lmap e $excess {format %.3f $e}]"
    list [expr {[lindex $excess 0] > [lindex $excess 1] && [lindex $excess 1] > [lindex $excess 2] &&
        [lindex $excess 2] > [lindex $excess 3]}] [expr {[lindex $excess 3] < 3.0}]
} -result {1 1}

test fd-plates-2 {just past the limit: at W/H 70 the excess is above 3%} -body {
    set excess [::shoal::fd::plates_excess 70]
    puts "fd-plates-2: excess at W/H 70 [format %.3f $excess]%"
    expr {$excess > 3.0 && $excess < 3.5}
} -result 1

test fd-plates-3 {W/H 100: the excess is Palmer's (H/(pi W))(1 + ln(2 pi W/H)) within 0.1 point} -body {
    set excess [::shoal::fd::plates_excess 100]
    set pi [expr {acos(-1.0)}]
    set palmer [expr {100.0 / (100 * $pi) * (1.0 + log(2.0 * $pi * 100))}]
    puts "fd-plates-3: solver [format %.3f $excess]%, Palmer [format %.3f $palmer]%"
    expr {abs($excess - $palmer) < 0.1}
} -result 1

test fd-plates-4 {a garbled W/H is an error} -body {
    ::shoal::fd::plates_excess wide
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {plates_excess: W/H wide is not a positive number}

test fd-plates-5 {two plates that touch are an error} -body {
    ::shoal::fd::solve {box {-5 5 0 5} conductors {{a -1 1 1 1.5} {b -1 1 1.5 2}} dielectrics {{0 5 1}}}
} -returnCodes error -errorCode {SHOAL FD GEOMETRY} -result {conductors a and b overlap or touch}

# Area capacitance against the process specification

test fd-area-1 {Metal2 over a Metal1 plane: 54 to 82 aF/um^2 (CAMET1/2), and eps*ER/H by hand within 1%} -body {
    set stack $::shoal::test::fd::stack
    set area [::shoal::fd::area_capacitance $stack Metal2]
    set hand [expr {1000.0 * $::shoal::test::fd::epsilon0 * 4.1 / [dict get $stack layers Metal2 height]}]
    puts "fd-area-1: Metal2 over Metal1 [format %.2f $area] aF/um^2, by hand [format %.2f $hand],\
        process specification 68 (54 to 82)"
    list [expr {$area >= 54 && $area <= 82}] [expr {abs($area / $hand - 1.0) < 0.01}]
} -result {1 1}

test fd-area-2 {Metal3 over a Metal2 plane: 54 to 82 aF/um^2 (CAMET2/3)} -body {
    set area [::shoal::fd::area_capacitance $::shoal::test::fd::stack Metal3]
    puts "fd-area-2: Metal3 over Metal2 [format %.2f $area] aF/um^2"
    expr {$area >= 54 && $area <= 82}
} -result 1

test fd-area-3 {just past the limit: Metal2 at H 0.4374 um gives above 82 aF/um^2} -body {
    set area [::shoal::fd::area_capacitance $::shoal::test::fd::stack Metal2 -height 0.4374]
    puts "fd-area-3: Metal2 at H 0.4374 um [format %.2f $area] aF/um^2"
    expr {$area > 82 && $area < 83.5}
} -result 1

test fd-area-4 {garbled widths are an error} -body {
    ::shoal::fd::area_capacitance $::shoal::test::fd::stack Metal2 -widths {40 20}
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -match glob -result {*two positive widths*}

test fd-area-5 {a layer the stack lacks is an error} -body {
    ::shoal::fd::area_capacitance $::shoal::test::fd::stack Metal9
} -returnCodes error -errorCode {SHOAL FD UNKNOWN_LAYER} -match glob -result {*no layer Metal9*}

# Coplanar strips

test fd-strips-1 {thin coplanar strips (t = w/100) within 3% of eps*K(k')/K(k)} -body {
    set error [::shoal::fd::strips_error 1.0 1.0 0.01]
    puts "fd-strips-1: w 1, s 1, t 0.01: [format %+.3f $error]% from the conformal value"
    expr {abs($error) < 3.0}
} -result 1

test fd-strips-2 {just past the limit: at t = w/40 the strips lie more than 3% above it} -body {
    set error [::shoal::fd::strips_error 1.0 1.0 0.025]
    puts "fd-strips-2: t 0.025: [format %+.3f $error]%"
    expr {$error > 3.0 && $error < 4.0}
} -result 1

test fd-strips-3 {the conformal value by hand: K(k')/K(k) = 1 at k = 1/sqrt(2), K(1/3) = 1.6174 by its series} -body {
    list [format %.6f [expr {[::shoal::fd::coplanar_strips 1.0 [expr {2.0 + 2.0 * sqrt(2.0)}]] /
            $::shoal::test::fd::epsilon0}]] \
        [format %.4f [::shoal::fd::elliptic_k [expr {1.0 / 3.0}]]]
} -result {1.000000 1.6174}

test fd-strips-4 {a strip of no width is an error} -body {
    ::shoal::fd::coplanar_strips 0 1.0
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {coplanar_strips: width 0 is not a positive length}

test fd-strips-5 {a garbled thickness is an error} -body {
    ::shoal::fd::strips_error 1.0 1.0 thin
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {strips_error: thickness thin is not a positive length}

# Reciprocity

test fd-reciprocity-1 {Metal2 1x/4x: the full matrix is reciprocal within 0.5%} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -left 1 -right 4]
    set worst [::shoal::fd::reciprocity [dict get [::shoal::fd::solve $section -matrix] charge]]
    puts "fd-reciprocity-1: worst asymmetry [format %.2e $worst]%"
    expr {$worst < 0.5}
} -result 1

test fd-reciprocity-2 {past the limit: stopped at a residual of 1e-4, the matrix is not reciprocal} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -left 1 -right 4]
    set worst [::shoal::fd::reciprocity [dict get [::shoal::fd::solve $section -matrix -tolerance 1e-4] charge]]
    puts "fd-reciprocity-2: worst asymmetry at tolerance 1e-4 [format %.3f $worst]%"
    expr {$worst > 0.5}
} -result 1

test fd-reciprocity-3 {unequal entries in both orders give the same figure: 0.6% either way} -body {
    list [format %.3f [::shoal::fd::reciprocity {a {a 1 b -0.100} b {a -0.0994 b 1}}]] \
        [format %.3f [::shoal::fd::reciprocity {a {a 1 b -0.0994} b {a -0.100 b 1}}]]
} -result {0.600 0.600}

test fd-reciprocity-4 {a matrix missing an entry is an error} -body {
    ::shoal::fd::reciprocity {a {a 1 b -0.1} b {b 1}}
} -returnCodes error -errorCode {SHOAL FD MATRIX} -result {reciprocity: no number for a when b is excited}

# Side order

test fd-sides-1 {Metal2 1x/4x has Cc_left > Cc_right, and its mirror 4x/1x the reverse} -body {
    set near [::shoal::test::fd::split Metal2 1 4]
    set mirror [::shoal::test::fd::split Metal2 4 1]
    list [expr {[dict get $near Cc_left] > [dict get $near Cc_right]}] \
        [expr {[dict get $mirror Cc_left] < [dict get $mirror Cc_right]}] \
        [expr {abs([::shoal::test::fd::percent [dict get $mirror Cc_right] [dict get $near Cc_left]]) < 1e-6}]
} -result {1 1 1}

test fd-sides-2 {Metal2 1x/1x has equal sides within 0.5%} -body {
    set s [::shoal::test::fd::split Metal2 1 1]
    expr {abs([::shoal::test::fd::percent [dict get $s Cc_left] [dict get $s Cc_right]]) < 0.5}
} -result 1

test fd-sides-3 {just past the limit: the victim 0.8 nm off centre makes the sides differ by more than 0.5%} -body {
    set s [::shoal::test::fd::split Metal2 1 1 -offset 0.0008]
    set difference [::shoal::test::fd::percent [dict get $s Cc_right] [dict get $s Cc_left]]
    puts "fd-sides-3: offset 0.8 nm, Cc_right [format %+.3f $difference]% from Cc_left"
    expr {$difference > 0.5 && $difference < 0.6}
} -result 1

test fd-sides-4 {-matrix gives each outer wire its own ground capacitance, mirrored on 1x/4x and 4x/1x} -body {
    set stack $::shoal::test::fd::stack
    set near [::shoal::fd::capacitance [::shoal::fd::cross_section $stack Metal2 -left 1 -right 4] -matrix 1]
    set mirror [::shoal::fd::capacitance [::shoal::fd::cross_section $stack Metal2 -left 4 -right 1] -matrix 1]
    list [expr {[dict get $near Cg_right] > [dict get $near Cg_left]}] \
        [expr {abs([::shoal::test::fd::percent [dict get $mirror Cg_left] [dict get $near Cg_right]]) < 1e-6}]
} -result {1 1}

test fd-sides-5 {Metal2 1x/1x: each outer wire's own Cg exceeds the victim's, which its neighbours shield} -body {
    set s [::shoal::fd::capacitance [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2] -matrix 1]
    puts "fd-sides-5: Cg victim [format %.5f [dict get $s Cg]], left [format %.5f [dict get $s Cg_left]],\
        right [format %.5f [dict get $s Cg_right]] fF/um"
    list [expr {[dict get $s Cg_left] > [dict get $s Cg]}] [expr {[dict get $s Cg_right] > [dict get $s Cg]}]
} -result {1 1}

# Smoothness

test fd-smooth-1 {Metal2 1x/1x: Ctot at W + 1 nm and W + 2 nm steps one way, the second twice the first within 20%} -body {
    set width [dict get $::shoal::test::fd::stack layers Metal2 width]
    set totals {}
    foreach step {0 0.001 0.002} {
        lappend totals [dict get [::shoal::test::fd::split Metal2 1 1 -width [expr {$width + $step}]] Ctot]
    }
    set ratio [::shoal::fd::smoothness {*}$totals]
    puts "fd-smooth-1: steps [format %.3e [expr {[lindex $totals 1] - [lindex $totals 0]}]] and\
        [format %.3e [expr {[lindex $totals 2] - [lindex $totals 0]}]] fF/um, ratio [format %.3f $ratio]"
    expr {$ratio > 0}
} -result 1

test fd-smooth-2 {Metal2 1x/4x: Ctot at H + 1 nm and H + 2 nm moves smoothly too} -body {
    set height [dict get $::shoal::test::fd::stack layers Metal2 height]
    set totals {}
    foreach step {0 0.001 0.002} {
        lappend totals [dict get [::shoal::test::fd::split Metal2 1 4 -height [expr {$height + $step}]] Ctot]
    }
    expr {[::shoal::fd::smoothness {*}$totals] > 0}
} -result 1

test fd-smooth-3 {just past the limit: a second step 2.41 times the first fails, 2.39 passes} -body {
    list [catch {::shoal::fd::smoothness 1.0 1.1 1.241} message] [format %.2f [::shoal::fd::smoothness 1.0 1.1 1.239]]
} -result {1 2.39}

test fd-smooth-4 {just past the limit on the low side: 1.59 fails, 1.61 passes} -body {
    list [catch {::shoal::fd::smoothness 1.0 1.1 1.159}] [format %.2f [::shoal::fd::smoothness 1.0 1.1 1.161]]
} -result {1 1.61}

test fd-smooth-5 {steps of opposite sign fail} -body {
    ::shoal::fd::smoothness 1.0 1.1 0.9
} -returnCodes error -errorCode {SHOAL FD ROUGH} -match glob -result {*do not share a sign}

test fd-smooth-6 {a garbled value fails} -body {
    ::shoal::fd::smoothness 1.0 x 1.2
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {smoothness: x is not a number}

# Charges and convergence

test fd-solve-1 {the charges on all conductors and the plane sum to zero} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -left 1 -right 4]
    set charge [dict get [::shoal::fd::solve $section] charge victim]
    expr {abs([tcl::mathop::+ {*}[dict values $charge]]) < 1e-9 * [dict get $charge victim]}
} -result 1

test fd-solve-2 {the iteration limit: the count a solve needs passes, one fewer fails} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2]
    set needed [dict get [::shoal::fd::solve $section] iterations victim]
    set again [dict get [::shoal::fd::solve $section -maxiter $needed] iterations victim]
    list [expr {$again == $needed}] \
        [catch {::shoal::fd::solve $section -maxiter [expr {$needed - 1}]} message options] \
        [dict get $options -errorcode]
} -result {1 1 {SHOAL FD NOT_CONVERGED}}

test fd-solve-3 {a thin wire at W/H 20 over the plane in vacuum: Ctot by hand within 2% (eps*W/H and Palmer's edges by images)} -body {
    set pi [expr {acos(-1.0)}]
    set section {box {-50 50 0 50} conductors {{victim -2.5 2.5 0.25 0.26}} dielectrics {{0 50 1}}}
    set C [dict get [::shoal::fd::solve $section] charge victim victim]
    set hand [expr {$::shoal::test::fd::epsilon0 * 20.0 * (1.0 + 0.1 / $pi * (1.0 + log($pi * 20.0)))}]
    puts "fd-solve-3: [format %.5f $C] fF/um, by hand [format %.5f $hand]"
    expr {abs($C / $hand - 1.0) < 0.02}
} -result 1

test fd-solve-4 {ER scales the charge: a dielectric of 4.1 gives 4.1 times vacuum} -body {
    set vacuum [dict get [::shoal::fd::solve [::shoal::test::fd::small]] charge victim victim]
    set oxide [dict get [::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 5 4.1}}]] charge victim victim]
    set air [dict get [::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 5 1.0}}]] charge victim victim]
    format %.6f [expr {$oxide / $air}]
} -result 4.100000

test fd-solve-5 {a dielectric interface moves the charge: oxide below and air above lies between all-air and all-oxide} -body {
    set air [dict get [::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 5 1.0}}]] charge victim victim]
    set oxide [dict get [::shoal::fd::solve [::shoal::test::fd::small]] charge victim victim]
    set layered [dict get [::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 1.5 4.1} {1.5 5 1.0}}]] charge victim victim]
    expr {$air < $layered && $layered < $oxide}
} -result 1

# Bad arguments

test fd-args-1 {a box of three numbers is an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small box {0 1 0}]
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {box {x0 x1 z0 z1}: expected 4 numbers, got 3}

test fd-args-2 {a word in place of a number is an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small conductors {{victim -0.5 wide 1 1.5}}]
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {victim: "wide" is not a finite number}

test fd-args-3 {a conductor of four words is an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small conductors {{victim -0.5 0.5 1}}]
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {conductor 1: expected {name x0 x1 z0 z1}, got 4 words}

test fd-args-4 {a conductor of no height is degenerate} -body {
    ::shoal::fd::solve [::shoal::test::fd::small conductors {{victim -0.5 0.5 1 1}}]
} -returnCodes error -errorCode {SHOAL FD GEOMETRY} -match glob -result {conductor victim is degenerate*}

test fd-args-5 {overlapping conductors are an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small conductors {{victim -0.5 0.5 1 1.5} {left -1 -0.4 1.2 1.3}}]
} -returnCodes error -errorCode {SHOAL FD GEOMETRY} -result {conductors victim and left overlap or touch}

test fd-args-6 {a conductor on the plane lies outside the box} -body {
    ::shoal::fd::solve [::shoal::test::fd::small conductors {{victim -0.5 0.5 0 1}}]
} -returnCodes error -errorCode {SHOAL FD GEOMETRY} -result {conductor victim does not lie inside the box}

test fd-args-7 {a gap between dielectrics is an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 2 4.1} {2.5 5 4.1}}]
} -returnCodes error -errorCode {SHOAL FD DIELECTRIC} -match glob -result {*starts at 2.5, not at the top of the one below (2)}

test fd-args-8 {dielectrics short of the box top are an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 4 4.1}}]
} -returnCodes error -errorCode {SHOAL FD DIELECTRIC} -match glob -result {dielectrics span 0..4, short of the box*}

test fd-args-9 {an ER of zero is an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small dielectrics {{0 5 0}}]
} -returnCodes error -errorCode {SHOAL FD DIELECTRIC} -match glob -result {*er > 0*}

test fd-args-10 {an unknown option is an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small] -fast
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -match glob -result {bad option "-fast"*}

test fd-args-11 {-ratio: 1.3 is allowed, 1.31 is past the limit} -body {
    list [dict exists [::shoal::fd::solve [::shoal::test::fd::small] -ratio 1.3] charge] \
        [catch {::shoal::fd::solve [::shoal::test::fd::small] -ratio 1.31}]
} -result {1 1}

test fd-args-12 {-refine 0 is an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small] -refine 0
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {-refine "0": expected an integer 1 to 8}

test fd-args-13 {a victim the section lacks is an error} -body {
    ::shoal::fd::solve [::shoal::test::fd::small] -victim aggressor
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {-victim aggressor: no conductor of that name}

test fd-args-14 {a section without dielectrics is an error} -body {
    ::shoal::fd::solve {box {-5 5 0 5} conductors {{victim -0.5 0.5 1 1.5}}}
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {section: keys box, conductors and dielectrics are required}

test fd-args-15 {the name ground is kept for the plane} -body {
    ::shoal::fd::solve [::shoal::test::fd::small conductors {{ground -0.5 0.5 1 1.5}}]
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {conductor name ground is reserved for the plane}

test fd-args-16 {cross_section refuses wires that overlap} -body {
    ::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -width 0.5
} -returnCodes error -errorCode {SHOAL FD GEOMETRY} -match glob -result {*wires left and victim leave a spacing of -0.02 um}

test fd-args-17 {cross_section refuses a width of zero} -body {
    ::shoal::fd::cross_section $::shoal::test::fd::stack Metal2 -width 0
} -returnCodes error -errorCode {SHOAL FD ARGUMENT} -result {shoal::fd::cross_section: -width 0 is not a positive length}

# Cross-sections of the kit's stack

test fd-section-1 {Metal2: plane at 0, wires 0.5 to 0.99 um, walls and top 21 um (42 H) beyond, one oxide of ER 4.1 below them} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack Metal2]
    list [dict get $section box] [lindex [dict get $section conductors] 1] [lindex [dict get $section dielectrics] 0]
} -result {{-21.58 21.58 0.0 21.99} {victim -0.1 0.1 0.5 0.99} {0.0 0.5 4.1}}

test fd-section-2 {TopMetal1: the nitride and air above it enter the section} -body {
    set section [::shoal::fd::cross_section $::shoal::test::fd::stack TopMetal1]
    lsort -unique -real [lmap d [dict get $section dielectrics] {lindex $d 2}]
} -result {1 4.1 6.6}

test fd-section-3 {a thicker wire lifts the dielectrics above it and H lifts the wire} -body {
    set stack $::shoal::test::fd::stack
    set nominal [::shoal::fd::cross_section $stack TopMetal1]
    set moved [::shoal::fd::cross_section $stack TopMetal1 -thickness 2.1 -height 0.95]
    set shift {}
    foreach a [dict get $nominal dielectrics] b [dict get $moved dielectrics] {
        if {[lindex $a 0] >= 0.85 + 2.0} {
            lappend shift [format %.3f [expr {[lindex $b 0] - [lindex $a 0]}]]
        }
    }
    lsort -unique $shift
} -result 0.200

# Build

test fd-build-1 {the loaded solver was built from src/fd.c} -body {
    expr {[::shoal::fd::build] eq [::sha2::sha256 -hex -filename [::shoal::path src fd.c]]}
} -result 1

test fd-build-2 {a source that differs from the build is refused} -body {
    set dir [::shoal::test::scratch fd_stale]
    set copy [file join $dir fd.c]
    file copy [::shoal::path src fd.c] $copy
    set channel [open $copy a]
    puts $channel {/* changed */}
    close $channel
    ::shoal::fd::load_solver [::shoal::path build lib libshoalfd.so] $copy
} -returnCodes error -errorCode {SHOAL FD STALE} -match glob -result {*was built from another*}

test fd-build-3 {a missing library is refused} -body {
    ::shoal::fd::load_solver [file join [::shoal::test::scratch fd_missing] libshoalfd.so]
} -returnCodes error -errorCode {SHOAL FD NOT_BUILT} -match glob -result {*the field solver is not built*}

test fd-probe-1 {NaN, Inf and 1e400 for each length and -left are refused naming the option} -body {
    set stack [::shoal::stack::load]
    set out {}
    foreach option {-width -thickness -height -offset -left} {
        foreach value {NaN Inf 1e400} {
            set rc [catch {::shoal::fd::cross_section $stack Metal2 $option $value} message options]
            lappend out [expr {$rc == 1 && [dict get $options -errorcode] eq {SHOAL FD ARGUMENT} &&
                               [string match "shoal::fd::cross_section: $option $value is not a *" $message]}]
        }
    }
    lsort -unique $out
} -result 1

test fd-probe-2 {-matrix maybe names the option, and a SECTION that is no dict names SECTION} -body {
    set stack [::shoal::stack::load]
    catch {::shoal::fd::capacitance [::shoal::fd::cross_section $stack Metal2] -matrix maybe} one
    catch {::shoal::fd::solve {a b c}} two options
    list $one $two [dict get $options -errorcode]
} -result {{shoal::fd::capacitance: -matrix is 'maybe', not a boolean} {shoal::fd::solve: SECTION 'a b c' is not a dict of box, conductors and dielectrics} {SHOAL FD ARGUMENT}}

test fd-probe-3 {spacings 010 and 0 in structures.spec are refused naming the key, and 1 2 is taken} -body {
    set dir [::shoal::test::scratch fd_spacings]
    set out {}
    foreach spacings {{1 010} {0 1} {1 2}} {
        set path [::shoal::test::write [file join $dir structures.spec] "spacings {$spacings}\nwidth lef\n"]
        if {[catch {::shoal::fd::structures $path} message]} {
            lappend out [regsub {^.*structures.spec: } $message {}]
        } else {
            lappend out [lmap s $message {lindex $s 0}]
        }
    }
    join $out \n
} -result "key 'spacings' holds '010', not a whole number of pitches of at least 1 in decimal digits
key 'spacings' holds '0', not a whole number of pitches of at least 1 in decimal digits
1x/1x 1x/2x 2x/1x 2x/2x"

cleanupTests
