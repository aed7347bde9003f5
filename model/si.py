"""sinbpsi's time-domain SI model: the architecture's loop with every state written by a memory cell.

Each memory cell is a sampler. While it writes, one side's gate voltage v obeys

    C dv/dt = i_in(t) + Ib - id(v) = i_in(t) - f(v),        f(v) = id(v) - Ib

(the reference paper's eq. (9)), with f swept from the cell at the corner (DC, through its own node X and
cascodes, so the bench's Rs and every conductance on X are in it) and C = gm tau, gm the port transconductance
and tau the -3 dB time constant of the tracking loop (AC), so that C holds the gate, the node, the switch's
Ron C and, for the front end, the bench's Cs = 0.5 pF. The two sides of a fully differential cell write +i and
-i with the same f; the cell delivers (f(v+) - f(v-)) / 2 per side.

- The front end (fe) tracks the continuous input through its write window: its input is known ahead and does
  not depend on the loop, so every clock's write is integrated at once (RK4, vectorised over clocks), from the
  gate voltage held at the end of the clock before. At the window's end the gate takes the hold step dv(v)
  (HoldStep): swept from the cell, one clock's transient at each of 9 constant input currents, the gate read
  before p1 falls and at fe_hd's reading instant in the hold, so it holds the memory switch's channel charge less
  its dummy's, the phases' feedthrough and X's step to the dump through the gate's coupling to X, each as the
  cell has them at that gate voltage. Through the hold X follows the input on the dump and the held gate follows
  X: the gate moves by dvx(v, offset), offset = x(t_read) - f(v) per side, the input at fe_hd's reading instant
  beyond the current the gate holds (zero for a constant input, whose step dv holds). dvx is swept in the same
  transients, the input moved through the second clock's hold from 150 uA below the held current to 150 uA
  above it: the coupling, 1.40 V/A at zero input, and how it varies with the held current and the offset
  (tt: model bench, extracted fe_sh). The sample is f(v + dv(v) + dvx(v, offset)); its held output is a1 times
  the sample.
- A resonator cell writes a current that stays constant through its window (held cells, copies, DAC), so its
  write is a map (i_start, i_in) -> i_end, the large-signal settling of the same equation from the current it
  held before; the map's error i_end - i_in is tabulated once on a grid and interpolated bilinearly.
- Each write then loses `leak` of its value (output conductance: the conductance that X sees beside the
  writing cell, over gm) and gains a seeded Gaussian sample of the cell's thermal noise (variance per side a
  write from .noise of the writing gate, times gm^2 / 4: an estimate from .noise, the noise bench's method).
- Copies are linear gains of the held current at their design ratios (k1 = 2, k2 = 1, a2 = 1/8: the model bench's
  DC sweeps cannot resolve them to the 0.1 % the resonators' poles hold, benches/model.py), the DACs are the
  measured currents, a1 the front end's gain from the bench's fe_hd transient, and the comparator decides on Q2
  plus its offset.

Loop (architecture, Loop; model/loop.py is the ideal one). Integrator of cells A and B on one node X: A writes
s(n) = u(n) + s(n-1) from B's held -s(n-1); B copies -s(n) in the other phase.
  phi1(n): fe tracks x; B_P1 <- -A_P1; A_Q1 <- k2 A_P1 - B_Q1; A_P2 <- -a2 B_Q1 + dac2 y(n-1) - k1 A_Q2 - B_P2;
           B_Q2 <- -A_Q2; y(n) = sign(A_Q2 + offset) (A_Q2 as written in phi2(n-1))
  phi2(n): A_P1 <- a1 x(n) - dac1 y(n-1) - k1 A_Q1 - B_P1; B_Q1 <- -A_Q1; B_P2 <- -A_P2; A_Q2 <- k2 A_P2 - B_Q2

Left out (not modelled): charge injection and clock feedthrough of the resonators' switches and their dummies (their
measured radius, res1_imp and res2_imp, holds them; this model's leak is output conductance alone). The two do not
agree: the leaks the model bench measures at tt (0.34 to 0.61 % a write in res1; model, tt, extracted res1) put
res1's radius near 0.990, where res1_imp reads 0.9994 (res1 header, schematic, tt): either the conductance read at
X overstates the loss of a write or the charge the switches and their dummies release makes up for it (the header
states that the dummies over-take at some corners); open, and the model's leak is the pessimistic side; the second
node of each cell (X and gate apart through Ron) and the cascode's node inside the tracking loop, except as their
small-signal part enters C(v) (a probe of fe_hd reading the gates, tt, extracted fe_sh: the front end's gate 12.6 ns
into the clock is the transient's within 1.6 uV rms differential and 2.6 uV common); mismatch (both sides share
one f, so no even-order distortion, no HD2); the common-mode loop (common mode is taken as removed); settling of
the copies and of the DAC (ideal currents); the copies' ratio errors, and with them the resonators' pole error
(res1_imp and res2_imp hold it on transistors); the comparator's hysteresis and metastability; flicker noise and any
noise correlated between writes; the non-linearity of the copies (a copy is an exact ratio of the held current);
the front end's held-output path (its 1/5 split, output switch and res1's bus: a1 is one gain from the bench's
transient); whatever in the front end's hold step depends on more than the gate voltage at the window's end and the
input at the hold read: the input's slope as the switch opens (against fe_hd's transient at tt the held gate of
this model differs by -8.3 uV per uA/ns of the input's slope at the window's end, which leaves 4.5 uV rms; the
same probe), what the input did earlier in the hold; and any limit of a cell
beyond its swept range (f is extended linearly past the sweep's ends).
"""
import math

import numpy as np

from .loop import FS

T = 1 / FS


class Cell:
    """One memory cell: the sampler C dv/dt = i_in - f(v) with f from its swept id(v)."""

    def __init__(self, v, i, gm, tau, window, leak=0.0, noise=0.0, cap_v=None, cap=None, degree=9):
        v, i = np.asarray(v, float), np.asarray(i, float)
        self.vlo, self.vhi = float(v[0]), float(v[-1])
        self.vmid, self.vspan = (self.vlo + self.vhi) / 2, (self.vhi - self.vlo) / 2
        # a least-squares polynomial through the sweep: smooth, so that its curvature is the device's and not
        # the sweep's step
        self.poly = np.polynomial.Polynomial.fit((v - self.vmid) / self.vspan, i, degree, domain=[-1, 1])
        self.dpoly = self.poly.deriv()
        self.coef = self.poly.convert().coef[::-1].tolist()  # highest power first, for Horner's rule in f
        self.fit_residual = float(np.max(np.abs(self.poly((v - self.vmid) / self.vspan) - i)))
        self.ilo, self.ihi = float(self.poly(-1)), float(self.poly(1))
        self.slo, self.shi = float(self.dpoly(-1)) / self.vspan, float(self.dpoly(1)) / self.vspan
        self.gm, self.tau, self.window, self.leak, self.noise = gm, tau, window, leak, noise
        self.C = gm * tau
        # C(v) = C cap(v): the tracking node's capacitance against the gate voltage (a cubic through the AC
        # points), constant outside them; one point or none: constant
        if cap_v is not None and len(cap_v) > 1:
            deg = min(3, len(cap_v) - 1)
            self.cap_lo, self.cap_hi = float(cap_v[0]), float(cap_v[-1])
            self.cap_coef = np.polyfit(np.asarray(cap_v) - self.vmid, cap, deg).tolist()
        else:
            self.cap_coef = None
        grid = np.linspace(self.vlo, self.vhi, 4001)
        self._inv = (self.f(grid), grid)
        self.vq = self.v_of(0.0)
        self.gm_f = self.df(self.vq)

    def f(self, v):
        """id(v) - Ib of one side, extended linearly past the sweep."""
        v = np.asarray(v, float)
        outside = v.size and (v.max() > self.vhi or v.min() < self.vlo)
        u = ((np.clip(v, self.vlo, self.vhi) if outside else v) - self.vmid) / self.vspan
        out = self.coef[0]
        for c in self.coef[1:]:
            out = out * u + c
        if outside:
            out = out + np.where(v > self.vhi, (v - self.vhi) * self.shi, 0.0)
            out = out + np.where(v < self.vlo, (v - self.vlo) * self.slo, 0.0)
        return out

    def df(self, v):
        v = np.asarray(v, float)
        u = (np.clip(v, self.vlo, self.vhi) - self.vmid) / self.vspan
        inside = self.dpoly(u) / self.vspan
        return np.where(v > self.vhi, self.shi, np.where(v < self.vlo, self.slo, inside))

    def cap(self, v):
        """C(v) / C: 1 for a cell whose capacitance is taken as constant."""
        if self.cap_coef is None:
            return 1.0
        u = np.clip(v, self.cap_lo, self.cap_hi) - self.vmid
        out = self.cap_coef[0]
        for c in self.cap_coef[1:]:
            out = out * u + c
        return out

    def v_of(self, i):
        """Gate voltage that carries i (the inverse of f), extended linearly past the sweep."""
        i = np.asarray(i, float)
        fi, vg = self._inv
        v = np.interp(i, fi, vg)
        v = np.where(i > fi[-1], vg[-1] + (i - fi[-1]) / self.shi, v)
        return np.where(i < fi[0], vg[0] + (i - fi[0]) / self.slo, v)

    def settle(self, v0, i_in, duration, steps_per_tau=10):
        """Integrate C dv/dt = i_in - f(v) for `duration` from v0 (arrays), i_in constant: RK4."""
        v = np.array(v0, float)
        tau_min = self.C / max(self.shi, self.gm_f, 1e-9)
        n = max(int(math.ceil(duration / tau_min * steps_per_tau)), 1)
        h = duration / n
        rate = lambda x: (i_in - self.f(x)) / (self.C * self.cap(x))  # noqa: E731
        for _ in range(n):
            k1 = rate(v)
            k2 = rate(v + h / 2 * k1)
            k3 = rate(v + h / 2 * k2)
            k4 = rate(v + h * k3)
            v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        return v

    def rate(self, i_in, v):
        """dv/dt = (i_in - f(v)) / C(v): the cell equation."""
        return (i_in - self.f(v)) / (self.C * self.cap(v))

    def track(self, v0, source, t0, duration, dt):
        """Integrate C dv/dt = s source(t) - f(v) from t0 (start times) for `duration`, RK4, for both sides at
        once: v0 has shape (2, clocks), row 0 the side that takes +source (s = +1), row 1 the other (s = -1)."""
        v = np.array(v0, float)
        n = max(int(math.ceil(duration / dt)), 1)
        h = duration / n
        t = np.array(t0, float)
        sign = np.array([[1.0], [-1.0]])
        for _ in range(n):
            s0, s1, s2 = sign * source(t), sign * source(t + h / 2), sign * source(t + h)
            k1 = self.rate(s0, v)
            k2 = self.rate(s1, v + h / 2 * k1)
            k3 = self.rate(s1, v + h / 2 * k2)
            k4 = self.rate(s2, v + h * k3)
            v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t = t + h
        return v


class WriteMap:
    """A cell's differential write with a constant input: (d_start, d_in) -> d_end, per side, in A.

    Both sides settle from the currents they held (+d_start and -d_start) towards +d_in and -d_in through the
    cell's window; the table holds the error d_end - d_in on a grid and is read bilinearly."""

    def __init__(self, cell, span, points=41):
        self.span = span
        self.grid = np.linspace(-span, span, points)
        self.step = self.grid[1] - self.grid[0]
        d0, din = np.meshgrid(self.grid, self.grid, indexing="ij")
        vp = cell.settle(cell.v_of(d0), din, cell.window)
        vn = cell.settle(cell.v_of(-d0), -din, cell.window)
        self.err = ((cell.f(vp) - cell.f(vn)) / 2 - din).tolist()
        self.points = points

    def __call__(self, d0, din):
        last = self.points - 1
        x = min(max((d0 + self.span) / self.step, 0.0), last - 1e-9)
        y = min(max((din + self.span) / self.step, 0.0), last - 1e-9)
        i, j = int(x), int(y)
        fx, fy = x - i, y - j
        e0, e1 = self.err[i], self.err[i + 1]
        err = (1 - fx) * ((1 - fy) * e0[j] + fy * e0[j + 1]) + fx * ((1 - fy) * e1[j] + fy * e1[j + 1])
        return din + err


def cells_from(params):
    """The model's cells from a checked parameter table (model.params)."""
    return {name: Cell(c["v"], c["i"], c["gm"], c["tau"], c["window"], c["leak"], c["noise"], c["cap_v"], c["cap"])
            for name, c in params["cells"].items()}


# Timing of a clock (benches/phase_sources.inc, sd_logic at tt): phi1's memory switch closes about 1.23 ns into
# the clock and opens about 12.76 ns into it (50 % points of p1); phi2's 12.5 ns later.
TRACK_START = 1.23e-9
# fe_hd reads the held output 24.9 ns into the clock (late in phi2, as res1's A_P1 ends its write of it)
HOLD_READ = 24.9e-9


class HoldStep:
    """The front end's held gate at the hold read against its value at the window's end: v + dv(v), per side.

    dv(v) is swept from the cell (benches/model_cells.sp, a transient of one clock at each of 9 constant input
    currents): the gate read at the window's end and in the hold, so it holds the memory switch's channel charge
    released onto the gate as the switch opens, less what its dummy takes back, the phase's feedthrough, and what
    the gate takes through its coupling to X when X steps from the gate's voltage to the dump. A least-squares
    cubic in v through the points, constant past their ends. offset, dvx: the held gate's move dvx[k][j] at the
    gate voltage v[k] when the input at the read is offset[j] beyond the current it holds (the same transients'
    second clock); None: the gate does not follow the input through the hold."""

    def __init__(self, v, dv, offset=None, dvx=None, degree=3):
        v, dv = np.asarray(v, float), np.asarray(dv, float)
        self.vlo, self.vhi = float(v[0]), float(v[-1])
        self.vmid = (self.vlo + self.vhi) / 2
        self.poly = np.polynomial.Polynomial.fit(v - self.vmid, dv, min(degree, len(v) - 1))
        self.dpoly = self.poly.deriv()
        # dvx(v, offset): a least-squares polynomial of degree `degree` in each of v and offset through the table
        self.coupled = dvx is not None
        if self.coupled:
            offset, dvx = np.asarray(offset, float), np.asarray(dvx, float)
            self.olo, self.ohi = float(offset[0]), float(offset[-1])
            self.vspan, self.ospan = (self.vhi - self.vlo) / 2, (self.ohi - self.olo) / 2
            self.deg = (min(degree, len(v) - 1), min(degree, len(offset) - 1))
            u, w = np.meshgrid((v - self.vmid) / self.vspan, offset / self.ospan, indexing="ij")
            basis = np.polynomial.polynomial.polyvander2d(u.ravel(), w.ravel(), self.deg)
            self.xcoef = np.linalg.lstsq(basis, dvx.ravel(), rcond=None)[0].reshape(self.deg[0] + 1, self.deg[1] + 1)

    def __call__(self, v):
        return self.poly(np.clip(v, self.vlo, self.vhi) - self.vmid)

    def slope(self, v):
        """d dv / dv at v: the step's small-signal part."""
        return float(self.dpoly(min(max(v, self.vlo), self.vhi) - self.vmid))

    def moved(self, v, offset):
        """dvx(v, offset): the held gate's move when the input at the read is `offset` (A, per side) beyond the
        current it holds; within the table's ranges (clipped to them); 0 without a table."""
        if not self.coupled:
            return 0.0
        u = (np.clip(v, self.vlo, self.vhi) - self.vmid) / self.vspan
        w = np.clip(offset, self.olo, self.ohi) / self.ospan
        return np.polynomial.polynomial.polyval2d(u, w, self.xcoef)


def hold_from(params):
    """The front end's hold step from a checked parameter table (model.params)."""
    h = params["fe_hold"]
    return HoldStep(h["v"], h["dv"], h["offset"], h["dvx"])


def fe_samples(cell, tones, n_clocks, idac, dt=None, start=None, hold=None):
    """The front end's held samples (A per side, before a1) of a sum of continuous tones.

    tones: (amplitude in IDAC units, frequency in Hz, phase) each; the input per side is +x(t) on one side and
    -x(t) on the other, x(t) = idac * sum a sin(2 pi f t + p). The write of clock n runs from n T + TRACK_START
    for the cell's window, from the gate voltage held at the end of clock n-1 (two passes: the first starts
    each clock from the input's quasi-static voltage). hold: a HoldStep (its step, and its move with the input
    read at HOLD_READ), or None for the gate as tracked. With a
    hold step the samples are f(v + dv(v) + dvx) over the step's small-signal gain at zero input, f'(vq + dv(vq))
    (1 + dv'(vq)) / f'(vq), so that they stay referred to the input and a1, the transient's held gain, carries that
    gain once. The move dvx through the hold is linear in the input in the main and depends on its frequency: it
    moves the fundamental at fe_hd's tone by 0.29 % (tests/cases/params_tt.json), which a1 holds as well."""
    start = TRACK_START if start is None else start
    dt = cell.tau / 10 if dt is None else dt

    def x(t):
        return idac * sum(a * np.sin(2 * np.pi * f * t + p) for a, f, p in tones)

    # The gate forgets where it started at the rate of its slowest local time constant (the trough of the swing):
    # when the window holds more than 30 of those, the write is integrated over its last 30 from the input's
    # quasi-static voltage (an error below e^-30); otherwise over the whole window, from the voltage held at the
    # end of the clock before (two passes: the first starts from the quasi-static voltage).
    peak = idac * sum(abs(a) for a, f, p in tones)
    tau_slow = cell.C / max(min(cell.df(cell.v_of(-peak)), cell.gm_f), 1e-12)
    length = min(cell.window, 30 * tau_slow)
    t0 = np.arange(n_clocks) * T + start + (cell.window - length)
    v0 = np.stack([cell.v_of(x(t0)), cell.v_of(-x(t0))])
    for _ in range(1 if length < cell.window else 2):
        v = cell.track(v0, x, t0, length, dt)
        v0 = np.concatenate([v0[:, :1], v[:, :-1]], axis=1)
    if hold is None:
        return (cell.f(v[0]) - cell.f(v[1])) / 2
    gain = float(cell.df(cell.vq + hold(cell.vq))) * (1 + hold.slope(cell.vq)) / cell.gm_f
    read = x(np.arange(n_clocks) * T + HOLD_READ)
    v = v + hold(v) + hold.moved(v, np.stack([read, -read]) - cell.f(v))
    return (cell.f(v[0]) - cell.f(v[1])) / 2 / gain


class Modulator:
    """The loop of the architecture with SI cells (see the module's docstring)."""

    SPAN = {"ap1": 1.2, "bp1": 1.2, "aq1": 0.9, "bq1": 0.9, "ap2": 0.25, "bp2": 0.25, "aq2": 0.2, "bq2": 0.2}

    def __init__(self, params, noise=True, seed=1, ideal=False, leak=None, offset=None):
        """noise: add the cells' thermal noise; ideal: ideal cells (exact writes, the design's gains, an exact
        front end, no noise) with `leak` and `offset` (IDAC units) as given, else 0; leak, offset: in place of the
        measured ones. leak is one number for every cell, or a dict cell -> leak (cells not named: 0)."""
        self.p = params
        self.idac = params["idac"]
        self.cells = cells_from(params)
        self.ideal = ideal
        self.noise = noise and not ideal
        self.seed = seed
        if ideal:
            self.g = {"k1_res1": 2.0, "k2_res1": 1.0, "a2": 1 / 8, "k1_res2": 2.0, "k2_res2": 1.0, "a1": 0.2,
                      "dac1": 0.2, "dac2": 0.05}
        else:
            self.g = dict(params["gains"])
        if isinstance(leak, dict):
            self.leak = {name: leak.get(name, 0.0) for name in self.cells}
        elif leak is not None:
            self.leak = {name: leak for name in self.cells}
        else:
            self.leak = {name: 0.0 if ideal else cell.leak for name, cell in self.cells.items()}
        if offset is not None:
            self.offset = offset
        else:
            self.offset = 0.0 if ideal else params["cmp_offset"] / self.idac
        self._fe = {}
        self.hold = None if ideal else hold_from(params)
        self.maps = {}
        if not ideal:
            for name, span in self.SPAN.items():
                self.maps[name] = WriteMap(self.cells[name], span * self.idac)

    def write(self, name, d0, din):
        """One differential write (IDAC units): settling from d0 towards din, then the leak (noise: run)."""
        d = self.maps[name](d0 * self.idac, din * self.idac) / self.idac if name in self.maps else din
        return d * (1 - self.leak[name])

    def front_end(self, tones, n, rng):
        """a1 times the front end's samples, IDAC units, with its noise."""
        if self.ideal:
            t = np.arange(n) * T + TRACK_START + self.cells["fe"].window
            return sum(a * np.sin(2 * np.pi * f * t + p) for a, f, p in tones)
        fe = self.cells["fe"]
        key = (tuple(map(tuple, tones)), n)
        if key not in self._fe:   # the front end's samples do not depend on the loop: kept for the next run
            self._fe[key] = fe_samples(fe, tones, n, self.idac, hold=self.hold) / self.idac
        x = self._fe[key]
        if self.noise and fe.noise > 0:
            x = x + rng.standard_normal(n) * math.sqrt(fe.noise) / self.idac
        return x

    def run(self, tones, n, noise=None, seed=None):
        """Bitstream (+-1) of n clocks for continuous input tones (amplitude IDAC units, Hz, phase); noise and
        seed, when given, replace the instance's for this run."""
        if noise is not None:
            self.noise = noise and not self.ideal
        rng = np.random.default_rng(self.seed if seed is None else seed)
        x = self.front_end(tones, n, rng).tolist()
        g = self.g
        a1, dac1, dac2 = g["a1"], g["dac1"], g["dac2"]
        k1a, k2a, a2, k1b, k2b = g["k1_res1"], g["k2_res1"], g["a2"], g["k1_res2"], g["k2_res2"]
        write = self.write
        names = ("bp1", "aq1", "ap2", "bq2", "ap1", "bq1", "bp2", "aq2")
        if self.noise:   # each write's thermal noise, drawn ahead: column c for names[c]
            sigma = np.array([math.sqrt(self.cells[c].noise) / self.idac for c in names])
            e = (rng.standard_normal((n, len(names))) * sigma).tolist()
        else:
            e = [[0.0] * len(names)] * n
        ap1 = bp1 = aq1 = bq1 = ap2 = bp2 = aq2 = bq2 = 0.0
        y_last = -1.0
        y = np.empty(n)
        for k in range(n):
            ek = e[k]
            # phi1(n)
            decision = 1.0 if aq2 + self.offset >= 0 else -1.0
            bp1_new = write("bp1", bp1, -ap1) + ek[0]
            aq1_new = write("aq1", aq1, k2a * ap1 - bq1) + ek[1]
            ap2_new = write("ap2", ap2, -a2 * bq1 + dac2 * y_last - k1b * aq2 - bp2) + ek[2]
            bq2_new = write("bq2", bq2, -aq2) + ek[3]
            bp1, aq1, ap2, bq2 = bp1_new, aq1_new, ap2_new, bq2_new
            # phi2(n)
            ap1 = write("ap1", ap1, a1 * x[k] - dac1 * y_last - k1a * aq1 - bp1) + ek[4]
            bq1 = write("bq1", bq1, -aq1) + ek[5]
            bp2 = write("bp2", bp2, -ap2) + ek[6]
            aq2 = write("aq2", aq2, k2b * ap2 - bq2) + ek[7]
            y_last = decision
            y[k] = decision
        return y
