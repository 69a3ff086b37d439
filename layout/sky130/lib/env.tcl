# Inputs of a Magic drawing script, from the environment (Magic's batch mode has no argv):
#   UTGMC_SCH   schematic netlist the sizes come from
#   UTGMC_OUT   folder the .mag files are written to (build/...)
#   UTGMC_FAULT planted fault name, empty for the clean cell
namespace eval utgmc {}
proc utgmc::env {} {
    foreach v {UTGMC_SCH UTGMC_OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            puts stderr "ERROR: $v is not set (run the drawing through layout/sky130/draw.tcl)"
            quit -noprompt
        }
    }
    set fault [expr {[info exists ::env(UTGMC_FAULT)] ? $::env(UTGMC_FAULT) : ""}]
    # the planted faults the drawing scripts know (mk/layout.mk says what each must make fail)
    if {$fault ni {"" spacing vcmc_gnd vl_open nmos_wide no_ring}} {
        error "unknown planted fault '$fault' (spacing vcmc_gnd vl_open nmos_wide no_ring)"
    }
    return [list $::env(UTGMC_SCH) $::env(UTGMC_OUT) $fault]
}
