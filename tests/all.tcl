set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set files [lsort [glob -nocomplain -directory [file join $here tcl] $pattern.test]]
if {![llength $files]} {
    puts stderr "all.tcl: no test files match $pattern"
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

# tests build under build/tests, never in the flow's own build folder
set ::env(EPOCHARC_BUILD) [file join [file dirname $here] build tests build]

set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set bad {}
set missed {}
set seen {}
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output options]
    puts $output
    set summary ""
    set failures {}
    foreach line [split $output \n] {
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total passed skipped failed]} {
            set summary [list $total $passed $skipped $failed]
        }
        if {[regexp {^==== (\S+) .* FAILED$} $line -> test_name]} {
            lappend failures $test_name
        }
        if {[regexp {^==== (\S+) } $line -> test_name]} {
            lappend seen $test_name
        }
    }
    # a file with no summary line ran short, whatever it exited with
    if {$status || $summary eq ""} {
        lappend bad "$name (exited with an error or printed no summary)"
        continue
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
if {[llength $bad]} {
    puts "all.tcl: failing: [join $bad {; }]"
    exit 1
}
