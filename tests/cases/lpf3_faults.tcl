#!/usr/bin/env tclsh
# Write the filter's planted-fault netlists (tests/cases/lpf3_<fault>.spice) from the current cells,
# by command: each is lpf3_elliptic with one integrator replaced by a renamed copy carrying the
# fault. tests/lpf3/test_lpf3.tcl checks that every copy differs from its cell only in the planted
# lines; rerun this after a change of lpf3_elliptic, integrator or gm_unit.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
proc body {name} {
    global root
    set f [open [file join $root cells sky130 $name.spice]]; set t [read $f]; close $f
    if {![regexp "(?w)^\\.subckt $name .*?^\\.ends $name\\s*$" $t b]} { error "no subckt $name" }
    return $b
}
# rename subckt NAME to NEW in text B
proc rename {b name new} { string map [list ".subckt $name " ".subckt $new " ".ends $name" ".ends $new"] $b }
# replace exactly N occurrences of FROM by TO (else stop: the cell changed under the fault)
proc plant {b from to n} {
    set c [regsub -all -- $from $b $to out]
    if {$c != $n} { error "expected $n matches of '$from', found $c" }
    return $out
}
proc write {name header parts} {
    global root
    set f [open [file join $root tests cases lpf3_$name.spice] w]
    puts $f $header; puts $f [join $parts \n]; close $f
}
set lpf [body lpf3_elliptic]; set int [body integrator]; set gmu [body gm_unit]

write half_nmos_intL "* PLANTED FAULT (tests/lpf3/test_lpf3.tcl): lpf3_elliptic with the input NMOS M2/M6 at half width
* (8 um, 8 fingers) in both gm_units of integrator L only (the gyrator's inductor node), run at the
* three CI corners. The in-situ gm row must fail (at ss_0_1v71, where the pass device is a switch
* and the rail cannot make up the weak cells' current). The issue also asks the ripple row to fail;
* it does not (0.17..0.29 dB): listed open in tests/known_open.tsv (#5).
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $lpf {(?n)^(XiL .*) integrator (nu=)} {\1 integrator_half_nmos \2} 1] \
    [plant [rename $int integrator integrator_half_nmos] {(?n) gm_unit$} { gm_unit_half_nmos} 2] \
    [plant [rename $gmu gm_unit gm_unit_half_nmos] {nfet_03v3_nvt w=16 l=0.6 nf=16} {nfet_03v3_nvt w=8 l=0.6 nf=8} 2]]

write vcmc_gnd_int1 "* PLANTED FAULT (tests/lpf3/test_lpf3.tcl): lpf3_elliptic with integrator 1's CM control net vcmc
* (the gates of its cells' CM devices, driven by its cm_fb) shorted to ground: the output CM check
* (cm_err over the ladder nodes) must fail.
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $lpf {(?n)^(Xi1 .*) integrator (nu=)} {\1 integrator_vcmc_gnd \2} 1] \
    [plant [rename $int integrator integrator_vcmc_gnd] {\mvcmc\M} {vss} 3]]

write rail_open_int3 "* PLANTED FAULT (tests/lpf3/test_lpf3.tcl): lpf3_elliptic with integrator 3's tuning rail opened:
* its pfet pass device drives a dangling node instead of the local rail vl, so the rail is held only
* by its decoupling capacitor and the cells' leakage. The fc check must fail.
* Written by tests/cases/lpf3_faults.tcl from the cells." [list \
    [plant $lpf {(?n)^(Xi3 .*) integrator (nu=)} {\1 integrator_rail_open \2} 1] \
    [plant [rename $int integrator integrator_rail_open] {(?n)^XP   vl } {XP   vl_open } 1]]
puts "written: [join [lmap n {half_nmos_intL vcmc_gnd_int1 rail_open_int3} {format lpf3_$n.spice}] {, }]"
