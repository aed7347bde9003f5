"""The SI model's cases (specification, model; review R2; architecture, Loop).

Data: tests/cases/params_tt.json, the parameter file that benches/model.py wrote at tt (signoff sim of the
model bench, extracted fe_sh and res1), and a square-law cell made here. Tolerances are stated at each case.
"""
import copy
import json
import math
import pathlib

import numpy as np
import pytest

from model import params as model_params
from model.loop import FS, Loop, coherent_tone, sndr_db
from model.si import TRACK_START, Cell, HoldStep, Modulator, cells_from, fe_samples

CASES = pathlib.Path(__file__).parent / "cases"
TT = CASES / "params_tt.json"
IB = 280e-6
F_HD = 17 / 64 * FS          # fe_hd's tone
NREC = 128                   # fe_hd's record: 34 cycles in 128 samples


def hd3_db(cell, mi, nrec=NREC, k=34, skip=16):
    """HD3 of the front-end sampler for a continuous tone of Mi = mi at k/nrec fs, as fe_hd reads it."""
    held = fe_samples(cell, [(mi, k / nrec * FS, 0.0)], skip + nrec, IB)[skip:]
    a = np.abs(np.fft.rfft(held - held.mean()))
    h3 = (3 * k) % nrec
    h3 = min(h3, nrec - h3)
    return 20 * math.log10(a[h3] / a[k])


def im3_db(cell, mi, ka=272, kb=280, nrec=1024, skip=16):
    """IM3 over one tone, two continuous tones of Mi = mi each, at the product 2 fa + fb (its alias nrec - (2 ka +
    kb)): the reference paper's eq. (19) is H3(wa, wa, +wb), the product near 3 fs/4 that folds next to fs/4;
    2 fa - fb carries H3(wa, wa, -wb), about a third of it at small omega tau."""
    tones = [(mi, ka / nrec * FS, 0.0), (mi, kb / nrec * FS, 0.7)]
    held = fe_samples(cell, tones, skip + nrec, IB)[skip:]
    a = np.abs(np.fft.rfft(held - held.mean()))
    return 20 * math.log10(a[nrec - (2 * ka + kb)] / a[ka])


def tt_fe(tau_scale=1.0):
    p = model_params.load(TT)
    c = p["cells"]["fe"]
    return Cell(c["v"], c["i"], c["gm"], c["tau"] * tau_scale, c["window"], cap_v=c["cap_v"], cap=c["cap"])


def square_law(tau, vov=0.2, vt=0.45, ib=IB):
    """A square-law memory device (the reference paper's eq. (8)) biased at ib with overdrive vov."""
    beta = 2 * ib / vov ** 2
    v = np.linspace(vt + 0.2 * vov, vt + 1.8 * vov, 61)
    i = beta / 2 * (v - vt) ** 2 - ib
    return Cell(v, i, 2 * ib / vov, tau, 11.5e-9)


# ---- the specification's scaling cases, on the tt front end at small Mi (they hold at small Mi and omega tau)

def test_doubling_tau_raises_hd3_6_db():
    cell, slow = tt_fe(), tt_fe(2.0)
    rise = hd3_db(slow, 0.1) - hd3_db(cell, 0.1)
    assert abs(rise - 6.02) <= 0.5, rise


def test_doubling_amplitude_raises_hd3_12_db():
    cell = tt_fe()
    rise = hd3_db(cell, 0.2) - hd3_db(cell, 0.1)
    assert abs(rise - 12.04) <= 0.5, rise


def test_im3_exceeds_hd3_by_9_5_db():
    cell = tt_fe()
    hd3 = hd3_db(cell, 0.1, nrec=1024, k=272)
    im3 = im3_db(cell, 0.1)
    assert abs((im3 - hd3) - 9.54) <= 0.5, (im3, hd3)


# ---- review R2: at small Mi and omega tau the sampler reproduces the paper's eq. (18) (and (17))

@pytest.mark.parametrize("wtau", [0.01, 0.03])
def test_square_law_sampler_reproduces_eq_18(wtau):
    tau = wtau / (2 * math.pi * F_HD)
    cell = square_law(tau)
    mi = 0.1
    hd3 = hd3_db(cell, mi)
    eq18 = 20 * math.log10(3 / 32 * wtau * mi ** 2)
    x = wtau
    eq17 = eq18 - 10 * math.log10((1 + x ** 2) ** 2 * (1 + 4 * x ** 2) * (1 + 9 * x ** 2))
    assert abs(hd3 - eq17) <= 0.3, (hd3, eq17)
    assert abs(hd3 - eq18) <= 0.5, (hd3, eq18)


# ---- the parameter file

def corrupt(tmp_path, edit):
    data = json.loads(TT.read_text())
    edit(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("edit,message", [
    (lambda d: d["cells"]["ap1"].pop("tau"), r"cells\.ap1: missing tau"),
    (lambda d: d.pop("gains"), r"missing gains"),
    (lambda d: d["gains"].update(k3=1.0), r"gains: unexpected k3"),
    (lambda d: d["cells"].update(xx=d["cells"]["fe"]), r"cells: unexpected xx"),
    (lambda d: d["cells"]["fe"].update(gm="6 mS"), r"cells\.fe\.gm: expected a number"),
    (lambda d: d["cells"]["bq2"].update(leak=-0.01), r"cells\.bq2\.leak: .* below 0"),
    (lambda d: d["cells"]["aq1"]["v"].reverse(), r"cells\.aq1\.v: not increasing"),
    (lambda d: d["cells"]["aq1"]["i"].pop(), r"cells\.aq1: v has \d+ points, i has \d+"),
    (lambda d: d.update(idac=0), r"idac: 0(\.0)? must be positive"),
    (lambda d: d["cells"]["fe"]["cap"].pop(), r"cells\.fe: cap_v has \d+ points, cap has \d+"),
    (lambda d: d["cells"]["ap2"].update(noise=float("nan")), r"cells\.ap2\.noise: nan is not finite"),
    (lambda d: d.pop("fe_hold"), r"missing fe_hold"),
    (lambda d: d["fe_hold"].pop("dv"), r"fe_hold: missing dv"),
    (lambda d: d["fe_hold"]["dv"].pop(), r"fe_hold: v has \d+ points, dv has \d+"),
    (lambda d: d["fe_hold"]["v"].reverse(), r"fe_hold\.v: not increasing"),
    (lambda d: d["fe_hold"]["dv"].__setitem__(0, 0.2), r"fe_hold\.dv: a step of 50 mV or more"),
    (lambda d: d["fe_hold"].update(v=d["fe_hold"]["v"][:3], dv=d["fe_hold"]["dv"][:3]),
     r"fe_hold\.v: expected a list of at least 5 numbers"),
    (lambda d: d["fe_hold"].pop("dvx"), r"fe_hold: missing dvx"),
    (lambda d: d["fe_hold"]["dvx"].pop(), r"fe_hold\.dvx: expected \d+ rows, one for each v"),
    (lambda d: d["fe_hold"]["dvx"][2].pop(), r"fe_hold\.dvx\[2\]: expected a list of at least 7 numbers"),
    (lambda d: d["fe_hold"]["dvx"][4].append(0.0), r"fe_hold\.dvx: expected 7 columns, one for each offset"),
    (lambda d: d["fe_hold"]["dvx"][0].__setitem__(1, "x"), r"fe_hold\.dvx\[0\]\[1\]: expected a number"),
    (lambda d: d["fe_hold"]["offset"].reverse(), r"fe_hold\.offset: not increasing"),
    (lambda d: d["fe_hold"]["dvx"][3].__setitem__(0, 0.1), r"fe_hold\.dvx: a move of 50 mV or more"),
])
def test_corrupted_parameter_file_fails_clearly(tmp_path, edit, message):
    with pytest.raises(model_params.ParameterError, match=message):
        model_params.load(corrupt(tmp_path, edit))


def test_unreadable_parameter_file_fails_clearly(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(TT.read_text()[:-40])
    with pytest.raises(model_params.ParameterError, match="not valid JSON"):
        model_params.load(path)


def test_stored_parameter_file_loads():
    p = model_params.load(TT)
    assert set(cells_from(p)) == set(model_params.CELL_NAMES)


# ---- the front end's hold step (model/si.py, HoldStep): the sampler's figures above are the tracked gate's

def test_zero_hold_step_is_the_tracked_gate():
    cell = tt_fe()
    v = np.linspace(cell.vlo, cell.vhi, 9)
    tone = [(0.5, F_HD, 0.0)]
    plain = fe_samples(cell, tone, 40, IB)
    held = fe_samples(cell, tone, 40, IB, hold=HoldStep(v, np.zeros_like(v)))
    assert np.max(np.abs(held - plain)) < 1e-15


def test_hold_move_leaves_a_slow_input_alone():
    # the held gate moves with the input beyond the current it holds: for an input that hardly moves between the
    # window's end and the hold read (a tone at fs/4000) the stored move changes the samples by under 1e-4 of the
    # tone, where at fe_hd's tone it changes them by over 1e-3
    h = model_params.load(TT)["fe_hold"]
    cell = tt_fe()
    for f, low, high in ((FS / 4000, 0, 1e-4), (F_HD, 1e-3, 1)):
        tone = [(0.5, f, 0.0)]
        plain = fe_samples(cell, tone, 400, IB, hold=HoldStep(h["v"], h["dv"]))
        moved = fe_samples(cell, tone, 400, IB, hold=HoldStep(h["v"], h["dv"], h["offset"], h["dvx"]))
        change = np.max(np.abs(moved - plain)) / (0.5 * IB)
        assert low <= change < high, (f, change)


def test_hold_move_reads_the_table():
    # the least-squares surface through the stored table stays within 2 uV of its points
    h = model_params.load(TT)["fe_hold"]
    step = HoldStep(h["v"], h["dv"], h["offset"], h["dvx"])
    v, o = np.meshgrid(h["v"], h["offset"], indexing="ij")
    assert np.max(np.abs(step.moved(v, o) - np.array(h["dvx"]))) < 2e-6


def test_hold_step_keeps_the_samples_referred_to_the_input():
    # the stored step's small-signal gain (its slope, and the gm its offset moves the gate to) is divided out: the
    # fundamental at Mi = 0.1 moves by under 0.1 %, so that a1 (the transient's held gain) carries that gain once
    # (the move through the hold is left in: its linear part depends on the input's frequency)
    h = model_params.load(TT)["fe_hold"]
    cell = tt_fe()
    fund = []
    for hold in (None, HoldStep(h["v"], h["dv"])):
        held = fe_samples(cell, [(0.1, F_HD, 0.0)], 16 + NREC, IB, hold=hold)[16:]
        fund.append(np.abs(np.fft.rfft(held))[34])
    assert abs(fund[1] / fund[0] - 1) < 1e-3, fund


# ---- the model with ideal cells against the architecture's ideal-loop figures (Loop section)
# The input is the tone of model/loop.py's coherent_tone with the phase that puts the front end's sampling instants
# on its samples, so the ideal cells' bitstream is model/loop.py's, bit for bit, and the figures are the ones the
# architecture states from it. Tolerance: 1.5 dB on each figure, as tests/test_loop.py holds the ideal loop.
# The architecture's leak multiplies an integrator's state by 1 - leak before the update: in the SI model that is
# the B cell's copy of the state (B <- -(1 - leak) A), and no leak in A, which also takes the input.

N = 32768


def ideal_sqnr(**settings):
    x, bin_ = coherent_tone(0.5, N)
    p = model_params.load(TT)
    f = bin_ / N * FS
    t_sample = TRACK_START + p["cells"]["fe"]["window"]
    tone = [(0.5, f, -2 * math.pi * f * t_sample)]
    y = Modulator(p, ideal=True, **settings).run(tone, N)
    return sndr_db(y, bin_)


def test_ideal_cells_sqnr_78_db():
    assert abs(ideal_sqnr() - 78) <= 1.5


def test_ideal_cells_are_the_ideal_loop():
    x, bin_ = coherent_tone(0.5, N)
    y, _ = Loop().run(x)
    assert abs(sndr_db(y, bin_) - ideal_sqnr()) < 1e-9


@pytest.mark.parametrize("leak,loss_db", [(0.003, 1.0), (0.005, 3.0)])
def test_ideal_cells_leak_costs(leak, loss_db):
    copies = {"bp1": leak, "bq1": leak, "bp2": leak, "bq2": leak}
    loss = ideal_sqnr() - ideal_sqnr(leak=copies)
    assert abs(loss - loss_db) <= 1.5, loss


@pytest.mark.parametrize("offset,loss_db", [(0.005, 1.0), (0.01, 3.0)])
def test_ideal_cells_offset_costs(offset, loss_db):
    loss = ideal_sqnr() - ideal_sqnr(offset=offset)
    assert abs(loss - loss_db) <= 1.5, loss
