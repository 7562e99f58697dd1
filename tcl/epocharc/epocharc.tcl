package require Tcl 8.6
package require json
package require json::write
package require sha256

namespace eval ::epocharc {
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit [dict create]
    variable cells
    variable discovery
    variable confirmations
    variable references
    variable tables
    variable left_out
    array set cells {}
    array set discovery {}
    array set confirmations {}
    array set references {}
    array set tables {}
    array set left_out {}
}

# area files, in load order
foreach area {
    cmdargs util
    netlist cell stages switch logic loops discover
    libread kit reference liberty
    wave interp cache models deck spice pool
    criteria bisect char stimulus delay search refine pincap confirm
    extract report
    paths stareport pathdeck mapping constraints
    fit sweep devices scale judge gate corner trial picks
} {
    source [file join [file dirname [info script]] $area.tcl]
}
unset area

namespace eval ::epocharc {
    namespace export read_kit define_cell extract_cell discover_arcs confirm_arcs \
        compare_reference char_arcs write_liberty report_left_out report_grid check_paths check_libraries check_constraints leave_out fit_devices scale_corner judge_corner kit_trial report_picks check_fits_only
}
namespace import -force ::epocharc::*

package provide epocharc 0.1
