package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

namespace import ::epocharc::logic::*

proc error_text {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return "[lindex [dict get $options -errorcode] 1] $message"
}

# operators and precedence
test logic-1.1 {and binds tighter than or} -body {
    truth_table {A | B & C} {A B C}
} -result {0 0 0 1 1 1 1 1}

test logic-1.2 {plus, star and juxtaposition} -body {
    list [truth_table {A B + C} {A B C}] [truth_table {A*B+C} {A B C}]
} -result {{0 1 0 1 0 1 1 1} {0 1 0 1 0 1 1 1}}

test logic-1.3 {prefix and postfix inversion} -body {
    list [truth_table {!A} {A}] [truth_table {A'} {A}] [truth_table {!A'} {A}] [truth_table {(A B)'} {A B}]
} -result {{1 0} {1 0} {0 1} {1 1 1 0}}

test logic-1.4 {xor binds tighter than and} -body {
    truth_table {A & B ^ C} {A B C}
} -result {0 0 0 0 0 1 1 0}

test logic-1.5 {constants} -body {
    list [truth_table {A | 1} {A}] [truth_table {A & 0} {A}]
} -result {{1 1} {0 0}}

test logic-1.6 {names of the pins and IQ} -body {
    variables [parse {(D&DE) | (IQ&!DE)}]
} -result {D DE IQ}

# parse errors
test logic-2.1 {unbalanced parenthesis} -body {
    error_text {parse {A & (B}}
} -result {LOGIC cannot read "A & (B": missing ")"}

test logic-2.2 {trailing operator} -body {
    error_text {parse {A &}}
} -result {LOGIC cannot read "A &": expression ends early}

test logic-2.3 {unknown character} -body {
    error_text {parse {A # B}}
} -result {LOGIC cannot read "A # B": unexpected "#" at offset 2}

test logic-2.4 {empty expression} -body {
    error_text {parse {  }}
} -result {LOGIC cannot read an empty expression}

test logic-2.5 {stray closing parenthesis} -body {
    error_text {parse {A)}}
} -result {LOGIC cannot read "A)": unexpected ")" at offset 1}

test logic-2.6 {a name outside the table} -body {
    error_text {truth_table {A & Q} {A B}}
} -match glob -result {LOGIC "A & Q" uses Q, which is not among*}

# reduction to a sum of products
test logic-3.1 {the enable flip-flop} -body {
    set names {D DE IQ}
    set table [truth_table {(D&DE) | (IQ&!DE)} $names]
    set reduced [sop $table $names]
    list $reduced [expr {[truth_table $reduced $names] eq $table}]
} -result {{(D&DE) | (!DE&IQ)} 1}

test logic-3.2 {the scan flip-flop} -body {
    reduce {D SCE' + SCD*SCE} {D SCD SCE}
} -result {(D&!SCE) | (SCD&SCE)}

test logic-3.3 {redundant terms are dropped} -body {
    reduce {A&B | A&!B | A&C} {A B C}
} -result A

test logic-3.4 {constant tables} -body {
    list [sop {0 0 0 0} {A B}] [sop {1 1 1 1} {A B}]
} -result {0 1}

test logic-3.5 {xor of three needs every minterm} -body {
    set reduced [reduce {A^B^C} {A B C}]
    list [llength [split $reduced |]] [equivalent $reduced {A^B^C}]
} -result {4 1}

test logic-3.6 {a table of the wrong length} -body {
    error_text {sop {0 1 1} {A B}}
} -match glob -result {LOGIC a table over 2 names needs 4 rows, not 3}

test logic-3.7 {a table holding X} -body {
    error_text {sop {0 1 X 1} {A B}}
} -result {LOGIC table row 2 holds "X", not 0 or 1}

# equivalence by truth table
test logic-4.1 {same function, different text} -body {
    list [equivalent {(D&DE) | (IQ&!DE)} {DE D + DE' IQ}] [equivalent {A} {A&(B|!B)}]
} -result {1 1}

test logic-4.2 {different functions with similar text} -body {
    list [equivalent {(D&DE) | (IQ&!DE)} {(D&DE) | (IQ&DE)}] [equivalent {CLK} {!CLK}]
} -result {0 0}

cleanupTests
