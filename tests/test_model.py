"""Link-parameter file, model waveform and clock table."""

import json

import numpy as np
import pytest

from sicfwd import eye, model, pda, prbs, pulse

DT = 1e-12
UI = 500e-12
M = 500


def small_link(odd_scale=1.0, aggressors=()):
    index = np.arange(3000)
    shape = np.clip(0.4 * (1 - np.abs(index - 800) / M), 0, None)
    shape[1300:1800] += 0.02
    return model.Link(
        corner="tt", route="long", source="test", ui=UI, dt=DT, t0=0.0,
        pulse=shape, odd_pulse=shape * odd_scale, aggressors=list(aggressors), noise_rms=1e-3,
        offset=2e-3, trim_step=3e-3, clock_delay=700e-12 + np.arange(128) * 10e-12, odd_offset=5e-12,
        odd_offset_by_code=np.full(128, 5e-12), supply_delay=np.full(128, 2e-12),
    )


def test_round_trip(tmp_path):
    print("link file written and read back keeps every figure")
    link = small_link()
    path = tmp_path / "link.json"
    path.write_text(json.dumps(model.to_dict(link, "test")))
    back = model.load(path)
    assert back.ui == UI and back.dt == DT
    assert np.allclose(back.pulse, link.pulse, rtol=1e-5, atol=1e-12)
    assert np.allclose(back.clock_delay, link.clock_delay)
    assert back.odd_offset_at(3) == pytest.approx(5e-12)
    assert back.aggressors == []


@pytest.mark.parametrize("change", [
    lambda t: t.update(format="nokit-link-9"),
    lambda t: t.pop("pulse_v"),
    lambda t: t.update(pulse_v=[]),
    lambda t: t.update(pulse_v=["x", 1]),
    lambda t: t.update(clock_delay_s=[0.0] * 127),
    lambda t: t.update(noise_rms_v="small"),
    lambda t: t.update(noise_rms_v=float("nan")),
    lambda t: t.update(dt_s=0.7e-12),
    lambda t: t.update(aggressor_pulse_v=[[0.1, 0.2]]),
    lambda t: t.update(aggressor_pulse_v="none"),
    lambda t: t.update(aggressor_pulse_v=[[0.01] * 3000]) or t.pop("aggressor_pad_delay_s"),
])
def test_bad_link_file_fails(tmp_path, change):
    table = model.to_dict(small_link(), "test")
    change(table)
    path = tmp_path / "link.json"
    path.write_text(json.dumps(table))
    with pytest.raises(model.LinkError):
        model.load(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "link.json"
    path.write_text('{"format": "sicfwd-link-1", "pulse_v": [0.1, ')
    with pytest.raises(model.LinkError):
        model.load(path)
    with pytest.raises(model.LinkError):
        model.load(tmp_path / "absent.json")
    path.write_text("[1, 2]")
    with pytest.raises(model.LinkError):
        model.load(path)


def test_single_one_gives_the_pulse():
    print("one 1 among 0s: the waveform is that bit's pulse minus half of every bit's pulse")
    link = small_link()
    bits = [0] * 10
    bits[4] = 1
    t, v = model.slicer_waveform(link, bits)
    expected = np.zeros_like(v)
    for n in range(10):
        start = n * M
        weight = 0.5 if n == 4 else -0.5
        expected[start:start + link.pulse.size] += weight * link.pulse
    assert np.allclose(v, expected)
    assert t[1] - t[0] == pytest.approx(DT)


@pytest.mark.parametrize("odd_scale", [0.5, 2.0])
def test_odd_bits_use_the_odd_pulse(odd_scale):
    link = small_link(odd_scale=odd_scale)
    _, v_even = model.slicer_waveform(link, [1, 0, 0, 0])
    _, v_odd = model.slicer_waveform(link, [0, 1, 0, 0])
    _, v_zero = model.slicer_waveform(link, [0, 0, 0, 0])
    peak_even = np.max(v_even - v_zero)
    peak_odd = np.max(v_odd - v_zero)
    assert peak_odd / peak_even == pytest.approx(odd_scale, rel=1e-6)


def test_aggressor_delay_shifts_its_term():
    aggressor = np.zeros(3000)
    aggressor[900] = 0.05
    link = small_link(aggressors=[aggressor])
    bits = [0] * 6
    quiet = [0] * 6
    loud = [0, 1, 0, 0, 0, 0]
    _, base = model.slicer_waveform(link, bits, [quiet], aggressor_delay=40e-12)
    _, moved = model.slicer_waveform(link, bits, [loud], aggressor_delay=40e-12)
    difference = moved - base
    assert int(np.argmax(difference)) == M + 40 + 900
    assert np.max(difference) == pytest.approx(0.05)

    # the launch-to-pad delay moves the aggressor back by the same amount
    link.aggressor_pad_delay = 15e-12
    _, base = model.slicer_waveform(link, bits, [quiet], aggressor_delay=40e-12)
    _, moved = model.slicer_waveform(link, bits, [loud], aggressor_delay=40e-12)
    assert int(np.argmax(moved - base)) == M + 25 + 900
    with pytest.raises(model.LinkError):
        model.slicer_waveform(link, bits, [])
    with pytest.raises(model.LinkError):
        model.slicer_waveform(link, [0, 2, 1])


def test_waveform_eye_lies_inside_peak_distortion():
    print("PRBS7 through the model: its eye is no narrower than the peak-distortion eye")
    link = small_link()
    bits = [int(b) for b in prbs.prbs7(254)]
    t, v = model.slicer_waveform(link, bits)
    start, stop = 10 * UI, 250 * UI
    width, _, _ = eye.eye_width(t, v, UI, start, stop)
    envelope = pda.worst_envelope([link.pulse, link.odd_pulse], [], DT, UI, 0.0)
    worst = pda.eye_opening(envelope).width / UI
    assert width >= worst - 1e-3
    assert width == pytest.approx(worst, abs=0.02)


def test_every_code_adds_fine_and_cells():
    delays = {0: 100.0, **{code: 100.0 + code for code in range(1, 8)},
              **{8 * cells: 100.0 + 9.0 * 8 * cells / 8 for cells in range(1, 16)}}
    table = pulse.every_code(delays)
    assert table[0] == 100.0
    assert table[5] == 105.0
    assert table[8 + 5] == pytest.approx(100.0 + 9.0 + 5.0)
    assert table[127] == pytest.approx(100.0 + 9.0 * 15 + 7.0)


def test_every_code_takes_fine_steps_after_a_cell():
    print("fine steps of 1 ps with no cell passed and 1.5 ps after one, cells of 20 ps")
    delays = {code: 100.0 + code for code in range(8)}
    delays.update({8 * cells: 100.0 + 20.0 * cells for cells in range(1, 16)})
    delays.update({8 + f: 120.0 + 1.5 * f for f in range(1, 8)})
    table = pulse.every_code(delays)
    assert table[5] == pytest.approx(105.0)
    assert table[8 + 5] == pytest.approx(127.5)
    assert table[40 + 3] == pytest.approx(204.5)
    assert table[127] == pytest.approx(100.0 + 300.0 + 10.5)


def test_every_code_interpolates_cell_counts():
    print("cells simulated at 1, 2, 4, 8 and 15: three cells lie halfway between two and four")
    delays = {code: 100.0 + code for code in range(8)}
    delays.update({8: 109.0, 16: 118.0, 32: 140.0, 64: 172.0, 120: 228.0})
    table = pulse.every_code(delays)
    assert table[24] == pytest.approx(129.0)
    assert table[24 + 3] == pytest.approx(132.0)
    assert table[120 + 7] == pytest.approx(235.0)


def test_clock_table_by_hand():
    print("spine 600 ps after the transmit edge, line 1300 ps plus 10 ps a code from its input's mid-rail")
    clk = {code: 1350e-12 + code * 10e-12 for code in pulse.LINE_CODES}
    clkb = {code: value + UI + 8e-12 for code, value in clk.items()}
    stepped = {0: clk[0] - 13e-12, 127: clk[127] - 25e-12}
    lines = {"nominal": {"clk": clk, "clkb": clkb}, "stepped": {"clk": stepped, "clkb": stepped}}
    clock = {"before": {"spine": 600e-12, "high": 508e-12, "rise": 60e-12},
             "after": {"spine": 597e-12, "high": 508e-12, "rise": 60e-12}}
    delays, skew, duty, shift = model.clock_table(clock, lines)
    assert delays[0] == pytest.approx(1900e-12 + pulse.SLICER_APERTURE)
    assert delays[10] - delays[0] == pytest.approx(100e-12)
    assert delays[127] - delays[0] == pytest.approx(1270e-12)
    assert skew == pytest.approx(8e-12)
    assert np.allclose(duty, 8e-12)
    assert shift[0] == pytest.approx(-16e-12)
    assert shift[127] == pytest.approx(-28e-12)
    assert shift[10] == pytest.approx(-16e-12 - 12e-12 * 100 / 1270)


def test_block_runs_start_with_the_clock_chain(monkeypatch):
    started = []

    def block(name, result):
        def run(*args):
            started.append(name)
            return result
        return run

    monkeypatch.setattr(model, "PARALLEL_RUNS", 1)
    monkeypatch.setattr(pulse, "simulate_clock", block("clock", "clock result"))
    monkeypatch.setattr(pulse, "simulate_pulses", block("pulses", "pulses result"))
    monkeypatch.setattr(pulse, "simulate_trim", block("trim", (1.0, 2.0)))
    monkeypatch.setattr(pulse, "simulate_noise", block("noise", (3.0, 4.0)))
    monkeypatch.setattr(pulse, "simulate_line_group",
                        lambda setup, clock, group: started.append(group) or {"group": group, "clock": clock})
    pulses, noise, trim, clock, lines = model.block_results(None, True)
    assert started == ["clock", "pulses", "nominal", "trim", "noise", "stepped"]
    assert (pulses, noise, trim, clock) == ("pulses result", (3.0, 4.0), (1.0, 2.0), "clock result")
    assert lines == {"nominal": {"group": "nominal", "clock": "clock result"},
                     "stepped": {"group": "stepped", "clock": "clock result"}}


def test_failed_block_run_fails_the_model(monkeypatch):
    def fail(*args):
        raise pulse.kit.SimulationError("clock failed")

    monkeypatch.setattr(pulse, "simulate_clock", fail)
    monkeypatch.setattr(pulse, "simulate_pulses", lambda *args: "pulses")
    with pytest.raises(pulse.kit.SimulationError):
        model.block_results(None, True)
