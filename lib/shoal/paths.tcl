# Timed paths

namespace eval ::shoal::paths {
    namespace export chain netlist report_path compare worst

    # The OpenSTA command; tests point it elsewhere
    variable sta sta
}

# One chain of a cell's arc: the spec's stages, end load and settling time. Above fanout
# one, the stages, loads and settling time are those of fanout_chains in specs/char.spec,
# and a wire in fF, where given, replaces its wire_ff.
proc ::shoal::paths::chain {ctx arc {fanout 1} {wire {}}} {
    lassign $arc related pin sense side
    set cell [dict get $ctx cell]
    set spec [::shoal::spec::get specs/char.spec [dict get $ctx grid] chain]
    if {![::shoal::spec::whole $fanout] || $fanout < 1} {
        error "$cell chain: fanout '$fanout' is not a whole number of at least 1"
    }
    if {$wire ne {} && $fanout == 1} {
        error "$cell chain: a wire of $wire fF is given at fanout 1, which has no nets to load"
    }
    if {$wire ne {} && ([catch {::shoal::spec::numbers specs/char.spec cells/$cell/chain/fanouts $wire -one}]
                        || $wire < 0)} {
        error "$cell chain: wire '$wire' is not a number of fF of at least 0"
    }
    if {$fanout > 1} {
        set spec [fanout_spec $fanout]
    }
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
    if {![::shoal::spec::whole $stages] || $stages < 6} {
        error "specs/char.spec: key 'cells/$cell/chain/stages' is '$stages', not a whole number of at least 6"
    }
    if {$sense ni {positive_unate negative_unate}} {
        error "specs/cells.spec: $cell arc $related -> $pin is $sense; a chain needs a unate arc"
    }
    if {$related eq $pin} {
        error "specs/cells.spec: $cell arc $related -> $pin starts and ends on one pin"
    }
    set total [expr {$sense eq "negative_unate" && $stages % 2 ? "negative_unate" : "positive_unate"}]
    set out [dict create cell $cell related $related pin $pin sense $sense side $side \
                 stages $stages load_ff [dict get $spec load_ff] settle_ps [dict get $spec settle_ps] \
                 total $total slew_ps [::shoal::pinload::middle_slew $ctx] \
                 name chain_${cell}_${related}_$pin fanout 1]
    if {$fanout > 1} {
        dict set out fanout $fanout
        dict set out side_load_ff [dict get $spec side_load_ff]
        dict set out wire_ff [dict get $spec wire_ff]
        dict set out name chain_${cell}_${related}_${pin}_fanout$fanout
    }
    if {$wire ne {}} {
        dict set out wire_ff $wire
        dict append out name _wire[string map {. p} [format %.6g $wire]]
    }
    return $out
}

# The chain settings above fanout one: fanout_chains of specs/char.spec, with the end load
# of fanout side loads
proc ::shoal::paths::fanout_spec {fanout} {
    set sf specs/char.spec
    set spec [::shoal::spec::get $sf [::shoal::spec::read [::shoal::path specs char.spec]] fanout_chains]
    foreach key {stages side_load_ff wire_ff settle_ps settle_ps_per_fanout} {
        if {![dict exists $spec $key]} {
            error "$sf: key 'fanout_chains/$key' is missing"
        }
    }
    foreach key {stages side_load_ff settle_ps} {
        ::shoal::spec::numbers $sf fanout_chains/$key [dict get $spec $key] -one -positive
    }
    set stages [dict get $spec stages]
    if {![::shoal::spec::whole $stages] || $stages < 6} {
        error "$sf: key 'fanout_chains/stages' is '$stages', not a whole number of at least 6"
    }

    # Take a wire of 0 fF, which leaves the nets to the receivers alone
    set wire [::shoal::spec::numbers $sf fanout_chains/wire_ff [dict get $spec wire_ff] -one]
    if {$wire < 0} {
        error "$sf: key 'fanout_chains/wire_ff' is '$wire', not 0 or more"
    }
    dict set spec load_ff [expr {$fanout * [dict get $spec side_load_ff]}]

    # Lengthen the settling time with the fanout
    set per [::shoal::spec::numbers $sf fanout_chains/settle_ps_per_fanout [dict get $spec settle_ps_per_fanout] -one]
    if {$per < 0} {
        error "$sf: key 'fanout_chains/settle_ps_per_fanout' is '$per', not 0 or more"
    }
    dict set spec settle_ps [expr {[dict get $spec settle_ps] + $per * $fanout}]
    return $spec
}

# The fanouts a cell's chains are timed at, as {fanout wire}: 1, the spec's chain fanouts,
# each a fanout or a fanout and its wire in fF, and the Liberty's max_fanout where given and
# not yet among them, in order of fanout. A wire of {} is fanout_chains' wire_ff.
proc ::shoal::paths::fanouts {ctx {limit {}}} {
    set key "specs/char.spec: key 'cells/[dict get $ctx cell]/chain/fanouts'"
    set out {{1 {}}}
    set entries [expr {[dict exists $ctx grid chain fanouts] ? [dict get $ctx grid chain fanouts] : {}}]
    foreach entry $entries {
        if {[catch {llength $entry} count] || $count < 1 || $count > 2} {
            error "$key holds '$entry', not a fanout or a fanout and its wire in fF"
        }
        lassign $entry fanout wire
        if {![::shoal::spec::whole $fanout] || $fanout < 2} {
            error "$key holds '$fanout', not a whole number of at least 2"
        }
        if {$count == 2} {
            set wire [::shoal::spec::numbers specs/char.spec cells/[dict get $ctx cell]/chain/fanouts $wire -one]
            if {$wire < 0} {
                error "$key gives fanout $fanout a wire of '$wire' fF, not 0 or more"
            }
        }
        if {[list $fanout $wire] in $out} {
            error "$key holds [string trim "$fanout $wire"] twice"
        }
        lappend out [list $fanout $wire]
    }

    # Time the chain at the Liberty's limit
    if {$limit ne {}} {
        if {![::shoal::spec::whole $limit] || $limit < 1} {
            error "[dict get $ctx cell]: max_fanout '$limit' is not a whole number of at least 1"
        }
        if {[list $limit {}] ni $out} {
            lappend out [list $limit {}]
        }
    }
    return [lsort -integer -index 0 $out]
}

# The side receivers of a chain above fanout one: each net between two stages carries
# fanout-1 copies of the cell beside the next stage, each from the related pin and loaded
# by side_load_ff, as {net instance output}
proc ::shoal::paths::side_receivers {chain} {
    set out {}
    for {set k 1} {$k < [dict get $chain stages]} {incr k} {
        for {set j 1} {$j < [dict get $chain fanout]} {incr j} {
            lappend out [list n$k s${k}_$j s${k}_${j}_out]
        }
    }
    return $out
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

    # Load each net between stages with the side receivers and the wire
    foreach receiver [side_receivers $chain] {
        lassign $receiver net instance output
        lassign [::shoal::char::connect $ctx [dict get $chain related] $net \
                     [dict get $chain pin] $output [dict get $chain side] ${instance}_] ports lines
        lappend instances "x$instance $ports [dict get $chain cell]" \
            "c$instance $output 0 [::shoal::char::si [dict get $chain side_load_ff] 1e-15]"
        if {$lines ne "* no side inputs"} {
            lappend sides $lines
        }
    }
    if {[dict get $chain fanout] > 1 && [dict get $chain wire_ff] > 0} {
        for {set k 1} {$k < [dict get $chain stages]} {incr k} {
            lappend instances "cwire$k n$k 0 [::shoal::char::si [dict get $chain wire_ff] 1e-15]"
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
    set out [dict create]
    foreach edge {rise fall} {
        foreach name [list delay_$edge settle_$edge] {
            if {![dict exists $m $name]} {
                error "[dict get $chain name]: no measure $name"
            }
        }
        set v [dict get $m settle_$edge]
        ::shoal::char::settled $ctx $v [::shoal::char::outdir [dict get $chain total] $edge] \
            "[dict get $chain name]: output at $v V after the input's $edge edge" "chain settle_ps"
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
    set receivers [side_receivers $chain]
    foreach receiver $receivers {
        lappend wires [lindex $receiver 2]
    }
    lappend lines "  wire [join $wires {, }];"
    set instances {}
    for {set k 1} {$k <= [dict get $chain stages]} {incr k} {
        lappend instances [list x$k [node $chain [expr {$k - 1}]] [node $chain $k]]
    }
    lappend instances {*}[lmap receiver $receivers {list [lindex $receiver 1] [lindex $receiver 0] [lindex $receiver 2]}]
    foreach instance $instances {
        lassign $instance name input output
        set pins {}
        foreach port [dict get $ctx ports] {
            if {$port in {VDD VSS}} {
                continue
            }
            if {$port eq [dict get $chain related]} {
                lappend pins ".$port\($input\)"
            } elseif {$port eq [dict get $chain pin]} {
                lappend pins ".$port\($output\)"
            } elseif {[dict exists $chain side $port]} {
                lappend pins ".$port\(side_$port\)"
            } else {
                lappend pins ".$port\(\)"
            }
        }
        lappend lines "  $cell $name ([join $pins {, }]);"
    }
    lappend lines "endmodule"
    return [list "[join $lines \n]\n" $cases]
}

# The loads OpenSTA sets on a chain's nets: each side receiver's output and, above fanout
# one, the wire of each net between stages, as {net fF}
proc ::shoal::paths::net_loads {chain} {
    set out {}
    if {[dict get $chain fanout] == 1} {
        return $out
    }
    foreach receiver [side_receivers $chain] {
        lappend out [lindex $receiver 2] [dict get $chain side_load_ff]
    }
    if {[dict get $chain wire_ff] > 0} {
        for {set k 1} {$k < [dict get $chain stages]} {incr k} {
            lappend out n$k [dict get $chain wire_ff]
        }
    }
    return $out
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
        [list set net_loads [net_loads $chain]] \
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
    if {![regexp "shoal fanout\n(.*?)shoal fanout end" $text - section]} {
        error "[dict get $chain name]: OpenSTA's log $log has no max_fanout section"
    }
    dict set out violations [fanout_violations $section "[dict get $chain name] max_fanout"]
    return $out
}

# The pins of report_check_types -max_fanout -violators, as {pin limit fanout}. A line that
# is neither a header nor a violation is an error.
proc ::shoal::paths::fanout_violations {text what} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line in {{} {max fanout}} || [regexp {^-+$} $line]
            || [regexp {^Pin\s+Limit\s+Fanout\s+Slack$} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+(?:-?[0-9.]+\s+)?\(VIOLATED\)$} $line - pin limit fanout]
            || ![string is double -strict $limit] || ![string is double -strict $fanout]} {
            error "$what: OpenSTA's report line '$line' is not a max_fanout violation"
        }
        lappend out [list $pin $limit $fanout]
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
            fanout [expr {[dict exists $chain fanout] ? [dict get $chain fanout] : 1}] \
            wire_ff [expr {[dict exists $chain wire_ff] ? [dict get $chain wire_ff] : {}}] \
            stages [dict get $chain stages] pin [dict get $chain pin] \
            max_fanout [expr {[dict exists $chain max_fanout] ? [dict get $chain max_fanout] : {}}] \
            violations [expr {[dict exists $sta violations] ? [dict get $sta violations] : {}}] \
            sta_ps $a spice_ps $s error_pct [expr {($a - $s) / double($s) * 100.0}]]
    }
    return $rows
}

# Judge path rows. A chain within the Liberty's max_fanout, or of a Liberty without one,
# passes when OpenSTA reports no max_fanout violation and its error lies within the limit in
# size. A chain above it passes only when OpenSTA reports each stage that drives a net, and
# only those, at the chain's fanout over that limit, since the Liberty then bars the path.
proc ::shoal::paths::judge {rows limit} {
    set out {}
    foreach row $rows {
        set error [dict get $row error_pct]
        if {![string is double -strict $error] || $error != $error} {
            error "[dict get $row chain] [dict get $row edge]: error '$error' is not a number"
        }
        foreach key {fanout max_fanout violations stages pin} {
            if {![dict exists $row $key]} {
                error "[dict get $row chain] [dict get $row edge]: no $key to judge by"
            }
        }
        set max [dict get $row max_fanout]
        set fanout [dict get $row fanout]
        set above [expr {$max ne {} && $fanout > $max}]
        set violations [dict get $row violations]
        set barred 0
        if {$above} {
            set want {}
            for {set k 1} {$k < [dict get $row stages]} {incr k} {
                lappend want x$k/[dict get $row pin]
            }
            set pins [lsort -unique [lmap v $violations {lindex $v 0}]]
            set barred [expr {[llength $violations] == [llength $want]
                              && [lsort $pins] eq [lsort $want]}]
            foreach v $violations {
                lassign $v - l f
                if {$l != $max || $f != $fanout} {
                    set barred 0
                }
            }
        }
        dict set row barred $barred
        dict set row pass [expr {$above ? $barred : ![llength $violations] && abs($error) <= $limit}]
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

# The side state a chain holds: the spec's chain side for the related pin, else the first.
# OpenSTA merges the slews of every arc of a pin whatever the case analysis, so a chain of a
# faster state than the default's is timed slow; the spec names the slowest state instead.
proc ::shoal::paths::state {ctx states} {
    lassign [lindex $states 0] related
    set cell [dict get $ctx cell]
    if {![dict exists $ctx grid chain side $related]} {
        return [lindex $states 0]
    }
    set want [lsort -stride 2 [dict get $ctx grid chain side $related]]
    foreach arc $states {
        if {[lsort -stride 2 [lindex $arc 3]] eq $want} {
            return $arc
        }
    }
    error "specs/char.spec: key 'cells/$cell/chain/side/$related' is '[dict get $ctx grid chain side $related]', not a side state of $cell's arc from $related"
}

# Time every arc of a cell as a chain at one PVT, each in the side state that state picks,
# and the first arc also at the spec's fanouts: one ngspice batch, then OpenSTA chain by
# chain in its own run folder
proc ::shoal::paths::cell {pvt cell liberty dir} {
    set ctx [::shoal::char::context $pvt $cell]

    # Skip a flip-flop, since a chain of one cell type times combinational arcs
    if {[::shoal::pinload::sequential $ctx]} {
        puts "paths: $cell is sequential; no chain"
        return {}
    }
    set text [::shoal::readfile $liberty]
    set present [::shoal::liberty::arcs $text $liberty]
    set outputs [::shoal::liberty::pincaps $text $liberty output]
    set chains {}
    set jobs [dict create]
    set index 0
    foreach states [::shoal::char::groups $cell [dict get $ctx cellspec arcs]] {
        lassign [lindex $states 0] related pin
        set first [expr {[incr index] == 1}]

        # Leave out an arc the Liberty left out, which its report and the pending list name
        if {[list $cell $related $pin] ni $present} {
            puts "paths: $cell $related -> $pin is not in $liberty; no chain"
            if {$first && [llength [fanouts $ctx]] > 1} {
                puts "paths: $cell is timed at no fanout above 1, since its first arc is left out"
            }
            continue
        }

        # Time the first arc at every fanout of the spec and at the Liberty's max_fanout,
        # the others at fanout one
        set max {}
        if {[dict exists $outputs $cell/$pin max_fanout]} {
            set max [dict get $outputs $cell/$pin max_fanout]
        }
        foreach entry [expr {$first ? [fanouts $ctx $max] : {{1 {}}}}] {
            set chain [chain $ctx [state $ctx $states] {*}$entry]
            dict set chain max_fanout $max
            lappend chains $chain
            dict set jobs [dict get $chain name]_$pvt [deck $ctx $chain]
        }
    }
    if {![dict size $jobs]} {
        return {}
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
