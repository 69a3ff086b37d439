* Finger forms of one device: w=<total> nf=<n> (one instance, BSIM4 fingers) against w=<finger> m=<n>
* (n parallel fingers, what a per-finger layout extracts to), current and gm at the bias each device
* of gm_unit sees at tt, 27 C on the tt lock rail (vl 1.2689 V: v1 0.9701, v2 0.6192, inputs 0.7143).
*   P1  pfet_01v8_lvt 134.4/16 vs 8.4 m=16, PMOS diode M1 (Vsg = Vsd = 0.299 V)
*   P3  pfet_01v8_lvt 134.4/16 vs 8.4 m=16, input PMOS M3 (Vsg 0.256, Vsd 0.351, body = source)
*   N4  nfet_01v8_lvt 7/8 vs 0.875 m=8, NMOS diode M4 (Vgs = Vds = 0.619 V)
*   V2  nfet_03v3_nvt 16/16 vs 1 m=16 vs sixteen instances of w=1 (the extracted form),
*       input NMOS M2 (Vgs 0.095, Vds 0.351, body on gnd: Vbs -0.619)
* Each device has its own drain ammeter (the total current); gm is the central difference of that
* current over +-0.5 mV on the gate, with the drain held. The device's own [id] and [gm] are read
* too: with m= on the instance they tell whether ngspice reports a finger or the whole device.
* Run: tclsh tcl/run_deck.tcl benches/sky130/finger_forms.spice build/fingers  (writes finger_forms.tsv)
.lib "@PDKLIB@" tt
.temp 27
.param vgd=0 vgq=0 vgn=0 vgv=0
Vvl vl 0 1.2689
Vv1 v1 0 0.9701
Vv2 v2 0 0.6192
Vin in 0 0.7143
* gate sources, each stepped by the .control block
Vg1 g1 v1 {vgd}
Vg3 g3 in {vgq}
Vg4 g4 v2 {vgn}
Vgv gv in {vgv}
* P1: diode bias, drain held at v1
Va1 v1 da1 0
Vb1 v1 db1 0
XPa1 da1 g1 vl vl sky130_fd_pr__pfet_01v8_lvt w=134.4 l=0.35 nf=16
XPb1 db1 g1 vl vl sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16
* P3: input PMOS, source and body at v1, drain at v2
Va3 v2 da3 0
Vb3 v2 db3 0
XPa3 da3 g3 v1 v1 sky130_fd_pr__pfet_01v8_lvt w=134.4 l=0.35 nf=16
XPb3 db3 g3 v1 v1 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16
* N4: NMOS diode bias, drain held at v2
Va4 v2 da4 0
Vb4 v2 db4 0
XNa4 da4 g4 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=8
XNb4 db4 g4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=8
* V2: native input NMOS, drain at v1, source at v2, body on gnd
Vav v1 dav 0
Vbv v1 dbv 0
Vcv v1 dcv 0
XVa dav gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.6 nf=16
XVb dbv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=16
XVc1 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc2 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc3 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc4 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc5 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc6 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc7 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc8 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc9 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc10 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc11 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc12 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc13 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc14 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc15 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc16 dcv gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
.control
op
let ia1 = abs(i(Va1))
let ib1 = abs(i(Vb1))
let ia3 = abs(i(Va3))
let ib3 = abs(i(Vb3))
let ia4 = abs(i(Va4))
let ib4 = abs(i(Vb4))
let iav = abs(i(Vav))
let ibv = abs(i(Vbv))
let icv = abs(i(Vcv))
* what the device reports for itself (one instance; m= on the X line)
let rb1 = abs(@m.xpb1.msky130_fd_pr__pfet_01v8_lvt[id])
let ra1 = abs(@m.xpa1.msky130_fd_pr__pfet_01v8_lvt[id])
let rbv = abs(@m.xvb.msky130_fd_pr__nfet_03v3_nvt[id])
let rav = abs(@m.xva.msky130_fd_pr__nfet_03v3_nvt[id])
let gbv_dev = @m.xvb.msky130_fd_pr__nfet_03v3_nvt[gm]
let gav_dev = @m.xva.msky130_fd_pr__nfet_03v3_nvt[gm]
let vth_av = @m.xva.msky130_fd_pr__nfet_03v3_nvt[vth]
let vth_bv = @m.xvb.msky130_fd_pr__nfet_03v3_nvt[vth]
echo "p1_id_nf $&ia1" > finger_forms.tsv
echo "p1_id_m $&ib1" >> finger_forms.tsv
echo "p3_id_nf $&ia3" >> finger_forms.tsv
echo "p3_id_m $&ib3" >> finger_forms.tsv
echo "n4_id_nf $&ia4" >> finger_forms.tsv
echo "n4_id_m $&ib4" >> finger_forms.tsv
echo "v2_id_nf $&iav" >> finger_forms.tsv
echo "v2_id_m $&ibv" >> finger_forms.tsv
echo "v2_id_x16 $&icv" >> finger_forms.tsv
echo "v2_vth_nf $&vth_av" >> finger_forms.tsv
echo "v2_vth_m $&vth_bv" >> finger_forms.tsv
echo "p1_devid_nf $&ra1" >> finger_forms.tsv
echo "p1_devid_m $&rb1" >> finger_forms.tsv
echo "v2_devid_nf $&rav" >> finger_forms.tsv
echo "v2_devid_m $&rbv" >> finger_forms.tsv
echo "v2_devgm_nf $&gav_dev" >> finger_forms.tsv
echo "v2_devgm_m $&gbv_dev" >> finger_forms.tsv
* gm: central difference over +-0.5 mV on every gate
alterparam vgd=0.0005
alterparam vgq=-0.0005
alterparam vgn=0.0005
alterparam vgv=0.0005
reset
op
let p1a = abs(i(Va1))
let p1b = abs(i(Vb1))
let p3a = abs(i(Va3))
let p3b = abs(i(Vb3))
let p4a = abs(i(Va4))
let p4b = abs(i(Vb4))
let pav = abs(i(Vav))
let pbv = abs(i(Vbv))
let pcv = abs(i(Vcv))
alterparam vgd=-0.0005
alterparam vgq=0.0005
alterparam vgn=-0.0005
alterparam vgv=-0.0005
reset
op
let ga1 = abs(op2.p1a - abs(i(Va1)))/1e-3
let gb1 = abs(op2.p1b - abs(i(Vb1)))/1e-3
let ga3 = abs(op2.p3a - abs(i(Va3)))/1e-3
let gb3 = abs(op2.p3b - abs(i(Vb3)))/1e-3
let ga4 = abs(op2.p4a - abs(i(Va4)))/1e-3
let gb4 = abs(op2.p4b - abs(i(Vb4)))/1e-3
let gav = abs(op2.pav - abs(i(Vav)))/1e-3
let gbv = abs(op2.pbv - abs(i(Vbv)))/1e-3
let gcv = abs(op2.pcv - abs(i(Vcv)))/1e-3
echo "p1_gm_nf $&ga1" >> finger_forms.tsv
echo "p1_gm_m $&gb1" >> finger_forms.tsv
echo "p3_gm_nf $&ga3" >> finger_forms.tsv
echo "p3_gm_m $&gb3" >> finger_forms.tsv
echo "n4_gm_nf $&ga4" >> finger_forms.tsv
echo "n4_gm_m $&gb4" >> finger_forms.tsv
echo "v2_gm_nf $&gav" >> finger_forms.tsv
echo "v2_gm_m $&gbv" >> finger_forms.tsv
echo "v2_gm_x16 $&gcv" >> finger_forms.tsv
quit
.endc
.end
