#!/usr/bin/env python3
"""Wiring model of gm_unit's drawing (make budget-floorplan): capacitance per drawn feature, from
test structures drawn with the layout's own primitives and extracted by Magic
(tcl/budget/wiring_structs.tcl), applied to the drawing's own geometry
(tcl/budget/wiring_geom.tcl) and held against the C-only extraction of gm_unit, node by node.

The terms (every coefficient measured on a structure of its own, none fitted to the unit):
  row     a device row as lib/rows.tcl draws it (li strips with met1 pads, gate bar, met2 buses over
          the strips), per pair of its nets (gate g, drain d, source s, body b, and gnd when the body
          is a well): C = a nf W + b nf + c W + e + (f W + h) [nf odd], per kind and L; narrow
          single-finger rows C = c W + e. Body b is the region's net (gnd in a p-tap region).
  well    an n-well to the substrate: per um2 of well and per um of its edge
  stack   two rows of a region one above the other (row pitch of rows.tcl): the coupling between
          the lower row's nets and the upper row's, per um of their common length, and the change of
          each row's coupling to its body
  line    a straight met2 bus (0.26 um), met3 trunk or met4 strap (0.34 um): to the ground plane per
          um and per end; to the nearest parallel line of its layer per um, f(gap), and the part of
          its ground coupling that neighbour takes, h(gap), on each side (the extraction couples
          nearest neighbours only); over an n-well the ground part goes to the well's net
  cross   one line crossing another of another layer (met1 ring side under a met2 bus, met2 under
          met3, met2 under met4, met3 under met4): per crossing
  over    a met3 line across a device row (trunk over the rows) per um of the crossing, to each of
          the row's nets; a met4 line along a row (strap over the rows) per um, by the band it
          lies over (drain bus, source bus, gate bar, strips)

usage:
  budget_wiring.py fit STRUCTS_DIR MODEL_TSV
  budget_wiring.py check MODEL_TSV GEOM_DIR PEXC_SPICE OUT_DIR [TOL]
  budget_wiring.py case MODEL_TSV GEOM_DIR PEXC_SPICE GDS_BBOX CASE_TSV SOURCES...
  budget_wiring.py check-case CASE_TSV [TOL]        (the committed case alone: no Magic, no extraction)
Numbers in the geometry files are 5 nm units; the model works in um and fF.
"""
import collections
import hashlib
import math
import os
import re
import sys

import numpy as np

U = 0.005                      # um per drawing unit (lib/paint.tcl: 5 nm grid)
TOL = 0.20                     # per-node tolerance of the check
PAIR_TOL = 0.30                # per coupling of a held node, for the couplings of PAIR_MIN fF and more
PAIR_MIN = 5.0
WIDE_FEATURES = ("nfW", "nf", "W", "1", "oddW", "odd")
WIDE_UNITS = ("fF/um", "fF", "fF/um", "fF", "fF/um", "fF")
NARROW_FEATURES = ("W", "1")
NARROW_UM = 0.72               # lib/rows.tcl NARROW: below it a row has one finger, drain bus below
LINE_W = {"m1": 46, "m2": 52, "m3": 68, "m4": 68}   # drawn widths (ring met1, bus, trunk, strap)
HALO_UM = 8.0                  # the kit's sidehalo: no coupling beyond it
# the unit's nets the check holds (internal nodes and outputs) and the others it reports
CHECK_NODES = ("v1", "v2", "v3", "v4", "vbp", "outp", "outn")
REPORT_NODES = ("inp", "inn", "vcmc", "vbs", "vl", "vdd")
SWAP = {"v1": "v3", "v3": "v1", "v2": "v4", "v4": "v2", "inp": "inn", "inn": "inp",
        "outn": "outp", "outp": "outn"}


def die(msg):
    raise SystemExit(f"ERROR: budget_wiring.py: {msg}")


def pair(a, b):
    return (a, b) if a <= b else (b, a)


# ---------------------------------------------------------------------------------------------
# fit: coefficients from the test structures
# ---------------------------------------------------------------------------------------------
def read_structs(sdir):
    structs = {}
    with open(os.path.join(sdir, "structs.tsv")) as f:
        next(f)
        for line in f:
            c = line.rstrip("\n").split("\t")
            structs[int(c[0])] = dict(type=c[1], par=c[2].split(), nets=c[3].split(),
                                      box=[int(x) for x in c[4].split()] if len(c) > 4 and c[4] else [])
    caps = collections.defaultdict(lambda: collections.defaultdict(float))
    with open(os.path.join(sdir, "caps.tsv")) as f:
        next(f)
        for line in f:
            i, a, b, c = line.rstrip("\n").split("\t")
            caps[int(i)][pair(role(a), role(b))] += float(c)
    if not structs or not caps:
        die(f"no structures or no capacitances in {sdir}")
    return structs, caps


def role(net):
    """sNNN_x -> x (g d s w m l0 ag ...); gnd and the substrate stay gnd."""
    m = re.match(r"^s\d+_(\w+)$", net)
    if m:
        return m.group(1)
    if net.lower() in ("gnd", "vsubs", "0"):
        return "gnd"
    die(f"test-structure net '{net}' has no structure prefix")


def body_role(kind):
    """The row's body in the structure: the n-well (w) for a pfet, the p-tap ring (gnd) else."""
    return "w" if kind == "plvt" else "gnd"


def row_pairs(kind):
    """The pairs a row model carries, with the structure's roles: body b is w or gnd."""
    roles = ["g", "d", "s", "b"] + (["gnd"] if kind == "plvt" else [])
    return [pair(a, b) for i, a in enumerate(roles) for b in roles[i + 1:]
            if not (a == "b" and b == "gnd")]


def struct_role(r, kind):
    return body_role(kind) if r == "b" else r


def wide_features(W, nf):
    odd = nf % 2
    return [nf * W, nf, W, 1.0, odd * W, odd]


ROW_STYLE = {"row": "m2", "row1": "m1"}       # met2 buses (gm_half today) or met1 buses (under MIM)
STACK_STYLE = {"stack": "m2", "stack1": "m1"}


def fit_rows(structs, caps):
    """Per (style, kind, L, wide|narrow) and pair: least squares over the structures' W and nf."""
    groups = collections.defaultdict(list)
    for i, s in structs.items():
        if s["type"] not in ROW_STYLE:
            continue
        k, W, L, nf = s["par"][0], float(s["par"][1]), float(s["par"][2]), int(s["par"][3])
        groups[(ROW_STYLE[s["type"]], k, L, "narrow" if W < NARROW_UM else "wide")].append((W, nf, caps[i]))
    rows, resid = {}, {}
    for key, pts in groups.items():
        st, k, L, form = key
        X = np.array([wide_features(W, nf) if form == "wide" else [W, 1.0] for W, nf, _ in pts])
        coefs = {}
        worst = 0.0
        for p in row_pairs(k):
            y = np.array([c.get(pair(struct_role(p[0], k), struct_role(p[1], k)), 0.0) for _, _, c in pts])
            beta, *_ = np.linalg.lstsq(X, y, rcond=None)
            coefs[p] = beta
            worst = max(worst, float(np.max(np.abs(X @ beta - y))))
        rows[key] = coefs
        resid[key] = worst
    return rows, resid


def nwell_box(box):
    """n-well of a ring box: 40 units (0.2 um) beyond it (paint::ring_cell, gm_half.tcl)."""
    x1, y1, x2, y2 = box
    return (x1 - 40, y1 - 40, x2 + 40, y2 + 40)


def box_ap(box, unit=U):
    """Area and perimeter (um2, um) of a box given in drawing units (or in um with unit=1)."""
    x1, y1, x2, y2 = box
    w, h = (x2 - x1) * unit, (y2 - y1) * unit
    return w * h, 2 * (w + h)


def fit_well(structs, caps):
    A, y = [], []
    for i, s in structs.items():
        if s["type"] in ("row", "rowm", "stack", "row1", "stack1", "rowm1") and s["par"][0] == "plvt":
            a, p = box_ap(nwell_box(s["box"]))
            A.append([a, p])
            y.append(caps[i].get(pair("w", "gnd"), 0.0))
    beta, *_ = np.linalg.lstsq(np.array(A), np.array(y), rcond=None)
    err = float(np.max(np.abs(np.array(A) @ beta - np.array(y)) / np.array(y)))
    return dict(area=beta[0], perim=beta[1]), err


def eval_row(model, kind, W, L, nf, style="m2"):
    """Pair capacitances (roles g d s b [gnd]) of one row, fF. A narrow row (one finger, drain
    carried down on met2) is drawn the same way in both styles."""
    form = "narrow" if W < NARROW_UM else "wide"
    if form == "narrow":
        style = "m2"
        if nf != 1:
            die(f"a row narrower than {NARROW_UM} um must have one finger ({kind} W {W} nf {nf})")
    Ls = sorted(L_ for (st, k, L_, f) in model["rows"] if st == style and k == kind and f == form)
    if not Ls:
        die(f"no row coefficients for {kind} ({form} rows, {style} buses)")
    x = np.array(wide_features(W, nf) if form == "wide" else [W, 1.0])

    def at(L_):
        return {p: float(x @ b) for p, b in model["rows"][(style, kind, L_, form)].items()}
    if L <= Ls[0] or L >= Ls[-1]:
        # outside the measured lengths: the nearest one
        return at(Ls[0] if L <= Ls[0] else Ls[-1])
    hi = next(L_ for L_ in Ls if L_ >= L)
    lo = max(L_ for L_ in Ls if L_ <= L)
    if hi == lo:
        return at(lo)
    t = (L - lo) / (hi - lo)
    a, b = at(lo), at(hi)
    return {p: (1 - t) * a[p] + t * b[p] for p in a}


def fit_stacks(structs, caps, model):
    """Per style and kind (and the stack's L): per um of the rows' common length, the coupling
    between the lower row's nets (a*) and the upper row's (b*), and the change of each row's
    coupling to its body (and, for a pfet, to gnd) against two rows alone."""
    out = {}
    for i, s in structs.items():
        if s["type"] not in STACK_STYLE:
            continue
        st = STACK_STYLE[s["type"]]
        k, W, L = s["par"][0], float(s["par"][1]), float(s["par"][2])
        nfa, nfb, ov = int(s["par"][3]), int(s["par"][4]), float(s["par"][5])
        c = caps[i]
        coef = {}
        for x in "gds":
            for y in "gds":
                coef[("a" + x, "b" + y)] = c.get(pair("a" + x, "b" + y), 0.0) / ov
        alone = {"a": eval_row(model, k, W, L, nfa, st), "b": eval_row(model, k, W, L, nfb, st)}
        ends = ["b", "gnd"] if k == "plvt" else ["b"]
        for r in "ab":
            for x in "gds":
                for e in ends:
                    got = c.get(pair(r + x, struct_role(e, k)), 0.0)
                    coef[(r + x, e)] = (got - alone[r][pair(x, e)]) / ov
        out.setdefault((st, k), []).append((L, coef))
    return out


def fit_over(structs, caps):
    """A trunk across a row: met3 over a met2-bus row, met2 over a met1-bus row (per um of the
    crossing, mean of the three positions: a trunk lands where it lands); a strap along a row: met4
    per um, by band. To the row's roles and to gnd/body."""
    across = collections.defaultdict(list)
    along = {}
    for i, s in structs.items():
        if s["type"] == "rowm":
            k, W, L, nf, layer, pos, ln = s["par"]
        elif s["type"] == "rowm1":
            k, W, L, nf, pos, ln = s["par"]
            layer = "m2"
        else:
            continue
        c = caps[i]
        roles = ["g", "d", "s", "b"] + (["gnd"] if k == "plvt" else [])
        v = {r: c.get(pair("m", struct_role(r, k)), 0.0) / float(ln) for r in roles}
        if layer in ("m3", "m2"):
            across[(layer, k, float(L))].append(v)
        else:
            along[(k, float(L), pos)] = v
    avg = {key: {r: float(np.mean([v[r] for v in vs])) for r in vs[0]} for key, vs in across.items()}
    return avg, along


def fit_plate(structs, caps):
    """A MIM bottom plate (met3) over met1-bus rows: to each of the row's nets per um of row length
    (buses, gate bar) and per um2 of the row (the li strips): C = a len + b len W, over the kinds
    measured; to an n-well body per um2 of well; to a met1 or met2 line per um under it."""
    pts = []
    well = []
    for i, s in structs.items():
        if s["type"] == "plate":
            k, W, L, nf, ln = s["par"][0], float(s["par"][1]), float(s["par"][2]), int(s["par"][3]), float(s["par"][4])
            pts.append((ln, W, caps[i]))
            if k == "plvt":
                a, _ = box_ap(nwell_box(s["box"]))
                well.append(caps[i].get(pair("p", "w"), 0.0) / a)
    out = {}
    X = np.array([[ln, ln * W] for ln, W, _ in pts])
    for r in "gds":
        y = np.array([c.get(pair("p", r), 0.0) for _, _, c in pts])
        beta, *_ = np.linalg.lstsq(X, y, rcond=None)
        out[r] = beta
    out["well"] = float(np.mean(well))
    for i, s in structs.items():
        if s["type"] == "plateline":
            out["line_" + s["par"][0]] = caps[i][pair("p", "l0")] / 10.0
    return out


def fit_lines(structs, caps):
    out = {}
    single = collections.defaultdict(dict)
    pairs = collections.defaultdict(dict)
    for i, s in structs.items():
        if s["type"] != "lines":
            continue
        layer, w, ln = s["par"][0], float(s["par"][1]), float(s["par"][2])
        gaps = [float(g) for g in s["par"][3:]]
        if not gaps:
            single[layer][ln] = caps[i][pair("l0", "gnd")]
        elif len(gaps) == 1:
            pairs[layer][gaps[0]] = (ln, caps[i][pair("l0", "l1")], caps[i][pair("l0", "gnd")])
    for layer in single:
        (l1, c1), (l2, c2) = sorted(single[layer].items())[:2]
        c_um = (c2 - c1) / (l2 - l1)
        c_end = (c1 - c_um * l1) / 2.0
        g, f, h = [], [], []
        for gap, (ln, cc, cg) in sorted(pairs[layer].items()):
            g.append(gap)
            f.append(cc / ln)
            h.append((c_um * ln + 2 * c_end - cg) / ln)
        out[layer] = dict(c_um=c_um, c_end=c_end, gap=g, f=f, h=h)
    return out


def fit_cross(structs, caps):
    out = {}
    for i, s in structs.items():
        if s["type"] == "cross":
            lo, up, n = s["par"]
            out[(lo, up)] = caps[i][pair("lo", "up")] / int(n)
    return out


def fit(sdir):
    structs, caps = read_structs(sdir)
    model = {}
    model["rows"], resid = fit_rows(structs, caps)
    model["well"], well_err = fit_well(structs, caps)
    model["stack"] = fit_stacks(structs, caps, model)
    model["across"], model["along"] = fit_over(structs, caps)
    model["plate"] = fit_plate(structs, caps)
    model["lines"] = fit_lines(structs, caps)
    model["cross"] = fit_cross(structs, caps)
    model["fit_notes"] = dict(row_resid=resid, well_err=well_err)
    return model


# ---------------------------------------------------------------------------------------------
# the model as a table (wiring_model.tsv): name, value, unit, what; and back
# ---------------------------------------------------------------------------------------------
def model_rows(model):
    out = []
    for (st, k, L, form), coefs in sorted(model["rows"].items()):
        feats = WIDE_FEATURES if form == "wide" else NARROW_FEATURES
        units = WIDE_UNITS if form == "wide" else ("fF/um", "fF")
        for p, beta in coefs.items():
            for fe, un, v in zip(feats, units, beta):
                out.append((f"row/{st}/{k}/{L:g}/{form}/{p[0]}-{p[1]}/{fe}", v, un,
                            f"{k} row L {L:g} um ({st} buses), {p[0]}-{p[1]}: coefficient of {fe}"))
    out.append(("well/area", model["well"]["area"], "fF/um2", "n-well to substrate per area"))
    out.append(("well/perim", model["well"]["perim"], "fF/um", "n-well to substrate per edge length"))
    for (st, k), lst in sorted(model["stack"].items()):
        for L, coef in lst:
            for p, v in sorted(coef.items()):
                out.append((f"stack/{st}/{k}/{L:g}/{p[0]}-{p[1]}", v, "fF/um",
                            f"stacked {k} rows ({st} buses): lower a, upper b, per um of common length"))
    for (layer, k, L), v in sorted(model["across"].items()):
        for r, c in v.items():
            out.append((f"across/{layer}/{k}/{L:g}/{r}", c, "fF/um",
                        f"{layer} trunk across a {k} row, to its {r}, per um of crossing"))
    for (k, L, pos), v in sorted(model["along"].items()):
        for r, c in v.items():
            out.append((f"along/m4/{k}/{L:g}/{pos}/{r}", c, "fF/um", f"met4 along a {k} row over {pos}, to its {r}, per um"))
    for r in "gds":
        a, b = model["plate"][r]
        out.append((f"plate/row/{r}/len", a, "fF/um", f"MIM bottom plate over a met1-bus row: to its {r}, per um of row"))
        out.append((f"plate/row/{r}/area", b, "fF/um2", f"MIM bottom plate over a met1-bus row: to its {r}, per um2 (length x W)"))
    out.append(("plate/well", model["plate"]["well"], "fF/um2", "MIM bottom plate over an n-well, to the well, per um2"))
    for layer in ("m1", "m2"):
        out.append((f"plate/line/{layer}", model["plate"]["line_" + layer], "fF/um",
                    f"MIM bottom plate over a {layer} line (0.26 um), per um"))
    for layer, d in sorted(model["lines"].items()):
        out.append((f"line/{layer}/c_um", d["c_um"], "fF/um", f"{layer} line alone to the ground plane"))
        out.append((f"line/{layer}/c_end", d["c_end"], "fF", f"{layer} line, each end"))
        for g, f, h in zip(d["gap"], d["f"], d["h"]):
            out.append((f"line/{layer}/f/{g:g}", f, "fF/um", f"{layer} to its neighbour at {g:g} um"))
            out.append((f"line/{layer}/h/{g:g}", h, "fF/um", f"{layer} ground part taken by a neighbour at {g:g} um"))
    for (lo, up), v in sorted(model["cross"].items()):
        out.append((f"cross/{lo}/{up}", v, "fF", f"{up} crossing {lo}, per crossing"))
    return out


def write_model(model, path):
    with open(path, "w") as f:
        f.write("# wiring model of gm_unit's drawing (analysis/budget_wiring.py fit): name value unit what\n")
        f.write("name\tvalue\tunit\twhat\n")
        for n, v, u, w in model_rows(model):
            f.write(f"{n}\t{v:.6g}\t{u}\t{w}\n")


def parse_model(lines):
    """The model from its table rows (name, value) -- wiring_model.tsv or the CI case."""
    model = dict(rows={}, well={}, stack={}, across={}, along={}, plate={}, lines={}, cross={})
    rows = collections.defaultdict(lambda: collections.defaultdict(dict))
    stack = collections.defaultdict(dict)
    plate = collections.defaultdict(dict)
    lines_ = collections.defaultdict(lambda: dict(gap={}, h={}))
    for name, val in lines:
        v = float(val)
        p = name.split("/")
        if p[0] == "row":
            st, k, L, form, pr, fe = p[1], p[2], float(p[3]), p[4], tuple(p[5].split("-")), p[6]
            rows[(st, k, L, form)][pr][fe] = v
        elif p[0] == "well":
            model["well"][p[1]] = v
        elif p[0] == "stack":
            stack[(p[1], p[2], float(p[3]))][tuple(p[4].split("-"))] = v
        elif p[0] == "across":
            model["across"].setdefault((p[1], p[2], float(p[3])), {})[p[4]] = v
        elif p[0] == "along":
            model["along"].setdefault((p[2], float(p[3]), p[4]), {})[p[5]] = v
        elif p[0] == "plate":
            if p[1] == "row":
                plate[p[2]][p[3]] = v
            elif p[1] == "well":
                model["plate"]["well"] = v
            else:
                model["plate"]["line_" + p[2]] = v
        elif p[0] == "line":
            d = lines_[p[1]]
            if p[2] in ("c_um", "c_end"):
                d[p[2]] = v
            else:
                d["gap" if p[2] == "f" else "h"][float(p[3])] = v
        elif p[0] == "cross":
            model["cross"][(p[1], p[2])] = v
        else:
            die(f"unknown model row '{name}'")
    for key, prs in rows.items():
        feats = WIDE_FEATURES if key[3] == "wide" else NARROW_FEATURES
        model["rows"][key] = {pr: np.array([fe[x] for x in feats]) for pr, fe in prs.items()}
    for (st, k, L), coef in stack.items():
        model["stack"].setdefault((st, k), []).append((L, coef))
    for r, d in plate.items():
        model["plate"][r] = np.array([d["len"], d["area"]])
    for layer, d in lines_.items():
        gs = sorted(d["gap"])
        model["lines"][layer] = dict(c_um=d["c_um"], c_end=d["c_end"], gap=gs,
                                     f=[d["gap"][g] for g in gs], h=[d["h"][g] for g in gs])
    return model


def read_model(path):
    rows = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or line.startswith("name\t") or not line.strip():
                continue
            c = line.rstrip("\n").split("\t")
            rows.append((c[0], c[1]))
    return parse_model(rows)


# ---------------------------------------------------------------------------------------------
# a drawn layout as the model sees it
# ---------------------------------------------------------------------------------------------
class Layout:
    """rows: dict(kind W L nf g d s body x0 x1 y0 below top style) in um (style m2: met2 buses as
    gm_half draws them, m1: met1 buses); wells: (net, box um); regions: (kind, net, box um);
    stacks: (lower, upper, overlap um); lines: dict(layer, net, o 'h'/'v', a0, a1 along, c centre
    across, w width) in um; plate: None or dict(net, frac) -- a MIM bottom plate over the whole cell
    covering the fraction frac of it; extra: (a, b, c_fF, what) terms computed elsewhere."""

    def __init__(self):
        self.rows, self.wells, self.regions, self.stacks, self.lines, self.extra = [], [], [], [], [], []
        self.plate = None


def read_geom(path):
    recs = []
    with open(path) as f:
        for line in f:
            if line.strip():
                recs.append(line.rstrip("\n").split("\t"))
    return recs


def unit_layout(half_recs, unit_recs):
    """gm_unit as drawn: the half as recorded, its mirror image about x = 0 with the nets exchanged
    (v1/v3, v2/v4, inp/inn, outn/outp), the straps across; every net named as the schematic names it."""
    lay = Layout()
    rows_by_region = collections.defaultdict(list)
    for side, sx, nm in (("L", 1, lambda n: n), ("R", -1, lambda n: SWAP.get(n, n))):
        region_net = {}
        for r in half_recs:
            if r[0] == "region":
                reg, kind, net = r[1], r[2], r[3]
                x1, y1, x2, y2 = (int(v) * U for v in r[4:8])
                xa, xb = sorted((sx * x1, sx * x2))
                box = (xa, y1, xb, y2)
                region_net[reg] = nm(net)
                lay.regions.append((kind, nm(net), box))
                if kind == "n":
                    lay.wells.append((nm(net), (xa - 0.2, y1 - 0.2, xb + 0.2, y2 + 0.2)))
                lay.lines.append(dict(layer="ring", net=nm(net), o="v", a0=y1, a1=y2,
                                      c=sx * (x1 + 29 * U), w=LINE_W["m1"] * U))
        for r in half_recs:
            if r[0] == "row":
                reg, name, share, kind = r[1:5]
                x0, y0, W, L, nf = int(r[5]), int(r[6]), int(r[7]), int(r[8]), int(r[9])
                g, d, s = r[10:13]
                x1, top, below = int(r[13]), int(r[14]), int(r[15])
                xa, xb = sorted((sx * x0 * U, sx * x1 * U))
                row = dict(kind=kind, W=W * U, L=L * U, nf=nf, g=nm(g), d=nm(d), s=nm(s),
                           body=region_net[reg], x0=xa, x1=xb, y0=y0 * U, below=below * U,
                           top=top * U, name=f"{name}.{side}", region=(side, reg))
                lay.rows.append(row)
                rows_by_region[(side, reg)].append(row)
            elif r[0] == "bus":
                net, ya, yb, xr, xt = r[1], int(r[2]), int(r[3]), int(r[4]), int(r[5])
                a0, a1 = sorted((sx * (xt - 38) * U, sx * xr * U))
                lay.lines.append(dict(layer="m2", net=nm(net), o="h", a0=a0, a1=a1,
                                      c=(ya + yb) / 2 * U, w=(yb - ya) * U, kind="bus"))
            elif r[0] == "trunk":
                net, x, y0, y1 = r[1], int(r[2]), int(r[3]), int(r[4])
                lay.lines.append(dict(layer="m3", net=nm(net), o="v", a0=y0 * U, a1=y1 * U,
                                      c=sx * x * U, w=LINE_W["m3"] * U, kind="trunk"))
    for r in unit_recs:
        if r[0] == "strap":
            net, xl, xr, y = r[1], int(r[3]), int(r[4]), int(r[5])
            lay.lines.append(dict(layer="m4", net=net, o="h", a0=xl * U, a1=xr * U, c=y * U,
                                  w=LINE_W["m4"] * U, kind="strap"))
    for reg, rows in rows_by_region.items():
        rows.sort(key=lambda r: r["y0"])
        for lo, up in zip(rows, rows[1:]):
            ov = min(lo["x1"], up["x1"]) - max(lo["x0"], up["x0"])
            if ov > 0:
                lay.stacks.append((lo, up, ov))
    return lay


# ---------------------------------------------------------------------------------------------
# prediction
# ---------------------------------------------------------------------------------------------
class Caps:
    """Pair capacitances with what they come from."""

    def __init__(self):
        self.c = collections.defaultdict(float)
        self.what = collections.defaultdict(lambda: collections.defaultdict(float))

    def add(self, a, b, c, what):
        if a == b or c == 0.0:
            return
        p = pair(a, b)
        self.c[p] += c
        self.what[p][what] += c

    def node_total(self, n):
        return sum(c for p, c in self.c.items() if n in p)

    def node_parts(self, n):
        parts = collections.defaultdict(float)
        for p, ws in self.what.items():
            if n in p:
                for w, c in ws.items():
                    parts[w] += c
        return parts


def interp_gap(d, key, gap):
    g, v = d["gap"], d[key]
    if gap >= HALO_UM:
        return 0.0
    if gap <= g[0]:
        return v[0]
    if gap >= g[-1]:
        # beyond the largest measured gap: the sidewall law ~ 1/gap, zero beyond the halo
        return v[-1] * g[-1] / gap
    return float(np.interp(gap, g, v))


def nearest_L(options, L):
    return min(options, key=lambda x: abs(x - L))


def row_roles(row):
    return {"g": row["g"], "d": row["d"], "s": row["s"], "b": row["body"], "gnd": "gnd"}


def add_rows(model, lay, caps):
    for row in lay.rows:
        rr = row_roles(row)
        for (a, b), c in eval_row(model, row["kind"], row["W"], row["L"], row["nf"], row.get("style", "m2")).items():
            caps.add(rr[a], rr[b], c, "rows")
    for net, box in lay.wells:
        a, p = box_ap(box, 1.0)
        caps.add(net, "gnd", model["well"]["area"] * a + model["well"]["perim"] * p, "well")
    for lo, up, ov in lay.stacks:
        st = lo.get("style", "m2") if lo["W"] >= NARROW_UM else "m2"
        lst = model["stack"].get((st, lo["kind"])) or model["stack"].get(("m2", lo["kind"]))
        if not lst:
            die(f"no stacked-row coefficients for {lo['kind']}")
        L = nearest_L([L_ for L_, _ in lst], lo["L"])
        coef = dict(lst)[L]
        roles = {}
        for pre, row in (("a", lo), ("b", up)):
            for x in "gds":
                roles[pre + x] = row[x]
        roles["b"] = lo["body"]
        roles["gnd"] = "gnd"
        for (p, q), v in coef.items():
            caps.add(roles[p], roles[q], v * ov, "rows")


def point_in(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def ground_net(lay, o, c, a):
    """What a line's ground part couples to at (along a, across c): the well it lies over, else gnd."""
    x, y = (a, c) if o == "h" else (c, a)
    for net, box in lay.wells:
        if point_in(box, x, y):
            return net
    return "gnd"


def row_under(lay, x, y):
    for row in lay.rows:
        if row["x0"] <= x <= row["x1"] and row["below"] <= y <= row["top"]:
            return row
    return None


def m4_band(model, row, y):
    """The band of a row a met4 line along it lies over (nearest measured band)."""
    W = row["W"]
    centres = {"sbus": row["y0"] + 32 * U, "dbus": row["y0"] + W - 32 * U,
               "gbar": row["y0"] + W + 65 * U, "mid": row["y0"] + W / 2}
    band = min(centres, key=lambda b: abs(centres[b] - y))
    keys = [k for k in model["along"] if k[0] == row["kind"] and k[2] == band]
    if not keys:
        die(f"no met4-along-row coefficients for {row['kind']}")
    return model["along"][min(keys, key=lambda k: abs(k[1] - row["L"]))]


def add_lines(model, lay, caps):
    """Parallel lines of each layer: sweep along their direction, nearest neighbours only."""
    for layer in ("m1", "m2", "m3", "m4"):
        d = model["lines"][layer]
        for o in ("h", "v"):
            segs = [s for s in lay.lines if s["layer"] == layer and s["o"] == o]
            if not segs:
                continue
            for s in segs:
                for a in (s["a0"], s["a1"]):
                    caps.add(s["net"], ground_net(lay, o, s["c"], a), d["c_end"], f"{layer} {s.get('kind', '')}")
            cuts = sorted({s["a0"] for s in segs} | {s["a1"] for s in segs})
            for a0, a1 in zip(cuts, cuts[1:]):
                dx = a1 - a0
                if dx <= 0:
                    continue
                am = 0.5 * (a0 + a1)
                here = sorted((s for s in segs if s["a0"] <= am <= s["a1"]), key=lambda s: s["c"])
                # segments that overlap across (a bus and a pad of one net) count as one line
                merged = []
                for s in here:
                    if merged and s["c"] - s["w"] / 2 <= merged[-1]["hi"] and s["net"] == merged[-1]["s"]["net"]:
                        merged[-1]["hi"] = max(merged[-1]["hi"], s["c"] + s["w"] / 2)
                        continue
                    merged.append(dict(s=s, lo=s["c"] - s["w"] / 2, hi=s["c"] + s["w"] / 2))
                for i, m in enumerate(merged):
                    s = m["s"]
                    what = f"{layer} {s.get('kind', '')}"
                    shield = 0.0
                    if i > 0:
                        gap = m["lo"] - merged[i - 1]["hi"]
                        shield += interp_gap(d, "h", max(gap, 0.0))
                    if i + 1 < len(merged):
                        gap = merged[i + 1]["lo"] - m["hi"]
                        shield += interp_gap(d, "h", max(gap, 0.0))
                        caps.add(s["net"], merged[i + 1]["s"]["net"], interp_gap(d, "f", max(gap, 0.0)) * dx, what)
                    cg = max(d["c_um"] - shield, 0.0) * dx
                    x, y = (am, s["c"]) if o == "h" else (s["c"], am)
                    row = row_under(lay, x, y) if layer in ("m3", "m4") or (layer == "m2" and o == "v") else None
                    if row is not None and o == "v":
                        # a trunk across a row: its couplings there are the measured crossing's
                        # (add_trunks_over_rows), ground part included
                        continue
                    if row is not None:
                        # a strap along a row: the row's nets take its ground part (measured per band)
                        v = m4_band(model, row, y)
                        total = sum(v.values())
                        rr = row_roles(row)
                        for r, c in v.items():
                            caps.add(s["net"], rr[r], cg * c / total, f"{layer} over rows")
                    else:
                        caps.add(s["net"], ground_net(lay, o, s["c"], am), cg, what)


def add_crossings(model, lay, caps):
    """Every crossing of two lines of different layers (and of a bus over a ring side)."""
    order = {"ring": 1, "m1": 1, "m2": 2, "m3": 3, "m4": 4}
    name = {"ring": "m1", "m1": "m1", "m2": "m2", "m3": "m3", "m4": "m4"}
    hs = [s for s in lay.lines if s["o"] == "h"]
    vs = [s for s in lay.lines if s["o"] == "v"]
    for h in hs:
        for v in vs:
            if h["net"] == v["net"]:
                continue
            if not (v["a0"] <= h["c"] <= v["a1"] and h["a0"] <= v["c"] <= h["a1"]):
                continue
            lo, up = sorted((h, v), key=lambda s: order[s["layer"]])
            key = (name[lo["layer"]], name[up["layer"]])
            if key not in model["cross"]:
                continue
            caps.add(h["net"], v["net"], model["cross"][key], f"crossing {key[0]}/{key[1]}")


def add_trunks_over_rows(model, lay, caps):
    """Vertical trunks across device rows (the dense floorplan's trunks: met3 over met2-bus rows,
    met2 over met1-bus rows): per um of the crossing, to the row's nets."""
    for s in lay.lines:
        if s["layer"] not in ("m2", "m3") or s["o"] != "v":
            continue
        for row in lay.rows:
            if not (row["x0"] <= s["c"] <= row["x1"]):
                continue
            lo, hi = max(s["a0"], row["below"]), min(s["a1"], row["top"])
            if hi <= lo:
                continue
            keys = [k for k in model["across"] if k[0] == s["layer"] and k[1] == row["kind"]]
            if not keys:
                die(f"no {s['layer']}-across-row coefficients for {row['kind']}")
            v = model["across"][min(keys, key=lambda k: abs(k[2] - row["L"]))]
            rr = row_roles(row)
            for r, c in v.items():
                caps.add(s["net"], rr[r], c * (hi - lo), f"{s['layer']} trunk over rows")


def add_plate(model, lay, caps):
    """A MIM bottom plate over the cell (met3 and met4 kept free below it): the rows' nets, the
    n-wells and the met1/met2 lines under it couple to the plate's net, over the covered fraction."""
    if not lay.plate:
        return
    net, frac = lay.plate["net"], lay.plate["frac"]
    pl = model["plate"]
    for row in lay.rows:
        ln = row["x1"] - row["x0"]
        for r in "gds":
            a, b = pl[r]
            caps.add(row[r], net, frac * (a * ln + b * ln * row["W"]), "mim plate")
    for wnet, box in lay.wells:
        a, _ = box_ap(box, 1.0)
        caps.add(wnet, net, frac * pl["well"] * a, "mim plate")
    for s in lay.lines:
        if s["layer"] in ("m1", "m2"):
            caps.add(s["net"], net, frac * pl["line_" + s["layer"]] * (s["a1"] - s["a0"]), "mim plate")


def predict(model, lay):
    caps = Caps()
    add_rows(model, lay, caps)
    add_lines(model, lay, caps)
    add_crossings(model, lay, caps)
    add_trunks_over_rows(model, lay, caps)
    add_plate(model, lay, caps)
    for a, b, c, what in lay.extra:
        caps.add(a, b, c, what)
    return caps


# ---------------------------------------------------------------------------------------------
# the extraction, mapped to the schematic's nets by connection
# ---------------------------------------------------------------------------------------------
def read_extraction(path):
    """Pair capacitances of a C-only extraction of gm_unit, nets named as the schematic names them:
    v1/v3 are the drains of the native input devices (gates inp/inn), v2/v4 their sources, vbp the
    gate of the long pfet diode that is not vbs. Ports keep their names."""
    text = open(path).read()
    devs, caps = [], []
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].startswith("X") and len(t) > 5:
            devs.append(t)
        elif re.match(r"^C\d+$", t[0]):
            caps.append((t[1], t[2], float(t[3].rstrip("fF")) if t[3].endswith("f") else float(t[3]) * 1e15))
    # an extracted device's drain and source may come out either way round: a net is told by
    # what else it connects (the PMOS-diode side of a native input is a pfet gate, its NMOS-diode
    # side an lvt nfet gate)
    pgates = {t[2] for t in devs if "pfet_01v8_lvt" in t[5]}
    ngates = {t[2] for t in devs if "nfet_01v8_lvt" in t[5]}
    name = {}
    for t in devs:
        d, g, s, model = t[1], t[2], t[3], t[5]
        if "nfet_03v3_nvt" in model and g in ("inp", "inn"):
            for x in (d, s):
                if x in pgates:
                    name[x] = "v1" if g == "inp" else "v3"
                elif x in ngates:
                    name[x] = "v2" if g == "inp" else "v4"
        if "pfet_01v8_lvt" in model and g in (d, s) and g != "vbs" and "l=1.5" in t:
            name[g] = "vbp"
    for n in ("v1", "v2", "v3", "v4", "vbp"):
        if n not in name.values():
            die(f"{path}: no net found for {n} by connection")
    out = collections.defaultdict(float)
    for a, b, c in caps:
        a, b = name.get(a, a), name.get(b, b)
        if a != b:
            out[pair(a, b)] += c
    return dict(out), name


def node_totals(pairs, nodes):
    return {n: sum(c for p, c in pairs.items() if n in p) for n in nodes}


# ---------------------------------------------------------------------------------------------
# check
# ---------------------------------------------------------------------------------------------
def compare(model, lay, ext_pairs, tol):
    caps = predict(model, lay)
    rows = []
    for n in CHECK_NODES + REPORT_NODES:
        m = caps.node_total(n)
        e = sum(c for p, c in ext_pairs.items() if n in p)
        err = (m - e) / e if e else float("inf")
        rows.append(dict(node=n, model=m, ext=e, err=err, held=n in CHECK_NODES,
                         ok=abs(err) <= tol, parts=caps.node_parts(n)))
    return caps, rows


def check_md(rows, caps, ext_pairs, tol, model, notes=None):
    md = ["# Wiring model against the extraction of gm_unit (C only), node by node", "",
          "Model: `analysis/budget_wiring.py` with the coefficients of `wiring_model.tsv` (measured on "
          "test structures, `tcl/budget/wiring_structs.tcl`), applied to the drawing's own geometry "
          "(`tcl/budget/wiring_geom.tcl`: every row, bus, trunk and strap as the layout scripts place "
          "them). Extraction: `build/signoff/sky130/gm_unit/gm_unit_pexc.spice`, nets mapped by "
          "connection (v1/v3 drains of the native inputs on inp/inn, v2/v4 their sources, vbp the "
          "long pfet diode's gate).", "",
          f"Held: the internal nodes and the outputs, within {tol:.0%} of the extraction. "
          "Reported only: the ports.", "",
          "| node | extracted (fF) | model (fF) | error | rows | wells | met2 buses | met3 trunks | met4 straps | crossings | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        p = r["parts"]
        grp = collections.defaultdict(float)
        for w, c in p.items():
            key = ("rows" if w == "rows" else "wells" if w == "well" else
                   "m2" if w.startswith("m2") else "m3" if w.startswith("m3") else
                   "m4" if w.startswith("m4") else "cross" if w.startswith("crossing") else "other")
            grp[key] += c
        verdict = ("PASS" if r["ok"] else "FAIL") if r["held"] else "(reported)"
        md.append(f"| {r['node']} | {r['ext']:.2f} | {r['model']:.2f} | {r['err']:+.1%} | "
                  f"{grp['rows']:.2f} | {grp['wells']:.2f} | {grp['m2']:.2f} | {grp['m3']:.2f} | "
                  f"{grp['m4']:.2f} | {grp['cross']:.2f} | {verdict} |")
    md += ["", f"Every coupling of a held node of 2 fF or more, extracted against model (fF); those of "
           f"{PAIR_MIN:g} fF and more are held within {PAIR_TOL:.0%} by the CI test:", "",
           "| pair | extracted | model | error |", "|---|---|---|---|"]
    for p in held_pairs(ext_pairs, 2.0):
        m = caps.c.get(p, 0.0)
        md.append(f"| {p[0]}-{p[1]} | {ext_pairs[p]:.2f} | {m:.2f} | {m / ext_pairs[p] - 1:+.1%} |")
    md += ["", "## Headline coefficients (from `wiring_model.tsv`)", "",
           "| term | value | unit |", "|---|---|---|"]
    for what, v, un in headline(model):
        md.append(f"| {what} | {v:.4g} | {un} |")
    md += ["", "Via and contact stacks carry no term of their own: the structures hold them where the "
           "drawing has them (row vias in the rows, landing pads in the lines' ends), and the check above "
           "holds without a separate term."]
    if notes:
        md += ["", *notes]
    return md


def headline(model):
    """The figures a floorplan decision reads first, from the model's own tables."""
    out = []
    ln = model["lines"]
    for layer, what, gap in (("m3", "met3 trunk (0.34 um)", 0.34), ("m4", "met4 strap (0.34 um)", 1.66),
                             ("m2", "met2 bus (0.26 um)", 0.225), ("m1", "met1 bus (0.26 um)", 0.3)):
        d = ln[layer]
        out.append((f"{what}: alone, to the ground plane", d["c_um"], "fF/um"))
        out.append((f"{what}: to a neighbour {gap:g} um away", interp_gap(d, "f", gap), "fF/um"))
        out.append((f"{what}: ground part left between two such neighbours", d["c_um"] - 2 * interp_gap(d, "h", gap), "fF/um"))
    for (st, k, L, form), coefs in sorted(model["rows"].items()):
        if st != "m2" or form != "wide" or (k, L) not in (("plvt", 0.35), ("nlvt", 0.35), ("nnat", 0.6), ("plvt", 1.5)):
            continue
        out.append((f"finger to finger, drain strip to source strip ({k}, L {L:g}, li strips with met1 pads), per gate",
                    coefs[pair("d", "s")][0], "fF per um of finger"))
        out.append((f"drain strip to its gates ({k}, L {L:g}), per gate", coefs[pair("d", "g")][0], "fF per um of finger"))
    out.append(("n-well to substrate, per area", model["well"]["area"], "fF/um2"))
    out.append(("n-well to substrate, per edge", model["well"]["perim"], "fF/um"))
    for (lo, up), v in sorted(model["cross"].items()):
        out.append((f"{up} crossing {lo}", v, "fF per crossing"))
    for (layer, k, L), v in sorted(model["across"].items()):
        if (k, L) == ("plvt", 0.35):
            out.append((f"{layer} trunk across a {k} L {L:g} row, to the row's nets", sum(v.values()), "fF per um of crossing"))
    out.append(("MIM bottom plate over a met2 line", model["plate"]["line_m2"], "fF/um"))
    out.append(("MIM bottom plate over an n-well", model["plate"]["well"], "fF/um2"))
    return out


def held_pairs(ext_pairs, cmin=PAIR_MIN):
    """Couplings of the held nodes of at least cmin fF, largest first."""
    return sorted((p for p, c in ext_pairs.items() if c >= cmin and set(p) & set(CHECK_NODES)),
                  key=lambda p: -ext_pairs[p])


def load_case(path):
    """The committed CI case: coefficients (coef), extracted pairs (ext), geometry (geom_half,
    geom_unit), the extracted node totals (node) and the drawn GDS box (drawn_box) in one file.
    Returns (model, ext pairs, half records, unit records, {node, drawn_box})."""
    model_rows_, ext, gh, gu = [], {}, [], []
    extra = {}
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            c = line.rstrip("\n").split("\t")
            if c[0] == "coef":
                model_rows_.append((c[1], c[2]))
            elif c[0] == "ext":
                ext[pair(c[1], c[2])] = float(c[3])
            elif c[0] == "node":
                extra.setdefault("node", {})[c[1]] = float(c[2])
            elif c[0] == "drawn_box":
                extra["drawn_box"] = (float(c[1]), float(c[2]))
            elif c[0] == "geom_half":
                gh.append(c[1:])
            elif c[0] == "geom_unit":
                gu.append(c[1:])
            else:
                die(f"{path}: unknown record '{c[0]}'")
    if not model_rows_ or not ext or not gh or not gu:
        die(f"{path}: coefficients, extracted pairs or geometry missing")
    return parse_model(model_rows_), ext, gh, gu, extra


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    cmd = argv[1]
    if cmd == "fit" and len(argv) == 4:
        model = fit(argv[2])
        write_model(model, argv[3])
        rr = model["fit_notes"]["row_resid"]
        print(f"wiring model: {len(model_rows(model))} coefficients -> {argv[3]} "
              f"(row fits: worst residual {max(rr.values()):.3f} fF; well fit {model['fit_notes']['well_err']:.1%})")
        return 0
    if cmd == "check" and len(argv) in (6, 7):
        model = read_model(argv[2])
        lay = unit_layout(read_geom(os.path.join(argv[3], "gm_half.geom.tsv")),
                          read_geom(os.path.join(argv[3], "gm_unit.geom.tsv")))
        ext, _ = read_extraction(argv[4])
        tol = float(argv[6]) if len(argv) == 7 else TOL
        caps, rows = compare(model, lay, ext, tol)
        os.makedirs(argv[5], exist_ok=True)
        with open(os.path.join(argv[5], "wiring_check.md"), "w") as f:
            f.write("\n".join(check_md(rows, caps, ext, tol, model)) + "\n")
        with open(os.path.join(argv[5], "wiring_check.tsv"), "w") as f:
            f.write("node\textracted_fF\tmodel_fF\terror\theld\n")
            for r in rows:
                f.write(f"{r['node']}\t{r['ext']:.4f}\t{r['model']:.4f}\t{r['err']:.4f}\t{int(r['held'])}\n")
        bad = [r["node"] for r in rows if r["held"] and not r["ok"]]
        for r in rows:
            print(f"{r['node']:5s} extracted {r['ext']:7.2f} fF  model {r['model']:7.2f} fF  {r['err']:+7.1%}"
                  + ("" if not r["held"] else "  PASS" if r["ok"] else "  FAIL"))
        if bad:
            print(f"wiring model off by more than {tol:.0%} on: {', '.join(bad)}")
            return 1
        return 0
    if cmd == "case" and len(argv) >= 8:
        model = read_model(argv[2])
        ext, _ = read_extraction(argv[4])
        bbox = dict(l.split() for l in open(argv[5]) if l.strip())
        srcs = argv[7:]
        case = argv[6]
        with open(case, "w") as f:
            f.write("# wiring model of gm_unit: coefficients from the test structures, the drawing's geometry, "
                    "the extracted pair capacitances and the drawn box, written by analysis/budget_wiring.py case "
                    "(make budget-floorplan-case)\n")
            f.write("# sources: " + " ".join(f"{s} {hashlib.sha256(open(s, 'rb').read()).hexdigest()}" for s in srcs) + "\n")
            for n, v, u, w in model_rows(model):
                f.write(f"coef\t{n}\t{v:.6g}\t{u}\n")
            f.write(f"drawn_box\t{float(bbox['x1']) - float(bbox['x0']):.3f}\t{float(bbox['y1']) - float(bbox['y0']):.3f}\n")
            for n, c in node_totals(ext, CHECK_NODES + REPORT_NODES).items():
                f.write(f"node\t{n}\t{c:.4f}\n")
            for p, c in sorted(ext.items()):
                f.write(f"ext\t{p[0]}\t{p[1]}\t{c:.5g}\n")
            for tag, fn in (("geom_half", "gm_half.geom.tsv"), ("geom_unit", "gm_unit.geom.tsv")):
                for r in read_geom(os.path.join(argv[3], fn)):
                    f.write(tag + "\t" + "\t".join(r) + "\n")
        print(f"wrote {case}")
        return 0
    if cmd == "check-case" and len(argv) in (3, 4):
        model, ext, gh, gu, _ = load_case(argv[2])
        tol = float(argv[3]) if len(argv) == 4 else TOL
        _, rows = compare(model, unit_layout(gh, gu), ext, tol)
        for r in rows:
            print(f"{r['node']:5s} extracted {r['ext']:7.2f} model {r['model']:7.2f} {r['err']:+7.1%}")
        return 0 if all(r["ok"] for r in rows if r["held"]) else 1
    raise SystemExit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
