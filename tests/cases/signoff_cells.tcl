# Magic Tcl: the tiny layouts that the sign-off gates are tested on (tests/signoff/), painted into
# the current folder (the test runs Magic there, in build/, with the kit's magicrc; an empty
# folder: Magic would read an old .mag of the same name instead of making a new cell).
#   DRC edge cases, on the met1 width and spacing rules (min 0.14 um, met1.1 / met1.2):
#     drc_w013 / drc_w014   one met1 strip 0.13 / 0.14 um wide
#     drc_s013 / drc_s014   two met1 squares 0.13 / 0.14 um apart
#     drc_hier              drc_w013 and drc_s013 as subcells, and a parent met1 square 0.13 um
#                           from the drc_w013 strip (an error between hierarchy levels)
#   Guard-ring cases (devices from the kit's generator, guard 0; the rings drawn here):
#     ring_n        nfet_01v8_lvt (w 1, l 0.5, nf 2) with ports d g s b in a closed p-tap ring;
#                   also the end-to-end cell of extraction, LVS and PEX (tests/cases/signoff_ring_n.spice)
#     ring_n_none   the same without the ring
#     ring_n_gap    the ring with a 0.6 um piece of its top segment missing
#     ring_n_short  ring_n with its drain strip joined to the source bar in met1 (a d-s short)
#     ring_n_double ring_n inside a second p-tap ring: a local ring and the cell's outer ring
#     ring_n_outer  the nfet with the outer ring only (no local ring)
#     ring_p        pfet_01v8_lvt in an n-well with a closed n-tap ring, ports d g s b
#     ring_v        nfet_03v3_nvt (native) in a closed MV p-tap ring
#     ring_v_lv     the native nfet in a closed 1.8 V p-tap ring: the wrong kind of ring
# Coordinates are um; the generator puts a device's bounding box lower left on the box.
drc off
units microns
snap internal

proc rect {x1 y1 x2 y2 type} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}
proc pin {name x1 y1 x2 y2 layer idx} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
}
# A tap ring whose inside is x1..x2, y1..y2: four segments of the tap diffusion, 0.41 um wide,
# each with a 0.17 um contact strip (diffusion, licon and li) along its middle; the li of the top
# and bottom strips runs 0.08 um past the corner contacts (li.5: li overlap of licon in one direction).
proc ring {x1 y1 x2 y2 diff cont} {
    set w 0.41; set i 0.12; set c 0.17
    set X1 [expr {$x1 - $w}]; set Y1 [expr {$y1 - $w}]; set X2 [expr {$x2 + $w}]; set Y2 [expr {$y2 + $w}]
    rect $X1 $Y1 $X2 $y1 $diff
    rect $X1 $y2 $X2 $Y2 $diff
    rect $X1 $Y1 $x1 $Y2 $diff
    rect $x2 $Y1 $X2 $Y2 $diff
    set a [expr {$X1 + $i}]; set b [expr {$X2 - $i}]; set p [expr {$Y1 + $i}]; set q [expr {$Y2 - $i}]
    rect $a $p $b [expr {$p + $c}] $cont
    rect $a [expr {$q - $c}] $b $q $cont
    rect $a $p [expr {$a + $c}] $q $cont
    rect [expr {$b - $c}] $p $b $q $cont
    rect [expr {$a - 0.08}] $p [expr {$b + 0.08}] [expr {$p + $c}] locali
    rect [expr {$a - 0.08}] [expr {$q - $c}] [expr {$b + 0.08}] $q locali
}
proc device {gen name args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen $name {*}$args
}

foreach {cell w} {drc_w013 0.13 drc_w014 0.14} {
    load $cell
    rect 0 0 $w 2 metal1
    save $cell
}
foreach {cell s} {drc_s013 0.13 drc_s014 0.14} {
    load $cell
    rect 0 0 1 1 metal1
    rect [expr {1 + $s}] 0 [expr {2 + $s}] 1 metal1
    save $cell
}
# hierarchy: both faulty cells as subcells and a parent met1 square 0.13 um from the w013 strip
load drc_hier
box 0um 0um 0um 0um
getcell drc_w013
box 5um 0um 5um 0um
getcell drc_s013
rect 0.26 0 1.26 1 metal1
save drc_hier

# nfet w 1 l 0.5 nf 2, gate contacts on top only (botc 0): its source/drain met1 strips are at
# x 0.03-0.26 (s), 0.82-1.05 (d), 1.61-1.84 (s), y 0.13-1.13; gate pads y 1.29-1.52; the parent joins
# the two sources under the device and the two gate pads above it.
proc nfet_cell {cell ringtype} {
    load $cell
    device sky130_fd_pr__nfet_01v8_lvt XN1 w 1 l 0.5 nf 2 guard 0 botc 0
    rect 0.31 1.29 1.56 1.52 metal1
    rect 0.82 0.13 1.05 1.13 metal1
    rect 0.03 -0.73 0.26 1.13 metal1
    rect 1.61 -0.73 1.84 1.13 metal1
    rect 0.03 -0.73 1.84 -0.50 metal1
    pin d 0.82 0.13 1.05 1.13 metal1 1
    pin g 0.31 1.29 1.56 1.52 metal1 2
    pin s 0.03 -0.73 1.84 -0.50 metal1 3
    switch $ringtype {
        closed { ring -0.6 -1.1 2.47 2.2 psubdiff psubdiffcont }
        gap    { ring -0.6 -1.1 2.47 2.2 psubdiff psubdiffcont; box 0.6um 2.1um 1.2um 2.7um; erase }
        none   {}
        short  { ring -0.6 -1.1 2.47 2.2 psubdiff psubdiffcont; rect 0.82 -0.73 1.05 0.13 metal1 }
        double { ring -0.6 -1.1 2.47 2.2 psubdiff psubdiffcont; ring -1.6 -2.1 3.47 3.2 psubdiff psubdiffcont }
        outer  { ring -1.6 -2.1 3.47 3.2 psubdiff psubdiffcont }
    }
    if {$ringtype ne "none"} { pin b -0.89 -1.39 2.76 -1.22 locali 4 }
    save $cell
}
nfet_cell ring_n closed
nfet_cell ring_n_none none
nfet_cell ring_n_gap gap
nfet_cell ring_n_double double
nfet_cell ring_n_outer outer
nfet_cell ring_n_short short

# pfet w 1 l 0.5 nf 2 in its own n-well (0-2.23 x 0-1.81): strips x 0.21-0.44, 1.00-1.23, 1.79-2.02,
# y 0.31-1.31; gate pads y 1.515-1.745. The parent n-well holds the ring with 0.29 um to spare.
load ring_p
device sky130_fd_pr__pfet_01v8_lvt XP1 w 1 l 0.5 nf 2 guard 0 botc 0
rect -1.2 -1.6 3.43 3.0 nwell
rect 0.49 1.515 1.74 1.745 metal1
rect 1.00 0.31 1.23 1.31 metal1
rect 0.21 -0.58 0.44 1.31 metal1
rect 1.79 -0.58 2.02 1.31 metal1
rect 0.21 -0.58 2.02 -0.35 metal1
pin d 1.00 0.31 1.23 1.31 metal1 1
pin g 0.49 1.515 1.74 1.745 metal1 2
pin s 0.21 -0.58 2.02 -0.35 metal1 3
ring -0.5 -0.95 2.73 2.35 nsubdiff nsubdiffcont
pin b -0.79 -1.24 2.73 -1.07 locali 4
save ring_p

foreach {cell diff cont} {ring_v mvpsubdiff mvpsubdiffcont ring_v_lv psubdiff psubdiffcont} {
    load $cell
    device sky130_fd_pr__nfet_03v3_nvt XV1 w 1 l 0.5 nf 2 guard 0 botc 0
    ring -0.8 -0.8 2.67 2.37 $diff $cont
    save $cell
}
# the generated device cells too (the unnamed start-up cell cannot be written and is skipped)
writeall force
quit -noprompt
