#!/usr/bin/env python3
"""Checks of the measured kit mismatch coefficients (analysis/budget_kit.py, tcl/budget/kit_mismatch.tcl).
Prints "PASS name" / "FAIL name: why"; exits 1 if any failed.

On the committed case (tests/cases/budget_kit.tsv, written by make budget-kit-case):
  fit_*            the Pelgrom fit recomputed from the case's raw sigmas equals its coefficients
  live_*           a live short run (the case's live sizes, its draw count, the same seeds, through the
                   driver and the shared runner) repeats the case's sigmas of those first draws exactly
  pelgrom_*        sigma(dVt) x sqrt(WL) holds across each device's sizes (each size within its own
                   standard errors of the fit), over a range of areas
  planted_*        the checks above, each fed a planted fault in a copy of the case under LIVE_DIR
                   (Avt x2, one size's sigma x1.5, a live sigma changed, a source digest changed),
                   must fail on it
  case_current     the case's sources (bench, driver) are those of the tree
With COEFFS_TSV (make budget-kit's kit_coeffs.tsv): its mismatch rows equal the case's.

usage: test_kit.py CASE_TSV LIVE_DIR [COEFFS_TSV]
"""
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import budget_kit as bk  # noqa: E402
import study_case  # noqa: E402

DRIVER = os.path.join(ROOT, "tcl", "budget", "kit_mismatch.tcl")
results = []


def check(name, ok, why=""):
    results.append(bool(ok))
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")


def fit_errors(case_path):
    """Coefficients of the case that differ from the fit of its own raw sigmas (or are missing)."""
    sizes, coeffs = bk.read_case(case_path)
    fits = bk.mismatch_fit(sizes)
    have = {c["name"]: c["value"] for c in coeffs}
    errs = []
    for d in bk.DEVICES:
        for key, name in (("avt", f"avt_{d}"), ("abeta", f"abeta_{d}")):
            want = bk.fmt(fits[d][key])
            if have.get(name) != want:
                errs.append(f"{name} {have.get(name)} != fit {want}")
    return errs


def pelgrom_errors(case_path):
    """Devices whose sigma(dVt) does not follow A/sqrt(WL) across their sizes (a size more than
    PELGROM_Z of its own standard errors off the fit), or whose sizes span too small an area range
    for the law to be tested."""
    sizes, _ = bk.read_case(case_path)
    errs = []
    for d in bk.DEVICES:
        ss = [s for s in sizes if s["device"] == d]
        wl = [float(s["wl_um2"]) for s in ss]
        if len(ss) < 2 or max(wl) / min(wl) < 3:
            errs.append(f"{d}: {len(ss)} sizes, area range {max(wl) / min(wl):.2g}x (need 2 sizes over 3x)")
            continue
        a, ratio, z = bk.fit_pelgrom([float(s["sigma_dvt_mV"]) for s in ss], wl, [int(s["n_pairs"]) for s in ss])
        bad = [f"{s['tag']} sigma/fit {r:.3f} ({zz:+.1f} SE)" for s, r, zz in zip(ss, ratio, z) if abs(zz) > bk.PELGROM_Z]
        if bad:
            errs.append(f"{d} (Avt {a:.4g}): " + ", ".join(bad))
    return errs


def live_errors(case_path, runs_tsv):
    """Live sizes whose sigmas over the live run differ from the case's (as printed), or are missing."""
    sizes, _ = bk.read_case(case_path)
    live = {s["tag"]: s for s in sizes if s["live"] == "yes"}
    runs = {r["tag"]: r for r in bk.read_table(runs_tsv)}
    errs = []
    for tag, s in live.items():
        if tag not in runs:
            errs.append(f"{tag}: not in the live run")
            continue
        r = runs[tag]
        if r["seed"] != s["seed"] or r["it_wi_ua"] != s["it_wi_ua"] or r["it_si_ua"] != s["it_si_ua"]:
            errs.append(f"{tag}: live run seed/currents {r['seed']} {r['it_wi_ua']} {r['it_si_ua']} are not the case's")
            continue
        st = bk.size_stats(r)
        got = (bk.fmt(st["sigma_dvt_mV"]), bk.fmt(st["sigma_dbeta_pct"]), str(st["n_draws"]))
        want = (s["sigma_dvt_live_mV"], s["sigma_dbeta_live_pct"], s["n_live_draws"])
        if got != want:
            errs.append(f"{tag}: live sigma dVt {got[0]} mV, dbeta {got[1]} % over {got[2]} draws; "
                        f"case {want[0]} mV, {want[1]} % over {want[2]}")
    return errs


def planted_copy(case_path, outdir, name, edit):
    """A copy of the case under outdir with one line changed by edit(line) (the first it changes)."""
    lines = open(case_path).read().split("\n")
    for i, ln in enumerate(lines):
        new = edit(ln)
        if new != ln:
            lines[i] = new
            break
    else:
        raise RuntimeError(f"planted fault {name}: no line of {case_path} to change")
    path = os.path.join(outdir, f"planted_{name}.tsv")
    with open(path, "w") as f:
        f.write("\n".join(lines))
    return path


def edit_field(tag_or_name, col, func, block_cols):
    """An edit that applies func to column col of the row whose first field is tag_or_name."""
    idx = block_cols.index(col)

    def edit(line):
        p = line.split("\t")
        if p[0] == tag_or_name and len(p) == len(block_cols):
            p[idx] = func(p[idx])
            return "\t".join(p)
        return line
    return edit


def main(case_path, live_dir, coeffs_tsv=None):
    os.makedirs(live_dir, exist_ok=True)
    try:
        sizes, coeffs = bk.read_case(case_path)
    except (OSError, ValueError) as e:
        check("case_readable", False, str(e))
        sys.exit(1)
    check("case_readable", True)
    cols = list(sizes[0].keys())
    check("case_has_every_device", all(any(s["device"] == d for s in sizes) for d in bk.DEVICES),
          f"devices {sorted({s['device'] for s in sizes})}")

    # (a) the fit of the case's own raw sigmas
    errs = fit_errors(case_path)
    check("fit_recomputed_equals_case", not errs, "; ".join(errs))

    # (c) Pelgrom's law across sizes
    errs = pelgrom_errors(case_path)
    check("pelgrom_avt_across_sizes", not errs, "; ".join(errs))

    # (e) the case is current
    stale = study_case.stale_sources(case_path) if study_case.is_case(case_path) else ["not under tests/cases"]
    check("case_current", not stale, f"sources changed since it was written: {stale} (make budget-kit-case)")

    # (b) live short run: the case's live sizes, its draw count, through the driver (two at a time)
    live = [s for s in sizes if s["live"] == "yes"]
    check("live_one_size_per_device", sorted(s["device"] for s in live) == sorted(bk.DEVICES),
          f"live sizes {[s['tag'] for s in live]}")
    n_live = {s["n_live_draws"] for s in live}
    if len(n_live) != 1:
        check("live_run", False, f"live sizes disagree on the draw count: {n_live}")
    else:
        mc_dir = os.path.join(live_dir, "mc")
        shutil.rmtree(mc_dir, ignore_errors=True)
        p = subprocess.run(["tclsh", DRIVER, mc_dir, "-nrun", n_live.pop(), "-only", " ".join(s["tag"] for s in live),
                            "-j", "2"], capture_output=True, text=True)
        runs_tsv = os.path.join(mc_dir, "kit_mismatch_runs.tsv")
        check("live_run", p.returncode == 0 and os.path.exists(runs_tsv),
              f"driver exit {p.returncode}: {(p.stdout + p.stderr)[-400:]!r}")
        if p.returncode == 0 and os.path.exists(runs_tsv):
            errs = live_errors(case_path, runs_tsv)
            check("live_repeats_case_sigmas", not errs, "; ".join(errs))
            # (d) planted: a live sigma of the case changed in its last printed digit
            tag = live[0]["tag"]
            bumped = planted_copy(case_path, live_dir, "live_sigma", edit_field(
                tag, "sigma_dvt_live_mV", lambda v: bk.fmt(float(v) * 1.00001), cols))
            errs = live_errors(bumped, runs_tsv)
            check("planted_live_sigma_fails_live_check", any(tag in e for e in errs), f"errors: {errs}")

    # (d) planted faults, each in a copy under live_dir: the check that guards it must fail
    coef_cols = bk.COEF_COLS
    path = planted_copy(case_path, live_dir, "avt_x2",
                        edit_field("avt_nfet_01v8_lvt", "value", lambda v: bk.fmt(2 * float(v)), coef_cols))
    errs = fit_errors(path)
    check("planted_avt_x2_fails_fit_check", any(e.startswith("avt_nfet_01v8_lvt") for e in errs), f"errors: {errs}")
    path = planted_copy(case_path, live_dir, "abeta_x2",
                        edit_field("abeta_pfet_01v8_lvt", "value", lambda v: bk.fmt(2 * float(v)), coef_cols))
    errs = fit_errors(path)
    check("planted_abeta_x2_fails_fit_check", any(e.startswith("abeta_pfet_01v8_lvt") for e in errs), f"errors: {errs}")
    big = max((s for s in sizes if s["device"] == "nfet_01v8_lvt"), key=lambda s: float(s["wl_um2"]))
    path = planted_copy(case_path, live_dir, "sigma_x1p5", edit_field(
        big["tag"], "sigma_dvt_mV", lambda v: bk.fmt(1.5 * float(v)), cols))
    errs = pelgrom_errors(path)
    check("planted_sigma_x1p5_fails_pelgrom_check", any(e.startswith("nfet_01v8_lvt") for e in errs), f"errors: {errs}")
    path = planted_copy(case_path, live_dir, "stale_source", lambda ln: re.sub(
        r"(kit_pair_mc\.spice )([0-9a-f])", lambda m: m.group(1) + ("0" if m.group(2) != "0" else "1"), ln)
        if ln.startswith("# sources:") else ln)
    stale = study_case.stale_sources(path)
    check("planted_stale_source_fails_current_check", stale == ["benches/sky130/budget/kit_pair_mc.spice"],
          f"stale: {stale}")

    # the full table of make budget-kit against the case
    if coeffs_tsv:
        table = {r["name"]: r["value"] for r in bk.read_table(coeffs_tsv)}
        case = {c["name"]: c["value"] for c in coeffs}
        diff = [f"{n}: table {table.get(n)} case {v}" for n, v in case.items() if table.get(n) != v]
        check("coeffs_table_equals_case", not diff, "; ".join(diff) + " (make budget-kit-case)")
        want = [f"{k}_{d}" for d in bk.DEVICES for k in ("avt", "abeta", "gamma", "fcorner")] + \
               ["mim_area_ff_um2", "mim_perim_ff_um"]
        missing = [n for n in want if n not in table]
        check("coeffs_table_complete", not missing, f"missing {missing}")

    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(*sys.argv[1:])
