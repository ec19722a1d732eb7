#!/usr/bin/env python3
"""Loop bench: the settling run with a behavioural ring and divider, ten reference cycles on transistors
from lock, and the comparison with the model. --whole runs the whole loop on transistors as it settles."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import blocks  # noqa: E402
from bench import measure, spice  # noqa: E402
from model import calibration, events  # noqa: E402
from model import loop as transfer  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 25
LEAD = 200e-12
# The model settles within 10 ps after about 50 cycles at every corner, which leaves about 30
# held cycles for the lock rows. The comparison with the model covers the same 80 cycles.
REFERENCE_CYCLES = 80
HELD_LIMIT = 10e-12
# pump gain scales searched when fitting the model to a run
FIT_SCALES = (0.25, 4.0)
TIMING_RUN = 10e-9

# The transistor run starts in lock with DIV lagging by 20 ps, and ends half a period after its
# tenth REF edge. Its timing run only needs DIV's first edge, about a reference period in. From
# 10 ps the loop took the error through zero within about five cycles, and the mean error of the
# ten (2.1 ps at tt, 1.7 ps with doubled wire loads) came within the 2 ps that the correction's
# sign needs.
LOCKED_LEAD = 20e-12
LOCKED_CYCLES = 10
LOCKED_TIMING_RUN = 5e-9

# A DIV period may differ from REF's by the phase error's change over the run, which stays far
# below this in lock. A wrong count moves it by 4%.
PERIOD_TOLERANCE = 2.5e-3
# Smallest mean phase error and control move from which the correction's sign is read
SIGN_ERROR = 2e-12
SIGN_VOLTS = 10e-6
# control sampled this long before a REF edge, when the pump has been idle for most of a period
SAMPLE_AHEAD = 0.5e-9

# ICP as the logic leaves it reset, which the held runs keep because the pump is idle in HOLD
RESET_CODE = 32

# held runs: the ring is timed once the output buffer's self-bias has settled
HOLD_RUN = 16e-9
HOLD_WINDOW = (10e-9, 16e-9)
# The held run that presets the transistor run is shorter. At tt its window moved the frequency
# by 0.02% against the one above, and 3.5 to 6 ns of an 8 ns run gave 4 to 8 ns's within 0.001%.
PRESET_RUN = 6e-9
PRESET_WINDOW = (3.5e-9, 6e-9)
LADDER = calibration.STEP_VOLTS
STEPS = (0, 1, 2)

SETTLING_DECK = spice.ROOT / "bench" / "loop_settling.sp"
TRANSISTOR_DECK = spice.ROOT / "bench" / "loop_transistor.sp"
TOP_LEVEL = ".include ../../../ip/dahtex_pll.sp"
SETTLING_VECTORS = ("ref", "div", "vcp", "vcn")
TRANSISTOR_VECTORS = ("ref", "div", "clkout", "vcp", "vcn", "zerop", "zeron", "current")

# Operating-point methods tried in turn when the one before fails: the plain first iteration,
# gmin stepping from the start, and either with the bias's enable node held. At ff the whole
# loop stalled on that node by both plain methods, and holding it broke a held run that had
# converged without it.
OPERATING_POINT_RETRIES = (("", ""), (" noopiter", ""), (" noopiter", ".ic v(xpll.xbias.enb)=0\n"),
                           ("", ".ic v(xpll.xbias.enb)=0\n"))
TRANSIENT_STOPPED = "Timestep too small; time ="
OPERATING_POINT_FAILED = ("Transient op failed", "initial timepoint", "operating point could not")

# 64 steps a cycle at 6.25 GHz. At ff the whole loop's trap run stops on "timestep too small" at
# one DN edge or another, depending on the step and on the bias netlist, and 2 ps passed more often.
STEP = 2.5e-12
TIME_STEPS = {"ff": 2e-12}

# Nothing in the settling run is faster than the PFD's and the pump's edges, so it steps at up to
# 20 ps between them, by its deck's own .options line: gear, with the truncation error made to
# hold the step on its sub-fF nodes. Trap stopped on "timestep too small" at ff that way. Should
# the run stop all the same, it is run again without that line at the whole loop's step.
SETTLING_STEP = 20e-12
SETTLING_OPTIONS = ".options method=gear chgtol=1e-16 trtol=1\n"

# Integration methods tried in turn when a transient stops that way after its operating point.
# Trap with xmu=0.49 in place of 0.5 adds a little damping and went past the stops that plain trap
# met at ff. Over 12 ns at tt it moved the output edges by 5 ps where gear moved them by 80 ps,
# so gear stays as the last resort.
INTEGRATION_RETRIES = ("method=trap", "method=trap xmu=0.49", "method=gear")


def time_step(corner):
    return TIME_STEPS.get(corner, STEP)


def parameter_text(value):
    return f"{value:d}" if isinstance(value, (int, np.integer)) else f"{float(value):.9e}"


def with_parameters(text, values):
    """A deck with each named .param set, or ValueError unless the deck defines the name exactly once."""
    return spice.with_parameters(text, values, parameter_text)


def loop_deck(path, corner, values):
    """A loop deck under bench/ set for a corner and run, its top level included from ip/.

    The step is the corner's unless values name one.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    text = with_parameters(text, {"tstep": time_step(corner), **values})
    if path == TRANSISTOR_DECK:
        if text.count(TOP_LEVEL + "\n") != 1:
            raise ValueError(f"{path}: no line {TOP_LEVEL!r} to point at the top level")
        text = text.replace(TOP_LEVEL, f'.include "{spice.ROOT}/ip/dahtex_pll.sp"')
    return spice.deck_with_setup(text, corner)


def simulate(deck, folder, minutes, integration_retries=INTEGRATION_RETRIES):
    """Run a loop deck, and again with the next operating-point method while only that fails.

    A transient that stops on "timestep too small" after its operating point is run again with
    the next integration method, from the same operating-point method.
    """
    if spice.SOLVER_OPTIONS not in deck or INTEGRATION_RETRIES[0] not in deck:
        raise ValueError(f"loop deck for {Path(folder).name} lacks the solver options that the retries rewrite")
    integration = 0
    number = 0
    while True:
        option, held = OPERATING_POINT_RETRIES[number]
        variant = deck.replace(spice.SOLVER_OPTIONS, held + spice.SOLVER_OPTIONS + option)
        variant = variant.replace(INTEGRATION_RETRIES[0], integration_retries[integration])

        # A run that times out writes no log, so the last attempt's log must not be read for it.
        log_path = Path(folder) / "loop.log"
        log_path.unlink(missing_ok=True)
        try:
            return spice.run(variant, folder, "loop", minutes=minutes)
        except spice.SimulationError:
            log = log_path.read_text() if log_path.exists() else ""
            if any(text in log for text in OPERATING_POINT_FAILED) and number < len(OPERATING_POINT_RETRIES) - 1:
                number += 1
                option, held = OPERATING_POINT_RETRIES[number]
                print(f"loop: operating point of {Path(folder).name} retried with{option or ' the first iteration'}"
                      f"{' and the enable node held' if held else ''}", file=sys.stderr)
            elif TRANSIENT_STOPPED in log and integration < len(integration_retries) - 1:
                integration += 1
                print(f"loop: transient of {Path(folder).name} retried with {integration_retries[integration]}",
                      file=sys.stderr)
            else:
                raise


def read_loop(folder, names=TRANSISTOR_VECTORS):
    time_axis, vectors = measure.read_wrdata(Path(folder) / "loop.txt", len(names))
    return {"time": time_axis, **dict(zip(names, vectors))}


def held_ring(corner, setup, step, folder, run=HOLD_RUN, window=HOLD_WINDOW):
    """Ring frequency, control and its common mode in the whole loop held by HOLD at one STEP, and DIV's first edge.

    This is how the calibration sees the ring: the pump is off and the ladder holds the filter,
    so the ring runs with the loop's own loads and solver settings. REF is held low.
    """
    vdd = spice.corners()[corner]["vdd"]
    name = f"hold{step}"
    values = {"band": setup["band"], "code": setup["code"], "vdiff": LADDER[step], "hold": 1, "step": step,
              "refon": 0, "stop": run}
    simulate(loop_deck(TRANSISTOR_DECK, corner, values), folder / name, minutes=20)
    waves = read_loop(folder / name)
    start, stop = window
    edges = measure.crossings(waves["time"], waves["clkout"], vdd / 2, "rise")
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if inside.sum() < 2:
        raise ValueError(f"held run at STEP {step} has no samples between {start} and {stop} s")
    control = np.trapezoid((waves["vcp"] - waves["vcn"])[inside], waves["time"][inside]) / np.ptp(waves["time"][inside])
    common = np.trapezoid((waves["vcp"] + waves["vcn"])[inside], waves["time"][inside]) / np.ptp(waves["time"][inside]) / 2
    divided = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    if divided.size < 1:
        raise spice.SimulationError(f"held run at STEP {step}: DIV has no rising edge in {run * 1e9:.0f} ns")
    return measure.frequency(edges[(edges >= start) & (edges <= stop)]), control, common, divided[0]


def held_oscillator(corner, setup, folder, jobs=3):
    """{step: (frequency, control, common mode)} of the ring held in the whole loop at STEP 0, 1 and 2."""
    def held(step):
        return held_ring(corner, setup, step, folder)[:3]

    with ThreadPoolExecutor(max_workers=spice.pool_size(jobs)) as pool:
        return dict(zip(STEPS, pool.map(held, STEPS)))


def held_code(held, divide, trim):
    """Count difference, and the ICP code that the logic sets from it, for held STEP 1 and 2 frequencies.

    The counts are those of the logic's 4096-cycle windows on a ring that runs steadily at the
    held frequency. A difference that the pump's code can't correct raises, as CAL_FAIL stops the logic.
    """
    counts = [calibration.divided_count(held[step][0], divide, calibration.COUNT_CYCLES) for step in (1, 2)]
    difference = counts[0] - counts[1]
    if not calibration.plausible(trim, difference):
        raise spice.SimulationError(f"count difference {difference} gives no pump code within {calibration.CODE_MIN} "
                                    f"to {calibration.CODE_MAX} for K = {trim}: the calibration would end in CAL_FAIL")
    return difference, calibration.scaled_code(trim, difference)


def first_divided_edge(corner, setup, folder, run=TIMING_RUN):
    """Time the whole loop on its first nanoseconds with REF held low, and find DIV's first rising edge."""
    vdd = spice.corners()[corner]["vdd"]
    values = {"band": setup["band"], "code": setup["code"], "vdiff": setup["vdiff"], "refon": 0, "stop": run}
    if "vcm" in setup:
        values["vcm"] = setup["vcm"]
    began = time.monotonic()
    simulate(loop_deck(TRANSISTOR_DECK, corner, values), folder / "timing", minutes=20)
    seconds = time.monotonic() - began
    waves = read_loop(folder / "timing")
    edges = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    if len(edges) < 1:
        raise spice.SimulationError(f"DIV has no rising edge in the first {run * 1e9:.0f} ns")
    return edges[0], seconds


def paired_from(reference, divided):
    """The first REF edge from which every later one pairs with a DIV edge, after any cycle slip, and the errors from there."""
    for first in range(len(reference) - 1):
        try:
            return first, measure.phase_errors(reference[first:], divided, PERIOD)
        except ValueError:
            continue
    raise ValueError("REF and DIV never pair: the loop did not lock")


def output_figures(waves, vdd, start, stop):
    """Spur, power and output frequency between two REF edges."""
    output = measure.crossings(waves["time"], waves["clkout"], vdd / 2, "rise")
    window = output[(output >= start) & (output <= stop)]
    return {"spur_dbc": measure.reference_spur_dbc(window, REFERENCE_HZ),
            "power_mw": measure.average_power(waves["time"], waves["current"], vdd, start, stop) * 1e3,
            "frequency_ghz": measure.frequency(window) / 1e9}


def loop_figures(waves, vdd):
    """Phase error and held cycles of a finished run, and its spur and power where it has an output."""
    reference = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    divided = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    first, errors = paired_from(reference, divided)
    held = measure.held_cycles(errors, HELD_LIMIT)
    figures = {"held_cycles": held, "first_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
               "reference_edges": len(reference), "slipped_cycles": first}
    if held >= 4 and "clkout" in waves:
        figures.update(output_figures(waves, vdd, reference[-held], reference[-1]))
    return figures, errors


def count_check(reference, divided, output, divide=DIVIDE, tolerance=PERIOD_TOLERANCE):
    """Whether the divider counts right over a run: (ok, figures).

    Every DIV period must hold exactly `divide` CLKOUT rising edges, every REF edge must pair
    with a DIV edge of its own, and DIV's mean period must equal REF's within `tolerance`.
    Too few edges to judge raise ValueError.
    """
    reference = measure._edges("reference", reference, 2)
    divided = measure._edges("divided", divided, 3)
    output = measure._edges("output", output, 2)
    if output[0] > divided[0] or output[-1] < divided[-1]:
        raise ValueError("CLKOUT's edges do not span DIV's")
    inside = np.diff(np.searchsorted(output, divided))
    errors = measure.phase_errors(reference, divided, PERIOD)
    paired = errors.size == reference.size
    divided_period = measure.mean_period(divided)
    reference_period = measure.mean_period(reference)
    period_error = divided_period / reference_period - 1
    ok = bool(np.all(inside == divide) and paired and abs(period_error) <= tolerance)
    return ok, {"clkout_per_div_min": int(inside.min()), "clkout_per_div_max": int(inside.max()),
                "div_periods": int(inside.size), "div_period_error_pct": period_error * 100,
                "unpaired_ref_edges": int(reference.size - errors.size)}


def correction_sign(reference, errors, time_axis, control, ahead=SAMPLE_AHEAD):
    """+1 when the filter's integrated control moved the way that reduces the phase error, -1 when not.

    The control is sampled `ahead` before the first and the last REF edge, and its move is set
    against the mean phase error of the cycles between, positive when DIV lags: a lagging DIV
    must raise VCP - VCN so that the ring speeds up. A mean error under SIGN_ERROR or a move
    under SIGN_VOLTS shows no sign and raises ValueError.
    """
    reference = measure._edges("reference", reference, 2)
    errors = measure._samples("errors", errors, 1)
    if errors.size != reference.size:
        raise ValueError(f"{errors.size} phase errors for {reference.size} REF edges")
    time_axis = measure._samples("time", time_axis, 2)
    control = measure._samples("control", control, 2)
    if time_axis.size != control.size:
        raise ValueError(f"time has {time_axis.size} samples and control {control.size}")
    first, last = reference[0] - ahead, reference[-1] - ahead
    if first < time_axis[0] or last > time_axis[-1]:
        raise ValueError(f"control sampled from {first:.6g} to {last:.6g} s, outside the record")
    move = float(np.interp(last, time_axis, control) - np.interp(first, time_axis, control))
    error = float(np.mean(errors[:-1]))
    if abs(error) < SIGN_ERROR:
        raise ValueError(f"mean phase error {error * 1e12:.2f} ps is too small to show a correction")
    if abs(move) < SIGN_VOLTS:
        raise ValueError(f"the control moved {move * 1e6:.2f} uV, too little to show a correction")
    return (1 if (move > 0) == (error > 0) else -1), {"control_move_mv": move * 1e3, "mean_error_ps": error * 1e12}


def ring_model(frequency, control, gain):
    """A model ring whose every band runs as the measured one: frequency at a control, and its gain."""
    centre = frequency - gain * control
    return events.Ring([centre] * calibration.BANDS, [gain] * calibration.BANDS)


def loop_parameters(corner, ring, slope, code, sides, ladder_ohms=1e3):
    """The model's loop from block runs: the pump's charge slope at its code and the filter as netlisted.

    The event model takes the chord and not the slope at lock, because the settling run is a
    transient from 200 ps, most of whose error lies far outside the +-2 ps where the pump is steeper.
    """
    resistor, c1, c2 = sides["p"]
    return events.LoopParameters(ring=ring, pump_amps_per_code=slope["slope_amps"] / code, resistor_ohms=resistor,
                                 c1_farads=c1, c2_farads=c2, ladder_ohms=ladder_ohms, overlap_s=slope["overlap_s"],
                                 temperature_k=spice.corners()[corner]["temp"] + 273.15)


def slope_figures(slope):
    """The pump's chord and lock slopes, DC current, overlap and steering pairs' margins, as printed."""
    return {"icp_slope_ua": slope["slope_amps"] * 1e6, "icp_slope_lock_ua": slope["lock_slope_amps"] * 1e6,
            "icp_slope_lock_ratio": slope["lock_slope_amps"] / slope["slope_amps"], "icp_dc_ua": slope["dc_amps"] * 1e6,
            "slope_over_dc": slope["slope_amps"] / slope["dc_amps"], "overlap_ps": slope["overlap_s"] * 1e12,
            **slope["margins_ps"]}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def calibrated_ring(corner, folder):
    """Band from the logic's search, and the ring at that band from the oscillator deck at STEP 0, 1 and 2."""
    band, count = blocks.search(corner, DIVIDE, folder)
    held = {step: (blocks.ring_frequency(corner, band, LADDER[step], folder), LADDER[step]) for step in STEPS}
    print_figures({"band": band, "search_count": count, "band_centre_ghz": held[0][0] / 1e9})
    return band, held


def held_preset(held, target):
    """Control at which the held ring runs at target, and the ring's gain there.

    The parabola through the three held steps is used and not their line, whose chord gain put
    the ring 0.026% below the target at ss's preset. The crossing must lie between the held
    controls and on a rising part of the parabola, and of two such the one nearer STEP 0 is taken.
    """
    frequencies = measure._samples("held frequencies", [held[step][0] for step in STEPS], 3)
    controls = measure._samples("held controls", [held[step][1] for step in STEPS], 3)
    if np.min(np.abs(np.diff(np.sort(controls)))) < 1e-3:
        raise ValueError(f"held controls {controls} V are not 1 mV apart")
    square, linear, constant = np.polyfit(controls, frequencies, 2)
    constant -= target
    discriminant = linear * linear - 4 * square * constant
    if discriminant < 0:
        raise ValueError(f"the held ring never runs at {target / 1e9:.6g} GHz")
    half = -(linear + math.copysign(math.sqrt(discriminant), linear)) / 2
    roots = [constant / half] if half != 0 else []
    roots += [half / square] if square != 0 else []
    found = [root for root in roots
             if controls.min() <= root <= controls.max() and 2 * square * root + linear > 0]
    if not found:
        raise ValueError(f"the held ring runs at {target / 1e9:.6g} GHz nowhere on a rising part between "
                         f"{controls.min():+.4f} and {controls.max():+.4f} V")
    control = min(found, key=lambda root: abs(root - held[0][1]))
    return float(control), float(2 * square * control + linear)


def fit(held):
    """Frequency and control at STEP 0, gain, and the control at which the ring runs at N times REF."""
    frequency, control = held[0]
    gain = measure.kvco([held[step][0] for step in STEPS], [held[step][1] for step in STEPS])
    return frequency, control, gain, control + (DIVIDE * REFERENCE_HZ - frequency) / gain


def comparison_record(corner, errors, ring, slope, code, sides, band, vdiff):
    """What the comparison with the model needs from a run: its phase errors and the model's loop."""
    parameters = loop_parameters(corner, ring, slope, code, sides)
    return {"errors_s": [float(error) for error in errors], "band": int(band), "code": int(code),
            "divide": DIVIDE, "vdiff_v": float(vdiff), "centre_hz": float(ring.centres_hz[band]),
            "gain_hz_per_v": float(ring.gains_hz_per_v[band]), "pump_amps_per_code": parameters.pump_amps_per_code,
            "resistor_ohms": parameters.resistor_ohms, "c1_farads": parameters.c1_farads,
            "c2_farads": parameters.c2_farads, "ladder_ohms": parameters.ladder_ohms,
            "overlap_s": parameters.overlap_s, "temperature_k": parameters.temperature_k,
            "static_offset_s": slope["zero_offset_s"]}


RECORD_NUMBERS = ("band", "code", "divide", "vdiff_v", "centre_hz", "gain_hz_per_v", "pump_amps_per_code",
                  "resistor_ohms", "c1_farads", "c2_farads", "ladder_ohms", "overlap_s", "temperature_k",
                  "static_offset_s")


def checked_record(record):
    """A comparison record whose every number is there and finite, or ValueError."""
    missing = [name for name in RECORD_NUMBERS + ("errors_s",) if name not in record]
    if missing:
        raise ValueError(f"the comparison record lacks {', '.join(missing)}")
    for name in RECORD_NUMBERS:
        value = record[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the comparison record's {name} is {value!r}, not a finite number")
    measure._samples("errors_s", record["errors_s"], 4)
    return record


def recorded_parameters(record, gain_scale=1.0):
    """The model's loop of a comparison record, its pump gain scaled."""
    record = checked_record(record)
    ring = events.Ring([record["centre_hz"]] * calibration.BANDS, [record["gain_hz_per_v"]] * calibration.BANDS)
    return events.LoopParameters(ring=ring, pump_amps_per_code=record["pump_amps_per_code"] * gain_scale,
                                 resistor_ohms=record["resistor_ohms"], c1_farads=record["c1_farads"],
                                 c2_farads=record["c2_farads"], ladder_ohms=record["ladder_ohms"],
                                 overlap_s=record["overlap_s"], temperature_k=record["temperature_k"])


def modelled_errors(record, gain_scale=1.0, tries=8):
    """The model's phase errors, one a REF cycle as the run's, from the run's first error less its static offset.

    The pump's first pulse moves the first DIV edge through the filter's resistor, so the lead
    given to the model is found by secant steps at which the model's first error is the run's.
    """
    parameters = recorded_parameters(record, gain_scale)
    errors = measure._samples("errors", record["errors_s"], 4)
    first = errors[0] - record["static_offset_s"]

    def run(lead):
        modelled = events.lock_transient(parameters, record["band"], record["code"], record["divide"],
                                         record["vdiff_v"], lead=lead, cycles=errors.size)
        return modelled, modelled[0] - first

    leads = [first]
    modelled, miss = run(first)
    misses = [miss]
    for _ in range(tries):
        if abs(miss) < 1e-16:
            return modelled
        if len(leads) == 1 or misses[-1] == misses[-2]:
            lead = leads[-1] - miss
        else:
            lead = leads[-1] - miss * (leads[-1] - leads[-2]) / (misses[-1] - misses[-2])
        modelled, miss = run(lead)
        leads.append(lead)
        misses.append(miss)
    raise ValueError(f"the model's first error stays {miss * 1e12:+.3g} ps from the run's after {tries} leads")


def linear_figures(record, gain_scale=1.0):
    """Bandwidth and peaking of the model's linear loop at the record's code, its pump gain scaled."""
    loop = transfer.Loop(pump_amps=record["code"] * record["pump_amps_per_code"] * gain_scale,
                         resistor_ohms=record["resistor_ohms"], c1_farads=record["c1_farads"],
                         c2_farads=record["c2_farads"], kvco_hz_per_v=record["gain_hz_per_v"], divide=record["divide"])
    return transfer.bandwidth_hz(loop), transfer.peaking_db(loop)


def fitted_scale(record, offset):
    """The pump gain scale at which the model's trace best matches the run's, and the match there."""
    def mismatch(logarithm):
        return measure.match_error_pct(modelled_errors(record, math.exp(logarithm)), record["errors_s"], offset)

    low, high = (math.log(scale) for scale in FIT_SCALES)
    found = minimize_scalar(mismatch, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    if not (found.success and low + 0.01 < found.x < high - 0.01):
        raise ValueError(f"the fit of the model's pump gain to the run ended at {math.exp(found.x):.3g} times, "
                         f"at an end of {FIT_SCALES}")
    return math.exp(found.x), float(found.fun)


def compare(record, gain_scale=1.0, fit=True):
    """The model against a run's phase errors: match_error_pct, and the linear loop fitted to the run.

    The run is taken less the pump's static offset, the REF to DIV offset at which its charge
    is zero in the lock runs of cp_slope.sp, because the loop settles where the filter's
    integrator gets no net charge. With fit, the model's pump gain is fitted to the run, and the
    fitted loop's bandwidth and peaking are given beside the model's.
    """
    record = checked_record(record)
    errors = measure._samples("errors", record["errors_s"], 4)
    offset = record["static_offset_s"]
    modelled = modelled_errors(record, gain_scale)
    figures = {"match_error_pct": measure.match_error_pct(modelled, errors, offset),
               "static_offset_ps": offset * 1e12, "model_held_cycles": measure.held_cycles(modelled, HELD_LIMIT)}
    if fit:
        bandwidth, peaking = linear_figures(record, gain_scale)
        scale, misfit = fitted_scale(record, offset)
        fitted_bandwidth, fitted_peaking = linear_figures(record, scale)
        figures.update({"model_bw_mhz": bandwidth / 1e6, "model_peaking_db": peaking,
                        "fitted_bw_mhz": fitted_bandwidth / 1e6, "fitted_peaking_db": fitted_peaking,
                        "fitted_bw_ratio": fitted_bandwidth / bandwidth, "fitted_gain_ratio": scale / gain_scale,
                        "fitted_match_error_pct": misfit})
    return figures, modelled


def compared(corner, folder, errors, ring, slope, code, sides, band, vdiff):
    """The model from a run's own start, with the pump's charge slope and the filter as netlisted."""
    record = comparison_record(corner, errors, ring, slope, code, sides, band, vdiff)
    (folder / "comparison.json").write_text(json.dumps(record, indent=1))
    (folder / "phase_errors.json").write_text(json.dumps([error * 1e12 for error in errors]))
    figures, modelled = compare(record)
    (folder / "model_phase_errors.json").write_text(json.dumps([error * 1e12 for error in modelled]))
    return figures


def settling_run(corner, folder):
    """The settling run from the calibrated band and code and a 200 ps lead, and the model from its start.

    The bias, PFD, pump and filter are transistors. The ring and the divider are behavioural,
    fitted to the oscillator deck at the band, and the control is preset where that ring runs
    at N times REF.
    """
    vdd = spice.corners()[corner]["vdd"]
    band, held = calibrated_ring(corner, folder)
    frequency, control, gain, vdiff = fit(held)
    difference, code = held_code(held, DIVIDE, calibration.load_trim())
    print_figures({"kvco_ghz_per_v": gain / 1e9, "preset_vdiff_v": vdiff, "count_difference": difference,
                   "icp_code": code})

    slope = blocks.charge_slope(corner, code, vdiff, folder)
    sides = blocks.filter_values(corner, folder)
    print_figures(slope_figures(slope))

    print(f"loop: settling run, {REFERENCE_CYCLES} REF cycles from a {LEAD * 1e12:.0f} ps lead "
          f"({SETTLING_DECK.name}): bias, PFD, pump and filter on transistors, ring and divider "
          f"behavioural, fitted to the oscillator deck at band {band}; it gives held_cycles and "
          "match_error_pct, and the model runs from its first error")
    values = {"code": code, "vdiff": vdiff, "centre": frequency - gain * control, "gain": gain, "lead": LEAD,
              "cycles": REFERENCE_CYCLES}
    began = time.monotonic()
    step = settle(corner, values, folder / "settling")
    minutes = (time.monotonic() - began) / 60
    waves = read_loop(folder / "settling", SETTLING_VECTORS)
    figures, errors = loop_figures(waves, vdd)
    figures = {"held_cycles": figures["held_cycles"], "settling_first_error_ps": figures["first_error_ps"],
               "settling_final_error_ps": figures["final_error_ps"], "settling_slipped_cycles": figures["slipped_cycles"],
               "settling_step_ps": step * 1e12, "settling_run_minutes": minutes}
    figures.update(compared(corner, folder, errors, ring_model(frequency, control, gain), slope, code, sides, band,
                            vdiff))
    drive = reference_delay(waves, vdd, PERIOD / 4 - LEAD)
    figures["reference_driver_ps"] = drive * 1e12
    return figures, {"band": band, "code": code, "gain": gain, "drive": drive}


def settle(corner, values, folder):
    """Run the settling deck at SETTLING_STEP, or at the corner's step if that stops; the step that finished."""
    deck = loop_deck(SETTLING_DECK, corner, dict(values, tstep=SETTLING_STEP))
    if deck.count(SETTLING_OPTIONS) != 1:
        raise ValueError(f"{SETTLING_DECK}: no line {SETTLING_OPTIONS.strip()!r} for its larger step")
    try:
        simulate(deck, folder, minutes=60, integration_retries=INTEGRATION_RETRIES[:1])
        return SETTLING_STEP
    except spice.SimulationError:
        log_path = Path(folder) / "loop.log"
        if not (log_path.exists() and TRANSIENT_STOPPED in log_path.read_text()):
            raise
    print(f"loop: settling run stopped at {SETTLING_STEP * 1e12:.0f} ps steps, run again at "
          f"{time_step(corner) * 1e12:g} ps", file=sys.stderr)
    deck = loop_deck(SETTLING_DECK, corner, values).replace(SETTLING_OPTIONS, "")
    simulate(deck, folder, minutes=60)
    return time_step(corner)


def reference_delay(waves, vdd, source_edge):
    """Delay of the REF driver, from its source's first mid-level crossing to REF's first rising edge."""
    edges = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    if edges.size < 1 or not 0 < edges[0] - source_edge < 100e-12:
        raise ValueError(f"REF's first edge {edges[:1]} s is not within 100 ps after its source's at {source_edge:.6g} s")
    return float(edges[0] - source_edge)


def locked_start(corner, folder, band, code, gain, drive, cycles=LOCKED_CYCLES):
    """The transistor deck's values for a run of `cycles` REF cycles from lock, DIV lagging by LOCKED_LEAD.

    The control is preset from the ring held at STEP 0 and the gain, and DIV's first edge is
    taken from a timing run from that preset with REF held low.
    """
    target = DIVIDE * REFERENCE_HZ
    frequency, control, _, _ = held_ring(corner, {"band": band, "code": code}, 0, folder, PRESET_RUN, PRESET_WINDOW)
    vdiff = control + (target - frequency) / gain
    divided_edge, _ = first_divided_edge(corner, {"band": band, "code": code, "vdiff": vdiff}, folder,
                                         LOCKED_TIMING_RUN)
    print_figures({"held_ghz": frequency / 1e9, "held_vdiff_v": control, "locked_vdiff_v": vdiff,
                   "locked_div_edge_ns": divided_edge * 1e9})
    return {"band": band, "code": code, "vdiff": vdiff, "hold": 0, "step": 0, "refon": 1,
            "divedge": divided_edge, "lead": LOCKED_LEAD, "drive": drive,
            "stop": divided_edge - LOCKED_LEAD + (cycles - 0.5) * PERIOD}


def transistor_run(corner, folder, band, code, gain, drive):
    """Ten REF cycles of the whole loop on transistors from lock, with DIV lagging by LOCKED_LEAD.

    The ring is first held in the loop at STEP 0, and the control is preset from that frequency
    with the gain from the oscillator deck. REF's first edge goes LOCKED_LEAD ahead of DIV's
    first edge in a timing run from that preset. The held run's own first DIV edge can't stand
    in for it: with HOLD set, its DIV edge came about an output cycle earlier at tt. The
    run must count right and correct the phase error the right way.
    """
    vdd = spice.corners()[corner]["vdd"]
    values = locked_start(corner, folder, band, code, gain, drive)

    print(f"loop: transistor run, {LOCKED_CYCLES} REF cycles from lock with DIV {LOCKED_LEAD * 1e12:.0f} ps "
          f"behind ({TRANSISTOR_DECK.name}): every block on transistors at band {band} and code {code}; it gives "
          "spur_dbc, power_mw, count_ok and correction_sign")
    began = time.monotonic()
    simulate(loop_deck(TRANSISTOR_DECK, corner, values), folder / "transistor", minutes=30)
    minutes = (time.monotonic() - began) / 60
    return locked_figures(read_loop(folder / "transistor"), vdd) | {"transistor_run_minutes": minutes}


def locked_figures(waves, vdd):
    """Count, correction sign, spur and power of the transistor run; a wrong count or sign raises."""
    reference = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    divided = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    output = measure.crossings(waves["time"], waves["clkout"], vdd / 2, "rise")
    errors = measure.phase_errors(reference, divided, PERIOD)
    ok, counts = count_check(reference, divided, output)
    sign, correction = correction_sign(reference, errors, waves["time"], waves["zerop"] - waves["zeron"])
    figures = {"count_ok": int(ok), "correction_sign": sign, **counts, **correction,
               "transistor_first_error_ps": errors[0] * 1e12, "transistor_final_error_ps": errors[-1] * 1e12}
    figures.update(output_figures(waves, vdd, reference[0], reference[-1]))
    return figures


def two_runs(corner, folder):
    """The specification's two runs in place of the whole loop on transistors."""
    figures, chosen = settling_run(corner, folder)
    figures.update(transistor_run(corner, folder, chosen["band"], chosen["code"], chosen["gain"], chosen["drive"]))
    return figures


def whole_loop(corner, folder, jobs=3):
    """The whole loop on transistors: band from the search, code from the held counts, then 80 cycles from a 200 ps lead.

    The model runs the same loop from the transistor run's own start, with the held ring, the
    pump's charge slope at the chosen code and the filter as netlisted.
    """
    vdd = spice.corners()[corner]["vdd"]
    trim = calibration.load_trim()
    band, _ = calibrated_ring(corner, folder)

    # The run starts from the held common mode, as the loop does when HOLD falls. From VDD/2
    # the ring at ss ran 0.07% faster than the held runs gave, because the ladder's middle
    # tap sits 1.9 mV below VDD/2 there and the V2I's gain to the common mode is 2 GHz/V.
    setup = {"band": band, "code": RESET_CODE}
    held = held_oscillator(corner, setup, folder, jobs)
    target = DIVIDE * REFERENCE_HZ
    frequency, control, common = held[0]
    vdiff, gain = held_preset(held, target)
    difference, code = held_code(held, DIVIDE, trim)
    setup.update(code=code, vdiff=vdiff, vcm=common)
    print_figures({"held_ghz": frequency / 1e9, "held_vdiff_v": control, "held_vcm_v": common,
                   "kvco_ghz_per_v": gain / 1e9, "preset_vdiff_v": vdiff, "count_difference": difference,
                   "icp_code": code})

    slope = blocks.charge_slope(corner, code, vdiff, folder)
    sides = blocks.filter_values(corner, folder)
    print_figures(slope_figures(slope))

    # the first 10 ns time the run and place REF 200 ps ahead of DIV's first edge
    divided_edge, seconds = first_divided_edge(corner, setup, folder)
    if divided_edge - LEAD < 50e-12:
        raise spice.SimulationError(f"DIV's first edge at {divided_edge * 1e12:.0f} ps leaves no room for REF ahead of it")
    stop = divided_edge - LEAD + REFERENCE_CYCLES * PERIOD + 0.5e-9
    minutes = seconds / 60 * stop / TIMING_RUN
    print_figures({"timing_run_s": seconds, "extrapolated_minutes": minutes})

    print(f"loop: whole loop on transistors, {REFERENCE_CYCLES} REF cycles from a {LEAD * 1e12:.0f} ps lead "
          f"({TRANSISTOR_DECK.name})")
    values = dict(setup, hold=0, step=0, refon=1, divedge=divided_edge, lead=LEAD, stop=stop)
    began = time.monotonic()
    simulate(loop_deck(TRANSISTOR_DECK, corner, values), folder / "loop", minutes=max(60, 2 * minutes))
    print(f"loop_run_minutes = {(time.monotonic() - began) / 60:.1f}")
    figures, errors = loop_figures(read_loop(folder / "loop"), vdd)
    figures.update(compared(corner, folder, errors, ring_model(target, vdiff, gain), slope, code, sides, band, vdiff))
    return figures


def behavioural_loop(corner, folder):
    deck = (spice.ROOT / "bench" / "loop_behavioural.sp").read_text()
    spice.run(spice.deck_with_setup(deck, corner), folder / "behavioural", "loop_behavioural", minutes=10)
    vdd = spice.corners()[corner]["vdd"]
    time_axis, (ref, div, _, _) = measure.read_wrdata(folder / "behavioural" / "loop_behavioural.txt", 4)
    reference = measure.crossings(time_axis, ref, vdd / 2, "rise")
    errors = measure.phase_errors(reference, measure.crossings(time_axis, div, vdd / 2, "rise"), PERIOD)
    return {"held_cycles": measure.held_cycles(errors, HELD_LIMIT), "first_error_ps": errors[0] * 1e12,
            "final_error_ps": errors[-1] * 1e12}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_from_environment() or "tt", choices=sorted(spice.corners()))
    runs = parser.add_mutually_exclusive_group()
    runs.add_argument("--whole", action="store_true", help="the whole loop on transistors as it settles, 80 cycles")
    runs.add_argument("--settling", action="store_true", help="the settling run alone, with the model's comparison")
    runs.add_argument("--behavioural", action="store_true", help="the loop on behavioural blocks")
    parser.add_argument("--jobs", type=int, default=3, help="held runs at once in --whole")
    parser.add_argument("--out", help="run folder (default build/run/loop/CORNER, or whole-CORNER with --whole)")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    name = f"whole-{corner}" if arguments.whole else f"settling-{corner}" if arguments.settling else corner
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "loop" / name)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.behavioural:
            figures = behavioural_loop(corner, folder)
        elif arguments.whole:
            figures = whole_loop(corner, folder, arguments.jobs)
        elif arguments.settling:
            figures = settling_run(corner, folder)[0]
        else:
            figures = two_runs(corner, folder)
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"loop: {error}")
    print_figures(figures)
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")
    if arguments.whole and "spur_dbc" not in figures:
        print(f"loop: held {figures['held_cycles']} cycles, too few for a spur and power window", file=sys.stderr)
    if not (arguments.whole or arguments.settling or arguments.behavioural):
        if figures["count_ok"] != 1:
            sys.exit("loop: the transistor run counts wrong: DIV periods hold "
                     f"{figures['clkout_per_div_min']} to {figures['clkout_per_div_max']} CLKOUT periods, "
                     f"{figures['unpaired_ref_edges']} REF edges unpaired, DIV's period "
                     f"{figures['div_period_error_pct']:+.3f}% from REF's")
        if figures["correction_sign"] != 1:
            sys.exit(f"loop: the transistor run corrects the wrong way: the control moved "
                     f"{figures['control_move_mv']:+.4f} mV against a mean phase error of {figures['mean_error_ps']:+.2f} ps")


if __name__ == "__main__":
    main()
