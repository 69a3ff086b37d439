* cm_fb: common-mode feedback of one ladder node (an integrator's outputs): senses the node's CM
* with two gates and drives the CM devices M11/M12 of the node's gm_units.
*
* Pins: outp outn vcm vcmc ibias vdd gnd
*   outp, outn  the integrator node (sense only: gates, no DC path, no node added to the signal)
*   vcm         CM ground (the reference)
*   vcmc        CM control (output): gates of M11/M12 of the gm_units on this node
*   ibias       bias gate: the gate/drain of the 10 uA PMOS diode Nb of the integrator's cm_replica
*               (the icm pin net); the tail N9 is 1/10 of it, about 1 uA
*   vdd, gnd    outer 1.8 V rail, ground
*
* Why the node is sensed (and not only the replica, as in the thesis's Fig 11): the replica sets
* the CM of a cell open loop, and its accuracy is the match of the cell's output currents to the
* replica's. With the high-impedance output stage of gm_unit (about 28 uS CM conductance per output
* plus the Nauta pairs) a few uA of mismatch between a cell's NMOS mirrors and its output sources
* (tt_mm Monte Carlo) left the ladder's node CMs 100..300 mV off the CM ground, and gm moves with its
* input CM by about 5 % per 10 mV. Sensing the node holds them within 15 mV over the same draws.
* The replica stays: it biases the static part of the output sources (vbs), and it still sets the
* CM of the input stage and of the tuning loop's replica, whose outputs are not a ladder node of
* their own. Sensing by gates adds no node to the signal path (the thesis's point).
*
* Amplifier: PMOS pair (sense side two halves N7a/N7b in parallel on outp and outn: their current
* follows the average, the node's CM, to first order; N8 on vcm), NMOS mirror load N5/N6, output
* vcmc. Sign: node CM up -> N7a/b current down -> N6 sinks less -> vcmc up -> M11/M12 sink more ->
* node CM down. Loop: the node's CM (grounded MIM halves, about 1.6 pF a side, CM conductance about
* 90 uS: a pole near 9 MHz) and vcmc; vcmc is made dominant by Cc (MIM 30x30 um, about 1.8 pF) and a
* small tail (1 uA): the compensation capacitance needed scales with the pair's gm, not with the
* amplifier's gain. A 2 uA step into one side of node L settled in 0.2..0.5 us without ringing at
* tt, ss/0 C, sf/0 C and fs/70 C in a one-off design run; no bench in benches/ repeats it yet, so
* the loop's stability is held only indirectly (node CM rows of check_lpf3 at every corner).
* Fingered devices are written per gate (w=<finger> m=<gates> mult=<gates>), as in gm_unit.
.subckt cm_fb outp outn vcm vcmc ibias vdd gnd
XN9  tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 nf=1
XN7a a outp tail tail sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 nf=1
XN7b a outn tail tail sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 nf=1
XN8  vcmc vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XN5  a a gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XN6  vcmc a gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XCc  vcmc gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends cm_fb
