# Test runner

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

tcltest::configure -testdir [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv

namespace eval ::shoal::all {
    variable totals {}
}

# Keep the totals as runAllTests enters cleanupTests, which resets them. runAllTests
# prints the totals but leaves the exit status at 0, so this script sets it.
proc ::shoal::all::snapshot {cmd op} {
    variable totals
    if {[lindex $cmd 1] eq "1"} {
        set totals [array get ::tcltest::numTests]
    }
}
trace add execution ::tcltest::cleanupTests enter ::shoal::all::snapshot

# Run every test file, each in its own tclsh
set failed_files [runAllTests]

# Collect the problems
set t [dict merge {Total 0 Passed 0 Skipped 0 Failed 0} $::shoal::all::totals]
set problems {}
if {$failed_files} {
    lappend problems "a test file failed or exited with an error"
}
if {[dict get $t Total] == 0} {
    lappend problems "no test ran"
}
if {[dict get $t Failed] > 0} {
    lappend problems "[dict get $t Failed] tests failed"
}

# Allow skips only in a run narrowed by -match or -skip, where tcltest counts the tests
# left unselected as skipped. SHOAL's tests have no constraints, so a skip in a whole run
# is a fault.
set narrowed [expr {[lsearch -exact $argv -match] >= 0 || [lsearch -exact $argv -skip] >= 0}]
if {$narrowed} {
    if {[dict get $t Passed] + [dict get $t Failed] == 0} {
        lappend problems "no test matched the selection"
    }
} else {
    if {[dict get $t Skipped] > 0} {
        lappend problems "[dict get $t Skipped] tests were skipped (SHOAL skips none)"
    }
    if {[dict get $t Passed] != [dict get $t Total]} {
        lappend problems "[dict get $t Passed] of [dict get $t Total] tests passed"
    }
}

# Report the totals
puts [outputChannel] "all.tcl: [dict get $t Total] tests, [dict get $t Passed] passed,\
    [dict get $t Skipped] skipped, [dict get $t Failed] failed"
if {[llength $problems]} {
    puts [outputChannel] "all.tcl: FAIL: [join $problems {; }]"
    exit 1
}
puts [outputChannel] "all.tcl: PASS"
exit 0
