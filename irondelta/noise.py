# ==========================================================
# noise.py  seeded input noise for transient loop runs
# ==========================================================
"""Input-referred thermal noise as seeded PWL sources.

ngspice's devices are silent in a transient, so the loop bench adds the
first integrator's input-referred noise, estimated by .noise, in series
with the input. Independent values every step seconds, joined by straight
lines, have a one-sided density of 2 sigma^2 step at low frequency (within
0.2% up to 10 MHz for a step of half a clock period), so sigma is
sqrt(psd / (2 step)).
"""

import math

import numpy as np

from .spectrum import MeasurementError


def noise_samples(psd, step, stop, seed):
    """Times and differential noise values, psd in V^2/Hz one-sided, from 0 to at least stop."""
    for name, value in (("psd", psd), ("step", step), ("stop", stop)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"noise {name} must be a positive number, not {value!r}")
    if stop < 2 * step:
        raise MeasurementError(f"a noise record of {stop:.3g} s holds fewer than two steps of {step:.3g} s")
    count = int(math.ceil(stop / step)) + 1
    values = np.random.default_rng(seed).normal(0.0, math.sqrt(psd / (2 * step)), count)
    return np.arange(count) * step, values


def pwl_sources(psd, step, stop, seed, plus=("vnoisep", "sp", "sp0"), minus=("vnoisen", "sn", "sn0")):
    """SPICE lines of two PWL sources carrying half the differential noise each, in opposite signs."""
    times, values = noise_samples(psd, step, stop, seed)
    lines = [f"* input noise, {psd:.4g} V^2/Hz one-sided, seed {seed}"]
    for (name, node, reference), sign in ((plus, 0.5), (minus, -0.5)):
        points = [f"{time:.6g} {sign * value:.6g}" for time, value in zip(times, values)]
        lines.append(f"{name} {node} {reference} pwl(")
        lines += ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
        lines.append("+ )")
    return "\n".join(lines) + "\n"
