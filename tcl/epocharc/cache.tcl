namespace eval ::epocharc::cache {
    variable folder ""
    variable hasher ""
    variable piped_from 1500
    variable file_digests
    array set file_digests {}
}

# EPOCHARC_CACHE lets a copied tree share the original cache
proc ::epocharc::cache::folder {args} {
    variable folder
    if {[llength $args] > 1} {
        ::epocharc::fail CACHE "usage: cache::folder ?path?"
    }
    if {[llength $args]} {
        set folder [file normalize [lindex $args 0]]
    } elseif {$folder eq ""} {
        if {[info exists ::env(EPOCHARC_CACHE)] && $::env(EPOCHARC_CACHE) ne ""} {
            set folder [file normalize $::env(EPOCHARC_CACHE)]
        } else {
            set folder [::epocharc::build_path cache]
        }
    }
    return $folder
}

proc ::epocharc::cache::text_digest {text} {
    return [bytes_digest [encoding convertto utf-8 $text]]
}

# Past about a kilobyte sha256sum, at some 6 ms a call, is quicker than
# tcllib's SHA-256 in Tcl at 6 ms a kilobyte, and gives the same digest.
proc ::epocharc::cache::bytes_digest {bytes} {
    variable hasher
    variable piped_from
    if {$hasher eq ""} {
        set hasher [expr {[auto_execok sha256sum] eq "" ? "tcl" : "sha256sum"}]
    }
    if {$hasher eq "tcl" || [string length $bytes] < $piped_from} {
        return [::sha2::sha256 -hex $bytes]
    }
    set channel [open |[list sha256sum -b] r+]
    try {
        fconfigure $channel -translation binary
        puts -nonewline $channel $bytes
        chan close $channel write
        set line [read $channel]
    } finally {
        close $channel
    }
    if {![regexp {^([0-9a-f]{64}) } $line -> digest]} {
        ::epocharc::fail CACHE "sha256sum gave '[string trim $line]', not a digest"
    }
    return $digest
}

# Known by its content, because a cell copy with one length doubled keeps
# its size and often its time stamp. Equal contents within one process are
# hashed once.
proc ::epocharc::cache::file_digest {path} {
    variable file_digests
    set channel [open $path rb]
    try {
        set data [read $channel]
    } finally {
        close $channel
    }
    if {![info exists file_digests($data)]} {
        set file_digests($data) [bytes_digest $data]
    }
    return $file_digests($data)
}

proc ::epocharc::cache::strip_quotes {word} {
    return [string trim $word "\"'"]
}

# only .include files are read, because hashing the model library takes
# seconds. Its name is in the deck text and stands for it.
proc ::epocharc::cache::deck_digest {deck_path} {
    if {![file readable $deck_path]} {
        ::epocharc::fail CACHE "deck $deck_path is missing"
    }
    # A model wrapper is named by a digest of what it holds, so its folder
    # is left out of the key, and a copy of the tree (a fault's build)
    # finds the runs of the original.
    set text [string map [list "\"[::epocharc::models::folder]/" "\"MODELS/"] [::epocharc::read_text $deck_path]]
    set parts [list [list deck $text]]
    set seen [dict create]
    include_digests $deck_path $deck_path parts seen
    return [text_digest [join $parts \n]]
}

proc ::epocharc::cache::include_digests {deck_path file_path parts_var seen_var} {
    upvar 1 $parts_var parts
    upvar 1 $seen_var seen
    set folder [file dirname $file_path]
    foreach line [split [::epocharc::read_text $file_path] \n] {
        if {![regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)} $line -> word]} {
            continue
        }
        set name [strip_quotes $word]
        set path [file normalize [file join $folder $name]]
        if {![file readable $path]} {
            ::epocharc::fail CACHE "$deck_path: included file $name is missing"
        }
        if {[dict exists $seen $path]} {
            continue
        }
        dict set seen $path 1
        lappend parts [list include $name [file_digest $path]]
        include_digests $deck_path $path parts seen
    }
}

proc ::epocharc::cache::key {fields} {
    set lines {}
    dict for {name value} $fields {
        lappend lines [list $name $value]
    }
    return [text_digest [join $lines \n]]
}

proc ::epocharc::cache::entry_path {key} {
    if {![regexp {^[0-9a-f]{64}$} $key]} {
        ::epocharc::fail CACHE "\"$key\" is not a cache key"
    }
    return [file join [folder] [string range $key 0 1] $key.gz]
}

# a corrupt entry stops the run rather than being simulated again. Entries
# are written whole and renamed into place, so damage means a disk fault or
# a hand edit, which should be looked at before the folder is cleared.
proc ::epocharc::cache::fetch {key text_var} {
    upvar 1 $text_var text
    set path [entry_path $key]
    if {![file exists $path]} {
        return 0
    }
    set channel [open $path rb]
    try {
        set data [read $channel]
    } finally {
        close $channel
    }
    if {[catch {zlib gunzip $data} unpacked]} {
        ::epocharc::fail CACHE "cache entry $path is corrupt ($unpacked), remove it and run again"
    }
    set text [encoding convertfrom utf-8 $unpacked]
    return 1
}

proc ::epocharc::cache::store {key text} {
    set path [entry_path $key]
    file mkdir [file dirname $path]
    set temporary $path.[pid].[clock clicks].tmp
    set channel [open $temporary wb]
    try {
        puts -nonewline $channel [zlib gzip [encoding convertto utf-8 $text] -level 6]
    } on error {message options} {
        close $channel
        file delete $temporary
        return -options $options $message
    }
    close $channel
    file rename -force $temporary $path
    return $path
}
