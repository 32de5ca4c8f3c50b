# Pool benchmarks

namespace eval ::shoal::bench {}

# Run the first refinement round of the first arc as one batch at each worker count, each
# in a fresh folder outside the run cache so that every deck runs.
proc ::shoal::bench::char {result counts} {
    set ctx [dict get $result ctx]
    set arc [lindex [dict get $ctx cellspec arcs] 0]
    set jobs [dict create]
    foreach p [::shoal::char::round_points [dict get $ctx slews_ps] [dict get $ctx grid loads_ff]] {
        dict set jobs bench_[expr {[dict size $jobs] + 1}] [::shoal::char::nldm_deck $ctx $arc {*}$p]
    }
    set rows {}
    set base {}
    foreach count $counts {
        set dir [file join [::shoal::path build] bench w$count]
        file delete -force $dir
        set t0 [clock milliseconds]
        ::shoal::pool::run $jobs -workers $count -dir $dir -label "bench $count workers"
        set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
        file delete -force $dir
        if {$base eq {}} {
            set base $seconds
        }
        puts "char: bench: [dict size $jobs] runs on $count workers in [format %.1f $seconds] s"
        lappend rows [list $count $seconds [expr {$base / $seconds}]]
    }
    return [dict create cell [dict get $result cell] arc [lrange $arc 0 1] runs [dict size $jobs] \
                rows $rows cores [::shoal::pool::workers]]
}

# Solve the samples of two structures at each worker count, each in a fresh folder with
# no cache, so that every solve runs.
proc ::shoal::bench::corners {stack layer settings count structures counts} {
    lassign [::shoal::corner::samples $stack $layer $settings $count] - - joint aligned opposed
    set jobs [::shoal::corner::sample_jobs $stack $layer $structures $joint $aligned $opposed bench]
    set base {}
    set lines {}
    foreach n $counts {
        set dir [file join [::shoal::path build] bench corners_w$n]
        file delete -force $dir
        set t0 [clock milliseconds]
        ::shoal::sample::solve $jobs -workers $n -dir $dir -label "bench $n workers"
        set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
        file delete -force $dir
        if {$base eq {}} {
            set base $seconds
        }
        puts "corners: bench: [dict size $jobs] solves on $n workers in [format %.2f $seconds] s,\
            [format %.1f [expr {[dict size $jobs] / $seconds / $n}]] solves per worker-second,\
            speed-up [format %.2f [expr {$base / $seconds}]] (machine of [::shoal::pool::workers] cores)"
        lappend lines [list $n [dict size $jobs] $seconds [expr {$base / $seconds}]]
    }
    return $lines
}
