"""Bandwidth and peaking over the loop-gain and passive spreads, at every N (run by `make sweep`)."""

import argparse
import itertools

from model import loop

# design point: 75 uA a source at 2.0 GHz/V and N = 25, filter per side
DESIGN = {"pump_amps": 75e-6, "resistor_ohms": 4.2e3, "c1_farads": 32e-12, "c2_farads": 0.4e-12, "kvco_hz_per_v": 2.0e9}
DIVIDES = (20, 25, 28)


def spread(gain_spread=0.2, passive_spread=0.2, divides=DIVIDES, points=(-1, 0, 1)):
    """Every corner of the spreads: rows of (gain, rscale, cscale, N, bandwidth, peaking).

    The calibration holds Icp Kvco / N at the design value, so each N carries the design's loop
    gain times (1 + gain spread). The pump's reference tracks the filter's resistor, so Icp
    moves as 1 / rscale, and both capacitors move with cscale.
    """
    rows = []
    for gain, rscale, cscale, divide in itertools.product(points, points, points, divides):
        factor = (1 + gain * gain_spread) * divide / 25 / (1 + rscale * passive_spread)
        design = loop.Loop(pump_amps=DESIGN["pump_amps"] * factor, resistor_ohms=DESIGN["resistor_ohms"] * (1 + rscale * passive_spread),
                           c1_farads=DESIGN["c1_farads"] * (1 + cscale * passive_spread),
                           c2_farads=DESIGN["c2_farads"] * (1 + cscale * passive_spread),
                           kvco_hz_per_v=DESIGN["kvco_hz_per_v"], divide=divide)
        rows.append((1 + gain * gain_spread, 1 + rscale * passive_spread, 1 + cscale * passive_spread, divide,
                     loop.bandwidth_hz(design), loop.peaking_db(design)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, default=0.2, help="loop-gain spread, as a fraction")
    parser.add_argument("--passives", type=float, default=0.2, help="R and C spread, as a fraction")
    arguments = parser.parse_args()
    rows = spread(arguments.gain, arguments.passives)
    lowest = min(rows, key=lambda row: row[4])
    highest = max(rows, key=lambda row: row[4])
    peaking = max(rows, key=lambda row: row[5])
    for label, row in (("lowest bandwidth", lowest), ("highest bandwidth", highest), ("highest peaking", peaking)):
        print(f"{label}: {row[4] / 1e6:.2f} MHz, {row[5]:.2f} dB at gain x{row[0]:.2f}, R x{row[1]:.2f}, C x{row[2]:.2f}, N = {row[3]}")
    print(f"bw_min_mhz = {lowest[4] / 1e6:.4g}")
    print(f"bw_max_mhz = {highest[4] / 1e6:.4g}")
    print(f"peaking_max_db = {peaking[5]:.4g}")


if __name__ == "__main__":
    main()
