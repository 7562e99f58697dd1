package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set scratch [::epocharc::build_path test engine cache]
file delete -force $scratch
file mkdir $scratch
::epocharc::cache::folder [file join $scratch entries]

set key_a [::epocharc::cache::key {deck abc simulator ngspice-45 params {} stop 1e-9}]
set key_b [::epocharc::cache::key {deck abc simulator ngspice-45 params {} stop 2e-9}]

# folder

test cache-folder-1.0 {EPOCHARC_CACHE is the default when set} -body {
    set saved [::epocharc::cache::folder]
    set ::epocharc::cache::folder ""
    set ::env(EPOCHARC_CACHE) [file join $scratch shared]
    set chosen [::epocharc::cache::folder]
    unset ::env(EPOCHARC_CACHE)
    set ::epocharc::cache::folder ""
    set default [::epocharc::cache::folder]
    ::epocharc::cache::folder $saved
    list [expr {$chosen eq [file join $scratch shared]}] [expr {$default eq [::epocharc::build_path cache]}]
} -result {1 1}

# keys

test cache-key-1.0 {the same fields give the same key} -body {
    expr {[::epocharc::cache::key {deck abc simulator ngspice-45 params {} stop 1e-9}] eq $key_a}
} -result 1

test cache-key-1.1 {one field changed gives another key} -body {
    expr {$key_a ne $key_b}
} -result 1

test cache-key-1.2 {a key that is not a digest is refused} -body {
    ::epocharc::cache::entry_path ../../etc
} -returnCodes error -match glob -result {*is not a cache key}

# entries

test cache-entry-1.0 {a stored entry comes back whole} -body {
    set text " 0.00000000e+00  1.80000000e+00 \n 1.00000000e-12  1.79000000e+00 \n"
    set path [::epocharc::cache::store $key_a $text]
    set hit [::epocharc::cache::fetch $key_a back]
    list $hit [expr {$back eq $text}] [file tail [file dirname $path]] [file extension $path]
} -result [list 1 1 [string range $key_a 0 1] .gz]

test cache-entry-1.1 {an entry is stored compressed} -body {
    set text [string repeat " 1.00000000e-12  1.79000000e+00 \n" 2000]
    set path [::epocharc::cache::store $key_b $text]
    expr {[file size $path] < [string length $text] / 10}
} -result 1

test cache-entry-1.2 {a missing entry is a miss} -body {
    ::epocharc::cache::fetch [string repeat 0 64] text
} -result 0

test cache-entry-1.3 {no temporary file is left behind} -body {
    glob -nocomplain -directory [file dirname [::epocharc::cache::entry_path $key_a]] *.tmp
} -result {}

test cache-entry-1.4 {a truncated entry fails with its path} -body {
    set path [::epocharc::cache::entry_path $key_b]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-20]
    close $channel
    ::epocharc::cache::fetch $key_b text
} -returnCodes error -match glob -result "cache entry [::epocharc::cache::entry_path $key_b] is corrupt*remove it*"

test cache-entry-1.5 {an entry of plain text fails} -body {
    set key [::epocharc::cache::key {deck plain}]
    ::epocharc::write_text [::epocharc::cache::entry_path $key] "0 1\n1 2\n"
    ::epocharc::cache::fetch $key text
} -returnCodes error -match glob -result {*is corrupt*}

# deck digests

set deck_folder [file join $scratch deck]
file mkdir $deck_folder
::epocharc::write_text [file join $deck_folder cell.spice] \
    ".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
::epocharc::write_text [file join $deck_folder deck.sp] \
    "digest test\n.lib \"/nowhere/models.lib\" tt\n.include \"cell.spice\"\n.end\n"

test cache-digest-1.0 {the digest is stable} -body {
    expr {[::epocharc::cache::deck_digest [file join $deck_folder deck.sp]]
          eq [::epocharc::cache::deck_digest [file join $deck_folder deck.sp]]}
} -result 1

test cache-digest-1.1 {a library that does not exist is not read} -body {
    string length [::epocharc::cache::deck_digest [file join $deck_folder deck.sp]]
} -result 64

test cache-digest-1.2 {an included file changed at the same size changes the digest} -body {
    set before [::epocharc::cache::deck_digest [file join $deck_folder deck.sp]]
    set path [file join $deck_folder cell.spice]
    set size [file size $path]
    ::epocharc::write_text $path [string map {l=150000u l=300000u} [::epocharc::read_text $path]]
    set after [::epocharc::cache::deck_digest [file join $deck_folder deck.sp]]
    list [expr {[file size $path] == $size}] [expr {$before ne $after}]
} -result {1 1}

test cache-digest-1.7 {a file is known by its content: a copy gives its digest, and an edit and its undoing give theirs} -body {
    set path [file join $deck_folder digest_a.txt]
    set copy [file join $deck_folder digest_b.txt]
    ::epocharc::write_text $path "m1 d g s b nfet w=1 l=0.15\n"
    ::epocharc::write_text $copy "m1 d g s b nfet w=1 l=0.15\n"
    set first [::epocharc::cache::file_digest $path]
    set same [::epocharc::cache::file_digest $copy]
    ::epocharc::write_text $path "m1 d g s b nfet w=1 l=0.30\n"
    set edited [::epocharc::cache::file_digest $path]
    ::epocharc::write_text $path "m1 d g s b nfet w=1 l=0.15\n"
    set undone [::epocharc::cache::file_digest $path]
    list [expr {$first eq [::sha2::sha256 -hex "m1 d g s b nfet w=1 l=0.15\n"]}] [expr {$same eq $first}] \
        [expr {$edited ne $first}] [expr {$undone eq $first}]
} -result {1 1 1 1}

test cache-digest-2.1 {sha256sum and the Tcl digest agree just under and past the length where the pipe takes over} -body {
    set result {}
    foreach length {1499 1500 4000} {
        set bytes [string repeat x $length]
        set expected [::sha2::sha256 -hex $bytes]
        lappend result [expr {[::epocharc::cache::bytes_digest $bytes] eq $expected}]
    }
    set result
} -result {1 1 1}

test cache-digest-2.2 {a sha256sum that prints no digest fails} -setup {
    set fake [file join $scratch fakebin]
    file mkdir $fake
    ::epocharc::write_text [file join $fake sha256sum] "#!/bin/sh\necho garbled\n"
    file attributes [file join $fake sha256sum] -permissions 0755
    set saved_path $::env(PATH)
    set ::env(PATH) "$fake:$saved_path"
    array unset ::auto_execs
    set ::epocharc::cache::hasher ""
} -body {
    ::epocharc::cache::bytes_digest [string repeat x 2000]
} -cleanup {
    set ::env(PATH) $saved_path
    array unset ::auto_execs
    set ::epocharc::cache::hasher ""
} -returnCodes error -result {sha256sum gave 'garbled', not a digest}

test cache-digest-1.3 {another model path changes the digest} -body {
    set before [::epocharc::cache::deck_digest [file join $deck_folder deck.sp]]
    ::epocharc::write_text [file join $deck_folder other.sp] \
        "digest test\n.lib \"/nowhere/models2.lib\" tt\n.include \"cell.spice\"\n.end\n"
    expr {$before ne [::epocharc::cache::deck_digest [file join $deck_folder other.sp]]}
} -result 1

test cache-digest-1.6 {a wrapper in another tree's model folder keeps the digest, one elsewhere does not} -setup {
    set saved [expr {[info exists ::env(EPOCHARC_MODELS)] ? $::env(EPOCHARC_MODELS) : ""}]
} -body {
    set digests {}
    foreach folder [list [file join $scratch tree_a models] [file join $scratch tree_b models]] {
        set ::env(EPOCHARC_MODELS) $folder
        ::epocharc::write_text [file join $deck_folder wrapped.sp] \
            "digest test\n.lib \"$folder/sky130A_tt_0123456789ab.lib\" tt\n.include \"cell.spice\"\n.end\n"
        lappend digests [::epocharc::cache::deck_digest [file join $deck_folder wrapped.sp]]
    }
    ::epocharc::write_text [file join $deck_folder wrapped.sp] \
        "digest test\n.lib \"[file join $scratch elsewhere]/sky130A_tt_0123456789ab.lib\" tt\n.include \"cell.spice\"\n.end\n"
    lappend digests [::epocharc::cache::deck_digest [file join $deck_folder wrapped.sp]]
    list [expr {[lindex $digests 0] eq [lindex $digests 1]}] [expr {[lindex $digests 0] eq [lindex $digests 2]}]
} -cleanup {
    if {$saved eq ""} {
        unset -nocomplain ::env(EPOCHARC_MODELS)
    } else {
        set ::env(EPOCHARC_MODELS) $saved
    }
} -result {1 0}

test cache-digest-1.4 {a nested include is followed} -body {
    ::epocharc::write_text [file join $deck_folder top.sp] "nested\n.INCLUDE 'middle.spice'\n.end\n"
    ::epocharc::write_text [file join $deck_folder middle.spice] ".inc cell.spice\n"
    set before [::epocharc::cache::deck_digest [file join $deck_folder top.sp]]
    set path [file join $deck_folder cell.spice]
    ::epocharc::write_text $path [string map {w=650000u w=420000u} [::epocharc::read_text $path]]
    expr {$before ne [::epocharc::cache::deck_digest [file join $deck_folder top.sp]]}
} -result 1

test cache-digest-1.5 {a missing include fails naming the deck} -body {
    ::epocharc::write_text [file join $deck_folder broken.sp] "broken\n.include \"gone.spice\"\n.end\n"
    ::epocharc::cache::deck_digest [file join $deck_folder broken.sp]
} -returnCodes error -match glob -result "[file join $deck_folder broken.sp]: included file gone.spice is missing"

test cache-digest-1.6 {a missing deck fails} -body {
    ::epocharc::cache::deck_digest [file join $deck_folder none.sp]
} -returnCodes error -match glob -result {deck *none.sp is missing}

cleanupTests
