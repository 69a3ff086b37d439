* PLANTED FAULT (tests/sim/test_planted_fault.tcl): copy of cells/sky130/gm_unit.spice with the input
* NMOS M2/M6 at half width (8 um instead of 16 um, 8 fingers of 1 um instead of 16). On the good cell's
* lock rail (the tuning loop locks its replica, not this cell) the spec check must fail on HD3 or a gm row.
*
* gm_unit: symmetric CMOS transconductor (thesis Fig 4 core, Fig 11 output stage) on SKY130 (lvt, native input NMOS).
*
* Pins: inp inn outp outn vcmc vbs vl vdd gnd
*   inp, inn   differential input, biased at the CM ground (the input pair's balance point)
*   outp, outn output currents; gm is per output: i(outp) = gm*(v(inp)-v(inn)), i(outn) = -i(outp)
*   vcmc       CM control net from cm_replica (gates of the CM devices M11, M12)
*   vbs        gate of the static part of the output sources (from cm_replica: its source bias)
*   vl         local rail; the tuning loop sets it, and gm rises with it (the tuning knob)
*   vdd        outer 1.8 V rail: the output current sources and their bias branch (headroom, see below)
*   gnd        ground
*
* Core, mirrored about the symmetry line: PMOS diode top (M1/M5), input NMOS (M2/M6) in parallel
* with input PMOS (M3/M7) driven from the opposite input, NMOS diode foot (M4/M8). Left branch
* current I1, right branch I2; outp = I(MPp) - 2.75*I2 (NMOS mirror of M8) - I(M11): the differential
* signal leaves through the NMOS mirrors only, the PMOS side of the output is a DC current source.
*
* Sizes (L = 0.35 um, lvt, except the input NMOS). Every fingered device is written per gate,
*   w=<finger> m=<gates> mult=<gates>, so that schematic and extraction describe the same gates: the
*   kit scales its corner Vth shifts (and the native's threshold) with the instance w, the total for
*   a w/nf device (as w=7 nf=8 the NMOS diodes were up to 19.6 % off their 8 gates in current at
*   fs, the PMOS 2..7 %; the native as w=16 nf=16 sat 5.4 mV low even at tt), and mult gives the
*   mismatch draw the area of all the gates (m alone repeats one gate's draw).
*   input NMOS M2/M6: sky130_fd_pr__nfet_03v3_nvt (native), 16 gates of 1 um, L 0.6 um; both are
*     model bins of the kit (the native is binned: L 0.5/0.6/0.8 only).
*     Body on gnd: a native device sits in the bare p-substrate, there is no well to tie to its source.
*   input PMOS M3/M7 and PMOS diodes M1/M5: 134.4 um as 16 fingers of 8.4 um.
*   NMOS diodes M4/M8: 7 um as 8 fingers of 0.875 um; NMOS output mirrors M8o/M4o 2.75x (19.25 um,
*     22 fingers of the same width); CM devices M11/M12 3.5 um (2 fingers, 2x N10 of the replica).
*   Output current sources, on each output two pfet_01v8_lvt parts from vdd (fingers of 1.5 um, L 1.5 um):
*     MPp/MPn, 11 fingers on vbp, the cell's own bias: the sum of both branch currents, M4c/M8c (4
*     fingers of the diodes' 8, (I1 + I2)/2 in all) into the diode MPd (4 fingers), so 2.75 (I1 + I2)/2,
*     exactly what the NMOS mirror takes at rest; and MSp/MSn, 2 fingers on vbs, the replica's source
*     bias (0.5 I0 at the CM ground), for the CM device M11/M12 and the output CM conductance pair.
*     Why split: the part that tracks the cell's own branch currents must equal the mirror's 2.75,
*     or the output CM current follows the cell's input common mode, (k_src - 2.75) dI0/dVcm. With
*     the whole 3.25 I0 from vbp that positive CM transconductance (each node's CM raises the next
*     node's) latched the ladder's nodes 200 mV high at sf/0 C and sf/70 C. The static part comes
*     from the replica, whose inputs sit at the CM ground whatever the node does.
*     The cancellation must also be fast: the NMOS mirror answers an input CM change at once, the
*     sources only through vbp, whose pole is set by the sources' gate area. With L 2 um the lag
*     let the ladder's CM run away on large signals (at sf/0 C and 0.3 Vpp all nodes fell
*     0.2..0.5 V, HD3 -24.6 dBc); with L 1 um (1/4 of the gate area) that run stays within 31 mV,
*     but the sources' output conductance spread the filter's fc over 34.6..41.4 MHz (the loss of
*     every integrator moves the ripple-band edge). L 1.5 um: 28 mV, fc 37.3..41.0 MHz (short form).
*     Every finger of these mirrors here and in cm_replica is 1.5 um wide: with a diode of another
*     finger width the narrow-width effect alone put the cell's sources 6 % off the replica's.
*   Output CM conductance pairs XCdp/XCxp, XCdn/XCxn (lvt, 0.42 um / 2 um): on each output a
*     diode (+g) and a device driven from the other output (-g), Nauta's common-mode control of
*     the thesis's section 1.2.1: no differential conductance (matched), 2g in common mode. With the
*     output sources the cell's own CM output conductance is only about 28 uS, and the replica's
*     open-loop CM control then left the ladder's nodes 100 mV off (ff/70 C) or latched; the pairs
*     make the node's CM stiff against the replica's residual current error.
* Why a native input NMOS (the #3 sizing revisit): the branch stacks four gate-source drops,
*   PMOS diode + input PMOS + input NMOS + NMOS diode, so both inputs conduct only when the local
*   rail exceeds about 2(Vtn+Vtp). With lvt devices that is 1.9..2.1 V at the cold slow corners,
*   above the 1.65 V any lock point may use: the milestone-1 cell therefore ran at balance - 0.30 V
*   with the input NMOS off (pA), CMRR 5..13 dB, and the half-width-NMOS fault inert. The native
*   input takes most of a threshold out of the stack, so the cell runs with both inputs conducting
*   (build/sky130/*/gm_iunit.tsv i_nin/i_pin) at the CM ground where the input common mode moves
*   the NMOS and PMOS currents in opposite directions (the thesis's CMRR property).
*   Measured choices (short-form benches at tt27, ss0, sf0, fs70, ff70; the closing note of #3):
*   L 0.6 and not 0.5: at L 0.5 the native threshold is about -0.2 V and M2 leaves saturation at the
*     hot p-fast corners (Vds = Vsg(M3) + Vgs(M2) must exceed Vgs(M2) - Vt, i.e. Vsg(M3) > -Vt),
*     HD3 -34 dBc; at L 0.6 (higher native threshold) HD3 is -46..-71 dBc.
*   The higher threshold costs rail: the PMOS devices are 1.5x the milestone-1 width and the native
*     16 um so that ss/0 C/1.71 V still locks below 1.65 V (1.638 V); f3db pays (1.09 GHz at sf/0 C).
*   NMOS diodes at 1/4 of the milestone-1 width: a larger Vgs raises the CM ground (0.63..0.85 V),
*     which the NMOS output mirror and the CM amplifier need, and makes the v2/v4 nodes faster.
* Output stage (revised in #5 for the filter). The thesis's output stage mirrors I1 through a PMOS
*   mirror of the diode M1 from the local rail. On SKY130 that mirror (lvt, L 0.35 um, weak inversion,
*   source on a rail only 0.18..0.9 V above the outputs) had an Early voltage near 0.3 V: 55 of the
*   64 uS output conductance per output at tt, up to 140 uS at fs/70 C, so gm/go was 1.8..5.5 and
*   every integrator of the ladder was lossy (behavioural filter fc 13.5 MHz, tests/known_open.tsv
*   of #3). The signal now leaves through the NMOS mirrors alone (2.75x, which keeps gm at a given
*   rail: the lock rail at ss/0 C/1.71 V is 1.64 V), and the PMOS side of each output is a long
*   (L 1.5 um) current source from the outer rail, where 0.8 V of headroom is left above the outputs.
*   Output conductance per output 15..22 uS over the corners (gm/go 11..17), and no PMOS gate on
*   the diode nodes v1/v3 any more, so the cell is faster too (gm -3 dB 1.23..1.36 GHz).
*   Common mode: the sources follow (I1 + I2)/2, so an input common-mode step that moves I0 moves
*   the sources and the NMOS mirrors together and the output CM current is only 0.5 dI0/dVcm vic
*   (the thesis's 1.125x/1x skew did the same with 0.125): with a fixed source the CMRR fell to
*   26 dB at tt and a ladder termination latched its CM (cm_err -0.7 V). vbp is a common-mode node
*   (I1 + I2 holds no differential signal), so the signal path gains no node. Supply: vbp sits on
*   a diode to vdd, so vdd ripple moves the sources only through their output conductance, and
*   equally on both outputs (common mode).
* Bodies: input NMOS on gnd (above), input PMOS body = its source (own n-well), so its threshold
* does not move with the signal; diodes and mirrors on gnd / vl; output sources on vdd.
.subckt gm_unit inp inn outp outn vcmc vbs vl vdd gnd
* left half (current I1)
XM1 v1 v1 vl vl sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XM2 v1 inp v2 gnd sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=8 mult=8
XM3 v2 inn v1 v1 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XM4 v2 v2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=8 mult=8
* right half (current I2), mirrored about the symmetry line
XM5 v3 v3 vl vl sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XM6 v3 inn v4 gnd sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=8 mult=8
XM7 v4 inp v3 v3 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XM8 v4 v4 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=8 mult=8
* output stage: outp = I(MPp) + I(MSp) - 2.75 I2 - I(M11) - pair, outn likewise with I1
XM8o outp v4 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=22 mult=22
XM11 outp vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35 m=2 mult=2
XMPp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=11 mult=11
XMSp outp vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=2 mult=2
XM4o outn v2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=22 mult=22
XM12 outn vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35 m=2 mult=2
XMPn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=11 mult=11
XMSn outn vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=2 mult=2
* source bias: half of each branch current into the diode MPd
XM4c vbp v2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=4 mult=4
XM8c vbp v4 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=4 mult=4
XMPd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=4 mult=4
* output common-mode conductance (Nauta's diode/cross pairs): +g and -g differentially, 2g in CM
XCdp outp outp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
XCxp outp outn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
XCdn outn outn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
XCxn outn outp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
.ends gm_unit
