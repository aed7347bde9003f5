"""The loop's in-band weights of a cell's error, which the noise bench uses to refer each writing cell to the input."""
import numpy as np

from model.loop import Loop, input_weights


def test_weights_match_the_architecture():
    w = input_weights()
    assert np.isclose(w["x"], 1.0)
    assert np.isclose(w["P1"], 1 / (1 / 5) ** 2)          # 1/a1^2 = 25
    assert np.isclose(w["Q1"], 2 / (1 * (1 / 5)) ** 2, rtol=1e-3)   # 2/(k2 a1)^2 = 50 at fs/4


def test_res2_sits_behind_res1s_gain():
    w = input_weights()
    assert w["P2"] < 0.05 * w["P1"] and w["Q2"] < 0.05 * w["Q1"]


def test_weights_follow_the_coefficients():
    # k1 = 1, k2 = 2 keeps the poles at fs/4 and gives Q1's error a quarter of its weight
    w = input_weights(Loop(k1=1.0, k2=2.0))
    assert np.isclose(w["P1"], 25.0)
    assert np.isclose(w["Q1"], 12.5, rtol=1e-3)


def test_a_wider_band_takes_more_of_res2():
    narrow = input_weights(band=100e3)["P2"]
    wide = input_weights(band=200e3)["P2"]
    assert np.isclose(wide / narrow, 4.0, rtol=0.02)     # |1 + z^-2|^2 grows as the offset squared
