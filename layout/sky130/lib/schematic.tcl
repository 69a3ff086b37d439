# Device sizes of a cell, read from its schematic netlist (cells/sky130/<cell>.spice), so that the
# layout takes its finger counts, finger widths and lengths from the same lines that the
# simulations use: a resized cell is a rerun of the drawing script, never a second copy of sizes.
# The netlist is read by the sign-off's own reader (signoff/sky130/lib/devcount.tcl), the one that
# counts the device classes for LVS.
#   schematic::devices FILE CELL -> dict name (lower case) -> {model M w W l L fingers N fw FW} (um)
# Finger width FW: W/nf for nf > 1 (ngbehavior=hsa: W is the total width), W when the line gives
# m (one finger a multiple). N = nf * m. A line with nf and m both above 1, a non-kit model or a
# missing w/l is an error: the drawing must not guess.
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] \
            signoff sky130 lib devcount.tcl]
namespace eval schematic {}

proc schematic::devices {file cell} {
    set cells [dev::parse $file]
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} { error "$file: no subckt $cell" }
    set devs [dict create]
    foreach e [dict get $cells $cell] {
        lassign $e kind model par inst
        if {$kind ne "X" || ![string match sky130_fd_pr__* $model]} { error "$file: $inst: not a kit device" }
        foreach k {w l} { if {![dict exists $par $k]} { error "$file: $inst: no $k=" } }
        set nf [dev::param $par nf 1]; set m [dev::param $par m 1]
        if {$nf > 1 && $m > 1} { error "$file: $inst: both nf and m above 1" }
        set w [dev::param $par w ""]
        set fw [expr {$nf > 1 ? $w / $nf : $w}]
        dict set devs $inst [dict create model $model w $w l [dev::param $par l ""] \
            fingers [expr {int(round($nf * $m))}] fw $fw]
    }
    if {[dict size $devs] == 0} { error "$file: no devices in subckt $cell" }
    return $devs
}

# um -> 5 nm grid units; a size off the grid is an error, not a rounding
proc schematic::units {v} {
    set u [expr {$v / 0.005}]
    if {abs($u - round($u)) > 1e-6} { error "size $v um is not on the 5 nm grid" }
    return [expr {int(round($u))}]
}
