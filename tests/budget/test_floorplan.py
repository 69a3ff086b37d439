#!/usr/bin/env python3
"""Checks of the wiring model and the area model of a dense floorplan (analysis/budget_wiring.py,
budget_floorplan.py, budget_area.py). Prints "PASS name" / "FAIL name: why"; exits 1 if any failed.

On the committed case (tests/cases/budget_wiring.tsv, written by make budget-floorplan-case: the
model's coefficients, the drawing's geometry, the extracted pair capacitances, the drawn GDS box):
  wiring_<node>      the model applied to the drawing's geometry gives each held node (v1..v4, vbp,
                     outp, outn) within the tolerance of the extraction, node by node
  pair_<a>_<b>       and each of their couplings of 5 fF or more within 30 % (the finger-to-finger
                     coupling of the input PMOS, v1-v2, is one of them)
  planted_<coef>     the same check with one coefficient planted x2 must fail, naming a node
  area_today         today's floorplan style (gm_half's rules) on cells/sky130/gm_unit.spice gives
                     the drawn GDS box within AREA_TOL
  area_dense         the dense sketch of the same netlist is smaller than today's
  variant_*          a gm_unit-like variant written here (vbp from outside: M4c/M8c/MPd gone, output
                     mirror 1.5x, wider diodes) is sketched, its internal nodes get wiring, vbp none,
                     its layout factor within 20 % of the unit's; a unit netlist holding a MIM is
                     refused by name
  case_current       the case's sources (layout scripts, cell, drivers, model code) are the tree's
With BUILD_DIR (make budget-floorplan's build/budget/floorplan): its own check passed on every held
node and its area table has the five variants, the dense ones below today's.

usage: test_floorplan.py CASE_TSV WORK_DIR [BUILD_DIR]
"""
import copy
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import budget_floorplan as bf  # noqa: E402
import budget_wiring as bw  # noqa: E402
import study_case  # noqa: E402

TOL = bw.TOL          # per node, the model against the extraction
AREA_TOL = 0.02       # today's style against the drawn box
UNIT = os.path.join(ROOT, "cells", "sky130", "gm_unit.spice")
# planted faults: one coefficient x2 each (the n-well's area term, the met3 trunk's ground term,
# the input PMOS's finger-to-finger term); each must push at least one held node out
PLANTS = ("well/area", "line/m3/c_um", "row/m2/plvt/0.35/wide/d-s/nfW")
results = []


def check(name, ok, why=""):
    results.append(bool(ok))
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")


def node_errors(model, lay, ext):
    """Held nodes off by more than the tolerance, then held couplings off by more than theirs:
    [(name, model, extracted)], and the node rows."""
    caps, rows = bw.compare(model, lay, ext, TOL)
    bad = [(r["node"], r["model"], r["ext"]) for r in rows if r["held"] and not r["ok"]]
    for p in bw.held_pairs(ext):
        m = caps.c.get(p, 0.0)
        if abs(m / ext[p] - 1) > bw.PAIR_TOL:
            bad.append((f"{p[0]}-{p[1]}", m, ext[p]))
    return bad, rows, caps


def planted(model, name):
    """A copy of the model with the coefficient `name` doubled."""
    m = copy.deepcopy(model)
    p = name.split("/")
    if p[0] == "well":
        m["well"][p[1]] *= 2
    elif p[0] == "line":
        m["lines"][p[1]][p[2]] *= 2
    elif p[0] == "row":
        st, k, L, form, pr, fe = p[1], p[2], float(p[3]), p[4], tuple(p[5].split("-")), p[6]
        feats = bw.WIDE_FEATURES if form == "wide" else bw.NARROW_FEATURES
        m["rows"][(st, k, L, form)][pr] = m["rows"][(st, k, L, form)][pr].copy()
        m["rows"][(st, k, L, form)][pr][feats.index(fe)] *= 2
    else:
        raise SystemExit(f"test_floorplan.py: no planting for {name}")
    return m


def variant_netlist(path):
    """gm_unit with vbp from outside (a pin; M4c, M8c, MPd gone), output mirrors 1.5x (12 of the
    diodes' 8 fingers), diodes 1.2 um fingers: a chosen point's kind of change."""
    text = open(UNIT).read()
    text = text.replace(".subckt gm_unit inp inn outp outn vcmc vbs vl vdd gnd",
                        ".subckt gm_unit inp inn outp outn vcmc vbs vbp vl vdd gnd")
    text = "\n".join(l for l in text.splitlines() if not re.match(r"^X(M4c|M8c|MPd)\s", l))
    text = re.sub(r"(?m)^(XM[48]o .* w=0\.875 l=0\.35) m=22 mult=22", r"\1 m=12 mult=12", text)
    text = re.sub(r"(?m)^(XM[48] .*) w=0\.875 l=0\.35 m=8 mult=8", r"\1 w=1.2 l=0.35 m=8 mult=8", text)
    with open(path, "w") as f:
        f.write(text + "\n")


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    case, work = argv[1], argv[2]
    build = argv[3] if len(argv) == 4 else None
    os.makedirs(work, exist_ok=True)
    model, ext, gh, gu, extra = bw.load_case(case)
    lay = bw.unit_layout(gh, gu)

    # (a) the model against the extraction, node by node
    bad, rows, caps = node_errors(model, lay, ext)
    for r in rows:
        if r["held"]:
            check(f"wiring_{r['node']}", r["ok"],
                  f"model {r['model']:.2f} fF, extracted {r['ext']:.2f} fF ({r['err']:+.1%}, tolerance {TOL:.0%})")
    for p in bw.held_pairs(ext):
        m = caps.c.get(p, 0.0)
        check(f"pair_{p[0]}_{p[1]}", abs(m / ext[p] - 1) <= bw.PAIR_TOL,
              f"model {m:.2f} fF, extracted {ext[p]:.2f} fF ({m / ext[p] - 1:+.1%}, tolerance {bw.PAIR_TOL:.0%})")
    # the case's own node totals are the sums of its pairs (the file is consistent)
    for n, c in extra.get("node", {}).items():
        tot = sum(v for p, v in ext.items() if n in p)
        if abs(tot - c) > 1e-3 * max(1.0, c):
            check(f"case_node_{n}", False, f"node total {c} against its pairs' sum {tot:.4f}")

    # (b) planted coefficients x2: the same check must fail, naming a node
    for name in PLANTS:
        pb, _, _ = node_errors(planted(model, name), lay, ext)
        check(f"planted_{name.replace('/', '_')}", bool(pb),
              "a coefficient doubled still passes every node")
        if pb:
            print(f"  (x2 {name}: " + ", ".join(f"{n} {m:.1f} against {e:.1f} fF" for n, m, e in pb) + ")")

    # (c) area: today's style against the drawn box, the dense sketch smaller
    cell, pins, devs = bf.read_netlist(UNIT)
    part = bf.partner_of(devs)
    today = bf.today_area(devs, part)
    dw, dh = extra["drawn_box"]
    drawn = dw * dh
    area_ok = lambda a, d: abs(a - d) <= AREA_TOL * d
    check("area_today", area_ok(today["area"], drawn),
          f"today's style {today['w']:.2f} x {today['h']:.2f} = {today['area']:.0f} um2, drawn {dw:.2f} x {dh:.2f} = {drawn:.0f} um2")
    # planted: a drawn box 5 % taller than the one in the case must not pass
    check("planted_area_drawn_5pct", not area_ok(today["area"], 1.05 * drawn),
          f"today's style {today['area']:.0f} um2 passes against a drawn box of {1.05 * drawn:.0f} um2")
    print(f"  (today's style {today['area']:.0f} um2 against the drawn {drawn:.0f} um2: {today['area'] / drawn - 1:+.2%})")
    sk = bf.sketch(devs)
    dense = sk["w"] * sk["h"]
    check("area_dense", dense < today["area"], f"dense {dense:.0f} um2 not below today's {today['area']:.0f} um2")
    print(f"  (dense sketch {sk['w']:.2f} x {sk['h']:.2f} = {dense:.0f} um2, {dense / today['area']:.0%} of today's)")

    # (e) a gm_unit-like variant through the floorplan script, on the case's coefficients
    mpath = os.path.join(work, "wiring_model.tsv")
    with open(mpath, "w") as f:
        f.write("name\tvalue\tunit\twhat\n")
        for line in open(case):
            c = line.rstrip("\n").split("\t")
            if c[0] == "coef":
                f.write(f"{c[1]}\t{c[2]}\t{c[3]}\t-\n")
    vdir = os.path.join(work, "variant")
    os.makedirs(vdir, exist_ok=True)
    vnet = os.path.join(vdir, "gm_unit.spice")
    variant_netlist(vnet)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "budget_floorplan.py"), vnet, vdir, "--model", mpath],
                       capture_output=True, text=True)
    ok = r.returncode == 0 and os.path.exists(os.path.join(vdir, "gm_unit_wiring.tsv"))
    check("variant_sketch", ok, (r.stderr or r.stdout).strip()[-300:])
    if ok:
        got = {}
        for line in open(os.path.join(vdir, "gm_unit_wiring.tsv")).read().splitlines()[1:]:
            n, o, c, w = line.split("\t")
            got[n] = got.get(n, 0.0) + float(c)
        want = {"v1", "v2", "v3", "v4", "outp", "outn"}
        check("variant_nodes", set(got) == want and all(v > 1.0 for v in got.values()),
              f"wiring for {sorted(got)} ({', '.join(f'{k} {v:.1f}' for k, v in sorted(got.items()))}), wanted {sorted(want)}, vbp a pin")
        # the sketch's layout factor (box / gate area) holds across the change, within 20 %
        fpv = dict(l.split("\t")[:2] for l in open(os.path.join(vdir, "gm_unit_floorplan.tsv")).read().splitlines()[1:])
        fu = dense / sum(d["fw"] * d["l"] * d["fingers"] for d in devs)
        fv = float(fpv["dense_factor"])
        check("variant_factor", abs(fv / fu - 1) <= 0.20,
              f"variant's layout factor {fv:.2f} against the unit's {fu:.2f}")
        print(f"  (variant {float(fpv['dense_area']):.0f} um2, factor {fv:.2f}; the unit {dense:.0f} um2, factor {fu:.2f})")
    bad_net = os.path.join(vdir, "gm_unit_mim.spice")
    text = open(vnet).read().replace(".ends gm_unit", "XCbad v2 gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends gm_unit")
    with open(bad_net, "w") as f:
        f.write(text)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "budget_floorplan.py"), bad_net,
                        os.path.join(vdir, "bad"), "--model", mpath], capture_output=True, text=True)
    check("variant_refuses_mim", r.returncode != 0 and "XCbad" in (r.stderr + r.stdout),
          f"exit {r.returncode}, output: {(r.stderr + r.stdout).strip()[-200:]}")

    # (d) the case is current; a copy with one source digest changed is seen stale
    stale = study_case.stale_sources(case) if study_case.is_case(case) else []
    check("case_current", not stale, f"sources changed since the case was written: {', '.join(stale)} (make budget-floorplan-case)")
    text = open(case).read()
    m = re.search(r"(?m)^# sources: (\S+) ([0-9a-f]{64})", text)
    bad_case = os.path.join(work, "budget_wiring_stale.tsv")
    with open(bad_case, "w") as f:
        f.write(text.replace(m.group(2), "0" * 64, 1) if m else text)
    got = study_case.stale_sources(bad_case)
    check("planted_stale_source", bool(m) and got == [m.group(1)] + [x for x in stale if x != m.group(1)],
          f"a changed digest of {m.group(1) if m else '(no sources line)'} gave {got}")

    if build:
        chk = os.path.join(build, "wiring_check.tsv")
        rows_ = [l.split("\t") for l in open(chk).read().splitlines()[1:]] if os.path.exists(chk) else []
        held = [r_ for r_ in rows_ if r_[4] == "1"]
        off = [r_[0] for r_ in held if abs(float(r_[3])) > TOL]
        check("build_wiring_check", held and not off, f"{chk}: held nodes off: {off or 'none found'}")
        at = os.path.join(build, "area.tsv")
        vals = {l.split("\t")[0]: float(l.split("\t")[5]) for l in open(at).read().splitlines()[1:]
                if l and not l.startswith("#")} if os.path.exists(at) else {}
        today_v = [v for k, v in vals.items() if k.startswith("today")]
        dense_v = [v for k, v in vals.items() if k.startswith("dense")]
        check("build_area_table", len(vals) == 5 and today_v and all(v < today_v[0] for v in dense_v),
              f"{at}: {vals}")

    print(f"{sum(results)} passed, {len(results) - sum(results)} failed")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
