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

    # Write each cell
    foreach c $cells {
        lappend out "  cell ([dict get $c cell]) \{"
        lappend out "    area : [num [dict get $c area]];"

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
                lappend out "      timing () \{"
                lappend out "        related_pin : \"[dict get $arc related]\";"
                lappend out "        timing_sense : [dict get $arc sense];"
                lappend out "        timing_type : combinational;"
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    lappend out [table $name $t $arc "        "]
                }
                lappend out "      \}"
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

# Leave out each arc whose grid still misses its tolerance, and return it as {cell related
# pin misses} beside the kept cells, so that the caller can list it with its error.
proc ::shoal::liberty::keep {cells} {
    set kept {}
    set left {}
    foreach c $cells {
        set arcs {}
        foreach arc [dict get $c arcs] {
            if {[llength [dict get $arc misses]]} {
                lappend left [list [dict get $c cell] [dict get $arc related] [dict get $arc pin] \
                                  [dict get $arc misses]]
            } else {
                lappend arcs $arc
            }
        }
        dict set c arcs $arcs
        lappend kept $c
    }
    return [list $kept $left]
}

proc ::shoal::liberty::write {path name ctx cells provenance} {
    lassign [keep $cells] kept left
    ::shoal::writefile $path [text $name $ctx $kept $provenance]
    return $left
}
