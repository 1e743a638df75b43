"""Link model bench and link parameters."""

import argparse
import json
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import budget, kit, lane, pda, pulse

FORMAT = "sicfwd-link-1"
CODES = lane.CODES

# ngspice runs at once while the blocks are simulated, each on one thread
PARALLEL_RUNS = 2


class LinkError(ValueError):
    pass


@dataclass
class Link:
    corner: str
    route: str
    source: str
    ui: float
    dt: float
    t0: float
    pulse: np.ndarray
    odd_pulse: np.ndarray
    aggressors: list
    noise_rms: float
    offset: float
    trim_step: float
    clock_delay: np.ndarray
    odd_offset: float
    odd_offset_by_code: np.ndarray
    supply_delay: np.ndarray
    aggressor_pad_delay: float = 0.0
    clock_drift: float = 0.0

    def odd_offset_at(self, code):
        return float(self.odd_offset_by_code[code]) if self.odd_offset_by_code is not None else self.odd_offset


# Link-parameter file

def number(table, key):
    if key not in table:
        raise LinkError(f"link file has no {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise LinkError(f"{key!r} must be a finite number, not {value!r}")
    return float(value)


def vector(table, key, length=None, required=True):
    if key not in table:
        if required:
            raise LinkError(f"link file has no {key!r}")
        return None
    try:
        values = np.asarray(table[key], dtype=float)
    except (TypeError, ValueError) as exc:
        raise LinkError(f"{key!r} is not a list of numbers") from exc
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise LinkError(f"{key!r} must be a non-empty list of finite numbers")
    if length is not None and values.size != length:
        raise LinkError(f"{key!r} has {values.size} values, not {length}")
    return values


def from_dict(table):
    if table.get("format") != FORMAT:
        raise LinkError(f"format is {table.get('format')!r}, not {FORMAT!r}")
    pulse_v = vector(table, "pulse_v")
    odd = vector(table, "odd_pulse_v", pulse_v.size, required=False)
    raw = table.get("aggressor_pulse_v")
    if not isinstance(raw, list):
        raise LinkError("'aggressor_pulse_v' must be a list of pulses")
    aggressors = [vector({"a": item}, "a", pulse_v.size) for item in raw if len(item)]
    link = Link(
        corner=str(table.get("corner", "")), route=str(table.get("route", "")), source=str(table.get("source", "")),
        ui=number(table, "ui_s"), dt=number(table, "dt_s"), t0=number(table, "t0_s"),
        pulse=pulse_v, odd_pulse=odd, aggressors=aggressors,
        noise_rms=number(table, "noise_rms_v"), offset=number(table, "offset_v"),
        trim_step=number(table, "trim_step_v"),
        clock_delay=vector(table, "clock_delay_s", CODES), odd_offset=number(table, "odd_offset_s"),
        odd_offset_by_code=vector(table, "odd_offset_by_code_s", CODES, required=False),
        supply_delay=vector(table, "supply_delay_s_per_pct", CODES),
        aggressor_pad_delay=number(table, "aggressor_pad_delay_s") if aggressors else 0.0,
        clock_drift=number(table, "clock_drift_s") if "clock_drift_s" in table else 0.0,
    )
    if link.ui <= 0 or link.dt <= 0 or link.noise_rms < 0:
        raise LinkError("ui_s and dt_s must be positive and noise_rms_v not negative")
    try:
        pda.samples_per_ui(link.ui, link.dt)
        pda.check_pulse(link.pulse)
    except pda.PulseError as exc:
        raise LinkError(str(exc)) from exc
    return link


def dumps(table):
    """JSON with one key a line, each list on its key's line."""
    return "{\n" + ",\n".join(f" {json.dumps(key)}: {json.dumps(value)}" for key, value in table.items()) + "\n}\n"


def load(path):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise LinkError(f"{path}: {exc}") from exc
    if not isinstance(table, dict):
        raise LinkError(f"{path}: not a JSON object")
    return from_dict(table)


def to_dict(link, generator, extra=None):
    rounded = lambda values: [float(f"{v:.6g}") for v in values]
    table = {
        "format": FORMAT,
        "generator": generator,
        "corner": link.corner,
        "route": link.route,
        "source": link.source,
        "ui_s": link.ui,
        "dt_s": link.dt,
        "t0_s": link.t0,
        "pulse_v": rounded(link.pulse),
        "odd_pulse_v": rounded(link.odd_pulse),
        "aggressor_pulse_v": [rounded(g) for g in link.aggressors],
        "noise_rms_v": link.noise_rms,
        "offset_v": link.offset,
        "trim_step_v": link.trim_step,
        "clock_delay_s": rounded(link.clock_delay),
        "odd_offset_s": link.odd_offset,
        "odd_offset_by_code_s": rounded(link.odd_offset_by_code),
        "supply_delay_s_per_pct": rounded(link.supply_delay),
        "aggressor_pad_delay_s": link.aggressor_pad_delay,
        "clock_drift_s": link.clock_drift,
    }
    table.update(extra or {})
    return table


# Slicer-input waveform for given bits

def superpose(impulses, shape, length):
    """Convolution of weighted launches with a pulse, cut or padded to length."""
    full = np.convolve(impulses, shape)
    out = np.zeros(length)
    out[:min(length, full.size)] = full[:length]
    return out


def slicer_waveform(link, bits, aggressor_bits=(), t=None, aggressor_delay=0.0):
    """Noiseless slicer input that the model predicts, transmitted 1 positive.

    Bit n is launched at n*UI; the even pulse serves even bits, the odd pulse odd ones.
    aggressor_delay is the time of each aggressor's bit-0 edge at its source on the route, after
    the clock edge that launches the victim's bit 0. The aggressor pulses start at that edge less
    the victim's launch-to-pad delay, as if a transmitter like the victim's had sent them.
    Returns the time grid (default: every dt from 0 over the whole sequence) and the waveform,
    the sum of (b - 1/2) times each bit's pulse.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0 or np.any((bits != 0) & (bits != 1)):
        raise LinkError("bits must be a non-empty sequence of 0 and 1")
    if len(aggressor_bits) != len(link.aggressors):
        raise LinkError(f"{len(aggressor_bits)} aggressor sequences for {len(link.aggressors)} aggressor pulses")
    m = pda.samples_per_ui(link.ui, link.dt)
    length = bits.size * m + link.pulse.size
    total = np.zeros(length)

    # victim bits, even and odd launches apart
    odd = link.odd_pulse if link.odd_pulse is not None else link.pulse
    for parity, shape in ((0, link.pulse), (1, odd)):
        impulses = np.zeros(bits.size * m)
        impulses[parity * m::2 * m] = bits[parity::2] - 0.5
        total += superpose(impulses, shape, length)

    # aggressors on their own grid
    shift = int(round((aggressor_delay - link.aggressor_pad_delay) / link.dt))
    for sequence, shape in zip(aggressor_bits, link.aggressors):
        sequence = np.asarray(sequence, dtype=float)
        if sequence.ndim != 1 or np.any((sequence != 0) & (sequence != 1)):
            raise LinkError("aggressor bits must be 0 and 1")
        impulses = np.zeros(length)
        places = np.arange(sequence.size) * m + shift
        keep = (places >= 0) & (places < length)
        impulses[places[keep]] = sequence[keep] - 0.5
        total += superpose(impulses, shape, length)

    grid = link.t0 + np.arange(length) * link.dt
    if t is None:
        return grid, total
    return np.asarray(t, dtype=float), np.interp(t, grid, total)


# Link parameters from the block simulations

def clock_table(clock, lines):
    """Delay from the transmit rising edge to the even slicer's decision at every code.

    The clock-path run gives the spine's rising edge after the transmit edge. The line alone,
    driven with the spine's edge, adds its delay at each code. clkb against clk, less one UI,
    is the odd slicer's offset. A supply step moves the spine by the clock-path run's shift and
    the line in proportion to its own delay between codes 0 and 127.
    """
    before, after = clock["before"], clock["after"]
    nominal, stepped = lines["nominal"], lines["stepped"]
    middle = 0.5 * before["rise"] / 0.6
    clk = pulse.every_code(nominal["clk"]) - middle
    clkb = pulse.every_code(nominal["clkb"]) - middle
    delays = before["spine"] + clk + pulse.SLICER_APERTURE
    duty = clkb - clk - pulse.UI

    last = pulse.CHECK_CODE
    first_shift = stepped["clk"][0] - nominal["clk"][0]
    last_shift = stepped["clk"][last] - nominal["clk"][last]
    fraction = (clk - clk[0]) / (nominal["clk"][last] - nominal["clk"][0])
    shift = (after["spine"] - before["spine"]) + first_shift + (last_shift - first_shift) * fraction
    return delays, float(duty[0]), duty, shift


def block_results(setup, gain_high):
    """Every block simulation, PARALLEL_RUNS ngspice runs at a time.

    The clock path and then its nominal lines form the longest chain, so they take one run
    between them and the other blocks queue on the rest.
    """
    pool = ThreadPoolExecutor(max_workers=PARALLEL_RUNS)
    try:
        clock_run = pool.submit(pulse.simulate_clock, setup)
        pulses_run = pool.submit(pulse.simulate_pulses, setup, gain_high)
        clock = clock_run.result()
        nominal_run = pool.submit(pulse.simulate_line_group, setup, clock, "nominal")
        trim_run = pool.submit(pulse.simulate_trim, setup)
        noise_run = pool.submit(pulse.simulate_noise, setup, gain_high)
        stepped_run = pool.submit(pulse.simulate_line_group, setup, clock, "stepped")
        lines = {"nominal": nominal_run.result(), "stepped": stepped_run.result()}
        results = pulses_run.result(), noise_run.result(), trim_run.result(), clock, lines
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return results


def build_link(setup, gain_high):
    pulses, (noise, residual), (threshold, step), clock, lines = block_results(setup, gain_high)
    pulse.log_lines(lines)
    delays, skew, duty, clock_shift = clock_table(clock, lines)
    simulated = dict(lines["nominal"]["clk"])
    measured = simulated.pop(pulse.CHECK_CODE) - simulated[0]
    predicted = pulse.every_code(simulated)[pulse.CHECK_CODE] - simulated[0]
    pulse.log(f"lines: code 127 adds {measured * 1e12:.1f} ps, the sum of its groups {predicted * 1e12:.1f} ps")
    link = Link(
        corner=setup.corner, route=setup.route, source=setup.source,
        ui=pulse.UI, dt=pulse.DT, t0=0.0,
        pulse=pulses["pulse"], odd_pulse=pulses["odd_pulse"], aggressors=pulses["aggressors"],
        noise_rms=noise, offset=threshold - residual, trim_step=step,
        clock_delay=delays, odd_offset=skew, odd_offset_by_code=duty,
        supply_delay=clock_shift - pulses["data_supply_shift"],
        aggressor_pad_delay=pulses["pad_delay"],
        clock_drift=clock["before"]["drift"],
    )
    extra = {"gain_high": int(gain_high), "line_sum_error_s": float(measured - predicted),
             "data_supply_shift_s": pulses["data_supply_shift"], "loop_residual_v": residual}
    return link, extra


# Figures

def report(link, result):
    ui = link.ui
    figures = {
        "margin_early_ui": result["early"]["margin"] / ui,
        "margin_late_ui": result["late"]["margin"] / ui,
        "eye_width_ui": result["eye_width_s"] / ui,
        "eye_height_mv": result["eye_height_v"] * 1e3,
        "sampling_code": result["code"],
    }
    for side in ("early", "late"):
        terms = result[side]
        for key in ("half_eye", "placement", "offset_wander", "random"):
            figures[f"{side}_{key}_ui"] = terms[key] / ui
    for key in ("deskew_step", "dead_band", "supply_step", "clock_drift", "aperture", "clock_crosstalk"):
        figures[f"{key}_ui"] = result["early"][key] / ui
    figures.update({
        "random_sigma_early_ps": result["early"]["sigma"] * 1e12,
        "random_sigma_late_ps": result["late"]["sigma"] * 1e12,
        "noise_rms_mv": link.noise_rms * 1e3,
        "wander_sigma_mv": result["wander_sigma_v"] * 1e3,
        "offset_shift_mv": result["offset_shift_v"] * 1e3,
        "duty_error_ps": result["odd_offset_s"] * 1e12,
        "deskew_step_ps": result["deskew_step_s"] * 1e12,
        "supply_shift_ps": result["supply_shift_s"] * 1e12,
        "offset_mv": link.offset * 1e3,
        "trim_step_mv": link.trim_step * 1e3,
        "pulse_peak_mv": float(np.max(link.pulse)) * 1e3,
        "clock_delay_code0_ps": link.clock_delay[0] * 1e12,
        "deskew_range_ps": (link.clock_delay[-1] - link.clock_delay[0]) * 1e12,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Link model: block simulations, peak distortion and budget.")
    parser.add_argument("--route", choices=sorted(lane.ROUTES), default="long")
    parser.add_argument("--corner", default="tt", help="used when signoff does not set the corner")
    parser.add_argument("--dir", help="run folder (default build/model/ROUTE_CORNER)")
    parser.add_argument("--write", help="also write the link parameters to this file")
    parser.add_argument("--link", help="take the link parameters from this file instead of simulating")
    parser.add_argument("--code", type=int, help="design runs only: this deskew code instead of the logic's training")
    args = parser.parse_args(argv)

    started = time.process_time()
    workdir = args.dir or kit.ROOT / "build" / "model" / f"{args.route}_{args.corner}"
    setup = lane.setup_from_environment(args.route, args.corner, workdir)
    gain_high = lane.ROUTES[args.route]["gain_high"]
    pulse.log(f"model: {args.route} route at {setup.corner}, vdd {setup.vdd} V, vdd_far {setup.vdd_far} V, "
              f"{setup.source}, in {setup.workdir}")
    try:
        if args.link:
            link = load(args.link)
            table = json.loads(Path(args.link).read_text())
        else:
            link, extra = build_link(setup, gain_high)
            command = f"python -m sicfwd.model --corner {setup.corner} --route {args.route}"
            table = to_dict(link, command, extra)

        # sampling point that the logic trains on these parameters
        text = dumps(table)
        if not args.link:
            (Path(setup.workdir) / "link.json").write_text(text)
            pulse.log(f"link parameters written to {Path(setup.workdir) / 'link.json'}")
        if args.code is not None:
            code = args.code
        else:
            from . import train
            source = args.link or Path(setup.workdir) / "link.json"
            code = train.train(source, args.route, workdir=Path(setup.workdir) / "train")["deskew"]
            pulse.log(f"training: deskew code {code}")
        result = budget.margins(link, code=code)
        figures = report(link, result)
    except (kit.SimulationError, LinkError, pda.PulseError, budget.BudgetError, ValueError, KeyError, OSError,
            RuntimeError, subprocess.CalledProcessError) as exc:
        print(f"model failed: {exc}", file=sys.stderr)
        return 1

    if args.write:
        Path(args.write).write_text(text)
        pulse.log(f"link parameters written to {args.write}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    pulse.log(f"model: {children + time.process_time() - started:.0f} CPU seconds in all")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
