"""Energy per bit from supply currents."""

from typing import NamedTuple

import numpy as np

from sicfwd.waves import WaveformError, check_waveform, sample


class EnergyPerBit(NamedTuple):
    total: float
    breakdown: dict
    bits: float


def window_integral(t, y, t_start, t_stop):
    """Integral of the piecewise-linear trace y over [t_start, t_stop]."""
    t, y = check_waveform(t, y)
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_start < t_stop):
        raise WaveformError(f"empty window {t_start!r} to {t_stop!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise WaveformError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the data ({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    inside = (t > t_start) & (t < t_stop)
    if np.count_nonzero((t >= t_start) & (t <= t_stop)) < 2:
        raise WaveformError(f"fewer than 2 samples between {t_start:.6g} and {t_stop:.6g} s")
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([sample(t, y, t_start)], y[inside], [sample(t, y, t_stop)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def energy_per_bit(supplies, t_start, t_stop, bit_rate):
    """Energy per bit in joules, summed over weighted supplies, with the share of each.

    supplies holds (name, time, current, volts, weight), the current being ngspice's
    branch current of the supply's voltage source, which is negative while the source
    delivers power. A supply that delivers no net energy in the window raises, because
    its sign or its wiring is wrong.
    """
    if not (np.isfinite(bit_rate) and bit_rate > 0):
        raise WaveformError(f"bit rate must be positive, not {bit_rate!r}")
    supplies = list(supplies)
    if not supplies:
        raise WaveformError("no supplies given")
    names = [supply[0] for supply in supplies]
    if len(set(names)) != len(names):
        raise WaveformError(f"supply names repeat: {names}")
    bits = bit_rate * (t_stop - t_start)

    breakdown = {}
    for supply in supplies:
        if len(supply) != 5:
            raise WaveformError(f"supply {supply[0]!r}: need (name, time, current, volts, weight)")
        name, time, current, volts, weight = supply
        if not (np.isscalar(volts) and np.isfinite(volts) and volts > 0):
            raise WaveformError(f"supply {name!r}: volts must be a positive number, not {volts!r}")
        if not (np.isscalar(weight) and np.isfinite(weight) and weight > 0):
            raise WaveformError(f"supply {name!r}: weight must be a positive number, not {weight!r}")

        # integrate delivered power
        time, current = check_waveform(time, current, f"supply {name!r}")
        delivered = -volts * window_integral(time, current, t_start, t_stop)
        if delivered <= 0:
            average = delivered / (t_stop - t_start)
            raise WaveformError(
                f"supply {name!r} delivers {average:.6g} W on average; check the sign of its current "
                "and its wiring"
            )
        breakdown[name] = weight * delivered / bits

    return EnergyPerBit(float(sum(breakdown.values())), breakdown, float(bits))

