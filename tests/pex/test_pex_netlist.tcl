#!/usr/bin/env tclsh
# The admission of an extracted gm_unit to the unit benches (tcl/pex_netlist.tcl), on netlists
# written here from the schematic in the per-finger form an extraction takes (tcl/pex_standin.tcl,
# no simulation): the clean one is admitted; each planted fault must be refused for its reason
# (the benches connect by pin position and take um without suffix, so each would simulate wrong
# without an error).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set tmp [file join build tests pex_netlist]
file delete -force $tmp
file mkdir $tmp
set fails 0
proc result {name ok why} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: [string map {\n { | }} $why]"; incr ::fails }
}
proc admit {net} {
    set rc [catch {exec tclsh tcl/pex_netlist.tcl $net [file rootname $net].stamp 2>@1} out]
    return [list $rc $out]
}
set base [file join $tmp clean.spice]
exec tclsh tcl/pex_standin.tcl $base
set f [open $base]; set text [read $f]; close $f
lassign [admit $base] rc out
result netlist_clean_admitted [expr {$rc == 0 && [regexp {pins and widths match} $out]}] "exit $rc: $out"

# planted: name, regexp -> replacement on the clean text (first match), the reason expected
set cases {
    pins_swapped   {subckt gm_unit inp inn}         {subckt gm_unit inn inp}   {order matters}
    finger_lost    {\nX[^\n]*nfet_03v3_nvt[^\n]*}   {}                         {nfet_03v3_nvt l=0.6 total width}
    ideal_element  {\n\.ends gm_unit}               "\nEx outp 0 inp inn 1\n.ends gm_unit" {only kit devices, R and C}
    unit_suffix    {( w=)([0-9.]+)( )}              {\1\2u\3}                  {not a plain number}
    not_kit        {sky130_fd_pr__pfet_01v8_lvt}    {nokit_pfet}               {not a kit device}
    second_subckt  {\n\.ends gm_unit}               "\n.ends gm_unit\n.subckt gm_unit a b\n.ends gm_unit" {2 subckt gm_unit}
}
foreach {name re sub why} $cases {
    set t $text
    if {![regsub -- $re $t $sub t]} { result netlist_${name}_planted 0 "pattern '$re' not found in the clean netlist"; continue }
    set net [file join $tmp $name.spice]
    set f [open $net w]; puts -nonewline $f $t; close $f
    lassign [admit $net] rc out
    result netlist_${name}_refused [expr {$rc != 0 && [string first $why $out] >= 0}] "exit $rc: $out"
}
exit [expr {$fails > 0}]
