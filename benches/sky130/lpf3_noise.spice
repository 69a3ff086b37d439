* lpf3_noise: input-referred noise of the block, differential, integrated from FLO (1 kHz) to FHI
* (fc, 40 MHz): .noise of v(outp, outn) against the differential input source, the output noise
* integrated over the band and referred to the input through the passband gain at 100 kHz (the
* spec row's definition); ngspice's own input-referred total (through |H(f)| point by point) is
* written beside it. Flicker noise of every device is in the kit models.
* Writes: noise_in (uVrms), noise_in_h (uVrms, through |H(f)|), noise_out (uVrms),
*         vn_1m (nV/rtHz at 1 MHz, input-referred), gain_dc (dB)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @DUT@ @OUT@ @FLO@ @FHI@ @PPD@ @I1M@ (index of 1 MHz in the sweep)
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.include "@DUT@"
Vdd vdd 0 @VSUP@
Vid id 0 dc 0 ac 1
Ep inp vcm id 0 0.5
En inn vcm id 0 -0.5
X1 inp inn outp outn vcm vdd 0 lpf3_dut
Clp outp 0 20f
Cln outn 0 20f
.control
op
noise v(outp,outn) Vid dec @PPD@ @FLO@ @FHI@
setplot noise1
let vin = inoise_spectrum
let vn1n = vin[@I1M@]*1e9
set vn1s = "$&vn1n"
setplot noise2
let on = onoise_total*1e6
let inh = inoise_total*1e6
set ons = "$&on"
set inhs = "$&inh"
ac lin 1 1e5 1e5
let g = mag(v(outp) - v(outn))
let gdb = 20*log10(g)
let nin = $ons/g
echo "noise_in $&nin" > @OUT@
echo "noise_in_h $inhs" >> @OUT@
echo "noise_out $ons" >> @OUT@
echo "vn_1m $vn1s" >> @OUT@
echo "gain_dc $&gdb" >> @OUT@
quit
.endc
.end
