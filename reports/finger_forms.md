# Every fingered device written per gate (schematic = extraction)

## What changed
Every kit MOS line with `nf > 1` is now written as `w=<finger width> l=<L> m=<fingers> mult=<fingers>`.
This covers every cell in `cells/sky130`, the bench replicas (gm_env.inc's CM-ground finder,
tune_env.inc, lpf3_node_*.inc, ibias_startup.spice), the hand-made fault copies in `tests/cases`
and the fault copies that `tests/cases/lpf3_faults.tcl` writes. The native input devices were
already in this form (d83fb25). There are 74 lines in cells and benches. Finger widths and counts
are unchanged, except for the integrator's pass device XP. It was `w=66.7 nf=13`, a finger of
5.1308 um that is off the 5 nm grid. It is now 13 gates of 5.13 um (66.69 um, -0.015 %). The
header's design value is 5/3 of 40 um = 66.67 um.
Single-finger devices are unchanged. Replicas stay scaled copies: gm_unit and cm_replica 8.4 um PMOS
and 0.875 um NMOS gates; the finder 4 and 2 gates of them (1/4); vcm_gen 2 PMOS gates and one 0.875 um
NMOS (1/8). The study variants of `tcl/study_lock_cells.tcl` (XPrx, the faster cm_fb) are written the
same way. The benches `finger_forms*.spice` keep both forms on purpose.

## Why
The layout draws every finger as its own gate, so extraction gives one device per finger. The kit
scales a device's corner Vth shift (`sw_vth0 * (1 + k/w) ...`) with the instance `w`. The native's
threshold also scales with it. Under `ngbehavior=hsa` the `w` of an `nf` device is the total. So
`w=134.4 nf=16` and 16 gates of 8.4 um are the same device at tt only. Measured with
`benches/sky130/finger_forms.spice` at gm_unit's tt bias (27 C, tt lock rail), run at each section
(a copy with the `.lib` section changed). Figures are drain current, nf form against m form, in %:

| device | tt id | tt gm | ss id | ff id | sf id | fs id |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt 134.4 nf=16 vs 8.4 m=16 (PMOS diode M1) | 0 | 0 | +3.32 | -1.82 | +6.30 | -2.52 |
| same, input PMOS M3 | 0 | 0 | +3.65 | -2.04 | +6.76 | -2.90 |
| nfet_01v8_lvt 7 nf=8 vs 0.875 m=8 (NMOS diode M4) | 0 | 0 | +12.6 | -8.86 | -11.5 | +19.6 |
| nfet_03v3_nvt 16 nf=16 vs 1 m=16 (input NMOS M2) | +11.6 | +9.0 | +31.9 | -2.16 | -12.6 | +66.7 |

The kit draws mismatch once per instance, with sigma ~ `1/sqrt(l*w*mult)`. `mult` is a parameter of
the kit's subckt, not the instance `m=`. `m=N` alone therefore repeats one gate's draw on all N gates.
Measured with `finger_forms_mc.spice` (native at M2's bias, tt_mm, 100 draws, seed 42; population
sigma of the drain current):

| form | mean | sigma |
|---|---|---|
| w=16 nf=16 | 11.00 uA | 5.06 % |
| w=1 m=16 | 10.26 uA | 26.5 % |
| w=1 m=16 mult=16 (now) | 9.96 uA | 6.73 % |
| sixteen w=1 instances (what extraction gives) | 10.13 uA | 6.45 % |

The netgen setup drops `mult=` and honours `m=`, so LVS sees the same gates.

## Bench probes of inner devices
With `m=` on the instance, ngspice reports the whole device, not one finger. In finger_forms.spice
at tt, the pfet's own `[id]` for `w=8.4 m=16` is 23.5659 uA, and its drain ammeter also reads
23.5659 uA. The native reads 9.84457 uA and its ammeter 9.84459 uA. The one probe of a converted
device is `gm_iunit.spice` i_pin (`@m.xdut.xm3...[id]`). It keeps its meaning: i_nin + i_pin equals
the replica's branch current at tt_27_1v80. Before: 10.9709 + 12.5808 = 23.5517 uA against
23.5516 uA. After: 10.8202 + 12.6648 = 23.4850 uA against 23.4850 uA. No reading needed a change.
ibias_dc.spice reads ibias_ref devices, which have no fingers and are unchanged.

## Unit rows at the 45 corners (`make corners`)
Before: a clean checkout of 536e0cd. After: this change. Both were run with `NPROC=3`. The table
is from `tclsh tcl/compare_corners.tcl BEFORE/build/sky130 AFTER/build/sky130`.

| row | unit | worst before (corner) | worst after (corner) | largest change at one corner |
|---|---|---|---|---|
| gm_f3db | GHz | 1.127 (ss_0_1v71) | 1.12 (fs_70_1v71) | -0.02745 at fs_70_1v80 (1.147 -> 1.12) |
| hd3 | dBc | -43.6 (sf_0_1v71) | -43.84 (ss_0_1v71) | +14.25 at fs_70_1v71 (-75.08 -> -60.83) |
| cmrr | dB | 46.09 (ff_70_1v89) | 41.02 (fs_0_1v71) | -29.82 at fs_0_1v71 (70.84 -> 41.02) |
| cm_err | mV | 527.6 (sf_0_1v71) | 1.318 (fs_0_1v71) | -527.1 at sf_0_1v71 (527.6 -> 0.5626) |
| i_unit | uA | 289.2 (ff_70_1v89) | 286.5 (ff_70_1v89) | -4.827 at sf_0_1v89 (219.3 -> 214.4) |
| vl_lock | V | 1.621 (ss_0_1v71) | 1.642 (ss_0_1v71) | +0.02246 at fs_0_1v71 (1.21 -> 1.232) |
| gm_untuned_spread | % | 190.2 (ff_70_1v71) | 198.1 (ff_70_1v80) | +8.954 at ff_27_1v71 (113.3 -> 122.3) |

Spec check of the unit: before 6 pass, 1 fail; after 7 pass, 0 fail.
- **cm_err is now met at all 45 corners** (1.3 mV worst). Before, the unit bench latched about
  0.5 V low at sf_0_1v71, sf_0_1v80, sf_0_1v89 and sf_27_1v71.
- **The margins that became thin**:
  - The lock rail at ss_0_1v71 is now 1.642 V against 1.65 V (8 mV, was 29 mV). The tuning loop's
    own lock rail there is 1.640 V.
  - CMRR at fs_0_1v71 is 41.02 dB against 40 (1.0 dB, was 6.1 dB at ff_70_1v89). CMRR moved by
    section:
    - tt: -2.6 dB.
    - ss and fs: down by up to 18 and 30 dB.
    - sf: up by 19..29 dB.

    At fs_0_1v71 the CM transconductance rose from 0.072 to 2.22 uA/V. Over the same change the
    CM ground rose 25 mV (0.851 -> 0.876 V), and the branch split moved (i_nin 10.21 -> 9.24 uA,
    i_pin 11.67 -> 12.65 uA). My reading, not tested: the weaker per-gate NMOS at the n-slow
    section moves the minimum of I0(Vcm), and the finder's +-0.1 V secant no longer lands on it as
    closely.
- The tt figures move only through the native (d83fb25): the lvt forms are equal at tt.

## Datasheet rows that moved
Before: the committed datasheet/lpf3_elliptic.md at 536e0cd. After: `make NPROC=3` here. Every row
with a limit still has the status it had, except the unit's CM error, which now passes. The noise
and Monte Carlo fc rows stay FAIL and stay listed in tests/known_open.tsv with updated figures.

| parameter | before min / typ / max (status) | after min / typ / max (status) |
|---|---|---|
| locked gm, tuning loop's served cell (uA/V) | 248.2 / 250.5 / 254.1 (PASS 45) | 249.6 / 250.7 / 252.3 (PASS 45) |
| locked gm, filter units in situ (uA/V) | 246.7 / 248.9 / 252.7 (PASS 45) | 248.8 / 249.1 / 250.4 (PASS 45) |
| gm*R against tt (%) | -0.150 / - / 0.245 (PASS 4) | -0.151 / - / 0.244 (PASS 4) |
| untuned gm (uA/V) | 43.86 / 250.0 / 725.5 (report 45) | 39.49 / 250.0 / 745.3 (report 45) |
| unit current (uA) | 199.0 / 234.5 / 289.2 (PASS 45) | 200.6 / 233.9 / 286.5 (PASS 45) |
| gm -3 dB frequency (GHz) | 1.13 / 1.17 / 1.24 (PASS 45) | 1.12 / 1.17 / 1.24 (PASS 45) |
| HD3 of the unit's output current (dBc) | -75.08 / -45.97 / -43.60 (PASS 45) | -60.83 / -45.91 / -43.84 (PASS 45) |
| CMRR per output (dB) | 46.09 / 55.91 / 75.68 (PASS 45) | 41.02 / 53.29 / 79.98 (PASS 45) |
| output CM error, unit as termination (mV) | 0.022 / 0.272 / 527.6 (FAIL at 4 of 45) | 0.006 / 0.302 / 1.32 (PASS 45) |
| filter node CM error (mV) | 1.73 / 4.09 / 6.42 (PASS 45) | 2.77 / 4.06 / 5.48 (PASS 45) |
| cut-off (MHz) | 38.22 / 39.75 / 40.90 (PASS 45) | 38.21 / 39.88 / 40.94 (PASS 45) |
| fc*R*C against tt (MHz) | 38.65 / - / 40.30 (PASS 4) | 38.93 / - / 40.43 (PASS 4) |
| passband ripple (dB) | 0.096 / 0.114 / 0.191 (PASS 45) | 0.096 / 0.121 / 0.240 (PASS 45) |
| rejection at 80 MHz (dB) | 25.82 / 27.38 / 28.01 (PASS 45) | 25.32 / 27.3 / 28.10 (PASS 45) |
| PSRR at 1 MHz, nominal devices (dB) | 217.7 / 229.6 / 232.4 (PASS 45) | 219.9 / 232.2 / 232.6 (PASS 45) |
| input-referred noise (uVrms) | 462.9 / 515.3 / 588.6 (FAIL 45 of 45) | 468.2 / 515.9 / 586.7 (FAIL 45 of 45) |
| passband, behavioural vs transistor (dB) | 0.018 / 0.054 / 0.063 (PASS 3) | 0.028 / 0.055 / 0.122 (PASS 3) |
| fc, behavioural vs transistor (%) | 0.639 / 1.06 / 1.24 (PASS 3) | 0.709 / 0.88 / 1.08 (PASS 3) |
| HD3, behavioural vs transistor (dB) | 0.286 / 0.405 / 1.08 (PASS 3) | 0.270 / 0.27 / 1.48 (PASS 3) |
| PSRR at 1 MHz under mismatch (dB) | 31.58 / 38.26 / - (PASS) | 30.90 / 37.61 / - (PASS) |
| fc under mismatch (MHz) | 5.57 / 39.01 / 63.28, sigma 14.70 (FAIL) | 4.88 / 39.20 / 64.04, sigma 14.84 (FAIL) |
| input-referred offset (uV) | -9217.8 typ, 61116.6 worst | -9253.6 typ, 60037.9 worst |
| node CM per volt of differential output (V/V) | 0.254, 0.876 largest | 0.256, 0.913 largest |
| gm_unit input offset (mV) | 0.520 typ, 21.74 worst, sigma 9.81 | 0.703 typ, 21.50 worst, sigma 9.86 |
| gm_unit gm at a fixed rail (uA/V) | 234.3 / 251.9 / 268.3 | 234.0 / 252.0 / 268.3 |
| notch (MHz) | 77.09 / 78.16 / 79.62 | 77.62 / 78.34 / 78.70 |
| filter HD3, 0.3 Vpp at 5 MHz (dBc) | -49.31 / -40.26 / -37.50 | -51.66 / -40.33 / -37.13 |
| power of the block (mW) | 3.93 / 4.86 / 6.28 | 3.94 / 4.85 / 6.24 |

The rejection at 80 MHz has its least margin at fs_70_1v80: 25.32 dB against 25 (0.32 dB, was
0.82 dB). The tuning-loop lock rail under mismatch is unchanged (1.28 V, sigma 61 mV).

## make test
The result is 197 passed, 1 failed. The 3 known-open checks failed as listed. The one failure is
`lpf3_cap_plan`: the capacitor plan (node parasitics measured at tt_27_1v80) no longer matches the
netlist's MIM trims within 0.5 fF a side.

| node | parasitic 536e0cd | parasitic d83fb25 (native per gate) | parasitic now | target / netlist (fF) |
|---|---|---|---|---|
| node 1 | 88.9 fF | 88.7 fF | 88.6 fF | 759.7 / 759.4 |
| node 3 | 74.6 fF | 74.3 fF | 74.2 fF | 774.1 / 773.7 |

Each column is from `make cap-plan`, run on that commit. The check already fails at d83fb25;
this change adds about 0.1 fF. The difference is 0.04 % of the node capacitance. The check asks
for `Xi1 ... integrator nu=28 wt=3.98` and `Xi3 ... nu=29 wt=2.07` in lpf3_elliptic. That is a
resize of the MIM trims, so it was not made here.

## Not changed
- ibias_ref writes its mirror copies as `m=4` without `mult=4`. They are single-finger devices, so
  the corner shift is already per gate. Their mismatch draw is one unit's, repeated 4 times.
- `tests/cases/vcm_gen_offset_asym.spice` only had its fingered lines rewritten. It is a
  quarter-size copy of an older vcm_gen (finder 33.6/4 and 1.75/2, XPf 3.75 um). The cell's finder
  is now eighth-size (XPf 5 um).
