# The kit's section spends about eight seconds loading legacy discrete
# models, and the hd cells use none of them apart from the special FETs.
# Engine tests load the continuous models and those FETs alone.
proc cell_models {library section folder} {
    set combined [file dirname $library]
    set corner_file [file join $combined corners $section.spice]
    set lines {}
    set inside 0
    set special 0
    foreach line [split [::epocharc::read_text $library] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq [list .lib $section]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lrange $words 0 1] eq [list .endl $section]} {
            break
        }
        if {[lindex $words 0] ne ".include"} {
            lappend lines $line
            continue
        }
        set path [file join $combined [string trim [lindex $words 1] \"]]
        if {[file tail [file dirname $path]] eq "continuous"} {
            lappend lines ".include \"$path\""
        } elseif {$path eq $corner_file} {
            foreach corner_line [split [::epocharc::read_text $path] \n] {
                set corner_words [regexp -all -inline {\S+} $corner_line]
                set name [string trim [lindex $corner_words 1] \"]
                if {[lindex $corner_words 0] eq ".include"
                        && [string match sky130_fd_pr__special_* [file tail $name]]} {
                    lappend lines ".include \"[file normalize [file join [file dirname $path] $name]]\""
                    incr special
                }
            }
        }
    }
    if {!$inside || !$special} {
        error "$library has no section $section with special FET models"
    }
    set path [file join $folder cell_models.lib]
    ::epocharc::write_text $path ".lib $section\n[join $lines \n]\n.endl $section\n"
    return $path
}
