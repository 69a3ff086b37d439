# Behavioural filter benches (benches/behav/lpf3_ac.spice, lpf3_hd3.spice): render the DUT file and
# the decks for one view and corner. Shared by tcl/agree.tcl and tcl/va_lpf3_check.tcl.
source [file join [file dirname [info script]] va_run.tcl]
source [file join [file dirname [info script]] va_model.tcl]
source [file join [file dirname [info script]] lib lpf3.tcl]

namespace eval valpf {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # bench settings: design ripple (fc definition), search limit (stopband edge 1.75 fc), 2 fc
    variable AP 0.1
    variable FSEARCH 70e6
    variable F2 80e6
}

# Design capacitances of the gm-C map from the filter stage (make filter), in F, as the model's
# capacitor parameters: the ideal-cell check (no parasitics) runs on these.
proc valpf::design_caps {} {
    set d [lpf3::mim_fit]
    if {![dict exists $d Ap] || abs([dict get $d Ap] - $valpf::AP) > 1e-9} {
        spice::die "elliptic.tsv: design ripple Ap differs from the bench's $valpf::AP dB (fc definition)"
    }
    set caps {}
    foreach {k n} {cmim1 C1_pF cmim2 C2_pF cmim3 C3_pF cmiml CL_pF} {
        lappend caps $k [expr {[dict get $d $n] * 1e-12}]
    }
    return $caps
}

# The MIM capacitors of the transistor block as its netlist draws them (integrator nu/wt, C2 units
# and trim; MIM model of the filter stage), in F, differential equivalent (one side / 2): the
# behavioural view's capacitors. The units' own port capacitances and dynamics supply the rest of
# each node's capacitance (measured against the cap plan's node benches: veriloga/lpf3_elliptic.va).
# Also the decoupling MIM of the local rails (rail_pass for input_gm, the integrator's own).
proc valpf::netlist_caps {} {
    set c [lpf3::netlist_caps [file join $valpf::root cells sky130 lpf3_elliptic.spice]]
    set fit [lpf3::mim_fit]
    set unit [lpf3::mim $fit 5 5]
    set caps {}
    foreach {k tag} {cmim1 1 cmiml L cmim3 3 cmim2 2} {
        set side [expr {[dict get $c NU$tag] * $unit + [lpf3::mim $fit [dict get $c WT$tag] [dict get $c WT$tag]]}]
        lappend caps $k [format %.6g [expr {$side / 2.0 * 1e-15}]]
    }
    # the local rails' decoupling MIM (XCl vl vss ... w= l=) of rail_pass and of the integrator
    foreach {k cell} {crdg rail_pass crdi integrator} {
        set f [open [file join $valpf::root cells sky130 $cell.spice]]; set t [read $f]; close $f
        if {![regexp -line {^XCl\s+vl\s+vss\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$} $t -> w l]} {
            spice::die "cells/sky130/$cell.spice: no 'XCl vl vss sky130_fd_pr__cap_mim_m3_1 w= l=' line (the rail's decoupling)"
        }
        lappend caps $k [format %.6g [expr {[lpf3::mim $fit $w $l] * 1e-15}]]
    }
    # the integrator nodes' CM feedback: present when the integrator instantiates cm_fb
    set f [open [file join $valpf::root cells sky130 integrator.spice]]; set t [read $f]; close $f
    lappend caps cmfb [expr {[regexp -line {^X\S+\s.*\scm_fb\s*$} $t] ? 1 : 0}]
    return $caps
}

# An "ideal cell" parameter set: the extracted gm only, no loss, no parasitics, no dynamics, no
# nonlinearity, the design capacitances. The filter model must then reproduce the hand analysis
# exactly (model check).
proc valpf::ideal_overrides {} {
    return [dict merge {c3 0 c5 0 c7 0 e2 0 e4 0 i0 0 gc1 0 gc2 0 gc3 0 kv1 0 kv2 0 kv3 0 kv4 0 io1 -1e-9 io2 0 io3 0 gox 0
            fp 1e15 fz 1e30 cf 0 ci 0 cix 0 co 0 cox 0 qe2 0 qe4 0 kq 0 cmfb 0 cfb 0 cfbx 0} [valpf::design_caps]]
}

# Render the filter decks of one view into DIR. view: behavioural | transistor. The transistor view
# needs the rendered cell include (lpf3::cells) and the power-up nodeset of the corner
# (lpf3::startup) in TDUT {cells FILE nodeset FILE}. The decks load OSDI (the transistor view ignores
# it). Returns {ac_deck hd3_deck ac_out hd3_out hdat curve}.
proc valpf::render {view corner pfile dir osdi {overrides {}} {short 1} {tdut {}}} {
    lassign [spice::parse_corner $corner] sec temp vsup
    file mkdir $dir
    set dir [file normalize $dir]
    set dut [file join $dir dut_lpf3.inc]
    if {$view eq "behavioural"} {
        set extra [dict merge [valpf::netlist_caps] $overrides]
        varun::render_text [file join $valpf::root benches behav dut_lpf3_behav.inc] \
            [dict create CARD [vamodel::card $pfile lpf3_va lpf3_elliptic $extra]] $dut
    } elseif {$view eq "transistor"} {
        if {![dict exists $tdut cells] || ![dict exists $tdut nodeset]} {
            spice::die "valpf::render: the transistor view needs {cells FILE nodeset FILE}"
        }
        varun::render_text [file join $valpf::root benches behav dut_lpf3_transistor.inc] \
            [dict create CELLS [dict get $tdut cells] NODESET [dict get $tdut nodeset]] $dut
    } else {
        spice::die "valpf::render: unknown view '$view'"
    }
    set common [dict create SECTION $sec TEMP $temp VSUP $vsup DUT $dut OSDI $osdi]
    set ac [file join $dir lpf3_ac.spice]; set hd [file join $dir lpf3_hd3.spice]
    set acout [file join $dir lpf3_ac.tsv]; set hdout [file join $dir lpf3_hd3.tsv]
    set hdat [file join $dir lpf3_h.dat]; set curve [file join $dir lpf3_curve.dat]
    foreach f [list $acout $hdout $hdat $curve] { file delete -force $f }
    spice::render [file join $valpf::root benches behav lpf3_ac.spice] [dict merge $common [dict create \
        OUT $acout HDAT $hdat CURVE $curve AP $valpf::AP FSEARCH $valpf::FSEARCH F2 $valpf::F2 \
        PPD [expr {$short ? 200 : 1000}]]] $ac
    spice::render [file join $valpf::root benches behav lpf3_hd3.spice] [dict merge $common [dict create \
        OUT $hdout VPK 0.15 TSTEP [expr {$short ? "0.5n" : "0.1n"}] NPER [expr {$short ? 2 : 4}]]] $hd
    return [list $ac $hd $acout $hdout $hdat $curve]
}
