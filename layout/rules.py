#!/usr/bin/env python3
"""The specification's two kit rules measured on the drawn cells by the project's own script (design-review D5).

Usage: python3 layout/rules.py FOLDER        every *.gds in FOLDER; each of the IP's drawn cells (DRAWN) must be there
       python3 layout/rules.py A.gds ...     those files
For each cell (named by its file) it prints "name = number" figures in um, and a line of words beside each. signoff's
DRC (the kit's KLayout deck) stays the sign-off; this is a second measurement, written from the rules' words.

Reading. Each file must hold one top cell; its polygons are taken flat (references and paths too), drawing datatype 0
only. The script exits non-zero, with a message on stderr, when a file is missing or unreadable, has no top cell (or
more than one), lacks a layer a rule needs, or holds a shape the method cannot measure; such a rule prints no figure
for that cell, so a row on it fails. Figures of the rules that did run are printed all the same.

LU.b: every part of an N+ area outside an n-well lies within 20 um of a substrate tie.
  N+ outside an n-well: Activ not covered by pSD and outside NWell, merged. A substrate tie: Activ under pSD outside
  NWell, merged, holding the centre of at least one Cont. The figure lub_max_um_CELL is the largest distance from any
  point of the N+ areas to the nearest point of a tie (Euclidean), against 20 um. Activ is needed always; pSD and Cont
  once there is N+ outside an n-well. A cell with no such N+ prints 0 and says so; a cell with N+ and no tie prints
  NO_TIE_UM (1e6 um), which fails the row, and says so.
  Sampling: g, the distance to the nearest tie edge (on the N+, which lies outside the ties, the distance to the ties;
  nowhere less), changes by at most the distance moved, so over a square of half-side r about c it is at most
  g(c) + r * sqrt(2). Each N+ polygon's bounding box is tiled with squares (side: the box's shorter side); a square is
  dropped once that bound cannot beat the largest distance found by more than LU_TOL_UM, else split in four. Distances
  are found at the polygon's vertices, at square centres inside it, and, for a square whose centre lies outside it but
  within r * sqrt(2) of its edges, at the nearest point on its edges (squares farther out do not touch it and are
  dropped). When no square is left, the largest distance over the polygon lies between the largest found, L, and
  L + LU_TOL_UM. The figure printed is L + LU_TOL_UM rounded up to the nm: never below the farthest point's distance,
  and at most 2 nm above it. The place printed is the point where L was found (where the farthest points form a line,
  as along a strip parallel to a tie, it is one of them).
  The kit's deck, as written in feol/7_2_latchup.drc, grows the ties by 20 um in 0.5 um steps and flags the N+ shapes
  that do not touch them: a shape with any part within 20 um passes there, and its tie needs no contact. This figure
  holds the farthest point, the stricter reading, and a tie with a contact. PWell blocks and nBuLay (none is drawn
  here) are not treated.

Wide-line spacing (M1.e, M1.f; Mn.e, Mn.f on Metal2 to Metal5; TM2.bR): the least space beside a wide line over a
parallel run above a length.
  Metal1 (8/0): lines wider than 0.3 um, run above 1 um: 0.22 um. Metal2 (10/0), Metal3 (30/0), Metal4 (50/0), Metal5
  (67/0): wider than 0.39 um, run above 1 um: 0.24 um. On all five, wider than 10 um with a run above 10 um: 0.6 um.
  TopMetal2 (134/0): wider than 5 um, run above 50 um: 5 um (a recommended rule in the kit's deck). Layer numbers are
  the kit's layer map's ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map); figures name them m1 to m5 and tm2.
  The metal: every shape of the layer merged, with no regard to nets. The wide part of width w: the metal opened by a
  square of side w (eroded by w / 2, then grown by w / 2, with square corners), the union of the axis-parallel squares
  of side w that fit inside it; a line exactly w wide erodes to nothing of any area and is dropped, so "wider than" is
  strict. A side of a wide line: a boundary edge of the wide part that is also a boundary edge of the metal (where the
  wide part meets a narrower continuation of the same metal there is no side). A space: a side with the outside
  towards +y (+x) and a boundary edge of the metal, anywhere on the layer, with the outside towards -y (-x), farther
  along +y (+x); or the same mirrored. The space is the distance between their lines; the parallel run is the length
  over which their projections on the shared axis overlap, and it must exceed the rule's length. A third shape between
  the two edges is not seen (no shielding): that can only find a space smaller, never larger, than a checker that
  shields. Pairs are sought up to a window apart (10 um; 50 um on TopMetal2: the last entry of each layer in WIDE).
  Per cell and layer: wide_space_um_CELL_LAYER, the space of the pair with the least margin over the layer's classes;
  wide_limit_um_CELL_LAYER, its limit; wide_margin_um_CELL_LAYER, space less limit. Where a class has wide parts but
  no pair within the window, its space is the window, a lower bound of the least space, and a line says so. Where the
  layer has no wide part (or no shape), the space and the margin are NONE_UM (-999): no space is negative and no
  margin is below -5 um (the largest limit), so it cannot be read as a measurement, and a row holding it at >= 0
  fails; a line says there is none. The cell's summary wide_margin_um_CELL is the least margin of its layers that have
  wide parts, or NONE_UM if none has. Metal1 is needed (every drawn cell is wired in it). Edges must be axis-parallel
  (the project draws rectangles): an edge at another angle stops the check for that cell.
"""
import math
import pathlib
import sys

import gdstk
import numpy as np

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
LU_B_UM = 20.0          # LU.b
LU_TOL_UM = 0.001       # the sampling's stopping distance (see the docstring)
NO_TIE_UM = 1e6         # the figure for N+ with no substrate tie at all
NONE_UM = -999          # the figures for a layer or cell with no wide line: neither a space nor a margin
# layer tag: (name, (layer, datatype), ((width > um, run > um, least space um), ...)), window um
WIDE = {
    "m1": ("Metal1", (8, 0), ((0.30, 1.0, 0.22), (10.0, 10.0, 0.60)), 10.0),
    "m2": ("Metal2", (10, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)), 10.0),
    "m3": ("Metal3", (30, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)), 10.0),
    "m4": ("Metal4", (50, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)), 10.0),
    "m5": ("Metal5", (67, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)), 10.0),
    "tm2": ("TopMetal2", (134, 0), ((5.0, 50.0, 5.0),), 50.0),
}
DRAWN = ("ota", "ota_d", "bias", "buf", "tmsw")   # the IP's drawn cells: a FOLDER must hold each as CELL.gds
PREC = 1e-3             # gdstk's boolean and offset grid, um (the GDS's 1 nm database unit)
NM = 1000               # edges are compared in integer nm


class RuleError(Exception):
    """A check that cannot run: the message says why."""


# ---- reading ------------------------------------------------------------------------------------------------------

def read_cell(path):
    """The file's one top cell, flat: {(layer, datatype): [points arrays]}, datatype 0 only, and the cell's name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        lib = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as exc:  # gdstk raises several kinds for a file that is not a GDS
        raise RuleError(f"{path}: not readable as GDS ({exc})") from exc
    tops = lib.top_level()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        raise RuleError(f"{path}: {len(tops)} top cells ({', '.join(t.name for t in tops)}); one is expected")
    shapes = {}
    for p in tops[0].get_polygons(apply_repetitions=True, include_paths=True, depth=None):
        if p.datatype == 0:
            shapes.setdefault((p.layer, p.datatype), []).append(p.points)
    return tops[0].name, shapes


def merged(polys):
    return gdstk.boolean(polys, [], "or", precision=PREC) if polys else []


# ---- LU.b ---------------------------------------------------------------------------------------------------------

def seg_dist(points, segs, nearest=False):
    """Distance from each point (n, 2) to the nearest segment (m, 4: x0 y0 x1 y1); with nearest, that point too."""
    points = np.asarray(points, float).reshape(-1, 2)
    a, ab = segs[:, :2], segs[:, 2:] - segs[:, :2]
    l2 = np.where((ab ** 2).sum(1) > 0, (ab ** 2).sum(1), 1.0)
    d = np.empty(len(points))
    q = np.empty((len(points), 2))
    step = max(1, 1_000_000 // len(segs))
    for i in range(0, len(points), step):
        pp = points[i:i + step, None, :]
        t = np.clip(((pp - a) * ab).sum(-1) / l2, 0.0, 1.0)
        foot = a + t[..., None] * ab
        d2 = ((pp - foot) ** 2).sum(-1)
        k = d2.argmin(1)
        rows = np.arange(len(k))
        d[i:i + step] = np.sqrt(d2[rows, k])
        q[i:i + step] = foot[rows, k]
    return (d, q) if nearest else d


def polygon_segs(pts):
    return np.hstack([pts, np.roll(pts, -1, axis=0)])


def farthest(poly, ties, best):
    """Raise best = [L, point] to the largest tie distance found over one polygon, refined to LU_TOL_UM (docstring)."""
    pts = poly.points
    edges = polygon_segs(pts)
    (x0, y0), (x1, y1) = pts.min(0), pts.max(0)
    centre = np.array([[(x0 + x1) / 2, (y0 + y1) / 2]])
    if seg_dist(centre, ties)[0] + math.hypot(x1 - x0, y1 - y0) / 2 <= best[0] + LU_TOL_UM:
        return
    gv = seg_dist(pts, ties)
    if gv.max() > best[0]:
        best[:] = [gv.max(), pts[gv.argmax()]]
    side = max(min(x1 - x0, y1 - y0), LU_TOL_UM)
    nx, ny = max(1, math.ceil((x1 - x0) / side)), max(1, math.ceil((y1 - y0) / side))
    gx, gy = np.meshgrid(x0 + side * (np.arange(nx) + 0.5), y0 + side * (np.arange(ny) + 0.5))
    c = np.column_stack([gx.ravel(), gy.ravel()])
    r = side / 2
    while len(c):
        g = seg_dist(c, ties)
        keep = np.array(gdstk.inside(c, [poly]), bool)
        low, at = np.where(keep, g, -np.inf), c.copy()
        out = np.flatnonzero(~keep)
        if len(out):
            da, q = seg_dist(c[out], edges, nearest=True)
            touch = da <= r * math.sqrt(2)
            near = out[touch]
            if len(near):
                keep[near] = True
                at[near] = q[touch]
                low[near] = seg_dist(q[touch], ties)
        k = int(low.argmax())
        if low[k] > best[0]:
            best[:] = [low[k], at[k].copy()]
        split = keep & (g + r * math.sqrt(2) > best[0] + LU_TOL_UM)
        c = c[split]
        r /= 2
        c = np.vstack([c + [dx * r, dy * r] for dx in (-1, 1) for dy in (-1, 1)])


def latchup(shapes):
    """LU.b over one cell: (figure in um, words). Raises RuleError where a layer it needs is missing."""
    activ = shapes.get(ACTIV, [])
    if not activ:
        raise RuleError("no Activ (1/0): LU.b cannot be measured")
    nwell, psd = shapes.get(NWELL, []), shapes.get(PSD, [])
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not", precision=PREC), nwell, "not", precision=PREC)
    if not nplus:
        return 0.0, "no N+ Activ outside an n-well: LU.b holds nothing here (figure 0)"
    missing = [n for n, key in (("pSD (14/0)", PSD), ("Cont (6/0)", CONT)) if not shapes.get(key)]
    if missing:
        raise RuleError(f"N+ Activ outside an n-well but no {' and no '.join(missing)}: no substrate tie can be found")
    pplus = gdstk.boolean(gdstk.boolean(activ, psd, "and", precision=PREC), nwell, "not", precision=PREC)
    cont = np.array([p.mean(0) for p in shapes[CONT]])
    ties = [p for p in pplus if p.contain_any(*cont)]
    if not ties:
        return NO_TIE_UM, "N+ Activ outside an n-well and no substrate tie (Activ under pSD with a Cont, outside NWell)"
    tie_segs = np.vstack([polygon_segs(p.points) for p in ties])
    best = [-np.inf, None]
    for poly in nplus:
        farthest(poly, tie_segs, best)
    fig = math.ceil((best[0] + LU_TOL_UM) * NM - 1e-6) / NM
    x, y = best[1]
    return fig, (f"farthest N+ point outside an n-well at ({x:.3f}, {y:.3f}) um, {best[0]:.3f} um from the nearest "
                 f"of {len(ties)} substrate tie(s) (figure +{LU_TOL_UM * NM:.0f} nm, rounded up); limit {LU_B_UM:g} um")


# ---- wide-line spacing --------------------------------------------------------------------------------------------

def boundary(polys):
    """Boundary edges of the union of polygons in nm, as {"h": rows, "v": rows}, each row (line, lo, hi, side):
    horizontal edges on y = line from x = lo to hi, side +1 where the outside lies towards +y; vertical ones likewise in
    x. Opposite edges on one line cancel (gdstk joins a hole to its outline by two such edges)."""
    lines = {"h": {}, "v": {}}
    for p in polys:
        pts = np.rint(p.points * NM).astype(np.int64)
        x, y = pts[:, 0], pts[:, 1]
        if (x * np.roll(y, -1) - np.roll(x, -1) * y).sum() < 0:
            pts = pts[::-1]                                   # anticlockwise: the outside is on the right
        for (xa, ya), (xb, yb) in zip(pts, np.roll(pts, -1, axis=0)):
            if ya == yb and xa != xb:
                lines["h"].setdefault(int(ya), []).append((min(xa, xb), max(xa, xb), -1 if xb > xa else 1))
            elif xa == xb and ya != yb:
                lines["v"].setdefault(int(xa), []).append((min(ya, yb), max(ya, yb), 1 if yb > ya else -1))
            elif xa != xb or ya != yb:
                raise RuleError(f"an edge from ({xa / NM}, {ya / NM}) to ({xb / NM}, {yb / NM}) is not axis-parallel: "
                                "the wide-line spacing measures axis-parallel edges only")
    out = {}
    for o, by_line in lines.items():
        rows = []
        for line, segs in by_line.items():
            ev = {}
            for lo, hi, s in segs:
                ev[lo] = ev.get(lo, 0) + s
                ev[hi] = ev.get(hi, 0) - s
            net, start = 0, None
            for pos in sorted(ev):
                new = net + ev[pos]
                if (new > 0) - (new < 0) != (net > 0) - (net < 0):
                    if net != 0:
                        rows.append((line, start, pos, 1 if net > 0 else -1))
                    start = pos
                net = new
        out[o] = np.array(rows, np.int64).reshape(-1, 4)
    return out


def common(a, b):
    """Rows of a cut to where an edge of b lies on the same line with the same side."""
    rows = []
    for line, lo, hi, s in a:
        m = b[(b[:, 0] == line) & (b[:, 3] == s)]
        for blo, bhi in m[:, 1:3]:
            if min(hi, bhi) > max(lo, blo):
                rows.append((line, max(lo, blo), min(hi, bhi), s))
    return np.array(rows, np.int64).reshape(-1, 4)


def least_space(sides, metal, run_nm, window_nm):
    """The closest pair (space, run, place in nm) of a wide line's side and a facing metal edge with a run above
    run_nm, up to window_nm apart, or None."""
    best = None
    for o in ("h", "v"):
        for s in (1, -1):
            a = sides[o][sides[o][:, 3] == s]
            b = metal[o][metal[o][:, 3] == -s]
            if not len(a) or not len(b):
                continue
            b = b[np.argsort(b[:, 0])]
            for line, lo, hi, _ in a:
                if s > 0:                                     # facing edges on (line, line + window]
                    i0 = np.searchsorted(b[:, 0], line, side="right")
                    i1 = np.searchsorted(b[:, 0], line + window_nm, side="right")
                else:                                         # on [line - window, line)
                    i0 = np.searchsorted(b[:, 0], line - window_nm, side="left")
                    i1 = np.searchsorted(b[:, 0], line, side="left")
                c = b[i0:i1]
                if not len(c):
                    continue
                run = np.minimum(hi, c[:, 2]) - np.maximum(lo, c[:, 1])
                ok = run > run_nm
                if not ok.any():
                    continue
                space = np.abs(c[ok, 0] - line)
                k = int(space.argmin())
                if best is None or space[k] < best[0]:
                    cc = c[ok][k]
                    mid = (max(lo, cc[1]) + min(hi, cc[2])) / 2
                    across = (line + cc[0]) / 2
                    place = (mid, across) if o == "h" else (across, mid)
                    best = (int(space[k]), int(run[ok][k]), place)
    return best


def wide_spacing(shapes, tag):
    """One layer's wide-line spacing: (space, limit, margin, words), in um; space and margin None where the layer has
    no wide part."""
    name, key, classes, window = WIDE[tag]
    polys = merged(shapes.get(key, []))
    base_limit = classes[0][2]
    if not polys:
        return None, base_limit, None, f"no {name} at all: no wide line (figures {NONE_UM} stand for none)"
    metal = boundary(polys)
    found = []
    for width, run, limit in classes:
        eroded = gdstk.offset(polys, -width / 2, join="miter", use_union=True, precision=PREC)
        wide = gdstk.offset(eroded, width / 2, join="miter", use_union=True, precision=PREC) if eroded else []
        if not wide:
            continue
        w_edges = boundary(wide)
        sides = {o: common(w_edges[o], metal[o]) for o in ("h", "v")}
        pair = least_space(sides, metal, round(run * NM), round(window * NM))
        if pair is None:
            found.append((window - limit, window, limit,
                          f"lines wider than {width:g} um, none with a neighbour over a run above {run:g} um within "
                          f"{window:g} um (space figure {window:g}, a lower bound); limit {limit:g} um"))
        else:
            sp, rn, (x, y) = pair
            found.append((sp / NM - limit, sp / NM, limit,
                          f"least space {sp / NM:.3f} um beside a line wider than {width:g} um over a {rn / NM:.3f} um "
                          f"run (above {run:g} um), at ({x / NM:.3f}, {y / NM:.3f}) um; limit {limit:g} um"))
    if not found:
        return None, base_limit, None, f"no {name} line wider than {classes[0][0]:g} um (figures {NONE_UM} stand for " \
            "none)"
    margin, space, limit, words = min(found, key=lambda f: f[0])
    return space, limit, margin, words


# ---- the report ---------------------------------------------------------------------------------------------------

def fmt(v):
    return str(v) if isinstance(v, int) else f"{v:.3f}"


def report(cell, shapes, out):
    """Print one cell's figures; return the messages of the checks that could not run."""
    errors = []
    try:
        fig, words = latchup(shapes)
        out(f"{cell}: LU.b: {words}")
        out(f"lub_max_um_{cell} = {fmt(fig)}")
    except RuleError as exc:
        errors.append(f"{cell}: LU.b: {exc}")
    try:
        if not shapes.get(WIDE["m1"][1]):
            raise RuleError("no Metal1 (8/0): every drawn cell is wired in it, so the GDS is not one of them")
        rows = [(tag, *wide_spacing(shapes, tag)) for tag in WIDE]
    except RuleError as exc:
        errors.append(f"{cell}: wide-line spacing: {exc}")
        return errors
    margins = []
    for tag, space, limit, margin, words in rows:
        out(f"{cell} {WIDE[tag][0]}: {words}")
        out(f"wide_space_um_{cell}_{tag} = {fmt(NONE_UM if space is None else space)}")
        out(f"wide_limit_um_{cell}_{tag} = {fmt(limit)}")
        out(f"wide_margin_um_{cell}_{tag} = {fmt(NONE_UM if margin is None else margin)}")
        if margin is not None:
            margins.append(margin)
    if not margins:
        out(f"{cell}: no wide line on any layer (figure {NONE_UM} stands for none)")
    out(f"wide_margin_um_{cell} = {fmt(min(margins) if margins else NONE_UM)}")
    return errors


def main(argv):
    if not argv:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    errors, files = [], []
    for arg in argv:
        path = pathlib.Path(arg)
        if path.is_dir():
            found = sorted(path.glob("*.gds"))
            errors += [f"{path / (c + '.gds')}: missing (a drawn cell of the IP; make gds, or its own drawing)"
                       for c in DRAWN if path / (c + ".gds") not in found]
            files += found
        else:
            files.append(path)
    for path in files:
        try:
            _, shapes = read_cell(path)
        except RuleError as exc:
            errors.append(str(exc))
            continue
        errors += report(path.stem, shapes, print)
    if errors:
        print(f"rules.py: {len(errors)} check(s) could not run, and no figure is printed for them:", file=sys.stderr)
    for msg in errors:
        print(f"rules.py: FAIL: {msg}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
