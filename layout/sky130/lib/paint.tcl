# Painting primitives for the SKY130 analog cells, in Magic Tcl.
# Every coordinate is an integer count of 5 nm (Magic's internal grid at magscale 1 2), so that no
# dimension is ever rounded: a 0.875 um finger is 175 units, not a snapped 0.88 um.
# The numbers below are the kit's rules (Magic's drc(full) deck) with no slack added, except where
# a comment says so; a rule change shows up as a DRC box, never as a silent widening.
namespace eval paint {
    # diffusion contact (licon) and its clearances, both for 1.8 V and 3.3 V (native) devices
    variable CW 34      ;# licon 0.17
    variable CG 12      ;# licon to gate 0.06 (licon.11 0.055, on the grid)
    variable SD 58      ;# source/drain strip between gates: CG + CW + CG
    variable CY 12      ;# diffusion beyond the contact along the strip (licon.5 0.06)
    variable LI 16      ;# li beyond licon along the strip (li.5 0.08)
    variable M1W 52     ;# met1 strip over a source/drain: width of a drawn via1 (0.26)
    variable V1 52      ;# drawn via1 (cut 0.15 + 2 x 0.055)
    variable V2 56      ;# drawn via2 (cut 0.20 + 2 x 0.04)
    variable M1S 28     ;# met1/met2 spacing 0.14
    # gate bar above the diffusion: poly from the gate tops, polycont row 0.19 above the diffusion
    # (licon on poly to diff 0.19), met1 bar over it
    variable PB0 26     ;# poly bar bottom above the diffusion (poly endcap 0.13)
    variable PC0 48     ;# polycont bottom above the diffusion (licon.9 + psdm.5a: 0.235 to pdiff)
    variable PC1 82     ;# polycont top
    variable PB1 98     ;# poly bar top
    variable GM0 42     ;# met1 gate bar bottom (0.21 above the source/drain met1)
    variable GM1 88     ;# met1 gate bar top
}

proc paint::um {v} { return [format %.3fum [expr {$v * 0.005}]] }
proc paint::box4 {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc paint::R {layer x1 y1 x2 y2} { box4 $x1 $y1 $x2 $y2; paint $layer }
proc paint::E {layer x1 y1 x2 y2} { box4 $x1 $y1 $x2 $y2; erase $layer }
proc paint::label {name layer x1 y1 x2 y2 {port 0}} {
    box4 $x1 $y1 $x2 $y2
    magic::label $name c $layer
    if {$port} { port make $port }
}

# Device kinds: gate type, diffusion, diffusion contact.
proc paint::kind {k} {
    switch -- $k {
        nlvt { return {nmoslvt ndiff ndc} }
        plvt { return {pmoslvt pdiff pdc} }
        nnat { return {nnmos mvndiff mvndc} }
        default { error "paint::kind: unknown device kind '$k' (nlvt plvt nnat)" }
    }
}

# A row of nf gates of width W and length L with the diffusion's lower-left corner at (x0, y0).
# Strips 0..nf lie between and beside the gates; strip i is a source when i is even (both ends are
# sources for even nf). Each strip gets licon, li, mcon and a met1 strip of the via width, so that
# via1 can land anywhere along it; with pad > 0 the met1 is only a pad of that height at the via
# end of each strip (lib/rows.tcl: drain vias at the top, source vias at the bottom). The gates are joined above the diffusion by a poly bar with a
# polycont row and a met1 bar. Returns a dict: strip x centres (xc), diffusion box (d), gate met1
# bar (gbar), row width.
proc paint::mos {k x0 y0 W L nf {gates 1} {pad 0}} {
    variable CW; variable CG; variable SD; variable CY; variable LI; variable M1W
    variable PB0; variable PC0; variable PC1; variable PB1; variable GM0; variable GM1
    lassign [kind $k] gt dt ct
    set pitch [expr {$L + $SD}]
    set x1 [expr {$x0 + $nf * $pitch + $SD}]
    set y1 [expr {$y0 + $W}]
    R $dt $x0 $y0 $x1 $y1
    set xc {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x0 + $i * $pitch + $SD / 2}]
        lappend xc $cx
        set a [expr {$cx - $CW / 2}]; set b [expr {$cx + $CW / 2}]
        R $ct $a [expr {$y0 + $CY}] $b [expr {$y1 - $CY}]
        R li $a [expr {$y0 + $CY - $LI}] $b [expr {$y1 - $CY + $LI}]
        if {$pad > 0} {
            # met1 only as a pad at the strip's via end (drains, odd strips: top; sources: bottom);
            # li carries the strip. A full-length met1 strip beside the next one is what couples
            # drain to source (the fast internal nodes to each other) in wide fingers.
            if {$i % 2} { set p0 [expr {$y1 - $pad}]; set p1 $y1 } else { set p0 $y0; set p1 [expr {$y0 + $pad}] }
            R mcon $a [expr {$p0 + $CY}] $b [expr {$p1 - $CY}]
            R m1 [expr {$cx - $M1W / 2}] $p0 [expr {$cx + $M1W / 2}] $p1
        } else {
            R mcon $a [expr {$y0 + $CY}] $b [expr {$y1 - $CY}]
            R m1 [expr {$cx - $M1W / 2}] $y0 [expr {$cx + $M1W / 2}] $y1
        }
    }
    for {set g 0} {$g < $nf} {incr g} {
        set gx [expr {$x0 + $SD + $g * $pitch}]
        R $gt $gx $y0 [expr {$gx + $L}] $y1
        # endcap below (poly.8 0.13), and up to the gate bar above
        R poly $gx [expr {$y0 - 26}] [expr {$gx + $L}] $y0
        if {$gates} { R poly $gx $y1 [expr {$gx + $L}] [expr {$y1 + $PB0}] }
    }
    set gx0 [expr {$x0 + $SD}]; set gx1 [expr {$x1 - $SD}]
    if {$gates} {
        R poly $gx0 [expr {$y1 + $PB0}] $gx1 [expr {$y1 + $PB1}]
        R pc [expr {$gx0 + 16}] [expr {$y1 + $PC0}] [expr {$gx1 - 16}] [expr {$y1 + $PC1}]
        R li $gx0 [expr {$y1 + $PC0}] $gx1 [expr {$y1 + $PC1}]
        R mcon [expr {$gx0 + 16}] [expr {$y1 + $PC0}] [expr {$gx1 - 16}] [expr {$y1 + $PC1}]
        R m1 [expr {$gx0 + 4}] [expr {$y1 + $GM0}] [expr {$gx1 - 4}] [expr {$y1 + $GM1}]
    }
    return [dict create xc $xc d [list $x0 $y0 $x1 $y1] gbar [list [expr {$gx0 + 4}] [expr {$y1 + $GM0}] [expr {$gx1 - 4}] [expr {$y1 + $GM1}]] \
                top [expr {$y1 + $PB1}] x1 $x1 y1 $y1]
}

# via1 centred at (cx, cy). The drawn via (0.26) holds the cut with 0.055 of met1 and met2 around
# it; each metal needs 0.03 more along one direction (via.5a, met2's via.5 twin): m1dir and m2dir
# say which (h or v), the way its strip or bus runs.
proc paint::via1 {cx cy m1dir m2dir} {
    variable V1
    set h [expr {$V1 / 2}]
    R via1 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    foreach {layer dir} [list m1 $m1dir m2 $m2dir] {
        if {$dir eq "v"} {
            R $layer [expr {$cx - $h}] [expr {$cy - $h - 6}] [expr {$cx + $h}] [expr {$cy + $h + 6}]
        } else {
            R $layer [expr {$cx - $h - 6}] [expr {$cy - $h}] [expr {$cx + $h + 6}] [expr {$cy + $h}]
        }
    }
}
# via2 centred at (cx, cy) where a horizontal met2 bus meets a vertical met3 trunk: met2 0.045 more
# along the bus (via2.4a), met3 0.025 all round (met3.4) and 0.03 along the trunk.
proc paint::via2 {cx cy} {
    variable V2
    set h [expr {$V2 / 2}]
    R via2 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    R m2 [expr {$cx - $h - 10}] [expr {$cy - $h}] [expr {$cx + $h + 10}] [expr {$cy + $h}]
    R m3 [expr {$cx - $h - 6}] [expr {$cy - $h - 12}] [expr {$cx + $h + 6}] [expr {$cy + $h + 12}]
}
# via3 centred at (cx, cy) where a vertical met3 trunk meets a horizontal met4 strap.
proc paint::via3 {cx cy} {
    set h 32
    R via3 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    R m3 [expr {$cx - $h - 2}] [expr {$cy - $h - 6}] [expr {$cx + $h + 2}] [expr {$cy + $h + 6}]
    R m4 [expr {$cx - $h - 6}] [expr {$cy - $h - 2}] [expr {$cx + $h + 6}] [expr {$cy + $h + 2}]
}

# Tap ring (guard ring) around the box x1 y1 x2 y2 (outer edge), width 0.29 um: tap diffusion with a
# contact row, li, mcon and a met1 ring over it. kind p: p-tap in the substrate; n: n-tap (the
# caller paints the n-well around it); mvp: the 3.3 V p-tap a native device needs.
proc paint::ring {kind x1 y1 x2 y2} {
    switch -- $kind {
        p   { set td psd;   set tc psc }
        n   { set td nsd;   set tc nsc }
        mvp { set td mvpsd; set tc mvpsc }
        default { error "paint::ring: unknown ring kind '$kind' (p n mvp)" }
    }
    set w 58
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2] {
        R $td $a $b $c $d
    }
    # contact row along the centre line of each side, 0.12 short of the ring's ends (licon.7),
    # li 0.08 beyond it (li.5), met1 0.03 across and 0.09 along beyond the mcon (met1.4/met1.5)
    foreach side {s n w e} {
        switch $side {
            s { set c [list [expr {$x1 + 24}] [expr {$y1 + 12}] [expr {$x2 - 24}] [expr {$y1 + 46}]]; set al x }
            n { set c [list [expr {$x1 + 24}] [expr {$y2 - 46}] [expr {$x2 - 24}] [expr {$y2 - 12}]]; set al x }
            w { set c [list [expr {$x1 + 12}] [expr {$y1 + 84}] [expr {$x1 + 46}] [expr {$y2 - 84}]]; set al y }
            e { set c [list [expr {$x2 - 46}] [expr {$y1 + 84}] [expr {$x2 - 12}] [expr {$y2 - 84}]]; set al y }
        }
        lassign $c a b cc d
        R $tc $a $b $cc $d
        R mcon $a $b $cc $d
        if {$al eq "x"} {
            R li [expr {$a - 16}] $b [expr {$cc + 16}] $d
            R m1 [expr {$a - 18}] [expr {$b - 6}] [expr {$cc + 18}] [expr {$d + 6}]
        } else {
            # the side rows stop 0.19 short of the end rows (mcon.2); li and met1 run on and merge
            R li $a [expr {$y1 + 12}] $cc [expr {$y2 - 12}]
            R m1 [expr {$a - 6}] [expr {$y1 + 6}] [expr {$cc + 6}] [expr {$y2 - 6}]
        }
    }
}

# The guard ring as a cell of its own (guard_ring_<kind>_<w>x<h>, w and h in 5 nm units), drawn
# once per size into the output folder and placed with its lower-left corner at (x1, y1) of the
# cell 'parent' being drawn. Every analog cell takes its rings from here.
proc paint::ring_cell {kind x1 y1 x2 y2 parent} {
    variable made
    set w [expr {$x2 - $x1}]; set h [expr {$y2 - $y1}]
    set name guard_ring_${kind}_${w}x${h}
    if {![info exists made($name)]} {
        load $name -silent
        ring $kind 0 0 $w $h
        if {$kind eq "n"} { R nwell -40 -40 [expr {$w + 40}] [expr {$h + 40}] }
        save [file join $::env(UTGMC_OUT) $name]
        load $parent -silent
        set made($name) 1
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x1] [um $y1]
    return $name
}
