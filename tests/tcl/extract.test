package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases extract]
set pdk_root $env(PDK_ROOT)
set dfrtp sky130_fd_sc_hd__dfrtp_1
set kit_ports {CLK D RESET_B VGND VNB VPB VPWR Q}
# one scratch folder for each run, because several runs of the suite can share a tree
set scratch [::epocharc::build_path tests extract.[pid]]
file mkdir $scratch

proc sample_kit {args} {
    global pdk_root
    set kit [dict create name sky130_fd_sc_hd corner tt_025C_1v80 pdk_root $pdk_root pdk sky130A \
        spice $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
        mag_dir $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/mag \
        magicrc $pdk_root/sky130A/libs.tech/magic/sky130A.magicrc]
    return [dict merge $kit $args]
}

proc use_kit {args} {
    set ::epocharc::kit [sample_kit {*}$args]
}

proc define_stub {cell_name} {
    set ::epocharc::cells($cell_name) [dict create name $cell_name extracted ""]
}

proc error_code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return none
}

proc spice_lines {path pattern} {
    set found {}
    foreach line [split [::epocharc::read_text $path] \n] {
        if {[string match $pattern $line]} {
            lappend found $line
        }
    }
    return $found
}

proc tidy_case {file {ports ""}} {
    global cases dfrtp kit_ports
    if {$ports eq ""} {
        set ports $kit_ports
    }
    return [::epocharc::extract::tidy [::epocharc::read_text [file join $cases $file]] \
        $dfrtp $ports {{* header}}]
}

# extraction of the sample cell
test extract-1.1 {dfrtp_1 gives a flat netlist in the kit port order} -setup {
    use_kit
    define_stub $dfrtp
} -body {
    set result [extract_cell -out [file join $scratch a.spice] -work [file join $scratch a] $dfrtp]
    set path [dict get $result built]
    list [lindex [split [::epocharc::read_text $path] \n] 0] \
        [spice_lines $path .subckt*] [llength [spice_lines $path X*]] \
        [llength [spice_lines $path .ends*]]
} -result [list "* extract_cell $dfrtp: magic -dnull -noconsole -rcfile\
    \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl" \
    [list ".subckt $dfrtp $kit_ports"] 28 1]

# the reference manual gives 14.8 fF for dfrtp_1; the wrong style gives
# about 1 pF
test extract-1.2 {dfrtp_1 capacitance is within 2% of 14.78 fF} -setup {
    use_kit
    define_stub $dfrtp
} -body {
    set result [extract_cell -out [file join $scratch b.spice] -work [file join $scratch b] $dfrtp]
    set capacitance [dict get $result capacitance]
    expr {abs($capacitance - 0.01478) <= 0.02 * 0.01478}
} -result 1

test extract-1.3 {two extractions are identical} -setup {
    use_kit
    define_stub $dfrtp
} -body {
    extract_cell -out [file join $scratch c1.spice] -work [file join $scratch c1] $dfrtp
    extract_cell -out [file join $scratch c2.spice] -work [file join $scratch c2] $dfrtp
    string equal [::epocharc::read_text [file join $scratch c1.spice]] \
        [::epocharc::read_text [file join $scratch c2.spice]]
} -result 1

test extract-1.4 {the committed netlist equals a fresh extraction} -setup {
    use_kit
    define_stub $dfrtp
} -body {
    extract_cell -out [file join $scratch d.spice] -work [file join $scratch d] $dfrtp
    string equal [::epocharc::read_text [file join $scratch d.spice]] \
        [::epocharc::read_text [::epocharc::home_path netlists $dfrtp.spice]]
} -result 1

test extract-1.5 {the record names the committed netlist when it exists} -setup {
    use_kit
    define_stub $dfrtp
} -body {
    extract_cell -out [file join $scratch e.spice] -work [file join $scratch e] $dfrtp
    dict get $::epocharc::cells($dfrtp) extracted
} -result [::epocharc::home_path netlists $dfrtp.spice]

test extract-1.6 {the record names the built netlist when none is committed} -setup {
    use_kit
    define_stub sky130_fd_sc_hd__dfxtp_1
} -body {
    set path [file join $scratch dfxtp.spice]
    extract_cell -out $path -work [file join $scratch dfxtp] sky130_fd_sc_hd__dfxtp_1
    expr {[dict get $::epocharc::cells(sky130_fd_sc_hd__dfxtp_1) extracted] eq [file normalize $path]}
} -result 1

test extract-1.7 {the kit layout folder gains no files} -setup {
    use_kit
    define_stub $dfrtp
    set mag_dir [dict get $::epocharc::kit mag_dir]
    set before [lsort [glob -directory $mag_dir -tails *dfrtp_1*]]
} -body {
    extract_cell -out [file join $scratch f.spice] -work [file join $scratch f] $dfrtp
    string equal $before [lsort [glob -directory $mag_dir -tails *dfrtp_1*]]
} -result 1

test extract-1.8 {a given work folder keeps files that are not Magic's} -setup {
    use_kit
    define_stub $dfrtp
    set folder [file join $scratch kept]
    file mkdir $folder
    ::epocharc::write_text [file join $folder notes.txt] kept
} -body {
    extract_cell -out [file join $scratch h.spice] -work $folder $dfrtp
    list [::epocharc::read_text [file join $folder notes.txt]] [file exists [file join $folder $dfrtp.ext]]
} -result {kept 1}

# port order and capacitor order
test extract-2.1 {ports are put in the kit order when Magic's differ} -body {
    set text [dict get [tidy_case magic_reordered.spice] text]
    lsearch -inline -all [split $text \n] .subckt*
} -result [list ".subckt $dfrtp $kit_ports"]

test extract-2.2 {capacitor order and node order do not change the text} -body {
    string equal [dict get [tidy_case magic_reordered.spice] text] \
        [dict get [tidy_case magic_permuted.spice] text]
} -result 1

test extract-2.3 {capacitors are sorted and renumbered} -body {
    lsearch -inline -all [split [dict get [tidy_case magic_permuted.spice] text] \n] C*
} -result {{C0 CLK VPWR 0.01741f} {C1 D a_27_47# 0.13285f} {C2 Q VNB 0.08715f} {C3 RESET_B a_1217_47# 0}}

test extract-2.4 {counts and total capacitance} -body {
    set result [tidy_case magic_permuted.spice]
    list [dict get $result devices] [dict get $result capacitors] \
        [format %.5f [expr {[dict get $result capacitance] * 1e3}]]
} -result {2 4 0.23741}

test extract-2.5 {a port missing from the layout fails} -body {
    error_code {tidy_case magic_permuted.spice [list {*}$kit_ports SET_B]}
} -result {EPOCHARC EXTRACT}

test extract-2.6 {a port the kit lacks fails} -body {
    error_code {tidy_case magic_permuted.spice [lrange $kit_ports 0 end-1]}
} -result {EPOCHARC EXTRACT}

test extract-2.7 {a doubled port fails} -body {
    error_code {::epocharc::extract::tidy ".subckt $dfrtp CLK CLK D\nX0 a b c d m w=1\n.ends\n" \
        $dfrtp {CLK D D} {}}
} -result {EPOCHARC EXTRACT}

# garbled Magic output
foreach {name text} {
    no_subckt      "X0 a b c d m w=1\n.ends\n"
    no_ends        ".subckt CELL CLK\nX0 a b c d m w=1\n"
    two_subckts    ".subckt CELL CLK\nX0 a b c d m w=1\n.ends\n.subckt CELL CLK\n.ends\n"
    other_name     ".subckt sky130_fd_sc_hd__nocell CLK\nX0 a b c d m w=1\n.ends\n"
    no_devices     ".subckt CELL CLK\nC0 a b 1f\n.ends\n"
    resistor       ".subckt CELL CLK\nX0 a b c d m w=1\nR0 a b 10\n.ends\n"
    short_device   ".subckt CELL CLK\nX0 a b m\n.ends\n"
    short_cap      ".subckt CELL CLK\nX0 a b c d m w=1\nC0 a 1f\n.ends\n"
    bad_value      ".subckt CELL CLK\nX0 a b c d m w=1\nC0 a b 1.2q\n.ends\n"
    after_ends     ".subckt CELL CLK\nX0 a b c d m w=1\n.ends\nX1 a b c d m w=1\n"
    empty          ""
} {
    test extract-3.$name "garbled Magic netlist ($name) fails" -body [list \
        error_code [list ::epocharc::extract::tidy [string map [list CELL $dfrtp] [subst $text]] \
            $dfrtp CLK {}]] -result {EPOCHARC EXTRACT}
}

test extract-3.good {the smallest well-formed netlist passes} -body {
    dict get [::epocharc::extract::tidy ".subckt $dfrtp CLK\nX0 a b c d m w=1\n.ends\n" $dfrtp CLK {}] devices
} -result 1

# capacitance values
foreach {value farads} {0.06934f 6.934e-17 0 0.0 1.5p 1.5e-12 2e-15 2e-15 3meg 3000000.0 4m 0.004} {
    test extract-4.$value "capacitance $value" -body {
        expr {abs([::epocharc::extract::farads $value] - $farads) <= 1e-9 * abs($farads)}
    } -result 1
}

foreach value {abc 1.2q f1 {}} {
    test extract-4.bad_$value "capacitance '$value' fails" -body {
        error_code {::epocharc::extract::farads $value}
    } -result {EPOCHARC EXTRACT}
}

# kit subcircuit ports
test extract-5.1 {ports spread over continuation lines} -body {
    ::epocharc::extract::subckt_ports [file join $cases kit_continued.spice] $dfrtp
} -result $kit_ports

test extract-5.2 {a cell the kit netlist lacks fails} -body {
    error_code {::epocharc::extract::subckt_ports [file join $cases kit_continued.spice] sky130_fd_sc_hd__nocell}
} -result {EPOCHARC EXTRACT}

test extract-5.3 {a missing kit netlist fails} -body {
    error_code {::epocharc::extract::subckt_ports [file join $cases none.spice] $dfrtp}
} -result {EPOCHARC EXTRACT}

# commands that cannot run
test extract-6.1 {no kit read} -setup {
    set ::epocharc::kit {}
    define_stub $dfrtp
} -body {
    error_code {extract_cell $dfrtp}
} -result {EPOCHARC NOKIT}

test extract-6.2 {cell not defined} -setup {
    use_kit
    unset -nocomplain ::epocharc::cells(sky130_fd_sc_hd__nocell)
} -body {
    error_code {extract_cell sky130_fd_sc_hd__nocell}
} -result {EPOCHARC NOCELL}

test extract-6.3 {no layout in the kit} -setup {
    use_kit
    define_stub sky130_fd_sc_hd__nocell
} -body {
    error_code {extract_cell sky130_fd_sc_hd__nocell}
} -result {EPOCHARC EXTRACT}

test extract-6.4 {wrong kit name in the paths} -setup {
    use_kit mag_dir $pdk_root/nokit/libs.ref/nokit/mag
    define_stub $dfrtp
} -body {
    error_code {extract_cell -work [file join $scratch none] $dfrtp}
} -result {EPOCHARC EXTRACT}

test extract-6.5 {missing Magic startup file} -setup {
    use_kit magicrc [file join $scratch none.magicrc]
    define_stub $dfrtp
} -body {
    error_code {extract_cell -work [file join $scratch none] $dfrtp}
} -result {EPOCHARC EXTRACT}

test extract-6.6 {Magic not on PATH} -setup {
    use_kit
    define_stub $dfrtp
    set saved_path $env(PATH)
    set env(PATH) $scratch
    auto_reset
} -body {
    error_code {extract_cell -work [file join $scratch none] $dfrtp}
} -cleanup {
    set env(PATH) $saved_path
    auto_reset
} -result {EPOCHARC TOOL}

test extract-6.7 {a garbled layout fails} -setup {
    use_kit mag_dir [file join $cases garbled_mag]
    define_stub $dfrtp
} -body {
    error_code {extract_cell -out [file join $scratch g.spice] -work [file join $scratch g] $dfrtp}
} -result {EPOCHARC EXTRACT}

test extract-6.8 {wrong argument count} -body {
    error_code {extract_cell}
} -result {EPOCHARC USAGE}

test extract-6.9 {unknown option} -body {
    error_code {extract_cell -corner tt $dfrtp}
} -result {EPOCHARC USAGE}

set ::epocharc::kit {}
array unset ::epocharc::cells
file delete -force $scratch
cleanupTests
