package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set here [file dirname [file normalize [info script]]]
set cases [file join [file dirname $here] cases models]

proc names {statements} {
    set found {}
    foreach statement $statements {
        if {[regexp -nocase {^\.(subckt|model)\s+(\S+)} $statement -> kind name]} {
            lappend found $name
        }
    }
    return $found
}

# flattening

test models-1.1 {a section expands its includes and the sections it calls, in order} -body {
    set statements [::epocharc::models::flatten [file join $cases small.lib] tt]
    list [lindex $statements 0] [string match {.param extra_knob=3} [lindex $statements end]] \
        [expr {[lsearch -glob $statements {*unused_knob*}] < 0}] \
        [expr {[lsearch -glob $statements {*corner_factor=2*}] < 0}]
} -result {{.param corner_factor=1} 1 1 1}

test models-1.2 {continuation lines stay with their statement} -body {
    set statements [::epocharc::models::flatten [file join $cases small.lib] tt]
    lindex $statements [lsearch -glob $statements {.param*vth_shift*}]
} -result ".param\n+ vth_shift = 0.01\n+ tox_scale = 1.0"

test models-1.3 {a missing section fails} -body {
    ::epocharc::models::flatten [file join $cases small.lib] ss
} -returnCodes error -match glob -result {*small.lib has no section ss}

test models-1.4 {a missing include fails} -body {
    ::epocharc::models::flatten [file join $cases missing.lib] tt
} -returnCodes error -match glob -result {model file */missing.lib is missing}

# subset

test models-2.1 {a device keeps its own models and the subcircuits it calls, no others} -body {
    set statements [::epocharc::models::flatten [file join $cases small.lib] tt]
    names [::epocharc::models::subset $statements nfet_wrapped]
} -result {nfet_core nfet_core__model.0 nfet_core__model.1 nfet_wrapped}

test models-2.2 {parameters and options are all kept, in order} -body {
    set statements [::epocharc::models::flatten [file join $cases small.lib] tt]
    set kept [::epocharc::models::subset $statements nfet_core]
    lmap statement $kept {lindex [split $statement] 0}
} -result {.param .option .param .subckt m0 .model .model .ends .param}

test models-2.3 {a top-level model is kept by its name} -body {
    set statements [::epocharc::models::flatten [file join $cases small.lib] tt]
    names [::epocharc::models::subset $statements {diode_top nfet_core}]
} -result {nfet_core nfet_core__model.0 nfet_core__model.1 diode_top}

test models-2.4 {a device the section does not define fails} -body {
    set statements [::epocharc::models::flatten [file join $cases small.lib] tt]
    ::epocharc::models::subset $statements nfet_missing
} -returnCodes error -result {device nfet_missing is not defined in the model section}

test models-2.5 {a subcircuit with no end fails} -body {
    set statements [::epocharc::models::flatten [file join $cases broken.lib] tt]
    ::epocharc::models::subset $statements open
} -returnCodes error -result {subcircuit open has no .ends}

# the wrapper against the kit's own section, in ngspice

# dfrtp_1's wrapper, which the test runner may have made already
set scratch [::epocharc::build_path test models]
file delete -force $scratch
file mkdir $scratch
read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set repo [file dirname [file dirname $here]]
define_cell sky130_fd_sc_hd__dfrtp_1 -netlist [file join $repo netlists sky130_fd_sc_hd__dfrtp_1.spice]
set devices [::epocharc::models::cell_devices [::epocharc::require_cell test sky130_fd_sc_hd__dfrtp_1]]

test models-3.1 {dfrtp_1's wrapper holds its three devices and no others, and passes the current check} -body {
    set path [::epocharc::models::wrapper $::epocharc::kit $devices]
    set text [::epocharc::read_text $path]
    set kept [names [split $text \n]]
    list [lmap device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8
            sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_01v8_lvt} {expr {$device in $kept}}] \
        [file exists $path] [llength [glob -nocomplain -directory [file dirname $path] *.[pid]]]
} -result {{1 1 1 0 0} 1 0}

test models-3.2 {a wrapper with one model value changed fails the check} -body {
    set path [::epocharc::models::wrapper $::epocharc::kit $devices]
    set text [::epocharc::read_text $path]
    if {[string first "toxe = 4.148E-9" $text] < 0} {
        error "the wrapper has no toxe value to change"
    }
    set changed [file join $scratch changed.lib]
    ::epocharc::write_text $changed [string map {"toxe = 4.148E-9" "toxe = 4.2E-9"} $text]
    ::epocharc::models::check $::epocharc::kit $devices $changed $scratch
} -returnCodes error -match glob -result {the model wrapper */changed.lib gives other currents than the kit's section tt*}

test models-3.3 {a device kind the check cannot bias fails} -body {
    ::epocharc::models::check $::epocharc::kit {sky130_fd_pr__nfet_01v8 {r 1 1}} [file join $scratch none.lib] $scratch
} -returnCodes error -result {no check for device sky130_fd_pr__nfet_01v8 of type r}

cleanupTests
