package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set scratch [::epocharc::build_path test engine wave]
file delete -force $scratch
file mkdir $scratch

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# ramp from 0 to 1.8 between 1 and 2 ns, back to 0 at 4 ns
set ramp [::epocharc::wave::synthetic \
    v(a) {{0 0} {1e-9 0} {2e-9 1.8} {3e-9 1.8} {4e-9 0}} \
    v(b) {{0 1.8} {1.5e-9 1.8} {2.5e-9 0}}]

# reading wrdata text

test wave-parse-1.0 {two nodes in column pairs} -body {
    set wave [::epocharc::wave::parse " 0 0.1 0 1.7\n 1e-12 0.2 1e-12 1.6\n 2e-12 0.3 2e-12 1.5\n" {v(a) v(b)}]
    list [dict keys $wave] [dict get $wave time] [dict get $wave v(b)]
} -result {{time v(a) v(b)} {0 1e-12 2e-12} {1.7 1.6 1.5}}

test wave-parse-1.1 {a row one column short fails} -body {
    ::epocharc::wave::parse "0 0.1 0 1.7\n1e-12 0.2 1e-12\n" {v(a) v(b)} deck.data
} -returnCodes error -match glob -result {deck.data: row 2 has 3 columns, expected 4}

test wave-parse-1.2 {a word in place of a value fails} -body {
    ::epocharc::wave::parse "0 0.1\n1e-12 nan?\n" {v(a)}
} -returnCodes error -match glob -result {*non-number*}

test wave-parse-1.2a {a brace or quote in a row fails with its row, and so does a word in a time column} -body {
    list [catch {::epocharc::wave::parse "0 0.1\n1e-12 \{0.2\n" {v(a)} deck.data} message] $message \
        [catch {::epocharc::wave::parse "0 0.1\n1e-12 \"0.2\n" {v(a)} deck.data} message] $message \
        [catch {::epocharc::wave::parse "0 0.1\nt 0.2\n" {v(a)} deck.data} message] $message
} -result {1 {deck.data: row 2 holds a quote or brace, not numbers} 1 {deck.data: row 2 holds a quote or brace, not numbers} 1 {deck.data: row 2 holds a non-number "t"}}

test wave-stored-1.1 {a wave kept as its columns reads back equal, and ngspice text still parses} -body {
    set text " 0 0.1 0 1.7\n 1e-12 0.2 1e-12 1.6\n 2e-12 0.3 2e-12 1.5\n"
    set wave [::epocharc::wave::parse $text {v(a) v(b)}]
    list [expr {[::epocharc::wave::stored [string trim " $wave "] {v(a) v(b)}] eq $wave}] \
        [expr {[::epocharc::wave::stored $text {v(a) v(b)}] eq $wave}]
} -result {1 1}

test wave-stored-1.2 {columns of unequal length, a single row and nodes in another order fail} -body {
    list [catch {::epocharc::wave::stored {time {0 1e-12} v(a) {0.1 0.2} v(b) {1.7}} {v(a) v(b)} entry} message] $message \
        [catch {::epocharc::wave::stored {time 0 v(a) 0.1} {v(a)} entry} message] $message \
        [catch {::epocharc::wave::stored {time {0 1e-12} v(b) {1.7 1.6} v(a) {0.1 0.2}} {v(a) v(b)} entry} message] $message
} -result {1 {entry: the columns of the time and v(b) differ in length} 1 {entry: 1 rows, a waveform needs at least 2} 1 {entry: row 1 has 6 columns, expected 4}}

test wave-parse-1.3 {time columns that disagree fail} -body {
    ::epocharc::wave::parse "0 0.1 0 1.7\n1e-12 0.2 2e-12 1.6\n" {v(a) v(b)}
} -returnCodes error -match glob -result {*unequal time columns*}

test wave-parse-1.4 {time running backwards fails} -body {
    ::epocharc::wave::parse "0 0.1\n2e-12 0.2\n1e-12 0.3\n" {v(a)}
} -returnCodes error -match glob -result {*time runs backwards at row 3*}

test wave-parse-1.5 {one row is not a waveform} -body {
    ::epocharc::wave::parse "0 0.1\n" {v(a)}
} -returnCodes error -match glob -result {*1 rows*}

test wave-parse-1.6 {empty text fails} -body {
    ::epocharc::wave::parse "" {v(a)}
} -returnCodes error -match glob -result {*0 rows*}

test wave-parse-1.7 {no nodes fails} -body {
    ::epocharc::wave::parse "0 0\n1 1\n" {}
} -returnCodes error -match glob -result {*no nodes*}

test wave-read-1.0 {missing file fails with its path} -body {
    ::epocharc::wave::read_file [file join $scratch none.data] {v(a)}
} -returnCodes error -match glob -result {*none.data is missing}

test wave-read-1.1 {written text reads back} -body {
    set path [file join $scratch ramp.data]
    ::epocharc::wave::write_file $path $ramp {v(a) v(b)}
    set back [::epocharc::wave::read_file $path {v(a) v(b)}]
    set same 1
    foreach node {time v(a) v(b)} {
        foreach x [dict get $back $node] y [dict get $ramp $node] {
            if {![near $x $y 1e-8]} {
                set same 0
            }
        }
    }
    set same
} -result 1

# crossings

test wave-cross-1.0 {rising crossing interpolates inside the ramp} -body {
    near [::epocharc::wave::cross $ramp v(a) 0.9 rise] 1.5e-9
} -result 1

test wave-cross-1.1 {falling crossing} -body {
    near [::epocharc::wave::cross $ramp v(a) 0.45 fall] 3.75e-9
} -result 1

test wave-cross-1.2 {either edge takes the first} -body {
    list [near [::epocharc::wave::cross $ramp v(b) 0.9 either] 2e-9] \
        [near [::epocharc::wave::cross $ramp v(a) 0.9 either -nth 2] 3.5e-9]
} -result {1 1}

test wave-cross-1.3 {-after skips earlier crossings} -body {
    near [::epocharc::wave::cross $ramp v(a) 0.9 either -after 1.6e-9] 3.5e-9
} -result 1

test wave-cross-1.4 {-after just past the only crossing finds none} -body {
    ::epocharc::wave::cross $ramp v(a) 0.9 rise -after 1.50001e-9
} -returnCodes error -match glob -result {v(a) has 0 rise crossing(s) of 0.9 after 1.50001e-9*}

test wave-cross-1.5 {-after just before the crossing finds it} -body {
    near [::epocharc::wave::cross $ramp v(a) 0.9 rise -after 1.49999e-9] 1.5e-9
} -result 1

test wave-cross-1.6 {a level reached exactly counts} -body {
    near [::epocharc::wave::cross $ramp v(a) 1.8 rise] 2e-9
} -result 1

test wave-cross-1.7 {a level just past the top is never crossed} -body {
    ::epocharc::wave::cross $ramp v(a) 1.8000001 rise
} -returnCodes error -match glob -result {*0 rise crossing*}

test wave-cross-1.8 {a second rise that does not exist} -body {
    ::epocharc::wave::cross $ramp v(a) 0.9 rise -nth 2
} -returnCodes error -match glob -result {*1 rise crossing(s)*crossing 2*}

test wave-cross-1.9 {unknown node fails} -body {
    ::epocharc::wave::cross $ramp v(z) 0.9 rise
} -returnCodes error -match glob -result {*no node v(z)*}

test wave-cross-1.10 {bad edge, count and option fail} -body {
    list [catch {::epocharc::wave::cross $ramp v(a) 0.9 up}] \
        [catch {::epocharc::wave::cross $ramp v(a) 0.9 rise -nth 0}] \
        [catch {::epocharc::wave::cross $ramp v(a) 0.9 rise -before 1}] \
        [catch {::epocharc::wave::cross $ramp v(a) 0.9 rise -after}] \
        [catch {::epocharc::wave::cross $ramp v(a) half rise}]
} -result {1 1 1 1 1}

test wave-cross-1.11 {a rise and a fall in the first sample interval are found} -body {
    set step [::epocharc::wave::synthetic v(up) {{0 0} {1e-9 1.8} {2e-9 1.8}} v(down) {{0 1.8} {1e-9 0}}]
    list [near [::epocharc::wave::cross $step v(up) 0.45 rise] 0.25e-9] \
        [near [::epocharc::wave::cross $step v(down) 0.45 fall] 0.75e-9]
} -result {1 1}

# values, extremes and charge

test wave-value-1.0 {value between samples} -body {
    list [near [::epocharc::wave::value $ramp v(a) 1.25e-9] 0.45] \
        [near [::epocharc::wave::value $ramp v(a) 3e-9] 1.8] \
        [near [::epocharc::wave::value $ramp v(a) 4e-9] 0.0]
} -result {1 1 1}

test wave-value-1.1 {a time just past the end fails} -body {
    ::epocharc::wave::value $ramp v(a) 4.000001e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test wave-value-1.2 {a time before the start fails} -body {
    ::epocharc::wave::value $ramp v(a) -1e-15
} -returnCodes error -match glob -result {*outside the waveform*}

test wave-extremes-1.0 {rising then falling node} -body {
    lassign [::epocharc::wave::extremes $ramp v(a) 0 4e-9] low high
    list [near $low 0] [near $high 1.8]
} -result {1 1}

test wave-extremes-1.1 {falling node, the other order} -body {
    set dip [::epocharc::wave::synthetic v(c) {{0 1.0} {1e-9 0.2} {2e-9 1.5} {3e-9 1.1}}]
    lassign [::epocharc::wave::extremes $dip v(c) 0 3e-9] low high
    list [near $low 0.2] [near $high 1.5]
} -result {1 1}

test wave-extremes-1.2 {window ends inside a ramp are interpolated} -body {
    lassign [::epocharc::wave::extremes $ramp v(a) 1.25e-9 1.5e-9] low high
    list [near $low 0.45] [near $high 0.9]
} -result {1 1}

test wave-extremes-1.3 {window past the end fails} -body {
    ::epocharc::wave::extremes $ramp v(a) 0 4.1e-9
} -returnCodes error -match glob -result {*leaves the waveform*}

test wave-extremes-1.4 {reversed window fails} -body {
    ::epocharc::wave::extremes $ramp v(a) 2e-9 1e-9
} -returnCodes error -match glob -result {*after its end*}

test wave-integral-1.0 {trapezoid of the whole pulse} -body {
    near [::epocharc::wave::integral $ramp v(a) 0 4e-9] [expr {1.8 * (0.5e-9 + 1e-9 + 0.5e-9)}]
} -result 1

test wave-integral-1.1 {partial intervals at both ends} -body {
    near [::epocharc::wave::integral $ramp v(a) 1.5e-9 3.5e-9] [expr {0.5 * (0.9 + 1.8) * 0.5e-9 + 1.8e-9 + 0.5 * (1.8 + 0.9) * 0.5e-9}]
} -result 1

test wave-integral-1.2 {negative current integrates to negative charge} -body {
    set current [::epocharc::wave::synthetic i(vdd) {{0 0} {1e-9 -2e-3} {2e-9 0}}]
    near [::epocharc::wave::integral $current i(vdd) 0 2e-9] -2e-12
} -result 1

test wave-integral-1.3 {window before the start fails} -body {
    ::epocharc::wave::integral $ramp v(a) -1e-9 1e-9
} -returnCodes error -match glob -result {*leaves the waveform*}

# synthetic waveforms

test wave-synthetic-1.0 {nodes share the union of corner times and hold flat outside} -body {
    set values {}
    foreach v [dict get $ramp v(b)] {
        lappend values [format %.6g $v]
    }
    list [dict get $ramp time] $values
} -result {{0.0 1e-9 1.5e-9 2e-9 2.5e-9 3e-9 4e-9} {1.8 1.8 1.8 0.9 0 0 0}}

test wave-synthetic-1.1 {corner times that do not increase fail} -body {
    ::epocharc::wave::synthetic v(a) {{0 0} {1e-9 1} {1e-9 0}}
} -returnCodes error -match glob -result {*must increase*}

test wave-synthetic-1.2 {a corner without a value fails} -body {
    ::epocharc::wave::synthetic v(a) {{0 0} {1e-9}}
} -returnCodes error -match glob -result {*not a time and a value*}

test wave-synthetic-1.3 {odd arguments fail} -body {
    ::epocharc::wave::synthetic v(a)
} -returnCodes error -match glob -result {*pairs*}

test wave-synthetic-1.4 {a node with a single corner holds its value throughout} -body {
    set wave [::epocharc::wave::synthetic a {{0 0} {1 1}} b {{0.5 0.7}}]
    list [dict get $wave time] [dict get $wave a] [dict get $wave b]
} -result {{0.0 0.5 1.0} {0.0 0.5 1.0} {0.7 0.7 0.7}}

cleanupTests
