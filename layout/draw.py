#!/usr/bin/env python3
"""The drawn cells of daymark-notch on IHP SG13G2: one function a cell, plain gdstk rectangles.

Layers, rules and port labels follow /work/shared/known-traps.md ("Drawing on IHP SG13G2 with gdstk").
Usage: python3 layout/draw.py [OUT.gds]   (default build/gds/ota.gds; make layout)
Units are um; every coordinate is a multiple of 5 nm.
"""
import pathlib
import sys

import gdstk

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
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
    box(c, METAL1, 44.57, y_d1, 44.83, 2.4)         # d1, row B and down to the mirror's gate bar
    box(c, METAL1, 44.57, 2.705, 44.83, 4.37)        # out, row T
    via1(c, 44.7, 2.85)
    box(c, METAL2, 44.55, 1.40, 44.85, 3.0)
    box(c, METAL2, 43.35, 1.40, 44.85, 1.70)
    via1(c, 43.5, 1.55)
    box(c, METAL1, 43.37, y_out, 43.63, 1.695)      # out, row B and down to the mirror's out stack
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


def ota(lib):
    """cells/ota.sp: PMOS pair xm1/xm2 (W 2 L 40 each, as two fingers of W 1), PMOS tail xmt (W 2 L 20),
    NMOS mirror xm3/xm4 (64 series elements of W 0.5 L 0.13 each)."""
    c = lib.new_cell("ota")

    pair(c, -4.7, -2.98)  # the input pair (ota's mirror gate bar and out stack lie at these levels)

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

    # ---- NMOS mirror: two chains of 64 minimum gates, element by element on shared poly lines ---------------
    # Strip 4 (xm4, out) above strip 3 (xm3, d1), each W 0.5 um: drain | 64 gates | source (vss). Every poly
    # line crosses both strips, so element k of xm3 and of xm4 lie side by side. A dummy gate at each end sits on
    # an outer diffusion tied to the neighbouring contact, its gate on that net too (shorted dummies, no current):
    # vss at the sources' end; at the drains' end, split between the strips, d1 (from the gate bar) and out.
    g0, pitch, ng = 43.8, 0.31, 64
    ax0, ax1 = 42.47, g0 + (ng - 1) * pitch + 0.13 + 1.33      # 42.47 .. 64.79
    for y in (-3.1, -4.2):
        box(c, ACTIV, ax0, y, ax1, y + 0.5)
        for xc in (ax0 + 0.3, ax0 + 1.03, ax1 - 1.03, ax1 - 0.3):
            cuts(c, CONT, xc - 0.08, y + 0.17, xc + 0.08, y + 0.33)
    for k in range(ng):
        x = g0 + k * pitch
        box(c, GATPOLY, x, -4.4, x + 0.13, -2.4)
    xl = ax0 + 0.6                                      # drains' end dummies, x 43.07
    box(c, GATPOLY, xl, -4.7, g0 + (ng - 1) * pitch + 0.13, -4.4)   # gate bar (d1) under strip 3
    box(c, GATPOLY, xl, -4.7, xl + 0.13, -3.5)          # d1 dummy on strip 3, from the gate bar
    box(c, GATPOLY, xl, -3.3, xl + 0.13, -2.0)          # out dummy on strip 4, contacted above it
    box(c, GATPOLY, xl - 0.085, -2.3, xl + 0.215, -2.0)
    cuts(c, CONT, xl - 0.015, -2.23, xl + 0.145, -2.07)
    box(c, METAL1, xl - 0.065, -2.28, 43.63, -2.02)
    for k in range(9):
        cuts(c, CONT, 44.62 + 2.0 * k, -4.63, 44.78 + 2.0 * k, -4.47)
    xr = ax1 - 0.73                                     # sources' end dummy (vss), contacted below the bar
    box(c, GATPOLY, xr, -5.3, xr + 0.13, -2.4)
    box(c, GATPOLY, xr - 0.085, -5.3, xr + 0.215, -5.0)
    cuts(c, CONT, xr - 0.015, -5.23, xr + 0.145, -5.07)
    box(c, METAL1, 42.64, -2.98, 43.63, -2.72)          # out: outer and drain of strip 4
    box(c, METAL1, 42.64, -4.08, 43.63, -3.82)          # d1: outer and drain of strip 3
    box(c, METAL1, 43.37, -4.7, 43.63, -3.82)           # d1: drain to gate bar (diode)
    box(c, METAL1, 43.37, -4.7, 60.83, -4.4)            # d1: gate bar
    box(c, METAL1, ax1 - 1.16, -5.65, ax1 - 0.17, -2.72)   # vss: sources, outer diffusions, dummy
    # substrate tie (vss): a p+ strip under the whole cell, pSD 0.18 around it; every device lies within 11 um
    box(c, ACTIV, -2.5, -6.2, 113.4, -5.7)
    cuts(c, CONT, -2.43, -6.13, 113.33, -5.77)
    box(c, PSD, -2.68, -6.38, 113.58, -5.52)
    box(c, METAL1, -2.55, -6.25, 113.45, -5.65)

    # ---- ports ------------------------------------------------------------------------------------------------
    port(c, "inp", METAL2, 80.0, 5.6)
    port(c, "inn", METAL2, 10.0, 6.4)
    port(c, "out", METAL1, 43.5, -1.5)
    port(c, "vbp", METAL1, ax + 10.6, 0.6)
    port(c, "vdd", METAL1, ax + 21.0, 2.5)
    port(c, "vss", METAL1, 50.0, -5.95)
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
    NMOS mirror xm3/xm4 (48 series elements of W 0.15 L 0.13 each, nstackd). The tail's 200 um sets the cell's
    width: 204 x 18.4 um, the pair and the mirror under the tail's left half."""
    c = lib.new_cell("ota_d")

    pair(c, -3.98, -2.88)  # the input pair, as ota's (the compact mirror sits closer under it)

    # ---- NMOS mirror: two chains of 48 minimum gates, element by element on shared poly lines ---------------
    # Strip 4 (xm4, out) above strip 3 (xm3, d1), channels W 0.15 um: drain | 48 gates | source (vss), widened to
    # 0.3 um only round each contact (0.07 enclosure), 0.15 um before the nearest gate. Every poly line crosses
    # both strips, so element k of xm3 and of xm4 lie side by side. A dummy gate at each end sits on an outer
    # diffusion tied to the neighbouring contact, its gate on that net too (shorted, no current): vss at the
    # sources' end; at the drains' end, split between the strips, d1 (from the gate bar) and out. The mirror node
    # d1 is kept small (architecture.md: 20 fF): its gate bar is poly, and its only metal is the pair's drain column
    # and a 1.5 um piece over the bar's two contacts (4.8 fF of wiring extracted, `signoff run signoff/ota_d.toml`).
    g0, pitch, ng = 43.8, 0.31, 48
    ge = g0 + (ng - 1) * pitch + 0.13                # last gate's right edge, 58.50
    ax0, ax1 = g0 - 1.33, ge + 1.33                  # 42.47 .. 59.83
    pads = ((ax0, ax0 + 0.45, ax0 + 0.3), (ax0 + 0.88, ax0 + 1.18, ax0 + 1.03),   # pad x0, x1, contact centre
            (ge + 0.15, ge + 0.45, ge + 0.3), (ax1 - 0.45, ax1, ax1 - 0.3))
    for y, yp0, yp1 in ((-2.75, -2.90, -2.60), (-3.50, -3.50, -3.20)):       # channel bottom, pads (inwards)
        box(c, ACTIV, ax0, y, ax1, y + 0.15)
        for px0, px1, xc in pads:
            box(c, ACTIV, px0, yp0, px1, yp1)
            box(c, CONT, xc - 0.08, yp0 + 0.07, xc + 0.08, yp1 - 0.07)
    for k in range(ng):
        x = g0 + k * pitch
        box(c, GATPOLY, x, -4.0, x + 0.13, -2.42)
    xl = ax0 + 0.6                                   # drains' end dummies, x 43.07
    box(c, GATPOLY, xl, -4.0, ge, -3.70)             # gate bar (d1) under strip 3, poly only
    box(c, GATPOLY, xl, -4.0, xl + 0.13, -3.17)      # d1 dummy on strip 3, from the gate bar
    box(c, GATPOLY, xl, -2.93, xl + 0.13, -2.0)      # out dummy on strip 4, contacted above it
    box(c, GATPOLY, xl - 0.085, -2.3, xl + 0.215, -2.0)
    box(c, CONT, xl - 0.015, -2.23, xl + 0.145, -2.07)
    box(c, METAL1, xl - 0.065, -2.28, 43.63, -2.02)
    for xc in (43.5, 44.7):                          # the gate bar's two contacts, under d1's Metal1
        box(c, CONT, xc - 0.08, -3.93, xc + 0.08, -3.77)
    xr = ge + 0.6                                    # sources' end dummy (vss), contacted below strip 3
    box(c, GATPOLY, xr, -4.4, xr + 0.13, -2.42)
    box(c, GATPOLY, xr - 0.085, -4.4, xr + 0.215, -4.1)
    box(c, CONT, xr - 0.015, -4.33, xr + 0.145, -4.17)
    box(c, METAL1, ax0 + 0.17, -2.88, 43.63, -2.62)  # out: outer and drain of strip 4
    box(c, METAL1, ax0 + 0.17, -3.48, 43.63, -3.22)  # d1: outer and drain of strip 3
    box(c, METAL1, 43.37, -3.98, 43.63, -3.22)       # d1: drain to gate bar (diode)
    box(c, METAL1, 43.37, -3.98, 44.83, -3.72)       # d1: over the gate bar's contacts, to the pair's d1
    box(c, METAL1, ax1 - 1.16, -5.45, ax1 - 0.17, -2.62)   # vss: sources, outer diffusions, dummy, to the tie
    # substrate tie (vss): a p+ strip under the pair and the mirror, pSD 0.18 around it
    box(c, ACTIV, -2.5, -5.4, 91.5, -4.9)
    cuts(c, CONT, -2.43, -5.23, 91.43, -5.07)
    box(c, PSD, -2.68, -5.58, 91.68, -4.72)
    box(c, METAL1, -2.55, -5.45, 91.55, -4.85)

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
    port(c, "vss", METAL1, 50.0, -5.15)
    return c


CELLS = {"ota": ota, "ota_d": ota_d, "buf": buf}  # every drawn cell: its function, written to OUT_DIR/CELL.gds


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
