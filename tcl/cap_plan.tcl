#!/usr/bin/env tclsh
# Capacitor plan of the filter: the design capacitances of the gm-C map (build/analysis/elliptic.tsv)
# less the parasitic capacitance each ladder node carries from its cells, measured by
# benches/sky130/lpf3_node.spice at tt_27_1v80 with the block's own cells, realised as MIM unit caps
# (5x5 um) and one square trim cap per side; then checked against the netlist.
#   node 1: C1 + C2 (C2 to node 3), node L: CL, node 3: C3 + C2 (C2 to node 1); the bridging C2 has
#   no parasitic of its own. Each node capacitor is one MIM from each side to ground (2 C a side
#   for a differential C), C2 two single-ended capacitors of 2 C2 (p to p, n to n).
#   K_EDGE scales the design values before the parasitics are taken off: it centres the corner
#   spread of the transistor ladder's ripple-band edge in the 38..42 MHz window. The edge spreads by
#   about 3.6 MHz over the corners (the cells' losses and excess phase move it; the gm is locked);
#   with K_EDGE = 1 it spanned 38.44 (ff/70 C) .. 42.01 MHz (sf/0 C), centre 40.2 MHz (short form,
#   closing note of #5), so the capacitors are 0.5 % above design less parasitics.
# Writes OUTDIR/cap_plan.md (table) and prints it; with -check exits 1 if the netlist's capacitor
# parameters do not realise the plan within 0.5 fF per side (and prints the lines to write).
# usage: cap_plan.tcl OUTDIR ?-check?
source [file join [file dirname [info script]] lib lpf3.tcl]
set K_EDGE 1.005
set TOL_FF 0.5
set MIN_TRIM 2.0 ;# um: smallest square trim cap drawn (smaller ones go one unit down)
lassign $argv outdir flag
if {$outdir eq "" || ($flag ne "" && $flag ne "-check")} { spice::die "usage: cap_plan.tcl OUTDIR ?-check?" }
file mkdir $outdir; set outdir [file normalize $outdir]
set netlist [file join $lpf3::root cells sky130 lpf3_elliptic.spice]
set caps [lpf3::netlist_caps $netlist]
set fit [lpf3::mim_fit]
set cells [lpf3::cells $outdir]
set unit [lpf3::mim $fit 5 5]
# MIM of one side (to ground) or one C2 side as drawn (fF); differential = one side / 2
proc drawn {nu wt} { global fit unit; expr {$nu*$unit + [lpf3::mim $fit $wt $wt]} }
set c2_drawn_diff [expr {[drawn [dict get $caps NU2] [dict get $caps WT2]] / 2.0}]

# the block's power-up state guides the node benches' DC solutions; then the three nodes in parallel
lpf3::startup tt_27_1v80 $outdir $cells 1
set nres [lpf3::node_benches tt_27_1v80 $outdir $cells $netlist [file join $outdir lpf3_nodeset.inc]]
set design [dict create 1 [expr {[dict get $fit C1_pF]*1e3}] L [expr {[dict get $fit CL_pF]*1e3}] \
                        3 [expr {[dict get $fit C3_pF]*1e3}]]
set c2d [expr {[dict get $fit C2_pF]*1e3}]
set rows {}; set bad {}; set fix {}
# realise a capacitance C (fF) as nu units + a square trim of side >= MIN_TRIM
proc realise {c} {
    global unit fit MIN_TRIM
    set nu [expr {int(floor($c / $unit))}]
    while {$nu > 0 && $c - $nu*$unit < [lpf3::mim $fit $MIN_TRIM $MIN_TRIM]} { incr nu -1 }
    set r [expr {$c - $nu*$unit}]
    # solve ca s^2 + 4 cp s + c0 = r for the side s
    set a [dict get $fit mim_ca]; set b [expr {4*[dict get $fit mim_cp]}]; set cc [expr {[dict get $fit mim_c0] - $r}]
    set s [expr {(-$b + sqrt($b*$b - 4*$a*$cc)) / (2*$a)}]
    return [list $nu [format %.2f $s]]
}
foreach n {1 L 3} {
    set r [dict get $nres $n]
    set cnode [expr {[dict get $r c_node_f]*1e15}]
    set mim [expr {[drawn [dict get $caps NU$n] [dict get $caps WT$n]] / 2.0}]
    set c2part [expr {$n eq "L" ? 0.0 : $c2_drawn_diff}]
    set cpar [expr {$cnode - $mim - $c2part}]
    set target [expr {$K_EDGE*[dict get $design $n] - $cpar}]
    lassign [realise [expr {2*$target}]] nu wt
    set have $mim
    set ok [expr {2*abs($have - $target) <= $TOL_FF}]
    lappend rows [list "node $n" [format %.1f [dict get $design $n]] [format %.1f $cpar] \
        [format %.3f [expr {[dict get $r g_node]*1e6}]] [format %.1f $target] "nu=$nu wt=$wt" \
        "nu=[dict get $caps NU$n] wt=[dict get $caps WT$n]" [format %.1f $have] [expr {$ok ? "ok" : "DIFFERS"}]]
    if {!$ok} { lappend bad "node $n"; lappend fix "node $n: integrator nu=$nu wt=$wt" }
}
set t2 [expr {2*$K_EDGE*$c2d}]
lassign [realise $t2] nu2 wt2
set have2 [drawn [dict get $caps NU2] [dict get $caps WT2]]
set ok2 [expr {abs($have2 - $t2) <= $TOL_FF}]
lappend rows [list "C2 (2 C2 a side)" [format %.1f [expr {2*$c2d}]] "0" "-" [format %.1f $t2] "m=$nu2 trim $wt2" \
    "m=[dict get $caps NU2] trim [dict get $caps WT2]" [format %.1f $have2] [expr {$ok2 ? "ok" : "DIFFERS"}]]
if {!$ok2} { lappend bad C2; lappend fix "C2: XC2p/XC2n m=$nu2, XC2tp/XC2tn w=l=$wt2" }

set md [file join $outdir cap_plan.md]
set f [open $md w]
puts $f "# Capacitor plan (tcl/cap_plan.tcl; node parasitics measured at tt_27_1v80)\n"
puts $f "Design values of the gm-C map, parasitic capacitance of each node's cells (node bench, 40 MHz),\
MIM target = $K_EDGE x design - parasitic, realised as 5x5 um units\
plus a square trim, one per side to ground (2 C a side; C2 as two single-ended 2 C2). G is the\
node's conductance at 40 MHz (terminations at nodes 1 and 3 are g = 250 uS), for the loss budget.\n"
puts $f "| node | design (fF) | parasitic (fF) | G (uS) | MIM target (fF) | plan | netlist | netlist MIM (fF) | |"
puts $f "|---|---|---|---|---|---|---|---|---|"
foreach r $rows { puts $f "| [join $r { | }] |" }
close $f
set f [open $md]; puts [read $f]; close $f
if {$flag eq "-check" && [llength $bad]} {
    puts "FAIL cap_plan: the netlist does not realise the plan for [join $bad {, }]; write:"
    foreach l $fix { puts "  $l" }
    exit 1
}
if {$flag eq "-check"} { puts "PASS cap_plan: the netlist realises the plan within $TOL_FF fF a side" }
