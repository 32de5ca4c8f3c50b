# Pool benchmarks

namespace eval ::shoal::bench {}

# Wall seconds of one batch at each worker count, each in a fresh folder PREFIX followed by
# the count, outside the run cache so that every job runs. The batch is a command prefix that
# takes the count and the folder.
proc ::shoal::bench::times {prefix counts batch} {
    set out {}
    foreach count $counts {
        set dir $prefix$count
        file delete -force $dir
        set t0 [clock milliseconds]
        {*}$batch $count $dir
        lappend out [list $count [expr {([clock milliseconds] - $t0) / 1000.0}]]
        file delete -force $dir
    }
    return $out
}

# Time the first refinement round of the first arc
proc ::shoal::bench::char {result counts} {
    set ctx [dict get $result ctx]
    set arc [lindex [dict get $ctx cellspec arcs] 0]
    set jobs [dict create]
    foreach p [::shoal::char::round_points [dict get $ctx slews_ps] [dict get $ctx grid loads_ff]] {
        dict set jobs bench_[expr {[dict size $jobs] + 1}] [::shoal::char::nldm_deck $ctx $arc {*}$p]
    }
    set batch [list apply {{jobs count dir} {
        ::shoal::pool::run $jobs -workers $count -dir $dir -label "bench $count workers"
    }} $jobs]
    set rows {}
    foreach row [times [file join [::shoal::path build] bench w] $counts $batch] {
        lassign $row count seconds
        set base [lindex $rows 0 1]
        if {$base eq {}} {
            set base $seconds
        }
        puts "char: bench: [dict size $jobs] runs on $count workers in [format %.1f $seconds] s"
        lappend rows [list $count $seconds [expr {$base / $seconds}]]
    }
    return [dict create cell [dict get $result cell] arc [lrange $arc 0 1] runs [dict size $jobs] \
                rows $rows cores [::shoal::pool::workers]]
}

# Time the sample solves of two structures
proc ::shoal::bench::corners {stack layer settings count structures counts} {
    lassign [::shoal::corner::samples $stack $layer $settings $count] - - joint aligned opposed
    set jobs [::shoal::corner::sample_jobs $stack $layer $structures $joint $aligned $opposed bench]
    set batch [list apply {{jobs count dir} {
        ::shoal::sample::solve $jobs -workers $count -dir $dir -label "bench $count workers"
    }} $jobs]
    set lines {}
    foreach row [times [file join [::shoal::path build] bench corners_w] $counts $batch] {
        lassign $row n seconds
        set base [lindex $lines 0 2]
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
