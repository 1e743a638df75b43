"""Trim sequence timing: the deck's parameters and the logic's own figures"""

import bisect
import re
from pathlib import Path

PARAMETERS = ("fast_words", "cal_rise", "first_write", "write_period", "count_start", "count_end", "cal_fall")
DECISION_PARAMETERS = ("count_start", "count_end")
UI_PS = 500
WORD_PS = 8000
CHANNEL_WORD_PS = 4000
MAX_FIFO_LAG = 32

# Columns of a cycle sample in the record
CYCLE_FIELDS = ("time", "word", "valid", "count_ones", "clear", "hold", "write", "busy", "stage",
                "index", "pass", "verify", "count", "deskew", "rotation")
STAGE_PASS = 1
PASS_TRIM_SETUP, PASS_TRIM = 0, 1
LANE_READY = 2


class TimingError(ValueError):
    """A deck or a record that cannot be read, or a sequence that the figures cannot come from."""


def read_deck(path):
    """The seven timing parameters of the deck in ns, and the number of codes that its search writes."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: the deck is missing")
    values = {}
    loops = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if re.match(r"\.param\b", text, re.IGNORECASE):
            body = text[len(".param"):]
            pairs = re.findall(r"\s*(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", body)
            if not pairs or "".join(f"{name}={value}" for name, value in pairs) != re.sub(r"\s+", "", body):
                raise TimingError(f"{path}:{number}: .param line not read: {text!r}")
            for name, value in pairs:
                if name not in PARAMETERS:
                    continue
                if name in values:
                    raise TimingError(f"{path}:{number}: {name} is given twice")
                if not re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", value):
                    raise TimingError(f"{path}:{number}: {name} = {value!r} is not a plain number of ns")
                values[name] = float(value)
        found = re.match(r"while\s+count\s*<\s*(\S+)\s*$", text)
        if found:
            loops.append((number, found.group(1)))
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise TimingError(f"{path}: no .param line for {', '.join(missing)}")
    if len(loops) != 1:
        raise TimingError(f"{path}: {len(loops)} code loops (while count < N) where one was expected")
    number, bound = loops[0]
    if not bound.isdigit():
        raise TimingError(f"{path}:{number}: the code loop's bound {bound!r} is not a whole number")
    return values, int(bound)


def _edges(record, name):
    return [(time, value) for control, time, value in record["edges"] if control == name]


def _pulse(record, name, label):
    """Rise and fall of a control that must pulse once after reset."""
    changes = [(time, value) for time, value in _edges(record, name) if value != -1]
    levels = [value for _, value in changes]
    while levels and levels[0] == 0:
        changes, levels = changes[1:], levels[1:]
    if levels[:2] != [1, 0]:
        raise TimingError(f"{label} did not rise and fall: changes {changes}")
    if len(levels) > 2:
        raise TimingError(f"{label} pulsed more than once: changes {changes}")
    return changes[0][0], changes[1][0]


def _level_at(record, name, time):
    """Level of a control at a time, a change at that time included."""
    levels = [value for edge_time, value in sorted(_edges(record, name), key=lambda edge: edge[0])
              if edge_time <= time]
    if not levels or levels[-1] == -1:
        raise TimingError(f"{name} is not known at {time} ps")
    return levels[-1]


def _cycles(record):
    width = len(CYCLE_FIELDS)
    rows = []
    for sample in record["cycles"]:
        if len(sample) != width:
            raise TimingError(f"a cycle sample has {len(sample)} fields, expected {width}")
        rows.append(dict(zip(CYCLE_FIELDS, sample)))
    if not rows:
        raise TimingError("the record holds no cycles")
    return rows


def _channel_words(record):
    """Rise times and values of the channel's words, numbered in their order from the first."""
    rises = [time for time, _ in record["words"]]
    values = [value for _, value in record["words"]]
    if not rises:
        raise TimingError("the record holds no channel words")
    return rises, values


def _pair_low(rises, sample_ps, phase, lag):
    """First byte of the pair that a cycle's word holds, for a FIFO pairing and lag."""
    last = bisect.bisect_left(rises, sample_ps - WORD_PS // 2) - 1
    return 2 * ((last - phase - 1) // 2 - lag) + phase


def fifo_alignment(record, start_ps, end_ps):
    """Pairing and lag of the receive FIFO, from the words that the lane shows between two times.

    Each sample's word is the byte pair (2k + phase, 2k + phase + 1), where k is the last pair
    complete before the sample's clk edge less the lag. Exactly one phase and lag must match
    every word of the span.
    """
    rises, values = _channel_words(record)
    samples = [row for row in _cycles(record) if start_ps <= row["time"] <= end_ps]
    if not samples:
        raise TimingError(f"no cycles between {start_ps} and {end_ps} ps")
    for row in samples:
        if row["valid"] != 1 or row["word"] < 0:
            raise TimingError(f"the lane's word is not valid at {row['time']} ps")
    matches = []
    for phase in (0, 1):
        for lag in range(MAX_FIFO_LAG):
            good = True
            for row in samples:
                low = _pair_low(rises, row["time"], phase, lag)
                if low < 0 or values[low] < 0 or values[low + 1] < 0 or \
                        values[low] | (values[low + 1] << 8) != row["word"]:
                    good = False
                    break
            if good:
                matches.append((phase, lag))
    if len(matches) != 1:
        raise TimingError(f"{len(matches)} FIFO alignments match the lane's words from {start_ps} to "
                          f"{end_ps} ps, where exactly one must: {matches}")
    return matches[0]


def measure(record):
    """The seven figures of the logic's trim sequence, with what they were taken from.

    fast_words is in words of 8 ns and every other time in ps. cal_rise is taken from the rise of
    dcoc_fast, first_write and cal_fall from its fall. write_period, count_start and count_end
    list each value that occurs, lowest first.
    """
    for key in ("status", "edges", "words", "cycles", "channel", "delays_ps", "clock_b_first_rise_ps"):
        if key not in record:
            raise TimingError(f"the record has no {key}")
    if record.get("status") != LANE_READY:
        raise TimingError(f"die B's lane 0 ended its trim with status {record.get('status')}, not ready")
    rows = _cycles(record)
    clock_origin = record["clock_b_first_rise_ps"]

    # Find the pulses and check that every control moves on a clk edge
    # The engine's cal_en spans the trim passes, and the lane's cal_en must hold over all of it.
    fast_rise, fast_fall = _pulse(record, "dcoc_fast_o", "dcoc_fast")
    cal_rise, cal_fall = _pulse(record, "cal_en_o", "cal_en")
    trim_start, trim_end = _pulse(record, "engine_cal_en_o", "the engine's cal_en")
    if not cal_rise <= trim_start < trim_end <= cal_fall:
        raise TimingError(f"cal_en from {cal_rise} to {cal_fall} ps does not cover the engine's trim "
                          f"from {trim_start} to {trim_end} ps")
    for name, time, value in record["edges"]:
        if time >= fast_rise and (time - clock_origin) % WORD_PS:
            raise TimingError(f"{name} changed to {value} at {time} ps, off the clk edges of die B")

    # Find the code writes and the verify write, and tie each trim change to a code write
    writes, verify_writes = [], []
    for row in rows:
        if row["write"] == 1 and row["busy"] == 1 and trim_start <= row["time"] <= trim_end:
            edge = row["time"] + WORD_PS // 2
            if row["pass"] in (PASS_TRIM_SETUP, PASS_TRIM) and row["verify"] == 0:
                writes.append(edge)
            elif row["pass"] == PASS_TRIM and row["verify"] == 1:
                verify_writes.append(edge)
            else:
                raise TimingError(f"a write of pass {row['pass']} at {edge} ps during the trim")
    if not writes:
        raise TimingError("the logic wrote no trim code")
    if verify_writes != [trim_end]:
        raise TimingError(f"the verify write at {verify_writes} ps is not the fall of the engine's cal_en "
                          f"at {trim_end} ps")
    trim_changes = [(name, time, value) for name, time, value in record["edges"]
                    if name in ("trim_even_o", "trim_odd_o") and cal_rise <= time <= cal_fall]
    for name, time, value in trim_changes:
        if time not in writes:
            raise TimingError(f"{name} changed to {value} at {time} ps, at no code write")

    # Check that the first write sets level 32, sign-magnitude code 0, on both slicers
    for name in ("trim_even_o", "trim_odd_o"):
        code = _level_at(record, name, writes[0])
        if code != 0:
            raise TimingError(f"{name} is code {code} after the first write at {writes[0]} ps, not code 0 "
                              f"(level 32)")

    # Check the channel's word timing at the trim's deskew code
    rises, values = _channel_words(record)
    channel = record["channel"]
    deskew = {row["deskew"] for row in rows if row["time"] >= fast_rise}
    if len(deskew) != 1 or -1 in deskew:
        raise TimingError(f"the deskew code moved during the record: {sorted(deskew)}")
    delay = record["delays_ps"][deskew.pop()] + channel["drift_ps"]
    start = channel["start_decision"]
    if start % 2:
        raise TimingError(f"the channel starts at odd decision {start}, so even bits are odd decisions")
    # Words from before die B left reset may have taken an unknown deskew code, so their times
    # are not checked
    for number, rise in enumerate(rises):
        if rise < fast_rise:
            continue
        expected = (channel["first_edge_ps"] + (start + 7) * UI_PS + 1 + number * CHANNEL_WORD_PS +
                    delay + channel["latency_ps"] + 200)
        if rise != expected:
            raise TimingError(f"channel word {number} rose at {rise} ps, not at {expected} ps")

    def decision_ps(decision):
        return channel["first_edge_ps"] + delay + decision * UI_PS + (channel["odd_offset_ps"] if decision % 2 else 0)

    # Place the FIFO from every word between fast mode and the end of the record
    phase, lag = fifo_alignment(record, fast_rise, rows[-1]["time"])

    # Follow the checker's count. A clear empties it, each counted word waits a cycle in the
    # pending stage, and a hold keeps both.
    counts = []
    taken, pending, ones_pending = [], None, False
    for row in rows:
        if row["time"] < trim_start or row["time"] > trim_end:
            continue
        if row["stage"] == STAGE_PASS and row["index"] == 0 and row["pass"] == PASS_TRIM:
            counts.append({"read_ps": row["time"], "cycles": list(taken), "count": row["count"]})
        if row["clear"] == 1:
            taken, pending, ones_pending = [], None, False
            continue
        if row["hold"] == 1:
            continue
        if ones_pending:
            taken.append(pending)
        if row["count_ones"] == 1:
            pending, ones_pending = row, True
        else:
            pending, ones_pending = None, False

    # Find the decisions of each count and check them against the logic's own count
    windows = []
    for number, count in enumerate(counts):
        if not count["cycles"]:
            raise TimingError(f"count {number} took no words")
        first_cycle = count["cycles"][0]["time"] - WORD_PS // 2
        written = [write for write in writes if write <= first_cycle]
        if not written:
            raise TimingError(f"count {number} took words before the first code write")
        write = written[-1]
        following = min(w for w in writes + [trim_end] if w > write)
        even, odd, ones = [], [], [0, 0]
        for row in count["cycles"]:
            low = _pair_low(rises, row["time"], phase, lag)
            for position in range(16):
                byte = low + position // 8
                decision = start + 8 * byte + position % 8
                if decision % 2 != position % 2:
                    raise TimingError(f"word bit {position} of count {number} is decision {decision}")
                (odd if position % 2 else even).append(decision)
                ones[position % 2] += (row["word"] >> position) & 1
            # The channel draws all of a word's decisions with the trims at its last decision
            first_drawn = rises[low] - channel["latency_ps"] - 200
            last_drawn = rises[low + 1] - channel["latency_ps"] - 200
            if not write < first_drawn < last_drawn < following:
                raise TimingError(f"count {number} took words {low} and {low + 1}, drawn at {first_drawn} "
                                  f"and {last_drawn} ps, outside its code from {write} to {following} ps")
        rtl_ones = [(count["count"] >> 6) & 127, (count["count"] >> 13) & 127]
        if ones != rtl_ones:
            raise TimingError(f"count {number}: the words taken hold {ones} ones (even, odd), the logic "
                              f"counted {rtl_ones}")
        for label, decisions in (("even", even), ("odd", odd)):
            if decisions != list(range(decisions[0], decisions[-1] + 1, 2)):
                raise TimingError(f"count {number}: the {label} decisions are not consecutive")
        windows.append({
            "write_ps": write,
            "words": len(count["cycles"]),
            "even": [decision_ps(even[0]) - write, decision_ps(even[-1]) - write, len(even)],
            "odd": [decision_ps(odd[0]) - write, decision_ps(odd[-1]) - write, len(odd)],
            "start": decision_ps(min(even[0], odd[0])) - write,
            "end": decision_ps(max(even[-1], odd[-1])) - write,
        })
    if [window["write_ps"] for window in windows] != writes:
        raise TimingError(f"counts follow the writes at {[w['write_ps'] for w in windows]} ps, "
                          f"the codes were written at {writes} ps")

    # Take the figures
    if (fast_fall - fast_rise) % WORD_PS:
        raise TimingError(f"fast mode lasted {fast_fall - fast_rise} ps, not whole words")
    periods = sorted({later - earlier for earlier, later in zip(writes, writes[1:])})
    return {
        "fast_words": (fast_fall - fast_rise) // WORD_PS,
        "cal_rise": cal_rise - fast_rise,
        "first_write": writes[0] - fast_fall,
        "write_period": periods,
        "count_start": sorted({window["start"] for window in windows}),
        "count_end": sorted({window["end"] for window in windows}),
        "cal_fall": cal_fall - fast_fall,
        "writes": len(writes),
        "write_ps": writes,
        "fast_ps": [fast_rise, fast_fall],
        "cal_ps": [cal_rise, cal_fall],
        "trim_ps": [trim_start, trim_end],
        "trim_changes": trim_changes,
        "windows": windows,
        "fifo": {"phase": phase, "lag": lag},
        "delay_ps": delay,
    }


def compare(deck, writes, figures):
    """Every way in which the deck differs from the logic's figures, as messages.

    The deck's ns are taken to the nearest ps. Control figures must then equal the logic's,
    which fall on clk edges, and decision times must lie within one bit time of it.
    """
    problems = []
    if writes != figures["writes"]:
        problems.append(f"the deck writes {writes} codes, the logic wrote {figures['writes']}")
    if deck["fast_words"] != figures["fast_words"]:
        problems.append(f"fast_words: deck {deck['fast_words']:g}, logic {figures['fast_words']}")
    for name in ("cal_rise", "first_write", "cal_fall"):
        if round(deck[name] * 1000) != figures[name]:
            problems.append(f"{name}: deck {deck[name]:g} ns, logic {figures[name] / 1000:g} ns")
    periods = figures["write_period"]
    if len(periods) != 1:
        problems.append(f"write_period: the logic's writes are not evenly spaced, "
                        f"{[period / 1000 for period in periods]} ns")
    elif round(deck["write_period"] * 1000) != periods[0]:
        problems.append(f"write_period: deck {deck['write_period']:g} ns, logic {periods[0] / 1000:g} ns")
    for name in DECISION_PARAMETERS:
        wanted = round(deck[name] * 1000)
        for value in figures[name]:
            if abs(value - wanted) > UI_PS:
                problems.append(f"{name}: deck {deck[name]:g} ns, logic {value / 1000:g} ns, "
                                f"more than one bit time apart")
    return problems
