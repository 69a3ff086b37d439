* lpf3_psrr: supply rejection of the block at 1 MHz: 1 V AC on the outer rail against the
* differential output, relative to the passband gain (the same output per volt of differential
* input at 1 MHz): psrr = 20 log10(|H_in(1 MHz)| / |H_vdd(1 MHz)|). A fully differential ladder
* turns supply ripple into a differential output only through its asymmetries, so the figure is
* meaningful under mismatch (lpf3_mc runs it on every draw); at a nominal corner it is the
* symmetric limit (|H_vdd| is floored at 1e-12, i.e. the figure is capped near 230 dB).
* psrr_cm: the output common mode per volt of supply ripple (dB re 1 V/V, report).
* Writes: psrr (dB), psrr_cm (dB), h_in (dB), h_vdd (dB)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @DUT@ @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.include "@DUT@"
Vdd vdd 0 dc @VSUP@ ac 0
Vid id 0 dc 0 ac 0
Ep inp vcm id 0 0.5
En inn vcm id 0 -0.5
X1 inp inn outp outn vcm vdd 0 lpf3_dut
Clp outp 0 20f
Cln outn 0 20f
.control
op
alter Vdd ac = 1
ac lin 1 1e6 1e6
let hv = mag(v(outp) - v(outn))
let hv = hv + 1e-12
let hcm = mag((v(outp) + v(outn))/2)
set hvs = "$&hv"
set hcms = "$&hcm"
alter Vdd ac = 0
alter Vid ac = 1
ac lin 1 1e6 1e6
let hi = mag(v(outp) - v(outn))
let ps = 20*log10(hi/$hvs)
let pcm = 20*log10($hcms)
let hid = 20*log10(hi)
let hvd = 20*log10($hvs)
echo "psrr $&ps" > @OUT@
echo "psrr_cm $&pcm" >> @OUT@
echo "h_in $&hid" >> @OUT@
echo "h_vdd $&hvd" >> @OUT@
quit
.endc
.end
