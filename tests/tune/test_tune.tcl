#!/usr/bin/env tclsh
# CI: the tuning loop's figures at the CI corners held by tcl/check_tune.tcl, one PASS/FAIL line a
# row; then the planted faults, each at tt, whose rows must fail (only that counts as the test
# passing): the served rail's pass device with its drain off the rail (FAULTDIR) must fail the
# locked gm row; tune_loop with its loop-gain resistor XRo opened (ROFAULTDIR: the loop oscillates)
# must fail the phase-margin row and both power-up rows; tune_loop with Rt of fixed resistors
# (RTFAULTDIR, at tt, ll and hh: gm no longer follows the kit's R) must fail the gm_R_track row;
# tune_loop with Rt units drawn short (RSFAULTDIR, at ss/0 C/1.71 V: the lock needs more rail than
# the pass device leaves) must fail the vl_lock row.
# Each fault copy must differ from tune_loop only in its planted lines (regenerate: lpf3_faults.tcl).
# usage: test_tune.tcl DIR "CORNERS" FAULTDIR ROFAULTDIR RTFAULTDIR RSFAULTDIR
lassign $argv dir corners faultdir rofaultdir rtfaultdir rsfaultdir
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set fails 0
proc status {dir corners file} {
    file delete -force $file
    set rc [catch {exec tclsh tcl/check_tune.tcl -dir $dir -corners $corners -status $file} out]
    set rows {}
    if {[file exists $file]} {
        set f [open $file]
        foreach l [split [string trim [read $f]] \n] { lappend rows {*}[lrange [split $l \t] 0 1] }
        close $f
    }
    return [list $rc $out $rows]
}
lassign [status $dir $corners [file join $dir status.tsv]] rc out rows
puts $out
if {![llength $rows]} { puts "FAIL tune_table: no table"; exit 1 }
foreach {id st} $rows {
    switch -- $st {
        PASS { puts "PASS tune_$id" }
        FAIL { puts "FAIL tune_$id"; incr fails }
    }
}
if {[regexp -line {^ERROR: .*$} $out e]} { puts "FAIL tune_missing_results: $e"; incr fails }
if {($rc != 0) != ($fails > 0 || [regexp {ERROR} $out])} { puts "FAIL tune_checker_exit: exit $rc with $fails failing rows"; incr fails }
# planted faults: the checker must exit non-zero with every named row failing
proc planted {name what dir corners rowids} {
    lassign [status $dir $corners [file join $dir status.tsv]] frc fout frows
    puts "--- planted fault: $what ---\n$fout"
    set missed [lmap id $rowids { expr {[dict exists $frows $id] && [dict get $frows $id] eq "FAIL" ? [continue] : $id} }]
    if {$frc != 0 && ![llength $missed]} {
        puts "PASS planted_$name: [join $rowids {, }] fail"
    } else {
        puts "FAIL planted_$name: not caught by [join $missed {, }] (checker exit $frc)"; incr ::fails
    }
}
planted rail_pass_open_drain "served rail_pass drain open" $faultdir tt_27_1v80 gm_locked
planted tune_loop_ro_open "tune_loop loop-gain resistor XRo open" $rofaultdir tt_27_1v80 {pm tune_startup_fast tune_startup_slow}
planted tune_loop_rt_fixed "tune_loop Rt of fixed resistors" $rtfaultdir {tt_27_1v80 ll_27_1v80 hh_27_1v80} gm_R_track
planted tune_loop_rt_short "tune_loop Rt units drawn short" $rsfaultdir ss_0_1v71 vl_lock
# the fault copies are current: the same lines as cells/sky130/tune_loop.spice but the planted ones
proc body {file} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp {(?w)^\.subckt tune_loop .*?^\.ends tune_loop\s*$} $t b]} { return "" }
    return [split [string trim $b] \n]
}
set cell [body cells/sky130/tune_loop.spice]
foreach {case n} {tune_loop_ro_open 1 tune_loop_rt_fixed 16 tune_loop_rt_short 16} {
    set c [body tests/cases/$case.spice]; set d 0
    if {[llength $c] != [llength $cell]} { set d 999 } else { foreach x $c y $cell { if {$x ne $y} { incr d } } }
    if {$d == $n} { puts "PASS tune_case_current_$case" } else {
        puts "FAIL tune_case_current_$case: differs from tune_loop in $d lines, $n expected (regenerate: tclsh tests/cases/lpf3_faults.tcl)"; incr fails
    }
}
exit [expr {$fails > 0}]
