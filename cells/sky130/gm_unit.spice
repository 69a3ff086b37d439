* gm_unit: symmetric CMOS transconductor (thesis Fig 4 core, Fig 11 output stage) on SKY130 (lvt, native input NMOS).
*
* Pins: inp inn outp outn vcmc vl gnd
*   inp, inn   differential input, biased at the CM ground (the input pair's balance point)
*   outp, outn output currents; gm is per output: i(outp) = gm*(v(inp)-v(inn)), i(outn) = -i(outp)
*   vcmc       CM control net from cm_replica (gates of the CM devices M11, M12)
*   vl         local rail; the tuning loop sets it, and gm rises with it (the tuning knob)
*   gnd        ground
*
* Core, mirrored about the symmetry line: PMOS diode top (M1/M5), input NMOS (M2/M6) in parallel
* with input PMOS (M3/M7) driven from the opposite input, NMOS diode foot (M4/M8). Left branch
* current I1, right branch I2; outp = 1.125*I1 (PMOS mirror of M1) - I2 (NMOS mirror of M8) - I(M11).
*
* Sizes (L = 0.35 um, lvt, except the input NMOS):
*   input NMOS M2/M6: sky130_fd_pr__nfet_03v3_nvt (native), W 16 um as 16 fingers of 1 um,
*     L 0.6 um; both are model bins of the kit (the native is binned: L 0.5/0.6/0.8 only). Body on
*     gnd: a native device sits in the bare p-substrate, there is no well to tie to its source.
*   input PMOS M3/M7 and PMOS diodes M1/M5: 134.4 um as 16 fingers of 8.4 um.
*   NMOS diodes M4/M8 and NMOS output mirrors M8o/M4o: 7 um as 8 fingers of 0.875 um (1x).
*   PMOS output mirrors M1o/M5o: 1.125x the diode (151.2 um, 18 fingers); CM devices M11/M12
*     3.5 um (2 fingers, 2x N10 of the half-size replica).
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
* Output mirrors skewed for the CM control: at vid = 0 the CM devices sink what the 1.125x PMOS
*   mirror sources beyond the 1x NMOS mirror, so the excess must stay positive at every corner.
*   The cost is a common-mode output current of (k_p - k_n)*dI0/dVcm; at the balance point
*   dI0/dVcm is small (the NMOS and PMOS inputs cancel), which is what the CMRR bench measures.
* Bodies: input NMOS on gnd (above), input PMOS body = its source (own n-well), so its threshold
* does not move with the signal; diodes and mirrors on gnd / vl.
.subckt gm_unit inp inn outp outn vcmc vl gnd
* left half (current I1)
XM1 v1 v1 vl vl sky130_fd_pr__pfet_01v8_lvt w=134.4 l=0.35 nf=16
XM2 v1 inp v2 gnd sky130_fd_pr__nfet_03v3_nvt w=16 l=0.6 nf=16
XM3 v2 inn v1 v1 sky130_fd_pr__pfet_01v8_lvt w=134.4 l=0.35 nf=16
XM4 v2 v2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=8
* right half (current I2), mirrored about the symmetry line
XM5 v3 v3 vl vl sky130_fd_pr__pfet_01v8_lvt w=134.4 l=0.35 nf=16
XM6 v3 inn v4 gnd sky130_fd_pr__nfet_03v3_nvt w=16 l=0.6 nf=16
XM7 v4 inp v3 v3 sky130_fd_pr__pfet_01v8_lvt w=134.4 l=0.35 nf=16
XM8 v4 v4 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=8
* output stage: outp = 1.125 I1 - I2 - I(M11), outn = 1.125 I2 - I1 - I(M12)
XM1o outp v1 vl vl sky130_fd_pr__pfet_01v8_lvt w=151.2 l=0.35 nf=18
XM8o outp v4 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=8
XM11 outp vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 nf=2
XM5o outn v3 vl vl sky130_fd_pr__pfet_01v8_lvt w=151.2 l=0.35 nf=18
XM4o outn v2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=8
XM12 outn vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 nf=2
.ends gm_unit
