#!/usr/bin/env tclsh
# Planted layout faults of gm_unit (build/layout/sky130/fault_<name>/, drawn by mk/layout.mk from
# the clean scripts): each must make its named check fail for the named reason.
#   spacing    DRC: met3.2 error boxes
#   vcmc_gnd   LVS: pin matching fails (vcmc and gnd become one net)
#   vl_open    LVS: the netlists do not match (vl is two nets)
#   nmos_wide  LVS: netgen matches the topology but reports a property error on W of the native
#   no_ring    ring check: no outer guard ring
#   tclsh tests/signoff/test_gm_unit_faults.tcl LAYOUT_DIR OUT_DIR
source [file join [file dirname [file normalize [info script]]] lib.tcl]
lassign $argv lay out
if {$lay eq "" || $out eq ""} { puts stderr "usage: test_gm_unit_faults.tcl LAYOUT_DIR OUT_DIR"; exit 2 }
file delete -force $out
set sch cells/sky130/gm_unit.spice
proc lvs {f} {
    global lay out sch
    set d $out/$f
    lassign [step extract -cell gm_unit -magdir $lay/fault_$f -out $d] rc o
    if {$rc != 0} { return [list $rc $o ""] }
    lassign [step lvs -cell gm_unit -layout $d/gm_unit_lvs.spice -schematic $sch -out $d] rc o
    return [list $rc $o [readf $d/gm_unit.lvs.out]]
}

lassign [step drc -cell gm_unit -magdir $lay/fault_spacing -out $out/spacing] rc o
result fault_spacing_drc_fails [expr {$rc == 1 && [tsv $out/spacing/gm_unit.drc.tsv total] > 0
    && [regexp {met3\.2} [readf $out/spacing/gm_unit.drc.tsv]]}] "exit $rc: $o"

lassign [lvs vcmc_gnd] rc o t
result fault_vcmc_gnd_lvs_fails [expr {$rc == 1 && [regexp {failed pin matching} $t]}] "exit $rc: $o"

lassign [lvs vl_open] rc o t
result fault_vl_open_lvs_fails [expr {$rc == 1 && [regexp {do not match|failed pin matching} $t]}] "exit $rc: $o"

lassign [lvs nmos_wide] rc o t
result fault_nmos_wide_property_error [expr {$rc == 1 && [regexp {Circuits match uniquely} $t]
    && [regexp {Property errors were found} $t] && [regexp {nfet_03v3_nvt} $o]}] "exit $rc: $o"

lassign [step ring_check -cell gm_unit -magdir $lay/fault_no_ring -out $out/no_ring -outer 1] rc o
result fault_no_ring_ring_check_fails [expr {$rc == 1 && [tsv $out/no_ring/gm_unit.ring.tsv outer_ring] == 0
    && [regexp {NO OUTER GUARD RING} $o]}] "exit $rc: $o"

# the clean checks of a fault's neighbours still pass: the faults are what fails, not the flow
lassign [step drc -cell gm_unit -magdir $lay/fault_no_ring -out $out/no_ring_drc] rc o
result fault_no_ring_drc_still_clean [expr {$rc == 0}] "exit $rc: $o"
exit [expr {$fails > 0}]
