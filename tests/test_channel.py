"""Route model tests"""

import numpy as np
import pytest
import scipy.linalg
import scipy.special

from sicfwd import channel, channel_check, channel_field

ROUTE_NAMES = list(channel.ROUTES)


def show(name, value, unit=""):
    print(f"{name} = {value:.4g} {unit}".rstrip(), flush=True)


def plain_line(resistance_dc=0.0, skin=0.0, tan_delta=0.0, impedance=50.0, delay_per_metre=6e-9):
    """One line from its lossless impedance and delay."""
    return channel.LineParameters(
        inductance=np.array([[impedance * delay_per_metre]]),
        capacitance=np.array([[delay_per_metre / impedance]]),
        resistance_dc=np.array([resistance_dc]),
        skin=np.array([skin]),
        eps_r=3.3,
        tan_delta=tan_delta,
    )


def single_s21(frequency, parameters, length, reference=channel.REFERENCE_IMPEDANCE):
    impedance, admittance = channel.self_terms(frequency, parameters)
    gamma = channel.propagation_constant(impedance, admittance)
    zc = channel.characteristic_impedance(impedance, admittance)
    return channel.s21_from_abcd(channel.abcd_line(gamma, zc, length), reference)


# Closed-form line

def test_lossless_50_ohm_line_passes_everything():
    frequency = np.array([1e8, 1e9, 5e9])
    s21 = single_s21(frequency, plain_line(), 25e-3)
    print("lossless |S21|", np.abs(s21))
    assert np.allclose(np.abs(s21), 1.0, atol=1e-12)

    # Phase lags by omega times the delay, so a sign error shows
    expected = -2 * np.pi * frequency * 6e-9 * 25e-3
    assert np.allclose(np.angle(s21), np.angle(np.exp(1j * expected)), atol=1e-9)


def test_matched_loss_is_alpha_times_length_and_doubles_with_length():
    frequency = np.array([1e9])
    line = plain_line(resistance_dc=3e3, skin=0.05, tan_delta=0.01)
    impedance, admittance = channel.self_terms(frequency, line)
    gamma = channel.propagation_constant(impedance, admittance)
    zc = channel.characteristic_impedance(impedance, admittance)
    loss = [-channel.decibel(channel.s21_from_abcd(channel.abcd_line(gamma, zc, length), zc))[0]
            for length in (10e-3, 20e-3)]
    expected = 20 * np.log10(np.e) * gamma.real[0] * 10e-3
    show("matched loss 10 mm", loss[0], "dB")
    show("alpha l in dB", expected, "dB")
    assert loss[0] == pytest.approx(expected, rel=1e-9)
    assert loss[1] == pytest.approx(2 * loss[0], rel=1e-9)


def test_internal_impedance_limits():
    resistance_dc, skin = 3e3, 0.05
    assert channel.internal_impedance(0.0, resistance_dc, skin) == pytest.approx(resistance_dc)
    high = 1e14
    ratio = channel.internal_impedance(high, resistance_dc, skin) / ((1 + 1j) * skin * np.sqrt(high))
    assert abs(ratio - 1) < 1e-3


def test_permittivity_has_its_loss_tangent_and_value_at_reference():
    eps = channel.relative_permittivity(channel.FREQUENCY_REFERENCE, 3.3, 0.01)
    assert abs(eps) == pytest.approx(3.3)
    assert -eps.imag / eps.real == pytest.approx(0.01)

    # Falls slowly with frequency, as a causal lossy dielectric must
    low, high = channel.relative_permittivity(np.array([1e8, 1e10]), 3.3, 0.01).real
    assert low > eps.real > high


def test_modal_chain_matches_matrix_exponential():
    parameters = channel.route_parameters(channel.ROUTES["route_long"])
    frequency = np.array([1e7, 1e9, 5e9])
    impedance = channel.series_impedance(frequency, parameters)
    admittance = channel.shunt_admittance(frequency, parameters)
    chain = channel.abcd_coupled(impedance, admittance, 25e-3)
    for k in range(len(frequency)):
        generator = np.block([[np.zeros((3, 3)), impedance[k]], [admittance[k], np.zeros((3, 3))]])
        exact = scipy.linalg.expm(generator * 25e-3)
        assert np.max(np.abs(chain[k] - exact)) < 1e-9 * np.max(np.abs(exact))


def test_coupled_code_reduces_to_single_line():
    frequency = np.array([1e8, 1e9, 5e9])
    line = plain_line(resistance_dc=3e3, skin=0.05, tan_delta=0.01)
    s = channel.route_s_parameters(frequency, line, 25e-3)
    assert np.allclose(s[:, 1, 0], single_s21(frequency, line, 25e-3), rtol=1e-9)


def test_long_route_is_reciprocal_and_symmetric():
    parameters = channel.route_parameters(channel.ROUTES["route_long"])
    s = channel.route_s_parameters(np.array([1e9]), parameters, 25e-3)[0]
    assert np.allclose(s, s.T, atol=1e-9)
    assert abs(s[4, 0]) == pytest.approx(abs(s[4, 2]), rel=1e-6)


# Field solver

def test_thin_stripline_matches_elliptic_formula():
    """Zero-thickness centred stripline, Z0 = 30 pi / sqrt(eps_r) K(k) / K(k'), k = sech(pi w / 2 b)."""
    spacing, width = 10e-6, 8e-6
    thickness = spacing / 200
    height = (spacing - thickness) / 2
    solution = channel_field.solve_stripline([(-width / 2, width / 2, height, height + thickness)], [], spacing)
    capacitance = solution["capacitance_vacuum"][0, 0]
    inductance = channel_field.inductance_matrix(solution["capacitance_vacuum"])[0, 0]
    solved = np.sqrt(inductance / capacitance)
    k = 1 / np.cosh(np.pi * width / (2 * spacing))
    expected = 30 * np.pi * scipy.special.ellipk(k ** 2) / scipy.special.ellipk(1 - k ** 2)
    show("thin stripline Z0 in vacuum, solved", solved, "ohm")
    show("thin stripline Z0 in vacuum, formula", expected, "ohm")
    assert solved == pytest.approx(expected, rel=0.02)
    assert inductance * capacitance == pytest.approx(channel_field.MU_0 * channel_field.EPSILON_0, rel=1e-9)


def test_wide_strip_skin_resistance():
    """A strip 40 times wider than the plane spacing: Rsurf / w, half in the strip and half in the planes."""
    spacing, width, thickness = 2e-6, 80e-6, 0.5e-6
    height = (spacing - thickness) / 2
    solution = channel_field.solve_stripline([(-width / 2, width / 2, height, height + thickness)], [], spacing)
    coefficient = channel_field.skin_coefficient(solution, 1.72e-8)[0]
    expected = np.sqrt(np.pi * channel_field.MU_0 * 1.72e-8) / width
    show("wide strip skin coefficient ratio", coefficient / expected)
    assert coefficient == pytest.approx(expected, rel=0.1)


# Ladder fits

@pytest.mark.parametrize("name", ROUTE_NAMES)
def test_fits_follow_closed_form(name):
    series_error, capacitance_error = channel.fit_errors(channel.route_parameters(channel.ROUTES[name]))
    show(f"{name} series fit error 10 MHz to 20 GHz", series_error)
    show(f"{name} capacitance fit error 10 MHz to 20 GHz", capacitance_error)
    assert series_error < 0.01
    assert capacitance_error < 0.01


def test_dielectric_fit_keeps_loss_tangent():
    high, branches = channel.fit_dielectric(3.3, 0.01)
    frequency = np.geomspace(1e8, 1e10, 30)
    scale = channel.ladder_capacitance_scale(frequency, high, branches)
    tangent = -scale.imag / scale.real
    print("fitted loss tangent, 100 MHz to 10 GHz:", tangent.min(), "to", tangent.max())
    assert np.all((tangent > 0.007) & (tangent < 0.013))


# Targets

@pytest.fixture(scope="module")
def figures():
    return {name: channel.line_figures(route) for name, route in channel.ROUTES.items()}


def test_short_route_loss(figures):
    loss = figures["route_short"]["loss_db_1ghz"]
    show("route_short loss at 1 GHz", loss, "dB")

    # The long route's trace without neighbours, for the record of why the short route is wider
    alone = channel.CrossSection(channel.STACK, width=channel.LONG_DATA.width)
    parameters = channel.line_parameters(channel.STACK, *channel.geometry(alone))
    cut = channel.route_s_parameters(np.array([1e9]), parameters, 2e-3)[0]
    show("long route's trace alone, lossless sqrt(L/C)",
         np.sqrt(parameters.inductance[0, 0] / parameters.capacitance[0, 0]), "ohm")
    show("long route's trace alone, 2 mm loss at 1 GHz", -channel.decibel(cut[1, 0]), "dB")
    assert loss == pytest.approx(0.5, abs=0.1)


def test_long_route_loss_resistance_and_alpha(figures):
    long_figures = figures["route_long"]
    show("route_long loss at 1 GHz", long_figures["loss_db_1ghz"], "dB")
    show("route_long DC resistance of 25 mm", long_figures["resistance_dc_ohm"], "ohm")
    show("route_long alpha at 1 GHz", long_figures["alpha_np_per_m_1ghz"], "Np/m")
    show("route_long alpha at 1 GHz", long_figures["alpha_db_per_mm_1ghz"], "dB/mm")
    assert long_figures["loss_db_1ghz"] == pytest.approx(6.0, abs=0.3)

    section = channel.LONG_DATA
    expected = section.stack.resistivity * 25e-3 / (section.width * section.stack.thickness)
    assert long_figures["resistance_dc_ohm"] == pytest.approx(expected, rel=1e-9)


def test_long_route_far_end_crosstalk(figures):
    for aggressor in ("a1", "a2"):
        value = figures["route_long"][f"fext_{aggressor}_db_1ghz"]
        show(f"route_long far-end crosstalk from {aggressor} at 1 GHz", value, "dB")
        assert value == pytest.approx(-26.0, abs=1.0)
    show("route_long near-end crosstalk from a1 at 1 GHz", figures["route_long"]["next_a1_db_1ghz"], "dB")


@pytest.mark.parametrize("name", ROUTE_NAMES)
def test_impedance(figures, name):
    route_figures = figures[name]
    show(f"{name} lossless sqrt(L/C)", route_figures["z_lossless_ohm"], "ohm")
    for frequency in ("100", "1000", "5000"):
        show(f"{name} |Zc| at {frequency} MHz", route_figures[f"zc_ohm_{frequency}mhz"], "ohm")
    assert route_figures["z_lossless_ohm"] == pytest.approx(50.0, rel=0.01)

    # Resistance dominates at low frequency, so |Zc| falls towards sqrt(L/C)
    assert (route_figures["zc_ohm_100mhz"] > route_figures["zc_ohm_1000mhz"]
            > route_figures["zc_ohm_5000mhz"] > route_figures["z_lossless_ohm"])


@pytest.mark.parametrize("name", ["route_clock_long", "route_clock_short"])
def test_clock_crosstalk_through_shields(figures, name):
    route = channel.ROUTES[name]
    crosstalk = channel.clock_crosstalk(route)
    print(f"{name}: data line {channel.LONG_DATA.width * 1e6:.2f} um wide, {channel.LONG_DATA.spacing * 1e6:.2f} um "
          f"outside a {channel.SHIELD_WIDTH * 1e6:.2f} um shield, shield {route.section.spacing * 1e6:.2f} um "
          f"from the clock line")
    show(f"{name} loss at 1 GHz", figures[name]["loss_db_1ghz"], "dB")
    show(f"{name} far-end crosstalk from the data line at 1 GHz", crosstalk["fext_data_db_1ghz"], "dB")
    show(f"{name} near-end crosstalk from the data line at 1 GHz", crosstalk["next_data_db_1ghz"], "dB")

    # At least 20 dB below the unshielded far-end crosstalk
    assert crosstalk["fext_data_db_1ghz"] < -46.0


# Generated files

def assert_same_netlist(committed, generated, path):
    """Same lines, with element values equal to 1e-5 so that rounding in the last digit passes."""
    stale = f"{path} is stale, run python3 -m sicfwd.channel"
    assert len(committed) == len(generated), stale
    for old, new in zip(committed, generated):
        if old.startswith(("*", ".")) or not old:
            assert old == new, stale
            continue
        old_fields, new_fields = old.split(), new.split()
        assert old_fields[:-1] == new_fields[:-1], stale
        assert float(old_fields[-1]) == pytest.approx(float(new_fields[-1]), rel=1e-5), stale


@pytest.mark.parametrize("name", ROUTE_NAMES)
def test_committed_netlist_is_current(name):
    route = channel.ROUTES[name]
    path = channel.CHANNEL_DIR / f"{name}.sp"
    text = path.read_text()
    lines = text.split("\n")
    show(f"{name}.sp size", path.stat().st_size / 1024, "kB")
    assert_same_netlist(lines, channel.netlist(route).split("\n"), path)
    assert lines[0].startswith("* ")
    assert "python3 -m sicfwd.channel" in lines[1] and "do not edit" in lines[1]
    assert f".subckt {name} {' '.join(route.ports)}" in lines
    assert path.stat().st_size < 300 * 1024
    sections = sum(1 for line in lines if line.startswith("* section "))
    assert sections >= 25

    # Plain R, L, C and K only
    elements = [line for line in lines if line and not line.startswith(("*", "."))]
    assert {line[0] for line in elements} <= set("rlck")


def test_stale_netlist_is_caught():
    generated = channel.netlist(channel.ROUTES["route_short"]).split("\n")
    element = next(i for i, line in enumerate(generated) if line.startswith("rline_dc_"))
    fields = generated[element].split()
    changed = generated.copy()
    changed[element] = " ".join(fields[:-1] + [repr(1.01 * float(fields[-1]))])
    for committed in (changed, generated[:element] + generated[element + 1:]):
        with pytest.raises(AssertionError):
            assert_same_netlist(committed, generated, "route_short.sp")
    assert_same_netlist(generated, generated, "route_short.sp")


# Ladder in ngspice

@pytest.mark.parametrize("name", ROUTE_NAMES)
def test_ladder_ac_against_closed_form(name, tmp_path):
    route = channel.ROUTES[name]
    results = channel_check.ladder_ac(route, channel.CHANNEL_DIR, tmp_path)
    for tag, (difference, frequency) in results.items():
        show(f"{name} {tag}: largest |ladder - closed form| to 5 GHz", difference, f"dB at {frequency / 1e9:.3g} GHz")
        assert difference < 0.3


@pytest.mark.parametrize("name", ROUTE_NAMES)
def test_ladder_pulse_against_inverse_fft(name, tmp_path):
    route = channel.ROUTES[name]
    result, time, closed, ladder = channel_check.ladder_pulse(route, channel.CHANNEL_DIR, tmp_path)
    show(f"{name} pulse peak, inverse FFT", closed.max(), "V")
    show(f"{name} pulse peak, ladder", ladder.max(), "V")
    show(f"{name} pulse peak error", 100 * result["peak_error"], "%")
    show(f"{name} pulse rms error over 8 ns", 100 * result["rms_error"], "% of peak")
    show(f"{name} pulse largest error over 8 ns", 100 * result["largest_error"], "% of peak")
    show(f"{name} pulse rising edge shift", result["edge_shift_samples"], "ps")
    assert abs(result["peak_error"]) < 0.02
    assert result["rms_error"] < 0.005

    # The lumped ladder rounds the steepest part of each edge by a few percent of the peak
    assert result["largest_error"] < 0.05
    assert abs(result["edge_shift_samples"]) < 3


def test_long_route_data_transient_cost(tmp_path):
    log, cpu = channel_check.run_deck(channel_check.data_deck(channel.CHANNEL_DIR), tmp_path, "data")
    table = channel_check.read_table(tmp_path / "data.txt", ["v(v_far)"])
    show("route_long, 100 ns of 2 Gb/s PRBS7 on three lines, 2 ps step cap, ngspice CPU", cpu, "s")
    show("time points", len(table["time"]))
    assert table["time"][-1] == pytest.approx(100e-9, rel=1e-6)
    assert np.ptp(table["v(v_far)"]) > 0.1


# Measurement helpers

def test_trapezoid_width_and_edges():
    time = np.arange(2000) * 1e-12
    pulse = channel_check.trapezoid(time, 100e-12, 500e-12, 30e-12)
    above = time[pulse >= 0.5]
    assert above[-1] - above[0] == pytest.approx(500e-12, abs=1.5e-12)
    assert pulse[115] == pytest.approx(0.5)
    assert pulse[130] == pytest.approx(1.0) and pulse[99] == 0.0


def test_inverse_fft_of_pass_and_delay():
    _, passed = channel_check.pulse_through(lambda f: np.ones_like(f, dtype=complex))
    time, source = channel_check.pulse_through(lambda f: 2 * np.ones_like(f, dtype=complex))
    assert np.allclose(passed, source / 2, atol=1e-12)

    # 50 ps of delay moves the edge 50 samples later, never earlier
    _, delayed = channel_check.pulse_through(lambda f: np.exp(-2j * np.pi * f * 50e-12))
    result = channel_check.compare_pulses(passed, delayed)
    assert result["edge_shift_samples"] == pytest.approx(50, abs=0.01)
    assert abs(result["peak_error"]) < 1e-9


def test_compare_pulses_known_errors_in_both_orders():
    time, reference = channel_check.pulse_through(lambda f: np.ones_like(f, dtype=complex))
    larger = channel_check.compare_pulses(reference, 1.02 * reference)
    smaller = channel_check.compare_pulses(1.02 * reference, reference)
    assert larger["peak_error"] == pytest.approx(0.02)
    assert smaller["peak_error"] == pytest.approx(1 / 1.02 - 1)
    assert larger["largest_error"] == pytest.approx(0.02)
    assert larger["rms_error"] == pytest.approx(0.02 * np.sqrt(np.mean(reference ** 2)) / reference.max())
    late = np.roll(reference, 5)
    assert channel_check.compare_pulses(reference, late)["edge_shift_samples"] == pytest.approx(5)
    assert channel_check.compare_pulses(late, reference)["edge_shift_samples"] == pytest.approx(-5)


def test_compare_pulses_rejects_bad_input():
    good = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    with pytest.raises(ValueError):
        channel_check.compare_pulses([], [])
    with pytest.raises(ValueError):
        channel_check.compare_pulses(good, good[:-1])
    with pytest.raises(ValueError):
        channel_check.compare_pulses(good, np.where(good == 1.0, np.nan, good))
    with pytest.raises(ValueError):
        channel_check.compare_pulses(np.zeros(5), good)


def test_largest_difference_in_both_orders():
    frequency = np.array([1e9, 2e9, 3e9])
    reference = np.ones(3, dtype=complex)
    first = np.array([0.5, 1.0, 0.9])
    last = np.array([0.9, 1.0, 0.5])
    difference, where = channel_check.largest_difference_db(frequency, reference, first)
    assert difference == pytest.approx(-20 * np.log10(0.5)) and where == 1e9
    difference, where = channel_check.largest_difference_db(frequency, reference, last)
    assert difference == pytest.approx(-20 * np.log10(0.5)) and where == 3e9
    with pytest.raises(ValueError):
        channel_check.largest_difference_db(frequency, reference, np.array([1.0, 0.0, 1.0]))
    with pytest.raises(ValueError):
        channel_check.largest_difference_db(frequency, reference, first[:2])


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency  thru_re  thru_im\n 1e7 0.5 -0.1\n 2e7 0.4 -0.2\n")
    table = channel_check.read_table(good, ["thru_re", "thru_im"])
    assert list(table["thru_im"]) == [-0.1, -0.2]
    assert list(table["frequency"]) == [1e7, 2e7]

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency  thru_re  thru_im\n 1e7 0.5 nonsense\n")
    short = tmp_path / "short.txt"
    short.write_text(" frequency  thru_re  thru_im\n 1e7 0.5\n")
    empty = tmp_path / "empty.txt"
    empty.write_text(" frequency  thru_re  thru_im\n")
    for path in (garbled, short, empty):
        with pytest.raises(ValueError):
            channel_check.read_table(path, ["thru_re", "thru_im"])
    with pytest.raises(ValueError):
        channel_check.read_table(good, ["fext_re"])
    with pytest.raises(FileNotFoundError):
        channel_check.read_table(tmp_path / "missing.txt", ["thru_re"])


def test_bits_pwl_edges():
    points = channel_check.bits_pwl([0, 1, 1, 0], 500e-12, 30e-12).split()
    assert points == ["0.0000n", "0", "0.4850n", "0", "0.5150n", "1", "1.4850n", "1", "1.5150n", "0"]
