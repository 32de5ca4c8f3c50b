# Job pool and run cache tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require shoal
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
# Send progress lines to stdout, since tcltest counts output on stderr as an error
set ::shoal::pool::progress stdout
proc tcltest::cleanupTestsHook {} {
    set ::shoal::pool::spiceinit {}
    ::shoal::test::cleanup
}

namespace eval ::shoal::test::pool {
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable osdidir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    variable saved [array get ::env PDK_ROOT]
}

# An RC step, 1 V ramp of 0.1 ns at 1 ns into R and 1 pF
proc ::shoal::test::pool::rc {{r 1k} {temp 25} {options reltol=1e-4} {extra {}}} {
    return "* rc: $r and 1p into a 0.1 ns ramp to 1 V at 1 ns
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out $r
c1 out 0 1p
$extra
.temp $temp
.options $options
.tran 10p 5n
.meas tran t50 when v(out)=0.5 rise=1
.end
"
}

# One sg13g2_inv_1 into 8 fF
proc ::shoal::test::pool::inv {{temp 25} {options reltol=1e-4}} {
    return "* inv: sg13g2_inv_1 into 8 fF, 100 ps input ramp
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp $temp
.options $options
vdd vdd 0 1.2
vin in 0 pwl(0 0 50p 0 150p 1.2)
x1 out in vdd 0 sg13g2_inv_1
cload out 0 8f
.tran 1p 600p
.meas tran tfall when v(out)=0.6 fall=1
.end
"
}

# Copy the kit's .spiceinit with its osdi lines naming copies in dir/osdi
proc ::shoal::test::pool::initcopy {dir {extra {}}} {
    variable osdidir
    file mkdir [file join $dir osdi]
    foreach f [glob -directory $osdidir *.osdi] {
        file copy $f [file join $dir osdi [file tail $f]]
    }
    set text [::shoal::test::read [::shoal::kit::spiceinit]]
    set n [regsub -all -line {^(\s*osdi\s+)'\$PDK_ROOT/\$PDK/libs.tech/ngspice/osdi/([^']+)'} $text \
               "\\1'[file join $dir osdi]/\\2'" text]
    if {$n != 4} {
        error "the kit's .spiceinit has $n osdi lines of the expected form, not 4"
    }
    return [::shoal::test::write [file join $dir spiceinit] "$text$extra"]
}

proc ::shoal::test::pool::restore_env {} {
    variable saved
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
}

# Check the cache key

test pool-key-stable-1 {the same deck twice gives the same key, 64 hex digits} -body {
    set a [::shoal::pool::key [::shoal::test::pool::inv]]
    set b [::shoal::pool::key [::shoal::test::pool::inv]]
    list [string equal $a $b] [regexp {^[0-9a-f]{64}$} $a]
} -result {1 1}

test pool-key-temp-1 {only .temp changes (25 to 26): the key changes} -body {
    expr {[::shoal::pool::key [::shoal::test::pool::inv 25]] ne [::shoal::pool::key [::shoal::test::pool::inv 26]]}
} -result 1

test pool-key-options-1 {only an .options value changes (reltol 1e-4 to 1e-5): the key changes} -body {
    expr {[::shoal::pool::key [::shoal::test::pool::inv 25 reltol=1e-4]]
          ne [::shoal::pool::key [::shoal::test::pool::inv 25 reltol=1e-5]]}
} -result 1

test pool-key-loads-1 {the inverter deck loads cornerMOSlv.lib, the lv model and parameter files, the cell netlist} -body {
    set init [::shoal::pool::init_text]
    set tails {}
    foreach f [::shoal::pool::loads [::shoal::test::pool::inv] {} [::shoal::pool::sourcepath $init]] {
        lappend tails [file tail $f]
    }
    list [expr {"cornerMOSlv.lib" in $tails}] [expr {"sg13g2_moslv_mod.lib" in $tails}] \
        [expr {"sg13g2_moslv_parm.lib" in $tails}] [expr {"sg13g2_stdcell.spice" in $tails}]
} -result {1 1 1 1}

test pool-key-model-1 {one character of an .include'd model file (absolute path) changes: the key changes} -body {
    set dir [::shoal::test::scratch model]
    set copy [file join $dir capacitors_stat.lib]
    file copy [file join $::shoal::test::pool::models capacitors_stat.lib] $copy
    set deck [::shoal::test::pool::rc 1k 25 reltol=1e-4 ".include $copy"]
    set k1 [::shoal::pool::key $deck]
    set k1b [::shoal::pool::key $deck]
    # 'cap_carea_norm, 0.033' becomes 'cap_carea_norm, 0.034'
    ::shoal::test::replace_once $copy {cap_carea_norm, 0.033} {cap_carea_norm, 0.034}
    set k2 [::shoal::pool::key $deck]
    list [string equal $k1 $k1b] [string equal $k1 $k2] [file size $copy]
} -result [list 1 0 [file size [file join $::shoal::test::pool::models capacitors_stat.lib]]]

test pool-key-model-2 {a file loaded by a loaded file (.include beside it) changes: the key changes} -body {
    set dir [::shoal::test::scratch nested]
    file copy [file join $::shoal::test::pool::models capacitors_stat.lib] [file join $dir inner.lib]
    ::shoal::test::write [file join $dir outer.lib] "* outer: loads inner.lib beside it\n.include inner.lib\n"
    set deck [::shoal::test::pool::rc 1k 25 reltol=1e-4 ".include [file join $dir outer.lib]"]
    set k1 [::shoal::pool::key $deck]
    ::shoal::test::replace_once [file join $dir inner.lib] {cap_carea_norm, 0.033} {cap_carea_norm, 0.034}
    expr {$k1 ne [::shoal::pool::key $deck]}
} -result 1

test pool-key-model-3 {one character of a .lib FILE SECTION copy (cornerMOSlv.lib, mos_tt) changes: the key changes} -body {
    set dir [::shoal::test::scratch lib]
    set copy [file join $dir cornerMOSlv.lib]
    file copy [file join $::shoal::test::pool::models cornerMOSlv.lib] $copy
    set deck [string map [list ".lib cornerMOSlv.lib mos_tt" ".lib $copy mos_tt"] [::shoal::test::pool::inv]]
    set loaded [::shoal::pool::loads $deck {} [::shoal::pool::sourcepath [::shoal::pool::init_text]]]
    set k1 [::shoal::pool::key $deck]
    # The first line of section mos_tt, 'sg13g2_lv_nmos_vfbo   = 1.0', becomes 1.1.
    ::shoal::test::replace_once $copy ".LIB mos_tt\n  .param sg13g2_lv_nmos_vfbo   = 1.0\n" \
        ".LIB mos_tt\n  .param sg13g2_lv_nmos_vfbo   = 1.1\n"
    list [expr {$copy in $loaded}] [expr {$k1 ne [::shoal::pool::key $deck]}]
} -result {1 1}

test pool-key-sourcepath-1 {a model file found through the .spiceinit's sourcepath changes: the key changes} -setup {
    set dir [::shoal::test::scratch sourcepath]
    file mkdir [file join $dir models]
    file copy [file join $::shoal::test::pool::models capacitors_stat.lib] \
        [file join $dir models shoal_test_caps.lib]
    set ::shoal::pool::spiceinit [::shoal::test::pool::initcopy $dir \
        "setcs sourcepath = ( \$sourcepath [file join $dir models] )\n"]
} -body {
    set deck [::shoal::test::pool::rc 1k 25 reltol=1e-4 ".include shoal_test_caps.lib"]
    set k1 [::shoal::pool::key $deck]
    ::shoal::test::replace_once [file join $dir models shoal_test_caps.lib] \
        {cap_carea_norm, 0.033} {cap_carea_norm, 0.034}
    expr {$k1 ne [::shoal::pool::key $deck]}
} -cleanup {
    set ::shoal::pool::spiceinit {}
} -result 1

test pool-expand-pdk-1 {$PDK expands to ihp-sg13g2 with the caller's PDK unset or naming another kit} -body {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : {}}]
    try {
        unset -nocomplain ::env(PDK)
        set a [::shoal::pool::expand {$PDK_ROOT/$PDK/libs.tech}]
        set ::env(PDK) nokit
        set b [::shoal::pool::expand {$PDK_ROOT/$PDK/libs.tech}]
    } finally {
        if {$saved ne {}} {
            set ::env(PDK) $saved
        }
    }
    list [string equal $a $::env(PDK_ROOT)/ihp-sg13g2/libs.tech] [string equal $b $a]
} -result {1 1}

test pool-key-osdi-1 {one byte of an OSDI file the .spiceinit loads changes: the key changes} -setup {
    set dir [::shoal::test::scratch osdi]
    set ::shoal::pool::spiceinit [::shoal::test::pool::initcopy $dir]
} -body {
    # The copy's osdi lines name the four copies and nothing of the kit.
    set named [::shoal::pool::osdi [::shoal::pool::init_text]]
    set ours [llength [lsearch -all -glob $named [file join $dir osdi]/*.osdi]]
    set deck [::shoal::test::pool::inv]
    set k1 [::shoal::pool::key $deck]
    set k1b [::shoal::pool::key $deck]
    ::shoal::test::flipbyte [file join $dir osdi psp103.osdi] 4096
    set k2 [::shoal::pool::key $deck]
    list [llength $named] $ours [string equal $k1 $k1b] [string equal $k1 $k2]
} -cleanup {
    set ::shoal::pool::spiceinit {}
} -result {4 4 1 0}

test pool-key-osdi-2 {an OSDI file the .spiceinit names is missing: the key is an error naming it} -setup {
    set dir [::shoal::test::scratch osdi_missing]
    set ::shoal::pool::spiceinit [::shoal::test::pool::initcopy $dir]
    file delete [file join $dir osdi r3_cmc.osdi]
} -body {
    ::shoal::pool::key [::shoal::test::pool::rc]
} -cleanup {
    set ::shoal::pool::spiceinit {}
} -returnCodes error -match glob -result {*/osdi/r3_cmc.osdi: no such file*}

test pool-key-spiceinit-1 {a change of the .spiceinit text changes the key} -setup {
    set dir [::shoal::test::scratch init_text]
    set ::shoal::pool::spiceinit [::shoal::test::pool::initcopy $dir]
} -body {
    set k1 [::shoal::pool::key [::shoal::test::pool::rc]]
    ::shoal::test::write $::shoal::pool::spiceinit \
        "[::shoal::test::read $::shoal::pool::spiceinit]option warn=1\n"
    expr {$k1 ne [::shoal::pool::key [::shoal::test::pool::rc]]}
} -cleanup {
    set ::shoal::pool::spiceinit {}
} -result 1

test pool-key-missing-include-1 {a deck naming a missing .include (absolute) is an error naming the file} -body {
    set f [file join [::shoal::test::tmpdir] no_such_model.lib]
    ::shoal::pool::key [::shoal::test::pool::rc 1k 25 reltol=1e-4 ".include $f"]
} -returnCodes error -match glob -result {*/no_such_model.lib: not found*}

test pool-key-missing-include-2 {a deck naming a missing .include (found nowhere on sourcepath) is an error naming it} -body {
    ::shoal::pool::key [::shoal::test::pool::rc 1k 25 reltol=1e-4 ".include shoal_no_such_model.lib"]
} -returnCodes error -match glob -result {shoal_no_such_model.lib: not found*}

test pool-key-missing-include-3 {a missing .lib file is an error naming it} -body {
    ::shoal::pool::key [::shoal::test::pool::rc 1k 25 reltol=1e-4 ".lib shoal_no_such_corner.lib mos_tt"]
} -returnCodes error -match glob -result {shoal_no_such_corner.lib: not found*}

test pool-run-missing-include-1 {a run of a deck naming a missing .include fails naming it and starts no ngspice} -body {
    set dir [::shoal::test::scratch run_missing]
    set f [file join $dir no_such_model.lib]
    set rc [catch {::shoal::pool::run [dict create m [::shoal::test::pool::rc 1k 25 reltol=1e-4 \
        ".include $f"]] -dir $dir -workers 1} msg]
    list $rc [string match "*$f: not found*" $msg] [dict get $::shoal::pool::stats ran] \
        [::shoal::test::cache_entries $dir]
} -result {1 1 0 {}}

test pool-key-nokit-1 {a wrong kit (PDK_ROOT on an empty folder, nokit): the key fails naming the folder} -setup {
    set dir [::shoal::test::scratch nokit]
    set ::env(PDK_ROOT) $dir
} -body {
    catch {::shoal::pool::key [::shoal::test::pool::rc]} msg
    string match "*[file join $dir ihp-sg13g2]*" $msg
} -cleanup {
    ::shoal::test::pool::restore_env
} -result 1

# Run decks, failures and hits

test pool-run-rc-1 {the RC step's t50 is 1.74356 ns (hand: 1 ns + ln(2 (e^0.1 - 1)/0.1) RC)} -body {
    # Ramp of Tr = 0.1 ns into RC = 1 ns: after the ramp v = 1 - (RC/Tr)(e^(Tr/RC) - 1) e^(-t/RC),
    # t from the ramp's start; v = 0.5 at t = ln(2 * 1.051709) ns = 0.743560 ns.
    set dir [::shoal::test::scratch rc]
    set r [::shoal::pool::run [dict create rc [::shoal::test::pool::rc]] -dir $dir -workers 1]
    list [dict keys [dict get $r rc]] [::shoal::test::near [dict get $r rc t50] 1.743560e-9 1e-4] \
        $::shoal::pool::stats
} -result {t50 1 {ran 1 hit 0}}

test pool-fail-meas-1 {a .meas that fails (when at 2 V, never reached): error names deck and log, no cache entry} -body {
    set dir [::shoal::test::scratch fail_meas]
    set deck [::shoal::test::pool::rc 1k 25 reltol=1e-4 ".meas tran never when v(out)=2 rise=1"]
    set rc [catch {::shoal::pool::run [dict create bad_meas $deck] -dir $dir -workers 1} msg]
    set sp [file join $dir runs w0 bad_meas.sp]
    set log [file join $dir runs w0 bad_meas.log]
    list $rc [string match "*deck $sp, log $log*" $msg] [string match *never* $msg] \
        [file isfile $sp] [file isfile $log] [::shoal::test::cache_entries $dir]
} -result {1 1 1 1 1 {}}

test pool-fail-syntax-1 {a deck with a syntax error (ngspice exits 1): error names deck and log, no cache entry} -body {
    set dir [::shoal::test::scratch fail_syntax]
    set deck "* syntax: a capacitor with an unknown parameter\nv1 in 0 1\nr1 in out 1k\nc1 out 0 1p zz\n.tran 10p 1n\n.meas tran vout find v(out) at=0.5n\n.end\n"
    set rc [catch {::shoal::pool::run [dict create bad_syntax $deck] -dir $dir -workers 1} msg]
    set sp [file join $dir runs w0 bad_syntax.sp]
    set log [file join $dir runs w0 bad_syntax.log]
    list $rc [string match "*deck $sp, log $log*" $msg] [file isfile $sp] [file isfile $log] \
        [::shoal::test::cache_entries $dir]
} -result {1 1 1 1 {}}

test pool-fail-rerun-1 {a failed deck is not remembered: run again, it starts ngspice again and fails again} -body {
    set dir [::shoal::test::scratch fail_rerun]
    set deck [::shoal::test::pool::rc 1k 25 reltol=1e-4 ".meas tran never when v(out)=2 rise=1"]
    set a [catch {::shoal::pool::run [dict create bad $deck] -dir $dir -workers 1}]
    set b [catch {::shoal::pool::run [dict create bad $deck] -dir $dir -workers 1}]
    list $a $b $::shoal::pool::stats [::shoal::test::cache_entries $dir]
} -result {1 1 {ran 1 hit 0} {}}

test pool-fail-batch-1 {a batch with one good and one failing deck: an error, and no entry under the failing deck's key} -body {
    set dir [::shoal::test::scratch fail_batch]
    set bad [::shoal::test::pool::rc 2k 25 reltol=1e-4 ".meas tran never when v(out)=2 rise=1"]
    set rc [catch {::shoal::pool::run [dict create good [::shoal::test::pool::rc] bad $bad] \
        -dir $dir -workers 2} msg]
    list $rc [string match "*bad.sp*bad.log*" $msg] \
        [file exists [file join $dir cache [::shoal::pool::key $bad]]]
} -result {1 1 0}

test pool-run-hit-1 {a second run of the same batch starts no ngspice: ran 0, hit 3, the same measures} -body {
    set dir [::shoal::test::scratch hit]
    set jobs [dict create r1 [::shoal::test::pool::rc 1k] r2 [::shoal::test::pool::rc 2k] \
        r3 [::shoal::test::pool::rc 500]]
    set first [::shoal::pool::run $jobs -dir $dir -workers 2]
    set s1 $::shoal::pool::stats
    set second [::shoal::pool::run $jobs -dir $dir -workers 2]
    set s2 $::shoal::pool::stats
    list $s1 $s2 [string equal $first $second] [dict keys $second] \
        [llength [::shoal::test::cache_entries $dir]]
} -result {{ran 3 hit 0} {ran 0 hit 3} 1 {r1 r2 r3} 3}

test pool-run-hit-2 {the cache entries are named by the keys of the decks, and no temporary file is left} -body {
    set dir [::shoal::test::scratch entries]
    set jobs [dict create a [::shoal::test::pool::rc 1k] b [::shoal::test::pool::rc 3k]]
    ::shoal::pool::run $jobs -dir $dir -workers 2
    set want {}
    dict for {name deck} $jobs {
        lappend want [file join $dir cache [::shoal::pool::key $deck]]
    }
    string equal [::shoal::test::cache_entries $dir] [lsort $want]
} -result 1

test pool-run-same-deck-1 {two jobs with the same deck text in one batch start one ngspice} -body {
    set dir [::shoal::test::scratch same]
    set r [::shoal::pool::run [dict create x [::shoal::test::pool::rc] y [::shoal::test::pool::rc]] \
        -dir $dir -workers 2]
    list $::shoal::pool::stats [string equal [dict get $r x] [dict get $r y]] [dict keys $r]
} -result {{ran 1 hit 0} 1 {x y}}

test pool-run-osdi-1 {after one byte of an OSDI copy changes, the same batch is not taken from the cache} -setup {
    set dir [::shoal::test::scratch run_osdi]
    set ::shoal::pool::spiceinit [::shoal::test::pool::initcopy $dir]
} -body {
    set jobs [dict create rc [::shoal::test::pool::rc]]
    ::shoal::pool::run $jobs -dir $dir -workers 1
    set s1 $::shoal::pool::stats
    ::shoal::pool::run $jobs -dir $dir -workers 1
    set s2 $::shoal::pool::stats
    # Flip the last byte of r3_cmc.osdi, as a rebuilt model would differ
    ::shoal::test::flipbyte [file join $dir osdi r3_cmc.osdi] -1
    set rc [catch {::shoal::pool::run $jobs -dir $dir -workers 1} msg]
    list $s1 $s2 [dict get $::shoal::pool::stats hit] [dict get $::shoal::pool::stats ran]
} -cleanup {
    set ::shoal::pool::spiceinit {}
} -result {{ran 1 hit 0} {ran 0 hit 1} 0 1}

test pool-cache-garbled-1 {a garbled cache entry is set aside and the deck runs again} -body {
    set dir [::shoal::test::scratch garbled]
    set deck [::shoal::test::pool::rc]
    set good [::shoal::pool::run [dict create rc $deck] -dir $dir -workers 1]
    set path [file join $dir cache [::shoal::pool::key $deck]]
    ::shoal::test::write $path "t50 garbled\n"
    set again [::shoal::pool::run [dict create rc $deck] -dir $dir -workers 1]
    list [string equal $again $good] $::shoal::pool::stats [file isfile $path.failed-check]
} -result {1 {ran 1 hit 0} 1}

# Check cache entries

# Run an RC deck, let edit change its cache entry, run again
proc ::shoal::test::pool::tamper {label edit} {
    set dir [::shoal::test::scratch $label]
    set deck [::shoal::test::pool::rc]
    set good [::shoal::pool::run [dict create rc $deck] -dir $dir -workers 1]
    set path [file join $dir cache [::shoal::pool::key $deck]]
    {*}$edit $path
    set log [file join $dir progress.txt]
    set ::shoal::pool::progress [open $log w]
    try {
        set again [::shoal::pool::run [dict create rc $deck] -dir $dir -workers 1]
    } finally {
        close $::shoal::pool::progress
        set ::shoal::pool::progress stdout
    }
    list $::shoal::pool::stats [file isfile $path.failed-check] [string equal $again $good] \
        [::shoal::test::read $log]
}

proc ::shoal::test::pool::cut_exponent {path} {
    # Cut one byte out of the measure's exponent, as a short write would
    set text [::shoal::test::read $path]
    if {![regsub {e-0(\d)} $text {e-\1} text]} {
        error "$path: no exponent to cut"
    }
    ::shoal::test::write $path $text
}

proc ::shoal::test::pool::edit_value {path} {
    set text [::shoal::test::read $path]
    regsub {t50 (\S+)} $text {t50 1.0e-9} text
    ::shoal::test::write $path $text
}

proc ::shoal::test::pool::old_format {path} {
    set text [::shoal::test::read $path]
    ::shoal::test::write $path [string range $text [expr {[string first \n $text] + 1}] end]
}

test pool-cache-seal-1 {a cache entry names its key and the SHA-256 of key and body on its first line} -body {
    set dir [::shoal::test::scratch seal]
    set deck [::shoal::test::pool::rc]
    ::shoal::pool::run [dict create rc $deck] -dir $dir -workers 1
    set key [::shoal::pool::key $deck]
    set text [::shoal::test::read [file join $dir cache $key]]
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    list [regexp "^shoal cache entry 2 key $key sha256 ([::sha2::sha256 -hex "$key\n$body"])\n" $text] \
        [lindex $body 0]
} -result {1 t50}

test pool-cache-cut-1 {an entry with one byte of an exponent cut is set aside under .failed-check, a line names it, the deck runs again} -body {
    lassign [::shoal::test::pool::tamper cut ::shoal::test::pool::cut_exponent] stats aside same text
    list $stats $aside $same [string match "*failed-check*runs again*" $text] \
        [string match "*does not match its digest*" $text]
} -result {{ran 1 hit 0} 1 1 1 1}

test pool-cache-edit-1 {an entry whose value was edited to another number is set aside and the deck runs again} -body {
    lrange [::shoal::test::pool::tamper edit ::shoal::test::pool::edit_value] 0 2
} -result {{ran 1 hit 0} 1 1}

test pool-cache-header-1 {an entry without its header line (the old format) is set aside and the deck runs again} -body {
    lassign [::shoal::test::pool::tamper header ::shoal::test::pool::old_format] stats aside same text
    list $stats $aside $same [string match "*no entry header*" $text]
} -result {{ran 1 hit 0} 1 1 1}

test pool-cache-other-key-1 {a sound entry of another deck copied under this key is set aside and the deck runs again} -body {
    set dir [::shoal::test::scratch other_key]
    set a [::shoal::test::pool::rc 1k]
    set b [::shoal::test::pool::rc 2k]
    set first [::shoal::pool::run [dict create a $a b $b] -dir $dir -workers 2]
    file copy -force [file join $dir cache [::shoal::pool::key $b]] [file join $dir cache [::shoal::pool::key $a]]
    set again [::shoal::pool::run [dict create a $a] -dir $dir -workers 1]
    list $::shoal::pool::stats [string equal [dict get $again a] [dict get $first a]] \
        [file isfile [file join $dir cache [::shoal::pool::key $a]].failed-check]
} -result {{ran 1 hit 0} 1 1}

test pool-cache-entry-1 {entry reads a sound entry and refuses one missing a measure of the deck} -body {
    set dir [::shoal::test::scratch entry]
    set key [string repeat ab 32]
    set path [::shoal::test::write [file join $dir e] [::shoal::pool::seal $key {t50 1e-9}]]
    set deck [::shoal::test::pool::rc]
    set ok [::shoal::pool::entry $path $key [::shoal::pool::measures $deck]]
    ::shoal::test::write $path [::shoal::pool::seal $key {t90 1e-9}]
    list $ok [catch {::shoal::pool::entry $path $key [::shoal::pool::measures $deck]} message] \
        [string equal $message "cache entry $path: measure t50 missing or not a number"]
} -result {{t50 1e-9} 1 1}

# Break a running batch

# An RC deck that runs for several seconds
proc ::shoal::test::pool::slow {} {
    return [string map {".tran 10p 5n" ".tran 0.1p 200n"} [rc 1k]]
}

# Processes whose command line holds the text
proc ::shoal::test::pool::processes {text} {
    set out {}
    foreach folder [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {::shoal::test::read [file join $folder cmdline]} line]} {
            continue
        }
        if {[string first $text $line] >= 0} {
            lappend out [file tail $folder]
        }
    }
    return $out
}

# Hold the lock of a folder from another process; result: its pid
proc ::shoal::test::pool::hold {dir} {
    set path [file join $dir lock]
    file mkdir $dir
    set holder [exec flock --no-fork $path sleep 30 >/dev/null 2>/dev/null &]
    for {set i 0} {$i < 50 && [free $dir]} {incr i} {
        after 50
    }
    return $holder
}

# 1 when no process holds the folder's lock
proc ::shoal::test::pool::free {dir} {
    return [expr {![catch {exec flock -n [file join $dir lock] true}]}]
}

test pool-handler-entry-1 {the cache entry can't be written: the batch ends with that error, the slow run is stopped, nothing hangs} -body {
    set dir [::shoal::test::scratch handler_entry]
    set quick [::shoal::test::pool::rc 1k]
    file mkdir [file join $dir cache [::shoal::pool::key $quick].tmp[pid]]
    set t0 [clock milliseconds]
    set rc [catch {::shoal::pool::run [dict create quick $quick slow_one [::shoal::test::pool::slow]] \
        -dir $dir -workers 2} message options]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    after 300
    list $rc [dict get $options -errorcode] [expr {$seconds < 3.0}] \
        [::shoal::test::pool::processes [file join $dir runs w1 slow_one.sp]] \
        [::shoal::test::pool::processes slow_one.sp] [::shoal::test::pool::free $dir]
} -result {1 {SHOAL POOL HANDLER} 1 {} {} 1}

test pool-handler-deck-1 {a deck deleted while it runs ends the batch with an error naming it} -body {
    set dir [::shoal::test::scratch handler_deck]
    set sp [file join $dir runs w0 gone.sp]
    after 500 [list file delete $sp]
    set rc [catch {::shoal::pool::run [dict create gone [::shoal::test::pool::slow]] -dir $dir -workers 1} \
        message options]
    list $rc [dict get $options -errorcode] [string match "*$sp was removed*" $message]
} -result {1 {SHOAL POOL HANDLER} 1}

test pool-interrupt-1 {the tclsh of a batch is killed: its ngspice runs end within 2 s and its lock is free} -body {
    set dir [::shoal::test::scratch interrupt]
    set script [::shoal::test::write [file join $dir batch.tcl] [string map \
        [list @LIB@ [::shoal::test::path lib] @DIR@ $dir @DECK@ [list [::shoal::test::pool::slow]]] {
lappend auto_path @LIB@
package require shoal
::shoal::pool::run [dict create interrupted_a @DECK@ interrupted_b [string map {1k 2k} @DECK@]] -dir @DIR@ -workers 2
}]]
    set child [exec tclsh $script >/dev/null 2>@1 &]
    set running {}
    for {set i 0} {$i < 50 && [llength $running] < 2} {incr i} {
        after 100
        set running [::shoal::test::pool::processes [file join $dir runs]]
    }
    exec kill -KILL $child
    after 2000
    list [expr {[llength $running] >= 2}] [::shoal::test::pool::processes [file join $dir runs]] \
        [::shoal::test::pool::free $dir]
} -result {1 {} 1}

test pool-runs-cleared-1 {a run clears the run folders first: a stray deck and log, and the folder of a fourth worker, are gone} -body {
    set dir [::shoal::test::scratch cleared]
    ::shoal::test::write [file join $dir runs w0 stray.sp] "* stray\n"
    ::shoal::test::write [file join $dir runs w0 stray.log] "stray\n"
    ::shoal::test::write [file join $dir runs w3 stray.sp] "* stray of a run on four workers\n"
    ::shoal::pool::run [dict create rc [::shoal::test::pool::rc 4k]] -dir $dir -workers 1
    list [file exists [file join $dir runs w0 stray.sp]] [file exists [file join $dir runs w0 stray.log]] \
        [file exists [file join $dir runs w3]] [file exists [file join $dir runs w0 .spiceinit]]
} -result {0 0 0 1}

# Lock the build folder

test pool-lock-held-1 {a folder locked by another live process: the run stops at once naming the lock and its pid} -body {
    set dir [::shoal::test::scratch locked]
    set holder [::shoal::test::pool::hold $dir]
    ::shoal::test::write [file join $dir lock] "$holder\n"
    set rc [catch {::shoal::pool::run [dict create rc [::shoal::test::pool::rc]] -dir $dir -workers 1} message options]
    exec kill $holder
    list $rc [dict get $options -errorcode] [string match "*in use by pid $holder (lock [file join $dir lock])*" $message] \
        [dict get $::shoal::pool::stats ran] [file exists [file join $dir runs]]
} -result {1 {SHOAL POOL LOCKED} 1 0 0}

test pool-lock-unknown-1 {a lock held by a process that wrote no pid: the run stops, naming the pid unknown} -body {
    set dir [::shoal::test::scratch lock_unknown]
    set holder [::shoal::test::pool::hold $dir]
    set rc [catch {::shoal::pool::run [dict create rc [::shoal::test::pool::rc]] -dir $dir -workers 1} message options]
    exec kill $holder
    list $rc [dict get $options -errorcode] [string match "*in use by pid unknown (lock *)*" $message]
} -result {1 {SHOAL POOL LOCKED} 1}

test pool-lock-stale-1 {a lock file naming an ended process, with no lock held: the run goes on and the lock is free after} -body {
    set dir [::shoal::test::scratch stale]
    set gone [exec sh -c {sh -c 'echo $$'}]
    ::shoal::test::write [file join $dir lock] "$gone\n"
    set r [::shoal::pool::run [dict create rc [::shoal::test::pool::rc 5k]] -dir $dir -workers 1]
    list [dict keys [dict get $r rc]] [::shoal::test::pool::free $dir] \
        [string trim [::shoal::test::read [file join $dir lock]]]
} -result {t50 1 {}}

test pool-lock-nested-1 {a lock this process holds nests: an inner run goes on, the outer lock stays until released} -body {
    set dir [::shoal::test::scratch nested_lock]
    ::shoal::pool::lock $dir
    ::shoal::pool::run [dict create rc [::shoal::test::pool::rc 1.5k]] -dir $dir -workers 1
    set during [list [string trim [::shoal::test::read [file join $dir lock]]] [::shoal::test::pool::free $dir]]
    ::shoal::pool::unlock $dir
    list {*}$during [::shoal::test::pool::free $dir]
} -result [list [pid] 0 1]

# Refuse a run folder that can't hold a lock

# Lock each folder in a child tclsh as the user nobody, or as this user when it is not
# root, since root writes to a read-only folder; give each {errorcode message}, or ok
proc ::shoal::test::pool::lock_as_nobody {dirs} {
    set script [::shoal::test::write [file join [::shoal::test::scratch nobody_script] lock.tcl] [join [list \
        [list lappend auto_path [::shoal::test::path lib]] {package require shoal} \
        [list foreach dir $dirs {
            if {[catch {::shoal::pool::lock $dir} message options]} {
                puts [list [dict get $options -errorcode] $message]
            } else {
                puts ok
            }
        }]] \n]]
    set command [list tclsh $script]
    if {[exec id -u] == 0} {
        set command [list setpriv --reuid=65534 --regid=65534 --clear-groups {*}$command]
    }
    return [split [string trim [exec {*}$command]] \n]
}

test pool-lock-dir-1 {a run folder that is a plain file: an error with a code naming the folder, and no lock held} -body {
    set dir [::shoal::test::scratch lock_file]
    set plain [::shoal::test::write [file join $dir plain] "a file\n"]
    set rc [catch {::shoal::pool::lock $plain} message options]
    puts "pool-lock-dir-1: $message"
    list $rc [dict get $options -errorcode] [string match "run folder $plain is a file*" $message] \
        [dict exists $::shoal::pool::locks $plain] [::shoal::test::read $plain]
} -result [list 1 {SHOAL POOL DIR} 1 0 "a file\n"]

test pool-lock-dir-2 {a run folder one and two levels under a plain file: an error with a code naming the folder and the file} -body {
    set dir [::shoal::test::scratch lock_under_file]
    set plain [::shoal::test::write [file join $dir plain] ""]
    set out {}
    foreach build [list [file join $plain build] [file join $plain a build]] {
        set rc [catch {::shoal::pool::lock $build} message options]
        puts "pool-lock-dir-2: $message"
        lappend out $rc [dict get $options -errorcode] [string match "run folder $build can't be made, since $plain is a file*" $message]
    }
    set out
} -result {1 {SHOAL POOL DIR} 1 1 {SHOAL POOL DIR} 1}

test pool-lock-dir-3 {a lock path that is a folder: an error with a code naming the lock, the lock left free, a batch starts no ngspice} -body {
    set dir [::shoal::test::scratch lock_folder]
    file mkdir [file join $dir lock]
    set rc [catch {::shoal::pool::lock $dir} message options]
    puts "pool-lock-dir-3: $message"
    set batch [catch {::shoal::pool::run [dict create rc [::shoal::test::pool::rc 6k]] -dir $dir -workers 1} - batch_options]
    list $rc [dict get $options -errorcode] [string match "run folder $dir: its lock [file join $dir lock] is not a plain file*" $message] \
        [dict exists $::shoal::pool::locks $dir] [::shoal::test::pool::free $dir] \
        $batch [dict get $batch_options -errorcode] [file exists [file join $dir runs]]
} -result {1 {SHOAL POOL DIR} 1 0 1 1 {SHOAL POOL DIR} 0}

test pool-lock-dir-4 {as a user other than root: a run folder under a read-only folder, a read-only run folder and a read-only lock file are errors with a code naming each} -body {
    set dir [::shoal::test::scratch lock_read_only]
    set readonly [file join $dir readonly]
    file mkdir $readonly
    set open [file join $dir open]
    file mkdir $open
    ::shoal::test::write [file join $open lock] ""
    file attributes $readonly -permissions 0555
    file attributes $open -permissions 0777
    file attributes [file join $open lock] -permissions 0444
    set out {}
    foreach line [::shoal::test::pool::lock_as_nobody [list [file join $readonly build] $readonly $open]] {
        puts "pool-lock-dir-4: $line"
        lassign $line code message
        lappend out $code [regsub -all -- "$dir/" [lindex [split $message :] 0] {}]
    }
    set out
} -result {{SHOAL POOL DIR} {run folder readonly/build can't be made, since readonly is not writable} {SHOAL POOL DIR} {run folder readonly is not writable} {SHOAL POOL DIR} {run folder open}}

# Read the ngspice version

test pool-version-fails-1 {an ngspice whose -v exits 1 is an error naming the command} -setup {
    set fake [::shoal::test::write [file join [::shoal::test::scratch fake] ngspice] "#!/bin/sh\necho 'ngspice-45 broken' >&2\nexit 1\n"]
    file attributes $fake -permissions 0755
    set ::shoal::pool::ngspice $fake
} -body {
    ::shoal::pool::version
} -cleanup {
    set ::shoal::pool::ngspice ngspice
} -returnCodes error -errorCode {SHOAL POOL NGSPICE} -match glob -result "*/ngspice -v failed: *broken*"

test pool-version-stderr-1 {the version line printed on stderr alone is still read} -setup {
    set fake [::shoal::test::write [file join [::shoal::test::scratch fake_stderr] ngspice] "#!/bin/sh\necho '** ngspice-45 : Circuit level simulation program' >&2\n"]
    file attributes $fake -permissions 0755
    set ::shoal::pool::ngspice $fake
} -body {
    ::shoal::pool::version
} -cleanup {
    set ::shoal::pool::ngspice ngspice
} -result {** ngspice-45 : Circuit level simulation program}

test pool-version-none-1 {an ngspice -v with no version line is an error} -setup {
    set fake [::shoal::test::write [file join [::shoal::test::scratch fake_none] ngspice] "#!/bin/sh\necho hello\n"]
    file attributes $fake -permissions 0755
    set ::shoal::pool::ngspice $fake
} -body {
    ::shoal::pool::version
} -cleanup {
    set ::shoal::pool::ngspice ngspice
} -returnCodes error -match glob -result "*printed no version line*"

# Keep file digests

test pool-digest-memo-1 {a file changed in the same second it was hashed is hashed again: the digest follows the bytes} -body {
    set path [::shoal::test::write [file join [::shoal::test::scratch memo] f.txt] "0.033\n"]
    set a [::shoal::pool::digest $path]
    ::shoal::test::write $path "0.034\n"
    set b [::shoal::pool::digest $path]
    list [string equal $a $b] [string equal $b [::sha2::sha256 -hex "0.034\n"]]
} -result {0 1}

test pool-digest-memo-2 {a kit file older than its hash is taken from the memo (the same digest, no new hash)} -body {
    set path [file join $::shoal::test::pool::models cornerMOSlv.lib]
    set a [::shoal::pool::digest $path]
    set hashed [lindex [dict get $::shoal::pool::digests $path] 1]
    set b [::shoal::pool::digest $path]
    list [string equal $a $b] [expr {[lindex [dict get $::shoal::pool::digests $path] 1] == $hashed}]
} -result {1 1}

# The memo holds {signature hashed sum}. A file whose mtime lies in the second of its hash may
# have been rewritten after the hash within that second, at the same size. Any write sets a
# Linux ctime to now, so that a real rewrite also fails the ctime check; the mtime check alone
# matters where ctime does not follow the bytes. The test sets the file's mtime 100 s ahead,
# which leaves its ctime (now) before it, and then writes the memo's hash second by hand: at
# the mtime's second the memo's sum, one of other bytes, must be dropped, and one second later
# it is kept, which shows that the signature still matches.
test pool-digest-memo-3 {a file whose mtime lies in the second of its hash is hashed again though its ctime lies before: the digest follows the bytes} -body {
    set path [::shoal::test::write [file join [::shoal::test::scratch memo] f.txt] "0.033\n"]
    set future [expr {[clock seconds] + 100}]
    file mtime $path $future
    set sum [::shoal::pool::digest $path]
    set signature [lindex [dict get $::shoal::pool::digests $path] 0]
    file stat $path st
    set out [list [expr {$st(ctime) < $future}] [expr {$st(mtime) == $future}]]
    # The digest of other bytes of the same size
    set stale [::sha2::sha256 -hex "0.034\n"]
    foreach hashed [list $future [expr {$future + 1}]] {
        dict set ::shoal::pool::digests $path [list $signature $hashed $stale]
        set now [::shoal::pool::digest $path]
        lappend out [expr {$now eq $sum ? "hashed again" : $now eq $stale ? "memo" : "other"}]
    }
    set out
} -result {1 1 {hashed again} memo}

test pool-opt-odd-1 {-label with no value is an error naming the command, not an empty label} -body {
    ::shoal::pool::run [dict create rc [::shoal::test::pool::rc]] -label
} -returnCodes error -errorCode {SHOAL USAGE ODD} -match glob -result {shoal::pool::run: options come in -key value pairs*}

# Check options

test pool-workers-omp-1 {the default worker count ignores OMP_NUM_THREADS=1, which every batch sets} -setup {
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
} -body {
    expr {[::shoal::pool::workers] == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    unset -nocomplain ::env(OMP_NUM_THREADS)
    array set ::env $saved
} -result 1

test pool-opt-workers-0 {-workers 0 is an error naming the value} -body {
    ::shoal::pool::run [dict create rc [::shoal::test::pool::rc]] -workers 0 -dir [::shoal::test::scratch opt]
} -returnCodes error -match glob -result {*-workers is '0'*}

test pool-opt-workers-x {-workers x is an error naming the value} -body {
    ::shoal::pool::run [dict create rc [::shoal::test::pool::rc]] -workers x -dir [::shoal::test::scratch opt]
} -returnCodes error -match glob -result {*-workers is 'x'*}

test pool-opt-workers-frac {-workers 1.5 is an error naming the value} -body {
    ::shoal::pool::run [dict create rc [::shoal::test::pool::rc]] -workers 1.5 -dir [::shoal::test::scratch opt]
} -returnCodes error -match glob -result {*-workers is '1.5'*}

test pool-opt-unknown-1 {an unknown option is an error naming it} -body {
    ::shoal::pool::run [dict create rc [::shoal::test::pool::rc]] -threads 2
} -returnCodes error -match glob -result {*unknown option '-threads'*}

test pool-opt-name-slash-1 {a job name with a '/' is an error naming it, and starts no ngspice} -body {
    set dir [::shoal::test::scratch slash]
    set rc [catch {::shoal::pool::run [dict create ../escape [::shoal::test::pool::rc]] -dir $dir -workers 1} msg]
    list $rc [string match "*job name '../escape'*" $msg] [dict get $::shoal::pool::stats ran] \
        [file exists [file join $dir runs]]
} -result {1 1 0 0}

test pool-opt-name-empty-1 {an empty job name is an error} -body {
    ::shoal::pool::run [dict create {} [::shoal::test::pool::rc]] -dir [::shoal::test::scratch empty] -workers 1
} -returnCodes error -match glob -result {*job name ''*}

# Parse written logs

namespace eval ::shoal::test::pool {
    variable pdeck "* two measures\n.meas tran T50 when v(out)=0.5 rise=1\n.meas tran t90 when v(out)=0.9 rise=1\n.end\n"
}

proc ::shoal::test::pool::log {text} {
    return [::shoal::test::write [file join [::shoal::test::scratch log] run.log] $text]
}

test pool-parse-1 {a log with both measures gives them (names in lower case, as ngspice prints)} -body {
    ::shoal::pool::parse $::shoal::test::pool::pdeck \
        [::shoal::test::pool::log "  Measurements for Transient Analysis\n\nt50                 =   1.74357e-09\nt90                 =   3.30e-09\n"] 0
} -result {t50 1.74357e-09 t90 3.30e-09}

test pool-parse-missing-1 {a log without one measure is an error naming it} -body {
    ::shoal::pool::parse $::shoal::test::pool::pdeck \
        [::shoal::test::pool::log "t50                 =   1.74357e-09\n"] 0
} -returnCodes error -result {measure t90 has no value in the log}

test pool-parse-failed-1 {a log with a 'failed!' line is an error quoting it} -body {
    ::shoal::pool::parse $::shoal::test::pool::pdeck [::shoal::test::pool::log \
        "t50                 =   1.74357e-09\n .meas tran t90 when v(out)=0.9 rise=1 failed!\nt90 = 3e-9\n"] 0
} -returnCodes error -match glob -result {ngspice: .meas tran t90 when v(out)=0.9 rise=1 failed!}

test pool-parse-status-1 {a non-zero exit status is an error naming it, even with every measure in the log} -body {
    ::shoal::pool::parse $::shoal::test::pool::pdeck \
        [::shoal::test::pool::log "t50 = 1.74357e-09\nt90 = 3.30e-09\n"] 1
} -returnCodes error -result {ngspice exited with status 1}

test pool-parse-error-line-1 {a log with an 'Error:' line is an error quoting it} -body {
    ::shoal::pool::parse $::shoal::test::pool::pdeck [::shoal::test::pool::log \
        "Error: measure  t90  when(WHEN) : out of interval\nt50 = 1.74357e-09\nt90 = 3.30e-09\n"] 0
} -returnCodes error -match glob -result {ngspice: Error: measure*}

test pool-parse-garbled-1 {a measure whose value is not a number is an error naming it} -body {
    ::shoal::pool::parse $::shoal::test::pool::pdeck \
        [::shoal::test::pool::log "t50 = 1.74357e-09\nt90 = nan(ind)\n"] 0
} -returnCodes error -result {measure t90 has no value in the log}

test pool-parse-nolog-1 {no log written is an error} -body {
    ::shoal::pool::parse $::shoal::test::pool::pdeck [file join [::shoal::test::tmpdir] no_such.log] 0
} -returnCodes error -match glob -result {*no log*}

# Field solves

namespace eval ::shoal::test::pool {
    variable stack [::shoal::stack::load]
}

proc ::shoal::test::pool::solve_job {args} {
    variable stack
    set matrix 0
    if {[dict exists $args -matrix]} {
        set matrix [dict get $args -matrix]
        dict unset args -matrix
    }
    return [dict create section [::shoal::fd::cross_section $stack Metal2 {*}$args] \
                refine 1 cells $::shoal::fd::cells matrix $matrix]
}

test pool-solve-key-1 {only one dielectric's ER changes (4.1 to 4.2): the solve key changes} -body {
    set job [::shoal::test::pool::solve_job]
    set other $job
    set dielectrics [dict get $job section dielectrics]
    lset dielectrics 1 2 4.2
    dict set other section dielectrics $dielectrics
    puts "pool-solve-key-1: dielectric 2 of [llength $dielectrics] at ER 4.1 and 4.2"
    expr {[::shoal::pool::solve_key $job] ne [::shoal::pool::solve_key $other]}
} -result 1

test pool-solve-key-2 {only one dielectric boundary moves by 1 nm: the solve key changes} -body {
    set job [::shoal::test::pool::solve_job]
    set other $job
    set dielectrics [dict get $job section dielectrics]
    lset dielectrics 1 1 [expr {[lindex $dielectrics 1 1] + 0.001}]
    lset dielectrics 2 0 [lindex $dielectrics 1 1]
    dict set other section dielectrics $dielectrics
    expr {[::shoal::pool::solve_key $job] ne [::shoal::pool::solve_key $other]}
} -result 1

test pool-solve-key-3 {the victim's offset, one wire's width, the cells and -matrix each change the key} -body {
    set base [::shoal::pool::solve_key [::shoal::test::pool::solve_job]]
    set keys [list \
        [::shoal::pool::solve_key [::shoal::test::pool::solve_job -offset 0.001]] \
        [::shoal::pool::solve_key [::shoal::test::pool::solve_job -width 0.201]] \
        [::shoal::pool::solve_key [dict replace [::shoal::test::pool::solve_job] cells 13]] \
        [::shoal::pool::solve_key [::shoal::test::pool::solve_job -matrix 1]]]
    list [lsearch -exact $keys $base] [llength [lsort -unique $keys]]
} -result {-1 4}

test pool-solve-key-4 {another solver build changes the key; two spellings of one number do not} -body {
    set job [::shoal::test::pool::solve_job]
    set base [::shoal::pool::solve_key $job]
    set spelled $job
    set box [dict get $job section box]
    lset box 2 [format %.3f [lindex $box 2]]
    dict set spelled section box $box
    rename ::shoal::fd::build ::shoal::test::pool::build
    proc ::shoal::fd::build {} {return [string repeat 0 64]}
    try {
        set rebuilt [::shoal::pool::solve_key $job]
    } finally {
        rename ::shoal::fd::build {}
        rename ::shoal::test::pool::build ::shoal::fd::build
    }
    puts "pool-solve-key-4: box bottom written [lindex $box 2] against [lindex [dict get $job section box] 2]"
    list [expr {$rebuilt ne $base}] [expr {[::shoal::pool::solve_key $spelled] eq $base}]
} -result {1 1}

test pool-solve-key-5 {a job or section with a key the solve key would not cover is refused} -body {
    set job [::shoal::test::pool::solve_job]
    set codes {}
    foreach bad [list [dict replace $job ratio 1.3] [dict remove $job cells] \
                     [dict replace $job section [dict replace [dict get $job section] walls 0]] \
                     [dict replace $job matrix maybe] {section {box}}] {
        catch {::shoal::pool::solve_key $bad} message options
        lappend codes [dict get $options -errorcode]
    }
    lsort -unique $codes
} -result {{SHOAL POOL JOB}}

test pool-solve-run-1 {a batch of solves equals direct solves, and a second run takes every one from the cache} -body {
    set dir [::shoal::test::scratch solve_run]
    set jobs [dict create]
    foreach w {0.18 0.19 0.20 0.21 0.22} {
        dict set jobs w$w [::shoal::test::pool::solve_job -width $w]
    }
    dict set jobs m [::shoal::test::pool::solve_job -left 1 -right 4 -matrix 1]
    set first [::shoal::pool::run $jobs -kind solve -dir $dir -workers 2]
    set s1 $::shoal::pool::stats
    set again [::shoal::pool::run $jobs -kind solve -dir $dir -workers 2]
    set s2 $::shoal::pool::stats
    set direct [::shoal::fd::capacitance [dict get $jobs m section] -matrix 1]
    set same 1
    foreach name {Ctot Cc_left Cc_right Cg Cg_left Cg_right} {
        if {[dict get $first m $name] != [dict get $direct $name]} {
            set same 0
        }
    }
    puts "pool-solve-run-1: 1x/4x Cg_left [dict get $first m Cg_left], Cg_right [dict get $first m Cg_right] fF/um"
    list $s1 $s2 $same [string equal $first $again] [dict keys [dict get $first w0.18]]
} -result {{ran 6 hit 0} {ran 0 hit 6} 1 1 {Ctot Cc_left Cc_right Cg unknowns}}

test pool-solve-fail-1 {a solve the solver refuses stops the batch naming its input and log and stores no entry for it} -body {
    set dir [::shoal::test::scratch solve_fail]
    set good [::shoal::test::pool::solve_job]
    set bad $good
    dict set bad section dielectrics {{0 1 4.1}}
    set rc [catch {::shoal::pool::run [dict create good $good bad $bad] -kind solve -dir $dir -workers 1} message options]
    puts "pool-solve-fail-1: $message"
    list $rc [dict get $options -errorcode] \
        [string match "field solve failed: batch */solve2.in, log */solve2.log: worker exited with status 1: dielectrics span 0..1, short of the box*" $message] \
        [lmap path [::shoal::test::cache_entries $dir] {expr {[file tail $path] eq [::shoal::pool::solve_key $good] ? "good" : "other"}}]
} -result {1 {SHOAL POOL SOLVE_FAILED} 1 good}

test pool-solve-output-1 {a worker output missing an item, garbled or with a measure that is not a number fails} -body {
    set dir [::shoal::test::scratch solve_output]
    set job [::shoal::test::pool::solve_job]
    set batch [list [list aaa one $job [::shoal::pool::solve_names $job]]]
    set out [file join $dir out]
    set log [::shoal::test::write [file join $dir log] ""]
    set messages {}
    foreach text [list {bbb {Ctot 1}} "aaa \{" {aaa {Ctot 1 Cc_left 1 Cc_right 1 Cg x unknowns 9}}] {
        ::shoal::test::write $out $text
        catch {::shoal::pool::solved $batch $out $log 0} message
        lappend messages $message
    }
    file delete $out
    catch {::shoal::pool::solved $batch $out $log 0} message
    lappend messages $message
    join $messages \n
} -match glob -result "*has no result for one\n*is not a dict of keys and measures\n*Cg of one missing or not a number\n*worker exited with status 0*"

test pool-wrapper-said-1 {a run folder that vanishes before the wrapper enters it: the shell's own words reach the progress log and the error} -body {
    set dir [::shoal::test::scratch wrapper_said]
    set job [::shoal::test::pool::solve_job]

    # Remove the run folder right after the solve input is written into it
    rename ::shoal::writefile ::shoal::writefile_kept
    proc ::shoal::writefile {path text} {
        ::shoal::writefile_kept $path $text
        if {[string match *.in $path]} {
            file delete -force [file dirname $path]
        }
    }
    set log [file join $dir progress.txt]
    set ::shoal::pool::progress [open $log w]
    try {
        set rc [catch {::shoal::pool::run [dict create one $job] -kind solve -dir $dir -workers 1} message]
    } finally {
        close $::shoal::pool::progress
        set ::shoal::pool::progress stdout
        rename ::shoal::writefile {}
        rename ::shoal::writefile_kept ::shoal::writefile
    }
    set progress [::shoal::test::read $log]
    puts "pool-wrapper-said-1: $message"
    list $rc [string match "*removed while it ran (the wrapper said: *cd*)*" $message] \
        [regexp {pool: worker 0: .*cd} $progress]
} -result {1 1 1}

test pool-solve-aside-1 {a solve cache entry that fails its check is set aside with a message that the solve runs again} -body {
    set dir [::shoal::test::scratch solve_aside]
    set job [::shoal::test::pool::solve_job]
    set good [::shoal::pool::run [dict create one $job] -kind solve -dir $dir -workers 1]
    set path [file join $dir cache [::shoal::pool::solve_key $job]]
    set text [::shoal::test::read $path]
    regsub {Ctot (\S+)} $text {Ctot 9.9} text
    ::shoal::test::write $path $text
    set log [file join $dir progress.txt]
    set ::shoal::pool::progress [open $log w]
    try {
        set again [::shoal::pool::run [dict create one $job] -kind solve -dir $dir -workers 1]
    } finally {
        close $::shoal::pool::progress
        set ::shoal::pool::progress stdout
    }
    set text [::shoal::test::read $log]
    puts "pool-solve-aside-1: [string trim $text]"
    list [string match "*the solve runs again*" $text] [string match "*deck*" $text] [string equal $good $again]
} -result {1 0 1}

cleanupTests
