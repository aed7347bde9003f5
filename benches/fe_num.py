#!/usr/bin/env python3
"""Post script of the fe_num bench: HD3 of fe_sh's held output at two simulator settings, and their difference.

Reads fe_num_a.dat (fe_hd's settings) and fe_num_b.dat (a tenth of the reltol, half the maximum step) from
$SIGNOFF_DIR. Columns: (index, value) pairs for the current into op and into on (A). The analysis is fe_hd's
(benches/fe_hd.py: spectrum, dbc): differential output per side (i(op) - i(on)) / 2, 128 samples, 34 cycles,
rectangular window, HD3 at its aliased bin. Prints name = number lines: hd3_a_dbc, hd3_b_dbc,
hd3_diff_db = |a - b|.
"""
import os
import sys

import numpy as np

from fe_hd import K, N, dbc, spectrum


def hd3(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] != N or data.shape[1] < 4:
        sys.exit(f"fe_num.py: {path} holds {data.shape}, not {N} rows of 2 (index, value) pairs")
    d = (data[:, 1] - data[:, 3]) / 2
    a = spectrum(d)
    if not a[K] > 1e-6 or not np.all(np.isfinite(d)):
        sys.exit(f"fe_num.py: {path} holds no tone of the expected size (fundamental {a[K]:.3g} A): the run stopped")
    return dbc(a, 3 * K)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    a = hd3(os.path.join(folder, "fe_num_a.dat"))
    b = hd3(os.path.join(folder, "fe_num_b.dat"))
    print(f"hd3_a_dbc = {a:.3f}")
    print(f"hd3_b_dbc = {b:.3f}")
    print(f"hd3_diff_db = {abs(a - b):.3f}")


if __name__ == "__main__":
    main()
