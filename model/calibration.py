"""Band search and pump-code calibration, in the integer arithmetic of the logic."""

import re
from pathlib import Path

REFERENCE_HZ = 250e6
SEARCH_CYCLES = 256
COUNT_CYCLES = 4096
SETTLE_CYCLES = 300
STEP_VOLTS = {0: 0.0, 1: 0.1, 2: -0.1}
NOMINAL_DIVIDE = 25
SEARCH_REACH_COUNTS = 13
BANDS = 64
CODE_MIN = 1
CODE_MAX = 63
TRIM_BITS = 14
TRIM_MIN = 1
TRIM_MAX = (1 << TRIM_BITS) - 1
TRIM_FILE = Path(__file__).resolve().parent.parent / "rtl" / "dahtex_trim.svh"


def _integer(name, value, low=None, high=None):
    if isinstance(value, bool) or int(value) != value:
        raise ValueError(f"{name} must be an integer, got {value!r}")
    value = int(value)
    if (low is not None and value < low) or (high is not None and value > high):
        raise ValueError(f"{name} = {value} is outside {low} to {high}")
    return value


def divide_ratio(psel, swallow):
    """N = 4P + S with P = 5 or 6 and S saturated at 4."""
    psel = _integer("psel", psel, 0, 1)
    swallow = _integer("swallow", swallow, 0, 7)
    return 4 * (5 + psel) + min(swallow, 4)


def divided_count(frequency_hz, divide, cycles):
    """DIV edges counted over `cycles` REF cycles for a ring running steadily at frequency_hz."""
    divide = _integer("divide", divide, 1)
    cycles = _integer("cycles", cycles, 1)
    if not frequency_hz >= 0:
        raise ValueError(f"frequency must be a non-negative number, got {frequency_hz}")
    return int(cycles * frequency_hz // (divide * REFERENCE_HZ))


def search(count_of_band, cycles=SEARCH_CYCLES, recount=False):
    """Binary search on BAND, then the nearest of the result and its neighbours.

    A count above `cycles` means the ring is too fast, so the bit is kept and a slower
    (higher) band is tried below it. Ties between neighbours go to the lower band code.
    With recount, the neighbours are counted again in rising code, as the logic does, even
    where a binary step already counted them.
    """
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = _integer(f"count of band {band}", count_of_band(band), 0)
        return counts[band]

    result = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if count(result | bit) > cycles:
            result |= bit

    candidates = [band for band in (result - 1, result, result + 1) if 0 <= band < BANDS]
    if recount:
        for band in candidates:
            counts.pop(band, None)
    band = min(candidates, key=lambda band: (abs(count(band) - cycles), band))
    return band, counts[band]


def unclamped_code(trim, measured):
    """K over the count difference, rounded half up, before the clamp."""
    trim = _integer("trim", trim, TRIM_MIN, TRIM_MAX)
    measured = _integer("measured", measured, 1)
    return (2 * trim + measured) // (2 * measured)


def plausible(trim, measured):
    """True when the pump's code can correct the difference: K over it lies in 1..63 before the clamp."""
    measured = _integer("measured", measured)
    return measured >= 1 and CODE_MIN <= unclamped_code(trim, measured) <= CODE_MAX


def scaled_code(trim, measured):
    """K over the count difference, rounded half up and clamped to 1..63."""
    return max(CODE_MIN, min(CODE_MAX, unclamped_code(trim, measured)))


def load_trim(path=None):
    """The trim register's reset value K from the generated header."""
    path = Path(path) if path is not None else TRIM_FILE
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read the trim ({error})") from None
    found = re.findall(rf"(?m)^localparam logic \[{TRIM_BITS - 1}:0\] TRIM_RESET = {TRIM_BITS}'d(\d+);$", text)
    if len(found) != 1:
        raise ValueError(f"{path}: no single {TRIM_BITS}-bit TRIM_RESET line")
    return _integer("TRIM_RESET", int(found[0]), TRIM_MIN, TRIM_MAX)


def calibrate(parameters, band, divide, trim, settle_cycles=SETTLE_CYCLES):
    """The KVCO step of the sequencer on a model plant: (difference, plausible, code).

    The ladder goes from STEP 0 to STEP 1, waits settle_cycles, counts COUNT_CYCLES, then
    goes to STEP 2 and does the same. The counts see the filter still settling when the
    wait is short. The code is None when the difference is not plausible, because the
    logic then ends in CAL_FAIL without dividing.
    """
    from model.events import held_counts

    band = _integer("band", band, 0, BANDS - 1)
    high, low = held_counts(parameters, band, divide, [1, 2], settle_cycles, COUNT_CYCLES)
    difference = high - low
    if not plausible(trim, difference):
        return difference, False, None
    return difference, True, scaled_code(trim, difference)


def sequence(parameters, divide, trim, settle_cycles=SETTLE_CYCLES):
    """Band search and KVCO step on a model plant, as the sequencer runs them.

    Returns (band, search count, count difference, plausible, code). The code is None when the
    search can't reach N times the reference or the difference is not plausible (CAL_FAIL).
    """
    ring = parameters.ring
    common = parameters.ladder_volts[0]
    band, count = search(lambda band: divided_count(ring.frequency(band, common), divide, SEARCH_CYCLES))
    if abs(count - SEARCH_CYCLES) > SEARCH_REACH_COUNTS:
        return band, count, None, False, None
    difference, good, code = calibrate(parameters, band, divide, trim, settle_cycles)
    return band, count, difference, good, code
