#!/usr/bin/env tclsh
# The differential signal on the output sources' bias node vbp under mismatch
# (benches/sky130/budget/unit_vbp_mc.spice, tt_mm, 27 C, 1.80 V, fixed seed) for the cells in CELLS
# at their tt lock rail (LOCKTSV). Writes OUTDIR/vbp_mc.tsv (one row a draw) and
# OUTDIR/vbp_mc_summary.tsv ("name value": the draws off their operating point, the largest and the
# rms differential signal on vbp per volt of differential input at 1 and 10 MHz over the others,
# the rms common-mode signal for scale, their gm sigma).
# NODE: the sources' gate node in the bench (xdut.vbp, or vbs where the replica biases them).
# usage: unit_vbp_mc.tcl OUTDIR CELLS LOCKTSV NODE ?-runs N? ?-seed S?
source [file join [file dirname [file dirname [info script]]] lib spice.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv outdir cells locktsv node
if {$node eq "" || ![regexp {^[a-z0-9_.]+$} $node]} { spice::die "usage: unit_vbp_mc.tcl OUTDIR CELLS LOCKTSV NODE ?-runs N? ?-seed S?" }
set opt [dict create -runs 30 -seed 4242]
foreach {k v} [lrange $argv 4 end] {
    if {![dict exists $opt $k] || ![string is integer -strict $v] || $v < 2} { spice::die "bad option '$k $v'" }
    dict set opt $k $v
}
set nrun [dict get $opt -runs]
set rail [dict get [spice::read_results $locktsv {vl_lock}] vl_lock]
file mkdir $outdir; set outdir [file normalize $outdir]; set cells [file normalize $cells]
set rows [file join $outdir vbp_mc_runs.txt]; file delete -force $rows
set deck [file join $outdir unit_vbp_mc.spice]
# the finder's start point: the environment's own nodeset if it has one (as tcl/gm_mc.tcl)
set f [open $cells/gm_env.inc]; set envtext [read $f]; close $f
set vbal0 0.71
regexp -line {^\.nodeset v\(vbal\)=([0-9.]+)$} $envtext -> vbal0
spice::render [file join $root benches sky130 budget unit_vbp_mc.spice] [dict create SECTION tt_mm TEMP 27 VSUP 1.80 \
    VRAIL [format %.5f $rail] GMCELL $cells/gm_unit.spice CMCELL $cells/cm_replica.spice ENV $cells/gm_env.inc \
    OUT $rows SEED [dict get $opt -seed] NRUN $nrun NODE $node VBAL0 $vbal0] $deck
spice::run $deck
set f [open $rows]; set lines [lrange [split [string trim [read $f]] \n] 1 end]; close $f
if {[llength $lines] != $nrun} { spice::die "unit_vbp_mc: [llength $lines] draws written, $nrun expected" }
# a draw whose unit is not at its operating point (gm far off 250 uA/V: its replica's CM loop or
# the bench's finder settled in another state) is counted, not hidden: draws_off in the summary,
# and the signal figures are those of the draws at their operating point
foreach k {d1 d10 c1 g off} { set $k {} }
foreach l $lines {
    if {[llength $l] != 5} { spice::die "unit_vbp_mc: bad line '$l'" }
    foreach v $l { if {![spice::finite $v]} { spice::die "unit_vbp_mc: '$l' not finite" } }
    lassign $l run a b c gm
    if {$gm < 100 || $gm > 500} { lappend off $run; continue }
    lappend d1 $a; lappend d10 $b; lappend c1 $c; lappend g $gm
}
if {[llength $g] < $nrun / 2} { spice::die "unit_vbp_mc: only [llength $g] of $nrun draws at their operating point" }
proc rms {v} { expr {sqrt([tcl::mathop::+ {*}[lmap x $v {expr {$x*$x}}]] / [llength $v])} }
proc sigma_pct {v} {
    set n [llength $v]; set m [expr {[tcl::mathop::+ {*}$v] / double($n)}]
    set s 0.0; foreach x $v { set s [expr {$s + ($x - $m)**2}] }
    expr {100.0 * sqrt($s / ($n - 1)) / $m}
}
set f [open [file join $outdir vbp_mc.tsv] w]
puts $f "run\tvbp_dm_1m_mV_V\tvbp_dm_10m_mV_V\tvbp_cm_1m_mV_V\tgm_dm_uA_V"
foreach l $lines { puts $f [join $l \t] }
close $f
set f [open [file join $outdir vbp_mc_summary.tsv] w]
puts $f "runs $nrun"
puts $f "draws_off [llength $off]"
puts $f "vbp_dm_1m_max [tcl::mathfunc::max {*}$d1]"
puts $f "vbp_dm_1m_rms [rms $d1]"
puts $f "vbp_dm_10m_max [tcl::mathfunc::max {*}$d10]"
puts $f "vbp_dm_10m_rms [rms $d10]"
puts $f "vbp_cm_1m_rms [rms $c1]"
puts $f "gm_dm_sigma_pct [sigma_pct $g]"
close $f
set f [open [file join $outdir vbp_mc_summary.tsv]]; puts -nonewline [read $f]; close $f
