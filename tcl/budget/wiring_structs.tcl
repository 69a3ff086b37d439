#!/usr/bin/env tclsh
# Test structures of the wiring model (make budget-floorplan): every wiring term of gm_unit's
# drawing in isolation, drawn with the layout's own primitives (layout/sky130/lib/paint.tcl,
# rows.tcl: the same rows, buses, rings and metal widths as gm_half), then a C-only extraction of
# them in a second fresh Magic process (drawing and extraction never share a session).
#   row     one device row of rows::row (kind, finger W, L, fingers) in its own guard ring, as a
#           region of gm_half holds it: gate, drain, source and body each a net
#   stack   two rows of one kind stacked at the region's row pitch (row-to-row coupling)
#   rowm    a row with one met3 line across it (vertical, over a drain strip, a source strip or a
#           gate) or one met4 line along it (over the drain bus, the source bus, the gate bar or
#           the strips' middle): a trunk or a strap over the devices
#   lines   parallel lines of one layer (bus met2 0.26, trunk met3 0.34, strap met4 0.34 um) at a
#           gap, or alone at two lengths
#   cross   a line of one layer crossed by N lines of another (per-crossing coupling)
#   row1, stack1, rowm1  the same with met1 buses along the strips instead of met2 (the routing of a
#           unit under MIM: met3 and met4 stay free), rowm1 with a met2 trunk across the row
#   plate   a met3 plate (a MIM bottom plate) over a met1-bus row and its ring; plateline: over a
#           single met1 or met2 line
# Structures sit 20 um apart (Magic's coupling halo in this kit is 8 um): each is its own world.
# Writes OUT/structs.tsv (id type parameters... : what each is, its nets) and OUT/caps.tsv
# (id net_a net_b c_fF, from OUT/wtest.spice), OUT/wtest.mag.
#   tclsh tcl/budget/wiring_structs.tcl OUT
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root signoff sky130 lib common.tcl]
if {[llength $argv] != 1} { so::die "usage: wiring_structs.tcl OUT" }
set out [so::outdir [lindex $argv 0]]

# ---- the structure list ------------------------------------------------------------------------
# id type params: row|row1 {kind W L nf}, plate {kind W L nf}, rowm1 {kind W L nf pos}, plateline {layer w},
#   row {kind W L nf}, stack {kind W L nf_lower nf_upper}, rowm {kind W L nf layer pos},
# lines {layer width_um length_um gaps_um...}, cross {lower upper n}
set specs {}
set Ls {plvt {0.35 0.5 1.0 1.5 2.0} nlvt {0.35 0.5 1.0 1.5 2.0} nnat {0.5 0.6 0.8}}
dict for {k lset} $Ls {
    foreach L $lset { foreach W {0.875 3.0 8.4} { foreach nf {2 5 8} { lappend specs [list row $k $W $L $nf] } } }
}
foreach k {nlvt plvt} { foreach L {0.35 1.0 2.0} { foreach W {0.42 0.6} { lappend specs [list row $k $W $L 1] } } }
foreach s {{nlvt 0.875 0.35 8 8} {nlvt 0.875 0.35 11 4} {plvt 8.4 0.35 8 8} {plvt 1.5 1.5 4 4} {nnat 1.0 0.6 8 8}} {
    lappend specs [concat stack $s]
}
foreach r {{plvt 8.4 0.35 8} {nlvt 0.875 0.35 8} {plvt 1.5 1.5 4} {nnat 1.0 0.6 8}} {
    foreach p {dstrip sstrip gate} { lappend specs [concat rowm $r m3 $p] }
    foreach p {dbus sbus gbar mid} { lappend specs [concat rowm $r m4 $p] }
}
# the same rows with met1 buses (a unit under MIM keeps met3 and met4 free), their stacks, a met2
# trunk across them, a MIM bottom plate (met3) over them and over a single line
set L1 {plvt {0.35 1.0 1.5} nlvt {0.35 1.0 2.0} nnat {0.6}}
dict for {k lset} $L1 {
    foreach L $lset { foreach W {0.875 3.0 8.4} { foreach nf {2 5 8} { lappend specs [list row1 $k $W $L $nf] } } }
}
foreach s {{nlvt 0.875 0.35 8 8} {plvt 8.4 0.35 8 8} {plvt 1.5 1.5 4 4} {nnat 1.0 0.6 8 8}} {
    lappend specs [concat stack1 $s]
}
foreach r {{plvt 8.4 0.35 8} {nlvt 0.875 0.35 8} {plvt 1.5 1.5 4} {nnat 1.0 0.6 8}} {
    foreach p {dstrip sstrip gate} { lappend specs [concat rowm1 $r $p] }
    lappend specs [concat plate $r]
}
lappend specs {plateline m2 0.26} {plateline m1 0.26}
foreach {layer w} {m1 0.26 m2 0.26 m3 0.34 m4 0.34} {
    lappend specs [list lines $layer $w 10]
    lappend specs [list lines $layer $w 30]
}
foreach g {0.14 0.195 0.225 0.3 0.5 0.75 1.0 1.5 2.0 3.0 5.0} { lappend specs [list lines m2 0.26 20 $g] }
foreach g {0.14 0.3 0.5 1.0 2.0 3.0} { lappend specs [list lines m1 0.26 20 $g] }
foreach g {0.3 0.34 0.5 0.75 1.0 2.0 3.0} { lappend specs [list lines m3 0.34 20 $g] }
foreach g {0.3 0.5 1.0 1.66 3.0} { lappend specs [list lines m4 0.34 20 $g] }
lappend specs [list lines m3 0.34 20 0.34 0.34 0.34 0.34]
lappend specs [list lines m2 0.26 20 0.225 0.225 0.225]
foreach {lo up} {m1 m2  m2 m3  m2 m4  m3 m4  m1 m3} { lappend specs [list cross $lo $up 5] }

# ---- the drawing, in Magic Tcl -----------------------------------------------------------------
set body "set ::env(UTGMC_OUT) [list $out]
source [list [file join $root layout sky130 lib paint.tcl]]
source [list [file join $root layout sky130 lib rows.tcl]]
source [list [file join $root tcl budget wiring_structs_draw.tcl]]
crashbackups stop
drc off
load wtest -silent
box values 0 0 0 0
set specs [list $specs]
wstruct::draw_all \$specs [list [file join $out structs.tsv]]
save [list [file join $out wtest]]
"
# an old wtest.mag would be loaded and painted over
file delete -force [file join $out wtest.mag]
so::magic $out wtest.draw $body
# extraction in its own process: C only, flat (everything is painted in wtest itself)
file delete -force [file join $out wtest.spice] [file join $out ext]
file mkdir [file join $out ext]
so::magic $out wtest.extract "
crashbackups stop
drc off
load [list [file join $out wtest]]
extract path [list [file join $out ext]]
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p [list [file join $out ext]] -o [list [file join $out wtest.spice]]
"
set net [file join $out wtest.spice]
if {![file exists $net]} { so::die "extraction of the test structures wrote no $net" }

# caps.tsv: every parasitic C, by the structure its nets belong to (names sNNN_role; the substrate
# and the p-tap rings are gnd)
set rows {}
set n 0
foreach line [split [so::readfile $net] \n] {
    if {![regexp {^C\d+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?} $line -> a b c]} { continue }
    set ids {}
    foreach x [list $a $b] { if {[regexp {^s(\d+)_} $x -> i]} { lappend ids [scan $i %d] } }
    set ids [lsort -unique $ids]
    if {[llength $ids] != 1} {
        so::die "parasitic C between two structures or on no structure: $line (structures too close?)"
    }
    lappend rows [join [list [lindex $ids 0] $a $b $c] \t]
    incr n
}
if {$n == 0} { so::die "no parasitic capacitance in $net" }
so::writefile [file join $out caps.tsv] "id\tnet_a\tnet_b\tc_fF\n[join $rows \n]\n"
puts "wiring test structures: [llength $specs] structures, $n parasitic C -> $out/caps.tsv"
