"""Energy per bit tests."""

import numpy as np
import pytest

from sicfwd.energy import energy_per_bit
from sicfwd.waves import WaveformError

RATE = 2e9
TIME = np.linspace(0.0, 10e-9, 11)


def constant(milliamps):
    return np.full(TIME.size, -milliamps * 1e-3)


def test_constant_draw():
    print("energy: 1 mA at 1.8 V over 10 ns at 2 Gb/s is 0.9 pJ/bit, a sixteenth weight gives 1/16")
    result = energy_per_bit([("data", TIME, constant(1.0), 1.8, 1.0)], 0.0, 10e-9, RATE)
    assert result.total * 1e12 == pytest.approx(0.9, rel=1e-9, abs=0)
    assert result.bits == pytest.approx(20)
    clock = energy_per_bit([("clock", TIME, constant(1.0), 1.8, 1 / 16)], 0.0, 10e-9, RATE)
    assert clock.total * 1e12 == pytest.approx(0.9 / 16, rel=1e-9, abs=0)


def test_breakdown_by_supply():
    print("energy: 1 mA data plus a sixteenth of 4 mA clock is 0.9 + 0.225 pJ/bit, kept per supply")
    supplies = [
        ("data", TIME, constant(1.0), 1.8, 1.0),
        ("clock", TIME, constant(4.0), 1.8, 1 / 16),
    ]
    result = energy_per_bit(supplies, 0.0, 10e-9, RATE)
    assert result.breakdown["data"] * 1e12 == pytest.approx(0.9, rel=1e-9, abs=0)
    assert result.breakdown["clock"] * 1e12 == pytest.approx(0.225, rel=1e-9, abs=0)
    assert result.total * 1e12 == pytest.approx(1.125, rel=1e-9, abs=0)


def test_window_between_samples():
    print("energy: a 0 to 2 mA ramp over 2.5 to 7.5 ns averages 1 mA, 0.9 pJ/bit")
    ramp = -2e-3 * TIME / 10e-9
    result = energy_per_bit([("data", TIME, ramp, 1.8, 1.0)], 2.5e-9, 7.5e-9, RATE)
    assert result.total * 1e12 == pytest.approx(0.9, rel=1e-9, abs=0)
    print("energy: over 2.5 to 8.5 ns the ramp averages 1.1 mA, 0.99 pJ/bit")
    late = energy_per_bit([("data", TIME, ramp, 1.8, 1.0)], 2.5e-9, 8.5e-9, RATE)
    assert late.total * 1e12 == pytest.approx(0.99, rel=1e-9, abs=0)
    early = energy_per_bit([("data", TIME, ramp, 1.8, 1.0)], 0.0, 5e-9, RATE)
    assert early.total * 1e12 == pytest.approx(0.45, rel=1e-9, abs=0)


def test_wrong_sign_raises():
    print("energy: a source that absorbs power, or delivers none, raises")
    with pytest.raises(WaveformError, match="sign"):
        energy_per_bit([("data", TIME, -constant(1.0), 1.8, 1.0)], 0.0, 10e-9, RATE)
    with pytest.raises(WaveformError, match="sign"):
        energy_per_bit(
            [("data", TIME, constant(1.0), 1.8, 1.0), ("clock", TIME, -constant(0.1), 1.8, 1.0)],
            0.0, 10e-9, RATE,
        )
    with pytest.raises(WaveformError, match="sign"):
        energy_per_bit([("data", TIME, constant(0.0), 1.8, 1.0)], 0.0, 10e-9, RATE)


def test_bad_window_raises():
    print("energy: a window outside the data, empty, or with under 2 samples raises")
    data = [("data", TIME, constant(1.0), 1.8, 1.0)]
    for start, stop in ((-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9), (5.2e-9, 5.8e-9)):
        with pytest.raises(WaveformError):
            energy_per_bit(data, start, stop, RATE)


def test_garbled_supplies_raise():
    print("energy: no supplies, repeated names, bad volts, weight, rate or trace raise")
    good = ("data", TIME, constant(1.0), 1.8, 1.0)
    nan = constant(1.0)
    nan[3] = np.nan
    for supplies in (
        [],
        [good, good],
        [("data", TIME, constant(1.0), -1.8, 1.0)],
        [("data", TIME, constant(1.0), 1.8, 0.0)],
        [("data", TIME, constant(1.0)[:-1], 1.8, 1.0)],
        [("data", TIME, nan, 1.8, 1.0)],
        [("data", TIME[::-1], constant(1.0), 1.8, 1.0)],
        [("data", TIME, constant(1.0), 1.8)],
    ):
        with pytest.raises(WaveformError):
            energy_per_bit(supplies, 0.0, 10e-9, RATE)
    with pytest.raises(WaveformError):
        energy_per_bit([good], 0.0, 10e-9, 0.0)

