#!/usr/bin/env tclsh
# Draw the test layouts of tests/cases/signoff_cells.tcl into a fresh folder (default
# build/tests/signoff/cells) with one Magic process; every expected cell must be there.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join build tests signoff cells]}]
set cells {drc_w013 drc_w014 drc_s013 drc_s014 drc_hier ring_n ring_n_none ring_n_gap ring_n_short
           ring_p ring_v ring_v_lv}
file delete -force $dir
file mkdir $dir
if {![info exists ::env(PDK_ROOT)]} { puts "FAIL signoff_cells_drawn: PDK_ROOT is not set"; exit 1 }
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set t0 [clock milliseconds]
set r [catch {exec sh -c "cd '$dir' && magic -dnull -noconsole -rcfile '$rc' '[file join $root tests cases signoff_cells.tcl]' < /dev/null > draw.log 2>&1"} err]
set missing [lmap c $cells { if {[file exists [file join $dir $c.mag]]} continue; set c }]
puts "    | cells drawn in [format %.2f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
result signoff_cells_drawn [expr {$r == 0 && [llength $missing] == 0}] "magic: $err; missing: $missing (log $dir/draw.log)"
exit [expr {$fails > 0}]
