package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

proc ps {value} {
    return [format %.4f [expr {$value * 1e3}]]
}

proc grid_of {index_1 index_2 values {states 1}} {
    dict create index_1 $index_1 index_2 $index_2 values $values floors {} states $states calls 0
}

# a pulse row of 0.1 and 0.3 ns slews with the midpoint's value, checked
proc row_errors {low high middle} {
    set grid [grid_of {0.1 0.3} {} [list {0.1 1} $low {0.3 1} $high {0.2 1} $middle]]
    ::epocharc::refine::edge_errors $grid [::epocharc::refine::candidates $grid]
}

proc of_axis {candidates axis} {
    lmap candidate $candidates {
        if {[dict get $candidate axis] ne $axis} {
            continue
        }
        dict get $candidate point
    }
}

# interpolation share

test refine-1.1 {the share is 1.25 ps up to 40 ps and 5% less 0.75 ps above, of either sign} -body {
    lmap value {0 0.03 0.04 0.06 0.1 -0.1} {ps [::epocharc::refine::share $value]}
} -result {1.2500 1.2500 1.2500 2.2500 4.2500 4.2500}

test refine-1.2 {an edge midpoint 1.26 ps off a 30 ps line misses its share, 1.24 ps off does not} -body {
    lmap offset {0.00126 0.00124 -0.00126 -0.00124} {
        llength [dict get [lindex [row_errors 0.03 0.03 [expr {0.03 + $offset}]] 1] related]
    }
} -result {1 0 1 0}

# side-state values

test refine-2.1 {a side state gives its own value} -body {
    set grid [grid_of {0.5} {0.5} {{0.5 0.5 1} 0.12 {0.5 0.5 2} 0.15} 2]
    list [::epocharc::refine::value $grid {0.5 0.5} 1] [::epocharc::refine::value $grid {0.5 0.5} 2]
} -result {0.12 0.15}

test refine-2.2 {the slowest side state is the largest value, in any order} -body {
    lmap values {{0.12 0.15 0.1} {0.15 0.12 0.1} {0.1 0.12 0.15} {-0.2 -0.05 -0.1}} {
        lassign $values one two three
        ::epocharc::refine::value [grid_of {0.5} {0.5} \
            [list {0.5 0.5 1} $one {0.5 0.5 2} $two {0.5 0.5 3} $three] 3] {0.5 0.5} ""
    }
} -result {0.15 0.15 0.15 -0.05}

test refine-2.3 {a point not searched fails, naming the point and state} -body {
    set grid [grid_of {0.5} {0.5} {{0.5 0.5 1} 0.12} 2]
    list [catch {::epocharc::refine::value $grid {0.5 1.5} 1} one options] $one [dict get $options -errorcode] \
        [catch {::epocharc::refine::value $grid {0.5 0.5} ""} two] $two
} -result {1 {no searched value at 0.5 1.5 1} {EPOCHARC GRID} 1 {no searched value at 0.5 0.5 2}}

test refine-2.4 {a side-state value that is no number fails} -body {
    ::epocharc::refine::value [grid_of {0.5} {0.5} {{0.5 0.5 1} 0.12 {0.5 0.5 2} abc} 2] {0.5 0.5} ""
} -returnCodes error -match glob -result {*0.5 0.5 2*}

# candidates

set square [grid_of {0.01 0.5 1.5} {0.01 0.5 1.5} {}]

test refine-3.1 {related-slew midpoints lie on the first and last constrained slews only} -body {
    of_axis [::epocharc::refine::candidates $square] related
} -result {{0.255 0.01} {0.255 1.5} {1 0.01} {1 1.5}}

test refine-3.2 {constrained-slew midpoints lie on the first and last related slews only} -body {
    of_axis [::epocharc::refine::candidates $square] constrained
} -result {{0.01 0.255} {1.5 0.255} {0.01 1} {1.5 1}}

test refine-3.3 {every cell has a centre with its four corners} -body {
    lmap candidate [::epocharc::refine::candidates $square] {
        if {[dict get $candidate axis] ne "centre"} {
            continue
        }
        list [dict get $candidate point] [dict get $candidate corners]
    }
} -result {{{0.255 0.255} {{0.01 0.01} {0.01 0.5} {0.5 0.01} {0.5 0.5}}}\
    {{0.255 1} {{0.01 0.5} {0.01 1.5} {0.5 0.5} {0.5 1.5}}}\
    {{1 0.255} {{0.5 0.01} {0.5 0.5} {1.5 0.01} {1.5 0.5}}}\
    {{1 1} {{0.5 0.5} {0.5 1.5} {1.5 0.5} {1.5 1.5}}}}

test refine-3.4 {a pulse row has one midpoint for each interval, the last included} -body {
    lmap candidate [::epocharc::refine::candidates [grid_of {0.01 0.5 1.5 3} {} {}]] {
        list [dict get $candidate point] [dict get $candidate interval] [dict get $candidate corners]
    }
} -result {{0.255 {0.01 0.5} {0.01 0.5}} {1 {0.5 1.5} {0.5 1.5}} {2.25 {1.5 3} {1.5 3}}}

# predictions of searched points

test refine-4.1 {a prediction is the corners' mean in each state, and the mean of each corner's slowest} -body {
    set grid [grid_of {0.1 0.3} {0.2 0.6} {
        {0.1 0.2 1} 0.1 {0.1 0.6 1} 0.2 {0.3 0.2 1} 0.3 {0.3 0.6 1} 0.4
        {0.1 0.2 2} 0.5 {0.1 0.6 2} 0.3 {0.3 0.2 2} 0.2 {0.3 0.6 2} 0.1} 2]
    set centre [lindex [::epocharc::refine::candidates $grid] end]
    lmap state {1 2 {}} {format %.6g [::epocharc::refine::predicted $grid $centre $state]}
} -result {0.25 0.275 0.375}

test refine-4.2 {the parabola through three points is exact for a quadratic, off the points and in the last interval} -body {
    set xs {0.01 0.5 1.5}
    set ys [lmap x $xs {expr {2.0 * $x * $x - 3.0 * $x + 1.0}}]
    list [format %.9g [::epocharc::refine::lagrange $xs $ys 0.8]] \
        [format %.9g [::epocharc::refine::lagrange $xs $ys 1.2]] \
        [format %.9g [::epocharc::refine::lagrange [lreverse $xs] [lreverse $ys] 1.2]]
} -result {-0.12 0.28 0.28}

# values x cubed, whose parabola through a, b and c misses by (x-a)(x-b)(x-c)
proc cubed_row {index} {
    set values [dict create]
    foreach x $index {
        dict set values "$x 1" [expr {$x ** 3}]
    }
    grid_of $index {} $values
}

proc curved_at {grid point} {
    foreach candidate [::epocharc::refine::candidates $grid] {
        if {[dict get $candidate point] eq $point} {
            return [format %.9g [::epocharc::refine::curved $grid $candidate 1]]
        }
    }
    error "no candidate $point"
}

test refine-4.3 {a midpoint with a neighbour on both sides takes the mean of the two parabolas} -body {
    curved_at [cubed_row {0.01 0.5 1.5 3}] 1
} -result 0.87375

test refine-4.4 {an edge midpoint of a table takes the parabolas along its own line} -body {
    set across [dict create]
    set along [dict create]
    foreach x {0.01 0.5 1.5 3} {
        foreach y {0.01 1.5} {
            dict set across "$y $x 1" [expr {$x ** 3 + $y}]
            dict set along "$x $y 1" [expr {$x ** 3 + $y}]
        }
    }
    list [curved_at [grid_of {0.01 1.5} {0.01 0.5 1.5 3} $across] {1.5 1}] \
        [curved_at [grid_of {0.01 0.5 1.5 3} {0.01 1.5} $along] {1 1.5}] \
        [curved_at [grid_of {0.01 0.5 1.5 3} {0.01 1.5} $along] {1 0.01}]
} -result {2.37375 2.37375 0.88375}

test refine-4.5 {a neighbour on one side gives one parabola} -body {
    set grid [cubed_row {0.01 0.5 1.5}]
    list [curved_at $grid 0.255] [curved_at $grid 1]
} -result {-0.05814975 1.2475}

test refine-4.6 {without a neighbour the corners' mean is taken} -body {
    curved_at [grid_of {0.1 0.3} {} {{0.1 1} 0.1 {0.3 1} 0.2}] 0.2
} -result 0.15

# edge errors

test refine-5.1 {a midpoint just past its share splits its interval and makes a miss line} -body {
    lassign [row_errors 0.1 0.1 0.10448] errors splits misses
    list [ps [dict get $errors related {0.1 0.3} ""]] $splits $misses
} -result {4.4800 {related {{0.1 0.3}} constrained {}} {{0.2 ns by +4.48 ps on 4.47 ps}}}

test refine-5.2 {a midpoint just inside its share, above or below, splits nothing} -body {
    lmap middle {0.10446 0.09597} {lrange [row_errors 0.1 0.1 $middle] 1 2}
} -result {{{related {} constrained {}} {}} {{related {} constrained {}} {}}}

test refine-5.3 {below its line a midpoint is held to the share of its own smaller value} -body {
    lassign [row_errors 0.1 0.1 0.09594] errors splits misses
    list $splits $misses
} -result {{related {{0.1 0.3}} constrained {}} {{0.2 ns by -4.06 ps on 4.05 ps}}}

test refine-5.4 {errors are kept by axis, interval and line, and only the missing interval splits} -body {
    set grid [grid_of {0.1 0.3} {0.2 0.6} {
        {0.1 0.2 1} 0.1 {0.1 0.6 1} 0.14 {0.3 0.2 1} 0.12 {0.3 0.6 1} 0.2
        {0.2 0.2 1} 0.111 {0.2 0.6 1} 0.168 {0.1 0.4 1} 0.121 {0.3 0.4 1} 0.15}]
    lassign [::epocharc::refine::edge_errors $grid [::epocharc::refine::candidates $grid]] errors splits misses
    list [dict map {axis intervals} $errors {
        dict map {interval lines} $intervals {dict map {line error} $lines {ps $error}}
    }] $splits $misses
} -result {{related {{0.1 0.3} {0.2 1.0000 0.6 -2.0000}} constrained {{0.2 0.6} {0.1 1.0000 0.3 -10.0000}}}\
    {related {} constrained {{0.2 0.6}}} {{0.3 ns, 0.4 ns by -10.00 ps on 6.75 ps}}}

# centre errors

test refine-6.1 {a centre's parts are its edge errors interpolated between the first and last lines} -body {
    set candidate [lindex [::epocharc::refine::candidates $square] 9]
    set errors {related {{0.01 0.5} {0.01 0.001 1.5 0.004}} constrained {{0.5 1.5} {0.01 -0.002 1.5 0.003}}}
    list [dict get $candidate point] [lmap part [::epocharc::refine::centre_error $square $candidate $errors] {ps $part}]
} -result {{0.255 1} {2.9933 -1.1779}}

# splits

test refine-7.1 {each split interval gains its midpoint} -body {
    set grid [::epocharc::refine::split $square {related {{0.5 1.5}} constrained {{0.5 1.5} {0.01 0.5}}}]
    list [dict get $grid index_1] [dict get $grid index_2]
} -result {{0.01 0.5 1 1.5} {0.01 0.255 0.5 1 1.5}}

test refine-7.2 {an interval named twice adds one point} -body {
    set grid [::epocharc::refine::split $square {related {{0.5 1.5} {0.01 0.5} {0.5 1.5}} constrained {}}]
    list [dict get $grid index_1] [dict get $grid index_2]
} -result {{0.01 0.255 0.5 1 1.5} {0.01 0.5 1.5}}

test refine-7.3 {a pulse row keeps its empty second index} -body {
    set grid [::epocharc::refine::split [grid_of {0.01 0.5 1.5} {} {}] {related {{0.01 0.5}} constrained {}}]
    list [dict get $grid index_1] [dict get $grid index_2]
} -result {{0.01 0.255 0.5 1.5} {}}

# new entries after a split: quadratic edges and a cross term, so the
# Coons patch is exact inside and the coarser grid's parabola on the edges

proc coons {r c} {
    expr {0.1 + 0.04 * $r * $r - 0.03 * $r - 0.05 * $c * $c + 0.07 * $c + 0.02 * $r * $c}
}

# the same with a term whose deviation differs between the two edges
proc skewed {r c} {
    expr {[coons $r $c] + 0.03 * $r * $r * $c}
}

set previous [grid_of {0.01 0.5 1.5} {0.01 0.5 1.5} {}]
set rows {0.01 0.2 0.5 1.2 1.5}
set columns {0.01 0.5 1.1 1.5}

# every entry of the grid from the surface but the one left out
proc filled {surface rows columns {left_out ""}} {
    set values [dict create]
    foreach r $rows {
        foreach c $columns {
            set point [::epocharc::refine::key $r $c]
            if {$point ne $left_out} {
                dict set values "$point 1" [$surface $r $c]
            }
        }
    }
    grid_of $rows $columns $values
}

proc exactness {surface points} {
    lmap point $points {
        lassign $point r c
        set grid [filled $surface $::rows $::columns $point]
        set error [expr {[::epocharc::refine::entry_prediction $grid $::previous $point 1] - [$surface $r $c]}]
        expr {abs($error) < 1e-12 ? "exact" : $error}
    }
}

test refine-8.1 {phases: 1 on the edge with one new slew, 2 inside with one, 3 with two} -body {
    set grid [filled coons $rows $columns]
    lmap point {{0.2 0.01} {1.2 1.5} {0.01 1.1} {1.5 1.1} {0.2 0.5} {1.2 0.5} {0.5 1.1} {0.2 1.1} {1.2 1.1}} {
        ::epocharc::refine::entry_phase $grid $previous $point
    }
} -result {1 1 1 1 2 2 2 3 3}

test refine-8.2 {an inside entry with one new slew is exact, in the first and last intervals} -body {
    exactness coons {{0.2 0.5} {1.2 0.5} {0.5 1.1}}
} -result {exact exact exact}

test refine-8.3 {an inside entry with two new slews is exact, in the first and last intervals} -body {
    exactness coons {{0.2 1.1} {1.2 1.1}}
} -result {exact exact}

test refine-8.4 {deviations that differ between the two edges are blended at the entry's place} -body {
    exactness skewed {{0.2 0.5} {1.2 0.5} {0.5 1.1} {0.2 1.1} {1.2 1.1}}
} -result {exact exact exact exact exact}

test refine-8.5 {an edge entry is interpolated linearly along its edge} -body {
    set grid [filled coons $rows $columns]
    set f [expr {(0.2 - 0.01) / 0.49}]
    set g [expr {(1.1 - 0.5) / 1.0}]
    list [expr {abs([::epocharc::refine::entry_prediction $grid $previous {0.2 0.01} 1]
            - ((1.0 - $f) * [coons 0.01 0.01] + $f * [coons 0.5 0.01])) < 1e-12}] \
        [expr {abs([::epocharc::refine::entry_prediction $grid $previous {1.5 1.1} 1]
            - ((1.0 - $g) * [coons 1.5 0.5] + $g * [coons 1.5 1.5])) < 1e-12}] \
        [expr {abs([::epocharc::refine::entry_prediction $grid $previous {1.5 1.1} 1] - [coons 1.5 1.1]) > 1e-4}]
} -result {1 1 1}

test refine-8.6 {an edge entry by the coarser grid's parabola is exact on a quadratic edge} -body {
    set grid [filled coons $rows $columns]
    lmap point {{0.2 0.01} {1.2 1.5} {0.01 1.1} {1.5 1.1}} {
        lassign $point r c
        set error [expr {[::epocharc::refine::edge_curve $grid $previous $point 1] - [coons $r $c]}]
        expr {abs($error) < 1e-12 ? "exact" : $error}
    }
} -result {exact exact exact exact}

test refine-8.7 {a pulse row takes phase 1, its line and its parabola} -body {
    set values [dict create]
    foreach x {0.01 0.5 1.5} {
        dict set values "$x 1" [expr {0.3 * $x * $x - 0.2 * $x + 0.15}]
    }
    set row [grid_of {0.01 0.5 1.2 1.5} {} $values]
    set coarse [grid_of {0.01 0.5 1.5} {} {}]
    list [::epocharc::refine::entry_phase $row $coarse 1.2] \
        [format %.9g [::epocharc::refine::entry_prediction $row $coarse 1.2 1]] \
        [format %.9g [::epocharc::refine::edge_curve $row $coarse 1.2 1]]
} -result {1 0.405 0.342}

test refine-8.8 {a whole slew as the kit writes it, 1.0, is an edge of the table} -body {
    set grid [grid_of {0.01 0.255 0.5} {0.01 0.5 1.0} {}]
    ::epocharc::refine::entry_phase $grid [grid_of {0.01 0.5} {0.01 0.5 1.0} {}] {0.255 1}
} -result 1

# grids by slew and by index

proc sorted {values} {
    lsort -stride 2 -index 0 $values
}

test refine-9.1 {a table's values go to slews and back unchanged, floors kept} -body {
    set found [dict create values {} floors {{2 1 2}} calls 12]
    set number 0
    foreach i {0 1 2} {
        foreach j {0 1} {
            foreach n {1 2} {
                dict set found values "$i $j $n" [expr {0.01 * [incr number]}]
            }
        }
    }
    set spec {kind constraint index_1 {0.01 0.5 1.5} index_2 {0.01 1.5} stimuli {one two}}
    set grid [::epocharc::char::slew_grid $spec $found]
    lassign [::epocharc::char::indexed $grid] values floors
    list [dict get $grid values {1.5 1.5 2}] [dict get $grid floors] [dict get $grid states] [dict get $grid calls] \
        [expr {[sorted $values] eq [sorted [dict get $found values]]}] $floors
} -result {0.12 {{1.5 1.5 2}} 2 12 1 {{2 1 2}}}

test refine-9.2 {a pulse row's values go to slews and back unchanged, floors kept} -body {
    set found {values {{0 1} 0.11 {1 1} 0.13 {2 1} 0.19} floors {{0 1}} calls 3}
    set spec {kind pulse index_1 {0.06 0.3 1.5} index_2 {0.01 1.5} stimuli {one}}
    set grid [::epocharc::char::slew_grid $spec $found]
    lassign [::epocharc::char::indexed $grid] values floors
    list [dict get $grid index_2] [sorted [dict get $grid values]] [dict get $grid floors] \
        [expr {[sorted $values] eq [sorted [dict get $found values]]}] $floors
} -result {{} {{0.06 1} 0.11 {0.3 1} 0.13 {1.5 1} 0.19} {{0.06 1}} 1 {{0 1}}}

test refine-9.3 {a grid without one of its entries cannot go back to indices} -body {
    ::epocharc::char::indexed [grid_of {0.06 0.3} {} {{0.06 1} 0.11}]
} -returnCodes error -result {no searched value at 0.3 1}

# refinement with the searches stood in for by a surface in ns, the
# second side state 4 ps below the first

proc curved_surface {r c n} {
    expr {0.04 * exp(-$r / 0.15) - 0.03 * exp(-$c / 0.2) + 0.02 * $r * $c + 0.03 * $r - 0.004 * ($n - 1)}
}

proc flat_surface {r c n} {
    expr {0.1 + 0.02 * $r + 0.03 * $c + 0.01 * $r * $c - 0.004 * ($n - 1)}
}

proc slowest_on {surface r c} {
    expr {max([$surface $r $c 1], [$surface $r $c 2])}
}

proc surface_grid {surface index} {
    set values [dict create]
    foreach r $index {
        foreach c $index {
            foreach n {1 2} {
                dict set values "[::epocharc::refine::key $r $c] $n" [$surface $r $c $n]
            }
        }
    }
    grid_of $index $index $values 2
}

proc refined {surface rounds {index {0.01 0.5 1.5}}} {
    set ::surface $surface
    set ::stages {}
    rename ::epocharc::char::search_points ::saved_search_points
    rename ::epocharc::char::decide_points ::saved_decide_points
    proc ::epocharc::char::search_points {spec name predictions log_var {first ""}} {
        lappend ::stages $name
        set values [dict map {key prediction} $predictions {
            lassign $key r c n
            $::surface $r $c $n
        }]
        dict create values $values floors {} calls [dict size $values]
    }
    proc ::epocharc::char::decide_points {spec name points log_var} {
        lappend ::stages $name
        dict map {point figures} $points {
            set limit [slowest_on $::surface {*}$point]
            set high [expr {[dict get $figures value] + [dict get $figures band]}]
            set low [expr {[dict get $figures value] - [dict get $figures band]}]
            set side [expr {$limit > $high ? "high" : ($limit < $low ? "low" : "")}]
            dict create within [expr {$side eq ""}] side $side runs 4 high 1 low 1
        }
    }
    set log {}
    try {
        ::epocharc::char::refine_grid [dict create kind constraint stimuli {one two} rounds $rounds] \
            [surface_grid $surface $index] log
    } finally {
        rename ::epocharc::char::search_points {}
        rename ::epocharc::char::decide_points {}
        rename ::saved_search_points ::epocharc::char::search_points
        rename ::saved_decide_points ::epocharc::char::decide_points
    }
}

test refine-10.1 {a surface curved at small slews gains points, and the rounds stop when nothing misses} -body {
    set grid [refined curved_surface 6]
    list [expr {[llength [dict get $grid index_1]] > 3}] [expr {[llength [dict get $grid index_2]] > 3}] \
        [expr {[dict get $grid rounds] < 6}] [dict get $grid misses] \
        [expr {[dict get $grid index_1] eq [lsort -real -unique [dict get $grid index_1]]}]
} -result {1 1 1 {} 1}

test refine-10.2 {every cell centre of the refined grid lies within its share of the bilinear interpolation} -body {
    set grid [refined curved_surface 6]
    set rows [dict get $grid index_1]
    set columns [dict get $grid index_2]
    set table [lmap r $rows {
        lmap c $columns {::epocharc::refine::value $grid [::epocharc::refine::key $r $c] ""}
    }]
    set outside {}
    set checked 0
    foreach r0 [lrange $rows 0 end-1] r1 [lrange $rows 1 end] {
        foreach c0 [lrange $columns 0 end-1] c1 [lrange $columns 1 end] {
            set r [expr {($r0 + $r1) / 2.0}]
            set c [expr {($c0 + $c1) / 2.0}]
            set limit [slowest_on curved_surface $r $c]
            set error [expr {$limit - [::epocharc::interp::bilinear $rows $columns $table $r $c]}]
            if {abs($error) > [::epocharc::refine::share $limit]} {
                lappend outside [list $r $c [ps $error]]
            }
            incr checked
        }
    }
    list [expr {$checked > 4}] $outside
} -result {1 {}}

test refine-10.3 {with one round a miss is kept in the grid's misses} -body {
    set grid [refined curved_surface 1]
    list [dict get $grid rounds] [dict get $grid index_1] [dict get $grid index_2] \
        [expr {[llength [dict get $grid misses]] > 0}] [lindex [dict get $grid misses] 0] $::stages
} -match glob -result {1 {0.01 0.5 1.5} {0.01 0.5 1.5} 1 {0.255 ns, 0.01 ns by * ps on * ps} r1_edges*}

test refine-10.4 {a bilinear surface stops after its first round without a miss} -body {
    set grid [refined flat_surface 6]
    list [dict get $grid rounds] [dict get $grid misses] [dict get $grid index_1] $::stages
} -result {1 {} {0.01 0.5 1.5} r1_edges}

# bowls whose edge midpoints lie 1 ps and 0.6 ps off their lines, inside
# their share of 1.8 ps, and whose centres lie twice that off a share of
# 1.75 ps

proc bowl {r c n} {
    expr {0.05 + 0.025 * (($r - 0.1) * (0.5 - $r) + ($c - 0.1) * (0.5 - $c)) - 0.004 * ($n - 1)}
}

proc shallow_bowl {r c n} {
    expr {0.05 + 0.015 * (($r - 0.1) * (0.5 - $r) + ($c - 0.1) * (0.5 - $c)) - 0.004 * ($n - 1)}
}

test refine-10.5 {a centre predicted past its share splits both axes whose parts pass half of it} -body {
    set grid [refined bowl 2 {0.1 0.5}]
    list [dict get $grid rounds] [dict get $grid index_1] [dict get $grid index_2] [dict get $grid misses] $::stages
} -result {2 {0.1 0.3 0.5} {0.1 0.3 0.5} {} {r1_edges r2_entries_3 r2_edges}}

test refine-10.6 {in the last round a centre predicted past its share is decided, and a miss is kept} -body {
    set grid [refined bowl 1 {0.1 0.5}]
    list [dict get $grid index_1] [dict get $grid misses] $::stages
} -result {{0.1 0.5} {{0.3 ns, 0.3 ns above its share}} {r1_edges r1_centres}}

test refine-10.7 {a centre predicted past half its share is decided, and kept where within} -body {
    set grid [refined shallow_bowl 2 {0.1 0.5}]
    list [dict get $grid rounds] [dict get $grid index_1] [dict get $grid misses] $::stages
} -result {1 {0.1 0.5} {} {r1_edges r1_centres}}

test refine-10.8 {a whole slew as the kit writes it, 1.0, is refined like any other} -body {
    set grid [refined curved_surface 2 {0.01 1.0 2.0}]
    list [dict get $grid rounds] [expr {[llength [dict get $grid index_1]] > 3}]
} -result {2 1}

# searches from a prediction, with the transient and criterion stood in
# for by a limit in seconds: a run passes at or above it

set deck [dict create session stub path stub.sp form {} kind constraint criterion capture place follow \
    step 5e-12 after 1e-9 nodes {} vdd 1.8 series 1]
set key {0.5 0.5 1}
set entry [dict create stimulus {} related_slew 0.5 constrained_slew 0.5 load 0.0005]
set wide [::epocharc::char::wide_ends constraint $entry]
set pulse_entry [dict create stimulus {} slew 0.06 load 0.0005]
set pulse_wide [::epocharc::char::wide_ends pulse $pulse_entry]

proc expanded {limit predicted entry wide {first ""}} {
    set ::limit $limit
    rename ::epocharc::char::judge_run ::saved_judge_run
    proc ::epocharc::char::judge_run {context phase values state} {
        set verdicts [dict create]
        dict for {key value} $values {
            dict set verdicts $key [dict create pass [expr {$value >= $::limit}] score "" reason stub]
            dict lappend state log "$phase $value"
        }
        return [list $verdicts $state]
    }
    set log {}
    try {
        ::epocharc::char::expand_entry $::deck $::key $entry $predicted $wide log $first
    } finally {
        rename ::epocharc::char::judge_run {}
        rename ::saved_judge_run ::epocharc::char::judge_run
    }
}

# the found value above the limit in ps, and the run count
proc landed {limit predicted} {
    set found [expanded $limit $predicted $::entry $::wide]
    list [format %.3f [expr {([dict get $found values $::key] - $limit) * 1e12}]] [dict get $found calls]
}

test refine-11.1 {a prediction within 0.5 ps of the limit takes three runs after the reference} -body {
    list [landed 1.2e-10 1.203e-10] [landed 1.2e-10 1.197e-10] [landed 1.2e-10 1.2e-10]
} -result {{0.050 4} {0.200 4} {0.000 4}}

test refine-11.1a {with a first step of 0.25 ps a prediction within it takes two runs after the reference, one past it four} -body {
    lmap predicted {1.2002e-10 1.1998e-10 1.203e-10 1.197e-10} {
        set found [expanded 1.2e-10 $predicted $entry $wide 2.5e-13]
        list [format %.3f [expr {([dict get $found values $key] - 1.2e-10) * 1e12}]] [dict get $found calls]
    }
} -result {{0.020 3} {0.230 3} {0.050 5} {0.200 5}}

test refine-11.2 {predictions far above and far below the limit both land within 0.25 ps on the passing side} -body {
    lmap predicted {2.2e-10 0.2e-10 -1.5e-9} {
        set above [lindex [landed 1.2e-10 $predicted] 0]
        expr {$above >= 0.0 && $above <= 0.25}
    }
} -result {1 1 1}

test refine-11.3 {a pulse whose limit lies below its floor returns the floor and marks it} -body {
    lmap predicted {1.1e-10 0.9e-10} {
        set found [expanded 0.8e-10 $predicted $pulse_entry $pulse_wide]
        list [format %.6g [expr {[dict get $found values $key] * 1e9}]] [dict get $found floors] [dict get $found calls]
    }
} -result {{0.100001 {{0.5 0.5 1}} 7} {0.100001 {{0.5 0.5 1}} 2}}

test refine-11.4 {a pulse whose limit lies just above its floor is searched and not marked} -body {
    set limit [expr {[dict get $pulse_wide floor] + 1e-13}]
    set found [expanded $limit 1.1e-10 $pulse_entry $pulse_wide]
    set above [expr {([dict get $found values $key] - $limit) * 1e12}]
    list [expr {$above >= 0.0 && $above <= 0.25}] [dict get $found floors]
} -result {1 {}}

test refine-11.5 {a limit just inside the twelve expansions lands, one just past them fails} -body {
    set inside [lindex [landed [expr {1e-10 + 2047.4e-12}] 1e-10] 0]
    list [expr {$inside >= 0.0 && $inside <= 0.25}] \
        [catch {expanded [expr {1e-10 + 2047.6e-12}] 1e-10 $entry $wide} message options] \
        [dict get $options -errorcode] $message
} -result {1 1 {EPOCHARC BISECT} {stub.sp, entry 0.5 0.5 1: no change of verdict within 2.048 ns of 0.1 ns}}

test refine-11.6 {a limit out of reach below the prediction fails} -body {
    expanded [expr {1e-10 - 2047.6e-12}] 1e-10 $entry $wide
} -returnCodes error -match glob -result {stub.sp, entry 0.5 0.5 1: no change of verdict*}

# decisions with the series, transient and criterion stood in for by a
# limit in seconds for each "POINT STATE": a run passes at or above it

set sides [list {side {D 0} from 0 to 1} {side {D 1} from 0 to 1}]

proc decided {kind stimuli points limits} {
    set ::limits $limits
    set ::judged {}
    set ::closed 0
    foreach name {open_series judge_run} {
        rename ::epocharc::char::$name ::saved_$name
    }
    rename ::epocharc::spice::close ::saved_close
    proc ::epocharc::char::open_series {spec name stimulus entry value} {
        dict create series 1 session stub path stub.sp form {} kind [dict get $spec kind] \
            criterion [dict get $spec criterion] place follow step 5e-12 after 1e-9 nodes {} vdd 1.8
    }
    proc ::epocharc::spice::close {args} {
        incr ::closed
    }
    proc ::epocharc::char::judge_run {context phase values state} {
        set verdicts [dict create]
        dict for {key value} $values {
            lappend ::judged [list $phase $key [format %.6g [expr {$value * 1e9}]]]
            set pass [expr {$value >= [dict get $::limits $key]}]
            dict set verdicts $key [dict create pass $pass score "" reason [expr {$pass ? "taken" : "held"}]]
        }
        return [list $verdicts $state]
    }
    set spec [dict create kind $kind stimuli $stimuli criterion capture preamble clocked]
    set log {}
    try {
        ::epocharc::char::decide_points $spec test $points log
    } finally {
        foreach name {open_series judge_run} {
            rename ::epocharc::char::$name {}
            rename ::saved_$name ::epocharc::char::$name
        }
        rename ::epocharc::spice::close {}
        rename ::saved_close ::epocharc::spice::close
    }
}

proc verdict_of {limit_1 limit_2} {
    set verdict [dict get [decided constraint $::sides {{0.5 0.5} {value 0.1 band 0.005}} \
        [list {0.5 0.5 1} $limit_1 {0.5 0.5 2} $limit_2]] {0.5 0.5}]
    list [dict get $verdict within] [dict get $verdict side] [dict get $verdict runs]
}

test refine-12.1 {a point passing at its high end in every state and failing at its low end in one is within} -body {
    list [verdict_of 0.1e-9 0.09e-9] [verdict_of 0.09e-9 0.1e-9] [verdict_of 0.09e-9 0.09501e-9]
} -result {{1 {} 5} {1 {} 6} {1 {} 6}}

test refine-12.2 {a state failing at the high end makes the point leave high, in either state} -body {
    list [verdict_of 0.10501e-9 0.09e-9] [verdict_of 0.09e-9 0.10501e-9] [verdict_of 0.10499e-9 0.09e-9]
} -result {{0 high 2} {0 high 5} {1 {} 5}}

test refine-12.3 {every state passing at the low end makes the point leave low} -body {
    list [verdict_of 0.09e-9 0.09499e-9] $::closed
} -result {{0 low 6} 2}

test refine-12.4 {a pulse whose low end lies under the ramp-length floor takes no run there} -body {
    lmap value {0.105 0.1051} {
        set verdict [dict get [decided pulse [lrange $sides 0 0] [list 0.06 [list value $value band 0.005]] \
            {{0.06 1} 0.08e-9}] 0.06]
        list [dict get $verdict within] [dict get $verdict side] [lmap run $::judged {lindex $run 2}]
    }
} -result {{1 {} {2.1 0.11}} {0 low {2.1 0.1101 0.1001}}}

test refine-12.5 {a point without its band fails} -body {
    decided constraint $sides {{0.5 0.5} {value 0.1}} {{0.5 0.5 1} 0.1e-9 {0.5 0.5 2} 0.1e-9}
} -returnCodes error -match glob -result {*band*}

cleanupTests
