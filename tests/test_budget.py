"""Timing budget against a hand sum."""

import numpy as np
import pytest

from sicfwd import budget, jitter, model

DT = 1e-12
UI = 500e-12
M = 500
STEP = 10e-12


def triangle_link(odd_offset=0.0, steps=None, supply=2e-12, drift=0.0):
    """A two-UI triangle of 0.4 V peaking 1 ns after launch, no crosstalk, no noise."""
    index = np.arange(4000)
    pulse = np.clip(0.4 * (1 - np.abs(index - 1000) / M), 0, None)
    if steps is None:
        steps = np.full(127, STEP)
    delays = 700e-12 + np.concatenate([[0.0], np.cumsum(steps)])
    return model.Link(
        corner="tt", route="long", source="test", ui=UI, dt=DT, t0=0.0,
        pulse=pulse, odd_pulse=None, aggressors=[], noise_rms=0.0, offset=0.0, trim_step=3e-3,
        clock_delay=delays, odd_offset=odd_offset, odd_offset_by_code=None,
        supply_delay=np.full(128, supply), clock_drift=drift,
    )


def test_margin_against_hand_sum():
    print("triangle eye, 12 mV offset and wander, 3+3 ps random jitter, step, dead band, supply, drift, allowances")
    link = triangle_link(drift=-1.5e-12)
    assumptions = budget.Assumptions()
    result = budget.margins(link, time=1000e-12 + 3 * UI, assumptions=assumptions)

    q = jitter.q_from_ber(1e-12)
    amplitude = 0.5 * 0.4                     # half the settled swing of a triangle of area 0.4 V * UI
    wander = amplitude * np.sqrt(np.pi * 20e3 * UI)
    shift = 12e-3 + q * wander
    half_eye = UI / 2 * (1 - 2 * shift / 0.4)
    random = q * np.hypot(3e-12, 3e-12)
    hand = half_eye - random - STEP - STEP - 2e-12 - 1.5e-12 - 10e-12 - 3e-12
    assert result["early"]["margin"] == pytest.approx(hand, abs=0.05e-12)
    assert result["late"]["margin"] == pytest.approx(hand, abs=0.05e-12)
    assert result["eye_width_s"] == pytest.approx(UI, abs=1e-15)
    assert result["eye_height_v"] == pytest.approx(0.4)
    print(f"hand sum {hand * 1e12:.2f} ps a side")


def test_sampling_off_centre_moves_margin_between_sides():
    link = triangle_link()
    centre = budget.margins(link, time=1000e-12)
    late = budget.margins(link, time=1020e-12)
    assert late["early"]["margin"] - centre["early"]["margin"] == pytest.approx(20e-12, abs=0.05e-12)
    assert centre["late"]["margin"] - late["late"]["margin"] == pytest.approx(20e-12, abs=0.05e-12)


@pytest.mark.parametrize("odd_offset", [20e-12, -20e-12])
def test_duty_error_takes_the_worse_slicer_in_both_orders(odd_offset):
    print(f"odd slicer {odd_offset * 1e12:+.0f} ps from its ideal place: each side takes the worse slicer")
    link = triangle_link(odd_offset=odd_offset)
    result = budget.margins(link, time=budget.standin_time(link))
    clean = budget.margins(triangle_link(), time=1000e-12)
    for side in ("early", "late"):
        assert result[side]["placement"] == pytest.approx(-abs(odd_offset) / 2, abs=0.05e-12)
        assert result[side]["margin"] == pytest.approx(clean[side]["margin"] - abs(odd_offset) / 2, abs=0.05e-12)
    assert result["late"]["slicer"] == ("odd" if odd_offset > 0 else "even")
    assert result["early"]["slicer"] == ("even" if odd_offset > 0 else "odd")


def test_deskew_step_takes_the_larger_neighbour_in_both_orders():
    delays = np.array([0.0, 10e-12, 25e-12, 30e-12])
    assert budget.deskew_step_at(delays, 1) == pytest.approx(15e-12)
    assert budget.deskew_step_at(delays[::-1] * -1 + 30e-12, 2) == pytest.approx(15e-12)
    assert budget.deskew_step_at(delays, 0) == pytest.approx(10e-12)
    assert budget.deskew_step_at(delays, 3) == pytest.approx(5e-12)


def test_code_for_time_takes_least_delay_eye():
    print("of two codes that reach the same phase a UI apart, the least delay is kept")
    delays = 700e-12 + np.arange(128) * 10e-12
    code = budget.code_for_time(delays, 1000e-12 + 3 * UI, UI)
    assert code == 30
    assert budget.code_for_time(delays[::-1].copy(), 1000e-12, UI) == 127 - 30


def test_trained_code_uses_its_own_delay():
    link = triangle_link()
    result = budget.margins(link, code=30)
    assert result["time"] == pytest.approx(1000e-12)
    assert result["code"] == 30


def test_bad_requests_fail_and_closed_eye_reads_negative():
    link = triangle_link()
    with pytest.raises(budget.BudgetError):
        budget.margins(link)
    with pytest.raises(budget.BudgetError):
        budget.margins(link, code=3, time=1e-9)
    with pytest.raises(budget.BudgetError):
        budget.margins(link, code=128)
    closed = triangle_link()
    closed.pulse = np.zeros(4000)
    closed.pulse[400:900] = 0.1
    closed.pulse[900:1400] = 0.15
    closed.pulse[1400:1900] = 0.1
    result = budget.margins(closed, time=1000e-12)
    print("a closed eye leaves negative margins and no width")
    assert result["eye_width_s"] == 0.0
    assert result["eye_height_v"] < 0
    for side in ("early", "late"):
        assert result[side]["half_eye"] == 0.0
        assert result[side]["margin"] < -0.05 * UI


def test_bathtub_crosses_1e12_at_the_margins():
    print("the bathtub drawn from the budget reads 1e-12 at each side's margin")
    from sicfwd import bathtub

    link = triangle_link()
    result = budget.margins(link, time=1000e-12)
    early_edge, late_edge, early_sigma, late_sigma = bathtub.edges(result)
    at_early = jitter.bathtub(-result["early"]["margin"], early_edge, late_edge, early_sigma, late_sigma)
    at_late = jitter.bathtub(result["late"]["margin"], early_edge, late_edge, early_sigma, late_sigma)
    assert at_early == pytest.approx(1e-12, rel=1e-3)
    assert at_late == pytest.approx(1e-12, rel=1e-3)
    assert late_edge - early_edge > 0
