#!/usr/bin/env python3
"""Floorplan sketch of a gm_unit-like cell and the wiring capacitance of its nodes (make
budget-floorplan): hand analysis, not a drawing. Reads the cell's device lines (w, l, fingers,
nets) and places them by the rules of the project's drawing (lib/rows.tcl rows, guard rings,
n-wells; every spacing below is the drawing's own), in two styles:

  today  the style of layout/sky130/gm_half.tcl + gm_unit.tcl: one row per device half, one region
         per body in one column per half, met3 trunks in a side channel, met4 straps across the
         axis, the outer ring. Only its area is computed, to hold the area model against the drawn
         cell (its wiring is the drawing's own: analysis/budget_wiring.py check).
  dense  rows shared by the devices of one gate and source (a diode beside its mirrors on one gate
         bar: the gate strap is the bar itself), matched pairs common-centroid (a pair's halves in
         two rows, crossed over the axis), one region per body net (n-well per PMOS body, split only
         where bodies differ: the input PMOS wells v1/v3 side by side), one p-tap ring per NMOS
         region and no ring per row, vertical trunks over the device rows (no side channel), the
         band order that keeps the trunks short, the row width that gives the smallest box.
         Two routings: "beside" (MIM next to the units: met2 buses, met3 trunks, met4 straps) and
         "under" (MIM above the unit: met3 and met4 left free -- no trunk or via2 under the MIM
         footprint + 1.34 um, capm.11, no strap across it -- so met1 buses, met2 trunks and met1
         straps in tracks between the bands, with the MIM bottom plate above everything).

The wiring capacitance of each node comes from the wiring model (analysis/budget_wiring.py, its
coefficients from build/budget/floorplan/wiring_model.tsv), applied to the sketch's rows, wells,
trunks and straps exactly as it is applied to the drawn cell.

usage: budget_floorplan.py UNIT_NETLIST OUT_DIR [--model MODEL_TSV]
writes OUT_DIR/<cell>_floorplan.md, <cell>_floorplan.tsv (areas, boxes: budget_area.py reads it),
       <cell>_wiring.tsv (MIM beside) and <cell>_wiring_mim.tsv (MIM above): node other c_fF what
"""
import collections
import itertools
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget_wiring as bw  # noqa: E402
import elliptic  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_MODEL = os.path.join(ROOT, "build", "budget", "floorplan", "wiring_model.tsv")
U = 0.005
# the drawing's numbers (lib/paint.tcl, lib/rows.tcl, gm_half.tcl, gm_unit.tcl), um
SD = 58 * U            # source/drain strip between gates
GX = 120 * U           # row to its region's ring
RG = 100 * U           # poly bar of a row to the next row's endcap
RINGW = 58 * U         # guard ring width
TOP = 98 * U           # poly bar top above the diffusion
BELOW_WIDE = 26 * U    # endcap below a wide row
BELOW_NARROW = 176 * U  # a narrow row's drain bus below it
NARROW = 144 * U
REGION_GAP = 380 * U   # ring box to ring box between regions (gm_half: n-wells 1.5 um apart)
WELL_OUT = 40 * U      # n-well beyond its ring
AX = 200 * U           # today: region edge to the axis
CH_GAP = 150 * U       # today: regions' n-well edge to the first trunk column
TRW, TRP = 68 * U, 136 * U   # met3 trunk width, pitch
OUTER_CLEAR = 300 * U  # outer ring clear of everything
SEG_GAP = 0.5          # dense: diffusion break between two devices of one row (diff 0.27, poly bars 0.21 apart)
AXIS_GAP = 1.0         # dense: the two halves of a row apart at the axis (room for a trunk column)
M2_PITCH = 0.56        # under-MIM trunks on met2 (0.26 wide, via1 pads 0.3 apart)
TRACK = 0.56           # under-MIM met1 track pitch between bands
GAP_TRACKS = 2         # tracks a region gap holds without growing
IMPLANT = 0.125        # the GDS box beyond the outer ring's tap (its implant)
PORTS = ("inp", "inn", "outp", "outn", "vcmc", "vbs", "vl", "vdd", "gnd")
SUPPLY = ("gnd", "vdd", "vl")
LEFT_NETS = ("v1", "v2", "inp", "outn")    # the I1 side (gm_half as drawn, left of the axis)
INTERNAL = ("v1", "v2", "v3", "v4", "vbp")
WEIGHT = {"v1": 3, "v2": 3, "v3": 3, "v4": 3, "vbp": 2, "outp": 1.5, "outn": 1.5}
KINDS = {"pfet_01v8_lvt": "plvt", "pfet_01v8": "plvt", "nfet_01v8_lvt": "nlvt", "nfet_01v8": "nlvt",
         "nfet_03v3_nvt": "nnat"}


def die(msg):
    raise SystemExit(f"ERROR: budget_floorplan.py: {msg}")


# ---------------------------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------------------------
def spice_lines(text):
    """A netlist's lines with the '+' continuation lines joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_netlist(path):
    """Devices of the cell (the subckt named as the file, else the first): name, kind, model,
    d g s b, finger width fw, l, fingers (nf x m), in um."""
    lines = spice_lines(open(path).read())
    stem = os.path.splitext(os.path.basename(path))[0].lower()
    cells = collections.OrderedDict()
    cur = None
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1].lower()
            cells[cur] = dict(pins=[p for p in t[2:] if "=" not in p], devs=[])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0] in "Xx":
            model = next((x for x in t[1:] if x.startswith("sky130_fd_pr__")), None)
            if model is None:
                die(f"{path}: {t[0]}: not a kit device")
            i = t.index(model)
            nets = t[1:i]
            par = dict(p.split("=", 1) for p in t[i + 1:] if "=" in p)
            cells[cur]["devs"].append(dict(name=t[0], model=model.replace("sky130_fd_pr__", ""), nets=nets, par=par))
    if not cells:
        die(f"{path}: no subckt")
    name = stem if stem in cells else next(iter(cells))
    cell = cells[name]
    devs = []
    for d in cell["devs"]:
        m = d["model"]
        if m.startswith("cap_mim") or m.startswith("res_"):
            die(f"{path}: {d['name']}: a {m} in a gm_unit-like cell has no row kind")
        if m not in KINDS or len(d["nets"]) != 4:
            die(f"{path}: {d['name']}: model {m} with {len(d['nets'])} nets is not a row device")
        w, l = float(d["par"]["w"]), float(d["par"]["l"])
        nf = int(float(d["par"].get("nf", 1)))
        mm = int(float(d["par"].get("m", 1)))
        dd, g, s, b = d["nets"]
        devs.append(dict(name=d["name"], model=m, kind=KINDS[m], d=dd, g=g, s=s, b=b,
                         fw=w / nf if nf > 1 else w, l=l, fingers=nf * mm))
    return name, cell["pins"], devs


def swap(n):
    return bw.SWAP.get(n, n)


def partner_of(devs):
    """Mirror partner of every device (same model and size, nets exchanged), or itself."""
    out = {}
    for d in devs:
        want = tuple(swap(d[k]) for k in "dgsb")
        cands = [e for e in devs if e["model"] == d["model"] and abs(e["fw"] - d["fw"]) < 1e-9
                 and abs(e["l"] - d["l"]) < 1e-9 and e["fingers"] == d["fingers"]
                 and tuple(e[k] for k in "dgsb") == want]
        if not cands and d["g"] == d["d"]:
            cands = []
        out[d["name"]] = cands[0]["name"] if cands else None
    return out


def is_left(d):
    """The device of a mirror pair that sits left of the axis (the I1 side of gm_half): by its
    drain, or by its gate when the drain is a net of both sides."""
    for k in "dgs":
        if swap(d[k]) != d[k]:
            return d[k] in LEFT_NETS
    return True


def region_key(d):
    if d["kind"] == "nnat":
        return ("mvp", "gnd")
    if d["kind"] == "nlvt":
        return ("p", "gnd")
    return ("n", d["b"])


# ---------------------------------------------------------------------------------------------
# rows
# ---------------------------------------------------------------------------------------------
def seg_len(L, nf):
    return nf * (L + SD) + SD


def row_pitch(W):
    return W + (BELOW_NARROW if W < NARROW else BELOW_WIDE) + TOP + RG


def seg(d, nf, side):
    return dict(dev=d["name"], kind=d["kind"], W=d["fw"], L=d["l"], nf=nf, g=d["g"], d=d["d"],
                s=d["s"], side=side, len=seg_len(d["l"], nf))


def fold(segs, width):
    """Half-row segments into lines of at most width um (a device's fingers may be split)."""
    lines, cur, used = [], [], 0.0
    for s in segs:
        left = s["nf"]
        while left > 0:
            room = width - used - (SEG_GAP if cur else 0.0)
            fit = int((room - SD) // (s["L"] + SD)) if room > SD else 0
            if s["W"] < NARROW:
                fit = min(fit, 1)
            if fit <= 0:
                if not cur:
                    fit = 1           # a finger wider than the target: it gets a line of its own
                else:
                    lines.append(cur)
                    cur, used = [], 0.0
                    continue
            n = min(fit, left)
            piece = dict(s, nf=n, len=seg_len(s["L"], n))
            used += piece["len"] + (SEG_GAP if cur else 0.0)
            cur.append(piece)
            left -= n
    if cur:
        lines.append(cur)
    return lines


def narrow_split(segs):
    """A narrow device (one finger per row in rows.tcl) becomes single-finger pieces."""
    out = []
    for s in segs:
        if s["W"] < NARROW and s["nf"] > 1:
            out += [dict(s, nf=1, len=seg_len(s["L"], 1)) for _ in range(s["nf"])]
        else:
            out.append(s)
    return out


def dense_groups(devs, part):
    """Per region: its row groups. A group is a gate and source shared by devices; a pair of
    mirror groups with even fingers is a common-centroid quad (two rows, crossed), otherwise the
    two groups share one row (left | right); a self-symmetric group is one row with each device
    left of the axis and its partner right, a self-partnered device split over both sides."""
    regions = collections.OrderedDict()
    for d in devs:
        regions.setdefault(region_key(d), []).append(d)
    out = collections.OrderedDict()
    byname = {d["name"]: d for d in devs}
    for key, rdevs in regions.items():
        groups = collections.OrderedDict()
        for d in rdevs:
            groups.setdefault((d["g"], d["s"]), []).append(d)
        done, rows = set(), []
        for gk, gdevs in groups.items():
            if gk in done:
                continue
            pk = (swap(gk[0]), swap(gk[1]))
            done.add(gk)
            # diodes first: a diode next to the axis, its mirrors beyond it on the same gate bar
            gdevs = sorted(gdevs, key=lambda d: (d["d"] != d["g"], -d["fingers"]))
            if pk == gk:
                left, right = [], []
                for d in gdevs:
                    p = part[d["name"]]
                    if p == d["name"] or p is None and d["g"] == swap(d["g"]):
                        h = d["fingers"] // 2
                        if h:
                            left.append(seg(d, h, "L"))
                            right.append(seg(d, d["fingers"] - h, "R"))
                        else:
                            left.append(seg(d, d["fingers"], "L"))
                    elif is_left(d):
                        left.append(seg(d, d["fingers"], "L"))
                        right.append(seg(byname[p], byname[p]["fingers"], "R"))
                    elif p is None:
                        left.append(seg(d, d["fingers"], "L"))
                rows.append(dict(kind="sym", left=left, right=right, what=f"gate {gk[0]} (both sides)"))
                continue
            pdevs = groups.get(pk)
            if pdevs is None:
                # the partner group lives in another region (the input PMOS wells): whole here
                rows.append(dict(kind="single", left=[seg(d, d["fingers"], "L") for d in gdevs], right=[],
                                 what=f"gate {gk[0]}"))
                continue
            done.add(pk)
            pdevs = sorted(pdevs, key=lambda d: (d["d"] != d["g"], -d["fingers"]))
            if not any(d["d"] in LEFT_NETS or d["g"] in LEFT_NETS for d in gdevs):
                gdevs, pdevs, gk, pk = pdevs, gdevs, pk, gk
            even = all(d["fingers"] % 2 == 0 for d in gdevs + pdevs)
            if even:
                half = lambda ds: [seg(d, d["fingers"] // 2, "") for d in ds]
                rows.append(dict(kind="quad", left=half(gdevs), right=half(pdevs),
                                 what=f"gates {gk[0]}/{pk[0]} (row A of a quad)"))
                rows.append(dict(kind="quad", left=half(pdevs), right=half(gdevs),
                                 what=f"gates {pk[0]}/{gk[0]} (row B of a quad)"))
            else:
                rows.append(dict(kind="pair", left=[seg(d, d["fingers"], "") for d in gdevs],
                                 right=[seg(d, d["fingers"], "") for d in pdevs], what=f"gates {gk[0]}/{pk[0]}"))
        out[key] = rows
    nets = {d["name"]: tuple(d[k] for k in "dgsb") for d in devs}
    out.mirror = any(p is not None and p != n and nets[p] != nets[n] for n, p in part.items())
    return out


def region_lines(rows, width):
    """A region's rows folded to half-width `width`: lines of (left segments, right segments). A
    quad whose two rows fit one line side by side becomes one line, P G | G P from the axis out
    (both centroids on the axis, one y: a common centroid in one row)."""
    out = []
    rows = list(rows)
    i = 0
    while i < len(rows):
        r = rows[i]
        i += 1
        if r["kind"] == "quad" and i < len(rows) and rows[i]["kind"] == "quad":
            b = rows[i]
            left, right = r["left"] + b["left"], b["right"] + r["right"]
            if max(half_len(left), half_len(right)) <= width:
                i += 1
                out.append(dict(left=left, right=right, kind="quad1",
                                what=r["what"].replace(" (row A of a quad)", "") + " (one-row common centroid)"))
                continue
        lf = fold(narrow_split(r["left"]), width)
        rf = fold(narrow_split(r["right"]), width) if r["right"] else []
        for j in range(max(len(lf), len(rf))):
            out.append(dict(left=lf[j] if j < len(lf) else [], right=rf[j] if j < len(rf) else [],
                            what=r["what"], kind=r["kind"]))
    return pack_lines(out, width)


def pack_lines(lines, width):
    """Short lines of a region share a row when both fit its half-width side by side (first fit,
    tallest first): the gate groups stay whole, each on its own gate bar."""
    order = sorted(range(len(lines)), key=lambda i: -line_height(lines[i]))
    rows = []
    for i in order:
        ln = lines[i]
        for r in rows:
            left, right = r["left"] + ln["left"], r["right"] + ln["right"]
            if max(half_len(left), half_len(right)) <= width + 1e-9:
                r["left"], r["right"] = left, right
                r["what"] += "; " + ln["what"]
                r["kind"] = "shared"
                break
        else:
            rows.append(dict(ln))
    return rows


def half_len(segs):
    return sum(s["len"] for s in segs) + SEG_GAP * max(len(segs) - 1, 0)


def line_height(line):
    segs = line["left"] + line["right"]
    return max(row_pitch(s["W"]) for s in segs)


def region_size(lines, body_split):
    """Ring box of a region (um): lines stacked, the ring at GX around them."""
    if body_split:
        w = max(half_len(l["left"]) for l in lines)
    else:
        w = max(2 * max(half_len(l["left"]), half_len(l["right"])) + AXIS_GAP for l in lines)
    h = sum(line_height(l) for l in lines) - RG
    return w + 2 * (GX + RINGW), h + 2 * (GX + RINGW)


def bands_of(groups):
    """Bands: one symmetric region, or a mirror pair of regions side by side (bodies v1 | v3)."""
    keys = list(groups)
    bands, used = [], set()
    for k in keys:
        if k in used:
            continue
        mk = (k[0], swap(k[1]))
        if mk != k and mk in groups:
            left, right = (k, mk) if k[1] in LEFT_NETS else (mk, k)
            bands.append((left, right))
            used |= {k, mk}
        else:
            bands.append((k,))
            used.add(k)
    return bands


def band_nets(groups, band):
    nets = set()
    for key in band:
        for r in groups[key]:
            for s in r["left"] + r["right"]:
                nets |= {s["g"], s["d"], s["s"]}
    return sorted(nets)          # a fixed order: the cost sums floats (the same sum, whatever the hash seed)


def is_mirror_band(band):
    return len(band) == 2 and band[0][1] != band[1][1] and swap(band[0][1]) == band[1][1]


def shelf_bands(groups, width, stretch=1.0):
    """A cell without mirror pairs: its regions packed side by side into shelves no wider than
    `stretch` times the widest region (tallest first, first fit)."""
    sizes = {key: region_size(region_lines(groups[key], width), False) for key in groups}
    wmax = stretch * max(w for w, _ in sizes.values())
    shelves = []
    for key in sorted(groups, key=lambda k: (-sizes[k][1], k)):
        for sh in shelves:
            if sh["w"] + REGION_GAP + sizes[key][0] <= wmax + 1e-9:
                sh["keys"].append(key)
                sh["w"] += REGION_GAP + sizes[key][0]
                break
        else:
            shelves.append(dict(keys=[key], w=sizes[key][0]))
    return [tuple(sh["keys"]) for sh in shelves]


def has_mirror(groups):
    """Does the cell hold mirror pairs (a symmetry axis to keep)? Set by dense_groups."""
    return getattr(groups, "mirror", True)


def place_dense(groups, width, order=None, extra_gap=None, stretch=1.0):
    """Bands stacked bottom to top in `order` (indices of the band list), each line's halves about
    the axis (a mirror pair of wells: each device whole in its well, the wells side by side); a cell
    without mirror pairs packs its regions side by side in shelves. Returns the placed segments,
    regions, wells, band boxes and the core box."""
    bands = bands_of(groups) if has_mirror(groups) else shelf_bands(groups, width, stretch)
    if order is None:
        order = range(len(bands))
    extra_gap = extra_gap or {}
    placed, regions, wells, lines_out, band_boxes = [], [], [], [], []
    y = 0.0
    cell_w = 0.0
    for bi, b in enumerate(order):
        band = bands[b]
        split = is_mirror_band(band)
        rl = {key: region_lines(groups[key], width) for key in band}
        sizes = {key: region_size(rl[key], split) for key in band}
        bh = max(h for _, h in sizes.values())
        bw_ = sum(sizes[k][0] for k in band) + REGION_GAP * (len(band) - 1)
        x_lo, x = {}, -bw_ / 2
        for k in band:
            x_lo[k] = x
            x += sizes[k][0] + REGION_GAP
        cell_w = max(cell_w, bw_)
        for key in band:
            rw, rh = sizes[key]
            box = (x_lo[key], y, x_lo[key] + rw, y + rh)
            regions.append(dict(kind=key[0], net=key[1], box=box))
            if key[0] == "n":
                wells.append((key[1], (box[0] - WELL_OUT, box[1] - WELL_OUT, box[2] + WELL_OUT, box[3] + WELL_OUT)))
            cy = y + GX + RINGW
            for li, line in enumerate(rl[key]):
                lh = line_height(line)
                ymid = cy
                if split:
                    # the whole device in its own well, from the well's inner edge
                    x = box[0] + GX + RINGW
                    for s in line["left"]:
                        placed.append(place_seg(s, x, ymid, "L" if key[1] in LEFT_NETS else "R", key, len(lines_out)))
                        x += s["len"] + SEG_GAP
                else:
                    xc = (box[0] + box[2]) / 2
                    x = xc - AXIS_GAP / 2
                    for s in line["left"]:
                        placed.append(place_seg(s, x - s["len"], ymid, "L", key, len(lines_out)))
                        x -= s["len"] + SEG_GAP
                    x = xc + AXIS_GAP / 2
                    for s in line["right"]:
                        placed.append(place_seg(s, x, ymid, "R", key, len(lines_out)))
                        x += s["len"] + SEG_GAP
                lines_out.append(dict(region=key, band=bi, y=cy, h=lh, what=line["what"], kind=line["kind"],
                                      segs=[p for p in placed if p["line"] == len(lines_out)]))
                cy += lh
        band_boxes.append((y, y + bh))
        y += bh + REGION_GAP + extra_gap.get(bi, 0.0)
    height = y - REGION_GAP - extra_gap.get(len(order) - 1, 0.0)
    return dict(segs=placed, regions=regions, wells=wells, lines=lines_out, bands=band_boxes,
                order=list(order), core_w=cell_w, core_h=height, band_keys=[bands[b] for b in order])


def place_seg(s, x0, ybase, side, key, line):
    below = BELOW_NARROW if s["W"] < NARROW else BELOW_WIDE
    y0 = ybase + below
    return dict(s, x0=x0, x1=x0 + s["len"], y0=y0, below=ybase, top=y0 + s["W"] + TOP, side=side,
                region=key, line=line, body="gnd" if key[0] in ("p", "mvp") else key[1])


def cell_box(core_w, core_h):
    """Outer p-tap ring 1.5 um clear of the core, its implant beyond (the GDS box)."""
    m = OUTER_CLEAR + RINGW + IMPLANT
    return core_w + 2 * m, core_h + 2 * m


def order_cost(groups, fp):
    """Weighted trunk length of a band order: per net, the span of the band centres it touches."""
    span = collections.defaultdict(list)
    for (y0, y1), band in zip(fp["bands"], fp["band_keys"]):
        for n in band_nets(groups, band):
            span[n].append(0.5 * (y0 + y1))
    return sum(WEIGHT.get(n, 0.5) * (max(v) - min(v)) for n, v in span.items() if n not in SUPPLY)


def best_dense(groups):
    """The band order and half-row width of the smallest box (ties: shorter trunks). Widths from
    the widest single finger up to the longest row, in 0.25 um steps; every band order for up to
    five bands (more: the regions' own order); a cell without mirror pairs also tries shelves
    1..3 times as wide as its widest region."""
    bands = bands_of(groups) if has_mirror(groups) else None
    finger = max(seg_len(s["L"], 1) for rows in groups.values() for r in rows for s in r["left"] + r["right"])
    longest = max(half_len(r["left"] + r["right"]) for rows in groups.values() for r in rows)
    stretches = (1.0,) if bands is not None else (1.0, 1.5, 2.0, 2.5, 3.0)
    best = None
    for width in np.arange(max(2.0, finger), longest + 0.25, 0.25):
        for st in stretches:
            fp0 = place_dense(groups, width, stretch=st)
            area = np.prod(cell_box(fp0["core_w"], fp0["core_h"]))
            if best is not None and area > best[0] * 1.0001 and area > best[0] + 1.0:
                continue
            nb = len(fp0["band_keys"])
            orders = list(itertools.permutations(range(nb))) if bands is not None and nb <= 5 else [tuple(range(nb))]
            cost, order = min((round(order_cost(groups, place_dense(groups, width, o, stretch=st)), 6), o) for o in orders)
            key = (round(area, 1), cost)
            if best is None or key < (round(best[0], 1), best[1]):
                best = (area, cost, width, order, st)
    return best


def sketch(devs):
    """The dense sketch of a device list: (groups, half-row width, band order, placement, box w, h)."""
    part = partner_of(devs)
    groups = dense_groups(devs, part)
    area, cost, width, order, stretch = best_dense(groups)
    fp = place_dense(groups, width, order, stretch=stretch)
    w, h = cell_box(fp["core_w"], fp["core_h"])
    return dict(groups=groups, width=width, order=order, fp=fp, w=w, h=h, part=part, stretch=stretch)


# ---------------------------------------------------------------------------------------------
# routing of the dense sketch and its wiring layout
# ---------------------------------------------------------------------------------------------
def pins_of(fp):
    """Connection points per net, as clusters of pins already joined in the rows: a pin is
    (y, x0, x1, line, level) -- drain bus, source bus or gate bar of a segment. Pins of one net
    side by side on one row and level merge (a gate bar through the devices of one gate, or across
    the axis); a diode's drain joins its gate bar. A source on the region's body or on a rail runs
    out to the ring along its row (no trunk)."""
    raw = collections.defaultdict(list)
    diode = []
    for s in fp["segs"]:
        W = s["W"]
        dy = s["y0"] - 0.75 if W < NARROW else s["y0"] + W - 32 * U
        for level, net, y in (("d", s["d"], dy), ("s", s["s"], s["y0"] + 32 * U), ("g", s["g"], s["y0"] + W + 65 * U)):
            if level == "s" and (net in SUPPLY or net == s["body"]):
                continue
            raw[net].append(dict(y=y, x0=s["x0"], x1=s["x1"], line=s["line"], level=level))
        if s["g"] == s["d"]:
            diode.append((s["d"], s["line"], 0.5 * (s["x0"] + s["x1"])))
    clusters = {}
    for net, ps in raw.items():
        ps.sort(key=lambda p: (p["line"], p["level"], p["x0"]))
        pins = []
        for p in ps:
            q = pins[-1] if pins else None
            if q and q["line"] == p["line"] and q["level"] == p["level"] and p["x0"] - q["x1"] <= AXIS_GAP + 1e-9:
                q["x1"] = max(q["x1"], p["x1"])
            else:
                pins.append(dict(p))
        # clusters: a diode's drain pin and the gate bar holding it are one
        parent = list(range(len(pins)))

        def find(i):
            while parent[i] != i:
                i = parent[i]
            return i
        for n_, line, xm in diode:
            if n_ != net:
                continue
            ids = [i for i, p in enumerate(pins) if p["line"] == line and p["x0"] <= xm <= p["x1"] and p["level"] in "dg"]
            for i in ids[1:]:
                parent[find(i)] = find(ids[0])
        groups = collections.defaultdict(list)
        for i, p in enumerate(pins):
            groups[find(i)].append(p)
        clusters[net] = list(groups.values())
    return clusters


def xdist(x, p):
    return 0.0 if p["x0"] <= x <= p["x1"] else min(abs(x - p["x0"]), abs(x - p["x1"]))


def cdist(x, c):
    """Distance from a trunk at x to a cluster: to its nearest pin."""
    return min(xdist(x, p) for p in c)


def cpin(x, c):
    return min(c, key=lambda p: (xdist(x, p), p["y"]))


def best_x(cs):
    cands = sorted({p["x0"] + 0.3 for c in cs for p in c} | {p["x1"] - 0.3 for c in cs for p in c}
                   | {0.5 * (p["x0"] + p["x1"]) for c in cs for p in c})
    return min(cands, key=lambda x: (sum(cdist(x, c) for c in cs), abs(x)))


def yspan(x, cs):
    ys = [cpin(x, c)["y"] for c in cs]
    return max(ys) - min(ys)


def route(fp, style):
    """Trunks of every net but the rails: one trunk, or one each side of the axis and a strap,
    whichever is shorter; each trunk reaches the nearest pin of every cluster. Columns: longest
    trunks first, a trunk moves by a pitch (met3 0.68, met2 0.56 um) until no trunk of its span is
    closer."""
    clusters = pins_of(fp)
    pitch = TRP if style == "beside" else M2_PITCH
    plans = []
    for net, cs in clusters.items():
        if net in SUPPLY or len(cs) < 2:
            continue
        x1 = best_x(cs)
        c1 = yspan(x1, cs) + sum(cdist(x1, c) for c in cs)
        L = [c for c in cs if 0.5 * (cpin(0, c)["x0"] + cpin(0, c)["x1"]) < 0]
        R = [c for c in cs if c not in L]
        plan = [dict(net=net, x=x1, cl=cs)]
        if len(L) >= 1 and len(R) >= 1 and len(cs) > 2:
            xl, xr = best_x(L), best_x(R)
            c2 = sum(yspan(x, g) + sum(cdist(x, c) for c in g) for g, x in ((L, xl), (R, xr))) + abs(xr - xl)
            if c2 < c1:
                plan = [dict(net=net, x=xl, cl=L), dict(net=net, x=xr, cl=R)]
        plans.append(plan)
    placed = []
    for plan in sorted(plans, key=lambda p: -max(yspan(t["x"], t["cl"]) for t in p)):
        for t in plan:
            x = t["x"]
            ys = [cpin(x, c)["y"] for c in t["cl"]]
            y0, y1 = min(ys) - 0.3, max(ys) + 0.3
            for k in range(200):
                xx = x + (k + 1) // 2 * pitch * (1 if k % 2 else -1)
                if all(abs(xx - o["x"]) >= pitch - 1e-9 or o["y1"] < y0 or o["y0"] > y1 for o in placed):
                    x = xx
                    break
            t["x"] = x
            t["pins"] = [cpin(x, c) for c in t["cl"]]
            ys = [p["y"] for p in t["pins"]]
            t["y0"], t["y1"] = min(ys) - 0.3, max(ys) + 0.3
            placed.append(t)
    return plans


def row_free(fp, line, xa, xb, net):
    """No other segment of the row lies between xa and xb (a bus can run on to the trunk)."""
    return not any(s["line"] == line and s["x1"] > xa + 1e-9 and s["x0"] < xb - 1e-9 and
                   net not in (s["d"], s["g"], s["s"]) for s in fp["segs"])


def gap_y(fp, i):
    """Centre of the region gap above band i (bottom to top)."""
    return fp["bands"][i][1] + 0.5 * REGION_GAP


def wiring_layout(fp, plans, style, plate_net=None, plate_frac=0.0):
    """The sketch as budget_wiring.Layout: rows (segments), wells, stacks, trunks, jogs, straps."""
    lay = bw.Layout()
    st = "m2" if style == "beside" else "m1"
    for s in fp["segs"]:
        lay.rows.append(dict(kind=s["kind"], W=s["W"], L=s["L"], nf=s["nf"], g=s["g"], d=s["d"], s=s["s"],
                             body=s["body"], x0=s["x0"], x1=s["x1"], y0=s["y0"], below=s["below"],
                             top=s["top"], name=s["dev"], style=st))
    for net, box in fp["wells"]:
        lay.wells.append((net, box))
    for r in fp["regions"]:
        x1, y1, x2, y2 = r["box"]
        for (a0, a1, c, o) in ((y1, y2, x1 + RINGW / 2, "v"), (y1, y2, x2 - RINGW / 2, "v"),
                               (x1, x2, y1 + RINGW / 2, "h"), (x1, x2, y2 - RINGW / 2, "h")):
            lay.lines.append(dict(layer="ring", net=r["net"], o=o, a0=a0, a1=a1, c=c, w=0.23))
    # stacks: segments of consecutive lines of one region that overlap in x
    byline = collections.defaultdict(list)
    for s, r in zip(fp["segs"], lay.rows):
        byline[s["line"]].append(r)
    lines = fp["lines"]
    for i in range(len(lines) - 1):
        if lines[i]["region"] != lines[i + 1]["region"]:
            continue
        for lo in byline[i]:
            for up in byline[i + 1]:
                ov = min(lo["x1"], up["x1"]) - max(lo["x0"], up["x0"])
                if ov > 0 and lo["kind"] == up["kind"]:
                    lay.stacks.append((lo, up, ov))
    # rails: a source bus on the body or a rail runs out to its region's ring along the row
    blayer = "m2" if style == "beside" else "m1"
    for s in fp["segs"]:
        if s["s"] in SUPPLY or s["s"] == s["body"]:
            reg = next(r for r in fp["regions"] if r["box"][0] - 1e-6 <= s["x0"] and s["x1"] <= r["box"][2] + 1e-6
                       and r["box"][1] - 1e-6 <= s["y0"] <= r["box"][3] + 1e-6)
            y = s["y0"] + 32 * U
            if s["side"] == "L":
                a0, a1 = reg["box"][0] + RINGW / 2, s["x0"]
            else:
                a0, a1 = s["x1"], reg["box"][2] - RINGW / 2
            if a1 - a0 > 0.05:
                lay.lines.append(dict(layer=blayer, net=s["s"], o="h", a0=a0, a1=a1, c=y, w=0.26, kind="bus"))
    tlayer = "m3" if style == "beside" else "m2"
    jlayer = "m4" if style == "beside" else "m1"
    tracks = collections.Counter()
    gaps = [gap_y(fp, i) for i in range(len(fp["bands"]) - 1)]
    for plan in plans:
        for t in plan:
            lay.lines.append(dict(layer=tlayer, net=t["net"], o="v", a0=t["y0"], a1=t["y1"], c=t["x"],
                                  w=TRW if style == "beside" else 0.26, kind="trunk"))
            for p in t["pins"]:
                if xdist(t["x"], p) <= 0:
                    continue
                xa, xb = sorted((t["x"], p["x0"] if t["x"] < p["x0"] else p["x1"]))
                if row_free(fp, p["line"], xa, xb, t["net"]):
                    # the bus (or gate bar) itself runs on along its row to the trunk
                    lay.lines.append(dict(layer=blayer if p["level"] != "g" else "m1", net=t["net"], o="h",
                                          a0=xa, a1=xb, c=p["y"], w=0.26, kind="bus"))
                    continue
                if style == "beside":
                    lay.lines.append(dict(layer="m4", net=t["net"], o="h", a0=xa, a1=xb, c=p["y"], w=0.34, kind="jog"))
                else:
                    # a met2 stub from the row to the nearest gap, a met1 track there
                    gi = min(range(len(gaps)), key=lambda i: abs(gaps[i] - p["y"])) if gaps else None
                    if gi is None:
                        continue
                    ty = gaps[gi] + (tracks[gi] - 0.5) * TRACK
                    tracks[gi] += 1
                    lay.lines.append(dict(layer="m2", net=t["net"], o="v", a0=min(p["y"], ty), a1=max(p["y"], ty),
                                          c=xb if xa == t["x"] else xa, w=0.26, kind="stub"))
                    lay.lines.append(dict(layer="m1", net=t["net"], o="h", a0=xa, a1=xb, c=ty, w=0.26, kind="jog"))
        if len(plan) == 2:
            a, b = plan
            lo, hi = max(a["y0"], b["y0"]), min(a["y1"], b["y1"])
            inside = [g for g in gaps if lo <= g <= hi]
            if style == "beside":
                y = inside[0] if inside else 0.5 * (lo + hi)
                used = [l["c"] for l in lay.lines if l["layer"] == "m4" and l.get("kind") == "strap"]
                while any(abs(y - u) < 1.0 for u in used):
                    y += 1.0
                lay.lines.append(dict(layer="m4", net=a["net"], o="h", a0=min(a["x"], b["x"]), a1=max(a["x"], b["x"]),
                                      c=y, w=0.34, kind="strap"))
            else:
                gi = min(range(len(gaps)), key=lambda i: (0 if lo <= gaps[i] <= hi else 1, abs(gaps[i] - 0.5 * (lo + hi))))
                ty = gaps[gi] + (tracks[gi] - 0.5) * TRACK
                tracks[gi] += 1
                for t in (a, b):
                    # the trunks reach the track
                    t["y0"], t["y1"] = min(t["y0"], ty), max(t["y1"], ty)
                lay.lines.append(dict(layer="m1", net=a["net"], o="h", a0=min(a["x"], b["x"]), a1=max(a["x"], b["x"]),
                                      c=ty, w=0.26, kind="strap"))
    if plate_net:
        lay.plate = dict(net=plate_net, frac=plate_frac)
    return lay, tracks


# ---------------------------------------------------------------------------------------------
# today's style (gm_half.tcl + gm_unit.tcl), area only
# ---------------------------------------------------------------------------------------------
def today_area(devs, part):
    """gm_half's placement rules on this netlist: per half, regions bottom to top nfet, native,
    the input-PMOS wells, the other wells; each row one device: a pair with different gates and
    even fingers (a quad) gives a half row of each of its two devices in every half, any other
    device a whole row in its own half (its partner in the other), a self-partnered device a half
    row; rows longer than 1.1 x the longest quad half-row folded (gm_half: MPn in 3 rows). Width:
    the axis margin, the widest region, the trunk channel (trunks packed in columns as
    rows::trunks packs them), the outer ring."""
    byname = {d["name"]: d for d in devs}
    rows = []          # (region key, device, nf, nets)
    for d in devs:
        p = part[d["name"]]
        pd = byname.get(p) if p else None
        quad = pd is not None and pd["name"] != d["name"] and pd["g"] != d["g"] and d["fingers"] % 2 == 0
        if quad:
            rows.append((d, d["fingers"] // 2))
        elif p == d["name"]:
            rows.append((d, d["fingers"] // 2 if d["fingers"] % 2 == 0 else d["fingers"]))
        elif pd is None or is_left(d):
            rows.append((d, d["fingers"]))
    quad_len = max([seg_len(d["l"], n) for d, n in rows if part[d["name"]] not in (None, d["name"])
                    and byname[part[d["name"]]]["g"] != d["g"]] or [0.0])
    limit = 1.1 * quad_len if quad_len else 1e9
    out = []
    for d, n in rows:
        k = max(1, math.ceil(seg_len(d["l"], n) / limit)) if d["fw"] >= NARROW else n
        for j in range(k):
            out.append((d, n // k + (1 if j < n % k else 0)))
    # regions in gm_half's order; a mirror pair of wells: both in every half (one device half each)
    def rank(d):
        k = region_key(d)
        if k[0] == "p":
            return (0, "")
        if k[0] == "mvp":
            return (1, "")
        if swap(k[1]) != k[1]:
            return (2, min(k[1], swap(k[1])) + ("0" if k[1] in LEFT_NETS else "1"))
        return (3 if k[1] != "vdd" else 4, k[1])
    regions = collections.OrderedDict()
    for d, n in sorted(out, key=lambda r: rank(r[0])):
        key = region_key(d) if region_key(d)[0] != "n" or swap(d["b"]) == d["b"] else ("n", d["b"] if d["b"] in LEFT_NETS else d["b"])
        regions.setdefault(rank(d), []).append((d, n))
    rwmax = max(seg_len(d["l"], n) for d, n in out)
    y = WELL_OUT                     # gm_half: the first ring 0.2 um above the cell's origin
    spans = collections.defaultdict(list)
    heights = []
    for key, rs in regions.items():
        ry1 = y
        cur = ry1 + RINGW + GX
        bodynet = region_key(rs[0][0])[1]
        spans[bodynet].append((ry1 + 29 * U - 0.13 - 0.5, ry1 + 29 * U + 0.13 + 0.5))
        for d, n in rs:
            W = d["fw"]
            below = BELOW_NARROW if W < NARROW else BELOW_WIDE
            y0 = cur + below
            levels = [(d["s"], y0 + 32 * U)]
            levels.append((d["d"], y0 - 150 * U if W < NARROW else y0 + W - 32 * U))
            levels.append((d["g"], y0 + W + 65 * U))
            for net, yy in levels:
                spans[net].append((yy - 0.13 - 0.5, yy + 0.13 + 0.5))
            cur = y0 + W + TOP + RG
        ry2 = cur - RG + GX + RINGW
        heights.append(ry2 - ry1)
        y = ry2 + REGION_GAP
    ytop = y - REGION_GAP + WELL_OUT
    # trunk columns: first fit, a column free 1 um after its last trunk ended (rows::trunks)
    colend = []
    for net, sp in sorted(((n, (min(a for a, _ in v), max(b for _, b in v))) for n, v in spans.items()),
                          key=lambda t: t[1][0]):
        c = 0
        while c < len(colend) and colend[c] + 1.0 > sp[0]:
            c += 1
        if c == len(colend):
            colend.append(sp[1])
        else:
            colend[c] = sp[1]
    ncol = len(colend)
    xr0 = AX + rwmax + 2 * (GX + RINGW) + 80 * U
    half_w = xr0 + CH_GAP + (ncol - 1) * TRP + TRW / 2 + TRW / 2
    w, h = cell_box(2 * half_w, ytop)
    return dict(w=w, h=h, area=w * h, ncol=ncol, rwmax=rwmax, half_core=half_w, rows=len(out), regions=len(regions),
                core_h=ytop)


# ---------------------------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------------------------
def gate_area(devs):
    return sum(d["fw"] * d["l"] * d["fingers"] for d in devs)


def row_table(fp):
    rows = []
    for ln in fp["lines"]:
        segs = ln["segs"]
        lo = min(s["x0"] for s in segs)
        hi = max(s["x1"] for s in segs)
        ga = sum(s["W"] * s["L"] * s["nf"] for s in segs)
        desc = ", ".join(f"{s['dev'][1:]}:{s['nf']}" for s in segs)
        rows.append(dict(region=f"{ln['region'][0]}:{ln['region'][1]}", what=ln["what"], devs=desc,
                         length=hi - lo, height=ln["h"], gate=ga, box=(hi - lo) * ln["h"]))
    return rows


def write_wiring(path, caps, nodes):
    with open(path, "w") as f:
        f.write("node\tother_node\tc_fF\twhat\n")
        for n in nodes:
            for p, ws in sorted(caps.what.items()):
                if n not in p:
                    continue
                other = p[1] if p[0] == n else p[0]
                for w, c in sorted(ws.items()):
                    f.write(f"{n}\t{other}\t{c:.4f}\t{w}\n")


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("--")]
    model_path = DEFAULT_MODEL
    if "--model" in argv:
        model_path = argv[argv.index("--model") + 1]
        args.remove(model_path)
    if len(args) != 2:
        raise SystemExit(__doc__)
    netlist, outdir = args
    if not os.path.exists(model_path):
        die(f"wiring model {model_path} not found (make budget-floorplan writes it)")
    model = bw.read_model(model_path)
    cell, pins, devs = read_netlist(netlist)
    sk = sketch(devs)
    part, groups, width, order, fp = sk["part"], sk["groups"], sk["width"], sk["order"], sk["fp"]
    ports = [p for p in pins]
    nodes = [n for n in INTERNAL if any(n in (d["d"], d["g"], d["s"]) for d in devs) and n not in pins] + \
            [n for n in ("outp", "outn") if n in pins]
    # MIM beside the unit
    plans_a = route(fp, "beside")
    lay_a, _ = wiring_layout(fp, plans_a, "beside")
    caps_a = bw.predict(model, lay_a)
    w_a, h_a = cell_box(fp["core_w"], fp["core_h"])
    # MIM above the unit: met1/met2 routing; tracks beyond two a gap widen it (placed again)
    plans_b = route(fp, "under")
    fit = elliptic.UNIT_W_UM
    frac = ((fit + 2 * elliptic.MIM_M3_SURROUND_UM) / (fit + elliptic.MIM_SPACE_UM)) ** 2
    lay_b, tracks = wiring_layout(fp, plans_b, "under", "mim_bottom", frac)
    extra = {i: max(0, n - GAP_TRACKS) * TRACK for i, n in tracks.items()}
    fp_b = place_dense(groups, width, order, extra) if any(extra.values()) else fp
    if fp_b is not fp:
        plans_b = route(fp_b, "under")
        lay_b, tracks = wiring_layout(fp_b, plans_b, "under", "mim_bottom", frac)
    caps_b = bw.predict(model, lay_b)
    w_b, h_b = cell_box(fp_b["core_w"], fp_b["core_h"])
    today = today_area(devs, part)
    ga = gate_area(devs)

    os.makedirs(outdir, exist_ok=True)
    write_wiring(os.path.join(outdir, f"{cell}_wiring.tsv"), caps_a, nodes)
    write_wiring(os.path.join(outdir, f"{cell}_wiring_mim.tsv"), caps_b, nodes)
    with open(os.path.join(outdir, f"{cell}_floorplan.tsv"), "w") as f:
        f.write("name\tvalue\tunit\n")
        for n, v, u in (("gate_area", ga, "um2"),
                        ("dense_w", w_a, "um"), ("dense_h", h_a, "um"), ("dense_area", w_a * h_a, "um2"),
                        ("dense_factor", w_a * h_a / ga, "-"),
                        ("dense_mim_w", w_b, "um"), ("dense_mim_h", h_b, "um"), ("dense_mim_area", w_b * h_b, "um2"),
                        ("today_w", today["w"], "um"), ("today_h", today["h"], "um"), ("today_area", today["area"], "um2"),
                        ("today_factor", today["area"] / ga, "-"), ("half_row_width", width, "um")):
            f.write(f"{n}\t{v:.6g}\t{u}\n")
        for n in nodes:
            f.write(f"c_{n}_beside\t{caps_a.node_total(n):.4f}\tfF\n")
            f.write(f"c_{n}_under\t{caps_b.node_total(n):.4f}\tfF\n")
    md = floorplan_md(cell, netlist, devs, fp, fp_b, today, ga, (w_a, h_a), (w_b, h_b), width, nodes,
                      caps_a, caps_b, tracks, frac)
    with open(os.path.join(outdir, f"{cell}_floorplan.md"), "w") as f:
        f.write("\n".join(md) + "\n")
    print(f"{cell}: dense {w_a:.2f} x {h_a:.2f} um = {w_a * h_a:.0f} um2 (MIM above: {w_b * h_b:.0f} um2), "
          f"today's style {today['w']:.2f} x {today['h']:.2f} = {today['area']:.0f} um2; gate area {ga:.1f} um2")
    for n in nodes:
        print(f"  {n:5s} wiring {caps_a.node_total(n):6.2f} fF (MIM beside), {caps_b.node_total(n):6.2f} fF (MIM above)")
    return 0


def floorplan_md(cell, netlist, devs, fp, fp_b, today, ga, box_a, box_b, width, nodes, caps_a, caps_b, tracks, frac):
    md = [f"# Floorplan sketch of {cell} ({netlist})", "",
          "Hand analysis (`analysis/budget_floorplan.py`), not a drawing: the rows, rings, wells and "
          "spacings are the drawing's own (`layout/sky130/lib/rows.tcl`, `gm_half.tcl`, `gm_unit.tcl`); "
          "the wiring capacitance is the wiring model's (`analysis/budget_wiring.py`, coefficients measured "
          "on test structures and held against the extraction of the drawn cell).", "",
          "## Area", "",
          "| floorplan | box (um) | area (um2) | area / gate area |", "|---|---|---|---|",
          f"| today's style (rules of gm_half.tcl: {today['rows']} rows a half, {today['regions']} regions, "
          f"{today['ncol']} trunk columns) | {today['w']:.2f} x {today['h']:.2f} | {today['area']:.0f} | {today['area'] / ga:.1f} |",
          f"| dense, MIM beside the unit | {box_a[0]:.2f} x {box_a[1]:.2f} | {box_a[0] * box_a[1]:.0f} | {box_a[0] * box_a[1] / ga:.1f} |",
          f"| dense, MIM above the unit (met1/met2 routing, tracks between bands) | {box_b[0]:.2f} x {box_b[1]:.2f} | "
          f"{box_b[0] * box_b[1]:.0f} | {box_b[0] * box_b[1] / ga:.1f} |", "",
          f"Gate area (W L fingers, all devices): {ga:.1f} um2. The half-row width that gives the smallest "
          f"box: {width:.2f} um; band order bottom to top: " +
          ", ".join(f"{'|'.join(k[1] + ('-well' if k[0] == 'n' else ' (native)' if k[0] == 'mvp' else ' (nfet)') for k in bands_of_regions(fp, i))}"
                    for i in range(len(fp['bands']))) + ".", "",
          "### Row by row (dense, MIM beside)", "",
          "Each line of a region: its devices (name:fingers, left of the axis first), its length and "
          "height (row pitch: W + 0.13 below (0.88 for a one-finger narrow row) + 0.49 gate bar + 0.5 "
          "to the next row), its gate area and the layout factor of the line alone (box / gate area).", "",
          "| region | row | devices | length (um) | height (um) | gate area (um2) | box (um2) | factor |",
          "|---|---|---|---|---|---|---|---|"]
    rows = row_table(fp)
    for r in rows:
        md.append(f"| {r['region']} | {r['what']} | {r['devs']} | {r['length']:.2f} | {r['height']:.2f} | "
                  f"{r['gate']:.2f} | {r['box']:.1f} | {r['box'] / r['gate']:.1f} |")
    rsum = sum(r["box"] for r in rows)
    reg = sum((r["box"][2] - r["box"][0]) * (r["box"][3] - r["box"][1]) for r in fp["regions"])
    core = fp["core_w"] * fp["core_h"]
    tot = box_a[0] * box_a[1]
    md += ["", "Where the area goes (dense, MIM beside):", "",
           "| part | um2 | share |", "|---|---|---|",
           f"| device rows (their boxes) | {rsum:.0f} | {rsum / tot:.0%} |",
           f"| rings and the row-to-ring margins, empty row ends | {reg - rsum:.0f} | {(reg - rsum) / tot:.0%} |",
           f"| between regions (n-well spacing), band width left over | {core - reg:.0f} | {(core - reg) / tot:.0%} |",
           f"| outer ring, 1.5 um clear | {tot - core:.0f} | {(tot - core) / tot:.0%} |",
           f"| total | {tot:.0f} | 100% |", "",
           "## Wiring capacitance of the nodes (fF)", "",
           "MIM beside: met2 buses over the rows, met3 trunks over the rows, met4 jogs and straps. MIM "
           "above: met1 buses, met2 trunks, met1 jogs and straps in tracks between the bands "
           f"({sum(tracks.values())} tracks, {sum(max(0, n - GAP_TRACKS) for n in tracks.values())} beyond the two "
           f"a band gap holds), the MIM bottom plate over {frac:.0%} of the cell (`mim_bottom`: "
           "gnd for grounded capacitors, a ladder node for floating ones). `*_wiring.tsv` / "
           "`*_wiring_mim.tsv` list every pair.", "",
           "| node | total, MIM beside | of it to gnd | rows | trunks over rows | straps, jogs | total, MIM above | of it to the plate |",
           "|---|---|---|---|---|---|---|---|"]
    for n in nodes:
        pa = caps_a.node_parts(n)
        gnd = caps_a.c.get(bw.pair(n, "gnd"), 0.0)
        plate = caps_b.c.get(bw.pair(n, "mim_bottom"), 0.0)
        trunks = sum(c for w, c in pa.items() if "trunk" in w)
        straps = sum(c for w, c in pa.items() if w.startswith("m4"))
        md.append(f"| {n} | {caps_a.node_total(n):.2f} | {gnd:.2f} | {pa.get('rows', 0.0) + pa.get('well', 0.0):.2f} | "
                  f"{trunks:.2f} | {straps:.2f} | {caps_b.node_total(n):.2f} | {plate:.2f} |")
    md += ["", "Largest couplings, MIM beside:", "", "| node | to (fF) |", "|---|---|"]
    for n in nodes:
        prs = sorted((p for p in caps_a.c if n in p), key=lambda p: -caps_a.c[p])[:4]
        md.append(f"| {n} | " + ", ".join(f"{p[1] if p[0] == n else p[0]} {caps_a.c[p]:.2f}" for p in prs) + " |")
    return md


def bands_of_regions(fp, i):
    y0, y1 = fp["bands"][i]
    return [(r["kind"], r["net"]) for r in fp["regions"] if abs(r["box"][1] - y0) < 1e-6]


if __name__ == "__main__":
    sys.exit(main(sys.argv))
