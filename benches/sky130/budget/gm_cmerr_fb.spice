* gm_cmerr_fb: output common-mode error of a termination unit loaded as in the filter, the node's
* CM held by its own cm_fb as every ladder node is (cells/sky130/integrator.spice). The gm_cmerr
* bench of the unit benches leaves the node's CM to the replica alone (open loop); a unit whose
* output sources do not follow its own branch currents (the budget's static sources on vbs) has,
* self-terminated, no CM restoring force of its own below the valley of I0(Vcm) and needs the
* node's loop, which the filter always has. Here: the unit as a termination (outp -> inn,
* outn -> inp), the node's capacitance as the integrator builds it (grounded halves, 2 x C1 a
* side for a differential C1 of 0.844 pF), the inputs of two further units (gate load; their
* outputs held at the CM ground, their vcmc from the replica), and cm_fb sensing the node and
* driving the DUT's CM devices (tail bias from the replica's diode, as the integrator does), and
* the DUT's local rail fed as the filter feeds it: by the pass device, a current source (here an
* ideal one at the unit's own locked rail current, IRAIL from gm_iunit) with the rail's MIM
* (1.8 pF, the integrator's 30x30 um XCl). On an ideal voltage rail a unit whose sources do not
* track its branch current runs away below the valley of I0(Vcm) (the current follows the CM down);
* a current-fed rail holds its current, as every rail of the block does.
* Released from the CM ground at 1 us as gm_cmerr; the figures at 10 us.
* Writes: cm_err (mV, output CM minus CM ground), vod (mV), vcmc_fb (V, cm_fb's output)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @CMFB@ @IRAIL@ (uA) @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@CMFB@"
.include "@ENV@"
Xdut outn outp outp outn vcmcf vbs vlf vddu 0 gm_unit
Ilf vdd vlf dc @IRAIL@u
Clf vlf 0 1.8p
Xfb outp outn vcmg vcmcf ibias vdd 0 cm_fb
Chp outp 0 1.688p
Chn outn 0 1.688p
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
meas tran vfb find v(vcmcf) at=9.99u
let cme = ((vop + von)/2 - vcg)*1e3
let vod = (vop - von)*1e3
echo "cm_err $&cme" > @OUT@
echo "vod $&vod" >> @OUT@
echo "vcmc_fb $&vfb" >> @OUT@
quit
.endc
.end
