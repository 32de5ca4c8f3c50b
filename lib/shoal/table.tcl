# NLDM table lookup

namespace eval ::shoal::table {
    namespace export bilinear interval
}

proc ::shoal::table::interval {axis x} {
    # Check the axis
    set n [llength $axis]
    if {$n < 2} {
        error "axis '$axis' has fewer than two points"
    }
    # Reject NaN by v != v, since string is double accepts it
    foreach v $axis {
        if {![string is double -strict $v] || $v != $v} {
            error "axis '$axis' holds '$v', not a number"
        }
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $axis $i] <= [lindex $axis $i-1]} {
            error "axis '$axis' is not strictly rising at point $i"
        }
    }

    # Check the value
    if {![string is double -strict $x] || $x != $x
        || $x < [lindex $axis 0] || $x > [lindex $axis end]} {
        error "value '$x' lies outside the axis [lindex $axis 0] .. [lindex $axis end]"
    }

    # Find the interval, the last one holding the last point
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x < [lindex $axis $i+1]} {
            return $i
        }
    }
    return [expr {$n - 2}]
}

proc ::shoal::table::bilinear {index_1 index_2 values x1 x2} {
    # Check the table
    if {[llength $values] != [llength $index_1]} {
        error "table has [llength $values] rows for [llength $index_1] points of index_1"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            error "table row '$row' has [llength $row] values for [llength $index_2] points of index_2"
        }
        foreach v $row {
            if {![string is double -strict $v] || $v != $v} {
                error "table row '$row' holds '$v', not a number"
            }
        }
    }

    # Interpolate in the interval
    set i [interval $index_1 $x1]
    set j [interval $index_2 $x2]
    set a0 [lindex $index_1 $i]; set a1 [lindex $index_1 $i+1]
    set b0 [lindex $index_2 $j]; set b1 [lindex $index_2 $j+1]
    set u [expr {($x1 - $a0) / double($a1 - $a0)}]
    set v [expr {($x2 - $b0) / double($b1 - $b0)}]
    set f00 [lindex $values $i $j];   set f01 [lindex $values $i $j+1]
    set f10 [lindex $values $i+1 $j]; set f11 [lindex $values $i+1 $j+1]
    return [expr {(1-$u)*(1-$v)*$f00 + (1-$u)*$v*$f01 + $u*(1-$v)*$f10 + $u*$v*$f11}]
}
