#!/usr/bin/env python3
"""Closed-loop bench: the whole Dahtex loop on transistors, from a preset band and control."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import osc  # noqa: E402
from model import measure, spice  # noqa: E402

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 25
PSEL, SWALLOW = 1, 1  # N = 4 * 6 + 1
LEAD = 200e-12
REFERENCE_CYCLES = 90
HELD_LIMIT = 10e-12
TIMING_RUN = 10e-9

# held runs: the ring is timed once the output buffer's self-bias has settled
HOLD_RUN = 16e-9
HOLD_WINDOW = (10e-9, 16e-9)
LADDER = {0: 0.0, 1: 0.1, 2: -0.1}

# loop design point: 2.0 GHz/V differential against 75 uA a source at code 16
NOMINAL_KVCO = 2.0e9
NOMINAL_CODE = 16
NOMINAL_CURRENT = 75e-6

# With the default abstol and no shunt, the operating point and the transient stall on the
# bias's enable node at ff. The shunt is 1 GOhm on every node, far below any leakage that matters.
SOLVER_OPTIONS = ".options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9"

# The operating point's first Newton iteration diverged in some decks (the loop at tt), and
# skipping it failed in others (a held run at ff), so a failed operating point is tried the other way.
OPERATING_POINT_RETRY = " noopiter"
OPERATING_POINT_FAILED = ("Transient op failed", "initial timepoint", "operating point could not")

# 64 steps a cycle at 6.25 GHz. At ff a 3 ps step stopped on "timestep too small" at the first DIV edge.
STEP = "2.5p"

PLL_PORTS = ("REF EN HOLD STEP0 STEP1 ICP0 ICP1 ICP2 ICP3 ICP4 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 "
             "PSEL S0 S1 S2 CLKOUT DIV VDD VSS")


def bits(name, value, width, high="vdd", low="0"):
    """Connections of a bus to the supply rails, as {'NAMEk': node}."""
    return {f"{name}{bit}": high if value >> bit & 1 else low for bit in range(width)}


def pll_instance(band, code, hold=0, step=0, subcircuit="dahtex_pll"):
    pins = {"REF": "ref", "EN": "vdd", "HOLD": "vdd" if hold else "0", "STEP0": "vdd" if step == 1 else "0",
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
xbias EN IBCP PFLOOR PCEIL NCEIL VDD VSS dahtex_bias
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


def top_level(swap, corner, centre, gain):
    """The .include of the transistor top level, or a top level with behavioural blocks."""
    if swap == "all":
        return f'.include "{spice.ROOT}/ip/dahtex_pll.sp"\n', "dahtex_pll"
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
    top, name = top_level(swap, corner, setup["centre"], setup["gain"])
    vectors = "v(ref) v(div) v(clkout) v(xpll.vcp) v(xpll.vcn) i(vdd)" if swap == "all" else "v(ref) v(div) v(xpll.vcp) v(xpll.vcn)"
    return (f"* Dahtex closed loop, {swap} on transistors\n{spice.header(corner)}{spice.netlist(SWAPS[swap])}{top}"
            f"vdd vdd 0 {{vdd}}\n{reference}"
            f"{pll_instance(setup['band'], setup['code'], setup.get('hold', 0), setup.get('step', 0), name)}\n"
            "Cload clkout 0 20f\n"
            f"{initial_conditions(vdd, setup['vdiff'], SWAPS[swap])}"
            f"{SOLVER_OPTIONS}\n"
            f".save {vectors}\n"
            f".tran {STEP} {stop:.4e} 0 {STEP}\n"
            ".control\nset wr_singlescale\nrun\n"
            f"wrdata loop.txt {vectors}\n"
            ".endc\n.end\n")


def simulate(deck, folder, minutes):
    """Run a loop deck, and once more with the other operating-point method if that failed."""
    try:
        return spice.run(deck, folder, "loop", minutes=minutes)
    except spice.SimulationError:
        log = (Path(folder) / "loop.log").read_text()
        if not any(text in log for text in OPERATING_POINT_FAILED):
            raise
    print(f"loop: operating point of {Path(folder).name} retried with{OPERATING_POINT_RETRY}", file=sys.stderr)
    return spice.run(deck.replace(SOLVER_OPTIONS, SOLVER_OPTIONS + OPERATING_POINT_RETRY), folder, "loop", minutes=minutes)


def read_loop(folder, output=True):
    names = ["ref", "div", "clkout", "vcp", "vcn", "current"] if output else ["ref", "div", "vcp", "vcn"]
    time_axis, vectors = measure.read_wrdata(Path(folder) / "loop.txt", len(names))
    return {"time": time_axis, **dict(zip(names, vectors))}


def oscillator(corner, folder):
    """Band, control offset and gain for N * fREF, from the oscillator bench's own deck."""
    target = DIVIDE * REFERENCE_HZ / 1e9
    centres = osc.sweep(corner, osc.BANDS, [0.0], folder / "osc")
    below = [band for band in osc.BANDS if centres[band, 0.0] <= target]
    if not below or below[0] == 0 and centres[0, 0.0] < target * 0.95:
        raise spice.SimulationError(f"no band is centred near {target} GHz at {corner}")
    # the fastest band whose centre lies below the target keeps the lock point above centre
    band = min(below, key=lambda candidate: target - centres[candidate, 0.0])
    controls = (-0.1, 0.1)
    table = osc.sweep(corner, [band], controls, folder / "osc")
    frequencies = [table[band, control] * 1e9 for control in controls]
    gain = measure.kvco(frequencies, controls)
    vdiff = (target * 1e9 - centres[band, 0.0] * 1e9) / gain
    return band, vdiff, gain, centres[band, 0.0]


PUMP_DECK = """* Dahtex pump current
{header}{netlist}{options}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 {{{up}*vdd}}
vupb upb 0 {{{upb}*vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
voutp outp 0 {positive:.4f}
voutn outn 0 {negative:.4f}
xbias en ibcp pfloor pceil nceil vdd 0 dahtex_bias
xcp up upb dn dnb outp outn {icp} 0 0 0 ibcp vdd 0 dahtex_cp
.control
op
print (i(voutp)-i(voutn))/2
.endc
.end
"""


def held_oscillator(corner, setup, folder):
    """Ring frequency and control in the whole loop, held by HOLD at STEP 0, 1 and 2.

    This is how the calibration measures the ring: the pump is off and the ladder holds
    the filter, so the ring runs with the loop's own loads and solver settings. Returns the
    frequency and control at STEP 0 and the gain from STEP 1 and 2.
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
        (middle, centre), (high, upper), (low, lower) = pool.map(held, (0, 1, 2))
    return middle, centre, measure.kvco([low, middle, high], [lower, centre, upper])


def pump_current(corner, code, vdiff, folder):
    """Differential current of one source pair with UP held, less the idle current, in A."""
    vdd = spice.corners()[corner]["vdd"]
    icp = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5))
    results = []
    for up in (1, 0):
        text = PUMP_DECK.format(header=spice.header(corner), netlist=spice.netlist(["bias", "cp"]), options=SOLVER_OPTIONS, up=up, upb=1 - up,
                                positive=vdd / 2 + vdiff / 2, negative=vdd / 2 - vdiff / 2, icp=icp)
        log = spice.run(text, folder / "pump", f"pump_up{up}_code{code}", minutes=5)
        found = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("(i(voutp)-i(voutn))/2")]
        if len(found) != 1:
            raise spice.SimulationError(f"pump current at code {code}: no result in the log")
        results.append(float(found[0]))
    current = results[0] - results[1]
    if current <= 0:
        raise spice.SimulationError(f"pump current at code {code} is {current * 1e6:.2f} uA: UP must charge OUTP")
    return current


def pump_code(gain, current_at_nominal):
    """ICP code that puts Kvco * Icp at the design point, as the calibration will."""
    wanted = NOMINAL_KVCO * NOMINAL_CURRENT / gain
    return max(1, min(31, round(NOMINAL_CODE * wanted / current_at_nominal)))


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


def closed_loop(corner, folder, swap="all"):
    """Preset band, control and pump code from block runs at the corner, then the loop from a 200 ps lead."""
    vdd = spice.corners()[corner]["vdd"]
    band, vdiff, gain, centre = oscillator(corner, folder)
    print(f"band = {band}")
    print(f"band_centre_ghz = {centre:.4f}")
    print(f"osc_vdiff_v = {vdiff:.4f}")
    print(f"osc_kvco_ghz_per_v = {gain / 1e9:.4f}")

    # the behavioural ring keeps the oscillator bench's fit; the transistor ring is measured in place
    if swap == "all":
        setup = {"swap": swap, "band": band, "code": NOMINAL_CODE, "vdiff": vdiff, "gain": gain, "centre": centre * 1e9}
        held, control, gain = held_oscillator(corner, setup, folder)
        vdiff = control + (DIVIDE * REFERENCE_HZ - held) / gain
        print(f"held_ghz = {held / 1e9:.4f}")
        print(f"held_vdiff_v = {control:.4f}")
    print(f"preset_vdiff_v = {vdiff:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")

    nominal = pump_current(corner, NOMINAL_CODE, vdiff, folder)
    code = pump_code(gain, nominal)
    current = pump_current(corner, code, vdiff, folder)
    print(f"icp_code16_ua = {nominal * 1e6:.3f}")
    print(f"icp_code = {code}")
    print(f"icp_ua = {current * 1e6:.3f}")
    setup = {"swap": swap, "band": band, "code": code, "vdiff": vdiff, "gain": gain, "centre": centre * 1e9}

    # the first 10 ns time the run and place REF 200 ps ahead of DIV's first edge
    divided_edge, seconds = first_divided_edge(corner, setup, folder)
    reference_start = divided_edge - LEAD
    if reference_start < 50e-12:
        raise spice.SimulationError(f"DIV's first edge at {divided_edge * 1e12:.0f} ps leaves no room for REF ahead of it")
    stop = reference_start + REFERENCE_CYCLES * PERIOD + 0.5e-9
    minutes = seconds / 60 * stop / TIMING_RUN
    print(f"timing_run_s = {seconds:.1f}")
    print(f"extrapolated_minutes = {minutes:.1f}")

    began = time.monotonic()
    simulate(loop_deck(corner, setup, reference_start, stop), folder / "loop", minutes=max(60, 2 * minutes))
    print(f"loop_run_minutes = {(time.monotonic() - began) / 60:.1f}")
    figures, errors = loop_figures(read_loop(folder / "loop", swap == "all"), vdd)
    (folder / "phase_errors.json").write_text(json.dumps([error * 1e12 for error in errors]))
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
        figures = behavioural_loop(corner, folder) if arguments.behavioural else closed_loop(corner, folder, arguments.swap)
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"loop: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if not arguments.behavioural and arguments.swap == "all" and "spur_dbc" not in figures:
        print(f"loop: held {figures['held_cycles']} cycles, too few for a spur and power window", file=sys.stderr)


if __name__ == "__main__":
    main()
