#!/usr/bin/env tclsh
# Design study of the tuning loop's lock accuracy under mismatch (make study-lock): write the cell
# variant kKmM[f] into OUTDIR (ibias_ref.spice, tune_loop.spice, lpf3_elliptic.spice, cm_fb.spice,
# same subckt names: they replace the cells). Not a signed-off design; the cells stay as they are.
#   K  test voltage It*Rt raised K times by raising It (and Io with it: gm = (Io/It)/Rt/M holds).
#      The lock error is the replica's input offset over It*Rt (gm_unit: sigma 9.8 mV against
#      39 mV), so it falls as 1/K, at the price of locking the chord gm at K*39 mV instead of the
#      small-signal gm (the cell's cubic term).
#   M  replica gm_units in parallel (offset sigma / sqrt(M)); Io = K*M*It; the replica rail's pass
#      device grows with its load, (2M + 1) I0 against the 3 I0 of a rail_pass (40 um).
#   The loop gain grows K*M times with the replica's transconductance; XRo (the replica's output
#   load that sets the loop gain) is taken K*M units in parallel to keep it, or the loop
#   oscillates (seen: K 3, M 2 with one XRo unit).
# ibias_ref copies: ip1/in4 (It) and ip2/in1 (Io) are 4 units each (9.8 uA); here 4K and 4KM.
# Letters after kKmM:
#   f  a faster cm_fb everywhere: 4x its tail (4 uA, load widened with it) and 1/4 of its Cc
#      (15x15 um), which moves the node CM loops' crossover from about 5 to about 18 MHz
#   v, r, c  diagnosis, not design: hold nodes still in AC with an ideal 1 F capacitor (DC is
#      untouched; the Monte Carlo only: lpf3_mc.tcl -acell), to find which feedback path shapes the
#      passband under mismatch: v every gm_unit's source-bias node vbp, r every local rail and the
#      replica rail, c every integrator's CM controls (vcmc from cm_fb, vbs from cm_replica)
# Writes OUTDIR/mc_args (the options of lpf3_mc.tcl) and OUTDIR/corner_args (of lpf3_corner.tcl;
# the diagnosis copies are left out: a power-up cannot charge 1 F).
# usage: study_lock_cells.tcl kKmM[f][v][r][c] OUTDIR
source [file join [file dirname [info script]] lib netedit.tcl]
namespace import netedit::body netedit::plant
lassign $argv var outdir
if {![regexp {^k([1-9])m([1-9])([fvrc]*)$} $var -> k m opts] || $outdir eq ""} {
    puts stderr "usage: study_lock_cells.tcl kKmM\[f\]\[v\]\[r\]\[c\] OUTDIR (K, M in 1..9, e.g. k3m2, k1m1f, k1m1v)"; exit 2
}
set fast [string match *f* $opts]
set hdr "* design-study variant $var of tcl/study_lock_cells.tcl (test voltage x$k, $m replica units); not signed off"
# ibias_ref: the It and Io copies
set ib [body ibias_ref]
foreach {dev mult} [list XMO1 [expr {4*$k}] XMO8 [expr {4*$k}] XMO2 [expr {4*$k*$m}] XMO5 [expr {4*$k*$m}]] {
    set ib [plant $ib "(?n)^($dev\\s.*) m=4$" "\\1 m=$mult" 1]
    set ib [plant $ib "(?n)^(${dev}C\\s.*) m=4$" "\\1 m=$mult" 1]
}
netedit::write [file join $outdir ibias_ref.spice] $hdr [list $ib]
# tune_loop: M replicas on the replica rail, K*M units of XRo
set tl [body tune_loop]
set rep "Xr   it itsnk iosnk iosrc vcmc_r vbs_r vlr vdd vss gm_unit"
set add $rep; for {set i 2} {$i <= $m} {incr i} { append add "\nXr$i  it itsnk iosnk iosrc vcmc_r vbs_r vlr vdd vss gm_unit" }
set tl [plant $tl "(?n)^[string map {{ } {\s+}} $rep]$" $add 1]
set ro "XRo  iosnk iosrc vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1"
set add $ro; for {set i 2} {$i <= $k*$m} {incr i} { append add "\nXRo$i iosnk iosrc vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1" }
set tl [plant $tl "(?n)^[string map {{ } {\s+}} $ro]$" $add 1]
netedit::write [file join $outdir tune_loop.spice] $hdr [list $tl]
# lpf3_elliptic: the replica rail's extra pass width, 40 um (2M + 1)/3 in all, fingers near 5 um
set lp [body lpf3_elliptic]
if {$m > 1} {
    # written per gate (w=<finger> m=<gates> mult=<gates>) as the cells are; finger on the 5 nm grid
    set w [expr {40.0*(2*$m - 2)/3}]; set nf [expr {max(1, round($w/5.0))}]
    set fw [format %.3f [expr {round($w/$nf/0.005)*0.005}]]
    set lp [plant $lp {(?n)^(Xpr\s+vdd vg vlr vss rail_pass)$} \
        "\\1\nXPrx vlr vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$fw l=0.35 m=$nf mult=$nf" 1]
}
netedit::write [file join $outdir lpf3_elliptic.spice] $hdr [list $lp]
# cm_fb: as it is, or faster
set fb [body cm_fb]
if {$fast} {
    set fb [plant $fb {(?n)^(XN9\s+tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt) w=1.12 l=1 nf=1$} {\1 w=1.12 l=1 m=4 mult=4} 1]
    set fb [plant $fb {(?n)^(XN[56]\s.*) w=1.75 l=1 nf=1$} {\1 w=1.75 l=1 m=4 mult=4} 2]
    set fb [plant $fb {(?n)^(XCc\s+vcmc gnd sky130_fd_pr__cap_mim_m3_1) w=30 l=30$} {\1 w=15 l=15} 1]
}
netedit::write [file join $outdir cm_fb.spice] $hdr [list $fb]
set args {}
foreach c {ibias_ref tune_loop lpf3_elliptic cm_fb} { lappend args -cell $c=[file join $outdir $c.spice] }
set cargs [string map {-cell -fault} $args]
# diagnosis copies: an ideal capacitor added before .ends of the subckt
proc hold {b sub nodes tag} {
    set add ""; set i 0
    foreach n $nodes { append add "Cdiag$tag[incr i] $n [lindex [split $sub :] 1] 1\n" }
    set name [lindex [split $sub :] 0]
    return [plant $b "(?n)^(\\.ends $name)\\s*$" "${add}\\1" 1]
}
set ac [dict create]
if {[string match *v* $opts]} { dict set ac gm_unit [hold [body gm_unit] gm_unit:gnd vbp v] }
if {[string match *r* $opts]} {
    dict set ac integrator [hold [body integrator] integrator:vss vl r]
    dict set ac input_gm [hold [body input_gm] input_gm:vss vl r]
    dict set ac lpf3_elliptic [hold $lp lpf3_elliptic:vss vlr r]
}
if {[string match *c* $opts]} {
    set ib [expr {[dict exists $ac integrator] ? [dict get $ac integrator] : [body integrator]}]
    dict set ac integrator [hold $ib integrator:vss {vcmc vbs} c]
}
dict for {c b} $ac {
    set f [file join $outdir ac $c.spice]
    netedit::write $f "* diagnosis copy (study_lock_cells.tcl $var): ideal capacitors hold nodes still in AC; never a cell" [list $b]
    lappend args -acell $c=$f
}
foreach {name a} [list mc_args $args corner_args $cargs] { set f [open [file join $outdir $name] w]; puts $f [join $a]; close $f }
puts "study_lock_cells: $var -> $outdir"
