#!/usr/bin/env python3
"""Oscillator bench: every band of the ring at both control limits and the common mode."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402

BANDS = tuple(range(64))
VDIFFS = (-0.25, 0.0, 0.25)
WORKERS = 4
CHUNKS = 4
TARGET_GHZ = 6.25

# speed of each corner against typical from earlier runs, only to size the transients
SPEED = {"tt": 1.0, "ss": 0.85, "ff": 1.3}

CIRCUIT = """
vring VDDRING 0 {{vdd}}
vbuf VDDBUF 0 {{vdd}}
ven EN 0 {{vdd}}
vcp VCP 0 {{vdd/2 + {half}}}
vcn VCN 0 {{vdd/2 - {half}}}
{band_sources}
xbias EN IBCP PFLOOR PCEIL NCEIL VDDRING 0 dahtex_bias
xv2i VCP VCN IRING PFLOOR PCEIL NCEIL VDDRING 0 dahtex_v2i
xring IRING BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 RINGOUT VDDRING 0 dahtex_ring
xbuf RINGOUT CLKOUT PRE_IN VDDBUF 0 dahtex_outbuf

* pump pin, prescaler input and output load
Npump IBCP IBCP 0 0 nmos_lvt l=20n nfin=2
Cprescaler PRE_IN 0 1.5f
Cload CLKOUT 0 20f

Cw_IBCP IBCP 0 {{cwire}}
Cw_PFLOOR PFLOOR 0 {{cwire}}
Cw_PCEIL PCEIL 0 {{cwire}}
Cw_NCEIL NCEIL 0 {{cwire}}
Cw_IRING IRING 0 {{cwire}}
Cw_RINGOUT RINGOUT 0 {{cwire}}
Cw_CLKOUT CLKOUT 0 {{cwire}}
Cw_PRE_IN PRE_IN 0 {{cwire}}

* start-up kick
.ic v(RINGOUT)=0 v(xring.R2)={kick} v(xring.R3)=0
* The operating point skips its first plain iteration and starts from gmin stepping,
* because that iteration can go singular from the all-zero guess (ngspice warns, and the
* harness counts the warning as a failure).
.options method=trap noopiter
"""

# Five periods are timed from the fourth rising edge, which lets IRING settle from the
# clamped start.
FIRST_RISE = 4
PERIODS = 5

# The ring needs time to leave the clamped start, and longest at ss.
START_ALLOWANCE = 1e-9


def estimate_ghz(corner, band):
    """Expected frequency from the bank's linear capacitance, for sizing a transient only."""
    return 11.0 / (1 + 0.0424 * band) * SPEED.get(corner, 1.0)


def deck(corner, bands, vdiff):
    """One ngspice deck that runs a transient for each band at one control offset."""
    vdd = spice.corners()[corner]["vdd"]
    band_sources = "\n".join(f"vband{bit} BAND{bit} 0 0" for bit in range(6))
    body = CIRCUIT.format(half=vdiff / 2, band_sources=band_sources, kick=0.4)
    control = [".control"]
    for band in bands:
        slow_period = 1 / (0.7 * estimate_ghz(corner, band) * 1e9)
        fast_period = 1 / (1.25 * estimate_ghz(corner, band) * 1e9)
        stop = (FIRST_RISE + PERIODS + 1) * slow_period + START_ALLOWANCE
        step = fast_period / 50
        for bit in range(6):
            level = vdd if band >> bit & 1 else 0
            control.append(f"alter vband{bit} dc = {level}")
        control += [
            f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
            f"meas tran first when v(clkout)={vdd / 2} rise={FIRST_RISE}",
            f"meas tran last when v(clkout)={vdd / 2} rise={FIRST_RISE + PERIODS}",
            "meas tran ring_current avg i(vring) from=$&first to=$&last",
            "meas tran buffer_current avg i(vbuf) from=$&first to=$&last",
            f"let freq_b{band} = {PERIODS} / (last - first) / 1e9",
            f"let supply_b{band} = -ring_current * 1e6",
            f"let buffer_b{band} = -buffer_current * 1e6",
            f'echo "freq_b{band} = $&freq_b{band}"',
            f'echo "supply_b{band} = $&supply_b{band}"',
            f'echo "buffer_b{band} = $&buffer_b{band}"',
            "destroy all",
        ]
    control.append(".endc")
    text = "\n".join(control)
    return f"* Dahtex oscillator bench\n{spice.header(corner)}{spice.netlist(['bias', 'v2i', 'ring', 'outbuf'])}{body}{text}\n.end\n"


def run_job(corner, bands, vdiff, folder):
    """Run one deck and return {band: (GHz, ring supply uA, buffer supply uA)}."""
    name = f"osc_{'m' if vdiff < 0 else 'p'}{abs(vdiff) * 1000:03.0f}_b{bands[0]:02d}"
    log = spice.run(deck(corner, bands, vdiff), Path(folder) / name, name, minutes=10)
    found = spice.values(log)
    result = {}
    for band in bands:
        keys = (f"freq_b{band}", f"supply_b{band}", f"buffer_b{band}")
        missing = [key for key in keys if key not in found]
        if missing:
            raise spice.SimulationError(f"{name}: no {', '.join(missing)} in the log")
        result[band] = tuple(found[key] for key in keys)
    return result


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


def main():
    parser = argparse.ArgumentParser(description="Frequency of every ring band at the control limits and the common mode.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--bands", help="first:last band, inclusive (default every band)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "osc" / corner)
    bands = BANDS
    if arguments.bands:
        first, last = (int(part) for part in arguments.bands.split(":"))
        bands = tuple(range(first, last + 1))

    try:
        results = measure(corner, bands, VDIFFS, folder, arguments.workers)
        figures = summary({key: value[0] for key, value in results.items()})
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"osc: {error}")

    nearest = int(figures["band_nearest_6g25"])
    figures["supply_ring_ua"] = results[nearest, 0.0][1]
    figures["supply_outbuf_ua"] = results[nearest, 0.0][2]
    for key, value in figures.items():
        if value is not None:
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
