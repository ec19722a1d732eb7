#!/usr/bin/env python3
"""Loop bench: the whole loop on transistors from a calibrated start, and its comparison with the model."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import blocks  # noqa: E402
from bench import measure, spice  # noqa: E402
from model import calibration, events  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 25
PSEL, SWALLOW = 1, 1  # N = 4 * 6 + 1
LEAD = 200e-12
# The model settles within 10 ps after about 50 cycles at every corner, which leaves about 30
# held cycles and a settled last quarter for the comparison.
REFERENCE_CYCLES = 80
HELD_LIMIT = 10e-12
TIMING_RUN = 10e-9

# ICP as the logic leaves it reset, which the held runs keep because the pump is idle in HOLD
RESET_CODE = 16

# held runs: the ring is timed once the output buffer's self-bias has settled
HOLD_RUN = 16e-9
HOLD_WINDOW = (10e-9, 16e-9)
LADDER = calibration.STEP_VOLTS
STEPS = (0, 1, 2)

# Operating-point methods tried in turn when the one before fails: the plain first iteration,
# gmin stepping from the start, and either with the bias's enable node held. At ff the whole
# loop stalled on that node by both plain methods, and holding it broke a held run that had
# converged without it.
OPERATING_POINT_RETRIES = (("", ""), (" noopiter", ""), (" noopiter", ".ic v(xpll.xbias.enb)=0\n"),
                           ("", ".ic v(xpll.xbias.enb)=0\n"))
TRANSIENT_STOPPED = "Timestep too small; time ="
OPERATING_POINT_FAILED = ("Transient op failed", "initial timepoint", "operating point could not")

# 64 steps a cycle at 6.25 GHz. At ff the whole loop's trap run stops on "timestep too small" at
# one DN edge or another, depending on the step and on the bias netlist, and 2 ps passed more often.
STEP = "2.5p"
TIME_STEPS = {"ff": "2p"}

# Integration methods tried in turn when a transient stops that way after its operating point.
# Trap with xmu=0.49 in place of 0.5 adds a little damping and went past the stops that plain trap
# met at ff. Over 12 ns at tt it moved the output edges by 5 ps where gear moved them by 80 ps,
# so gear stays as the last resort.
INTEGRATION_RETRIES = ("method=trap", "method=trap xmu=0.49", "method=gear")

PLL_PORTS = ("REF EN SETTLE HOLD STEP0 STEP1 ICP0 ICP1 ICP2 ICP3 ICP4 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 "
             "PSEL S0 S1 S2 CLKOUT DIV VDD VSS")


def bits(name, value, width, high="vdd", low="0"):
    """Connections of a bus to the supply rails, as {'NAMEk': node}."""
    return {f"{name}{bit}": high if value >> bit & 1 else low for bit in range(width)}


def pll_instance(band, code, hold=0, step=0, subcircuit="dahtex_pll"):
    pins = {"REF": "ref", "EN": "vdd", "SETTLE": "0", "HOLD": "vdd" if hold else "0", "STEP0": "vdd" if step == 1 else "0",
            "STEP1": "vdd" if step == 2 else "0", **bits("ICP", code, 5), **bits("BAND", band, 6),
            "PSEL": "vdd" if PSEL else "0", **bits("S", SWALLOW, 3), "CLKOUT": "clkout", "DIV": "div",
            "VDD": "vdd", "VSS": "0"}
    return "xpll " + " ".join(pins[port] for port in PLL_PORTS.split()) + " " + subcircuit


# reference driver on its own supply, so that its power is not the PLL's
REFERENCE_DRIVER = """
vrefsupply vddref 0 {{vdd}}
vrefsource refsource 0 pulse(0 {{vdd}} {start} 20p 20p {high} {period})
Ndrive1p refmid refsource vddref vddref pmos_lvt l=20n nfin=4
Ndrive1n refmid refsource 0 0 nmos_lvt l=20n nfin=4
Ndrive2p ref refmid vddref vddref pmos_lvt l=20n nfin=4
Ndrive2n ref refmid 0 0 nmos_lvt l=20n nfin=4
"""


def initial_conditions(vdd, vdiff, transistors):
    """Filter preset to the control for the target, ring kicked, counters in state 100, PFD clear.

    The operating point is solved with these nodes held, so the bias and its slow floor
    filter start settled. DIV starts high, just after its rising edge, so the first edge
    that the PFD sees comes about one reference period later. With DIV high, the DN
    flip-flop's arm node must start high too, or the flip-flop sets as soon as it is let go.
    """
    positive, negative = vdd / 2 + vdiff / 2, vdd / 2 - vdiff / 2
    lines = [f".ic v(xpll.vcp)={positive:.4f} v(xpll.xlpf.zerop)={positive:.4f} "
             f"v(xpll.vcn)={negative:.4f} v(xpll.xlpf.zeron)={negative:.4f}",
             f".ic v(xpll.xpfd.stateup)=1m v(xpll.xpfd.statedn)=1m v(xpll.xpfd.xdiv.arm)={vdd - 1e-3:.4f}"]
    if "ring" in transistors:
        lines.append(".ic v(xpll.ringout)=0 v(xpll.xring.R2)=0.4 v(xpll.xring.R3)=0")
    else:
        lines.append(".ic v(xpll.phase)=0")
    if "counters" in transistors:
        lines.append(f".ic v(xpll.xcounters.q1b)=1m v(xpll.xcounters.q2)=1m v(xpll.xcounters.q3b)={vdd - 1e-3:.4f} v(xpll.pre_out)=1m")
    return "\n".join(lines) + "\n"


# Blocks on transistors at each step of the swap, behavioural blocks standing in for the rest
SWAPS = {
    "pump": ("bias", "pfd", "cp", "lpf"),
    "divider": ("bias", "pfd", "cp", "lpf", "prescaler", "counters"),
    "all": spice.LEAF_BLOCKS,
}

# The ring is a phase integrator fitted to the oscillator bench at the corner, its phase
# counted in cycles against N * fREF. A quarter cycle of offset starts every clock low.
SWAPPED_TOP = """.subckt dahtex_pll_swap {ports}
xbias EN SETTLE IBCP PFLOOR PCEIL NCEIL VDD VSS dahtex_bias
xpfd REF DIV UP UPB DN DNB VDD VSS dahtex_pfd
xcp UP UPB DN DNB VCP VCN ICP0 ICP1 ICP2 ICP3 ICP4 HOLD STEP0 STEP1 IBCP VDD VSS dahtex_cp
xlpf VCP VCN VDD VSS dahtex_lpf
bring VSS phase i={{{centre:.6e} + {gain:.6e}*(v(VCP)-v(VCN)) - {target:.6e}}}
cphase phase VSS 1
{oscillator}
.ends
"""

BEHAVIOURAL_DIVIDER = "bdiv DIV VSS v={{{vdd}/2*(1+tanh(40*sin(2*pi*({fref:.6e}*time + v(phase)/{divide} - 0.25))))}}"

# driver inverters give the prescaler real edges from the behavioural ring
BEHAVIOURAL_RING = """bring_out ringsource VSS v={{{vdd}/2*(1+tanh(8*sin(2*pi*({target:.6e}*time + v(phase) - 0.25))))}}
Ndrive1p ringmid ringsource VDD VDD pmos_lvt l=20n nfin=4
Ndrive1n ringmid ringsource VSS VSS nmos_lvt l=20n nfin=4
Ndrive2p PRE_IN ringmid VDD VDD pmos_lvt l=20n nfin=4
Ndrive2n PRE_IN ringmid VSS VSS nmos_lvt l=20n nfin=4
xprescaler PRE_IN MC PRE_OUT VDD VSS dahtex_prescaler
xcounters PRE_OUT PSEL S0 S1 S2 MC DIV VDD VSS dahtex_counters"""


def top_level(swap, corner, setup):
    """The .include of the transistor top level, or a top level with a behavioural ring fitted to setup's centre and gain."""
    if swap == "all":
        return f'.include "{spice.ROOT}/ip/dahtex_pll.sp"\n', "dahtex_pll"
    centre, gain = setup["centre"], setup["gain"]
    vdd = spice.corners()[corner]["vdd"]
    target = DIVIDE * REFERENCE_HZ
    oscillator = (BEHAVIOURAL_DIVIDER.format(vdd=vdd, fref=REFERENCE_HZ, divide=DIVIDE) if swap == "pump"
                  else BEHAVIOURAL_RING.format(vdd=vdd, target=target))
    return SWAPPED_TOP.format(ports=PLL_PORTS, centre=centre, gain=gain, target=target, oscillator=oscillator), "dahtex_pll_swap"


def loop_deck(corner, setup, reference_start, stop, hold_reference=False):
    vdd = spice.corners()[corner]["vdd"]
    swap = setup["swap"]
    if hold_reference:
        reference = "vrefsupply vddref 0 {vdd}\nvrefsource ref 0 0\n"
    else:
        reference = REFERENCE_DRIVER.format(start=reference_start - 10e-12 - 20e-12, high=PERIOD / 2 - 20e-12, period=PERIOD)
    top, name = top_level(swap, corner, setup)
    vectors = "v(ref) v(div) v(clkout) v(xpll.vcp) v(xpll.vcn) i(vdd)" if swap == "all" else "v(ref) v(div) v(xpll.vcp) v(xpll.vcn)"
    return (f"* Dahtex closed loop, {swap} on transistors\n{spice.header(corner)}{spice.netlist(SWAPS[swap])}{top}"
            f"vdd vdd 0 {{vdd}}\n{reference}"
            f"{pll_instance(setup['band'], setup['code'], setup.get('hold', 0), setup.get('step', 0), name)}\n"
            "Cload clkout 0 20f\n"
            f"{initial_conditions(vdd, setup['vdiff'], SWAPS[swap])}"
            f"{spice.SOLVER_OPTIONS}\n"
            f".save {vectors}\n"
            f".tran {TIME_STEPS.get(corner, STEP)} {stop:.4e} 0 {TIME_STEPS.get(corner, STEP)}\n"
            ".control\nset wr_singlescale\nrun\n"
            f"wrdata loop.txt {vectors}\n"
            ".endc\n.end\n")


def simulate(deck, folder, minutes):
    """Run a loop deck, and again with the next operating-point method while only that fails.

    A transient that stops on "timestep too small" after its operating point is run again with
    the next integration method, from the same operating-point method.
    """
    if spice.SOLVER_OPTIONS not in deck or INTEGRATION_RETRIES[0] not in deck:
        raise ValueError(f"loop deck for {Path(folder).name} lacks the solver options that the retries rewrite")
    integration = 0
    number = 0
    while True:
        option, held = OPERATING_POINT_RETRIES[number]
        variant = deck.replace(spice.SOLVER_OPTIONS, held + spice.SOLVER_OPTIONS + option)
        variant = variant.replace(INTEGRATION_RETRIES[0], INTEGRATION_RETRIES[integration])

        # A run that times out writes no log, so the last attempt's log must not be read for it.
        log_path = Path(folder) / "loop.log"
        log_path.unlink(missing_ok=True)
        try:
            return spice.run(variant, folder, "loop", minutes=minutes)
        except spice.SimulationError:
            log = log_path.read_text() if log_path.exists() else ""
            if any(text in log for text in OPERATING_POINT_FAILED) and number < len(OPERATING_POINT_RETRIES) - 1:
                number += 1
                option, held = OPERATING_POINT_RETRIES[number]
                print(f"loop: operating point of {Path(folder).name} retried with{option or ' the first iteration'}"
                      f"{' and the enable node held' if held else ''}", file=sys.stderr)
            elif TRANSIENT_STOPPED in log and integration < len(INTEGRATION_RETRIES) - 1:
                integration += 1
                print(f"loop: transient of {Path(folder).name} retried with {INTEGRATION_RETRIES[integration]}",
                      file=sys.stderr)
            else:
                raise


def read_loop(folder, output=True):
    names = ["ref", "div", "clkout", "vcp", "vcn", "current"] if output else ["ref", "div", "vcp", "vcn"]
    time_axis, vectors = measure.read_wrdata(Path(folder) / "loop.txt", len(names))
    return {"time": time_axis, **dict(zip(names, vectors))}


def held_oscillator(corner, setup, folder):
    """Ring frequency and control in the whole loop, held by HOLD at STEP 0, 1 and 2.

    This is how the calibration sees the ring: the pump is off and the ladder holds the
    filter, so the ring runs with the loop's own loads and solver settings. Returns
    {step: (frequency, control)}.
    """
    vdd = spice.corners()[corner]["vdd"]

    def held(step):
        name = f"hold{step}"
        deck = loop_deck(corner, dict(setup, hold=1, step=step, vdiff=LADDER[step]), 0, HOLD_RUN, hold_reference=True)
        simulate(deck, folder / name, minutes=20)
        waves = read_loop(folder / name)
        start, stop = HOLD_WINDOW
        edges = measure.crossings(waves["time"], waves["clkout"], vdd / 2, "rise")
        inside = (waves["time"] >= start) & (waves["time"] <= stop)
        if inside.sum() < 2:
            raise ValueError(f"held run at STEP {step} has no samples between {start} and {stop} s")
        control = np.trapezoid((waves["vcp"] - waves["vcn"])[inside], waves["time"][inside]) / np.ptp(waves["time"][inside])
        return measure.frequency(edges[(edges >= start) & (edges <= stop)]), control

    with ThreadPoolExecutor(max_workers=spice.pool_size(3)) as pool:
        return dict(zip(STEPS, pool.map(held, STEPS)))


def held_code(held, divide, trim):
    """Count difference, and the ICP code that the logic sets from it, for held STEP 1 and 2 frequencies.

    The counts are those of the logic's 4096-cycle windows on a ring that runs steadily at the
    held frequency. A difference that the pump's code can't correct raises, as CAL_FAIL stops the logic.
    """
    counts = [calibration.divided_count(held[step][0], divide, calibration.COUNT_CYCLES) for step in (1, 2)]
    difference = counts[0] - counts[1]
    if not calibration.plausible(trim, difference):
        raise spice.SimulationError(f"count difference {difference} gives no pump code within 1 to 31 for K = {trim}: "
                                    "the calibration would end in CAL_FAIL")
    return difference, calibration.scaled_code(trim, difference)


def first_divided_edge(corner, setup, folder):
    """Time the loop on its first 10 ns with REF held low, and find DIV's first rising edge."""
    vdd = spice.corners()[corner]["vdd"]
    began = time.monotonic()
    simulate(loop_deck(corner, setup, 0, TIMING_RUN, hold_reference=True), folder / "timing", minutes=20)
    seconds = time.monotonic() - began
    waves = read_loop(folder / "timing", setup["swap"] == "all")
    edges = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    if len(edges) < 1:
        raise spice.SimulationError(f"DIV has no rising edge in the first {TIMING_RUN * 1e9:.0f} ns")
    return edges[0], seconds


def paired_from(reference, divided):
    """The first REF edge from which every later one pairs with a DIV edge, after any cycle slip, and the errors from there."""
    for first in range(len(reference) - 1):
        try:
            return first, measure.phase_errors(reference[first:], divided, PERIOD)
        except ValueError:
            continue
    raise ValueError("REF and DIV never pair: the loop did not lock")


def loop_figures(waves, vdd):
    """Phase error and held cycles of a finished run, and its spur and power where it has an output."""
    reference = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
    divided = measure.crossings(waves["time"], waves["div"], vdd / 2, "rise")
    first, errors = paired_from(reference, divided)
    held = measure.held_cycles(errors, HELD_LIMIT)
    figures = {"held_cycles": held, "first_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
               "reference_edges": len(reference), "slipped_cycles": first}
    if held >= 4 and "clkout" in waves:
        start = reference[-held]
        stop = reference[-1]
        output = measure.crossings(waves["time"], waves["clkout"], vdd / 2, "rise")
        window = output[(output >= start) & (output <= stop)]
        figures["spur_dbc"] = measure.reference_spur_dbc(window, REFERENCE_HZ)
        figures["power_mw"] = measure.average_power(waves["time"], waves["current"], vdd, start, stop) * 1e3
        figures["frequency_ghz"] = measure.frequency(window) / 1e9
    return figures, errors


def ring_model(frequency, control, gain):
    """A model ring whose every band runs as the measured one: frequency at a control, and its gain."""
    centre = frequency - gain * control
    return events.Ring([centre] * calibration.BANDS, [gain] * calibration.BANDS)


def loop_parameters(corner, ring, slope, code, sides, ladder_ohms=1e3):
    """The model's loop from block runs: the pump's charge slope at its code and the filter as netlisted."""
    resistor, c1, c2 = sides["p"]
    return events.LoopParameters(ring=ring, pump_amps_per_code=slope["slope_amps"] / code, resistor_ohms=resistor,
                                 c1_farads=c1, c2_farads=c2, ladder_ohms=ladder_ohms, overlap_s=slope["overlap_s"],
                                 temperature_k=spice.corners()[corner]["temp"] + 273.15)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def closed_loop(corner, folder, swap="all"):
    """Band from the logic's search, code from the held counts, then the loop from a 200 ps lead.

    The model runs the same loop from the transistor run's own start, with the held ring, the
    pump's charge slope at the chosen code and the filter as netlisted, and the two phase-error
    sequences are compared.
    """
    vdd = spice.corners()[corner]["vdd"]
    target = DIVIDE * REFERENCE_HZ
    trim = calibration.load_trim()
    band, count = blocks.search(corner, DIVIDE, folder)
    centre = blocks.ring_frequency(corner, band, 0.0, folder)
    print_figures({"band": band, "search_count": count, "band_centre_ghz": centre / 1e9})

    # The behavioural ring keeps the oscillator bench's deck; the transistor ring is held in place.
    setup = {"swap": swap, "band": band, "code": RESET_CODE, "vdiff": 0.0}
    if swap == "all":
        held = held_oscillator(corner, setup, folder)
    else:
        held = {step: (blocks.ring_frequency(corner, band, LADDER[step], folder), LADDER[step]) for step in STEPS}
    frequency, control = held[0]
    gain = measure.kvco([held[step][0] for step in STEPS], [held[step][1] for step in STEPS])
    vdiff = control + (target - frequency) / gain
    difference, code = held_code(held, DIVIDE, trim)
    setup.update(code=code, vdiff=vdiff, gain=gain, centre=frequency - gain * control)
    print_figures({"held_ghz": frequency / 1e9, "held_vdiff_v": control, "kvco_ghz_per_v": gain / 1e9,
                   "preset_vdiff_v": vdiff, "count_difference": difference, "icp_code": code})

    slope = blocks.charge_slope(corner, code, vdiff, folder)
    sides = blocks.filter_values(corner, folder)
    print_figures({"icp_slope_ua": slope["slope_amps"] * 1e6, "icp_dc_ua": slope["dc_amps"] * 1e6,
                   "slope_over_dc": slope["slope_amps"] / slope["dc_amps"], "overlap_ps": slope["overlap_s"] * 1e12})

    # the first 10 ns time the run and place REF 200 ps ahead of DIV's first edge
    divided_edge, seconds = first_divided_edge(corner, setup, folder)
    reference_start = divided_edge - LEAD
    if reference_start < 50e-12:
        raise spice.SimulationError(f"DIV's first edge at {divided_edge * 1e12:.0f} ps leaves no room for REF ahead of it")
    stop = reference_start + REFERENCE_CYCLES * PERIOD + 0.5e-9
    minutes = seconds / 60 * stop / TIMING_RUN
    print_figures({"timing_run_s": seconds, "extrapolated_minutes": minutes})

    began = time.monotonic()
    simulate(loop_deck(corner, setup, reference_start, stop), folder / "loop", minutes=max(60, 2 * minutes))
    print(f"loop_run_minutes = {(time.monotonic() - began) / 60:.1f}")
    figures, errors = loop_figures(read_loop(folder / "loop", swap == "all"), vdd)
    (folder / "phase_errors.json").write_text(json.dumps([error * 1e12 for error in errors]))

    # the model from the transistor run's own start
    parameters = loop_parameters(corner, ring_model(frequency, control, gain), slope, code, sides)
    modelled = events.lock_transient(parameters, band, code, DIVIDE, vdiff, lead=errors[0], cycles=errors.size)
    (folder / "model_phase_errors.json").write_text(json.dumps([error * 1e12 for error in modelled]))
    figures["match_error_pct"] = measure.match_error_pct(modelled, errors)
    figures["model_held_cycles"] = measure.held_cycles(modelled, HELD_LIMIT)
    return figures


def behavioural_loop(corner, folder):
    deck = (spice.ROOT / "bench" / "loop_behavioural.sp").read_text()
    spice.run(spice.deck_with_setup(deck, corner), folder / "behavioural", "loop_behavioural", minutes=10)
    vdd = spice.corners()[corner]["vdd"]
    time_axis, (ref, div, _, _) = measure.read_wrdata(folder / "behavioural" / "loop_behavioural.txt", 4)
    reference = measure.crossings(time_axis, ref, vdd / 2, "rise")
    errors = measure.phase_errors(reference, measure.crossings(time_axis, div, vdd / 2, "rise"), PERIOD)
    return {"held_cycles": measure.held_cycles(errors, HELD_LIMIT), "first_error_ps": errors[0] * 1e12,
            "final_error_ps": errors[-1] * 1e12}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_from_environment() or "tt", choices=sorted(spice.corners()))
    parser.add_argument("--behavioural", action="store_true", help="the loop on behavioural blocks")
    parser.add_argument("--swap", choices=sorted(SWAPS), default="all",
                        help="blocks on transistors: the pump path, then the divider too, then all")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    name = corner if arguments.swap == "all" else f"{corner}-{arguments.swap}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "loop" / name)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.behavioural:
            figures = behavioural_loop(corner, folder)
        else:
            figures = closed_loop(corner, folder, arguments.swap)
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        sys.exit(f"loop: {error}")
    print_figures(figures)
    if not arguments.behavioural and arguments.swap == "all" and "spur_dbc" not in figures:
        print(f"loop: held {figures['held_cycles']} cycles, too few for a spur and power window", file=sys.stderr)


if __name__ == "__main__":
    main()
