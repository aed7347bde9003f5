"""sinbpsi drawn core: fe_sh and res1 as two leaf cells on SKY130 (gdstk).

    python3 layout/core.py [OUTDIR]      writes OUTDIR/fe_sh.gds and OUTDIR/res1.gds (default build/gds)

How a cell is drawn. Devices stand in rows, gates vertical, every device on its own diffusion with its fingers
side by side (a memory array shares its diffusion). Below each row runs a channel of horizontal metal-2 tracks,
one for each net on the row's sources and drains; above it a channel for its gates. Every source or drain strip
drops a metal-1 strap to its net's track, every gate segment raises one to its gate track. Nets that reach more
than one channel, and the ports, run on vertical metal-3 spines at the cell's left edge, each track joined to its
net's spine by one via. The NMOS rows sit in one p-tap guard ring on vss, the PMOS rows in one n-tap ring in the
n-well on vdd. Ports are labelled on their spines, in the top cell.

Rules used (sky130 periphery rules, um): poly 0.15 wide, 0.21 apart, 0.13 past diffusion; diffusion 0.25 past a
gate; licon 0.17 with 0.055 to a gate; li1 0.17; mcon 0.17; met1 0.14 / 0.14; via 0.15 with met1 and met2 0.055
around it (0.085 on one axis); via2 0.2 with 0.04 / 0.085 of met2 and 0.065 of met3; met3 0.3 / 0.3.
"""
import os
import sys

import gdstk

GRID = 0.005

# layer, datatype (sky130)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
M3_LABEL = (70, 5)
M3_PIN = (70, 16)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)

# drawing pitches
SD = 0.29          # source/drain strip between gates: licon 0.17 with 0.06 to each gate
END = 0.29         # diffusion past the last gate: 0.06 + licon + 0.06 (poly.7 asks 0.25)
ENDCAP = 0.13      # poly past the diffusion, bottom
BAR_GAP = 0.20     # diffusion top to gate bar
BAR_H = 0.33       # gate bar: licon 0.17 with 0.08 of poly above and below
TRACK_W = 0.30     # metal-2 track: takes via2 with 0.04 and via1 with 0.055
TRACK_P = 0.50     # track pitch
SPINE_W = 0.40     # metal-3 spine
SPINE_P = 0.80
STRAP_W = 0.23     # metal-1 strap over an mcon column
DIFF_GAP = 0.60    # between devices in a row
CH_MARGIN = 0.45   # row edge (poly end or bar) to the nearest track's centre


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, xc, yc, size):
    box(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def column(cell, layer, size, pitch, xc, y0, y1):
    """Cuts of one size in a column from y0 to y1 (edges), as many as fit; returns their centres."""
    n = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    used = size + (n - 1) * pitch
    start = snap((y0 + y1) / 2 - used / 2 + size / 2)
    ys = [snap(start + i * pitch) for i in range(n)]
    for y in ys:
        square(cell, layer, xc, y, size)
    return ys


def row_of(cell, layer, size, pitch, yc, x0, x1):
    n = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    used = size + (n - 1) * pitch
    start = snap((x0 + x1) / 2 - used / 2 + size / 2)
    for i in range(n):
        square(cell, layer, snap(start + i * pitch), yc, size)


class Device:
    """One diffusion: strips[i] are the source/drain nets, gates[i] the gate between strips i and i+1."""

    def __init__(self, name, kind, w, l, strips, gates, lvt=False, short=()):
        assert len(strips) == len(gates) + 1
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.strips, self.gates, self.lvt = strips, gates, lvt
        self.short = set(short)   # nets whose strips meet metal 1 at their lower end only (less coupling)

    def width(self):
        n = len(self.gates)
        return 2 * END + n * self.l + (n - 1) * SD


def mos(name, kind, w, l, nf, d, g, s, lvt=False):
    """A transistor of nf fingers of w/nf each, source on the outer strips."""
    strips = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return Device(name, kind, snap(w / nf), l, strips, [g] * nf, lvt)


class Row:
    """Devices side by side on one baseline; a source/drain channel below and a gate channel above."""

    def __init__(self, devices, sd_order=None, g_order=None):
        self.devices = devices
        self.sd_nets = sd_order or sorted({n for d in devices for n in d.strips})
        self.g_nets = g_order or sorted({n for d in devices for n in d.gates})
        assert set(self.sd_nets) >= {n for d in devices for n in d.strips}
        assert set(self.g_nets) >= {n for d in devices for n in d.gates}
        self.wmax = max(d.w for d in devices)

    def height(self):
        sd = CH_MARGIN + ENDCAP + (len(self.sd_nets) - 1) * TRACK_P + TRACK_W
        g = BAR_GAP + BAR_H + CH_MARGIN + (len(self.g_nets) - 1) * TRACK_P + TRACK_W
        return sd, self.wmax + g

    def width(self):
        return sum(d.width() for d in self.devices) + DIFF_GAP * (len(self.devices) - 1)


class Builder:
    """Places rows bottom to top inside guard rings and joins every strap to its track and spine."""

    def __init__(self, name, ports):
        self.cell = gdstk.Cell(name)
        self.ports = ports
        self.tracks = []          # (net, y, x_min, x_max)
        self.x0 = None            # left edge of the device area

    # ---- devices -------------------------------------------------------------------------------------
    def draw_device(self, dev, x, y):
        """Draws dev with its diffusion's lower left corner at (x, y); returns its straps."""
        c = self.cell
        wf, l = dev.w, dev.l
        x1 = x + dev.width()
        box(c, DIFF, x, y, x1, y + wf)
        straps = []
        # source/drain strips
        xs = []
        xc = x + END / 2 + 0.0
        xc = x + 0.06 + 0.085
        for i, net in enumerate(dev.strips):
            if i > 0:
                xc = x + END + i * l + (i - 1) * SD + SD / 2
            if i == len(dev.strips) - 1:
                xc = x1 - 0.06 - 0.085
            xc = snap(xc)
            xs.append(xc)
            ys = column(c, LICON, 0.17, 0.35, xc, y + 0.06, y + wf - 0.06)
            box(c, LI, xc - 0.085, ys[0] - 0.085 - 0.08, xc + 0.085, ys[-1] + 0.085 + 0.08)
            top = ys[-1] + 0.085 if net not in dev.short else min(ys[-1] + 0.085, ys[0] + 0.085 + 0.37)
            ms = column(c, MCON, 0.17, 0.37, xc, ys[0] - 0.085, top)
            straps.append(("sd", net, xc, ms[-1] + 0.085 + 0.06))
        # gates and their bars: one bar per run of equal gate nets
        gx = [snap(x + END + i * (l + SD)) for i in range(len(dev.gates))]
        for g0 in gx:
            box(c, POLY, g0, y - ENDCAP, g0 + l, y + wf + BAR_GAP)
        ybar = y + wf + BAR_GAP
        i = 0
        while i < len(dev.gates):
            j = i
            while j + 1 < len(dev.gates) and dev.gates[j + 1] == dev.gates[i]:
                j += 1
            bx0, bx1 = gx[i], gx[j] + l
            xc = snap((bx0 + bx1) / 2)
            if bx1 - bx0 < 0.27:
                bx0, bx1 = xc - 0.135, xc + 0.135
            box(c, POLY, bx0, ybar, bx1, ybar + BAR_H)
            yl = ybar + BAR_H / 2
            square(c, LICON, xc, yl, 0.17)
            box(c, LI, xc - 0.185, yl - 0.085, xc + 0.185, yl + 0.085)
            square(c, MCON, xc, yl, 0.17)
            straps.append(("g", dev.gates[i], xc, yl - 0.145))
            i = j + 1
        # one nitride cut over the whole bar: 0.1 around each gate licon, none closer than 0.27
        box(c, NPC, min(gx) - 0.1, ybar + BAR_H / 2 - 0.185, max(gx) + l + 0.1, ybar + BAR_H / 2 + 0.185)
        return straps

    def place_row(self, row, x, y):
        """Draws a row with its channels starting at height y; returns the height used."""
        sd_h, g_h = row.height()
        base = y + sd_h
        straps = []
        xi = x
        spans = []
        for dev in row.devices:
            straps += self.draw_device(dev, xi, base)
            spans.append((xi, xi + dev.width(), dev))
            xi += dev.width() + DIFF_GAP
        # implant over the whole row (one kind a row); lvtn over each run of lvt devices
        kind = {d.kind for d in row.devices}
        assert len(kind) == 1, "one device kind a row"
        imp = NSDM if kind == {"n"} else PSDM
        box(self.cell, imp, x - 0.125, base - 0.125, xi - DIFF_GAP + 0.125, base + row.wmax + 0.125)
        k = 0
        while k < len(spans):
            if not spans[k][2].lvt:
                k += 1
                continue
            m = k
            while m + 1 < len(spans) and spans[m + 1][2].lvt:
                m += 1
            top = max(d.w for _, _, d in spans[k:m + 1])
            box(self.cell, LVTN, spans[k][0] - 0.18, base - ENDCAP - 0.05, spans[m][1] + 0.18,
                base + top + BAR_GAP + BAR_H + 0.05)
            k = m + 1
        sd_y = {n: snap(base - ENDCAP - CH_MARGIN - k * TRACK_P) for k, n in enumerate(row.sd_nets)}
        g_y = {n: snap(base + row.wmax + BAR_GAP + BAR_H + CH_MARGIN + k * TRACK_P)
               for k, n in enumerate(row.g_nets)}
        for kind, net, xc, yend in straps:
            yt = sd_y[net] if kind == "sd" else g_y[net]
            box(self.cell, M1, xc - STRAP_W / 2, yend, xc + STRAP_W / 2, yt)
            box(self.cell, M1, xc - 0.13, yt - 0.16, xc + 0.13, yt + 0.16)
            square(self.cell, VIA1, xc, yt, 0.15)
        for nets, ys, kind in ((row.sd_nets, sd_y, "sd"), (row.g_nets, g_y, "g")):
            for n in nets:
                xs = [s[2] for s in straps if s[0] == kind and s[1] == n]
                if xs:
                    self.tracks.append((n, ys[n], min(xs), max(xs)))
        return sd_h + g_h

    # ---- guard rings ---------------------------------------------------------------------------------
    def ring(self, x0, y0, x1, y1, kind, net, bars=()):
        """Tap ring (kind 'p': p-tap on vss, 'n': n-tap on vdd) whose inner edge is the box given, with a
        crossbar at each height in bars (between rows: no diffusion more than 15 um from a tap, LU.2)."""
        c = self.cell
        t = 0.41
        imp = PSDM if kind == "p" else NSDM
        sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
                 (x0 - t, y0 - t, x0, y1 + t), (x1, y0 - t, x1 + t, y1 + t)]
        sides += [(x0 - t, yb, x1 + t, yb + t) for yb in bars]
        for (a, b, cc, d) in sides:
            box(c, TAP, a, b, cc, d)
            box(c, imp, a - 0.125, b - 0.125, cc + 0.125, d + 0.125)
            box(c, LI, a + 0.06, b + 0.06, cc - 0.06, d - 0.06)
            box(c, M1, a + 0.03, b + 0.03, cc - 0.03, d - 0.03)
        # cuts: along the horizontal pieces between the vertical sides, along the vertical sides between the
        # horizontal pieces (none where two pieces cross)
        for (a, b, cc, d) in sides[:2] + sides[4:]:
            row_of(c, LICON, 0.17, 0.35, (b + d) / 2, a + t + 0.2, cc - t - 0.2)
            row_of(c, MCON, 0.17, 0.37, (b + d) / 2, a + t + 0.2, cc - t - 0.2)
        edges = sorted([y0] + [yb for yb in bars] + [y1 + t])
        for xs in (x0 - t / 2, x1 + t / 2):
            for lo, hi in zip(edges[:-1], edges[1:]):
                column(c, LICON, 0.17, 0.35, xs, lo + 0.2, hi - t - 0.2)
                column(c, MCON, 0.17, 0.37, xs, lo + 0.2, hi - t - 0.2)
        if kind == "n":
            box(c, NWELL, x0 - t - 0.18, y0 - t - 0.18, x1 + t + 0.18, y1 + t + 0.18)
        # the ring's left side joins its net's tracks that cross it
        self.ring_taps.append((net, snap(x0 - t / 2), y0, y1))

    # ---- spines --------------------------------------------------------------------------------------
    def finish(self, spine_order, right, x_right):
        """Joins tracks to spines, draws spines, ring taps and port labels. Spines of the nets in `right` (the
        nearest first) stand at the right edge from x_right on, the rest at the left edge."""
        c = self.cell
        count = {}
        for n, *_ in self.tracks:
            count[n] = count.get(n, 0) + 1
        missing = [n for n in count if count[n] > 1 and n not in spine_order and n not in right]
        if missing:
            raise SystemExit(f"core.py: nets on several channels without a spine: {missing}")
        needs = [n for n in spine_order if count.get(n, 0) > 1 or n in self.ports]
        sx = {n: snap(0.5 + k * SPINE_P + SPINE_W / 2) for k, n in enumerate(needs)}
        needs_r = [n for n in right if count.get(n, 0) > 1 or n in self.ports]
        sx.update({n: snap(x_right + k * SPINE_P + SPINE_W / 2) for k, n in enumerate(needs_r)})
        for n, y, xa, xb in self.tracks:
            if n in sx:
                if n in right:
                    xb = sx[n] + 0.2
                else:
                    xa = sx[n] - 0.2
                square(c, VIA2, sx[n], y, 0.2)
            box(c, M2, xa - 0.085 - 0.075, y - TRACK_W / 2, xb + 0.085 + 0.075, y + TRACK_W / 2)
            for net, xr, ya, yb in self.ring_taps:
                if net == n and ya < y < yb and xa < xr:
                    square(c, VIA1, xr, y, 0.15)
        for n in sx:
            ys = [y for m, y, *_ in self.tracks if m == n] or [1.0]
            box(c, M3, sx[n] - SPINE_W / 2, min(ys) - 0.3, sx[n] + SPINE_W / 2, max(ys) + 0.3)
            if n in self.ports:   # labelled at the spine's upper end
                yl = snap(max(ys) + 0.1)
                c.add(gdstk.Label(n, (sx[n], yl), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
                box(c, M3_PIN, sx[n] - SPINE_W / 2, yl - 0.2, sx[n] + SPINE_W / 2, yl + 0.2)
        absent = [n for n in self.ports if n not in sx]
        if absent:
            raise SystemExit(f"core.py: ports without a spine: {absent}")


def layout_rows(name, ports, nrows, prows, spine_order, right=()):
    """Spines at the left (and the nets in `right` at the right), the NMOS rows in a p-tap ring, above them
    the PMOS rows in an n-tap ring; every row centred on one vertical axis, so a cell drawn p side left and
    n side right, with each side's nets on its own edge, loads both sides alike."""
    b = Builder(name, ports)
    b.ring_taps = []
    left = [n for n in spine_order if n not in right]
    x = 0.5 + len(left) * SPINE_P + 1.5
    wmax = max(r.width() for r in nrows + prows)
    axis = x + 0.6 + wmax / 2
    y = 1.0
    for rows, kind, net in ((nrows, "p", "vss"), (prows, "n", "vdd")):
        width = max(r.width() for r in rows)
        y0, bars = y, []
        for k, r in enumerate(rows):
            if k:
                bars.append(y + 0.1)
                y += 0.1 + 0.41 + 0.2
            y += b.place_row(r, snap(axis - r.width() / 2), y)
        b.ring(snap(axis - width / 2 - 0.6), y0, snap(axis + width / 2 + 0.6), y, kind, net, bars)
        y += 2.5
    b.finish(left, list(right), snap(axis + wmax / 2 + 0.6 + 0.41 + 1.5))
    return b.cell


# ---------------------------------------------------------------------------------------------------------
# fe_sh (cells/fe_sh.sp)

def fe_sh():
    n, p = "n", "p"
    # Memory: M15 (1 part, 12 fingers W = 5 L = 0.2) and M45 (4 parts, 48 fingers) of each side, in pairs of
    # fingers on one drain. Two rows of 30 pairs on one diffusion each: the first half of row 1 is A A B B ...
    # in the order below, its second half the mirror with the sides exchanged, and row 2 is row 1 reversed, so
    # every device's centroid is the array's centre (two-dimensional common centroid); two dummy fingers on
    # vss at each end of each row.
    half = ["45p", "45n", "15p", "45p", "45n", "45p", "45n", "15n", "45p", "45n", "45p", "15p", "45n", "45p", "45n"]
    swap = {"15p": "15n", "15n": "15p", "45p": "45n", "45n": "45p"}
    row1 = half + [swap[u] for u in reversed(half)]
    row2 = list(reversed(row1))

    # each p net's track beside its n net's (docs/failures.md, Layout: the order of the tracks moved HD2)
    mem_sd = ["vss", "a45p", "a45n", "a15p", "a15n"]

    def mem_array(units, tag):
        strips, gates = ["vss", "vss", "vss"], ["vss", "vss"]
        for u in units:
            strips += ["a" + u, "vss"]
            gates += ["g" + u[-1]] * 2
        strips += ["vss", "vss"]
        gates += ["vss", "vss"]
        # the drains (node A, under the cascode) meet metal 1 at their lower end only: a strap over the whole
        # finger beside the source straps on vss doubled A's wiring capacitance (extraction of a first draw)
        return Device("mem" + tag, n, 5.0, 0.2, strips, gates, lvt=True, short=["a15p", "a45p", "a15n", "a45n"])

    rows_n = [
        Row([mem_array(row1, "1")], sd_order=mem_sd, g_order=["gp", "gn", "vss"]),
        Row([mem_array(row2, "2")], sd_order=mem_sd, g_order=["gp", "gn", "vss"]),
        # cascodes (1 : 4 as the memory) and the dump diode
        Row([mos("C45p", n, 20, 0.2, 4, "inp", "vbnc", "a45p", True),
             mos("C15p", n, 5, 0.2, 1, "yp", "vbnc", "a15p", True),
             mos("MDd", n, 43, 0.2, 8, "dmp", "dmp", "vss", True),
             mos("C15n", n, 5, 0.2, 1, "yn", "vbnc", "a15n", True),
             mos("C45n", n, 20, 0.2, 4, "inn", "vbnc", "a45n", True)],
            sd_order=["dmp", "vss", "inp", "inn", "a45p", "a45n", "yp", "yn", "a15p", "a15n"],
            g_order=["vbnc", "dmp"]),
        # switches
        Row([mos("SGp", n, 8, 0.15, 2, "inp", "p1", "gp", True),
             mos("DGp", n, 4, 0.15, 1, "gp", "p1db", "gp", True),
             mos("SYp", n, 2, 0.15, 1, "yp", "p1d", "inp", True),
             mos("SOp", n, 2, 0.15, 1, "yp", "p1db", "op", True),
             mos("SDp", n, 8, 0.15, 2, "inp", "p1db", "dmp", True),
             mos("SDn", n, 8, 0.15, 2, "inn", "p1db", "dmp", True),
             mos("SOn", n, 2, 0.15, 1, "yn", "p1db", "on", True),
             mos("SYn", n, 2, 0.15, 1, "yn", "p1d", "inn", True),
             mos("DGn", n, 4, 0.15, 1, "gn", "p1db", "gn", True),
             mos("SGn", n, 8, 0.15, 2, "inn", "p1", "gn", True)],
            sd_order=["dmp", "gp", "gn", "inp", "inn", "yp", "yn", "op", "on"],
            g_order=["p1", "p1d", "p1db"]),
    ]
    rows_p = [
        # cascodes at vbpc (W = 4, L = 0.5 a finger), next to the NMOS rows: X and Y run short
        Row([mos("JC45p", p, 44, 0.5, 11, "inp", "vbpc", "jp45"),
             mos("JC15p", p, 12, 0.5, 3, "yp", "vbpc", "jp15"),
             mos("JCDd", p, 8, 0.5, 2, "dmp", "vbpc", "jdd"),
             mos("JC15n", p, 12, 0.5, 3, "yn", "vbpc", "jn15"),
             mos("JC45n", p, 44, 0.5, 11, "inn", "vbpc", "jn45")],
            sd_order=["jdd", "dmp", "jp45", "jn45", "inp", "inn", "jp15", "jn15", "yp", "yn"],
            g_order=["vbpc"]),
        # unit sources at vbp (W = 4, L = 1 a finger)
        Row([mos("J45p", p, 44, 1, 11, "jp45", "vbp", "vdd"),
             mos("J15p", p, 12, 1, 3, "jp15", "vbp", "vdd"),
             mos("JDd", p, 8, 1, 2, "jdd", "vbp", "vdd"),
             mos("J15n", p, 12, 1, 3, "jn15", "vbp", "vdd"),
             mos("J45n", p, 44, 1, 11, "jn45", "vbp", "vdd")],
            sd_order=["vdd", "jdd", "jp45", "jn45", "jp15", "jn15"], g_order=["vbp"]),
    ]
    ports = ["inp", "inn", "op", "on", "p1", "p1d", "p1db", "vbp", "vbpc", "vbn", "vbnc", "vdd", "vss"]
    # spines: shared nets and the p side's at the left, the n side's mirrored at the right; supplies and
    # controls outside, the memory's own nets nearest the devices
    spines = ["vdd", "vbn", "vbp", "vbpc", "p1", "p1d", "p1db", "jdd", "dmp", "vbnc", "vss",
              "op", "jp45", "jp15", "yp", "inp", "a15p", "a45p", "gp"]
    right = ["gn", "a45n", "a15n", "inn", "yn", "jn15", "jn45", "on"]
    return layout_rows("fe_sh", ports, rows_n, rows_p, spines + right, right)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for make in (fe_sh,):
        cell = make()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(cell)
        lib.write_gds(os.path.join(out, cell.name + ".gds"))
        print(f"core.py: {cell.name} {cell.bounding_box()}")


if __name__ == "__main__":
    main()
