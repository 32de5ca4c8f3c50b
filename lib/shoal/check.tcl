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
# an arc of the specs, and a table value that is no finite number.
proc ::shoal::check::cells {text what} {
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

    # Check every table's numbers
    ::shoal::liberty::tables $text $what
    return $out
}

# Run every check of one PVT's Liberty: a fresh fit of each pin's rise and fall
# capacitance, the stage delay at the first slew, at the written max_transition and with
# each check driver, and the timed path of each arc's chain. Each row carries its verdict.
proc ::shoal::check::library {pvt liberty dir} {
    set what $liberty
    set cells [cells [::shoal::readfile $liberty] $what]
    set limits [::shoal::pinload::limits]
    set refit {}
    set stage {}
    set paths {}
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

        # Time each chain
        lappend paths {*}[::shoal::paths::cell $pvt $cell $liberty $dir]
    }
    set judged [::shoal::paths::judge $paths [limit]]
    return [dict create refit $refit stage $stage paths $judged \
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
