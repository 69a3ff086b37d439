#!/usr/bin/env tclsh
# Power-up of the transistor filter block at one corner for the view agreement (tcl/agree.tcl runs
# one per corner as a parallel job): the cell include (lpf3::cells) and the power-up state written
# as a .nodeset (lpf3::startup, tcl/lib/lpf3.tcl) into OUTDIR, and the state's key figures into
# OUTDIR/startup.tsv ("name value"). Fails loudly (non-zero exit) if the power-up does.
# usage: va_startup.tcl CORNER OUTDIR ?-short?
source [file join [file dirname [info script]] lib lpf3.tcl]
lassign $argv corner outdir flag
if {$corner eq "" || $outdir eq "" || $flag ni {"" -short}} { spice::die "usage: va_startup.tcl CORNER OUTDIR ?-short?" }
file mkdir $outdir; set outdir [file normalize $outdir]
set cells [lpf3::cells $outdir]
set st [lpf3::startup $corner $outdir $cells [expr {$flag eq "-short"}]]
set f [open [file join $outdir startup.tsv] w]
dict for {k v} $st { if {[string is double -strict $v]} { puts $f "$k $v" } }
close $f
puts "va_startup $corner: vcm [format %.4f [dict get $st vcm]] V, i_vdd [format %.1f [dict get $st i_vdd]] uA"
