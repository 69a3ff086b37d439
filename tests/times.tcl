#!/usr/bin/env tclsh
# The cost of each test group of `make test`, printed before the pass/fail summary.
#   times.tcl LOGDIR GROUP...
# LOGDIR/times.tsv: one line per recipe line run (group, start, end, exit; tests/lib/timed_shell);
# a group's prerequisites are charged to it (a shared one to the group that built it first).
# LOGDIR/spice_runs.tsv: one line per ngspice run started by the shared runner (group, deck).
# LOGDIR/start: when the run began. Per group: wall (first start to last end of its recipes), busy
# (the sum of its recipe times: cores x time), ngspice runs. Counted, not judged: no time is a limit,
# the run count is the figure that shows a change in cost on any machine.
lassign $argv dir
set groups [lrange $argv 1 end]
proc lines {file} {
    if {![file exists $file]} { return {} }
    set f [open $file]; set l [split [string trim [read $f]] \n]; close $f
    return [lsearch -all -inline -not -exact $l ""]
}
foreach g [concat $groups -] { set t0($g) ""; set t1($g) ""; set busy($g) 0.0; set runs($g) 0 }
foreach l [lines [file join $dir times.tsv]] {
    lassign [split $l \t] g a b
    if {![info exists busy($g)]} { set g - }
    if {$t0($g) eq "" || $a < $t0($g)} { set t0($g) $a }
    if {$t1($g) eq "" || $b > $t1($g)} { set t1($g) $b }
    set busy($g) [expr {$busy($g) + $b - $a}]
}
foreach l [lines [file join $dir spice_runs.tsv]] {
    set g [lindex [split $l \t] 0]
    if {![info exists runs($g)]} { set g - }
    incr runs($g)
}
set rows {}
foreach g [concat $groups -] {
    if {$g eq "-" && $t0(-) eq "" && $runs(-) == 0} continue
    set wall [expr {$t0($g) eq "" ? 0.0 : $t1($g) - $t0($g)}]
    lappend rows [list $g $wall $busy($g) $runs($g)]
}
set rows [lsort -real -decreasing -index 1 $rows]
puts "test group times (wall: first to last recipe of the group and its prerequisites; busy: summed over parallel jobs)"
puts [format "  %-16s %9s %9s %8s" group wall_s busy_s ngspice]
set nsp 0
foreach r $rows {
    lassign $r g w b n; incr nsp $n
    puts [format "  %-16s %9.1f %9.1f %8d" [expr {$g eq "-" ? "(no group)" : $g}] $w $b $n]
}
set total 0.0
set sf [file join $dir start]
if {[file exists $sf]} {
    set f [open $sf]; set start [string trim [read $f]]; close $f
    set total [expr {[clock milliseconds] / 1000.0 - $start}]
}
puts [format "  %-16s %9.1f %9s %8d" total $total "" $nsp]
puts "slowest groups: [join [lmap r [lrange $rows 0 4] {lindex $r 0}] {, }]"
