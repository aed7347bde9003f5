"""The modulator's loop, as the architecture's Loop section writes it, in IDAC units.

Clock n, y(n-1) = decision latched in clock n-1 and held through clock n:
  phi1(n): Q1 <- Q1 + k2 P1;  P2 <- P2 + a2 Q1(n-1) + 2 k2 a1 a2 y(n-1) - k1 Q2;  y(n) = sign(Q2 + offset)
  phi2(n): P1 <- P1 + a1 (x(n) - y(n-1)) - k1 Q1;  Q2 <- Q2 + k2 P2
Each integrator may leak (state multiplied by 1 - leak before the update). NTF = (1 + z^-2)^2, STF = z^-3.
"""
from dataclasses import dataclass

import numpy as np

FS = 40e6
BAND = 200e3


@dataclass(frozen=True)
class Loop:
    k1: float = 2.0
    k2: float = 1.0
    a1: float = 1 / 5
    a2: float = 1 / 8
    leak_p: float = 0.0
    leak_q: float = 0.0
    offset: float = 0.0

    def run(self, x):
        """Bitstream (+-1) for input samples x (IDAC units), and the peak of each state |P1 Q1 P2 Q2|."""
        k1, k2, a1, a2 = self.k1, self.k2, self.a1, self.a2
        gp, gq = 1 - self.leak_p, 1 - self.leak_q
        p1 = q1 = p2 = q2 = 0.0
        y_last = -1.0
        y = np.empty(len(x))
        peak = np.zeros(4)
        for n, xn in enumerate(x):
            q1_last = q1
            q1 = gq * q1 + k2 * p1
            p2 = gp * p2 + a2 * q1_last + 2 * k2 * a1 * a2 * y_last - k1 * q2
            decision = 1.0 if q2 + self.offset >= 0 else -1.0
            p1 = gp * p1 + a1 * (xn - y_last) - k1 * q1
            q2 = gq * q2 + k2 * p2
            y_last = decision
            y[n] = decision
            peak = np.maximum(peak, np.abs((p1, q1, p2, q2)))
        return y, peak


def coherent_tone(amplitude, n, offset_hz=25e3, fs=FS):
    """A tone on the FFT bin nearest fs/4 + offset_hz for an n-sample record, and that bin."""
    bin_ = int(round((fs / 4 + offset_hz) / fs * n))
    return amplitude * np.sin(2 * np.pi * bin_ / n * np.arange(n)), bin_


def sndr_db(y, bin_, fs=FS, band=BAND):
    """SNDR in the band around fs/4: Hann window, the tone's five bins against the rest of the band."""
    n = len(y)
    power = np.abs(np.fft.rfft(y * np.hanning(n))) ** 2
    k = np.arange(len(power))
    in_band = np.abs(k - n / 4) * fs / n <= band / 2
    tone = np.abs(k - bin_) <= 2
    return 10 * np.log10(power[tone].sum() / power[in_band & ~tone].sum())


def input_weights(loop=Loop(), band=BAND, fs=FS, points=401):
    """In-band weight of a white error written into each state, referred to the input.

    A cell that writes adds an error n to the state it writes. With the comparator replaced by its linear
    gain, the loop's closed-loop denominator is common to the input and to every error, so each error's
    transfer to the output over the input's is its open-loop transfer to Q2 over the input's. From the
    clock equations above (z^-1 one clock, errors nP1 nQ1 nP2 nQ2, input X):
        (1 - z^-1) Q1 - k2 z^-1 P1            = nQ1
        (1 - z^-1) P1 + k1 Q1                 = a1 X + nP1
        (1 - z^-1) P2 - a2 z^-1 Q1 + k1 z^-1 Q2 = nP2
        (1 - z^-1) Q2 - k2 P2                 = nQ2
    The weight is the mean over the band of |Q2 per unit error / Q2 per unit input|^2 (1/a1^2 for P1,
    2 / (k2 a1)^2 at fs/4 for Q1, small for res2 behind res1's gain). An error of variance s per write
    puts s * weight * 2 band / fs in the band. Returns {"x", "P1", "Q1", "P2", "Q2"} -> weight.
    """
    k1, k2, a1, a2 = loop.k1, loop.k2, loop.a1, loop.a2
    f = fs / 4 + np.linspace(-band / 2, band / 2, points)
    f = f[np.abs(f - fs / 4) > band / points / 4]  # the poles sit at fs/4 itself
    names = ["x", "P1", "Q1", "P2", "Q2"]
    ratio = {name: [] for name in names}
    for zi in np.exp(-2j * np.pi * f / fs):
        d = 1 - zi
        # unknowns P1 Q1 P2 Q2
        a = np.array([[-k2 * zi, d, 0, 0],
                      [d, k1, 0, 0],
                      [0, -a2 * zi, d, k1 * zi],
                      [0, 0, -k2, d]])
        rhs = np.zeros((4, 5), complex)
        rhs[1, 0] = a1                      # the input X
        rhs[1, 1] = rhs[0, 2] = rhs[2, 3] = rhs[3, 4] = 1
        q2 = np.linalg.solve(a, rhs)[3]
        for j, name in enumerate(names):
            ratio[name].append(abs(q2[j] / q2[0]) ** 2)
    return {name: float(np.mean(r)) for name, r in ratio.items()}
