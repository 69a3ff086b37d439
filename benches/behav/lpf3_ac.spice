* lpf3_ac: AC response of the filter (either view, through the included DUT file that defines
* .subckt lpf3_dut inp inn outp outn vcm vdd vss): the figures of the spec rows fc, ripple and
* rej_2fc for the transistor block (tcl/lpf3_corner.tcl) and for the view agreement (tcl/agree.tcl).
* Differential 1 V AC drive about the block's own CM ground (the vcm pin is the block's output;
* the ideal drive references it without loading it), each output loaded by 20 fF (a next stage's
* gates). Figures as spec/sky130.tsv and spec/conditions.tsv define them:
*   fc      edge of the ripple band: last frequency below FSEARCH where |H| is down by the design
*           ripple AP from its passband maximum (fc_definition)
*   ripple  peak-to-peak of |H| from 1 MHz to fc
*   rej     attenuation at F2 (80 MHz) relative to the passband (DC, 100 kHz) gain
*   f3db    -3 dB point relative to the DC gain (report)
*   f_notch frequency of the deepest point between 1.5 fc and 3.75 fc (report)
*   cm_out  output CM minus the CM ground at the operating point (mV), i_vdd supply current (uA)
*   r_unit, c_unit  a lone res_xhigh_po unit (0.69 x 5.1 um, 10 uA) and a 5x5 um MIM unit at this
*           section: fc*R*C at the R/C sections (the loop sets gm = 1/R, so fc follows 1/(R C))
* Writes "name value" lines to @OUT@, |H| in dB on a 1 MHz..FSEARCH grid to @HDAT@ (the passband
* comparison of the two views) and on a 1 MHz..400 MHz log grid to @CURVE@ (the datasheet plot).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @DUT@ @OSDI@ @OUT@ @HDAT@ @CURVE@ @AP@ @FSEARCH@ @F2@ @PPD@
.control
pre_osdi @OSDI@
.endc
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
* R and C of this section, apart from the filter
Irm 0 rm 10u
Xrm rm 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=5.1
Vcu cu 0 dc 0 ac 1
XCu cu 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.control
set wr_singlescale
set wr_vecnames
op
let cmo = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let idd = -i(Vdd)*1e6
let rum = v(rm)/10e-6
set cmov = "$&cmo"
set iddv = "$&idd"
set rumv = "$&rum"
ac dec @PPD@ 1e5 1e9
let hdb = db(v(outp) - v(outn))
meas ac hdc find hdb at=1e5
meas ac hpk max hdb from=1e6 to=@FSEARCH@
let thr = hpk - @AP@
meas ac fc when hdb=thr fall=last from=1e6 to=@FSEARCH@
set fcv = "$&fc"
meas ac hmin min hdb from=1e6 to=$fcv
let ripple = hpk - hmin
let t3 = hdc - 3
meas ac f3db when hdb=t3 fall=1
meas ac fnotch min_at hdb from=60e6 to=150e6
let cun = -imag(i(Vcu))/(2*pi*real(frequency))
meas ac cu1 find cun at=1e6
let fcm = fc/1e6
let f3m = f3db/1e6
let fnm = fnotch/1e6
set hdcv = "$&hdc"
set fcmv = "$&fcm"
set f3mv = "$&f3m"
set ripv = "$&ripple"
set fnmv = "$&fnm"
set cuv = "$&cu1"
* the rejection at exactly F2: 2 fc lies 1 % past the notch, where interpolating dB between the
* points of the sweep would be off by a dB
ac lin 1 @F2@ @F2@
let rej = $hdcv - db(v(outp) - v(outn))
echo "fc $fcmv" > @OUT@
echo "ripple $ripv" >> @OUT@
echo "rej_2fc $&rej" >> @OUT@
echo "gain_dc $hdcv" >> @OUT@
echo "f3db $f3mv" >> @OUT@
echo "f_notch $fnmv" >> @OUT@
echo "cm_out $cmov" >> @OUT@
echo "i_vdd $iddv" >> @OUT@
echo "r_unit $rumv" >> @OUT@
echo "c_unit $cuv" >> @OUT@
ac lin 200 1e6 @FSEARCH@
let hdb = db(v(outp) - v(outn))
wrdata @HDAT@ hdb
ac dec 50 1e6 4e8
let hdb = db(v(outp) - v(outn))
wrdata @CURVE@ hdb
quit
.endc
.end
