# deck.tcl -- SPICE deck templates (decks/*.sp): {{NAME}} slots filled by string
# substitution. A slot left unfilled, or a value given for a slot the template
# lacks, is an error naming the template and the slot.

namespace eval ::shoal::deck {
    namespace export template fill models
}

# ::shoal::deck::template -- the text of a deck template.
#   name: template name, e.g. nldm (reads decks/nldm.sp)
proc ::shoal::deck::template {name} {
    return [::shoal::readfile [::shoal::path decks $name.sp]]
}

# ::shoal::deck::slots -- the slot names a template holds, each once, in order; a
# {{...}} that is not a name of letters, digits and '_' is an error naming the template.
proc ::shoal::deck::slots {name text} {
    set names {}
    foreach {- slot} [regexp -all -inline {\{\{([^{}]*)\}\}} $text] {
        if {![regexp {^[A-Za-z0-9_]+$} $slot]} {
            error "deck $name: slot {{$slot}} is not a name of letters, digits and '_'"
        }
        if {$slot ni $names} {
            lappend names $slot
        }
    }
    return $names
}

# ::shoal::deck::fill -- fill a template's slots.
#   name: the template's name (for errors)
#   text: the template text
#   values: dict SLOT -> text
#   result: the deck text
proc ::shoal::deck::fill {name text values} {
    set slots [slots $name $text]
    foreach slot $slots {
        if {![dict exists $values $slot]} {
            error "deck $name: slot {{$slot}} is not filled"
        }
    }
    set map {}
    dict for {slot value} $values {
        if {$slot ni $slots} {
            error "deck $name: no slot {{$slot}} in the template (value '$value')"
        }
        lappend map "{{$slot}}" $value
    }
    set deck [string map $map $text]
    if {[regexp {\{\{[A-Za-z0-9_]*\}\}} $deck rest]} {
        error "deck $name: a value brought in a slot $rest"
    }
    return $deck
}

# ::shoal::deck::models -- the {{MODELS}} text for a device corner: the kit's
# MOS corner section and cell netlist, found through the .spiceinit's sourcepath.
#   process: tt, ss or ff
proc ::shoal::deck::models {process} {
    if {$process ni {tt ss ff sf fs}} {
        error "process '$process' is not one of tt ss ff sf fs"
    }
    return ".lib cornerMOSlv.lib mos_$process\n.include sg13g2_stdcell.spice"
}
