# Field solve worker

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require shoal

lassign $argv input output
set results {}
# Solve each section of the batch
foreach {key job} [::shoal::readfile $input] {
    set split [::shoal::fd::capacitance [dict get $job section] -refine [dict get $job refine] \
                   -cells [dict get $job cells] -matrix [dict get $job matrix]]
    set measures {}
    foreach name [::shoal::pool::solve_names $job] {
        dict set measures $name [dict get $split $name]
    }
    lappend results $key $measures
}

# Write every result at once, so that a failed batch leaves no output
::shoal::writefile $output $results
