# common.tcl -- helpers shared by SHOAL's unit tests (sourced by each tests/*.test):
# the project's root, one fresh temporary folder per test file outside the project,
# byte edits of copies, and comparison of numbers within a relative tolerance.
#
# Nothing here writes under the project or the kit: every file a test makes lies in
# the folder of ::shoal::test::tmpdir, deleted when the test file ends.

namespace eval ::shoal::test {
    # The project's root: tests/common.tcl is one folder below it.
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The test file's temporary folder, made on first use.
    variable tmp {}
    # Serial number of scratch folders.
    variable serial 0
}

# ::shoal::test::path -- a path under the project's root.
proc ::shoal::test::path {args} {
    variable root
    return [file join $root {*}$args]
}

# ::shoal::test::tmpdir -- this test file's temporary folder, in the system's temporary
# folder (file tempfile), never under the project.
proc ::shoal::test::tmpdir {} {
    variable tmp
    if {$tmp eq {}} {
        close [file tempfile name shoal_test_]
        file delete $name
        file mkdir $name
        set tmp [file normalize $name]
    }
    return $tmp
}

# ::shoal::test::scratch -- a new empty folder inside tmpdir.
#   label: part of its name, to read in an error
proc ::shoal::test::scratch {label} {
    variable serial
    set dir [file join [tmpdir] [incr serial]_$label]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# ::shoal::test::cleanup -- delete the temporary folder (tcltest's cleanupTestsHook).
proc ::shoal::test::cleanup {} {
    variable tmp
    if {$tmp ne {} && [file isdirectory $tmp]} {
        file delete -force $tmp
    }
    set tmp {}
}

# ::shoal::test::write -- write a text file (lf line ends, utf-8).
proc ::shoal::test::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f $text
    close $f
    return $path
}

# ::shoal::test::read -- the text of a file.
proc ::shoal::test::read {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [::read $f]
    close $f
    return $text
}

# ::shoal::test::flipbyte -- XOR one byte of a file with 1, in place.
#   offset: byte offset; end-relative when negative (-1: the last byte)
proc ::shoal::test::flipbyte {path offset} {
    set size [file size $path]
    if {$offset < 0} {
        set offset [expr {$size + $offset}]
    }
    if {$offset < 0 || $offset >= $size} {
        error "$path: offset $offset lies outside its $size bytes"
    }
    set f [open $path r+]
    fconfigure $f -translation binary
    seek $f $offset
    binary scan [::read $f 1] c byte
    seek $f $offset
    puts -nonewline $f [binary format c [expr {$byte ^ 1}]]
    close $f
}

# ::shoal::test::replace_once -- replace the one occurrence of old by new in a file;
# an error if old occurs other than once (so that a test edits what it means to).
proc ::shoal::test::replace_once {path old new} {
    set text [read $path]
    set n [llength [regexp -all -inline -indices -- [regsub -all {[][\\.*+?(){}^$|]} $old {\\&}] $text]]
    if {$n != 1} {
        error "$path: '$old' occurs $n times, not once"
    }
    write $path [string map [list $old $new] $text]
}

# ::shoal::test::near -- 1 when a lies within rel (a fraction) of b, else a message
# naming both numbers and their relative difference.
proc ::shoal::test::near {a b rel} {
    if {![string is double -strict $a] || ![string is double -strict $b]} {
        return "not numbers: '$a' and '$b'"
    }
    set d [expr {abs($a - $b)}]
    if {$d <= $rel * abs($b)} {
        return 1
    }
    return "$a against $b: [format %.4g [expr {$b != 0 ? 100.0 * ($a - $b) / $b : Inf}]]%,\
            bound [format %.4g [expr {100.0 * $rel}]]%"
}

# ::shoal::test::same_numbers -- 1 when two lists of words agree word by word, numbers
# compared as numbers within 1e-12 relative and other words as text; else a message.
proc ::shoal::test::same_numbers {a b} {
    if {[llength $a] != [llength $b]} {
        return "lengths differ: [llength $a] '$a' against [llength $b] '$b'"
    }
    foreach x $a y $b {
        if {[llength $x] > 1 || [llength $y] > 1} {
            set r [same_numbers $x $y]
        } elseif {[string is double -strict $x] && [string is double -strict $y]} {
            set r [expr {abs($x - $y) <= 1e-12 * max(abs($x), abs($y)) ? 1 : "$x != $y"}]
        } else {
            set r [expr {$x eq $y ? 1 : "'$x' != '$y'"}]
        }
        if {$r ne "1"} {
            return "$r (in '$a' against '$b')"
        }
    }
    return 1
}

# ::shoal::test::cache_entries -- the files in DIR/cache (empty if there is none).
proc ::shoal::test::cache_entries {dir} {
    set out {}
    foreach f [glob -nocomplain -directory [file join $dir cache] -- * .*] {
        if {[file tail $f] ni {. ..}} {
            lappend out $f
        }
    }
    return [lsort $out]
}
