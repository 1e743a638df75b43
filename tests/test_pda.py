"""Peak-distortion eye."""

import numpy as np
import pytest

from sicfwd import pda

DT = 1e-12
UI = 20e-12
M = 20


def triangle(height, centre, half_base, length):
    """Triangle of a given height and half-base, in samples, as a pulse."""
    index = np.arange(length)
    return np.clip(height * (1 - np.abs(index - centre) / half_base), 0, None)


def test_triangle_eye_by_hand():
    print("triangle pulse two UI wide: width UI*(1 - 2*theta/A), height A at the centre")
    pulse = triangle(0.4, 60, M, 200)
    envelope = pda.worst_envelope([pulse], [], DT, UI, 0.0)
    eye = pda.eye_opening(envelope)
    assert eye.width == pytest.approx(UI, abs=1e-15)
    assert eye.early == pytest.approx(50 * DT, abs=1e-15)
    assert eye.late == pytest.approx(70 * DT, abs=1e-15)
    assert eye.centre == pytest.approx(60 * DT, abs=1e-15)
    assert pda.eye_height(envelope, 60 * DT) == pytest.approx(0.4)

    shifted = pda.eye_opening(envelope, threshold=0.05)
    assert shifted.width == pytest.approx(UI * (1 - 2 * 0.05 / 0.4), abs=1e-15)
    assert pda.eye_opening(envelope, threshold=-0.05).width == pytest.approx(shifted.width)


def test_post_cursor_closes_height():
    print("rectangle of A with a post-cursor c one UI later: height A - c")
    pulse = np.zeros(200)
    pulse[40:60] = 0.5
    pulse[60:80] = 0.1
    envelope = pda.worst_envelope([pulse], [], DT, UI, 0.0)
    assert pda.eye_height(envelope, 50 * DT) == pytest.approx(0.4)

    # a pre-cursor of the same size closes it by the same amount
    pulse[20:40] = 0.05
    envelope = pda.worst_envelope([pulse], [], DT, UI, 0.0)
    assert pda.eye_height(envelope, 50 * DT) == pytest.approx(0.35)


def test_crosstalk_peak_takes_worst_phase_in_both_orders():
    print("crosstalk: the phase with the larger sum of |g| wins, whichever comes first")
    small = np.zeros(3 * M)
    small[5] = 0.01
    small[5 + M] = -0.01
    large = np.zeros(3 * M)
    large[12] = 0.03
    large[12 + M] = -0.02
    assert pda.crosstalk_peak(small + large, M) == pytest.approx(0.05)
    swapped = np.zeros(3 * M)
    swapped[5] = 0.03
    swapped[5 + M] = -0.02
    swapped[12] = 0.01
    swapped[12 + M] = -0.01
    assert pda.crosstalk_peak(swapped, M) == pytest.approx(0.05)
    assert pda.crosstalk_peak(np.array([]), M) == 0.0


def test_crosstalk_lowers_envelope():
    print("one aggressor sample of 0.05 lowers the worst 1 by 0.025 on its grid, or everywhere at any phase")
    pulse = triangle(0.4, 60, M, 200)
    aggressor = np.zeros(200)
    aggressor[30] = 0.05
    clean = pda.worst_envelope([pulse], [], DT, UI, 0.0)
    synchronous = pda.worst_envelope([pulse], [aggressor], DT, UI, 0.0)
    anywhere = pda.worst_envelope([pulse], [aggressor], DT, UI, 0.0, any_phase=True)
    assert np.allclose(clean.low_one - anywhere.low_one, 0.025)
    drop = clean.low_one - synchronous.low_one
    on_grid = np.arange(200) % M == 10
    assert np.allclose(drop[on_grid], 0.025)
    assert np.allclose(drop[~on_grid], 0.0)


def test_odd_pulse_serves_odd_neighbours_in_both_orders():
    print("even and odd pulses: each main cursor takes its neighbours from the other parity")
    even = np.zeros(200)
    even[40:60] = 0.5
    even[60:80] = 0.1
    odd = np.zeros(200)
    odd[40:60] = 0.5
    odd[60:80] = 0.2
    # the bit before an even main bit is odd, so its post-cursor is the odd one
    assert 2 * pda.worst_envelope([even, odd], [], DT, UI, 0.0, parity=0).low_one[50] == pytest.approx(0.3)
    assert 2 * pda.worst_envelope([even, odd], [], DT, UI, 0.0, parity=1).low_one[50] == pytest.approx(0.4)
    assert 2 * pda.worst_envelope([odd, even], [], DT, UI, 0.0, parity=0).low_one[50] == pytest.approx(0.4)


def test_closed_eye_has_no_width():
    pulse = np.zeros(200)
    pulse[40:60] = 0.1
    pulse[60:80] = 0.2
    envelope = pda.worst_envelope([pulse], [], DT, UI, 0.0)
    assert pda.eye_opening(envelope, around=50 * DT).width == 0.0


@pytest.mark.parametrize("bad", [[], [0.1], [0.0, 0.0, 0.0], [-0.1, -0.2, -0.1], [0.1, np.nan, 0.2]])
def test_bad_pulse_fails(bad):
    print(f"bad pulse {bad!r} must fail")
    with pytest.raises(pda.PulseError):
        pda.worst_envelope([np.array(bad, dtype=float)], [], DT, UI, 0.0)


def test_unit_interval_must_be_whole_samples():
    with pytest.raises(pda.PulseError):
        pda.worst_envelope([triangle(0.4, 60, M, 200)], [], DT, 20.5e-12, 0.0)


def test_eye_at_pulse_end_fails():
    print("an eye that runs off the simulated span is not taken as open")
    pulse = triangle(0.4, 190, M, 200)
    envelope = pda.worst_envelope([pulse], [], DT, UI, 0.0)
    with pytest.raises(pda.PulseError):
        pda.eye_opening(envelope)
