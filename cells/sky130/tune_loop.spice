* tune_loop: gm tuning loop. A replica gm_unit is forced to gm = 1/Rt, with Rt made of the very
* res_xhigh_po units that define the reference current, by driving the gate vg of pfet pass
* devices; every integrator's local rail comes from its own pfet pass device on vg.
*
* Pins: vdd vss vcm vg vlr it itsnk iosrc iosnk icm iamp
*   vdd     outer 1.8 V rail (1.71..1.89 V)
*   vss     ground
*   vcm     CM ground (input): the replica's inputs sit on it; it sinks the test current It (below)
*   vg      gate of the pass devices (output): one rail_pass cell feeds vlr, one more every
*           integrator rail
*   vlr     the replica's local rail (input): fed by its own rail_pass on vg, the loop closes
*           through it (outside the cell, so that a bench can break the loop at vg)
*   it      test current It (input, sourced into the pin, 9.8 uA: an ip output of ibias_ref)
*   itsnk   test current It (sunk out of the pin, 9.8 uA: an in output of ibias_ref)
*   iosrc   comparison current Io (input, sourced into the pin, 9.8 uA: an ip output of ibias_ref)
*   iosnk   comparison current Io (sunk out of the pin, 9.8 uA: an in output of ibias_ref)
*   icm     tail bias of the replica's cm_replica (sunk out of the pin: an in output of ibias_ref)
*   iamp    bias of the loop amplifier (sunk out of the pin: an in output of ibias_ref)
*
* Inside, the pins are the nodes they feed: it is the replica's input inp_r, itsnk its input
* inn_r, iosnk its output outp_r, iosrc its output outn_r (no ammeter or ideal element in the cell).
* Principle. It flows through Rt/2 from inp_r to vcm and through Rt/2 from vcm to inn_r, where an
* equal copy is sunk, so the replica sees a DC differential input dV = It*Rt centred on vcm (an
* input offset to one side shifted the input common mode by dV/2 and the cell's gm with it, 3 %;
* the copies' mismatch current flows into vcm, not into the replica). Its outputs are compared with Io: outp_r must source
* Io into the sink iosnk, outn_r must sink Io from the source iosrc. The loop amplifier drives vg
* (and so the rail vlr, through the pass device XPr) until both balance: gm*It*Rt = Io, that is
*   gm = (Io/It) / Rt = 1/Rt        (Io and It are equal copies of the same reference current)
* The reference current cancels: gm tracks 1/R of the kit resistor whatever I is (its corners,
* its tempco). Rt/2 = 8 res_xhigh_po_0p69 units of l = 5.1 um in parallel (Rt = 4.0 kOhm at tt; l = 5 um,
* the reference's unit, gave 3.94 kOhm and gm 254 uA/V, which the slow cold corner could not reach
* below its 1.65 V rail limit): gm = 250 uA/V nominal, dV = 39 mV, small against the 0.15 V peak the cell is held linear for.
*
* Loop amplifier (two stages, not in any signal path), referenced to vdd where it drives vg:
* NMOS pair XA1/XA2 (lvt, L = 1 um; inputs outn_r, outp_r at the CM ground, 0.63..0.85 V: at
* about 1.2 uA a side the pair's sources sit near 0.3 V, room for the tail XAt) with a PMOS mirror
* load XA3/XA4 from vdd and a quarter-size tail (2.45 uA: a small input-pair gm sets a low loop
* bandwidth with a modest Cc); then PMOS common source XA5 from vdd (8x XA4: the stage-2 current at
* XA4's current density, no systematic offset) with an NMOS current-sink load XA6 (4x the tail).
* Fingered devices are written per gate (w=<finger> m=<gates> mult=<gates>), as in gm_unit.
* The NMOS bias (tail, sink) comes from the iamp sink through XAm (a quarter copy of the iamp
* diode XAb) into the diode XAn. Sign: gm too low -> outp_r falls below outn_r -> XA2 conducts
* less -> x1 rises -> XA5 conducts less -> vg falls -> pass current and vlr rise -> gm rises.
* Why this way round (revised in #5, supply rejection): the first design had a PMOS pair, an NMOS
* mirror and an NMOS common source XA5 to vss. Above the loop's dominant pole the Miller capacitor
* makes the second stage a diode, so vg was held to vss through 1/gm(XA5): every pass device saw
* the outer-rail ripple in full on its Vsg and the local rails followed vdd by 1.0 V/V at 1 MHz
* (tune_psrr: a locked cell 3 dB). Under mismatch each cell's offset current follows its rail, and
* the filter's worst Monte Carlo draw had 23 dB of PSRR against 30. With XA5 a PMOS from vdd the
* same diode action ties vg to vdd: the pass devices keep their Vsg and the rails move only by the
* pass devices' output conductance (tune_psrr 24..26 dB at tt and fs/70 C; 9 dB at ss/0 C/1.71 V,
* where the pass device is a switch in triode and its rail follows vdd whatever its gate does).
* Static accuracy: the error voltage between outp_r and outn_r is (gm*dV - Io)/gout, with gout the
* replica's output conductance with XRo (about 70 uS), so a 1 % gm error is only 1.4 mV there; the
* two stages (43..62 dB of loop gain at DC over the CI corners) keep the amplifier's share small.
* Compensation: Miller capacitor Cc (MIM, 32x32 um, 2 pF) from vg to x1 makes x1 the dominant
* pole; the rail vlr (rail_pass output, loaded by the replica and its CM loop, with its MIM
* decoupling) and the replica's output nodes are the non-dominant poles. Cf from vg to vdd (MIM)
* adds to the pass gates' own Cgs to vdd. (A 9x Cf, a 3x Cc or a 4x lower amplifier current moved
* the worst Monte Carlo draw by 0.1..0.7 dB: left as they were.)
.subckt tune_loop vdd vss vcm vg vlr it itsnk iosrc iosnk icm iamp
* test resistor: Rt/2 from it to vcm and Rt/2 from vcm to itsnk, 8 units in parallel each
XRp1 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp2 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp3 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp4 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp5 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp6 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp7 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp8 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn1 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn2 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn3 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn4 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn5 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn6 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn7 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn8 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
* clamp: an off NMOS whose drain diffusion on it limits the node to a diode drop below ground.
* The kit's res_xhigh_po model has a resistance that falls with |V| and turns negative beyond
* about 35 V, so a node fed only by a current source into such resistors has a second, spurious
* solution near -1e6 V that ngspice found at power-up (the loop then never started); a real
* junction on the node removes it. It is reverse biased (about 0.8 V) in operation.
XDc  it vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* replica transconductor and its CM loop on the replica rail
Xr   it itsnk iosnk iosrc vcmc_r vbs_r vlr vdd vss gm_unit
Xcmr vcm vcmc_r vbs_r vlr vdd icm vss cm_replica
* loop-gain resistor across the replica's outputs (one unit, about 16 kOhm): at lock the outputs
* are equal (the amplifier nulls their difference), so it carries no current and the lock point is
* exactly gm = 1/Rt; it only sets the error voltage per unit of gm error. Since #5 the gm_unit's
* output conductance is 8x lower (output sources on the outer rail), which raised the loop gain by
* 13..18 dB and the unity-gain frequency to 18 MHz (phase margin -40 deg); this restores the
* loop gain of the compensation below.
XRo  iosnk iosrc vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
* loop amplifier: bias. The iamp sink sets a PMOS diode; a quarter copy feeds the NMOS diode of the
* tail and of the second stage's load
XAb  iamp iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XAm  nb iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=1
XAn  nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
* stage 1: NMOS pair (inputs at the CM ground), PMOS mirror load referenced to vdd
XAt  tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XA1  a iosrc tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2 mult=2
XA2  x1 iosnk tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2 mult=2
XA3  a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=1
XA4  x1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=1
* stage 2: PMOS common source from vdd (8x XA4), NMOS current-sink load (4x the tail)
XA5  vg x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 m=8 mult=8
XA6  vg nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 m=4 mult=4
XCc  vg x1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCf  vdd vg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tune_loop
