#!/usr/bin/env tclsh
# Bad input to the ngspice drivers must fail loudly and name what is wrong, never fall back to a
# default corner or run silently.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set tmp [file join build tests runners]
file mkdir $tmp
set fails 0
proc expect_fail {name pattern args} {
    set rc [catch {exec {*}$args} out]
    if {$rc && [regexp -- $pattern $out]} { puts "PASS $name" } else {
        puts "FAIL $name: exit [expr {$rc ? 1 : 0}], output: [string map {\n { | }} $out]"; incr ::fails
    }
}
expect_fail devchar_bad_section {unknown process section 'tx'} tclsh tcl/devchar.tcl tx 27 $tmp/a
expect_fail devchar_bad_temperature {temperature 'hot' is not a number} tclsh tcl/devchar.tcl tt hot $tmp/b
expect_fail probe_bad_section {unknown process section 'typical'} tclsh tcl/core_probe.tcl typical 27 -0.30 $tmp/c
expect_fail probe_bad_offset {DVCM 'x' is not a number} tclsh tcl/core_probe.tcl tt 27 x $tmp/d
# a .meas that does not resolve must stop the run with the deck named
expect_fail unresolved_meas_is_an_error {meas_fails.spice} tclsh tcl/run_deck.tcl tests/cases/meas_fails.spice $tmp/f vx
# an analysis that cannot run (the kit lib path broken) must stop with the deck named
set env(PDK_ROOT) /nonexistent
expect_fail devchar_missing_kit {combined lib not found} tclsh tcl/devchar.tcl tt 27 $tmp/e
exit [expr {$fails > 0}]
