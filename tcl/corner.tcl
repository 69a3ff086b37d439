#!/usr/bin/env tclsh
# Run the gm_unit benches of one corner, each ngspice deck in the corner's own build folder with
# the kit spinit beside it; every bench writes "name value" lines to OUTDIR/<bench>.tsv.
#   stage lock : gm_lock (finds the local rail at which gm = 250 uA/V: ideal-lock emulation)
#   stage rest : every other bench at that lock rail (needs OUTDIR/gm_lock.tsv), and gm_untuned at
#                the fixed rail (-fixedrail: a number in V, or a gm_lock.tsv whose vl_lock is used,
#                normally the tt_27_1v80 one)
#   stage all  : both
#   stage validate : only check the corner name and options
# -short: the CI form (coarser lock search, coarser AC and transient steps).
# -gmcell FILE: a different gm_unit netlist (the planted-fault tests); -cmcell FILE its cm_replica;
#   -env FILE the bench environment (gm_env.inc) of a resized variant (tcl/budget/unit_cells.tcl).
# -lockfrom DIR: no rail search; the cell runs at the vl_lock of DIR/<corner>/gm_lock.tsv (the good
#   cell's lock at the same corner).
#   In the filter the tuning loop locks its replica cell and every cell on a rail takes that
#   rail, so a faulty cell is measured at the good cell's lock rail, not at its own.
# usage: corner.tcl CORNER OUTDIR ?-stage lock|rest|all|validate? ?-short? ?-gmcell F? ?-cmcell F? ?-env F? ?-fixedrail V|F? ?-lockfrom DIR?
source [file join [file dirname [info script]] lib spice.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] < 2} {
    spice::die "usage: corner.tcl CORNER OUTDIR ?-stage lock|rest|all|validate? ?-short? ?-gmcell F? ?-cmcell F? ?-fixedrail V|FILE?"
}
lassign $argv corner outdir
lassign [spice::parse_corner $corner] sec temp vsup
set opt [dict create -stage all -short 0 -gmcell [file join $root cells sky130 gm_unit.spice] \
             -cmcell [file join $root cells sky130 cm_replica.spice] \
             -env [file join $root benches sky130 gm_env.inc] -fixedrail "" -lockfrom ""]
set rest [lrange $argv 2 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    switch -- $k {
        -short { dict set opt -short 1 }
        -stage - -gmcell - -cmcell - -env - -fixedrail - -lockfrom {
            if {![llength $rest]} { spice::die "option $k needs a value" }
            set rest [lassign $rest v]; dict set opt $k $v
        }
        default { spice::die "unknown option '$k'" }
    }
}
set stage [dict get $opt -stage]
if {$stage ni {lock rest all validate}} { spice::die "stage '$stage' is not lock, rest, all or validate" }
# validate: the corner name and options parse (make sim checks CORNER before it builds anything)
if {$stage eq "validate"} { exit 0 }
foreach k {-gmcell -cmcell -env} {
    set f [file normalize [dict get $opt $k]]
    if {![file readable $f]} { spice::die "$k netlist $f not readable" }
    dict set opt $k $f
}
set short [dict get $opt -short]
file mkdir $outdir
set outdir [file normalize $outdir]
set benchdir [file join $root benches sky130]
set common [dict create SECTION $sec TEMP $temp VSUP $vsup GMCELL [dict get $opt -gmcell] \
                CMCELL [dict get $opt -cmcell] ENV [dict get $opt -env]]

# one bench of this corner (tcl/lib/spice.tcl spice::bench)
proc bench {name subs expected} {
    global outdir benchdir common
    return [spice::bench $benchdir $outdir $name $name [dict merge $common $subs] $expected]
}

puts "corner $corner ($sec, $temp C, $vsup V)[expr {$short ? { short form} : {}}]: stage $stage"
if {$stage in {lock all} && [dict get $opt -lockfrom] ne ""} {
    set lf [file join [dict get $opt -lockfrom] $corner gm_lock.tsv]
    set lock [spice::read_results $lf {vl_lock gm_lock}]
    set f [open [file join $outdir gm_lock.tsv] w]
    puts $f "vl_lock [dict get $lock vl_lock]\ngm_lock [dict get $lock gm_lock]"
    close $f
    puts "  gm_lock     rail taken from $lf: vl_lock=[dict get $lock vl_lock]"
} elseif {$stage in {lock all}} {
    # coarse sweep up to 2.0 V so that a lock above the reachable rail is still reported (and then
    # fails the headroom row) rather than lost; the fine sweep interpolates within FINE.
    set lsubs [dict create VMIN 0.60 VMAX 2.00 GMT 250e-6 \
                   COARSE [expr {$short ? 0.05 : 0.02}] FINE [expr {$short ? 0.002 : 0.0005}]]
    bench gm_lock $lsubs {vl_lock gm_lock}
}
if {$stage in {rest all}} {
    set lock [spice::read_results [file join $outdir gm_lock.tsv] {vl_lock gm_lock}]
    set vrail [format %.5f [dict get $lock vl_lock]]
    set fr [dict get $opt -fixedrail]
    if {$fr eq ""} { spice::die "stage rest needs -fixedrail (V, or the tt_27_1v80 gm_lock.tsv)" }
    if {![string is double -strict $fr]} {
        set fr [dict get [spice::read_results $fr {vl_lock}] vl_lock]
    }
    set fr [format %.5f $fr]
    set s [dict create VRAIL $vrail]
    # the input-pair split is read from XM2/XM3 by name: not in an extracted cell (report figures)
    set f [open [dict get $opt -gmcell]]; set cell [read $f]; close $f
    set px [expr {[regexp -nocase -line {^XM2 .*nfet_03v3_nvt} $cell] && [regexp -nocase -line {^XM3 .*pfet_01v8_lvt} $cell] ? "" : "* "}]
    bench gm_iunit   [dict merge $s [dict create PX $px]] {i_unit i_unit_vl i_unit_vdd i_replica i_aux i_out0 vcmg vcmc}
    bench gm_hd3     [dict merge $s [dict create IV [file join $outdir iout_vid.dat] \
                          TSTEP [expr {$short ? "2n" : "0.5n"}] NPER [expr {$short ? 2 : 4}]]] {hd3 hd2 gm_dc0}
    bench gm_ac      [dict merge $s [dict create PPD [expr {$short ? 10 : 40}]]] {gm_lf gm_f3db gm_peak f3db_in_sweep}
    bench gm_cmrr    $s {cmrr gm_dm gm_cm}
    bench gm_cmerr   $s {cm_err vod}
    bench gm_untuned [dict create VRAIL $fr] {gm_untuned vl_fixed}
    bench gm_noise   $s {vn_unit vn_unit_1m gain_rl}
}
puts "corner $corner: ok"
