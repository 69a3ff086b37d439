#!/usr/bin/env tclsh
# LVS gate: netgen with the kit's sky130A setup, the layout netlist (extract.tcl) against the
# schematic, plus the device-class count of lib/devcount.tcl, which does not depend on netgen.
#   tclsh signoff/sky130/lvs.tcl -cell CELL -layout L.spice -schematic S.spice -out OUT
# Writes OUT/CELL.lvs.out and OUT/CELL.lvs.json (netgen), OUT/CELL.lvs.tsv (verdict, reason, the
# per-class counts). Exit 0 on PASS, 1 on FAIL, 2 on bad input.
# netgen exits 0 whatever it finds, and "Final result: Circuits match uniquely." is printed also
# when properties differ beyond the setup's tolerance ("Netlists match uniquely with property
# errors" ... "Property errors were found."). PASS needs all of: that final line, neither
# property-error phrase, no failed pin matching or pin **Mismatch**, and equal device classes.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
source [file join [file dirname [file normalize [info script]]] lib devcount.tcl]
set usage "lvs.tcl -cell CELL -layout L.spice -schematic S.spice -out OUT"
set o [so::options $argv {cell REQUIRED layout REQUIRED schematic REQUIRED out REQUIRED} $usage]
set cell [dict get $o cell]
set kit [so::kit]
so::tool netgen
set lay [so::input [dict get $o layout] "layout netlist"]
set sch [so::input [dict get $o schematic] "schematic"]
set out [so::outdir [dict get $o out]]
# the class check first: it also proves that both files hold .subckt CELL
if {[catch {dev::check $cell $lay $sch [dict get $kit netgen]} res]} { so::die $res }
lassign $res classes_ok classes_reason rows

set rep [file join $out $cell.lvs.out]
set json [file join $out $cell.lvs.json]
file delete -force $rep $json
set here [pwd]
cd $out
set rc [catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" [dict get $kit netgen] $rep -json \
                   < /dev/null > [file join $out $cell.netgen.log] 2>@1} err]
cd $here
if {![file exists $rep] || [file size $rep] == 0} {
    so::die "netgen wrote no report ($rep); see [file join $out $cell.netgen.log]"
}
set text [so::readfile $rep]
# the last "Final result:" and the text after it (same or next line)
set final ""
foreach {- f} [regexp -all -inline {Final result:\s*([^\n]*(?:\n[^\n]*)?)} $text] { set final $f }
set final [string trim [lindex [split [string trim $final] \n] 0]]
if {$final eq ""} { so::die "netgen report has no final result ($rep)" }

set why {}
if {$final ne "Circuits match uniquely."} { lappend why "netgen: $final" }
if {[regexp -nocase {property errors} $text]} {
    # the device pairs and deltas netgen lists after "match uniquely with property errors."
    set props {}
    foreach {- blk} [regexp -all -inline {with property errors\.\n(.*?)\n\s*\n} $text] {
        lappend props [regsub -all {\s+} [string trim $blk] { }]
    }
    lappend why "property errors: [join $props {; }]"
}
set pins 0
set badpins {}
if {[regexp {failed pin matching} $text]} { set pins 1 }
# pin tables: the rows between "Subcircuit pins:" and the closing rule
foreach block [regexp -all -inline {Subcircuit pins:\n.*?\n-{80,}\n} $text] {
    foreach line [split $block \n] {
        if {[regexp {\*\*Mismatch\*\*|\(no pin} $line]} { set pins 1; lappend badpins [regsub -all {\s+} [string trim $line] { }] }
    }
}
if {$pins} { lappend why "pin mismatch: [join [lrange $badpins 0 5] {; }]" }
if {!$classes_ok} { lappend why "classes: $classes_reason" }
set pass [expr {[llength $why] == 0}]
set verdict [expr {$pass ? "PASS" : "FAIL"}]
set reason [expr {$pass ? "netgen: $final; classes: $classes_reason" : [join $why " | "]}]
so::writefile [file join $out $cell.lvs.tsv] \
    "verdict\t$verdict\nreason\t$reason\nnetgen_final\t$final\nproperty_errors\t[regexp -nocase {property errors} $text]\npin_mismatch\t$pins\n[dev::tsv $rows]"
puts "LVS $cell: $verdict ($reason) \[[so::elapsed] s\]"
exit [expr {!$pass}]
