* extract_gm: measurements of the transistor gm_unit from which the Verilog-A model gm_cell is
* fitted (tcl/va_extract.tcl). One deck per corner; the cell is biased exactly as in the
* transistor benches (benches/sky130/gm_env.inc: CM ground from the replica branch, CM loop closed
* by cm_replica), so the model describes the cell as the filter will use it.
* Written here, fitted in Tcl:
*   rail.dat   gm per output (vid = +-5 mV), unit current and CM replica current against the local
*              rail
*   iv.dat     i(outp), i(outn) and the unit's rail current against vid at the lock rail, outputs at
*              the CM ground
*              (odd part: gm and the cubic/quintic terms with their sign; even part: the common-
*              mode current the 1.125x/1x output mirrors leave at even order)
*   ocm.dat    output currents against the output common-mode voltage (CM output conductance)
*   icm_a/b.dat  output currents against the input common-mode voltage at vid = +5/-5 mV (CM
*              transconductance, and gm against the input CM: the cross term through which a
*              common-mode ripple at a filter node mixes into the differential signal)
*   y21.dat    AC output current per volt of vid, outputs at AC ground (pole/zero pair, feed-through)
*   cmq.dat    AC at vid = VB (a bias off the balance point, where the even-order currents have a
*              slope): output CM current and rail current per volt of vid. The output sources follow
*              the branch currents (I1 + I2)/2 only through their bias node vbp, the NMOS mirrors at
*              once, so the even-order CM current the two leave is larger at signal frequencies
*              than the static e2 says (tt: 0.78 uA at 10 MHz against 0.16 uA at 1 MHz, 0.3 Vpp)
*   cm_fb      the sense capacitance of a ladder node's CM feedback (its gates on the node), with its
*              tail biased from the replica's diode as in the integrator
*   rail pass  the rail_pass cell at the lock rail carrying the unit's and the replica's current
*              (its gate found by a sweep): its output conductance, and the AC capacitance the unit
*              and the replica put on the rail (the local rail's impedance in the filter)
*   @OUT@      "name value" lines: lock rail, bias point (with the current the unit draws from the
*              outer rail vdd: its output current sources), differential output conductance, port
*              capacitances at FCAP
* Output currents are those delivered by the cell into the outputs: i(Vop) (current entering the
* ammeter's + pin from outp). The input current delivered by the drive into inp is i(Vip).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @GMCELL@ @CMCELL@ @RPCELL@ @FBCELL@ @ENV@ @OUT@ @VMIN@ @VMAX@ @VSTEP@
*              @GMT@ @VIDMAX@ @VCMAX@ @VOMAX@ @FCAP@ @FMIN@ @FMAX@ @VB@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=1.2 vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@RPCELL@"
.include "@FBCELL@"
.include "@ENV@"
* rail_pass apart, on its own rail held at the lock rail by Vlp
Vgp vgp 0 0
Vlp vlp 0 1.2
Xrp vdd vgp vlp 0 rail_pass
* cm_fb apart: its sense inputs driven about the buffered CM ground (Vfd differential, Vfc common),
* ammeters Vfp/Vfn; its output vcmc left to its own compensation capacitor
Vfd fd 0 0
Vfc fc 0 0
Efc fcm cmo fc 0 1
Efp fpe fcm fd 0 0.5
Efn fne fcm fd 0 -0.5
Vfp fpe fsp 0
Vfn fne fsn 0
Xfb fsp fsn vcmg vfbo ibias vdd 0 cm_fb
Vid id 0 0
Vic cmi vcmg 0
Ep inpe cmi id 0 0.5
En inne cmi id 0 -0.5
* ammeters: i(Vip) is the current the drive delivers into inp
Vip inpe inp 0
Vin inne inn 0
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
* outputs held at the buffered CM ground through a differential pair of ammeters/drives (Vop, Von)
* and a common one (Voc)
Vop outp ocm 0
Von outn ocm 0
Voc ocm cmo 0
.control
set wr_singlescale
set wr_vecnames
* --- 1. gm and unit current against the local rail (the tuning knob)
alter Vid dc = 0.005
dc Vl @VMIN@ @VMAX@ @VSTEP@
alter Vid dc = -0.005
dc Vl @VMIN@ @VMAX@ @VSTEP@
let gmr = (dc1.vop#branch - dc2.vop#branch)/0.01
let iur = (dc1.vlu#branch + dc2.vlu#branch)/2
let icr = (dc1.vlc#branch + dc2.vlc#branch)/2
wrdata rail.dat gmr iur icr
* last crossing: at the lowest rails the sweep has one-point gm glitches (0.66 V at fs/27 C,
* where the CM-ground finder is not yet biased), and gm rises monotonically above them
meas dc vlock when gmr=@GMT@ cross=last
set vlk = "$&vlock"
alter Vl dc = $vlk
* --- 2. bias point at the lock rail, vid = 0
alter Vid dc = 0
op
let i0p = i(Vop)
let i0n = i(Von)
let iu0 = i(Vlu)
let ir0 = i(Vlc)
let idd0 = i(Vddu)
let vg0 = v(vcmg)
let vc0 = v(vcmc)
echo "vl_lock $vlk" > @OUT@
echo "i0p $&i0p" >> @OUT@
echo "i0n $&i0n" >> @OUT@
echo "iu0 $&iu0" >> @OUT@
echo "irep0 $&ir0" >> @OUT@
set iu0v = "$&iu0"
set ir0v = "$&ir0"
echo "idd0 $&idd0" >> @OUT@
echo "vcmg $&vg0" >> @OUT@
echo "vcmc $&vc0" >> @OUT@
* --- 3. large-signal transfer and common-mode characteristics
dc Vid -@VIDMAX@ @VIDMAX@ 0.005
wrdata iv.dat i(Vop) i(Von) i(Vlu)
dc Voc -@VOMAX@ @VOMAX@ 0.01
wrdata ocm.dat i(Vop) i(Von)
* input CM sweeps at vid = +-5 mV: CM output current and gm against the input CM offset
alter Vid dc = 0.005
dc Vic -@VCMAX@ @VCMAX@ 0.01
wrdata icm_a.dat i(Vop) i(Von)
alter Vid dc = -0.005
dc Vic -@VCMAX@ @VCMAX@ 0.01
wrdata icm_b.dat i(Vop) i(Von)
alter Vid dc = 0
* --- 4. differential output conductance: +-10 mV on each output, opposite signs
alter Vop dc = 0.01
alter Von dc = -0.01
op
let ia = i(Vop)
set iav = "$&ia"
alter Vop dc = -0.01
alter Von dc = 0.01
op
let gox = -($iav - i(Vop))/0.04
echo "gox $&gox" >> @OUT@
alter Vop dc = 0
alter Von dc = 0
* --- 5. AC: transadmittance (pole/zero fit) and port capacitances at FCAP
alter Vid ac = 1
ac dec 20 @FMIN@ @FMAX@
let yr = real(i(Vop))
let yi = imag(i(Vop))
wrdata y21.dat yr yi
ac lin 1 @FCAP@ @FCAP@

* differential drive: inp at +0.5, inn at -0.5 -> Ci/2 + Cix per volt of vid
let cind = imag(i(Vip))/(2*pi*@FCAP@)
echo "cin_dm $&cind" >> @OUT@
alter Vid ac = 0
alter Vic ac = 1
ac lin 1 @FCAP@ @FCAP@
let cinc = imag(i(Vip))/(2*pi*@FCAP@)
echo "cin_cm $&cinc" >> @OUT@
alter Vic ac = 0
alter Vop ac = 0.5
alter Von ac = -0.5
ac lin 1 @FCAP@ @FCAP@
let coutd = -imag(i(Vop))/(2*pi*@FCAP@)
echo "cout_dm $&coutd" >> @OUT@
alter Vop ac = 0
alter Von ac = 0
alter Voc ac = 1
ac lin 1 @FCAP@ @FCAP@
let coutc = -imag(i(Vop))/(2*pi*@FCAP@)
echo "cout_cm $&coutc" >> @OUT@
alter Voc ac = 0
* --- 6. dynamics of the even-order currents: AC on vid at the bias VB
alter Vid dc = @VB@
alter Vid ac = 1
ac dec 10 @FMIN@ 2e9
let qcr = real((i(Vop) + i(Von))/2)
let qci = imag((i(Vop) + i(Von))/2)
let qrr = real(i(Vlu))
let qri = imag(i(Vlu))
wrdata cmq.dat qcr qci qrr qri
alter Vid ac = 0
alter Vid dc = 0
* --- 7. the rail: capacitance of the unit and the replica on it, rail_pass at the lock rail
alter Vl ac = 1
ac lin 1 @FCAP@ @FCAP@
let cvu = imag(i(Vlu))/(2*pi*@FCAP@)
let cvr = imag(i(Vlc))/(2*pi*@FCAP@)
echo "c_rail_unit $&cvu" >> @OUT@
echo "c_rail_rep $&cvr" >> @OUT@
alter Vl ac = 0
alter Vfd ac = 1
ac lin 1 @FCAP@ @FCAP@
let cfd = imag(i(Vfp))/(2*pi*@FCAP@)
echo "cfb_dm $&cfd" >> @OUT@
alter Vfd ac = 0
alter Vfc ac = 1
ac lin 1 @FCAP@ @FCAP@
let cfc = imag(i(Vfp))/(2*pi*@FCAP@)
echo "cfb_cm $&cfc" >> @OUT@
alter Vfc ac = 0
alter Vlp dc = $vlk
dc Vgp 0 @VSUP@ 0.002
* the pass device delivers into vlp, which Vlp sinks: i(Vlp) > 0
let ipass = i(Vlp)
let itgt = $iu0v + $ir0v
meas dc vgl when ipass=itgt
set vglv = "$&vgl"
alter Vgp dc = $vglv
alter Vlp dc = $vlk
op
let ipa = i(Vlp)
set ipav = "$&ipa"
let vlpu = $vlk + 0.01
set vlpuv = "$&vlpu"
alter Vlp dc = $vlpuv
op
let gpass = ($ipav - i(Vlp))/0.01
echo "vg_pass $vglv" >> @OUT@
echo "i_pass $ipav" >> @OUT@
echo "g_pass $&gpass" >> @OUT@
quit
.endc
.end
