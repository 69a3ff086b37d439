#!/usr/bin/env python3
"""Checks of the unit's mismatch budget (analysis/budget_unit_mc.py on tcl/budget/unit_mismatch.tcl
and tcl/gm_mc.tcl runs). Prints "PASS name" / "FAIL name: why"; exits 1 if any failed.

Per case (SENS_DIR: the driver's folder; MC_DIRS: gm_mc.tcl folders of the same cells and rail,
the first the 30-draw check):
  <case>_devices        every kit device of the three netlists was moved by the bench, and nothing else
  <case>_mc<n>          predicted sigma_gm within 2 standard errors of the n-draw Monte Carlo's sample
                        sigma (sigma/sqrt(2(n-1)): 13 % at 30 draws)
  <case>_draws          the model on the Monte Carlo's own draws (every device's drawn delvto):
                        sigma within 10 % of the simulated one, correlation per draw >= 0.99
  <case>_identical      the draws run's gm per draw equals the check Monte Carlo's (the same draws)
  <case>_kit_convention every drawn threshold over Avt/sqrt(2 W L m): RMS within 3 standard errors of 1
  <case>_tables_current unit_mc_budget.tsv and unit_mc_summary.tsv are what the analysis gives today
Planted faults, each must make its check fail:
  <case>_planted_avt_x2       every Avt doubled: the 30-draw comparison
  <case>_planted_pairfig      the pair figure taken as one device's sigma (x sqrt 2): the comparison with
                              the largest Monte Carlo given (needs 300 draws to be seen: at 30 it is
                              1.6 standard errors off and is only reported)
  <case>_planted_lost_device  a device dropped from the bench's list: the devices check
  <case>_planted_sens         the two largest sensitivities set to zero: the draws check

usage: test_unit_mc.py KIT_TSV SENS_DIR MC_DIR[,MC_DIR...] [SENS_DIR MC_DIR[,...] ...]
"""
import contextlib
import copy
import io
import math
import os
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import budget_unit_mc as bu  # noqa: E402

results = []


def check(name, ok, why=""):
    results.append(bool(ok))
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")


def run(fn, *a, **k):
    """fn's result, or the message it stopped with (SystemExit) as a string."""
    try:
        return fn(*a, **k)
    except SystemExit as e:
        return str(e)


def sampling_ok(res, mc):
    c = bu.sampling_check(res["sigma_gm"], mc["gm_sigma"], mc["runs"])
    return c["ok"], (f"predicted {res['sigma_gm']:.3g} %, Monte Carlo {mc['gm_sigma']:.3g} % over {mc['runs']} draws: "
                     f"{c['z']:+.2f} SE (band {bu.SIGMA_BAND:g})")


def draws_ok(dc):
    ok = dc["ok"] and dc["corr"] >= 0.99
    return ok, (f"model on the draws {dc['sd_pred']:.3g} % against {dc['sd_mc']:.3g} % "
                f"(tolerance {bu.DRAWS_TOL:.0%}), correlation {dc['corr']:.4f}")


def table_rows(path):
    with open(path) as f:
        return [ln.rstrip("\n") for ln in f if ln.strip()]


def case(tag, kit_tsv, sens_dir, mc_dirs, scratch):
    out = run(bu.analyse, sens_dir, kit_tsv, mc_dirs)
    check(f"{tag}_devices", not isinstance(out, str), out)
    if isinstance(out, str):
        return
    res, rows, mcs, checks, dc = out
    for mc in mcs:
        ok, why = sampling_ok(res, mc)
        check(f"{tag}_mc{mc['runs']}", ok, why)
    if dc is None:
        check(f"{tag}_draws", False, f"no Monte Carlo draws in {sens_dir} (unit_mc_delvto.txt)")
    else:
        ok, why = draws_ok(dc)
        check(f"{tag}_draws", ok, why)
        check(f"{tag}_identical", dc.get("identical_max", 1e9) < 1e-3,
              f"gm per draw differs from {mc_dirs[0]} by up to {dc.get('identical_max', 'n/a')} uA/V "
              "(or the draw counts differ)")
        bad = []
        for model, (rms, n) in dc["conv"].items():
            se = 1 / math.sqrt(2 * n)
            if abs(rms - 1) > 3 * se:
                bad.append(f"{model} RMS {rms:.3f} over {n} draws (SE {se:.3f})")
        check(f"{tag}_kit_convention", not bad and dc["conv"], "; ".join(bad) or "no draws")

    # the written tables are today's analysis of these inputs (the analysis run into a scratch folder)
    fresh = os.path.join(scratch, "fresh")
    os.makedirs(fresh, exist_ok=True)
    args = [sens_dir, kit_tsv] + mc_dirs + ["-o", fresh]
    with contextlib.redirect_stdout(io.StringIO()):
        run(bu.main, args)
    stale = [f for f in ("unit_mc_budget.tsv", "unit_mc_summary.tsv")
             if not os.path.exists(os.path.join(sens_dir, f))
             or table_rows(os.path.join(sens_dir, f)) != table_rows(os.path.join(fresh, f))]
    check(f"{tag}_tables_current", not stale, f"{', '.join(stale)} in {sens_dir} differ from the analysis of its inputs "
          "(rerun analysis/budget_unit_mc.py)")

    # --- planted faults: each must make its check fail
    kit = bu.read_kit(kit_tsv)
    res2, _, mcs2, _, _ = bu.analyse(sens_dir, kit_tsv, mc_dirs, kit_avt={k: 2 * v for k, v in kit.items()})
    ok, why = sampling_ok(res2, mcs2[0])
    check(f"{tag}_planted_avt_x2", not ok, f"Avt x2 not seen: {why}")

    big = max(mcs, key=lambda m: m["runs"])
    res3, _, _, _, _ = bu.analyse(sens_dir, kit_tsv, mc_dirs, sigma_scale=math.sqrt(2))
    ok, why = sampling_ok(res3, big)
    if big["runs"] >= 300:
        check(f"{tag}_planted_pairfig", not ok, f"the pair figure as one device's sigma not seen: {why}")
    else:
        print(f"INFO {tag}_planted_pairfig: {why} (needs a 300-draw Monte Carlo to be held)")

    lost = os.path.join(scratch, "lost_device")
    shutil.rmtree(lost, ignore_errors=True)
    os.makedirs(lost)
    for f in ("unit_vt_sens.txt", "unit_devices.tsv", "unit_mismatch_inputs.tsv"):
        shutil.copy(os.path.join(sens_dir, f), lost)
    devs = os.path.join(lost, "unit_devices.tsv")
    lines = table_rows(devs)
    drop = next(i for i, ln in enumerate(lines) if ln.startswith("unit\t"))
    with open(devs, "w") as f:
        f.write("\n".join(lines[:drop] + lines[drop + 1:]) + "\n")
    out = run(bu.analyse, lost, kit_tsv, mc_dirs)
    check(f"{tag}_planted_lost_device", isinstance(out, str),
          f"{lines[drop].split()[1]} dropped from the bench's list and not seen")

    if dc is not None:
        rows4 = copy.deepcopy(rows)
        for r in sorted(rows4, key=lambda r: -abs(r["s_gm"]))[:2]:
            r["s_gm"] = 0.0
        _, _, _, cm = bu.device_table(sens_dir, kit)
        dc4 = bu.draws_check(sens_dir, rows4, cm, res["gm0"], mcs[0])
        ok, why = draws_ok(dc4)
        check(f"{tag}_planted_sens", not ok, f"two sensitivities zeroed and not seen: {why}")


def main(argv):
    if len(argv) < 3 or len(argv) % 2 != 1:
        print(__doc__.split("usage: ")[-1].strip())
        return 2
    kit_tsv = argv[0]
    for i in range(1, len(argv), 2):
        sens_dir, mcs = argv[i], argv[i + 1].split(",")
        tag = os.path.basename(os.path.normpath(sens_dir))
        if tag == "sens":
            tag = os.path.basename(os.path.dirname(os.path.normpath(sens_dir)))
        scratch = os.path.join(ROOT, "build", "tests", "budget_unit_mc", tag)
        os.makedirs(scratch, exist_ok=True)
        case(tag, kit_tsv, sens_dir, mcs, scratch)
    n_fail = results.count(False)
    print(f"{len(results) - n_fail} passed, {n_fail} failed")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
