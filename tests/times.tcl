#!/usr/bin/env tclsh
# The cost of each test group of `make test`, printed before the pass/fail summary.
#   times.tcl LOGDIR GROUP...
# LOGDIR/times.tsv: one line per recipe line run (group, start, end, exit; tests/lib/timed_shell);
# a group's prerequisites are charged to it (a shared one to the group that built it first).
# LOGDIR/spice_runs.tsv: one line per ngspice run started by the shared runner (group, deck).
# LOGDIR/start: when the run began.
# Per group: time (the wall time of its recipes, added up: what the group costs one core; the
# groups run side by side, so these add up to more than the total), done (when its last recipe
# ended, from the start), ngspice runs. Counted, not judged: no time is a limit; the run count is
# the figure that shows a change in cost on any machine.
lassign $argv dir
set groups [lrange $argv 1 end]
proc lines {file} {
    if {![file exists $file]} { return {} }
    set f [open $file]; set l [split [string trim [read $f]] \n]; close $f
    return [lsearch -all -inline -not -exact $l ""]
}
set start ""
if {[file exists [file join $dir start]]} { set start [string trim [lindex [lines [file join $dir start]] 0]] }
foreach g [concat $groups -] { set busy($g) 0.0; set done($g) ""; set runs($g) 0 }
foreach l [lines [file join $dir times.tsv]] {
    lassign [split $l \t] g a b
    if {![info exists busy($g)]} { set g - }
    set busy($g) [expr {$busy($g) + $b - $a}]
    if {$done($g) eq "" || $b > $done($g)} { set done($g) $b }
}
foreach l [lines [file join $dir spice_runs.tsv]] {
    set g [lindex [split $l \t] 0]
    if {![info exists runs($g)]} { set g - }
    incr runs($g)
}
set rows {}
foreach g [concat $groups -] {
    if {$g eq "-" && $done(-) eq "" && $runs(-) == 0} continue
    set d [expr {$done($g) eq "" || $start eq "" ? "-" : [format %.0f [expr {$done($g) - $start}]]}]
    lappend rows [list $g $busy($g) $d $runs($g)]
}
set rows [lsort -real -decreasing -index 1 $rows]
puts "test group times (time: its recipes' wall times added up, prerequisites included; done: when it ended)"
puts [format "  %-16s %8s %8s %8s" group time_s done_s ngspice]
set nsp 0; set sum 0.0
foreach r $rows {
    lassign $r g b d n; incr nsp $n; set sum [expr {$sum + $b}]
    puts [format "  %-16s %8.1f %8s %8d" [expr {$g eq "-" ? "(no group)" : $g}] $b $d $n]
}
set total [expr {$start eq "" ? 0.0 : [clock milliseconds] / 1000.0 - $start}]
puts [format "  %-16s %8.1f %8.0f %8d   (total: summed time, wall time of the run, ngspice runs)" total $sum $total $nsp]
puts "slowest groups: [join [lmap r [lrange $rows 0 4] {format "%s (%.0f s)" [lindex $r 0] [lindex $r 1]}] {, }]"
