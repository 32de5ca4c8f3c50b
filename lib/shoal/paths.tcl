# Timed paths

namespace eval ::shoal::paths {
    namespace export chain netlist report_path compare worst

    # The OpenSTA command; tests point it elsewhere
    variable sta sta
}

# One chain of a cell's arc: the spec's stages, end load and settling time
proc ::shoal::paths::chain {ctx arc} {
    lassign $arc related pin sense side
    set cell [dict get $ctx cell]
    set spec [::shoal::spec::get specs/char.spec [dict get $ctx grid] chain]
    foreach key {stages load_ff settle_ps} {
        if {![dict exists $spec $key]} {
            error "specs/char.spec: key 'cells/$cell/chain/$key' is missing"
        }
        set value [dict get $spec $key]
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "specs/char.spec: key 'cells/$cell/chain/$key' is '$value', not a positive number"
        }
    }
    set stages [dict get $spec stages]
    if {![string is integer -strict $stages] || $stages < 6} {
        error "specs/char.spec: key 'cells/$cell/chain/stages' is '$stages', not a whole number of at least 6"
    }
    if {$sense ni {positive_unate negative_unate}} {
        error "specs/cells.spec: $cell arc $related -> $pin is $sense; a chain needs a unate arc"
    }
    if {$related eq $pin} {
        error "specs/cells.spec: $cell arc $related -> $pin starts and ends on one pin"
    }
    set total [expr {$sense eq "negative_unate" && $stages % 2 ? "negative_unate" : "positive_unate"}]
    return [dict create cell $cell related $related pin $pin sense $sense side $side \
                stages $stages load_ff [dict get $spec load_ff] settle_ps [dict get $spec settle_ps] \
                total $total slew_ps [::shoal::pinload::middle_slew $ctx] \
                name chain_${cell}_${related}_$pin]
}

# Node between stage k and k+1; the chain runs from in to out
proc ::shoal::paths::node {chain k} {
    if {$k == 0} {
        return in
    }
    if {$k == [dict get $chain stages]} {
        return out
    }
    return n$k
}

# The ngspice deck of a chain
proc ::shoal::paths::deck {ctx chain} {
    set instances {}
    set sides {}
    for {set k 1} {$k <= [dict get $chain stages]} {incr k} {
        lassign [::shoal::char::connect $ctx [dict get $chain related] [node $chain [expr {$k - 1}]] \
                     [dict get $chain pin] [node $chain $k] [dict get $chain side] x${k}_] ports lines
        lappend instances "x$k $ports [dict get $chain cell]"
        if {$lines ne "* no side inputs"} {
            lappend sides $lines
        }
    }
    if {![llength $sides]} {
        set sides [list "* no side inputs"]
    }
    set timing [dict merge $ctx [dict create settle [dict merge [dict get $ctx settle] \
        [dict create settle_ps [dict get $chain settle_ps]]]]]
    set slots [dict merge [::shoal::char::timing $timing [dict get $chain slew_ps] [dict get $chain load_ff]] \
                   [dict remove [::shoal::char::edge_slots $ctx [dict get $chain total]] \
                        VS1_A VS2_A VS1_B VS2_B] [dict create \
        STAGES [dict get $chain stages] CELL [dict get $chain cell] \
        RELATED [dict get $chain related] PIN [dict get $chain pin] \
        SLEW_PS [format %.6g [dict get $chain slew_ps]] LOAD_FF [format %.6g [dict get $chain load_ff]] \
        MODELS [::shoal::deck::models [dict get $ctx process]] \
        TEMP [dict get $ctx temp] OPTIONS [dict get $ctx options] \
        VDD [dict get $ctx vdd] SIDE [join $sides \n] INSTANCES [join $instances \n] \
        LOAD [::shoal::char::si [dict get $chain load_ff] 1e-15]]]
    return [::shoal::deck::fill chain [::shoal::deck::template chain] $slots]
}

# ngspice's path delay in ps by input edge. An output that has not settled is an error.
proc ::shoal::paths::spice_delays {ctx chain m} {
    set vdd [dict get $ctx vdd]
    set pct [dict get $ctx settle settle_pct]
    set out [dict create]
    foreach edge {rise fall} {
        foreach name [list delay_$edge settle_$edge] {
            if {![dict exists $m $name]} {
                error "[dict get $chain name]: no measure $name"
            }
        }
        set final [::shoal::char::outdir [dict get $chain total] $edge]
        set rail [expr {$final eq "rise" ? $vdd : 0.0}]
        set v [dict get $m settle_$edge]
        if {abs($v - $rail) > $pct / 100.0 * $vdd} {
            error "[dict get $chain name]: output at $v V after the input's $edge edge, not within\
                $pct% of $rail V: lengthen chain settle_ps in specs/char.spec"
        }
        dict set out $edge [expr {[dict get $m delay_$edge] * 1e12}]
    }
    return $out
}

# The Verilog of a chain, side pins as ports that set_case_analysis holds
proc ::shoal::paths::netlist {ctx chain} {
    set cell [dict get $chain cell]
    set ports {in out}
    set cases {}
    dict for {port level} [dict get $chain side] {
        lappend ports side_$port
        lappend cases side_$port $level
    }
    set lines [list "// [dict get $chain name]: generated by SHOAL's timed-path check; do not edit" \
                   "module [dict get $chain name] ([join $ports {, }]);" \
                   "  input [join [lreplace $ports 1 1] {, }];" "  output out;"]
    set wires {}
    for {set k 1} {$k < [dict get $chain stages]} {incr k} {
        lappend wires n$k
    }
    lappend lines "  wire [join $wires {, }];"
    for {set k 1} {$k <= [dict get $chain stages]} {incr k} {
        set pins {}
        foreach port [dict get $ctx ports] {
            if {$port in {VDD VSS}} {
                continue
            }
            if {$port eq [dict get $chain related]} {
                lappend pins ".$port\([node $chain [expr {$k - 1}]]\)"
            } elseif {$port eq [dict get $chain pin]} {
                lappend pins ".$port\([node $chain $k]\)"
            } elseif {[dict exists $chain side $port]} {
                lappend pins ".$port\(side_$port\)"
            } else {
                lappend pins ".$port\(\)"
            }
        }
        lappend lines "  $cell x$k ([join $pins {, }]);"
    }
    lappend lines "endmodule"
    return [list "[join $lines \n]\n" $cases]
}

# The points of one path of report_checks -format full -fields {input_pins}: pin, edge
# and arrival in ps, then the data arrival time. A line that is neither, between the
# header rule and the arrival, is an error.
proc ::shoal::paths::report_path {text what} {
    set points {}
    set arrival {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp {^-+$} [string trim $line]]} {
                set inside 1
            }
            continue
        }
        if {[regexp {^\s*(-?[0-9.]+)\s+data arrival time\s*$} $line - arrival]} {
            break
        }
        if {[regexp {input external delay\s*$} $line]} {
            continue
        }
        if {![regexp {^\s*([-0-9. ]*?)\s*([v^])\s+(\S+)\s+\(([^)]*)\)\s*$} $line - numbers edge pin kind]} {
            error "$what: OpenSTA's report line '[string trim $line]' is not a path point"
        }
        if {[llength $numbers] < 2} {
            error "$what: OpenSTA's report line '[string trim $line]' has no delay and time"
        }
        set time [lindex $numbers end]
        if {![string is double -strict $time]} {
            error "$what: OpenSTA's report line '[string trim $line]' has time '$time'"
        }
        lappend points [list $pin [expr {$edge eq "^" ? "rise" : "fall"}] $time $kind]
    }
    if {$arrival eq {} || ![string is double -strict $arrival]} {
        error "$what: OpenSTA's report has no data arrival time"
    }
    if {![llength $points]} {
        error "$what: OpenSTA's report has no path points"
    }
    return [dict create points $points arrival $arrival]
}

# The pins and edges of the intended path: in, then each stage's related pin and pin
proc ::shoal::paths::intended {chain edge} {
    set out [list [list in $edge]]
    for {set k 1} {$k <= [dict get $chain stages]} {incr k} {
        lappend out [list x$k/[dict get $chain related] $edge]
        set edge [::shoal::char::outdir [dict get $chain sense] $edge]
        lappend out [list x$k/[dict get $chain pin] $edge]
    }
    lappend out [list out $edge]
    return $out
}

# A path that OpenSTA reports through another pin, cell or edge is an error
proc ::shoal::paths::check_arcs {chain edge path} {
    set seen {}
    foreach p [dict get $path points] {
        lassign $p pin point_edge - kind
        if {[string match */* $pin] && $kind ne [dict get $chain cell]} {
            error "[dict get $chain name] $edge: OpenSTA's path runs through $pin of $kind, not of [dict get $chain cell]"
        }
        lappend seen [list $pin $point_edge]
    }
    set want [intended $chain $edge]
    if {$seen ne $want} {
        for {set i 0} {$i < max([llength $seen], [llength $want])} {incr i} {
            if {[lindex $seen $i] ne [lindex $want $i]} {
                break
            }
        }
        error "[dict get $chain name] $edge: OpenSTA's path reaches '[lindex $seen $i]' where the\
            intended arc [dict get $chain related] -> [dict get $chain pin] of\
            [dict get $chain cell] gives '[lindex $want $i]'"
    }
}

# Run OpenSTA on a chain in its run folder and give the arrival by input edge
proc ::shoal::paths::sta_delays {ctx chain liberty dir} {
    variable sta
    file mkdir $dir
    lassign [netlist $ctx $chain] verilog cases
    set vfile [file join $dir [dict get $chain name].v]
    ::shoal::writefile $vfile $verilog
    set script [file join $dir run.tcl]
    ::shoal::writefile $script [join [list \
        [list set liberty [file normalize $liberty]] [list set verilog [file normalize $vfile]] \
        [list set top [dict get $chain name]] [list set slew_ps [dict get $chain slew_ps]] \
        [list set load_ff [dict get $chain load_ff]] [list set cases $cases] \
        [list source [::shoal::path sta chain.tcl]]] \n]\n
    set log [file join $dir sta.log]
    if {[catch {exec $sta -no_init -no_splash -exit $script >& $log} message]} {
        error "[dict get $chain name]: OpenSTA failed ($message); see $log"
    }
    set text [::shoal::readfile $log]
    foreach line [split $text \n] {
        if {[regexp {^(Error|Warning)\y} $line]} {
            error "[dict get $chain name]: OpenSTA says '[string trim $line]'; see $log"
        }
    }
    set out [dict create]
    foreach edge {rise fall} next {fall end} {
        if {![regexp "shoal path $edge\n(.*?)shoal path $next" $text - section]} {
            error "[dict get $chain name]: OpenSTA's log $log has no $edge section"
        }
        set path [report_path $section "[dict get $chain name] $edge"]
        check_arcs $chain $edge $path
        dict set out $edge [dict get $path arrival]
    }
    return $out
}

# Compare OpenSTA's path delays with ngspice's, one row a chain and input edge
proc ::shoal::paths::compare {chain sta spice} {
    set rows {}
    foreach edge {rise fall} {
        foreach d [list $sta $spice] {
            if {![dict exists $d $edge] || ![string is double -strict [dict get $d $edge]]} {
                error "[dict get $chain name] $edge: no delay to compare"
            }
        }
        set s [dict get $spice $edge]
        if {$s <= 0} {
            error "[dict get $chain name] $edge: ngspice's delay $s ps is not positive"
        }
        set a [dict get $sta $edge]
        lappend rows [dict create chain [dict get $chain name] cell [dict get $chain cell] \
            arc "[dict get $chain related] -> [dict get $chain pin]" edge $edge \
            sta_ps $a spice_ps $s error_pct [expr {($a - $s) / double($s) * 100.0}]]
    }
    return $rows
}

# Judge path rows: each passes when its error lies within the limit in size
proc ::shoal::paths::judge {rows limit} {
    set out {}
    foreach row $rows {
        set error [dict get $row error_pct]
        if {![string is double -strict $error] || $error != $error} {
            error "[dict get $row chain] [dict get $row edge]: error '$error' is not a number"
        }
        dict set row pass [expr {abs($error) <= $limit}]
        lappend out $row
    }
    return $out
}

# The row whose error is largest in size
proc ::shoal::paths::worst {rows} {
    if {![llength $rows]} {
        error "no timed path to judge"
    }
    return [::shoal::largest $rows error_pct]
}

# Time every arc of a cell as a chain at one PVT: one ngspice batch, then OpenSTA chain
# by chain in its own run folder
proc ::shoal::paths::cell {pvt cell liberty dir} {
    set ctx [::shoal::char::context $pvt $cell]
    set chains {}
    set jobs [dict create]
    foreach arc [dict get $ctx cellspec arcs] {
        set chain [chain $ctx $arc]
        lappend chains $chain
        dict set jobs [dict get $chain name]_$pvt [deck $ctx $chain]
    }
    set res [::shoal::char::simulate $jobs "$cell chains at $pvt"]
    set rows {}
    foreach chain $chains {
        set spice [spice_delays $ctx $chain [dict get $res [dict get $chain name]_$pvt]]
        set sta [sta_delays $ctx $chain $liberty [file join $dir $pvt [dict get $chain name]]]
        lappend rows {*}[compare $chain $sta $spice]
    }
    return $rows
}
