"""Lane bench on transistors."""

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import energy, eye, kit, prbs, waves

ROOT = kit.ROOT
UI = 500e-12
BIT_RATE = 1 / UI
WORD_BITS = 8
WORD = WORD_BITS * UI
EDGE = 30e-12

# Bench set-up
POWER_UP = 0.5e-9           # supply ramp from zero
START = 90e-9               # first clock edge

# The offset loops' filtered bias settles about 80 ns after power-up, so the clocks and data
# start only then; the quiet interval costs little simulation time.
DATA_CHANGE = 1.0e-9        # d0..d7 change this long after a clk250 rising edge
SOURCE_OHM = 50             # clock and data bench sources
AGGRESSOR_OHM = 350         # aggressor sources, like the lane's own driver
CONTROL_OHM = 1000          # static controls
IREF = 20e-6
IREF_SHUNT = 1e6
PREAMBLE_BITS = 32
PRBS_BITS = 176
FLUSH_WORDS = 4             # words clocked after the last one sent, to empty the pipeline
WORD_LOAD = 2e-15           # each of q0..q7: the logic's input pin and its wire
WORD_CLOCK_LOAD = 5e-15     # word_clk: the root buffer of the logic's word clock tree and its wire
CODES = 128
TRIM_CODES = 64
SLICER_CLOCK_LOAD = 75e-15
FIRST_CELL_LOAD = 10e-15  # the fine stage's 1.26/3.78 inverter behind each other lane's input stage, with wire
SLICER_APERTURE = 20e-12    # decision instant after the slicer clock's mid-rail crossing

# Aggressor phases within PRBS7, far from the victim's own
AGGRESSOR_OFFSETS = (41, 86)

ROUTES = {
    "long": {"data": "route_long", "clock": "route_clock_long", "gain_high": True, "aggressors": True},
    "short": {"data": "route_short", "clock": "route_clock_short", "gain_high": False, "aggressors": False},
}


@dataclass
class Setup:
    corner: str
    route: str
    header: str
    netlist: str
    workdir: Path
    vdd: float
    vdd_far: float
    source: str = "schematic"
    notes: list = field(default_factory=list)


def log(message):
    print(message, flush=True)


# Corner, models and cells

def setup_from_environment(route, corner, workdir):
    """Take the header and cells from signoff's variables where they are set."""
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if header_path:
        header = Path(header_path).read_text()
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd_far = float(os.environ["SIGNOFF_VDD_FAR"])
    else:
        header = kit.header(corner)
        vdd = kit.corner(corner)["vdd"]
        vdd_far = kit.corner(corner)["vdd_far"]
    if netlist_path:
        netlist = Path(netlist_path).read_text()
    else:
        netlist = kit.cells_netlist()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or workdir or ROOT / "build" / "lane" / f"{route}_{corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    return Setup(corner, route, header, netlist, workdir, vdd, vdd_far, kit.netlist_source(netlist))


# Bench sources

def pwl_bits(name, node, bits, t0, ui, high, edge=EDGE):
    """PWL of a bit stream from t0, one value a UI, edges centred on the bit boundaries."""
    points = [(0.0, high * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = t0 + index * ui
            points.append((t - edge / 2, high * bits[index - 1]))
            points.append((t + edge / 2, high * bits[index]))
    return pwl_line(name, node, points)


def pwl_line(name, node, points):
    body = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    return f"v{name} {node} 0 pwl({body})"


def source_bits(name, node, bits, t0, ui, high, ohm):
    return [pwl_bits(name, f"{node}_src", bits, t0, ui, high), f"r{name} {node}_src {node} {ohm}"]


def source_clock(name, node, period, high, ohm, delay=START):
    line = f"v{name} {node}_src 0 pulse(0 {high} {delay - EDGE / 2:.5e} {EDGE} {EDGE} {period / 2 - EDGE:.5e} {period:.5e})"
    return [line, f"r{name} {node}_src {node} {ohm}"]


def source_level(name, node, level, ohm=CONTROL_OHM):
    return [f"v{name} {node}_src 0 {level}", f"r{name} {node}_src {node} {ohm}"]


def source_window(name, node, level, t_on, t_off, ohm=CONTROL_OHM, edge=100e-12):
    """A control high from t_on to t_off only."""
    points = [(0.0, 0.0), (t_on, 0.0), (t_on + edge, level), (t_off, level), (t_off + edge, 0.0)]
    return [pwl_line(name, f"{node}_src", points), f"r{name} {node}_src {node} {ohm}"]


def source_iref(name, node):
    """Reference current from vdd with a finite source resistance."""
    return [f"i{name} vdd_bias {node} {IREF}", f"r{name} vdd_bias {node} {IREF_SHUNT}"]


def word_sources(bits, high):
    """d0..d7 of the serializer, a new word every 4 ns, d0 sent first."""
    if len(bits) % WORD_BITS:
        raise ValueError("the stream must be whole words")
    lines = []
    for lane_bit in range(WORD_BITS):
        column = bits[lane_bit::WORD_BITS]
        lines += source_bits(f"d{lane_bit}", f"d{lane_bit}", column, START + DATA_CHANGE, WORD, high, SOURCE_OHM)
    return lines


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"deskew code {code} outside 0..{CODES - 1}")
    return [(code >> bit) & 1 for bit in range(7)]


def trim_bits(code):
    """trim0..trim5 of a sign-magnitude slicer trim, trim5 the sign."""
    if not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code {code} outside 0..{TRIM_CODES - 1}")
    return [(code >> bit) & 1 for bit in range(6)]


# Decks

def stream(preamble_bits, prbs_bits):
    """The far end's bits: a 1010 preamble for offset acquisition, then PRBS7."""
    return [1, 0] * (preamble_bits // 2) + [int(b) for b in prbs.prbs7(prbs_bits)]


def sent_bits(bits):
    """The bits that the serializer sends: the stream, then its last word again in every flush word.

    The word sources hold their last level, so the serializer repeats the last word while the
    pipeline empties.
    """
    if len(bits) < WORD_BITS or len(bits) % WORD_BITS:
        raise ValueError("the stream must be whole words")
    return list(bits) + list(bits[-WORD_BITS:]) * FLUSH_WORDS


def lane_deck(setup, bits, preamble_bits, code, t_stop, saves, trim_even=0, trim_odd=0):
    """The corner's whole lane: far-die transmitters, routes, near-die receivers and clock path."""
    route = ROUTES[setup.route]
    vdd, vdd_far = setup.vdd, setup.vdd_far
    gain = vdd if route["gain_high"] else 0
    preamble_end = START + DATA_CHANGE + preamble_bits * UI + 4e-9
    lines = [f"sicfwd lane, {setup.route} route, {setup.corner}", setup.header, setup.netlist]
    for part in ("tx_lane", "rx_lane", "clock_path"):
        lines.append(f".include {ROOT / 'lane' / (part + '.sp')}")
    lines.append(f".include {ROOT / 'channel' / (route['data'] + '.sp')}")
    lines.append(f".include {ROOT / 'channel' / (route['clock'] + '.sp')}")

    # supplies, split by what they feed
    # The run starts from a power-up ramp: an operating point of the dividers and latches
    # without reset takes minutes of gmin stepping, and a real lane powers up anyway.
    far_supplies = ("tx_data", "tx_clock")
    near_supplies = ("rx_data", "rx_clock", "other", "bias", "control")
    for name in far_supplies + near_supplies:
        level = vdd_far if name in far_supplies else vdd
        lines.append(pwl_line(name, f"vdd_{name}", [(0.0, 0.0), (POWER_UP, level)]))

    # transmit clocks and data
    lines += source_clock("clk250", "clk250", 4e-9, vdd_far, SOURCE_OHM)
    lines += source_clock("clk500", "clk500", 2e-9, vdd_far, SOURCE_OHM)
    lines += source_clock("clk1g", "clk1g", 1e-9, vdd_far, SOURCE_OHM)
    lines += word_sources(bits, vdd_far)
    lines += [
        "xtx d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g tx_pad vdd_tx_data 0 tx_lane",
        "xclock_tx clk1g clock_tx_pad vdd_tx_clock 0 clock_tx",
    ]

    # routes, with the aggressors ending in their own receivers
    if route["aggressors"]:
        lines.append(
            f"xroute aggressor1_near tx_pad aggressor2_near aggressor1_far rx_pad aggressor2_far 0 {route['data']}")
        count = len(bits) + 2 * WORD_BITS * FLUSH_WORDS
        for index, offset in enumerate(AGGRESSOR_OFFSETS, start=1):
            pattern = [int(b) for b in prbs.prbs7(count + offset)][offset:]
            lines += source_bits(f"aggressor{index}", f"aggressor{index}_near", pattern,
                                 START + DATA_CHANGE, UI, vdd_far, AGGRESSOR_OHM)
            lines.append(f"xaggressor{index}_pad aggressor{index}_far vdd_other 0 pad_esd")
            lines.append(
                f"xaggressor{index}_tia aggressor{index}_far aggressor{index}_out vdd_other vdd_other 0 tia")
    else:
        lines.append(f"xroute tx_pad rx_pad 0 {route['data']}")
    lines.append(f"xclock_route clock_tx_pad clock_rx_pad 0 {route['clock']}")

    # near die controls
    lines += source_level("gain_high", "gain_high", gain)
    lines += source_window("fast", "fast", vdd, START, preamble_end)
    lines += source_window("clock_fast", "clock_fast", vdd, START, preamble_end)
    lines += source_level("cal_en", "cal_en", 0)
    for side, trim in (("even", trim_even), ("odd", trim_odd)):
        for bit, value in enumerate(trim_bits(trim)):
            lines += source_level(f"trim_{side}{bit}", f"trim_{side}{bit}", vdd * value)
    for bit, value in enumerate(code_bits(code)):
        lines += source_level(f"code{bit}", f"code{bit}", vdd * value)
    lines += source_iref("iref_data", "iref_data")
    lines += source_iref("iref_clock", "iref_clock")

    # near die clock path, spine and the other lanes' loads
    lines += [
        "xclock_rx clock_rx_pad clock_fast iref_clock spine_root vdd_rx_clock 0 clock_rx_path",
        "xspine spine_root spine 0 clock_spine",
    ]
    for index in range(15):
        lines.append(f"xspine_load{index} spine spine_load{index} vdd_other 0 deskew_line_input")
        # first cell of that lane's chain, gate and wire estimate
        lines.append(f"cspine_load{index} spine_load{index} 0 {FIRST_CELL_LOAD}")

    # near die data lane
    codes = " ".join(f"code{bit}" for bit in range(7))
    trims_even = " ".join(f"trim_even{bit}" for bit in range(6))
    trims_odd = " ".join(f"trim_odd{bit}" for bit in range(6))
    words = " ".join(f"q{bit}" for bit in range(8))
    lines.append(
        f"xrx rx_pad gain_high fast iref_data spine cal_en {codes} {trims_even} {trims_odd} "
        f"{words} word_clk tia_out vref vdd_rx_data 0 rx_lane")
    lines += [f"cq{bit} q{bit} 0 {WORD_LOAD}" for bit in range(WORD_BITS)]
    lines.append(f"cword_clk word_clk 0 {WORD_CLOCK_LOAD}")

    # Device bypass and a largest step of 100 ps, which binds only before the clocks start, take
    # about a fifth off the run. They move the eye's crossings by 0.2 ps rms, and reltol=1e-4 by 3 ps.
    lines += transient(saves, 2e-12, t_stop, 100e-12, bypass=True)
    return "\n".join(lines) + "\n"


def transient(saves, step, t_stop, largest, uic=True, bypass=False):
    """A transient, from the supply ramp with uic, writing the saved vectors to waves.txt."""
    names = " ".join(saves)
    return [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "option method=gear",
        "option klu",
    ] + (["option bypass=1"] if bypass else []) + [
        f"save {names}",
        f"tran {step:.3e} {t_stop:.5e} 0 {largest:.3e}" + (" uic" if uic else ""),
        f"wrdata waves.txt {names}",
        "quit",
        ".endc",
        ".end",
    ]


def simulate(setup, name, deck_text, timeout):
    path = setup.workdir / f"{name}.sp"
    path.write_text(deck_text)
    (setup.workdir / ".spiceinit").write_text(kit.SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    kit.run(path, setup.workdir, timeout=timeout)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    target = setup.workdir / f"{name}.txt"
    (setup.workdir / "waves.txt").replace(target)
    log(f"{name}: ngspice took {cpu:.0f} CPU seconds")
    return target


# Deskew code from the clock path against the data path

def rising_edges(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def wrap(phase):
    """Fold a time into (-UI/2, UI/2]."""
    return (phase + UI / 2) % UI - UI / 2


def edge_phase(t, v, level, t_start, t_end):
    """Mean phase within a UI of the rising edges in a window, by the circular mean."""
    edges = rising_edges(t, v, level)
    edges = edges[(edges > t_start) & (edges < t_end)]
    if len(edges) < 4:
        raise kit.SimulationError(f"only {len(edges)} clock edges in the window")
    return float(np.angle(np.mean(np.exp(2j * np.pi * edges / UI))) * UI / (2 * np.pi))


def launch_bit(t, pad, bits, t_first, ui=UI, search=64):
    """Clock edge, counted in UI from t_first, that launches bit 0 of bits at a transmit node.

    The node's mid-level crossings give the phase of its bit boundaries; it is read in the
    middle of each bit, and the first index where the whole sequence shows is bit 0's.
    """
    bits = [int(b) for b in bits]
    level = 0.5 * (float(np.max(pad)) + float(np.min(pad)))
    edges = np.concatenate([rising_edges(t, pad, level), rising_edges(t, -pad, -level)])
    edges = edges[edges > t_first]
    if edges.size < 4:
        raise kit.SimulationError(f"only {edges.size} transitions at the transmit node")
    delay = float(np.angle(np.mean(np.exp(2j * np.pi * (edges - t_first) / ui))) * ui / (2 * np.pi)) % ui
    times = t_first + delay + (np.arange(search + len(bits)) + 0.5) * ui
    times = times[times < t[-1]]
    read = (np.interp(times, t, pad) > level).astype(int)
    for start in range(min(search, read.size - len(bits) + 1)):
        if np.array_equal(read[start:start + len(bits)], bits):
            return start
    raise kit.SimulationError("the sent bits do not show at the transmit node")


def agreement_pct(model, transistors):
    """Difference of the model's figure from the transistors', in percent of the transistors'."""
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors <= 0:
        raise ValueError(f"cannot compare a model figure of {model!r} with {transistors!r}")
    return 100.0 * abs(model - transistors) / transistors


# PRBS run

def received_bits(t, data, t_from):
    """q0..q7 of every word, read at each word_clk rising edge, where the logic takes them, q0 first."""
    high = float(np.max(data["word_clk"]))
    clock_edges = rising_edges(t, data["word_clk"], high / 2)
    times = clock_edges[clock_edges > t_from]
    received = []
    for moment in times:
        for bit in range(WORD_BITS):
            value = waves.sample(t, data[f"q{bit}"], [moment])[0]
            received.append(1 if value > high / 2 else 0)
    return received


def word_timing(t, word_clk, outputs, level, t_from):
    """When q0..q7 change against the word_clk rising edges after t_from, the edges that the logic takes them on.

    Every mid-level crossing of an output between the first and the last edge counts. Returns the
    earliest and the latest change after the edge before it, and the least time from a change to
    the edge after it, in seconds.
    """
    t = np.asarray(t, dtype=float)
    waves_in = [np.asarray(word_clk, dtype=float)] + [np.asarray(wave, dtype=float) for wave in outputs]
    if not outputs:
        raise ValueError("no word outputs to time")
    for wave in waves_in:
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise ValueError("a word trace is missing points or holds a value that is not a number")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("the time axis is not finite and rising")
    edges = rising_edges(t, waves_in[0], level)
    edges = edges[edges > t_from]
    if edges.size < 2:
        raise kit.SimulationError(f"only {edges.size} word_clk rising edges after {t_from * 1e9:.1f} ns")
    changes = np.concatenate([np.concatenate([rising_edges(t, wave, level), rising_edges(t, -wave, -level)])
                              for wave in waves_in[1:]])
    changes = changes[(changes > edges[0]) & (changes < edges[-1])]
    if changes.size == 0:
        raise kit.SimulationError("no word output changes between the word_clk edges")
    after = np.searchsorted(edges, changes)
    since = changes - edges[after - 1]
    until = edges[after] - changes
    return float(since.min()), float(since.max()), float(until.min())


SUPPLIES = (("vtx_data", "vdd_far", 1.0), ("vrx_data", "vdd", 1.0),
            ("vtx_clock", "vdd_far", 1 / 16), ("vrx_clock", "vdd", 1 / 16))


def run_lane(setup, codes, timeout, link=None, plot=None):
    """PRBS7 through the transistor lane with the given codes; the model's eye for the same bits if link is given."""
    bits = stream(PREAMBLE_BITS, PRBS_BITS)
    t_sent = START + DATA_CHANGE + len(bits) * UI
    t_stop = t_sent + FLUSH_WORDS * WORD + 4e-9
    saves = ["tia_out", "vref", "word_clk", "xtx.serial", "xrx.clk"] + [f"q{b}" for b in range(8)]
    saves += [f"{name}#branch" for name, _, _ in SUPPLIES]
    deck = lane_deck(setup, bits, PREAMBLE_BITS, codes["deskew"], t_stop, saves,
                     trim_even=codes["trim_even"], trim_odd=codes["trim_odd"])
    data = waves.read_wrdata(simulate(setup, "lane", deck, timeout), saves)
    t = data["time"]

    # PRBS compare, preamble left out
    received = received_bits(t, data, START)
    sent = bits[PREAMBLE_BITS:]
    result = prbs.align(sent, received, min_compared=127)
    log(f"prbs: {len(received)} bits read, latency {result.latency} bits, "
        f"{result.compared} compared, {result.errors} errors at {list(result.positions)}")

    # word timing against the edge that the logic takes the word on, over the PRBS words and the flush
    word_start = START + DATA_CHANGE + PREAMBLE_BITS * UI
    change_min, change_max, setup_time = word_timing(
        t, data["word_clk"], [data[f"q{bit}"] for bit in range(WORD_BITS)], setup.vdd / 2, word_start)
    log(f"word: q0..q7 change {change_min * 1e12:.0f} to {change_max * 1e12:.0f} ps after word_clk rises, "
        f"and {setup_time * 1e12:.0f} ps or more before the next rise")

    # eye window over the same PRBS bits in the lane and in the model
    # The window starts one bit boundary before each bit's main cursor, from the clock edge that launched bit 0.
    # The serializer's output is read, because the pad also carries the aggressors' near-end crosstalk.
    launch = START + launch_bit(t, data["xtx.serial"], bits, START) * UI
    cursor = link.t0 + float(np.argmax(link.pulse)) * link.dt - UI / 2 if link is not None else 0.0
    first_bit = PREAMBLE_BITS + 16
    t_start = launch + first_bit * UI + cursor
    t_end = launch + len(bits) * UI + cursor
    log(f"eye window: bit 0 launched at {launch * 1e9:.3f} ns, bits {first_bit} to {len(bits)}, "
        f"{t_start * 1e9:.3f} to {t_end * 1e9:.3f} ns")

    # transistor eye at the slicer input
    signal = data["tia_out"] - data["vref"]
    width, centre, _ = eye.eye_width(t, signal, UI, t_start, t_end)
    height = eye.eye_height(t, signal, UI, centre, t_start, t_end).height if width > 0 else 0.0
    log(f"eye: {width:.3f} UI wide, centred {centre * 1e12:.0f} ps into the UI, {height * 1e3:.1f} mV high")
    if plot:
        eye.plot_eye(plot, t, signal, UI, t_start, t_end, centre=centre,
                     title=f"{setup.route} route, {setup.corner}, slicer input ({setup.source})")
        log(f"eye plot written to {plot}")

    # sampling point against the eye centre
    decision = edge_phase(t, data["xrx.clk"], setup.vdd / 2, t_start, t_end) + SLICER_APERTURE
    offset = wrap(decision - centre)
    log(f"sampling: even slicer decides {decision * 1e12 % (UI * 1e12):.0f} ps into the UI, "
        f"{offset * 1e12:+.1f} ps from the eye centre")

    # energy over whole words of PRBS
    volts = {"vdd": setup.vdd, "vdd_far": setup.vdd_far}
    supplies = [(name, t, data[f"{name}#branch"], volts[rail], weight) for name, rail, weight in SUPPLIES]
    e_start = START + DATA_CHANGE + (PREAMBLE_BITS + 16) * UI
    e_stop = e_start + ((t_sent - e_start) // WORD) * WORD
    total, parts, _ = energy.energy_per_bit(supplies, e_start, e_stop, BIT_RATE)
    for name, value in parts.items():
        log(f"energy: {name} {value * 1e12:.2f} pJ/bit")

    figures = {
        "prbs_bits": result.compared,
        "prbs_errors": result.errors,
        "prbs_latency_bits": result.latency,
        "word_hold_ps": change_min * 1e12,
        "word_change_max_ps": change_max * 1e12,
        "word_setup_ps": setup_time * 1e12,
        "eye_width_ui": width,
        "eye_height_mv": height * 1e3,
        "energy_pj_per_bit": total * 1e12,
        "centre_offset_ps": offset * 1e12,
    }
    if link is not None:
        figures.update(model_eye(link, bits, launch, first_bit, cursor, codes["deskew"], offset, width, height))
    return figures


def model_eye(link, bits, launch, first_bit, cursor, code, offset, width, height):
    """The model's noiseless eye for the bits that the lane sent, and its difference from the transistors'."""
    from . import model

    # aggressors as the lane drove them, against the victim's launch
    aggressor_bits = []
    if ROUTES[link.route]["aggressors"]:
        count = len(bits) + 2 * WORD_BITS * FLUSH_WORDS
        for offset_bits in AGGRESSOR_OFFSETS:
            aggressor_bits.append([int(b) for b in prbs.prbs7(count + offset_bits)][offset_bits:])
    # The window's last bit ends where the next one starts, so the model sends what the lane sends after it.
    grid, predicted = model.slicer_waveform(link, sent_bits(bits), aggressor_bits,
                                            aggressor_delay=START + DATA_CHANGE - launch)
    m_start = first_bit * UI + cursor
    m_end = len(bits) * UI + cursor
    model_width, model_centre, _ = eye.eye_width(grid, predicted, UI, m_start, m_end)
    model_height = eye.eye_height(grid, predicted, UI, model_centre, m_start, m_end).height
    delays = link.clock_delay
    step = max(abs(float(delays[code] - delays[max(code - 1, 0)])),
               abs(float(delays[min(code + 1, CODES - 1)] - delays[code])))
    log(f"model: eye {model_width:.3f} UI wide, {model_height * 1e3:.1f} mV high for the same bits; "
        f"deskew step at code {code} {step * 1e12:.1f} ps")
    return {
        "model_eye_width_ui": model_width,
        "model_eye_height_mv": model_height * 1e3,
        "width_error_pct": agreement_pct(model_width, width),
        "height_error_pct": agreement_pct(model_height, height),
        "centre_offset_steps": abs(offset) / step,
    }


def train_codes(setup, route, timeout):
    """Link parameters from the blocks at this corner, then the logic's training on them in Icarus."""
    from . import model, train

    link, extra = model.build_link(setup, ROUTES[route]["gain_high"])
    path = setup.workdir / "link.json"
    command = f"python -m sicfwd.model --corner {setup.corner} --route {route}"
    path.write_text(json.dumps(model.to_dict(link, command, extra), indent=1) + "\n")
    log(f"link parameters written to {path}")
    codes = train.train(path, route, workdir=setup.workdir / "train")
    log(f"training: gain_high {codes['gain_high']}, trim_even {codes['trim_even']}, "
        f"trim_odd {codes['trim_odd']}, deskew {codes['deskew']}")
    return codes, link


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the transistor lane at one corner.")
    parser.add_argument("--route", choices=sorted(ROUTES), default="long")
    parser.add_argument("--corner", default="tt", help="used when signoff does not set the corner")
    parser.add_argument("--dir", help="run folder (default build/lane/ROUTE_CORNER)")
    parser.add_argument("--code", type=int,
                        help="design runs only: this deskew code with trims at zero, and no model or training")
    parser.add_argument("--plot", help="write the eye at the slicer input to this PNG (default eye.png in the run folder)")
    parser.add_argument("--timeout", type=int, default=3000, help="seconds allowed for each ngspice run")
    args = parser.parse_args(argv)

    started = time.process_time()
    setup = setup_from_environment(args.route, args.corner, args.dir)
    log(f"lane: {args.route} route at {setup.corner}, vdd {setup.vdd} V, vdd_far {setup.vdd_far} V, {setup.source}, in {setup.workdir}")
    try:
        if args.code is not None:
            codes = {"gain_high": int(ROUTES[args.route]["gain_high"]), "trim_even": 0, "trim_odd": 0,
                     "deskew": args.code}
            link = None
        else:
            codes, link = train_codes(setup, args.route, args.timeout)
        if codes["gain_high"] != int(ROUTES[args.route]["gain_high"]):
            raise ValueError(f"training set gain_high {codes['gain_high']} on the {args.route} route")
        figures = run_lane(setup, codes, args.timeout, link, args.plot or Path(setup.workdir) / "eye.png")
    except (kit.SimulationError, ValueError, KeyError, OSError, RuntimeError, subprocess.CalledProcessError) as exc:
        print(f"lane failed: {exc}", file=sys.stderr)
        return 1

    # codes used
    figures.update({"deskew_code": codes["deskew"], "gain_high": codes["gain_high"],
                    "trim_even": codes["trim_even"], "trim_odd": codes["trim_odd"]})
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log(f"lane: {children + time.process_time() - started:.0f} CPU seconds in all")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
