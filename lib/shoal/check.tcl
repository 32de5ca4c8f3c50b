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

# The cells of a Liberty text and their input pins' values. A cell the specs do not hold
# is an error, since no chain or fit can be built for it.
proc ::shoal::check::cells {text what} {
    set pins [::shoal::liberty::pincaps $text $what]
    set known [::shoal::spec::read [::shoal::path specs cells.spec]]
    set out [dict create]
    dict for {key values} $pins {
        lassign [split $key /] cell pin
        if {![dict exists $known $cell]} {
            error "$what: cell $cell is not in specs/cells.spec"
        }
        dict set out $cell $pin $values
    }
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
    set report [::json::json2dict [::shoal::readfile $json]]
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
    error "$shown: the reference check has no item $pvt/plain, though it judged $name"
}
