#!/usr/bin/env tclsh
# Lines that start ngspice anywhere but the shared runner (tcl/lib/spice.tcl, spice::launch).
#   scan_ngspice.tcl FILE...   prints "file:line: text" for each, exits 1 if there is one.
# A launch is the word ngspice used as a command: followed by a flag, a deck, a variable or a
# command substitution (ngspice -b, ngspice deck.spice, ngspice $d, ngspice [..]), after exec or a
# pipe bar, or quoted alone as a program name ("ngspice", 'ngspice': Python's subprocess, Tcl's
# exec list). Comment lines are skipped (# in Tcl, make, shell and Python); mentions such as the
# kit's "libs.tech ngspice spinit" are not commands.
set pats {
    {(^|[^A-Za-z0-9_./-])ngspice(_con)?\s+(-[A-Za-z]|\S+\.(spice|cir|sp)\M|\$|\[)}
    {\mexec\s+ngspice\M}
    {\|\s*ngspice\M}
    {["']ngspice["']}
}
set hits 0
foreach file $argv {
    set f [open $file]; set n 0
    foreach line [split [read $f] \n] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        foreach p $pats {
            if {[regexp $p $line]} { puts "$file:$n: [string trim $line]"; incr hits; break }
        }
    }
    close $f
}
exit [expr {$hits > 0}]
