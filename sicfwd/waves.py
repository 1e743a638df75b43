"""Waveform files and sampling."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def check_waveform(t, v, name="waveform"):
    """Return t and v as float arrays, or raise unless they form one finite trace in time order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError(f"{name}: time and values must be one-dimensional")
    if t.size != v.size:
        raise WaveformError(f"{name}: {t.size} time points but {v.size} values")
    if t.size < 2:
        raise WaveformError(f"{name}: {t.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError(f"{name}: non-finite time or value")
    steps = np.diff(t)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise WaveformError(f"{name}: time does not increase after sample {where} (t = {t[where]:.6g} s)")
    return t, v


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The first line holds the names (time first), each further line one time point.
    Returns a dict with 'time' and every requested name; names match without regard to case.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise WaveformError(f"{path}: no vector names requested")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # match the header
    header = [field.lower() for field in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: first line is not a header starting with 'time' (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated column names {header} (set wr_singlescale)")
    columns = {}
    for name in names:
        key = name.strip().lower()
        if key not in header:
            raise WaveformError(f"{path}: no column {name!r}; columns are {', '.join(header)}")
        columns[name] = header.index(key)

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise WaveformError(f"{path}:{number}: not a number ({exc})") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 needed")
    table = np.array(rows)

    time = table[:, 0]
    result = {"time": time}
    for name, index in columns.items():
        check_waveform(time, table[:, index], f"{path} {name}")
        result[name] = table[:, index]
    return result


def sample(t, v, times):
    """Linear interpolation of v at times, which must lie inside the trace."""
    t, v = check_waveform(t, v)
    scalar = np.ndim(times) == 0
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not np.all(np.isfinite(times)):
        raise WaveformError("sample times must be finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveformError(
            f"sample times {times.min():.6g} to {times.max():.6g} s lie outside the trace "
            f"({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    values = np.interp(times, t, v)
    return float(values[0]) if scalar else values


def bits_at(t, v, times, threshold):
    """Logic values (0 or 1) of v at times against threshold.

    A sample exactly on the threshold raises, because no logic value can be given to it.
    """
    values = np.atleast_1d(sample(t, v, times))
    if np.any(values == threshold):
        where = int(np.argmax(values == threshold))
        raise WaveformError(f"sample {where} sits exactly on the threshold {threshold:.6g}")
    bits = (values > threshold).astype(int)
    return int(bits[0]) if np.ndim(times) == 0 else bits
