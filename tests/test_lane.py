"""Lane bench helpers: code choice, edges, streams and sources."""

import numpy as np
import pytest

from sicfwd import lane

UI = lane.UI


def test_code_bits_lsb_first():
    print("code 5 is code0 and code2 high; 128 is out of range")
    assert lane.code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert lane.code_bits(64) == [0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(128)
    with pytest.raises(ValueError):
        lane.code_bits(-1)


def test_stream_preamble_then_prbs():
    print("32 bits of 1010, then PRBS7 from its seed")
    bits = lane.stream(32, 20)
    assert bits[:32] == [1, 0] * 16
    assert bits[32:39] == [0, 0, 0, 0, 0, 0, 1]
    assert len(bits) == 52


def test_rising_edges_interpolated():
    print("a ramp through 0.9 V at 1.25 ns gives one rising edge there, a falling one none")
    t = np.array([0.0, 1e-9, 1.5e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    edges = lane.rising_edges(t, v, 0.9)
    assert edges == pytest.approx([1.25e-9], abs=1e-15)


def test_choose_code_nearest_centre():
    print("10 ps a code from 100 ps: the edge lands on a 300 ps centre at code 18 with 20 ps aperture")
    delays = {0: 100e-12, 127: 100e-12 + 1270e-12}
    code, error = lane.choose_code(delays, 300e-12)
    assert code == 18
    assert error == pytest.approx(0.0, abs=1e-15)


def test_choose_code_wraps_a_unit_interval():
    print("a centre one UI later is the same sampling point: the nearest code is chosen either way")
    delays = {0: 100e-12, 127: 100e-12 + 1270e-12}
    first, _ = lane.choose_code(delays, 300e-12)
    second, _ = lane.choose_code(delays, 300e-12 + UI)
    assert first == second


def test_choose_code_interpolates_unequal_steps():
    print("unequal steps in both orders: the interpolation follows the probed delays")
    early = {0: 0.0, 64: 320e-12, 127: 450e-12}
    late = {0: 0.0, 64: 130e-12, 127: 450e-12}
    assert lane.choose_code(early, 200e-12 + lane.SLICER_APERTURE)[0] == 40
    assert lane.choose_code(late, 200e-12 + lane.SLICER_APERTURE)[0] == 78


def test_choose_code_needs_two_probes():
    with pytest.raises(ValueError):
        lane.choose_code({0: 0.0}, 0.0)


def test_pwl_bits_edges_on_boundaries():
    print("edges centred on each bit boundary, none where the bit repeats")
    line = lane.pwl_bits("d0", "node", [0, 1, 1, 0], 1e-9, UI, 1.8)
    values = [float(x) for x in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1] == pytest.approx(1e-9 + UI - lane.EDGE / 2)
    assert levels[1:3] == [0.0, 1.8]
    assert times[3] == pytest.approx(1e-9 + 3 * UI - lane.EDGE / 2)
    assert levels[3:5] == [1.8, 0.0]
    assert len(times) == 5


def test_word_sources_reject_partial_words():
    with pytest.raises(ValueError):
        lane.word_sources([1, 0, 1], 1.8)
