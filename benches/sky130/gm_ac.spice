* gm_ac: small-signal gm per output and the -3 dB frequency of the output current into outputs
* held at the CM ground (AC ground), locked rail, inputs at the CM ground, CM loop closed.
* Writes: gm_lf (uA/V at 10 kHz), gm_f3db (GHz), gm_peak (dB of the largest |gm| below f3db over
*         gm_lf, report). The sweep stops at 20 GHz: above that the Cgd feedthrough of the input
*         devices dominates (the thesis's zeros) and is no part of the passband. Where |gm| stays
*         above gm_lf/sqrt(2) up to 20 GHz (the hot corners) gm_f3db is written as 20, a lower bound,
*         and f3db_in_sweep 0 says so (1 when the -3 dB point was found).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @PPD@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 0 ac 1
Ep inp vcmg id 0 0.5
En inn vcmg id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.control
ac dec @PPD@ 1e4 2e10
let im = mag(i(Vop))
meas ac gmlf find im at=1e4
let ilim = gmlf/sqrt(2)
let imlo = vecmin(im)
if imlo > ilim
  let f3g = 20
  let insw = 0
  let pk = 20*log10(vecmax(im)/gmlf)
else
  meas ac f3 when im=ilim fall=1
  set f3v = "$&f3"
  meas ac immax max im from=1e4 to=$f3v
  let pk = 20*log10(immax/gmlf)
  let f3g = f3/1e9
  let insw = 1
end
let gmu = gmlf*1e6
echo "gm_lf $&gmu" > @OUT@
echo "gm_f3db $&f3g" >> @OUT@
echo "gm_peak $&pk" >> @OUT@
echo "f3db_in_sweep $&insw" >> @OUT@
quit
.endc
.end
