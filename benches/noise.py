"""Post script of the noise bench: each writing cell's sampled noise referred to the modulator input.

Reads the sampled current per side of each cell (s_fe, s_ap1 ... s_bq2, A^2 a write) that benches/noise.sp
printed into run.log in $SIGNOFF_DIR for each DAC code (suffix _y1, _y0), takes their mean, weights each by the loop's in-band weight of the state it writes
(model/loop.py, input_weights: 1 for the front end's sample, 25 for P1, 50 for Q1, about 0.5 and 1.1 for P2
and Q2 behind res1's gain), takes 2 x 200 kHz / 40 MHz of it into the band, and prints each block's part as
its own SNR (fe_snr_db, res1_snr_db, res2_snr_db) and thermal_snr_db of the whole loop against a -6 dBFS tone,
(140 uA)^2 / 2 per side. Exits non-zero if a figure is missing or not a positive number.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.loop import BAND, FS, input_weights  # noqa: E402

SIGNAL = 140e-6 ** 2 / 2
CELLS = {"fe": ["s_fe"], "res1": ["s_ap1", "s_bp1", "s_aq1", "s_bq1"], "res2": ["s_ap2", "s_bp2", "s_aq2", "s_bq2"]}
STATE = {"s_fe": "x", "s_ap1": "P1", "s_bp1": "P1", "s_aq1": "Q1", "s_bq1": "Q1",
         "s_ap2": "P2", "s_bp2": "P2", "s_aq2": "Q2", "s_bq2": "Q2"}


def main():
    log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
    s = {}
    for name in STATE:
        codes = []
        for code in ("y1", "y0"):
            found = re.findall(rf"^{name}_{code}\s*=\s*(\S+)\s*$", log, re.M)
            if not found:
                sys.exit(f"noise.py: {name}_{code} not found in run.log")
            value = float(found[-1])
            if not math.isfinite(value) or value <= 0:
                sys.exit(f"noise.py: {name}_{code} = {value} is not a positive number")
            codes.append(value)
        s[name] = sum(codes) / len(codes)
        print(f"{name} = {s[name]:.4g}")
    w = input_weights()
    frac = 2 * BAND / FS
    total = 0.0
    for block, names in CELLS.items():
        part = sum(s[n] * w[STATE[n]] for n in names) * frac
        total += part
        print(f"{block}_in_band = {part:.4g}")
        print(f"{block}_snr_db = {10 * math.log10(SIGNAL / part):.2f}")
    print(f"in_band = {total:.4g}")
    print(f"thermal_snr_db = {10 * math.log10(SIGNAL / total):.2f}")


if __name__ == "__main__":
    main()
