# Field solver cross-sections

package require sha256

namespace eval ::shoal::fd {
    namespace export cross_section capacitance solve build

    # Neumann walls and top stand this many times the largest of pitch, T and H beyond the
    # wires. It is the least whole factor at which doubling the box moves no component of any
    # structure of Metal2 or Metal3 by 0.2% or more; 41 gives 0.207% on Metal2 4x/4x.
    variable walls 42

    # Corner cells across the narrowest interval at a conductor edge or the plane. It is the
    # least count at which every component of every structure of Metal2 and Metal3 lies within
    # 1% of its Richardson value at the order observed on refine 1, 2 and 4; 11 gives 1.03% on
    # Metal2 4x/1x Cc_left.
    variable cells 12

    # Bounds of the grid against its Richardson value and of the box, percent
    variable grid_limit 1.0
    variable box_limit 0.2
}

proc ::shoal::fd::load_solver {{library {}} {source {}}} {
    if {$library eq {}} {
        set library [::shoal::path build lib libshoalfd.so]
    }
    if {$source eq {}} {
        set source [::shoal::path src fd.c]
    }
    ::shoal::extension FD "field solver" Shoalfd ::shoal::fd::source $library $source
}

# The digest of the solver's source, for cache keys
proc ::shoal::fd::build {} {
    return [::shoal::fd::source]
}

# Whether a value is a finite number. NaN fails v == v, and Inf or a value too large for a
# double fails the size test, though string is double takes all of them.
proc ::shoal::fd::finite {value} {
    return [expr {[string is double -strict $value] && !($value != $value) && abs($value) < Inf}]
}

proc ::shoal::fd::cross_section {stack layer args} {
    variable walls
    set synopsis {shoal::fd::cross_section STACK LAYER ?-left K? ?-right K? ?-width W? ?-thickness T? ?-height H? ?-offset M? ?-walls K?}
    if {![dict exists $stack layers $layer]} {
        throw {SHOAL FD UNKNOWN_LAYER} "shoal::fd::cross_section: no layer $layer in the stack"
    }
    set nominal [dict get $stack layers $layer]
    foreach key {width pitch thickness height z_bottom plane_z} {
        if {![dict exists $nominal $key]} {
            throw {SHOAL FD UNKNOWN_LAYER} "shoal::fd::cross_section: layer $layer has no $key"
        }
    }
    set options [::shoal::options $synopsis [dict create -left 1 -right 1 \
        -width [dict get $nominal width] -thickness [dict get $nominal thickness] \
        -height [dict get $nominal height] -offset 0.0 -walls $walls] $args]
    dict with options {}
    foreach {name value} [list -left ${-left} -right ${-right}] {
        if {![finite $value] || $value <= 0} {
            throw {SHOAL FD ARGUMENT} "shoal::fd::cross_section: $name $value is not a positive number of pitches"
        }
    }
    if {![finite ${-walls}] || ${-walls} <= 0} {
        throw {SHOAL FD ARGUMENT} "shoal::fd::cross_section: -walls ${-walls} is not a positive multiple of the\
            largest of pitch, T and H"
    }
    foreach {name value} [list -width ${-width} -thickness ${-thickness} -height ${-height}] {
        if {![finite $value] || $value <= 0} {
            throw {SHOAL FD ARGUMENT} "shoal::fd::cross_section: $name $value is not a positive length"
        }
    }
    if {![finite ${-offset}]} {
        throw {SHOAL FD ARGUMENT} "shoal::fd::cross_section: -offset ${-offset} is not a finite number"
    }
    set pitch [dict get $nominal pitch]
    set W ${-width}
    set T ${-thickness}
    set H ${-height}
    set M ${-offset}

    # Place the wires, victim in the middle
    set left [expr {-${-left} * $pitch}]
    set right [expr {${-right} * $pitch}]
    set conductors {}
    foreach {name centre} [list left $left victim $M right $right] {
        lappend conductors [list $name \
            [::shoal::stack::number [expr {$centre - $W / 2.0}]] \
            [::shoal::stack::number [expr {$centre + $W / 2.0}]] \
            [::shoal::stack::number $H] [::shoal::stack::number [expr {$H + $T}]]]
    }
    foreach {a b} {0 1 1 2} {
        set gap [expr {[lindex $conductors $b 1] - [lindex $conductors $a 2]}]
        if {$gap <= 0} {
            throw {SHOAL FD GEOMETRY} "shoal::fd::cross_section: $layer wires [lindex $conductors $a 0]\
                and [lindex $conductors $b 0] leave a spacing of [format %.6g $gap] um"
        }
    }

    # Open the box around them
    set margin [expr {${-walls} * max($pitch, $T, $H)}]
    set top [::shoal::stack::number [expr {$H + $T + $margin}]]
    set box [list [::shoal::stack::number [expr {[lindex $conductors 0 1] - $margin}]] \
        [::shoal::stack::number [expr {[lindex $conductors 2 2] + $margin}]] 0.0 [::shoal::stack::number $top]]

    # Map the stack's dielectrics onto the section. Below the wires they scale with H,
    # beside them with T, and above them they keep their own thickness.
    set plane [dict get $nominal plane_z]
    set base [dict get $nominal z_bottom]
    set H0 [dict get $nominal height]
    set T0 [dict get $nominal thickness]
    set dielectrics {}
    foreach dielectric [dict get $stack dielectrics] {
        set z0 [map_height [dict get $dielectric z_bottom] $plane $base $H0 $T0 $H $T]
        set z1 [map_height [dict get $dielectric z_top] $plane $base $H0 $T0 $H $T]
        set z0 [expr {max($z0, 0.0)}]
        if {$z1 - $z0 <= 1e-9 || $z0 >= $top} {
            continue
        }
        lappend dielectrics [list $z0 $z1 [dict get $dielectric er]]
    }
    if {![llength $dielectrics]} {
        throw {SHOAL FD GEOMETRY} "shoal::fd::cross_section: no dielectric lies above the plane of $layer"
    }

    # Carry the topmost dielectric up to the box when the stack ends below it
    set last [lindex $dielectrics end]
    if {[lindex $last 1] < $top} {
        lset dielectrics end 1 $top
    }
    return [dict create box $box conductors $conductors dielectrics $dielectrics]
}

# The structures of a spec file: name, left and right spacing in pitches
proc ::shoal::fd::structures {{path {}}} {
    if {$path eq {}} {
        set path [::shoal::path specs structures.spec]
    }
    set spec [::shoal::spec::read $path]
    set spacings [::shoal::spec::get $path $spec spacings]
    if {[::shoal::spec::get $path $spec width] ne "lef"} {
        throw {SHOAL FD SPEC} "$path: width [dict get $spec width] is not lef, the only width treated"
    }
    if {![llength $spacings]} {
        throw {SHOAL FD SPEC} "$path: spacings is empty"
    }
    foreach k $spacings {
        if {![::shoal::spec::whole $k] || $k < 1} {
            throw {SHOAL FD SPEC} "$path: key 'spacings' holds '$k', not a whole number of pitches of at least 1 in decimal digits"
        }
    }
    set structures {}
    foreach left $spacings {
        foreach right $spacings {
            lappend structures [list ${left}x/${right}x $left $right]
        }
    }
    return $structures
}

proc ::shoal::fd::map_height {z plane base H0 T0 H T} {
    set top [expr {$base + $T0}]
    if {$z <= $base} {
        return [::shoal::stack::number [expr {($z - $plane) * $H / $H0}]]
    }
    if {$z <= $top} {
        return [::shoal::stack::number [expr {$H + ($z - $base) * $T / $T0}]]
    }
    return [::shoal::stack::number [expr {$H + $T + ($z - $top)}]]
}

# Solve a three-wire section and split the victim's charge. With -matrix, every wire is
# excited in turn, which also gives the outer wires' own ground capacitance.
proc ::shoal::fd::capacitance {section args} {
    variable cells
    set synopsis {shoal::fd::capacitance SECTION ?-refine N? ?-matrix BOOLEAN? ?-cells N?}
    set options [::shoal::options $synopsis [dict create -refine 1 -matrix 0 -cells $cells] $args]
    if {![string is boolean -strict [dict get $options -matrix]]} {
        throw {SHOAL FD ARGUMENT} "shoal::fd::capacitance: -matrix is '[dict get $options -matrix]', not a boolean"
    }
    set solve [list ::shoal::fd::solve $section -refine [dict get $options -refine] \
        -cells [dict get $options -cells]]
    if {[dict get $options -matrix]} {
        lappend solve -matrix
    }
    set start [clock microseconds]
    set result [{*}$solve]
    set seconds [expr {([clock microseconds] - $start) / 1e6}]

    # Split the victim's charge
    set charge [dict get $result charge]
    set Ctot [dict get $charge victim victim]
    set Cc_left [expr {-[dict get $charge victim left]}]
    set Cc_right [expr {-[dict get $charge victim right]}]
    set split [dict create Ctot $Ctot Cc_left $Cc_left Cc_right $Cc_right \
        Cg [expr {$Ctot - $Cc_left - $Cc_right}]]

    # Take each outer wire's ground capacitance from its own excitation
    if {[dict get $options -matrix]} {
        foreach wire {left right} {
            dict set split Cg_$wire [expr {-[dict get $charge $wire ground]}]
        }
        dict set split matrix $charge
    }
    dict set split unknowns [dict get $result unknowns]
    dict set split iterations [dict get $result iterations]
    dict set split cells [dict get $result cells]
    dict set split seconds $seconds
    return $split
}

# Percent differences of each component of a split against a reference split, and the
# worst of Cg, Cc_left and Cc_right by size, the first named on a tie
proc ::shoal::fd::differences {split reference} {
    set result {}
    set worst -1.0
    foreach key {Cg Cc_left Cc_right Ctot} {
        foreach {name value} [list split $split reference $reference] {
            if {[catch {dict exists $value $key} present] || !$present ||
                ![string is double -strict [dict get $value $key]]} {
                throw {SHOAL FD ARGUMENT} "differences: the $name has no number for $key"
            }
        }
        set base [dict get $reference $key]
        if {$base == 0.0} {
            throw {SHOAL FD ARGUMENT} "differences: $key of the reference is 0, no relative difference"
        }
        set difference [expr {100.0 * ([dict get $split $key] - $base) / $base}]
        dict set result $key $difference
        if {$key ne "Ctot" && abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            dict set result component $key
        }
    }
    dict set result worst $worst
    return $result
}

# Percent differences of the split against the grid twice as fine
proc ::shoal::fd::grid_difference {section args} {
    variable cells
    set options [::shoal::options {shoal::fd::grid_difference SECTION ?-cells N?} [dict create -cells $cells] $args]
    set base [capacitance $section -cells [dict get $options -cells]]
    set fine [capacitance $section -cells [dict get $options -cells] -refine 2]
    set result [differences $base $fine]
    dict set result base $base
    dict set result fine $fine
    return $result
}

# Percent differences of the split against the box twice as far out, walls and top alike
proc ::shoal::fd::box_difference {stack layer args} {
    variable walls
    variable cells
    set synopsis {shoal::fd::box_difference STACK LAYER ?-walls K? ?-cells N? ?cross_section options?}
    set options [dict create -walls $walls -cells $cells]
    set passed {}
    if {[llength $args] % 2} {
        throw {SHOAL USAGE ODD} "shoal::fd::box_difference: options come in -key value pairs, got '$args'; usage: $synopsis"
    }
    foreach {key value} $args {
        if {$key in {-walls -cells}} {
            dict set options $key $value
        } else {
            lappend passed $key $value
        }
    }
    set near [dict get $options -walls]
    if {![string is double -strict $near] || $near <= 0} {
        throw {SHOAL FD ARGUMENT} "shoal::fd::box_difference: -walls $near is not a positive number"
    }
    set base [capacitance [cross_section $stack $layer {*}$passed -walls $near] -cells [dict get $options -cells]]
    set wide [capacitance [cross_section $stack $layer {*}$passed -walls [expr {2.0 * $near}]] \
                  -cells [dict get $options -cells]]
    set result [differences $base $wide]
    dict set result base $base
    dict set result wide $wide
    return $result
}

# Hold a grid or box figure to its bound in percent
proc ::shoal::fd::bound {what figure limit} {
    foreach key {worst component} {
        if {![dict exists $figure $key]} {
            throw {SHOAL FD ARGUMENT} "$what: the figure has no $key"
        }
    }
    if {![string is double -strict $limit] || $limit <= 0} {
        throw {SHOAL FD ARGUMENT} "$what: limit $limit is not a positive percentage"
    }
    set worst [dict get $figure worst]
    if {!($worst < $limit)} {
        throw {SHOAL FD BOUND} "$what: [dict get $figure component] moves by [format %.3f $worst]%,\
            not below $limit%"
    }
    return $worst
}

# Observed order and Richardson value of a figure at refine 1, 2 and 4
proc ::shoal::fd::richardson {c1 c2 c4} {
    foreach value [list $c1 $c2 $c4] {
        if {![string is double -strict $value]} {
            throw {SHOAL FD ARGUMENT} "richardson: '$value' is not a number"
        }
    }
    set coarse [expr {$c1 - $c2}]
    set fine [expr {$c2 - $c4}]
    if {$fine == 0.0 || $coarse / $fine <= 1.0} {
        throw {SHOAL FD ROUGH} "richardson: steps [format %.4g $coarse] and [format %.4g $fine] do not shrink\
            in one direction, no order to observe"
    }
    set order [expr {log($coarse / $fine) / log(2.0)}]
    return [dict create order $order value [expr {$c4 - $fine / (2.0 ** $order - 1.0)}]]
}

# Each component at refine 1, 2 and 4 with its observed order and Richardson value
proc ::shoal::fd::convergence {section args} {
    variable cells
    set options [::shoal::options {shoal::fd::convergence SECTION ?-cells N?} [dict create -cells $cells] $args]
    return [dict get [richardson_difference $section -cells [dict get $options -cells]] convergence]
}

# Percent differences of the split against its Richardson value at the order observed on
# refine 1, 2 and 4. The grid twice as fine alone reads the error low by 1 / (1 - 2^-order),
# about 1.5 times at an order near 1.5, so the bound stands on the Richardson value.
proc ::shoal::fd::richardson_difference {section args} {
    variable cells
    set synopsis {shoal::fd::richardson_difference SECTION ?-cells N?}
    set options [::shoal::options $synopsis [dict create -cells $cells] $args]

    # Solve on three grids
    set runs {}
    foreach refine {1 2 4} {
        lappend runs [capacitance $section -cells [dict get $options -cells] -refine $refine]
    }

    # Extrapolate each component
    set convergence {}
    set converged {}
    foreach key {Cg Cc_left Cc_right Ctot} {
        set values [lmap run $runs {dict get $run $key}]
        set figure [richardson {*}$values]
        dict set convergence $key [dict merge [dict create values $values] $figure]
        dict set converged $key [dict get $figure value]
    }

    set result [differences [lindex $runs 0] $converged]
    dict set result base [lindex $runs 0]
    dict set result fine [differences [lindex $runs 0] [lindex $runs 1]]
    dict set result convergence $convergence
    return $result
}

# Each structure of each layer at nominal geometry against its Richardson value and the box
# twice as large. A structure past either bound stops the survey.
proc ::shoal::fd::survey {stack layers} {
    variable grid_limit
    variable box_limit
    set rows {}
    foreach layer $layers {
        foreach structure [structures] {
            lassign $structure name left right
            set section [cross_section $stack $layer -left $left -right $right]
            set grid [richardson_difference $section]
            set box [box_difference $stack $layer -left $left -right $right]
            set base [dict get $grid base]
            bound "$layer $name, Richardson value" $grid $grid_limit
            bound "$layer $name, box twice as large" $box $box_limit
            puts "solver: $layer $name Ctot [format %.5f [dict get $base Ctot]] fF/um,\
                Richardson [format %.3f [dict get $grid worst]]% ([dict get $grid component]),\
                2x grid [format %.3f [dict get $grid fine worst]]% ([dict get $grid fine component]),\
                2x box [format %.3f [dict get $box worst]]% ([dict get $box component]),\
                [format %.1f [expr {1000 * [dict get $base seconds]}]] ms"
            lappend rows [list $layer $name $base $grid $box]
        }
    }
    return $rows
}

# The figures of the checks against hand values: each layer's area capacitance over its
# plane, two wide plates and two coplanar strips
proc ::shoal::fd::hand_checks {stack layers} {
    set checks {}
    foreach layer $layers {
        dict set checks area $layer [area_capacitance $stack $layer]
    }
    foreach ratio {10 20 50 100} {
        dict set checks plates $ratio [plates_excess $ratio]
    }
    dict set checks strips [strips_error 1.0 1.0 0.01]
    return $checks
}

# Worst asymmetry of a -matrix charge table, in percent of the larger entry
proc ::shoal::fd::reciprocity {matrix} {
    set names [dict keys $matrix]
    if {[llength $names] < 2} {
        throw {SHOAL FD MATRIX} "reciprocity: the matrix has [llength $names] excited conductors, not two or more"
    }
    set worst 0.0
    foreach a $names {
        foreach b $names {
            if {$a eq $b} {
                continue
            }
            foreach {row column} [list $a $b $b $a] {
                if {![dict exists $matrix $row $column] ||
                    ![string is double -strict [dict get $matrix $row $column]]} {
                    throw {SHOAL FD MATRIX} "reciprocity: no number for $column when $row is excited"
                }
            }
            set ab [dict get $matrix $a $b]
            set ba [dict get $matrix $b $a]
            set scale [expr {max(abs($ab), abs($ba))}]
            if {$scale == 0.0} {
                throw {SHOAL FD MATRIX} "reciprocity: $a and $b do not couple at all"
            }
            set worst [expr {max($worst, 100.0 * abs($ab - $ba) / $scale)}]
        }
    }
    return $worst
}

# Capacitance between two conductors of a -matrix table with the plane left floating
proc ::shoal::fd::pair_capacitance {matrix a b} {
    foreach {row column} [list $a $b $a ground $b ground] {
        if {![dict exists $matrix $row $column]} {
            throw {SHOAL FD MATRIX} "pair_capacitance: no charge on $column when $row is excited"
        }
    }
    set mutual [expr {-[dict get $matrix $a $b]}]
    set ground_a [expr {-[dict get $matrix $a ground]}]
    set ground_b [expr {-[dict get $matrix $b ground]}]
    return [expr {$mutual + $ground_a * $ground_b / ($ground_a + $ground_b)}]
}

proc ::shoal::fd::elliptic_k {k} {
    set a 1.0
    set b [expr {sqrt(1.0 - $k * $k)}]
    while {abs($a - $b) > 1e-15 * $a} {
        lassign [list [expr {($a + $b) / 2.0}] [expr {sqrt($a * $b)}]] a b
    }
    return [expr {acos(-1.0) / (2.0 * $a)}]
}

# Conformal-mapping capacitance of two coplanar strips of zero thickness, fF/um per unit ER
proc ::shoal::fd::coplanar_strips {width spacing} {
    foreach {name value} [list width $width spacing $spacing] {
        if {![string is double -strict $value] || $value <= 0} {
            throw {SHOAL FD ARGUMENT} "coplanar_strips: $name $value is not a positive length"
        }
    }
    set k [expr {double($spacing) / ($spacing + 2.0 * $width)}]
    set kprime [expr {sqrt(1.0 - $k * $k)}]
    return [expr {8.8541878128e-3 * [elliptic_k $kprime] / [elliptic_k $k]}]
}

# Area capacitance of a layer over its plane, aF/um^2, from the slope of C over two wide widths
proc ::shoal::fd::area_capacitance {stack layer args} {
    set options [::shoal::options {shoal::fd::area_capacitance STACK LAYER ?-widths LIST? ?-height H?} \
        [dict create -widths {20 40} -height {}] $args]
    lassign [dict get $options -widths] narrow wide
    if {![string is double -strict $narrow] || ![string is double -strict $wide] || $wide <= $narrow ||
        $narrow <= 0 || [llength [dict get $options -widths]] != 2} {
        throw {SHOAL FD ARGUMENT} "area_capacitance: -widths needs two positive widths, the second larger"
    }
    set extra {}
    if {[dict get $options -height] ne {}} {
        lappend extra -height [dict get $options -height]
    }
    set charges {}
    foreach width [list $narrow $wide] {
        set section [single_wire $stack $layer $width {*}$extra]
        lappend charges [dict get [solve $section] charge victim victim]
    }
    lassign $charges low high
    return [expr {1000.0 * ($high - $low) / ($wide - $narrow)}]
}

# One wide wire of a layer over its plane, cut from a three-wire section
proc ::shoal::fd::single_wire {stack layer width args} {
    set section [cross_section $stack $layer -width $width -left [expr {4.0 * $width}] \
        -right [expr {4.0 * $width}] {*}$args]
    dict set section conductors [list [lindex [dict get $section conductors] 1]]
    return $section
}

# Two plates of width ratio*H at distance H in vacuum, far above the plane: percent by which
# their capacitance exceeds eps*W/H. A -matrix solve with the plane left floating gives the
# pair's own capacitance.
proc ::shoal::fd::plates_excess {ratio {thickness 0.02}} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        throw {SHOAL FD ARGUMENT} "plates_excess: W/H $ratio is not a positive number"
    }
    set H 1.0
    set W [expr {$ratio * $H}]
    set far [expr {10.0 * $W}]
    set top [expr {$far + 2 * $thickness + $H + $far}]
    set section [list box [list [expr {-$W / 2 - $far}] [expr {$W / 2 + $far}] 0 $top] \
        conductors [list \
            [list low [expr {-$W / 2}] [expr {$W / 2}] $far [expr {$far + $thickness}]] \
            [list high [expr {-$W / 2}] [expr {$W / 2}] [expr {$far + $thickness + $H}] \
                [expr {$far + 2 * $thickness + $H}]]] \
        dielectrics [list [list 0 $top 1.0]]]
    set matrix [dict get [solve $section -matrix] charge]
    set C [pair_capacitance $matrix high low]
    return [expr {100.0 * ($C * $H / (8.8541878128e-3 * $W) - 1.0)}]
}

# Two coplanar strips of width w at spacing s and thickness t in vacuum, far from the plane:
# percent from the conformal-mapping value
proc ::shoal::fd::strips_error {w s t} {
    foreach {name value} [list width $w spacing $s thickness $t] {
        if {![string is double -strict $value] || $value <= 0} {
            throw {SHOAL FD ARGUMENT} "strips_error: $name $value is not a positive length"
        }
    }
    set far [expr {100.0 * ($s + 2.0 * $w)}]
    set section [list box [list -$far $far 0 [expr {2.0 * $far}]] \
        conductors [list \
            [list a [expr {-$s / 2.0 - $w}] [expr {-$s / 2.0}] [expr {$far - $t / 2.0}] [expr {$far + $t / 2.0}]] \
            [list b [expr {$s / 2.0}] [expr {$s / 2.0 + $w}] [expr {$far - $t / 2.0}] [expr {$far + $t / 2.0}]]] \
        dielectrics [list [list 0 [expr {2.0 * $far}] 1.0]]]
    set matrix [dict get [solve $section -matrix] charge]
    set C [pair_capacitance $matrix a b]
    set conformal [coplanar_strips $w $s]
    return [expr {100.0 * ($C - $conformal) / $conformal}]
}

# Ctot at x, x + d and x + 2d: both steps keep one sign and the second is twice the first
# within the tolerance in percent; returns the ratio of the steps
proc ::shoal::fd::smoothness {c0 c1 c2 {tolerance 20.0}} {
    foreach value [list $c0 $c1 $c2] {
        if {![string is double -strict $value]} {
            throw {SHOAL FD ARGUMENT} "smoothness: $value is not a number"
        }
    }
    set first [expr {$c1 - $c0}]
    set second [expr {$c2 - $c0}]
    if {$first == 0.0 || $first * $second <= 0.0} {
        throw {SHOAL FD ROUGH} "smoothness: steps [format %.4g $first] and [format %.4g $second] do not share a sign"
    }
    set ratio [expr {$second / $first}]
    if {abs($ratio - 2.0) > 2.0 * $tolerance / 100.0} {
        throw {SHOAL FD ROUGH} "smoothness: the second step is [format %.4g $ratio] times the first, not 2 within $tolerance%"
    }
    return $ratio
}

::shoal::fd::load_solver

# Take the C solver's name for a check of SECTION, since the C command's own error for a list
# that is no dict names no argument
if {![llength [info commands ::shoal::fd::solve_section]]} {
    rename ::shoal::fd::solve ::shoal::fd::solve_section
}
proc ::shoal::fd::solve {section args} {
    if {[catch {dict size $section}]} {
        throw {SHOAL FD ARGUMENT} "shoal::fd::solve: SECTION '$section' is not a dict of box, conductors and dielectrics"
    }
    tailcall ::shoal::fd::solve_section $section {*}$args
}
