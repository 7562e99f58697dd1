package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set here [file dirname [file normalize [info script]]]
set template [file join [file dirname $here] cases decks inverter.sp]
source [file join [file dirname $here] cases decks cell_models.tcl]
set scratch [::epocharc::build_path test engine spice]
file delete -force $scratch
file mkdir $scratch
::epocharc::cache::folder [file join $scratch cache]

set kit [dict create name sky130_fd_sc_hd model_section tt \
    models [cell_models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt $scratch]]
set ::epocharc::cells(sky130_fd_sc_hd__inv_1) [dict create name sky130_fd_sc_hd__inv_1 extracted "" \
    netlist [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]

# one folder for each deck, each with its own copy of the cell
proc make_deck {name args} {
    set folder [file join $::scratch $name]
    set cell [::epocharc::deck::cell_copy sky130_fd_sc_hd__inv_1 $folder]
    set map [dict create HEADER [::epocharc::deck::header $::kit 25 [file tail $cell]] SLEW 100p LOAD 5f]
    set text [::epocharc::deck::fill $::template [dict merge $map $args]]
    set path [file join $folder $name.sp]
    ::epocharc::write_text $path $text
    return $path
}

proc delay {wave} {
    expr {[::epocharc::wave::cross $wave v(y) 0.9 fall] - [::epocharc::wave::cross $wave v(a) 0.9 rise]}
}

proc cpu_seconds {pid} {
    set fields [split [::epocharc::read_text /proc/$pid/stat]]
    set fields [lrange $fields [lsearch $fields *)]+1 end]
    expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}
}

set deck [make_deck inverter]
set nodes {v(a) v(y) i(vdd)}

# sessions and runs

test spice-session-1.0 {open starts no ngspice} -body {
    set first [::epocharc::spice::open $deck]
    list [dict get [::epocharc::spice::info $first] running] [dict get [::epocharc::spice::stats] sessions]
} -result {0 0}

test spice-run-1.0 {two transients in one session} -body {
    set fast [::epocharc::spice::tran $first -stop 1e-9 -step 1e-12 -nodes $nodes]
    set slow [::epocharc::spice::tran $first -params {slew 500p} -stop 2e-9 -step 1e-12 -max 2e-12 -nodes $nodes]
    set stats [::epocharc::spice::stats]
    list [dict get $stats transients] [dict get $stats cached] [dict get $stats sessions] \
        [dict keys $fast] [lindex [dict get $fast time] end] [lindex [dict get $slow time] end]
} -result {2 0 1 {time v(a) v(y) i(vdd)} 1.00000000e-09 2.00000000e-09}

test spice-run-1.1 {the delays are an inverter's, slower for the slower edge} -body {
    set fast_delay [delay $fast]
    set slow_delay [delay $slow]
    list [expr {$fast_delay > 10e-12 && $fast_delay < 150e-12}] [expr {$slow_delay > $fast_delay}]
} -result {1 1}

# the models load in a fraction of a second, so a long transient gives
# ngspice the second of work that the count needs
test spice-run-1.2 {ngspice runs on one core} -body {
    ::epocharc::spice::tran $first -stop 100e-9 -step 1e-12 -max 1e-12 -nodes {v(y)}
    set pid [dict get [::epocharc::spice::info $first] pid]
    set cpu [cpu_seconds $pid]
    set busy [dict get [::epocharc::spice::stats] core_seconds]
    list [expr {$cpu > 1.0}] [expr {$cpu <= 1.05 * $busy + 0.1}]
} -result {1 1}

test spice-run-1.3 {a node ngspice does not know fails naming the deck} -body {
    ::epocharc::spice::tran $first -stop 1e-9 -step 1e-12 -nodes {v(nosuch)}
} -returnCodes error -match glob -result "$deck: ngspice reported*no such vector*"

test spice-run-1.4 {a parameter the deck lacks fails naming the deck} -body {
    ::epocharc::spice::tran $first -params {nosuch 1} -stop 1e-9 -step 1e-12 -nodes $nodes
} -returnCodes error -match glob -result "$deck: ngspice reported*parameter 'nosuch' not found*"

# cache

test spice-cache-1.0 {a second session is served from the cache and starts no ngspice} -body {
    ::epocharc::spice::reset_stats
    set second [::epocharc::spice::open $deck]
    set again [::epocharc::spice::tran $second -stop 1e-9 -step 1e-12 -nodes $nodes]
    ::epocharc::spice::tran $second -params {slew 500p} -stop 2e-9 -step 1e-12 -max 2e-12 -nodes $nodes
    set stats [::epocharc::spice::stats]
    list [dict get $stats transients] [dict get $stats cached] [dict get $stats sessions] \
        [dict get [::epocharc::spice::info $second] running] [expr {$again eq $fast}]
} -result {0 2 0 0 1}

test spice-cache-1.0a {an entry holds the checked columns of the wave, and one of ngspice's text is read as well} -body {
    set entries [glob -directory [file join $scratch cache] */*.gz]
    set held {}
    foreach path $entries {
        set channel [open $path rb]
        set text [encoding convertfrom utf-8 [zlib gunzip [read $channel]]]
        close $channel
        lappend held [expr {[lindex [dict keys $text] 0] eq "time"}]
    }
    foreach path $entries {
        set channel [open $path rb]
        set wave [encoding convertfrom utf-8 [zlib gunzip [read $channel]]]
        close $channel
        set channel [open $path wb]
        puts -nonewline $channel [zlib gzip [encoding convertto utf-8 \
            [::epocharc::wave::text $wave [lrange [dict keys $wave] 1 end]]]]
        close $channel
    }
    ::epocharc::spice::reset_stats
    set reread [::epocharc::spice::open $deck]
    set waves {}
    foreach stop {1e-9 2e-9} max {{} 2e-12} params {{} {slew 500p}} {
        set options [list -stop $stop -step 1e-12 -nodes $nodes -params $params]
        if {$max ne ""} {
            lappend options -max $max
        }
        lappend waves [::epocharc::spice::tran $reread {*}$options]
    }
    list [lsort -unique $held] [dict get [::epocharc::spice::stats] cached] [expr {[lindex $waves 0] eq $fast}]
} -result {1 2 1}

test spice-cache-1.1 {parameters set earlier in the session stay in the key} -body {
    ::epocharc::spice::reset_stats
    set third [::epocharc::spice::open $deck]
    ::epocharc::spice::tran $third -params {slew 500p} -stop 2e-9 -step 1e-12 -max 2e-12 -nodes $nodes
    set carried [::epocharc::spice::tran $third -stop 2.5e-9 -step 1e-12 -max 2e-12 -nodes $nodes]
    list [dict get [::epocharc::spice::stats] cached] [dict get [::epocharc::spice::stats] transients] \
        [dict get [::epocharc::spice::info $third] params]
} -result {1 1 {slew 500p}}

test spice-cache-1.2 {a fresh ngspice is given the parameters carried in the session} -body {
    list [expr {abs([delay $carried] - [delay $slow]) < 0.1e-12}] \
        [expr {abs([delay $carried] - [delay $fast]) > 5e-12}]
} -result {1 1}

test spice-cache-1.3 {a copy of the deck in another folder is served from the cache} -body {
    ::epocharc::spice::close
    ::epocharc::spice::reset_stats
    set copy [::epocharc::spice::open [make_deck copy]]
    ::epocharc::spice::tran $copy -stop 1e-9 -step 1e-12 -nodes $nodes
    list [dict get [::epocharc::spice::stats] cached] [dict get [::epocharc::spice::stats] sessions]
} -result {1 0}

test spice-cache-1.4 {a fault planted in the cell copy misses the cache} -body {
    ::epocharc::spice::reset_stats
    set faulty [make_deck faulty]
    set cell [file join [file dirname $faulty] sky130_fd_sc_hd__inv_1.spice]
    ::epocharc::write_text $cell [string map {l=150000u l=300000u} [::epocharc::read_text $cell]]
    set fourth [::epocharc::spice::open $faulty]
    set wave [::epocharc::spice::tran $fourth -stop 1e-9 -step 1e-12 -nodes $nodes]
    list [dict get [::epocharc::spice::stats] transients] [expr {[delay $wave] > 1.2 * $fast_delay}]
} -result {1 1}

test spice-cache-1.5 {a corrupt entry fails naming the deck} -body {
    foreach path [glob -directory [file join $scratch cache] */*.gz] {
        set channel [open $path wb]
        puts -nonewline $channel "not gzip"
        close $channel
    }
    set fifth [::epocharc::spice::open $deck]
    ::epocharc::spice::tran $fifth -stop 1e-9 -step 1e-12 -nodes $nodes
} -returnCodes error -match glob -result "$deck: cache entry *.gz is corrupt*"

test spice-cache-1.6 {an entry that unpacks to a garbled waveform fails naming the deck} -body {
    foreach path [glob -directory [file join $scratch cache] */*.gz] {
        set channel [open $path wb]
        puts -nonewline $channel [zlib gzip "0 1 0\n"]
        close $channel
    }
    ::epocharc::spice::tran $fifth -stop 1e-9 -step 1e-12 -nodes $nodes
} -returnCodes error -match glob -result "$deck: cache entry *columns*remove it*"

# failing sessions

test spice-error-1.0 {a garbled deck fails with its path} -body {
    set garbled [make_deck garbled LOAD "5f badtoken (("]
    set session [::epocharc::spice::open $garbled]
    ::epocharc::spice::tran $session -stop 1e-9 -step 1e-12 -nodes $nodes
} -returnCodes error -match glob -result "$scratch/garbled/garbled.sp: ngspice *badtoken*"

test spice-error-1.1 {a deck that ngspice loads with an error fails with its path} -body {
    set unknown [make_deck unknown]
    set cell [file join [file dirname $unknown] sky130_fd_sc_hd__inv_1.spice]
    ::epocharc::write_text $cell [string map {".subckt sky130_fd_sc_hd__inv_1" ".subckt sky130_fd_sc_hd__inv_9"} \
        [::epocharc::read_text $cell]]
    set session [::epocharc::spice::open $unknown]
    ::epocharc::spice::tran $session -stop 1e-9 -step 1e-12 -nodes $nodes
} -returnCodes error -match glob -result "$scratch/unknown/unknown.sp: ngspice reported*unknown subckt*"

test spice-error-1.2 {an undefined parameter fails instead of waiting for an answer} -body {
    set prompt [make_deck prompt LOAD "{nosuchparam*2}"]
    set session [::epocharc::spice::open $prompt]
    ::epocharc::spice::tran $session -stop 1e-9 -step 1e-12 -nodes $nodes
} -returnCodes error -match glob -result "$scratch/prompt/prompt.sp: ngspice ended without finishing*nosuchparam*"

test spice-error-1.3 {a session that dies fails naming the deck} -body {
    set killed [::epocharc::spice::open $deck]
    ::epocharc::spice::tran $killed -params {slew 200p} -stop 1e-9 -step 1e-12 -nodes $nodes
    exec kill [dict get [::epocharc::spice::info $killed] pid]
    ::epocharc::spice::tran $killed -params {slew 300p} -stop 1e-9 -step 1e-12 -nodes $nodes
} -returnCodes error -match glob -result "$deck: ngspice ended without finishing*"

set broken [file join $scratch broken.sp]
test spice-error-1.4 {a missing include fails at open naming the deck} -body {
    ::epocharc::write_text $broken "broken\n.include \"gone.spice\"\n.end\n"
    ::epocharc::spice::open $broken
} -returnCodes error -match glob -result "$broken: included file gone.spice is missing"

test spice-error-1.5 {a missing deck fails} -body {
    ::epocharc::spice::open [file join $scratch none.sp]
} -returnCodes error -match glob -result {deck *none.sp is missing}

test spice-end-1.0 {output that stops just short of the stop time fails} -body {
    set wave [::epocharc::wave::synthetic v(y) {{0 0} {0.999e-9 1}}]
    ::epocharc::spice::check_end $wave 1e-9 out.data
} -returnCodes error -match glob -result {out.data ends at * before the stop time 1e-9 s}

test spice-end-1.1 {output that reaches the stop time passes} -body {
    ::epocharc::spice::check_end [::epocharc::wave::synthetic v(y) {{0 0} {1e-9 1}}] 1e-9 out.data
} -result {}

# arguments

test spice-options-1.0 {bad requests fail before ngspice starts} -body {
    set session [::epocharc::spice::open $deck]
    set codes {}
    foreach words {
        {-step 1e-12 -nodes v(y)}
        {-stop 1e-9 -step 0 -nodes v(y)}
        {-stop 1e-9 -step 1e-12 -nodes {}}
        {-stop 1e-9 -step 1e-12 -nodes {v(y) v(y)}}
        {-stop 1e-9 -step 1e-12 -params {slew} -nodes v(y)}
        {-stop 1e-9 -step 1e-12 -params {slew {1 p}} -nodes v(y)}
        {-stop 1e-9 -step 1e-12 -start 0 -nodes v(y)}
        {-stop 1e-9 -step 1e-12 -max -1 -nodes v(y)}
    } {
        lappend codes [catch {::epocharc::spice::tran $session {*}$words}]
    }
    list $codes [dict get [::epocharc::spice::info $session] running]
} -result {{1 1 1 1 1 1 1 1} 0}

test spice-options-1.1 {an unknown session fails} -body {
    ::epocharc::spice::tran spice0 -stop 1e-9 -step 1e-12 -nodes v(y)
} -returnCodes error -result {no ngspice session spice0}

# sources set by alter

# every batch of commands that runs a transient is kept
proc sent_batches {script} {
    rename ::epocharc::spice::batch ::epocharc::spice::saved_batch
    proc ::epocharc::spice::batch {id commands} {
        if {[lsearch -glob $commands "tran *"] >= 0} {
            lappend ::batches $commands
        }
        saved_batch $id $commands
    }
    set ::batches {}
    try {
        uplevel 1 $script
    } finally {
        rename ::epocharc::spice::batch {}
        rename ::epocharc::spice::saved_batch ::epocharc::spice::batch
    }
    return $::batches
}

proc crossing_ps {wave node edge} {
    format %.1f [expr {[::epocharc::wave::cross $wave $node 0.9 $edge] * 1e12}]
}

set early {vin {0 0 3e-10 0 4e-10 1.8}}
set late {vin {0 0 5e-10 0 6e-10 1.8}}

test spice-sources-1.0 {a run by its sources alters their PWL without a reset, and a later run without them resets to the deck's} -body {
    set sourced [::epocharc::spice::open $deck]
    set batches [sent_batches {
        ::epocharc::spice::tran $sourced -stop 1.2e-9 -step 1e-12 -nodes $nodes
        set moved [::epocharc::spice::tran $sourced -sources $early -stop 1.2e-9 -step 1e-12 -nodes $nodes]
        set restored [::epocharc::spice::tran $sourced -stop 1.3e-9 -step 1e-12 -nodes $nodes]
    }]
    list [llength $batches] [expr {"reset" in [lindex $batches 0]}] [lindex $batches 1 0] \
        [expr {"reset" in [lindex $batches 1]}] [expr {"reset" in [lindex $batches 2]}] \
        [crossing_ps $moved v(a) rise] [crossing_ps $restored v(a) rise]
} -result {3 0 {alter @vin[pwl] = [ 0 0 3e-10 0 4e-10 1.8 ]} 0 1 350.0 183.3}

test spice-sources-1.1 {an input edge altered 0.2 ns later gives an output crossing 0.2 ns later} -body {
    set later [::epocharc::spice::tran $sourced -sources $late -stop 1.2e-9 -step 1e-12 -nodes $nodes]
    set shift [expr {[crossing_ps $later v(y) fall] - [crossing_ps $moved v(y) fall]}]
    list [crossing_ps $later v(a) rise] [expr {abs($shift - 200.0) <= 0.1 ? "moved" : $shift}] \
        [expr {[crossing_ps $later v(y) fall] > [crossing_ps $later v(a) rise]}]
} -result {550.0 moved 1}

test spice-sources-1.2 {the deck's own PWL set by alter is keyed apart from the same run by params, and a second time is cached} -body {
    set own {vin {0 0 1e-10 0 2.66666667e-10 1.8}}
    set plain [::epocharc::spice::tran [::epocharc::spice::open $deck] -stop 1.2e-9 -step 1e-12 -nodes $nodes]
    ::epocharc::spice::reset_stats
    set first [::epocharc::spice::open $deck]
    set wave [::epocharc::spice::tran $first -sources $own -stop 1.2e-9 -step 1e-12 -nodes $nodes]
    set after_first [dict get [::epocharc::spice::stats] cached]
    set second [::epocharc::spice::open $deck]
    set again [::epocharc::spice::tran $second -sources $own -stop 1.2e-9 -step 1e-12 -nodes $nodes]
    list $after_first [dict get [::epocharc::spice::stats] transients] [dict get [::epocharc::spice::stats] cached] \
        [expr {abs([delay $wave] - [delay $plain]) < 0.1e-12}] [expr {$again eq $wave}]
} -result {0 1 1 1 1}

test spice-sources-1.3 {a garbled source name or point fails before ngspice starts} -body {
    set session [::epocharc::spice::open $deck]
    set failed {}
    foreach sources {
        {vin}
        {v(in) {0 0 1e-10 1.8}}
        {1vin {0 0 1e-10 1.8}}
        {vin {}}
        {vin {0 0 1e-10}}
        {vin {0 0 100p 1.8}}
        {vin {0 0 {1e-10 2e-10} 1.8}}
    } {
        lappend failed [expr {[catch {::epocharc::spice::tran $session -sources $sources -stop 1e-9 -step 1e-12 \
            -nodes $nodes} message] && [string match "$deck: *source*" $message]}]
    }
    list $failed [dict get [::epocharc::spice::info $session] running]
} -result {{1 1 1 1 1 1 1} 0}

test spice-sources-1.4 {params and sources together fail, in either order} -body {
    set session [::epocharc::spice::open $deck]
    list [catch {::epocharc::spice::tran $session -params {slew 200p} -sources $early -stop 1e-9 -step 1e-12 \
            -nodes $nodes} one] $one \
        [catch {::epocharc::spice::tran $session -sources $early -params {slew 200p} -stop 1e-9 -step 1e-12 \
            -nodes $nodes} two] [expr {$two eq $one}] \
        [dict get [::epocharc::spice::info $session] running]
} -result [list 1 "$deck: a run takes -params or -sources, not both" 1 1 0]

test spice-sources-1.5 {a point that is no finite number fails before ngspice starts} -body {
    set session [::epocharc::spice::open $deck]
    list [catch {::epocharc::spice::tran $session -sources {vin {0 0 nan 0 4e-10 1.8}} -stop 1e-9 -step 1e-12 \
            -nodes $nodes}] \
        [catch {::epocharc::spice::tran $session -sources {vin {0 0 3e-10 0 4e-10 inf}} -stop 1e-9 -step 1e-12 \
            -nodes $nodes}] \
        [dict get [::epocharc::spice::info $session] running]
} -result {1 1 0}

# A parameter altered earlier in the session stays in force for a run by
# its sources, so the wave of that run must not be served to a session
# where the parameter has the deck's value.
test spice-sources-1.6 {a run by its sources after a parameter was set is no cache hit for a session without it} -body {
    set loaded [::epocharc::spice::open $deck]
    ::epocharc::spice::tran $loaded -params {load 50f} -stop 1.4e-9 -step 1e-12 -nodes $nodes
    set heavy [::epocharc::spice::tran $loaded -sources $early -stop 1.4e-9 -step 1e-12 -nodes $nodes]
    ::epocharc::spice::reset_stats
    set fresh [::epocharc::spice::open $deck]
    set light [::epocharc::spice::tran $fresh -sources $early -stop 1.4e-9 -step 1e-12 -nodes $nodes]
    list [dict get [::epocharc::spice::stats] cached] [expr {[delay $light] < 0.5 * [delay $heavy]}]
} -result {0 1}

# temperature read back

test spice-temperature-1.0 {every analysis must run at the temperature the deck states} -body {
    set lines {{Doing analysis at TEMP = 125.000000 and TNOM = 27.000000} {No. of Data Rows : 10}}
    list [catch {::epocharc::spice::check_temperature deck.sp 125.0 $lines}] \
        [catch {::epocharc::spice::check_temperature deck.sp 125 [lreplace $lines 0 0 \
            {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}]} message] $message
} -result {0 1 {deck.sp: the deck states 125 C and ngspice ran at 27.000000 C}}

test spice-temperature-1.1 {no analysis line, or a garbled one, fails} -body {
    list [catch {::epocharc::spice::check_temperature deck.sp 125 {{No. of Data Rows : 10}}} message] $message \
        [catch {::epocharc::spice::check_temperature deck.sp 125 {{Doing analysis at TEMP = nan and TNOM = 27}}}]
} -result {1 {deck.sp: ngspice reported no analysis temperature} 1}

test spice-temperature-1.2 {a second analysis at another temperature fails} -body {
    catch {::epocharc::spice::check_temperature deck.sp -40 {{Doing analysis at TEMP = -40.000000 and TNOM = 27}
        {Doing analysis at TEMP = -39.000000 and TNOM = 27}}} message
    set message
} -result {deck.sp: the deck states -40 C and ngspice ran at -39.000000 C}

test spice-temperature-1.3 {a session at 125 C reads its temperature back and runs} -body {
    set folder [file join $::scratch hot]
    set cell [::epocharc::deck::cell_copy sky130_fd_sc_hd__inv_1 $folder]
    set text [::epocharc::deck::fill $::template [dict create HEADER [::epocharc::deck::header $::kit 125 \
        [file tail $cell]] SLEW 100p LOAD 5f]]
    ::epocharc::write_text [file join $folder hot.sp] $text
    set hot [::epocharc::spice::open [file join $folder hot.sp]]
    set wave [::epocharc::spice::tran $hot -stop 1e-9 -step 1e-12 -nodes $nodes]
    set stated [dict get [::epocharc::spice::session $hot] temperature]
    ::epocharc::spice::close $hot
    list $stated [expr {[delay $wave] > [delay $fast]}]
} -result {125 1}

test spice-close-1.0 {close ends every session} -body {
    ::epocharc::spice::close
    array size ::epocharc::spice::sessions
} -result 0

cleanupTests
