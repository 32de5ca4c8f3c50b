# RC corner arithmetic

namespace eval ::shoal::corner {
    namespace export bounds fit point scale coefficient bootstrap bootstrap_bound \
        bootstrap_unpaired resolved joint resistance

    # Relative mismatch allowed between Cg + Cc_left + Cc_right and Ctot of a split
    variable split_tolerance 1e-9

    # Call a fit column dependent when less than this fraction of it, scaled to unit length,
    # lies outside the span of the columns before it. Rounding leaves about 1e-15 of a truly
    # dependent column, and at the limit the slopes carry rounding errors near 1e-6.
    variable dependence 1e-9

    # The step in um to which ::shoal::stack::number rounds each wire's edges, and the least
    # count of such steps that 3 sigma of M must span. A smaller offset rounds to no move at
    # all, and every offset solve is then the solve at M = 0.
    variable coordinate_step 1e-9
    variable offset_steps 10
}

proc ::shoal::corner::check_numbers {command what values {code SAMPLES}} {
    foreach value $values {
        if {![::shoal::fd::finite $value]} {
            throw [list SHOAL CORNER $code] "shoal::corner::$command: $what '$value' is not a number"
        }
    }
}

# Check the 4-variable set: one group a draw, each the draw's offset solves. A plain
# number is a group of one.
proc ::shoal::corner::check_groups {command what groups} {
    set n [llength $groups]
    if {$n < 2} {
        throw {SHOAL CORNER SAMPLES} "shoal::corner::$command: $what has $n\
            draw[expr {$n == 1 ? {} : {s}}], at least 2 needed"
    }
    set d 0
    set first {}
    foreach group $groups {
        if {[catch {llength $group} size] || $size < 1} {
            throw {SHOAL CORNER SAMPLES} "shoal::corner::$command: $what draw $d holds no values"
        }
        if {$first eq {}} {
            set first $size
        } elseif {$size != $first} {
            throw {SHOAL CORNER SAMPLES} "shoal::corner::$command: $what draw $d holds $size values, draw 0 $first"
        }
        check_numbers $command "$what value" $group
        incr d
    }
    return $n
}

proc ::shoal::corner::check_sample {command what values} {
    set n [llength $values]
    if {$n < 2} {
        throw {SHOAL CORNER SAMPLES} "shoal::corner::$command: $what has $n\
            value[expr {$n == 1 ? {} : {s}}], at least 2 needed"
    }
    check_numbers $command "$what value" $values
    return $n
}

# Standard deviation with n - 1
proc ::shoal::corner::deviation {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) * ($value - $mean)}]
    }
    return [expr {sqrt($squares / ($n - 1))}]
}

proc ::shoal::corner::split_parts {command split} {
    if {[catch {dict size $split}]} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::$command: split '$split' is not a dict"
    }
    set out {}
    foreach key {Cg Cc_left Cc_right Ctot} {
        if {![dict exists $split $key]} {
            throw {SHOAL CORNER ARGUMENT} "shoal::corner::$command: split '$split' has no $key"
        }
        set value [dict get $split $key]
        check_numbers $command "$key of the split" [list $value] ARGUMENT
        if {$value < 0} {
            throw {SHOAL CORNER ARGUMENT} "shoal::corner::$command: $key $value of the split is negative"
        }
        lappend out $value
    }
    return $out
}

# Check a split and return its Cg, Cc_left, Cc_right and Ctot
proc ::shoal::corner::check_split {command split} {
    variable split_tolerance
    lassign [split_parts $command $split] cg left right ctot
    if {$ctot <= 0} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::$command: Ctot $ctot of the split is not positive"
    }
    set sum [expr {$cg + $left + $right}]
    if {abs($sum - $ctot) > $split_tolerance * $ctot} {
        throw {SHOAL CORNER SPLIT} "shoal::corner::$command: Cg + Cc_left + Cc_right is $sum against Ctot $ctot,\
            [format %.3g [expr {($sum - $ctot) / $ctot}]] relative, beyond $split_tolerance"
    }
    return [list $cg $left $right $ctot]
}

proc ::shoal::corner::check_resamples {command n resamples} {
    set count [llength $resamples]
    if {$count < 2} {
        throw {SHOAL CORNER RESAMPLES} "shoal::corner::$command: $count resample[expr {$count == 1 ? {} : {s}}],\
            at least 2 needed"
    }
    set r 0
    foreach indices $resamples {
        if {[llength $indices] != $n} {
            throw {SHOAL CORNER RESAMPLES} "shoal::corner::$command: resample $r has [llength $indices] indices\
                for $n samples"
        }

        # Sort to find the least and greatest index at C speed
        if {[catch {lsort -integer $indices} sorted] || [lindex $sorted 0] < 0 || [lindex $sorted end] >= $n} {
            foreach index $indices {
                if {![string is entier -strict $index] || $index < 0 || $index >= $n} {
                    break
                }
            }
            throw {SHOAL CORNER RESAMPLES} "shoal::corner::$command: resample $r holds index '$index',\
                outside 0 to [expr {$n - 1}]"
        }
        incr r
    }
    return $count
}

# Each draw's mean, squared mean and spread about its mean, shifted by the mean of all
# values, for the resampled bounds
proc ::shoal::corner::draw_sums {groups} {
    set values [concat {*}$groups]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set size [llength [lindex $groups 0]]
    set sums {}
    foreach group $groups {
        if {[llength $group] != $size} {
            throw {SHOAL CORNER SAMPLES} "shoal::corner::resampled_bounds: draws of [llength $group] and of\
                $size solves are mixed"
        }
        set m 0.0
        foreach value $group {
            set m [expr {$m + ($value - $mean)}]
        }
        set m [expr {$m / $size}]
        set within 0.0
        foreach value $group {
            set d [expr {$value - $mean - $m}]
            set within [expr {$within + $d * $d}]
        }
        lappend sums [list $m [expr {$m * $m}] $within]
    }
    return [list $mean $size $sums]
}

# Mean + 3 sd and mean - 3 sd of each resample, as two lists. Each element of GROUPS is a
# draw's values, all draws of one size, and a resample takes a draw with all its solves.
# The solves of one draw are correlated, so the plain variance of all values would run low,
# for pairs by a factor (2n - 1 - rho) / (2n - 1); on Metal2 1x/1x at 200 draws that moved
# kM and km by 2 SE. The variance is taken as within / (n g) + between / (n - 1), which is
# unbiased whatever rho is, and for draws of one value is the usual sample variance.
proc ::shoal::corner::resampled_bounds {groups resamples} {
    lassign [draw_sums $groups] mean size sums
    set plus {}
    set minus {}
    foreach indices $resamples {
        # Sum in a foreach, which measured twice as fast as lmap with tcl::mathop::+ here
        set sum 0.0
        set squares 0.0
        set within 0.0
        foreach index $indices {
            lassign [lindex $sums $index] m q w
            set sum [expr {$sum + $m}]
            set squares [expr {$squares + $q}]
            set within [expr {$within + $w}]
        }
        set n [llength $indices]
        set offset [expr {$sum / $n}]
        set variance [expr {$within / ($n * $size) + max(0.0, $squares - $sum * $offset) / ($n - 1)}]
        set sd [expr {sqrt($variance)}]
        lappend plus [expr {$mean + $offset + 3.0 * $sd}]
        lappend minus [expr {$mean + $offset - 3.0 * $sd}]
    }
    return [list $plus $minus]
}

# Bounds of the 4-variable set by the same estimator, over all draws once
proc ::shoal::corner::group_bounds {groups} {
    set n [llength $groups]
    set all {}
    for {set i 0} {$i < $n} {incr i} {
        lappend all $i
    }
    lassign [resampled_bounds $groups [list $all]] plus minus
    set max [lindex $plus 0]
    set min [lindex $minus 0]
    set values [concat {*}$groups]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    return [dict create mean $mean sd [expr {($max - $min) / 6.0}] max $max min $min count $n]
}

# Standard deviation of k over the resamples, from bounds of the same side
proc ::shoal::corner::k_deviation {command bounds3 bounds4 coupling ctot} {
    if {[tcl::mathfunc::min {*}$bounds3] <= 0} {
        throw {SHOAL CORNER SAMPLES} "shoal::corner::$command: a resample gives a 3-variable bound of\
            [tcl::mathfunc::min {*}$bounds3], not positive"
    }
    return [deviation [lmap b3 $bounds3 b4 $bounds4 {expr {1.0 + ($b4 - $b3) * $ctot / ($coupling * $b3)}}]]
}

proc ::shoal::corner::point_coupling {command split} {
    lassign [check_split $command $split] cg left right ctot
    set coupling [expr {$left + $right}]
    if {$coupling <= 0} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::$command: Cc_left + Cc_right of the split is $coupling,\
            no coupling to scale"
    }
    return [list $coupling $ctot]
}

proc ::shoal::corner::side_index {command side} {
    set i [lsearch -exact {max min} $side]
    if {$i < 0} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::$command: side '$side' is not max or min"
    }
    return $i
}

proc ::shoal::corner::bounds {values} {
    set n [check_sample bounds sample $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sd [deviation $values]
    return [dict create mean $mean sd $sd max [expr {$mean + 3.0 * $sd}] min [expr {$mean - 3.0 * $sd}] count $n]
}

proc ::shoal::corner::fit {rows values} {
    variable dependence
    set n [llength $rows]
    if {[llength $values] != $n} {
        throw {SHOAL CORNER SAMPLES} "shoal::corner::fit: $n rows against [llength $values] values"
    }
    set k [llength [lindex $rows 0]]
    if {$k < 1} {
        throw {SHOAL CORNER SAMPLES} "shoal::corner::fit: row 0 is empty"
    }
    set r 0
    foreach row $rows {
        if {[llength $row] != $k} {
            throw {SHOAL CORNER SAMPLES} "shoal::corner::fit: row $r has [llength $row] numbers, row 0 has $k"
        }
        check_numbers fit "value in row $r" $row
        incr r
    }
    check_numbers fit response $values
    if {$n <= $k} {
        throw {SHOAL CORNER SAMPLES} "shoal::corner::fit: $n samples for $k variables, more than $k needed"
    }

    # Centre the response
    set ymean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set y [lmap value $values {expr {$value - $ymean}}]

    # Centre each column and scale it to unit length
    set means {}
    set scales {}
    set columns {}
    for {set j 0} {$j < $k} {incr j} {
        set column [lmap row $rows {lindex $row $j}]
        set mean [expr {[tcl::mathop::+ {*}$column] / double($n)}]
        set column [lmap x $column {expr {$x - $mean}}]
        set length [expr {sqrt([tcl::mathop::+ {*}[lmap x $column {expr {$x * $x}}]])}]
        # Call a column constant when its RMS spread is below the same fraction of its size
        set size [tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row $j])}}]]
        if {$length == 0 || $length <= $dependence * $size * sqrt($n)} {
            throw {SHOAL CORNER FIT} "shoal::corner::fit: column $j never varies, the fit is singular"
        }
        lappend means $mean
        lappend scales $length
        lappend columns [lmap x $column {expr {$x / $length}}]
    }

    # Reduce to R by Householder reflections
    set diagonal {}
    for {set j 0} {$j < $k} {incr j} {
        set v [lrange [lindex $columns $j] $j end]
        set norm [expr {sqrt([tcl::mathop::+ {*}[lmap x $v {expr {$x * $x}}]])}]
        if {$norm <= $dependence} {
            throw {SHOAL CORNER FIT} "shoal::corner::fit: column $j depends on the columns before it\
                ([format %.3g $norm] of it outside their span), the fit is singular"
        }
        set alpha [expr {[lindex $v 0] > 0 ? -$norm : $norm}]
        lset v 0 [expr {[lindex $v 0] - $alpha}]
        set vv [tcl::mathop::+ {*}[lmap x $v {expr {$x * $x}}]]
        lappend diagonal $alpha

        # Reflect the later columns and the response
        for {set l [expr {$j + 1}]} {$l <= $k} {incr l} {
            set target [expr {$l < $k ? [lindex $columns $l] : $y}]
            set tail [lrange $target $j end]
            set f [expr {2.0 * [tcl::mathop::+ {*}[lmap a $tail b $v {expr {$a * $b}}]] / $vv}]
            set target [concat [lrange $target 0 [expr {$j - 1}]] [lmap a $tail b $v {expr {$a - $f * $b}}]]
            if {$l < $k} {
                lset columns $l $target
            } else {
                set y $target
            }
        }
    }

    # Solve R b = Q'y from the bottom
    set b [lrepeat $k 0.0]
    for {set j [expr {$k - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $y $j]
        for {set l [expr {$j + 1}]} {$l < $k} {incr l} {
            set sum [expr {$sum - [lindex $columns $l $j] * [lindex $b $l]}]
        }
        lset b $j [expr {$sum / [lindex $diagonal $j]}]
    }

    # Undo the scaling
    set slopes [lmap bj $b scale $scales {expr {$bj / $scale}}]
    set intercept $ymean
    foreach a $slopes mean $means {
        set intercept [expr {$intercept - $a * $mean}]
    }

    # Take the residual from the original numbers
    set squares 0.0
    foreach row $rows value $values {
        set predicted $intercept
        foreach a $slopes x $row {
            set predicted [expr {$predicted + $a * $x}]
        }
        set squares [expr {$squares + ($value - $predicted) ** 2}]
    }
    return [dict create intercept $intercept slopes $slopes residual [expr {sqrt($squares / $n)}]]
}

proc ::shoal::corner::point {nominal sigmas slopes sign} {
    if {![string is double -strict $sign] || abs($sign) != 1} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::point: sign '$sign' is not +1 or -1"
    }
    set k [llength $nominal]
    if {$k < 1 || [llength $sigmas] != $k || [llength $slopes] != $k} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::point: $k nominal values, [llength $sigmas] sigmas and\
            [llength $slopes] slopes, not one each of at least one variable"
    }
    check_numbers point "nominal value" $nominal ARGUMENT
    check_numbers point sigma $sigmas ARGUMENT
    check_numbers point slope $slopes ARGUMENT
    foreach sigma $sigmas {
        if {$sigma < 0} {
            throw {SHOAL CORNER ARGUMENT} "shoal::corner::point: sigma $sigma is negative"
        }
    }

    # Scale by the spread of the linear model
    set length [expr {sqrt([tcl::mathop::+ {*}[lmap a $slopes s $sigmas {expr {($a * $s) ** 2}}]])}]
    if {$length == 0} {
        throw {SHOAL CORNER FIT} "shoal::corner::point: every slope times sigma is zero, no direction to a corner"
    }
    return [lmap mean $nominal s $sigmas a $slopes {
        expr {$mean + $sign * 3.0 * $a * $s * $s / $length}
    }]
}

proc ::shoal::corner::scale {split target} {
    lassign [check_split scale $split] cg left right ctot
    check_numbers scale target [list $target] ARGUMENT
    if {$target <= 0} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::scale: target $target is not positive"
    }
    set factor [expr {$target / double($ctot)}]
    dict set split Cg [expr {$cg * $factor}]
    dict set split Cc_left [expr {$left * $factor}]
    dict set split Cc_right [expr {$right * $factor}]
    dict set split Ctot $target
    return $split
}

proc ::shoal::corner::coefficient {bound3 bound4 split} {
    check_numbers coefficient bound [list $bound3 $bound4] ARGUMENT
    if {[catch {dict size $split}]} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::coefficient: split '$split' is not a dict"
    }
    foreach key {Cc_left Cc_right} {
        if {![dict exists $split $key]} {
            throw {SHOAL CORNER ARGUMENT} "shoal::corner::coefficient: split '$split' has no $key"
        }
        check_numbers coefficient "$key of the split" [list [dict get $split $key]] ARGUMENT
    }
    set coupling [expr {[dict get $split Cc_left] + [dict get $split Cc_right]}]
    if {$coupling <= 0} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::coefficient: Cc_left + Cc_right of the split is $coupling,\
            no coupling to scale"
    }
    return [expr {1.0 + ($bound4 - $bound3) / $coupling}]
}

proc ::shoal::corner::bootstrap_bound {values resamples sign} {
    if {![string is double -strict $sign] || abs($sign) != 1} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::bootstrap_bound: sign '$sign' is not +1 or -1"
    }
    set n [check_sample bootstrap_bound sample $values]
    check_resamples bootstrap_bound $n $resamples
    return [deviation [lindex [resampled_bounds $values $resamples] [expr {$sign > 0 ? 0 : 1}]]]
}

proc ::shoal::corner::bootstrap {c3 c4 point side resamples} {
    set n [check_sample bootstrap C3 $c3]
    check_groups bootstrap C4 $c4
    if {[llength $c4] != $n} {
        throw {SHOAL CORNER SAMPLES} "shoal::corner::bootstrap: C3 has $n values, C4 [llength $c4] draws, not paired"
    }
    set i [side_index bootstrap $side]
    lassign [point_coupling bootstrap $point] coupling ctot
    check_resamples bootstrap $n $resamples

    # Pick both values of a sample by the same index
    set bounds3 [lindex [resampled_bounds $c3 $resamples] $i]
    set bounds4 [lindex [resampled_bounds $c4 $resamples] $i]
    return [k_deviation bootstrap $bounds3 $bounds4 $coupling $ctot]
}

# As bootstrap, for C3 and C4 drawn apart, each resampled by its own lists
proc ::shoal::corner::bootstrap_unpaired {c3 c4 point side resamples3 resamples4} {
    set n3 [check_sample bootstrap_unpaired C3 $c3]
    set n4 [check_groups bootstrap_unpaired C4 $c4]
    set i [side_index bootstrap_unpaired $side]
    lassign [point_coupling bootstrap_unpaired $point] coupling ctot
    set count [check_resamples bootstrap_unpaired $n3 $resamples3]
    if {[check_resamples bootstrap_unpaired $n4 $resamples4] != $count} {
        throw {SHOAL CORNER RESAMPLES} "shoal::corner::bootstrap_unpaired: $count resamples of C3 against\
            [llength $resamples4] of C4"
    }
    set bounds3 [lindex [resampled_bounds $c3 $resamples3] $i]
    set bounds4 [lindex [resampled_bounds $c4 $resamples4] $i]
    return [k_deviation bootstrap_unpaired $bounds3 $bounds4 $coupling $ctot]
}

# A coefficient is resolved when it lies 2 SE or more from 1. An SE of 0 shows no spread to
# judge by, as when every offset solve equals the solve at M = 0, so it is unresolved.
proc ::shoal::corner::resolved {k se} {
    check_numbers resolved k [list $k] ARGUMENT
    check_numbers resolved SE [list $se] ARGUMENT
    if {$se < 0} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::resolved: SE $se is negative"
    }
    if {$se == 0} {
        return 0
    }
    return [expr {abs($k - 1.0) < 2.0 * $se ? 0 : 1}]
}

# The joint corners of one structure. C3 holds a value a draw, C4 a group a draw with the
# draw's offset solves (+M and -M), and a resample takes whole draws.
proc ::shoal::corner::joint {c3 c4 points resamples} {
    set n [check_sample joint C3 $c3]
    check_groups joint C4 $c4
    if {[llength $c4] != $n} {
        throw {SHOAL CORNER SAMPLES} "shoal::corner::joint: C3 has $n values, C4 [llength $c4] draws, not paired"
    }
    if {[catch {dict size $points}]} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::joint: points '$points' is not a dict"
    }
    foreach side {max min} {
        if {![dict exists $points $side]} {
            throw {SHOAL CORNER ARGUMENT} "shoal::corner::joint: points has no $side split"
        }
        point_coupling joint [dict get $points $side]
    }
    check_resamples joint $n $resamples

    # Bound both sets
    set b3 [bounds $c3]
    set b4 [group_bounds $c4]
    set out [dict create Cmax [dict get $b3 max] Cmin [dict get $b3 min] \
        Cmax4 [dict get $b4 max] Cmin4 [dict get $b4 min] \
        mean [dict get $b3 mean] sd [dict get $b3 sd] mean4 [dict get $b4 mean] sd4 [dict get $b4 sd] count $n]

    # Resample once for both sides
    set resampled3 [resampled_bounds $c3 $resamples]
    set resampled4 [resampled_bounds $c4 $resamples]

    # Scale each point to its bound
    foreach side {max min} i {0 1} {
        set unscaled [dict get $points $side]
        set bound3 [dict get $b3 $side]
        set bound4 [dict get $b4 $side]
        set scaled [scale $unscaled $bound3]
        set k [coefficient $bound3 $bound4 $scaled]
        lassign [point_coupling joint $unscaled] coupling ctot
        set se [k_deviation joint [lindex $resampled3 $i] [lindex $resampled4 $i] $coupling $ctot]
        dict set out $side [dict create split $scaled unscaled $unscaled k $k se $se \
            resolved [resolved $k $se] linearity [expr {($ctot - $bound3) / $bound3}]]
    }
    return $out
}

proc ::shoal::corner::resistance {layer width thickness temperature} {
    if {[catch {dict size $layer}]} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::resistance: layer '$layer' is not a dict"
    }
    foreach key {rpsq thickness tc1 t_ref} {
        if {![dict exists $layer $key]} {
            throw {SHOAL CORNER ARGUMENT} "shoal::corner::resistance: the layer has no $key"
        }
        check_numbers resistance "$key of the layer" [list [dict get $layer $key]] ARGUMENT
    }
    check_numbers resistance width [list $width] ARGUMENT
    check_numbers resistance thickness [list $thickness] ARGUMENT
    check_numbers resistance temperature [list $temperature] ARGUMENT
    foreach {name value} [list width $width thickness $thickness "layer thickness" [dict get $layer thickness]] {
        if {$value <= 0} {
            throw {SHOAL CORNER ARGUMENT} "shoal::corner::resistance: $name $value is not positive"
        }
    }

    # Take TC1 in ppm/K
    set rpsq [dict get $layer rpsq]
    set tc1 [expr {[dict get $layer tc1] * 1e-6}]
    set factor [expr {1.0 + $tc1 * ($temperature - [dict get $layer t_ref])}]
    if {$rpsq <= 0 || $factor <= 0} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::resistance: RPSQ $rpsq with 1 + TC1 dt $factor at\
            $temperature C gives no positive R"
    }
    return [expr {$rpsq * ([dict get $layer thickness] / $thickness) / $width * $factor}]
}

# Corner settings

# The interconnect part of a corner spec, each value checked. Every sigma and width bias
# is a stated assumption with value, unit and source.
proc ::shoal::corner::settings {specfile layers} {
    set spec [::shoal::spec::read $specfile]

    # Read the temperatures
    set temperatures [::shoal::spec::get $specfile $spec interconnect temperatures]
    if {![llength $temperatures]} {
        throw {SHOAL SPEC VALUE} "$specfile: key 'interconnect/temperatures' is empty"
    }
    foreach t $temperatures {
        if {![string is double -strict $t] || $t < -273.15} {
            throw {SHOAL SPEC VALUE} "$specfile: key 'interconnect/temperatures' holds '$t', not a temperature in C"
        }
    }
    if {[llength [lsort -unique -real $temperatures]] != [llength $temperatures]} {
        throw {SHOAL SPEC VALUE} "$specfile: key 'interconnect/temperatures' repeats a temperature: $temperatures"
    }

    # Read the counts and seeds
    set samples [::shoal::spec::get $specfile $spec interconnect samples]
    foreach run {ci full} {
        set count [::shoal::spec::get $specfile $spec interconnect samples $run]
        if {![::shoal::spec::whole $count] || $count < 10} {
            throw {SHOAL SPEC VALUE} "$specfile: key 'interconnect/samples/$run' is '$count', not a whole number of at least 10 in decimal digits"
        }
    }
    foreach key {{seed} {bootstrap seed}} {
        set seed [::shoal::spec::get $specfile $spec interconnect {*}$key]
        if {![::shoal::spec::whole $seed] || $seed >= 2**64} {
            throw {SHOAL SPEC VALUE} "$specfile: key 'interconnect/[join $key /]' is '$seed', not a whole number from 0 to 2^64 - 1"
        }
    }
    set resamples [::shoal::spec::get $specfile $spec interconnect bootstrap resamples]
    if {![::shoal::spec::whole $resamples] || $resamples < 2} {
        throw {SHOAL SPEC VALUE} "$specfile: key 'interconnect/bootstrap/resamples' is '$resamples', not a whole number of at least 2 in decimal digits"
    }

    # Read each layer's assumptions
    set per [dict create]
    foreach layer $layers {
        set key interconnect/assumptions/width_bias/$layer
        if {![dict exists $spec interconnect assumptions width_bias $layer]} {
            throw {SHOAL SPEC VALUE} "$specfile: key '$key' is missing"
        }
        set bias [::shoal::stack::assumption $specfile \
                      [dict get $spec interconnect assumptions width_bias $layer] $key um]
        set sigma {}
        set sources [dict create width_bias [dict get $bias source]]
        foreach variable {W T H M} {
            set key interconnect/assumptions/sigma/$layer/$variable
            if {![dict exists $spec interconnect assumptions sigma $layer $variable]} {
                throw {SHOAL SPEC VALUE} "$specfile: key '$key' is missing"
            }
            set entry [::shoal::stack::assumption $specfile \
                           [dict get $spec interconnect assumptions sigma $layer $variable] $key um]
            if {[dict get $entry value] <= 0} {
                throw {SHOAL SPEC VALUE} "$specfile: key '$key/value' is [dict get $entry value], not above 0"
            }
            if {$variable eq "M" && [dict get $entry value] < [least_sigma_m]} {
                throw {SHOAL SPEC VALUE} "$specfile: key '$key/value' is [dict get $entry value], below\
                    [least_sigma_text]"
            }
            lappend sigma [dict get $entry value]
            dict set sources $variable [dict get $entry source]
        }
        dict set per $layer [dict create bias [dict get $bias value] sigma $sigma sources $sources]
    }

    return [dict create file $specfile temperatures $temperatures \
                samples [dict create ci [dict get $samples ci] full [dict get $samples full]] \
                seed [dict get $spec interconnect seed] \
                resamples $resamples bootstrap_seed [dict get $spec interconnect bootstrap seed] \
                layers $per]
}

# Corner runs

# Name a structure for job names and tables: 1x/4x becomes 1x4x
proc ::shoal::corner::tag {name} {
    return [string map {/ {}} $name]
}

# The nominal W, T and H of a layer: the LEF WIDTH plus the width bias, the ITF's T and H
proc ::shoal::corner::nominal {stack layer settings} {
    set values [dict get $stack layers $layer]
    set bias [dict get $settings layers $layer bias]
    set width [expr {[dict get $values width] + $bias}]
    if {$width <= 0} {
        throw {SHOAL SPEC VALUE} "[dict get $settings file]: key 'interconnect/assumptions/width_bias/$layer' is\
            $bias um, which leaves the nominal width at [format %.6g $width] um against the LEF WIDTH\
            [dict get $values width] um; the width must stay above 0"
    }
    return [list $width [dict get $values thickness] [dict get $values height]]
}

# The nominal geometry, the sigmas and the samples of a layer, drawn once for every
# structure: {nominal sigma joint aligned opposed}, the last three one sample a draw at +M,
# at M = 0 and at -M
proc ::shoal::corner::samples {stack layer settings count} {
    set nominal [nominal $stack $layer $settings]
    set sigma [dict get $settings layers $layer sigma]
    set joint [::shoal::sample::geometry $nominal $sigma [::shoal::sample::draws [dict get $settings seed] $count]]
    return [list $nominal $sigma $joint [::shoal::sample::aligned $joint] [::shoal::sample::opposed $joint]]
}

# Solve jobs of the three sets for each structure, named PREFIX.STRUCTURE.SET.DRAW with
# SET aligned (M = 0), plus (+M) or minus (-M)
proc ::shoal::corner::sample_jobs {stack layer structures joint aligned opposed prefix {sets {aligned plus minus}}} {
    set jobs [dict create]
    foreach structure $structures {
        lassign $structure name left right
        set i 0
        foreach three $aligned plus $joint minus $opposed {
            incr i
            foreach set {aligned plus minus} sample [list $three $plus $minus] {
                if {$set in $sets} {
                    dict set jobs $prefix.[tag $name].$set.$i [::shoal::sample::job $stack $layer $left $right $sample]
                }
            }
        }
    }
    return $jobs
}

# The solved Ctot of one structure: C3 a value a draw, C4 the draw's +M and -M values
proc ::shoal::corner::totals {solved prefix name count} {
    set C3 {}
    set C4 {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend C3 [dict get $solved $prefix.[tag $name].aligned.$i Ctot]
        if {[dict exists $solved $prefix.[tag $name].plus.$i]} {
            lappend C4 [list [dict get $solved $prefix.[tag $name].plus.$i Ctot] \
                            [dict get $solved $prefix.[tag $name].minus.$i Ctot]]
        }
    }
    return [list $C3 $C4]
}

# The corners of one layer from COUNT draws of each structure, joint, conventional or both
proc ::shoal::corner::layer {stack layer settings count args} {
    set synopsis {shoal::corner::layer STACK LAYER SETTINGS COUNT ?-structures LIST? ?-method joint|conventional|both? ?-workers N? ?-dir DIR?}
    set options [::shoal::options $synopsis [dict create -structures [::shoal::fd::structures] \
        -method joint -workers [::shoal::pool::workers] -dir [::shoal::path build]] $args]
    set pool [list -workers [dict get $options -workers] -dir [dict get $options -dir]]
    set structures [dict get $options -structures]
    set method [dict get $options -method]
    if {$method ni {joint conventional both}} {
        throw {SHOAL USAGE VALUE} "shoal::corner::layer: -method is '$method', not joint, conventional or both"
    }
    if {$method ne "joint"} {
        symmetric_for $layer $structures
    }
    set pitch [dict get $stack layers $layer pitch]
    lassign [samples $stack $layer $settings $count] nominal sigma joint aligned opposed
    set bias [dict get $settings layers $layer bias]

    # Check the conventional moves at nominal width, then every sample, before any solve
    if {$method ne "joint"} {
        set shift [expr {3.0 * [lindex $sigma 3]}]
        foreach structure $structures {
            lassign $structure name left right
            set spacing [expr {$left * $pitch - [lindex $nominal 0] - $shift}]
            if {$left == $right && $spacing <= 0} {
                throw {SHOAL CORNER GEOMETRY} "shoal::corner: $layer $name: 3 sigma of M, [format %.6g $shift] um\
                    (sigma of M [format %.6g [lindex $sigma 3]] um), moves the victim into its left neighbour at\
                    nominal width, leaving a spacing of [format %.6g $spacing] um; the wires touch"
            }
        }
    }
    set sets [expr {$method eq "conventional" ? {aligned} : {aligned plus minus}}]
    foreach structure $structures {
        lassign $structure name left right
        ::shoal::sample::check "$layer $name, 3-variable set," $pitch $left $right $aligned
        if {$method ne "conventional"} {
            ::shoal::sample::check "$layer $name, 4-variable set at +M (sigma of M [lindex $sigma 3] um)," \
                $pitch $left $right $joint
            ::shoal::sample::check "$layer $name, 4-variable set at -M (sigma of M [lindex $sigma 3] um)," \
                $pitch $left $right $opposed
        }
    }

    # Solve the samples
    set jobs [sample_jobs $stack $layer $structures $joint $aligned $opposed $layer $sets]
    set solved [::shoal::sample::solve $jobs {*}$pool -label "$layer samples"]
    set counts [dict create ran [dict get $::shoal::pool::stats ran] hit [dict get $::shoal::pool::stats hit]]

    # Fit each structure and find its points
    set rows [lmap sample $aligned {lrange $sample 0 2}]
    set fits [dict create]
    set points [dict create]
    foreach structure $structures {
        lassign $structure name left right
        lassign [totals $solved $layer $name $count] C3 C4
        set fit [fit $rows $C3]
        dict set fits $name [dict create C3 $C3 C4 $C4 fit $fit]
        dict set points $name typ [list {*}$nominal 0.0]
        foreach {side sign} {max 1 min -1} {
            dict set points $name $side [list {*}[point $nominal [lrange $sigma 0 2] [dict get $fit slopes] $sign] 0.0]
        }
    }

    # Solve each structure at its points, every wire excited
    set jobs [dict create]
    foreach structure $structures {
        lassign $structure name left right
        foreach side {typ max min} {
            set geometry [dict get $points $name $side]
            ::shoal::sample::check "$layer $name, $side point," $pitch $left $right [list $geometry]
            dict set jobs $layer.[tag $name].$side [::shoal::sample::job $stack $layer $left $right $geometry 1]
        }
    }
    set split [::shoal::sample::solve $jobs {*}$pool -label "$layer points"]
    dict incr counts ran [dict get $::shoal::pool::stats ran]
    dict incr counts hit [dict get $::shoal::pool::stats hit]

    # Work out the coefficients
    set resamples [::shoal::sample::resamples [dict get $settings bootstrap_seed] \
                       [dict get $settings resamples] $count]
    set out [dict create]
    foreach structure $structures {
        lassign $structure name left right
        set at {}
        foreach side {typ max min} {
            dict set at $side [dict get $split $layer.[tag $name].$side]
        }
        dict set out $name [dict create left $left right $right fit [dict get $fits $name fit] \
                                points [dict get $points $name] splits $at \
                                C3 [dict get $fits $name C3] C4 [dict get $fits $name C4]]
        if {$method ne "conventional"} {
            dict set out $name joint [joint [dict get $fits $name C3] [dict get $fits $name C4] \
                                          [dict create max [dict get $at max] min [dict get $at min]] $resamples]
        }
    }
    set result [dict create layer $layer count $count nominal $nominal sigma $sigma bias $bias method $method \
                    structures $out counts $counts resamples $resamples]

    # Add the conventional corners
    if {$method ne "joint"} {
        set result [conventional_layer $stack $settings $result {*}$pool]
        foreach key {ran hit} {
            dict set result counts $key [expr {[dict get $result counts $key] + [dict get $result conventional counts $key]}]
        }
    }
    return $result
}

# Table rows of one layer: every structure at typ, cmax and cmin at each temperature
proc ::shoal::corner::rows {stack result temperatures} {
    set layer [dict get $result layer]
    set layer_values [dict get $stack layers $layer]
    set rows {}
    dict for {name structure} [dict get $result structures] {
        set joint [dict get $structure joint]
        foreach rc {typ cmax cmin} {
            set side [dict get {typ typ cmax max cmin min} $rc]
            set unscaled [dict get $structure splits $side]
            lassign [dict get $structure points $side] W T H M
            if {$side eq "typ"} {
                set split $unscaled
                lassign {1.0 0.0 0 0.0} k se unresolved linearity
            } else {
                set corner [dict get $joint $side]
                set split [dict get $corner split]
                set k [dict get $corner k]
                set se [dict get $corner se]
                set unresolved [expr {![dict get $corner resolved]}]
                set linearity [dict get $corner linearity]
            }
            foreach t $temperatures {
                lappend rows [dict create layer $layer structure $name \
                    left [dict get $structure left] right [dict get $structure right] \
                    corner ${rc}_[temperature_name $t] temperature $t \
                    W $W T $T H $H M $M \
                    Cg [dict get $split Cg] Cc_left [dict get $split Cc_left] \
                    Cc_right [dict get $split Cc_right] Ctot [dict get $split Ctot] \
                    R [resistance $layer_values $W $T $t] \
                    k $k k_se $se unresolved $unresolved linearity $linearity \
                    Cg_point [dict get $unscaled Cg] Cc_left_point [dict get $unscaled Cc_left] \
                    Cc_right_point [dict get $unscaled Cc_right] Ctot_point [dict get $unscaled Ctot] \
                    Cg_left [dict get $unscaled Cg_left] Cg_right [dict get $unscaled Cg_right] \
                    note [row_note $t]]
            }
        }
    }
    return $rows
}

# Corner names write -40 as m40: cmin_m40c
proc ::shoal::corner::temperature_name {t} {
    set text [string map {- m . p} [format %g $t]]
    return ${text}c
}

# The columns of the corner table, each with its unit and format
variable ::shoal::corner::columns {
    layer - %s structure - %s left pitches %d right pitches %d corner - %s temperature C %g
    W um %.6f T um %.6f H um %.6f M um %.6f
    Cg fF/um %.6f Cc_left fF/um %.6f Cc_right fF/um %.6f Ctot fF/um %.6f R ohm/um %.6f
    k - %.6f k_se - %.6f unresolved - %d linearity - %.6f
    Cg_point fF/um %.6f Cc_left_point fF/um %.6f Cc_right_point fF/um %.6f Ctot_point fF/um %.6f
    Cg_left fF/um %.6f Cg_right fF/um %.6f note - %s
}

# The corner table of one layer as CSV, its provenance in comment lines first
proc ::shoal::corner::csv {rows provenance {layout {}}} {
    variable columns
    if {$layout eq {}} {
        set layout $columns
    }
    set out [lmap line $provenance {string cat "# " $line}]

    # State each column's unit, grouped by unit
    set names {}
    set units {}
    foreach {name unit format} $layout {
        lappend names $name
        if {$unit ne "-"} {
            dict lappend units $unit $name
        }
    }
    set groups {}
    dict for {unit group} $units {
        lappend groups "[join $group {, }] in $unit"
    }
    if {[llength $groups]} {
        lappend out "# Units: [join $groups {; }]. The other columns have none."
    }
    lappend out [join $names ,]
    foreach row $rows {
        set fields {}
        foreach {name unit format} $layout {
            # Leave a figure the run did not make empty. Take if, not expr, since expr would
            # turn the formatted text back into a number and drop its format.
            set value [dict get $row $name]
            if {$value eq {}} {
                lappend fields {}
            } else {
                lappend fields [format $format $value]
            }
        }
        lappend out [join $fields ,]
    }
    return "[join $out \n]\n"
}

# The comment lines that open a corner table
proc ::shoal::corner::provenance {stack settings result run command} {
    set layer [dict get $result layer]
    set values [dict get $stack layers $layer]
    set sources [dict get $settings layers $layer sources]
    lassign [dict get $result nominal] W T H
    lassign [dict get $result sigma] sW sT sH sM
    set lines {}
    lappend lines "Joint RC corners of $layer. Generated by $command; do not edit."
    lappend lines "Run $run."
    lappend lines "Each structure takes [dict get $result count] draws of W, T, H and M drawn together\
        (xoshiro256** seeded by splitmix64, seed [dict get $settings seed]). The 4-variable set solves\
        each draw at +M and at -M (antithetic offsets), and the 3-variable set at M = 0 on the same\
        W, T and H. Bootstrap standard errors come from [dict get $settings resamples] resamples of\
        whole draws, each with its three solves (seed [dict get $settings bootstrap_seed])."
    lappend lines "Nominal W [format %.4f $W] um (tech LEF WIDTH [dict get $values width] um plus the width\
        bias [dict get $result bias] um), T $T um, H $H um over the [dict get $values plane] plane.\
        Sigma of W $sW, T $sT, H $sH and M $sM um."
    lappend lines "Assumption, width bias: [dict get $sources width_bias]"
    foreach variable {W T H M} {
        lappend lines "Assumption, sigma of $variable: [dict get $sources $variable]"
    }
    lappend lines "Assumption, TC1 [dict get $values tc1] ppm/K: [lindex [dict get $values source tc1] 2]"
    lappend lines "Assumption, reference temperature of RPSQ [dict get $values t_ref] C: [lindex [dict get $values source t_ref] 2]"
    lappend lines "At cmax and cmin, Cg, Cc_left, Cc_right and Ctot are the\
        split solved at the most probable point, scaled so that it sums to Cmax or Cmin; the _point\
        columns are that solve unscaled. Cg_left and Cg_right are the outer wires' own ground\
        capacitance from the same solve, unscaled."
    lappend lines "k is kM on cmax rows, km on cmin rows and 1 on typ rows, k_se its bootstrap standard\
        error and unresolved 1 where |k - 1| < 2 k_se or k_se is 0. linearity is (Ctot at the point - Cmax) / Cmax,\
        or the same with Cmin."
    lappend lines "Capacitance is the same at every temperature, since the ITF gives each dielectric one ER.\
        R = RPSQ x (T_nom / T) / W x (1 + TC1 (t - t_ref)) at the row's W, T and temperature."
    if {[lsearch -real [dict get $settings temperatures] 150] >= 0} {
        lappend lines "At 150 C the models are extrapolated. R takes TC1 beyond -40 to 125 C, the range over\
            which the SG13G2 Process Specification measured it (appendix A.af), and the kit's device\
            models are extrapolated above 125 C too. Each 150 C row says so in its note."
    }
    return $lines
}

# Offset sensitivity

# The least sigma of M in um
proc ::shoal::corner::least_sigma_m {} {
    variable coordinate_step
    variable offset_steps
    return [expr {$offset_steps * $coordinate_step / 3.0}]
}

proc ::shoal::corner::least_sigma_text {} {
    variable coordinate_step
    variable offset_steps
    return "the least sigma of M, [format %.6g [least_sigma_m]] um, at which 3 sigma of M spans\
        $offset_steps steps of [format %g $coordinate_step] um, the step to which the solver's\
        geometry rounds each wire's edges"
}

# Settings with every layer's sigma of M set in place of the spec's, the value given by an
# option of that name
proc ::shoal::corner::offset_sigma {settings value {option -sigma_m}} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        throw {SHOAL USAGE VALUE} "$option '$value' is not a positive length in um"
    }
    if {$value < [least_sigma_m]} {
        throw {SHOAL USAGE VALUE} "$option '$value' is below [least_sigma_text]"
    }
    dict for {layer per} [dict get $settings layers] {
        set sigma [dict get $per sigma]
        dict set settings layers $layer sigma [lreplace $sigma 3 3 $value]
        dict set settings layers $layer sources M "Set on the command line by -sigma_m $value, in place of\
            the spec's [lindex $sigma 3] um."
    }
    return $settings
}

# Percent change of Cc_left, Cc_right and Ctot of 1x/1x at nominal geometry when the victim
# moves 3 sigma of M to the right, one dict a sigma
proc ::shoal::corner::offset_shift {stack layer settings sigmas args} {
    set nominal [nominal $stack $layer $settings]
    set jobs [dict create $layer.1x1x.centred [::shoal::sample::job $stack $layer 1 1 [list {*}$nominal 0.0]]]
    foreach sigma $sigmas {
        dict set jobs $layer.1x1x.shift.$sigma \
            [::shoal::sample::job $stack $layer 1 1 [list {*}$nominal [expr {3.0 * $sigma}]]]
    }
    set solved [::shoal::sample::solve $jobs {*}$args -label "$layer offset shifts"]
    set centred [dict get $solved $layer.1x1x.centred]
    set out [dict create]
    foreach sigma $sigmas {
        set shifted [dict get $solved $layer.1x1x.shift.$sigma]
        foreach key {Cc_left Cc_right Ctot} {
            dict set out $sigma $key [expr {100.0 * ([dict get $shifted $key] - [dict get $centred $key]) /\
                                            [dict get $centred $key]}]
        }
    }
    return $out
}

# The offset sensitivity report, reports/offset-sensitivity.md
proc ::shoal::corner::sensitivity_report {stack settings results shifts run command samples} {
    set out {}
    lappend out "# Offset sensitivity" ""
    lappend out "Generated by \`$command\`; run $run." ""
    lappend out "You set the sigma of M, the victim's lateral offset against its neighbours, in\
        specs/corners.spec (interconnect assumptions sigma LAYER M). The spec gives 5 nm on each\
        layer, an assumption of its own, since the SG13G2 Process Specification states no overlay or\
        line placement figure. The table shows how large the offset must be before it moves the\
        corners of this stack. Each row is what \`bin/shoal corners -layers LAYER -structures\
        STRUCTURE -samples $samples -sigma_m SIGMA\` gives, with SIGMA in um: the spec's sigmas of W, T and H, each draw\
        solved at M = 0, +M and -M. k is kM at cmax and km at cmin, SE its bootstrap standard error\
        over resamples of whole draws, and a coefficient with |k - 1| < 2 SE, or with an SE of 0, is unresolved. The\
        spacing column gives 3 sigma of M as a share of the nearer spacing at nominal width. An\
        asymmetric structure such as 1x/4x changes Ctot to first order in M and a symmetric one only\
        to second order, so the asymmetric coefficients move furthest, kM up and km down." ""
    lappend out "| layer | structure | sigma of M nm | 3 sigma of M, % of spacing | draws | kM | SE | kM resolved | km | SE | km resolved |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {layer bysigma} $results {
        set pitch [dict get $stack layers $layer pitch]
        dict for {sigma result} $bysigma {
            set W [lindex [dict get $result nominal] 0]
            dict for {name structure} [dict get $result structures] {
                set spacing [expr {min([dict get $structure left], [dict get $structure right]) * $pitch - $W}]
                set cells [list $layer $name [format %g [expr {1000.0 * $sigma}]] \
                               [format %.1f [expr {300.0 * $sigma / $spacing}]] [dict get $result count]]
                foreach side {max min} {
                    set part [dict get $structure joint $side]
                    lappend cells [format %.5f [dict get $part k]] [format %.5f [dict get $part se]] \
                        [expr {[dict get $part resolved] ? "yes" : "no"}]
                }
                lappend out "| [join $cells { | }] |"
            }
        }
    }

    # Compare with the paper's 1x structure
    lappend out "" "## Against the paper's Table 1" ""
    lappend out "Hyun and Shin's Table 1 (section 2.2) moves the two couplings of its 1x structure by +25.9% and\
        -17.9% at the maximum offset, with a total change of +2.6% and a conventional kM of 1.039.\
        The rows below move the victim of 1x/1x on this stack 3 sigma of M to the right at nominal\
        geometry (one field solve each, through the solve cache), so you can set them beside the paper's\
        figures. The paper's figures are quoted for comparison only." ""
    lappend out "| layer | sigma of M nm | 3 sigma of M nm | Cc_left % | Cc_right % | Ctot % |" "|---|---|---|---|---|---|"
    dict for {layer bysigma} $shifts {
        dict for {sigma change} $bysigma {
            lappend out "| $layer | [format %g [expr {1000.0 * $sigma}]] | [format %g [expr {3000.0 * $sigma}]] |\
                [format %+.2f [dict get $change Cc_left]] | [format %+.2f [dict get $change Cc_right]] |\
                [format %+.2f [dict get $change Ctot]] |"
        }
    }
    lappend out "" [sensitivity_summary $settings $results $shifts]
    return "[join $out \n]\n"
}

# Plain sentences on the run against the paper's 1x structure: the sigma whose 3 sigma shift
# moves the couplings of 1x/1x nearest the paper's, and the largest coefficient of the run
proc ::shoal::corner::sensitivity_summary {settings results shifts} {
    set sentences {}
    dict for {layer bysigma} $results {
        set spec [lindex [dict get $settings layers $layer sigma] 3]
        set changes [dict get $shifts $layer]

        # Find the shift nearest the paper's
        set nearest {}
        set distance Inf
        dict for {sigma change} $changes {
            set d [expr {abs([dict get $change Cc_right] - 25.9) + abs([dict get $change Cc_left] + 17.9)}]
            if {$d < $distance} {
                set distance $d
                set nearest $sigma
            }
        }
        set change [dict get $changes $nearest]
        set sentence "On $layer a 3 sigma offset moves the couplings of 1x/1x nearest the paper's +25.9% and\
            -17.9% at a sigma of M of [format %g [expr {1000.0 * $nearest}]] nm\
            ([format %+.1f [dict get $change Cc_right]]% and [format %+.1f [dict get $change Cc_left]]%),\
            [format %g [expr {$nearest / $spec}]] times the spec's [format %g [expr {1000.0 * $spec}]] nm"
        if {[dict exists $bysigma $nearest structures 1x/1x]} {
            append sentence ", where the joint kM of 1x/1x is\
                [format %.5f [dict get $bysigma $nearest structures 1x/1x joint max k]] against the paper's\
                conventional 1.039"
        }
        if {[dict exists $changes $spec]} {
            set at [dict get $changes $spec]
            append sentence ". At the spec's sigma they move by [format %+.1f [dict get $at Cc_right]]% and\
                [format %+.1f [dict get $at Cc_left]]%"
        }
        lappend sentences "$sentence."

        # Name the largest coefficient at the largest sigma
        set sigma [lindex [lsort -real [dict keys $bysigma]] end]
        set largest -1.0
        dict for {name structure} [dict get $bysigma $sigma structures] {
            foreach side {max min} {
                set k [dict get $structure joint $side k]
                if {abs($k - 1.0) > $largest} {
                    set largest [expr {abs($k - 1.0)}]
                    set where "[dict get {max kM min km} $side] of $name, [format %.5f $k]"
                }
            }
        }
        lappend sentences "At [format %g [expr {1000.0 * $sigma}]] nm the coefficient furthest from 1 is $where,\
            [format %.2f [expr {100.0 * $largest}]]% from it, against the 3.9% of the paper's conventional 1x kM."
    }
    return [join $sentences " "]
}

# Conventional corners

# The conventional method takes its coefficients from the symmetric structures, so each
# spacing of the run needs its own symmetric structure
proc ::shoal::corner::symmetric_for {layer structures} {
    set names [lmap structure $structures {lindex $structure 0}]
    foreach structure $structures {
        lassign $structure name left right
        foreach spacing [list $left $right] {
            set symmetric ${spacing}x/${spacing}x
            if {$symmetric ni $names} {
                throw {SHOAL CORNER STRUCTURES} "shoal::corner: $layer $name: the conventional corner takes the\
                    coefficient of a ${spacing}x spacing from $symmetric, which is not among the structures\
                    ([join $names {, }]); add it, or take -method joint"
            }
        }
    }
}

# Split of the victim's charge, checked, as a dict with Cg, Cc_left, Cc_right and Ctot
proc ::shoal::corner::check_shift_split {command what split} {
    lassign [check_split $command $split] cg left right ctot
    if {$left + $right <= 0} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::$command: Cc_left + Cc_right of the $what is [expr {$left + $right}],\
            no coupling to scale"
    }
    return [list $cg $left $right $ctot]
}

# dCmax and kM, eqs 1 and 3: the victim moved toward one neighbour at the Cmax point raises
# Ctot by dCmax, and kM = 1 + dCmax / (Cc_left + Cc_right) at that point. Changes are in %.
proc ::shoal::corner::shift_max {base moved} {
    lassign [check_shift_split shift_max "split at the point" $base] cg left right ctot
    lassign [check_shift_split shift_max "moved split" $moved] - mleft mright mctot
    set delta [expr {$mctot - $ctot}]
    return [dict create delta $delta k [expr {1.0 + $delta / ($left + $right)}] \
                changes [dict create Ctot [expr {100.0 * $delta / $ctot}] \
                             Cc_left [expr {100.0 * ($mleft - $left) / $left}] \
                             Cc_right [expr {100.0 * ($mright - $right) / $right}]]]
}

# dCmin and km, eqs 2 and 4: of the two moves at the Cmin point, each widening the spacing
# to one neighbour, the one that lowers Ctot most gives dCmin, and km = 1 - dCmin / (Cc_left
# + Cc_right). MOVES holds the split after widening the left and after widening the right
# spacing. A tie takes the left.
proc ::shoal::corner::shift_min {base moves} {
    lassign [check_shift_split shift_min "split at the point" $base] cg left right ctot
    if {[catch {dict size $moves}] || ![dict exists $moves left] || ![dict exists $moves right]} {
        throw {SHOAL CORNER ARGUMENT} "shoal::corner::shift_min: moves '$moves' has no left and right split"
    }
    set best {}
    foreach side {left right} {
        lassign [check_shift_split shift_min "split widened on the $side" [dict get $moves $side]] - mleft mright mctot
        set delta [expr {$ctot - $mctot}]
        if {$best eq {} || $delta > [dict get $best delta]} {
            set best [dict create side $side delta $delta k [expr {1.0 - $delta / ($left + $right)}] \
                          changes [dict create Ctot [expr {-100.0 * $delta / $ctot}] \
                                       Cc_left [expr {100.0 * ($mleft - $left) / $left}] \
                                       Cc_right [expr {100.0 * ($mright - $right) / $right}]]]
        }
    }
    return $best
}

# Eq 5: the coefficient of each side's spacing on that side's coupling, Cg unscaled
proc ::shoal::corner::conventional {split kleft kright} {
    lassign [check_split conventional $split] cg left right ctot
    check_numbers conventional coefficient [list $kleft $kright] ARGUMENT
    set left [expr {$kleft * $left}]
    set right [expr {$kright * $right}]
    return [dict create Cg $cg Cc_left $left Cc_right $right Ctot [expr {$cg + $left + $right}] \
                k_left $kleft k_right $kright]
}

# The geometry of the conventional moves at one structure's points, as a dict of
# {left right geometry} by move. At the Cmax point the victim moves SHIFT toward its left
# neighbour. At the Cmin point the victim and one neighbour move SHIFT away from the other
# neighbour, which widens that one spacing and leaves the other, so the move is taken as
# that spacing's pitch count grown by SHIFT / PITCH with the victim kept in the middle.
proc ::shoal::corner::shift_geometry {layer name left right points shift pitch} {
    lassign [dict get $points max] W T H M
    set spacing [expr {$left * $pitch - $W + $M - $shift}]
    if {$spacing <= 0} {
        throw {SHOAL CORNER GEOMETRY} "shoal::corner: $layer $name: 3 sigma of M, [format %.6g $shift] um\
            (sigma of M [format %.6g [expr {$shift / 3.0}]] um), moves the victim into its left neighbour at the Cmax point (W [format %.6g $W] um), leaving a spacing of\
            [format %.6g $spacing] um; the wires touch"
    }
    set min [dict get $points min]
    return [dict create \
        max_shift [list $left $right [lreplace [dict get $points max] 3 3 [expr {$M - $shift}]]] \
        min_left [list [expr {$left + $shift / $pitch}] $right $min] \
        min_right [list $left [expr {$right + $shift / $pitch}] $min]]
}

# Slopes of the fit of each response on ROWS for every resample. The rows are shared, so
# each resample's cross products of the rows are summed once for all responses. Each
# variable is centred on its mean over all rows first, which keeps the sums well
# conditioned.
proc ::shoal::corner::resampled_slopes {rows responses resamples} {
    set k [llength [lindex $rows 0]]
    set n [llength $rows]
    set means {}
    for {set j 0} {$j < $k} {incr j} {
        lappend means [expr {[tcl::mathop::+ {*}[lmap row $rows {lindex $row $j}]] / double($n)}]
    }
    set centred [lmap row $rows {lmap x $row m $means {expr {$x - $m}}}]
    set pairs {}
    for {set a 0} {$a < $k} {incr a} {
        for {set b $a} {$b < $k} {incr b} {
            lappend pairs $a $b
        }
    }
    set products [lmap row $centred {
        set p {}
        foreach {a b} $pairs {
            lappend p [expr {[lindex $row $a] * [lindex $row $b]}]
        }
        set p
    }]
    set prepared [dict create]
    dict for {name values} $responses {
        set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
        dict set prepared $name [lmap row $centred value $values {
            set y [expr {$value - $mean}]
            list $y {*}[lmap x $row {expr {$x * $y}}]
        }]
    }

    set out [dict create]
    foreach indices $resamples {
        # Sum the rows' moments
        set sx [lrepeat $k 0.0]
        set sxx [lrepeat [expr {[llength $pairs] / 2}] 0.0]
        foreach index $indices {
            set row [lindex $centred $index]
            set sx [lmap s $sx x $row {expr {$s + $x}}]
            set sxx [lmap s $sxx p [lindex $products $index] {expr {$s + $p}}]
        }
        set m [llength $indices]
        set matrix [lrepeat $k [lrepeat $k 0.0]]
        foreach {a b} $pairs s $sxx {
            set value [expr {$s - [lindex $sx $a] * [lindex $sx $b] / $m}]
            lset matrix $a $b $value
            lset matrix $b $a $value
        }

        # Sum each response's moments and solve
        dict for {name moments} $prepared {
            set sums [lrepeat [expr {$k + 1}] 0.0]
            foreach index $indices {
                set sums [lmap s $sums v [lindex $moments $index] {expr {$s + $v}}]
            }
            set sy [lindex $sums 0]
            set rhs [lmap s [lrange $sums 1 end] x $sx {expr {$s - $x * $sy / $m}}]
            dict lappend out $name [solve_small $matrix $rhs]
        }
    }
    return $out
}

# Solve a small dense system by Gaussian elimination with partial pivoting
proc ::shoal::corner::solve_small {matrix rhs} {
    set k [llength $rhs]
    for {set i 0} {$i < $k} {incr i} {
        lset matrix $i end+1 [lindex $rhs $i]
    }
    for {set c 0} {$c < $k} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $k} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} {
                set pivot $r
            }
        }
        if {[lindex $matrix $pivot $c] == 0} {
            throw {SHOAL CORNER FIT} "shoal::corner::solve_small: the resampled fit is singular"
        }
        set swap [lindex $matrix $c]
        lset matrix $c [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set r [expr {$c + 1}]} {$r < $k} {incr r} {
            set f [expr {[lindex $matrix $r $c] / [lindex $matrix $c $c]}]
            lset matrix $r [lmap a [lindex $matrix $r] b [lindex $matrix $c] {expr {$a - $f * $b}}]
        }
    }
    set x [lrepeat $k 0.0]
    for {set i [expr {$k - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i end]
        for {set j [expr {$i + 1}]} {$j < $k} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}

# The conventional figures of one layer from its solved points and one set of moved solves:
# the coefficients of each symmetric spacing and each structure's conventional corners. With
# the 4-variable bounds given, each corner is compared with the joint one, in % of the
# conventional Ctot as the paper's Table 2 takes it.
proc ::shoal::corner::conventional_figures {structures splits moved bounds3 bounds4} {
    set coefficients [dict create]
    dict for {name structure} $structures {
        lassign [lrange $structure 0 1] left right
        if {$left != $right} {
            continue
        }
        set maximum [shift_max [dict get $splits $name max] [dict get $moved $name max_shift]]
        set minimum [shift_min [dict get $splits $name min] \
                         [dict create left [dict get $moved $name min_left] right [dict get $moved $name min_right]]]
        dict set coefficients $left [dict create max $maximum min $minimum]
    }
    set corners [dict create]
    dict for {name structure} $structures {
        lassign [lrange $structure 0 1] left right
        foreach side {max min} {
            set scaled [scale [dict get $splits $name $side] [dict get $bounds3 $name $side]]
            set corner [conventional $scaled [dict get $coefficients $left $side k] \
                            [dict get $coefficients $right $side k]]
            if {$bounds4 ne {}} {
                set joint [dict get $bounds4 $name $side]
                dict set corner joint $joint
                dict set corner difference [expr {100.0 * ($joint - [dict get $corner Ctot]) / [dict get $corner Ctot]}]
            }
            dict set corners $name $side $corner
        }
    }
    return [dict create coefficients $coefficients corners $corners]
}

# Standard error of each number in the figures over the resamples' figures, in the same
# layout, each leaf a number
proc ::shoal::corner::figure_errors {figures resampled {path {}}} {
    set value [dict get $figures {*}$path]
    if {[string is double -strict $value]} {
        return [deviation [lmap r $resampled {dict get $r {*}$path}]]
    }
    if {[catch {dict size $value}]} {
        return {}
    }
    set out [dict create]
    dict for {key -} $value {
        set error [figure_errors $figures $resampled [list {*}$path $key]]
        if {$error ne {}} {
            dict set out $key $error
        }
    }
    return $out
}

# The conventional corners of one layer, eqs 1, 2 and 5, from the points of a corner run.
# Each figure carries a bootstrap standard error over the run's resamples, where a resample
# takes its own fit, finds its own points and solves there again, since the conventional
# figures depend on the draws chiefly through the points.
proc ::shoal::corner::conventional_layer {stack settings result args} {
    set layer [dict get $result layer]
    set structures [dict get $result structures]
    set shift [expr {3.0 * [lindex [dict get $result sigma] 3]}]
    set pitch [dict get $stack layers $layer pitch]
    set nominal [dict get $result nominal]
    set sigma [lrange [dict get $result sigma] 0 2]
    set resamples [dict get $result resamples]
    set counts [dict create ran 0 hit 0]
    set joint [expr {[dict get $result method] ne "conventional"}]

    # Solve the moves at each symmetric structure's points
    set jobs [dict create]
    set moves [dict create]
    dict for {name structure} $structures {
        set left [dict get $structure left]
        set right [dict get $structure right]
        if {$left != $right} {
            continue
        }
        dict set moves $name [shift_geometry $layer $name $left $right [dict get $structure points] $shift $pitch]
        dict for {move geometry} [dict get $moves $name] {
            lassign $geometry l r sample
            ::shoal::sample::check "$layer $name, conventional $move," $pitch $l $r [list $sample]
            dict set jobs $layer.conv.[tag $name].$move [::shoal::sample::job $stack $layer $l $r $sample]
        }
    }
    set solved [::shoal::sample::solve $jobs {*}$args -label "$layer conventional moves"]
    dict incr counts ran [dict get $::shoal::pool::stats ran]
    dict incr counts hit [dict get $::shoal::pool::stats hit]

    # Work out the figures at the run's points
    set table [dict create]
    set splits [dict create]
    set moved [dict create]
    set bounds3 [dict create]
    set bounds4 [dict create]
    dict for {name structure} $structures {
        dict set table $name [list [dict get $structure left] [dict get $structure right]]
        foreach side {max min} {
            dict set splits $name $side [dict get $structure splits $side]
        }
        if {[dict exists $moves $name]} {
            foreach move [dict keys [dict get $moves $name]] {
                dict set moved $name $move [dict get $solved $layer.conv.[tag $name].$move]
            }
        }
        set b3 [bounds [dict get $structure C3]]
        dict set bounds3 $name [dict create max [dict get $b3 max] min [dict get $b3 min]]
        if {$joint} {
            dict set bounds4 $name [dict create max [dict get $structure joint Cmax4] min [dict get $structure joint Cmin4]]
        }
    }
    set figures [conventional_figures $table $splits $moved $bounds3 [expr {$joint ? $bounds4 : {}}]]

    # Fit each resample and find its points
    set count [dict get $result count]
    set responses [dict create]
    dict for {name structure} $structures {
        dict set responses $name [dict get $structure C3]
    }
    lassign [samples $stack $layer $settings $count] - - - aligned
    set rows [lmap sample $aligned {lrange $sample 0 2}]
    puts $::shoal::pool::progress "corners: $layer conventional, fitting [llength $resamples] resamples"
    set slopes [resampled_slopes $rows $responses $resamples]
    set jobs [dict create]
    for {set r 0} {$r < [llength $resamples]} {incr r} {
        dict for {name structure} $structures {
            set left [dict get $structure left]
            set right [dict get $structure right]
            set points [dict create]
            foreach {side sign} {max 1 min -1} {
                dict set points $side [list {*}[point $nominal $sigma [lindex [dict get $slopes $name] $r] $sign] 0.0]
                ::shoal::sample::check "$layer $name, resample [expr {$r + 1}] $side point," $pitch $left $right \
                    [list [dict get $points $side]]
                dict set jobs $layer.conv.$r.[tag $name].$side \
                    [::shoal::sample::job $stack $layer $left $right [dict get $points $side]]
            }
            if {$left == $right} {
                dict for {move geometry} [shift_geometry $layer $name $left $right $points $shift $pitch] {
                    lassign $geometry l r2 sample
                    dict set jobs $layer.conv.$r.[tag $name].$move [::shoal::sample::job $stack $layer $l $r2 $sample]
                }
            }
        }
    }
    set solved [::shoal::sample::solve $jobs {*}$args -label "$layer conventional resamples"]
    dict incr counts ran [dict get $::shoal::pool::stats ran]
    dict incr counts hit [dict get $::shoal::pool::stats hit]

    # Work out the figures of each resample
    set resampled3 [dict create]
    set resampled4 [dict create]
    dict for {name structure} $structures {
        dict set resampled3 $name [resampled_bounds [dict get $structure C3] $resamples]
        if {$joint} {
            dict set resampled4 $name [resampled_bounds [dict get $structure C4] $resamples]
        }
    }
    set resampled {}
    for {set r 0} {$r < [llength $resamples]} {incr r} {
        set splits [dict create]
        set shifted [dict create]
        set b3 [dict create]
        set b4 [dict create]
        dict for {name structure} $structures {
            foreach side {max min} i {0 1} {
                dict set splits $name $side [dict get $solved $layer.conv.$r.[tag $name].$side]
                dict set b3 $name $side [lindex [dict get $resampled3 $name] $i $r]
                if {$joint} {
                    dict set b4 $name $side [lindex [dict get $resampled4 $name] $i $r]
                }
            }
            if {[dict exists $moves $name]} {
                foreach move {max_shift min_left min_right} {
                    dict set shifted $name $move [dict get $solved $layer.conv.$r.[tag $name].$move]
                }
            }
        }
        lappend resampled [conventional_figures $table $splits $shifted $b3 [expr {$joint ? $b4 : {}}]]
    }

    dict set result conventional [dict create shift $shift figures $figures \
        errors [figure_errors $figures $resampled] moved $moved counts $counts]
    return $result
}
