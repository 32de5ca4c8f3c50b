# Test helpers

namespace eval ::shoal::test {
    # Project root, one folder above tests
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Temporary folder of the test file, made on first use
    variable tmp {}
    # Serial number of scratch folders
    variable serial 0
}

proc ::shoal::test::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Keep every file a test makes in the system's temporary folder, so that no test writes
# under the project or the kit.
proc ::shoal::test::tmpdir {} {
    variable tmp
    if {$tmp eq {}} {
        # Put a folder in place of a file tempfile name, since Tcl 8.6 has no tempdir
        close [file tempfile name shoal_test_]
        file delete $name
        file mkdir $name
        set tmp [file normalize $name]
    }
    return $tmp
}

proc ::shoal::test::scratch {label} {
    variable serial
    set dir [file join [tmpdir] [incr serial]_$label]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc ::shoal::test::cleanup {} {
    variable tmp
    if {$tmp ne {} && [file isdirectory $tmp]} {
        file delete -force $tmp
    }
    set tmp {}
}

proc ::shoal::test::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f $text
    close $f
    return $path
}

proc ::shoal::test::read {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [::read $f]
    close $f
    return $text
}

proc ::shoal::test::flipbyte {path offset} {
    # Count a negative offset from the end
    set size [file size $path]
    if {$offset < 0} {
        set offset [expr {$size + $offset}]
    }
    if {$offset < 0 || $offset >= $size} {
        error "$path: offset $offset lies outside its $size bytes"
    }
    set f [open $path r+]
    fconfigure $f -translation binary

    # Flip the low bit in place
    seek $f $offset
    binary scan [::read $f 1] c byte
    seek $f $offset
    puts -nonewline $f [binary format c [expr {$byte ^ 1}]]
    close $f
}

# Refuse an old text that occurs other than once, so that a test edits only what it means to.
proc ::shoal::test::replace_once {path old new} {
    set text [read $path]
    set n [llength [regexp -all -inline -indices -- [regsub -all {[][\\.*+?(){}^$|]} $old {\\&}] $text]]
    if {$n != 1} {
        error "$path: '$old' occurs $n times, not once"
    }
    write $path [string map [list $old $new] $text]
}

# Return 1 when a lies within rel (a fraction) of b, else a message naming both numbers
# and their difference, so that a failed test shows what it compared.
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

# Compare word by word, numbers within 1e-12 relative and other words as text, and return
# 1 or a message as near does.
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

proc ::shoal::test::cache_entries {dir} {
    # List hidden entries too
    set out {}
    foreach f [glob -nocomplain -directory [file join $dir cache] -- * .*] {
        if {[file tail $f] ni {. ..}} {
            lappend out $f
        }
    }
    return [lsort $out]
}
