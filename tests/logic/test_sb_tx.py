"""Sideband transmitter"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, ReadOnly

import harness

CYCLES_PER_BIT = 8
CYCLES_PER_FRAME = 10 * CYCLES_PER_BIT


def decode_frames(samples):
    """Frames found in a list of sb_o samples, one a clk cycle, as (start cycle, byte).

    Every bit must hold for exactly eight cycles and the stop bit must be high.
    """
    frames = []
    cycle = 0
    while cycle < len(samples):
        if samples[cycle] == 1:
            cycle += 1
            continue
        if cycle + CYCLES_PER_FRAME > len(samples):
            raise ValueError(f"frame at cycle {cycle} is cut off")
        levels = []
        for bit in range(10):
            chunk = samples[cycle + bit * CYCLES_PER_BIT: cycle + (bit + 1) * CYCLES_PER_BIT]
            if len(set(chunk)) != 1:
                raise ValueError(f"bit {bit} of the frame at cycle {cycle} is not eight equal samples: {chunk}")
            levels.append(chunk[0])
        if levels[0] != 0 or levels[9] != 1:
            raise ValueError(f"frame at cycle {cycle} has start {levels[0]} and stop {levels[9]}")
        frames.append((cycle, harness.word_of(levels[1:9])))
        cycle += CYCLES_PER_FRAME
    return frames


async def record(dut, samples):
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        samples.append(int(dut.sb_o.value))


async def send(dut, data, rng, gap_chance):
    """Offer every byte of data, with random idle cycles between offers; return acceptance cycles."""
    accepted = []
    queue = list(data)
    will_accept = False
    cycle = 0
    while queue or will_accept:
        await FallingEdge(dut.clk)
        cycle += 1
        if will_accept:
            accepted.append(cycle)
            queue.pop(0)
        offer = bool(queue) and rng.random() >= gap_chance
        dut.valid_i.value = int(offer)
        dut.data_i.value = queue[0] if queue else 0
        will_accept = offer and int(dut.ready_o.value) == 1
    dut.valid_i.value = 0
    return accepted


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.valid_i.value = 0
    dut.data_i.value = 0
    await harness.reset(dut, dut.clk)


@cocotb.test()
async def sb_tx_frames_lsb_first(dut):
    """Random bytes with random gaps come out as exact frames, LSB first."""
    await start(dut)
    rng = random.Random(harness.SEED)
    data = [0x01, 0x80, 0x00, 0xFF, 0xA5] + [rng.getrandbits(8) for _ in range(20)]
    samples = []
    cocotb.start_soon(record(dut, samples))
    await send(dut, data, rng, gap_chance=0.3)
    await ClockCycles(dut.clk, CYCLES_PER_FRAME + 20)
    frames = decode_frames(samples)
    assert [byte for _, byte in frames] == data, f"sent {data}, decoded {frames}"
    assert samples[-10:] == [1] * 10, "the line is not idle high after the last frame"
    dut._log.info(f"{len(data)} frames decoded from {len(samples)} samples")


@cocotb.test()
async def sb_tx_back_to_back(dut):
    """Bytes offered without a gap go out every 80 clk cycles."""
    await start(dut)
    rng = random.Random(harness.SEED + 1)
    data = [rng.getrandbits(8) for _ in range(6)]
    samples = []
    cocotb.start_soon(record(dut, samples))
    await send(dut, data, rng, gap_chance=0.0)
    await ClockCycles(dut.clk, CYCLES_PER_FRAME + 20)
    frames = decode_frames(samples)
    assert [byte for _, byte in frames] == data
    spacing = {second[0] - first[0] for first, second in zip(frames, frames[1:])}
    assert spacing == {CYCLES_PER_FRAME}, f"frame spacing {spacing}"


def test_decoder_rejects_a_short_bit():
    samples = [1] * 4 + [0] * 8 + [1] * 7 + [0] * 57 + [1] * 20
    try:
        decode_frames(samples)
    except ValueError as error:
        print(f"rejected: {error}")
    else:
        raise AssertionError("a seven-cycle bit was accepted")


def test_sb_tx():
    harness.run("sicfwd_sb_tx", "test_sb_tx")
