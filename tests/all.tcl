# all.tcl -- runs every tests/*.test of SHOAL with tcltest, each file in its own tclsh,
# and exits 1 unless every test ran and passed.
#
#   tclsh tests/all.tcl ?tcltest options?
#   tclsh tests/all.tcl -file pool.test -match pool-key-temp-1     one test, as a fault runs it
#
# tcltest's runAllTests prints the totals but leaves the exit status alone. The totals
# of all files are taken from tcltest::numTests as cleanupTests is entered at the end
# of runAllTests (before it resets them); the run fails when a test failed, when no
# test ran, when a test file exited with an error, and, in a whole run, when a test was
# skipped or Passed differs from Total.

package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

tcltest::configure -testdir [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv

namespace eval ::shoal::all {
    variable totals {}
}

# ::shoal::all::snapshot -- keep the totals as runAllTests calls cleanupTests 1.
proc ::shoal::all::snapshot {cmd op} {
    variable totals
    if {[lindex $cmd 1] eq "1"} {
        set totals [array get ::tcltest::numTests]
    }
}
trace add execution ::tcltest::cleanupTests enter ::shoal::all::snapshot

set failed_files [runAllTests]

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
# A run narrowed by -match or -skip (a fault's targeted command) leaves the other tests
# unselected, which tcltest counts as skipped; SHOAL's tests have no constraints, so in a
# whole run a skip is a fault of the run.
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
puts [outputChannel] "all.tcl: [dict get $t Total] tests, [dict get $t Passed] passed,\
    [dict get $t Skipped] skipped, [dict get $t Failed] failed"
if {[llength $problems]} {
    puts [outputChannel] "all.tcl: FAIL: [join $problems {; }]"
    exit 1
}
puts [outputChannel] "all.tcl: PASS"
exit 0
