# shoal.tcl -- root namespace of SHOAL: the project's paths and small file helpers
# shared by every part.
#
# Every error names the file it concerns. Files are written to a temporary name in
# the same folder and renamed, so a failed run never leaves a half-written file.

package require Tcl 8.6

namespace eval ::shoal {
    namespace export path readfile writefile
    # The project's root: lib/shoal/shoal.tcl is two folders below it.
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# ::shoal::path -- a path under the project's root.
#   args: path components
#   result: the joined path
proc ::shoal::path {args} {
    variable root
    return [file join $root {*}$args]
}

# ::shoal::readfile -- the whole text of a file.
#   path: file to read
#   result: its text; an error naming the file if it can't be read
proc ::shoal::readfile {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    try {
        fconfigure $f -encoding utf-8
        return [read $f]
    } finally {
        close $f
    }
}

# ::shoal::writefile -- write text to a file atomically (temporary name, then rename).
#   path: file to write; its folder is made if missing
#   text: the text
proc ::shoal::writefile {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    try {
        fconfigure $f -encoding utf-8 -translation lf
        puts -nonewline $f $text
    } on error {msg opts} {
        close $f
        file delete -force $tmp
        return -options $opts $msg
    }
    close $f
    file rename -force $tmp $path
}

# ::shoal::runid -- the run id: the first 16 hex digits of SHA-256 over the bytes of
# the inputs (each file's path below the project or the kit, and its digest) and the
# ngspice version line.
#   files: input files
proc ::shoal::runid {files} {
    variable root
    set parts [list "shoal run id 1" [::shoal::pool::version]]
    foreach f [lsort $files] {
        set name [string map [list $root/ {} [::shoal::kit::root]/ {$PDK_ROOT/ihp-sg13g2/}] \
                      [file normalize $f]]
        lappend parts "$name [::shoal::pool::digest $f]"
    }
    return [string range [::sha2::sha256 -hex [join $parts \n]] 0 15]
}

# ::shoal::commit -- the project's commit, with '+changes' where sources differ from it.
proc ::shoal::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD 2>/dev/null} hash]} {
        return "none (not a git checkout)"
    }
    if {![catch {exec git -C $root status --porcelain -- bin lib decks specs src sta} st]
        && [string trim $st] ne ""} {
        append hash +changes
    }
    return $hash
}
