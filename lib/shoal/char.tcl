# Cell characteriser

namespace eval ::shoal::char {
    namespace export context arc pincap cell

    # Options for shoal::pool::run
    variable pool_opts {}

    # Runs and cache hits since the last reset
    variable counts [dict create ran 0 hit 0]

    # First input edge in ps; the operating point holds before it
    variable t0_ps 50.0

    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

proc ::shoal::char::specs {} {
    return [dict create \
        cells   [::shoal::spec::read [::shoal::path specs cells.spec]] \
        corners [::shoal::spec::read [::shoal::path specs corners.spec]] \
        char    [::shoal::spec::read [::shoal::path specs char.spec]]]
}

# The settings of one cell at one PVT, each checked. The input edge is waveform.spec's, or
# with edge ramp the straight ramp, which bin/shoal waveform drives its chain with to measure
# that spec, so that it runs where the spec is missing.
proc ::shoal::char::context {pvt cell {edge spec}} {
    if {$edge ni {spec ramp}} {
        error "shoal::char::context: edge '$edge' is not spec or ramp"
    }
    set specs [specs]
    set cf [::shoal::path specs corners.spec]
    set sf [::shoal::path specs char.spec]
    set lf [::shoal::path specs cells.spec]
    set corners [::shoal::spec::get $cf [dict get $specs corners] pvt]
    if {![dict exists $corners $pvt]} {
        throw {SHOAL SPEC UNKNOWN_PVT} "$cf: no device corner '$pvt' (valid: [join [dict keys $corners] {, }])"
    }
    set cells [dict get $specs cells]
    if {![dict exists $cells $cell]} {
        throw {SHOAL SPEC UNKNOWN_CELL} "$lf: no cell '$cell' (valid: [join [dict keys $cells] {, }])"
    }
    set corner [dict get $corners $pvt]
    set ctx [dict create pvt $pvt cell $cell]
    foreach k {process vdd temp header note} {
        dict set ctx $k [::shoal::spec::get $cf $corner $k]
    }
    corner_check $cf $pvt $ctx
    dict set ctx thresholds [::shoal::kit::thresholds [::shoal::kit::liberty [dict get $ctx header]]]
    dict set ctx ports [::shoal::kit::ports $cell]
    dict set ctx cellspec [::shoal::spec::get $lf [dict get $specs cells] $cell]
    cell_check $lf $cells $cell [dict get $ctx ports]
    set char [dict get $specs char]
    foreach k {refine settle options finer} {
        dict set ctx $k [::shoal::spec::get $sf $char $k]
    }
    set points [::shoal::spec::get $sf $char refine max_points]
    if {![::shoal::spec::whole $points] || $points < 2} {
        throw {SHOAL SPEC VALUE} "$sf: key 'refine/max_points' is '$points', not a whole number of at least 2 in decimal digits"
    }
    foreach path {{refine tolerance_pct} {settle settle_ps} {settle settle_pct} {finer divide} {finer tolerance_pct}} {
        ::shoal::spec::numbers $sf [join $path /] [::shoal::spec::get $sf $char {*}$path] -one -positive
    }

    # Take the input edge
    set wf [::shoal::path specs waveform.spec]
    if {$edge eq "ramp"} {
        dict set ctx waveform {{0 0} {1 1}}
    } elseif {![file isfile $wf]} {
        throw {SHOAL SPEC MISSING} "$wf: no such file; run bin/shoal waveform to measure the input edge"
    } else {
        dict set ctx waveform [::shoal::spec::get $wf [::shoal::spec::read $wf] waveform]
    }

    # Check the cell's grid
    dict set ctx grid [::shoal::spec::get $sf $char cells $cell]
    set checks {
        slews_ps {-positive -rising} loads_ff {-positive -rising} settle_ps_per_ff {-one -positive}
        {pincap slew_ps} {-one -positive} {pincap load_ff} {-one -positive}
    }

    # Check the pin fit's loads
    lappend checks {pinload loads_ff} {-positive -rising}
    foreach {path flags} $checks {
        ::shoal::spec::numbers $sf [join [list cells $cell {*}$path] /] \
            [::shoal::spec::get $sf $char cells $cell {*}$path] {*}$flags
    }

    # Check the max_fanout of the cell's outputs
    set limit [::shoal::spec::get $sf $char cells $cell max_fanout]
    if {![::shoal::spec::whole $limit] || $limit < 1} {
        throw {SHOAL SPEC VALUE} "$sf: key 'cells/$cell/max_fanout' is '$limit', not a whole number of at least 1 in decimal digits"
    }
    dict set ctx pincap_max_ff [::shoal::spec::numbers $sf pincap_max_ff \
                                    [::shoal::spec::get $sf $char pincap_max_ff] -one -positive]
    dict set ctx slews_ps [dict get $ctx grid slews_ps]
    return $ctx
}

# A device corner must name a process corner of the flow that the kit's models hold, a kit
# Liberty for its header, a temperature and a positive supply
proc ::shoal::char::corner_check {cf pvt ctx} {
    set process [dict get $ctx process]
    set sections [::shoal::kit::processes]
    set valid {}
    foreach name {tt ss ff} {
        if {$name in $sections} {
            lappend valid $name
        }
    }
    if {$process ni $valid} {
        throw {SHOAL SPEC VALUE} "$cf: key 'pvt/$pvt/process' is '$process', not one of [join $valid {, }]\
            (a section mos_PROCESS of the kit's cornerMOSlv.lib)"
    }
    set header [dict get $ctx header]
    if {![file isfile [::shoal::kit::liberty $header]]} {
        throw {SHOAL SPEC VALUE} "$cf: key 'pvt/$pvt/header' is '$header', not a kit Liberty\
            ([::shoal::kit::liberty $header] is missing)"
    }
    ::shoal::spec::numbers $cf pvt/$pvt/temp [dict get $ctx temp] -one
    ::shoal::spec::numbers $cf pvt/$pvt/vdd [dict get $ctx vdd] -one -positive
}

# A cell of cells.spec must have inputs, outputs and arcs, and each arc a unate sense and
# pins of the cell, in cells.spec and in the kit's netlist
proc ::shoal::char::cell_check {lf cells cell ports} {
    set inputs [::shoal::spec::get $lf $cells $cell inputs]
    set outputs [::shoal::spec::get $lf $cells $cell outputs]
    set arcs [::shoal::spec::get $lf $cells $cell arcs]
    if {[catch {dict keys $outputs} outputs]} {
        throw {SHOAL SPEC VALUE} "$lf: key '$cell/outputs' is not {pin function ...}"
    }
    foreach arc $arcs {
        if {[llength $arc] != 4 || [catch {dict keys [lindex $arc 3]} sides]} {
            throw {SHOAL SPEC VALUE} "$lf: $cell arc '$arc' is not {related pin sense side}"
        }
        lassign $arc related pin sense
        set what "$lf: $cell arc $related -> $pin"
        if {$related ni $inputs} {
            throw {SHOAL SPEC VALUE} "$what: related pin $related is not an input of $cell ([join $inputs {, }])"
        }
        if {$pin ni $outputs} {
            throw {SHOAL SPEC VALUE} "$what: pin $pin is not an output of $cell ([join $outputs {, }])"
        }
        foreach side $sides {
            if {$side ni $inputs || $side eq $related} {
                throw {SHOAL SPEC VALUE} "$what: side pin $side is not another input of $cell ([join $inputs {, }])"
            }
        }
        foreach port [list $related $pin {*}$sides] {
            if {$port ni $ports} {
                throw {SHOAL SPEC VALUE} "$what: pin $port is not a port of $cell in the kit netlist ([join $ports {, }])"
            }
        }
        if {$sense eq "non_unate"} {
            throw {SHOAL SPEC VALUE} "$what is '$sense'; give each side state its own unate arc"
        }
        if {$sense ni {positive_unate negative_unate}} {
            throw {SHOAL SPEC VALUE} "$what has timing sense '$sense', not positive_unate or negative_unate"
        }
    }
}

# The input edge: the waveform's points as {time_ps share} from the start of the edge,
# scaled so that its slew between the header's slew thresholds, after
# slew_derate_from_library, is slew_ps. A falling edge takes the same shape downwards.
proc ::shoal::char::shape {ctx slew_ps dir} {
    set th [dict get $ctx thresholds]
    set lo [expr {[dict get $th slew_lower_threshold_pct_$dir] / 100.0}]
    set hi [expr {[dict get $th slew_upper_threshold_pct_$dir] / 100.0}]
    set derate [dict get $th slew_derate_from_library]
    set points [waveform_points $ctx]

    # Find the thresholds on the waveform: a falling edge meets its upper threshold first
    if {$dir eq "rise"} {
        set span [expr {[crossing $points $hi] - [crossing $points $lo]}]
    } else {
        set span [expr {[crossing $points [expr {1.0 - $lo}]] - [crossing $points [expr {1.0 - $hi}]]}]
    }
    set scale [expr {$slew_ps * $derate / $span}]
    set start [lindex $points 0 0]
    set out {}
    foreach p $points {
        lassign $p t share
        lappend out [list [expr {($t - $start) * $scale}] $share]
    }
    return $out
}

# Time at which a waveform reaches a share of the swing, between its points
proc ::shoal::char::crossing {points share} {
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] t0 s0
        lassign [lindex $points $i] t1 s1
        if {$share <= $s1} {
            return [expr {$t0 + ($share - $s0) * ($t1 - $t0) / ($s1 - $s0)}]
        }
    }
    error "waveform never reaches share $share"
}

# The context's input waveform from specs/waveform.spec, {{0 0} {1 1}} (a straight ramp)
# where it has none. Times must rise strictly, and shares rise strictly from 0 to 1.
proc ::shoal::char::waveform_points {ctx} {
    set points {{0 0} {1 1}}
    if {[dict exists $ctx waveform]} {
        set points [dict get $ctx waveform]
    }
    set what "specs/waveform.spec: key 'waveform'"
    if {[llength $points] < 2} {
        error "$what has [llength $points] points, not two or more"
    }
    set last {}
    foreach p $points {
        if {[llength $p] != 2} {
            error "$what holds '$p', not {time share}"
        }
        foreach v $p {
            if {![string is double -strict $v] || $v != $v} {
                error "$what holds '$p', not two numbers"
            }
        }
        if {$last ne {} && ([lindex $p 0] <= [lindex $last 0] || [lindex $p 1] <= [lindex $last 1])} {
            error "$what: point '$p' does not rise in time and share after '$last'"
        }
        set last $p
    }
    if {[lindex $points 0 1] != 0 || [lindex $points end 1] != 1} {
        error "$what runs from share [lindex $points 0 1] to [lindex $points end 1], not from 0 to 1"
    }
    return $points
}

# Full-swing time in ps of the input edge whose slew is slew_ps
proc ::shoal::char::ramp {ctx slew_ps dir} {
    return [lindex [shape $ctx $slew_ps $dir] end 0]
}

proc ::shoal::char::si {value scale} {
    return [format %.7g [expr {$value * $scale}]]
}

proc ::shoal::char::hookup {ctx related pin side} {
    return [connect $ctx $related in $pin out $side {}]
}

# Node list of one instance and the sources of its side inputs. Side and open nodes take
# the prefix, so that several instances in one deck keep their own.
proc ::shoal::char::connect {ctx related innode pin outnode side prefix} {
    set cell [dict get $ctx cell]
    set spec [dict get $ctx cellspec]
    set nodes {}
    set lines {}
    foreach port [dict get $ctx ports] {
        if {$port eq $related} {
            lappend nodes $innode
        } elseif {$port eq $pin} {
            lappend nodes $outnode
        } elseif {$port eq "VDD"} {
            lappend nodes vdd
        } elseif {$port eq "VSS"} {
            lappend nodes 0
        } elseif {[dict exists $side $port]} {
            set level [dict get $side $port]
            if {$level ni {0 1}} {
                error "specs/cells.spec: $cell side input $port is '$level', not 0 or 1"
            }
            lappend nodes ${prefix}side_$port
            lappend lines "v${prefix}side_$port ${prefix}side_$port 0 [expr {$level * [dict get $ctx vdd]}]"
        } elseif {[dict exists $spec outputs $port]} {
            lappend nodes ${prefix}open_$port
        } else {
            error "specs/cells.spec: $cell arc $related -> $pin gives input $port no side level"
        }
    }
    if {$related ni [dict get $ctx ports] || $pin ni [dict get $ctx ports]} {
        error "specs/cells.spec: $cell has no port $related or $pin in the kit netlist"
    }
    if {![llength $lines]} {
        lappend lines "* no side inputs"
    }
    return [list [join $nodes] [join $lines \n]]
}

# The settling time after an edge into load_ff
proc ::shoal::char::settle_time {ctx load_ff} {
    return [expr {[dict get $ctx settle settle_ps] + [dict get $ctx grid settle_ps_per_ff] * $load_ff}]
}

# Take a thirtieth of the slower of the input edge and the output's, within 0.2 to 5 ps.
# The output's time is guessed as a fortieth of its settling allowance: a step bound by a
# fast input alone made a 300 fF run take 57,000 steps, and the input's PWL corners are
# time points whatever the step.
proc ::shoal::char::step {ctx slew_ps load_ff} {
    set derate [dict get $ctx thresholds slew_derate_from_library]
    set output [expr {[dict get $ctx grid settle_ps_per_ff] * $load_ff / 40.0}]
    return [format %.4g [expr {min(5.0, max(0.2, max($slew_ps * $derate, $output) / 30.0))}]]
}

# Stop a third of a step past a round time. ngspice 45 stops with "Timestep too small" when
# the quiet tail's largest steps reach a stop time that is a whole or half multiple of the
# step but for a rounding residue.
proc ::shoal::char::stop {end_ps step} {
    return [format %.12g [expr {($end_ps + 10.0 + $step / 3.0) * 1e-12}]]
}

# PWL points of one input edge starting at start_ps, rising from 0 or falling from VDD
proc ::shoal::char::pwl_edge {ctx slew_ps dir start_ps} {
    set vdd [dict get $ctx vdd]
    set out {}
    foreach p [shape $ctx $slew_ps $dir] {
        set share [expr {$dir eq "rise" ? [lindex $p 1] : 1.0 - [lindex $p 1]}]
        lappend out [si [expr {$start_ps + [lindex $p 0]}] 1e-12] [format %.6g [expr {$share * $vdd}]]
    }
    return $out
}

proc ::shoal::char::edges {ctx slew_ps load_ff} {
    variable t0_ps
    set up [ramp $ctx $slew_ps rise]
    set down [ramp $ctx $slew_ps fall]
    set settle [settle_time $ctx $load_ff]
    set t1 [expr {$t0_ps + $up}]
    set t2 [expr {$t1 + $settle}]
    set t3 [expr {$t2 + $down}]
    set t4 [expr {$t3 + $settle}]
    set step [step $ctx $slew_ps $load_ff]

    # Write the rising edge at T0 and the falling one at T2
    set pwl [list 0 0 {*}[pwl_edge $ctx $slew_ps rise $t0_ps] {*}[pwl_edge $ctx $slew_ps fall $t2]]
    return [dict create T0 [si $t0_ps 1e-12] T1 [si $t1 1e-12] T2 [si $t2 1e-12] \
                T3 [si $t3 1e-12] T4 [si $t4 1e-12] STOP [stop $t4 $step] STEP [si $step 1e-12] \
                V0 0 V1 [dict get $ctx vdd] PWL [join $pwl]]
}

# The deck slots of the input edges
proc ::shoal::char::timing {ctx slew_ps load_ff} {
    return [dict remove [edges $ctx $slew_ps $load_ff] T1 T3 V0 V1]
}

# The input edges of the NLDM deck: a rising edge into copy a and a falling one into copy
# b, both at T0, each from the DC operating point of its initial level and settled at T_END
proc ::shoal::char::nldm_timing {ctx slew_ps load_ff} {
    variable t0_ps
    set full [expr {max([ramp $ctx $slew_ps rise], [ramp $ctx $slew_ps fall])}]
    set end [expr {$t0_ps + $full + [settle_time $ctx $load_ff]}]
    set step [step $ctx $slew_ps $load_ff]
    set vdd [dict get $ctx vdd]
    return [dict create T0 [si $t0_ps 1e-12] T_END [si $end 1e-12] STOP [stop $end $step] \
                STEP [si $step 1e-12] \
                PWL_A [join [list 0 0 {*}[pwl_edge $ctx $slew_ps rise $t0_ps]]] \
                PWL_B [join [list 0 $vdd {*}[pwl_edge $ctx $slew_ps fall $t0_ps]]]]
}

proc ::shoal::char::settings {ctx related pin slew_ps load_ff} {
    return [dict create CELL [dict get $ctx cell] RELATED $related PIN $pin \
        SLEW_PS [format %.6g $slew_ps] LOAD_FF [format %.6g $load_ff] \
        MODELS [::shoal::deck::models [dict get $ctx process]] \
        TEMP [dict get $ctx temp] OPTIONS [dict get $ctx options] \
        VDD [dict get $ctx vdd] LOAD [si $load_ff 1e-15]]
}

proc ::shoal::char::common {ctx related pin side slew_ps load_ff} {
    lassign [hookup $ctx $related $pin $side] ports sidelines
    return [dict merge [timing $ctx $slew_ps $load_ff] [settings $ctx $related $pin $slew_ps $load_ff] \
                [dict create SIDE $sidelines PORTS $ports]]
}

proc ::shoal::char::outdir {sense indir} {
    switch -- $sense {
        positive_unate { return $indir }
        negative_unate { return [expr {$indir eq "rise" ? "fall" : "rise"}] }
        default { error "timing_sense '$sense' is not positive_unate or negative_unate" }
    }
}

proc ::shoal::char::nldm_deck {ctx arc slew_ps load_ff} {
    lassign $arc related pin sense side
    lassign [connect $ctx $related in_a $pin out_a $side a_] ports_a sides_a
    lassign [connect $ctx $related in_b $pin out_b $side b_] ports_b sides_b
    set slots [dict merge [nldm_timing $ctx $slew_ps $load_ff] \
                   [settings $ctx $related $pin $slew_ps $load_ff] \
                   [dict create SIDE "$sides_a\n$sides_b" PORTS_A $ports_a PORTS_B $ports_b] \
                   [edge_slots $ctx $sense]]
    return [::shoal::deck::fill nldm [::shoal::deck::template nldm] $slots]
}

# A deck of one input edge, dir rise or fall, at a step divide times finer than the NLDM
# deck's. With start dc it starts from the DC operating point as the NLDM deck does, and
# with start after it follows the opposite edge by one settle.
proc ::shoal::char::edge_deck {ctx arc slew_ps load_ff dir start {divide 1}} {
    variable t0_ps
    lassign $arc related pin sense side
    if {$dir ni {rise fall}} {
        error "shoal::char::edge_deck: edge '$dir' is not rise or fall"
    }
    if {$start ni {dc after}} {
        error "shoal::char::edge_deck: start '$start' is not dc or after"
    }
    if {![string is double -strict $divide] || $divide < 1} {
        error "shoal::char::edge_deck: divide '$divide' is not a number of at least 1"
    }
    set vdd [dict get $ctx vdd]
    set settle [settle_time $ctx $load_ff]
    set opposite [expr {$dir eq "rise" ? "fall" : "rise"}]

    # Write the opposite edge first where asked, then the measured one
    set begin $t0_ps
    set pwl [list 0 [expr {$dir eq "rise" ? 0 : $vdd}]]
    if {$start eq "after"} {
        set pwl [list 0 [expr {$dir eq "rise" ? $vdd : 0}] {*}[pwl_edge $ctx $slew_ps $opposite $t0_ps]]
        set begin [expr {$t0_ps + [ramp $ctx $slew_ps $opposite] + $settle}]
    }
    lappend pwl {*}[pwl_edge $ctx $slew_ps $dir $begin]
    set end [expr {$begin + [ramp $ctx $slew_ps $dir] + $settle}]
    set step [expr {[step $ctx $slew_ps $load_ff] / double($divide)}]

    # Take the measure thresholds of edge A for a rising input and of B for a falling one
    set e [expr {$dir eq "rise" ? "A" : "B"}]
    set edge [edge_slots $ctx $sense]
    set slots [dict create IN [dict get $edge IN_$e] OUT [dict get $edge OUT_$e] \
                   VIN [dict get $edge VIN_$e] VOUT [dict get $edge VOUT_$e] \
                   VS1 [dict get $edge VS1_$e] VS2 [dict get $edge VS2_$e]]
    lassign [hookup $ctx $related $pin $side] ports sidelines
    set slots [dict merge $slots [settings $ctx $related $pin $slew_ps $load_ff] \
                   [dict create START [expr {$start eq "dc" ? "from DC" : "after the opposite edge"}] \
                        SIDE $sidelines PORTS $ports PWL [join $pwl] T_END [si $end 1e-12] \
                        STEP [si $step 1e-12] STOP [stop $end $step]]]
    return [::shoal::deck::fill edge [::shoal::deck::template edge] $slots]
}

# The two tables of an edge deck's measures, as {cell_OUT ps OUT_transition ps}
proc ::shoal::char::edge_tables {ctx arc m dir where} {
    lassign $arc related pin sense
    set od [outdir $sense $dir]
    set derate [dict get $ctx thresholds slew_derate_from_library]
    set v [dict get $m settle]
    settled $ctx $v $od "[dict get $ctx cell] $related -> $pin at $where: output at $v V after\
        the $dir input edge" settle
    return [dict create cell_$od [expr {[dict get $m delay] * 1e12}] \
                ${od}_transition [expr {[dict get $m slew] * 1e12 / $derate}]]
}

# Directions and threshold voltages of the input edges A (rising) and B (falling) and of
# the output edges they cause
proc ::shoal::char::edge_slots {ctx sense} {
    set vdd [dict get $ctx vdd]
    set th [dict get $ctx thresholds]
    set slots [dict create]
    foreach e {A B} indir {rise fall} {
        set od [outdir $sense $indir]
        set lo [expr {$vdd * [dict get $th slew_lower_threshold_pct_$od] / 100.0}]
        set hi [expr {$vdd * [dict get $th slew_upper_threshold_pct_$od] / 100.0}]
        dict set slots IN_$e $indir
        dict set slots OUT_$e $od
        dict set slots VIN_$e [format %.6g [expr {$vdd * [dict get $th input_threshold_pct_$indir] / 100.0}]]
        dict set slots VOUT_$e [format %.6g [expr {$vdd * [dict get $th output_threshold_pct_$od] / 100.0}]]
        dict set slots VS1_$e [format %.6g [expr {$od eq "rise" ? $lo : $hi}]]
        dict set slots VS2_$e [format %.6g [expr {$od eq "rise" ? $hi : $lo}]]
    }
    return $slots
}

proc ::shoal::char::simulate {jobs label} {
    variable pool_opts
    variable counts
    set out [::shoal::pool::run $jobs {*}$pool_opts -label $label]
    dict incr counts ran [dict get $::shoal::pool::stats ran]
    dict incr counts hit [dict get $::shoal::pool::stats hit]
    return $out
}

# An output that is not within the spec's share of its rail when settling ends is an error
proc ::shoal::char::settled {ctx value edge what hint} {
    set vdd [dict get $ctx vdd]
    set pct [dict get $ctx settle settle_pct]
    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    if {abs($value - $rail) > $pct / 100.0 * $vdd} {
        error "$what, not within $pct% of $rail V: lengthen $hint in specs/char.spec"
    }
}

proc ::shoal::char::tables_of {ctx arc m where} {
    lassign $arc related pin sense side
    set derate [dict get [dict get $ctx thresholds] slew_derate_from_library]
    set out [dict create]
    foreach e {a b} indir {rise fall} {
        set od [outdir $sense $indir]
        set v [dict get $m settle_$e]
        settled $ctx $v $od "[dict get $ctx cell] $related -> $pin at $where: output at $v V after\
            input edge $e" settle
        dict set out cell_$od [expr {[dict get $m delay_$e] * 1e12}]
        dict set out ${od}_transition [expr {[dict get $m slew_$e] * 1e12 / $derate}]
    }
    return $out
}

proc ::shoal::char::pt {s l} {
    return [format %.6g,%.6g $s $l]
}

# The points of one refinement round: every grid point, then every midpoint
proc ::shoal::char::round_points {s l} {
    set points {}
    foreach x $s {
        foreach y $l {
            lappend points [list $x $y]
        }
    }
    foreach c [checks $s $l] {
        lappend points [lrange $c 3 4]
    }
    return $points
}

# Midpoints that test a grid: each slew interval on each load line (kind s) and each
# load interval on each slew line (kind l). Cell centres are reported, not refined on.
proc ::shoal::char::checks {s l} {
    set out {}
    for {set i 0} {$i < [llength $s] - 1} {incr i} {
        set sm [expr {([lindex $s $i] + [lindex $s $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $l]} {incr j} {
            lappend out [list s $i $j $sm [lindex $l $j]]
        }
    }
    for {set j 0} {$j < [llength $l] - 1} {incr j} {
        set lm [expr {([lindex $l $j] + [lindex $l $j+1]) / 2.0}]
        for {set i 0} {$i < [llength $s]} {incr i} {
            lappend out [list l $i $j [lindex $s $i] $lm]
        }
    }
    return $out
}

proc ::shoal::char::centres {s l} {
    set out {}
    for {set i 0} {$i < [llength $s] - 1} {incr i} {
        set sm [expr {([lindex $s $i] + [lindex $s $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $l] - 1} {incr j} {
            set lm [expr {([lindex $l $j] + [lindex $l $j+1]) / 2.0}]
            lappend out [list c $i $j $sm $lm]
        }
    }
    return $out
}

# Intervals to halve on one axis, worst first, within max_points. A missed midpoint of
# kind s blames its slew interval, of kind l its load interval.
proc ::shoal::char::splits {misses axis n max} {
    set worst [dict create]
    foreach m $misses {
        lassign $m err kind i j
        if {$kind ne $axis} {
            continue
        }
        set k [expr {$axis eq "s" ? $i : $j}]
        if {![dict exists $worst $k] || [dict get $worst $k] < $err} {
            dict set worst $k $err
        }
    }
    set order [lsort -real -decreasing -stride 2 -index 1 $worst]
    set room [expr {$max - $n}]
    set out {}
    foreach {k err} $order {
        if {[llength $out] >= $room} {
            break
        }
        lappend out $k
    }
    return $out
}

proc ::shoal::char::halve {axis intervals} {
    set out {}
    for {set i 0} {$i < [llength $axis]} {incr i} {
        lappend out [lindex $axis $i]
        if {$i in $intervals} {
            lappend out [expr {([lindex $axis $i] + [lindex $axis $i+1]) / 2.0}]
        }
    }
    return $out
}

# Simulate every state of an arc at the points not simulated yet. The memo holds, for each
# point, one dict of tables a state, in the order of the states.
proc ::shoal::char::fill {ctx states memoVar pts label} {
    upvar 1 $memoVar memo
    lassign [lindex $states 0] related pin
    set cell [dict get $ctx cell]
    set jobs [dict create]
    set names [dict create]
    foreach p $pts {
        lassign $p x y
        set k [pt $x $y]
        if {[dict exists $memo $k] || [dict exists $names $k]} {
            continue
        }
        set n [expr {[dict size $memo] + [dict size $names] + 1}]
        set list {}
        set i 0
        foreach arc $states {
            set name nldm_${cell}_${related}_${pin}_${n}_[incr i]
            dict set jobs $name [nldm_deck $ctx $arc $x $y]
            lappend list $name
        }
        dict set names $k $list
    }
    if {![dict size $jobs]} {
        return
    }
    set res [simulate $jobs $label]
    dict for {k list} $names {
        set per {}
        foreach name $list arc $states {
            lappend per [tables_of $ctx $arc [dict get $res $name] "slew,load $k"]
        }
        dict set memo $k $per
    }
}

# The tables of one point, a dict a state, and where there are several states a last dict of
# the largest value of each table, the default arc's
proc ::shoal::char::entries {memo x y} {
    set per [dict get $memo [pt $x $y]]
    if {[llength $per] > 1} {
        lappend per [largest $per]
    }
    return $per
}

# The table of one state on a grid, the state after the last being the default arc
proc ::shoal::char::grid_table {memo state table s l} {
    set rows {}
    foreach x $s {
        set row {}
        foreach y $l { lappend row [dict get [lindex [entries $memo $x $y] $state] $table] }
        lappend rows $row
    }
    return $rows
}

# Each state's error at each check point, and the default arc's where there are several
# states, as {error kind i j table slew load state}
proc ::shoal::char::errors {memo s l pts} {
    variable tables
    set out {}
    set count [llength [entries $memo [lindex $s 0] [lindex $l 0]]]
    for {set state 0} {$state < $count} {incr state} {
        foreach t $tables {
            set rows [grid_table $memo $state $t $s $l]
            foreach c $pts {
                lassign $c kind i j x y
                set sim [dict get [lindex [entries $memo $x $y] $state] $t]
                set bil [::shoal::table::bilinear $s $l $rows $x $y]
                lappend out [list [expr {abs($bil - $sim) / abs($sim) * 100.0}] $kind $i $j $t $x $y $state]
            }
        }
    }
    return $out
}

proc ::shoal::char::worst {errs} {
    variable tables
    set out {}
    foreach t $tables {
        set w [lindex [lsort -real -decreasing -index 0 [lsearch -all -inline -index 4 $errs $t]] 0]
        lassign $w err kind i j - x y
        lappend out [list $t [format %.2f $err] [format %.6g $x] [format %.6g $y]]
    }
    return $out
}

# The largest value of each table over the states of one point
proc ::shoal::char::largest {per} {
    variable tables
    set out [dict create]
    foreach t $tables {
        dict set out $t [::tcl::mathfunc::max {*}[lmap one $per {dict get $one $t}]]
    }
    return $out
}

# The default arc of several states: table by table, at each grid point, the largest value
# over the states, which the memo holds after the states. The delay and the transition may
# come from different states, since the slowest state's own transition jumps where the
# slowest state changes, and bilinear interpolation across that jump gives a transition
# that no state has. Returns the tables and, per table, how many points each state supplied.
proc ::shoal::char::slowest {memo count s l} {
    variable tables
    set out [dict create]
    foreach t $tables {
        set tally [lrepeat $count 0]
        foreach x $s {
            foreach y $l {
                set per [entries $memo $x $y]
                set value [dict get [lindex $per $count] $t]
                for {set state 0} {$state < $count} {incr state} {
                    if {[dict get [lindex $per $state] $t] == $value} {
                        lset tally $state [expr {[lindex $tally $state] + 1}]
                        break
                    }
                }
            }
        }
        dict set out $t [grid_table $memo $count $t $s $l]
        dict set out tally_$t $tally
    }
    return $out
}

# Characterise one arc in each of its side states on one grid, refining it until every
# state's midpoints are within tolerance. An arc that still misses after max_points an
# axis comes back with its misses and is left out of the Liberty.
proc ::shoal::char::arc {ctx states} {
    variable tables
    lassign [lindex $states 0] related pin sense side
    set cell [dict get $ctx cell]
    set s [dict get $ctx slews_ps]
    set l [dict get $ctx grid loads_ff]
    set tol [dict get $ctx refine tolerance_pct]
    set max [dict get $ctx refine max_points]
    foreach axis [list $s $l] name {slews_ps loads_ff} {
        if {[llength $axis] < 2 || [llength $axis] > $max} {
            error "specs/char.spec: $name of $cell has [llength $axis] points, not 2 to $max"
        }
    }
    set memo [dict create]
    set round 0
    while 1 {
        incr round

        # Simulate the grid and its midpoints
        set mids [checks $s $l]
        fill $ctx $states memo [round_points $s $l] "$cell $related->$pin round $round"

        # Halve the intervals whose midpoints miss
        set errs [errors $memo $s $l $mids]
        set misses {}
        foreach e $errs {
            if {[lindex $e 0] > $tol} {
                lappend misses $e
            }
        }
        if {![llength $misses]} {
            break
        }
        set ss [splits $misses s [llength $s] $max]
        set ls [splits $misses l [llength $l] $max]
        if {![llength $ss] && ![llength $ls]} {
            break
        }
        set s [halve $s $ss]
        set l [halve $l $ls]
    }

    # Narrow the grid at its far ends while the worst miss lies in a last interval or on a
    # last line
    set narrowed {}
    while 1 {
        set worst_miss {}
        foreach e $errs {
            if {[lindex $e 0] > $tol && ($worst_miss eq {} || [lindex $e 0] > [lindex $worst_miss 0])} {
                set worst_miss $e
            }
        }
        if {$worst_miss eq {}} {
            break
        }
        lassign $worst_miss err kind i j table x y

        # Drop the last slew when the miss lies in its interval or on its line, else the last load
        set last_slew [expr {($kind eq "s" && $i == [llength $s] - 2) || ($kind eq "l" && $i == [llength $s] - 1)}]
        set last_load [expr {($kind eq "l" && $j == [llength $l] - 2) || ($kind eq "s" && $j == [llength $l] - 1)}]
        if {$last_slew && [llength $s] > 2} {
            lappend narrowed [list index_1 [lindex $s end] $table [format %.2f $err] [format %.6g $x] [format %.6g $y]]
            set s [lrange $s 0 end-1]
        } elseif {$last_load && [llength $l] > 2} {
            lappend narrowed [list index_2 [lindex $l end] $table [format %.2f $err] [format %.6g $x] [format %.6g $y]]
            set l [lrange $l 0 end-1]
        } else {
            break
        }
        set errs [errors $memo $s $l [checks $s $l]]
    }

    # Simulate the cell centres for the report
    set cs [centres $s $l]
    set pts {}
    foreach c $cs { lappend pts [lrange $c 3 4] }
    fill $ctx $states memo $pts "$cell $related->$pin centres"
    set out [dict create index_1 $s index_2 $l rounds $round points [dict size $memo] \
                 worst [worst $errs] centres [worst [errors $memo $s $l $cs]] narrowed $narrowed]
    set out [dict merge $out [convention $ctx $states $memo $s $l]]

    # Collect each state's tables and the slowest of them
    set list {}
    set i 0
    foreach arc $states {
        lassign $arc - - state_sense state_side
        set one [dict create sense $state_sense side $state_side]
        foreach t $tables {
            dict set one $t [grid_table $memo $i $t $s $l]
        }
        lappend list $one
        incr i
    }
    dict set out states $list
    if {[llength $states] == 1} {
        foreach t $tables {
            dict set out $t [dict get [lindex $list 0] $t]
        }
    } else {
        set out [dict merge $out [slowest $memo [llength $states] $s $l]]
    }

    # Collect the misses of the grid and of the finer step
    set missing {}
    foreach w [dict get $out worst] {
        if {[lindex $w 1] > $tol} {
            lappend missing $w
        }
    }
    set limit [dict get $ctx finer tolerance_pct]
    foreach row [dict get $out finer] {
        dict with row {
            if {abs($error_pct) > $limit} {
                lappend missing [list "$table ($when, [dict get $ctx finer divide]x finer step)" \
                                     [format %.2f [expr {abs($error_pct)}]] $slew_ps $load_ff]
            }
        }
    }
    dict set out misses $missing
    return $out
}

# Check each state's tables against runs of one edge each from DC at a finer step, at the
# grid point nearest the middle of the grid, and measure at the grid's corners and that point
# how far a start one settle after the opposite edge moves each table. Returns the rows of
# both, finer and spread, each row a dict.
proc ::shoal::char::convention {ctx states memo s l} {
    variable tables
    lassign [lindex $states 0] related pin
    set cell [dict get $ctx cell]
    set divide [dict get $ctx finer divide]
    set middle [list [lindex $s [expr {[llength $s] / 2}]] [lindex $l [expr {[llength $l] / 2}]]]
    set points [list $middle]
    foreach x [list [lindex $s 0] [lindex $s end]] {
        foreach y [list [lindex $l 0] [lindex $l end]] {
            lappend points [list $x $y]
        }
    }

    # Write the finer runs at the middle and the runs after the opposite edge at every point
    set jobs [dict create]
    set i 0
    foreach arc $states {
        incr i
        foreach dir {rise fall} {
            lassign $middle x y
            dict set jobs finer_${cell}_${related}_${pin}_${i}_$dir [edge_deck $ctx $arc $x $y $dir dc $divide]
            set k 0
            foreach p $points {
                lassign $p x y
                incr k
                dict set jobs after_${cell}_${related}_${pin}_${i}_${dir}_$k [edge_deck $ctx $arc $x $y $dir after]
            }
        }
    }
    set res [simulate $jobs "$cell $related->$pin finer step and start after the opposite edge"]

    # Compare each with the state's table at its point
    set finer {}
    set spread {}
    set i 0
    foreach arc $states {
        set when [expr {[llength [lindex $arc 3]] ? [lindex [when [lindex $arc 3]] 0] : "no side pin"}]
        foreach dir {rise fall} {
            lassign $middle x y
            set m [edge_tables $ctx $arc [dict get $res finer_${cell}_${related}_${pin}_[expr {$i + 1}]_$dir] $dir \
                       "slew,load [pt $x $y] (finer step)"]
            dict for {table value} $m {
                set written [dict get [lindex [dict get $memo [pt $x $y]] $i] $table]
                lappend finer [dict create when $when table $table slew_ps [format %.6g $x] load_ff [format %.6g $y] \
                                   table_ps $written finer_ps $value \
                                   error_pct [expr {($written - $value) / abs($value) * 100.0}]]
            }
            set k 0
            foreach p $points {
                lassign $p x y
                incr k
                set m [edge_tables $ctx $arc [dict get $res after_${cell}_${related}_${pin}_[expr {$i + 1}]_${dir}_$k] $dir \
                           "slew,load [pt $x $y] (after the opposite edge)"]
                dict for {table value} $m {
                    set written [dict get [lindex [dict get $memo [pt $x $y]] $i] $table]
                    lappend spread [dict create when $when table $table slew_ps [format %.6g $x] load_ff [format %.6g $y] \
                                        dc_ps $written after_ps $value spread_ps [expr {$written - $value}]]
                }
            }
        }
        incr i
    }
    return [dict create finer $finer spread $spread]
}

proc ::shoal::char::pincap {ctx arc} {
    lassign $arc related pin sense side
    set cell [dict get $ctx cell]
    set slew [dict get $ctx grid pincap slew_ps]
    set load [dict get $ctx grid pincap load_ff]
    set slots [common $ctx $related $pin $side $slew $load]
    set deck [::shoal::deck::fill pincap [::shoal::deck::template pincap] $slots]
    set m [dict get [simulate [dict create pincap_${cell}_$related $deck] "$cell $related pincap"] \
               pincap_${cell}_$related]
    set vdd [dict get $ctx vdd]
    set rise [expr {-[dict get $m q_a] / $vdd * 1e15}]
    set fall [expr {[dict get $m q_b] / $vdd * 1e15}]
    pincap_check $cell $related $rise $fall [dict get $ctx pincap_max_ff] "charge over swing"
    return [dict create rise $rise fall $fall]
}

# A pin capacitance must be positive and below the spec's bound; a cache entry or log
# that lost its exponent would otherwise reach the Liberty as a huge value.
proc ::shoal::char::pincap_check {cell pin rise fall bound {method "charge over swing"}} {
    foreach edge {rise fall} value [list $rise $fall] {
        if {![string is double -strict $value] || $value != $value || $value <= 0 || $value >= $bound} {
            if {[string is double -strict $value]} {
                set value [format %.6g $value]
            }
            throw {SHOAL CHAR PINCAP} "$cell/$pin: $edge capacitance $value fF by $method\
                is not within 0 < C < $bound fF"
        }
    }
}

# The spec's arcs as groups of side states, one group a related pin and pin in the order
# of their first arc
proc ::shoal::char::groups {cell arcs} {
    set out [dict create]
    foreach a $arcs {
        if {[llength $a] != 4} {
            error "specs/cells.spec: $cell arc '$a' is not {related pin sense side}"
        }
        lassign $a related pin sense side
        if {$sense ni {positive_unate negative_unate}} {
            error "specs/cells.spec: $cell arc $related -> $pin is '$sense'; give each side state its own unate arc"
        }
        set key [list $related $pin]
        foreach other [expr {[dict exists $out $key] ? [dict get $out $key] : {}}] {
            if {[lsort -stride 2 [lindex $other 3]] eq [lsort -stride 2 $side]} {
                error "specs/cells.spec: $cell arc $related -> $pin lists the side state '$side' twice"
            }
        }
        dict lappend out $key $a
    }
    return [dict values $out]
}

# The sense of a group: its states' common sense, else non_unate
proc ::shoal::char::group_sense {states} {
    set senses [lsort -unique [lmap a $states {lindex $a 2}]]
    return [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
}

# Liberty's when and sdf_cond of a side state
proc ::shoal::char::when {side} {
    set terms {}
    set conds {}
    foreach {port level} $side {
        lappend terms [expr {$level ? $port : "!$port"}]
        lappend conds "$port == 1'b$level"
    }
    return [list [join $terms &] [join $conds { && }]]
}

proc ::shoal::char::cell {pvt cell} {
    set ctx [context $pvt $cell]
    set spec [dict get $ctx cellspec]
    set out [dict create cell $cell pvt $pvt area [::shoal::kit::area $cell] \
                 inputs [dict create] outputs [dict create] arcs {}]
    foreach states [groups $cell [dict get $spec arcs]] {
        lassign [lindex $states 0] related pin
        set r [arc $ctx $states]
        dict set r related $related
        dict set r pin $pin
        dict set r sense [group_sense $states]
        dict set out arcs [list {*}[dict get $out arcs] $r]
    }
    set fits [dict create]
    foreach input [dict get $spec inputs] {
        set a [lsearch -inline -index 0 [dict get $spec arcs] $input]
        if {$a eq {}} {
            error "specs/cells.spec: $cell input $input has no arc"
        }
        set charge [pincap $ctx $a]
        set fit [::shoal::pinload::fit $ctx $input]
        pincap_check $cell $input [dict get $fit rise] [dict get $fit fall] \
            [dict get $ctx pincap_max_ff] "pin capacitance fit"
        dict set fits $input $fit
        dict set out inputs $input [dict create rise [dict get $fit rise] fall [dict get $fit fall] \
            charge $charge fit $fit]
    }

    # Check the capacitances at points the fit never saw and narrow the slew range to them
    set slews {}
    if {[dict get [lindex [::shoal::pinload::driver $ctx] 0] cell] eq $cell} {
        set slews [dict get [lindex [dict get $out arcs] 0] index_1]
    }
    set range [::shoal::pinload::range $ctx $fits [::shoal::pinload::limits] $slews]
    dict set out range $range

    # Bound each pin by the stage check and the least range of its arcs. A cell that misses
    # the stage check has no range and is left out of the Liberty.
    foreach input [expr {[dict get $range pass] ? [dict get $spec inputs] : {}}] {
        set slew [dict get $range max_transition]
        foreach a [dict get $out arcs] {
            if {[dict get $a related] eq $input && [llength [dict get $a misses]] == 0} {
                set slew [expr {min($slew, [lindex [dict get $a index_1] end])}]
            }
        }
        dict set out inputs $input max_transition $slew
    }
    dict for {pin function} [dict get $spec outputs] {
        set load [lindex [dict get $ctx grid loads_ff] end]
        foreach a [dict get $out arcs] {
            if {[dict get $a pin] eq $pin && [llength [dict get $a misses]] == 0} {
                set load [expr {min($load, [lindex [dict get $a index_2] end])}]
            }
        }
        dict set out outputs $pin [dict create function $function max_capacitance $load \
                                       max_fanout [dict get $ctx grid max_fanout]]
    }
    dict set out ctx $ctx
    return $out
}

# The cells the Liberty keeps and those it leaves out, as liberty::keep gives them. A run that
# keeps no cell is an error naming each cell and its misses, since a library that times
# nothing serves no one.
proc ::shoal::char::keep {results} {
    lassign [::shoal::liberty::keep $results] kept left
    if {[llength $kept]} {
        return [list $kept $left]
    }
    set lines {}
    foreach l $left {
        lassign $l cell related pin misses
        if {$related eq "*"} {
            lappend lines "$cell: [join $misses {, }]"
        } else {
            set worst [lmap m $misses {
                lassign $m table error slew load
                string cat "$table $error% at $slew ps, $load fF"
            }]
            lappend lines "$cell $related -> $pin: [join $worst {, }]"
        }
    }
    set cells [lmap c $results {dict get $c cell}]
    throw {SHOAL CHAR LEFT_OUT} "shoal char: every cell is left out ([join $cells {, }]), so no Liberty\
        is written: [join $lines {; }]"
}
