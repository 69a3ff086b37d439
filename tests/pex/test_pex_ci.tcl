#!/usr/bin/env tclsh
# CI: the extracted gm_unit's short-form figures at the CI corners held against the spec table
# beside the schematic's (tcl/check_pex.tcl). One PASS/FAIL line per checked row of the extracted
# view, with its worst margin and the margin lost against the schematic; pending rows are listed
# and not counted. Fails on a row the extracted view misses, a figure missing in either view, a
# checker exit that disagrees with its rows, and a netlist that is the stand-in of
# tcl/pex_standin.tcl (it stands for no layout: its figures pass nothing).
# usage: test_pex_ci.tcl SCHDIR PEXDIR "CORNERS" NETLIST
lassign $argv sch pex corners net
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set status [file join $pex pex_status.tsv]
file delete -force $status
set rc [catch {exec tclsh tcl/check_pex.tcl -sch $sch -pex $pex -corners $corners -netlist $net -status $status \
                   -md [file join $pex pex_report.md]} out]
puts $out
set fails 0
set f [open $net]; set text [read $f]; close $f
if {[regexp {STAND-IN} $text]} { puts "FAIL pex_netlist: $net is the stand-in of tcl/pex_standin.tcl, not an extraction"; incr fails }
if {![file exists $status]} { puts "FAIL pex_table: the checker produced no table"; exit 1 }
set f [open $status]; set lines [split [string trim [read $f]] \n]; close $f
foreach l $lines {
    lassign [split $l \t] id st pw pwc sw lost
    set lostt [expr {$lost eq "-" ? "-" : [format %.4g $lost]}]
    if {$st eq "PASS"} {
        puts "PASS pex_$id (extracted worst margin [format %.4g $pw] at $pwc, margin lost $lostt)"
    } else {
        puts "FAIL pex_$id: extracted worst margin [expr {$pw eq {-} ? {(figure missing)} : [format %.4g $pw]}] at $pwc, margin lost $lostt"
        incr fails
    }
}
set nrow_fail [llength [lsearch -all -regexp $lines {^[^\t]+\tFAIL\t}]]
if {($nrow_fail > 0 || [regexp {ERROR} $out]) != ($rc != 0)} { puts "FAIL pex_checker_exit: exit $rc with $nrow_fail failing rows"; incr fails }
if {[regexp -line {^ERROR: .*$} $out e]} { puts "FAIL pex_missing_results: $e"; incr fails }
exit [expr {$fails > 0}]
