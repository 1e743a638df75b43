"""Peak-distortion eye from pulse responses."""

from typing import NamedTuple

import numpy as np


class PulseError(ValueError):
    pass


class Envelope(NamedTuple):
    """Worst-case level of a transmitted 1 at each sample of the main cursor's pulse.

    By symmetry of the (b - 1/2) weighting the worst transmitted 0 is -low_one.
    """
    low_one: np.ndarray
    dt: float
    t0: float


class EyeOpening(NamedTuple):
    width: float
    early: float
    late: float
    centre: float


def check_pulse(pulse, name="pulse"):
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2:
        raise PulseError(f"{name}: needs at least two samples")
    if not np.all(np.isfinite(pulse)):
        raise PulseError(f"{name}: non-finite sample")
    if np.max(pulse) <= 0:
        raise PulseError(f"{name}: no positive main cursor")
    return pulse


def samples_per_ui(ui, dt):
    count = ui / dt
    if not (np.isfinite(count) and count >= 2 and abs(count - round(count)) < 1e-6):
        raise PulseError(f"a unit interval of {ui!r} s is not a whole number of {dt!r} s samples")
    return int(round(count))


def shifted(pulse, shift):
    """pulse[i - shift] on the pulse's own index range, zero outside the simulated span."""
    out = np.zeros_like(pulse)
    if shift >= 0:
        out[shift:] = pulse[:pulse.size - shift] if shift < pulse.size else 0.0
    else:
        out[:shift] = pulse[-shift:]
    return out


def intersymbol_sum(pulses, parity, m):
    """Sum over every other bit of |h|, the worst-case ISI of peak-distortion analysis.

    pulses holds the response of a bit launched on the rising edge (even bits) and on the
    falling edge (odd bits). A neighbour launched j UI after the main bit adds its pulse
    at index i - j*m.
    """
    main = pulses[parity]
    span = main.size // m + 2
    total = np.zeros_like(main)
    for j in range(-span, span + 1):
        if j == 0:
            continue
        neighbour = pulses[(parity + j) % 2]
        total += np.abs(shifted(neighbour, j * m))
    return total


def crosstalk_peak(aggressor, m):
    """Largest sum of |g| over one UI grid, the aggressor at its worst phase and pattern."""
    aggressor = np.asarray(aggressor, dtype=float)
    if aggressor.size == 0:
        return 0.0
    if not np.all(np.isfinite(aggressor)):
        raise PulseError("aggressor pulse: non-finite sample")
    padded = np.concatenate([aggressor, np.zeros((-aggressor.size) % m)])
    return float(np.max(np.sum(np.abs(padded.reshape(-1, m)), axis=0)))


def crosstalk_sum(aggressor, m, length):
    """Sum of |g| over the UI grid at each sample, the aggressor's bits on the victim's grid."""
    aggressor = np.asarray(aggressor, dtype=float)
    if aggressor.size == 0:
        return np.zeros(length)
    if not np.all(np.isfinite(aggressor)):
        raise PulseError("aggressor pulse: non-finite sample")
    padded = np.concatenate([aggressor, np.zeros((-aggressor.size) % m)])
    folded = np.sum(np.abs(padded.reshape(-1, m)), axis=0)
    return folded[np.arange(length) % m]


def worst_envelope(pulses, aggressors, dt, ui, t0, parity=0, any_phase=False):
    """Lowest slicer input for a transmitted 1, every other bit and aggressor at its worst.

    Peak-distortion analysis (Casper et al., "An Accurate and Efficient Analysis Method for
    Multi-Gb/s Chip-to-Chip Signaling Schemes"): the level is (h0 - sum |h_k| - crosstalk) / 2,
    from the bits weighted b - 1/2 as in the decision rule. The aggressors' bits lie on the victim's grid
    with their worst pattern; any_phase also takes each at its worst phase.
    """
    pulses = [check_pulse(p, f"pulse {index}") for index, p in enumerate(pulses)]
    if len(pulses) == 1:
        pulses = pulses * 2
    if len(pulses) != 2 or pulses[0].size != pulses[1].size:
        raise PulseError("need one pulse, or an even and an odd pulse of equal length")
    m = samples_per_ui(ui, dt)
    isi = intersymbol_sum(pulses, parity, m)
    if any_phase:
        crosstalk = sum(crosstalk_peak(g, m) for g in aggressors)
    else:
        crosstalk = sum(crosstalk_sum(g, m, isi.size) for g in aggressors)
    low_one = 0.5 * (pulses[parity] - isi - crosstalk)
    return Envelope(low_one, dt, t0)


def eye_opening(envelope, threshold=0.0, around=None):
    """Eye at a threshold: the run of samples with low_one above |threshold|, edges interpolated.

    The run is the one holding the sample nearest `around` (a time after the launch), else the
    one holding the envelope's peak. Times are after the launching edge.
    """
    level = envelope.low_one - abs(threshold)
    dt, t0 = envelope.dt, envelope.t0
    if around is None:
        start = int(np.argmax(level))
    else:
        start = int(np.clip(round((around - t0) / dt), 0, level.size - 1))
    if level[start] <= 0:
        return EyeOpening(0.0, t0 + start * dt, t0 + start * dt, t0 + start * dt)
    left = start
    while left > 0 and level[left - 1] > 0:
        left -= 1
    right = start
    while right < level.size - 1 and level[right + 1] > 0:
        right += 1
    if left == 0 or right == level.size - 1:
        raise PulseError("the eye reaches the end of the simulated pulse")
    early = t0 + dt * (left - level[left] / (level[left] - level[left - 1]))
    late = t0 + dt * (right + level[right] / (level[right] - level[right + 1]))
    return EyeOpening(late - early, early, late, 0.5 * (early + late))


def eye_height(envelope, time):
    """Worst-case eye height at a sampling time, low_one minus the worst 0."""
    index = (time - envelope.t0) / envelope.dt
    if not 0 <= index <= envelope.low_one.size - 1:
        raise PulseError(f"sampling time {time!r} s outside the pulse")
    low = float(np.interp(index, np.arange(envelope.low_one.size), envelope.low_one))
    return 2 * low


def edge_slope(envelope, time):
    """Slope of the worst-case level at a time, in volts per second."""
    gradient = np.gradient(envelope.low_one, envelope.dt)
    index = (time - envelope.t0) / envelope.dt
    return float(np.interp(index, np.arange(gradient.size), gradient))
