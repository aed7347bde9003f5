"""The loop's ideal figures that the architecture states (Loop section): SQNR near 78 dB at -6 and -3 dBFS,
peak states at -6 dBFS, and the cost of integrator leaks."""
import numpy as np
import pytest

from model.loop import Loop, coherent_tone, sndr_db

N = 32768


def sqnr(amplitude, **settings):
    x, bin_ = coherent_tone(amplitude, N)
    y, peak = Loop(**settings).run(x)
    return sndr_db(y, bin_), peak


def test_ideal_sqnr_near_78_db():
    for amplitude in (0.5, 10 ** (-3 / 20)):
        value, _ = sqnr(amplitude)
        assert 76.5 <= value <= 79.5, value


def test_peak_states_at_minus_6_dbfs():
    _, peak = sqnr(0.5)
    assert np.allclose(peak, (0.91, 0.54, 0.16, 0.10), atol=0.04), peak


@pytest.mark.parametrize("leak,loss_db", [(0.003, 1.0), (0.005, 3.0)])
def test_leak_costs_as_stated(leak, loss_db):
    ideal, _ = sqnr(0.5)
    leaky, _ = sqnr(0.5, leak_p=leak, leak_q=leak)
    assert abs((ideal - leaky) - loss_db) <= 1.5, ideal - leaky
