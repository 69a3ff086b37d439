#!/usr/bin/env python3
"""Mismatch budget of one gm_unit: which devices make the spread of its gm (hand analysis, numpy).

Inputs (all from ngspice runs through the shared runner):
  SENS_DIR   the folder of tcl/budget/unit_mismatch.tcl: unit_vt_sens.txt (gm, output offset and
             CM ground at the nominal point and with one device's gate moved by +-dv, then with
             the CM ground moved by +-10/+-20 mV), unit_devices.tsv (the devices and the bench
             names of their gate sources), unit_mismatch_inputs.tsv (the rail and the three
             netlists), and the draws of its Monte Carlo (unit_mc_draws.txt, unit_mc_delvto.txt,
             unit_mc_nominal_delvto.txt: tcl/gm_mc.tcl's draws with every device's delvto)
  KIT_TSV    build/budget/kit/kit_coeffs.tsv: the measured pair coefficients avt_<type>
  MC_DIR...  folders of tcl/gm_mc.tcl runs of the same cells at the same rail (gm_mc_summary.tsv,
             gm_mc.tsv): the first is the check (30 draws), the others are reported beside it
The device sizes are read from the netlists themselves (GMCELL CMCELL ENV of the inputs) and must
be the devices the bench moved.

The model. The kit draws one threshold per instance (delvto, sigma ~ 1/sqrt(w l mult)); a gate
source v moves the device exactly as a threshold shift -v would, so dgm/dVt = -dgm/dv. Avt in
kit_coeffs.tsv is a pair figure (sigma of the difference of two devices = Avt/sqrt(W L m)), so
one device draws sigma_Vt = Avt/sqrt(2 W L m) (W the finger width, L, m = mult gates; checked here
on the Monte Carlo's own draws, 'kit convention'). Then, the draws being independent,
    sigma_gm^2 = sum_i (dgm/dVt_i sigma_Vt_i)^2 + 2 b^2 sigma_cm^4
where the second term is gm's curvature in the input common mode, gm(cm) = gm0 + a dcm + b dcm^2
(fitted on the CM-ground steps), times the spread of the CM ground that the finder's mismatch makes,
sigma_cm^2 = sum_i (dvcmg/dVt_i sigma_Vt_i)^2 (a Gaussian x: var(b x^2) = 2 b^2 sigma^4; it also
moves the mean by b sigma_cm^2). Each device's share of sigma_gm^2 is its own term over the sum.
The same for the offset: sigma_vos^2 = sum_i (dvos/dVt_i sigma_Vt_i)^2.

Checks against the Monte Carlo:
  sampling  predicted sigma against each Monte Carlo's sample sigma, in units of the sample's own
            standard error (a sigma from n draws: sigma/sqrt(2(n-1)), 13 % at 30 draws);
  draws     the same linear(+curvature) model applied to the Monte Carlo's own draws (the delvto of
            every device in every draw): the predicted and the simulated gm per draw (no sampling
            error between them: what is left is the model's own error);
  identical the draws run's gm per draw equals the check Monte Carlo's (same cells, seed, draws).

What it takes to reach a target: devices drawn with the same finger (model, W, L) in the unit form
a family that a resize scales together (every mirror ratio and current density stays); scaling a
family's finger by sqrt(a) in W and in L keeps W/L, current and gm/Id, so its sensitivities stay
and its draw variance falls by a (Pelgrom), at a times the gate area and capacitance. The least
total gate area that brings the unit's own devices to the target: a_f = k sqrt(v_f/A_f) (v_f the
family's variance, A_f its area), at least 1, with k set by the target.

usage: budget_unit_mc.py SENS_DIR KIT_TSV MC_DIR [MC_DIR ...] [-o OUTDIR] [-target PCT] [-label TEXT]
  -> OUTDIR/unit_mc_budget.tsv (one row a device), unit_mc_summary.tsv (name value), unit_mc_budget.md
     (OUTDIR defaults to SENS_DIR)
"""
import math
import os
import re
import sys

import numpy as np

# kit device types and their coefficient names in kit_coeffs.tsv
KIT_TYPES = {
    "sky130_fd_pr__nfet_01v8_lvt": "nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet_01v8_lvt",
    "sky130_fd_pr__nfet_03v3_nvt": "nfet_03v3_nvt",
}
TARGET_PCT = 1.0       # the ladder's yield budget per transconductor
SIGMA_BAND = 2.0       # agreement: within this many standard errors of the Monte Carlo's sample sigma
DRAWS_TOL = 0.10       # the model on the Monte Carlo's own draws: sigma within 10 %
SCOPES = ("unit", "replica", "finder")


def read_rows(path):
    """Whitespace table with a header line -> list of dicts."""
    with open(path) as f:
        lines = [ln.split() for ln in f.read().splitlines() if ln.strip()]
    head = lines[0]
    return [dict(zip(head, ln)) for ln in lines[1:]]


def read_tsv(path):
    with open(path) as f:
        lines = [ln.split("\t") for ln in f.read().splitlines() if ln.strip()]
    head = lines[0]
    return [dict(zip(head, ln)) for ln in lines[1:]]


def read_namevalue(path):
    out = {}
    with open(path) as f:
        for ln in f.read().splitlines():
            p = ln.split()
            if len(p) == 2:
                out[p[0]] = p[1]
    return out


def read_kit(path):
    """Pair Avt (mV um) per kit model name."""
    rows = {r["name"]: float(r["value"]) for r in read_tsv(path)}
    avt = {}
    for model, t in KIT_TYPES.items():
        if f"avt_{t}" not in rows:
            raise SystemExit(f"{path}: no avt_{t}")
        avt[model] = rows[f"avt_{t}"]
    return avt


# --- the netlists' own device sizes ---------------------------------------------------------------
FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s*(.*)$", re.I)


def param(text, name, default=None):
    m = re.search(rf"(?:^|\s){name}=(\S+)", text, re.I)
    return m.group(1) if m else default


def netlist_devices(path, subckt, scope):
    """Kit FETs of subckt SUBCKT of PATH (outside every subckt when SUBCKT is None):
    {lowercase instance: dict(scope, name, model, w, l, m, mult)}."""
    out = {}
    inside = None
    with open(path) as f:
        for ln in f.read().splitlines():
            s = re.match(r"^\s*\.subckt\s+(\S+)", ln, re.I)
            if s:
                inside = s.group(1).lower()
                continue
            if re.match(r"^\s*\.ends", ln, re.I):
                inside = None
                continue
            m = FET.match(ln)
            if not m or inside != subckt:
                continue
            p = m.group(7)
            out[m.group(1).lower()] = dict(scope=scope, name=m.group(1), model=m.group(6).lower(),
                                           w=float(param(p, "w")), l=float(param(p, "l")),
                                           m=int(float(param(p, "m", 1))), mult=int(float(param(p, "mult", 1))))
    return out


def cell_devices(inputs):
    """The devices of the three netlists named in unit_mismatch_inputs.tsv, keyed scope:inst."""
    devs = {}
    for scope, key, sub in (("unit", "gmcell", "gm_unit"), ("replica", "cmcell", "cm_replica"), ("finder", "env", None)):
        for inst, d in netlist_devices(inputs[key], sub, scope).items():
            devs[f"{scope}:{inst}"] = d
    return devs


# --- sensitivities --------------------------------------------------------------------------------
def read_sens(sens_dir):
    """Per bench source: {dv: (gm, dgm, ios, vcmg, dvcmg)}; the nominal row; the CM steps."""
    rows = read_rows(os.path.join(sens_dir, "unit_vt_sens.txt"))
    nom = rows[0]
    if nom["src"] != "nominal":
        raise SystemExit("unit_vt_sens.txt: the first row is not the nominal point")
    per, cm = {}, {}
    for r in rows[1:]:
        vals = tuple(float(r[k]) for k in ("gm", "dgm", "ios", "vcmg", "dvcmg"))
        if not all(math.isfinite(v) for v in vals):
            raise SystemExit(f"unit_vt_sens.txt: {r} not finite")
        if r["src"] == "vofs":
            cm[float(r["dv"])] = vals
        else:
            per.setdefault(r["src"], {})[float(r["dv"])] = vals
    return dict(gm0=float(nom["gm"]), ios0=float(nom["ios"]), vcmg0=float(nom["vcmg"])), per, cm


def cm_fit(cm):
    """gm(dcm) = a dcm + b dcm^2 (uA/V, dcm in mV) least squares through the nominal point, and the
    fit's largest residual (uA/V)."""
    x = np.array(sorted(cm)) * 1e3
    y = np.array([cm[k][1] for k in sorted(cm)])
    A = np.vstack([x, x * x]).T
    (a, b), *_ = np.linalg.lstsq(A, y, rcond=None)
    return a, b, float(np.max(np.abs(A @ np.array([a, b]) - y)))


def device_table(sens_dir, kit_avt, devs=None):
    """One row a device: sizes, sensitivities (per mV of threshold, dVt = -dv), sigma_Vt."""
    inputs = dict((r["name"], r["value"]) for r in read_tsv(os.path.join(sens_dir, "unit_mismatch_inputs.tsv")))
    if devs is None:
        devs = cell_devices(inputs)
    bench = read_tsv(os.path.join(sens_dir, "unit_devices.tsv"))
    nominal, per, cm = read_sens(sens_dir)
    gm0 = nominal["gm0"]
    dv = float(inputs["dv"])
    rows = []
    seen = set()
    for b in bench:
        key = f"{b['scope']}:{b['inst']}"
        if key not in devs:
            raise SystemExit(f"{key}: moved by the bench but not a device of the netlists")
        d = devs[key]
        for k in ("w", "l", "mult"):
            if abs(float(b[k]) - float(d[k])) > 1e-12:
                raise SystemExit(f"{key}: {k} {b[k]} in the bench copy, {d[k]} in the netlist")
        s = per.get(b["src"])
        if s is None or set(s) != {dv, -dv}:
            raise SystemExit(f"{key}: no +-{dv} V rows for {b['src']} in unit_vt_sens.txt")
        seen.add(key)
        gp, gm_ = s[dv], s[-dv]
        # per mV of threshold: a gate step +dv is a threshold step -dv
        step_mv = 2 * dv * 1e3
        dgm = -(gp[1] - gm_[1]) / step_mv                       # uA/V per mV
        dios = -(gp[2] - gm_[2]) / step_mv                      # uA per mV
        dvcm = -(gp[4] - gm_[4]) / step_mv                      # V per mV
        # below 1e-9 of gm (or 1e-6 uA of offset, 1 nV of CM ground) per mV is the solver's residue
        dgm, dios, dvcm = (0.0 if abs(v) < t else v for v, t in ((dgm, 1e-9 * gm0), (dios, 1e-6), (dvcm, 1e-9)))
        curv = abs(gp[1] + gm_[1]) / max(abs(gp[1] - gm_[1]), 1e-30)   # second-order part at the step
        area = d["w"] * d["l"] * d["mult"]
        sig = kit_avt[d["model"]] / math.sqrt(2 * area)          # one device: the pair figure / sqrt 2
        rows.append(dict(key=key, scope=d["scope"], name=d["name"], model=d["model"], w=d["w"], l=d["l"],
                         m=d["m"], mult=d["mult"], area=area,
                         s_gm=100 * dgm / gm0,                   # % per mV
                         s_vos=1e3 * dios / gm0,                 # mV per mV
                         s_vcm=1e3 * dvcm,                       # mV per mV
                         nonlin=curv, sigma_vt=sig, src=b["src"],
                         mpath=b["mpath"]))
    missing = sorted(set(devs) - seen)
    if missing:
        raise SystemExit(f"devices of the netlists the bench did not move: {', '.join(missing)}")
    return inputs, dict(gm0=gm0, ios0=nominal["ios0"], vcmg0=nominal["vcmg0"]), rows, cm


def budget(rows, cm, gm0):
    """Contributions (in %^2 of gm and mV^2 of offset) and the predicted figures."""
    for r in rows:
        r["sigma_gm"] = abs(r["s_gm"]) * r["sigma_vt"]          # %
        r["var_gm"] = r["sigma_gm"] ** 2
        r["var_vos"] = (r["s_vos"] * r["sigma_vt"]) ** 2
        r["var_vcm"] = (r["s_vcm"] * r["sigma_vt"]) ** 2
    a, b, fit_res = cm_fit(cm)
    var_cm = sum(r["var_vcm"] for r in rows)                   # mV^2 of CM ground
    var_curv = 100 ** 2 * 2 * (b / gm0) ** 2 * var_cm ** 2     # %^2
    var_lin = sum(r["var_gm"] for r in rows)
    total = var_lin + var_curv
    for r in rows:
        r["share"] = r["var_gm"] / total
    tot_vos = sum(r["var_vos"] for r in rows)
    for r in rows:
        r["share_vos"] = r["var_vos"] / tot_vos if tot_vos > 0 else 0.0
    by_scope = {s: sum(r["var_gm"] for r in rows if r["scope"] == s) for s in SCOPES}
    return dict(sigma_gm=math.sqrt(total), sigma_gm_lin=math.sqrt(var_lin), var_curv=var_curv,
                sigma_gm_unit=math.sqrt(by_scope["unit"]), var_scope=by_scope,
                sigma_vos=math.sqrt(tot_vos), sigma_cm=math.sqrt(var_cm), cm_a=a, cm_b=b, cm_fit_res=fit_res,
                mean_shift=100 * b * var_cm / gm0)


# --- Monte Carlo ----------------------------------------------------------------------------------
def read_mc(mc_dir):
    s = read_namevalue(os.path.join(mc_dir, "gm_mc_summary.tsv"))
    runs = read_tsv(os.path.join(mc_dir, "gm_mc.tsv"))
    vcmg = np.array([float(r["vcmg_V"]) for r in runs])
    return dict(dir=mc_dir, runs=int(s["runs"]), gm_sigma=float(s["gm_sigma_pct"]), gm_mean=float(s["gm_mean"]),
                vos_sigma=float(s["vos_sigma"]), vcmg_sigma=1e3 * vcmg.std(ddof=1),
                gm=np.array([float(r["gm_uA_V"]) for r in runs]))


def sampling_check(pred, sample, n, band=SIGMA_BAND):
    """Deviation of the prediction from a sample sigma of n draws, in the sample's standard errors."""
    se = 1.0 / math.sqrt(2 * (n - 1))
    z = (sample / pred - 1.0) / se
    return dict(ratio=pred / sample, se=se, z=z, ok=abs(z) <= band)


def draws_check(sens_dir, rows, cm, gm0, mc_check=None):
    """The model on the Monte Carlo's own draws (delvto of every device in every draw, less its
    nominal value): gm per draw predicted against simulated, and the kit convention (every drawn
    threshold over its sigma_Vt: RMS 1 per device type)."""
    nom = {r["device"]: float(r["delvto"]) for r in read_rows(os.path.join(sens_dir, "unit_mc_nominal_delvto.txt"))}
    draws = {}
    for r in read_rows(os.path.join(sens_dir, "unit_mc_delvto.txt")):
        draws.setdefault(int(r["run"]), {})[r["device"]] = (float(r["delvto"]) - nom[r["device"]]) * 1e3  # mV
    mc = read_rows(os.path.join(sens_dir, "unit_mc_draws.txt"))
    gm = np.array([float(r["gm"]) for r in mc])
    vcmg = np.array([float(r["vcmg"]) for r in mc])
    ios = np.array([float(r["ios"]) for r in mc])

    def bench_name(r):
        # v.xdut.vg_xm4 -> xdut.xm4; vg_xa1 -> xa1 (the names the draws bench writes)
        p = r["src"].split(".")
        return f"{p[1]}.{p[2][3:]}" if len(p) == 3 else r["src"][3:]

    names = [bench_name(r) for r in rows]
    n = len(gm)
    if sorted(draws) != list(range(n)) or any(set(draws[k]) != set(names) for k in draws):
        raise SystemExit("unit_mc_delvto.txt: draws and devices do not match the bench's devices")
    x = np.array([[draws[k][nm] for nm in names] for k in range(n)])             # mV
    s_gm = np.array([r["s_gm"] for r in rows]) * gm0 / 100                       # uA/V per mV
    s_vcm = np.array([r["s_vcm"] for r in rows])
    s_vos = np.array([r["s_vos"] for r in rows])
    a, b, _ = cm_fit(cm)
    dcm = x @ s_vcm
    pred = gm0 + x @ s_gm + b * dcm ** 2
    pred_lin = gm0 + x @ s_gm
    vos = 1e3 * ios / gm
    pred_vos = x @ s_vos
    conv = {}
    sig = np.array([r["sigma_vt"] for r in rows])
    for model in sorted({r["model"] for r in rows}):
        idx = [i for i, r in enumerate(rows) if r["model"] == model]
        z = (x[:, idx] / sig[idx]).ravel()
        conv[model] = (math.sqrt(float(np.mean(z ** 2))), z.size)
    out = dict(n=n, sd_mc=100 * gm.std(ddof=1) / gm.mean(), sd_pred=100 * pred.std(ddof=1) / pred.mean(),
               sd_pred_lin=100 * pred_lin.std(ddof=1) / pred_lin.mean(),
               corr=float(np.corrcoef(gm, pred)[0, 1]), rms_res=100 * float(np.sqrt(np.mean((gm - pred) ** 2))) / gm0,
               sd_vcm_mc=1e3 * vcmg.std(ddof=1), sd_vcm_pred=float(dcm.std(ddof=1)),
               sd_vos_mc=float(vos.std(ddof=1)), sd_vos_pred=float(pred_vos.std(ddof=1)),
               corr_vos=float(np.corrcoef(vos, pred_vos)[0, 1]), conv=conv)
    out["ok"] = abs(out["sd_pred"] / out["sd_mc"] - 1) <= DRAWS_TOL
    if mc_check is not None and mc_check["runs"] == n:
        out["identical_max"] = float(np.max(np.abs(mc_check["gm"] - gm)))
    return out


# --- what it takes --------------------------------------------------------------------------------
def families(rows):
    """The unit's devices grouped by finger (model, W, L): the sets a resize scales together."""
    fam = {}
    for r in rows:
        if r["scope"] != "unit":
            continue
        k = (r["model"], r["w"], r["l"])
        f = fam.setdefault(k, dict(model=r["model"], w=r["w"], l=r["l"], members=[], var=0.0, area=0.0))
        f["members"].append(r["name"])
        f["var"] += r["var_gm"]
        f["area"] += r["area"]
    return list(fam.values())


def least_area_plan(fams, target_pct, fixed_var=0.0):
    """Area factors a_f >= 1 of the families with the least total gate area for
    sum(v_f / a_f) + fixed_var <= target^2 (Lagrange: a_f = k sqrt(v_f / A_f)). None when the
    fixed part alone exceeds the target."""
    t2 = target_pct ** 2 - fixed_var
    if t2 <= 0:
        return None
    free = [f for f in fams if f["var"] > 0]
    fixed = []
    while True:
        room = t2 - sum(f["var"] for f in fixed)
        if room <= 0:
            return None
        k = sum(math.sqrt(f["var"] * f["area"]) for f in free) / room
        a = {id(f): k * math.sqrt(f["var"] / f["area"]) for f in free}
        low = [f for f in free if a[id(f)] < 1]
        if not low:
            break
        free = [f for f in free if a[id(f)] >= 1]
        fixed += low
    plan = []
    for f in fams:
        af = a.get(id(f), 1.0)
        plan.append(dict(f, factor=af, new_var=f["var"] / af, new_area=f["area"] * af,
                         new_w=f["w"] * math.sqrt(af), new_l=f["l"] * math.sqrt(af)))
    return plan


def single_family_factor(fams, fam, target_pct, fixed_var=0.0):
    """The area factor of one family alone that meets the target (None if the rest exceeds it)."""
    rest = sum(f["var"] for f in fams if f is not fam) + fixed_var
    room = target_pct ** 2 - rest
    return fam["var"] / room if room > 0 else None


# --- output ---------------------------------------------------------------------------------------
def g(x, p=4):
    return f"{x:.{p}g}"


def write_tsv(path, rows):
    cols = ["scope", "device", "model", "W_um", "L_um", "m", "mult", "area_um2", "dgm_dVt_pct_per_mV",
            "dvos_dVt_mV_per_mV", "dvcmg_dVt_mV_per_mV", "sigma_Vt_mV", "sigma_gm_pct", "share", "share_vos"]
    with open(path, "w") as f:
        f.write("\t".join(cols) + "\n")
        for r in rows:
            f.write("\t".join([r["scope"], r["name"], r["model"].replace("sky130_fd_pr__", ""), g(r["w"], 6),
                               g(r["l"], 6), str(r["m"]), str(r["mult"]), g(r["area"], 6), g(r["s_gm"], 6),
                               g(r["s_vos"], 6), g(r["s_vcm"], 6), g(r["sigma_vt"], 6), g(r["sigma_gm"], 6),
                               g(r["share"], 6), g(r["share_vos"], 6)]) + "\n")


def summary_rows(res, mcs, checks, dc, plan, target):
    out = [("gm0_uA_V", res["gm0"]), ("vrail_V", res["vrail"]),
           ("sigma_gm_pred_pct", res["sigma_gm"]), ("sigma_gm_pred_linear_pct", res["sigma_gm_lin"]),
           ("sigma_gm_pred_unit_only_pct", res["sigma_gm_unit"]), ("sigma_gm_pred_pairfig_pct", res["sigma_gm_pairfig"]),
           ("var_gm_unit_pct2", res["var_scope"]["unit"]), ("var_gm_replica_pct2", res["var_scope"]["replica"]),
           ("var_gm_finder_pct2", res["var_scope"]["finder"]), ("var_gm_cm_curvature_pct2", res["var_curv"]),
           ("sigma_vos_pred_mV", res["sigma_vos"]), ("sigma_vcmg_pred_mV", res["sigma_cm"]),
           ("gm_cm_slope_uA_V_per_mV", res["cm_a"]), ("gm_cm_curv_uA_V_per_mV2", res["cm_b"]),
           ("gm_mean_shift_pred_pct", res["mean_shift"])]
    for i, (mc, c) in enumerate(zip(mcs, checks)):
        t = f"mc{mc['runs']}"
        out += [(f"{t}_runs", mc["runs"]), (f"{t}_sigma_gm_pct", mc["gm_sigma"]), (f"{t}_sigma_vos_mV", mc["vos_sigma"]),
                (f"{t}_sigma_vcmg_mV", mc["vcmg_sigma"]), (f"{t}_pred_over_mc", c["ratio"]), (f"{t}_se", c["se"]),
                (f"{t}_z", c["z"]), (f"{t}_agrees", int(c["ok"]))]
    if dc:
        out += [("draws_n", dc["n"]), ("draws_sigma_mc_pct", dc["sd_mc"]), ("draws_sigma_pred_pct", dc["sd_pred"]),
                ("draws_sigma_pred_linear_pct", dc["sd_pred_lin"]), ("draws_corr", dc["corr"]),
                ("draws_rms_residual_pct", dc["rms_res"]), ("draws_agrees", int(dc["ok"]))]
        if "identical_max" in dc:
            out.append(("draws_identical_max_uA_V", dc["identical_max"]))
        for m, (rms, n) in dc["conv"].items():
            out.append((f"kit_draw_rms_{KIT_TYPES.get(m, m)}", rms))
    out.append(("target_pct", target))
    if plan:
        out.append(("plan_area_um2", sum(f["new_area"] for f in plan)))
        out.append(("unit_area_um2", sum(f["area"] for f in plan)))
    return out


def main(argv):
    args, out_dir, target, label = [], None, TARGET_PCT, ""
    it = iter(argv)
    for a in it:
        if a == "-o":
            out_dir = next(it)
        elif a == "-target":
            target = float(next(it))
        elif a == "-label":
            label = next(it)
        else:
            args.append(a)
    if len(args) < 3:
        raise SystemExit(__doc__.split("\n\n")[-1])
    sens_dir, kit_tsv, mc_dirs = args[0], args[1], args[2:]
    out_dir = out_dir or sens_dir
    os.makedirs(out_dir, exist_ok=True)
    res, rows, mcs, checks, dc = analyse(sens_dir, kit_tsv, mc_dirs)
    fams = families(rows)
    plan = least_area_plan(fams, target)
    rows_sorted = sorted(rows, key=lambda r: (-r["share"], r["scope"], r["name"]))
    write_tsv(os.path.join(out_dir, "unit_mc_budget.tsv"), rows_sorted)
    with open(os.path.join(out_dir, "unit_mc_summary.tsv"), "w") as f:
        f.write("name\tvalue\n")
        for k, v in summary_rows(res, mcs, checks, dc, plan, target):
            f.write(f"{k}\t{g(v, 6) if isinstance(v, float) else v}\n")
    write_md(os.path.join(out_dir, "unit_mc_budget.md"), label, res, rows_sorted, mcs, checks, dc, fams, plan, target)
    print(f"unit_mc_budget: predicted sigma_gm {res['sigma_gm']:.3g} % (unit's own {res['sigma_gm_unit']:.3g} %), "
          + ", ".join(f"MC {mc['runs']} draws {mc['gm_sigma']:.3g} % ({c['z']:+.2f} SE)" for mc, c in zip(mcs, checks)))
    # the verdicts are tests/budget/test_unit_mc.py's: here they are only reported
    return 0


def analyse(sens_dir, kit_tsv, mc_dirs, kit_avt=None, sigma_scale=1.0):
    """The whole analysis; KIT_AVT overrides the kit file (the test's planted coefficients);
    SIGMA_SCALE multiplies every sigma_Vt (the test's planted convention)."""
    avt = kit_avt if kit_avt is not None else read_kit(kit_tsv)
    inputs, nominal, rows, cm = device_table(sens_dir, avt)
    for r in rows:
        r["sigma_vt"] *= sigma_scale
    res = budget(rows, cm, nominal["gm0"])
    res.update(gm0=nominal["gm0"], vrail=float(inputs["vrail"]), inputs=inputs)
    # the same with the pair figure taken as one device's sigma (the convention the draws reject)
    res["sigma_gm_pairfig"] = math.sqrt(2 * (res["sigma_gm_lin"] ** 2) + 4 * res["var_curv"])
    mcs = [read_mc(d) for d in mc_dirs]
    checks = [sampling_check(res["sigma_gm"], mc["gm_sigma"], mc["runs"]) for mc in mcs]
    dc = None
    if os.path.exists(os.path.join(sens_dir, "unit_mc_delvto.txt")):
        dc = draws_check(sens_dir, rows, cm, nominal["gm0"], mcs[0] if mcs else None)
    return res, rows, mcs, checks, dc


def write_md(path, label, res, rows, mcs, checks, dc, fams, plan, target):
    inp = res["inputs"]
    L = [f"# Mismatch budget of one gm_unit{(': ' + label) if label else ''}", "",
         "Generated by analysis/budget_unit_mc.py from tcl/budget/unit_mismatch.tcl (benches/sky130/budget/"
         "unit_vt_sens.spice, unit_mc_draws.spice) and tcl/gm_mc.tcl runs; kit coefficients from kit_coeffs.tsv.",
         "",
         f"Cells: `{inp['gmcell']}`, `{inp['cmcell']}`, bench environment `{inp['env']}`; tt, 27 C, 1.80 V, "
         f"rail {res['vrail']:.5f} V (the cell's tt lock); gm per output at 1 MHz, (i(outp) - i(outn))/2 per vid: "
         f"{res['gm0']:.4g} uA/V nominal. Gate steps +-{float(inp['dv']) * 1e3:g} mV, one device at a time.",
         "",
         "Per device: sigma_Vt = Avt/sqrt(2 W L m) (Avt the kit's pair figure; W the finger, m = mult gates, the "
         "area the kit's draw sees), dgm/dVt per mV of threshold (a gate step +v is a threshold step -v), "
         "sigma_gm = |dgm/dVt| sigma_Vt, share = its part of the predicted sigma_gm^2.",
         "", "## Predicted against Monte Carlo", "",
         "| figure | predicted | " + " | ".join(f"MC {mc['runs']} draws" for mc in mcs) + " |",
         "|---|---|" + "---|" * len(mcs)]
    L.append(f"| sigma gm (%) | {res['sigma_gm']:.3g} | " + " | ".join(
        f"{mc['gm_sigma']:.3g} (pred/MC {c['ratio']:.3f}, {c['z']:+.2f} SE of {100 * c['se']:.1f} %: "
        f"{'agrees' if c['ok'] else 'DOES NOT agree'})" for mc, c in zip(mcs, checks)) + " |")
    L.append(f"| sigma offset (mV) | {res['sigma_vos']:.3g} | " + " | ".join(f"{mc['vos_sigma']:.3g}" for mc in mcs) + " |")
    L.append(f"| sigma CM ground (mV) | {res['sigma_cm']:.3g} | " + " | ".join(f"{mc['vcmg_sigma']:.3g}" for mc in mcs) + " |")
    L.append(f"| mean gm shift (%) | {res['mean_shift']:+.2g} | " + " | ".join(
        f"{100 * (mc['gm_mean'] / res['gm0'] - 1):+.2g}" for mc in mcs) + " |")
    pair = res.get("sigma_gm_pairfig")
    if pair:
        L += ["", f"Taking the pair figure for one device (sigma_Vt = Avt/sqrt(W L m), sqrt 2 too large) would predict "
              f"{pair:.3g} %: " + ", ".join(f"{sampling_check(pair, mc['gm_sigma'], mc['runs'])['z']:+.1f} SE off the "
                                        f"{mc['runs']}-draw Monte Carlo" for mc in mcs) + "."]
    L += ["", f"Agreement: the prediction within {SIGMA_BAND:g} standard errors of each sample sigma (a sigma from n draws "
          "has a standard error of sigma/sqrt(2(n-1)): 13 % at 30 draws, 4 % at 300).", ""]
    vs = res["var_scope"]
    tot = res["sigma_gm"] ** 2
    L += ["Where sigma_gm^2 comes from:", "",
          "| part | sigma^2 (%^2) | share |", "|---|---|---|",
          f"| the unit's own devices (per unit, independent) | {vs['unit']:.3g} | {vs['unit'] / tot:.1%} |",
          f"| its cm_replica | {vs['replica']:.3g} | {vs['replica'] / tot:.1%} |",
          f"| the bench's CM-ground finder, linear (through the CM ground) | {vs['finder']:.3g} | {vs['finder'] / tot:.1%} |",
          f"| gm's curvature in the CM ground, 2 b^2 sigma_cm^4 | {res['var_curv']:.3g} | {res['var_curv'] / tot:.1%} |",
          f"| total | {tot:.3g} | sigma {res['sigma_gm']:.3g} % |", "",
          f"gm against the CM ground (Vofs steps +-10, +-20 mV): {res['cm_a']:+.4g} uA/V per mV and "
          f"{res['cm_b']:+.4g} uA/V per mV^2 (fit residual {res['cm_fit_res']:.2g} uA/V): the finder's mismatch moves the CM "
          f"ground by {res['sigma_cm']:.3g} mV (sigma), and gm follows it. The CM ground is common to every unit that shares "
          "it, so that part is a common gm error of the ladder, not a per-unit one: the unit's own figure is "
          f"**{res['sigma_gm_unit']:.3g} %**.", ""]
    if dc:
        L += ["## On the Monte Carlo's own draws", "",
              f"The same model applied to the threshold each device drew in each of the {dc['n']} draws of the check Monte Carlo "
              "(delvto of every instance, less its tt value): no sampling error between the two columns.", "",
              "| figure | model on the draws | Monte Carlo |", "|---|---|---|",
              f"| sigma gm (%) | {dc['sd_pred']:.3g} (linear only {dc['sd_pred_lin']:.3g}) | {dc['sd_mc']:.3g} |",
              f"| correlation per draw | {dc['corr']:.4f} | |",
              f"| rms residual per draw (% of gm) | {dc['rms_res']:.2g} | |",
              f"| sigma CM ground (mV) | {dc['sd_vcm_pred']:.3g} | {dc['sd_vcm_mc']:.3g} |",
              f"| sigma offset (mV) | {dc['sd_vos_pred']:.3g} (correlation {dc['corr_vos']:.4f}) | {dc['sd_vos_mc']:.3g} |", ""]
        if "identical_max" in dc:
            L.append(f"The draws run's gm per draw equals the check Monte Carlo's within {dc['identical_max']:.2g} uA/V "
                     "(the same draws).")
        L.append("Kit convention: every drawn threshold over its sigma_Vt = Avt/sqrt(2 W L m), RMS per type (1 if the pair "
                 "figure over sqrt 2 is the single device's sigma; sqrt(1/2) = 0.71 if Avt/sqrt(W L m) were): "
                 + ", ".join(f"{KIT_TYPES.get(m, m)} {rms:.3f} ({n} draws)" for m, (rms, n) in dc["conv"].items()) + ".")
        L.append("")
    L += ["## Devices", "",
          "| scope | device | type | W um | L um | m | area um2 | dgm/dVt %/mV | dvos/dVt mV/mV | sigma_Vt mV | sigma_gm % | share | offset share |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['scope']} | {r['name']} | {KIT_TYPES.get(r['model'], r['model'])} | {r['w']:g} | {r['l']:g} | {r['mult']} | "
                 f"{r['area']:.4g} | {r['s_gm']:+.4f} | {r['s_vos']:+.4f} | {r['sigma_vt']:.3f} | {r['sigma_gm']:.3f} | "
                 f"{r['share']:.1%} | {r['share_vos']:.1%} |")
    nonlin = max(rows, key=lambda r: r["nonlin"] if r["sigma_gm"] > 0.05 else 0)
    L += ["", f"Linearity: the largest second-order part of a step among devices above 0.05 % is {nonlin['nonlin']:.1%} "
          f"({nonlin['name']}).", ""]
    L += [f"## What brings the unit to {target:g} %", "",
          "Families: the unit's devices drawn with the same finger (type, W, L), which a resize scales together (every "
          "mirror ratio and current density stays). Scaling a family's finger by sqrt(a) in W and in L keeps W/L, the "
          "current and gm/Id, so its sensitivities stay and its variance falls by a (Pelgrom), at a times its gate area "
          "and gate capacitance. The replica copies the cell's half and follows the same fingers (it adds no gm spread).", "",
          "| family (type W/L) | devices | area um2 | sigma^2 %^2 | share of the unit's |", "|---|---|---|---|---|"]
    vu = res["var_scope"]["unit"]
    for f in sorted(fams, key=lambda f: -f["var"]):
        L.append(f"| {KIT_TYPES.get(f['model'], f['model'])} {f['w']:g}/{f['l']:g} | {' '.join(f['members'])} | {f['area']:.4g} | "
                 f"{f['var']:.3g} | {f['var'] / vu:.1%} |")
    L.append("")
    if plan:
        L += [f"Least total gate area for the unit's own devices at {target:g} % (a_f = k sqrt(v_f/A_f), at least 1):", "",
              "| family | area factor a | finger W x L um (per gate, same gates) | area um2 | sigma^2 after %^2 |",
              "|---|---|---|---|---|"]
        for f in sorted(plan, key=lambda f: -f["factor"]):
            L.append(f"| {KIT_TYPES.get(f['model'], f['model'])} {f['w']:g}/{f['l']:g} | {f['factor']:.3g} | "
                     f"{f['new_w']:.3g} x {f['new_l']:.3g} | {f['area']:.4g} -> {f['new_area']:.4g} | {f['new_var']:.3g} |")
        L += ["", f"Gate area of the unit {sum(f['area'] for f in plan):.4g} -> {sum(f['new_area'] for f in plan):.4g} um2.", ""]
    big = max(fams, key=lambda f: f["var"])
    a1 = single_family_factor(fams, big, target)
    if a1:
        L.append(f"The largest family alone ({KIT_TYPES.get(big['model'], big['model'])} {big['w']:g}/{big['l']:g}: "
                 f"{' '.join(big['members'])}) would need {a1:.3g}x its area ({big['area']:.4g} -> {big['area'] * a1:.4g} um2).")
    else:
        L.append(f"The largest family alone cannot reach {target:g} %: the other families already exceed it.")
    fv = res["var_scope"]["finder"] + res["var_curv"] + res["var_scope"]["replica"]
    L.append(f"With the CM ground's part counted too ({fv:.3g} %^2, sigma {math.sqrt(fv):.3g} %), the bench figure "
             + (f"needs the CM-ground generator's devices enlarged as well: that part alone is above {target:g} %."
                if fv >= target ** 2 else f"leaves {target ** 2 - fv:.3g} %^2 for the unit's devices."))
    L.append("")
    with open(path, "w") as f:
        f.write("\n".join(L))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
