* bias_top: the filter's bias block: current reference, gm tuning loop with its replica rail,
* CM-ground generator and the bias distribution to the integrators' CM replica loops.
*
* Pins: vdd vss vcm vg vgp vlr icm1 icm2 icm3 icm4
*   vdd        outer 1.8 V rail
*   vss        ground
*   vcm        CM ground (output): the filter's inputs and a driver of the filter use it
*   vg         tuning-loop amplifier output: the pass gate for every integrator's rail_pass
*   vgp        the pass-gate net as the rails see it (input: gate of vcm_gen's small pass device);
*              tie it to vg outside, with the rail_pass gates, so that a bench can break the loop
*              between the amplifier and all pass devices at once
*   vlr        the tuning loop's replica rail (input): fed by its own rail_pass on vg outside this
*              cell, like every integrator rail, so the loop closes outside (a bench can break it)
*   icm1..4    tail bias sinks for the integrators' cm_replica cells (9.8 uA each, sunk out of the
*              pin, as cm_replica's ibias pin expects)
*
* Current plan (ibias_ref: cascoded copies ip1..ip4 sourcing, in1..in4 sinking, 9.8 uA each):
*   the currents whose ratio sets gm or the CM ground use the cascoded copies:
*     ip1 -> tune_loop it, in4 -> tune_loop itsnk (the test current through Rt, both ends)
*     ip2 -> tune_loop iosrc, in1 -> tune_loop iosnk (the comparison current)
*     ip3 -> vcm_gen ibh, in2 -> vcm_gen ibl (the finder's +-0.1 V offset)
*   amplifier tails and CM-loop tails, where a few % do not matter, come from a plain NMOS
*   mirror bank fed by ip4: diode XBd and copies XB1..XB7 (L = 2 um, 2 gates of 1 um; fingered
*   devices per gate, w=<finger> m=<gates> mult=<gates>, as in gm_unit).
*   in3 is spare (held on the bank diode's level by XS, a diode load, so its cascode stays biased).
* vcm_gen's finder branches sit on the replica rail too (they must see the locked rail), with their
* own small pass device on vg (see vcm_gen).
.subckt bias_top vdd vss vcm vg vgp vlr icm1 icm2 icm3 icm4
Xref vdd vss ip1 ip2 ip3 ip4 in1 in2 in3 in4 rtop ibias_ref
Xtl  vdd vss vcm vg vlr ip1 in4 ip2 in1 icmt iampt tune_loop
Xvg  vdd vss vlr vgp vcm ip3 in2 iampv vcm_gen
* NMOS mirror bank from ip4
XBd  ip4 ip4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2
XB1  icmt ip4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2
XB2  iampt ip4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2
XB3  iampv ip4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2
XB4  icm1 ip4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2
XB5  icm2 ip4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2
XB6  icm3 ip4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2
XB7  icm4 ip4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2
* spare sinking copy in3: a PMOS diode load from vdd keeps its cascode in saturation
XS   in3 in3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
.ends bias_top
