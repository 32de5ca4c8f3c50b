# Liberty check tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

source [::shoal::test::path tests cases check_seq_flop.tcl]

namespace eval ::shoal::test::check {
    variable liberty "library (shoal_test) \{\n\}\n"
    variable path [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]
    # The committed typ Liberty with the hand flop beside its cells, unless it holds one
    variable base [::shoal::test::write [file join [::shoal::test::scratch base] shoal_typ_1p20V_25C.lib] \
                       [::shoal::test::check_seq::with_flop [::shoal::test::read $path]]]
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

test check-kit-median-6 {a garbled report.json is an error naming the file} -body {
    set json [::shoal::test::write [file join [::shoal::test::scratch garbled] report.json] "\{\"inputs\": \{"]
    set code [catch {::shoal::check::kit_median $json $::shoal::test::check::path $::shoal::test::check::liberty typ_1p20V_25C} message options]
    puts "check-kit-median-6: $message"
    list $code [dict get $options -errorcode] [string match "$json: not a report of signoff*" $message]
} -result {1 {SHOAL CHECK SIGNOFF} 1}

test check-kit-median-7 {a report.json of well-formed JSON that lacks inputs, or the reference items, is an error naming the file and the key} -body {
    set out {}
    foreach {label text} {
        inputs {{"checks": {"reference": {"items": []}}}}
        items {{"inputs": {}, "checks": {"logic": {}}}}
        list {[1, 2]}
    } {
        set json [::shoal::test::write [file join [::shoal::test::scratch lacking_$label] report.json] $text]
        set code [catch {::shoal::check::kit_median $json $::shoal::test::check::path $::shoal::test::check::liberty typ_1p20V_25C} message options]
        puts "check-kit-median-7: $label: $message"
        lappend out $label $code [dict get $options -errorcode] [string match "$json: *" $message]
    }
    set out
} -result {inputs 1 {SHOAL CHECK SIGNOFF} 1 items 1 {SHOAL CHECK SIGNOFF} 1 list 1 {SHOAL CHECK SIGNOFF} 1}

# Read the cells of a Liberty

# A listed miss, kept as run: the committed Liberties were written before specs/cells.spec
# took sg13g2_dfrbp_1, which char has not characterised yet. The test asserts the miss, so
# that it fails, and the pending row is dropped, when char writes the flop.
test check-cells-1 {the committed typ Liberty gives every cell of the specs with its input pins, the flip-flop among them} -body {
    set cells [::shoal::check::cells [::shoal::test::read $::shoal::test::check::path] typ]
    lsort [dict keys $cells]
} -result {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2}

test check-cells-2 {the committed typ Liberty gives every cell of the specs, the flop with its three input pins, each capacitance between 0.5 and 20 fF} -body {
    set cells [::shoal::check::cells [::shoal::test::read $::shoal::test::check::base] typ]
    set flop [dict get $cells sg13g2_dfrbp_1]
    list [lsort [dict keys $cells]] [lsort [dict keys $flop]] \
        [lmap pin {CLK D RESET_B} {expr {[dict get $flop $pin rise] > 0.5 && [dict get $flop $pin rise] < 20
                                          && [dict get $flop $pin fall] > 0.5 && [dict get $flop $pin fall] < 20}}]
} -result {{sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2} {CLK D RESET_B} {1 1 1}}

test check-limit-1 {the timed-path limit of specs/char.spec is 10%} -body {
    ::shoal::check::limit
} -result 10

# Refuse a bad Liberty before any run

# The committed typ Liberty with the flop and each old text replaced, where it occurs exactly
# once, written as shoal_typ_1p20V_25C.lib in a scratch folder
proc ::shoal::test::check::variant {label args} {
    set path [file join [::shoal::test::scratch $label] shoal_typ_1p20V_25C.lib]
    ::shoal::test::write $path [::shoal::test::read $::shoal::test::check::base]
    foreach {old new} $args {
        ::shoal::test::replace_once $path $old $new
    }
    return $path
}

# A Liberty text without the named cells' groups
proc ::shoal::test::check::without {text cells} {
    set out {}
    set dropping 0
    foreach line [split $text \n] {
        if {!$dropping && [regexp {^  cell \((\w+)\) \{$} $line - cell] && $cell in $cells} {
            set dropping 1
            continue
        }
        if {$dropping} {
            if {$line eq "  \}"} {
                set dropping 0
            }
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# A Liberty text without any timing group in the named cells, or in every cell for *
proc ::shoal::test::check::untimed {text cells} {
    set out {}
    set cell {}
    set dropping 0
    foreach line [split $text \n] {
        regexp {^  cell \((\w+)\) \{$} $line - cell
        if {!$dropping && $line eq "      timing () \{" && ($cells eq "*" || $cell in $cells)} {
            set dropping 1
            continue
        }
        if {$dropping} {
            if {$line eq "      \}"} {
                set dropping 0
            }
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# Read the cells of a Liberty, catching the error: {code message}, or {ok CELLS}
proc ::shoal::test::check::read_cells {path} {
    if {[catch {::shoal::check::cells [::shoal::test::read $path] $path} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok [lsort [dict keys $message]]]
}

test check-input-1 {a Liberty lacking sg13g2_nand2_2, then lacking it and sg13g2_mux2_1 in the other order of the spec: an error naming the file and each missing cell} -body {
    set text [::shoal::test::read $::shoal::test::check::base]
    set out {}
    foreach {label cells} {one sg13g2_nand2_2 two {sg13g2_mux2_1 sg13g2_nand2_2}} {
        set path [::shoal::test::write [file join [::shoal::test::scratch missing_$label] shoal_typ_1p20V_25C.lib] \
                      [::shoal::test::check::without $text $cells]]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-input-1: without $cells: $message"
        lappend out $code [string match "$path*" $message] \
            {*}[lmap cell $cells {string match "*$cell*" $message}] [string match "*sg13g2_inv_1*" $message]
    }
    set out
} -result {{SHOAL CHECK MISSING_CELL} 1 1 0 {SHOAL CHECK MISSING_CELL} 1 1 1 0}

# A Liberty text without the timing groups of one cell's related pin, as the writer lays
# them out: a group opens on its own line and its related_pin comes first
proc ::shoal::test::check::without_arc {text cell related} {
    set out {}
    set current {}
    set group {}
    foreach line [split $text \n] {
        regexp {^  cell \((\w+)\) \{$} $line - current
        if {$current eq $cell && $line eq "      timing () \{"} {
            set group [list $line]
            continue
        }
        if {[llength $group]} {
            lappend group $line
            if {$line eq "      \}"} {
                if {[lsearch -exact $group "        related_pin : \"$related\";"] < 0} {
                    lappend out {*}$group
                }
                set group {}
            }
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

test check-input-2 {the fast Liberty with the flop and nand2_2's arc from A left out but B -> Y kept reads every cell; the typ one with the flop does too} -body {
    set text [::shoal::test::check_seq::with_flop [::shoal::test::read [::shoal::test::path liberty shoal_fast_1p32V_m40C.lib]]]
    set cut [::shoal::test::check::without_arc $text sg13g2_nand2_2 A]
    set fast [::shoal::test::write [file join [::shoal::test::scratch no_arc] shoal_fast_1p32V_m40C.lib] $cut]
    puts "check-input-2: [regexp -all {related_pin : "A"} $text] groups from A in the fast Liberty, [regexp -all {related_pin : "A"} $cut] left"
    list [expr {[string length $cut] < [string length $text]}] \
        [::shoal::test::check::read_cells $fast] [::shoal::test::check::read_cells $::shoal::test::check::base]
} -result {1 {ok {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2}} {ok {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2}}}

test check-input-3 {a NaN, an Inf, a word and a missing entry in a table of inv_1: an error naming the file, the line, the cell, the table and the value} -body {
    set out {}
    foreach {label old new} {
        nan {"0.018346, 0.0235111,} {"nan, 0.0235111,}
        NaN {"0.018346, 0.0235111,} {"0.018346, NaN,}
        inf {"0.0124947, 0.0180969,} {"-Inf, 0.0180969,}
        word {"0.0124947, 0.0180969,} {"0.0124947, 0.018x969,}
        short {"0.018346, 0.0235111,} {"0.0235111,}
    } {
        set path [::shoal::test::check::variant table_$label $old $new]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-input-3: $label: $message"
        lappend out $label $code [string match "$path line *: sg13g2_inv_1/Y *" $message] \
            [regexp {cell_rise|rise_transition} $message]
    }
    set out
} -result {nan {SHOAL LIBERTY VALUE} 1 1 NaN {SHOAL LIBERTY VALUE} 1 1 inf {SHOAL LIBERTY VALUE} 1 1 word {SHOAL LIBERTY VALUE} 1 1 short {SHOAL LIBERTY GARBLED} 1 1}

test check-input-4 {a NaN table value names the value: 'nan' in cell_rise of inv_1} -body {
    set path [::shoal::test::check::variant table_value {"0.018346, 0.0235111,} {"nan, 0.0235111,}]
    lassign [::shoal::test::check::read_cells $path] code message
    list $code [regexp {sg13g2_inv_1/Y cell_rise \(related_pin A\) holds 'nan'} $message]
} -result {{SHOAL LIBERTY VALUE} 1}

test check-input-5 {a Liberty without any timing group, and one whose inv_1 alone has none: an error naming the file and each such cell} -body {
    set text [::shoal::test::read $::shoal::test::check::base]
    set out {}
    foreach {label cells} {all * inv sg13g2_inv_1} {
        set path [::shoal::test::write [file join [::shoal::test::scratch untimed_$label] shoal_typ_1p20V_25C.lib] \
                      [::shoal::test::check::untimed $text $cells]]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-input-5: untimed $cells: $message"
        set named {}
        foreach cell {sg13g2_inv_1 sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1} {
            lappend named [string match "*$cell*" $message]
        }
        lappend out $code [string match "$path*" $message] $named
    }
    set out
} -result {{SHOAL CHECK NO_TIMING} 1 {1 1 1 1 1} {SHOAL CHECK NO_TIMING} 1 {1 0 0 0 0}}

test check-input-6 {a negative or zero max_transition, rise_capacitance, fall_capacitance, capacitance or max_capacitance of inv_1: an error naming the file, the pin, the attribute and the value} -body {
    set out {}
    foreach {label old new want} {
        max_transition "0.00281441;\n      max_transition : 2.51;" "0.00281441;\n      max_transition : -2.51;" {sg13g2_inv_1/A max_transition is '-2.51'}
        rise {rise_capacitance : 0.00300746;} {rise_capacitance : -0.00300746;} {sg13g2_inv_1/A rise_capacitance is '-0.00300746'}
        fall {fall_capacitance : 0.00281441;} {fall_capacitance : -0.00281441;} {sg13g2_inv_1/A fall_capacitance is '-0.00281441'}
        capacitance {  capacitance : 0.00291094;} {  capacitance : -0.00291094;} {sg13g2_inv_1/A capacitance is '-0.00291094'}
        max_capacitance "function : \"!A\";\n      max_capacitance : 0.3;" "function : \"!A\";\n      max_capacitance : -0.3;" {sg13g2_inv_1/Y max_capacitance is '-0.3'}
        zero {rise_capacitance : 0.00300746;} {rise_capacitance : 0;} {sg13g2_inv_1/A rise_capacitance is '0'}
    } {
        set path [::shoal::test::check::variant pin_$label $old $new]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-input-6: $label: $message"
        lappend out $label $code [string match "$path line *: $want*" $message]
    }
    set out
} -result {max_transition {SHOAL LIBERTY VALUE} 1 rise {SHOAL LIBERTY VALUE} 1 fall {SHOAL LIBERTY VALUE} 1 capacitance {SHOAL LIBERTY VALUE} 1 max_capacitance {SHOAL LIBERTY VALUE} 1 zero {SHOAL LIBERTY VALUE} 1}

test check-input-7 {just past the limit: the least positive values read, 1e-9 pF of rise_capacitance and 1e-9 ns of max_transition} -body {
    set path [::shoal::test::check::variant pin_small {rise_capacitance : 0.00300746;} {rise_capacitance : 1e-9;} \
                  "0.00281441;\n      max_transition : 2.51;" "0.00281441;\n      max_transition : 1e-9;"]
    lassign [::shoal::test::check::read_cells $path] code cells
    set pin [dict get [::shoal::check::cells [::shoal::test::read $path] $path] sg13g2_inv_1 A]
    list $code [format %.3g [dict get $pin rise]] [format %.3g [dict get $pin max_transition]]
} -result {ok 1e-06 1e-06}

test check-input-8 {a Liberty whose nand2_2 lacks input pin B, and one with a stray statement in a table of inv_1: errors naming the file, the cell and the pin or table} -body {
    set text [::shoal::test::read $::shoal::test::check::base]
    set cell [string first "  cell (sg13g2_nand2_2) \{" $text]
    set start [string first "    pin (B) \{\n" $text $cell]
    set end [string first "    \}\n" $text $start]
    set path [::shoal::test::write [file join [::shoal::test::scratch missing_pin] shoal_typ_1p20V_25C.lib] \
                  [string replace $text $start [expr {$end + 5}] {}]]
    lassign [::shoal::test::check::read_cells $path] code message
    puts "check-input-8: without nand2_2/B: $message"
    set out [list $code [string match "$path: cell sg13g2_nand2_2 has no input pin B *" $message]]
    set path [::shoal::test::check::variant table_stray \
                  "index_2 (\"0.001, 0.0025, 0.004, 0.008, 0.016, 0.024, 0.048, 0.072, 0.15, 0.3\");\n          values ( \\\n            \"0.018346" \
                  "index_2 (\"0.001, 0.0025, 0.004, 0.008, 0.016, 0.024, 0.048, 0.072, 0.15, 0.3\");\n          sigma_type : early;\n          values ( \\\n            \"0.018346"]
    lassign [::shoal::test::check::read_cells $path] code message
    puts "check-input-8: stray statement: $message"
    lappend out $code [string match "$path line *: sg13g2_inv_1/Y cell_rise (related_pin A) holds 'sigma_type : early;'*" $message]
} -result {{SHOAL CHECK MISSING_PIN} 1 {SHOAL LIBERTY GARBLED} 1}

test check-input-9 {a Liberty whose header says char left sg13g2_nand2_2 out reads without it; one that names a cell it holds, or one the spec lacks, is an error} -body {
    set text [::shoal::test::read $::shoal::test::check::base]
    set line " * Left out: sg13g2_nand2_2, each with its misses in the report of this run"
    set out {}
    foreach {label cells said} [list left sg13g2_nand2_2 sg13g2_nand2_2 \
                                    held {} sg13g2_nand2_2 \
                                    unknown sg13g2_nand2_2 "sg13g2_nand2_2, sg13g2_xor2_1"] {
        set header " * Left out: $said, each with its misses in the report of this run"
        set variant [string map [list " * Area:" "$header\n * Area:"] [::shoal::test::check::without $text $cells]]
        set path [::shoal::test::write [file join [::shoal::test::scratch left_$label] shoal_typ_1p20V_25C.lib] $variant]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-input-9: $label: $code $message"
        lappend out $label $code
    }
    set out
} -result {left ok held {SHOAL CHECK LEFT_OUT} unknown {SHOAL CHECK UNKNOWN_CELL}}

test check-input-10 {the cells read from a Liberty that leaves sg13g2_nand2_2 out are the other five} -body {
    set text [::shoal::test::read $::shoal::test::check::base]
    set header " * Left out: sg13g2_nand2_2, each with its misses in the report of this run"
    set variant [string map [list " * Area:" "$header\n * Area:"] [::shoal::test::check::without $text sg13g2_nand2_2]]
    set path [::shoal::test::write [file join [::shoal::test::scratch left_cells] shoal_typ_1p20V_25C.lib] $variant]
    ::shoal::test::check::read_cells $path
} -result {ok {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_mux2_1}}

test check-input-11 {the header line the writer gives for two left-out cells reads back as those cells, and a text without it as none} -body {
    set text "/* x\n * [::shoal::liberty::left_out_line {sg13g2_nand2_2 sg13g2_mux2_1}]\n */\n"
    list [::shoal::liberty::left_out $text] [::shoal::liberty::left_out "/* x\n */\n"]
} -result {{sg13g2_nand2_2 sg13g2_mux2_1} {}}

# Judge a flip-flop by its own rules

# The base Liberty with each old text of the flop's cell group replaced, each found exactly
# once there, written as shoal_typ_1p20V_25C.lib in a scratch folder
proc ::shoal::test::check::flop_variant {label args} {
    set text [::shoal::test::read $::shoal::test::check::base]
    set start [string first "  cell (sg13g2_dfrbp_1) \{\n" $text]
    set head [string range $text 0 [expr {$start - 1}]]
    set cell [string range $text $start end]
    foreach {old new} $args {
        set count [llength [regexp -all -inline -indices -- [regsub -all {[][\\.*+?(){}^$|]} $old {\\&}] $cell]]
        if {$count != 1} {
            error "flop_variant: '$old' occurs $count times in the flop, not once"
        }
        set cell [string map [list $old $new] $cell]
    }
    return [::shoal::test::write [file join [::shoal::test::scratch $label] shoal_typ_1p20V_25C.lib] $head$cell]
}

# The flop's timing group on a pin whose related_pin and timing_type are given, as written
proc ::shoal::test::check::flop_group {pin related type} {
    set text [::shoal::test::read $::shoal::test::check::base]
    set cell [string range $text [string first "  cell (sg13g2_dfrbp_1) \{\n" $text] end]
    set at [string first "    pin ($pin) \{\n" $cell]
    set end [string first "\n    \}\n" $cell $at]
    foreach {- group} [regexp -all -inline {\n(      timing \(\) \{\n.*?\n      \})} [string range $cell $at $end]] {
        if {[string match "*related_pin : \"$related\";*timing_type : $type;*" $group]} {
            return $group
        }
    }
    error "flop_group: no $type group from $related on $pin"
}

test check-seq-1 {the flop passes as written: ff (IQ,IQN), Q and Q_N with functions IQ and IQN, rising_edge from CLK to each, clear to Q and preset to Q_N from RESET_B} -body {
    ::shoal::test::check::read_cells $::shoal::test::check::base
} -result {ok {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2}}

test check-seq-ff-1 {a flop without its ff group: an error naming the file, the cell and the ff group the specs give} -body {
    set path [::shoal::test::check::flop_variant no_ff \
                  "    ff (IQ,IQN) \{\n      next_state : \"D\";\n      clocked_on : \"CLK\";\n      clear : \"!RESET_B\";\n    \}\n" {}]
    lassign [::shoal::test::check::read_cells $path] code message
    puts "check-seq-ff-1: $message"
    list $code [string match "$path: cell sg13g2_dfrbp_1 has no ff group; specs/cells.spec gives it ff (IQ,IQN) with clocked_on CLK, next_state D, clear !RESET_B" $message]
} -result {{SHOAL CHECK FF} 1}

test check-seq-ff-2 {an ff with clocked_on D, without next_state, with a preset the specs lack, or with state (IQN,IQ): each an error naming the file, line, cell and ff group} -body {
    set out {}
    foreach {label old new want} {
        clocked {clocked_on : "CLK";} {clocked_on : "D";} {clocked_on is 'D', not 'CLK' as specs/cells.spec gives}
        next {      next_state : "D";} {} {no next_state; specs/cells.spec gives 'D'}
        preset {clear : "!RESET_B";} "clear : \"!RESET_B\";\n      preset : \"!D\";" {preset '!D', which specs/cells.spec's ff has not}
        state {ff (IQ,IQN)} {ff (IQN,IQ)} {its state variables are not IQ, IQN*}
    } {
        set path [::shoal::test::check::flop_variant ff_$label $old $new]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-seq-ff-2: $label: $message"
        lappend out $label $code [string match "$path line *: cell sg13g2_dfrbp_1 ff (*): $want" $message]
    }
    set out
} -result {clocked {SHOAL CHECK FF} 1 next {SHOAL CHECK FF} 1 preset {SHOAL CHECK FF} 1 state {SHOAL CHECK FF} 1}

test check-seq-ff-3 {a garbled clocked_on line in the ff group is not read as the spec's, an error; spaces inside a quoted value are taken} -body {
    set garbled [::shoal::test::check::flop_variant ff_garbled {clocked_on : "CLK";} {clocked_on "CLK";}]
    set spaced [::shoal::test::check::flop_variant ff_spaced {clear : "!RESET_B";} {clear : " ! RESET_B ";}]
    lassign [::shoal::test::check::read_cells $garbled] code message
    puts "check-seq-ff-3: garbled: $message"
    list $code [string match "*cell sg13g2_dfrbp_1 ff (IQ,IQN): no clocked_on*" $message] \
        [lindex [::shoal::test::check::read_cells $spaced] 0]
} -result {{SHOAL CHECK FF} 1 ok}

test check-seq-function-1 {Q with function IQN, or with none: an error naming the file, the line, the cell and pin Q; Q_N given IQ while Q keeps IQ fails naming Q_N} -body {
    set out {}
    foreach {label old new pin want} {
        swapped {function : "IQ";} {function : "IQN";} Q {'IQN', not 'IQ'}
        none {      function : "IQ";} {} Q {'', not 'IQ'}
        other {function : "IQN";} {function : "IQ";} Q_N {'IQ', not 'IQN'}
    } {
        set path [::shoal::test::check::flop_variant function_$label "$old\n" "$new\n"]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-seq-function-1: $label: $message"
        lappend out $label $code [string match "$path line *: cell sg13g2_dfrbp_1 pin $pin has function $want as specs/cells.spec gives" $message]
    }
    set out
} -result {swapped {SHOAL CHECK FUNCTION} 1 none {SHOAL CHECK FUNCTION} 1 other {SHOAL CHECK FUNCTION} 1}

test check-seq-pins-1 {a flop without output pin Q_N, or without input pin D: an error naming the file, the cell and the pin} -body {
    set text [::shoal::test::read $::shoal::test::check::base]
    set out {}
    foreach pin {Q_N D} {
        set cell [string first "  cell (sg13g2_dfrbp_1) \{" $text]
        set start [string first "    pin ($pin) \{\n" $text $cell]
        set end [string first "\n    \}\n" $text $start]
        set path [::shoal::test::write [file join [::shoal::test::scratch no_$pin] shoal_typ_1p20V_25C.lib] \
                      [string replace $text $start [expr {$end + 6}] {}]]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-seq-pins-1: without $pin: $message"
        lappend out $pin $code [string match "$path: cell sg13g2_dfrbp_1 has no * pin $pin of specs/cells.spec" $message]
    }
    set out
} -result {Q_N {SHOAL CHECK MISSING_PIN} 1 D {SHOAL CHECK MISSING_PIN} 1}

test check-seq-groups-1 {a flop lacking the clear group, the preset group or CLK's rising_edge to Q_N: each an error naming the file, the cell and the group, the others named not} -body {
    set out {}
    foreach {label pin related type} {
        clear Q RESET_B clear
        preset Q_N RESET_B preset
        edge Q_N CLK rising_edge
    } {
        set path [::shoal::test::check::flop_variant group_$label "[::shoal::test::check::flop_group $pin $related $type]\n" {}]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-seq-groups-1: without $label: $message"
        lappend out $label $code [string match "$path: cell sg13g2_dfrbp_1 has no timing group $type from $related to $pin (*), and no report leaves it out" $message]
    }
    set out
} -result {clear {SHOAL CHECK NO_TIMING} 1 preset {SHOAL CHECK NO_TIMING} 1 edge {SHOAL CHECK NO_TIMING} 1}

test check-seq-groups-2 {the clear group and Q's rising_edge both missing are named in one error, in the order of the outputs and then clock before reset} -body {
    set path [::shoal::test::check::flop_variant group_two \
                  "[::shoal::test::check::flop_group Q RESET_B clear]\n" {} \
                  "[::shoal::test::check::flop_group Q CLK rising_edge]\n" {}]
    lassign [::shoal::test::check::read_cells $path] code message
    list $code [regexp {has no timing group rising_edge from CLK to Q \([^)]*\); clear from RESET_B to Q \([^)]*\), and no report leaves them out$} $message]
} -result {{SHOAL CHECK NO_TIMING} 1}

test check-seq-groups-3 {a clear group written as timing_type preset, or from CLK, is not the clear group: an error} -body {
    set out {}
    foreach {label old new} {
        type "timing_type : clear;" "timing_type : preset;"
        related "related_pin : \"RESET_B\";\n        timing_sense : positive_unate;" "related_pin : \"CLK\";\n        timing_sense : positive_unate;"
    } {
        set path [::shoal::test::check::flop_variant clear_$label $old $new]
        lassign [::shoal::test::check::read_cells $path] code message
        lappend out $label $code [string match "*no timing group clear from RESET_B to Q *" $message]
    }
    set out
} -result {type {SHOAL CHECK NO_TIMING} 1 related {SHOAL CHECK NO_TIMING} 1}

test check-seq-groups-4 {the clear group missing where the report leaves RESET_B -> Q out passes; where it leaves RESET_B -> Q_N out instead, it fails} -body {
    set path [::shoal::test::check::flop_variant group_left "[::shoal::test::check::flop_group Q RESET_B clear]\n" {}]
    set text [::shoal::test::read $path]
    set passed [dict keys [::shoal::check::cells $text $path {{sg13g2_dfrbp_1 RESET_B Q}}]]
    set code [catch {::shoal::check::cells $text $path {{sg13g2_dfrbp_1 RESET_B Q_N}}} message options]
    list [expr {"sg13g2_dfrbp_1" in $passed}] $code [dict get $options -errorcode]
} -result {1 1 {SHOAL CHECK NO_TIMING}}

test check-seq-left-1 {a Liberty whose header leaves the flop out reads without it; one that leaves it out but holds it is an error; one that lacks it with no such line is an error naming it} -body {
    set text [::shoal::test::read $::shoal::test::check::base]
    set header " * Left out: sg13g2_dfrbp_1, each with its misses in the report of this run"
    set out {}
    foreach {label dropped said} {left 1 1 held 0 1 silent 1 0} {
        set variant [expr {$dropped ? [::shoal::test::check::without $text sg13g2_dfrbp_1] : $text}]
        if {$said} {
            set variant [string map [list " * Area:" "$header\n * Area:"] $variant]
        }
        set path [::shoal::test::write [file join [::shoal::test::scratch flop_$label] shoal_typ_1p20V_25C.lib] $variant]
        lassign [::shoal::test::check::read_cells $path] code message
        puts "check-seq-left-1: $label: $code $message"
        lappend out $label $code
        if {$label eq "left"} {
            set cells $message
        }
    }
    lappend out $cells
} -result {left ok held {SHOAL CHECK LEFT_OUT} silent {SHOAL CHECK MISSING_CELL} {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2}}

# Leave the flop out of the combinational checks

test check-library-seq-1 {check::library on the typ Liberty with the flop runs the refit, the stage check and the chains of the five combinational cells and never of the flop, which it lists} -body {
    set seen {}
    rename ::shoal::pinload::refit ::shoal::test::check::real_refit
    rename ::shoal::pinload::check_points ::shoal::test::check::real_check_points
    rename ::shoal::paths::cell ::shoal::test::check::real_paths_cell
    proc ::shoal::pinload::refit {rctx pin edge} {
        lappend ::shoal::test::check::seen refit [dict get $rctx cell]
        return [dict create value 1.0]
    }
    proc ::shoal::pinload::check_points {rctx fits points} {
        lappend ::shoal::test::check::seen stage [dict get $rctx cell]
        return [dict create {*}[concat {*}[lmap pin [dict keys $fits] {list $pin {}}]]]
    }
    proc ::shoal::paths::cell {pvt cell liberty dir} {
        lappend ::shoal::test::check::seen paths $cell
        return [list [dict create chain chain_$cell cell $cell arc {A -> Y} edge rise fanout 1 wire_ff {} \
                          stages 6 pin Y max_fanout {} violations {} sta_ps 100 spice_ps 100 error_pct 0.0]]
    }
    set ::shoal::test::check::seen {}
    try {
        set r [::shoal::check::library typ_1p20V_25C $::shoal::test::check::base [::shoal::test::scratch library_seq]]
    } finally {
        foreach {name saved} {::shoal::pinload::refit real_refit ::shoal::pinload::check_points real_check_points
                              ::shoal::paths::cell real_paths_cell} {
            rename $name {}
            rename ::shoal::test::check::$saved $name
        }
    }
    set cells {}
    foreach {kind cell} $::shoal::test::check::seen {
        dict set cells $kind $cell 1
    }
    list [lmap kind {refit stage paths} {lsort [dict keys [dict get $cells $kind]]}] [dict get $r sequential]
} -result {{{sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2} {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2} {sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2}} sg13g2_dfrbp_1}

# Judge the chains by the Liberty's max_fanout

# Run check::library on the base Liberty with stand-ins: the refit gives each pin its written
# value, the stage check has no point, and the chains of inv_1 are the rows given while every
# other cell has one chain at fanout 1 within the limit
proc ::shoal::test::check::library_with {label rows} {
    variable written [::shoal::check::cells [::shoal::test::read $::shoal::test::check::base] base]
    variable inv_rows $rows
    rename ::shoal::pinload::refit ::shoal::test::check::real_refit
    rename ::shoal::pinload::check_points ::shoal::test::check::real_check_points
    rename ::shoal::paths::cell ::shoal::test::check::real_paths_cell
    proc ::shoal::pinload::refit {rctx pin edge} {
        return [dict create value [dict get $::shoal::test::check::written [dict get $rctx cell] $pin $edge]]
    }
    proc ::shoal::pinload::check_points {rctx fits points} {
        return [dict create {*}[concat {*}[lmap pin [dict keys $fits] {list $pin {}}]]]
    }
    proc ::shoal::paths::cell {pvt cell liberty dir} {
        if {$cell eq "sg13g2_inv_1"} {
            return $::shoal::test::check::inv_rows
        }
        return [list [dict create chain chain_$cell cell $cell arc {A -> Y} edge rise fanout 1 wire_ff {} \
                          stages 6 pin Y max_fanout 10 violations {} sta_ps 101 spice_ps 100 error_pct 1.0]]
    }
    try {
        puts "$label: check::library on stand-ins"
        return [::shoal::check::library typ_1p20V_25C $::shoal::test::check::base [::shoal::test::scratch $label]]
    } finally {
        foreach {name saved} {::shoal::pinload::refit real_refit ::shoal::pinload::check_points real_check_points
                              ::shoal::paths::cell real_paths_cell} {
            rename $name {}
            rename ::shoal::test::check::$saved $name
        }
    }
}

# One row of inv_1's chain at a fanout, max_fanout 7, with the violations given as
# {pin limit fanout} and the error in %
proc ::shoal::test::check::inv_row {fanout violations error} {
    set name chain_sg13g2_inv_1_A_Y[expr {$fanout > 1 ? "_fanout$fanout" : ""}]
    return [dict create chain $name cell sg13g2_inv_1 arc {A -> Y} edge rise fanout $fanout \
                wire_ff [expr {$fanout > 1 ? 0.5 : {}}] stages 6 pin Y max_fanout 7 violations $violations \
                sta_ps [expr {100 + $error}] spice_ps 100 error_pct $error]
}

# The violations OpenSTA gives a chain of six stages above max_fanout 7: x1/Y to x5/Y
proc ::shoal::test::check::barred {fanout} {
    return [lmap k {1 2 3 4 5} {list x$k/Y 7 $fanout}]
}

test check-library-fanout-1 {a row at fanout 32 above max_fanout 7 whose violations are x1/Y to x5/Y at 7 and 32, error -20%, passes barred, in both orders of the pins; one at the limit, 7, within 10% passes} -body {
    set out {}
    foreach violations [list [::shoal::test::check::barred 32] [lreverse [::shoal::test::check::barred 32]]] {
        set r [::shoal::test::check::library_with check-library-fanout-1 [list [::shoal::test::check::inv_row 7 {} -9.5] \
                   [::shoal::test::check::inv_row 32 $violations -20.0]]]
        set rows [lmap row [dict get $r paths] {expr {[dict get $row cell] eq "sg13g2_inv_1" ? $row : [continue]}}]
        lappend out [dict get $r pass] [lmap row $rows {list [dict get $row fanout] [dict get $row pass] [dict get $row barred]}]
    }
    set out
} -result {1 {{7 1 0} {32 1 1}} 1 {{7 1 0} {32 1 1}}}

test check-library-fanout-2 {the barred row with x3/Y missing from OpenSTA's violations fails, and so does the library} -body {
    set violations [lsearch -all -inline -not -index 0 [::shoal::test::check::barred 32] x3/Y]
    set r [::shoal::test::check::library_with check-library-fanout-2 [list [::shoal::test::check::inv_row 32 $violations -20.0]]]
    set row [lindex [lmap row [dict get $r paths] {expr {[dict get $row cell] eq "sg13g2_inv_1" ? $row : [continue]}}] 0]
    list [llength $violations] [dict get $r pass] [dict get $row pass] [dict get $row barred]
} -result {4 0 0 0}

# Just above the limit, at fanout 8, a chain OpenSTA names no pin of has not been barred, so
# its timing alone can't pass it
test check-library-fanout-3 {a row at fanout 8, above max_fanout 7, that OpenSTA names no pin of fails though its error, -2%, lies within 10%} -body {
    set r [::shoal::test::check::library_with check-library-fanout-3 [list [::shoal::test::check::inv_row 8 {} -2.0]]]
    set row [lindex [lmap row [dict get $r paths] {expr {[dict get $row cell] eq "sg13g2_inv_1" ? $row : [continue]}}] 0]
    list [dict get $r pass] [dict get $row pass] [dict get $row barred]
} -result {0 0 0}

# Report the timed paths

# The check report of one PVT with the rows given as its timed paths. The sections after the
# timed paths are stand-ins, since their own tests read them.
proc ::shoal::test::check::paths_report {rows} {
    set stand_ins {::shoal::draw::report ::shoal::seq_check::report ::shoal::mapping::report}
    foreach name $stand_ins {
        rename $name ${name}_real
        proc $name {args} {
            return {}
        }
    }
    try {
        set r [dict create refit {} stage {} paths $rows sequential {}]
        return [::shoal::report::checks [dict create typ_1p20V_25C $r] 0123456789abcdef {bin/shoal check} {} {} {} {}]
    } finally {
        foreach name $stand_ins {
            rename $name {}
            rename ${name}_real $name
        }
    }
}

test check-report-paths-1 {the timed-paths table gives wire fF, max_fanout, the pins over max_fanout and passes yes, barred or no; none where a row has no wire or no max_fanout} -body {
    set rows [::shoal::paths::judge [list \
        [::shoal::test::check::inv_row 1 {} 2.5] \
        [dict merge [::shoal::test::check::inv_row 32 [::shoal::test::check::barred 32] -20.0] \
             {chain chain_sg13g2_inv_1_A_Y_fanout32_wire12p8 wire_ff 12.8}] \
        [::shoal::test::check::inv_row 4 {} 12.5] \
        [dict create chain chain_sg13g2_nand2_2_A_Y cell sg13g2_nand2_2 arc {A -> Y} edge fall fanout 1 wire_ff {} \
             stages 6 pin Y max_fanout {} violations {} sta_ps 90 spice_ps 100 error_pct -10.0]] 10]
    set lines [split [::shoal::test::check::paths_report $rows] \n]
    set at [lsearch -glob $lines "| chain | arc |*"]
    join [lrange $lines $at $at+5] \n
} -result {| chain | arc | fanout | wire fF | max_fanout | pins over max_fanout | input edge | OpenSTA ps | ngspice ps | error % | passes |
|---|---|---|---|---|---|---|---|---|---|---|
| chain_sg13g2_inv_1_A_Y | A -> Y | 1 | none | 7 | 0 | rise | 102.50 | 100.00 | +2.50 | yes |
| chain_sg13g2_inv_1_A_Y_fanout32_wire12p8 | A -> Y | 32 | 12.8 | 7 | 5 | rise | 80.00 | 100.00 | -20.00 | barred |
| chain_sg13g2_inv_1_A_Y_fanout4 | A -> Y | 4 | 0.5 | 7 | 0 | rise | 112.50 | 100.00 | +12.50 | no |
| chain_sg13g2_nand2_2_A_Y | A -> Y | 1 | none | none | 0 | fall | 90.00 | 100.00 | -10.00 | yes |}

test check-report-paths-2 {a failing path's line names its pins over max_fanout; one without violations says nothing of them} -body {
    set rows [::shoal::paths::judge [list \
        [::shoal::test::check::inv_row 32 [lrange [::shoal::test::check::barred 32] 0 3] -20.0] \
        [::shoal::test::check::inv_row 4 {} 12.5]] 10]
    lmap row $rows {::shoal::report::check_row paths $row}
} -result {{chain_sg13g2_inv_1_A_Y_fanout32 input rise, -20.00%, 4 pins over max_fanout} {chain_sg13g2_inv_1_A_Y_fanout4 input rise, +12.50%}}

cleanupTests
