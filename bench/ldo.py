"""Bench of the ring's supply regulator: rejection, loop gain, start, band switch and own current."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import osc, spice  # noqa: E402
from bench.measure import read_wrdata  # noqa: E402

AC_DECK = Path(__file__).resolve().with_name("ldo_ac.sp")
START_DECK = Path(__file__).resolve().with_name("ldo_start.sp")
STEP_DECK = Path(__file__).resolve().with_name("ldo_step.sp")

AC_BLOCKS = ["bias", "ringref_mean", "v2i", "ldo"]
STEP_BLOCKS = ["bias", "ringref_mean", "v2i", "ring", "ldo"]

# The ring's least and largest current, at the control's limits
CONTROLS = (-0.25, 0.25)

# IRING's level at the top control, 0.665 V and 125 C (the supply-path note's headroom table),
# held in the small-signal runs at both ends
IRING_V = {"tt": 0.360, "ss": 0.409, "ff": 0.326}

BAND_LOW_HZ = 100e3
BAND_HIGH_HZ = 1e9
TONE_HZ = 10e6
TOLERANCE = 0.01

START_AT = 10e-9
SWITCH_AT = 10e-9
# the step run's last stretch, over which the rail's final level is averaged
SETTLED_SPAN = 10e-9


def read_complex(path, pairs):
    """Complex columns of a wrdata file of (real, imag) pairs, each column after its own scale column."""
    frequency, columns = read_wrdata(path, 2 * pairs)
    return frequency, [columns[2 * k] + 1j * columns[2 * k + 1] for k in range(pairs)]


def rejection_db(supply, rail):
    """Rejection from the supply pin to the rail, in dB, at every point."""
    supply, rail = np.asarray(supply), np.asarray(rail)
    if supply.shape != rail.shape or np.any(np.abs(rail) == 0):
        raise ValueError("rejection needs equal traces and a rail that moves")
    return 20 * np.log10(np.abs(supply) / np.abs(rail))


def worst_in_band(frequency, values, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Least value and its frequency inside [low, high], which the sweep must span."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.size != values.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a sweep needs rising frequencies, one value each")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"the sweep spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    index = np.flatnonzero(inside)[np.argmin(values[inside])]
    return float(values[index]), float(frequency[index])


def value_at(frequency, values, at):
    """A value at one frequency, interpolated in log frequency."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def phase_margin(frequency, loop):
    """Least phase margin in degrees over every unity crossing of a loop gain.

    The loop must be negative feedback with a gain above 1 at the sweep's start, and must cross
    unity inside the sweep; anything else raises.
    """
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if frequency.size != loop.size or frequency.size < 2:
        raise ValueError("a loop gain needs one value a frequency")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")
    if abs(phase[0]) >= 90:
        raise ValueError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:.3g} Hz, so the loop is not negative feedback")
    above = magnitude > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise ValueError("the loop gain does not cross unity inside the sweep")
    margins = []
    for k in crossings:
        share = (0 - math.log10(magnitude[k])) / (math.log10(magnitude[k + 1]) - math.log10(magnitude[k]))
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    return float(min(margins))


def settle_time(time, values, start, final, tolerance=TOLERANCE):
    """Time from start until the trace stays within tolerance of final, to the run's end.

    A trace still outside at its last point has not settled, which raises.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("a trace needs rising times, one value each")
    if final == 0 or not math.isfinite(final):
        raise ValueError(f"no final value to settle to ({final})")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"the start {start:.3g} s lies outside the run")
    outside = np.abs(values / final - 1) > tolerance
    outside &= time >= start
    if outside[-1]:
        raise ValueError(f"the trace is {100 * abs(values[-1] / final - 1):.3g}% from its final value at the run's end")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return float(time[last + 1] - start)


def ac_point(corner, vdiff, folder):
    """Ring and regulator currents, loop gain and rejection at one control."""
    label = "low" if vdiff < 0 else "high"
    run_folder = Path(folder) / f"ac_{label}"
    text = osc.deck_text(corner, AC_DECK, AC_BLOCKS)
    text = spice.with_parameters(text, {"vdiff": vdiff, "iring": IRING_V[corner]}, lambda value: f"{value:g}")
    log = spice.run(text, run_folder, "ldo_ac", minutes=5)
    found = spice.values(log)
    missing = [name for name in ("ring_a", "quiescent_a", "rail_v", "vdd_v") if name not in found]
    if missing:
        raise ValueError(f"{run_folder}: no {', '.join(missing)} in the log")
    frequency, (rail, sense) = read_complex(run_folder / "loop", 2)
    loop = -rail / sense
    tone_frequency, (supply, tone_rail) = read_complex(run_folder / "rejection", 2)
    rejection = rejection_db(supply, tone_rail)
    worst, worst_hz = worst_in_band(tone_frequency, rejection)
    return {"ring_a": found["ring_a"], "quiescent_a": found["quiescent_a"], "rail_v": found["rail_v"],
            "drop_mv": 1000 * (found["vdd_v"] - found["rail_v"]),
            "phase_margin_deg": phase_margin(frequency, loop),
            "loop_gain_db": 20 * math.log10(abs(loop[0])),
            "psrr_worst_db": worst, "psrr_worst_hz": worst_hz,
            "psrr_10mhz_db": value_at(tone_frequency, rejection, TONE_HZ)}


def start_figures(corner, folder):
    run_folder = Path(folder) / "start"
    log = spice.run(osc.deck_text(corner, START_DECK, AC_BLOCKS), run_folder, "ldo_start", minutes=5)
    found = spice.values(log)
    if "final_v" not in found:
        raise ValueError(f"{run_folder}: no final_v in the log")
    time, (rail, _) = read_wrdata(run_folder / "start", 2)
    return {"start_us": 1e6 * settle_time(time, rail, START_AT, found["final_v"]),
            "start_final_v": found["final_v"]}


def step_figures(corner, folder):
    run_folder = Path(folder) / "step"
    spice.run(osc.deck_text(corner, STEP_DECK, STEP_BLOCKS), run_folder, "ldo_step", minutes=10)
    time, (rail,) = read_wrdata(run_folder / "step", 1)
    tail = time >= time[-1] - SETTLED_SPAN
    final = float(rail[tail].mean())
    before = (time >= SWITCH_AT - SETTLED_SPAN / 2) & (time < SWITCH_AT)
    after = time >= SWITCH_AT
    if not before.any():
        raise ValueError("no samples before the band switch")
    return {"load_step_ns": 1e9 * settle_time(time, rail, SWITCH_AT, final),
            "load_step_peak_mv": 1000 * float(np.max(np.abs(rail[after] - rail[before].mean())))}


def summary(points):
    """Row figures from the small-signal points at the control's limits, the worse of each."""
    if len(points) != len(CONTROLS):
        raise ValueError(f"{len(points)} small-signal points, {len(CONTROLS)} expected")
    if any(point["ring_a"] <= 0 for point in points):
        raise ValueError("a point without ring current")
    figures = {
        "psrr_worst_db": min(point["psrr_worst_db"] for point in points),
        "psrr_10mhz_db": min(point["psrr_10mhz_db"] for point in points),
        "phase_margin_deg": min(point["phase_margin_deg"] for point in points),
        "iq_pct": max(100 * point["quiescent_a"] / point["ring_a"] for point in points),
    }
    for point, label in zip(points, ("low", "high")):
        figures[f"psrr_worst_hz_{label}"] = point["psrr_worst_hz"]
        figures[f"loop_gain_db_{label}"] = point["loop_gain_db"]
        figures[f"drop_mv_{label}"] = point["drop_mv"]
        figures[f"ring_ma_{label}"] = 1000 * point["ring_a"]
        figures[f"phase_margin_deg_{label}"] = point["phase_margin_deg"]
        figures[f"psrr_worst_db_{label}"] = point["psrr_worst_db"]
        figures[f"psrr_10mhz_db_{label}"] = point["psrr_10mhz_db"]
    return figures


def measure(corner, folder):
    figures = summary([ac_point(corner, vdiff, folder) for vdiff in CONTROLS])
    figures.update(start_figures(corner, folder))
    figures.update(step_figures(corner, folder))
    return figures


def main():
    parser = argparse.ArgumentParser(description="The ring's supply regulator at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "ldo" / corner)
    try:
        figures = measure(corner, folder)
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"ldo: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")


if __name__ == "__main__":
    main()
