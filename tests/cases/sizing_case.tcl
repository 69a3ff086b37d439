#!/usr/bin/env tclsh
# Write the sizing study's CI case from the main job's runs (make sizing): the core probe at the
# chosen CM-ground offset and the in-range temperatures (tests/cases/sizing_probe.tsv: section temp
# dvcm rail vcm gm iunit hd3, one row per rail) and the device table (tests/cases/sizing_devices.tsv).
# make test runs analysis/sizing.py on them and holds one live case of each study against them
# (tests/sizing/test_sizing.py); the sha256 of the benches and drivers they came from are in the
# header, and the test fails when one has changed: rerun `make sizing` and then this.
# usage: tclsh tests/cases/sizing_case.tcl   (from anywhere; reads build/, writes tests/cases/)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
proc die {msg} { puts stderr "ERROR: $msg"; exit 1 }
proc slurp {file} {
    if {![file readable $file]} { die "$file missing: run make sizing first" }
    set f [open $file]; set t [read $f]; close $f; return $t
}
set sources {benches/sky130/core_probe.spice tcl/core_probe.tcl benches/sky130/devchar.spice tcl/devchar.tcl}
set hashes [join [lmap s $sources { list $s [lindex [exec sha256sum $s] 0] }] " "]
set dvcm ""
foreach l [split [slurp build/analysis/sizing.tsv] \n] {
    if {[lindex [split $l \t] 0] eq "dvcm"} { set dvcm [format %.2f [lindex [split $l \t] 1]] }
}
if {$dvcm eq ""} { die "no dvcm row in build/analysis/sizing.tsv" }
set f [open tests/cases/sizing_probe.tsv w]
puts $f "# core probe (tcl/core_probe.tcl) at the chosen CM-ground offset $dvcm V, 0/27/70 C, written by tests/cases/sizing_case.tcl"
puts $f "# sources: $hashes"
puts $f "section\ttemp\tdvcm\trail\tvcm\tgm\tiunit\thd3"
set n 0
foreach s {tt ss ff sf fs} {
    foreach t {0 27 70} {
        set rows [lrange [split [string trim [slurp build/sky130/probe/${s}_${t}_$dvcm/probe.tsv]] \n] 1 end]
        foreach r $rows { puts $f [join [concat $s $t $dvcm $r] \t]; incr n }
    }
}
close $f
set f [open tests/cases/sizing_devices.tsv w]
puts $f "# device table (tcl/devchar.tcl, tcl/collect_devchar.tcl), written by tests/cases/sizing_case.tcl"
puts $f "# sources: $hashes"
puts -nonewline $f [slurp build/analysis/sky130_devices.tsv]
close $f
puts "wrote tests/cases/sizing_probe.tsv ($n rows, dvcm $dvcm) and tests/cases/sizing_devices.tsv"
