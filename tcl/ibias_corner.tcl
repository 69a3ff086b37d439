#!/usr/bin/env tclsh
# Run the ibias_ref benches of one corner, each ngspice deck in the corner's build folder with the
# kit spinit beside it. Results, "name value" lines:
#   OUTDIR/ibias_dc.tsv       output currents, rail current, start-up idle current, line
#                             sensitivity, output compliance
#   OUTDIR/ibias_startup.tsv  fast (1 us) and slow (1 ms) rail ramps and the start from the
#                             zero-current state: final currents relative to the DC bench and
#                             settling times to 1 %
#   OUTDIR/ibias_psrr.tsv     output current against rail ripple, 1 MHz and 1 kHz
# Corner names: SECTION_TEMP_SUPPLY, e.g. tt_27_1v80; SECTION is a MOS section (tt ss ff sf fs)
# or an R/C section (ll hh hl lh, which keep tt MOS).
# A cell that does not start (final current below half the DC value) stops the run with
# "STUCK", non-zero exit: the planted-fault test relies on it.
# usage: ibias_corner.tcl CORNER OUTDIR ?-bench dc|startup|psrr|all? ?-cell FILE? ?-cases LIST?
#   -cases: start-up cases to run (default "fast slow zero")
source [file join [file dirname [info script]] lib spice.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: ibias_corner.tcl CORNER OUTDIR ?-bench dc|startup|psrr|all? ?-cell FILE? ?-cases LIST?"
if {[llength $argv] < 2} { spice::die $usage }
lassign $argv corner outdir
set secs {tt ss ff sf fs ll hh hl lh}
if {![regexp {^([a-z]+)_(-?[0-9]+)_([0-9])v([0-9]{2})$} $corner -> sec temp vi vf] || $sec ni $secs} {
    spice::die "bad corner name '$corner' (expected SECTION_TEMP_SUPPLY, SECTION in {$secs}, e.g. tt_27_1v80)"
}
set vsup [format %.2f $vi.$vf]
set opt [dict create -bench all -cell [file join $root cells sky130 ibias_ref.spice] -cases {fast slow zero}]
set rest [lrange $argv 2 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    if {$k ni {-bench -cell -cases}} { spice::die "unknown option '$k'\n$usage" }
    if {![llength $rest]} { spice::die "option $k needs a value" }
    set rest [lassign $rest v]; dict set opt $k $v
}
set bench [dict get $opt -bench]
if {$bench ni {dc startup psrr all}} { spice::die "bench '$bench' is not dc, startup, psrr or all" }
foreach c [dict get $opt -cases] {
    if {$c ni {fast slow zero}} { spice::die "start-up case '$c' is not fast, slow or zero" }
}
set cell [file normalize [dict get $opt -cell]]
if {![file readable $cell]} { spice::die "cell netlist $cell not readable" }
file mkdir $outdir
set outdir [file normalize $outdir]
set benchdir [file join $root benches sky130]
# Operating-point guess for the DC and AC decks (.nodeset): it has to be close, a 0.2 V miss sent
# every DC sweep point through gmin stepping (and resistor-expression overflows). vp and
# vpc sit a PMOS Vsg (+ cascode margin) below the rail: the Vsg of MP2 at 27 C by section, read
# from op runs of this cell, falling 1.5 mV/K; vn and vnc move by tens of mV only.
set vsg27 [dict create tt 0.585 ss 0.667 ff 0.503 sf 0.720 fs 0.447 ll 0.585 hh 0.585 hl 0.585 lh 0.585]
set vsg [expr {[dict get $vsg27 $sec] - 0.0015*($temp - 27)}]
set common [dict create SECTION $sec TEMP $temp VSUP $vsup CELL $cell \
    NS_VN 0.72 NS_VNC 1.0 NS_VP [format %.3f [expr {$vsup - $vsg}]] NS_VPC [format %.3f [expr {$vsup - $vsg - 0.19}]]]

# Render, run and read one deck; every expected figure must be a finite number.
proc run_deck {template tag subs expected} {
    global outdir benchdir common
    set out [file join $outdir $tag.tsv]
    file delete -force $out
    set deck [file join $outdir $tag.spice]
    spice::render [file join $benchdir $template] [dict merge $common $subs [dict create OUT $out]] $deck
    spice::run $deck
    set res [spice::read_results $out $expected]
    dict for {k v} $res {
        if {![spice::finite $v]} { spice::die "$deck: $k = $v is not a finite number" }
    }
    return $res
}

proc write_tsv {file res} {
    set f [open $file w]
    dict for {k v} $res { puts $f "$k $v" }
    close $f
}

set dcfile [file join $outdir ibias_dc.tsv]
if {$bench in {dc all}} {
    set dcnames {ip1 ip2 ip3 ip4 in1 in2 in3 in4 idd idd_own icore gm1 rref gm1_r istartup vrtop vx
                 line_ip_pct_per_v line_in_pct_per_v compl_ip_pct compl_in_pct}
    set dc [run_deck ibias_dc.spice ibias_dc [dict create \
        VSUP_LO [format %.3f [expr {$vsup - 0.045}]] VSUP_HI [format %.3f [expr {$vsup + 0.045}]] \
        VSWEEP_LO [format %.3f [expr {$vsup - 0.05}]] VSWEEP_HI [format %.3f [expr {$vsup + 0.05}]] \
        IP_TOP [format %.2f [expr {$vsup - 0.6}]] IN_TOP [format %.2f [expr {$vsup - 0.55}]]] $dcnames]
    # a DC solution at the zero-current state would be a wrong answer, not a result
    if {[dict get $dc ip1] < 1e-7} { spice::die "$corner: DC operating point has no current (ip1 = [dict get $dc ip1])" }
}

if {$bench in {startup all}} {
    # start-up results are judged against the DC bench of the same corner
    set dc [spice::read_results $dcfile {ip1 in1}]
    # case: rail source, .ic, ramp end, tstep, tstop, tmax
    set vs $vsup
    set cases [dict create \
        fast [list "PWL(0 0 1u $vs)" "" 1e-6 1e-8 1e-4 5e-8] \
        slow [list "PWL(0 0 1m $vs)" "" 1e-3 1e-6 1.2e-3 5e-7] \
        zero [list "DC $vs" ".ic v(x1.vn)=0 v(x1.vnc)=0 v(x1.vp)=$vs v(x1.vpc)=$vs v(x1.x)=0" 0 1e-8 1e-4 5e-8]]
    set su [dict create]
    foreach c [dict get $opt -cases] {
        lassign [dict get $cases $c] vdd ic tramp tstep tstop tmax
        set tfin [expr {0.95 * $tstop}]
        set r [run_deck ibias_startup.spice ibias_startup_$c [dict create VDD $vdd IC $ic TRAMP $tramp \
            TSTEP $tstep TSTOP $tstop TMAX $tmax TFIN $tfin] {ip_fin in_fin idd_fin node_max node_min}]
        # an internal node more than 0.3 V outside the rails, current flowing back into the rail or
        # a final current far above the DC value is a numerical artefact (seen with looser
        # integration settings), not a circuit state: stop rather than report it
        set nmax [dict get $r node_max]; set nmin [dict get $r node_min]
        if {$nmax > $vsup + 0.3 || $nmin < -0.3 || [dict get $r idd_fin] < 0
            || [dict get $r ip_fin] > 2*[dict get $dc ip1] || [dict get $r in_fin] > 2*[dict get $dc in1]} {
            spice::die "$corner start-up case '$c': non-physical transient (internal nodes $nmin .. $nmax V,\
                ip_fin [dict get $r ip_fin], idd_fin [dict get $r idd_fin]); see ibias_startup_$c.log"
        }
        set rel_ip [expr {[dict get $r ip_fin] / [dict get $dc ip1]}]
        set rel_in [expr {[dict get $r in_fin] / [dict get $dc in1]}]
        if {$rel_ip < 0.5 || $rel_in < 0.5} {
            spice::die "$corner start-up case '$c': STUCK, final output current [format %.3g [dict get $r ip_fin]] A\
                is [format %.1f [expr {100*$rel_ip}]] % of the DC value (zero-current state not left)"
        }
        set r [spice::read_results [file join $outdir ibias_startup_$c.tsv] {ip_fin in_fin idd_fin node_max node_min tsettle tsettle_after_ramp}]
        foreach k {ip_fin in_fin idd_fin node_max node_min tsettle tsettle_after_ramp} { dict set su ${c}_$k [dict get $r $k] }
        dict set su ${c}_ip_rel $rel_ip
        dict set su ${c}_in_rel $rel_in
        dict set su ${c}_tstop $tstop
    }
    write_tsv [file join $outdir ibias_startup.tsv] $su
}

if {$bench in {psrr all}} {
    run_deck ibias_psrr.spice ibias_psrr {} \
        {ip_dc in_dc ip_ac_1m in_ac_1m psrr_ip_db psrr_in_db psrr_ip_1k_db psrr_in_1k_db}
}
puts "ibias $corner ($bench): ok"
