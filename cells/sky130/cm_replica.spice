* cm_replica: replica common-mode loop of the transconductor (thesis Fig 11, right half).
*
* Pins: vcmg vcmc vbs vl vdd ibias gnd
*   vcmg   CM ground (input: the level the outputs must sit at)
*   vcmc   CM control net (output): gates of M11/M12 in every gm_unit served, and of N10 here
*   vbs    source bias (output): gate of the static part MSp/MSn of every served cell's output
*          sources (2 fingers: 0.5 I0 of the replica, whose inputs sit at the CM ground)
*   vl     local rail, the same rail as the gm_unit(s) it serves
*   vdd    outer 1.8 V rail: the auxiliary amplifier, the source-bias branch and NPo
*   ibias  tail bias: the bias block sinks the amplifier's tail current (10 uA nominal) out of
*          this pin through the diode Nb; the tail N9 mirrors it 1:1
*   gnd    ground
*
* Replica: one half of gm_unit at full size (same devices and fingers: PMOS diode N1, native N2 and
* PMOS N3 inputs, NMOS diode N4), inputs on the CM ground, carrying the branch current I0, and one
* full output of gm_unit: N8o (22 fingers, 2.75 I0), NPo (13 fingers of 1.5 um: the cell's MPp and
* MSp together) fed from the diode Pd (2 fingers) by N4c, a 4-finger copy of N4, exactly as gm_unit
* feeds MPd from M4c/M8c (so 3.25 I0; Pd's gate vbs is the pin that biases the cells' MSp/MSn),
* N10 the CM device (= M11) and the output CM conductance pair (both gates at vs here). Full size
* because every copy must be structurally the cell's: with a half-size core and its copies at other
* finger counts the copies' DIBL (drains at vbp, diodes at v2) differed from the cell's by 1.5..2.5 %,
* 2..4 uA at ff/70 C. Every fingered device is written per gate, w=<finger> m=<gates> mult=<gates>,
* as in gm_unit (its header: corner shifts and mismatch scale with the instance width, so only the
* per-gate form is the device the layout draws). The replica's output node vs (drains of NPo, N8o,
* N10) sits at the cell output's operating point; the loop drives vcmc until vs = vcmg, and then every gm_unit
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
.subckt cm_replica vcmg vcmc vbs vl vdd ibias gnd
* replica: one half and one output of gm_unit, per gate as gm_unit
XN1  r1 r1 vl vl sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XN2  r1 vcmg r2 gnd sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=16 mult=16
XN3  r2 vcmg r1 r1 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XN4  r2 r2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=8 mult=8
XN8o vs r2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=22 mult=22
XNPo vs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=13 mult=13
XN10 vs vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35 m=2 mult=2
* an output's common-mode conductance pair (diode and cross both sit at vs here)
XNcd vs vs gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
XNcx vs vs gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
* output-source bias vbs: half the replica branch current (N4c, a copy of N4) into the diode Pd
XN4c vbs r2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=4 mult=4
XPd  vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=2 mult=2
* auxiliary amplifier: tail mirror, PMOS pair, NMOS mirror load
XNb  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XN9  tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XN7  a vs tail tail sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XN8  vcmc vcmg tail tail sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XN5  a a gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XN6  vcmc a gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XCc  vcmc gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cm_replica
