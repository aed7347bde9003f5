#!/usr/bin/env python3
"""Post script of the fe_hd bench: FFT of the 128 held samples that benches/fe_hd.sp writes.

Reads fe_hd.dat from $SIGNOFF_DIR (the run folder). Columns: (index, value) pairs for the current into op,
the current into on (A) and the ideal sampler (V, 1 V for 1 mA). The differential output per side is
(i(op) - i(on)) / 2. Coherent record (34 cycles in 128 samples), rectangular window. HD2 and HD3 are taken
at their aliased bins (68 -> 60, 102 -> 26). floor_dbc is the largest bin of the ideal sampler's record
other than DC and the fundamental. Prints name = number lines.
"""
import os
import sys

import numpy as np

N, K = 128, 34


def alias(k):
    k %= N
    return min(k, N - k)


def spectrum(x):
    x = np.asarray(x, float)
    return np.abs(np.fft.rfft(x - x.mean())) * 2 / N


def dbc(a, k):
    return 20 * np.log10(max(a[alias(k)], 1e-30) / a[K])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "fe_hd.dat")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] != N or data.shape[1] < 6:
        sys.exit(f"fe_hd.py: {path} holds {data.shape}, not {N} rows of 3 (index, value) pairs")
    ip, i_n, ideal = data[:, 1], data[:, 3], data[:, 5]
    d = (ip - i_n) / 2
    a = spectrum(d)
    b = spectrum(ideal)
    others = [k for k in range(1, N // 2 + 1) if k != K]
    print(f"fund_ua = {a[K] * 1e6:.4f}")
    print(f"a1_hd = {a[K] / 140e-6:.5f}")
    print(f"hd2_dbc = {dbc(a, 2 * K):.2f}")
    print(f"hd3_dbc = {dbc(a, 3 * K):.2f}")
    print(f"spur_dbc = {20 * np.log10(max(a[k] for k in others if k not in (alias(2 * K), alias(3 * K))) / a[K]):.2f}")
    print(f"cm_hd_ua = {np.mean((ip + i_n) / 2) * 1e6:.3f}")
    print(f"floor_dbc = {20 * np.log10(max(b[k] for k in others) / b[K]):.2f}")


if __name__ == "__main__":
    main()
