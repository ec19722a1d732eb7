"""Waveform measurements for the Dahtex benches."""

import math
from pathlib import Path

import numpy as np


def _samples(name, values, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name}: expected a one-dimensional sequence, got shape {values.shape}")
    if values.size < minimum:
        raise ValueError(f"{name}: {values.size} samples, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise ValueError(f"{name}: sample {bad[0]} is {values[bad[0]]}")
    return values


def _edges(name, values, minimum=2):
    edges = _samples(name, values, minimum)
    backwards = np.flatnonzero(np.diff(edges) <= 0)
    if backwards.size:
        raise ValueError(f"{name}: edge {backwards[0] + 1} does not come after edge {backwards[0]}")
    return edges


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value}")
    return value


def _rms(values):
    return math.sqrt(np.mean(np.square(values)))


def _garbled(path, lines, numbers):
    width = len(lines[numbers[0] - 1].split())
    for number in numbers:
        fields = lines[number - 1].split()
        if len(fields) != width:
            return f"{path}, line {number}: {len(fields)} columns where the first row has {width}"
        try:
            list(map(float, fields))
        except ValueError:
            return f"{path}, line {number}: not a number in {' '.join(fields)!r}"
    return None


def read_wrdata(path, count):
    """Time and a list of `count` vectors from an ngspice wrdata file.

    Either layout is read: a time column before every vector (the default) or one time
    column for all (set wr_singlescale). A first line of names (set wr_vecnames) is skipped.
    Time may repeat, because wrdata rounds it, but never go back.
    """
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive integer, got {count}")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error

    lines = text.splitlines()
    numbers = [number for number, line in enumerate(lines, 1) if line.strip()]
    if numbers and lines[numbers[0] - 1].split()[0].lower() == "time":
        numbers = numbers[1:]
    if len(numbers) < 2:
        raise ValueError(f"{path}: {len(numbers)} data rows, at least 2 needed")

    try:
        table = np.loadtxt([lines[number - 1] for number in numbers], ndmin=2, comments=None)
    except ValueError as error:
        raise ValueError(_garbled(path, lines, numbers) or f"{path}: {error}") from None
    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if bad.size:
        raise ValueError(f"{path}, line {numbers[bad[0]]}: not finite in {lines[numbers[bad[0]] - 1].strip()!r}")

    width = table.shape[1]
    if width == count + 1:
        time_columns, value_columns = [0], list(range(1, count + 1))
    elif width == 2 * count:
        time_columns, value_columns = list(range(0, width, 2)), list(range(1, width, 2))
    else:
        raise ValueError(f"{path}: {width} columns fit neither layout of {count} vectors "
                         f"({count + 1} single-scale or {2 * count} paired)")

    time = table[:, 0]
    for column in time_columns[1:]:
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: time column {column + 1} differs from column 1")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise ValueError(f"{path}, line {numbers[backwards[0] + 1]}: time goes back")
    if time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not advance")
    return time, [table[:, column] for column in value_columns]


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level on a rising or falling edge, interpolated linearly.

    A sample exactly at the level belongs to the high side.
    """
    time = _samples("time", time, 2)
    value = _samples("value", value, 2)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples and value {value.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes back")
    level = float(level)
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")

    below = value < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif edge == "fall":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference_edges, divided_edges, period):
    """DIV's phase error at each REF rising edge, positive when DIV lags.

    Each REF edge is paired with the nearest DIV edge, which must lie within half a period.
    REF edges before DIV starts or after it stops are left out of the result. Anywhere else
    a REF edge without a partner, or a DIV edge without one, raises ValueError.
    """
    reference = _edges("reference_edges", reference_edges, 1)
    divided = _edges("divided_edges", divided_edges, 1)
    half = _positive("period", period) / 2

    after = np.clip(np.searchsorted(divided, reference), 0, divided.size - 1)
    before = np.clip(after - 1, 0, divided.size - 1)
    nearest = np.where(np.abs(divided[after] - reference) < np.abs(divided[before] - reference), after, before)
    errors = divided[nearest] - reference

    paired = np.abs(errors) <= half
    outside = (reference < divided[0] - half) | (reference > divided[-1] + half)
    lost = np.flatnonzero(~paired & ~outside)
    if lost.size:
        raise ValueError(f"REF edge at {reference[lost[0]]:.6g} s has no DIV edge within half a period")
    if not np.any(paired):
        raise ValueError("no REF edge has a DIV edge within half a period")

    partners = nearest[paired]
    step = np.flatnonzero(np.diff(partners) != 1)
    if step.size:
        first = step[0]
        if partners[first + 1] == partners[first]:
            raise ValueError(f"DIV edge at {divided[partners[first]]:.6g} s pairs with two REF edges")
        raise ValueError(f"DIV edge at {divided[partners[first] + 1]:.6g} s has no REF edge")
    return errors[paired]


def held_cycles(errors, limit=10e-12):
    """Number of trailing phase errors within ±limit, counted back to the last one outside."""
    errors = _samples("errors", errors)
    limit = _positive("limit", limit)
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return int(errors.size)
    return int(errors.size - 1 - outside[-1])


def mean_period(edges):
    """Mean period of a clock from its rising edges."""
    edges = _edges("edges", edges)
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def frequency(edges):
    """Mean frequency of a clock from its rising edges."""
    return 1 / mean_period(edges)


SPUR_FLOOR_DBC = -200.0


def reference_spur_dbc(edges, reference_frequency):
    """Reference spur in dBc of a clock, from its rising edges over a window.

    The time-interval error x_k = t_k - (t_0 + k*T) is fitted with a line and a tone at the
    reference frequency sampled at the edge times, and the tone's peak |X| gives the phase
    modulation index beta = 2*pi*f_out*|X| and the spur 20*log10(beta/2).

    We fit the line and the tone together because a line fitted alone takes up part of the
    tone on a short window. The window is cut to a whole number of reference periods so that
    the reference harmonics do not leak into the tone.
    """
    edges = _edges("edges", edges)
    reference_frequency = _positive("reference_frequency", reference_frequency)
    period = mean_period(edges)
    if reference_frequency >= 0.5 / period:
        raise ValueError(f"reference frequency {reference_frequency:.6g} Hz is above half the clock's "
                         f"{1 / period:.6g} Hz, so its tone aliases")

    # The small term keeps an exact whole window from rounding down a period.
    whole = math.floor(edges.size * period * reference_frequency + 1e-6)
    if whole < 2:
        raise ValueError(f"edges cover {edges.size * period * reference_frequency:.3g} reference periods, "
                         "at least 2 needed")
    edges = edges[:min(edges.size, round(whole / (reference_frequency * period)))]

    index = np.arange(edges.size)
    elapsed = edges - edges[0]
    angle = 2 * np.pi * reference_frequency * elapsed
    basis = np.column_stack([np.ones(edges.size), index, np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, elapsed - index * period, rcond=None)[0]

    output_frequency = 1 / (period + fit[1])
    beta = 2 * np.pi * output_frequency * math.hypot(fit[2], fit[3])

    # A clean clock can fit a tone of exactly zero, and -inf is no figure to judge, so the spur is
    # held at SPUR_FLOOR_DBC, far below any limit and above the fit's rounding (near -300 dBc).
    if beta <= 0:
        return SPUR_FLOOR_DBC
    return max(20 * math.log10(beta / 2), SPUR_FLOOR_DBC)


def average_power(time, current, voltage, start, stop, delivered=True):
    """Mean power of a supply over [start, stop], integrating voltage*current by trapezoids.

    The current is ngspice's i(vsource), which flows into the source at its positive terminal,
    so a supply that delivers current reads negative. With delivered=True the product is
    negated and a supply delivering power reads positive. With delivered=False the result
    keeps ngspice's sign, the power that the source absorbs. The voltage can be a constant.
    """
    time = _samples("time", time, 2)
    current = _samples("current", current, 2)
    voltage = _samples("voltage", np.atleast_1d(voltage))
    if voltage.size == 1:
        voltage = np.full(time.size, voltage[0])
    if current.size != time.size or voltage.size != time.size:
        raise ValueError(f"time, current and voltage have {time.size}, {current.size} and {voltage.size} samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes back")
    start, stop = float(start), float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is empty or outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")

    power = voltage * current * (-1 if delivered else 1)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]])
    return float(np.trapezoid(values, grid) / (stop - start))


def kvco(frequencies, controls):
    """Oscillator gain in Hz/V, the least-squares slope of frequency against control voltage."""
    frequencies = _samples("frequencies", frequencies, 2)
    controls = _samples("controls", controls, 2)
    if frequencies.size != controls.size:
        raise ValueError(f"{frequencies.size} frequencies for {controls.size} controls")
    deviation = controls - controls.mean()
    spread = np.sum(np.square(deviation))
    if spread == 0:
        raise ValueError("the controls are all equal")
    return float(np.sum(deviation * (frequencies - frequencies.mean())) / spread)


def match_error_pct(model, transistors, offset=0.0):
    """Rms difference of two phase-error traces over the rms of the transistors' one, in percent.

    Both traces hold one sample a reference cycle from the same start, and the model is started
    from the transistors' first error, so that shared sample is left out. The transistors' trace
    is taken less its static offset, measured on the transistors, and the model's is taken as it is.
    """
    model = _samples("model", model, 4)
    transistors = _samples("transistors", transistors, 4)
    if model.size != transistors.size:
        raise ValueError(f"the model has {model.size} samples and the transistors {transistors.size}")
    offset = float(offset)
    if not math.isfinite(offset):
        raise ValueError(f"offset must be finite, got {offset}")
    response = transistors[1:] - offset
    scale = _rms(response)
    if scale == 0:
        raise ValueError("the transistors' trace does not move from its static offset")
    return 100 * _rms(model[1:] - response) / scale


def tone_deviation(edges, tone_hz, start):
    """Peak deviation in Hz of the frequency of rising edges at tone_hz, from start on.

    Each period between two edges gives one frequency at its middle, and a least-squares fit of
    a mean, a linear drift and the tone's sine and cosine gives the tone's amplitude. The fit
    needs at least one whole tone period after start.
    """
    edges = _samples("edges", edges, 3)
    _positive("tone frequency", tone_hz)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges do not increase")
    middles = (edges[1:] + edges[:-1]) / 2
    rates = 1 / np.diff(edges)
    keep = middles >= start
    if not keep.any() or middles[-1] - start < 1 / tone_hz:
        raise ValueError(f"the edges span less than one tone period after {start:.4g} s")
    middles, rates = middles[keep], rates[keep]
    phase = 2 * np.pi * tone_hz * middles
    basis = np.column_stack([np.ones_like(middles), middles - middles[0], np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, rates, rcond=None)
    return float(math.hypot(fit[2], fit[3]))
