#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the phase-domain model's bandwidth, peaking, relock and jitter."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import blocks, measure, spice, supply  # noqa: E402
from bench.loop import REFERENCE_HZ, STEPS, held_code, print_figures, slope_figures  # noqa: E402
from model import calibration, events, noise  # noqa: E402
from model import loop as transfer  # noqa: E402

MODEL_DIVIDES = (20, 25, 28)

# The ring's gain in lock is taken over 50 mV around the lock point, kept inside the +-0.25 V
# that the oscillator bench measures.
LOCK_SPAN = 0.05
LOCK_REACH = 0.25 - LOCK_SPAN / 2


def calibrated(corner, divide, steps, trim, folder):
    """The band and code that the logic's search and KVCO counts give at one N, from oscillator
    runs, and the ring's gain at the control where that band locks."""
    band, count = blocks.search(corner, divide, folder)
    if abs(count - calibration.SEARCH_CYCLES) > calibration.SEARCH_REACH_COUNTS:
        raise spice.SimulationError(f"N = {divide}: the nearest band counts {count} of {calibration.SEARCH_CYCLES}, "
                                    "so the search would end in CAL_FAIL")
    held = {step: (blocks.ring_frequency(corner, band, steps[step], folder), steps[step]) for step in STEPS}
    difference, code = held_code(held, divide, trim)
    gain = measure.kvco([held[step][0] for step in STEPS], [held[step][1] for step in STEPS])
    centre = held[0][0] - gain * held[0][1]
    lock = lock_control(centre, gain, divide * REFERENCE_HZ)
    controls = (lock - LOCK_SPAN / 2, lock + LOCK_SPAN / 2)
    lock_gain = measure.kvco([blocks.ring_frequency(corner, band, control, folder) for control in controls], controls)
    return {"divide": divide, "band": band, "count": count, "difference": difference, "code": code,
            "centre_hz": centre, "gain_hz_per_v": gain, "lock_vdiff_v": lock, "lock_gain_hz_per_v": lock_gain}


def lock_control(centre_hz, gain_hz_per_v, target_hz, reach=LOCK_REACH):
    """The differential control at which a line through the centre reaches the target, within +-reach."""
    if not (math.isfinite(centre_hz) and math.isfinite(target_hz) and math.isfinite(gain_hz_per_v) and gain_hz_per_v > 0):
        raise ValueError(f"no lock point for a centre of {centre_hz} Hz, a gain of {gain_hz_per_v} Hz/V and {target_hz} Hz")
    return min(reach, max(-reach, (target_hz - centre_hz) / gain_hz_per_v))


def model_bench(corner, folder):
    """Block runs at the corner, then the model's bandwidth, peaking, jitter and relock.

    The band and code at each N are the ones that the logic's search and calibration would
    choose on this ring, counted at the ladder's actual voltages. The pump enters through its
    charge slope at the N = 25 code, scaled by code for the others.
    """
    trim = calibration.load_trim()
    sides = blocks.filter_values(corner, folder)
    resistor, c1, c2 = sides["p"]
    ladder = blocks.ladder(corner, folder)
    steps = ladder["volts"]
    settings = {divide: calibrated(corner, divide, steps, trim, folder) for divide in MODEL_DIVIDES}
    nominal = settings[calibration.NOMINAL_DIVIDE]
    slope = blocks.charge_slope(corner, nominal["code"], 0.0, folder)

    # The linear loop and the jitter take the slope within +-2 ps and the ring's gain at its lock
    # point, where the loop works in lock. Relock is large-signal and takes the pump's chord and
    # the ring's line through the calibration's steps, because its time is spent at errors of tens
    # to hundreds of ps and from the common mode on.
    per_code = slope["lock_slope_amps"] / nominal["code"]
    chord_per_code = slope["slope_amps"] / nominal["code"]
    figures = {"r_ohms": resistor, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "ladder_ohms": ladder["ohms"],
               "step1_v": steps[1], "step2_v": steps[2], **slope_figures(slope)}

    # loop transfer at each N with the calibrated code
    rows = []
    for divide, setting in settings.items():
        loop = transfer.Loop(pump_amps=setting["code"] * per_code, resistor_ohms=resistor, c1_farads=c1, c2_farads=c2,
                             kvco_hz_per_v=setting["lock_gain_hz_per_v"], divide=divide)
        rows.append((divide, transfer.bandwidth_hz(loop), transfer.peaking_db(loop)))
        figures.update({f"band_n{divide}": setting["band"], f"icp_code_n{divide}": setting["code"],
                        f"count_difference_n{divide}": setting["difference"],
                        f"kvco_ghz_per_v_n{divide}": setting["gain_hz_per_v"] / 1e9,
                        f"lock_vdiff_v_n{divide}": setting["lock_vdiff_v"],
                        f"kvco_lock_ghz_per_v_n{divide}": setting["lock_gain_hz_per_v"] / 1e9,
                        f"bw_mhz_n{divide}": rows[-1][1] / 1e6, f"peaking_db_n{divide}": rows[-1][2]})
    figures["bw_mhz"] = worst_bandwidth([row[1] for row in rows], 8e6, 16e6) / 1e6
    figures["peaking_db"] = max(row[2] for row in rows)

    # relock at every N, the worst printed
    relocks = []
    for divide, setting in settings.items():
        ring = events.Ring([setting["centre_hz"]] * calibration.BANDS, [setting["gain_hz_per_v"]] * calibration.BANDS)
        parameters = events.LoopParameters(ring=ring, pump_amps_per_code=chord_per_code, resistor_ohms=resistor,
                                           c1_farads=c1,
                                           c2_farads=c2, ladder_ohms=ladder["ohms"], ladder_volts=dict(steps),
                                           overlap_s=slope["overlap_s"],
                                           temperature_k=spice.corners()[corner]["temp"] + 273.15)
        relocks.append(events.relock_time(parameters, setting["band"], setting["code"], divide))
    figures["relock_us"] = max(relocks) * 1e6
    figures["relock_worst_n"] = MODEL_DIVIDES[int(np.argmax(relocks))]

    # jitter at every N with its own band and code, the worst printed
    edges = blocks.edge_jitter(corner, folder)
    ripple = blocks.reference_ripple(corner, folder)
    regulated = supply.regulated()
    budgets = {divide: jitter_budget(corner, dict(setting, regulated=regulated), per_code, (resistor, c1, c2), slope,
                                     (steps[1], steps[2]), edges, folder, ripple)
               for divide, setting in settings.items()}
    worst = worst_jitter({divide: budget[0]["jitter_ps"] for divide, budget in budgets.items()})
    figures.update(budgets[worst][0])
    figures.update({f"jitter_ps_n{divide}": budget[0]["jitter_ps"] for divide, budget in budgets.items()})
    figures.update({f"ring_fom_rail_db_n{divide}": budget[0]["ring_fom_rail_db"] for divide, budget in budgets.items()})
    figures["jitter_worst_n"] = worst
    figures["v2i_relative_1mhz_per_hz"] = max(budget[0]["v2i_relative_1mhz_per_hz"] for budget in budgets.values())
    figures["reference_ripple_spur_dbc"] = max(budget[0]["reference_ripple_spur_dbc"] for budget in budgets.values())
    (Path(folder) / "phase_noise.json").write_text(json.dumps(
        {**budgets[worst][1], "jitter_ps_by_divide": {divide: budget[0]["jitter_ps"] for divide, budget in budgets.items()}}))
    return figures


# the N often share a code
_pump_spectra = {}


def jitter_budget(corner, setting, per_code, filter_sides, slope, controls, edges, folder, ripple):
    """Phase noise by source at one N and the jitter integrated over 10 kHz to 100 MHz.

    An estimate from simulated sensitivities and device noise. The ring enters through the ISF of
    the N's own band from charge kicks on RINGOUT and R2 (R3 takes R2's), with the noise of every
    device of each stage from .noise at 24 points of the cycle. Each device's flicker is weighted
    by the ISF over its own part of the cycle and the devices add in power, so the NMOS's flicker
    on the falling edge and the PMOS's on the rising edge add and do not cancel. The other
    sources are the V2I and bias into IRING at the band's IRING voltage, the ring reference's
    switched capacitors, both filter resistors, the pump during its overlap at the N's code, and
    the PFD's and divider's edge jitter. The ring reference's ripple at REF is a tone pair at
    +-250 MHz, outside the jitter's band. The ring's current gain is taken between the STEP 1 and
    STEP 2 controls, where the calibration has timed the ring already, and serves the V2I, the
    ring reference and its ripple alike. REF's edges are taken as noiseless, and the kit's model
    cards leave flicker at BSIM-CMG's defaults.

    Returns the figures and the spectra for phase_noise.json. The ring's figure of merit is
    given on its power from VDD and on its power from IRING's own rail. A setting with regulated
    true adds the ring regulator's line.
    """
    band, divide, code = setting["band"], setting["divide"], setting["code"]
    resistor, c1, c2 = filter_sides
    kelvin = spice.corners()[corner]["temp"] + 273.15
    isf = blocks.ring_isf(corner, band, 0.0, folder)
    v2i = blocks.v2i_noise(corner, 0.0, Path(folder) / f"n{divide}", band, controls)
    reference = blocks.reference_noise(corner, 0.0, Path(folder) / f"n{divide}", band)
    if (corner, code) not in _pump_spectra:
        _pump_spectra[corner, code] = blocks.pump_noise(corner, code, folder)
    pump = _pump_spectra[corner, code]

    frequency = noise.grid()
    sources = (isf["source_isf_rad_per_c"], isf["source_white_a2_per_hz"], isf["source_flicker_a2"])
    ring = noise.ring_phase_noise(frequency, *sources)
    bias = noise.current_phase_noise(frequency, noise.on_grid(frequency, v2i["frequency_hz"], v2i["psd_a2_per_hz"]),
                                     v2i["gain_hz_per_amp"])
    referenced = noise.current_phase_noise(
        frequency, noise.on_grid(frequency, reference["frequency_hz"], reference["psd_a2_per_hz"]), v2i["gain_hz_per_amp"])
    rippled = (REFERENCE_HZ, noise.ripple_phase_variance(ripple_amps(ripple), v2i["gain_hz_per_amp"], REFERENCE_HZ))
    resistors = noise.resistor_phase_noise(frequency, resistor, c1, c2, setting["lock_gain_hz_per_v"], kelvin)
    pump_amps = code * per_code
    pumped = noise.pump_input_noise(frequency, noise.on_grid(frequency, pump["frequency_hz"], pump["psd_a2_per_hz"]),
                                    slope["overlap_s"], pump_amps, REFERENCE_HZ)
    loop = transfer.Loop(pump_amps=pump_amps, resistor_ohms=resistor, c1_farads=c1, c2_farads=c2,
                         kvco_hz_per_v=setting["lock_gain_hz_per_v"], divide=divide)
    regulated = setting.get("regulated", False)
    regulator = regulator_noise(corner, v2i, frequency, Path(folder) / f"n{divide}") if regulated else None
    inside = regulator is not None and regulator_in_v2i_noise()
    added = {"ldo": regulator} if regulator is not None and not inside else {}
    budget = noise.closed_loop(loop, frequency,
                               at_ring={"ring": ring, "v2i_bias": bias, "reference": referenced,
                                        "filter_resistors": resistors, **added},
                               at_input={"pump": pumped,
                                         "pfd": noise.edge_input_noise(frequency, edges["pfd_s"], REFERENCE_HZ),
                                         "divider": noise.edge_input_noise(frequency, edges["divider_s"], REFERENCE_HZ)},
                               ring_tones={"reference_ripple": rippled})
    (Path(folder) / f"ring_noise_n{divide}.json").write_text(json.dumps({
        "corner": corner, "divide": divide, "band": band, "frequency_hz": isf["frequency_hz"],
        "ring_current_a": isf["ring_current_a"], "iring_v": isf["iring_v"], "sources": isf["sources"],
        **{key: isf[key].tolist() for key in ("isf_rad_per_c", "white_a2_per_hz", "flicker_a2", "source_isf_rad_per_c",
                                               "source_white_a2_per_hz", "source_flicker_a2")}}))
    spectra = {"corner": corner, "divide": divide, "band": band, "frequency_hz": frequency.tolist(),
               "free_running": {"ring": ring.tolist(), "v2i_bias": bias.tolist(), "reference": referenced.tolist()},
               "closed_loop": {name: spectrum.tolist() for name, spectrum in budget.spectra.items()},
               "total": budget.total.tolist(),
               "tones": {name: {"offset_hz": offset, "variance_rad2": variance, "level_dbc": noise.tone_dbc(variance)}
                         for name, (offset, variance) in budget.tones.items()}}
    output_hz = divide * REFERENCE_HZ
    reference_variance = (noise.integrated_phase(frequency, budget.spectra["reference"])
                          + noise.tones_in_band({"reference_ripple": budget.tones["reference_ripple"]}))

    figures = {"jitter_ps": budget.jitter_s * 1e12,
               "ring_fom_db": noise.figure_of_merit_db(frequency, ring, isf["frequency_hz"], isf["ring_power_w"]),
               "ring_fom_rail_db": noise.figure_of_merit_db(frequency, ring, isf["frequency_hz"], isf["rail_power_w"]),
               "ring_l1mhz_dbc": float(noise.phase_noise_dbc(np.interp(6.0, np.log10(frequency), ring))),
               "ring_flicker_corner_khz": noise.ring_flicker_corner_hz(*sources) / 1e3,
               "ring_power_uw": isf["ring_power_w"] * 1e6, "ring_rail_power_uw": isf["rail_power_w"] * 1e6,
               "pfd_jitter_fs": edges["pfd_s"] * 1e15, "divider_jitter_fs": edges["divider_s"] * 1e15,
               "v2i_relative_1mhz_per_hz": v2i["relative_at_1mhz_per_hz"],
               "jitter_reference_ps": float(np.sqrt(reference_variance) / (2 * np.pi * output_hz) * 1e12),
               "reference_ripple_spur_dbc": noise.tone_dbc(budget.tones["reference_ripple"][1]),
               "reference_ripple_relative": ripple_amps(ripple) / ripple["ring_current_a"]}
    figures.update({f"jitter_share_{name}": share for name, share in budget.shares.items()})

    # The regulator's line: a share of v2i_bias when the V2I's .noise already carries it, else a source added above.
    if regulator is not None:
        if inside:
            shaped, figures["jitter_share_ldo"] = noise.contained(loop, budget, frequency, regulator)
            spectra["inside"] = {"ldo": {"of": "v2i_bias", "closed_loop": shaped.tolist()}}
        else:
            shaped = budget.spectra["ldo"]
        figures["jitter_ldo_ps"] = float(np.sqrt(noise.integrated_phase(frequency, shaped)) / (2 * np.pi * output_hz) * 1e12)
        figures["ldo_inside_v2i_bias"] = int(inside)
    return figures, spectra


def regulator_noise(corner, v2i, frequency, folder):
    """The ring's phase noise from the regulator's rail, free running.

    The supply bench's .ac deck gives the noise at VREG with its real load and the ring current per
    volt of an ideal rail, both with IRING held at the V2I noise run's level, so the V2I's K_I applies
    as it does to the V2I's own noise.
    """
    transfers, _, (noise_hz, rail_psd) = supply.run_ac(corner, {"vdiff": 0.0}, v2i["iring_v"], Path(folder) / "regulator")
    ac_hz, rail_current = transfers["acrail"][0], transfers["acrail"][3]
    gain = np.array([supply.at(ac_hz, rail_current, offset) for offset in frequency])
    current = noise.rail_current_psd(noise.on_grid(frequency, noise_hz, rail_psd), gain)
    return noise.current_phase_noise(frequency, current, v2i["gain_hz_per_amp"])


def regulator_in_v2i_noise():
    """True when the V2I's noise deck puts the regulator in, so its .noise of the ring current holds the rail's noise."""
    text = blocks.read_deck(blocks.BENCH / "v2i_noise.sp")
    return bool(re.search(r"(?im)^x\S*\s[^\n]*\bdahtex_ldo\s*$", text))


def ripple_amps(ripple):
    """The ripple's amplitude at REF in A from reference_ripple's result, checked against its ring current."""
    try:
        amps, current = float(ripple["ripple_a"]), float(ripple["ring_current_a"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"reference ripple: no ripple_a and ring_current_a numbers in {ripple!r}") from None
    if not (np.isfinite(current) and current > 0):
        raise ValueError(f"reference ripple: ring current {current}")
    # a ripple of exactly zero means the run never saw REF's clock, so it fails
    if not (np.isfinite(amps) and 0 < amps < current):
        raise ValueError(f"reference ripple: {amps} A on a ring current of {current} A")
    return amps


def worst_jitter(jitters):
    """The N whose jitter is largest, from {N: jitter}."""
    if not jitters:
        raise ValueError("no jitter to judge")
    bad = [divide for divide, jitter in jitters.items() if not (np.isfinite(jitter) and jitter > 0)]
    if bad:
        raise ValueError(f"the jitter at N = {bad[0]} is {jitters[bad[0]]}")
    return max(jitters, key=jitters.get)


def worst_bandwidth(bandwidths, low, high):
    """The bandwidth nearest to leaving low to high, or beyond it furthest."""
    return min(bandwidths, key=lambda bandwidth: min(bandwidth - low, high - bandwidth))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_from_environment() or "tt", choices=sorted(spice.corners()))
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "model" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = model_bench(corner, folder)
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")
    print_figures(figures)
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")


if __name__ == "__main__":
    main()
