# sta -no_init -no_splash -exit sta/read_liberty.tcl, with the library named
# by EPOCHARC_READ_LIBERTY
if {![info exists ::env(EPOCHARC_READ_LIBERTY)] || $::env(EPOCHARC_READ_LIBERTY) eq ""} {
    error "read_liberty.tcl: EPOCHARC_READ_LIBERTY is not set"
}

# OpenSTA prints its warnings and goes on, so the caller reads the output
# and fails on any line that starts with Warning or Error. The last line
# shows that the read came to its end.
read_liberty $::env(EPOCHARC_READ_LIBERTY)
set libraries [get_libs *]
if {[llength $libraries] != 1} {
    error "read_liberty.tcl: [llength $libraries] libraries read, expected one"
}
set name [get_name [lindex $libraries 0]]
puts "read library $name, [llength [get_lib_cells $name/*]] cells, OpenSTA [sta::version]"
