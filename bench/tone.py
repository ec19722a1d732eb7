#!/usr/bin/env python3
"""Supply tone bench: the whole loop on transistors from lock with two tones on VDD, timed against a clean run."""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import loop, measure, spice, supply  # noqa: E402
from model import calibration  # noqa: E402
from model import loop as transfer  # noqa: E402

TONE_V = 0.01
HARMONIC = 3

# Run length in REF cycles from lock, and where the fit starts. The first 40 ns hold the tones'
# own start, which the loop takes out at its bandwidth, and the correction of the 20 ps lead.
TONE_CYCLES = 40
FIT_START = 40e-9
FIT_MIN_EDGES = 200

# REF's driver delay only places the start, so the deck's own nominal stands in for the settling
# run that the loop bench measures it with. The clean run's first phase error shows the real lead.
DRIVE = 8e-12

# The two runs go side by side even under signoff, where spice.pool_size gives one, to halve the row's wall time.
WORKERS = 2

# The tones are a PWL on the supply's own source. Two sine sources in series with it add two nodes,
# and at ff the toned deck's operating point then failed by every retry where the clean one passed.
SUPPLY_LINE = "vdd vdd 0 {vdd}\n"
TONE_POINT = 0.25e-9


class ToneError(RuntimeError):
    pass


def tone_frequencies(corner):
    """The model's closed-loop bandwidth at the corner's lock point, and HARMONIC times it."""
    bandwidth = transfer.bandwidth_hz(supply.lock_point(corner)["loop"])
    return bandwidth, HARMONIC * bandwidth


def toned_deck(deck, low, high, stop, amplitude=TONE_V):
    """The transistor deck with both tones added to VDD until stop; REF's drivers keep their own supply."""
    if deck.count(SUPPLY_LINE) != 1:
        raise ToneError(f"the loop deck has {deck.count(SUPPLY_LINE)} lines {SUPPLY_LINE.strip()!r}, one expected")
    stop = measure._positive("stop", stop)
    times = np.arange(math.ceil(stop / TONE_POINT) + 1) * TONE_POINT
    tones = amplitude * (np.sin(2 * np.pi * low * times) + np.sin(2 * np.pi * high * times))
    points = [f"{moment:.6g} {{vdd{tone:+.6e}}}" for moment, tone in zip(times, tones)]
    lines = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return deck.replace(SUPPLY_LINE, "vdd vdd 0 pwl(" + "\n+ ".join(lines) + ")\n")


def paired_shifts(clean, toned, period):
    """Each toned CLKOUT edge less the clean edge of the same number, over the clean run's edges.

    Both runs start from one operating point, so edges pair by count. A tone of tens of ps at ff
    can pass half a period, where pairing with the nearest edge would slip. The pairing is checked
    instead: the first edges must nearly agree and the shift may change little from edge to edge.
    """
    clean = measure._edges("clean edges", clean, 2)
    toned = measure._edges("toned edges", toned, 2)
    count = min(clean.size, toned.size)
    if count < clean.size - 1:
        raise ToneError(f"the toned run has {toned.size} CLKOUT edges against the clean run's {clean.size}")
    shifts = toned[:count] - clean[:count]
    if abs(shifts[0]) > 0.1 * period:
        raise ToneError(f"the first CLKOUT edges differ by {shifts[0] * 1e12:.1f} ps: the runs do not start alike")
    steps = np.abs(np.diff(shifts))
    if steps.size and steps.max() > 0.1 * period:
        where = int(np.argmax(steps))
        raise ToneError(f"the shift jumps by {steps[where] * 1e12:.1f} ps at edge {where + 1}: an edge is missing or extra")
    return clean[:count], shifts


def fit_tones(times, shifts, frequencies):
    """Least-squares fit of shifts by a constant, a slope and a sine and cosine at each frequency.

    Returns {frequency: (phasor, standard error)} in s, where the shift is Re(phasor * exp(j 2 pi f t))
    and the error is that of the phasor's magnitude from the fit's residual.
    """
    times = measure._samples("times", times, FIT_MIN_EDGES)
    shifts = measure._samples("shifts", shifts, FIT_MIN_EDGES)
    if times.size != shifts.size:
        raise ToneError(f"{times.size} edge times against {shifts.size} shifts")
    frequencies = [measure._positive("tone frequency", frequency) for frequency in frequencies]
    span = float(np.ptp(times))
    if not span > 0:
        raise ToneError("the edges span no time")
    slowest = min(frequencies)
    if span * slowest < 0.5:
        raise ToneError(f"{span * 1e9:.1f} ns of edges hold under half a cycle of {slowest / 1e6:.3g} MHz")

    centred = (times - times.mean()) / span
    columns = [np.ones_like(times), centred]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, shifts, rcond=None)
    if rank < matrix.shape[1]:
        raise ToneError("the tones cannot be told apart from each other or from the slope over this window")

    residual = shifts - matrix @ solution
    variance = float(residual @ residual) / max(1, times.size - matrix.shape[1])
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    found = {}
    for number, frequency in enumerate(frequencies):
        first = 2 + 2 * number
        cosine, sine = solution[first], solution[first + 1]
        error = math.sqrt(covariance[first, first] + covariance[first + 1, first + 1])
        found[frequency] = (complex(cosine, -sine), error)
    return found, float(np.sqrt(np.mean(residual ** 2)))


def read_edges(path):
    """(clean, toned) CLKOUT edge times from a saved record, or ToneError."""
    try:
        record = json.loads(Path(path).read_text())
        clean, toned = record["clean_s"], record["toned_s"]
        frequencies = [float(frequency) for frequency in record["tones_hz"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ToneError(f"{path}: no edge record ({error})") from None
    try:
        return measure._edges("clean edges", clean, 2), measure._edges("toned edges", toned, 2), frequencies
    except ValueError as error:
        raise ToneError(f"{path}: {error}") from None


def tone_figures(clean, toned, frequencies, start=FIT_START, amplitude=TONE_V):
    """Peak time deviation at each tone and the fit's floor, from the two runs' CLKOUT edges."""
    clean = measure._edges("clean edges", clean, 2)
    period = measure.mean_period(clean)
    times, shifts = paired_shifts(clean, toned, period)
    inside = times >= start
    found, residual = fit_tones(times[inside], shifts[inside], frequencies)
    figures = {}
    for name, frequency in zip(("low", "high"), frequencies):
        phasor, error = found[frequency]
        figures[f"tone_{name}_mhz"] = frequency / 1e6
        figures[f"tone_{name}_ps"] = abs(phasor) * 1e12
        figures[f"tone_{name}_floor_ps"] = error * 1e12
        # the deviation per volt of VDD, whose tone is sin(2 pi f t)
        if amplitude > 0:
            per_volt = 1j * phasor / amplitude
            figures[f"tone_{name}_phase_deg"] = math.degrees(math.atan2(per_volt.imag, per_volt.real))
    figures["supply_tone_ps"] = max(figures["tone_low_ps"], figures["tone_high_ps"])
    figures["tone_floor_ps"] = max(figures["tone_low_floor_ps"], figures["tone_high_floor_ps"])
    figures["tone_residual_ps"] = residual * 1e12
    figures["tone_fit_edges"] = int(inside.sum())
    figures["tone_fit_ns"] = float(np.ptp(times[inside])) * 1e9
    return figures


def model_figures(corner, folder, frequencies):
    """The model's ps peak at the two tones, every path of the supply bench summed.

    The supply bench reports at its own list of frequencies, so the tones are added to that list
    for the call.
    """
    keys = [f"tone_sum_ps_at_{frequency / 1e6:g}mhz" for frequency in frequencies]
    reported = supply.REPORT_HZ
    supply.REPORT_HZ = tuple(reported) + tuple(frequencies)
    try:
        found = supply.measure(corner, folder, workers=1)
    finally:
        supply.REPORT_HZ = reported
    missing = [key for key in keys if key not in found]
    if missing:
        raise ToneError(f"the supply bench gave no {', '.join(missing)}")
    return [found[key] for key in keys]


def run_pair(decks, folder, minutes):
    """Run the clean and the toned deck side by side with one integration method, the next for both if either stops."""
    for method in loop.INTEGRATION_RETRIES:
        with ThreadPoolExecutor(max_workers=spice.pool_size(WORKERS)) as pool:
            futures = {name: pool.submit(loop.simulate, deck, folder / name, minutes, (method,))
                       for name, deck in decks.items()}
            errors = {}
            for name, future in futures.items():
                try:
                    future.result()
                except spice.SimulationError as error:
                    errors[name] = error
        if not errors:
            return method
        stopped = [name for name in errors if loop.TRANSIENT_STOPPED in read_log(folder / name)]
        if len(stopped) < len(errors):
            raise next(error for name, error in errors.items() if name not in stopped)
        print(f"tone: {' and '.join(stopped)} stopped with {method}, both run again with the next method", file=sys.stderr)
    raise spice.SimulationError(f"the tone runs stopped with every method of {loop.INTEGRATION_RETRIES}")


def read_log(folder):
    path = Path(folder) / "loop.log"
    return path.read_text() if path.exists() else ""


def preset(corner, folder):
    """Band and pump code as the loop bench calibrates them, and the oscillator deck's gain."""
    band, held = loop.calibrated_ring(corner, folder)
    _, _, gain, _ = loop.fit(held)
    _, code = loop.held_code(held, loop.DIVIDE, calibration.load_trim())
    return band, code, gain


def measure_tone(corner, folder, cycles=TONE_CYCLES, amplitude=TONE_V, model=True):
    vdd = spice.corners()[corner]["vdd"]
    low, high = tone_frequencies(corner)

    # The model's paths run beside the preset by hand, and after it under signoff, which gives the
    # bench one core.
    beside = model and spice.pool_size(WORKERS) > 1
    with ThreadPoolExecutor(max_workers=1) as side:
        modelled = side.submit(model_figures, corner, folder / "supply", (low, high)) if beside else None
        band, code, gain = preset(corner, folder)
        values = loop.locked_start(corner, folder, band, code, gain, DRIVE, cycles)
        model_ps = modelled.result() if beside else None
    if model and not beside:
        model_ps = model_figures(corner, folder / "supply", (low, high))

    deck = loop.loop_deck(loop.TRANSISTOR_DECK, corner, values)
    decks = {"clean": deck, "toned": toned_deck(deck, low, high, values["stop"], amplitude)}
    print(f"tone: {cycles} REF cycles from lock at band {band} and code {code}, {amplitude * 1e3:g} mV on VDD "
          f"at {low / 1e6:.2f} and {high / 1e6:.2f} MHz, against a clean run")
    began = time.monotonic()
    method = run_pair(decks, folder, minutes=30)
    minutes = (time.monotonic() - began) / 60

    waves = {name: loop.read_loop(folder / name) for name in decks}
    edges = {name: measure.crossings(waves[name]["time"], waves[name]["clkout"], vdd / 2, "rise") for name in decks}
    (folder / "tone_edges.json").write_text(json.dumps(
        {"clean_s": edges["clean"].tolist(), "toned_s": edges["toned"].tolist(), "tones_hz": [low, high]}))

    clean = waves["clean"]
    reference = measure.crossings(clean["time"], clean["ref"], vdd / 2, "rise")
    divided = measure.crossings(clean["time"], clean["div"], vdd / 2, "rise")
    errors = measure.phase_errors(reference, divided, loop.PERIOD)
    figures = {"band": band, "icp_code": code, "start_error_ps": errors[0] * 1e12, "end_error_ps": errors[-1] * 1e12,
               "tone_runs_minutes": minutes, "integration": loop.INTEGRATION_RETRIES.index(method)}
    figures.update(tone_figures(edges["clean"], edges["toned"], (low, high), amplitude=amplitude))
    if model_ps is not None:
        for name, value in zip(("low", "high"), model_ps):
            figures[f"model_tone_{name}_ps"] = value
            figures[f"tone_{name}_against_model"] = figures[f"tone_{name}_ps"] / value
    return figures


RESULTS_HEADER = ("| Corner | Revision | Tones, MHz | Transistors, ps peak | Model, ps peak | Transistors over model "
                  "| Fit floor, ps | CPU minutes |")


def revision():
    """The checked-out commit, marked when tracked files have changed."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise ToneError(f"git {arguments[0]} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    return f"uncommitted on {commit}" if git("status", "--porcelain", "--untracked-files=no") else commit


def result_row(corner, figures, circuits):
    def pair(name, digits):
        low, high = figures[name.format("low")], figures[name.format("high")]
        return f"{low:.{digits}f} / {high:.{digits}f}"

    model = pair("model_tone_{}_ps", 1) if "model_tone_low_ps" in figures else "not run"
    ratio = pair("tone_{}_against_model", 2) if "model_tone_low_ps" in figures else "not run"
    return (f"| {corner} | {circuits} | {pair('tone_{}_mhz', 2)} | {pair('tone_{}_ps', 2)} | {model} | {ratio} "
            f"| {figures['tone_floor_ps']:.3f} | {figures['cpu_minutes']:.1f} |")


def recorded(text, corner, row):
    """The record's text with the corner's row of the results table replaced, or added at the table's end."""
    lines = text.split("\n")
    if lines.count(RESULTS_HEADER) != 1:
        raise ToneError("the record has no single results table to write into")
    start = lines.index(RESULTS_HEADER) + 2
    if start > len(lines) or not lines[start - 1].startswith("|---"):
        raise ToneError("the record's results table has no rule under its heading")
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    found = [number for number in range(start, end) if lines[number].startswith(f"| {corner} |")]
    if len(found) > 1:
        raise ToneError(f"the record's results table has {len(found)} rows for {corner}")
    if found:
        lines[found[0]] = row
    else:
        lines.insert(end, row)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--cycles", type=int, default=TONE_CYCLES, help="REF cycles from lock")
    parser.add_argument("--amplitude", type=float, default=TONE_V, help="each tone's peak in V; 0 for the fit's floor")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's figures")
    parser.add_argument("--out", help="run folder (default build/run/tone/CORNER)")
    parser.add_argument("--record", help="write the corner's row into this record's results table")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "tone" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        circuits = revision() if arguments.record else None
        figures = measure_tone(corner, folder, arguments.cycles, arguments.amplitude, not arguments.no_model)
        figures["cpu_minutes"] = spice.cpu_minutes()
        loop.print_figures(figures)
        if arguments.record:
            path = Path(arguments.record)
            path.write_text(recorded(path.read_text(), corner, result_row(corner, figures, circuits)))
    except (spice.SimulationError, ToneError, supply.SupplyError, ValueError, OSError) as error:
        sys.exit(f"tone: {error}")


if __name__ == "__main__":
    main()
