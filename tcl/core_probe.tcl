#!/usr/bin/env tclsh
# Sizing probe of the transconductor core at one section, temperature and CM-ground offset:
# gm, unit current and HD3 (0.3 Vpp differential, 5 MHz) against the local rail, for a reference
# width (Wn 4 um, Wp = 3.2 Wn from Kn/Kp, L 0.35 um). gm and current scale with width at a fixed
# rail, so analysis/sizing.py scales the reference to the locked gm.
# usage: core_probe.tcl SECTION TEMP DVCM OUTDIR   (writes OUTDIR/probe.tsv)
source [file join [file dirname [info script]] lib spice.tcl]
lassign $argv sec temp dv outdir
if {$outdir eq ""} { spice::die "usage: core_probe.tcl SECTION TEMP DVCM OUTDIR" }
spice::check_section $sec
foreach {n v} [list temperature $temp DVCM $dv] {
    if {![string is double -strict $v]} { spice::die "$n '$v' is not a number" }
}
set root [file dirname [file dirname [file normalize [info script]]]]
# the deck writes a .part file, renamed only once every row is checked: a run killed half-way
# must not leave a probe.tsv that make takes for a finished one
set out [file normalize [file join $outdir probe.tsv]]
set part $out.part
file delete -force $out $part
set rails {}
for {set r 0.60} {$r <= 1.801} {set r [expr {$r + 0.05}]} { lappend rails [format %.2f $r] }
spice::render [file join $root benches sky130 core_probe.spice] \
    [dict create SECTION $sec TEMP $temp WN 4 WP 12.8 L 0.35 DVCM $dv RAILS $rails OUT $part] \
    [file join $outdir core_probe.spice]
spice::run [file join $outdir core_probe.spice]
# every rail must have produced a numeric row
set f [open $part]; set lines [lrange [split [string trim [read $f]] \n] 1 end]; close $f
if {[llength $lines] != [llength $rails]} { spice::die "$part: [llength $lines] rows for [llength $rails] rails" }
foreach l $lines { foreach x $l { if {![string is double -strict $x]} { spice::die "$part: bad value '$x'" } } }
file rename -force $part $out
puts "core_probe $sec $temp $dv: ok"
