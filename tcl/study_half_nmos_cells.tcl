#!/usr/bin/env tclsh
# Study of the half-width input NMOS fault (make study-half-nmos): where in the ladder can it be
# planted so that the ripple row fails, as issue #5 expected? Writes OUTDIR/PLACE.spice, each an
# lpf3_elliptic with the input NMOS M2/M6 at half width (8 um, 8 fingers) in the units PLACE names:
#   i1_A i1_B iL_A iL_B i3_A i3_B   one unit (A or B) of integrator 1, L or 3
#   i1_AB iL_AB i3_AB               both units of the integrator (iL_AB is the CI fault's form)
# Unit A of integrator 1 is the node-1 termination, B the gyrator's -g VL; of L, A takes V1 and B -V3;
# of 3, A takes VL and B is the node-3 termination (lpf3_elliptic's header).
# usage: study_half_nmos_cells.tcl OUTDIR
source [file join [file dirname [info script]] lib netedit.tcl]
namespace import netedit::body netedit::plant
set outdir [lindex $argv 0]
if {$outdir eq ""} { puts stderr "usage: study_half_nmos_cells.tcl OUTDIR"; exit 2 }
set lpf [body lpf3_elliptic]; set int [body integrator]
set half [plant [netedit::rename [body gm_unit] gm_unit gm_unit_half_nmos] {nfet_03v3_nvt w=1 l=0.6 m=16 mult=16} {nfet_03v3_nvt w=1 l=0.6 m=8 mult=8} 2]
set places {}
foreach i {1 L 3} {
    foreach u {A B AB} {
        set place i${i}_$u; lappend places $place
        set ic [netedit::rename $int integrator integrator_hn]
        foreach x [split $u ""] { set ic [plant $ic "(?n)^(X$x\\s.*) gm_unit$" {\1 gm_unit_half_nmos} 1] }
        set lp [plant $lpf "(?n)^(Xi$i .*) integrator (nu=)" {\1 integrator_hn \2} 1]
        netedit::write [file join $outdir $place.spice] \
            "* study_half_nmos_cells.tcl: half-width input NMOS in unit(s) $u of integrator $i" [list $lp $ic $half]
    }
}
puts "study_half_nmos_cells: [join $places { }] -> $outdir"
