#!/usr/bin/env tclsh
# Layout to netlist: extraction (extract.tcl) and LVS of the drawn test cells against their
# schematic, the flat copy (flatten.tcl) and the parasitic netlists (pex.tcl, R+C and C only)
# with their pin order and device classes; bad input is a loud error.
#   tclsh tests/signoff/test_extract_pex.tcl [CELLDIR]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells [expr {[llength $argv] ? [lindex $argv 0] : "build/tests/signoff/cells"}]
set tmp build/tests/signoff/extract
file delete -force $tmp
set sch tests/cases/signoff_ring_n.spice

# --- extraction and LVS of ring_n (nfet_01v8_lvt, 2 fingers of w 1): one line per finger
lassign [step extract -cell ring_n -magdir $cells -out $tmp/ring_n] rc out
set net [readf $tmp/ring_n/ring_n_lvs.spice]
result extract_writes_fingers [expr {$rc == 0 && [regexp -all -line {^X\d+ .*sky130_fd_pr__nfet_01v8_lvt .* w=1 l=0\.5$} $net] == 2
    && [regexp -line {^\.subckt ring_n d g s b$} $net]}] "exit $rc: $out"
lassign [step lvs -cell ring_n -layout $tmp/ring_n/ring_n_lvs.spice -schematic $sch -out $tmp/ring_n] rc out
result lvs_drawn_cell_passes [expr {$rc == 0 && [tsv $tmp/ring_n/ring_n.lvs.tsv verdict] eq "PASS"}] "exit $rc: $out"
# the native nfet survives a fresh extraction (it vanished in a session that had run the
# generators or a drc(full) check)
lassign [step extract -cell ring_v -magdir $cells -out $tmp/ring_v] rc out
result extract_keeps_native [expr {$rc == 0
    && [regexp -all -line {^X\d+ .*sky130_fd_pr__nfet_03v3_nvt .* w=1 l=0\.5$} [readf $tmp/ring_v/ring_v_lvs.spice]] == 2}] "exit $rc: $out"
# drain shorted to source in met1: Magic's warning is kept, LVS fails on the pins
lassign [step extract -cell ring_n_short -magdir $cells -out $tmp/ring_n_short] rc out
set warn [readf $tmp/ring_n_short/ring_n_short.extract.txt]
result extract_keeps_short_warning [expr {$rc == 0 && [regexp {Ports "s" and "d" are electrically shorted} $warn]}] "exit $rc: $out / $warn"
set sch_short $tmp/ring_n_short.spice
writef $sch_short [string map {"subckt ring_n " "subckt ring_n_short "} [readf $sch]]
lassign [step lvs -cell ring_n_short -layout $tmp/ring_n_short/ring_n_short_lvs.spice -schematic $sch_short -out $tmp/ring_n_short] rc out
result lvs_drawn_short_fails [expr {$rc == 1 && [tsv $tmp/ring_n_short/ring_n_short.lvs.tsv pin_mismatch] == 1}] "exit $rc: $out"
lassign [step extract -cell nocell -magdir $cells -out $tmp/nocell] rc out
result extract_missing_cell_loud [expr {$rc == 2 && [regexp {cell 'nocell' not found} $out]}] "exit $rc: $out"
lassign [without_pdk step extract -cell ring_n -magdir $cells -out $tmp/nopdk] rc out
result extract_unset_pdk_root_loud [expr {$rc == 2 && [regexp {PDK_ROOT is not set} $out]}] "exit $rc: $out"
# a cell without devices: no netlist worth the name
lassign [step extract -cell drc_w014 -magdir $cells -out $tmp/nodev] rc out
result extract_no_device_loud [expr {$rc == 2 && [regexp {holds no kit device|has no \.subckt drc_w014} $out]}] "exit $rc: $out"

# --- parasitics of the flat copy
set o $tmp/pex
lassign [step pex -cell ring_n -magdir $cells -out $o -schematic $sch] rc out
result pex_needs_flat_copy_loud [expr {$rc == 2 && [regexp {run signoff/sky130/flatten.tcl first} $out]}] "exit $rc: $out"
lassign [step flatten -cell ring_n -magdir $cells -out $o] rc out
set flat [readf $o/ring_n_flat.mag]
result flatten_writes_flat_cell [expr {$rc == 0 && ![regexp -line {^use } $flat] && [regexp -all -line {^port } $flat] == 4}] "exit $rc: $out"
lassign [step flatten -cell nocell -magdir $cells -out $o] rc out
result flatten_missing_cell_loud [expr {$rc == 2 && [regexp {cell 'nocell' not found} $out]}] "exit $rc: $out"
lassign [without_pdk step flatten -cell ring_n -magdir $cells -out $tmp/flat_nopdk] rc out
result flatten_unset_pdk_root_loud [expr {$rc == 2 && [regexp {PDK_ROOT is not set} $out]}] "exit $rc: $out"

lassign [step pex -cell ring_n -magdir $cells -out $o -schematic $sch] rc out
set net [readf $o/ring_n_pex.spice]
result pex_rc_passes [expr {$rc == 0 && [regexp -line {^\.subckt ring_n d g s b$} $net]
    && [tsv $o/ring_n.pex.tsv parasitic_r] > 0 && [tsv $o/ring_n.pex.tsv parasitic_c] > 0
    && [regexp -all -line {^X\d+ .*sky130_fd_pr__nfet_01v8_lvt} $net] == 2}] "exit $rc: $out"
lassign [step pex -cell ring_n -magdir $cells -out $o -schematic $sch -conly] rc out
result pex_c_only_passes [expr {$rc == 0 && [regexp -line {^\.subckt ring_n d g s b$} [readf $o/ring_n_pexc.spice]]
    && [tsv $o/ring_n.pexc.tsv parasitic_r] == 0 && [tsv $o/ring_n.pexc.tsv parasitic_c] > 0}] "exit $rc: $out"
# pins: another order of the same names is written in the given order; another name fails
lassign [step pex -cell ring_n -magdir $cells -out $o -schematic $sch -conly -pins "b d g s"] rc out
result pex_pin_order_rewritten [expr {$rc == 0 && [regexp -line {^\.subckt ring_n b d g s$} [readf $o/ring_n_pexc.spice]]
    && [regexp {rewritten from \{d g s b\} to \{b d g s\}} [tsv $o/ring_n.pexc.tsv pin_order]]}] "exit $rc: $out"
lassign [step pex -cell ring_n -magdir $cells -out $o -schematic $sch -conly -pins "d g s b vdd"] rc out
result pex_pin_missing_loud [expr {$rc == 2 && [regexp {pins of .* differ from the schematic's} $out]
    && ![file exists $o/ring_n_pexc.spice] && [file exists $o/ring_n_pexc.spice.bad]}] "exit $rc: $out"
# a class of the schematic missing from the parasitic netlist
set sch_extra $tmp/ring_n_extra.spice
writef $sch_extra [string map {".ends" "XV1 d g s b sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 m=2\n.ends"} [readf $sch]]
lassign [step pex -cell ring_n -magdir $cells -out $o -schematic $sch_extra -conly] rc out
result pex_missing_class_fails [expr {$rc == 1 && [regexp {nfet_03v3_nvt missing from the layout} $out]}] "exit $rc: $out"
lassign [without_pdk step pex -cell ring_n -magdir $cells -out $o -schematic $sch] rc out
result pex_unset_pdk_root_loud [expr {$rc == 2 && [regexp {PDK_ROOT is not set} $out]}] "exit $rc: $out"
lassign [step pex -cell ring_n -magdir $cells -out $o -schematic $tmp/none.spice] rc out
result pex_missing_schematic_loud [expr {$rc == 2 && [regexp {schematic not found} $out]}] "exit $rc: $out"
exit [expr {$fails > 0}]
