#!/usr/bin/env tclsh
# CI: the tuning loop's figures at the CI corners held by tcl/check_tune.tcl, one PASS/FAIL line a
# row; then the planted fault (served rail's pass device drain off its rail) must make the locked
# gm row fail, and only that run's checker failing counts as the test passing.
# usage: test_tune.tcl DIR "CORNERS" FAULTDIR
lassign $argv dir corners faultdir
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
# planted fault
lassign [status $faultdir tt_27_1v80 [file join $faultdir status.tsv]] frc fout frows
puts "--- planted fault: served rail_pass drain open ---\n$fout"
if {$frc != 0 && [dict exists $frows gm_locked] && [dict get $frows gm_locked] eq "FAIL"} {
    puts "PASS planted_rail_pass_open_drain: the served cell's locked gm row fails"
} else {
    puts "FAIL planted_rail_pass_open_drain: not caught (checker exit $frc)"; incr fails
}
exit [expr {$fails > 0}]
