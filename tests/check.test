# Liberty check tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::check {
    variable liberty "library (shoal_test) \{\n\}\n"
    variable path [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]
}

# A report.json as signoff writes it, judging the given text at liberty/shoal_typ_1p20V_25C.lib
proc ::shoal::test::check::report {text {item typ_1p20V_25C/plain}} {
    set digest [::sha2::sha256 -hex [encoding convertto utf-8 $text]]
    set json "\{\"inputs\": \{\"liberty/shoal_typ_1p20V_25C.lib\": \"$digest\"\},\
        \"checks\": \{\"reference\": \{\"status\": \"pass\", \"items\": \[\{\"name\": \"$item\",\
        \"status\": \"pass\", \"text\": \"6.0 % (at most 25), the median of 608 entries; sg13g2_buf_8 is furthest, at 6.4%\"\}\]\}\}\}"
    return [::shoal::test::write [file join [::shoal::test::scratch json] report.json] $json]
}

# Read signoff's kit median

test check-kit-median-1 {a report.json that judged this very text gives the reference item's text and status} -body {
    set json [::shoal::test::check::report $::shoal::test::check::liberty]
    ::shoal::check::kit_median $json $::shoal::test::check::path $::shoal::test::check::liberty typ_1p20V_25C
} -result {value {6.0 % (at most 25), the median of 608 entries; sg13g2_buf_8 is furthest, at 6.4% (pass)}}

test check-kit-median-2 {a text that differs by one byte from the judged one gives none, never the old figure} -body {
    set json [::shoal::test::check::report $::shoal::test::check::liberty]
    lassign [::shoal::check::kit_median $json $::shoal::test::check::path "$::shoal::test::check::liberty " typ_1p20V_25C] kind reason
    list $kind [string match "*did not judge this Liberty as written*" $reason]
} -result {none 1}

test check-kit-median-3 {slow_1p08V_150C, whose header is the 125 C one, has no kit median} -body {
    lassign [::shoal::check::kit_median /nonexistent.json $::shoal::test::check::path {} slow_1p08V_150C] kind reason
    list $kind $reason
} -result {none {the kit ships no Liberty at slow_1p08V_150C, so signoff makes no kit median there}}

test check-kit-median-4 {a missing report.json gives none naming it} -body {
    lassign [::shoal::check::kit_median /nonexistent/report.json $::shoal::test::check::path {} typ_1p20V_25C] kind reason
    list $kind [string match "/nonexistent/report.json is not there*" $reason]
} -result {none 1}

test check-kit-median-5 {a report that judged the text but has no item for the PVT is an error} -body {
    set json [::shoal::test::check::report $::shoal::test::check::liberty fast_1p32V_m40C/plain]
    ::shoal::check::kit_median $json $::shoal::test::check::path $::shoal::test::check::liberty typ_1p20V_25C
} -returnCodes error -match glob -result {*the reference check has no item typ_1p20V_25C/plain*}

test check-kit-median-6 {a garbled report.json is an error} -body {
    set json [::shoal::test::write [file join [::shoal::test::scratch garbled] report.json] "\{\"inputs\": \{"]
    ::shoal::check::kit_median $json $::shoal::test::check::path $::shoal::test::check::liberty typ_1p20V_25C
} -returnCodes error -match glob -result *

# Read the cells of a Liberty

test check-cells-1 {the committed typ Liberty gives every cell of the specs with its input pins} -body {
    set cells [::shoal::check::cells [::shoal::test::read $::shoal::test::check::path] typ]
    lsort [dict keys $cells]
} -result {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2}

test check-limit-1 {the timed-path limit of specs/char.spec is 10%} -body {
    ::shoal::check::limit
} -result 10

cleanupTests
