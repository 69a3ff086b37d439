#!/usr/bin/env python3
"""The architecture point, row by row (make budget-point): hand analysis (numpy) that puts the
measured coefficients of the budget's parts together for the point of analysis/budget_point.tsv
and predicts each row of spec/sky130.tsv at its worst corner, with its margin.

Inputs (every figure measured by the budget's own runs; nothing typed in here):
  point     analysis/budget_point.tsv: G (input units), N (units per transconductor), the unit's
            tcl/budget/unit_cells.tcl arguments, the corners of the transistor check
  unit      POINT_DIR/<corner>/: the unit benches at the point's own lock rail (gm_lock, gm_iunit,
            gm_hd3, gm_ac, gm_cmrr, gm_cmerr, gm_noise; junc/gm_ac and wired/gm_ac: gm -3 dB with
            the layout's junctions, and with junctions plus the planned floorplan's modelled wiring;
            cmfb/gm_cmerr_fb: the CM error with the node's own cm_fb), POINT_DIR/mc (30 draws,
            tt_mm: the unit's gm sigma), POINT_DIR/vbp and TODAY_DIR/vbp (the differential signal
            on the sources' bias node under mismatch), POINT_DIR/outside and TODAY_DIR/outside
            (lock rail at -40 C, current at 85 C)
  noise     analysis/budget_noise.py (A, B of the ladder; xi of the unit), and the transistor
            ladder's figure against the formula at G = 4 (NOISE_FIT: budget-noise's runs)
  mismatch  analysis/budget_mismatch.py: yield_of (the ladder's fc, ripple, rejection under
            per-unit, common and capacitor errors)
  area      AREA_TSV: analysis/budget_area.py on the point's unit floorplan, G and N
  kit       KIT_TSV: the MIM density; the MIM's matching coefficient is the kit model card's own
            (sw_mm_cmim of the combined library: sigma(dC/C) = sw_mm_cmim / sqrt(W L)), read from
            $PDK_ROOT, applied to the smallest ladder plate (each capacitor a floating plate)

The calibration of the wiring model against a real extraction (today's cell: lumped model
0.730 GHz against the extracted 0.709 at tt) is applied to the wired figure: the predicted
extracted gm -3 dB is wired * CAL_WIRED.

usage: budget_point.py POINT_TSV BUDGET_DIR OUT_TSV OUT_MD [-short]
  BUDGET_DIR holds the parts' runs: point/ (the point's unit, point/area/area.tsv), today/,
  xi/<variant>/ (analysis/budget_xi_variants.tsv), noise/noise_fit.tsv, kit/kit_coeffs.tsv
  -short: the mismatch yield with the short form's draws (CI)
       budget_point.py --case CASE_TSV BUDGET_DIR SOURCE...
  writes the committed CI case: every file this script reads (as "file<TAB>line", relative to
  BUDGET_DIR), its sources' sha256 in a "# sources:" header (tests/lib/study_case.py)
       budget_point.py --expand CASE_TSV DIR
  writes the case's files back under DIR (a BUDGET_DIR of its own)
"""
import hashlib
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget_mismatch as bm  # noqa: E402
import budget_noise as bn  # noqa: E402
import elliptic as E  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "spec", "sky130.tsv")
CAL_WIRED = 0.709 / 0.730   # today's cell: extracted / lumped wiring model, gm -3 dB at tt (reports/budget.md)
F3DB_MODEL_MIN = 1.15       # the budget's target with the modelled wiring (margin for the extraction)
AREA_MARGIN = 0.15          # the budget's margin to the area row
HD3_LEVEL_VPP = 0.3         # the unit's HD3 test level (spec row hd3)
HD3_FREQ = 5e6
YIELD_TARGET = 0.99


def read_point(path):
    p = {}
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            c = line.rstrip("\n").split("\t")
            if c[0] == "key":
                continue
            p[c[0]] = c[1]
    for k in ("G", "N", "unit", "corners", "area_variant"):
        if k not in p:
            sys.exit(f"budget_point: {path} has no '{k}' row")
    p["G"], p["N"] = int(p["G"]), int(p["N"])
    p["corners"] = p["corners"].split()
    p["outside"] = p.get("outside", "").split()
    return p


def read_spec(path=SPEC):
    rows = {}
    with open(path) as f:
        head = f.readline().rstrip("\n").split("\t")
        for line in f:
            r = dict(zip(head, line.rstrip("\n").split("\t")))
            rows[r["id"]] = r
    return rows


def limit(spec, rid):
    r = spec[rid]
    if r["sense"] == "range":
        lo, hi = r["limit"].split("..")
        return float(lo), float(hi)
    return float(r["limit"])


def name_value(path, need=()):
    d = {}
    if not os.path.exists(path):
        sys.exit(f"budget_point: {path} missing (run make budget-point)")
    with open(path) as f:
        for line in f:
            p = line.split()
            if len(p) == 2 and not p[0].startswith("#"):
                try:
                    d[p[0]] = float(p[1])
                except ValueError:
                    pass
    for k in need:
        if k not in d or not math.isfinite(d[k]):
            sys.exit(f"budget_point: {path}: '{k}' missing or not a number")
    return d


def tsv_value(path, name, column=1):
    """The value of row NAME (first column) in COLUMN (an index, or a header name) of a tsv."""
    with open(path) as f:
        head = None
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            c = line.rstrip("\n").split("\t")
            if head is None:
                head = c
                if c[0] == name:
                    continue
            if c[0] == name:
                j = head.index(column) if isinstance(column, str) else column
                return float(c[j])
    sys.exit(f"budget_point: {path} has no row {name}")


def area_rows(path):
    """(variant, total um2) of every variant of budget_area.py's area.tsv."""
    out = []
    with open(path) as f:
        head = f.readline().rstrip("\n").split("\t")
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            c = line.rstrip("\n").split("\t")
            out.append((c[0], float(c[head.index("total_um2")])))
    return out


def unit_figures(pdir, corners):
    """The transistor check, corner by corner."""
    u = {}
    for c in corners:
        d = os.path.join(pdir, c)
        u[c] = dict(
            rail=name_value(os.path.join(d, "gm_lock.tsv"), ["vl_lock"])["vl_lock"],
            gm=name_value(os.path.join(d, "gm_lock.tsv"), ["gm_lock"])["gm_lock"],
            i_unit=name_value(os.path.join(d, "gm_iunit.tsv"), ["i_unit"])["i_unit"],
            hd3=name_value(os.path.join(d, "gm_hd3.tsv"), ["hd3"])["hd3"],
            f3db=name_value(os.path.join(d, "gm_ac.tsv"), ["gm_f3db"])["gm_f3db"],
            f3db_junc=name_value(os.path.join(d, "junc", "gm_ac.tsv"), ["gm_f3db"])["gm_f3db"],
            f3db_wired=name_value(os.path.join(d, "wired", "gm_ac.tsv"), ["gm_f3db"])["gm_f3db"],
            cmrr=name_value(os.path.join(d, "gm_cmrr.tsv"), ["cmrr"])["cmrr"],
            cm_err=name_value(os.path.join(d, "gm_cmerr.tsv"), ["cm_err"])["cm_err"],
            cm_err_fb=name_value(os.path.join(d, "cmfb", "gm_cmerr_fb.tsv"), ["cm_err"])["cm_err"],
            vn=name_value(os.path.join(d, "gm_noise.tsv"), ["vn_unit", "vn_unit_1m"]),
        )
    return u


def outside_figures(odir, corners):
    out = {}
    for c in corners:
        d = os.path.join(odir, c)
        out[c] = dict(rail=name_value(os.path.join(d, "gm_lock.tsv"), ["vl_lock"])["vl_lock"],
                      i_unit=name_value(os.path.join(d, "gm_iunit.tsv"), ["i_unit"])["i_unit"])
    return out


def node_gain_max(G, f_hi):
    """Largest |V_node / V_in| of the ideal ladder's three nodes (differential), 100 kHz..f_hi, with
    gi = G gm: the input level at which the busiest node sees the unit's HD3 test level."""
    caps = E.design()["caps"]
    c1, c2, c3, cl = (caps[k] for k in ("C1", "C2", "C3", "CL"))
    g = E.GM
    worst = 0.0
    for f in np.geomspace(1e5, f_hi, 400):
        s = 2j * np.pi * f
        a = np.array([[s * (c1 + c2) + g, g, -s * c2],
                      [-g, s * cl, g],
                      [-s * c2, -g, s * (c3 + c2) + g]], complex)
        v = np.linalg.solve(a, np.array([G * g, 0, 0]))
        worst = max(worst, float(np.abs(v).max()))
    return worst


def mim_sigma(kit_tsv, N):
    """sigma(dC/C) of the smallest ladder capacitor built as one floating plate (times N), from the
    kit's MIM mismatch coefficient and the measured MIM density."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    card = os.path.join(pdk, "sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
    k = None
    with open(card) as f:
        for line in f:
            m = line.split("sw_mm_cmim")
            if len(m) == 2 and "=" in m[1]:
                k = float(m[1].split("=")[1].split(";")[0])
    if k is None:
        sys.exit(f"budget_point: no sw_mm_cmim in {card}")
    dens = tsv_value(kit_tsv, "mim_area_ff_um2")
    cmin = min(E.design()["caps"].values()) * 1e15 * N
    return k / math.sqrt(cmin / dens), k, cmin


def noise_rows(p, u, fit_tsv):
    """Input-referred noise per corner: the formula with the corner's band-weighted xi, times the
    transistor ladder's measured excess over the formula (budget-noise, G = 4 at tt)."""
    ratio = tsv_value(fit_tsv, "meas_G4") / tsv_value(fit_tsv, "pred_G4")
    per = {}
    for c, f in u.items():
        xi = bn.xi_band(f["vn"]["vn_unit"] * 1e-9, f["vn"]["vn_unit_1m"] * 1e-9)
        per[c] = (xi, bn.noise_uvrms(xi, p["G"], p["N"]) * ratio)
    return ratio, per


def loop_accuracy(s_u, s_cap, G, N, draws, step):
    """The largest common gm sigma (the tuning loop's lock error) that keeps >= 99 % of draws in
    spec at this per-unit sigma, or 0 when even a perfect loop does not."""
    if bm.yield_of(s_u, 0.0, s_cap, G, N, draws=draws, step=step)["all"] < YIELD_TARGET:
        return 0.0
    lo, hi = 0.0, 0.05
    for _ in range(8):
        mid = 0.5 * (lo + hi)
        if bm.yield_of(s_u, mid, s_cap, G, N, draws=draws, step=step)["all"] >= YIELD_TARGET:
            lo = mid
        else:
            hi = mid
    return lo


def units_for_yield(s_u, s_cap, G, draws, step, n_max=16):
    """Smallest N that reaches 99 % with a perfect loop (None beyond n_max)."""
    for n in range(1, n_max + 1):
        if bm.yield_of(s_u, 0.0, s_cap, G, n, draws=draws, step=step)["all"] >= YIELD_TARGET:
            return n
    return None


CM_OFFSETS = ("-0.003", "-0.001", "0.001", "0.003")   # tcl/budget/unit_corner.tcl: CM-ground errors at tt (V)
XI_FILE = os.path.join(ROOT, "analysis", "budget_xi_variants.tsv")
XI_CORNER = "tt_27_1v80"
XI_FILES = ("gm_lock.tsv", "gm_iunit.tsv", "gm_ac.tsv", "gm_noise.tsv", "gm_hd3.tsv")


def xi_variants():
    """name -> (unit_cells.tcl arguments, what) of analysis/budget_xi_variants.tsv."""
    out = {}
    with open(XI_FILE) as f:
        for line in f:
            if line.startswith("#") or not line.strip() or line.startswith("name\t"):
                continue
            c = line.rstrip("\n").split("\t")
            out[c[0]] = (c[1], c[2])
    return out


def xi_table(bdir):
    rows = []
    for n, (args, what) in xi_variants().items():
        d = os.path.join(bdir, "xi", n, XI_CORNER)
        a = args.split()
        km = float(a[a.index("km") + 1]) if "km" in a else 22.0
        dm = float(a[a.index("dm") + 1]) if "dm" in a else 8.0
        vn = name_value(os.path.join(d, "gm_noise.tsv"), ["vn_unit", "vn_unit_1m"])
        rows.append(dict(name=n, what=what, K=km / dm,
                         xi10=bn.xi_of(vn["vn_unit"] * 1e-9),
                         xi=bn.xi_band(vn["vn_unit"] * 1e-9, vn["vn_unit_1m"] * 1e-9),
                         i_unit=name_value(os.path.join(d, "gm_iunit.tsv"), ["i_unit"])["i_unit"],
                         f3db=name_value(os.path.join(d, "gm_ac.tsv"), ["gm_f3db"])["gm_f3db"],
                         rail=name_value(os.path.join(d, "gm_lock.tsv"), ["vl_lock"])["vl_lock"],
                         hd3=name_value(os.path.join(d, "gm_hd3.tsv"), ["hd3"])["hd3"]))
    return rows


CASE_FILES = ("gm_lock.tsv", "gm_iunit.tsv", "gm_hd3.tsv", "gm_ac.tsv", "gm_cmrr.tsv", "gm_cmerr.tsv",
              "gm_noise.tsv", "junc/gm_ac.tsv", "wired/gm_ac.tsv", "cmfb/gm_cmerr_fb.tsv")


def case_files(bdir):
    """The files main() reads, relative to BUDGET_DIR."""
    p = read_point(os.path.join(ROOT, "analysis", "budget_point.tsv"))
    files = [f"point/{c}/{f}" for c in p["corners"] for f in CASE_FILES]
    files += [f"point/tt_27_1v80/cmrr_ofs{dv}/gm_cmrr.tsv" for dv in CM_OFFSETS]
    for c in p["outside"]:
        files += [f"{tag}/outside/{c}/{f}" for tag in ("point", "today") for f in ("gm_lock.tsv", "gm_iunit.tsv")]
    files += [f"xi/{n}/{XI_CORNER}/{f}" for n in xi_variants() for f in XI_FILES]
    files += [f"alt_static/tt_27_1v80/{f}" for f in ("gm_lock.tsv", "gm_iunit.tsv", "gm_cmrr.tsv", "cmfb/gm_cmerr_fb.tsv")]
    files += [f"alt_static/tt_27_1v80/cmrr_ofs{dv}/gm_cmrr.tsv" for dv in CM_OFFSETS]
    files += ["alt_static/vbp/vbp_mc_summary.tsv"]
    files += ["point/mc/gm_mc_summary.tsv", "point/vbp/vbp_mc_summary.tsv", "today/vbp/vbp_mc_summary.tsv",
              "noise/noise_fit.tsv", "point/area/area.tsv", "kit/kit_coeffs.tsv"]
    return files


def case_write(argv):
    """The files budget_point.py reads, into one committed case (tests/cases/budget_point.tsv)."""
    out, bdir = argv[:2]
    sources = argv[2:]
    digests = " ".join(f"{s_} {hashlib.sha256(open(os.path.join(ROOT, s_), 'rb').read()).hexdigest()}" for s_ in sources)
    with open(out, "w") as f:
        f.write("# budget_point case: the files analysis/budget_point.py reads, written by it (--case)\n")
        f.write(f"# sources: {digests}\n")
        for name in case_files(bdir):
            src = os.path.join(bdir, name)
            if not os.path.exists(src):
                sys.exit(f"budget_point --case: {src} missing")
            with open(src) as g:
                for line in g:
                    f.write(f"{name}\t{line.rstrip(chr(10))}\n")


def case_expand(argv):
    case, dest = argv
    seen = {}
    with open(case) as f:
        for line in f:
            if line.startswith("#"):
                continue
            name, text = line.rstrip("\n").split("\t", 1)
            seen.setdefault(name, []).append(text)
    for name, lines in seen.items():
        path = os.path.join(dest, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as g:
            g.write("\n".join(lines) + "\n")
    return seen


def main(argv):
    if argv and argv[0] == "--case":
        return case_write(argv[1:])
    if argv and argv[0] == "--expand":
        return case_expand(argv[1:])
    short = "-short" in argv
    argv = [a for a in argv if a != "-short"]
    if len(argv) != 4:
        sys.exit(__doc__)
    point_tsv, bdir, out_tsv, out_md = argv
    pdir, tdir = os.path.join(bdir, "point"), os.path.join(bdir, "today")
    fit_tsv, kit_tsv = os.path.join(bdir, "noise", "noise_fit.tsv"), os.path.join(bdir, "kit", "kit_coeffs.tsv")
    area_tsv = os.path.join(pdir, "area", "area.tsv")
    p = read_point(point_tsv)
    p["s_cap"], k_mim, c_min = mim_sigma(kit_tsv, p["N"])
    spec = read_spec()
    u = unit_figures(pdir, p["corners"])
    draws, step = (1000, 0.2e6) if short else (bm.DRAWS, bm.GRID_STEP)

    rows = []   # (row, predicted, limit text, margin, met, where, how)

    def row(rid, value, lim, margin, met, where, how):
        rows.append((rid, value, lim, margin, met, where, how))

    # noise
    ratio, per = noise_rows(p, u, fit_tsv)
    c_n = max(per, key=lambda c: per[c][1])
    nlim = limit(spec, "noise")
    row("noise", per[c_n][1], f"<= {nlim:g}", nlim - per[c_n][1], per[c_n][1] <= nlim, c_n,
        f"formula xi^2/N (A/G + B/G^2), G {p['G']}, N {p['N']}, xi {per[c_n][0]:.3f} at {c_n}, "
        f"x {ratio:.3f} (transistor ladder over the formula at G = 4)")
    # unit current
    c_i = max(u, key=lambda c: u[c]["i_unit"])
    ilim = limit(spec, "i_unit")
    row("i_unit", u[c_i]["i_unit"], f"<= {ilim:g}", ilim - u[c_i]["i_unit"], u[c_i]["i_unit"] <= ilim, c_i,
        "unit benches at the point's own lock rail")
    # gm -3 dB with the modelled wiring (extraction-calibrated), against the budget's 1.15 and the row
    c_f = min(u, key=lambda c: u[c]["f3db_wired"])
    fpred = u[c_f]["f3db_wired"] * CAL_WIRED
    flim = limit(spec, "gm_f3db")
    row("gm_f3db", fpred, f">= {flim:g} (budget >= {F3DB_MODEL_MIN:g} with wiring)", fpred - F3DB_MODEL_MIN,
        fpred >= F3DB_MODEL_MIN, c_f,
        f"schematic {u[c_f]['f3db']:.3f}, + junctions {u[c_f]['f3db_junc']:.3f}, + modelled wiring "
        f"{u[c_f]['f3db_wired']:.3f} GHz x {CAL_WIRED:.3f} (model against extraction)")
    # HD3 at the filter's input range
    gmax = node_gain_max(p["G"], E.FC_HZ)
    vin_range = HD3_LEVEL_VPP / gmax
    c_h = max(u, key=lambda c: u[c]["hd3"])
    hlim = limit(spec, "hd3")
    row("hd3", u[c_h]["hd3"], f"<= {hlim:g}", hlim - u[c_h]["hd3"], u[c_h]["hd3"] <= hlim, c_h,
        f"the unit at {HD3_LEVEL_VPP} Vpp; the filter's input range (busiest node at that level, "
        f"gain up to {gmax:.2f} below fc) {vin_range*1e3:.0f} mVpp")
    # CMRR, CM error, lock rail
    c_c = min(u, key=lambda c: u[c]["cmrr"])
    clim = limit(spec, "cmrr")
    row("cmrr", u[c_c]["cmrr"], f">= {clim:g}", u[c_c]["cmrr"] - clim, u[c_c]["cmrr"] >= clim, c_c, "unit bench")
    c_e = max(u, key=lambda c: abs(u[c]["cm_err_fb"]))
    elim = limit(spec, "cm_err")
    row("cm_err", abs(u[c_e]["cm_err_fb"]), f"<= {elim:g}", elim - abs(u[c_e]["cm_err_fb"]),
        abs(u[c_e]["cm_err_fb"]) <= elim, c_e,
        "the termination unit with its node's cm_fb (as in the filter); the replica alone: "
        + ", ".join(f"{c} {u[c]['cm_err']:.1f}" for c in u))
    c_r = max(u, key=lambda c: u[c]["rail"])
    row("vl_lock", u[c_r]["rail"], "<= 1.65 (conditions vdd_local_max)", 1.65 - u[c_r]["rail"],
        u[c_r]["rail"] <= 1.65, c_r, "the lock rail of the unit")
    # area
    areas = area_rows(area_tsv)
    if p["area_variant"] not in dict(areas):
        sys.exit(f"budget_point: {area_tsv} has no variant '{p['area_variant']}'")
    area_um2 = dict(areas)[p["area_variant"]]
    best = min(areas, key=lambda a: a[1])
    alim = limit(spec, "area") * 1e6
    row("area", area_um2 / 1e6, f"<= {alim/1e6:g} (budget <= {alim*(1-AREA_MARGIN)/1e6:g})",
        (alim * (1 - AREA_MARGIN) - area_um2) / 1e6, area_um2 <= alim * (1 - AREA_MARGIN), "-",
        f"analysis/budget_area.py, G {p['G']}, N {p['N']}, {p['area_variant']}; smallest variant: "
        f"{best[0]}, {best[1]/1e6:.4f} mm2")
    # fc spread under the Monte Carlo
    mc = name_value(os.path.join(pdir, "mc", "gm_mc_summary.tsv"), ["gm_sigma_pct"])
    s_u = mc["gm_sigma_pct"] / 100.0
    y0 = bm.yield_of(s_u, 0.0, p["s_cap"], p["G"], p["N"], draws=draws, step=step)
    s_c = loop_accuracy(s_u, p["s_cap"], p["G"], p["N"], draws, step)
    n_need = units_for_yield(s_u, p["s_cap"], p["G"], draws, step)
    row("fc_mc", y0["all"] * 100, f">= {YIELD_TARGET*100:g} % of draws in fc, ripple, rej_2fc",
        (y0["all"] - YIELD_TARGET) * 100, y0["all"] >= YIELD_TARGET, "tt_mm",
        f"unit gm sigma {s_u*100:.2f} % (30 draws), a perfect loop, caps {p['s_cap']*100:.3f} % (kit {k_mim:g}/sqrt(WL), {c_min:.0f} fF): fc {y0['fc']*100:.1f} %, "
        f"ripple {y0['ripple']*100:.1f} %, rejection {y0['rej_2fc']*100:.1f} %; loop sigma allowed "
        f"{s_c*100:.2f} %; N for 99 % {n_need if n_need else '> 16'}")

    # outside the range in force, the sources' bias node under mismatch
    out_p = outside_figures(os.path.join(pdir, "outside"), p["outside"])
    out_t = outside_figures(os.path.join(tdir, "outside"), p["outside"])
    vb_p = name_value(os.path.join(pdir, "vbp", "vbp_mc_summary.tsv"), ["vbp_dm_1m_rms", "vbp_dm_1m_max", "gm_dm_sigma_pct"])
    vb_t = name_value(os.path.join(tdir, "vbp", "vbp_mc_summary.tsv"), ["vbp_dm_1m_rms", "vbp_dm_1m_max", "gm_dm_sigma_pct"])

    with open(out_tsv, "w") as f:
        f.write("row\tpredicted\tlimit\tmargin\tmet\tcorner\thow\n")
        for r in rows:
            f.write(f"{r[0]}\t{r[1]:.6g}\t{r[2]}\t{r[3]:.6g}\t{int(r[4])}\t{r[5]}\t{r[6]}\n")
        f.write(f"input_range_mVpp\t{vin_range*1e3:.6g}\t-\t-\t-\t-\tfilter input at the unit's HD3 level\n")
        f.write(f"dr_db\t{20*math.log10(vin_range/(2*math.sqrt(2))/(per[c_n][1]*1e-6)):.6g}\t-\t-\t-\t-\t"
                "input range (rms) over the worst noise\n")
        f.write(f"loop_sigma_pct\t{s_c*100:.6g}\t-\t-\t-\t-\tlargest common gm sigma for 99 %\n")
        f.write(f"unit_gm_sigma_pct\t{s_u*100:.6g}\t-\t-\t-\t-\t30 draws tt_mm\n")
        for c, o in out_p.items():
            f.write(f"outside_{c}\t{o['rail']:.6g}\t-\t-\t-\t-\trail (V), point; current {o['i_unit']:.6g} uA\n")
        for c, o in out_t.items():
            f.write(f"outside_today_{c}\t{o['rail']:.6g}\t-\t-\t-\t-\trail (V), today's cell; current {o['i_unit']:.6g} uA\n")
        f.write(f"vbp_dm_rms_point\t{vb_p['vbp_dm_1m_rms']:.6g}\t-\t-\t-\t-\tmV per V of differential input, 1 MHz\n")
        f.write(f"vbp_dm_rms_today\t{vb_t['vbp_dm_1m_rms']:.6g}\t-\t-\t-\t-\tmV per V of differential input, 1 MHz\n")

    md = ["# The architecture point, row by row (analysis/budget_point.py)", "",
          f"Point: G = {p['G']} input units (passband gain {p['G']/2:g}), N = {p['N']}, unit `{p['unit']}` "
          f"(tcl/budget/unit_cells.tcl), floorplan {p.get('floorplan', '-')}. Corners: {' '.join(p['corners'])}.",
          "", "| row | predicted (worst) | limit | margin | met | corner | how |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        md.append(f"| {r[0]} | {r[1]:.4g} | {r[2]} | {r[3]:+.4g} | {'yes' if r[4] else '**no**'} | {r[5]} | {r[6]} |")
    md += ["", f"Filter input range at the unit's HD3 level: {vin_range*1e3:.0f} mVpp; DR against the worst "
           f"noise {20*math.log10(vin_range/(2*math.sqrt(2))/(per[c_n][1]*1e-6)):.1f} dB.", "",
           "## The unit at transistor level", "",
           "| corner | lock rail (V) | gm (uA/V) | i_unit (uA) | gm -3 dB: schematic / +junctions / +wiring (GHz) | HD3 (dBc) | CMRR (dB) | CM error: replica / node cm_fb (mV) | vn 10 MHz (nV/rtHz) | xi | noise (uVrms) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, f in u.items():
        md.append(f"| {c} | {f['rail']:.3f} | {f['gm']:.1f} | {f['i_unit']:.1f} | {f['f3db']:.3f} / {f['f3db_junc']:.3f} / "
                  f"{f['f3db_wired']:.3f} | {f['hd3']:.1f} | {f['cmrr']:.1f} | {f['cm_err']:.1f} / {f['cm_err_fb']:.1f} | "
                  f"{f['vn']['vn_unit']:.2f} | {per[c][0]:.3f} | {per[c][1]:.0f} |")
    ofs = [(0.0, u["tt_27_1v80"]["cmrr"])] if "tt_27_1v80" in u else []
    for dv in CM_OFFSETS:
        ofs.append((float(dv), name_value(os.path.join(pdir, "tt_27_1v80", f"cmrr_ofs{dv}", "gm_cmrr.tsv"), ["cmrr"])["cmrr"]))
    md += ["", "## CMRR against an error of the CM ground (tt_27_1v80, the finder's CM ground shifted)", "",
           "| CM-ground error (mV) | " + " | ".join(f"{d*1e3:+.0f}" for d, _ in sorted(ofs)) + " |",
           "|---|" + "---|" * len(ofs),
           "| CMRR (dB) | " + " | ".join(f"{c:.1f}" for _, c in sorted(ofs)) + " |"]
    with open(out_tsv, "a") as f:
        for d, c in sorted(ofs):
            f.write(f"cmrr_ofs_{d*1e3:+.0f}mV\t{c:.6g}\t-\t-\t-\ttt_27_1v80\tCMRR with the CM ground off by this much\n")
    # the alternative with a static bias for the sources, at tt
    adir = os.path.join(bdir, "alt_static", "tt_27_1v80")
    a_ofs = [(0.0, name_value(os.path.join(adir, "gm_cmrr.tsv"), ["cmrr"])["cmrr"])]
    for dv in CM_OFFSETS:
        a_ofs.append((float(dv), name_value(os.path.join(adir, f"cmrr_ofs{dv}", "gm_cmrr.tsv"), ["cmrr"])["cmrr"]))
    a_vb = name_value(os.path.join(bdir, "alt_static", "vbp", "vbp_mc_summary.tsv"), ["vbp_dm_1m_rms", "draws_off"])
    a_iu = name_value(os.path.join(adir, "gm_iunit.tsv"), ["i_unit"])["i_unit"]
    a_fb = name_value(os.path.join(adir, "cmfb", "gm_cmerr_fb.tsv"), ["cm_err"])["cm_err"]
    md += ["", "## The alternative: the sources on a static bias (the point file's alt_static, tt_27_1v80)", "",
           f"Differential signal on the sources' bias under mismatch {a_vb['vbp_dm_1m_rms']:.3g} mV/V rms (30 draws; "
           f"{a_vb['draws_off']:.0f} draws off their operating point); i_unit {a_iu:.1f} uA; CM error with the node's cm_fb "
           f"{a_fb:.1f} mV. Its CMRR against an error of the CM ground:", "",
           "| CM-ground error (mV) | " + " | ".join(f"{d*1e3:+.0f}" for d, _ in sorted(a_ofs)) + " |",
           "|---|" + "---|" * len(a_ofs),
           "| CMRR (dB) | " + " | ".join(f"{c:.1f}" for _, c in sorted(a_ofs)) + " |"]
    with open(out_tsv, "a") as f:
        f.write(f"alt_static_vbp_dm_rms\t{a_vb['vbp_dm_1m_rms']:.6g}\t-\t-\t-\ttt_mm\tdraws off {a_vb['draws_off']:.0f}\n")
        for d, c in sorted(a_ofs):
            f.write(f"alt_static_cmrr_ofs_{d*1e3:+.0f}mV\t{c:.6g}\t-\t-\t-\ttt_27_1v80\t-\n")
    xt = xi_table(bdir)
    with open(out_tsv, "a") as f:
        for r in xt:
            f.write(f"xi_{r['name']}\t{r['xi']:.6g}\t-\t-\t-\t{XI_CORNER}\tK {r['K']:.3g}, i_unit {r['i_unit']:.5g} uA, "
                    f"gm -3 dB {r['f3db']:.4g} GHz, rail {r['rail']:.4g} V\n")
    md += ["", f"## The unit's noise against K and its diodes ({XI_CORNER}, each at its own lock rail; "
           "analysis/budget_xi_variants.tsv)", "",
           "| variant | K | xi at 10 MHz | xi band-weighted | i_unit (uA) | gm -3 dB (GHz) | lock rail (V) | HD3 (dBc) | what |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in xt:
        md.append(f"| {r['name']} | {r['K']:.3g} | {r['xi10']:.3f} | {r['xi']:.3f} | {r['i_unit']:.1f} | {r['f3db']:.3f} | "
                  f"{r['rail']:.3f} | {r['hd3']:.1f} | {r['what']} |")
    md += ["", f"Unit gm sigma under mismatch (30 draws, tt_mm): {s_u*100:.2f} %.",
           "", "## The sources' bias node under mismatch (30 draws, tt_mm, mV per V of differential input at 1 MHz)", "",
           "| cell | rms | largest |", "|---|---|---|",
           f"| today's gm_unit (vbp) | {vb_t['vbp_dm_1m_rms']:.2f} | {vb_t['vbp_dm_1m_max']:.2f} |",
           f"| the point | {vb_p['vbp_dm_1m_rms']:.3g} | {vb_p['vbp_dm_1m_max']:.3g} |",
           "", "## Outside the temperature range in force", "",
           "| corner | lock rail today / point (V) | current today / point (uA) |", "|---|---|---|"]
    for c in p["outside"]:
        md.append(f"| {c} | {out_t[c]['rail']:.3f} / {out_p[c]['rail']:.3f} | {out_t[c]['i_unit']:.1f} / {out_p[c]['i_unit']:.1f} |")
    with open(out_md, "w") as f:
        f.write("\n".join(md) + "\n")
    print("\n".join(md[:len(rows) + 5]))


if __name__ == "__main__":
    main(sys.argv[1:])
