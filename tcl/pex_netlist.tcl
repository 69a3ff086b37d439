#!/usr/bin/env tclsh
# Admit an extracted gm_unit netlist to the unit benches, or stop naming what is wrong. The benches
# include the file and connect subckt gm_unit by pin position, so an extraction whose ports Magic
# numbered in another order, that lost devices (tool-recipes: extraction can drop devices without a
# warning), or whose widths carry unit suffixes against the kit lib's scale=1u would simulate
# without an error and give wrong figures. Held here:
#   the file is one subckt gm_unit (a flattened extraction) with the schematic's pins in its order;
#   inside it only kit devices (X ... sky130_fd_pr__*), R and C: no ideal element, no other card;
#   per device model and L, the total width sum(w*m) equals the schematic's (plain numbers, um).
# STAMP (netlist path, sha256, census) is rewritten only when its text changes: make reruns the
# corners exactly when the netlist or its path changed, so results of one netlist (a stand-in) are
# never taken for another's.
# usage: pex_netlist.tcl NETLIST STAMP
set root [file dirname [file dirname [file normalize [info script]]]]
proc die {msg} { puts stderr "ERROR: $msg"; exit 1 }
lassign $argv net stamp
if {$stamp eq ""} { die "usage: pex_netlist.tcl NETLIST STAMP" }
if {![file readable $net]} { die "extracted netlist $net not readable (make the extraction, or PEX_NETLIST=FILE)" }

# the sign-off's netlist reader (continuations, comments, .include; lower case)
source [file join $root signoff sky130 lib devcount.tcl]
# {pins widths counts} of subckt gm_unit in FILE; widths: "model l=L" -> sum(w*m)
proc census {file} {
    set pins {}; set nsub 0; set in 0; set wsum [dict create]; set n [dict create x 0 r 0 c 0]
    foreach l [dev::lines $file] {
        set t0 [lindex $l 0]
        if {$t0 eq ".subckt" && [lindex $l 1] eq "gm_unit"} { incr nsub; set pins [lrange $l 2 end]; set in 1; continue }
        if {$t0 eq ".ends"} { set in 0; continue }
        if {!$in && $t0 ne ".end"} { die "$file: '$l' outside subckt gm_unit (a flattened extraction is that subckt alone)" }
    }
    if {$nsub != 1} { die "$file: $nsub subckt gm_unit definitions (expected one)" }
    foreach e [dict get [dev::parse $file] gm_unit] {
        lassign $e kind target p inst
        if {$kind eq "O"} {
            if {$target ni {r c}} { die "$file: $inst inside gm_unit: only kit devices, R and C belong in an extracted cell" }
            dict incr n $target
            continue
        }
        if {![string match sky130_fd_pr__* $target]} { die "$file: $inst: '$target' is not a kit device" }
        dict set p m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
        foreach k {w l m} {
            if {![dict exists $p $k] || ![string is double -strict [dict get $p $k]]} {
                die "$file: $inst: $k missing or not a plain number (the kit lib's scale=1u takes um without suffix)"
            }
        }
        dict incr n x
        set key "$target l=[format %.4g [dict get $p l]]"
        dict set wsum $key [expr {([dict exists $wsum $key] ? [dict get $wsum $key] : 0) + [dict get $p w]*[dict get $p m]}]
    }
    return [list $pins $wsum $n]
}
lassign [census [file join $root cells sky130 gm_unit.spice]] spins swsum
lassign [census $net] pins wsum n
if {$pins ne $spins} { die "$net: gm_unit pins '$pins', the schematic's are '$spins' (order matters: the benches connect by position)" }
set census {}
foreach key [lsort [dict keys [dict merge $swsum $wsum]]] {
    set s [expr {[dict exists $swsum $key] ? [dict get $swsum $key] : 0}]
    set e [expr {[dict exists $wsum $key] ? [dict get $wsum $key] : 0}]
    if {abs($e - $s) > 1e-6*max(abs($s), abs($e))} { die "$net: $key total width [format %.6g $e] um, schematic [format %.6g $s] um" }
    lappend census "$key W=[format %.6g $e]"
}
set text "netlist [file normalize $net]\nsha256 [lindex [exec sha256sum $net] 0]\ndevice lines [dict get $n x], R [dict get $n r], C [dict get $n c]\n[join $census \n]\n"
set old ""
if {[file exists $stamp]} { set f [open $stamp]; set old [read $f]; close $f }
if {$old ne $text} { file mkdir [file dirname $stamp]; set f [open $stamp w]; puts -nonewline $f $text; close $f }
puts "pex netlist $net: pins and widths match the schematic; [dict get $n x] device lines, [dict get $n r] R, [dict get $n c] C"
