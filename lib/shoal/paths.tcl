# Timed paths

namespace eval ::shoal::paths {
    namespace export chain netlist report_path compare worst

    # The OpenSTA command; tests point it elsewhere
    variable sta sta
}

# One chain of a cell's arc: the spec's stages, end load and settling time. Above fanout
# one, the stages, loads and settling time are those of fanout_chains in specs/char.spec,
# a wire in fF, where given, replaces its wire_ff, and a receiver cell/pin, where given,
# replaces the copies of the cell on each net.
proc ::shoal::paths::chain {ctx arc {fanout 1} {wire {}} {receiver {}}} {
    lassign $arc related pin sense side
    set cell [dict get $ctx cell]
    set spec [::shoal::spec::get specs/char.spec [dict get $ctx grid] chain]
    if {![::shoal::spec::whole $fanout] || $fanout < 1} {
        error "$cell chain: fanout '$fanout' is not a whole number of at least 1"
    }
    if {$wire ne {} && $fanout == 1} {
        error "$cell chain: a wire of $wire fF is given at fanout 1, which has no nets to load"
    }
    if {$receiver ne {} && $fanout == 1} {
        error "$cell chain: a receiver $receiver is given at fanout 1, which has no side receivers"
    }
    if {$wire ne {} && ([catch {::shoal::spec::numbers specs/char.spec cells/$cell/chain/fanouts $wire -one}]
                        || $wire < 0)} {
        error "$cell chain: wire '$wire' is not a number of fF of at least 0"
    }
    if {$fanout > 1} {
        set spec [fanout_spec $fanout [expr {$receiver ne {}}]]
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
    set out [dict create kind chain cell $cell stage_cell $cell related $related pin $pin sense $sense side $side \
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
    if {$receiver ne {}} {
        dict set out receiver [receiver [dict get $ctx pvt] $receiver]
        dict append out name _into_[string map {/ _} $receiver]
    }
    return $out
}

# A side receiver named cell/pin: the pin, the output its first arc drives and that arc's
# side levels, or for a flip-flop its first output and the levels of cells.spec's sides,
# and the cell's other outputs
proc ::shoal::paths::receiver {pvt name} {
    if {![regexp {^([A-Za-z0-9_]+)/([A-Za-z0-9_]+)$} $name - cell pin]} {
        error "receiver '$name' is not cell/pin"
    }
    set rctx [::shoal::char::context $pvt $cell]
    set spec [dict get $rctx cellspec]
    if {$pin ni [dict get $spec inputs]} {
        error "specs/cells.spec: $cell has no input $pin"
    }
    set outputs [dict keys [dict get $spec outputs]]
    if {[::shoal::pinload::sequential $rctx]} {
        if {![dict exists $spec sides $pin]} {
            error "specs/cells.spec: $cell gives input $pin no side levels"
        }
        set side [dict get $spec sides $pin]
        set output [lindex $outputs 0]
    } else {
        lassign [::shoal::pinload::receiver_arc $rctx $pin] - output - side
    }
    return [dict create name $name cell $cell pin $pin output $output side $side \
                others [lsearch -all -inline -not -exact $outputs $output]]
}

# The chain settings above fanout one: fanout_chains of specs/char.spec, with the end load
# of fanout side loads. A chain into another cell's receivers settles for
# receiver_settle_ps_per_fanout a fanout.
proc ::shoal::paths::fanout_spec {fanout {into 0}} {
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
    set key [expr {$into ? "receiver_settle_ps_per_fanout" : "settle_ps_per_fanout"}]
    if {![dict exists $spec $key]} {
        error "$sf: key 'fanout_chains/$key' is missing"
    }
    set per [::shoal::spec::numbers $sf fanout_chains/$key [dict get $spec $key] -one]
    if {$per < 0} {
        error "$sf: key 'fanout_chains/$key' is '$per', not 0 or more"
    }
    dict set spec settle_ps [expr {[dict get $spec settle_ps] + $per * $fanout}]
    return $spec
}

# The fanouts a cell's chains are timed at, as {fanout wire receiver}: 1, the spec's chain
# fanouts, each a fanout, a fanout and its wire in fF, or those and a receiver cell/pin, and
# the Liberty's max_fanout where given, with copies of the cell and, from 2 up, into each of
# the worst receivers, each where not yet among them, in order of fanout. A wire of {} is
# fanout_chains' wire_ff, and a receiver of {} the copies.
proc ::shoal::paths::fanouts {ctx {limit {}} {worst {}}} {
    set key "specs/char.spec: key 'cells/[dict get $ctx cell]/chain/fanouts'"
    set out {{1 {} {}}}
    set entries [expr {[dict exists $ctx grid chain fanouts] ? [dict get $ctx grid chain fanouts] : {}}]
    foreach entry $entries {
        if {[catch {llength $entry} count] || $count < 1 || $count > 3} {
            error "$key holds '$entry', not a fanout, a fanout and its wire in fF, or those and a receiver"
        }
        lassign $entry fanout wire receiver
        if {![::shoal::spec::whole $fanout] || $fanout < 2} {
            error "$key holds '$fanout', not a whole number of at least 2"
        }
        if {$count >= 2 && $wire ne {}} {
            set wire [::shoal::spec::numbers specs/char.spec cells/[dict get $ctx cell]/chain/fanouts $wire -one]
            if {$wire < 0} {
                error "$key gives fanout $fanout a wire of '$wire' fF, not 0 or more"
            }
        }
        if {$count == 3 && ![regexp {^[A-Za-z0-9_]+/[A-Za-z0-9_]+$} $receiver]} {
            error "$key gives fanout $fanout the receiver '$receiver', not cell/pin"
        }
        if {[list $fanout $wire $receiver] in $out} {
            error "$key holds '$entry' twice"
        }
        lappend out [list $fanout $wire $receiver]
    }

    # Time the chain at the Liberty's limit
    if {$limit ne {}} {
        if {![::shoal::spec::whole $limit] || $limit < 1} {
            error "[dict get $ctx cell]: max_fanout '$limit' is not a whole number of at least 1"
        }
        foreach receiver [list {} {*}[expr {$limit >= 2 ? $worst : {}}]] {
            if {[list $limit {} $receiver] ni $out} {
                lappend out [list $limit {} $receiver]
            }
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

# The side receivers' context, pin, output, side levels and other outputs: the chain's
# receiver, else copies of the cell from the chain's related pin
proc ::shoal::paths::side_cell {ctx chain} {
    if {![dict exists $chain receiver]} {
        return [list $ctx [dict get $chain related] [dict get $chain pin] [dict get $chain side] {}]
    }
    set r [dict get $chain receiver]
    return [list [::shoal::char::context [dict get $ctx pvt] [dict get $r cell]] [dict get $r pin] \
                [dict get $r output] [dict get $r side] [dict get $r others]]
}

# The deck lines of side receivers {net instance output} of one cell, given as side_cell
# gives it: each instance with its output and other outputs loaded by load_ff, and the
# sources of its side inputs, as {instances sides}
proc ::shoal::paths::receiver_instances {side receivers load_ff} {
    lassign $side rctx rpin rout rside others
    set cap [::shoal::char::si $load_ff 1e-15]
    set instances {}
    set sides {}
    foreach receiver $receivers {
        lassign $receiver net instance output
        lassign [::shoal::char::connect $rctx $rpin $net $rout $output $rside ${instance}_] ports lines
        lappend instances "x$instance $ports [dict get $rctx cell]" "c$instance $output 0 $cap"
        foreach port $others {
            lappend instances "c${instance}_$port ${instance}_open_$port 0 $cap"
        }
        if {$lines ne "* no side inputs"} {
            lappend sides $lines
        }
    }
    return [list $instances $sides]
}

# Whether a chain is a flip-flop's path
proc ::shoal::paths::flop {chain} {
    return [expr {[dict exists $chain kind] && [dict get $chain kind] eq "flop"}]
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
    if {[flop $chain]} {
        return [flop_deck $ctx $chain]
    }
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
    if {[dict get $chain fanout] > 1} {
        lassign [receiver_instances [side_cell $ctx $chain] [side_receivers $chain] \
                     [dict get $chain side_load_ff]] more lines
        lappend instances {*}$more
        lappend sides {*}$lines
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
    if {[flop $chain]} {
        return [flop_netlist $ctx $chain]
    }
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
    lassign [side_cell $ctx $chain] rctx rpin rout - others
    foreach receiver $receivers {
        lappend wires [lindex $receiver 2]
        foreach port $others {
            lappend wires [lindex $receiver 1]_open_$port
        }
    }
    lappend lines "  wire [join $wires {, }];"
    for {set k 1} {$k <= [dict get $chain stages]} {incr k} {
        lappend lines [instance $ctx x$k [dict get $chain related] [node $chain [expr {$k - 1}]] \
                           [dict get $chain pin] [node $chain $k] [dict get $chain side]]
    }

    # Hold a copy's side pins as the stages', and leave another cell's open, since its pin
    # capacitances hold in every state
    foreach receiver $receivers {
        lassign $receiver net name output
        if {[dict exists $chain receiver]} {
            lappend lines [instance $rctx $name $rpin $net $rout $output {} ${name}_open_]
        } else {
            lappend lines [instance $ctx $name [dict get $chain related] $net [dict get $chain pin] \
                               $output [dict get $chain side]]
        }
    }
    lappend lines "endmodule"
    return [list "[join $lines \n]\n" $cases]
}

# The loads OpenSTA sets on a flop path: the other output, and above fanout one each side
# receiver's outputs and the wire of the output's net
proc ::shoal::paths::flop_loads {chain} {
    set out [list other [dict get $chain side_load_ff]]
    set others [expr {[dict exists $chain receiver] ? [dict get $chain receiver others] : {}}]
    foreach receiver [flop_receivers $chain] {
        lappend out [lindex $receiver 2] [dict get $chain side_load_ff]
        foreach port $others {
            lappend out [lindex $receiver 1]_open_$port [dict get $chain side_load_ff]
        }
    }
    if {[dict get $chain fanout] > 1 && [dict get $chain wire_ff] > 0} {
        lappend out n0 [dict get $chain wire_ff]
    }
    return $out
}

# One Verilog instance: input and output on their nets, side pins on their ports, other
# outputs on nets of the prefix where one is given, the rest open
proc ::shoal::paths::instance {ctx name related input pin output side {prefix {}}} {
    set pins {}
    foreach port [dict get $ctx ports] {
        if {$port in {VDD VSS}} {
            continue
        }
        if {$port eq $related} {
            lappend pins ".$port\($input\)"
        } elseif {$port eq $pin} {
            lappend pins ".$port\($output\)"
        } elseif {[dict exists $side $port]} {
            lappend pins ".$port\(side_$port\)"
        } elseif {$prefix ne {} && [dict exists $ctx cellspec outputs $port]} {
            lappend pins ".$port\(${prefix}$port\)"
        } else {
            lappend pins ".$port\(\)"
        }
    }
    return "  [dict get $ctx cell] $name ([join $pins {, }]);"
}

# The loads OpenSTA sets on a chain's nets: each side receiver's output and, above fanout
# one, the wire of each net between stages, as {net fF}
proc ::shoal::paths::net_loads {chain} {
    set out {}
    if {[flop $chain]} {
        return [flop_loads $chain]
    }
    if {[dict get $chain fanout] == 1} {
        return $out
    }
    set others [expr {[dict exists $chain receiver] ? [dict get $chain receiver others] : {}}]
    foreach receiver [side_receivers $chain] {
        lappend out [lindex $receiver 2] [dict get $chain side_load_ff]
        foreach port $others {
            lappend out [lindex $receiver 1]_open_$port [dict get $chain side_load_ff]
        }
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
        if {[regexp {input external delay\s*$} $line]
            || [regexp {^\s*(-?[0-9.]+\s+)*clock (\S+ \((rise|fall) edge\)|network delay \(ideal\))\s*$} $line]} {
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

# The pins and edges of the intended path: in, then each stage's related pin and pin. A
# flop path starts at the flop's rising CLK and its output's edge, then the followers.
proc ::shoal::paths::intended {chain edge} {
    if {[flop $chain]} {
        set out [list [list ff/CLK rise] [list ff/[dict get $chain pin] $edge]]
        lassign [dict get $chain follower] frelated fpin fsense
        for {set k 1} {$k <= [dict get $chain stages]} {incr k} {
            lappend out [list x$k/$frelated $edge]
            set edge [::shoal::char::outdir $fsense $edge]
            lappend out [list x$k/$fpin $edge]
        }
        lappend out [list out $edge]
        return $out
    }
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
        set want_kind [expr {[string match ff/* $pin] || ![dict exists $chain stage_cell]
                             ? [dict get $chain cell] : [dict get $chain stage_cell]}]
        if {[string match */* $pin] && $kind ne $want_kind} {
            error "[dict get $chain name] $edge: OpenSTA's path runs through $pin of $kind, not of $want_kind"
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
        [list set net_loads [net_loads $chain]] [list set output [dict get $chain pin]] \
        [list set kind [expr {[flop $chain] ? "flop" : "chain"}]] \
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

# Compare OpenSTA's path delays with ngspice's, one row a chain and input edge. A chain
# above its max_fanout may come without ngspice's delays, and its row then has none.
proc ::shoal::paths::compare {chain sta spice} {
    set rows {}
    foreach edge {rise fall} {
        set checked [expr {$spice eq {} && [above $chain] ? [list $sta] : [list $sta $spice]}]
        foreach d $checked {
            if {![dict exists $d $edge] || ![string is double -strict [dict get $d $edge]]} {
                error "[dict get $chain name] $edge: no delay to compare"
            }
        }
        set a [dict get $sta $edge]
        set s {}
        set error {}
        if {[llength $checked] == 2} {
            set s [dict get $spice $edge]
            if {$s <= 0} {
                error "[dict get $chain name] $edge: ngspice's delay $s ps is not positive"
            }
            set error [expr {($a - $s) / double($s) * 100.0}]
        }
        lappend rows [dict create chain [dict get $chain name] cell [dict get $chain cell] \
            arc "[dict get $chain related] -> [dict get $chain pin]" edge $edge \
            fanout [expr {[dict exists $chain fanout] ? [dict get $chain fanout] : 1}] \
            wire_ff [expr {[dict exists $chain wire_ff] ? [dict get $chain wire_ff] : {}}] \
            stages [dict get $chain stages] pin [dict get $chain pin] \
            max_fanout [expr {[dict exists $chain max_fanout] ? [dict get $chain max_fanout] : {}}] \
            receiver [expr {[dict exists $chain receiver] ? [dict get $chain receiver name] : {}}] \
            loaded [loaded $chain] \
            violations [expr {[dict exists $sta violations] ? [dict get $sta violations] : {}}] \
            sta_ps $a spice_ps $s error_pct $error]
    }
    return $rows
}

# The pins that drive a net of the chain's fanout: each stage but the last, or the flop
proc ::shoal::paths::loaded {chain} {
    if {[flop $chain]} {
        return [list ff/[dict get $chain pin]]
    }
    set out {}
    for {set k 1} {$k < [dict get $chain stages]} {incr k} {
        lappend out x$k/[dict get $chain pin]
    }
    return $out
}

# Judge path rows. A chain within the Liberty's max_fanout, or of a Liberty without one,
# passes when OpenSTA reports no max_fanout violation and its error lies within the limit in
# size. A chain above it passes only when OpenSTA reports each pin that drives a net of the
# chain's fanout, and only those, over that limit, since the Liberty then bars the path; its
# error may be missing.
proc ::shoal::paths::judge {rows limit} {
    set out {}
    foreach row $rows {
        foreach key {fanout max_fanout violations loaded} {
            if {![dict exists $row $key]} {
                error "[dict get $row chain] [dict get $row edge]: no $key to judge by"
            }
        }
        set max [dict get $row max_fanout]
        set fanout [dict get $row fanout]
        set above [expr {$max ne {} && $fanout > $max}]
        set error [dict get $row error_pct]
        if {!($above && $error eq {}) && (![string is double -strict $error] || $error != $error)} {
            error "[dict get $row chain] [dict get $row edge]: error '$error' is not a number"
        }
        set violations [dict get $row violations]
        set barred 0
        if {$above} {
            set want [dict get $row loaded]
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
# and the first arc also at the spec's fanouts and at the Liberty's max_fanout, with copies
# and into each of the worst receivers named: one ngspice batch, then OpenSTA chain by
# chain in its own run folder. A flip-flop's outputs are timed from CLK instead.
proc ::shoal::paths::cell {pvt cell liberty dir {worst {}}} {
    set ctx [::shoal::char::context $pvt $cell]
    set text [::shoal::readfile $liberty]
    set present [::shoal::liberty::arcs $text $liberty]
    set outputs [::shoal::liberty::pincaps $text $liberty output]
    set chains {}
    if {[::shoal::pinload::sequential $ctx]} {
        set chains [flop_paths $ctx $present $outputs $liberty $worst]
    }
    set index 0
    foreach states [expr {[llength $chains] ? {} : [::shoal::char::groups $cell [dict get $ctx cellspec arcs]]}] {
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
        set into [expr {$max eq {} || $max < 2 ? {} : [lsearch -all -inline -not -exact $worst $cell/$related]}]
        foreach entry [expr {$first ? [fanouts $ctx $max $into] : {{1 {} {}}}}] {
            set chain [chain $ctx [state $ctx $states] {*}$entry]
            dict set chain max_fanout $max
            lappend chains $chain
        }
    }
    if {![llength $chains]} {
        return {}
    }

    # Simulate only the chains the Liberty allows, since a chain above max_fanout passes on
    # OpenSTA's bar alone
    set jobs [dict create]
    foreach chain $chains {
        if {![above $chain]} {
            dict set jobs [dict get $chain name]_$pvt [deck $ctx $chain]
        }
    }
    set res [expr {[dict size $jobs] ? [::shoal::char::simulate $jobs "$cell chains at $pvt"] : {}}]
    set rows {}
    foreach chain $chains {
        set spice {}
        if {![above $chain]} {
            set spice [spice_delays $ctx $chain [dict get $res [dict get $chain name]_$pvt]]
        }
        set sta [sta_delays $ctx $chain $liberty [file join $dir $pvt [dict get $chain name]]]
        lappend rows {*}[compare $chain $sta $spice]
    }
    return $rows
}

# Whether a chain's fanout lies above the max_fanout it was timed under
proc ::shoal::paths::above {chain} {
    return [expr {[dict exists $chain max_fanout] && [dict get $chain max_fanout] ne {}
                  && [dict get $chain fanout] > [dict get $chain max_fanout]}]
}

# A flip-flop's paths: each output from CLK at fanout one, at its max_fanout with copies of
# the follower and into each of the worst receivers, and the first output at the spec's fanouts
proc ::shoal::paths::flop_paths {ctx present outputs liberty worst} {
    set cell [dict get $ctx cell]
    set chains {}
    set index 0
    foreach output [dict keys [dict get $ctx cellspec outputs]] {
        set first [expr {[incr index] == 1}]
        if {[list $cell CLK $output] ni $present} {
            puts "paths: $cell CLK -> $output is not in $liberty; no path"
            continue
        }
        set max {}
        if {[dict exists $outputs $cell/$output max_fanout]} {
            set max [dict get $outputs $cell/$output max_fanout]
        }
        set entries [expr {$first ? [fanouts $ctx] : {{1 {} {}}}}]
        if {$max ne {}} {
            set follower [dict get $ctx grid chain follower]/[lindex [dict get [::shoal::char::context \
                [dict get $ctx pvt] [dict get $ctx grid chain follower]] cellspec arcs] 0 0]
            set into [lsearch -all -inline -not -exact [expr {$max < 2 ? {} : $worst}] $follower]
            foreach receiver [list {} {*}$into] {
                if {[list $max {} $receiver] ni $entries} {
                    lappend entries [list $max {} $receiver]
                }
            }
        }
        foreach entry [lsort -integer -index 0 $entries] {
            set chain [flop_chain $ctx $output {*}$entry]
            dict set chain max_fanout $max
            lappend chains $chain
        }
    }
    return $chains
}

# One path of a flip-flop's output: CLK to the output, then the spec's followers, the first
# on the output's net beside fanout-1 side receivers and the wire, the rest at fanout one,
# the end carrying the spec's load. The other output carries side_load_ff. The edges are
# those of the output.
proc ::shoal::paths::flop_chain {ctx output {fanout 1} {wire {}} {receiver {}}} {
    set cell [dict get $ctx cell]
    set key "specs/char.spec: key 'cells/$cell/chain"
    if {![dict exists $ctx grid chain]} {
        error "$key' is missing"
    }
    set spec [dict get $ctx grid chain]
    foreach name {follower stages load_ff settle_ps} {
        if {![dict exists $spec $name]} {
            error "$key/$name' is missing"
        }
    }
    foreach name {stages load_ff settle_ps} {
        ::shoal::spec::numbers specs/char.spec cells/$cell/chain/$name [dict get $spec $name] -one -positive
    }
    set stages [dict get $spec stages]
    if {![::shoal::spec::whole $stages]} {
        error "$key/stages' is '$stages', not a whole number"
    }
    set outputs [dict keys [dict get $ctx cellspec outputs]]
    if {$output ni $outputs || [llength $outputs] != 2} {
        error "specs/cells.spec: $cell has no output $output beside one other"
    }
    if {![::shoal::spec::whole $fanout] || $fanout < 1} {
        error "$cell path: fanout '$fanout' is not a whole number of at least 1"
    }
    if {$fanout == 1 && ($wire ne {} || $receiver ne {})} {
        error "$cell path: a wire or receiver is given at fanout 1, which has no side receivers"
    }
    if {$wire ne {} && ([catch {::shoal::spec::numbers specs/char.spec cells/$cell/chain/fanouts $wire -one}]
                        || $wire < 0)} {
        error "$cell path: wire '$wire' is not a number of fF of at least 0"
    }

    # Take the follower's first arc
    set follower [dict get $spec follower]
    set fctx [::shoal::char::context [dict get $ctx pvt] $follower]
    if {[::shoal::pinload::sequential $fctx]} {
        error "$key/follower' is $follower, a sequential cell"
    }
    lassign [lindex [dict get $fctx cellspec arcs] 0] frelated fpin fsense fside
    if {$fsense ni {positive_unate negative_unate}} {
        error "specs/cells.spec: $follower's first arc is $fsense; a follower needs a unate arc"
    }
    set total [expr {$fsense eq "negative_unate" && $stages % 2 ? "negative_unate" : "positive_unate"}]
    set fan [fanout_spec $fanout [expr {$receiver ne {}}]]
    set out [dict create kind flop cell $cell stage_cell $follower related CLK pin $output \
                 other [lsearch -inline -not -exact $outputs $output] \
                 stages $stages load_ff [dict get $spec load_ff] \
                 settle_ps [expr {$fanout > 1 ? [dict get $fan settle_ps] : [dict get $spec settle_ps]}] \
                 total $total slew_ps [::shoal::pinload::middle_slew $ctx] \
                 fanout $fanout side_load_ff [dict get $fan side_load_ff] \
                 wire_ff [expr {$wire ne {} ? $wire : [dict get $fan wire_ff]}] \
                 follower [list $frelated $fpin $fsense $fside] name path_${cell}_CLK_$output]
    if {$fanout > 1} {
        dict append out name _fanout$fanout
    }
    if {$wire ne {}} {
        dict append out name _wire[string map {. p} [format %.6g $wire]]
    }
    if {$receiver ne {}} {
        dict set out receiver [receiver [dict get $ctx pvt] $receiver]
        dict append out name _into_[string map {/ _} $receiver]
    }
    return $out
}

# The flop path's side receivers: fanout-1 on the output's net n0
proc ::shoal::paths::flop_receivers {chain} {
    set out {}
    for {set j 1} {$j < [dict get $chain fanout]} {incr j} {
        lappend out [list n0 s0_$j s0_${j}_out]
    }
    return $out
}

# The side receivers of a flop path: its receiver, else copies of the follower
proc ::shoal::paths::flop_side_cell {ctx chain} {
    if {[dict exists $chain receiver]} {
        return [side_cell $ctx $chain]
    }
    lassign [dict get $chain follower] frelated fpin - fside
    return [list [::shoal::char::context [dict get $ctx pvt] [dict get $chain stage_cell]] $frelated $fpin $fside {}]
}

# The ngspice deck of a flop path. The reset holds Q low from the DC point, D is high for
# the first clock edge and falls between the two.
proc ::shoal::paths::flop_deck {ctx chain} {
    set cell [dict get $chain cell]
    set output [dict get $chain pin]
    set fctx [::shoal::char::context [dict get $ctx pvt] [dict get $chain stage_cell]]
    lassign [dict get $chain follower] frelated fpin - fside
    set cap [::shoal::char::si [dict get $chain side_load_ff] 1e-15]

    # Wire the flop
    set nodes {}
    foreach port [dict get $ctx ports] {
        switch -- $port {
            CLK { lappend nodes clk }
            D { lappend nodes d }
            RESET_B { lappend nodes reset_b }
            VDD { lappend nodes vdd }
            VSS { lappend nodes 0 }
            default {
                if {$port eq $output} {
                    lappend nodes n0
                } elseif {$port eq [dict get $chain other]} {
                    lappend nodes other
                } else {
                    error "$cell path: kit port $port is not CLK, D, RESET_B, an output or a supply"
                }
            }
        }
    }
    set instances [list "xff [join $nodes] $cell" "cother other 0 $cap"]
    set sides {}

    # Chain the followers
    set stages [dict get $chain stages]
    for {set k 1} {$k <= $stages} {incr k} {
        set next [expr {$k == $stages ? "out" : "n$k"}]
        lassign [::shoal::char::connect $fctx $frelated n[expr {$k - 1}] $fpin $next $fside x${k}_] ports lines
        lappend instances "x$k $ports [dict get $fctx cell]"
        if {$lines ne "* no side inputs"} {
            lappend sides $lines
        }
    }

    # Load the output's net with the side receivers and the wire
    lassign [receiver_instances [flop_side_cell $ctx $chain] [flop_receivers $chain] \
                 [dict get $chain side_load_ff]] more lines
    lappend instances {*}$more
    lappend sides {*}$lines
    if {[dict get $chain fanout] > 1 && [dict get $chain wire_ff] > 0} {
        lappend instances "cwire0 n0 0 [::shoal::char::si [dict get $chain wire_ff] 1e-15]"
    }
    if {![llength $sides]} {
        set sides [list "* no side inputs"]
    }

    # Time the edges: reset released at t0, CLK rising at T0 and T2, D falling with CLK at T1
    set slew [dict get $chain slew_ps]
    set t0 $::shoal::char::t0_ps
    set up [::shoal::char::ramp $ctx $slew rise]
    set down [::shoal::char::ramp $ctx $slew fall]
    set settle [dict get $chain settle_ps]
    set T0 [expr {$t0 + $up + [dict get $ctx settle settle_ps]}]
    set T1 [expr {$T0 + $up + $settle / 2.0}]
    set T2 [expr {$T1 + $down + $settle / 2.0}]
    set T4 [expr {$T2 + $up + $settle}]
    set load [expr {[dict get $chain fanout] * [dict get $chain side_load_ff]}]
    set step [::shoal::char::step $ctx $slew $load]
    set vdd [dict get $ctx vdd]
    set clk [list 0 0 {*}[::shoal::char::pwl_edge $ctx $slew rise $T0] \
                 {*}[::shoal::char::pwl_edge $ctx $slew fall $T1] {*}[::shoal::char::pwl_edge $ctx $slew rise $T2]]
    set d [list 0 $vdd {*}[::shoal::char::pwl_edge $ctx $slew fall $T1]]
    set reset [list 0 0 {*}[::shoal::char::pwl_edge $ctx $slew rise $t0]]
    set first [expr {$output eq [lindex [dict keys [dict get $ctx cellspec outputs]] 0] ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set th [dict get $ctx thresholds]
    set slots [dict create CELL $cell PIN $output STAGES $stages FOLLOWER [dict get $fctx cell] \
        SLEW_PS [format %.6g $slew] LOAD_FF [format %.6g [dict get $chain load_ff]] \
        MODELS [::shoal::deck::models [dict get $ctx process]] \
        TEMP [dict get $ctx temp] OPTIONS [dict get $ctx options] VDD $vdd \
        SIDE [join $sides \n] INSTANCES [join $instances \n] \
        LOAD [::shoal::char::si [dict get $chain load_ff] 1e-15] \
        PWL_CLK [join $clk] PWL_D [join $d] PWL_RESET [join $reset] \
        T0 [::shoal::char::si $T0 1e-12] T1 [::shoal::char::si $T1 1e-12] \
        T2 [::shoal::char::si $T2 1e-12] T4 [::shoal::char::si $T4 1e-12] \
        STEP [::shoal::char::si $step 1e-12] STOP [::shoal::char::stop $T4 $step] \
        VIN [format %.6g [expr {$vdd * [dict get $th input_threshold_pct_rise] / 100.0}]] \
        EDGE_A $first EDGE_B $second]
    foreach e {A B} edge [list $first $second] {
        set od [::shoal::char::outdir [dict get $chain total] $edge]
        dict set slots OUT_$e $od
        dict set slots VOUT_$e [format %.6g [expr {$vdd * [dict get $th output_threshold_pct_$od] / 100.0}]]
    }
    return [::shoal::deck::fill flop_chain [::shoal::deck::template flop_chain] $slots]
}

# The Verilog of a flop path
proc ::shoal::paths::flop_netlist {ctx chain} {
    set cell [dict get $chain cell]
    set output [dict get $chain pin]
    set fctx [::shoal::char::context [dict get $ctx pvt] [dict get $chain stage_cell]]
    lassign [dict get $chain follower] frelated fpin - fside
    set ports {clk d reset_b out}
    set cases {}
    dict for {port level} $fside {
        lappend ports side_$port
        lappend cases side_$port $level
    }
    set lines [list "// [dict get $chain name]: generated by SHOAL's timed-path check; do not edit" \
                   "module [dict get $chain name] ([join $ports {, }]);" \
                   "  input [join [lreplace $ports 3 3] {, }];" "  output out;"]
    set wires {n0 other}
    set stages [dict get $chain stages]
    for {set k 1} {$k < $stages} {incr k} {
        lappend wires n$k
    }
    set receivers [flop_receivers $chain]
    lassign [flop_side_cell $ctx $chain] rctx rpin rout - others
    foreach receiver $receivers {
        lappend wires [lindex $receiver 2]
        foreach port $others {
            lappend wires [lindex $receiver 1]_open_$port
        }
    }
    lappend lines "  wire [join $wires {, }];"
    set pins {}
    foreach port [dict get $ctx ports] {
        switch -- $port {
            VDD - VSS { continue }
            CLK { lappend pins ".CLK(clk)" }
            D { lappend pins ".D(d)" }
            RESET_B { lappend pins ".RESET_B(reset_b)" }
            default {
                lappend pins ".$port\([expr {$port eq $output ? "n0" : "other"}]\)"
            }
        }
    }
    lappend lines "  $cell ff ([join $pins {, }]);"
    for {set k 1} {$k <= $stages} {incr k} {
        lappend lines [instance $fctx x$k $frelated n[expr {$k - 1}] $fpin \
                           [expr {$k == $stages ? "out" : "n$k"}] $fside]
    }
    foreach receiver $receivers {
        lassign $receiver net name routput
        if {[dict exists $chain receiver]} {
            lappend lines [instance $rctx $name $rpin $net $rout $routput {} ${name}_open_]
        } else {
            lappend lines [instance $fctx $name $frelated $net $fpin $routput $fside]
        }
    }
    lappend lines "endmodule"
    return [list "[join $lines \n]\n" $cases]
}

# Each input pin of the Liberty as a side receiver: the charge it draws over each edge of a
# ramp of fanout_chains' receiver_slew_ps, its outputs at side_load_ff, over the swing in fF,
# against its written capacitance. Rows {receiver edge written_ff drawn_ff excess_ff}.
proc ::shoal::paths::receivers {pvt liberty} {
    set sf specs/char.spec
    set spec [::shoal::spec::get $sf [::shoal::spec::read [::shoal::path specs char.spec]] fanout_chains]
    foreach key {receiver_slew_ps side_load_ff} {
        if {![dict exists $spec $key]} {
            error "$sf: key 'fanout_chains/$key' is missing"
        }
        ::shoal::spec::numbers $sf fanout_chains/$key [dict get $spec $key] -one -positive
    }
    set slew [dict get $spec receiver_slew_ps]
    set load [dict get $spec side_load_ff]
    set pins [::shoal::liberty::pincaps [::shoal::readfile $liberty] $liberty input]
    set jobs [dict create]
    set contexts [dict create]
    dict for {name written} $pins {
        set r [receiver $pvt $name]
        set rctx [::shoal::char::context $pvt [dict get $r cell]]
        dict set contexts $name $rctx
        set slots [::shoal::char::common $rctx [dict get $r pin] [dict get $r output] [dict get $r side] $slew $load]
        dict set jobs receiver_[string map {/ _} $name]_$pvt [::shoal::deck::fill pincap [::shoal::deck::template pincap] $slots]
    }
    set res [::shoal::char::simulate $jobs "receivers at $pvt"]
    set rows {}
    dict for {name written} $pins {
        set m [dict get $res receiver_[string map {/ _} $name]_$pvt]
        set vdd [dict get [dict get $contexts $name] vdd]
        foreach edge {rise fall} measure {q_a q_b} sign {-1 1} {
            if {![dict exists $m $measure] || ![string is double -strict [dict get $m $measure]]
                || [dict get $m $measure] != [dict get $m $measure]} {
                error "$name receiver at $pvt: no charge $measure"
            }
            set drawn [expr {$sign * [dict get $m $measure] / $vdd * 1e15}]
            ::shoal::char::pincap_check [dict get $contexts $name cell] [lindex [split $name /] 1] \
                $drawn $drawn [dict get $contexts $name pincap_max_ff] "charge over a $slew ps edge as a receiver"
            set w [dict get $written $edge]
            lappend rows [dict create receiver $name edge $edge written_ff $w drawn_ff $drawn \
                              excess_ff [expr {$drawn - $w}]]
        }
    }
    return $rows
}

# How many of the worst receivers each output is timed into at its max_fanout:
# fanout_chains' receiver_count
proc ::shoal::paths::receiver_count {} {
    set sf specs/char.spec
    set spec [::shoal::spec::get $sf [::shoal::spec::read [::shoal::path specs char.spec]] fanout_chains]
    if {![dict exists $spec receiver_count]} {
        error "$sf: key 'fanout_chains/receiver_count' is missing"
    }
    set count [dict get $spec receiver_count]
    if {![::shoal::spec::whole $count] || $count < 1} {
        error "$sf: key 'fanout_chains/receiver_count' is '$count', not a whole number of at least 1"
    }
    return $count
}

# The count receivers whose edges draw the most charge above their written capacitance,
# most first, each by its larger edge; equals keep the rows' order
proc ::shoal::paths::worst_receivers {rows count} {
    if {![llength $rows]} {
        error "no receiver to pick the worst from"
    }
    if {![::shoal::spec::whole $count] || $count < 1} {
        error "receiver count '$count' is not a whole number of at least 1"
    }
    set most [dict create]
    foreach row $rows {
        set value [dict get $row excess_ff]
        if {![string is double -strict $value] || $value != $value} {
            error "[dict get $row receiver] [dict get $row edge]: excess '$value' is not a number"
        }
        set name [dict get $row receiver]
        if {![dict exists $most $name] || $value > [dict get $most $name]} {
            dict set most $name $value
        }
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $most]
    return [lrange [dict keys $ranked] 0 [expr {$count - 1}]]
}
