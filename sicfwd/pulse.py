"""Block simulations for the link model."""

import re
import resource

import numpy as np

from . import kit, lane, waves

UI = lane.UI
PERIOD = 2 * UI
EDGE = lane.EDGE
DT = 1e-12

# Bench timing
START = 2e-9                # first rising edge of the 1 GHz transmit clock
DATA_SETUP = 150e-12        # mux inputs change this long after a rising clock edge
PREAMBLE_BITS = 40          # 1010, the fast offset loop on for all but the last bits
FAST_BITS = 36
SEGMENT_BITS = 12           # one isolated pulse a segment
PULSE_SPAN = 5.5e-9         # pulse kept from its launching edge
BASELINE_SPAN = 2.5e-9      # zeros before each pulse that set its baseline
MAX_STEP = 10e-12           # clock path and lines; 25 ps moved a 2 ns line by tens of ps
PULSE_MAX_STEP = 20e-12     # data path, about ten stages
SUPPLY_STEP = 0.01
SUPPLY_RAMP = 0.5e-9
SLICER_APERTURE = lane.SLICER_APERTURE

# Slicer and deserializer clock pins with wire, the lane's estimate
SLICER_CLOCK_LOAD = lane.SLICER_CLOCK_LOAD

# Deskew codes simulated: every fine code with no cell passed and with one, and every count of
# cells. The fine loads sit ahead of the cells, and the first cell's gate loads them differently
# while it turns the edge than while it passes it on, so the fine steps are taken at both. The
# cells alternate by a few ps, so each count is simulated rather than interpolated.
FINE_CODES = tuple(range(8))
FINE_AFTER_CELL = tuple(range(9, 16))
CELL_CODES = tuple(8 * cells for cells in range(1, 16))
CHECK_CODE = 127
LINE_CODES = FINE_CODES + FINE_AFTER_CELL + CELL_CODES + (CHECK_CODE,)

# Trim search
TRIM_EXTREME = 31
BISECTION_STEPS = 8
SEARCH_SPAN = 0.16


def log(message):
    print(message, flush=True)


def control_lines(options):
    """ngspice control block that runs a transient from the operating point."""
    step, stop, largest, saves = options
    return lane.transient(saves, step, stop, largest, uic=False)


def block_run(setup, name, deck):
    """One block simulation in a folder of its own, inside the bench's run folder.

    Returns ngspice's output and the folder.
    """
    folder = setup.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    output, cpu = kit.execute(path, folder, 3000)
    log(f"{name}: ngspice took {cpu:.0f} CPU seconds")
    return output, folder


def near_supply(name, node, vdd, step_at):
    """Near-die supply, with the 1% step at step_at when given."""
    if step_at is None:
        return f"v{name} {node} 0 {vdd}"
    points = [(0.0, vdd), (step_at, vdd), (step_at + SUPPLY_RAMP, vdd * (1 + SUPPLY_STEP))]
    return lane.pwl_line(name, node, points)


# Data path: serializer last stage, driver, pads, route, receiver front end

def mux_streams(bits):
    """Half-rate inputs of the serializer's last stage for serial bits launched at n*UI.

    Even bits leave on the rising edge from input b, odd bits on the falling edge from a.
    Both inputs change DATA_SETUP after a rising edge, while b is latched and a is not selected,
    so b carries bit 2j from one period before its launching edge.
    """
    bits = list(bits) + [0] * (len(bits) % 2)
    b = (bits[0::2], START + DATA_SETUP - PERIOD)
    a = (bits[1::2], START + DATA_SETUP)
    return b, a


def front_end_lines(setup, gain_high, aggressors):
    """Pads, route, TIA, offset loop, reference and both slicers held in reset."""
    route = lane.ROUTES[setup.route]
    vdd = setup.vdd
    lines = [f".include {lane.ROOT / 'channel' / (route['data'] + '.sp')}"]
    if aggressors:
        lines.append(
            f"xroute aggressor1_near tx_pad aggressor2_near aggressor1_far rx_pad aggressor2_far 0 {route['data']}")
        for index in (1, 2):
            lines.append(f"xaggressor{index}_pad aggressor{index}_far vdd_other 0 pad_esd")
            lines.append(
                f"xaggressor{index}_tia aggressor{index}_far aggressor{index}_out vdd_other vdd_other 0 tia")
    else:
        lines.append(f"xroute tx_pad rx_pad 0 {route['data']}")

    # receiver front end, as in the receive lane
    lines += [
        "xrx_pad rx_pad vdd_rx 0 pad_esd",
        "xtia rx_pad tia_out gain_high vdd_rx 0 tia",
        "xdcoc tia_out vref rx_pad mean fast 0 iref vdd_rx 0 dcoc",
        "xvref vref vdd_rx 0 vref_gen",
        "xslicer_even tia_out mean vref slicer_clock cal_en trim trim trim trim trim trim even_q even_qb vdd_rx 0 slicer",
        "xslicer_odd tia_out mean vref slicer_clock cal_en trim trim trim trim trim trim odd_q odd_qb vdd_rx 0 slicer",
        "ctia_out tia_out 0 6f",
        "cpad_tia rx_pad 0 3f",
        "cvref vref 0 8f",
        "ceven_q even_q 0 2f",
        "codd_q odd_q 0 2f",
    ]
    # The slicers stay in reset, so their input load is the precharge one and no kickback lands on the pulse.
    lines += lane.source_level("slicer_clock", "slicer_clock", 0)
    lines += lane.source_level("gain_high", "gain_high", vdd if gain_high else 0)
    lines += lane.source_level("cal_en", "cal_en", 0)
    lines += lane.source_level("trim", "trim", 0)
    lines += lane.source_iref("iref", "iref")
    lines.append(f"vbias vdd_bias 0 {vdd}")
    lines.append(f"vother vdd_other 0 {vdd}")
    return lines


def data_plan(route):
    """Victim and aggressor bits of the pulse run, the launch bit of each pulse and the supply step.

    The supply steps after the last crosstalk pulse has ended and settles before the baseline
    of the last victim pulse.
    """
    aggressors = lane.ROUTES[route]["aggressors"]
    names = ["even", "odd"] + (["aggressor1", "aggressor2"] if aggressors else [])
    first = PREAMBLE_BITS + 12
    launch = {}
    for index, name in enumerate(names):
        launch[name] = first + index * SEGMENT_BITS + (1 if name == "odd" else 0)
    last = first + (len(names) - 1) * SEGMENT_BITS
    step_bit = last + PULSE_SPAN / UI + 0.5
    launch["even_step"] = last + 2 * SEGMENT_BITS - 2
    total = launch["even_step"] + SEGMENT_BITS
    victim = [1, 0] * (PREAMBLE_BITS // 2) + [0] * (total - PREAMBLE_BITS)
    aggressor_bits = {1: [0] * total, 2: [0] * total}
    for name, bit in launch.items():
        if name.startswith("aggressor"):
            aggressor_bits[int(name[-1])][bit] = 1
        else:
            victim[bit] = 1
    return victim, aggressor_bits if aggressors else {}, launch, START + step_bit * UI


def data_deck(setup, gain_high):
    victim, aggressor_bits, launch, step_at = data_plan(setup.route)
    vdd, vdd_far = setup.vdd, setup.vdd_far
    stop = START + len(victim) * UI
    lines = [f"sicfwd model pulses, {setup.route} route, {setup.corner}", setup.header, setup.netlist]

    # supplies, near die stepped late in the run
    lines.append(f"vtx vdd_tx 0 {vdd_far}")
    lines.append(near_supply("rx", "vdd_rx", vdd, step_at))

    # transmit clock and half-rate data into the last serializer stage
    (b_bits, t_b), (a_bits, t_a) = mux_streams(victim)
    lines += lane.source_clock("clk1g", "clk1g", PERIOD, vdd_far, lane.SOURCE_OHM, delay=START)
    lines += lane.source_bits("data_b", "data_b", b_bits, t_b, PERIOD, vdd_far, lane.SOURCE_OHM)
    lines += lane.source_bits("data_a", "data_a", a_bits, t_a, PERIOD, vdd_far, lane.SOURCE_OHM)
    lines += [
        "xserial data_a data_b clk1g serial vdd_tx 0 serializer_mux2",
        "cserial serial 0 3f",
        "xdriver serial tx_pad vdd_tx 0 tx_driver",
        "xtx_pad tx_pad vdd_tx 0 pad_esd",
    ]

    # aggressors launched on the victim's bit grid
    for index, bits in aggressor_bits.items():
        lines += lane.source_bits(f"aggressor{index}", f"aggressor{index}_near", bits,
                                  START, UI, vdd_far, lane.AGGRESSOR_OHM)

    lines += front_end_lines(setup, gain_high, bool(aggressor_bits))
    lines += lane.source_window("fast", "fast", vdd, 0.0, START + FAST_BITS * UI)
    saves = ["tia_out", "vref", "clk1g", "tx_pad"]
    lines += control_lines((DT, stop, PULSE_MAX_STEP, saves))
    return "\n".join(lines) + "\n", saves, launch


def baseline(t, v, t_launch):
    """Straight line fitted to the zeros before a launch."""
    window = (t >= t_launch - BASELINE_SPAN) & (t <= t_launch - 0.2e-9)
    if np.count_nonzero(window) < 10:
        raise kit.SimulationError("too few samples before the pulse for its baseline")
    slope, intercept = np.polyfit(t[window], v[window], 1)
    return slope, intercept


def launch_edges(t, clock, level):
    """Rising and falling mid-rail crossings of the transmit clock."""
    rising = lane.rising_edges(t, clock, level)
    falling = lane.rising_edges(t, -clock, -level)
    return rising, falling


def cut_pulse(t, signal, t_launch):
    """Signal minus its baseline from the launching edge on, sampled every DT, sign flipped.

    The TIA inverts and the deserializer takes qb, so a transmitted 1 is a fall at the TIA output.
    """
    slope, intercept = baseline(t, signal, t_launch)
    grid = t_launch + np.arange(0.0, PULSE_SPAN, DT)
    if grid[-1] > t[-1]:
        raise kit.SimulationError("the run ends before the pulse window")
    values = waves.sample(t, signal, grid) - (slope * grid + intercept)
    return -values


def nearest_edge(edges, t_nominal):
    index = int(np.argmin(np.abs(edges - t_nominal)))
    if abs(edges[index] - t_nominal) > 0.2e-9:
        raise kit.SimulationError(f"no transmit clock edge near {t_nominal:.4e} s")
    return float(edges[index])


def pad_crossing(t, pad, edge):
    """Time from a launching edge to the pad's 50% crossing, between its level before and its top."""
    before = waves.sample(t, pad, edge - 0.2e-9)
    window = (t >= edge) & (t <= edge + UI + 0.2e-9)
    top = float(np.max(pad[window]))
    crossings = lane.rising_edges(t, pad, 0.5 * (before + top))
    crossings = crossings[crossings > edge]
    if crossings.size == 0 or top - before < 0.05:
        raise kit.SimulationError("no pad transition after the launching edge")
    return float(crossings[0] - edge)


def pulse_delay(pulse):
    """Time of the pulse's centre of area above half its peak, after its launching edge."""
    pulse = np.asarray(pulse)
    peak = float(np.max(pulse))
    above = np.nonzero(pulse > peak / 2)[0]
    return float(np.mean(above)) * DT


def simulate_pulses(setup, gain_high):
    """Victim pulses on both launching edges, crosstalk pulses and the data path's supply shift."""
    deck, saves, launch = data_deck(setup, gain_high)
    _, folder = block_run(setup, "pulses", deck)
    data = waves.read_wrdata(folder / "waves.txt", saves)
    t = data["time"]
    signal = data["tia_out"] - data["vref"]
    rising, falling = launch_edges(t, data["clk1g"], setup.vdd_far / 2)

    # launch to the victim's pad, so that the aggressors, driven at the route, share its time axis
    pad_delay = pad_crossing(t, data["tx_pad"], nearest_edge(rising, START + launch["even"] * UI))

    pulses = {}
    for name, bit in launch.items():
        nominal = START + bit * UI
        if name.startswith("aggressor"):
            edge = nominal - pad_delay
        else:
            edge = nearest_edge(falling if bit % 2 else rising, nominal)
        pulses[name] = cut_pulse(t, signal, edge)


    shift = pulse_delay(pulses["even_step"]) - pulse_delay(pulses["even"])
    log(f"pulses: peak {np.max(pulses['even']) * 1e3:.1f} mV at "
        f"{np.argmax(pulses['even']) * DT * 1e12:.0f} ps, odd-launched peak {np.max(pulses['odd']) * 1e3:.1f} mV, "
        f"data path shift {shift * 1e12:.2f} ps for a {SUPPLY_STEP:.0%} step, launch to pad {pad_delay * 1e12:.0f} ps")
    return {
        "pad_delay": pad_delay,
        "pulse": pulses["even"],
        "odd_pulse": pulses["odd"],
        "aggressors": [pulses[name] for name in ("aggressor1", "aggressor2") if name in pulses],
        "data_supply_shift": shift,
    }


# Receiver noise

def noise_deck(setup, gain_high, level):
    """Operating point and TIA output noise, the driver holding 0 or 1, or a balanced source.

    With the driver at a level the offset loop saturates and the output sits near that bit's
    level. The balanced case replaces the transmitter by its Thevenin equivalent at the route,
    half of vdd_far through the driver's 350 ohm, which the loop holds on vref as it holds the
    mean of random data, so its operating point gives the loop's own residual offset.
    """
    vdd, vdd_far = setup.vdd, setup.vdd_far
    lines = [f"sicfwd model noise, {setup.route} route, {setup.corner}", setup.header, setup.netlist]
    lines.append(f"vtx vdd_tx 0 {vdd_far}")
    lines.append(f"vrx vdd_rx 0 {vdd}")
    if level == "balanced":
        lines += [f"vinput input_src 0 {vdd_far / 2} ac 1", f"rinput input_src tx_pad {lane.AGGRESSOR_OHM}"]
    else:
        lines += lane.source_level("clk1g", "clk1g", 0, lane.SOURCE_OHM)
        lines += [f"vinput input_src 0 {vdd_far * level} ac 1", f"rinput input_src data_a {lane.SOURCE_OHM}"]
        lines += lane.source_level("data_b", "data_b", vdd_far * level, lane.SOURCE_OHM)
        lines += [
            "xserial data_a data_b clk1g serial vdd_tx 0 serializer_mux2",
            "cserial serial 0 3f",
            "xdriver serial tx_pad vdd_tx 0 tx_driver",
            "xtx_pad tx_pad vdd_tx 0 pad_esd",
        ]
    aggressors = lane.ROUTES[setup.route]["aggressors"]
    if aggressors:
        for index in (1, 2):
            lines += lane.source_level(f"aggressor{index}", f"aggressor{index}_near", 0, lane.AGGRESSOR_OHM)
    lines += front_end_lines(setup, gain_high, aggressors)
    lines += lane.source_level("fast", "fast", 0)
    # Default sparse solver: KLU breaks .noise.
    lines += [
        "",
        ".control",
        "op",
        "let offset_mv = 1000*(v(tia_out) - v(vref))",
        "echo \"op_offset_mv = $&offset_mv\"",
        "noise v(tia_out, vref) vinput dec 20 100k 20g",
        "setplot noise2",
        "let total_uv = 1e6*onoise_total",
        "echo \"noise_total_uv = $&total_uv\"",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_figures(setup, name, deck, expected):
    output, _ = block_run(setup, name, deck)
    found = kit.figures(output)
    missing = [key for key in expected if key not in found]
    if missing:
        raise kit.SimulationError(f"{name}: no {', '.join(missing)} in the ngspice output")
    return found


def simulate_noise(setup, gain_high):
    """TIA output noise at the slicer input, rms, the largest of the three operating points,
    and the offset loop's residual at the balanced one."""
    worst = 0.0
    residual = None
    for level in (0, 1, "balanced"):
        found = run_figures(setup, f"noise_{level}", noise_deck(setup, gain_high, level),
                            ["noise_total_uv", "op_offset_mv"])
        value = found["noise_total_uv"] * 1e-6
        if not np.isfinite(value) or value <= 0:
            raise kit.SimulationError(f"noise with the input at {level}: {value!r} V rms")
        log(f"noise: input at {level}, {value * 1e6:.0f} uV rms, output {found['op_offset_mv']:.1f} mV from vref")
        worst = max(worst, value)
        if level == "balanced":
            residual = found["op_offset_mv"] * 1e-3
    if abs(residual) > 0.1:
        raise kit.SimulationError(f"the offset loop leaves {residual * 1e3:.0f} mV on a balanced input, it has saturated")
    return worst, residual


# Slicer threshold and trim step

def trim_deck(setup):
    """Bisection of the slicer threshold at trims -31, 0 and +31."""
    vdd = setup.vdd
    lines = [f"sicfwd model slicer trim, {setup.corner}", setup.header, setup.netlist]
    lines += [
        f"vslicer vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {vdd} 0.2n {EDGE:.3e} {EDGE:.3e} {UI - EDGE:.4e} {PERIOD:.4e})",
        f"rclock clock_source clk {lane.SOURCE_OHM}",
        f"vlevel in_source 0 {vdd / 2}",
        "rin in_source in 100",
        f"vreference ref_source 0 {vdd / 2}",
        "rref ref_source vref 1k",
        # the reference's bypass, as vref_gen holds it against kickback
        "xref_hold vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
        "rmean ref_source mean 1k",
        "vcal cal_en 0 0",
    ]
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit} 0 0")
    lines += [
        "xslicer in mean vref clk cal_en trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd 0 slicer",
        "xload_q q 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "xload_qb qb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "",
        ".control",
        f"let vmid = {vdd / 2}",
        f"let high = {vdd}",
        "compose codes values -31 0 31",
        "let index = 0",
        "while index < 3",
        "  let code = codes[index]",
        "  let magnitude = abs(code)",
        "  let sign = 0",
        "  if code > 0",
        "    let sign = high",
        "  end",
        "  let bit = 0",
        "  while bit < 5",
        "    let level = high*(floor(magnitude/2^bit) - 2*floor(magnitude/2^(bit+1)))",
        "    alter vtrim$&bit dc = level",
        "    let bit = bit + 1",
        "  end",
        "  alter vtrim5 dc = sign",
        f"  let low = vmid - {SEARCH_SPAN}",
        f"  let top = vmid + {SEARCH_SPAN}",
        "  let step = 0",
        f"  while step < {BISECTION_STEPS}",
        "    let guess = (low + top)/2",
        "    alter vlevel dc = guess",
        "    tran 10p 3n",
        "    let decision = v(q)[length(time)-1]",
        "    if decision > vmid",
        "      let top = guess",
        "    else",
        "      let low = guess",
        "    end",
        "    let step = step + 1",
        "  end",
        "  let threshold_mv = ((low + top)/2 - vmid)*1000",
        "  if index = 0",
        "    echo \"threshold_low_mv = $&threshold_mv\"",
        "  end",
        "  if index = 1",
        "    echo \"threshold_zero_mv = $&threshold_mv\"",
        "  end",
        "  if index = 2",
        "    echo \"threshold_high_mv = $&threshold_mv\"",
        "  end",
        "  let index = index + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_trim(setup):
    """Slicer threshold at zero trim and the step, both in the model's sign.

    The slicer decides q on its own input and the lane takes qb of an inverted signal, so a
    threshold T on the slicer's input is a threshold -T on the model's slicer input.
    """
    found = run_figures(setup, "trim", trim_deck(setup),
                        ["threshold_low_mv", "threshold_zero_mv", "threshold_high_mv"])
    low, zero, high = (found[f"threshold_{key}_mv"] * 1e-3 for key in ("low", "zero", "high"))
    edge = SEARCH_SPAN * 0.99
    if max(abs(low), abs(zero), abs(high)) > edge:
        raise kit.SimulationError("slicer threshold at the edge of the search range")
    offset = zero
    step = -(high - low) / (2 * TRIM_EXTREME)
    log(f"trim: threshold {low * 1e3:.2f}, {zero * 1e3:.2f}, {high * 1e3:.2f} mV at trims -31, 0, +31 "
        f"on the slicer's own input; step {step * 1e3:.3f} mV in the model's sign")
    return offset, step


# Clock path: launch, route, clock TIA, squarer, spine, deskew line

# The fast loop has a slow tail, so it runs 80 ns (mission acquisition holds it for 512 ns).
CLOCK_FAST_END = 80e-9
CLOCK_SETTLING = (70e-9, 78e-9)
CLOCK_MEASURE = (82e-9, 88e-9)
CLOCK_STEP_AT = 88.5e-9
CLOCK_AFTER = (92e-9, 98e-9)
CLOCK_SETTLED = 5e-12       # beyond this drift a window's edges describe no steady clock


def clock_deck(setup):
    route = lane.ROUTES[setup.route]
    vdd, vdd_far = setup.vdd, setup.vdd_far
    lines = [f"sicfwd model clock path, {setup.route} route, {setup.corner}", setup.header, setup.netlist]
    lines.append(f".include {lane.ROOT / 'lane' / 'clock_path.sp'}")
    lines.append(f".include {lane.ROOT / 'channel' / (route['clock'] + '.sp')}")
    lines.append(f"vtx vdd_tx 0 {vdd_far}")
    lines.append(near_supply("rx", "vdd_rx", vdd, START + CLOCK_STEP_AT))
    lines.append(f"vother vdd_other 0 {vdd}")
    lines.append(f"vbias vdd_bias 0 {vdd}")

    # far die launch and route
    lines += lane.source_clock("clk1g", "clk1g", PERIOD, vdd_far, lane.SOURCE_OHM, delay=START)
    lines += [
        "xclock_tx clk1g clock_tx_pad vdd_tx 0 clock_tx",
        f"xclock_route clock_tx_pad clock_rx_pad 0 {route['clock']}",
    ]

    # near die: clock receiver, spine and the input stage of all sixteen lanes' lines
    lines += lane.source_window("clock_fast", "clock_fast", vdd, 0.0, START + CLOCK_FAST_END)
    lines += lane.source_iref("iref_clock", "iref_clock")
    lines += [
        "xclock_rx clock_rx_pad clock_fast iref_clock spine_root vdd_rx 0 clock_rx_path",
        "xspine spine_root spine 0 clock_spine",
    ]
    for index in range(16):
        lines.append(f"xspine_load{index} spine spine_load{index} vdd_rx 0 deskew_line_input")
        lines.append(f"cspine_load{index} spine_load{index} 0 {lane.FIRST_CELL_LOAD}")

    stop = START + CLOCK_AFTER[1] + 0.5e-9
    saves = ["clk1g", "clock_rx_pad", "spine"]
    lines += control_lines((DT, stop, MAX_STEP, saves))
    return "\n".join(lines) + "\n", saves


def phase_after(t, v, level, reference, window):
    """Mean delay of v's rising edges after the preceding reference edge, in a window."""
    t_start, t_end = (START + edge for edge in window)
    edges = lane.rising_edges(t, v, level)
    edges = edges[(edges > t_start) & (edges < t_end)]
    if len(edges) < 4:
        raise kit.SimulationError(f"only {len(edges)} edges in the window")
    delays = []
    for edge in edges:
        before = reference[reference < edge]
        if before.size == 0:
            raise kit.SimulationError("an edge with no transmit edge before it")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * PERIOD:
        raise kit.SimulationError(f"edge delays spread over {np.ptp(delays) * 1e12:.0f} ps, the path has not settled")
    return float(np.mean(delays))


def unwrapped_delay(t, data, tx, level, window):
    """Transmit edge to spine edge, as the sum of two stages that each take less than a period.

    The transmit edge reaches the receive pad as a falling edge, and that edge the spine as a
    rising one. The whole delay can exceed a clock period, which the spine's phase alone hides.
    """
    pad = data["clock_rx_pad"]
    t_start, t_end = (START + edge for edge in window)
    inside = (t > t_start - PERIOD) & (t < t_end)
    middle = 0.5 * (float(np.max(pad[inside])) + float(np.min(pad[inside])))
    falling = lane.rising_edges(t, -pad, -middle)
    to_pad = phase_after(t, -pad, -middle, tx, window)
    to_spine = phase_after(t, data["spine"], level, falling, window)
    total = to_pad + to_spine
    folded = phase_after(t, data["spine"], level, tx, window)
    if abs((total - folded + PERIOD / 2) % PERIOD - PERIOD / 2) > 2e-12:
        raise kit.SimulationError(f"spine delay {total * 1e12:.1f} ps by stages, {folded * 1e12:.1f} ps modulo a period")
    return total


def high_time(t, v, level, window):
    """Mean time from each rising crossing to the next falling one in a window."""
    t_start, t_end = (START + edge for edge in window)
    rising = lane.rising_edges(t, v, level)
    falling = lane.rising_edges(t, -v, -level)
    rising = rising[(rising > t_start) & (rising < t_end)]
    widths = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
    if len(widths) < 3:
        raise kit.SimulationError(f"only {len(widths)} whole high phases in the window")
    return float(np.mean(widths)), float(np.ptp(widths))


def rise_time(t, v, low, high, window):
    """Mean 20 to 80% rise time of the rising edges in a window."""
    t_start, t_end = (START + edge for edge in window)
    early = lane.rising_edges(t, v, low + 0.2 * (high - low))
    late = lane.rising_edges(t, v, low + 0.8 * (high - low))
    early = early[(early > t_start) & (early < t_end)]
    times = [late[late > edge][0] - edge for edge in early if np.any(late > edge)]
    if not times:
        raise kit.SimulationError("no whole rising edge in the window")
    return float(np.mean(times))


def simulate_clock(setup):
    """Transmit edge to the spine tap, its high time and edge, before and after the supply step.

    The high time's change from the first half of each window to the second is the offset
    loop's drift, which the budget carries. A drift beyond CLOCK_SETTLED fails the run.
    """
    deck, saves = clock_deck(setup)
    _, folder = block_run(setup, "clock", deck)
    data = waves.read_wrdata(folder / "waves.txt", saves)
    t = data["time"]
    tx = lane.rising_edges(t, data["clk1g"], setup.vdd_far / 2)
    result = {}
    windows = (("fast", CLOCK_SETTLING, 1.0), ("before", CLOCK_MEASURE, 1.0), ("after", CLOCK_AFTER, 1 + SUPPLY_STEP))
    for label, window, scale in windows:
        level = setup.vdd * scale / 2
        middle = 0.5 * (window[0] + window[1])
        first, _ = high_time(t, data["spine"], level, (window[0], middle))
        second, _ = high_time(t, data["spine"], level, (middle, window[1]))
        if abs(second - first) > CLOCK_SETTLED:
            raise kit.SimulationError(f"spine high time still moves {(second - first) * 1e12:.1f} ps "
                                      f"within the {label} window, the clock offset loop has not settled")
        if label == "fast":
            continue
        result[label] = {
            "drift": float(second - first),
            "spine": unwrapped_delay(t, data, tx, level, window),
            "high": high_time(t, data["spine"], level, window)[0],
            "rise": rise_time(t, data["spine"], 0.0, setup.vdd * scale, window),
        }
    before = result["before"]
    log(f"clock: transmit edge to spine {before['spine'] * 1e12:.1f} ps, "
        f"high for {before['high'] * 1e12:.1f} ps, 20-80% rise {before['rise'] * 1e12:.1f} ps, "
        f"{(result['after']['spine'] - before['spine']) * 1e12:+.2f} ps for a {SUPPLY_STEP:.0%} supply step, "
        f"high time drifting {before['drift'] * 1e12:+.2f} ps over the window")
    return result


# Deskew lines alone, driven with the spine's own edge and duty cycle

# One line a supply steps through its codes, one window a code. The code moves at the start of
# a window while the input is low, and the input rises LINE_LEAD later. The line starts from zero
# and settles first, because its operating point at ss and ff can stop in a half-level state
# that draws about 170 mA. A line for each code in one deck ran out of memory.
LINE_SETTLE = 2e-9
LINE_WINDOW = 4.5e-9
LINE_LEAD = 0.45e-9
LINE_SOURCE_OHM = 25
# The line's delay scales as one with supply, so codes 0 and 127 at the stepped supply give every code's change.
LINE_GROUPS = (("nominal", 1.0, LINE_CODES), ("stepped", 1 + SUPPLY_STEP, (0, CHECK_CODE)))


def window_start(index):
    return LINE_SETTLE + index * LINE_WINDOW


def lines_deck(setup, clock, group, scale, codes):
    level = setup.vdd * scale
    rise = clock["before"]["rise"] / 0.6
    high = clock["before"]["high"]
    lines = [f"sicfwd model deskew line, {group} supply, {setup.corner}", setup.header, setup.netlist,
             f"v{group} vdd_{group} 0 {level}"]

    # input pulse in every window
    edge = [(0.0, 0.0)]
    for index in range(len(codes)):
        start = window_start(index) + LINE_LEAD
        edge += [(start, 0.0), (start + rise, level), (start + high, level), (start + high + rise, 0.0)]
    lines.append(lane.pwl_line(f"spine_{group}", f"spine_{group}", edge))

    # code bits, each moving at a window start
    pins = []
    for bit in range(7):
        points = []
        for index, code in enumerate(codes):
            value = level * (code >> bit & 1)
            if index:
                points.append((window_start(index), points[-1][1]))
                points.append((window_start(index) + 20e-12, value))
            else:
                points.append((0.0, value))
        lines.append(lane.pwl_line(f"code{bit}_{group}", f"code{bit}_{group}", points))
        pins.append(f"code{bit}_{group}")

    lines += [
        f"rspine_{group} spine_{group} in_{group} {LINE_SOURCE_OHM}",
        f"xline_{group} in_{group} {' '.join(pins)} clk_{group} clkb_{group} vdd_{group} 0 deskew_line",
        f"cclk_{group} clk_{group} 0 {SLICER_CLOCK_LOAD}",
        f"cclkb_{group} clkb_{group} 0 {SLICER_CLOCK_LOAD}",
    ]
    saves = [f"spine_{group}", f"clk_{group}", f"clkb_{group}"]
    lines += lane.transient(saves, DT, window_start(len(codes)), MAX_STEP, uic=True)
    return "\n".join(lines) + "\n", saves


def simulate_line_group(setup, clock, group):
    """Delay from the start of the input's rising ramp to clk and to the next clkb rising edge, at each code of one group.

    The input is a bench source with the spine's 20 to 80% rise time and high time, from the
    clock-path run, so clkb against clk carries the spine's duty error and the line's own. The
    clock table takes half the ramp off. Every window must hold exactly one input, one clk and
    one clkb rising edge, the outputs after the input.
    """
    scale, codes = {name: (scale, codes) for name, scale, codes in LINE_GROUPS}[group]
    deck, saves = lines_deck(setup, clock, group, scale, codes)
    _, folder = block_run(setup, f"lines_{group}", deck)
    data = waves.read_wrdata(folder / "waves.txt", saves)
    t = data["time"]
    level = setup.vdd * scale / 2
    inputs = lane.rising_edges(t, data[f"spine_{group}"], level)
    ups = lane.rising_edges(t, data[f"clk_{group}"], level)
    ups_b = lane.rising_edges(t, data[f"clkb_{group}"], level)
    clk, clkb = {}, {}
    for index, code in enumerate(codes):
        start, stop = window_start(index), window_start(index + 1)
        edge = inputs[(inputs > start) & (inputs < stop)]
        up = ups[(ups > start) & (ups < stop)]
        up_b = ups_b[(ups_b > start) & (ups_b < stop)]
        if len(edge) != 1 or len(up) != 1 or len(up_b) != 1:
            raise kit.SimulationError(
                f"deskew line at code {code}: {len(edge)} input, {len(up)} clk and {len(up_b)} clkb "
                f"rising edges in its window, not one each")
        if not (edge[0] < up[0] and edge[0] < up_b[0]):
            raise kit.SimulationError(f"deskew line at code {code}: an output edge before the input edge")
        launch = window_start(index) + LINE_LEAD
        clk[code] = float(up[0] - launch)
        clkb[code] = float(up_b[0] - launch)
    return {"clk": clk, "clkb": clkb}


def log_lines(lines):
    nominal = lines["nominal"]["clk"]
    log("lines: code " + ", ".join(f"{code} {nominal[code] * 1e12:.1f}" for code in sorted(nominal)) + " ps")


# ngspice's own fatal messages, as the kit's runner reads them
FATAL = re.compile(r"^\s*(Error|ERROR)\b.*$|simulation\(s\) aborted|doAnalyses: .*|Timestep too small", re.M)


def simulate_with_stops(setup, name, deck_text, timeout, stops=2):
    """Run a deck that ends its transient by stop conditions.

    ngspice ends each stopped analysis with a doAnalyses line, a requested pause or the last
    message that it recovered from, which the kit's runner takes for a failure. The run passes
    only when every one of its stop conditions was met and no other fatal line shows.
    """
    path = setup.workdir / f"{name}.sp"
    path.write_text(deck_text)
    (setup.workdir / ".spiceinit").write_text(kit.SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        kit.run(path, setup.workdir, timeout=timeout)
    except kit.SimulationError:
        output = (setup.workdir / "run.log").read_text().splitlines()
        rest = [line for before, line in zip([""] + output, output)
                if not ("condition met" in before and line.startswith("doAnalyses:"))]
        if FATAL.search("\n".join(rest)) or sum("condition met" in line for line in output) != stops:
            raise
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    target = setup.workdir / f"{name}.txt"
    (setup.workdir / "waves.txt").replace(target)
    log(f"{name}: ngspice took {cpu:.0f} CPU seconds")
    return target


def every_code(delays):
    """Delay at all 128 codes from the fine codes and the cell counts simulated alone.

    Code 8k + f adds to code 8k what fine code f adds with no cell passed (k = 0) or with one
    (k > 0). A fine code or cell count that was not simulated comes from the single bits, or
    from the counts on either side.
    """
    def fine_steps(base):
        start = delays[base]
        return [delays[base + f] - start if base + f in delays
                else sum(delays[base + (1 << bit)] - start for bit in range(3) if f >> bit & 1)
                for f in range(8)]

    first = fine_steps(0)
    later = fine_steps(8) if all(8 + (1 << bit) in delays for bit in range(3)) else first
    counts = [0] + [code // 8 for code in sorted(delays) if code % 8 == 0 and code > 0]
    added = [0.0] + [delays[8 * count] - delays[0] for count in counts[1:]]
    cells = np.interp(np.arange(16), counts, added)
    return np.array([delays[0] + cells[code >> 3] + (first if code < 8 else later)[code & 7]
                     for code in range(lane.CODES)])
