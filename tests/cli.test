# Command line tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc tcltest::cleanupTestsHook {} { ::shoal::test::cleanup }

# Run bin/shoal; result {exit status, standard error}
proc ::shoal::test::shoal {args} {
    set status 0
    if {[catch {exec tclsh [::shoal::test::path bin shoal] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test cli-cells-empty-1 {-cells {} is an error listing the cells, exit 1, nothing written} -body {
    set dir [::shoal::test::scratch empty]
    lassign [::shoal::test::shoal char -cells {} -dir $dir -out [file join $dir x.lib] \
        -report [file join $dir x.md]] status output
    list $status [string match "*-cells is empty; give one or more of sg13g2_inv_1, sg13g2_buf_8*" $output] \
        [file exists [file join $dir x.lib]]
} -result {1 1 0}

test cli-pvt-unknown-1 {an unknown PVT is an error listing the valid ones, exit 1, the lock left free} -body {
    set dir [::shoal::test::scratch pvt]
    lassign [::shoal::test::shoal char -pvt typ_1p20V_26C -cells sg13g2_inv_1 -dir $dir \
        -out [file join $dir x.lib] -report [file join $dir x.md]] status output
    list $status [string match "*no device corner 'typ_1p20V_26C' (valid: typ_1p20V_25C, slow_1p08V_125C,*" $output] \
        [expr {![catch {exec flock -n [file join $dir lock] true}]}]
} -result {1 1 1}

test cli-cell-unknown-1 {an unknown cell is an error listing the valid ones, exit 1} -body {
    set dir [::shoal::test::scratch cell]
    lassign [::shoal::test::shoal char -cells sg13g2_inv_99 -dir $dir \
        -out [file join $dir x.lib] -report [file join $dir x.md]] status output
    list $status [string match "*no cell 'sg13g2_inv_99' (valid: sg13g2_inv_1, sg13g2_buf_8, sg13g2_nand2_2, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_dfrbp_1)*" $output]
} -result {1 1}

test cli-odd-1 {an option with no value is an error with the usage, exit 1} -body {
    ::shoal::test::shoal char -pvt
} -result {1 {shoal char: options come in -key value pairs, got '-pvt'; usage: shoal char ?-pvt PVT? ?-cells LIST? ?-out FILE? ?-report FILE? ?-workers N? ?-dir DIR? ?-bench COUNTS? ?-signoff FILE?}}

test cli-unknown-command-1 {an unknown command prints the usage of every command, exit 1} -body {
    lassign [::shoal::test::shoal chars] status output
    list $status [string match "*unknown command 'chars'*usage:*shoal char ?-pvt PVT?*shoal all*" $output]
} -result {1 1}

test cli-all-args-1 {shoal all takes no options} -body {
    lassign [::shoal::test::shoal all -pvt x] status output
    list $status [string match "*unknown option '-pvt'*usage: shoal all*" $output]
} -result {1 1}

test cli-locked-1 {a second run on a build folder in use stops at once naming the lock and the pid, exit 1} -body {
    set dir [::shoal::test::scratch locked]
    set holder [exec flock --no-fork [file join $dir lock] sleep 30 >/dev/null 2>/dev/null &]
    for {set i 0} {$i < 50 && ![catch {exec flock -n [file join $dir lock] true}]} {incr i} {
        after 50
    }
    ::shoal::test::write [file join $dir lock] "$holder\n"
    set t0 [clock milliseconds]
    lassign [::shoal::test::shoal char -cells sg13g2_inv_1 -dir $dir -out [file join $dir x.lib] \
        -report [file join $dir x.md]] status output
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    exec kill $holder
    list $status [string match "*$dir is in use by pid $holder (lock [file join $dir lock])*" $output] \
        [expr {$seconds < 5}] [file exists [file join $dir x.lib]]
} -result {1 1 1 0}

test cli-output-1 {a report under a plain file can't be written: the run stops before any ngspice run, no Liberty is written} -body {
    set dir [::shoal::test::scratch output]
    ::shoal::test::write [file join $dir reports] "a file where the folder should be\n"
    set t0 [clock milliseconds]
    lassign [::shoal::test::shoal char -cells sg13g2_inv_1 -dir $dir -out [file join $dir x.lib] \
        -report [file join $dir reports x.md]] status output
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    list $status [string match "*-report */reports/x.md can't be written*" $output] [expr {$seconds < 5}] \
        [file exists [file join $dir x.lib]] [file exists [file join $dir cache]]
} -result {1 1 1 0 0}

test cli-output-2 {a folder at the Liberty's name: the run stops before any ngspice run} -body {
    set dir [::shoal::test::scratch output_folder]
    file mkdir [file join $dir x.lib]
    lassign [::shoal::test::shoal char -cells sg13g2_inv_1 -dir $dir -out [file join $dir x.lib] \
        -report [file join $dir x.md]] status output
    list $status [string match "*-out */x.lib can't be written*" $output] [file exists [file join $dir cache]]
} -result {1 1 0}

test cli-bench-bad-1 {-bench with a count of 0 is an error naming it} -body {
    lassign [::shoal::test::shoal char -bench {1 0} -dir [::shoal::test::scratch bench]] status output
    list $status [string match "*-bench holds '0'*" $output]
} -result {1 1}

test cli-bench-first-1 {-bench {2 4}, not starting at 1, is an error: the speed-up is taken over one worker} -body {
    lassign [::shoal::test::shoal char -bench {2 4} -dir [::shoal::test::scratch bench_first]] status output
    list $status [string match "*-bench starts at '2'*must be 1*" $output]
} -result {1 1}

test cli-solver-1 {shoal solver on Metal3 writes the report with 16 structures, the convergence of each component of each, and the checks} -body {
    set dir [::shoal::test::scratch solver]
    set report [file join $dir solver.md]
    lassign [::shoal::test::shoal solver -layers Metal3 -report $report] status output
    set text [::shoal::readfile $report]
    list $status [regexp -all -line {^\| Metal3 \| [1-4]x/[1-4]x \| [0-9]} $text] \
        [regexp -all -line {^\| Metal3 \| [1-4]x/[1-4]x \| (Cg|Cc_left|Cc_right) \|} $text] \
        [string match "*## Checks against hand values*Metal3 over a Metal2 plane*" $text]
} -result {0 16 48 1}

test cli-solver-2 {shoal solver with a folder at the report's name stops before any solve} -body {
    set dir [::shoal::test::scratch solver_folder]
    file mkdir [file join $dir solver.md]
    lassign [::shoal::test::shoal solver -layers Metal2 -report [file join $dir solver.md]] status output
    list $status [string match "*-report * can't be written*" $output] [string match "*solver: Metal2*" $output]
} -result {1 1 0}

test cli-solver-3 {shoal solver on a layer the stack lacks is an error naming it} -body {
    set dir [::shoal::test::scratch solver_layer]
    lassign [::shoal::test::shoal solver -layers Metal9 -report [file join $dir solver.md]] status output
    list $status [string match "*Metal9*" $output] [file exists [file join $dir solver.md]]
} -result {1 1 0}

test cli-corners-1 {shoal corners on Metal2 1x/4x at 10 samples writes a table of 12 rows, Cc_left above Cc_right} -body {
    set dir [::shoal::test::scratch corners]
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/4x -method joint -workers 2 \
                 -dir $dir -out [file join $dir out]] status output
    set rows {}
    foreach line [split [string trim [::shoal::readfile [file join $dir out Metal2.csv]]] \n] {
        if {![string match #* $line]} {
            lappend rows [split $line ,]
        }
    }
    set header [lindex $rows 0]
    set left [lsearch -exact $header Cc_left]
    set right [lsearch -exact $header Cc_right]
    set sides [lsort -unique [lmap row [lrange $rows 1 end] {expr {[lindex $row $left] > [lindex $row $right]}}]]
    puts "cli-corners-1: [lindex [split [string trim $output] \n] end]"
    list $status [llength $rows] $sides [string match "*corners: Metal2 1x/4x kM *km *linearity*" $output]
} -result {0 13 1 1}

test cli-corners-2 {-samples just past its limit (9), a word, and an unknown structure are errors, exit 1} -body {
    set dir [::shoal::test::scratch corners_bad]
    set out {}
    foreach arguments {{-samples 9} {-samples many} {-structures 5x/1x} {-workers 0} {-bench {2 4}} {-layers {}}} {
        lassign [::shoal::test::shoal corners {*}$arguments -dir $dir -out [file join $dir out]] status output
        lappend out $status [regsub {^shoal corners: } [lindex [split $output \n] 0] {}]
    }
    join $out \n
} -result "1
-samples is '9', not ci, full or a whole number of at least 10 in decimal digits
1
-samples is 'many', not ci, full or a whole number of at least 10 in decimal digits
1
-structures holds '5x/1x', not one of 1x/1x, 1x/2x, 1x/3x, 1x/4x, 2x/1x, 2x/2x, 2x/3x, 2x/4x, 3x/1x, 3x/2x, 3x/3x, 3x/4x, 4x/1x, 4x/2x, 4x/3x, 4x/4x
1
-workers is '0', not a whole number of at least 1
1
-bench starts at '2'; the speed-up is taken over the first count, which must be 1
1
-layers is empty"

test cli-corners-3 {a table under a plain file can't be written: the run stops before any solve} -body {
    set dir [::shoal::test::scratch corners_output]
    ::shoal::test::write [file join $dir plain] ""
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -dir $dir \
                 -out [file join $dir plain]] status output
    list $status [string match "*-out */plain/Metal2.csv can't be written*" $output] [string match "*pool:*" $output]
} -result {1 1 0}

test cli-corners-4 {a spec without the Metal3 sigmas is an error naming the file and key, exit 1} -body {
    set dir [::shoal::test::scratch corners_spec]
    set text [::shoal::readfile [::shoal::path specs corners.spec]]
    set start [string first "            Metal3 \{\n                W \{value" $text]
    set end [string first "        \}\n        # Assume RPSQ" $text]
    set path [::shoal::test::write [file join $dir corners.spec] [string replace $text $start $end-1]]
    lassign [::shoal::test::shoal corners -spec $path -layers Metal3 -samples 10 -dir $dir -out [file join $dir out]] status output
    list $status [string match "*corners.spec: key 'interconnect/assumptions/sigma/Metal3/W' is missing" $output]
} -result {1 1}

test cli-corners-5 {-sigma_m 0.02 runs at that sigma of M and the table names the option in its command and assumptions} -body {
    set dir [::shoal::test::scratch corners_sigma]
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/4x -sigma_m 0.02 -method joint \
                 -workers 2 -dir $dir -out [file join $dir out]] status output
    set text [::shoal::readfile [file join $dir out Metal2.csv]]
    puts "cli-corners-5: [lindex [split [string trim $output] \n] end]"
    list $status [string match "*-samples 10 -structures {1x/4x} -sigma_m 0.02 -method joint*" $text] \
        [string match "*Sigma of W 0.01333, T 0.02784, H 0.03431 and M 0.02 um.*" $text] \
        [string match "*Assumption, sigma of M: Set on the command line by -sigma_m 0.02, in place of the spec's 0.005 um.*" $text] \
        [string match "*sigma of M 0.02 um*" $output]
} -result {0 1 1 1 1}

test cli-corners-6 {-sigma_m of 0, below 0, a word, NaN and Inf each stop the run naming it, exit 1} -body {
    set dir [::shoal::test::scratch corners_sigma_bad]
    set out {}
    foreach value {0 -0.005 wide NaN Inf} {
        lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -sigma_m $value \
                     -dir $dir -out [file join $dir out]] status output
        lappend out $status [lindex [split $output \n] 0]
    }
    list [lsort -unique [lmap {status line} $out {set status}]] [join [lmap {status line} $out {set line}] \n] \
        [file exists [file join $dir out Metal2.csv]]
} -result "1 {shoal: -sigma_m '0' is not a positive length in um
shoal: -sigma_m '-0.005' is not a positive length in um
shoal: -sigma_m 'wide' is not a positive length in um
shoal: -sigma_m 'NaN' is not a positive length in um
shoal: -sigma_m 'Inf' is not a positive length in um} 0"

test cli-corners-7 {a sigma of M that makes the wires touch stops the joint run naming layer, structure, value, draw and spacing} -body {
    set dir [::shoal::test::scratch corners_touch]
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -sigma_m 1.0 -method joint \
                 -dir $dir -out [file join $dir out]] status output
    puts "cli-corners-7: $output"
    list $status [regexp {Metal2 1x/1x, 4-variable set at [+-]M \(sigma of M 1.0 um\), sample [0-9]+: (left|right) spacing -?[0-9.e-]+ um is not positive} $output] \
        [string match "*pool:*" $output] [file exists [file join $dir out Metal2.csv]]
} -result {1 1 0 0}

test cli-corners-8 {the same sigma of M with both methods stops before any solve naming layer, structure and value} -body {
    set dir [::shoal::test::scratch corners_touch_both]
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -sigma_m 1.0 \
                 -dir $dir -out [file join $dir out]] status output
    puts "cli-corners-8: $output"
    list $status [string match "*Metal2 1x/1x: 3 sigma of M, 3 um (sigma of M 1 um)*the wires touch*" $output] \
        [string match "*pool:*" $output] [file exists [file join $dir out Metal2-conventional.csv]]
} -result {1 1 0 0}

test cli-corners-9 {a bad -method, a report with -method joint and 1x/4x without 1x/1x and 4x/4x are errors before any solve} -body {
    set dir [::shoal::test::scratch corners_method]
    set out {}
    foreach arguments [list {-method conventionnal} [list -method joint -report [file join $dir r.md]] \
                           [list -method conventional -tables [file join $dir t.md]] {-structures 1x/4x}] {
        lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 {*}$arguments -dir $dir -out [file join $dir out]] status output
        lappend out $status [string match "*pool:*" $output] [lindex [split $output \n] 0]
    }
    join $out \n
} -result "1
0
shoal corners: -method is 'conventionnal', not joint, conventional or both
1
0
shoal corners: -report compares the joint and conventional corners, so it needs -method both
1
0
shoal corners: -tables compares the joint and conventional corners, so it needs -method both
1
0
shoal: shoal::corner: Metal2 1x/4x: the conventional corner takes the coefficient of a 1x spacing from 1x/1x, which is not among the structures (1x/4x); add it, or take -method joint"

test cli-corners-10 {-method both on 1x/1x, 1x/4x and 4x/4x at 10 draws writes both tables and both reports under -dir} -body {
    set dir [::shoal::test::scratch corners_both]
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures {1x/1x 1x/4x 4x/4x} -workers 2 \
                 -dir $dir -out [file join $dir out]] status output
    puts "cli-corners-10: [lindex [split [string trim $output] \n] end]"
    set conventional [::shoal::readfile [file join $dir out Metal2-conventional.csv]]
    set guide [::shoal::readfile [file join $dir reports corners.md]]
    set tables [::shoal::readfile [file join $dir reports misalignment-tables.md]]
    list $status [file exists [file join $dir out Metal2.csv]] \
        [regexp -all -line {^Metal2,1x/4x,1,4,cmax_conv_} $conventional] \
        [regexp -all -line {,models extrapolated$} $conventional] \
        [string match "*## Joint and conventional corners*## Assumptions*## At 150 C*## Pessimism*## Unresolved*## Benchmark*" $guide] \
        [regexp -all -line {^\| Metal2 \| 10 \| [0-9]+ \| 6 \|$} $guide] \
        [string match "*## Table 1*| 1x | 1x | *| +2.6 | +25.9 | -17.9 | 1.039 |*## Table 2*| 1x | 4x |*| +2.95 | +3.15 |*## Against the paper*" $tables]
} -result {0 1 4 6 1 1 1}

test cli-probe-1 {-samples 012, -workers 02 and -bench {1 02} are refused as not decimal, before any solve} -body {
    set dir [::shoal::test::scratch probe_decimal]
    set out {}
    foreach arguments {{-samples 012} {-workers 02} {-bench {1 02}}} {
        lassign [::shoal::test::shoal corners -layers Metal2 -structures 1x/1x {*}$arguments -dir $dir -out [file join $dir out]] status output
        lappend out $status [string match "*pool:*" $output] [lindex [split $output \n] 0]
    }
    join $out \n
} -result "1
0
shoal corners: -samples is '012', not ci, full or a whole number of at least 10 in decimal digits
1
0
shoal corners: -workers is '02', not a whole number of at least 1
1
0
shoal corners: -bench holds '02', not a whole number of at least 1"

test cli-probe-2 {-layers Metal9 names the layer the stack lacks, -layers {Metal2 Metal2} names the repeated layer, -structures {} is empty} -body {
    set dir [::shoal::test::scratch probe_layers]
    set out {}
    foreach arguments {{-layers Metal9} {-layers {Metal2 Metal2}} {-layers Metal2 -structures {}}} {
        lassign [::shoal::test::shoal corners -samples 10 {*}$arguments -dir $dir -out [file join $dir out]] status output
        lappend out $status [regsub {^shoal: \S*sg13g2_typ.itf} [lindex [split $output \n] 0] ITF]
    }
    list [join $out \n] [file exists [file join $dir out]]
} -result "{1
ITF: no CONDUCTOR Metal9 (a layer to treat; conductors: Activ, GatPoly, Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2)
1
shoal corners: -layers names Metal2 more than once
1
shoal corners: -structures is empty} 0"

test cli-probe-3 {a run that stops early, on touching wires, a -dir that is a file or a locked -dir, leaves no -out folder behind} -body {
    set dir [::shoal::test::scratch probe_early]
    set plain [::shoal::test::write [file join $dir plain] ""]
    set out {}
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -sigma_m 1.0 -method joint \
                 -dir [file join $dir build] -out [file join $dir out1]] status output
    lappend out $status [file exists [file join $dir out1]]
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -dir $plain \
                 -out [file join $dir out2]] status output
    lappend out $status [file exists [file join $dir out2]]

    # Hold the build folder's lock in this process while the command runs
    set build [file join $dir locked]
    ::shoal::pool::lock $build
    try {
        lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -dir $build \
                     -out [file join $dir out3]] status output
    } finally {
        ::shoal::pool::unlock $build
    }
    puts "cli-probe-3: $output"
    lappend out $status [file exists [file join $dir out3]] [string match "*lock*" $output]
} -result {1 0 1 0 1 0 1}

test cli-sensitivity-1 {shoal sensitivity on Metal2 1x/4x at 10 draws and two sigmas writes both rows, the shifts and the comparison} -body {
    set dir [::shoal::test::scratch sensitivity]
    set report [file join $dir corners.md]
    lassign [::shoal::test::shoal sensitivity -layers Metal2 -structures 1x/4x -sigmas {0.005 0.02} -samples 10 \
                 -workers 2 -dir $dir -report $report] status output
    set text [::shoal::readfile $report]
    puts "cli-sensitivity-1: [lindex [split [string trim $output] \n] end]"
    list $status [regexp -all -line {^\| Metal2 \| 1x/4x \| (5|20) \| } $text] \
        [regexp -all -line {^\| Metal2 \| (5|20) \| (15|60) \| -[0-9.]+ \| \+[0-9.]+ \| \+[0-9.]+ \|$} $text] \
        [string match "*On Metal2 a 3 sigma offset moves the couplings of 1x/1x nearest the paper's +25.9% and -17.9% at a sigma of M of 20 nm (+*%), 4 times the spec's 5 nm. At the spec's sigma they move by +*At 20 nm the coefficient furthest from 1 is k? of 1x/4x*" $text]
} -result {0 2 2 1}

test cli-sensitivity-2 {an empty or repeated -sigmas, a sigma of 0 or a word and a report under a plain file stop before any solve, exit 1} -body {
    set dir [::shoal::test::scratch sensitivity_bad]
    ::shoal::test::write [file join $dir plain] ""
    set out {}
    foreach arguments [list {-sigmas {}} {-sigmas {0.01 0.010}} {-sigmas {0.005 0}} {-sigmas {0.005 wide}} \
                           [list -report [file join $dir plain corners.md]]] {
        lassign [::shoal::test::shoal sensitivity -layers Metal2 -samples 10 -dir $dir {*}$arguments] status output
        lappend out $status [regsub -all {/\S+/plain} [lindex [split $output \n] 0] PLAIN] [string match "*pool:*" $output]
    }
    join $out \n
} -result "1
shoal sensitivity: -sigmas is empty
0
1
shoal sensitivity: -sigmas repeats a value: 0.01 0.010
0
1
shoal: -sigmas '0' is not a positive length in um
0
1
shoal: -sigmas 'wide' is not a positive length in um
0
1
shoal sensitivity: -report PLAIN/corners.md can't be written
0"

test cli-check-1 {shoal check: an unknown PVT, an empty -pvt, a PVT whose Liberty is missing and a report under a plain file stop before any run, exit 1} -body {
    set dir [::shoal::test::scratch check_bad]
    ::shoal::test::write [file join $dir plain] ""
    set out {}
    foreach arguments [list {-pvt typ_1p20V_26C} {-pvt {}} [list -pvt slow_1p08V_125C -liberty [file join $dir empty]] \
                           [list -report [file join $dir plain checks.md]]] {
        lassign [::shoal::test::shoal check -dir $dir {*}$arguments] status output
        lappend out $status [regsub -all {/\S+/(plain|empty)} [lindex [split $output \n] 0] {\1}] [string match "*pool:*" $output]
    }
    join $out \n
} -result "1
shoal check: -pvt holds 'typ_1p20V_26C', not a PVT of specs/corners.spec (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, slow_1p08V_150C)
0
1
shoal check: -pvt is empty; give one or more of typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, slow_1p08V_150C
0
1
shoal check: empty/shoal_slow_1p08V_125C.lib is missing
0
1
shoal check: -report plain/checks.md can't be written
0"

test cli-check-2 {shoal check on a folder with no Liberty, and on a Liberty holding a cell the specs lack, is an error naming it} -body {
    set dir [::shoal::test::scratch check_cell]
    lassign [::shoal::test::shoal check -dir $dir -liberty $dir -report [file join $dir c.md]] s1 o1
    set text [::shoal::test::read [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]]
    ::shoal::test::write [file join $dir shoal_typ_1p20V_25C.lib] [string map {sg13g2_buf_8 sg13g2_buf_16} $text]
    lassign [::shoal::test::shoal check -dir $dir -liberty $dir -report [file join $dir c.md]] s2 o2
    list $s1 [string match "*no Liberty shoal_PVT.lib in * for any PVT of specs/corners.spec*" $o1] \
        $s2 [string match "*: cell sg13g2_buf_16 is not in specs/cells.spec*" $o2] [file exists [file join $dir c.md]]
} -result {1 1 1 1 0}

test cli-waveform-1 {shoal waveform with -out under a plain file and with an unknown cell stop before any run, exit 1} -body {
    set dir [::shoal::test::scratch waveform_bad]
    ::shoal::test::write [file join $dir plain] ""
    lassign [::shoal::test::shoal waveform -dir $dir -out [file join $dir plain waveform.spec]] s1 o1
    lassign [::shoal::test::shoal waveform -dir $dir -cell sg13g2_inv_99 -out [file join $dir w.spec]] s2 o2
    list $s1 [string match "*-out * can't be written*" $o1] $s2 [string match "*no cell 'sg13g2_inv_99'*" $o2] \
        [string match "*pool:*" "$o1$o2"]
} -result {1 1 1 1 0}

# Refuse bad inputs before any run

# Write the committed typ Liberty, changed by a script of the text, as the only Liberty of a
# scratch folder; give the folder
proc ::shoal::test::liberty_folder {label script} {
    set dir [::shoal::test::scratch $label]
    set text [::shoal::test::read [::shoal::test::path liberty shoal_typ_1p20V_25C.lib]]
    set changed [apply [list text $script] $text]
    if {$changed eq $text} {
        error "liberty_folder $label: the script left the Liberty as it was"
    }
    ::shoal::test::write [file join $dir liberty shoal_typ_1p20V_25C.lib] $changed
    return $dir
}

# Run shoal check on such a folder: {status output report_written build_made}
proc ::shoal::test::check_folder {dir} {
    lassign [::shoal::test::shoal check -pvt typ_1p20V_25C -liberty [file join $dir liberty] -workers 2 \
                 -dir [file join $dir build] -report [file join $dir checks.md]] status output
    return [list $status $output [file exists [file join $dir checks.md]] [file exists [file join $dir build]]]
}

test cli-input-1 {shoal check on a Liberty holding only sg13g2_inv_1 stops before any run naming the file and the four missing cells, nothing written} -body {
    set dir [::shoal::test::liberty_folder missing_cells {
        set start [string first "  cell (sg13g2_buf_8) \{" $text]
        string replace $text $start end-2 {}
    }]
    lassign [::shoal::test::check_folder $dir] status output report build
    puts "cli-input-1: [lindex [split $output \n] end]"
    set named {}
    foreach cell {sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1} {
        lappend named [string match "*$cell*" $output]
    }
    list $status [string match "*/liberty/shoal_typ_1p20V_25C.lib: no cell *" $output] $named $report $build
} -result {1 1 {1 1 1 1} 0 0}

test cli-input-2 {shoal check on a Liberty with a NaN in inv_1's cell_rise stops before any run naming the file, the cell, the table and the value} -body {
    set dir [::shoal::test::liberty_folder table_nan {
        string map {{"0.018346, 0.0235111,} {"NaN, 0.0235111,}} $text
    }]
    lassign [::shoal::test::check_folder $dir] status output report build
    puts "cli-input-2: [lindex [split $output \n] end]"
    list $status [regexp {/liberty/shoal_typ_1p20V_25C.lib line [0-9]+: sg13g2_inv_1/Y cell_rise \(related_pin A\) holds 'NaN'} $output] \
        [string match "*OpenSTA*" $output] $report $build
} -result {1 1 0 0 0}

test cli-input-3 {shoal check on a Liberty without any timing group stops before any run naming the file and each cell, nothing written} -body {
    set dir [::shoal::test::liberty_folder untimed {
        set out {}
        set dropping 0
        foreach line [split $text \n] {
            if {$line eq "      timing () \{"} {
                set dropping 1
            } elseif {$dropping && $line eq "      \}"} {
                set dropping 0
            } elseif {!$dropping} {
                lappend out $line
            }
        }
        join $out \n
    }]
    lassign [::shoal::test::check_folder $dir] status output report build
    puts "cli-input-3: [lindex [split $output \n] end]"
    set named {}
    foreach cell {sg13g2_inv_1 sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1} {
        lappend named [string match "*$cell*" $output]
    }
    list $status [string match "*/liberty/shoal_typ_1p20V_25C.lib: no timing group *" $output] $named \
        [string match "*no rows to pick*" $output] $report $build
} -result {1 1 {1 1 1 1 1} 0 0 0}

test cli-input-4 {shoal check on a Liberty whose inv_1/A has max_transition -2.51 stops before any run naming the file, pin, attribute and value} -body {
    set dir [::shoal::test::liberty_folder negative {
        string map {"0.00281441;\n      max_transition : 2.51;" "0.00281441;\n      max_transition : -2.51;"} $text
    }]
    lassign [::shoal::test::check_folder $dir] status output report build
    puts "cli-input-4: [lindex [split $output \n] end]"
    list $status [regexp {/liberty/shoal_typ_1p20V_25C.lib line [0-9]+: sg13g2_inv_1/A max_transition is '-2.51'} $output] \
        $report $build
} -result {1 1 0 0}

test cli-input-5 {-sigma_m 1e-12 and 3.3e-9 um, under the least sigma of M, stop naming -sigma_m and the value; 3.4e-9 um runs} -body {
    set dir [::shoal::test::scratch sigma_least]
    set out {}
    foreach value {1e-12 3.3e-9} {
        lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -sigma_m $value -method joint \
                     -workers 2 -dir $dir -out [file join $dir out]] status output
        puts "cli-input-5: -sigma_m $value: [lindex [split $output \n] end]"
        lappend out $status [string match "*-sigma_m '$value' is below *" $output] [string match "*pool:*" $output]
    }
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -sigma_m 3.4e-9 -method joint \
                 -workers 2 -dir $dir -out [file join $dir out]] status output
    set line [lsearch -inline [split $output \n] "corners: Metal2 1x/1x *"]
    puts "cli-input-5: -sigma_m 3.4e-9: $line"
    set se [expr {[regexp {kM [0-9.]+ \(SE ([0-9.e+-]+)} $line - se] ? $se : "none"}]
    lappend out $status [file exists [file join $dir out Metal2.csv]] [expr {[string is double -strict $se] && $se > 0}]
} -result {1 1 0 1 1 0 0 1 1}

test cli-input-6 {-structures naming 1x/1x twice, next to each other and apart, stops before any solve naming -structures and the structure} -body {
    set dir [::shoal::test::scratch structures_twice]
    set out {}
    foreach structures {{1x/1x 1x/1x} {1x/1x 1x/4x 1x/1x}} {
        lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures $structures -workers 2 \
                     -dir $dir -out [file join $dir out]] status output
        puts "cli-input-6: -structures {$structures}: [lindex [split $output \n] end]"
        lappend out $status [lindex [split $output \n] 0] [string match "*pool:*" $output]
    }
    lappend out [file exists [file join $dir out]]
    join $out \n
} -result "1
shoal corners: -structures names 1x/1x more than once
0
1
shoal corners: -structures names 1x/1x more than once
0
0"

test cli-input-7 {-method both on 1x/1x alone writes both tables, the guide, whose pessimism table has no asymmetric figure, and the misalignment tables} -body {
    set dir [::shoal::test::scratch both_one]
    lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -workers 2 \
                 -dir $dir -out [file join $dir out]] status output
    puts "cli-input-7: [lindex [split [string trim $output] \n] end]"
    set guide [file join $dir reports corners.md]
    set tables [file join $dir reports misalignment-tables.md]
    list $status [file exists [file join $dir out Metal2.csv]] [file exists [file join $dir out Metal2-conventional.csv]] \
        [expr {[file exists $guide] && [regexp -line {^\| Metal2 \| symmetric \| [-+][0-9.]+ \| [-+][0-9.]+ \| [-+][0-9.]+ \| [-+][0-9.]+ \|$} [::shoal::readfile $guide]]}] \
        [expr {[file exists $guide] && [regexp -line {^\| Metal2 \| asymmetric \| - \| - \| - \| - \|$} [::shoal::readfile $guide]]}] \
        [expr {[file exists $tables] && [string match "*## Table 1*| 1x | 1x |*## Table 2*| 1x | 1x |*" [::shoal::readfile $tables]]}]
} -result {0 1 1 1 1 1}

test cli-input-8 {sensitivity -sigmas '0 0.01' and '0.01 1e-12' stop before any solve naming -sigmas and the value} -body {
    set dir [::shoal::test::scratch sigmas_bad]
    set out {}
    foreach sigmas {{0 0.01} {0.01 1e-12}} {
        lassign [::shoal::test::shoal sensitivity -layers Metal2 -structures 1x/1x -samples 10 -sigmas $sigmas \
                     -workers 2 -dir $dir -report [file join $dir s.md]] status output
        puts "cli-input-8: -sigmas {$sigmas}: [lindex [split $output \n] end]"
        lappend out $status [regexp -- "-sigmas '[lindex $sigmas [expr {$sigmas eq {0 0.01} ? 0 : 1}]]'" $output] \
            [string match "*-sigma_m*" $output] [string match "*pool:*" $output]
    }
    lappend out [file exists [file join $dir s.md]]
} -result {1 1 0 0 1 1 0 0 0}

test cli-input-9 {corners with -report and -tables on one file, -report or -tables on a table of -out, and -out on the report stop before any solve, nothing written} -body {
    set dir [::shoal::test::scratch outputs_clash]
    set out [file join $dir out]
    set report [file join $dir r.md]
    set cases [list \
        [list -out $out -report $report -tables $report] \
        [list -out $out -report [file join $out Metal2.csv]] \
        [list -out $out -tables [file join $out Metal2-conventional.csv]] \
        [list -out $report -report $report]]
    set result {}
    foreach arguments $cases {
        lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures {1x/1x 1x/4x 4x/4x} -workers 2 \
                     -dir [file join $dir build] {*}$arguments] status output
        puts "cli-input-9: [lindex [split [string trim $output] \n] end]"
        lappend result $status [string match "*shoal corners: -* and -* name one path*" $output] \
            [string match "*pool:*" $output] [file exists $out] [file exists $report]
    }
    set result
} -result {1 1 0 0 0 1 1 0 0 0 1 1 0 0 0 1 1 0 0 0}

test cli-input-10 {corners with -dir on a plain file, and on a folder under a plain file, stops with an error naming the folder} -body {
    set dir [::shoal::test::scratch dir_file]
    set plain [::shoal::test::write [file join $dir plain] ""]
    set result {}
    foreach build [list $plain [file join $plain build]] {
        lassign [::shoal::test::shoal corners -layers Metal2 -samples 10 -structures 1x/1x -method joint -workers 2 \
                     -dir $build -out [file join $dir out]] status output
        puts "cli-input-10: -dir $build: [lindex [split [string trim $output] \n] end]"
        lappend result $status [string match "*run folder $build *" $output] [string match "*can't create directory*" $output] \
            [string match "*pool:*" $output] [file exists [file join $dir out]]
    }
    set result
} -result {1 1 0 0 0 1 1 0 0 0}

cleanupTests
