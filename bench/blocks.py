"""Block measurements that feed the phase-domain model, each an ngspice run at one corner."""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import osc  # noqa: E402
from bench import measure, spice  # noqa: E402
from model import calibration  # noqa: E402

BENCH = spice.ROOT / "bench"
SLOPE_DECK = BENCH / "cp_slope.sp"
SLOPE_OFFSETS = (-20e-12, 20e-12)
STEPS = (0, 1, 2)


def corner_vdd(corner):
    return spice.corners()[corner]["vdd"]


def required(found, keys, where):
    """The named values of a log, or SimulationError naming those it lacks."""
    missing = [key for key in keys if key not in found]
    if missing:
        raise spice.SimulationError(f"{where}: no {', '.join(missing)} in the log")
    bad = [key for key in keys if not math.isfinite(found[key])]
    if bad:
        raise spice.SimulationError(f"{where}: {', '.join(bad)} is not a finite number")
    return [found[key] for key in keys]


ICP_BITS = 6


def icp_levels(code):
    top = (1 << ICP_BITS) - 1
    if not (isinstance(code, int) and not isinstance(code, bool) and 1 <= code <= top):
        raise ValueError(f"ICP code must be an integer from 1 to {top}, got {code!r}")
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(ICP_BITS))


# Plain decks

def read_deck(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None


def parameter_text(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter value {value!r} is not a finite number")
    return str(value) if isinstance(value, int) else f"{value:.6e}"


def with_parameters(text, **values):
    """A deck's text with each named .param set to a value, or ValueError unless the deck sets it exactly once."""
    return spice.with_parameters(text, values, parameter_text)


def with_control(text, lines):
    """A deck's text with its .control block's lines replaced, or ValueError when it has no single such block."""
    found = re.findall(r"(?ms)^\.control\n.*?^\.endc\n", text)
    if len(found) != 1:
        raise ValueError(f"the deck has {len(found)} .control blocks, one expected")
    return text.replace(found[0], "\n".join([".control", *lines, ".endc"]) + "\n")


def run_deck(deck, corner, folder, run_name, minutes=5, control=None, **parameters):
    """Run a deck (a path, or a file name under bench/) at a corner with parameters set, in folder. Returns the log."""
    text = with_parameters(read_deck(deck if isinstance(deck, Path) else BENCH / deck), **parameters)
    if control is not None:
        text = with_control(text, control)
    return spice.run(spice.deck_with_setup(text, corner), folder, run_name, minutes=minutes)


# Ring frequency

_frequencies = {}


def ring_frequency(corner, band, vdiff, folder):
    """The ring's frequency in Hz at one band and differential control, from the oscillator bench's deck."""
    key = (corner, int(band), round(float(vdiff), 9))
    if key not in _frequencies:
        if not 0 <= band < calibration.BANDS:
            raise ValueError(f"band {band} is outside 0 to {calibration.BANDS - 1}")
        run_folder = Path(folder) / "ring" / f"band{band:02d}_{vdiff * 1e3:+09.4f}mv"
        gigahertz = osc.run_job(corner, [int(band)], float(vdiff), run_folder)[int(band)][0]
        if not (math.isfinite(gigahertz) and gigahertz > 0):
            raise spice.SimulationError(f"band {band} at {vdiff:+.4f} V: frequency {gigahertz} GHz")
        _frequencies[key] = gigahertz * 1e9
    return _frequencies[key]


def search(corner, divide, folder):
    """The logic's band search on the ring at the common mode: (band, count)."""
    def count_of_band(band):
        return calibration.divided_count(ring_frequency(corner, band, 0.0, folder), divide, calibration.SEARCH_CYCLES)

    return calibration.search(count_of_band, calibration.SEARCH_CYCLES)


# Hold ladder

def ladder(corner, folder):
    """Held control at STEP 0, 1 and 2 in V, and the ladder's source resistance a side in ohms.

    ohms is half the differential resistance between OUTP and OUTN, which is what each side's
    filter sees while the control moves differentially. single_ohms is OUTP's own resistance
    with OUTN left on its tap. Both are the largest of the three steps, which settles slowest.
    """
    found = spice.values(run_deck("cp_ladder.sp", corner, Path(folder) / "ladder", "ladder"))
    volts, ohms, single = {}, {}, {}
    for step in STEPS:
        volts[step], ohms[step], single[step] = required(
            found, [f"ladder_v_{step}", f"ladder_ohms_{step}", f"ladder_single_ohms_{step}"], "ladder")
    return {"volts": volts, "ohms_by_step": ohms, "single_ohms_by_step": single, "ohms": max(ohms.values()),
            "single_ohms": max(single.values())}


def gain(frequencies, controls):
    """Hz/V between two control points, or ValueError when they coincide or the gain is not positive."""
    (high, low), (upper, lower) = frequencies, controls
    if not upper - lower > 0.01:
        raise ValueError(f"STEP 1 at {upper:.4f} V and STEP 2 at {lower:.4f} V are not 10 mV apart in the right order")
    slope = (high - low) / (upper - lower)
    if not slope > 0:
        raise ValueError(f"the ring's gain is {slope:.4g} Hz/V, not positive")
    return slope


def kvco(corner, band, steps, folder):
    """The ring's gain in Hz/V over the ladder's actual STEP 1 and STEP 2 controls."""
    upper, lower = float(steps[1]), float(steps[2])
    return gain([ring_frequency(corner, band, upper, folder), ring_frequency(corner, band, lower, folder)],
                [upper, lower])


# Loop filter

FILTER_NAMES = ("resistor", "c1", "c2")


def filter_values(corner, folder):
    """(R, C1, C2) of each side in ohm and F, as ngspice holds them after the corner's scaling."""
    found = spice.values(run_deck("lpf_values.sp", corner, Path(folder) / "filter", "filter", minutes=2))
    sides = {}
    for side in "pn":
        values = required(found, [f"{name}_{side}" for name in FILTER_NAMES], "filter")
        if not all(value > 0 for value in values):
            raise spice.SimulationError(f"filter side {side}: values {values} must be positive")
        sides[side] = tuple(values)
    return sides


# Pump charge slope

# One cycle after the first REF edge at 2 ps steps, in place of the deck's four cycles after two
# edges at 1 ps. The slope moved by 0.1% at tt and ff, in a sixth of the time. The first edge
# alone came out 1.3% low at ff.
SLOPE_SETTINGS = {"settled": 1, "cycles": 1, "step": 2e-12}
# In lock the loop works within a few ps of zero, where the charge is steeper than the chord
# above, so the slope there is taken over +-2 ps. A 1 ps step read that slope 15% high at ff;
# 2 ps with reltol 1e-6 came within 0.5% of 0.25 ps at tt and ff in a third of the 1 ps time.
LOCK_OFFSETS = (-2e-12, 2e-12)
LOCK_SETTINGS = {"settled": 1, "cycles": 1, "step": 2e-12, "reltol": 1e-6}
# make-before-break margins of the four steering pairs on each edge, as the deck names them
MARGINS = tuple(f"{side}_{pair}_{edge}_margin_ps" for side in ("up", "dn") for pair in ("source", "sink")
                for edge in ("rise", "fall"))


def charge_fit(offsets, charges):
    """Least-squares line of charge (C) against offset (s): (slope in A, charge at zero offset in C)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size != charges.size or offsets.size < 2:
        raise ValueError(f"{offsets.size} offsets for {charges.size} charges, at least 2 of each needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("an offset or a charge is not finite")
    if np.ptp(offsets) == 0:
        raise ValueError("the offsets are all equal")
    slope, intercept = np.polyfit(offsets, charges, 1)
    return float(slope), float(intercept)


def pump_current(corner, code, vdiff, folder):
    """Differential current of one source pair with UP held, less the idle current, in A."""
    icp_levels(code)
    name = f"pump_code{code}"
    log = run_deck("cp_up_current.sp", corner, Path(folder) / "pump", name, code=code, vdiff=float(vdiff))
    (current,) = required(spice.values(log), ["up_current_a"], f"pump current at code {code}")
    if current <= 0:
        raise spice.SimulationError(f"pump current at code {code} is {current * 1e6:.2f} uA: UP must charge OUTP")
    return current


def slope_charge(corner, code, vdiff, offset, folder, settings):
    """Charge per REF cycle in C, overlap in s and the steering pairs' margins in ps of one cp_slope.sp run at an offset."""
    name = f"slope_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:05.1f}ps"
    log = run_deck(SLOPE_DECK, corner, Path(folder) / name, name, minutes=10, offset=offset, vdiff=float(vdiff),
                   code=code, **settings)
    found = spice.values(log)
    charge, overlap = required(found, ["charge_fc", "overlap_ps"], name)
    margins = dict(zip(MARGINS, required(found, list(MARGINS), name)))
    return charge * 1e-15, overlap * 1e-12, margins


def least_margins(runs):
    """Each steering pair's least margin in ps over a list of runs' {name: margin}."""
    if not runs:
        raise ValueError("no runs to take the margins from")
    return {name: min(run[name] for run in runs) for name in MARGINS}


def lock_line(charges):
    """Slope in A and zero-charge offset in s of the line through {offset: charge} at two offsets about zero.

    The loop settles where the filter's integrator gets no net charge, so the zero is the
    pump's static phase error, positive when DIV lags.
    """
    if len(charges) != 2:
        raise ValueError(f"{len(charges)} charges, the two of the lock offsets needed")
    (early, early_charge), (late, late_charge) = sorted(charges.items())
    if not early < 0 < late:
        raise ValueError(f"offsets {early:.3g} and {late:.3g} s do not straddle zero")
    slope = (late_charge - early_charge) / (late - early)
    if not (math.isfinite(slope) and slope > 0):
        raise spice.SimulationError(f"charge slope at lock {slope * 1e6:.2f} uA: a later DIV edge must add charge")
    return slope, early - early_charge / slope


def charge_slope(corner, code, vdiff, folder):
    """The pump's charge slope against the REF to DIV offset, its DC current and its overlap.

    slope_amps is the chord over SLOPE_OFFSETS (+-20 ps). lock_slope_amps is the slope over
    LOCK_OFFSETS, which the loop sees in lock, and zero_offset_s the offset at which that line
    gives no charge. margins_ps holds each steering pair's least margin over all the runs.
    """
    icp_levels(code)
    base = Path(folder) / "slope"
    charges, overlaps, margins = {}, {}, []
    for offset in SLOPE_OFFSETS:
        charges[offset], overlaps[offset], margin = slope_charge(corner, code, vdiff, offset, base, SLOPE_SETTINGS)
        margins.append(margin)
    slope, at_zero = charge_fit(SLOPE_OFFSETS, [charges[offset] for offset in SLOPE_OFFSETS])
    if not slope > 0:
        raise spice.SimulationError(f"charge slope {slope * 1e6:.2f} uA: a later DIV edge must add charge")
    dc = pump_current(corner, code, vdiff, base)
    small = [overlaps[offset] for offset in SLOPE_OFFSETS if abs(offset) < 50e-12]
    result = {"slope_amps": slope, "dc_amps": dc, "overlap_s": float(np.mean(small)), "charge_at_zero": at_zero,
              "charges_c": dict(charges), "overlaps_s": dict(overlaps)}
    near = {}
    for offset in LOCK_OFFSETS:
        near[offset], _, margin = slope_charge(corner, code, vdiff, offset, base, LOCK_SETTINGS)
        margins.append(margin)
    lock, zero = lock_line(near)
    return result | {"lock_slope_amps": lock, "zero_offset_s": zero, "lock_charges_c": near,
                     "margins_ps": least_margins(margins)}


# Ring impulse sensitivity

# each node, its net, and the node at the input of the stage that drives it
RING_NODES = {"RINGOUT": ("ringout", "R3"), "R2": ("xring.r2", "RINGOUT"), "R3": ("xring.r3", "R2")}
# R3 takes R2's ISF, each on its own node's phase, because both carry a 2 fF dummy and one stage's
# input. With kicks on all three nodes at tt and ss and N = 20, 25 and 28, R2's ISF in place of
# R3's moved the ring's phase noise by at most 0.5%, and two kicked nodes save a third of the run.
KICKED_NODES = ("RINGOUT", "R2")
ISF_OF = {"RINGOUT": "RINGOUT", "R2": "R2", "R3": "R2"}
# 12 kicks a node at 100 steps a cycle gave the ring's phase noise of 14 at 200 within 0.1 dB at ss
# in half the time. With 8 the interpolation rounded the ISF's peaks and took 0.8 dB off.
KICKS_PER_NODE = 12
# A 7 fC kick on the scaled ring made RINGOUT cross its mid level once more at tt and the fit
# saw a whole period's shift, so the kicks stay at 2 fC, well inside the linear range.
KICK_COULOMBS = 2e-15
KICK_EDGES = (1e-12, 2e-12, 1e-12)
# With 5 cycles, a kick just after a RINGOUT edge at ss left its last fitted edge behind the next kick.
KICK_SPACING_CYCLES = 6
WARM_UP_CYCLES = 20
STEPS_PER_CYCLE = 100
SETTLE_EDGES = 2
FIT_EDGES = 3
NOISE_POINTS = 24
NOISE_SPAN = (1e4, 1e8)
NOISE_PER_DECADE = 5


# An edge less than this before a kick's centre is left out of the fit, because the first half of
# the kick's charge has already moved it. Counted as undisturbed, it took the ISF's sign wrong.
KICK_GUARD = sum(KICK_EDGES) / 2


def kick_shifts(edges, kick_times, settle=SETTLE_EDGES, span=FIT_EDGES, guard=KICK_GUARD):
    """Shift of the edge train at each kick, with the local period and the undisturbed edge before it.

    For each kick the `span` edges before it and the `span` edges after it, less the first
    `settle` ones, are fitted with one quadratic in the edge index plus a step at the kick.
    An edge within `guard` before the kick's centre is left out of both.
    Returns (shift, period, previous edge) arrays in s, the shift positive when edges come later.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * span + settle or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
        raise ValueError(f"{edges.size} edges, increasing and finite, at least {2 * span + settle} needed")
    if kick_times.size < 1 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("the kick times must be given in order")
    shifts, periods, previous = [], [], []
    used_until = -1
    for number, kick in enumerate(kick_times):
        first_moved = int(np.searchsorted(edges, kick - guard))
        first_after = int(np.searchsorted(edges, kick))
        before = np.arange(first_moved - span, first_moved)
        after = np.arange(first_after + settle, first_after + settle + span)
        if before[0] <= used_until or after[-1] >= edges.size:
            raise ValueError(f"kick {number} at {kick:.6g} s has too few settled edges around it")
        following = kick_times[number + 1] if number + 1 < kick_times.size else math.inf
        if edges[after[-1]] >= following:
            raise ValueError(f"kick {number + 1} comes before kick {number} has settled")
        used_until = after[-1] - span
        index = np.concatenate([before, after]) - first_moved
        basis = np.column_stack([np.ones(index.size), index, index ** 2, (index >= 0).astype(float)])
        fit = np.linalg.lstsq(basis, edges[np.concatenate([before, after])], rcond=None)[0]
        shifts.append(fit[3])
        periods.append(fit[1] - fit[2])
        previous.append(fit[0] - fit[1] + fit[2])
    return np.array(shifts), np.array(periods), np.array(previous)


def isf_from_shifts(kick_times, shifts, periods, previous, charge):
    """Kick phases in rad after the node's rising edge, and the ISF in rad/C (positive when charge advances the edges)."""
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError(f"kick charge must be a non-zero number, got {charge}")
    periods = np.asarray(periods, dtype=float)
    if np.any(~(periods > 0)):
        raise ValueError("a local period is not positive")
    fraction = np.mod((np.asarray(kick_times) - np.asarray(previous)) / periods, 1.0)
    return 2 * np.pi * fraction, -2 * np.pi * np.asarray(shifts) / periods / charge


def on_cycle(phases, values, grid):
    """Values known at scattered phases of a cycle, interpolated linearly and periodically onto grid."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 4:
        raise ValueError(f"{phases.size} phases for {values.size} values, at least 4 needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("a phase or value is not finite")
    wrapped = np.mod(phases, 2 * np.pi)
    gaps = np.diff(np.sort(np.concatenate([wrapped, [wrapped.min() + 2 * np.pi]])))
    if gaps.max() > np.pi / 2:
        raise ValueError(f"the phases leave a gap of {gaps.max():.2f} rad in the cycle")
    return np.interp(np.asarray(grid, dtype=float), wrapped, values, period=2 * np.pi)


def kick_schedule(period):
    """(node, centre time) of every kick, the nodes taken in turn, their phases spread over a cycle."""
    kicks = []
    for index in range(KICKS_PER_NODE * len(KICKED_NODES)):
        node = KICKED_NODES[index % len(KICKED_NODES)]
        fraction = (index // len(KICKED_NODES) + 0.5) / KICKS_PER_NODE
        kicks.append((node, (WARM_UP_CYCLES + KICK_SPACING_CYCLES * index + fraction) * period))
    return kicks


# Each node's kicks are 2 spacings apart, so a period off by 0.69% cancels their 1/12-cycle step
# and puts them all at one phase. The oscillator deck's ring carries the prescaler and the kick
# deck's a capacitor in its place, so the kicks are spaced by the kick deck's own period, timed
# without charge over the 14 cycles after the warm-up. Over 26 cycles it came out 0.015% longer
# at tt (band 12).
PERIOD_RUN_KICKS = 1

_kick_periods = {}


def kick_period(corner, band, vdiff, folder):
    """The kick deck's ring period in s, from a run without charge timed after the warm-up."""
    key = operating_key(corner, band, vdiff)
    if key not in _kick_periods:
        estimate = 1 / ring_frequency(corner, band, vdiff, folder)
        run_folder = Path(folder) / "isf" / f"period_band{band:02d}"
        run_deck("ring_kicks.sp", corner, run_folder, "period", band=int(band), vdiff=float(vdiff), period=estimate,
                 kicks=PERIOD_RUN_KICKS, spacing=KICK_SPACING_CYCLES, warmup=WARM_UP_CYCLES, points=STEPS_PER_CYCLE,
                 charge=0.0)
        axis, waves = measure.read_wrdata(run_folder / "kicks.txt", 6)
        edges, _ = rising_edges(axis, waves[0], (WARM_UP_CYCLES * estimate, axis[-1]))
        edges = edges[edges >= WARM_UP_CYCLES * estimate]
        if edges.size < 10:
            raise spice.SimulationError(f"band {band}: {edges.size} rising edges after the warm-up in the period run")
        _kick_periods[key] = (edges[-1] - edges[0]) / (edges.size - 1)
    return _kick_periods[key]


def ring_transient(corner, band, vdiff, folder):
    """Run the kicked ring once. Returns (time axis, {name: wave}, kicks)."""
    period = kick_period(corner, band, vdiff, folder)
    kicks = kick_schedule(period)
    names = ["RINGOUT", "R2", "R3", "iring", "ring_current", "supply_current"]
    run_folder = Path(folder) / "isf" / f"band{band:02d}"
    run_deck("ring_kicks.sp", corner, run_folder, "kicks", minutes=15, band=int(band), vdiff=float(vdiff), period=period,
             kicks=KICKS_PER_NODE, spacing=KICK_SPACING_CYCLES, warmup=WARM_UP_CYCLES, points=STEPS_PER_CYCLE,
             charge=KICK_COULOMBS)
    axis, waves = measure.read_wrdata(run_folder / "kicks.txt", len(names))
    return axis, dict(zip(names, waves)), kicks


def noise_sweep():
    start, stop = NOISE_SPAN
    return f"dec {NOISE_PER_DECADE} {start:g} {stop:g}"


def white_and_flicker(frequencies, psd):
    """White level and flicker coefficient of S(f) = white + flicker / f, fitted on relative error."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.size != psd.size or frequencies.size < 3:
        raise ValueError(f"{frequencies.size} frequencies for {psd.size} noise values, at least 3 needed")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0) and np.all(frequencies > 0)):
        raise ValueError("a noise density or frequency is not a positive number")
    basis = np.column_stack([np.ones(frequencies.size), 1 / frequencies]) / psd[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones(frequencies.size), rcond=None)[0]
    return float(max(white, 0.0)), float(max(flicker, 0.0))


def read_spectrum(path):
    """Frequency and noise density from a wrdata file of one noise spectrum."""
    frequency, (density,) = measure.read_wrdata(path, 1)
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    return frequency, density


# the stage's devices, each a noise source of its own into the stage's output
STAGE_DEVICES = ("npup1", "npup2", "npdn1", "npdn2", "nsw0", "nsw1", "nsw2", "nsw3", "nsw4", "nsw5")
# The devices' powers must add up to the stage's total, so that a device missing from the list fails.
DEVICE_SUM_TOLERANCE = 0.01


def device_vector(device):
    return f"onoise_n.xstage.{device}"


def stage_noise(corner, band, points, folder):
    """Output noise current density (A^2/Hz) of one ring stage held at each (input, output, IRING) point.

    Returns (frequency, total, devices): total holds one row a point, devices {name: rows} each
    device's own part of it, from the noise analysis's summary of its sources.
    """
    vectors = " ".join(["onoise_spectrum", *(device_vector(device) for device in STAGE_DEVICES)])
    runs = []
    for index, (vin, vout, viring) in enumerate(points):
        runs += [f"alter vin dc = {vin:.6f}", f"alter vout dc = {vout:.6f}", f"alter viring dc = {viring:.6f}",
                 f"noise v(sense) vin {noise_sweep()} 1", "setplot previous", f"wrdata point{index}.txt {vectors}",
                 "destroy all"]
    run_folder = Path(folder)
    run_deck("ring_stage_noise.sp", corner, run_folder, "stage_noise", control=runs, band=int(band))
    frequency, total, devices = None, [], {device: [] for device in STAGE_DEVICES}
    for index in range(len(points)):
        path = run_folder / f"point{index}.txt"
        axis, columns = measure.read_wrdata(path, 1 + len(STAGE_DEVICES))
        if frequency is None:
            frequency = axis
        elif axis.size != frequency.size or not np.allclose(axis, frequency):
            raise ValueError("the stage noise points have different frequency grids")
        if np.any(np.concatenate(columns) < 0):
            raise ValueError(f"{path}: negative noise density")
        powers = [column ** 2 for column in columns]
        added = np.sum(powers[1:], axis=0)
        if np.any(np.abs(added - powers[0]) > DEVICE_SUM_TOLERANCE * powers[0]):
            worst = float(np.max(np.abs(added / powers[0] - 1)))
            raise spice.SimulationError(f"{path}: the devices' noise adds up to the total within {worst:.1%}, "
                                        f"not {DEVICE_SUM_TOLERANCE:.0%}")
        total.append(powers[0])
        for device, power in zip(STAGE_DEVICES, powers[1:]):
            devices[device].append(power)
    return frequency, np.array(total), {device: np.array(rows) for device, rows in devices.items()}


def rising_edges(axis, wave, window):
    start, stop = window
    inside = (axis >= start) & (axis <= stop)
    level = (wave[inside].max() + wave[inside].min()) / 2
    return measure.crossings(axis, wave, level, "rise"), level


def quiet_mean(axis, wave, quiet):
    window = (axis >= quiet[0]) & (axis <= quiet[1])
    if window.sum() < 2:
        raise ValueError(f"no samples between {quiet[0]:.4g} and {quiet[1]:.4g} s")
    return float(np.trapezoid(wave[window], axis[window]) / np.ptp(axis[window]))


def ring_isf(corner, band, vdiff, folder):
    """The ring's ISF on each node from charge kicks, each stage's noise over the cycle, its power and frequency.

    isf_rad_per_c, white_a2_per_hz and flicker_a2 hold one row a node (RINGOUT, R2, R3) at
    NOISE_POINTS even phases after that node's rising edge, the ISF interpolated from the kicks
    and the noise the stage's total. The source_ rows hold the same for each device of the
    stage that drives the node, named in sources as NODE.device, which is what the phase noise
    takes. edge_estimate_rad_per_c is the ISF expected at the steepest edge when the whole ring
    current charges the node there, a check of scale. ring_power_w is the ring's current at
    VDD, rail_power_w the same current at IRING's mean voltage.
    """
    axis, waves, kicks = ring_transient(corner, band, vdiff, folder)
    vdd = corner_vdd(corner)
    period = kick_period(corner, band, vdiff, folder)
    first_kick = kicks[0][1] - KICK_EDGES[0] - KICK_EDGES[1] / 2
    quiet = (first_kick - 6 * period, first_kick)

    # shifts on RINGOUT's edges, each node's phase from its own edges
    reference, _ = rising_edges(axis, waves["RINGOUT"], quiet)
    kick_times = np.array([centre for _, centre in kicks])
    shifts, periods, previous = kick_shifts(reference, kick_times)
    quiet_reference = reference[(reference > quiet[0]) & (reference < quiet[1])]
    if quiet_reference.size < 3:
        raise ValueError(f"RINGOUT has {quiet_reference.size} rising edges before the first kick, at least 3 needed")
    undisturbed = measure.mean_period(quiet_reference)

    nodes = {}
    points = {}
    for node, (_, driver) in RING_NODES.items():
        edges, level = rising_edges(axis, waves[node], quiet)
        own = edges[(edges > quiet[0]) & (edges < quiet[1])]
        if own.size < 3:
            raise ValueError(f"{node} has {own.size} rising edges before the first kick, at least 3 needed")
        grid = 2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
        nodes[node] = {"level_v": level, "phase_rad": grid, "isf_of": ISF_OF[node]}
        if node in KICKED_NODES:
            lag = np.mod(own[-2] - quiet_reference[-2], undisturbed)
            chosen = np.array([index for index, (name, _) in enumerate(kicks) if name == node])
            phases, isf = isf_from_shifts(kick_times[chosen], shifts[chosen], periods[chosen], previous[chosen] + lag,
                                          KICK_COULOMBS)
            order = np.argsort(phases)
            nodes[node].update(kick_phase_rad=phases[order], kick_isf_rad_per_c=isf[order],
                               isf_rad_per_c=on_cycle(phases, isf, grid))

        # bias points over the node's last quiet cycle
        sample = own[-2] + undisturbed * np.arange(NOISE_POINTS) / NOISE_POINTS
        points[node] = [(np.interp(t, axis, waves[driver]), np.interp(t, axis, waves[node]),
                         np.interp(t, axis, waves["iring"])) for t in sample]
    for node in RING_NODES:
        nodes[node]["isf_rad_per_c"] = nodes[ISF_OF[node]]["isf_rad_per_c"]

    # Each device's flicker is a process of its own, so each keeps its own row. One row a stage
    # would let the NMOS's flicker on the falling edge cancel the PMOS's on the rising edge.
    sources, source_rows = [], {"isf_rad_per_c": [], "white_a2_per_hz": [], "flicker_a2": []}
    for node in RING_NODES:
        run_folder = Path(folder) / "isf" / f"band{band:02d}" / f"noise_{node.lower()}"
        frequency, psd, devices = stage_noise(corner, band, points[node], run_folder)
        parts = [white_and_flicker(frequency, row) for row in psd]
        nodes[node].update(noise_hz=frequency, noise_a2_per_hz=psd, white_a2_per_hz=np.array([part[0] for part in parts]),
                           flicker_a2=np.array([part[1] for part in parts]), device_a2_per_hz=devices)
        for device, rows in devices.items():
            parts = [white_and_flicker(frequency, row) for row in rows]
            sources.append(f"{node}.{device}")
            source_rows["isf_rad_per_c"].append(nodes[node]["isf_rad_per_c"])
            source_rows["white_a2_per_hz"].append([part[0] for part in parts])
            source_rows["flicker_a2"].append([part[1] for part in parts])

    ring_current = quiet_mean(axis, waves["ring_current"], quiet)
    supply_current = -quiet_mean(axis, waves["supply_current"], quiet)
    iring = quiet_mean(axis, waves["iring"], quiet)
    _operating_points[operating_key(corner, band, vdiff)] = (iring, ring_current)
    rows = {key: np.array([nodes[node][key] for node in RING_NODES]) for key in ("isf_rad_per_c", "white_a2_per_hz", "flicker_a2")}
    return {"frequency_hz": 1 / undisturbed, "ring_current_a": ring_current, "iring_v": iring,
            "ring_power_w": ring_current * vdd, "rail_power_w": ring_current * iring,
            "supply_power_w": supply_current * vdd, "kick_c": KICK_COULOMBS, "kicks": len(kicks),
            "edge_estimate_rad_per_c": 2 * np.pi / undisturbed / ring_current, "nodes": nodes, **rows,
            "sources": sources, **{f"source_{key}": np.array(value) for key, value in source_rows.items()}}


# Noise into the ring and at the pump

def read_noise(folder, files):
    """Spectra written by wrdata in a noise deck, as {file stem: (frequency, A^2/Hz or V^2/Hz)}."""
    spectra = {}
    for stem in files:
        frequency, density = read_spectrum(Path(folder) / f"{stem}.txt")
        spectra[stem] = (frequency, density ** 2)
    return spectra


_operating_points = {}
OPERATING_STEPS_PER_CYCLE = 50


def operating_key(corner, band, vdiff):
    return corner, int(band), round(float(vdiff), 9)


def ring_operating_point(corner, band, vdiff, folder):
    """Mean IRING voltage and ring current of the running ring over the quiet cycles before the first kick.

    ring_isf leaves them from its own run. Otherwise the kick deck runs without charge at
    OPERATING_STEPS_PER_CYCLE.
    """
    key = operating_key(corner, band, vdiff)
    if key not in _operating_points:
        period = 1 / ring_frequency(corner, band, vdiff, folder)
        run_folder = Path(folder) / "ring" / f"operating_band{band:02d}_{vdiff * 1e3:+09.4f}mv"
        run_deck("ring_kicks.sp", corner, run_folder, "operating", band=int(band), vdiff=float(vdiff), period=period,
                 kicks=1, spacing=KICK_SPACING_CYCLES, warmup=WARM_UP_CYCLES, points=OPERATING_STEPS_PER_CYCLE, charge=0.0)
        axis, waves = measure.read_wrdata(run_folder / "kicks.txt", 6)
        quiet = ((WARM_UP_CYCLES - 6) * period, WARM_UP_CYCLES * period)
        _operating_points[key] = (quiet_mean(axis, waves[3], quiet), quiet_mean(axis, waves[4], quiet))
    volts, amps = _operating_points[key]
    if not (0 < volts < corner_vdd(corner) and amps > 0):
        raise spice.SimulationError(f"ring operating point {volts:.4f} V, {amps * 1e6:.2f} uA is not plausible")
    return volts, amps


V2I_STEP = 0.05


def current_gain(high_hz, low_hz, high_amps, low_amps):
    """K_I in Hz/A between two operating points, or SimulationError unless the current and frequency rise together."""
    if not high_amps - low_amps > 0:
        raise spice.SimulationError(f"IRING goes from {low_amps * 1e6:.3f} to {high_amps * 1e6:.3f} uA as the control rises")
    gain = (high_hz - low_hz) / (high_amps - low_amps)
    if not gain > 0:
        raise spice.SimulationError(f"K_I is {gain:.4g} Hz/A, not positive")
    return gain


def v2i_noise(corner, vdiff, folder, band, controls=None):
    """Current noise of the bias and V2I into the ring, and the ring's current gain K_I.

    IRING is held at the running ring's mean voltage by a 0 V source, whose current is the
    noise. K_I is the ring's frequency change over the V2I's current change between the
    (upper, lower) controls, vdiff +- 50 mV unless given.
    """
    upper, lower = controls if controls is not None else (vdiff + V2I_STEP, vdiff - V2I_STEP)
    if not upper - lower > 0.01:
        raise ValueError(f"controls {upper:.4f} and {lower:.4f} V are not 10 mV apart in the right order")
    iring, ring_current = ring_operating_point(corner, band, vdiff, folder)
    run_folder = Path(folder) / "noise" / "v2i"
    log = run_deck("v2i_noise.sp", corner, run_folder, "v2i_noise", vdiff=float(vdiff), upper=float(upper),
                   lower=float(lower), iring=float(iring))
    current, upper_amps, lower_amps = required(spice.values(log), ["v2i_a", "v2i_upper_a", "v2i_lower_a"], "v2i noise")
    frequency, psd = read_noise(run_folder, ["v2i"])["v2i"]
    transconductance = (upper_amps - lower_amps) / (upper - lower)
    if not (current > 0 and transconductance > 0):
        raise spice.SimulationError(f"the V2I gives {current * 1e6:.2f} uA and {transconductance * 1e6:.2f} uA/V into IRING")
    gain_hz_per_amp = current_gain(ring_frequency(corner, band, upper, folder), ring_frequency(corner, band, lower, folder),
                                   upper_amps, lower_amps)
    at_megahertz = float(np.interp(6.0, np.log10(frequency), psd))
    white, flicker = white_and_flicker(frequency, psd)
    return {"frequency_hz": frequency, "psd_a2_per_hz": psd, "white_a2_per_hz": white, "flicker_a2": flicker,
            "gain_hz_per_amp": gain_hz_per_amp, "transconductance_a_per_v": transconductance, "current_a": current,
            "iring_v": iring, "ring_current_a": ring_current, "relative_at_1mhz_per_hz": at_megahertz / ring_current ** 2}


def reference_noise(corner, vdiff, folder, band):
    """Noise of the ring current at IRING (A^2/Hz) from the ring reference's switched capacitors alone.

    The V2I noise deck runs once with the averaged view's resistors noisy and once without, with
    IRING held as v2i_noise holds it, and the difference is theirs. A difference below zero by
    more than REFERENCE_NOISE_TOLERANCE of the total fails. The second run can't be v2i_noise's
    own: its operating point, solved after the controls' steps, differed by 4e-7 of the noise at
    ff with doubled wire loads, more than the reference gives at 60 to 100 MHz.
    """
    iring, _ = ring_operating_point(corner, band, vdiff, folder)
    spectra = []
    for refnoise in (1, 0):
        run_folder = Path(folder) / "noise" / f"reference{refnoise}"
        run_deck("v2i_noise.sp", corner, run_folder, "v2i_noise", vdiff=float(vdiff), upper=float(vdiff + V2I_STEP),
                 lower=float(vdiff - V2I_STEP), iring=float(iring), refnoise=refnoise)
        spectra.append(read_noise(run_folder, ["v2i"])["v2i"])
    return reference_spectrum(spectra[0], spectra[1])


REFERENCE_NOISE_TOLERANCE = 1e-6


def reference_spectrum(with_reference, without):
    """{"frequency_hz", "psd_a2_per_hz"}: the first (frequency, PSD) spectrum less the second."""
    frequency, total = (np.asarray(part, dtype=float) for part in with_reference)
    other, rest = (np.asarray(part, dtype=float) for part in without)
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-9):
        raise ValueError("the two noise runs have different frequencies")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(rest))):
        raise ValueError("a noise spectrum is not finite")
    difference = total - rest
    if np.any(difference < -REFERENCE_NOISE_TOLERANCE * total):
        raise ValueError("the spectrum with the reference's noise lies below the one without")
    return {"frequency_hz": frequency, "psd_a2_per_hz": np.maximum(difference, 0.0)}


# The ring current's ripple at f_REF, from the switched reference over its last REF cycles
RIPPLE_CYCLES = 20
REFERENCE_HZ = 250e6


# The ripple run takes steps of up to 10 ps, where the reference bench's switched run keeps to 5 ps.
# The ripple and the mean current moved by less than 0.02% at tt, ss and ff, in two thirds of the
# time. At 20 ps it stopped on its step at ff once the V2I had changed, so a run that stops is
# repeated with the reference bench's step.
RIPPLE_MAX_STEP = 10e-12
TRAN_LINE = re.compile(r"(?m)^(tran \S+ \S+ \S+ )\S+$")


def with_max_step(deck, step):
    """A deck's text with the largest step of its one tran line set to step in s, or ValueError."""
    if not (isinstance(step, float) and math.isfinite(step) and step > 0):
        raise ValueError(f"largest step {step!r} is not a positive number")
    changed, count = TRAN_LINE.subn(lambda match: f"{match.group(1)}{step:.4e}", deck)
    if count != 1:
        raise ValueError(f"the deck has {count} tran lines with a largest step, one expected")
    return changed


def reference_ripple(corner, folder):
    """{"ripple_a": amplitude of the ring current at f_REF, "ring_current_a": its mean}, from the
    switched reference started at the averaged view's operating point, as the reference bench runs it."""
    run_folder = Path(folder) / "ripple"
    log = spice.run(osc.settle_deck(corner, final=True), run_folder, "final", minutes=5)
    found = spice.values(log)
    names = [*osc.TOP_NODES, *osc.REFERENCE_NODES]
    start = dict(zip(names, required(found, [f"node_{name}" for name in names], "ripple start")))
    deck = osc.settle_deck(corner, start=start)
    deck = deck.replace("echo switched_a = $&switched_a", "echo switched_a = $&switched_a\nwrdata ripple.txt i(viring)")
    waves = run_folder / "ripple.txt"
    waves.unlink(missing_ok=True)
    try:
        spice.run(with_max_step(deck, RIPPLE_MAX_STEP), run_folder, "switched", minutes=5)
    except spice.SimulationError:
        waves.unlink(missing_ok=True)
        spice.run(deck, run_folder, "switched_settle_step", minutes=5)
    time_axis, (current,) = measure.read_wrdata(waves, 1)
    return ripple_figures(time_axis, current, REFERENCE_HZ, RIPPLE_CYCLES)


def ripple_figures(time_axis, current, frequency, cycles):
    """Amplitude at frequency and mean of a current over its last whole cycles, on a uniform grid."""
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_axis.size != current.size or time_axis.size < 2 or not np.all(np.isfinite(current)):
        raise ValueError("the ripple trace is not a finite current over time")
    start = time_axis[-1] - cycles / frequency
    if start < time_axis[0]:
        raise ValueError(f"the trace is shorter than {cycles} cycles")
    grid = start + np.arange(cycles * 64) / (64 * frequency)
    samples = np.interp(grid, time_axis, current)
    amplitude = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))
    return {"ripple_a": float(amplitude), "ring_current_a": float(abs(np.mean(samples)))}


def pump_noise(corner, code, folder, vdiff=0.0):
    """Noise of the pump's differential output current (i(OUTP) - i(OUTN)) / 2, outputs held.

    'both' has UP and DN on, as in the reset overlap of a locked loop, and 'up' has UP alone.
    """
    icp_levels(code)
    run_folder = Path(folder) / "noise" / f"pump_code{code}"
    run_deck("cp_noise.sp", corner, run_folder, "pump_noise", code=code, vdiff=float(vdiff))
    spectra = read_noise(run_folder, ["pump_both", "pump_up"])
    frequency, both = spectra["pump_both"]
    _, up = spectra["pump_up"]
    white, flicker = white_and_flicker(frequency, both)
    return {"frequency_hz": frequency, "psd_a2_per_hz": both, "up_psd_a2_per_hz": up, "white_a2_per_hz": white,
            "flicker_a2": flicker}


# Edge jitter of the PFD and the divider

EDGE_SPAN = (1e4, 1e12)


def integrated(frequency, psd):
    """Integral of a PSD over its frequency points, taken as a power law between neighbours."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size != psd.size or frequency.size < 2:
        raise ValueError(f"{frequency.size} frequencies for {psd.size} densities, at least 2 needed")
    if not (np.all(frequency > 0) and np.all(np.diff(frequency) > 0) and np.all(psd > 0) and np.all(np.isfinite(psd))):
        raise ValueError("frequencies must rise and densities be positive and finite")
    ratio = frequency[1:] / frequency[:-1]
    power = np.log(psd[1:] / psd[:-1]) / np.log(ratio)
    plain = np.abs(power + 1) < 1e-9
    exponent = np.where(plain, 1.0, power + 1)
    segments = np.where(plain, psd[:-1] * frequency[:-1] * np.log(ratio),
                        psd[:-1] * frequency[:-1] * (ratio ** exponent - 1) / exponent)
    return float(np.sum(segments))


def edge_sigma(frequency, voltage_psd, slope):
    """Rms edge jitter in s: the node's rms noise voltage over the edge's slope in V/s."""
    if not (math.isfinite(slope) and slope != 0):
        raise ValueError(f"edge slope must be a non-zero number, got {slope}")
    return math.sqrt(integrated(frequency, voltage_psd)) / abs(slope)


# each edge: the source that holds its last stage's input, and the output
EDGE_STAGES = {"up": ("vforceup", "up"), "dn": ("vforcedn", "dn"), "div": ("vforcediv", "div")}


def crossing_slope(axis, wave, level, window=2e-12):
    """Slope in V/s of a wave's first rising crossing of level, a line fitted over +-window."""
    edges = measure.crossings(axis, wave, level, "rise")
    if edges.size == 0:
        raise ValueError(f"the wave never rises through {level} V")
    near = np.abs(np.asarray(axis) - edges[0]) <= window
    if near.sum() < 3:
        raise ValueError(f"{near.sum()} samples within {window:.3g} s of the edge, at least 3 needed")
    return float(np.polyfit(np.asarray(axis)[near] - edges[0], np.asarray(wave)[near], 1)[0])


def edge_slopes(corner, folder):
    """Rising slopes of UP, DN and DIV in V/s at VDD/2, from one REF edge and one prescaler edge."""
    vdd = corner_vdd(corner)
    names = list(EDGE_STAGES)
    run_folder = Path(folder) / "noise" / "edges"
    run_deck("edge_slopes.sp", corner, run_folder, "edges")
    axis, waves = measure.read_wrdata(run_folder / "edges.txt", len(names))
    return {name: crossing_slope(axis, wave, vdd / 2) for name, wave in zip(names, waves)}


def edge_jitter(corner, folder):
    """Rms edge jitter of the PFD (UP and DN together) and of the divider's DIV, in s.

    Each last stage is held at its switching point, its output noise voltage is integrated
    over EDGE_SPAN (10 kHz to 1 THz, well past the output node's own pole), and divided by
    the rising edge's slope at VDD/2 from a transient. Only the last stage is counted.
    """
    vdd = corner_vdd(corner)
    run_folder = Path(folder) / "noise" / "edge_noise"
    log = run_deck("edge_noise.sp", corner, run_folder, "edge_noise")
    levels = required(spice.values(log), [f"{name}_level_v" for name in EDGE_STAGES], "edge noise")
    off = [name for name, level in zip(EDGE_STAGES, levels) if abs(level - vdd / 2) > 0.02 * vdd]
    if off:
        raise spice.SimulationError(f"{', '.join(off)} not held at its switching point: {levels} V")
    spectra = read_noise(run_folder, [f"edge_{name}" for name in EDGE_STAGES])
    slopes = edge_slopes(corner, folder)
    sigma = {name: edge_sigma(*spectra[f"edge_{name}"], slopes[name]) for name in EDGE_STAGES}
    volts = {name: math.sqrt(integrated(*spectra[f"edge_{name}"])) for name in EDGE_STAGES}
    return {"pfd_s": math.hypot(sigma["up"], sigma["dn"]), "divider_s": sigma["div"], "sigma_s": sigma,
            "noise_v": volts, "slope_v_per_s": slopes, "bandwidth_hz": EDGE_SPAN}


def summary(corner, folder, divide=calibration.NOMINAL_DIVIDE, code=32):
    """Every block measurement at one corner, in order, with the minutes each took. Returns {name: (result, minutes)}."""
    results = {}

    def timed(name, function, *arguments):
        began = time.monotonic()
        results[name] = (function(*arguments), (time.monotonic() - began) / 60)
        return results[name][0]

    timed("filter", filter_values, corner, folder)
    steps = timed("ladder", ladder, corner, folder)
    band, _ = timed("search", search, corner, divide, folder)
    timed("kvco", kvco, corner, band, steps["volts"], folder)
    timed("slope", charge_slope, corner, code, 0.0, folder)
    timed("isf", ring_isf, corner, band, 0.0, folder)
    timed("v2i", v2i_noise, corner, 0.0, folder, band)
    timed("pump", pump_noise, corner, code, folder)
    timed("edges", edge_jitter, corner, folder)
    return results


def figures(results):
    """The scalar figures of a summary, in SI units, by name."""
    found = {}
    resistor, c1, c2 = results["filter"][0]["p"]
    found.update(filter_r_ohm=resistor, filter_c1_f=c1, filter_c2_f=c2)
    ladder_result = results["ladder"][0]
    found.update({f"ladder_step{step}_v": volts for step, volts in ladder_result["volts"].items()})
    found.update(ladder_ohms=ladder_result["ohms"], ladder_single_ohms=ladder_result["single_ohms"])
    found.update(band=results["search"][0][0], search_count=results["search"][0][1], kvco_hz_per_v=results["kvco"][0])
    slope = results["slope"][0]
    found.update(pump_slope_a=slope["slope_amps"], pump_dc_a=slope["dc_amps"], pump_slope_over_dc=slope["slope_amps"] / slope["dc_amps"],
                 overlap_s=slope["overlap_s"], charge_at_zero_c=slope["charge_at_zero"])
    isf = results["isf"][0]
    found.update(ring_hz=isf["frequency_hz"], ring_power_w=isf["ring_power_w"], ring_supply_power_w=isf["supply_power_w"],
                 isf_peak_rad_per_c=float(np.max(isf["isf_rad_per_c"])), isf_mean_rad_per_c=float(np.mean(isf["isf_rad_per_c"])),
                 isf_edge_estimate_rad_per_c=isf["edge_estimate_rad_per_c"],
                 ring_white_mean_a2_per_hz=float(np.mean(isf["white_a2_per_hz"])),
                 ring_flicker_mean_a2=float(np.mean(isf["flicker_a2"])))
    v2i = results["v2i"][0]
    found.update(v2i_white_a2_per_hz=v2i["white_a2_per_hz"], v2i_flicker_a2=v2i["flicker_a2"], ring_gain_hz_per_a=v2i["gain_hz_per_amp"],
                 v2i_gm_a_per_v=v2i["transconductance_a_per_v"], v2i_relative_1mhz_per_hz=v2i["relative_at_1mhz_per_hz"])
    pump = results["pump"][0]
    found.update(pump_white_a2_per_hz=pump["white_a2_per_hz"], pump_flicker_a2=pump["flicker_a2"])
    edges = results["edges"][0]
    found.update(pfd_jitter_s=edges["pfd_s"], divider_jitter_s=edges["divider_s"])
    found.update({f"minutes_{name}": minutes for name, (_, minutes) in results.items()})
    return found


def main():
    parser = argparse.ArgumentParser(description="Block measurements for the phase-domain model at one corner.")
    parser.add_argument("--corner", default=spice.corner_from_environment() or "tt", choices=sorted(spice.corners()))
    parser.add_argument("--out", help="run folder (default build/run/blocks/CORNER)")
    parser.add_argument("--slope", type=int, metavar="CODE", help="only the pump's slope runs at this code, "
                        "with the figures that the model bench prints for them")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(arguments.out or spice.ROOT / "build" / "run" / "blocks" / corner)
    try:
        if arguments.slope is not None:
            from bench.loop import slope_figures
            found = slope_figures(charge_slope(corner, arguments.slope, 0.0, folder))
        else:
            found = figures(summary(corner, folder))
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"blocks: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
