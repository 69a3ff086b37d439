* lpf3_startup: the block powered up the way the chip is: the outer rail ramps from 0 V in 4 us
* and the transient runs to TSTOP (uic: no DC solution to lean on; a plain op of the whole block
* lands in non-physical states at some corners, e.g. at ss/70 C every rail at 1.69 V and 25 mA).
* The state at TSTOP, every node voltage of the block, is written to @RAW@ (ascii, a few points,
* interpolated); tcl/lib/lpf3.tcl turns its last point into the .nodeset file of every other
* filter bench and reads the key figures (CM ground, tuning gate, rails, node CMs) from it.
* The internal step is held at TMAX (10 ns): with a free step, and at sf/70 C even with 20 ns and a
* 2 us ramp, ngspice jumped into the kit resistor model's negative region (vcm at -2.5..-2.8 V, a
* bias node 1 V above the rail, 25 mA); tcl/lib/lpf3.tcl refuses such an end state by name.
* Substituted: @SECTION@ @TEMP@ @VSUP@ @CELLS@ @RAW@ @TSTOP@ @TMAX@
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
quit
.endc
.end
