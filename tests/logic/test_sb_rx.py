"""Sideband receiver"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, ReadOnly, Timer

import harness

CLOCK_PS = 8000
BIT_PS = 8 * CLOCK_PS


async def drive_line(dut, events):
    """Drive sb_i through a list of (duration in ps, level)."""
    for duration, level in events:
        dut.sb_i.value = level
        await Timer(duration, unit="ps")


def frame_events(byte, bit_ps, stop=1):
    levels = [0] + harness.bits_of(byte, 8) + [stop]
    return [(bit_ps, level) for level in levels]


async def monitor(dut, received, errors):
    cycle = 0
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        cycle += 1
        if int(dut.valid_o.value):
            received.append((cycle, int(dut.data_o.value)))
        if int(dut.frame_error_o.value):
            errors.append(cycle)


async def start(dut, clock=True):
    if clock:
        cocotb.start_soon(Clock(dut.clk, CLOCK_PS, unit="ps").start())
    dut.sb_i.value = 1
    await harness.reset(dut, dut.clk)


async def run_frames(dut, rng, rate_error):
    """Send random bytes at a bit period off by rate_error, at a random phase, with gaps."""
    bit_ps = round(BIT_PS * (1.0 + rate_error))
    data = [0x00, 0xFF, 0x01, 0x80, 0x55, 0xAA] + [rng.getrandbits(8) for _ in range(10)]
    events = [(rng.randrange(1, CLOCK_PS * 3), 1)]
    for byte in data:
        events += frame_events(byte, bit_ps)
        events.append((rng.choice([1, 1000, bit_ps, 3 * bit_ps + 1234]), 1))
    received, errors = [], []
    cocotb.start_soon(monitor(dut, received, errors))
    await drive_line(dut, events + [(4 * BIT_PS, 1)])
    return data, received, errors


@cocotb.test()
async def sb_rx_exact_rate(dut):
    await start(dut)
    data, received, errors = await run_frames(dut, random.Random(harness.SEED), 0.0)
    assert [byte for _, byte in received] == data, f"sent {data}, received {received}"
    assert not errors


@cocotb.test()
async def sb_rx_slow_and_fast_bits(dut):
    """Bits 4% long or short are still sampled inside every bit."""
    for index, rate_error in enumerate((0.04, -0.04)):
        await start(dut, clock=index == 0)
        data, received, errors = await run_frames(dut, random.Random(harness.SEED + 7), rate_error)
        assert [byte for _, byte in received] == data, f"rate error {rate_error}: received {received}"
        assert not errors
        dut._log.info(f"{len(data)} frames at a rate error of {rate_error:+.2f}")


@cocotb.test()
async def sb_rx_flags_a_wrong_stop_bit(dut):
    """A frame whose stop bit is low raises frame_error_o, passes no byte, and the next frame is received."""
    await start(dut)
    received, errors = [], []
    cocotb.start_soon(monitor(dut, received, errors))
    events = [(3210, 1)] + frame_events(0x3C, BIT_PS) + frame_events(0x5A, BIT_PS, stop=0)
    events += [(2 * BIT_PS, 1)] + frame_events(0xC3, BIT_PS) + [(2 * BIT_PS, 1)]
    await drive_line(dut, events)
    assert [byte for _, byte in received] == [0x3C, 0xC3], f"received {received}"
    assert len(errors) == 1, f"frame errors at cycles {errors}"
    assert received[0][0] < errors[0] < received[1][0], "the error is not flagged on the second frame"


@cocotb.test()
async def sb_rx_ignores_a_glitch(dut):
    """A low pulse shorter than half a bit starts no frame."""
    await start(dut)
    received, errors = [], []
    cocotb.start_soon(monitor(dut, received, errors))
    events = [(5000, 1), (2 * CLOCK_PS, 0), (3 * BIT_PS, 1)] + frame_events(0x96, BIT_PS) + [(2 * BIT_PS, 1)]
    await drive_line(dut, events)
    assert [byte for _, byte in received] == [0x96]
    assert not errors


def test_sb_rx():
    harness.run("sicfwd_sb_rx", "test_sb_rx", modules=["sicfwd_sb_rx", "sicfwd_sync"])
