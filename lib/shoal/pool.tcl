# Job pool and run cache

package require sha256

namespace eval ::shoal::pool {
    namespace export run key workers lock unlock

    # The ngspice command; tests point it elsewhere
    variable ngspice ngspice

    # Run folders' .spiceinit before "set num_threads=1"; empty means the kit's
    variable spiceinit {}

    # Counts of the last batch
    variable stats [dict create ran 0 hit 0]

    # File digests and load lists, kept for the whole process
    variable digests [dict create]
    variable loaded [dict create]
    variable version [dict create]

    # Progress lines, one per 10% of a batch
    variable progress stderr

    # Locks this process holds: folder -> depth
    variable locks [dict create]

    # State of the running batch
    variable live

    variable synopsis {shoal::pool::run JOBS ?-workers N? ?-dir DIR? ?-label TEXT? ?-kind deck|solve? ?-batch N?}
}

# Count the cores without OMP_NUM_THREADS, which nproc obeys and env sets to 1
proc ::shoal::pool::workers {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n]
        || ![string is integer -strict $n] || $n < 1} {
        set n 1
    }
    return $n
}

proc ::shoal::pool::env {} {
    ::shoal::kit::root
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
}

proc ::shoal::pool::init_text {} {
    variable spiceinit
    set path $spiceinit
    if {$path eq {}} {
        set path [::shoal::kit::spiceinit]
    }
    return "[string trimright [::shoal::readfile $path]]\nset num_threads=1\n"
}

# Expand the kit's variables as the pool's ngspice sees them, whatever the caller's PDK
proc ::shoal::pool::expand {path} {
    env
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $::env(PDK)] $path]
}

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

proc ::shoal::pool::osdi {init} {
    set files {}
    foreach line [split $init \n] {
        if {[regexp {^\s*osdi\s+['"]?([^'"]+?)['"]?\s*$} $line - path]} {
            lappend files [expand $path]
        }
    }
    return $files
}

# Find a .lib or .include file as ngspice does: absolute, else beside the including
# file, else on sourcepath.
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

# Every file a deck loads, recursively, each once. A memo holds the list with the
# digests of its files and is used only while every digest still matches.
proc ::shoal::pool::loads {text from dirs {seen {}}} {
    variable loaded
    set lines [lsearch -all -inline -regexp [split $text \n] {^\s*\.(?:[lL][iI][bB]|[iI][nN][cC])}]
    set memo [list $lines $from $dirs $seen]
    if {[dict exists $loaded $memo]} {
        lassign [dict get $loaded $memo] files sums
        set same 1
        foreach path $files sum $sums {
            if {[catch {digest $path} now] || $now ne $sum} {
                set same 0
                break
            }
        }
        if {$same} {
            return $files
        }
    }
    set files $seen
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set command [string tolower [lindex $words 0]]

        # ".lib FILE SECTION" loads a file, ".lib SECTION" opens a section of this one
        if {($command eq ".lib" && [llength $words] >= 3) || $command in {.include .inc}} {
            set name [string trim [lindex $words 1] {"'}]
            set path [resolve $name $from $dirs]
            if {$path ni $files} {
                lappend files $path
                set files [loads [::shoal::readfile $path] [list [file dirname $path]] $dirs $files]
            }
        }
    }
    set sums {}
    foreach path $files {
        lappend sums [digest $path]
    }
    dict set loaded $memo [list $files $sums]
    return $files
}

# SHA-256 of a file's bytes. A digest is reused while the file's inode, size, mtime and
# ctime are unchanged and its ctime lies in an earlier second than the hash was taken.
# A file changed within the second of hashing is hashed again on every call, since Tcl
# sees times to the second only.
proc ::shoal::pool::digest {path} {
    variable digests
    if {![file isfile $path]} {
        throw {SHOAL POOL NO_FILE} "$path: no such file to hash"
    }
    file stat $path st
    set signature [list $st(dev) $st(ino) $st(size) $st(mtime) $st(ctime)]
    if {[dict exists $digests $path]} {
        lassign [dict get $digests $path] seen hashed sum
        if {$seen eq $signature && $st(ctime) < $hashed && $st(mtime) < $hashed} {
            return $sum
        }
    }
    set hashed [clock seconds]
    set sum [::sha2::sha256 -hex -filename $path]
    dict set digests $path [list $signature $hashed $sum]
    return $sum
}

proc ::shoal::pool::version {} {
    variable ngspice
    variable version
    if {![dict exists $version $ngspice]} {
        if {[catch {exec {*}$ngspice -v 2>@1} out]} {
            throw {SHOAL POOL NGSPICE} "$ngspice -v failed: $out"
        }
        if {![regexp -line {^.*ngspice-\S+.*$} $out line]} {
            throw {SHOAL POOL NGSPICE} "$ngspice -v printed no version line: $out"
        }
        dict set version $ngspice [string trim $line]
    }
    return [dict get $version $ngspice]
}

proc ::shoal::pool::key {deck} {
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

proc ::shoal::pool::measures {deck} {
    set names {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.meas(?:ure)?\s+\S+\s+(\S+)} $line - name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Measures that a deck's control block prints only when it has them, named on a line
# "* optional measures: NAME ...". A flip-flop probe reads Q's crossing only when Q
# switched, so that a probe with no capture is a verdict and not a failed run.
proc ::shoal::pool::optional {deck} {
    set names {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\*\s*optional measures:\s*(.*)$} $line - list]} {
            foreach name $list {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                    error "optional measure '$name' is not a name of letters, digits and '_'"
                }
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# Field solves

# The key of a field solve is its complete input: every rectangle, every dielectric's
# boundaries and ER, the grid options and the digest of the solver's source. Numbers are
# written at 17 digits, so two spellings of one value give one key.
proc ::shoal::pool::solve_key {job} {
    check_solve $job
    set section [dict get $job section]
    set parts [list "shoal solve key 1" "build [::shoal::fd::build]" \
                   "options refine [dict get $job refine] cells [dict get $job cells] matrix [dict get $job matrix]" \
                   "box [exact [dict get $section box]]"]
    foreach conductor [dict get $section conductors] {
        lappend parts "conductor [lindex $conductor 0] [exact [lrange $conductor 1 end]]"
    }
    foreach dielectric [dict get $section dielectrics] {
        lappend parts "dielectric [exact $dielectric]"
    }
    return [::sha2::sha256 -hex [join $parts \n]]
}

proc ::shoal::pool::exact {numbers} {
    set out {}
    foreach number $numbers {
        if {![string is double -strict $number]} {
            throw {SHOAL POOL JOB} "field solve: '$number' is not a number"
        }
        lappend out [format %.17g $number]
    }
    return $out
}

# Refuse a solve job with a key the key would not cover
proc ::shoal::pool::check_solve {job} {
    if {[catch {dict size $job}] || [lsort [dict keys $job]] ne {cells matrix refine section}} {
        throw {SHOAL POOL JOB} "field solve job '$job' is not a dict of section, refine, cells and matrix"
    }
    set section [dict get $job section]
    if {[catch {dict size $section}] || [lsort [dict keys $section]] ne {box conductors dielectrics}} {
        throw {SHOAL POOL JOB} "field solve section has keys other than box, conductors and dielectrics"
    }
    if {![string is boolean -strict [dict get $job matrix]]} {
        throw {SHOAL POOL JOB} "field solve: matrix '[dict get $job matrix]' is not a boolean"
    }
}

proc ::shoal::pool::solve_names {job} {
    set names {Ctot Cc_left Cc_right Cg unknowns}
    if {[dict get $job matrix]} {
        lappend names Cg_left Cg_right
    }
    return $names
}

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
    foreach name [optional $deck] {
        if {[dict exists $out $name]} {
            error "measure $name is both required and optional"
        }
        set lines [regexp -all -inline -line "^[string map {. \\.} $name]\\s+=\\s+(\\S+)" $text]
        if {[llength $lines] > 2} {
            error "optional measure $name has [expr {[llength $lines] / 2}] values in the log"
        }
        if {[llength $lines]} {
            set value [lindex $lines 1]
            if {![string is double -strict $value]} {
                error "optional measure $name is '$value' in the log, not a number"
            }
            dict set out $name $value
        }
    }
    return $out
}

# Cache entries

proc ::shoal::pool::seal {key measures} {
    set body "$measures\n"
    return "shoal cache entry 2 key $key sha256 [::sha2::sha256 -hex "$key\n$body"]\n$body"
}

# The measures of a cache entry. The first line names the entry's key and the digest of
# key and body; an entry whose key, digest or measures fail is an error.
proc ::shoal::pool::entry {path key names} {
    set text [::shoal::readfile $path]
    set newline [string first \n $text]
    set head [string range $text 0 $newline-1]
    set body [string range $text $newline+1 end]
    if {$newline < 0 || ![regexp {^shoal cache entry 2 key ([0-9a-f]{64}) sha256 ([0-9a-f]{64})$} \
                              $head - named sum]} {
        throw {SHOAL POOL ENTRY} "cache entry $path: no entry header"
    }
    if {$named ne $key} {
        throw {SHOAL POOL ENTRY} "cache entry $path: made for key $named"
    }
    if {[::sha2::sha256 -hex "$key\n$body"] ne $sum} {
        throw {SHOAL POOL ENTRY} "cache entry $path: its content does not match its digest"
    }
    set measures [string trimright $body \n]
    if {[catch {dict size $measures}]} {
        throw {SHOAL POOL ENTRY} "cache entry $path: not a dict of measures"
    }
    foreach name $names {
        if {![dict exists $measures $name] || ![string is double -strict [dict get $measures $name]]} {
            throw {SHOAL POOL ENTRY} "cache entry $path: measure $name missing or not a number"
        }
    }
    return $measures
}

# Move a failed entry aside under a name that says so; it is never read again.
proc ::shoal::pool::set_aside {path why {kind deck}} {
    variable progress
    set aside $path.failed-check
    file rename -force $path $aside
    puts $progress "pool: $why; moved to $aside, the [expr {$kind eq "solve" ? "solve" : "deck"}] runs again"
}

# Build folder lock

proc ::shoal::pool::alive {pid} {
    return [expr {[string is integer -strict $pid] && [file isdirectory /proc/$pid]}]
}

# Take the lock on a build folder for this process; a second call nests. A child flock
# holds a kernel lock on the file while its cat waits on a pipe from this process, so the
# lock ends with this process however it ends, and no stale lock is ever left to judge.
proc ::shoal::pool::lock {dir} {
    variable locks
    set dir [file normalize $dir]
    if {[dict exists $locks $dir]} {
        dict set locks $dir depth [expr {[dict get $locks $dir depth] + 1}]
        return
    }
    set path [folder $dir]
    set channel [open |[list flock -n -E 75 $path -c {echo locked; exec cat >/dev/null} 2>@1] r+]
    set got [gets $channel line]
    if {$got < 0 || $line ne "locked"} {
        catch {close $channel}

        # Tell flock's own complaint from a lock that another process holds, which ends
        # flock at once with no output
        if {$got >= 0} {
            throw {SHOAL POOL DIR} "run folder $dir: flock can't take its lock $path: $line"
        }
        set holder [string trim [::shoal::readfile $path]]
        if {![alive $holder]} {
            set holder unknown
        }
        throw {SHOAL POOL LOCKED} "$dir is in use by pid $holder (lock $path); wait for that run or stop it"
    }
    if {[catch {
        set file [open $path w]
        puts $file [pid]
        close $file
    } message]} {
        catch {close $channel}
        throw {SHOAL POOL DIR} "run folder $dir: its lock $path can't be written: $message"
    }
    dict set locks $dir [dict create depth 1 channel $channel]
}

# Make a run folder and its lock file, or stop naming what is wrong. As root, file writable
# says yes to a read-only folder, so each step's own error is caught as well.
proc ::shoal::pool::folder {dir} {
    set path [file join $dir lock]
    if {[file exists $dir] && ![file isdirectory $dir]} {
        throw {SHOAL POOL DIR} "run folder $dir is a file, not a folder"
    }
    if {![file exists $dir]} {
        set parent [file dirname $dir]
        while {![file exists $parent] && [file dirname $parent] ne $parent} {
            set parent [file dirname $parent]
        }
        if {![file isdirectory $parent]} {
            throw {SHOAL POOL DIR} "run folder $dir can't be made, since $parent is a file, not a folder"
        }
        if {![file writable $parent]} {
            throw {SHOAL POOL DIR} "run folder $dir can't be made, since $parent is not writable"
        }
        if {[catch {file mkdir $dir} message]} {
            throw {SHOAL POOL DIR} "run folder $dir can't be made: $message"
        }
    }
    if {![file writable $dir]} {
        throw {SHOAL POOL DIR} "run folder $dir is not writable"
    }
    if {[file exists $path] && ![file isfile $path]} {
        throw {SHOAL POOL DIR} "run folder $dir: its lock $path is not a plain file"
    }

    # Open the lock to append, which makes it without emptying the pid of a run that holds it
    if {[catch {close [open $path a]} message]} {
        throw {SHOAL POOL DIR} "run folder $dir: its lock $path can't be written: $message"
    }
    return $path
}

proc ::shoal::pool::unlock {dir} {
    variable locks
    set dir [file normalize $dir]
    if {![dict exists $locks $dir]} {
        return
    }
    set depth [expr {[dict get $locks $dir depth] - 1}]
    if {$depth > 0} {
        dict set locks $dir depth $depth
        return
    }
    set channel [dict get $locks $dir channel]
    dict unset locks $dir

    # Empty the pid before the kernel lock ends, so no reader names this process
    set file [open [file join $dir lock] w]
    close $file
    catch {close $channel}
}

# Batches

proc ::shoal::pool::run {jobs args} {
    variable stats
    variable progress
    variable live
    variable synopsis
    set options [::shoal::options $synopsis \
                     [dict create -workers [workers] -dir [::shoal::path build] -label batch \
                          -kind deck -batch 100] $args]
    foreach option {-workers -batch} {
        set value [dict get $options $option]
        if {![::shoal::spec::whole $value] || $value < 1} {
            throw {SHOAL USAGE VALUE} "shoal::pool::run: $option is '$value', not a whole number of at least 1"
        }
    }
    set kind [dict get $options -kind]
    if {$kind ni {deck solve}} {
        throw {SHOAL USAGE VALUE} "shoal::pool::run: -kind is '$kind', not deck or solve"
    }
    set count [dict get $options -workers]
    set dir [file normalize [dict get $options -dir]]
    set label [dict get $options -label]
    env
    set stats [dict create ran 0 hit 0]

    # Check the job names
    dict for {name job} $jobs {
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            throw {SHOAL POOL JOB_NAME} "shoal::pool::run: job name '$name' has a character outside \[A-Za-z0-9_.-\]"
        }
    }

    lock $dir
    try {
        # Read hits, queue each missing key once
        set results [dict create]
        set items {}
        set waiting [dict create]
        dict for {name job} $jobs {
            if {$kind eq "deck"} {
                set key [key $job]
                set names [measures $job]
            } else {
                set key [solve_key $job]
                set names [solve_names $job]
            }
            set path [file join $dir cache $key]
            if {[file isfile $path]} {
                if {![catch {entry $path $key $names} measures]} {
                    dict set results $name $measures
                    dict incr stats hit
                    continue
                }
                set_aside $path $measures $kind
            }
            if {[dict exists $waiting $key]} {
                dict lappend waiting $key $name
            } else {
                dict set waiting $key [list $name]
                lappend items [list $key $name $job $names]
            }
        }

        # Group the misses into runs, one deck or a batch of solves each. A small batch
        # is cut finer, so that every worker gets about four runs.
        set size 1
        if {$kind eq "solve"} {
            set share [expr {int(ceil([llength $items] / (4.0 * $count)))}]
            set size [expr {max(1, min([dict get $options -batch], $share))}]
        }
        set queue {}
        for {set i 0} {$i < [llength $items]} {incr i $size} {
            lappend queue [lrange $items $i [expr {$i + $size - 1}]]
        }

        if {[llength $queue]} {
            # Clear the run folders
            set init [init_text]
            set free {}
            file delete -force [file join $dir runs]
            for {set w 0} {$w < $count} {incr w} {
                set folder [file join $dir runs w$w]
                file mkdir $folder
                ::shoal::writefile [file join $folder .spiceinit] $init
                lappend free $w
            }
            file mkdir [file join $dir cache]
            set live [dict create dir $dir kind $kind free $free running [dict create] done 0 \
                          total [llength $items] failed {} error {} finished {} next 10 serial 0]

            # Keep every worker busy until the queue is empty
            try {
                while {[llength $queue] || [dict size [dict get $live running]]} {
                    while {[llength $queue] && [llength [dict get $live free]]
                           && ![llength [dict get $live failed]] && [dict get $live error] eq {}} {
                        set queue [lassign $queue batch]
                        start $batch
                    }
                    if {[dict size [dict get $live running]] == 0} {
                        break
                    }
                    vwait ::shoal::pool::live
                    if {[dict get $live error] ne {}} {
                        break
                    }
                    set percent [expr {100 * [dict get $live done] / [dict get $live total]}]
                    if {$percent >= [dict get $live next]} {
                        puts $progress "pool: $label: [dict get $live done]/[dict get $live total]\
                            [expr {$kind eq "deck" ? "runs" : "solves"}], [dict get $stats hit] cached"
                        dict set live next [expr {($percent / 10 + 1) * 10}]
                    }
                }
            } finally {
                stop_all
            }

            # Report the first failure
            if {[dict get $live error] ne {}} {
                return -code error -errorcode {SHOAL POOL HANDLER} \
                    "pool: $label stopped: [dict get $live error]"
            }
            set failed [dict get $live failed]
            if {[llength $failed]} {
                lassign [lindex $failed 0] input log message
                set more [expr {[llength $failed] > 1 ? " ([llength $failed] runs failed)" : ""}]
                if {$kind eq "deck"} {
                    return -code error -errorcode {SHOAL POOL RUN_FAILED} \
                        "ngspice run failed: deck $input, log $log: $message$more"
                }
                return -code error -errorcode {SHOAL POOL SOLVE_FAILED} \
                    "field solve failed: batch $input, log $log: $message$more"
            }
            foreach job [dict get $live finished] {
                lassign $job key measures
                foreach name [dict get $waiting $key] {
                    dict set results $name $measures
                }
            }
        }

        # Return results in the batch's order
        set out [dict create]
        foreach name [dict keys $jobs] {
            dict set out $name [dict get $results $name]
        }
        return $out
    } finally {
        unlock $dir
    }
}

# A shell waits for the run so that the pipe ends when the run does (ngspice -o closes its
# own output early). The shell's stdin is a pipe from this process: when this process
# ends, however it ends, the pipe closes and the shell's watcher kills the run.
set ::shoal::pool::wrapper {
cd "$1" || exit 125
out=$2
shift 2
exec 3<&0
"$@" </dev/null >"$out" 2>&1 &
run=$!
echo "pid $run"
( while read -r line; do :; done; kill $run 2>/dev/null ) <&3 >/dev/null 2>&1 &
watch=$!
wait $run
status=$?
kill $watch 2>/dev/null
echo "status $status"
}

# The field solve worker, run by this tclsh
set ::shoal::pool::solver [file join [file dirname [file normalize [info script]]] solve_worker.tcl]

proc ::shoal::pool::start {batch} {
    variable live
    variable ngspice
    variable stats
    variable wrapper
    variable solver
    set dir [dict get $live dir]
    set free [dict get $live free]
    dict set live free [lrange $free 1 end]
    set w [lindex $free 0]
    set folder [file join $dir runs w$w]

    # Write the run's input
    if {[dict get $live kind] eq "deck"} {
        lassign [lindex $batch 0] key name deck
        set input [file join $folder $name.sp]
        set log [file join $folder $name.log]
        ::shoal::writefile $input $deck
        set command [list $folder /dev/null $ngspice -b -o $name.log $name.sp]
    } else {
        dict incr live serial
        set name solve[dict get $live serial]
        set input [file join $folder $name.in]
        set log [file join $folder $name.log]
        set text {}
        foreach item $batch {
            lassign $item key - job
            lappend text $key $job
        }
        ::shoal::writefile $input $text
        file delete -force [file join $folder $name.out]
        set command [list $folder $name.log [info nameofexecutable] $solver $name.in $name.out]
    }
    file delete -force $log

    # Start it under the wrapper
    set channel [open |[list sh -c $wrapper sh {*}$command 2>@1] r+]
    fconfigure $channel -blocking 0 -buffering line
    set run [dict create worker $w batch $batch input $input log $log \
                 output [file rootname $input].out pid {} status {} said {}]
    dict set live running $channel $run
    fileevent $channel readable [list ::shoal::pool::finish $channel]
    dict incr stats ran [llength $batch]
}

# Any error here ends the batch: it is recorded, and the loop in run stops the others.
proc ::shoal::pool::finish {channel} {
    variable live
    try {
        collect $channel
    } on error {message} {
        dict set live error $message
        if {[dict exists $live running $channel]} {
            close_run $channel
        }
    }
}

proc ::shoal::pool::collect {channel} {
    variable live
    variable progress
    while {[gets $channel line] >= 0} {
        if {[regexp {^pid (\d+)$} $line - pid]} {
            dict set live running $channel pid $pid
        } elseif {[regexp {^status (\d+)$} $line - status]} {
            dict set live running $channel status $status
        } elseif {[string trim $line] ne ""} {
            # Keep what the wrapper's shell says on its own, such as a run folder it can't enter
            dict set live running $channel said [list {*}[dict get $live running $channel said] $line]
        }
    }
    if {![eof $channel]} {
        return
    }
    set run [dict get $live running $channel]
    close_run $channel
    set status [dict get $run status]
    if {$status eq {}} {
        set status -1
    }
    set said {}
    if {[llength [dict get $run said]]} {
        set said " (the wrapper said: [join [dict get $run said] { }])"
        puts $progress "pool: worker [dict get $run worker]: [join [dict get $run said] { }]"
    }
    set batch [dict get $run batch]
    if {![file isfile [dict get $run input]]} {
        error "input [dict get $run input] was removed while it ran$said"
    }

    # Read the measures of each item
    if {[dict get $live kind] eq "deck"} {
        set failure [catch {
            lassign [lindex $batch 0] key - deck
            list $key [parse $deck [dict get $run log] $status]
        } found]
    } else {
        set failure [catch {solved $batch [dict get $run output] [dict get $run log] $status} found]
    }
    if {$failure} {
        dict lappend live failed [list [dict get $run input] [dict get $run log] $found$said]
    } else {
        foreach {key measures} $found {
            ::shoal::writefile [file join [dict get $live dir] cache $key] [seal $key $measures]
            dict lappend live finished [list $key $measures]
        }
        file delete -force [dict get $run input] [dict get $run log] [dict get $run output]
    }
    dict incr live done [llength $batch]
}

# The measures of a solve batch, every item's and nothing else
proc ::shoal::pool::solved {batch output log status} {
    if {$status != 0 || ![file isfile $output]} {
        set lines [split [string trim [expr {[file isfile $log] ? [::shoal::readfile $log] : "no log written"}]] \n]
        set first [lsearch -inline -regexp $lines {\S}]
        error "worker exited with status $status: $first"
    }
    set text [::shoal::readfile $output]
    if {[catch {dict size $text}]} {
        error "output $output is not a dict of keys and measures"
    }
    set found {}
    foreach item $batch {
        lassign $item key name - names
        if {![dict exists $text $key]} {
            error "output $output has no result for $name"
        }
        set measures [dict get $text $key]
        foreach measure $names {
            if {[catch {dict get $measures $measure} value] || ![string is double -strict $value]} {
                error "output $output: $measure of $name missing or not a number"
            }
        }
        lappend found $key $measures
    }
    return $found
}

# Close one run's pipe and free its worker. The shell has ended by now, or ends as its
# stdin closes, so the close does not wait on a running process.
proc ::shoal::pool::close_run {channel} {
    variable live
    set run [dict get $live running $channel]
    dict unset live running $channel
    dict lappend live free [dict get $run worker]
    if {[dict get $run status] eq {}} {
        terminate [dict get $run pid] [pid $channel]
    }
    catch {close $channel write}
    fconfigure $channel -blocking 1
    catch {close $channel}
}

proc ::shoal::pool::terminate {args} {
    set pids {}
    foreach pid $args {
        if {[string is integer -strict $pid]} {
            lappend pids $pid
        }
    }
    if {[llength $pids]} {
        catch {exec kill {*}$pids 2>/dev/null}
    }
}

# Stop every run still going: its process is killed and its pipe closed.
proc ::shoal::pool::stop_all {} {
    variable live
    foreach channel [dict keys [dict get $live running]] {
        fileevent $channel readable {}
        close_run $channel
    }
}
