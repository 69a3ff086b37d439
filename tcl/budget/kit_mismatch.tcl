#!/usr/bin/env tclsh
# Pair mismatch of the kit devices gm_unit uses (benches/sky130/budget/kit_pair_mc.spice, tt_mm,
# 27 C): one deck per device size, four pairs a draw, each size with its own fixed seed, at most
# -j ngspice runs at a time (the shared runner, tcl/lib/spice.tcl).
# Sizes: around the cell's own fingers, written per gate as the cells write them:
#   nfet_01v8_lvt  0.875/0.35 x 4, 8, 22     (the NMOS diodes' fingers: M4c, M4, M8o)
#   pfet_01v8_lvt  8.4/0.35 x 4, 16          (PMOS diodes and input PMOS)
#                  1.5/1.5 x 2, 11           (the output current sources MSp, MPp)
#   nfet_03v3_nvt  1/0.6 x 4, 16; 1/0.5 x 16; 1/0.8 x 16   (the native input, and its other bins)
# Each size has its own seed: one seed for all would give every size the same normal draws, scaled
# only by its area, and the check of Pelgrom's law across sizes would hold by construction.
# The two currents of each device type are given per square (W/L) of the device, so that every size
# of a type sits at the same inversion level: weak inversion near the top of gm/Id, and strong
# inversion about 0.3 V above the threshold (gm/Id about 5 /V); analysis/budget_kit.py reports the
# gm/Id it met.
# Writes OUTDIR/<tag>/kit_pair_mc.tsv (the deck's draws) and OUTDIR/kit_mismatch_runs.tsv (one row
# a size: tag device w_um l_um m seed nrun it_wi_ua it_si_ua file), after checking that every
# draw of every pair is present and finite.
# usage: kit_mismatch.tcl OUTDIR ?-nrun N? ?-only {TAG ...}? ?-j N?
#   -nrun  draws per size (default 200; four pairs each); a shorter run repeats the first draws
#   -only  run only these sizes (the CI short form: one size per device type)
#   -list  print the size tags and exit
source [file join [file dirname [info script]] .. lib spice.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# device type: sign of the drain current source (+1 into an nfet drain, -1 out of a pfet drain),
# source/body rail, drain target, gate start, and the two currents in nA per square
set types {
    nfet_01v8_lvt {sgn 1  vs 0   vdref 0.9 vg0 0.5 j_wi 10 j_si 15000}
    pfet_01v8_lvt {sgn -1 vs 1.8 vdref 0.9 vg0 1.3 j_wi 1  j_si 4000}
    nfet_03v3_nvt {sgn 1  vs 0   vdref 0.9 vg0 0.0 j_wi 5  j_si 15000}
}
# size table: device w l m seed
set sizes {
    nfet_01v8_lvt 0.875 0.35 4  101
    nfet_01v8_lvt 0.875 0.35 8  102
    nfet_01v8_lvt 0.875 0.35 22 103
    pfet_01v8_lvt 8.4   0.35 4  201
    pfet_01v8_lvt 8.4   0.35 16 202
    pfet_01v8_lvt 1.5   1.5  2  203
    pfet_01v8_lvt 1.5   1.5  11 204
    nfet_03v3_nvt 1     0.6  4  301
    nfet_03v3_nvt 1     0.6  16 302
    nfet_03v3_nvt 1     0.5  16 303
    nfet_03v3_nvt 1     0.8  16 304
}
proc tag {dev w l m} { string map {. p} "${dev}_w${w}_l${l}_m$m" }

set outdir [lindex $argv 0]
if {$outdir eq ""} { spice::die "usage: kit_mismatch.tcl OUTDIR ?-nrun N? ?-only {TAG ...}? ?-j N? | -list" }
if {$outdir eq "-list"} {
    foreach {dev w l m seed} $sizes { puts [tag $dev $w $l $m] }
    exit 0
}
set opt [dict create -nrun 200 -only "" -j 2]
set rest [lrange $argv 1 end]
if {[llength $rest] % 2} { spice::die "options come in pairs: $rest" }
foreach {k v} $rest {
    if {![dict exists $opt $k]} { spice::die "unknown option '$k'" }
    dict set opt $k $v
}
foreach k {-nrun -j} {
    set v [dict get $opt $k]
    if {![string is integer -strict $v] || $v < 1} { spice::die "$k wants a positive integer, got '$v'" }
}
set known [lmap {dev w l m seed} $sizes { tag $dev $w $l $m }]
foreach t [dict get $opt -only] {
    if {$t ni $known} { spice::die "unknown size '$t' (known: $known)" }
}
file mkdir $outdir
set outdir [file normalize $outdir]
set nrun [dict get $opt -nrun]

# render every deck first, then run them -j at a time
set jobs {}
foreach {dev w l m seed} $sizes {
    set t [tag $dev $w $l $m]
    if {[llength [dict get $opt -only]] && $t ni [dict get $opt -only]} continue
    set p [dict get $types $dev]
    set sq [expr {$w / $l * $m}]
    # currents in uA for the whole device, printed exactly as the deck and the analysis read them
    set iwi [format %.6g [expr {[dict get $p j_wi] * $sq * 1e-3}]]
    set isi [format %.6g [expr {[dict get $p j_si] * $sq * 1e-3}]]
    set dir [file join $outdir $t]
    set out [file join $dir kit_pair_mc.tsv]
    file delete -force $out
    spice::render [file join $root benches sky130 budget kit_pair_mc.spice] [dict create \
        DEV sky130_fd_pr__$dev W $w L $l M $m SGN [dict get $p sgn] VS [dict get $p vs] \
        VDREF [expr {[dict get $p vs] + ([dict get $p sgn] > 0 ? 1 : -1) * [dict get $p vdref]}] \
        VG0 [dict get $p vg0] IWI $iwi ISI $isi SEED $seed NRUN $nrun OUT $out] [file join $dir kit_pair_mc.spice]
    lappend jobs [list $t $dev $w $l $m $seed $iwi $isi $dir $out]
}
if {![llength $jobs]} { spice::die "no size to run" }

# every draw of every pair at both currents, finite, in order
proc check_rows {job} {
    global nrun
    lassign $job t dev w l m seed iwi isi dir out
    set log [file join $dir kit_pair_mc.log]
    spice::check_log $log [file join $dir kit_pair_mc.spice]
    if {![file exists $out]} { spice::die "$t: $out missing (the deck did not reach its echo lines)" }
    set f [open $out]; set lines [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    set want [expr {$nrun * 8}]
    if {[llength $lines] != $want} { spice::die "$t: [llength $lines] rows in $out, $want expected" }
    set i 0
    for {set r 0} {$r < $nrun} {incr r} {
        foreach it [list $iwi $isi] {
            foreach k {1 2 3 4} {
                set row [lindex $lines $i]; incr i
                if {[llength $row] != 6 || [lindex $row 0] != $r || [lindex $row 1] != $k || [lindex $row 2] != $it} {
                    spice::die "$t: row '$row' of $out, expected draw $r pair $k current $it"
                }
                foreach v [lrange $row 3 end] {
                    if {![spice::finite $v]} { spice::die "$t: row '$row' of $out is not finite" }
                }
            }
        }
    }
}

set t0 [clock milliseconds]
set running {}
foreach job $jobs {
    set dir [lindex $job 8]
    set deck [file join $dir kit_pair_mc.spice]
    lappend running [list $job [spice::launch $deck [file join $dir kit_pair_mc.log]] [clock milliseconds]]
    while {[llength $running] >= [dict get $opt -j] || ($job eq [lindex $jobs end] && [llength $running])} {
        # the oldest run first; the others keep going meanwhile
        lassign [lindex $running 0] j ch ts
        set running [lrange $running 1 end]
        set err [spice::finish $ch]
        if {$err ne ""} { spice::die "ngspice failed on [lindex $j 0] (see [lindex $j 8]/kit_pair_mc.log): $err" }
        check_rows $j
        puts [format "  %-40s %5.1f s  %d draws x 4 pairs" [lindex $j 0] [expr {([clock milliseconds] - $ts)/1000.0}] $nrun]
    }
}

set f [open [file join $outdir kit_mismatch_runs.tsv.tmp] w]
puts $f "tag\tdevice\tw_um\tl_um\tm\tseed\tnrun\tit_wi_ua\tit_si_ua\tfile"
foreach job $jobs {
    lassign $job t dev w l m seed iwi isi dir out
    puts $f [join [list $t $dev $w $l $m $seed $nrun $iwi $isi $out] \t]
}
close $f
file rename -force [file join $outdir kit_mismatch_runs.tsv.tmp] [file join $outdir kit_mismatch_runs.tsv]
puts "kit_mismatch: [llength $jobs] sizes, $nrun draws each, [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]] s -> $outdir/kit_mismatch_runs.tsv"
