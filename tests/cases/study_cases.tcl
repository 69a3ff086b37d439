#!/usr/bin/env tclsh
# Write the CI cases of the main job's studies (make study-cases, after make sizing rcspread):
#   sizing_probe.tsv    core probe at the chosen CM-ground offset, 0/27/70 C, every section
#                       (section temp dvcm rail vcm gm iunit hd3, one row per rail)
#   sizing_devices.tsv  the device table (every section at -40/27/85 C)
#   rc_meas.tsv         unit res_xhigh_po and MIM over the R/C and MOS sections at -40/27/85 C
# make test runs the analyses on them and holds a few live cases of each study against them
# (tests/sizing/test_sizing.py, tests/analysis/test_rc_spread.py). Each file's header has the
# sha256 of the benches and drivers it came from; the tests fail when one has changed since.
# -check: write them into build/study_cases/ instead and exit 1 unless each equals the committed
# one (the main job runs this after the studies: a stale case is an error there).
# usage: tclsh tests/cases/study_cases.tcl ?-check?   (reads build/, writes tests/cases/)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set check [expr {[lindex $argv 0] eq "-check"}]
set out [expr {$check ? "build/study_cases" : "tests/cases"}]
file mkdir $out
proc die {msg} { puts stderr "ERROR: $msg"; exit 1 }
proc slurp {file} {
    if {![file readable $file]} { die "$file missing: run make sizing rcspread first" }
    set f [open $file]; set t [read $f]; close $f; return $t
}
proc sources {files} { join [lmap s $files { list $s [lindex [exec sha256sum $s] 0] }] " " }
# write tests/cases/NAME: two comment lines (what, sources), then BODY
proc write_case {name what files body} {
    set f [open [file join $::out $name] w]
    puts $f "# $what, written by tests/cases/study_cases.tcl"
    puts $f "# sources: [sources $files]"
    puts -nonewline $f $body
    close $f
}

set sz_src {benches/sky130/core_probe.spice tcl/core_probe.tcl benches/sky130/devchar.spice tcl/devchar.tcl}
set dvcm ""
foreach l [split [slurp build/analysis/sizing.tsv] \n] {
    if {[lindex [split $l \t] 0] eq "dvcm"} { set dvcm [format %.2f [lindex [split $l \t] 1]] }
}
if {$dvcm eq ""} { die "no dvcm row in build/analysis/sizing.tsv" }
set body "section\ttemp\tdvcm\trail\tvcm\tgm\tiunit\thd3\n"
foreach s {tt ss ff sf fs} {
    foreach t {0 27 70} {
        foreach r [lrange [split [string trim [slurp build/sky130/probe/${s}_${t}_$dvcm/probe.tsv]] \n] 1 end] {
            append body [join [concat $s $t $dvcm $r] \t] \n
        }
    }
}
write_case sizing_probe.tsv "core probe (tcl/core_probe.tcl) at the chosen CM-ground offset $dvcm V, 0/27/70 C" $sz_src $body
write_case sizing_devices.tsv "device table (tcl/devchar.tcl, tcl/collect_devchar.tcl)" $sz_src \
    [slurp build/analysis/sky130_devices.tsv]
write_case rc_meas.tsv "unit res_xhigh_po and MIM (tcl/rc_spread.tcl) over the sections at -40/27/85 C" \
    {benches/sky130/rc_spread.spice tcl/rc_spread.tcl} [slurp build/sky130/rcspread/rc_meas.tsv]
set names {sizing_probe.tsv sizing_devices.tsv rc_meas.tsv}
if {!$check} { puts "wrote tests/cases/: [join $names {, }] (dvcm $dvcm)"; exit 0 }
set stale {}
foreach n $names {
    set a [file join tests cases $n]
    if {![file exists $a] || [slurp $a] ne [slurp [file join $out $n]]} { lappend stale $n }
}
if {[llength $stale]} { die "committed CI cases differ from this run's studies: [join $stale {, }] (make study-cases)" }
puts "study cases: tests/cases/[join $names {, }] equal this run's studies"
