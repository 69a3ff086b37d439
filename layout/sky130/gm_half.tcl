# gm_half: one side of the symmetric transconductor gm_unit (cells/sky130/gm_unit.spice), drawn in
# Magic Tcl from the schematic's own device lines. The tiler (gm_unit.tcl) mirrors it about the
# symmetry axis x = 0 (this cell lies at x < 0) with the nets exchanged v1<->v3, v2<->v4,
# inp<->inn, outn<->outp.
#
# Placement (bottom to top, one region a body):
#   nfet region (p-tap ring, gnd):  XCxn, XCdn (Nauta pair of this output), M12 (CM device),
#                                   M8c/M4c, M8o/M4o, M8/M4 halves
#   native region (MV p-tap ring):  M6/M2 halves
#   n-well v1 / n-well v3:          M3 half / M7 half (the input PMOS, body = source)
#   n-well vl:                      M5/M1 halves (PMOS diodes)
#   n-well vdd:                     MPn (three rows), MSn, half of MPd
# Matching: every matched pair (input NMOS M2/M6, input PMOS M3/M7, PMOS diodes M1/M5, NMOS
# diodes M4/M8, mirrors M4o/M8o, feeders M4c/M8c) is split in two halves of equal fingers drawn
# in two rows of this cell, the cell's own device in one row and its partner in the other. The
# mirror copy puts the partner's half in the first row's place and vice versa, so each device of a
# pair has one half at (-x, ya) and one at (+x, yb): both centroids sit on the axis at (ya+yb)/2.
# A linear gradient in x or y then shifts both devices of a pair alike (a cross-coupled quad). The
# output-side devices (M12, MPn, MSn, the Nauta pair) are mirror images of their partners only.
#
# Every row's fingers, finger width and length come from the schematic line (lib/schematic.tcl);
# a pair's fingers must be even. Environment: UTGMC_SCH (schematic), UTGMC_OUT (folder for the .mag
# files), UTGMC_FAULT (a planted fault, see faults below; empty for the clean cell).
set here [file dirname [file normalize [info script]]]
source [file join $here lib paint.tcl]
source [file join $here lib rows.tcl]
source [file join $here lib schematic.tcl]
source [file join $here lib env.tcl]

lassign [utgmc::env] sch out fault
set dev [schematic::devices $sch gm_unit]

# rows: name, schematic device, share (all, half, or part k/N of a folded device), gate, drain, source
set regions {
    nfet {p gnd {
        {XCxn all outp outn gnd}  {XCdn all outn outn gnd}  {XM12 all vcmc outn gnd}
        {XM8c half v4 vbp gnd}    {XM4c half v2 vbp gnd}
        {XM8o half v4 outp gnd}   {XM4o half v2 outn gnd}
        {XM8 half v4 v4 gnd}      {XM4 half v2 v2 gnd}}}
    native {mvp gnd {
        {XM6 half inn v3 v4}      {XM2 half inp v1 v2}}}
    well_v1 {n v1 {
        {XM3 half inn v2 v1}}}
    well_v3 {n v3 {
        {XM7 half inp v4 v3}}}
    well_vl {n vl {
        {XM5 half v3 v3 vl}       {XM1 half v1 v1 vl}}}
    well_vdd {n vdd {
        {XMPn 1/3 vbp outn vdd}   {XMPn 2/3 vbp outn vdd}   {XMPn 3/3 vbp outn vdd}
        {XMSn all vbs outn vdd}   {XMPd half vbp vbp vdd}}}
}

# finger count and kind of one row
proc row_size {dev name share} {
    set d [dict get $dev [string tolower $name]]
    set nf [dict get $d fingers]
    switch -- $share {
        all    { set n $nf }
        half   { if {$nf % 2} { error "$name: $nf fingers cannot be split into two matched halves" }
                 set n [expr {$nf / 2}] }
        default {
            # part k of N: a long device folded into N rows of near-equal fingers
            if {![regexp {^(\d+)/(\d+)$} $share -> k parts] || $k < 1 || $k > $parts} {
                error "$name: row share '$share' is not all, half or k/N"
            }
            set n [expr {$nf / $parts + ($k <= $nf % $parts ? 1 : 0)}]
        }
    }
    switch -glob -- [dict get $d model] {
        *nfet_03v3_nvt { set k nnat }
        *nfet_01v8_lvt { set k nlvt }
        *pfet_01v8_lvt { set k plvt }
        default { error "$name: model [dict get $d model] has no row kind" }
    }
    return [list $k $n [schematic::units [dict get $d fw]] [schematic::units [dict get $d l]]]
}

# planted faults drawn in the half: a size, a short (the others edit the tiling, gm_unit.tcl)
if {$fault eq "nmos_wide"} {
    # input NMOS 20 % wider in the layout only
    foreach n {xm2 xm6} { dict set dev $n fw [expr {[dict get $dev $n fw] * 1.2}] }
}

load gm_half -silent
box values 0 0 0 0

# widest row of every region (the regions are left-aligned at the channel)
set rwmax 0
dict for {reg spec} $regions {
    lassign $spec rk rnet rrows
    foreach r $rrows {
        lassign [row_size $dev [lindex $r 0] [lindex $r 1]] k n fw l
        set len [expr {$n * ($l + $paint::SD) + $paint::SD}]
        set rwmax [expr {max($rwmax, $len)}]
    }
}
set ringw 58
set AX 200                                        ;# region edge to the axis (1 um each side)
set XR0 [expr {-($AX + $rwmax + 2 * ($rows::GX + $ringw) + 80)}]   ;# regions' left edge (n-well)
set gap 300                                       ;# between regions (n-well spacing 1.27 um)

set y 0
set ybot $y
dict for {reg spec} $regions {
    lassign $spec rk rnet rrows
    set rx1 [expr {$XR0 + 40}]
    set ry1 [expr {$y + 40}]
    set cur [expr {$ry1 + $ringw + $rows::GX}]
    set xmax $XR0
    set x0 [expr {$rx1 + $ringw + $rows::GX}]
    foreach r $rrows {
        lassign $r name share g d s
        lassign [row_size $dev $name $share] k n fw l
        set below [expr {$fw < $rows::NARROW ? 176 : 26}]
        set y0 [expr {$cur + $below}]
        set info [rows::row $k $x0 $y0 $fw $l $n $g $d $s]
        if {$fault eq "vcmc_gnd" && $name eq "XM12"} {
            # vcmc shorted to gnd: met1 along the first source strip (from its pad at the bottom)
            # up to the gate bar
            set xs [lindex [dict get $info xc] 0]
            paint::R m1 [expr {$xs - 26}] $y0 [expr {$x0 + $paint::SD + 30}] [expr {$y0 + $fw + 88}]
        }
        set xmax [expr {max($xmax, [dict get $info x1])}]
        set cur [expr {[dict get $info top] + $rows::RG}]
    }
    set rx2 [expr {$xmax + $rows::GX + $ringw}]
    set ry2 [expr {$cur - $rows::RG + $rows::GX + $ringw}]
    paint::ring_cell $rk $rx1 $ry1 $rx2 $ry2 gm_half
    # the well is painted with the devices as well as in the ring cell: Magic extracts a pfet only
    # when its well is in the same cell (a well only in the ring cell drops every pfet silently)
    if {$rk eq "n"} { paint::R nwell [expr {$rx1 - 40}] [expr {$ry1 - 40}] [expr {$rx2 + 40}] [expr {$ry2 + 40}] }
    rows::tie $rnet $rx1 $ry1
    set y [expr {$ry2 + 40 + $gap}]
}
set ytop [expr {$y - $gap}]

set tr [rows::trunks $XR0 150]
rows::land

# the tiler reads the trunks (net -> x y0 y1) and the extent
set f [open [file join $out gm_half.geom] w]
puts $f [list trunks $tr ybot $ybot ytop $ytop xaxis 0]
close $f
save [file join $out gm_half]
quit -noprompt
