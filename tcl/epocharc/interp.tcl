namespace eval ::epocharc::interp {}

proc ::epocharc::interp::check_index {name index} {
    if {![llength $index]} {
        ::epocharc::fail INTERP "$name is empty"
    }
    set previous ""
    foreach point $index {
        if {![string is double -strict $point]} {
            ::epocharc::fail INTERP "$name holds a non-number \"$point\""
        }
        if {$previous ne "" && $point <= $previous} {
            ::epocharc::fail INTERP "$name is not strictly increasing at $point"
        }
        set previous $point
    }
}

proc ::epocharc::interp::check_row {name row size} {
    if {[llength $row] != $size} {
        ::epocharc::fail INTERP "$name has [llength $row] values, the index has $size"
    }
    foreach value $row {
        if {![string is double -strict $value]} {
            ::epocharc::fail INTERP "$name holds a non-number \"$value\""
        }
    }
}

# outside the index the first or last interval is extended, as in OpenSTA
proc ::epocharc::interp::interval {index x} {
    set size [llength $index]
    if {$size < 2 || $x <= [lindex $index 0]} {
        return 0
    }
    if {$x >= [lindex $index end]} {
        return [expr {$size - 2}]
    }
    set low 0
    set high [expr {$size - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$x >= [lindex $index $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# an index of one point is flat
proc ::epocharc::interp::fraction {index lower x} {
    if {[llength $index] < 2} {
        return 0.0
    }
    set x0 [lindex $index $lower]
    set x1 [lindex $index $lower+1]
    return [expr {double($x - $x0) / ($x1 - $x0)}]
}

proc ::epocharc::interp::linear {index values x} {
    check_index index $index
    check_row values $values [llength $index]
    if {![string is double -strict $x]} {
        ::epocharc::fail INTERP "lookup point \"$x\" is not a number"
    }
    set lower [interval $index $x]
    set dx [fraction $index $lower $x]
    set y0 [lindex $values $lower]
    if {[llength $index] < 2} {
        return [expr {double($y0)}]
    }
    set y1 [lindex $values $lower+1]
    return [expr {(1.0 - $dx) * $y0 + $dx * $y1}]
}

# rows follow index_1
proc ::epocharc::interp::bilinear {index_1 index_2 values x y} {
    check_index index_1 $index_1
    check_index index_2 $index_2
    if {[llength $values] != [llength $index_1]} {
        ::epocharc::fail INTERP "table has [llength $values] rows, index_1 has [llength $index_1] points"
    }
    set row_number 0
    foreach row $values {
        check_row "row $row_number" $row [llength $index_2]
        incr row_number
    }
    foreach point [list $x $y] {
        if {![string is double -strict $point]} {
            ::epocharc::fail INTERP "lookup point \"$point\" is not a number"
        }
    }

    set i [interval $index_1 $x]
    set j [interval $index_2 $y]
    set dx [fraction $index_1 $i $x]
    set dy [fraction $index_2 $j $y]
    set single_1 [expr {[llength $index_1] < 2}]
    set single_2 [expr {[llength $index_2] < 2}]
    set i1 [expr {$single_1 ? $i : $i + 1}]
    set j1 [expr {$single_2 ? $j : $j + 1}]

    set y00 [lindex $values $i $j]
    set y01 [lindex $values $i $j1]
    set y10 [lindex $values $i1 $j]
    set y11 [lindex $values $i1 $j1]
    return [expr {(1.0 - $dx) * (1.0 - $dy) * $y00 + (1.0 - $dx) * $dy * $y01
                  + $dx * (1.0 - $dy) * $y10 + $dx * $dy * $y11}]
}
