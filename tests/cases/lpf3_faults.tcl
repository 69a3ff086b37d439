#!/usr/bin/env tclsh
# Write the filter's planted-fault netlists (tests/cases/lpf3_<fault>.spice) from the current cells,
# by command: each is lpf3_elliptic with one integrator replaced by a renamed copy carrying the
# fault, and tune_loop_ro_open.spice, a copy of tune_loop under its own name (it replaces the cell).
# tests/lpf3/test_lpf3.tcl checks that every copy differs from its cell only in the planted
# lines; rerun this after a change of lpf3_elliptic, integrator, gm_unit or tune_loop.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl lib netedit.tcl]
namespace import netedit::body netedit::plant
proc write {name header parts} { netedit::write [file join $::root tests cases lpf3_$name.spice] $header $parts }
set lpf [body lpf3_elliptic]; set int [body integrator]; set gmu [body gm_unit]; set tun [body tune_loop]

write half_nmos_intL "* PLANTED FAULT (tests/lpf3/test_lpf3.tcl): lpf3_elliptic with the input NMOS M2/M6 at half width
* (8 um, 8 fingers) in both gm_units of integrator L only (the gyrator's inductor node), run at the
* three CI corners. The in-situ gm row must fail (at ss_0_1v71, where the pass device is a switch
* and the rail cannot make up the weak cells' current). The issue also asks the ripple row to fail;
* it does not (0.17..0.29 dB): listed open in tests/known_open.tsv (#5).
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $lpf {(?n)^(XiL .*) integrator (nu=)} {\1 integrator_half_nmos \2} 1] \
    [plant [netedit::rename $int integrator integrator_half_nmos] {(?n) gm_unit$} { gm_unit_half_nmos} 2] \
    [plant [netedit::rename $gmu gm_unit gm_unit_half_nmos] {nfet_03v3_nvt w=1 l=0.6 m=16 mult=16} {nfet_03v3_nvt w=1 l=0.6 m=8 mult=8} 2]]

write vcmc_gnd_int1 "* PLANTED FAULT (tests/lpf3/test_lpf3.tcl): lpf3_elliptic with integrator 1's CM control net vcmc
* (the gates of its cells' CM devices, driven by its cm_fb) shorted to ground: the output CM check
* (cm_err over the ladder nodes) must fail.
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $lpf {(?n)^(Xi1 .*) integrator (nu=)} {\1 integrator_vcmc_gnd \2} 1] \
    [plant [netedit::rename $int integrator integrator_vcmc_gnd] {\mvcmc\M} {vss} 3]]

write rail_open_int3 "* PLANTED FAULT (tests/lpf3/test_lpf3.tcl): lpf3_elliptic with integrator 3's tuning rail opened:
* its pfet pass device drives a dangling node instead of the local rail vl, so the rail is held only
* by its decoupling capacitor and the cells' leakage. The fc check must fail.
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $lpf {(?n)^(Xi3 .*) integrator (nu=)} {\1 integrator_rail_open \2} 1] \
    [plant [netedit::rename $int integrator integrator_rail_open] {(?n)^XP   vl } {XP   vl_open } 1]]
netedit::write [file join $root tests cases tune_loop_ro_open.spice] "* PLANTED FAULT (tests/lpf3/test_lpf3.tcl, tests/tune/test_tune.tcl): tune_loop (same name: it
* replaces the cell) with the loop-gain resistor XRo opened at one end. The lock point does not move
* (XRo carries no current at lock), but the loop gain rises by what XRo was put there to take
* away (tune_loop's header) and the tuning loop oscillates, while the block's DC solution and every
* small-signal row about it (fc, ripple, rejection) still read healthy. In the block the settle
* check (the power-up must end still) must fail; in the tuning-loop benches the phase-margin row
* and both power-up rows.
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $tun {(?n)^XRo  iosnk iosrc } {XRo  iosnk_open iosrc } 1]]
netedit::write [file join $root tests cases tune_loop_rt_fixed.spice] "* PLANTED FAULT (tests/tune/test_tune.tcl): tune_loop (same name: it replaces the cell) with its test
* resistor Rt made of fixed resistors of the kit unit's tt value (16084.5 Ohm: ideal R, allowed in a
* test input, never in a cell): at tt the loop locks as before, but gm no longer follows the kit's
* R at the R/C sections ll and hh, so the gm_R_track row must fail.
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $tun {(?n)^X(R[pn][1-8]) (\S+) (\S+) vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1$} {\1 \2 \3 16084.5} 16]]
netedit::write [file join $root tests cases tune_loop_rt_short.spice] "* PLANTED FAULT (tests/tune/test_tune.tcl): tune_loop (same name: it replaces the cell) with the
* units of its test resistor Rt drawn 4.1 um long instead of 5.1 um: Rt is 20 % low, the loop locks
* gm 24 % high and needs a higher rail. At ss/0 C/1.71 V, the corner whose lock rail sits 10 mV
* under the 1.65 V the pass device leaves, the vl_lock row must fail.
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $tun {(?n)^(XR[pn][1-8] \S+ \S+ vss sky130_fd_pr__res_xhigh_po_0p69) l=5.1$} {\1 l=4.1} 16]]
puts "written: [join [lmap n {half_nmos_intL vcmc_gnd_int1 rail_open_int3} {format lpf3_$n.spice}] {, }], tune_loop_ro_open.spice, tune_loop_rt_fixed.spice, tune_loop_rt_short.spice"
