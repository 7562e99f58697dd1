namespace eval ::epocharc::netlist {
    variable models [dict create \
        sky130_fd_pr__nfet_01v8 n \
        sky130_fd_pr__special_nfet_01v8 n \
        sky130_fd_pr__nfet_01v8_lvt n \
        sky130_fd_pr__pfet_01v8 p \
        sky130_fd_pr__pfet_01v8_hvt p \
        sky130_fd_pr__pfet_01v8_lvt p \
        sky130_fd_pr__special_pfet_01v8_hvt p]

    # drawn sizes outside this range (um) are taken as a scale mistake
    variable size_min 0.01
    variable size_max 100.0
}

proc ::epocharc::netlist::error_at {path line message} {
    ::epocharc::fail NETLIST "$path:$line: $message"
}

proc ::epocharc::netlist::file_text {path} {
    return [::epocharc::cached_text $path NETLIST "$path: cannot read the netlist"]
}

# the kit writes w=420000u for 0.42 um, Magic writes plain microns
proc ::epocharc::netlist::size_um {path line key text} {
    variable size_min
    variable size_max
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(u?)$} $text -> mantissa exponent unit]} {
        error_at $path $line "cannot read size $key=$text"
    }
    set value [expr {double("$mantissa$exponent")}]
    if {$unit eq "u"} {
        set value [expr {$value / 1e6}]
    }
    if {$value < $size_min || $value > $size_max} {
        error_at $path $line "size $key=$text is [format %g $value] um, outside $size_min to $size_max um"
    }
    return [format %.6g $value]
}

proc ::epocharc::netlist::capacitance {path line text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?([fpnum]?)(f|farad)?$} $text -> mantissa exponent unit]} {
        error_at $path $line "cannot read capacitance $text"
    }
    return [expr {double("$mantissa$exponent") * [dict get $scales [string tolower $unit]]}]
}

proc ::epocharc::read_subckt {path name} {
    set text [netlist::file_text $path]
    set pattern "(?ni)^\\.subckt\[ \t\]+[netlist::quote $name](\[ \t\]|$)"
    if {![regexp -indices $pattern $text match]} {
        fail NETLIST "$path: subcircuit $name not found"
    }
    set start [lindex $match 0]
    set first_line [expr {[regexp -all {\n} [string range $text 0 [expr {$start - 1}]]] + 1}]
    set tail [string range $text $start end]

    # statements, continuation lines joined
    set statements {}
    set line $first_line
    set previous none
    set ended 0
    foreach raw [split $tail \n] {
        set raw [string trimright $raw "\r"]
        set trimmed [string trim $raw]
        if {[string index $trimmed 0] eq "+"} {
            if {$previous ne "statement"} {
                netlist::error_at $path $line "continuation line has no statement to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $trimmed 1 end]"
        } elseif {$trimmed eq ""} {
            set previous blank
        } elseif {[string index $trimmed 0] eq "*"} {
            set previous comment
        } else {
            set keyword [string tolower [lindex [regexp -inline {\S+} $trimmed] 0]]
            if {$keyword eq ".ends"} {
                set ended 1
                set end_line $line
                break
            }
            if {$keyword eq ".subckt" && [llength $statements]} {
                netlist::error_at $path $first_line "subcircuit $name has no .ends before the next .subckt at line $line"
            }
            lappend statements [list $line $trimmed]
            set previous statement
        }
        incr line
    }
    if {!$ended} {
        netlist::error_at $path $first_line "subcircuit $name has no .ends"
    }

    set ports [lrange [regexp -all -inline {\S+} [lindex $statements 0 1]] 2 end]
    set devices {}
    set caps {}
    set names {}
    foreach statement [lrange $statements 1 end] {
        lassign $statement line body
        set element [string tolower [string index $body 0]]
        set words [regexp -all -inline {\S+} $body]
        set instance [lindex $words 0]
        if {[dict exists $names $instance]} {
            netlist::error_at $path $line "$instance is already used at line [dict get $names $instance]"
        }
        dict set names $instance $line
        switch -- $element {
            x - m {
                lappend devices [netlist::device $path $line $words]
            }
            c {
                if {[llength $words] != 4} {
                    netlist::error_at $path $line "capacitor $instance needs two nets and a value"
                }
                lassign $words instance net_a net_b value
                lappend caps [dict create name $instance a $net_a b $net_b \
                    value [netlist::capacitance $path $line $value] line $line]
            }
            . {
                netlist::error_at $path $line "unsupported control line inside $name: [lindex $words 0]"
            }
            default {
                netlist::error_at $path $line "unsupported element $instance"
            }
        }
    }

    # every port must reach a device
    set touched {}
    foreach device $devices {
        foreach terminal {d g s b} {
            dict set touched [dict get $device $terminal] 1
        }
    }
    foreach port $ports {
        if {![dict exists $touched $port]} {
            netlist::error_at $path $first_line "port $port of $name reaches no device"
        }
    }
    if {![llength $devices]} {
        netlist::error_at $path $first_line "subcircuit $name holds no transistors"
    }
    return [dict create name $name path $path line $first_line ports $ports devices $devices caps $caps]
}

proc ::epocharc::netlist::quote {text} {
    return [regsub -all {[][\\.*+?(){}^$|]} $text {\\&}]
}

proc ::epocharc::netlist::device {path line words} {
    variable models
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    set instance [lindex $words 0]
    set model [lindex $positional end]
    if {![dict exists $models $model]} {
        error_at $path $line "unknown device model $model on $instance"
    }
    set nets [lrange $positional 0 end-1]
    if {[llength $nets] != 4} {
        error_at $path $line "$instance needs four terminals (d g s b), found [llength $nets]"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error_at $path $line "$instance has no $key="
        }
    }
    set multiplier 1
    if {[dict exists $parameters m]} {
        set multiplier [dict get $parameters m]
        if {![string is integer -strict $multiplier] || $multiplier < 1} {
            error_at $path $line "cannot read multiplier m=$multiplier"
        }
    }
    lassign $nets drain gate source bulk
    return [dict create name $instance model $model type [dict get $models $model] \
        d $drain g $gate s $source b $bulk \
        w [size_um $path $line w [dict get $parameters w]] \
        l [size_um $path $line l [dict get $parameters l]] \
        m $multiplier line $line]
}
