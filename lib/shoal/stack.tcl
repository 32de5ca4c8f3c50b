# Stack reader

namespace eval ::shoal::stack {
    namespace export load disagreements number

    variable synopsis {shoal::stack::load ?-itf PATH? ?-lef PATH? ?-layers LIST? ?-spec PATH?}

    # Keys an ITF layer may carry. Any other key is refused rather than skipped, since
    # ETCH, MEASURED_FROM or a temperature coefficient would change what the stack means.
    variable itf_keys {
        DIELECTRIC {THICKNESS ER}
        CONDUCTOR  {THICKNESS WMIN SMIN RPSQ LAYER_TYPE}
    }

    # Two lengths or sheet resistances closer than this are the same
    variable tolerance 1e-9

    # Units and labels of the compared quantities
    variable quantities {
        thickness {label thickness unit um}
        rpsq      {label RPSQ unit ohm/sq}
    }
}

# Round to 1e-9 and print without a binary residue, so that 1.48 + 0.92 prints as 2.4
proc ::shoal::stack::number {value} {
    return [format %.15g [expr {round($value * 1e9) / 1e9}]]
}

proc ::shoal::stack::numeric {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc ::shoal::stack::garbled {path line message} {
    throw {SHOAL STACK GARBLED} "$path:$line: $message"
}

proc ::shoal::stack::readable {path} {
    if {![file isfile $path]} {
        throw {SHOAL STACK MISSING_FILE} "$path: no such file"
    }
    return [::shoal::readfile $path]
}

# ITF

proc ::shoal::stack::read_itf {path} {
    variable itf_keys
    set entries {}
    set conductors {}
    set n 0
    foreach line [split [readable $path] \n] {
        incr n
        set text [string trim $line]

        # Skip blanks and $ comments
        if {$text eq {} || [string index $text 0] eq "\$"} {
            continue
        }

        if {![regexp {^([A-Za-z_]+)} $text - keyword]} {
            garbled $path $n "'$text' begins with no keyword"
        }
        switch -- $keyword {
            TECHNOLOGY {
                if {![regexp {^TECHNOLOGY\s*=\s*[^\s{}=]+$} $text]} {
                    garbled $path $n "TECHNOLOGY line is '$text', not 'TECHNOLOGY = NAME'"
                }
                continue
            }
            DIELECTRIC - CONDUCTOR - VIA {}
            default {
                garbled $path $n "unknown keyword $keyword (valid: TECHNOLOGY, DIELECTRIC, CONDUCTOR, VIA)"
            }
        }

        # Split the line into name and body
        set opening [regexp -all {\{} $text]
        set closing [regexp -all {\}} $text]
        if {$opening != 1 || $closing != 1} {
            garbled $path $n "unbalanced braces in '$text' ($opening opening, $closing closing)"
        }
        if {![regexp "^$keyword\\s+(\[^\\s{}\]+)\\s*\\{(\[^{}\]*)\\}\$" $text - name body]} {
            garbled $path $n "'$text' is not '$keyword NAME {KEY=VALUE ...}'"
        }

        # Read the KEY=VALUE pairs
        regsub -all {\s*=\s*} $body = body
        set values [dict create]
        foreach word [regexp -all -inline {\S+} $body] {
            if {![regexp {^([A-Za-z_][A-Za-z_0-9]*)=([^=]+)$} $word - key value]} {
                garbled $path $n "'$word' in $keyword $name is not KEY=VALUE"
            }
            if {[dict exists $values $key]} {
                garbled $path $n "$keyword $name gives $key twice"
            }
            dict set values $key $value
        }

        # Parse a via and keep none of it
        if {$keyword eq "VIA"} {
            continue
        }

        # Check the layer's keys and numbers
        foreach key [dict keys $values] {
            if {$key ni [dict get $itf_keys $keyword]} {
                garbled $path $n "$keyword $name has $key, a key this reader does not model\
                    (valid: [join [dict get $itf_keys $keyword] {, }])"
            }
        }
        set required [expr {$keyword eq "DIELECTRIC" ? {THICKNESS ER} : {THICKNESS}}]
        foreach key $required {
            if {![dict exists $values $key]} {
                garbled $path $n "$keyword $name has no $key"
            }
        }
        foreach key {THICKNESS ER WMIN SMIN RPSQ} {
            if {![dict exists $values $key]} {
                continue
            }
            set value [dict get $values $key]
            if {![numeric $value]} {
                garbled $path $n "$keyword $name has $key=$value, not a number"
            }
            if {$value <= 0} {
                garbled $path $n "$keyword $name has $key=$value, not a positive number"
            }
        }
        if {$keyword eq "CONDUCTOR"} {
            if {$name in $conductors} {
                garbled $path $n "CONDUCTOR $name is listed a second time"
            }
            lappend conductors $name
        }
        lappend entries [dict create kind $keyword name $name line $n values $values]
    }
    if {![llength $entries]} {
        garbled $path $n "no DIELECTRIC or CONDUCTOR line"
    }
    return $entries
}

# Place the ITF's layers. Dielectrics stack from z = 0 at the bottom of the lowest one,
# each repeat of a name a layer of its own. A conductor sits on the dielectric under
# it and must fit in the dielectrics above it, up to the next conductor.
proc ::shoal::stack::geometry {path entries} {
    variable tolerance
    set count [llength $entries]

    # Stack the dielectrics from the bottom up
    set z 0.0
    set tops [dict create]
    set dielectrics {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set entry [lindex $entries $i]
        if {[dict get $entry kind] ne "DIELECTRIC"} {
            continue
        }
        set bottom $z
        set z [expr {$z + [dict get $entry values THICKNESS]}]
        dict set tops $i $z
        lappend dielectrics [dict create name [dict get $entry name] \
            z_bottom [number $bottom] z_top [number $z] \
            er [number [dict get $entry values ER]] line [dict get $entry line]]
    }
    if {![llength $dielectrics]} {
        garbled $path [dict get [lindex $entries 0] line] "no DIELECTRIC line: a conductor has nothing to sit in"
    }

    # Seat each conductor, bottom up
    set conductors {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set entry [lindex $entries $i]
        if {[dict get $entry kind] ne "CONDUCTOR"} {
            continue
        }
        set name [dict get $entry name]
        set line [dict get $entry line]
        set thickness [dict get $entry values THICKNESS]
        set under [lindex $entries $i+1]
        if {$under eq {} || [dict get $under kind] ne "DIELECTRIC"} {
            throw {SHOAL STACK NO_BASE} "$path:$line: CONDUCTOR $name has no DIELECTRIC listed\
                under it to sit on"
        }
        set base [dict get $tops [expr {$i + 1}]]

        # Sum the dielectrics above its base, up to the next conductor
        set room 0.0
        set around {}
        for {set j [expr {$i - 1}]} {$j >= 0} {incr j -1} {
            set above [lindex $entries $j]
            if {[dict get $above kind] ne "DIELECTRIC"} {
                break
            }
            set room [expr {$room + [dict get $above values THICKNESS]}]
            lappend around "[dict get $above name] at line [dict get $above line]"
        }
        if {$thickness - $room > $tolerance} {
            set what [expr {[llength $around] ? "([join $around {, }])" : "(none)"}]
            throw {SHOAL STACK TOO_TALL} "$path:$line: CONDUCTOR $name is [number $thickness] um thick, taller than\
                the [number $room] um of dielectric above its base at [number $base] um $what"
        }
        lappend conductors [dict create name $name line $line values [dict get $entry values] \
            z_bottom $base under [dict get $under name] under_line [dict get $under line]]
    }
    return [list $dielectrics $conductors]
}

# Tech LEF

# Routing layers of a tech LEF: name -> {quantity {value line}}
proc ::shoal::stack::read_lef {path} {
    set layers [dict create]
    set block {}
    set tokens {}
    set n 0
    foreach line [split [readable $path] \n] {
        incr n

        # Drop comments
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 $hash-1]
        }

        # Find the next LAYER block. VIA and PROPERTYDEFINITIONS name layers too, but
        # always in a statement that ends with a semicolon.
        if {$block eq {}} {
            if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line - block]} {
                set start $n
                set statements {}
                set tokens {}
            }
            continue
        }

        if {[regexp {^\s*END\s+(\S+)\s*$} $line - name]} {
            if {[llength $tokens]} {
                garbled $path [lindex $tokens 0 1] "statement '[join [lmap t $tokens {lindex $t 0}]]'\
                    in LAYER $block ends at END $name with no semicolon"
            }
            if {$name ne $block} {
                garbled $path $n "END $name inside LAYER $block (line $start)"
            }
            lassign [lef_layer $path $block $statements] routing values
            if {$routing} {
                if {[dict exists $layers $block]} {
                    garbled $path $start "routing LAYER $block is defined a second time"
                }
                dict set layers $block $values
            }
            set block {}
            continue
        }

        # Gather statements word by word, each word with its line
        foreach token [regexp -all -inline {"[^"]*"|;|[^\s;"]+} $line] {
            if {$token eq ";"} {
                lappend statements $tokens
                set tokens {}
            } else {
                lappend tokens [list $token $n]
            }
        }
    }
    if {$block ne {}} {
        garbled $path $start "LAYER $block has no END $block"
    }
    return $layers
}

proc ::shoal::stack::lef_layer {path name statements} {
    set routing 0
    foreach statement $statements {
        if {[lindex $statement 0 0] eq "TYPE"} {
            set routing [expr {[lindex $statement 1 0] eq "ROUTING"}]
        }
    }
    if {!$routing} {
        return {0 {}}
    }

    set values [dict create]
    set plain {}
    set table {}
    foreach statement $statements {
        set words [lmap token $statement {lindex $token 0}]
        switch -- [lindex $words 0] {
            PITCH      { lef_value $path $name values pitch [lindex $statement 1] PITCH }
            THICKNESS  { lef_value $path $name values thickness [lindex $statement 1] THICKNESS }
            HEIGHT     { lef_value $path $name values height [lindex $statement 1] HEIGHT }
            WIDTH {
                if {[llength $words] != 2} {
                    garbled $path [lindex $statement 0 1] "LAYER $name has '[join $words]', not 'WIDTH VALUE ;'"
                }
                lef_value $path $name values width [lindex $statement 1] WIDTH
            }
            RESISTANCE {
                if {[lindex $words 1] eq "RPERSQ"} {
                    lef_value $path $name values rpsq [lindex $statement 2] "RESISTANCE RPERSQ"
                }
            }
            SPACING {
                # Take the plain rule; one with RANGE, EOL and the like is not the minimum
                if {[llength $words] == 2 && $plain eq {}} {
                    set plain [lindex $statement 1]
                }
            }
            SPACINGTABLE {
                if {$table ne {}} {
                    garbled $path [lindex $statement 0 1] "LAYER $name has a second SPACINGTABLE"
                }
                if {[lindex $words 1] ne "PARALLELRUNLENGTH"} {
                    garbled $path [lindex $statement 0 1] "LAYER $name has a SPACINGTABLE\
                        '[lindex $words 1]', not PARALLELRUNLENGTH"
                }

                # Take the first spacing of the first WIDTH row
                set row [lsearch -exact $words WIDTH]
                if {$row < 0 || $row + 2 >= [llength $words]} {
                    garbled $path [lindex $statement 0 1] "LAYER $name has a SPACINGTABLE without a WIDTH row"
                }
                set first [lindex $statement $row+1]
                if {![numeric [lindex $first 0]]} {
                    garbled $path [lindex $first 1] "LAYER $name has SPACINGTABLE row WIDTH [lindex $first 0],\
                        not a number"
                }
                set table [lindex $statement $row+2]
            }
        }
    }

    # Prefer the table's narrowest spacing to a plain SPACING
    if {$table ne {}} {
        lef_value $path $name values spacing $table "SPACINGTABLE spacing"
    } elseif {$plain ne {}} {
        lef_value $path $name values spacing $plain SPACING
    }
    return [list 1 $values]
}

proc ::shoal::stack::lef_value {path name valuesVar key token keyword} {
    upvar 1 $valuesVar values
    lassign $token value line
    if {[dict exists $values $key]} {
        garbled $path $line "LAYER $name gives $keyword a second time"
    }
    if {![numeric $value]} {
        garbled $path $line "LAYER $name has $keyword '$value', not a number"
    }
    if {$value <= 0} {
        garbled $path $line "LAYER $name has $keyword $value, not a positive number"
    }
    dict set values $key [list $value $line]
}

# Assumptions

# The spec's interconnect assumptions: tc1 per conductor and t_ref, each checked for its
# value, unit and source
proc ::shoal::stack::assumptions {specfile spec} {
    set out [dict create tc1 {} t_ref {}]
    if {![dict exists $spec interconnect assumptions]} {
        return $out
    }
    set given [dict get $spec interconnect assumptions]
    if {[dict exists $given tc1]} {
        dict for {layer entry} [dict get $given tc1] {
            dict set out tc1 $layer [assumption $specfile $entry "interconnect/assumptions/tc1/$layer" ppm/K]
        }
    }
    if {[dict exists $given t_ref]} {
        dict set out t_ref [assumption $specfile [dict get $given t_ref] interconnect/assumptions/t_ref C]
    }
    return $out
}

proc ::shoal::stack::assumption {specfile entry key unit} {
    if {[catch {dict size $entry}]} {
        throw {SHOAL SPEC VALUE} "$specfile: key '$key' is '$entry', not a dict of value, unit and source"
    }
    foreach part {value unit source} {
        if {![dict exists $entry $part] || [string trim [dict get $entry $part]] eq ""} {
            throw {SHOAL SPEC VALUE} "$specfile: key '$key' states no $part"
        }
    }
    set value [dict get $entry value]
    if {![numeric $value]} {
        throw {SHOAL SPEC VALUE} "$specfile: key '$key/value' is '$value', not a number"
    }
    if {[dict get $entry unit] ne $unit} {
        throw {SHOAL SPEC VALUE} "$specfile: key '$key/unit' is '[dict get $entry unit]', not $unit"
    }
    return [dict create value [number $value] source [dict get $entry source]]
}

# Loader

proc ::shoal::stack::load {args} {
    variable synopsis
    variable tolerance
    set options [::shoal::options $synopsis \
        [dict create -itf {} -lef {} -layers {} -spec [::shoal::path specs corners.spec]] $args]

    # Read the spec
    set specfile [file normalize [dict get $options -spec]]
    readable $specfile
    set spec [::shoal::spec::read $specfile]
    foreach {option key} {-itf itf -lef lef} {
        if {[dict exists $args $option]} {
            set files($key) [file normalize [dict get $options $option]]
        } else {
            set relative [::shoal::spec::get $specfile $spec interconnect stack $key]
            set files($key) [file normalize [file join [::shoal::kit::root] $relative]]
        }
    }
    if {[dict exists $args -layers]} {
        set wanted [dict get $options -layers]
    } else {
        set wanted [::shoal::spec::get $specfile $spec interconnect layers]
    }
    set assumed [assumptions $specfile $spec]

    # Read both files before judging either
    set entries [read_itf $files(itf)]
    set lef [read_lef $files(lef)]
    lassign [geometry $files(itf) $entries] dielectrics conductors

    # Find the layers to treat in both files
    set names [lmap conductor $conductors {dict get $conductor name}]
    foreach name $wanted {
        if {$name ni $names} {
            throw {SHOAL STACK MISSING_LAYER} "$files(itf): no CONDUCTOR $name (a layer to treat;\
                conductors: [join $names {, }])"
        }
        if {![dict exists $lef $name]} {
            throw {SHOAL STACK MISSING_LAYER} "$files(lef): no routing LAYER $name (a layer to treat;\
                routing layers: [join [dict keys $lef] {, }])"
        }
    }

    set layers [dict create]
    set disagreements {}
    set plane substrate
    set plane_z 0.0
    foreach conductor $conductors {
        set name [dict get $conductor name]
        set line [dict get $conductor line]
        set itf [dict get $conductor values]
        set base [dict get $conductor z_bottom]
        set thickness [dict get $itf THICKNESS]
        set top [expr {$base + $thickness}]
        set here [list itf $files(itf) $line]

        # Place the layer over its plane
        set layer [dict create \
            z_bottom [number $base] thickness [number $thickness] z_top [number $top] \
            plane $plane plane_z [number $plane_z] height [number [expr {$base - $plane_z}]]]
        set source [dict create \
            z_bottom [list derived "top of [dict get $conductor under], line [dict get $conductor under_line] of the ITF"] \
            thickness $here \
            z_top {derived {z_bottom + thickness}} \
            plane [list derived [expr {$plane eq "substrate" ? "no routing conductor under it in the ITF"
                                       : "nearest routing conductor under it in the ITF"}]] \
            plane_z [list derived [expr {$plane eq "substrate" ? "substrate" : "top of $plane"}]] \
            height {derived {z_bottom - plane_z}}]

        # Take the ITF's own values
        foreach {key quantity} {RPSQ rpsq WMIN wmin SMIN smin LAYER_TYPE layer_type} {
            if {[dict exists $itf $key]} {
                set value [dict get $itf $key]
                dict set layer $quantity [expr {$key eq "LAYER_TYPE" ? $value : [number $value]}]
                dict set source $quantity $here
            }
        }

        # Add the LEF's, the ITF's winning where both give one
        if {[dict exists $lef $name]} {
            set rule [dict get $lef $name]
            foreach {key quantity} {width width pitch pitch spacing spacing height lef_height} {
                if {[dict exists $rule $key]} {
                    lassign [dict get $rule $key] value at
                    dict set layer $quantity [number $value]
                    dict set source $quantity [list lef $files(lef) $at]
                }
            }
            foreach quantity {thickness rpsq} {
                if {![dict exists $rule $quantity]} {
                    continue
                }
                lassign [dict get $rule $quantity] value at
                set key [string toupper $quantity]
                if {![dict exists $itf $key]} {
                    dict set layer $quantity [number $value]
                    dict set source $quantity [list lef $files(lef) $at]
                } elseif {abs([dict get $itf $key] - $value) > $tolerance} {
                    lappend disagreements [dict create layer $name quantity $quantity \
                        itf [number [dict get $itf $key]] lef [number $value]]
                }
            }
        }

        # Add the stated assumptions
        if {[dict exists $assumed tc1 $name]} {
            dict set layer tc1 [dict get $assumed tc1 $name value]
            dict set source tc1 [list assumption $specfile [dict get $assumed tc1 $name source]]
            if {[dict size [dict get $assumed t_ref]]} {
                dict set layer t_ref [dict get $assumed t_ref value]
                dict set source t_ref [list assumption $specfile [dict get $assumed t_ref source]]
            }
        }

        # Check that a layer to treat has every value a solve and R need
        if {$name in $wanted} {
            foreach {key where} [list rpsq $files(itf) width $files(lef) pitch $files(lef) spacing $files(lef)] {
                if {![dict exists $layer $key]} {
                    throw {SHOAL STACK MISSING_VALUE} "$where: layer $name gives no $key, which a layer to treat needs"
                }
            }
            foreach key {tc1 t_ref} {
                if {![dict exists $layer $key]} {
                    throw {SHOAL STACK MISSING_ASSUMPTION} "$specfile: no assumption\
                        [expr {$key eq "tc1" ? "interconnect/assumptions/tc1/$name" : "interconnect/assumptions/t_ref"}]\
                        for layer $name, a layer to treat"
                }
            }
        }

        dict set layer source $source
        dict set layers $name $layer

        # Make a routing layer the next one's plane
        if {[dict exists $lef $name]} {
            set plane $name
            set plane_z $top
        }
    }

    return [dict create \
        files [dict create itf $files(itf) lef $files(lef) spec $specfile] \
        dielectrics $dielectrics layers $layers disagreements $disagreements]
}

# Disagreements as report lines
proc ::shoal::stack::disagreements {stack} {
    variable quantities
    set lines {}
    foreach entry [dict get $stack disagreements] {
        set quantity [dict get $quantities [dict get $entry quantity]]
        set unit [dict get $quantity unit]
        lappend lines "[dict get $entry layer] [dict get $quantity label]: ITF [dict get $entry itf] $unit,\
            LEF [dict get $entry lef] $unit; the ITF's value is used"
    }
    return $lines
}
