namespace eval ::epocharc {
    variable cmd_args
    array set cmd_args {}
}

proc ::epocharc::define_cmd_args {command usage} {
    variable cmd_args
    set cmd_args($command) $usage
}

proc ::epocharc::cmd_usage {command} {
    variable cmd_args
    if {[info exists cmd_args($command)]} {
        return "usage: $command $cmd_args($command)"
    }
    return "usage: $command"
}

proc ::epocharc::cmd_usage_error {command {why ""}} {
    set text [cmd_usage $command]
    if {$why ne ""} {
        set text "$command: $why\n$text"
    }
    return -code error -errorcode [list EPOCHARC USAGE $command] $text
}

# Keyed arguments are removed from the caller's args list; keys land in
# the caller's array named by keys_var, flags in the one named by flags_var.
proc ::epocharc::parse_key_args {command args_var keys_var key_names flags_var flag_names} {
    upvar 1 $args_var cmd_args_list
    upvar 1 $keys_var keys
    upvar 1 $flags_var flags
    array set keys {}
    array set flags {}
    set rest {}
    set count [llength $cmd_args_list]
    for {set index 0} {$index < $count} {incr index} {
        set word [lindex $cmd_args_list $index]
        if {$word in $key_names} {
            incr index
            if {$index >= $count} {
                cmd_usage_error $command "$word needs a value"
            }
            set keys($word) [lindex $cmd_args_list $index]
        } elseif {$word in $flag_names} {
            set flags($word) 1
        } elseif {[string match -* $word] && ![string is double -strict $word]} {
            cmd_usage_error $command "unknown option $word"
        } else {
            lappend rest $word
        }
    }
    set cmd_args_list $rest
}

proc ::epocharc::check_argc {command arguments low {high ""}} {
    if {$high eq ""} {
        set high $low
    }
    set count [llength $arguments]
    if {$count < $low || ($high ne "inf" && $count > $high)} {
        cmd_usage_error $command "wrong number of arguments"
    }
}
