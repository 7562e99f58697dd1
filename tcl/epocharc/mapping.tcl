namespace eval ::epocharc::mapping {
    variable design tests/cases/designs/seq_mix.v
    variable synth synth/seq_mix.tcl
    variable script sta/read_liberty.tcl
    variable time_limit 120

    # Register kinds in report order. A kind is checked on a library that
    # holds its first cell, and its bank must map onto exactly the cells
    # listed, each with its pins on the nets given. A net written *NAME is
    # one that Yosys makes inside the bank, the same net at each use.
    variable kinds {
        reset {
            bank reset_bank
            step dfflibmap
            cells {
                {sky130_fd_sc_hd__dfrtp_1 {CLK clk D d Q q RESET_B reset_n}}
            }
        }
        set_reset {
            bank set_reset_bank
            step dfflibmap
            cells {
                {sky130_fd_sc_hd__dfbbp_1 {CLK clk D d Q q Q_N q_n RESET_B reset_n SET_B set_n}}
            }
        }
        scan {
            bank scan_bank
            step extract
            cells {
                {sky130_fd_sc_hd__sdfxtp_1 {CLK clk D d Q q SCD scan_in SCE scan_enable}}
            }
        }
        enable {
            bank enable_bank
            step dfflibmap
            cells {
                {sky130_fd_sc_hd__edfxtp_1 {CLK clk D d DE enable Q q}}
            }
        }
        latch {
            bank latch_bank
            step dfflibmap
            cells {
                {sky130_fd_sc_hd__dlxtn_1 {D d GATE_N gate_n Q q}}
            }
        }
        clock_gate {
            bank gated_bank
            step clockgate
            cells {
                {sky130_fd_sc_hd__dlclkp_4 {CLK clk GATE enable GCLK *gated}}
                {sky130_fd_sc_hd__dfrtp_1 {CLK *gated D d[0] Q q[0] RESET_B reset_n}}
                {sky130_fd_sc_hd__dfrtp_1 {CLK *gated D d[1] Q q[1] RESET_B reset_n}}
            }
        }
    }

    # Yosys warnings that the design raises itself, by their start
    variable design_warnings {
        {Latch inferred for signal `\latch_bank.\q' }
    }
}

# register groups of each cell, by cell name
proc ::epocharc::mapping::library_cells {path} {
    set library [::epocharc::libread::read_library $path]
    set cells [dict create]
    foreach cell [::epocharc::libread::groups $library cell] {
        set found {}
        foreach group [dict get $cell groups] {
            if {[dict get $group type] in {ff ff_bank latch latch_bank statetable}} {
                lappend found [dict get $group type]
            }
        }
        if {[::epocharc::libread::has_attribute $cell clock_gating_integrated_cell]} {
            lappend found clock_gating_integrated_cell
        }
        dict set cells [::epocharc::libread::name $cell] $found
    }
    return $cells
}

# kinds whose cell the library holds, kinds it does not, and cells with a
# register group that no kind names
proc ::epocharc::mapping::sort_kinds {cells} {
    variable kinds
    set held {}
    set absent {}
    set named {}
    dict for {kind spec} $kinds {
        set cell [lindex [dict get $spec cells] 0 0]
        lappend named $cell
        if {[dict exists $cells $cell]} {
            lappend held $kind
        } else {
            lappend absent $kind
        }
    }
    set strays {}
    dict for {cell groups} $cells {
        if {[llength $groups] && $cell ni $named} {
            lappend strays $cell
        }
    }
    return [dict create held $held absent $absent strays $strays]
}

# net of a bit that no port or wire of the design names
proc ::epocharc::mapping::bit_label {bit} {
    if {$bit in {0 1 x z}} {
        return "1'b$bit"
    }
    return "\$$bit"
}

# instances of a bank in Yosys's JSON netlist, each pin on the name of its net
proc ::epocharc::mapping::bank_instances {text bank} {
    if {[catch {::json::json2dict $text} netlist]} {
        ::epocharc::fail MAPPING "the Yosys netlist cannot be read: $netlist"
    }
    if {![dict exists $netlist modules $bank]} {
        ::epocharc::fail MAPPING "the Yosys netlist holds no module $bank"
    }
    set module [dict get $netlist modules $bank]

    # ports first, so that a port's name wins over any other name of its net
    set names [dict create]
    set sources {}
    if {[dict exists $module ports]} {
        lappend sources [dict get $module ports]
    }
    if {[dict exists $module netnames]} {
        set visible [dict create]
        dict for {name net} [dict get $module netnames] {
            if {![dict exists $net hide_name] || ![dict get $net hide_name]} {
                dict set visible $name $net
            }
        }
        lappend sources $visible
    }
    foreach source $sources {
        dict for {name net} $source {
            set bits [dict get $net bits]
            set index [expr {[dict exists $net offset] ? [dict get $net offset] : 0}]
            foreach bit $bits {
                if {[string is integer -strict $bit] && $bit > 1 && ![dict exists $names $bit]} {
                    dict set names $bit [expr {[llength $bits] == 1 ? $name : "$name\[$index\]"}]
                }
                incr index
            }
        }
    }

    set instances {}
    dict for {name cell} [dict get $module cells] {
        set pins [dict create]
        foreach pin [lsort [dict keys [dict get $cell connections]]] {
            set bits [dict get $cell connections $pin]
            if {[llength $bits] != 1} {
                ::epocharc::fail MAPPING "pin $pin of $name in $bank is [llength $bits] bits wide"
            }
            set bit [lindex $bits 0]
            dict set pins $pin [expr {[dict exists $names $bit] ? [dict get $names $bit] : [bit_label $bit]}]
        }
        lappend instances [dict create name $name cell [dict get $cell type] pins $pins]
    }
    return $instances
}

# {1 BOUND} when the pins are the expected ones on the expected nets, given
# the nets bound so far, else {0 {}}; a *NAME net binds only to a net that
# the design does not name
proc ::epocharc::mapping::bind {expected pins bound} {
    if {[lsort [dict keys $expected]] ne [lsort [dict keys $pins]]} {
        return {0 {}}
    }
    dict for {pin net} $expected {
        set actual [dict get $pins $pin]
        if {[string index $net 0] ne "*"} {
            if {$actual ne $net} {
                return {0 {}}
            }
        } elseif {[dict exists $bound $net]} {
            if {$actual ne [dict get $bound $net]} {
                return {0 {}}
            }
        } elseif {[string index $actual 0] eq "\$"} {
            dict set bound $net $actual
        } else {
            return {0 {}}
        }
    }
    return [list 1 $bound]
}

proc ::epocharc::mapping::describe {cell pins} {
    set words {}
    dict for {pin net} $pins {
        lappend words "$pin $net"
    }
    return "$cell [join $words {, }]"
}

# each expected cell against the instances, in the order listed; returns
# the instances matched and a miss for every cell not found or instance left
proc ::epocharc::mapping::match {expected instances} {
    set bound [dict create]
    set left $instances
    set matched {}
    set misses {}
    foreach entry $expected {
        lassign $entry cell pins
        set found -1
        set index 0
        foreach instance $left {
            if {[dict get $instance cell] eq $cell} {
                lassign [bind $pins [dict get $instance pins] $bound] fits next
                if {$fits} {
                    set found $index
                    set bound $next
                    break
                }
            }
            incr index
        }
        if {$found < 0} {
            lappend misses "no [describe $cell $pins]"
            continue
        }
        lappend matched [lindex $left $found]
        set left [lreplace $left $found $found]
    }
    foreach instance $left {
        lappend misses "unexpected [describe [dict get $instance cell] [dict get $instance pins]]"
    }
    return [list $matched $misses]
}

# internal cells in the last statistics of a Yosys log, as COUNT TYPE
proc ::epocharc::mapping::left_cells {log} {
    set start [string last "Printing statistics" $log]
    if {$start < 0} {
        return {}
    }
    set found {}
    foreach line [split [string range $log $start end] \n] {
        if {[regexp {^\s+(\d+)\s+(\$\S+)$} $line -> count type]} {
            lappend found "$count $type"
        }
    }
    return $found
}

proc ::epocharc::mapping::unexpected_warnings {log} {
    variable design_warnings
    set found {}
    foreach line [split $log \n] {
        if {![string match "Warning: *" $line]} {
            continue
        }
        set text [string range $line 9 end]
        set known 0
        foreach start $design_warnings {
            if {[string equal -length [string length $start] $start $text]} {
                set known 1
            }
        }
        if {!$known} {
            lappend found $line
        }
    }
    return $found
}

# runs a tool under the time limit; returns {status output}, where status
# is empty on success and says why otherwise
proc ::epocharc::mapping::run {name command} {
    variable time_limit
    set status [catch {exec timeout $time_limit {*}$command 2>@1} output options]
    if {!$status} {
        return [list "" $output]
    }
    regsub {\n?child (process exited abnormally|killed: [^\n]*)$} $output "" output
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set exit [lindex $code 2]
        if {$exit == 124} {
            return [list "$name timed out after $time_limit s" $output]
        }
        return [list "$name exited with $exit" $output]
    }
    if {[lindex $code 0] eq "CHILDKILLED"} {
        return [list "$name was killed by [lindex $code 2]" $output]
    }
    return [list "$name could not be run: $output" $output]
}

proc ::epocharc::mapping::map_kind {library cells kind design folder} {
    variable kinds
    variable synth
    set spec [dict get $kinds $kind]
    set bank [dict get $spec bank]
    set step [dict get $spec step]
    set result [dict create kind $kind bank $bank step $step pass 0 reason "" instances {}]
    foreach entry [dict get $spec cells] {
        if {![dict exists $cells [lindex $entry 0]]} {
            dict set result reason "the bank needs [lindex $entry 0], which the library does not hold"
            return $result
        }
    }

    set netlist [file join $folder $kind.json]
    set log [file join $folder $kind.log]
    file delete -force $netlist $log
    set arguments [list $library $design $bank $netlist]
    switch -- $step {
        clockgate { lappend arguments clockgate }
        extract { lappend arguments extract [lindex [dict get $spec cells] 0 0] }
    }
    lassign [run Yosys [list yosys -q -l $log -c [::epocharc::home_path $synth] -- {*}$arguments]] status output
    set text [expr {[file exists $log] ? [::epocharc::read_text $log] : ""}]
    if {$status ne ""} {
        set lines [lsearch -all -inline -regexp [split "$text\n$output" \n] {^ERROR: (?!TCL interpreter)}]
        if {![llength $lines]} {
            set lines [lrange [split [string trim $output] \n] end-2 end]
        }
        set left [left_cells $text]
        if {[llength $left]} {
            lappend lines "cells left unmapped: [join $left {, }]"
        }
        set unique {}
        foreach line $lines {
            if {$line ni $unique} {
                lappend unique $line
            }
        }
        if {[llength $unique]} {
            append status ": [join $unique {; }]"
        }
        dict set result reason $status
        return $result
    }
    if {$text eq ""} {
        dict set result reason "Yosys wrote no log"
        return $result
    }
    set warnings [unexpected_warnings $text]
    if {![file exists $netlist]} {
        dict set result reason "Yosys wrote no netlist"
        return $result
    }
    if {[catch {bank_instances [::epocharc::read_text $netlist] $bank} instances caught]} {
        if {[lindex [dict get $caught -errorcode] 0] ne "EPOCHARC"} {
            return -options $caught $instances
        }
        dict set result reason $instances
        return $result
    }
    lassign [match [dict get $spec cells] $instances] matched misses
    dict set result instances [expr {[llength $misses] ? $instances : $matched}]
    set reasons [concat $misses [lmap line $warnings {string cat "Yosys: " $line}]]
    if {[llength $reasons]} {
        dict set result reason [join $reasons {; }]
        return $result
    }
    dict set result pass 1
    return $result
}

proc ::epocharc::mapping::read_check {library folder} {
    variable script
    set result [dict create pass 0 reason "" summary ""]
    if {![file isfile $library]} {
        dict set result reason "the library is missing"
        return $result
    }
    lassign [run OpenSTA [list env EPOCHARC_READ_LIBERTY=$library sta -no_init -no_splash -exit \
        [::epocharc::home_path $script]]] status output
    ::epocharc::write_text [file join $folder sta.log] $output

    # a clean read prints the summary line alone
    set others {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^read library \S+, \d+ cells?, OpenSTA \S+$} $line]} {
            dict set result summary $line
        } elseif {[string trim $line] ne ""} {
            lappend others [string trim $line]
        }
    }
    if {[llength $others]} {
        set text "OpenSTA printed: [join $others {; }]"
        dict set result reason [expr {$status eq "" ? $text : "$status, $text"}]
    } elseif {$status ne ""} {
        dict set result reason $status
    } elseif {[dict get $result summary] eq ""} {
        dict set result reason "OpenSTA printed no summary line"
    } else {
        dict set result pass 1
    }
    return $result
}

proc ::epocharc::mapping::check_library {library design} {
    variable kinds
    set folder [::epocharc::build_path mapping [file rootname [file tail $library]]]
    file delete -force $folder
    file mkdir $folder
    set result [dict create library $library held {} absent [dict keys $kinds] strays {} mapped {} \
        read {} reason "" pass 0]

    if {![file isfile $library]} {
        dict set result reason "the library is missing"
    } elseif {[catch {library_cells $library} cells caught]} {
        if {[lindex [dict get $caught -errorcode] 0] ne "EPOCHARC"} {
            return -options $caught $cells
        }
        dict set result reason "the library cannot be read: $cells"
    } else {
        set sorted [sort_kinds $cells]
        set result [dict merge $result $sorted]
        if {![llength [dict get $sorted held]]} {
            dict set result reason "the library holds no cell of any register kind"
        }
        foreach kind [dict get $sorted held] {
            dict lappend result mapped [map_kind $library $cells $kind $design $folder]
        }
    }
    dict set result read [read_check $library $folder]

    set pass [expr {[dict get $result reason] eq "" && ![llength [dict get $result strays]]
        && [dict get $result read pass]}]
    foreach mapped [dict get $result mapped] {
        set pass [expr {$pass && [dict get $mapped pass]}]
    }
    dict set result pass $pass
    return $result
}

proc ::epocharc::mapping::report_lines {result} {
    set name [file tail [dict get $result library]]
    set lines {}
    set head "library $name: kinds [join [dict get $result held] {, }]"
    if {![llength [dict get $result held]]} {
        set head "library $name: no kind"
    }
    if {[llength [dict get $result absent]]} {
        append head "; not held [join [dict get $result absent] {, }]"
    }
    lappend lines $head
    if {[dict get $result reason] ne ""} {
        lappend lines "    FAIL: [dict get $result reason]"
    }
    foreach cell [dict get $result strays] {
        lappend lines "    FAIL: $cell holds a register of no kind that the check knows"
    }

    set cells 0
    set mapped 0
    foreach kind [dict get $result mapped] {
        set step [dict get $kind step]
        if {$step eq "clockgate"} {
            set step "clockgate and dfflibmap"
        }
        set verdict [expr {[dict get $kind pass] ? "pass" : "FAIL: [dict get $kind reason]"}]
        lappend lines "    [dict get $kind kind] ([dict get $kind bank] by $step): $verdict"
        foreach instance [dict get $kind instances] {
            lappend lines "        [describe [dict get $instance cell] [dict get $instance pins]]"
        }
        if {[dict get $kind pass]} {
            incr mapped
            incr cells [llength [dict get $kind instances]]
        }
    }

    set read [dict get $result read]
    if {[dict get $read pass]} {
        lappend lines "    [dict get $read summary]: pass"
    } else {
        lappend lines "    OpenSTA read: FAIL: [dict get $read reason]"
    }
    set total [llength [dict get $result mapped]]
    set summary [format "%d of %d kinds mapped onto %d cells, read %s" $mapped $total $cells \
        [expr {[dict get $read pass] ? "clean" : "failed"}]]
    lappend lines "    $name: [expr {[dict get $result pass] ? "PASS" : "FAIL"}], $summary"
    return $lines
}

::epocharc::define_cmd_args "check_libraries" {[-design file] library ...}

proc ::epocharc::check_libraries {args} {
    parse_key_args "check_libraries" args keys {-design} flags {}
    check_argc "check_libraries" $args 1 inf
    set names [lmap library $args {file rootname [file tail $library]}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        cmd_usage_error "check_libraries" "two libraries have the same file name"
    }
    set design [expr {[info exists keys(-design)] ? [file normalize $keys(-design)]
        : [home_path $::epocharc::mapping::design]}]
    if {![file readable $design]} {
        fail MAPPING "check_libraries: design $design is missing"
    }
    foreach tool {yosys sta timeout env} {
        if {[auto_execok $tool] eq ""} {
            fail TOOL "check_libraries: $tool is not on PATH"
        }
    }

    set results {}
    set lines {}
    foreach library $args {
        set result [::epocharc::mapping::check_library [file normalize $library] $design]
        lappend results $result
        lappend lines {*}[::epocharc::mapping::report_lines $result]
    }
    set passed 0
    set kinds 0
    set reads 0
    foreach result $results {
        incr passed [dict get $result pass]
        incr reads [dict get $result read pass]
        foreach kind [dict get $result mapped] {
            incr kinds [dict get $kind pass]
        }
    }
    set pass [expr {$passed == [llength $results]}]
    lappend lines [format "libraries: %s, %d of %d libraries pass, %d register kinds mapped, %d reads clean" \
        [expr {$pass ? "PASS" : "FAIL"}] $passed [llength $results] $kinds $reads]
    foreach line $lines {
        note "check_libraries $line"
    }
    return [dict create results $results pass $pass lines $lines]
}
