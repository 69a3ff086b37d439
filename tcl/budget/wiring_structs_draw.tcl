# Magic Tcl procedures that draw the wiring test structures (sourced inside Magic by
# tcl/budget/wiring_structs.tcl after layout/sky130/lib/paint.tcl and rows.tcl). Every structure is
# painted into the current cell at the packing cursor; its nets are labelled sNNN_<role>, p-tap
# rings gnd. Coordinates in 5 nm units, as in paint.tcl.
namespace eval wstruct {
    variable GAP 4000        ;# 20 um between structures (the kit's coupling halo is 8 um)
    variable WRAP 80000      ;# start a new shelf beyond 400 um
    variable cx 0
    variable cy 0
    variable shelf 0
    variable RINGW 58
    variable LW {m1 46 m2 52 m3 68 m4 68}
}

proc wstruct::u {um} { return [expr {int(round($um / 0.005))}] }

# next free lower-left corner for a structure of size w x h
proc wstruct::place {w h} {
    variable cx; variable cy; variable shelf; variable GAP; variable WRAP
    if {$cx > 0 && $cx + $w > $WRAP} { set cx 0; set cy [expr {$cy + $shelf + $GAP}]; set shelf 0 }
    set p [list $cx $cy]
    set cx [expr {$cx + $w + $GAP}]
    set shelf [expr {max($shelf, $h)}]
    return $p
}

proc wstruct::lab {name layer x y} {
    paint::label $name $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# a region as gm_half draws one: rows stacked bottom to top (lib/rows.tcl), the guard ring around
# them at rows::GX, n-well painted for n rings. rowspecs: {kind W L nf g d s} in um.
# Returns {info_of_each_row ring_box}.
proc wstruct::region {x y rowspecs ringkind bodynet {style m2}} {
    variable RINGW
    set x0 [expr {$x + $RINGW + $rows::GX}]
    set cur [expr {$y + $RINGW + $rows::GX}]
    set xmax $x
    set infos {}
    foreach r $rowspecs {
        lassign $r k W L nf g d s
        set Wu [u $W]; set Lu [u $L]
        set below [expr {$Wu < $rows::NARROW ? 176 : 26}]
        set y0 [expr {$cur + $below}]
        if {$style eq "m1" && $Wu >= $rows::NARROW} {
            set info [row_m1 $k $x0 $y0 $Wu $Lu $nf]
            dict set info below [expr {$y0 - 26}]
        } else {
            set info [rows::row $k $x0 $y0 $Wu $Lu $nf $g $d $s]
        }
        dict set info x0 $x0; dict set info y0 $y0; dict set info W $Wu
        set xc [dict get $info xc]
        if {$style eq "m1" && $Wu >= $rows::NARROW} {
            lab $s m1 [lindex $xc 0] [expr {$y0 + 32}]
            lab $d m1 [lindex $xc 1] [expr {$y0 + $Wu - 32}]
        } elseif {$Wu >= $rows::NARROW} {
            lab $s m2 [lindex $xc 0] [expr {$y0 + 32}]
            lab $d m2 [lindex $xc 1] [expr {$y0 + $Wu - 32}]
        } else {
            lab $s m2 [lindex $xc 0] [expr {$y0 + 32}]
            lab $d m2 [lindex $xc 1] [expr {$y0 - 150}]
        }
        lassign [dict get $info gbar] gx0 gy0 gx1 gy1
        lab $g m1 [expr {($gx0 + $gx1) / 2}] [expr {($gy0 + $gy1) / 2}]
        lappend infos $info
        set xmax [expr {max($xmax, [dict get $info x1])}]
        set cur [expr {[dict get $info top] + $rows::RG}]
    }
    set rx2 [expr {$xmax + $rows::GX + $RINGW}]
    set ry2 [expr {$cur - $rows::RG + $rows::GX + $RINGW}]
    paint::ring $ringkind $x $y $rx2 $ry2
    if {$ringkind eq "n"} { paint::R nwell [expr {$x - 40}] [expr {$y - 40}] [expr {$rx2 + 40}] [expr {$ry2 + 40}] }
    paint::label $bodynet m1 [expr {$x + 100}] [expr {$y + 10}] [expr {$x + 160}] [expr {$y + 48}]
    # the rows' buses stay over their rows here (no trunk): forget them
    set rows::buses {}
    return [list $infos [list $x $y $rx2 $ry2]]
}

# A row for a unit with MIM above it (met3 and met4 kept free): the fingers as paint::mos draws them
# (met1 pads at the via ends), the drain pads joined by a met1 bus along the top of the strips and
# the source pads by one along the bottom (over the other strips' li only); no met2, no via.
proc wstruct::row_m1 {k x0 y0 W L nf} {
    set r [paint::mos $k $x0 $y0 $W $L $nf 1 $rows::PAD]
    set xc [dict get $r xc]
    set y1 [expr {$y0 + $W}]
    set xd {}; set xs {}
    for {set i 0} {$i < [llength $xc]} {incr i} { if {$i % 2} { lappend xd [lindex $xc $i] } else { lappend xs [lindex $xc $i] } }
    paint::R m1 [expr {[lindex $xd 0] - 26}] [expr {$y1 - 58}] [expr {[lindex $xd end] + 26}] [expr {$y1 - 6}]
    paint::R m1 [expr {[lindex $xs 0] - 26}] [expr {$y0 + 6}] [expr {[lindex $xs end] + 26}] [expr {$y0 + 58}]
    return $r
}

proc wstruct::ringof {kind id} {
    switch -- $kind {
        nlvt { return [list p gnd] }
        nnat { return [list mvp gnd] }
        plvt { return [list n [format s%03d_w $id]] }
    }
    error "no ring for kind $kind"
}

# size of a region before drawing it (for the packing): a dry estimate, generous
proc wstruct::region_size {rowspecs} {
    set w 0; set h 0
    foreach r $rowspecs {
        lassign $r k W L nf
        set w [expr {max($w, $nf * ([u $L] + $paint::SD) + $paint::SD)}]
        set h [expr {$h + [u $W] + 400}]
    }
    return [list [expr {$w + 600}] [expr {$h + 600}]]
}

proc wstruct::draw_all {specs tsv} {
    variable LW
    set f [open $tsv w]
    puts $f "id\ttype\tparams\tnets\tbox"
    set id 0
    foreach sp $specs {
        incr id
        set p [format s%03d $id]
        set type [lindex $sp 0]
        set par [lrange $sp 1 end]
        set box {}
        switch -- $type {
            row {
                lassign $par k W L nf
                lassign [ringof $k $id] rk bn
                lassign [region_size [list [list $k $W $L $nf]]] w h
                lassign [place $w $h] x y
                lassign [region $x $y [list [list $k $W $L $nf ${p}_g ${p}_d ${p}_s]] $rk $bn] infos box
                set nets [list ${p}_g ${p}_d ${p}_s $bn]
            }
            stack {
                lassign $par k W L nfa nfb
                lassign [ringof $k $id] rk bn
                set rs [list [list $k $W $L $nfa ${p}_ag ${p}_ad ${p}_as] [list $k $W $L $nfb ${p}_bg ${p}_bd ${p}_bs]]
                lassign [region_size $rs] w h
                lassign [place $w $h] x y
                lassign [region $x $y $rs $rk $bn] infos box
                lassign $infos ia ib
                # x overlap of the two rows' diffusions (the row-to-row coupling runs along it)
                set ov [expr {min([dict get $ia x1], [dict get $ib x1]) - max([dict get $ia x0], [dict get $ib x0])}]
                lappend par [expr {$ov * 0.005}]
                set nets [list ${p}_ag ${p}_ad ${p}_as ${p}_bg ${p}_bd ${p}_bs $bn]
            }
            row1 {
                lassign $par k W L nf
                lassign [ringof $k $id] rk bn
                lassign [region_size [list [list $k $W $L $nf]]] w h
                lassign [place $w $h] x y
                lassign [region $x $y [list [list $k $W $L $nf ${p}_g ${p}_d ${p}_s]] $rk $bn m1] infos box
                set nets [list ${p}_g ${p}_d ${p}_s $bn]
            }
            stack1 {
                lassign $par k W L nfa nfb
                lassign [ringof $k $id] rk bn
                set rs [list [list $k $W $L $nfa ${p}_ag ${p}_ad ${p}_as] [list $k $W $L $nfb ${p}_bg ${p}_bd ${p}_bs]]
                lassign [region_size $rs] w h
                lassign [place $w $h] x y
                lassign [region $x $y $rs $rk $bn m1] infos box
                lassign $infos ia ib
                set ov [expr {min([dict get $ia x1], [dict get $ib x1]) - max([dict get $ia x0], [dict get $ib x0])}]
                lappend par [expr {$ov * 0.005}]
                set nets [list ${p}_ag ${p}_ad ${p}_as ${p}_bg ${p}_bd ${p}_bs $bn]
            }
            rowm1 {
                # a met2 trunk across a met1-bus row
                lassign $par k W L nf pos
                lassign [ringof $k $id] rk bn
                lassign [region_size [list [list $k $W $L $nf]]] w h
                lassign [place $w $h] x y
                lassign [region $x $y [list [list $k $W $L $nf ${p}_g ${p}_d ${p}_s]] $rk $bn m1] infos box
                set i [lindex $infos 0]
                set xc [dict get $i xc]
                switch -- $pos {
                    dstrip { set lx [lindex $xc 1] }
                    sstrip { set lx [lindex $xc 2] }
                    gate   { set lx [expr {([lindex $xc 1] + [lindex $xc 2]) / 2}] }
                }
                set ya [dict get $i below]; set yb [dict get $i top]
                paint::R m2 [expr {$lx - 26}] $ya [expr {$lx + 26}] $yb
                lab ${p}_m m2 $lx [expr {($ya + $yb) / 2}]
                lappend par [expr {($yb - $ya) * 0.005}]
                set nets [list ${p}_g ${p}_d ${p}_s $bn ${p}_m]
            }
            plate {
                # a met3 plate (a MIM bottom plate) over a met1-bus row and its ring
                lassign $par k W L nf
                lassign [ringof $k $id] rk bn
                lassign [region_size [list [list $k $W $L $nf]]] w h
                lassign [place $w $h] x y
                lassign [region $x $y [list [list $k $W $L $nf ${p}_g ${p}_d ${p}_s]] $rk $bn m1] infos box
                set i [lindex $infos 0]
                paint::R m3 {*}$box
                lab ${p}_p m3 [expr {[lindex $box 0] + 60}] [expr {[lindex $box 1] + 60}]
                lappend par [expr {([dict get $i x1] - [dict get $i x0]) * 0.005}]
                set nets [list ${p}_g ${p}_d ${p}_s $bn ${p}_p]
            }
            plateline {
                # a line of one layer, 10 um, wholly under a 12 um met3 plate
                lassign $par layer wum
                set wu [u $wum]
                lassign [place [u 12] [u 12]] x y
                paint::R m3 $x $y [expr {$x + [u 12]}] [expr {$y + [u 12]}]
                lab ${p}_p m3 [expr {$x + 60}] [expr {$y + 60}]
                paint::R $layer [expr {$x + [u 1]}] [expr {$y + [u 6]}] [expr {$x + [u 11]}] [expr {$y + [u 6] + $wu}]
                lab ${p}_l0 $layer [expr {$x + [u 6]}] [expr {$y + [u 6] + $wu / 2}]
                set nets [list ${p}_l0 ${p}_p]
            }
            rowm {
                lassign $par k W L nf layer pos
                lassign [ringof $k $id] rk bn
                lassign [region_size [list [list $k $W $L $nf]]] w h
                lassign [place $w $h] x y
                lassign [region $x $y [list [list $k $W $L $nf ${p}_g ${p}_d ${p}_s]] $rk $bn] infos box
                set i [lindex $infos 0]
                set xc [dict get $i xc]; set y0 [dict get $i y0]; set Wu [dict get $i W]
                set x0 [dict get $i x0]; set x1 [dict get $i x1]
                if {$layer eq "m3"} {
                    switch -- $pos {
                        dstrip { set lx [lindex $xc 1] }
                        sstrip { set lx [lindex $xc 2] }
                        gate   { set lx [expr {([lindex $xc 1] + [lindex $xc 2]) / 2}] }
                    }
                    set ya [dict get $i below]; set yb [dict get $i top]
                    paint::R m3 [expr {$lx - 34}] $ya [expr {$lx + 34}] $yb
                    lab ${p}_m m3 $lx [expr {($ya + $yb) / 2}]
                    lappend par [expr {($yb - $ya) * 0.005}]
                } else {
                    lassign [dict get $i gbar] gx0 gy0 gx1 gy1
                    switch -- $pos {
                        dbus { set ly [expr {$y0 + $Wu - 32}] }
                        sbus { set ly [expr {$y0 + 32}] }
                        gbar { set ly [expr {($gy0 + $gy1) / 2}] }
                        mid  { set ly [expr {$y0 + $Wu / 2}] }
                    }
                    paint::R m4 $x0 [expr {$ly - 34}] $x1 [expr {$ly + 34}]
                    lab ${p}_m m4 [expr {($x0 + $x1) / 2}] $ly
                    lappend par [expr {($x1 - $x0) * 0.005}]
                }
                set nets [list ${p}_g ${p}_d ${p}_s $bn ${p}_m]
            }
            lines {
                set gaps [lassign $par layer wum len]
                set wu [u $wum]; set lu [u $len]
                set h [expr {$wu}]
                foreach g $gaps { set h [expr {$h + [u $g] + $wu}] }
                lassign [place $lu $h] x y
                set nets {}
                set yy $y
                for {set j 0} {$j <= [llength $gaps]} {incr j} {
                    paint::R $layer $x $yy [expr {$x + $lu}] [expr {$yy + $wu}]
                    lab ${p}_l$j $layer [expr {$x + $lu / 2}] [expr {$yy + $wu / 2}]
                    lappend nets ${p}_l$j
                    if {$j < [llength $gaps]} { set yy [expr {$yy + $wu + [u [lindex $gaps $j]]}] }
                }
            }
            cross {
                lassign $par lo up n
                set wl [dict get $LW $lo]; set wu [dict get $LW $up]
                set lu [u 20]
                lassign [place $lu [u 14]] x y
                set yl [expr {$y + [u 2]}]
                paint::R $lo $x $yl [expr {$x + $lu}] [expr {$yl + $wl}]
                lab ${p}_lo $lo [expr {$x + 100}] [expr {$yl + $wl / 2}]
                for {set j 0} {$j < $n} {incr j} {
                    set ux [expr {$x + [u 2] + $j * [u 3]}]
                    paint::R $up $ux $y [expr {$ux + $wu}] [expr {$y + [u 14]}]
                }
                # the crossing lines joined 12 um above the crossed line (outside its halo)
                paint::R $up [expr {$x + [u 2]}] [expr {$y + [u 14] - $wu}] [expr {$x + [u 2] + ($n - 1) * [u 3] + $wu}] [expr {$y + [u 14]}]
                lab ${p}_up $up [expr {$x + [u 2] + $wu / 2}] [expr {$y + [u 13]}]
                set nets [list ${p}_lo ${p}_up]
            }
            default { error "unknown structure type $type" }
        }
        # box: the guard ring's outer box (5 nm units; the n-well reaches 0.2 um beyond it)
        puts $f [join [list $id $type $par $nets $box] \t]
    }
    close $f
}
