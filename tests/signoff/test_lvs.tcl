#!/usr/bin/env tclsh
# LVS gate (signoff/sky130/lvs.tcl) and the device-class count (devclass.tcl) on netlists:
# tests/cases/signoff_lvs_sch.spice (schematic) and signoff_lvs_lay.spice (its layout view as
# ext2spice writes it); the faulty layout views are written here from the good one by command.
# Property cases sit at 1.1 and 0.9 times netgen's tolerance of the kit setup, read from the
# setup file as the gate reads it.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $SO lib devcount.tcl]
set tmp build/tests/signoff/lvs
file delete -force $tmp
file mkdir $tmp
set sch tests/cases/signoff_lvs_sch.spice
set lay tests/cases/signoff_lvs_lay.spice
set setup [file join $pdk sky130A libs.tech netgen sky130A_setup.tcl]
set laytext [readf $lay]

# a copy of the layout view with lines of .subckt lvsc edited: MAP is a list of {regexp subst}
proc variant {name map {text ""}} {
    if {$text eq ""} { set text $::laytext }
    set out {}; set in 0
    foreach l [split $text \n] {
        if {[regexp {^\.subckt lvsc} $l]} { set in 1 } elseif {[regexp {^\.ends} $l]} { set in 0 }
        if {$in} { foreach {re sub} $map { regsub -- $re $l $sub l } }
        if {$l ne "DROP"} { lappend out $l }
    }
    set f $::tmp/$name.spice
    writef $f [join $out \n]
    return $f
}
proc lvs {name layout {schem ""}} {
    if {$schem eq ""} { set schem $::sch }
    step lvs -cell lvsc -layout $layout -schematic $schem -out $::tmp/$name
}
proc field {name key} { tsv $::tmp/$name/lvsc.lvs.tsv $key }

set tol [dev::tolerances $setup]
set tw [dict get $tol sky130_fd_pr__nfet_01v8 w]
set tl [dict get $tol sky130_fd_pr__nfet_01v8 l]
puts "    | netgen tolerance of sky130_fd_pr__nfet_01v8 in $setup: w $tw, l $tl (relative, to the mean of the two values)"
result lvs_tolerance_read [expr {$tw > 0 && $tl > 0}] "w '$tw' l '$tl'"

# the good pair
lassign [lvs good $lay] rc out
result lvs_good_pair_passes [expr {$rc == 0 && [field good verdict] eq "PASS"}] "exit $rc: $out"

# W of the one-finger nfet_01v8 (X4, w 2) 1.1 x tolerance wider: netgen's property error (the class
# total moves as much and fails too); 0.9 x tolerance passes
foreach {case k} {past 1.1 inside 0.9} {
    set w [format %.6g [expr {2 * (1 + $k * $tw)}]]
    set f [variant w_$case [list {^(X4 .*) w=2 } "\\1 w=$w "]]
    lassign [lvs w_$case $f] rc out
    set rep [readf $tmp/w_$case/lvsc.lvs.out]
    if {$case eq "past"} {
        result lvs_w_past_tolerance_fails [expr {$rc == 1 && [field w_$case verdict] eq "FAIL"
            && [regexp {property errors: .*nfet_01v8.* w circuit1: 2\.022} [field w_$case reason]]}] "w=$w exit $rc: $out"
    } else {
        result lvs_w_inside_tolerance_passes [expr {$rc == 0 && [field w_$case verdict] eq "PASS"}] "w=$w exit $rc: $out"
    }
}
# L of X4 (0.5): the class count holds W only, so netgen's report alone decides. Past the
# tolerance netgen still ends "Final result: Circuits match uniquely." and adds "Property errors
# were found.": the gate must fail on the phrase.
foreach {case k} {past 1.1 inside 0.9} {
    set l [format %.6g [expr {0.5 * (1 + $k * $tl)}]]
    set f [variant l_$case [list {^(X4 .*) l=0\.5$} "\\1 l=$l"]]
    lassign [lvs l_$case $f] rc out
    set rep [readf $tmp/l_$case/lvsc.lvs.out]
    if {$case eq "past"} {
        result lvs_property_error_with_match_line_fails [expr {$rc == 1 && [field l_$case verdict] eq "FAIL"
            && [regexp {Final result: Circuits match uniquely\.\nProperty errors were found\.} $rep]
            && [field l_$case netgen_final] eq "Circuits match uniquely."
            && [regexp {^property errors: .* l circuit1: 0\.50} [field l_$case reason]]
            && ![regexp {classes:} [field l_$case reason]]}] "l=$l exit $rc: $out"
    } else {
        result lvs_l_inside_tolerance_passes [expr {$rc == 0 && [field l_$case verdict] eq "PASS"}] "l=$l exit $rc: $out"
    }
}

# the native nfet dropped from the layout view (what extraction did silently in one session):
# the class count names it; netgen given a pair without it on both sides matches, the class count
# against the real schematic still fails
set nonat [variant no_native {{^X[23] .*nfet_03v3_nvt.*$} DROP}]
lassign [lvs no_native $nonat] rc out
result lvs_native_dropped_fails_classes [expr {$rc == 1
    && [regexp {classes: sky130_fd_pr__nfet_03v3_nvt missing from the layout} [field no_native reason]]}] "exit $rc: $out"
set schnonat $tmp/sch_no_native.spice
writef $schnonat [regsub -line -all {^XM3 .*$} [readf $sch] ""]
lassign [lvs no_native_both $nonat $schnonat] rc out
set netgen_blind [expr {$rc == 0 && [field no_native_both netgen_final] eq "Circuits match uniquely."}]
lassign [step devclass -cell lvsc -layout $nonat -schematic $sch -out $tmp/no_native_class] rc2 out2
result lvs_native_dropped_netgen_blind_classes_not [expr {$netgen_blind && $rc2 == 1
    && [regexp {sky130_fd_pr__nfet_03v3_nvt missing from the layout} $out2]}] "netgen pair: $out; class check: exit $rc2: $out2"
# the xhigh_po resistor dropped likewise
set nores [variant no_res {{^X5 .*res_xhigh_po.*$} DROP}]
lassign [lvs no_res $nores] rc out
result lvs_xhigh_po_dropped_fails_classes [expr {$rc == 1
    && [regexp {classes: sky130_fd_pr__res_xhigh_po_0p35 missing from the layout} [field no_res reason]]}] "exit $rc: $out"
# the two native fingers (w 1, m 2 in the schematic) drawn as one finger of w 2: netgen adds
# parallel widths and matches; the gate count (and the nvt's Vth, which follows the finger w) differs
set one [variant one_finger {{^X3 .*nfet_03v3_nvt.*$} DROP {^(X2 .*) w=1 } {\1 w=2 }}]
lassign [lvs one_finger $one] rc out
result lvs_native_finger_count_fails [expr {$rc == 1 && [field one_finger netgen_final] eq "Circuits match uniquely."
    && [regexp {classes: sky130_fd_pr__nfet_03v3_nvt gates differ \(schematic 2 gates, layout 1\)} [field one_finger reason]]}] "exit $rc: $out"

# pins: inp and out swapped in the layout (same topology, wrong names) and a mid-out short
# (Magic then drops the shorted pin from the .subckt line)
set swap [variant swap {{ inp } { TMP } { out } { inp } { TMP } { out }}]
lassign [lvs swap $swap] rc out
result lvs_pin_swap_fails [expr {$rc == 1 && [regexp {netgen: Top level cell failed pin matching} [field swap reason]]
    && [field swap pin_mismatch] == 1}] "exit $rc: $out"
set short [variant short {{^\.subckt lvsc inp out mid vdd vss} {.subckt lvsc inp out vdd vss} { mid } { out }}]
lassign [lvs short $short] rc out
result lvs_short_fails [expr {$rc == 1 && [field short pin_mismatch] == 1 && [field short verdict] eq "FAIL"}] "exit $rc: $out"

# bad input
lassign [lvs nosch $lay $tmp/none.spice] rc out
result lvs_missing_schematic_loud [expr {$rc == 2 && [regexp {schematic not found} $out]}] "exit $rc: $out"
lassign [lvs nolay $tmp/none.spice] rc out
result lvs_missing_layout_loud [expr {$rc == 2 && [regexp {layout netlist not found} $out]}] "exit $rc: $out"
lassign [step lvs -cell nocell -layout $lay -schematic $sch -out $tmp/nocell] rc out
result lvs_cell_not_in_netlist_loud [expr {$rc == 2 && [regexp {has no \.subckt nocell} $out]}] "exit $rc: $out"
set bad $tmp/unknown_ref.spice
writef $bad [string map {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvx} [readf $sch]]
lassign [lvs unknown_ref $lay $bad] rc out
result lvs_unresolved_instance_loud [expr {$rc == 2 && [regexp {neither a \.subckt of the file nor a kit device} $out]}] "exit $rc: $out"
lassign [without_pdk lvs nopdk $lay] rc out
result lvs_unset_pdk_root_loud [expr {$rc == 2 && [regexp {PDK_ROOT is not set} $out]}] "exit $rc: $out"
set path $env(PATH); set env(PATH) /nonexistent
lassign [run [info nameofexecutable] $SO/lvs.tcl -cell lvsc -layout $lay -schematic $sch -out $tmp/notool] rc out
set env(PATH) $path
result lvs_missing_netgen_loud [expr {$rc == 2 && [regexp {tool 'netgen' not found} $out]}] "exit $rc: $out"
exit [expr {$fails > 0}]
