#!/usr/bin/env tclsh
# Sign-off of the drawn gm_unit (build/layout/sky130/gm_unit, tiled from the committed leaves):
# full DRC of the half, every guard-ring cell it uses and the unit; LVS against
# cells/sky130/gm_unit.spice (netgen "match uniquely", no property error, pins, every device
# class counted); the ring check with the cell's outer ring; R+C extraction with its classes.
# Each step runs here into its own folder, so a failing step is a FAIL line, not a missing log.
#   tclsh tests/signoff/test_gm_unit.tcl LAYOUT_DIR OUT_DIR
source [file join [file dirname [file normalize [info script]]] lib.tcl]
lassign $argv lay out
if {$lay eq "" || $out eq ""} { puts stderr "usage: test_gm_unit.tcl LAYOUT_DIR OUT_DIR"; exit 2 }
file delete -force $out
set sch cells/sky130/gm_unit.spice

# DRC: gm_half, each ring cell, gm_unit, 0 error boxes each
set cells [concat gm_half [lsort [lmap f [glob -dir $lay guard_ring_*.mag] {file rootname [file tail $f]}]] gm_unit]
foreach c $cells {
    lassign [step drc -cell $c -magdir $lay -out $out/drc] rc o
    result drc_${c}_clean [expr {$rc == 0 && [tsv $out/drc/$c.drc.tsv total] eq "0"}] "exit $rc: $o"
}
# the half is a real cell: at least the four ring kinds of its regions (p, MV p, n) are used
result drc_ring_cells_present [expr {[llength $cells] >= 5}] "cells: $cells"

# LVS
lassign [step extract -cell gm_unit -magdir $lay -out $out] rc o
result extract_gm_unit [expr {$rc == 0}] "exit $rc: $o"
lassign [step lvs -cell gm_unit -layout $out/gm_unit_lvs.spice -schematic $sch -out $out] rc o
set t [readf $out/gm_unit.lvs.out]
result lvs_gm_unit_match_uniquely [expr {$rc == 0 && [tsv $out/gm_unit.lvs.tsv verdict] eq "PASS"
    && [regexp {Final result: Circuits match uniquely\.} $t] && ![regexp -nocase {property errors} $t]}] "exit $rc: $o"
# every device class of the schematic is in the extraction with its gates and total width
set classes {}
foreach l [split [readf $out/gm_unit.lvs.tsv] \n] {
    set p [split $l \t]
    if {[string match sky130_fd_pr__* [lindex $p 0]]} { lappend classes [lindex $p 0] [lindex $p end] }
}
result lvs_gm_unit_classes [expr {[dict size $classes] == 3 && [lsort -unique [dict values $classes]] eq "ok"
    && [dict exists $classes sky130_fd_pr__nfet_03v3_nvt]}] "classes: $classes"

# guard rings: 13 closed rings (outer p, and per half: nfet p, native MV p, four n-wells)
lassign [step ring_check -cell gm_unit -magdir $lay -out $out -outer 1] rc o
result ring_gm_unit [expr {$rc == 0 && [tsv $out/gm_unit.ring.tsv rings] == 13 && [tsv $out/gm_unit.ring.tsv outer_ring] == 1
    && [tsv $out/gm_unit.ring.tsv unguarded] == 0}] "exit $rc: $o"

# R+C extraction of the flat cell, pins in the schematic's order, classes equal
lassign [step flatten -cell gm_unit -magdir $lay -out $out] rc o
result flatten_gm_unit [expr {$rc == 0}] "exit $rc: $o"
lassign [step pex -cell gm_unit -magdir $lay -out $out -schematic $sch] rc o
set hdr [lsearch -inline -regexp [split [readf $out/gm_unit_pex.spice] \n] {^\.subckt gm_unit }]
result pex_gm_unit [expr {$rc == 0 && $hdr eq ".subckt gm_unit inp inn outp outn vcmc vbs vl vdd gnd"
    && [regexp {(\d+) R, (\d+) C} $o -> nr nc] && $nr > 0 && $nc > 0}] "exit $rc: $o"
# the committed leaf cells equal what their script draws; a one-unit edit of a committed copy fails
set drawn build/layout/sky130/draw
set copy $out/leaf_copy
file mkdir $copy
foreach f [glob layout/sky130/*.mag layout/sky130/gm_half.geom] { file copy -force $f $copy }
lassign [run tclsh layout/sky130/leaf_check.tcl $copy $drawn] rc o
result leaf_cells_equal_their_drawing [expr {$rc == 0}] "exit $rc: $o"
set t [readf $copy/gm_half.mag]
regexp -line -indices {^rect (-?\d+) } $t m
set t [string replace $t [lindex $m 0] [lindex $m 1] "[string range $t [lindex $m 0] [lindex $m 1]]1"]
writef $copy/gm_half.mag $t
lassign [run tclsh layout/sky130/leaf_check.tcl $copy $drawn] rc o
result leaf_cell_edited_fails [expr {$rc == 1 && [regexp {gm_half.mag differs} $o]}] "exit $rc: $o"
exit [expr {$fails > 0}]
