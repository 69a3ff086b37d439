"""Checks of the architecture point (analysis/budget_point.py). Prints "PASS name" / "FAIL name: why";
exits 1 if any failed.

The point's transistor runs are the main job's (make budget-point: five corners, 30 Monte Carlo
draws, the corners outside the range). make test holds them through the committed case
(tests/cases/budget_point.tsv, written by budget_point.py --case) and a live short run of the
unit at tt_27_1v80:
  - every predicted row is recomputed here from the case's measured figures, independently of the
    script (the worst corner of each row, the noise formula with the corner's xi, the wired gm -3 dB
    times the extraction calibration, the yield of the ladder Monte Carlo), and each row's verdict
    is the spec table's limit applied to it;
  - planted cases: the current at the worst corner just past and just inside its limit, the wired
    gm -3 dB just past and just inside the budget's 1.15 GHz, the transistor ladder's noise figure
    doubled, another G: the script's verdicts and figures must follow each of them (a figure typed
    into the script would not);
  - the live run of the point's unit (lock, current, gm -3 dB bare and wired) against the case;
  - the case is not stale (its sources unchanged since it was written).

usage: test_point.py CASE_TSV WORKDIR [LIVE_CORNER_DIR]
"""
import math
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import budget_noise as bn  # noqa: E402
import budget_point as bp  # noqa: E402
import study_case  # noqa: E402

results = []


def check(name, ok, why=""):
    results.append(ok)
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")


LIVE_TOL = dict(vl_lock=0.003, i_unit=0.01, gm_f3db=0.03)   # short form (coarser lock and AC grid) vs full


def run_point(work, point_tsv, tag):
    out_tsv, out_md = os.path.join(work, f"{tag}.tsv"), os.path.join(work, f"{tag}.md")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "budget_point.py"), point_tsv,
                        work, out_tsv, out_md, "-short"], capture_output=True, text=True)
    if r.returncode != 0:
        return None, r.stdout + r.stderr
    rows = {}
    with open(out_tsv) as f:
        f.readline()
        for line in f:
            c = line.rstrip("\n").split("\t")
            rows[c[0]] = dict(pred=float(c[1]), met=c[4])
    if "noise" not in rows:
        return None, "no noise row in " + out_tsv
    return rows, ""


def set_value(path, name, value):
    lines = open(path).read().splitlines()
    out = [f"{name} {value}" if ln.split()[:1] == [name] else ln for ln in lines]
    open(path, "w").write("\n".join(out) + "\n")


def set_tsv(path, name, value):
    lines = open(path).read().splitlines()
    out = []
    for ln in lines:
        c = ln.split("\t")
        if c[0] == name:
            c[1] = f"{value}"
        out.append("\t".join(c))
    open(path, "w").write("\n".join(out) + "\n")


def write_point(src, dst, changes):
    lines = open(src).read().splitlines()
    out = []
    for ln in lines:
        c = ln.split("\t")
        if c[0] in changes:
            c[1] = str(changes[c[0]])
        out.append("\t".join(c))
    open(dst, "w").write("\n".join(out) + "\n")


def main(case, work, live=None):
    point_tsv = os.path.join(ROOT, "analysis", "budget_point.tsv")
    p = bp.read_point(point_tsv)
    spec = bp.read_spec()
    base = os.path.join(work, "case")
    shutil.rmtree(base, ignore_errors=True)
    bp.case_expand([case, base])
    u = bp.unit_figures(os.path.join(base, "point"), p["corners"])
    rows, err = run_point(base, point_tsv, "budget")
    check("point_script_runs_on_the_case", rows is not None, err)
    if rows is None:
        return 1

    # every row recomputed here
    i_max = max(f["i_unit"] for f in u.values())
    check("i_unit_is_the_worst_corner", abs(rows["i_unit"]["pred"] - i_max) < 1e-3 * i_max,
          f"{rows['i_unit']['pred']} against {i_max}")
    check("i_unit_verdict_from_the_table", rows["i_unit"]["met"] == str(int(i_max <= bp.limit(spec, "i_unit"))),
          f"met {rows['i_unit']['met']}, {i_max} against {bp.limit(spec, 'i_unit')}")
    # the extraction calibration: a lumped wiring model is optimistic against the extracted layout
    # (today's cell: 0.730 against 0.709 GHz), so the factor lies below 1, and not far below
    check("wiring_calibration_below_one", 0.9 <= bp.CAL_WIRED < 1.0, f"CAL_WIRED {bp.CAL_WIRED}")
    f_min = min(f["f3db_wired"] for f in u.values()) * bp.CAL_WIRED
    check("gm_f3db_is_the_worst_wired_corner", abs(rows["gm_f3db"]["pred"] - f_min) < 1e-4,
          f"{rows['gm_f3db']['pred']} against {f_min}")
    fit = os.path.join(base, "noise", "noise_fit.tsv")
    ratio = bp.tsv_value(fit, "meas_G4") / bp.tsv_value(fit, "pred_G4")
    worst = 0.0
    for f in u.values():
        xi = bn.xi_band(f["vn"]["vn_unit"] * 1e-9, f["vn"]["vn_unit_1m"] * 1e-9)
        worst = max(worst, math.sqrt(xi ** 2 / p["N"] * (bn.A / p["G"] + bn.B / p["G"] ** 2)) * 1e6 * ratio)
    check("noise_recomputed_from_the_formula", abs(rows["noise"]["pred"] - worst) < 1e-3 * worst,
          f"{rows['noise']['pred']} against {worst}")
    c_min = min(f["cmrr"] for f in u.values())
    check("cmrr_is_the_worst_corner", abs(rows["cmrr"]["pred"] - c_min) < 1e-3, f"{rows['cmrr']['pred']} against {c_min}")

    # the point's own verdicts, row by row (a row the point misses fails here and stands in
    # tests/known_open.tsv with its figure: the budget names it, nothing hides it)
    for rid in ("noise", "i_unit", "gm_f3db", "hd3", "cmrr", "cm_err", "vl_lock", "area", "fc_mc"):
        r = rows.get(rid)
        check(f"point_row_{rid}", r is not None and r["met"] == "1",
              "no such row" if r is None else f"predicted {r['pred']:.4g}, not met (build/budget/budget.md)")

    # planted: the current just past / just inside its limit at the worst corner
    lim = bp.limit(spec, "i_unit")
    c_i = max(u, key=lambda c: u[c]["i_unit"])
    for tag, val, met in (("past", lim * 1.001, "0"), ("inside", lim * 0.999, "1")):
        w = os.path.join(work, f"i_unit_{tag}")
        shutil.rmtree(w, ignore_errors=True)
        shutil.copytree(base, w)
        for c in p["corners"]:   # every other corner well inside, the worst one at the edge
            set_value(os.path.join(w, "point", c, "gm_iunit.tsv"), "i_unit", val if c == c_i else lim * 0.9)
        r, err = run_point(w, point_tsv, "budget")
        check(f"planted_i_unit_just_{tag}", r is not None and r["i_unit"]["met"] == met
              and abs(r["i_unit"]["pred"] - val) < 1e-3, f"{err or r['i_unit']}")
    # planted: the wired gm -3 dB at one corner just past / just inside the budget's 1.15 GHz
    c_f = p["corners"][1]
    for tag, val, met in (("past", bp.F3DB_MODEL_MIN / bp.CAL_WIRED * 0.999, "0"),
                          ("inside", bp.F3DB_MODEL_MIN / bp.CAL_WIRED * 1.001, "1")):
        w = os.path.join(work, f"f3db_{tag}")
        shutil.rmtree(w, ignore_errors=True)
        shutil.copytree(base, w)
        for c in p["corners"]:
            set_value(os.path.join(w, "point", c, "wired", "gm_ac.tsv"), "gm_f3db", val if c == c_f else 2.0)
        r, err = run_point(w, point_tsv, "budget")
        check(f"planted_gm_f3db_one_corner_just_{tag}", r is not None and r["gm_f3db"]["met"] == met,
              f"{err or r['gm_f3db']}")
    # planted: the transistor ladder's noise doubled, and another G: the noise row follows
    w = os.path.join(work, "noise_x2")
    shutil.rmtree(w, ignore_errors=True)
    shutil.copytree(base, w)
    set_tsv(os.path.join(w, "noise", "noise_fit.tsv"), "meas_G4", 2 * bp.tsv_value(fit, "meas_G4"))
    r, err = run_point(w, point_tsv, "budget")
    check("planted_ladder_noise_x2_doubles_the_row", r is not None and abs(r["noise"]["pred"] / rows["noise"]["pred"] - 2) < 1e-3,
          f"{err or r['noise']} against {rows['noise']}")
    g2 = max(1, p["G"] // 2)
    pt = os.path.join(work, "point_g.tsv")
    write_point(point_tsv, pt, {"G": g2})
    r, err = run_point(base, pt, "budget_g")
    want = rows["noise"]["pred"] * math.sqrt((bn.A / g2 + bn.B / g2 ** 2) / (bn.A / p["G"] + bn.B / p["G"] ** 2))
    check(f"planted_G_{g2}_moves_the_noise_by_the_formula", r is not None and abs(r["noise"]["pred"] / want - 1) < 1e-3,
          f"{err or r['noise']} against {want:.1f}")

    # the live short run of the unit at tt against the case
    if live:
        ok, why = True, []
        for f, k, path in (("vl_lock", "vl_lock", "gm_lock.tsv"), ("i_unit", "i_unit", "gm_iunit.tsv"),
                           ("gm_f3db", "gm_f3db", "gm_ac.tsv"), ("gm_f3db", "gm_f3db", "wired/gm_ac.tsv")):
            lv = bp.name_value(os.path.join(live, path), [k])[k]
            cv = bp.name_value(os.path.join(base, "point", "tt_27_1v80", path), [k])[k]
            rel = abs(lv - cv) / abs(cv)
            tol = LIVE_TOL[f] if f != "vl_lock" else LIVE_TOL[f] / cv
            if rel > tol:
                ok = False
            why.append(f"{path}:{k} live {lv:.5g} case {cv:.5g}")
        check("live_tt_unit_matches_the_case", ok, "; ".join(why))
    if study_case.is_case(case):
        stale = study_case.stale_sources(case)
        check("case_current_budget_point.tsv", not stale, f"sources changed since it was written: {stale} (make budget-point-case)")
    return 0 if all(results) else 1


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
