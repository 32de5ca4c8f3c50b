# RC corner arithmetic tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

namespace eval ::shoal::test::corner {
    # Hand samples of W, T and H in um
    variable rows {
        {0.19  0.49 0.64}
        {0.20  0.47 0.66}
        {0.18  0.50 0.61}
        {0.21  0.52 0.63}
        {0.17  0.46 0.68}
        {0.195 0.51 0.60}
    }

    # Their Ctot in fF/um, exactly linear with no noise
    variable ctot [lmap row $rows {
        lassign $row w t h
        expr {0.05 + 0.2 * $w + 0.2 * $t - 0.1 * $h}
    }]

    # Hand split at the plus point of corner-point-1, where the linear Ctot is 0.14
    variable split {Cg 0.06 Cc_left 0.05 Cc_right 0.03 Ctot 0.14 Cg_left 0.01}

    # Metal2-like layer for R
    variable layer {rpsq 0.088 thickness 0.49 tc1 3500 t_ref 25}

    # Vacuum permittivity times an ER of 4.1, in fF/um
    variable e [expr {8.8541878128e-3 * 4.1}]
}

# One normal draw by Box-Muller from Tcl's own rand()
proc ::shoal::test::corner::normal {mean sigma} {
    return [expr {$mean + $sigma * sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}]
}

proc ::shoal::test::corner::resamples {n count seed} {
    expr {srand($seed)}
    return [lmap r [lrepeat $count 0] {
        lmap i [lrepeat $n 0] {expr {int(rand() * $n)}}
    }]
}

# Draw W, T, H and M, one row each
proc ::shoal::test::corner::draw {n seed} {
    expr {srand($seed)}
    return [lmap i [lrepeat $n 0] {
        list [normal 0.184 0.01333] [normal 0.49 0.02784] [normal 0.50 0.03431] [normal 0.0 0.015]
    }]
}

# The synthetic model: Cg = e (W/H + 1), Cc_left = e (T/(S + M) + 0.4) and
# Cc_right = e (T/(S - M) + 0.4), with spacing S = 0.48 - W. The victim moved by M
# narrows one gap and widens the other, so Cc_left + Cc_right grows by about
# 2 e T M^2 / S^3, some 0.2% of the coupling on average at a sigma M of 15 nm.
proc ::shoal::test::corner::model {w t h m} {
    variable e
    set s [expr {0.48 - $w}]
    set cg [expr {$e * ($w / $h + 1.0)}]
    set left [expr {$e * ($t / ($s + $m) + 0.4)}]
    set right [expr {$e * ($t / ($s - $m) + 0.4)}]
    return [dict create Cg $cg Cc_left $left Cc_right $right Ctot [expr {$cg + $left + $right}]]
}

proc ::shoal::test::corner::totals {draws {misaligned 1}} {
    return [lmap row $draws {
        lassign $row w t h m
        dict get [model $w $t $h [expr {$misaligned ? $m : 0.0}]] Ctot
    }]
}

# Solve the model at the plus and minus points of a fit of C3
proc ::shoal::test::corner::points {draws c3} {
    set slopes [dict get [::shoal::corner::fit [lmap row $draws {lrange $row 0 2}] $c3] slopes]
    set out {}
    foreach side {max min} sign {1 -1} {
        lassign [::shoal::corner::point {0.184 0.49 0.50} {0.01333 0.02784 0.03431} $slopes $sign] w t h
        dict set out $side [model $w $t $h 0.0]
    }
    return $out
}

# Bounds

test corner-bounds-1 {1 2 3 4: mean 2.5, sd sqrt(5/3) with n - 1, max and min 3 sd either side} -body {
    set b [::shoal::corner::bounds {1 2 3 4}]
    puts "corner-bounds-1: mean [dict get $b mean], sd [dict get $b sd], max [dict get $b max], min [dict get $b min]"
    list [dict get $b count] [::shoal::test::same_numbers [dict values [dict remove $b count]] \
        {2.5 1.2909944487358056 6.372983346207417 -1.372983346207417}]
} -result {4 1}

test corner-bounds-2 {just past the limit: two values 1 and 3 give sd sqrt(2)} -body {
    set b [::shoal::corner::bounds {1 3}]
    puts "corner-bounds-2: sd of 1 and 3 is [dict get $b sd]"
    ::shoal::test::same_numbers [list [dict get $b sd] [dict get $b max]] {1.4142135623730951 6.242640687119285}
} -result 1

test corner-bounds-3 {one value is too few} -body {
    puts "corner-bounds-3: bounds of the one value 0.24"
    ::shoal::corner::bounds {0.24}
} -returnCodes error -errorCode {SHOAL CORNER SAMPLES} -result {shoal::corner::bounds: sample has 1 value, at least 2 needed}

test corner-bounds-4 {no values are too few} -body {
    puts "corner-bounds-4: bounds of no values"
    ::shoal::corner::bounds {}
} -returnCodes error -errorCode {SHOAL CORNER SAMPLES} -result {shoal::corner::bounds: sample has 0 values, at least 2 needed}

test corner-bounds-5 {a word, a NaN and an Inf among the values each fail} -body {
    set codes {}
    foreach bad {x NaN Inf} {
        catch {::shoal::corner::bounds [list 0.24 $bad 0.25]} message options
        puts "corner-bounds-5: $message"
        lappend codes [dict get $options -errorcode]
    }
    set codes
} -result {{SHOAL CORNER SAMPLES} {SHOAL CORNER SAMPLES} {SHOAL CORNER SAMPLES}}

# Least-squares fit

test corner-fit-1 {hand case Ctot = 0.05 + 0.2 W + 0.2 T - 0.1 H: intercept and slopes within 1e-9} -body {
    set f [::shoal::corner::fit $::shoal::test::corner::rows $::shoal::test::corner::ctot]
    puts "corner-fit-1: intercept [dict get $f intercept], slopes [dict get $f slopes], residual [dict get $f residual]"
    set out [lmap a [dict get $f slopes] b {0.2 0.2 -0.1} {::shoal::test::near $a $b 1e-9}]
    lappend out [::shoal::test::near [dict get $f intercept] 0.05 1e-9]

    # Allow only rounding in the residual of exact data
    lappend out [expr {[dict get $f residual] < 1e-12}]
} -result {1 1 1 1 1}

test corner-fit-2 {just past the limit: 2 samples of 1 variable fit the line through them} -body {
    set f [::shoal::corner::fit {{1.0} {3.0}} {5.0 9.0}]
    puts "corner-fit-2: intercept [dict get $f intercept], slope [dict get $f slopes]"
    list [::shoal::test::near [dict get $f intercept] 3.0 1e-12] [::shoal::test::near [dict get $f slopes] 2.0 1e-12]
} -result {1 1}

test corner-fit-3 {3 samples of 3 variables are too few} -body {
    puts "corner-fit-3: fit of the first 3 hand samples"
    ::shoal::corner::fit [lrange $::shoal::test::corner::rows 0 2] [lrange $::shoal::test::corner::ctot 0 2]
} -returnCodes error -errorCode {SHOAL CORNER SAMPLES} -result {shoal::corner::fit: 3 samples for 3 variables, more than 3 needed}

test corner-fit-4 {a thickness that never varies makes the fit singular} -body {
    puts "corner-fit-4: fit with T 0.49 in every hand sample"
    ::shoal::corner::fit [lmap row $::shoal::test::corner::rows {lreplace $row 1 1 0.49}] $::shoal::test::corner::ctot
} -returnCodes error -errorCode {SHOAL CORNER FIT} -result {shoal::corner::fit: column 1 never varies, the fit is singular}

test corner-fit-5 {an H column twice the W column makes the fit singular} -body {
    puts "corner-fit-5: fit with H = 2 W in every hand sample"
    ::shoal::corner::fit [lmap row $::shoal::test::corner::rows {lreplace $row 2 2 [expr {2 * [lindex $row 0]}]}] \
        $::shoal::test::corner::ctot
} -returnCodes error -errorCode {SHOAL CORNER FIT} -match glob -result {shoal::corner::fit: column 2 depends on the columns before it*}

test corner-fit-6 {just past the limit: H = 2 W + 1e-7 T^2, 1.3e-9 of it outside the span of W and T, still fits} -body {
    # Allow 1e-5: rounding of a few 1e-15 in the response, divided by the 1.3e-9 of H left
    # outside the span of W and T, moves the slopes by about 2e-6
    set rows [lmap row $::shoal::test::corner::rows {
        lreplace $row 2 2 [expr {2 * [lindex $row 0] + 1e-7 * [lindex $row 1] ** 2}]
    }]
    set c [lmap row $rows {lassign $row w t h; expr {0.05 + 0.2 * $w + 0.2 * $t - 0.1 * $h}}]
    set f [::shoal::corner::fit $rows $c]
    puts "corner-fit-6: slopes [dict get $f slopes]"
    lmap a [dict get $f slopes] b {0.2 0.2 -0.1} {::shoal::test::near $a $b 1e-5}
} -result {1 1 1}

test corner-fit-7 {H = 2 W + 1e-8 T^2, 1.3e-10 of it outside the span of W and T, is singular} -body {
    puts "corner-fit-7: fit with H = 2 W + 1e-8 T^2 in every hand sample"
    set rows [lmap row $::shoal::test::corner::rows {
        lreplace $row 2 2 [expr {2 * [lindex $row 0] + 1e-8 * [lindex $row 1] ** 2}]
    }]
    ::shoal::corner::fit $rows [lmap row $rows {lassign $row w t h; expr {0.05 + 0.2 * $w + 0.2 * $t - 0.1 * $h}}]
} -returnCodes error -errorCode {SHOAL CORNER FIT} -match glob -result {*column 2 depends on the columns before it (1.31e-10 of it*}

test corner-fit-8 {mismatched lengths, a short row, a word and no variables each fail} -body {
    set out {}
    foreach {rows values} [list \
        $::shoal::test::corner::rows [lrange $::shoal::test::corner::ctot 0 4] \
        [lreplace $::shoal::test::corner::rows 3 3 {0.21 0.52}] $::shoal::test::corner::ctot \
        [lreplace $::shoal::test::corner::rows 3 3 {0.21 thick 0.63}] $::shoal::test::corner::ctot \
        {{} {} {}} {1 2 3}] {
        catch {::shoal::corner::fit $rows $values} message options
        puts "corner-fit-8: $message"
        lappend out [dict get $options -errorcode]
    }
    set out
} -result {{SHOAL CORNER SAMPLES} {SHOAL CORNER SAMPLES} {SHOAL CORNER SAMPLES} {SHOAL CORNER SAMPLES}}

# Most probable point

# Nominal W, T, H 0.19, 0.49, 0.64 with sigmas 0.01, 0.02, 0.04 and slopes 0.2, 0.2, -0.1
# give a_i sigma_i of 0.002, 0.004 and -0.004, whose root sum square is 0.006. Then
# 3 a_i sigma_i^2 / 0.006 is 0.01 for W, 0.04 for T and -0.08 for H.
test corner-point-1 {hand case: the plus point is 0.20 0.53 0.56, the minus point 0.18 0.45 0.72} -body {
    set plus [::shoal::corner::point {0.19 0.49 0.64} {0.01 0.02 0.04} {0.2 0.2 -0.1} +1]
    set minus [::shoal::corner::point {0.19 0.49 0.64} {0.01 0.02 0.04} {0.2 0.2 -0.1} -1]
    puts "corner-point-1: plus $plus, minus $minus"
    list [::shoal::test::same_numbers $plus {0.20 0.53 0.56}] [::shoal::test::same_numbers $minus {0.18 0.45 0.72}]
} -result {1 1}

test corner-point-2 {hand case: the fitted slopes give the same plus point within 1e-9} -body {
    set f [::shoal::corner::fit $::shoal::test::corner::rows $::shoal::test::corner::ctot]
    set plus [::shoal::corner::point {0.19 0.49 0.64} {0.01 0.02 0.04} [dict get $f slopes] 1]
    puts "corner-point-2: plus point from the fit $plus"
    lmap x $plus y {0.20 0.53 0.56} {::shoal::test::near $x $y 1e-9}
} -result {1 1 1}

# Slopes -0.2 and 0.2 with sigmas 0.1 give a_i sigma_i of -0.02 and 0.02, root sum
# square 0.02 sqrt(2), so each variable moves 3 x 0.2 x 0.01 / (0.02 sqrt(2)) = 0.15 sqrt(2),
# 0.212132034355964, against the sign of its slope at the minus point.
test corner-point-3 {a negative and a positive slope in both orders move each variable by its own sign} -body {
    set out {}
    foreach slopes {{-0.2 0.2} {0.2 -0.2}} plus {{0.787867965644036 2.212132034355964} {1.212132034355964 1.787867965644036}} \
            minus {{1.212132034355964 1.787867965644036} {0.787867965644036 2.212132034355964}} {
        set p [::shoal::corner::point {1.0 2.0} {0.1 0.1} $slopes 1]
        set m [::shoal::corner::point {1.0 2.0} {0.1 0.1} $slopes -1]
        puts "corner-point-3: slopes $slopes, plus $p, minus $m"
        lappend out [::shoal::test::same_numbers $p $plus] [::shoal::test::same_numbers $m $minus]
    }
    set out
} -result {1 1 1 1}

test corner-point-4 {a sign of 0, 2 or a word fails} -body {
    set out {}
    foreach sign {0 2 up} {
        catch {::shoal::corner::point {1.0 2.0} {0.1 0.1} {0.2 0.2} $sign} message options
        puts "corner-point-4: $message"
        lappend out [dict get $options -errorcode]
    }
    set out
} -result {{SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT}}

test corner-point-5 {zero slopes, or a zero sigma on the only slope, give no direction} -body {
    set out {}
    foreach sigmas {{0.1 0.1} {0.0 0.1}} slopes {{0.0 0.0} {0.2 0.0}} {
        catch {::shoal::corner::point {1.0 2.0} $sigmas $slopes 1} message options
        puts "corner-point-5: $message"
        lappend out [dict get $options -errorcode]
    }
    set out
} -result {{SHOAL CORNER FIT} {SHOAL CORNER FIT}}

test corner-point-6 {mismatched lengths, a negative sigma and a word as slope each fail} -body {
    set out {}
    foreach {nominal sigmas slopes} {
        {1.0 2.0} {0.1} {0.2 0.2}
        {1.0 2.0} {0.1 -0.1} {0.2 0.2}
        {1.0 2.0} {0.1 0.1} {0.2 steep}
    } {
        catch {::shoal::corner::point $nominal $sigmas $slopes 1} message options
        puts "corner-point-6: $message"
        lappend out [dict get $options -errorcode]
    }
    set out
} -result {{SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT}}

# Scaling the split

test corner-scale-1 {hand case: the split scaled to Cmax sums to Cmax and keeps Cg : Cc_left : Cc_right} -body {
    set cmax [dict get [::shoal::corner::bounds $::shoal::test::corner::ctot] max]
    set s [::shoal::corner::scale $::shoal::test::corner::split $cmax]
    set sum [expr {[dict get $s Cg] + [dict get $s Cc_left] + [dict get $s Cc_right]}]
    puts "corner-scale-1: Cmax $cmax, scaled split $s, sum $sum"

    # Allow 1e-12, since three products and two sums round by a few parts in 1e16
    list [::shoal::test::near $sum $cmax 1e-12] [expr {[dict get $s Ctot] == $cmax}] \
        [::shoal::test::near [expr {[dict get $s Cg] / [dict get $s Cc_left]}] 1.2 1e-12] \
        [::shoal::test::near [expr {[dict get $s Cc_left] / [dict get $s Cc_right]}] [expr {5.0 / 3.0}] 1e-12] \
        [dict get $s Cg_left]
} -result {1 1 1 1 0.01}

test corner-scale-2 {just past the limit: a split 1.5e-9 off its Ctot fails, 0.5e-9 off passes} -body {
    set near [::shoal::corner::scale {Cg 0.5 Cc_left 0.25 Cc_right 0.25 Ctot 1.0000000005} 1.1]
    puts "corner-scale-2: 0.5e-9 off gives Ctot [dict get $near Ctot]"
    catch {::shoal::corner::scale {Cg 0.5 Cc_left 0.25 Cc_right 0.25 Ctot 1.0000000015} 1.1} message options
    puts "corner-scale-2: 1.5e-9 off gives '$message'"
    list [dict get $near Ctot] [dict get $options -errorcode]
} -result {1.1 {SHOAL CORNER SPLIT}}

test corner-scale-5 {the split tolerance is relative to Ctot: at Ctot 0.25, 1.5e-9 of it off fails and 0.5e-9 of it off passes} -body {
    set near [::shoal::corner::scale {Cg 0.125 Cc_left 0.0625 Cc_right 0.0625 Ctot 0.250000000125} 0.3]
    catch {::shoal::corner::scale {Cg 0.125 Cc_left 0.0625 Cc_right 0.0625 Ctot 0.250000000375} 0.3} message options
    puts "corner-scale-5: 1.5e-9 of 0.25 off gives '$message'"
    list [dict get $near Ctot] [dict get $options -errorcode]
} -result {0.3 {SHOAL CORNER SPLIT}}

test corner-scale-3 {an inconsistent split 0.06 + 0.05 + 0.03 against Ctot 0.15 fails} -body {
    puts "corner-scale-3: scale of Cg 0.06, Cc_left 0.05, Cc_right 0.03 with Ctot 0.15 to 0.16"
    ::shoal::corner::scale {Cg 0.06 Cc_left 0.05 Cc_right 0.03 Ctot 0.15} 0.16
} -returnCodes error -errorCode {SHOAL CORNER SPLIT} -match glob -result {shoal::corner::scale: Cg + Cc_left + Cc_right is 0.14* against Ctot 0.15*}

test corner-scale-4 {a zero Ctot, a zero or negative target, a missing Cc_right, a word and no dict each fail} -body {
    set out {}
    foreach {split target} {
        {Cg 0 Cc_left 0 Cc_right 0 Ctot 0} 0.1
        {Cg 0.06 Cc_left 0.05 Cc_right 0.03 Ctot 0.14} 0
        {Cg 0.06 Cc_left 0.05 Cc_right 0.03 Ctot 0.14} -0.1
        {Cg 0.06 Cc_left 0.05 Ctot 0.14} 0.1
        {Cg 0.06 Cc_left 0.05 Cc_right small Ctot 0.14} 0.1
        {Cg 0.06 Cc_left} 0.1
    } {
        catch {::shoal::corner::scale $split $target} message options
        puts "corner-scale-4: $message"
        lappend out [lindex [dict get $options -errorcode] 2]
    }
    catch {::shoal::corner::scale {Cg 0.06 Cc_left 0.05 Ctot 0.14} 0.1} message
    list $out [string match {*has no Cc_right} $message]
} -result {{ARGUMENT ARGUMENT ARGUMENT ARGUMENT ARGUMENT ARGUMENT} 1}

# Coefficients

test corner-k-1 {Cmax 1.2, C'max 1.23 and Cc sum 0.6 give kM 1.05, also (C'max - Cg) / Cc} -body {
    set split {Cg 0.6 Cc_left 0.25 Cc_right 0.35 Ctot 1.2}
    set k [::shoal::corner::coefficient 1.2 1.23 $split]
    puts "corner-k-1: kM $k"
    list [::shoal::test::near $k 1.05 1e-12] [::shoal::test::near $k [expr {(1.23 - 0.6) / 0.6}] 1e-12]
} -result {1 1}

test corner-k-2 {Cmin 0.8, C'min 0.78 and Cc sum 0.4 give km 0.95, also (C'min - Cg) / Cc} -body {
    set split {Cg 0.4 Cc_left 0.1 Cc_right 0.3 Ctot 0.8}
    set k [::shoal::corner::coefficient 0.8 0.78 $split]
    puts "corner-k-2: km $k"
    list [::shoal::test::near $k 0.95 1e-12] [::shoal::test::near $k [expr {(0.78 - 0.4) / 0.4}] 1e-12]
} -result {1 1}

test corner-k-3 {zero coupling, a word as bound and a missing Cc_left each fail} -body {
    set out {}
    foreach {bound3 bound4 split} {
        1.2 1.23 {Cg 1.2 Cc_left 0 Cc_right 0 Ctot 1.2}
        1.2 high {Cg 0.6 Cc_left 0.25 Cc_right 0.35 Ctot 1.2}
        1.2 1.23 {Cg 0.6 Cc_right 0.35 Ctot 1.2}
    } {
        catch {::shoal::corner::coefficient $bound3 $bound4 $split} message options
        puts "corner-k-3: $message"
        lappend out [dict get $options -errorcode]
    }
    set out
} -result {{SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT}}

# Bootstrap

# 10 11 12 resampled as 0 1 2 gives mean 11 and sd 1, as 2 2 2 mean 12 and sd 0. So
# mean + 3 sd is 14 and 12, whose sd is sqrt(2), and mean - 3 sd is 8 and 12, sd sqrt(8).
test corner-bootstrap-1 {hand case: bootstrap SE of mean + 3 sd sqrt(2), of mean - 3 sd sqrt(8)} -body {
    set plus [::shoal::corner::bootstrap_bound {10 11 12} {{0 1 2} {2 2 2}} 1]
    set minus [::shoal::corner::bootstrap_bound {10 11 12} {{0 1 2} {2 2 2}} -1]
    puts "corner-bootstrap-1: SE plus $plus, minus $minus"
    ::shoal::test::same_numbers [list $plus $minus] {1.4142135623730951 2.8284271247461903}
} -result 1

# C4 is C3 + 0.5, so with the split's Ctot 2 and Cc sum 1 each resample gives
# k = 1 + 0.5 x 2 / B3 = 1 + 1 / B3. At max B3 is 14 and 12, so the SE is
# (1/12 - 1/14) / sqrt(2) = 0.00841793787126842; at min 8 and 12, (1/8 - 1/12) / sqrt(2)
# = 0.0294627825494395. Both values of a sample come from the same index.
test corner-bootstrap-2 {hand case: paired bootstrap SE of kM and km} -body {
    set point {Cg 1 Cc_left 0.4 Cc_right 0.6 Ctot 2}
    set max [::shoal::corner::bootstrap {10 11 12} {10.5 11.5 12.5} $point max {{0 1 2} {2 2 2}}]
    set min [::shoal::corner::bootstrap {10 11 12} {10.5 11.5 12.5} $point min {{0 1 2} {2 2 2}}]
    puts "corner-bootstrap-2: SE of kM $max, of km $min"
    list [::shoal::test::near $max 0.00841793787126842 1e-12] [::shoal::test::near $min 0.0294627825494395 1e-12]
} -result {1 1}

test corner-bootstrap-3 {one resample, an index past the end or below 0, end, a short list each fail} -body {
    set out {}
    foreach resamples {{{0 1 2}} {{0 1 3} {2 2 2}} {{0 1 2} {-1 2 2}} {{0 1 end} {2 2 2}} {{0 1 2} {2 2}}} {
        catch {::shoal::corner::bootstrap {10 11 12} {10.5 11.5 12.5} {Cg 1 Cc_left 0.4 Cc_right 0.6 Ctot 2} \
            max $resamples} message options
        puts "corner-bootstrap-3: $message"
        lappend out [lindex [dict get $options -errorcode] 2]
    }
    set out
} -result {RESAMPLES RESAMPLES RESAMPLES RESAMPLES RESAMPLES}

test corner-bootstrap-4 {unpaired lengths, a bad side, no coupling, an inconsistent point and sign 0 each fail} -body {
    set out {}
    set good {Cg 1 Cc_left 0.4 Cc_right 0.6 Ctot 2}
    foreach {c4 point side} [list \
        {10.5 11.5} $good max \
        {10.5 11.5 12.5} $good top \
        {10.5 11.5 12.5} {Cg 2 Cc_left 0 Cc_right 0 Ctot 2} max \
        {10.5 11.5 12.5} {Cg 1 Cc_left 0.4 Cc_right 0.6 Ctot 2.1} min] {
        catch {::shoal::corner::bootstrap {10 11 12} $c4 $point $side {{0 1 2} {2 2 2}}} message options
        puts "corner-bootstrap-4: $message"
        lappend out [lindex [dict get $options -errorcode] 2]
    }
    catch {::shoal::corner::bootstrap_bound {10 11 12} {{0 1 2} {2 2 2}} 0} message options
    puts "corner-bootstrap-4: $message"
    lappend out [lindex [dict get $options -errorcode] 2]
} -result {SAMPLES ARGUMENT ARGUMENT SPLIT ARGUMENT}

# For n iid N(mu, s^2) the SE of mean + 3 sd is s sqrt(1/n + 9/(2(n - 1))). The test allows
# 20%: an SE from 200 resamples scatters by about 1/sqrt(2 x 200) = 5%, and the sample's
# own sd and kurtosis move the bootstrap's centre by about 3% at n 2000, so 20% is over
# three of their combined 6%. The SE of the mean alone is 57% low, so it fails the bar.
namespace eval ::shoal::test::corner {
    variable gauss_n 2000
    variable gauss_s 0.01
    expr {srand(9785)}
    variable gauss [lmap i [lrepeat $gauss_n 0] {normal 0.24 $gauss_s}]
    variable gauss_resamples [resamples $gauss_n 200 9786]
    variable gauss_se [expr {$gauss_s * sqrt(1.0 / $gauss_n + 9.0 / (2.0 * ($gauss_n - 1)))}]
}

test corner-gauss-1 {2000 draws of N(0.24, 0.01^2), 200 resamples: bootstrap SE of mean +- 3 sd within 20% of analytic} -body {
    set gauss $::shoal::test::corner::gauss
    set resamples $::shoal::test::corner::gauss_resamples
    set analytic $::shoal::test::corner::gauss_se
    set out {}
    foreach sign {1 -1} {
        set se [::shoal::corner::bootstrap_bound $gauss $resamples $sign]
        puts "corner-gauss-1: sign $sign bootstrap SE [format %.4e $se], analytic [format %.4e $analytic],\
            ratio [format %.3f [expr {$se / $analytic}]]"
        lappend out [::shoal::test::near $se $analytic 0.2]
    }
    set out
} -result {1 1}

test corner-gauss-2 {the bootstrap SE of the mean alone, a factor-of-2 error, misses the 20% bar} -body {
    set gauss $::shoal::test::corner::gauss
    set resamples $::shoal::test::corner::gauss_resamples
    set analytic $::shoal::test::corner::gauss_se
    set n $::shoal::test::corner::gauss_n
    set means [lmap indices $resamples {
        expr {[tcl::mathop::+ {*}[lmap i $indices {lindex $gauss $i}]] / $n}
    }]
    set b [::shoal::corner::bounds $means]
    puts "corner-gauss-2: SE of the mean alone [format %.4e [dict get $b sd]], analytic SE of mean + 3 sd\
        [format %.4e $analytic], ratio [format %.3f [expr {[dict get $b sd] / $analytic}]]"
    expr {[::shoal::test::near [dict get $b sd] $analytic 0.2] ne "1"}
} -result 1

# Bounds over draws of several solves

test corner-group-1 {hand case: draws {0 2} and {2 4} give mean 2 and sd sqrt(3), the plain sd of the four values sqrt(8/3)} -body {
    set grouped [::shoal::corner::group_bounds {{0 2} {2 4}}]
    set plain [::shoal::corner::bounds {0 2 2 4}]
    puts "corner-group-1: grouped sd [dict get $grouped sd], plain [dict get $plain sd]"
    list [::shoal::test::same_numbers [list [dict get $grouped mean] [dict get $grouped sd] [dict get $grouped max] \
              [dict get $grouped min] [dict get $grouped count]] [list 2.0 [expr {sqrt(3.0)}] \
              [expr {2.0 + 3.0 * sqrt(3.0)}] [expr {2.0 - 3.0 * sqrt(3.0)}] 2]] \
        [::shoal::test::near [dict get $plain sd] [expr {sqrt(8.0 / 3.0)}] 1e-12]
} -result {1 1}

test corner-group-2 {a draw solved twice to the same value counts once: {1 1} and {3 3} give the sd of 1 and 3} -body {
    set grouped [::shoal::corner::group_bounds {{1 1} {3 3}}]
    set single [::shoal::corner::bounds {1 3}]
    puts "corner-group-2: grouped sd [dict get $grouped sd], of the draws [dict get $single sd],\
        plain over four values [dict get [::shoal::corner::bounds {1 1 3 3}] sd]"
    ::shoal::test::near [dict get $grouped sd] [dict get $single sd] 1e-12
} -result 1

test corner-group-3 {draws of one value give the usual bounds, and resample as before} -body {
    set grouped [::shoal::corner::group_bounds {10 11 12}]
    set plain [::shoal::corner::bounds {10 11 12}]
    list [::shoal::test::same_numbers [list [dict get $grouped max] [dict get $grouped min]] \
              [list [dict get $plain max] [dict get $plain min]]] \
        [::shoal::test::same_numbers [::shoal::corner::bootstrap_bound {10 11 12} {{0 1 2} {2 2 2}} 1] 1.4142135623730951]
} -result {1 1}

test corner-group-4 {draws of mixed sizes, an empty draw, a word and one draw each fail} -body {
    set out {}
    set points {max {Cg 1 Cc_left 0.4 Cc_right 0.6 Ctot 2} min {Cg 1 Cc_left 0.4 Cc_right 0.6 Ctot 2}}
    foreach c4 {{{1 2} {3} {4 5}} {{1 2} {} {4 5}} {{1 2} {3 x} {4 5}}} {
        catch {::shoal::corner::joint {1 2 3} $c4 $points {{0 1 2} {2 2 2}}} message options
        puts "corner-group-4: $message"
        lappend out [lindex [dict get $options -errorcode] 2]
    }
    catch {::shoal::corner::bootstrap {1} {{1 2}} [dict get $points max] max {{0} {0}}} message options
    puts "corner-group-4: $message"
    lappend out [lindex [dict get $options -errorcode] 2]
} -result {SAMPLES SAMPLES SAMPLES SAMPLES}

# Antithetic offsets on a model linear in W and M: C3 = c0 + a (W - W0), C4 the same at +M
# and -M plus b M. The bootstrap resamples whole draws, so its SE of kM should match the
# spread of kM over independent seeds. The spread of N seeds is known to about
# 1/sqrt(2 (N - 1)): 10% at 50 seeds, which leaves a 20% bar open to chance, and 3.5% at
# 400, which this test takes. Resampling the +M and -M solves apart loses the pairing and
# must miss the bar.
namespace eval ::shoal::test::corner {
    variable linear_points {
        max {Cg 0.05 Cc_left 0.06 Cc_right 0.06 Ctot 0.17}
        min {Cg 0.05 Cc_left 0.06 Cc_right 0.06 Ctot 0.17}
    }
}

proc ::shoal::test::corner::linear_draws {seed n} {
    set z [::shoal::sample::normal $seed [expr {2 * $n}]]
    set c3 {}
    set c4 {}
    foreach {zW zM} $z {
        set base [expr {0.17 + 0.5 * 0.01333 * $zW}]
        set shift [expr {0.4 * 0.005 * $zM}]
        lappend c3 $base
        lappend c4 [list [expr {$base + $shift}] [expr {$base - $shift}]]
    }
    return [list $c3 $c4]
}

namespace eval ::shoal::test::corner {
    variable linear_n 200
    variable linear_resamples [::shoal::sample::resamples 9782 200 $linear_n]
    variable linear_k {}
    variable linear_se {}
    variable linear_apart {}
    puts "corner.test: kM of the linear model at 400 seeds"
    for {set seed 1} {$seed <= 400} {incr seed} {
        lassign [linear_draws $seed $linear_n] c3 c4
        set j [::shoal::corner::joint $c3 $c4 $linear_points $linear_resamples]
        lappend linear_k [dict get $j max k]
        lappend linear_se [dict get $j max se]

        # Resample the +M and -M solves apart from each other and from C3
        if {$seed <= 50} {
            set apart [::shoal::sample::resamples [expr {9800 + $seed}] 200 [expr {2 * $linear_n}]]
            lappend linear_apart [::shoal::corner::bootstrap_unpaired $c3 [concat {*}$c4] \
                                      [dict get $linear_points max] max $linear_resamples $apart]
        }
    }
}

proc ::shoal::test::corner::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

test corner-antithetic-1 {linear model, 200 draws: bootstrap SE of kM over whole draws within 20% of the spread over 400 seeds} -body {
    set spread [::shoal::corner::deviation $::shoal::test::corner::linear_k]
    set se [::shoal::test::corner::mean $::shoal::test::corner::linear_se]
    set apart [::shoal::test::corner::mean $::shoal::test::corner::linear_apart]
    puts "corner-antithetic-1: mean kM [format %.6f [::shoal::test::corner::mean $::shoal::test::corner::linear_k]],\
        spread over 400 seeds [format %.3e $spread], mean bootstrap SE [format %.3e $se]\
        (ratio [format %.3f [expr {$se / $spread}]]), solves resampled apart [format %.3e $apart]\
        (ratio [format %.3f [expr {$apart / $spread}]])"
    list [::shoal::test::near $se $spread 0.2] [expr {[::shoal::test::near $apart $spread 0.2] ne "1"}]
} -result {1 1}

# A listed miss, kept as run: seeds 1 to 50 give a spread 21% under the mean SE, where the
# 400 seeds of corner-antithetic-1 agree within 1%. The test asserts the miss, so that it
# fails, and the pending row is dropped, when the figure changes.
test corner-antithetic-2 {listed miss: at 50 seeds (1 to 50) the spread of kM lies more than 20% from the bootstrap SE} -body {
    set k [lrange $::shoal::test::corner::linear_k 0 49]
    set spread [::shoal::corner::deviation $k]
    set se [::shoal::test::corner::mean [lrange $::shoal::test::corner::linear_se 0 49]]
    puts "corner-antithetic-2: listed miss: spread over seeds 1 to 50 [format %.3e $spread],\
        mean bootstrap SE [format %.3e $se], ratio [format %.3f [expr {$se / $spread}]]"
    expr {[::shoal::test::near $se $spread 0.2] ne "1"}
} -result 1

# Paired against unpaired kM

namespace eval ::shoal::test::corner {
    variable paired_draws [draw 1000 9781]
    variable paired_c3 [totals $paired_draws 0]
    variable paired_c4 [totals $paired_draws 1]
    variable paired_points [points $paired_draws $paired_c3]
    variable paired_resamples [resamples 1000 200 9782]
    variable paired [::shoal::corner::joint $paired_c3 $paired_c4 $paired_points $paired_resamples]

    # Draw the 4-variable set again on fresh W, T, H
    variable unpaired_c4 [totals [draw 1000 9783] 1]
    variable unpaired_resamples [resamples 1000 200 9784]
}

# Require the paired SE below half the unpaired one: pairing takes out the W, T and H spread
# that dominates Ctot here, while resampling noise moves a ratio of two SEs by about 7%.
foreach {name side} {corner-paired-1 max corner-paired-2 min} {
    test $name "synthetic model, 1000 samples: $side k paired and unpaired agree within 2 combined SE, paired SE below half" -body {
        set paired $::shoal::test::corner::paired
        set c3 $::shoal::test::corner::paired_c3
        set points $::shoal::test::corner::paired_points
        set c4 $::shoal::test::corner::unpaired_c4
        set resamples3 $::shoal::test::corner::paired_resamples
        set resamples4 $::shoal::test::corner::unpaired_resamples
        set bound4 [dict get [::shoal::corner::bounds $c4] $side]
        set scaled [::shoal::corner::scale [dict get $points $side] [dict get $paired C$side]]
        set k_unpaired [::shoal::corner::coefficient [dict get $paired C$side] $bound4 $scaled]
        set se_unpaired [::shoal::corner::bootstrap_unpaired $c3 $c4 [dict get $points $side] $side $resamples3 $resamples4]
        set k_paired [dict get $paired $side k]
        set se_paired [dict get $paired $side se]
        set bar [expr {2.0 * sqrt($se_paired ** 2 + $se_unpaired ** 2)}]
        puts "$name: $side k paired [format %.5f $k_paired] SE [format %.5f $se_paired],\
            unpaired [format %.5f $k_unpaired] SE [format %.5f $se_unpaired], difference\
            [format %.5f [expr {$k_paired - $k_unpaired}]] against [format %.5f $bar],\
            SE ratio [format %.3f [expr {$se_paired / $se_unpaired}]]"
        list [expr {abs($k_paired - $k_unpaired) <= $bar}] [expr {$se_paired < 0.5 * $se_unpaired}]
    } -result {1 1}
}

# The whole computation

namespace eval ::shoal::test::corner {
    # C4 is the hand C3 plus a small misalignment term of each sample
    variable hand_c4 [lmap c $ctot d {0.0010 0.0012 0.0009 0.0011 0.0010 0.0013} {expr {$c + $d}}]
    variable hand_resamples {{0 1 2 3 4 5} {0 0 2 3 5 5} {1 1 2 4 4 3}}
    # Hand splits at the points of corner-point-1, where the linear Ctot is 0.122 +- 0.018
    variable hand_points {
        max {Cg 0.06 Cc_left 0.05 Cc_right 0.03 Ctot 0.14}
        min {Cg 0.05 Cc_left 0.03 Cc_right 0.024 Ctot 0.104}
    }
}

test corner-joint-1 {hand case: joint gives the bounds, scaled splits, k, SE, resolved and linearity of the parts} -body {
    set c3 $::shoal::test::corner::ctot
    set c4 $::shoal::test::corner::hand_c4
    set points $::shoal::test::corner::hand_points
    set resamples $::shoal::test::corner::hand_resamples
    set j [::shoal::corner::joint $c3 $c4 $points $resamples]
    set b3 [::shoal::corner::bounds $c3]
    set b4 [::shoal::corner::bounds $c4]
    set out [list [lsort [dict keys $j]] [lsort [dict keys [dict get $j max]]]]
    lappend out [::shoal::test::same_numbers [dict values [dict remove $j max min]] \
        [list [dict get $b3 max] [dict get $b3 min] [dict get $b4 max] [dict get $b4 min] \
            [dict get $b3 mean] [dict get $b3 sd] [dict get $b4 mean] [dict get $b4 sd] 6]]
    foreach side {max min} {
        set part [dict get $j $side]
        set split [::shoal::corner::scale [dict get $points $side] [dict get $b3 $side]]
        set k [::shoal::corner::coefficient [dict get $b3 $side] [dict get $b4 $side] $split]
        set se [::shoal::corner::bootstrap $c3 $c4 [dict get $points $side] $side $resamples]
        set linearity [expr {([dict get $points $side Ctot] - [dict get $b3 $side]) / [dict get $b3 $side]}]
        puts "corner-joint-1: $side C [format %.6f [dict get $b3 $side]], k [format %.5f [dict get $part k]],\
            SE [format %.5f [dict get $part se]], resolved [dict get $part resolved],\
            linearity [format %+.4f [dict get $part linearity]]"
        lappend out [::shoal::test::same_numbers \
            [list [dict get $part split] [dict get $part unscaled] [dict get $part k] [dict get $part se] \
                [dict get $part resolved] [dict get $part linearity]] \
            [list $split [dict get $points $side] $k $se [::shoal::corner::resolved $k $se] $linearity]]
    }
    set out
} -result {{Cmax Cmax4 Cmin Cmin4 count max mean mean4 min sd sd4} {k linearity resolved se split unscaled} 1 1 1}

test corner-joint-2 {unpaired lengths, no min point and an inconsistent max point each fail} -body {
    set c3 $::shoal::test::corner::ctot
    set c4 $::shoal::test::corner::hand_c4
    set points $::shoal::test::corner::hand_points
    set resamples $::shoal::test::corner::hand_resamples
    set out {}
    foreach {c4 points} [list \
        [lrange $c4 0 4] $points \
        $c4 [dict remove $points min] \
        $c4 [dict set points max Ctot 0.15]] {
        catch {::shoal::corner::joint $c3 $c4 $points $resamples} message options
        puts "corner-joint-2: $message"
        lappend out [lindex [dict get $options -errorcode] 2]
    }
    set out
} -result {SAMPLES ARGUMENT SPLIT}

# Resolved or not

test corner-resolved-1 {|k - 1| exactly 2 SE is resolved, above and below 1} -body {
    set out [list [::shoal::corner::resolved 1.0625 0.03125] [::shoal::corner::resolved 0.9375 0.03125]]
    puts "corner-resolved-1: k 1.0625 and 0.9375 at SE 0.03125 give $out"
    set out
} -result {1 1}

test corner-resolved-2 {|k - 1| just under 2 SE is unresolved, above and below 1} -body {
    set out [list [::shoal::corner::resolved 1.0625 0.0312500001] [::shoal::corner::resolved 0.9375 0.0312500001]]
    puts "corner-resolved-2: k 1.0625 and 0.9375 at SE 0.0312500001 give $out"
    set out
} -result {0 0}

test corner-resolved-3 {a negative SE and a word as k each fail} -body {
    set out {}
    foreach {k se} {1.05 -0.01 one 0.01} {
        catch {::shoal::corner::resolved $k $se} message options
        puts "corner-resolved-3: $message"
        lappend out [dict get $options -errorcode]
    }
    set out
} -result {{SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT}}

# R per um

test corner-r-1 {TC1 3500 ppm/K, t_ref 25 C: R(125 C) / R(25 C) is 1.35} -body {
    set hot [::shoal::corner::resistance $::shoal::test::corner::layer 0.184 0.49 125]
    set room [::shoal::corner::resistance $::shoal::test::corner::layer 0.184 0.49 25]
    puts "corner-r-1: R(125 C) [format %.6f $hot], R(25 C) [format %.6f $room] ohm/um, ratio [format %.6f [expr {$hot / $room}]]"
    ::shoal::test::near [expr {$hot / $room}] 1.35 1e-12
} -result 1

test corner-r-2 {TC1 3500 ppm/K, t_ref 26.85 C: R(125 C) / R(26.85 C) is 1.343525} -body {
    set layer [dict replace $::shoal::test::corner::layer t_ref 26.85]
    set ratio [expr {[::shoal::corner::resistance $layer 0.184 0.49 125] / [::shoal::corner::resistance $layer 0.184 0.49 26.85]}]
    puts "corner-r-2: ratio [format %.6f $ratio]"
    ::shoal::test::near $ratio 1.343525 1e-12
} -result 1

test corner-r-3 {RPSQ 0.088, W 0.184, T at nominal 0.49, t at t_ref: 0.478261 ohm/um} -body {
    set r [::shoal::corner::resistance $::shoal::test::corner::layer 0.184 0.49 25]
    puts "corner-r-3: R [format %.9f $r] ohm/um"

    # Allow 1e-6, the rounding of the six-digit literal
    ::shoal::test::near $r 0.478261 1e-6
} -result 1

test corner-r-4 {a thicker and a wider wire give less R, a thinner and a narrower more} -body {
    set layer $::shoal::test::corner::layer
    set nominal [::shoal::corner::resistance $layer 0.184 0.49 125]
    set thick [::shoal::corner::resistance $layer 0.184 0.53 125]
    set thin [::shoal::corner::resistance $layer 0.184 0.45 125]
    set wide [::shoal::corner::resistance $layer 0.2 0.49 125]
    set narrow [::shoal::corner::resistance $layer 0.17 0.49 125]
    puts "corner-r-4: R at 125 C thin [format %.4f $thin], nominal [format %.4f $nominal], thick [format %.4f $thick],\
        narrow [format %.4f $narrow], wide [format %.4f $wide] ohm/um"
    list [expr {$thick < $nominal && $nominal < $thin}] [expr {$wide < $nominal && $nominal < $narrow}]
} -result {1 1}

test corner-r-5 {the kit's Metal2 layer from shoal::stack::load gives R(125 C) / R(t_ref) of 1 + TC1 (125 - t_ref)} -body {
    set layer [dict get [::shoal::stack::load] layers Metal2]
    set t_ref [dict get $layer t_ref]
    set ratio [expr {[::shoal::corner::resistance $layer 0.184 0.49 125] / [::shoal::corner::resistance $layer 0.184 0.49 $t_ref]}]
    puts "corner-r-5: Metal2 RPSQ [dict get $layer rpsq], TC1 [dict get $layer tc1] ppm/K, t_ref $t_ref C, ratio [format %.6f $ratio]"
    ::shoal::test::near $ratio [expr {1.0 + [dict get $layer tc1] * 1e-6 * (125 - $t_ref)}] 1e-12
} -result 1

test corner-r-6 {no tc1, a zero width, a negative thickness, a word as temperature and no dict each fail} -body {
    set out {}
    foreach {layer width thickness temperature} [list \
        [dict remove $::shoal::test::corner::layer tc1] 0.184 0.49 125 \
        $::shoal::test::corner::layer 0 0.49 125 \
        $::shoal::test::corner::layer 0.184 -0.49 125 \
        $::shoal::test::corner::layer 0.184 0.49 hot \
        {rpsq 0.088 thickness} 0.184 0.49 125] {
        catch {::shoal::corner::resistance $layer $width $thickness $temperature} message options
        puts "corner-r-6: $message"
        lappend out [dict get $options -errorcode]
    }
    lappend out [catch {::shoal::corner::resistance [dict remove $::shoal::test::corner::layer tc1] 0.184 0.49 125} message] $message
} -result {{SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT} {SHOAL CORNER ARGUMENT} 1 {shoal::corner::resistance: the layer has no tc1}}

# Offset sensitivity report

# Metal2 as in the kit: pitch 0.48 um and nominal W 0.184 um (LEF WIDTH 0.2 plus the width
# bias -0.016), so the 1x spacing is 0.48 - 0.184 = 0.296 um and the 2x one 0.96 - 0.184 =
# 0.776 um. 1x/4x has the 1x spacing as its nearer one (the 4x spacing is 1.736 um).
# 3 sigma of M as a share of the spacing, by hand:
#   1x/4x at 5 nm:  3 x 0.005 / 0.296 = 0.015 / 0.296 = 5.068%  -> 5.1
#   1x/4x at 20 nm: 3 x 0.020 / 0.296 = 0.060 / 0.296 = 20.27%  -> 20.3
#   2x/2x at 5 nm:  3 x 0.005 / 0.776 = 0.015 / 0.776 = 1.933%  -> 1.9
#   2x/2x at 20 nm: 3 x 0.020 / 0.776 = 0.060 / 0.776 = 7.732%  -> 7.7
# The k, SE and shift figures are made up; only the share is checked.
test corner-sensitivity-share-1 {3 sigma of M as a share of the nearer spacing: 5.1, 20.3, 1.9 and 7.7% on Metal2 1x/4x and 2x/2x at 5 and 20 nm (hand)} -body {
    set stack {layers {Metal2 {pitch 0.48}}}
    set settings {layers {Metal2 {sigma {0.01333 0.02784 0.03431 0.005}}}}
    set joint {max {k 1.003 se 0.0001 resolved 1} min {k 0.996 se 0.0001 resolved 1}}
    set results [dict create Metal2 [dict create]]
    set shifts [dict create Metal2 [dict create]]
    foreach sigma {0.005 0.02} {
        dict set results Metal2 $sigma [dict create count 10 nominal {0.184 0.49 0.5} structures [dict create \
            1x/4x [dict create left 1 right 4 joint $joint] 2x/2x [dict create left 2 right 2 joint $joint]]]
        dict set shifts Metal2 $sigma {Cc_left -5.0 Cc_right 6.0 Ctot 0.1}
    }
    set text [::shoal::corner::sensitivity_report $stack $settings $results $shifts "run x" "bin/shoal sensitivity" 10]
    set out {}
    foreach line [split $text \n] {
        # Rows of the first table name a structure in their second cell
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "Metal2" && [string match *x/*x [lindex $cells 1]]} {
            lappend out [lrange $cells 1 3]
        }
    }
    join $out \n
} -result "1x/4x 5 5.1
2x/2x 5 1.9
1x/4x 20 20.3
2x/2x 20 7.7"

# Units of the corner tables

# The units of each column as the README's tables of the joint and conventional corners give them
proc ::shoal::test::units_line {layout} {
    set text [::shoal::corner::csv {} {} $layout]
    set line [lsearch -inline -regexp [split $text \n] {^# Units: }]
    puts "units: $line"
    set units {}
    foreach group [split [string range $line [string length "# Units: "] end-[string length ". The other columns have none."]] ";"] {
        regexp {^\s*(.*) in (\S+)$} $group - names unit
        foreach name [split $names ,] {
            dict set units [string trim $name] $unit
        }
    }
    return $units
}

test corner-csv-units-1 {the joint table states each column's unit, and the names and columns without one have none} -body {
    set units [::shoal::test::units_line $::shoal::corner::columns]
    set expected {left pitches right pitches temperature C W um T um H um M um Cg fF/um Cc_left fF/um
        Cc_right fF/um Ctot fF/um R ohm/um Cg_point fF/um Cc_left_point fF/um Cc_right_point fF/um
        Ctot_point fF/um Cg_left fF/um Cg_right fF/um}
    set out {}
    foreach name [lsort [dict keys $expected]] {
        if {![dict exists $units $name] || [dict get $units $name] ne [dict get $expected $name]} {
            lappend out "$name: [expr {[dict exists $units $name] ? [dict get $units $name] : {none}}]"
        }
    }
    foreach name [dict keys $units] {
        if {![dict exists $expected $name]} {
            lappend out "$name: [dict get $units $name], not expected"
        }
    }
    set out
} -result {}

test corner-csv-units-2 {the conventional table states each column's unit, differences in percent} -body {
    set units [::shoal::test::units_line $::shoal::corner::conventional_columns]
    list [dict get $units difference] [dict get $units difference_se] [dict get $units joint_Ctot] \
        [dict get $units Cc_right] [dict exists $units k_left] [dict exists $units layer] [dict exists $units note]
} -result {% % fF/um fF/um 0 0 0}

test corner-csv-units-3 {the units line stands between the comments and the header} -body {
    set lines [split [::shoal::corner::csv {} {{a comment}} {a - %s b um %.6f}] \n]
    lrange $lines 0 2
} -result {{# a comment} {# Units: b in um. The other columns have none.} a,b}

cleanupTests
