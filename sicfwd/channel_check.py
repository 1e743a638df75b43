"""Route ladder checks in ngspice"""

import resource
from pathlib import Path

import numpy as np

from sicfwd import channel, kit, prbs

PULSE_START = 100e-12
PULSE_WIDTH = 500e-12
PULSE_EDGE = 30e-12
TIME_STEP = 1e-12
TIME_SAMPLES = 16384
COMPARE_WINDOW = 8e-9


# Measurements

def trapezoid(time, start, width, edge):
    """0 to 1 V pulse with linear edges, width taken at half height."""
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width) / edge, 0.0, 1.0)
    return rise - fall


def pulse_through(s21, step=TIME_STEP, count=TIME_SAMPLES, start=PULSE_START, width=PULSE_WIDTH,
                  edge=PULSE_EDGE):
    """Load voltage of a pulse sent from a matched source through S21, by inverse FFT.

    The source's open-circuit voltage is the pulse, so the incident wave is half of it.
    """
    time = np.arange(count) * step
    source = trapezoid(time, start, width, edge)
    frequency = np.fft.rfftfreq(count, step)

    # Evaluate DC just above zero, where the dielectric model has a pole
    frequency[0] = frequency[1] * 1e-3
    response = np.fft.irfft(np.fft.rfft(source) * s21(frequency) / 2, count)
    return time, response


def compare_pulses(reference, candidate):
    """Peak, rms and largest errors relative to the reference peak, and the shift of the rising edge."""
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if reference.size == 0 or reference.shape != candidate.shape:
        raise ValueError("pulses must be non-empty and of equal length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(candidate))):
        raise ValueError("pulse holds a value that is not finite")
    peak = reference.max()
    if peak <= 0:
        raise ValueError("reference pulse has no positive peak")
    return {
        "peak_error": (candidate.max() - peak) / peak,
        "rms_error": np.sqrt(np.mean((candidate - reference) ** 2)) / peak,
        "largest_error": np.max(np.abs(candidate - reference)) / peak,
        "edge_shift_samples": half_height_crossing(candidate, peak) - half_height_crossing(reference, peak),
    }


def half_height_crossing(pulse, peak):
    """Fractional sample index where a pulse first rises through half of peak."""
    above = np.flatnonzero(pulse >= peak / 2)
    if above.size == 0 or above[0] == 0:
        raise ValueError("pulse never rises through half height")
    index = above[0]
    return index - 1 + (peak / 2 - pulse[index - 1]) / (pulse[index] - pulse[index - 1])


def largest_difference_db(frequency, reference, candidate):
    """Largest |dB difference| of two complex responses and the frequency where it falls."""
    frequency = np.asarray(frequency, dtype=float)
    reference = np.asarray(reference)
    candidate = np.asarray(candidate)
    if frequency.size == 0 or not (frequency.shape == reference.shape == candidate.shape):
        raise ValueError("responses must be non-empty and of equal length")
    with np.errstate(divide="ignore", invalid="ignore"):
        difference = np.abs(channel.decibel(candidate) - channel.decibel(reference))
    if not np.all(np.isfinite(difference)):
        raise ValueError("response holds zero or a value that is not finite")
    worst = int(np.argmax(difference))
    return difference[worst], frequency[worst]


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: no rows, or rows of the wrong width")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return {name: data[:, header.index(name)] for name in [header[0]] + list(names)}


# Decks

def include_line(route, folder):
    return f".include {Path(folder).resolve() / (route.name + '.sp')}"


def port_connections(route, drive, tag):
    """Instance line for a route with one near port driven and every port in 50 ohm."""
    nodes = [f"{port}_{tag}" if port != "ref" else "0" for port in route.ports]
    lines = [f"x{tag} {' '.join(nodes)} {route.name}"]
    for node in nodes[:-1]:
        if node == f"{drive}_{tag}":
            lines.append(f"r{tag}_{node} {node} source_{tag} 50")
        else:
            lines.append(f"r{tag}_{node} {node} 0 50")
    return lines


def ac_deck(route, folder):
    """S21 of the centre line and, on the long route, far-end crosstalk from a1."""
    if route.name == "route_long":
        cases = [("thru", "v_near", "v_far"), ("fext", "a1_near", "v_far")]
    else:
        cases = [("thru", "near", "far")]
    lines = [f"* {route.name} ac", include_line(route, folder)]
    for tag, drive, sense in cases:
        lines.append(f"v{tag} source_{tag} 0 dc 0 ac 2")
        lines += port_connections(route, drive, tag)
    lines += [".ac dec 40 10meg 5g", ".control", "run"]
    names = []
    for tag, drive, sense in cases:
        lines += [f"let {tag}_re = real(v({sense}_{tag}))", f"let {tag}_im = imag(v({sense}_{tag}))"]
        names += [f"{tag}_re", f"{tag}_im"]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata ac.txt {' '.join(names)}", ".endc", ".end", ""]
    return "\n".join(lines), [tag for tag, _, _ in cases]


def pulse_deck(route, folder):
    """Pulse through the centre line, 50 ohm source and load, other ports in 50 ohm."""
    drive, sense = ("v_near", "v_far") if route.name == "route_long" else ("near", "far")
    ns = 1e9
    corner_times = [0, PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH,
                    PULSE_START + PULSE_WIDTH + PULSE_EDGE]
    levels = [0, 0, 1, 1, 0]
    points = " ".join(f"{t * ns:.4f}n {v}" for t, v in zip(corner_times, levels))
    lines = [f"* {route.name} pulse", include_line(route, folder), f"vpulse source_pulse 0 pwl({points})"]
    lines += port_connections(route, drive, "pulse")
    lines += [f".tran 1p {COMPARE_WINDOW * ns:g}n", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata pulse.txt v({sense}_pulse)", ".endc", ".end", ""]
    return "\n".join(lines), f"v({sense}_pulse)"


def bits_pwl(bits, unit, edge, level=1.0):
    """PWL points of an NRZ bit stream with linear edges."""
    points = [(0.0, level * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * unit - edge / 2
            points += [(start, level * bits[index - 1]), (start + edge, level * bits[index])]
    return " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in points)


def data_deck(folder, duration=100e-9, unit=500e-12):
    """route_long with 2 Gb/s PRBS7 on all three lines through 50 ohm, loads 50 ohm."""
    route = channel.ROUTES["route_long"]
    count = int(round(duration / unit))
    lines = [f"* {route.name} data", include_line(route, folder)]
    nodes = {port: port for port in route.ports}
    nodes["ref"] = "0"
    lines.append(f"xroute {' '.join(nodes[p] for p in route.ports)} {route.name}")
    for port, seed in (("a1_near", 0x15), ("v_near", 0x7F), ("a2_near", 0x4C)):
        lines.append(f"v{port} source_{port} 0 pwl({bits_pwl(prbs.prbs7(count, seed), unit, PULSE_EDGE)})")
        lines.append(f"r{port} source_{port} {port} 50")
    for port in ("a1_far", "v_far", "a2_far"):
        lines.append(f"r{port} {port} 0 50")
    lines += [f".tran 2p {duration * 1e9:g}n", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata data.txt v(v_far)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(text, folder, name):
    """Run one deck in its own folder on one thread; return the log and the CPU seconds used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = kit.run(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cpu


def ladder_ac(route, model_folder, work_folder):
    """ngspice .ac of the committed ladder against the closed-form line."""
    text, tags = ac_deck(route, model_folder)
    run_deck(text, work_folder, "ac")
    table = read_table(Path(work_folder) / "ac.txt", [f"{tag}_{part}" for tag in tags for part in ("re", "im")])
    frequency = table["frequency"]
    s = channel.route_s_parameters(frequency, channel.route_parameters(route), route.length)
    closed = {"thru": s[:, 1, 0]} if route.name != "route_long" else {"thru": s[:, 4, 1], "fext": s[:, 4, 0]}
    results = {}
    for tag in tags:
        ladder = table[f"{tag}_re"] + 1j * table[f"{tag}_im"]
        results[tag] = largest_difference_db(frequency, closed[tag], ladder)
    return results


def ladder_pulse(route, model_folder, work_folder):
    """ngspice pulse of the committed ladder against the inverse FFT of the closed-form S21."""
    text, name = pulse_deck(route, model_folder)
    run_deck(text, work_folder, "pulse")
    table = read_table(Path(work_folder) / "pulse.txt", [name])
    parameters = channel.route_parameters(route)
    k = channel.victim_index(parameters)
    count = len(parameters.resistance_dc)

    def s21(frequency):
        return channel.route_s_parameters(frequency, parameters, route.length)[:, count + k, k]

    time, closed = pulse_through(s21)
    window = time < COMPARE_WINDOW
    ladder = np.interp(time[window], table["time"], table[name])
    return compare_pulses(closed[window], ladder), time[window], closed[window], ladder
