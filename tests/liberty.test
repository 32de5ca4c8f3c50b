# Liberty writer tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::liberty {
    variable committed [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]
    # Nine thresholds that differ from the kit's and from their pairs, so that each must
    # come from its own attribute
    variable ctx [dict create pvt typ_1p20V_25C vdd 1.20 temp 25 note {} thresholds {
        input_threshold_pct_rise 51 input_threshold_pct_fall 49
        output_threshold_pct_rise 52 output_threshold_pct_fall 48
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 10
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 0.6}]
    # One arc on a 2x3 grid of slews {10 20} ps by loads {1 4 8} fF, every value distinct
    variable arc [dict create index_1 {10 20} index_2 {1 4 8} \
        cell_rise {{11 12 13} {21 22 23}} cell_fall {{31 32 33} {41 42 43}} \
        rise_transition {{51 52 53} {61 62 63}} fall_transition {{71 72 73} {81 82 83}} \
        related A pin Y sense negative_unate misses {}]
    variable cell [dict create cell sg13g2_test_1 pvt typ_1p20V_25C area 5.4432 \
        inputs [dict create A {rise 3.0 fall 4.0 max_transition 1440}] \
        outputs [dict create Y {function "!A" max_capacitance 300}] arcs [list $arc]]
}

# Parse one table group as {index_1 index_2 row...}
proc ::shoal::test::liberty::group {text name} {
    set start [string first "$name (" $text]
    if {$start < 0} {
        error "no $name group"
    }
    set end [string first "\}" $text $start]
    set g [string range $text $start $end]
    if {![regexp {index_1 \("([^"]*)"\);} $g - i1] || ![regexp {index_2 \("([^"]*)"\);} $g - i2]
        || ![regexp {values \((.*)\);} $g - values]} {
        error "$name group without index_1, index_2 or values: $g"
    }
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $values] {
        lappend rows $row
    }
    return [list $i1 $i2 {*}$rows]
}

# Read the first simple attribute 'name : value;'
proc ::shoal::test::liberty::attr {text name} {
    if {![regexp -line "^\\s*$name : (\[^;\]*);" $text - v]} {
        error "no attribute $name"
    }
    return $v
}

# Run a tool as a child process and return {status output}. A tool that is missing or
# cannot start is an error, so that it never passes a test.
proc ::shoal::test::liberty::tool {args} {
    if {[catch {exec {*}$args << {} 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\nchild process exited abnormally$} $out {} out
            return [list [lindex $code 2] $out]
        }
        return -options $opts $out
    }
    return [list 0 $out]
}

# Read a Liberty file in OpenSTA, giving its problems and cell names
proc ::shoal::test::liberty::sta {lib} {
    set dir [::shoal::test::scratch sta]
    set script [::shoal::test::write [file join $dir read.tcl] [string map [list LIB $lib] {
read_liberty {LIB}
set names {}
foreach c [get_lib_cells -quiet */*] {
    lappend names [get_name $c]
}
puts "shoal-cells: [lsort $names]"
foreach n [lsort $names] {
    report_lib_cell [get_lib_cells */$n]
}
}]]
    lassign [tool sta -no_init -no_splash -exit $script] status out
    set problems {}
    if {$status != 0} {
        lappend problems "sta exited with status $status"
    }
    foreach line [split $out \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems $line
        }
    }
    set cells {}
    regexp -line {^shoal-cells: (.*)$} $out - cells
    return [dict create problems $problems cells $cells output $out]
}

# Read a Liberty file in Yosys, giving its problems and imported cell count
proc ::shoal::test::liberty::yosys {lib} {
    lassign [tool yosys -p "read_liberty -lib $lib"] status out
    set problems {}
    if {$status != 0} {
        lappend problems "yosys exited with status $status"
    }
    foreach line [split $out \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems $line
        }
    }
    set n {}
    regexp -line {^Imported (\d+) cell types} $out - n
    return [dict create problems $problems imported $n output $out]
}

# Copy a Liberty file without the line '  }' just above 'cell (sg13g2_buf_8) {'
proc ::shoal::test::liberty::garble {lib} {
    set lines [split [::shoal::test::read $lib] \n]
    set i [lsearch -regexp $lines {^\s*cell \(sg13g2_buf_8\) \{}]
    if {$i < 1 || [lindex $lines $i-1] ne "  \}"} {
        error "$lib: no line '  \}' just above 'cell (sg13g2_buf_8) \{'"
    }
    set out [::shoal::test::write [file join [::shoal::test::scratch garbled] garbled.lib] \
        [join [lreplace $lines $i-1 $i-1] \n]]
    return $out
}

# Check the writer on a cell built by hand

namespace eval ::shoal::test::liberty {
    variable text [::shoal::liberty::text shoal_test $ctx [list $cell] {{made by tests/liberty.test}}]
}

test liberty-text-index-1 {index_1 in ns (10 20 ps: 0.01 0.02) and index_2 in pF (1 4 8 fF: 0.001 0.004 0.008)} -body {
    lrange [::shoal::test::liberty::group $::shoal::test::liberty::text cell_rise] 0 1
} -result {{0.01, 0.02} {0.001, 0.004, 0.008}}

test liberty-text-values-1 {values rows in index_1 order, ps to ns, for each of the four tables} -body {
    set out {}
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        lappend out $t [lrange [::shoal::test::liberty::group $::shoal::test::liberty::text $t] 2 end]
    }
    set out
} -result {cell_rise {{0.011, 0.012, 0.013} {0.021, 0.022, 0.023}} cell_fall {{0.031, 0.032, 0.033} {0.041, 0.042, 0.043}} rise_transition {{0.051, 0.052, 0.053} {0.061, 0.062, 0.063}} fall_transition {{0.071, 0.072, 0.073} {0.081, 0.082, 0.083}}}

test liberty-text-template-1 {the lu_table_template holds the arc's grid in ns and pF} -body {
    regexp {lu_table_template \(delay_template_1\) \{\s*variable_1 : input_net_transition;\s*variable_2 : total_output_net_capacitance;\s*index_1 \("0.01, 0.02"\);\s*index_2 \("0.001, 0.004, 0.008"\);\s*\}} \
        $::shoal::test::liberty::text
} -result 1

test liberty-text-thresholds-1 {the nine thresholds are the context's, each from its own attribute} -body {
    set out {}
    foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        lappend out [::shoal::test::liberty::attr $::shoal::test::liberty::text $a]
    }
    set out
} -result {51 49 52 48 20 10 80 90 0.6}

test liberty-text-units-1 {units are the kit's: ns, V, uA, kohm, pW, pF; nominal 25 C and 1.2 V} -body {
    set t $::shoal::test::liberty::text
    list [::shoal::test::liberty::attr $t time_unit] [::shoal::test::liberty::attr $t voltage_unit] \
        [::shoal::test::liberty::attr $t current_unit] [::shoal::test::liberty::attr $t pulling_resistance_unit] \
        [::shoal::test::liberty::attr $t leakage_power_unit] [regexp {capacitive_load_unit \(1,pf\);} $t] \
        [::shoal::test::liberty::attr $t nom_temperature] [::shoal::test::liberty::attr $t nom_voltage]
} -result {{"1ns"} {"1V"} {"1uA"} {"1kohm"} {"1pW"} 1 25 1.2}

test liberty-text-arc-1 {timing_sense, related_pin, timing_type and the output's function} -body {
    set t $::shoal::test::liberty::text
    list [::shoal::test::liberty::attr $t timing_sense] [::shoal::test::liberty::attr $t related_pin] \
        [::shoal::test::liberty::attr $t timing_type] [::shoal::test::liberty::attr $t function]
} -result {negative_unate {"A"} combinational {"!A"}}

test liberty-text-pincap-1 {capacitance is the mean of rise 3 fF and fall 4 fF: 0.0035 pF} -body {
    set t $::shoal::test::liberty::text
    list [::shoal::test::liberty::attr $t capacitance] [::shoal::test::liberty::attr $t rise_capacitance] \
        [::shoal::test::liberty::attr $t fall_capacitance]
} -result {0.0035 0.003 0.004}

test liberty-text-limits-1 {area in um^2, max_transition 1440 ps: 1.44 ns, max_capacitance 300 fF: 0.3 pF} -body {
    set t $::shoal::test::liberty::text
    list [::shoal::test::liberty::attr $t area] [::shoal::test::liberty::attr $t max_transition] \
        [::shoal::test::liberty::attr $t max_capacitance]
} -result {5.4432 1.44 0.3}

test liberty-text-note-1 {a corner's note (150 C: extrapolated) stands in the header comment} -body {
    set ctx [dict merge $::shoal::test::liberty::ctx {note {device models are extrapolated above 125 C}}]
    set t [::shoal::liberty::text shoal_test $ctx [list $::shoal::test::liberty::cell] {}]
    expr {[string first " * Note: device models are extrapolated above 125 C." $t] > 0}
} -result 1

test liberty-text-sta-1 {OpenSTA reads the written text with no warning and finds the cell} -body {
    set lib [::shoal::test::write [file join [::shoal::test::scratch text] shoal_test.lib] $::shoal::test::liberty::text]
    set r [::shoal::test::liberty::sta $lib]
    list [dict get $r problems] [dict get $r cells]
} -result {{} sg13g2_test_1}

test liberty-write-misses-1 {write leaves out an arc whose misses are not empty and returns it} -body {
    set a [dict get $::shoal::test::liberty::arc]
    set b [dict merge $a {related B misses {{cell_rise 3.10 15 2.5}}}]
    set cell [dict merge $::shoal::test::liberty::cell [dict create cell sg13g2_test_2 \
        inputs [dict create A {rise 3.0 fall 4.0 max_transition 1440} B {rise 3.5 fall 4.5 max_transition 1440}] \
        outputs [dict create Y {function "!(A&B)" max_capacitance 300}] arcs [list $a $b]]]
    set path [file join [::shoal::test::scratch write] shoal_test.lib]
    set left [::shoal::liberty::write $path shoal_test $::shoal::test::liberty::ctx [list $cell] {}]
    set t [::shoal::test::read $path]
    list $left [regexp -all {related_pin : "A";} $t] [regexp -all {related_pin : "B";} $t] \
        [regexp -all {pin \(B\)} $t] [glob -nocomplain -directory [file dirname $path] *.tmp*]
} -result {{{sg13g2_test_2 B Y {{cell_rise 3.10 15 2.5}}}} 1 0 1 {}}

test liberty-write-misses-2 {write with no misses returns an empty list and writes every arc} -body {
    set path [file join [::shoal::test::scratch write] shoal_test.lib]
    set left [::shoal::liberty::write $path shoal_test $::shoal::test::liberty::ctx \
        [list $::shoal::test::liberty::cell] {{made by tests/liberty.test}}]
    list $left [string equal [::shoal::test::read $path] $::shoal::test::liberty::text]
} -result {{} 1}

# Read the committed Liberty in OpenSTA and Yosys

test liberty-committed-sta-1 {OpenSTA reads liberty/shoal_typ_1p20V_25C.lib with no warning or error} -body {
    dict get [::shoal::test::liberty::sta $::shoal::test::liberty::committed] problems
} -result {}

test liberty-committed-sta-2 {OpenSTA finds the five cells and an arc of each in the committed Liberty} -body {
    set r [::shoal::test::liberty::sta $::shoal::test::liberty::committed]
    list [dict get $r cells] [regexp {Cell sg13g2_inv_1.*A -> Y} [dict get $r output]] \
        [regexp {Cell sg13g2_buf_8.*A -> X} [dict get $r output]] \
        [regexp {Cell sg13g2_a21oi_1.*B1 -> Y} [dict get $r output]] \
        [regexp {Cell sg13g2_mux2_1.*S -> X} [dict get $r output]]
} -result {{sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2} 1 1 1 1}

test liberty-committed-yosys-1 {Yosys reads the committed Liberty with no warning or error and imports its 5 cells} -body {
    set r [::shoal::test::liberty::yosys $::shoal::test::liberty::committed]
    list [dict get $r problems] [dict get $r imported]
} -result {{} 5}

# Show that both readers fail on a garbled copy

test liberty-garbled-sta-1 {OpenSTA on a copy with the brace closing sg13g2_inv_1 removed reports a problem} -body {
    set bad [::shoal::test::liberty::garble $::shoal::test::liberty::committed]
    expr {[llength [dict get [::shoal::test::liberty::sta $bad] problems]] > 0}
} -result 1

test liberty-garbled-yosys-1 {Yosys on a copy with the brace closing sg13g2_inv_1 removed reports a problem} -body {
    set bad [::shoal::test::liberty::garble $::shoal::test::liberty::committed]
    expr {[llength [dict get [::shoal::test::liberty::yosys $bad] problems]] > 0}
} -result 1

test liberty-garbled-copy-1 {the garbled copy is the committed file less one line} -body {
    set bad [::shoal::test::liberty::garble $::shoal::test::liberty::committed]
    expr {[llength [split [::shoal::test::read $::shoal::test::liberty::committed] \n]]
          - [llength [split [::shoal::test::read $bad] \n]]}
} -result 1

test liberty-tool-missing-1 {a tool that cannot start is an error, not a pass} -body {
    ::shoal::test::liberty::tool shoal_no_such_tool_nokit -v
} -returnCodes error -match glob -result {*couldn't execute*}

# Read input pin capacitances back from a Liberty text

namespace eval ::shoal::test::liberty {
    variable pincaps_case [::shoal::test::path tests cases liberty_pincaps_ok.lib]
    variable kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_typ_1p20V_25C.lib]
}

# Give each pin of pincaps' answer as {cell/pin rise fall max_transition}, values to six
# digits and - where the pin has none, in order of the pin's name
proc ::shoal::test::liberty::caps {parsed} {
    set out {}
    foreach key [lsort [dict keys $parsed]] {
        set row [list $key]
        foreach a {rise fall max_transition} {
            if {[dict exists $parsed $key $a]} {
                lappend row [format %.6g [dict get $parsed $key $a]]
            } else {
                lappend row -
            }
        }
        lappend out $row
    }
    return $out
}

# Copy the small case text with each old string replaced by its new one. Refuse an old
# string that occurs other than once, so that a variant changes only what it means to.
proc ::shoal::test::liberty::variant {args} {
    variable pincaps_case
    set text [::shoal::test::read $pincaps_case]
    foreach {old new} $args {
        set n [llength [regexp -all -inline -indices -- [regsub -all {[][\\.*+?(){}^$|]} $old {\\&}] $text]]
        if {$n != 1} {
            error "liberty_pincaps_ok.lib: '$old' occurs $n times, not once"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# The committed values change with each characterisation, so the reader is compared with a
# plain scan of the inv_1 cell's text, pF and ns turned to fF and ps by hand.
test liberty-pincaps-committed-1 {the committed Liberty: inv_1/A's rise and fall capacitance and max_transition are the file's pF and ns times 1000} -body {
    set text [::shoal::test::read $::shoal::test::liberty::committed]
    set caps [::shoal::liberty::pincaps $text committed]
    set start [string first "cell (sg13g2_inv_1)" $text]
    set block [string range $text [string first "pin (A)" $text $start] end]
    regexp {rise_capacitance : ([0-9.e-]+);} $block - rise
    regexp {fall_capacitance : ([0-9.e-]+);} $block - fall
    regexp {max_transition : ([0-9.e-]+);} $block - slew
    puts "liberty-pincaps-committed-1: inv_1/A $rise pF, $fall pF, $slew ns"
    list [::shoal::test::near [dict get $caps sg13g2_inv_1/A rise] [expr {$rise * 1000}] 1e-12] \
        [::shoal::test::near [dict get $caps sg13g2_inv_1/A fall] [expr {$fall * 1000}] 1e-12] \
        [::shoal::test::near [dict get $caps sg13g2_inv_1/A max_transition] [expr {$slew * 1000}] 1e-12]
} -result {1 1 1}

test liberty-pincaps-case-1 {the small case in pF and ns: 0.003 pF is 3 fF, 1.44 ns is 1440 ps; B has no max_transition} -body {
    ::shoal::test::liberty::caps [::shoal::liberty::pincaps [::shoal::test::liberty::variant] case]
} -result {{sg13g2_test_1/A 3 4 1440} {sg13g2_test_2/A 2.5 2.6 2000} {sg13g2_test_2/B 2.7 2.8 -}}

test liberty-pincaps-unit-ff-1 {capacitive_load_unit (1,ff): the values read as they are, 0.003 fF} -body {
    ::shoal::test::liberty::caps [::shoal::liberty::pincaps [::shoal::test::liberty::variant \
        "capacitive_load_unit (1,pf);" "capacitive_load_unit (1,ff);"] case]
} -result {{sg13g2_test_1/A 0.003 0.004 1440} {sg13g2_test_2/A 0.0025 0.0026 2000} {sg13g2_test_2/B 0.0027 0.0028 -}}

test liberty-pincaps-unit-nf-1 {capacitive_load_unit (1,nf) is an error naming the line} -body {
    ::shoal::liberty::pincaps [::shoal::test::liberty::variant \
        "capacitive_load_unit (1,pf);" "capacitive_load_unit (1,nf);"] case
} -returnCodes error -result {case line 8: 'capacitive_load_unit (1,nf);' is not (1,pf) or (1,ff)}

test liberty-pincaps-time-ps-1 {time_unit "1ps": max_transition reads as it is, 1.44 ps} -body {
    ::shoal::test::liberty::caps [::shoal::liberty::pincaps [::shoal::test::liberty::variant \
        {time_unit : "1ns";} {time_unit : "1ps";}] case]
} -result {{sg13g2_test_1/A 3 4 1.44} {sg13g2_test_2/A 2.5 2.6 2} {sg13g2_test_2/B 2.7 2.8 -}}

test liberty-pincaps-time-us-1 {time_unit "1us" is an error naming the line} -body {
    ::shoal::liberty::pincaps [::shoal::test::liberty::variant {time_unit : "1ns";} {time_unit : "1us";}] case
} -returnCodes error -result {case line 6: 'time_unit : "1us";' is not "1ns" or "1ps"}

test liberty-pincaps-no-fall-1 {an input pin without fall_capacitance is an error naming the pin and its line} -body {
    ::shoal::liberty::pincaps [::shoal::test::liberty::variant "      fall_capacitance : 0.004;\n" {}] case
} -returnCodes error -result {case line 16: input pin sg13g2_test_1/A has no fall_capacitance}

test liberty-pincaps-not-number-1 {rise_capacitance 0.00x26 is an error naming the pin and the attribute} -body {
    ::shoal::liberty::pincaps [::shoal::test::liberty::variant \
        "rise_capacitance : 0.0025;" "rise_capacitance : 0.00x26;"] case
} -returnCodes error -result {case line 34: sg13g2_test_2/A rise_capacitance is '0.00x26', not a number}

test liberty-pincaps-open-1 {a text whose library group is left open is an error} -body {
    ::shoal::liberty::pincaps [string range [::shoal::test::liberty::variant] 0 end-2] case
} -returnCodes error -result {case: the group 'library liberty_pincaps_ok' is not closed}

test liberty-pincaps-stray-1 {a closing brace after the library's is an error naming its line} -body {
    ::shoal::liberty::pincaps "[::shoal::test::liberty::variant]\}\n" case
} -returnCodes error -result "case line 46: a '\}' closes no group"

test liberty-pincaps-no-input-1 {a text whose pins are all outputs is an error} -body {
    ::shoal::liberty::pincaps [string map {{direction : input;} {direction : output;}
        {direction : "input";} {direction : "output";}} [::shoal::test::liberty::variant]] case
} -returnCodes error -result {case: no input pin}

test liberty-pincaps-before-unit-1 {capacitive_load_unit after the cells: the first capacitance read is an error naming pin and attribute} -body {
    ::shoal::liberty::pincaps [::shoal::test::liberty::variant "  capacitive_load_unit (1,pf);\n" {} \
        "    \}\n  \}\n\}\n" "    \}\n  \}\n  capacitive_load_unit (1,pf);\n\}\n"] case
} -returnCodes error -result {case line 13: sg13g2_test_1/Y max_capacitance comes before the library's unit}

test liberty-pincaps-twice-1 {pin A of sg13g2_test_1 written twice is an error naming it} -body {
    ::shoal::liberty::pincaps [::shoal::test::liberty::variant "      max_transition : 1.44;\n    \}\n" \
        "      max_transition : 1.44;\n    \}\n    pin (A) \{\n      direction : input;\n    \}\n"] case
} -returnCodes error -result {case line 23: pin sg13g2_test_1/A is written twice}

test liberty-pincaps-outputs-1 {output pins are not listed: the case's inputs only, and the committed Liberty's inputs as specs/cells.spec lists them} -body {
    set case [::shoal::liberty::pincaps [::shoal::test::liberty::variant] case]
    set committed [::shoal::liberty::pincaps [::shoal::test::read $::shoal::test::liberty::committed] committed]
    set want {}
    dict for {cell spec} [::shoal::spec::read [::shoal::test::path specs cells.spec]] {
        foreach pin [dict get $spec inputs] {
            lappend want $cell/$pin
        }
    }
    list [lsort [dict keys $case]] [string equal [lsort [dict keys $committed]] [lsort $want]]
} -result {{sg13g2_test_1/A sg13g2_test_2/A sg13g2_test_2/B} 1}

test liberty-pincaps-outputs-2 {with direction output the committed Liberty gives each output's max_capacitance in fF: mux2_1/X 300 fF at most, as the kit's} -body {
    set out [::shoal::liberty::pincaps [::shoal::test::read $::shoal::test::liberty::committed] committed output]
    list [lsort [dict keys $out]] [expr {[dict get $out sg13g2_mux2_1/X max_capacitance] <= 300}]
} -result {{sg13g2_a21oi_1/Y sg13g2_buf_8/X sg13g2_inv_1/Y sg13g2_mux2_1/X sg13g2_nand2_2/Y} 1}

test liberty-pincaps-roundtrip-1 {the writer's text reads back: A of sg13g2_test_1 at 3 and 4 fF and 1440 ps} -body {
    ::shoal::test::liberty::caps [::shoal::liberty::pincaps $::shoal::test::liberty::text written]
} -result {{sg13g2_test_1/A 3 4 1440}}

test liberty-pincaps-kit-1 {the kit's typ_1p20V_25C Liberty: 199 input pins in cell groups; inv_1/A 0.0029192, 0.00281571 pF and 2.5074 ns give 2.9192, 2.81571 fF and 2507.4 ps} -body {
    puts "liberty-pincaps-kit-1: reading $::shoal::test::liberty::kit_lib"
    set parsed [::shoal::liberty::pincaps [::shoal::test::read $::shoal::test::liberty::kit_lib] kit]
    list [dict size $parsed] [lsearch -inline -index 0 [::shoal::test::liberty::caps $parsed] sg13g2_inv_1/A]
} -result {199 {sg13g2_inv_1/A 2.9192 2.81571 2507.4}}

# Check the driver waveform the tables were made with

namespace eval ::shoal::test::liberty {
    # A second cell whose grid holds slews {5 15 40} ps, below and above the first's {10 20}
    variable wide [dict merge $cell [dict create cell sg13g2_test_3 \
        arcs [list [dict merge $arc {index_1 {5 15 40} index_2 {1 4}
            cell_rise {{1 2} {3 4} {5 6}} cell_fall {{1 2} {3 4} {5 6}}
            rise_transition {{1 2} {3 4} {5 6}} fall_transition {{1 2} {3 4} {5 6}}}]]]]
}

test liberty-driver-waveform-1 {waveform {{0 0} {1 0.2} {2 0.8} {4 1}}, 20/80 rise, derate 0.6: slews 5 and 40 ps scale by 3 and 24 ps, times 0 3 6 12 ps and 0 24 48 96 ps, in ns} -body {
    set ctx [dict merge $::shoal::test::liberty::ctx {waveform {{0 0} {1 0.2} {2 0.8} {4 1}}}]
    set t [::shoal::liberty::text shoal_test $ctx [list $::shoal::test::liberty::cell $::shoal::test::liberty::wide] {}]
    ::shoal::test::liberty::group $t normalized_driver_waveform
} -result {{0.005, 0.04} {0, 0.2, 0.8, 1} {0, 0.003, 0.006, 0.012} {0, 0.024, 0.048, 0.096}}

test liberty-driver-waveform-2 {each values row is char::shape's rise times at its slew, ps to ns (committed waveform, kit thresholds, slews 5 and 40 ps)} -body {
    set ctx [::shoal::char::context typ_1p20V_25C sg13g2_inv_1]
    set t [::shoal::liberty::text shoal_test $ctx [list $::shoal::test::liberty::cell $::shoal::test::liberty::wide] {}]
    set rows [lrange [::shoal::test::liberty::group $t normalized_driver_waveform] 2 end]
    set out {}
    foreach slew {5 40} row $rows {
        set want {}
        foreach p [::shoal::char::shape $ctx $slew rise] {
            lappend want [lindex $p 0]
        }
        set got {}
        foreach v [split $row ,] {
            lappend got [expr {[string trim $v] * 1e3}]
        }
        set r [llength $got]
        foreach g $got w $want {
            # The text holds six significant digits
            if {abs($g - $w) > 1e-5 * max(abs($w), 1e-3)} {
                set r "$g ps against $w ps"
                break
            }
        }
        lappend out $r
    }
    set out
} -result {15 15}

test liberty-driver-waveform-template-1 {driver_waveform_template has the group's index_1 and index_2 and the Liberty variables} -body {
    set ctx [dict merge $::shoal::test::liberty::ctx {waveform {{0 0} {1 0.2} {2 0.8} {4 1}}}]
    set t [::shoal::liberty::text shoal_test $ctx [list $::shoal::test::liberty::cell $::shoal::test::liberty::wide] {}]
    regexp {lu_table_template \(driver_waveform_template\) \{\s*variable_1 : input_net_transition;\s*variable_2 : normalized_voltage;\s*index_1 \("0.005, 0.04"\);\s*index_2 \("0, 0.2, 0.8, 1"\);\s*\}} $t
} -result 1

test liberty-driver-waveform-ramp-1 {a context without a waveform: two shares 0 and 1, the full swing 20/80 over derate 0.6 equal to the slew (5 ps, 40 ps)} -body {
    set t [::shoal::liberty::text shoal_test $::shoal::test::liberty::ctx \
        [list $::shoal::test::liberty::cell $::shoal::test::liberty::wide] {}]
    ::shoal::test::liberty::group $t normalized_driver_waveform
} -result {{0.005, 0.04} {0, 1} {0, 0.005} {0, 0.04}}

# Read each table's when and each unit line

test liberty-tables-when-1 {each table of a hand Liberty carries its group's when, in the file's order, and empty for the default group} -body {
    set path [::shoal::test::path tests cases draw_hand.lib]
    set tables [::shoal::liberty::tables [::shoal::test::read $path] $path]
    set out {}
    foreach t $tables {
        if {[dict get $t when] ni $out} {
            lappend out [dict get $t when]
        }
    }
    list [llength $tables] $out
} -result {12 {!A1&!S A1&!S {}}}

test liberty-unit-1 {time_unit 1ns and 1ps, capacitive_load_unit in pf and ff, and any other line} -body {
    lmap line {{time_unit : "1ns";} {time_unit : "1ps";} {capacitive_load_unit (1,pf);} {capacitive_load_unit (1, ff);} {voltage_unit : "1V";}} {
        ::shoal::liberty::unit $line 1 case
    }
} -result {{time 1000.0} {time 1.0} {load 1000.0} {load 1.0} {}}

test liberty-unit-2 {a time_unit of 1s and a load unit in nf are errors naming the line} -body {
    list [catch {::shoal::liberty::unit {time_unit : "1s";} 4 case} m1] $m1 \
        [catch {::shoal::liberty::unit {capacitive_load_unit (1,nf);} 5 case} m2] $m2
} -result {1 {case line 4: 'time_unit : "1s";' is not "1ns" or "1ps"} 1 {case line 5: 'capacitive_load_unit (1,nf);' is not (1,pf) or (1,ff)}}

test liberty-driver-waveform-sta-1 {OpenSTA reads a text with the driver waveform with no warning} -body {
    set ctx [dict merge $::shoal::test::liberty::ctx {waveform {{0 0} {1 0.2} {2 0.8} {4 1}}}]
    set t [::shoal::liberty::text shoal_test $ctx [list $::shoal::test::liberty::cell $::shoal::test::liberty::wide] {}]
    set lib [::shoal::test::write [file join [::shoal::test::scratch waveform] shoal_test.lib] $t]
    set r [::shoal::test::liberty::sta $lib]
    list [dict get $r problems] [dict get $r cells]
} -result {{} {sg13g2_test_1 sg13g2_test_3}}

test liberty-driver-waveform-named-1 {rise thresholds 20/80 and fall 10/90 give two named waveforms, shoal_rise and shoal_fall, and each cell names them; the kit's 20/80 both ways gives one unnamed} -body {
    set ctx [dict merge $::shoal::test::liberty::ctx {waveform {{0 0} {1 0.2} {2 0.8} {4 1}}}]
    set t [::shoal::liberty::text shoal_test $ctx [list $::shoal::test::liberty::cell] {}]
    set kit [::shoal::liberty::text shoal_test [::shoal::char::context typ_1p20V_25C sg13g2_inv_1] \
                 [list $::shoal::test::liberty::cell] {}]
    list [regexp -all {normalized_driver_waveform \(} $t] [regexp -all {driver_waveform_name : "shoal_(rise|fall)";} $t] \
        [regexp -all {driver_waveform_rise : "shoal_rise";} $t] [regexp -all {driver_waveform_fall : "shoal_fall";} $t] \
        [regexp -all {normalized_driver_waveform \(} $kit] [regexp -all {driver_waveform_(name|rise|fall)} $kit]
} -result {2 2 1 1 1 0}

test liberty-driver-waveform-named-2 {the falling waveform of fall thresholds 10/90 on {0 0} {1 0.2} {2 0.8} {4 1}: 90% at share 0.1 (unit 0.5), 10% at share 0.9 (unit 3), so the first slew, 10 ps at derate 0.6, is 2.4 ps a unit over 2.5 units: times 0 2.4 4.8 9.6 ps} -body {
    set ctx [dict merge $::shoal::test::liberty::ctx {waveform {{0 0} {1 0.2} {2 0.8} {4 1}}}]
    set t [::shoal::liberty::text shoal_test $ctx [list $::shoal::test::liberty::cell] {}]
    set start [string first {driver_waveform_name : "shoal_fall";} $t]
    set group [string range $t $start [string first "\}" $t $start]]
    regexp {values \( \\\n\s*"([^"]*)"} $group - first
    set first
} -result {0, 0.0024, 0.0048, 0.0096}

cleanupTests
