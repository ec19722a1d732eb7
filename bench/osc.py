#!/usr/bin/env python3
"""Oscillator bench: every band of the ring at both control limits and the common mode."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice  # noqa: E402
from bench.measure import crossings, read_wrdata, tone_deviation  # noqa: E402

BANDS = tuple(range(64))
VDIFFS = (-0.25, 0.0, 0.25)
WORKERS = 4
CHUNKS = 4
TARGET_GHZ = 6.25

# 1/f in 1/GHz at the common mode as a cubic in the band, only to size the transients. The
# tt and ss fits are to the bench's runs of revision 82eda0d, with the ring reference that
# follows the capacitors. ff stopped there on band 0 at -250 mV with the fit of the earlier
# bias, so it takes tt's fit with periods 8% longer.
PERIOD_FIT = {
    "tt": (0.1031, 0.001838, 8.258e-06, -5.909e-08),
    "ss": (0.09764, 0.001559, 1.69e-05, -1.116e-07),
    "ff": (0.1113, 0.001985, 8.919e-06, -6.382e-08),
}
FIT_PASSIVES = {"tt": (1.0, 1.0), "ss": (1.2, 1.2), "ff": (0.8, 0.8)}

# With the ring reference the control moves a band down by up to 8 % of its centre at -0.25 V
# at ss, 14 % at tt and 27 % at ff (the wire-load runs of 7f36cc2), because the V2I's halves
# follow the resistors while the floor follows the capacitors. The fit is within 2 % and the
# drift runs' temperature and supply move a band by up to 6 % either way. Each transient's
# step allows 5 % above its estimate and its window 15 % below.
CONTROL_SHARE = {"tt": 0.6, "ss": 0.36, "ff": 1.1}
FAST_MARGIN = 1.05
SLOW_MARGIN = 0.85

# drift margin
SERVED_GHZ = (5.0, 7.0)
COUNT_CYCLES = 256
TEMPERATURES = (-40, 125)
SUPPLIES = (0.665, 0.735)
CONDITIONS = ("cold", "hot", "vlow", "vhigh")

RING_DECK = Path(__file__).resolve().with_name("osc_ring.sp")
SETTLE_DECK = Path(__file__).resolve().with_name("osc_settle.sp")

# By 0.25 ns IRING has settled to within 0.1 % of the ring's frequency (band 0 at +250 mV,
# slowest at ss), so two periods are timed from the first crossing of either direction
# after START.
START = 0.25e-9
PERIODS = 2
STEPS_PER_CYCLE = 50

# The output buffer's supply has not settled by START: at ss it draws about 70 uA over
# 0.3 to 0.8 ns and about 110 uA from 1 ns on (band 10), while its AC-coupled input finds
# its trip point. The supplies are read in a run of their own from 2 ns.
SETTLED_START = 2e-9
SETTLED_PERIODS = 8

# The prescaler's fast internal edges can stop a transient on "timestep too small" at any
# step size once Newton fails, so a band that stops is run again with the 2 ps step that
# the divider's speed sweep needed. The limits keep such reruns rare. The fast models'
# edges stopped 34 of the 48 transients of bands 16 to 63 at -250 mV at 4 ps, 17 at 3 ps
# and none at 2.5 ps.
MAX_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 2.5e-12}
RETRY_STEP = 2e-12
REACHED_TOLERANCE = 1e-9
STOP_MESSAGES = re.compile(r"(?im)^.*(timestep too small|tran simulation\(s\) aborted).*$")
LAST_STOP_MESSAGE = re.compile(r'(?m)^Error: incomplete or empty netlist\n\s+or no "\.plot", "\.print", or "\.fourier" '
                               r"lines in batch mode;\nno simulations run!$")


def estimate_ghz(corner, band, vdiff=0.0):
    """Expected frequency, for sizing a transient only."""
    centre = 1 / sum(coefficient * band ** power for power, coefficient in enumerate(PERIOD_FIT.get(corner, PERIOD_FIT["tt"])))
    return centre * (1 + CONTROL_SHARE.get(corner, max(CONTROL_SHARE.values())) * vdiff)


def header_parameter(text, name):
    """One positive .param value of a header's text, or ValueError."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"the header sets {name} {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"the header's {name} is {found[0]!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"the header's {name} is {value}, not a positive number")
    return value


def header_text(corner):
    """The header that the decks run with, signoff's file when it runs us."""
    text = spice.header(corner)
    included = re.fullmatch(r'\.include "(.+)"\n', text)
    if included:
        try:
            text = Path(included.group(1)).read_text()
        except OSError as error:
            raise ValueError(f"cannot read the header {included.group(1)} ({error})") from None
    return text


def header_passives(corner):
    """(rscale, cscale) of the header that the decks run with, signoff's file when it runs us."""
    text = header_text(corner)
    return header_parameter(text, "rscale"), header_parameter(text, "cscale")


def period_span(corner):
    """Least and greatest factor by which the header's passives can move the ring's period from the fit.

    The ring's capacitors follow cscale and its current follows 1/rscale, each only in part,
    so the period moves by no more than either factor alone or their product. The windows are
    sized for the longest period and the steps for the shortest.
    """
    fit_rscale, fit_cscale = FIT_PASSIVES.get(corner, FIT_PASSIVES["tt"])
    rscale, cscale = header_passives(corner)
    factors = (1.0, rscale / fit_rscale, cscale / fit_cscale, rscale * cscale / (fit_rscale * fit_cscale))
    return min(factors), max(factors)


def band_runs(corner, band, vdiff, label, span, limit=None, supply=None, temperature=None,
              start=START, periods=PERIODS):
    """Control lines that set one band's code and control, run its transient and echo its figures.

    span is period_span(corner) and limit the largest step, the corner's own by default.
    supply and temperature, where given, replace the corner's own. alterparam needs a reset,
    and a reset puts the temperature back to the header's, so the temperature is set after
    it. The ring is timed over periods from its first crossing after start.
    """
    shortest, longest = span
    gigahertz = estimate_ghz(corner, band, vdiff) * 1e9
    slow_period = longest / (SLOW_MARGIN * gigahertz)
    fast_period = shortest / (FAST_MARGIN * gigahertz)
    stop = start + (periods + 0.7) * slow_period
    step = min(fast_period / STEPS_PER_CYCLE, limit or MAX_STEP.get(corner, min(MAX_STEP.values())))
    lines = [f"alterparam band={band}", f"alterparam vdiff={vdiff}"]
    if supply is not None:
        lines.append(f"alterparam vdd={supply}")
    lines.append("reset")
    if temperature is not None:
        lines.append(f"option temp={temperature}")
    lines += [
        f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
        f"let reached_{label} = time[length(time) - 1] / {stop:.3e}",
        f'echo "reached_{label} = $&reached_{label}"',
        f"if reached_{label} > {1 - REACHED_TOLERANCE}",
        f"meas tran ring_supply avg v(iring) from={start:.3e} to={stop:.3e}",
        "let level = ring_supply / 2",
        f"meas tran first when v(ringout)=$&level cross=1 td={start:.3e}",
        f"meas tran last when v(ringout)=$&level cross={2 * periods + 1} td={start:.3e}",
        "meas tran ring_current avg i(vring) from=$&first to=$&last",
        "meas tran buffer_current avg i(vbuf) from=$&first to=$&last",
        f"let freq_{label} = {periods} / (last - first) / 1e9",
        f"let supply_{label} = -ring_current * 1e6",
        f"let buffer_{label} = -buffer_current * 1e6",
        f'echo "freq_{label} = $&freq_{label}"',
        f'echo "supply_{label} = $&supply_{label}"',
        f'echo "buffer_{label} = $&buffer_{label}"',
        f'echo "iring_{label} = $&ring_supply"',
        "end",
        "destroy all",
    ]
    return lines


def plain_deck(path):
    """(title, circuit, control lines) of a plain deck file: its first line, the lines up to its
    control section and the lines inside it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read the deck {path} ({error})") from None
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{path} has no title line")
    marks = [line.strip().lower() for line in lines]
    if marks.count(".control") != 1 or marks.count(".endc") != 1 or marks.index(".endc") < marks.index(".control"):
        raise ValueError(f"{path} has no single control section")
    start, end = marks.index(".control"), marks.index(".endc")
    return lines[0], "\n".join(lines[1:start]).strip("\n") + "\n", lines[start + 1:end]


def deck_text(corner, path, blocks, control=None):
    """A plain deck at a corner with the blocks' netlist, and its control section replaced where control is given."""
    title, body, own = plain_deck(path)
    return (f"{title}\n{spice.header(corner)}{spice.netlist(blocks)}{body}"
            + "\n".join([".control", *(own if control is None else control), ".endc"]) + "\n.end\n")


def ring_deck(corner, control):
    return deck_text(corner, RING_DECK, ["bias", "ringref", "ringref_mean", "v2i", "ldo", "ring", "outbuf", "prescaler"], control)


def deck(corner, bands, vdiff, limit=None):
    """One ngspice deck that runs a transient for each band at one control offset."""
    span = period_span(corner)
    return ring_deck(corner, [line for band in bands for line in band_runs(corner, band, vdiff, f"b{band}", span, limit)])


def drift_point(corner, condition):
    """(temperature, supply) of a drift condition at a corner."""
    entry = spice.corners()[corner]
    points = {"cold": (TEMPERATURES[0], entry["vdd"]), "hot": (TEMPERATURES[1], entry["vdd"]),
              "vlow": (entry["temp"], SUPPLIES[0]), "vhigh": (entry["temp"], SUPPLIES[1])}
    if condition not in points:
        raise ValueError(f"no drift condition {condition!r}")
    return points[condition]


def drift_deck(corner, bands, condition, limit=None):
    """One deck that runs each band at the common mode at one temperature or supply end.

    signoff's header fixes the corner's temperature and supply, so both are moved inside
    the control section.
    """
    temperature, vdd = drift_point(corner, condition)
    supply = vdd if condition in ("vlow", "vhigh") else None
    span = period_span(corner)
    control = [line for band in bands
               for line in band_runs(corner, band, 0.0, f"{condition}_b{band}", span, limit, supply, temperature)]
    return ring_deck(corner, control), temperature


def analysis_temperatures(log):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]


def run_bands(bands, labels, make_deck, folder, name):
    """Run a deck of the bands' transients. Returns (log, bands of the deck, bands taken from it) of each deck run.

    A transient that stops on "timestep too small" leaves reached_LABEL short of 1, and only
    then are those bands run again in a second deck at RETRY_STEP. When the deck's last
    transient stops, ngspice also exits with code 1 and finds no simulation run. Any other
    failure raises.
    """
    bands = list(bands)
    try:
        return [(spice.run(make_deck(bands, None), Path(folder) / name, name, minutes=10), bands, bands)]
    except spice.SimulationError as error:
        failure = error
        log_path = Path(folder) / name / f"{name}.log"
        if not log_path.exists():
            raise
        log = log_path.read_text()
    found = spice.values(log)
    reached = {band: found.get(f"reached_{labels[band]}") for band in bands}
    stopped = [band for band in bands if reached[band] is not None and reached[band] < 1 - REACHED_TOLERANCE]
    if not stopped:
        raise failure
    rest = STOP_MESSAGES.sub("", log)
    if stopped[-1] == bands[-1]:
        rest = LAST_STOP_MESSAGE.sub("", rest)
    elif "exit code" in str(failure):
        raise failure
    if (spice.FAILURES.search(rest) or any(value is None for value in reached.values())
            or len(stopped) != len(re.findall(r"(?i)timestep too small", log))):
        raise spice.SimulationError(f"{name}: a transient failed other than by its step (see {log_path})")
    retry = f"{name}_retry"
    kept = [band for band in bands if band not in stopped]
    return [(log, bands, kept), (spice.run(make_deck(stopped, RETRY_STEP), Path(folder) / retry, retry, minutes=10), stopped, stopped)]


def band_values(runs, labels, names, job):
    """{band: [value of each name]} from run_bands' logs, or SimulationError when one is missing."""
    result = {}
    for log, _, bands in runs:
        found = spice.values(log)
        for band in bands:
            keys = [f"{name}_{labels[band]}" for name in names]
            missing = [key for key in keys if key not in found]
            if missing:
                raise spice.SimulationError(f"{job}: no {', '.join(missing)} in the log")
            if found[f"reached_{labels[band]}"] < 1 - REACHED_TOLERANCE:
                raise spice.SimulationError(f"{job}: the transient of band {band} stopped early")
            result[band] = [found[key] for key in keys]
    return result


def run_job(corner, bands, vdiff, folder):
    """Run one deck and return {band: (GHz, ring supply uA, buffer supply uA, mean IRING V)}."""
    name = f"osc_{'m' if vdiff < 0 else 'p'}{abs(vdiff) * 1000:03.0f}_b{bands[0]:02d}"
    labels = {band: f"b{band}" for band in bands}
    runs = run_bands(bands, labels, lambda part, limit: deck(corner, part, vdiff, limit), folder, name)
    values = band_values(runs, labels, ("reached", "freq", "supply", "buffer", "iring"), name)
    return {band: tuple(values[band][1:]) for band in bands}


def settled_supplies(corner, band, folder):
    """(GHz, ring supply uA, buffer supply uA) of one band at the common mode, timed after
    the output buffer's input has settled."""
    name = f"osc_settled_b{band:02d}"
    labels = {band: f"settled_b{band}"}
    span = period_span(corner)
    runs = run_bands([band], labels, lambda part, limit: ring_deck(corner, band_runs(
        corner, band, 0.0, labels[band], span, limit, start=SETTLED_START, periods=SETTLED_PERIODS)), folder, name)
    return tuple(band_values(runs, labels, ("reached", "freq", "supply", "buffer"), name)[band][1:])


def measure(corner, bands=BANDS, vdiffs=VDIFFS, folder=None, workers=WORKERS):
    """Frequency and supply of each (band, vdiff), in GHz and uA, from parallel ngspice runs."""
    folder = Path(folder or spice.ROOT / "build" / "run" / "osc" / corner)
    bands = list(bands)
    size = max(1, math.ceil(len(bands) / CHUNKS))
    jobs = [(bands[index:index + size], vdiff) for vdiff in vdiffs for index in range(0, len(bands), size)]
    table = {}
    with ThreadPoolExecutor(max_workers=spice.pool_size(workers)) as pool:
        futures = [(vdiff, pool.submit(run_job, corner, part, vdiff, folder)) for part, vdiff in jobs]
        for vdiff, future in futures:
            for band, figures in future.result().items():
                table[band, vdiff] = figures
    return table


def run_drift_job(corner, bands, condition, folder):
    """Run one drift deck and return {band: GHz}. The log must show every transient at the
    wanted temperature, because a temperature option that ngspice ignored would pass silently."""
    temperature = drift_point(corner, condition)[0]
    name = f"osc_{condition}_b{bands[0]:02d}"
    labels = {band: f"{condition}_b{band}" for band in bands}
    runs = run_bands(bands, labels, lambda part, limit: drift_deck(corner, part, condition, limit)[0], folder, name)
    for log, part, _ in runs:
        seen = analysis_temperatures(log)
        if len(seen) != len(part) or any(abs(value - temperature) > 1e-6 for value in seen):
            raise spice.SimulationError(f"{name}: transients ran at {seen} C, not {len(part)} at {temperature} C")
    values = band_values(runs, labels, ("reached", "freq"), name)
    return {band: values[band][1] for band in bands}


def measure_drift(corner, bands, table, folder=None, workers=WORKERS, middle=VDIFFS[1]):
    """Centre frequency in GHz of each band at each drift condition: {band: {condition: GHz}}.

    A condition that is the corner's own temperature and supply (hot and vlow at ss, cold and
    vhigh at ff) is the same run as the table's centre, so the table's value is taken.
    """
    folder = Path(folder or spice.ROOT / "build" / "run" / "osc" / corner)
    bands = list(bands)
    entry = spice.corners()[corner]
    own = (entry["temp"], entry["vdd"])
    drift = {band: {} for band in bands}
    runs = []
    for condition in CONDITIONS:
        if drift_point(corner, condition) == own:
            for band in bands:
                drift[band][condition] = table[band, middle]
        else:
            runs.append(condition)
    with ThreadPoolExecutor(max_workers=spice.pool_size(workers)) as pool:
        futures = [(condition, pool.submit(run_drift_job, corner, bands, condition, folder)) for condition in runs]
        for condition, future in futures:
            for band, gigahertz in future.result().items():
                drift[band][condition] = gigahertz
    return drift


def sweep(corner, bands=BANDS, vdiffs=VDIFFS, folder=None):
    """Frequency in GHz of each (band, vdiff)."""
    return {key: figures[0] for key, figures in measure(corner, bands, vdiffs, folder).items()}


def frequency(corner, band, vdiff, folder=None):
    """Frequency in GHz of one band at one differential control voltage."""
    return sweep(corner, [band], [vdiff], folder)[band, vdiff]


def checked(table, bands, vdiffs):
    """The table's frequencies, or ValueError when one is missing or not a positive number."""
    for band in bands:
        for vdiff in vdiffs:
            value = table.get((band, vdiff))
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"band {band} at {vdiff:+.3f} V has no valid frequency ({value!r})")
    return table


def summary(table, low=VDIFFS[0], middle=VDIFFS[1], high=VDIFFS[-1]):
    """Range, band overlap, centres and gains from a {(band, vdiff): GHz} table.

    Band k+1 is the slower neighbour of band k. Their overlap is how far band k+1's top,
    at the high control limit, lies above band k's bottom, at the low limit, as a
    percentage of band k's centre. A negative overlap is a gap.
    """
    bands = sorted({band for band, _ in table})
    checked(table, bands, (low, middle, high))
    figures = {
        "f_low_ghz": min(table[band, low] for band in bands),
        "f_high_ghz": max(table[band, high] for band in bands),
    }
    overlaps = {band: 100 * (table[band + 1, high] - table[band, low]) / table[band, middle]
                for band in bands if band + 1 in bands}
    if overlaps:
        worst = min(overlaps, key=overlaps.get)
        figures["overlap_min_pct"] = overlaps[worst]
        figures["overlap_min_band"] = worst
    for band in bands:
        figures[f"centre_ghz_b{band}"] = table[band, middle]
        figures[f"kvco_ghz_per_v_b{band}"] = (table[band, high] - table[band, low]) / (high - low)
        figures[f"low_ghz_b{band}"] = table[band, low]
        figures[f"high_ghz_b{band}"] = table[band, high]
    nearest = min(bands, key=lambda band: abs(table[band, middle] - TARGET_GHZ))
    figures["band_nearest_6g25"] = nearest
    figures["kvco_ghz_per_v_nearest"] = figures[f"kvco_ghz_per_v_b{nearest}"]
    figures["vdiff_at_6g25"] = crossing(table, nearest, (low, middle, high), TARGET_GHZ)
    return figures


def crossing(table, band, vdiffs, target):
    """Control voltage at which a band reaches target, by linear interpolation, or None."""
    points = [(vdiff, table[band, vdiff]) for vdiff in vdiffs]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def serving_bands(table, middle=VDIFFS[1], served=SERVED_GHZ):
    """Bands that are the nearest by centre to some frequency of the served range."""
    centres = sorted(((table[band, middle], band) for band in {band for band, _ in table}))
    low, high = served
    serving = []
    for index, (centre, band) in enumerate(centres):
        below = (centres[index - 1][0] + centre) / 2 if index > 0 else -math.inf
        above = (centre + centres[index + 1][0]) / 2 if index + 1 < len(centres) else math.inf
        if below <= high and above >= low:
            serving.append(band)
    if not serving:
        raise ValueError(f"no band serves {low} to {high} GHz")
    return sorted(serving)


def valid(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} has no valid frequency ({value!r})")
    return value


def drift_margin(table, drift, low=VDIFFS[0], middle=VDIFFS[1], high=VDIFFS[-1]):
    """Tuning left at the worst lock point less the temperature and supply moves, per serving band.

    table is {(band, vdiff): GHz} over every band, drift is {band: {condition: GHz}} for at
    least the serving bands. The lock point can sit half a step from the centre towards either
    neighbour after the search, and one count (1/256) further out.
    """
    bands = sorted({band for band, _ in table})
    checked(table, bands, (low, middle, high))
    order = [band for _, band in sorted((table[band, middle], band) for band in bands)]
    if len(order) < 2:
        raise ValueError("the drift margin needs at least two bands")
    figures = {}
    margins = {}
    for band in serving_bands(table, middle):
        centre = table[band, middle]
        position = order.index(band)
        slower = table[order[position - 1], middle] if position > 0 else None
        faster = table[order[position + 1], middle] if position + 1 < len(order) else None
        up_step = (faster if faster is not None else 2 * centre - slower) - centre
        down_step = centre - (slower if slower is not None else 2 * centre - faster)
        upper = (centre + up_step / 2) * (1 + 1 / COUNT_CYCLES)
        lower = (centre - down_step / 2) * (1 - 1 / COUNT_CYCLES)
        tuning = 100 * min((table[band, high] - upper) / upper, (lower - table[band, low]) / lower)

        moves = drift.get(band)
        if not isinstance(moves, dict):
            raise ValueError(f"band {band} has no drift runs")
        ends = {condition: valid(moves.get(condition), f"band {band} {condition}") for condition in CONDITIONS}
        temperature = 100 * abs(ends["hot"] - ends["cold"]) / centre
        supply = 100 * abs(ends["vhigh"] - ends["vlow"]) / centre

        margins[band] = tuning - temperature - supply
        figures[f"centre_cold_ghz_b{band}"] = ends["cold"]
        figures[f"centre_hot_ghz_b{band}"] = ends["hot"]
        figures[f"centre_vlow_ghz_b{band}"] = ends["vlow"]
        figures[f"centre_vhigh_ghz_b{band}"] = ends["vhigh"]
        figures[f"tuning_left_pct_b{band}"] = tuning
        figures[f"drift_temp_pct_b{band}"] = temperature
        figures[f"drift_vdd_pct_b{band}"] = supply
    worst = min(margins, key=margins.get)
    figures["drift_margin_pct"] = margins[worst]
    figures["drift_margin_band"] = worst
    return figures


# floor settling
SETTLE_BAND = 0.01
INJECTION_DELAY = 10e-9
BEFORE_FALL = 1e-9


# The switched reference starts from the averaged view's operating point with SETTLE high and
# runs SWITCHED_RUN at 5 ps steps. Its current is averaged over the last SETTLED_SPAN. From 20 ps
# up the clock gates stopped on "timestep too small" at REF's edges, and at 10 ps, the model
# bench's ripple step, the current moved by 12 ppm at ff against 5 ps.
REFERENCE_NODES = ("vres", "sense", "fpref", "pfalla", "nsum", "suma", "sinka", "trimtop", "trim", "psum", "psumb")
# The rail joined the reference's nodes after the switched run at ff found no operating point
# with the reference's nodes held and VREG free (CI's run of 1ce39fa).
TOP_NODES = ("pfloor", "vreg")
SWITCHED_RUN = 200e-9
SETTLED_SPAN = 100e-9
SWITCHED_STEP = 5e-12
HELD_LEVELS = {"low": 0, "high": 1}

# With REF held the floor settles within 1 us of EN's rise with SETTLE high.
HELD_RUN = 1.5e-6


SHUNTS = ("rshunt=1e9", "rshunt=1e10")


def settle_deck(corner, final=False, held=None, start=None):
    """The start-up transient from EN's rise, with the ring reference's averaged view.

    final gives the averaged view's operating point, enabled with SETTLE low, and echoes the
    reference's node voltages. held (0 or 1) runs the switched view with REF held at that
    level. start, the {node: volts} of such an operating point, runs the switched view with
    REF from there, SETTLE held high, and echoes its mean current.

    The final current has its own run, because an operating point solved with a second copy
    beside the disabled one left that copy's PFLOOR 11 mV off (ss, with the bypass's gate on VSS).
    """
    control = None
    values = {}
    if final:
        control = ["alterparam final=1", "reset", "op", "let final = i(viring)", "echo floor_final_a = $&final"]
        for node in (*TOP_NODES, *(f"xringref.{name}" for name in REFERENCE_NODES)):
            label = node.replace("xringref.", "")
            control += [f"let node_{label} = v({node})", f'echo "node_{label} = $&node_{label}"']
    if held is not None:
        values.update(refmean=0, refrun=0, reflevel=int(held))
        control = [f"tran 10p {HELD_RUN:.4e} 0 1n",
                   f"meas tran held_a avg i(viring) from={HELD_RUN - SETTLED_SPAN:.4e} to={HELD_RUN:.4e}",
                   "echo held_a = $&held_a"]
    if start is not None:
        values.update(refmean=0, refrun=1, final=1, bypass=1)
        control = ["option method=trap", f"tran 1p {SWITCHED_RUN:.4e} 0 {SWITCHED_STEP:.4e}",
                   f"meas tran switched_a avg i(viring) from={SWITCHED_RUN - SETTLED_SPAN:.4e} to={SWITCHED_RUN:.4e}",
                   "echo switched_a = $&switched_a"]
    text = deck_text(corner, SETTLE_DECK, ["bias", "ringref", "ringref_mean", "v2i", "ldo"], control)
    text = spice.with_parameters(text, values, lambda value: f"{value:g}")
    if final:
        # The transients need the 1 GOhm node shunts to converge, but in the final operating
        # point the shunts draw through the reference's resistors, which moved the ring current
        # by 1.3% at ff with passives 1.2 (0.9% at ff). 10 GOhm moves it by 0.09% against
        # 1 TOhm at ff, where 1 TOhm and 100 GOhm found no operating point once the reference
        # had its start-up pull-down, as in the oscillator decks.
        if text.count(SHUNTS[0]) != 1:
            raise ValueError(f"the settle deck's options do not hold {SHUNTS[0]} once")
        text = text.replace(*SHUNTS)
    if start is not None:
        missing = [name for name in (*TOP_NODES, *REFERENCE_NODES) if name not in start]
        if missing:
            raise ValueError(f"no starting voltage for {', '.join(missing)}")
        lines = [f".ic v({name if name in TOP_NODES else 'xringref.' + name})={start[name]:.6g}" for name in (*TOP_NODES, *REFERENCE_NODES)]
        text = text.replace("\n.options ", "\n" + "\n".join(lines) + "\n.options ", 1)
    return text


def read_settle(path):
    """Time and the waves of a settle run's wrdata file, by name."""
    time, waves = read_wrdata(path, 4)
    return time, dict(zip(("enable", "settle", "floor", "current"), waves))


def settle_time(time, current, final, start, band=SETTLE_BAND):
    """Seconds from start until current stays within band times |final| to the end of the trace."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise ValueError(f"time has {time.size} samples and the current {current.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("the settle trace is not finite")
    if not (math.isfinite(final) and final != 0):
        raise ValueError(f"final current {final!r} is not a finite nonzero number")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s is outside the trace")
    error = np.abs(current - final) - band * abs(final)
    # A current still outside the band at the end has not settled within the run, and the
    # whole span from start is given, a lower bound that fails any limit shorter than the run.
    if error[-1] > 0:
        return float(time[-1] - start)
    outside = np.flatnonzero((error > 0) & (time >= start))
    if not outside.size:
        return 0.0

    # back into the band between the last sample outside and the next
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def settle_figures(time, waves, final):
    """Settling from EN's rise and the step when SETTLE falls, from a settle run's waves and the final current."""
    time = np.asarray(time, dtype=float)
    for name in ("enable", "settle", "floor", "current"):
        if name not in waves or np.asarray(waves[name]).size != time.size:
            raise ValueError(f"the settle run has no {name} wave of {time.size} samples")
    high = np.max(waves["enable"])
    rises = crossings(time, waves["enable"], high / 2, "rise")
    if rises.size != 1:
        raise ValueError(f"EN rises {rises.size} times in the settle run, once expected")
    enable = rises[0]
    falls = crossings(time, waves["settle"], high / 2, "fall")
    falls = falls[falls > enable]
    if falls.size != 1:
        raise ValueError(f"SETTLE falls {falls.size} times after EN rises, once expected")
    fall = falls[0]

    before, after = fall - BEFORE_FALL, fall + INJECTION_DELAY
    if not (time[0] <= before and after <= time[-1]):
        raise ValueError("the settle run ends too soon after SETTLE falls")
    settle = settle_time(time, waves["current"], final, enable)
    floor = [float(np.interp(moment, time, waves["floor"])) for moment in (before, after)]
    current = [float(np.interp(moment, time, waves["current"])) for moment in (before, after)]
    return {"floor_settle_us": settle * 1e6,
            "floor_settled_at_fall_pct": 100 * abs(current[0] / final - 1),
            "floor_injection_mv": 1e3 * (floor[1] - floor[0]),
            "floor_injection_ppm": 1e6 * (current[1] - current[0]) / abs(final),
            "floor_current_ua": 1e6 * abs(final)}


def reference_figures(switched, averaged, held):
    """The switched reference's ring current against its averaged view's, and the ring current
    with REF held low and high, in uA and as ratios to the averaged view's."""
    for name, value in [("switched", switched), ("averaged", averaged), *held.items()]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the {name} current is {value!r}, not a number")
    if averaged == 0:
        raise ValueError("the averaged view carries no current")
    figures = {"ref_mean_ua": 1e6 * abs(averaged), "ref_switched_ua": 1e6 * abs(switched), "ref_ratio": switched / averaged}
    for level, value in held.items():
        figures[f"ref_held_{level}_ua"] = 1e6 * abs(value)
        figures[f"ref_held_{level}_ratio"] = value / averaged
    return figures


def values_with_retry(text, folder, name):
    """The echoed values of a settle-deck run, repeated without noopiter if the first run fails.

    The deck starts its operating point from gmin stepping (noopiter), because with EN low and
    REF held it went to NaN at tt from a plain first iteration. Gmin stepping went to NaN in
    its turn at the two cold crossings (REF held) and at ff (the averaged view's final point,
    once the ring reference had its start-up pull-down), where the plain iteration converges.
    """
    try:
        return spice.values(spice.run(text, folder, name, minutes=5))
    except spice.SimulationError:
        if not spice.NOOPITER.search(text):
            raise
    plain = spice.NOOPITER.sub(r"\1", text, count=1)
    return spice.values(spice.run(plain, folder, f"{name}_plain", minutes=5))


def held_current(corner, level, folder, name):
    """The mean current of a run from EN's rise with REF held at level, or None."""
    return values_with_retry(settle_deck(corner, held=level), folder, name).get("held_a")


def final_point(corner, folder, nodes=()):
    """Values of the averaged view's final operating point, which must hold its current and the named nodes."""
    found = values_with_retry(settle_deck(corner, final=True), folder, "final")
    missing = [name for name in ("floor_final_a", *(f"node_{node}" for node in nodes)) if name not in found]
    if missing:
        raise spice.SimulationError(f"{folder}: no {', '.join(missing)} in the log")
    return found


def floor_settling(corner, folder):
    """Figures of the floor's settling from EN's rise at one corner, on the averaged view."""
    run_folder = Path(folder) / "settle"
    final = final_point(corner, run_folder)["floor_final_a"]
    waves = run_folder / "settle.txt"
    waves.unlink(missing_ok=True)
    spice.run(settle_deck(corner), run_folder, "settle", minutes=5)
    return settle_figures(*read_settle(waves), final)


def reference_check(corner, folder):
    """The switched ring reference against its averaged view at one corner.

    The switched view runs from the averaged view's operating point with REF running, and from
    EN's rise with REF held low and held high.
    """
    run_folder = Path(folder) / "reference"
    nodes = (*TOP_NODES, *REFERENCE_NODES)
    found = final_point(corner, run_folder, nodes)
    start = {name: found[f"node_{name}"] for name in nodes}
    switched = spice.values(spice.run(settle_deck(corner, start=start), run_folder, "switched", minutes=5)).get("switched_a")
    held = {level: held_current(corner, value, run_folder, f"held_{level}") for level, value in HELD_LEVELS.items()}
    if switched is None or None in held.values():
        raise spice.SimulationError(f"{run_folder}: no switched_a or held_a in the logs")
    return reference_figures(switched, found["floor_final_a"], held)


# supply tone
SUPPLY_TONE_HZ = 10e6
SUPPLY_TONE_V = 0.01
SUPPLY_SKIP = 50e-9
SUPPLY_TONE_PERIODS = 2
SUPPLY_SOURCE = "vring VDDRING 0 {vdd}"


def supply_sensitivity(corner, band, folder, tone_hz=SUPPLY_TONE_HZ):
    """The ring's peak frequency deviation per volt of a sine on the ring's supply, in Hz/V.

    The bias, ring reference, V2I and ring share VDDRING, which carries the tone, and the
    control sits at the common mode. The first SUPPLY_SKIP of the run is left out.
    """
    stop = SUPPLY_SKIP + SUPPLY_TONE_PERIODS / tone_hz
    step = min(1 / (estimate_ghz(corner, band) * 1e9 * FAST_MARGIN * STEPS_PER_CYCLE), MAX_STEP.get(corner, 2e-12))
    control = [f"alterparam band={band}", "alterparam vdiff=0", "reset", f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
               "wrdata supply.txt v(ringout) v(iring)"]
    text = ring_deck(corner, control)
    if text.count(SUPPLY_SOURCE) != 1:
        raise ValueError(f"the ring deck does not hold '{SUPPLY_SOURCE}' once")
    text = text.replace(SUPPLY_SOURCE, f"vring VDDRING 0 sin({{vdd}} {SUPPLY_TONE_V} {tone_hz:g})")
    run_folder = Path(folder) / f"supply_b{band:02d}"
    spice.run(text, run_folder, "supply", minutes=10)
    time, (output, level) = read_wrdata(run_folder / "supply.txt", 2)
    edges = crossings(time, output, float(np.mean(level[time >= SUPPLY_SKIP])) / 2, "rise")
    return tone_deviation(edges, tone_hz, SUPPLY_SKIP) / SUPPLY_TONE_V


# headroom
HEADROOM_DECK = Path(__file__).resolve().with_name("osc_headroom.sp")
HEADROOM_SUPPLY = 0.665
HEADROOM_TEMPERATURE = 125
HEADROOM_NAMES = ("floor", "mirout", "gm", "tail")
HEADROOM_BLOCKS = ("ringref_mean", "v2i")
HEADROOM_OFF_AMPS = 1e-7

# Every device of these instances is either judged by the row or excluded with its reason, so a
# device added to either block fails the bench until it is placed in one of the two lists.
HEADROOM_CLASSIFIED = ("ringref", "v2i")
HEADROOM_JUDGED = ("ringref_vgs", "ringref_follow", "ringref_ffeed", "ringref_pfallb", "ringref_sinka", "ringref_steal",
                   "v2i_floor2", "v2i_feed2", "v2i_gmp", "v2i_gmn", "v2i_tailp", "v2i_mirout")

# excluded from the row
DIODE = "a diode, whose own current sets its Vds"
LOWER_HALF = "the lower half of a stacked device, in triode by design"
SWITCH = "a switch or logic gate"
START_UP = "start-up circuit, off or fading out once running"
HEADROOM_EXCLUDED = {
    **{f"ringref_{name}": SWITCH for name in (
        "enp", "enn", "refp", "refn", "nor1pa", "nor1pb", "nor1na", "nor1nb", "nor2pa", "nor2pb", "nor2na", "nor2nb",
        "buf1ap", "buf1an", "buf1bp", "buf1bn", "buf2ap", "buf2an", "buf2bp", "buf2bn", "sfall1", "sfall2",
        "strim1", "strim2", "trimen", "settle", "settlep", "setinp", "setinn", "foff", "foffn")},
    **{f"ringref_{name}": DIODE for name in ("fpref", "suma", "trim", "psumb")},
    **{f"ringref_{name}": LOWER_HALF for name in ("pfalla", "sumb", "sinkb", "psuma")},
    **{f"ringref_{name}": START_UP for name in (
        "fkicka", "fkickb", "fkickc", "fkickd", "det", "shortref", "shortdio", "shortmir", "shortoff",
        "pulldio", "pulloff", "pullbleed", "pullm", "pull", "pullk")},
    "v2i_floor1": LOWER_HALF,
    "v2i_feed1": LOWER_HALF,
    "v2i_taildio": DIODE,
    "v2i_mirdio": DIODE,
    "v2i_tailset": SWITCH,
    "v2i_tailn": "the VCN side's tail, in triode at the top control by design",
}

# bench/crossings.py sets this, so that a crossing's headroom runs at the crossing's own supply and
# temperature, the same as its IRING level, in place of 0.665 V and 125 C (design review Z1).
HEADROOM_OWN = "DAHTEX_HEADROOM_OWN"


def headroom_level(results, bands, vdiff=VDIFFS[-1]):
    """The highest mean IRING in V over the bands at the top control, from measure's results."""
    levels = []
    for band in bands:
        figures = results.get((band, vdiff))
        if figures is None or len(figures) < 4:
            raise ValueError(f"band {band} at {vdiff:+.3f} V has no IRING level")
        level = figures[3]
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not 0 < level < 1:
            raise ValueError(f"band {band} at {vdiff:+.3f} V has IRING at {level!r} V")
        levels.append(level)
    if not levels:
        raise ValueError("no band for the headroom")
    return max(levels)


def header_point(corner):
    """(supply, temperature) of the header that the decks run with."""
    text = header_text(corner)
    temperatures = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(temperatures) != 1:
        raise ValueError(f"the header sets .temp {len(temperatures)} times, once expected")
    try:
        temperature = float(temperatures[0])
    except ValueError:
        raise ValueError(f"the header's temperature is {temperatures[0]!r}, not a number") from None
    return header_parameter(text, "vdd"), temperature


def headroom_point(corner, environment=None):
    """(supply, temperature) of the headroom run: 0.665 V and 125 C, or a crossing's own."""
    environment = os.environ if environment is None else environment
    flag = environment.get(HEADROOM_OWN, "")
    if flag not in ("", "0", "1"):
        raise ValueError(f"{HEADROOM_OWN} is {flag!r}, not 0 or 1")
    if flag == "1":
        return header_point(corner)
    return HEADROOM_SUPPLY, HEADROOM_TEMPERATURE


def subcircuits(text):
    """{name: (ports, device lines)} of the .subckt blocks in a netlist's text, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif key == ".ends":
            current = None
        elif current and key.startswith(("n", "m")):
            found[current][1].append(words)
    return found


def headroom_devices(deck, library):
    """(instance, device, drain, source) of every transistor in the ring domain's instances of the
    headroom deck, as ngspice names them, with nodes as vector expressions."""
    blocks = subcircuits(library)
    devices = []
    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name = words[-1].lower().removeprefix("dahtex_")
        if name not in HEADROOM_BLOCKS:
            continue
        if f"dahtex_{name}" not in blocks:
            raise ValueError(f"no subcircuit dahtex_{name} in the netlist")
        ports, body = blocks[f"dahtex_{name}"]
        nets = [word.lower() for word in words[1:-1] if "=" not in word]
        if len(nets) != len(ports):
            raise ValueError(f"{words[0]} has {len(nets)} nets for {len(ports)} ports")
        instance = words[0].lower()
        mapping = dict(zip(ports, nets))

        def node(pin):
            pin = pin.lower()
            net = mapping.get(pin, f"{instance}.{pin}")
            return "0" if net in ("0", "gnd") else f"v({net})"

        for device in body:
            devices.append((instance, "n" + device[0].lower()[1:], node(device[1]), node(device[3])))
    if not devices:
        raise ValueError("no ring-domain transistors in the headroom deck")
    return devices


def headroom_lines(devices):
    """Control lines that echo each device's margin in mV and its current in uA."""
    lines = []
    for instance, device, drain, source in devices:
        label = f"{instance.removeprefix('x')}_{device.removeprefix('n')}"
        vector = f"@n.{instance}.{device}"
        lines += [f"let dev_mv = 1000 * (abs({drain} - {source}) - abs({vector}[vdssat]))",
                  f'echo "headroom_device_{label}_mv = $&dev_mv"',
                  f"let dev_ua = 1e6 * {vector}[ids]",
                  f'echo "headroom_device_{label}_ua = $&dev_ua"']
    return lines


def library_text(blocks):
    """The text of the netlist that the decks include."""
    texts = []
    for path in re.findall(r'(?m)^\.include "(.+)"$', spice.netlist(blocks)):
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise ValueError(f"cannot read the netlist {path} ({error})") from None
    return "\n".join(texts)


def headroom(corner, iring, folder, vdiff=VDIFFS[-1], supply=HEADROOM_SUPPLY, temperature=HEADROOM_TEMPERATURE):
    """Saturation margins in mV of the floor's and the V2I's output devices, and of every device of
    the ring reference and the V2I, from an operating point at the given supply and temperature with
    the corner's models and passives, the V2I at the top control and IRING held at the given level."""
    blocks = ["bias", "ringref", "ringref_mean", "v2i", "ldo"]
    own = plain_deck(HEADROOM_DECK)
    devices = headroom_devices(own[1], library_text(blocks))
    control = [f"alterparam vdd={supply}", f"alterparam vdiff={vdiff}", f"alterparam iring={iring:.6f}", "reset",
               f"option temp={temperature}"] + own[2] + headroom_lines(devices)
    log = spice.run(deck_text(corner, HEADROOM_DECK, blocks, control), Path(folder) / "headroom", "headroom", minutes=5)
    return headroom_figures(spice.values(log), analysis_temperatures(log), temperature)


def headroom_figures(found, temperatures, temperature=HEADROOM_TEMPERATURE):
    """headroom_mv, the least margin of the deck's own figures and the judged devices, the least of
    each classified block's judged devices, and every listed device's margin and current from a
    headroom run's values."""
    if temperatures != [temperature]:
        raise spice.SimulationError(f"the headroom ran at {temperatures} C, not once at {temperature} C")
    keys = [f"headroom_{name}_mv" for name in HEADROOM_NAMES]
    listed = sorted(key for key in found if key.startswith("headroom_device_"))
    missing = [key for key in keys if not isinstance(found.get(key), float) or not math.isfinite(found[key])]
    if missing:
        raise spice.SimulationError(f"no {', '.join(missing)} in the headroom run")
    garbled = [key for key in listed if not math.isfinite(found[key])]
    if garbled:
        raise spice.SimulationError(f"{', '.join(garbled)} not finite in the headroom run")
    names = {key.rsplit("_", 1)[0] for key in listed}
    unpaired = sorted(name for name in names if f"{name}_mv" not in found or f"{name}_ua" not in found)
    if unpaired:
        raise spice.SimulationError(f"{', '.join(unpaired)} lack a margin or a current in the headroom run")
    devices = sorted(name.removeprefix("headroom_device_") for name in names)
    unplaced = [device for device in devices if device.split("_", 1)[0] in HEADROOM_CLASSIFIED
                and device not in HEADROOM_JUDGED and device not in HEADROOM_EXCLUDED]
    if unplaced:
        raise spice.SimulationError(f"{', '.join(unplaced)} neither judged nor excluded in the headroom")
    absent = [device for device in HEADROOM_JUDGED if device not in devices]
    if absent:
        raise spice.SimulationError(f"no {', '.join(absent)} in the headroom run")

    figures = {key: found[key] for key in keys}
    for block in HEADROOM_CLASSIFIED:
        figures[f"headroom_{block}_mv"] = min(found[f"headroom_device_{device}_mv"] for device in HEADROOM_JUDGED
                                              if device.startswith(f"{block}_"))
    figures["headroom_mv"] = min(figures.values())
    figures.update({key: found[key] for key in listed})
    return figures


def headroom_conducting(figures, threshold=HEADROOM_OFF_AMPS):
    """{device: margin mV} of the listed devices that carry at least threshold, and the least of them."""
    margins = {}
    for key, value in figures.items():
        if key.startswith("headroom_device_") and key.endswith("_mv"):
            name = key.removeprefix("headroom_device_").removesuffix("_mv")
            current = figures.get(f"headroom_device_{name}_ua")
            if current is None:
                raise ValueError(f"{name} has no current")
            if abs(current) * 1e-6 >= threshold:
                margins[name] = value
    if not margins:
        raise ValueError("no listed device conducts")
    worst = min(margins, key=margins.get)
    return margins, worst


def main():
    parser = argparse.ArgumentParser(description="Frequency of every ring band at the control limits and the common mode.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--bands", help="first:last band, inclusive (default every band)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    only = parser.add_mutually_exclusive_group()
    only.add_argument("--settle", action="store_true", help="only the floor's settling from EN with SETTLE high")
    only.add_argument("--reference", action="store_true",
                      help="only the switched ring reference against its averaged view, REF running and held")
    only.add_argument("--supply", type=int, metavar="BAND", help="only the ring's frequency per volt of a 10 MHz tone on its supply at BAND")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "osc" / corner)

    if arguments.supply is not None:
        try:
            sensitivity = supply_sensitivity(corner, arguments.supply, folder)
        except (spice.SimulationError, ValueError) as error:
            sys.exit(f"osc: {error}")
        print(f"supply_ghz_per_v_10mhz = {sensitivity / 1e9:.6g}")
        print(f"cpu_minutes = {spice.cpu_minutes():.3g}")
        return

    if arguments.settle or arguments.reference:
        name = "settle" if arguments.settle else "reference"
        try:
            figures = floor_settling(corner, folder) if arguments.settle else reference_check(corner, folder)
        except (spice.SimulationError, ValueError) as error:
            sys.exit(f"{name}: {error}")
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        print(f"cpu_minutes = {spice.cpu_minutes():.3g}")
        return

    bands = BANDS
    if arguments.bands:
        first, last = (int(part) for part in arguments.bands.split(":"))
        bands = tuple(range(first, last + 1))

    try:
        results = measure(corner, bands, VDIFFS, folder, arguments.workers)
        table = {key: value[0] for key, value in results.items()}
        figures = summary(table)
        drift = measure_drift(corner, serving_bands(table), table, folder, arguments.workers)
        figures.update(drift_margin(table, drift))
        serving = serving_bands(table)
        figures["headroom_iring_v"] = headroom_level(results, serving)
        supply, temperature = headroom_point(corner)
        figures.update(headroom(corner, figures["headroom_iring_v"], folder, supply=supply, temperature=temperature))
        nearest = int(figures["band_nearest_6g25"])
        _, figures["supply_ring_ua"], figures["supply_outbuf_ua"] = settled_supplies(corner, nearest, folder)
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"osc: {error}")

    for key, value in figures.items():
        if value is not None:
            print(f"{key} = {value:.6g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")


if __name__ == "__main__":
    main()
