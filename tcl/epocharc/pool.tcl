namespace eval ::epocharc::pool {
    variable worker [file join [file dirname [file normalize [info script]]] worker.tcl]
    variable totals [dict create transients 0 cached 0 sessions 0 core_seconds 0.0]
    variable running
    array set running {}
    variable event 0
    variable busy 0
}

proc ::epocharc::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        ::epocharc::fail POOL "nproc gave no core count: $count"
    }
    return $count
}

proc ::epocharc::pool::check_jobs {jobs} {
    set ids {}
    foreach job $jobs {
        if {[catch {dict size $job}]} {
            ::epocharc::fail POOL "job \"$job\" is not a dict"
        }
        foreach key {id folder command} {
            if {![dict exists $job $key] || [dict get $job $key] eq ""} {
                ::epocharc::fail POOL "job [expr {[dict exists $job id] ? [dict get $job id] : "without id"}] has no $key"
            }
        }
        set id [dict get $job id]
        if {$id in $ids} {
            ::epocharc::fail POOL "job id $id is used twice"
        }
        lappend ids $id
    }
}

# after a failure no job starts, and the run fails once the running jobs end
proc ::epocharc::pool::run {jobs args} {
    variable busy
    variable running
    variable totals
    if {[llength $args] % 2} {
        ::epocharc::fail POOL "usage: pool::run jobs ?-jobs count?"
    }
    set limit ""
    foreach {option value} $args {
        if {$option ne "-jobs"} {
            ::epocharc::fail POOL "unknown option $option"
        }
        set limit $value
    }
    if {$limit eq ""} {
        set limit [cores]
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        ::epocharc::fail POOL "-jobs must be a positive integer, not \"$limit\""
    }
    check_jobs $jobs
    if {$busy} {
        ::epocharc::fail POOL "a pool run is already in progress"
    }

    set busy 1
    set totals [dict create transients 0 cached 0 sessions 0 core_seconds 0.0]
    array unset running
    set waiting $jobs
    set results [dict create]
    set failures {}
    try {
        while {[llength $waiting] || [array size running]} {
            # start jobs up to the limit
            while {![llength $failures] && [llength $waiting] && [array size running] < $limit} {
                set waiting [lassign $waiting job]
                if {[catch {launch $job} message]} {
                    lappend failures "job [dict get $job id]: $message"
                }
            }
            if {![array size running]} {
                break
            }

            # collect ended workers
            vwait ::epocharc::pool::event
            foreach id [array names running] {
                if {[dict get $running($id) state] ne "ended"} {
                    continue
                }
                set outcome [collect $id]
                unset running($id)
                if {[dict get $outcome status] eq "ok"} {
                    dict set results $id [dict get $outcome result]
                } else {
                    lappend failures "job $id: [dict get $outcome message]"
                }
            }
        }
    } finally {
        set busy 0
    }

    if {[llength $failures]} {
        ::epocharc::fail POOL "[llength $failures] of [llength $jobs] jobs failed\n[join $failures \n]"
    }
    return $results
}

proc ::epocharc::pool::launch {job} {
    variable worker
    variable running
    set id [dict get $job id]
    set folder [file normalize [dict get $job folder]]
    file mkdir $folder
    file delete [file join $folder result.tcl]
    ::epocharc::write_text [file join $folder job.tcl] \
        [dict create command [dict get $job command] cache [::epocharc::cache::folder]]

    set channel [open |[list [info nameofexecutable] $worker $folder 2>@1] r]
    fconfigure $channel -blocking 0 -buffering none
    set log [open [file join $folder worker.log] w]
    set running($id) [dict create folder $folder channel $channel log $log tail {} state running]
    fileevent $channel readable [list ::epocharc::pool::receive $id]
}

proc ::epocharc::pool::receive {id} {
    variable running
    variable event
    set channel [dict get $running($id) channel]
    set chunk [read $channel]
    puts -nonewline [dict get $running($id) log] $chunk
    set tail [lrange [concat [dict get $running($id) tail] [split [string trimright $chunk] \n]] end-9 end]
    dict set running($id) tail $tail
    if {[eof $channel]} {
        fileevent $channel readable {}
        dict set running($id) state ended
        incr event
    }
}

proc ::epocharc::pool::collect {id} {
    variable running
    variable totals
    set job $running($id)
    close [dict get $job log]
    set exit "exit 0"
    fconfigure [dict get $job channel] -blocking 1
    if {[catch {close [dict get $job channel]} message]} {
        set exit $message
    }

    set path [file join [dict get $job folder] result.tcl]
    if {![file exists $path]} {
        return [dict create status error message "worker left no result ($exit)\n  [join [dict get $job tail] "\n  "]"]
    }
    set outcome [::epocharc::read_text $path]
    if {[catch {dict size $outcome}] || ![dict exists $outcome status]
            || ([dict get $outcome status] eq "ok" && ![dict exists $outcome result])} {
        return [dict create status error message "worker result $path is garbled"]
    }
    if {[dict exists $outcome stats]} {
        dict for {name value} [dict get $outcome stats] {
            if {[dict exists $totals $name] && [string is double -strict $value]} {
                dict set totals $name [expr {[dict get $totals $name] + $value}]
            }
        }
    }
    if {[dict get $outcome status] ne "ok" && ![dict exists $outcome message]} {
        dict set outcome message "worker failed without a message"
    }
    return $outcome
}

proc ::epocharc::pool::stats {} {
    variable totals
    return $totals
}
