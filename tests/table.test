# Table lookup tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::table {
    # Table F holds f(x, y) = 2 + 3x + 5y + 7xy on non-uniform axes. f is bilinear, so the
    # interpolated value equals f everywhere, and its nine values all differ.
    variable fx {1 2 5}
    variable fy {10 20 60}
    variable fv {{125 245 725} {198 388 1148} {417 817 2417}}
    # Table G is not bilinear. Each expected value is worked by hand in its test, with u and
    # v the fractions along index_1 and index_2.
    variable gx {0 1 3}
    variable gy {0 2 6}
    variable gv {{1 4 9} {2 8 3} {7 5 11}}
}

# f(x, y) of table F
proc ::shoal::test::table::f {x y} {
    return [expr {2 + 3.0*$x + 5.0*$y + 7.0*$x*$y}]
}

# Compare table F at (x, y) with f(x, y)
proc ::shoal::test::table::onF {x y} {
    variable fx; variable fy; variable fv
    return [::shoal::test::near [::shoal::table::bilinear $fx $fy $fv $x $y] [f $x $y] 1e-12]
}

# Read table G at (x, y)
proc ::shoal::test::table::onG {x y} {
    variable gx; variable gy; variable gv
    return [::shoal::table::bilinear $gx $gy $gv $x $y]
}

# Read table F against f(x, y)

test table-bilinear-grid-1 {F at its nine grid points gives the nine values} -body {
    set out {}
    foreach x $::shoal::test::table::fx row $::shoal::test::table::fv {
        foreach y $::shoal::test::table::fy value $row {
            lappend out [::shoal::test::table::onF $x $y]
            lappend out [::shoal::test::near [::shoal::table::bilinear \
                $::shoal::test::table::fx $::shoal::test::table::fy $::shoal::test::table::fv $x $y] \
                $value 1e-12]
        }
    }
    lsort -unique $out
} -result 1

test table-bilinear-offgrid-1 {F off the grid in both axes, first intervals: (1.5, 12) = 192.5} -body {
    list [::shoal::test::table::onF 1.5 12] \
        [::shoal::test::near [::shoal::table::bilinear $::shoal::test::table::fx \
            $::shoal::test::table::fy $::shoal::test::table::fv 1.5 12] 192.5 1e-12]
} -result {1 1}

test table-bilinear-last-interval-1 {F in the last interval of both axes: (4, 50) = 1664} -body {
    list [::shoal::test::table::onF 4 50] \
        [::shoal::test::near [::shoal::table::bilinear $::shoal::test::table::fx \
            $::shoal::test::table::fy $::shoal::test::table::fv 4 50] 1664 1e-12]
} -result {1 1}

test table-bilinear-last-interval-2 {F in the last interval of index_1, first of index_2: (3.5, 15) = 455} -body {
    ::shoal::test::table::onF 3.5 15
} -result 1

test table-bilinear-last-point-1 {F exactly at the last point (5, 60) = 2417} -body {
    ::shoal::table::bilinear $::shoal::test::table::fx $::shoal::test::table::fy \
        $::shoal::test::table::fv 5 60
} -result 2417.0

test table-bilinear-first-point-1 {F exactly at the first point (1, 10) = 125} -body {
    ::shoal::table::bilinear $::shoal::test::table::fx $::shoal::test::table::fy \
        $::shoal::test::table::fv 1 10
} -result 125.0

test table-bilinear-unequal-axes-1 {3x2 table of f on {1 2 5} x {10 60}: (4, 35) = 1169} -body {
    ::shoal::test::near [::shoal::table::bilinear {1 2 5} {10 60} \
        {{125 725} {198 1148} {417 2417}} 4 35] 1169 1e-12
} -result 1

test table-bilinear-unequal-axes-2 {2x4 table of f on {1 5} x {10 20 30 60}: (3, 25) = 661} -body {
    ::shoal::test::near [::shoal::table::bilinear {1 5} {10 20 30 60} \
        {{125 245 365 725} {417 817 1217 2417}} 3 25] 661 1e-12
} -result 1

# Read table G against hand figures

test table-bilinear-hand-1 {G off the grid, first intervals: (0.25, 1.5) = 4.0625 by hand} -body {
    # u = 0.25, v = 0.75; corners 1 4 / 2 8:
    # 0.75*0.25*1 + 0.75*0.75*4 + 0.25*0.25*2 + 0.25*0.75*8 = 0.1875 + 2.25 + 0.125 + 1.5
    ::shoal::test::near [::shoal::test::table::onG 0.25 1.5] 4.0625 1e-12
} -result 1

test table-bilinear-hand-2 {G in the last interval of both axes: (2.5, 3) = 6.5625 by hand} -body {
    # u = (2.5-1)/2 = 0.75, v = (3-2)/4 = 0.25; corners 8 3 / 5 11:
    # 0.25*0.75*8 + 0.25*0.25*3 + 0.75*0.75*5 + 0.75*0.25*11 = 1.5 + 0.1875 + 2.8125 + 2.0625.
    # Rows and columns swapped would give 5.5625.
    ::shoal::test::near [::shoal::test::table::onG 2.5 3] 6.5625 1e-12
} -result 1

test table-bilinear-hand-3 {G on an inner grid line of index_1: (1, 4) = 5.5 by hand} -body {
    # u = 0 in the interval [1, 3]; v = 0.5 between 8 and 3
    ::shoal::test::near [::shoal::test::table::onG 1 4] 5.5 1e-12
} -result 1

test table-bilinear-hand-4 {G on the last index_1 point, mid index_2: (3, 4) = 8 by hand} -body {
    # u = 1; v = 0.5 between 5 and 11
    ::shoal::test::near [::shoal::test::table::onG 3 4] 8 1e-12
} -result 1

test table-bilinear-hand-5 {G at the last point (3, 6) = 11 and at grid point (1, 2) = 8} -body {
    list [::shoal::test::table::onG 3 6] [::shoal::test::table::onG 1 2]
} -result {11.0 8.0}

# Reject values off the axes and garbled tables

test table-error-range-1 {index_1 value just below its first point (0.999 < 1) is an error naming it} -body {
    ::shoal::test::table::onF 0.999 20
} -returnCodes error -match glob -result {*0.999*outside*}

test table-error-range-2 {index_1 value just past its last point (5.001 > 5) is an error naming it} -body {
    ::shoal::test::table::onF 5.001 20
} -returnCodes error -match glob -result {*5.001*outside*}

test table-error-range-3 {index_2 value just below its first point (9.999 < 10) is an error naming it} -body {
    ::shoal::test::table::onF 2 9.999
} -returnCodes error -match glob -result {*9.999*outside*}

test table-error-range-4 {index_2 value just past its last point (60.001 > 60) is an error naming it} -body {
    ::shoal::test::table::onF 2 60.001
} -returnCodes error -match glob -result {*60.001*outside*}

test table-error-rising-1 {index_1 with two equal points {1 2 2} is an error} -body {
    ::shoal::table::bilinear {1 2 2} {10 20 60} $::shoal::test::table::fv 1.5 15
} -returnCodes error -match glob -result {*1 2 2*not strictly rising*}

test table-error-rising-2 {index_1 falling {1 5 2} is an error} -body {
    ::shoal::table::bilinear {1 5 2} {10 20 60} $::shoal::test::table::fv 1.5 15
} -returnCodes error -match glob -result {*1 5 2*not strictly rising*}

test table-error-rising-3 {index_2 falling {10 60 20} is an error} -body {
    ::shoal::table::bilinear {1 2 5} {10 60 20} $::shoal::test::table::fv 1.5 15
} -returnCodes error -match glob -result {*10 60 20*not strictly rising*}

test table-error-row-1 {a row one value short is an error naming the row} -body {
    ::shoal::table::bilinear {1 2 5} {10 20 60} {{125 245 725} {198 388} {417 817 2417}} 1.5 15
} -returnCodes error -match glob -result {*198 388*2 values for 3 points*}

test table-error-row-2 {a row one value long is an error naming the row} -body {
    ::shoal::table::bilinear {1 2 5} {10 20 60} {{125 245 725} {198 388 1148 9} {417 817 2417}} 1.5 15
} -returnCodes error -match glob -result {*198 388 1148 9*4 values for 3 points*}

test table-error-rows-1 {two rows for three points of index_1 is an error} -body {
    ::shoal::table::bilinear {1 2 5} {10 20 60} {{125 245 725} {198 388 1148}} 1.5 15
} -returnCodes error -match glob -result {*2 rows for 3 points*}

test table-error-garbled-1 {a non-numeric value at a corner of the interval read is an error naming it} -body {
    ::shoal::table::bilinear {1 2 5} {10 20 60} {{125 245 725} {198 abc 1148} {417 817 2417}} 1.5 15
} -returnCodes error -match glob -result {*abc*}

test table-error-garbled-2 {a non-numeric value elsewhere in the table is an error naming it} -body {
    # The table is garbled whichever interval is read: (1.5, 15) reads the first cell only.
    ::shoal::table::bilinear {1 2 5} {10 20 60} {{125 245 725} {198 388 1148} {417 817 abc}} 1.5 15
} -returnCodes error -match glob -result {*abc*}

test table-error-garbled-3 {a non-numeric index point is an error naming the axis} -body {
    ::shoal::table::bilinear {1 x 5} {10 20 60} $::shoal::test::table::fv 1.5 15
} -returnCodes error -match glob -result {*1 x 5*}

test table-error-garbled-4 {a non-numeric place to read is an error naming it} -body {
    ::shoal::test::table::onF abc 15
} -returnCodes error -match glob -result {*abc*}

# Find intervals

test table-interval-1 {interval of {1 2 5}: first point, inside the first, inner point, last point} -body {
    list [::shoal::table::interval {1 2 5} 1] [::shoal::table::interval {1 2 5} 1.5] \
        [::shoal::table::interval {1 2 5} 2] [::shoal::table::interval {1 2 5} 4.999] \
        [::shoal::table::interval {1 2 5} 5]
} -result {0 0 1 1 1}

test table-interval-2 {interval of a four-point axis {1 2 4 8}: each interval and the last point} -body {
    list [::shoal::table::interval {1 2 4 8} 1.1] [::shoal::table::interval {1 2 4 8} 3] \
        [::shoal::table::interval {1 2 4 8} 7] [::shoal::table::interval {1 2 4 8} 8]
} -result {0 1 2 2}

test table-interval-error-1 {an axis of one point is an error} -body {
    ::shoal::table::interval {1} 1
} -returnCodes error -match glob -result {*fewer than two points*}

test table-interval-error-2 {a value just past either end of the axis is an error} -body {
    list [catch {::shoal::table::interval {1 2 5} 0.9999} a] [catch {::shoal::table::interval {1 2 5} 5.0001} b] \
        [string match *0.9999*outside* $a] [string match *5.0001*outside* $b]
} -result {1 1 1 1}

test table-interval-error-3 {NaN as the value is an error (it lies on no axis)} -body {
    ::shoal::table::interval {1 2 5} NaN
} -returnCodes error -match glob -result {*NaN*}

cleanupTests
