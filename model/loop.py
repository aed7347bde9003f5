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
