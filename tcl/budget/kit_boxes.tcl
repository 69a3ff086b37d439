#!/usr/bin/env tclsh
# Boxes of kit devices that the area model takes from the kit's own generators (make
# budget-floorplan): res_xhigh_po_0p69 as magic::gencell draws it (with its guard ring) at two
# lengths and as an array of four, so that the area model has the resistor's head length and
# array pitch from the generator, not typed in. One fresh Magic process (signoff/sky130/lib).
# Writes OUT/kit_boxes.tsv: name w_um h_um (bounding box of each generated cell).
#   tclsh tcl/budget/kit_boxes.tcl OUT
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root signoff sky130 lib common.tcl]
if {[llength $argv] != 1} { so::die "usage: kit_boxes.tcl OUT" }
set out [so::outdir [lindex $argv 0]]
set cases {
    xhigh_0p69_l5_nx1  {sky130::sky130_fd_pr__res_xhigh_po_0p69 {l 5}}
    xhigh_0p69_l10_nx1 {sky130::sky130_fd_pr__res_xhigh_po_0p69 {l 10}}
    xhigh_0p69_l5_nx4  {sky130::sky130_fd_pr__res_xhigh_po_0p69 {l 5 nx 4}}
}
set body "crashbackups stop\ndrc off\n"
foreach {name c} $cases {
    lassign $c gen par
    append body "load kb_$name -silent\nbox values 0 0 0 0\nmagic::gencell $gen R1 $par\nselect top cell\n"
    # box values reads back internal units (5 nm at the kit's magscale)
    append body "set b \[box values\]\nputs \"KITBOX $name \[expr {(\[lindex \$b 2\] - \[lindex \$b 0\]) * 0.005}\] \[expr {(\[lindex \$b 3\] - \[lindex \$b 1\]) * 0.005}\]\"\n"
}
set text [so::magic $out kit_boxes $body]
set rows {}
foreach {name c} $cases {
    if {![regexp -line "^KITBOX $name (\\S+) (\\S+)\$" $text -> w h]} { so::die "no box for $name (log $out/kit_boxes.log)" }
    lappend rows "$name\t$w\t$h"
}
so::writefile [file join $out kit_boxes.tsv] "name\tw_um\th_um\n[join $rows \n]\n"
puts "kit boxes: [llength $rows] generated cells -> $out/kit_boxes.tsv"
