* unit_noise_split: where the unit's input-referred noise comes from. The gm_noise bench (locked
* rail, inputs at the CM ground, CM loop closed, each output on RL = 1 kOhm to the held CM ground)
* with every device's output-noise contribution at 1 MHz and 10 MHz listed by ngspice (the noise
* analysis's per-device spectra), each referred to the differential input through the same gain.
* Writes @OUT@: total_1m, total_10m in (nV)^2/Hz input-referred (the loads RL excluded, as
* gm_noise does) and "gm_unit <gm per output at 10 MHz, uA/V>"; @RAW@ (ascii) holds every device's
* output-noise spectrum, which the driver refers to the input through the same gain.
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @RAW@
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
noise v(outp,outn) Vid lin 2 1e6 10e6 1
setplot noise1
let h2 = (onoise_spectrum/inoise_spectrum)^2
let gm1 = sqrt(h2[1])/2e3*1e6
let kt4 = 4*1.380649e-23*(273.15 + @TEMP@)
let tot = inoise_spectrum^2*1e18 - 2*kt4*1e3*1e18/h2
let t1 = tot[0]
let t10 = tot[1]
echo "total_1m $&t1" > @OUT@
echo "total_10m $&t10" >> @OUT@
echo "gm_unit $&gm1" >> @OUT@
* every contributor's output-noise spectrum (V^2/Hz), for the driver to refer to the input
set filetype=ascii
write @RAW@ all
quit
.endc
.end
