# Technology mapping with Yosys

namespace eval ::shoal::mapping {
    namespace export run report

    # The tools; tests point them elsewhere
    variable yosys yosys
    variable sta sta

    # The input transition and output load of OpenSTA's run, those of the inv_1 chain at typ
    variable slew_ps 80
    variable load_ff 8

    # The registered design's clock port and period, and the flop its Liberty must hold
    variable clock clk
    variable period_ps 5000
    variable flop sg13g2_dfrbp_1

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
# With flops, dfflibmap maps the flops onto the Liberty's before ABC maps the logic.
proc ::shoal::mapping::commands {design top liberty mapped {flops 0}} {
    set lib [quote $liberty]
    set flop_map [expr {$flops ? [list "dfflibmap -liberty $lib"] : {}}]
    return [list "read_verilog [quote $design]" "synth -top $top -flatten" {*}$flop_map "abc -liberty $lib" \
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

# The OpenSTA script of a registered design: its clock's worst setup and hold paths, in ps
# and fF. The clock gets the inputs' transition, since an ideal clock reaches the flops
# with none and the flop's tables would be read below their first slew. The reports name
# the clock's path group, since a Liberty with recovery and removal adds one of its own.
proc ::shoal::mapping::clocked_script {liberty mapped top slew_ps load_ff clock period_ps} {
    set group [list $clock]
    return [join [list "# Setup and hold paths of a mapped netlist" \
        [list read_liberty $liberty] [list read_verilog $mapped] [list link_design $top] \
        "set_cmd_units -time ps -capacitance fF" [list set period_ps $period_ps] \
        "create_clock -name $group -period \$period_ps \[get_ports $group\]" \
        "set_input_delay 0 -clock $group \[all_inputs -no_clocks\]" \
        "set_output_delay 0 -clock $group \[all_outputs\]" \
        "set_input_transition [list $slew_ps] \[all_inputs\]" "set_load [list $load_ff] \[all_outputs\]" \
        "set_clock_transition [list $slew_ps] \[get_clocks $group\]" \
        "report_checks -path_delay max -path_group $group -format full -digits 2" \
        "report_checks -path_delay min -path_group $group -format full -digits 2"] \n]\n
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

# The cells of a Liberty that hold an ff group, in the file's order
proc ::shoal::mapping::liberty_flops {liberty} {
    set out {}
    foreach entry [::shoal::liberty::lines [::shoal::readfile $liberty] $liberty] {
        lassign $entry - stack - opens
        if {$opens && [llength $stack] == 3 && [lindex $stack 1 0] eq "cell" && [lindex $stack end 0] eq "ff"
                && [lindex $stack 1 1] ni $out} {
            lappend out [lindex $stack 1 1]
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

# The register bits of a design: the widths of its reg declarations, each a plain reg with
# at most one range. The registered design declares reg for its flops alone, so that this
# is its flop count.
proc ::shoal::mapping::register_bits {design} {
    set bits 0
    foreach statement [split [uncomment [::shoal::readfile $design]] \;] {
        set statement [string trim $statement]
        if {![regexp {^(output\s+)?reg\y} $statement]} {
            continue
        }
        if {![regexp {^(?:output\s+)?reg\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([A-Za-z_][\w$]*(?:\s*,\s*[A-Za-z_][\w$]*)*)$} \
                  $statement - msb lsb names]} {
            throw {SHOAL MAPPING INPUT} "mapping: design $design declares '$statement', which is no plain reg"
        }
        set width [expr {$msb eq {} ? 1 : abs([scan $msb %d] - [scan $lsb %d]) + 1}]
        incr bits [expr {$width * [llength [split $names ,]]}]
    }
    if {!$bits} {
        throw {SHOAL MAPPING INPUT} "mapping: design $design declares no reg, so it has no register to map"
    }
    return $bits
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

# Whether a cell is one of Yosys's own flip-flops or latches, fine ($_DFF_PN0_) or coarse ($adff)
proc ::shoal::mapping::yosys_flop {cell} {
    return [regexp -nocase {^\$_?(a|s|al|ad)?(dff|dlatch|ff|sr)} $cell]
}

# Fail on a Yosys flop that dfflibmap left, or on a count of the Liberty's flops other than
# the design's register bits; give that count
proc ::shoal::mapping::check_flops {cells flops bits liberty log} {
    set left {}
    set count 0
    dict for {cell n} $cells {
        if {[yosys_flop $cell]} {
            lappend left "$cell ($n)"
        }
        if {$cell in $flops} {
            incr count $n
        }
    }
    if {[llength $left]} {
        fail FLOP $liberty $log "the mapped netlist holds Yosys's own [join $left {, }], which dfflibmap\
            did not map onto [join $flops {, }]"
    }
    if {$count != $bits} {
        fail FLOP $liberty $log "the mapped netlist holds $count flops of [join $flops {, }], not the\
            design's $bits register bits"
    }
    return $count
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

# One path report of report_checks with a clock, as {startpoint endpoint group type arrival
# required slack verdict}. Every line must be read, the summary must repeat the path's
# times, and the slack must be the required time less the arrival (max) or the arrival
# less the required time (min) within the rounding of the three printed values.
proc ::shoal::mapping::clocked_path {lines} {
    set descriptions {
        {^[v^] \S+ \([^)]*\)$}
        {^[v^] input external delay$}
        {^output external delay$}
        {^clock \S+ \((rise|fall) edge\)$}
        {^clock network delay \((ideal|propagated)\)$}
        {^clock reconvergence pessimism$}
        {^library (setup|hold) time$}
    }
    set path [dict create]
    set arrivals {}
    set requireds {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [regexp {^-+$} $line] || [regexp {^Delay\s+Time\s+Description$} $line]} {
            continue
        }
        if {[dict exists $path slack]} {
            error "OpenSTA's line '$line' follows the slack"
        }

        # Read the header
        if {[regexp {^(Startpoint|Endpoint): (\S+)(?: \(.*\))?$} $line - key name]} {
            dict set path [string tolower $key] $name
            continue
        }
        if {[regexp {^Path Group: (\S+)$} $line - group]} {
            dict set path group $group
            continue
        }
        if {[regexp {^Path Type: (max|min)$} $line - type]} {
            dict set path type $type
            continue
        }

        # Read the times
        if {[regexp {^(-?\d+\.\d+)\s+data (arrival|required) time$} $line - value which]} {
            lappend ${which}s $value
            continue
        }
        if {[regexp {^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$} $line - slack verdict]} {
            dict set path slack $slack
            dict set path verdict $verdict
            continue
        }

        # Read a path point or a clock line
        set known 0
        if {[regexp {^-?\d+\.\d+(?:\s+-?\d+\.\d+)?\s+(.+)$} $line - description]} {
            foreach pattern $descriptions {
                set known [expr {$known || [regexp $pattern $description]}]
            }
        }
        if {!$known} {
            error "OpenSTA's line '$line' is not read"
        }
    }

    # Check the times against each other
    foreach {key label} {startpoint Startpoint endpoint Endpoint group "Path Group" type "Path Type" slack slack} {
        if {![dict exists $path $key]} {
            error "OpenSTA's report has no $label line"
        }
    }
    set type [dict get $path type]
    if {[llength $arrivals] != 2 || [llength $requireds] != 2} {
        error "OpenSTA's $type report gives [llength $arrivals] data arrival times and\
            [llength $requireds] data required times, not two each"
    }
    lassign $arrivals arrival negated
    lassign $requireds required again
    if {$negated != -$arrival || $again != $required} {
        error "OpenSTA's $type report sums up arrival $negated and required time $again, not\
            -$arrival and $required"
    }
    set slack [dict get $path slack]
    set expected [expr {$type eq "max" ? $required - $arrival : $arrival - $required}]
    if {abs($expected - $slack) > 0.0151} {
        error "OpenSTA's $type slack $slack is not [format %.2f $expected], from arrival $arrival and\
            required time $required"
    }
    return [dict merge $path [dict create arrival $arrival required $required]]
}

# The worst setup and hold paths of OpenSTA's log on a clock: one max and one min report of
# the clock's group and nothing else. Any line beginning Error or Warning fails.
proc ::shoal::mapping::scan_clocked {text clock liberty log} {
    foreach line [split $text \n] {
        if {[regexp {^(Error|Warning)\y} $line]} {
            fail STA $liberty $log "OpenSTA says '[string trim $line]'"
        }
    }

    # Split the log into reports, each from its Startpoint line
    set reports {}
    foreach line [split $text \n] {
        if {[string match "Startpoint: *" $line]} {
            lappend reports [list $line]
        } elseif {[llength $reports]} {
            lset reports end [list {*}[lindex $reports end] $line]
        } elseif {[string trim $line] ne {}} {
            fail STA $liberty $log "OpenSTA's line '[string trim $line]' lies before any path"
        }
    }

    # Read each report once by its path type
    set out [dict create]
    foreach lines $reports {
        if {[catch {clocked_path $lines} path]} {
            fail STA $liberty $log $path
        }
        set check [expr {[dict get $path type] eq "max" ? "setup" : "hold"}]
        if {[dict exists $out ${check}_slack_ps]} {
            fail STA $liberty $log "OpenSTA reports two $check paths"
        }
        if {[dict get $path group] ne $clock} {
            fail STA $liberty $log "OpenSTA's $check path lies in group [dict get $path group], not $clock"
        }
        foreach {key from} {startpoint startpoint endpoint endpoint arrival_ps arrival required_ps required slack_ps slack} {
            dict set out ${check}_$key [dict get $path $from]
        }
    }
    foreach check {setup hold} {
        if {![dict exists $out ${check}_slack_ps]} {
            fail STA $liberty $log "OpenSTA reports no $check path"
        }
    }
    return $out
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

# Check a mapping's inputs, and give the design's top module and the Liberty's cells
proc ::shoal::mapping::inputs {liberty design} {
    foreach {what path} [list Liberty $liberty design $design] {
        if {![file isfile $path]} {
            fail INPUT $liberty {} "the $what $path is no file"
        }
    }
    set top [top [file normalize $design]]
    if {[catch {liberty_cells [file normalize $liberty]} present]} {
        fail INPUT $liberty {} $present
    }
    return [list $top $present]
}

# Map a design with Yosys in dir and check the netlist's cells and stat's counts. With a
# list of flops, dfflibmap maps the design's flops, and the netlist must hold bits of them.
proc ::shoal::mapping::map {liberty design top present dir {flops {}} {bits 0}} {
    variable yosys
    set liberty_path [file normalize $liberty]
    set design_path [file normalize $design]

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
    set commands [commands $design_path $top $liberty_path $mapped [llength $flops]]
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

    # Check the flops, then the cells against the Liberty and stat
    set cells [netlist_cells [::shoal::readfile $mapped] $top $liberty $log]
    set flop_count 0
    if {[llength $flops]} {
        set flop_count [check_flops $cells $flops $bits $liberty $log]
    }
    check_cells $cells $present $liberty $log
    set stat [stat_counts $text $top $liberty $log]
    check_stat $stat $cells $liberty $log
    return [dict create commands $commands cells [lsort -stride 2 $cells] total [dict get $stat total] \
        area [dict get $stat area] flops $flop_count ignored $ignored mapped $mapped yosys_log $log \
        sta_file $sta_file sta_log $sta_log]
}

# Run OpenSTA on a script written to sta_file and give its log; a non-zero exit fails
proc ::shoal::mapping::timing {liberty script sta_file sta_log} {
    variable sta
    ::shoal::writefile $sta_file $script
    set status [execute OpenSTA $sta [list -no_init -no_splash -exit $sta_file] $sta_log $liberty $sta_log]
    set sta_text [expr {[file isfile $sta_log] ? [::shoal::readfile $sta_log] : ""}]
    if {$status ne "0"} {
        set said [lsearch -all -inline -regexp [split $sta_text \n] {^(Error|Warning)\y}]
        set said [expr {[llength $said] ? "says '[join $said {' and '}]'" : "flags no line"}]
        fail EXIT $liberty $sta_log "OpenSTA exited with status $status and $said"
    }
    return $sta_text
}

# Map a design with a Liberty in dir, check the mapping and time its longest path
proc ::shoal::mapping::run {liberty design dir} {
    variable sta
    variable slew_ps
    variable load_ff

    lassign [inputs $liberty $design] top present
    set m [map $liberty $design $top $present $dir]

    # Time the longest path with OpenSTA
    set sta_file [dict get $m sta_file]
    set sta_log [dict get $m sta_log]
    set script [sta_script [file normalize $liberty] [dict get $m mapped] $top $slew_ps $load_ff]
    set path [scan_sta [timing $liberty $script $sta_file $sta_log] $liberty $sta_log]

    return [dict merge [dict create kind combinational liberty $liberty design $design top $top \
        cells [dict get $m cells] total [dict get $m total] area [dict get $m area] \
        ignored [dict get $m ignored]] $path \
        [dict create slew_ps $slew_ps load_ff $load_ff commands [dict get $m commands] \
             sta_command "[file tail $sta] -no_init -no_splash -exit $sta_file" \
             mapped [dict get $m mapped] yosys_log [dict get $m yosys_log] sta_log $sta_log]]
}

# Map a registered design with a Liberty in dir, check that its flops became the Liberty's
# and time its setup and hold paths on a clock. A Liberty without a flop fails, unless its
# header leaves the flop out, which gives a result of status "not run" and its reason.
proc ::shoal::mapping::registered {liberty design dir} {
    variable sta
    variable slew_ps
    variable load_ff
    variable clock
    variable period_ps
    variable flop

    lassign [inputs $liberty $design] top present
    set bits [register_bits [file normalize $design]]
    set flops [liberty_flops [file normalize $liberty]]
    set result [dict create kind registered liberty $liberty design $design top $top register_bits $bits \
        clock $clock period_ps $period_ps]

    # Give up on a Liberty without a flop only where its header says why
    if {![llength $flops]} {
        if {$flop in [::shoal::liberty::left_out [::shoal::readfile $liberty]]} {
            return [dict merge $result [dict create status "not run" \
                reason "the Liberty leaves out $flop, as its header's Left out line says"]]
        }
        fail NO_FLOP $liberty {} "the Liberty has no flop (no cell with an ff group) and its header does\
            not leave out $flop, so it cannot map the registered design $design"
    }
    set m [map $liberty $design $top $present $dir $flops $bits]

    # Time the setup and hold paths with OpenSTA
    set sta_file [dict get $m sta_file]
    set sta_log [dict get $m sta_log]
    set script [clocked_script [file normalize $liberty] [dict get $m mapped] $top $slew_ps $load_ff \
        $clock $period_ps]
    set paths [scan_clocked [timing $liberty $script $sta_file $sta_log] $clock $liberty $sta_log]

    return [dict merge $result [dict create status mapped flop_cells $flops \
        cells [dict get $m cells] total [dict get $m total] flops [dict get $m flops] \
        gates [expr {[dict get $m total] - [dict get $m flops]}] area [dict get $m area] \
        ignored [dict get $m ignored]] $paths \
        [dict create slew_ps $slew_ps load_ff $load_ff commands [dict get $m commands] \
             sta_command "[file tail $sta] -no_init -no_splash -exit $sta_file" \
             mapped [dict get $m mapped] yosys_log [dict get $m yosys_log] sta_log $sta_log]]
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

# Markdown lines of mapping results, each with a pvt key: what was run, then one row a PVT.
# The results of the registered design follow in a table of their own.
proc ::shoal::mapping::report {all} {
    variable ignored_warnings

    # Split the registered runs from the others
    set results {}
    set registered {}
    foreach r $all {
        if {[dict exists $r kind] && [dict get $r kind] eq "registered"} {
            lappend registered $r
        } else {
            lappend results $r
        }
    }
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
    if {[llength $registered]} {
        lappend lines "" {*}[registered_report $registered [lmap r $results {dict get $r pvt}]]
    }
    return $lines
}

# Markdown lines of the registered runs: what was run, the clock period, one row a PVT and
# the reason of each run not made. Every PVT of the other table must have one run here.
proc ::shoal::mapping::registered_report {results pvts} {
    variable flop

    # Check the PVTs
    set have [lmap r $results {dict get $r pvt}]
    if {[llength $have] != [llength [lsort -unique $have]]} {
        error "mapping report: a PVT has two results of the registered design"
    }
    foreach pvt $pvts {
        if {$pvt ni $have} {
            error "mapping report: $pvt has no result of the registered design"
        }
    }
    foreach r $results {
        if {[dict get $r status] ni {mapped {not run}}} {
            error "mapping report: [dict get $r pvt] has the status '[dict get $r status]'"
        }
    }
    set first [lindex $results 0]
    set designs [lsort -unique [lmap r $results {shown [dict get $r design]}]]
    set bits [lsort -unique [lmap r $results {dict get $r register_bits}]]
    set periods [lsort -unique -real [lmap r $results {dict get $r period_ps}]]
    set clock [dict get $first clock]

    # Say what was run
    set lines {}
    lappend lines "Yosys mapped the registered design [join [lmap d $designs {string cat `$d`}] {, }] (top module\
        `[dict get $first top]`) with the same script and `dfflibmap -liberty FILE` before `abc`, so\
        that the flops become cells of the Liberty with an ff group before ABC maps the logic\
        between them. A run fails when the netlist keeps a flop of Yosys's own, when its count of\
        the Liberty's flops is not the design's [join $bits {, }] register bits, or on anything\
        that fails the design above; ABC prints the combinational warning here too, since Yosys\
        gives it only the logic between the flops. OpenSTA timed the netlist on a clock `$clock`\
        with input and output delays of 0 ps to it, the same input transition and load and a\
        clock transition equal to the input transition (`set_clock_transition`), and reported the clock's worst setup and hold paths with `report_checks -path_delay max` and\
        `-path_delay min`, each with `-path_group $clock`, so that no recovery or removal check of\
        the reset is among them. A Liberty without a flop fails the run, unless its header leaves\
        out $flop; then the run is not made and its row says so."
    lappend lines ""
    lappend lines "Clock period: [join [lmap p $periods {format %.6g $p}] {, }] ps, set as `period_ps` and\
        given to `create_clock -period \$period_ps` on port `$clock`."
    lappend lines ""

    # Tabulate each PVT
    lappend lines "| PVT | flops | gates | area um^2 | setup arrival ps | setup required ps | setup slack ps |\
        hold slack ps | setup start -> end | hold start -> end |"
    lappend lines "|---|---:|---:|---:|---:|---:|---:|---:|---|---|"
    set reasons {}
    foreach r $results {
        if {[dict get $r status] eq "not run"} {
            lappend lines "| [dict get $r pvt] |[string repeat { not run |} 9]"
            lappend reasons "Not run at [dict get $r pvt]: [dict get $r reason]."
            continue
        }
        lappend lines "| [dict get $r pvt] | [dict get $r flops] | [dict get $r gates] |\
            [format %.2f [dict get $r area]] | [format %.2f [dict get $r setup_arrival_ps]] |\
            [format %.2f [dict get $r setup_required_ps]] | [format %.2f [dict get $r setup_slack_ps]] |\
            [format %.2f [dict get $r hold_slack_ps]] |\
            [dict get $r setup_startpoint] -> [dict get $r setup_endpoint] |\
            [dict get $r hold_startpoint] -> [dict get $r hold_endpoint] |"
    }
    if {[llength $reasons]} {
        lappend lines "" {*}$reasons
    }
    return $lines
}
