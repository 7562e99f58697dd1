# the library of the cells in $cells at 25 C, named $library_name; the flow
# writes its reports
set jobs [expr {[info exists env(EPOCHARC_JOBS)] ? $env(EPOCHARC_JOBS) : [exec nproc]}]
set library [::epocharc::build_path lib ${library_name}__tt_025C_1v80.lib]

# A build that stops must not leave an older library for signoff to judge.
file delete -force $library $reports/left_out.txt $reports/grid.txt

read_kit sky130_fd_sc_hd -corner tt_025C_1v80

# Only a design refusal leaves a cell out. Any other error, a worker that
# dies among them, stops the flow, because a crash must never pass for a
# fault that was caught.
foreach cell $cells {
    define_cell $cell
    extract_cell $cell
    if {[catch {discover_arcs $cell; confirm_arcs $cell} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {EPOCHARC REFUSE}} {
            return -options $options $message
        }
        leave_out $cell -reason $message
        continue
    }
    compare_reference $cell
}

char_arcs -corner tt_025C_1v80 -jobs $jobs
write_liberty -corner tt_025C_1v80 -comment "Made by flows/$library_name.tcl." $library
