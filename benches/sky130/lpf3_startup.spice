* lpf3_startup: the block powered up the way the chip is: the outer rail ramps from 0 V in 4 us
* and the transient runs to TSTOP (uic: no DC solution to lean on; a plain op of the whole block
* lands in non-physical states at some corners, e.g. at ss/70 C every rail at 1.69 V and 25 mA).
* The state at TSTOP, every node voltage of the block, is written to @RAW@ (ascii, a few points,
* interpolated); tcl/lib/lpf3.tcl turns its last point into the .nodeset file of every other
* filter bench and reads the key figures (CM ground, tuning gate, rails, node CMs) from it.
* The internal step is held at TMAX (10 ns): with a free step, and at sf/70 C even with 20 ns and a
* 2 us ramp, ngspice jumped into the kit resistor model's negative region (vcm at -2.5..-2.8 V, a
* bias node 1 V above the rail, 25 mA); tcl/lib/lpf3.tcl refuses such an end state by name.
* Settling (designer's check, tcl/check_lpf3.tcl row settle): the peak-to-peak of the tuning gate,
* the replica, input-stage and integrator rails, the CM ground and the ladder nodes over the last
* 3 us (from @TSET@), written as "name value" (V) to @SETTLE@. A block whose tuning loop or CM loops
* ring or oscillate still has a DC solution, and every small-signal figure taken about it would
* look healthy; this is where such a block fails. The figures are taken on the stored points, 0.5 us
* apart (interp): seven samples, so an oscillation at a multiple of 2 MHz exactly could alias to a
* still trace (the planted tuning-loop fault shows 72 mV).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @CELLS@ @RAW@ @TSTOP@ @TMAX@ @TSET@ @SETTLE@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.include "@CELLS@"
.option interp
Vdd vdd 0 pwl(0 0 4u @VSUP@)
Vid id 0 dc 0
Ep inp vcm id 0 0.5
En inn vcm id 0 -0.5
Xf inp inn outp outn vcm vdd 0 lpf3_elliptic
Clp outp 0 20f
Cln outn 0 20f
.control
set filetype=ascii
tran 0.5u @TSTOP@ 0 @TMAX@ uic
write @RAW@
meas tran pp_vg pp v(xf.vg) from=@TSET@ to=@TSTOP@
meas tran pp_vlr pp v(xf.vlr) from=@TSET@ to=@TSTOP@
meas tran pp_vgi pp v(xf.xgi.vl) from=@TSET@ to=@TSTOP@
meas tran pp_vl1 pp v(xf.xi1.vl) from=@TSET@ to=@TSTOP@
meas tran pp_vll pp v(xf.xil.vl) from=@TSET@ to=@TSTOP@
meas tran pp_vl3 pp v(xf.xi3.vl) from=@TSET@ to=@TSTOP@
meas tran pp_vcm pp v(vcm) from=@TSET@ to=@TSTOP@
meas tran pp_n1 pp v(xf.n1p) from=@TSET@ to=@TSTOP@
meas tran pp_nl pp v(xf.nlp) from=@TSET@ to=@TSTOP@
meas tran pp_out pp v(outp) from=@TSET@ to=@TSTOP@
echo "vg $&pp_vg" > @SETTLE@
echo "vlr $&pp_vlr" >> @SETTLE@
echo "vl_gi $&pp_vgi" >> @SETTLE@
echo "vl_1 $&pp_vl1" >> @SETTLE@
echo "vl_L $&pp_vll" >> @SETTLE@
echo "vl_3 $&pp_vl3" >> @SETTLE@
echo "vcm $&pp_vcm" >> @SETTLE@
echo "n1p $&pp_n1" >> @SETTLE@
echo "nlp $&pp_nl" >> @SETTLE@
echo "outp $&pp_out" >> @SETTLE@
quit
.endc
.end
