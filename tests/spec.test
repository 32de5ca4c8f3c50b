# Spec reader tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::spec {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
}

test spec-read-comments-1 {comment lines holding braces, a quote and odd words are dropped} -body {
    set d [::shoal::spec::read [file join $::shoal::test::spec::cases spec_comments.spec]]
    list [dict size $d] [dict get $d a] [dict get $d b x] [dict get $d b y]
} -result {2 1 2 3}

test spec-read-unbalanced-1 {an unclosed brace is an error naming the file} -body {
    ::shoal::spec::read [file join $::shoal::test::spec::cases spec_unbalanced.spec]
} -returnCodes error -match glob -result {*cases/spec_unbalanced.spec: not a well-formed dict*}

test spec-read-odd-1 {an odd number of words is an error naming the file} -body {
    ::shoal::spec::read [file join $::shoal::test::spec::cases spec_odd.spec]
} -returnCodes error -match glob -result {*cases/spec_odd.spec: not a well-formed dict*}

test spec-read-missing-1 {a missing spec file is an error naming it} -body {
    ::shoal::spec::read [file join [::shoal::test::tmpdir] no_such.spec]
} -returnCodes error -match glob -result {*/no_such.spec: no such file}

test spec-read-empty-braces-1 {a value that is an empty brace pair reads as an empty value} -body {
    set f [::shoal::test::write [file join [::shoal::test::scratch spec] empty.spec] "# empty value\na {}\nb 2\n"]
    set d [::shoal::spec::read $f]
    list [dict size $d] [dict get $d a] [dict get $d b]
} -result {2 {} 2}

test spec-get-1 {get by a key path returns the value} -body {
    set f [file join $::shoal::test::spec::cases spec_comments.spec]
    ::shoal::spec::get $f [::shoal::spec::read $f] b y
} -result 3

test spec-get-missing-1 {a missing inner key is an error naming the file and the key path} -body {
    set f [file join $::shoal::test::spec::cases spec_comments.spec]
    ::shoal::spec::get $f [::shoal::spec::read $f] b z
} -returnCodes error -match glob -result {*cases/spec_comments.spec: key 'b/z' is missing}

test spec-get-missing-2 {a missing top key is an error naming the file and the key} -body {
    set f [file join $::shoal::test::spec::cases spec_comments.spec]
    ::shoal::spec::get $f [::shoal::spec::read $f] nokey
} -returnCodes error -match glob -result {*cases/spec_comments.spec: key 'nokey' is missing}

test spec-read-shipped-1 {the four shipped specs read as dicts with their top keys} -body {
    list [lsort [dict keys [::shoal::spec::read [::shoal::test::path specs cells.spec]]]] \
        [lsort [dict keys [::shoal::spec::read [::shoal::test::path specs char.spec]]]] \
        [lsort [dict keys [::shoal::spec::read [::shoal::test::path specs corners.spec]]]] \
        [lsort [dict keys [::shoal::spec::read [::shoal::test::path specs waveform.spec]]]]
} -result {{sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2} {cells fanout_chains finer options paths pincap_max_ff pinload_checks refine sequential settle} {interconnect pvt} waveform}

test spec-whole-1 {decimal whole numbers pass, a leading zero, a sign, a fraction, hex and a word fail} -body {
    lmap value {0 1 10 200 3000 18446744073709551615 010 00 012 -1 +1 1.0 1e3 0x10 { 1} ten {}} {
        ::shoal::spec::whole $value
    }
} -result {1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0}

cleanupTests
