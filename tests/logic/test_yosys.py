"""Yosys with read_slang reads every file in rtl/"""

import os
import shutil
import subprocess

import pytest

import harness

LEAF_MODULES = [
    "sicfwd_sync",
    "sicfwd_counter_sat",
    "sicfwd_sb_tx",
    "sicfwd_sb_rx",
    "sicfwd_prbs7_gen",
    "sicfwd_prbs7_check",
    "sicfwd_scrambler",
    "sicfwd_tx_gearbox",
    "sicfwd_rx_fifo",
    "sicfwd_word_align",
]


def yosys(script):
    """Run a Yosys script and return its log, failing on any error."""
    executable = shutil.which("yosys")
    assert executable, "yosys is not on the path"
    environment = dict(os.environ, TMPDIR="/tmp")
    print(f"yosys -p '{script}'", flush=True)
    result = subprocess.run(
        [executable, "-q", "-p", script],
        capture_output=True, text=True, env=environment, cwd=harness.ROOT,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def rtl_files():
    files = sorted(harness.RTL.glob("*.sv"))
    assert files, "rtl/ holds no SystemVerilog"
    return " ".join(str(path.relative_to(harness.ROOT)) for path in files)


def test_reads_every_file():
    yosys(f"read_slang {rtl_files()}; hierarchy -check")


def test_top_elaborates_without_loops_or_undriven_nets():
    assert (harness.RTL / "sicfwd_top.sv").is_file(), "rtl/sicfwd_top.sv is missing"
    yosys(f"read_slang {rtl_files()}; hierarchy -check -top sicfwd_top; proc; opt; check -assert")


@pytest.mark.parametrize("module", LEAF_MODULES)
def test_leaf_synthesises_without_latches(module):
    source = harness.RTL / f"{module}.sv"
    assert source.is_file(), f"{source} is missing"
    sources = [source] + ([harness.RTL / "sicfwd_sync.sv"] if module != "sicfwd_sync" else [])
    if module == "sicfwd_prbs7_check":
        sources.append(harness.RTL / "sicfwd_counter_sat.sv")
    names = " ".join(str(path) for path in sources)
    log = yosys(f"read_slang {names}; synth -top {module}; select -assert-none t:$dlatch t:$_DLATCH_*; stat")
    print(log[-400:])
