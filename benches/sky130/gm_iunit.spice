* gm_iunit: current of one gm unit at vid = 0, locked rail, outputs held at the CM ground, CM loop
* closed: from its local rail (the core) plus from the outer rail (its two output current
* sources). The CM replica and the aux amplifier are reported apart (i_unit excludes them; one
* replica serves all units of an integrator).
* Writes: i_unit (uA, local + outer rail), i_unit_vl (uA, local rail), i_unit_vdd (uA, outer rail),
*         i_replica (uA, replica from the local rail), i_aux (uA, replica and bias from vdd),
*         vcmg (V), vcmc (V), i_out0 (uA, residual output current into the CM ground at vid = 0),
*         i_nin, i_pin (uA, drain currents of the input NMOS M2 and input PMOS M3: how the branch
*         current splits between the two halves of the input pair at the CM ground; read from the
*         devices XM2/XM3 by name, so corner.tcl comments them out (PX "* ") for a cell without those
*         instances: an extraction names its fingers itself)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @PX@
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
let iul = i(Vlu)*1e6
let iud = i(Vddu)*1e6
let iu = iul + iud
let ir = i(Vlc)*1e6
let ia = -i(Vdd)*1e6 - iud
let i0 = i(Vop)*1e6
let vg = v(vcmg)
let vc = v(vcmc)
@PX@let inin = abs(@m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
@PX@let ipin = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "i_unit $&iu" > @OUT@
echo "i_unit_vl $&iul" >> @OUT@
echo "i_unit_vdd $&iud" >> @OUT@
echo "i_replica $&ir" >> @OUT@
echo "i_aux $&ia" >> @OUT@
echo "i_out0 $&i0" >> @OUT@
echo "vcmg $&vg" >> @OUT@
echo "vcmc $&vc" >> @OUT@
@PX@echo "i_nin $&inin" >> @OUT@
@PX@echo "i_pin $&ipin" >> @OUT@
quit
.endc
.end
