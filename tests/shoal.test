# File helper and option parser tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

# Files in a folder, temporary ones included
proc ::shoal::test::files {dir} {
    return [lsort [lmap f [glob -nocomplain -directory $dir -tails * .*] {
        expr {$f in {. ..} ? [continue] : $f}
    }]]
}

# Write files together

test shoal-writefiles-1 {two files written together, no temporary file left} -body {
    set dir [::shoal::test::scratch pair]
    ::shoal::writefiles [list [file join $dir a.lib] "library a\n" [file join $dir reports b.md] "# b\n"]
    list [::shoal::test::read [file join $dir a.lib]] [::shoal::test::read [file join $dir reports b.md]] \
        [::shoal::test::files $dir] [::shoal::test::files [file join $dir reports]]
} -result [list "library a\n" "# b\n" {a.lib reports} b.md]

test shoal-writefiles-2 {the report's folder can't be made (a file stands there): neither file changes, no temporary file is left} -body {
    set dir [::shoal::test::scratch blocked]
    ::shoal::test::write [file join $dir a.lib] "old liberty\n"
    ::shoal::test::write [file join $dir reports] "a file where the folder should be\n"
    set rc [catch {::shoal::writefiles [list [file join $dir a.lib] "new liberty\n" \
        [file join $dir reports b.md] "# b\n"]}]
    list $rc [::shoal::test::read [file join $dir a.lib]] [::shoal::test::files $dir]
} -result [list 1 "old liberty\n" {a.lib reports}]

test shoal-writefiles-3 {a folder stands at the report's name: an error naming it, neither file written, no temporary file} -body {
    set dir [::shoal::test::scratch rename]
    file mkdir [file join $dir b.md]
    ::shoal::test::write [file join $dir b.md keep] "x\n"
    set rc [catch {::shoal::writefiles [list [file join $dir a.lib] "new\n" [file join $dir b.md] "# b\n"]} message options]
    list $rc [dict get $options -errorcode] [string match "*b.md: can't write it: a folder*" $message] \
        [::shoal::test::files $dir] [::shoal::test::files [file join $dir b.md]]
} -result {1 {SHOAL FILE RENAME} 1 b.md keep}

test shoal-writefile-1 {writefile on a path under a file fails and leaves no temporary file} -body {
    set dir [::shoal::test::scratch single]
    ::shoal::test::write [file join $dir plain] "x\n"
    set rc [catch {::shoal::writefile [file join $dir plain sub.txt] "y\n"}]
    list $rc [::shoal::test::files $dir]
} -result {1 plain}

test shoal-writefile-2 {a folder stands at the file's name: an error naming it, and no temporary file left in or beside it} -body {
    set dir [::shoal::test::scratch folder_target]
    file mkdir [file join $dir out.lib]
    set rc [catch {::shoal::writefile [file join $dir out.lib] "y\n"} message]
    list $rc [string match "*out.lib: can't write it: a folder stands at that name" $message] \
        [::shoal::test::files $dir] [::shoal::test::files [file join $dir out.lib]]
} -result {1 1 out.lib {}}

# Parse options

test shoal-options-1 {defaults, then the given values} -body {
    ::shoal::options {tool ?-a A? ?-b B?} {-a 1 -b 2} {-b 3}
} -result {-a 1 -b 3}

test shoal-options-odd-1 {an option with no value is an error naming the command and its usage} -body {
    ::shoal::options {tool ?-a A?} {-a 1} {-a}
} -returnCodes error -errorCode {SHOAL USAGE ODD} -result {tool: options come in -key value pairs, got '-a'; usage: tool ?-a A?}

test shoal-options-unknown-1 {an unknown option is an error naming it and the valid ones} -body {
    ::shoal::options {tool ?-a A?} {-a 1} {-z 2}
} -returnCodes error -errorCode {SHOAL USAGE UNKNOWN_OPTION} -match glob -result {tool: unknown option '-z' (valid: -a)*}

test shoal-inputs-1 {a Liberty's run id reads char's code and specs but not the corner code; the corners' run id the reverse} -body {
    set char [lmap f [::shoal::inputs char] {file tail $f}]
    set corners [lmap f [::shoal::inputs corners] {file tail $f}]
    list [expr {"char.tcl" in $char}] [expr {"corner.tcl" in $char}] [expr {"cells.spec" in $char}] \
        [expr {"corner.tcl" in $corners}] [expr {"char.tcl" in $corners}] [expr {"fd.c" in $corners}] \
        [expr {"waveform.spec" in [lmap f [::shoal::inputs waveform] {file tail $f}]}] \
        [lsort -unique [lmap f [concat [::shoal::inputs char] [::shoal::inputs check] [::shoal::inputs corners] \
                                    [::shoal::inputs solver] [::shoal::inputs waveform]] {file isfile $f}]]
} -result {1 0 1 1 0 1 0 1}

test shoal-inputs-2 {an unknown command is an error} -body {
    ::shoal::inputs nokit
} -returnCodes error -result {shoal::inputs: no command 'nokit'}

# Run ids on other hosts

# Reach the kit through PDK_ROOT by a linked folder, a linked kit folder or a '..' step
proc ::shoal::test::kit_routes {} {
    set real [::shoal::resolved $::env(PDK_ROOT)]
    set dir [::shoal::test::scratch kit_routes]
    file link -symbolic [file join $dir linked_root] $real
    file mkdir [file join $dir linked_kit]
    file link -symbolic [file join $dir linked_kit ihp-sg13g2] [file join $real ihp-sg13g2]
    return [list $real [file join $dir linked_root] [file join $dir linked_kit] \
                [file join $real .. [file tail $real]]]
}

proc ::shoal::test::with_pdk_root {value script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $value
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

test shoal-runid-kit-1 {a kit file is named from the kit's folder however PDK_ROOT reaches it} -body {
    set names {}
    foreach route [::shoal::test::kit_routes] {
        lappend names [::shoal::test::with_pdk_root $route {
            ::shoal::input_name [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
        }]
    }
    lsort -unique $names
} -result {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}}

test shoal-runid-kit-2 {a run id over project and kit files is the same by every route to the kit} -body {
    set ids {}
    foreach route [::shoal::test::kit_routes] {
        lappend ids [::shoal::test::with_pdk_root $route {
            ::shoal::runid [list {*}[::shoal::inputs solver] \
                                [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]]
        }]
    }
    llength [lsort -unique $ids]
} -result 1

test shoal-runid-kit-3 {a project file is named from the project's root, a file outside both by its path} -body {
    list [::shoal::input_name [::shoal::path specs char.spec]] \
        [::shoal::input_name [file join [::shoal::path specs] .. specs char.spec]] \
        [string match /* [::shoal::input_name [info nameofexecutable]]]
} -result {specs/char.spec specs/char.spec 1}

test shoal-runid-kit-5 {input lines sort by name, so a kit whose path sorts among the project's folders leaves the run id as it is} -body {
    set real [::shoal::resolved $::env(PDK_ROOT)]
    set files [list {*}[::shoal::inputs solver] [file join $real ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]]
    set before [::shoal::runid $files]

    # Link the kit from build, whose path lies between bin and lib
    set link [::shoal::path build shoal-test-kit-[pid]]
    file mkdir [file dirname $link]
    file link -symbolic $link $real
    try {
        ::shoal::test::with_pdk_root $link {
            set routed [list {*}[::shoal::inputs solver] \
                            [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]]
            set lines [::shoal::run_lines $routed]
            list [expr {$lines eq [lsort $lines]}] [string match {$PDK_ROOT/*} [lindex $lines 0]] \
                [expr {[::shoal::runid $routed] eq $before}] \
                [expr {[::shoal::runid [lreverse $routed]] eq $before}]
        }
    } finally {
        file delete $link
    }
} -result {1 1 1 1}

test shoal-runid-kit-4 {a file beside the kit, whose path only starts like the kit's, keeps its full path} -body {
    set real [::shoal::resolved $::env(PDK_ROOT)]
    set dir [::shoal::test::scratch kit_prefix]
    file mkdir [file join $dir ihp-sg13g2] [file join $dir ihp-sg13g2x]
    set file [file join $dir ihp-sg13g2x notes.txt]
    ::shoal::writefile $file "beside the kit\n"
    ::shoal::test::with_pdk_root $dir {
        expr {[::shoal::input_name $file] eq [file normalize $file]}
    }
} -result 1

cleanupTests
