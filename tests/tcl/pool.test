package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set here [file dirname [file normalize [info script]]]
set template [file join [file dirname $here] cases decks inverter.sp]
set scratch [::epocharc::build_path test engine pool]
file delete -force $scratch
file mkdir $scratch
::epocharc::cache::folder [file join $scratch cache]

# a job that holds its worker for a while and reports when it ran
set hold {apply {{name} {
    set start [clock milliseconds]
    after 400
    list $name $start [clock milliseconds]
}}}

proc timed_jobs {prefix count} {
    set jobs {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend jobs [dict create id $prefix$i folder [file join $::scratch $prefix$i] \
            command [list {*}$::hold $prefix$i]]
    }
    return $jobs
}

# most jobs found running at one moment
proc overlap {results} {
    set most 0
    dict for {id result} $results {
        lassign $result name start end
        set count 0
        dict for {other times} $results {
            lassign $times - other_start other_end
            if {$other_start <= $start && $other_end > $start} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    return $most
}

test pool-run-1.0 {every job runs and is returned by its id} -body {
    set results [::epocharc::pool::run [timed_jobs a 5] -jobs 2]
    list [lsort [dict keys $results]] [lindex [dict get $results a3] 0]
} -result {{a1 a2 a3 a4 a5} a3}

test pool-run-1.1 {two jobs at most with -jobs 2, and two do overlap} -body {
    overlap $results
} -result 2

test pool-run-1.2 {one at a time with -jobs 1} -body {
    overlap [::epocharc::pool::run [timed_jobs b 3] -jobs 1]
} -result 1

test pool-run-1.3 {a worker runs in its job folder and uses the parent's cache folder} -body {
    set results [::epocharc::pool::run [list [dict create id here folder [file join $scratch here] \
        command {list [pwd] [::epocharc::cache::folder]}]]]
    expr {[dict get $results here] eq [list [file join $scratch here] [file join $scratch cache]]}
} -result 1

test pool-run-1.4 {no jobs give no results} -body {
    ::epocharc::pool::run {} -jobs 2
} -result {}

test pool-cores-1.0 {the default is the core count} -body {
    expr {[::epocharc::pool::cores] == [exec nproc]}
} -result 1

# failures

test pool-fail-1.0 {a failing job fails the run with its id and error} -body {
    set jobs [timed_jobs c 2]
    lappend jobs [dict create id broken folder [file join $scratch broken] command {error "deck x.sp: boom"}]
    ::epocharc::pool::run $jobs -jobs 3
} -returnCodes error -result "1 of 3 jobs failed\njob broken: deck x.sp: boom"

test pool-fail-1.1 {the jobs running beside it were let finish} -body {
    list [file exists [file join $scratch c1 result.tcl]] [file exists [file join $scratch c2 result.tcl]]
} -result {1 1}

test pool-fail-1.2 {no job starts after a failure} -body {
    set jobs [list [dict create id first folder [file join $scratch first] command {error "first fails"}]]
    lappend jobs {*}[timed_jobs d 1]
    catch {::epocharc::pool::run $jobs -jobs 1} message
    list $message [file exists [file join $scratch d1 job.tcl]]
} -result [list "1 of 2 jobs failed\njob first: first fails" 0]

test pool-fail-1.3 {a worker that exits without a result fails} -body {
    ::epocharc::pool::run [list [dict create id quits folder [file join $scratch quits] command {exit 3}]]
} -returnCodes error -match glob -result "1 of 1 jobs failed\njob quits: worker left no result (child process exited abnormally)*"

test pool-fail-1.4 {a garbled result file fails} -body {
    set command {apply {{} {
        set channel [open result.tcl w]
        puts $channel "status ok result \{"
        close $channel
        exit 0
    }}}
    ::epocharc::pool::run [list [dict create id garbled folder [file join $scratch garbled] command $command]]
} -returnCodes error -match glob -result "*job garbled: worker result *result.tcl is garbled"

test pool-fail-1.5 {jobs that are not well formed fail before any starts} -body {
    set codes {}
    foreach jobs [list \
        [list [dict create id x folder [file join $scratch x]]] \
        [list [dict create id y folder [file join $scratch y] command {list}] \
              [dict create id y folder [file join $scratch y2] command {list}]] \
        [list "id"] \
        [list [dict create folder [file join $scratch z] command {list}]]] {
        lappend codes [catch {::epocharc::pool::run $jobs -jobs 1}]
    }
    list $codes [file exists [file join $scratch y]]
} -result {{1 1 1 1} 0}

test pool-fail-1.6 {a job count that is no positive integer fails} -body {
    list [catch {::epocharc::pool::run [timed_jobs e 1] -jobs 0}] \
        [catch {::epocharc::pool::run [timed_jobs e 1] -jobs many}] \
        [catch {::epocharc::pool::run [timed_jobs e 1] -cores 2}]
} -result {1 1 1}

# ngspice in workers, two at once

set kit [dict create name sky130_fd_sc_hd model_section tt \
    models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
set ::epocharc::cells(sky130_fd_sc_hd__inv_1) [dict create name sky130_fd_sc_hd__inv_1 extracted "" \
    netlist [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]

proc spice_job {id load} {
    set folder [file join $::scratch $id]
    set cell [::epocharc::deck::cell_copy sky130_fd_sc_hd__inv_1 $folder]
    set header [::epocharc::deck::header $::kit 25 [file tail $cell]]
    ::epocharc::write_text [file join $folder inverter.sp] \
        [::epocharc::deck::fill $::template [list HEADER $header SLEW 100p LOAD $load]]
    set command [list apply {{deck} {
        set session [::epocharc::spice::open $deck]
        set wave [::epocharc::spice::tran $session -stop 1e-9 -step 1e-12 -nodes {v(a) v(y)}]
        expr {[::epocharc::wave::cross $wave v(y) 0.9 fall] - [::epocharc::wave::cross $wave v(a) 0.9 rise]}
    }} [file join $folder inverter.sp]]
    return [dict create id $id folder $folder command $command]
}

test pool-spice-1.0 {two workers run ngspice and their stats are merged} -body {
    set results [::epocharc::pool::run [list [spice_job light 2f] [spice_job heavy 20f]] -jobs 2]
    set stats [::epocharc::pool::stats]
    list [dict get $stats transients] [dict get $stats sessions] [dict get $stats cached] \
        [expr {[dict get $stats core_seconds] > 2.0}] \
        [expr {[dict get $results heavy] > [dict get $results light]}]
} -result {2 2 0 1 1}

test pool-spice-1.1 {a second run is served from the shared cache} -body {
    ::epocharc::pool::run [list [spice_job light 2f] [spice_job heavy 20f]] -jobs 2
    set stats [::epocharc::pool::stats]
    list [dict get $stats transients] [dict get $stats sessions] [dict get $stats cached]
} -result {0 0 2}

test pool-spice-1.2 {a deck error in a worker names the job and the deck} -body {
    set job [spice_job bad 2f]
    set deck [file join $scratch bad inverter.sp]
    ::epocharc::write_text $deck [string map {sky130_fd_sc_hd__inv_1.spice gone.spice} [::epocharc::read_text $deck]]
    ::epocharc::pool::run [list $job] -jobs 1
} -returnCodes error -match glob -result "1 of 1 jobs failed\njob bad: [file join $scratch bad inverter.sp]: included file gone.spice is missing"

cleanupTests
