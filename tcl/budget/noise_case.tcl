#!/usr/bin/env tclsh
# Write the noise formula's committed CI case, tests/cases/budget_noise.tsv, from the runs of make
# budget-noise (RUNDIR = build/budget/noise): the unit's gm_noise figures at tt_27_1v80 (xi) and the
# transistor ladder's figures at G = 1 and G = 4 (tcl/budget/ladder_noise.tcl), one row per figure,
# run<TAB>name<TAB>value (run: unit, g1, g4), the values as the runs wrote them.
# The header names the sha256 of every bench, driver and cell the figures came from
# (tests/lib/study_case.py: a case whose sources changed since is stale). make test runs
# analysis/budget_noise.py on it and holds one live run (G = 4) against it (tests/budget/test_noise.py).
# -check: write it into RUNDIR/case_check/ instead and exit 1 unless it equals the committed one.
# usage: tclsh tcl/budget/noise_case.tcl RUNDIR ?-check?   (run from anywhere; paths from the repo root)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv rundir mode
if {$rundir eq "" || $mode ni {"" -check}} { puts stderr "usage: noise_case.tcl RUNDIR ?-check?"; exit 2 }
set rundir [file normalize $rundir]
cd $root
proc die {msg} { puts stderr "ERROR: $msg"; exit 1 }
set corner tt_27_1v80
set runs [list unit [file join $rundir unit $corner gm_noise.tsv] \
               g1 [file join $rundir g1_$corner ladder_noise.tsv] g4 [file join $rundir g4_$corner ladder_noise.tsv]]
set sources {benches/sky130/lpf3_noise.spice benches/sky130/lpf3_startup.spice benches/sky130/lpf3_cells.inc
    benches/behav/dut_lpf3_transistor.inc benches/sky130/gm_noise.spice benches/sky130/gm_lock.spice benches/sky130/gm_env.inc
    tcl/budget/ladder_noise.tcl tcl/budget/ladder_gain_cells.tcl tcl/lib/lpf3.tcl tcl/lib/netedit.tcl tcl/corner.tcl}
foreach c {gm_unit cm_replica cm_fb integrator input_gm rail_pass ibias_ref tune_loop vcm_gen bias_top lpf3_elliptic} {
    lappend sources cells/sky130/$c.spice
}
set body ""
foreach {run file} $runs {
    if {![file readable $file]} { die "$file missing: run make budget-noise first" }
    set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
    foreach l $lines {
        if {[llength $l] != 2} { die "$file: malformed row '$l'" }
        append body "$run\t[lindex $l 0]\t[lindex $l 1]\n"
    }
}
set out [expr {$mode eq "-check" ? [file join $rundir case_check] : "tests/cases"}]
file mkdir $out
set f [open [file join $out budget_noise.tsv] w]
puts $f "# noise formula's case: the unit's gm_noise (xi) and the transistor ladder at G = 1 and 4, $corner, written by tcl/budget/noise_case.tcl"
puts $f "# sources: [join [lmap s $sources { list $s [lindex [exec sha256sum $s] 0] }] { }]"
puts -nonewline $f $body
close $f
if {$mode ne "-check"} { puts "wrote tests/cases/budget_noise.tsv"; exit 0 }
set a [file join tests cases budget_noise.tsv]
proc slurp {file} { set f [open $file]; set t [read $f]; close $f; return $t }
if {![file exists $a] || [slurp $a] ne [slurp [file join $out budget_noise.tsv]]} {
    die "tests/cases/budget_noise.tsv differs from this run's figures or sources (make budget-noise-case)"
}
puts "noise case: tests/cases/budget_noise.tsv equals this run"
