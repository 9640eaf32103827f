#!/usr/bin/env python3
"""The drawn cells of daymark-notch on IHP SG13G2: one function a cell, plain gdstk rectangles.

Layers, rules and port labels follow the project's notes "Known traps", section "Drawing on IHP SG13G2 with gdstk".
Usage: python3 layout/draw.py [OUT.gds]   (default build/gds/ota.gds; make layout)
Units are um; every coordinate is a multiple of 5 nm.
"""
import pathlib
import sys

import gdstk

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
THICKOX = (44, 0)                               # ThickGateOx: sg13_hv devices
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size=0.16, space=0.18):
    """Square cuts (Cont 0.16 at 0.18; Via1 0.19 at 0.22) centred in the box where their edges may lie."""
    pitch = size + space
    nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    sx = snap((x0 + x1 - nx * pitch + space) / 2)
    sy = snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def via1(cell, x, y):
    """One Via1 at (x, y); the metals around it are drawn by the caller with 0.05 um to spare."""
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def port(cell, name, layer, x, y):
    """A port text on the metal's datatype 25, in the top cell (the metal under it is the caller's)."""
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=25))


def pair(c, y_d1, y_out):
    """The input pair of ota and ota_d (W 2 L 40 a side), in its n-well on tail, with its gates on Metal2 to inp and
    inn; its drains d1 and out leave downwards in Metal1 to y_d1 and y_out, where the cell's mirror takes them."""
    # Cross-coupled quad, common centroid in x and y: row T is xm1 | xm2, row B is xm2 | xm1, each finger W 1 L 40.
    # Each row is two islands, tail | gate | drain  and  drain | gate | tail: the drains d1 and out meet in the
    # middle, the sources (tail) sit at the ends beside a dummy gate on a tail diffusion (every terminal on tail,
    # so LVS drops it). All four fingers see the same surroundings, mirrored: a dummy beyond the source, a 0.6 um
    # diffusion break beyond the drain. The dummies are L 2 um: they set the edges' surroundings; 40 um ones
    # would add 80 um to each row.
    # x of the row's parts: outer | dummy | tail | gate | drain || drain | gate | tail | dummy | outer
    xo0, xd0, xt0, xg0, xr0, xr1, xg1, xt1, xd1, xo1 = 0.0, 0.6, 2.6, 3.2, 43.2, 44.4, 45.0, 85.0, 85.6, 87.6
    xend = 88.2
    rows = {"B": 0.0, "T": 3.4}                 # each row's active from y to y + 1 (finger W 1 um)
    for y in rows.values():
        box(c, ACTIV, xo0, y, xr0 + 0.6, y + 1.0)           # left island
        box(c, ACTIV, xr1, y, xend, y + 1.0)                # right island (0.6 um break between the drains)
        for xc in (xo0 + 0.3, xt0 + 0.3, xr0 + 0.3, xr1 + 0.3, xt1 + 0.3, xo1 + 0.3):
            cuts(c, CONT, xc - 0.08, y + 0.07, xc + 0.08, y + 0.93)
    # gates L 40 um: row T's contacted above it, row B's below it
    for x0 in (xg0, xg1):
        box(c, GATPOLY, x0, 3.2, x0 + 40.0, 5.0)
        box(c, GATPOLY, x0, -0.6, x0 + 40.0, 1.2)
    for xc, yc in ((23.0, 4.75), (65.0, 4.75), (23.0, -0.35), (65.0, -0.35)):
        cuts(c, CONT, xc - 0.42, yc - 0.08, xc + 0.42, yc + 0.08)
        box(c, METAL1, xc - 0.47, yc - 0.13, xc + 0.47, yc + 0.13)
    # dummies: one poly line through both rows at each end, contacted in the gap between the rows
    for x0 in (xd0, xd1):
        box(c, GATPOLY, x0, -0.2, x0 + 2.0, 4.6)
        cuts(c, CONT, x0 + 0.07, 2.12, x0 + 1.93, 2.28)
    # n-well ties (tail): n+ columns at both ends and a strip along the top, 0.24+ inside the well
    for x0 in (-1.2, 88.9):
        box(c, ACTIV, x0, 0.0, x0 + 0.5, 7.7)
        cuts(c, CONT, x0 + 0.17, 0.25, x0 + 0.33, 7.1)
    box(c, ACTIV, -1.2, 7.2, 89.4, 7.7)
    cuts(c, CONT, -1.13, 7.37, 89.33, 7.53)
    box(c, PSD, -0.3, -0.4, 88.5, 5.1)
    box(c, NWELL, -1.5, -0.5, 89.7, 8.0)
    # tail: both ends' diffusions, dummies and ties in one Metal1 block each, joined by the top strip
    box(c, METAL1, -1.2, 0.03, 3.05, 7.75)
    box(c, METAL1, 85.15, 0.03, 89.4, 7.75)
    box(c, METAL1, -1.2, 7.15, 89.4, 7.75)
    # drains in the middle: d1 goes from row T's left island to row B's right one in Metal1, out from row T's
    # right island to row B's left one through a Metal2 jog; both leave downwards to the mirror.
    box(c, METAL1, 43.37, 2.1, 43.63, 4.37)          # d1, row T
    box(c, METAL1, 43.37, 2.1, 44.83, 2.4)          # d1 jog
    box(c, METAL1, 44.57, y_d1, 44.83, 2.4)         # d1, row B and down to the mirror's gap line
    box(c, METAL1, 44.57, 2.705, 44.83, 4.37)        # out, row T
    via1(c, 44.7, 2.85)
    box(c, METAL2, 44.55, 1.40, 44.85, 3.0)
    box(c, METAL2, 43.35, 1.40, 44.85, 1.70)
    via1(c, 43.5, 1.55)
    box(c, METAL1, 43.37, y_out, 43.63, 1.695)      # out, row B and down to the mirror's out via
    # gates to Metal2: inp joins row T left and row B right round the right end, inn the others round the left
    for xc, ytop, yv in ((23.0, 4.62, 5.6), (65.0, 4.62, 6.4)):
        box(c, METAL1, xc - 0.15, ytop, xc + 0.15, yv + 0.145)
        via1(c, xc, yv)
    for xc in (23.0, 65.0):
        box(c, METAL1, xc - 0.15, -1.345, xc + 0.15, -0.22)
        via1(c, xc, -1.2)
    box(c, METAL2, 22.85, 5.45, 91.0, 5.75)          # inp, above
    box(c, METAL2, 64.85, -1.35, 91.0, -1.05)        # inp, below
    box(c, METAL2, 90.7, -1.35, 91.0, 5.75)          # inp, right end
    box(c, METAL2, -2.65, 6.25, 65.15, 6.55)         # inn, above
    box(c, METAL2, -2.65, -1.35, 23.15, -1.05)       # inn, below
    box(c, METAL2, -2.65, -1.35, -2.35, 6.55)        # inn, left end


def mirror(c, w, l, ld, g, yt, x_tie):
    """The NMOS mirror of ota and ota_d under the pair: xm3 (diode, d1) and xm4 (out), sg13_hv_nmos of W 2w L l
    each as two fingers of W w, dummies L ld, rows g apart, row T's top at yt; a substrate tie (vss) under it from
    x_tie[0] to x_tie[1]. Returns the gap's middle line, where pair() brings d1, and the tie's centre line."""
    # Cross-coupled quad, common centroid in x and y, as pair(): row T is xm4 | xm3, row B is xm3 | xm4. Each row
    # is two islands, vss | gate | drain  and  drain | gate | vss, with a dummy (every terminal on vss, so LVS
    # drops it) beyond each source and a 0.6 um break between the drains, which lie under the pair's drain
    # columns: out at x 43.5, d1 at 44.7. Every gate is d1, so each column's gate is one poly sheet through both
    # rows, contacted in the gap between them beside the drains, where a Metal1 line joins both sheets and d1's
    # two drains (row T right, row B left). out goes round that line in Metal2 down the break, from above row T
    # (row T left) to below row B (row B right).
    # x of the row's parts: outer | dummy | vss | gate | drain || drain | gate | vss | dummy | outer
    xr0, xr1 = 43.2, 44.4
    xg0, xg1 = xr0 - l, xr1 + 0.6
    xs0, xs1 = xg0 - 0.6, xg1 + l
    xd0, xd1 = xs0 - ld, xs1 + 0.6
    xo0, xo1 = xd0 - 0.6, xd1 + ld
    xend = xo1 + 0.6
    ym = yt - w - g / 2                              # the gap's middle line
    yb = ym - g / 2 - w                              # row B's bottom
    for y in (ym + g / 2, yb):
        box(c, ACTIV, xo0, y, xr0 + 0.6, y + w)     # left island
        box(c, ACTIV, xr1, y, xend, y + w)          # right island
        for xc in (xo0 + 0.3, xs0 + 0.3, xr0 + 0.3, xr1 + 0.3, xs1 + 0.3, xo1 + 0.3):
            cuts(c, CONT, xc - 0.08, y + 0.07, xc + 0.08, y + w - 0.07)
    for x0, x1 in ((xg0, xg0 + l), (xg1, xg1 + l), (xd0, xd0 + ld), (xd1, xd1 + ld)):
        box(c, GATPOLY, x0, yb - 0.18, x1, yt + 0.18)   # gates (d1) and dummies (vss), through both rows
    for x0 in (xd0, xd1):                                # dummies contacted in the gap (Cnt.e 0.14 to Activ)
        cuts(c, CONT, x0 + 0.07, ym - 0.08, x0 + ld - 0.07, ym + 0.08)
    for xc in (xr0 - 0.25, xg1 + 0.25):                  # gates contacted in the gap, beside the drains
        box(c, CONT, xc - 0.08, ym - 0.08, xc + 0.08, ym + 0.08)
    # ThickGateOx 0.4 um past the quad's Activ (TGO.a 0.27; TGO.c 0.34 past the gates), drawn finger by finger as
    # each finger's quarter of that box, split at the break and the gap's middle line; the four abut into one.
    quarters = {
        "xm4, row T": (xo0 - 0.4, ym, 44.1, yt + 0.4),
        "xm3, row T": (44.1, ym, xend + 0.4, yt + 0.4),
        "xm3, row B": (xo0 - 0.4, yb - 0.4, 44.1, ym),
        "xm4, row B": (44.1, yb - 0.4, xend + 0.4, ym),
    }
    for x0, y0, x1, y1 in quarters.values():
        box(c, THICKOX, x0, y0, x1, y1)
    # d1: the gap line over both gate contacts (2.56 um), up to row T's right drain (the pair's d1 column, drawn by
    # pair() down to ym) and down to row B's left drain; the mirror's only metal on d1.
    box(c, METAL1, xr0 - 0.38, ym - 0.13, xg1 + 0.38, ym + 0.13)
    box(c, METAL1, 43.37, yb + 0.02, 43.63, ym)
    # out: row T's left drain (the pair's out column, drawn down to ym + 0.33) to Metal2 above row T, down the
    # break (0.3 um of Metal2 over d1's line) and onto row B's right drain below row B
    via1(c, 43.5, yt + 0.3)
    box(c, METAL2, 43.35, yt + 0.15, 44.25, yt + 0.45)
    box(c, METAL2, 43.95, yb - 0.45, 44.25, yt + 0.45)
    box(c, METAL2, 43.95, yb - 0.45, 44.85, yb - 0.15)
    via1(c, 44.7, yb - 0.3)
    box(c, METAL1, 44.57, yb - 0.445, 44.83, ym - 0.33)
    # substrate tie (vss) 0.35 under the oxide (TGO.b 0.27), its pSD 0.57 from the gates (pSD.j1 0.40); each end's
    # outer diffusion, dummy and source in one Metal1 block down to it
    yt0 = yb - 1.25
    box(c, ACTIV, x_tie[0], yt0, x_tie[1], yt0 + 0.5)
    cuts(c, CONT, x_tie[0] + 0.07, yt0 + 0.07, x_tie[1] - 0.07, yt0 + 0.43)
    box(c, PSD, x_tie[0] - 0.18, yt0 - 0.18, x_tie[1] + 0.18, yt0 + 0.68)
    box(c, METAL1, x_tie[0] - 0.05, yt0 - 0.05, x_tie[1] + 0.05, yt0 + 0.55)
    box(c, METAL1, xo0 + 0.1, yt0, xs0 + 0.5, yt - 0.02)
    box(c, METAL1, xs1 + 0.1, yt0, xend - 0.1, yt - 0.02)
    return ym, yt0 + 0.25


def ota(lib):
    """cells/ota.sp: PMOS pair xm1/xm2 (W 2 L 40 each, as two fingers of W 1), PMOS tail xmt (W 2 L 20),
    NMOS mirror xm3/xm4 (sg13_hv_nmos W 3.2 L 12.6 each, as two fingers of W 1.6 in mirror()'s quad)."""
    c = lib.new_cell("ota")

    # ---- NMOS mirror under the pair, 0.9 um under its n-well (NW.d1 0.62); dummies L 2 um as the pair's ---------
    # rows 1 um apart: d1 has room (architecture.md: 0.15 pF)
    ym, y_tie = mirror(c, 1.6, 12.6, 2.0, 1.0, -1.4, (-2.5, 113.4))
    pair(c, ym, ym + 0.33)  # the input pair, its drains down to the mirror's gap line (d1) and over row T (out)

    # ---- tail xmt, beside the pair in its own n-well on vdd (2.0 um from the pair's well, NW.b1 1.8) ----------
    ax = 92.05                                       # tail (drain) | gate L 20 | vdd (source), W 2 um
    box(c, ACTIV, ax, 1.2, ax + 21.2, 3.2)
    for xc in (ax + 0.3, ax + 20.9):
        cuts(c, CONT, xc - 0.08, 1.27, xc + 0.08, 3.13)
    box(c, GATPOLY, ax + 0.6, 0.6, ax + 20.6, 3.4)
    cuts(c, CONT, ax + 10.18, 0.77, ax + 11.02, 0.93)
    box(c, METAL1, ax + 9.85, 0.45, ax + 11.35, 0.98)   # vbp
    box(c, ACTIV, ax, 4.0, ax + 21.2, 4.5)               # n-well tie (vdd)
    cuts(c, CONT, ax + 0.07, 4.17, ax + 21.13, 4.33)
    box(c, PSD, ax - 0.3, 0.55, ax + 21.5, 3.55)
    box(c, NWELL, ax - 0.35, 0.5, ax + 21.55, 4.8)
    box(c, METAL1, 85.15, 1.22, ax + 0.43, 3.18)        # tail: drain to the pair's right end
    box(c, METAL1, ax - 0.05, 3.95, ax + 21.25, 4.55)   # vdd: tie
    box(c, METAL1, ax + 20.77, 1.22, ax + 21.25, 4.55)  # vdd: source to tie

    # ---- ports ------------------------------------------------------------------------------------------------
    port(c, "inp", METAL2, 80.0, 5.6)
    port(c, "inn", METAL2, 10.0, 6.4)
    port(c, "out", METAL1, 43.5, -1.5)
    port(c, "vbp", METAL1, ax + 10.6, 0.6)
    port(c, "vdd", METAL1, ax + 21.0, 2.5)
    port(c, "vss", METAL1, 50.0, y_tie)
    return c


VIA2, METAL3 = (29, 0), (30, 0)


def via2(cell, x, y):
    """One Via2 at (x, y) with its Metal2 and Metal3 pads, 0.05 um around it."""
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def buf(lib):
    """cells/buf.sp: a two-stage Miller OTA, transistors only (the top places Cc).
    Rows from the bottom: xm6 (three NMOS stacks of 8 on cc), the substrate tie, the NMOS mirror (xm3, xm4: eight
    stacks of 8 interleaved 3 4 4 3 3 4 4 3), the PMOS pair in ABBA in its n-well on tail, then in the n-well on
    vdd the load xm7 and the tail xmt as two rows of 14 fingers (W 4 L 2) around their n-well tie, the tail's four
    fingers in the middle of both rows. Metal1 runs up and down the contact columns, Metal2 along the rows,
    Metal3 between the rows. Every device is W 4 um; the diffusion runs along x."""
    c = lib.new_cell("buf")
    XC = 22.0                       # the cell's axis: every row is centred on it
    W = 4.0                         # every device's width

    def column(x, y0, y1):
        """Contacts of one source/drain column (centre x) on a diffusion from y0 to y1, with its Metal1."""
        cuts(c, CONT, x - 0.08, y0 + 0.07, x + 0.08, y1 - 0.07)
        box(c, METAL1, x - 0.13, y0 + 0.1, x + 0.13, y1 - 0.1)

    def m1_to_m2(x, y):
        """Via1 at (x, y) on a Metal1 column, with a Metal2 pad (the bus over it is the caller's)."""
        via1(c, x, y)
        box(c, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def bus(x0, x1, y):
        """A Metal2 bus 0.3 um tall along a row, 0.15 um past its end vias."""
        box(c, METAL2, x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.15)

    def trunk(x, y0, y1):
        """A Metal3 trunk between rows, 0.15 um past its end vias."""
        box(c, METAL3, x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)

    def bar_tap(xp, y, xv2):
        """A gate bar's connection: a poly contact at xp, Metal1 to a Via1 0.5 um on, Metal2 to a Via2 at xv2."""
        s = 1 if xv2 > xp else -1
        xv1 = xp + 0.5 * s
        cuts(c, CONT, xp - 0.08, y - 0.08, xp + 0.08, y + 0.08)
        box(c, METAL1, min(xp, xv1) - 0.15, y - 0.13, max(xp, xv1) + 0.15, y + 0.13)
        via1(c, xv1, y)
        box(c, METAL2, min(xv1, xv2) - 0.15, y - 0.15, max(xv1, xv2) + 0.15, y + 0.15)
        via2(c, xv2, y)

    def gate_head(xg0, xg1, y0, y1):
        """A contacted poly head from y0 to y1 over a gate from xg0 to xg1 (widened to 0.3 um if narrower)."""
        xm = (xg0 + xg1) / 2
        hx0, hx1 = min(xg0, xm - 0.15), max(xg1, xm + 0.15)
        box(c, GATPOLY, hx0, y0, hx1, y1)
        cuts(c, CONT, hx0 + 0.07, (y0 + y1) / 2 - 0.08, hx1 - 0.07, (y0 + y1) / 2 + 0.08)

    # ---- xm6a..c: three stacks of 8 on one diffusion, out | 8 | vss | 8 | out | 8 | vss, gates on a bar below -----
    yn6 = 0.0
    x0 = XC - 4.5
    box(c, ACTIV, x0, yn6, XC + 4.5, yn6 + W)
    gx = []                                                   # left edges of the 24 gates
    for s in range(3):
        for k in range(8):
            gx.append(x0 + 0.45 + s * 2.9 + k * 0.31)
    for g in gx:
        box(c, GATPOLY, g, yn6 - 0.7, g + 0.13, yn6 + W + 0.18)
    box(c, GATPOLY, gx[0], yn6 - 0.7, gx[-1] + 0.13, yn6 - 0.4)       # gate bar: cc
    n6cols = {"out": [x0 + 0.2, XC + 1.45], "vss": [XC - 1.45, XC + 4.3]}
    for xs in n6cols.values():
        for x in xs:
            column(x, yn6, yn6 + W)
    for x in n6cols["vss"]:                                   # sources up to the substrate tie
        box(c, METAL1, x - 0.13, yn6 + 3.8, x + 0.13, yn6 + 5.0)
    yb_out6 = yn6 + 2.0
    for x in n6cols["out"]:
        m1_to_m2(x, yb_out6)
    bus(x0 + 0.2, XC + 1.45, yb_out6)

    # ---- substrate tie (vss) between xm6 and the mirror -------------------------------------------------------
    yt = yn6 + 4.9
    box(c, ACTIV, XC - 17.0, yt, XC + 17.0, yt + 0.5)
    cuts(c, CONT, XC - 16.93, yt + 0.17, XC + 16.93, yt + 0.33)
    box(c, PSD, XC - 17.18, yt - 0.18, XC + 17.18, yt + 0.68)
    box(c, METAL1, XC - 17.05, yt - 0.05, XC + 17.05, yt + 0.55)

    # ---- NMOS dummies: one gate on its own island, every terminal on vss, Metal1 down or up to the tie ---------
    def n_dummy(xa, yb, head_below):
        box(c, ACTIV, xa, yb, xa + 1.03, yb + W)
        column(xa + 0.2, yb, yb + W)
        column(xa + 0.83, yb, yb + W)
        g = xa + 0.45
        if head_below:
            box(c, GATPOLY, g, yb - 0.2, g + 0.13, yb + W + 0.18)
            gate_head(g, g + 0.13, yb - 0.6, yb - 0.2)
            box(c, METAL1, xa + 0.07, yt + 0.3, xa + 0.96, yb + W - 0.1)
        else:
            box(c, GATPOLY, g, yb - 0.18, g + 0.13, yb + W + 0.2)
            gate_head(g, g + 0.13, yb + W + 0.2, yb + W + 0.6)
            box(c, METAL1, xa + 0.07, yb + 0.1, xa + 0.96, yt + 0.2)

    n_dummy(XC - 6.13, yn6, False)
    n_dummy(XC + 5.1, yn6, False)

    # ---- NMOS mirror: eight stacks of 8, diode (3) and output (4) interleaved 3a 4a 4b 3b 3c 4c 4d 3d -----------
    # Each chain's centroid is the row's centre. Every stack is its own island (W 4, eight gates at 0.31 um) with a
    # contacted column at each end; all gates meet in one poly bar above (x). Chains: x-3a-3b-3c-3d-vss and
    # cc-4a-4b-4c-4d-vss; each stack is turned so its chain runs left to right.
    ynm = yt + 1.3
    a = [XC - 14.9 + 3.8 * i for i in range(8)]
    for ai in a:
        box(c, ACTIV, ai, ynm, ai + 3.2, ynm + W)
        for k in range(8):
            g = ai + 0.45 + k * 0.31
            box(c, GATPOLY, g, ynm - 0.18, g + 0.13, ynm + W + 0.7)
        column(ai + 0.2, ynm, ynm + W)
        column(ai + 3.0, ynm, ynm + W)
    box(c, GATPOLY, a[0], ynm + W + 0.4, a[7] + 2.75, ynm + W + 0.7)     # gate bar: x
    L = [ai + 0.2 for ai in a]                                # left column of each stack
    R = [ai + 3.0 for ai in a]                                # right column
    # diode: 3a's drain (x) up to the bar
    cuts(c, CONT, L[0] - 0.08, ynm + W + 0.47, L[0] + 0.08, ynm + W + 0.63)
    box(c, METAL1, L[0] - 0.13, ynm + W - 0.2, L[0] + 0.13, ynm + W + 0.68)
    # neighbours on one net: Metal1 jumpers (m4a: 4a-4b, m3b: 3b-3c, m4c: 4c-4d)
    for i in (1, 3, 5):
        box(c, METAL1, R[i] - 0.13, ynm + 1.85, L[i + 1] + 0.13, ynm + 2.15)
    # the far ones on Metal2: m3a (3a-3b) and m3c (3c-3d) on one track, m4b (4b-4c) on another
    for i0, i1, y in ((0, 3, ynm + 1.0), (4, 7, ynm + 1.0), (2, 5, ynm + 2.0)):
        m1_to_m2(R[i0], y)
        m1_to_m2(L[i1], y)
        bus(R[i0], L[i1], y)
    # sources of 3d and 4d (vss) down to the tie
    for x in (R[6], R[7]):
        box(c, METAL1, x - 0.13, yt + 0.3, x + 0.13, ynm + 0.2)
    n_dummy(a[0] - 1.63, ynm, True)
    n_dummy(a[7] + 3.8, ynm, True)
    # x (3a's drain) and cc (4a's drain) to their Metal3 trunks
    y3 = ynm + 3.0
    x_trunk, cc_trunk = XC - 15.3, XC - 0.6
    m1_to_m2(L[0], y3)
    bus(x_trunk, L[0], y3)
    via2(c, x_trunk, y3)
    m1_to_m2(L[1], y3)
    bus(L[1], cc_trunk, y3)
    via2(c, cc_trunk, y3)
    # cc down to xm6's gate bar
    bar_tap(XC - 1.6, yn6 - 0.55, cc_trunk)

    # ---- PMOS pair in ABBA, n-well on tail: x | A1 | tail | B1 | cc | B2 | tail | A2 | x -----------------------
    # A (xm1a, xm1b: inn, drain x) at the ends, B (xm2a, xm2b: inp, drain cc) in the middle; both centroids on
    # the axis. A dummy gate L 1 on its own island (every terminal on tail) 0.6 um beyond each x column.
    yp = ynm + W + 2.0
    pl = XC - 9.35
    box(c, ACTIV, pl, yp, XC + 9.35, yp + W)
    ga = [pl + 0.45, pl + 14.25]                              # A gates (inn), L 4
    gb = [pl + 5.05, pl + 9.65]                               # B gates (inp)
    for g in ga:
        box(c, GATPOLY, g, yp - 0.6, g + 4.0, yp + W + 0.18)
        gate_head(g, g + 4.0, yp - 0.6, yp - 0.16)
        box(c, METAL1, g + 0.05, yp - 0.51, g + 3.95, yp - 0.25)
        via1(c, g + 2.0, yp - 0.38)
    for g in gb:
        box(c, GATPOLY, g, yp - 0.18, g + 4.0, yp + W + 0.6)
        gate_head(g, g + 4.0, yp + W + 0.16, yp + W + 0.6)
        box(c, METAL1, g + 0.05, yp + W + 0.25, g + 3.95, yp + W + 0.51)
        via1(c, g + 2.0, yp + W + 0.38)
    box(c, METAL2, ga[0] + 1.85, yp - 0.53, ga[1] + 2.15, yp - 0.23)          # inn
    box(c, METAL2, gb[0] + 1.85, yp + W + 0.23, gb[1] + 2.15, yp + W + 0.53)  # inp
    px = {"x": [pl + 0.2, XC + 9.15], "tail": [pl + 4.75, pl + 13.95], "cc": [XC]}
    for xs in px.values():
        for x in xs:
            column(x, yp, yp + W)
    # dummies: island tail | gate | tail, head above, one Metal1 block up to the well tie
    ypt = yp + W + 1.2                                        # n-well tie (tail), n+ strip 0.5 um
    for xa in (pl - 2.5, XC + 9.95):
        box(c, ACTIV, xa, yp, xa + 1.9, yp + W)
        column(xa + 0.2, yp, yp + W)
        column(xa + 1.7, yp, yp + W)
        box(c, GATPOLY, xa + 0.45, yp - 0.18, xa + 1.45, yp + W + 0.6)
        gate_head(xa + 0.45, xa + 1.45, yp + W + 0.16, yp + W + 0.6)
        box(c, METAL1, xa + 0.07, yp + 0.1, xa + 1.83, ypt + 0.2)
    for x in px["tail"]:                                      # sources up to the well tie
        box(c, METAL1, x - 0.13, yp + W - 0.2, x + 0.13, ypt + 0.2)
    box(c, ACTIV, pl - 2.5, ypt, XC + 11.85, ypt + 0.5)
    cuts(c, CONT, pl - 2.43, ypt + 0.17, XC + 11.78, ypt + 0.33)
    box(c, METAL1, pl - 2.55, ypt - 0.05, XC + 11.9, ypt + 0.55)
    box(c, PSD, pl - 2.8, yp - 0.3, XC + 12.15, yp + W + 0.3)
    box(c, NWELL, pl - 2.9, yp - 0.4, XC + 12.25, ypt + 0.8)
    # Metal2 along the pair: tail, x and the cc stub; Metal3 down to the mirror (x, cc) and up to the tail device
    tail_trunk, out_trunk, vbpb_trunk = XC + 0.6, XC + 1.2, XC - 1.2
    for x in px["tail"]:
        m1_to_m2(x, yp + 1.0)
    bus(px["tail"][0], px["tail"][1], yp + 1.0)
    via2(c, tail_trunk, yp + 1.0)
    for x in px["x"]:
        m1_to_m2(x, yp + 2.0)
    bus(x_trunk, px["x"][1], yp + 2.0)
    via2(c, x_trunk, yp + 2.0)
    m1_to_m2(XC, yp + 3.0)
    bus(cc_trunk, XC, yp + 3.0)
    via2(c, cc_trunk, yp + 3.0)
    trunk(x_trunk, y3, yp + 2.0)
    trunk(cc_trunk, yn6 - 0.55, yp + 3.0)

    # ---- load xm7 and tail xmt in the n-well on vdd: two rows of 14 fingers W 4 L 2 and a dummy at each end ------
    # Columns c0..c16 alternate vdd and drain; drains c2..c14 are out except c8 (tail), so each row holds 12 load
    # fingers and 2 tail fingers in its middle. Row 1's gate bar is below it, row 2's above; the n-well tie
    # between the rows takes the vdd columns of both.
    xl = XC - 20.95
    ccol = [xl + 0.2] + [xl + 0.45 + 2.6 * k - 0.3 for k in range(1, 16)] + [xl + 41.7]
    y1 = yp + W + 4.8                                         # row 1
    yw = y1 + W + 0.9                                         # n-well tie (vdd)
    y2 = yw + 1.3                                             # row 2
    for yr, bar_below in ((y1, True), (y2, False)):
        box(c, ACTIV, xl, yr, xl + 41.9, yr + W)
        for i in range(16):
            g = xl + 0.45 + 2.6 * i
            if i in (0, 15):                                  # dummies: gate on vdd, head towards the tie
                if bar_below:
                    box(c, GATPOLY, g, yr - 0.18, g + 2.0, yr + W + 0.6)
                    gate_head(g, g + 2.0, yr + W + 0.16, yr + W + 0.6)
                else:
                    box(c, GATPOLY, g, yr - 0.6, g + 2.0, yr + W + 0.18)
                    gate_head(g, g + 2.0, yr - 0.6, yr - 0.16)
            elif bar_below:
                box(c, GATPOLY, g, yr - 0.7, g + 2.0, yr + W + 0.18)
            else:
                box(c, GATPOLY, g, yr - 0.18, g + 2.0, yr + W + 0.7)
        ybar = yr - 0.55 if bar_below else yr + W + 0.55
        box(c, GATPOLY, xl + 3.05, ybar - 0.15, xl + 38.85, ybar + 0.15)      # gate bar: vbpb
        bar_tap(XC - 2.2, ybar, vbpb_trunk)
        for x in ccol:
            column(x, yr, yr + W)
        for k in range(1, 16, 2):                             # vdd columns to the tie
            x = ccol[k]
            if bar_below:
                box(c, METAL1, x - 0.13, yr + W - 0.2, x + 0.13, yw + 0.2)
            else:
                box(c, METAL1, x - 0.13, yw + 0.3, x + 0.13, yr + 0.2)
        for x0, x1 in ((ccol[0], ccol[1]), (ccol[15], ccol[16])):   # dummies: one Metal1 block to the tie
            if bar_below:
                box(c, METAL1, x0 - 0.13, yr + 0.1, x1 + 0.13, yw + 0.2)
            else:
                box(c, METAL1, x0 - 0.13, yw + 0.3, x1 + 0.13, yr + W - 0.1)
        outs = [ccol[k] for k in (2, 4, 6, 10, 12, 14)]
        for x in outs:
            m1_to_m2(x, yr + 1.0)
        bus(outs[0], outs[-1], yr + 1.0)
        via2(c, out_trunk, yr + 1.0)
        m1_to_m2(XC, yr + 3.0)
        bus(XC, tail_trunk, yr + 3.0)
        via2(c, tail_trunk, yr + 3.0)
        box(c, PSD, xl - 0.3, yr - 0.3, xl + 42.2, yr + W + 0.3)
    box(c, ACTIV, xl, yw, xl + 41.9, yw + 0.5)
    cuts(c, CONT, xl + 0.07, yw + 0.17, xl + 41.83, yw + 0.33)
    box(c, METAL1, xl - 0.05, yw - 0.05, xl + 41.95, yw + 0.55)
    box(c, NWELL, xl - 0.4, y1 - 0.4, xl + 42.3, y2 + W + 0.4)
    trunk(tail_trunk, yp + 1.0, y2 + 3.0)
    trunk(out_trunk, yb_out6, y2 + 1.0)
    via2(c, out_trunk, yb_out6)
    trunk(vbpb_trunk, y1 - 0.55, y2 + W + 0.55)

    # ---- ports --------------------------------------------------------------------------------------------------
    port(c, "inp", METAL2, XC, yp + W + 0.38)
    port(c, "inn", METAL2, XC, yp - 0.38)
    port(c, "out", METAL2, XC - 2.0, yb_out6)
    port(c, "cc", METAL2, XC - 0.3, yp + 3.0)
    port(c, "vbpb", METAL2, XC - 1.45, y1 - 0.55)
    port(c, "vdd", METAL1, XC + 10.0, yw + 0.25)
    port(c, "vss", METAL1, XC + 10.0, yt + 0.25)
    return c


def ota_d(lib):
    """cells/ota_d.sp: PMOS pair xm1/xm2 (W 2 L 40 each, as two fingers of W 1), PMOS tail xmt (W 0.3 L 200),
    NMOS mirror xm3/xm4 (sg13_hv_nmos W 1.2 L 4.8 each, as two fingers of W 0.6 in mirror()'s quad). The tail's
    200 um sets the cell's width: 204 x 17.3 um, the pair and the mirror under the tail's left half."""
    c = lib.new_cell("ota_d")

    # ---- NMOS mirror under the pair, 0.9 um under its n-well (NW.d1 0.62); dummies L 1 um ---------------------
    # The mirror node d1 is kept small (architecture.md: 20 fF with its wiring; its delay acts as -C/2 on y in
    # normal mode, design-review F2): rows 0.44 um apart (the gate contacts' least, Cnt.e 0.14 to Activ), one
    # 0.36 um2 drain a finger, and beside the pair's drain column only the gate sheets' poly and the gap line's
    # 2.56 um of Metal1; out crosses that line once, 0.3 um of Metal2. Extracted (signoff extract), d1's wiring is
    # 4.36 fF (3.09 to vss, 0.66 to out, 0.28 to tail, 0.23 to inp, 0.10 to inn), and the node with its devices
    # 23.7 fF at tt (23.3 slow_cold, 24.6 fast_hot; 1 / Z of d1 at 10 Hz in ota_d_gm's bench), against 18.0 fF for
    # the schematic's devices alone: the node is over its 20 fF by the wiring and 1.5 fF of the fingers' edges
    # and drains.
    ym, y_tie = mirror(c, 0.6, 4.8, 1.0, 0.44, -1.4, (-2.5, 91.5))
    pair(c, ym, ym + 0.33)  # the input pair, its drains down to the mirror's gap line (d1) and over row T (out)

    # ---- tail xmt above the pair, in its own n-well on vdd (2.0 um from the pair's well, NW.b1 1.8) -----------
    # tail (drain, over the pair's left tail block) | gate L 200 | vdd (source), W 0.3 um; a vdd tie along its top.
    ax, ay = 0.0, 10.9
    box(c, ACTIV, ax, ay, ax + 201.2, ay + 0.3)
    for xc in (ax + 0.3, ax + 200.9):
        box(c, CONT, xc - 0.08, ay + 0.07, xc + 0.08, ay + 0.23)
    box(c, GATPOLY, ax + 0.6, ay - 0.18, ax + 200.6, ay + 0.48)
    box(c, GATPOLY, ax + 99.5, ay - 0.6, ax + 100.5, ay - 0.18)      # vbp contact pad below the channel
    cuts(c, CONT, ax + 99.58, ay - 0.45, ax + 100.42, ay - 0.29)
    box(c, METAL1, ax + 99.5, ay - 0.52, ax + 100.5, ay - 0.22)      # vbp
    box(c, ACTIV, ax, ay + 1.1, ax + 201.2, ay + 1.6)                # n-well tie (vdd)
    cuts(c, CONT, ax + 0.07, ay + 1.27, ax + 201.13, ay + 1.43)
    box(c, PSD, ax - 0.3, ay - 0.65, ax + 201.5, ay + 0.65)
    box(c, NWELL, ax - 0.35, ay - 0.9, ax + 201.55, ay + 1.9)
    box(c, METAL1, ax + 0.12, 7.5, ax + 0.48, ay + 0.28)             # tail: drain down to the pair's tail strip
    box(c, METAL1, ax - 0.05, ay + 1.05, ax + 201.25, ay + 1.65)     # vdd: tie
    box(c, METAL1, ax + 200.75, ay + 0.02, ax + 201.25, ay + 1.65)   # vdd: source to tie

    # ---- ports ------------------------------------------------------------------------------------------------
    port(c, "inp", METAL2, 80.0, 5.6)
    port(c, "inn", METAL2, 10.0, 6.4)
    port(c, "out", METAL1, 43.5, -1.5)
    port(c, "vbp", METAL1, ax + 100.0, ay - 0.37)
    port(c, "vdd", METAL1, ax + 201.0, ay + 1.35)
    port(c, "vss", METAL1, 50.0, y_tie)
    return c


def bias(lib):
    """cells/bias.sp: the PTAT input, the trim DAC and the PMOS references, as unit arrays of separate devices.
    From the bottom: the NMOS unit arrays (rows of two W 1 L 100 gates in series, each row one nunit) with the
    cascodes beside their drain column; vbp3's diode (rows of W 0.3 L 200); the trim DAC's 143 PMOS units and their
    reference in one mirror-symmetric row of W 1 L 20 columns, its seven drain tracks above it; vbp's diode (W 2 L 20)
    and vbpb's beside it, on those tracks, and the DAC's switches and dumps at the tracks' right end. Every array
    has a dummy at each end whose terminals all sit on the array's gate net (LVS drops it). The PMOS arrays share
    one n-well on vdd; Metal3 carries the columns and long lines, Metal1 and Metal2 the short ones."""
    c = lib.new_cell("bias")
    # ---- every array's unit count (cells/bias.sp); a count changes here, in one line, and the drawing follows -----
    N_IN = {"ni": 4, "cr": 4, "cb": 4}                       # xin, xcr, xcb: input diode and its two copies (nunit)
    N_T = {"nt": 9, "cp": 9, "c3a": 1, "c3b": 7}             # xnt (I_t diode), xcp, xc3a, xc3b: its copies (nunit)
    N_TRIM = {"dref": 64, "nt": 48, "d0": 1, "d1": 2, "d2": 4, "d3": 8, "d4": 16}   # xpr*, xpf*, xpb*: W 1 L 20
    N_VBP = 34                                               # vbp's diode, ota tail units W 2 L 20 (xpt1..xpt10)
    N_VBP3 = 68                                              # vbp3's diode, ota_d tail units W 0.3 L 200 (xp31..xp39)
    CASC = [("ibias", "ibias", "ni", 4.5), ("dref", "ibias", "cr", 4.5), ("vbpb", "ibias", "cb", 4.5),  # xkin xkr xkb
            ("vbp", "ibias", "cp", 4.5), ("vbp3", "ibias", "c3a", 0.5), ("vbp3", "ibias", "c3b", 3.5),  # xkp xk3a xk3b
            ("vdd", "tm", "c3b", 3.5)]                       # xk3t: drain, gate, source, W of ncas's four elements

    def spread(counts):
        """Units in a mirror-symmetric order: each net's pairs spread evenly from the centre out, an odd unit at the
        centre (two nets' odd units as the centre pair, any others as mixed pairs next to it, one unit each side)."""
        odd = [n for n, k in counts.items() if k % 2]
        centre = odd[:1] if sum(counts.values()) % 2 else odd[:2]
        rest = odd[len(centre):]
        order = [(a, b) for a, b in zip(rest[::2], rest[1::2])] + [o[2:] for o in sorted(
            ((i + 0.5) / (k // 2), m, n, n) for m, (n, k) in enumerate(counts.items()) for i in range(k // 2))]
        return [a for a, b in reversed(order)] + centre + [b for a, b in order]

    def tie(x0, y0, x1, y1, p, cy=None):
        """A substrate (p, under pSD) or n-well tie strip with its contacts (only within cy, if given) and Metal1."""
        box(c, ACTIV, x0, y0, x1, y1)
        cx0, cy0, cx1, cy1 = (x0, y0, x1, y1) if cy is None else (x0, cy[0], x1, cy[1])
        ix, iy = (0.17, 0.07) if x1 - x0 < 1 else (0.07, 0.17)
        cuts(c, CONT, cx0 + ix, cy0 + iy, cx1 - ix, cy1 - iy)
        box(c, METAL1, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
        if p:
            box(c, PSD, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    def stack(x, y, v1=True):
        """Via1 (on the caller's Metal1) and Via2 at (x, y) onto a Metal3 line; without v1, from the caller's Metal2."""
        if v1:                                                 # a Metal2 pad of the minimum area between the vias
            via1(c, x, y)
            box(c, METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        box(c, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(c, METAL3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def m3(x0, y0, x1, y1):
        box(c, METAL3, min(x0, x1) - 0.15, min(y0, y1) - 0.15, max(x0, x1) + 0.15, max(y0, y1) + 0.15)

    # ---- NMOS unit arrays: each row one nunit (drain | gate L 100 | 0.18 um | gate L 100 | vss), W 1 um -------------
    # Two groups on their own gate sheets, ni (the input diode and its copies) and nt (I_t's), each in a
    # mirror-symmetric order with a dummy row at each end (all terminals on the gate net, its gates joined over the
    # middle diffusion) and contacted beyond it. Drains go left on Metal1 to seven Metal3 columns, sources right to
    # a vss bar; substrate ties run under, between and over the groups (every row within 20 um of one) and up the
    # right side. The cascodes sit left of the columns, their sources on Metal2 between the rows' vias.
    P, XR, XS = 1.4, 201.38, 201.08                          # row pitch, row end, source contacts' centre
    TRK = {"ni": -0.9, "cr": -1.5, "cb": -2.1, "nt": -2.7, "cp": -3.3, "c3a": -3.9, "c3b": -4.5}
    vias = {n: [] for n in TRK}                               # each column's via heights
    gaps = []                                                 # heights between two rows' vias (free on Metal2)

    def ngroup(y0, gate, seq):
        rows = [gate] + seq + [gate]
        yt = y0 + P * (len(rows) - 1) + 1.0                   # top of the last row
        for r, net in enumerate(rows):
            y = y0 + P * r
            box(c, ACTIV, 0, y, XR, y + 1.0)
            for xc in (0.3, XS):
                cuts(c, CONT, xc - 0.08, y + 0.07, xc + 0.08, y + 0.93)
            box(c, METAL1, TRK[net] - 0.15, y + 0.02, 0.45, y + 0.98)
            stack(TRK[net], y + 0.5)
            vias[net].append(y + 0.5)
            if r < len(rows) - 1:
                gaps.append(y + 1.2)
        box(c, GATPOLY, 0.6, y0 - 0.37, 100.6, yt + 0.37)     # upper elements (xa)
        box(c, GATPOLY, 100.78, y0 - 0.37, 200.78, yt + 0.37)  # lower elements (xb)
        for yd, s in ((y0, -1), (yt, 1)):                      # dummies: one gate over the whole row, contacted outside
            yc = yd + s * 0.22                                  # the poly contacts' centre, 0.14 from the row
            box(c, GATPOLY, 0.6, min(yd - s * 1.18, yd + s * 0.37), 200.78, max(yd - s * 1.18, yd + s * 0.37))
            for xc in (1.0, 200.3):
                box(c, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
            box(c, METAL1, 0.15, yc - 0.13, 1.13, yc + 0.13)
            box(c, METAL1, 200.17, yc - 0.13, XS + 0.13, yc + 0.13)
            box(c, METAL1, 0.15, min(yc - 0.13, yd - s * 0.5), 0.45, max(yc + 0.13, yd - s * 0.5))
            box(c, METAL1, XS - 0.13, min(yc - 0.13, yd - s * 0.98), XS + 0.13, max(yc + 0.13, yd - s * 0.98))
        box(c, METAL1, XS - 0.13, y0 + P + 0.02, 202.35, yt - P - 0.02)   # vss: the real rows' sources
        return yt

    t0 = 0.0
    tie(-0.3, t0, 202.3, t0 + 0.5, True)
    top_ni = ngroup(t0 + 1.2, "ni", spread(N_IN))
    t1 = top_ni + 0.7
    tie(-0.3, t1, 202.3, t1 + 0.5, True)
    top_nt = ngroup(t1 + 1.2, "nt", spread(N_T))
    t2 = top_nt + 0.7
    tie(-0.3, t2, 202.3, t2 + 0.5, True)
    for ya, yb in ((t0 + 0.5, t1), (t1 + 0.5, t2)):            # the right-hand column between the strips
        tie(201.8, ya, 202.3, yb, True, (ya + 0.2, yb - 0.2))

    # cascodes (ncas: four minimum gates in series on one island, W as listed), stacked left of the columns
    XC = -9.0
    lines = {"vbp3": -11.0, "dref": -11.6, "vbpb": -12.2, "vbp": -12.8, "vdd": -13.4}   # Metal3 lines up the left
    low = {}                                                   # each line's lowest via
    ibias_y = []
    y_min = 0.0
    for d, g, s, w in CASC:
        yj = min(v for v in gaps if v - w / 2 >= y_min)
        y = snap(yj - w / 2)
        y_min = y + w + 0.95
        box(c, ACTIV, XC, y, XC + 2.26, y + w)
        for xc in (XC + 0.3, XC + 1.96):
            cuts(c, CONT, xc - 0.08, y + 0.07, xc + 0.08, y + w - 0.07)
        for i in range(4):
            box(c, GATPOLY, XC + 0.6 + 0.31 * i, y - 0.18, XC + 0.73 + 0.31 * i, y + w + 0.3)
        box(c, GATPOLY, XC + 0.6, y + w + 0.25, XC + 1.66, y + w + 0.55)
        box(c, CONT, XC + 1.05, y + w + 0.32, XC + 1.21, y + w + 0.48)
        if g == "ibias":
            box(c, METAL1, -10.15, y + w + 0.27, XC + 1.31, y + w + 0.53)
            via1(c, -10.0, y + w + 0.4)
            ibias_y.append(y + w + 0.4)
        else:                                                  # xk3t: its gate is the tm pin
            box(c, METAL1, XC + 0.95, y + w + 0.27, XC + 1.31, y + w + 0.53)
            port(c, "tm", METAL1, XC + 1.13, y + w + 0.4)
        xd = -10.0 if d == "ibias" else lines[d]
        box(c, METAL1, xd - 0.15, y + 0.02, XC + 0.45, y + w - 0.02)
        if d == "ibias":
            via1(c, xd, y + w / 2)
            ibias_y.append(y + w / 2)
        else:
            stack(xd, y + w / 2)
            low[d] = min(low.get(d, 1e9), y + w / 2)
        box(c, METAL1, XC + 1.81, min(y + 0.02, yj - 0.145), -5.85, max(y + w - 0.02, yj + 0.145))
        via1(c, -6.0, yj)
        box(c, METAL2, -6.15, yj - 0.15, TRK[s] + 0.15, yj + 0.15)
        stack(TRK[s], yj, False)
        vias[s].append(yj)
    box(c, METAL2, -10.15, min(ibias_y) - 0.25, -9.85, max(ibias_y) + 0.25)
    port(c, "ibias", METAL2, -10.0, max(ibias_y))

    # ---- vbp3's diode: N_VBP3 rows W 0.3 L 200 at a 0.55 um pitch and a dummy at each end, in the n-well (vdd) ------
    yw = t2 + 1.2                                              # n-well's lower edge
    tie(0.0, yw + 0.3, 202.3, yw + 0.8, False)
    box(c, METAL1, -13.55, yw + 0.25, 0.0, yw + 0.85)          # vdd: to xk3t's line
    stack(lines["vdd"], yw + 0.55)
    m3(lines["vdd"], low["vdd"], lines["vdd"], yw + 0.55)
    y2 = yw + 1.5
    n2 = N_VBP3 + 2
    y2t = y2 + 0.55 * (n2 - 1) + 0.3
    for r in range(n2):
        y = y2 + 0.55 * r
        box(c, ACTIV, 0, y, 201.2, y + 0.3)
        for xc in (0.3, 200.9):
            box(c, CONT, xc - 0.08, y + 0.07, xc + 0.08, y + 0.23)
    box(c, GATPOLY, 0.6, y2 - 0.37, 200.6, y2t + 0.37)
    for yc in (y2 - 0.22, y2t + 0.22):
        for xc in (1.0, 200.2):
            box(c, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(c, METAL1, 0.15, yc - 0.13, 1.13, yc + 0.13)
        box(c, METAL1, 200.07, yc - 0.13, 201.03, yc + 0.13)
    box(c, METAL1, 0.15, y2 - 0.35, 0.45, y2t + 0.35)          # vbp3: drains, gate and dummies
    box(c, METAL1, 200.77, y2 - 0.35, 201.03, y2 + 0.28)       # dummies' sources to their gate contacts
    box(c, METAL1, 200.77, y2t - 0.28, 201.03, y2t + 0.35)
    box(c, METAL1, 200.77, y2 + 0.57, 202.35, y2t - 0.57)      # vdd: the real rows' sources
    box(c, PSD, -0.3, y2 - 0.4, 201.5, y2t + 0.4)
    yj = snap((y2 + y2t) / 2)
    box(c, METAL1, lines["vbp3"] - 0.15, yj - 0.13, 0.45, yj + 0.13)
    stack(lines["vbp3"], yj)
    m3(lines["vbp3"], low["vbp3"], lines["vbp3"], yj)
    port(c, "vbp3", METAL1, 0.3, yj)
    port(c, "vdd", METAL1, 201.8, y2 + 2.0)
    t3 = y2t + 0.7
    tie(0.0, t3, 202.3, t3 + 0.5, False)

    # ---- trim DAC: the reference and every unit in one row of W 1 L 20 columns, mirror-symmetric ------------------
    # spread() puts bit 0 in the middle and spreads the reference's, the fixed part's and each bit's pairs evenly
    # from there outwards, so every net's centroid is the row's centre. Sources (vdd) below, drains above: Metal1
    # to Via1, a Metal2 stub up over the n-well tie to the net's Metal3 track.
    Y3 = t3 + 1.15
    X3, p3 = 3.0, 1.35
    nets3 = ["dref"] + spread(N_TRIM) + ["dref"]
    xs3 = [X3 + p3 * i for i in range(len(nets3))]
    TR3 = {n: Y3 + 23.0 + 0.6 * k for k, n in enumerate(("nt", "dref", "d0", "d1", "d2", "d3", "d4"))}
    span = {n: [] for n in TR3}
    for x, net in zip(xs3, nets3):
        box(c, ACTIV, x, Y3, x + 1.0, Y3 + 21.2)
        cuts(c, CONT, x + 0.07, Y3 + 0.22, x + 0.93, Y3 + 0.38)
        cuts(c, CONT, x + 0.07, Y3 + 20.82, x + 0.93, Y3 + 20.98)
        box(c, METAL1, x + 0.02, Y3 + 20.77, x + 0.98, Y3 + 21.03)
        via1(c, x + 0.5, Y3 + 20.9)
        box(c, METAL2, x + 0.35, Y3 + 20.75, x + 0.65, TR3[net] + 0.25)
        stack(x + 0.5, TR3[net], False)
        span[net].append(x + 0.5)
    xe3 = xs3[-1] + 1.0

    def sheet(x0, x1, y0, w):
        """A gate sheet over a row of columns from x0 to x1 (Activ from y0, gate from y0 + 0.6 to y0 + 20.6), and its
        end columns as dummies: drain, source and gate joined by a Metal1 line outside each, over two poly contacts."""
        box(c, GATPOLY, x0 - 0.37, y0 + 0.6, x1 + 0.37, y0 + 20.6)
        for xa, xl in ((x0, x0 - 0.22), (x1 - w, x1 + 0.22)):
            for yc in (y0 + 1.08, y0 + 20.28):
                box(c, CONT, xl - 0.08, yc - 0.08, xl + 0.08, yc + 0.08)
            box(c, METAL1, xl - 0.13, y0 + 0.17, xl + 0.13, y0 + 21.03)
            box(c, METAL1, min(xl - 0.13, xa + 0.02), y0 + 0.17, max(xl + 0.13, xa + w - 0.02), y0 + 0.43)
            box(c, METAL1, min(xl - 0.13, xa + 0.02), y0 + 20.77, max(xl + 0.13, xa + w - 0.02), y0 + 21.03)

    sheet(X3, xe3, Y3, 1.0)
    box(c, METAL1, xs3[1] + 0.02, t3 + 0.5, xs3[-2] + 0.98, Y3 + 0.43)   # vdd: the units' sources to the tie below
    box(c, PSD, X3 - 0.45, Y3 - 0.3, xe3 + 0.45, Y3 + 21.5)
    t4 = Y3 + 21.8                                             # n-well tie over the drains (vdd), under vbp's diode
    tie(0.0, t4, 202.3, t4 + 0.5, False)
    for ya, yb in ((yw + 0.8, t3), (t3 + 0.5, t4)):            # the right-hand column, vdd
        tie(201.8, ya, 202.3, yb, False, (ya + 0.2, yb - 0.2))
    box(c, NWELL, -0.6, yw, 202.6, t4 + 0.8)

    # ---- vbpb's diode (two W 4 L 2 fingers) and vbp's (N_VBP units W 2 L 20 and two dummies) above the tracks ------
    YB = t4 + 1.2
    for x in (2.0, 6.6):
        box(c, ACTIV, x, YB, x + 4.0, YB + 3.2)
        cuts(c, CONT, x + 0.07, YB + 0.22, x + 3.93, YB + 0.38)
        cuts(c, CONT, x + 0.07, YB + 2.82, x + 3.93, YB + 2.98)
    box(c, GATPOLY, 1.63, YB + 0.6, 10.78, YB + 2.6)
    box(c, CONT, 1.70, YB + 1.52, 1.86, YB + 1.68)
    box(c, METAL1, 1.65, YB + 1.47, 1.91, YB + 3.03)           # vbpb: gate to drains
    box(c, METAL1, 1.65, YB + 2.77, 10.58, YB + 3.03)
    box(c, METAL1, 2.02, t4 + 0.45, 10.58, YB + 0.43)          # vdd: sources to the tie
    box(c, METAL1, lines["vbpb"] - 0.15, YB + 1.47, 1.91, YB + 1.73)
    stack(lines["vbpb"], YB + 1.6)
    m3(lines["vbpb"], low["vbpb"], lines["vbpb"], YB + 1.6)
    port(c, "vbpb", METAL1, 6.0, YB + 2.9)
    X4 = 12.5
    xs4 = [X4 + 2.4 * i for i in range(N_VBP + 2)]
    for x in xs4:
        box(c, ACTIV, x, YB, x + 2.0, YB + 21.2)
        cuts(c, CONT, x + 0.07, YB + 0.22, x + 1.93, YB + 0.38)
        cuts(c, CONT, x + 0.07, YB + 20.82, x + 1.93, YB + 20.98)
    xe4 = xs4[-1] + 2.0
    sheet(X4, xe4, YB, 2.0)
    box(c, METAL1, xs4[1] + 0.02, t4 + 0.45, xs4[-2] + 1.98, YB + 0.43)  # vdd: sources to the tie below
    box(c, METAL1, X4 - 0.35, YB + 20.77, xe4 + 0.35, YB + 21.03)        # vbp: drains
    via1(c, X4 + 1.0, YB + 20.9)
    box(c, METAL2, lines["vbp"] - 0.15, YB + 20.75, X4 + 1.15, YB + 21.05)
    stack(lines["vbp"], YB + 20.9, False)
    m3(lines["vbp"], low["vbp"], lines["vbp"], YB + 20.9)
    port(c, "vbp", METAL1, X4 + 40.0, YB + 20.9)
    box(c, PSD, 1.5, YB - 0.3, xe4 + 0.45, YB + 21.5)
    tie(1.5, YB + 21.9, xe4 + 0.9, YB + 22.4, False)          # n-well tie over the drains, joined to the one below
    box(c, METAL1, xe4 + 0.65, t4 + 0.45, xe4 + 0.95, YB + 22.45)
    box(c, NWELL, -0.6, t4, xe4 + 1.5, YB + 22.7)

    # ---- the DAC's switches (NMOS, nt to d_k, gate t_k) and dumps (PMOS, d_k to vss, gate t_k) ----------------------
    # Bit k is one island of 2^k minimum fingers (W 0.15 with 0.3 um contact pads), NMOS below and PMOS above on shared
    # gates; the columns alternate nt / vss (outwards to their buses) and d_k (Metal1 from pad to pad). Each island
    # starts so that its first d_k column lies between two of the DAC's Metal2 stubs, and drops from there to its
    # track; nt drops the same way from its bus.
    N = Y3 + 27.5                                              # switches' channel; the dumps' is 1.6 um above
    PP = N + 1.6
    gap3 = lambda x: X3 + 1.175 + p3 * max(0, -(-(x - X3 - 1.175) // p3))   # the first gap between stubs at or after x
    xi = xe4 + 5.0
    xb0 = xi
    drops = []
    for k in (4, 3, 2, 1, 0):
        n = 2 ** k
        xd = gap3(xi + 0.88)
        x0 = xd - 0.88                                         # the island's left edge; columns at x0 + 0.15 + 0.73 j
        cols = [x0 + 0.15 + 0.73 * j for j in range(n + 1)]
        for y, pad in ((N, (N - 0.15, N + 0.15)), (PP, (PP, PP + 0.3))):
            box(c, ACTIV, x0, y, x0 + 0.3 + 0.73 * n, y + 0.15)
            for x in cols:
                box(c, ACTIV, x - 0.15, pad[0], x + 0.15, pad[1])
                box(c, CONT, x - 0.08, pad[0] + 0.07, x + 0.08, pad[1] - 0.07)
        for x in cols[:-1]:
            box(c, GATPOLY, x + 0.3, N - 0.18, x + 0.43, PP + 0.33)
        box(c, GATPOLY, cols[0] - 0.15, N + 0.55, cols[-2] + 0.43, N + 0.85)
        box(c, CONT, cols[0] - 0.08, N + 0.62, cols[0] + 0.08, N + 0.78)
        box(c, METAL1, cols[0] - 0.18, N + 0.57, cols[0] + 0.18, N + 0.83)
        port(c, f"t{k}", METAL1, cols[0], N + 0.7)
        for j, x in enumerate(cols):
            if j % 2:                                          # d_k: switch drain to dump source, Via1 to the bar
                box(c, METAL1, x - 0.13, N - 0.13, x + 0.13, PP + 0.28)
                via1(c, x, N + 1.15)
            else:                                              # nt down to its bus, vss up to its bus
                box(c, METAL1, x - 0.13, N - 0.75, x + 0.13, N + 0.13)
                box(c, METAL1, x - 0.13, PP + 0.02, x + 0.13, PP + 0.9)
        box(c, METAL2, cols[1] - 0.15, N + 1.0, cols[-1 - (n > 1)] + 0.15, N + 1.3)
        box(c, METAL2, xd - 0.15, TR3[f"d{k}"] - 0.25, xd + 0.15, N + 1.3)
        stack(xd, TR3[f"d{k}"], False)
        span[f"d{k}"].append(xd)
        drops.append(xd)
        xi = x0 + 0.3 + 0.73 * n + 0.6
    xb1 = xi - 0.6
    box(c, METAL1, xb0, N - 0.75, xb1, N - 0.45)               # nt bus
    xnt = drops[0] + 2 * p3
    via1(c, xnt, N - 0.6)
    box(c, METAL2, xnt - 0.15, TR3["nt"] - 0.25, xnt + 0.15, N - 0.45)
    stack(xnt, TR3["nt"], False)
    span["nt"] += [xnt, TRK["nt"]]
    tie(xb0 - 0.5, N - 1.6, xb1 + 0.5, N - 1.1, True)          # substrate tie under the switches
    box(c, METAL1, xb0, PP + 0.6, xb1 + 1.2, PP + 0.9)         # vss bus over the dumps, down to the tie
    box(c, METAL1, xb1 + 0.9, N - 1.65, xb1 + 1.2, PP + 0.9)
    box(c, PSD, xb0 - 0.45, PP - 0.3, xb1 + 0.45, PP + 0.6)
    box(c, ACTIV, xb0 - 0.2, PP + 1.3, xb1 + 0.2, PP + 1.8)    # the dumps' n-well tie, joined to vbp's tie column
    cuts(c, CONT, xb0 - 0.13, PP + 1.47, xb1 + 0.13, PP + 1.63)
    box(c, METAL1, xe4 + 0.65, PP + 1.25, xb1 + 0.25, PP + 1.85)
    box(c, NWELL, xb0 - 0.5, PP - 0.31, xb1 + 0.5, PP + 2.1)
    # vss: the switches' tie and bus to the NMOS arrays' top tie, by Metal3 round the right-hand side
    stack(xb1 + 1.05, PP + 0.75)
    m3(xb1 + 1.05, PP + 0.75, 204.0, PP + 0.75)
    box(c, METAL1, 202.3, t2 - 0.05, 204.3, t2 + 0.55)
    stack(204.0, t2 + 0.25)
    m3(204.0, t2 + 0.25, 204.0, PP + 0.75)
    port(c, "vss", METAL1, 202.05, t1 + 0.25)

    # ---- Metal3: the NMOS columns, the trim tracks, dref's line ------------------------------------------------------
    vias["nt"].append(TR3["nt"])
    for n, x in TRK.items():
        m3(x, min(vias[n]), x, max(vias[n]))
    span["dref"].append(lines["dref"])
    m3(lines["dref"], low["dref"], lines["dref"], TR3["dref"])
    for n, y in TR3.items():
        m3(min(span[n]), y, max(span[n]), y)
    return c


def tmsw(lib):
    """cells/tmsw.sp: the inverter (xinp W 0.3, xinn W 0.15) and four transmission gates (a, b, c, d) of minimum
    sg13_lv devices (W 0.15 L 0.13), 5.45 x 5.64 um. NMOS row at y 0, PMOS row above it in the n-well on vdd.
    Each row is the inverter's island and the four gates' chain vcm | a | g3p | b | y | c | g3n | d | vcm on one
    diffusion: y is the shared middle column (one junction for b and c, the least on y), and the four gates are
    alike: every device is the same straight poly line across its row, and b's and c's, the two on y, lie mirrored
    about it, for the same charge from each into y. The NMOS and PMOS of one gate take complementary gates, so
    each row's gates are contacted outside it onto two Metal1 buses (tmb nearer, tm further); the columns run
    straight from row to row in Metal1, and vcm's two ends join over them in Metal2."""
    c = lib.new_cell("tmsw")
    xs, xd = 0.8, 1.53                               # inverter: source (vss / vdd) and drain (tmb) columns
    cols = [2.33 + 0.73 * i for i in range(5)]       # the chain's columns: vcm, g3p, y, g3n, vcm
    PP = 1.2                                         # PMOS row's bottom (NMOS channel 0 .. 0.15)
    # Channels W 0.15 (0.3 for xinp), widened to 0.3 um round each contact (0.07 enclosure), 0.15 um before the
    # gate, as bias's DAC switches: NMOS pads downwards, PMOS pads upwards, away from the rows' gap.
    for x0, x1 in ((xs, xd), (cols[0], cols[-1])):
        box(c, ACTIV, x0 - 0.15, 0.0, x1 + 0.15, 0.15)
        box(c, ACTIV, x0 - 0.15, PP, x1 + 0.15, PP + (0.3 if x0 == xs else 0.15))
    for x in [xs, xd] + cols:
        box(c, ACTIV, x - 0.15, -0.15, x + 0.15, 0.15)
        box(c, ACTIV, x - 0.15, PP, x + 0.15, PP + 0.3)
        box(c, CONT, x - 0.08, -0.08, x + 0.08, 0.08)
        box(c, CONT, x - 0.08, PP + 0.07, x + 0.08, PP + 0.23)

    def head(xg, y, x0=None, x1=None):
        """A contacted poly head at height y on the gate from xg to xg + 0.13 (0.3 um square unless widened)."""
        x0 = xg - 0.085 if x0 is None else x0
        x1 = xg + 0.215 if x1 is None else x1
        box(c, GATPOLY, x0, y - 0.15, x1, y + 0.15)
        xc = (x0 + x1) / 2 if x1 - x0 < 0.4 else x1 - 0.165
        box(c, CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)

    # Buses: below the NMOS row tmb (yn1) and tm (yn2), above the PMOS row tmb (yp1) and tm (yp2); the upper ones
    # clear the PMOS pSD (0.30 round xinp's gate, pSD.i), so no poly contact sits at its edge.
    yn1, yn2, yp1, yp2 = -0.45, -0.9, 2.0, 2.45
    # inverter's gate: one poly line through both rows (tm), its heads widened to the right, away from the sources;
    # it joins the two tm buses, as the inverter's drain column joins the two tmb buses
    xg = xs + 0.3
    box(c, GATPOLY, xg, yn2, xg + 0.13, yp2)
    head(xg, yn2, xg, xd)
    head(xg, yp2, xg, xd)
    # the gates' lines: NMOS tmb tm tmb tm, PMOS tm tmb tm tmb, each contacted on its own net's bus
    for i, x in enumerate(cols[:4]):
        g = x + 0.3
        yn = yn1 if i % 2 == 0 else yn2              # NMOS: a and c on tmb, b and d on tm
        box(c, GATPOLY, g, yn, g + 0.13, 0.33)       # 0.18 end cap over the channel (Gat.c)
        head(g, yn)
        yp = yp2 if i % 2 == 0 else yp1              # PMOS: a and c on tm, b and d on tmb
        box(c, GATPOLY, g, PP - 0.18, g + 0.13, yp)
        head(g, yp)
    gx = [x + 0.365 for x in cols[:4]]               # the heads' contact centres
    box(c, METAL1, xd - 0.13, yn1 - 0.13, gx[2] + 0.13, yn1 + 0.13)    # tmb, below: a, c and the inverter's drain
    box(c, METAL1, xd - 0.295, yn2 - 0.13, gx[3] + 0.13, yn2 + 0.13)   # tm, below: b, d and the inverter's gate
    box(c, METAL1, xd - 0.13, yp1 - 0.13, gx[3] + 0.13, yp1 + 0.13)    # tmb, above: b, d
    box(c, METAL1, xd - 0.295, yp2 - 0.13, gx[2] + 0.13, yp2 + 0.13)   # tm, above: a, c
    # Metal1 columns: the inverter's drain (tmb) from the lower tmb bus through both rows to the upper one; the
    # chain's columns from the NMOS contact to the PMOS one; vcm's two ends joined over the chain in Metal2
    box(c, METAL1, xd - 0.13, yn1 - 0.13, xd + 0.13, yp1 + 0.13)
    for x in cols:
        box(c, METAL1, x - 0.13, -0.13, x + 0.13, PP + 0.28)
    ym = 0.675
    for x in (cols[0], cols[-1]):
        via1(c, x, ym)
    box(c, METAL2, cols[0] - 0.145, ym - 0.15, cols[-1] + 0.145, ym + 0.15)
    box(c, PSD, xs - 0.33, PP - 0.3, cols[-1] + 0.33, PP + 0.6)   # 0.18 round P+ (pSD.c), 0.30 round gates (pSD.i)
    # Ties: a substrate tie under the cell and an n-well tie over it, each joined to the inverter's source by its
    # column (every diffusion lies within 1.5 um of its tie, LU.a/LU.b)
    for y0, y1, src0, src1 in ((-1.86, -1.36, -1.31, 0.13), (2.85, 3.35, PP + 0.02, 2.8)):
        box(c, ACTIV, xs - 0.2, y0, cols[-1] + 0.2, y1)
        cuts(c, CONT, xs - 0.13, y0 + 0.17, cols[-1] + 0.13, y1 - 0.17)
        box(c, METAL1, xs - 0.25, y0 - 0.05, cols[-1] + 0.25, y1 + 0.05)
        box(c, METAL1, xs - 0.13, src0, xs + 0.13, src1)
    box(c, PSD, xs - 0.38, -2.04, cols[-1] + 0.38, -1.18)        # the substrate tie's, 0.18 round it
    box(c, NWELL, xs - 0.5, 0.75, cols[-1] + 0.5, 3.6)            # 0.31 round P+ (NW.c), 0.24 round the tie (NW.e)

    # ---- ports ------------------------------------------------------------------------------------------------
    port(c, "y", METAL1, cols[2], 0.3)
    port(c, "vcm", METAL2, cols[2], ym)
    port(c, "tm", METAL1, cols[1], yn2)
    port(c, "g3p", METAL1, cols[1], 0.3)
    port(c, "g3n", METAL1, cols[3], 0.3)
    port(c, "vdd", METAL1, cols[2], 3.1)
    port(c, "vss", METAL1, cols[2], -1.61)
    return c


CELLS = {"ota": ota, "ota_d": ota_d, "buf": buf, "bias": bias, "tmsw": tmsw}  # every drawn cell: its function, written to OUT_DIR/CELL.gds


def main():
    """python3 layout/draw.py [OUT_DIR]: every drawn cell into OUT_DIR/CELL.gds (default build/gds)."""
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        lib = gdstk.Library("daymark_notch", unit=1e-6, precision=1e-9)
        draw(lib)
        lib.write_gds(folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    main()
