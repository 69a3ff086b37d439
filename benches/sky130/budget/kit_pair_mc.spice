* kit_pair_mc: pair mismatch of one kit device size under the combined lib's mismatch section
* (tt_mm, 27 C), fixed seed: setseed, then each mc_source re-parses the deck with new draws (the
* same sequence for the same seed, so a shorter run repeats the first draws of a longer one).
* The kit draws a device's threshold once per instance, with sigma ~ 1/sqrt(l*w*mult): every gate
* is written as the cells write it (w=<finger> l=<L> m=<gates> mult=<gates>), so the draw sees
* the area of all the gates.
* Four independent pairs (a_k, b_k, k = 1..4) share one re-parse: four samples per draw.
* Each device sits in a servo (subckt kit_servo): a fixed drain current it (the VCCS Gi, scaled
* from the bench voltage v(iset) in uA; sign SGN: +1 fed into an nfet drain, -1 taken from a pfet
* drain) and an ideal amplifier Eg that moves the gate until the drain sits at vdref (|Vds| 0.9 V).
* So each device is measured at the same current and Vds, and the pair's gate difference is its
* offset at that current. Source and body on vs (gnd, or the 1.8 V rail for the pfet).
* Two currents, set on v(iset) by alter (no re-parse: the draw stays): weak inversion (IWI) and
* strong inversion (ISI), both in uA for the whole device. Per pair and current:
*   dvgs   Vgs(a) - Vgs(b) at the same current (V; the op's vgs, in the device's own polarity)
*   dvth   vth(a) - vth(b) from the op (V): the model's own threshold at that bias (a cross-check)
*   gmid   (gm(a) + gm(b))/(id(a) + id(b)) (1/V)
* analysis/budget_kit.py splits the two offsets into threshold and current-factor mismatch,
* dVgs(I) = dVt - (I/gm) dbeta/beta, from the terminals alone (no model parameter is read).
* Writes one line per draw, pair and current to @OUT@: run pair it_ua dvgs dvth gmid
* (it_ua: the drain current of that op, IWI or ISI)
* Substituted: @DEV@ @W@ @L@ @M@ @SGN@ @VS@ @VDREF@ @VG0@ @IWI@ @ISI@ @SEED@ @NRUN@ @OUT@
.lib "@PDKLIB@" tt_mm
.temp 27

.subckt kit_servo g0 dref s d g iset
X1 d g s s @DEV@ w=@W@ l=@L@ m=@M@ mult=@M@
Gi 0 d iset 0 {@SGN@*1e-6}
Eg g g0 d dref 1e4
.ends kit_servo

Vs s 0 @VS@
Vdref dref 0 @VDREF@
Vg0 g0 0 @VG0@
Viset iset 0 @IWI@
Xa1 g0 dref s da1 ga1 iset kit_servo
Xb1 g0 dref s db1 gb1 iset kit_servo
Xa2 g0 dref s da2 ga2 iset kit_servo
Xb2 g0 dref s db2 gb2 iset kit_servo
Xa3 g0 dref s da3 ga3 iset kit_servo
Xb3 g0 dref s db3 gb3 iset kit_servo
Xa4 g0 dref s da4 ga4 iset kit_servo
Xb4 g0 dref s db4 gb4 iset kit_servo

.control
setseed @SEED@
echo "run pair it_ua dvgs dvth gmid" > @OUT@
let run = 0
dowhile run < @NRUN@
  mc_source
  let rn = run
  foreach it @IWI@ @ISI@
    alter viset dc = $it
    op
    * the four pairs, one block each (a device path cannot take a loop variable: ngspice reads
    * "$k.x1..." as one variable name)
    let vgsa = @m.xa1.x1.m@DEV@[vgs]
    let vgsb = @m.xb1.x1.m@DEV@[vgs]
    let vtha = @m.xa1.x1.m@DEV@[vth]
    let vthb = @m.xb1.x1.m@DEV@[vth]
    let gmid = (@m.xa1.x1.m@DEV@[gm] + @m.xb1.x1.m@DEV@[gm])/abs(@m.xa1.x1.m@DEV@[id] + @m.xb1.x1.m@DEV@[id])
    let dvgs = vgsa - vgsb
    let dvth = vtha - vthb
    echo "$&rn 1 $it $&dvgs $&dvth $&gmid" >> @OUT@
    let vgsa = @m.xa2.x1.m@DEV@[vgs]
    let vgsb = @m.xb2.x1.m@DEV@[vgs]
    let vtha = @m.xa2.x1.m@DEV@[vth]
    let vthb = @m.xb2.x1.m@DEV@[vth]
    let gmid = (@m.xa2.x1.m@DEV@[gm] + @m.xb2.x1.m@DEV@[gm])/abs(@m.xa2.x1.m@DEV@[id] + @m.xb2.x1.m@DEV@[id])
    let dvgs = vgsa - vgsb
    let dvth = vtha - vthb
    echo "$&rn 2 $it $&dvgs $&dvth $&gmid" >> @OUT@
    let vgsa = @m.xa3.x1.m@DEV@[vgs]
    let vgsb = @m.xb3.x1.m@DEV@[vgs]
    let vtha = @m.xa3.x1.m@DEV@[vth]
    let vthb = @m.xb3.x1.m@DEV@[vth]
    let gmid = (@m.xa3.x1.m@DEV@[gm] + @m.xb3.x1.m@DEV@[gm])/abs(@m.xa3.x1.m@DEV@[id] + @m.xb3.x1.m@DEV@[id])
    let dvgs = vgsa - vgsb
    let dvth = vtha - vthb
    echo "$&rn 3 $it $&dvgs $&dvth $&gmid" >> @OUT@
    let vgsa = @m.xa4.x1.m@DEV@[vgs]
    let vgsb = @m.xb4.x1.m@DEV@[vgs]
    let vtha = @m.xa4.x1.m@DEV@[vth]
    let vthb = @m.xb4.x1.m@DEV@[vth]
    let gmid = (@m.xa4.x1.m@DEV@[gm] + @m.xb4.x1.m@DEV@[gm])/abs(@m.xa4.x1.m@DEV@[id] + @m.xb4.x1.m@DEV@[id])
    let dvgs = vgsa - vgsb
    let dvth = vtha - vthb
    echo "$&rn 4 $it $&dvgs $&dvth $&gmid" >> @OUT@
  end
  let run = run + 1
end
quit
.endc
.end
