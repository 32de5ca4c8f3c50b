# Pin capacitance fit

namespace eval ::shoal::pinload {
    namespace export fit refit invert range

    # Secant steps of a fresh fit, and the relative difference at which it stops
    variable max_steps 12
    variable delay_tolerance 1e-5
}

# The receiver's arc from its pin: the first arc of specs/cells.spec that starts there
proc ::shoal::pinload::receiver_arc {ctx pin} {
    set arc [lsearch -inline -index 0 [dict get $ctx cellspec arcs] $pin]
    if {$arc eq {}} {
        error "specs/cells.spec: [dict get $ctx cell] input $pin has no arc"
    }
    return $arc
}

# Whether a context is of a flip-flop, a cell of specs/cells.spec with an ff key
proc ::shoal::pinload::sequential {ctx} {
    return [dict exists $ctx cellspec ff]
}

# The driver of a receiver cell's fit: the spec's pinload driver, else the cell itself,
# through its first arc. A flip-flop has no combinational arc, so it can't drive a fit and
# must name its driver.
proc ::shoal::pinload::driver {rctx} {
    set name [dict get $rctx cell]
    if {[sequential $rctx] && ![dict exists $rctx grid pinload driver]} {
        throw {SHOAL PINLOAD SEQUENTIAL} "specs/char.spec: key 'cells/$name/pinload/driver' is missing; a sequential cell's pin fit needs a combinational driver"
    }
    if {[dict exists $rctx grid pinload driver]} {
        set name [dict get $rctx grid pinload driver]
    }
    set dctx [::shoal::char::context [dict get $rctx pvt] $name]
    if {[sequential $dctx]} {
        throw {SHOAL PINLOAD SEQUENTIAL} "specs/char.spec: key 'cells/[dict get $rctx cell]/pinload/driver' is\
            $name, a sequential cell, which has no combinational arc to drive the fit"
    }
    return [list $dctx [lindex [dict get $dctx cellspec arcs] 0]]
}

# The middle of a driver's slew index, where the fit is made
proc ::shoal::pinload::middle_slew {dctx} {
    set s [dict get $dctx slews_ps]
    return [lindex $s [expr {[llength $s] / 2}]]
}

# One stage deck: the driver's arc at a slew into a lumped capacitor {lumped FF}, or into
# a receiver loaded by one copy of itself {receiver RCTX PIN}
proc ::shoal::pinload::deck {dctx darc slew_ps load} {
    lassign $darc related pin sense side
    lassign [::shoal::char::connect $dctx $related in $pin out $side driver_] ports sides
    set lines [list $sides]
    switch -- [lindex $load 0] {
        lumped {
            set load_ff [lindex $load 1]
            if {![string is double -strict $load_ff] || $load_ff != $load_ff || $load_ff <= 0} {
                error "stage of [dict get $dctx cell]: lumped load '$load_ff' fF is not a positive number"
            }
            set name "[format %.6g $load_ff] fF"
            set body "cload out 0 [::shoal::char::si $load_ff 1e-15]"
            set settle_ff $load_ff
        }
        receiver {
            lassign $load - rctx rpin
            set rcell [dict get $rctx cell]
            if {[sequential $rctx]} {
                lassign [flop_receiver $rctx $rpin] name body rsides
                lappend lines $rsides
            } else {
                set rarc [receiver_arc $rctx $rpin]
                lassign $rarc - rout - rside
                lassign [::shoal::char::connect $rctx $rpin out $rout next $rside receiver_] rports rsides
                lassign [::shoal::char::connect $rctx $rpin next $rout last $rside copy_] cports csides
                lappend lines $rsides $csides
                set name "$rcell/$rpin loaded by one copy of itself"
                set body "xreceiver $rports $rcell\nxcopy $cports $rcell"
            }
            set settle_ff [lindex [dict get $rctx grid pinload loads_ff] end]
        }
        default {
            error "stage load '$load' is not {lumped FF} or {receiver CONTEXT PIN}"
        }
    }
    set sidelines {}
    foreach line [split [join $lines \n] \n] {
        if {$line ne "* no side inputs"} {
            lappend sidelines $line
        }
    }
    if {![llength $sidelines]} {
        set sidelines [list "* no side inputs"]
    }
    set slots [dict merge [::shoal::char::timing $dctx $slew_ps $settle_ff] \
                   [::shoal::char::edge_slots $dctx $sense] [dict create \
        DRIVER [dict get $dctx cell] RELATED $related PIN $pin \
        SLEW_PS [format %.6g $slew_ps] LOAD_NAME $name LOAD $body \
        MODELS [::shoal::deck::models [dict get $dctx process]] \
        TEMP [dict get $dctx temp] OPTIONS [dict get $dctx options] \
        VDD [dict get $dctx vdd] SIDE [join $sidelines \n] PORTS $ports]]
    return [::shoal::deck::fill stage [::shoal::deck::template stage] $slots]
}

# A flip-flop as the fit's receiver: the pin on the driven node, the other inputs at the
# levels of cells.spec's sides, and each output loaded by the pincap load, as {name body
# sides}. Its outputs hold while the pin switches, so their load barely matters.
proc ::shoal::pinload::flop_receiver {rctx pin} {
    set cell [dict get $rctx cell]
    if {![dict exists $rctx cellspec sides $pin]} {
        error "specs/cells.spec: $cell gives input $pin no side levels"
    }
    set outputs [dict keys [dict get $rctx cellspec outputs]]
    lassign [::shoal::char::connect $rctx $pin out [lindex $outputs 0] next \
                 [dict get $rctx cellspec sides $pin] receiver_] ports sides
    set cap [::shoal::char::si [dict get $rctx grid pincap load_ff] 1e-15]
    set body [list "xreceiver $ports $cell" "cnext next 0 $cap"]
    foreach port [lrange $outputs 1 end] {
        lappend body "creceiver_$port receiver_open_$port 0 $cap"
    }
    return [list "$cell/$pin with its outputs at [format %.6g [dict get $rctx grid pincap load_ff]] fF" \
                [join $body \n] $sides]
}

# Stage delays in ps by the edge of the driven node, and the node's transitions in ps as
# rise_transition and fall_transition. An output that has not settled within the spec's
# share of its rail is an error, as for the NLDM decks.
proc ::shoal::pinload::delays {dctx m what} {
    set out [dict create]
    foreach edge {rise fall} {
        foreach name [list delay_$edge slew_$edge settle_$edge] {
            if {![dict exists $m $name]} {
                error "$what: no measure $name"
            }
        }
        set v [dict get $m settle_$edge]
        ::shoal::char::settled $dctx $v $edge "$what: driven node at $v V after its $edge edge" settle
        dict set out $edge [expr {[dict get $m delay_$edge] * 1e12}]
        dict set out ${edge}_transition [expr {[dict get $m slew_$edge] * 1e12}]
    }
    return $out
}

# Run stage decks, one a name, and give each its delays by edge. A failed run, a missing
# crossing among them, is an error naming the stage.
proc ::shoal::pinload::run {dctx stages label} {
    if {[catch {::shoal::char::simulate $stages $label} res opts]} {
        return -options $opts "$label: $res"
    }
    set out [dict create]
    dict for {name deck} $stages {
        dict set out $name [delays $dctx [dict get $res $name] "$label, $name"]
    }
    return $out
}

# The load at which a delay-against-load line, or a transition-against-load line, reaches
# the target, by straight lines between the index points. The values must rise with the
# load, and the target must lie within them: a fit outside the load index is an error.
proc ::shoal::pinload::invert {loads delays target what {kind delay}} {
    if {[llength $loads] < 2 || [llength $loads] != [llength $delays]} {
        error "$what: [llength $loads] loads and [llength $delays] ${kind}s; the fit needs two or more of each"
    }
    foreach v [list {*}$loads {*}$delays $target] {
        if {![string is double -strict $v] || $v != $v} {
            error "$what: '$v' is not a number"
        }
    }
    for {set i 1} {$i < [llength $loads]} {incr i} {
        if {[lindex $loads $i] <= [lindex $loads $i-1]} {
            error "$what: load index '$loads' is not strictly rising"
        }
        if {[lindex $delays $i] <= [lindex $delays $i-1]} {
            error "$what: $kind [format %.4f [lindex $delays $i]] ps at [lindex $loads $i] fF is not\
                above [format %.4f [lindex $delays $i-1]] ps at [lindex $loads $i-1] fF"
        }
    }
    if {$target < [lindex $delays 0] || $target > [lindex $delays end]} {
        error "$what: $kind [format %.4f $target] ps into the receiver lies outside\
            [format %.4f [lindex $delays 0]] to [format %.4f [lindex $delays end]] ps, the ${kind}s\
            over the fit's load index [lindex $loads 0] to [lindex $loads end] fF"
    }
    set i [::shoal::table::interval $delays $target]
    set d0 [lindex $delays $i]
    set d1 [lindex $delays $i+1]
    set c0 [lindex $loads $i]
    set c1 [lindex $loads $i+1]
    return [expr {$c0 + ($target - $d0) * ($c1 - $c0) / double($d1 - $d0)}]
}

# Fit rise_capacitance and fall_capacitance of one receiver pin, on the edge where the pin
# rises or falls. Each is the mean of two lumped loads: the one that gives the driver the
# delay it has into the transistor-level receiver, and the one that gives the driven node
# the transition it has there. OpenSTA takes a stage's delay and its output transition
# from one load, and the receiver keeps drawing charge after its input passes 50%, so
# the delay-matched load gives the next stage too fast an edge and the transition-matched
# one too slow a stage.
proc ::shoal::pinload::fit {rctx pin} {
    lassign [driver $rctx] dctx darc
    set cell [dict get $rctx cell]
    set slew [middle_slew $dctx]
    set loads [dict get $rctx grid pinload loads_ff]
    set stages [dict create receiver [deck $dctx $darc $slew [list receiver $rctx $pin]]]
    set i 0
    foreach c $loads {
        dict set stages lumped_[incr i] [deck $dctx $darc $slew [list lumped $c]]
    }
    set tag "${cell}_${pin}_[dict get $rctx pvt]"
    set res [run $dctx [prefix $stages pinload_$tag] "$cell/$pin pin capacitance fit"]
    set out [dict create driver [dict get $dctx cell] arc [lrange $darc 0 1] slew_ps $slew \
                 loads_ff $loads]
    foreach edge {rise fall} {
        foreach measure [list $edge ${edge}_transition] kind {delay transition} {
            set target [dict get $res pinload_${tag}_receiver $measure]
            set curve {}
            for {set k 1} {$k <= [llength $loads]} {incr k} {
                lappend curve [dict get $res pinload_${tag}_lumped_$k $measure]
            }
            dict set out ${edge}_${kind}_ff [invert $loads $curve $target "$cell/$pin $edge $kind" $kind]
            dict set out ${edge}_${kind}_ps $target
        }
        dict set out $edge [mean [dict get $out ${edge}_delay_ff] [dict get $out ${edge}_transition_ff]]
    }
    return $out
}

# The mean of the delay-matched and the transition-matched load
proc ::shoal::pinload::mean {delay_ff transition_ff} {
    return [expr {($delay_ff + $transition_ff) / 2.0}]
}

proc ::shoal::pinload::prefix {stages tag} {
    set out [dict create]
    dict for {name deck} $stages {
        dict set out ${tag}_$name $deck
    }
    return $out
}

# A fresh fit of one edge: the delay-matched and the transition-matched load each found
# by the secant method on the lumped load, started from the ends of the fit's load index so
# that it shares no interpolation with the written value, and their mean
proc ::shoal::pinload::refit {rctx pin edge} {
    set delay [secant $rctx $pin $edge delay]
    set transition [secant $rctx $pin $edge transition]
    return [dict create value [mean [dict get $delay value] [dict get $transition value]] \
                delay $delay transition $transition]
}

# The lumped load at which the driver's delay, or its driven node's transition, is within
# delay_tolerance of the receiver's, by the secant method. More than max_steps steps is an
# error.
proc ::shoal::pinload::secant {rctx pin edge kind} {
    variable max_steps
    variable delay_tolerance
    if {$kind ni {delay transition}} {
        error "secant: '$kind' is not delay or transition"
    }
    set measure [expr {$kind eq "delay" ? $edge : "${edge}_transition"}]
    lassign [driver $rctx] dctx darc
    set cell [dict get $rctx cell]
    set slew [middle_slew $dctx]
    set loads [dict get $rctx grid pinload loads_ff]
    set tag "refit_${cell}_${pin}_[dict get $rctx pvt]"
    set what "$cell/$pin $edge fresh $kind fit"

    # Measure the receiver and the two ends
    set c0 [lindex $loads 0]
    set c1 [lindex $loads end]
    set res [run $dctx [dict create ${tag}_receiver [deck $dctx $darc $slew [list receiver $rctx $pin]] \
        ${tag}_0 [deck $dctx $darc $slew [list lumped $c0]] \
        ${tag}_1 [deck $dctx $darc $slew [list lumped $c1]]] $what]
    set target [dict get $res ${tag}_receiver $measure]
    set f0 [expr {[dict get $res ${tag}_0 $measure] - $target}]
    set f1 [expr {[dict get $res ${tag}_1 $measure] - $target}]
    if {$f0 > 0 || $f1 < 0} {
        error "$what: $kind [format %.4f $target] ps into the receiver lies outside the ${kind}s\
            at [format %.6g $c0] and [format %.6g $c1] fF, the ends of the fit's load index"
    }

    # Step until the two agree
    for {set step 1} {$step <= $max_steps} {incr step} {
        if {$f1 == $f0} {
            error "$what: equal ${kind}s at [format %.6g $c0] and [format %.6g $c1] fF"
        }
        set c [expr {$c1 - $f1 * ($c1 - $c0) / ($f1 - $f0)}]
        if {$c <= 0} {
            error "$what: the secant step reached [format %.6g $c] fF"
        }
        set res [run $dctx [dict create ${tag}_[format %.9g $c] \
            [deck $dctx $darc $slew [list lumped $c]]] $what]
        set f [expr {[dict get $res ${tag}_[format %.9g $c] $measure] - $target}]
        if {abs($f) <= $delay_tolerance * $target} {
            return [dict create value $c steps $step ${kind}_ps $target]
        }
        set c0 $c1
        set f0 $f1
        set c1 $c
        set f1 $f
    }
    error "$what: no load within [expr {$delay_tolerance * 100}]% of the receiver's $kind after $max_steps steps"
}

# The checks' setting from specs/char.spec: the drivers of the stage check and the two limits
proc ::shoal::pinload::limits {} {
    set sf [::shoal::path specs char.spec]
    set spec [::shoal::spec::get $sf [::shoal::spec::read $sf] pinload_checks]
    foreach key {drivers refit_pct stage_pct} {
        if {![dict exists $spec $key]} {
            error "$sf: key 'pinload_checks/$key' is missing"
        }
    }
    foreach key {refit_pct stage_pct} {
        set value [dict get $spec $key]
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "$sf: key 'pinload_checks/$key' is '$value', not a positive number"
        }
    }
    return $spec
}

# Judge the written values of one pin against a fresh fit of each edge
proc ::shoal::pinload::judge_refit {key written fresh limit} {
    set rows {}
    foreach edge {rise fall} {
        foreach d [list $written $fresh] {
            if {![dict exists $d $edge] || ![string is double -strict [dict get $d $edge]]
                || [dict get $d $edge] <= 0} {
                error "$key $edge: no positive capacitance to compare"
            }
        }
        set w [dict get $written $edge]
        set f [dict get $fresh $edge]
        set error [expr {($w - $f) / $f * 100.0}]
        lappend rows [dict create pin $key edge $edge written_ff $w fresh_ff $f error_pct $error \
                          pass [expr {abs($error) <= $limit}]]
    }
    return $rows
}

# Judge stage rows. The written value is the mean of the delay-matched and the
# transition-matched load, so it must lie between them: a row passes when the driver's delay
# into it is at most the limit below its delay into the receiver, and the driven node's
# transition at most the limit above its transition there.
proc ::shoal::pinload::judge_stages {rows limit} {
    set out {}
    foreach row $rows {
        foreach key {error_pct transition_error_pct} {
            set value [dict get $row $key]
            if {![string is double -strict $value] || $value != $value} {
                error "[dict get $row pin] [dict get $row edge]: $key '$value' is not a number"
            }
        }
        dict set row pass [expr {[dict get $row error_pct] >= -$limit
                                 && [dict get $row transition_error_pct] <= $limit}]
        lappend out $row
    }
    return $out
}

# The stage check's points with the check drivers, each at its middle slew. The receiver's
# own driver, which made the fit, is left to the caller's slews.
proc ::shoal::pinload::driver_points {rctx drivers} {
    set own [dict get [lindex [driver $rctx] 0] cell]
    set points {}
    foreach name $drivers {
        if {$name eq $own} {
            continue
        }
        set cctx [::shoal::char::context [dict get $rctx pvt] $name]

        # Skip a flip-flop, which has no combinational arc to drive the stage
        if {[sequential $cctx]} {
            puts "pinload: $name is sequential; not a check driver"
            continue
        }
        lappend points [list $cctx [lindex [dict get $cctx cellspec arcs] 0] [middle_slew $cctx]]
    }
    return $points
}

# Run the stage check of a cell's input pins at the given points as one batch, {pin rows}
# by pin
proc ::shoal::pinload::check_points {rctx fits points} {
    set cell [dict get $rctx cell]

    # Skip a point driven by a flip-flop, which has no combinational arc to drive the stage
    set kept {}
    foreach point $points {
        if {[sequential [lindex $point 0]]} {
            puts "pinload: [dict get [lindex $point 0] cell] is sequential; no stage of $cell driven by it"
        } else {
            lappend kept $point
        }
    }
    if {![llength $kept]} {
        throw {SHOAL PINLOAD NO_POINT} "$cell stage check: no point driven by a combinational cell, so nothing would be checked"
    }
    set points $kept

    set stages [dict create]
    set tags {}
    dict for {pin fit} $fits {
        foreach point $points {
            lassign $point dctx darc slew
            set tag "stage_${cell}_${pin}_[dict get $rctx pvt]_[dict get $dctx cell]_[format %.6g $slew]"
            dict set stages ${tag}_receiver [deck $dctx $darc $slew [list receiver $rctx $pin]]
            foreach edge {rise fall} {
                dict set stages ${tag}_$edge [deck $dctx $darc $slew [list lumped [dict get $fit $edge]]]
            }
            lappend tags [list $pin $tag [dict get $dctx cell] $slew]
        }
    }
    set res [run [lindex $points 0 0] $stages "$cell stage check"]
    set out [dict create]
    foreach item $tags {
        lassign $item pin tag driver slew
        foreach edge {rise fall} {
            set real [dict get $res ${tag}_receiver $edge]
            set lumped [dict get $res ${tag}_$edge $edge]
            set real_transition [dict get $res ${tag}_receiver ${edge}_transition]
            set lumped_transition [dict get $res ${tag}_$edge ${edge}_transition]
            dict lappend out $pin [dict create pin $cell/$pin edge $edge driver $driver \
                slew_ps $slew receiver_ps $real lumped_ps $lumped \
                error_pct [expr {($lumped - $real) / double($real) * 100.0}] \
                receiver_transition_ps $real_transition lumped_transition_ps $lumped_transition \
                transition_error_pct [expr {($lumped_transition - $real_transition) / double($real_transition) * 100.0}]]
        }
    }
    return $out
}

proc ::shoal::pinload::all_pass {rows} {
    foreach row $rows {
        if {![dict get $row pass]} {
            return 0
        }
    }
    return 1
}

# The range of input slew over which a cell's fitted capacitances hold. The stage
# check runs at the first slew of the own driver's index (slews, else the spec's) and with
# each check driver; a
# miss there leaves the cell out. It then runs at the index's slews from the last one down,
# and the cell's inputs take as max_transition the largest slew at which every pin passes,
# so that a range where one capacitance can't stand for the receiver is not written. The
# rows of the least slew that missed are kept as the figure that stopped it.
proc ::shoal::pinload::range {rctx fits limits {slews {}}} {
    set limit [dict get $limits stage_pct]
    lassign [driver $rctx] dctx darc
    if {![llength $slews]} {
        set slews [dict get $dctx slews_ps]
    }
    set middle [middle_slew $dctx]

    # Check the first slew and the other drivers
    set fixed [list [list $dctx $darc [lindex $slews 0]] {*}[driver_points $rctx [dict get $limits drivers]]]
    set rows {}
    dict for {pin pinrows} [check_points $rctx $fits $fixed] {
        lappend rows {*}[judge_stages $pinrows $limit]
    }
    if {![all_pass $rows]} {
        return [dict create pass 0 rows $rows max_transition {} stopped {}]
    }

    # Step down from the last slew
    set stopped {}
    for {set i [expr {[llength $slews] - 1}]} {$i >= 0} {incr i -1} {
        set slew [lindex $slews $i]
        if {$slew <= $middle} {
            break
        }
        set top {}
        dict for {pin pinrows} [check_points $rctx $fits [list [list $dctx $darc $slew]]] {
            lappend top {*}[judge_stages $pinrows $limit]
        }
        if {[all_pass $top]} {
            break
        }
        set stopped $top
    }
    if {$slew <= $middle} {
        set slew $middle
        set top {}
    }
    return [dict create pass 1 rows [list {*}$rows {*}$top] max_transition $slew stopped $stopped]
}
