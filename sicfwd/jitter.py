"""Random jitter, Q and the bathtub."""

import numpy as np
from scipy.special import erfc, erfcinv


def q_from_ber(ber):
    """Q of a Gaussian tail at a bit error ratio, BER = erfc(Q / sqrt 2) / 2.

    The one-sided Gaussian tail of the dual-Dirac model (M. P. Li, "Jitter, Noise, and Signal
    Integrity at High-Speed", on random jitter and BER).
    """
    ber = np.asarray(ber, dtype=float)
    if np.any(~np.isfinite(ber)) or np.any(ber <= 0) or np.any(ber >= 0.5):
        raise ValueError(f"bit error ratio must lie in (0, 0.5), not {ber!r}")
    return np.sqrt(2.0) * erfcinv(2.0 * ber)


def ber_from_q(q):
    """Gaussian tail beyond q standard deviations, erfc(Q / sqrt 2) / 2."""
    return 0.5 * erfc(np.asarray(q, dtype=float) / np.sqrt(2.0))


def rss(*sigmas):
    """Root sum of squares of independent Gaussian terms."""
    values = np.asarray(sigmas, dtype=float)
    if np.any(~np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"standard deviations must be finite and non-negative, not {sigmas!r}")
    return float(np.sqrt(np.sum(values ** 2)))


def noise_to_time(sigma_v, slope_v_per_s):
    """Voltage noise seen as timing jitter at an edge, sigma_t = sigma_v / |dV/dt|."""
    if slope_v_per_s == 0 or not np.isfinite(slope_v_per_s):
        raise ValueError("an edge needs a finite, non-zero slope")
    return sigma_v / abs(slope_v_per_s)


def bathtub(phase, early_edge, late_edge, sigma, late_sigma=None):
    """BER against sampling phase from two Gaussian edges, the dual-Dirac bathtub.

    early_edge and late_edge are the deterministic eye edges (peak-distortion and bounded
    terms), sigma the rms of the random terms (late_sigma on the late side, when it differs).
    Each side's tail is counted in full, that is with a transition density of one.
    """
    late_sigma = sigma if late_sigma is None else late_sigma
    if sigma <= 0 or late_sigma <= 0:
        raise ValueError("sigma must be positive")
    phase = np.asarray(phase, dtype=float)
    return ber_from_q((phase - early_edge) / sigma) + ber_from_q((late_edge - phase) / late_sigma)


def baseline_wander_sigma(amplitude_v, corner_hz, ui_s):
    """rms wander of random NRZ of +/-A through a first-order high-pass of corner fc.

    The loop removes a low-passed copy of the signal, so the wander is the random NRZ spectrum
    A^2 T sinc^2(f T) through that low pass: sigma^2 = integral of A^2 T sinc^2(f T) / (1 + (f/fc)^2) df,
    which is A^2 T pi fc while fc << 1/T (B. Razavi, "Design of Integrated Circuits for Optical
    Communications", on baseline wander of AC-coupled random data).
    """
    if amplitude_v < 0 or corner_hz <= 0 or ui_s <= 0:
        raise ValueError("amplitude, corner and UI must be positive")
    return amplitude_v * np.sqrt(np.pi * corner_hz * ui_s)
