# Filter block and its two views (issues #5 and #6)

All figures come from `make` (build/report.md, build/sky130_lpf3/lpf3_report.md, build/sky130_tune/tune_report.txt,
build/veriloga/agree_report.txt) and `make test`; the datasheet is datasheet/lpf3_elliptic.md. Corners: the 45 PVT
points of spec/conditions.tsv, the R/C sections ll hh hl lh, 30 Monte Carlo draws of tt_mm.

## What the block is
`lpf3_elliptic` (pins inp inn outp outn vcm vdd vss) = bias_top (ibias_ref, tune_loop, vcm_gen) + the tuning loop's
replica rail + `input_gm` (gi on its own rail) + three `integrator`s (node 1: gt1 gb1; node L: ga1 ga3; node 3: gb3 gt3)
+ C2. Each integrator: two gm_units, a pfet pass device on the loop's gate (current-fed rail, 66.7 um), a cm_replica
(static bias of the output sources) and a cm_fb (the node's CM sensed by gates). Node capacitors are MIMs from each
side to ground; values = design less the parasitics measured with the block's own cells (tcl/cap_plan.tcl), x1.005.

## Changes to the transconductor found necessary, each measured
| change | why (measured) |
|---|---|
| output stage: NMOS 2.75x mirrors carry the signal; the PMOS side is a current source from the outer rail (tracking (I1+I2)/2, plus a static part from the replica) | the thesis's PMOS mirror from the local rail had an Early voltage near 0.3 V: 64 uS per output at tt, 140 uS at fs/70 C; gm/go 1.8..5.5 made every integrator lossy (behavioural fc 13.5 MHz). Now 15..22 uS per output |
| sources L 1.5 um | L 2: the sources' bias node lagged the NMOS mirrors and the ladder's CM ran away at 0.3 Vpp (sf/0 C, HD3 -24.6 dBc); L 1: fc spread 34.6..41.4 MHz from the sources' conductance |
| Nauta CM pairs, full-size replica, 1.5 um fingers everywhere in the source mirrors | replica-to-cell match: 6 % (finger width), 2.5 % (copy DIBL) mismatches were 2..6 uA of CM current |
| cm_fb in every integrator | Monte Carlo: with the replica alone the node CMs sat 100..300 mV off under mismatch; with cm_fb within 15 mV |
| node capacitors to ground | floating node capacitors left the CM to parasitics: a relaxation oscillation at 0.3 Vpp (all nodes down 0.55 V every 55..60 ns) |
| no Q-compensation cell | the cells' excess phase already cancels their loss near fc; a -gm/11 cell raised the ripple to 0.9..1.4 dB |
| tuning-loop amplifier referenced to vdd (NMOS pair, PMOS mirror, PMOS common source; was PMOS pair, NMOS mirror, NMOS common source) | above the loop's dominant pole the Miller stage is a diode: to vss it held the pass gates still while vdd rippled, the rails followed vdd by 1.0 V/V at 1 MHz and each cell's offset current followed its rail. Worst of 30 mismatch draws 23.0 dB PSRR, now 31.6 dB; a locked cell's PSRR 3 dB, now 9..27 dB (9 dB at ss/0 C/1.71 V, where the pass device is in triode) |

## Filter rows (45 MOS corners; R/C sections as fc*R*C)
| row | limit | result | status |
|---|---|---|---|
| gm_locked, the four gyrator units in situ | 237.5..262.5 uA/V | 246.7..252.7 | pass |
| fc (ripple-band edge) | 38..42 MHz | 38.22 (ff/70 C/1.71 V) .. 40.90 (ss/0 C/1.71 V) | pass, 0.22 MHz margin |
| ripple | 0.5 dB | 0.096..0.232 (worst at ll) | pass |
| rej_2fc | 25 dB | 25.82 (fs/70 C/1.80 V) .. 28.01 | pass |
| psrr, nominal devices | 30 dB | > 217 dB (a symmetric ladder: a bound) | pass |
| psrr, 30 mismatch draws | 30 dB | mean 38.3, sigma 5.2, worst 31.6 | pass, 1.6 dB margin |
| noise | 150 uVrms | 463..589 | FAIL |
| cm_err, ladder nodes | 30 mV | 1.6..6.4 | pass |
| fc, 30 mismatch draws | 38..42 MHz | mean 39.0, sigma 14.7, 5.6..63.3 | FAIL |
| offset, 30 draws (no row) | - | mean -9.2 mV, sigma 24.5 mV, worst 61.1 mV input-referred | report |
| HD3 at 0.3 Vpp / 5 MHz (no row) | - | -37.5..-49.3 dBc | report |
| power of the whole block | - | 3.9..6.3 mW | report |

Causes of the failing rows:
- **Noise.** The ladder's noise budget (analysis/lossy_ladder.py) allows 8.4 nV/rtHz per unit for 150 uVrms, 1.27x the
  thermal noise of one ideal device of gm = 250 uA/V. gm_unit measures 24..31 nV/rtHz (gm_noise): its 2.75x NMOS
  output mirror runs at gm/I 16 with 1.06 mS of device gm behind 250 uA/V of cell gm. At the fixed gm of the gm_locked
  row the two rows conflict; meeting both needs a higher gm with larger capacitors.
- **Monte Carlo fc** (build/sky130_gm_mc, tcl/gm_mc.tcl and analysis/mc_fc.py). One gm_unit under tt_mm has an input
  offset of sigma 9.8 mV and a gm spread of 3.2 % at a fixed rail, both from its NMOS mirrors (7 um x 0.35 um diodes in
  weak inversion). (1) Common part: the tuning loop locks its replica with a test voltage of Io/gm = 39 mV, so the
  replica's offset moves the lock rail by sigma 61 mV, every unit's gm by about 23 % (0.38 %/mV). (2) Local part: the
  3.2 % per unit. The ideal ladder with these two spreads has 15 % of draws inside 38..42 MHz, and with a perfect loop
  still only 71 %. Meeting the row needs the lock to about 1 % (an offset-free lock: a chopped replica or a frequency
  lock) and the units matched to about 0.6 %, which larger mirrors buy only against the 1 GHz gm_f3db row. A 3x
  larger test voltage (tried) narrows the lock rail 3x and still leaves a draw at 7 MHz.

## Planted faults (CI)
- One integrator's CM control net shorted to ground (tt): cm_err fails (121 mV).
- One integrator's rail opened (tt): fc fails (34.9 MHz).
- Half-width input NMOS in integrator L, at the three CI corners: the in-situ gm row fails at ss/0 C/1.71 V (232.2
  uA/V), where the pass device is a switch and the rail cannot make up the weak cells' current; at fs/70 C/1.89 V the
  rejection row fails too (24.43 dB). The issue's ripple row does **not** fail (0.17, 0.21, 0.29 dB; the same fault in
  integrator 1 or 3 gives at most 0.32 dB): both units of the integrator weaken together, which scales a ladder
  element rather than unbalancing the ladder, and at tt the current-fed rail restores their gm to within 2.6 %.
  That form is its own test, listed in tests/known_open.tsv.

## Unit and loop after the change (45 corners)
- i_unit (local + outer rail): 199..289 uA, limit 300.
- gm_f3db: >= 1.13 GHz.
- HD3: <= -43.6 dBc.
- CMRR: >= 46.1 dB.
- Lock rail: <= 1.62 V, 29 mV margin.
- Served gm 248.2..254.1 uA/V; gm*R against tt -0.15..+0.25 %; loop gain at DC 43.0..64.8 dB, phase margin >= 74.4 deg (tuning-loop amplifier
  revised in #5); power-up locks at every corner.
- cm_err of the lone termination on the replica loop, with an ideal rail, fails at sf/0 C (all supplies) and at
  sf/27 C/1.71 V: about 0.5 V, a latched equilibrium. It was already failing at sf/0 C before this change (270 mV,
  issue 3), which is why the ladder's integrators now carry cm_fb.

## Views (issue #6)
Behavioural (Verilog-A) against transistor, at tt, ss/0 C/1.71 V and fs/70 C/1.89 V:
- passband within 0.017..0.063 dB;
- fc within +0.6..+1.3 %;
- HD3 within 0.2..1.1 dB, with the same cubic sign.

The flipped-cubic model fails the two sign rows.

## Left open
- The noise row against gm_locked (a specification conflict to settle).
- Gm mismatch: an offset-free tuning lock and better-matched units (see Monte Carlo fc above).
- The R*C trim hardware.
- Layout, DRC, LVS and RCX: no issue yet, so the area row has no figure.
