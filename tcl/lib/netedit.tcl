# Netlist edits by command, for planted faults (tests/cases/lpf3_faults.tcl) and design-study
# variants (tcl/study_*.tcl): take a cell's subckt from cells/sky130, rename it, replace lines in
# it. Every replacement states how many matches it expects, so a cell that changed under an edit
# stops the script instead of yielding a copy that silently lacks the edit.
namespace eval netedit {
    namespace export body plant
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
# the text of subckt NAME, from cells/sky130/NAME.spice
proc netedit::body {name} {
    set f [open [file join $netedit::root cells sky130 $name.spice]]; set t [read $f]; close $f
    if {![regexp "(?w)^\\.subckt $name .*?^\\.ends $name\\s*$" $t b]} { error "no subckt $name" }
    return $b
}
# rename subckt NAME to NEW in text B
proc netedit::rename {b name new} { string map [list ".subckt $name " ".subckt $new " ".ends $name" ".ends $new"] $b }
# replace exactly N occurrences of FROM (a regexp) by TO in B (else stop: the cell changed under the edit)
proc netedit::plant {b from to n} {
    set c [regsub -all -- $from $b $to out]
    if {$c != $n} { error "expected $n matches of '$from', found $c" }
    return $out
}
# write FILE: the HEADER comment lines, then the subckt texts PARTS
proc netedit::write {file header parts} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts $f $header; puts $f [join $parts \n]; close $f
}
