# Spec file reader

namespace eval ::shoal::spec {
    namespace export read get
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
