"""Trim sequence of die B's lane 0 in the two-die bench"""

import json
import os
import pathlib

import cocotb
from cocotb.triggers import First, FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

# Both dies train with their reset settings, so the bench only releases the resets
RESET_NS = 50
CLOCK_PS = 8000
LIMIT_CYCLES = 20000
TAIL_CYCLES = 64
LANE_CONTROLS = ("dcoc_fast_o", "cal_en_o", "trim_even_o", "trim_odd_o")


def now_ps():
    return round(get_sim_time("ps"))


def level(signal):
    """Value of a signal, or -1 while any bit is unknown."""
    value = signal.value
    if isinstance(value, int):
        return value
    return int(value) if value.is_resolvable else -1


async def watch_controls(controls, edges):
    """Note the starting level and every change of the analog controls and the engine's cal_en."""
    names = list(controls)
    signals = [controls[name] for name in names]
    last = [level(signal) for signal in signals]
    edges += [[name, now_ps(), value] for name, value in zip(names, last)]
    while True:
        await First(*(ValueChange(signal) for signal in signals))
        for index, (name, signal) in enumerate(zip(names, signals)):
            value = level(signal)
            if value != last[index]:
                edges.append([name, now_ps(), value])
                last[index] = value


async def watch_words(channel, words):
    """Note each word that the channel delivers, at its word_clk rise."""
    while True:
        await RisingEdge(channel.word_clk)
        words.append([now_ps(), level(channel.rx_word)])


async def watch_cycles(dut, lane, engine, cycles, first_rise):
    """Note clk's first rise on die B, then sample the lane and the engine in the middle of every cycle."""
    await RisingEdge(dut.clk_b)
    first_rise.append(now_ps())
    fields = [lane.word, lane.word_valid, lane.count_ones_i, lane.clear_i, lane.hold_i,
              lane.write_i, lane.busy_o, engine.stage_q, engine.index_q, engine.pass_q,
              engine.verify_q, lane.count_o, lane.deskew_o, lane.rotation]
    while True:
        await FallingEdge(dut.clk_b)
        cycles.append([now_ps()] + [level(signal) for signal in fields])


@cocotb.test()
async def trim_sequence(dut):
    """Train from reset until die B's lane 0 has finished its trim, noting its sequence."""
    record_path = pathlib.Path(os.environ["TRIM_TIMING_RECORD"])
    lane = dut.u_die_b.g_lane[0].u_rx_lane
    engine = dut.u_die_b.u_engine
    channel = dut.g_channel[0].u_into_b

    # Start every monitor before the resets
    edges, words, cycles, first_rise = [], [], [], []
    controls = {name: getattr(lane, name) for name in LANE_CONTROLS}
    controls["engine_cal_en_o"] = engine.cal_en_o
    cocotb.start_soon(watch_controls(controls, edges))
    cocotb.start_soon(watch_words(channel, words))
    cocotb.start_soon(watch_cycles(dut, lane, engine, cycles, first_rise))

    # Release both dies together, as the logic bench does
    dut.rst_a_n.value = 0
    dut.rst_b_n.value = 0
    await Timer(RESET_NS, unit="ns")
    dut.rst_a_n.value = 1
    dut.rst_b_n.value = 1
    dut._log.info("resets released at %d ps", now_ps())

    # Run until the lane's cal_en has risen and fallen, which it does after the engine's
    deadline = now_ps() + LIMIT_CYCLES * CLOCK_PS
    reached = []
    for wanted in (1, 0):
        while level(lane.cal_en_o) != wanted and now_ps() < deadline:
            await First(ValueChange(lane.cal_en_o), Timer(deadline - now_ps(), unit="ps"))
        reached.append(level(lane.cal_en_o) == wanted)
        dut._log.info("cal_en %s at %d ps", "rose" if wanted else "fell", now_ps())
    finished = all(reached)

    # Read the lane's status in the next cycle, long before the deskew step takes the lane
    await FallingEdge(dut.clk_b)
    status = level(lane.status_o)
    dut._log.info("lane status %d after the trim", status)

    # Go on into the deskew step until the checker locks on PRBS7, whose words place the FIFO
    locked = lane.u_check.locked_o
    while level(locked) != 1 and now_ps() < deadline:
        await First(ValueChange(locked), Timer(deadline - now_ps(), unit="ps"))
    dut._log.info("checker locked at %d ps", now_ps())
    for _ in range(TAIL_CYCLES):
        await RisingEdge(dut.clk_b)

    record = {
        "finished": finished,
        "status": status,
        "locked": level(locked) == 1,
        "clock_b_first_rise_ps": first_rise[0],
        "channel": {name: level(getattr(channel, name))
                    for name in ("first_edge_ps", "latency_ps", "start_decision", "odd_offset_ps",
                                 "skew_ps", "drift_ps")},
        "delays_ps": [level(channel.config_words[10 + code]) for code in range(128)],
        "edges": edges,
        "words": words,
        "cycles": cycles,
    }
    record_path.write_text(json.dumps(record))
    dut._log.info("%d control edges, %d channel words and %d cycles noted in %s",
                  len(edges), len(words), len(cycles), record_path)
    assert finished, f"cal_en of die B's lane 0 did not rise and fall within {LIMIT_CYCLES} cycles"
    assert record["locked"], f"the checker of die B's lane 0 did not lock within {LIMIT_CYCLES} cycles"
