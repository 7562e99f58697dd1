namespace eval ::epocharc::libread {
    variable tokens {}
    variable position 0
    variable file_name ""
    variable depth 0
    variable allow_open_now 0

    # the last alternative catches any character that starts no token,
    # so nothing is skipped silently
    variable token_pattern [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {"(?:[^"\\\n]|\\.)*"}
        {\\[ \t]*\r?\n}
        {\n}
        {[ \t\r\f]+}
        {[{}();:,]}
        {(?:[][A-Za-z0-9_.+!'&|*^<>=$%#~-]|/(?!\*))+}
        {.}
    } |]
}

proc ::epocharc::libread::error_at {line message} {
    variable file_name
    ::epocharc::fail LIBERTY "$file_name:$line: $message"
}

proc ::epocharc::libread::tokenize {text first_line} {
    variable token_pattern
    set result {}
    set line $first_line
    foreach span [regexp -all -inline -indices -- $token_pattern $text] {
        lassign $span from to
        set word [string range $text $from $to]
        set head [string index $word 0]
        set kind word
        if {$head eq "\n"} {
            incr line
            lappend result newline "" $line
            continue
        } elseif {[string is space $head]} {
            continue
        } elseif {$head eq "/" && [string index $word 1] eq "*"} {
            incr line [regexp -all {\n} $word]
            continue
        } elseif {$head eq "/" && [string index $text [expr {$to + 1}]] eq "*"} {
            error_at $line "unterminated comment"
        } elseif {$head eq "\\"} {
            if {[string index $word end] ne "\n"} {
                error_at $line "stray backslash"
            }
            incr line
            continue
        } elseif {$head eq "\""} {
            if {[string length $word] < 2} {
                error_at $line "unterminated string"
            }
            set kind string
            set start_line $line
            incr line [regexp -all {\n} $word]
            regsub -all {\\\r?\n} [string range $word 1 end-1] "" word
            lappend result $kind $word $start_line
            continue
        } elseif {[string first $head "{}();:,"] >= 0} {
            set kind $head
        } elseif {![regexp {^(?:[][A-Za-z0-9_.+!'&|*^<>=$%#~-]|/(?!\*))+$} $word]} {
            error_at $line "unexpected character '$word'"
        }
        lappend result $kind $word $line
    }
    lappend result eof "" $line
    return $result
}

proc ::epocharc::libread::peek {{skip_newlines 1}} {
    variable tokens
    variable position
    set index $position
    if {$skip_newlines} {
        while {[lindex $tokens $index] eq "newline"} {
            incr index 3
        }
    }
    return [list $index {*}[lrange $tokens $index [expr {$index + 2}]]]
}

proc ::epocharc::libread::take {{skip_newlines 1}} {
    variable position
    lassign [peek $skip_newlines] index kind text line
    if {$kind ne "eof"} {
        set position [expr {$index + 3}]
    } else {
        set position $index
    }
    return [list $kind $text $line]
}

proc ::epocharc::libread::parse_body {closing allow_open} {
    set items {}
    while 1 {
        lassign [peek] index kind text line
        if {$kind eq "eof"} {
            if {$closing && !$allow_open} {
                error_at $line "missing \}"
            }
            return $items
        }
        if {$kind eq "\}"} {
            if {!$closing} {
                error_at $line "unexpected \}"
            }
            return $items
        }
        if {$kind eq ";"} {
            take
            continue
        }
        lappend items [parse_statement]
    }
}

proc ::epocharc::libread::parse_statement {} {
    lassign [take] kind name line
    if {$kind ne "word"} {
        error_at $line "expected a name, found '$name'"
    }
    lassign [take 0] kind text at
    if {$kind eq ":"} {
        return [parse_simple $name $line]
    }
    if {$kind ne "("} {
        error_at $at "expected : or ( after $name"
    }
    set arguments [parse_arguments $name]

    # a group, or a complex attribute ended by ; or the end of the line
    lassign [peek] index kind text at
    if {$kind eq "\{"} {
        take
        variable allow_open_now
        variable depth
        incr depth
        set items [parse_body 1 [expr {$allow_open_now && $depth == 1}]]
        incr depth -1
        lassign [take] kind text end_line
        set attributes {}
        set groups {}
        foreach item $items {
            if {[dict exists $item type]} {
                lappend groups $item
            } else {
                lappend attributes $item
            }
        }
        variable file_name
        return [dict create type $name args $arguments file $file_name line $line \
            attributes $attributes groups $groups]
    }
    lassign [peek 0] index kind text at
    if {$kind eq ";"} {
        take 0
    } elseif {$kind ni {newline eof "\}"}} {
        error_at $at "expected ; after $name (...)"
    }
    return [dict create name $name value $arguments kind complex quoted 0 line $line]
}

proc ::epocharc::libread::parse_simple {name line} {
    set words {}
    set quoted 0
    while 1 {
        lassign [peek 0] index kind text at
        if {$kind in {; newline eof "\}"}} {
            if {$kind eq ";"} {
                take 0
            }
            break
        }
        if {$kind ni {word string} || [llength $words]} {
            error_at $at "unexpected '$text' in the value of $name"
        }
        take 0
        if {$kind eq "string"} {
            set quoted 1
        }
        lappend words $text
    }
    if {![llength $words]} {
        error_at $line "$name has no value"
    }
    return [dict create name $name value [lindex $words 0] kind simple quoted $quoted line $line]
}

proc ::epocharc::libread::parse_arguments {name} {
    set arguments {}
    set expect_value 1
    while 1 {
        lassign [take] kind text at
        switch -- $kind {
            ) {
                return $arguments
            }
            , {
                if {$expect_value} {
                    error_at $at "empty argument in $name (...)"
                }
                set expect_value 1
            }
            word - string {
                lappend arguments $text
                set expect_value 0
            }
            eof {
                error_at $at "missing ) after $name ("
            }
            default {
                error_at $at "unexpected '$text' in $name (...)"
            }
        }
    }
}

# with allow_open a library group left open at the end of the text is
# closed there, so a header cut before the first cell can be read alone
proc ::epocharc::libread::parse_text {text name {first_line 1} {allow_open 0}} {
    variable tokens
    variable position
    variable file_name
    variable allow_open_now
    variable depth
    set file_name $name
    set allow_open_now $allow_open
    set depth 0
    set tokens [tokenize $text $first_line]
    set position 0
    set items [parse_body 0 0]
    set tokens {}
    set groups {}
    foreach item $items {
        if {![dict exists $item type]} {
            error_at [dict get $item line] "attribute [dict get $item name] outside any group"
        }
        lappend groups $item
    }
    return $groups
}

proc ::epocharc::libread::file_text {path} {
    return [::epocharc::cached_text $path LIBERTY "Liberty file $path is missing or unreadable"]
}

proc ::epocharc::libread::read_library {path} {
    set groups [parse_text [file_text $path] $path]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        ::epocharc::fail LIBERTY "$path: expected exactly one library group"
    }
    return [lindex $groups 0]
}

# library group up to its first cell
proc ::epocharc::libread::read_header {path} {
    set text [file_text $path]
    if {[regexp -indices {\n[ \t]*cell[ \t]*\(} $text match]} {
        set text [string range $text 0 [lindex $match 0]]
    }
    set groups [parse_text $text $path 1 1]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        ::epocharc::fail LIBERTY "$path: expected exactly one library group"
    }
    return [lindex $groups 0]
}

# the cell is found by a text search and parsed alone, because a whole
# kit library takes several seconds to parse
proc ::epocharc::libread::read_cell {path cell_name} {
    set text [file_text $path]
    if {![regexp {^[A-Za-z0-9_]+$} $cell_name]} {
        ::epocharc::fail LIBERTY "bad cell name '$cell_name'"
    }
    set pattern "\\n\[ \\t\]*cell\[ \\t\]*\\(\[ \\t\]*\"?${cell_name}\"?\[ \\t\]*\\)"

    # a match inside a comment is passed over
    set from 0
    while 1 {
        if {![regexp -indices -start $from $pattern $text match]} {
            ::epocharc::fail LIBERTY "$path: no cell $cell_name"
        }
        set opened [string last "/*" $text [lindex $match 0]]
        if {$opened < 0 || [string first "*/" $text $opened] < [lindex $match 0]} {
            break
        }
        set from [expr {[lindex $match 1] + 1}]
    }
    set start [expr {[lindex $match 0] + 1}]
    set first_line [expr {[regexp -all {\n} [string range $text 0 [lindex $match 0]]] + 1}]

    # end of the cell group
    set depth 0
    set end -1
    set index $start
    while {[regexp -indices -start $index {[{}"]|/\*} $text hit]} {
        set index [lindex $hit 0]
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    set end $index
                    break
                }
            }
            "\"" {
                if {![regexp -indices -start [expr {$index + 1}] {(?:[^"\\]|\\.)*"} $text close]} {
                    break
                }
                set index [lindex $close 1]
            }
            default {
                set close [string first "*/" $text [expr {$index + 2}]]
                if {$close < 0} {
                    break
                }
                set index [expr {$close + 1}]
            }
        }
        incr index
    }
    if {$end < 0} {
        set end [string length $text]
    }
    set groups [parse_text [string range $text $start $end] $path $first_line]
    if {[llength $groups] != 1} {
        ::epocharc::fail LIBERTY "$path:$first_line: cell $cell_name is not one group"
    }
    return [lindex $groups 0]
}

# tree walking

proc ::epocharc::libread::name {group} {
    return [lindex [dict get $group args] 0]
}

proc ::epocharc::libread::groups {group {type *} {name *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[string match $type [dict get $child type]] &&
            ($name eq "*" || [lindex [dict get $child args] 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc ::epocharc::libread::group {group type {name *}} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        set what [expr {$name eq "*" ? $type : "$type ($name)"}]
        ::epocharc::fail LIBERTY "[describe $group] holds [llength $found] $what groups, expected one"
    }
    return [lindex $found 0]
}

proc ::epocharc::libread::describe {group} {
    return "[dict get $group file]:[dict get $group line]: [dict get $group type] ([join [dict get $group args] ,])"
}

proc ::epocharc::libread::has_attribute {group name} {
    foreach attribute [dict get $group attributes] {
        if {[dict get $attribute name] eq $name} {
            return 1
        }
    }
    return 0
}

# last value of NAME, which must exist unless a default is given
proc ::epocharc::libread::attribute {group name args} {
    set value ""
    set found 0
    foreach attribute [dict get $group attributes] {
        if {[dict get $attribute name] eq $name} {
            set value [dict get $attribute value]
            set found 1
        }
    }
    if {!$found} {
        if {[llength $args]} {
            return [lindex $args 0]
        }
        ::epocharc::fail LIBERTY "[describe $group] has no $name"
    }
    return $value
}

proc ::epocharc::libread::attribute_values {group name} {
    set values {}
    foreach attribute [dict get $group attributes] {
        if {[dict get $attribute name] eq $name} {
            lappend values [dict get $attribute value]
        }
    }
    return $values
}

# ordered {name value} pairs of the simple attributes
proc ::epocharc::libread::simple_attributes {group} {
    set pairs {}
    foreach attribute [dict get $group attributes] {
        if {[dict get $attribute kind] eq "simple"} {
            lappend pairs [list [dict get $attribute name] [dict get $attribute value]]
        }
    }
    return $pairs
}

proc ::epocharc::libread::numbers {text {what "number list"}} {
    set values {}
    foreach word [split [string map {, " "} $text]] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            ::epocharc::fail LIBERTY "$what: '$word' is not a number"
        }
        lappend values $word
    }
    return $values
}

# index_1, index_2 and values of a table group, an absent index empty
proc ::epocharc::libread::table {group} {
    set result [dict create index_1 {} index_2 {} values {}]
    set rows {}
    foreach attribute [dict get $group attributes] {
        set name [dict get $attribute name]
        if {$name ni {index_1 index_2 values}} {
            continue
        }
        set where "[dict get $group file]:[dict get $attribute line]: $name of [dict get $group type]"
        if {$name eq "values"} {
            set rows [lmap row [dict get $attribute value] {numbers $row $where}]
        } else {
            dict set result $name [numbers [join [dict get $attribute value]] $where]
        }
    }
    if {![llength $rows]} {
        ::epocharc::fail LIBERTY "[describe $group] has no values"
    }
    dict set result values $rows
    return $result
}

# fixed notation with 7 significant digits and no exponent, so that equal
# values always print alike
proc ::epocharc::libread::format_number {value {digits 7}} {
    if {![string is double -strict $value]} {
        ::epocharc::fail LIBERTY "not a number: '$value'"
    }
    set value [expr {double($value)}]
    if {$value == 0.0} {
        return 0.0
    }
    set decimals [expr {$digits - 1 - int(floor(log10(abs($value))))}]
    if {$decimals < 1} {
        set decimals 1
    }
    set text [format %.*f $decimals $value]
    set text [string trimright $text 0]
    if {[string index $text end] eq "."} {
        append text 0
    }
    if {$text eq "-0.0"} {
        set text 0.0
    }
    return $text
}
