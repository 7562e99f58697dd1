namespace eval ::epocharc::spice {
    variable serial 0
    variable sessions
    array set sessions {}
    variable totals [dict create transients 0 cached 0 sessions 0 core_seconds 0.0]
    variable version ""

    # ngbehavior=hsa is what the kit's spinit sets, and -n keeps a user's
    # .spiceinit out of the results
    variable flags {-n -p -D ngbehavior=hsa -D ng_nomodcheck}

    # OMP_NUM_THREADS alone is not enough. ngspice sets its OpenMP thread
    # count from its own num_threads and used more than one core without it.
    variable startup {{set num_threads=1}}

    variable marker @@DONE@@
    variable reading
    array set reading {}
}

proc ::epocharc::spice::version {} {
    variable version
    if {$version ne ""} {
        return $version
    }
    if {[auto_execok ngspice] eq ""} {
        ::epocharc::fail SPICE "ngspice is not on the PATH"
    }
    if {[catch {exec ngspice -v 2>@1} text] || ![regexp {ngspice-(\S+)} $text -> number]} {
        ::epocharc::fail SPICE "ngspice -v gave no version: $text"
    }
    set version ngspice-$number
    return $version
}

proc ::epocharc::spice::open {deck_path} {
    variable serial
    variable sessions
    set deck [file normalize $deck_path]
    if {![file readable $deck]} {
        ::epocharc::fail SPICE "deck $deck is missing"
    }
    set digest [::epocharc::cache::deck_digest $deck]
    set id spice[incr serial]
    set root [file rootname [file tail $deck]]
    set temperature ""
    regexp -line -nocase {^\s*\.temp\s+(\S+)} [::epocharc::read_text $deck] -> temperature
    set sessions($id) [dict create \
        deck $deck folder [file dirname $deck] digest $digest temperature $temperature \
        channel "" pid "" params [dict create] runs 0 applied 0 \
        output $root.$id.data log [file join [file dirname $deck] $root.log]]
    return $id
}

proc ::epocharc::spice::session {id} {
    variable sessions
    if {![::info exists sessions($id)]} {
        ::epocharc::fail SPICE "no ngspice session $id"
    }
    return $sessions($id)
}

proc ::epocharc::spice::info {id} {
    set state [session $id]
    return [dict create deck [dict get $state deck] pid [dict get $state pid] \
        running [expr {[dict get $state channel] ne ""}] params [dict get $state params]]
}

proc ::epocharc::spice::options {id words} {
    set deck [dict get [session $id] deck]
    if {[llength $words] % 2} {
        ::epocharc::fail SPICE "$deck: option [lindex $words end] needs a value"
    }
    set result [dict create -params {} -sources {} -max "" -nodes {}]
    foreach {option value} $words {
        if {$option ni {-params -sources -stop -step -max -nodes}} {
            ::epocharc::fail SPICE "$deck: unknown option $option"
        }
        dict set result $option $value
    }
    foreach option {-stop -step} {
        if {![dict exists $result $option]} {
            ::epocharc::fail SPICE "$deck: tran needs $option"
        }
    }
    foreach option {-stop -step -max} {
        set value [dict get $result $option]
        if {$option eq "-max" && $value eq ""} {
            continue
        }
        if {![string is double -strict $value] || $value <= 0} {
            ::epocharc::fail SPICE "$deck: $option \"$value\" is not a positive number of seconds"
        }
    }

    set params [dict get $result -params]
    if {[llength $params] % 2} {
        ::epocharc::fail SPICE "$deck: -params needs name and value pairs"
    }
    foreach {name value} $params {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || ![regexp {^\S+$} $value]} {
            ::epocharc::fail SPICE "$deck: bad parameter \"$name\" = \"$value\""
        }
    }

    set sources [dict get $result -sources]
    if {[llength $sources] % 2} {
        ::epocharc::fail SPICE "$deck: -sources needs name and point pairs"
    }
    foreach {name points} $sources {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || ![llength $points] || [llength $points] % 2} {
            ::epocharc::fail SPICE "$deck: bad source \"$name\" with points \"$points\""
        }
        foreach number $points {
            if {![::epocharc::is_number $number]} {
                ::epocharc::fail SPICE "$deck: source $name has a point \"$number\""
            }
        }
    }
    if {[llength $sources] && [llength $params]} {
        ::epocharc::fail SPICE "$deck: a run takes -params or -sources, not both"
    }

    set nodes [dict get $result -nodes]
    if {![llength $nodes]} {
        ::epocharc::fail SPICE "$deck: tran needs -nodes"
    }
    if {[llength [lsort -unique $nodes]] != [llength $nodes] || "time" in $nodes} {
        ::epocharc::fail SPICE "$deck: -nodes must be distinct and must not name time"
    }
    return $result
}

# altered parameters stay altered in ngspice, so the session keeps every
# value set so far and both the key and each run use the whole set. A run
# then does not depend on which points the session met before it. A run
# given its sources' points instead sets every one of them with alter and
# needs no reset, which costs a third of a short run.
proc ::epocharc::spice::tran {id args} {
    variable sessions
    variable totals
    variable flags
    variable startup
    set request [options $id $args]
    set state [session $id]
    set deck [dict get $state deck]

    set params [dict merge [dict get $state params] [dict get $request -params]]
    dict set sessions($id) params $params
    set sorted [lsort -stride 2 -index 0 $params]
    set stop [dict get $request -stop]
    set step [dict get $request -step]
    set max [dict get $request -max]
    set nodes [dict get $request -nodes]
    if {[catch {version} simulator]} {
        ::epocharc::fail SPICE "$deck: $simulator"
    }
    set sources [dict get $request -sources]
    set described [dict create deck [dict get $state digest] simulator $simulator flags $flags startup $startup \
        params $sorted stop $stop step $step max $max nodes $nodes]
    if {[llength $sources]} {
        dict set described sources [lsort -stride 2 -index 0 $sources]
    }
    set key [::epocharc::cache::key $described]

    # cached run
    if {[catch {::epocharc::cache::fetch $key text} hit]} {
        ::epocharc::fail CACHE "$deck: $hit"
    }
    if {$hit} {
        set entry [::epocharc::cache::entry_path $key]
        if {[catch {
            set wave [::epocharc::wave::stored $text $nodes "cache entry $entry"]
            check_end $wave $stop "cache entry $entry"
        } message]} {
            ::epocharc::fail CACHE "$deck: $message, remove it and run again"
        }
        dict incr totals cached
        return $wave
    }

    # simulated run
    # parameters set earlier stay in force for a run by its sources, so a
    # fresh ngspice is given them first
    set commands {}
    if {[llength $sources]} {
        if {[llength $sorted] && ![dict get $state applied]} {
            foreach {name value} $sorted {
                lappend commands "alterparam $name=$value"
            }
            lappend commands reset
        }
        foreach {name points} $sources {
            lappend commands "alter @$name\[pwl\] = \[ [join $points] \]"
        }
    } else {
        foreach {name value} $sorted {
            lappend commands "alterparam $name=$value"
        }
        if {[dict get $state runs] > 0 || [llength $sorted]} {
            lappend commands reset
        }
    }
    set analysis [list tran $step $stop]
    if {$max ne ""} {
        lappend analysis 0 $max
    }
    lappend commands [join $analysis] "wrdata [dict get $state output] [join $nodes]"

    set output [file join [dict get $state folder] [dict get $state output]]
    file delete $output
    set lines [batch $id $commands]
    dict incr sessions($id) runs
    dict set sessions($id) applied 1

    try {
        set rows ""
        foreach line $lines {
            regexp {No\. of Data Rows\s*:\s*(\d+)} $line -> rows
        }
        check_temperature $deck [dict get $state temperature] $lines
        if {$rows eq ""} {
            ::epocharc::fail SPICE "$deck: ngspice reported no transient data"
        }
        if {![file exists $output]} {
            ::epocharc::fail SPICE "$deck: ngspice wrote no $output"
        }
        set text [::epocharc::read_text $output]
        if {[catch {::epocharc::wave::parse $text $nodes $output} wave]} {
            ::epocharc::fail SPICE "$deck: $wave"
        }
        if {[llength [dict get $wave time]] != $rows} {
            ::epocharc::fail SPICE "$deck: $output holds [llength [dict get $wave time]] rows, ngspice reported $rows"
        }
        check_end $wave $stop "$deck: $output"
    } on error {message options} {
        stop_process $id
        return -options $options $message
    }

    ::epocharc::cache::store $key $wave
    dict incr totals transients
    return $wave
}

# A deck that states its temperature must run there: an option temp set
# before a reset is dropped without a message.
proc ::epocharc::spice::check_temperature {deck temperature lines} {
    if {$temperature eq ""} {
        return
    }
    set ran {}
    foreach line $lines {
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> value]} {
            lappend ran $value
        }
    }
    if {![llength $ran]} {
        ::epocharc::fail SPICE "$deck: ngspice reported no analysis temperature"
    }
    foreach value $ran {
        if {![::epocharc::is_number $value] || ![::epocharc::is_number $temperature]
                || abs($value - $temperature) > 1e-6} {
            ::epocharc::fail SPICE "$deck: the deck states $temperature C and ngspice ran at $value C"
        }
    }
}

proc ::epocharc::spice::check_end {wave stop label} {
    set last [lindex [dict get $wave time] end]
    if {$last < $stop * (1.0 - 1e-6)} {
        ::epocharc::fail SPICE "$label ends at $last s, before the stop time $stop s"
    }
}

proc ::epocharc::spice::start {id} {
    variable sessions
    variable totals
    variable flags
    variable startup
    set state [session $id]
    set deck [dict get $state deck]
    version

    set command [list env OMP_NUM_THREADS=1 ngspice {*}$flags [file tail $deck] 2>@1]
    set here [pwd]
    cd [dict get $state folder]
    try {
        set channel [::open |$command r+]
    } on error {message} {
        ::epocharc::fail SPICE "$deck: ngspice did not start: $message"
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line -blocking 1 -translation auto
    dict set sessions($id) channel $channel
    dict set sessions($id) pid [lindex [pid $channel] 0]
    dict set sessions($id) runs 0
    dict set sessions($id) applied 0
    dict set sessions($id) started [clock microseconds]
    dict incr totals sessions

    # load errors show up in this first batch
    batch $id $startup
}

# an error line, or output ending before the marker, stops the session
proc ::epocharc::spice::batch {id commands} {
    variable sessions
    variable totals
    variable marker
    variable reading
    if {[dict get [session $id] channel] eq ""} {
        start $id
    }
    set state [session $id]
    set deck [dict get $state deck]
    set channel [dict get $state channel]
    set begin [dict get $state started]
    dict set sessions($id) started ""
    if {$begin eq ""} {
        set begin [clock microseconds]
    }

    set reading($id) [dict create buffer "" lines {} status reading]
    if {[catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $marker"
        flush $channel
    }]} {
        dict set reading($id) status ended
    } else {
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::epocharc::spice::receive $id $channel]
        while {[dict get $reading($id) status] eq "reading"} {
            vwait ::epocharc::spice::reading($id)
        }
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
    }
    set lines [dict get $reading($id) lines]
    set done [expr {[dict get $reading($id) status] eq "done"}]
    unset reading($id)
    dict set totals core_seconds [expr {[dict get $totals core_seconds]
        + ([clock microseconds] - $begin) * 1e-6}]
    log $id $lines

    set errors [error_lines $lines]
    if {!$done} {
        set status [stop_process $id]
        if {![llength $errors]} {
            set errors [lrange $lines end-5 end]
        }
        ::epocharc::fail SPICE "$deck: ngspice ended without finishing ($status)\n  [join $errors "\n  "]"
    }
    if {[llength $errors]} {
        stop_process $id
        ::epocharc::fail SPICE "$deck: ngspice reported\n  [join $errors "\n  "]"
    }
    return $lines
}

# output is read as it arrives, not by line, because a netlist error makes
# ngspice ask "Run Spice anyway? y/n" and wait. It is answered n, which
# ends the session with the lines that led to the question.
proc ::epocharc::spice::receive {id channel} {
    variable reading
    variable marker
    set chunk [read $channel]
    set ended [eof $channel]
    set buffer "[dict get $reading($id) buffer]$chunk"
    set lines [dict get $reading($id) lines]
    set status reading

    set parts [split $buffer \n]
    set buffer [lindex $parts end]
    foreach line [lrange $parts 0 end-1] {
        set line [string trimright $line \r]
        if {$line eq $marker} {
            set status done
            break
        }
        lappend lines $line
        if {[regexp {y/n \?\s*$} $line]} {
            catch {puts $channel n; flush $channel}
        }
    }
    if {$status eq "reading" && [regexp {y/n \?\s*$} $buffer]} {
        lappend lines $buffer
        set buffer ""
        catch {puts $channel n; flush $channel}
    }
    if {$status eq "reading" && $ended} {
        if {[string trim $buffer] ne ""} {
            lappend lines $buffer
        }
        set status ended
    }
    set reading($id) [dict create buffer $buffer lines $lines status $status]
}

# prompt lines echo our own commands and node names
proc ::epocharc::spice::error_lines {lines} {
    set errors {}
    foreach line $lines {
        if {[regexp {^ngspice \d+ ->} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal|warning)\y} $line]
                || [regexp -nocase {timestep too small|simulation interrupted|aborted|can't find model|undefined parameter|cannot compute|y/n \?} $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

proc ::epocharc::spice::log {id lines} {
    set channel [::open [dict get [session $id] log] a]
    puts $channel [join $lines \n]
    ::close $channel
}

# pipe mode quits at the end of its input
proc ::epocharc::spice::stop_process {id} {
    variable sessions
    set channel [dict get [session $id] channel]
    if {$channel eq ""} {
        return "not running"
    }
    dict set sessions($id) channel ""
    catch {puts $channel quit; flush $channel}
    catch {chan close $channel write}
    set rest {}
    catch {set rest [read $channel]}
    if {[catch {::close $channel} message]} {
        set status $message
    } else {
        set status "exit 0"
    }
    if {[string trim $rest] ne ""} {
        log $id [split [string trimright $rest] \n]
    }
    return $status
}

proc ::epocharc::spice::close {args} {
    variable sessions
    if {[llength $args] > 1} {
        ::epocharc::fail SPICE "usage: spice::close ?session?"
    }
    set ids [expr {[llength $args] ? $args : [array names sessions]}]
    foreach id $ids {
        session $id
        stop_process $id
        unset sessions($id)
    }
}

proc ::epocharc::spice::stats {} {
    variable totals
    return $totals
}

proc ::epocharc::spice::reset_stats {} {
    variable totals
    set totals [dict create transients 0 cached 0 sessions 0 core_seconds 0.0]
}

# one ngspice -b run in the deck's folder, its output kept beside the deck
proc ::epocharc::spice::run_batch {deck log} {
    file delete -force $log
    set here [pwd]
    cd [file dirname $deck]
    try {
        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b [file tail $deck] 2>@1} output]
    } finally {
        cd $here
    }
    ::epocharc::write_text $log $output
    return [list $status $output]
}
