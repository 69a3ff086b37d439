# The architecture point (issue 24): the unit and ladder against noise, current, speed, area and mismatch

Every figure below was produced by `make budget` (tables in `build/budget/`, the point row by row in
`build/budget/budget.md`, written by `analysis/budget_point.py` from the measured coefficients of the
parts; nothing is typed into it). The point itself is `analysis/budget_point.tsv`; its cells are
written by command into `build/` (`tcl/budget/unit_cells.tcl`), never into `cells/`.

## Outcome

**No point meets every row.** The chosen point meets noise, unit current, HD3, CMRR, CM error and
the lock rail at the five corners of its transistor-level check, and gm_f3db >= 1 GHz with the
modelled layout; it misses the budget's own 1.15 GHz wiring target by 2 %, the area row by a factor
2.7 and the 30-draw Monte Carlo row by far. The three misses are conflicts of the cell family with the
limits, measured below; no limit was changed.

The point: **G = 6** input units (passband gain 3), **N = 1**, and the unit

    vbp ctl scm 2 dll 2.5 ncas 1 dcas 1 ccn 16 cds 2 cdw 1 cdm 2 cdl 0.18 cpl 12 pm 24 km 21
    dcf 2 dw 1.0 dl 0.18 dcl 0.5 mpl 1 fset 0.8                    (tcl/budget/unit_cells.tcl)

i.e. the thesis core with 24 PMOS gates of 8.4 um and 16 native gates; the NMOS diodes and the
21 mirror gates (K 2.62) at L 0.18 with 1 um fingers, diodes and mirrors cascoded from an in-cell
bias (a long PMOS on vbs into two stacked diodes: the mirror drains sit 0.18..0.21 V below v2 at every
corner); the output sources (L 1 um) biased through two CM-sense half branches into MPd, and the CM
control acting on that bias (XNct on vcmc) instead of CM sinks at the outputs: no static source and
no CM device burns the sources' surplus any more. The replica copies the output structure and its CM
loop carries a 3 pF gate capacitor (phase margin 72..81 deg in an exploration of this sizing; the same
control on the bias without it had -1..+7 deg). The node CM loop that goes with it is cm_fb with its pairs exchanged
(`tcl/budget/cm_fb_cells.tcl inverted`): the control's sign is the reverse of today's.

| row | predicted, worst corner | limit | margin | met |
|---|---|---|---|---|
| noise | 123 uVrms (ff_70_1v89) | 150 | +27 | yes |
| i_unit | 238.5 uA (ff_70_1v89) | 250 | +11.5 | yes |
| gm_f3db with wiring | 1.124 GHz (ss_0_1v71) | 1 (budget 1.15) | +0.12 / -0.026 | row yes, budget **no** |
| hd3 | -40.46 dBc (ss_0_1v71) | -40 | +0.46 | yes |
| cmrr | 41.95 dB (ff_70_1v89) | 40 | +1.95 | yes |
| cm_err | 12.6 mV (ff_70_1v89, with the node's cm_fb) | 30 | +17.4 | yes |
| lock rail | 1.644 V (ss_0_1v71) | 1.65 | +6 mV | yes |
| area | 0.080 mm2 | 0.03 (budget 0.0255) | -0.055 | **no** |
| fc under Monte Carlo | 43.2 % of draws in fc, ripple, rej_2fc | 99 % | -56 points | **no** |

Filter input range (the busiest node at the unit's 0.3 Vpp HD3 level, node gain up to 5.2 below fc):
57 mVpp; DR against the worst noise 44 dB. The three misses are in `tests/known_open.tsv`
(group budget_point) with their figures and causes.

### The conflicts, by how much, and the best figure of each

- **Noise against area.** At gm_locked's 250 uA/V the unit's input noise is xi = 3.0..3.6 x sqrt(4kT/gm)
  over the corners (3.3 at tt: its NMOS diodes and mirrors make 76 % of it, the lvt nfet's gamma is
  1.74). With the worst corner's xi the ladder formula (times the transistor ladder's measured 1.095) gives 170 uVrms at G = 4, 142 at G = 5 and 123 at G = 6 (the point: G = 6 keeps 18 % margin for the 7..12 % the transistor ladder reads above the formula). Thirteen
  units of 3562 um2 (the point's unit, dense) take 0.046 mm2 alone. Best area figure: today's block
  with dense units and every MIM above the cells, G = 1: 0.035 mm2 (its noise 516 uVrms); the
  replicas (5 x 1376 um2), ibias_ref (3311 um2) and the cells' own MIM (10874 um2) take 0.025 mm2 before
  any unit. The area row needs the bias, replicas and their MIM to shrink by more than half and a
  unit under 1000 um2, or a lower noise row.
- **Monte Carlo against speed and area.** The ladder keeps 99 % of draws in spec with at most 1.09 %
  gm sigma per transconductor and no common error (1.99 % common error with none per unit). The unit
  spreads 5.88 % (the point, L 0.18) and 3.2..3.5 % (today's cell, L 0.35); 79 % of it is the NMOS diodes
  and mirrors at gm/Id 16. Reaching 1 % takes 12..19x their area (built and run: 1.07 % at 300 draws,
  but gm -3 dB 0.092 GHz), or N = 11 (today's unit) to N > 16 (the point's) units per transconductor,
  i.e. 11..16x the ladder's area and current. Best figure: 69.9 % of draws with today's 3.3 % unit and
  a perfect loop (analysis/budget_mismatch.py).
- **Speed against current, headroom and matching.** With the dense floorplan's wiring (v2/v4 37 fF,
  26.5 of it in the device rows) the L 0.35 core reaches 0.79..0.99 GHz; only a short mirror (L 0.18)
  reaches 1.15 GHz, and it triples the mirror's own output conductance (m4o_gds 37..64 uS against
  12..16 uS at L 0.35: cascoded here, so that the outputs do not see it) and raises the gm spread from
  3.5 to 5.9 %. Best figure: 1.157 GHz
  modelled at ss_0_1v71 (1.124 with the extraction calibration), 1.259 at tt.
- **A clean source bias against CMRR.** The issue asks for output sources whose bias carries no
  differential signal under mismatch. The branch current of this core has a steep valley in the input
  common mode (tt: +26 % at +-75 mV), so sources that do not track it leave a CM transconductance of
  K dI0/dVcm. Measured: sources on the replica's static bias (`alt_static`) carry 6e-8 mV/V on their bias
  (30 draws) and reach CMRR 49 dB only with the CM ground on the valley's bottom (a bench finder at
  +-20 mV with gain 1e4); 1 mV off gives 30 dB, 3 mV 21 dB (today's finder sits about 10 mV off; the
  unit's own finder mismatch is 9 mV sigma). Every tracking source leaks under mismatch: today's M4c/M8c
  34.5 mV/V rms on vbp, the point's CM-sense branches 66.7 mV/V rms (tracking CMRR 39.0..51.3 dB over
  +-3 mV of CM-ground error). The point keeps tracking (CMRR holds), so the vbp requirement is not met.

## 0. The specification

- `i_unit` is the table's 250 uA again (`spec/sky130.tsv`; no row's limit differs from the table).
  Rows that now miss are listed: today's gm_unit draws 286.5 uA at ff_70_1v89 (264.4 at fs_70_1v89,
  the CI corner; extracted 270.6); the milestone-1 sizing study (analysis/sizing.py) now writes the
  row as not met (current_limit_met 0, best 268 uA) instead of stopping, and its test holds both sides
  of that verdict on planted tables (200 and 300 uA).
- The temperature reason in `spec/conditions.tsv` is rewritten from measured figures of today's cell
  and of the point: at -40 C/1.71 V the lock rail is 1.832 (ss) / 1.731 V (sf) for today's cell and
  1.839 / 1.705 V for the point, above 1.65 V; at 85 C/1.89 V the current is 304.2 (ff) / 272.4 uA (fs)
  and 255.0 / 233.4 uA, above 250 uA at ff. 0..70 C stays.

## 1. Kit coefficients (`make budget-kit`, build/budget/kit/kit_coeffs.md)

Pair mismatch, tt_mm, 11 sizes x 800 pairs (fixed seeds), every gate as the cells write it
(w l m mult); dVt and dbeta/beta split from the gate difference at a fixed current in weak and
strong inversion. Pelgrom holds across the sizes for Avt (|z| <= 1.4).

| device | Avt (mV um, pair) | Abeta (% um) | gamma at the unit's point | flicker corner |
|---|---|---|---|---|
| nfet_01v8_lvt | 7.62 | 0.019 | 1.74 (M4, gm/Id 16.1) | 83 kHz |
| pfet_01v8_lvt | 15.18 | 1.92 | 0.56 (M3, gm/Id 17.6) | 92 kHz |
| nfet_03v3_nvt | 14.41 | 0.64 (Pelgrom does not hold) | 1.32 (M2, gm/Id 19.3) | 320 kHz |

The kit draws one threshold a device; its dbeta/beta is that draw's by-product (correlation 0.97..1)
and is not added in quadrature. One device's sigma is Avt/sqrt(2 W L m). MIM: 2.000 fF/um2 and
0.150 fF/um; its matching (the kit's sw_mm_cmim, 4.7e-3 um) gives 0.039 % for the smallest ladder plate.

## 2. Noise against architecture (`make budget-noise`, build/budget/noise/noise_fit.md)

    v^2 = xi^2 / N * (A / G + B / G^2),   A = 2.622e-9 V^2, B = 1.837e-8 V^2 (ideal ladder)

G input units (passband gain G/2), N units per transconductor, xi the unit's band-weighted noise over
sqrt(4kT/gm). Against the transistor ladder at tt (xi 3.335): G = 1 predicted 483.3, measured 515.9 uVrms
(-6.3 %); G = 4: 141.7 against 155.1 (-8.7 %), both within 10 %; G = 8 -10.7 % (reported). The excess
grows with G because the units' output conductance lowers the passband gain (4.32 dB at G = 4 against
6.02 ideal): B fitted per run is 1.16..1.52x the ideal, A 1.02x. The point's prediction carries the
measured 1.095 (G = 4) over the formula.

The unit's xi against its mirror ratio and diodes (tt, each at its own lock rail; confirms and
corrects the exploratory cell):

| variant | K | xi | i_unit (uA) | gm -3 dB (GHz) |
|---|---|---|---|---|
| today's gm_unit | 2.75 | 3.34 | 233.9 | 1.17 |
| K 2 | 2 | 3.06 | 285.0 | 1.77 |
| K 1.5 | 1.5 | 2.87 | 355.0 | 2.53 |
| K 1.5, diodes 0.6 um, native 24 gates | 1.5 | 2.64 | 383.9 | 2.67 |
| K 2.75, diodes and mirrors L 0.5 | 2.75 | 3.24 | 243.2 | 0.90 |
| K 2, L 0.5 | 2 | 2.96 | 303.2 | 1.38 |

xi near 2.7 at K 1.5 with smaller diodes and a wider native is confirmed (2.64), and so is its speed
(2.67 GHz, the exploratory cell's 3.1); its current is not: 384 uA at tt, because a lower K needs
1.8x the branch current for the same gm. Lowering K buys noise with current, not for free.

## 3. Speed with wiring (`make budget-floorplan`, build/budget/floorplan/)

Wiring model from 291 test structures drawn with the layout's own primitives and extracted by Magic
(met3 trunk 0.086 fF/um to ground, 0.100 fF/um to a neighbour at pitch; met4 strap 0.076; drain to
source strip 0.040 fF per um of finger; n-well 0.118 fF/um2), held against the C-only extraction of
today's drawn unit node by node: v1..v4, vbp, outputs within +1.1..+3.0 %. The dense sketch (one well
per body net, no per-row rings, trunks over the rows) puts v2 at 37 fF (from 54), 26.5 fF of it in the
device rows. Lumped into the schematic with the layout's junction areas, today's cell gives 0.730 GHz
at tt against its extraction's 0.709: the point's wired figures are scaled by 0.971.

| point, gm -3 dB (GHz) | tt_27_1v80 | ss_0_1v71 | fs_70_1v89 | ff_70_1v89 | fs_0_1v71 |
|---|---|---|---|---|---|
| schematic | 1.985 | 1.847 | 1.953 | 2.435 | 1.919 |
| + junctions | 1.723 | 1.577 | 1.693 | 2.179 | 1.678 |
| + modelled wiring | 1.259 | 1.157 | 1.231 | 1.553 | 1.250 |

The cascode nodes the sketch does not list carry an allowance (point file `wire_extra`: 5 fF a mirror
drain, 1.7 a sense drain, 2 a diode drain).

## 4. Unit current over temperature

Today's cell at ff_70_1v89: core 55.5 uA, mirrors 2 x 77.2, CM devices 2 x 20.8 (the sources deliver
0.975 K I0 at ss_0 and 1.10 K I0 at ff_70: the static part covers the cold corners and the CM devices
burn the surplus at the hot ones), source bias 27.8: 286.5 uA. The point removes the surplus (the CM
control trims the sources themselves): 238.5 uA at ff_70_1v89, 228.6 at fs_70_1v89, **203.2 uA at tt**.

## 5. Area (`analysis/budget_area.py`)

| variant (G = 6, N = 1, the point's unit) | total (mm2) |
|---|---|
| today's drawing style | 0.188 |
| dense, MIM beside, ladder grounded | 0.085 |
| dense, MIM beside, ladder floating (the point) | 0.080 |
| dense under MIM, MIM above the units | 0.077 |

Floating anti-parallel ladder capacitors need a quarter of the grounded plate (2788 against 7945 um2);
MIM may sit over the units if met3/met4 stay free inside the plate + 1.34 um (capm.11) and the units
route on met1/met2 (their box grows 1.13x).

## 6. Mismatch (`make budget-mismatch`, `make budget-unit-mc`)

Ladder sensitivities (MHz of fc per % of error): ga1 = gb3 +0.29 (two-lobe slopes +0.43/+0.23), gt1
= gt3 -0.12, CL -0.32, C2 -0.08, the common gm +0.40; rejection moves 3.35 dB/% with ga1, 6.5 dB/% with
the common gm. A fixed-seed numeric Monte Carlo reproduces them (sigma_fc 0.0729 MHz against 0.0728 by
the two-slope model at 0.1 %). The 99 % budget: s_c up to 1.99 % with s_u 0; 0.98 % at s_u 1 %; s_u
alone up to 1.09 %; capacitor matching (0.039 %) is negligible.

The unit's gm spread (today's cell, tt_mm): predicted 2.91 % from the kit's Avt and each device's
sensitivity (30 draws: 3.26 %, 300: 2.96 %). M4/M8 22.4 % of sigma^2 each, M4o/M8o 17.2 % each, the
bench's CM-ground finder 13 %, the inputs and PMOS diodes the rest. The point: 5.88 % (30 draws).

The sources' bias under mismatch (30 draws, mV per V of differential input at 1 MHz): today's vbp
34.5 rms (116 largest); the point 66.7 (217); the static alternative 6e-8. See the conflict above.

## 7. Rerun and tests

`make budget` reruns everything (about 15 minutes on 8 cores); `make budget-point` the point alone.
CI (`make test`): `budget_kit`, `budget_noise`, `budget_floorplan`, `budget_mismatch`,
`budget_unit_mc` and `budget_point`, each on its committed case (`tests/cases/budget_*.tsv`, written by
command with its sources' sha256) plus a live short run; each holds its check against a planted wrong
coefficient (Avt x2, A x2 or B with another power of G, a wiring coefficient x2, a sensitivity of the
wrong sign, the current and the wired gm -3 dB just past and just inside their limits, the ladder's
noise doubled, another G). The point's rows that miss fail `point_row_*` and stand in
`tests/known_open.tsv`.

Left for the next issues: the point as cells (#25), which must also show the cascodes and the inverted
cm_fb at 45 corners, under mismatch and in the block's power-up; the other 40 corners of the unit; the
layout of the cascode nodes (the allowance above); the limits that conflict, which are a decision on
the specification, not a trim.
