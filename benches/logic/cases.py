"""Cases of the two-die logic bench."""

import json
import os
import pathlib
import random

import numpy as np

import link_tables

ROOT = pathlib.Path(__file__).resolve().parents[2]
LANES = 16
UI_PS = 500
WORD_PS = 8000

# A code that shows an error over its 256 words with at least this probability may fail in a run
SOFT_ERROR = 0.01


def link_path(corner):
    """The link model's own file for the long route, or the synthetic one when asked for."""
    if os.environ.get("SICFWD_LOGIC_LINK") == "synthetic":
        return ROOT / "tests" / "cases" / f"link_synthetic_{corner}.json"
    return ROOT / "tests" / "cases" / f"link_{corner}_long.json"


def random_lanes(count, seed, skew_words=2):
    """Random divider phases and lane-to-lane skew up to skew_words words of 16 bits."""
    rng = random.Random(seed)
    return {lane: {"start_decision": rng.choice([0, 2, 4, 6]),
                   "skew_ps": rng.randrange(0, skew_words * WORD_PS + 1, 50)}
            for lane in range(count)}


# Each case names its cocotb test, its corner, the lanes it enables into each die and what
# it changes in them. Lanes into die A are trained by die A.
CASES = {
    "normal_tt": dict(test="normal", corner="tt", lanes_a=16, lanes_b=16, random=True,
                      idle_words=125, phase_b_ps=2700),
    "normal_ss": dict(test="normal", corner="ss", lanes_a=4, lanes_b=4, random=True,
                      idle_words=125, phase_b_ps=5100),
    "normal_ff": dict(test="normal", corner="ff", lanes_a=4, lanes_b=4, random=True,
                      idle_words=125, phase_b_ps=700),
    "offset_range": dict(test="offset_range", corner="tt", lanes_a=2, lanes_b=1,
                         into_a={1: {"offset_even_v": 0.150, "offset_odd_v": 0.150}},
                         into_b={0: {"offset_even_v": -0.004, "offset_odd_v": -0.150}}),
    "ber_1e4": dict(test="ber_1e4", corner="tt", lanes_a=2, lanes_b=1,
                    into_a={1: {"best_error": 1e-4}}),
    "no_partner": dict(test="no_partner", corner="tt", lanes_a=1, lanes_b=1),
    "staggered_reset": dict(test="staggered_reset", corner="tt", lanes_a=1, lanes_b=1),
    "reset_in_step": dict(test="reset_in_step", corner="tt", lanes_a=1, lanes_b=1),
    "settle_latency": dict(test="settle_latency", corner="tt", lanes_a=3, lanes_b=1,
                           into_a={0: {"latency_words": 0, "offset_even_v": 0.010, "offset_odd_v": 0.010},
                                   1: {"latency_words": 4, "offset_even_v": 0.010, "offset_odd_v": 0.010},
                                   2: {"latency_words": 8, "offset_even_v": 0.010, "offset_odd_v": 0.010}},
                           settle=16),
    "eye_fraction": dict(test="eye_fraction", corner="ff", lanes_a=4, lanes_b=1,
                         into_a={lane: {"delay_shift_s": -lane * 2e-12} for lane in range(4)}),
    "equal_eyes": dict(test="equal_eyes", corner="tt", lanes_a=1, lanes_b=1,
                       into_a={0: {"linear_delay": True}}),
    "noisy_edge": dict(test="noisy_edge", corner="tt", lanes_a=1, lanes_b=1,
                       into_a={0: {"noise_rms_v": 0.028}}),
    "drift_track": dict(test="drift_track", corner="tt", lanes_a=1, lanes_b=1,
                        into_a={0: {"delay_shift_s": 220e-12, "upper_steps": 1.25}}),
    "bursts": dict(test="bursts", corner="tt", lanes_a=2, lanes_b=2, random=True, idle_words=0),
}


def lane_settings(case, die):
    """Per-lane channel settings of the lanes into one die."""
    count = case["lanes_" + die]
    lanes = {lane: {} for lane in range(count)}
    if case.get("random"):
        seed = 11 if die == "a" else 23
        for lane, values in random_lanes(count, seed).items():
            lanes[lane].update(values)
    for lane, values in case.get("into_" + die, {}).items():
        lanes[lane].update(values)
    return lanes


def prepare(name, folder, table_cache):
    """Write the channel files of one case and return what the case expects of each lane."""
    case = CASES[name]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = link_path(case["corner"])
    link = link_tables.load_link(path)
    expect = {"link": str(path.relative_to(ROOT)), "trim_step_v": link["trim_step_v"],
              "lanes": {"a": {}, "b": {}}}

    for die, base in (("a", 0), ("b", LANES)):
        lanes = lane_settings(case, die)
        for lane in range(LANES):
            index = base + lane
            if lane not in lanes:
                link_tables.write_lane(folder, index, link, {"enabled": False}, folder / "unused.mem")
                continue
            values = dict(lanes[lane])
            lane_link = link
            if values.get("linear_delay"):
                lane_link = dict(link)
                first, last = link["clock_delay_s"][0], link["clock_delay_s"][-1]
                lane_link["clock_delay_s"] = list(np.linspace(first, last, 128))
            if values.get("upper_steps"):
                # Longer steps above code 50 make the windows there narrower in codes
                lane_link = dict(link)
                delay = np.array(link["clock_delay_s"])
                delay[51:] += (values["upper_steps"] - 1.0) * (delay[51:] - delay[50])
                lane_link["clock_delay_s"] = list(delay)
            noise = values.get("noise_rms_v", link["noise_rms_v"])
            if "best_error" in values:
                noise = link_tables.noise_for_error(link, values["best_error"])
                values["noise_rms_v"] = noise
            key = (str(path), round(noise, 9))
            if key not in table_cache:
                tables = link_tables.parity_tables(link, noise_rms_v=noise)
                table_file = folder.parent / f"table_{case['corner']}_{len(table_cache)}.mem"
                link_tables.write_table(table_file, tables)
                table_cache[key] = (table_file.resolve(), tables)
            table_file, tables = table_cache[key]
            link_tables.write_lane(folder, index, lane_link, values, table_file)

            errors = link_tables.code_errors(lane_link, tables, values)
            failing = errors > 0.5
            window = link_tables.expected_window(failing)
            offset_even = values.get("offset_even_v", link["offset_v"])
            offset_odd = values.get("offset_odd_v", link["offset_v"])
            expect["lanes"][die][lane] = {
                "window": window,
                "windows": link_tables.windows_of(failing),
                "windows_soft_failing": link_tables.windows_of(errors > SOFT_ERROR),
                "offset_even_v": offset_even,
                "offset_odd_v": offset_odd,
                "failing": "".join("x" if fail else "." for fail in failing),
            }
    (folder / "unused.mem").write_text("00000000\n")
    (folder / "expect.json").write_text(json.dumps(expect, indent=1))
    return expect
