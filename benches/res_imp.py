"""Post script of res1_imp and res2_imp: second-order fit of the sampled impulse response, and the writing cells'
common mode.

Reads imp_diff.txt and imp_none.txt (wrdata: time, i(vop), time, i(von)) from $SIGNOFF_DIR. Samples the output
once a clock at 12.0 ns + n * 25 ns (end of phi1, where both resonators' outputs are valid). The response is the
impulse run less the run without impulse (imp_none.txt), sample by sample: the idle output is not constant (the
start-up from reset, and on the drawn res1 alone at ss_cold a wander of about 0.5 uA), and a baseline taken from
the two samples before the impulse read a pole error of 2.2 % where the response itself has 0.1 %
(docs/failures.md, The impulse benches' baseline). It fits y(n) = c1 y(n-1) + c2 y(n-2) by least squares over 100
clocks from the first sample that carries the response. Prints pole_err_pct = 100 |angle / (pi/2) - 1|,
radius = sqrt(-c2) and first_amp_ua.

Common mode (design review, Review of stage 3, D3): cm_RES_none.txt and cm_RES_imp.txt (RES = res1 or res2; the
idle run and the common-mode run) hold each memory cell's drain current per side, read by replicas at the cell's
nets (the deck's header), in the order A_P+, A_P-, B_P+, B_P-, A_Q+, A_Q-, B_Q+, B_Q-. Each cell's common mode
(i+ + i-)/2 is read at the end of each of its writes, 0.1 ns before its memory switch opens (50 % points of
benches/phases.inc, sd_logic's timing at tt: p1 falls at 37.76 ns + n T, p2 at 50.26 ns + n T).
- cm_alt_ua: idle run, per integrator the largest |common mode of a write - that of the integrator's next write|
  (the other cell's) over the writes that end from 1500 ns to 2600 ns (clocks 60 to 103), the worst of both
  integrators, per side.
- cm_left_pct: the common-mode run (20 uA per side into ip and in, the same sign, during one write of the first
  integrator) less the idle run at the same write; the largest |difference| over every cell's writes that end one
  clock or more after the impulse's write, in % of 20 uA. cm_imp_write_ua is the impulse write's own difference
  (the cell takes the bus's common mode: about 20 uA) and the worst write is named on a line of its own.
Also printed: each cell's mean common mode over the idle stretch (cm_mean_<cell>_ua), per side.
A figure that cannot be computed is not printed and the script exits non-zero.
"""
import os
import sys

import numpy as np

T = 25e-9
T0 = 12.0e-9
NFIT = 100
END = {1: 37.76e-9, 2: 50.26e-9}  # first end of each phase's memory write (p1, p2 falling, 50 %)
READ_BEFORE = 0.1e-9
IDLE_FROM, IDLE_TO = 1500e-9, 2600e-9
CM_AMP = 20e-6
# per resonator: the cells in the files' column order (name, integrator, write phase), the impulse's write
CELLS = {
    "res1": ([("A_P1", "P1", 2), ("B_P1", "P1", 1), ("A_Q1", "Q1", 1), ("B_Q1", "Q1", 2)], ("A_P1", 75.26e-9)),
    "res2": ([("A_P2", "P2", 1), ("B_P2", "P2", 2), ("A_Q2", "Q2", 2), ("B_Q2", "Q2", 1)], ("A_P2", 62.76e-9)),
}


def samples(data):
    """Once-a-clock samples of one run's differential output; data: the run's wrdata table."""
    t, ip, inn = data[:, 0], data[:, 1], data[:, 3]
    y = (ip - inn) / 2
    n = np.arange(int((t[-1] - T0) / T) + 1)
    return np.interp(T0 + n * T, t, y)


def response(run, none, count):
    """The run's samples less the idle run's (paths and wrdata tables), from the first that carries the
    response."""
    s, s0 = samples(run[1]), samples(none[1])
    if len(s0) < len(s):
        raise SystemExit(f"{none[0]}: {len(s0)} clocks, shorter than {run[0]} ({len(s)})")
    y = s - s0[:len(s)]
    first = int(np.argmax(np.abs(y[3:]) > 0.2 * np.max(np.abs(y[3:])))) + 3
    return y[first:first + count]


def fit(y):
    a = np.column_stack([y[1:-1], y[:-2]])
    c1, c2 = np.linalg.lstsq(a, y[2:], rcond=None)[0]
    return c1, c2


def writes(data, cells):
    """Each cell's common mode at the end of each of its writes: {name: (end times, values)}, per side."""
    t = data[:, 0]
    if data.shape[1] != 4 * len(cells):
        raise ValueError(f"{data.shape[1]} columns, expected {4 * len(cells)}")
    out = {}
    for i, (name, _, phase) in enumerate(cells):
        cm = (data[:, 4 * i + 1] + data[:, 4 * i + 3]) / 2
        ends = END[phase] + T * np.arange(int((t[-1] - END[phase]) / T) + 1)
        ends = ends[(ends - READ_BEFORE > t[0]) & (ends - READ_BEFORE <= t[-1])]
        out[name] = (ends, np.interp(ends - READ_BEFORE, t, cm))
    return out


def idle_stretch(t, v):
    """The writes of the idle run's steady stretch (IDLE_FROM to IDLE_TO): their end times and values."""
    keep = (t >= IDLE_FROM) & (t <= IDLE_TO)
    return t[keep], v[keep]


def common_mode(run, res):
    """Prints cm_alt_ua, cm_left_pct, cm_imp_write_ua and the cells' idle means; False if it cannot."""
    cells, (imp_cell, imp_end) = CELLS[res]
    try:
        idle = writes(np.loadtxt(os.path.join(run, f"cm_{res}_none.txt")), cells)
        imp = writes(np.loadtxt(os.path.join(run, f"cm_{res}_imp.txt")), cells)
    except (OSError, ValueError) as err:
        print(f"common mode: {err}", file=sys.stderr)
        return False
    alt = []
    for integ in dict.fromkeys(c[1] for c in cells):
        seq = []
        for name, ig, _ in cells:
            if ig == integ:
                t, v = idle_stretch(*idle[name])
                seq += list(zip(t, v, [name] * len(t)))
        seq.sort()
        names = [s[2] for s in seq]
        if len(seq) < 20 or any(a == b for a, b in zip(names, names[1:])):
            print(f"common mode: {integ}'s idle writes do not alternate ({len(seq)})", file=sys.stderr)
            return False
        alt.append(np.max(np.abs(np.diff([s[1] for s in seq]))))
    left, worst, own = [], None, None
    for name, _, _ in cells:
        t1, v1 = imp[name]
        t0, v0 = idle[name]
        n = min(len(t1), len(t0))
        if n == 0 or np.max(np.abs(t1[:n] - t0[:n])) > 1e-12:
            print(f"common mode: {name}'s writes differ between the runs", file=sys.stderr)
            return False
        d = v1[:n] - v0[:n]
        if name == imp_cell:
            at = np.flatnonzero(np.abs(t1[:n] - imp_end) < 1e-12)
            own = d[at[0]] if len(at) else None
        later = t1[:n] >= imp_end + T - 1e-12
        if later.sum() < 10:
            print(f"common mode: {name} has {later.sum()} writes after the impulse", file=sys.stderr)
            return False
        k = int(np.argmax(np.abs(d[later])))
        left.append(abs(d[later][k]))
        if worst is None or left[-1] > worst[0]:
            worst = (left[-1], name, t1[:n][later][k], d[later][k])
    if own is None:
        print("common mode: the impulse's write is not in the run", file=sys.stderr)
        return False
    for name, _, _ in cells:
        print(f"cm_mean_{name.lower()}_ua = {1e6 * np.mean(idle_stretch(*idle[name])[1]):.3f}")
    print(f"cm_alt_ua = {1e6 * max(alt):.4f}")
    print(f"cm_imp_write_ua = {1e6 * own:.4f}")
    print(f"cm_left_pct = {100 * max(left) / CM_AMP:.4f}")
    print(f"worst write after the common-mode impulse: {worst[1]}, ending at {1e9 * worst[2]:.2f} ns, "
          f"{1e6 * worst[3]:+.4f} uA")
    return True


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    def table(name):
        path = os.path.join(run, name)
        return path, np.loadtxt(path)

    none = table("imp_none.txt")
    y = response(table("imp_diff.txt"), none, NFIT)
    if len(y) < NFIT:
        print(f"only {len(y)} samples of the response", file=sys.stderr)
        return 1
    c1, c2 = fit(y)
    radius = np.sqrt(-c2) if c2 < 0 else 0.0
    angle = np.arccos(np.clip(c1 / (2 * radius), -1, 1)) if radius > 0 else 0.0
    print(f"pole_err_pct = {100 * abs(angle / (np.pi / 2) - 1):.4f}")
    print(f"radius = {radius:.5f}")
    print(f"first_amp_ua = {1e6 * np.max(np.abs(y[:8])):.4f}")
    res = [r for r in CELLS if os.path.exists(os.path.join(run, f"cm_{r}_none.txt"))]
    if len(res) != 1:
        print(f"common mode: {len(res)} resonators' read-outs in {run}", file=sys.stderr)
        return 1
    return 0 if common_mode(run, res[0]) else 1


if __name__ == "__main__":
    sys.exit(main())
