* gm_hd3: Iout-Vid DC sweep (plot data) and HD3 of the output current into the CM ground at
* 0.3 Vpp differential, 5 MHz, inputs at the CM ground, locked rail, CM loop closed.
* HD3 by a Fourier of i(outp) over an integer number of periods after the start-up transient.
* Writes: hd3 (dBc), hd2 (dBc, report: the 1.25x/1x output mirrors do not cancel even order),
*         gm_dc0 (uA/V, slope of the DC sweep at vid = 0); iv data to @IV@ (vid, i_outp, i_outn).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @IV@ @TSTEP@ @NPER@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 0 sin(0 0.15 5meg)
Ep inp vcmg id 0 0.5
En inn vcmg id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.control
dc Vid -0.6 0.6 0.01
let iop = vop#branch*1e6
let ion = von#branch*1e6
wrdata @IV@ iop ion
let dg = deriv(iop)
meas dc gm_dc0 find dg at=0
set gdc = "$&gm_dc0"
* one settling period, then NPER periods for the Fourier
let tend = (1 + @NPER@)/5e6
let tsta = 1/5e6
set tendv = "$&tend"
set tstav = "$&tsta"
tran @TSTEP@ $tendv $tstav
linearize
let w = 2*pi*5e6
let io = i(Vop)
let s1 = mean(io*sin(w*time))
let c1 = mean(io*cos(w*time))
let s2 = mean(io*sin(2*w*time))
let c2 = mean(io*cos(2*w*time))
let s3 = mean(io*sin(3*w*time))
let c3 = mean(io*cos(3*w*time))
let h1 = s1*s1 + c1*c1
let hd3 = 10*log10((s3*s3 + c3*c3)/h1)
let hd2 = 10*log10((s2*s2 + c2*c2)/h1)
echo "hd3 $&hd3" > @OUT@
echo "hd2 $&hd2" >> @OUT@
echo "gm_dc0 $gdc" >> @OUT@
quit
.endc
.end
