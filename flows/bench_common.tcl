# the commit a benchmark ran on, marked where its sources were changed
proc bench_commit {home} {
    if {[catch {exec git -C $home rev-parse --short HEAD} commit]} {
        return "no commit"
    }
    if {![catch {exec git -C $home status --porcelain -- tcl decks flows} changes] && $changes ne ""} {
        append commit " with changes to tcl, decks or flows"
    }
    return $commit
}

# transients, sessions and core-seconds of each set of settings
proc bench_cost_lines {label methods results} {
    set lines [list [format "%-9s %10s %9s %13s" $label transients sessions core-seconds]]
    foreach {name method} $methods {
        set stats [dict get $results $name stats]
        lappend lines [format "%-9s %10d %9d %13.1f" $name [dict get $stats transients] \
            [dict get $stats sessions] [dict get $stats core_seconds]]
    }
    return $lines
}
