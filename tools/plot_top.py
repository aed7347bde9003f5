"""Plot the top bench's bitstream spectrum against the ideal loop's: docs/top_spectrum.png.

    python3 tools/plot_top.py RUN_FOLDER [--label "signoff run, tt"]

RUN_FOLDER is a top run's folder (it holds dout.txt, e.g. build/signoff/sinbpsi/spec/top/tt). The same 1024
samples, window and tone as benches/top.py; the ideal loop (model/loop.py) runs on the same tone.
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import top  # noqa: E402
from model.loop import Loop  # noqa: E402


def spectrum_db(y):
    power = np.abs(np.fft.rfft(y * np.hanning(top.N))) ** 2
    power /= power.max()
    return np.arange(len(power)) * top.FS / top.N, 10 * np.log10(power + 1e-30)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("--label", default="transistor level")
    parser.add_argument("--out", default=str(ROOT / "docs" / "top_spectrum.png"))
    args = parser.parse_args()
    y = top.bitstream(pathlib.Path(args.run) / "dout.txt")
    notch_db, sndr_db = top.figures(y)
    n = top.FIRST + top.N
    ideal, _ = Loop().run(0.5 * np.sin(2 * np.pi * top.TONE_BIN / top.N * np.arange(n)))
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for ax, span in zip(axes, (None, 3e6)):
        for data, style, name in ((ideal[top.FIRST:], "0.6", "ideal loop"), (y, "C0", args.label)):
            f, db = spectrum_db(data)
            ax.plot((f - top.FS / 4) / 1e6 if span else f / 1e6, db, color=style, lw=0.8, label=name)
        if span:
            ax.set_xlim(-span / 1e6, span / 1e6)
            ax.set_xlabel("offset from fs/4 (MHz)")
            ax.axvspan(-0.1, 0.1, color="C1", alpha=0.2, lw=0)
        else:
            ax.set_xlabel("frequency (MHz)")
        ax.set_ylim(-110, 5)
        ax.set_ylabel("dB (Hann, 1024 clocks)")
        ax.grid(lw=0.3)
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle(f"sinbpsi bitstream, -6 dBFS at fs/4 + 39 kHz: notch {notch_db:.1f} dB, "
                 f"indicative SNDR {sndr_db:.1f} dB ({args.label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wrote {args.out}: notch_db {notch_db:.2f}, sndr_db {sndr_db:.2f}")


if __name__ == "__main__":
    main()
