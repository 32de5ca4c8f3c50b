# Generated files against their generators

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build generated]
file delete -force $out
file mkdir $out

# Each generator CI can afford, writing under build/generated, with the committed files it
# must give byte for byte. Its cache is warm from the rebuild and check steps, except for
# the waveform and the solver, which are cheap.
set typ liberty/sample/shoal_typ_1p20V_25C_sg13g2_inv_1.lib
set hot liberty/sample/shoal_slow_1p08V_150C_sg13g2_inv_1.lib
set runs [list \
    waveform [list waveform -out $out/specs/waveform.spec] [list specs/waveform.spec $out/specs/waveform.spec] \
    char_typ [list char -pvt typ_1p20V_25C -cells sg13g2_inv_1 -out $out/$typ \
                  -report $out/reports/char-typ_1p20V_25C_sg13g2_inv_1.md] \
        [list $typ $out/$typ] \
    char_150c [list char -pvt slow_1p08V_150C -cells sg13g2_inv_1 -out $out/$hot \
                   -report $out/reports/char-slow_1p08V_150C_sg13g2_inv_1.md] \
        [list $hot $out/$hot] \
    check [list check -report $out/reports/checks.md] [list reports/checks.md $out/reports/checks.md] \
    solver [list solver -report $out/reports/solver.md] [list reports/solver.md $out/reports/solver.md]]

# Committed generated files that only bin/shoal release writes again, too slow for CI
set elsewhere {
    liberty/shoal_typ_1p20V_25C.lib reports/char-typ_1p20V_25C.md
    liberty/shoal_slow_1p08V_125C.lib reports/char-slow_1p08V_125C.md
    liberty/shoal_fast_1p32V_m40C.lib reports/char-fast_1p32V_m40C.md
    liberty/shoal_slow_1p08V_150C.lib reports/char-slow_1p08V_150C.md
    models/corners/Metal2.csv models/corners/Metal2-conventional.csv
    models/corners/Metal3.csv models/corners/Metal3-conventional.csv
    reports/corners.md reports/misalignment-tables.md reports/offset-sensitivity.md
}

set failed 0
set compared 0
set misses {}
foreach {name command pairs} $runs {
    puts "generated: $name: bin/shoal $command"
    if {[catch {exec tclsh [file join $root bin shoal] {*}$command >@stdout 2>@stderr} message]} {
        puts "generated: $name: the generator failed: $message"
        lappend misses "$name: the generator failed"
        incr failed
        continue
    }

    # Compare byte for byte
    foreach {committed written} $pairs {
        set path [file join $root $committed]
        if {![file isfile $path] || ![file isfile $written]} {
            puts "generated: $committed: missing ([expr {[file isfile $path] ? $written : $path}])"
            lappend misses "$committed: missing"
            incr failed
            continue
        }
        set a [open $path rb]
        set b [open $written rb]
        set old [read $a]
        set new [read $b]
        close $a
        close $b
        incr compared
        if {$old eq $new} {
            puts "generated: $committed: byte-equal"
        } else {
            puts "generated: $committed: DIFFERS from $written"
            catch {exec diff $path $written} diff
            puts [join [lrange [split $diff \n] 0 11] \n]
            incr failed

            # Keep the first differing line for the closing lines
            set line 0
            foreach x [split $old \n] y [split $new \n] {
                incr line
                if {$x ne $y} {
                    lappend misses "$committed line $line: committed {[string range $x 0 159]},\
                                     written {[string range $y 0 159]}"
                    break
                }
            }
        }
    }
}

puts "generated: not written again here, by bin/shoal release only: [join $elsewhere {, }]"
foreach line $misses {
    puts "generated: miss: $line"
}
puts "generated: $compared compared, $failed failed"
exit [expr {$failed ? 1 : 0}]
