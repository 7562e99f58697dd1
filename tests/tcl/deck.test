package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set here [file dirname [file normalize [info script]]]
set template [file join [file dirname $here] cases decks inverter.sp]
set scratch [::epocharc::build_path test engine deck]
file delete -force $scratch
file mkdir $scratch

set kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set kit [dict create name sky130_fd_sc_hd model_section tt \
    models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
set ::epocharc::cells(sky130_fd_sc_hd__inv_1) \
    [dict create name sky130_fd_sc_hd__inv_1 netlist $kit_spice extracted ""]

# filling templates

test deck-fill-1.0 {every key is filled} -body {
    set text [::epocharc::deck::fill $template {HEADER {* header} SLEW 100p LOAD 5f}]
    list [string match "*\n* header\n*" $text] [string match {*.param slew=100p*} $text] \
        [string match {*.param load=5f*} $text] [string first \{\{ $text]
} -result {1 1 1 -1}

test deck-fill-1.1 {a key left unfilled fails naming the template} -body {
    ::epocharc::deck::fill $template {HEADER {* header} SLEW 100p}
} -returnCodes error -result "deck template $template leaves {{LOAD}} unfilled"

test deck-fill-1.2 {a missing template fails with its path} -body {
    ::epocharc::deck::fill [file join $scratch none.sp] {}
} -returnCodes error -match glob -result {deck template *none.sp is missing}

test deck-fill-1.3 {a bare name is looked up in decks} -body {
    ::epocharc::deck::template_path setup
} -result [::epocharc::home_path decks setup.sp]

test deck-fill-1.4 {a key with braces is refused} -body {
    ::epocharc::deck::fill $template [list "\{\{SLEW\}\}" 100p]
} -returnCodes error -match glob -result {*"{{SLEW}}" is not a key name}

test deck-fill-1.5 {an odd map is refused} -body {
    ::epocharc::deck::fill $template {SLEW}
} -returnCodes error -match glob -result {*odd number of words}

# header

test deck-header-1.0 {models, cell, temperature and options in order} -body {
    set lines [split [::epocharc::deck::header $kit 25 sky130_fd_sc_hd__inv_1.spice] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [string match .option* [lindex $lines 3]]
} -result [list ".lib \"[dict get $kit models]\" tt" {.include "sky130_fd_sc_hd__inv_1.spice"} {.temp 25} 1]

test deck-header-1.1 {a kit without models fails} -body {
    ::epocharc::deck::header {name nokit} 25 cell.spice
} -returnCodes error -result {kit has no models}

test deck-header-1.2 {a temperature that is no number fails} -body {
    ::epocharc::deck::header $kit hot cell.spice
} -returnCodes error -match glob -result {*"hot" is not a number}

test deck-header-1.3 {an empty cell file fails} -body {
    ::epocharc::deck::header $kit 25 ""
} -returnCodes error -match glob -result {no cell netlist*}

# cell copies

test deck-copy-1.0 {only the cell is copied from the kit netlist} -body {
    set path [::epocharc::deck::cell_copy sky130_fd_sc_hd__inv_1 [file join $scratch work]]
    set text [::epocharc::read_text $path]
    list [file tail $path] [regexp -all -nocase {\.subckt} $text] [regexp -all -nocase {\.ends} $text] \
        [string match "*sky130_fd_pr__nfet_01v8 w=650000u l=150000u*" $text]
} -result {sky130_fd_sc_hd__inv_1.spice 1 1 1}

test deck-copy-1.1 {a fault planted in the copy does not reach the source} -body {
    set path [file join $scratch work sky130_fd_sc_hd__inv_1.spice]
    set before [::epocharc::read_text $kit_spice]
    ::epocharc::write_text $path [string map {l=150000u l=300000u} [::epocharc::read_text $path]]
    expr {[::epocharc::read_text $kit_spice] eq $before}
} -result 1

set extracted [file join $scratch extracted.spice]
::epocharc::write_text $extracted [join {
    ".subckt unused A Y"
    "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    ".ends"
    ".subckt top A VGND VNB VPB VPWR Y"
    "X1 A VGND VNB VPB VPWR mid"
    "+ half"
    ".ends"
    ".subckt half A VGND VNB VPB VPWR Y"
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    ".ends"
} \n]\n
set ::epocharc::cells(top) [dict create name top netlist $kit_spice extracted $extracted]

test deck-copy-1.2 {the extracted netlist wins, with the subcircuits it uses} -body {
    set text [::epocharc::read_text [::epocharc::deck::cell_copy top [file join $scratch work]]]
    regexp -all -inline -nocase {\.subckt \S+} $text
} -result {{.subckt top} {.subckt half}}

test deck-copy-1.3 {a cell missing from its netlist fails} -body {
    set ::epocharc::cells(lost) [dict create name lost netlist $extracted extracted ""]
    ::epocharc::deck::cell_copy lost [file join $scratch work]
} -returnCodes error -match glob -result {cell_copy: *extracted.spice has no subcircuit lost}

test deck-copy-1.4 {a missing netlist file fails} -body {
    set ::epocharc::cells(gone) [dict create name gone netlist [file join $scratch gone.spice] extracted ""]
    ::epocharc::deck::cell_copy gone [file join $scratch work]
} -returnCodes error -match glob -result {cell_copy: netlist *gone.spice* is missing}

test deck-copy-1.5 {a subcircuit without .ends fails} -body {
    ::epocharc::write_text [file join $scratch open.spice] ".subckt open A Y\nX0 Y A 0 0 nfet\n"
    set ::epocharc::cells(open) [dict create name open netlist [file join $scratch open.spice] extracted ""]
    ::epocharc::deck::cell_copy open [file join $scratch work]
} -returnCodes error -match glob -result {*subcircuit open has no .ends}

test deck-copy-1.6 {an undefined cell fails} -body {
    ::epocharc::deck::cell_copy sky130_fd_sc_hd__nocell_1 [file join $scratch work]
} -returnCodes error -match glob -result {*not defined*}

cleanupTests
