"""Package route models"""

import argparse
import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize

from sicfwd import channel_field

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_DIR = ROOT / "channel"
REFERENCE_IMPEDANCE = 50.0
FREQUENCY_REFERENCE = 1e9
SECTIONS = 25

# Ladder branch corners
SKIN_CORNERS = np.array([0.3e9, 1.2e9, 5e9, 20e9, 80e9])
DIELECTRIC_CORNERS = np.array([50e6, 1e9, 20e9])
FIT_BAND = (1e6, 100e9)


@dataclass(frozen=True)
class Stack:
    """Copper layer in an organic build-up dielectric between two copper planes."""
    thickness: float
    height: float
    eps_r: float = 3.3
    tan_delta: float = 0.01
    resistivity: float = 1.72e-8

    @property
    def height_total(self):
        return 2 * self.height + self.thickness


@dataclass(frozen=True)
class CrossSection:
    """Trace of one route; spacing is edge to edge, to the aggressors or to the shields."""
    stack: Stack
    width: float
    spacing: float = 0.0
    neighbours: str = "none"


@dataclass(frozen=True)
class Route:
    name: str
    section: CrossSection
    length: float
    ports: tuple


# Stated cross-sections, all on one copper layer
STACK = Stack(thickness=1.65e-6, height=4.55e-6)
SHIELD_WIDTH = 3.0e-6
LONG_DATA = CrossSection(STACK, width=3.0e-6, spacing=3.5e-6, neighbours="aggressors")
SHORT_DATA = CrossSection(STACK, width=3.6e-6)
CLOCK = CrossSection(STACK, width=2.65e-6, spacing=3.5e-6, neighbours="shields")

ROUTES = {
    "route_short": Route("route_short", SHORT_DATA, 2e-3, ("near", "far", "ref")),
    "route_long": Route("route_long", LONG_DATA, 25e-3,
                        ("a1_near", "v_near", "a2_near", "a1_far", "v_far", "a2_far", "ref")),
    "route_clock_short": Route("route_clock_short", CLOCK, 2e-3, ("near", "far", "ref")),
    "route_clock_long": Route("route_clock_long", CLOCK, 25e-3, ("near", "far", "ref")),
}


@dataclass
class LineParameters:
    """Per-metre matrices of n coupled lines; capacitance at FREQUENCY_REFERENCE."""
    inductance: np.ndarray
    capacitance: np.ndarray
    resistance_dc: np.ndarray
    skin: np.ndarray
    eps_r: float
    tan_delta: float


# Cross-section geometry

def geometry(section):
    """Line and shield rectangles (x_left, x_right, y_bottom, y_top); the victim or clock is centred."""
    stack = section.stack
    bottom, top = stack.height, stack.height + stack.thickness
    half = section.width / 2
    centre = (-half, half, bottom, top)
    if section.neighbours == "none":
        return [centre], []
    pitch = section.width + section.spacing
    if section.neighbours == "aggressors":
        return [(-half - pitch, half - pitch, bottom, top), centre,
                (-half + pitch, half + pitch, bottom, top)], []
    if section.neighbours == "shields":
        shield_pitch = half + section.spacing + SHIELD_WIDTH / 2
        shields = [(x - SHIELD_WIDTH / 2, x + SHIELD_WIDTH / 2, bottom, top)
                   for x in (-shield_pitch, shield_pitch)]
        return [centre], shields
    raise ValueError(f"unknown neighbours {section.neighbours!r}")


def clock_crosstalk_geometry(clock, data):
    """Data line (first) one data spacing outside the clock's left shield, clock line second."""
    lines, shields = geometry(clock)
    shield_left = shields[0][0]
    data_line = (shield_left - data.spacing - data.width, shield_left - data.spacing,
                 lines[0][2], lines[0][3])
    return [data_line, lines[0]], shields


def line_parameters(stack, lines, shields):
    """L, C, Rdc and skin coefficient of lines in a homogeneous stripline."""
    solution = channel_field.solve_stripline(lines, shields, stack.height_total)
    capacitance_vacuum = solution["capacitance_vacuum"]
    area = np.array([(r[1] - r[0]) * (r[3] - r[2]) for r in lines])
    return LineParameters(
        inductance=channel_field.inductance_matrix(capacitance_vacuum),
        capacitance=stack.eps_r * capacitance_vacuum,
        resistance_dc=stack.resistivity / area,
        skin=channel_field.skin_coefficient(solution, stack.resistivity),
        eps_r=stack.eps_r,
        tan_delta=stack.tan_delta,
    )


@functools.lru_cache(maxsize=None)
def route_parameters(route):
    return line_parameters(route.section.stack, *geometry(route.section))


def victim_index(parameters):
    return len(parameters.resistance_dc) // 2


# Closed-form line

def internal_impedance(frequency, resistance_dc, skin):
    """Conductor impedance per metre, Zi = sqrt(Rdc^2 + (1 + j)^2 Rs^2 f).

    DC and skin terms add in quadrature rather than in sum, so a trace thinner than a skin depth
    keeps its DC resistance until the skin depth comes down to its thickness.
    """
    return np.sqrt(resistance_dc ** 2 + 2j * skin ** 2 * frequency)


def relative_permittivity(frequency, eps_r, tan_delta):
    """Constant-loss-angle dielectric, eps = eps_r (j f / f_ref)^(-2 theta / pi), theta = atan(tan_delta)."""
    theta = np.arctan(tan_delta)
    return eps_r * (1j * frequency / FREQUENCY_REFERENCE) ** (-2 * theta / np.pi)


def series_impedance(frequency, parameters):
    """Z = diag(Zi) + j omega L, one matrix per frequency."""
    frequency = np.atleast_1d(frequency)[:, None]
    internal = internal_impedance(frequency, parameters.resistance_dc[None, :], parameters.skin[None, :])
    diagonal = internal[:, :, None] * np.eye(len(parameters.resistance_dc))[None, :, :]
    return diagonal + 2j * np.pi * frequency[:, :, None] * parameters.inductance[None, :, :]


def shunt_admittance(frequency, parameters):
    """Y = j omega C eps(f) / eps_r, one matrix per frequency."""
    frequency = np.atleast_1d(frequency)
    scale = relative_permittivity(frequency, parameters.eps_r, parameters.tan_delta) / parameters.eps_r
    return (2j * np.pi * frequency * scale)[:, None, None] * parameters.capacitance[None, :, :]


def propagation_constant(impedance, admittance):
    """gamma = sqrt(Z Y) of a single line."""
    return np.sqrt(impedance * admittance)


def characteristic_impedance(impedance, admittance):
    """Zc = sqrt(Z / Y) of a single line."""
    return np.sqrt(impedance / admittance)


def abcd_line(gamma, impedance_characteristic, length):
    """ABCD of a single line: [[cosh, Zc sinh], [sinh / Zc, cosh]] of gamma l."""
    angle = gamma * length
    abcd = np.empty(np.shape(gamma) + (2, 2), dtype=complex)
    abcd[..., 0, 0] = np.cosh(angle)
    abcd[..., 0, 1] = impedance_characteristic * np.sinh(angle)
    abcd[..., 1, 0] = np.sinh(angle) / impedance_characteristic
    abcd[..., 1, 1] = np.cosh(angle)
    return abcd


def s21_from_abcd(abcd, reference=REFERENCE_IMPEDANCE):
    """S21 of a two-port in a real reference, 2 / (A + B / Z0 + C Z0 + D)."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def abcd_coupled(impedance, admittance, length):
    """Chain matrix of n coupled lines, near (V, I) from far (V, I), by modes of Z Y.

    With Z Y = T diag(gamma^2) T^-1 and symmetric Z and Y: A = T cosh T^-1, B = T (sinh / gamma) T^-1 Z,
    C = T^-T (sinh / gamma) T^T Y and D = T^-T cosh T^T, each of gamma l.
    """
    eigenvalues, modes = np.linalg.eig(impedance @ admittance)
    gamma = np.sqrt(eigenvalues)
    modes_inverse = np.linalg.inv(modes)
    cosh = np.cosh(gamma * length)[:, :, None] * np.eye(gamma.shape[-1])
    sinc = (np.sinh(gamma * length) / gamma)[:, :, None] * np.eye(gamma.shape[-1])
    transpose = np.swapaxes(modes, 1, 2)
    transpose_inverse = np.swapaxes(modes_inverse, 1, 2)
    a = modes @ cosh @ modes_inverse
    b = modes @ sinc @ modes_inverse @ impedance
    c = transpose_inverse @ sinc @ transpose @ admittance
    d = transpose_inverse @ cosh @ transpose
    return np.block([[a, b], [c, d]])


def s_from_abcd(chain, reference=REFERENCE_IMPEDANCE):
    """S of the 2n-port (near ports first) from its chain matrix, every port in the reference."""
    count = chain.shape[-1] // 2
    a, b = chain[:, :count, :count], chain[:, :count, count:]
    c, d = chain[:, count:, :count], chain[:, count:, count:]
    c_inverse = np.linalg.inv(c)
    impedance = np.block([[a @ c_inverse, a @ c_inverse @ d - b], [c_inverse, c_inverse @ d]])
    identity = np.eye(2 * count)
    return (impedance - reference * identity) @ np.linalg.inv(impedance + reference * identity)


def route_s_parameters(frequency, parameters, length):
    """S of the route's 2n ports in the reference impedance."""
    impedance = series_impedance(frequency, parameters)
    admittance = shunt_admittance(frequency, parameters)
    return s_from_abcd(abcd_coupled(impedance, admittance, length))


def self_terms(frequency, parameters):
    """Series impedance and shunt admittance of the centre line alone."""
    k = victim_index(parameters)
    return (series_impedance(frequency, parameters)[:, k, k],
            shunt_admittance(frequency, parameters)[:, k, k])


def decibel(value):
    return 20 * np.log10(np.abs(value))


# Ladder fit

def fit_series(resistance_dc, skin, inductance):
    """Series RL branches per metre: Rdc, L_high and parallel R-L pairs at SKIN_CORNERS.

    Z = Rdc + j omega L_high + sum R_k j f / (f_k + j f) matches Zi + j omega L over FIT_BAND.
    """
    frequency = np.geomspace(*FIT_BAND, 300)
    target = internal_impedance(frequency, resistance_dc, skin) - resistance_dc + 2j * np.pi * frequency * inductance
    columns = [2j * np.pi * frequency] + [1j * frequency / (corner + 1j * frequency) for corner in SKIN_CORNERS]
    weight = 1 / np.abs(target + resistance_dc)
    design = np.array(columns).T * weight[:, None]
    values, _ = scipy.optimize.nnls(np.vstack([design.real, design.imag]),
                                    np.concatenate([(target * weight).real, (target * weight).imag]))
    inductance_high = values[0]
    pairs = [(resistance, resistance / (2 * np.pi * corner))
             for resistance, corner in zip(values[1:], SKIN_CORNERS) if resistance > 1e-6 * resistance_dc]
    return inductance_high, pairs


def fit_dielectric(eps_r, tan_delta):
    """Capacitance scale eps(f) / eps_r(f_ref) as e_high + sum e_k / (1 + j f / f_k)."""
    frequency = np.geomspace(*FIT_BAND, 300)
    target = relative_permittivity(frequency, eps_r, tan_delta) / eps_r
    columns = [np.ones_like(frequency, dtype=complex)] + [1 / (1 + 1j * frequency / corner)
                                                         for corner in DIELECTRIC_CORNERS]
    design = np.array(columns).T

    # Weight the small imaginary part up so that the loss tangent is matched too
    imaginary_weight = 1 / tan_delta
    values, _ = scipy.optimize.nnls(np.vstack([design.real, imaginary_weight * design.imag]),
                                    np.concatenate([target.real, imaginary_weight * target.imag]))
    return values[0], list(zip(values[1:], DIELECTRIC_CORNERS))


def ladder_series_impedance(frequency, resistance_dc, inductance_high, pairs):
    """Series impedance per metre that the fitted branches give."""
    omega = 2j * np.pi * np.asarray(frequency)
    total = resistance_dc + omega * inductance_high
    for resistance, inductance in pairs:
        total = total + omega * inductance * resistance / (resistance + omega * inductance)
    return total


def ladder_capacitance_scale(frequency, high, branches):
    """Capacitance scale that the fitted RC branches give."""
    frequency = np.asarray(frequency)
    return high + sum(value / (1 + 1j * frequency / corner) for value, corner in branches)


def fit_errors(parameters, band=(10e6, 20e9)):
    """Largest relative error of the fitted series impedance and capacitance over a band."""
    frequency = np.geomspace(*band, 200)
    series = 0.0
    for i in range(len(parameters.resistance_dc)):
        resistance_dc, skin = parameters.resistance_dc[i], parameters.skin[i]
        exact = internal_impedance(frequency, resistance_dc, skin) + 2j * np.pi * frequency * parameters.inductance[i, i]
        fitted = ladder_series_impedance(frequency, resistance_dc, *fit_series(resistance_dc, skin,
                                                                               parameters.inductance[i, i]))
        series = max(series, np.max(np.abs(fitted / exact - 1)))
    exact = relative_permittivity(frequency, parameters.eps_r, parameters.tan_delta) / parameters.eps_r
    fitted = ladder_capacitance_scale(frequency, *fit_dielectric(parameters.eps_r, parameters.tan_delta))
    return series, np.max(np.abs(fitted / exact - 1))


# Netlist

def format_value(value):
    return f"{value:.6g}"


def line_labels(count):
    return ["line"] if count == 1 else ["a1", "v", "a2"]


def main_node(label, index, count, sections):
    """Near and far ends are the subcircuit ports, the rest are internal."""
    prefix = "" if count == 1 else f"{label}_"
    if index == 0:
        return f"{prefix}near"
    if index == sections:
        return f"{prefix}far"
    return f"{label}_{index}"


def shunt_lines(name, first, second, capacitance, dielectric):
    """Capacitor with its dielectric-loss RC branches."""
    high, branches = dielectric
    lines = [f"c{name} {first} {second} {format_value(capacitance * high)}"]
    for number, (value, corner) in enumerate(branches, start=1):
        if value <= 1e-6:
            continue
        branch_capacitance = capacitance * value
        resistance = 1 / (2 * np.pi * corner * branch_capacitance)
        middle = f"{name}_loss{number}"
        lines.append(f"r{name}_loss{number} {first} {middle} {format_value(resistance)}")
        lines.append(f"c{name}_loss{number} {middle} {second} {format_value(branch_capacitance)}")
    return lines


def ladder_body(parameters, length, sections=SECTIONS):
    """Element lines of the RLGC ladder, pi sections with half shunts at the ends."""
    count = len(parameters.resistance_dc)
    labels = line_labels(count)
    step = length / sections
    series = [fit_series(parameters.resistance_dc[i], parameters.skin[i], parameters.inductance[i, i])
              for i in range(count)]
    dielectric = fit_dielectric(parameters.eps_r, parameters.tan_delta)
    ground = parameters.capacitance.sum(axis=1)
    body = []
    for index in range(sections + 1):
        weight = 0.5 if index in (0, sections) else 1.0
        nodes = [main_node(label, index, count, sections) for label in labels]

        # Series branches of each line
        if index > 0:
            body.append(f"* section {index}")
            for i, label in enumerate(labels):
                inductance_high, pairs = series[i]
                chain = ([main_node(label, index - 1, count, sections), f"{label}_{index}_dc"]
                         + [f"{label}_{index}_skin{n}" for n in range(1, len(pairs) + 1)] + [nodes[i]])
                body.append(f"r{label}_dc_{index} {chain[0]} {chain[1]} "
                            f"{format_value(parameters.resistance_dc[i] * step)}")
                body.append(f"l{label}_{index} {chain[1]} {chain[2]} {format_value(inductance_high * step)}")
                for n, (resistance, inductance) in enumerate(pairs, start=1):
                    body.append(f"r{label}_skin{n}_{index} {chain[n + 1]} {chain[n + 2]} "
                                f"{format_value(resistance * step)}")
                    body.append(f"l{label}_skin{n}_{index} {chain[n + 1]} {chain[n + 2]} "
                                f"{format_value(inductance * step)}")

            # Mutual inductance on the high-frequency inductors
            for i in range(count):
                for j in range(i + 1, count):
                    coupling = parameters.inductance[i, j] / np.sqrt(series[i][0] * series[j][0])
                    body.append(f"k{labels[i]}_{labels[j]}_{index} l{labels[i]}_{index} "
                                f"l{labels[j]}_{index} {format_value(coupling)}")

        # Shunt capacitance to the planes and between lines
        for i, label in enumerate(labels):
            body += shunt_lines(f"{label}_{index}", nodes[i], "ref", ground[i] * step * weight, dielectric)
        for i in range(count):
            for j in range(i + 1, count):
                mutual = -parameters.capacitance[i, j] * step * weight
                body += shunt_lines(f"{labels[i]}_{labels[j]}_{index}", nodes[i], nodes[j], mutual, dielectric)
    return body


def describe_section(route):
    """Comment lines stating the cross-section a route came from."""
    section = route.section
    stack = section.stack
    micro = 1e6
    lines = [
        f"* Stripline, copper {section.width * micro:.2f} um wide and {stack.thickness * micro:.2f} um thick, "
        f"{stack.height * micro:.2f} um of dielectric to each copper plane",
        f"* Build-up dielectric eps_r {stack.eps_r:g}, loss tangent {stack.tan_delta:g} at "
        f"{FREQUENCY_REFERENCE / 1e9:g} GHz, copper {stack.resistivity * 1e8:g} uohm cm",
    ]
    if section.neighbours == "aggressors":
        lines.append(f"* Aggressors a1 and a2 of the same width, {section.spacing * micro:.2f} um from the victim v")
    elif section.neighbours == "shields":
        lines.append(f"* Shield lines {SHIELD_WIDTH * micro:.2f} um wide, {section.spacing * micro:.2f} um from the "
                     f"clock line, stitched to ref at every section, so they enter through the line's L and C")
    lines.append(f"* Length {route.length * 1e3:g} mm in {SECTIONS} sections")
    return lines


def netlist(route):
    """Subcircuit text of one route."""
    parameters = route_parameters(route)
    title = route.name.replace("_", " ")
    head = [f"* {title}",
            "* Generated by python3 -m sicfwd.channel from the cross-section below; do not edit by hand.",
            *describe_section(route),
            "",
            f".subckt {route.name} {' '.join(route.ports)}"]
    return "\n".join(head + ladder_body(parameters, route.length) + [f".ends {route.name}", ""])


def write_netlists(folder=CHANNEL_DIR):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for route in ROUTES.values():
        path = folder / f"{route.name}.sp"
        path.write_text(netlist(route))
        paths.append(path)
    return paths


# Figures

def route_curves(frequency):
    """Closed-form |S| curves in dB: both data routes' loss and the long route's crosstalk."""
    impedance, admittance = self_terms(frequency, route_parameters(ROUTES["route_short"]))
    short = abcd_line(propagation_constant(impedance, admittance), characteristic_impedance(impedance, admittance),
                      ROUTES["route_short"].length)
    long_route = ROUTES["route_long"]
    long_s = route_s_parameters(frequency, route_parameters(long_route), long_route.length)
    return {
        "short_loss": -decibel(s21_from_abcd(short)),
        "long_loss": -decibel(long_s[:, 4, 1]),
        "long_fext_a1": decibel(long_s[:, 4, 0]),
        "long_fext_a2": decibel(long_s[:, 4, 2]),
        "long_next_a1": decibel(long_s[:, 1, 0]),
    }


def line_figures(route, frequencies=(1e8, 1e9, 5e9)):
    """Loss, alpha, DC resistance and impedances of a route's centre line."""
    parameters = route_parameters(route)
    k = victim_index(parameters)
    count = len(parameters.resistance_dc)
    frequency = np.array(frequencies)
    s = route_s_parameters(frequency, parameters, route.length)
    impedance, admittance = self_terms(frequency, parameters)
    gamma = propagation_constant(impedance, admittance)
    zc = characteristic_impedance(impedance, admittance)
    at_1ghz = list(frequencies).index(1e9)
    figures = {
        "loss_db_1ghz": -decibel(s[at_1ghz, count + k, k]),
        "alpha_np_per_m_1ghz": gamma[at_1ghz].real,
        "alpha_db_per_mm_1ghz": 20 * np.log10(np.e) * gamma[at_1ghz].real * 1e-3,
        "resistance_dc_ohm": parameters.resistance_dc[k] * route.length,
        "z_lossless_ohm": np.sqrt(parameters.inductance[k, k] / parameters.capacitance[k, k]),
        "delay_ps": route.length * np.sqrt(channel_field.MU_0 * channel_field.EPSILON_0 * parameters.eps_r) * 1e12,
    }
    for f, value in zip(frequencies, zc):
        figures[f"zc_ohm_{f / 1e6:g}mhz"] = abs(value)
    if count == 3:
        figures["fext_a1_db_1ghz"] = decibel(s[at_1ghz, 4, 0])
        figures["fext_a2_db_1ghz"] = decibel(s[at_1ghz, 4, 2])
        figures["next_a1_db_1ghz"] = decibel(s[at_1ghz, 1, 0])
    return figures


def clock_crosstalk(route, frequency=1e9):
    """Crosstalk from an unshielded data line, one data spacing outside a shield, into the clock line."""
    parameters = line_parameters(STACK, *clock_crosstalk_geometry(route.section, LONG_DATA))
    s = route_s_parameters(np.array([frequency]), parameters, route.length)[0]
    return {"fext_data_db_1ghz": decibel(s[3, 0]), "next_data_db_1ghz": decibel(s[1, 0])}


def all_figures():
    figures = {}
    for name, route in ROUTES.items():
        series_error, capacitance_error = fit_errors(route_parameters(route))
        figures[f"{name}.fit_error_series"] = series_error
        figures[f"{name}.fit_error_capacitance"] = capacitance_error
        for key, value in line_figures(route).items():
            figures[f"{name}.{key}"] = value
        if route.section.neighbours == "shields":
            for key, value in clock_crosstalk(route).items():
                figures[f"{name}.{key}"] = value
    return figures


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 5e9, 250)
    curves = route_curves(frequency)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(frequency / 1e9, -curves["short_loss"], label="short route, 2 mm")
    axes.plot(frequency / 1e9, -curves["long_loss"], label="long route, 25 mm")
    axes.plot(frequency / 1e9, curves["long_fext_a1"], label="long route, far-end crosstalk from a1")
    axes.axvline(1.0, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S| (dB), 50 ohm ports")
    axes.set_xlim(0, 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the route models and print their figures.")
    parser.add_argument("--plot", metavar="PNG", help="also write the loss and crosstalk plot")
    parser.add_argument("--out", default=str(CHANNEL_DIR), help="folder for the subcircuits")
    args = parser.parse_args(argv)

    for path in write_netlists(args.out):
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
    for name, value in all_figures().items():
        print(f"{name} = {value:.4g}")
    if args.plot:
        plot(args.plot)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
