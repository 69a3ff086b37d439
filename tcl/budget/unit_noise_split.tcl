#!/usr/bin/env tclsh
# Split a unit's input-referred noise into its devices (benches/sky130/budget/unit_noise_split.spice)
# at one corner and the unit's lock rail: OUTDIR/noise_split.tsv, one row per device of gm_unit
# (the bench's loads and CM-ground finder summed as "bench", the CM replica as "cm_replica"), in (nV)^2/Hz
# referred to the differential input at 1 and 10 MHz, with the share of the total at 10 MHz, and
# xi = vn / sqrt(4kT/gm) (gm per output at 10 MHz).
# usage: unit_noise_split.tcl CORNER OUTDIR VRAIL GMCELL CMCELL ENV
source [file join [file dirname [file dirname [info script]]] lib spice.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] != 6} { spice::die "usage: unit_noise_split.tcl CORNER OUTDIR VRAIL GMCELL CMCELL ENV" }
lassign $argv corner outdir vrail gmcell cmcell envinc
lassign [spice::parse_corner $corner] sec temp vsup
file mkdir $outdir
set outdir [file normalize $outdir]
set raw [file join $outdir unit_noise_split.raw]
set res [spice::bench [file join $root benches sky130 budget] $outdir unit_noise_split unit_noise_split \
    [dict create SECTION $sec TEMP $temp VSUP $vsup VRAIL $vrail GMCELL [file normalize $gmcell] \
         CMCELL [file normalize $cmcell] ENV [file normalize $envinc] RAW $raw] {total_1m total_10m gm_unit}]
# ascii raw file: a "Variables:" list (index name type), then "Values:" point by point
set f [open $raw]; set lines [split [read $f] \n]; close $f
set names {}; set vals {}; set mode ""
foreach l $lines {
    if {[string match Variables:* $l]} { set mode v; continue }
    if {[string match Values:* $l]} { set mode d; set pt {}; continue }
    if {$mode eq "v" && [llength $l] >= 2} { lappend names [lindex $l 1] }
    if {$mode eq "d" && [llength $l]} {
        foreach x $l { lappend pt [lindex [split $x ,] 0] }
        if {[llength $pt] == [llength $names] + 1} { lappend vals [lrange $pt 1 end]; set pt {} }
    }
}
if {[llength $vals] != 2} { spice::die "$raw: expected 2 frequency points, found [llength $vals]" }
set idx [dict create]
foreach n $names { dict set idx $n [llength [dict keys $idx]] }
foreach n {onoise_spectrum inoise_spectrum} { if {![dict exists $idx $n]} { spice::die "$raw: no $n" } }
# each noise generator's total is one vector (V/rtHz of the output): a MOSFET's as
# onoise.m.<path>.m<model> (its parts .id, .1overf, ... follow it), a resistor's as onoise_<name>;
# their squares sum to onoise_spectrum^2
set sum {0 0}; set rows [dict create]
foreach n $names {
    if {[regexp {^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$} $n -> path]} {
    } elseif {[regexp {^onoise_([a-z0-9]+)$} $n -> path] && $path ni {spectrum total}} {
    } else { continue }
    if {[regexp {^xdut\.(x[a-z0-9]+)$} $path -> d]} { set who [string toupper $d]
    } elseif {[string match xcm.* $path]} { set who cm_replica } else { set who bench }
    foreach k {0 1} {
        set on [lindex $vals $k [dict get $idx onoise_spectrum]]
        set in [lindex $vals $k [dict get $idx inoise_spectrum]]
        set p2 [expr {pow([lindex $vals $k [dict get $idx $n]], 2)}]
        set v [expr {$p2 / pow($on/$in, 2) * 1e18}]
        dict set rows $who $k [expr {([dict exists $rows $who $k] ? [dict get $rows $who $k] : 0) + $v}]
        lset sum $k [expr {[lindex $sum $k] + $p2}]
    }
}
foreach k {0 1} {
    set on [lindex $vals $k [dict get $idx onoise_spectrum]]
    if {abs([lindex $sum $k] / ($on*$on) - 1) > 0.01} {
        spice::die "$raw: generator spectra sum to [lindex $sum $k], onoise^2 is [expr {$on*$on}] (a generator missed)"
    }
}
set gm [expr {[dict get $res gm_unit] * 1e-6}]
set kt4 [expr {4*1.380649e-23*(273.15 + $temp)}]
set ref [expr {$kt4/$gm*1e18}]
set tot10 [dict get $res total_10m]
set f [open [file join $outdir noise_split.tsv] w]
puts $f "# input-referred noise by device, $corner, rail $vrail V, gm $gm A/V: (nV)^2/Hz; 4kT/gm = [format %.4g $ref]"
puts $f "device\tvn2_1m\tvn2_10m\tshare_10m"
foreach who [lsort [dict keys $rows]] {
    lassign [list [dict get $rows $who 0] [dict get $rows $who 1]] a b
    puts $f [format "%s\t%.4g\t%.4g\t%.3f" $who $a $b [expr {$b/$tot10}]]
}
puts $f [format "xi_10m\t%.4g\t\t" [expr {sqrt($tot10/$ref)}]]
close $f
puts "noise split: $outdir/noise_split.tsv (xi at 10 MHz [format %.3f [expr {sqrt($tot10/$ref)}]])"
