#!/usr/bin/env python3
"""Datasheet plots from finished bench runs: tuning curves, the lock transient and the phase noise by source."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure  # noqa: E402
from model import noise  # noqa: E402

HERE = Path(__file__).resolve().parent
REFERENCE_HZ = 250e6


def figures(path):
    """The 'name = number' lines of a bench's printed output."""
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", Path(path).read_text()))
    if not found:
        raise ValueError(f"{path}: no figures")
    return {name: float(value) for name, value in found.items()}


def tuning(outputs, destination):
    """One panel a corner, from the oscillator bench's printed output at that corner."""
    fig, axes = plt.subplots(1, len(outputs), figsize=(3.2 * len(outputs), 3.6), dpi=100, sharey=True)
    for axis, (corner, path) in zip(np.atleast_1d(axes), outputs):
        values = figures(path)
        bands = sorted(int(name[len("centre_ghz_b"):]) for name in values if name.startswith("centre_ghz_b"))
        if len(bands) < 2:
            raise ValueError(f"{path}: fewer than two bands")
        for band in bands:
            low, centre, high = (values[f"{key}_ghz_b{band}"] for key in ("low", "centre", "high"))
            axis.plot([-0.25, 0, 0.25], [low, centre, high], color="tab:blue" if band % 2 else "tab:orange", linewidth=0.8)
        axis.axhspan(5.0, 7.0, color="0.9", zorder=0)
        axis.set_xlabel("VCP - VCN (V)")
        axis.set_title(f"{corner}, bands 0 to {bands[-1]}", fontsize=10)
    np.atleast_1d(axes)[0].set_ylabel("frequency (GHz)")
    fig.suptitle("Ring tuning, schematic (osc bench)", fontsize=10)
    fig.tight_layout()
    fig.savefig(destination)


def lock(loop_folder, vdd, corner, destination):
    folder = Path(loop_folder)
    if (folder / "settling" / "loop.txt").exists():
        time_axis, (ref, div, vcp, vcn) = measure.read_wrdata(folder / "settling" / "loop.txt", 4)
        run = "settling run, ring and divider behavioural"
    else:
        time_axis, (ref, div, _, vcp, vcn, _, _, _) = measure.read_wrdata(folder / "loop" / "loop.txt", 8)
        run = "whole loop on transistors"
    errors = np.array(json.loads((folder / "phase_errors.json").read_text()))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=False)
    top.plot(np.arange(len(errors)), errors, marker=".", linewidth=0.8, label="settling run")
    modelled = folder / "model_phase_errors.json"
    if modelled.exists():
        top.plot(np.arange(len(errors)), json.loads(modelled.read_text()), linewidth=0.8, label="model")
        top.legend()
    top.axhspan(-10, 10, color="0.9", zorder=0)
    top.set_xlabel("reference cycle")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Lock from a 200 ps phase error, {corner}, schematic\n({run})", fontsize=9)
    step = max(1, len(time_axis) // 20000)
    bottom.plot(time_axis[::step] * 1e9, (vcp - vcn)[::step] * 1e3, linewidth=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("VCP - VCN (mV)")
    fig.tight_layout()
    fig.savefig(destination)


def phase_noise(model_folder, corner, destination):
    budget = json.loads((Path(model_folder) / "phase_noise.json").read_text())
    frequency = np.array(budget["frequency_hz"])
    fig, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    for name, spectrum in budget["closed_loop"].items():
        axis.semilogx(frequency, 10 * np.log10(np.maximum(np.array(spectrum), 1e-30) / 2), linewidth=0.8, label=name)
    # A source inside another's spectrum (the regulator inside v2i_bias) is drawn dashed and not added to the total.
    for name, part in budget.get("inside", {}).items():
        axis.semilogx(frequency, 10 * np.log10(np.maximum(np.array(part["closed_loop"]), 1e-30) / 2), linewidth=0.8,
                      linestyle="--", label=f"{name} (in {part['of']})")
    axis.semilogx(frequency, 10 * np.log10(np.array(budget["total"]) / 2), color="black", linewidth=1.4, label="total")
    axis.set_ylim(bottom=-160)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    output_hz = budget["divide"] * REFERENCE_HZ
    tones = {name: (tone["offset_hz"], tone["variance_rad2"]) for name, tone in budget.get("tones", {}).items()}
    variance = noise.integrated_phase(frequency, np.array(budget["total"])) + noise.tones_in_band(tones)
    jitter_ps = np.sqrt(variance) / (2 * np.pi * output_hz) * 1e12
    lines = [f"Phase noise by source, {corner}, N = {budget['divide']} (model estimate)",
             f"{jitter_ps:.2f} ps rms from 10 kHz to 100 MHz"]
    for name, (offset, tone) in tones.items():
        lines.append(f"{name} spurs {noise.tone_dbc(tone):.1f} dBc at +-{offset / 1e6:.0f} MHz")
        if frequency[0] <= offset <= frequency[-1]:
            axis.semilogx([offset] * 2, [-160, noise.tone_dbc(tone)], linewidth=1.0, label=f"{name} (dBc)")
    axis.set_title("\n".join(lines), fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(destination)


def supply(outputs, destination):
    """The output's peak deviation for a 10 mV tone on VDD, every path summed, with and without the ring's regulator."""
    fig, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    colours = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    for corner, path in outputs:
        # the tone frequencies in the names carry decimal points, which figures() does not read
        values = {name: float(value) for name, value in re.findall(r"(?m)^([\w.+]+) = (\S+)$", Path(path).read_text())}
        for prefix, style, label in (("baseline_", ":", "rail tied to VDD"), ("", "-", "regulated")):
            pattern = re.compile(rf"^{prefix}tone_sum_ps_at_([0-9.e+]+)mhz$")
            curve = sorted((float(match.group(1)) * 1e6, value) for name, value in values.items()
                           if (match := pattern.match(name)))
            if len(curve) < 10:
                raise ValueError(f"{path}: {len(curve)} {prefix or 'regulated '}tone points, a curve needs the supply bench's --curve")
            frequency, deviation = np.array(curve).T
            axis.loglog(frequency, deviation, style, color=colours.get(corner, "k"), label=f"{corner}, {label}")
    axis.axhline(2.0, color="0.5", linewidth=0.8)
    axis.set_xlabel("tone frequency (Hz)")
    axis.set_ylabel("output deviation, ps peak")
    axis.set_title("10 mV tone on VDD, every path summed (model, supply bench)", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(destination)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osc", action="append", default=[], metavar="CORNER=FILE",
                        help="printed output of bench/osc.py at a corner, once for each corner")
    parser.add_argument("--loop", help="run folder of bench/loop.py")
    parser.add_argument("--model", help="run folder of bench/model.py")
    parser.add_argument("--supply", action="append", default=[], metavar="CORNER=FILE",
                        help="output of make supply (bench/supply.py --with-baseline --curve) at a corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args()
    if arguments.osc:
        tuning([entry.split("=", 1) for entry in arguments.osc], HERE / "plots" / "tuning.png")
    if arguments.loop:
        lock(arguments.loop, arguments.vdd, arguments.corner, HERE / "plots" / f"lock_{arguments.corner}.png")
    if arguments.supply:
        supply([entry.split("=", 1) for entry in arguments.supply], HERE / "plots" / "supply.png")
    if arguments.model:
        phase_noise(arguments.model, arguments.corner, HERE / "plots" / f"phase_noise_{arguments.corner}.png")


if __name__ == "__main__":
    main()
