set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set files [lsort [glob -nocomplain -directory [file join $here tcl] $pattern.test]]
if {![llength $files]} {
    puts stderr "all.tcl: no test files match $pattern"
    exit 1
}

# slowest first, so that the quick files fill the gaps at the end
set slow {char gating search constraints models confirm flow pool libread extract spice loops discover}
set queue {}
foreach name $slow {
    set file [file join $here tcl $name.test]
    if {$file in $files} {
        lappend queue $file
    }
}
foreach file $files {
    if {$file ni $queue} {
        lappend queue $file
    }
}

# EPOCHARC_TEST_JOBS overrides the core count
if {[info exists env(EPOCHARC_TEST_JOBS)] && $env(EPOCHARC_TEST_JOBS) ne ""} {
    set jobs $env(EPOCHARC_TEST_JOBS)
} elseif {[catch {exec nproc} jobs]} {
    puts stderr "all.tcl: nproc failed: $jobs"
    exit 1
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "all.tcl: the job count '$jobs' is not a positive integer"
    exit 1
}

# known misses: a test name, then its reason
set known [dict create]
set known_path [file join $here known_misses]
if {[file exists $known_path]} {
    set channel [open $known_path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set known [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
    }
    close $channel
}

# ngspice takes its thread count from its own num_threads, so a deck that
# does not set it runs a second thread whatever OMP_NUM_THREADS says. The
# passive wait policy keeps that thread from spinning on a shared core.
set env(OMP_NUM_THREADS) 1
set env(OMP_WAIT_POLICY) passive

# Model wrappers are shared by every file, because each one is checked
# against the kit's full section, which takes about ten seconds. A wrapper
# is written under a name of its own and renamed into place once checked.
if {![info exists env(EPOCHARC_MODELS)] || $env(EPOCHARC_MODELS) eq ""} {
    set env(EPOCHARC_MODELS) [file join $root build tests model_wrappers]
}

# dfrtp_1's wrapper is made before the files start, so that the first
# files do not each make it at once
set wrapper_script {
    lappend auto_path [file join [lindex $argv 0] tcl]
    package require epocharc
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
    define_cell sky130_fd_sc_hd__dfrtp_1 -netlist [file join [lindex $argv 0] netlists sky130_fd_sc_hd__dfrtp_1.spice]
    ::epocharc::models::wrapper $::epocharc::kit \
        [::epocharc::models::cell_devices [::epocharc::require_cell tests sky130_fd_sc_hd__dfrtp_1]]
}
set env(EPOCHARC_BUILD) [file join $root build tests wrapper build]
file mkdir $env(EPOCHARC_BUILD)
set wrapper_path [file join $env(EPOCHARC_BUILD) wrapper.tcl]
set channel [open $wrapper_path w]
puts $channel $wrapper_script
close $channel
if {[catch {exec [info nameofexecutable] $wrapper_path $root 2>@1} message]} {
    puts stderr "all.tcl: the model wrapper could not be made: $message"
    exit 1
}

set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set bad {}
set missed {}
set running [dict create]
set output [dict create]
set seconds [dict create]
set started [clock milliseconds]

# Every file runs in a folder of its own under build/tests, with its own
# build folder there, because files that run at once would otherwise write
# over each other's decks, caches and tcltest scratch files.
proc launch {file} {
    global root env running output
    set name [file tail $file]
    set folder [file join $root build tests [file rootname $name]]
    file mkdir [file join $folder build]
    set env(EPOCHARC_BUILD) [file join $folder build]
    set saved [pwd]
    cd $folder
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    cd $saved
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel]
    dict set running $name [clock milliseconds]
    dict set output $name ""
}

proc collect {name channel} {
    global running output seconds
    dict append output $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set seconds $name [expr {([clock milliseconds] - [dict get $running $name]) / 1000.0}]
    dict unset running $name
    puts [string trimright [dict get $output $name]]
    flush stdout
    judge $name $status [dict get $output $name]
    set ::finished $name
}

proc judge {name status text} {
    global known totals bad missed
    set summary ""
    set failures {}
    foreach line [split $text \n] {
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total passed skipped failed]} {
            set summary [list $total $passed $skipped $failed]
        }
        if {[regexp {^==== (\S+) .* FAILED$} $line -> test_name]} {
            lappend failures $test_name
        }
    }

    # a file with no summary line ran short, whatever it exited with
    if {$status || $summary eq ""} {
        lappend bad "$name (exited with an error or printed no summary)"
        return
    }
    lassign $summary total passed skipped failed
    foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
        dict incr totals $key $value
    }
    set unlisted 0
    foreach test_name $failures {
        if {[dict exists $known $test_name]} {
            lappend missed "$test_name: [dict get $known $test_name]"
        } else {
            incr unlisted
        }
    }
    if {$unlisted > 0 || [llength $failures] != $failed} {
        lappend bad "$name ($failed failed)"
    }
}

while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        set queue [lassign $queue file]
        launch $file
    }
    vwait finished
}

# a listed miss that no longer fails must leave the list
foreach test_name [dict keys $known] {
    set matched 0
    foreach entry $missed {
        if {[string match "$test_name: *" $entry]} {
            set matched 1
        }
    }
    if {!$matched && [string match $pattern* $test_name]} {
        lappend bad "$test_name is listed in known_misses but did not fail"
    }
}

puts "all.tcl: [llength $files] files, [dict get $totals Total] tests,\
    [dict get $totals Passed] passed, [dict get $totals Skipped] skipped, [dict get $totals Failed] failed"
foreach entry $missed {
    puts "all.tcl: known miss $entry"
}
puts [format "all.tcl: %.1f s on %d jobs, each file's wall time:" \
    [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]
foreach {name time} [lsort -real -decreasing -stride 2 -index 1 $seconds] {
    puts [format "  %-16s %7.1f s" $name $time]
}
if {[llength $bad]} {
    puts "all.tcl: failing: [join $bad {; }]"
    exit 1
}
