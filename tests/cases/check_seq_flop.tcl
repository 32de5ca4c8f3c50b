# A Liberty text with the hand flip-flop beside its cells

namespace eval ::shoal::test::check_seq {
    variable flop [source [file join [file dirname [file normalize [info script]]] seq_dfrbp_hand.tcl]]

    # Straight-ramp thresholds; only the flop's templates and cell group are taken
    variable ctx [dict create pvt typ_1p20V_25C vdd 1.20 temp 25 note {} thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 0.6}]
}

# The flop's lu_table_template groups and cell group as the writer gives them, each template
# renamed with a check_seq_ prefix so that it can't clash with a template of the library it
# joins. The driver waveform is left out, since the library it joins names its own.
proc ::shoal::test::check_seq::flop_groups {} {
    variable flop
    variable ctx
    set text [::shoal::liberty::text check_seq $ctx [list $flop] {}]
    set out {}
    set keep 0
    foreach line [split $text \n] {
        if {[regexp {^  lu_table_template \((\w+)\) \{$} $line - name]} {
            set keep [expr {$name ne "driver_waveform_template"}]
        } elseif {[regexp {^  (cell|normalized_driver_waveform) \(} $line - group]} {
            set keep [expr {$group eq "cell"}]
        } elseif {$line eq "\}" || [regexp {^    driver_waveform_(rise|fall) :} $line]} {
            continue
        }
        if {$keep} {
            lappend out $line
        }
    }
    return [regsub -all {\y(delay_template_|constraint_template_|mpw_template_)} [string trimright [join $out \n]] {check_seq_\1}]
}

# A Liberty text with the flop's groups put before the library's closing brace, or the text as
# it is where it already holds a cell sg13g2_dfrbp_1
proc ::shoal::test::check_seq::with_flop {text} {
    if {[string first "  cell (sg13g2_dfrbp_1) \{" $text] >= 0} {
        return $text
    }
    set end [string last "\}" $text]
    if {$end < 0} {
        error "with_flop: the text has no closing brace"
    }
    return "[string range $text 0 [expr {$end - 1}]][flop_groups]\n[string range $text $end end]"
}
