# tables for every arc of a discovery, each entry different from every other,
# so that a swapped table or axis shows in a read-back

proc synthetic_tables {found corner} {
    set slews {0.01 0.5 1.5}
    set loads {0.0005 0.01 0.1}
    set arcs [dict create]
    set number 0
    foreach arc [dict get $found arcs] {
        foreach table [dict get $arc tables] {
            incr number
            set base [expr {0.1 * $number}]
            if {$table in {cell_rise cell_fall rise_transition fall_transition}} {
                set index_2 $loads
            } elseif {[dict get $arc timing_type] eq "min_pulse_width"} {
                set index_2 {}
            } else {
                set index_2 $slews
            }
            set rows {}
            if {[llength $index_2]} {
                foreach slew $slews {
                    set row {}
                    foreach other $index_2 {
                        lappend row [format %.6g [expr {$base + $slew + 3.0 * $other}]]
                    }
                    lappend rows $row
                }
            } else {
                lappend rows [lmap slew $slews {format %.6g [expr {$base + $slew}]}]
            }
            dict set arcs [dict get $arc id] $table \
                [dict create index_1 $slews index_2 $index_2 values $rows]
        }
    }
    set pins [dict create]
    set number 0
    foreach pin [dict get $found inputs] {
        incr number
        set rise [format %.6g [expr {0.001 * $number}]]
        set fall [format %.6g [expr {0.001 * $number + 0.0002}]]
        dict set pins $pin [dict create rise_capacitance $rise fall_capacitance $fall \
            capacitance [format %.6g [expr {($rise + $fall) / 2.0}]]]
    }
    return [dict create cell [dict get $found cell] corner $corner arcs $arcs pins $pins]
}
