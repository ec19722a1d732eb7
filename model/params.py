"""Model parameters of each corner, from the committed oscillator results and the corner table."""

import re
from pathlib import Path

from model import spice
from model.events import BANDS, LoopParameters, Ring

FOLDER = Path(__file__).resolve().parent / "params"
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PER_BAND = ("centre_ghz", "low_ghz", "high_ghz", "kvco_ghz_per_v")

# Filter per side at nominal passives. The ladder's source resistance seen from a filter node is
# an estimate from the tap resistors in the pump's netlist, until the ladder is measured.
RESISTOR_OHMS = 4.2e3
C1_FARADS = 32e-12
C2_FARADS = 0.4e-12
LADDER_OHMS = 1e3


def read_values(path):
    """The `name = number` lines of an oscillator bench's output. Any other non-blank line fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}, line {number}: not a 'name = number' line: {line.strip()!r}")
        name = match.group(1).lower()
        if name in found:
            raise ValueError(f"{path}, line {number}: {name} given twice")
        found[name] = float(match.group(2))
    if not found:
        raise ValueError(f"{path}: no values")
    return found


def read_ring(path, control_limit_v=0.3):
    """A Ring from an oscillator bench's output: band centres at vdiff = 0 and gains, in Hz."""
    values = read_values(path)
    missing = [f"{name}_b{band}" for band in range(BANDS) for name in PER_BAND if f"{name}_b{band}" not in values]
    if missing:
        raise ValueError(f"{path}: {len(missing)} band values missing, the first {missing[0]}")
    for band in range(BANDS):
        low, centre, high = (values[f"{name}_b{band}"] for name in ("low_ghz", "centre_ghz", "high_ghz"))
        if not 0 < low < centre < high:
            raise ValueError(f"{path}: band {band} does not rise with the control ({low}, {centre}, {high} GHz)")
    centres = [values[f"centre_ghz_b{band}"] * 1e9 for band in range(BANDS)]
    gains = [values[f"kvco_ghz_per_v_b{band}"] * 1e9 for band in range(BANDS)]
    return Ring(centres, gains, control_limit_v)


def corner_ring(name, folder=FOLDER):
    return read_ring(Path(folder) / f"osc-{name}.txt")


def corner_parameters(name, pump_amps_per_code=75e-6 / 16, ladder_ohms=LADDER_OHMS, folder=FOLDER, **changes):
    """LoopParameters at a corner: its ring, its passives' scale and its temperature."""
    corners = spice.corners()
    if name not in corners:
        raise ValueError(f"no corner {name!r} in {spice.LIMITS.name}; there are {', '.join(sorted(corners))}")
    entry = corners[name]
    try:
        rscale = float(entry["params"]["rscale"])
        cscale = float(entry["params"]["cscale"])
        temperature = float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"corner {name}: no usable rscale, cscale or temp ({error})") from None
    return LoopParameters(ring=corner_ring(name, folder), pump_amps_per_code=pump_amps_per_code,
                          resistor_ohms=RESISTOR_OHMS * rscale, c1_farads=C1_FARADS * cscale,
                          c2_farads=C2_FARADS * cscale, ladder_ohms=ladder_ohms,
                          temperature_k=temperature + 273.15, **changes)
