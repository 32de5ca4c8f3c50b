# Liberty writer

namespace eval ::shoal::liberty {
    namespace export write text
}

proc ::shoal::liberty::num {x} {
    return [format %.6g $x]
}

proc ::shoal::liberty::index {values scale} {
    set out {}
    foreach v $values {
        lappend out [num [expr {$v * $scale}]]
    }
    return "\"[join $out {, }]\""
}

proc ::shoal::liberty::table {name template arc pad} {
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 ([index [dict get $arc index_1] 1e-3]);"
    lappend lines "$pad  index_2 ([index [dict get $arc index_2] 1e-3]);"
    set rows {}
    foreach row [dict get $arc $name] {
        lappend rows "$pad    [index $row 1e-3]"
    }
    lappend lines "$pad  values ( \\" "[join $rows ", \\\n"] \\" "$pad  );" "$pad\}"
    return [join $lines \n]
}

# Results are in ps and fF, so each 1e-3 below scales them to the kit's ns and pF.
proc ::shoal::liberty::text {name ctx cells provenance} {
    set th [dict get $ctx thresholds]
    set out {}

    # Write the header comment
    lappend out "/* $name: Liberty of SHOAL, generated; do not edit."
    foreach line $provenance {
        lappend out " * $line"
    }
    if {[dict get $ctx note] ne {}} {
        lappend out " * Note: [dict get $ctx note]."
    }
    lappend out " */"

    # Write the units and the kit header's thresholds
    lappend out "library ($name) \{"
    lappend out "  delay_model : table_lookup;"
    lappend out "  time_unit : \"1ns\";"
    lappend out "  voltage_unit : \"1V\";"
    lappend out "  current_unit : \"1uA\";"
    lappend out "  pulling_resistance_unit : \"1kohm\";"
    lappend out "  leakage_power_unit : \"1pW\";"
    lappend out "  capacitive_load_unit (1,pf);"
    foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise
               slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
               slew_upper_threshold_pct_fall slew_derate_from_library} {
        lappend out "  $a : [num [dict get $th $a]];"
    }

    # Write the operating conditions
    lappend out "  nom_process : 1;"
    lappend out "  nom_temperature : [num [dict get $ctx temp]];"
    lappend out "  nom_voltage : [num [dict get $ctx vdd]];"
    lappend out "  operating_conditions ($name) \{"
    lappend out "    process : 1;"
    lappend out "    temperature : [num [dict get $ctx temp]];"
    lappend out "    voltage : [num [dict get $ctx vdd]];"
    lappend out "  \}"
    lappend out "  default_operating_conditions : $name;"

    # Declare one template per grid, in order of first use
    set templates [dict create]
    foreach c $cells {
        foreach arc [dict get $c arcs] {
            set grid [list [dict get $arc index_1] [dict get $arc index_2]]
            if {![dict exists $templates $grid]} {
                set t delay_template_[expr {[dict size $templates] + 1}]
                dict set templates $grid $t
                lassign $grid i1 i2
                lappend out "  lu_table_template ($t) \{"
                lappend out "    variable_1 : input_net_transition;"
                lappend out "    variable_2 : total_output_net_capacitance;"
                lappend out "    index_1 ([index $i1 1e-3]);"
                lappend out "    index_2 ([index $i2 1e-3]);"
                lappend out "  \}"
            }
        }
    }

    # State the input edge the tables were made with, at the least and greatest slew
    set slews {}
    foreach grid [dict keys $templates] {
        lappend slews {*}[lindex $grid 0]
    }
    if {[llength $slews]} {
        set slews [lsort -real -unique $slews]
        set ends [list [lindex $slews 0] [lindex $slews end]]
        set shares {}
        foreach p [::shoal::char::shape $ctx [lindex $ends 0] rise] {
            lappend shares [lindex $p 1]
        }
        lappend out "  lu_table_template (driver_waveform_template) \{"
        lappend out "    variable_1 : input_net_transition;"
        lappend out "    variable_2 : normalized_voltage;"
        lappend out "    index_1 ([index $ends 1e-3]);"
        lappend out "    index_2 ([index $shares 1]);"
        lappend out "  \}"
        set rows [dict create]
        foreach dir {rise fall} {
            foreach slew $ends {
                set times {}
                foreach p [::shoal::char::shape $ctx $slew $dir] {
                    lappend times [lindex $p 0]
                }
                dict lappend rows $dir "      [index $times 1e-3]"
            }
        }

        # Name a waveform for each edge only where the thresholds make them differ
        set named [expr {[dict get $rows rise] ne [dict get $rows fall]}]
        foreach dir [expr {$named ? {rise fall} : {rise}}] {
            lappend out "  normalized_driver_waveform (driver_waveform_template) \{"
            if {$named} {
                lappend out "    driver_waveform_name : \"shoal_$dir\";"
            }
            lappend out "    index_1 ([index $ends 1e-3]);"
            lappend out "    index_2 ([index $shares 1]);"
            lappend out "    values ( \\" "[join [dict get $rows $dir] ", \\\n"] \\" "    );" "  \}"
        }
    }

    # Write each cell
    foreach c $cells {
        lappend out "  cell ([dict get $c cell]) \{"
        lappend out "    area : [num [dict get $c area]];"
        if {[llength $slews] && $named} {
            lappend out "    driver_waveform_rise : \"shoal_rise\";"
            lappend out "    driver_waveform_fall : \"shoal_fall\";"
        }

        # Write the output pins and their arcs
        dict for {pin p} [dict get $c outputs] {
            lappend out "    pin ($pin) \{"
            lappend out "      direction : output;"
            lappend out "      function : \"[dict get $p function]\";"
            lappend out "      max_capacitance : [num [expr {[dict get $p max_capacitance] * 1e-3}]];"
            foreach arc [dict get $c arcs] {
                if {[dict get $arc pin] ne $pin} {
                    continue
                }
                set t [dict get $templates [list [dict get $arc index_1] [dict get $arc index_2]]]

                # Write one group a side state where several make the arc, then the default
                set groups {}
                if {[dict exists $arc states] && [llength [dict get $arc states]] > 1} {
                    foreach state [dict get $arc states] {
                        lappend groups [dict merge $arc $state [dict create when [::shoal::char::when [dict get $state side]]]]
                    }
                }
                lappend groups $arc
                foreach group $groups {
                    lappend out "      timing () \{"
                    lappend out "        related_pin : \"[dict get $group related]\";"
                    lappend out "        timing_sense : [dict get $group sense];"
                    lappend out "        timing_type : combinational;"
                    if {[dict exists $group when]} {
                        lassign [dict get $group when] when sdf
                        lappend out "        when : \"$when\";"
                        lappend out "        sdf_cond : \"$sdf\";"
                    }
                    foreach name {cell_rise rise_transition cell_fall fall_transition} {
                        lappend out [table $name $t $group "        "]
                    }
                    lappend out "      \}"
                }
            }
            lappend out "    \}"
        }

        # Write the input pins
        dict for {pin p} [dict get $c inputs] {
            set rise [expr {[dict get $p rise] * 1e-3}]
            set fall [expr {[dict get $p fall] * 1e-3}]
            lappend out "    pin ($pin) \{"
            lappend out "      direction : input;"
            lappend out "      capacitance : [num [expr {($rise + $fall) / 2.0}]];"
            lappend out "      rise_capacitance : [num $rise];"
            lappend out "      fall_capacitance : [num $fall];"
            lappend out "      max_transition : [num [expr {[dict get $p max_transition] * 1e-3}]];"
            lappend out "    \}"
        }
        lappend out "  \}"
    }

    # Close the library
    lappend out "\}"
    return "[join $out \n]\n"
}

# Leave out each arc whose grid still misses its tolerance, and each cell whose pin
# capacitance misses the stage check at a point no narrower range can drop, and return it
# as {cell related pin misses} beside the kept cells (related and pin * for a whole cell),
# so that the caller can list it with its error.
proc ::shoal::liberty::keep {cells} {
    set kept {}
    set left {}
    foreach c $cells {
        if {[dict exists $c range] && ![dict get $c range pass]} {
            set missed {}
            foreach row [dict get $c range rows] {
                if {![dict get $row pass]} {
                    lappend missed "[dict get $row pin] [dict get $row edge] driven by\
                        [dict get $row driver] at [format %.6g [dict get $row slew_ps]] ps\
                        [format %+.2f [dict get $row error_pct]]%"
                }
            }
            lappend left [list [dict get $c cell] * * [list "stage delay into the written pin capacitance" {*}$missed]]
            continue
        }
        set arcs {}
        foreach arc [dict get $c arcs] {
            if {[llength [dict get $arc misses]]} {
                lappend left [list [dict get $c cell] [dict get $arc related] [dict get $arc pin] \
                                  [dict get $arc misses]]
            } else {
                lappend arcs $arc
            }
        }

        # Leave out a cell with no arc left, since pins alone time nothing
        if {![llength $arcs]} {
            lappend left [list [dict get $c cell] * * [list "every arc is left out"]]
            continue
        }
        dict set c arcs $arcs
        lappend kept $c
    }
    return [list $kept $left]
}

# The header line that names the cells a Liberty leaves out, and the cells read back from it
proc ::shoal::liberty::left_out_line {cells} {
    return "Left out: [join $cells {, }], each with its misses in the report of this run"
}

proc ::shoal::liberty::left_out {text} {
    if {[regexp -line {^ \* Left out: (.*), each with its misses in the report of this run$} $text - names]} {
        return [split [string map {", " ,} $names] ,]
    }
    return {}
}

proc ::shoal::liberty::write {path name ctx cells provenance} {
    lassign [keep $cells] kept left
    ::shoal::writefile $path [text $name $ctx $kept $provenance]
    return $left
}

# The input pins' capacitances of a Liberty text in fF, as {cell/pin {rise R fall F}},
# with max_transition in ps where the pin has one; with direction output, the output
# pins with their max_capacitance in fF. Only the units this writer uses are
# read, and an input pin without both capacitances, a value that is no positive number
# or an unbalanced group is an error. A pin's capacitance is checked but not given.
proc ::shoal::liberty::pincaps {text what {direction input}} {
    set scale {}
    set tscale {}
    set pins [dict create]
    foreach entry [lines $text $what] {
        lassign $entry n stack line opens
        lassign [unit $line $n $what] kind value
        switch -- $kind {
            load { set scale $value }
            time { set tscale $value }
        }
        if {[lindex $stack end 0] ne "pin" || [lindex $stack end-1 0] ne "cell"} {
            continue
        }
        set key [lindex $stack end-1 1]/[lindex $stack end 1]
        if {$opens} {
            if {[dict exists $pins $key]} {
                error "$what line $n: pin $key is written twice"
            }
            dict set pins $key [dict create line $n]
            continue
        }
        if {[regexp {^(direction|capacitance|rise_capacitance|fall_capacitance|max_transition|max_capacitance)\s*:\s*([^;]*);$} $line - attribute value]} {
            set value [string trim $value "\" "]
            if {$attribute ne "direction"} {
                if {![string is double -strict $value] || $value != $value} {
                    throw {SHOAL LIBERTY VALUE} "$what line $n: $key $attribute is '$value', not a number"
                }
                if {$value <= 0 || $value == Inf} {
                    throw {SHOAL LIBERTY VALUE} "$what line $n: $key $attribute is '$value', not a positive finite number"
                }
                set unit [expr {$attribute eq "max_transition" ? $tscale : $scale}]
                if {$unit eq {}} {
                    error "$what line $n: $key $attribute comes before the library's unit"
                }
                set value [expr {$value * $unit}]
            }
            if {$attribute ne "capacitance"} {
                dict set pins $key [string map {rise_capacitance rise fall_capacitance fall} $attribute] $value
            }
        }
    }
    set out [dict create]
    dict for {key pin} $pins {
        if {![dict exists $pin direction] || [dict get $pin direction] ne $direction} {
            continue
        }
        if {$direction eq "input"} {
            foreach edge {rise fall} {
                if {![dict exists $pin $edge]} {
                    error "$what line [dict get $pin line]: input pin $key has no ${edge}_capacitance"
                }
            }
        }
        dict set out $key [dict remove $pin line direction]
    }
    if {![dict size $out]} {
        error "$what: no $direction pin"
    }
    return $out
}

# The timing arcs of a Liberty text, as a sorted list of {cell related_pin pin}
proc ::shoal::liberty::arcs {text what} {
    set out {}
    foreach entry [lines $text $what] {
        lassign $entry n stack line
        if {[lindex $stack end 0] eq "timing" && [lindex $stack end-1 0] eq "pin" && [lindex $stack end-2 0] eq "cell"
            && [regexp {^related_pin\s*:\s*"?([^";]*)"?\s*;$} $line - related]} {
            lappend out [list [lindex $stack end-2 1] $related [lindex $stack end-1 1]]
        }
    }
    return [lsort -unique $out]
}

# The tables of every timing group of a Liberty text, as a list of {cell pin related when table
# line index_1 index_2 values}, each index a list and values a list of rows, and when empty
# for a group without one. A value that is
# no finite number, a row or row count that does not match the indices and a statement
# other than an index or values are errors naming the table's line.
# The unit a Liberty line sets, as {time ps} for time_unit or {load fF} for
# capacitive_load_unit, each the size of one unit, and empty for any other line. Only the
# units this writer uses are read, and another is an error naming the line.
proc ::shoal::liberty::unit {line n what} {
    if {[regexp {^capacitive_load_unit\s*\(\s*1\s*,\s*(pf|ff)\s*\)\s*;$} $line - unit]} {
        return [list load [expr {$unit eq "pf" ? 1000.0 : 1.0}]]
    } elseif {[regexp {^capacitive_load_unit\y} $line]} {
        error "$what line $n: '$line' is not (1,pf) or (1,ff)"
    }
    if {[regexp {^time_unit\s*:\s*"1(ns|ps)"\s*;$} $line - unit]} {
        return [list time [expr {$unit eq "ns" ? 1000.0 : 1.0}]]
    } elseif {[regexp {^time_unit\y} $line]} {
        error "$what line $n: '$line' is not \"1ns\" or \"1ps\""
    }
    return {}
}

proc ::shoal::liberty::tables {text what} {
    set found {}
    set related [dict create]
    set whens [dict create]
    set timing {}
    foreach entry [lines $text $what] {
        lassign $entry n stack line opens

        # Note each timing group's related pin and when, which may follow its tables
        if {[lindex $stack end 0] eq "timing" && [lindex $stack end-1 0] eq "pin" && [lindex $stack end-2 0] eq "cell"} {
            if {$opens} {
                set timing $n
            } elseif {[regexp {^related_pin\s*:\s*"?([^";]*)"?\s*;$} $line - pin]} {
                dict set related $timing $pin
            } elseif {[regexp {^when\s*:\s*"([^"]*)"\s*;$} $line - when]} {
                dict set whens $timing $when
            }
            continue
        }
        if {[lindex $stack end-1 0] ne "timing" || [lindex $stack end-2 0] ne "pin" || [lindex $stack end-3 0] ne "cell"} {
            continue
        }

        # Gather each table's lines
        if {$opens} {
            lappend found [dict create cell [lindex $stack end-3 1] pin [lindex $stack end-2 1] \
                               table [lindex $stack end 0] line $n timing $timing text {}]
        } else {
            set last [lindex $found end]
            dict lappend last text $line
            lset found end $last
        }
    }
    set out {}
    foreach table $found {
        set timing [dict get $table timing]
        dict set table related [expr {[dict exists $related $timing] ? [dict get $related $timing] : "none"}]
        set values [table_values $table $what]
        dict set values when [expr {[dict exists $whens $timing] ? [dict get $whens $timing] : ""}]
        lappend out $values
    }
    return $out
}

# The indices and values of one table gathered by tables, each number checked
proc ::shoal::liberty::table_values {table what} {
    set where "$what line [dict get $table line]: [dict get $table cell]/[dict get $table pin]\
        [dict get $table table] (related_pin [dict get $table related])"
    set text [string map {\\ " "} [join [dict get $table text] " "]]
    set statement {(\w+)\s*\(([^()]*)\)\s*;}
    set rest [string trim [regsub -all $statement $text {}]]
    if {$rest ne {}} {
        throw {SHOAL LIBERTY GARBLED} "$where holds '$rest', not an index or values statement"
    }
    set parsed [dict create]
    foreach {- key body} [regexp -all -inline $statement $text] {
        if {$key ni {index_1 index_2 values}} {
            throw {SHOAL LIBERTY GARBLED} "$where holds a statement $key, not index_1, index_2 or values"
        }
        if {[dict exists $parsed $key]} {
            throw {SHOAL LIBERTY GARBLED} "$where gives $key twice"
        }
        set outside [string trim [regsub -all {"[^"]*"} $body {}] " ,"]
        if {$outside ne {}} {
            throw {SHOAL LIBERTY GARBLED} "$where holds '$outside' outside the quoted rows of its $key"
        }
        set rows {}
        set r 0
        foreach {- row} [regexp -all -inline {"([^"]*)"} $body] {
            incr r
            set numbers {}
            foreach value [split $row ,] {
                set value [string trim $value]
                if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                    throw {SHOAL LIBERTY VALUE} "$where holds '$value' in row $r of its $key, not a finite number"
                }
                lappend numbers $value
            }
            lappend rows $numbers
        }
        dict set parsed $key $rows
    }

    # Match the rows to the indices
    if {![dict exists $parsed values]} {
        throw {SHOAL LIBERTY GARBLED} "$where has no values"
    }
    foreach key {index_1 index_2} {
        if {[dict exists $parsed $key] && [llength [dict get $parsed $key]] != 1} {
            throw {SHOAL LIBERTY GARBLED} "$where gives its $key in [llength [dict get $parsed $key]] quoted rows, not one"
        }
    }
    set values [dict get $parsed values]
    if {[dict exists $parsed index_1] && [dict exists $parsed index_2]} {
        set rows [llength [lindex [dict get $parsed index_1] 0]]
        set columns [llength [lindex [dict get $parsed index_2] 0]]
        if {[llength $values] != $rows} {
            throw {SHOAL LIBERTY GARBLED} "$where has [llength $values] rows of values, not $rows as its index_1"
        }
        set r 0
        foreach row $values {
            incr r
            if {[llength $row] != $columns} {
                throw {SHOAL LIBERTY GARBLED} "$where has [llength $row] values in row $r, not $columns as its index_2"
            }
        }
    }
    set out [dict create cell [dict get $table cell] pin [dict get $table pin] related [dict get $table related] \
                 table [dict get $table table] line [dict get $table line] index_1 {} index_2 {} values $values]
    foreach key {index_1 index_2} {
        if {[dict exists $parsed $key]} {
            dict set out $key [lindex [dict get $parsed $key] 0]
        }
    }
    return $out
}

# Each line of a Liberty text, trimmed, as {number groups line opens}: the groups it lies in,
# innermost last, and whether it opens the last of them. A closing brace that closes no group
# and a group left open are errors.
proc ::shoal::liberty::lines {text what} {
    set stack {}
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $line - group name]} {
            lappend stack [list $group [string trim $name "\" "]]
            lappend out [list $n $stack $line 1]
            continue
        }
        if {$line eq "\}"} {
            if {![llength $stack]} {
                error "$what line $n: a '\}' closes no group"
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        lappend out [list $n $stack $line 0]
    }
    if {[llength $stack]} {
        error "$what: the group '[lindex $stack end]' is not closed"
    }
    return $out
}
