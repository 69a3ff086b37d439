# gm_unit tiler: two gm_half cells mirrored about the symmetry axis x = 0, joined by met4 straps,
# ringed by the outer guard ring, ports in the schematic's pin order.
#   left  instance: gm_half as drawn, the I1 side (v1, v2, outn, input NMOS on inp)
#   right instance: gm_half mirrored, whose trunks carry the exchanged nets (its "v1" trunk is v3,
#                   "inp" is inn, "outn" is outp; the symmetric nets stay)
# Every net crosses the axis on its own met4 strap from its left trunk to its right trunk; the
# straps carry the port labels. The axis devices (half of MPd, M4c/M8c, the Nauta pairs) are the
# rows of gm_half next to the axis: with the mirror they form their pairs across it.
# Environment: UTGMC_IN (folder holding gm_half.mag and gm_half.geom), UTGMC_OUT, UTGMC_FAULT.
set here [file dirname [file normalize [info script]]]
source [file join $here lib paint.tcl]
source [file join $here lib env.tcl]
lassign [utgmc::env] sch out fault
set in $::env(UTGMC_IN)

set f [open [file join $in gm_half.geom]]; set geom [read $f]; close $f
set trunks [dict get $geom trunks]
set ybot [dict get $geom ybot]; set ytop [dict get $geom ytop]
set pins {inp inn outp outn vcmc vbs vl vdd gnd}
set swap {v1 v3 v3 v1 v2 v4 v4 v2 inp inn inn inp outn outp outp outn}
proc partner {n} { global swap; return [expr {[dict exists $swap $n] ? [dict get $swap $n] : $n}] }

addpath $in
load gm_unit -silent
box values 0 0 0 0
getcell gm_half child 0 0 parent 0 0
getcell gm_half h child 0 0 parent 0 0

# one met4 strap a net, at a height inside both of its trunks' spans (the left trunk of the net and
# the right instance's trunk of its partner), the straps 0.75 um apart
set used {}
set plan {}
dict for {net t} $trunks {
    lassign $t xl yl0 yl1
    lassign [dict get $trunks [partner $net]] xp yr0 yr1
    lappend plan [list $net $xl [expr {-$xp}] [expr {max($yl0, $yr0) + 60}] [expr {min($yl1, $yr1) - 60}]]
}
foreach p [lsort -integer -index 3 $plan] {
    lassign $p net xl xr lo hi
    set y $lo
    foreach u [lsort -integer $used] { if {abs($y - $u) < 400} { set y [expr {$u + 400}] } }
    if {$y > $hi} { error "no height left for the $net strap between $lo and $hi" }
    lappend used $y
    if {$fault eq "vl_open" && $net eq "vl"} {
        # local rail opened between the halves: the strap stops short of the axis on both sides
        paint::R m4 [expr {$xl - 38}] [expr {$y - 34}] -300 [expr {$y + 34}]
        paint::R m4 300 [expr {$y - 34}] [expr {$xr + 38}] [expr {$y + 34}]
    } else {
        paint::R m4 [expr {$xl - 38}] [expr {$y - 34}] [expr {$xr + 38}] [expr {$y + 34}]
    }
    paint::via3 $xl $y
    paint::via3 $xr $y
    set idx [lsearch $pins $net]
    if {$idx >= 0} {
        paint::label $net m4 -34 [expr {$y - 34}] 34 [expr {$y + 34}] [expr {$idx + 1}]
    }
    dict set strapy $net $y
}

# outer guard ring: p-tap around the whole cell, 1.5 um clear, tied to both gnd trunks by a via
# stack on its bottom side
lassign [dict get $trunks gnd] xg yg0
set xmin 0
dict for {net t} $trunks { set xmin [expr {min($xmin, [lindex $t 0])}] }
set rx1 [expr {$xmin - 34 - 300 - 58}]
set ry1 [expr {$ybot - 300 - 58}]
set ry2 [expr {$ytop + 300 + 58}]
if {$fault ne "no_ring"} {
    paint::ring_cell p $rx1 $ry1 [expr {-$rx1}] $ry2 gm_unit
}
foreach x [list $xg [expr {-$xg}]] {
    paint::R m3 [expr {$x - 34}] [expr {$ry1 + 2}] [expr {$x + 34}] $yg0
    paint::R m1 [expr {$x - 38}] [expr {$ry1 + 3}] [expr {$x + 38}] [expr {$ry1 + 55}]
    paint::via1 $x [expr {$ry1 + 29}] h h
    paint::via2 $x [expr {$ry1 + 29}]
}

if {$fault eq "spacing"} {
    # one spacing cut: a met3 square 0.29 um beside the left gnd trunk (met3.2 asks 0.3)
    set xl [expr {[lindex [dict get $trunks gnd] 0] - 34 - 58}]
    paint::R m3 [expr {$xl - 60}] [expr {$ybot + 2000}] $xl [expr {$ybot + 2060}]
}

save [file join $out gm_unit]
