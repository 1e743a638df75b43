"""Tests of the logic bench's link tables and of the training entry's parsers."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import link_tables  # noqa: E402
from sicfwd import train  # noqa: E402

UI = 5e-10


def rectangle_link(amplitude=0.02, noise=0.005, offset=0.0):
    """A pulse one UI wide with no ISI, starting 200 ps after t0."""
    dt = 1e-12
    pulse = np.zeros(1500)
    pulse[200:700] = amplitude
    return {"format": "sicfwd-link-1", "ui_s": UI, "dt_s": dt, "t0_s": 1e-10,
            "pulse_v": list(pulse), "aggressor_pulse_v": [[], []], "noise_rms_v": noise,
            "offset_v": offset, "trim_step_v": -0.003, "clock_delay_s": [1e-9] * 128,
            "odd_offset_s": 0.0}


def test_reference_is_pulse_middle():
    print("reference time of a rectangle pulse")
    link = rectangle_link()
    assert link_tables.reference_time_s(link) == pytest.approx(1e-10 + 450e-12, abs=2e-12)


def test_cursors_of_rectangle():
    print("main cursor and neighbours at the middle of the pulse")
    link = rectangle_link()
    weights = link_tables.cursors(link["pulse_v"], link, np.array([0.0]), 1, 1)
    assert weights[0].tolist() == pytest.approx([0.0, 0.02, 0.0])


def test_error_at_centre_known_answer():
    print("error probability at the centre is Q(A / 2 / sigma)")
    one, zero = link_tables.error_tables(rectangle_link(), residuals=[0.0])
    centre = link_tables.PHASE_BINS // 2
    expected = 0.5 * math.erfc(2.0 / math.sqrt(2.0))
    assert one[centre, 0] == pytest.approx(expected, rel=0.05)
    assert zero[centre, 0] == pytest.approx(expected, rel=0.05)
    assert one[0, 0] > 0.2


def test_launch_edge_tables_known_answer():
    print("each launch edge's table takes its own pulse, for the decided bit and its neighbours")
    link = rectangle_link()
    link["odd_pulse_v"] = list(0.5 * np.asarray(link["pulse_v"]))
    rising, falling = link_tables.parity_tables(link)
    centre = link_tables.PHASE_BINS // 2
    column = int(round(-link_tables.RESIDUAL_LOW_V / link_tables.RESIDUAL_STEP_V))
    assert rising[0][centre, column] == pytest.approx(0.5 * math.erfc(2.0 / math.sqrt(2.0)), rel=0.05)
    assert falling[0][centre, column] == pytest.approx(0.5 * math.erfc(1.0 / math.sqrt(2.0)), rel=0.05)

    # A falling-edge pulse two UI long reaches the next bit's decision, a rising-edge one does not
    link["odd_pulse_v"] = [0.0] * 200 + [0.01] * 1000 + [0.0] * 300
    for parity, (main_v, isi_v) in enumerate([(0.02, 0.005), (0.01, 0.0)]):
        main, isi = link_tables.slicer_inputs(link, parity=parity)
        print(f"launch edge {parity}: main {main[centre]:.3f} V, ISI up to {np.max(np.abs(isi[centre])):.4f} V")
        assert main[centre] == pytest.approx(main_v)
        assert np.max(np.abs(isi[centre])) == pytest.approx(isi_v)


def test_launch_edge_tables_without_odd_pulse():
    print("a link with one pulse gives the same table for both edges, and a short odd pulse fails")
    rising, falling = link_tables.parity_tables(rectangle_link())
    assert np.array_equal(rising[0], falling[0]) and np.array_equal(rising[1], falling[1])
    link = rectangle_link()
    link["odd_pulse_v"] = link["pulse_v"][:-1]
    with pytest.raises(ValueError):
        link_tables.slicer_inputs(link, parity=1)
    with pytest.raises(ValueError):
        link_tables.write_table("unused.mem", [rising])


def test_residual_sign():
    print("a positive residual decides one more often")
    one, zero = link_tables.error_tables(rectangle_link(), residuals=[0.004, -0.004])
    centre = link_tables.PHASE_BINS // 2
    assert one[centre, 0] < zero[centre, 0]
    assert one[centre, 1] > zero[centre, 1]


def test_trim_direction():
    print("a positive trim raises the slicer's threshold, so the received bit decides one more often")
    probabilities = link_tables.one_probabilities(-0.010, -0.003, 0.001)
    assert probabilities[31] < 0.01
    assert probabilities[31 + 5] > 0.99
    assert probabilities[31 + 3] < 0.5
    assert probabilities[31 + 4] > 0.5


@pytest.mark.parametrize("pattern,expected", [
    ("xx....xx......xx", (10, 6)),
    ("xx......xx....xx", (4, 6)),
    ("xx.....xx......xx", (4, 5)),
    ("xx......xx.....xx", (4, 6)),
    ("....xx.....xx", (8, 5)),
    ("xx...xx..xx", None),
])
def test_expected_window(pattern, expected):
    print(f"window rule on {pattern}")
    failing = [c == "x" for c in pattern]
    assert link_tables.expected_window(failing) == expected


def test_load_link_rejects(tmp_path):
    print("missing key, wrong format and garbled files fail")
    link = rectangle_link()
    bad = dict(link)
    del bad["pulse_v"]
    (tmp_path / "missing.json").write_text(json.dumps(bad))
    with pytest.raises(ValueError):
        link_tables.load_link(tmp_path / "missing.json")
    bad = dict(link, format="nokit-link-9")
    (tmp_path / "format.json").write_text(json.dumps(bad))
    with pytest.raises(ValueError):
        link_tables.load_link(tmp_path / "format.json")
    (tmp_path / "garbled.json").write_text('{"format": "sicfwd-link-1", "ui_s": ')
    with pytest.raises(ValueError):
        link_tables.load_link(tmp_path / "garbled.json")
    bad = dict(link, trim_step_v=0.003)
    (tmp_path / "sign.json").write_text(json.dumps(bad))
    with pytest.raises(ValueError):
        link_tables.load_link(tmp_path / "sign.json")
    bad = dict(link, clock_delay_s=[1e-9] * 127)
    (tmp_path / "short.json").write_text(json.dumps(bad))
    with pytest.raises(ValueError):
        link_tables.load_link(tmp_path / "short.json")


def test_train_parsers():
    print("training output parsers")
    text = "\n".join(f"result {key} {value}" for value, key in enumerate(train.RESULT_KEYS))
    assert train.parse_results(text)["trim_odd"] == 4
    with pytest.raises(ValueError):
        train.parse_results(text.replace("result width", "result widht"))
    with pytest.raises(ValueError):
        train.parse_results(text + "\nresult deskew 3")
    trace = "\n".join(f"{code} {code % 3}" for code in range(128))
    assert train.parse_trace(trace)[5] == 2
    with pytest.raises(ValueError):
        train.parse_trace(trace.replace("7 1", "7 x 1"))
    with pytest.raises(ValueError):
        train.parse_trace("\n".join(trace.splitlines()[:-1]))


def test_train_steps():
    print("time in each training step")
    text = "result state 8\nstate 1 cycle 0\nstate 2 cycle 40\nstate 3 cycle 1040\nstate 8 cycle 1100\n"
    steps = train.parse_steps(text)
    assert steps == [("link-up", 0, 40), ("acquire", 40, 1000), ("trim", 1040, 60)]
    with pytest.raises(ValueError):
        train.parse_steps("result state 8\n")
    with pytest.raises(ValueError):
        train.parse_steps("state 2 cycle 500\nstate 3 cycle 100\n")
    with pytest.raises(ValueError):
        train.parse_steps("state 12 cycle 0\nstate 8 cycle 10\n")
