# Characteriser input tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
# Send progress lines to stdout, since tcltest counts output on stderr as an error
set ::shoal::pool::progress stdout
proc tcltest::cleanupTestsHook {} {
    set ::shoal::char::pool_opts {}
    ::shoal::test::cleanup
}

namespace eval ::shoal::test::input {
    # Message of the last refused context
    variable message {}
}

# The context of a cell at a PVT with the specs edited, each edit {set SPEC PATH VALUE} or
# {unset SPEC PATH}, SPEC one of cells, corners and char
proc ::shoal::test::input::context {edits {cell sg13g2_inv_1} {pvt typ_1p20V_25C}} {
    rename ::shoal::char::specs ::shoal::char::specs_kept
    proc ::shoal::char::specs {} [list apply {{edits} {
        set specs [::shoal::char::specs_kept]
        foreach edit $edits {
            lassign $edit action spec path value
            if {$action eq "set"} {
                dict set specs $spec {*}$path $value
            } else {
                dict unset specs $spec {*}$path
            }
        }
        return $specs
    }} $edits]
    try {
        return [::shoal::char::context $pvt $cell]
    } finally {
        rename ::shoal::char::specs {}
        rename ::shoal::char::specs_kept ::shoal::char::specs
    }
}

# Try a context with edits and give {return code, error code}, keeping the message
proc ::shoal::test::input::outcome {label edits {cell sg13g2_inv_1} {pvt typ_1p20V_25C}} {
    variable message
    set code [catch {context $edits $cell $pvt} message options]
    puts "$label: [expr {$code ? $message : "taken"}]"
    return [list $code [expr {$code ? [dict get $options -errorcode] : {}}]]
}

# Whether the last message names the file, key and value
proc ::shoal::test::input::names {args} {
    variable message
    foreach part $args {
        if {[string first $part $message] < 0} {
            return "'$part' not in '$message'"
        }
    }
    return 1
}

# A copy of the project's code, decks, specs and built extensions, so that a command runs on
# edited specs
proc ::shoal::test::input::clone {label} {
    set dir [::shoal::test::scratch $label]
    foreach folder {bin lib decks specs src} {
        file copy [::shoal::test::path $folder] [file join $dir $folder]
    }
    file mkdir [file join $dir build]
    file copy [::shoal::test::path build lib] [file join $dir build lib]
    return $dir
}

# Run bin/shoal of the project or of a copy; result {exit status, standard error}
proc ::shoal::test::input::shoal {clone args} {
    set status 0
    if {[catch {exec tclsh [file join $clone bin shoal] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc ::shoal::test::shoal {args} {
    return [::shoal::test::input::shoal [::shoal::test::path] {*}$args]
}

# Run a script with specs/waveform.spec reported missing. The kept proc stays in ::shoal,
# since path reads the namespace's root.
proc ::shoal::test::input::without_waveform {script} {
    rename ::shoal::path ::shoal::path_kept
    proc ::shoal::path {args} {
        if {$args eq {specs waveform.spec}} {
            return [file join [::shoal::test::tmpdir] missing waveform.spec]
        }
        return [::shoal::path_kept {*}$args]
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::shoal::path {}
        rename ::shoal::path_kept ::shoal::path
    }
}

# Refuse a repeated cell

test char-input-1-1 {-cells naming sg13g2_inv_1 twice, next to each other and apart, stops before any run naming -cells and the cell, nothing written} -body {
    set out {}
    foreach cells {{sg13g2_inv_1 sg13g2_inv_1} {sg13g2_inv_1 sg13g2_buf_8 sg13g2_inv_1}} {
        set dir [::shoal::test::scratch twice]
        lassign [::shoal::test::shoal char -cells $cells -workers 2 -dir $dir \
                     -out [file join $dir x.lib] -report [file join $dir x.md]] status output
        puts "char-input-1-1: -cells {$cells}: exit $status, [lindex [split $output \n] end]"
        lappend out $status [string match "*-cells names 'sg13g2_inv_1' twice*" $output] \
            [string match "*pool:*" $output] [file exists [file join $dir x.lib]] [file exists [file join $dir x.md]]
    }
    set out
} -result {1 1 0 0 0 1 1 0 0 0}

# Stop a run that leaves every cell out

namespace eval ::shoal::test::input {
    # Results of three cells by hand: inv_1 whose only arc misses, nand2 with one arc that fits
    # and one that misses, and buf_8 that misses the stage check
    variable table {{1 2} {3 4}}
    variable inv [dict create cell sg13g2_inv_1 range {pass 1 rows {}} arcs [list [dict create \
        related A pin Y index_1 {10 20} index_2 {1 4} misses {{cell_rise 5.00 15 1}} \
        cell_rise $table cell_fall $table rise_transition $table fall_transition $table]]]
    variable nand [dict create cell sg13g2_nand2_2 range {pass 1 rows {}} arcs [list \
        [dict create related A pin Y index_1 {10 20} index_2 {1 4} misses {} \
             cell_rise $table cell_fall $table rise_transition $table fall_transition $table] \
        [dict create related B pin Y index_1 {10 20} index_2 {1 4} misses {{cell_fall 3.10 15 4}} \
             cell_rise $table cell_fall $table rise_transition $table fall_transition $table]]]
    variable buf [dict create cell sg13g2_buf_8 arcs {} range [dict create pass 0 rows [list \
        {pin sg13g2_buf_8/A edge rise driver sg13g2_inv_1 slew_ps 720 error_pct -3.5 transition_error_pct 1.5 pass 0}]]]
}

test char-input-2-1 {one cell whose every arc misses: an error naming the cell, its arc and the miss} -body {
    set code [catch {::shoal::char::keep [list $::shoal::test::input::inv]} message options]
    puts "char-input-2-1: $message"
    list $code [dict get $options -errorcode] \
        [string match "*sg13g2_inv_1 A -> Y*cell_rise 5.00%*" $message]
} -result {1 {SHOAL CHAR LEFT_OUT} 1}

test char-input-2-2 {a cell whose arc misses and a cell that misses the stage check, in both orders: an error naming both} -body {
    set out {}
    foreach results [list [list $::shoal::test::input::inv $::shoal::test::input::buf] \
                         [list $::shoal::test::input::buf $::shoal::test::input::inv]] {
        set code [catch {::shoal::char::keep $results} message options]
        puts "char-input-2-2: $message"
        lappend out $code [dict get $options -errorcode] \
            [string match "*sg13g2_inv_1 A -> Y*" $message] [string match "*sg13g2_buf_8*stage into the written pin capacitance*" $message]
    }
    set out
} -result {1 {SHOAL CHAR LEFT_OUT} 1 1 1 {SHOAL CHAR LEFT_OUT} 1 1}

test char-input-2-3 {a cell kept with one arc beside cells left out, in both orders: no error, the cell kept, and a cell with no arc left listed whole} -body {
    set out {}
    foreach results [list [list $::shoal::test::input::inv $::shoal::test::input::nand $::shoal::test::input::buf] \
                         [list $::shoal::test::input::buf $::shoal::test::input::nand $::shoal::test::input::inv]] {
        lassign [::shoal::char::keep $results] kept left
        puts "char-input-2-3: kept [lmap c $kept {dict get $c cell}], left [lmap l $left {lrange $l 0 2}]"
        lappend out [lmap c $kept {list [dict get $c cell] [llength [dict get $c arcs]]}] \
            [lsort [lmap l $left {lrange $l 0 2}]]
    }
    set out
} -result {{{sg13g2_nand2_2 1}} {{sg13g2_buf_8 * *} {sg13g2_inv_1 * *} {sg13g2_inv_1 A Y} {sg13g2_nand2_2 B Y}} {{sg13g2_nand2_2 1}} {{sg13g2_buf_8 * *} {sg13g2_inv_1 * *} {sg13g2_inv_1 A Y} {sg13g2_nand2_2 B Y}}}

# inv_1 on a 2 by 2 grid with max_points 2 and a tolerance of 0.0001%: no interval can be
# halved and every midpoint misses, so the only arc is left out. About thirty short runs.
test char-input-2-4 {bin/shoal char whose every arc misses stops with an error naming the cell, exit 1, no Liberty and no report} -body {
    set clone [::shoal::test::input::clone all_miss]
    set spec [file join $clone specs char.spec]
    ::shoal::test::replace_once $spec "refine   {tolerance_pct 2 max_points 16}" "refine   {tolerance_pct 0.0001 max_points 2}"
    ::shoal::test::replace_once $spec "sg13g2_inv_1 \{\n        slews_ps {10 20 40 80 240 720 2510}\n        loads_ff {1 4 8 24 72 150 300}" \
        "sg13g2_inv_1 \{\n        slews_ps {10 20}\n        loads_ff {1 4}"
    set dir [file join $clone run]
    puts "char-input-2-4: characterising sg13g2_inv_1 on a 2 by 2 grid that misses"
    lassign [::shoal::test::input::shoal $clone char -cells sg13g2_inv_1 -workers 2 -dir $dir \
                 -out [file join $dir x.lib] -report [file join $dir x.md]] status output
    puts "char-input-2-4: exit $status, [lindex [split [string trim $output] \n] end]"
    list $status [string match "*every cell is left out*sg13g2_inv_1 A -> Y*" $output] \
        [file exists [file join $dir x.lib]] [file exists [file join $dir x.md]]
} -result {1 1 0 0}

# Refuse a slew or load of zero or less

test char-input-3-1 {a slew of 0 is refused naming the key and the value; 0.001 ps, just above, is taken} -body {
    list {*}[::shoal::test::input::outcome char-input-3-1 {{set char {cells sg13g2_inv_1 slews_ps} {0 20 40}}}] \
        [::shoal::test::input::names char.spec "key 'cells/sg13g2_inv_1/slews_ps'" "'0'" "positive"] \
        {*}[::shoal::test::input::outcome char-input-3-1 {{set char {cells sg13g2_inv_1 slews_ps} {0.001 20 40}}}]
} -result {1 {SHOAL SPEC VALUE} 1 0 {}}

test char-input-4-1 {a load of -1 and of 0 are refused naming the key and the value; 0.001 fF is taken} -body {
    set out {}
    foreach load {-1 0} {
        lappend out {*}[::shoal::test::input::outcome char-input-4-1 [list [list set char {cells sg13g2_inv_1 loads_ff} "$load 4 8"]]] \
            [::shoal::test::input::names char.spec "key 'cells/sg13g2_inv_1/loads_ff'" "'$load'" "positive"]
    }
    lappend out {*}[::shoal::test::input::outcome char-input-4-1 {{set char {cells sg13g2_inv_1 loads_ff} {0.001 4 8}}}]
} -result {1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 0 {}}

# Refuse a tolerance that is no positive number

test char-input-5-1 {tolerance_pct 2% is refused naming the key and the value; 2 is taken} -body {
    list {*}[::shoal::test::input::outcome char-input-5-1 {{set char {refine tolerance_pct} 2%}}] \
        [::shoal::test::input::names char.spec "key 'refine/tolerance_pct'" "'2%'"] \
        {*}[::shoal::test::input::outcome char-input-5-1 {{set char {refine tolerance_pct} 2}}]
} -result {1 {SHOAL SPEC VALUE} 1 0 {}}

test char-input-5-2 {tolerance_pct of 0 (the limit), of two numbers and of a word is refused; 0.001 is taken} -body {
    set out {}
    foreach value {0 {2 3} tight} {
        lappend out {*}[::shoal::test::input::outcome char-input-5-2 [list [list set char {refine tolerance_pct} $value]]] \
            [::shoal::test::input::names "key 'refine/tolerance_pct'" "'$value'"]
    }
    lappend out {*}[::shoal::test::input::outcome char-input-5-2 {{set char {refine tolerance_pct} 0.001}}]
} -result {1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 0 {}}

test char-input-6-1 {tolerance_pct -5 is refused naming the key and the value} -body {
    list {*}[::shoal::test::input::outcome char-input-6-1 {{set char {refine tolerance_pct} -5}}] \
        [::shoal::test::input::names char.spec "key 'refine/tolerance_pct'" "'-5'" "positive"]
} -result {1 {SHOAL SPEC VALUE} 1}

# Refuse one file for the Liberty and its report

test char-input-7-1 {-out and -report naming one file by two spellings stop before any run naming both options and the path, nothing written} -body {
    set dir [::shoal::test::scratch same]
    file mkdir [file join $dir sub]
    set path [file join $dir x.lib]
    lassign [::shoal::test::shoal char -cells sg13g2_inv_1 -workers 2 -dir $dir \
                 -out $path -report [file join $dir sub .. x.lib]] status output
    puts "char-input-7-1: exit $status, [lindex [split $output \n] end]"
    list $status [string match "*-out and -report both name $path*" $output] [string match "*pool:*" $output] \
        [file exists $path]
} -result {1 1 0 0}

# Refuse a negative slew as a slew

test char-input-8-1 {a slew of -10 is refused naming slews_ps and the value, not settle} -body {
    list {*}[::shoal::test::input::outcome char-input-8-1 {{set char {cells sg13g2_inv_1 slews_ps} {-10 20 40}}}] \
        [::shoal::test::input::names "key 'cells/sg13g2_inv_1/slews_ps'" "'-10'"] \
        [string match "*settle*" $::shoal::test::input::message]
} -result {1 {SHOAL SPEC VALUE} 1 0}

# Refuse a word where a number belongs

test char-input-9-1 {a word in each numeric key of char.spec is refused naming the key and the word} -body {
    set out {}
    foreach {path value word} {
        {cells sg13g2_inv_1 slews_ps} {10 fast 40} fast
        {cells sg13g2_inv_1 loads_ff} {1 four 8} four
        {settle settle_pct} 2pct 2pct
        {settle settle_ps} 400ps 400ps
        {cells sg13g2_inv_1 settle_ps_per_ff} {} {}
        {cells sg13g2_inv_1 pincap slew_ps} 100ps 100ps
        {cells sg13g2_inv_1 pincap load_ff} 8f 8f
        {cells sg13g2_inv_1 pinload loads_ff} {1 1.5 two} two
    } {
        lappend out [list $path {*}[::shoal::test::input::outcome char-input-9-1 [list [list set char $path $value]]] \
            [::shoal::test::input::names char.spec "key '[join $path /]'" "'$word'"]]
    }
    join $out \n
} -result {{cells sg13g2_inv_1 slews_ps} 1 {SHOAL SPEC VALUE} 1
{cells sg13g2_inv_1 loads_ff} 1 {SHOAL SPEC VALUE} 1
{settle settle_pct} 1 {SHOAL SPEC VALUE} 1
{settle settle_ps} 1 {SHOAL SPEC VALUE} 1
{cells sg13g2_inv_1 settle_ps_per_ff} 1 {SHOAL SPEC VALUE} 1
{cells sg13g2_inv_1 pincap slew_ps} 1 {SHOAL SPEC VALUE} 1
{cells sg13g2_inv_1 pincap load_ff} 1 {SHOAL SPEC VALUE} 1
{cells sg13g2_inv_1 pinload loads_ff} 1 {SHOAL SPEC VALUE} 1}

test char-input-9-2 {NaN, Inf, hex 0x10 and 010 (Tcl's octal 8) as a slew are refused; 10.0 and 1e1 are taken} -body {
    set out {}
    foreach value {NaN Inf 0x10 010 10.0 1e1} {
        lappend out $value {*}[::shoal::test::input::outcome char-input-9-2 [list [list set char {cells sg13g2_inv_1 slews_ps} "$value 20 40"]]]
    }
    set out
} -result {NaN 1 {SHOAL SPEC VALUE} Inf 1 {SHOAL SPEC VALUE} 0x10 1 {SHOAL SPEC VALUE} 010 1 {SHOAL SPEC VALUE} 10.0 0 {} 1e1 0 {}}

test char-input-9-3 {a missing pincap load_ff and a missing pinload are refused naming the key} -body {
    set out {}
    foreach {path key} {
        {cells sg13g2_inv_1 pincap load_ff} cells/sg13g2_inv_1/pincap/load_ff
        {cells sg13g2_inv_1 pinload} cells/sg13g2_inv_1/pinload/loads_ff
    } {
        lappend out {*}[::shoal::test::input::outcome char-input-9-3 [list [list unset char $path]]] \
            [::shoal::test::input::names char.spec "key '$key' is missing"]
    }
    set out
} -result {1 {SHOAL SPEC MISSING} 1 1 {SHOAL SPEC MISSING} 1}

# Refuse slews and loads that do not rise

test char-input-10-1 {slews and loads out of order or repeated are refused naming the key and the list; pinload loads too} -body {
    set out {}
    foreach {path value} {
        {cells sg13g2_inv_1 slews_ps} {10 40 20}
        {cells sg13g2_inv_1 slews_ps} {10 20 20 40}
        {cells sg13g2_inv_1 loads_ff} {1 8 4}
        {cells sg13g2_inv_1 loads_ff} {1 4 4 8}
        {cells sg13g2_inv_1 pinload loads_ff} {1 2 1.5}
    } {
        lappend out {*}[::shoal::test::input::outcome char-input-10-1 [list [list set char $path $value]]] \
            [::shoal::test::input::names char.spec "key '[join $path /]'" "'$value'" "rising"]
    }
    set out
} -result {1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1}

# Refuse a missing waveform spec, except to the command that measures it

test char-input-11-1 {with specs/waveform.spec missing, the context is an error naming the file and bin/shoal waveform} -body {
    ::shoal::test::input::without_waveform {
        set code [catch {::shoal::char::context typ_1p20V_25C sg13g2_inv_1} message options]
    }
    puts "char-input-11-1: $message"
    list $code [expr {$code ? [dict get $options -errorcode] : {}}] \
        [string match "*missing/waveform.spec*bin/shoal waveform*" $message]
} -result {1 {SHOAL SPEC MISSING} 1}

test char-input-11-2 {with specs/waveform.spec missing, the context of the measuring chain takes the straight ramp} -body {
    ::shoal::test::input::without_waveform {
        set ctx [::shoal::char::context typ_1p20V_25C sg13g2_inv_1 ramp]
    }
    puts "char-input-11-2: waveform [dict get $ctx waveform]"
    dict get $ctx waveform
} -result {{0 0} {1 1}}

# The chain's crossings are stubbed as a straight ramp's, share x 100 ps on both edges, so
# that the shape is (share - 0.5) / 0.6 (hand) without ngspice.
test char-input-11-3 {with specs/waveform.spec missing, the waveform measure still runs its chain on a straight ramp (two PWL points an edge)} -body {
    rename ::shoal::char::simulate ::shoal::char::simulate_kept
    proc ::shoal::char::simulate {jobs label} {
        set ::shoal::test::input::jobs $jobs
        set out [dict create]
        dict for {name deck} $jobs {
            set i 0
            foreach share $::shoal::waveform::shares {
                incr i
                dict set out $name rise_$i [expr {$share * 100e-12}]
                dict set out $name fall_$i [expr {$share * 100e-12}]
            }
        }
        return $out
    }
    try {
        ::shoal::test::input::without_waveform {
            set shape [dict get [::shoal::waveform::measure typ_1p20V_25C sg13g2_inv_1] shape]
        }
    } finally {
        rename ::shoal::char::simulate {}
        rename ::shoal::char::simulate_kept ::shoal::char::simulate
    }
    regexp {pwl\(([^)]*)\)} [lindex [dict values $::shoal::test::input::jobs] 0] - pwl
    puts "char-input-11-3: pwl $pwl; shape ends [lindex $shape 0] and [lindex $shape end]"
    list [llength $pwl] [lindex $shape 0] [lindex $shape end]
} -result {10 {-0.833 0} {0.833 1}}

test char-input-11-4 {bin/shoal char in a copy without specs/waveform.spec stops before any run naming the file and bin/shoal waveform, nothing written} -body {
    set clone [::shoal::test::input::clone no_waveform]
    file delete [file join $clone specs waveform.spec]
    set dir [file join $clone run]
    lassign [::shoal::test::input::shoal $clone char -cells sg13g2_inv_1 -workers 2 -dir $dir \
                 -out [file join $dir x.lib] -report [file join $dir x.md]] status output
    puts "char-input-11-4: exit $status, [lindex [split [string trim $output] \n] end]"
    list $status [string match "*specs/waveform.spec*bin/shoal waveform*" $output] [string match "*pool:*" $output] \
        [file exists [file join $dir x.lib]] [file exists [file join $dir x.md]]
} -result {1 1 0 0 0}

test char-input-11-5 {bin/shoal waveform in a copy without specs/waveform.spec runs its chain and writes the committed shape, point for point} -body {
    set clone [::shoal::test::input::clone waveform_anew]
    file delete [file join $clone specs waveform.spec]
    set dir [file join $clone run]
    set path [file join $dir waveform.spec]
    puts "char-input-11-5: measuring the sg13g2_inv_1 chain without specs/waveform.spec"
    lassign [::shoal::test::input::shoal $clone waveform -workers 2 -dir $dir -out $path] status output
    puts "char-input-11-5: exit $status, [lindex [split [string trim $output] \n] end]"
    set committed [::shoal::spec::get spec [::shoal::spec::read [::shoal::test::path specs waveform.spec]] waveform]
    set measured [expr {[file isfile $path] ? [::shoal::spec::get $path [::shoal::spec::read $path] waveform] : {}}]
    list $status [llength $measured] [expr {$measured eq $committed}]
} -result {0 15 1}

# Refuse an arc on a pin the cell lacks

test char-input-12-1 {an arc to Z, from B and with a side pin C on cells that lack them is refused naming the cell, the arc and the pin} -body {
    set out {}
    foreach {cell arcs pin} {
        sg13g2_inv_1 {{A Z negative_unate {}}} Z
        sg13g2_inv_1 {{B Y negative_unate {}}} B
        sg13g2_nand2_2 {{A Y negative_unate {C 1}} {B Y negative_unate {A 1}}} C
    } {
        lappend out {*}[::shoal::test::input::outcome char-input-12-1 [list [list set cells [list $cell arcs] $arcs]] $cell] \
            [::shoal::test::input::names cells.spec $cell "arc [lindex $arcs 0 0] -> [lindex $arcs 0 1]" "pin $pin"]
    }
    set out
} -result {1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1}

test char-input-12-2 {an input C listed in cells.spec but not a port of the kit's sg13g2_inv_1 is refused naming the pin and the kit} -body {
    list {*}[::shoal::test::input::outcome char-input-12-2 {{set cells {sg13g2_inv_1 inputs} {A C}}
                                                          {set cells {sg13g2_inv_1 arcs} {{C Y negative_unate {A 1}}}}}] \
        [::shoal::test::input::names cells.spec sg13g2_inv_1 "arc C -> Y" "pin C" "kit"]
} -result {1 {SHOAL SPEC VALUE} 1}

# Refuse a cell without its keys

test char-input-13-1 {a cell without arcs, inputs or outputs is refused naming cells.spec, the cell and the key} -body {
    set out {}
    foreach key {arcs inputs outputs} {
        lappend out {*}[::shoal::test::input::outcome char-input-13-1 [list [list unset cells [list sg13g2_inv_1 $key]]]] \
            [::shoal::test::input::names cells.spec "key 'sg13g2_inv_1/$key' is missing"]
    }
    set out
} -result {1 {SHOAL SPEC MISSING} 1 1 {SHOAL SPEC MISSING} 1 1 {SHOAL SPEC MISSING} 1}

# Refuse a timing sense other than unate

test char-input-14-1 {senses negative, non_unate and positive_unateness are refused naming the cell, the arc and the sense; non_unate keeps its advice} -body {
    set out {}
    foreach sense {negative non_unate positive_unateness} {
        lappend out {*}[::shoal::test::input::outcome char-input-14-1 [list [list set cells {sg13g2_inv_1 arcs} [list [list A Y $sense {}]]]]] \
            [::shoal::test::input::names cells.spec sg13g2_inv_1 "arc A -> Y" "'$sense'"]
    }
    lappend out [string match "*give each side state its own unate arc*" \
                     [lindex [list [catch {::shoal::test::input::context {{set cells {sg13g2_inv_1 arcs} {{A Y non_unate {}}}}}} m] $m] 1]]
} -result {1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1}

# Refuse a device corner the kit lacks

test char-input-15-1 {a header the kit has no Liberty for is refused naming corners.spec, the key and the value; the slow header is taken} -body {
    list {*}[::shoal::test::input::outcome char-input-15-1 {{set corners {pvt typ_1p20V_25C header} typ_1p20V_26C}}] \
        [::shoal::test::input::names corners.spec "key 'pvt/typ_1p20V_25C/header'" "'typ_1p20V_26C'"] \
        {*}[::shoal::test::input::outcome char-input-15-1 {{set corners {pvt typ_1p20V_25C header} slow_1p08V_125C}}]
} -result {1 {SHOAL SPEC VALUE} 1 0 {}}

test char-input-15-2 {a process tx and sf (a kit section, but no corner of this flow) are refused naming the key and the value; ss is taken} -body {
    set out {}
    foreach process {tx sf} {
        lappend out {*}[::shoal::test::input::outcome char-input-15-2 [list [list set corners {pvt typ_1p20V_25C process} $process]]] \
            [::shoal::test::input::names corners.spec "key 'pvt/typ_1p20V_25C/process'" "'$process'"]
    }
    lappend out {*}[::shoal::test::input::outcome char-input-15-2 {{set corners {pvt typ_1p20V_25C process} ss}}]
} -result {1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 0 {}}

test char-input-15-3 {a temp of 25C, a vdd of 1.2V, 0 and -1.2 are refused naming the key and the value; temp -40 and vdd 0.001 are taken} -body {
    set out {}
    foreach {key value} {temp 25C vdd 1.2V vdd 0 vdd -1.2} {
        lappend out {*}[::shoal::test::input::outcome char-input-15-3 [list [list set corners [list pvt typ_1p20V_25C $key] $value]]] \
            [::shoal::test::input::names corners.spec "key 'pvt/typ_1p20V_25C/$key'" "'$value'"]
    }
    lappend out {*}[::shoal::test::input::outcome char-input-15-3 {{set corners {pvt typ_1p20V_25C temp} -40} {set corners {pvt typ_1p20V_25C vdd} 0.001}}]
} -result {1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 0 {}}

# Refuse a cell without a whole max_fanout

test char-input-16-1 {a combinational cell's max_fanout missing, 0, 07 or 7.5 is refused naming cells/CELL/max_fanout and the value; 1, the limit, is taken} -body {
    set out {}
    lappend out {*}[::shoal::test::input::outcome char-input-16-1 {{unset char {cells sg13g2_inv_1 max_fanout}}}] \
        [::shoal::test::input::names char.spec "key 'cells/sg13g2_inv_1/max_fanout' is missing"]
    foreach value {0 07 7.5} {
        lappend out {*}[::shoal::test::input::outcome char-input-16-1 [list [list set char {cells sg13g2_inv_1 max_fanout} $value]]] \
            [::shoal::test::input::names char.spec "key 'cells/sg13g2_inv_1/max_fanout'" "'$value'" "whole number of at least 1"]
    }
    lappend out {*}[::shoal::test::input::outcome char-input-16-1 {{set char {cells sg13g2_inv_1 max_fanout} 1}}] \
        [dict get [::shoal::test::input::context {{set char {cells sg13g2_inv_1 max_fanout} 1}}] grid max_fanout]
} -result {1 {SHOAL SPEC MISSING} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 0 {} 1}

test char-input-16-2 {a max_fanout missing from sg13g2_nand2_2 is refused naming that cell, though inv_1 keeps its own} -body {
    list {*}[::shoal::test::input::outcome char-input-16-2 {{unset char {cells sg13g2_nand2_2 max_fanout}}} sg13g2_nand2_2] \
        [::shoal::test::input::names char.spec "key 'cells/sg13g2_nand2_2/max_fanout' is missing"] \
        {*}[::shoal::test::input::outcome char-input-16-2 {{unset char {cells sg13g2_nand2_2 max_fanout}}}]
} -result {1 {SHOAL SPEC MISSING} 1 0 {}}

test char-input-16-3 {the flip-flop sg13g2_dfrbp_1's max_fanout missing, 0, 2.5 or x is refused naming cells/sg13g2_dfrbp_1/max_fanout and the value; 1, the limit, is taken} -body {
    set key {cells sg13g2_dfrbp_1 max_fanout}
    set out {}
    lappend out {*}[::shoal::test::input::outcome char-input-16-3 [list [list unset char $key]] sg13g2_dfrbp_1] \
        [::shoal::test::input::names char.spec "key 'cells/sg13g2_dfrbp_1/max_fanout' is missing"]
    foreach value {0 2.5 x} {
        lappend out {*}[::shoal::test::input::outcome char-input-16-3 [list [list set char $key $value]] sg13g2_dfrbp_1] \
            [::shoal::test::input::names char.spec "key 'cells/sg13g2_dfrbp_1/max_fanout'" "'$value'" "whole number of at least 1"]
    }
    set edits [list [list set char $key 1]]
    lappend out {*}[::shoal::test::input::outcome char-input-16-3 $edits sg13g2_dfrbp_1] \
        [dict get [::shoal::test::input::context $edits sg13g2_dfrbp_1] grid max_fanout]
} -result {1 {SHOAL SPEC MISSING} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 1 {SHOAL SPEC VALUE} 1 0 {} 1}

cleanupTests
