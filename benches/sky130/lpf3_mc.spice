* lpf3_mc: Monte Carlo of the block under device mismatch (combined lib section tt_mm), fixed seed
* (setseed SEED; mc_source re-parses the deck and draws anew each run: the same sequence for the
* same seed, see the tool recipes). Each run starts its DC solution from the nominal power-up state
* (.nodeset in the DUT file) and measures:
*   offset  input-referred DC offset: differential output at vid = 0 over the DC gain (uV)
*   fc      ripple-band edge as lpf3_ac (last frequency below FSEARCH within AP of the peak, MHz;
*           -1 when |H| is still within AP of its peak at FSEARCH: no edge, a failing run)
*   psrr    1 V AC on the outer rail against the differential output at 1 MHz, relative to the
*           passband gain at 1 MHz (dB): under mismatch the supply reaches the differential output
*   gain_dc passband gain at 100 kHz (dB); vcm (V) and the output CM error cm_out (mV); i_vdd (uA)
*   vlr     the tuning loop's locked replica rail (V): every integrator rail follows it, so its
*           spread is the common (global) part of the gm error, the replica's offset against its
*           test voltage It*Rt; what fc does beyond it is the units' own (local) mismatch
*   cm_dm   the largest common mode of a ladder node (1, L or 3) per volt of differential output,
*           1..20 MHz: how much of the signal mismatch turns into node CM, which the CM loops hold
*           only at low frequency (a report figure: the study make study-lock found the early
*           ripple-band edges tied to the units' source-bias nodes vbp, not to this CM alone)
* Writes one line per run to @OUT@: run offset fc psrr gain_dc vcm cm_out i_vdd vlr cm_dm
* Substituted: @SECTION@ (tt_mm) @TEMP@ @VSUP@ @DUT@ @OUT@ @SEED@ @NRUN@ @AP@ @FSEARCH@ @PPD@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.include "@DUT@"
Vdd vdd 0 dc @VSUP@ ac 0
Vid id 0 dc 0 ac 1
Ep inp vcm id 0 0.5
En inn vcm id 0 -0.5
X1 inp inn outp outn vcm vdd 0 lpf3_dut
Clp outp 0 20f
Cln outn 0 20f
.control
setseed @SEED@
echo "run offset fc psrr gain_dc vcm cm_out i_vdd vlr cm_dm" > @OUT@
let run = 0
dowhile run < @NRUN@
  mc_source
  op
  let vod = v(outp) - v(outn)
  let cmo = ((v(outp) + v(outn))/2 - v(vcm))*1e3
  let vc = v(vcm)
  let idd = -i(Vdd)*1e6
  set vods = "$&vod"
  set cmos = "$&cmo"
  set vcs = "$&vc"
  set idds = "$&idd"
  let vlr = v(x1.xf.vlr)
  set vlrs = "$&vlr"
  ac dec @PPD@ 1e5 1e8
  let hdb = db(v(outp) - v(outn))
  meas ac hdc find hdb at=1e5
  meas ac h1m find hdb at=1e6
  meas ac hpk max hdb from=1e6 to=@FSEARCH@
  let thr = hpk - @AP@
  meas ac hsr find hdb at=@FSEARCH@
  * fc exists only if |H| has left the ripple band by FSEARCH; otherwise it is written as -1
  let fcm = -1
  if hsr < thr
    meas ac fc when hdb=thr fall=last from=1e6 to=@FSEARCH@
    let fcm = fc/1e6
  end
  let ofs = $vods/10^(hdc/20)*1e6
  let vdm = mag(v(outp) - v(outn))
  let r1 = mag((v(x1.xf.n1p) + v(x1.xf.n1n))/2)/vdm
  let rl = mag((v(x1.xf.nlp) + v(x1.xf.nln))/2)/vdm
  let r3 = mag((v(outp) + v(outn))/2)/vdm
  meas ac cd1 max r1 from=1e6 to=20e6
  meas ac cdl max rl from=1e6 to=20e6
  meas ac cd3 max r3 from=1e6 to=20e6
  let cdm = cd1
  if cdl > cdm
    let cdm = cdl
  end
  if cd3 > cdm
    let cdm = cd3
  end
  set cdms = "$&cdm"
  set fcs = "$&fcm"
  set ofss = "$&ofs"
  set hdcs = "$&hdc"
  set h1ms = "$&h1m"
  alter Vid ac = 0
  alter Vdd ac = 1
  ac lin 1 1e6 1e6
  let hv = mag(v(outp) - v(outn)) + 1e-12
  let ps = $h1ms - 20*log10(hv)
  set pss = "$&ps"
  let rn = run
  set rns = "$&rn"
  echo "$rns $ofss $fcs $pss $hdcs $vcs $cmos $idds $vlrs $cdms" >> @OUT@
  let run = run + 1
end
quit
.endc
.end
