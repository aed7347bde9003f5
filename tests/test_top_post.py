"""benches/top.py on bitstreams of known shape: the ideal loop's, and a white one."""
import numpy as np

import top
from model.loop import Loop


def loop_bitstream(leak=0.0):
    n = top.FIRST + top.N
    x = 0.5 * np.sin(2 * np.pi * top.TONE_BIN / top.N * np.arange(n))
    y, _ = Loop(leak_p=leak, leak_q=leak).run(x)
    return y[top.FIRST:]


def test_ideal_loop_shows_a_deep_notch():
    notch_db, sndr_db = top.figures(loop_bitstream())
    assert notch_db > 40, notch_db
    assert sndr_db > 55, sndr_db


def test_white_bitstream_shows_no_notch():
    y = np.where(np.random.default_rng(7).random(top.N) > 0.5, 1.0, -1.0)
    notch_db, _ = top.figures(y)
    assert abs(notch_db) < 10, notch_db


def test_leaky_resonators_lose_notch_depth():
    assert top.figures(loop_bitstream(0.03))[0] < top.figures(loop_bitstream())[0]


def test_bitstream_read_from_a_waveform(tmp_path):
    y = loop_bitstream()
    t = np.arange(top.FIRST + top.N + 1) * top.T
    levels = np.concatenate([np.zeros(top.FIRST), (y + 1) / 2 * top.VDD, [0.0]])
    # dout moves 1 ns into each clock and is flat elsewhere
    times = np.sort(np.concatenate([t + 1.0e-9, t + 1.2e-9]))
    values = np.repeat(np.concatenate([[0.0], levels[:-1]]), 2)
    values[1::2] = levels
    np.savetxt(tmp_path / "dout.txt", np.column_stack([times, values]))
    assert np.array_equal(top.bitstream(tmp_path / "dout.txt"), y)
