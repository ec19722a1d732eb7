"""Generates model/current_table.json, the pump code and nominal count difference of every band."""

import argparse
import json
import math
from pathlib import Path

from model import calibration
from model.params import FOLDER, read_ring

DESIGN_CODE = 16
DESIGN_DIFFERENCE = 262.1
DESIGN_PRODUCT = DESIGN_CODE * DESIGN_DIFFERENCE
SOURCE = FOLDER / "osc-tt.txt"


def nominal_difference(gain_hz_per_v, centre_hz):
    """Count difference between STEP 1 and STEP 2 over COUNT_CYCLES, at the design steps.

    Each band is taken at the divide ratio that puts its own centre on N times the reference,
    so the entry holds the band's Kvco/f and no N. A search at any N picks a band whose centre
    is near N fREF, and the measured difference then differs from the entry by the corner alone.
    """
    span = calibration.STEP_VOLTS[1] - calibration.STEP_VOLTS[2]
    return calibration.COUNT_CYCLES * gain_hz_per_v * span / centre_hz


def _half_up(value):
    return math.floor(value + 0.5)


def band_entry(gain_hz_per_v, centre_hz):
    nominal = _half_up(nominal_difference(gain_hz_per_v, centre_hz))
    if nominal < 1:
        raise ValueError(f"a gain of {gain_hz_per_v:.4g} Hz/V gives no count difference")
    code = max(calibration.CODE_MIN, min(calibration.CODE_MAX, _half_up(DESIGN_PRODUCT / nominal)))
    return {"code": code, "nominal": nominal}


def table(ring, source):
    bands = [dict(band=band, **band_entry(gain, centre), kvco_ghz_per_v=round(gain / 1e9, 5),
                  centre_ghz=round(centre / 1e9, 5))
             for band, (gain, centre) in enumerate(zip(ring.gains_hz_per_v, ring.centres_hz))]
    return {"generated_by": f"python3 -m model.table, from {source}", "design_product": DESIGN_PRODUCT,
            "bands": bands}


def main():
    parser = argparse.ArgumentParser(description="Write the current table from the typical oscillator results.")
    parser.add_argument("--source", default=str(SOURCE))
    parser.add_argument("--out", default=str(calibration.TABLE))
    arguments = parser.parse_args()
    source = Path(arguments.source)
    try:
        label = source.resolve().relative_to(calibration.TABLE.parent.parent)
    except ValueError:
        label = source
    document = table(read_ring(source), label)
    bands = ",\n  ".join(json.dumps(entry) for entry in document.pop("bands"))
    head = ",\n ".join(f"{json.dumps(key)}: {json.dumps(value)}" for key, value in document.items())
    Path(arguments.out).write_text(f"{{\n {head},\n \"bands\": [\n  {bands}\n ]\n}}\n")
    calibration.load_table(arguments.out)


if __name__ == "__main__":
    main()
