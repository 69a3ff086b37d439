* cm_replica: replica common-mode loop of the transconductor (thesis Fig 11, right half).
*
* Pins: vcmg vcmc vl vdd ibias gnd
*   vcmg   CM ground (input: the level the outputs must sit at)
*   vcmc   CM control net (output): gates of M11/M12 in every gm_unit served, and of N10 here
*   vl     local rail, the same rail as the gm_unit(s) it serves
*   vdd    outer 1.8 V rail, for the auxiliary amplifier only
*   ibias  tail bias: the bias block sinks the amplifier's tail current (10 uA nominal) out of
*          this pin through the diode Nb; the tail N9 mirrors it 1:1
*   gnd    ground
*
* Replica half cell at 1/2 scale with the same finger widths as gm_unit (half the fingers: native
* input 1 um x8, NMOS diode/mirror 0.875 um x4, PMOS 8.4 um x8), inputs on the CM ground: N1 PMOS diode, N2/N3 input
* pair, N4 NMOS diode, N1o the 1.125x PMOS output mirror (9 fingers), N8o the 1x NMOS output
* mirror, N10 the CM device (1 finger; M11/M12 in the cell are 2 fingers = 2x N10, the replica
* ratio). Half scale, not a quarter, because the 1.125x mirror is 18 fingers in the cell: 4.5
* fingers would not scale exactly. The replica's output node vs (drains of N1o, N8o, N10) sits at
* the cell output's operating point; the loop drives vcmc until vs = vcmg, and then every gm_unit
* with its inputs at vcmg on the same rail balances its outputs at vcmg too. Nothing here touches
* a cell's signal path: only vcmc, a quiet DC net, is shared (the thesis's point).
*
* Auxiliary amplifier N5-N9: PMOS input pair (N7 on vs, N8 on vcmg) because the CM ground sits at
* 0.63..0.85 V over corners, too low for an NMOS pair and its tail; the pair runs from vdd (1.71 V
* minimum) and leaves 0.3 V or more for the tail. NMOS mirror load N5 (diode, under N7) / N6
* (output, under N8). Sign: vs up -> N7 current down -> N6 sinks less -> vcmc up -> N10 sinks more
* -> vs down (negative feedback). The amplifier is not in any signal path, so it uses L = 1 um for
* gain (with L = 0.35 um its low gain left 10..14 mV of systematic offset between vs and vcmg at
* the hot corners, where vcmc must sit 0.15 V above the load diode; with L = 1 um the output CM
* error of a loaded cell stays within 5 mV). vcmc settles at 0.6..0.7 V over corners.
* Stability: vcmc carries the gates of N10 and of M11/M12 of every cell served plus Cc, the
* dominant pole; vs is the faster node. Cc (MIM 10x10 um, about 0.2 pF) keeps the loop damped
* even when the replica serves a single cell.
.subckt cm_replica vcmg vcmc vl vdd ibias gnd
* replica half cell, 1/2 of gm_unit
XN1  r1 r1 vl vl sky130_fd_pr__pfet_01v8_lvt w=67.2 l=0.35 nf=8
XN2  r1 vcmg r2 gnd sky130_fd_pr__nfet_03v3_nvt w=8 l=0.6 nf=8
XN3  r2 vcmg r1 r1 sky130_fd_pr__pfet_01v8_lvt w=67.2 l=0.35 nf=8
XN4  r2 r2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 nf=4
XN1o vs r1 vl vl sky130_fd_pr__pfet_01v8_lvt w=75.6 l=0.35 nf=9
XN8o vs r2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 nf=4
XN10 vs vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35 nf=1
* auxiliary amplifier: tail mirror, PMOS pair, NMOS mirror load
XNb  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=1 nf=2
XN9  tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=1 nf=2
XN7  a vs tail tail sky130_fd_pr__pfet_01v8_lvt w=11.2 l=1 nf=2
XN8  vcmc vcmg tail tail sky130_fd_pr__pfet_01v8_lvt w=11.2 l=1 nf=2
XN5  a a gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XN6  vcmc a gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XCc  vcmc gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cm_replica
