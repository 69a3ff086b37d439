#!/usr/bin/env tclsh
# Device-class check alone (no netgen): per kit model, the gates and total W (total L for
# resistors) of a layout netlist against the schematic (signoff/sky130/lib/devcount.tcl says how
# each side is counted). lvs.tcl and pex.tcl run the same check; this is its command-line form.
#   tclsh signoff/sky130/devclass.tcl -cell CELL -layout L.spice -schematic S.spice -out OUT [-tag T]
# Writes OUT/CELL.T.tsv (T defaults to "class"); exit 1 when a class is missing, extra or differs.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
source [file join [file dirname [file normalize [info script]]] lib devcount.tcl]
set usage "devclass.tcl -cell CELL -layout L.spice -schematic S.spice -out OUT \[-tag T\]"
set o [so::options $argv {cell REQUIRED layout REQUIRED schematic REQUIRED out REQUIRED tag class} $usage]
set cell [dict get $o cell]
set kit [so::kit]
set lay [so::input [dict get $o layout] "layout netlist"]
set sch [so::input [dict get $o schematic] "schematic"]
set out [so::outdir [dict get $o out]]
if {[catch {dev::check $cell $lay $sch [dict get $kit netgen]} res]} { so::die $res }
lassign $res ok reason rows
set verdict [expr {$ok ? "PASS" : "FAIL"}]
so::writefile [file join $out $cell.[dict get $o tag].tsv] "verdict\t$verdict\nreason\t$reason\n[dev::tsv $rows]"
puts "CLASSES $cell: $verdict ($reason) \[[so::elapsed] s\]"
exit [expr {!$ok}]
