* gm_lock: emulate the tuning loop's lock. Sweep the local rail (coarse, then fine around the
* crossing) and find where gm = 250 uA/V (per output, outputs held at the CM ground, inputs at
* the CM ground, vid = +-5 mV about 0, CM loop closed). Ideal-lock emulation until tune_loop exists.
* Writes: vl_lock (V), gm_lock (uA/V, gm measured at the lock rail by a second pair of op points).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @VMIN@ @VMAX@ @COARSE@ @FINE@ @GMT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=1.2 vsup=@VSUP@ ibias=10u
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
let gmt = @GMT@
alter Vid dc = 0.005
dc Vl @VMIN@ @VMAX@ @COARSE@
alter Vid dc = -0.005
dc Vl @VMIN@ @VMAX@ @COARSE@
let gmc = (dc1.vop#branch - dc2.vop#branch)/0.01
meas dc vcoarse when gmc=gmt rise=1
let lo = vcoarse - 2*@COARSE@
let hi = vcoarse + 2*@COARSE@
set lov = "$&lo"
set hiv = "$&hi"
alter Vid dc = 0.005
dc Vl $lov $hiv @FINE@
alter Vid dc = -0.005
dc Vl $lov $hiv @FINE@
let gmf = (dc3.vop#branch - dc4.vop#branch)/0.01
meas dc vlock when gmf=gmt rise=1
set vlk = "$&vlock"
alter Vl dc = $vlk
alter Vid dc = 0.005
op
let ipp = i(Vop)
set ipv = "$&ipp"
alter Vid dc = -0.005
op
let gml = ($ipv - i(Vop))/0.01*1e6
echo "vl_lock $vlk" > @OUT@
echo "gm_lock $&gml" >> @OUT@
quit
.endc
.end
