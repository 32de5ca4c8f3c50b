# Package index
package ifneeded shoal 0.1 [list apply {dir {
    foreach part {shoal spec kit table deck pool char pinload paths waveform liberty seq seq_check check stack fd sample corner corner_report char_report check_report solver_report bench mapping draw} {
        uplevel #0 [list source [file join $dir $part.tcl]]
    }
    package provide shoal 0.1
}} $dir]
