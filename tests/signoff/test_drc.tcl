#!/usr/bin/env tclsh
# DRC gate (signoff/sky130/drc.tcl) on the cells of tests/cases/signoff_cells.tcl: each rule case
# just past its limit fails with its exact box count, just inside passes with 0; errors in
# subcells and between hierarchy levels are counted; bad input is a loud error (exit 2).
#   tclsh tests/signoff/test_drc.tcl [CELLDIR]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells [expr {[llength $argv] ? [lindex $argv 0] : "build/tests/signoff/cells"}]
set tmp build/tests/signoff/drc
file delete -force $tmp

proc drc {cell} { step drc -cell $cell -magdir $::cells -out $::tmp/$cell }
proc total {cell} { tsv $::tmp/$cell/$cell.drc.tsv total }

# met1.1 (width >= 0.14 um): a 0.13 um strip is one error box, flagged past its edge (outside the
# cell's bounding box: the check area is grown for it)
lassign [drc drc_w013] rc out
result drc_width_013_fails_one_box [expr {$rc == 1 && [total drc_w013] == 1 && [tsv $tmp/drc_w013/drc_w013.drc.tsv met1.1] == 1
    && [regexp {DRC drc_w013: 1 error boxes \(limit 0\)} $out]}] "exit $rc, total '[total drc_w013]': $out"
lassign [drc drc_w014] rc out
result drc_width_014_passes [expr {$rc == 0 && [total drc_w014] == 0}] "exit $rc: $out"
# met1.2 (spacing >= 0.14 um): a 0.13 um gap is flagged once along each facing edge: 2 boxes
lassign [drc drc_s013] rc out
set txt [readf $tmp/drc_s013/drc_s013.drc.txt]
result drc_spacing_013_fails_two_boxes [expr {$rc == 1 && [total drc_s013] == 2 && [tsv $tmp/drc_s013/drc_s013.drc.tsv met1.2] == 2
    && [regexp {met1\.2\t0\.990 0\.000 1\.000 1\.000} $txt] && [regexp {met1\.2\t1\.130 0\.000 1\.140 1\.000} $txt]}] \
    "exit $rc, total '[total drc_s013]': $out / $txt"
lassign [drc drc_s014] rc out
result drc_spacing_014_passes [expr {$rc == 0 && [total drc_s014] == 0}] "exit $rc: $out"
# hierarchy: the subcells' own errors and the parent-to-subcell gap (0.13 um at x 0.13-0.26)
lassign [drc drc_hier] rc out
set txt [readf $tmp/drc_hier/drc_hier.drc.txt]
result drc_hierarchy_counted [expr {$rc == 1 && [total drc_hier] >= 4
    && [regexp {met1\.1\t0\.130 } $txt] && [regexp {met1\.2\t0\.260 } $txt] && [regexp {met1\.2\t6\.130 } $txt]}] \
    "exit $rc, total '[total drc_hier]': $txt"
# cells with generated devices and hand-drawn rings are clean
foreach c {ring_n ring_p ring_v} {
    lassign [drc $c] rc out
    result drc_clean_device_cell_$c [expr {$rc == 0 && [total $c] == 0}] "exit $rc: $out"
}

# bad input
lassign [step drc -cell nocell -magdir $cells -out $tmp/nocell] rc out
result drc_missing_cell_loud [expr {$rc == 2 && [regexp {cell 'nocell' not found} $out]}] "exit $rc: $out"
lassign [step drc -cell drc_w013 -magdir $tmp/nodir -out $tmp/nodir_out] rc out
result drc_missing_folder_loud [expr {$rc == 2 && [regexp {layout folder not found} $out]}] "exit $rc: $out"
lassign [without_pdk step drc -cell drc_w013 -magdir $cells -out $tmp/nopdk] rc out
result drc_unset_pdk_root_loud [expr {$rc == 2 && [regexp {PDK_ROOT is not set} $out]}] "exit $rc: $out"
set env(PDK_ROOT) [file join $tmp nokit]
lassign [step drc -cell drc_w013 -magdir $cells -out $tmp/nokit] rc out
set env(PDK_ROOT) $::pdk
result drc_missing_kit_loud [expr {$rc == 2 && [regexp {sky130A kit file not found} $out]}] "exit $rc: $out"
set path $env(PATH); set env(PATH) /nonexistent
lassign [run [info nameofexecutable] $SO/drc.tcl -cell drc_w013 -magdir $cells -out $tmp/notool] rc out
set env(PATH) $path
result drc_missing_magic_loud [expr {$rc == 2 && [regexp {tool 'magic' not found} $out]}] "exit $rc: $out"
# a subcell that cannot be read: Magic leaves it out and goes on; the step must not
file mkdir $tmp/partial
file copy -force $cells/drc_hier.mag $cells/drc_s013.mag $tmp/partial
lassign [step drc -cell drc_hier -magdir $tmp/partial -out $tmp/partial_out] rc out
result drc_unreadable_subcell_loud [expr {$rc == 2 && [regexp {subcell 'drc_w013' could not be read} $out]}] "exit $rc: $out"
exit [expr {$fails > 0}]
