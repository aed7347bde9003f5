"""Post script of res1_imp and res2_imp: second-order fit of the sampled impulse response.

Reads imp_diff.txt, imp_cm.txt and imp_none.txt (wrdata: time, i(vop), time, i(von)) from $SIGNOFF_DIR. Samples
the output once a clock at 12.0 ns + n * 25 ns (end of phi1, where both resonators' outputs are valid). Each
response is its run less the run without impulse (imp_none.txt), sample by sample: the idle output is not
constant (the start-up from reset, and on the drawn res1 alone at ss_cold a wander of about 0.5 uA), and a
baseline taken from the two samples before the impulse read a pole error of 2.2 % where the response itself
has 0.1 % (docs/failures.md, The impulse benches' baseline). It fits y(n) = c1 y(n-1) + c2 y(n-2) by least
squares over 100 clocks from the first sample that carries the response.
Prints pole_err_pct = 100 |angle / (pi/2) - 1|, radius = sqrt(-c2), and cm_decay, the spectral radius
of the same fit to the common-mode response (its decay ratio per clock) over its first 20 clocks.
"""
import os
import sys

import numpy as np

T = 25e-9
T0 = 12.0e-9
NFIT = 100


def samples(data, mode):
    """Once-a-clock samples of one run's differential or common-mode output; data: the run's wrdata table."""
    t, ip, inn = data[:, 0], data[:, 1], data[:, 3]
    y = (ip - inn) / 2 if mode == "diff" else (ip + inn) / 2
    n = np.arange(int((t[-1] - T0) / T) + 1)
    return np.interp(T0 + n * T, t, y)


def response(run, none, mode, count):
    """The run's samples less the idle run's (paths and wrdata tables), from the first that carries the
    response."""
    s, s0 = samples(run[1], mode), samples(none[1], mode)
    if len(s0) < len(s):
        raise SystemExit(f"{none[0]}: {len(s0)} clocks, shorter than {run[0]} ({len(s)})")
    y = s - s0[:len(s)]
    first = int(np.argmax(np.abs(y[3:]) > 0.2 * np.max(np.abs(y[3:])))) + 3
    return y[first:first + count]


def fit(y):
    a = np.column_stack([y[1:-1], y[:-2]])
    c1, c2 = np.linalg.lstsq(a, y[2:], rcond=None)[0]
    return c1, c2


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    def table(name):
        path = os.path.join(run, name)
        return path, np.loadtxt(path)

    none = table("imp_none.txt")  # read once: both responses subtract it
    y = response(table("imp_diff.txt"), none, "diff", NFIT)
    if len(y) < NFIT:
        print(f"only {len(y)} samples of the response", file=sys.stderr)
        return 1
    c1, c2 = fit(y)
    radius = np.sqrt(-c2) if c2 < 0 else 0.0
    angle = np.arccos(np.clip(c1 / (2 * radius), -1, 1)) if radius > 0 else 0.0
    print(f"pole_err_pct = {100 * abs(angle / (np.pi / 2) - 1):.4f}")
    print(f"radius = {radius:.5f}")
    print(f"first_amp_ua = {1e6 * np.max(np.abs(y[:8])):.4f}")
    ycm = response(table("imp_cm.txt"), none, "cm", 20)
    d1, d2 = fit(ycm)
    print(f"cm_decay = {np.max(np.abs(np.roots([1, -d1, -d2]))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
