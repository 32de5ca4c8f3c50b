# Liberty against ngspice off the grid

namespace eval ::shoal::draw {
    namespace export settings review points absent judge report misses

    # The spec file; tests point it elsewhere, and empty means specs/draw.spec
    variable file {}

    variable tables {cell_rise cell_fall rise_transition fall_transition}

    # A drawn value this close to an index value, as a share of it, counts as on the grid
    variable grid_share 0.005

    # Draws of one point before giving up on finding it off the grid
    variable tries 1000
}

proc ::shoal::draw::spec_path {} {
    variable file
    return [expr {$file eq {} ? [::shoal::path specs draw.spec] : $file}]
}

# The spec's draw settings and review points, each checked. A review point must name a PVT
# of specs/corners.spec, an arc of specs/cells.spec and a group of that arc.
proc ::shoal::draw::settings {} {
    variable tables
    set path [spec_path]
    set spec [::shoal::spec::read $path]

    # Check the draw
    set draw [::shoal::spec::get $path $spec draw]
    if {[catch {dict size $draw}]} {
        throw {SHOAL SPEC VALUE} "$path: key 'draw' is '$draw', not a dict of seed, points and limits"
    }
    set out [dict create]
    foreach key {seed points} least {0 1} {
        set value [::shoal::spec::get $path $spec draw $key]
        if {![::shoal::spec::whole $value] || $value < $least || $value >= 2**31} {
            throw {SHOAL SPEC VALUE} "$path: key 'draw/$key' is '$value', not a whole number from $least to\
                2147483647 in decimal digits"
        }
        dict set out $key $value
    }
    foreach key {limit_pct limit_ps} {
        dict set out $key [::shoal::spec::numbers $path draw/$key [::shoal::spec::get $path $spec draw $key] -one -positive]
    }

    # Check each review point against the corners and cells
    set corners [::shoal::spec::read [::shoal::path specs corners.spec]]
    set pvts [dict keys [::shoal::spec::get specs/corners.spec $corners pvt]]
    set cells [::shoal::spec::read [::shoal::path specs cells.spec]]
    set review {}
    set n 0
    foreach point [::shoal::spec::get $path $spec review] {
        incr n
        set keys {pvt cell related pin group table slew_ps load_ff seen}
        if {[catch {dict size $point}] || [lsort [dict keys $point]] ne [lsort $keys]} {
            throw {SHOAL SPEC VALUE} "$path: key 'review/$n' is '$point', not a dict of [join $keys {, }]"
        }
        lassign [lmap key $keys {dict get $point $key}] pvt cell related pin group table slew_ps load_ff seen
        if {$pvt ni $pvts} {
            throw {SHOAL SPEC VALUE} "$path: key 'review/$n/pvt' is '$pvt', not a PVT of specs/corners.spec ([join $pvts {, }])"
        }
        if {![dict exists $cells $cell]} {
            throw {SHOAL SPEC VALUE} "$path: key 'review/$n/cell' is '$cell', not a cell of specs/cells.spec"
        }
        if {[dict exists $cells $cell ff]} {
            throw {SHOAL SPEC VALUE} "$path: key 'review/$n/cell' is '$cell', a sequential cell, whose tables this check leaves out"
        }
        set states [arc_states $cell [::shoal::spec::get specs/cells.spec $cells $cell arcs] $related $pin]
        if {![llength $states]} {
            throw {SHOAL SPEC VALUE} "$path: key 'review/$n' names the arc $related -> $pin, which $cell has not in specs/cells.spec"
        }
        if {$group ne "default" && [state_of $states $group] < 0} {
            throw {SHOAL SPEC VALUE} "$path: key 'review/$n/group' is '$group', not default or the when of a side state of $cell $related -> $pin"
        }
        if {$table ni $tables} {
            throw {SHOAL SPEC VALUE} "$path: key 'review/$n/table' is '$table', not one of [join $tables {, }]"
        }
        foreach key {slew_ps load_ff} {
            ::shoal::spec::numbers $path review/$n/$key [set $key] -one -positive
        }
        foreach key {table_ps ngspice_ps error_pct} {
            if {[catch {dict get $seen $key} value]} {
                throw {SHOAL SPEC VALUE} "$path: key 'review/$n/seen/$key' is missing"
            }
            ::shoal::spec::numbers $path review/$n/seen/$key $value -one
        }
        lappend review $point
    }
    dict set out review $review
    return $out
}

# The side states of one arc of cells.spec, empty when the cell has no such arc
proc ::shoal::draw::arc_states {cell arcs related pin} {
    foreach states [::shoal::char::groups $cell $arcs] {
        if {[lrange [lindex $states 0] 0 1] eq [list $related $pin]} {
            return $states
        }
    }
    return {}
}

# The place of the state whose Liberty when is the given one, or -1
proc ::shoal::draw::state_of {states when} {
    set i 0
    foreach arc $states {
        if {[lindex [::shoal::char::when [lindex $arc 3]] 0] eq $when} {
            return $i
        }
        incr i
    }
    return -1
}

# The review points of one PVT, as points for judge
proc ::shoal::draw::review {pvt} {
    set out {}
    foreach point [dict get [settings] review] {
        if {[dict get $point pvt] ne $pvt} {
            continue
        }
        lappend out [dict create source review pvt $pvt cell [dict get $point cell] \
            related [dict get $point related] pin [dict get $point pin] \
            groups [list [dict get $point group]] tables [list [dict get $point table]] \
            slew_ps [dict get $point slew_ps] load_ff [dict get $point load_ff] seen [dict get $point seen]]
    }
    return $out
}

# The sequential cells of specs/cells.spec, those with an ff key
proc ::shoal::draw::sequential {} {
    set out {}
    dict for {cell spec} [::shoal::spec::read [::shoal::path specs cells.spec]] {
        if {[dict exists $spec ff]} {
            lappend out $cell
        }
    }
    return $out
}

# The delay and transition tables of a Liberty file's combinational cells in ps and fF, keyed
# by {cell related pin group table}, group being the timing group's when or default; with the
# cells it holds, the cells its header leaves out and the groups of each arc in the order
# written. Every table of a sequential cell of the specs is left out, and so is any other
# table, a check's among them, since its index_2 is no load.
proc ::shoal::draw::library {path} {
    variable tables
    set text [::shoal::readfile $path]
    set sequential [sequential]

    # Read the units and the cells
    set time {}
    set load {}
    set present {}
    foreach entry [::shoal::liberty::lines $text $path] {
        lassign $entry n stack line opens
        if {[catch {::shoal::liberty::unit $line $n $path} unit]} {
            throw {SHOAL DRAW UNIT} $unit
        }
        if {[llength $unit]} {
            set [lindex $unit 0] [lindex $unit 1]
        }
        if {$opens && [llength $stack] == 2 && [lindex $stack end 0] eq "cell"} {
            lappend present [lindex $stack end 1]
        }
    }
    foreach unit {time load} name {time_unit capacitive_load_unit} {
        if {[set $unit] eq {}} {
            throw {SHOAL DRAW UNIT} "$path: no $name"
        }
    }

    # Scale each delay and transition table to ps and fF
    set found [dict create]
    set arcs [dict create]
    foreach t [::shoal::liberty::tables $text $path] {
        lassign [lmap key {cell pin related when table line index_1 index_2 values} {dict get $t $key}] \
            cell pin related when table line index_1 index_2 values
        if {$cell in $sequential || $table ni $tables} {
            continue
        }
        set where "$path line $line: $cell/$pin $table"
        if {$related eq "none"} {
            throw {SHOAL DRAW GARBLED} "$where: its timing group has no related_pin"
        }
        if {![llength $index_1] || ![llength $index_2]} {
            throw {SHOAL DRAW GARBLED} "$where: no index_1 or index_2 of its own"
        }
        set group [expr {$when eq {} ? "default" : $when}]
        set key [list $cell $related $pin $group $table]
        if {[dict exists $found $key]} {
            throw {SHOAL DRAW GARBLED} "$where: a second $table for $related -> $pin, group $group"
        }
        dict set found $key [dict create line $line \
            index_1 [lmap v $index_1 {expr {$v * $time}}] index_2 [lmap v $index_2 {expr {$v * $load}}] \
            values [lmap row $values {lmap v $row {expr {$v * $time}}}]]
        set arc [list $cell $related $pin]
        if {![dict exists $arcs $arc] || $group ni [dict get $arcs $arc]} {
            dict lappend arcs $arc $group
        }
    }
    return [dict create path $path present $present left [::shoal::liberty::left_out $text] \
                tables $found arcs $arcs sequential $sequential]
}

# The arc groups of specs/cells.spec that a Liberty lacks in a cell it holds, as {cell related
# pin}; char leaves such an arc out where its grid misses, and no point can be drawn for it
proc ::shoal::draw::absent {liberty} {
    set lib [library $liberty]
    set out {}
    dict for {cell spec} [::shoal::spec::read [::shoal::path specs cells.spec]] {
        if {$cell ni [dict get $lib present] || $cell in [dict get $lib sequential]} {
            continue
        }
        foreach states [::shoal::char::groups $cell [dict get $spec arcs]] {
            set arc [list $cell {*}[lrange [lindex $states 0] 0 1]]
            if {![dict exists $lib arcs $arc]} {
                lappend out $arc
            }
        }
    }
    return $out
}

# Whether a value lies within grid_share of a value of the axis
proc ::shoal::draw::on_grid {value axis} {
    variable grid_share
    foreach v $axis {
        if {abs($value - $v) <= $grid_share * abs($v)} {
            return 1
        }
    }
    return 0
}

# The seeded points of one PVT's Liberty, points per arc group of each cell it holds. Each
# point is log-uniform in slew and in load between the first and last index values of the
# group's default table (its only table where it has no default): the logarithm of each is
# uniform, so that every factor of 2 of the range gets as many points as any other, as the
# grids are spaced. A point within 0.5% of an index value on either axis is drawn again.
proc ::shoal::draw::points {pvt liberty} {
    variable tables
    variable tries
    set s [settings]
    set pvts [dict keys [::shoal::spec::get specs/corners.spec \
                             [::shoal::spec::read [::shoal::path specs corners.spec]] pvt]]
    set k [lsearch -exact $pvts $pvt]
    if {$k < 0} {
        throw {SHOAL SPEC UNKNOWN_PVT} "specs/corners.spec: no device corner '$pvt' (valid: [join $pvts {, }])"
    }
    set lib [library $liberty]
    set cells [::shoal::spec::read [::shoal::path specs cells.spec]]
    foreach cell [dict get $lib present] {
        if {![dict exists $cells $cell]} {
            throw {SHOAL DRAW UNKNOWN_CELL} "$liberty: cell $cell is not in specs/cells.spec"
        }
    }

    # Seed each PVT by its place in corners.spec
    expr {srand([dict get $s seed] + $k)}

    set out {}
    dict for {cell spec} $cells {
        if {$cell in [dict get $lib sequential]} {
            puts "draw: $cell is sequential; no points"
            continue
        }
        if {$cell ni [dict get $lib present]} {
            if {$cell ni [dict get $lib left]} {
                throw {SHOAL DRAW MISSING} "$liberty: no cell $cell of specs/cells.spec, and no Left out line names it"
            }
            puts "draw: $liberty leaves out $cell, as its header says; no points"
            continue
        }
        foreach states [::shoal::char::groups $cell [dict get $spec arcs]] {
            lassign [lindex $states 0] related pin
            set arc [list $cell $related $pin]
            if {![dict exists $lib arcs $arc]} {
                puts "draw: $liberty has no timing group of $cell $related -> $pin; no points"
                continue
            }
            set groups [dict get $lib arcs $arc]

            # Take the range of the default group, or of the only one
            if {"default" in $groups} {
                set range default
            } elseif {[llength $groups] == 1} {
                set range [lindex $groups 0]
            } else {
                throw {SHOAL DRAW MISSING} "$liberty: $cell $related -> $pin has groups [join $groups {, }] and no default group"
            }
            set names [lmap table $tables {
                expr {[dict exists $lib tables [list {*}$arc $range $table]] ? $table : [continue]}
            }]
            if {![llength $names]} {
                throw {SHOAL DRAW MISSING} "$liberty: $cell $related -> $pin group $range has no table of [join $tables {, }]"
            }
            set first [dict get $lib tables [list {*}$arc $range [lindex $names 0]]]

            # Gather the grid lines of every group's tables
            set axes {{} {}}
            foreach group $groups {
                foreach table $tables {
                    if {[dict exists $lib tables [list {*}$arc $group $table]]} {
                        set t [dict get $lib tables [list {*}$arc $group $table]]
                        foreach axis {index_1 index_2} i {0 1} {
                            lset axes $i [lsort -real -unique [concat [lindex $axes $i] [dict get $t $axis]]]
                        }
                    }
                }
            }
            set ends {}
            foreach axis {index_1 index_2} {
                set values [dict get $first $axis]
                lassign [list [lindex $values 0] [lindex $values end]] low high
                if {$low <= 0 || $high <= $low} {
                    throw {SHOAL DRAW RANGE} "$liberty line [dict get $first line]: $cell $related -> $pin\
                        $axis runs from $low to $high, not over a positive range"
                }
                lappend ends $low $high
            }
            lassign $ends slew_low slew_high load_low load_high

            # Draw each point, again while it lies on a grid line. Keep four digits, so that
            # the report's figures are the points that ran.
            for {set p 0} {$p < [dict get $s points]} {incr p} {
                for {set try 0} {$try < $tries} {incr try} {
                    set slew [format %.4g [expr {$slew_low * pow($slew_high / $slew_low, rand())}]]
                    set load [format %.4g [expr {$load_low * pow($load_high / $load_low, rand())}]]
                    if {![on_grid $slew [lindex $axes 0]] && ![on_grid $load [lindex $axes 1]]} {
                        break
                    }
                }
                if {$try == $tries} {
                    throw {SHOAL DRAW GRID} "$liberty: $cell $related -> $pin: no point off the grid in $tries draws"
                }
                lappend out [dict create source draw pvt $pvt cell $cell related $related pin $pin \
                    groups $groups tables $names slew_ps $slew load_ff $load]
            }
        }
    }
    return $out
}

# A Liberty table's value at a point by bilinear interpolation, in ps
proc ::shoal::draw::lookup {lib cell related pin group table slew_ps load_ff} {
    set key [list $cell $related $pin $group $table]
    if {![dict exists $lib tables $key]} {
        throw {SHOAL DRAW MISSING} "[dict get $lib path]: no $table in group $group of $cell $related -> $pin"
    }
    set t [dict get $lib tables $key]
    if {[catch {::shoal::table::bilinear [dict get $t index_1] [dict get $t index_2] [dict get $t values] \
                    $slew_ps $load_ff} value]} {
        throw {SHOAL DRAW RANGE} "[dict get $lib path] line [dict get $t line]: $cell $related -> $pin group\
            $group $table at $slew_ps ps, $load_ff fF: $value"
    }
    return $value
}

# The largest value of each table over a list of states' tables
proc ::shoal::draw::largest {per} {
    set out [dict create]
    foreach one $per {
        dict for {table value} $one {
            if {![string is double -strict $value] || $value != $value} {
                throw {SHOAL DRAW SPICE} "$table '$value' is not a number"
            }
            if {![dict exists $out $table] || $value > [dict get $out $table]} {
                dict set out $table $value
            }
        }
    }
    return $out
}

# The error of a Liberty value against ngspice's, and whether it is within the bar: within
# limit_pct percent or within limit_ps ps. bar_share is how much of the bar it uses, the
# less of its two shares, so that a row passes when it is at most 1.
proc ::shoal::draw::verdict {liberty_ps ngspice_ps limits} {
    foreach value [list $liberty_ps $ngspice_ps] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            throw {SHOAL DRAW VALUE} "value '$value' is not a finite number"
        }
    }
    set pct [dict get $limits limit_pct]
    set ps [dict get $limits limit_ps]
    set difference [expr {$liberty_ps - $ngspice_ps}]
    if {$ngspice_ps == 0} {
        set error [expr {$difference == 0 ? 0.0 : Inf}]
    } else {
        set error [expr {$difference / abs($ngspice_ps) * 100.0}]
    }
    return [dict create error_pct $error diff_ps $difference \
                pass [expr {abs($error) <= $pct || abs($difference) <= $ps}] \
                bar_share [expr {min(abs($error) / $pct, abs($difference) / $ps)}]]
}

# Judge each point of one PVT's Liberty against fresh ngspice runs of decks/edge.sp, one for
# each input edge of each side state a point needs, from the DC operating point. Each deck is
# written to dir too, so that it can be run again by hand. No point at all is an error, since
# a check of nothing would pass.
proc ::shoal::draw::judge {pvt liberty points dir} {
    set limits [settings]
    set lib [library $liberty]
    if {![llength $points]} {
        throw {SHOAL DRAW NO_POINT} "$liberty: no point to judge at $pvt"
    }
    set contexts [dict create]
    set jobs [dict create]
    set plans {}
    set n 0
    foreach point $points {
        incr n
        set keys {source pvt cell related pin groups tables slew_ps load_ff}
        foreach key $keys {
            if {[catch {dict get $point $key}]} {
                throw {SHOAL DRAW POINT} "point $n '$point' is not a dict of [join $keys {, }]"
            }
        }
        lassign [lmap key [lrange $keys 2 end] {dict get $point $key}] cell related pin groups tables slew_ps load_ff
        if {[dict get $point pvt] ne $pvt} {
            throw {SHOAL DRAW PVT} "point $n of $cell is for [dict get $point pvt], not $pvt"
        }
        if {$cell in [dict get $lib sequential]} {
            throw {SHOAL DRAW SEQUENTIAL} "point $n is of $cell, a sequential cell, whose tables this check leaves out"
        }

        # Mark a cell the header leaves out
        if {$cell ni [dict get $lib present]} {
            if {$cell in [dict get $lib left]} {
                lappend plans left
                continue
            }
            throw {SHOAL DRAW MISSING} "$liberty: no cell $cell, and no Left out line names it"
        }
        if {![dict exists $contexts $cell]} {
            dict set contexts $cell [::shoal::char::context $pvt $cell]
        }
        set ctx [dict get $contexts $cell]
        set states [arc_states $cell [dict get $ctx cellspec arcs] $related $pin]
        if {![llength $states]} {
            throw {SHOAL DRAW MISSING} "specs/cells.spec: $cell has no arc $related -> $pin"
        }

        # Check each table and find the states each group takes
        set need {}
        set take [dict create]
        foreach group $groups {
            foreach table $tables {
                lookup $lib $cell $related $pin $group $table $slew_ps $load_ff
            }
            if {$group eq "default"} {
                set list {}
                for {set i 0} {$i < [llength $states]} {incr i} {
                    lappend list $i
                }
            } else {
                set list [state_of $states $group]
                if {$list < 0} {
                    throw {SHOAL DRAW MISSING} "$liberty: $cell $related -> $pin group $group is no side state of specs/cells.spec"
                }
            }
            dict set take $group $list
            lappend need {*}$list
        }

        # Write a deck for each edge of each needed state
        set names [dict create]
        foreach i [lsort -integer -unique $need] {
            foreach edge {rise fall} {
                set name draw_${n}_${cell}_${related}_${pin}_${i}_$edge
                set deck [::shoal::char::edge_deck $ctx [lindex $states $i] $slew_ps $load_ff $edge dc]
                ::shoal::writefile [file join $dir $name.sp] $deck
                dict set jobs $name $deck
                dict lappend names $i $name
            }
        }
        lappend plans [dict create states $states take $take names $names]
    }
    set review [llength [lsearch -all -exact [lmap p $points {dict get $p source}] review]]
    puts "draw: $pvt: [llength $points] points ($review review, [expr {[llength $points] - $review}] drawn),\
        [dict size $jobs] runs"

    # Run the decks
    set res [dict create]
    if {[dict size $jobs]} {
        set res [::shoal::char::simulate $jobs "off-grid points at $pvt"]
    }

    # Compare each group's tables with ngspice
    set rows {}
    set n 0
    foreach point $points plan $plans {
        incr n
        lassign [lmap key {source cell related pin groups tables slew_ps load_ff} {dict get $point $key}] \
            source cell related pin groups tables slew_ps load_ff
        set base [dict create source $source point $n pvt $pvt cell $cell related $related pin $pin \
                      slew_ps $slew_ps load_ff $load_ff]
        if {[dict exists $point seen]} {
            dict set base seen [dict get $point seen]
        }
        if {$plan eq "left"} {
            foreach group $groups {
                foreach table $tables {
                    lappend rows [dict merge $base [dict create group $group table $table status "left out" \
                        liberty_ps {} ngspice_ps {} error_pct {} diff_ps {} bar_share {} pass 0]]
                }
            }
            continue
        }
        set ctx [dict get $contexts $cell]
        set per [dict create]
        dict for {i list} [dict get $plan names] {
            set arc [lindex [dict get $plan states] $i]
            set one [dict create]
            foreach name $list edge {rise fall} {
                if {![dict exists $res $name]} {
                    throw {SHOAL DRAW SPICE} "off-grid points at $pvt: run $name gave no measures"
                }
                set one [dict merge $one [::shoal::char::edge_tables $ctx $arc [dict get $res $name] $edge \
                    "slew,load [format %.6g,%.6g $slew_ps $load_ff] (off-grid check)"]]
            }
            dict set per $i $one
        }
        foreach group $groups {
            set spice [largest [lmap i [dict get $plan take $group] {dict get $per $i}]]
            foreach table $tables {
                if {![dict exists $spice $table]} {
                    throw {SHOAL DRAW SPICE} "$cell $related -> $pin at $slew_ps ps, $load_ff fF: ngspice gave no $table"
                }
                set value [lookup $lib $cell $related $pin $group $table $slew_ps $load_ff]
                set v [verdict $value [dict get $spice $table] $limits]
                lappend rows [dict merge $base [dict create group $group table $table \
                    status [expr {[dict get $v pass] ? "pass" : "miss"}] \
                    liberty_ps $value ngspice_ps [dict get $spice $table]] $v]
            }
        }
    }
    return $rows
}

# The rows that miss the bar, left-out rows among them
proc ::shoal::draw::misses {rows} {
    return [lmap row $rows {expr {[dict get $row pass] ? [continue] : $row}}]
}

# The drawn row that uses most of the bar, for each PVT and table in the order first met
proc ::shoal::draw::worst {rows} {
    set out [dict create]
    foreach row $rows {
        if {[dict get $row source] ne "draw" || [dict get $row status] eq "left out"} {
            continue
        }
        set key [list [dict get $row pvt] [dict get $row table]]
        if {![dict exists $out $key] || [dict get $row bar_share] > [dict get $out $key bar_share]} {
            dict set out $key $row
        }
    }
    return [dict values $out]
}

proc ::shoal::draw::row_line {row} {
    set arc "[dict get $row related] -> [dict get $row pin]"
    set seen {}
    if {[dict exists $row seen]} {
        set seen "[format %.2f [dict get $row seen table_ps]] / [format %.2f [dict get $row seen ngspice_ps]]"
    }
    set head "| [dict get $row source] | [dict get $row pvt] | [dict get $row cell] | $arc |\
        [string map {| \\|} [dict get $row group]] | [dict get $row table] | [format %.6g [dict get $row slew_ps]] |\
        [format %.6g [dict get $row load_ff]] |"
    if {[dict get $row status] eq "left out"} {
        return "$head left out | not run | | | | left out | $seen |"
    }
    return "$head [format %.2f [dict get $row liberty_ps]] | [format %.2f [dict get $row ngspice_ps]] |\
        [format %+.2f [dict get $row error_pct]] | [format %+.2f [dict get $row diff_ps]] |\
        [format %.2f [dict get $row bar_share]] | [dict get $row status] | $seen |"
}

# Markdown lines of the check: what ran, every review row and each worst drawn row, and
# the counts. Absent is a dict of PVT and the arcs absent gives for its Liberty, which the
# paragraph names. No row at all is an error.
proc ::shoal::draw::report {rows {absent {}}} {
    if {![llength $rows]} {
        throw {SHOAL DRAW NO_ROW} "shoal::draw::report: no row to report"
    }
    set s [settings]
    set pct [format %.6g [dict get $s limit_pct]]
    set ps [format %.6g [dict get $s limit_ps]]
    set points [dict create review {} draw {}]
    set pvts {}
    foreach row $rows {
        dict set points [dict get $row source] [list [dict get $row pvt] [dict get $row point]] 1
        if {[dict get $row pvt] ni $pvts} {
            lappend pvts [dict get $row pvt]
        }
    }
    set review [dict size [dict get $points review]]
    set drawn [dict size [dict get $points draw]]
    set out {}
    lappend out "Checked [join $pvts {, }] at $review points of the review and $drawn drawn points\
        (seed [dict get $s seed], plus the PVT's place in specs/corners.spec counted from 0;\
        [dict get $s points] points per arc group, log-uniform in slew and in load between the ends of\
        the group's default table and at least 0.5% from every index value). At each point every\
        side state of the arc ran in decks/edge.sp, one input edge a run, rising and falling, into\
        one copy of the cell with a lumped load, from the DC operating point. The Liberty value is\
        the bilinear interpolation of the table. A when group is judged against its own state, and\
        a default group against the largest value of each table over the states, as the Liberty\
        defines it; the review took the state with the larger delay instead, so its figures for a\
        default group may differ. A value passes within $pct% or $ps ps of ngspice, signoff's arcs\
        bar; share of bar is the less of |error| / $pct% and |difference| / $ps ps, and a row passes\
        when it is at most 1. A point whose cell the header leaves out is not a pass."
    set sequential [sequential]
    if {[llength $sequential]} {
        lset out 0 "[lindex $out 0] No table of [join $sequential {, }], the sequential\
            [expr {[llength $sequential] > 1 ? "cells" : "cell"}] of specs/cells.spec, was judged,\
            since these decks time one combinational arc from a DC operating point and no clock\
            edge, clear, preset or check."
    }
    set lacking {}
    dict for {pvt arcs} $absent {
        foreach arc $arcs {
            lassign $arc cell related pin
            lappend lacking "$cell $related -> $pin at $pvt"
        }
    }
    if {[llength $lacking]} {
        lappend out "" "No point was drawn for [join $lacking {, }], which the Liberty does not\
            hold; the review points and the arcs it holds were checked."
    }
    lappend out ""
    lappend out "| source | PVT | cell | arc | group | table | slew ps | load fF | Liberty ps | ngspice ps |\
        error % | difference ps | share of bar | verdict | review's table / ngspice ps |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row source] eq "review"} {
            lappend out [row_line $row]
        }
    }
    foreach row [worst $rows] {
        lappend out [row_line $row]
    }
    set missed [llength [misses $rows]]
    set left [llength [lsearch -all -exact [lmap row $rows {dict get $row status}] "left out"]]
    lappend out "" "Passed [expr {[llength $rows] - $missed}] of [llength $rows] rows\
        ([llength [lsearch -all -exact [lmap row $rows {dict get $row source}] review]] review,\
        [llength [lsearch -all -exact [lmap row $rows {dict get $row source}] draw]] drawn);\
        missed $missed, $left of them left out."
    return $out
}
