# Rows, regions, buses and trunks: the routing discipline every analog cell of utgmc is drawn in.
#   row      one device: its fingers side by side, gates joined by a poly/met1 bar above, drain and
#            source strips strapped by two met2 buses over the diffusion (drain bus along the top
#            of the strips, source bus along the bottom), each bus carried left to its net's trunk
#   region   rows that share a body: a p-tap ring (1.8 V nfets, body gnd), an MV p-tap ring
#            (native nfets) or an n-well with its n-tap ring (pfets, body = the well's net)
#   trunk    one vertical met3 line per net in a channel at the cell's outer edge; every bus,
#            gate and ring tie lands on its net's trunk through via2 (the only vertical routing)
# Buses never cross one another on met2 (each row has its own y), trunks never cross on met3:
# a net can only touch another through a via, which the drawing places by name.
# All numbers are 5 nm grid units (lib/paint.tcl).
namespace eval rows {
    variable GX 120      ;# diffusion/poly/metal of a row to its region's ring, x and y
    variable RG 100      ;# poly bar of a row to the next row's poly endcap
    variable NARROW 144  ;# below this width the two buses do not fit over the strips
    variable PAD 80      ;# met1 pad at a strip's via end (0.4 um: the via and its overlaps)
    variable TRW 68      ;# trunk width (via2 0.28 + met3 overlap 0.065 on both sides)
    variable TRP 136     ;# trunk pitch (met3 spacing 0.3)
    variable buses {}    ;# {net y0 y1 xright} met2 buses waiting to reach their trunk
    variable trunks {}   ;# net -> x centre
}

# A device row with its lower-left diffusion corner at (x0, y0); returns the paint::mos dict plus
# the y span it occupies (below: lowest feature, top: highest).
proc rows::row {k x0 y0 W L nf g d s} {
    variable NARROW; variable buses; variable PAD
    set r [paint::mos $k $x0 $y0 $W $L $nf 1 [expr {$W >= $NARROW ? $PAD : 0}]]
    set xc [dict get $r xc]; set y1 [expr {$y0 + $W}]
    if {$W >= $NARROW} {
        # drain vias at the top of the odd strips, source vias at the bottom of the even ones
        set yd [expr {$y1 - 32}]; set ys [expr {$y0 + 32}]
        set xd {}; set xs {}
        for {set i 0} {$i < [llength $xc]} {incr i} {
            set x [lindex $xc $i]
            if {$i % 2} { paint::via1 $x $yd v h; lappend xd $x } else { paint::via1 $x $ys v h; lappend xs $x }
        }
        paint::R m2 [lindex $xs 0] [expr {$ys - 26}] [expr {[lindex $xs end] + 32}] [expr {$ys + 26}]
        paint::R m2 [lindex $xd 0] [expr {$yd - 26}] [expr {[lindex $xd end] + 32}] [expr {$yd + 26}]
        lappend buses [list $s [expr {$ys - 26}] [expr {$ys + 26}] [lindex $xs 0]]
        lappend buses [list $d [expr {$yd - 26}] [expr {$yd + 26}] [lindex $xd 0]]
        set below [expr {$y0 - 26}]
    } else {
        # narrow single-finger row: source bus at strip 0, drain carried down on met2 from strip 1
        # to a bus below the row (clear of the source bus and the gate endcap)
        if {$nf != 1} { error "rows::row: a row narrower than [expr {$NARROW * 0.005}] um must have one finger" }
        lassign $xc xs xd
        set ys [expr {$y0 + 32}]
        paint::via1 $xs $ys v h
        paint::via1 $xd $ys v h
        paint::R m2 [expr {$xs - 26}] [expr {$ys - 26}] [expr {$xs + 32}] [expr {$ys + 26}]
        paint::R m2 [expr {$xd - 26}] [expr {$y0 - 176}] [expr {$xd + 26}] [expr {$ys + 26}]
        lappend buses [list $s [expr {$ys - 26}] [expr {$ys + 26}] $xs]
        lappend buses [list $d [expr {$y0 - 176}] [expr {$y0 - 124}] $xd]
        set below [expr {$y0 - 176}]
    }
    # gate: via1 at the left end of the met1 bar, gate bus on met2 at the bar's height
    lassign [dict get $r gbar] gx0 gy0 gx1 gy1
    set gy [expr {($gy0 + $gy1) / 2}]
    paint::via1 [expr {$gx0 + 26}] $gy h h
    lappend buses [list $g [expr {$gy - 26}] [expr {$gy + 26}] [expr {$gx0 + 26}]]
    dict set r below $below
    return $r
}

# Ring tie: via1 on the ring's lower-left corner and a met2 stub left to the net's trunk.
proc rows::tie {net rx ry} {
    variable buses
    set x [expr {$rx + 29}]; set y [expr {$ry + 29}]
    paint::via1 $x $y h h
    lappend buses [list $net [expr {$y - 26}] [expr {$y + 26}] $x]
}

# Trunks: each net's trunk spans only the rows it serves (its buses, 0.5 um beyond), and trunks
# whose spans do not meet share a column (first fit, lowest span first), so the channel is as
# wide as the most nets alive at one height, not as the net count. Column 0 is 'gap' left of
# xedge, the others further out. Returns net -> {x y0 y1}.
proc rows::trunks {xedge gap} {
    variable TRW; variable TRP; variable trunks; variable buses
    set span [dict create]
    foreach b $buses {
        lassign $b net ya yb
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a c
            dict set span $net [list [expr {min($a, $ya - 100)}] [expr {max($c, $yb + 100)}]]
        } else {
            dict set span $net [list [expr {$ya - 100}] [expr {$yb + 100}]]
        }
    }
    set order [lsort -command [list apply {{s a b} {
        expr {[lindex [dict get $s $a] 0] - [lindex [dict get $s $b] 0]}}} $span] [dict keys $span]]
    set colend {}
    set out [dict create]
    foreach net $order {
        lassign [dict get $span $net] y0 y1
        set c 0
        # a column is free once its last trunk ended 1 um below this one's start
        while {$c < [llength $colend] && [lindex $colend $c] + 200 > $y0} { incr c }
        if {$c == [llength $colend]} { lappend colend $y1 } else { lset colend $c $y1 }
        set xc [expr {$xedge - $gap - $c * $TRP - $TRW / 2}]
        dict set trunks $net $xc
        dict set out $net [list $xc $y0 $y1]
        paint::R m3 [expr {$xc - $TRW / 2}] $y0 [expr {$xc + $TRW / 2}] $y1
        paint::label $net m3 [expr {$xc - $TRW / 2}] [expr {$y1 - 100}] [expr {$xc + $TRW / 2}] $y1
    }
    return $out
}

# Carry every bus left to its trunk and drop a via2 there.
proc rows::land {} {
    variable buses; variable trunks
    foreach b $buses {
        lassign $b net ya yb xr
        if {![dict exists $trunks $net]} { error "rows::land: no trunk for net '$net'" }
        set xt [dict get $trunks $net]
        paint::R m2 [expr {$xt - 38}] $ya $xr $yb
        paint::via2 $xt [expr {($ya + $yb) / 2}]
    }
    set buses {}
}
