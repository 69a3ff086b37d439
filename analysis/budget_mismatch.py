#!/usr/bin/env python3
"""Mismatch sensitivities of the elliptic gm-C ladder and the yield budget (hand analysis, numpy).

The ladder is the one of analysis/elliptic.py (design(): capacitors for fc = 40 MHz at the unit
gm; its gm-C state equations, GM_NAMES): seven unit transconductors gi gt1 ga1 ga3 gb1 gb3 gt3 and
the differential capacitors C1 C2 C3 CL. Architecture parameters: G input units in parallel
(gi = G gm, passband gain G/2) and N units per transconductor (every gm and every C times N, so
a per-unit gm error falls as 1/sqrt(N) for the transconductor and the common error does not).

Figures as the AC bench takes them (benches/behav/lpf3_ac.spice with tcl/lpf3_corner.tcl's AP and
FSEARCH), limits read from spec/sky130.tsv (rows fc, ripple, rej_2fc):
  fc      last frequency below 70 MHz where |H| is within the 0.1 dB design ripple of its maximum
          over 1..70 MHz (spec/conditions.tsv fc_definition)
  ripple  peak-to-peak of |H| from 1 MHz to fc
  rej_2fc |H| at 100 kHz (DC) over |H| at 80 MHz
An equiripple ladder has every passband extremum on its limit, so near the nominal point these
figures are a maximum/minimum of smooth functions: the passband maximum is the larger of the DC
lobe and the second lobe (the two are equal, 0 dB), the ripple the larger of the two lobe depths
and the design ripple itself (all 0.1 dB). fc (the crossing of maximum - 0.1 dB) therefore has one
slope when the DC lobe is the higher and another when the second lobe is; both are given, the
central difference is their mean. When the second lobe sinks 0.1 dB below the DC lobe the edge
jumps from about 40 MHz to the first lobe (about 20 MHz): the scan reports where.

  1. sensitivities by central differences on the ideal ladder (and the two lobe branches);
  2. fixed-seed Monte Carlo: per-unit sigma s_u (each transconductor its own draw, / sqrt of its
     unit count), common gm sigma s_c (one draw for all), capacitor sigma s_cap (each capacitor its
     own draw, as built: the caller gives the figure for the sizes it uses); yield_of();
  3. the 99 % budget: largest s_c for s_u 0.5 1 2 3.3 % at s_cap 0.1 0.2 0.3 % (assumed MIM
     matching, an input until the kit coefficients are measured);
  4. the Monte Carlo at small sigma against the linear (and the two-branch) prediction;
  5. the same with a conductance x*gm left at every node (lossy_ladder.py's x; the units leave
     8..16 % at 40 MHz).

usage: budget_mismatch.py [-short] [-spec SPEC_TSV] OUT_DIR   -> OUT_DIR/mismatch.tsv, mismatch.md
  -short: 1000 draws and a 0.2 MHz grid instead of 4000 draws and 0.05 MHz (the CI form)
"""
import math
import os
import sys

import numpy as np

import elliptic as E
import lossy_ladder as LL

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC_TSV = os.path.normpath(os.path.join(HERE, "..", "spec", "sky130.tsv"))

CAP_NAMES = ("C1", "C2", "C3", "CL")
GM_INDEX = {n: i for i, n in enumerate(E.GM_NAMES)}
# figures as the AC bench measures them
AP_DB = E.AP_DESIGN_DB        # design ripple: the fc definition (0.1 dB)
F_LOW = 1e6                   # ripple and passband maximum from 1 MHz
F_SEARCH = 70e6               # edge and maximum searched below 70 MHz (the benches' FSEARCH)
F_DC = 1e5                    # DC gain at 100 kHz (the bench's hdc)
F_2FC = 2 * E.FC_HZ           # 80 MHz
# Monte Carlo defaults (fixed seed, fixed count) and the frequency grid of the figures
SEED = 20240611
DRAWS = 4000
GRID_STEP = 0.05e6
SHORT_DRAWS = 1000
SHORT_GRID_STEP = 0.2e6
YIELD_TARGET = 0.99
S_U_BUDGET = (0.0, 0.0025, 0.005, 0.0075, 0.01, 0.02, 0.033)   # 3.3 %: one gm_unit at a fixed rail
                                                                # (tests/known_open.tsv, lpf3_mc_fc)
S_U_MEASURED = 0.033
S_CAP_BUDGET = (0.001, 0.002, 0.003)        # assumed MIM matching for these sizes (kit part to come)
DIFF_STEP = 1e-3                             # central-difference step, relative (0.1 %)
SMALL_SIGMA = dict(s_u=0.001, s_c=0.001, s_cap=0.001)   # the linearity check (item 4)
LIN_WIDE = (3, 10)                                      # the same check at 3x and 10x, reported only
NODE_LOSSES = (-0.01, -0.005, -0.002, -0.001, 0.0, 0.001, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.12, 0.16)
LOSS_POINT = dict(s_u=0.005, s_c=0.01, s_cap=0.002)      # a point inside the budget


# ---------------------------------------------------------------------------------------------
# spec rows
# ---------------------------------------------------------------------------------------------
def read_spec(path=SPEC_TSV):
    """Limits of the rows fc (range, MHz), ripple (max, dB), rej_2fc (min, dB) from the spec table."""
    rows = {}
    with open(path) as fh:
        head = fh.readline().rstrip("\n").split("\t")
        for line in fh:
            c = line.rstrip("\n").split("\t")
            if len(c) >= len(head) - 1:
                rows[c[0]] = dict(zip(head, c))
    need = dict(fc=("range", "MHz"), ripple=("max", "dB"), rej_2fc=("min", "dB"))
    for rid, (sense, unit) in need.items():
        if rid not in rows:
            raise SystemExit(f"ERROR: {path}: no row {rid}")
        if rows[rid]["sense"] != sense or rows[rid]["unit"] != unit:
            raise SystemExit(f"ERROR: {path}: row {rid} is {rows[rid]['sense']} in {rows[rid]['unit']}, "
                             f"this analysis reads it as {sense} in {unit}")
    lo, hi = (float(x) for x in rows["fc"]["limit"].split(".."))
    if f"{F_2FC / 1e6:g} MHz" not in rows["rej_2fc"]["conditions"]:
        raise SystemExit(f"ERROR: {path}: rej_2fc is not taken at {F_2FC / 1e6:g} MHz as this analysis does")
    return dict(fc_min=lo, fc_max=hi, ripple_max=float(rows["ripple"]["limit"]),
                rej_min=float(rows["rej_2fc"]["limit"]), path=path)


# ---------------------------------------------------------------------------------------------
# the ladder, many at once
# ---------------------------------------------------------------------------------------------
_NOMINAL = {}


def nominal_caps():
    """The design's differential capacitors (farads) in CAP_NAMES order, from elliptic.design()."""
    if "caps" not in _NOMINAL:
        d = E.design()
        _NOMINAL["caps"] = np.array([d["caps"][k] for k in CAP_NAMES])
    return _NOMINAL["caps"]


def response_db(gms, caps, f, loss=(0.0, 0.0, 0.0), g_loss=E.GM):
    """|H| in dB (H = 2 V3 / Vin) of elliptic.gmc_db's state equations for many ladders at once.

    gms (D, 7) in GM_NAMES order, caps (D, 4) in CAP_NAMES order, f (F,) or (D, F) in Hz; returns
    (D, F). The 3x3 nodal matrix of gmc_db (nodes 1, L, 3), solved for V3 by Cramer's rule.
    loss: extra conductance x * g_loss at nodes 1, L, 3 (lossy_ladder.py's x)."""
    gms = np.atleast_2d(gms)
    caps = np.atleast_2d(caps)
    g = {n: gms[:, i][:, None] for n, i in GM_INDEX.items()}
    c1, c2, c3, cl = (caps[:, i][:, None] for i in range(4))
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * (f[None, :] if f.ndim == 1 else f)
    a11 = s * (c1 + c2) + g["gt1"] + loss[0] * g_loss
    a12 = g["gb1"]
    a13 = -s * c2
    a21 = -g["ga1"]
    a22 = s * cl + loss[1] * g_loss
    a23 = g["ga3"]
    a31 = -s * c2
    a32 = -g["gb3"]
    a33 = s * (c3 + c2) + g["gt3"] + loss[2] * g_loss
    m3 = a21 * a32 - a22 * a31
    det = a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * m3
    return 20.0 * np.log10(np.abs(2.0 * g["gi"] * m3 / det))


def model_check(seed=7, n=6):
    """Largest difference (dB) of response_db against elliptic.gmc_db (random gm and C errors of
    5 %) and against lossy_ladder.response (node losses, equal gms): the batch form must be the
    same ladder."""
    rng = np.random.default_rng(seed)
    f = np.linspace(1e5, 200e6, 97)
    c0 = nominal_caps()
    worst = 0.0
    for _ in range(n):
        gms = E.GM * (1 + 0.05 * rng.standard_normal(7))
        caps = c0 * (1 + 0.05 * rng.standard_normal(4))
        ref = E.gmc_db(dict(zip(CAP_NAMES, caps)), dict(zip(E.GM_NAMES, gms)), f)
        worst = max(worst, float(np.max(np.abs(response_db(gms[None], caps[None], f)[0] - ref))))
        x = tuple(0.1 * rng.random(3))
        ref = LL.response(f, E.GM, *c0, *x) + 20 * math.log10(2.0)
        got = response_db(np.full((1, 7), E.GM), c0[None], f, loss=x)[0]
        worst = max(worst, float(np.max(np.abs(got - ref))))
    return worst


def _parabola(y0, y1, y2):
    """Vertex offset (in grid steps) and value of the parabola through three equally spaced points."""
    curv = y0 - 2.0 * y1 + y2
    safe = np.where(curv == 0.0, 1.0, curv)
    off = np.where(curv == 0.0, 0.0, 0.5 * (y0 - y2) / safe)
    val = np.where(curv == 0.0, y1, y1 - (y2 - y0) ** 2 / (8.0 * safe))
    return off, val


def _edge(gms, caps, grid, h, thr, loss, g_loss, iters=40):
    """Last falling crossing of thr below F_SEARCH, refined by bisection; NaN where |H| is still
    above thr at F_SEARCH (no edge) or never reaches it."""
    above = h >= thr[:, None]
    any_above = above.any(axis=1)
    last = h.shape[1] - 1 - np.argmax(above[:, ::-1], axis=1)
    ok = any_above & (last < h.shape[1] - 1)
    i = np.where(ok, last, 0)
    lo, hi = grid[i], grid[np.minimum(i + 1, len(grid) - 1)]
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        up = response_db(gms, caps, mid[:, None], loss, g_loss)[:, 0] >= thr
        lo, hi = np.where(up, mid, lo), np.where(up, hi, mid)
    return np.where(ok, 0.5 * (lo + hi), np.nan)


def grid_of(step):
    return np.arange(F_LOW, F_SEARCH + step / 2, step)


def figures(gms, caps, step=GRID_STEP, loss=(0.0, 0.0, 0.0), g_loss=E.GM, chunk=400, parts=False):
    """fc (MHz, NaN without an edge), ripple (dB), rej_2fc (dB) of each ladder, as the bench takes
    them. Extremes are refined by a parabola through the grid's local extremes, the edge by
    bisection, so the figures move smoothly with the parameters (for central differences).
    parts=True adds the lobe quantities of the nominal structure: A0 (DC-lobe maximum), A2 (second-
    lobe maximum), D (the dip between them), fc_A0 / fc_A2 (edge taken 0.1 dB below each lobe)."""
    gms, caps = np.atleast_2d(gms), np.atleast_2d(caps)
    if len(gms) > chunk:
        outs = [figures(gms[k:k + chunk], caps[k:k + chunk], step, loss, g_loss, chunk, parts)
                for k in range(0, len(gms), chunk)]
        return {key: np.concatenate([o[key] for o in outs]) for key in outs[0]}
    grid = grid_of(step)
    h = response_db(gms, caps, grid, loss, g_loss)
    off, val = _parabola(h[:, :-2], h[:, 1:-1], h[:, 2:])
    f_mid = grid[1:-1][None, :] + off * step
    is_max = (h[:, 1:-1] >= h[:, :-2]) & (h[:, 1:-1] > h[:, 2:])
    is_min = (h[:, 1:-1] <= h[:, :-2]) & (h[:, 1:-1] < h[:, 2:])
    vmax = np.where(is_max, val, -np.inf)
    peak = np.maximum(np.maximum(h[:, 0], h[:, -1]), vmax.max(axis=1))
    thr = peak - AP_DB
    fc = _edge(gms, caps, grid, h, thr, loss, g_loss)
    fc_fill = np.where(np.isnan(fc), -1.0, fc)
    vmin = np.where(is_min & (f_mid <= fc_fill[:, None]), val, np.inf)
    low = np.minimum(np.minimum(h[:, 0], thr), vmin.min(axis=1))
    h_dc = response_db(gms, caps, [F_DC], loss, g_loss)[:, 0]
    h_2fc = response_db(gms, caps, [F_2FC], loss, g_loss)[:, 0]
    out = dict(fc=fc / 1e6, ripple=peak - low, rej=h_dc - h_2fc, peak=peak)
    if parts:
        split = _nominal_dip_hz(step)
        lobe0 = f_mid <= split
        a0 = np.maximum(h[:, 0], np.where(is_max & lobe0, val, -np.inf).max(axis=1))
        a2 = np.where(is_max & ~lobe0, val, -np.inf).max(axis=1)
        dip = np.where(is_min & (f_mid < 0.9 * E.FC_HZ), val, np.inf).min(axis=1)
        out.update(A0=a0, A2=a2, D=dip,
                   fc_A0=_edge(gms, caps, grid, h, a0 - AP_DB, loss, g_loss) / 1e6,
                   fc_A2=_edge(gms, caps, grid, h, a2 - AP_DB, loss, g_loss) / 1e6)
    return out


def _nominal_dip_hz(step):
    """Frequency of the passband dip between the DC lobe and the second lobe (the lobe boundary)."""
    key = ("dip", step)
    if key not in _NOMINAL:
        grid = grid_of(step)
        h = response_db(np.full((1, 7), E.GM), nominal_caps()[None], grid)[0]
        inner = grid < 0.9 * E.FC_HZ
        _NOMINAL[key] = float(grid[inner][np.argmin(h[inner])])
    return _NOMINAL[key]


def in_spec(fig, spec):
    """Pass flags per row and overall (NaN fc fails)."""
    fc = np.nan_to_num(fig["fc"], nan=-1.0)
    ok = dict(fc=(fc >= spec["fc_min"]) & (fc <= spec["fc_max"]),
              ripple=fig["ripple"] <= spec["ripple_max"],
              rej_2fc=fig["rej"] >= spec["rej_min"])
    ok["all"] = ok["fc"] & ok["ripple"] & ok["rej_2fc"]
    return ok


# ---------------------------------------------------------------------------------------------
# Monte Carlo
# ---------------------------------------------------------------------------------------------
def standard_draws(draws=DRAWS, seed=SEED):
    """Unit normal draws, always in the same order: per-transconductor (7), common (1), capacitor (4)."""
    rng = np.random.default_rng(seed)
    return dict(u=rng.standard_normal((draws, 7)), c=rng.standard_normal(draws),
                cap=rng.standard_normal((draws, 4)))


def unit_counts(G=1, N=1):
    """Units per transconductor in GM_NAMES order: G*N for the input gm, N for the rest."""
    return np.array([G * N if n == "gi" else N for n in E.GM_NAMES], dtype=float)


def ladders(z, s_u, s_c, s_cap, G=1, N=1):
    """gms (D, 7) and caps (D, 4) of the drawn ladders (sigmas as fractions: 0.01 = 1 %)."""
    units = unit_counts(G, N)
    gms = E.GM * units[None, :] * (1.0 + s_c * z["c"])[:, None] * \
        (1.0 + s_u / np.sqrt(units)[None, :] * z["u"])
    caps = N * nominal_caps()[None, :] * (1.0 + s_cap * z["cap"])
    return gms, caps


def mc_figures(s_u, s_c, s_cap, G=1, N=1, draws=DRAWS, seed=SEED, step=GRID_STEP,
               loss=(0.0, 0.0, 0.0), parts=False):
    z = standard_draws(draws, seed)
    gms, caps = ladders(z, s_u, s_c, s_cap, G, N)
    return z, figures(gms, caps, step, loss, g_loss=E.GM * N, parts=parts)


def yield_of(s_u, s_c, s_cap, G=1, N=1, draws=DRAWS, seed=SEED, spec=None, step=GRID_STEP,
             loss=(0.0, 0.0, 0.0)):
    """Share of Monte Carlo draws inside the spec rows fc, ripple, rej_2fc, per row and together.

    s_u   per-unit gm sigma (fraction; each transconductor draws its own, divided by sqrt(units))
    s_c   common gm sigma (one draw for all seven)
    s_cap sigma of each capacitor as built (its own draw each)
    G, N  input units in parallel, units per transconductor; spec: limits (read_spec()) or a path
    loss  node conductances x of the unit gm at nodes 1, L, 3 (times N, like every gm)."""
    if spec is None or isinstance(spec, str):
        spec = read_spec(spec or SPEC_TSV)
    _, fig = mc_figures(s_u, s_c, s_cap, G, N, draws, seed, step,
                        loss=loss)
    ok = in_spec(fig, spec)
    return {k: float(np.mean(v)) for k, v in ok.items()}


# ---------------------------------------------------------------------------------------------
# sensitivities
# ---------------------------------------------------------------------------------------------
def perturbations():
    """(name, what, function x -> (gms, caps)) for every parameter: a relative error x of one
    transconductor, one capacitor, one half of a differential capacitor (two halves in parallel,
    so the capacitor moves by x/2), all gms together, all capacitors together."""
    c0 = nominal_caps()
    g0 = np.full(7, E.GM)
    out = []
    for n in E.GM_NAMES:
        def f(x, i=GM_INDEX[n]):
            g = g0.copy()
            g[i] *= 1 + x
            return g, c0.copy()
        out.append((n, "transconductor", f))
    for i, n in enumerate(CAP_NAMES):
        def f(x, i=i):
            c = c0.copy()
            c[i] *= 1 + x
            return g0.copy(), c
        out.append((n, "capacitor", f))
    for i, n in enumerate(CAP_NAMES):
        def f(x, i=i):
            c = c0.copy()
            c[i] = c0[i] / 2 * (1 + x) + c0[i] / 2
            return g0.copy(), c
        out.append((f"{n}_half", "one half of the differential capacitor", f))
    out.append(("gm_common", "all seven gm together", lambda x: (g0 * (1 + x), c0.copy())))
    out.append(("C_common", "all four capacitors together", lambda x: (g0.copy(), c0 * (1 + x))))
    return out


def sensitivities(step=GRID_STEP, h=DIFF_STEP):
    """Per parameter, per % of error: central differences of fc (MHz), ripple (dB), rej_2fc (dB),
    one-sided ripple slopes, the fc slopes of the two lobe branches and of the lobe difference A0-A2."""
    pert = perturbations()
    xs = (h, -h)
    gms = np.array([p[2](x)[0] for p in pert for x in xs])
    caps = np.array([p[2](x)[1] for p in pert for x in xs])
    fig = figures(gms, caps, step, parts=True)
    nom = figures(np.full((1, 7), E.GM), nominal_caps()[None], step, parts=True)
    pct = 100.0 * h
    rows = []
    for k, (name, what, _) in enumerate(pert):
        p, m = 2 * k, 2 * k + 1
        d = lambda key: (fig[key][p] - fig[key][m]) / (2 * pct)
        rows.append(dict(
            name=name, what=what,
            fc=d("fc"), ripple=d("ripple"), rej=d("rej"),
            ripple_up=(fig["ripple"][p] - nom["ripple"][0]) / pct,
            ripple_down=(fig["ripple"][m] - nom["ripple"][0]) / -pct,
            fc_A0=d("fc_A0"), fc_A2=d("fc_A2"),
            lobe_diff=((fig["A0"][p] - fig["A2"][p]) - (fig["A0"][m] - fig["A2"][m])) / (2 * pct),
            depth_A0=((fig["A0"][p] - fig["D"][p]) - (fig["A0"][m] - fig["D"][m])) / (2 * pct),
            depth_A2=((fig["A2"][p] - fig["D"][p]) - (fig["A2"][m] - fig["D"][m])) / (2 * pct)))
    return rows, {k: float(v[0]) for k, v in nom.items()}


def linear_scan(sens, nom, step=GRID_STEP, x_max=0.10, dx=0.0005, spec=None):
    """For each transconductor, capacitor and the common gm, each sign of error up to x_max:
    where fc leaves the two-branch linear description min(fc_A0 + S_A0 x, fc_A2 + S_A2 x) by more
    than max(0.1 MHz, 10 % of the move), where the rejection leaves its linear description by
    more than 1 dB, where fc jumps (> 2 MHz between steps of dx: the edge changes lobe), and where
    that error alone takes a row out of spec."""
    spec = spec or read_spec()
    pert = {p[0]: p[2] for p in perturbations()}
    by = {r["name"]: r for r in sens}
    names = list(E.GM_NAMES) + list(CAP_NAMES) + ["gm_common"]
    ks = np.arange(1, int(round(x_max / dx)) + 1)
    out = {}
    for name in names:
        s = by[name]
        for sign in (1, -1):
            xs = sign * ks * dx
            gms = np.array([pert[name](x)[0] for x in xs])
            caps = np.array([pert[name](x)[1] for x in xs])
            fig = figures(gms, caps, step)
            fc = np.nan_to_num(fig["fc"], nan=0.0)
            pred = np.minimum(nom["fc_A0"] + s["fc_A0"] * 100 * xs, nom["fc_A2"] + s["fc_A2"] * 100 * xs)
            bad_lin = np.abs(fc - pred) > np.maximum(0.1, 0.1 * np.abs(pred - nom["fc"]))
            bad_rej = np.abs(fig["rej"] - (nom["rej"] + s["rej"] * 100 * xs)) > 1.0
            fcs = np.concatenate([[nom["fc"]], fc])
            jumps = np.abs(np.diff(fcs)) > 2.0
            ok = in_spec(fig, spec)["all"]
            first = lambda a: float(abs(xs[np.argmax(a)])) if a.any() else float("nan")
            j = int(np.argmax(jumps)) if jumps.any() else None
            out[(name, sign)] = dict(
                slope=(fc[0] - nom["fc"]) / (100 * xs[0]), x_linear_ends=first(bad_lin),
                x_rej_linear_ends=first(bad_rej), x_jump=first(jumps),
                fc_before=float(fcs[j]) if j is not None else float("nan"),
                fc_after=float(fcs[j + 1]) if j is not None else float("nan"),
                x_out_of_spec=first(~ok))
    return out


# ---------------------------------------------------------------------------------------------
# linearity of the Monte Carlo (item 4)
# ---------------------------------------------------------------------------------------------
def linear_prediction(sens, z, s_u, s_c, s_cap, G=1, N=1, key="fc", nom=None):
    """Predicted change of fc (MHz) for each draw: sum of sensitivity x error (in %), or, given the
    nominal lobe figures nom, the smaller of the two lobe-branch predictions (fc = min(fc_A0, fc_A2):
    the edge 0.1 dB below whichever lobe is higher, each branch from its own nominal edge)."""
    by = {r["name"]: r for r in sens}
    units = unit_counts(G, N)
    x_gm = 100.0 * s_u / np.sqrt(units)[None, :] * z["u"]               # % per transconductor
    x_c = 100.0 * s_c * z["c"]
    x_cap = 100.0 * s_cap * z["cap"]

    def lin(k):
        coef_gm = np.array([by[n][k] for n in E.GM_NAMES])
        coef_cap = np.array([by[n][k] for n in CAP_NAMES])
        return x_gm @ coef_gm + by["gm_common"][k] * x_c + x_cap @ coef_cap

    if nom is not None:
        return np.minimum(nom["fc_A0"] - nom["fc"] + lin("fc_A0"), nom["fc_A2"] - nom["fc"] + lin("fc_A2"))
    return lin(key)


def linearity_check(sens, nom, s_u, s_c, s_cap, draws=DRAWS, seed=SEED, step=GRID_STEP):
    """MC at small sigma against the sensitivities: sigma of fc from the MC, from the root sum of
    squares of the central sensitivities, and from the two-branch prediction; rms of the draw-by-
    draw residuals of both predictions (relative to the MC sigma); draws that jumped lobes."""
    z, fig = mc_figures(s_u, s_c, s_cap, draws=draws, seed=seed, step=step)
    dfc = fig["fc"] - nom["fc"]
    by = {r["name"]: r for r in sens}
    rss = math.sqrt(sum((by[n]["fc"] * 100 * s_u) ** 2 for n in E.GM_NAMES) +
                    (by["gm_common"]["fc"] * 100 * s_c) ** 2 +
                    sum((by[n]["fc"] * 100 * s_cap) ** 2 for n in CAP_NAMES))
    lin = linear_prediction(sens, z, s_u, s_c, s_cap)
    two = linear_prediction(sens, z, s_u, s_c, s_cap, nom=nom)
    sig = float(np.nanstd(dfc, ddof=1))
    return dict(sigma_mc=sig, sigma_rss=rss, sigma_lin=float(np.std(lin, ddof=1)),
                sigma_two=float(np.std(two, ddof=1)),
                resid_lin=float(np.sqrt(np.nanmean((dfc - lin) ** 2))) / sig,
                resid_two=float(np.sqrt(np.nanmean((dfc - two) ** 2))) / sig,
                mean_mc=float(np.nanmean(dfc)), mean_two=float(np.mean(two)),
                jumped=int(np.sum(~(np.abs(dfc) < 5.0))), draws=draws)


# ---------------------------------------------------------------------------------------------
# the 99 % budget
# ---------------------------------------------------------------------------------------------
def largest_sigma(fun, hi, tol=0.02, target=YIELD_TARGET):
    """Largest s in [0, hi] with fun(s) >= target, by bisection to a relative tol (fun is the
    yield along one sigma, the fixed-seed draws make it a step function); 0 if fun(0) < target."""
    if fun(0.0) < target:
        return 0.0
    if fun(hi) >= target:
        return hi
    lo = 0.0
    while hi - lo > tol * hi:
        mid = 0.5 * (lo + hi)
        if fun(mid) >= target:
            lo = mid
        else:
            hi = mid
    return lo


def budget(spec, draws=DRAWS, seed=SEED, step=GRID_STEP, s_us=S_U_BUDGET, s_caps=S_CAP_BUDGET):
    """Largest common sigma s_c (N = 1) with >= 99 % of draws in spec, for each (s_u, s_cap); and
    the largest s_u with no common error, for each s_cap."""
    rows = []
    for s_cap in s_caps:
        for s_u in s_us:
            f = lambda s_c: yield_of(s_u, s_c, s_cap, draws=draws, seed=seed, spec=spec, step=step)["all"]
            s_c = largest_sigma(f, 0.05)
            rows.append(dict(s_u=s_u, s_cap=s_cap, s_c_max=s_c,
                             at=yield_of(s_u, s_c, s_cap, draws=draws, seed=seed, spec=spec, step=step)
                             if s_c > 0 else None,
                             beyond=yield_of(s_u, 1.2 * s_c, s_cap, draws=draws, seed=seed, spec=spec,
                                             step=step) if s_c > 0 else None))
    umax = []
    for s_cap in s_caps:
        f = lambda s_u: yield_of(s_u, 0.0, s_cap, draws=draws, seed=seed, spec=spec, step=step)["all"]
        umax.append(dict(s_cap=s_cap, s_u_max=largest_sigma(f, 0.1)))
    return rows, umax


# ---------------------------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------------------------
def pct_tag(x):
    return f"{100 * x:g}".replace(".", "p")


def main(argv):
    args = list(argv[1:])
    short = "-short" in args
    if short:
        args.remove("-short")
    spec_path = SPEC_TSV
    if "-spec" in args:
        i = args.index("-spec")
        spec_path = args[i + 1]
        del args[i:i + 2]
    if len(args) != 1:
        raise SystemExit(__doc__)
    out_dir = args[0]
    os.makedirs(out_dir, exist_ok=True)
    draws = SHORT_DRAWS if short else DRAWS
    step = SHORT_GRID_STEP if short else GRID_STEP
    spec = read_spec(spec_path)

    dev = model_check()
    if dev > 1e-9:
        raise SystemExit(f"ERROR: batch ladder differs from elliptic.gmc_db / lossy_ladder by {dev:.2e} dB")

    sens, nom = sensitivities(step)
    scan = linear_scan(sens, nom, step, spec=spec)
    lin = linearity_check(sens, nom, draws=draws, step=step, **SMALL_SIGMA)
    # the same at larger sigmas: where the linear description stops holding for the Monte Carlo
    lin_wide = [(k, linearity_check(sens, nom, k * SMALL_SIGMA["s_u"], k * SMALL_SIGMA["s_c"],
                                    k * SMALL_SIGMA["s_cap"], draws=draws, step=step)) for k in LIN_WIDE]
    rows_b, umax = budget(spec, draws, SEED, step)
    # yield at the measured unit spread (3.3 %), for N = 1, 4, 16 (s_cap 0.2 %, no common error)
    n_rows = [(N, yield_of(S_U_MEASURED, 0.0, 0.002, N=N, draws=draws, step=step, spec=spec))
              for N in (1, 4, 9, 16)]
    # node loss (item 5): nominal figures and the yield at one budget point
    loss_rows = []
    for x in NODE_LOSSES:
        fig = figures(np.full((1, 7), E.GM), nominal_caps()[None], step, loss=(x, x, x))
        y = yield_of(draws=draws, step=step, spec=spec, loss=(x, x, x), **LOSS_POINT)
        loss_rows.append((x, float(fig["fc"][0]), float(fig["ripple"][0]), float(fig["rej"][0]), y))

    res = []
    add = lambda n, v, u: res.append((n, v, u))
    add("mode_short", 1 if short else 0, "1")
    add("mc_draws", draws, "1")
    add("mc_seed", SEED, "1")
    add("grid_step", step / 1e6, "MHz")
    add("diff_step", 100 * DIFF_STEP, "%")
    add("model_check_max_dev", dev, "dB")
    for k, u in (("fc_min", "MHz"), ("fc_max", "MHz"), ("ripple_max", "dB"), ("rej_min", "dB")):
        add(f"spec_{k}", spec[k], u)
    add("nominal_fc", nom["fc"], "MHz")
    add("nominal_ripple", nom["ripple"], "dB")
    add("nominal_rej_2fc", nom["rej"], "dB")
    add("nominal_fc_A0branch", nom["fc_A0"], "MHz")
    add("nominal_fc_A2branch", nom["fc_A2"], "MHz")
    add("nominal_A0", nom["A0"], "dB")
    add("nominal_A2", nom["A2"], "dB")
    for r in sens:
        n = r["name"]
        add(f"S_fc_{n}", r["fc"], "MHz/%")
        add(f"S_fc_A0branch_{n}", r["fc_A0"], "MHz/%")
        add(f"S_fc_A2branch_{n}", r["fc_A2"], "MHz/%")
        add(f"S_ripple_{n}", r["ripple"], "dB/%")
        add(f"S_ripple_up_{n}", r["ripple_up"], "dB/%")
        add(f"S_ripple_down_{n}", r["ripple_down"], "dB/%")
        add(f"S_rej_2fc_{n}", r["rej"], "dB/%")
        add(f"S_lobe_diff_{n}", r["lobe_diff"], "dB/%")
    for (n, sign), v in scan.items():
        tag = "pos" if sign > 0 else "neg"
        add(f"scan_linear_ends_{n}_{tag}", 100 * v["x_linear_ends"], "%")
        add(f"scan_rej_linear_ends_{n}_{tag}", 100 * v["x_rej_linear_ends"], "%")
        add(f"scan_jump_{n}_{tag}", 100 * v["x_jump"], "%")
        add(f"scan_out_of_spec_{n}_{tag}", 100 * v["x_out_of_spec"], "%")
    for k in ("s_u", "s_c", "s_cap"):
        add(f"lincheck_{k}", 100 * SMALL_SIGMA[k], "%")
    for k in ("sigma_mc", "sigma_rss", "sigma_two", "mean_mc", "mean_two"):
        add(f"lincheck_{k}", lin[k], "MHz")
    add("lincheck_resid_lin", lin["resid_lin"], "1")
    add("lincheck_resid_two", lin["resid_two"], "1")
    add("lincheck_jumped", lin["jumped"], "1")
    for r in rows_b:
        tag = f"su{pct_tag(r['s_u'])}_scap{pct_tag(r['s_cap'])}"
        add(f"budget_s_c_max_{tag}", 100 * r["s_c_max"], "%")
        if r["at"]:
            add(f"budget_yield_at_{tag}", r["at"]["all"], "1")
            add(f"budget_yield_beyond20_{tag}", r["beyond"]["all"], "1")
    for r in umax:
        add(f"budget_s_u_max_sc0_scap{pct_tag(r['s_cap'])}", 100 * r["s_u_max"], "%")
    for N, y in n_rows:
        for k in ("all", "fc", "ripple", "rej_2fc"):
            add(f"yield_su3p3_sc0_scap0p2_N{N}_{k}", y[k], "1")
    for x, fc, rip, rej, y in loss_rows:
        tag = pct_tag(x).replace("-", "m")
        add(f"loss{tag}_nominal_fc", fc, "MHz")
        add(f"loss{tag}_nominal_ripple", rip, "dB")
        add(f"loss{tag}_nominal_rej_2fc", rej, "dB")
        add(f"loss{tag}_yield", y["all"], "1")

    with open(os.path.join(out_dir, "mismatch.tsv"), "w") as fh:
        fh.write("# name\tvalue\tunit  (analysis/budget_mismatch.py)\n")
        for n, v, u in res:
            fh.write(f"{n}\t{v:.9g}\t{u}\n")
    with open(os.path.join(out_dir, "mismatch.md"), "w") as fh:
        fh.write(report_md(spec, short, draws, step, dev, nom, sens, scan, lin, lin_wide, rows_b, umax,
                           n_rows, loss_rows))
    print(f"wrote {out_dir}/mismatch.tsv and mismatch.md")


def summary(sens, scan, rows_b, umax, n_rows, loss_rows):
    """The budget in one paragraph, every figure from the runs above."""
    by = {(r["s_u"], r["s_cap"]): r["s_c_max"] for r in rows_b}
    s_cap = S_CAP_BUDGET[len(S_CAP_BUDGET) // 2]
    u_lim = min(r["s_u_max"] for r in umax)
    lobe = max(sens, key=lambda r: abs(r["lobe_diff"]))
    jump = min(v["x_jump"] for v in scan.values() if not math.isnan(v["x_jump"]))
    rows = ("fc", "ripple", "rej_2fc")
    worst = min(rows, key=lambda k: n_rows[0][1][k])
    n_ok = [N for N, y in n_rows if y["all"] >= YIELD_TARGET]
    inside = [x for x, _, _, _, y in loss_rows if y["all"] >= YIELD_TARGET]
    cap_move = max(abs(by[(u, S_CAP_BUDGET[0])] - by[(u, S_CAP_BUDGET[-1])]) for u in S_U_BUDGET)
    return (f"**Summary.** With s_cap {100 * s_cap:g} %, >= {100 * YIELD_TARGET:g} % of draws meet fc, ripple and "
            f"rej_2fc together for a common gm sigma up to {100 * by[(0.0, s_cap)]:.2f} % with no per-unit "
            f"error, {100 * by[(0.005, s_cap)]:.2f} % at s_u 0.5 % and {100 * by[(0.01, s_cap)]:.2f} % at "
            f"s_u 1 %; with no common error s_u may reach {100 * u_lim:.2f} % per transconductor. The "
            f"row that fails is {worst} ({100 * n_rows[0][1][worst]:.1f} % in spec at a "
            f"{100 * S_U_MEASURED:g} % unit, N = 1): a per-unit error in the gyrator ({lobe['name']}: "
            f"{lobe['lobe_diff']:+.4f} dB/%) tilts the second passband lobe against the DC lobe, the 0.1 dB "
            f"edge retreats onto the second lobe's flat top and, at {100 * jump:.1f} % alone, jumps to the "
            f"first lobe. A {100 * S_U_MEASURED:g} % unit needs about {math.ceil((S_U_MEASURED / u_lim) ** 2)} "
            f"units per transconductor (Monte Carlo: >= 99 % from N = {n_ok[0] if n_ok else '-'} of "
            f"{[N for N, _ in n_rows]}). Capacitor mismatch of {100 * S_CAP_BUDGET[0]:g}..{100 * S_CAP_BUDGET[-1]:g} % "
            f"moves the largest s_c by at most {100 * cap_move:.2f} % (points). A "
            f"conductance left at the nodes must stay within {100 * min(inside):+g}..{100 * max(inside):+g} % "
            f"of gm (of the values tried) for the budget point s_u {100 * LOSS_POINT['s_u']:g} %, s_c "
            f"{100 * LOSS_POINT['s_c']:g} %: the units' 8..16 % must be cancelled to that before any of this holds.")


def report_md(spec, short, draws, step, dev, nom, sens, scan, lin, lin_wide, rows_b, umax, n_rows, loss_rows):
    f2 = lambda x: "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.2f}"
    md = ["# Ladder mismatch: sensitivities and the yield budget (analysis/budget_mismatch.py)", "",
          f"Ideal gm-C ladder of analysis/elliptic.py (batch form, equal to elliptic.gmc_db within {dev:.0e} dB). "
          f"Limits from {os.path.relpath(spec['path'])}: fc {spec['fc_min']:g}..{spec['fc_max']:g} MHz, "
          f"ripple <= {spec['ripple_max']:g} dB, rej_2fc >= {spec['rej_min']:g} dB. Figures as the AC bench: "
          f"fc = last point below {F_SEARCH / 1e6:g} MHz within {AP_DB:g} dB of the maximum over "
          f"{F_LOW / 1e6:g}..{F_SEARCH / 1e6:g} MHz; ripple from {F_LOW / 1e6:g} MHz to fc; rejection "
          f"at {F_2FC / 1e6:g} MHz against {F_DC / 1e3:g} kHz. Grid {step / 1e6:g} MHz (extremes refined "
          f"by a parabola, the edge by bisection); {draws} draws, seed {SEED}"
          + (" (-short: the CI form)." if short else "."), "",
          summary(sens, scan, rows_b, umax, n_rows, loss_rows), "",
          f"Nominal: fc {nom['fc']:.4f} MHz, ripple {nom['ripple']:.4f} dB, rejection {nom['rej']:.2f} dB. "
          f"The DC lobe's maximum is at DC, so over 1..70 MHz it reads {nom['A0']:.5f} dB (at 1 MHz) against "
          f"{nom['A2']:.1e} dB for the second lobe: the nominal point sits {nom['A2'] - nom['A0']:.5f} dB inside "
          f"the second-lobe branch (edge {nom['fc_A2']:.4f} MHz; {nom['fc_A0']:.4f} MHz taken from the DC lobe), "
          f"and the steepest lobe-difference slope, {max(abs(r['lobe_diff']) for r in sens):.4f} dB/%, crosses "
          f"that within {(nom['A2'] - nom['A0']) / max(abs(r['lobe_diff']) for r in sens):.3f} %: the "
          "central differences below (step 0.1 %) straddle the kink.", "",
          "## 1. Sensitivities (central differences, +-{:g} %)".format(100 * DIFF_STEP), "",
          "fc per % of error in MHz, ripple and rejection in dB. The passband maximum is the higher of "
          "two equal lobes (DC and second), so fc has two slopes: 'DC lobe' when the DC lobe is "
          "higher, 'second lobe' when it is; the central difference lies between them. The ripple is the "
          "largest of the two lobe depths and the design ripple (all 0.1 dB at nominal), so it rises on "
          "one side of zero error or on both: the one-sided slopes are given (+x, and towards -x), the "
          "central difference is their mean. A0-A2 is the lobe difference (dB/%): "
          "the edge jumps to the first lobe when it reaches +0.1 dB.", "",
          "| parameter | fc | fc, DC lobe higher | fc, second lobe higher | ripple | ripple + / - side | rej_2fc | A0-A2 |",
          "|---|---|---|---|---|---|---|---|"]
    for r in sens:
        md.append(f"| {r['name']} | {r['fc']:+.4f} | {r['fc_A0']:+.4f} | {r['fc_A2']:+.4f} | {r['ripple']:+.5f} | "
                  f"{r['ripple_up']:+.5f} / {r['ripple_down']:+.5f} | {r['rej']:+.3f} | {r['lobe_diff']:+.5f} |")
    md += ["", "gi only scales the passband (every figure is relative): its row is zero, and so G (input "
           "units) does not enter the yield. A half of a differential capacitor moves it by half (two "
           "halves in parallel); a p/n imbalance of the halves (or of single-ended capacitors) also turns "
           "differential signal into common mode, which this differential analysis does not see.", "",
           "### Where the linear description ends (one parameter at a time)", "",
           "Steps of 0.05 % up to 10 %. 'slope': fc over the first step on each side (MHz/%). 'fc linear "
           "ends': fc is more than max(0.1 MHz, 10 % of the move) off the two-branch line "
           "min(fc_A0 + S x, fc_A2 + S x); 'rej linear ends': the rejection is more than 1 dB off its "
           "central slope (80 MHz lies 1.3 % above the notch); 'jump': fc moves more than 2 MHz in one "
           "step (the edge leaves the second lobe for the first); 'out of spec': that error alone fails a "
           "row. '-' = not within 10 %.", "",
           "| parameter | slope + / - | fc linear ends at + / - (%) | rej linear ends at + / - (%) | jump at + / - (%) | fc before -> after the jump (MHz) | out of spec at + / - (%) |",
           "|---|---|---|---|---|---|---|"]
    names = list(E.GM_NAMES) + list(CAP_NAMES) + ["gm_common"]
    for n in names:
        p, m = scan[(n, 1)], scan[(n, -1)]
        jb = [f"{f2(v['fc_before'])} -> {f2(v['fc_after'])}" for v in (p, m) if not math.isnan(v["x_jump"])]
        pm = lambda k: f"{f2(100 * p[k])} / {f2(100 * m[k])}"
        md.append(f"| {n} | {p['slope']:+.3f} / {m['slope']:+.3f} | {pm('x_linear_ends')} | "
                  f"{pm('x_rej_linear_ends')} | {pm('x_jump')} | {', '.join(jb) or '-'} | {pm('x_out_of_spec')} |")
    md += ["", "## 2. Monte Carlo at small sigma against the sensitivities", "",
           f"s_u = {100 * SMALL_SIGMA['s_u']:g} %, s_c = {100 * SMALL_SIGMA['s_c']:g} %, "
           f"s_cap = {100 * SMALL_SIGMA['s_cap']:g} %, {lin['draws']} draws ({lin['jumped']} jumped lobes).", "",
           "| sigma of fc (MHz) | value |", "|---|---|",
           f"| Monte Carlo | {lin['sigma_mc']:.4f} |",
           f"| sqrt(sum S_i^2 s_i^2), central S | {lin['sigma_rss']:.4f} ({100 * (lin['sigma_rss'] / lin['sigma_mc'] - 1):+.1f} %) |",
           f"| two-branch prediction min(DC-lobe, second-lobe) per draw | {lin['sigma_two']:.4f} "
           f"({100 * (lin['sigma_two'] / lin['sigma_mc'] - 1):+.1f} %) |",
           f"| mean shift: MC / two-branch | {lin['mean_mc']:+.4f} / {lin['mean_two']:+.4f} |",
           f"| draw-by-draw rms residual / MC sigma: central / two-branch | {lin['resid_lin']:.3f} / {lin['resid_two']:.3f} |",
           "", "The same at larger sigmas (all three scaled together), reported only:", "",
           "| s_u = s_c = s_cap (%) | MC sigma (MHz) | central rss (MHz) | two-branch (MHz) | residual central / two-branch | jumped |",
           "|---|---|---|---|---|---|"]
    for k, r in lin_wide:
        md.append(f"| {k * 100 * SMALL_SIGMA['s_u']:g} | {r['sigma_mc']:.4f} | {r['sigma_rss']:.4f} | {r['sigma_two']:.4f} | "
                  f"{r['resid_lin']:.3f} / {r['resid_two']:.3f} | {r['jumped']} |")
    md += [
"", "## 3. The 99 % budget (N = 1; per-unit sigma is per transconductor: s_u/sqrt(N) for N units)", "",
           f"Largest common gm sigma s_c with >= {100 * YIELD_TARGET:g} % of the draws in all three rows "
           "(bisection to 2 %), and the yield there and 20 % beyond it. s_cap is an assumption for MIM "
           "matching at these sizes until the kit coefficients are measured; '0' = the per-unit and "
           "capacitor errors alone already leave less than 99 %. Sampling error of a 99 % yield with "
           f"{draws} draws: {100 * math.sqrt(YIELD_TARGET * (1 - YIELD_TARGET) / draws):.2f} % (binomial); "
           "where the yield 20 % beyond the limit stays within about two of those of 99 % (the flat "
           "rows, s_u near its own limit), the s_c limit is soft by that much.", "",
           "| s_u (%) | " + " | ".join(f"s_c max at s_cap {100 * c:g} % (yield at / +20 %)" for c in S_CAP_BUDGET)
           + f" | units per transconductor for a {100 * S_U_MEASURED:g} % unit |",
           "|---|" + "---|" * (len(S_CAP_BUDGET) + 1)]
    for s_u in S_U_BUDGET:
        cells = []
        for s_cap in S_CAP_BUDGET:
            r = next(x for x in rows_b if x["s_u"] == s_u and x["s_cap"] == s_cap)
            cells.append(f"{100 * r['s_c_max']:.2f} ({100 * r['at']['all']:.1f} / {100 * r['beyond']['all']:.1f})"
                         if r["at"] else "0")
        nneed = math.ceil((S_U_MEASURED / s_u) ** 2 - 1e-9) if s_u > 0 else "-"
        md.append(f"| {100 * s_u:g} | " + " | ".join(cells) + f" | {nneed} |")
    md += ["", f"| s_cap (%) | largest s_u with s_c = 0 (%) | units per transconductor for a {100 * S_U_MEASURED:g} % unit |",
           "|---|---|---|"]
    for r in umax:
        nneed = math.ceil((S_U_MEASURED / r["s_u_max"]) ** 2) if r["s_u_max"] > 0 else float("inf")
        md.append(f"| {100 * r['s_cap']:g} | {100 * r['s_u_max']:.2f} | {nneed} |")
    md += ["", f"Per-unit {100 * S_U_MEASURED:g} % (one gm_unit at a fixed rail), no common error, s_cap 0.2 %:", "",
           "| N | all | fc | ripple | rej_2fc |", "|---|---|---|---|---|"]
    for N, y in n_rows:
        md.append(f"| {N} | {100 * y['all']:.1f} % | {100 * y['fc']:.1f} % | {100 * y['ripple']:.1f} % | {100 * y['rej_2fc']:.1f} % |")
    md += ["", "## 4. Node loss (x of gm at nodes 1, L and 3)", "",
           "The units leave 8..16 % of gm as output conductance at 40 MHz (negative x: a net negative "
           "conductance, e.g. after a compensation). Nominal figures of the ideal ladder with that "
           f"loss at every node, and the yield at s_u {100 * LOSS_POINT['s_u']:g} %, s_c "
           f"{100 * LOSS_POINT['s_c']:g} %, s_cap {100 * LOSS_POINT['s_cap']:g} % (inside the budget "
           "without loss):", "",
           "| x | fc (MHz) | ripple (dB) | rej_2fc (dB) | yield all / fc / ripple / rej (%) |", "|---|---|---|---|---|"]
    for x, fc, rip, rej, y in loss_rows:
        md.append(f"| {100 * x:+g} % | {f2(fc)} | {rip:.3f} | {rej:.2f} | {100 * y['all']:.1f} / {100 * y['fc']:.1f} / "
                  f"{100 * y['ripple']:.1f} / {100 * y['rej_2fc']:.1f} |")
    return "\n".join(md) + "\n"


if __name__ == "__main__":
    main(sys.argv)
