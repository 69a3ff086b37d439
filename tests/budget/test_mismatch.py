#!/usr/bin/env python3
"""Tests for the ladder's mismatch sensitivities and yield budget (analysis/budget_mismatch.py).

usage: test_mismatch.py MISMATCH_TSV WORK_DIR
  MISMATCH_TSV  the delivered table (make budget-mismatch; the -short form under make test)
  WORK_DIR      where the planted spec tables are written (generated, under build/)
Prints "PASS name" / "FAIL name: why"; exits 1 if any failed. Every check re-runs the analysis on
the draws, seed and grid the table was made with (read from it), against the delivered numbers:
  (a) the Monte Carlo at small sigma reproduces the delivered sensitivities (sigma of fc within
      10 % of sqrt(sum S_i^2 s_i^2) and of the two-branch prediction; draw by draw, the two-branch
      prediction within 10 % of the MC sigma rms), no draw jumping lobes;
  (b) each 99 % budget point gives >= 99 % and 20 % beyond it < 99 %;
  (c) planted wrong coefficients (CL's fc slope of the wrong sign, the common-gm slope x2) fail (a);
  (d) the limits are the spec table's rows fc, ripple, rej_2fc, and a planted copy of the table
      with another fc limit (or rej_2fc limit) changes the yield.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import budget_mismatch as B  # noqa: E402
import elliptic as E  # noqa: E402

SPEC = os.path.join(ROOT, "spec", "sky130.tsv")
LIN_TOL = 0.10          # item 4: sigma of fc within 10 %, draw-by-draw rms within 10 % of sigma
BEYOND = 1.2            # a point 20 % past the budget limit

results = []


def check(name, ok, why=""):
    results.append(bool(ok))
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")


def read_tsv(path):
    d = {}
    with open(path) as fh:
        for line in fh:
            if line.startswith("#") or not line.strip():
                continue
            n, v, _ = line.rstrip("\n").split("\t")
            d[n] = float(v)
    return d


def tag_value(tag):
    """'0p25' -> 0.0025 (the table's names carry sigmas in %)."""
    return float(tag.replace("p", ".")) / 100.0


def delivered_sens(t):
    """The sensitivity rows as the table delivers them (what the reproduction check holds)."""
    names = list(E.GM_NAMES) + list(B.CAP_NAMES) + ["gm_common"]
    return [dict(name=n, fc=t[f"S_fc_{n}"], fc_A0=t[f"S_fc_A0branch_{n}"], fc_A2=t[f"S_fc_A2branch_{n}"])
            for n in names]


def reproduces(lin):
    """The item-4 verdict and its reason."""
    r_rss = lin["sigma_rss"] / lin["sigma_mc"] - 1
    r_two = lin["sigma_two"] / lin["sigma_mc"] - 1
    ok = (lin["jumped"] == 0 and abs(r_rss) <= LIN_TOL and abs(r_two) <= LIN_TOL
          and lin["resid_two"] <= LIN_TOL)
    why = (f"MC sigma {lin['sigma_mc']:.4f} MHz, rss {lin['sigma_rss']:.4f} ({100 * r_rss:+.1f} %), "
           f"two-branch {lin['sigma_two']:.4f} ({100 * r_two:+.1f} %), draw-by-draw residual "
           f"{lin['resid_two']:.3f} of sigma, {lin['jumped']} jumped")
    return ok, why


def planted_spec(work, name, row, limit):
    """A copy of the spec table with one row's limit replaced (derived by command from the table)."""
    out = os.path.join(work, name)
    with open(SPEC) as src, open(out, "w") as dst:
        head = src.readline()
        dst.write(head)
        col = head.rstrip("\n").split("\t").index("limit")
        for line in src:
            c = line.rstrip("\n").split("\t")
            if c[0] == row:
                c[col] = limit
                line = "\t".join(c) + "\n"
            dst.write(line)
    return out


def main(tsv_path, work):
    os.makedirs(work, exist_ok=True)
    t = read_tsv(tsv_path)
    draws, seed, step = int(t["mc_draws"]), int(t["mc_seed"]), t["grid_step"] * 1e6
    print(f"# {tsv_path}: {draws} draws, seed {seed}, grid {step / 1e6:g} MHz")

    dev = B.model_check()
    check("batch_ladder_equals_elliptic", dev < 1e-9, f"{dev:.2e} dB from elliptic.gmc_db / lossy_ladder")

    # -- delivered sensitivities: recomputed, and the exact ones where the ladder gives them
    sens, nom = B.sensitivities(step)
    bad = []
    for r in sens:
        for key, col in (("fc", "S_fc_"), ("ripple", "S_ripple_"), ("rej", "S_rej_2fc_"),
                         ("fc_A0", "S_fc_A0branch_"), ("fc_A2", "S_fc_A2branch_")):
            v = t[col + r["name"]]
            if abs(v - r[key]) > 1e-6 + 1e-6 * abs(r[key]):
                bad.append(f"{col}{r['name']} tsv {v:.6g} vs {r[key]:.6g}")
    check("tsv_sensitivities_recomputed", not bad, "; ".join(bad[:4]))
    fc0 = t["nominal_fc"]
    check("common_gm_scales_fc", abs(t["S_fc_gm_common"] - fc0 / 100) < 1e-3 * fc0 / 100
          and abs(t["S_fc_C_common"] + fc0 / 100) < 2e-3 * fc0 / 100 and t["S_ripple_gm_common"] < 1e-4,
          f"S_fc gm_common {t['S_fc_gm_common']:.5f}, C_common {t['S_fc_C_common']:.5f} MHz/% "
          f"(fc = gm/C: {fc0 / 100:.5f}); ripple {t['S_ripple_gm_common']:.2e} dB/%")
    zero = max(abs(t[f"S_{k}_gi"]) for k in ("fc", "ripple", "rej_2fc"))
    check("input_gm_scales_passband_only", zero < 1e-6, f"largest gi sensitivity {zero:.2e}")
    half = max(abs(t[f"S_fc_{c}_half"] - t[f"S_fc_{c}"] / 2) for c in B.CAP_NAMES)
    check("capacitor_half_is_half", half < 2e-3, f"largest |S_half - S/2| {half:.2e} MHz/%")

    # -- (a) item 4: the MC at small sigma reproduces the delivered sensitivities
    small = dict(s_u=t["lincheck_s_u"] / 100, s_c=t["lincheck_s_c"] / 100, s_cap=t["lincheck_s_cap"] / 100)
    nom_t = dict(fc=fc0, fc_A0=t["nominal_fc_A0branch"], fc_A2=t["nominal_fc_A2branch"])
    got = delivered_sens(t)
    lin = B.linearity_check(got, nom_t, draws=draws, seed=seed, step=step, **small)
    ok, why = reproduces(lin)
    check("mc_reproduces_sensitivities", ok, why)
    print(f"# {why}")
    check("tsv_lincheck_recomputed", abs(lin["sigma_mc"] - t["lincheck_sigma_mc"]) < 1e-6,
          f"MC sigma {lin['sigma_mc']:.6f} vs tsv {t['lincheck_sigma_mc']:.6f}")

    # -- (c) planted wrong coefficients must fail the same check
    plants = {
        "CL_sign_flipped": lambda r: {k: -r[k] for k in ("fc", "fc_A0", "fc_A2")} if r["name"] == "CL" else {},
        "gm_common_doubled": lambda r: {k: 2 * r[k] for k in ("fc", "fc_A0", "fc_A2")}
        if r["name"] == "gm_common" else {},
        "gt1_doubled": lambda r: {k: 2 * r[k] for k in ("fc", "fc_A0", "fc_A2")} if r["name"] == "gt1" else {},
    }
    for pname, change in plants.items():
        wrong = [dict(r, **change(r)) for r in got]
        bad_lin = B.linearity_check(wrong, nom_t, draws=draws, seed=seed, step=step, **small)
        ok_p, why_p = reproduces(bad_lin)
        check(f"planted_{pname}_fails_reproduction", not ok_p, f"a wrong coefficient passed: {why_p}")
        print(f"# planted {pname}: {why_p}")

    # -- (b) the 99 % budget, each side of the limit
    spec = B.read_spec(SPEC)
    for name in sorted(n for n in t if n.startswith("budget_s_c_max_")):
        m = re.fullmatch(r"budget_s_c_max_su([0-9p]+)_scap([0-9p]+)", name)
        s_u, s_cap, s_c = tag_value(m.group(1)), tag_value(m.group(2)), t[name] / 100
        y = lambda sc: B.yield_of(s_u, sc, s_cap, draws=draws, seed=seed, spec=spec, step=step)["all"]
        if s_c > 0:
            at, beyond = y(s_c), y(BEYOND * s_c)
            check(f"budget_{name[15:]}_each_side", at >= B.YIELD_TARGET and beyond < B.YIELD_TARGET,
                  f"s_c {100 * s_c:.3f} %: yield {100 * at:.2f} %, at {BEYOND:g}x {100 * beyond:.2f} %")
        else:
            at = y(0.0)
            check(f"budget_{name[15:]}_none", at < B.YIELD_TARGET,
                  f"table says no common error fits, yet s_c = 0 gives {100 * at:.2f} %")
    for name in sorted(n for n in t if n.startswith("budget_s_u_max_sc0_scap")):
        s_cap, s_u = tag_value(name.rsplit("scap", 1)[1]), t[name] / 100
        y = lambda su: B.yield_of(su, 0.0, s_cap, draws=draws, seed=seed, spec=spec, step=step)["all"]
        at, beyond = y(s_u), y(BEYOND * s_u)
        check(f"budget_{name[7:]}_each_side", at >= B.YIELD_TARGET and beyond < B.YIELD_TARGET,
              f"s_u {100 * s_u:.3f} %: yield {100 * at:.2f} %, at {BEYOND:g}x {100 * beyond:.2f} %")

    # -- the architecture parameters of yield_of: G (input units) only scales the passband, N units
    #    per transconductor divide the per-unit sigma by sqrt(N) and leave the ladder as it is
    spec_pt = dict(s_c=0.005, s_cap=0.002, draws=draws, seed=seed, spec=spec, step=step)
    y1 = B.yield_of(0.01, **spec_pt)
    yg = B.yield_of(0.01, G=4, **spec_pt)
    check("input_units_G_leave_yield", yg == y1, f"G=1 {y1}, G=4 {yg}")
    yn = B.yield_of(0.02, N=4, **spec_pt)
    check("N_units_divide_unit_sigma", all(abs(yn[k] - y1[k]) <= 1.0 / draws for k in y1),
          f"s_u 2 % at N=4 {yn}, s_u 1 % at N=1 {y1}")

    # -- (d) the limits come from the spec table, nowhere else
    rows = {}
    with open(SPEC) as fh:
        head = fh.readline().rstrip("\n").split("\t")
        for line in fh:
            c = line.rstrip("\n").split("\t")
            rows[c[0]] = dict(zip(head, c))
    lo, hi = rows["fc"]["limit"].split("..")
    table = dict(fc_min=float(lo), fc_max=float(hi), ripple_max=float(rows["ripple"]["limit"]),
                 rej_min=float(rows["rej_2fc"]["limit"]))
    diff = [k for k, v in table.items() if t[f"spec_{k}"] != v or spec[k] != v]
    check("limits_are_the_spec_rows", not diff,
          ", ".join(f"{k}: table {table[k]}, tsv {t[f'spec_{k}']}, read {spec[k]}" for k in diff))
    point = dict(s_u=0.01, s_c=0.005, s_cap=0.002)
    base = B.yield_of(draws=draws, seed=seed, spec=SPEC, step=step, **point)
    fc_tight = planted_spec(work, "sky130_fc_39_41.tsv", "fc", "39..41")
    y_fc = B.yield_of(draws=draws, seed=seed, spec=fc_tight, step=step, **point)
    check("planted_fc_limit_changes_yield", y_fc["fc"] < base["fc"] and y_fc["ripple"] == base["ripple"],
          f"fc 38..42: {100 * base['fc']:.2f} %, planted 39..41: {100 * y_fc['fc']:.2f} %")
    rej_high = planted_spec(work, "sky130_rej_45.tsv", "rej_2fc", "45")
    y_rej = B.yield_of(draws=draws, seed=seed, spec=rej_high, step=step, **point)
    check("planted_rej_limit_changes_yield", y_rej["rej_2fc"] < base["rej_2fc"],
          f"rej >= 25: {100 * base['rej_2fc']:.2f} %, planted >= 45: {100 * y_rej['rej_2fc']:.2f} %")
    no_rej = os.path.join(work, "sky130_no_rej.tsv")
    with open(SPEC) as src, open(no_rej, "w") as dst:
        dst.writelines(line for line in src if not line.startswith("rej_2fc\t"))
    try:
        B.read_spec(no_rej)
        refused = False
    except SystemExit:
        refused = True
    check("spec_without_rej_row_refused", refused, "read_spec accepted a table without rej_2fc")

    n_fail = results.count(False)
    print(f"{len(results) - n_fail} passed, {n_fail} failed")
    return 1 if n_fail else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
