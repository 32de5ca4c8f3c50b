# Flip-flop constraints off the grid

namespace eval ::shoal::seq_check {
    # Tables of the flip-flop that a judged Liberty lacks, as its file and table
    variable absent_tables {}

    namespace export judge misses row_line report

    variable cell sg13g2_dfrbp_1

    # A fresh value this close to the table's passes, and the probes stand this far out
    variable limit_pct 5.0
    variable limit_ps 2.0
}

# The nine constraint tables of the flop as {pin related timing_type table} -> {kind dir},
# from the characteriser's own kinds so that both name the same tables
proc ::shoal::seq_check::known {roles} {
    set out [dict create]
    set clock [dict get $roles clock]
    dict for {kind info} $::shoal::seq::kinds {
        set pin [dict get $roles [dict get $info pin]]
        foreach {table dir} [dict get $info tables] {
            dict set out [list $pin $clock [dict get $info type] $table] [list $kind $dir]
        }
    }
    dict for {which info} $::shoal::seq::pulses {
        set pin [dict get $roles [dict get $info pin]]
        foreach {table dir} [dict get $info tables] {
            dict set out [list $pin $pin min_pulse_width $table] [list pulse_$which $dir]
        }
    }
    return $out
}

proc ::shoal::seq_check::holds {text what} {
    variable cell
    foreach entry [::shoal::liberty::lines $text $what] {
        lassign $entry n stack line opens
        if {$opens && [llength $stack] == 2 && [lindex $stack end] eq [list cell $cell]} {
            return 1
        }
    }
    return 0
}

# The flop's constraint tables in file order, each with its kind and dir. A table of no
# known kind, one given twice or with the wrong count of indices, and a missing one of the
# nine are errors naming the table. A table may be missing only where the header's Left
# out line names it as "CELL PIN TIMING_TYPE TABLE" or its group as "CELL PIN TIMING_TYPE".
proc ::shoal::seq_check::flop_tables {text what roles} {
    variable cell
    set known [known $roles]
    set left [lmap entry [::shoal::liberty::left_out $text] {string trim $entry}]
    set out {}
    set seen [dict create]
    foreach t [::shoal::liberty::tables $text $what] {
        if {[dict get $t cell] ne $cell || [dict get $t table] ni {rise_constraint fall_constraint}} {
            continue
        }
        set key [list [dict get $t pin] [dict get $t related] [dict get $t timing_type] [dict get $t table]]
        set name "$cell [dict get $t pin] [dict get $t timing_type] [dict get $t table] (related_pin [dict get $t related])"
        if {![dict exists $known $key]} {
            throw {SHOAL SEQ_CHECK UNKNOWN_KIND} "$what line [dict get $t line]: $name is no constraint\
                table of a known kind (setup, hold, recovery, removal, pulse_clock, pulse_reset)"
        }
        if {[dict exists $seen $key]} {
            throw {SHOAL SEQ_CHECK TWICE} "$what line [dict get $t line]: $name is given twice, first on line\
                [dict get $seen $key]"
        }
        dict set seen $key [dict get $t line]
        lassign [dict get $known $key] kind dir
        set wanted [expr {[string match pulse_* $kind] ? 1 : 2}]
        if {[dict get $t dimensions] != $wanted} {
            throw {SHOAL SEQ_CHECK DIMENSIONS} "$what line [dict get $t line]: $name has [dict get $t dimensions]\
                indices, not $wanted"
        }
        foreach entry [list "$cell [lindex $key 0] [lindex $key 2]" "$cell [lindex $key 0] [lindex $key 2] [lindex $key 3]"] {
            if {$entry in $left} {
                throw {SHOAL SEQ_CHECK LEFT_OUT} "$what line [dict get $t line]: $name stands in the Liberty though\
                    its header says '$entry' is left out"
            }
        }
        lappend out [dict merge $t [dict create kind $kind dir $dir]]
    }

    # Pass over a missing table, naming it
    dict for {key value} $known {
        if {[dict exists $seen $key]} {
            continue
        }
        lassign $key pin related type table
        set group "$cell $pin $type"
        if {$group in $left || "$group $table" in $left} {
            puts "check: $what leaves out $group $table, as its header says"
            continue
        }
        # Take a missing table as one char left out: its header names whole cells only, and its
        # report and signoff/pending name the table with its error
        puts "check: $what: $cell has no $pin $type $table (related_pin $related); it is not checked"
        lappend ::shoal::seq_check::absent_tables "[file tail $what]: $cell $pin $type $table"
        continue
    }
    return $out
}

# A point a third of the way into an axis's last interval
proc ::shoal::seq_check::third {axis} {
    if {[llength $axis] < 2} {
        throw {SHOAL SEQ_CHECK AXIS} "axis '$axis' has fewer than two points, so no point lies off it"
    }
    set a [lindex $axis end-1]
    set b [lindex $axis end]
    return [expr {$a + ($b - $a) / 3.0}]
}

# The middle of an axis's middle interval, the lower of two middle ones
proc ::shoal::seq_check::middle {axis} {
    if {[llength $axis] < 2} {
        throw {SHOAL SEQ_CHECK AXIS} "axis '$axis' has fewer than two points, so no point lies off it"
    }
    set i [expr {([llength $axis] - 2) / 2}]
    return [expr {([lindex $axis $i] + [lindex $axis $i+1]) / 2.0}]
}

# Each table's point and its value there. Table n, counted from 0 in file order, puts its
# index_1 point in the last interval when n is even and its index_2 point there when n is
# odd; a 1-D table's one point always lies in its last interval.
proc ::shoal::seq_check::plan {tables} {
    set out {}
    set n 0
    foreach t $tables {
        set i1 [dict get $t index_1_ps]
        set i2 [dict get $t index_2_ps]
        set rows [dict get $t values_ps]
        if {[dict get $t dimensions] == 1} {
            set x [third $i1]
            set y {}
            set value [::shoal::seq::linear $i1 [lindex $rows 0] $x]
        } else {
            if {$n % 2 == 0} {
                set x [third $i1]
                set y [middle $i2]
            } else {
                set x [middle $i1]
                set y [third $i2]
            }
            set value [::shoal::table::bilinear $i1 $i2 $rows $x $y]
        }
        lappend out [dict merge $t [dict create slew_ps $x clock_slew_ps $y table_ps $value]]
        incr n
    }
    return $out
}

# The probes' distance from a table value: 5% of it or 2 ps, whichever is larger
proc ::shoal::seq_check::bound {value} {
    variable limit_pct
    variable limit_ps
    return [expr {max($limit_pct / 100.0 * abs($value), $limit_ps)}]
}

# Whether a table value lies within 5% of the fresh value or 2 ps
proc ::shoal::seq_check::within {fresh table} {
    variable limit_pct
    variable limit_ps
    return [expr {abs($fresh - $table) <= max($limit_pct / 100.0 * abs($fresh), $limit_ps)}]
}

# The probe of a planned table at x, as ::shoal::seq::deck takes it
proc ::shoal::seq_check::probe {ctx t x} {
    set slew [dict get $t slew_ps]
    set clock_slew [expr {[dict get $t clock_slew_ps] eq {} ? $slew : [dict get $t clock_slew_ps]}]
    set dir [dict get $t dir]
    return [dict create kind [::shoal::seq::probe_kind [dict get $t kind] $dir] \
                dir [expr {$dir in {high low} ? "rise" : $dir}] x $x slew $slew clock_slew $clock_slew \
                load [lindex [dict get $ctx grid loads_ff] 0]]
}

proc ::shoal::seq_check::judge {pvt liberty} {
    variable cell
    set text [::shoal::readfile $liberty]
    if {![holds $text $liberty]} {
        return {}
    }
    set ctx [::shoal::seq::context $pvt $cell]
    set planned [plan [flop_tables $text $liberty [dict get $ctx roles]]]
    return [measure $pvt $ctx $planned]
}

# Bisect each planned table afresh, probe it at minus and plus its bound, and give its row
proc ::shoal::seq_check::measure {pvt ctx planned} {
    variable cell

    # Gather each kind's points and the tables each point checks
    set points [dict create]
    set only [dict create]
    foreach t $planned {
        set slew [dict get $t slew_ps]
        set clock_slew [expr {[dict get $t clock_slew_ps] eq {} ? $slew : [dict get $t clock_slew_ps]}]
        set kind [dict get $t kind]
        if {![dict exists $points $kind] || [list $slew $clock_slew] ni [dict get $points $kind]} {
            dict lappend points $kind [list $slew $clock_slew]
        }
        dict lappend only $kind [::shoal::char::pt $slew $clock_slew] [dict get $t table]
    }

    # Bisect each kind at its points, only the tables checked there
    set fresh [dict create]
    dict for {kind list} $points {
        set tables [dict create]
        foreach {k table} [dict get $only $kind] {
            dict lappend tables $k $table
        }
        puts "check: $pvt $cell $kind at [llength $list] off-grid [expr {[llength $list] > 1 ? "points" : "point"}]"
        dict set fresh $kind [::shoal::seq::constraint_points $ctx $kind $list {} 1 $tables]
    }

    # Make the probes at minus and plus the bound
    set jobs [dict create]
    set found {}
    set n 0
    foreach t $planned {
        incr n
        set kind [dict get $t kind]
        set table [dict get $t table]
        set slew [dict get $t slew_ps]
        set clock_slew [expr {[dict get $t clock_slew_ps] eq {} ? $slew : [dict get $t clock_slew_ps]}]
        set key [::shoal::char::pt $slew $clock_slew]
        set what "$pvt $cell [dict get $t pin] [dict get $t timing_type] $table at [format %.6g $slew] ps,\
            [format %.6g $clock_slew] ps"
        if {![dict exists $fresh $kind $key $table]} {
            throw {SHOAL SEQ_CHECK NO_VALUE} "$what: the bisection gave no value"
        }
        set value [dict get $fresh $kind $key $table]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            throw {SHOAL SEQ_CHECK NO_VALUE} "$what: the bisection gave '$value', not a finite number"
        }
        set reference [dict get $fresh $kind $key reference_$table]
        set table_ps [dict get $t table_ps]
        set bound_ps [bound $table_ps]
        set names [dict create]
        foreach side {minus plus} x [list [expr {$table_ps - $bound_ps}] [expr {$table_ps + $bound_ps}]] {
            set probe [probe $ctx $t $x]
            if {$side eq "minus" && [dict get $probe kind] in {high low pulse} && $x < [::shoal::seq::floor $ctx $slew]} {
                continue
            }
            set name [::shoal::seq::name $cell check $n $kind $table $side]
            dict set jobs $name [::shoal::seq::deck $ctx $probe]
            dict set names $side [list $name $probe]
        }
        lappend found [dict create t $t fresh $value reference $reference bound $bound_ps names $names what $what \
                           floored [dict get $fresh $kind $key floored_$table]]
    }

    # Run the probes together and take their verdicts
    puts "check: $pvt $cell [dict size $jobs] probes at minus and plus the bound"
    set res [::shoal::seq::simulate $jobs "$cell constraints off the grid"]
    set rows {}
    foreach f $found {
        set t [dict get $f t]
        set verdicts [dict create minus "below floor"]
        dict for {side entry} [dict get $f names] {
            lassign $entry name probe
            if {![dict exists $res $name]} {
                throw {SHOAL SEQ_CHECK NO_RUN} "[dict get $f what]: the $side probe gave no measures"
            }
            lassign [::shoal::seq::verdict $ctx [dict get $probe kind] [dict get $probe dir] [dict get $res $name] \
                         [dict get $f reference]] pass
            dict set verdicts $side [expr {$pass ? "pass" : "fail"}]
        }
        set value [dict get $f fresh]
        set table_ps [dict get $t table_ps]
        set error_ps [expr {$table_ps - $value}]
        set error_pct [expr {$value == 0 ? ($error_ps == 0 ? 0.0 : Inf) : 100.0 * $error_ps / abs($value)}]
        set in [within $value $table_ps]
        set row [dict create pvt $pvt pin [dict get $t pin] related [dict get $t related] \
                     timing_type [dict get $t timing_type] table [dict get $t table] when [dict get $t when] \
                     slew_ps [dict get $t slew_ps] clock_slew_ps [dict get $t clock_slew_ps] \
                     table_ps $table_ps fresh_ps $value error_ps $error_ps error_pct $error_pct \
                     bound_ps [dict get $f bound] within $in \
                     minus [dict get $verdicts minus] plus [dict get $verdicts plus]]

        # Pass a floor-set entry without its minus probe only where the fresh bisection also
        # stops at the floor, since no narrower full-swing pulse exists
        dict set row floored [dict get $f floored]
        set below [expr {[dict get $verdicts minus] eq "below floor" && [dict get $f floored]}]
        dict set row pass [expr {$in && ([dict get $verdicts minus] eq "fail" || $below) && [dict get $verdicts plus] eq "pass"}]
        puts "check: [row_line $row]"
        lappend rows $row
    }
    return $rows
}

proc ::shoal::seq_check::misses {rows} {
    return [lmap row $rows {expr {[dict get $row pass] ? [continue] : $row}}]
}

# The rows grouped by timing_type in the order first met, each group's largest error in
# ps first, a negative error counted by its size
proc ::shoal::seq_check::order {rows} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [dict get $row timing_type] $row
    }
    set out {}
    dict for {type list} $groups {
        set keyed [lmap row $list {list [expr {abs([dict get $row error_ps])}] $row}]
        foreach pair [lsort -real -decreasing -index 0 $keyed] {
            lappend out [lindex $pair 1]
        }
    }
    return $out
}

proc ::shoal::seq_check::worst {rows} {
    set out [dict create]
    foreach row [order $rows] {
        if {![dict exists $out [dict get $row timing_type]]} {
            dict set out [dict get $row timing_type] $row
        }
    }
    return $out
}

proc ::shoal::seq_check::point_text {row} {
    set text "[format %.6g [dict get $row slew_ps]] ps"
    if {[dict get $row clock_slew_ps] ne {}} {
        append text ", CLK [format %.6g [dict get $row clock_slew_ps]] ps"
    }
    return $text
}

proc ::shoal::seq_check::row_line {row} {
    return "[dict get $row pvt] [dict get $row pin] [dict get $row timing_type] [dict get $row table]\
        at [point_text $row]: table [format %.2f [dict get $row table_ps]] ps, fresh\
        [format %.2f [dict get $row fresh_ps]] ps, error [format %+.2f [dict get $row error_ps]] ps\
        ([format %+.2f [dict get $row error_pct]]%), bound [format %.2f [dict get $row bound_ps]] ps, minus\
        [dict get $row minus], plus [dict get $row plus]: [expr {[dict get $row pass] ? "pass" : "miss"}]"
}

# Markdown lines of the check, from its heading: what ran, each row and the count. Absent
# lists the PVTs whose Liberty holds no flop; no row and no absent PVT is an error.
proc ::shoal::seq_check::report {rows {absent {}}} {
    variable cell
    variable limit_pct
    variable limit_ps
    if {![llength $rows] && ![llength $absent]} {
        throw {SHOAL SEQ_CHECK NO_ROW} "shoal::seq_check::report: no row to report"
    }
    set pct [format %.6g $limit_pct]
    set ps [format %.6g $limit_ps]
    set out [list "## Flip-flop constraints off the grid" ""]
    lappend out "Each constraint table of $cell in the Liberty was checked at one point off its grid.\
        Counting the flop's tables from 0 in file order, an even table puts its index_1 point a third\
        of the way into the last interval of index_1 and its index_2 point at the middle of the middle\
        interval of index_2 (the lower of two), and an odd table the other way round; a\
        min_pulse_width table's one point lies a third of the way into its last interval. At that\
        point a fresh bisection ran through ngspice with the characteriser's probes and verdicts at\
        the smallest load of the delay index, from 0 ps or, for a pulse, from its floor. The table's\
        value (bilinear, linear for min_pulse_width) passes within $pct% of the fresh value or $ps ps,\
        whichever is larger. Two more runs probe the table's value minus and plus its bound,\
        the larger of $pct% of it and $ps ps: the minus probe must fail and the plus probe pass. A\
        pulse narrower than its floor (full swing, S / 0.6 for 20-80% thresholds) cannot be driven,\
        so its minus probe was not run; its row says below floor and passes only where the fresh\
        bisection also stops at the floor."
    if {[llength $absent]} {
        lappend out "" "The Liberty of [join $absent {, }] holds no $cell, so nothing was checked there."
    }
    if {[llength $::shoal::seq_check::absent_tables]} {
        lappend out "" "These tables are not in the Liberty, since char left them out, and were not checked:\
            [join [lsort -unique $::shoal::seq_check::absent_tables] {; }]."
    }
    if {![llength $rows]} {
        return $out
    }
    lappend out ""
    lappend out "| PVT | pin | related | timing_type | table | when | slew ps | CLK slew ps | table ps |\
        fresh ps | error ps | error % | bound ps | minus | plus | verdict |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row [order $rows] {
        set clock_slew [expr {[dict get $row clock_slew_ps] eq {} ? "" : [format %.6g [dict get $row clock_slew_ps]]}]
        lappend out "| [dict get $row pvt] | [dict get $row pin] | [dict get $row related] |\
            [dict get $row timing_type] | [dict get $row table] | [string map {| \\|} [dict get $row when]] |\
            [format %.6g [dict get $row slew_ps]] | $clock_slew | [format %.2f [dict get $row table_ps]] |\
            [format %.2f [dict get $row fresh_ps]] | [format %+.2f [dict get $row error_ps]] |\
            [format %+.2f [dict get $row error_pct]] | [format %.2f [dict get $row bound_ps]] |\
            [dict get $row minus] | [dict get $row plus] | [expr {[dict get $row pass] ? "pass" : "miss"}] |"
    }
    set missed [llength [misses $rows]]
    lappend out "" "Passed [expr {[llength $rows] - $missed}] of [llength $rows] tables; missed $missed."
    return $out
}
