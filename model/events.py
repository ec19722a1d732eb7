"""Event-driven phase-domain loop: tri-state PFD, pump, held or released filter, ring and divider."""

import math
from dataclasses import dataclass, field

import numpy as np

from bench.measure import phase_errors

BANDS = 64
CODE_MAX = 63
TOLERANCE_S = 1e-18


class Ring:
    """Band centres at vdiff = 0 and gains in Hz/V, linear up to the V2I's limit."""

    def __init__(self, centres_hz, gains_hz_per_v, control_limit_v=0.3):
        centres = np.asarray(centres_hz, dtype=float)
        gains = np.asarray(gains_hz_per_v, dtype=float)
        for name, values in (("centres", centres), ("gains", gains)):
            if values.shape != (BANDS,):
                raise ValueError(f"ring {name}: expected {BANDS} values, got shape {values.shape}")
            bad = np.flatnonzero(~(np.isfinite(values) & (values > 0)))
            if bad.size:
                raise ValueError(f"ring {name}: band {bad[0]} is {values[bad[0]]}, not a positive number")
        if not (math.isfinite(control_limit_v) and control_limit_v > 0):
            raise ValueError(f"control limit must be positive, got {control_limit_v}")
        self.centres_hz = centres
        self.gains_hz_per_v = gains
        self.control_limit_v = float(control_limit_v)

    def frequency(self, band, vdiff):
        limit = self.control_limit_v
        return float(self.centres_hz[band] + self.gains_hz_per_v[band] * min(limit, max(-limit, vdiff)))

    def scaled(self, centre_factor=1.0, gain_factor=1.0):
        """A copy with every centre and gain scaled, for spreads of the ring."""
        return Ring(self.centres_hz * centre_factor, self.gains_hz_per_v * gain_factor, self.control_limit_v)


@dataclass
class LoopParameters:
    """The analog loop. Filter values are per side, and the pump's current is its charge slope.

    rail_v is the differential control at which the pump runs out of headroom. The filter's
    voltages are held inside it at the end of every segment, so that a long pump-up or a
    stopped REF does not leave the control at an unphysical voltage.
    """

    ring: Ring
    pump_amps_per_code: float
    resistor_ohms: float
    c1_farads: float
    c2_farads: float
    ladder_ohms: float
    ladder_volts: dict = field(default_factory=lambda: {0: 0.0, 1: 0.1, 2: -0.1})
    overlap_s: float = 40e-12
    floor_tau_s: float = 46e-6
    settle_tau_s: float = 250e-9
    reference_hz: float = 250e6
    temperature_k: float = 298.15
    rail_v: float = 0.7

    def __post_init__(self):
        for name in ("pump_amps_per_code", "resistor_ohms", "c1_farads", "c2_farads", "ladder_ohms", "floor_tau_s",
                     "settle_tau_s", "reference_hz", "temperature_k", "rail_v"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if not (math.isfinite(self.overlap_s) and self.overlap_s >= 0):
            raise ValueError(f"overlap_s must be a non-negative number, got {self.overlap_s!r}")
        if set(self.ladder_volts) != {0, 1, 2} or not all(math.isfinite(v) for v in self.ladder_volts.values()):
            raise ValueError(f"ladder_volts must give STEP 0, 1 and 2, got {self.ladder_volts!r}")
        if not isinstance(self.ring, Ring):
            raise ValueError("ring must be a Ring")

    @property
    def reference_period_s(self):
        return 1 / self.reference_hz


# Exponential terms

def _integral(coefficient, power, rate, start, stop):
    """Integral of coefficient * w**power * exp(rate * w) from start to stop (power 0 or 1)."""
    width = stop - start
    if rate == 0:
        if power == 0:
            return coefficient * width
        return coefficient * (stop * stop - start * start) / 2
    scale = math.exp(rate * start)
    product = rate * width
    plain = math.expm1(product) / rate
    if power == 0:
        return coefficient * scale * plain
    if abs(product) < 1e-2:
        weighted = width * width * sum(product**n / (math.factorial(n) * (n + 2)) for n in range(6))
    else:
        weighted = width * math.exp(product) / rate - plain / rate
    return coefficient * scale * (start * plain + weighted)


def _value(terms, time):
    return sum(coefficient * (time if power else 1.0) * math.exp(rate * time) for coefficient, power, rate in terms)


class _Segment:
    """The filter, floor and ring over an interval of constant controls, in time u from its start.

    The control is a + b*u + sum(k * exp(rate * u)), the floor level 1 - m * exp(-u / tau),
    and the ring's frequency their product, clipped where the control passes the limit.
    Everything is integrated in closed form.
    """

    def __init__(self, plant, horizon):
        parameters = plant.parameters
        self.horizon = horizon
        self.control, self.capacitor = plant._filter_response()
        self.floor_gap = 1.0 - plant.floor
        self.floor_rate = -1.0 / (parameters.settle_tau_s if plant.settle else parameters.floor_tau_s)
        if not plant.enable:
            self.floor_gap, self.floor_rate = 1.0, 0.0
        self.running = plant.enable
        self.pieces = []
        if self.running:
            self._split(parameters.ring, plant.band)

    def floor(self, time):
        if not self.running:
            return 0.0
        return 1.0 - self.floor_gap * math.exp(self.floor_rate * time)

    # Clip pieces

    def _extremum(self):
        terms = [(c, p, r) for c, p, r in self.control if c and (p or r)]
        slope = sum(c for c, p, r in terms if p and r == 0)
        decays = [(c * r, r) for c, p, r in terms if not p and r]
        if len(decays) == 1 and slope:
            ratio = -slope / decays[0][0]
            return math.log(ratio) / decays[0][1] if ratio > 0 else None
        if len(decays) == 2 and not slope:
            (first, rate1), (second, rate2) = decays
            ratio = -second / first
            return math.log(ratio) / (rate1 - rate2) if ratio > 0 and rate1 != rate2 else None
        return None

    def _split(self, ring, band):
        limit = ring.control_limit_v
        centre = float(ring.centres_hz[band])
        gain = float(ring.gains_hz_per_v[band])
        points = [0.0, self.horizon]
        turn = self._extremum()
        if turn is not None and 0 < turn < self.horizon:
            points.insert(1, turn)

        values = [_value(self.control, point) for point in points]
        bounds = [0.0]
        if max(values) > limit or min(values) < -limit:
            for (start, stop), (low, high) in zip(zip(points, points[1:]), zip(values, values[1:])):
                for level in (limit, -limit):
                    if (low - level) * (high - level) < 0:
                        bounds.append(_bisect(lambda u: _value(self.control, u) - level, start, stop))
        bounds = sorted(set(bounds)) + [self.horizon]

        unclipped = [(centre, 0, 0.0)] + [(gain * c, p, r) for c, p, r in self.control if c]
        total = 0.0
        for start, stop in zip(bounds, bounds[1:]):
            middle = _value(self.control, (start + stop) / 2)
            if middle > limit:
                terms = [(centre + gain * limit, 0, 0.0)]
            elif middle < -limit:
                terms = [(centre - gain * limit, 0, 0.0)]
            else:
                terms = unclipped
            if self.floor_gap > 1e-15:
                terms = terms + [(-self.floor_gap * c, p, r + self.floor_rate) for c, p, r in terms]
            self.pieces.append((start, stop, total, terms))
            total += sum(_integral(c, p, r, start, stop) for c, p, r in terms)
        self.total = total

    # Ring phase

    def _piece(self, time):
        for piece in self.pieces:
            if time <= piece[1]:
                return piece
        return self.pieces[-1]

    def phase(self, time):
        if not self.running:
            return 0.0
        start, _, before, terms = self._piece(time)
        return before + sum(_integral(c, p, r, start, time) for c, p, r in terms)

    def frequency(self, time):
        if not self.running:
            return 0.0
        return max(0.0, _value(self._piece(time)[3], time))

    def reaches(self, target):
        """The time at which the ring's phase reaches target cycles, or None past the horizon."""
        if not self.running or target > self.total:
            return None
        for start, stop, before, terms in self.pieces:
            gained = sum(_integral(c, p, r, start, stop) for c, p, r in terms)
            if before + gained >= target:
                return _newton(lambda u: before + sum(_integral(c, p, r, start, u) for c, p, r in terms) - target,
                               lambda u: _value(terms, u), start, stop)
        return None


def _bisect(function, low, high):
    value_low = function(low)
    for _ in range(200):
        middle = (low + high) / 2
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
        if high - low < TOLERANCE_S:
            break
    return (low + high) / 2


def _newton(function, slope, low, high):
    """Root of an increasing function on [low, high], Newton's method kept inside the bracket."""
    rate = slope(low)
    guess = low - function(low) / rate if rate > 0 else (low + high) / 2
    for _ in range(200):
        if not low < guess < high:
            guess = (low + high) / 2
        value = function(guess)
        if value == 0:
            return guess
        if value > 0:
            high = guess
        else:
            low = guess
        rate = slope(guess)
        step = value / rate if rate > 0 else math.inf
        if abs(step) < TOLERANCE_S:
            return min(max(guess - step, low), high)
        if high - low < TOLERANCE_S:
            return (low + high) / 2
        guess -= step
    raise RuntimeError("DIV edge search did not converge")


class Plant:
    """The analog loop around the logic: PFD, pump, filter, ladder, floor, ring and divider.

    The state is the differential control (C2's voltage), C1's voltage, the floor's level, the
    ring's phase in cycles since the last DIV edge, and the PFD's two flip-flops. Between
    events the pump's current is constant, and everything moves by its exact solution.
    """

    def __init__(self, parameters, start=0.0):
        self.parameters = parameters
        self.time = float(start)
        self.control_v = 0.0
        self.capacitor_v = 0.0
        self.floor = 0.0
        self.cycles = 0.0
        self.up = self.down = False
        self.reset_at = None
        self.enable, self.band, self.icp, self.hold, self.step, self.settle, self.divide = False, 0, 0, True, 0, False, 25
        self._hold_modes = _hold_modes(parameters)

    # Controls

    def set_controls(self, *, enable=None, band=None, icp=None, hold=None, step=None, settle=None, divide=None):
        """New control inputs from the present time on; None leaves one as it is."""
        if band is not None:
            if not 0 <= int(band) < BANDS:
                raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
            self.band = int(band)
        if icp is not None:
            if not 0 <= int(icp) <= CODE_MAX:
                raise ValueError(f"ICP code {icp} is outside 0 to {CODE_MAX}")
            self.icp = int(icp)
        if step is not None:
            if int(step) not in self.parameters.ladder_volts:
                raise ValueError(f"STEP {step} has no ladder voltage")
            self.step = int(step)
        if divide is not None:
            if int(divide) < 1:
                raise ValueError(f"divide ratio {divide} must be positive")
            self.divide = int(divide)
            # A ratio lowered below the count already reached restarts the count, as the counters reload.
            if self.cycles >= self.divide:
                self.cycles = 0.0
        if enable is not None:
            if not enable:
                self.floor = 0.0
            self.enable = bool(enable)
        if hold is not None:
            self.hold = bool(hold)
        if settle is not None:
            self.settle = bool(settle)

    def preset(self, *, vdiff=None, cycles=None, floor=None):
        """Force the state: the control on both capacitors, the ring's cycles since DIV, the floor level."""
        if vdiff is not None:
            self.control_v = self.capacitor_v = float(vdiff)
        if cycles is not None:
            self.cycles = float(cycles)
        if floor is not None:
            self.floor = float(floor)

    @property
    def vdiff(self):
        return self.control_v

    def frequency(self):
        """The ring's present frequency, with the floor's start-up."""
        if not self.enable:
            return 0.0
        return self.floor * self.parameters.ring.frequency(self.band, self.control_v)

    # Filter

    def pump_amps(self):
        """Differential current into the control node: both sides' sources together."""
        if self.hold or self.up == self.down:
            return 0.0
        current = 2 * self.icp * self.parameters.pump_amps_per_code
        return current if self.up else -current

    def _filter_response(self):
        """Control and C1 voltages as exponential terms (coefficient, power, rate) over the next segment."""
        parameters = self.parameters
        if self.hold:
            target = parameters.ladder_volts[self.step]
            (rate1, rate2), vectors, inverse = self._hold_modes
            gap_control = self.control_v - target
            gap_capacitor = self.capacitor_v - target
            weight1 = inverse[0][0] * gap_control + inverse[0][1] * gap_capacitor
            weight2 = inverse[1][0] * gap_control + inverse[1][1] * gap_capacitor
            control = [(target, 0, 0.0), (vectors[0][0] * weight1, 0, rate1), (vectors[0][1] * weight2, 0, rate2)]
            capacitor = [(target, 0, 0.0), (vectors[1][0] * weight1, 0, rate1), (vectors[1][1] * weight2, 0, rate2)]
            return control, capacitor

        c1, c2, resistor = parameters.c1_farads, parameters.c2_farads, parameters.resistor_ohms
        total = c1 + c2
        tau = resistor * c1 * c2 / total
        current = self.pump_amps()
        charge = c2 * self.control_v + c1 * self.capacitor_v
        across = self.control_v - self.capacitor_v
        across_final = current * tau / c2
        decay = across - across_final
        control = [((charge + c1 * across_final) / total, 0, 0.0), (current / total, 1, 0.0),
                   (c1 * decay / total, 0, -1 / tau)]
        capacitor = [((charge - c2 * across_final) / total, 0, 0.0), (current / total, 1, 0.0),
                     (-c2 * decay / total, 0, -1 / tau)]
        return control, capacitor

    def _move(self, segment, elapsed):
        rail = self.parameters.rail_v
        self.control_v = min(rail, max(-rail, _value(segment.control, elapsed)))
        self.capacitor_v = min(rail, max(-rail, _value(segment.capacitor, elapsed)))
        self.cycles += segment.phase(elapsed)
        self.floor = segment.floor(elapsed)
        self.time += elapsed

    # PFD

    def _clear_reset(self, time):
        if self.reset_at is not None and self.reset_at <= time:
            self.up = self.down = False
            self.reset_at = None

    def _reference_edge(self, time):
        self._clear_reset(time)
        if self.reset_at is None:
            self.up = True
            if self.down:
                self.reset_at = time + self.parameters.overlap_s

    def _divided_edge(self, time):
        self._clear_reset(time)
        if self.reset_at is None:
            self.down = True
            if self.up:
                self.reset_at = time + self.parameters.overlap_s

    # Time

    def advance(self, until, reference_edges):
        """Run to `until` with the REF rising edges given, and return the DIV rising edges."""
        until = float(until)
        if not until >= self.time:
            raise ValueError(f"advance to {until} s is before the present {self.time} s")
        references = [float(edge) for edge in reference_edges]
        if references and (references[0] <= self.time or references[-1] > until
                           or any(b <= a for a, b in zip(references, references[1:]))):
            raise ValueError("REF edges must be sorted and inside (time, until]")
        if self.hold:
            return self._advance_held(until, references)
        return self._advance_released(until, references)

    def _advance_held(self, until, references):
        # The pump is off, so the PFD does not move the filter and one segment covers the interval.
        start = self.time
        segment = _Segment(self, until - start)
        divided = []
        target = self.divide - self.cycles
        while (elapsed := segment.reaches(target)) is not None:
            divided.append(start + elapsed)
            target += self.divide
        gained = segment.phase(until - start)
        self._move(segment, until - start)
        self.cycles = gained - target + self.divide

        for time, kind in sorted([(t, 0) for t in references] + [(t, 1) for t in divided]):
            (self._reference_edge if kind == 0 else self._divided_edge)(time)
        self._clear_reset(until)
        return divided

    def _advance_released(self, until, references):
        divided = []
        index = 0
        while True:
            stop = references[index] if index < len(references) else until
            segment = _Segment(self, stop - self.time)
            elapsed = segment.reaches(self.divide - self.cycles)
            if elapsed is not None and self.time + elapsed < stop:
                self._move(segment, elapsed)
                self.cycles = 0.0
                divided.append(self.time)
                self._divided_edge(self.time)
                continue
            self._move(segment, stop - self.time)
            if elapsed is not None:
                self.cycles = 0.0
                divided.append(self.time)
                self._divided_edge(self.time)
            if index < len(references):
                self._reference_edge(stop)
                index += 1
                continue
            self._clear_reset(until)
            return divided


def _hold_modes(parameters):
    """Eigenvalues and vectors of the held filter: the ladder through its resistance into C2, R to C1."""
    resistor, ladder = parameters.resistor_ohms, parameters.ladder_ohms
    c1, c2 = parameters.c1_farads, parameters.c2_farads
    matrix = np.array([[-(1 / resistor + 1 / ladder) / c2, 1 / (resistor * c2)],
                       [1 / (resistor * c1), -1 / (resistor * c1)]])
    rates, vectors = np.linalg.eig(matrix)
    order = np.argsort(rates)
    rates, vectors = rates[order].real, vectors[:, order].real
    inverse = np.linalg.inv(vectors)
    return (float(rates[0]), float(rates[1])), vectors.tolist(), inverse.tolist()


# Calibration counts

def held_counts(parameters, band, divide, steps, settle_cycles, count_cycles, start_step=0):
    """DIV counts of the held ring at each STEP in turn, counting after settle_cycles.

    The filter starts settled at start_step and the floor settled. Each count is the ring's
    cycles over the window divided by N, rounded down, as divided_count does for a steady ring.
    """
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=band, hold=True, step=start_step, divide=divide)
    plant.preset(vdiff=parameters.ladder_volts[start_step], floor=1.0)
    period = parameters.reference_period_s
    counts = []
    for step in steps:
        plant.set_controls(step=step)
        settle = _Segment(plant, settle_cycles * period)
        plant._move(settle, settle_cycles * period)
        window = _Segment(plant, count_cycles * period)
        counts.append(int(window.phase(count_cycles * period) // divide))
        plant._move(window, count_cycles * period)
    return counts


# Runs of the released loop

def _released(parameters, band, code, divide, vdiff, first_reference, first_divided):
    """A plant released at time 0 with both capacitors at vdiff and DIV's first edge at first_divided."""
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=band, icp=code, hold=False, step=0, settle=False, divide=divide)
    frequency = parameters.ring.frequency(band, vdiff)
    if first_divided <= 0 or first_reference <= 0:
        raise ValueError("the first REF and DIV edges must come after the release")
    plant.preset(vdiff=vdiff, floor=1.0, cycles=divide - frequency * first_divided)
    return plant


def lock_transient(parameters, band, code, divide, vdiff, lead=200e-12, cycles=90):
    """Phase error DIV - REF at each REF edge of the released loop, positive when DIV lags.

    Both capacitors start at vdiff, and the first REF edge comes `lead` seconds before the
    undisturbed ring's first DIV edge. A cycle slip makes the pairing fail with ValueError.
    """
    period = parameters.reference_period_s
    first_divided = 0.5 * divide / parameters.ring.frequency(band, vdiff)
    first_reference = first_divided - lead
    plant = _released(parameters, band, code, divide, vdiff, first_reference, first_divided)
    references = first_reference + period * np.arange(cycles + 2)
    divided = plant.advance(references[-1] + period / 2, references)
    errors = phase_errors(references, divided, period)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} phase errors paired, {cycles} asked for")
    return errors[:cycles]


RELOCK_HELD_CYCLES = 250
RELOCK_MAX_CYCLES = 2500


def relock_time(parameters, band, code, divide, limit=10e-12, phases=8, max_cycles=RELOCK_MAX_CYCLES):
    """Worst time from release to the phase error staying within `limit`, over starting phases.

    The loop is released with both capacitors at the ladder's STEP 0 voltage, and DIV's first
    edge is placed at each of `phases` offsets across a reference period. Staying within the
    limit means RELOCK_HELD_CYCLES reference cycles in a row. A start that has not relocked by
    max_cycles raises.
    """
    period = parameters.reference_period_s
    vdiff = parameters.ladder_volts[0]
    worst = 0.0
    for index in range(phases):
        offset = (index / phases - 0.5) * period
        first_reference = period
        first_divided = first_reference + offset
        plant = _released(parameters, band, code, divide, vdiff, first_reference, first_divided)
        worst = max(worst, _relock(plant, period, first_reference, limit, max_cycles))
    return worst


def _relock(plant, period, first_reference, limit, max_cycles):
    divided = []
    held = 0
    done = 0
    for block in range(0, max_cycles, 50):
        references = first_reference + period * np.arange(block, block + 50)
        divided += plant.advance(references[-1] + period / 2, references)
        edges = np.asarray(divided)
        if edges.size == 0:
            held, done = 0, done + references.size
            continue
        after = np.clip(np.searchsorted(edges, references), 0, edges.size - 1)
        before = np.clip(after - 1, 0, edges.size - 1)
        errors = np.minimum(np.abs(edges[after] - references), np.abs(edges[before] - references))
        for error in errors:
            done += 1
            held = held + 1 if error <= limit else 0
        if held >= RELOCK_HELD_CYCLES:
            return first_reference + period * (done - held)
    raise RuntimeError(f"the loop did not stay within {limit * 1e12:.3g} ps for {RELOCK_HELD_CYCLES} cycles "
                       f"within {max_cycles} reference cycles")
