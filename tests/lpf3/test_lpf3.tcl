#!/usr/bin/env tclsh
# Filter block tests (CI, short form): every row of tcl/check_lpf3.tcl at the CI corners and over
# the short Monte Carlo; the capacitor plan realised by the netlist; each planted fault makes its
# check fail (the test passes only if it does) and is a current copy of the cells it plants into.
# usage: test_lpf3.tcl SHORTDIR "CORNERS" MCDIR BUILD
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
lassign $argv sdir corners mcdir build
set fails 0
proc pass {n} { puts "PASS $n" }
proc fail {n why} { puts "FAIL $n: $why"; incr ::fails }

# 1. the rows at the CI corners and over the MC draws
catch {exec tclsh tcl/check_lpf3.tcl -dir $sdir -corners $corners -mc $mcdir} out
# the checker's table, indented so that its own PASS/FAIL lines are not counted twice
foreach l [split $out \n] { puts "  | $l" }
set seen 0
foreach l [split $out \n] {
    if {[regexp {^PASS (\S+)$} $l -> id]} { pass lpf3_$id; incr seen }
    if {[regexp {^FAIL ([^:]+): (.*)$} $l -> id why]} { fail lpf3_$id $why; incr seen }
}
if {$seen < 9} { fail lpf3_rows "only $seen rows reported by check_lpf3.tcl" }

# 2. the capacitor plan (node parasitics measured at tt) is what the netlist draws
if {[catch {exec tclsh tcl/cap_plan.tcl [file join $build filter cap_plan] -check} out]} {
    fail lpf3_cap_plan [lindex [split $out \n] end]
} else { pass lpf3_cap_plan }

# 3. planted faults: fault, the corners it runs at, the row that must fail at one of them at least.
#    half_nmos_intL: the current-fed local rail restores the weak cells' current, so at tt their
#    in-situ gm is only 2.6 % low; at ss_0_1v71 the pass device is a switch (triode) and the rail
#    cannot rise: the in-situ gm row (gm_locked) is the check that sees the weakened cells. The
#    issue also names the ripple row for this fault: that is held as a separate test, listed open
#    in tests/known_open.tsv with its measured figures.
proc fault_check {name fault corners row} {
    set d [file join $::build sky130_lpf3_fault_$fault]
    catch {exec tclsh tcl/check_lpf3.tcl -dir $d -corners $corners} out
    if {[regexp -line "^$row .*$" $out line] == 0} { fail $name "no $row row in the check of $d"; return }
    if {[regexp -line "^FAIL $row: (.*)$" $out -> why]} { pass $name; puts "   ($row fails as it must: $why)"; return }
    if {[regexp -line "^PASS $row$" $out]} {
        # the row's figures, corner by corner, are on the line after the row
        set i [lsearch -exact [split $out \n] $line]
        set v [string trim [lindex [split $out \n] [expr {$i + 1}]]]
        fail $name "the $row row still passes with the fault planted ([string trim $line]; per corner: $v)"
        return
    }
    fail $name "the $row row of the check of $d has no verdict"
}
fault_check lpf3_fault_half_nmos_intL        half_nmos_intL $corners   gm_locked
fault_check lpf3_fault_half_nmos_intL_ripple half_nmos_intL $corners   ripple
fault_check lpf3_fault_vcmc_gnd_int1         vcmc_gnd_int1  tt_27_1v80 cm_err
fault_check lpf3_fault_rail_open_int3        rail_open_int3 tt_27_1v80 fc
fault_check lpf3_fault_tune_ro_open          tune_ro_open   tt_27_1v80 settle

# 4. the fault copies are current: each differs from the cells it copies only in the planted lines
proc body {file name} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp "(?w)^\\.subckt $name .*?^\\.ends $name\\s*$" $t b]} { return "" }
    return [split [string trim $b] \n]
}
proc ndiff {a b} {
    if {[llength $a] != [llength $b]} { return 999 }
    set n 0; foreach x $a y $b { if {$x ne $y} { incr n } }; return $n
}
set cells [file join $root cells sky130]
foreach {case checks} {
    lpf3_half_nmos_intL.spice {lpf3_elliptic lpf3_elliptic 1 integrator_half_nmos integrator 4 gm_unit_half_nmos gm_unit 4}
    lpf3_vcmc_gnd_int1.spice  {lpf3_elliptic lpf3_elliptic 1 integrator_vcmc_gnd integrator 5}
    lpf3_rail_open_int3.spice {lpf3_elliptic lpf3_elliptic 1 integrator_rail_open integrator 3}
    tune_loop_ro_open.spice   {tune_loop tune_loop 1}} {
    set ok 1
    foreach {copy orig n} $checks {
        set a [body tests/cases/$case $copy]; set b [body [file join $cells $orig.spice] $orig]
        set d [ndiff $a $b]
        if {![llength $a] || $d != $n} { set ok 0; fail "lpf3_case_current_[file rootname $case]" "$copy differs from $orig in $d lines, $n expected (regenerate the copy)" }
    }
    if {$ok} { pass "lpf3_case_current_[file rootname $case]" }
}
exit [expr {$fails > 0}]
