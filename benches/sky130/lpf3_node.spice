* lpf3_node: admittance of one ladder node with its real cells, to absorb their parasitic
* capacitance into the MIM values (tcl/cap_plan.tcl). The node under test x (xp, xn) carries
* every cell port the filter puts on it, built from the block's own cells (integrator, input_gm)
* on the block's bias (bias_top, tuning loop locked); every other ladder node is held at the CM
* ground through ideal 0 V sources (h*), so the node sees its own cells only, not the ladder's
* gyrators. A 1 A differential AC current drives x: Y = I / (v(xp) - v(xn)), G = Re Y (per output,
* the map's convention: a termination is +g), C = Im Y / w (differential, MIM included).
* The held nodes' currents at 1 MHz give the gyrator units in situ, per output (i(outp) = gm vid):
* gm_hK = |i(VhKp)| / |v(xp) - v(xn)| (uA/V): ga1 (node 1 -> L) and ga3 (3 -> L) on h2 of the node 1
* and node 3 benches, gb1 (L -> 1) on h1 and gb3 (L -> 3) on h3 of the node L bench; a held node
* that only a C2 part reaches carries jw 2 C2 (3.7 uA/V at 1 MHz), one that nothing reaches 0.
* Node environments: benches/sky130/lpf3_node_<1|L|3>.inc.
* Writes: c_node_f (F, at 40 MHz), c_node_10 (F, at 10 MHz), g_node (S, at 40 MHz), gm_h1..gm_h3
*         (uA/V at 1 MHz), vcm_x (V, node CM), vcm (V, CM ground)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @CELLS@ @NODEENV@ @NODESET@ (may hold no line) @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.include "@CELLS@"
Vdd vdd 0 @VSUP@
Xbt vdd 0 vcm vg vg vlr icm1 icm2 icm3 icm4 bias_top
Xpr vdd vg vlr 0 rail_pass
Ecmo cmo 0 vcm 0 1
Vh1p h1p cmo 0
Vh1n h1n cmo 0
Vh2p h2p cmo 0
Vh2n h2n cmo 0
Vh3p h3p cmo 0
Vh3n h3n cmo 0
Iac xn xp dc 0 ac 1
.include "@NODEENV@"
.include "@NODESET@"
.control
op
let vx = (v(xp) + v(xn))/2
let vc = v(vcm)
set vxs = "$&vx"
set vcs = "$&vc"
ac lin 4 10e6 40e6
let y = 1/(v(xp) - v(xn))
let cn = imag(y)/(2*pi*real(frequency))
let gn = real(y)
meas ac c10 find cn at=10e6
meas ac c40 find cn at=40e6
meas ac g40 find gn at=40e6
set c40s = "$&c40"
set c10s = "$&c10"
set g40s = "$&g40"
ac lin 1 1e6 1e6
let vd = mag(v(xp) - v(xn))
let g1 = mag(i(Vh1p))/vd*1e6
let g2 = mag(i(Vh2p))/vd*1e6
let g3 = mag(i(Vh3p))/vd*1e6
echo "c_node_f $c40s" > @OUT@
echo "c_node_10 $c10s" >> @OUT@
echo "g_node $g40s" >> @OUT@
echo "gm_h1 $&g1" >> @OUT@
echo "gm_h2 $&g2" >> @OUT@
echo "gm_h3 $&g3" >> @OUT@
echo "vcm_x $vxs" >> @OUT@
echo "vcm $vcs" >> @OUT@
quit
.endc
.end
