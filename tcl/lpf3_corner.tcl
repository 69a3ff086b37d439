#!/usr/bin/env tclsh
# Run the filter block's benches at one corner, each deck in OUTDIR beside a copy of the kit spinit:
#   startup  power-up from 0 V (benches/sky130/lpf3_startup.spice): the state the chip reaches,
#            written as the .nodeset of every other bench, the key figures of that state and
#            how still it is (settle_pp: largest peak-to-peak over the last 3 us, mV)
#   ac       benches/behav/lpf3_ac.spice on the transistor block: fc, ripple, rejection, notch,
#            the operating point (output CM, supply current) and R, C of the section
#   hd3      benches/behav/lpf3_hd3.spice: 0.3 Vpp differential at 5 MHz
#   psrr     benches/sky130/lpf3_psrr.spice, noise benches/sky130/lpf3_noise.spice
#   unit gm  benches/sky130/lpf3_node.spice at nodes 1, L, 3: the four gyrator transconductances
#            (ga1, ga3 into node L, gb1, gb3 out of it) in situ, each against the gm_locked limits
# At the R/C sections (ll hh hl lh) only startup and ac run (fc*R*C).
# Everything lands in OUTDIR/lpf3.tsv ("name value"). The operating point that the later benches
# solve from the nodeset must be the power-up state: op_dev_cm (mV) and op_dev_idd (%) say how far
# they are apart (tcl/check_lpf3.tcl holds them).
# -fault CELL=FILE: a planted-fault copy replaces cells/sky130/CELL.spice (tests/cases).
# -quick: startup and ac only (the planted-fault runs: fc, ripple, CM)
# usage: lpf3_corner.tcl CORNER OUTDIR ?-short? ?-quick? ?-fault CELL=FILE ...?
source [file join [file dirname [info script]] lib lpf3.tcl]
if {[llength $argv] < 2} { spice::die "usage: lpf3_corner.tcl CORNER OUTDIR ?-short? ?-quick? ?-fault CELL=FILE ...?" }
lassign $argv corner outdir
lassign [lpf3::parse_corner $corner] sec temp vsup rc_only
set short 0; set quick 0; set faults [dict create]
set rest [lrange $argv 2 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    switch -- $k {
        -short { set short 1 }
        -quick { set quick 1 }
        -fault {
            set rest [lassign $rest v]
            if {![regexp {^([a-z0-9_]+)=(.+)$} $v -> cell file]} { spice::die "-fault needs CELL=FILE, got '$v'" }
            dict set faults $cell $file
        }
        default { spice::die "unknown option '$k'" }
    }
}
file mkdir $outdir; set outdir [file normalize $outdir]
file delete -force [file join $outdir lpf3.tsv]
set cells [lpf3::cells $outdir $faults]
set root $lpf3::root
puts "lpf3 corner $corner ($sec, $temp C, $vsup V)[expr {$short ? { short form} : {}}][expr {[dict size $faults] ? " fault: [dict keys $faults]" : {}}]"

set t0 [clock milliseconds]
set st [lpf3::startup $corner $outdir $cells $short]
puts [format "  startup          %5.1f s  vcm=%.4f vg=%.4f vlr=%.4f i_vdd=%.1f uA settle_pp=%.3g mV (%s)" \
    [expr {([clock milliseconds] - $t0)/1000.0}] [dict get $st vcm] [dict get $st vg] [dict get $st vlr] [dict get $st i_vdd] \
    [dict get $st settle_pp] [dict get $st settle_node]]
set dut [file join $outdir dut_lpf3.inc]
spice::render [file join $root benches behav dut_lpf3_transistor.inc] \
    [dict create CELLS $cells NODESET [file join $outdir lpf3_nodeset.inc]] $dut
set common [dict create SECTION $sec TEMP $temp VSUP $vsup DUT $dut OSDI /dev/null]

# the behavioural benches load an OSDI file first; the transistor view needs none
proc bench {dir name tag subs expected} {
    global outdir common
    return [spice::bench $dir $outdir $name $tag [dict merge $common $subs] $expected]
}
proc strip_osdi {deck} {
    set f [open $deck]; set t [read $f]; close $f
    regsub {\.control\npre_osdi [^\n]*\n\.endc\n} $t "" t
    set f [open $deck w]; puts -nonewline $f $t; close $f
}
# behavioural-bench decks carry a pre_osdi block: render, strip it, run
proc tbench {name expected subs} {
    global outdir common root
    set out [file join $outdir $name.tsv]; file delete -force $out
    set deck [file join $outdir $name.spice]
    spice::render [file join $root benches behav $name.spice] [dict merge $common $subs [dict create OUT $out]] $deck
    strip_osdi $deck
    set t0 [clock milliseconds]
    spice::run $deck
    set r [spice::read_results $out $expected]
    dict for {k v} $r { if {![spice::finite $v]} { spice::die "$deck: '$k' = '$v' is not finite" } }
    puts [format "  %-16s %5.1f s  %s" $name [expr {([clock milliseconds] - $t0)/1000.0}] \
        [join [lmap {k v} $r {format "%s=%.4g" $k $v}] " "]]
    return $r
}

set res [dict create]
foreach k {vcm vg vlr vl_gi vl_1 vl_L vl_3 i_vdd settle_pp} { dict set res st_$k [dict get $st $k] }
if {!$rc_only} {
    set t0 [clock milliseconds]
    set lpfnet [expr {[dict exists $faults lpf3_elliptic] ? [dict get $faults lpf3_elliptic] : [file join $root cells sky130 lpf3_elliptic.spice]}]
    set nb [lpf3::node_benches $corner $outdir $cells $lpfnet [file join $outdir lpf3_nodeset.inc]]
    foreach n {1 L 3} {
        set v [dict get $nb $n vcm]
        if {$v < 0.3 || $v > 1.2} { spice::die "node bench $n at $corner: operating point not physical (vcm $v V)" }
    }
    foreach {k n h} {gm_a1 1 gm_h2 gm_a3 3 gm_h2 gm_b1 L gm_h1 gm_b3 L gm_h3} { dict set res $k [dict get $nb $n $h] }
    puts [format "  unit gm          %5.1f s  ga1=%.2f ga3=%.2f gb1=%.2f gb3=%.2f uA/V" [expr {([clock milliseconds] - $t0)/1000.0}] \
        [dict get $res gm_a1] [dict get $res gm_a3] [dict get $res gm_b1] [dict get $res gm_b3]]
}
# CM error of every ladder node in the power-up state (mV)
foreach {k p n} {cm_n1 n1p n1n cm_nl nlp nln cm_out outp outn} {
    dict set res $k [expr {(([dict get $st $p] + [dict get $st $n])/2 - [dict get $st vcm])*1e3}]
}
set ac [tbench lpf3_ac {fc ripple rej_2fc gain_dc f3db f_notch cm_out i_vdd r_unit c_unit} \
    [dict create HDAT [file join $outdir lpf3_h.dat] CURVE [file join $outdir lpf3_curve.dat] \
        AP 0.1 FSEARCH 70e6 F2 80e6 PPD [expr {$short ? 200 : 1000}]]]
dict for {k v} $ac { dict set res ac_$k $v }
dict set res op_dev_cm [expr {[dict get $ac cm_out] - [dict get $res cm_out]}]
dict set res op_dev_idd [expr {100*([dict get $ac i_vdd]/[dict get $st i_vdd] - 1)}]
if {!$rc_only && !$quick} {
    set hd [tbench lpf3_hd3 {hd3 cm_exc h1_sin h1_cos h3_sin h3_cos} \
        [dict create VPK 0.15 TSTEP [expr {$short ? "0.5n" : "0.2n"}] NPER [expr {$short ? 2 : 4}]]]
    dict for {k v} $hd { dict set res hd_$k $v }
    set ps [bench [file join $root benches sky130] lpf3_psrr lpf3_psrr {} {psrr psrr_cm h_in h_vdd}]
    dict for {k v} $ps { dict set res ps_$k $v }
    set nz [bench [file join $root benches sky130] lpf3_noise lpf3_noise \
        [dict create FLO 1e3 FHI 40e6 PPD [set ppd [expr {$short ? 10 : 40}]] I1M [expr {3*$ppd}]] \
        {noise_in noise_in_h noise_out vn_1m gain_dc}]
    dict for {k v} $nz { dict set res nz_$k $v }
}
set f [open [file join $outdir lpf3.tsv.tmp] w]
dict for {k v} $res { puts $f "$k $v" }
close $f
file rename -force [file join $outdir lpf3.tsv.tmp] [file join $outdir lpf3.tsv]
puts "lpf3 corner $corner: ok"
