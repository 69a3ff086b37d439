* gm_noise: input-referred noise density of one gm unit (differential input), locked rail, inputs
* at the CM ground, CM loop closed, each output loaded by RL = 1 kOhm to the held CM ground (low
* against the cell's output resistance, so the gain is gm RL). The loads' own noise is taken off:
* vn_unit^2 = inoise^2 - 2*4kT RL / |H|^2 with |H| the differential gain. For the filter's noise
* row: the seven units of the ladder each inject about this much (referred to their own input).
* Writes: vn_unit (nV/rtHz at 10 MHz), vn_unit_1m (nV/rtHz at 1 MHz), gain_rl (V/V, at 10 MHz)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 dc 0 ac 1
Ep inp vcmg id 0 0.5
En inn vcmg id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Rop outp cmo 1k
Ron outn cmo 1k
.control
noise v(outp,outn) Vid lin 2 1e6 10e6
setplot noise1
let vi = inoise_spectrum
let vo = onoise_spectrum
let h = vo/vi
let kt4 = 4*1.380649e-23*(273.15 + @TEMP@)
let vu = sqrt(vi^2 - 2*kt4*1e3/h^2)*1e9
let vu10 = vu[1]
let vu1 = vu[0]
let h10 = h[1]
echo "vn_unit $&vu10" > @OUT@
echo "vn_unit_1m $&vu1" >> @OUT@
echo "gain_rl $&h10" >> @OUT@
quit
.endc
.end
