# SHOAL paths and file helpers

package require Tcl 8.6

namespace eval ::shoal {
    namespace export path readfile writefile writefiles options

    # The project's root, two folders above lib/shoal
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::shoal::path {args} {
    variable root
    return [file join $root {*}$args]
}

proc ::shoal::readfile {path} {
    if {![file isfile $path]} {
        throw {SHOAL FILE MISSING} "$path: no such file"
    }
    set channel [open $path r]
    try {
        fconfigure $channel -encoding utf-8
        return [read $channel]
    } finally {
        close $channel
    }
}

# Parse -key value options against a dict of defaults. The synopsis names the command
# in every error.
proc ::shoal::options {synopsis defaults arguments} {
    set command {}
    foreach word $synopsis {
        if {[string match {[?A-Z]*} $word]} {
            break
        }
        lappend command $word
    }
    set command [join $command]
    if {[llength $arguments] % 2} {
        throw {SHOAL USAGE ODD} "$command: options come in -key value pairs, got '$arguments'; usage: $synopsis"
    }
    set values $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            throw {SHOAL USAGE UNKNOWN_OPTION} \
                "$command: unknown option '$key' (valid: [join [dict keys $defaults] {, }]); usage: $synopsis"
        }
        dict set values $key $value
    }
    return $values
}

proc ::shoal::writefile {path text} {
    writefiles [list $path $text]
}

# Write several files as one step: every text goes to a temporary name in its target's
# folder first, and only when all are written are they renamed. A failure removes every
# temporary file and names the files already renamed, if any.
proc ::shoal::writefiles {pairs} {
    foreach {path text} $pairs {
        if {[file isdirectory $path]} {
            throw {SHOAL FILE RENAME} "$path: can't write it: a folder stands at that name"
        }
    }
    set temporary {}
    try {
        # Write each text to a temporary name
        foreach {path text} $pairs {
            file mkdir [file dirname $path]
            set tmp $path.tmp[pid]
            lappend temporary $tmp
            set channel [open $tmp w]
            try {
                fconfigure $channel -encoding utf-8 -translation lf
                puts -nonewline $channel $text
            } finally {
                close $channel
            }
        }

        # Rename them together
        set renamed {}
        foreach {path text} $pairs tmp $temporary {
            if {[catch {file rename -force $tmp $path} message]} {
                set done [expr {[llength $renamed] ? " ([join $renamed {, }] already written)" : ""}]
                throw {SHOAL FILE RENAME} "$path: can't write it: $message$done"
            }
            lappend renamed $path
        }
    } finally {
        foreach tmp $temporary {
            file delete -force $tmp
        }
    }
}

# Load a C extension of src, refusing a build whose source is not the one there
proc ::shoal::extension {code what prefix digest library source} {
    if {![file isfile $library]} {
        throw [list SHOAL $code NOT_BUILT] "$library: the $what is not built; run make in [path]"
    }
    if {![llength [info commands $digest]]} {
        load $library $prefix
    }
    if {[$digest] ne [::sha2::sha256 -hex -filename $source]} {
        throw [list SHOAL $code STALE] "$library was built from another $source; run make in [path]"
    }
}

# The files that shape the output of each command, the command line among them, for its run
# id. A change elsewhere, to the corner code say, leaves the run id of a Liberty as it is.
proc ::shoal::inputs {kind} {
    set lib {shoal spec pool}
    switch -- $kind {
        char {
            set specs {cells char corners waveform}
            lappend lib kit table deck char pinload waveform liberty seq check char_report bench
            set files [glob [path decks *.sp]]
        }
        waveform {
            set specs {cells char corners}
            lappend lib kit table deck char waveform
            set files [glob [path decks *.sp]]
        }
        check {
            set specs {cells char corners waveform draw}
            lappend lib kit table deck char pinload waveform liberty paths check check_report draw mapping seq seq_check
            set files [list {*}[glob [path decks *.sp]] {*}[glob [path sta *.tcl]] [path tests cases addsub4.v] \
                           [path tests cases addsub4_reg.v]]
        }
        corners {
            set specs {corners structures}
            lappend lib stack fd sample corner corner_report solve_worker bench
            set files [list [path src fd.c] [path src sample.c]]
        }
        solver {
            set specs {corners structures}
            lappend lib stack fd solver_report
            set files [list [path src fd.c]]
        }
        default {
            error "shoal::inputs: no command '$kind'"
        }
    }
    lappend files [path bin shoal]
    foreach name $specs {
        lappend files [path specs $name.spec]
    }
    foreach name $lib {
        lappend files [path lib shoal $name.tcl]
    }
    return $files
}

# A folder's path with every symbolic link in it resolved. Normalize a name inside it, since
# file normalize leaves a last component that is a link as it is.
proc ::shoal::resolved {dir} {
    return [file dirname [file normalize [file join $dir shoal-resolved]]]
}

# An input's name in a run id, below the project or the kit. Resolve the kit's folder before
# matching, since a PDK_ROOT reached through a link would otherwise give the absolute path
# and a run id of the host's own.
proc ::shoal::input_name {file} {
    variable root
    set kit [resolved [::shoal::kit::root]]
    set name [file normalize $file]
    foreach {folder shown} [list $root {} $kit {$PDK_ROOT/ihp-sg13g2/}] {
        if {[string first $folder/ $name] == 0} {
            return $shown[string range $name [string length $folder/] end]
        }
    }
    return $name
}

# Each input's name and digest, in the order of the names. Sort the names, not the paths,
# since where the project lies against the kit would otherwise reorder the lines.
proc ::shoal::run_lines {files} {
    return [lsort [lmap f $files {string cat [input_name $f] " " [::shoal::pool::digest $f]}]]
}

# The run id: the first 16 hex digits of SHA-256 over the ngspice version line and the
# input lines
proc ::shoal::runid {files} {
    set parts [list "shoal run id 1" [::shoal::pool::version] {*}[run_lines $files]]
    return [string range [::sha2::sha256 -hex [join $parts \n]] 0 15]
}

# The row of a list of dicts whose value at key is largest in size; an empty list is an error
proc ::shoal::largest {rows key} {
    if {![llength $rows]} {
        error "no rows to pick the largest $key from"
    }
    set out {}
    foreach row $rows {
        set value [dict get $row $key]
        if {![string is double -strict $value] || $value != $value} {
            error "$key '$value' is not a number"
        }
        if {$out eq {} || abs($value) > abs([dict get $out $key])} {
            set out $row
        }
    }
    return $out
}
