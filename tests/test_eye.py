"""Eye width and height tests."""

import numpy as np
import pytest

from sicfwd.eye import crossings, eye_fold, eye_height, eye_width, plot_eye
from sicfwd.prbs import prbs7
from sicfwd.waves import WaveformError

UI = 500e-12
EDGE = 30e-12
LEVEL = 0.2


def nrz(bits, offset, rise_shift=15e-12, fall_shift=-5e-12, step=1e-12):
    """Trapezoid NRZ at +-LEVEL; an edge leaving bit k-1 crosses 0 V at k*UI + offset + shift."""
    levels = np.where(np.asarray(bits) > 0, LEVEL, -LEVEL)
    knots_t = [0.0]
    knots_v = [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        centre = k * UI + offset + (rise_shift if levels[k] > 0 else fall_shift)
        knots_t += [centre - EDGE / 2, centre + EDGE / 2]
        knots_v += [levels[k - 1], levels[k]]
    end = len(levels) * UI + offset
    knots_t.append(end)
    knots_v.append(levels[-1])
    t = np.arange(0.0, end, step)
    return t, np.interp(t, knots_t, knots_v)


def test_crossings_interpolate():
    print("crossings: linear between samples, middle of a run at 0 V, none for a touch")
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([-1.0, 3.0, 0.0, 0.0, -1.0, 0.0, -2.0])
    assert np.allclose(crossings(t, v), [0.25, 2.5])
    assert crossings(t, np.ones(7)).size == 0


def test_width_and_centre_of_trapezoid():
    print("eye_width: rising edges 15 ps late, falling 5 ps early give 0.96 UI centred 255 ps after the edge")
    bits = prbs7(80)
    t, v = nrz(bits, offset=100e-12)
    width = eye_width(t, v, UI, 2e-9, 38e-9)
    assert width.width == pytest.approx((UI - 20e-12) / UI, abs=1e-6)
    assert width.centre == pytest.approx(100e-12 + 15e-12 + 240e-12, abs=1e-15)
    assert width.crossings > 30

    print("eye_width: a quarter UI later moves the centre a quarter UI, half a UI wraps it round")
    t, v = nrz(bits, offset=100e-12 + UI / 4)
    assert eye_width(t, v, UI, 2e-9, 38e-9).centre == pytest.approx(355e-12 + UI / 4, abs=1e-15)
    t, v = nrz(bits, offset=100e-12 + UI / 2)
    assert eye_width(t, v, UI, 2e-9, 38e-9).centre == pytest.approx(355e-12 - UI / 2, abs=1e-15)


def test_widest_gap_first_and_last():
    print("eye_width: the widest gap wins whether it comes first, last or across the wrap")
    t = np.linspace(0.0, 10 * UI, 50001)
    for phases, centre in (
        ((50e-12, 300e-12, 400e-12), 175e-12),
        ((50e-12, 150e-12, 400e-12), 275e-12),
        ((150e-12, 250e-12, 350e-12), 0.0),
    ):
        edges = sorted(k * UI + phase for k in range(1, 9) for phase in phases)
        sign = np.ones_like(t)
        for edge in edges:
            sign[t >= edge] *= -1
        width = eye_width(t, sign, UI, 0.0, 10 * UI)
        expected = max(np.diff(phases + (phases[0] + UI,)))
        assert width.width == pytest.approx(expected / UI, abs=1e-3)
        assert min(abs(width.centre - centre), UI - abs(width.centre - centre)) < 1e-3 * UI


def test_height_of_sine():
    print("eye_height: a 150 mV sine at half the bit rate is 300 mV high at its peak, 300 cos 30 deg at 1/6 UI off")
    t = np.linspace(0.0, 40 * UI, 40001)
    v = 0.15 * np.sin(np.pi * t / UI)
    peak = eye_height(t, v, UI, UI / 2, 2e-9, 18e-9)
    assert peak.height == pytest.approx(0.300, rel=1e-6)
    assert (peak.top, peak.bottom) == pytest.approx((0.15, -0.15), rel=1e-6)
    off = eye_height(t, v, UI, UI / 2 + UI / 6, 2e-9, 18e-9)
    assert off.height == pytest.approx(0.300 * np.cos(np.pi / 6), rel=1e-5)
    width = eye_width(t, v, UI, 2e-9, 18e-9)
    assert width.width == pytest.approx(1.0, abs=1e-6)
    assert width.centre == pytest.approx(UI / 2, abs=1e-15)


def steps(levels, start=1e-9):
    """One level a UI, flat over the UI centre, with 20 ps ramps between."""
    knots_t, knots_v = [], []
    for k, level in enumerate(levels):
        knots_t += [start + k * UI + 10e-12, start + (k + 1) * UI - 10e-12]
        knots_v += [level, level]
    t = np.linspace(0.0, start + (len(levels) + 1) * UI, 20001)
    return t, np.interp(t, knots_t, knots_v)


def test_height_weakest_first_and_last():
    print("eye_height: the weakest one or zero, first or last in the window, sets the height")
    strong = [0.3, -0.3] * 5
    window = (1e-9, 1e-9 + 12 * UI)
    for levels, expected in (
        ([0.11] + strong + [-0.07], 0.18),
        ([-0.07] + strong + [0.11], 0.18),
        ([0.3, -0.25] + strong[2:] + [0.2, -0.3], 0.45),
    ):
        t, v = steps(levels)
        height = eye_height(t, v, UI, 1e-9 + UI / 2, *window)
        assert height.height == pytest.approx(expected, rel=1e-9)
        assert height.samples == 12
    t, v = steps([0.0] + strong + [0.2])
    assert eye_height(t, v, UI, 1e-9 + UI / 2, *window).height == 0.0


def test_bad_inputs_raise():
    print("eye: empty, short or outside windows, no crossings, one level only, bad ui all raise")
    bits = prbs7(40)
    t, v = nrz(bits, offset=100e-12)
    for start, stop in ((5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 10e-9), (1e-9, 30e-9), (1e-9, 1.2e-9)):
        with pytest.raises(WaveformError):
            eye_width(t, v, UI, start, stop)
        with pytest.raises(WaveformError):
            eye_height(t, v, UI, 355e-12, start, stop)
    with pytest.raises(WaveformError, match="crossings"):
        eye_width(t, np.full_like(v, 0.2), UI, 1e-9, 10e-9)
    with pytest.raises(WaveformError, match="crossings"):
        eye_width(t, v, UI, 1e-9, 2.6e-9)
    with pytest.raises(WaveformError, match="both levels"):
        eye_height(t, np.abs(v) + 0.01, UI, 355e-12, 1e-9, 10e-9)
    with pytest.raises(WaveformError):
        eye_width(t, v, 0.0, 1e-9, 10e-9)
    with pytest.raises(WaveformError):
        eye_width(t, v[:-1], UI, 1e-9, 10e-9)


def test_fold_and_plot(tmp_path):
    print("eye_fold: one trace a whole UI in the window; plot_eye writes a PNG")
    bits = prbs7(40)
    t, v = nrz(bits, offset=100e-12)
    grid, traces = eye_fold(t, v, UI, 2e-9, 12e-9, 51, origin=105e-12)
    assert grid[-1] == pytest.approx(UI, rel=1e-12, abs=0)
    assert traces.shape == (19, 51)
    assert np.allclose(np.abs(traces[:, 25]), LEVEL)
    path = plot_eye(tmp_path / "eye.png", t, v, UI, 2e-9, 12e-9, centre=355e-12, title="trapezoid")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
