#!/usr/bin/env python3
"""The model bench (command bench `model`): sweeps of every writing cell, the front end's own HD3 transient, the
corner's parameter file, and the time-domain SI model of the modulator (model/si.py).

Run by signoff once a corner from the project's root, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, corner,
[spice] options) and $SIGNOFF_NETLIST (bias, fe_sh and res1 as extracted, res2, cmp, dac). Steps:
1. benches/model_op.sp: the loop deck's operating point in phi1, written as .nodeset lines (nodeset.inc).
2. benches/model_cells.sp: for each writing cell, the DC sweep of id(v) - Ib, the AC response (port gm at
   100 kHz and tau at -3 dB), the conductance its node X sees with no cell writing (leak = that over gm), .noise of
   its gate at both DAC codes (sampled current per side gm^2 S / 4, the noise bench's method: an estimate from
   .noise), the copy gains k1, k2, a2 from the DC sweeps and the DAC currents from operating points at both codes,
   and the front end's hold step (its gate at the window's end and in the hold, two clocks' transient at each of 9
   constant input currents) with the held gate's move as the input moves through the second clock's hold.
3. benches/fe_hd.sp as it stands (tone at 17fs/64, Ii = 140 uA, 128 samples): the transient's hd3_dbc and a1.
4. params_<corner>.json in $SIGNOFF_DIR (model/params.py checks it).
5. The model, fixed seeds, 2^15 clocks: sndr_db (-6 dBFS at the bin nearest fs/4 + 25 kHz, with the cells'
   thermal noise; sndr_no_thermal_db without it), im3_dbc (two tones of 0.25 IDAC at fs/4 + 20 and + 45 kHz:
   the largest third-order product in the band over one tone, the folded sums 2 f1 + f2 and 2 f2 + f1 among them;
   thermal noise left out, as its floor would read as a product, and printed with it as im3_with_noise_dbc),
   hd3_err_db (the model's front end on fe_hd's stimulus, |model - transient|). Also printed: each cell's gm, tau,
   leak and noise, the gains, each integrator's leak per clock (both cells), thermal_snr_est_db (the cells' noise
   referred to the input by the loop's weights, as benches/noise.py counts it), and the time taken.
Exits non-zero when a simulation fails or a figure is missing.

The comparator's offset is not simulated here: it is cmp_offset's worst |offset| + hysteresis of 30 fixed-seed
samples referred to Q2 (cells/cmp.sp, stage-2 runs), a constant of this script per corner.
"""
import importlib.util
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# run as a script, this file's folder comes first on the path and would hide the package model/ behind this file
sys.path = [ROOT] + [p for p in sys.path if os.path.abspath(p or ".") != os.path.join(ROOT, "benches")]
from model import params as model_params  # noqa: E402
from model.loop import BAND, FS, input_weights, sndr_db  # noqa: E402
from model.si import Modulator, cells_from, fe_samples, hold_from  # noqa: E402

_spec = importlib.util.spec_from_file_location("fe_hd", os.path.join(ROOT, "benches", "fe_hd.py"))
fe_hd = importlib.util.module_from_spec(_spec)  # benches/fe_hd.py: the fe_hd bench's own FFT and dBc
_spec.loader.exec_module(fe_hd)

IDAC = 280e-6
WINDOW = 11.5e-9  # memory switch closed: p1 high 11.33 ns plus half of each 0.2 ns edge
N = 2 ** 15
# cmp_offset, worst of 30 fixed-seed samples, |offset| + hysteresis referred to Q2 (cells/cmp.sp header, stage 2)
CMP_OFFSET_Q2 = {"tt": 0.82e-6, "ss_hot": 0.51e-6, "ss_cold": 0.35e-6, "ff_hot": 1.05e-6}

# writing cell -> (DC sweep file, its phase); A and B of a res integrator share X, so each carries half
CELL_SWEEPS = {"fe": ("dc_fe_ph0.txt", 1.0), "bp1": ("dc_p1_ph0.txt", 0.5), "aq1": ("dc_q1_ph0.txt", 0.5),
               "ap2": ("dc_p2_ph0.txt", 0.5), "bq2": ("dc_q2_ph0.txt", 0.5), "ap1": ("dc_p1_ph1.txt", 0.5),
               "bq1": ("dc_q1_ph1.txt", 0.5), "bp2": ("dc_p2_ph1.txt", 0.5), "aq2": ("dc_q2_ph1.txt", 0.5)}
PHASE = {"fe": 0, "bp1": 0, "aq1": 0, "ap2": 0, "bq2": 0, "ap1": 1, "bq1": 1, "bp2": 1, "aq2": 1}
INTEGRATOR = {"ap1": "p1", "bp1": "p1", "aq1": "q1", "bq1": "q1", "ap2": "p2", "bp2": "p2", "aq2": "q2", "bq2": "q2"}
# the copies' design ratios, which the model uses (see corner_parameters)
DESIGN_RATIOS = {"k1_res1": 2.0, "k2_res1": 1.0, "a2": 1 / 8, "k1_res2": 2.0, "k2_res2": 1.0}
# gain -> (sweep file, downstream cell read in its columns 3 and 4)
GAINS = {"k2_res1": ("dc_p1_ph0.txt", "aq1"), "a2": ("dc_q1_ph0.txt", "ap2"), "k1_res2": ("dc_q2_ph0.txt", "ap2"),
         "k1_res1": ("dc_q1_ph1.txt", "ap1"), "k2_res2": ("dc_p2_ph1.txt", "aq2")}
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|fatal error", re.M)


def fail(message):
    print(f"model.py: {message}", file=sys.stderr)
    sys.exit(1)


def compose(deck, name, run):
    """The deck with the kit header and the netlist after its title line, $ROOT resolved, in the run folder."""
    text = open(os.path.join(ROOT, "benches", deck)).read().replace("$ROOT", ROOT)
    title, body = text.split("\n", 1)
    head = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    path = os.path.join(run, name)
    with open(path, "w") as f:
        f.write(title + "\n" + head + body)
    return path


def ngspice(deck, run):
    start = time.time()
    env = dict(os.environ, ROOT=ROOT)  # the decks' nested includes read $ROOT, as under signoff
    proc = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True, env=env)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run, os.path.basename(deck) + ".log"), "w") as f:
        f.write(log)
    if proc.returncode != 0 or _ERROR.search(log):
        line = (_ERROR.search(log) or re.search(r".+", log[-200:] or "?")).group(0)
        fail(f"{os.path.basename(deck)} failed ({line.strip()}); log in {run}")
    print(f"{os.path.basename(deck).replace('.sp', '')}_s = {time.time() - start:.1f}")
    return log


def echoed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not found:
        fail(f"{name} not printed by the sweep deck")
    value = float(found[-1])
    if not math.isfinite(value):
        fail(f"{name} = {value}")
    return value


def nodeset(run):
    lines = []
    for line in open(os.path.join(run, "nodes.txt")):
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if m and "#" not in m.group(1) and "branch" not in m.group(1) and "(" not in m.group(1):
            lines.append(f".nodeset v({m.group(1)})={m.group(2)}")
    if not lines:
        fail("model_op gave no node voltages")
    with open(os.path.join(run, "nodeset.inc"), "w") as f:
        f.write("\n".join(lines) + "\n")


def sweep(run, name):
    data = np.loadtxt(os.path.join(run, name), skiprows=1)
    if data.ndim != 2 or data.shape[0] < 9:
        fail(f"{name}: no sweep")
    return data


def folded(data, share):
    """One side's id(v) - Ib: the p side at +I and the n side at -I (the sweep is symmetric), averaged."""
    current, vp, vn = data[:, 0], data[:, 1], data[:, 2]
    v = (vp + vn[::-1]) / 2
    return v, share * current


def corner_parameters(run, log_cells, hd3_tr, a1_tr):
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    cells = {}
    ygap = {}
    for phase in (0, 1):
        for integ in ("p1", "q1", "p2", "q2"):
            ygap[(integ, phase)] = echoed(log_cells, f"ygap_{integ}_ph{phase}")
    for name, (file, share) in CELL_SWEEPS.items():
        v, i = folded(sweep(run, file), share)
        ac = np.loadtxt(os.path.join(run, f"ac_{name}.txt"), skiprows=1)
        freq, h = ac[:, 0], ac[:, 1] + 1j * ac[:, 2]
        gm = float(np.real(2 / h[0]))
        # tau: the response's delay at low frequency, -phase / omega, least squares over 1 to 30 MHz
        low = (freq >= 1e6) & (freq <= 3e7)
        omega, phase = 2 * np.pi * freq[low], np.angle(h[low] / h[0])
        tau = float(-np.sum(phase * omega) / np.sum(omega ** 2))
        if not (gm > 0 and 0 < tau < 1e-8):
            fail(f"ac_{name}: gm {gm} S, tau {tau} s")
        if name == "fe":
            leak = 0.0  # the front end's held-output path is its measured a1 (fe_hd transient)
        else:
            y = ygap[(INTEGRATOR[name], PHASE[name])]
            leak = y / (gm - y)
        v2 = [echoed(log_cells, f"v2_{name}_y{code}") for code in (1, 0)]
        noise = float(np.mean(v2)) * gm ** 2 / 4
        cap_v, cap = [float(np.interp(0.0, i, v))], [1.0]
        if name == "fe":
            # the p side's capacitance at each bias, placed at the gate voltage that carries it, over its value at 0
            points = [tuple(map(float, x.split())) for x in re.findall(r"^cfe = (\S+ \S+)\s*$", log_cells, re.M)]
            if len(points) < 5:
                fail("cfe: the front end's capacitance against bias was not printed")
            bias, c = np.array(points).T
            c0 = float(np.interp(0.0, bias, c))
            cap_v = [float(x) for x in np.interp(bias, i, v)]
            cap = [float(x / c0) for x in c]
        cells[name] = {"v": [float(x) for x in v], "i": [float(x) for x in i], "gm": gm, "tau": tau,
                       "window": WINDOW, "leak": leak, "noise": noise, "cap_v": cap_v, "cap": cap}
    # cells as the model reads them, to turn downstream gate voltages into currents
    draft = {"cells": {n: dict(c) for n, c in cells.items()}}
    for c in draft["cells"].values():
        c["leak"] = min(c["leak"], 0.0999)
    model_cells = cells_from(draft)
    gains = {}
    for gain, (file, down) in GAINS.items():
        data = sweep(run, file)
        current = data[:, 0]
        cell = model_cells[down]
        d = (cell.f(data[:, 3]) - cell.f(data[:, 4])) / 2      # per-cell differential current downstream
        middle = np.abs(current) <= 0.25 * np.max(np.abs(current)) + 1e-12
        slope = np.polyfit(current[middle], d[middle], 1)[0]
        gains[gain] = abs(4 * slope)                           # (2 d) / (I / 2)
    for dac, cell_name in (("dac1", "ap1"), ("dac2", "ap2")):
        cell = model_cells[cell_name]
        total = []
        for code in (1, 0):
            dv = echoed(log_cells, f"{dac}_vg_y{code}")
            total.append(2 * (cell.f(cell.vq + dv / 2) - cell.f(cell.vq - dv / 2)) / 2)
        gains[dac] = float(abs(total[0] - total[1]) / 2 / IDAC)
    gains["a1"] = a1_tr
    # the front end's hold step: the p side at +I and the n side at -I (its own level's run) are one curve, averaged
    rows = [tuple(map(float, x.split())) for x in re.findall(r"^fehold = (\S+ \S+ \S+ \S+ \S+)\s*$", log_cells, re.M)]
    if len(rows) < 5:
        fail("fehold: the front end's hold step was not printed")
    by_level = {round(r[0] * 1e9): r for r in rows}
    # the held gate's move with the input through the hold: offset k of the ramp (-150 + 50 k uA on the p side, the
    # opposite on the n side), folded likewise (the n side at -I and offset -o is the p side at +I and offset +o)
    moves = {}
    for x in re.findall(r"^fehold_x = (\S+ \S+ \S+ \S+)\s*$", log_cells, re.M):
        level, k, dxp, dxn = map(float, x.split())
        moves[(round(level * 1e9), int(round(k)))] = (dxp, dxn)
    offsets = [-150e-6 + 50e-6 * k for k in range(7)]
    hold_v, hold_dv, hold_dvx = [], [], []
    for level in sorted(by_level):
        if -level not in by_level:
            fail(f"fehold: no run at {-level * 1e-9} A to fold the n side of {level * 1e-9} A")
        p_side, n_side = by_level[level], by_level[-level]
        hold_v.append((p_side[1] + n_side[3]) / 2)
        hold_dv.append((p_side[2] + n_side[4]) / 2)
        row = []
        for k in range(7):
            if (level, k) not in moves or (-level, 6 - k) not in moves:
                fail(f"fehold_x: the hold's move at {level * 1e-9} A, offset {offsets[k]} A was not printed")
            row.append((moves[(level, k)][0] + moves[(-level, 6 - k)][1]) / 2)
        # less the read at zero offset: what the second clock's gate differs from the first's by without the
        # ramp (up to 7 uV at tt, model bench, extracted fe_sh: Rs Cs on X, 25 ns, has not settled from the
        # operating point after one clock)
        hold_dvx.append([x - row[3] for x in row])
    # The copies' ratios from these DC sweeps are not used: the method (each cell of an integrator taken to carry
    # half of what X takes, a downstream current read through that cell's swept f) reads k1 k2 of res1 1.7 %
    # low at tt and 11 % low at ss_hot (this bench, extracted res1), where res1_imp's transient fit puts the
    # pole within 0.08 % and 0.04 % of fs/4 (k1 k2 within about 0.1 %; res1 header). The model takes the copies
    # at their design ratios; the DAC currents (within 0.5 % of dac_check's) and a1 (the transient's) are
    # measured. The swept ratios are printed as gain_*_dc.
    measured = dict(gains)
    gains.update(DESIGN_RATIOS)
    return measured, {
        "corner": corner,
        "source": "benches/model.py at corner " + corner + ": DC, AC and .noise sweeps of benches/model_cells.sp "
                  "and the fe_hd transient on the sign-off netlists (fe_sh and res1 extracted where drawn); "
                  "cmp_offset from the cmp_offset bench's recorded worst sample",
        "idac": IDAC,
        "cells": cells,
        "gains": {k: float(v) for k, v in gains.items()},
        "fe_hold": {"v": hold_v, "dv": hold_dv, "offset": offsets, "dvx": hold_dvx},
        "cmp_offset": CMP_OFFSET_Q2.get(corner, max(CMP_OFFSET_Q2.values())),
        "fe_hd_hd3_dbc": hd3_tr,
    }


def tone_bin(offset_hz, n=N):
    return int(round((FS / 4 + offset_hz) / FS * n))


def spectrum(y):
    n = len(y)
    return np.abs(np.fft.rfft(y * np.hanning(n))) ** 2


def im3_dbc(y, b1, b2):
    """The largest third-order product in the band over one tone: 2 f1 - f2, 2 f2 - f1, and the sums 2 f1 + f2 and
    2 f2 + f1 near 3 fs/4, which the sampling folds next to fs/4 (the reference paper's eq. (19) is the sum)."""
    n = len(y)
    p = spectrum(y)
    tone = max(p[b1 - 1:b1 + 2].sum(), p[b2 - 1:b2 + 2].sum())
    products = [2 * b1 - b2, 2 * b2 - b1, n - (2 * b1 + b2), n - (2 * b2 + b1)]
    in_band = [k for k in products if abs(k - n / 4) * FS / n <= BAND / 2]
    return 10 * math.log10(max(p[k - 1:k + 2].sum() for k in in_band) / tone)


def band_floor_dbc(y, b1, b2):
    """The median in-band bin over one tone (three bins, as im3_dbc sums): whether a product stands above the
    floor of the same record."""
    n = len(y)
    p = spectrum(y)
    k = np.arange(len(p))
    near = np.abs(k - n / 4) * FS / n <= BAND / 2
    for b in (b1, b2, 2 * b1 - b2, 2 * b2 - b1, n - (2 * b1 + b2), n - (2 * b2 + b1)):
        near &= np.abs(k - b) > 2
    tone = max(p[b1 - 1:b1 + 2].sum(), p[b2 - 1:b2 + 2].sum())
    return 10 * math.log10(3 * np.median(p[near]) / tone)


def model_hd3_dbc(params):
    """The model's front end on fe_hd's stimulus: 17fs/64, Mi = 0.5, 128 samples after 16 clocks, with its hold
    step."""
    fe = cells_from(params)["fe"]
    held = fe_samples(fe, [(0.5, 17 / 64 * FS, 0.0)], 16 + fe_hd.N, params["idac"],
                      hold=hold_from(params))[16:]
    return fe_hd.dbc(fe_hd.spectrum(held), 3 * fe_hd.K)


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        fail("run me through signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        with open(os.path.join(run, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    start = time.time()
    ngspice(compose("model_op.sp", "model_op.sp", run), run)
    nodeset(run)
    log_cells = ngspice(compose("model_cells.sp", "model_cells.sp", run), run)
    ngspice(compose("fe_hd.sp", "fe_hd.sp", run), run)
    hd = np.loadtxt(os.path.join(run, "fe_hd.dat"))
    if hd.ndim != 2 or hd.shape[0] != fe_hd.N:
        fail("fe_hd.dat: not 128 samples")
    a = fe_hd.spectrum((hd[:, 1] - hd[:, 3]) / 2)
    hd3_tr = fe_hd.dbc(a, 3 * fe_hd.K)
    a1_tr = a[fe_hd.K] / 140e-6
    print(f"fe_hd_hd3_dbc = {hd3_tr:.2f}")
    print(f"fe_hd_a1 = {a1_tr:.5f}")

    measured, data = corner_parameters(run, log_cells, hd3_tr, a1_tr)
    for k in DESIGN_RATIOS:
        print(f"gain_{k}_dc = {measured[k]:.5f}")
    path = os.path.join(run, f"params_{data['corner']}.json")
    model_params.save(data, path)
    params = model_params.load(path)
    for name, c in params["cells"].items():
        print(f"{name}_gm_ms = {c['gm'] * 1e3:.4f}")
        print(f"{name}_tau_ns = {c['tau'] * 1e9:.4f}")
        print(f"{name}_leak_pct = {c['leak'] * 100:.4f}")
        print(f"{name}_noise_a2 = {c['noise']:.4g}")
    for k, v in params["gains"].items():
        print(f"gain_{k} = {v:.5f}")
    hold = params["fe_hold"]
    step, vq = hold_from(params), cells_from(params)["fe"].vq
    print(f"fe_hold_dv_mv = {float(step(vq)) * 1e3:.4f}")       # the held gate's step at zero input
    print(f"fe_hold_slope = {step.slope(vq):.5f}")              # and its small-signal part, d dv / dv
    print(f"fe_hold_dv_lo_mv = {hold['dv'][0] * 1e3:.4f}")     # at the sweep's lowest gate voltage
    print(f"fe_hold_dv_hi_mv = {hold['dv'][-1] * 1e3:.4f}")    # and at its highest
    mid = len(hold["v"]) // 2                                     # the held gate's move at zero input: slope, bow
    lo, hi = hold["dvx"][mid][0], hold["dvx"][mid][-1]
    print(f"fe_hold_dvx_v_per_a = {(hi - lo) / (hold['offset'][-1] - hold['offset'][0]):.4f}")
    print(f"fe_hold_dvx_bow_uv = {((lo + hi) / 2 - hold['dvx'][mid][len(hold['offset']) // 2]) * 1e6:.3f}")
    sim_s = time.time() - start

    hd3_model = model_hd3_dbc(params)
    print(f"model_fe_hd3_dbc = {hd3_model:.2f}")
    print(f"hd3_err_db = {abs(hd3_model - hd3_tr):.2f}")

    # the cells' thermal noise referred to the input by the loop's weights, as benches/noise.py counts it
    print("thermal noise: an estimate from .noise of each writing cell (the noise bench's method: port gm, "
          "gate-voltage .noise, gm^2 S / 4 per side a write), drawn as seeded Gaussian samples")
    w = input_weights()
    state = {"fe": "x", "ap1": "P1", "bp1": "P1", "aq1": "Q1", "bq1": "Q1", "ap2": "P2", "bp2": "P2",
             "aq2": "Q2", "bq2": "Q2"}
    in_band = sum(params["cells"][c]["noise"] * w[state[c]] for c in state) * 2 * BAND / FS
    print(f"thermal_snr_est_db = {10 * math.log10((0.5 * IDAC) ** 2 / 2 / in_band):.2f}")
    for name in ("p1", "q1", "p2", "q2"):
        kept = (1 - params["cells"]["a" + name]["leak"]) * (1 - params["cells"]["b" + name]["leak"])
        print(f"leak_{name}_pct = {100 * (1 - kept):.3f}")

    b = tone_bin(25e3)
    tone = [(0.5, b / N * FS, 0.0)]
    loop = Modulator(params, seed=1)
    print(f"sndr_db = {sndr_db(loop.run(tone, N, noise=True, seed=1), b):.2f}")
    print(f"sndr_no_thermal_db = {sndr_db(loop.run(tone, N, noise=False), b):.2f}")
    swept = dict(params, gains=dict(params["gains"], **{k: measured[k] for k in DESIGN_RATIOS}))
    print(f"sndr_dc_gains_db = {sndr_db(Modulator(swept, seed=1).run(tone, N, noise=True, seed=1), b):.2f}")
    b1, b2 = tone_bin(20e3), tone_bin(45e3)
    tones = [(0.25, b1 / N * FS, 0.0), (0.25, b2 / N * FS, 1.0)]
    y = loop.run(tones, N, noise=False)
    print(f"im3_dbc = {im3_dbc(y, b1, b2):.2f}")
    print(f"im3_floor_dbc = {band_floor_dbc(y, b1, b2):.2f}")
    print(f"im3_with_noise_dbc = {im3_dbc(loop.run(tones, N, noise=True, seed=2), b1, b2):.2f}")
    print(f"sim_time_s = {sim_s:.1f}")
    print(f"model_time_s = {time.time() - start - sim_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
