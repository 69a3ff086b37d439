* lpf3_hd3: third harmonic of the filter output at 0.3 Vpp differential input, 5 MHz (either view,
* through the included DUT file). Fourier of v(outp) - v(outn) over NPER periods after one
* settling period; the harmonic's phase against the fundamental gives the sign of the net cubic
* term (tcl/agree.tcl); cm_exc is the largest output-CM deviation from vcm during the run (mV).
* The block generates vcm (an output pin); the drive references it without loading it; each output
* carries 20 fF as in lpf3_ac. The transistor view starts from its power-up state (.nodeset in its
* DUT file).
* Writes "name value" lines to @OUT@.
* Substituted: @SECTION@ @TEMP@ @VSUP@ @DUT@ @OSDI@ @OUT@ @VPK@ @TSTEP@ @NPER@
.control
pre_osdi @OSDI@
.endc
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.include "@DUT@"
Vdd vdd 0 @VSUP@
Vid id 0 dc 0 sin(0 @VPK@ 5meg)
Ep inp vcm id 0 0.5
En inn vcm id 0 -0.5
X1 inp inn outp outn vcm vdd 0 lpf3_dut
Clp outp 0 20f
Cln outn 0 20f
.control
let tend = (1 + @NPER@)/5e6
set tendv = "$&tend"
tran @TSTEP@ $tendv 200n
linearize
let w = 2*pi*5e6
let vo = v(outp) - v(outn)
let s1 = mean(vo*sin(w*time))
let c1 = mean(vo*cos(w*time))
let s3 = mean(vo*sin(3*w*time))
let c3 = mean(vo*cos(3*w*time))
let hd3 = 10*log10((s3*s3 + c3*c3)/(s1*s1 + c1*c1))
* output CM excursion over the whole run (a filter whose CM drifts or latches shows it here)
let vocm = abs((v(outp) + v(outn))/2 - v(vcm))*1e3
let cmx = maximum(vocm)
echo "hd3 $&hd3" > @OUT@
echo "cm_exc $&cmx" >> @OUT@
echo "h1_sin $&s1" >> @OUT@
echo "h1_cos $&c1" >> @OUT@
echo "h3_sin $&s3" >> @OUT@
echo "h3_cos $&c3" >> @OUT@
quit
.endc
.end
