# ==========================================================
# loop.py  state-space model of the second-order loop
# ==========================================================
"""Continuous-time model of the iron-delta loop, sampled exactly.

Every quantity is differential (p minus n) in volts, amperes, farads and
seconds. Between two switching instants the loop is linear,

    C1 dx1/dt        = (u - vg)/R + id - (C1 + Cvg) dvg/dt
    dx1/dt           = wp (A0 vg - x1),            wp = 2 pi fu / A0
    tg dig/dt        = Gm x1 - ig
    CT dz/dt         = 2 ig - Go y,                y = a1 x1 + z
    tp dyp/dt        = y - yp

so it is stepped with the matrix exponential of its system matrix. The
comparators' preamplifiers see y through a first-order lag tp, and the
quantizer samples their view yp at every rising clock edge nT. d changes at
nT + tau, where DAC2 steps y by -S2 times the change of v, v = (2 count - 3) / 3;
DAC1 steers each unit to one side (id = -sum s_k Iu_k) its own delay td later,
at nT + tau + td, which must fall inside the period. An ideal OTA
(fu infinite) drops vg, a Gm-C with no excess delay drops ig, and a
preamplifier with no lag (tp = 0) drops yp, so the quantizer samples y.
"""

import dataclasses
import math

import numpy as np

PERIOD = 3.125e-9

# input stimulus of the specification's rows
FULL_SCALE    = 0.5          # V, differential peak at 0 dBFS
RECORD        = 65536
RECORD_TONE   = 769
RECORD_BAND   = 2048         # bins in 10 MHz

# substeps of each of the two intervals of a period, for the input's hold
SUBSTEPS = 16

# mismatch draws, sized from the 30-sample runs of the thresholds and psr benches
THRESHOLD_SIGMA = 12e-3      # V of y; the largest that keeps the worst of 30 under 30 mV
DAC1_SIGMA      = 0.003      # of a unit's current

# assumption: the bench clock has none
JITTER_RMS = 1e-12           # s, rms, a PLL-grade receiver clock


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The loop's elements. The defaults are the design values with every impairment off."""

    period:          float = PERIOD
    r_in:            float = 5.0e3
    c1:              float = 0.456e-12
    c_vg:            float = 0.0
    ota_a0:          float = math.inf
    ota_fu:          float = math.inf
    dac1_units:      tuple = (100e-6 / 3,) * 3
    dac1_transition: float = 0.0
    gm:              float = 56.07e-6
    g_out:           float = 0.0
    gm_delay:        float = 0.0
    c_t:             float = 1.2e-12
    a1:              float = 0.598
    dac2_step:       float = 0.1952
    thresholds:      tuple = (-0.2 * 2 / 3, 0.0, 0.2 * 2 / 3)
    loop_delay:      float = 0.55 * PERIOD
    dac1_delay:      float = 0.0
    tau_pre:         float = 0.0
    jitter_rms:      float = 0.0
    noise_in_psd:    float = 0.0
    noise_q_rms:     float = 0.0

    def __post_init__(self):
        if len(self.dac1_units) != 3 or len(self.thresholds) != 3:
            raise ValueError("the quantizer has three comparators and DAC1 three units")
        for name in ("period", "r_in", "c1", "gm", "c_t", "ota_a0", "ota_fu"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if not 0 < self.loop_delay < self.period:
            raise ValueError(f"the loop delay {self.loop_delay:.4g} s lies outside one period")
        if not 0 < self.loop_delay + self.dac1_delay < self.period:
            raise ValueError(f"DAC1 switches {self.loop_delay + self.dac1_delay:.4g} s after the edge, outside one period")
        for name in ("c_vg", "g_out", "gm_delay", "dac1_delay", "jitter_rms", "noise_in_psd", "noise_q_rms"):
            if not getattr(self, name) >= 0:
                raise ValueError(f"{name} must not be negative")
        if isinstance(self.tau_pre, bool) or not isinstance(self.tau_pre, (int, float)) or not 0 <= self.tau_pre < math.inf:
            raise ValueError(f"tau_pre must be a time constant of zero or more seconds, not {self.tau_pre!r}")

    @property
    def ideal_ota(self):
        return math.isinf(self.ota_fu)

    def ideal(self):
        """The same loop with every impairment off (design coefficients)."""
        return Parameters(period=self.period)

    @classmethod
    def from_blocks(cls, figures, jitter_rms=JITTER_RMS):
        """The loop as block runs at one corner measured it; jitter is an assumption."""
        try:
            return cls(r_in=figures["r_in"], c1=figures["c1"], c_vg=figures["c_vg"],
                       ota_a0=figures["ota_a0"], ota_fu=figures["ota_fu"],
                       dac1_units=tuple(figures["dac1_units"]), dac1_transition=figures.get("dac1_transition", 0.0),
                       gm=figures["gm"], g_out=figures["g_out"], gm_delay=figures["gm_delay"],
                       c_t=figures["c_t"], a1=figures["a1"], dac2_step=figures["dac2_step"],
                       thresholds=tuple(sorted(figures["thresholds"])), loop_delay=figures["d_delay"],
                       dac1_delay=figures["dac1_delay"], tau_pre=figures["lag"],
                       jitter_rms=jitter_rms, noise_in_psd=figures["noise_in_psd"], noise_q_rms=figures["noise_q_rms"])
        except KeyError as error:
            raise ValueError(f"the block runs gave no {error.args[0]}") from None

    def coefficients(self):
        """Full scale, and the coefficients in the plan's normalised units (design: 1.0 Vpp, 2.05, 1, 0.976, 0.55, 0)."""
        full_scale = sum(self.dac1_units)
        unit_x1 = self.period * full_scale / self.c1
        unit_y = 0.2
        return {"full_scale_vpp": 2 * self.r_in * full_scale,
                "c1": self.a1 * unit_x1 / unit_y,
                "c2": 2 * self.gm * unit_x1 / (self.c_t * unit_y) * self.period,
                "k0": self.dac2_step / unit_y,
                "tau": self.loop_delay / self.period,
                "tau_dac1": (self.loop_delay + self.dac1_delay) / self.period,
                "tau_pre": self.tau_pre / self.period}


# ==========================================================
# equations
# ==========================================================

class System:
    """The loop's state equations between switching instants: ds/dt = A s + B (u, id)."""

    def __init__(self, parameters):
        self.p = parameters
        self.names = ((["vg"] if not parameters.ideal_ota else []) + ["x1"] + (["ig"] if parameters.gm_delay > 0 else [])
                      + ["z"] + (["yp"] if parameters.tau_pre > 0 else []))
        self.index = {name: place for place, name in enumerate(self.names)}
        size = len(self.names)
        self.a = np.column_stack([self.derivatives(np.eye(size)[k], 0.0, 0.0) for k in range(size)])
        self.b = np.column_stack([self.derivatives(np.zeros(size), 1.0, 0.0), self.derivatives(np.zeros(size), 0.0, 1.0)])
        self.output = np.zeros(size)
        if parameters.tau_pre > 0:
            self.output[self.index["yp"]] = 1.0
        else:
            self.output[self.index["x1"]] = parameters.a1
            self.output[self.index["z"]] = 1.0

    def derivatives(self, state, u, idac):
        p, s = self.p, dict(zip(self.names, state))
        x1, z = s["x1"], s["z"]
        y = p.a1 * x1 + z
        if p.ideal_ota:
            dx1 = (u / p.r_in + idac) / p.c1
            dvg = None
        else:
            wp = 2 * math.pi * p.ota_fu / p.ota_a0
            dx1 = wp * (p.ota_a0 * s["vg"] - x1)
            dvg = ((u - s["vg"]) / p.r_in + idac - p.c1 * dx1) / (p.c1 + p.c_vg)
        if p.gm_delay > 0:
            ig = s["ig"]
            dig = (p.gm * x1 - ig) / p.gm_delay
        else:
            ig, dig = p.gm * x1, None
        dz = (2 * ig - p.g_out * y) / p.c_t
        dyp = (y - s["yp"]) / p.tau_pre if p.tau_pre > 0 else None
        rates = {"vg": dvg, "x1": dx1, "ig": dig, "z": dz, "yp": dyp}
        return np.array([rates[name] for name in self.names])

    def y(self, state):
        """y as the quantizer samples it, through the preamplifiers' lag."""
        return float(self.output @ state)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def hold(system, span):
    """Transition matrix and zero-order-hold input matrix over span seconds."""
    size, inputs = system.a.shape[0], system.b.shape[1]
    block = np.zeros((size + inputs, size + inputs))
    block[:size, :size] = system.a * span
    block[:size, size:] = system.b * span
    full = expm(block)
    return full[:size, :size], full[:size, size:]


# ==========================================================
# stimulus and draws
# ==========================================================

@dataclasses.dataclass(frozen=True)
class Tone:
    amplitude: float            # V, differential peak
    frequency: float            # Hz
    phase:     float = 0.0      # rad

    def __call__(self, time):
        return self.amplitude * np.sin(2 * math.pi * self.frequency * time + self.phase)


def record_tone(fraction=0.5, periods=RECORD, tone_bin=RECORD_TONE, period=PERIOD):
    """A coherent tone of fraction of full scale in bin tone_bin of a record of the given length."""
    return Tone(FULL_SCALE * fraction, tone_bin / (periods * period))


def mismatch(parameters, seed):
    """One fixed-seed draw of comparator offsets and DAC1 unit errors."""
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, THRESHOLD_SIGMA, 3)
    units = generator.normal(0.0, DAC1_SIGMA, 3)
    return dataclasses.replace(parameters,
                               thresholds=tuple(float(t + o) for t, o in zip(parameters.thresholds, offsets)),
                               dac1_units=tuple(float(i * (1 + e)) for i, e in zip(parameters.dac1_units, units)))


# ==========================================================
# exact simulation
# ==========================================================

@dataclasses.dataclass
class Record:
    """What a run leaves: codes, the levels fed back, the states at the edges and at the switching instants."""

    counts:    np.ndarray     # thermometer count decided at edge n
    levels:    np.ndarray     # v[n] = (2 count - 3) / 3
    y:         np.ndarray     # sampled y at edge n (noise included)
    x1_switch: np.ndarray     # x1 at nT + tau, n = 0 .. periods
    inputs:    np.ndarray     # input over [nT + tau, (n+1)T + tau], mean, in units of full scale
    states:    np.ndarray     # state at edge n
    names:     tuple


def dac1_current(parameters, decisions):
    return -sum((1.0 if bit else -1.0) * unit for bit, unit in zip(decisions, parameters.dac1_units))


def simulate(parameters, stimulus, periods, seed=1, initial=None, forced=None):
    """Exact run of the loop over periods clock periods.

    seed draws the noise and jitter; initial is the state at t = 0 (zero by
    default); forced, if given, replaces the quantizer's decisions by that
    sequence of counts (an open-loop run, used to check the discretisation).
    One period more than asked is run, so that x1 is known at the last
    switching instant with its input.
    """
    p, system = parameters, System(parameters)
    # tau: DAC1's switching instant, which bounds the input's hold intervals and
    # where x1 is read; DAC2 steps earlier, with d.
    tau, rest = p.loop_delay + p.dac1_delay, p.period - p.loop_delay - p.dac1_delay
    phi_tau, gamma_tau = hold(system, tau)
    phi_rest, gamma_rest = hold(system, rest)
    phi_step, _ = hold(system, p.period - p.loop_delay)
    phi_period = phi_rest @ phi_tau
    x1, z = system.index["x1"], system.index["z"]
    runs = periods + 1

    # input held at the middle of each substep
    sub_tau, sub_rest = tau / SUBSTEPS, rest / SUBSTEPS
    phi_a, gamma_a = hold(system, sub_tau)
    phi_b, gamma_b = hold(system, sub_rest)
    to_switch = np.array([np.linalg.matrix_power(phi_a, SUBSTEPS - 1 - k) @ gamma_a[:, 0] for k in range(SUBSTEPS)])
    to_edge = np.concatenate([to_switch @ phi_rest.T,
                              [np.linalg.matrix_power(phi_b, SUBSTEPS - 1 - k) @ gamma_b[:, 0] for k in range(SUBSTEPS)]])
    offsets = np.concatenate([(np.arange(SUBSTEPS) + 0.5) * sub_tau, tau + (np.arange(SUBSTEPS) + 0.5) * sub_rest])
    drive = stimulus(np.arange(runs)[:, None] * p.period + offsets[None, :])

    # noise and jitter, seeded
    generator = np.random.default_rng(seed)
    if p.noise_in_psd > 0:
        spans = np.concatenate([np.full(SUBSTEPS, sub_tau), np.full(SUBSTEPS, sub_rest)])
        drive = drive + generator.normal(size=drive.shape) * np.sqrt(p.noise_in_psd / (2 * spans))[None, :]
    quantizer_noise = generator.normal(0.0, p.noise_q_rms, runs) if p.noise_q_rms > 0 else np.zeros(runs)
    jitter = generator.normal(0.0, p.jitter_rms, runs) if p.jitter_rms > 0 else np.zeros(runs)
    input_to_edge = drive @ to_edge
    input_to_switch = drive[:, :SUBSTEPS] @ to_switch

    # DAC pulses, DAC2's step and a charge at DAC1's switching instant, seen at the next edge
    old_pulse = phi_rest @ gamma_tau[:, 1]
    new_pulse = gamma_rest[:, 1]
    step = -p.dac2_step * phi_step[:, z]
    charge = phi_rest @ system.b[:, 1]

    # every pair of old and new decisions, with its DAC1 currents, pulses, step and lost charge
    patterns = [tuple(bool(code >> k & 1) for k in range(3)) for code in range(8)]
    currents = [dac1_current(p, bits) for bits in patterns]
    fed = {}
    for old, before in enumerate(patterns):
        for new, bits in enumerate(patterns):
            lost = sum((1.0 if bit else -1.0) * unit * p.dac1_transition * p.period
                       for bit, was, unit in zip(bits, before, p.dac1_units) if bit != was)
            fed[old, new] = (old_pulse * currents[old] + new_pulse * currents[new]
                             + step * (2 * (sum(bits) - sum(before)) / 3) + charge * lost)

    state = np.zeros(len(system.names)) if initial is None else np.array(initial, dtype=float)
    states, sampled, codes = np.zeros((runs, len(state))), np.zeros(runs), np.zeros(runs, dtype=int)
    thresholds, output = p.thresholds, system.output
    old = 1
    for n in range(runs):
        states[n] = state
        y = output @ state + quantizer_noise[n]
        sampled[n] = y
        if forced is None:
            new = (y > thresholds[0]) | (y > thresholds[1]) << 1 | (y > thresholds[2]) << 2
        else:
            count = forced[min(n, len(forced) - 1)]
            new = (count > 0) | (count > 1) << 1 | (count > 2) << 2
        state = phi_period @ state + input_to_edge[n] + fed[old, new]
        if p.jitter_rms:
            state = state + charge * (currents[old] - currents[new]) * jitter[n]
        codes[n], old = new, new

    # x1 at each DAC1 switching instant, with the level fed back before it; z
    # does not enter x1's equation, so DAC2's earlier step leaves x1 alone
    before = np.concatenate([[1], codes[:-1]])
    x1_switch = states @ phi_tau[x1] + gamma_tau[x1, 1] * np.array(currents)[before] + input_to_switch[:, x1]
    counts = np.array([bin(code).count("1") for code in codes])

    # input over each feedback interval, in units of full scale
    fine = np.arange(periods)[:, None] * p.period + tau + (np.arange(32)[None, :] + 0.5) * p.period / 32
    inputs = stimulus(fine).mean(axis=1) / FULL_SCALE
    counts = counts[:periods]
    return Record(counts, (2 * counts - 3) / 3, sampled[:periods], x1_switch, inputs, states[:periods], tuple(system.names))


# ==========================================================
# fine Euler run, for checking the exact one
# ==========================================================

def simulate_euler(parameters, stimulus, periods, steps, forced):
    """Forward-Euler run of the same equations, steps a period, decisions forced; states at the edges."""
    p, system = parameters, System(parameters)
    h = p.period / steps
    switch = int(round(p.loop_delay / h))
    switch_dac1 = int(round((p.loop_delay + p.dac1_delay) / h))
    state = np.zeros(len(system.names))
    states = np.zeros((periods, len(state)))
    bits = lambda count: tuple(count > k for k in range(3))
    old = bits(1)
    for n in range(periods):
        states[n] = state
        new = bits(forced[n])
        current = dac1_current(p, old)
        for k in range(steps):
            if k == switch:
                state = state.copy()
                state[system.index["z"]] -= p.dac2_step * 2 * (sum(new) - sum(old)) / 3
            if k == switch_dac1:
                lost = sum((1.0 if bit else -1.0) * unit * p.dac1_transition * p.period
                           for bit, was, unit in zip(new, old, p.dac1_units) if bit != was)
                state = state + system.derivatives(np.zeros(len(state)), 0.0, lost)
                current = dac1_current(p, new)
            t = (n * steps + k + 0.5) * h
            state = state + h * system.derivatives(state, float(stimulus(t)), current)
        old = new
    return states
