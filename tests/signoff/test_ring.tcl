#!/usr/bin/env tclsh
# Guard-ring gate (signoff/sky130/ring_check.tcl) on the cells of tests/cases/signoff_cells.tcl:
# closed rings of the right kind pass with their count; no ring, a ring with a gap and a ring of
# the wrong kind fail on the unguarded gates; -expect holds the ring count; bad input is loud.
#   tclsh tests/signoff/test_ring.tcl [CELLDIR]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells [expr {[llength $argv] ? [lindex $argv 0] : "build/tests/signoff/cells"}]
set tmp build/tests/signoff/ring
file delete -force $tmp
proc ring {cell args} { step ring_check -cell $cell -magdir $::cells -out $::tmp/$cell {*}$args }
proc rt {cell key} { tsv $::tmp/$cell/$cell.ring.tsv $key }

lassign [ring ring_n] rc out
result ring_nfet_closed_ptap_passes [expr {$rc == 0 && [rt ring_n rings] == 1 && [rt ring_n unguarded] == 0
    && [regexp {RING ring_n: 1 rings \(p 1 n 0 mv 0 mvn 0\), unguarded devices: 0} $out]}] "exit $rc: $out"
lassign [ring ring_n_none] rc out
result ring_removed_fails [expr {$rc == 1 && [rt ring_n_none unguarded] == 2 && [rt ring_n_none rings] == 0}] "exit $rc: $out"
lassign [ring ring_n_gap] rc out
result ring_gap_fails [expr {$rc == 1 && [rt ring_n_gap unguarded] == 2 && [rt ring_n_gap rings] == 0}] "exit $rc: $out"
lassign [ring ring_p] rc out
result ring_pfet_closed_ntap_passes [expr {$rc == 0 && [rt ring_p rings] == 1
    && [regexp {\(p 0 n 1 mv 0 mvn 0\), unguarded devices: 0} $out]}] "exit $rc: $out"
lassign [ring ring_v] rc out
result ring_native_closed_mv_ptap_passes [expr {$rc == 0 && [regexp {\(p 0 n 0 mv 1 mvn 0\), unguarded devices: 0} $out]}] "exit $rc: $out"
# the native nfet inside a closed 1.8 V p-tap ring: the wrong kind of ring
lassign [ring ring_v_lv] rc out
result ring_native_in_lv_ring_fails [expr {$rc == 1 && [rt ring_v_lv unguarded] == 2}] "exit $rc: $out"
# ring count against -expect: at the count passes, one above fails
lassign [ring ring_n -expect 1] rc out
result ring_expect_met_passes [expr {$rc == 0}] "exit $rc: $out"
lassign [ring ring_n -expect 2] rc out
result ring_expect_above_count_fails [expr {$rc == 1 && [rt ring_n unguarded] == 0 && [rt ring_n expected] == 2}] "exit $rc: $out"

# -outer 1 (a finished cell): the cell's outer p-tap ring around everything plus a local ring
lassign [ring ring_n_double -outer 1] rc out
result ring_outer_and_local_passes [expr {$rc == 0 && [rt ring_n_double rings] == 2 && [rt ring_n_double outer_ring] == 1
    && [regexp {outer guard ring closed} $out]}] "exit $rc: $out"
# the pfet in its closed n-tap ring, no p-tap ring around the cell: the outer ring is missing
lassign [ring ring_p -outer 1] rc out
result ring_outer_missing_fails [expr {$rc == 1 && [rt ring_p outer_ring] == 0 && [rt ring_p unguarded] == 0
    && [regexp {NO OUTER GUARD RING} $out]}] "exit $rc: $out"
# one ring only: it is the cell's ring, and the device inside has no local ring of its own
lassign [ring ring_n -outer 1] rc out
result ring_single_ring_is_not_local_fails [expr {$rc == 1 && [rt ring_n outer_ring] == 1 && [rt ring_n unguarded] == 2}] "exit $rc: $out"
# the outer ring alone does not guard the device: its local ring is missing
lassign [ring ring_n_outer -outer 1] rc out
result ring_local_missing_inside_outer_fails [expr {$rc == 1 && [rt ring_n_outer outer_ring] == 1 && [rt ring_n_outer unguarded] == 2}] "exit $rc: $out"
lassign [ring ring_n -outer yes] rc out
result ring_bad_outer_loud [expr {$rc == 2 && [regexp {not 0 or 1} $out]}] "exit $rc: $out"

# bad input
lassign [ring nocell] rc out
result ring_missing_cell_loud [expr {$rc == 2 && [regexp {cell 'nocell' not found} $out]}] "exit $rc: $out"
lassign [ring drc_w014] rc out
result ring_no_gate_loud [expr {$rc == 2 && [regexp {no transistor gate found} $out]}] "exit $rc: $out"
lassign [ring ring_n -expect many] rc out
result ring_bad_expect_loud [expr {$rc == 2 && [regexp {not an integer} $out]}] "exit $rc: $out"
lassign [without_pdk ring ring_n] rc out
result ring_unset_pdk_root_loud [expr {$rc == 2 && [regexp {PDK_ROOT is not set} $out]}] "exit $rc: $out"
exit [expr {$fails > 0}]
