# Technology mapping with Yosys

namespace eval ::shoal::mapping {
    namespace export run report

    # The tools; tests point them elsewhere
    variable yosys yosys
    variable sta sta

    # The input transition and output load of OpenSTA's run, those of the inv_1 chain at typ
    variable slew_ps 80
    variable load_ff 8

    # Yosys log lines that do not fail a mapping, each matched whole after any "ABC: ".
    # ABC's scorr prints this one for every design without flops, whatever the library, so
    # it says nothing of the Liberty.
    variable ignored_warnings {
        {Warning: The network is combinational (run "fraig" or "fraig_sweep").}
    }
}

# The Yosys commands of a mapping, one a line. write_verilog has -noexpr, so that a gate
# ABC left unmapped is written as an instance of a Yosys cell, which the Liberty lacks,
# and not as an expression that no cell check would see.
proc ::shoal::mapping::commands {design top liberty mapped} {
    set lib [quote $liberty]
    return [list "read_verilog [quote $design]" "synth -top $top -flatten" "abc -liberty $lib" \
                opt_clean "stat -liberty $lib" "write_verilog -noattr -noexpr [quote $mapped]"]
}

proc ::shoal::mapping::quote {path} {
    if {[regexp {["\n]} $path]} {
        throw {SHOAL MAPPING INPUT} "mapping: the path '$path' holds a quote or a newline"
    }
    return "\"$path\""
}

# The OpenSTA script: the longest path with no clock, in ps and fF
proc ::shoal::mapping::sta_script {liberty mapped top slew_ps load_ff} {
    return [join [list "# Longest path of a mapped netlist" \
        [list read_liberty $liberty] [list read_verilog $mapped] [list link_design $top] \
        "set_cmd_units -time ps -capacitance fF" \
        "set_input_transition [list $slew_ps] \[all_inputs\]" "set_load [list $load_ff] \[all_outputs\]" \
        "report_checks -unconstrained -path_delay max -format full -digits 2"] \n]\n
}

proc ::shoal::mapping::fail {code liberty log message} {
    set see [expr {$log eq {} ? "" : "; see $log"}]
    throw [list SHOAL MAPPING $code] "mapping with $liberty: $message$see"
}

# The names of a Liberty's cell groups, in the file's order
proc ::shoal::mapping::liberty_cells {liberty} {
    set out {}
    foreach entry [::shoal::liberty::lines [::shoal::readfile $liberty] $liberty] {
        lassign $entry - stack - opens
        if {$opens && [llength $stack] == 2 && [lindex $stack end 0] eq "cell"} {
            lappend out [lindex $stack end 1]
        }
    }
    return $out
}

# A Verilog text without its comments
proc ::shoal::mapping::uncomment {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text {} text
    return $text
}

# The name of a design's single module
proc ::shoal::mapping::top {design} {
    set names {}
    foreach {- name} [regexp -all -inline -line {^\s*module\s+([A-Za-z_][\w$]*)} \
                           [uncomment [::shoal::readfile $design]]] {
        lappend names $name
    }
    if {[llength $names] != 1} {
        throw {SHOAL MAPPING INPUT} "mapping: design $design has [llength $names] modules\
            ([join $names {, }]), not one"
    }
    return [lindex $names 0]
}

# The lines of a Yosys log that match ERROR or Warning in any case, as a word, as the list
# of those on the ignored list and the list of the others
proc ::shoal::mapping::flagged {text} {
    variable ignored_warnings
    set ignored {}
    set bad {}
    foreach line [split $text \n] {
        if {![regexp -nocase {\y(error|warning)\y} $line]} {
            continue
        }
        set bare [string trim $line]
        regsub {^ABC:\s*} $bare {} bare
        if {$bare in $ignored_warnings} {
            lappend ignored $line
        } else {
            lappend bad [string trim $line]
        }
    }
    return [list $ignored $bad]
}

# The ignored lines of a Yosys log; any other flagged line fails
proc ::shoal::mapping::scan_yosys {text liberty log {source "Yosys's log"}} {
    lassign [flagged $text] ignored bad
    if {[llength $bad]} {
        fail LOG $liberty $log "$source says '[join $bad {' and '}]'"
    }
    return $ignored
}

# The instances of a mapped netlist by cell name. Every statement that declares nothing is
# an instance, and an assign that computes anything is logic outside the cells.
proc ::shoal::mapping::netlist_cells {text top liberty log} {
    set text [uncomment $text]
    set modules [regexp -all -inline -line {^\s*module\s+(\S+?)\s*\(} $text]
    if {[llength $modules] != 2 || [lindex $modules 1] ne $top} {
        fail NETLIST $liberty $log "the mapped netlist holds modules\
            '[join [dict values $modules] {, }]', not the one module $top"
    }
    regsub -all {\yendmodule\y} $text {;} text
    set cells [dict create]
    foreach statement [split $text \;] {
        set statement [string trim $statement]
        if {$statement eq {}} {
            continue
        }
        set word [lindex [split $statement " \t\n("] 0]
        switch -- $word {
            module - input - output - inout - wire - reg {
                continue
            }
            assign {
                if {[regexp {=.*[~&|^!?+*/%<>-]} $statement]} {
                    fail NETLIST $liberty $log "the mapped netlist computes '$statement' outside any cell"
                }
                continue
            }
        }
        if {![regexp {^\\?(\S+)\s+\\?[^\s(]+\s*\(} $statement - cell]} {
            fail NETLIST $liberty $log "the mapped netlist's statement '$statement' is no instance"
        }
        dict incr cells $cell
    }
    return $cells
}

# Fail on a cell the Liberty lacks, or on no cell at all
proc ::shoal::mapping::check_cells {cells present liberty log} {
    if {![dict size $cells]} {
        fail CELL $liberty $log "the mapped netlist instantiates no cell"
    }
    set missing {}
    dict for {cell count} $cells {
        if {$cell ni $present} {
            lappend missing "$cell ($count)"
        }
    }
    if {[llength $missing]} {
        fail CELL $liberty $log "the mapped netlist instantiates [join $missing {, }], not in the\
            Liberty's cells [join $present {, }]"
    }
}

# The counts and areas of the last statistics in a Yosys log, as Yosys 0.69 prints them:
# a line "N AREA cells" under "=== TOP ===", one line "N AREA CELL" a cell type, then the
# chip area. A cell without an area means the Liberty gave none.
proc ::shoal::mapping::stat_counts {text top liberty log} {
    set starts [regexp -all -inline -indices -line {^\d+\. Printing statistics\.$} $text]
    if {![llength $starts]} {
        fail STAT $liberty $log "Yosys's log has no statistics"
    }
    set section [string range $text [lindex $starts end 1] end]
    regexp -indices -line {^\d+\. } $section next
    if {[info exists next]} {
        set section [string range $section 0 [lindex $next 0]]
    }
    set lines [split $section \n]
    set at [lsearch -exact $lines "=== $top ==="]
    if {$at < 0} {
        fail STAT $liberty $log "Yosys's statistics have no module $top"
    }
    set total {}
    set cells [dict create]
    set area {}
    foreach line [lrange $lines $at+1 end] {
        if {$total eq {}} {
            regexp {^\s*(\d+)\s+\S+\s+cells$} $line - total
            continue
        }
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)$} $line - count cell_area cell]} {
            if {![string is double -strict $cell_area]} {
                fail STAT $liberty $log "stat -liberty gives cell $cell the area '$cell_area'"
            }
            if {[dict exists $cells $cell]} {
                fail STAT $liberty $log "stat -liberty lists cell $cell twice"
            }
            dict set cells $cell $count
            continue
        }
        if {[regexp "^\\s*Chip area for module '\\\\?[regsub -all {\W} $top {\\&}]': (\\S+)$" $line - area]} {
            break
        }
        if {[string trim $line] ne {}} {
            fail STAT $liberty $log "stat -liberty's line '[string trim $line]' is no cell count"
        }
    }
    if {$total eq {}} {
        fail STAT $liberty $log "stat -liberty gives no cell total"
    }
    if {![string is double -strict $area] || $area <= 0} {
        fail STAT $liberty $log "stat -liberty gives the chip area '$area'"
    }
    set sum 0
    dict for {cell count} $cells {
        incr sum $count
    }
    if {$sum != $total} {
        fail STAT $liberty $log "stat -liberty's cell counts add to $sum, not its total $total"
    }
    return [dict create cells $cells total $total area $area]
}

# Fail when stat's counts differ from the netlist's instances
proc ::shoal::mapping::check_stat {stat cells liberty log} {
    set instances 0
    dict for {cell count} $cells {
        incr instances $count
    }
    if {[dict get $stat total] != $instances} {
        fail STAT $liberty $log "stat -liberty counts [dict get $stat total] cells, the mapped netlist\
            $instances instances"
    }
    if {[lsort -stride 2 [dict get $stat cells]] ne [lsort -stride 2 $cells]} {
        fail STAT $liberty $log "stat -liberty counts [lsort -stride 2 [dict get $stat cells]],\
            the mapped netlist [lsort -stride 2 $cells]"
    }
}

# The longest path of OpenSTA's log. Any line beginning Error or Warning fails, and so does a
# report without a data arrival time or with an arrival that is not positive.
proc ::shoal::mapping::scan_sta {text liberty log} {
    foreach line [split $text \n] {
        if {[regexp {^(Error|Warning)\y} $line]} {
            fail STA $liberty $log "OpenSTA says '[string trim $line]'"
        }
    }
    if {![regexp -line {^Startpoint: (\S+)} $text - start] || ![regexp -line {^Endpoint: (\S+)} $text - end]} {
        fail STA $liberty $log "OpenSTA reports no path"
    }
    if {[catch {::shoal::paths::report_path $text "OpenSTA's path"} path]} {
        fail STA $liberty $log $path
    }
    set arrival [dict get $path arrival]
    if {$arrival <= 0} {
        fail STA $liberty $log "OpenSTA's longest path arrives at $arrival ps"
    }
    return [dict create path_ps $arrival startpoint $start endpoint $end]
}

# Run a tool with its output in a file; a missing tool or a non-zero exit fails
proc ::shoal::mapping::execute {name program arguments output liberty log} {
    try {
        exec $program {*}$arguments >& $output
    } trap {POSIX ENOENT} {} {
        fail TOOL $liberty {} "$name ('$program') is not on PATH"
    } trap CHILDSTATUS {- options} {
        return [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {- options} {
        return "killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        fail TOOL $liberty $log "$name ('$program') failed: $message"
    }
    return 0
}

# Map a design with a Liberty in dir, check the mapping and time its longest path
proc ::shoal::mapping::run {liberty design dir} {
    variable yosys
    variable sta
    variable slew_ps
    variable load_ff

    # Check the inputs
    foreach {what path} [list Liberty $liberty design $design] {
        if {![file isfile $path]} {
            fail INPUT $liberty {} "the $what $path is no file"
        }
    }
    set liberty_path [file normalize $liberty]
    set design_path [file normalize $design]
    set top [top $design_path]
    if {[catch {liberty_cells $liberty_path} present]} {
        fail INPUT $liberty {} $present
    }

    # Clear the outputs of an earlier run, so that none is read as this run's
    file mkdir $dir
    set dir [file normalize $dir]
    set script [file join $dir map.ys]
    set log [file join $dir yosys.log]
    set mapped [file join $dir mapped.v]
    set sta_file [file join $dir sta.tcl]
    set sta_log [file join $dir sta.log]
    set output [file join $dir yosys.out]
    set tmp [file join $dir tmp]
    file delete -force $log $mapped $sta_file $sta_log $output $tmp
    file mkdir $tmp

    # Map with Yosys. Yosys 0.69 keeps ABC's copy of each Liberty under TMPDIR, keyed by its
    # path and kept while its mtime in whole seconds is not newer, so that a Liberty written
    # again within a second could be mapped as it was; a private TMPDIR maps it as it is.
    set commands [commands $design_path $top $liberty_path $mapped]
    ::shoal::writefile $script [join $commands \n]\n
    set saved [expr {[info exists ::env(TMPDIR)] ? [list $::env(TMPDIR)] : {}}]
    set ::env(TMPDIR) $tmp
    try {
        set status [execute Yosys $yosys [list -l $log -s $script] $output $liberty $log]
    } finally {
        if {[llength $saved]} {
            set ::env(TMPDIR) [lindex $saved 0]
        } else {
            unset ::env(TMPDIR)
        }
    }
    if {![file isfile $log]} {
        fail LOG $liberty {} "Yosys (exit status $status) wrote no log $log; see $output"
    }
    # Scan the log with the run's paths masked, so that a folder named error is no error
    set masks [list $dir DIR $liberty_path LIBERTY $design_path DESIGN]
    set text [string map $masks [::shoal::readfile $log]]
    if {$status ne "0"} {
        set bad [lindex [flagged $text] 1]
        set said [expr {[llength $bad] ? "its log says '[join $bad {' and '}]'" : "its log flags no line"}]
        fail EXIT $liberty $log "Yosys exited with status $status and $said; its output is in $output"
    }
    set ignored [scan_yosys $text $liberty $log]

    # Scan what Yosys printed as well, since what ABC writes to stderr does not reach the log
    scan_yosys [string map $masks [::shoal::readfile $output]] $liberty $output "Yosys's output"
    if {![file isfile $mapped]} {
        fail NETLIST $liberty $log "Yosys wrote no mapped netlist $mapped"
    }

    # Check the cells against the Liberty and stat
    set cells [netlist_cells [::shoal::readfile $mapped] $top $liberty $log]
    check_cells $cells $present $liberty $log
    set stat [stat_counts $text $top $liberty $log]
    check_stat $stat $cells $liberty $log

    # Time the longest path with OpenSTA
    ::shoal::writefile $sta_file [sta_script $liberty_path $mapped $top $slew_ps $load_ff]
    set status [execute OpenSTA $sta [list -no_init -no_splash -exit $sta_file] $sta_log $liberty $sta_log]
    set sta_text [expr {[file isfile $sta_log] ? [::shoal::readfile $sta_log] : ""}]
    if {$status ne "0"} {
        set said [lsearch -all -inline -regexp [split $sta_text \n] {^(Error|Warning)\y}]
        set said [expr {[llength $said] ? "says '[join $said {' and '}]'" : "flags no line"}]
        fail EXIT $liberty $sta_log "OpenSTA exited with status $status and $said"
    }
    set path [scan_sta $sta_text $liberty $sta_log]

    return [dict merge [dict create liberty $liberty design $design top $top cells [lsort -stride 2 $cells] \
        total [dict get $stat total] area [dict get $stat area] ignored $ignored] $path \
        [dict create slew_ps $slew_ps load_ff $load_ff commands $commands \
             sta_command "[file tail $sta] -no_init -no_splash -exit $sta_file" \
             mapped $mapped yosys_log $log sta_log $sta_log]]
}

# A path below the project as relative, else as it is
proc ::shoal::mapping::shown {path} {
    set root [::shoal::path]/
    set path [file normalize $path]
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# Markdown lines of mapping results, each with a pvt key: what was run, then one row a PVT
proc ::shoal::mapping::report {results} {
    variable ignored_warnings
    if {![llength $results]} {
        error "mapping report: no results"
    }
    set first [lindex $results 0]
    set designs [lsort -unique [lmap r $results {shown [dict get $r design]}]]
    set yosys_commands [lmap c [dict get $first commands] {
        regsub -all {"[^"]*"} $c {FILE}
    }]

    # Say what was run
    set lines {}
    lappend lines "Yosys mapped [join [lmap d $designs {string cat `$d`}] {, }] (top module\
        `[dict get $first top]`) with each Liberty as `yosys -l yosys.log -s map.ys`, the script being `[join $yosys_commands {; }]` with\
        FILE the design, the Liberty and the mapped netlist. OpenSTA read the same Liberty and\
        the mapped netlist (`sta -no_init -no_splash -exit sta.tcl`), gave every input a transition of\
        [dict get $first slew_ps] ps and every output a load of [dict get $first load_ff] fF,\
        and reported the longest path with `report_checks -unconstrained -path_delay max`.\
        Every ERROR or Warning line of Yosys's log fails the mapping except\
        [join [lmap w $ignored_warnings {string cat `$w`}] {, }], which ABC prints for every\
        design without flops whatever the library. A mapping also fails when the netlist holds\
        a cell the Liberty lacks, or no cell, or counts other than stat's, and when OpenSTA\
        warns or reports no path."
    lappend lines ""

    # Tabulate each PVT
    lappend lines "| PVT | cells | instances by cell | area um^2 | longest path ps | start -> end |"
    lappend lines "|---|---:|---|---:|---:|---|"
    foreach r $results {
        set by [join [lmap {cell count} [dict get $r cells] {string cat "$cell $count"}] {, }]
        lappend lines "| [dict get $r pvt] | [dict get $r total] | $by |\
            [format %.2f [dict get $r area]] | [format %.2f [dict get $r path_ps]] |\
            [dict get $r startpoint] -> [dict get $r endpoint] |"
    }
    return $lines
}
