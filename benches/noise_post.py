# ==============================================================================
# noise_post.py    Sigma of D from the starved-stage noise
# ==============================================================================
"""Noise-equivalent sigma of D, an estimate from .noise.

The charge that the current noise adds over the ramp is the integral of its
one-sided density weighted by the ramp's window, |sin(pi f T) / (pi f)|^2. It
becomes a timing error through the tail current. The kT/C noise left on the
starved node when the pull-up lets go adds through the slew. Stages A and B
are independent and equal, so D carries the square root of two of one stage.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23


def window_integral(frequency, density, ramp):
    """Charge variance (C^2) of a current noise density (A^2/Hz) over a ramp."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the noise spectrum needs rising frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise measure.MeasureError("the noise density is negative or not finite")
    x = np.pi * frequency * ramp
    weight = (ramp * np.sinc(x / np.pi)) ** 2
    integrand = density * weight
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(frequency)))


def sigma_d(frequency, voltage_density, ramp, slew, current, temperature_c):
    """Sigma of D (s) and its parts from the spectrum of the sensed current.

    voltage_density is onoise_spectrum in V/sqrt(Hz) of a 1 ohm transresistance.
    """
    if ramp <= 0 or slew == 0 or current <= 0:
        raise measure.MeasureError("ramp, slew and current must be positive")
    charge = math.sqrt(window_integral(frequency, np.square(voltage_density), ramp))
    jitter_current = charge / current
    capacitance = current / abs(slew)
    kelvin = temperature_c + 273.15
    jitter_reset = math.sqrt(BOLTZMANN * kelvin / capacitance) / abs(slew)
    stage = math.hypot(jitter_current, jitter_reset)
    return math.sqrt(2) * stage, jitter_current, jitter_reset, capacitance


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        figures = measure.read_figures(folder / "ramp.txt")
        spectrum = measure.read_wrdata(folder / "spectrum.txt", ["onoise_spectrum"])
        for name in ("ramp_s", "slew_v_per_s", "i_tail_a"):
            if name not in figures:
                raise measure.MeasureError(f"ramp.txt has no {name}")
        result = sigma_d(spectrum["frequency"], spectrum["onoise_spectrum"],
                         figures["ramp_s"], figures["slew_v_per_s"],
                         figures["i_tail_a"], temperature)
    except (KeyError, ValueError, measure.MeasureError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    total, current_part, reset_part, capacitance = result
    print("note: sigma_d_ps is an estimate from .noise, not a transient noise run")
    print(f"ramp_ps = {figures['ramp_s'] * 1e12:.4g}")
    print(f"node_ff = {capacitance * 1e15:.4g}")
    print(f"jitter_current_ps = {current_part * 1e12:.4g}")
    print(f"jitter_reset_ps = {reset_part * 1e12:.4g}")
    print(f"sigma_d_ps = {total * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
