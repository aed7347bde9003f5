"""Post script of the top bench: the bitstream's spectrum over 1024 clocks.

Reads dout.txt (time, v(dout)) that benches/top.sp wrote in $SIGNOFF_DIR, takes dout once a clock at
t = 12.5 ns + k T (mid-clock, long after the register has moved), for clocks 64 to 1087, maps it to +-1, and
prints
  notch_db: mean bitstream noise power a bin 1 to 3 MHz from fs/4, over the mean in-band noise power a bin
            (|f - fs/4| <= 100 kHz, the tone's three bins left out);
  sndr_indicative_db: the tone's three bins over the in-band noise (mean a bin times the band's bins). It is
            indicative only: in a 1024-point record the tone sits 39 kHz above fs/4, so its HD3 (3 x 10.039 MHz
            = 30.117 MHz) folds to 9.883 MHz, 117 kHz below fs/4 and outside the 200 kHz band. Distortion
            that folds in band is the model's row (mod_sndr, tone at fs/4 + 25 kHz over 2^15 clocks).
Hann window; the tone sits on bin 257 of 1024. Exits non-zero if the file is missing or dout is not a bit stream.
"""
import os
import sys

import numpy as np

FS = 40e6
T = 1 / FS
N = 1024
FIRST = 64
TONE_BIN = 257
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))


def bitstream(path):
    data = np.loadtxt(path)
    t, v = data[:, 0], data[:, 1]
    instants = 12.5e-9 + (FIRST + np.arange(N)) * T
    if instants[-1] > t[-1]:
        sys.exit(f"top.py: the run ends at {t[-1]:.4g} s, before the last sample at {instants[-1]:.4g} s")
    levels = np.interp(instants, t, v)
    undecided = np.abs(levels - VDD / 2) < 0.3 * VDD
    if undecided.any():
        sys.exit(f"top.py: {undecided.sum()} samples of dout lie between the logic levels")
    return np.where(levels > VDD / 2, 1.0, -1.0)


def figures(y):
    power = np.abs(np.fft.rfft(y * np.hanning(N))) ** 2
    offset = np.abs(np.arange(len(power)) - N / 4) * FS / N
    tone = np.abs(np.arange(len(power)) - TONE_BIN) <= 1
    band = offset <= 100e3
    far = (offset >= 1e6) & (offset <= 3e6)
    in_band = power[band & ~tone].mean()
    notch_db = 10 * np.log10(power[far].mean() / in_band)
    sndr_db = 10 * np.log10(power[tone].sum() / (in_band * band.sum()))
    return notch_db, sndr_db


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    y = bitstream(os.path.join(folder, "dout.txt"))
    notch_db, sndr_db = figures(y)
    print(f"ones = {(y > 0).mean():.4f}")
    print(f"notch_db = {notch_db:.2f}")
    print(f"sndr_indicative_db = {sndr_db:.2f}")


if __name__ == "__main__":
    main()
