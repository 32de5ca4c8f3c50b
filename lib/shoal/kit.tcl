# kit.tcl -- what SHOAL reads of the installed IHP SG13G2 kit, where it lies:
# the Liberty header's threshold attributes, the cell LEF's SIZE, the subcircuit
# port order of the cell netlist, and the kit's ngspice .spiceinit.
# No table of the kit's Liberty is read here: only the header, before the first cell.

namespace eval ::shoal::kit {
    namespace export root liberty thresholds area ports spiceinit
    # Attributes a characterisation needs from the Liberty header; none has a default.
    variable threshold_attrs {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
}

# ::shoal::kit::root -- the kit's folder, $PDK_ROOT/ihp-sg13g2.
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

# ::shoal::kit::stdcell -- a file of the kit's sg13g2_stdcell library.
#   args: path below libs.ref/sg13g2_stdcell
proc ::shoal::kit::stdcell {args} {
    return [file join [root] libs.ref sg13g2_stdcell {*}$args]
}

# ::shoal::kit::liberty -- the kit's Liberty file of a device corner.
#   pvt: the kit's corner name, e.g. typ_1p20V_25C
proc ::shoal::kit::liberty {pvt} {
    return [stdcell lib sg13g2_stdcell_$pvt.lib]
}

# ::shoal::kit::header -- the simple attributes of a Liberty library header
# (the text before the first cell group).
#   path: Liberty file
#   result: dict attribute -> value (quotes removed)
proc ::shoal::kit::header {path} {
    set text [::shoal::readfile $path]
    set end [string first "cell (" $text]
    if {$end < 0} {
        set end [string first "cell(" $text]
    }
    if {$end >= 0} {
        set text [string range $text 0 $end-1]
    }
    # Comments hold no attribute.
    regsub -all {/\*.*?\*/} $text {} text
    set attrs [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*([A-Za-z_0-9]+)\s*:\s*([^;]*?)\s*;} $text] {
        dict set attrs $name [string trim $value \"]
    }
    return $attrs
}

# ::shoal::kit::thresholds -- the threshold attributes of a Liberty header.
#   path: Liberty file (the kit's, for the corner)
#   result: dict of the nine attributes of threshold_attrs; an error naming the file
#           and the attribute if one is missing or not a number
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
    }
    return $out
}

# ::shoal::kit::area -- a cell's area from the cell LEF's SIZE, in um^2.
#   cell: full cell name
#   ?lef?: LEF file (default: the kit's sg13g2_stdcell.lef)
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

# ::shoal::kit::ports -- the port order of a cell's subcircuit in the kit netlist.
#   cell: full cell name
#   ?netlist?: SPICE file (default: the kit's sg13g2_stdcell.spice)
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

# ::shoal::kit::spiceinit -- the kit's ngspice .spiceinit.
proc ::shoal::kit::spiceinit {} {
    return [file join [root] libs.tech ngspice .spiceinit]
}
