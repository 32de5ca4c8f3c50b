# Flip-flop characteriser

namespace eval ::shoal::seq {
    namespace export cell verdict search

    # The constraint tables of each kind, by the edge of the constrained pin
    variable kinds {
        setup    {type setup_rising    pin data  tables {rise_constraint rise fall_constraint fall}}
        hold     {type hold_rising     pin data  tables {rise_constraint rise fall_constraint fall}}
        recovery {type recovery_rising pin reset tables {rise_constraint rise}}
        removal  {type removal_rising  pin reset tables {rise_constraint rise}}
    }

    # The pulse tables: high and low on the clock, low on the reset
    variable pulses {
        clock {pin clock tables {rise_constraint high fall_constraint low}}
        reset {pin reset tables {fall_constraint low}}
    }
}

# The settings of a flip-flop at one PVT: the combinational context, the roles of its pins
# from the ff group of cells.spec and the sequential settings of char.spec
proc ::shoal::seq::context {pvt cell} {
    set ctx [::shoal::char::context $pvt $cell]
    set lf [::shoal::path specs cells.spec]
    set sf [::shoal::path specs char.spec]
    set spec [dict get $ctx cellspec]
    set ff [::shoal::spec::get $lf $spec ff]
    foreach key {state clocked_on next_state clear} {
        ::shoal::spec::get $lf $ff $key
    }
    set clear [dict get $ff clear]
    if {![regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} $clear - reset]} {
        throw {SHOAL SPEC VALUE} "$lf: key '$cell/ff/clear' is '$clear', not an active-low pin !PIN"
    }
    lassign [dict get $ff state] iq iqn
    set roles [dict create clock [dict get $ff clocked_on] data [dict get $ff next_state] reset $reset]
    dict for {pin function} [dict get $spec outputs] {
        if {$function eq $iq} {
            dict set roles q $pin
        } elseif {$function eq $iqn} {
            dict set roles qn $pin
        }
    }
    foreach role {clock data reset q qn} {
        if {![dict exists $roles $role] || [dict get $roles $role] ni [dict get $ctx ports]} {
            throw {SHOAL SPEC VALUE} "$lf: $cell has no $role pin in its ff group and outputs that the kit netlist has"
        }
    }
    dict set ctx roles $roles

    # Read the sequential settings
    set char [::shoal::spec::read $sf]
    set seq [::shoal::spec::get $sf $char sequential]
    foreach path {{bisect step_ps} {bisect reach_ps} {bisect resolution_ps} {bisect max_steps}
                  pushout_pct keep_pct {refine tolerance_pct} {refine tolerance_ps}
                  {refine max_points} set_slew_ps margin_ps least_step_ps} {
        ::shoal::spec::numbers $sf sequential/[join $path /] [::shoal::spec::get $sf $seq {*}$path] -one -positive
    }
    foreach path {{bisect max_steps} {refine max_points}} {
        if {![::shoal::spec::whole [dict get $seq {*}$path]]} {
            throw {SHOAL SPEC VALUE} "$sf: key 'sequential/[join $path /]' is '[dict get $seq {*}$path]', not a whole number"
        }
    }
    dict set ctx seq $seq
    foreach key {constraint_slews_ps pulse_slews_ps} {
        dict set ctx $key [::shoal::spec::numbers $sf cells/$cell/$key \
                               [::shoal::spec::get $sf $char cells $cell $key] -positive -rising]
    }
    dict set ctx sides [::shoal::spec::get $lf $spec sides]
    return $ctx
}

# Time from an edge's start to its input threshold, for the characterisation edge (wave) or
# a straight full-swing ramp (ramp)
proc ::shoal::seq::points {ctx slew_ps dir shape} {
    if {$shape eq "wave"} {
        return [::shoal::char::shape $ctx $slew_ps $dir]
    }
    if {$shape ne "ramp"} {
        error "shoal::seq::points: shape '$shape' is not wave or ramp"
    }
    return [list {0 0} [list [full $ctx $slew_ps $dir] 1]]
}

# Full swing of a straight ramp whose slew between the thresholds is slew_ps: S / 0.6 for
# 20-80% thresholds
proc ::shoal::seq::full {ctx slew_ps dir} {
    set th [dict get $ctx thresholds]
    set share [expr {([dict get $th slew_upper_threshold_pct_$dir] - [dict get $th slew_lower_threshold_pct_$dir]) / 100.0}]
    return [expr {$slew_ps * [dict get $th slew_derate_from_library] / $share}]
}

proc ::shoal::seq::offset {ctx slew_ps dir shape} {
    set th [expr {[dict get $ctx thresholds input_threshold_pct_$dir] / 100.0}]
    set share [expr {$dir eq "rise" ? $th : 1.0 - $th}]
    return [::shoal::char::crossing [points $ctx $slew_ps $dir $shape] $share]
}

# A pin's PWL from its initial level and its edges, each {t50 dir slew shape} placed so that
# the input threshold falls at t50. Edges that overlap or repeat a level are an error.
proc ::shoal::seq::pwl {ctx pin level edges {step {}}} {
    set vdd [dict get $ctx vdd]
    set out [list 0 [expr {$level * $vdd}]]
    set last 0.0
    foreach edge $edges {
        lassign $edge t50 dir slew shape
        if {($dir eq "rise") != ($level == 0)} {
            error "shoal::seq::pwl: $pin edge $dir at $t50 ps from level $level"
        }
        set start [expr {$t50 - [offset $ctx $slew $dir $shape]}]
        if {$start < $last - 1e-6} {
            error "shoal::seq::pwl: $pin edge $dir at $t50 ps starts at $start ps, before $last ps"
        }

        # Hold the level a little over a third of a step before a quiet gap ends. ngspice 45
        # stops with "Timestep too small" when its largest steps through a quiet gap meet the
        # next edge at a whole or half multiple of the step but for a rounding residue.
        if {$step ne {} && $start - $last > 2.0 * $step} {
            lappend out [::shoal::char::si [expr {$start - 0.37 * $step}] 1e-12] [format %.6g [expr {$level * $vdd}]]
        }

        # Join an edge that starts where the last one ends, as a pulse at its floor does
        set join [expr {$start <= $last + 1e-6 && [llength $out] > 2}]
        foreach p [points $ctx $slew $dir $shape] {
            lassign $p t share
            if {$join} {
                set join 0
                continue
            }
            set v [expr {$dir eq "rise" ? $share : 1.0 - $share}]
            lappend out [::shoal::char::si [expr {$start + $t}] 1e-12] [format %.6g [expr {$v * $vdd}]]
        }
        set last [expr {$start + [lindex [points $ctx $slew $dir $shape] end 0]}]
        set level [expr {$dir eq "rise"}]
    }
    return [list [join $out] $last]
}

# The start and end of an edge whose input threshold falls at t50
proc ::shoal::seq::span {ctx t50 dir slew shape} {
    set start [expr {$t50 - [offset $ctx $slew $dir $shape]}]
    return [list $start [expr {$start + [lindex [points $ctx $slew $dir $shape] end 0]}]]
}

# The time at which an edge of the given shape may put its threshold so that it starts at
# or after t
proc ::shoal::seq::from {ctx t dir slew shape} {
    return [expr {$t + [offset $ctx $slew $dir $shape]}]
}

# Set the state: release the reset and, for Q high, clock in a high D with a set pulse.
# Returns {edges end} with edges per role and the time from which the inputs are free.
proc ::shoal::seq::prelude {ctx q load} {
    set s [dict get $ctx seq set_slew_ps]
    set m [margin $ctx $load]
    set edges [dict create clock {} data {} reset {}]
    set t [from $ctx 50.0 rise $s wave]
    dict lappend edges reset [list $t rise $s wave]
    set free [expr {[lindex [span $ctx $t rise $s wave] 1] + $m}]
    if {$q} {
        set t [from $ctx $free rise $s wave]
        dict lappend edges clock [list $t rise $s wave]
        set t [from $ctx [expr {[lindex [span $ctx $t rise $s wave] 1] + $m}] fall $s wave]
        dict lappend edges clock [list $t fall $s wave]
        set free [expr {[lindex [span $ctx $t fall $s wave] 1] + $m}]
    }
    return [list $edges $free]
}

# The time step: the combinational decks' rule, but not below least_step_ps. A flip-flop's
# probe spends most of its time waiting between edges, and its CLK to Q delay at 10 ps edges
# moved by 0.01 ps from a 0.33 ps step to a 2.5 ps one at a quarter of the cost.
proc ::shoal::seq::step {ctx slew clock_slew load} {
    set step [::shoal::char::step $ctx [expr {max($slew, $clock_slew)}] $load]
    return [format %.4g [expr {max($step, [dict get $ctx seq least_step_ps])}]]
}

# The wait after each edge that sets the state: margin_ps and the settling of the load
proc ::shoal::seq::margin {ctx load} {
    return [expr {[dict get $ctx seq margin_ps] + [dict get $ctx grid settle_ps_per_ff] * $load}]
}

# The deck of one probe. A probe is a dict: kind (clock reset setup hold recovery removal
# high low pulse), dir (the edge of the constrained or launching pin, or of Q for clock),
# x (skew or width in ps; for clock and reset unused), slew (the constrained or launching
# pin's), clock_slew, load, and for reset the side levels clock_level and data_level.
proc ::shoal::seq::deck {ctx probe} {
    set seq [dict get $ctx seq]
    set roles [dict get $ctx roles]
    set s [dict get $seq set_slew_ps]
    set kind [dict get $probe kind]
    set dir [dict get $probe dir]
    set slew [dict get $probe slew]
    set clock_slew [dict get $probe clock_slew]
    set load [dict get $probe load]
    set x [dict get $probe x]
    set m [margin $ctx $load]
    set at {}

    # Lay out the events of each kind
    switch -- $kind {
        clock {
            set q [expr {$dir eq "fall"}]
            lassign [prelude $ctx $q $load] edges free
            set init [dict create clock 0 data 1 reset 0]
            if {$q} {
                set t [from $ctx $free fall $s wave]
                dict lappend edges data [list $t fall $s wave]
                set free [expr {[lindex [span $ctx $t fall $s wave] 1] + $m}]
            }
            set launch [list clock rise [from $ctx $free rise $slew wave] $slew wave]
            set qdir $dir
        }
        reset {
            lassign [prelude $ctx 1 $load] edges free
            set init [dict create clock 0 data 1 reset 0]
            if {[dict get $probe clock_level]} {
                set t [from $ctx $free rise $s wave]
                dict lappend edges clock [list $t rise $s wave]
                set free [expr {[lindex [span $ctx $t rise $s wave] 1] + $m}]
            }
            if {![dict get $probe data_level]} {
                set t [from $ctx $free fall $s wave]
                dict lappend edges data [list $t fall $s wave]
                set free [expr {[lindex [span $ctx $t fall $s wave] 1] + $m}]
            }
            set launch [list reset fall [from $ctx $free fall $slew wave] $slew wave]
            set qdir fall
        }
        setup - hold {
            # Start Q at the level it must leave: setup captures D's new level, hold its old one
            set old [expr {$dir eq "fall"}]
            set q [expr {$kind eq "setup" ? $old : !$old}]
            lassign [prelude $ctx $q $load] edges free
            set init [dict create clock 0 data [expr {$q ? 1 : $old}] reset 0]
            if {$q && !$old} {
                set t [from $ctx $free fall $s wave]
                dict lappend edges data [list $t fall $s wave]
                set free [expr {[lindex [span $ctx $t fall $s wave] 1] + $m}]
            }

            # Place CLK so that neither edge starts before the inputs are free
            set dt [expr {$kind eq "setup" ? -$x : $x}]
            set tc [expr {max([from $ctx $free rise $clock_slew wave], [from $ctx $free $dir $slew wave] - $dt)}]
            dict lappend edges data [list [expr {$tc + $dt}] $dir $slew wave]
            set launch [list clock rise $tc $clock_slew wave]
            set qdir [expr {$old ? "fall" : "rise"}]
            if {$kind eq "hold"} {
                set qdir [expr {$old ? "rise" : "fall"}]
            }
        }
        recovery - removal {
            set init [dict create clock 0 data 1 reset 0]
            set edges [dict create clock {} data {} reset {}]
            set free 50.0
            set dt [expr {$kind eq "recovery" ? -$x : $x}]
            set tc [expr {max([from $ctx $free rise $clock_slew wave], [from $ctx $free rise $slew wave] - $dt)}]
            dict lappend edges reset [list [expr {$tc + $dt}] rise $slew wave]
            set launch [list clock rise $tc $clock_slew wave]
            set qdir rise
        }
        high {
            lassign [prelude $ctx 0 $load] edges free
            set init [dict create clock 0 data 1 reset 0]
            set tr [from $ctx $free rise $slew ramp]
            dict lappend edges clock [list $tr rise $slew ramp] [list [expr {$tr + $x}] fall $slew ramp]
            set launch [list clock rise $tr $slew ramp]
            set qdir rise
        }
        low {
            lassign [prelude $ctx 0 $load] edges free
            set init [dict create clock 1 data 1 reset 0]
            set tf [from $ctx $free fall $slew ramp]
            dict lappend edges clock [list $tf fall $slew ramp] [list [expr {$tf + $x}] rise $slew ramp]
            set launch [list clock rise [expr {$tf + $x}] $slew ramp]
            set qdir rise
            set from [lindex [span $ctx $tf fall $slew ramp] 0]
        }
        pulse {
            lassign [prelude $ctx 1 $load] edges free
            set init [dict create clock 0 data 1 reset 0]
            set tf [from $ctx $free fall $slew ramp]
            set tr [expr {$tf + $x}]
            dict lappend edges reset [list $tf fall $slew ramp] [list $tr rise $slew ramp]
            set at $tr
            set free [expr {[lindex [span $ctx $tr rise $slew ramp] 1] + $m}]
            set launch [list clock rise [from $ctx $free rise $s wave] $s wave]
            set qdir rise
        }
        default {
            error "shoal::seq::deck: probe kind '$kind' is not clock, reset, setup, hold, recovery, removal, high, low or pulse"
        }
    }

    # Add the launching edge, unless the pulse already holds it
    lassign $launch role ldir lt lslew lshape
    if {$kind ni {high low}} {
        dict lappend edges $role [list $lt $ldir $lslew $lshape]
    }
    set step [step $ctx $slew $clock_slew $load]
    if {[dict exists $probe divide]} {
        set step [format %.4g [expr {$step / double([dict get $probe divide])}]]
    }
    set pwls [dict create]
    set end 0.0
    foreach r {clock data reset} {
        set sorted [lsort -real -index 0 [dict get $edges $r]]
        lassign [pwl $ctx [dict get $roles $r] [dict get $init $r] $sorted $step] text last
        dict set pwls $r $text
        set end [expr {max($end, $last)}]
    }
    if {![info exists from]} {
        set from [lindex [span $ctx $lt $ldir $lslew $lshape] 0]
    }
    if {$at eq {}} {
        set at $from
    }
    set end [expr {$end + [::shoal::char::settle_time $ctx $load]}]
    return [::shoal::deck::fill seq [::shoal::deck::template seq] [dict merge \
        [slots $ctx $role $ldir $qdir] \
        [dict create CELL [dict get $ctx cell] WHAT [what $probe] \
             MODELS [::shoal::deck::models [dict get $ctx process]] TEMP [dict get $ctx temp] \
             OPTIONS [dict get $ctx options] VDD [dict get $ctx vdd] \
             PWL_CLK [dict get $pwls clock] PWL_D [dict get $pwls data] PWL_RESET [dict get $pwls reset] \
             PORTS [ports $ctx] LOAD [::shoal::char::si $load 1e-15] STEP [::shoal::char::si $step 1e-12] \
             STOP [::shoal::char::stop $end $step] T_FROM [::shoal::char::si $from 1e-12] \
             T_END [::shoal::char::si $end 1e-12] T_AT [::shoal::char::si $at 1e-12]]]]
}

proc ::shoal::seq::what {probe} {
    set out [list [dict get $probe kind] [dict get $probe dir]]
    foreach key {x slew clock_slew load clock_level data_level} unit {ps ps ps fF {} {}} {
        if {[dict exists $probe $key]} {
            lappend out "$key [format %.6g [dict get $probe $key]]$unit"
        }
    }
    return [join $out ", "]
}

# Node list of the cell: the roles' nodes, the rails
proc ::shoal::seq::ports {ctx} {
    set nodes [dict create [dict get $ctx roles clock] clk [dict get $ctx roles data] d \
                   [dict get $ctx roles reset] reset_b [dict get $ctx roles q] q [dict get $ctx roles qn] qn \
                   VDD vdd VSS 0]
    set out {}
    foreach port [dict get $ctx ports] {
        if {![dict exists $nodes $port]} {
            error "specs/cells.spec: [dict get $ctx cell] port $port has no role in the ff group"
        }
        lappend out [dict get $nodes $port]
    }
    return [join $out]
}

# Thresholds and conditions of the measures: Q moves in qdir, Q_N the other way
proc ::shoal::seq::slots {ctx role ldir qdir} {
    set vdd [dict get $ctx vdd]
    set th [dict get $ctx thresholds]
    set node [dict get {clock clk data d reset reset_b} $role]
    set out [dict create LAUNCH $node LAUNCH_DIR $ldir \
                 VIN [format %.6g [expr {$vdd * [dict get $th input_threshold_pct_$ldir] / 100.0}]]]
    foreach o {Q QN} dir [list $qdir [expr {$qdir eq "rise" ? "fall" : "rise"}]] {
        set n [string tolower $o]
        set lo [expr {$vdd * [dict get $th slew_lower_threshold_pct_$dir] / 100.0}]
        set hi [expr {$vdd * [dict get $th slew_upper_threshold_pct_$dir] / 100.0}]
        set vout [expr {$vdd * [dict get $th output_threshold_pct_$dir] / 100.0}]
        dict set out ${o}_DIR $dir
        dict set out VOUT_$o [format %.6g $vout]
        dict set out VS1_$o [format %.6g [expr {$dir eq "rise" ? $lo : $hi}]]
        dict set out VS2_$o [format %.6g [expr {$dir eq "rise" ? $hi : $lo}]]

        # Read a crossing only where the output lies on both sides of its levels in the window
        dict set out ${o}_PAST_OUT "(${n}_top > [format %.6g $vout]) & (${n}_bottom < [format %.6g $vout])"
        dict set out ${o}_PAST_SLEW "(${n}_top > [format %.6g $hi]) & (${n}_bottom < [format %.6g $lo])"
    }
    return $out
}

# The verdict of one probe from its measures, as {pass why}. Setup, recovery and pulses pass
# when Q reaches its new level within keep_pct and its delay is at most pushout_pct above the
# reference delay. Hold passes when Q, started at the other level, takes D's old level within
# keep_pct, and removal when Q stays within keep_pct of VSS. A reset pulse must also leave Q
# within keep_pct of VSS at its release. Hold starts from Q at the other level: started from Q
# already at D's old level, hold at typ came out at -150.3 ps, where signoff's arcs check,
# starting from Q low, saw the flip-flop miss D's old level at -142.8 ps.
proc ::shoal::seq::verdict {ctx kind dir m {reference {}}} {
    set vdd [dict get $ctx vdd]
    set keep [expr {[dict get $ctx seq keep_pct] / 100.0 * $vdd}]
    set push [dict get $ctx seq pushout_pct]
    foreach name {q_end q_max q_min q_at} {
        if {![dict exists $m $name] || ![string is double -strict [dict get $m $name]]} {
            error "probe $kind $dir: measure $name is missing or not a number"
        }
    }

    # Check the state the probe set before its edge
    if {$kind ne "pulse"} {
        set before [expr {($kind eq "setup" && $dir eq "fall") || ($kind eq "hold" && $dir eq "rise") ? $vdd : 0.0}]
        if {abs([dict get $m q_at] - $before) > $keep} {
            error "probe $kind $dir: Q at [dict get $m q_at] V before the edge, not within\
                [format %.4g $keep] V of $before V: the state was not set"
        }
    }
    switch -- $kind {
        removal {
            set moved [dict get $m q_max]
            if {$moved < $keep} {
                return [list 1 "Q moved [format %.4g $moved] V from its old rail"]
            }
            return [list 0 "Q moved [format %.4g $moved] V from its old rail, not less than [format %.4g $keep] V"]
        }
        setup - hold - recovery - high - low - pulse {
            if {$reference eq {} && $kind ne "hold"} {
                error "probe $kind $dir: no reference delay for the push-out rule"
            }
            set new [expr {($kind eq "setup" && $dir eq "fall") || ($kind eq "hold" && $dir eq "rise") ? 0.0 : $vdd}]
            if {$kind eq "pulse" && [dict get $m q_at] > $keep} {
                return [list 0 "Q at [format %.4g [dict get $m q_at]] V at the release, not within [format %.4g $keep] V of VSS"]
            }
            if {![dict exists $m q_delay]} {
                return [list 0 "Q never crossed its threshold"]
            }
            if {abs([dict get $m q_end] - $new) > $keep} {
                return [list 0 "Q ends at [format %.4g [dict get $m q_end]] V, not within [format %.4g $keep] V of $new V"]
            }
            if {$kind eq "hold"} {
                return [list 1 "Q took D's old level"]
            }
            set delay [expr {[dict get $m q_delay] * 1e12}]
            set limit [expr {$reference * (1.0 + $push / 100.0)}]
            if {$delay > $limit} {
                return [list 0 "CLK to Q [format %.2f $delay] ps, over [format %.2f $limit] ps ($push% above [format %.2f $reference] ps)"]
            }
            return [list 1 "CLK to Q [format %.2f $delay] ps"]
        }
        default {
            error "shoal::seq::verdict: kind '$kind' is not a constraint probe"
        }
    }
}

# One step of a search for the boundary between failing and passing values of x, larger x
# being safer. A search is a dict: start, low, high (the reach), step, resolution, max_steps,
# and as it goes next, pass, fail, offset, steps, phase, done, value, floor. Give the verdict
# of x = next; the search returns itself with the next x or done.
proc ::shoal::seq::search_start {start low high step resolution max_steps {floor 0}} {
    return [dict create start $start low $low high $high step $step resolution $resolution \
                max_steps $max_steps floor $floor next $start passing {} failing {} offset 0 steps 0 \
                phase bracket done 0 value {} floored 0]
}

proc ::shoal::seq::search_step {search verdict what} {
    foreach key {start low high step resolution max_steps floor next offset phase} {
        set $key [dict get $search $key]
    }
    set x $next
    dict set search [expr {$verdict ? "passing" : "failing"}] $x
    set p [dict get $search passing]
    set f [dict get $search failing]
    if {$phase eq "bracket"} {
        # Pass at a floor: the floor sets the entry
        if {$verdict && $floor && $x == $low} {
            return [dict replace $search done 1 value $x floored 1]
        }
        if {$p ne {} && $f ne {}} {
            dict set search phase bisect
        } else {
            set offset [expr {$offset == 0 ? $step : 2.0 * $offset}]
            if {$verdict} {
                if {$x <= $low} {
                    throw {SHOAL SEQ NO_BRACKET} "$what: passes at [format %.6g $x] ps, the end of the reach, so no bracket is found"
                }
                set x [expr {max($low, $start - $offset)}]
            } else {
                if {$x >= $high} {
                    throw {SHOAL SEQ NO_BRACKET} "$what: fails at [format %.6g $x] ps, the end of the reach, so no bracket is found"
                }
                set x [expr {min($high, $start + $offset)}]
            }
            return [dict replace $search next $x offset $offset]
        }
    } else {
        dict incr search steps
    }
    if {abs($p - $f) <= $resolution || [dict get $search steps] >= $max_steps} {
        return [dict replace $search done 1 value $p]
    }
    return [dict replace $search next [expr {($p + $f) / 2.0}]]
}

proc ::shoal::seq::simulate {jobs label} {
    return [::shoal::char::simulate $jobs $label]
}

# Bisect every item together, one pool batch a step. An item is a dict: name, probe (the
# deck's probe without x), kind, dir, reference (a delay in ps, or {}), and the search.
# Returns the items with their searches done.
proc ::shoal::seq::search {ctx items label} {
    set round 0
    while 1 {
        set jobs [dict create]
        foreach item $items {
            if {[dict get $item search done]} {
                continue
            }
            set probe [dict replace [dict get $item probe] x [dict get $item search next]]
            dict set jobs [dict get $item name] [deck $ctx $probe]
        }
        if {![dict size $jobs]} {
            return $items
        }
        incr round
        set res [simulate $jobs "$label step $round"]
        set out {}
        foreach item $items {
            if {![dict get $item search done]} {
                set m [dict get $res [dict get $item name]]
                lassign [verdict $ctx [dict get $item kind] [dict get $item dir] $m [dict get $item reference]] pass
                dict set item search [search_step [dict get $item search] $pass [dict get $item what]]
            }
            lappend out $item
        }
        set items $out
    }
}

# Probe names: letters, digits and _ only
proc ::shoal::seq::name {args} {
    return [regsub -all {[^A-Za-z0-9_]} [join $args _] _]
}

# The reference CLK to Q delay of each push-out probe, at x = far: a probe that fails to
# switch there is an error
proc ::shoal::seq::references {ctx probes far label} {
    set jobs [dict create]
    dict for {name probe} $probes {
        dict set jobs $name [deck $ctx [dict replace $probe x [dict get $far $name]]]
    }
    set res [simulate $jobs $label]
    set out [dict create]
    dict for {name probe} $probes {
        set m [dict get $res $name]
        if {![dict exists $m q_delay]} {
            error "[dict get $ctx cell] [what [dict replace $probe x [dict get $far $name]]]: Q does not switch at the reference"
        }
        dict set out $name [expr {[dict get $m q_delay] * 1e12}]
    }
    return $out
}

# Bisect one constraint or pulse table at the given points, each {slew clock_slew}, and
# return {point {table value}} with the floor marks and the reference delays. With only, a
# dict of point to tables, just those tables are bisected at each point.
proc ::shoal::seq::constraint_points {ctx kind points {starts {}} {divide 1} {only {}}} {
    variable kinds
    set cell [dict get $ctx cell]
    set seq [dict get $ctx seq]
    set load [lindex [dict get $ctx grid loads_ff] 0]
    set reach [dict get $seq bisect reach_ps]
    set tables [expr {[dict exists $kinds $kind] ? [dict get $kinds $kind tables] : [pulse_tables $kind]}]

    # Make each point's probes
    set probes [dict create]
    set far [dict create]
    set info [dict create]
    foreach p $points {
        lassign $p slew clock_slew
        foreach {table dir} $tables {
            set k [::shoal::char::pt $slew $clock_slew]
            if {[dict size $only] && (![dict exists $only $k] || $table ni [dict get $only $k])} {
                continue
            }
            set probe_kind [probe_kind $kind $dir]
            set probe [dict create kind $probe_kind dir [expr {$dir in {high low} ? "rise" : $dir}] \
                           slew $slew clock_slew $clock_slew load $load x 0]
            if {$divide != 1} {
                dict set probe divide $divide
            }
            set name [name $cell $kind $table [format %.6g $slew] [format %.6g $clock_slew] $divide]
            dict set probes $name $probe
            dict set info $name [list $p $table]
            if {$probe_kind in {high low pulse}} {
                dict set far $name [expr {[floor $ctx $slew] + $reach}]
            } else {
                dict set far $name $reach
            }
        }
    }

    # Take the reference delays where the push-out rule needs one
    set needs [dict filter $probes script {name probe} {expr {[dict get $probe kind] ni {hold removal}}}]
    set refs [dict create]
    if {[dict size $needs]} {
        set refs [references $ctx $needs $far "$cell $kind references"]
    }

    # Bisect them all
    set items {}
    dict for {name probe} $probes {
        set pk [dict get $probe kind]
        if {$pk in {high low pulse}} {
            set low [floor $ctx [dict get $probe slew]]
            set search [search_start $low $low [expr {$low + $reach}] [dict get $seq bisect step_ps] \
                            [dict get $seq bisect resolution_ps] [dict get $seq bisect max_steps] 1]
        } else {
            set search [search_start 0.0 -$reach $reach [dict get $seq bisect step_ps] \
                            [dict get $seq bisect resolution_ps] [dict get $seq bisect max_steps]]
        }
        lassign [dict get $info $name] p table

        # Start from the grid's value where there is one, on the reach's own 0.1 ps steps
        set k [::shoal::char::pt {*}$p]
        if {[dict exists $starts $k $table]} {
            set guess [expr {round([dict get $starts $k $table] * 10.0) / 10.0}]
            set guess [expr {min(max($guess, [dict get $search low]), [dict get $search high])}]
            dict set search start $guess
            dict set search next $guess
        }
        lappend items [dict create name $name probe $probe kind $pk dir [dict get $probe dir] \
                           reference [expr {[dict exists $refs $name] ? [dict get $refs $name] : {}}] \
                           search $search what "$cell $kind $table at [format %.6g [lindex $p 0]] ps, [format %.6g [lindex $p 1]] ps"]
    }
    set items [search $ctx $items "$cell $kind"]
    set out [dict create]
    foreach item $items {
        lassign [dict get $info [dict get $item name]] p table
        set k [::shoal::char::pt {*}$p]
        dict set out $k $table [dict get $item search value]
        dict set out $k floored_$table [dict get $item search floored]
        dict set out $k reference_$table [dict get $item reference]
        dict set out $k steps_$table [dict get $item search steps]
    }
    return $out
}

proc ::shoal::seq::pulse_tables {kind} {
    variable pulses
    if {![regexp {^pulse_(clock|reset)$} $kind - which]} {
        error "shoal::seq: kind '$kind' is not setup, hold, recovery, removal, pulse_clock or pulse_reset"
    }
    return [dict get $pulses $which tables]
}

proc ::shoal::seq::probe_kind {kind dir} {
    switch -- $kind {
        pulse_clock { return [expr {$dir eq "high" ? "high" : "low"}] }
        pulse_reset { return pulse }
        default { return $kind }
    }
}

# The narrowest full-swing trapezoid pulse, S / 0.6 for 20-80% thresholds: the wider of the
# two ramps' full swings, so that the pulse reaches both rails
proc ::shoal::seq::floor {ctx slew_ps} {
    return [expr {max([full $ctx $slew_ps rise], [full $ctx $slew_ps fall])}]
}

# Delay tables of one point of a clock or reset arc group, from the measures of its probes.
# A delay probe must switch both outputs and settle them, and start from the state it set.
proc ::shoal::seq::delay_tables {ctx probe m} {
    set vdd [dict get $ctx vdd]
    set derate [dict get $ctx thresholds slew_derate_from_library]
    set keep [expr {[dict get $ctx seq keep_pct] / 100.0 * $vdd}]
    set what "[dict get $ctx cell] [what $probe]"
    set qdir [expr {[dict get $probe kind] eq "reset" ? "fall" : [dict get $probe dir]}]
    set qndir [expr {$qdir eq "rise" ? "fall" : "rise"}]
    set old [expr {$qdir eq "rise" ? 0.0 : $vdd}]
    if {abs([dict get $m q_at] - $old) > $keep} {
        error "$what: Q at [dict get $m q_at] V before the edge, not within [format %.4g $keep] V of $old V: the state was not set"
    }
    foreach name {q_delay q_slew qn_delay qn_slew} {
        if {![dict exists $m $name]} {
            error "$what: no $name, so an output did not switch"
        }
    }
    ::shoal::char::settled $ctx [dict get $m q_end] $qdir "$what: Q at [dict get $m q_end] V at the end" settle
    ::shoal::char::settled $ctx [dict get $m qn_end] $qndir "$what: Q_N at [dict get $m qn_end] V at the end" settle
    return [dict create q_cell_$qdir [expr {[dict get $m q_delay] * 1e12}] \
                q_${qdir}_transition [expr {[dict get $m q_slew] * 1e12 / $derate}] \
                qn_cell_$qndir [expr {[dict get $m qn_delay] * 1e12}] \
                qn_${qndir}_transition [expr {[dict get $m qn_slew] * 1e12 / $derate}]]
}

# The probes of a delay group at one point: clock, Q rising and Q falling; reset, one for
# each level of the clock and the data pins, of which the tables take the largest value
proc ::shoal::seq::delay_probes {group slew load} {
    set out {}
    if {$group eq "clock"} {
        foreach dir {rise fall} {
            lappend out [dict create kind clock dir $dir slew $slew clock_slew $slew load $load x 0]
        }
    } else {
        foreach c {0 1} {
            foreach d {0 1} {
                lappend out [dict create kind reset dir fall slew $slew clock_slew $slew load $load x 0 \
                                 clock_level $c data_level $d]
            }
        }
    }
    return $out
}

proc ::shoal::seq::delay_points {ctx group points} {
    set cell [dict get $ctx cell]
    set jobs [dict create]
    set names [dict create]
    foreach p $points {
        lassign $p slew load
        set i 0
        foreach probe [delay_probes $group $slew $load] {
            set name [name $cell $group [format %.6g $slew] [format %.6g $load] [incr i]]
            dict set jobs $name [deck $ctx $probe]
            dict lappend names [::shoal::char::pt $slew $load] [list $name $probe]
        }
    }
    set res [simulate $jobs "$cell $group delays"]
    set out [dict create]
    dict for {k list} $names {
        set merged [dict create]
        foreach entry $list {
            lassign $entry name probe
            dict for {table value} [delay_tables $ctx $probe [dict get $res $name]] {
                if {![dict exists $merged $table] || $value > [dict get $merged $table]} {
                    dict set merged $table $value
                }
            }
        }
        dict set out $k $merged
    }
    return $out
}

# Linear interpolation on one axis
proc ::shoal::seq::linear {axis values x} {
    set i [::shoal::table::interval $axis $x]
    set a [lindex $axis $i]
    set b [lindex $axis $i+1]
    set u [expr {($x - $a) / double($b - $a)}]
    return [expr {[lindex $values $i] * (1.0 - $u) + [lindex $values $i+1] * $u}]
}

# The check points of a grid: midpoints of kind s (on index_1) and l (on index_2) and, with
# centres, the cell centres of kind c; a 1-D grid has l {}
proc ::shoal::seq::checks {s l centres} {
    if {![llength $l]} {
        set out {}
        for {set i 0} {$i < [llength $s] - 1} {incr i} {
            lappend out [list s $i 0 [expr {([lindex $s $i] + [lindex $s $i+1]) / 2.0}] {}]
        }
        return $out
    }
    set out [::shoal::char::checks $s $l]
    if {$centres} {
        lappend out {*}[::shoal::char::centres $s $l]
    }
    return $out
}

proc ::shoal::seq::grid_points {s l} {
    set out {}
    foreach x $s {
        if {![llength $l]} {
            lappend out [list $x {}]
            continue
        }
        foreach y $l {
            lappend out [list $x $y]
        }
    }
    return $out
}

proc ::shoal::seq::key {x y} {
    return [expr {$y eq {} ? [format %.6g $x] : [::shoal::char::pt $x $y]}]
}

# A table's rows on a grid from the memo, or its one row where the grid is 1-D
proc ::shoal::seq::rows {memo table s l} {
    if {![llength $l]} {
        return [lmap x $s {dict get $memo [key $x {}] $table}]
    }
    return [lmap x $s {lmap y $l {dict get $memo [key $x $y] $table}}]
}

proc ::shoal::seq::interpolate {s l rows x y} {
    if {![llength $l]} {
        return [linear $s $rows $x]
    }
    return [::shoal::table::bilinear $s $l $rows $x $y]
}

# Each table's error at each check point, as dicts of table, kind, i, j, x, y, value,
# bilinear, error_ps and error_pct
proc ::shoal::seq::errors {memo tables s l pts} {
    set out {}
    foreach t $tables {
        set rows [rows $memo $t $s $l]
        foreach c $pts {
            lassign $c kind i j x y
            set sim [dict get $memo [key $x $y] $t]
            set bil [interpolate $s $l $rows $x $y]
            set ps [expr {$bil - $sim}]
            set pct [expr {$sim == 0 ? ($ps == 0 ? 0.0 : Inf) : abs($ps) / abs($sim) * 100.0}]
            lappend out [dict create table $t kind $kind i $i j $j x $x y $y value $sim bilinear $bil \
                             error_ps $ps error_pct $pct]
        }
    }
    return $out
}

# Whether an error misses: more than tolerance_pct, and more than tolerance_ps where one is given
proc ::shoal::seq::misses {error tolerance_pct tolerance_ps} {
    set pct [dict get $error error_pct]
    if {$pct <= $tolerance_pct} {
        return 0
    }
    return [expr {$tolerance_ps eq {} || abs([dict get $error error_ps]) > $tolerance_ps}]
}

# Refine a grid of s (and l, empty for 1-D) until every check point of every table is
# within tolerance, gaining at most max points an axis. evaluate is a command prefix given
# a list of {x y} points and returning a dict of point key to {table value}.
proc ::shoal::seq::refine {s l tables evaluate tolerance_pct tolerance_ps max centres} {
    set memo [dict create]
    set round 0
    while 1 {
        incr round
        set pts [checks $s $l $centres]

        # Simulate the grid, then the checks from the grid's bilinear values
        set want {}
        foreach p [grid_points $s $l] {
            if {![dict exists $memo [key {*}$p]]} {
                lappend want $p
            }
        }
        if {[llength $want]} {
            set memo [dict merge $memo [{*}$evaluate $want {}]]
        }
        set want {}
        set guesses [dict create]
        foreach c $pts {
            lassign $c - - - x y
            if {[dict exists $memo [key $x $y]]} {
                continue
            }
            lappend want [list $x $y]
            foreach t $tables {
                dict set guesses [key $x $y] $t [interpolate $s $l [rows $memo $t $s $l] $x $y]
            }
        }
        if {[llength $want]} {
            set memo [dict merge $memo [{*}$evaluate $want $guesses]]
        }
        set errs [errors $memo $tables $s $l $pts]
        set missed {}
        foreach e $errs {
            if {[misses $e $tolerance_pct $tolerance_ps]} {
                lappend missed $e
            }
        }
        if {![llength $missed]} {
            break
        }

        # Halve the intervals whose checks miss, worst first, within max points an axis
        set ss [split_axis $missed s $s $max]
        set ls [expr {[llength $l] ? [split_axis $missed l $l $max] : {}}]
        if {![llength $ss] && ![llength $ls]} {
            break
        }
        set s [::shoal::char::halve $s $ss]
        if {[llength $l]} {
            set l [::shoal::char::halve $l $ls]
        }
    }
    set worst {}
    foreach t $tables {
        set one [lsearch -all -inline -index 1 [lmap e $errs {list [dict get $e error_pct] $t $e}] $t]
        set row [lindex [lsort -real -decreasing -index 0 [lmap o $one {list [dict get [lindex $o 2] error_pct] [lindex $o 2]}]] 0 1]
        lappend worst $row
    }
    set left {}
    foreach e $errs {
        if {[misses $e $tolerance_pct $tolerance_ps]} {
            lappend left $e
        }
    }
    return [dict create index_1 $s index_2 $l memo $memo rounds $round worst $worst missed $left]
}

# Intervals of one axis to halve: a check of kind s blames its index_1 interval i, of kind
# l its index_2 interval j. A missed centre blames both only where no midpoint on its cell's
# edges misses, since those already name the axis that bends.
proc ::shoal::seq::split_axis {missed axis values max} {
    set worst [dict create]
    foreach e $missed {
        set kind [dict get $e kind]
        if {$kind ne "c" && $kind ne $axis} {
            continue
        }
        if {$kind eq "c" && [edge_missed $missed [dict get $e i] [dict get $e j]]} {
            continue
        }
        set k [dict get $e [expr {$axis eq "s" ? "i" : "j"}]]
        if {![dict exists $worst $k] || [dict get $worst $k] < [dict get $e error_pct]} {
            dict set worst $k [dict get $e error_pct]
        }
    }
    set room [expr {$max - [llength $values]}]
    set out {}
    foreach {k err} [lsort -real -decreasing -stride 2 -index 1 $worst] {
        if {[llength $out] >= $room} {
            break
        }
        lappend out $k
    }
    return $out
}

proc ::shoal::seq::edge_missed {missed i j} {
    foreach e $missed {
        set k [dict get $e kind]
        set a [dict get $e i]
        set b [dict get $e j]
        if {($k eq "s" && $a == $i && ($b == $j || $b == $j + 1))
            || ($k eq "l" && $b == $j && ($a == $i || $a == $i + 1))} {
            return 1
        }
    }
    return 0
}

# The misses of a refined grid as {table error slew load}, as combinational arcs give them
proc ::shoal::seq::miss_rows {result} {
    set out {}
    foreach e [dict get $result missed] {
        lappend out [list [dict get $e table] [format %.2f [dict get $e error_pct]] \
                         [format %.6g [dict get $e x]] [expr {[dict get $e y] eq {} ? {} : [format %.6g [dict get $e y]]}]]
    }
    return $out
}

# Evaluate a constraint kind at points, giving each table's value
proc ::shoal::seq::constraint_eval {ctx kind points guesses} {
    set pts [lmap p $points {list [lindex $p 0] [expr {[lindex $p 1] eq {} ? [lindex $p 0] : [lindex $p 1]}]}]
    set starts [dict create]
    foreach p $points q $pts {
        if {[dict exists $guesses [key {*}$p]]} {
            dict set starts [::shoal::char::pt {*}$q] [dict get $guesses [key {*}$p]]
        }
    }
    set res [constraint_points $ctx $kind $pts $starts]
    set out [dict create]
    foreach p $points q $pts {
        dict set out [key {*}$p] [dict get $res [::shoal::char::pt {*}$q]]
    }
    return $out
}

proc ::shoal::seq::delay_eval {ctx group points {guesses {}}} {
    return [delay_points $ctx $group $points]
}

# Characterise one flip-flop at one PVT
proc ::shoal::seq::cell {pvt cell} {
    variable kinds
    variable pulses
    set ctx [context $pvt $cell]
    set spec [dict get $ctx cellspec]
    set roles [dict get $ctx roles]
    set seq [dict get $ctx seq]
    set out [dict create cell $cell pvt $pvt area [::shoal::kit::area $cell] sequential 1 \
                 ff [dict get $spec ff] inputs [dict create] outputs [dict create] arcs {} constraints {} \
                 grids {}]

    # Characterise the clock and reset arcs
    set s [dict get $ctx slews_ps]
    set l [dict get $ctx grid loads_ff]
    set tol [dict get $ctx refine tolerance_pct]
    set max [dict get $ctx refine max_points]
    set q [dict get $roles q]
    set qn [dict get $roles qn]
    foreach group {clock reset} related [list [dict get $roles clock] [dict get $roles reset]] {
        if {$group eq "clock"} {
            set tables {q_cell_rise q_rise_transition q_cell_fall q_fall_transition
                        qn_cell_rise qn_rise_transition qn_cell_fall qn_fall_transition}
        } else {
            set tables {q_cell_fall q_fall_transition qn_cell_rise qn_rise_transition}
        }
        puts "char: $cell $group arcs"
        set r [refine $s $l $tables [list ::shoal::seq::delay_eval $ctx $group] $tol {} $max 0]
        set cs [::shoal::char::centres [dict get $r index_1] [dict get $r index_2]]
        set centre_errors [errors [dict merge [dict get $r memo] [delay_eval $ctx $group [lmap c $cs {lrange $c 3 4}]]] \
                               $tables [dict get $r index_1] [dict get $r index_2] $cs]
        set misses [miss_rows $r]
        foreach o [list $q $qn] prefix {q qn} {
            set type [expr {$group eq "clock" ? "rising_edge" : ($prefix eq "q" ? "clear" : "preset")}]
            set sense [expr {$group eq "clock" ? "non_unate" : ($prefix eq "q" ? "positive_unate" : "negative_unate")}]
            set arc [dict create related $related pin $o type $type sense $sense when {} \
                         index_1 [dict get $r index_1] index_2 [dict get $r index_2] rounds [dict get $r rounds] \
                         points [dict size [dict get $r memo]] misses {}]
            foreach t $tables {
                if {[string match ${prefix}_* $t]} {
                    set name [string range $t [string length $prefix]+1 end]
                    dict set arc $name [rows [dict get $r memo] $t [dict get $r index_1] [dict get $r index_2]]
                }
            }
            dict set arc worst [lmap w [dict get $r worst] {expr {[string match ${prefix}_* [dict get $w table]] ? $w : [continue]}}]
            dict set arc centres [lmap e $centre_errors {expr {[string match ${prefix}_* [dict get $e table]] ? $e : [continue]}}]
            dict set arc misses [lmap m $misses {expr {[string match ${prefix}_* [lindex $m 0]] ? $m : [continue]}}]
            dict set out arcs [list {*}[dict get $out arcs] $arc]
        }
    }

    # Bisect the constraints on their grids
    set cslews [dict get $ctx constraint_slews_ps]
    set ctol [dict get $seq refine tolerance_pct]
    set cps [dict get $seq refine tolerance_ps]
    set cmax [dict get $seq refine max_points]
    set when_data [::shoal::char::when [list [dict get $roles reset] 1]]
    set when_reset [::shoal::char::when [list [dict get $roles data] 1]]
    foreach kind {setup hold recovery removal} {
        set info [dict get $kinds $kind]
        set pin [dict get $roles [dict get $info pin]]
        set tables [dict keys [dict get $info tables]]
        puts "char: $cell $kind"
        set r [refine $cslews $cslews $tables [list ::shoal::seq::constraint_eval $ctx $kind] $ctol $cps $cmax 1]
        set con [dict create pin $pin related [dict get $roles clock] type [dict get $info type] \
                     when [expr {[dict get $info pin] eq "data" ? $when_data : $when_reset}] \
                     index_1 [dict get $r index_1] index_2 [dict get $r index_2] rounds [dict get $r rounds] \
                     points [dict size [dict get $r memo]] worst [dict get $r worst] misses [miss_rows $r] \
                     references [reference_range [dict get $r memo] $tables] \
                     load [lindex $l 0] floored {}]
        foreach t $tables {
            dict set con $t [rows [dict get $r memo] $t [dict get $r index_1] [dict get $r index_2]]
        }
        dict set out constraints [list {*}[dict get $out constraints] $con]
    }
    foreach which {clock reset} {
        set pin [dict get $roles [dict get $pulses $which pin]]
        set tables [dict keys [dict get $pulses $which tables]]
        puts "char: $cell min_pulse_width on $pin"
        set r [refine [dict get $ctx pulse_slews_ps] {} $tables [list ::shoal::seq::constraint_eval $ctx pulse_$which] \
                   $ctol $cps $cmax 0]
        set floored {}
        dict for {k v} [dict get $r memo] {
            foreach t $tables {
                if {[dict get $v floored_$t] && $k in [lmap x [dict get $r index_1] {key $x {}}]} {
                    lappend floored [list $t $k]
                }
            }
        }
        set when [expr {$which eq "clock" ? [::shoal::char::when [list [dict get $roles data] 1 [dict get $roles reset] 1]]
                        : [::shoal::char::when [list [dict get $roles clock] 0 [dict get $roles data] 1]]}]
        set con [dict create pin $pin related $pin type min_pulse_width when $when \
                     index_1 [dict get $r index_1] index_2 {} rounds [dict get $r rounds] \
                     points [dict size [dict get $r memo]] worst [dict get $r worst] misses [miss_rows $r] \
                     references [reference_range [dict get $r memo] $tables] load [lindex $l 0] floored $floored]
        foreach t $tables {
            dict set con $t [rows [dict get $r memo] $t [dict get $r index_1] {}]
        }
        dict set out constraints [list {*}[dict get $out constraints] $con]
    }

    # Fit each input's capacitance as a combinational pin's, with the other inputs at their
    # spec levels, and keep its charge over swing beside it
    dict for {pin side} [dict get $ctx sides] {
        set charge [::shoal::char::pincap $ctx [list $pin $q positive_unate $side]]
        set c [::shoal::pinload::fit $ctx $pin]
        ::shoal::char::pincap_check $cell $pin [dict get $c rise] [dict get $c fall] \
            [dict get $ctx pincap_max_ff] "pin capacitance fit"
        # Bound each pin by the last transition of every table it indexes, as the constrained
        # or the related pin, and by the delay index of the arcs it starts
        set slew [lindex $s end]
        foreach con [dict get $out constraints] {
            if {[llength [dict get $con misses]]} {
                continue
            }
            if {[dict get $con pin] eq $pin} {
                set slew [expr {min($slew, [lindex [dict get $con index_1] end])}]
            }
            if {[dict get $con related] eq $pin && [llength [dict get $con index_2]]} {
                set slew [expr {min($slew, [lindex [dict get $con index_2] end])}]
            }
        }
        dict set out inputs $pin [dict create rise [dict get $c rise] fall [dict get $c fall] \
                                      max_transition $slew side $side charge $charge fit $c]
        if {$pin eq [dict get $roles clock]} {
            dict set out inputs $pin clock 1
        }
    }
    dict for {pin function} [dict get $spec outputs] {
        set load [lindex $l end]
        foreach a [dict get $out arcs] {
            if {[dict get $a pin] eq $pin && ![llength [dict get $a misses]]} {
                set load [expr {min($load, [lindex [dict get $a index_2] end])}]
            }
        }
        dict set out outputs $pin [dict create function $function max_capacitance $load \
                                       max_fanout [dict get $ctx grid max_fanout]]
    }
    dict set out ctx $ctx
    return $out
}

# The least and greatest reference delay of the push-out rule over a table's points, {} for
# hold and removal
proc ::shoal::seq::reference_range {memo tables} {
    set values {}
    dict for {k v} $memo {
        foreach t $tables {
            set r [dict get $v reference_$t]
            if {$r ne {}} {
                lappend values $r
            }
        }
    }
    if {![llength $values]} {
        return {}
    }
    return [list [::tcl::mathfunc::min {*}$values] [::tcl::mathfunc::max {*}$values]]
}
