# gm_unit on SKY130: layout and sign-off (issue 14)

![gm_unit](gm_unit_layout.png)

`make layout signoff pex-sim` draws, checks and re-simulates the unit; `make test` runs the same
steps at the three CI corners with the planted faults. Everything below was measured on the
layout that `layout/sky130/` draws today.

## How the cell is drawn
- **gm_half** (`layout/sky130/gm_half.tcl`) takes every finger count, finger width and length from
  the device lines of `cells/sky130/gm_unit.spice` (`lib/schematic.tcl`). A resized unit is a rerun.
- **Rows.** Each device is a row of its fingers. The gates are joined above the row by a poly bar
  with a met1 bar. Two met2 buses run over the strips: the drain bus along the top, the source bus
  along the bottom. Each bus is carried left to its net's trunk.
- **Body regions.** Each region gets its own guard-ring cell (`guard_ring_<kind>_<w>x<h>`):
  - the nfets in a p-tap ring;
  - the native input pair in an MV p-tap ring;
  - one n-well with its n-tap ring for each PMOS body: v1, v3, vl, vdd.
- **Trunks.** One vertical met3 trunk per net sits in a channel at the outer edge. Each trunk only
  spans the rows it serves, and trunks whose spans do not meet share a column. That gives 7
  columns for 14 nets.
- **gm_unit** (`gm_unit.tcl`) mirrors the half about x = 0, which swaps v1/v3, v2/v4, inp/inn and
  outn/outp.
  - Each net crosses the axis on its own met4 strap, 2 um from the next one.
  - The straps carry the port labels, in the schematic's pin order.
  - The outer p-tap ring closes around everything.
- **Matching.** Every matched pair is split into two halves with equal finger counts: the input NMOS
  M2/M6, the input PMOS M3/M7, the PMOS diodes M1/M5, the NMOS diodes M4/M8, the mirrors M4o/M8o and
  the feeders M4c/M8c.
  - The two halves sit in two stacked rows of gm_half, one for the cell's own device and one for
    its partner. The mirror puts the partner in the first row's place.
  - So each device has one half at (-x, ya) and one at (+x, yb), and both centroids fall on the axis
    at (ya+yb)/2: a cross-coupled quad.
  - A linear gradient in x or in y moves both devices of a pair alike.
  - The output-side devices (M12, MPn, MSn, the Nauta pair) are only mirror images of their
    partners.

## Sign-off
See `build/signoff/sky130/gm_unit/signoff.md` (it is part of `build/report.md`).

| check | result |
|---|---|
| Magic drc(full) error boxes | 0 on gm_half, on each of the 6 guard-ring cells, and on gm_unit |
| netgen LVS against `cells/sky130/gm_unit.spice` | "Circuits match uniquely.", no property error, 9 pins matched; device gates and total W per class equal: nfet_01v8_lvt 76 gates / 68.18 um, nfet_03v3_nvt 32 / 32 um, pfet_01v8_lvt 94 / 582.6 um |
| guard rings | 13 closed rings (outer p-tap; per half: nfet p-tap, native MV p-tap, four n-wells), 0 of 202 gate regions unguarded |
| R+C extraction (flat) | 202 device lines, 939 R, 589 C; C only: 73 C |
| area | 36.79 x 96.25 um = 3541 um2 from the GDS bounding box (every layer) |

**Area against the 0.03 mm2 row.**
- The block holds 8 gm_unit cells, counted from the netlists: input_gm 1, the three integrators 2
  each, the tuning loop's replica 1.
- At 3541 um2 each, the units alone take 0.0283 mm2, or 94 % of the row's 0.03 mm2.
- That is before the 4860 um2 of node MIM, the five CM replicas, the reference and the rest of the
  tuning loop.
- The row cannot be met with this drawing of the unit. Density is low:
  - the rows are stacked one device each, 8.4 um tall for the big PMOS;
  - the quad doubles every matched row;
  - the channel takes 4.8 um on each side.

Extraction warnings: the hierarchical LVS extraction prints 640 "node labels should be inside
overlap area" notes, where the straps and the ring via stacks overlap the half cells. A flat
extraction of the same layout prints none and also matches uniquely.

## Planted faults (CI group `layout_faults`)
Each fault is drawn by script into `build/`.

| fault | check | what it reported |
|---|---|---|
| met3 square 0.29 um beside a trunk | DRC | met3.2 boxes, exit 1 |
| M12's gate bar joined to its source strip (vcmc = gnd) | LVS | "Top level cell failed pin matching" (gnd/vcmc) |
| vl strap cut at the axis | LVS | pin matching fails (vl split) |
| input NMOS fingers 1.2 um | LVS | "match uniquely" + "Property errors were found": w 19.2 against 16 (18.2 % by netgen's measure) |
| outer guard ring left out | ring check | 12 rings, NO OUTER GUARD RING |

## Extracted view in the unit benches
Every unit bench runs with the flat R+C extraction (`build/signoff/sky130/gm_unit/gm_unit_pex.spice`:
202 device lines, 939 R, 589 C) in place of the schematic gm_unit. The extracted cell finds its own
lock rail.

Short form at the CI corners (`make pex-sim-ci`, `build/sky130_pex_short/pex_report.md`). Each row
gives schematic / extracted, then the extracted margin and the margin lost in brackets:

| row | limit | tt_27_1v80 | ss_0_1v71 | fs_70_1v89 |
|---|---|---|---|---|
| i_unit (uA) | max 300 | 233.9 / 239.0 (61.0; -5.2) | 200.6 / 204.9 (95.1; -4.4) | 264.4 / 270.6 (29.4; -6.2) |
| gm_f3db (GHz) | min 1 | 1.169 / **0.709** (-0.291; -0.460) | 1.124 / **0.674** (-0.327; -0.451) | 1.124 / **0.682** (-0.319; -0.443) |
| hd3 (dBc) | max -40 | -45.94 / -47.09 (7.09; +1.15) | -43.87 / -44.94 (4.94; +1.07) | -60.86 / -65.20 (25.2; +4.3) |
| cmrr (dB) | min 40 | 53.29 / 55.05 (15.05; +1.76) | 45.58 / 47.38 (7.38; +1.79) | 51.78 / 52.21 (12.21; +0.43) |
| cm_err (mV) | max 30 | 0.30 / 9.29 (20.7; -9.0) | 1.14 / 5.92 (24.1; -4.8) | 0.02 / 10.67 (19.3; -10.7) |
| vl_lock (V) | max 1.65 at 1.71 V | 1.273 / 1.280 (0.460; -0.007) | 1.642 / 1.649 (0.0013; -0.0068) | 0.956 / 0.964 (0.866; -0.008) |
| gm at its rail (uA/V) | 237.5..262.5 | 250.0 / 250.0 | 250.0 / 250.0 | 250.0 / 250.0 |

All 45 corners (`make`, `build/sky130_pex/pex_report.md`), worst cases schematic / extracted:

| row | schematic | extracted |
|---|---|---|
| i_unit | 286.5 uA (ff_70_1v89) | 292.8 uA (ff_70_1v89) |
| gm_f3db | 1.120 GHz (fs_70_1v71) | **0.671 GHz (ss_0_1v71)**: fails |
| hd3 | -43.84 dBc (ss_0_1v71) | -44.91 dBc (ss_0_1v89) |
| cmrr | 41.02 dB (fs_0_1v71) | 42.25 dB (fs_0_1v71) |
| cm_err | 1.32 mV (fs_0_1v71) | 15.20 mV (ff_70_1v89) |
| vl_lock | 1.642 V (ss_0_1v71) | 1.649 V (ss_0_1v71), 1.3 mV inside the limit |

**gm_f3db is not met after extraction** (it is listed in `tests/known_open.tsv`). The split was
measured at tt in the short form, on the C-only extraction:

| netlist | gm_f3db |
|---|---|
| per-finger devices, no junctions, no wiring | 1.169 GHz (the schematic) |
| + the layout's junction areas (ad/as; the schematic has none) | 1.044 GHz |
| + wiring capacitance | 0.705 GHz (R+C: 0.709) |
| the same, without the capacitors on v2/v4 | 1.108 GHz |

- **The pole is on the NMOS-diode nodes v2/v4.** v2 carries about 51 fF in the schematic (M4 gives
  377 uS at 1.17 GHz). The layout adds 54 fF of wiring:
  - the gate networks of M4, M4o and M4c: about 16 fF;
  - the drain-source coupling of M3's 8.4 um fingers to v1: 10.8 fF;
  - vbp 10.0 fF, v4 5.8 fF, inp 5.7 fF.
- **Layout fixes tried:**

  | change | effect |
  |---|---|
  | met1 only as a pad at each strip's via end | v1-v2 21.9 -> 10.8 fF, 0.652 -> 0.690 GHz |
  | straps 2 um apart | -1 fF |
  | 2.2x trunk pitch, 2x row spacing | under 1 fF each |

- **Estimate for 1 GHz with this wiring:** about 1.4x the gm of M4 at tt, more at ss_0. That means
  more branch current, against i_unit's 300 uA limit (286.5 uA worst today). The other way is a
  floorplan that keeps v2/v4 to a fraction of this wiring. Either is a sizing and floorplan
  decision; the limit stays.

**The schematic now describes the extracted devices.** This came out of the issue's
schematic-agreement item: `reports/finger_forms.md`, made by the helper that wrote every fingered
device as `w=<finger> m=<n> mult=<n>`.
- The first extraction runs used the old `w=<total> nf=<n>` schematic. There the extracted view
  failed CMRR (36.0 dB at ss_0) and cm_err (84.6 mV at fs_70).
- The cause is the instance width: the kit scales the corner Vth shift (and the native's threshold)
  with it, so per-finger devices differ from nf devices away from tt.
- With the schematic per gate, the extracted view passes both, and the schematic's own 45-corner
  cm_err latch at the cold sf corners is gone.

**Finding outside this issue.** With the MIM trims that tcl/cap_plan.tcl plans for the per-gate
cells, the block's power-up ends differently depending on one trim:

| Xi3 trim side | power-up at ff_27_1v89 |
|---|---|
| 2.07 um (the plan's figure) | latched: vcm 0.15 V, supply 24.7 mA |
| 2.06 um | locks |
| old trims | locks |

Both trims are inside the plan's 0.5 fF. The netlist uses 2.06. A power-up this close to the edge
needs its own study.

## Step times
Wall seconds on this 8-core machine, while other runs were going (`make test`'s signoff_gm_unit
group; the recipes' own lines print them):

| step | time |
|---|---|
| draw gm_half | 0.4-0.6 s |
| tile gm_unit | 0.3-0.5 s |
| GDS | 0.4 s |
| DRC, per cell | 0.75-1.9 s |
| extraction for LVS | 1.0-1.8 s |
| netgen LVS | 0.05-0.08 s |
| ring check | 0.5-0.7 s |
| flatten | 0.4-0.8 s |
| R+C extraction | 0.5-1.0 s |
| C-only extraction | 0.4-0.5 s |

Simulation is the cost:
- one extracted corner, short form: 60-100 s;
- `make pex-sim-ci`, both views: 107-118 s wall at 5-6 jobs;
- the pex_sim CI group: 436 s of recipe time, 48 ngspice runs.
