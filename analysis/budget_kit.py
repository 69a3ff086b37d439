#!/usr/bin/env python3
"""Measured kit coefficients for the architecture budget: pair mismatch (Pelgrom Avt, Abeta), channel
noise (gamma_eff) and flicker corner of the three device types of gm_unit, MIM density.

Inputs, all from ngspice runs through the shared runner:
  MC_RUNS     kit_mismatch_runs.tsv of tcl/budget/kit_mismatch.tcl (benches/sky130/budget/kit_pair_mc.spice,
              tt_mm, 27 C): per size, four pairs a draw, the gate difference of each pair at a fixed
              current in weak (WI) and strong (SI) inversion, and the pair's gm/Id at each.
  NOISE       kit_noise.tsv of tcl/budget/kit_noise.tcl: S_id spectra of gm_unit's devices at the cell's
              own operating point (tt, 27 C, lock rail).
  MIM         mim_density.tsv of benches/sky130/mim_density.spice (fit by analysis/elliptic.py).

Mismatch extraction. Per pair, at the same drain current and Vds, the gate difference is
    dVgs(I) = dVt - (I/gm) dbeta/beta
(I = beta f(Vgs - Vt) for any f: at fixed I, a current factor off by dbeta/beta is made up by
(I/gm) dbeta/beta of overdrive). Two currents with well separated I/gm (weak inversion, about
1/(n Ut) = 40 mV; strong inversion about 0.3 V above threshold, about 200 mV) give the two unknowns
of each pair from its terminals alone:
    dbeta/beta = (dVgs_WI - dVgs_SI)/((I/gm)_SI - (I/gm)_WI),   dVt = dVgs_WI + (I/gm)_WI dbeta/beta.
This is what a bench on silicon would measure, and it does not rest on how the model defines its
threshold: the op's vth is kept as a cross-check only (in weak inversion the model's gate shift is a
few per cent off its vth shift, so vth and a current at "equal overdrive" above it would put part
of the threshold draw into beta).
Pelgrom: sigma(dVt) = Avt/sqrt(W L m), sigma(dbeta/beta) = Abeta/sqrt(W L m) (pair figures, W L
per gate, m gates), fitted through the origin weighted by each sigma's own standard error
(sigma/sqrt(2(n-1)) for n pairs); each size's deviation from the fit is given in those errors.

Noise: gamma_eff = S_id(10 MHz)/(4 k T gm); the flicker corner is the highest frequency at which
S_id is twice its 10 MHz level (log-log interpolation on 20 points a decade); the flicker share of
the 10 MHz level is 1 - S_id(1 GHz)/S_id(10 MHz).

usage: budget_kit.py MC_RUNS NOISE MIM OUT_TSV OUT_MD          (kit_coeffs.tsv and .md)
       budget_kit.py --case MC_RUNS CASE_TSV                    (the CI case: raw sigmas and the fit)
"""
import hashlib
import math
import os
import re
import sys

import numpy as np

from elliptic import fit_mim, read_mim_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K_B = 1.380649e-23
TEMP_C = 27.0
DEVICES = ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"]
PAIRS_PER_DRAW = 4
# the CI short form: one size per device type (the cell's signal-path fingers), this many draws
LIVE_SIZES = ["nfet_01v8_lvt_w0p875_l0p35_m8", "pfet_01v8_lvt_w8p4_l0p35_m16", "nfet_03v3_nvt_w1_l0p6_m16"]
LIVE_DRAWS = 25
# the benches and drivers the case comes from (its "# sources:" header)
CASE_SOURCES = ["benches/sky130/budget/kit_pair_mc.spice", "tcl/budget/kit_mismatch.tcl"]
# a size's sigma may sit this many of its own standard errors off the Pelgrom fit
PELGROM_Z = 4.0
# noise: the white level's frequency, the top of the sweep
F_WHITE = 1e7
F_TOP = 1e9
# gm_unit's devices in kit_noise.tsv: which one gives each coefficient, and the extra rows
NOISE_ROWS = [("nd", "nfet_01v8_lvt", "", "M4, NMOS diode"),
              ("pi", "pfet_01v8_lvt", "", "M3, input PMOS"),
              ("nn", "nfet_03v3_nvt", "", "M2, native input NMOS"),
              ("no", "nfet_01v8_lvt", "_mirror", "M8o, NMOS output mirror"),
              ("pd", "pfet_01v8_lvt", "_diode", "M1, PMOS diode"),
              ("ps", "pfet_01v8_lvt", "_source", "MPp, output current source")]


def fmt(x):
    """The print precision of every figure of the case and the coefficient table."""
    return f"{x:.6g}"


def rnd(x):
    """x as printed: the fit is computed from the printed sigmas, so the case reproduces it."""
    return float(fmt(x))


def read_table(path):
    """Rows of a TSV with one header line (comment lines skipped) as dicts."""
    with open(path) as f:
        lines = [ln.rstrip("\n").split("\t") for ln in f if ln.strip() and not ln.startswith("#")]
    if not lines:
        sys.exit(f"budget_kit.py: ERROR: {path} is empty")
    return [dict(zip(lines[0], r)) for r in lines[1:]]


# ---------------------------------------------------------------------------------------------
# mismatch
# ---------------------------------------------------------------------------------------------
def read_pairs(path, it_wi, it_si, n_draws=None):
    """The deck's rows (run pair it_ua dvgs dvth gmid) as arrays per current: draws 0..n_draws-1,
    every draw's four pairs, in order."""
    wi, si = {}, {}
    with open(path) as f:
        head = f.readline().split()
        if head != ["run", "pair", "it_ua", "dvgs", "dvth", "gmid"]:
            sys.exit(f"budget_kit.py: ERROR: {path}: unexpected header {head}")
        for line in f:
            p = line.split()
            if len(p) != 6:
                sys.exit(f"budget_kit.py: ERROR: {path}: bad row {line!r}")
            run, pair = int(p[0]), int(p[1])
            if n_draws is not None and run >= n_draws:
                continue
            vals = tuple(float(v) for v in p[3:])
            if not all(math.isfinite(v) for v in vals):
                sys.exit(f"budget_kit.py: ERROR: {path}: row {line!r} not finite")
            if p[2] == it_wi:
                wi[(run, pair)] = vals
            elif p[2] == it_si:
                si[(run, pair)] = vals
            else:
                sys.exit(f"budget_kit.py: ERROR: {path}: current {p[2]} is neither {it_wi} nor {it_si}")
    keys = sorted(wi)
    if not keys or sorted(si) != keys:
        sys.exit(f"budget_kit.py: ERROR: {path}: the two currents do not hold the same draws")
    n = max(k[0] for k in keys) + 1
    if n_draws is not None and n != n_draws:
        sys.exit(f"budget_kit.py: ERROR: {path}: {n} draws, {n_draws} wanted")
    if len(keys) != n * PAIRS_PER_DRAW:
        sys.exit(f"budget_kit.py: ERROR: {path}: {len(keys)} pair rows for {n} draws")
    a_wi = np.array([wi[k] for k in keys])
    a_si = np.array([si[k] for k in keys])
    return n, a_wi, a_si


def split_pairs(a_wi, a_si):
    """Threshold and current-factor mismatch of every pair from its gate differences at the two
    currents (module docstring); returns dvt (V), dbeta (1) and the two I/gm (V) per pair."""
    x_wi = 1.0 / a_wi[:, 2]
    x_si = 1.0 / a_si[:, 2]
    dbeta = (a_wi[:, 0] - a_si[:, 0]) / (x_si - x_wi)
    dvt = a_wi[:, 0] + x_wi * dbeta
    return dvt, dbeta, x_wi, x_si


def sd(x):
    return float(np.std(x, ddof=1))


def size_stats(run, n_draws=None):
    """Pair statistics of one size (a row of kit_mismatch_runs.tsv), over its first n_draws draws
    (all when None). Sigmas as printed: mV for voltages, % for dbeta/beta."""
    n, a_wi, a_si = read_pairs(run["file"], run["it_wi_ua"], run["it_si_ua"], n_draws)
    dvt, dbeta, x_wi, x_si = split_pairs(a_wi, a_si)
    return dict(
        n_draws=n, n_pairs=len(dvt),
        gmid_wi=rnd(float(np.mean(a_wi[:, 2]))), gmid_si=rnd(float(np.mean(a_si[:, 2]))),
        sigma_dvt_mV=rnd(sd(dvt) * 1e3), sigma_dbeta_pct=rnd(sd(dbeta) * 100),
        sigma_dvgs_wi_mV=rnd(sd(a_wi[:, 0]) * 1e3), sigma_dvgs_si_mV=rnd(sd(a_si[:, 0]) * 1e3),
        sigma_dvth_mV=rnd(sd(a_wi[:, 1]) * 1e3),
        corr_dvt_dbeta=rnd(float(np.corrcoef(dvt, dbeta)[0, 1])),
        mean_dvt_mV=rnd(float(np.mean(dvt)) * 1e3))


def fit_pelgrom(sig, wl, n):
    """Weighted least squares of sigma_i = A/sqrt(WL_i) through the origin; the weight of each size
    is 1/SE_i^2 with SE_i = sigma_i/sqrt(2(n_i-1)) (n_i pairs). Returns A, and per size the ratio
    sigma/fit and its deviation in standard errors (z)."""
    sig, wl, n = (np.asarray(v, dtype=float) for v in (sig, wl, n))
    x = 1.0 / np.sqrt(wl)
    se = sig / np.sqrt(2.0 * (n - 1.0))
    w = 1.0 / se ** 2
    a = float(np.sum(w * sig * x) / np.sum(w * x * x))
    ratio = sig / (a * x)
    z = (sig - a * x) / se
    return a, ratio, z


# case columns of a size, in order
SIZE_COLS = ["tag", "device", "w_um", "l_um", "m", "wl_um2", "seed", "n_draws", "n_pairs", "it_wi_ua",
             "it_si_ua", "gmid_wi", "gmid_si", "sigma_dvt_mV", "sigma_dbeta_pct", "sigma_dvgs_wi_mV",
             "sigma_dvgs_si_mV", "sigma_dvth_mV", "corr_dvt_dbeta", "mean_dvt_mV", "live",
             "n_live_draws", "sigma_dvt_live_mV", "sigma_dbeta_live_pct"]
COEF_COLS = ["name", "value", "unit", "conditions"]


def mismatch_sizes(runs_tsv):
    """Statistics of every size of a kit_mismatch run, plus the CI short form's figures (the first
    LIVE_DRAWS draws) of the live sizes."""
    sizes = []
    for r in read_table(runs_tsv):
        s = dict(tag=r["tag"], device=r["device"], w_um=r["w_um"], l_um=r["l_um"], m=r["m"],
                 wl_um2=fmt(float(r["w_um"]) * float(r["l_um"]) * int(r["m"])), seed=r["seed"],
                 it_wi_ua=r["it_wi_ua"], it_si_ua=r["it_si_ua"])
        s.update({k: (fmt(v) if isinstance(v, float) else str(v)) for k, v in size_stats(r).items()})
        live = r["tag"] in LIVE_SIZES
        s["live"] = "yes" if live else "no"
        if live:
            if int(r["nrun"]) < LIVE_DRAWS:
                sys.exit(f"budget_kit.py: ERROR: {r['tag']}: {r['nrun']} draws, the CI form needs {LIVE_DRAWS}")
            st = size_stats(r, LIVE_DRAWS)
            s.update(n_live_draws=str(LIVE_DRAWS), sigma_dvt_live_mV=fmt(st["sigma_dvt_mV"]),
                     sigma_dbeta_live_pct=fmt(st["sigma_dbeta_pct"]))
        else:
            s.update(n_live_draws="-", sigma_dvt_live_mV="-", sigma_dbeta_live_pct="-")
        sizes.append(s)
    missing = [d for d in DEVICES if sum(s["device"] == d for s in sizes) < 2]
    if missing:
        sys.exit(f"budget_kit.py: ERROR: {runs_tsv}: fewer than two sizes of {missing}: no Pelgrom fit")
    return sizes


def mismatch_fit(sizes):
    """Avt (mV um) and Abeta (% um) of each device type from the sizes' printed sigmas; returns
    {device: dict(avt, abeta, z_avt, z_abeta, ratio_avt, ratio_abeta, tags)}."""
    fits = {}
    for d in DEVICES:
        ss = [s for s in sizes if s["device"] == d]
        wl = [float(s["wl_um2"]) for s in ss]
        n = [int(s["n_pairs"]) for s in ss]
        avt, r_vt, z_vt = fit_pelgrom([float(s["sigma_dvt_mV"]) for s in ss], wl, n)
        abeta, r_b, z_b = fit_pelgrom([float(s["sigma_dbeta_pct"]) for s in ss], wl, n)
        fits[d] = dict(avt=rnd(avt), abeta=rnd(abeta), ratio_avt=r_vt, z_avt=z_vt, ratio_abeta=r_b,
                       z_abeta=z_b, tags=[s["tag"] for s in ss])
    return fits


def mismatch_coeffs(sizes, fits):
    rows = []
    for d in DEVICES:
        ss = [s for s in sizes if s["device"] == d]
        f = fits[d]
        desc = ", ".join(f"{s['w_um']}/{s['l_um']} x{s['m']}" for s in ss)
        npairs = ", ".join(s["n_pairs"] for s in ss)
        rng = lambda k: f"{min(float(s[k]) for s in ss):.3g}..{max(float(s[k]) for s in ss):.3g}"
        bias = (f"dVgs at fixed Id and |Vds| 0.9 V, weak inversion (gm/Id {rng('gmid_wi')} /V) and strong "
                f"inversion (gm/Id {rng('gmid_si')} /V), split into dVt and dbeta/beta")
        cond = (f"tt_mm 27 C, pair sigma = A/sqrt(W L m), sizes {desc} (W/L um x gates, w l m mult per gate), "
                f"{npairs} pairs, fixed seeds; {bias}")
        zt = np.max(np.abs(f["z_avt"]))
        rows.append((f"avt_{d}", fmt(f["avt"]), "mV*um",
                     cond + f"; max deviation from the fit {zt:.2f} standard errors (Pelgrom "
                     f"{'holds' if zt <= PELGROM_Z else 'does not hold'})"))
        corr = [float(s["corr_dvt_dbeta"]) for s in ss]
        zb = np.max(np.abs(f["z_abeta"]))
        rows.append((f"abeta_{d}", fmt(f["abeta"]), "%*um",
                     cond + f"; max deviation from the fit {zb:.2f} standard errors (Pelgrom "
                     f"{'holds' if zb <= PELGROM_Z else 'does not hold'}); correlation with dVt "
                     f"{min(corr):.4g}..{max(corr):.4g}: the part of the kit's threshold draw that acts as "
                     f"current factor, not an independent draw (do not add it in quadrature to dVt)"))
    return rows


def write_case(path, sizes, fits):
    """The CI case: sizes (raw sigmas, and the CI short form's) and the fitted coefficients."""
    src = []
    for s in CASE_SOURCES:
        with open(os.path.join(ROOT, s), "rb") as f:
            src += [s, hashlib.sha256(f.read()).hexdigest()]
    with open(path, "w") as f:
        f.write("# kit pair mismatch (tt_mm, 27 C): raw sigmas per size and the Pelgrom fit, written by "
                "analysis/budget_kit.py --case from tcl/budget/kit_mismatch.tcl runs\n")
        f.write(f"# sources: {' '.join(src)}\n")
        f.write("[sizes]\n" + "\t".join(SIZE_COLS) + "\n")
        for s in sizes:
            f.write("\t".join(s[c] for c in SIZE_COLS) + "\n")
        f.write("[coeffs]\n" + "\t".join(COEF_COLS) + "\n")
        for r in mismatch_coeffs(sizes, fits):
            f.write("\t".join(r) + "\n")


def read_case(path):
    """(sizes, coeffs) of a case written by write_case: lists of dicts of strings."""
    blocks, cur = {}, None
    with open(path) as f:
        for line in f:
            line = line.rstrip("\n")
            if not line or line.startswith("#"):
                continue
            if line.startswith("[") and line.endswith("]"):
                cur = blocks.setdefault(line[1:-1], [])
                continue
            if cur is None:
                raise ValueError(f"{path}: data before a [block] line")
            cur.append(line.split("\t"))
    for b in ("sizes", "coeffs"):
        if len(blocks.get(b, [])) < 2:
            raise ValueError(f"{path}: block [{b}] missing or empty")
    sizes = [dict(zip(blocks["sizes"][0], r)) for r in blocks["sizes"][1:]]
    coeffs = [dict(zip(blocks["coeffs"][0], r)) for r in blocks["coeffs"][1:]]
    return sizes, coeffs


# ---------------------------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------------------------
def read_spectrum(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] < 2 or len(a) < 20:
        sys.exit(f"budget_kit.py: ERROR: {path}: not a spectrum")
    f, s = a[:, 0], a[:, 1]
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        sys.exit(f"budget_kit.py: ERROR: {path}: a non-positive or non-finite S_id")
    return f, s


def at_freq(f, s, f0):
    """S at f0, log-log interpolated (f0 must lie inside the sweep)."""
    if not f[0] <= f0 <= f[-1]:
        sys.exit(f"budget_kit.py: ERROR: {f0} Hz outside the noise sweep {f[0]}..{f[-1]} Hz")
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(s))))


def flicker_corner(f, s, s_white):
    """Highest frequency at which S_id is twice the white level (log-log interpolation)."""
    above = np.nonzero(s >= 2 * s_white)[0]
    if len(above) == 0:
        sys.exit("budget_kit.py: ERROR: S_id never reaches twice its white level: flicker corner below the sweep")
    i = above[-1]
    if i == len(f) - 1:
        sys.exit("budget_kit.py: ERROR: S_id above twice its 10 MHz level at the top of the sweep")
    lf, ls = np.log(f[i:i + 2]), np.log(s[i:i + 2])
    t = (math.log(2 * s_white) - ls[0]) / (ls[1] - ls[0])
    return float(math.exp(lf[0] + t * (lf[1] - lf[0])))


def noise_figures(noise_tsv):
    rows = {r["dev"]: r for r in read_table(noise_tsv)}
    with open(noise_tsv) as f:
        head = f.readline().lstrip("# ").strip()
    kt4 = 4 * K_B * (273.15 + TEMP_C)
    out = []
    for dev, model, suffix, role in NOISE_ROWS:
        if dev not in rows:
            sys.exit(f"budget_kit.py: ERROR: {noise_tsv}: no device {dev}")
        r = rows[dev]
        if r["model"] != model:
            sys.exit(f"budget_kit.py: ERROR: {noise_tsv}: {dev} is {r['model']}, expected {model}")
        f, s = read_spectrum(r["spec"])
        gm = float(r["gm"])
        s_w = at_freq(f, s, F_WHITE)
        gamma = s_w / (kt4 * gm)
        fc = flicker_corner(f, s, s_w)
        share = 1 - at_freq(f, s, F_TOP) / s_w
        cond = (f"{role} of gm_unit ({r['w_um']}/{r['l_um']} x{r['m']}) at {head.split(': ', 1)[-1]}: "
                f"Id {float(r['id'])*1e6:.4g} uA, gm {gm*1e6:.4g} uS, gm/Id {gm/float(r['id']):.3g} /V, "
                f"Vgs {float(r['vgs']):.4g} V, Vds {float(r['vds']):.4g} V, Vbs {float(r['vbs']):.4g} V")
        out.append(dict(dev=dev, model=model, suffix=suffix, role=role, gamma=gamma, fc=fc, share=share,
                        s_w=s_w, gm=gm, id=float(r["id"]), cond=cond, w=r["w_um"], l=r["l_um"], m=r["m"],
                        vgs=r["vgs"], vds=r["vds"]))
    return out


# ---------------------------------------------------------------------------------------------
# the kit's own matching constants, for comparison only (the coefficients are the measured ones)
# ---------------------------------------------------------------------------------------------
def kit_avt_reference():
    """Pair Avt (mV um) the kit's matching constants imply: sqrt(2) x the per-device constant of its
    threshold draw; for the native, times the factor its threshold expression puts on the draw at a
    1 um finger. {} when the kit files are not found or not in the expected form."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    base = os.path.join(pdk, "sky130A", "libs.tech", "combined", "continuous")
    try:
        glob_txt = open(os.path.join(base, "models_global.spice")).read()
        fet_txt = open(os.path.join(base, "models_fet.spice")).read()
    except OSError:
        return {}
    ref = {}
    for dev, key in (("nfet_01v8_lvt", "nfet_01v8_lvt"), ("pfet_01v8_lvt", "pfet_01v8_lvt"),
                     ("nfet_03v3_nvt", "nfet_01v8_nat")):
        m = re.search(rf"sw_mm_vth0_sky130_fd_pr__{key}\s*=\s*([0-9.eE+-]+)", glob_txt)
        if m:
            ref[dev] = math.sqrt(2) * float(m.group(1)) * 1e3
    sub = re.search(r"\.subckt\s+sky130_fd_pr__nfet_03v3_nvt\b.*?\.ends", fet_txt, re.S)
    m = sub and re.search(r"delvto\s*=\s*\{[^}]*?([0-9.]+)\*swx_vth\*\(([0-9.]+)\*10/w\+([0-9.]+)\)", sub.group(0))
    if m and "nfet_03v3_nvt" in ref:
        ref["nfet_03v3_nvt"] *= float(m.group(1)) * (float(m.group(2)) * 10 / 1.0 + float(m.group(3)))
    else:
        ref.pop("nfet_03v3_nvt", None)
    return ref


# ---------------------------------------------------------------------------------------------
def main(argv):
    if len(argv) == 4 and argv[1] == "--case":
        sizes = mismatch_sizes(argv[2])
        write_case(argv[3], sizes, mismatch_fit(sizes))
        print(f"budget_kit.py: case {argv[3]}: {len(sizes)} sizes")
        return
    if len(argv) != 6:
        sys.exit(__doc__)
    mc_runs, noise_tsv, mim_tsv, out_tsv, out_md = argv[1:]
    sizes = mismatch_sizes(mc_runs)
    fits = mismatch_fit(sizes)
    noise = noise_figures(noise_tsv)
    mim_rows = read_mim_bench(mim_tsv)
    mim = fit_mim(mim_rows)

    coeffs = mismatch_coeffs(sizes, fits)
    for n in noise:
        coeffs.append((f"gamma_{n['model']}{n['suffix']}", fmt(n["gamma"]), "1",
                       f"S_id/(4kT gm) at 10 MHz, drain AC short; {n['cond']}; flicker "
                       f"{n['share']*100:.2g} % of S_id at 10 MHz"))
        coeffs.append((f"fcorner_{n['model']}{n['suffix']}", fmt(n["fc"]), "Hz",
                       f"S_id twice its 10 MHz level; {n['cond']}"))
    plates = ", ".join(f"{w:g}x{l:g}" for _, _, w, l in mim_rows)
    mcond = (f"sky130_fd_pr__cap_mim_m3_1, tt 27 C, C = ca*A + cp*P + c0 fitted (analysis/elliptic.py fit_mim) "
             f"on plates {plates} um (benches/sky130/mim_density.spice); c0 {mim['c0']:.3g} fF, "
             f"max fit error {mim['fit_err']*100:.2g} %")
    coeffs.append(("mim_area_ff_um2", fmt(mim["ca"]), "fF/um2", mcond))
    coeffs.append(("mim_perim_ff_um", fmt(mim["cp"]), "fF/um", mcond))

    os.makedirs(os.path.dirname(os.path.abspath(out_tsv)), exist_ok=True)
    with open(out_tsv, "w") as f:
        f.write("\t".join(COEF_COLS) + "\n")
        for r in coeffs:
            f.write("\t".join(r) + "\n")
    write_md(out_md, sizes, fits, noise, mim, mim_rows)
    for r in coeffs:
        print(f"{r[0]:34s} {r[1]:>12s} {r[2]}")


def write_md(path, sizes, fits, noise, mim, mim_rows):
    ref = kit_avt_reference()
    md = ["# Measured kit coefficients (architecture budget)", "",
          "Generated by analysis/budget_kit.py from ngspice runs of tcl/budget/kit_mismatch.tcl, "
          "tcl/budget/kit_noise.tcl and benches/sky130/mim_density.spice; the figures are in kit_coeffs.tsv.", "",
          "## Pair mismatch (tt_mm, 27 C)", "",
          "Each size: four pairs a draw, its own fixed seed; every gate written as the cells write it "
          "(w=finger l=L m=gates mult=gates). dVt and dbeta/beta of each pair come from its gate differences "
          "at a fixed drain current in weak and in strong inversion (|Vds| 0.9 V): "
          "dVgs(I) = dVt - (I/gm) dbeta/beta, two currents, two unknowns, terminals only. "
          "sigma x sqrt(WL) is the pair's Pelgrom figure at that size; 'fit' the weighted fit through the "
          "origin, 'z' the size's deviation from it in its own standard errors (sigma/sqrt(2(n-1))).", "",
          "| device | W/L x m | WL um2 | pairs | gm/Id WI, SI /V | sigma dVgs WI, SI mV | sigma dvth (op) mV "
          "| sigma dVt mV | x sqrt(WL) mV um | z | sigma dbeta/beta % | x sqrt(WL) % um | z | corr(dVt, dbeta) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for d in DEVICES:
        f = fits[d]
        for i, t in enumerate(f["tags"]):
            s = next(x for x in sizes if x["tag"] == t)
            rw = math.sqrt(float(s["wl_um2"]))
            md.append(f"| {d} | {s['w_um']}/{s['l_um']} x{s['m']} | {s['wl_um2']} | {s['n_pairs']} | "
                      f"{s['gmid_wi']}, {s['gmid_si']} | {s['sigma_dvgs_wi_mV']}, {s['sigma_dvgs_si_mV']} | "
                      f"{s['sigma_dvth_mV']} | {s['sigma_dvt_mV']} | {float(s['sigma_dvt_mV'])*rw:.4g} | "
                      f"{f['z_avt'][i]:+.2f} | {s['sigma_dbeta_pct']} | {float(s['sigma_dbeta_pct'])*rw:.4g} | "
                      f"{f['z_abeta'][i]:+.2f} | {s['corr_dvt_dbeta']} |")
        md.append(f"| **{d} fit** | | | | | | | | **Avt {fmt(f['avt'])}** | | | **Abeta {fmt(f['abeta'])}** | | |")
    md += ["", "Pelgrom check: a size holds the fit when |z| <= "
           f"{PELGROM_Z:g}. "]
    for d in DEVICES:
        f = fits[d]
        zt, zb = np.max(np.abs(f["z_avt"])), np.max(np.abs(f["z_abeta"]))
        line = (f"- {d}: Avt {fmt(f['avt'])} mV um, max |z| {zt:.2f} "
                f"({'holds' if zt <= PELGROM_Z else 'does NOT hold'}); Abeta {fmt(f['abeta'])} % um, max |z| "
                f"{zb:.2f} ({'holds' if zb <= PELGROM_Z else 'does NOT hold'}).")
        if d in ref:
            line += (f" The kit's own matching constant implies a pair Avt of {ref[d]:.4g} mV um "
                     f"(measured/kit {f['avt']/ref[d]:.3f}).")
        md.append(line)
    md += ["", "The kit draws only a threshold per instance (sigma ~ 1/sqrt(l w mult)); it has no separate "
           "current-factor draw. The dbeta/beta found here is the part of that draw the model turns into "
           "current factor (the threshold enters the mobility's field term), hence its near-total "
           "correlation with dVt: it is small beside dVt (sigma dbeta/beta x (I/gm) against sigma dVt).", "",
           "## Channel noise and flicker corner (gm_unit's devices at their own operating point)", "",
           "| coefficient | device | W/L x m | Id uA | gm uS | gm/Id /V | Vgs V | Vds V | S_id(10 MHz) A2/Hz "
           "| gamma_eff | flicker share at 10 MHz | f corner Hz |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in noise:
        md.append(f"| {n['model']}{n['suffix']} | {n['role']} | {n['w']}/{n['l']} x{n['m']} | {n['id']*1e6:.4g} | "
                  f"{n['gm']*1e6:.4g} | {n['gm']/n['id']:.3g} | {n['vgs']} | {n['vds']} | {n['s_w']:.4g} | "
                  f"{fmt(n['gamma'])} | {n['share']*100:.2g} % | {fmt(n['fc'])} |")
    md += ["", f"Operating point: {noise[0]['cond'].split(' at ', 1)[1].split(': Id')[0]}.", "",
           "## MIM density (sky130_fd_pr__cap_mim_m3_1, tt)", "",
           "| plate um | C fF | fit fF |", "|---|---|---|"]
    for name, c, w, l in mim_rows:
        md.append(f"| {w:g} x {l:g} | {c*1e15:.5g} | {mim['ca']*w*l + mim['cp']*2*(w+l) + mim['c0']:.5g} |")
    md += ["", f"C = {mim['ca']:.5g} fF/um2 x A + {mim['cp']:.4g} fF/um x P + {mim['c0']:.3g} fF "
           f"(max fit error {mim['fit_err']*100:.2g} %).", ""]
    with open(path, "w") as f:
        f.write("\n".join(md))


if __name__ == "__main__":
    main(sys.argv)
