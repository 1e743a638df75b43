"""Saturating counter"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly

import harness

WIDTH = 8


@cocotb.test()
async def counter_adds_and_saturates(dut):
    """Random increments and additions against a reference, with clears and saturation."""
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.clear_i.value = 0
    dut.increment_i.value = 0
    dut.add_i.value = 0
    await harness.reset(dut, dut.clk)
    rng = random.Random(harness.SEED)
    maximum = (1 << WIDTH) - 1
    expected = 0
    saturated = 0

    # Drive random steps, compare after every edge
    for step in range(600):
        await FallingEdge(dut.clk)
        clear = rng.random() < 0.01
        increment = rng.getrandbits(1)
        add = rng.choice([0, 0, 1, 3, 16, 31])
        dut.clear_i.value = int(clear)
        dut.increment_i.value = increment
        dut.add_i.value = add
        expected = 0 if clear else min(maximum, expected + increment + add)
        saturated += expected == maximum
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert int(dut.count_o.value) == expected, f"step {step}: {int(dut.count_o.value)}, expected {expected}"
    assert saturated > 20, "the run never reached saturation"
    dut._log.info(f"600 steps matched, {saturated} at saturation")


@cocotb.test()
async def counter_holds_at_maximum(dut):
    """A saturated counter stays at its maximum and does not wrap to zero."""
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.clear_i.value = 0
    dut.increment_i.value = 0
    dut.add_i.value = 0
    await harness.reset(dut, dut.clk)
    await FallingEdge(dut.clk)
    dut.add_i.value = 31
    dut.increment_i.value = 1
    for _ in range(12):
        await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.count_o.value) == 255


def test_counter_sat():
    harness.run("sicfwd_counter_sat", "test_counter_sat", parameters={"Width": WIDTH, "AddWidth": 5})
