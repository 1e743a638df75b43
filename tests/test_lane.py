"""Lane bench helpers: codes, edges, streams, sources and the launch search."""

import numpy as np
import pytest

from sicfwd import lane

UI = lane.UI


def test_code_bits_lsb_first():
    print("code 5 is code0 and code2 high; 128 is out of range")
    assert lane.code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert lane.code_bits(64) == [0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(128)
    with pytest.raises(ValueError):
        lane.code_bits(-1)


def test_stream_preamble_then_prbs():
    print("32 bits of 1010, then PRBS7 from its seed")
    bits = lane.stream(32, 20)
    assert bits[:32] == [1, 0] * 16
    assert bits[32:39] == [0, 0, 0, 0, 0, 0, 1]
    assert len(bits) == 52


def test_rising_edges_interpolated():
    print("a ramp through 0.9 V at 1.25 ns gives one rising edge there, a falling one none")
    t = np.array([0.0, 1e-9, 1.5e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    edges = lane.rising_edges(t, v, 0.9)
    assert edges == pytest.approx([1.25e-9], abs=1e-15)


def test_trim_bits_sign_last():
    print("trim code 37 is +5 steps: trim0 and trim2 high with the sign bit trim5")
    assert lane.trim_bits(37) == [1, 0, 1, 0, 0, 1]
    assert lane.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    with pytest.raises(ValueError):
        lane.trim_bits(64)


def pad_wave(bits, first, delay, t_first=2e-9, dt=2e-12, low=0.6, high=1.2):
    """Bits at a pad from the clock edge first*UI after t_first, delay later, 30 ps edges."""
    t = np.arange(0.0, t_first + (first + len(bits) + 8) * UI, dt)
    v = np.full(t.size, low)
    for index, bit in enumerate(bits):
        start = t_first + (first + index) * UI + delay
        v[(t >= start) & (t < start + UI)] = high if bit else low
    kernel = np.ones(15) / 15
    return t, np.convolve(v, kernel, mode="same")


def test_launch_bit_known_start():
    print("bits launched from edge 9 after a 170 ps delay are found at edge 9, not one either side")
    bits = [1, 0] * 8 + [int(b) for b in lane.prbs.prbs7(40)]
    t, v = pad_wave(bits, 9, 170e-12)
    assert lane.launch_bit(t, v, bits, 2e-9) == 9
    t, v = pad_wave(bits, 10, 170e-12)
    assert lane.launch_bit(t, v, bits, 2e-9) == 10


def test_launch_bit_late_delay_wraps_to_the_right_edge():
    print("a pad delay of 0.9 UI still points at the launching edge, the bits read in their middles")
    bits = [1, 0] * 8 + [int(b) for b in lane.prbs.prbs7(40)]
    t, v = pad_wave(bits, 4, 0.9 * UI)
    assert lane.launch_bit(t, v, bits, 2e-9) == 4


def test_launch_bit_missing_bits_fail():
    print("a pad that never shows the sequence, or that does not move, fails")
    bits = [1, 0] * 8 + [int(b) for b in lane.prbs.prbs7(40)]
    t, v = pad_wave([1 - b for b in bits], 3, 100e-12)
    with pytest.raises(lane.kit.SimulationError):
        lane.launch_bit(t, v, bits, 2e-9)
    with pytest.raises(lane.kit.SimulationError):
        lane.launch_bit(t, np.full(t.size, 0.9), bits, 2e-9)


def toggling(t, crossings, high=1.8, edge=20e-12):
    """A logic wave starting low that crosses mid-rail at each of the given times, with linear edges."""
    points_t, points_v, level = [t[0]], [0.0], 0.0
    for moment in crossings:
        points_t += [moment - edge / 2, moment + edge / 2]
        points_v += [level, high - level]
        level = high - level
    points_t.append(t[-1])
    points_v.append(level)
    return np.interp(t, points_t, points_v)


WORD_T = np.arange(0.0, 21e-9, 1e-12)
# word_clk rises at 1, 5, 9, 13 and 17 ns and falls 2 ns after each rise
WORD_CLK = toggling(WORD_T, [edge + offset for edge in (1e-9, 5e-9, 9e-9, 13e-9, 17e-9) for offset in (0, 2e-9)])


def test_word_timing_known_answer():
    print("q0 changes 300 ps after each rise and q1 2,100 ps after: 300 and 2,100 ps after the edge, 1,900 ps before the next")
    q0 = toggling(WORD_T, [edge + 0.3e-9 for edge in (1e-9, 5e-9, 9e-9, 13e-9)])
    q1 = toggling(WORD_T, [edge + 2.1e-9 for edge in (1e-9, 5e-9, 9e-9, 13e-9)])
    since_min, since_max, until = lane.word_timing(WORD_T, WORD_CLK, [q0, q1], 0.9, 0.5e-9)
    assert since_min == pytest.approx(0.3e-9, abs=1e-12)
    assert since_max == pytest.approx(2.1e-9, abs=1e-12)
    assert until == pytest.approx(1.9e-9, abs=1e-12)
    print("the same outputs in the other order give the same worst figures")
    assert lane.word_timing(WORD_T, WORD_CLK, [q1, q0], 0.9, 0.5e-9) == pytest.approx((since_min, since_max, until))


def test_word_timing_counts_from_the_rising_edge():
    print("an inverted word_clk moves the edges by 2 ns: q0's 300 ps becomes 2,300 ps after a rise")
    q0 = toggling(WORD_T, [edge + 0.3e-9 for edge in (1e-9, 5e-9, 9e-9, 13e-9)])
    since_min, since_max, until = lane.word_timing(WORD_T, 1.8 - WORD_CLK, [q0], 0.9, 0.5e-9)
    assert since_min == pytest.approx(2.3e-9, abs=1e-12)
    assert since_max == pytest.approx(2.3e-9, abs=1e-12)
    assert until == pytest.approx(1.7e-9, abs=1e-12)


def test_word_timing_worst_of_unequal_words():
    print("one late change among early ones: the latest is 700 ps, the least time to the next edge 3,300 ps")
    q0 = toggling(WORD_T, [1.2e-9, 5.2e-9, 9.7e-9, 13.2e-9])
    since_min, since_max, until = lane.word_timing(WORD_T, WORD_CLK, [q0], 0.9, 0.5e-9)
    assert since_min == pytest.approx(0.2e-9, abs=1e-12)
    assert since_max == pytest.approx(0.7e-9, abs=1e-12)
    assert until == pytest.approx(3.3e-9, abs=1e-12)
    q0 = toggling(WORD_T, [1.7e-9, 5.2e-9, 9.2e-9, 13.2e-9])
    assert lane.word_timing(WORD_T, WORD_CLK, [q0], 0.9, 0.5e-9) == pytest.approx((0.2e-9, 0.7e-9, 3.3e-9), abs=1e-12)


def test_word_timing_missing_or_garbled_input_fails():
    print("a still clock, still outputs, no outputs, a NaN or a short trace must fail")
    q0 = toggling(WORD_T, [edge + 0.3e-9 for edge in (1e-9, 5e-9, 9e-9, 13e-9)])
    with pytest.raises(lane.kit.SimulationError, match="rising edges"):
        lane.word_timing(WORD_T, np.zeros_like(WORD_T), [q0], 0.9, 0.5e-9)
    with pytest.raises(lane.kit.SimulationError, match="no word output changes"):
        lane.word_timing(WORD_T, WORD_CLK, [np.zeros_like(WORD_T)], 0.9, 0.5e-9)
    with pytest.raises(ValueError, match="no word outputs"):
        lane.word_timing(WORD_T, WORD_CLK, [], 0.9, 0.5e-9)
    garbled = q0.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        lane.word_timing(WORD_T, WORD_CLK, [garbled], 0.9, 0.5e-9)
    with pytest.raises(ValueError, match="missing points"):
        lane.word_timing(WORD_T, WORD_CLK, [q0[:-10]], 0.9, 0.5e-9)
    print("changes only after the last edge leave nothing between edges")
    with pytest.raises(lane.kit.SimulationError, match="no word output changes"):
        lane.word_timing(WORD_T, WORD_CLK, [toggling(WORD_T, [18e-9])], 0.9, 0.5e-9)


def test_received_bits_read_at_the_rising_edge():
    print("bytes that change 1 ns after each rise are read at the rise, as the byte before the change")
    rises = (1e-9, 5e-9, 9e-9, 13e-9, 17e-9)
    words = [0x01, 0x80, 0x5A, 0xC3, 0x0F]
    data = {"word_clk": WORD_CLK}
    for bit in range(lane.WORD_BITS):
        crossings, level = [], 0
        for rise, word in zip(rises, words):
            value = (word >> bit) & 1
            if value != level:
                crossings.append(rise + 1e-9)
                level = value
        data[f"q{bit}"] = toggling(WORD_T, crossings)
    received = lane.received_bits(WORD_T, data, 0.5e-9)
    expected = [0] * 8
    for word in words[:4]:
        expected += [(word >> bit) & 1 for bit in range(8)]
    assert received == expected


def test_agreement_in_percent_of_transistors():
    print("0.6 UI from the model against 0.75 UI on transistors is 20 %, the other way round 25 %")
    assert lane.agreement_pct(0.6, 0.75) == pytest.approx(20.0, rel=1e-12)
    assert lane.agreement_pct(0.75, 0.6) == pytest.approx(25.0, rel=1e-12)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.6, 0.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(float("nan"), 0.6)


def test_pwl_bits_edges_on_boundaries():
    print("edges centred on each bit boundary, none where the bit repeats")
    line = lane.pwl_bits("d0", "node", [0, 1, 1, 0], 1e-9, UI, 1.8)
    values = [float(x) for x in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1] == pytest.approx(1e-9 + UI - lane.EDGE / 2)
    assert levels[1:3] == [0.0, 1.8]
    assert times[3] == pytest.approx(1e-9 + 3 * UI - lane.EDGE / 2)
    assert levels[3:5] == [1.8, 0.0]
    assert len(times) == 5


def test_word_sources_reject_partial_words():
    with pytest.raises(ValueError):
        lane.word_sources([1, 0, 1], 1.8)


def test_sent_bits_repeat_the_last_word():
    print("two words sent, then the second again in every flush word; a partial or empty stream fails")
    last = [0, 1, 1, 0, 1, 0, 0, 1]
    sent = lane.sent_bits([1, 0, 0, 0, 0, 0, 0, 0] + last)
    assert sent[:16] == [1, 0, 0, 0, 0, 0, 0, 0] + last
    assert sent[16:] == last * lane.FLUSH_WORDS
    for bad in ([], [1, 0, 1], [1] * 12):
        with pytest.raises(ValueError):
            lane.sent_bits(bad)


def triangle_link():
    """A pulse 0.4 V high falling to 0 one UI either side of its peak at 800 ps, with a 0.02 V tail a UI later."""
    from sicfwd import model
    index = np.arange(3000)
    shape = np.clip(0.4 * (1 - np.abs(index - 800) / 500), 0, None)
    shape[1300:1800] += 0.02
    return model.Link(
        corner="tt", route="short", source="test", ui=UI, dt=1e-12, t0=0.0,
        pulse=shape, odd_pulse=shape, aggressors=[], noise_rms=1e-3,
        offset=2e-3, trim_step=3e-3, clock_delay=700e-12 + np.arange(128) * 10e-12, odd_offset=5e-12,
        odd_offset_by_code=np.full(128, 5e-12), supply_delay=np.full(128, 2e-12),
    )


def test_model_eye_known_answer_up_to_the_last_bit():
    print("triangle pulse with a tail: crossings spread by 0.05 UI and levels by 10 mV, so the model eye")
    print("is 0.95 UI wide and 380 mV high; the window ends on a 0 after a 1, whose next bit the lane sends")
    bits = lane.stream(16, 96)
    assert bits[-2:] == [1, 0]
    figures = lane.model_eye(triangle_link(), bits, 0.0, 8, 800e-12, 40, 0.0, 0.95, 0.38)
    assert figures["model_eye_width_ui"] == pytest.approx(0.95, abs=0.002)
    assert figures["model_eye_height_mv"] == pytest.approx(380.0, abs=0.5)
    assert figures["width_error_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["height_error_pct"] == pytest.approx(0.0, abs=0.2)


def test_drawn_cell_takes_its_extraction(tmp_path, monkeypatch):
    print("cells: the drawn TIA comes from its extraction, a missing extraction fails, others stay schematic")
    from sicfwd import kit
    extracted = tmp_path / "tia.spice"
    monkeypatch.setitem(kit.EXTRACTED, "tia", extracted)
    with pytest.raises(kit.SimulationError):
        kit.cell_file(kit.ROOT / "circuits" / "tia.sp")
    extracted.write_text(".subckt tia in out gain_high vdd vss\n.ends tia\n")
    assert kit.cell_file(kit.ROOT / "circuits" / "tia.sp") == extracted
    assert kit.cell_file(kit.ROOT / "circuits" / "slicer.sp") == kit.ROOT / "circuits" / "slicer.sp"
    deck = kit.localise(".include ../circuits/tia.sp\n.include ../circuits/dcoc.sp\n", kit.ROOT / "benches")
    assert str(extracted) in deck and str(kit.ROOT / "circuits" / "dcoc.sp") in deck


def test_schematic_cells_on_request(tmp_path, monkeypatch):
    print("cells: SICFWD_CELLS=schematic keeps the TIA's schematic, any other value fails")
    from sicfwd import kit
    monkeypatch.setitem(kit.EXTRACTED, "tia", tmp_path / "tia.spice")
    monkeypatch.setenv("SICFWD_CELLS", "schematic")
    assert kit.cell_file(kit.ROOT / "circuits" / "tia.sp") == kit.ROOT / "circuits" / "tia.sp"
    monkeypatch.setenv("SICFWD_CELLS", "schematics")
    with pytest.raises(ValueError):
        kit.cell_file(kit.ROOT / "circuits" / "tia.sp")


def test_netlist_source():
    print("source: Magic's extraction of the TIA is named so, the schematic too, no TIA fails")
    from sicfwd import kit
    extracted = "* tia, extracted by Magic\n.subckt tia in out gain_high vdd vss\n.ends tia\n"
    schematic = "* shunt feedback tia\n\n.subckt tia in out gain_high vdd vss\n.ends tia\n"
    assert kit.netlist_source("* slicer\n" + extracted) == "extracted TIA"
    assert kit.netlist_source(extracted.replace("by Magic", "by the project")) == "extracted TIA"
    assert kit.netlist_source(extracted.replace("by Magic", "by hand")) == "schematic"
    assert kit.netlist_source(schematic) == "schematic"
    with pytest.raises(kit.SimulationError):
        kit.netlist_source("* slicer\n.subckt slicer in out vdd vss\n.ends slicer\n")
