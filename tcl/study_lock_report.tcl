#!/usr/bin/env tclsh
# Table of the lock-accuracy study (make study-lock): per variant of tcl/study_lock_cells.tcl, the
# Monte Carlo of the block (DIR/VARIANT/lpf3_mc.tsv, lpf3_mc_summary.tsv: 30 draws, tt_mm, the
# seeds of make lpf3) and the power-up at the CI corners (DIR/VARIANT/CORNER/lpf3.tsv, quick form:
# settling, fc, ripple, rejection). Writes DIR/study_lock.md; a missing figure stops it.
# CORNERED: the variants whose power-up was run at the corners (default: all of VARIANTS).
# usage: study_lock_report.tcl DIR "VARIANTS" "CORNERS" ?"CORNERED"?
source [file join [file dirname [info script]] lib lpf3.tcl]
lassign $argv dir variants corners cornered
if {$cornered eq ""} { set cornered $variants }
if {$dir eq "" || $variants eq "" || $corners eq ""} { spice::die "usage: study_lock_report.tcl DIR \"VARIANTS\" \"CORNERS\"" }
lassign [dict get [lpf3::spec_row fc] limit] lo hi
set out [list "# Tuning-loop lock accuracy under mismatch: a design study (make study-lock)" "" \
    "Variants kKmM (tcl/study_lock_cells.tcl): test voltage It*Rt K times 39 mV, M replica gm_units in parallel;\
     k1m1 is the block as it stands; f a faster cm_fb; v, r, c diagnosis copies that hold still in AC every gm_unit's\
     source-bias node vbp (v), every rail (r), every integrator's CM controls (c). Not signed-off cells: a variant is\
     adopted only through the cells and the full flow." "" \
    "## Monte Carlo, tt_mm, 27 C, 1.80 V (the draws of make lpf3)" "" \
    "| variant | draws | lock rail sigma (mV) | fc mean (MHz) | fc sigma | fc min..max | in $lo..$hi MHz | edge below 30 MHz | node CM per diff. output, largest | PSRR worst (dB) | offset sigma (mV) | supply (mA) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|"]
foreach v $variants {
    set s [lpf3::read_tsv [file join $dir $v lpf3_mc_summary.tsv]]
    set f [open [file join $dir $v lpf3_mc.tsv]]; set rows [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    set in 0; set low 0; set idd 0.0
    foreach r $rows {
        set fc [lindex $r 3]
        if {$fc >= $lo && $fc <= $hi} { incr in }
        if {$fc < 30} { incr low }
        set idd [expr {$idd + [lindex $r 8]}]
    }
    lappend out [format "| %s | %d | %.1f | %.2f | %.2f | %.2f..%.2f | %d | %d | %.3f | %.1f | %.1f | %.2f |" $v [llength $rows] \
        [dict get $s vlr_sigma_mV] [dict get $s fc_mean] [dict get $s fc_sigma] [dict get $s fc_min] [dict get $s fc_max] \
        $in $low [dict get $s cm_dm_max] [dict get $s psrr_worst] [expr {[dict get $s offset_sigma]/1e3}] [expr {$idd/[llength $rows]/1e3}]]
}
lappend out "" "## Power-up and response at the CI corners (quick form)" "" \
    "| variant | corner | settle p-p (mV, limit 1) | lock rail (V) | fc (MHz) | ripple (dB) | rej 2fc (dB) | supply (mA) |" \
    "|---|---|---|---|---|---|---|---|"
foreach v $cornered {
    foreach c $corners {
        set m [lpf3::read_tsv [file join $dir $v $c lpf3.tsv]]
        lappend out [format "| %s | %s | %.3g | %.4f | %.2f | %.3f | %.2f | %.2f |" $v $c [dict get $m st_settle_pp] \
            [dict get $m st_vlr] [dict get $m ac_fc] [dict get $m ac_ripple] [dict get $m ac_rej_2fc] [expr {[dict get $m st_i_vdd]/1e3}]]
    }
}
set f [open [file join $dir study_lock.md] w]; puts $f [join $out \n]; close $f
puts [join $out \n]
