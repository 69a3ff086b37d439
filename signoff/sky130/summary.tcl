#!/usr/bin/env tclsh
# Sign-off summary of a cell from its step outputs (markdown, for build/report.md and reports/):
# DRC boxes per cell, LVS verdict and device classes, guard rings, extraction element counts, and
# the drawn area from the layout's bounding box with what it implies for the spec's area row: the
# number of instances of the cell in the filter block is counted from the netlists (a subckt
# hierarchy walk from the block down), not typed.
#   summary.tcl -cell C -so SIGNOFF_DIR -bbox C.bbox -block lpf3_elliptic -cells cells/sky130 -spec spec/sky130.tsv -md OUT.md
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
set usage "summary.tcl -cell C -so DIR -bbox FILE -block CELL -cells DIR -spec FILE -md OUT"
set o [so::options $argv {cell REQUIRED so REQUIRED bbox REQUIRED block REQUIRED cells REQUIRED spec REQUIRED md REQUIRED} $usage]
dict with o {}
set mdfile $md
proc tsvval {f key} {
    foreach l [split [so::readfile $f] \n] {
        set p [split $l \t]
        if {[lindex $p 0] eq $key} { return [lindex $p 1] }
    }
    so::die "$f: no '$key'"
}
set out "## Sign-off of $cell (SKY130, Magic drc(full), netgen)\n\n| check | cell | result |\n|---|---|---|\n"
foreach f [lsort [glob -nocomplain -dir [file join $so drc] *.drc.tsv]] {
    set c [string map {.drc.tsv ""} [file tail $f]]
    append out "| DRC error boxes (limit 0) | $c | [tsvval $f total] |\n"
}
set lt [file join $so $cell.lvs.tsv]
append out "| LVS | $cell | [tsvval $lt verdict]: [tsvval $lt reason] |\n"
set rt [file join $so $cell.ring.tsv]
append out "| guard rings | $cell | [tsvval $rt verdict]: [tsvval $rt rings] closed rings, outer ring [expr {[tsvval $rt outer_ring] ? {closed} : {MISSING}}], [tsvval $rt unguarded] unguarded devices |\n"
foreach {tag what} {pex "R+C extraction" pexc "C-only extraction"} {
    set net [file join $so ${cell}_$tag.spice]
    set nr 0; set nc 0; set nx 0
    foreach l [split [so::readfile $net] \n] {
        switch -glob -- [string index $l 0] { R { incr nr } C { incr nc } X { incr nx } }
    }
    append out "| $what | $cell | $nx device lines, $nr R, $nc C |\n"
}

# area: bounding box, and the block's count of this cell
foreach l [split [so::readfile $bbox] \n] { if {[llength $l] == 2} { dict set bb {*}$l } }
set w [expr {[dict get $bb x1] - [dict get $bb x0]}]; set h [expr {[dict get $bb y1] - [dict get $bb y0]}]
set a [expr {$w * $h}]
# subckt -> list of instantiated subckt names, from every netlist in the cells folder
set inst [dict create]
foreach f [glob -dir $cells *.spice] {
    set cur ""
    foreach l [split [string tolower [so::readfile $f]] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $l -> cur]} { dict set inst $cur {}; continue }
        if {[regexp {^\.ends} $l]} { set cur ""; continue }
        if {$cur ne "" && [regexp {^x} $l]} {
            set toks [lmap t [lrange $l 1 end] { if {[string match *=* $t]} break; set t }]
            dict lappend inst $cur [lindex $toks end]
        }
    }
}
proc count {inst top cell} {
    if {$top eq $cell} { return 1 }
    if {![dict exists $inst $top]} { return 0 }
    set n 0
    foreach s [dict get $inst $top] { incr n [count $inst $s $cell] }
    return $n
}
if {![dict exists $inst $block]} { so::die "no subckt $block in $cells" }
set n [count $inst $block $cell]
set limit ""
foreach l [split [so::readfile $spec] \n] {
    set p [split $l \t]
    if {[lindex $p 0] eq "area"} { set limit [lindex $p 5] }
}
if {$limit eq ""} { so::die "$spec has no area row" }
set tot [expr {$n * $a * 1e-6}]
append out "\n**Area.** $cell: [format %.2f $w] x [format %.2f $h] um = [format %.0f $a] um2 ([format %.5f [expr {$a * 1e-6}]] mm2), bounding box of the cell's GDS with its outer guard ring (every layer, the generated implants included).\n"
append out "The block $block holds $n instances of $cell (counted from the netlists in $cells): [format %.4f $tot] mm2 of units alone, [format %.0f [expr {100.0 * $tot / $limit}]] % of the area row's $limit mm2 for the whole block (filter plus bias), before the node capacitors, the CM replicas, the reference and the tuning loop's other parts.\n"
so::writefile $mdfile $out
puts "SUMMARY $cell: [format %.0f $a] um2, $n in $block -> $mdfile"
