"""sinbpsi drawn core: fe_sh and res1 as two leaf cells on SKY130 (gdstk).

    python3 layout/core.py [OUTDIR]      writes OUTDIR/fe_sh.gds and OUTDIR/res1.gds (default build/gds)

How a cell is drawn. Devices stand in rows, gates vertical, every device on its own diffusion with its fingers
side by side (a memory array shares its diffusion). Below each row runs a channel of horizontal metal-2 tracks,
one for each net on the row's sources and drains; above it a channel for its gates. Every source or drain strip
drops a metal-1 strap to its net's track, every gate segment raises one to its gate track. Nets that reach more
than one channel, and the ports, run on vertical metal-3 spines at the cell's left edge, each track joined to its
net's spine by one via. The NMOS rows sit in one p-tap guard ring on vss, the PMOS rows in one n-tap ring in the
n-well on vdd. A row holds one device kind (n or p) under one implant; lvt and regular-VT devices may share it,
lvtn covering each run of lvt devices and ending 0.18 past their diffusion (0.42 or more from a regular
device's diffusion, 0.7 from its gate). MIM gate capacitors (res1) stand in rows of two above the rings, on one
metal-3 bottom plate fed on metal 2 from the vss spine; each top plate is reached on metal 4 from its net's
spine. Ports are labelled on their spines, in the top cell.

Rules used (sky130 periphery rules, um): poly 0.15 wide, 0.21 apart, 0.13 past diffusion; diffusion 0.25 past a
gate; licon 0.17 with 0.055 to a gate, and on poly 0.1 inside npc (licon.15); npc 0.27 wide and apart; li1 0.17;
mcon 0.17; met1 0.14 / 0.14; via 0.15 with met1 and met2 0.055 around it (0.085 on one axis); via2 0.2 with
0.04 / 0.085 of met2 and 0.065 of met3; met3 0.3 / 0.3. MIM: capm 0.84 apart, 0.14 inside met3, 1.34 from
unrelated met3 (Magic), via2 0.1 clear of it; via3 0.2 at 0.4 pitch, 0.2 or more inside capm, 0.065 inside met4.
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
CAP_GAP_X = 1.0    # capm to capm across (0.84 asked)
CAP_GAP_Y = 2.0    # capm to capm up: room for a metal-4 line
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


def spread(size, pitch, a, b):
    """Centres of cuts of one size at a pitch between edges a and b, as many as fit, centred."""
    n = max(1, int((b - a - size) / pitch + 1e-9) + 1)
    start = snap((a + b) / 2 - (size + (n - 1) * pitch) / 2 + size / 2)
    return [snap(start + i * pitch) for i in range(n)]


def column(cell, layer, size, pitch, xc, y0, y1):
    """Cuts of one size in a column from y0 to y1 (edges), as many as fit; returns their centres."""
    ys = spread(size, pitch, y0, y1)
    for y in ys:
        square(cell, layer, xc, y, size)
    return ys


def row_of(cell, layer, size, pitch, yc, x0, x1):
    for x in spread(size, pitch, x0, x1):
        square(cell, layer, x, yc, size)


def array_of(cell, layer, size, pitch, x0, y0, x1, y1):
    for x in spread(size, pitch, x0, x1):
        column(cell, layer, size, pitch, x, y0, y1)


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


def array_row(name, units, w, l):
    """A matched array on one diffusion: units[i] = (drain, gate), two fingers on their drain between vss strips,
    and two dummy fingers on vss at each end."""
    strips, gates = ["vss", "vss", "vss"], ["vss", "vss"]
    for d, g in units:
        strips += [d, "vss"]
        gates += [g, g]
    return Device(name, "n", w, l, strips + ["vss", "vss"], gates + ["vss", "vss"], lvt=True)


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
        self.m4 = []              # (net, y, x_max, width): metal-4 lines from a spine to a capacitor's top plate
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
        # one nitride cut over the whole bar: 0.1 around each gate licon (licon.15; the licon of a lone 0.15 gate
        # stands 0.01 past its poly on each side), 0.1 past the outer gates, 0.37 tall (npc.1 asks 0.27)
        lic = [xs for kind, _, xs, _ in straps if kind == "g"]      # the gate licons' centres
        box(c, NPC, min(min(gx) - 0.1, min(lic) - 0.185), ybar + BAR_H / 2 - 0.185,
            max(max(gx) + l + 0.1, max(lic) + 0.185), ybar + BAR_H / 2 + 0.185)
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
        # track heights by position; a supply listed more than once gives shield tracks over the row's width
        sd_at = [snap(base - ENDCAP - CH_MARGIN - k * TRACK_P) for k in range(len(row.sd_nets))]
        g_at = [snap(base + row.wmax + BAR_GAP + BAR_H + CH_MARGIN + k * TRACK_P) for k in range(len(row.g_nets))]
        sd_y = {n: sd_at[k] for k, n in reversed(list(enumerate(row.sd_nets)))}
        g_y = {n: g_at[k] for k, n in reversed(list(enumerate(row.g_nets)))}
        for kind, net, xc, yend in straps:
            yt = sd_y[net] if kind == "sd" else g_y[net]
            box(self.cell, M1, xc - STRAP_W / 2, yend, xc + STRAP_W / 2, yt)
            box(self.cell, M1, xc - 0.13, yt - 0.16, xc + 0.13, yt + 0.16)
            square(self.cell, VIA1, xc, yt, 0.15)
        x_all = [s[2] for s in straps]
        for nets, at, ys, kind in ((row.sd_nets, sd_at, sd_y, "sd"), (row.g_nets, g_at, g_y, "g")):
            for k, n in enumerate(nets):
                xs = [s[2] for s in straps if s[0] == kind and s[1] == n]
                if n in ("vss", "vdd") and nets.count(n) > 1:   # a supply listed more than once: shields
                    self.tracks.append((n, at[k], min(x_all), max(x_all)))
                elif xs:
                    assert at[k] == ys[n], f"{n} is listed twice in a channel"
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

    # ---- MIM capacitors -------------------------------------------------------------------------------
    def caps(self, x, y, rows):
        """MIM capacitors in rows of two over one metal-3 bottom plate on vss whose lower left corner is (x, y);
        rows[i] lists (top plate net, side). The plate is fed on a metal-2 line from the vss spine along its lower
        edge; each top plate rises through a via3 array to metal 4, which runs left to its net's spine: the left
        capacitor's from its middle, the right one's through the gap above its row. Returns the height used."""
        c = self.cell
        side = max(s for r in rows for _, s in r)
        cols = [x + 0.14, x + 0.14 + side + CAP_GAP_X]
        yc = y + 0.6
        for r in rows:
            for k, (net, s) in enumerate(r):
                x0 = cols[k]
                box(c, CAPM, x0, yc, x0 + s, yc + s)
                if k == 0:      # via3 array by the left edge, the line from the middle
                    va, ym, wl = (x0 + 0.5, yc + s / 2 - 4, x0 + 2.5, yc + s / 2 + 4), yc + s / 2, 1.0
                else:           # by the top edge, the line in the gap above
                    va = (x0 + s / 2 - 4, yc + s - 2.5, x0 + s / 2 + 4, yc + s - 0.5)
                    ym, wl = yc + s + CAP_GAP_Y / 2, 0.6
                array_of(c, VIA3, 0.2, 0.4, *va)
                box(c, M4, va[0] - 0.1, va[1] - 0.1, va[2] + 0.1, max(va[3] + 0.1, ym + wl / 2))
                self.m4.append((net, snap(ym), va[2] + 0.1, wl))
            yc += max(s for _, s in r) + CAP_GAP_Y
        top = yc - CAP_GAP_Y + 0.14
        xr = cols[1] + side + 0.14
        box(c, M3, x, y, xr, top)
        # feed: via2 0.25 or more below the lowest capm (0.1 asked), 0.15 inside the plate
        self.tracks.append(("vss", snap(y + 0.25), x, xr))
        row_of(c, VIA2, 0.2, 0.4, snap(y + 0.25), x + 0.3, xr - 0.3)
        return top - y + 1.0

    # ---- spines --------------------------------------------------------------------------------------
    def finish(self, spine_order, right=(), x_right=0.0, pack=False, shield=()):
        """Joins tracks to spines, draws spines, ring taps and port labels; returns the number of left columns.
        Spines of the nets in `right` (the nearest first) stand at the right edge from x_right on, one column
        each, the rest at the left edge. A spine spans its own tracks; a port is labelled at its spine's upper
        end. With pack, a left spine shares a column with spines whose spans it does not meet, the columns
        filled from the rows' side in the reverse of spine_order (shorter spines and tracks: less capacitance on
        a net, such as a loop's compensated node, that reaches only neighbouring rows). The spines in shield (in
        that order, nearest the rows) get columns of their own with a vss spine between each two and at both
        ends, joined to every vss track that crosses it: no spine of one held gate beside another's."""
        c = self.cell
        count = {}
        for n, *_ in self.tracks + self.m4:
            count[n] = count.get(n, 0) + 1
        missing = [n for n in count if count[n] > 1 and n not in spine_order and n not in right]
        if missing:
            raise SystemExit(f"core.py: nets on several channels without a spine: {missing}")
        spined = [n for n in spine_order if n not in right and (count.get(n, 0) > 1 or n in self.ports)]
        spined_r = [n for n in right if count.get(n, 0) > 1 or n in self.ports]
        span = {}
        for n in spined + spined_r:
            ys = [y for m, y, *_ in self.tracks + self.m4 if m == n] or [1.0]
            span[n] = (min(ys) - 0.3, max(ys) + 0.3)
        col, cols = {}, []
        full = [(-1e9, 1e9)]
        shields = []      # (column, the shielded nets beside it)
        if shield:
            assert pack and not set(shield) & set(right)
            for k, n in enumerate(shield):
                shields.append((len(cols), [m for m in (shield[k - 1] if k else None, n) if m]))
                cols.append(full)
                col[n] = len(cols)
                cols.append(full)
            shields.append((len(cols), [shield[-1]]))
            cols.append(full)
        for n in (spined[::-1] if pack else spined):
            if n in col:
                continue
            k = len(cols)
            if pack:
                k = next(i for i in range(len(cols) + 1)
                         if i == len(cols) or all(span[n][1] + 0.5 < a or span[n][0] > b + 0.5 for a, b in cols[i]))
            if k == len(cols):
                cols.append([])
            cols[k].append(span[n])
            col[n] = k
        # packed columns count from the rows, the last spines of the order nearest them
        sx = {n: snap(0.5 + (len(cols) - 1 - k if pack else k) * SPINE_P + SPINE_W / 2) for n, k in col.items()}
        sx.update({n: snap(x_right + k * SPINE_P + SPINE_W / 2) for k, n in enumerate(spined_r)})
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
        for n, y, xb, w in self.m4:
            assert n not in right, "metal-4 lines run to left spines only"
            square(c, VIA3, sx[n], y, 0.2)
            box(c, M4, sx[n] - 0.2, y - w / 2, xb, y + w / 2)
        vss_tracks = [(y, min(xa, sx["vss"] - 0.2), xb) for m, y, xa, xb in self.tracks if m == "vss"]
        for k, beside in shields:
            xk = snap(0.5 + (len(cols) - 1 - k) * SPINE_P + SPINE_W / 2)
            lo, hi = min(span[m][0] for m in beside), max(span[m][1] for m in beside)
            hits = [y for y, xa, xb in vss_tracks if xa < xk - 0.3 and xb > xk + 0.3 and lo < y < hi]
            if not hits or sx["vss"] > xk:
                raise SystemExit(f"core.py: the shield beside {beside} meets no vss track")
            box(c, M3, xk - SPINE_W / 2, lo, xk + SPINE_W / 2, hi)
            for y in hits:
                square(c, VIA2, xk, y, 0.2)
        for n in sx:
            box(c, M3, sx[n] - SPINE_W / 2, span[n][0], sx[n] + SPINE_W / 2, span[n][1])
            if n in self.ports:   # labelled at the spine's upper end
                yl = snap(span[n][1] - 0.2)
                c.add(gdstk.Label(n, (sx[n], yl), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
                box(c, M3_PIN, sx[n] - SPINE_W / 2, yl - 0.2, sx[n] + SPINE_W / 2, yl + 0.2)
        absent = [n for n in self.ports if n not in sx]
        if absent:
            raise SystemExit(f"core.py: ports without a spine: {absent}")
        return len(cols)


def layout_rows(name, ports, nrows, prows, spine_order, right=(), caps=(), pack=False, shield=()):
    """Spines at the left (and the nets in `right` at the right), the NMOS rows in a p-tap ring, above them the
    PMOS rows in an n-tap ring, above those the MIM capacitors (Builder.caps); every row centred on one vertical
    axis, so a cell drawn p side left and n side right, with each side's nets on its own edge, loads both sides
    alike. With pack (Builder.finish), drawn twice: the second time with the rings beside the columns that the
    first one used."""
    assert not (caps and right), "capacitors stand left, beside no right spines"
    ncols = len([n for n in spine_order if n not in right])
    while True:
        b = Builder(name, ports)
        b.ring_taps = []
        x = 0.5 + ncols * SPINE_P + 1.5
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
        if caps:
            y += b.caps(x, y, caps)
        used = b.finish(spine_order, right, snap(axis + wmax / 2 + 0.6 + 0.41 + 1.5), pack, shield)
        if not pack or used == ncols:
            return b.cell
        ncols = used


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


# ---------------------------------------------------------------------------------------------------------
# res1 (cells/res1.sp), flat: the integrators XP1 and XQ1 (res1_int), the copies XK1, XK2 and XA2 (res1_copy),
# the dump and vbpc's capacitor. Nets carry the schematic's flat names (XP1's jp is xp1_jp).

# sizes of the common-mode feedforward (cells/res1.sp): the sense device (2 um fingers), the mirror's unit (on cm)
# with its cascode, the mirror and dummy diodes' units, the steering switch
FF = dict(ws=6, nfs=3, unit=(1.4, 0.35), ucas=(8, 1), md=3, wsw=2)


def res1():
    n, p = "n", "p"
    # integrator: tag (X nodes tag+p, tag+n), bus, A's and B's write phases, steering and dumps, A's and B's gates,
    # I_b in units, its mirror node (a port of res1_int)
    P1 = dict(t="xp1", u=["ip", "in"], w="p2", o="p1", wd="p2d", wdb="p2db", odb="p1db", a="gap1", b="gbp1",
              nI=24, cm="cmp1")
    Q1 = dict(t="xq1", u=["uq1p", "uq1n"], w="p1", o="p2", wd="p1d", wdb="p1db", odb="p2db", a="gaq1", b="gbq1",
              nI=12, cm="cmq1")
    # copies: tag, output pins (K2's crossed), the memory gate it copies, the mirror its sources take
    K1 = dict(t="xk1", o=["ip", "in"], g="gaq1", cm="cmq1")
    K2 = dict(t="xk2", o=["uq1n", "uq1p"], g="gap1", cm="cmp1")
    A2 = dict(t="xa2", o=["op", "on"], g="gbq1", cm="cmq1")
    swap = {"Ap": "An", "An": "Ap", "Bp": "Bn", "Bn": "Bp", "Kp": "Kn", "Kn": "Kp"}

    def units(tokens, I, K):
        """Array units (drain, gate) from tokens: A or B memory of integrator I, K its copy, p or n side."""
        out = []
        for u in tokens:
            if u[0] == "K":
                out.append((f"{K['t']}_n{u[1]}", K["g"] + u[1]))
            else:
                out.append((f"{I['t']}_d{u[0].lower()}{u[1]}", I[u[0].lower()] + u[1]))
        return out

    def sense(I, c, s):
        """The sense of cell c (a or b), side s: nfs fingers of the memory's 2 um finger on the cell's gate."""
        t = I["t"]
        return mos(f"{t}R{c.upper()}{s}", n, FF["ws"], 0.5, FF["nfs"], f"{t}_s{c}{s}", I[c] + s, "vss", True)

    # Memory arrays, 2 um fingers of L = 0.5 in pairs on one drain (cells/res1.sp), two dummy fingers on vss at
    # each end of a row. P1: MAp MBp MAn MBn (24 pairs each) in two rows of 48 pairs, row 1 a half and its mirror
    # with the sides exchanged, row 2 row 1 reversed, so each device's centroid is the array's centre. K2 (ratio 1,
    # 2.01 um fingers: the schematic's +0.5 % trim) needs a diffusion of its own height, so it has the row between
    # the two, a palindrome of its p and n pairs: its centroid is the array's centre too (the rows' channels are of
    # equal height), and a linear gradient moves the copy and the memory alike. Q1: its memory (12 pairs a device)
    # and K1 (ratio 2, 24 pairs a side, the same fingers) share two rows the same way, K1's pairs beside A's and
    # B's. A2 (ratio 1/8, three fingers a side, odd, so no pair on the shared diffusion) stands on its own
    # diffusion at the left end of Q1's first row (p) and the right end of its second (n): the two are point
    # images about the array's centre, so a gradient moves A2p and A2n oppositely and leaves the differential
    # copy; A2 is the gain into res2, not part of res1's pole. The senses of the common-mode feedforward (three
    # fingers, odd, like A2) stand on their own diffusions at the ends of the rows of their cell's array, on the
    # same gate tracks: A's p sense and B's n sense on the first row, B's p and A's n on the second, point images.
    half = ["Ap", "Bn", "An", "Bp"] * 6
    p1_row = half + [swap[u] for u in reversed(half)]
    half = ["Kp", "Ap", "Kp", "Bp", "Kn", "An", "Kn", "Bn"] * 3
    q1_row = half + [swap[u] for u in reversed(half)]
    # A held gate (on its 2 pF MIM) must not see another cell's gate or node X: each coupling fF leaks about
    # 0.05 % of that node's swing into the held state every clock. The first draw, gates on adjacent tracks and
    # spines, coupled 27 to 34 fF between A and B gates and read a radius of 0.955 at tt (res1_imp, extracted).
    # So each cell's two gates (p, n: one cell, benign) share a pair of tracks with vss tracks between cells, and
    # the gates' spines stand in columns of their own between vss spines (shield in layout_rows).
    gP1 = ["gap1p", "gap1n", "vss", "gbp1p", "gbp1n"]
    gQ1 = ["gaq1p", "gaq1n", "vss", "gbq1p", "gbq1n"]
    mem = [
        Row([sense(P1, "a", "p"), array_row("memP1a", units(p1_row, P1, K2), 2.0, 0.5), sense(P1, "b", "n")],
            g_order=gP1),
        Row([array_row("copyK2", units(["Kp", "Kn", "Kn", "Kp"] * 12, P1, K2), 2.01, 0.5)],
            g_order=["gap1p", "gap1n", "vss"]),
        Row([sense(P1, "b", "p"), array_row("memP1b", units(p1_row[::-1], P1, K2), 2.0, 0.5), sense(P1, "a", "n")],
            g_order=gP1),
        Row([mos("A2p", n, 6, 0.5, 3, "xa2_np", "gbq1p", "vss", True), sense(Q1, "a", "p"),
             array_row("memQ1a", units(q1_row, Q1, K1), 2.0, 0.5), sense(Q1, "b", "n")], g_order=gQ1),
        Row([sense(Q1, "b", "p"), array_row("memQ1b", units(q1_row[::-1], Q1, K1), 2.0, 0.5), sense(Q1, "a", "n"),
             mos("A2n", n, 6, 0.5, 3, "xa2_nn", "gbq1n", "vss", True)], g_order=gQ1),
    ]

    # Every device keeps the schematic's finger (lvs compares only the total W): the unit sources W = 4, L = 1
    # as the bias block's unit, cascodes of 2 um fingers as the memory's. A first draw with 8 um fingers for J
    # and the copies' sources drew 4 % less supply current (res1_imp, tt, extracted).
    def cascodes(I, wc, m):
        t = I["t"]
        return [mos(f"{t}C{m}{s}", n, wc, 0.5, int(wc / 2), t + s, "vbnc", f"{t}_d{m}{s}", True) for s in "pn"]

    def copy_cascodes(K, wk, nf):
        return [mos(f"{K['t']}Nc{s}", n, wk, 0.5, nf, K["o"][i], "vbnc", f"{K['t']}_n{s}", True)
                for i, s in enumerate("pn")]

    def feedforward_n(I):
        """The senses' cascodes (A's drains joined at sa, B's at sb) and the four steering switches: A's sense to
        cm on wdb and to the dummy cd on odb, B's to cm on odb and to cd on wdb."""
        t, w = I["t"], FF["wsw"]
        out = [mos(f"{t}RC{c.upper()}{s}", n, FF["ws"], 0.5, FF["nfs"], f"{t}_s{c}", "vbnc", f"{t}_s{c}{s}", True)
               for c in "ab" for s in "pn"]
        out += [mos(f"{t}KAm", n, w, 0.15, 1, f"{t}_sa", I["wdb"], I["cm"], True),
                mos(f"{t}KAd", n, w, 0.15, 1, f"{t}_sa", I["odb"], f"{t}_cd", True),
                mos(f"{t}KBm", n, w, 0.15, 1, f"{t}_sb", I["odb"], I["cm"], True),
                mos(f"{t}KBd", n, w, 0.15, 1, f"{t}_sb", I["wdb"], f"{t}_cd", True)]
        return out

    def switches(I):
        t, out = I["t"], []
        for i, s in enumerate("pn"):
            x, ga, gb, u = t + s, I["a"] + s, I["b"] + s, I["u"][i]
            # the dummies at 0.72 of the switch (cells/res1.sp, fd)
            side = [mos(f"{t}UA{s}", n, 5.76, 0.15, 1, ga, I["wdb"], ga, True),
                    mos(f"{t}SA{s}", n, 8, 0.15, 1, x, I["w"], ga, True),
                    mos(f"{t}SB{s}", n, 8, 0.15, 1, x, I["o"], gb, True),
                    mos(f"{t}UB{s}", n, 5.76, 0.15, 1, gb, I["odb"], gb, True),
                    mos(f"{t}T{s}", n, 10, 0.15, 1, u, I["wd"], x, True),
                    mos(f"{t}D{s}", n, 10, 0.15, 1, u, I["wdb"], "dmp", True)]
            out += side if s == "p" else side[::-1]
        return out

    rows_n = mem + [
        Row(cascodes(P1, 96, "a")),
        Row(cascodes(P1, 96, "b")),
        Row(copy_cascodes(K2, 96.48, 48)),
        Row(cascodes(Q1, 48, "a") + cascodes(Q1, 48, "b")),
        Row(copy_cascodes(K1, 96, 48)),
        Row(copy_cascodes(A2, 6, 3) + [mos("DD", n, 20, 0.5, 2, "dmp", "dmp", "vss", True)]),
        Row(feedforward_n(P1) + feedforward_n(Q1)),
        # switches: each cell's gates on their own pair of tracks, vss between them and the X nodes and buses
        Row(switches(P1) + switches(Q1),
            sd_order=["gap1p", "gap1n", "vss", "gbp1p", "gbp1n", "vss", "gaq1p", "gaq1n", "vss", "gbq1p", "gbq1n",
                      "vss", "xp1p", "xp1n", "xq1p", "xq1n", "ip", "in", "uq1p", "uq1n", "dmp"]),
    ]

    # PMOS: unit sources J (W = 4, L = 1) at vbp, the mirror's units on cm (FF["unit"]), each under its own
    # cascode (FF["ucas"] a unit: J's W = 8, L = 1), each row under 80 um
    uw, ul = FF["unit"]
    cw, cl = FF["ucas"]

    def J(I, s):
        t, k = I["t"], I["nI"]
        return [mos(f"{t}J{s}", p, 4 * k, 1, k, f"{t}_j{s}", "vbp", "vdd"),
                mos(f"{t}F{s}", p, uw * k, ul, k, f"{t}_f{s}", I["cm"], "vdd", True)]

    def Jc(I, s):
        t, k = I["t"], I["nI"]
        return [mos(f"{t}Jc{s}", p, 8 * k, 1, k, t + s, "vbpc", f"{t}_j{s}"),
                mos(f"{t}Fc{s}", p, cw * k, cl, k, t + s, "vbpc", f"{t}_f{s}")]

    def Pk(K, nk, s):
        return mos(f"{K['t']}P{s}", p, uw * nk, ul, nk, f"{K['t']}_p{s}", K["cm"], "vdd", True)

    def Pkc(K, nk, s, i):
        return mos(f"{K['t']}Pc{s}", p, cw * nk, cl, nk, K["o"][i], "vbpc", f"{K['t']}_p{s}")

    def mirror(I):
        """The integrator's mirror diode (on cm) and its dummy (cd), each md units under md cascodes, wide-swing
        (the gate on the cascode's drain)."""
        t, md = I["t"], FF["md"]
        return [mos(f"{t}MD", p, uw * md, ul, md, f"{t}_md1", I["cm"], "vdd", True),
                mos(f"{t}MDc", p, cw * md, cl, md, I["cm"], "vbpc", f"{t}_md1"),
                mos(f"{t}MXc", p, cw * md, cl, md, f"{t}_cd", "vbpc", f"{t}_dd1"),
                mos(f"{t}MX", p, uw * md, ul, md, f"{t}_dd1", f"{t}_cd", "vdd", True)]

    # vbpc's capacitor (cells/res1.sp, XCv): 24 fingers of W = 10, L = 5 with drain, source and bulk on vdd,
    # in three rows of eight
    cv = [Row([mos(f"Cv{k}", p, 80, 5, 8, "vdd", "vbpc", "vdd")]) for k in range(3)]
    rows_p = [
        Row(mirror(P1) + mirror(Q1)
            + [mos("xa2Pp", p, 2.1, 0.35, 1, "xa2_pp", "cmq1", "vdd", True),
               mos("xa2Pcp", p, 12, 1, 1, "op", "vbpc", "xa2_pp"),
               mos("xa2Pn", p, 2.1, 0.35, 1, "xa2_pn", "cmq1", "vdd", True),
               mos("xa2Pcn", p, 12, 1, 1, "on", "vbpc", "xa2_pn"),
               mos("DJ", p, 20, 1, 5, "dj", "vbp", "vdd"), mos("DJc", p, 20, 0.5, 5, "dmp", "vbpc", "dj")]),
        Row(J(P1, "p")),
        Row(J(P1, "n")),
        Row(Jc(P1, "p")),
        Row(Jc(P1, "n")),
        Row(J(Q1, "p") + J(Q1, "n")),
        Row(Jc(Q1, "p") + Jc(Q1, "n")),
        Row([Pk(K1, 24, "p"), Pk(K1, 24, "n"), Pk(K2, 24, "p"), Pk(K2, 24, "n")]),
        Row([Pkc(K1, 24, "p", 0), Pkc(K1, 24, "n", 1)]),
        Row([Pkc(K2, 24, "p", 0), Pkc(K2, 24, "n", 1)]),
    ] + cv
    # gate MIMs (top plate on the gate, bottom plate on vss): P1's 32 um, Q1's 28 um, in rows of two
    caps = [[("gap1p", 32), ("gap1n", 32)], [("gbp1p", 32), ("gbp1n", 32)],
            [("gaq1p", 28), ("gaq1n", 28)], [("gbq1p", 28), ("gbq1n", 28)]]
    ports = ["ip", "in", "op", "on", "p1", "p2", "p1d", "p2d", "p1db", "p2db", "vbp", "vbpc", "vbn", "vbnc",
             "vdd", "vss"]
    # spines, left to right: supplies, biases and phases outside, the memory's gates and drains nearer the rows
    ff = ["cmp1", "cmq1"] + [f"{t}_{x}" for t in ("xp1", "xq1")
                             for x in ("cd", "sa", "sb", "sap", "san", "sbp", "sbn", "fp", "fn")]
    spines = ["vdd", "vbn", "vbp", "vbpc", "p1", "p2", "p1d", "p2d", "p1db", "p2db", "op", "on", "ip", "in",
              "uq1p", "uq1n", "dmp", "xp1_jp", "xp1_jn", "xq1_jp", "xq1_jn", "xk1_pp", "xk1_pn", "xk2_pp",
              "xk2_pn", "xa2_pp", "xa2_pn", "vbnc", "xp1p", "xp1n", "xq1p", "xq1n", "vss"] + ff + [
              "xp1_dap", "xp1_dbp", "xp1_dan", "xp1_dbn", "xk2_np", "xk2_nn", "xq1_dap", "xq1_dbp", "xq1_dan",
              "xq1_dbn", "xk1_np", "xk1_nn", "xa2_np", "xa2_nn",
              "gap1p", "gbp1p", "gap1n", "gbp1n", "gaq1p", "gbq1p", "gaq1n", "gbq1n"]
    return layout_rows("res1", ports, rows_n, rows_p, spines, caps=caps, pack=True,
                       shield=["gap1p", "gap1n", "gbp1p", "gbp1n", "gaq1p", "gaq1n", "gbq1p", "gbq1n"])


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for make in (fe_sh, res1):
        cell = make()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(cell)
        lib.write_gds(os.path.join(out, cell.name + ".gds"))
        print(f"core.py: {cell.name} {cell.bounding_box()}")


if __name__ == "__main__":
    main()
