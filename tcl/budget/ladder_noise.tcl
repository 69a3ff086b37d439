#!/usr/bin/env tclsh
# The transistor ladder's input-referred noise at one corner (make budget-noise): the filter block's
# power-up (tcl/lib/lpf3.tcl lpf3::startup, benches/sky130/lpf3_startup.spice), then its noise bench
# (benches/sky130/lpf3_noise.spice) from that state, rendered as tcl/lpf3_corner.tcl renders both
# (full form): the same cell include with the same -fault substitution (a variant replaces a cell by
# name), the same band (1 kHz..40 MHz) and 40 points a decade. Only these two of lpf3_corner.tcl's
# benches run: its node benches (three ngspice at once), AC, HD3 and PSRR add nothing to the noise.
# One edit of the rendered noise deck, by command (as lpf3_corner.tcl strips the behavioural decks'
# OSDI block): the noise analysis is asked for its per-device summary (ngspice's pts_per_summary)
# and the integrated plot is written to lpf3_noise_dev.raw. Every device's share of the integrated
# output noise is added up by where it sits in the ladder:
#   bd_in      the input stage's gm_units (input_gm: Xgi, Xgi2, ...): the formula's A term
#   bd_1 bd_L bd_3  the two gm_units of integrator 1, L, 3 (the six ladder units: the B term)
#   bd_rest    everything else (bias, tuning loop, rails, CM loops, replicas, capacitors)
# (uVrms at the output, each the root sum of squares of its devices), bd_n_in the count of input
# units seen, bd_flicker the 1/f share of the output noise power (%), and bd_closure the relative
# difference between the root sum of squares of all devices and the bench's own total (a device the
# grouping missed or counted twice shows there).
# Writes OUTDIR/ladder_noise.tsv ("name value"): the power-up state (st_*, as lpf3.tsv), the noise
# bench's figures (nz_*: noise_in uVrms through the passband gain at 100 kHz, the spec row's
# definition; noise_in_h, noise_out, vn_1m, gain_dc) and the breakdown (bd_*).
# usage: ladder_noise.tcl CORNER OUTDIR ?-fault CELL=FILE ...?
source [file join [file dirname [file dirname [file normalize [info script]]]] lib lpf3.tcl]
if {[llength $argv] < 2} { spice::die "usage: ladder_noise.tcl CORNER OUTDIR ?-fault CELL=FILE ...?" }
lassign $argv corner outdir
lassign [lpf3::parse_corner $corner] sec temp vsup rc_only
if {$rc_only} { spice::die "ladder_noise.tcl: $corner is an R/C section (tt MOS): no noise run there" }
set faults [dict create]
set rest [lrange $argv 2 end]
while {[llength $rest]} {
    set rest [lassign $rest k]
    if {$k ne "-fault"} { spice::die "unknown option '$k'" }
    set rest [lassign $rest v]
    if {![regexp {^([a-z0-9_]+)=(.+)$} $v -> cell file]} { spice::die "-fault needs CELL=FILE, got '$v'" }
    dict set faults $cell $file
}
file mkdir $outdir; set outdir [file normalize $outdir]
set out [file join $outdir ladder_noise.tsv]
file delete -force $out
set cells [lpf3::cells $outdir $faults]
puts "ladder noise $corner ($sec, $temp C, $vsup V)[expr {[dict size $faults] ? " variant: [dict keys $faults]" : {}}]"
set t0 [clock milliseconds]
set st [lpf3::startup $corner $outdir $cells]
puts [format "  startup          %5.1f s  vcm=%.4f vg=%.4f vl_gi=%.4f i_vdd=%.1f uA settle_pp=%.3g mV (%s)" \
    [expr {([clock milliseconds] - $t0)/1000.0}] [dict get $st vcm] [dict get $st vg] [dict get $st vl_gi] \
    [dict get $st i_vdd] [dict get $st settle_pp] [dict get $st settle_node]]
set dut [file join $outdir dut_lpf3.inc]
spice::render [file join $lpf3::root benches behav dut_lpf3_transistor.inc] \
    [dict create CELLS $cells NODESET [file join $outdir lpf3_nodeset.inc]] $dut

# the noise bench, with the per-device summary
set ppd 40
set tsv [file join $outdir lpf3_noise.tsv]; file delete -force $tsv
set raw [file join $outdir lpf3_noise_dev.raw]; file delete -force $raw
set deck [file join $outdir lpf3_noise.spice]
spice::render [file join $lpf3::root benches sky130 lpf3_noise.spice] [dict create SECTION $sec TEMP $temp VSUP $vsup \
    DUT $dut FLO 1e3 FHI 40e6 PPD $ppd I1M [expr {3*$ppd}] OUT $tsv] $deck
set f [open $deck]; set t [read $f]; close $f
foreach {from to} [list {(?n)^(noise v\(outp,outn\) Vid dec \S+ \S+ \S+)$} {\1 1} \
                        {(?n)^(setplot noise2)$} "\\1\nset filetype=ascii\nwrite $raw all"] {
    if {[regsub -all -- $from $t $to t] != 1} { spice::die "$deck: expected one line matching '$from' (the bench changed)" }
}
set f [open $deck w]; puts -nonewline $f $t; close $f
set t0 [clock milliseconds]
spice::run $deck
set nz [spice::read_results $tsv {noise_in noise_in_h noise_out vn_1m gain_dc}]
dict for {k v} $nz { if {![spice::finite $v]} { spice::die "$deck: '$k' = '$v' is not finite" } }

# the integrated plot: one point, every device's total and its noise sources (ascii raw)
set f [open $raw]; set lines [split [read $f] \n]; close $f
set i [lsearch -exact $lines "Variables:"]; set j [lsearch -exact $lines "Values:"]
if {$i < 0 || $j < 0} { spice::die "$raw: not an ascii raw file" }
set names [lmap l [lrange $lines [expr {$i + 1}] [expr {$j - 1}]] { lindex $l 1 }]
set vals [concat {*}[lrange $lines [expr {$j + 1}] end]]
if {[llength $vals] != [llength $names] + 1} { spice::die "$raw: [llength $names] variables, [expr {[llength $vals] - 1}] values" }
set groups [dict create in 0.0 1 0.0 L 0.0 3 0.0 rest 0.0]
set total ""; set flick 0.0; set sum 0.0; set units_in {}
foreach nm $names v [lrange $vals 1 end] {
    if {$nm eq "v(onoise_total)"} { set total $v; continue }
    if {![regexp {^v\(onoise_total[._](.*)\)$} $nm -> dev]} continue
    # a device's noise sources (MOS: .id .1overf .rd ...; kit resistors: _thermal _1overf) are
    # inside its total; the flicker share is read from them
    if {[regexp {\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(thermal|1overf)$} $dev -> a b]} {
        if {$a eq "1overf" || $b eq "1overf"} { set flick [expr {$flick + $v*$v}] }
        continue
    }
    if {![regexp {^[a-z]\.x1\.xf\.(.*)$} $dev -> path]} { spice::die "$raw: device '$dev' is not inside the block" }
    set g rest
    if {[regexp {^xgi\.(xgi[0-9]*)\.} $path -> u]} {
        set g in
        if {$u ni $units_in} { lappend units_in $u }
    } elseif {[regexp {^xi(1|l|3)\.x[ab]\.} $path -> n]} {
        set g [string toupper $n]
    }
    dict set groups $g [expr {[dict get $groups $g] + $v*$v}]
    set sum [expr {$sum + $v*$v}]
}
if {$total eq "" || ![spice::finite $total] || $total <= 0} { spice::die "$raw: no onoise_total" }
set bd [dict create]
dict for {g v} $groups { dict set bd bd_$g [expr {sqrt($v)*1e6}] }
dict set bd bd_n_in [llength $units_in]
dict set bd bd_flicker [expr {100*$flick/($total*$total)}]
dict set bd bd_closure [expr {sqrt($sum)/$total - 1}]
if {abs([dict get $bd bd_closure]) > 1e-6} { spice::die "$raw: the devices' noise does not add up to the total (closure [dict get $bd bd_closure])" }
if {abs($total*1e6/[dict get $nz noise_out] - 1) > 1e-4} { spice::die "$raw: total [expr {$total*1e6}] uV against the bench's noise_out [dict get $nz noise_out]" }
puts [format "  lpf3_noise       %5.1f s  noise_in=%.4g uVrms gain_dc=%.4g dB; output uV: in %.4g (%d units) 1 %.4g L %.4g 3 %.4g rest %.3g; 1/f %.2f %%" \
    [expr {([clock milliseconds] - $t0)/1000.0}] [dict get $nz noise_in] [dict get $nz gain_dc] [dict get $bd bd_in] \
    [dict get $bd bd_n_in] [dict get $bd bd_1] [dict get $bd bd_L] [dict get $bd bd_3] [dict get $bd bd_rest] [dict get $bd bd_flicker]]
set f [open $out.tmp w]
foreach k {vcm vg vlr vl_gi vl_1 vl_L vl_3 i_vdd settle_pp} { puts $f "st_$k [string trim [dict get $st $k]]" }
dict for {k v} $nz { puts $f "nz_$k $v" }
dict for {k v} $bd { puts $f "$k $v" }
close $f
file rename -force $out.tmp $out
puts "ladder noise $corner: ok"
