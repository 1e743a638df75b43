"""Timing of the offset training deck against the logic's trim sequence"""

import copy
import json
import random
import resource
import shutil
import sys
from pathlib import Path

import pytest

import trim_timing
from trim_timing import TimingError

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
DECK = ROOT / "benches" / "offset_training.sp"
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "logic_leaf" / "trim_timing"
sys.path.insert(0, str(BENCH))

# Train one lane each way on dies of one lane
# The sideband exchanges around the trim step and the count windows move with die B's clock
# phase, so the run keeps the logic bench's default phase.
CASE = "trim_timing"
LANES = 1
PHASE_B_PS = 1300
SEED = 1

# Clock edges of die B, channel words and FIFO placement of the synthetic sequence
ORIGIN_PS = 2300
WORD_PS = 8000
FIRST_RISE_PS = 16001
FIFO_PHASE, FIFO_LAG = 1, 6


def cpu_seconds():
    """CPU time of this process and of its finished children."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


@pytest.fixture(scope="module")
def logic_figures():
    """Train from reset in Icarus and take the figures of die B's lane 0."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the path"
    # The runner keeps numpy's BLAS on one thread only if it comes before numpy
    from sicfwd import logic_bench
    import cases
    from cocotb_tools.runner import get_results

    before = cpu_seconds()
    cases.CASES.setdefault(CASE, dict(test="trim_sequence", corner="tt", lanes_a=LANES, lanes_b=LANES))
    print(f"building the two-die testbench with {LANES} lane a die in {BUILD}", flush=True)
    runner = logic_bench.build(BUILD / "sim", LANES)
    folder = BUILD / "case"
    if folder.exists():
        shutil.rmtree(folder)
    print("writing the channel files", flush=True)
    cases.prepare(CASE, folder, {})

    print("training from reset until die B's lane 0 has trimmed and locked on PRBS7", flush=True)
    record_path = folder / "record.json"
    results = runner.test(hdl_toplevel="tb_logic", test_module="trim_timing_bench", testcase="trim_sequence",
                          test_dir=folder, build_dir=BUILD / "sim", seed=SEED,
                          plusargs=[f"+channel_dir={folder}", f"+phase_b_ps={PHASE_B_PS}"],
                          extra_env={"TRIM_TIMING_RECORD": str(record_path)},
                          results_xml=str(folder / "results.xml"), log_file=str(folder / "sim.log"))
    tests, failed = get_results(results)
    assert tests == 1 and failed == 0, f"the trim run failed, see {folder / 'sim.log'}"
    assert record_path.is_file(), f"the trim run wrote no record in {record_path}"

    print("taking the figures from the record", flush=True)
    figures = trim_timing.measure(json.loads(record_path.read_text()))
    print(f"trim run: {cpu_seconds() - before:.1f} CPU seconds for tables, build and simulation", flush=True)
    return figures


def test_deck_matches_logic(logic_figures):
    figures = logic_figures

    # Print the logic's figures, which stand even when the deck cannot be read
    print("figures of the logic, each time in ns")
    for name in trim_timing.PARAMETERS:
        values = figures[name] if isinstance(figures[name], list) else [figures[name]]
        shown = ", ".join(f"{value}" if name == "fast_words" else f"{value / 1000:g}" for value in values)
        print(f"{name:<14}{shown}")
    print(f"{'code writes':<14}{figures['writes']}")
    for number, window in enumerate(figures["windows"]):
        print(f"count {number}: write at {window['write_ps'] / 1000:g} ns, even decisions "
              f"{window['even'][0] / 1000:g} to {window['even'][1] / 1000:g} ns, odd "
              f"{window['odd'][0] / 1000:g} to {window['odd'][1] / 1000:g} ns after it")

    # Compare the deck's parameters with them
    print(f"reading {DECK}")
    deck, writes = trim_timing.read_deck(DECK)
    print(f"{'parameter':<14}{'deck':>10}")
    for name in trim_timing.PARAMETERS:
        print(f"{name:<14}{deck[name]:>10g}")
    print(f"{'code writes':<14}{writes:>10}")
    problems = trim_timing.compare(deck, writes, figures)
    assert not problems, "the deck's timing is not the logic's:\n" + "\n".join(problems)


# Synthetic records of the logic's sequence on a die of one lane
def cycle_word(cycle, values):
    """Word of a cycle for pairing phase 1 and lag 6: bytes 2k - 17 and 2k - 16."""
    return values[2 * cycle - 17] | (values[2 * cycle - 16] << 8)


def synthetic_record(settles=(9,) * 7, fast_words=64, trim_wait_cycles=251, cal_lead_cycles=2, cal_hold_cycles=3,
                     seed=3):
    """A record of the trim sequence with 7 code writes and the counts that follow them.

    The lane's cal_en rises cal_lead_cycles after dcoc_fast and falls cal_hold_cycles after the
    engine's, which spans the trim passes.
    """
    rng = random.Random(seed)
    total = 40 + fast_words + trim_wait_cycles + 4 + sum(settles) + 13 * len(settles) + 40
    values = [rng.randrange(256) for _ in range(2 * total + 8)]
    rows = {}

    def row(cycle, **fields):
        sample = dict(time=ORIGIN_PS + WORD_PS * cycle + WORD_PS // 2, word=cycle_word(cycle, values), valid=1,
                      count_ones=0, clear=0, hold=0, write=0, busy=0, stage=0, index=0, **{"pass": 0},
                      verify=0, count=0, deskew=0, rotation=0)
        sample.update(fields)
        rows[cycle] = sample

    for cycle in range(9, total):
        row(cycle)

    # Raise the lane's cal_en with fast mode, then start the engine's trim and write the first
    # code in the setup pass
    fast = 40
    edges = [["dcoc_fast_o", ORIGIN_PS, 0], ["cal_en_o", ORIGIN_PS, 0], ["engine_cal_en_o", ORIGIN_PS, 0],
             ["trim_even_o", ORIGIN_PS, 0], ["trim_odd_o", ORIGIN_PS, 0],
             ["dcoc_fast_o", ORIGIN_PS + WORD_PS * fast, 1],
             ["cal_en_o", ORIGIN_PS + WORD_PS * (fast + cal_lead_cycles), 1],
             ["dcoc_fast_o", ORIGIN_PS + WORD_PS * (fast + fast_words), 0]]
    cycle = fast + fast_words + trim_wait_cycles
    edges.append(["engine_cal_en_o", ORIGIN_PS + WORD_PS * cycle, 1])
    for index in range(4):
        row(cycle + index, busy=1, stage=1, index=index, write=int(index == 3))
    cycle += 4

    # Settle, count 8 words and capture, then read the count and write in the next pass
    for number, settle in enumerate(settles):
        for _ in range(settle):
            row(cycle, busy=1, stage=2, clear=1)
            cycle += 1
        ones = [0, 0]
        for _ in range(8):
            row(cycle, busy=1, stage=3, count_ones=1)
            for position in range(16):
                ones[position % 2] += (rows[cycle]["word"] >> position) & 1
            cycle += 1
        row(cycle, busy=1, stage=4)
        cycle += 1
        verify = int(number == len(settles) - 1)
        for index in range(4):
            row(cycle + index, busy=1, stage=1, index=index, verify=verify, write=int(index == 3),
                count=(ones[0] << 6) | (ones[1] << 13) if index == 0 else 0, **{"pass": 1})
        cycle += 4
        if verify:
            edges += [["engine_cal_en_o", ORIGIN_PS + WORD_PS * cycle, 0],
                      ["cal_en_o", ORIGIN_PS + WORD_PS * (cycle + cal_hold_cycles), 0]]
        else:
            edges += [["trim_odd_o", ORIGIN_PS + WORD_PS * cycle, number + 1],
                      ["trim_even_o", ORIGIN_PS + WORD_PS * cycle, number + 1]]

    return {
        "finished": True,
        "status": trim_timing.LANE_READY,
        "locked": True,
        "clock_b_first_rise_ps": ORIGIN_PS,
        "channel": {"first_edge_ps": 3000, "latency_ps": 8300, "start_decision": 0, "odd_offset_ps": 6,
                    "skew_ps": 0, "drift_ps": 0},
        "delays_ps": [1000] * 128,
        "edges": edges,
        "words": [[FIRST_RISE_PS + 4000 * number, value] for number, value in enumerate(values)],
        "cycles": [[rows[cycle][field] for field in trim_timing.CYCLE_FIELDS] for cycle in sorted(rows)],
    }


@pytest.mark.parametrize("lead", [2, 0])
def test_synthetic_known_answer(lead):
    print(f"figures of a synthetic sequence with cal_en {lead} cycles after dcoc_fast, worked out by hand")
    figures = trim_timing.measure(synthetic_record(cal_lead_cycles=lead))
    # Cycle k shows bytes 2k - 17 and 2k - 16, whose decisions 16k - 136 to 16k - 121 lie at
    # 4000 + 500 d ps (6 ps later for odd d). A write on edge kw is counted from cycle kw + 9.
    # dcoc_fast falls on edge 104, the first code is written on edge 359 and the engine's cal_en
    # falls on edge 513, 3 edges before the lane's.
    assert figures["fifo"] == {"phase": FIFO_PHASE, "lag": FIFO_LAG}
    assert figures["fast_words"] == 64
    assert figures["cal_rise"] == lead * WORD_PS
    assert figures["first_write"] == 2040000
    assert figures["write_period"] == [176000]
    assert figures["count_start"] == [5700]
    assert figures["count_end"] == [69206]
    assert figures["cal_fall"] == 3296000
    assert figures["trim_ps"] == [ORIGIN_PS + 355 * WORD_PS, ORIGIN_PS + 513 * WORD_PS]
    assert figures["writes"] == 7
    assert all(window["even"] == [5700, 68700, 64] and window["odd"] == [6206, 69206, 64]
               for window in figures["windows"])


@pytest.mark.parametrize("longer", [1, 5])
def test_synthetic_uneven_counts(longer):
    print(f"count {longer} settles one cycle longer than the others")
    settles = [9] * 7
    settles[longer] = 10
    figures = trim_timing.measure(synthetic_record(settles=settles))
    assert figures["count_start"] == [5700, 13700]
    assert figures["count_end"] == [69206, 77206]
    assert figures["write_period"] == [176000, 184000]
    deck, writes = trim_timing.read_deck(CASES / "trim_timing_deck.sp")
    problems = trim_timing.compare(deck, writes, figures)
    assert any(problem.startswith("count_start") and "13.7" in problem for problem in problems)
    assert any(problem.startswith("count_end") and "77.206" in problem for problem in problems)
    assert any(problem.startswith("write_period") and "not evenly spaced" in problem for problem in problems)


def test_synthetic_fifo_needs_one_alignment():
    print("a record whose bytes are all equal places the FIFO in more than one way")
    record = synthetic_record()
    record["words"] = [[time, 0x5a] for time, _ in record["words"]]
    for sample in record["cycles"]:
        sample[1] = 0x5a5a
    with pytest.raises(TimingError, match="FIFO alignments"):
        trim_timing.measure(record)


def test_synthetic_count_must_match_logic():
    print("a count that the logic read unlike the words taken fails")
    record = synthetic_record()
    field = {name: position for position, name in enumerate(trim_timing.CYCLE_FIELDS)}
    read = next(sample for sample in record["cycles"]
                if sample[field["stage"]] == 1 and sample[field["index"]] == 0 and sample[field["pass"]] == 1)
    read[field["count"]] += 1 << 6
    with pytest.raises(TimingError, match="ones"):
        trim_timing.measure(record)


@pytest.mark.parametrize("damage, message", [
    ("no dcoc_fast pulse", "dcoc_fast did not rise and fall"),
    ("no cal_en of the engine", "the engine's cal_en did not rise and fall"),
    ("cal_en falling off the clk edges", "off the clk edges"),
    ("cal_en falling before the engine's", "does not cover the engine's trim"),
    ("cal_en rising after the engine's", "does not cover the engine's trim"),
    ("a lane that is not ready", "not ready"),
    ("a trim change a cycle after its write", "at no code write"),
    ("a first write away from level 32", "not code 0"),
])
def test_synthetic_broken_sequences_fail(damage, message):
    print(f"a record with {damage} fails")
    record = synthetic_record()
    edges = record["edges"]
    lane_fall = next(edge for edge in edges if edge[0] == "cal_en_o" and edge[2] == 0 and edge[1] > ORIGIN_PS)
    if damage.startswith("no dcoc_fast"):
        record["edges"] = [edge for edge in edges if edge[0] != "dcoc_fast_o"]
    elif damage.startswith("no cal_en"):
        record["edges"] = [edge for edge in edges if edge[0] != "engine_cal_en_o"]
    elif damage.endswith("clk edges"):
        lane_fall[1] += 500
    elif damage.startswith("cal_en falling"):
        lane_fall[1] = next(edge[1] for edge in edges if edge[0] == "engine_cal_en_o" and edge[2] == 0
                            and edge[1] > ORIGIN_PS) - WORD_PS
    elif damage.startswith("cal_en rising"):
        lane_rise = next(edge for edge in edges if edge[0] == "cal_en_o" and edge[2] == 1)
        lane_rise[1] = next(edge[1] for edge in edges if edge[0] == "engine_cal_en_o" and edge[2] == 1) + WORD_PS
    elif damage.startswith("a lane"):
        record["status"] = 3
    elif damage.startswith("a trim change"):
        change = next(edge for edge in edges if edge[0] == "trim_even_o" and edge[2] == 1)
        change[1] += WORD_PS
    else:
        first_write = trim_timing.measure(synthetic_record())["write_ps"][0]
        edges.append(["trim_odd_o", first_write, 33])
    with pytest.raises(TimingError, match=message):
        trim_timing.measure(record)


def test_read_deck_known_answer():
    print("parameters and code writes of the synthetic deck")
    deck, writes = trim_timing.read_deck(CASES / "trim_timing_deck.sp")
    assert deck == {"fast_words": 64, "cal_rise": 16, "first_write": 2040, "write_period": 176,
                    "count_start": 5.7, "count_end": 69.2, "cal_fall": 3296}
    assert writes == 7


@pytest.mark.parametrize("name, message", [
    ("trim_timing_missing.sp", "no .param line for count_end"),
    ("trim_timing_garbled.sp", "write_period = '176ns' is not a plain number"),
    ("no_such_deck.sp", "the deck is missing"),
])
def test_read_deck_rejects(name, message):
    print(f"{name} is refused")
    with pytest.raises(TimingError, match=message):
        trim_timing.read_deck(CASES / name)


def test_compare_known_answer():
    print("the synthetic deck matches the synthetic sequence, and each parameter moved does not")
    figures = trim_timing.measure(synthetic_record())
    deck, writes = trim_timing.read_deck(CASES / "trim_timing_deck.sp")
    assert trim_timing.compare(deck, writes, figures) == []

    # Move each control edge by a clk cycle and each decision time by just over a bit time
    steps = {"fast_words": 1, "cal_rise": 8, "first_write": 8, "write_period": 8, "cal_fall": 8,
             "count_start": 0.51, "count_end": 0.51}
    for name, step in steps.items():
        for sign in (1, -1):
            moved = copy.deepcopy(deck)
            moved[name] += sign * step
            problems = trim_timing.compare(moved, writes, figures)
            assert len(problems) == 1 and problems[0].startswith(name), (name, sign, problems)

    # Keep each decision time within a bit time
    for name in ("count_start", "count_end"):
        moved = copy.deepcopy(deck)
        moved[name] += 0.49
        assert trim_timing.compare(moved, writes, figures) == []


def test_compare_counts_writes():
    print("a deck that writes 8 codes fails against 7 writes of the logic")
    figures = trim_timing.measure(synthetic_record())
    deck, writes = trim_timing.read_deck(CASES / "trim_timing_writes.sp")
    assert writes == 8
    problems = trim_timing.compare(deck, writes, figures)
    assert problems == ["the deck writes 8 codes, the logic wrote 7"]
