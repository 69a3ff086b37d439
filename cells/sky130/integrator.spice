* integrator: one node of the Gm-C ladder as the filter uses it: two gm_units driving the node, the
* node's capacitor of MIM unit caps, the node's own local rail (pfet pass device on the tuning
* loop's gate vg, MIM decoupling), its cm_replica (the static bias vbs of the cells' output sources)
* and its cm_fb (the node's CM sensed and held at the CM ground through the cells' CM devices).
*
* Losses and excess phase. Every gm_unit output loads the node with its output conductance (the
* node benches measure 8..16 % of gm per node at 40 MHz, terminations excluded), which alone would
* pull the ladder's 0.1 dB ripple-band edge far below 40 MHz (analysis/lossy_ladder.py). The cells'
* excess phase (pole near 1.1 GHz and a right-half-plane zero: about 2.5 deg at 40 MHz) acts the
* other way, as a negative conductance growing with frequency, and with these cells the two nearly
* cancel near fc: the transistor ladder shows 0.1..0.3 dB of ripple with no compensation, and a
* negative-conductance cell of 9 % of gm across each node (tried) raised it to 0.9..1.4 dB. So there
* is none; what remains of the loss lowers the passband gain by about 1.4 dB (-7.4 dB against the
* ideal -6.0 dB), which no row limits.
*
* Pins: inap inan inbp inbn outp outn vcm vg icm vdd vss
*   inap, inan  input of unit A: i(outp) += gm*(v(inap) - v(inan))
*   inbp, inbn  input of unit B: i(outp) += gm*(v(inbp) - v(inbn))
*               (the ladder's signs are made by the order in which the filter wires the inputs)
*   outp, outn  the integrating node (differential)
*   vcm         CM ground (input, from bias_top): the replica's reference
*   vg          pass gate from the tuning loop (input)
*   icm         tail bias of the cm_replica amplifier (sunk out of the pin by bias_top); cm_fb's
*               tail mirrors the same diode
*   vdd, vss    outer 1.8 V rail, ground
* Parameters: nu (MIM unit caps of 5x5 um per side), wt (side of the square trim cap per side, um).
*   The node capacitor is one MIM from each side of the node to ground (top plate on the node),
*   2 C each for a differential C: four times the area of a floating differential capacitor, bought
*   for the ladder's common mode. With the capacitors across the node the nodes' common mode had
*   only the cells' parasitics (about 0.1 pF) against the cells' fast CM transconductance (the
*   NMOS output mirrors answer an input CM step at once, the output sources through their bias
*   node vbp only after tens of ns), and at 0.3 Vpp the ladder's CM broke into a relaxation
*   oscillation (all nodes down 0.55 V every 55..60 ns, HD3 -21.6 dBc at tt); with the capacitance
*   on the CM as well the CM stays within 15 mV and HD3 is -40 dBc. The design value of the node
*   is reduced by the parasitic capacitance of its cells, measured (tcl/cap_plan.tcl).
*
* Local rail: the pass device carries the node's load, 2 gm_unit cores (2 x 2 I0) and cm_replica (its
* one full half, I0): 5 I0, against the 3 I0 of a rail_pass (one gm_unit and one cm_replica on
* 40 um), so 5/3 of 40 um: 13 gates of 5.13 um (66.69 um; per gate, w=5.13 m=13 mult=13, as in
* gm_unit: corner shifts and mismatch scale with the instance width). At the same gate every rail
* then carries the same current per um and sits at the tuning loop's replica rail (a current-source pass device holds a rail by the load
* ratio, not by a voltage: 5 % off in width is about 9 mV and 3.5 % of gm at tt).
.subckt integrator inap inan inbp inbn outp outn vcm vg icm vdd vss nu=6 wt=3.7
XP   vl vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.13 l=0.35 m=13 mult=13
XCl  vl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcm  vcm vcmcr vbs vl vdd icm vss cm_replica
Xfb  outp outn vcm vcmc icm vdd vss cm_fb
XA   inap inan outp outn vcmc vbs vl vdd vss gm_unit
XB   inbp inbn outp outn vcmc vbs vl vdd vss gm_unit
XCp  outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={nu}
XCn  outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={nu}
XCtp outp vss sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}
XCtn outn vss sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}
.ends integrator
