#!/usr/bin/env tclsh
# One corner of a budget unit (tcl/budget/unit_cells.tcl wrote its cells into CELLS): every unit
# bench of tcl/corner.tcl at the unit's own lock rail, then the gm -3 dB frequency again with the
# layout's junctions alone (JUNC, a copy with ad/as/pd/ps) and with junctions plus the modelled
# wiring of the planned floorplan (WIRED), and the operating point (unit_op). At tt_27_1v80 also
# the noise split by device. -cmfb FILE: the CM error of the termination unit with its node's own
# CM loop (benches/sky130/budget/gm_cmerr_fb.spice, FILE the cm_fb netlist the unit goes with).
# -rail: only the lock and the current (the corners outside the range in force, where the spec
# holds nothing and the figures are reported).
# usage: unit_corner.tcl CORNER OUTDIR CELLS ?-junc DIR? ?-wired DIR? ?-cmfb FILE? ?-fixedrail FILE? ?-short? ?-rail?
source [file join [file dirname [file dirname [info script]]] lib spice.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] < 3} { spice::die "usage: unit_corner.tcl CORNER OUTDIR CELLS ?-junc DIR? ?-wired DIR? ?-fixedrail FILE? ?-short? ?-rail?" }
lassign $argv corner outdir cells
lassign [spice::parse_corner $corner] sec temp vsup
set opt [dict create -junc "" -wired "" -cmfb "" -fixedrail "" -short 0 -rail 0]
set rest [lrange $argv 3 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    switch -- $k {
        -short - -rail { dict set opt $k 1 }
        -junc - -wired - -cmfb - -fixedrail {
            if {![llength $rest]} { spice::die "option $k needs a value" }
            set rest [lassign $rest v]; dict set opt $k $v
        }
        default { spice::die "unknown option '$k'" }
    }
}
proc cellfiles {dir} {
    set d [file normalize $dir]
    foreach f {gm_unit.spice cm_replica.spice gm_env.inc} {
        if {![file readable [file join $d $f]]} { spice::die "$d/$f missing (tcl/budget/unit_cells.tcl writes it)" }
    }
    return [list -gmcell $d/gm_unit.spice -cmcell $d/cm_replica.spice -env $d/gm_env.inc]
}
file mkdir $outdir; set outdir [file normalize $outdir]
set cargs [cellfiles $cells]
set short [expr {[dict get $opt -short] ? "-short" : ""}]
set corner_tcl [file join $root tcl corner.tcl]
# the unit benches (the lock first; the untuned bench needs the tt lock rail: -fixedrail)
if {[dict get $opt -rail]} {
    if {[catch {exec tclsh $corner_tcl $corner $outdir -stage lock {*}$short {*}$cargs >@ stdout 2>@ stderr}]} { exit 1 }
} else {
    set fr [dict get $opt -fixedrail]
    if {$fr eq ""} { spice::die "-fixedrail (the tt lock of this unit) is needed for the untuned bench" }
    if {[catch {exec tclsh $corner_tcl $corner $outdir -stage all {*}$short {*}$cargs -fixedrail $fr >@ stdout 2>@ stderr}]} { exit 1 }
}
set rail [dict get [spice::read_results [file join $outdir gm_lock.tsv] {vl_lock}] vl_lock]
set benches [file join $root benches sky130]
proc subs {dir} {
    global sec temp vsup rail
    set d [file normalize $dir]
    dict create SECTION $sec TEMP $temp VSUP $vsup VRAIL [format %.5f $rail] GMCELL $d/gm_unit.spice \
        CMCELL $d/cm_replica.spice ENV $d/gm_env.inc PX "* " PPD [expr {$::short ne "" ? 10 : 40}]
}
if {[dict get $opt -rail]} {
    spice::bench $benches $outdir gm_iunit gm_iunit [subs $cells] {i_unit}
    puts "unit_corner $corner: ok (rail and current)"
    exit 0
}
foreach k {-junc -wired} {
    set d [dict get $opt $k]
    if {$d eq ""} continue
    cellfiles $d
    set sub [file join $outdir [string range $k 1 end]]
    file mkdir $sub
    spice::bench $benches $sub gm_ac gm_ac [subs $d] {gm_lf gm_f3db gm_peak f3db_in_sweep}
}
spice::bench [file join $benches budget] $outdir unit_op unit_op [subs $cells] {v_vl v_vcmg m4_gm m4o_gds}
if {[dict get $opt -cmfb] ne ""} {
    set fb [file normalize [dict get $opt -cmfb]]
    if {![file readable $fb]} { spice::die "cm_fb netlist $fb not readable" }
    set sub [file join $outdir cmfb]; file mkdir $sub
    set irail [dict get [spice::read_results [file join $outdir gm_iunit.tsv] {i_unit_vl}] i_unit_vl]
    spice::bench [file join $benches budget] $sub gm_cmerr_fb gm_cmerr_fb \
        [dict merge [subs $cells] [dict create CMFB $fb IRAIL [format %.4f $irail]]] {cm_err vod vcmc_fb}
}
# at tt: CMRR against an error of the CM ground (the finder's reported CM ground shifted by Vofs,
# the bench's own offset source): how closely the CM-ground generator must find the valley
if {$corner eq "tt_27_1v80" && [dict get $opt -cmfb] ne ""} {
    set f [open [file join [file normalize $cells] gm_env.inc]]; set env0 [read $f]; close $f
    foreach dv {-0.003 -0.001 0.001 0.003} {
        set sub [file join $outdir cmrr_ofs$dv]; file mkdir $sub
        set n [regsub -line {^Vofs vcmg vbal 0$} $env0 "Vofs vcmg vbal $dv" env1]
        if {$n != 1} { spice::die "gm_env.inc of $cells: no 'Vofs vcmg vbal 0' line" }
        set f [open [file join $sub gm_env.inc] w]; puts -nonewline $f $env1; close $f
        spice::bench $benches $sub gm_cmrr gm_cmrr [dict merge [subs $cells] [dict create ENV [file join $sub gm_env.inc]]] {cmrr gm_cm}
    }
}
if {$corner eq "tt_27_1v80"} {
    if {[catch {exec tclsh [file join $root tcl budget unit_noise_split.tcl] $corner [file join $outdir split] \
                    [format %.5f $rail] {*}[lmap f {gm_unit.spice cm_replica.spice gm_env.inc} {file join [file normalize $cells] $f}] \
                    >@ stdout 2>@ stderr}]} { exit 1 }
}
puts "unit_corner $corner: ok"
