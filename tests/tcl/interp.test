package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}
}

# every corner of every cell differs and the surface is not bilinear, so a
# wrong cell, swapped axes or the wrong interval each give another number
# (expected values worked by hand)
set index_1 {0 1 3}
set index_2 {0 2 6}
set values {{1 2 4} {3 5 11} {7 13 29}}

proc lookup {x y} {
    ::epocharc::interp::bilinear $::index_1 $::index_2 $::values $x $y
}

test interp-bilinear-1.0 {exact grid points} -body {
    list [lookup 0 0] [lookup 1 2] [lookup 3 6] [lookup 3 0]
} -result {1.0 5.0 29.0 7.0}

test interp-bilinear-1.1 {rows follow index_1} -body {
    list [lookup 1 0] [lookup 0 2]
} -result {3.0 2.0}

test interp-bilinear-1.2 {off the grid in both axes, first cell} -body {
    near [lookup 0.5 1] 2.75
} -result 1

test interp-bilinear-1.3 {off the grid in both axes, last interval of each} -body {
    near [lookup 2 4] 14.5
} -result 1

test interp-bilinear-1.4 {beyond both axes extends the last intervals} -body {
    near [lookup 5 10] 73.0
} -result 1

test interp-bilinear-1.5 {below both axes extends the first intervals} -body {
    near [lookup -1 -2] -1.0
} -result 1

test interp-bilinear-1.6 {beyond index_1 only} -body {
    near [lookup 4 1] 13.0
} -result 1

test interp-bilinear-1.7 {beyond index_2 only} -body {
    near [lookup 0.5 8] 9.5
} -result 1

test interp-bilinear-1.8 {just past the last point continues the last cell} -body {
    near [lookup 3.001 6] [expr {29 + 0.001 * (29 - 11) / 2.0}]
} -result 1

test interp-bilinear-1.9 {an index of one point is flat along it} -body {
    list [::epocharc::interp::bilinear {0.01 0.5 1.5} {0} {{0.2} {0.4} {0.9}} 1.0 7] \
        [::epocharc::interp::bilinear {0.5} {1 2} {{3 5}} 9 1.5]
} -result {0.65 4.0}

test interp-bilinear-2.0 {ragged rows fail} -body {
    ::epocharc::interp::bilinear $index_1 $index_2 {{1 2 4} {3 5} {7 13 29}} 1 1
} -returnCodes error -match glob -result {row 1 has 2 values, the index has 3}

test interp-bilinear-2.1 {unsorted index_1 fails} -body {
    ::epocharc::interp::bilinear {0 3 1} $index_2 $values 1 1
} -returnCodes error -match glob -result {index_1 is not strictly increasing at 1}

test interp-bilinear-2.2 {repeated index_2 point fails} -body {
    ::epocharc::interp::bilinear $index_1 {0 2 2} $values 1 1
} -returnCodes error -match glob -result {index_2 is not strictly increasing at 2}

test interp-bilinear-2.3 {missing row fails} -body {
    ::epocharc::interp::bilinear $index_1 $index_2 {{1 2 4} {3 5 11}} 1 1
} -returnCodes error -match glob -result {table has 2 rows, index_1 has 3 points}

test interp-bilinear-2.4 {a word in the table fails} -body {
    ::epocharc::interp::bilinear $index_1 $index_2 {{1 2 4} {3 x 11} {7 13 29}} 1 1
} -returnCodes error -match glob -result {*non-number "x"}

test interp-bilinear-2.5 {empty index fails} -body {
    ::epocharc::interp::bilinear {} $index_2 {} 1 1
} -returnCodes error -match glob -result {index_1 is empty}

test interp-bilinear-2.6 {a lookup point that is no number fails} -body {
    lookup 1 fast
} -returnCodes error -match glob -result {*"fast" is not a number}

# one axis, slope 2 in the first interval and 4 in the last
test interp-linear-1.0 {grid points and midpoints} -body {
    set index {0 1 3}
    set row {1 3 11}
    list [::epocharc::interp::linear $index $row 1] [::epocharc::interp::linear $index $row 0.5] \
        [::epocharc::interp::linear $index $row 2]
} -result {3.0 2.0 7.0}

test interp-linear-1.1 {outside uses the nearest interval} -body {
    set index {0 1 3}
    set row {1 3 11}
    list [::epocharc::interp::linear $index $row 4] [::epocharc::interp::linear $index $row -1]
} -result {15.0 -1.0}

test interp-linear-1.2 {unsorted index fails} -body {
    ::epocharc::interp::linear {1 0 3} {1 3 11} 0.5
} -returnCodes error -match glob -result {*not strictly increasing*}

test interp-linear-1.3 {fewer values than points fails} -body {
    ::epocharc::interp::linear {0 1 3} {1 3} 0.5
} -returnCodes error -match glob -result {values has 2 values, the index has 3}

cleanupTests
