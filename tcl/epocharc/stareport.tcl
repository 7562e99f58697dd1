proc ::epocharc::paths::edge_name {symbol} {
    return [expr {$symbol eq "^" ? "rise" : "fall"}]
}

proc ::epocharc::paths::start_level {edge} {
    return [expr {$edge eq "rise" ? 0 : 1}]
}

proc ::epocharc::paths::numbers {words what} {
    foreach word $words {
        if {![string is double -strict $word]} {
            ::epocharc::fail PATHS "$what: \"$word\" is not a number"
        }
    }
    return $words
}

# OpenSTA report_checks -format full with the slew, cap and input_pins fields
proc ::epocharc::paths::read_checks {text} {
    set blocks {}
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "Startpoint: *" $line]} {
            if {[llength $block]} {
                lappend blocks $block
            }
            set block [list [list $number $line]]
            continue
        }
        if {![llength $block]} {
            if {[string trim $line] ne ""} {
                ::epocharc::fail PATHS "checks line $number comes before any Startpoint: $line"
            }
            continue
        }
        lappend block [list $number $line]
    }
    if {[llength $block]} {
        lappend blocks $block
    }
    if {![llength $blocks]} {
        ::epocharc::fail PATHS "the OpenSTA report holds no path"
    }
    return [lmap block $blocks {read_check $block}]
}

proc ::epocharc::paths::read_check {block} {
    set number_pattern {[-+0-9.eE]+}
    set pin_pattern "^\\s*((?:$number_pattern\\s+){2,3}$number_pattern)\\s+(\[\\^v\])\\s+(\\S+)\\s+\\((\\S+)\\)\$"
    set capture_pattern "^\\s*(?:$number_pattern\\s+){1,4}\[\\^v\]\\s+\\S+\\s+\\(\\S+\\)\$"
    set captions [join {{clock network delay \(\S+\)} {clock reconvergence pessimism} {library setup time}
        {data required time} {data arrival time}} |]
    set clock_pattern "^\\s*((?:$number_pattern\\s+){1,2}$number_pattern)\\s+clock (\\S+) \\((rise|fall) edge\\)\$"

    set path [dict create launch "" capture "" clock "" launch_time "" capture_time "" pins {} \
        arrival "" slack ""]
    set state head
    set first [lindex $block 0 0]
    foreach item $block {
        lassign $item number line
        set where "checks line $number"
        if {[string trim $line] eq ""} {
            continue
        }
        switch -- $state {
            head {
                if {[regexp {^Startpoint: (\S+) \((.*)\)$} $line -> name]} {
                    dict set path launch $name
                } elseif {[regexp {^Endpoint: (\S+) \((.*)\)$} $line -> name]} {
                    dict set path capture $name
                } elseif {[regexp {^Path Group: \S+$} $line]} {
                } elseif {[regexp {^Path Type: (\S+)$} $line -> type]} {
                    if {$type ne "max"} {
                        ::epocharc::fail PATHS "$where: a $type path, not a max path"
                    }
                } elseif {[regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]} {
                    set state rule
                } else {
                    ::epocharc::fail PATHS "$where: cannot read \"$line\""
                }
            }
            rule {
                if {![regexp {^-+$} [string trim $line]]} {
                    ::epocharc::fail PATHS "$where: no rule under the column heads"
                }
                set state launch
            }
            launch {
                if {[regexp $clock_pattern $line -> values clock edge]} {
                    set values [numbers [regexp -all -inline {\S+} $values] $where]
                    if {[llength [dict get $path pins]] || [dict get $path clock] ne ""} {
                        ::epocharc::fail PATHS "$where: a second launch clock line"
                    }
                    if {$edge ne "rise"} {
                        ::epocharc::fail PATHS "$where: the path is launched on a falling clock edge"
                    }
                    dict set path clock $clock
                    dict set path launch_time [lindex $values end]
                } elseif {[regexp {^\s*\S+\s+\S+\s+clock network delay \((\S+)\)$} $line -> kind]} {
                    if {$kind ne "ideal"} {
                        ::epocharc::fail PATHS "$where: the clock is $kind, and the check needs an ideal clock"
                    }
                } elseif {[regexp $pin_pattern $line -> values symbol pin cell]} {
                    set values [numbers [regexp -all -inline {\S+} $values] $where]
                    if {[llength $values] == 4} {
                        lassign $values cap slew delay time
                    } else {
                        set cap ""
                        lassign $values slew delay time
                    }
                    set slash [string last / $pin]
                    if {$slash < 1} {
                        ::epocharc::fail PATHS "$where: $pin is not an instance pin"
                    }
                    dict lappend path pins [dict create pin $pin \
                        instance [string range $pin 0 $slash-1] port [string range $pin $slash+1 end] \
                        cell $cell edge [edge_name $symbol] cap $cap slew $slew delay $delay time $time]
                } elseif {[regexp "^\\s*($number_pattern)\\s+data arrival time\$" $line -> time]} {
                    numbers [list $time] $where
                    dict set path arrival $time
                    set state capture
                } else {
                    ::epocharc::fail PATHS "$where: cannot read \"$line\""
                }
            }
            capture {
                if {[regexp $clock_pattern $line -> values]} {
                    set values [numbers [regexp -all -inline {\S+} $values] $where]
                    if {[dict get $path capture_time] ne ""} {
                        ::epocharc::fail PATHS "$where: a second capture clock line"
                    }
                    dict set path capture_time [lindex $values end]
                } elseif {[regexp "^\\s*($number_pattern)\\s+slack \\((MET|VIOLATED)\\)\$" $line -> slack]} {
                    numbers [list $slack] $where
                    dict set path slack $slack
                    set state done
                } elseif {[regexp {^-+$} [string trim $line]]
                        || [regexp "^\\s*(?:$number_pattern\\s+)+(?:$captions)\$" $line]
                        || [regexp $capture_pattern $line]} {
                } else {
                    ::epocharc::fail PATHS "$where: cannot read \"$line\""
                }
            }
            done {
                ::epocharc::fail PATHS "$where: \"$line\" follows the slack"
            }
        }
    }

    # every section present
    set where "the path at checks line $first"
    foreach {key what} {launch Startpoint capture Endpoint clock "launch clock line" arrival "data arrival time"
            capture_time "capture clock line" slack slack} {
        if {[dict get $path $key] eq ""} {
            ::epocharc::fail PATHS "$where has no $what"
        }
    }
    if {$state ne "done"} {
        ::epocharc::fail PATHS "$where ends before its slack"
    }
    check_pins $path $where
    return $path
}

# pins alternate cell input and cell output, from the launch clock pin to
# the capture pin
proc ::epocharc::paths::check_pins {path where} {
    set pins [dict get $path pins]
    if {[llength $pins] < 3 || [llength $pins] % 2 == 0} {
        ::epocharc::fail PATHS "$where has [llength $pins] pins, not a clock pin, cell stages and a capture pin"
    }
    if {[dict get [lindex $pins 0] instance] ne [dict get $path launch]} {
        ::epocharc::fail PATHS "$where starts at [dict get [lindex $pins 0] pin], not on [dict get $path launch]"
    }
    if {[dict get [lindex $pins end] instance] ne [dict get $path capture]} {
        ::epocharc::fail PATHS "$where ends at [dict get [lindex $pins end] pin], not on [dict get $path capture]"
    }
    set index 0
    foreach pin $pins {
        set output [expr {$index % 2}]
        if {$output && [dict get $pin cap] eq ""} {
            ::epocharc::fail PATHS "$where: [dict get $pin pin] drives the next stage but has no load"
        }
        if {!$output && [dict get $pin cap] ne ""} {
            ::epocharc::fail PATHS "$where: [dict get $pin pin] has a load where a cell input is expected"
        }
        if {$output && [dict get $pin instance] ne [dict get [lindex $pins $index-1] instance]} {
            ::epocharc::fail PATHS "$where: [dict get $pin pin] is not on the instance of\
                [dict get [lindex $pins $index-1] pin]"
        }
        incr index
    }
    if {abs([dict get [lindex $pins end] time] - [dict get $path arrival]) > 1e-4} {
        ::epocharc::fail PATHS "$where: the data arrival time differs from the time at\
            [dict get [lindex $pins end] pin]"
    }
}

# paths to each edge at the capture D; more than were asked for means that
# the report is not the one asked for
proc ::epocharc::paths::edge_counts {paths count} {
    set found [dict create rise 0 fall 0]
    foreach path $paths {
        dict incr found [dict get [lindex [dict get $path pins] end] edge]
    }
    dict for {edge number} $found {
        if {$number > $count} {
            ::epocharc::fail PATHS "the OpenSTA report has $number paths to a $edge at the capture D,\
                and $count were asked for"
        }
    }
    return $found
}

proc ::epocharc::paths::stages {path} {
    set pins [dict get $path pins]
    set result {}
    for {set index 0} {$index + 1 < [llength $pins]} {incr index 2} {
        set from [lindex $pins $index]
        set to [lindex $pins $index+1]
        lappend result [dict create instance [dict get $from instance] cell [dict get $from cell] \
            from [dict get $from port] from_edge [dict get $from edge] \
            to [dict get $to port] to_edge [dict get $to edge] \
            delay [dict get $to delay]]
    }
    return $result
}

# OpenSTA report_net of every net. A net that carries several names (an
# output port fed by an assign) is reported once for each name, each time
# under the one name that OpenSTA keeps, so a repeat with the same pins is
# dropped.
proc ::epocharc::paths::read_nets {text} {
    set nets [dict create]
    set owners [dict create]
    set net ""
    set section ""
    set number 0
    foreach line [concat [split $text \n] [list "Net"]] {
        incr number
        set where "nets line $number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Net(?: (\S+))?$} $line -> name]} {
            if {$net ne ""} {
                add_net nets owners $net $record $start
            }
            if {$name eq ""} {
                break
            }
            set net $name
            set start $number
            set section ""
            set record [dict create drivers {} loads {} counts {}]
            continue
        }
        if {$net eq ""} {
            ::epocharc::fail PATHS "$where comes before any net: $line"
        }
        if {[regexp {^ (?:Pin|Wire|Total) capacitance: \S+$} $line]} {
            continue
        }
        if {[regexp {^ Number of (drivers|loads|pins): ([0-9]+)$} $line -> kind count]} {
            dict set record counts $kind $count
            continue
        }
        if {$line eq "Driver pins"} {
            set section drivers
            continue
        }
        if {$line eq "Load pins"} {
            set section loads
            continue
        }
        if {$section eq ""} {
            ::epocharc::fail PATHS "$where: cannot read \"$line\""
        }
        if {[regexp {^ (\S+) (input|output|bidirect|tristate) port(?: pin)?(?: (\S+))?$} $line \
                -> port direction cap]} {
            dict lappend record $section [dict create kind port pin $port direction $direction \
                cap [load_value $cap $where]]
        } elseif {[regexp {^ (\S+) (input|output|bidirect|tristate|internal) \((\S+)\)(?: (\S+))?$} $line \
                -> pin direction cell cap]} {
            set slash [string last / $pin]
            if {$slash < 1} {
                ::epocharc::fail PATHS "$where: $pin is not an instance pin"
            }
            dict lappend record $section [dict create kind instance pin $pin \
                instance [string range $pin 0 $slash-1] port [string range $pin $slash+1 end] \
                direction $direction cell $cell]
        } else {
            ::epocharc::fail PATHS "$where: cannot read \"$line\""
        }
    }
    if {![dict size $nets]} {
        ::epocharc::fail PATHS "the net report holds no net"
    }
    return $nets
}

# One net of the report into the nets read so far. A net that is reported
# again, under its own name or another, must list exactly the same pins, and
# it is kept once under the first name.
proc ::epocharc::paths::add_net {nets_var owners_var net record start} {
    upvar 1 $nets_var nets $owners_var owners
    check_net $net $record
    set pins [concat [dict get $record drivers] [dict get $record loads]]
    set known [expr {[dict exists $nets $net] ? [list $net] : {}}]
    foreach pin $pins {
        set name [dict get $pin pin]
        if {[dict exists $owners $name] && [dict get $owners $name] ni $known} {
            lappend known [dict get $owners $name]
        }
    }
    if {![llength $known]} {
        foreach pin $pins {
            dict set owners [dict get $pin pin] $net
        }
        dict set nets $net $record
        return
    }
    set first [lindex $known 0]
    if {[llength $known] == 1 && [dict get $nets $first drivers] eq [dict get $record drivers]
            && [dict get $nets $first loads] eq [dict get $record loads]} {
        return
    }
    if {$net in $known} {
        ::epocharc::fail PATHS "nets line $start: net $net is reported twice with other pins"
    }
    ::epocharc::fail PATHS "nets line $start: net $net shares pins with net [join $known { and }]\
        but lists other pins"
}

# a port load of one value or a min-max range; the larger is kept
proc ::epocharc::paths::load_value {text where} {
    if {$text eq ""} {
        return 0.0
    }
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(?:-([0-9.]+(?:[eE][-+]?[0-9]+)?))?$} $text -> low high]
            || ![string is double -strict $low] || ($high ne "" && ![string is double -strict $high])} {
        ::epocharc::fail PATHS "$where: \"$text\" is not a load"
    }
    return [expr {$high eq "" ? double($low) : max($low, $high)}]
}

proc ::epocharc::paths::check_net {net record} {
    foreach kind {drivers loads pins} {
        if {![dict exists $record counts $kind]} {
            ::epocharc::fail PATHS "net $net has no count of $kind"
        }
    }
    set drivers [llength [dict get $record drivers]]
    set loads [llength [dict get $record loads]]
    set names [lmap pin [concat [dict get $record drivers] [dict get $record loads]] {dict get $pin pin}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        ::epocharc::fail PATHS "net $net lists a pin twice"
    }
    if {$drivers != [dict get $record counts drivers] || $loads != [dict get $record counts loads]
            || $drivers + $loads != [dict get $record counts pins]} {
        ::epocharc::fail PATHS "net $net lists $drivers drivers and $loads loads, its counts say\
            [dict get $record counts drivers] and [dict get $record counts loads]"
    }
}

# the net of every pin
proc ::epocharc::paths::pin_nets {nets} {
    set result [dict create]
    dict for {net record} $nets {
        foreach pin [concat [dict get $record drivers] [dict get $record loads]] {
            dict set result [dict get $pin pin] $net
        }
    }
    return $result
}
