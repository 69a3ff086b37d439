* kit_op: the operating point of gm_unit's devices, for the kit's channel-noise bench (kit_noise).
* The cell at its lock rail of one corner (normally tt, 27 C, 1.80 V), with its own cm_replica and
* the bench's CM-ground finder (gm_env), inputs at the CM ground, vid = 0, outputs held at the CM
* ground by 0 V ammeters: the state of the cell in the filter at rest.
* For each device type, the devices that carry the unit's signal current or its noise:
*   nd  M4   nfet_01v8_lvt   NMOS diode of the left branch (0.875/0.35, 8 gates)
*   no  M8o  nfet_01v8_lvt   NMOS output mirror (0.875/0.35, 22 gates)
*   nn  M2   nfet_03v3_nvt   native input NMOS (1/0.6, 16 gates)
*   pd  M1   pfet_01v8_lvt   PMOS diode (8.4/0.35, 16 gates)
*   pi  M3   pfet_01v8_lvt   input PMOS (8.4/0.35, 16 gates)
*   ps  MPp  pfet_01v8_lvt   output current source (1.5/1.5, 11 gates)
* Per device: id (A, all gates), gm, gds (S), and the node voltages of its gate, drain, source
* and body (V, to ground): kit_noise rebuilds each bias exactly from these.
* Writes "name value" lines to @OUT@: <dev>_id <dev>_gm <dev>_gds <dev>_vth <dev>_vg <dev>_vd <dev>_vs <dev>_vb
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 0
Ep inp vcmg id 0 0.5
En inn vcmg id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.control
op
* device op values are totals over the instance's gates (id, gm, gds scale with m)
let nd_id = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
let nd_gm = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
let nd_gds = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[gds]
let nd_vth = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let nd_vg = v(xdut.v2)
let nd_vd = v(xdut.v2)
let nd_vs = 0
let nd_vb = 0
let no_id = @m.xdut.xm8o.msky130_fd_pr__nfet_01v8_lvt[id]
let no_gm = @m.xdut.xm8o.msky130_fd_pr__nfet_01v8_lvt[gm]
let no_gds = @m.xdut.xm8o.msky130_fd_pr__nfet_01v8_lvt[gds]
let no_vth = @m.xdut.xm8o.msky130_fd_pr__nfet_01v8_lvt[vth]
let no_vg = v(xdut.v4)
let no_vd = v(outp)
let no_vs = 0
let no_vb = 0
let nn_id = @m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[id]
let nn_gm = @m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[gm]
let nn_gds = @m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[gds]
let nn_vth = @m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[vth]
let nn_vg = v(inp)
let nn_vd = v(xdut.v1)
let nn_vs = v(xdut.v2)
let nn_vb = 0
let pd_id = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let pd_gm = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let pd_gds = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gds]
let pd_vth = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vth]
let pd_vg = v(xdut.v1)
let pd_vd = v(xdut.v1)
let pd_vs = v(vlu)
let pd_vb = v(vlu)
let pi_id = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let pi_gm = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
let pi_gds = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[gds]
let pi_vth = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
let pi_vg = v(inn)
let pi_vd = v(xdut.v2)
let pi_vs = v(xdut.v1)
let pi_vb = v(xdut.v1)
let ps_id = @m.xdut.xmpp.msky130_fd_pr__pfet_01v8_lvt[id]
let ps_gm = @m.xdut.xmpp.msky130_fd_pr__pfet_01v8_lvt[gm]
let ps_gds = @m.xdut.xmpp.msky130_fd_pr__pfet_01v8_lvt[gds]
let ps_vth = @m.xdut.xmpp.msky130_fd_pr__pfet_01v8_lvt[vth]
let ps_vg = v(xdut.vbp)
let ps_vd = v(outp)
let ps_vs = v(vddu)
let ps_vb = v(vddu)
set numdgt = 12
echo "# kit_op: gm_unit devices at @SECTION@ @TEMP@ C, rail @VRAIL@ V" > @OUT@
echo "nd_id $&nd_id" >> @OUT@
echo "nd_gm $&nd_gm" >> @OUT@
echo "nd_gds $&nd_gds" >> @OUT@
echo "nd_vth $&nd_vth" >> @OUT@
echo "nd_vg $&nd_vg" >> @OUT@
echo "nd_vd $&nd_vd" >> @OUT@
echo "nd_vs $&nd_vs" >> @OUT@
echo "nd_vb $&nd_vb" >> @OUT@
echo "no_id $&no_id" >> @OUT@
echo "no_gm $&no_gm" >> @OUT@
echo "no_gds $&no_gds" >> @OUT@
echo "no_vth $&no_vth" >> @OUT@
echo "no_vg $&no_vg" >> @OUT@
echo "no_vd $&no_vd" >> @OUT@
echo "no_vs $&no_vs" >> @OUT@
echo "no_vb $&no_vb" >> @OUT@
echo "nn_id $&nn_id" >> @OUT@
echo "nn_gm $&nn_gm" >> @OUT@
echo "nn_gds $&nn_gds" >> @OUT@
echo "nn_vth $&nn_vth" >> @OUT@
echo "nn_vg $&nn_vg" >> @OUT@
echo "nn_vd $&nn_vd" >> @OUT@
echo "nn_vs $&nn_vs" >> @OUT@
echo "nn_vb $&nn_vb" >> @OUT@
echo "pd_id $&pd_id" >> @OUT@
echo "pd_gm $&pd_gm" >> @OUT@
echo "pd_gds $&pd_gds" >> @OUT@
echo "pd_vth $&pd_vth" >> @OUT@
echo "pd_vg $&pd_vg" >> @OUT@
echo "pd_vd $&pd_vd" >> @OUT@
echo "pd_vs $&pd_vs" >> @OUT@
echo "pd_vb $&pd_vb" >> @OUT@
echo "pi_id $&pi_id" >> @OUT@
echo "pi_gm $&pi_gm" >> @OUT@
echo "pi_gds $&pi_gds" >> @OUT@
echo "pi_vth $&pi_vth" >> @OUT@
echo "pi_vg $&pi_vg" >> @OUT@
echo "pi_vd $&pi_vd" >> @OUT@
echo "pi_vs $&pi_vs" >> @OUT@
echo "pi_vb $&pi_vb" >> @OUT@
echo "ps_id $&ps_id" >> @OUT@
echo "ps_gm $&ps_gm" >> @OUT@
echo "ps_gds $&ps_gds" >> @OUT@
echo "ps_vth $&ps_vth" >> @OUT@
echo "ps_vg $&ps_vg" >> @OUT@
echo "ps_vd $&ps_vd" >> @OUT@
echo "ps_vs $&ps_vs" >> @OUT@
echo "ps_vb $&ps_vb" >> @OUT@
quit
.endc
.end
