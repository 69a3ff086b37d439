"""Sizing checks (milestone 1): the chosen point meets the limits in force at every in-range corner,
the device table is physical and its corner labels are what the devices do, and the sizing script
writes the unit-current row as met or not met from the table (planted tables at 200 and 300 uA
with the other limits unchanged; at the table's 250 uA the milestone-1 probe core does not meet it,
tests/known_open.tsv).

The sizing is a study of the main job (make sizing: 125 probe cases, 15 device cases). make test
runs it on the study's committed case (tests/cases/sizing_probe.tsv, sizing_devices.tsv, written
by tests/cases/study_cases.tcl) and holds one live case of each study against it: the core probe
at tt/27 C and the device fits at tt, sf and fs at 27 C, which also give the corner labels. A case
whose benches changed since it was written, or that no longer matches the live run, fails.

usage: test_sizing.py SIZING_TSV DEVICES PROBE [LIVE_PROBE_DIR LIVE_DEVCHAR_DIR]
  PROBE: the probe folder or the case table; LIVE_*: build/sky130/probe, build/sky130/devchar.
  Without the live folders (the full study of make sizing) the corner labels are read from the
  device table and there is no case to hold against a live run.
"""
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "analysis"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import sizing  # noqa: E402
import study_case  # noqa: E402

fails = 0


def check(name, ok, why=""):
    global fails
    print(f"PASS {name}" if ok else f"FAIL {name}: {why}")
    fails += 0 if ok else 1


def read_sizing(path):
    out = {}
    with open(path) as f:
        f.readline()
        for line in f:
            n, v = line.split("\t")[:2]
            out[n] = float(v)
    return out


def read_devchar(path):
    """One case of tcl/devchar.tcl: "name value" lines."""
    out = {}
    with open(path) as f:
        for line in f:
            p = line.split()
            if len(p) == 2 and not p[0].startswith("#"):
                out[p[0]] = float(p[1])
    return out


def probe_mismatch(case, live):
    """Largest relative gm and current differences (where gm > 10 uA/V) and HD3 difference in dB
    of one probe case against its live run, rail by rail; None if the rails differ."""
    if case.shape != live.shape or abs(case[:, 0] - live[:, 0]).max() > 1e-6:
        return None
    m = case[:, 2] > 10e-6
    dg = float(abs(case[m, 2] / live[m, 2] - 1).max())
    di = float(abs(case[m, 3] / live[m, 3] - 1).max())
    dh = float(abs(case[m, 4] - live[m, 4]).max())
    return dg, di, dh


# a case matches its live run when gm and current agree within 1 % and HD3 within 0.5 dB (the
# same deck on the same kit reproduces to the printed digits; a model or bench change moves more)
PROBE_TOL = (0.01, 0.01, 0.5)
DEV_TOL_K, DEV_TOL_VT = 0.005, 0.002    # relative, V


def check_case(dev, live, data, dv, live_probe, cases):
    """The study's committed case against its live runs: the device fits at 27 C and the core
    probe at tt/27 C at the chosen offset DV; and each case file current with its sources."""
    for sec in ("tt", "sf", "fs"):
        c, l = dev[(sec, 27)], live[sec]
        bad = [k for k in ("K_n", "K_p", "K_nb", "K_pb") if abs(c[k] / l[k] - 1) > DEV_TOL_K]
        bad += [k for k in ("Vt_n", "Vt_p", "Vt_nb", "Vt_pb") if abs(c[k] - l[k]) > DEV_TOL_VT]
        check(f"devices_{sec}_27_match_live", not bad,
              "; ".join(f"{k} {c[k]:.4g} table, {l[k]:.4g} live" for k in bad))
    key = ("tt", 27, round(dv, 2))
    lp = os.path.join(live_probe, f"tt_27_{dv:.2f}", "probe.tsv")
    mm = probe_mismatch(data[key], np.loadtxt(lp, skiprows=1, ndmin=2)) if key in data else None
    check("probe_tt_27_matches_live", mm is not None and all(x <= t for x, t in zip(mm, PROBE_TOL)),
          f"tt/27 C at dvcm {dv:+.2f}: " + ("no such case or other rails" if mm is None else
          f"gm {mm[0]*100:.2f} %, current {mm[1]*100:.2f} %, HD3 {mm[2]:.2f} dB against {PROBE_TOL}"))
    # planted: a case 2 % off in gm is seen
    if key in data:
        off = data[key].copy(); off[:, 2] *= 1.02
        mm = probe_mismatch(off, np.loadtxt(lp, skiprows=1, ndmin=2))
        check("fault_probe_case_2pct_gm_seen", mm is not None and mm[0] > PROBE_TOL[0], f"mismatch {mm}")
    # committed case files: written from the benches as they are now
    for case in cases:
        if study_case.is_case(case):
            stale = study_case.stale_sources(case)
            check(f"case_current_{os.path.basename(case)}", not stale,
                  f"sources changed since it was written: {stale} (make sizing rcspread study-cases)")


def main(sizing_tsv, devices_tsv, probe_dir, live_probe=None, live_devchar=None):
    s = read_sizing(sizing_tsv)
    i_max, hd3_max, (t0, t1) = sizing.spec_limits()
    temps = [t for t in (0, 27, 70) if t0 <= t <= t1]
    corners = [(sec, t) for sec in sizing.SECTIONS for t in temps]
    missing = [c for c in corners if f"lock_rail_{c[0]}_{c[1]}" not in s]
    check("every_in_range_corner_locks", not missing, f"no lock point for {missing}")
    high = [c for c in corners if s.get(f"lock_rail_{c[0]}_{c[1]}", 9) > sizing.VL_MAX + 1e-9]
    check("lock_rails_within_pass_device_headroom", not high, f"lock rail above {sizing.VL_MAX:.2f} V at {high}")
    worst_i = max(s.get(f"iunit_{a}_{b}", 1e9) for a, b in corners)
    check("unit_current_within_limit", worst_i <= i_max * 1e6, f"{worst_i:.0f} uA > {i_max*1e6:.0f} uA")
    worst_h = max(s.get(f"hd3_{a}_{b}", 0) for a, b in corners)
    check("hd3_within_limit", worst_h <= hd3_max, f"{worst_h:.1f} dBc > {hd3_max} dBc")

    dev = sizing.read_devices(devices_tsv)
    ratios = [v["K_n"] / v["K_p"] for v in dev.values()]
    r = s["Wp_over_Wn_1p11"]
    check("wp_over_wn_from_kn_over_kp", min(ratios) <= r <= max(ratios) and abs(s["Wp"] / s["Wn"] - r) < 0.05,
          f"Wp/Wn {s['Wp']/s['Wn']:.2f}, (1.11) {r:.2f}, corners {min(ratios):.2f}..{max(ratios):.2f}")
    body = [k for k, v in dev.items() if not (v["Vt_nb"] > v["Vt_n"] and v["Vt_pb"] > v["Vt_p"])]
    check("body_effect_raises_thresholds", not body, f"no body effect at {body}")
    # the corner labels, on the live fits (the device table's own in the full study)
    if live_devchar:
        live = {sec: read_devchar(os.path.join(live_devchar, f"{sec}_27", "devchar.tsv")) for sec in ("tt", "sf", "fs")}
    else:
        live = {sec: dev[(sec, 27)] for sec in ("tt", "sf", "fs")}
    tt, sf, fs = live["tt"], live["sf"], live["fs"]
    check("sf_section_is_n_fast_p_slow", sf["Vt_n"] < tt["Vt_n"] and sf["Vt_p"] > tt["Vt_p"],
          f"sf Vtn {sf['Vt_n']} Vtp {sf['Vt_p']} vs tt {tt['Vt_n']} {tt['Vt_p']}")
    check("fs_section_is_n_slow_p_fast", fs["Vt_n"] > tt["Vt_n"] and fs["Vt_p"] < tt["Vt_p"],
          f"fs Vtn {fs['Vt_n']} Vtp {fs['Vt_p']}")
    # hand model: A stationary at VL/2 + Vtn - Vtp (the thesis's Vcm-ground rule), SKY130 figures
    for vl in (1.55, 1.65):
        a, b = s[f"hand_vcm_opt_VL{vl}"], s[f"hand_vcm_rule_VL{vl}"]
        check(f"hand_vcm_ground_rule_VL{vl}", abs(a - b) < 0.01, f"stationary {a:.3f} V vs rule {b:.3f} V")

    if live_probe and live_devchar:
        check_case(dev, live, sizing.read_probe(probe_dir), s["dvcm"], live_probe, (probe_dir, devices_tsv))

    # The current row's verdict both ways on planted copies of the table: a limit below what the
    # probe core reaches is written as not met (and said on stdout), one above it as met.
    for lim, met in (("200", 0), ("300", 1)):
        with tempfile.TemporaryDirectory() as tmp:
            shutil.copy(os.path.join(ROOT, "spec", "conditions.tsv"), tmp)
            with open(os.path.join(ROOT, "spec", "sky130.tsv")) as f, open(os.path.join(tmp, "sky130.tsv"), "w") as g:
                for line in f:
                    p = line.split("\t")
                    if p[0] == "i_unit":
                        p[5] = lim
                    g.write("\t".join(p))
            r = subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "sizing.py"), "--probe", probe_dir,
                                "--devices", devices_tsv, "--out", os.path.join(tmp, "s.tsv"),
                                "--md", os.path.join(tmp, "s.md"), "--spec", tmp], capture_output=True, text=True)
            got = read_sizing(os.path.join(tmp, "s.tsv")).get("current_limit_met") if r.returncode == 0 else None
            said = ("NOT MET" in r.stdout) == (met == 0)
            check(f"planted_current_limit_{lim}_uA_written_{'met' if met else 'not_met'}", got == met and said,
                  f"exit {r.returncode}, current_limit_met {got}: {r.stdout}{r.stderr}")
    return fails


if __name__ == "__main__":
    if len(sys.argv) not in (4, 6):
        sys.exit(__doc__)
    sys.exit(1 if main(*sys.argv[1:]) else 0)
