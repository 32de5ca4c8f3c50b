# Spec file reader

namespace eval ::shoal::spec {
    namespace export read get whole numbers
}

# Whether a value is a whole number written in decimal digits. Every reader of a count in a
# spec or an option asks here first, since Tcl reads 010 as octal 8 and 08 not at all.
proc ::shoal::spec::whole {value} {
    return [regexp {^(0|[1-9][0-9]*)$} $value]
}

proc ::shoal::spec::read {path} {
    # Drop comment lines first, since a dict has no comment syntax of its own
    set text {}
    set n 0
    foreach line [split [::shoal::readfile $path] \n] {
        incr n
        if {[regexp {^\s*#} $line]} {
            continue
        }
        append text $line \n
    }
    if {[catch {dict size $text}] || ![info complete $text]} {
        error "$path: not a well-formed dict (unbalanced braces or an odd number of words)"
    }
    return [dict create {*}$text]
}

proc ::shoal::spec::get {file d args} {
    if {![dict exists $d {*}$args]} {
        throw {SHOAL SPEC MISSING} "$file: key '[join $args /]' is missing"
    }
    return [dict get $d {*}$args]
}

# Check a value of numbers in decimal and return it: -one takes a single number, -positive
# numbers above 0, -rising a list that rises strictly. Tcl reads 010 as octal 8 and takes
# 0x10, NaN and Inf as numbers, so the value must match a decimal pattern too.
proc ::shoal::spec::numbers {file key value args} {
    set what [expr {"-positive" in $args ? "a positive number" : "a number"}]
    if {[catch {llength $value} count] || !$count || ("-one" in $args && $count != 1)} {
        set what [expr {"-one" in $args ? $what : "a list of numbers"}]
        throw {SHOAL SPEC VALUE} "$file: key '$key' is '$value', not $what"
    }
    set verb [expr {"-one" in $args ? "is" : "holds"}]
    set last {}
    foreach number $value {
        if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number]
            || ![string is double -strict $number] || abs($number) == Inf
            || ("-positive" in $args && $number <= 0)} {
            throw {SHOAL SPEC VALUE} "$file: key '$key' $verb '$number', not $what"
        }
        if {"-rising" in $args && $last ne {} && $number <= $last} {
            throw {SHOAL SPEC VALUE} "$file: key '$key' is '$value', not strictly rising: '$number' follows '$last'"
        }
        set last $number
    }
    return $value
}
