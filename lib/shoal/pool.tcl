# pool.tcl -- the job pool and run cache (architecture, part 6).
#
# shoal::pool::run takes a batch of ngspice decks and keeps up to -workers ngspice
# processes busy, one run folder per worker (DIR/runs/wK) holding the kit's
# .spiceinit plus "set num_threads=1", with OMP_NUM_THREADS=1. Each run's measures
# are cached in DIR/cache/KEY, KEY = SHA-256 of the deck text, the bytes of every
# file it loads (through .lib, .include and the .spiceinit's sourcepath), the bytes
# of every osdi file the .spiceinit loads, the .spiceinit text, the ngspice version
# line and PDK_ROOT/PDK (DR-8). Only complete successful runs are stored, written
# to a temporary name and renamed. A failed run (ngspice error, non-zero exit, a
# failed or missing .meas) is an error naming the deck and its log, never a default.

package require sha256

namespace eval ::shoal::pool {
    namespace export run key workers
    # The ngspice command; tests point it elsewhere.
    variable ngspice ngspice
    # The .spiceinit copied into each run folder, before "set num_threads=1";
    # empty: the kit's.
    variable spiceinit {}
    # Counts of the last batch: ngspice processes started, cache hits.
    variable stats [dict create ran 0 hit 0]
    # Per-batch memo of file digests (path -> SHA-256) and of the files a text loads,
    # emptied at the start and end of a batch.
    variable digests [dict create]
    variable version [dict create]
    # 1 while a batch runs: only then are the digests memoised.
    variable inbatch 0
    # Channel of the progress lines (one per 10% of a batch).
    variable progress stderr
    # State of a running batch.
    variable live
}

# ::shoal::pool::workers -- the default worker count: the machine's cores, at least 1.
proc ::shoal::pool::workers {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} {
        set n 1
    }
    return $n
}

# ::shoal::pool::env -- set PDK for the kit's .spiceinit; check PDK_ROOT.
proc ::shoal::pool::env {} {
    ::shoal::kit::root
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
}

# ::shoal::pool::init_text -- the text of a run folder's .spiceinit.
proc ::shoal::pool::init_text {} {
    variable spiceinit
    set path $spiceinit
    if {$path eq {}} {
        set path [::shoal::kit::spiceinit]
    }
    return "[string trimright [::shoal::readfile $path]]\nset num_threads=1\n"
}

# ::shoal::pool::expand -- expand $PDK_ROOT and $PDK in a path of the .spiceinit.
proc ::shoal::pool::expand {path} {
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] $path]
}

# ::shoal::pool::sourcepath -- the folders a .spiceinit adds to sourcepath.
proc ::shoal::pool::sourcepath {init} {
    set dirs {}
    foreach line [split $init \n] {
        if {[regexp {^\s*setcs\s+sourcepath\s*=\s*\((.*)\)} $line - list]} {
            foreach word [regexp -all -inline {\S+} $list] {
                if {$word ne {$sourcepath}} {
                    lappend dirs [expand $word]
                }
            }
        }
    }
    return $dirs
}

# ::shoal::pool::osdi -- the OSDI files a .spiceinit loads.
proc ::shoal::pool::osdi {init} {
    set files {}
    foreach line [split $init \n] {
        if {[regexp {^\s*osdi\s+['"]?([^'"]+?)['"]?\s*$} $line - path]} {
            lappend files [expand $path]
        }
    }
    return $files
}

# ::shoal::pool::resolve -- the file a .lib or .include names, as ngspice finds it:
# absolute; else beside the including file; else in sourcepath.
proc ::shoal::pool::resolve {name from dirs} {
    if {[file pathtype $name] eq "absolute"} {
        if {[file isfile $name]} {
            return [file normalize $name]
        }
    } else {
        foreach dir [list {*}$from {*}$dirs] {
            set path [file join $dir $name]
            if {[file isfile $path]} {
                return [file normalize $path]
            }
        }
    }
    error "$name: not found beside the deck or in sourcepath ([join $dirs {, }])"
}

# ::shoal::pool::loads -- every file a deck loads, recursively, each once.
#   text: deck text; from: folders beside it (empty for a deck); dirs: sourcepath
#   seen: files already found (recursion)
proc ::shoal::pool::loads {text from dirs {seen {}}} {
    variable digests
    # Within a batch, the files a text loads follow from its .lib and .include lines.
    set lines [lsearch -all -inline -regexp [split $text \n] {^\s*\.(?:[lL][iI][bB]|[iI][nN][cC])}]
    set memo [list loads $lines $from $dirs $seen]
    if {[dict exists $digests $memo]} {
        return [dict get $digests $memo]
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set cmd [string tolower [lindex $words 0]]
        # ".lib FILE SECTION" loads; ".lib SECTION" opens a section of this file.
        if {($cmd eq ".lib" && [llength $words] >= 3) || $cmd in {.include .inc}} {
            set name [string trim [lindex $words 1] {"'}]
            set path [resolve $name $from $dirs]
            if {$path ni $seen} {
                lappend seen $path
                set seen [loads [::shoal::readfile $path] [list [file dirname $path]] $dirs $seen]
            }
        }
    }
    dict set digests $memo $seen
    return $seen
}

# ::shoal::pool::digest -- SHA-256 of a file's bytes (memoised within a batch).
proc ::shoal::pool::digest {path} {
    variable digests
    if {![dict exists $digests $path]} {
        if {![file isfile $path]} {
            error "$path: no such file to hash"
        }
        set line [exec sha256sum -b $path]
        dict set digests $path [lindex $line 0]
    }
    return [dict get $digests $path]
}

# ::shoal::pool::version -- the ngspice version line ("** ngspice-45 : ...").
proc ::shoal::pool::version {} {
    variable ngspice
    variable version
    if {![dict exists $version $ngspice]} {
        if {[catch {exec {*}$ngspice -v 2>@1} out]} {
            error "$ngspice -v failed: $out"
        }
        if {![regexp -line {^.*ngspice-\S+.*$} $out line]} {
            error "$ngspice -v printed no version line: $out"
        }
        dict set version $ngspice [string trim $line]
    }
    return [dict get $version $ngspice]
}

# ::shoal::pool::key -- the cache key of a deck.
#   deck: deck text
#   result: 64 hex digits
proc ::shoal::pool::key {deck} {
    variable inbatch
    variable digests
    if {!$inbatch} {
        set digests [dict create]
    }
    env
    set init [init_text]
    set dirs [sourcepath $init]
    set parts [list "shoal pool key 1" $deck $init [version] \
                   "PDK_ROOT=$::env(PDK_ROOT)" "PDK=$::env(PDK)"]
    foreach path [loads $deck {} $dirs] {
        lappend parts "load $path [digest $path]"
    }
    foreach path [osdi $init] {
        lappend parts "osdi $path [digest $path]"
    }
    return [::sha2::sha256 -hex [join $parts \n]]
}

# ::shoal::pool::measures -- the named .meas lines of a deck.
proc ::shoal::pool::measures {deck} {
    set names {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.meas(?:ure)?\s+\S+\s+(\S+)} $line - name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# ::shoal::pool::parse -- the measures of a finished run, from its log.
#   deck: deck text; log: log file; status: exit status
#   result: dict name -> value; an error naming what failed
proc ::shoal::pool::parse {deck log status} {
    if {![file isfile $log]} {
        error "no log written"
    }
    set text [::shoal::readfile $log]
    if {$status != 0} {
        error "ngspice exited with status $status"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\y} $line] || [regexp {failed!\s*$} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set out [dict create]
    foreach name [measures $deck] {
        if {![regexp -line "^[string map {. \\.} $name]\\s+=\\s+(\\S+)" $text - value]
            || ![string is double -strict $value]} {
            error "measure $name has no value in the log"
        }
        dict set out $name $value
    }
    return $out
}

# ::shoal::pool::entry -- the measures of a cache entry, checked against the deck.
#   path: the entry; deck: the deck text whose key named it
#   result: dict name -> value; an error naming the entry if it is garbled or lacks a
#           measure of the deck
proc ::shoal::pool::entry {path deck} {
    set m [::shoal::readfile $path]
    if {[catch {dict size $m}]} {
        error "cache entry $path: not a dict of measures; remove it"
    }
    foreach name [measures $deck] {
        if {![dict exists $m $name] || ![string is double -strict [dict get $m $name]]} {
            error "cache entry $path: measure $name missing or not a number; remove it"
        }
    }
    return $m
}

# ::shoal::pool::run -- run a batch of decks through the pool.
#   jobs: dict NAME -> deck text (NAME: letters, digits, '_', '-', '.')
#   -workers N: processes at once (default: cores, at least 1)
#   -dir DIR: build folder holding runs/ and cache/ (default: build/ of the project)
#   -label TEXT: name of the batch in progress lines
#   result: dict NAME -> dict of measures
proc ::shoal::pool::run {jobs args} {
    variable stats
    variable digests
    variable inbatch
    variable progress
    variable live
    set opts [dict create -workers [workers] -dir [::shoal::path build] -label batch]
    foreach {k v} $args {
        if {![dict exists $opts $k]} {
            error "shoal::pool::run: unknown option '$k' (valid: [join [dict keys $opts] {, }])"
        }
        dict set opts $k $v
    }
    set nworkers [dict get $opts -workers]
    if {![string is integer -strict $nworkers] || $nworkers < 1} {
        error "shoal::pool::run: -workers is '$nworkers', not a whole number of at least 1"
    }
    set dir [file normalize [dict get $opts -dir]]
    set label [dict get $opts -label]
    env
    set stats [dict create ran 0 hit 0]
    set digests [dict create]
    set inbatch 1
    try {
        # Keys first; hits are read back, misses queued once per key.
        set results [dict create]
        set queue {}
        set waiting [dict create]
        dict for {name deck} $jobs {
            if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
                error "shoal::pool::run: job name '$name' has a character outside \[A-Za-z0-9_.-\]"
            }
            set k [key $deck]
            set entry [file join $dir cache $k]
            if {[file isfile $entry]} {
                dict set results $name [entry $entry $deck]
                dict incr stats hit
            } elseif {[dict exists $waiting $k]} {
                dict lappend waiting $k $name
            } else {
                dict set waiting $k [list $name]
                lappend queue [list $k $name $deck]
            }
        }
        if {[llength $queue]} {
            set init [init_text]
            for {set w 0} {$w < $nworkers} {incr w} {
                file mkdir [file join $dir runs w$w]
                ::shoal::writefile [file join $dir runs w$w .spiceinit] $init
            }
            file mkdir [file join $dir cache]
            set free {}
            for {set w 0} {$w < $nworkers} {incr w} {
                lappend free $w
            }
            set live [dict create free $free running 0 done 0 total [llength $queue] \
                          failed {} finished {} next 10]
            while {[llength $queue] || [dict get $live running]} {
                while {[llength $queue] && [llength [dict get $live free]]
                       && ![llength [dict get $live failed]]} {
                    set queue [lassign $queue job]
                    start $dir $job
                }
                if {[dict get $live running] == 0} {
                    break
                }
                vwait ::shoal::pool::live
                set pct [expr {100 * [dict get $live done] / [dict get $live total]}]
                if {$pct >= [dict get $live next]} {
                    puts $progress "pool: $label: [dict get $live done]/[dict get $live total] runs,\
                        [dict get $stats hit] cached"
                    dict set live next [expr {($pct / 10 + 1) * 10}]
                }
            }
            set failed [dict get $live failed]
            if {[llength $failed]} {
                lassign [lindex $failed 0] deck log msg
                set more [expr {[llength $failed] > 1 ? " ([llength $failed] runs failed)" : ""}]
                error "ngspice run failed: deck $deck, log $log: $msg$more"
            }
            foreach job [dict get $live finished] {
                lassign $job k measures
                foreach name [dict get $waiting $k] {
                    dict set results $name $measures
                }
            }
        }
        # Results in the order of the batch.
        set out [dict create]
        foreach name [dict keys $jobs] {
            dict set out $name [dict get $results $name]
        }
        return $out
    } finally {
        set digests [dict create]
        set inbatch 0
    }
}

# ::shoal::pool::start -- start one ngspice run in a free worker's folder.
proc ::shoal::pool::start {dir job} {
    variable live
    variable ngspice
    variable stats
    lassign $job k name deck
    set free [dict get $live free]
    dict set live free [lrange $free 1 end]
    set w [lindex $free 0]
    set wdir [file join $dir runs w$w]
    set sp [file join $wdir $name.sp]
    set log [file join $wdir $name.log]
    ::shoal::writefile $sp $deck
    file delete -force $log
    set cmd [list sh -c {cd "$1" && exec "$2" -b -o "$3" "$4" 2>&1} sh $wdir $ngspice $name.log $name.sp]
    set chan [open |$cmd r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ::shoal::pool::finish $chan $w $k $sp $log \
                                  [file join $dir cache $k]]
    dict incr live running
    dict incr stats ran
}

# ::shoal::pool::finish -- collect a finished run: parse, cache or record the failure.
proc ::shoal::pool::finish {chan w k sp log entry} {
    variable live
    read $chan
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } elseif {[lindex $code 0] ne "NONE"} {
            set status -1
        }
    }
    set deck [::shoal::readfile $sp]
    if {[catch {parse $deck $log $status} measures]} {
        dict lappend live failed [list $sp $log $measures]
    } else {
        ::shoal::writefile $entry $measures
        dict lappend live finished [list $k $measures]
        file delete -force $sp $log
    }
    dict incr live running -1
    dict incr live done
    dict lappend live free $w
}
