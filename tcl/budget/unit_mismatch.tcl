#!/usr/bin/env tclsh
# Where the gm spread of one gm_unit under mismatch comes from (architecture budget): the threshold
# sensitivity of the unit's differential gm and offset to every device that the tt_mm Monte Carlo
# draws (the unit, its cm_replica, the bench's CM-ground finder), and the draws themselves.
#   1. bench copies of GMCELL, CMCELL and ENV into OUTDIR/cells/, every device's gate through a 0 V
#      source Vg_<instance> (a diode-connected device: between its gate and the drain node);
#      OUTDIR/unit_devices.tsv lists each device: scope (unit, replica, finder), instance, model,
#      w, l, m, mult, its source's and its model's names in the flattened bench
#   2. benches/sky130/budget/unit_vt_sens.spice at VRAIL, section tt, 27 C, 1.80 V: gm and offset
#      at the nominal point and with each source at +DV and -DV in turn (one deck, alter loops),
#      then with the CM ground shifted by +-10 and +-20 mV (gm's curvature in the input common
#      mode, which the finder's mismatch moves) -> OUTDIR/unit_vt_sens.txt
#   3. benches/sky130/budget/unit_mc_draws.spice: the Monte Carlo of tcl/gm_mc.tcl (tt_mm, the same
#      cells, seed and draw count: the same draws) with every device's drawn delvto per draw, and
#      once in section tt for the nominal delvto -> OUTDIR/unit_mc_draws.txt, unit_mc_delvto.txt,
#      unit_mc_nominal_delvto.txt. analysis/budget_unit_mc.py turns these into the budget.
# The two decks run side by side (two ngspice processes, through the shared runner).
# VRAIL: the local rail in V, or a gm_lock.tsv whose vl_lock is taken (the cell's own tt lock).
# usage: unit_mismatch.tcl OUTDIR VRAIL GMCELL CMCELL ENV ?-dv V? ?-runs N? ?-seed S?
#   -dv   the gate step in V (default 1e-3); -runs/-seed as tcl/gm_mc.tcl (30, 4242)
source [file join [file dirname [file dirname [info script]]] lib spice.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set usage "usage: unit_mismatch.tcl OUTDIR VRAIL GMCELL CMCELL ENV ?-dv V? ?-runs N? ?-seed S?"
if {[llength $argv] < 5 || [llength $argv] % 2 != 1} { spice::die $usage }
lassign $argv outdir vrail gmcell cmcell envinc
set opt [dict create -dv 1e-3 -runs 30 -seed 4242]
foreach {k v} [lrange $argv 5 end] {
    if {![dict exists $opt $k] || ![string is double -strict $v] || $v <= 0} { spice::die "bad option '$k $v'" }
    if {$k ne "-dv" && (![string is integer -strict $v] || $v < 2)} { spice::die "bad option '$k $v'" }
    dict set opt $k $v
}
if {![string is double -strict $vrail]} {
    set vrail [dict get [spice::read_results $vrail {vl_lock}] vl_lock]
}
set vrail [format %.5f $vrail]
foreach v {gmcell cmcell envinc} {
    set $v [file normalize [set $v]]
    if {![file readable [set $v]]} { spice::die "$v netlist [set $v] not readable" }
}
file mkdir $outdir
set outdir [file normalize $outdir]

proc slurp {file} { set f [open $file]; set t [read $f]; close $f; return $t }

# A kit FET line: instance d g s b model params. Returns {inst d g s b model params} or "".
proc fet_line {line} {
    if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s*(.*)$} $line -> i d g s b m p]} {
        return [list $i $d $g $s $b [string tolower $m] $p]
    }
    return ""
}
# the value of parameter NAME in a device line's parameter text (DEFAULT when absent)
proc param {text name default} {
    if {[regexp -nocase "(?:^|\\s)$name=(\\S+)" $text -> v]} { return $v }
    return $default
}

# Bench copy of TEXT: every kit FET's gate through Vg_<inst> (0 V) from node g_<inst>. Only lines
# inside subckt SUBCKT (or outside every subckt when SUBCKT is "") are touched. Appends one row
# per device to the global list devices: scope inst model w l m mult src mpath.
proc gate_sources {text subckt scope prefix} {
    global devices
    set out {}; set in ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} { set in [string tolower $n] }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in ""; lappend out $line; continue }
        if {[string match +* $line]} { spice::die "$scope: continuation line '$line' (write each device on one line)" }
        set f [fet_line $line]
        if {$f eq "" || $in ne $subckt} { lappend out $line; continue }
        lassign $f inst d g s b model p
        set w [param $p w ""]; set l [param $p l ""]
        if {![string is double -strict $w] || ![string is double -strict $l]} { spice::die "$scope $inst: w/l not numbers in '$line'" }
        if {[param $p nf 1] != 1} { spice::die "$scope $inst: nf [param $p nf 1] (write fingers as m/mult: the draw is per instance)" }
        set m [param $p m 1]; set mult [param $p mult 1]
        set li [string tolower $inst]
        lappend out "$inst $d g_$li $s $b $model $p"
        lappend out "Vg_$li g_$li $g 0"
        lappend devices [list $scope $li $model $w $l $m $mult "v${prefix}vg_$li" "@m${prefix}$li.m$model"]
    }
    return [join $out \n]
}

set devices {}
set cells [file join $outdir cells]
file mkdir $cells
# the replica's instance name in the environment (its devices are Xcm.<inst> in the bench)
set envt [slurp $envinc]
set reps [regexp -all -inline -nocase -line {^(X\S+)\s.*\scm_replica\s*$} $envt]
if {[llength $reps] != 2} { spice::die "$envinc: expected one cm_replica instance, found [expr {[llength $reps]/2}]" }
set xcm [string tolower [lindex $reps 1]]
foreach {src subckt scope prefix dst} [list $gmcell gm_unit unit .xdut. gm_unit_vs.spice \
        $cmcell cm_replica replica .$xcm. cm_replica_vs.spice $envinc "" finder . gm_env_vs.inc] {
    set t [gate_sources [slurp $src] $subckt $scope $prefix]
    set f [open [file join $cells $dst] w]
    puts $f "* bench copy of $src (tcl/budget/unit_mismatch.tcl): a 0 V source in series with every gate"
    puts -nonewline $f $t; close $f
}
# a top-level source has no path: "v.vg_xa1" is vg_xa1 (its device is m.xa1.m<model> as in a subckt)
set devices [lmap d $devices {
    if {[lindex $d 0] eq "finder"} { lset d 7 [string range [lindex $d 7] 2 end] }
    set d
}]
foreach scope {unit replica finder} {
    if {[llength [lsearch -all -index 0 $devices $scope]] == 0} { spice::die "no device found in the $scope netlist" }
}
set f [open [file join $outdir unit_devices.tsv] w]
puts $f "scope\tinst\tmodel\tw\tl\tm\tmult\tsrc\tmpath"
foreach d $devices { puts $f [join $d \t] }
close $f
set f [open [file join $outdir unit_mismatch_inputs.tsv] w]
puts $f "name\tvalue"
foreach {k v} [list vrail $vrail gmcell $gmcell cmcell $cmcell env $envinc dv [dict get $opt -dv] \
                   runs [dict get $opt -runs] seed [dict get $opt -seed]] { puts $f "$k\t$v" }
close $f

set benches [file join $root benches sky130 budget]
set common [dict create TEMP 27 VSUP 1.80 VRAIL $vrail]
# 2. sensitivities (bench copies)
set sens [file join $outdir unit_vt_sens.spice]
spice::render [file join $benches unit_vt_sens.spice] [dict merge $common [dict create SECTION tt \
    GMCELL [file join $cells gm_unit_vs.spice] CMCELL [file join $cells cm_replica_vs.spice] \
    ENV [file join $cells gm_env_vs.inc] OUT [file join $outdir unit_vt_sens.txt] \
    DV [dict get $opt -dv] SRCS [join [lmap d $devices {lindex $d 7}] " "] VBAL0 0.71 DVCM 0.01 DVCM2 0.02]] $sens
# 3. the Monte Carlo's draws (the cells as given), and the nominal delvto (section tt, one pass)
proc reads {devices out} {
    set r {}
    foreach d $devices {
        lassign $d scope inst model w l m mult src mpath
        set name [expr {$scope eq "finder" ? $inst : "[lindex [split $src .] 1].$inst"}]
        append r "  let dvt = $mpath\[delvto\]\n  echo \"\$rns $name \$&dvt\" >> $out\n"
    }
    return [string trimright $r \n]
}
set decks {}
foreach {tag sec nrun} [list unit_mc_draws tt_mm [dict get $opt -runs] unit_mc_nominal tt 1] {
    set d [file join $outdir $tag.spice]
    set draws [file join $outdir [expr {$sec eq "tt" ? "unit_mc_nominal_delvto.txt" : "unit_mc_delvto.txt"}]]
    spice::render [file join $benches unit_mc_draws.spice] [dict merge $common [dict create SECTION $sec \
        GMCELL $gmcell CMCELL $cmcell ENV $envinc OUT [file join $outdir $tag.txt] DRAWS $draws \
        SEED [dict get $opt -seed] NRUN $nrun READS [reads $devices $draws]]] $d
    lappend decks $d
}
# two at a time: the sensitivity deck beside the Monte Carlo, then the nominal pass
proc run_pair {ds} {
    set chs [lmap d $ds { spice::launch $d }]
    foreach d $ds ch $chs {
        set err [spice::finish $ch]
        if {$err ne ""} { spice::die "ngspice failed on $d (see [file rootname $d].log): $err" }
        spice::check_log [file rootname $d].log $d
    }
}
set t0 [clock milliseconds]
run_pair [list $sens [lindex $decks 0]]
run_pair [list [lindex $decks 1]]
# every file complete: one line per case / draw / device
proc lines {file} { llength [lrange [split [string trim [slurp $file]] \n] 1 end] }
set nd [llength $devices]
set want [dict create unit_vt_sens.txt [expr {1 + 2*$nd + 4}] unit_mc_draws.txt [dict get $opt -runs] \
              unit_mc_delvto.txt [expr {$nd*[dict get $opt -runs]}] unit_mc_nominal.txt 1 unit_mc_nominal_delvto.txt $nd]
dict for {file n} $want {
    set got [lines [file join $outdir $file]]
    if {$got != $n} { spice::die "$outdir/$file: $got lines, $n expected (a deck stopped early)" }
}
puts [format "unit_mismatch: %d devices (unit %d, replica %d, finder %d), rail %s V, %.1f s -> %s" $nd \
          [llength [lsearch -all -index 0 $devices unit]] [llength [lsearch -all -index 0 $devices replica]] \
          [llength [lsearch -all -index 0 $devices finder]] $vrail [expr {([clock milliseconds] - $t0)/1000.0}] $outdir]
