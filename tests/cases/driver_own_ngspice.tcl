# Planted fault for tests/runners/test_one_runner.tcl: a driver that starts ngspice itself, by
# each route the scanner knows, instead of through spice::launch. Never run; only scanned.
set deck lpf3_ac.spice
exec sh -c "cd build && ngspice -b $deck > run.log 2>&1"
set ch [open "|ngspice -b $deck" r]
set rc [catch {exec ngspice [file join build $deck]} out]
