# Spec file reader

namespace eval ::shoal::spec {
    namespace export read get whole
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
        error "$file: key '[join $args /]' is missing"
    }
    return [dict get $d {*}$args]
}
