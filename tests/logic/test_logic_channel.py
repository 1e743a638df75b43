"""Link model channel of the logic bench: word path, calibration and noise"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
sys.path.insert(0, str(BENCH))

import link_tables  # noqa: E402

LINK = ROOT / "tests" / "cases" / "link_synthetic_tt.json"
PHASE_WORDS = 256


def bit_errors(link, tables, code):
    """Error probability of the first and second slicer's decisions at one deskew code."""
    column = int(round(-link_tables.RESIDUAL_LOW_V / link_tables.RESIDUAL_STEP_V))
    errors = [0.5 * (one[:, column] + zero[:, column]) for one, zero in tables]
    reference = link_tables.reference_time_s(link) * 1e12
    delay = link["clock_delay_s"][code] * 1e12
    result = []
    for extra in (0.0, 500.0 + link["odd_offset_s"] * 1e12):
        relative = round(delay + extra - reference)
        result.append(errors[((relative + 250) // 500) % 2][int((relative + 250) % 500)])
    return result


def rising_edge_mask(link, code):
    """Bits of a word decided from rising-edge launches, for a lane starting at decision 0."""
    reference = round(link_tables.reference_time_s(link) * 1e12)
    delay = round(link["clock_delay_s"][code] * 1e12)
    odd_offset = round(link["odd_offset_s"] * 1e12)
    mask = 0
    for bit in range(8):
        index = (delay + bit * 500 + (odd_offset if bit % 2 else 0) - reference + 250) // 500
        if index % 2 == 0:
            mask |= 1 << bit
    return mask


def trim_code(signed):
    """Sign-magnitude trim code of a signed trim, a set sign bit for positive."""
    return 32 + signed if signed >= 0 else -signed


@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    """Write five channels, compile the harness and run it once."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the path"
    folder = tmp_path_factory.mktemp("channel")
    link = link_tables.load_link(LINK)

    # A falling-edge pulse unlike the rising one, so that both paths must pick the launch edge
    pulse = np.asarray(link["pulse_v"])
    link["odd_pulse_v"] = list(0.7 * np.roll(pulse, 30))

    # Tables: the link's own, a noisy one, a noise-free one and one that flips every rising-edge bit
    print("computing the decision tables", flush=True)
    tables = link_tables.parity_tables(link)
    link_tables.write_table(folder / "table_link.mem", tables)
    link_tables.write_table(folder / "table_noisy.mem", link_tables.parity_tables(link, noise_rms_v=0.028))
    one, zero = tables[0]
    clean = (np.zeros_like(one), np.zeros_like(zero))
    link_tables.write_table(folder / "table_clean.mem", [clean, clean])
    link_tables.write_table(folder / "table_rising.mem", [(np.ones_like(one), np.ones_like(zero)), clean])

    # A calibration offset at which a signed trim of 3 decides one a quarter of the time
    from scipy.stats import norm
    signed = 3
    cal_offset = signed * link["trim_step_v"] + link["noise_rms_v"] * norm.ppf(0.25)
    expected_ones = float(link_tables.one_probabilities(cal_offset, link["trim_step_v"], link["noise_rms_v"])[signed + 31])

    # Pairs: plain, skewed with the calibration offset, odd first decision with unequal offsets and
    # latency, noisy; then pair 0 noise-free
    lanes = [
        ({}, "table_link.mem"),
        ({"skew_ps": 3000, "start_decision": 2, "offset_even_v": cal_offset, "offset_odd_v": cal_offset},
         "table_link.mem"),
        ({"start_decision": 1, "offset_even_v": 0.010, "offset_odd_v": -0.010, "latency_words": 4},
         "table_link.mem"),
        ({"noise_rms_v": 0.028}, "table_noisy.mem"),
        ({"seed": 1}, "table_clean.mem"),
        ({"seed": 1}, "table_rising.mem"),
    ]
    for index, (lane, table) in enumerate(lanes):
        link_tables.write_lane(folder, index, link, lane, (folder / table).resolve())

    # Codes where both slicers see no error and where both see the most
    errors = [bit_errors(link, tables, code) for code in range(128)]
    pass_code = int(np.argmin([max(pair) for pair in errors]))
    fail_code = int(np.argmax([min(pair) for pair in errors]))
    assert max(errors[pass_code]) < 1e-12, f"no error-free code, best {errors[pass_code]}"
    assert min(errors[fail_code]) > 0.1, f"no closed code, worst {errors[fail_code]}"

    binary = folder / "harness.vvp"
    sources = [BENCH / "logic_channel.sv", Path(__file__).with_name("channel_harness.sv")]
    print(f"compiling {[source.name for source in sources]}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-s", "channel_harness", "-o", str(binary)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    arguments = [f"+channel_dir={folder}", f"+pass_code={pass_code}", f"+fail_code={fail_code}",
                 f"+cal_trim={trim_code(signed)}", f"+phase_words={PHASE_WORDS}"]
    print(f"running vvp {' '.join(arguments)}", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, cwd=folder)
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stderr

    counts = {}
    for name, pattern in (("words", r"^words compared: (\d+)$"), ("mismatches", r"^word mismatches: (\d+)$"),
                          ("ones", r"^calibration ones: (\d+) of (\d+)$"),
                          ("passing", r"^passing code words changed: (\d+) of (\d+)$"),
                          ("failing", r"^failing code words changed: (\d+) of (\d+)$"),
                          ("rising", r"^rising-edge flips: ([0-9a-f]{2}) in (\d+) of (\d+) words$")):
        found = re.findall(pattern, result.stdout, re.MULTILINE)
        assert len(found) == 1, f"the harness printed no single line for {name}"
        counts[name] = tuple(int(value, 16 if name == "rising" and index == 0 else 10)
                             for index, value in enumerate(np.atleast_1d(found[0])))
    counts["rising_expected"] = rising_edge_mask(link, pass_code)
    return counts, expected_ones


def test_word_path_matches_reference(channel_run):
    """Every word of the word path equals the per-decision reference, through calibration and data."""
    counts, _ = channel_run
    words, = counts["words"]
    mismatches, = counts["mismatches"]
    assert words > 4 * 1500, f"only {words} words compared"
    assert mismatches == 0, f"{mismatches} of {words} words differ from the reference"


def test_calibration_ones(channel_run):
    """In calibration the share of ones follows the trim's probability, not its mirror image."""
    counts, expected = channel_run
    ones, decisions = counts["ones"]
    assert decisions == 8 * PHASE_WORDS
    assert abs(expected - 0.25) < 1e-6
    assert abs(ones / decisions - expected) < 0.05, f"{ones} ones in {decisions}, expected {expected:.3f}"


def test_noise_only_where_the_eye_is_closed(channel_run):
    """An open code leaves every word as sent, a closed code changes most of them."""
    counts, _ = channel_run
    changed, words = counts["passing"]
    assert words == PHASE_WORDS and changed == 0, f"{changed} of {words} words changed at the open code"
    changed, words = counts["failing"]
    assert words == PHASE_WORDS and changed > words // 2, f"{changed} of {words} words changed at the closed code"


def test_missing_channel_folder_fails(tmp_path):
    """A channel with no +channel_dir stops the simulation with an error."""
    binary = tmp_path / "harness.vvp"
    sources = [BENCH / "logic_channel.sv", Path(__file__).with_name("channel_harness.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "channel_harness", "-o", str(binary)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+pass_code=1", "+fail_code=2", "+cal_trim=33",
                             "+phase_words=8"], capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout, flush=True)
    assert result.returncode != 0 and "no +channel_dir" in result.stdout + result.stderr


def test_launch_edge_tables(channel_run):
    """A table that flips every rising-edge bit flips exactly those bits of each word."""
    counts, _ = channel_run
    mask, same, words = counts["rising"]
    expected = counts["rising_expected"]
    assert words == PHASE_WORDS and same == words, f"the flipped bits changed in {words - same} of {words} words"
    assert mask == expected, f"flipped bits {mask:02x}, rising-edge bits {expected:02x}"
    assert mask not in (0x00, 0xff)
