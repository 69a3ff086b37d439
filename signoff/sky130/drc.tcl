#!/usr/bin/env tclsh
# DRC gate: Magic's full sky130A deck (drc(full), the sign-off deck) over the whole hierarchy of
# CELL, in a fresh Magic process.
#   tclsh signoff/sky130/drc.tcl -cell CELL -magdir DIR -out OUT
# Writes OUT/CELL.drc.tsv (rule<TAB>boxes, then total<TAB>N) and OUT/CELL.drc.txt (every error box
# in um). Exit 0 when N == 0, 1 when N > 0, 2 on bad input.
# The count is the number of error boxes of `drc listall why`, not `drc list count total` (which
# counted 28 where there were 34 boxes on a test cell). Both only see the area under the box: an
# error marker lies outside the shapes (a 0.13 um wide met1 strip is flagged on a sliver just past
# its edge, outside the cell's bounding box), so the box is the cell grown by a margin far beyond
# any rule distance; Magic's own count is kept as a cross-check, and a count with no boxes fails.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
set usage "drc.tcl -cell CELL -magdir DIR -out OUT"
set o [so::options $argv {cell REQUIRED magdir REQUIRED out REQUIRED} $usage]
set cell [dict get $o cell]
so::kit
set mag [so::magfile [dict get $o magdir] $cell]
set out [so::outdir [dict get $o out]]
set raw [file join $out $cell.drc.raw]
file delete -force $raw

so::magic $out $cell.drc "
crashbackups stop
drc euclidean on
drc style drc(full)
drc on
snap internal
[so::magic_load [file dirname $mag] $cell]
# the whole cell and a 100 um frame (internal units: 0.005 um)
box grow c 100um
drc check
drc catchup
set errs \[drc listall why\]
set f \[open [list $raw] w\]
puts \$f \"scale \[cif scale out\]\"
puts \$f \"magiccount \[drc list count total\]\"
foreach {why boxes} \$errs {
    foreach b \$boxes { puts \$f \[list box \$why {*}\$b\] }
}
close \$f
"
if {![file exists $raw]} { so::die "Magic wrote no DRC result for $cell ($raw)" }

# rule name: the parenthesised rule id at the end of Magic's text (met1.2), else the whole text
set rules [dict create]
set lines {}
set total 0
set scale ""; set magiccount 0
foreach line [split [so::readfile $raw] \n] {
    if {$line eq ""} continue
    switch -- [lindex $line 0] {
        scale { set scale [lindex $line 1] }
        magiccount { set magiccount [lindex $line 1] }
        box {
            lassign $line - why x1 y1 x2 y2
            set rule $why
            regexp {\(([^()]+)\)\s*$} $why -> rule
            dict incr rules $rule
            incr total
            lappend lines [format "%s\t%.3f %.3f %.3f %.3f\t%s" $rule \
                [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}] $why]
        }
    }
}
if {$scale eq ""} { so::die "DRC result of $cell has no scale line ($raw)" }
set tsv "rule\tboxes\n"
foreach r [lsort [dict keys $rules]] { append tsv "$r\t[dict get $rules $r]\n" }
append tsv "total\t$total\n"
so::writefile [file join $out $cell.drc.tsv] $tsv
so::writefile [file join $out $cell.drc.txt] \
    "# DRC error boxes of $cell (drc(full)): rule, llx lly urx ury in um, Magic's text\n[join $lines \n]\n"
if {$total == 0 && $magiccount > 0} {
    puts "DRC $cell: Magic counts $magiccount errors but listed no error box (outside the checked area?) \[[so::elapsed] s\]"
    exit 1
}
puts "DRC $cell: $total error boxes (limit 0) \[[so::elapsed] s\]"
if {$total > 0} {
    foreach r [lsort [dict keys $rules]] { puts "  $r: [dict get $rules $r]" }
    exit 1
}
exit 0
