"""Synthetic link parameters for the logic bench."""

# These files let the bench run without the link model's block simulations. The pulse is a
# smoothed one-UI step with a slow tail, and the clock table follows the deskew figures
# that the deskew bench printed for each corner (range and base delay).

import json
import math
import pathlib

import numpy as np

UI = 5e-10
DT = 1e-12
SAMPLES = 2500
T0 = 1e-10

CORNERS = {
    # edge sigma, tail share, base delay, range, offset, trim step
    "tt": dict(edge=60e-12, tail=0.06, base=9.0e-10, span=1.439e-9, offset=0.006, step=-0.0030),
    "ss": dict(edge=95e-12, tail=0.10, base=1.1e-9, span=1.996e-9, offset=0.009, step=-0.0026),
    "ff": dict(edge=45e-12, tail=0.04, base=7.5e-10, span=1.048e-9, offset=-0.005, step=-0.0036),
}


def phi(x):
    return 0.5 * (1.0 + np.vectorize(math.erf)(x / math.sqrt(2.0)))


def pulse(edge, tail, amplitude=0.30, centre=6.5e-10):
    """Victim pulse: a one-UI rectangle through a Gaussian edge, plus a decaying tail."""
    t = T0 + DT * np.arange(SAMPLES)
    main = phi((t - centre + UI / 2) / edge) - phi((t - centre - UI / 2) / edge)
    after = np.where(t > centre + UI / 2, np.exp(-(t - centre - UI / 2) / 4e-10), 0.0)
    return amplitude * ((1.0 - tail) * main + tail * after * phi((t - centre - UI / 2) / edge))


def aggressor(edge, amplitude):
    """Far-end crosstalk: the derivative of a smoothed step, scaled to its peak."""
    t = T0 + DT * np.arange(SAMPLES)
    shape = np.exp(-0.5 * ((t - 4e-10) / edge) ** 2)
    shape -= np.exp(-0.5 * ((t - 4e-10 - UI) / edge) ** 2)
    return amplitude * shape / np.max(np.abs(shape))


def write(corner, folder):
    values = CORNERS[corner]
    codes = np.arange(128)
    # Mild bow in the delay against code, as the thermometer bits give
    delay = values["base"] + values["span"] * (codes / 127.0) * (1.0 + 0.03 * np.sin(math.pi * codes / 127.0))
    link = {
        "generated_by": "tests/cases/make_link_synthetic.py (synthetic stand-in, not from simulation)",
        "format": "sicfwd-link-1",
        "corner": corner,
        "route": "long",
        "source": "synthetic",
        "ui_s": UI,
        "dt_s": DT,
        "t0_s": T0,
        "pulse_v": [round(float(v), 7) for v in pulse(values["edge"], values["tail"])],
        "aggressor_pulse_v": [
            [round(float(v), 7) for v in aggressor(values["edge"], 0.012)],
            [round(float(v), 7) for v in aggressor(values["edge"], -0.010)],
        ],
        "noise_rms_v": 0.0008,
        "offset_v": values["offset"],
        "trim_step_v": values["step"],
        "clock_delay_s": [float(f"{d:.6e}") for d in delay],
        "odd_offset_s": 4e-12,
        "supply_delay_s_per_pct": [float(f"{0.008 * d:.6e}") for d in delay],
    }
    path = folder / f"link_synthetic_{corner}.json"
    # One line, which opens with the generator's name
    path.write_text(json.dumps(link, separators=(",", ":")) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    here = pathlib.Path(__file__).resolve().parent
    for name in CORNERS:
        write(name, here)
