# Planted fault for tests/runners/test_one_runner.tcl: a make recipe that starts ngspice itself.
# Never included; only scanned.
build/mim.tsv: benches/sky130/mim_density.spice
	cd build && ngspice -b ../$< > mim.log 2>&1
