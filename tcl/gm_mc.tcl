#!/usr/bin/env tclsh
# Monte Carlo of one gm_unit under mismatch (benches/sky130/gm_mc.spice, tt_mm, 27 C, 1.80 V) at the
# typical lock rail (LOCKTSV: a gm_lock.tsv of tt_27_1v80): the cell's offset and the spread of its
# gm, the two figures that decide how well the filter holds fc under mismatch (the tuning loop's
# replica is one such cell against a 39 mV test voltage; every ladder unit is another).
# Writes OUTDIR/gm_mc.tsv (run ios_uA gm_uA_V vos_mV vcmg_V) and OUTDIR/gm_mc_summary.tsv ("name value"),
# with the slope of gm against the rail at tt (nominal devices, lock rail +-20 mV).
# -gmcell/-cmcell/-env FILE: a variant's gm_unit, cm_replica and bench environment (gm_env.inc, the
#   CM-ground finder), e.g. one written by tcl/budget/unit_cells.tcl; default the committed cells and
#   benches/sky130/gm_env.inc. LOCKTSV is then the variant's own lock (tcl/corner.tcl -stage lock
#   with the same three files).
# usage: gm_mc.tcl OUTDIR LOCKTSV ?-runs N? ?-seed S? ?-gmcell F? ?-cmcell F? ?-env F?
source [file join [file dirname [info script]] lib spice.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv outdir locktsv
if {$outdir eq "" || $locktsv eq "" || [llength $argv] % 2 != 0} {
    spice::die "usage: gm_mc.tcl OUTDIR LOCKTSV ?-runs N? ?-seed S? ?-gmcell F? ?-cmcell F? ?-env F?"
}
set opt [dict create -runs 30 -seed 4242 -gmcell [file join $root cells sky130 gm_unit.spice] \
             -cmcell [file join $root cells sky130 cm_replica.spice] -env [file join $root benches sky130 gm_env.inc]]
foreach {k v} [lrange $argv 2 end] {
    if {![dict exists $opt $k]} { spice::die "bad option '$k $v'" }
    if {$k in {-runs -seed}} {
        if {![string is integer -strict $v] || $v < 2} { spice::die "bad option '$k $v'" }
    } else {
        set v [file normalize $v]
        if {![file readable $v]} { spice::die "$k netlist $v not readable" }
    }
    dict set opt $k $v
}
set nrun [dict get $opt -runs]
set lock [spice::read_results $locktsv {vl_lock}]
file mkdir $outdir; set outdir [file normalize $outdir]
# the bench steers the finder's amplifier to the typical CM ground by a nodeset; an environment
# that carries its own start point for it (a variant's finder, tcl/budget/unit_cells.tcl fset)
# gives the bench that one
set f [open [dict get $opt -env]]; set envtext [read $f]; close $f
set vbal0 0.71
regexp -line {^\.nodeset v\(vbal\)=([0-9.]+)$} $envtext -> vbal0
set cellsubs [dict create GMCELL [dict get $opt -gmcell] CMCELL [dict get $opt -cmcell] ENV [dict get $opt -env] VBAL0 $vbal0]
set rows [file join $outdir gm_mc_runs.txt]; file delete -force $rows
set deck [file join $outdir gm_mc.spice]
spice::render [file join $root benches sky130 gm_mc.spice] [dict merge $cellsubs [dict create SECTION tt_mm \
    TEMP 27 VSUP 1.80 VRAIL [format %.5f [dict get $lock vl_lock]] \
    OUT $rows SEED [dict get $opt -seed] NRUN $nrun]] $deck
spice::run $deck
set f [open $rows]; set lines [lrange [split [string trim [read $f]] \n] 1 end]; close $f
if {[llength $lines] != $nrun} { spice::die "gm_mc: [llength $lines] draws written, $nrun expected" }
set ios {}; set gm {}; set vos {}
foreach l $lines {
    if {[llength $l] != 5} { spice::die "gm_mc: bad line '$l'" }
    foreach v $l { if {![spice::finite $v]} { spice::die "gm_mc: '$l' not finite" } }
    lassign $l run i g v vc
    if {$vc < 0.4 || $vc > 1.1} { spice::die "gm_mc draw $run: CM ground $vc V, the bench's finder is not at its operating point" }
    if {$g < 100 || $g > 500} { spice::die "gm_mc draw $run: gm $g uA/V, the cell is not at its operating point" }
    lappend ios $i; lappend gm $g; lappend vos $v
}
proc stats {vals} {
    set n [llength $vals]; set m [expr {[tcl::mathop::+ {*}$vals] / double($n)}]
    set s 0.0; foreach v $vals { set s [expr {$s + ($v - $m)**2}] }
    return [list $m [expr {sqrt($s / ($n - 1))}]]
}
set f [open [file join $outdir gm_mc.tsv] w]
puts $f "run\tios_uA\tgm_uA_V\tvos_mV\tvcmg_V"; foreach l $lines { puts $f [join $l \t] }; close $f
set f [open [file join $outdir gm_mc_summary.tsv] w]
puts $f "runs $nrun"
lassign [stats $ios] m s; puts $f "ios_sigma $s"
lassign [stats $vos] m s; puts $f "vos_mean $m"; puts $f "vos_sigma $s"
puts $f "vos_worst [tcl::mathfunc::max {*}[lmap v $vos {expr {abs($v)}}]]"
lassign [stats $gm] m s; puts $f "gm_mean $m"; puts $f "gm_sigma_pct [expr {100.0 * $s / $m}]"
puts $f "gm_min [tcl::mathfunc::min {*}$gm]"; puts $f "gm_max [tcl::mathfunc::max {*}$gm]"
# slope of gm against the local rail, nominal devices (tt), vl_lock +-20 mV: turns a spread of the
# tuning loop's lock rail into a common gm error
set g {}
foreach dv {-0.020 0.020} tag {lo hi} {
    set o [file join $outdir gm_slope_$tag.txt]; file delete -force $o
    set d [file join $outdir gm_slope_$tag.spice]
    spice::render [file join $root benches sky130 gm_mc.spice] [dict merge $cellsubs [dict create SECTION tt \
        TEMP 27 VSUP 1.80 VRAIL [format %.5f [expr {[dict get $lock vl_lock] + $dv}]] \
        OUT $o SEED 1 NRUN 1]] $d
    spice::run $d
    set fh [open $o]; set l [lindex [split [string trim [read $fh]] \n] 1]; close $fh
    if {[llength $l] != 5 || ![spice::finite [lindex $l 2]]} { spice::die "gm_mc: bad slope line '$l' in $o" }
    lappend g [lindex $l 2]
}
lassign $g glo ghi
puts $f "gm_rail_slope_pct_per_mV [expr {100.0 * ($ghi - $glo) / (0.5 * ($ghi + $glo)) / 40.0}]"
close $f
set f [open [file join $outdir gm_mc_summary.tsv]]; puts [read $f]; close $f
