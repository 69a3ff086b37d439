* gm_cmerr: output common-mode error with the replica loop closed, loaded as in the filter: the
* unit is a termination (outputs fed back to its own inputs, outp -> inn, outn -> inp, the
* resistor of the ladder), the node carries the differential capacitor C1 (0.844 pF, ideal here)
* and the inputs of two further units (gate load; their outputs held at the CM ground). No
* ideal source holds the DUT's outputs: their level is set by the cell and the CM loop alone.
* How the state is reached: the outputs start held at the CM ground through switches that open at
* 1 us, and the cell settles by itself for 9 us (transient); the figures are read at 10 us. With
* the bench's ideal rail the self-loaded termination has a second, latched DC equilibrium (outputs
* near 0.3 V, the PMOS inputs full on, 0.39 mA through each output source; a unit on a real
* pass-device rail cannot draw that), and a plain op lands in either depending on the Newton path
* (a nodeset of 0.714 V against 0.714286 V at tt). Released from the held state, the cell stays at
* its normal equilibrium (and a latch would show as a large cm_err).
* Writes: cm_err (mV, output CM minus CM ground), vod (mV, differential output offset).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Xdut outn outp outp outn vcmc vbs vlu vddu 0 gm_unit
C1 outp outn 0.844p
Vlx vl vlx 0
Xl1 outp outn l1p l1n vcmc vbs vlx vdd 0 gm_unit
Xl2 outp outn l2p l2n vcmc vbs vlx vdd 0 gm_unit
Vl1p l1p cmo 0
Vl1n l1n cmo 0
Vl2p l2p cmo 0
Vl2n l2n cmo 0
* release switches (bench only)
Vrel rel 0 pwl(0 1 1u 1 1.01u 0)
Shp outp cmo rel 0 swhold
Shn outn cmo rel 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
tran 10n 10u
meas tran vop find v(outp) at=9.99u
meas tran von find v(outn) at=9.99u
meas tran vcg find v(vcmg) at=9.99u
let cme = ((vop + von)/2 - vcg)*1e3
let vod = (vop - von)*1e3
echo "cm_err $&cme" > @OUT@
echo "vod $&vod" >> @OUT@
quit
.endc
.end
