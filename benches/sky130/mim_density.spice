* MIM capacitance density bench: sky130_fd_pr__cap_mim_m3_1 (tt).
* Five plates, each driven by its own 1 V AC source with the bottom plate (c1) grounded;
* C = -Im(I)/(2*pi*f) at 1 MHz (the model is a plain capacitor, so the frequency only sets
* the current scale). Sizes span 5x5 to 30x30 um plus one 10x30 strip so that the area and
* perimeter terms separate in the fit done by analysis/elliptic.py.
* Run by tcl/run_deck.tcl in build/sky130/tt (the kit library filled in); writes mim_density.tsv
* there: name<TAB>value<TAB>unit, one row per plate, with its w and l in um.
.lib @PDKLIB@ tt

V05 t05 0 dc 0 ac 1
XC05 t05 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
V10 t10 0 dc 0 ac 1
XC10 t10 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
V20 t20 0 dc 0 ac 1
XC20 t20 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
V30 t30 0 dc 0 ac 1
XC30 t30 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
V1030 t1030 0 dc 0 ac 1
XC1030 t1030 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=30

.control
ac lin 3 0.5e6 1.5e6
let c05 = -imag(i(v05))/(2*pi*frequency)
let c10 = -imag(i(v10))/(2*pi*frequency)
let c20 = -imag(i(v20))/(2*pi*frequency)
let c30 = -imag(i(v30))/(2*pi*frequency)
let c1030 = -imag(i(v1030))/(2*pi*frequency)
meas ac cmim_5x5 find c05 at=1e6
meas ac cmim_10x10 find c10 at=1e6
meas ac cmim_20x20 find c20 at=1e6
meas ac cmim_30x30 find c30 at=1e6
meas ac cmim_10x30 find c1030 at=1e6
* a failed measurement leaves its value field empty (ngspice still exits 0): mk/filter.mk
* fails the run on any "Error" in the log and elliptic.py refuses an empty or non-numeric value
echo "# name	value	unit	w_um	l_um" > mim_density.tsv
echo "cmim_5x5	$&cmim_5x5	F	5	5" >> mim_density.tsv
echo "cmim_10x10	$&cmim_10x10	F	10	10" >> mim_density.tsv
echo "cmim_20x20	$&cmim_20x20	F	20	20" >> mim_density.tsv
echo "cmim_30x30	$&cmim_30x30	F	30	30" >> mim_density.tsv
echo "cmim_10x30	$&cmim_10x30	F	10	30" >> mim_density.tsv
.endc
.end
