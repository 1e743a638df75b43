"""Decision tables of the link model for the logic bench's channel."""

import json
import math
import pathlib

import numpy as np

FORMAT = "sicfwd-link-1"
REQUIRED = ("format", "ui_s", "dt_s", "t0_s", "pulse_v", "aggressor_pulse_v", "noise_rms_v",
            "offset_v", "trim_step_v", "clock_delay_s", "odd_offset_s")

PHASE_BINS = 500            # 1 ps bins over one UI, centred on the main cursor
RESIDUAL_BINS = 32          # decision offset after trim, 4 mV bins
RESIDUAL_STEP_V = 0.004
RESIDUAL_LOW_V = -0.064
JITTER_RMS_S = math.sqrt(2.0) * 3e-12   # data and clock random jitter, 3 ps rms each
PATTERNS = 2048
TRIM_LEVELS = 63
FULL_SCALE = 2**32 - 1


def load_link(path):
    """Read one link parameter file and check its keys and shapes."""
    text = pathlib.Path(path).read_text()
    try:
        link = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    missing = [key for key in REQUIRED if key not in link]
    if missing:
        raise ValueError(f"{path}: missing keys {missing}")
    if link["format"] != FORMAT:
        raise ValueError(f"{path}: format {link['format']!r}, expected {FORMAT!r}")
    if len(link["clock_delay_s"]) != 128:
        raise ValueError(f"{path}: clock_delay_s has {len(link['clock_delay_s'])} values, expected 128")
    pulse = np.asarray(link["pulse_v"], dtype=float)
    if pulse.ndim != 1 or pulse.size < 10 or not np.all(np.isfinite(pulse)):
        raise ValueError(f"{path}: pulse_v is not a finite waveform")
    if abs(link["ui_s"] - 5e-10) > 1e-15 or link["dt_s"] <= 0:
        raise ValueError(f"{path}: unexpected ui_s or dt_s")
    # A positive signed trim raises the slicer's threshold, and the inverting TIA makes the step negative
    if not link["trim_step_v"] < 0:
        raise ValueError(f"{path}: trim_step_v {link['trim_step_v']} is not negative")
    if not link["noise_rms_v"] > 0:
        raise ValueError(f"{path}: noise_rms_v {link['noise_rms_v']} is not positive")
    for index, aggressor in enumerate(link["aggressor_pulse_v"]):
        if len(aggressor) not in (0, pulse.size):
            raise ValueError(f"{path}: aggressor {index} has {len(aggressor)} samples, pulse has {pulse.size}")
    return link


def peak_time_s(link):
    """Time of the victim pulse's peak after its launching edge."""
    pulse = np.asarray(link["pulse_v"], dtype=float)
    return link["t0_s"] + link["dt_s"] * int(np.argmax(pulse))


def reference_time_s(link):
    """Middle of the main cursor's interval, between its crossings with both neighbours."""
    ui = link["ui_s"]
    phases = np.arange(-500, 501) * ui / 500
    weights = cursors(link["pulse_v"], link, phases, 1, 1, peak_time_s(link))
    previous, main, following = weights[:, 0], weights[:, 1], weights[:, 2]
    right = phases[(phases > 0) & (main < following)]
    left = phases[(phases < 0) & (main < previous)]
    if right.size == 0 or left.size == 0:
        raise ValueError("the pulse has no crossing with its neighbours within one UI")
    return peak_time_s(link) + 0.5 * (right.min() + left.max())


def cursors(waveform, link, phases_s, bits_before, bits_after, reference_s=None):
    """Weight of each bit (-bits_before..bits_after) at the reference time plus each phase."""
    waveform = np.asarray(waveform, dtype=float)
    ui, dt, t0 = link["ui_s"], link["dt_s"], link["t0_s"]
    if reference_s is None:
        reference_s = reference_time_s(link)
    offsets = np.arange(-bits_before, bits_after + 1)
    times = reference_s + phases_s[:, None] - offsets[None, :] * ui - t0
    index = np.rint(times / dt).astype(int)
    inside = (index >= 0) & (index < waveform.size)
    weights = np.zeros(index.shape)
    weights[inside] = waveform[index[inside]]
    return weights


def normal_cdf(x):
    from scipy.special import ndtr
    return ndtr(x)


def launch_pulses(link):
    """Pulse of a bit launched on the transmit clock's rising edge and on its falling edge."""
    odd = link.get("odd_pulse_v") or link["pulse_v"]
    if len(odd) != len(link["pulse_v"]):
        raise ValueError(f"odd_pulse_v has {len(odd)} samples, pulse_v has {len(link['pulse_v'])}")
    return link["pulse_v"], odd


def slicer_inputs(link, seed=1, parity=0):
    """Main cursor and ISI with crosstalk at every phase bin, over the random patterns.

    The slicer input is the sum over bits of (b - 0.5) times the pulse, plus each aggressor's
    own bits through its crosstalk pulse. A bit of even index is launched on the rising edge and
    an odd one on the falling edge, each with its own pulse, and parity is the decided bit's.
    Random data is drawn once for every phase.
    """
    rng = np.random.default_rng(seed)
    ui = link["ui_s"]
    phases = (np.arange(PHASE_BINS) - PHASE_BINS // 2) * ui / PHASE_BINS
    span = int(math.ceil(len(link["pulse_v"]) * link["dt_s"] / ui)) + 1

    # Bit k UI after the decided one takes the pulse of its own launch edge
    weights = [cursors(pulse, link, phases, span, span) for pulse in launch_pulses(link)]
    launch = (parity + np.arange(-span, span + 1)) % 2
    victim = np.where(launch[None, :] == 0, weights[0], weights[1])
    main = victim[:, span].copy()
    victim[:, span] = 0.0
    bits = rng.integers(0, 2, size=(victim.shape[1], PATTERNS)) - 0.5
    isi = victim @ bits
    for aggressor in link["aggressor_pulse_v"]:
        if len(aggressor):
            weights = cursors(aggressor, link, phases, span, span)
            isi += weights @ (rng.integers(0, 2, size=(weights.shape[1], PATTERNS)) - 0.5)
    return main, isi


def error_tables(link, seed=1, noise_rms_v=None, floor=0.0, residuals=None, inputs=None, parity=0):
    """Error probability of a one and of a zero against phase and residual offset.

    The residual offset and Gaussian noise are added to the slicer inputs, and random jitter
    is applied as a Gaussian average over phase. Pass inputs from slicer_inputs to reuse them.
    """
    ui = link["ui_s"]
    sigma = link["noise_rms_v"] if noise_rms_v is None else noise_rms_v
    main, isi = slicer_inputs(link, seed, parity) if inputs is None else inputs

    if residuals is None:
        residuals = RESIDUAL_LOW_V + RESIDUAL_STEP_V * np.arange(RESIDUAL_BINS)
    one = np.empty((PHASE_BINS, len(residuals)))
    zero = np.empty((PHASE_BINS, len(residuals)))
    for column, residual in enumerate(residuals):
        level_one = 0.5 * main[:, None] + isi + residual
        level_zero = -0.5 * main[:, None] + isi + residual
        one[:, column] = normal_cdf(-level_one / sigma).mean(axis=1)
        zero[:, column] = normal_cdf(level_zero / sigma).mean(axis=1)

    # Random jitter, as an average over neighbouring phases
    width = JITTER_RMS_S / (ui / PHASE_BINS)
    taps = np.arange(-int(5 * width), int(5 * width) + 1)
    kernel = np.exp(-0.5 * (taps / width) ** 2)
    kernel /= kernel.sum()
    for table in (one, zero):
        padded = np.pad(table, ((taps.size // 2, taps.size // 2), (0, 0)), mode="edge")
        for column in range(table.shape[1]):
            table[:, column] = np.convolve(padded[:, column], kernel, mode="valid")
    return np.maximum(one, floor), np.maximum(zero, floor)


def parity_tables(link, seed=1, noise_rms_v=None):
    """Error tables of a bit launched on the rising edge and of one launched on the falling edge."""
    even = error_tables(link, seed, noise_rms_v, parity=0)
    if not link.get("odd_pulse_v"):
        return [even, even]
    return [even, error_tables(link, seed, noise_rms_v, parity=1)]


def one_probabilities(offset_v, step_v, noise_rms_v):
    """Probability that a slicer with its input on the offset loop's mean decides one, per signed trim."""
    levels = np.arange(-31, 32)
    return normal_cdf((offset_v - levels * step_v) / noise_rms_v)



def best_error(link, noise_rms_v, inputs=None):
    """Lowest error probability over phase at zero residual offset, of the worse launch edge."""
    inputs = inputs or [slicer_inputs(link, parity=parity) for parity in (0, 1)]
    errors = []
    for parity_inputs in inputs:
        one, zero = error_tables(link, noise_rms_v=noise_rms_v, residuals=[0.0], inputs=parity_inputs)
        errors.append(0.5 * (one[:, 0] + zero[:, 0]))
    return float(np.min(np.max(errors, axis=0)))


def noise_for_error(link, target):
    """Noise that closes the eye to a best error probability of target."""
    inputs = [slicer_inputs(link, parity=parity) for parity in (0, 1)]
    low, high = 1e-4, 0.5
    for _ in range(24):
        middle = math.sqrt(low * high)
        if best_error(link, middle, inputs) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def threshold(probability):
    return np.clip(np.rint(np.asarray(probability) * FULL_SCALE), 0, FULL_SCALE).astype(np.uint64)


def write_lane(folder, index, link, lane, tables):
    """Write one channel's configuration and table files for the SystemVerilog channel."""
    folder = pathlib.Path(folder)
    step_uv = int(round(link["trim_step_v"] * 1e6))
    # With cal_en high the slicer sees the offset loop's filtered mean, not the data noise
    noise = link["noise_rms_v"]
    offset_even = lane.get("offset_even_v", link["offset_v"])
    offset_odd = lane.get("offset_odd_v", link["offset_v"])
    words = [
        1 if lane.get("enabled", True) else 0,
        int(round(lane.get("latency_words", 2) * 4000 + 300)),
        int(lane.get("start_decision", 0)),
        int(round(reference_time_s(link) * 1e12)),
        int(round(link["odd_offset_s"] * 1e12)),
        int(round(offset_even * 1e6)),
        int(round(offset_odd * 1e6)),
        step_uv,
        int(lane.get("seed", 1 + index)),
        int(round(lane.get("skew_ps", 0))),
    ]
    words += [int(round((value + lane.get("delay_shift_s", 0.0)) * 1e12)) for value in link["clock_delay_s"]]
    words += list(threshold(one_probabilities(offset_even, link["trim_step_v"], noise)))
    words += list(threshold(one_probabilities(offset_odd, link["trim_step_v"], noise)))
    (folder / f"channel_{index}.mem").write_text("".join(f"{int(w) & 0xffffffff:08x}\n" for w in words))

    table_name = f"table_{index}.mem"
    (folder / table_name).unlink(missing_ok=True)
    (folder / table_name).symlink_to(tables)


def write_table(path, tables):
    """Flatten [launch edge][bit][phase][residual] thresholds, the rising edge and a zero first."""
    if len(tables) != 2:
        raise ValueError(f"{len(tables)} tables, expected one for each launch edge")
    values = np.concatenate([threshold(table).ravel() for one, zero in tables for table in (zero, one)])
    pathlib.Path(path).write_text("".join(f"{int(v):08x}\n" for v in values))


def code_errors(link, tables, lane, words=256):
    """Probability that a deskew code shows an error over a count of words, per code."""
    column = int(round(-RESIDUAL_LOW_V / RESIDUAL_STEP_V))
    errors = [0.5 * (one[:, column] + zero[:, column]) for one, zero in tables]
    reference = reference_time_s(link) * 1e12 + lane.get("skew_ps", 0)
    result = []
    for code in range(128):
        delay = (link["clock_delay_s"][code] + lane.get("delay_shift_s", 0.0)) * 1e12
        passing = 1.0
        for extra in (0.0, 500.0 + link["odd_offset_s"] * 1e12):
            relative = round(delay + extra - reference)
            phase = int((relative + 250) % 500)
            launch = ((relative + 250) // 500) % 2
            passing *= (1.0 - errors[launch][phase]) ** (8 * words)
        result.append(1.0 - passing)
    return np.array(result)


def windows_of(failing):
    """Error-free runs of at least 4 codes with failing codes on both sides, as (start, width)."""
    windows = []
    start = None
    for code, fail in enumerate(failing):
        if fail:
            if start is not None and code - start >= 4:
                windows.append((start, code - start))
            start = code + 1
    return windows


def expected_window(failing):
    """Window the deskew search should keep from pass or fail per code: (centre, width) or None."""
    windows = windows_of(failing)
    if not windows:
        return None
    widest = max(width for _, width in windows)
    start, width = next((s, w) for s, w in windows if w >= widest - 1)
    return start + (width - 1) // 2, width
