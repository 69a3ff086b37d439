#!/usr/bin/env tclsh
# Write a sized variant of the transconductor for the architecture budget (make budget): gm_unit,
# its cm_replica and the gm bench environment (gm_env.inc: the CM-ground finder's replica half
# branches), taken from cells/sky130 and benches/sky130 by command and resized, same subckt names
# and pins, so that tcl/corner.tcl runs them with -gmcell/-cmcell/-env. Not a signed-off cell.
#
# Sizes (defaults: the committed cell), every fingered device per gate (w=<finger> m=<n> mult=<n>):
#   pw pm    PMOS diode M1/M5 and input PMOS M3/M7: finger width (um), gates        8.4 16
#   nw nm nl native input NMOS M2/M6: finger width, gates, L                       1 16 0.6
#   dw dm dl NMOS diode M4/M8: finger width, gates, L (the mirrors take dw, dl)    0.875 8 0.35
#   km       NMOS output mirror M4o/M8o gates: the mirror ratio is K = km/dm        22
#   vbp      cell: the output sources track the cell's own branch currents through M4c/M8c into
#              MPd (the committed cell); under mismatch of M4c against M8c vbp carries
#              eps*(I1-I2)/4 of the differential signal.
#            sense: the sources track the input common mode through two CM-sense half branches
#              (each a scaled copy of the cell's half: SA with both input gates on inp, SB with
#              both on inn), whose NMOS diodes feed MPd through SAc/SBc. I_SA + I_SB =
#              I0(vic + vid/2) + I0(vic - vid/2) holds no first-order vid nominally, and a
#              mismatch eps between SA and SB leaks eps*dI0/dVcm*vid/2: zero only on the bottom
#              of I0's valley in the CM (see fstep). Under mismatch each cell sits off its own
#              valley by millivolts, where the valley is steep, so vbp does carry differential
#              signal: 66.7 mV/V rms over 30 draws for the point of analysis/budget_point.tsv
#              against 34.5 for the committed cell (reports/budget.md). M4c/M8c leave the
#              NMOS-diode nodes v2/v4 (faster).
#            ctl: the sense branches as in sense mode, and the CM control acts on vbp instead of
#              on NMOS sinks at the outputs: XNct (gate vcmc) sinks from vbp, XPdl (gate vbs, a
#              small fixed current) sources into it, so the loop moves every tracking source up
#              or down around the sense current; M11/M12 and the static sources MS leave the
#              cell (their surplus, which the CM devices burnt at the hot corners, goes), vbs
#              becomes the bias of XPdl. The replica takes the same output structure (NPo on its
#              own diode vbr fed by two sense half branches as the cell's, XNctr, XPdlr), its loop amplifier's
#              inputs swapped (vcmc now lowers the sources as it rises)
#            replica: the whole source on the replica's static bias vbs (no tracking: no
#              signal on the sources' bias, but the output CM follows K*dI0/dVcm of the input CM:
#              CMRR 49 dB with the CM ground on the valley's bottom, 30 dB 1 mV off, 21 dB
#              3 mV off, at tt; reports/budget.md)                                   cell
#   spm snm sdm  sense mode: gates of the sense branches' PMOS (diode and input), native, NMOS
#              diode                                                                pm/4 nm/4 dm/4
#   scm mpd  sense mode: gates of SAc/SBc (each) and of MPd (0.25 I0 a gate)      sdm 8*scm/dm
#   msm      static source gates per output on vbs (cell and sense modes)          2
#   mp       tracking source gates per output on vbp (cell and sense modes)        4K
#   mpl      L of the tracking sources MPp/MPn and their diode MPd (um)             1.5
#   casc     sense mode: gate net of PMOS cascodes on the output sources (MPc/MNc over each
#              output's MP and MS, MPdc over MPd, and the same in the replica over NPo and Pd),
#              which hold the sources' Vsd equal to their diodes' whatever the output and supply
#              (the CLM spread of the source ratio, 0.975..1.10 of K over the corners, is the
#              CM devices' wasted current at the hot corners); none, vcmc or gnd           none
#   cl       L of the cascodes (um; fingers of 1.5 um as the sources)                 0.5
#   ctw ctl  ctl mode: W and L of the CM control sinks XNct/XNctr (um)               0.42 1
#   dll      ctl mode: L of the fixed sources XPdl/XPdlr (W 1.5 um on vbs)          6
#   sm       replica mode: source gates per output on vbs (0.25 I0 a gate)         4K + 2
#   ccm      cell mode: gates of M4c/M8c (each dm/2 gives (I1+I2)/2 into MPd)       dm/2
# The replica copies every change (its half is the cell's half; its output N8o = km, NPo = the
# source gates of one output), so the served cells keep matching it.
#   junc     1: every device of this bench copy of gm_unit gets the junction areas and perimeters
#              the layout gives it (per finger: ad = as = 0.145 W, pd = ps = W + 0.29, the
#              shared strips of the extraction of the drawn cell; a single-gate device 0.29 W
#              and 2 W + 0.58): the schematic has none, and they cost 11 % of the extracted
#              gm -3 dB frequency of today's cell                                    0
#   fstep    the bench's CM-ground finder: its two replica branches sit at +-fstep (V) about the
#              CM ground it reports (gm_env.inc: 0.1). The branch current I0(Vcm) has a valley
#              (a minimum) at the CM ground, steep and not symmetric (tt: +26 % at +-75 mV), so
#              a wide secant lands off its bottom (about 10 mV at 0.1 V), where dI0/dVcm is not
#              zero: with sources that do not track I0 that is the CM transconductance   0.1
#   fgain    the finder amplifier's gain (gm_env.inc: 100): it leaves vbal/fgain between the two
#              branches' diode voltages, a CM-ground error that grows as fstep shrinks   100
#   ncas     ctl mode, 1: NMOS cascodes on the mirrors, so that a short diode/mirror L (fast v2/v4
#              nodes) keeps a low output conductance. Every mirror drain moves to a node of its
#              own under an lvt NMOS cascode with the mirror's gate count (so the same current a
#              gate, the same Vgs, and every mirror drain at one voltage x): XK8o/XK4o between
#              outp/outn and M8o/M4o (xp, xn), XKAc/XKBc between vbp and the sense mirrors
#              SAc/SBc (xa, xb), and in the replica N8k over N8o and RAk/RBk over RAc/RBc. With
#              the sense mirrors at the outputs' Vds, the channel-length modulation that moves
#              the output mirror's ratio moves the tracking sources' ratio alike (the output CM
#              current cancels to first order: CMRR). Gates on vcn, made in the cell (no pin):
#              XPcb, a long PMOS on vbs (the replica's source bias, 0.5 I0 in its diode, so its
#              current is a fixed fraction of the branch current I0 at every corner), into
#              cds stacked NMOS diodes XNcb.. (lvt, as the cascodes): vcn = the sum of their Vgs
#              at a current density set by geometry relative to the cascodes', so
#              x = vcn - Vgs(cascode) tracks the NMOS threshold and I0 over process and
#              temperature (both diodes and cascode move together; what is left is
#              n kT/q ln(density ratios), 0.2..0.25 V below v2 here). The replica has its own
#              copy XPcr/XNcr.. on vcnr. With it the short mirrors' own output conductance
#              (m4o_gds 37..64 uS at L 0.18, against 12..16 at L 0.35) is hidden from the
#              outputs                                                                 0
#   ncl ncw  L and finger width of the cascodes (um)                                0.18 dw
#   cpl      L of the bias PMOS XPcb/XPcr (W 1.5 um, one gate on vbs)               6
#   cdw cdl cdm cds  the bias diodes: finger width, L, gates, how many stacked        0.42 1 1 1
#   cbm      > 0: the bottom diode of the stack is cbm gates of the mirror's own geometry
#              (dw, dl), so that vcn carries a diode voltage like v2's                  0
#   dcas     1 (with ncas): the NMOS diodes M4/M8, the sense diodes SA4/SB4, the replica's
#              N4, RA4/RB4 and the bench finder's A4/B4 cascoded too (XKM4/XKM8, XKSA4/XKSB4,
#              XNk4, XRAk4/XRBk4, XAk4/XBk4 on vcn; the diode's gate stays on the top node v2,
#              its drain sits at d2 under the cascode): the diodes then see the mirrors' Vds and
#              K = km/dm holds whatever the CLM of a short L (without it the mirrors at x below
#              v2 lose 7..15 % of K at L 0.18, which costs I0: rail and current). The rail is
#              unchanged (v2 is still one Vgs; the diode cascode needs only v2 - x > Vdsat). The
#              diode node's impedance becomes (1 + s C(d2)/gm(cascode))/gm(M4): a zero, inductive
#              peaking of v2/v4 that dcf/dcl set (more Cgs at d2, lower zero)            0
#   dcf dcl  the diode cascodes: dcf times the diode's gates, L (default ncl)        1 ncl
#   ccs      the replica loop's compensation MIM (side, um)                          10
#   ccn      gates (5 x 5 um) of an NMOS gate capacitor on vcmc added to it. In ctl mode the
#              replica loop (vcmc -> XNctr -> vbr -> NPo, mp/mpd times -> vs -> amplifier) has
#              40 dB and its two inner poles (vbr, vs) near 30..70 MHz: with the 0.2 pF MIM
#              alone its phase margin is -1..7 degrees (it rings, and the cascodes' higher vs
#              impedance makes it oscillate: cm_err -698 mV); 16 gates (about 3 pF) give
#              60..80 degrees                                                           0
#   fset     a .nodeset of the finder's vbal in gm_env.inc (V; none: no nodeset)      none
#   wire     a file of "node other c_fF" lines (tcl/budget or analysis/budget_floorplan.py): the
#              wiring allowance of a planned layout, added as capacitors inside this bench copy of
#              gm_unit (other = gnd or a net of the cell); never in a cell           none
# usage: unit_cells.tcl OUTDIR ?key value ...?
source [file join [file dirname [file dirname [info script]]] lib netedit.tcl]
namespace import netedit::body netedit::plant
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} { puts stderr "usage: unit_cells.tcl OUTDIR ?key value ...?"; exit 2 }
set outdir [lindex $argv 0]
array set p {pw 8.4 pm 16 nw 1 nm 16 nl 0.6 dw 0.875 dm 8 dl 0.35 km 22 vbp cell sm "" ccm "" wire ""
             spm "" snm "" sdm "" scm "" mpd "" msm 2 mp "" mpl 1.5 casc none cl 0.5
             ctw 0.42 ctl 1 dll 6 junc 0 fstep 0.1 fgain 100 ncas 0 ncl 0.18 ncw "" cpl 6 cdw 0.42 cdl 1 cdm 1 cds 1 cbm 0 dcas 0 dcf 1 dcl "" ccs 10 ccn 0 fset ""}
foreach {k v} [lrange $argv 1 end] {
    if {![info exists p($k)]} { puts stderr "unknown size '$k' (known: [lsort [array names p]])"; exit 2 }
    set p($k) $v
}
if {$p(vbp) ni {cell sense ctl replica}} { puts stderr "vbp must be cell, sense, ctl or replica"; exit 2 }
set ctl [expr {$p(vbp) eq "ctl"}]
if {$p(ncas) ni {0 1}} { puts stderr "ncas must be 0 or 1"; exit 2 }
if {$p(ncas) && !$ctl} { puts stderr "ncas 1 needs vbp ctl (the cascodes sit over the ctl mode's sense mirrors)"; exit 2 }
if {$p(dcas) ni {0 1} || ($p(dcas) && !$p(ncas))} { puts stderr "dcas must be 0 or 1, and 1 needs ncas 1"; exit 2 }
if {$ctl} { set p(vbp) sense; set p(msm) 0 }
foreach {k of} {spm pm snm nm sdm dm} { if {$p($k) eq ""} { set p($k) [expr {max(1, $p($of)/4)}] } }
if {$p(scm) eq ""} { set p(scm) $p(sdm) }
# the sense branches must be scaled copies of the half (their CM response is the core's): with pm
# 22 the default spm 5 is 0.227 of it against 0.25 for the native and the diode, and the sources
# no longer follow the core's dI0/dVcm (CMRR 15 dB, cm_err -0.7 V at ss/0 C: the UcF point)
if {$p(vbp) eq "sense" && ($p(spm)*$p(dm) != $p(sdm)*$p(pm) || $p(snm)*$p(dm) != $p(sdm)*$p(nm))} {
    puts stderr "unit_cells: warning: sense branches are not a scaled copy of the half (spm/pm, snm/nm, sdm/dm = $p(spm)/$p(pm), $p(snm)/$p(nm), $p(sdm)/$p(dm))"
}
if {$p(mpd) eq ""} { set p(mpd) [expr {int(round(8.0*$p(sdm)/$p(dm)*$p(scm)/$p(sdm)))}] }
foreach k {pm nm dm km} {
    if {![string is integer -strict $p($k)] || $p($k) < 1} { puts stderr "$k must be a whole gate count"; exit 2 }
}
set K [expr {double($p(km))/$p(dm)}]
if {$p(sm) eq ""} { set p(sm) [expr {int(round(4*$K + 2))}] }
if {$p(ccm) eq ""} { set p(ccm) [expr {$p(dm)/2}] }
# a device line NAME ... with new w/l/m: the finger width, length and gate count
proc dev {b name w l m} {
    plant $b "(?n)^($name\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+)\\s+w=\\S+\\s+l=\\S+\\s+m=\\S+\\s+mult=\\S+$" \
        "\\1 w=$w l=$l m=$m mult=$m" 1
}
# the cascode bias diode(s): N diode-connected NMOS stacked from TOP to gnd (names NAME, NAME2, ...),
# each of MODEL except the bottom one, which is of BOTTOM when given
proc diodes {name top n model {bottom ""}} {
    set s ""; set hi $top
    for {set i 1} {$i <= $n} {incr i} {
        set lo [expr {$i == $n ? "gnd" : "${top}_$i"}]
        set m [expr {$i == $n && $bottom ne "" ? $bottom : $model}]
        append s "$name[expr {$i == 1 ? "" : $i}] $hi $hi $lo gnd $m\n"
        set hi $lo
    }
    return $s
}
set u [body gm_unit]
foreach d {XM1 XM5 XM3 XM7} { set u [dev $u $d $p(pw) 0.35 $p(pm)] }
foreach d {XM2 XM6} { set u [dev $u $d $p(nw) $p(nl) $p(nm)] }
foreach d {XM4 XM8} { set u [dev $u $d $p(dw) $p(dl) $p(dm)] }
foreach d {XM8o XM4o} { set u [dev $u $d $p(dw) $p(dl) $p(km)] }
set r [body cm_replica]
set r [dev $r XN1 $p(pw) 0.35 $p(pm)]
set r [dev $r XN3 $p(pw) 0.35 $p(pm)]
set r [dev $r XN2 $p(nw) $p(nl) $p(nm)]
set r [dev $r XN4 $p(dw) $p(dl) $p(dm)]
set r [dev $r XN8o $p(dw) $p(dl) $p(km)]
set r [dev $r XN4c $p(dw) $p(dl) [expr {$p(dm)/2}]]
set mp [expr {$p(mp) eq "" ? int(round(4*$K)) : $p(mp)}]
switch -- $p(vbp) {
    cell {
        foreach d {XM4c XM8c} { set u [dev $u $d $p(dw) $p(dl) $p(ccm)] }
        # MPd carries 2 ccm/dm (I1+I2)/2 at 0.25 I0 a gate; the sources MPp/MPn K I0
        set u [dev $u XMPd 1.5 $p(mpl) [expr {int(round(4.0*$p(ccm)/$p(dm)*2))}]]
        foreach d {XMPp XMPn} { set u [dev $u $d 1.5 $p(mpl) $mp] }
        foreach d {XMSp XMSn} { set u [dev $u $d 1.5 1.5 $p(msm)] }
        set r [dev $r XNPo 1.5 1.5 [expr {$mp + $p(msm)}]]
    }
    sense {
        # MPd carries (scm/sdm)(I_SA + I_SB) = 2 (scm/sdm) q I0 with q the branches' scale; the
        # sources keep 0.25 I0 a gate only if mpd matches it: K I0 from mp gates needs
        # MPd's density equal to it, so mpd = 8 q scm/sdm (checked below)
        set q [expr {double($p(sdm))/$p(dm)}]
        set dens [expr {2.0*$p(scm)/$p(sdm)*$q/$p(mpd)}]
        if {abs($dens - 0.25) > 1e-9} { puts stderr "sense mode: MPd at [format %.3f $dens] I0 a gate, not 0.25 (set mpd = [expr {8*$q*$p(scm)/$p(sdm)}])"; exit 2 }
        foreach d {XM4c XM8c} { set u [plant $u "(?n)^$d\\s.*\\n" "" 1] }
        set u [dev $u XMPd 1.5 $p(mpl) $p(mpd)]
        foreach d {XMPp XMPn} { set u [dev $u $d 1.5 $p(mpl) $mp] }
        if {$p(msm) > 0} { foreach d {XMSp XMSn} { set u [dev $u $d 1.5 1.5 $p(msm)] } }
        set sense "* CM-sense half branches (scaled copies of the half; both input gates on one input)\n"
        foreach {h in} {A inp B inn} {
            set n [string tolower $h]
            append sense "XS${h}1 s${n}1 s${n}1 vl vl sky130_fd_pr__pfet_01v8_lvt w=$p(pw) l=0.35 m=$p(spm) mult=$p(spm)\n"
            append sense "XS${h}2 s${n}1 $in s${n}2 gnd sky130_fd_pr__nfet_03v3_nvt w=$p(nw) l=$p(nl) m=$p(snm) mult=$p(snm)\n"
            append sense "XS${h}3 s${n}2 $in s${n}1 s${n}1 sky130_fd_pr__pfet_01v8_lvt w=$p(pw) l=0.35 m=$p(spm) mult=$p(spm)\n"
            append sense "XS${h}4 s${n}2 s${n}2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=$p(dw) l=$p(dl) m=$p(sdm) mult=$p(sdm)\n"
            append sense "XS${h}c vbp s${n}2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=$p(dw) l=$p(dl) m=$p(scm) mult=$p(scm)\n"
        }
        set u [plant $u "(?n)^(\\.ends gm_unit)" "$sense\\1" 1]
        set r [dev $r XNPo 1.5 1.5 [expr {$mp + $p(msm)}]]
        if {$p(casc) ne "none"} {
            set g $p(casc)
            set nc [expr {$mp + $p(msm)}]
            # cell: MP and MS of each output drain into yp/yn, the cascode takes them to the output
            foreach {o y} {outp yp outn yn} {
                set u [plant $u "(?n)^(XM\[PS\][string index $o end]) $o " "\\1 $y " 2]
                set u [plant $u "(?n)^(\\.ends gm_unit)" "XMc[string index $o end] $o $g $y vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=$p(cl) m=$nc mult=$nc\n\\1" 1]
            }
            set u [plant $u "(?n)^XMPd vbp vbp vdd vdd " "XMPd yd vbp vdd vdd " 1]
            set u [plant $u "(?n)^(\\.ends gm_unit)" "XMdc vbp $g yd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=$p(cl) m=$p(mpd) mult=$p(mpd)\n\\1" 1]
            # replica: NPo and its bias diode Pd the same way (gate net: the replica's own vcmc or gnd)
            set r [plant $r "(?n)^XNPo vs " "XNPo ys " 1]
            set r [plant $r "(?n)^XPd  vbs vbs " "XPd  yb vbs " 1]
            set r [plant $r "(?n)^(\\.ends cm_replica)" "XNc  vs $g ys vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=$p(cl) m=$nc mult=$nc\nXPdc vbs $g yb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=$p(cl) m=2 mult=2\n\\1" 1]
        }
    }
    replica {
        foreach d {XM4c XM8c XMPd XMPp XMPn} { set u [plant $u "(?n)^$d\\s.*\\n" "" 1] }
        foreach d {XMSp XMSn} { set u [dev $u $d 1.5 1.5 $p(sm)] }
        set r [dev $r XNPo 1.5 1.5 $p(sm)]
    }
}
if {$ctl} {
    # CM control on vbp: no CM sinks, no static sources at the outputs
    foreach d {XM11 XM12 XMSp XMSn} { set u [plant $u "(?n)^$d\\s.*\\n" "" 1] }
    set u [plant $u "(?n)^(\\.ends gm_unit)" "* CM control on vbp: sink on vcmc, fixed source on vbs\nXNct vbp vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=$p(ctw) l=$p(ctl) m=1 mult=1\nXPdl vbp vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=$p(dll) m=1 mult=1\n\\1" 1]
    set r [plant $r "(?n)^XN10\\s.*\\n" "" 1]
    set r [plant $r "(?n)^XNPo vs vbs " "XNPo vs vbr " 1]
    set r [plant $r "(?n)^XN7  a vs tail tail " "XN7  a vcmg tail tail " 1]
    set r [plant $r "(?n)^XN8  vcmc vcmg tail tail " "XN8  vcmc vs tail tail " 1]
    # the replica's sources get their bias exactly as the cell's do: two sense half branches
    # (gates on the CM ground) into the diode vbr, the same CM control pair on it
    set rs "* the cell's output source structure: diode vbr fed by two sense half branches, CM control on vbr\n"
    append rs "XPr  vbr vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=$p(mpl) m=$p(mpd) mult=$p(mpd)\n"
    foreach h {A B} {
        set n [string tolower $h]
        append rs "XR${h}1 r${n}1 r${n}1 vl vl sky130_fd_pr__pfet_01v8_lvt w=$p(pw) l=0.35 m=$p(spm) mult=$p(spm)\n"
        append rs "XR${h}2 r${n}1 vcmg r${n}2 gnd sky130_fd_pr__nfet_03v3_nvt w=$p(nw) l=$p(nl) m=$p(snm) mult=$p(snm)\n"
        append rs "XR${h}3 r${n}2 vcmg r${n}1 r${n}1 sky130_fd_pr__pfet_01v8_lvt w=$p(pw) l=0.35 m=$p(spm) mult=$p(spm)\n"
        append rs "XR${h}4 r${n}2 r${n}2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=$p(dw) l=$p(dl) m=$p(sdm) mult=$p(sdm)\n"
        append rs "XR${h}c vbr r${n}2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=$p(dw) l=$p(dl) m=$p(scm) mult=$p(scm)\n"
    }
    append rs "XNctr vbr vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=$p(ctw) l=$p(ctl) m=1 mult=1\n"
    append rs "XPdlr vbr vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=$p(dll) m=1 mult=1\n"
    set r [plant $r "(?n)^(\\.ends cm_replica)" "$rs\\1" 1]
    if {$p(ncas)} {
        # NMOS cascodes (header: ncas). Each mirror drain moves to a node of its own under a cascode
        # with the mirror's gate count (the same current a gate, so the same Vgs: every mirror
        # drain sits at the same voltage), all cascode gates on vcn from the bias pair
        set cw [expr {$p(ncw) eq "" ? $p(dw) : $p(ncw)}]
        set nc "sky130_fd_pr__nfet_01v8_lvt w=$cw l=$p(ncl)"
        set nb "sky130_fd_pr__nfet_01v8_lvt w=$p(cdw) l=$p(cdl) m=$p(cdm) mult=$p(cdm)"
        set pb "sky130_fd_pr__pfet_01v8_lvt w=1.5 l=$p(cpl) m=1 mult=1"
        set bb [expr {$p(cbm) > 0 ? "sky130_fd_pr__nfet_01v8_lvt w=$p(dw) l=$p(dl) m=$p(cbm) mult=$p(cbm)" : ""}]
        set add "* NMOS cascodes over the output mirrors and the sense mirrors, gates on vcn\n"
        foreach {d o x m} [list XM8o outp xp $p(km) XM4o outn xn $p(km) XSAc vbp xa $p(scm) XSBc vbp xb $p(scm)] {
            set u [plant $u "(?n)^$d $o " "$d $x " 1]
            append add "XK[string range $d 2 end] $o vcn $x gnd $nc m=$m mult=$m\n"
        }
        append add "* cascode bias: a long PMOS on the replica's source bias vbs into an NMOS diode of low W/L\n"
        append add "XPcb vcn vbs vdd vdd $pb\n[diodes XNcb vcn $p(cds) $nb $bb]"
        set u [plant $u "(?n)^(\\.ends gm_unit)" "$add\\1" 1]
        # the replica's output mirror N8o and its sense mirrors RAc/RBc the same way, on its own bias pair
        set add "* the cell's cascodes: over N8o and the sense mirrors, gates on the replica's own vcnr\n"
        foreach {d o x m} [list XN8o vs xr $p(km) XRAc vbr xra $p(scm) XRBc vbr xrb $p(scm)] {
            set r [plant $r "(?n)^$d $o " "$d $x " 1]
            append add "[string range $d 0 end-1]k $o vcnr $x gnd $nc m=$m mult=$m\n"
        }
        append add "XPcr vcnr vbs vdd vdd $pb\n[diodes XNcr vcnr $p(cds) $nb $bb]"
        set r [plant $r "(?n)^(\\.ends cm_replica)" "$add\\1" 1]
        # the replica's output source NPo at the cell's source length mpl (the sense/ctl branch
        # above keeps it at 1.5 whatever mpl, which only matches the cell at mpl 1.5)
        set r [dev $r XNPo 1.5 $p(mpl) [expr {$mp + $p(msm)}]]
        if {$p(dcas)} {
            # the diodes cascoded too (header: dcas): each NMOS diode's drain moves under a cascode
            # of its own gate count on vcn, the diode's gate stays on the top node (v2, v4, ...)
            set add "* the NMOS diodes under cascodes of their own (gate on the top node, drain at the cascodes' level)\n"
            # their cascodes: dcf times the diode's gates, L dcl (default: the output cascodes' density and L)
            set dc "sky130_fd_pr__nfet_01v8_lvt w=$cw l=[expr {$p(dcl) eq "" ? $p(ncl) : $p(dcl)}]"
            foreach {d t y m} [list XM4 v2 d2 $p(dm) XM8 v4 d4 $p(dm) XSA4 sa2 dsa $p(sdm) XSB4 sb2 dsb $p(sdm)] {
                set u [plant $u "(?n)^$d $t $t gnd gnd " "$d $y $t gnd gnd " 1]
                set m [expr {$m*$p(dcf)}]
                append add "XK[string range $d 1 end] $t vcn $y gnd $dc m=$m mult=$m\n"
            }
            set u [plant $u "(?n)^(\\.ends gm_unit)" "$add\\1" 1]
            set add "* the cell's diode cascodes\n"
            foreach {d t y m} [list XN4 r2 dr $p(dm) XRA4 ra2 dra $p(sdm) XRB4 rb2 drb $p(sdm)] {
                set r [plant $r "(?n)^($d\\s+)$t $t gnd gnd " "\\1$y $t gnd gnd " 1]
                set m [expr {$m*$p(dcf)}]
                append add "[string range $d 0 end-1]k[string index $d end] $t vcnr $y gnd $dc m=$m mult=$m\n"
            }
            set r [plant $r "(?n)^(\\.ends cm_replica)" "$add\\1" 1]
        }
    }
}
if {$p(ccs) != 10} {
    # the replica loop's compensation capacitor (MIM, square side in um): the dominant pole at vcmc
    set r [plant $r "(?n)^XCc  vcmc gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10$" "XCc  vcmc gnd sky130_fd_pr__cap_mim_m3_1 w=$p(ccs) l=$p(ccs)" 1]
}
if {$p(ccn) > 0} {
    # and/or an NMOS gate capacitor on vcmc (gates of 5 x 5 um, source/drain/body on gnd): vcmc sits
    # at 0.6..1 V, above the threshold at every corner, so the gate is inverted (about Cox, 4x the
    # MIM's density)
    set r [plant $r "(?n)^(XCc  vcmc gnd .*\\n)" "\\1XCn  gnd vcmc gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=5 m=$p(ccn) mult=$p(ccn)\n" 1]
}
if {$p(junc)} {
    set out {}
    foreach l [split $u \n] {
        if {[regexp {^X\S+ .* w=(\S+) l=\S+ (m=\S+ mult=\S+|nf=1)$} $l -> w form]} {
            if {$form eq "nf=1"} {
                set a [expr {0.29*$w}]; set pp [expr {2*$w + 0.58}]
            } else {
                set a [expr {0.145*$w}]; set pp [expr {$w + 0.29}]
            }
            append l [format " ad=%.4g as=%.4g pd=%.4g ps=%.4g" $a $a $pp $pp]
        }
        lappend out $l
    }
    set u [join $out \n]
}
if {$p(wire) ne ""} {
    # summed per ordered pair; the floorplan lists a coupling from both of its ends, so a pair
    # seen from both ends takes the mean of the two sums, a pair seen from one end its sum
    set f [open $p(wire)]; set lines [split [read $f] \n]; close $f
    set sum [dict create]
    foreach l $lines {
        set c [split $l \t]
        if {[string match #* $l] || [llength $c] < 3} continue
        lassign $c a b v
        if {![string is double -strict $v] || $v <= 0 || $a eq $b} continue
        dict set sum $a,$b [expr {([dict exists $sum $a,$b] ? [dict get $sum $a,$b] : 0.0) + $v}]
    }
    set add ""; set i 0; set done [dict create]
    dict for {k v} $sum {
        lassign [split $k ,] a b
        if {[dict exists $done $b,$a]} continue
        dict set done $a,$b 1
        if {[dict exists $sum $b,$a]} { set v [expr {($v + [dict get $sum $b,$a])/2.0}] }
        append add "Cwire[incr i] $a $b [format %.4g $v]f\n"
    }
    if {$i == 0} { puts stderr "wire file $p(wire) holds no capacitor"; exit 1 }
    set u [plant $u "(?n)^(\\.ends gm_unit)" "* wiring allowance (bench copy only): $p(wire)\n$add\\1" 1]
}
set hdr "* budget variant of gm_unit/cm_replica (tcl/budget/unit_cells.tcl): [join [lmap k [lsort [array names p]] {set x "$k=$p($k)"}] { }], K=[format %.3g $K]; not signed off"
netedit::write [file join $outdir gm_unit.spice] $hdr [list $u]
netedit::write [file join $outdir cm_replica.spice] $hdr [list $r]
# the bench's CM-ground finder: full-size copies of the variant's half branch (A at +0.1 V, B at -0.1 V)
set f [open [file join $root benches sky130 gm_env.inc]]; set e [read $f]; close $f
foreach h {A B} {
    set e [dev $e X${h}1 $p(pw) 0.35 $p(pm)]
    set e [dev $e X${h}3 $p(pw) 0.35 $p(pm)]
    set e [dev $e X${h}2 $p(nw) $p(nl) $p(nm)]
    set e [dev $e X${h}4 $p(dw) $p(dl) $p(dm)]
}
if {$p(ncas) && $p(dcas)} {
    # the finder's half branches are copies of the cell's half: their diodes cascoded the same way,
    # on a copy of the cell's bias pair (fed from vbs like the cell's)
    set add "* the variant's diode cascodes (unit_cells.tcl dcas) and their bias pair\n"
    foreach h {A B} {
        set n [string tolower $h]
        set e [plant $e "(?n)^X${h}4 ${n}2 ${n}2 0 0 " "X${h}4 d$n ${n}2 0 0 " 1]
        set m [expr {$p(dm)*$p(dcf)}]
        append add "X${h}k4 ${n}2 vcnf d$n 0 $dc m=$m mult=$m\n"
    }
    append add "XPcf vcnf vbs vdd vdd $pb\n[string map {gnd 0} [diodes XNcf vcnf $p(cds) $nb $bb]]"
    append e $add
}
if {$p(fset) ne ""} {
    # a starting point for the finder (a nodeset, not a source): at low rails both finder branches
    # saturate on their PMOS inputs and carry equal currents whatever vbal, a false solution near
    # 0 V that a rail sweep starting at 0.6 V can stay in (seen once at fs/70 C with dcas)
    append e "* start the finder near the CM ground (unit_cells.tcl fset)\n.nodeset v(vbal)=$p(fset)\n"
}
if {$p(fgain) != 100} {
    # a high-gain finder needs a starting point for its DC solution (the gm_mc bench does the same)
    set e [plant $e "(?n)^Ebal vbx 0 b2 a2 100$" "Ebal vbx 0 b2 a2 $p(fgain)\n.nodeset v(vbal)=0.7" 1]
}
if {$p(fstep) != 0.1} {
    set e [plant $e "(?n)^Vdh vhi vbal 0.1$" "Vdh vhi vbal $p(fstep)" 1]
    set e [plant $e "(?n)^Vdl vbal vlo 0.1$" "Vdl vbal vlo $p(fstep)" 1]
}
set f [open [file join $outdir gm_env.inc] w]; puts $f $hdr; puts -nonewline $f $e; close $f
puts "unit_cells: $outdir K=[format %.3g $K] vbp=$p(vbp)"
