"""Waveform file and sampling tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from sicfwd.waves import WaveformError, bits_at, read_wrdata, sample

CASES = Path(__file__).parent / "cases"
RC = CASES / "wrdata_rc.txt"


def rewrite(tmp_path, edit):
    lines = RC.read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_reads_ngspice_columns():
    print("wrdata from ngspice: column order, i(v1) = -(v(a) - v(b)) / 1k and v(b) at 1 ns = 1/e")
    data = read_wrdata(RC, ["v(b)", "i(v1)", "V(A)"])
    assert set(data) == {"time", "v(b)", "i(v1)", "V(A)"}
    assert data["time"].size == 33
    assert data["time"][0] == 0.0
    assert data["V(A)"][2] == pytest.approx(4e-4, rel=1e-9)
    assert np.allclose(data["i(v1)"], -(data["V(A)"] - data["v(b)"]) / 1e3, rtol=1e-6, atol=1e-15)
    assert sample(data["time"], data["v(b)"], 1e-9) == pytest.approx(math.exp(-1), rel=2e-3)


def test_missing_file_raises(tmp_path):
    print("a missing file raises")
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_missing_column_raises():
    print("a column not in the file raises")
    with pytest.raises(WaveformError, match="no column"):
        read_wrdata(RC, ["v(a)", "v(c)"])
    with pytest.raises(WaveformError, match="no vector"):
        read_wrdata(RC, [])


def test_garbled_line_raises(tmp_path):
    print("a non-numeric field, a short line and a NaN each raise with the line number")
    garbled = rewrite(tmp_path, lambda lines: lines[:5] + [lines[5].replace("e-12", "e-1x", 1)] + lines[6:])
    with pytest.raises(WaveformError, match=":6: not a number"):
        read_wrdata(garbled, ["v(a)"])
    short = rewrite(tmp_path, lambda lines: lines[:7] + [" ".join(lines[7].split()[:3])] + lines[8:])
    with pytest.raises(WaveformError, match=":8: 3 fields"):
        read_wrdata(short, ["v(a)"])
    nan = rewrite(tmp_path, lambda lines: lines[:9] + [lines[9].split()[0] + " nan 0 0"] + lines[10:])
    with pytest.raises(WaveformError, match="non-finite"):
        read_wrdata(nan, ["v(a)"])


def test_time_order_raises(tmp_path):
    print("swapped rows and a repeated time raise")
    swapped = rewrite(tmp_path, lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:])
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(swapped, ["v(a)"])
    repeated = rewrite(tmp_path, lambda lines: lines[:10] + [lines[10], lines[10]] + lines[11:])
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(repeated, ["v(a)"])


def test_too_few_rows_and_wrong_layout_raise(tmp_path):
    print("one data row, no header and the pairs layout each raise")
    with pytest.raises(WaveformError, match="1 data rows"):
        read_wrdata(rewrite(tmp_path, lambda lines: lines[:2]), ["v(a)"])
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(rewrite(tmp_path, lambda lines: []), ["v(a)"])
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(rewrite(tmp_path, lambda lines: lines[1:]), ["v(a)"])
    pairs = ["time v(a) time v(b)"] + ["0 0 0 0", "1e-12 1 1e-12 2"]
    with pytest.raises(WaveformError, match="wr_singlescale"):
        read_wrdata(rewrite(tmp_path, lambda lines: pairs), ["v(a)"])


def test_sample_interpolates_inside_only():
    print("sample: linear between points, exact at the ends, raises outside on either side")
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert sample(t, v, 0.25e-9) == pytest.approx(0.25)
    assert sample(t, v, 1.5e-9) == pytest.approx(0.0, abs=1e-12)
    assert np.allclose(sample(t, v, [0.0, 2e-9]), [0.0, -1.0])
    with pytest.raises(WaveformError, match="outside"):
        sample(t, v, -1e-12)
    with pytest.raises(WaveformError, match="outside"):
        sample(t, v, [1e-9, 2.001e-9])
    with pytest.raises(WaveformError):
        sample(t, v[:2], 0.5e-9)


def test_bits_at_threshold():
    print("bits_at: 1 above the threshold, 0 below, raises exactly on it")
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert list(bits_at(t, v, [0.4e-9, 0.6e-9, 1.5e-9, 2.7e-9], 0.9)) == [0, 1, 1, 0]
    assert bits_at(t, v, 0.6e-9, 0.9) == 1
    with pytest.raises(WaveformError, match="threshold"):
        bits_at(t, v, [0.1e-9, 0.5e-9], 0.9)
