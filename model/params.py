"""Model parameters of each corner, from the committed oscillator results and the corner table."""

import re
import tomllib
from pathlib import Path

from model.events import BANDS, LoopParameters, Ring

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dahtex.limits.toml"
FOLDER = Path(__file__).resolve().parent / "params"
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PER_BAND = ("centre_ghz", "low_ghz", "high_ghz", "kvco_ghz_per_v")

# Filter per side at nominal passives
RESISTOR_OHMS = 4.2e3
C1_FARADS = 32e-12
C2_FARADS = 0.4e-12

# The pump's chord charge slope over +-20 ps at its N = 25 code, the hold ladder's resistance a side
# and its differential steps, and the PFD's overlap at the pump's switches, on the schematic with the
# 1.25 uA DAC unit (uncommitted on 2c52dc3): tt from the model bench with K = 8532 (code 16), ss and ff
# from the same block runs by hand (`python3 bench/blocks.py --slope 21 --corner ss`, code 12 at ff)
# and their ladder decks.
MEASURED = {
    "tt": {"pump_amps_per_code": 39.35e-6 / 16, "ladder_ohms": 1515.0, "ladder_volts": {0: 0.0, 1: 0.10410, 2: -0.10410},
           "overlap_s": 21.06e-12},
    "ss": {"pump_amps_per_code": 44.79e-6 / 21, "ladder_ohms": 1918.0, "ladder_volts": {0: 0.0, 1: 0.10563, 2: -0.10563},
           "overlap_s": 27.99e-12},
    "ff": {"pump_amps_per_code": 37.92e-6 / 12, "ladder_ohms": 1150.0, "ladder_volts": {0: 0.0, 1: 0.10529, 2: -0.10529},
           "overlap_s": 16.63e-12},
}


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


def corners():
    """The corners of the locked limits by name: process, supply, temperature and passives."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner_ring(name, folder=FOLDER):
    return read_ring(Path(folder) / f"osc-{name}.txt")


def corner_parameters(name, folder=FOLDER, **changes):
    """LoopParameters at a corner: its ring, its passives' scale, its temperature and its measured pump and ladder."""
    table = corners()
    if name not in table:
        raise ValueError(f"no corner {name!r} in {LIMITS.name}; there are {', '.join(sorted(table))}")
    entry = table[name]
    try:
        rscale = float(entry["params"]["rscale"])
        cscale = float(entry["params"]["cscale"])
        temperature = float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"corner {name}: no usable rscale, cscale or temp ({error})") from None
    measured = dict(MEASURED[name], **changes)
    return LoopParameters(ring=corner_ring(name, folder), resistor_ohms=RESISTOR_OHMS * rscale, c1_farads=C1_FARADS * cscale,
                          c2_farads=C2_FARADS * cscale, temperature_k=temperature + 273.15, **measured)
