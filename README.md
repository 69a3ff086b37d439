# utgmc — channel-select Gm-C low-pass on SKY130

A third-order elliptic Gm-C low-pass (fc 40 MHz) for receiver studies, built from the symmetric
transconductor of Luo's thesis (NUS 2003, chapter 1: PMOS diode top, parallel NMOS/PMOS input pair,
NMOS diode foot, mirrored about the symmetry line, with a replica common-mode loop that adds no node
to the signal path). Beside it sits what the thesis lacked: a res_xhigh_po current reference and a
replica-transconductor tuning loop that sets each integrator's local rail through a pfet pass
device, so gm tracks 1/R. Two views are kept in agreement: a Verilog-A model for system simulation
and the transistor design, signed off on SKY130 (SG13G2 follows).

## The two commands (fresh machine)

    make          # main job: the SKY130 flow as far as it exists, ending in build/report.md
    make test     # the tests (what CI runs through .ci/run); ends with "N passed, N failed"

Each installs what it needs: a Python venv in `.venv/` with sympy and numpy from PyPI (used only for
the symbolic hand analysis). ngspice, Magic, netgen, tclsh and the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`) are used where they lie and only checked for; a missing one stops the run
naming it. Everything generated goes to `build/` (git-ignored).

## Flow and folders

| stage | folder | what |
|---|---|---|
| spec | `spec/` | `sky130.tsv` (every row of the brief, brief figure beside the limit in force, reason for each revision), `conditions.tsv` (supply, temperature, corners, fc definition) — fixed at milestone 1 |
| analysis | `analysis/` | thesis re-derivation (`thesis_dc.py`, `thesis_ac.py`), SKY130 sizing (`sizing.py`), elliptic prototype and gm-C map (`elliptic.py`), R/C spread and trim (`rc_spread.py`) |
| benches | `benches/sky130/` | ngspice decks with `.control`/`.meas`: device fits, core probe, MIM density, R/C spread |
| drivers | `tcl/` | tclsh scripts that fill, run and read the decks (`tcl/lib/spice.tcl` fails loudly) |
| cells | `cells/sky130/` | one subckt a file, kit devices only |
| tests | `tests/` | test scripts; `tests/cases/` inputs the project writes (planted faults), `tests/fixtures/` files taken from elsewhere |
| reports | `reports/` | milestone reports |

## Make targets

| target | what |
|---|---|
| `make` / `make report` | every stage below, then `build/report.md` |
| `make check` | tools and kit present |
| `make spec-check` | validate the spec tables |
| `make analysis` | thesis hand analysis: `build/analysis/thesis_check.tsv` (name, derived, thesis) and `.md` |
| `make devchar` | Kn, Kp, Vtn, Vtp, body effect at tt ss ff sf fs x -40/27/85 C: `build/analysis/sky130_devices.tsv` |
| `make probe` | transistor-level core probe: gm, unit current, HD3 against the local rail (125 cases) |
| `make sizing` | widths, CM ground, lock rails: `build/analysis/sizing.{tsv,md}` |
| `make filter` | elliptic ladder, gm-C map, MIM area: `build/analysis/elliptic.{tsv,md}` |
| `make rcspread` | res_xhigh_po / MIM spread over the R/C sections and temperature, trim: `build/analysis/rc_spread.{tsv,md}` |
| `make sim CORNER=tt_27_1v80` | transconductor benches (gm_unit + cm_replica) at one corner (section_temp_supply) |
| `make corners` / `make check-corners` | all 45 corners in parallel, then the spec check: `build/sky130/spec_report.md` |
| `make sim-ci` / `make corners-outside` | the CI corners (short form); -40 and 85 C, reported only |
| `make ibias` | current reference ibias_ref: DC, start-up, PSRR at all corners: `build/analysis/ibias.md` |
| `make vcm-gen` | device-level CM ground (vcm_gen) against the ideal bench finder at every corner |
| `make tune` / `make tune-short` | tuning loop (tune_loop + rail_pass on ibias_ref, a served rail): lock, power-up, loop gain, PSRR at all corners and gm*R at the R/C sections: `build/sky130_tune/tune_report.txt` |
| `make va` / `make va-extract` | compile the Verilog-A views; re-extract `veriloga/params/<corner>.tsv` from the transistor cell |
| `make va-lpf3` / `make va-agree` | behavioural filter figures; behavioural-vs-transistor agreement table |
| `make test` | all test groups in parallel (short forms, `SHORT=1`) |
| `make clean` | remove `build/` |

Known-open design checks of open issues are listed, with their engineering cause, in
`tests/known_open.tsv`: they still run on every `make test`, are shown as OPEN and not counted,
and the list is strict (a listed check that passes or stops running fails the run).

Conventions: gm is per output, `i(outp) = gm * vid` (half the thesis's Iout = 2(I1 - I2)).
In the combined sky130 library the `sf` section has the fast nfet and slow pfet and `fs` the reverse
(measured in `make devchar`, checked by a test).
