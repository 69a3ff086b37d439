* kit_noise: drain current noise of one kit device at a bias taken from gm_unit's operating point
* (kit_op: the node voltages of the device's gate, drain, source and body in the cell at its lock
* rail). The device is written as the cell writes it (w=<finger> l=<L> m=<gates> mult=<gates>), so
* it carries the cell device's current, gm and noise exactly.
* Every terminal sits on an ideal source, so the drain is an AC short: the noise analysis sees the
* channel's current noise through Vdn, turned into a voltage by the noiseless CCVS Hs (1 V/A):
* onoise_spectrum^2 is S_id in A^2/Hz. The gate source Vgn is only the analysis's input.
* analysis/budget_kit.py takes gamma_eff = S_id(10 MHz)/(4kT gm) and the flicker corner (where S_id
* is twice its 10 MHz level) from the spectrum.
* Writes "name value" lines to @OUT@: id gm gds (A, S, the whole device, from the op before the
* noise analysis), and the spectrum to @SPEC@ (wrdata: frequency in Hz, S_id in A^2/Hz), 1 Hz .. 1 GHz, 20 a decade.
* Substituted: @SECTION@ @TEMP@ @DEV@ @W@ @L@ @M@ @VG@ @VD@ @VS@ @VB@ @OUT@ @SPEC@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
Vgn g 0 dc @VG@ ac 1
Vdn d 0 @VD@
Vsn s 0 @VS@
Vbn b 0 @VB@
X1 d g s b @DEV@ w=@W@ l=@L@ m=@M@ mult=@M@
Hs sense 0 Vdn 1
.control
op
let id = abs(@m.x1.m@DEV@[id])
let gm = @m.x1.m@DEV@[gm]
let gds = @m.x1.m@DEV@[gds]
echo "id $&id" > @OUT@
echo "gm $&gm" >> @OUT@
echo "gds $&gds" >> @OUT@
noise v(sense) Vgn dec 20 1 1e9
setplot noise1
let sid = onoise_spectrum^2
wrdata @SPEC@ sid
quit
.endc
.end
