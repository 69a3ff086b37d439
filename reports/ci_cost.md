# The cost of `make test` on two cores (issue #13)

Measured with `bash .ci/run` on a clean clone under `taskset -c A,B` (so `nproc` and make's `-j` see
two cores), empty HOME, empty build. `make test` now ends with each group's time (its recipes' wall
times added up, prerequisites included), when it ended, and its ngspice runs.

## ngspice does not obey OMP_NUM_THREADS
ngspice is built with OpenMP and sets its thread count itself, from its variable `num_threads`
(two when unset); `OMP_NUM_THREADS` does not reach it. Two copies of one core_probe deck, each
started with `OMP_NUM_THREADS=1` under `taskset -c 6,7`: both still running when stopped at 90 s;
the same two with `set num_threads=1` in their `.spiceinit`: 7.8 s each. Alone on one core the deck
takes 7.7 s. The two OpenMP threads of each run spin at their barriers while the other runs hold
the cores.

The runner (`spice::launch`, `tcl/lib/spice.tcl`), now the only place that starts ngspice, writes
each run's `.spiceinit` as the kit's spinit followed by `set num_threads=1`, by a rename (runs that
share a folder start together; one that read the file half written lost `ngbehavior=hsa` and
failed the kit's BSIM4 parameter check). It also sets `OMP_NUM_THREADS=1`, which the Makefile
exports for every other tool, and logs each run for the counts. `tests/runners/test_one_runner.tcl`
fails on any other script that starts ngspice (and on each planted route in
`tests/cases/driver_own_ngspice.*`), and checks what the runner hands a stand-in ngspice.

## Before and after
| | before (11eb4b3: OMP_NUM_THREADS=1 exported, nothing moved) | after (199983b) |
|---|---|---|
| two-core wall time | stopped at 61.7 min: 2 of 14 groups done, 130 ngspice runs | 12.0 min (721 s), 198 passed, 0 failed, 3 known open |
| ngspice runs | (not finished) | 246 |
| slowest groups (time, s) | sizing 5625 (23 runs), lpf3 797, ibias 502, sim_ci 332, analysis_rc 110, when stopped | lpf3 407, tune 296, sim_fault 190, veriloga 167, sim_ci 108 |
| eight cores (no taskset) | 10 min 58 s at stop 11 (be03869) | 3.7 min (219 s) |

A two-core run of be8187a (the same tests) beside the main job on the other six cores took
15.5 min (930 s); the 12.0 min run had the machine to itself.

The issue's baseline, 25.9 min with `OMP_NUM_THREADS=1` exported by hand, was not reproduced: with
that export alone each core_probe run took 288..407 s of its recipe here, and each device fit about 100 s.

## What left CI, and where it runs
- The core probe (15 cases at dvcm -0.30 V in CI, 125 in `make`) and the device fits (15 cases):
  `make sizing`. CI runs analysis/sizing.py on the study's committed case
  (`tests/cases/sizing_probe.tsv`, `sizing_devices.tsv`) and holds it against one live probe
  (tt/27 C) and three live fits (tt, sf, fs at 27 C: the corner labels).
- The R/C spread (27 cases): `make rcspread`. CI runs the trim analysis on `tests/cases/rc_meas.tsv`
  and holds it against tt, ll, hh at 27 C live.
- The cases are written by `make study-cases`; each names the sha256 of its benches and drivers,
  and the test fails when one changed. `make` fails when a committed case differs from its own run
  (`study-cases-check`).
- Nothing that holds a spec row left CI: the sizing and trim checks still run, on the committed data.

## The main job
`make` from this commit's tree (build/ partly filled by the sizing and R/C runs), `taskset` on six
cores: exit 0 in 30.1 min. The datasheet and the committed Verilog-A parameters it regenerated are
byte-identical to the committed ones: the runner's new route gives the same figures.

## After the layout spine (issue 14)
`bash .ci/run` on a clean clone of d70bb2e^ (the sign-off code of issue 14, before the report and
review commits) under `taskset -c 0,1`, with an empty HOME: green in **12.8 min (769 s)**, 329 passed, 0 failed,
4 known open, 270 ngspice runs. The new groups (recipe time, prerequisites included): pex_sim 325 s
(the extracted unit at the three CI corners, 48 ngspice runs), signoff_gates 14 s, signoff_gm_unit
9.5 s, layout_faults 7.8 s, pex_checker 0.8 s. Every Magic and netgen step takes 0.05..1.9 s.

## After the architecture budget (issue 24)
`bash .ci/run` on a clean clone of the commit that regenerated the datasheet (the budget, the
restored 250 uA limit) under `taskset -c 0,1`: green in **23.0 min (1381 s)**, 467 passed, 0 failed, 10 known
open. The six budget groups (recipe time, prerequisites included): budget_point 169 s (the point's
unit at tt in its short form, every bench, 18 ngspice runs; the case through budget_point.py with the
short yield), budget_unit_mc 48 s, budget_noise 38 s (one transistor ladder at G = 4), budget_mismatch
26 s, budget_kit 17 s, budget_floorplan 4 s. On eight cores the same run took 5.6 min.
