namespace eval ::epocharc::logic {
    namespace export parse variables evaluate truth_table equivalent sop reduce
}

proc ::epocharc::logic::tokenize {text} {
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {[string is space $char]} {
            incr position
            continue
        }
        if {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_\[\]\.]*} $text word]} {
            lappend tokens [list name $word $position]
            incr position [string length $word]
            continue
        }
        switch -- $char {
            0 - 1 { lappend tokens [list const $char $position] }
            ! { lappend tokens [list not ! $position] }
            ' { lappend tokens [list postnot ' $position] }
            & - * { lappend tokens [list and $char $position] }
            | - + { lappend tokens [list or $char $position] }
            ^ { lappend tokens [list xor $char $position] }
            ( { lappend tokens [list open $char $position] }
            ) { lappend tokens [list close $char $position] }
            default {
                ::epocharc::fail LOGIC "cannot read \"$text\": unexpected \"$char\" at offset $position"
            }
        }
        incr position
    }
    return $tokens
}

# precedence as in Liberty: inversion, xor, and (or a space), or
proc ::epocharc::logic::parse {text} {
    variable source $text
    variable tokens [tokenize $text]
    variable cursor 0
    if {![llength $tokens]} {
        ::epocharc::fail LOGIC "cannot read an empty expression"
    }
    set tree [parse_or]
    if {$cursor < [llength $tokens]} {
        lassign [lindex $tokens $cursor] kind word position
        ::epocharc::fail LOGIC "cannot read \"$text\": unexpected \"$word\" at offset $position"
    }
    return $tree
}

proc ::epocharc::logic::peek {} {
    variable tokens
    variable cursor
    if {$cursor >= [llength $tokens]} {
        return end
    }
    return [lindex $tokens $cursor 0]
}

proc ::epocharc::logic::parse_or {} {
    variable cursor
    set tree [parse_and]
    while {[peek] eq "or"} {
        incr cursor
        set tree [list or $tree [parse_and]]
    }
    return $tree
}

proc ::epocharc::logic::parse_and {} {
    variable cursor
    set tree [parse_xor]
    while 1 {
        set kind [peek]
        if {$kind eq "and"} {
            incr cursor
            set tree [list and $tree [parse_xor]]
        } elseif {$kind in {name const not open}} {
            set tree [list and $tree [parse_xor]]
        } else {
            return $tree
        }
    }
}

proc ::epocharc::logic::parse_xor {} {
    variable cursor
    set tree [parse_unary]
    while {[peek] eq "xor"} {
        incr cursor
        set tree [list xor $tree [parse_unary]]
    }
    return $tree
}

proc ::epocharc::logic::parse_unary {} {
    variable tokens
    variable cursor
    variable source
    set kind [peek]
    if {$kind eq "not"} {
        incr cursor
        set tree [list not [parse_unary]]
    } elseif {$kind eq "name"} {
        set tree [list var [lindex $tokens $cursor 1]]
        incr cursor
    } elseif {$kind eq "const"} {
        set tree [list const [lindex $tokens $cursor 1]]
        incr cursor
    } elseif {$kind eq "open"} {
        incr cursor
        set tree [parse_or]
        if {[peek] ne "close"} {
            ::epocharc::fail LOGIC "cannot read \"$source\": missing \")\""
        }
        incr cursor
    } elseif {$kind eq "end"} {
        ::epocharc::fail LOGIC "cannot read \"$source\": expression ends early"
    } else {
        lassign [lindex $tokens $cursor] kind word position
        ::epocharc::fail LOGIC "cannot read \"$source\": unexpected \"$word\" at offset $position"
    }
    while {[peek] eq "postnot"} {
        incr cursor
        set tree [list not $tree]
    }
    return $tree
}

proc ::epocharc::logic::variables {tree} {
    set names {}
    switch -- [lindex $tree 0] {
        var { return [list [lindex $tree 1]] }
        const { return {} }
        not { return [variables [lindex $tree 1]] }
        default {
            foreach name [concat [variables [lindex $tree 1]] [variables [lindex $tree 2]]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
            return $names
        }
    }
}

proc ::epocharc::logic::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        var {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                ::epocharc::fail LOGIC "no value for $name"
            }
            return [expr {[dict get $values $name] ? 1 : 0}]
        }
        const { return [lindex $tree 1] }
        not { return [expr {![evaluate [lindex $tree 1] $values]}] }
        and { return [expr {[evaluate [lindex $tree 1] $values] && [evaluate [lindex $tree 2] $values]}] }
        or { return [expr {[evaluate [lindex $tree 1] $values] || [evaluate [lindex $tree 2] $values]}] }
        xor { return [expr {[evaluate [lindex $tree 1] $values] ^ [evaluate [lindex $tree 2] $values]}] }
    }
}

# the first name is the top bit of the row number
proc ::epocharc::logic::truth_table {text names} {
    set tree [parse $text]
    foreach name [variables $tree] {
        if {$name ni $names} {
            ::epocharc::fail LOGIC "\"$text\" uses $name, which is not among {$names}"
        }
    }
    set count [llength $names]
    set table {}
    for {set row 0} {$row < (1 << $count)} {incr row} {
        lappend table [evaluate $tree [row_values $names $row]]
    }
    return $table
}

proc ::epocharc::logic::row_values {names row} {
    set count [llength $names]
    set values {}
    set index 0
    foreach name $names {
        dict set values $name [expr {($row >> ($count - 1 - $index)) & 1}]
        incr index
    }
    return $values
}

proc ::epocharc::logic::equivalent {first second} {
    set names [variables [parse $first]]
    foreach name [variables [parse $second]] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return [expr {[truth_table $first $names] eq [truth_table $second $names]}]
}

# Quine-McCluskey, cubes as strings of 0 1 -
proc ::epocharc::logic::prime_implicants {minterms count} {
    set current {}
    foreach term $minterms {
        set cube ""
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            append cube [expr {($term >> $bit) & 1}]
        }
        dict set current $cube 1
    }
    set primes {}
    while {[dict size $current]} {
        set next {}
        set used {}
        set cubes [dict keys $current]
        set total [llength $cubes]
        for {set i 0} {$i < $total} {incr i} {
            set left [lindex $cubes $i]
            for {set j [expr {$i + 1}]} {$j < $total} {incr j} {
                set right [lindex $cubes $j]
                set merged [merge_cubes $left $right]
                if {$merged ne ""} {
                    dict set next $merged 1
                    dict set used $left 1
                    dict set used $right 1
                }
            }
        }
        foreach cube $cubes {
            if {![dict exists $used $cube] && $cube ni $primes} {
                lappend primes $cube
            }
        }
        set current $next
    }
    return $primes
}

proc ::epocharc::logic::merge_cubes {left right} {
    set differ -1
    set length [string length $left]
    for {set index 0} {$index < $length} {incr index} {
        set a [string index $left $index]
        set b [string index $right $index]
        if {$a ne $b} {
            if {$a eq "-" || $b eq "-" || $differ >= 0} {
                return ""
            }
            set differ $index
        }
    }
    if {$differ < 0} {
        return ""
    }
    return [string replace $left $differ $differ -]
}

proc ::epocharc::logic::cube_covers {cube term count} {
    for {set index 0} {$index < $count} {incr index} {
        set char [string index $cube $index]
        set bit [expr {($term >> ($count - 1 - $index)) & 1}]
        if {$char ne "-" && $char != $bit} {
            return 0
        }
    }
    return 1
}

proc ::epocharc::logic::cover {primes minterms count} {
    set chosen {}
    set left $minterms
    foreach term $minterms {
        set covering {}
        foreach cube $primes {
            if {[cube_covers $cube $term $count]} {
                lappend covering $cube
            }
        }
        if {[llength $covering] == 1 && [lindex $covering 0] ni $chosen} {
            lappend chosen [lindex $covering 0]
        }
    }
    set left [uncovered $chosen $minterms $count]
    if {![llength $left]} {
        return $chosen
    }
    set rest [lmap cube $primes {expr {$cube in $chosen ? [continue] : $cube}}]
    for {set size 1} {$size <= [llength $rest]} {incr size} {
        foreach subset [subsets $rest $size] {
            if {![llength [uncovered $subset $left $count]]} {
                return [concat $chosen $subset]
            }
        }
    }
    ::epocharc::fail LOGIC "no cover found"
}

proc ::epocharc::logic::uncovered {cubes minterms count} {
    set left {}
    foreach term $minterms {
        set hit 0
        foreach cube $cubes {
            if {[cube_covers $cube $term $count]} {
                set hit 1
                break
            }
        }
        if {!$hit} {
            lappend left $term
        }
    }
    return $left
}

proc ::epocharc::logic::subsets {items size} {
    if {$size == 0} {
        return [list {}]
    }
    set result {}
    set total [llength $items]
    for {set index 0} {$index <= $total - $size} {incr index} {
        set head [lindex $items $index]
        foreach tail [subsets [lrange $items [expr {$index + 1}] end] [expr {$size - 1}]] {
            lappend result [concat [list $head] $tail]
        }
    }
    return $result
}

# written as the kit's Liberty writes functions: "(D&DE) | (IQ&!DE)"
proc ::epocharc::logic::sop {table names} {
    set count [llength $names]
    if {[llength $table] != (1 << $count)} {
        ::epocharc::fail LOGIC "a table over [llength $names] names needs [expr {1 << $count}] rows, not [llength $table]"
    }
    set minterms {}
    set row 0
    foreach value $table {
        if {$value ni {0 1}} {
            ::epocharc::fail LOGIC "table row $row holds \"$value\", not 0 or 1"
        }
        if {$value} {
            lappend minterms $row
        }
        incr row
    }
    if {![llength $minterms]} {
        return 0
    }
    if {[llength $minterms] == (1 << $count)} {
        return 1
    }
    set cubes [lsort [cover [prime_implicants $minterms $count] $minterms $count]]
    set cubes [lsort -command [list ::epocharc::logic::cube_order] $cubes]
    set terms {}
    foreach cube $cubes {
        set literals {}
        for {set index 0} {$index < $count} {incr index} {
            switch -- [string index $cube $index] {
                1 { lappend literals [lindex $names $index] }
                0 { lappend literals "![lindex $names $index]" }
            }
        }
        lappend terms $literals
    }
    if {[llength $terms] == 1} {
        return [join [lindex $terms 0] &]
    }
    return [join [lmap literals $terms {
        expr {[llength $literals] > 1 ? "([join $literals &])" : [lindex $literals 0]}
    }] " | "]
}

proc ::epocharc::logic::cube_order {left right} {
    set length [string length $left]
    for {set index 0} {$index < $length} {incr index} {
        set a [string index $left $index]
        set b [string index $right $index]
        if {$a eq $b} {
            continue
        }
        set rank [dict create 1 0 0 1 - 2]
        return [expr {[dict get $rank $a] - [dict get $rank $b]}]
    }
    return 0
}

proc ::epocharc::logic::reduce {text names} {
    return [sop [truth_table $text $names] $names]
}
