# Checks of a written Liberty

namespace eval ::shoal::check {
    namespace export library limit kit_median
}

# The timed-path limit of specs/char.spec
proc ::shoal::check::limit {} {
    set sf [::shoal::path specs char.spec]
    set value [::shoal::spec::get $sf [::shoal::spec::read $sf] paths limit_pct]
    if {![string is double -strict $value] || $value != $value || $value <= 0} {
        error "$sf: key 'paths/limit_pct' is '$value', not a positive number"
    }
    return $value
}

# The cells of a Liberty text and their input pins' values, read and checked before any
# run. A cell the specs do not hold is an error, since no chain or fit can be built for it,
# and so is a cell or input pin of the specs the text lacks, a cell with no timing group of
# an arc of the specs, and a table value that is no finite number. A flip-flop of the specs
# is judged instead by its ff group, its outputs and their clock and reset groups, of which
# left_groups, as {cell related pin}, names those char's report leaves out.
proc ::shoal::check::cells {text what {left_groups {}}} {
    set pins [::shoal::liberty::pincaps $text $what]
    set known [::shoal::spec::read [::shoal::path specs cells.spec]]
    set out [dict create]
    dict for {key values} $pins {
        lassign [split $key /] cell pin
        if {![dict exists $known $cell]} {
            throw {SHOAL CHECK UNKNOWN_CELL} "$what: cell $cell is not in specs/cells.spec"
        }
        dict set out $cell $pin $values
    }

    # Refuse a cell of the spec that the Liberty lacks, unless its header says char left it
    # out, since none of it could then be checked
    set left [::shoal::liberty::left_out $text]
    set present {}
    foreach entry [::shoal::liberty::lines $text $what] {
        lassign $entry n stack line opens
        if {$opens && [llength $stack] == 2 && [lindex $stack end 0] eq "cell"} {
            lappend present [lindex $stack end 1]
        }
    }
    set missing {}
    foreach cell $left {
        if {![dict exists $known $cell]} {
            throw {SHOAL CHECK UNKNOWN_CELL} "$what: its header leaves out $cell, which is not in specs/cells.spec"
        }
        if {$cell in $present} {
            throw {SHOAL CHECK LEFT_OUT} "$what: cell $cell stands in the Liberty though its header says it is left out"
        }
        puts "check: $what leaves out $cell, as its header says"
        dict unset known $cell
    }
    dict for {cell spec} $known {
        if {$cell ni $present} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        throw {SHOAL CHECK MISSING_CELL} "$what: no cell [join $missing {, }] of specs/cells.spec, so\
            [expr {[llength $missing] > 1 ? "they" : "it"}] would go unchecked; check takes a Liberty\
            that holds every cell of the spec, and char names a cell it leaves out, with its miss,\
            under Left out in its report"
    }
    dict for {cell spec} $known {
        foreach pin [dict get $spec inputs] {
            if {![dict exists $out $cell $pin]} {
                throw {SHOAL CHECK MISSING_PIN} "$what: cell $cell has no input pin $pin of specs/cells.spec"
            }
        }
    }

    # Refuse a cell with no timing group of an arc of the spec, since no path of it is timed
    set arcs [::shoal::liberty::arcs $text $what]
    set untimed {}
    dict for {cell spec} $known {
        if {[dict exists $spec ff]} {
            continue
        }
        set wanted [lsort -unique [lmap arc [dict get $spec arcs] {lrange $arc 0 1}]]
        set timed 0
        foreach arc $wanted {
            if {[list $cell {*}$arc] in $arcs} {
                set timed 1
            }
        }
        if {!$timed} {
            lappend untimed "$cell ([join [lmap arc $wanted {join $arc { -> }}] {, }])"
        }
    }
    if {[llength $untimed]} {
        throw {SHOAL CHECK NO_TIMING} "$what: no timing group of an arc of specs/cells.spec in\
            [join $untimed {; }], so no path of [expr {[llength $untimed] > 1 ? "these cells" : "it"}] can be timed"
    }

    # Judge each flip-flop by its ff group, outputs and clock and reset groups
    set layout {}
    dict for {cell spec} $known {
        if {[dict exists $spec ff]} {
            if {$layout eq {}} {
                set layout [layout $text $what]
            }
            flop $what $cell $spec [expr {[dict exists $layout $cell] ? [dict get $layout $cell] : {}}] $left_groups
        }
    }

    # Check every table's numbers
    ::shoal::liberty::tables $text $what
    return $out
}

# The ff groups, pins and timing groups of each cell of a Liberty text, as {cell {ff {NAME
# {line N KEY VALUE ...}} pins {PIN {line N KEY VALUE ...}} timing {LINE {pin P related R
# type T}}}}, each group with the simple attributes it sets. A timing group without
# timing_type is combinational, as Liberty defines it.
proc ::shoal::check::layout {text what} {
    set out [dict create]
    set attribute {^(\w+)\s*:\s*"?([^";]*?)"?\s*;$}
    foreach entry [::shoal::liberty::lines $text $what] {
        lassign $entry n stack line opens
        if {[llength $stack] < 3 || [lindex $stack 1 0] ne "cell"} {
            continue
        }
        set cell [lindex $stack 1 1]
        lassign [lindex $stack 2] group name
        if {$group ni {ff pin}} {
            continue
        }
        set key [expr {$group eq "ff" ? "ff" : "pins"}]

        # Note the group's own attributes
        if {[llength $stack] == 3} {
            if {$opens} {
                if {[dict exists $out $cell $key $name]} {
                    throw {SHOAL CHECK GARBLED} "$what line $n: cell $cell has a second $group ($name)"
                }
                dict set out $cell $key $name [dict create line $n]
            } elseif {[regexp $attribute $line - attribute_name value]} {
                dict set out $cell $key $name $attribute_name [string trim $value]
            }
            continue
        }

        # Note each timing group's related pin and type
        if {$group ne "pin" || [llength $stack] != 4 || [lindex $stack 3 0] ne "timing"} {
            continue
        }
        if {$opens} {
            set timing $n
            dict set out $cell timing $n [dict create pin $name related {} type combinational]
        } elseif {[regexp {^related_pin\s*:\s*"?([^";]*)"?\s*;$} $line - related]} {
            dict set out $cell timing $timing related [string trim $related]
        } elseif {[regexp {^timing_type\s*:\s*"?(\w+)"?\s*;$} $line - type]} {
            dict set out $cell timing $timing type $type
        }
    }
    return $out
}

# The pin of a clocked_on, clear or preset expression of one pin, or of its negation, as
# {pin negated}
proc ::shoal::check::ff_pin {cell key expression} {
    if {![regexp {^\s*(!?)\s*(\w+)\s*$} $expression - bang pin]} {
        throw {SHOAL CHECK FF} "specs/cells.spec: $cell ff $key '$expression' is not one pin or its negation,\
            so its timing groups can't be named"
    }
    return [list $pin [expr {$bang eq "!"}]]
}

# Judge one flip-flop of the specs in a Liberty's layout: its ff group must match the spec's
# ff, each output of the spec must stand with the spec's function, and each output must have
# its clock edge group and its clear or preset group, unless the report leaves that group out
proc ::shoal::check::flop {what cell spec layout left_groups} {
    set ff [dict get $spec ff]
    set state [dict get $ff state]
    set wanted "ff ([join $state ,]) with [join [lmap {key value} [dict remove $ff state] {list $key $value}] {, }]"

    # Match the ff group
    set groups [expr {[dict exists $layout ff] ? [dict get $layout ff] : {}}]
    if {![dict size $groups]} {
        throw {SHOAL CHECK FF} "$what: cell $cell has no ff group; specs/cells.spec gives it $wanted"
    }
    if {[dict size $groups] > 1} {
        throw {SHOAL CHECK FF} "$what: cell $cell has [dict size $groups] ff groups, not one"
    }
    set name [lindex [dict keys $groups] 0]
    set group [dict get $groups $name]
    set where "$what line [dict get $group line]: cell $cell ff ($name)"
    if {[lmap variable [split $name ,] {string trim $variable}] ne $state} {
        throw {SHOAL CHECK FF} "$where: its state variables are not [join $state {, }] as specs/cells.spec gives"
    }
    foreach key [dict keys [dict remove $group line]] {
        if {![dict exists $ff $key]} {
            throw {SHOAL CHECK FF} "$where: $key '[dict get $group $key]', which specs/cells.spec's ff has not"
        }
    }
    dict for {key value} [dict remove $ff state] {
        if {![dict exists $group $key]} {
            throw {SHOAL CHECK FF} "$where: no $key; specs/cells.spec gives '$value'"
        }
        if {[string map {" " ""} [dict get $group $key]] ne [string map {" " ""} $value]} {
            throw {SHOAL CHECK FF} "$where: $key is '[dict get $group $key]', not '$value' as specs/cells.spec gives"
        }
    }

    # Match each output pin and its function
    set pins [expr {[dict exists $layout pins] ? [dict get $layout pins] : {}}]
    foreach {pin function} [dict get $spec outputs] {
        if {![dict exists $pins $pin] || ![dict exists $pins $pin direction]
            || [dict get $pins $pin direction] ne "output"} {
            throw {SHOAL CHECK MISSING_PIN} "$what: cell $cell has no output pin $pin of specs/cells.spec"
        }
        set written [expr {[dict exists $pins $pin function] ? [dict get $pins $pin function] : {}}]
        if {[string map {" " ""} $written] ne [string map {" " ""} $function]} {
            throw {SHOAL CHECK FUNCTION} "$what line [dict get $pins $pin line]: cell $cell pin $pin has function\
                '$written', not '$function' as specs/cells.spec gives"
        }
    }

    # List the groups the ff calls for: the clock edge to every output, and clear or preset
    # from the reset pin to the outputs of the state variables, as the state each one drives
    lassign [ff_pin $cell clocked_on [dict get $ff clocked_on]] clock negated
    set edge [expr {$negated ? "falling_edge" : "rising_edge"}]
    set needed {}
    foreach {pin function} [dict get $spec outputs] {
        lappend needed [list $pin $clock $edge "its ff is clocked_on [dict get $ff clocked_on]"]
        foreach key {clear preset} other {preset clear} {
            if {![dict exists $ff $key]} {
                continue
            }
            set reset [lindex [ff_pin $cell $key [dict get $ff $key]] 0]
            set because "its ff has $key [dict get $ff $key]"
            if {$function eq [lindex $state 0]} {
                lappend needed [list $pin $reset $key $because]
            } elseif {$function eq [lindex $state 1]} {
                lappend needed [list $pin $reset $other $because]
            }
        }
    }

    # Refuse a group the Liberty lacks and the report does not leave out
    set timings [expr {[dict exists $layout timing] ? [dict values [dict get $layout timing]] : {}}]
    set lacking {}
    foreach item $needed {
        lassign $item pin related type because
        set found 0
        foreach timing $timings {
            if {[dict get $timing pin] eq $pin && [dict get $timing related] eq $related
                && [dict get $timing type] eq $type} {
                set found 1
            }
        }
        if {!$found && [list $cell $related $pin] ni $left_groups} {
            lappend lacking "$type from $related to $pin ($because)"
        }
    }
    if {[llength $lacking]} {
        throw {SHOAL CHECK NO_TIMING} "$what: cell $cell has no timing group [join $lacking {; }], and no\
            report leaves [expr {[llength $lacking] > 1 ? "them" : "it"}] out"
    }
}

# Run every check of one PVT's Liberty: a fresh fit of each pin's rise and fall
# capacitance, the stage at the first slew, at the written max_transition and with each
# check driver, and the timed path of each arc's chain and of the first arc's chains above
# fanout one, each output at its max_fanout also into the worst receivers. Each row carries
# its verdict.
proc ::shoal::check::library {pvt liberty dir} {
    set what $liberty
    set cells [cells [::shoal::readfile $liberty] $what]
    set limits [::shoal::pinload::limits]
    set specs [::shoal::spec::read [::shoal::path specs cells.spec]]
    set refit {}
    set stage {}
    set paths {}
    set sequential {}

    # Rank the receivers
    puts "check: receivers at $pvt"
    set receivers [::shoal::paths::receivers $pvt $liberty]
    set worst [::shoal::paths::worst_receivers $receivers [::shoal::paths::receiver_count]]
    puts "check: worst receivers at $pvt [join $worst {, }]"
    dict for {cell pins} $cells {
        puts "check: $cell at $pvt"
        set rctx [::shoal::char::context $pvt $cell]
        lassign [::shoal::pinload::driver $rctx] dctx darc

        # Fit each edge again
        dict for {pin values} $pins {
            set fresh [dict create]
            foreach edge {rise fall} {
                dict set fresh $edge [dict get [::shoal::pinload::refit $rctx $pin $edge] value]
            }
            lappend refit {*}[::shoal::pinload::judge_refit $cell/$pin $values $fresh \
                                  [dict get $limits refit_pct]]
        }

        # Time the stage at the range's ends and with the other drivers
        dict for {pin values} $pins {
            if {![dict exists $values max_transition]} {
                error "$what: $cell/$pin has no max_transition"
            }
            set points [list [list $dctx $darc [lindex [dict get $dctx slews_ps] 0]] \
                            [list $dctx $darc [dict get $values max_transition]]]
            lappend points {*}[::shoal::pinload::driver_points $rctx [dict get $limits drivers]]
            set rows [dict get [::shoal::pinload::check_points $rctx [dict create $pin $values] $points] $pin]
            lappend stage {*}[::shoal::pinload::judge_stages $rows [dict get $limits stage_pct]]
        }

        # Time each chain, or a flip-flop's paths from CLK
        if {[dict exists $specs $cell ff]} {
            lappend sequential $cell
        }
        lappend paths {*}[::shoal::paths::cell $pvt $cell $liberty $dir $worst]
    }
    set judged [::shoal::paths::judge $paths [limit]]
    return [dict create refit $refit stage $stage paths $judged sequential $sequential \
                receivers $receivers worst $worst \
                pass [expr {[::shoal::pinload::all_pass $refit] && [::shoal::pinload::all_pass $stage]
                            && [::shoal::pinload::all_pass $judged]}]]
}

# Signoff's kit median error for a PVT, when its report.json judged this very Liberty text
# at the path it is written to: {value text} or {none reason}
proc ::shoal::check::kit_median {json path liberty pvt} {
    set corner [::shoal::spec::get specs/corners.spec \
                    [::shoal::spec::read [::shoal::path specs corners.spec]] pvt $pvt]
    if {[dict get $corner header] ne $pvt} {
        return [list none "the kit ships no Liberty at $pvt, so signoff makes no kit median there"]
    }
    set shown [string map [list [::shoal::path]/ {}] [file normalize $json]]
    if {![file isfile $json]} {
        return [list none "$shown is not there; run signoff run signoff/shoal.toml, then this command again"]
    }
    package require json
    if {[catch {::json::json2dict [::shoal::readfile $json]} report]} {
        throw {SHOAL CHECK SIGNOFF} "$shown: not a report of signoff ($report); run signoff run signoff/shoal.toml again"
    }
    foreach key {inputs {checks reference items}} {
        if {[catch {dict exists $report {*}$key} present] || !$present} {
            throw {SHOAL CHECK SIGNOFF} "$shown: signoff's report has no '[join $key /]'; run signoff run signoff/shoal.toml again"
        }
    }
    set name [string map [list [::shoal::path]/ {}] [file normalize $path]]

    # Match the Liberty by its text, not its path, so that a copy written elsewhere reads the
    # median that signoff gave the same text
    set digest [::sha2::sha256 -hex [encoding convertto utf-8 $liberty]]
    set judged {}
    dict for {input sum} [dict get $report inputs] {
        if {$sum eq $digest} {
            set judged $input
        }
    }
    if {$judged eq {}} {
        return [list none "signoff's report ($shown) did not judge this Liberty as written; run signoff run signoff/shoal.toml, then this command again"]
    }
    set name $judged
    foreach item [dict get $report checks reference items] {
        if {[dict get $item name] eq "$pvt/plain"} {
            return [list value "[dict get $item text] ([dict get $item status])"]
        }
    }
    throw {SHOAL CHECK SIGNOFF} "$shown: the reference check has no item $pvt/plain, though it judged $name"
}
