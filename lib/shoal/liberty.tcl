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

    # Write a table of one variable, as min_pulse_width's, in a single quoted row
    if {![dict exists $arc index_2] || ![llength [dict get $arc index_2]]} {
        lappend lines "$pad  values ([index [dict get $arc $name] 1e-3]);" "$pad\}"
        return [join $lines \n]
    }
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

    # Put the sequential cells after the combinational ones, each kind in the list's order
    set combinational {}
    set sequential {}
    foreach c $cells {
        if {[sequential $c]} {
            lappend sequential $c
        } else {
            lappend combinational $c
        }
    }
    set cells [list {*}$combinational {*}$sequential]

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

    # Declare one template per constraint grid, those of two variables first
    set constraint_templates [dict create]
    set declared {constraint_template {} mpw_template {}}
    set counts {constraint_template 0 mpw_template 0}
    foreach c $sequential {
        foreach con [dict get $c constraints] {
            set grid [constraint_grid $c $con]
            if {[dict exists $constraint_templates $grid]} {
                continue
            }
            set kind [expr {[llength $grid] == 2 ? "constraint_template" : "mpw_template"}]
            dict incr counts $kind
            set t ${kind}_[dict get $counts $kind]
            dict set constraint_templates $grid $t
            set lines [list "  lu_table_template ($t) \{"]
            if {$kind eq "constraint_template"} {
                lappend lines "    variable_1 : constrained_pin_transition;"
                lappend lines "    variable_2 : related_pin_transition;"
            } else {
                lappend lines "    variable_1 : related_pin_transition;"
            }
            foreach axis $grid n {1 2} {
                if {$axis ne {}} {
                    lappend lines "    index_$n ([index $axis 1e-3]);"
                }
            }
            lappend lines "  \}"
            dict lappend declared $kind {*}$lines
        }
    }
    lappend out {*}[dict get $declared constraint_template] {*}[dict get $declared mpw_template]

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
        if {[sequential $c]} {
            lappend out {*}[ff [dict get $c cell] [dict get $c ff]]
        }

        # Write the output pins and their arcs
        dict for {pin p} [dict get $c outputs] {
            lappend out "    pin ($pin) \{"
            lappend out "      direction : output;"
            lappend out "      function : \"[dict get $p function]\";"
            lappend out "      max_capacitance : [num [expr {[dict get $p max_capacitance] * 1e-3}]];"
            if {[dict exists $p max_fanout]} {
                lappend out "      max_fanout : [num [dict get $p max_fanout]];"
            }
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
                    lappend out "        timing_type : [expr {[dict exists $group type] ? [dict get $group type] : "combinational"}];"
                    lappend out {*}[condition $group]

                    # Write the tables the arc has, since clear and preset time one edge
                    foreach name {cell_rise rise_transition cell_fall fall_transition} {
                        if {[dict exists $group $name] && [llength [dict get $group $name]]} {
                            lappend out [table $name $t $group "        "]
                        }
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
            if {[dict exists $p clock] && [dict get $p clock]} {
                lappend out "      clock : true;"
            }
            lappend out "      capacitance : [num [expr {($rise + $fall) / 2.0}]];"
            lappend out "      rise_capacitance : [num $rise];"
            lappend out "      fall_capacitance : [num $fall];"
            lappend out "      max_transition : [num [expr {[dict get $p max_transition] * 1e-3}]];"
            lappend out "      fanout_load : 1;"

            # Write the checks on the pin
            if {[sequential $c]} {
                foreach con [dict get $c constraints] {
                    if {[dict get $con pin] ne $pin} {
                        continue
                    }
                    set grid [constraint_grid $c $con]
                    set t [dict get $constraint_templates $grid]
                    lappend out "      timing () \{"
                    lappend out "        related_pin : \"[dict get $con related]\";"
                    lappend out "        timing_type : [dict get $con type];"
                    lappend out {*}[condition $con]
                    foreach name {rise_constraint fall_constraint} {
                        if {[dict exists $con $name] && [llength [dict get $con $name]]} {
                            lappend out [table $name $t $con "        "]
                        }
                    }
                    lappend out "      \}"
                }
            }
            lappend out "    \}"
        }
        lappend out "  \}"
    }

    # Close the library
    lappend out "\}"
    return "[join $out \n]\n"
}

proc ::shoal::liberty::sequential {cell} {
    return [expr {[dict exists $cell sequential] && [dict get $cell sequential]}]
}

# The when and sdf_cond lines of an arc or check with a when pair, and none without one
proc ::shoal::liberty::condition {group} {
    if {![dict exists $group when] || ![llength [dict get $group when]]} {
        return {}
    }
    lassign [dict get $group when] when sdf
    return [list "        when : \"$when\";" "        sdf_cond : \"$sdf\";"]
}

# The ff group of a flip-flop's state dict, whose state names the two internal variables
proc ::shoal::liberty::ff {cell ff} {
    foreach key [dict keys $ff] {
        if {$key ni {state next_state clocked_on clear preset clear_preset_var1 clear_preset_var2}} {
            throw {SHOAL LIBERTY FF} "cell $cell: ff key '$key' is not state, next_state, clocked_on,\
                clear, preset, clear_preset_var1 or clear_preset_var2"
        }
    }
    foreach key {next_state clocked_on} {
        if {![dict exists $ff $key] || [dict get $ff $key] eq {}} {
            throw {SHOAL LIBERTY FF} "cell $cell: its ff has no $key"
        }
    }
    if {![dict exists $ff state] || [llength [dict get $ff state]] != 2} {
        throw {SHOAL LIBERTY FF} "cell $cell: ff state is '[expr {[dict exists $ff state] ? [dict get $ff state] : {}}]',\
            not two variable names"
    }
    set lines [list "    ff ([join [dict get $ff state] ,]) \{"]
    foreach key {next_state clocked_on clear preset} {
        if {[dict exists $ff $key]} {
            lappend lines "      $key : \"[dict get $ff $key]\";"
        }
    }

    # Write the state with clear and preset both active as Liberty's bare L, H, N, T or X
    foreach key {clear_preset_var1 clear_preset_var2} {
        if {[dict exists $ff $key]} {
            lappend lines "      $key : [dict get $ff $key];"
        }
    }
    lappend lines "    \}"
    return $lines
}

# The grid of a check as {index_1 index_2}, or {index_1} for min_pulse_width, which has one
# variable. A check that has a table of the wrong kind, no table or no input pin to stand on
# is an error, since its group would be written wrong or not at all.
proc ::shoal::liberty::constraint_grid {cell con} {
    set name "cell [dict get $cell cell]: [dict get $con pin] [dict get $con type] (related_pin [dict get $con related])"
    if {![dict exists $cell inputs [dict get $con pin]]} {
        throw {SHOAL LIBERTY CONSTRAINT} "$name: [dict get $con pin] is not an input pin of the cell"
    }
    set tables [lmap t {rise_constraint fall_constraint} {
        expr {[dict exists $con $t] && [llength [dict get $con $t]] ? $t : [continue]}
    }]
    if {![llength $tables]} {
        throw {SHOAL LIBERTY CONSTRAINT} "$name: neither rise_constraint nor fall_constraint"
    }
    set i2 [expr {[dict exists $con index_2] ? [dict get $con index_2] : {}}]
    if {[dict get $con type] eq "min_pulse_width"} {
        if {[llength $i2]} {
            throw {SHOAL LIBERTY CONSTRAINT} "$name: an index_2, though min_pulse_width has one variable"
        }
        return [list [dict get $con index_1]]
    }
    if {![llength $i2]} {
        throw {SHOAL LIBERTY CONSTRAINT} "$name: no index_2"
    }
    return [list [dict get $con index_1] $i2]
}

# Leave out each arc whose grid still misses its tolerance, and each cell whose pin
# capacitance misses the stage check at a point no narrower range can drop, and return it
# as {cell related pin misses} beside the kept cells (related and pin * for a whole cell),
# so that the caller can list it with its error. A flip-flop's check left out is returned
# with its constrained pin and timing_type as the pin, as {cell CLK {D setup_rising} misses}.
proc ::shoal::liberty::keep {cells} {
    set kept {}
    set left {}
    foreach c $cells {
        if {[dict exists $c range] && ![dict get $c range pass]} {
            set missed {}
            foreach row [dict get $c range rows] {
                if {![dict get $row pass]} {
                    lappend missed "[dict get $row pin] [dict get $row edge] driven by\
                        [dict get $row driver] at [format %.6g [dict get $row slew_ps]] ps,\
                        delay [format %+.2f [dict get $row error_pct]]% and transition\
                        [format %+.2f [dict get $row transition_error_pct]]%"
                }
            }
            lappend left [list [dict get $c cell] * * [list "stage into the written pin capacitance" {*}$missed]]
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

        # Leave out each check of a flip-flop that misses
        if {[sequential $c]} {
            set checks {}
            foreach con [dict get $c constraints] {
                if {[llength [dict get $con misses]]} {
                    lappend left [list [dict get $c cell] [dict get $con related] \
                                      [list [dict get $con pin] [dict get $con type]] [dict get $con misses]]
                } else {
                    lappend checks $con
                }
            }

            # Leave out a flip-flop with no clock edge arc left, since its checks alone time nothing
            set edges [lmap arc $arcs {
                expr {[dict get $arc type] in {rising_edge falling_edge} ? $arc : [continue]}
            }]
            if {![llength $edges]} {
                lappend left [list [dict get $c cell] * * [list "no rising_edge or falling_edge arc is left"]]
                continue
            }
            dict set c constraints $checks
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
# with max_transition in ps and fanout_load where the pin has them; with direction output,
# the output pins with their max_capacitance in fF and max_fanout where given. Only the
# units this writer uses are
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
        if {[regexp {^(direction|capacitance|rise_capacitance|fall_capacitance|max_transition|max_capacitance|max_fanout|fanout_load)\s*:\s*([^;]*);$} $line - attribute value]} {
            set value [string trim $value "\" "]
            if {$attribute ne "direction"} {
                if {![string is double -strict $value] || $value != $value} {
                    throw {SHOAL LIBERTY VALUE} "$what line $n: $key $attribute is '$value', not a number"
                }
                if {$value <= 0 || $value == Inf} {
                    throw {SHOAL LIBERTY VALUE} "$what line $n: $key $attribute is '$value', not a positive finite number"
                }
                set unit [expr {$attribute eq "max_transition" ? $tscale : $scale}]
                if {$attribute in {max_fanout fanout_load}} {
                    set unit 1
                }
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

# The timing arcs of a Liberty text, as a sorted list of {cell related_pin pin}. A check's
# group gives its constrained pin as pin, as OpenSTA lists CLK -> D for a setup check.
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

# The tables of every timing group of a Liberty text, as a list of dicts {cell pin related
# table line index_1 index_2 values dimensions when timing_type}, each index a list in the
# file's units, values a list of rows, dimensions the count of indices the table gives (1 for
# min_pulse_width's, whose index_2 is then empty and values one row), when empty for a group
# without one and timing_type combinational where the group gives none. A check's table
# (rise_constraint or fall_constraint) also has index_1_ps, index_2_ps and values_ps, the
# same in ps. A value that is no finite number, a row or row count that does not match the
# indices and a statement other than an index or values are errors naming the table's line.
proc ::shoal::liberty::tables {text what} {
    set found {}
    set related [dict create]
    set whens [dict create]
    set types [dict create]
    set timing {}
    set time {}
    set unit_error "$what: no time_unit"
    foreach entry [lines $text $what] {
        lassign $entry n stack line opens

        # Note the time unit, which only a check's table needs
        if {[llength $stack] == 1} {
            if {[catch {unit $line $n $what} unit]} {
                set unit_error $unit
            } elseif {[lindex $unit 0] eq "time"} {
                set time [lindex $unit 1]
            }
        }

        # Note each timing group's related pin and when, which may follow its tables
        if {[lindex $stack end 0] eq "timing" && [lindex $stack end-1 0] eq "pin" && [lindex $stack end-2 0] eq "cell"} {
            if {$opens} {
                set timing $n
            } elseif {[regexp {^related_pin\s*:\s*"?([^";]*)"?\s*;$} $line - pin]} {
                dict set related $timing $pin
            } elseif {[regexp {^when\s*:\s*"([^"]*)"\s*;$} $line - when]} {
                dict set whens $timing $when
            } elseif {[regexp {^timing_type\s*:\s*"?(\w+)"?\s*;$} $line - type]} {
                dict set types $timing $type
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
        dict set values timing_type [expr {[dict exists $types $timing] ? [dict get $types $timing] : "combinational"}]

        # Give a check's indices and values in ps, since both its variables are transitions.
        # Round each to 12 digits so that the unit's scale adds no binary residue.
        if {[dict get $table table] in {rise_constraint fall_constraint}} {
            if {$time eq {}} {
                throw {SHOAL LIBERTY UNIT} "$unit_error, so the [dict get $table table] of line\
                    [dict get $table line] can't be read in ps"
            }
            foreach key {index_1 index_2} {
                dict set values ${key}_ps [lmap v [dict get $values $key] {ps $v $time}]
            }
            dict set values values_ps [lmap row [dict get $values values] {lmap v $row {ps $v $time}}]
        }
        lappend out $values
    }
    return $out
}

proc ::shoal::liberty::ps {value unit} {
    return [expr {double([format %.12g [expr {$value * $unit}]])}]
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
    if {[dict exists $parsed index_2] && ![dict exists $parsed index_1]} {
        throw {SHOAL LIBERTY GARBLED} "$where gives index_2 without index_1"
    }
    if {[dict exists $parsed index_1] && ![dict exists $parsed index_2]} {
        set columns [llength [lindex [dict get $parsed index_1] 0]]
        if {[llength $values] != 1} {
            throw {SHOAL LIBERTY GARBLED} "$where has [llength $values] rows of values, not one as a table of index_1 alone"
        }
        if {[llength [lindex $values 0]] != $columns} {
            throw {SHOAL LIBERTY GARBLED} "$where has [llength [lindex $values 0]] values, not $columns as its index_1"
        }
    }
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
                 table [dict get $table table] line [dict get $table line] index_1 {} index_2 {} values $values \
                 dimensions 0]
    foreach key {index_1 index_2} {
        if {[dict exists $parsed $key]} {
            dict set out $key [lindex [dict get $parsed $key] 0]
            dict incr out dimensions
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
