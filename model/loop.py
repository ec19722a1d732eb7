"""Linear phase-domain transfer of the loop: type II, third order, with the PFD's sampling delay."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

LOWEST_HZ = 1e3
HIGHEST_HZ = 10e9


@dataclass(frozen=True)
class Loop:
    """Pump current a source (its charge slope), filter per side, Kvco in Hz per differential volt."""

    pump_amps: float
    resistor_ohms: float
    c1_farads: float
    c2_farads: float
    kvco_hz_per_v: float
    divide: int
    reference_hz: float = 250e6
    delay: bool = True

    def __post_init__(self):
        for name in ("pump_amps", "resistor_ohms", "c1_farads", "c2_farads", "kvco_hz_per_v", "divide", "reference_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")

    def side_impedance(self, frequency_hz):
        """R in series with C1, in parallel with C2."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        branch = self.resistor_ohms + 1 / (s * self.c1_farads)
        return branch / (1 + s * self.c2_farads * branch)

    def open_loop(self, frequency_hz):
        """G(s): the pump drives both sides in opposition, so the control sees twice one side."""
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        s = 2j * np.pi * frequency_hz
        gain = (self.pump_amps / (2 * np.pi)) * 2 * self.side_impedance(frequency_hz) \
            * (2 * np.pi * self.kvco_hz_per_v / s) / self.divide
        if self.delay:
            gain = gain * np.exp(-s / (2 * self.reference_hz))
        return gain

    def closed_loop(self, frequency_hz):
        """Reference to output phase, N G / (1 + G)."""
        gain = self.open_loop(frequency_hz)
        return self.divide * gain / (1 + gain)

    def error(self, frequency_hz):
        """Ring to output phase, 1 / (1 + G), which is 1 - H / N."""
        return 1 / (1 + self.open_loop(frequency_hz))

    def open_loop_phase_deg(self, frequency_hz):
        """Phase of G, unwrapped: two integrators, the zero, the C2 pole and the delay."""
        omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
        r, c1, c2 = self.resistor_ohms, self.c1_farads, self.c2_farads
        phase = -np.pi + np.arctan(omega * r * c1) - np.arctan(omega * r * c1 * c2 / (c1 + c2))
        if self.delay:
            phase = phase - omega / (2 * self.reference_hz)
        return np.degrees(phase)


def _normalised(loop, frequency_hz):
    return np.abs(loop.closed_loop(frequency_hz)) / loop.divide


def crossover_hz(loop):
    """Where |G| falls through 1."""
    def excess(log_frequency):
        return math.log(abs(loop.open_loop(10**log_frequency)))
    low, high = math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError(f"|G| does not cross 1 between {LOWEST_HZ:g} and {HIGHEST_HZ:g} Hz")
    return 10**brentq(excess, low, high, xtol=1e-12)


def phase_margin_deg(loop):
    return 180 + float(loop.open_loop_phase_deg(crossover_hz(loop)))


def _peak(loop):
    grid = np.logspace(math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ), 2001)
    magnitude = _normalised(loop, grid)
    index = int(np.argmax(magnitude))
    if index in (0, grid.size - 1):
        return grid[index], float(magnitude[index])
    found = minimize_scalar(lambda x: -_normalised(loop, 10**x), bracket=None,
                            bounds=(math.log10(grid[index - 1]), math.log10(grid[index + 1])),
                            method="bounded", options={"xatol": 1e-10})
    return 10**found.x, max(float(-found.fun), float(magnitude[index]))


def bandwidth_hz(loop):
    """Where |G / (1 + G)| falls to half power, above its peak."""
    level = 1 / math.sqrt(2)
    peak_frequency, _ = _peak(loop)
    grid = np.logspace(math.log10(peak_frequency), math.log10(HIGHEST_HZ), 4001)
    below = np.flatnonzero(_normalised(loop, grid) < level)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop does not fall through -3 dB above its peak")
    low, high = math.log10(grid[below[0] - 1]), math.log10(grid[below[0]])
    return 10**brentq(lambda x: _normalised(loop, 10**x) - level, low, high, xtol=1e-12)


def peaking_db(loop):
    """Maximum of |G / (1 + G)| in dB (0 when it never rises above its low-frequency value)."""
    return max(0.0, 20 * math.log10(_peak(loop)[1]))


def figures(loop):
    return {"crossover_hz": crossover_hz(loop), "phase_margin_deg": phase_margin_deg(loop),
            "bandwidth_hz": bandwidth_hz(loop), "peaking_db": peaking_db(loop)}


def loop_at(parameters, band, code, divide, vdiff=0.0):
    """The linear loop of a LoopParameters at a band, ICP code and N."""
    ring = parameters.ring
    limit = ring.control_limit_v
    if abs(vdiff) >= limit:
        raise ValueError(f"control {vdiff} V is at the ring's limit, where the loop has no gain")
    return Loop(pump_amps=code * parameters.pump_amps_per_code, resistor_ohms=parameters.resistor_ohms,
                c1_farads=parameters.c1_farads, c2_farads=parameters.c2_farads,
                kvco_hz_per_v=float(ring.gains_hz_per_v[band]), divide=divide, reference_hz=parameters.reference_hz)


def divide_figures(parameters, settings):
    """Bandwidth and peaking at each (divide, band, code) that the calibration chose, and the worst.

    Returns (rows, worst), where worst holds the lowest and highest bandwidth and the highest
    peaking, each with the N that gave it.
    """
    settings = list(settings)
    if not settings:
        raise ValueError("no (divide, band, code) settings given")
    rows = []
    for divide, band, code in settings:
        loop = loop_at(parameters, band, code, divide)
        rows.append({"divide": divide, "band": band, "code": code, "bandwidth_hz": bandwidth_hz(loop),
                     "peaking_db": peaking_db(loop)})
    lowest = min(rows, key=lambda row: row["bandwidth_hz"])
    highest = max(rows, key=lambda row: row["bandwidth_hz"])
    peaking = max(rows, key=lambda row: row["peaking_db"])
    worst = {"bandwidth_min_hz": lowest["bandwidth_hz"], "bandwidth_min_divide": lowest["divide"],
             "bandwidth_max_hz": highest["bandwidth_hz"], "bandwidth_max_divide": highest["divide"],
             "peaking_max_db": peaking["peaking_db"], "peaking_max_divide": peaking["divide"]}
    return rows, worst


def step_bandwidth_hz(errors, lead, period):
    """Half-power bandwidth of a sampled loop from its phase errors after a phase step of `lead`.

    The closed loop's step response is 1 - error / lead at each REF edge. Its first difference
    is the impulse response, whose transform is searched for the half-power point above the
    peak. The record must run until the error has died out.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 16 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be at least 16 finite samples")
    if not (math.isfinite(lead) and lead != 0 and math.isfinite(period) and period > 0):
        raise ValueError(f"lead {lead} and period {period} must be finite, the period positive")
    if abs(errors[-1]) > 0.01 * abs(lead):
        raise ValueError(f"the error ends at {errors[-1] / lead:.3g} of the step, so the record is too short")
    response = np.diff(np.concatenate([[0.0], 1 - errors / lead]))
    index = np.arange(response.size)

    def magnitude(frequency):
        return abs(np.sum(response * np.exp(-2j * np.pi * frequency * period * index)))

    nyquist = 0.5 / period
    grid = np.linspace(nyquist / 4000, nyquist, 4000)
    values = np.abs(np.exp(-2j * np.pi * np.outer(grid, index) * period) @ response)
    top = int(np.argmax(values))
    below = top + np.flatnonzero(values[top:] < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("the sampled response does not fall to half power below Nyquist")
    return brentq(lambda frequency: magnitude(frequency) - 1 / math.sqrt(2), grid[below[0] - 1], grid[below[0]],
                  xtol=1e-3)
