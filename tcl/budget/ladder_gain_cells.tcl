#!/usr/bin/env tclsh
# The filter's input transconductor at gain G (make budget-noise): a copy of input_gm with G gm_units
# in parallel on its one local rail (gi = G gm, passband gain G/2 of the doubly terminated ladder;
# G = 1 is the block as it is), written by command into OUTDIR/input_gm.spice under the cell's own
# name, so that it replaces the cell (tcl/lpf3_corner.tcl and tcl/budget/ladder_noise.tcl:
# -fault input_gm=FILE). Not a signed-off design; the cells stay as they are.
# The rail's pass device carries the input stage's load: G gm_unit cores (G x 2 I0) and the
# cm_replica's one full half (I0), (2G + 1) I0 against the 3 I0 of a rail_pass (40 um). As in
# integrator.spice, the device is widened by that load ratio, 40 (2G + 1)/3 um, so that at the
# shared tuning gate the rail carries the same current per um and sits at the replica's lock rail
# (a current-source pass device holds a rail by the load ratio, not by a voltage). It is written per
# gate (w=<finger> m=<gates> mult=<gates>, fingers near 5 um on the 5 nm grid) as a renamed copy of
# rail_pass, rail_pass_gG, that only this input stage uses (the tuning replica keeps rail_pass).
# Writes OUTDIR/input_gm.spice and OUTDIR/corner_args (the -fault option, empty for G = 1).
# usage: ladder_gain_cells.tcl G OUTDIR   (G in 1..16)
source [file join [file dirname [file dirname [file normalize [info script]]]] lib netedit.tcl]
namespace import netedit::body netedit::plant
lassign $argv g outdir
if {[llength $argv] != 2 || ![string is integer -strict $g] || $g < 1 || $g > 16} {
    puts stderr "usage: ladder_gain_cells.tcl G OUTDIR (G, the input stage's gm_unit count, in 1..16)"; exit 2
}
set ig [body input_gm]
set parts {}
if {$g > 1} {
    set w [expr {40.0*(2*$g + 1)/3}]
    set nf [expr {max(1, round($w/5.0))}]
    set fw [format %.3f [expr {round($w/$nf/0.005)*0.005}]]
    set rp [netedit::rename [body rail_pass] rail_pass rail_pass_g$g]
    set rp [plant $rp {(?n)^(XP\s+vl vg vdd vdd sky130_fd_pr__pfet_01v8_lvt) w=5 l=0.35 m=8 mult=8$} \
        "\\1 w=$fw l=0.35 m=$nf mult=$nf" 1]
    set ig [plant $ig {(?n)^(Xrp\s+vdd vg vl vss) rail_pass$} "\\1 rail_pass_g$g" 1]
    set unit "Xgi  inp inn outp outn vcmc vbs vl vdd vss gm_unit"
    set add $unit
    for {set i 2} {$i <= $g} {incr i} { append add "\nXgi$i inp inn outp outn vcmc vbs vl vdd vss gm_unit" }
    set ig [plant $ig "(?n)^[string map {{ } {\s+}} $unit]$" $add 1]
    lappend parts $rp
    set pass [format "pass device %.2f um (%d gates of %s um)" [expr {$nf*$fw}] $nf $fw]
} else {
    set pass "the cell's rail_pass"
}
set file [file join $outdir input_gm.spice]
netedit::write $file "* design-study variant of input_gm (tcl/budget/ladder_gain_cells.tcl): G = $g gm_units on one rail,
* $pass; not signed off" [linsert $parts 0 $ig]
set f [open [file join $outdir corner_args] w]
puts $f [expr {$g > 1 ? "-fault input_gm=[file normalize $file]" : ""}]
close $f
puts "ladder_gain_cells: G = $g -> $file ($pass)"
