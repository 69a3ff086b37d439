#!/usr/bin/env tclsh
# Flatten CELL into OUT/CELL_flat.mag in its own Magic process, for the parasitic extraction
# (pex.tcl) and the guard-ring check (ring_check.tcl). R+C extraction of a hierarchical layout
# leaves resistor networks that no device connects to; the flat copy keeps the top cell's ports.
#   tclsh signoff/sky130/flatten.tcl -cell CELL -magdir DIR -out OUT
# Exit 2 when the cell is missing or the flat file is not written or holds no paint.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
set usage "flatten.tcl -cell CELL -magdir DIR -out OUT"
set o [so::options $argv {cell REQUIRED magdir REQUIRED out REQUIRED} $usage]
set cell [dict get $o cell]
so::kit
set mag [so::magfile [dict get $o magdir] $cell]
set out [so::outdir [dict get $o out]]
set flat [file join $out ${cell}_flat.mag]
# an old flat cell of that name would be read instead of made afresh
file delete -force $flat
so::magic $out $cell.flatten [so::flatten_body [file dirname $mag] $cell $flat]
if {![file exists $flat]} { so::die "flattening $cell wrote no $flat" }
set rects [regexp -all -line {^rect } [so::readfile $flat]]
if {$rects == 0} { so::die "flat cell $flat holds no paint" }
set ports [regexp -all -line {^port } [so::readfile $flat]]
puts "FLATTEN $cell: $rects rectangles, $ports ports -> $flat \[[so::elapsed] s\]"
exit 0
