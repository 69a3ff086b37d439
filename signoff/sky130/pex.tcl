#!/usr/bin/env tclsh
# Parasitic extraction of the flat copy of CELL (OUT/CELL_flat.mag, written by flatten.tcl), in a
# fresh Magic process: R+C into OUT/CELL_pex.spice, or C only (-conly) into OUT/CELL_pexc.spice.
#   tclsh signoff/sky130/pex.tcl -cell CELL -magdir DIR -out OUT -schematic S.spice [-pins "p1 p2 ..."] [-conly]
# The flat cell is renamed CELL in the session, so that the netlist is ".subckt CELL ...".
# Pins: the netlist's .subckt line must name the same pins as -pins (default: the schematic's
# .subckt CELL line). The same names in another order: the .subckt line is rewritten in the given
# order (safe: the body refers to nets by name only; the rewrite is reported); other names, a
# missing or an extra pin (e.g. an unlabelled substrate VSUBS): exit 2.
# Devices: the classes of the netlist are counted against the schematic (lib/devcount.tcl); a
# missing or different class exits 1. Parasitic R and C elements are counted, not compared.
# R+C follows the recipe: extract do resistance; extract all; extresist all; ext2spice extresist
# on; ext2spice lvs; hierarchy off; subcircuit top on; cthresh 0 (extresist only builds networks
# for nets that carry a port). DIR is only used to refuse a flat copy older than the layout.
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
source [file join [file dirname [file normalize [info script]]] lib devcount.tcl]
set usage "pex.tcl -cell CELL -magdir DIR -out OUT -schematic S.spice \[-pins \"p1 p2 ...\"\] \[-conly\]"
set o [so::options $argv {cell REQUIRED magdir REQUIRED out REQUIRED schematic REQUIRED pins "" conly FLAG} $usage]
set cell [dict get $o cell]
set conly [dict get $o conly]
set kit [so::kit]
set mag [so::magfile [dict get $o magdir] $cell]
set sch [so::input [dict get $o schematic] "schematic"]
set out [so::outdir [dict get $o out]]
set flat [file join $out ${cell}_flat.mag]
if {![file exists $flat]} { so::die "flat cell $flat not found: run signoff/sky130/flatten.tcl first" }
foreach m [glob -nocomplain -directory [file dirname $mag] *.mag] {
    if {[file mtime $m] > [file mtime $flat]} { so::die "flat cell $flat is older than $m: run flatten.tcl again" }
}
# the pins in the schematic's order
set pins [dict get $o pins]
if {$pins eq ""} {
    foreach l [dev::lines $sch] {
        if {[lindex $l 0] eq ".subckt" && [lindex $l 1] eq [string tolower $cell]} {
            set pins [lmap p [lrange $l 2 end] { if {[string match *=* $p] || $p eq "params:"} break; set p }]
        }
    }
    if {$pins eq ""} { so::die "no pins: no -pins given and $sch has no .subckt $cell with pins" }
}
set tag [expr {$conly ? "pexc" : "pex"}]
set net [file join $out ${cell}_$tag.spice]
set extdir [file join $out $tag]
file delete -force $net $net.bad $extdir
file mkdir $extdir
set rc_lines [expr {$conly ? "" : "extract do resistance\n"}]
set rs_lines [expr {$conly ? "" : "extresist all\next2spice extresist on\n"}]
so::magic $out $cell.$tag "
crashbackups stop
drc off
load [list [file rootname $flat]]
cellname rename ${cell}_flat $cell
if {!\[string equal \[cellname list self\] [list $cell]\]} { error \"flat cell did not load as $cell\" }
extract path [list $extdir]
${rc_lines}extract all
${rs_lines}ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p [list $extdir] -o [list $net]
"
if {![file exists $net] || [file size $net] == 0} { so::die "parasitic extraction of $cell wrote no netlist ($net)" }

# the .subckt line (with its + continuations) and its pins
set text [so::readfile $net]
if {![regexp -line -indices "^\\.subckt\\s+$cell\\M\[^\\n\]*(?:\\n\\+\[^\\n\]*)*" $text span]} {
    so::die "$net has no .subckt $cell"
}
set head [string range $text {*}$span]
set got [lrange [regexp -all -inline {\S+} [string map {"\n+" " "} $head]] 2 end]
# SPICE names are case-blind: compare in lower case, keep the netlist's spelling
set gotl [lmap p $got {string tolower $p}]
set pinl [lmap p $pins {string tolower $p}]
set note "pin order as given"
if {$gotl ne $pinl} {
    if {[lsort $gotl] ne [lsort $pinl] || [llength [lsort -unique $gotl]] != [llength $gotl]} {
        # kept for diagnosis under a name no bench reads
        file rename -force $net $net.bad
        so::die "pins of $net differ from the schematic's: netlist {$got}, expected {$pins} (netlist kept as $net.bad)"
    }
    set order [lmap p $pinl { lindex $got [lsearch -exact $gotl $p] }]
    set text [string replace $text {*}$span ".subckt $cell $order"]
    so::writefile $net $text
    set note "pin order rewritten from {$got} to {$order}"
}

if {[catch {dev::check $cell $net $sch [dict get $kit netgen]} res]} { so::die $res }
lassign $res ok reason rows
set counts [dev::count $net $cell [dict keys [dev::tolerances [dict get $kit netgen]]]]
set nr [expr {[dict exists $counts other_r] ? [dict get $counts other_r] : 0}]
set nc [expr {[dict exists $counts other_c] ? [dict get $counts other_c] : 0}]
set verdict [expr {$ok ? "PASS" : "FAIL"}]
so::writefile [file join $out $cell.$tag.tsv] \
    "verdict\t$verdict\nreason\t$reason\npins\t$pins\npin_order\t$note\nparasitic_r\t$nr\nparasitic_c\t$nc\n[dev::tsv $rows]"
puts "[string toupper $tag] $cell: $verdict ($reason; $nr R, $nc C; $note) -> $net \[[so::elapsed] s\]"
exit [expr {!$ok}]
