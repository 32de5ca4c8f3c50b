# Kit reader

namespace eval ::shoal::kit {
    namespace export root liberty thresholds area ports processes spiceinit

    # Header attributes, none with a default
    variable threshold_attrs {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
}

proc ::shoal::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: it names the folder that holds ihp-sg13g2"
    }
    set dir [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $dir]} {
        error "$dir: no such kit folder (PDK_ROOT=$::env(PDK_ROOT))"
    }
    return $dir
}

proc ::shoal::kit::stdcell {args} {
    return [file join [root] libs.ref sg13g2_stdcell {*}$args]
}

proc ::shoal::kit::liberty {pvt} {
    return [stdcell lib sg13g2_stdcell_$pvt.lib]
}

proc ::shoal::kit::header {path} {
    set text [::shoal::readfile $path]
    set end [string first "cell (" $text]
    if {$end < 0} {
        set end [string first "cell(" $text]
    }
    if {$end >= 0} {
        set text [string range $text 0 $end-1]
    }
    # Drop comments
    regsub -all {/\*.*?\*/} $text {} text
    set attrs [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*([A-Za-z_0-9]+)\s*:\s*([^;]*?)\s*;} $text] {
        dict set attrs $name [string trim $value \"]
    }
    return $attrs
}

proc ::shoal::kit::thresholds {path} {
    variable threshold_attrs
    set hdr [header $path]
    set out [dict create]
    foreach a $threshold_attrs {
        if {![dict exists $hdr $a]} {
            error "$path: the library header has no $a"
        }
        set v [dict get $hdr $a]
        if {![string is double -strict $v] || $v <= 0} {
            error "$path: $a is '$v', not a positive number"
        }
        dict set out $a $v
    }
    foreach a {input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $out $a] >= 100} {
            error "$path: $a is '[dict get $out $a]', not below 100"
        }
    }
    foreach dir {rise fall} {
        set lo [dict get $out slew_lower_threshold_pct_$dir]
        set hi [dict get $out slew_upper_threshold_pct_$dir]
        if {$lo >= $hi || $hi >= 100} {
            error "$path: slew thresholds of $dir are $lo and $hi, not 0 < lower < upper < 100"
        }

        # Delay thresholds lie within the slew thresholds
        foreach a [list input_threshold_pct_$dir output_threshold_pct_$dir] {
            set v [dict get $out $a]
            if {$v < $lo || $v > $hi} {
                throw {SHOAL KIT THRESHOLD} "$path: $a is $v, outside the $dir slew thresholds $lo to $hi"
            }
        }
    }
    return $out
}

proc ::shoal::kit::area {cell {lef {}}} {
    if {$lef eq {}} {
        set lef [stdcell lef sg13g2_stdcell.lef]
    }
    set text [::shoal::readfile $lef]
    set re "MACRO\\s+[string map {. \\.} $cell]\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;.*?END\\s+$cell\\s"
    if {![regexp $re $text - w h]} {
        error "$lef: no MACRO $cell with a SIZE"
    }
    if {![string is double -strict $w] || ![string is double -strict $h]} {
        error "$lef: MACRO $cell has SIZE '$w BY $h'"
    }
    return [expr {$w * $h}]
}

proc ::shoal::kit::ports {cell {netlist {}}} {
    if {$netlist eq {}} {
        set netlist [stdcell spice sg13g2_stdcell.spice]
    }
    set text [::shoal::readfile $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text - ports]} {
        error "$netlist: no .subckt $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The process corners of the kit's cornerMOSlv.lib, one a section .LIB mos_PROCESS
proc ::shoal::kit::processes {{models {}}} {
    if {$models eq {}} {
        set models [file join [root] libs.tech ngspice models cornerMOSlv.lib]
    }
    set out {}
    foreach {- process} [regexp -all -inline -line -nocase {^\.lib\s+mos_([a-z]+)\s*$} [::shoal::readfile $models]] {
        lappend out $process
    }
    return $out
}

proc ::shoal::kit::spiceinit {} {
    return [file join [root] libs.tech ngspice .spiceinit]
}
