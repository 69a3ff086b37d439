"""Checks of the R/C spread stage. Prints "PASS name" / "FAIL name: why"; exits 1 if any failed.

The spread is a characterisation of the main job (make rcspread: 9 sections x 3 temperatures).
make test runs the analysis on its committed case (tests/cases/rc_meas.tsv, written by
tests/cases/study_cases.tcl) and holds the case against live runs (LIVE_TSV: tt, ll and hh at
27 C); a case whose bench or runner changed since it was written fails.

usage: test_rc_spread.py MEAS_TSV SPREAD_TSV RUNNER_TCL DECK [LIVE_TSV]
  (without LIVE_TSV: the full characterisation of make rcspread, no case to hold)
"""
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import study_case  # noqa: E402

SECTIONS = ["tt", "ll", "hh", "hl", "lh", "ss", "ff", "sf", "fs"]
TEMPS = ["-40", "27", "85"]
FC_TOL = 0.05

results = []


def check(name, ok, why=""):
    results.append(ok)
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")


LIVE_TOL = 0.005   # relative: the same deck on the same kit reproduces to the printed digits


def read_tsv(path):
    rows = [ln.split("\t") for ln in Path(path).read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    return [dict(zip(rows[0], r)) for r in rows[1:]]


def kit_unit_r(w, l, rs=2000.0, head=188.2):
    """Hand expectation from the sheet resistance with the kit's effective dimensions:
    body rs*Leff/Weff (Leff = L-0.0592, Weff = W-0.056, less 0.0672*(0.69-W) crowding below 0.69)
    plus two heads 188.2/(Weff+1.41). The naive rs*L/W is 22 % low for W = 0.35."""
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0.0)
    return rs * (l - 0.0592) / weff + 2 * head / (weff + 1.41)


def check_case(meas, meas_tsv, live_tsv):
    """The committed case against the live runs, and written from the bench as it is now."""
    live = read_tsv(live_tsv)
    for r in live:
        c = meas.get((r["section"], r["temp_C"]))
        off = {k: float(c[k]) / float(r[k]) - 1 for k in ("r035_ohm", "r069_ohm", "c_ff")} if c else {}
        check(f"rc_meas_{r['section']}_{r['temp_C']}_matches_live",
              bool(c) and all(abs(v) <= LIVE_TOL for v in off.values()),
              "no such case" if not c else ", ".join(f"{k} {v*100:+.2f} %" for k, v in off.items()))
    check("rc_meas_live_cases_run", len(live) >= 3, f"{len(live)} live cases")
    if study_case.is_case(meas_tsv):
        stale = study_case.stale_sources(meas_tsv)
        check("case_current_rc_meas.tsv", not stale,
              f"sources changed since it was written: {stale} (make rcspread study-cases)")


def main(meas_tsv, spread_tsv, runner, deck, live_tsv=None):
    meas = {(r["section"], r["temp_C"]): r for r in read_tsv(meas_tsv)}

    if live_tsv:
        check_case(meas, meas_tsv, live_tsv)
    spread = {r["case"]: r for r in read_tsv(spread_tsv)}

    want = [(s, t) for s in SECTIONS for t in TEMPS]
    miss_m = [f"{s}_{t}" for s, t in want if (s, t) not in meas]
    check("rc_meas_every_case_present", not miss_m, f"missing {miss_m}")
    miss_s = [f"{s}_{t}" for s, t in want if f"{s}_{t}" not in spread]
    check("rc_spread_every_case_present", not miss_s, f"missing {miss_s}")

    tt = meas.get(("tt", "27"))
    if tt is None:
        check("unit_r_tt", False, "no tt/27 row")
    else:
        for col, w in (("r035_ohm", 0.35), ("r069_ohm", 0.69)):
            exp = kit_unit_r(w, 10.0)
            got = float(tt[col])
            check(f"unit_r_tt_{col}_within_10pct", abs(got / exp - 1) <= 0.10,
                  f"{got:.0f} ohm vs expected {exp:.0f} ohm ({(got / exp - 1) * 100:+.1f} %)")
        got = float(tt["c_ff"])
        check("unit_c_tt_within_10pct_of_206fF", abs(got / 206.0 - 1) <= 0.10,
              f"{got:.2f} fF vs 206 fF")

    bad = [(c, r["fc_rel_trimmed"]) for c, r in spread.items()
           if not abs(float(r["fc_rel_trimmed"]) - 1) <= FC_TOL]
    check("trimmed_fc_within_5pct_every_case", bool(spread) and not bad, f"outside: {bad}")

    # A larger R*C needs fewer units in the sensed string: code never rises as R*C rises.
    pts = sorted((float(r["RC_rel"]), int(r["trim_code"]), c) for c, r in spread.items())
    viol = [(a[2], b[2]) for a, b in zip(pts, pts[1:]) if b[1] > a[1]]
    check("trim_code_monotonic_in_RC", len(pts) > 1 and not viol, f"code rises between {viol}")
    check("trim_code_spans_both_directions",
          any(p[1] < 0 for p in pts) and any(p[1] > 0 for p in pts),
          "trim never moves one way: the spread or the code is wrong")

    # The runner must refuse a section the kit does not have, naming it, with a non-zero exit.
    with tempfile.TemporaryDirectory() as tmp:
        p = subprocess.run(["tclsh", runner, "-deck", deck, "-out", tmp, "-sections", "tt tx",
                            "-temps", "27", "-j", "1"], capture_output=True, text=True, timeout=300)
        msg = (p.stdout + p.stderr).strip()
        check("runner_bad_section_fails_loudly",
              p.returncode != 0 and "'tx'" in msg and not Path(tmp, "rc_meas.tsv").exists(),
              f"exit {p.returncode}, output: {msg[-300:]!r}")

    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        sys.exit(__doc__)
    main(*sys.argv[1:])
