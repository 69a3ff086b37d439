#!/usr/bin/env tclsh
# Monte Carlo of the filter block under mismatch (benches/sky130/lpf3_mc.spice, section tt_mm,
# 27 C, 1.80 V): NRUN runs split over JOBS ngspice processes, process j drawing with the fixed
# seed SEED+j (setseed; the same seeds give the same draws on every machine). Every run starts its
# DC solution from the nominal power-up state (lpf3::startup at tt_27_1v80, run here first).
# Writes OUTDIR/lpf3_mc.tsv (one row per run: seed run offset fc psrr gain_dc vcm cm_out i_vdd vlr cm_dm)
# and OUTDIR/lpf3_mc_summary.tsv ("name value": mean, sigma and worst of offset, fc, psrr; count of runs
# without a ripple-band edge; mean and sigma of the lock rail vlr; mean and largest cm_dm). A run whose operating point is not physical stops the script.
# -cell CELL=FILE (repeatable): FILE replaces cells/sky130/CELL.spice (a design-study variant).
# -acell CELL=FILE (repeatable): FILE replaces the cell in the Monte Carlo draws only, not in the
#   power-up that gives their nodeset: for diagnosis copies that hold a node still in AC with an
#   ideal capacitor, which a power-up cannot charge (DC is untouched).
# usage: lpf3_mc.tcl OUTDIR ?-runs N? ?-jobs J? ?-seed S? ?-cell CELL=FILE ...? ?-acell CELL=FILE ...?
source [file join [file dirname [info script]] lib lpf3.tcl]
set outdir [lindex $argv 0]
if {$outdir eq ""} { spice::die "usage: lpf3_mc.tcl OUTDIR ?-runs N? ?-jobs J? ?-seed S? ?-cell CELL=FILE ...? ?-acell CELL=FILE ...?" }
set opt [dict create -runs 30 -jobs 3 -seed 4242]
set overrides [dict create]; set acells [dict create]
foreach {k v} [lrange $argv 1 end] {
    if {$k in {-cell -acell}} {
        if {![regexp {^([a-z0-9_]+)=(.+)$} $v -> cell file]} { spice::die "$k needs CELL=FILE, got '$v'" }
        if {$k eq "-cell"} { dict set overrides $cell $file } else { dict set acells $cell $file }
        continue
    }
    if {![dict exists $opt $k] || ![string is integer -strict $v] || $v < 1} { spice::die "bad option '$k $v'" }
    dict set opt $k $v
}
set nrun [dict get $opt -runs]; set njob [expr {min([dict get $opt -jobs], $nrun)}]
file mkdir $outdir; set outdir [file normalize $outdir]
set cells [lpf3::cells $outdir $overrides]
set st [lpf3::startup tt_27_1v80 $outdir $cells 1]
if {[dict size $acells]} { set cells [lpf3::cells [file join $outdir ac] [dict merge $overrides $acells]] }
set dut [file join $outdir dut_lpf3.inc]
spice::render [file join $lpf3::root benches behav dut_lpf3_transistor.inc] \
    [dict create CELLS $cells NODESET [file join $outdir lpf3_nodeset.inc]] $dut
# runs per process: as even as possible
set jobs {}; set done 0
for {set j 0} {$j < $njob} {incr j} {
    set n [expr {($nrun - $done) / ($njob - $j)}]; incr done $n
    set seed [expr {[dict get $opt -seed] + $j}]
    set deck [file join $outdir lpf3_mc_$seed.spice]
    spice::render [file join $lpf3::root benches sky130 lpf3_mc.spice] [dict create SECTION tt_mm TEMP 27 VSUP 1.80 \
        DUT $dut OUT [file join $outdir lpf3_mc_$seed.txt] SEED $seed NRUN $n AP 0.1 FSEARCH 70e6 PPD 200] $deck
    lappend jobs [list [spice::launch $deck] $seed $n]
}
set rows {}
foreach job $jobs {
    lassign $job ch seed n
    set e [spice::finish $ch]
    if {$e ne ""} { spice::die "ngspice failed on lpf3_mc_$seed.spice: $e" }
    spice::check_log [file join $outdir lpf3_mc_$seed.log]
    set f [open [file join $outdir lpf3_mc_$seed.txt]]; set lines [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    if {[llength $lines] != $n} { spice::die "lpf3_mc_$seed: [llength $lines] runs written, $n expected" }
    foreach l $lines {
        if {[llength $l] != 10} { spice::die "lpf3_mc_$seed: bad line '$l'" }
        lassign $l run ofs fc ps g vc cm idd vlr cdm
        foreach v [list $ofs $fc $ps $g $vc $cm $idd $vlr $cdm] { if {![spice::finite $v]} { spice::die "lpf3_mc_$seed run $run: '$l' not finite" } }
        if {$vc < 0.3 || $vc > 1.2 || $idd <= 0 || $idd > 10000} {
            spice::die "lpf3_mc_$seed run $run: operating point not physical (vcm $vc V, supply $idd uA)"
        }
        lappend rows [list $seed {*}$l]
    }
}
set f [open [file join $outdir lpf3_mc.tsv] w]
puts $f "seed\trun\toffset_uV\tfc_MHz\tpsrr_dB\tgain_dc_dB\tvcm_V\tcm_out_mV\ti_vdd_uA\tvlr_V\tcm_dm"
foreach r $rows { puts $f [join $r \t] }
close $f
proc stats {vals} {
    set n [llength $vals]; set m [expr {[tcl::mathop::+ {*}$vals] / double($n)}]
    set s 0.0; foreach v $vals { set s [expr {$s + ($v - $m)**2}] }
    return [list $m [expr {$n > 1 ? sqrt($s / ($n - 1)) : 0.0}]]
}
set ofs [lmap r $rows {lindex $r 2}]; set fcs {}; set nofc 0
foreach r $rows { if {[lindex $r 3] < 0} { incr nofc } else { lappend fcs [lindex $r 3] } }
set pss [lmap r $rows {lindex $r 4}]
set f [open [file join $outdir lpf3_mc_summary.tsv] w]
puts $f "runs $nrun"
lassign [stats $ofs] m s; puts $f "offset_mean $m"; puts $f "offset_sigma $s"
puts $f "offset_worst [tcl::mathfunc::max {*}[lmap v $ofs {expr {abs($v)}}]]"
puts $f "fc_none $nofc"
if {[llength $fcs]} {
    lassign [stats $fcs] m s; puts $f "fc_mean $m"; puts $f "fc_sigma $s"
    puts $f "fc_min [tcl::mathfunc::min {*}$fcs]"; puts $f "fc_max [tcl::mathfunc::max {*}$fcs]"
}
set vls [lmap r $rows {lindex $r 9}]
lassign [stats $vls] m s; puts $f "vlr_mean $m"; puts $f "vlr_sigma_mV [expr {1e3 * $s}]"
set cds [lmap r $rows {lindex $r 10}]
lassign [stats $cds] m s; puts $f "cm_dm_mean $m"; puts $f "cm_dm_max [tcl::mathfunc::max {*}$cds]"
lassign [stats $pss] m s; puts $f "psrr_mean $m"; puts $f "psrr_sigma $s"; puts $f "psrr_worst [tcl::mathfunc::min {*}$pss]"
close $f
set f [open [file join $outdir lpf3_mc_summary.tsv]]; puts [read $f]; close $f
