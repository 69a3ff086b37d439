#!/usr/bin/env tclsh
# Extraction for LVS: the device netlist of CELL (hierarchical, no parasitics), in a fresh Magic
# process that has run neither DRC nor a generator (in such a session the native nfet and the
# res_xhigh_po vanish from the netlist without a warning).
#   tclsh signoff/sky130/extract.tcl -cell CELL -magdir DIR -out OUT
# Writes OUT/CELL_lvs.spice (the .ext files stay in OUT) and OUT/CELL.extract.txt: Magic's
# extraction warnings, e.g. 'Ports "outn" and "outp" are electrically shorted' (a short between
# two pins, which netgen then reports only as failed pin matching). Exit 2 when the netlist is
# missing, has no .subckt CELL, or holds no kit device.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
source [file join [file dirname [file normalize [info script]]] lib devcount.tcl]
set usage "extract.tcl -cell CELL -magdir DIR -out OUT"
set o [so::options $argv {cell REQUIRED magdir REQUIRED out REQUIRED} $usage]
set cell [dict get $o cell]
set kit [so::kit]
set mag [so::magfile [dict get $o magdir] $cell]
set out [so::outdir [dict get $o out]]
set net [file join $out ${cell}_lvs.spice]
file delete -force $net

set log [so::magic $out $cell.extract "
crashbackups stop
drc off
[so::magic_load [file dirname $mag] $cell]
extract path [list $out]
extract warn all
extract all
# the feedback areas (label and device warnings with their place) for the warnings file
set f \[open [list [file join $out $cell.feedback]] w\]
puts \$f \"scale \[cif scale out\]\"
close \$f
feedback save [list [file join $out $cell.feedback.tcl]]
ext2spice lvs
ext2spice -p [list $out] -o [list $net]
"]
# warnings: Magic's extraction messages (shorted ports, unconnected labels, warning counts; not the
# Tcl start-up note about file limits), then each feedback area with its text and place in um
set warn {}
foreach line [split $log \n] {
    if {[regexp -nocase {warning|shorted|electrically|not connected|unconnected|error} $line] &&
        ![regexp {RLIMIT_NOFILE} $line]} {
        lappend warn $line
    }
}
set scale [lindex [so::readfile [file join $out $cell.feedback]] 1]
set fb [file join $out $cell.feedback.tcl]
if {[file exists $fb]} {
    set b {}
    foreach line [split [so::readfile $fb] \n] {
        if {[regexp {^box\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} { set b [list $x1 $y1 $x2 $y2] }
        if {[regexp {^feedback add "([^"]*)"} $line -> why] && [llength $b] == 4} {
            lassign $b x1 y1 x2 y2
            lappend warn [format "feedback: %s at %.3f %.3f %.3f %.3f um" $why \
                [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
        }
    }
}
so::writefile [file join $out $cell.extract.txt] "# Magic extraction warnings for $cell ([llength $warn] lines)\n[join $warn \n]\n"

if {![file exists $net] || [file size $net] == 0} { so::die "extraction of $cell wrote no netlist ($net)" }
if {![regexp -line -nocase "^\\.subckt\\s+$cell\\M" [so::readfile $net]]} {
    so::die "extracted netlist of $cell has no .subckt $cell: Magic writes a cell without ports as a top-level circuit (make its pins ports) ($net)"
}
if {[catch {dev::count $net $cell [dict keys [dev::tolerances [dict get $kit netgen]]]} counts]} { so::die $counts }
foreach k [dict keys $counts other_*] { dict unset counts $k }
if {[dict size $counts] == 0} { so::die "extracted netlist of $cell holds no kit device ($net)" }
set n 0
dict for {m c} $counts { incr n [dict get $c n] }
set fb [llength [lsearch -all $warn feedback:*]]
puts "EXTRACT $cell: $n device gates in [dict size $counts] classes, [llength $warn] warning lines ($fb feedback areas, in $cell.extract.txt) -> $net \[[so::elapsed] s\]"
foreach l [lrange [lsearch -all -inline -not $warn feedback:*] 0 19] { puts "  $l" }
exit 0
