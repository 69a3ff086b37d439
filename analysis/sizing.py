"""SKY130 sizing of the symmetric transconductor (hand analysis + transistor-level probe).

Inputs
  - build/analysis/sky130_devices.tsv: local square-law figures (Kn, Kp per um, Vtn, Vtp) per
    section and temperature, from ngspice (tcl/devchar.tcl).
  - build/sky130/probe/<sec>_<temp>_<dvcm>/probe.tsv: gm, unit current and HD3 of the core at a
    reference width (Wn 4 um, Wp 12.8 um, L 0.35 um) against the local rail, with the CM ground at
    rail/2 + dvcm (tcl/core_probe.tcl).

Method
  1. Wp/Wn from (1.11), Kn = Kp, with the measured K per um at tt/27 C.
  2. Hand model: A(Vcm) of (1.22) recomputed with the SKY130 thresholds and the local rail gives the
     CM ground where A is stationary (the thesis's Vcm-ground) and the width for 250 uA/V.
  3. The square law is only a local model here: at a 1.8 V outer rail the stack
     PMOS diode + input pair + NMOS diode needs VL > 2(Vtn + Vtp) for strong inversion, which the
     cold slow corners do not reach. So the choice is made on the probe: at a fixed rail gm and
     current scale with width, so the reference results are scaled to the locked gm.
  4. The width is set so that the weakest corner in the temperature range still reaches the target
     gm, with a loop-headroom margin, at the highest rail the pfet pass device can deliver at the
     lowest outer supply; every other corner then locks at a lower rail. At the lock rail of each
     corner we read HD3 and the unit current.
gm convention: gm is per output, i(outp) = gm * vid (= half the thesis's A, whose Iout = 2(I1-I2)).
"""
import argparse
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

GM_TARGET = 250e-6        # A/V, locked unit gm (spec row gm_locked)
VDD_MIN = 1.8 * 0.95      # V, outer rail at -5 %
DROPOUT = 0.06            # V, pfet pass device in deep triode at the unit current (sized in the bias issue)
VL_MAX = VDD_MIN - DROPOUT
LOCK_MARGIN = 1.10        # weakest corner must reach 1.1 x gm at VL_max: loop headroom, mismatch
WN_REF, WP_REF = 4.0, 12.8
SECTIONS = ["tt", "ss", "ff", "sf", "fs"]
SPEC_DIR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spec")


def spec_limits(spec_dir=SPEC_DIR):
    """Limits in force (spec/sky130.tsv) and the temperature range (spec/conditions.tsv)."""
    lim = {}
    with open(os.path.join(spec_dir, "sky130.tsv")) as f:
        head = f.readline().rstrip("\n").split("\t")
        for line in f:
            r = dict(zip(head, line.rstrip("\n").split("\t")))
            lim[r["id"]] = r["limit"]
    cond = {}
    with open(os.path.join(spec_dir, "conditions.tsv")) as f:
        f.readline()
        for line in f:
            k, v = line.split("\t")[:2]
            cond[k] = v
    t0, t1 = cond["temperature"].split()[0].split("..")
    return float(lim["i_unit"]) * 1e-6, float(lim["hd3"]), (float(t0), float(t1))


I_MAX, HD3_MAX, T_RANGE = spec_limits()


def read_devices(path):
    """Device table of tcl/collect_devchar.tcl ("#" lines are comments)."""
    rows = {}
    with open(path) as f:
        lines = [l for l in f if l.strip() and not l.startswith("#")]
        head = lines[0].split()
        for line in lines[1:]:
            v = line.split()
            r = dict(zip(head, v))
            rows[(r["section"], int(r["temp"]))] = {k: float(r[k]) for k in head[3:]}
    return rows


def read_probe(root):
    """Probe results: a folder of <sec>_<temp>_<dvcm>/probe.tsv (tcl/core_probe.tcl), or one table
    with the columns section temp dvcm rail vcm gm iunit hd3 (tests/cases/sizing_probe.tsv)."""
    data = {}
    if os.path.isfile(root):
        rows = {}
        with open(root) as f:
            for line in f:
                p = line.split()
                if not p or p[0].startswith("#") or p[0] == "section":
                    continue
                rows.setdefault((p[0], int(p[1]), float(p[2])), []).append([float(x) for x in p[3:]])
        data = {k: np.array(v) for k, v in rows.items()}
    else:
        for path in glob.glob(os.path.join(root, "*", "probe.tsv")):
            sec, temp, dv = os.path.basename(os.path.dirname(path)).split("_")
            arr = np.loadtxt(path, skiprows=1, ndmin=2)
            data[(sec, int(temp), float(dv))] = arr    # columns: rail vcm gm iunit hd3
    if not data:
        sys.exit(f"sizing: no probe results under {root}")
    return data


def lock_point(arr, scale):
    """Rail where scale*gm = target (gm rises with the rail); HD3 and current there. None if no lock."""
    rail, vcm, gm, iu, hd3 = arr.T
    g = gm * scale
    if g[-1] < GM_TARGET or g[0] > GM_TARGET:
        return None
    i = int(np.argmax(g >= GM_TARGET))
    x = (GM_TARGET - g[i - 1]) / (g[i] - g[i - 1])
    lerp = lambda y: y[i - 1] + x * (y[i] - y[i - 1])
    return dict(rail=lerp(rail), vcm=lerp(vcm), iunit=lerp(iu) * scale, hd3=lerp(hd3))


def at_rail(arr, v):
    rail = arr[:, 0]
    return {k: float(np.interp(v, rail, arr[:, j])) for j, k in enumerate(["rail", "vcm", "gm", "iunit", "hd3"])}


def evaluate(data, dv, temps):
    cases = [(s, t) for s in SECTIONS for t in temps]
    weakest = min(at_rail(data[(s, t, dv)], VL_MAX)["gm"] for s, t in cases)
    scale = LOCK_MARGIN * GM_TARGET / weakest
    res = {}
    for s, t in cases:
        res[(s, t)] = lock_point(data[(s, t, dv)], scale)
    return scale, res


def hand_model(dev):
    """A(Vcm) of the thesis recomputed with SKY130 figures at tt/27 C."""
    import thesis_dc
    d = dev[("tt", 27)]
    vtn, vtp, kn = d["Vt_n"], d["Vt_p"], d["K_n"] * 1e-6     # A/V^2 per um
    out = {}
    for vl in (1.45, 1.55, 1.65):
        A, B = thesis_dc.coefficients(vtn, vtp, vl, 0.0)
        vg = np.linspace(vtn * 2 + 0.01, vl - 2 * vtp - 0.01, 801)
        a = np.array([float(A(v)) for v in vg])
        j = int(np.argmax(a))
        vcm_opt = vg[j]
        # gm per output = K*A/2 with K = Kn*Wn  ->  Wn for the target
        wn = 2 * GM_TARGET / (kn * a[j]) if a[j] > 0 else float("nan")
        out[vl] = dict(vcm_opt=vcm_opt, vcm_rule=vl / 2 + vtn - vtp, A=a[j], B=float(B(vcm_opt)), wn=wn)
    return out, vtn, vtp


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--probe", required=True)
    ap.add_argument("--devices", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--md", required=True)
    ap.add_argument("--spec", default=SPEC_DIR, help="folder with sky130.tsv and conditions.tsv")
    a = ap.parse_args()
    global I_MAX, HD3_MAX, T_RANGE
    I_MAX, HD3_MAX, T_RANGE = spec_limits(a.spec)
    dev = read_devices(a.devices)
    data = read_probe(a.probe)
    dvs = sorted({k[2] for k in data})
    temps_all = sorted({k[1] for k in data})
    temps_in = [t for t in temps_all if T_RANGE[0] <= t <= T_RANGE[1]]

    ratio = dev[("tt", 27)]["K_n"] / dev[("tt", 27)]["K_p"]
    ratios = {k: v["K_n"] / v["K_p"] for k, v in dev.items()}

    # choose the CM-ground offset: all corners in range lock, current within limit, best worst HD3
    best = None
    summary = {}
    for dv in dvs:
        scale, res = evaluate(data, dv, temps_in)
        ok = all(r is not None for r in res.values())
        worst_hd3 = max(r["hd3"] for r in res.values()) if ok else float("nan")
        worst_i = max(r["iunit"] for r in res.values()) if ok else float("nan")
        summary[dv] = (scale, ok, worst_hd3, worst_i)
        if ok and worst_i <= I_MAX and (best is None or worst_hd3 < summary[best][2]):
            best = dv
    # The milestone-1 probe core cannot meet the current row (252 uA at best against 250): then the
    # offset with the lowest worst-corner current among those that lock every corner is taken and
    # the row is written as not met (current_limit_met 0, its best figure), never silently passed.
    limit_met = best is not None
    if best is None:
        locking = [dv for dv, v in summary.items() if v[1]]
        if not locking:
            sys.exit("sizing: no CM-ground offset locks every corner")
        best = min(locking, key=lambda dv: summary[dv][3])
        print(f"sizing: NOT MET: no CM-ground offset locks every corner within the current limit "
              f"{I_MAX*1e6:.0f} uA; best {summary[best][3]*1e6:.1f} uA at dvcm {best:+.2f} V")
    if summary[best][2] > HD3_MAX:
        sys.exit(f"sizing: best CM-ground offset {best:+.2f} V within the current limit gives HD3 "
                 f"{summary[best][2]:.1f} dBc, above the HD3 limit {HD3_MAX} dBc")
    scale, res = evaluate(data, best, temps_in)
    wn, wp = WN_REF * scale, WP_REF * scale
    # outside the range (reported, not a design point): the lock point with the chosen width where
    # one exists, otherwise the gm the highest rail reaches
    outside = {}
    for t in [t for t in temps_all if t not in temps_in]:
        for s_ in SECTIONS:
            if (s_, t, best) not in data:
                continue
            arr = data[(s_, t, best)]
            lp = lock_point(arr, scale)
            top = at_rail(arr, VL_MAX)
            outside[(s_, t)] = dict(lock=lp, gm_top=top["gm"] * scale, hd3_top=top["hd3"])
    hand, vtn, vtp = hand_model(dev)

    rows = [
        ("Wp_over_Wn_1p11", ratio, "", "Kn/Kp per um at tt/27 C, (1.11)"),
        ("Kn_over_Kp_min", min(ratios.values()), "", "over sections and -40..85 C"),
        ("Kn_over_Kp_max", max(ratios.values()), "", "over sections and -40..85 C"),
        ("L", 0.35, "um", "all devices"),
        ("Wn", wn, "um", "input NMOS, NMOS diode foot, NMOS output mirrors"),
        ("Wp", wp, "um", "input PMOS, PMOS diode top, PMOS output mirrors"),
        ("VL_max", VL_MAX, "V", "highest local rail: 1.71 V outer rail less 60 mV pass dropout"),
        ("dvcm", best, "V", "CM ground = replica balance point + dvcm"),
        ("lock_margin", LOCK_MARGIN, "", "weakest corner reaches this x 250 uA/V at VL_max"),
        ("current_limit_met", int(limit_met), "", f"1 when the worst in-range current is within {I_MAX*1e6:.0f} uA"),
        ("T_min", T_RANGE[0], "C", ""),
        ("T_max", T_RANGE[1], "C", ""),
    ]
    for (s, t), r in sorted(res.items()):
        rows += [(f"lock_rail_{s}_{t}", r["rail"], "V", ""), (f"vcm_{s}_{t}", r["vcm"], "V", ""),
                 (f"iunit_{s}_{t}", r["iunit"] * 1e6, "uA", ""), (f"hd3_{s}_{t}", r["hd3"], "dBc", "")]
    rows += [("worst_hd3", max(r["hd3"] for r in res.values()), "dBc", "in range, at the lock rail"),
             ("worst_iunit", max(r["iunit"] for r in res.values()) * 1e6, "uA", "in range"),
             ("min_lock_rail", min(r["rail"] for r in res.values()), "V", "in range"),
             ("max_lock_rail", max(r["rail"] for r in res.values()), "V", "in range")]
    for (s, t), o in sorted(outside.items()):
        rows += [(f"out_gm_at_VLmax_{s}_{t}", o["gm_top"] * 1e6, "uA/V", "outside range, reported"),
                 (f"out_hd3_at_VLmax_{s}_{t}", o["hd3_top"], "dBc", "outside range, reported")]
        if o["lock"]:
            rows += [(f"out_lock_rail_{s}_{t}", o["lock"]["rail"], "V", "outside range, reported"),
                     (f"out_iunit_{s}_{t}", o["lock"]["iunit"] * 1e6, "uA", "outside range, reported"),
                     (f"out_hd3_{s}_{t}", o["lock"]["hd3"], "dBc", "outside range, reported")]
    for vl, h in hand.items():
        rows += [(f"hand_vcm_opt_VL{vl}", h["vcm_opt"], "V", "A(Vcm) stationary, tt/27 C square-law fit"),
                 (f"hand_vcm_rule_VL{vl}", h["vcm_rule"], "V", "VL/2 + Vtn - Vtp"),
                 (f"hand_Wn_VL{vl}", h["wn"], "um", "square-law width for 250 uA/V at the hand Vcm")]
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    with open(a.out, "w") as f:
        f.write("name\tvalue\tunit\tnote\n")
        for n, v, u, note in rows:
            f.write(f"{n}\t{v:.5g}\t{u}\t{note}\n")

    L = []
    L.append("# SKY130 sizing of the transconductor (generated by analysis/sizing.py)\n")
    L.append(f"gm per output (i_outp = gm*vid); target {GM_TARGET*1e6:.0f} uA/V at <= {I_MAX*1e6:.0f} uA; "
             f"HD3 <= {HD3_MAX} dBc at 0.3 Vpp, 5 MHz; temperature range {T_RANGE[0]}..{T_RANGE[1]} C; "
             f"highest local rail {VL_MAX:.2f} V.\n")
    L.append(f"Wp/Wn = Kn/Kp = {ratio:.2f} at tt/27 C (range {min(ratios.values()):.2f}..{max(ratios.values()):.2f} over corners).\n")
    L.append("## CM-ground offset scan (CM ground = replica balance point + dvcm)\n")
    L.append("| dvcm (V) | width scale | all corners lock | worst HD3 (dBc) | worst unit current (uA) |")
    L.append("|---|---|---|---|---|")
    for dv, (sc, ok, h, i) in summary.items():
        L.append(f"| {dv:+.2f} | {sc:.2f} | {'yes' if ok else 'no'} | {h:.1f} | {i*1e6:.0f} |")
    L.append(f"\nChosen: dvcm = {best:+.2f} V, Wn = {wn:.1f} um, Wp = {wp:.1f} um, L = 0.35 um.\n")
    if not limit_met:
        L.append(f"**Current row not met**: no offset locks every corner within {I_MAX*1e6:.0f} uA; the offset "
                 f"with the lowest worst-corner current is taken ({summary[best][3]*1e6:.1f} uA). This probe core "
                 "is the milestone-1 cell; the unit's current is designed in the architecture point (make budget).\n")
    L.append("## Lock points in range\n")
    L.append("| corner | lock rail (V) | CM ground (V) | unit current (uA) | HD3 (dBc) |")
    L.append("|---|---|---|---|---|")
    for (s, t), r in sorted(res.items(), key=lambda kv: (SECTIONS.index(kv[0][0]), kv[0][1])):
        L.append(f"| {s} {t} C | {r['rail']:.3f} | {r['vcm']:.3f} | {r['iunit']*1e6:.0f} | {r['hd3']:.1f} |")
    L.append("\n## Outside the temperature range (reported, not a design point; same width)\n")
    L.append("| corner | gm at VL_max (uA/V) | HD3 at VL_max (dBc) | lock rail (V) | unit current (uA) | HD3 at lock (dBc) |")
    L.append("|---|---|---|---|---|---|")
    for (s, t), o in sorted(outside.items(), key=lambda kv: (kv[0][1], SECTIONS.index(kv[0][0]))):
        lk = o["lock"]
        if lk and lk["rail"] > VL_MAX:
            tail = f"{lk['rail']:.3f} (above {VL_MAX:.2f} V: no lock) | {lk['iunit']*1e6:.0f} | {lk['hd3']:.1f}"
        elif lk:
            tail = f"{lk['rail']:.3f} | {lk['iunit']*1e6:.0f} | {lk['hd3']:.1f}"
        else:
            tail = "no lock | - | -"
        L.append(f"| {s} {t} C | {o['gm_top']*1e6:.0f} | {o['hd3_top']:.1f} | {tail} |")
    L.append(f"\n## Hand model (square law, tt/27 C fit: Vtn {vtn:.3f} V, Vtp {vtp:.3f} V)\n")
    L.append("| VL (V) | Vcm where A is stationary | VL/2+Vtn-Vtp | A (units of K) | Wn for 250 uA/V (um) |")
    L.append("|---|---|---|---|---|")
    for vl, h in hand.items():
        L.append(f"| {vl} | {h['vcm_opt']:.3f} | {h['vcm_rule']:.3f} | {h['A']:.3f} | {h['wn']:.1f} |")
    with open(a.md, "w") as f:
        f.write("\n".join(L) + "\n")
    print(f"sizing: dvcm {best:+.2f} V, Wn {wn:.1f} um, Wp {wp:.1f} um -> {a.out}")


if __name__ == "__main__":
    main()
