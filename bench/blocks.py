"""Block measurements that feed the phase-domain model, each an ngspice run at one corner."""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import osc  # noqa: E402
from bench import measure, spice  # noqa: E402
from model import calibration  # noqa: E402

SOLVER_OPTIONS = spice.SOLVER_OPTIONS
SLOPE_DECK = spice.ROOT / "bench" / "cp_slope.sp"
SLOPE_PARAMETERS = ".param offset=20e-12 vdiff=0 code=16"
SLOPE_OFFSETS = (-100e-12, -20e-12, 20e-12, 100e-12)
LADDER_PROBE_AMPS = 1e-6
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


def icp_levels(code):
    if not (isinstance(code, int) and 1 <= code <= 31):
        raise ValueError(f"ICP code must be an integer from 1 to 31, got {code!r}")
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5))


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

LADDER_DECK = """* Dahtex hold ladder at STEP {step}
{header}{netlist}{options}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vhold hold 0 {{vdd}}
vstep0 step0 0 {step0}
vstep1 step1 0 {step1}
xbias en 0 ibcp pfloor pceil nceil vdd 0 dahtex_bias
xcp up upb dn dnb outp outn {icp} hold step0 step1 ibcp vdd 0 dahtex_cp
xlpf outp outn vdd 0 dahtex_lpf
iprobep 0 outp 0
iproben 0 outn 0
.control
op
let held = v(outp) - v(outn)
let positive = v(outp)
echo ladder_v = $&held
set held = "$&held"
set positive = "$&positive"
alter iprobep dc = {probe}
alter iproben dc = -{probe}
op
let differential = (v(outp) - v(outn) - $held) / {probe} / 2
echo ladder_ohms = $&differential
alter iproben dc = 0
op
let single = (v(outp) - $positive) / {probe}
echo ladder_single_ohms = $&single
.endc
.end
"""


def ladder(corner, folder):
    """Held control at STEP 0, 1 and 2 in V, and the ladder's source resistance a side in ohms.

    ohms is half the differential resistance between OUTP and OUTN, which is what each side's
    filter sees while the control moves differentially. single_ohms is OUTP's own resistance
    with OUTN left on its tap. Both are the largest of the three steps, which settles slowest.
    """
    volts, ohms, single = {}, {}, {}
    for step in STEPS:
        deck = LADDER_DECK.format(step=step, header=spice.header(corner), netlist=spice.netlist(["bias", "cp", "lpf"]),
                                  options=SOLVER_OPTIONS, step0="{vdd}" if step == 1 else "0",
                                  step1="{vdd}" if step == 2 else "0", icp=icp_levels(16), probe=LADDER_PROBE_AMPS)
        name = f"ladder{step}"
        log = spice.run(deck, Path(folder) / "ladder" / name, name, minutes=5)
        volts[step], ohms[step], single[step] = required(
            spice.values(log), ["ladder_v", "ladder_ohms", "ladder_single_ohms"], name)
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

FILTER_DECK = """* Dahtex loop filter values
{header}{netlist}
vdd vdd 0 {{vdd}}
xlpf p n vdd 0 dahtex_lpf
rloadp p 0 1k
rloadn n 0 1k
.control
op
{prints}
.endc
.end
"""

FILTER_INSTANCES = {"resistor": ("r", "r1", "resistance"), "c1": ("c", "c1", "capacitance"),
                    "c2": ("c", "c2", "capacitance")}


def filter_values(corner, folder):
    """(R, C1, C2) of each side in ohm and F, as ngspice holds them after the corner's scaling."""
    prints = []
    for side in "pn":
        for name, (kind, instance, quantity) in FILTER_INSTANCES.items():
            prints += [f"let {name}_{side} = @{kind}.xlpf.{instance}{side}[{quantity}]", f"echo {name}_{side} = $&{name}_{side}"]
    deck = FILTER_DECK.format(header=spice.header(corner), netlist=spice.netlist(["lpf"]), prints="\n".join(prints))
    log = spice.run(deck, Path(folder) / "filter", "filter", minutes=2)
    found = spice.values(log)
    sides = {}
    for side in "pn":
        values = required(found, [f"{name}_{side}" for name in FILTER_INSTANCES], "filter")
        if not all(value > 0 for value in values):
            raise spice.SimulationError(f"filter side {side}: values {values} must be positive")
        sides[side] = tuple(values)
    return sides


# Pump charge slope

def slope_deck(text, offset, vdiff, code):
    """cp_slope.sp with its parameter line set, or ValueError when the deck lacks that line."""
    lines = text.split("\n")
    if len(lines) < 2 or lines[1].strip() != SLOPE_PARAMETERS:
        raise ValueError(f"the slope deck's second line must be {SLOPE_PARAMETERS!r}, found {lines[1] if len(lines) > 1 else ''!r}")
    icp_levels(code)
    lines[1] = f".param offset={offset:.6e} vdiff={vdiff:.6f} code={code}"
    return "\n".join(lines)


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


PUMP_DECK = """* Dahtex pump current
{header}{netlist}{options}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 {{{up}*vdd}}
vupb upb 0 {{{upb}*vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
voutp outp 0 {positive:.4f}
voutn outn 0 {negative:.4f}
xbias en 0 ibcp pfloor pceil nceil vdd 0 dahtex_bias
xcp up upb dn dnb outp outn {icp} 0 0 0 ibcp vdd 0 dahtex_cp
.control
op
print (i(voutp)-i(voutn))/2
.endc
.end
"""


def pump_current(corner, code, vdiff, folder):
    """Differential current of one source pair with UP held, less the idle current, in A."""
    vdd = spice.corners()[corner]["vdd"]
    icp = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5))
    results = []
    for up in (1, 0):
        text = PUMP_DECK.format(header=spice.header(corner), netlist=spice.netlist(["bias", "cp"]), options=SOLVER_OPTIONS, up=up, upb=1 - up,
                                positive=vdd / 2 + vdiff / 2, negative=vdd / 2 - vdiff / 2, icp=icp)
        log = spice.run(text, folder / "pump", f"pump_up{up}_code{code}", minutes=5)
        found = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("(i(voutp)-i(voutn))/2")]
        if len(found) != 1:
            raise spice.SimulationError(f"pump current at code {code}: no result in the log")
        results.append(float(found[0]))
    current = results[0] - results[1]
    if current <= 0:
        raise spice.SimulationError(f"pump current at code {code} is {current * 1e6:.2f} uA: UP must charge OUTP")
    return current


def charge_slope(corner, code, vdiff, folder):
    """The pump's charge slope against the REF to DIV offset, its DC current and its overlap."""
    try:
        text = SLOPE_DECK.read_text()
    except OSError as error:
        raise ValueError(f"{SLOPE_DECK}: cannot read ({error})") from None
    base = Path(folder) / "slope"
    charges, overlaps = [], []
    for offset in SLOPE_OFFSETS:
        name = f"slope_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:03.0f}ps"
        deck = spice.deck_with_setup(slope_deck(text, offset, vdiff, code), corner)
        log = spice.run(deck, base / name, name, minutes=10)
        charge, overlap = required(spice.values(log), ["charge_fc", "overlap_ps"], name)
        charges.append(charge * 1e-15)
        overlaps.append(overlap * 1e-12)
    slope, at_zero = charge_fit(SLOPE_OFFSETS, charges)
    if not slope > 0:
        raise spice.SimulationError(f"charge slope {slope * 1e6:.2f} uA: a later DIV edge must add charge")
    dc = pump_current(corner, code, vdiff, base)
    small = [overlap for offset, overlap in zip(SLOPE_OFFSETS, overlaps) if abs(offset) < 50e-12]
    return {"slope_amps": slope, "dc_amps": dc, "overlap_s": float(np.mean(small)), "charge_at_zero": at_zero,
            "charges_c": dict(zip(SLOPE_OFFSETS, charges)), "overlaps_s": dict(zip(SLOPE_OFFSETS, overlaps))}


# Ring impulse sensitivity

# each node, its net, and the node at the input of the stage that drives it
RING_NODES = {"RINGOUT": ("ringout", "R3"), "R2": ("xring.r2", "RINGOUT"), "R3": ("xring.r3", "R2")}
KICKS_PER_NODE = 14
# A 7 fC kick on the scaled ring made RINGOUT cross its mid level once more at tt and the fit
# saw a whole period's shift, so the kicks stay at 2 fC, well inside the linear range.
KICK_COULOMBS = 2e-15
KICK_EDGES = (1e-12, 2e-12, 1e-12)
KICK_SPACING_CYCLES = 5
WARM_UP_CYCLES = 20
STEPS_PER_CYCLE = 200
SETTLE_EDGES = 2
FIT_EDGES = 3
NOISE_POINTS = 24
NOISE_SPAN = (1e4, 1e8)
NOISE_PER_DECADE = 5


def kick_shifts(edges, kick_times, settle=SETTLE_EDGES, span=FIT_EDGES):
    """Shift of the edge train at each kick, with the local period and the undisturbed edge before it.

    For each kick the `span` edges before it and the `span` edges after it, less the first
    `settle` ones, are fitted with one quadratic in the edge index plus a step at the kick.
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
        first_after = int(np.searchsorted(edges, kick))
        before = np.arange(first_after - span, first_after)
        after = np.arange(first_after + settle, first_after + settle + span)
        if before[0] <= used_until or after[-1] >= edges.size:
            raise ValueError(f"kick {number} at {kick:.6g} s has too few settled edges around it")
        following = kick_times[number + 1] if number + 1 < kick_times.size else math.inf
        if edges[after[-1]] >= following:
            raise ValueError(f"kick {number + 1} comes before kick {number} has settled")
        used_until = after[-1] - span
        index = np.concatenate([before, after]) - first_after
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
    for index in range(KICKS_PER_NODE * len(RING_NODES)):
        node = list(RING_NODES)[index % len(RING_NODES)]
        fraction = (index // len(RING_NODES) + 0.5) / KICKS_PER_NODE
        kicks.append((node, (WARM_UP_CYCLES + KICK_SPACING_CYCLES * index + fraction) * period))
    return kicks


def kick_source(node, times):
    rise, flat, fall = KICK_EDGES
    peak = KICK_COULOMBS / (flat + (rise + fall) / 2)
    points = ["0 0"]
    for centre in times:
        start = centre - flat / 2 - rise
        points += [f"{start:.6e} 0", f"{start + rise:.6e} {peak:.6e}", f"{start + rise + flat:.6e} {peak:.6e}",
                   f"{start + rise + flat + fall:.6e} 0"]
    return f"ikick_{node.lower()} 0 {RING_NODES[node][0]} pwl({' '.join(points)})"


def ring_circuit(corner, band, vdiff):
    """The oscillator bench's circuit with a 0 V source in IRING, at fixed band levels."""
    vdd = corner_vdd(corner)
    levels = "\n".join(f"vband{bit} BAND{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(6))
    body = osc.CIRCUIT.format(half=vdiff / 2, band_sources=levels, kick=0.4)
    if body.count("xring IRING ") != 1:
        raise ValueError("the oscillator circuit has no single 'xring IRING' instance to sense")
    return body.replace("xring IRING ", "xring IRINGSENSE ") + "vsense IRING IRINGSENSE 0\n"


def ring_transient(corner, band, vdiff, folder):
    """Run the kicked ring once. Returns (time axis, {name: wave}, kicks)."""
    period = 1 / ring_frequency(corner, band, vdiff, folder)
    kicks = kick_schedule(period)
    sources = [kick_source(node, [centre for name, centre in kicks if name == node]) for node in RING_NODES]
    step = period / STEPS_PER_CYCLE
    stop = kicks[-1][1] + (KICK_SPACING_CYCLES + 1) * period
    names = ["RINGOUT", "R2", "R3", "iring", "ring_current", "supply_current"]
    vectors = "v(ringout) v(xring.r2) v(xring.r3) v(iring) i(vsense) i(vring)"
    deck = (f"* Dahtex ring kicks\n{spice.header(corner)}{spice.netlist(['bias', 'v2i', 'ring', 'outbuf'])}"
            f"{ring_circuit(corner, band, vdiff)}" + "\n".join(sources) +
            f"\n.tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
            f".control\nset wr_singlescale\nrun\nwrdata kicks.txt {vectors}\n.endc\n.end\n")
    run_folder = Path(folder) / "isf" / f"band{band:02d}"
    spice.run(deck, run_folder, "kicks", minutes=15)
    axis, waves = measure.read_wrdata(run_folder / "kicks.txt", len(names))
    return axis, dict(zip(names, waves)), kicks


STAGE_NOISE_DECK = """* Dahtex ring stage noise at points of the cycle
{header}{netlist}
vdd vdd 0 {{vdd}}
{bands}
vin in 0 dc 0 ac 1
vout out 0 dc 0
viring iring 0 dc 0
xstage in out iring BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 vdd 0 dahtex_ring_stage
hsense sense 0 vout 1
.control
{runs}
.endc
.end
"""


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


def stage_noise(corner, band, points, folder):
    """Output noise current density (A^2/Hz) of one ring stage held at each (input, output, IRING) point."""
    vdd = corner_vdd(corner)
    levels = "\n".join(f"vband{bit} BAND{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(6))
    runs = []
    for index, (vin, vout, viring) in enumerate(points):
        runs += [f"alter vin dc = {vin:.6f}", f"alter vout dc = {vout:.6f}", f"alter viring dc = {viring:.6f}",
                 f"noise v(sense) vin {noise_sweep()}", "setplot previous", f"wrdata point{index}.txt onoise_spectrum",
                 "destroy all"]
    deck = STAGE_NOISE_DECK.format(header=spice.header(corner), netlist=spice.netlist(["ring"]), bands=levels,
                                   runs="\n".join(runs))
    run_folder = Path(folder)
    spice.run(deck, run_folder, "stage_noise", minutes=5)
    spectra = [read_spectrum(run_folder / f"point{index}.txt") for index in range(len(points))]
    frequency = spectra[0][0]
    if any(spectrum[0].size != frequency.size or not np.allclose(spectrum[0], frequency) for spectrum in spectra):
        raise ValueError("the stage noise points have different frequency grids")
    return frequency, np.array([spectrum[1] ** 2 for spectrum in spectra])


def rising_edges(axis, wave, window):
    start, stop = window
    inside = (axis >= start) & (axis <= stop)
    level = (wave[inside].max() + wave[inside].min()) / 2
    return measure.crossings(axis, wave, level, "rise"), level


def ring_isf(corner, band, vdiff, folder):
    """The ring's ISF on each node from charge kicks, each stage's noise over the cycle, its power and frequency.

    isf_rad_per_c, white_a2_per_hz and flicker_a2 hold one row a node (RINGOUT, R2, R3) at
    NOISE_POINTS even phases after that node's rising edge, the ISF interpolated from the kicks.
    edge_estimate_rad_per_c is the ISF expected at the steepest edge when the whole ring
    current charges the node there, a check of scale.
    """
    axis, waves, kicks = ring_transient(corner, band, vdiff, folder)
    vdd = corner_vdd(corner)
    period = 1 / ring_frequency(corner, band, vdiff, folder)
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
        lag = np.mod(own[-2] - quiet_reference[-2], undisturbed)
        chosen = np.array([index for index, (name, _) in enumerate(kicks) if name == node])
        phases, isf = isf_from_shifts(kick_times[chosen], shifts[chosen], periods[chosen], previous[chosen] + lag,
                                      KICK_COULOMBS)
        order = np.argsort(phases)
        grid = 2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
        nodes[node] = {"kick_phase_rad": phases[order], "kick_isf_rad_per_c": isf[order], "level_v": level,
                       "phase_rad": grid, "isf_rad_per_c": on_cycle(phases, isf, grid)}

        # bias points over the node's last quiet cycle
        sample = own[-2] + undisturbed * np.arange(NOISE_POINTS) / NOISE_POINTS
        points[node] = [(np.interp(t, axis, waves[driver]), np.interp(t, axis, waves[node]),
                         np.interp(t, axis, waves["iring"])) for t in sample]

    for node in RING_NODES:
        frequency, psd = stage_noise(corner, band, points[node], Path(folder) / "isf" / f"noise_{node.lower()}")
        parts = [white_and_flicker(frequency, row) for row in psd]
        nodes[node].update(noise_hz=frequency, noise_a2_per_hz=psd, white_a2_per_hz=np.array([part[0] for part in parts]),
                           flicker_a2=np.array([part[1] for part in parts]))

    window = (axis >= quiet[0]) & (axis <= quiet[1])
    ring_current = float(np.trapezoid(waves["ring_current"][window], axis[window]) / np.ptp(axis[window]))
    supply_current = -float(np.trapezoid(waves["supply_current"][window], axis[window]) / np.ptp(axis[window]))
    rows = {key: np.array([nodes[node][key] for node in RING_NODES]) for key in ("isf_rad_per_c", "white_a2_per_hz", "flicker_a2")}
    return {"frequency_hz": 1 / undisturbed, "ring_current_a": ring_current, "ring_power_w": ring_current * vdd,
            "supply_power_w": supply_current * vdd, "kick_c": KICK_COULOMBS, "kicks": len(kicks),
            "edge_estimate_rad_per_c": 2 * np.pi / undisturbed / ring_current, "nodes": nodes, **rows}


# Noise into the ring and at the pump

def read_noise(folder, files):
    """Spectra written by wrdata in a noise deck, as {file stem: (frequency, A^2/Hz or V^2/Hz)}."""
    spectra = {}
    for stem in files:
        frequency, density = read_spectrum(Path(folder) / f"{stem}.txt")
        spectra[stem] = (frequency, density ** 2)
    return spectra


def noise_run(corner, blocks_used, body, control, folder, name):
    deck = (f"* Dahtex {name.replace('_', ' ')}\n{spice.header(corner)}{spice.netlist(blocks_used)}{body}\n"
            f".control\n{control}\n.endc\n.end\n")
    return spice.run(deck, folder, name, minutes=5)


def noise_to_file(output, source, stem, sweep=None):
    return f"noise {output} {source} {sweep or noise_sweep()}\nsetplot previous\nwrdata {stem}.txt onoise_spectrum\ndestroy all"


_operating_points = {}


def ring_operating_point(corner, band, vdiff, folder):
    """Mean IRING voltage and ring current of the running ring, from a short transient."""
    key = (corner, int(band), round(float(vdiff), 9))
    if key not in _operating_points:
        period = 1 / ring_frequency(corner, band, vdiff, folder)
        start, stop = 20 * period, 30 * period
        deck = (f"* Dahtex ring operating point\n{spice.header(corner)}{spice.netlist(['bias', 'v2i', 'ring', 'outbuf'])}"
                f"{ring_circuit(corner, band, vdiff)}.tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e}\n"
                f".control\nrun\nmeas tran iring_v avg v(iring) from={start:.4e} to={stop:.4e}\n"
                f"meas tran iring_a avg i(vsense) from={start:.4e} to={stop:.4e}\n.endc\n.end\n")
        run_folder = Path(folder) / "ring" / f"operating_band{band:02d}_{vdiff * 1e3:+09.4f}mv"
        log = spice.run(deck, run_folder, "operating", minutes=5)
        volts, amps = required(spice.values(log), ["iring_v", "iring_a"], "ring operating point")
        if not (0 < volts < corner_vdd(corner) and amps > 0):
            raise spice.SimulationError(f"ring operating point {volts:.4f} V, {amps * 1e6:.2f} uA is not plausible")
        _operating_points[key] = (volts, amps)
    return _operating_points[key]


V2I_NOISE = """vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vcp vcp 0 dc {positive:.6f} ac 1
vcn vcn 0 dc {negative:.6f}
viring iring 0 dc {iring:.6f}
hsense sense 0 viring 1
xbias en 0 ibcp pfloor pceil nceil vdd 0 dahtex_bias
xv2i vcp vcn iring pfloor pceil nceil vdd 0 dahtex_v2i
Npump ibcp ibcp 0 0 nmos_lvt l=20n nfin=2
Cw_ibcp ibcp 0 {{cwire}}
Cw_pfloor pfloor 0 {{cwire}}
Cw_pceil pceil 0 {{cwire}}
Cw_nceil nceil 0 {{cwire}}
Cw_iring iring 0 {{cwire}}
{options}"""

V2I_STEP = 0.05


def current_gain(high_hz, low_hz, high_amps, low_amps):
    """K_I in Hz/A between two operating points, or SimulationError unless the current and frequency rise together."""
    if not high_amps - low_amps > 0:
        raise spice.SimulationError(f"IRING goes from {low_amps * 1e6:.3f} to {high_amps * 1e6:.3f} uA as the control rises")
    gain = (high_hz - low_hz) / (high_amps - low_amps)
    if not gain > 0:
        raise spice.SimulationError(f"K_I is {gain:.4g} Hz/A, not positive")
    return gain


def v2i_noise(corner, vdiff, folder, band):
    """Current noise of the bias and V2I into the ring, and the ring's current gain K_I.

    IRING is held at the running ring's mean voltage by a 0 V source, whose current is the
    noise. K_I is the ring's frequency change over the V2I's current change for vdiff +- 50 mV.
    """
    vdd = corner_vdd(corner)
    iring, ring_current = ring_operating_point(corner, band, vdiff, folder)
    body = V2I_NOISE.format(positive=vdd / 2 + vdiff / 2, negative=vdd / 2 - vdiff / 2, iring=iring, options=SOLVER_OPTIONS)
    control = ["op", "let current = i(viring)", "echo v2i_a = $&current"]
    for name, offset in (("upper", V2I_STEP), ("lower", -V2I_STEP)):
        control += [f"alter vcp dc = {vdd / 2 + (vdiff + offset) / 2:.6f}", f"alter vcn dc = {vdd / 2 - (vdiff + offset) / 2:.6f}",
                    "op", "let current = i(viring)", f"echo v2i_{name}_a = $&current"]
    control += [f"alter vcp dc = {vdd / 2 + vdiff / 2:.6f}", f"alter vcn dc = {vdd / 2 - vdiff / 2:.6f}",
                noise_to_file("v(sense)", "vcp", "v2i")]
    run_folder = Path(folder) / "noise" / "v2i"
    log = noise_run(corner, ["bias", "v2i"], body, "\n".join(control), run_folder, "v2i_noise")
    current, upper, lower = required(spice.values(log), ["v2i_a", "v2i_upper_a", "v2i_lower_a"], "v2i noise")
    frequency, psd = read_noise(run_folder, ["v2i"])["v2i"]
    transconductance = (upper - lower) / (2 * V2I_STEP)
    if not (current > 0 and transconductance > 0):
        raise spice.SimulationError(f"the V2I gives {current * 1e6:.2f} uA and {transconductance * 1e6:.2f} uA/V into IRING")
    gain_hz_per_amp = current_gain(ring_frequency(corner, band, vdiff + V2I_STEP, folder),
                                   ring_frequency(corner, band, vdiff - V2I_STEP, folder), upper, lower)
    at_megahertz = float(np.interp(6.0, np.log10(frequency), psd))
    white, flicker = white_and_flicker(frequency, psd)
    return {"frequency_hz": frequency, "psd_a2_per_hz": psd, "white_a2_per_hz": white, "flicker_a2": flicker,
            "gain_hz_per_amp": gain_hz_per_amp, "transconductance_a_per_v": transconductance, "current_a": current,
            "iring_v": iring, "ring_current_a": ring_current, "relative_at_1mhz_per_hz": at_megahertz / ring_current ** 2}


PUMP_NOISE = """vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 dc {{vdd}} ac 1
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
vhold hold 0 0
vstep0 step0 0 0
vstep1 step1 0 0
voutp outp 0 {positive:.6f}
voutn outn 0 {negative:.6f}
hp sensep 0 voutp 0.5
hn sensen 0 voutn 0.5
xbias en 0 ibcp pfloor pceil nceil vdd 0 dahtex_bias
xcp up upb dn dnb outp outn {icp} hold step0 step1 ibcp vdd 0 dahtex_cp
Cw_ibcp ibcp 0 {{cwire}}
{options}"""


def pump_noise(corner, code, folder, vdiff=0.0):
    """Noise of the pump's differential output current (i(OUTP) - i(OUTN)) / 2, outputs held.

    'both' has UP and DN on, as in the reset overlap of a locked loop, and 'up' has UP alone.
    """
    vdd = corner_vdd(corner)
    body = PUMP_NOISE.format(positive=vdd / 2 + vdiff / 2, negative=vdd / 2 - vdiff / 2, icp=icp_levels(code),
                             options=SOLVER_OPTIONS)
    control = [noise_to_file("v(sensep,sensen)", "vup", "pump_both"), "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
               noise_to_file("v(sensep,sensen)", "vup", "pump_up")]
    run_folder = Path(folder) / "noise" / f"pump_code{code}"
    noise_run(corner, ["bias", "cp"], body, "\n".join(control), run_folder, "pump_noise")
    spectra = read_noise(run_folder, ["pump_both", "pump_up"])
    frequency, both = spectra["pump_both"]
    _, up = spectra["pump_up"]
    white, flicker = white_and_flicker(frequency, both)
    return {"frequency_hz": frequency, "psd_a2_per_hz": both, "up_psd_a2_per_hz": up, "white_a2_per_hz": white,
            "flicker_a2": flicker}


# Edge jitter of the PFD and the divider

EDGE_SPAN = (1e4, 1e12)
EDGE_PER_DECADE = 10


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


# the divider's last stage and the PFD driving the pump, with the filter nodes held
EDGE_BLOCKS = """vpsel psel 0 {{vdd}}
vs0 s0 0 {{vdd}}
vs1 s1 0 0
vs2 s2 0 0
vhold hold 0 0
vstep0 step0 0 0
vstep1 step1 0 0
voutp outp 0 {{vdd/2}}
voutn outn 0 {{vdd/2}}
xcounters pre_out psel s0 s1 s2 mc div vdd 0 dahtex_counters
xpfd ref div up upb dn dnb vdd 0 dahtex_pfd
xbias en 0 ibcp pfloor pceil nceil vdd 0 dahtex_bias
xcp up upb dn dnb outp outn {icp} hold step0 step1 ibcp vdd 0 dahtex_cp
Cw_div div 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
"""

EDGE_NOISE = """vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vref ref 0 0
vpre pre_out 0 0
""" + EDGE_BLOCKS + """vforceup xpfd.xref.inv 0 dc {{vdd}} ac 1
vforcedn xpfd.xdiv.inv 0 dc {{vdd}} ac 1
vforcediv xcounters.q1b 0 dc {{vdd}} ac 1
{options}"""

# each edge: the source that holds its last stage's input, and the output
EDGE_STAGES = {"up": ("vforceup", "up"), "dn": ("vforcedn", "dn"), "div": ("vforcediv", "div")}


def edge_noise_control(vdd):
    sweep = f"dec {EDGE_PER_DECADE} {EDGE_SPAN[0]:g} {EDGE_SPAN[1]:g}"
    control = []
    for name, (source, output) in EDGE_STAGES.items():
        control += [f"dc {source} 0 {vdd} 0.5m", f"meas dc {name}_switch_v when v({output})={vdd / 2}",
                    f'set switch = "$&{name}_switch_v"', "destroy all", f"alter {source} dc = $switch",
                    "op", f"let level = v({output})", f"echo {name}_level_v = $&level", "destroy all",
                    noise_to_file(f"v({output})", source, f"edge_{name}", sweep), f"alter {source} dc = {vdd}"]
    return "\n".join(control)


EDGE_TRANSIENT = """vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vclocks vddclk 0 {{vdd}}
vrefsrc refsrc 0 pulse(0 {{vdd}} 300p 20p 20p 1n 4n)
Nrefp1 refmid refsrc vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn1 refmid refsrc 0 0 nmos_lvt l=20n nfin=4
Nrefp2 ref refmid vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=4
vpresrc presrc 0 pulse(0 {{vdd}} 300p 20p 20p 380p 800p)
Nprep1 premid presrc vddclk vddclk pmos_lvt l=20n nfin=4
Npren1 premid presrc 0 0 nmos_lvt l=20n nfin=4
Nprep2 pre_out premid vddclk vddclk pmos_lvt l=20n nfin=4
Npren2 pre_out premid 0 0 nmos_lvt l=20n nfin=4
""" + EDGE_BLOCKS + """Cw_ref ref 0 {{cwire}}
Cw_pre_out pre_out 0 {{cwire}}
.ic v(xcounters.q1b)={{vdd}} v(xcounters.q2)=0 v(xcounters.q3b)={{vdd}} v(pre_out)=0
.ic v(xpfd.stateup)=1m v(xpfd.statedn)=1m
{options} maxstep=0.5p
.tran 0.5p 1n 0 0.5p
"""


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
    body = EDGE_TRANSIENT.format(icp=icp_levels(16), options=SOLVER_OPTIONS)
    names = list(EDGE_STAGES)
    deck = (f"* Dahtex PFD and divider edges\n{spice.header(corner)}{spice.netlist(['bias', 'pfd', 'cp', 'counters'])}"
            f"{body}.control\nset wr_singlescale\nrun\nwrdata edges.txt {' '.join(f'v({name})' for name in names)}\n.endc\n.end\n")
    run_folder = Path(folder) / "noise" / "edges"
    spice.run(deck, run_folder, "edges", minutes=5)
    axis, waves = measure.read_wrdata(run_folder / "edges.txt", len(names))
    return {name: crossing_slope(axis, wave, vdd / 2) for name, wave in zip(names, waves)}


def edge_jitter(corner, folder):
    """Rms edge jitter of the PFD (UP and DN together) and of the divider's DIV, in s.

    Each last stage is held at its switching point, its output noise voltage is integrated
    over EDGE_SPAN (10 kHz to 1 THz, well past the output node's own pole), and divided by
    the rising edge's slope at VDD/2 from a transient. Only the last stage is counted.
    """
    vdd = corner_vdd(corner)
    body = EDGE_NOISE.format(icp=icp_levels(16), options=SOLVER_OPTIONS)
    run_folder = Path(folder) / "noise" / "edge_noise"
    log = noise_run(corner, ["bias", "pfd", "cp", "counters"], body, edge_noise_control(vdd), run_folder, "edge_noise")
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


def summary(corner, folder, divide=calibration.NOMINAL_DIVIDE, code=16):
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
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(arguments.out or spice.ROOT / "build" / "run" / "blocks" / corner)
    try:
        found = figures(summary(corner, folder))
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"blocks: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
