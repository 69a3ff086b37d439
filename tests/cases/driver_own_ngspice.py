# Planted fault for tests/runners/test_one_runner.tcl: a Python script that starts ngspice itself.
# Never run; only scanned.
import subprocess
subprocess.run(["ngspice", "-b", "deck.spice"], check=True)
