#!/usr/bin/env tclsh
# Summarise the test groups run by `make test`.
# Each group leaves build/tests/<group>.log (lines "PASS name" / "FAIL name: why") and <group>.rc
# (its exit code). A group that exited non-zero without printing a FAIL line still counts as one
# failure, and a group that printed nothing at all counts as a failure: a test that asserts
# nothing must not pass.
# Known-open ledger (tests/known_open.tsv: group, test, issue, engineering cause): a design check
# that fails today is listed there when it fails either on an open issue (work in progress) or on a
# spec row that a resolved issue closed as not met, with the measured figure and the engineering
# cause in its closing note and in reports/ (the block is not signed off on that row; no limit is
# changed for it). It still runs every time; its FAIL is shown as OPEN with the cause and not
# counted, and it is strict: if a listed check passes (or no longer runs), that is a failure until
# the ledger is updated. Nothing else may be listed.
if {[llength $argv] < 2} { puts stderr "usage: run.tcl LOGDIR GROUP..."; exit 2 }
set dir [lindex $argv 0]
set passed 0; set failed 0; set open 0
set ledger [dict create]
set lf [file join [file dirname [info script]] known_open.tsv]
if {[file exists $lf]} {
    set f [open $lf]
    foreach line [split [read $f] \n] {
        if {$line eq "" || [string match #* $line]} continue
        lassign [split $line \t] g t iss why
        dict set ledger "$g $t" [list $iss $why]
    }
    close $f
}
set seen {}
foreach g [lrange $argv 1 end] {
    set log [file join $dir $g.log]; set rcf [file join $dir $g.rc]
    if {![file exists $log] || ![file exists $rcf]} {
        puts "FAIL $g: group did not run (no log)"; incr failed; continue
    }
    set f [open $log]; set text [read $f]; close $f
    set f [open $rcf]; set rc [string trim [read $f]]; close $f
    set np 0; set nf 0; set open0 $open
    foreach line [split $text \n] {
        set name ""; regexp {^(?:PASS|FAIL) ([^:[:space:]]+)} $line -> name
        set key "$g $name"
        if {[dict exists $ledger $key]} { lappend seen $key }
        if {[regexp {^PASS } $line]} {
            if {[dict exists $ledger $key]} {
                incr nf; puts "  $g: FAIL $name: passes but is listed in tests/known_open.tsv (update the ledger)"
            } else { incr np; puts "  $g: $line" }
        }
        if {[regexp {^FAIL } $line]} {
            if {[dict exists $ledger $key]} {
                incr open; lassign [dict get $ledger $key] iss why
                puts "  $g: OPEN ($iss) $line\n        cause: $why"
            } else { incr nf; puts "  $g: $line" }
        }
    }
    if {$rc ne "0" && $nf == 0 && $open == $open0} {
        incr nf; puts "  $g: FAIL group exited $rc without a FAIL line; log tail:"
        foreach l [lrange [split [string trimright $text] \n] end-9 end] { puts "      $l" }
    }
    if {$np + $nf == 0 && $open == $open0} { incr nf; puts "  $g: FAIL group asserted nothing" }
    incr passed $np; incr failed $nf
}
dict for {key v} $ledger {
    if {$key ni $seen && [lindex $key 0] in [lrange $argv 1 end]} {
        incr failed; puts "  FAIL ledger entry '$key' did not run (update tests/known_open.tsv)"
    }
}
if {$open} { puts "$open known-open design checks failed as listed in tests/known_open.tsv (not counted)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
