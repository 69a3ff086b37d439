#!/usr/bin/env tclsh
# vcm_gen (device-level CM ground) against the bench's ideal finder at one corner, on that corner's
# lock rail from the transconductor benches (GMDIR/<corner>/gm_lock.tsv). Writes OUTDIR/vcm_gen.tsv.
# usage: vcm_gen_corner.tcl CORNER GMDIR OUTDIR ?VGCELL? (another vcm_gen netlist: a planted fault)
source [file join [file dirname [info script]] lib spice.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] < 3 || [llength $argv] > 4} { spice::die "usage: vcm_gen_corner.tcl CORNER GMDIR OUTDIR ?VGCELL?" }
lassign $argv c gmdir outdir vgcell
lassign [spice::parse_corner $c] sec temp vsup
set lk [spice::read_results [file join $gmdir $c gm_lock.tsv] {vl_lock}]
file mkdir $outdir; set outdir [file normalize $outdir]
set cells [file join $root cells sky130]
if {$vgcell eq ""} { set vgcell [file join $cells vcm_gen.spice] }
if {![file readable $vgcell]} { spice::die "vcm_gen netlist $vgcell not readable" }
set vgcell [file normalize $vgcell]
set out [file join $outdir vcm_gen.tsv]
file delete -force $out
spice::render [file join $root benches sky130 vcm_gen.spice] [dict create SECTION $sec TEMP $temp VSUP $vsup \
    VRAIL [dict get $lk vl_lock] GMCELL [file join $cells gm_unit.spice] CMCELL [file join $cells cm_replica.spice] \
    VGCELL $vgcell IBCELL [file join $cells ibias_ref.spice] \
    ENV [file join $root benches sky130 gm_env.inc] OUT $out] [file join $outdir vcm_gen.spice]
spice::run [file join $outdir vcm_gen.spice]
set r [spice::read_results $out {vcm_dev vcm_ideal vcm_diff rout i_gen}]
dict for {k v} $r { if {![spice::finite $v]} { spice::die "$out: '$k' = '$v' is not finite" } }
puts "vcm_gen $c: [join [lmap {k v} $r {format %s=%.4g $k $v}] { }]"
