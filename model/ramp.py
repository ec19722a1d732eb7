"""Temperature ramp while locked: calibrate at one temperature end, ramp to the other (run by `make ramp`)."""

import argparse
import dataclasses
import math
import sys
import time
from pathlib import Path

from model import calibration
from model.events import BANDS, RELOCK_HELD_CYCLES, Plant, Ring
from model.params import FOLDER, corner_parameters, corners, read_values

COLD_C = -40.0
HOT_C = 125.0
RATE_C_PER_US = 1.0
TUNING_V = 0.25
END_AGREEMENT = 0.005
ACQUIRE_CYCLES = 5000
LOCK_LIMIT_S = 10e-12
DWELL_CYCLES = 1000
SIDES = ("above", "below")
ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "ramp.md"


class Drift:
    """Each band's centre and gain against temperature, at the corner's process and supply and a fixed code.

    The centre at vdiff = 0 is piecewise linear in temperature through the oscillator bench's
    points: centre_cold_ghz_bK at -40 C, centre_ghz_bK at the corner's own temperature and
    centre_hot_ghz_bK at 125 C. Where the corner sits at an end (ss at 125 C, ff at -40 C), the
    end's own key is used there, and it must agree with centre_ghz_bK within 0.5%, because both
    are the same ring at the same temperature and a larger gap means the file is mixed up.
    The gain keeps the share of the centre that it has at the corner's temperature (Kvco/f
    fixed), and the supply stays at the corner's. A band without a cold or a hot centre is not
    ramped, and asking for one raises.
    """

    def __init__(self, values, own_c):
        self.values = values
        self.own_c = float(own_c)
        if not COLD_C <= self.own_c <= HOT_C:
            raise ValueError(f"corner temperature {own_c} C is outside {COLD_C:g} to {HOT_C:g} C")

    def _value(self, key):
        if key not in self.values:
            raise ValueError(f"no {key} in the oscillator results")
        value = float(self.values[key])
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{key} = {value} is not a positive number")
        return value

    def ramped(self, band):
        return f"centre_cold_ghz_b{band}" in self.values and f"centre_hot_ghz_b{band}" in self.values

    def bands(self):
        return [band for band in range(BANDS) if self.ramped(band)]

    def points(self, band):
        """(temperature in C, centre in Hz) pairs, coldest first."""
        own = self._value(f"centre_ghz_b{band}") * 1e9
        cold = self._value(f"centre_cold_ghz_b{band}") * 1e9
        hot = self._value(f"centre_hot_ghz_b{band}") * 1e9
        for end_c, centre, name in ((COLD_C, cold, "cold"), (HOT_C, hot, "hot")):
            if abs(self.own_c - end_c) < 0.5 and abs(centre / own - 1) > END_AGREEMENT:
                raise ValueError(f"band {band}: the {name} centre is {centre / 1e9:.5g} GHz at the corner's own "
                                 f"temperature, where centre_ghz_b{band} is {own / 1e9:.5g} GHz")
        if COLD_C + 0.5 <= self.own_c <= HOT_C - 0.5:
            return [(COLD_C, cold), (self.own_c, own), (HOT_C, hot)]
        return [(COLD_C, cold), (HOT_C, hot)]

    def centre_hz(self, band, temperature_c):
        if not COLD_C <= temperature_c <= HOT_C:
            raise ValueError(f"{temperature_c} C is outside {COLD_C:g} to {HOT_C:g} C")
        points = self.points(band)
        for (low_c, low), (high_c, high) in zip(points, points[1:]):
            if temperature_c <= high_c:
                return low + (high - low) * (temperature_c - low_c) / (high_c - low_c)
        return points[-1][1]

    def gain_hz_per_v(self, band, temperature_c):
        share = self._value(f"kvco_ghz_per_v_b{band}") / self._value(f"centre_ghz_b{band}")
        return share * self.centre_hz(band, temperature_c)

    def ring(self, base, band, temperature_c):
        """`base` with this band's centre and gain at the temperature."""
        centres = base.centres_hz.copy()
        gains = base.gains_hz_per_v.copy()
        centres[band] = self.centre_hz(band, temperature_c)
        gains[band] = self.gain_hz_per_v(band, temperature_c)
        return Ring(centres, gains, base.control_limit_v)

    def lock_points(self, band, temperature_c):
        """The band's worst lock points after a search, in Hz, by side ("above", "below").

        Each is halfway to the neighbour's centre, moved 1/256 of itself further from the band,
        which is one count of the 256-cycle search. The neighbours' centres keep their ratio to
        this band's centre at the corner's temperature. Band 0 is the fastest.
        """
        if not 0 < band < BANDS - 1:
            raise ValueError(f"band {band} has no neighbour on both sides")
        centre = self.centre_hz(band, temperature_c)
        own = self._value(f"centre_ghz_b{band}")
        slower = centre * self._value(f"centre_ghz_b{band + 1}") / own
        faster = centre * self._value(f"centre_ghz_b{band - 1}") / own
        resolution = 1 / calibration.SEARCH_CYCLES
        return {"above": (centre + faster) / 2 * (1 + resolution), "below": (centre + slower) / 2 * (1 - resolution)}

    def end_control(self, band, side, start_c, stop_c):
        """The settled vdiff that a lock point found at start_c needs at stop_c."""
        lock_hz = self.lock_points(band, start_c)[side]
        return (lock_hz - self.centre_hz(band, stop_c)) / self.gain_hz_per_v(band, stop_c)


@dataclasses.dataclass
class Result:
    corner: str
    band: int
    side: str
    start_c: float
    stop_c: float
    divide: int
    reference_hz: float
    lock_hz: float
    end_control_v: float
    difference: int = None
    code: int = None
    locked_us: float = None
    largest_vdiff_v: float = None
    final_vdiff_v: float = None
    largest_error_s: float = None
    slips: int = 0
    lost_at_c: float = None
    note: str = ""

    @property
    def holds(self):
        return (not self.note and self.lost_at_c is None and self.slips == 0
                and self.largest_vdiff_v is not None and self.largest_vdiff_v < TUNING_V)


class _Loop:
    """The released plant advanced one reference cycle a call, to half a period past each REF edge."""

    def __init__(self, parameters, band, code, divide):
        self.period = parameters.reference_period_s
        self.plant = Plant(parameters)
        self.plant.set_controls(enable=True, band=band, icp=code, hold=False, step=0, settle=False, divide=divide)
        frequency = parameters.ring.frequency(band, parameters.ladder_volts[0])
        # released at the common mode, with the first DIV edge on the first REF edge
        self.plant.preset(vdiff=parameters.ladder_volts[0], floor=1.0, cycles=divide - frequency * self.period)
        self.references = []
        self.divided = []

    def cycle(self, ring=None):
        if ring is not None:
            self.plant.parameters = dataclasses.replace(self.plant.parameters, ring=ring)
        reference = self.period * (len(self.references) + 1)
        edges = self.plant.advance(reference + self.period / 2, [reference])
        self.references.append(reference)
        self.divided += edges
        return reference, edges


def ramp(corner, parameters, drift, band, side, start_c, stop_c, trim, rate_c_per_us=RATE_C_PER_US):
    """Calibrate at start_c at one of the band's worst lock points, lock, ramp to stop_c, and watch lock.

    The reference is moved so that N times it sits on the lock point, with N the nearest whole
    ratio to 250 MHz, and the ring is left as measured. `parameters` are the corner's, with its
    ring at its own temperature. The loop is released at the common mode and counts as locked
    once its phase error has stayed within 10 ps for 250 cycles, within ACQUIRE's 20 us. The
    ramp then starts, and the end temperature is held for DWELL_CYCLES. A cycle slip ends the run.
    """
    if side not in SIDES:
        raise ValueError(f"lock point {side!r} is neither of {SIDES}")
    if not drift.ramped(band):
        raise ValueError(f"band {band} has no cold or hot centre, so it can't be ramped")
    if not (math.isfinite(rate_c_per_us) and rate_c_per_us > 0):
        raise ValueError(f"ramp rate must be positive, got {rate_c_per_us}")
    lock_hz = drift.lock_points(band, start_c)[side]
    divide = max(1, round(lock_hz / calibration.REFERENCE_HZ))
    start = dataclasses.replace(parameters, ring=drift.ring(parameters.ring, band, start_c),
                                reference_hz=lock_hz / divide)
    result = Result(corner, band, side, start_c, stop_c, divide, lock_hz / divide, lock_hz,
                    drift.end_control(band, side, start_c, stop_c))

    # Calibration at the start temperature
    result.difference, plausible, result.code = calibration.calibrate(start, band, divide, trim)
    if not plausible:
        result.note = "CAL_FAIL"
        return result

    # Lock
    loop = _Loop(start, band, result.code, divide)
    held = 0
    while held < RELOCK_HELD_CYCLES:
        if len(loop.references) >= ACQUIRE_CYCLES:
            result.note = f"no lock within {ACQUIRE_CYCLES} cycles"
            return result
        reference, edges = loop.cycle()
        nearest = min(edges, key=lambda edge: abs(edge - reference), default=None)
        held = held + 1 if nearest is not None and abs(nearest - reference) <= LOCK_LIMIT_S else 0
    result.locked_us = reference * 1e6
    paired = len(loop.references)
    offset = len(loop.divided) - len(edges) + edges.index(nearest) - (paired - 1)

    # Ramp and dwell
    period = loop.period
    rate = rate_c_per_us * 1e6 * (1 if stop_c > start_c else -1)
    span_s = (stop_c - start_c) / rate
    cycles = math.ceil(span_s / period) + DWELL_CYCLES
    ramp_start = reference
    largest_vdiff = largest_error = 0.0
    for _ in range(cycles):
        elapsed = loop.references[-1] + period - ramp_start
        temperature = stop_c if elapsed >= span_s else start_c + rate * elapsed
        loop.cycle(drift.ring(parameters.ring, band, temperature))
        largest_vdiff = max(largest_vdiff, abs(loop.plant.vdiff))
        if largest_vdiff >= TUNING_V and result.lost_at_c is None:
            result.lost_at_c = temperature

        while paired < len(loop.references) and paired + offset < len(loop.divided):
            largest_error = max(largest_error, abs(loop.divided[paired + offset] - loop.references[paired]))
            paired += 1
        late = paired < len(loop.references) and loop.plant.time - loop.references[paired] >= period
        if largest_error >= period or late:
            result.slips = 1
            largest_error = max(largest_error, period)
            if result.lost_at_c is None:
                result.lost_at_c = temperature
            break

    result.largest_vdiff_v = largest_vdiff
    result.final_vdiff_v = loop.plant.vdiff
    result.largest_error_s = largest_error
    return result


# Runs of a corner

def margin_band(values):
    if "drift_margin_band" not in values:
        raise ValueError("no drift_margin_band in the oscillator results")
    band = values["drift_margin_band"]
    if band != int(band) or not 0 <= band < BANDS:
        raise ValueError(f"drift_margin_band = {band} is not a band")
    return int(band)


def directions():
    return ((COLD_C, HOT_C), (HOT_C, COLD_C))


def ramp_bands(values, drift):
    """The band with the least drift margin, then the ramped band that needs the most control at the far end."""
    least = margin_band(values)
    if not drift.ramped(least):
        raise ValueError(f"drift_margin_band {least} has no cold or hot centre")
    worst = max(drift.bands(), key=lambda band: max(abs(drift.end_control(band, side, start, stop))
                                                    for side in SIDES for start, stop in directions()))
    return [least] if worst == least else [least, worst]


def corner_runs(corner, folder, trim, rate_c_per_us=RATE_C_PER_US):
    """Every run of a corner, one at a time, so that a failure keeps the runs before it."""
    values = read_values(Path(folder) / f"osc-{corner}.txt")
    parameters = corner_parameters(corner, folder)
    drift = Drift(values, corners()[corner]["temp"])
    for band in ramp_bands(values, drift):
        for start_c, stop_c in directions():
            for side in SIDES:
                yield ramp(corner, parameters, drift, band, side, start_c, stop_c, trim, rate_c_per_us)


# Record

def _number(value, scale=1.0, digits=3, sign=""):
    return "" if value is None else f"{value * scale:{sign}.{digits}f}"


def _label(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _holds(result):
    if result.holds:
        return "yes"
    if result.note:
        return f"no ({result.note})"
    if result.lost_at_c is not None:
        return f"no, lost at {result.lost_at_c:.0f} C"
    return "no"


def record(results, failures, sources, rate_c_per_us):
    lines = [f"Generated by `make ramp` (`python3 -m model.ramp`) from the oscillator results "
             f"{', '.join(_label(source) for source in sources)}.", "",
             "# Temperature ramp while locked", "",
             f"Each run calibrates the loop at one temperature end with the pump-code trim K and ramps it to the other "
             f"at {rate_c_per_us:g} C/us. The band's centre is piecewise linear through the oscillator bench's cold, "
             "own and hot centres at a fixed code, its gain keeps its share of the centre, and the supply stays at "
             "the corner's. "
             "The reference is moved so that N times it sits on one of the band's worst lock points after a search "
             "(halfway to a neighbour's centre and one search count further), and the ring is left as measured. "
             "The loop is released at the common mode, and the ramp starts once the phase error has stayed within "
             f"{LOCK_LIMIT_S * 1e12:.0f} ps for {RELOCK_HELD_CYCLES} cycles. The end temperature is then held for "
             f"{DWELL_CYCLES} cycles. Lock holds when |vdiff| stays below the band's measured tuning of "
             f"{TUNING_V} V and no cycle slips, and a slip ends the run. The control at the end of the run is given beside the settled control "
             "that the drift needs at the far end.", "",
             "| Corner | Band | Lock point | Ramp (C) | N | REF (MHz) | Lock (GHz) | ICP | Largest \\|vdiff\\| (V) "
             "| At the end (V) | Needed at the end (V) | Largest phase error (ps) | Slips | Holds |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.corner} | {result.band} | {result.side} | {result.start_c:.0f} to {result.stop_c:.0f} "
                     f"| {result.divide} | {result.reference_hz / 1e6:.3f} | {result.lock_hz / 1e9:.4f} "
                     f"| {'' if result.code is None else result.code} | {_number(result.largest_vdiff_v)} "
                     f"| {_number(result.final_vdiff_v, sign='+')} | {result.end_control_v:+.3f} "
                     f"| {_number(result.largest_error_s, 1e12, 1)} | {result.slips} "
                     f"| {_holds(result)} |")
    held = sum(result.holds for result in results)
    lines += ["", f"{held} of {len(results)} runs hold lock."]
    if failures:
        lines += ["", "## Runs that could not be made", ""]
        lines += [f"- {corner}: {message}" for corner, message in failures]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--params", default=str(FOLDER), help="folder of the oscillator results osc-CORNER.txt")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--rate", type=float, default=RATE_C_PER_US, help="ramp rate in C/us")
    arguments = parser.parse_args(arguments)

    started = time.process_time()
    trim = calibration.load_trim()
    results, failures, sources = [], [], []

    def report(result):
        print(f"{result.corner} band {result.band} {result.side} {result.start_c:.0f} to {result.stop_c:.0f} C: "
              f"largest |vdiff| {_number(result.largest_vdiff_v)} V, phase error "
              f"{_number(result.largest_error_s, 1e12, 1)} ps, holds {_holds(result)}", flush=True)

    for corner in arguments.corners:
        sources.append(Path(arguments.params) / f"osc-{corner}.txt")
        try:
            for result in corner_runs(corner, arguments.params, trim, arguments.rate):
                results.append(result)
                report(result)
        except (ValueError, RuntimeError) as error:
            failures.append((corner, str(error)))
            print(f"{corner}: {error}", file=sys.stderr)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(record(results, failures, sources, arguments.rate))
    print(f"{sum(result.holds for result in results)} of {len(results)} runs hold, {len(failures)} corners failed, "
          f"{(time.process_time() - started) / 60:.1f} CPU minutes; wrote {out}")
    return 0 if results and not failures and all(result.holds for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
