"""Timing and voltage budget at the sampling point."""

from dataclasses import dataclass

import numpy as np

from . import jitter, pda


@dataclass(frozen=True)
class Assumptions:
    ber: float = 1e-12
    rj_data_s: float = 3e-12            # the specification's random jitter on data
    rj_clock_s: float = 3e-12           # and on the clock
    residual_offset_v: float = 12e-3    # the specification's limit after trim, not a measured figure
    track_corner_hz: float = 20e3       # the offset loop's track corner, the dcoc row's limit
    aperture_s: float = 10e-12          # slicer aperture allowance of the timing table
    clock_crosstalk_s: float = 3e-12    # residual clock crosstalk through the shields, timing table
    supply_step_pct: float = 1.0


class BudgetError(ValueError):
    pass


def wrap(time, period):
    """Fold a time into [-period/2, period/2)."""
    return (time + period / 2) % period - period / 2


def dc_amplitude(pulse, dt, ui):
    """Half the settled swing of long runs: A = (sum of the pulse's cursors) / 2."""
    return 0.5 * float(np.sum(pulse)) * dt / ui


def deskew_step_at(delays, code):
    """Largest code step next to a code, one full step as the quantization allowance."""
    steps = []
    if code > 0:
        steps.append(delays[code] - delays[code - 1])
    if code < len(delays) - 1:
        steps.append(delays[code + 1] - delays[code])
    return float(max(abs(s) for s in steps))


def code_for_time(delays, time, ui):
    """The least-delay code within half a step of time, modulo one UI, else the nearest."""
    delays = np.asarray(delays)
    error = np.abs(wrap(delays - time, ui))
    steps = np.abs(np.diff(delays))
    half = 0.5 * np.concatenate([steps[:1], np.maximum(steps[:-1], steps[1:]), steps[-1:]])
    close = np.nonzero(error <= half)[0]
    if close.size:
        return int(close[np.argmin(delays[close])])
    return int(np.argmin(error))


def slicer_phase(decision, centre, ui):
    """Main-cursor time after its launching edge, and the parity of the bits decided."""
    bits = int(np.round((decision - centre) / ui))
    return decision - bits * ui, bits % 2


def envelopes(link):
    pulses = [link.pulse] if link.odd_pulse is None else [link.pulse, link.odd_pulse]
    return [pda.worst_envelope(pulses, link.aggressors, link.dt, link.ui, link.t0, parity) for parity in (0, 1)]


def standin_time(link, eyes=None):
    """Even slicer time that centres both slicers in their eyes."""
    eyes = eyes or [pda.eye_opening(env) for env in envelopes(link)]
    return 0.5 * (eyes[0].centre + eyes[1].centre - link.odd_offset)


def side_terms(envelope, time, shift_v, sigma_fixed, sigma_noise, q, side):
    """Distance to one eye edge at zero threshold and at the shifted one, and the random term.

    Where the eye is closed at the sampling point the distance is zero, so the margin is what
    the other terms take away.
    """
    eye0 = pda.eye_opening(envelope, 0.0, around=time)
    eye_v = pda.eye_opening(envelope, shift_v, around=time)
    if eye0.width <= 0:
        return {"half_eye": 0.0, "placement": 0.0, "offset_wander": 0.0, "random": -q * sigma_fixed,
                "sigma": sigma_fixed}
    edge0 = eye0.early if side == "early" else eye0.late
    distance0 = (time - edge0) if side == "early" else (edge0 - time)
    if eye_v.width <= 0:
        return {"half_eye": eye0.width / 2, "placement": distance0 - eye0.width / 2, "offset_wander": -distance0,
                "random": -q * sigma_fixed, "sigma": sigma_fixed}
    edge_v = eye_v.early if side == "early" else eye_v.late
    distance_v = (time - edge_v) if side == "early" else (edge_v - time)
    slope = pda.edge_slope(envelope, edge_v)
    sigma = jitter.rss(sigma_fixed, jitter.noise_to_time(sigma_noise, slope))
    return {
        "half_eye": eye0.width / 2,
        "placement": distance0 - eye0.width / 2,
        "offset_wander": distance_v - distance0,
        "random": -q * sigma,
        "sigma": sigma,
    }


def margins(link, code=None, time=None, assumptions=Assumptions()):
    """Timing margin on each side of the sampling point at the assumed BER, in seconds.

    Give the trained deskew code, or an even-slicer decision time (then the code for the
    deskew and supply terms is the least-delay one that reaches it).
    """
    if (code is None) == (time is None):
        raise BudgetError("give a deskew code or a sampling time, not both or neither")
    ui = link.ui
    envs = envelopes(link)
    eyes = [pda.eye_opening(env) for env in envs]
    if code is None:
        code = code_for_time(link.clock_delay, time, ui)
    else:
        if not 0 <= code < len(link.clock_delay):
            raise BudgetError(f"deskew code {code} outside the line")
        time = float(link.clock_delay[code])

    q = float(jitter.q_from_ber(assumptions.ber))
    wander = jitter.baseline_wander_sigma(dc_amplitude(link.pulse, link.dt, ui), assumptions.track_corner_hz, ui)
    shift_v = assumptions.residual_offset_v + q * wander
    sigma_fixed = jitter.rss(assumptions.rj_data_s, assumptions.rj_clock_s)
    step = deskew_step_at(link.clock_delay, code)
    supply = abs(link.supply_delay[code]) * assumptions.supply_step_pct
    common = {
        "deskew_step": -step,
        "dead_band": -step,
        "supply_step": -supply,
        "clock_drift": -abs(link.clock_drift),
        "aperture": -assumptions.aperture_s,
        "clock_crosstalk": -assumptions.clock_crosstalk_s,
    }

    # each slicer at its own decision time, on the bits it decides
    odd_offset = link.odd_offset_at(code)
    decisions = {"even": time, "odd": time + ui + odd_offset}
    sides = {}
    per_slicer = {}
    for slicer, decision in decisions.items():
        tau, parity = slicer_phase(decision, eyes[0].centre, ui)
        env = envs[parity]
        eye0 = pda.eye_opening(env, 0.0, around=tau)
        per_slicer[slicer] = {"time": tau, "parity": parity, "width": eye0.width,
                              "height": pda.eye_height(env, tau)}
        for side in ("early", "late"):
            terms = side_terms(env, tau, shift_v, sigma_fixed, link.noise_rms, q, side)
            terms.update(common)
            terms["margin"] = sum(terms[key] for key in ("half_eye", "placement", "offset_wander", "random")) \
                + sum(common.values())
            terms["slicer"] = slicer
            if side not in sides or terms["margin"] < sides[side]["margin"]:
                sides[side] = terms

    return {
        "code": code,
        "time": time,
        "q": q,
        "wander_sigma_v": wander,
        "offset_shift_v": shift_v,
        "deskew_step_s": step,
        "supply_shift_s": supply,
        "odd_offset_s": odd_offset,
        "eye_width_s": min(s["width"] for s in per_slicer.values()),
        "eye_height_v": min(s["height"] for s in per_slicer.values()),
        "slicers": per_slicer,
        "early": sides["early"],
        "late": sides["late"],
    }
