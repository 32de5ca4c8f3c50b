# Kit reader tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::kit {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    # Keep PDK_ROOT for the wrong-kit tests to restore
    variable saved [array get ::env PDK_ROOT]
}

proc ::shoal::test::kit::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::shoal::test::kit::restore {} {
    variable saved
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
}

# Read header thresholds

test kit-thresholds-kit-1 {the kit's typ_1p20V_25C header gives the nine attributes} -body {
    set th [::shoal::kit::thresholds [::shoal::kit::liberty typ_1p20V_25C]]
    list [dict size $th] [dict get $th input_threshold_pct_rise] [dict get $th input_threshold_pct_fall] \
        [dict get $th output_threshold_pct_rise] [dict get $th output_threshold_pct_fall] \
        [dict get $th slew_lower_threshold_pct_rise] [dict get $th slew_lower_threshold_pct_fall] \
        [dict get $th slew_upper_threshold_pct_rise] [dict get $th slew_upper_threshold_pct_fall] \
        [dict get $th slew_derate_from_library]
} -result {9 50 50 50 50 20 20 80 80 1}

test kit-thresholds-kit-2 {the kit Liberty path of a corner lies in the kit's sg13g2_stdcell/lib} -body {
    set p [::shoal::kit::liberty slow_1p08V_125C]
    list [file isfile $p] [file tail $p] [file tail [file dirname $p]]
} -result {1 sg13g2_stdcell_slow_1p08V_125C.lib lib}

test kit-thresholds-ok-1 {a small header with all nine attributes reads as the kit's} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_ok.lib]
} -result {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1}

test kit-thresholds-quoted-1 {quoted values ("50") read as numbers} -body {
    dict get [::shoal::kit::thresholds [::shoal::test::kit::case header_quoted.lib]] slew_upper_threshold_pct_rise
} -result 80

test kit-thresholds-missing-1 {a header without slew_upper_threshold_pct_rise fails naming file and attribute} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_no_slew_upper_rise.lib]
} -returnCodes error -match glob -result {*header_no_slew_upper_rise.lib:*slew_upper_threshold_pct_rise*}

test kit-thresholds-missing-2 {the attribute inside a cell group is not the header's: fails naming it} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_upper_rise_in_cell.lib]
} -returnCodes error -match glob -result {*header_upper_rise_in_cell.lib:*slew_upper_threshold_pct_rise*}

test kit-thresholds-missing-3 {the attribute inside a comment is not the header's: fails naming it} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_upper_rise_in_comment.lib]
} -returnCodes error -match glob -result {*header_upper_rise_in_comment.lib:*slew_upper_threshold_pct_rise*}

test kit-thresholds-garbled-1 {slew_derate_from_library 'one' fails naming file, attribute and value} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_garbled_derate.lib]
} -returnCodes error -match glob -result {*header_garbled_derate.lib:*slew_derate_from_library*one*}

test kit-thresholds-garbled-2 {slew_derate_from_library 0 (just past: positive) fails naming file and attribute} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_zero_derate.lib]
} -returnCodes error -match glob -result {*header_zero_derate.lib:*slew_derate_from_library*}

test kit-thresholds-order-1 {slew lower 80 above upper 20 (fall) fails naming file and the thresholds} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_lower_above_upper.lib]
} -returnCodes error -match glob -result {*header_lower_above_upper.lib:*fall*80*20*}

test kit-thresholds-order-2 {slew lower equal to upper, 50 and 50 (rise; just past lower < upper), fails} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_lower_equals_upper.lib]
} -returnCodes error -match glob -result {*header_lower_equals_upper.lib:*rise*50*50*}

test kit-thresholds-order-3 {slew upper 100 (just past upper < 100) fails naming the file} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_upper_at_100.lib]
} -returnCodes error -match glob -result {*header_upper_at_100.lib:*rise*100*}

test kit-thresholds-range-1 {input_threshold_pct_rise 150, above 100% of the supply, fails naming file and attribute} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_input_threshold_above_100.lib]
} -returnCodes error -match glob -result {*header_input_threshold_above_100.lib:*input_threshold_pct_rise*150*}

test kit-thresholds-delay-typo-1 {input_threshold_pct_rise 5 (a typo for 50) fails naming file, attribute and value} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_input_threshold_5.lib]
} -returnCodes error -errorCode {SHOAL KIT THRESHOLD} \
  -match glob -result {*header_input_threshold_5.lib: input_threshold_pct_rise is 5, outside the rise slew thresholds 20 to 80}

test kit-thresholds-delay-low-1 {input_threshold_pct_rise 19.9, just below the lower rise slew threshold 20, fails} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_input_threshold_19p9.lib]
} -returnCodes error -errorCode {SHOAL KIT THRESHOLD} -match glob -result {*input_threshold_pct_rise is 19.9*}

test kit-thresholds-delay-low-2 {input_threshold_pct_rise 20, on the lower rise slew threshold, is accepted} -body {
    dict get [::shoal::kit::thresholds [::shoal::test::kit::case header_input_threshold_20.lib]] input_threshold_pct_rise
} -result 20

test kit-thresholds-delay-high-1 {output_threshold_pct_fall 80.1, just above the upper fall slew threshold 80, fails} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_output_threshold_80p1.lib]
} -returnCodes error -errorCode {SHOAL KIT THRESHOLD} \
  -match glob -result {*output_threshold_pct_fall is 80.1, outside the fall slew thresholds 20 to 80}

test kit-thresholds-nofile-1 {a missing Liberty file fails naming it} -body {
    ::shoal::kit::thresholds [::shoal::test::kit::case header_no_such_file.lib]
} -returnCodes error -match glob -result {*header_no_such_file.lib: no such file}

# Read areas from the cell LEF

test kit-area-1 {sg13g2_inv_1 is 1.44 um by 3.78 um in the cell LEF: 5.4432 um^2 (hand figure)} -body {
    # 1.44 * 3.78 = 5.4432
    ::shoal::test::near [::shoal::kit::area sg13g2_inv_1] 5.4432 1e-12
} -result 1

test kit-area-2 {sg13g2_inv_1 is not read from sg13g2_inv_16 (a longer name after it)} -body {
    # sg13g2_inv_16 is 9.12 um by 3.78 um, 34.4736 um^2
    list [::shoal::test::near [::shoal::kit::area sg13g2_inv_16] 34.4736 1e-12] \
        [::shoal::test::near [::shoal::kit::area sg13g2_inv_1] 5.4432 1e-12]
} -result {1 1}

test kit-area-unknown-1 {an unknown cell fails naming the LEF and the cell} -body {
    ::shoal::kit::area sg13g2_nocell_1
} -returnCodes error -match glob -result {*sg13g2_stdcell.lef: no MACRO sg13g2_nocell_1*}

test kit-area-missing-lef-1 {a missing LEF fails naming it} -body {
    ::shoal::kit::area sg13g2_inv_1 [file join [::shoal::test::tmpdir] no_such.lef]
} -returnCodes error -match glob -result {*no_such.lef: no such file}

test kit-area-garbled-1 {a LEF whose SIZE is not a number fails naming the LEF, cell and value} -body {
    set lef [::shoal::test::write [file join [::shoal::test::scratch lef] garbled.lef] \
        "MACRO sg13g2_test_1\n  CLASS CORE ;\n  SIZE 1.44 BY x.78 ;\nEND sg13g2_test_1\n"]
    ::shoal::kit::area sg13g2_test_1 $lef
} -returnCodes error -match glob -result {*garbled.lef:*sg13g2_test_1*x.78*}

# Read ports from the kit netlist

test kit-ports-1 {sg13g2_inv_1's subcircuit ports are Y A VDD VSS} -body {
    ::shoal::kit::ports sg13g2_inv_1
} -result {Y A VDD VSS}

test kit-ports-unknown-1 {an unknown cell fails naming the netlist and the cell} -body {
    ::shoal::kit::ports sg13g2_nocell_1
} -returnCodes error -match glob -result {*sg13g2_stdcell.spice: no .subckt sg13g2_nocell_1}

# Point at a wrong kit

test kit-root-1 {the kit folder is $PDK_ROOT/ihp-sg13g2} -body {
    string equal [::shoal::kit::root] [file join $::env(PDK_ROOT) ihp-sg13g2]
} -result 1

test kit-root-nokit-1 {PDK_ROOT on an empty folder (nokit): root fails naming PDK_ROOT/ihp-sg13g2} -setup {
    set dir [::shoal::test::scratch nokit]
    set ::env(PDK_ROOT) $dir
} -body {
    catch {::shoal::kit::root} msg
    list [string first "[file join $dir ihp-sg13g2]: no such kit folder" $msg] \
        [string match "*PDK_ROOT=$dir*" $msg]
} -cleanup {
    ::shoal::test::kit::restore
} -result {0 1}

test kit-root-unset-1 {PDK_ROOT unset: root fails naming PDK_ROOT} -setup {
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    ::shoal::kit::root
} -cleanup {
    ::shoal::test::kit::restore
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-root-empty-1 {PDK_ROOT empty: root fails naming PDK_ROOT} -setup {
    set ::env(PDK_ROOT) {}
} -body {
    ::shoal::kit::root
} -cleanup {
    ::shoal::test::kit::restore
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-root-nokit-2 {a wrong kit (nokit) makes the threshold read fail too, naming the folder} -setup {
    set dir [::shoal::test::scratch nokit]
    set ::env(PDK_ROOT) $dir
} -body {
    catch {::shoal::kit::thresholds [::shoal::kit::liberty typ_1p20V_25C]} msg
    string match "*[file join $dir ihp-sg13g2]*" $msg
} -cleanup {
    ::shoal::test::kit::restore
} -result 1

test kit-root-restored-1 {PDK_ROOT is back after the wrong-kit cases} -body {
    file isdirectory [::shoal::kit::root]
} -result 1

cleanupTests
