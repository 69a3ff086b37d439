#!/usr/bin/env tclsh
# STAND-IN for the extracted gm_unit, NOT an extraction: the schematic cell rewritten in the form a
# flattened R+C extraction takes, so that the PEX benches and checker run before the layout exists.
#   - one kit device line per finger, w = finger width, nf=1, ad/as/pd/ps of a diffusion strip
#     S um wide on each side (-strip S, default 0.145: half of a shared 0.29 um strip; 0 gives
#     ad=as=0, the schematic's own assumption: no junction capacitance at all). The native input
#     NMOS as 16 lines of w=1 is what Magic writes; its model takes the instance w (tool-recipes:
#     -5.4 mV Vth, +1.7 % current against w=16 nf=16), so that gap is real, not the stand-in's:
#     that split alone took CMRR from 55.9 to 47.7 dB at tt_27_1v80 (short form);
#   - wiring capacitance to gnd: 5 fF on each core node v1..v4 and on vbp, 10 fF on each output;
#   - -rc K: every finger's drain and source reach their net through K series segments of 5 ohm,
#     0.05 fF to gnd at each inner node (4*K elements a finger, 202 fingers), to time the benches
#     against netlist size as extresist's per-terminal networks grow it.
# usage: pex_standin.tcl OUT ?-rc K? ?-strip S?
source [file join [file dirname [info script]] lib netedit.tcl]
set out [lindex $argv 0]; set k 0; set strip 0.145
foreach {o v} [lrange $argv 1 end] {
    switch -- $o {
        -rc    { set k $v }
        -strip { set strip $v }
        default { set out "" }
    }
}
if {$out eq "" || ![string is integer -strict $k] || $k < 0 || ![string is double -strict $strip] || $strip < 0} {
    puts stderr "ERROR: usage: pex_standin.tcl OUT ?-rc K? ?-strip S? (K >= 0 segments, S >= 0 um)"; exit 1
}
set lines {}; set nf_total 0; set nrc 0
foreach l [split [netedit::body gm_unit] \n] {
    if {![regexp -nocase {^x} $l]} {
        if {[regexp {^\.ends} $l]} { break }
        if {[regexp {^\.subckt} $l]} { lappend lines $l }
        continue
    }
    set p [dict create nf 1 m 1]
    foreach t [lrange $l 6 end] { lassign [split $t =] a v; dict set p $a $v }
    lassign $l name d g s b model
    # gates: nf fingers of w/nf (nf form) or m gates of w (the per-gate form of the cells)
    set n [expr {[dict get $p nf] * [dict get $p m]}]; set w [expr {[dict get $p w] / double([dict get $p nf])}]
    set ad [format %.4g [expr {$strip*$w}]]; set pd [format %.4g [expr {$strip > 0 ? $w + 2*$strip : 0}]]
    for {set i 0} {$i < $n} {incr i} {
        # series segments from the net to the finger's own drain/source node (finger side last)
        foreach term {d s} {
            set node [set $term]
            for {set j 1} {$j <= $k} {incr j} {
                set nx ${name}_${i}_$term$j
                lappend lines "R$nx $node $nx 5" "C$nx $nx gnd 0.05f"
                set node $nx; incr nrc 2
            }
            set end($term) $node
        }
        lappend lines "${name}_$i $end(d) $g $end(s) $b $model ad=$ad as=$ad pd=$pd ps=$pd w=[format %.6g $w] l=[dict get $p l]"
        incr nf_total
    }
}
foreach {net c} {v1 5f v2 5f v3 5f v4 5f vbp 5f outp 10f outn 10f} { lappend lines "Cw_$net $net gnd $c" }
lappend lines ".ends gm_unit"
netedit::write $out "* gm_unit STAND-IN for the extraction (tcl/pex_standin.tcl), NOT an extraction of a layout:\n* $nf_total finger lines, 7 wiring capacitors, $nrc series R/C elements (-rc $k -strip $strip)." [list [join $lines \n]]
puts "stand-in $out: $nf_total fingers, $nrc R/C segment elements"
