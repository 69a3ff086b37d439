#!/usr/bin/env tclsh
# Every ngspice the project starts goes through the shared runner (spice::launch in
# tcl/lib/spice.tcl), which gives it one OpenMP thread and counts it for `make test`.
#  - no other script, fragment or test starts ngspice (tests/runners/scan_ngspice.tcl over the
#    repository), and the scan does see each planted route (tests/cases/driver_own_ngspice.*);
#  - the runner, given a stand-in ngspice on PATH, starts it with one thread (num_threads=1 in the
#    .spiceinit beside the deck, which is what ngspice obeys, and OMP_NUM_THREADS=1 even when the
#    caller's environment says 8), logs the run under the caller's group, and stops on its failure;
#  - the Makefile hands OMP_NUM_THREADS=1 to every recipe.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set tmp [file join $root build tests one_runner]
file delete -force $tmp; file mkdir $tmp
set fails 0
proc result {name ok why} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $why"; incr ::fails }
}
set scan [list tclsh [file join $root tests runners scan_ngspice.tcl]]

# --- the repository: every file a driver can live in, but the runner itself and the planted cases
set files [glob -nocomplain Makefile .ci/run mk/*.mk tests/lib/* tcl/*.tcl tcl/*/*.tcl analysis/*.py \
               tests/*.tcl tests/*/*.tcl tests/*/*.py]
set files [lsearch -all -inline -not -regexp $files {^(tcl/lib/spice\.tcl|tests/cases/)}]
set rc [catch {exec {*}$scan {*}$files} out]
result no_ngspice_outside_runner [expr {$rc == 0 && [llength $files] > 40}] \
    "[llength $files] files scanned; launches outside tcl/lib/spice.tcl: [string map {\n { | }} $out]"
# the runner itself is seen by the same scan (the scan is not blind)
set rc [catch {exec {*}$scan tcl/lib/spice.tcl} out]
result scan_sees_the_runner [expr {$rc == 1 && [regexp {spice.tcl:\d+: return \[open} $out]}] "scan of the runner: $out"

# --- planted routes: each must be flagged, at its own line
foreach {case lines} {driver_own_ngspice.tcl {4 5 6} driver_own_ngspice.mk {4} driver_own_ngspice.py {4}} {
    set rc [catch {exec {*}$scan tests/cases/$case} out]
    set got [lmap {m n} [regexp -all -inline -line {^[^:]+:(\d+):} $out] {set n}]
    result scan_flags_$case [expr {$rc == 1 && $got eq $lines}] "exit $rc, flagged lines {$got}, expected {$lines}"
}

# --- the runner's own behaviour, with a stand-in ngspice that records what it was given
set bin [file join $tmp bin]; file mkdir $bin
set fake [file join $bin ngspice]
set f [open $fake w]
puts $f {#!/bin/sh
# stand-in: record the thread count and the arguments, write the deck's result file
echo "$OMP_NUM_THREADS" > omp_seen.txt
echo "$*" > args_seen.txt
deck=$2
[ -n "$FAKE_FAIL" ] && exit 3
echo "ok 1" > "${deck%.spice}.tsv"}
close $f
file attributes $fake -permissions 0755
set env(PATH) "$bin:$env(PATH)"
set env(OMP_NUM_THREADS) 8
set env(SPICE_RUNLOG) [file join $tmp runs.tsv]
set env(TEST_GROUP) probe_group
set dir [file join $tmp run]
set rc [catch {exec tclsh tcl/run_deck.tcl tests/cases/meas_fails.spice $dir ok} out]
proc slurp {file} {
    if {![file exists $file]} { return "(none)" }
    set f [open $file]; set t [string trim [read $f]]; close $f; return $t
}
set omp [slurp $dir/omp_seen.txt]
result runner_one_thread [expr {$rc == 0 && $omp eq "1"}] "exit $rc ($out); the stand-in saw OMP_NUM_THREADS=$omp"
set args [slurp $dir/args_seen.txt]
result runner_batch_mode [expr {$args eq "-b meas_fails.spice"}] "arguments '$args'"
# ngspice takes its thread count from num_threads (2 when unset), not from OMP_NUM_THREADS: the
# .spiceinit beside the deck must be the kit's spinit with num_threads=1 set after it
set init [slurp $dir/.spiceinit]
set kit [slurp [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]]
result runner_spiceinit_one_thread [expr {[string first $kit $init] == 0 && [regexp -line {^set num_threads=1$} [string range $init [string length $kit] end]]}] \
    "$dir/.spiceinit is not the kit spinit followed by 'set num_threads=1': $init"
set log [slurp $env(SPICE_RUNLOG)]
result runner_counts_the_run [expr {$log eq "probe_group\t[file normalize $dir/meas_fails.spice]"}] "run log '$log'"
set env(FAKE_FAIL) 1
set rc [catch {exec tclsh tcl/run_deck.tcl tests/cases/meas_fails.spice $dir ok} out]
result runner_stops_on_ngspice_exit [expr {$rc == 1 && [regexp {ngspice failed on .*meas_fails.spice} $out]}] "exit $rc: $out"
unset env(FAKE_FAIL)
set n [llength [split [slurp $env(SPICE_RUNLOG)] \n]]
result runner_counts_a_failed_run [expr {$n == 2}] "$n lines in the run log after two runs"

# --- make: every recipe sees one thread, whatever the caller's environment says
set env(MAKEFLAGS) ""
# (this make is the test's own: its recipe must not be charged to the run that called the test)
unset -nocomplain env(TEST_TIMES) env(SPICE_RUNLOG) env(TEST_GROUP)
set rc [catch {exec make -s --no-print-directory -C $root --eval {omp-probe: ; @echo "omp=$$OMP_NUM_THREADS"} omp-probe} out]
result make_exports_one_thread [expr {$rc == 0 && [regexp -line {^omp=1$} $out]}] "exit $rc: $out"
exit [expr {$fails > 0}]
