# spec.tcl -- reader of SHOAL's spec files (specs/*.spec): Tcl dicts read as data,
# never evaluated. Lines whose first non-blank character is '#' are comments.

namespace eval ::shoal::spec {
    namespace export read get
}

# ::shoal::spec::read -- parse a spec file.
#   path: the spec file
#   result: its dict; an error naming the file if it is missing or not a dict
proc ::shoal::spec::read {path} {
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

# ::shoal::spec::get -- a value from a spec dict, by a key path.
#   file: the spec file the dict came from (for the error)
#   d: the dict
#   args: the key path
#   result: the value; an error naming file and key if it is absent
proc ::shoal::spec::get {file d args} {
    if {![dict exists $d {*}$args]} {
        error "$file: key '[join $args /]' is missing"
    }
    return [dict get $d {*}$args]
}
