#!/usr/bin/env python3
"""Noise against architecture: the ladder's input-referred noise as a formula of the unit and of
the ladder's scale, derived from the ideal gm-C ladder and checked on the transistor ladder.

    v^2 = xi^2 / N * (A / G + B / G^2)            (v: uVrms by noise_uvrms)

  G   the input transconductor's gm_unit count: gi = G gm, passband gain G/2 (the ladder's
      terminations stay at gm: only the input stage grows). G = 1 is the block as it is.
  N   units per ladder transconductor: every gm and every C of the ladder (the input stage's G too)
      N times. The node transfers are those of the N = 1 ladder (gm and C scale together); the
      noise currents of N uncorrelated units add in power, N times, against N^2 in the signal.
  xi  the unit's input-referred noise density (differential, the gm_noise bench's vn_unit) over
      sqrt(4kT/gm), gm = 250 uA/V per output: the noise of the unit in units of one ideal device of
      the same gm with gamma = 1. The unit is not white: flicker raises it below a few MHz (the
      bench writes 10 MHz and 1 MHz). Here xi is the band-weighted value: the unit's spectrum,
      white plus 1/f through the bench's two points, weighted by the ladder's own noise weight over
      1 kHz..40 MHz (the total of the seven units at G = 1, N = 1). A and B are then pure ladder
      numbers (white); the per-term weights give xi within a fraction of a percent of it (shown).
  A   the input stage's term: 4kT/gm * int |H_1|^2 df / |H_1(100 kHz)|^2, H_1 the ladder's output
      over the input of a unit driving node 1 (the integral of the noise that a unit of input noise
      density sqrt(4kT/gm) puts out, referred to the input through the passband gain at 100 kHz,
      the spec row's and the lpf3_noise bench's definition, here of the G = 1 ladder).
  B   the six ladder units' term (two into node 1, two into node L, two into node 3): the same
      with the sum of their |H_k|^2.
The integrals are analysis/lossy_ladder.py's (noise_gain2: all seven units; response: node 1),
on the capacitors of analysis/elliptic.py, imported, not copied; the G and N forms are checked
against the ladder computed directly at each G and N (direct_uvrms).

The transistor ladder (tcl/budget/ladder_noise.tcl at tt_27_1v80, G = 1 and the G = 4 variant of
tcl/budget/ladder_gain_cells.tcl) gives its input-referred total and, from ngspice's per-device
summary, the input units' and the ladder units' shares: A and B are also fitted from it, per term
from each run, and from the two totals together.

usage: budget_noise.py SOURCE OUT_TSV OUT_MD ["G ..."]
  SOURCE: the runs' folder (build/budget/noise: unit/tt_27_1v80/gm_noise.tsv, gG_tt_27_1v80/
  ladder_noise.tsv for each G run; the G list names them, default every such folder) or the
  committed case (tests/cases/budget_noise.tsv).
"""
import functools
import glob
import math
import os
import re
import sys

import numpy as np

import elliptic
import lossy_ladder

GM = elliptic.GM                  # unit gm per output, A/V (gm_locked)
TEMP_C = 27.0                     # the corner of every run here (tt_27_1v80)
KT4 = 4 * 1.380649e-23 * (273.15 + TEMP_C)
F_LO, F_HI = 1e3, 40e6            # the spec row's band (lpf3_noise bench: FLO, FHI)
F_REF = 1e5                       # the passband gain's frequency (lpf3_noise bench)
F_UNIT_HI, F_UNIT_LO = 10e6, 1e6  # the gm_noise bench's two points (vn_unit, vn_unit_1m)
CORNER = "tt_27_1v80"
CHECK_GAINS = (1, 4)              # the transistor ladders the formula is held to
CHECK_TOL = 0.10                  # within 10 %
N_BANDS, PTS_BAND = 120, 32       # log bands over the band, linear points in each


# ---------------------------------------------------------------------------------------------
# the ideal ladder
# ---------------------------------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def ladder_caps():
    """The gm-C ladder's differential capacitors (F) at gm = GM: analysis/elliptic.py's design."""
    c = elliptic.design()["caps"]
    return c["C1"], c["C2"], c["C3"], c["CL"]


def band_edges():
    return np.geomspace(F_LO, F_HI, N_BANDS + 1)


@functools.lru_cache(maxsize=None)
def band_weights(n=1):
    """Per log band, the integral of the seven units' summed |H_k|^2 (lossy_ladder.noise_gain2) and
    of the node-1 unit's |H_1|^2 (lossy_ladder.response), for the ladder with every gm and C times
    n; H_k is the output over the input voltage of one transconductor of n units driving node k.
    Returns (w_all, w_1), arrays of N_BANDS."""
    g = n * GM
    c1, c2, c3, cl = (n * c for c in ladder_caps())
    w_all, w_1 = [], []
    for lo, hi in zip(band_edges()[:-1], band_edges()[1:]):
        f = np.linspace(lo, hi, PTS_BAND)
        w_all.append(lossy_ladder.noise_gain2(g, c1, c2, c3, cl, f))
        w_1.append(np.trapezoid(10 ** (lossy_ladder.response(f, g, c1, c2, c3, cl, 0, 0, 0) / 10), f))
    return np.array(w_all), np.array(w_1)


@functools.lru_cache(maxsize=None)
def h_ref(n=1):
    """|H_1| at F_REF: the G = 1 ladder's passband gain (0.5 for the doubly terminated ladder)."""
    c1, c2, c3, cl = (n * c for c in ladder_caps())
    return float(10 ** (lossy_ladder.response(np.array([F_REF]), n * GM, c1, c2, c3, cl, 0, 0, 0)[0] / 20))


@functools.lru_cache(maxsize=None)
def coefficients():
    """A and B (V^2) of the ideal ladder, white unit noise, and the integrals they come from."""
    w_all, w_1 = band_weights(1)
    k_all, k_1 = float(w_all.sum()), float(w_1.sum())
    scale = KT4 / GM / h_ref(1) ** 2
    return dict(A=scale * k_1, B=scale * (k_all - k_1), K_all=k_all, K_1=k_1, h_ref=h_ref(1))


def __getattr__(name):
    """budget_noise.A and budget_noise.B: the ideal ladder's coefficients, computed on first use."""
    if name in ("A", "B"):
        return coefficients()[name]
    raise AttributeError(name)


def formula(xi, G, N, A, B, b_power=2):
    """The formula in uVrms for given coefficients (b_power: the power of G under B, 2 by the
    derivation; another value is a wrong formula, planted by tests/budget/test_noise.py)."""
    return math.sqrt(xi ** 2 / N * (A / G + B / G ** b_power)) * 1e6


def noise_uvrms(xi, G, N):
    """Input-referred noise of the ladder (uVrms, differential, 1 kHz..40 MHz, through the passband
    gain G/2) for a unit of band-weighted xi, G input units, N units per ladder transconductor."""
    c = coefficients()
    return formula(xi, G, N, c["A"], c["B"])


# ---------------------------------------------------------------------------------------------
# the unit: xi from the gm_noise bench, its 1/f shape, the band-weighted value
# ---------------------------------------------------------------------------------------------
def xi_of(vn):
    """Noise density (V/rtHz) in units of sqrt(4kT/gm)."""
    return vn / math.sqrt(KT4 / GM)


def flicker_corner(vn_hi, vn_lo):
    """fk of vn^2 = w (1 + fk/f) through the bench's two points (10 MHz, 1 MHz)."""
    r = (vn_lo / vn_hi) ** 2
    fk = (r - 1) / (1 / F_UNIT_LO - r / F_UNIT_HI)
    if not fk >= 0:
        raise ValueError(f"unit noise falls towards low frequency ({vn_lo} at 1 MHz, {vn_hi} at 10 MHz)")
    return fk


def band_shape(fk):
    """Per band, the unit's noise power over its 10 MHz value, averaged over the band (1/f + white)."""
    lo, hi = band_edges()[:-1], band_edges()[1:]
    return (1 + fk * np.log(hi / lo) / (hi - lo)) / (1 + fk / F_UNIT_HI)


def xi_band(vn_hi, vn_lo, weight="all"):
    """Band-weighted xi: the unit's spectrum weighted by the ladder's noise weight ('all': the seven
    units at G = 1, N = 1, the value the formula takes; 'A': node 1's unit; 'B': the six)."""
    w_all, w_1 = band_weights(1)
    w = {"all": w_all, "A": w_1, "B": w_all - w_1}[weight]
    s = band_shape(flicker_corner(vn_hi, vn_lo))
    return xi_of(vn_hi) * math.sqrt(float((s * w).sum() / w.sum()))


def flicker_share(vn_hi, vn_lo):
    """The 1/f part of the ladder's output noise power (G = 1), predicted from the unit's shape."""
    w_all, _ = band_weights(1)
    fk = flicker_corner(vn_hi, vn_lo)
    s = band_shape(fk)
    white = 1 / (1 + fk / F_UNIT_HI)
    return float(((s - white) * w_all).sum() / (s * w_all).sum())


def direct_uvrms(vn_hi, vn_lo, G, N):
    """The ladder computed directly at G and N with the unit's spectrum (no formula): G N units into
    node 1, N per ladder transconductor, every gm and C N times, through the passband gain G |H_1|."""
    w_all, w_1 = band_weights(N)
    s = band_shape(flicker_corner(vn_hi, vn_lo))
    vn2 = lambda w: vn_hi ** 2 * float((s * w).sum())           # noqa: E731
    out2 = (G * vn2(w_1) + vn2(w_all - w_1)) / N
    return math.sqrt(out2) / (G * h_ref(N)) * 1e6


# ---------------------------------------------------------------------------------------------
# the transistor runs
# ---------------------------------------------------------------------------------------------
def _name_value(path):
    d = {}
    with open(path) as f:
        for line in f:
            p = line.split()
            if len(p) == 2 and not p[0].startswith("#"):
                d[p[0]] = float(p[1])
    return d


def load(source, gains=None):
    """The runs: dict unit (the gm_noise bench's figures) and ladder {G: ladder_noise.tsv's figures},
    from the runs' folder (the G runs named by gains, default every gG_<corner> folder in it) or from
    the committed case (rows: run<TAB>name<TAB>value, run = unit or gG)."""
    data = dict(unit={}, ladder={})
    if os.path.isdir(source):
        data["unit"] = _name_value(os.path.join(source, "unit", CORNER, "gm_noise.tsv"))
        if gains is None:
            gains = [int(re.match(r"g(\d+)_", os.path.basename(p)).group(1))
                     for p in glob.glob(os.path.join(source, f"g*_{CORNER}"))]
        for g in gains:
            data["ladder"][g] = _name_value(os.path.join(source, f"g{g}_{CORNER}", "ladder_noise.tsv"))
    else:
        with open(source) as f:
            for line in f:
                if line.startswith("#") or not line.strip():
                    continue
                run, name, value = line.rstrip("\n").split("\t")
                if run == "unit":
                    data["unit"][name] = float(value)
                else:
                    data["ladder"].setdefault(int(run[1:]), {})[name] = float(value)
    for k in ("vn_unit", "vn_unit_1m"):
        if k not in data["unit"]:
            raise ValueError(f"{source}: the unit's {k} is missing")
    for g in CHECK_GAINS:
        if g not in data["ladder"]:
            raise ValueError(f"{source}: no transistor ladder at G = {g}")
    for g, r in data["ladder"].items():
        if r.get("bd_n_in") != g:
            raise ValueError(f"{source}: the G = {g} run has {r.get('bd_n_in')} input units in its breakdown")
    return data


def unit_xi(data):
    """(xi used, vn at 10 MHz, vn at 1 MHz) of the unit run (V/rtHz)."""
    vh, vl = data["unit"]["vn_unit"] * 1e-9, data["unit"]["vn_unit_1m"] * 1e-9
    return xi_band(vh, vl), vh, vl


def gain(run):
    """The transistor ladder's passband gain |H(100 kHz)| (the bench's gain_dc)."""
    return 10 ** (run["nz_gain_dc"] / 20)


def fit_terms(run, G, xi):
    """A and B (V^2) from one run's breakdown: the input units' and the six ladder units' output
    noise, referred through its own passband gain, scaled back by G and G^2."""
    g2 = gain(run) ** 2
    a = (run["bd_in"] * 1e-6) ** 2 / g2 * G / xi ** 2
    b = ((run["bd_1"] ** 2 + run["bd_L"] ** 2 + run["bd_3"] ** 2) * 1e-12) / g2 * G ** 2 / xi ** 2
    return a, b


def fit_totals(data, xi, gains=CHECK_GAINS):
    """A and B (V^2) solved from the input-referred totals of two runs."""
    m = np.array([[1 / g, 1 / g ** 2] for g in gains])
    v = np.array([(data["ladder"][g]["nz_noise_in"] * 1e-6) ** 2 / xi ** 2 for g in gains])
    a, b = np.linalg.solve(m, v)
    return float(a), float(b)


def check(data, A=None, B=None, b_power=2, tol=CHECK_TOL):
    """The formula against the transistor ladder at CHECK_GAINS: a list of (G, predicted, measured,
    relative error, within tol), and the A term alone against the input units' share of each run
    (A_fit / A - 1, within tol). A, B default to the ideal ladder's."""
    c = coefficients()
    A = c["A"] if A is None else A
    B = c["B"] if B is None else B
    xi = unit_xi(data)[0]
    tot, a_term = [], []
    for g in CHECK_GAINS:
        p, m = formula(xi, g, 1, A, B, b_power), data["ladder"][g]["nz_noise_in"]
        tot.append((g, p, m, p / m - 1, abs(p / m - 1) <= tol))
        af = fit_terms(data["ladder"][g], g, xi)[0]
        a_term.append((g, A, af, A / af - 1, abs(A / af - 1) <= tol))
    return tot, a_term


# ---------------------------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------------------------
TABLE_XI = (3.3, 2.7, 2.2)
TABLE_G = range(1, 9)
TABLE_N = (1, 2)


def main(source, out_tsv, out_md, gains=None):
    data = load(source, None if gains is None else [int(g) for g in gains.split()])
    c = coefficients()
    A, B = c["A"], c["B"]
    xi, vh, vl = unit_xi(data)
    fk = flicker_corner(vh, vl)
    rows = []

    def add(name, value, unit):
        rows.append((name, value, unit))

    add("gm_unit", GM, "A/V")
    add("temp", TEMP_C, "C")
    add("vn_unit_10MHz", vh * 1e9, "nV/rtHz")
    add("vn_unit_1MHz", vl * 1e9, "nV/rtHz")
    add("vn_ideal_device", math.sqrt(KT4 / GM) * 1e9, "nV/rtHz")
    add("xi_10MHz", xi_of(vh), "1")
    add("f_flicker", fk, "Hz")
    add("xi", xi, "1")
    add("xi_A_weight", xi_band(vh, vl, "A"), "1")
    add("xi_B_weight", xi_band(vh, vl, "B"), "1")
    add("flicker_share_pred", 100 * flicker_share(vh, vl), "%")
    add("A", A, "V2")
    add("B", B, "V2")
    add("A_share_G1", 100 * A / (A + B), "%")
    add("h_ref_ideal", c["h_ref"], "V/V")
    dev = max(abs(noise_uvrms(xi, g, n) / direct_uvrms(vh, vl, g, n) - 1) for g in (1, 2, 4, 8) for n in (1, 2))
    add("formula_vs_direct_maxdev", 100 * dev, "%")
    tot, a_term = check(data)
    for g, p, m, e, _ in tot:
        add(f"pred_G{g}", p, "uVrms")
        add(f"meas_G{g}", m, "uVrms")
        add(f"err_G{g}", 100 * e, "%")
    fits = {}
    for g in sorted(data["ladder"]):
        r = data["ladder"][g]
        fits[g] = fit_terms(r, g, xi)
        if g not in CHECK_GAINS:
            add(f"pred_G{g}", noise_uvrms(xi, g, 1), "uVrms")
            add(f"meas_G{g}", r["nz_noise_in"], "uVrms")
            add(f"err_G{g}", 100 * (noise_uvrms(xi, g, 1) / r["nz_noise_in"] - 1), "%")
        add(f"gain_G{g}", r["nz_gain_dc"], "dB")
        add(f"gain_ideal_G{g}", 20 * math.log10(g * c["h_ref"]), "dB")
        add(f"A_fit_G{g}", fits[g][0], "V2")
        add(f"B_fit_G{g}", fits[g][1], "V2")
        add(f"flicker_share_G{g}", r["bd_flicker"], "%")
        add(f"rest_share_G{g}", 100 * (r["bd_rest"] / r["nz_noise_out"]) ** 2, "%")
    a2, b2 = fit_totals(data, xi)
    add("A_fit_totals", a2, "V2")
    add("B_fit_totals", b2, "V2")
    os.makedirs(os.path.dirname(os.path.abspath(out_tsv)), exist_ok=True)
    with open(out_tsv, "w") as f:
        for n, v, u in rows:
            f.write(f"{n}\t{v:.6g}\t{u}\n")

    r1 = data["ladder"][1]
    md = ["# Noise against architecture: the ladder's formula, checked on the transistor ladder", "",
          f"Source: `{source}` (tt_27_1v80). Written by analysis/budget_noise.py.", "",
          "    v^2 = xi^2 / N * (A / G + B / G^2)", "",
          "G: the input transconductor's gm_unit count (gi = G gm, passband gain G/2; G = 1 is the block as it is). "
          "N: units per ladder transconductor (every gm and C N times, the input stage's too). "
          "xi: the unit's input-referred noise density (differential) over sqrt(4kT/gm), gm = 250 uA/V. "
          "v: differential, 1 kHz..40 MHz, output noise referred to the input through the passband gain at 100 kHz "
          "(the noise row's definition, as the lpf3_noise bench takes it).", "",
          "## The unit (gm_noise bench at tt_27_1v80)", "",
          f"vn_unit {vh*1e9:.2f} nV/rtHz at 10 MHz, {vl*1e9:.2f} at 1 MHz; one ideal device of gm 250 uA/V (gamma 1): "
          f"{math.sqrt(KT4/GM)*1e9:.3f} nV/rtHz, so xi = {xi_of(vh):.3f} at 10 MHz. The unit's noise is not white: "
          f"through the two points, vn^2 = w (1 + fk/f) with fk = {fk/1e3:.1f} kHz. **How xi enters:** the formula takes the "
          f"band-weighted value, the unit's spectrum weighted by the ladder's own noise weight over 1 kHz..40 MHz "
          f"(the seven units at G = 1): **xi = {xi:.3f}** ({100*(xi/xi_of(vh)-1):+.2f} % on the 10 MHz value). A and B are "
          f"then white ladder numbers. Weighted by the A term alone xi is {xi_band(vh, vl, 'A'):.3f}, by the B term "
          f"{xi_band(vh, vl, 'B'):.3f}: one xi for both costs under 0.1 %. The shape predicts {100*flicker_share(vh, vl):.2f} % "
          f"of the ladder's output noise power to be 1/f; the transistor ladder's device summary says "
          + ", ".join(f"{data['ladder'][g]['bd_flicker']:.2f} % (G = {g})" for g in sorted(data['ladder'])) + ".", "",
          "## A and B of the ideal ladder", "",
          f"The gm-C ladder of analysis/elliptic.py (C1 = C3 = {ladder_caps()[0]*1e12:.3f} pF, C2 = {ladder_caps()[1]*1e12:.3f} pF, "
          f"CL = {ladder_caps()[3]*1e12:.3f} pF differential, gm = 250 uA/V); the integrals of lossy_ladder.noise_gain2 (seven units) "
          f"and lossy_ladder.response (node 1), in {N_BANDS} log bands of {PTS_BAND} points; passband gain at 100 kHz "
          f"{c['h_ref']:.6f} G.", "",
          f"- **A = {A:.4e} V^2** (the input unit: 4kT/gm x {c['K_1']/1e6:.3f} MHz / |H(100 kHz)|^2)",
          f"- **B = {B:.4e} V^2** (the six ladder units: 4kT/gm x {(c['K_all']-c['K_1'])/1e6:.3f} MHz / |H(100 kHz)|^2)",
          f"- A is {100*A/(A+B):.1f} % of the noise at G = 1, N = 1: the ladder's own units dominate; G divides their share "
          "by G^2 (gain), the input stage's by G only (G units of noise against G^2 of gain).",
          f"- The ladder computed directly at G = 1, 2, 4, 8 and N = 1, 2 (G N units into node 1 of the ladder with every gm "
          f"and C N times, each term with its own spectrum weight) against the formula: largest difference "
          f"{100*dev:.3f} %.", "",
          "## The transistor ladder against the formula", "",
          "tcl/budget/ladder_noise.tcl: power-up, then the lpf3_noise bench from that state (full form), with ngspice's "
          "per-device summary added up by where each device sits. G = 4: tcl/budget/ladder_gain_cells.tcl (four gm_units "
          "in input_gm on one rail, its pass device 3x wider for its 9 I0 load).", "",
          "| G | predicted (uVrms) | transistor (uVrms) | error | passband gain: ideal / transistor (dB) | output noise: input units / ladder units / rest (uV) |",
          "|---|---|---|---|---|---|"]
    for g in sorted(data["ladder"]):
        r = data["ladder"][g]
        p = noise_uvrms(xi, g, 1)
        lad = math.sqrt(r["bd_1"] ** 2 + r["bd_L"] ** 2 + r["bd_3"] ** 2)
        held = " (held within 10 %)" if g in CHECK_GAINS else " (reported)"
        md.append(f"| {g}{held} | {p:.1f} | {r['nz_noise_in']:.1f} | {100*(p/r['nz_noise_in']-1):+.1f} % | "
                  f"{round(20*math.log10(g*c['h_ref']), 2) + 0.0:.2f} / {r['nz_gain_dc']:.2f} | {r['bd_in']:.1f} / {lad:.1f} / {r['bd_rest']:.3f} |")
    ok = all(t[4] for t in tot)
    md += ["", f"**Within 10 % at G = {' and '.join(str(g) for g in CHECK_GAINS)}: {'yes' if ok else 'NO'}** "
           f"({', '.join(f'{100*t[3]:+.1f} %' for t in tot)}).", "",
           "### A and B fitted from the transistor runs", "",
           "| | A (V^2) | A / ideal | B (V^2) | B / ideal |", "|---|---|---|---|---|",
           f"| ideal ladder | {A:.4e} | 1 | {B:.4e} | 1 |"]
    for g in sorted(fits):
        a, b = fits[g]
        md.append(f"| G = {g} run, per term (device summary) | {a:.4e} | {a/A:.3f} | {b:.4e} | {b/B:.3f} |")
    md.append(f"| G = {CHECK_GAINS[0]} and {CHECK_GAINS[1]} totals solved together | {a2:.4e} | {a2/A:.3f} | {b2:.4e} | {b2/B:.3f} |")
    a1, b1 = fits[1]
    a4, b4 = fits[4]
    md += ["",
           f"The noise is the units' alone: everything else of the block (bias, tuning loop, rails, CM loops, replicas) "
           f"puts {r1['bd_rest']:.3f} uV of {r1['nz_noise_out']:.1f} uV at the output (its noise is common mode). "
           f"The A term is the ideal ladder's within {100*max(abs(a/A-1) for a, _ in fits.values()):.1f} % in every run: the input units' "
           f"noise reaches the output through node 1 exactly as the input signal does, so the ladder's losses cancel in it. "
           f"The B term is {100*(b1/B-1):+.0f} % (G = 1) and {100*(b4/B-1):+.0f} % (G = 4) on the ideal one: the units' "
           f"output conductance loads every node (integrator.spice: 8..16 % of gm per node), which lowers the passband gain "
           f"({r1['nz_gain_dc']:.2f} dB against {20*math.log10(c['h_ref']):.2f} at G = 1) more than it lowers the ladder "
           f"units' output noise, and the G input units load node 1 G times ({data['ladder'][4]['nz_gain_dc']:.2f} dB against "
           f"{20*math.log10(4*c['h_ref']):.2f} at G = 4): the ladder units' noise referred to the input grows with G beyond "
           f"the G^2 of the ideal gain. The ideal formula therefore reads low, by more as G grows; the two-total fit puts "
           f"that growth into A ({a2/A:.2f} x), which the per-term fit shows is not where it is. "
           f"The formula's N dependence is the ideal ladder's (direct computation above); no N = 2 transistor ladder was run.",
           "", "## What each architecture point gives (the formula, ideal A and B)", "",
           "Input-referred noise in uVrms (limit 150), for a unit of band-weighted xi:", ""]
    hdr = "| xi | N | " + " | ".join(f"G = {g}" for g in TABLE_G) + " |"
    md += [hdr, "|" + "---|" * (2 + len(TABLE_G))]
    for x in TABLE_XI:
        for n in TABLE_N:
            md.append(f"| {x} | {n} | " + " | ".join(f"{noise_uvrms(x, g, n):.0f}" for g in TABLE_G) + " |")
    above = ", ".join(f"{100*(data['ladder'][g]['nz_noise_in']/noise_uvrms(xi, g, 1)-1):+.1f} % at G = {g}"
                      for g in sorted(data["ladder"]))
    md += ["", f"The transistor ladder (tt, N = 1) reads {above} against the formula (the cells' node losses, above: "
           "the ideal formula is optimistic, the more so as G grows); a point chosen from this table near the limit "
           "is held at transistor level."]
    with open(out_md, "w") as f:
        f.write("\n".join(md) + "\n")
    print("\n".join(md))
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit('usage: budget_noise.py SOURCE OUT_TSV OUT_MD ["G ..."]')
    sys.exit(main(*sys.argv[1:]))
