"""The noise formula of the ladder (analysis/budget_noise.py) against the transistor ladder.

(a) with the ideal ladder's A and B and the unit's band-weighted xi, the formula reproduces the
    transistor ladder's input-referred noise within 10 % at G = 1 and G = 4 (tt_27_1v80), and its
    A term alone reproduces the input units' share of each run (ngspice's device summary) within
    10 %: the totals alone cannot see A, which is 1/8 of the noise at G = 1;
(b) the live transistor runs equal the committed case (tests/cases/budget_noise.tsv) within the
    tolerances below: in make test the G = 4 ladder (power-up + noise), after make budget-noise every
    run of the case;
(c) planted wrong formulas are seen: B under G^1 or G^3 instead of G^2 fails (a)'s totals, A x2
    fails (a)'s A term;
(d) the case is a committed case and not stale (its sources' sha256 are the tree's); a case with one
    digest changed is seen as stale;
(e) the G variant writer (tcl/budget/ladder_gain_cells.tcl) gives the cell itself at G = 1 and, at
    G = 4, four gm_units on one rail with a pass device three times the rail_pass width.
(a) and (c) run on the case, and on the live runs as well when all of them are given.

usage: test_noise.py CASE LIVE_DIR RUNS
  LIVE_DIR: build/budget/noise; RUNS: the live runs to hold against the case ("g4", or "unit g1 g4")
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import budget_noise  # noqa: E402
import study_case  # noqa: E402

fails = 0


def check(name, ok, why=""):
    global fails
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")
    fails += 0 if ok else 1


# (b) a live run equals its case when: noise figures, currents and the breakdown within 0.5 %
# (relative), the gain within 0.02 dB, the power-up state's voltages within 1 mV. The same deck on
# the same kit reproduces to the printed digits; a change of a cell, bench or model moves more (and
# makes the case stale besides). settle_pp (uV-level ringing) and closure (1e-15) are not held.
REL = {"nz_noise_in", "nz_noise_in_h", "nz_noise_out", "nz_vn_1m", "st_i_vdd", "bd_in", "bd_1", "bd_L", "bd_3",
       "bd_flicker", "vn_unit", "vn_unit_1m", "gain_rl"}
ABS = {"nz_gain_dc": 0.02, "st_vcm": 1e-3, "st_vg": 1e-3, "st_vlr": 1e-3, "st_vl_gi": 1e-3, "st_vl_1": 1e-3,
       "st_vl_L": 1e-3, "st_vl_3": 1e-3, "bd_n_in": 0, "bd_rest": 0.01}
REL_TOL = 0.005


def mismatches(case, live):
    """Figures of a live run off its case (name, case, live), and held names the live run lacks."""
    out = []
    for k, v in case.items():
        if k not in REL and k not in ABS:
            continue
        if k not in live:
            out.append((k, v, None))
        elif k in REL and abs(live[k] / v - 1) > REL_TOL:
            out.append((k, v, live[k]))
        elif k in ABS and abs(live[k] - v) > ABS[k]:
            out.append((k, v, live[k]))
    return out


def formula_checks(tag, data):
    """(a) and (c) on one data set (the case, or the live runs)."""
    tot, a_term = budget_noise.check(data)
    for g, p, m, e, ok in tot:
        check(f"{tag}_formula_G{g}", ok, f"predicted {p:.1f} uVrms, transistor {m:.1f} ({100*e:+.1f} %, limit 10 %)")
        if ok:
            print(f"  {tag} G = {g}: formula {p:.1f} uVrms, transistor ladder {m:.1f} ({100*e:+.1f} %)")
    for g, a, af, e, ok in a_term:
        check(f"{tag}_A_term_G{g}", ok, f"A {a:.4e} V^2 against {af:.4e} from the input units ({100*e:+.1f} %)")
    c = budget_noise.coefficients()
    for bp in (1, 3):
        t, _ = budget_noise.check(data, b_power=bp)
        seen = not all(x[4] for x in t)
        check(f"{tag}_planted_B_over_G{bp}_fails", seen,
              "the formula with B / G^%d still passes: %s" % (bp, ", ".join(f"{100*x[3]:+.1f} %" for x in t)))
        if seen:
            print(f"  {tag} planted B / G^{bp}: " + ", ".join(f"G = {x[0]} {100*x[3]:+.1f} %" for x in t))
    t, a2 = budget_noise.check(data, A=2 * c["A"])
    seen = not all(x[4] for x in a2)
    check(f"{tag}_planted_A_x2_fails", seen, "A x2 passes the A-term check: " + ", ".join(f"{100*x[3]:+.1f} %" for x in a2))
    print(f"  {tag} planted A x2: totals " + ", ".join(f"G = {x[0]} {100*x[3]:+.1f} %" for x in t)
          + "; A term " + ", ".join(f"G = {x[0]} {100*x[3]:+.1f} %" for x in a2))


def writer_checks():
    """(e) the G variant writer."""
    with tempfile.TemporaryDirectory() as d:
        tcl = os.path.join(ROOT, "tcl", "budget", "ladder_gain_cells.tcl")
        for g in (1, 4):
            subprocess.run(["tclsh", tcl, str(g), os.path.join(d, f"g{g}")], check=True, capture_output=True)
        cell = open(os.path.join(ROOT, "cells", "sky130", "input_gm.spice")).read()
        body = cell[cell.index(".subckt input_gm"):cell.index(".ends input_gm")]
        g1 = open(os.path.join(d, "g1", "input_gm.spice")).read()
        check("writer_G1_is_the_cell", body in g1 and g1.count(".subckt") == 1 and open(os.path.join(d, "g1", "corner_args")).read().strip() == "",
              "the G = 1 variant is not the cell's input_gm (or replaces a cell)")
        g4 = open(os.path.join(d, "g4", "input_gm.spice")).read()
        units = [line for line in g4.splitlines() if line.startswith("Xgi") and line.split()[-1] == "gm_unit"]
        rail = [line for line in g4.splitlines() if line.startswith("Xrp")]
        pass_line = [line for line in g4.splitlines() if line.startswith("XP ")]
        width = 0.0
        if len(pass_line) == 1:
            p = dict(t.split("=") for t in pass_line[0].split() if "=" in t)
            width = float(p["w"]) * int(p["m"])
        check("writer_G4_units_and_rail", len(units) == 4 and len(rail) == 1 and rail[0].split()[-1] == "rail_pass_g4"
              and abs(width - 120.0) < 0.01,
              f"{len(units)} gm_units, rail {rail}, pass width {width} um (expected 4, rail_pass_g4, 120 um = 3 x 40 um)")


def main(case_path, live_dir, runs):
    # (d)
    check("case_is_committed", study_case.is_case(case_path), f"{case_path} is not under tests/cases/")
    stale = study_case.stale_sources(case_path)
    check("case_not_stale", not stale, f"sources changed since the case was written: {stale} (make budget-noise-case)")
    with tempfile.NamedTemporaryFile("w", suffix=".tsv", delete=False) as t:
        text = open(case_path).read()
        i = text.index("# sources:")
        j = text.index(" ", i + len("# sources: "))      # after the first file name: its digest follows
        t.write(text[:j + 1] + ("0" if text[j + 1] != "0" else "1") + text[j + 2:])
    planted = study_case.stale_sources(t.name)
    os.unlink(t.name)
    check("planted_stale_case_seen", len(planted) == 1, f"a case with one digest changed gives stale sources {planted}")

    case = budget_noise.load(case_path)
    formula_checks("case", case)

    # (b)
    live = dict(unit={}, ladder={})
    for run in runs:
        if run == "unit":
            path = os.path.join(live_dir, "unit", budget_noise.CORNER, "gm_noise.tsv")
        else:
            path = os.path.join(live_dir, f"{run}_{budget_noise.CORNER}", "ladder_noise.tsv")
        if not os.path.exists(path):
            check(f"live_{run}_matches_case", False, f"{path} missing")
            continue
        got = budget_noise._name_value(path)
        want = case["unit"] if run == "unit" else case["ladder"][int(run[1:])]
        bad = mismatches(want, got)
        check(f"live_{run}_matches_case", not bad, "; ".join(f"{k}: case {a}, live {b}" for k, a, b in bad))
        if not bad and run != "unit":
            print(f"  live {run}: noise_in {got['nz_noise_in']:.2f} uVrms (case {want['nz_noise_in']:.2f})")
        if run == "unit":
            live["unit"] = got
        else:
            live["ladder"][int(run[1:])] = got
    # the comparison can fail: the G = 4 live run against the case's G = 1 figures
    if "g4" in runs and live["ladder"].get(4):
        check("planted_wrong_case_seen", bool(mismatches(case["ladder"][1], live["ladder"][4])),
              "the live G = 4 run matches the case's G = 1 figures")
    if set(runs) >= {"unit", "g1", "g4"}:
        formula_checks("live", live)

    # (e)
    writer_checks()
    return 1 if fails else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: test_noise.py CASE LIVE_DIR RUNS")
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3].split()))
