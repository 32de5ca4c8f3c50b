# Deck templates

namespace eval ::shoal::deck {
    namespace export template fill models
}

proc ::shoal::deck::template {name} {
    return [::shoal::readfile [::shoal::path decks $name.sp]]
}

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

proc ::shoal::deck::fill {name text values} {
    # Check every slot has a value
    set slots [slots $name $text]
    foreach slot $slots {
        if {![dict exists $values $slot]} {
            error "deck $name: slot {{$slot}} is not filled"
        }
    }

    # Map each value into its slot
    set map {}
    dict for {slot value} $values {
        if {$slot ni $slots} {
            error "deck $name: no slot {{$slot}} in the template (value '$value')"
        }
        lappend map "{{$slot}}" $value
    }
    set deck [string map $map $text]

    # Reject a value that holds a slot, which the one pass of string map leaves unfilled
    if {[regexp {\{\{[A-Za-z0-9_]*\}\}} $deck rest]} {
        error "deck $name: a value brought in a slot $rest"
    }
    return $deck
}

proc ::shoal::deck::models {process} {
    if {$process ni {tt ss ff sf fs}} {
        error "process '$process' is not one of tt ss ff sf fs"
    }
    # Name the kit files bare, since the kit's .spiceinit puts their folders on the sourcepath
    return ".lib cornerMOSlv.lib mos_$process\n.include sg13g2_stdcell.spice"
}
