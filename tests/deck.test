# Deck template tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::deck {
    # Small RC template with a named measure
    variable rc "* rc: {{R}} ohm and {{C}} into a step\nv1 in 0 pwl(0 0 1n 0 1.1n 1)\nr1 in out {{R}}\nc1 out 0 {{C}}\n.tran 10p 5n\n.meas tran t50 when v(out)=0.5 rise=1\n.end\n"
    # Measure kinds of ngspice's .meas. A kind in the name's place means the measure has no name.
    variable kinds {trig targ find when at integ integral avg rms min max pp deriv derivative param}
}

# Name and kind of each .meas line
proc ::shoal::test::deck::meas {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.meas(?:ure)?\s} $line]} {
            set w [regexp -all -inline {\S+} $line]
            lappend out [list [lindex $w 2] [lindex $w 3]]
        }
    }
    return $out
}

# Last line that is not blank
proc ::shoal::test::deck::lastline {text} {
    return [lindex [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}] end]
}

# Fill slots

test deck-fill-1 {every slot filled: each {{R}} and {{C}} replaced, nothing else changed} -body {
    ::shoal::deck::fill rc $::shoal::test::deck::rc [dict create R 1k C 1p]
} -result "* rc: 1k ohm and 1p into a step\nv1 in 0 pwl(0 0 1n 0 1.1n 1)\nr1 in out 1k\nc1 out 0 1p\n.tran 10p 5n\n.meas tran t50 when v(out)=0.5 rise=1\n.end\n"

test deck-fill-unfilled-1 {a slot left unfilled is an error naming the template and the slot} -body {
    ::shoal::deck::fill rc $::shoal::test::deck::rc [dict create R 1k]
} -returnCodes error -result {deck rc: slot {{C}} is not filled}

test deck-fill-unknown-1 {a value for a slot the template lacks is an error naming the slot} -body {
    ::shoal::deck::fill rc $::shoal::test::deck::rc [dict create R 1k C 1p L 1n]
} -returnCodes error -match glob -result {deck rc: no slot {{L}} in the template*}

test deck-fill-value-slot-1 {a value that itself holds {{X}} is an error} -body {
    ::shoal::deck::fill rc $::shoal::test::deck::rc [dict create R "{{X}}" C 1p]
} -returnCodes error -match glob -result {deck rc:*{{X}}*}

test deck-fill-value-slot-2 {a value that holds another slot of the template ({{C}}) is an error} -body {
    ::shoal::deck::fill rc $::shoal::test::deck::rc [dict create R "{{C}}" C 1p]
} -returnCodes error -match glob -result {deck rc:*{{C}}*}

test deck-fill-garbled-slot-1 {a garbled slot {{R-1}} left in the template is an error naming it} -body {
    ::shoal::deck::fill rc "* rc\nr1 in out {{R-1}}\nc1 out 0 {{C}}\n.end\n" [dict create C 1p]
} -returnCodes error -match glob -result {deck rc:*{{R-1}}*}

test deck-slots-1 {the slots of a template, each once, in order} -body {
    ::shoal::deck::slots rc $::shoal::test::deck::rc
} -result {R C}

# Check the shipped templates

foreach name {nldm pincap} {
    test deck-template-$name-title-1 "decks/$name.sp begins with a title line starting with '*'" -body {
        string index [lindex [split [::shoal::deck::template $name] \n] 0] 0
    } -result *

    test deck-template-$name-end-1 "decks/$name.sp ends with .end" -body {
        ::shoal::test::deck::lastline [::shoal::deck::template $name]
    } -result .end

    test deck-template-$name-meas-1 "every .meas of decks/$name.sp is named, each name once" -body {
        set m [::shoal::test::deck::meas [::shoal::deck::template $name]]
        set bad {}
        set names {}
        foreach nk $m {
            lassign $nk n k
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n] || [string tolower $n] in $::shoal::test::deck::kinds
                || [string tolower $k] ni $::shoal::test::deck::kinds} {
                lappend bad $nk
            }
            lappend names [string tolower $n]
        }
        list [expr {[llength $m] > 0}] $bad [expr {[llength $names] == [llength [lsort -unique $names]]}]
    } -result {1 {} 1}

    test deck-template-$name-slots-1 "decks/$name.sp holds the slots MODELS TEMP OPTIONS" -body {
        set s [::shoal::deck::slots $name [::shoal::deck::template $name]]
        list [expr {"MODELS" in $s}] [expr {"TEMP" in $s}] [expr {"OPTIONS" in $s}]
    } -result {1 1 1}
}

test deck-template-meas-names-1 {the measures the characteriser reads stand in the templates} -body {
    set n {}
    foreach name {nldm pincap} {
        set m {}
        foreach nk [::shoal::test::deck::meas [::shoal::deck::template $name]] {
            lappend m [lindex $nk 0]
        }
        lappend n [lsort $m]
    }
    set n
} -result {{delay_a delay_b settle_a settle_b slew_a slew_b} {q_a q_b}}

test deck-template-missing-1 {a template that does not exist is an error naming its file} -body {
    ::shoal::deck::template no_such_template
} -returnCodes error -match glob -result {*decks/no_such_template.sp: no such file}

# Choose the models

test deck-models-tt-1 {the {{MODELS}} text of tt: the kit's mos_tt section and cell netlist} -body {
    ::shoal::deck::models tt
} -result ".lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice"

test deck-models-ss-ff-1 {ss and ff name their own sections} -body {
    list [lindex [split [::shoal::deck::models ss] \n] 0] [lindex [split [::shoal::deck::models ff] \n] 0]
} -result {{.lib cornerMOSlv.lib mos_ss} {.lib cornerMOSlv.lib mos_ff}}

test deck-models-xx-1 {an unknown process xx is an error naming it} -body {
    ::shoal::deck::models xx
} -returnCodes error -match glob -result {process 'xx' is not one of *}

test deck-models-empty-1 {an empty process is an error} -body {
    ::shoal::deck::models {}
} -returnCodes error -match glob -result {process '' is not one of *}

cleanupTests
