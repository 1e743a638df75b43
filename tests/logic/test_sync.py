"""Two-flop synchroniser and saturating counter"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, ReadOnly

import harness


@cocotb.test()
async def sync_delays_two_edges(dut):
    """A change of d_i shows on q_o after exactly two rising edges."""
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.d_i.value = 0
    await harness.reset(dut, dut.clk)
    rng = random.Random(harness.SEED)

    # Drive random words, check the two-cycle delay
    history = []
    for _ in range(200):
        await FallingEdge(dut.clk)
        value = rng.getrandbits(4)
        dut.d_i.value = value
        history.append(value)
        await RisingEdge(dut.clk)
        await ReadOnly()
        if len(history) >= 2:
            assert int(dut.q_o.value) == history[-2], f"q_o {int(dut.q_o.value)}, expected {history[-2]}"
    dut._log.info("200 words passed with two cycles of delay")


@cocotb.test()
async def sync_reset_value(dut):
    """q_o holds the reset value while rst_ni is low."""
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.d_i.value = 0
    dut.rst_ni.value = 0
    await ClockCycles(dut.clk, 3)
    await ReadOnly()
    assert int(dut.q_o.value) == 0b1010


def test_sync():
    harness.run("sicfwd_sync", "test_sync", parameters={"Width": 4, "ResetValue": 10})
