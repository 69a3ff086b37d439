#!/usr/bin/env tclsh
# Run one Magic drawing script of layout/sky130/ in a fresh Magic process (one step, one process:
# extraction after generators or DRC in the same process drops devices silently).
#   draw.tcl SCRIPT OUTDIR ?-sch NETLIST? ?-fault NAME? ?-in DIR? ?-cell CELL?
# The script reads UTGMC_SCH / UTGMC_OUT / UTGMC_FAULT / UTGMC_IN / UTGMC_CELL; it runs with OUTDIR as the working
# folder, so Magic finds and writes cells there only. A Tcl error in the script, a missing kit or
# tool, or a script that writes no .mag fails the step with the message.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
proc die {msg} { puts stderr "ERROR: draw.tcl: $msg"; exit 1 }
if {[llength $argv] < 2} { die "usage: draw.tcl SCRIPT OUTDIR ?-sch NETLIST? ?-fault NAME? ?-in DIR? ?-cell CELL?" }
lassign $argv script outdir
set opt [dict create -sch [file join $root cells sky130 gm_unit.spice] -fault "" -in "" -cell ""]
foreach {k v} [lrange $argv 2 end] {
    if {![dict exists $opt $k]} { die "unknown option '$k'" }
    dict set opt $k $v
}
set script [file normalize $script]
if {![file readable $script]} { die "script $script not readable" }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set" }
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file readable $rc]} { die "sky130A Magic setup $rc not found (kit missing under PDK_ROOT=$env(PDK_ROOT))" }
if {[catch {exec which magic}]} { die "magic not found on PATH" }
set sch [file normalize [dict get $opt -sch]]
if {![file readable $sch]} { die "schematic $sch not readable" }

file mkdir $outdir
set outdir [file normalize $outdir]
set wrap [file join $outdir [file rootname [file tail $script]].run.tcl]
set f [open $wrap w]
# no file locks: parallel steps read the same leaf cells (a locked cell opens read-only)
puts $f "locking disable"
puts $f "if {\[catch {source [list $script]} e\]} { puts stderr \"ERROR: \$e\\n\$::errorInfo\"; exit 1 }"
puts $f "quit -noprompt"
close $f
set env(UTGMC_SCH) $sch
set env(UTGMC_OUT) $outdir
set env(UTGMC_FAULT) [dict get $opt -fault]
set env(UTGMC_CELL) [dict get $opt -cell]
set env(UTGMC_IN) [expr {[dict get $opt -in] eq "" ? $outdir : [file normalize [dict get $opt -in]]}]
set log [file join $outdir [file rootname [file tail $script]].magic.txt]
set t0 [clock milliseconds]
set status 0
cd $outdir
if {[catch {exec magic -dnull -noconsole -rcfile $rc $wrap >& $log} err]} { set status 1 }
set f [open $log]; set text [read $f]; close $f
if {$status || [regexp -line {^ERROR:.*$} $text m]} {
    puts stderr [string trim [lindex [regexp -inline -line {^ERROR:.*$} $text] 0]]
    die "Magic failed on [file tail $script] (log $log)"
}
puts [format "draw %s: %.1f s" [file tail $script] [expr {([clock milliseconds] - $t0) / 1000.0}]]
