#!/usr/bin/env tclsh
# Table of the half-width input NMOS study (make study-half-nmos): per placement of
# tcl/study_half_nmos_cells.tcl and CI corner (DIR/PLACE/CORNER/lpf3.tsv, quick form) the rows the
# fault could move: fc, ripple, rejection at 2fc, node CM, each against spec/sky130.tsv, and which
# of them fail. Writes DIR/study_half_nmos.md; a missing figure stops it.
# usage: study_half_nmos_report.tcl DIR "PLACES" "CORNERS"
source [file join [file dirname [info script]] lib lpf3.tcl]
lassign $argv dir places corners
if {$dir eq "" || $places eq "" || $corners eq ""} { spice::die "usage: study_half_nmos_report.tcl DIR \"PLACES\" \"CORNERS\"" }
lassign [dict get [lpf3::spec_row fc] limit] flo fhi
set rip [dict get [lpf3::spec_row ripple] limit]; set rej [dict get [lpf3::spec_row rej_2fc] limit]
set cme [dict get [lpf3::spec_row cm_err] limit]
set out [list "# Half-width input NMOS: where it is planted and which row sees it (make study-half-nmos)" "" \
    "Limits: fc $flo..$fhi MHz, ripple <= $rip dB, rejection at 2fc >= $rej dB, node CM <= $cme mV." "" \
    "| placement | corner | fc (MHz) | ripple (dB) | rej 2fc (dB) | node CM (mV) | rows failing |" "|---|---|---|---|---|---|---|"]
foreach p $places {
    foreach c $corners {
        set m [lpf3::read_tsv [file join $dir $p $c lpf3.tsv]]
        set fc [dict get $m ac_fc]; set r [dict get $m ac_ripple]; set j [dict get $m ac_rej_2fc]
        set cm [tcl::mathfunc::max {*}[lmap k {cm_n1 cm_nl cm_out} {expr {abs([dict get $m $k])}}]]
        set bad {}
        if {$fc < $flo || $fc > $fhi} { lappend bad fc }
        if {$r > $rip} { lappend bad ripple }
        if {$j < $rej} { lappend bad rej_2fc }
        if {$cm > $cme} { lappend bad cm_err }
        lappend out [format "| %s | %s | %.2f | %.3f | %.2f | %.1f | %s |" $p $c $fc $r $j $cm [expr {[llength $bad] ? [join $bad {, }] : "none"}]]
    }
}
set f [open [file join $dir study_half_nmos.md] w]; puts $f [join $out \n]; close $f
puts [join $out \n]
