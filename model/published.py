# ==========================================================
# published.py  ideal loops of other order and resolution
# ==========================================================
"""Ideal feedforward CT loops, for comparing this loop with the published one.

A chain of `order` ideal integrators (one unit of change a period for a
full-scale input) is summed into y with coefficients c_i, DAC1 is an NRZ
pulse delayed by dac1_delay periods and DAC2 adds -k0 v to y from dac2_delay
on. The coefficients are found so that the sampled loop has the noise
transfer (1 - z^-1)^order. The quantizer has `levels` uniform levels from
-1 to 1 with thresholds midway between them. Only the order, the
resolution and the delays differ between runs; every block is ideal.
"""

import math
from types import SimpleNamespace

import numpy as np

from model.loop import hold

SUBSTEPS = 32


def pulse_response(order, delay, samples):
    """Sampled outputs of each integrator of the chain for a unit NRZ pulse from delay to delay + 1."""
    n = np.arange(samples, dtype=float)
    ramp = lambda shift, power: np.where(n > shift, (n - shift) ** power, 0.0)
    return np.array([(ramp(delay, i) - ramp(delay + 1, i)) / math.factorial(i) for i in range(1, order + 1)])


def design(order, dac1_delay, dac2_delay):
    """Feedforward coefficients c_1 .. c_order and k0 for NTF = (1 - z^-1)^order."""
    if not 0 < dac2_delay < 1 or not 0 < dac1_delay < 2:
        raise ValueError("DAC2 must act within one period and DAC1 within two")
    samples = order + 2
    ntf = np.zeros(samples)
    ntf[:order + 1] = [(-1) ** k * math.comb(order, k) for k in range(order + 1)]

    # L = 1 / NTF - 1 as a series
    inverse = np.zeros(samples)
    inverse[0] = 1.0
    for n in range(1, samples):
        inverse[n] = -np.dot(ntf[1:n + 1], inverse[n - 1::-1][:n])
    target = inverse.copy()
    target[0] = 0.0

    responses = pulse_response(order, dac1_delay, samples)
    direct = np.zeros(samples)
    direct[1] = 1.0
    system = np.vstack([responses, direct]).T[1:order + 2]
    solution = np.linalg.solve(system, target[1:order + 2])
    return solution[:order], solution[order]


def simulate(order, levels, dac1_delay, dac2_delay, tone, periods):
    """Levels fed back over periods clock periods; the tone is in units of full scale against time in periods."""
    coefficients, k0 = design(order, dac1_delay, dac2_delay)
    a = np.diag(np.ones(order - 1), -1)
    b = np.zeros((order, 2))
    b[0] = (1.0, -1.0)
    chain = SimpleNamespace(a=a, b=b)
    whole, part = int(dac1_delay), dac1_delay - int(dac1_delay)
    phi_part, gamma_part = hold(chain, part) if part else (np.eye(order), np.zeros((order, 2)))
    phi_rest, gamma_rest = hold(chain, 1 - part)
    phi_sub, gamma_sub = hold(chain, 1 / SUBSTEPS)
    to_edge = np.array([np.linalg.matrix_power(phi_sub, SUBSTEPS - 1 - k) @ gamma_sub[:, 0] for k in range(SUBSTEPS)])
    drive = tone((np.arange(periods)[:, None] + (np.arange(SUBSTEPS)[None, :] + 0.5) / SUBSTEPS))
    from_input = drive @ to_edge
    first = phi_rest @ gamma_part[:, 1]
    second = gamma_rest[:, 1]
    phi = phi_rest @ phi_part

    step = 2 / (levels - 1)
    thresholds = -1 + step * (np.arange(levels - 1) + 0.5)
    fed = np.zeros(periods + 2)
    state = np.zeros(order)
    for n in range(periods):
        y = coefficients @ state - k0 * fed[n + 1]
        v = -1 + step * np.count_nonzero(y > thresholds)
        fed[n + 2] = v
        state = phi @ state + from_input[n] + first * fed[n - whole + 1] + second * fed[n - whole + 2]
    return fed[2:]
