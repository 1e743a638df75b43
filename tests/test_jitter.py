"""Random jitter, Q and the bathtub."""

import numpy as np
import pytest
from scipy.integrate import quad

from sicfwd import jitter


def test_q_at_known_error_ratios():
    print("Q is 7.034 at 1e-12 and 6.706 at 1e-11")
    assert jitter.q_from_ber(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert jitter.q_from_ber(1e-11) == pytest.approx(6.706, abs=1e-3)
    assert jitter.ber_from_q(7.034) == pytest.approx(1e-12, rel=1e-2)


@pytest.mark.parametrize("bad", [0.0, 0.5, -1e-12, np.nan])
def test_q_rejects_bad_ratio(bad):
    with pytest.raises(ValueError):
        jitter.q_from_ber(bad)


def test_rss_and_noise_to_time():
    print("3 and 4 ps add to 5 ps; 1 mV over 1 mV/ps is 1 ps on either edge")
    assert jitter.rss(3e-12, 4e-12) == pytest.approx(5e-12)
    assert jitter.noise_to_time(1e-3, 1e9) == pytest.approx(1e-12)
    assert jitter.noise_to_time(1e-3, -2e9) == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        jitter.noise_to_time(1e-3, 0.0)
    with pytest.raises(ValueError):
        jitter.rss(3e-12, -1e-12)


def test_bathtub_tails_in_both_orders():
    print("bathtub: 1e-12 at Q sigma inside an edge, the nearer edge dominating on its own side")
    sigma = 4e-12
    q = jitter.q_from_ber(1e-12)
    early, late = 100e-12, 300e-12
    assert jitter.bathtub(early + q * sigma, early, late, sigma) == pytest.approx(1e-12, rel=1e-3)
    assert jitter.bathtub(late - q * sigma, early, late, sigma) == pytest.approx(1e-12, rel=1e-3)
    near_early = jitter.bathtub(120e-12, early, late, sigma)
    near_late = jitter.bathtub(280e-12, early, late, sigma)
    assert near_early == pytest.approx(near_late)
    assert jitter.bathtub(110e-12, early, late, sigma) > near_early
    assert jitter.bathtub(290e-12, early, late, sigma) > near_late
    with pytest.raises(ValueError):
        jitter.bathtub(200e-12, early, late, 0.0)


def test_wander_against_integral():
    print("wander of random NRZ through a 20 kHz high-pass against the integral of its spectrum")
    amplitude, corner, ui = 0.3, 20e3, 500e-12
    spectrum = lambda f: amplitude ** 2 * ui * np.sinc(f * ui) ** 2 / (1 + (f / corner) ** 2)
    low = quad(spectrum, 0, 1e6)[0]
    grid = np.linspace(1e6, 4e10, 400001)
    total = 2 * (low + np.trapezoid(spectrum(grid), grid))
    assert jitter.baseline_wander_sigma(amplitude, corner, ui) == pytest.approx(np.sqrt(total), rel=0.02)
    with pytest.raises(ValueError):
        jitter.baseline_wander_sigma(amplitude, 0.0, ui)
