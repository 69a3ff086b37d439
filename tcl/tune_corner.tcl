#!/usr/bin/env tclsh
# Run the tuning-loop benches of one corner (tune_env.inc: bias_top (ibias_ref, tune_loop, vcm_gen)
# with the replica rail's rail_pass, and a served rail) in the corner's own folder; each bench writes OUTDIR/<bench>.tsv.
#   tune_lock      loop closed: locked gm of the served cell, rails, bias current
#   tune_startup   power-up from 0 V, fast and slow ramps: time to lock, final state = op point
#   tune_loopgain  loop gain and phase margin, loop broken at the pass gates
#   tune_psrr      supply ripple at 1 MHz against the served cell's differential output current
# CORNER is SECTION_TEMP_SUPPLY of the MOS sections (tt ss ff sf fs) or of the R/C sections
# (ll hh hl lh: tt MOS with R/C low/high; only tune_lock runs there, for gm*R tracking).
# -rpserved FILE: the served rail's pass cell (a planted fault); its subckt rail_pass is renamed
#   rail_pass_served in a copy in OUTDIR so that the loop's own rail keeps the real cell.
# usage: tune_corner.tcl CORNER OUTDIR ?-short? ?-tlcell FILE? ?-rpcell FILE? ?-rpserved FILE?
source [file join [file dirname [info script]] lib spice.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] < 2} { spice::die "usage: tune_corner.tcl CORNER OUTDIR ?-short? ?-tlcell F? ?-rpcell F?" }
lassign $argv corner outdir
set rc_only 0
if {[regexp {^(ll|hh|hl|lh)_(27)_1v80$} $corner -> sec temp]} {
    set vsup 1.80; set rc_only 1
} else {
    lassign [spice::parse_corner $corner] sec temp vsup
}
set cells [file join $root cells sky130]
set opt [dict create -short 0 -tlcell [file join $cells tune_loop.spice] -rpcell [file join $cells rail_pass.spice] -rpserved ""]
set rest [lrange $argv 2 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    switch -- $k {
        -short { dict set opt -short 1 }
        -tlcell - -rpcell - -rpserved {
            if {![llength $rest]} { spice::die "option $k needs a value" }
            set rest [lassign $rest v]; dict set opt $k [file normalize $v]
        }
        default { spice::die "unknown option '$k'" }
    }
}
foreach k {-tlcell -rpcell} {
    if {![file readable [dict get $opt $k]]} { spice::die "$k netlist [dict get $opt $k] not readable" }
}
set short [dict get $opt -short]
file mkdir $outdir
set outdir [file normalize $outdir]
# served rail: a copy of rail_pass (or of the planted fault -rpserved) renamed rail_pass_served
set rpserved [dict get $opt -rpserved]
if {$rpserved eq ""} { set rpserved [dict get $opt -rpcell] }
if {![file readable $rpserved]} { spice::die "-rpserved netlist $rpserved not readable" }
set f [open $rpserved]; set t [read $f]; close $f
if {![regsub -line {^\.subckt rail_pass } $t ".subckt rail_pass_served " t]} {
    spice::die "$rpserved: no '.subckt rail_pass' line"
}
regsub -line {^\.ends rail_pass\s*$} $t ".ends rail_pass_served" t
set srvinc [file join $outdir rail_pass_served.spice]
set f [open $srvinc w]; puts -nonewline $f $t; close $f
set benchdir [file join $root benches sky130]
set common [dict create SECTION $sec TEMP $temp VSUP $vsup \
    GMCELL [file join $cells gm_unit.spice] CMCELL [file join $cells cm_replica.spice] \
    TLCELL [dict get $opt -tlcell] RPCELL [dict get $opt -rpcell] \
    IBCELL [file join $cells ibias_ref.spice] VGCELL [file join $cells vcm_gen.spice] \
    BTCELL [file join $cells bias_top.spice] ENV [file join $benchdir tune_env.inc] \
    RPSRVCELL $srvinc]

proc bench {name tag subs expected} {
    global outdir benchdir common
    return [spice::bench $benchdir $outdir $name $tag [dict merge $common $subs] $expected]
}

puts "tune corner $corner ($sec, $temp C, $vsup V)[expr {$short ? { short form} : {}}]"
set nodeset [file join $outdir tune_nodeset.inc]
dict set common NODESET $nodeset
set lock [bench tune_lock tune_lock [dict create TSTEP [expr {$short ? "20n" : "10n"}]] {gm_locked vl_lock vl_served vg vcm dropout i_vdd i_bias rt_ohm gm_rt}]
if {!$rc_only} {
    set vl [dict get $lock vl_lock]
    # fast ramp: 1 us; slow ramp: 100 us (50 us in the short form); each runs 40 us past its ramp
    foreach {tag tr} [list tune_startup_fast 1u tune_startup_slow [expr {$short ? "50u" : "100u"}]] {
        set trs [string map {u e-6} $tr]
        set stop [format %gu [expr {($trs + 40e-6)*1e6}]]
        bench tune_startup $tag [dict create TRISE $tr TSTOP $stop TSTEP [expr {$short ? "20n" : "10n"}] \
            VLOCK $vl] {t_lock vl_end vl_err_end vg_end}
    }
    bench tune_loopgain tune_loopgain [dict create PPD [expr {$short ? 10 : 40}]] {lg_dc f_ugf pm}
    bench tune_psrr tune_psrr {} {psrr_cell gm_ac id_ripple}
}
puts "tune corner $corner: ok"
