"""Eye width and height at the slicer input."""

from typing import NamedTuple

import numpy as np

from sicfwd.waves import WaveformError, check_waveform, sample

# A window with fewer transitions shows a wide eye that no data pattern has tested.
MIN_CROSSINGS = 8


class EyeWidth(NamedTuple):
    width: float
    centre: float
    crossings: int


class EyeHeight(NamedTuple):
    height: float
    top: float
    bottom: float
    samples: int


def check_window(t, ui, t_start, t_stop):
    if not (np.isfinite(ui) and ui > 0):
        raise WaveformError(f"unit interval must be positive, not {ui!r}")
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_start < t_stop):
        raise WaveformError(f"empty window {t_start!r} to {t_stop!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise WaveformError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the trace ({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    if t_stop - t_start < ui:
        raise WaveformError(f"window of {t_stop - t_start:.6g} s is shorter than one unit interval")


def crossings(t, v):
    """Times where v changes sign, interpolated linearly.

    A run of samples exactly at 0 V between opposite signs counts once, at its middle.
    A touch of 0 V without a change of sign is no crossing.
    """
    t, v = check_waveform(t, v)
    nonzero = np.nonzero(v != 0)[0]
    if nonzero.size < 2:
        return np.empty(0)
    before = nonzero[:-1]
    after = nonzero[1:]
    change = np.sign(v[before]) != np.sign(v[after])
    before = before[change]
    after = after[change]

    # interpolate, or take the middle of a run at 0 V
    adjacent = after == before + 1
    fraction = v[before] / (v[before] - v[after])
    interpolated = t[before] + fraction * (t[after] - t[before])
    middle = 0.5 * (t[before + 1] + t[after - 1])
    times = np.where(adjacent, interpolated, middle)
    return times


def eye_width(t, v, ui, t_start, t_stop, min_crossings=MIN_CROSSINGS):
    """Largest crossing-free phase interval, as a fraction of ui, and its centre phase.

    Crossings of 0 V inside [t_start, t_stop] are folded modulo ui from time 0, and the
    widest gap between neighbours (circularly) is taken; of equal gaps the first in
    phase wins. The centre is a phase in [0, ui), in seconds, as eye_height takes it.
    """
    t, v = check_waveform(t, v)
    check_window(t, ui, t_start, t_stop)
    found = crossings(t, v)
    found = found[(found >= t_start) & (found <= t_stop)]
    if found.size < min_crossings:
        raise WaveformError(
            f"{found.size} crossings of 0 V in the window, at least {min_crossings} needed"
        )

    # find the widest circular gap
    phases = np.sort(np.mod(found, ui))
    gaps = np.append(np.diff(phases), phases[0] + ui - phases[-1])
    widest = int(np.argmax(gaps))
    centre = float(np.mod(phases[widest] + gaps[widest] / 2, ui))
    return EyeWidth(float(gaps[widest] / ui), centre, int(found.size))


def sampling_times(ui, phase, t_start, t_stop):
    first = int(np.ceil((t_start - phase) / ui))
    last = int(np.floor((t_stop - phase) / ui))
    times = phase + ui * np.arange(first, last + 1)
    return times[(times >= t_start) & (times <= t_stop)]


def eye_height(t, v, ui, phase, t_start, t_stop):
    """Inner eye opening in volts at phase + k*ui for every k inside the window.

    The height is the lowest positive sample minus the highest negative one. Samples
    are grouped by sign alone, so an eye that closes shows up as errors in the bit
    comparison, not here. A sample exactly at 0 V gives a height of 0.
    """
    t, v = check_waveform(t, v)
    check_window(t, ui, t_start, t_stop)
    if not np.isfinite(phase):
        raise WaveformError(f"phase must be finite, not {phase!r}")
    values = np.atleast_1d(sample(t, v, sampling_times(ui, phase, t_start, t_stop)))

    # group samples by sign
    positive = values[values > 0]
    negative = values[values < 0]
    if positive.size == 0 or negative.size == 0:
        raise WaveformError(
            f"{positive.size} positive and {negative.size} negative samples at phase {phase:.6g} s, "
            "both levels are needed"
        )
    top = float(positive.min())
    bottom = float(negative.max())
    height = 0.0 if np.any(values == 0) else top - bottom
    return EyeHeight(height, top, bottom, int(values.size))


def eye_fold(t, v, ui, t_start, t_stop, points, origin=0.0):
    """Phase grid over one ui and one trace per whole UI inside the window.

    Trace k spans origin + k*ui to origin + (k+1)*ui.
    """
    t, v = check_waveform(t, v)
    check_window(t, ui, t_start, t_stop)
    if int(points) != points or points < 2:
        raise WaveformError(f"need at least 2 points per trace, not {points!r}")
    grid = np.linspace(0.0, ui, int(points))
    starts = sampling_times(ui, origin, t_start, t_stop - ui)
    if starts.size == 0:
        raise WaveformError("no whole unit interval inside the window")
    traces = np.array([sample(t, v, np.clip(start + grid, t_start, t_stop)) for start in starts])
    return grid, traces


def plot_eye(path, t, v, ui, t_start, t_stop, centre=None, title=None, points=200):
    """Write the folded eye as a small PNG, centred on centre when given."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    origin = 0.0 if centre is None else centre - ui / 2
    grid, traces = eye_fold(t, v, ui, t_start, t_stop, points, origin)
    figure = Figure(figsize=(4, 3), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(grid * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axhline(0.0, color="black", linewidth=0.5)
    if centre is not None:
        axes.axvline(ui / 2 * 1e12, color="tab:red", linewidth=0.8)
    axes.set_xlabel("phase (ps)")
    axes.set_ylabel("slicer input - vref (mV)")
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    return path
