# Monte Carlo sampler

package require sha256

namespace eval ::shoal::sample {
}

proc ::shoal::sample::load_sampler {{library {}} {source {}}} {
    if {$library eq {}} {
        set library [::shoal::path build lib libshoalsample.so]
    }
    if {$source eq {}} {
        set source [::shoal::path src sample.c]
    }
    ::shoal::extension SAMPLE sampler Shoalsample ::shoal::sample::source $library $source
}

# Sampled geometry

# Standard normal draws, one row of VARIABLES a sample
proc ::shoal::sample::draws {seed count {variables 4}} {
    set flat [::shoal::sample::normal $seed [expr {$count * $variables}]]
    set rows {}
    for {set i 0} {$i < [llength $flat]} {incr i $variables} {
        lappend rows [lrange $flat $i [expr {$i + $variables - 1}]]
    }
    return $rows
}

# W, T and H about their nominal values and M about 0, one sample a row
proc ::shoal::sample::geometry {nominal sigma draws} {
    lassign $nominal W0 T0 H0
    lassign $sigma sW sT sH sM
    return [lmap row $draws {
        lassign $row zW zT zH zM
        list [expr {$W0 + $sW * $zW}] [expr {$T0 + $sT * $zT}] [expr {$H0 + $sH * $zH}] [expr {$sM * $zM}]
    }]
}

# The 3-variable set: the same W, T and H with M at 0
proc ::shoal::sample::aligned {geometry} {
    return [lmap sample $geometry {lreplace $sample 3 3 0.0}]
}

# The antithetic offsets: the same W, T and H with M negated
proc ::shoal::sample::opposed {geometry} {
    return [lmap sample $geometry {lreplace $sample 3 3 [expr {-[lindex $sample 3]}]}]
}

# Refuse a sample with a width, thickness, height or spacing at or below 0. Such a sample
# is never drawn again, since a redraw would bend the distribution.
proc ::shoal::sample::check {label pitch left right geometry} {
    set n 0
    foreach sample $geometry {
        incr n
        lassign $sample W T H M
        foreach {name value} [list width $W thickness $T height $H \
                                  "left spacing" [expr {$left * $pitch - $W + $M}] \
                                  "right spacing" [expr {$right * $pitch - $W - $M}]] {
            if {$value <= 0} {
                throw {SHOAL SAMPLE GEOMETRY} "$label sample $n: $name [format %.6g $value] um is not positive"
            }
        }
    }
}

# A field solve job of one sample
proc ::shoal::sample::job {stack layer left right sample {matrix 0}} {
    lassign $sample W T H M
    set section [::shoal::fd::cross_section $stack $layer -left $left -right $right \
                     -width $W -thickness $T -height $H -offset $M]
    return [dict create section $section refine 1 cells $::shoal::fd::cells matrix $matrix]
}

# Bootstrap resamples: RESAMPLES lists of COUNT indices below COUNT
proc ::shoal::sample::resamples {seed resamples count} {
    set flat [::shoal::sample::indices $seed [expr {$resamples * $count}] $count]
    set lists {}
    for {set i 0} {$i < [llength $flat]} {incr i $count} {
        lappend lists [lrange $flat $i [expr {$i + $count - 1}]]
    }
    return $lists
}

# Solve jobs through the pool, each cached under its complete input
proc ::shoal::sample::solve {jobs args} {
    return [::shoal::pool::run $jobs -kind solve {*}$args]
}

::shoal::sample::load_sampler
