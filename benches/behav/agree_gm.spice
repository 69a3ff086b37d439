* agree_gm: the cell benches of the view agreement (tcl/agree.tcl), identical for both views: only
* the included DUT file differs. It defines
*   .subckt gm_dut inp inn outp outn vcmc vbs vcm vl vdd gnd
* wrapping either the transistor gm_unit (which uses vcmc from the replica loop) or the Verilog-A
* gm_cell (which refers its CM to vcm). The environment is the transistor benches' own
* (benches/sky130/gm_env.inc): CM ground from the replica branch, replica CM loop, local rail Vl.
*   bench A  inputs driven about the CM ground, outputs held at the CM ground through ammeters:
*            gm at three rails (tuning curve) and at input CM offsets +-DVC, large-signal gain change at vid = +-VPK (sign of the
*            cubic term as compression/expansion), HD3 of i(outp) at 2*VPK pp, 5 MHz, with the
*            phase of the third harmonic against the fundamental (the sign again, dynamically),
*            output-CM and differential output conductances, gm magnitude/phase at 40 MHz (report)
*   bench B  (the unit as a ladder termination: output-CM error) is its own deck,
*            benches/behav/agree_cmerr.spice: a termination's CM has a second, unstable equilibrium
*            about 0.1 V below the CM ground, and solved beside every point of these sweeps it sent
*            Newton on the Verilog-A view into a singular matrix and gmin stepping (ss_0_1v71)
* Writes "name value" lines to @OUT@.
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @VLO@ @VHI@ @DVR@ @DVC@ @GMCELL@ @CMCELL@ @ENV@ @DUT@ @OSDI@ @OUT@
*              @VPK@ @TSTEP@ @NPER@
.control
pre_osdi @OSDI@
.endc
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
.include "@DUT@"
Vid id 0 dc 0 sin(0 @VPK@ 5meg) ac 1
* The inputs are referred to a buffered copy of the CM ground: an E source's output current
* returns through its reference node, and the generator's kilo-ohm output would then carry the
* cell's nonlinear input current, a 2f common-mode ripple that mixes into H3 (tt: -48.1 dBc at
* 0.5 MHz, -51.8 dBc at 5 MHz with the unbuffered reference, -48.0 dBc at both buffered).
Ecmi cmi0 0 vcmg 0 1
Vic cmi cmi0 0
Ep inp cmi id 0 0.5
En inn cmi id 0 -0.5
XA inp inn outp outn vcmc vbs vcmg vlu vddu 0 gm_dut
Vop outp ocm 0
Von outn ocm 0
Voc ocm cmo 0
.control
* gm per output at the lock rail and DVR either side of it
alter Vid dc = 0.005
dc Vl @VLO@ @VHI@ @DVR@
alter Vid dc = -0.005
dc Vl @VLO@ @VHI@ @DVR@
let gmr = (dc1.vop#branch - dc2.vop#branch)/0.01*1e6
let glo = gmr[0]
let glk = gmr[1]
let ghi = gmr[2]
echo "gm_lo $&glo" > @OUT@
echo "gm_lock $&glk" >> @OUT@
echo "gm_hi $&ghi" >> @OUT@
set glkv = "$&glk"
* at the lock rail: gm with the inputs' CM DVC below and above the CM ground (gm depends
* strongly on it: the cross term that mixes a node's CM ripple into the signal in the filter)
alter Vid dc = 0.005
dc Vic -@DVC@ @DVC@ @DVC@
alter Vid dc = -0.005
dc Vic -@DVC@ @DVC@ @DVC@
let gmc = (dc3.vop#branch - dc4.vop#branch)/0.01*1e6
let gcl = gmc[0]
let gch = gmc[2]
echo "gm_cmlo $&gcl" >> @OUT@
echo "gm_cmhi $&gch" >> @OUT@
* at the lock rail: large-signal odd current at +-VPK against the small-signal gm
alter Vid dc = @VPK@
op
let ia = i(Vop)
set iav = "$&ia"
alter Vid dc = -@VPK@
op
let gls = ($iav - i(Vop))/2/@VPK@*1e6
let gch = (gls/$glkv - 1)*100
echo "gain_change_pct $&gch" >> @OUT@
* output-CM conductance of the unit (per output, outputs moved together by +-20 mV)
alter Vid dc = 0
alter Voc dc = 0.02
op
let ib = i(Vop) + i(Von)
set ibv = "$&ib"
alter Voc dc = -0.02
op
let gocm = -($ibv - i(Vop) - i(Von))/2/0.04*1e6
echo "gocm $&gocm" >> @OUT@
alter Voc dc = 0
* differential output conductance (outputs +-10 mV, opposite signs): with gm it sets the loss of
* every integrator in the filter
alter Vop dc = 0.01
alter Von dc = -0.01
op
let ic = i(Vop)
set icv = "$&ic"
alter Vop dc = -0.01
alter Von dc = 0.01
op
let gox = -($icv - i(Vop))/0.04*1e6
echo "gox $&gox" >> @OUT@
alter Vop dc = 0
alter Von dc = 0
* unit current at rest
op
let iu = i(Vlu)*1e6
echo "i_unit $&iu" >> @OUT@
* gm at 40 MHz (magnitude relative to gm_lock, phase)
ac lin 1 40e6 40e6
let g40 = mag(i(Vop))*1e6
let p40 = 180/pi*cph(i(Vop))
echo "gm_40m $&g40" >> @OUT@
echo "ph_40m $&p40" >> @OUT@
* HD3 of i(outp) at 2*VPK pp, 5 MHz: Fourier over NPER periods after one settling period
let tend = (1 + @NPER@)/5e6
set tendv = "$&tend"
tran @TSTEP@ $tendv 200n
linearize
let w = 2*pi*5e6
let io = i(Vop)
let s1 = mean(io*sin(w*time))
let c1 = mean(io*cos(w*time))
let s3 = mean(io*sin(3*w*time))
let c3 = mean(io*cos(3*w*time))
let hd3 = 10*log10((s3*s3 + c3*c3)/(s1*s1 + c1*c1))
echo "hd3 $&hd3" >> @OUT@
echo "h1_sin $&s1" >> @OUT@
echo "h1_cos $&c1" >> @OUT@
echo "h3_sin $&s3" >> @OUT@
echo "h3_cos $&c3" >> @OUT@
quit
.endc
.end
