#!/usr/bin/env tclsh
# Channel noise of the kit devices at gm_unit's own operating points (tt, 27 C, 1.80 V unless
# -corner says otherwise), through the shared runner (tcl/lib/spice.tcl), two runs at a time:
#   1. benches/sky130/budget/kit_op.spice: the cell at its lock rail (LOCKTSV, the gm_lock.tsv of
#      that corner), the node voltages of six of its devices;
#   2. benches/sky130/budget/kit_noise.spice, once a device: the same instance (read from the cell
#      netlist by name: model, finger width, L, gates), each terminal on the voltage it has in the
#      cell, drain current noise into an AC short.
# The device bench must carry the cell device's current (checked to 0.1 %: the bias is rebuilt
# exactly, or the noise figures belong to another point).
# Writes OUTDIR/kit_op.tsv, OUTDIR/<dev>/kit_noise.{tsv,spec} and OUTDIR/kit_noise.tsv (one row a
# device: dev inst model w_um l_um m vgs vds vbs id gm gds spec; the spectrum: frequency Hz, S_id A^2/Hz).
# usage: kit_noise.tcl OUTDIR LOCKTSV ?-corner SECTION_TEMP_SUPPLY? ?-j N?
source [file join [file dirname [info script]] .. lib spice.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv outdir locktsv
if {$outdir eq "" || $locktsv eq ""} { spice::die "usage: kit_noise.tcl OUTDIR LOCKTSV ?-corner C? ?-j N?" }
set opt [dict create -corner tt_27_1v80 -j 2]
set rest [lrange $argv 2 end]
if {[llength $rest] % 2} { spice::die "options come in pairs: $rest" }
foreach {k v} $rest {
    if {![dict exists $opt $k]} { spice::die "unknown option '$k'" }
    dict set opt $k $v
}
if {![string is integer -strict [dict get $opt -j]] || [dict get $opt -j] < 1} { spice::die "-j wants a positive integer" }
lassign [spice::parse_corner [dict get $opt -corner]] sec temp vsup
set lock [spice::read_results $locktsv {vl_lock}]
file mkdir $outdir
set outdir [file normalize $outdir]
set cellfile [file join $root cells sky130 gm_unit.spice]
set benchdir [file join $root benches sky130 budget]

# the kit_op tags and the cell instances they name (kit_op.spice reads the same ones)
set devs {nd XM4 no XM8o nn XM2 pd XM1 pi XM3 ps XMPp}

set vrail [format %.5f [dict get $lock vl_lock]]
set names {}
foreach {d inst} $devs { foreach q {id gm gds vth vg vd vs vb} { lappend names ${d}_$q } }
set op [spice::bench $benchdir $outdir kit_op kit_op [dict create SECTION $sec TEMP $temp VSUP $vsup \
    VRAIL $vrail GMCELL $cellfile CMCELL [file join $root cells sky130 cm_replica.spice] \
    ENV [file join $root benches sky130 gm_env.inc]] $names]

# instance lines of the cell: XNAME d g s b MODEL w=F l=L m=N mult=N
set f [open $cellfile]; set cell [read $f]; close $f
set jobs {}
foreach {d inst} $devs {
    if {![regexp -line -nocase "^$inst\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+sky130_fd_pr__(\\S+)\\s+w=(\\S+)\\s+l=(\\S+)\\s+m=(\\S+)\\s+mult=(\\S+)\\s*$" \
              $cell -> model w l m mult]} {
        spice::die "$cellfile: no per-gate instance line for $inst (w=<finger> l=<L> m=<n> mult=<n>)"
    }
    if {$m ne $mult} { spice::die "$cellfile: $inst has m=$m but mult=$mult" }
    set dir [file join $outdir $d]
    set out [file join $dir kit_noise.tsv]
    set spec [file join $dir kit_noise.spec]
    file delete -force $out $spec
    set subs [dict create SECTION $sec TEMP $temp DEV sky130_fd_pr__$model W $w L $l M $m OUT $out SPEC $spec]
    foreach q {vg vd vs vb} { dict set subs [string toupper $q] [dict get $op ${d}_$q] }
    spice::render [file join $benchdir kit_noise.spice] $subs [file join $dir kit_noise.spice]
    lappend jobs [list $d $inst $model $w $l $m $dir $out $spec]
}

proc collect {job} {
    global op rows
    lassign $job d inst model w l m dir out spec
    spice::check_log [file join $dir kit_noise.log] [file join $dir kit_noise.spice]
    set r [spice::read_results $out {id gm gds}]
    dict for {k v} $r { if {![spice::finite $v]} { spice::die "$d: $k = $v in $out" } }
    if {![file exists $spec]} { spice::die "$d: spectrum $spec missing" }
    set iop [expr {abs([dict get $op ${d}_id])}]
    if {abs([dict get $r id] / $iop - 1) > 1e-3} {
        spice::die "$d ($inst): bench current [dict get $r id] A, the cell's $iop A: the bias is not the cell's"
    }
    set vgs [expr {[dict get $op ${d}_vg] - [dict get $op ${d}_vs]}]
    set vds [expr {[dict get $op ${d}_vd] - [dict get $op ${d}_vs]}]
    set vbs [expr {[dict get $op ${d}_vb] - [dict get $op ${d}_vs]}]
    lappend rows [list $d $inst $model $w $l $m [format %.6g $vgs] [format %.6g $vds] [format %.6g $vbs] \
        [dict get $r id] [dict get $r gm] [dict get $r gds] $spec]
}

set rows {}
set running {}
foreach job $jobs {
    set dir [lindex $job 6]
    lappend running [list $job [spice::launch [file join $dir kit_noise.spice] [file join $dir kit_noise.log]]]
    while {[llength $running] >= [dict get $opt -j] || ($job eq [lindex $jobs end] && [llength $running])} {
        lassign [lindex $running 0] j ch
        set running [lrange $running 1 end]
        set err [spice::finish $ch]
        if {$err ne ""} { spice::die "ngspice failed on [lindex $j 0] (see [lindex $j 6]/kit_noise.log): $err" }
        collect $j
    }
}
set f [open [file join $outdir kit_noise.tsv.tmp] w]
puts $f "# kit_noise: gm_unit devices at [dict get $opt -corner], rail $vrail V (lock $locktsv)"
puts $f "dev\tinst\tmodel\tw_um\tl_um\tm\tvgs\tvds\tvbs\tid\tgm\tgds\tspec"
foreach r $rows { puts $f [join $r \t] }
close $f
file rename -force [file join $outdir kit_noise.tsv.tmp] [file join $outdir kit_noise.tsv]
puts "kit_noise: [llength $rows] devices -> $outdir/kit_noise.tsv"
