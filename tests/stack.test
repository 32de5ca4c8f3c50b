# Stack reader tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::stack {
    variable cases [file join [file dirname [file normalize [info script]]] cases]

    # The kit's stack, read once
    variable kit {}
}

proc ::shoal::test::stack::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::shoal::test::stack::kit {} {
    variable kit
    if {$kit eq {}} {
        set kit [::shoal::stack::load]
    }
    return $kit
}

# Load a case ITF with the small LEF and the small cases' spec unless told otherwise
proc ::shoal::test::stack::small {itf args} {
    return [::shoal::stack::load -itf [case $itf] -lef [case stack_small.lef] \
        -spec [case stack_case.spec] {*}$args]
}

# A copy of a case with one text replaced, in the scratch folder
proc ::shoal::test::stack::variant {name label old new} {
    set path [file join [::shoal::test::scratch $label] $name]
    file copy [case $name] $path
    ::shoal::test::replace_once $path $old $new
    return $path
}

proc ::shoal::test::stack::layer {stack name args} {
    set layer [dict get $stack layers $name]
    return [lmap key $args {dict get $layer $key}]
}

# Read the kit's stack

test stack-kit-metal2-1 {the kit's Metal2: z_bottom 2.4, thickness 0.49, height 0.5 over Metal1, width 0.2, pitch 0.48, spacing 0.21} -body {
    ::shoal::test::same_numbers [::shoal::test::stack::layer [::shoal::test::stack::kit] Metal2 \
        z_bottom thickness z_top height plane_z width pitch spacing rpsq] \
        {2.4 0.49 2.89 0.5 1.9 0.2 0.48 0.21 0.088}
} -result 1

test stack-kit-metal2-2 {Metal2's z values print without a binary residue: 2.4, not 2.4000000000000004} -body {
    set stack [::shoal::test::stack::kit]
    set ox1 [lsearch -inline -index 1 [dict get $stack dielectrics] ox1]
    list {*}[::shoal::test::stack::layer $stack Metal2 z_bottom z_top height] [dict get $ox1 z_top]
} -result {2.4 2.89 0.5 2.4}

test stack-kit-metal2-3 {Metal2 sits in ox2 (2.4 to 3.43): 0.54 um of oxide over it up to Metal3, the process specification's TILD2} -body {
    set stack [::shoal::test::stack::kit]
    set ox2 [lsearch -inline -index 1 [dict get $stack dielectrics] ox2]
    set over [expr {[dict get $stack layers Metal3 z_bottom] - [dict get $stack layers Metal2 z_top]}]
    list [dict get $ox2 z_bottom] [dict get $ox2 z_top] [::shoal::stack::number $over]
} -result {2.4 3.43 0.54}

test stack-kit-metal1-1 {Metal1 runs from 1.48 to 1.9 over the substrate at z 0, its plane} -body {
    ::shoal::test::same_numbers [::shoal::test::stack::layer [::shoal::test::stack::kit] Metal1 \
        z_bottom z_top plane plane_z height] {1.48 1.9 substrate 0 1.48}
} -result 1

test stack-kit-metal3-1 {Metal3: z_bottom 3.43, pitch 0.42, over Metal2} -body {
    ::shoal::test::same_numbers [::shoal::test::stack::layer [::shoal::test::stack::kit] Metal3 \
        z_bottom pitch plane plane_z height] {3.43 0.42 Metal2 2.89 0.54}
} -result 1

test stack-kit-topmetal1-1 {TopMetal1: z_bottom 6.83, thickness 2.0, height 0.85 over Metal5} -body {
    ::shoal::test::same_numbers [::shoal::test::stack::layer [::shoal::test::stack::kit] TopMetal1 \
        z_bottom thickness z_top plane height] {6.83 2.0 8.83 Metal5 0.85}
} -result 1

test stack-kit-topmetal2-1 {TopMetal2 (11.63 to 14.63) sits in both oxTopMetal2 layers, 11.63 to 13.13 and 13.13 to 14.63} -body {
    set stack [::shoal::test::stack::kit]
    set halves {}
    foreach dielectric [lsearch -all -inline -index 1 [dict get $stack dielectrics] oxTopMetal2] {
        lappend halves [dict get $dielectric z_bottom] [dict get $dielectric z_top] [dict get $dielectric line]
    }
    ::shoal::test::same_numbers [list {*}[::shoal::test::stack::layer $stack TopMetal2 z_bottom z_top] $halves] \
        {11.63 14.63 {11.63 13.13 24 13.13 14.63 22}}
} -result 1

test stack-kit-dielectrics-1 {the 14 dielectrics run contiguous from 0 to 20.03, bottom to top, air last at 15.03} -body {
    set dielectrics [dict get [::shoal::test::stack::kit] dielectrics]
    set gaps {}
    foreach lower [lrange $dielectrics 0 end-1] upper [lrange $dielectrics 1 end] {
        if {[dict get $lower z_top] != [dict get $upper z_bottom]} {
            lappend gaps "[dict get $lower name] [dict get $upper name]"
        }
    }
    list [llength $dielectrics] [dict get [lindex $dielectrics 0] name] [dict get [lindex $dielectrics 0] z_bottom] \
        [dict get [lindex $dielectrics end] name] [dict get [lindex $dielectrics end] z_bottom] \
        [dict get [lindex $dielectrics end] z_top] $gaps
} -result {14 Trench 0 air 15.03 20.03 {}}

test stack-kit-disagreements-1 {Metal2's thickness (0.49 against 0.45) and RPSQ (0.088 against 0.103) are listed and the ITF's values used} -body {
    set stack [::shoal::test::stack::kit]
    list [lsearch -all -inline -index 1 [dict get $stack disagreements] Metal2] \
        {*}[::shoal::test::stack::layer $stack Metal2 thickness rpsq]
} -result {{{layer Metal2 quantity thickness itf 0.49 lef 0.45} {layer Metal2 quantity rpsq itf 0.088 lef 0.103}} 0.49 0.088}

test stack-kit-disagreements-2 {the report lines name layer, quantity, both values with units and the value used} -body {
    lsearch -all -inline [::shoal::stack::disagreements [::shoal::test::stack::kit]] {Metal2 *}
} -result {{Metal2 thickness: ITF 0.49 um, LEF 0.45 um; the ITF's value is used} {Metal2 RPSQ: ITF 0.088 ohm/sq, LEF 0.103 ohm/sq; the ITF's value is used}}

test stack-kit-disagreements-3 {TopMetal1's thickness, 2.0 in both files, is not listed; its RPSQ, 0.018 against 0.021, is} -body {
    lmap entry [lsearch -all -inline -index 1 [dict get [::shoal::test::stack::kit] disagreements] TopMetal1] {
        dict get $entry quantity
    }
} -result rpsq

test stack-kit-source-1 {Metal2's thickness and RPSQ come from ITF line 35; width, pitch and spacing from LEF lines 118, 116 and 126} -body {
    set stack [::shoal::test::stack::kit]
    set source [dict get $stack layers Metal2 source]
    set itf [dict get $stack files itf]
    set lef [dict get $stack files lef]
    list [expr {[dict get $source thickness] eq [list itf $itf 35]}] [expr {[dict get $source rpsq] eq [list itf $itf 35]}] \
        [expr {[dict get $source width] eq [list lef $lef 118]}] [expr {[dict get $source pitch] eq [list lef $lef 116]}] \
        [expr {[dict get $source spacing] eq [list lef $lef 126]}] [dict get $source z_bottom]
} -result {1 1 1 1 1 {derived {top of ox1, line 36 of the ITF}}}

test stack-kit-source-2 {every value of every layer has a source; each file source names the ITF or LEF and a line holding the value} -body {
    set stack [::shoal::test::stack::kit]
    set lines(itf) [split [::shoal::test::read [dict get $stack files itf]] \n]
    set lines(lef) [split [::shoal::test::read [dict get $stack files lef]] \n]
    set faults {}
    dict for {name layer} [dict get $stack layers] {
        set source [dict get $layer source]
        foreach key [dict keys [dict remove $layer source]] {
            if {![dict exists $source $key]} {
                lappend faults "$name $key: no source"
                continue
            }
            lassign [dict get $source $key] kind file line
            switch -- $kind {
                itf - lef {
                    # Find the value among the words of the named line
                    set text [lindex $lines($kind) $line-1]
                    set value [dict get $layer $key]
                    set found 0
                    foreach word [regexp -all -inline {[^\s{}=;]+} $text] {
                        if {$word eq $value || ([string is double -strict $word] && [string is double -strict $value]
                                                && $word == $value)} {
                            set found 1
                        }
                    }
                    if {$file ne [dict get $stack files $kind] || !$found} {
                        lappend faults "$name $key: $kind $file line $line does not hold $value"
                    }
                }
                derived {}
                assumption {
                    if {$file ne [dict get $stack files spec]} {
                        lappend faults "$name $key: assumption from $file"
                    }
                }
                default { lappend faults "$name $key: source kind '$kind'" }
            }
        }
    }
    set faults
} -result {}

test stack-kit-assumption-1 {Metal2's tc1 3500 ppm/K and t_ref 26.85 C are assumptions from specs/corners.spec citing section 2.13} -body {
    set stack [::shoal::test::stack::kit]
    set source [dict get $stack layers Metal2 source]
    list {*}[::shoal::test::stack::layer $stack Metal2 tc1 t_ref] [lrange [dict get $source tc1] 0 1] \
        [lindex [dict get $source tc1] 2] [string match {An assumption.*section 2.13*300 K*} [lindex [dict get $source t_ref] 2]]
} -result [list 3500 26.85 [list assumption [::shoal::test::path specs corners.spec]] \
    {SG13G2 Process Specification Rev. 1.2, section 2.13, TC1RSMET2} 1]

test stack-kit-assumption-2 {each routing metal's tc1 as section 2.13 gives it: 3400, 3500 four times, 3700, 3800} -body {
    set stack [::shoal::test::stack::kit]
    lmap name {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {dict get $stack layers $name tc1}
} -result {3400 3500 3500 3500 3500 3700 3800}

test stack-kit-nolef-1 {GatPoly and Activ, no routing layers in the LEF, carry no width, pitch, spacing or tc1 and lie over the substrate} -body {
    set stack [::shoal::test::stack::kit]
    lmap name {GatPoly Activ} {
        list $name [lmap key {width pitch spacing tc1} {dict exists $stack layers $name $key}] \
            [dict get $stack layers $name plane] [dict get $stack layers $name z_bottom]
    }
} -result {{GatPoly {0 0 0 0} substrate 0.8} {Activ {0 0 0 0} substrate 0.4}}

test stack-kit-files-1 {the kit's ITF and LEF are read where they lie in $PDK_ROOT/ihp-sg13g2} -body {
    set files [dict get [::shoal::test::stack::kit] files]
    list [string equal [dict get $files itf] [file normalize [file join [::shoal::kit::root] libs.tech parasitics itf sg13g2_typ.itf]]] \
        [string equal [dict get $files lef] [file normalize [file join [::shoal::kit::root] libs.ref sg13g2_stdcell lef sg13g2_tech.lef]]] \
        [string equal [dict get $files spec] [::shoal::test::path specs corners.spec]]
} -result {1 1 1}

test stack-kit-layers-1 {a spec whose layers name Metal9: the kit's stack fails naming the ITF and Metal9} -body {
    ::shoal::stack::load -spec [::shoal::test::stack::case stack_unknown_layer.spec]
} -returnCodes error -errorCode {SHOAL STACK MISSING_LAYER} -match glob -result {*/sg13g2_typ.itf: no CONDUCTOR Metal9 *}

# Read the small stack

test stack-small-1 {Metal1 from 0.3 to 0.7 over 0.1 + 0.2 um of field; Metal2 from 1 to 1.5 at height 0.3 over Metal1} -body {
    set stack [::shoal::test::stack::small stack_small.itf]
    list [::shoal::test::stack::layer $stack Metal1 z_bottom z_top plane height] \
        [::shoal::test::stack::layer $stack Metal2 z_bottom z_top plane plane_z height] \
        [::shoal::test::stack::layer $stack Metal3 z_bottom plane height]
} -result {{0.3 0.7 substrate 0.3} {1 1.5 Metal1 0.7 0.3} {1.9 Metal2 0.4}}

test stack-small-spacing-1 {a plain SPACING gives Metal1 0.18 (its RANGE rule left out); a SPACINGTABLE's first spacing gives Metal2 0.2} -body {
    set stack [::shoal::test::stack::small stack_small.itf]
    list [dict get $stack layers Metal1 spacing] [lindex [dict get $stack layers Metal1 source spacing] 2] \
        [dict get $stack layers Metal2 spacing] [lindex [dict get $stack layers Metal2 source spacing] 2]
} -result {0.18 21 0.2 43}

test stack-small-comment-1 {a commented-out PITCH 9.99 in Metal2's block is not read: pitch 0.48} -body {
    dict get [::shoal::test::stack::small stack_small.itf] layers Metal2 pitch
} -result 0.48

test stack-disagree-limit-1 {a LEF thickness 2e-9 um off the ITF's (Metal2) is listed, one 4e-10 um off (Metal1) is not} -body {
    lmap entry [dict get [::shoal::test::stack::small stack_small.itf] disagreements] {
        list [dict get $entry layer] [dict get $entry quantity] [dict get $entry itf] [dict get $entry lef]
    }
} -result {{Metal2 thickness 0.5 0.500000002} {Metal2 rpsq 0.08 0.1}}

test stack-tabs-1 {tabs, trailing blanks and spaces around = read as the plain small stack does} -body {
    set plain [::shoal::test::stack::small stack_small.itf]
    set tabs [::shoal::test::stack::small stack_tabs.itf]
    set layers {}
    foreach stack [list $plain $tabs] {
        lappend layers [lmap {name layer} [dict get $stack layers] {list $name [dict remove $layer source]}]
    }
    list [string equal [dict get $plain dielectrics] [dict get $tabs dielectrics]] \
        [string equal {*}$layers] [string equal [dict get $plain disagreements] [dict get $tabs disagreements]] \
        [llength [dict get $tabs dielectrics]] [dict size [dict get $tabs layers]]
} -result {1 1 1 6 3}

# Stack repeated dielectrics

test stack-repeat-1 {a 2.5 um Metal2 needs both 1.5 um layers of the repeated oxMetal2: both are kept and stack from 1 to 4} -body {
    set stack [::shoal::test::stack::small stack_repeat.itf]
    list [lmap dielectric [dict get $stack dielectrics] {
            list [dict get $dielectric name] [dict get $dielectric z_bottom] [dict get $dielectric z_top]
        }] [::shoal::test::stack::layer $stack Metal2 z_bottom z_top] [::shoal::test::stack::layer $stack Metal3 z_bottom]
} -result {{{field 0 0.3} {ox1 0.3 1} {oxMetal2 1 2.5} {oxMetal2 2.5 4} {air 4 6}} {1 3.5} 4}

test stack-equal-1 {Metal2 exactly as thick as the 0.7 + 0.2 um above its base passes, though the sum is 0.8999999999999999 in binary} -body {
    set stack [::shoal::test::stack::small stack_equal.itf]
    ::shoal::test::stack::layer $stack Metal2 thickness z_top
} -result {0.9 1.9}

test stack-too-tall-1 {Metal2 1 nm taller (0.901 um) than the 0.9 um above its base fails naming file, line 8 and Metal2} -body {
    ::shoal::test::stack::small stack_too_tall.itf
} -returnCodes error -errorCode {SHOAL STACK TOO_TALL} \
  -match glob -result {*/stack_too_tall.itf:8: CONDUCTOR Metal2 is 0.901 um thick, taller than the 0.9 um of dielectric*}

test stack-too-tall-2 {Metal2 with no dielectric between it and Metal3 fails naming it} -body {
    set itf [::shoal::test::stack::variant stack_small.itf touching \
        "DIELECTRIC ox2          {THICKNESS=0.9  ER=4.1}\n" ""]
    ::shoal::stack::load -itf $itf -lef [::shoal::test::stack::case stack_small.lef] \
        -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK TOO_TALL} -match glob -result {*/stack_small.itf:7: CONDUCTOR Metal2 *(none)}

test stack-too-tall-3 {Metal2 1e-8 um taller than the 0.9 um above its base, ten times the 1e-9 tolerance, fails too} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::variant stack_equal.itf hair {THICKNESS=0.9 } {THICKNESS=0.90000001 }] \
        -lef [::shoal::test::stack::case stack_small.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK TOO_TALL} -match glob -result {*/stack_equal.itf:8: CONDUCTOR Metal2 is 0.90000001 um thick*}

test stack-no-base-1 {a conductor listed last, with nothing under it to sit on, fails naming file, line and layer} -body {
    set itf [::shoal::test::stack::variant stack_small.itf nobase \
        "DIELECTRIC field        {THICKNESS=0.1  ER=3.9}\n" "CONDUCTOR Activ {THICKNESS=0.1 RPSQ=1}\n"]
    ::shoal::stack::load -itf $itf -lef [::shoal::test::stack::case stack_small.lef] \
        -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK NO_BASE} -match glob -result {*/stack_small.itf:12: CONDUCTOR Activ has no DIELECTRIC*}

# Refuse garbled ITF lines

test stack-garbled-keyword-1 {an unknown keyword (CONDUCTR) fails naming file and line 8} -body {
    ::shoal::test::stack::small stack_garbled_keyword.itf
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_garbled_keyword.itf:8: unknown keyword CONDUCTR*}

test stack-garbled-brace-1 {an unclosed brace fails naming file and line 8} -body {
    ::shoal::test::stack::small stack_garbled_brace.itf
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_garbled_brace.itf:8: unbalanced braces*}

test stack-garbled-thickness-1 {THICKNESS=half fails naming file, line 8 and the value} -body {
    ::shoal::test::stack::small stack_thickness_word.itf
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_thickness_word.itf:8: *THICKNESS=half, not a number}

test stack-garbled-thickness-2 {THICKNESS=0 (just past positive) fails naming file and line} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::variant stack_small.itf zero {THICKNESS=0.4 } {THICKNESS=0 }] \
        -lef [::shoal::test::stack::case stack_small.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_small.itf:10: *THICKNESS=0, not a positive number}

test stack-garbled-thickness-3 {a conductor without THICKNESS fails naming file and line} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::variant stack_small.itf nothick {THICKNESS=0.4  WMIN} {WMIN}] \
        -lef [::shoal::test::stack::case stack_small.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_small.itf:10: CONDUCTOR Metal1 has no THICKNESS}

test stack-garbled-er-1 {ER=0 (just past positive) fails naming file and line} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::variant stack_small.itf erzero {ER=6.5} {ER=0}] \
        -lef [::shoal::test::stack::case stack_small.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_small.itf:11: *ER=0, not a positive number}

test stack-garbled-er-2 {a dielectric without ER fails naming file and line} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::variant stack_small.itf noer {  ER=3.9} {}] \
        -lef [::shoal::test::stack::case stack_small.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_small.itf:12: DIELECTRIC field has no ER}

test stack-garbled-key-1 {a key the reader does not model (ETCH) fails rather than being skipped} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::variant stack_small.itf etch {RPSQ=0.1} {RPSQ=0.1 ETCH=0.01}] \
        -lef [::shoal::test::stack::case stack_small.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_small.itf:10: CONDUCTOR Metal1 has ETCH*}

test stack-garbled-via-1 {a VIA line without its closing brace fails: vias are parsed though their values are not used} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::variant stack_small.itf via "RPV=9\}\nVIA Via1" "RPV=9\nVIA Via1"] \
        -lef [::shoal::test::stack::case stack_small.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_small.itf:14: unbalanced braces*}

test stack-garbled-conductor-1 {a conductor listed twice fails naming the second line} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::variant stack_small.itf twice {CONDUCTOR Metal3} {CONDUCTOR Metal2}] \
        -lef [::shoal::test::stack::case stack_small.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_small.itf:8: CONDUCTOR Metal2 is listed a second time}

# Refuse garbled LEF statements

test stack-garbled-lef-1 {a PITCH of x.48 fails naming the LEF and line 38} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::case stack_small.itf] \
        -lef [::shoal::test::stack::case stack_garbled_pitch.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_garbled_pitch.lef:38: LAYER Metal2 has PITCH 'x.48', not a number}

test stack-garbled-lef-2 {a statement without its semicolon before END fails naming the statement's line} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::case stack_small.itf] \
        -lef [::shoal::test::stack::variant stack_small.lef nosemicolon {THICKNESS 0.5 ;} {THICKNESS 0.5}] \
        -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK GARBLED} -match glob -result {*/stack_small.lef:56: statement 'THICKNESS 0.5' *}

# Require the layers asked for

test stack-missing-layer-1 {an ITF without Metal2 fails for -layers Metal2 naming the ITF and Metal2} -body {
    ::shoal::test::stack::small stack_no_metal2.itf -layers Metal2
} -returnCodes error -errorCode {SHOAL STACK MISSING_LAYER} -match glob -result {*/stack_no_metal2.itf: no CONDUCTOR Metal2 *}

test stack-missing-layer-2 {a LEF without a Metal2 routing layer (a VIA still names it) fails naming the LEF and Metal2} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::case stack_small.itf] \
        -lef [::shoal::test::stack::case stack_no_metal2.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK MISSING_LAYER} -match glob -result {*/stack_no_metal2.lef: no routing LAYER Metal2 *}

test stack-missing-layer-3 {an ITF without Metal2 loads when Metal2 is not asked for} -body {
    dict keys [dict get [::shoal::test::stack::small stack_no_metal2.itf -layers Metal3] layers]
} -result {Metal1 Metal3}

test stack-missing-value-1 {Metal3, a layer to treat, without a LEF WIDTH fails naming the LEF, layer and value} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::case stack_small.itf] \
        -lef [::shoal::test::stack::variant stack_small.lef nowidth "  WIDTH\t\t0.20 ;\n  SPACING 0.21" "  SPACING 0.21"] \
        -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK MISSING_VALUE} -match glob -result {*/stack_small.lef: layer Metal3 gives no width,*}

# Require the assumptions of the layers asked for

test stack-assumption-missing-1 {Metal3 asked for without a tc1 in the spec fails naming the spec and the key} -body {
    ::shoal::test::stack::small stack_small.itf -spec [::shoal::test::stack::case stack_no_tc1.spec]
} -returnCodes error -errorCode {SHOAL STACK MISSING_ASSUMPTION} \
  -match glob -result {*/stack_no_tc1.spec: no assumption interconnect/assumptions/tc1/Metal3 for layer Metal3,*}

test stack-assumption-missing-2 {Metal3 without a tc1 loads without one when only Metal2 is asked for} -body {
    set stack [::shoal::test::stack::small stack_small.itf -spec [::shoal::test::stack::case stack_no_tc1.spec] -layers Metal2]
    list [dict exists $stack layers Metal3 tc1] [dict exists $stack layers Metal3 source tc1] [dict get $stack layers Metal2 tc1]
} -result {0 0 3500}

# Name missing files

test stack-missing-file-1 {a missing ITF fails naming it} -body {
    ::shoal::test::stack::small stack_no_such.itf
} -returnCodes error -errorCode {SHOAL STACK MISSING_FILE} -match glob -result {*/stack_no_such.itf: no such file}

test stack-missing-file-2 {a missing LEF fails naming it} -body {
    ::shoal::stack::load -itf [::shoal::test::stack::case stack_small.itf] \
        -lef [::shoal::test::stack::case stack_no_such.lef] -spec [::shoal::test::stack::case stack_case.spec]
} -returnCodes error -errorCode {SHOAL STACK MISSING_FILE} -match glob -result {*/stack_no_such.lef: no such file}

test stack-missing-file-3 {a missing spec fails naming it} -body {
    ::shoal::stack::load -spec [file join [::shoal::test::tmpdir] no_such.spec]
} -returnCodes error -errorCode {SHOAL STACK MISSING_FILE} -match glob -result {*/no_such.spec: no such file}

test stack-usage-1 {an unknown option fails naming the command and its synopsis} -body {
    ::shoal::stack::load -layer Metal2
} -returnCodes error -errorCode {SHOAL USAGE UNKNOWN_OPTION} \
  -match glob -result {shoal::stack::load: unknown option '-layer'*usage: shoal::stack::load ?-itf PATH?*}

cleanupTests
