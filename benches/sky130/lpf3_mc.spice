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
* Writes one line per run to @OUT@: run offset fc psrr gain_dc vcm cm_out i_vdd vlr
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
echo "run offset fc psrr gain_dc vcm cm_out i_vdd vlr" > @OUT@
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
  echo "$rns $ofss $fcs $pss $hdcs $vcs $cmos $idds $vlrs" >> @OUT@
  let run = run + 1
end
quit
.endc
.end
