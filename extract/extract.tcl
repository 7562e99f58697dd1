set cell $env(EPOCHARC_EXTRACT_CELL)
set folder $env(EPOCHARC_EXTRACT_DIR)
set layout [file join $folder $cell.mag]

# load the copy by its full path, so that Magic never falls back to the kit
# folder on its search path and writes the .ext file there
if {![file exists $layout]} {
    puts stderr "extract.tcl: no layout $layout"
    exit 1
}

if {[catch {
    cd $folder
    load $layout
    select top cell

    # keep the default extract style (coupling capacitance, no resistance)
    # because "extract no all" with only capacitance and coupling switched
    # back on gives about 1 pF on dfrtp_1, which then fails to switch
    extract path $folder
    extract all

    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $folder $cell.magic.spice]
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
