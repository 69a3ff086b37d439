# Filter block and its two views (issues #5 and #6)

All figures come from `make` (build/report.md, build/sky130_lpf3/lpf3_report.md, build/sky130_tune/tune_report.txt,
build/veriloga/agree_report.txt), `make test` and the design studies `make study-lock` and `make study-half-nmos`
(build/study/); the datasheet is datasheet/lpf3_elliptic.md. Corners: the 45 PVT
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
| settle (designer's check): power-up ends still, largest p-p over its last 3 us | 1 mV | <= 1.4e-5 mV at all 49 corners | pass |
| fc, 30 mismatch draws | 38..42 MHz | mean 39.0, sigma 14.7, 5.6..63.3 | FAIL |
| offset, 30 draws (no row) | - | mean -9.2 mV, sigma 24.5 mV, worst 61.1 mV input-referred | report |
| node CM per volt of differential output, 1..20 MHz, 30 draws (no row) | - | mean 0.25 V/V, largest 0.88 | report |
| HD3 at 0.3 Vpp / 5 MHz (no row) | - | -37.5..-49.3 dBc | report |
| power of the whole block | - | 3.9..6.3 mW | report |

Causes of the failing rows (both rows stay failing; #5 closes with them, listed in tests/known_open.tsv):
- **Noise: a conflict of three rows for this cell.** The ladder's noise budget (analysis/lossy_ladder.py) allows
  8.4 nV/rtHz per unit for 150 uVrms, 1.27x the thermal noise of one ideal device of gm = 250 uA/V. gm_unit measures
  24..31 nV/rtHz (gm_noise): the thesis core stacks four noisy devices in a branch behind a 2.75x NMOS output mirror at
  gm/I 16 (1.06 mS of device gm behind 250 uA/V of cell gm). At the unit gm the gm_locked row fixes, the only way down
  is N units in parallel per transconductor with N times the capacitance: N = (589/150)^2 = 15 at the worst corner,
  that is about 0.075 mm2 of node MIM as drawn (4860 um2 now: node capacitors from each side to ground) against the
  0.03 mm2 area row for the whole block, and about 95 mW. The rows noise, gm_locked and area cannot all hold with
  this transconductor; that is a decision on the limits (spec/), not a trim.
- **Monte Carlo fc** (build/sky130_gm_mc, build/study/lock). 5 of 30 draws fall inside 38..42 MHz; 7 have their
  edge below 30 MHz: there the passband sags more than the 0.1 dB design ripple below its peak inside the band, and
  the edge of milestone 1's definition falls there. Measured: one gm_unit under tt_mm has an input offset of sigma
  9.8 mV, against the tuning loop's 39 mV test voltage (lock rail sigma 61 mV, gm 0.38 %/mV), and a gm spread of
  3.2 % at a fixed rail, both from its NMOS mirrors (7 um x 0.35 um diodes in weak inversion); each ladder node
  carries 0.25 V (up to 0.88 V) of common mode per volt of differential output at 1..20 MHz.
  The design study `make study-lock` (cell variants written by command, the same 30 draws):

  | variant | lock rail sigma | fc sigma | in 38..42 | edge below 30 MHz | worst MC PSRR | fc at the CI corners |
  |---|---|---|---|---|---|---|
  | as built | 61.4 mV | 14.7 MHz | 5 | 7 | 31.6 dB | 39.68..40.90 |
  | test voltage x3 | 30.1 | 7.4 | 10 | 2 | 29.4 | 40.80..41.21 |
  | x3, 2 replicas | 21.7 | 9.6 | 8 | 2 | 28.6 | 41.31..41.73 |
  | x3, 4 replicas | 17.0 | 12.5 | 11 | 6 | 29.8 | 41.45..42.24 |
  | faster cm_fb (4x tail, 1/4 Cc) | 61.4 | 13.1 | 4 | 7 | 32.2 | 39.56..40.84 |
  | diagnosis: every gm_unit's vbp held still in AC | 61.4 | 14.5 | 4 | 7 | (meaningless) | - |
  | diagnosis: every rail held still in AC | 61.4 | 14.6 | 4 | 7 | 31.8 | - |
  | diagnosis: CM controls (vcmc, vbs) held still in AC | 61.4 | 14.8 | 5 | 7 | (meaningless) | - |

  A tighter lock halves the spread at best, costs the MC PSRR row (below 30 dB in every variant) and locks the chord
  gm at 117 mV (fc 1..2 MHz high; 42.24 MHz at fs/70 C with 4 replicas); a faster node CM loop changes nothing. The
  loop gain of each variant is held by taking the replica's output load XRo K*M units wide: without that the first
  trial (3x, 2 replicas, in a one-off run) oscillated, which the small-signal MC did not show (the settle check below
  now does). Where the in-band sag comes from (the diagnosis rows: copies with an ideal 1 F capacitor on the named
  nodes, Monte Carlo only, DC untouched, the same draws): holding the rails or the CM controls moves no early edge;
  holding every gm_unit's source-bias node vbp cures the three earliest (5.6, 6.0, 12.5 MHz become 25.9, 35.2,
  36.9 MHz) and makes three other draws early (6.3, 7.2, 10.0 MHz, one with 4.5 V of node CM per volt of output).
  So the sag lives in the output sources' bias path: vbp sums copies of I1 and I2 (M4c, M8c: 3.5 um x 0.35 um),
  which mismatch makes carry part of the signal, and it interacts with the node common mode. The row needs
  better-matched units (larger mirrors, against the 1 GHz gm_f3db row) and a source-bias path that mismatch cannot
  bend the passband through. The cells are unchanged.

## Planted faults (CI)
- One integrator's CM control net shorted to ground (tt): cm_err fails (121 mV).
- One integrator's rail opened (tt): fc fails (34.9 MHz).
- tune_loop with its loop-gain resistor XRo opened (tt): the tuning loop oscillates; fc 39.64 MHz, ripple 0.11 dB and
  rejection 27.3 dB still read healthy about the DC solution, and the settle check fails (71.7 mV p-p on the rail of
  integrator 3). The opened-rail fault fails it too (2.3 mV: a rail held only by its capacitor drifts). In the
  tuning-loop benches the same copy fails the phase-margin row (-70 deg) and both power-up rows (end errors -53.6 and
  +11.1 mV); a copy with Rt of fixed resistors fails gm_R_track (-14.4 % at ll, +14.5 % at hh) while gm_locked passes
  at tt; a copy with the Rt units drawn 4.1 um instead of 5.1 um locks gm 24 % high (309.9 uA/V) and at ss/0 C/1.71 V
  needs a 1.677 V rail against the 1.65 V the pass device leaves: vl_lock fails. These were the tuning-loop checks
  not yet seen failing (stop 8's list); every row of check_tune has now failed on a planted fault.
- Half-width input NMOS in both units of integrator L, at the three CI corners: the in-situ gm row fails at ss/0 C/1.71 V
  (232.2 uA/V). The issue's ripple row does **not** fail, and no placement makes it: `make study-half-nmos` plants the
  fault in each unit and in both units of each integrator (27 runs): ripple 0.09..0.32 dB against 0.5. The
  current-fed local rail rises until the weak cells draw their current again, so their gm is only a few % low (2.6 %
  at tt, 7 % at ss/0 C for the CI form), and the ripple moves by -0.10..+0.15 dB from the fault-free 0.11..0.19 dB. What sees the fault is the rejection at 2fc (23.3..24.7 dB against
  25: one unit of L or 3 at every corner, both units at ss/0 C and fs/70 C), fc at ss/0 C for two placements
  (42.1, 42.3 MHz) and, for the CI form, the in-situ gm row. The ripple form stays a listed check.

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
- The noise row against gm_locked and area (a specification conflict to settle).
- Monte Carlo fc: better-matched units and the gm_unit's source-bias path (vbp), where the in-band sag under mismatch
  lives (see above); the lock is not the lever.
- The R*C trim hardware.
- Layout, DRC, LVS and RCX: no issue yet, so the area row has no figure.
