"""cocotb runner and clocks for the logic unit tests"""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic_leaf" / "cocotb"
TEST_DIR = Path(__file__).resolve().parent
SEED = 1729


def run(toplevel, test_module, modules=None, parameters=None, name=None, testcases=None, wrappers=()):
    """Build one module on Icarus and run the cocotb tests of test_module (or only testcases) on it.

    modules are files of rtl/, wrappers are testbench files beside this one.
    """
    from cocotb_tools.runner import get_results, get_runner

    modules = modules or [toplevel]
    sources = [RTL / f"{module}.sv" for module in modules] + [TEST_DIR / wrapper for wrapper in wrappers]
    for source in sources:
        if not source.is_file():
            raise FileNotFoundError(source)
    build_dir = BUILD / (name or toplevel)
    print(f"building {toplevel} in {build_dir}", flush=True)

    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel=toplevel,
        parameters=parameters or {},
        timescale=("1ns", "1ps"),
        build_args=["-g2012"],
        build_dir=build_dir,
        always=True,
    )
    results = runner.test(
        hdl_toplevel=toplevel,
        test_module=test_module,
        testcase=testcases,
        test_dir=TEST_DIR,
        build_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
        seed=SEED,
        parameters=parameters or {},
        extra_env={"PYTHONPATH": os.pathsep.join([str(TEST_DIR), os.environ.get("PYTHONPATH", "")])},
    )

    tests, failed = get_results(results)
    print(f"{toplevel}: {tests} cocotb tests, {failed} failed", flush=True)
    assert tests > 0, f"no cocotb test ran on {toplevel}"
    if testcases:
        assert tests == len(testcases), f"{tests} cocotb tests ran, {len(testcases)} asked for"
    assert failed == 0, f"{failed} of {tests} cocotb tests failed on {toplevel}"


async def reset(dut, clock, cycles=3):
    """Hold rst_ni low for a number of cycles of clock, then release it after a falling edge."""
    from cocotb.triggers import ClockCycles, FallingEdge

    dut.rst_ni.value = 0
    await ClockCycles(clock, cycles)
    await FallingEdge(clock)
    dut.rst_ni.value = 1


def bits_of(word, width=16):
    """Bits of a word in time order, bit 0 first."""
    return [(int(word) >> index) & 1 for index in range(width)]


def word_of(bits):
    """Word whose bit 0 is the first bit in time."""
    return sum(bit << index for index, bit in enumerate(bits))


async def clock(signal, period_ps, phase_ps, jitter_ps, rng):
    """Clock whose edges sit at k * period / 2 plus a uniform jitter, without accumulation."""
    from cocotb.triggers import Timer

    signal.value = 0
    now = 0
    edge = 0
    while True:
        edge += 1
        target = round(phase_ps + edge * period_ps / 2 + rng.uniform(-jitter_ps, jitter_ps))
        await Timer(max(1, target - now), unit="ps")
        now = max(now + 1, target)
        signal.value = edge % 2
