#!/usr/bin/env python3
"""Supply paths without a regulator: how a tone on VDD reaches the output, path by path, at one corner."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import osc, spice  # noqa: E402
from bench.measure import crossings, mean_period, read_wrdata  # noqa: E402
from model import calibration, params  # noqa: E402
from model.loop import loop_at  # noqa: E402

HERE = Path(__file__).resolve().parent
CHAIN_DECK = HERE / "supply_chain.sp"
FED_DECK = HERE / "supply_fed.sp"
AC_DECK = HERE / "supply_ac.sp"
CMFB_DECK = HERE / "supply_cmfb.sp"

DIVIDE = calibration.NOMINAL_DIVIDE
TARGET_HZ = 6.25e9
TONE_V = 0.01
TONE_GRID_HZ = np.logspace(5, 8, 31)
REPORT_HZ = (1e6, 10e6, 30e6, 100e6)
WORKERS = 2

# steps for the derivatives
CURRENT_STEP = 0.01
RING_STEP_V = 0.01
DELAY_STEP_V = 0.02
CM_STEP_V = 0.05
PUMP_STEP_V = 0.02

# The ring is timed from 0.25 ns, as in the oscillator deck. The buffer's AC-coupled input
# finds its trip point through 1 MOhm, about 3 ns, so its delays are read after 6 ns.
SHORT_STOP = 1.2e-9
LONG_STOP = 10e-9
RING_START = 0.25e-9
BUFFER_START = 6e-9
DIVIDER_START = 3e-9
STEP = 2.5e-12

AC_INPUTS = ("acbias", "acref", "acv2i", "accm", "aciring")
BLOCKS = {"acbias": "bias", "acref": "ringref", "acv2i": "v2i"}

# the oscillator bench's 10 MHz tone on bias, ring reference, V2I and ring together (2c52dc3)
OSC_TONE_GHZ_PER_V = {"tt": 2.10, "ss": 2.05, "ff": 2.90}


class SupplyError(RuntimeError):
    pass


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SupplyError(f"{name} is {value!r}, not a number")
    return float(value)


def needed(found, names, run):
    """The named figures of a run's log, each a finite number, or SupplyError."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SupplyError(f"{run}: no {', '.join(missing)} in the log")
    return [finite(f"{run} {name}", found[name]) for name in names]


# Lock point

def lock_point(corner):
    """Band, pump code, differential control and linear loop at N = 25, from the model's search and calibration."""
    parameters = params.corner_parameters(corner)
    trim = calibration.load_trim()
    band, _, _, good, code = calibration.sequence(parameters, DIVIDE, trim)
    if not good:
        raise SupplyError(f"{corner}: the model's calibration fails at N = {DIVIDE}")
    ring = parameters.ring
    vdiff = (TARGET_HZ - ring.centres_hz[band]) / ring.gains_hz_per_v[band]
    loop = loop_at(parameters, band, code, DIVIDE, vdiff)
    return {"band": band, "code": code, "vdiff": float(vdiff), "loop": loop, "passives": osc.header_passives(corner)}


# Decks

def deck(corner, path, blocks, values, control=None):
    text = osc.deck_text(corner, path, blocks, control)
    return spice.with_parameters(text, values, lambda value: f"{value:.9g}")


def run_chain(corner, point, folder, supply=None, temperature=None, vdiff=None):
    """(current A, IRING V, GHz) of bias, ring reference, V2I and ring together."""
    control = None
    if supply is not None or temperature is not None:
        control = osc.plain_deck(CHAIN_DECK)[2]
        head = ([f"alterparam vdd={supply}"] if supply is not None else []) + ["reset"]
        control = head + ([f"option temp={temperature}"] if temperature is not None else []) + control
    values = {"band": point["band"], "vdiff": point["vdiff"] if vdiff is None else vdiff}
    text = deck(corner, CHAIN_DECK, ["bias", "ringref", "ringref_mean", "v2i", "ring", "outbuf", "prescaler"], values, control)
    log = spice.run(text, folder, "chain", minutes=5)
    if temperature is not None and osc.analysis_temperatures(log)[-1:] != [temperature]:
        raise SupplyError(f"{folder}: the chain did not run at {temperature} C")
    return needed(spice.values(log), ("chain_a", "chain_v", "chain_ghz"), folder)


def run_fed(corner, point, current, folder, name, stop, dring=0.0, dbuf=0.0, ddiv=0.0):
    """Time and waves (RINGOUT, IRING, PRE_IN, CLKOUT, DIV) of the current-fed ring."""
    control = [f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}", "wrdata fed.txt v(ringout) v(iring) v(pre_in) v(clkout) v(div)"]
    values = {"band": point["band"], "iring": current, "dring": dring, "dbuf": dbuf, "ddiv": ddiv}
    text = deck(corner, FED_DECK, ["ring", "outbuf", "prescaler", "counters", "pfd"], values, control)
    place = Path(folder) / name
    (place / "fed.txt").unlink(missing_ok=True)
    spice.run(text, place, name, minutes=10)
    return read_wrdata(place / "fed.txt", 5)


def run_ac(corner, point, level, folder):
    """{input: (frequencies, complex current into the ring per volt)} and the DC ring current."""
    text = deck(corner, AC_DECK, ["bias", "ringref", "ringref_mean", "v2i"], {"vdiff": point["vdiff"], "iring": level})
    place = Path(folder) / "ac"
    for name in AC_INPUTS:
        (place / name).unlink(missing_ok=True)
    found = spice.values(spice.run(text, place, "ac", minutes=5))
    transfers = {}
    for name in AC_INPUTS:
        frequency, (real, imaginary) = read_wrdata(place / name, 2)
        transfers[name] = (frequency, real + 1j * imaginary)
    return transfers, needed(found, ("ac_ring_a",), place)[0]


def run_cmfb(corner, point, folder, cm=0.0, dpump=0.0, name="cmfb"):
    """(common-mode, differential) charge into each filter side a cycle, in C."""
    values = {"code": point["code"], "cm": cm, "dpump": dpump}
    text = pump_pins(deck(corner, CMFB_DECK, ["bias", "pfd", "cp", "lpf"], values), osc.library_text(["cp"]))
    found = spice.values(spice.run(text, Path(folder) / name, name, minutes=5))
    common, differential = needed(found, ("cmfb_common_fc", "cmfb_differential_fc"), name)
    return common * 1e-15, differential * 1e-15


def decoupling(library):
    """The ring's decoupling capacitor on IRING at nominal passives, in F, from its netlist."""
    found = re.findall(r"(?im)^c\w*\s+iring\s+\S+\s+\{?\s*([0-9.]+)(f|p)\s*\*\s*cscale\s*\}?", cell_text(library, "dahtex_ring"))
    if len(found) != 1:
        raise SupplyError(f"the ring has {len(found)} capacitors on IRING that follow cscale, one expected")
    value, unit = found[0]
    return float(value) * (1e-15 if unit.lower() == "f" else 1e-12)


def cell_text(library, name):
    """The lines of one subcircuit."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", library)
    if not match:
        raise SupplyError(f"no {name} in the netlist")
    return match.group(0)


def pump_pins(text, library):
    """The pump deck with its pump instance and code sources made for the pump cell's own ports.

    Every port of the cell connects to the net of the same name, and each ICP bit gets a source
    at its bit of the code, so the deck follows a pump with more or fewer code bits."""
    words = cell_text(library, "dahtex_cp").replace("\n+", " ").split("\n")[0].split()
    ports = [word.lower() for word in words[2:] if "=" not in word]
    bits = sorted(int(port[3:]) for port in ports if re.fullmatch(r"icp\d+", port))
    if not bits or bits != list(range(len(bits))) or "vss" not in ports:
        raise SupplyError(f"the pump's ports {ports} have no ICP bits from 0 up or no VSS")
    nets = ["0" if port == "vss" else port for port in ports]
    sources = [f"Vicp{bit} icp{bit} 0 {{(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))*vdd}}" for bit in bits]
    instance, count = re.subn(r"(?im)^xcp\s.*$", lambda match: " ".join(["xcp", *nets, "dahtex_cp"]), text)
    if count != 1:
        raise SupplyError("the pump deck has no single xcp line")
    kept = [line for line in instance.split("\n") if not re.match(r"(?i)^vicp\d+\s", line)]
    if len(kept) == len(instance.split("\n")):
        raise SupplyError("the pump deck has no code sources")
    place = next(index for index, line in enumerate(kept) if line.lower().startswith("xcp "))
    return "\n".join(kept[:place] + sources + kept[place:])


# Waveforms

def ring_figures(time, waves, start=RING_START):
    """(GHz, mean IRING V) of the ring from its rising edges after start."""
    output, level = waves[0], waves[1]
    time = np.asarray(time, dtype=float)
    mean = float(np.mean(np.asarray(level)[time >= start]))
    edges = crossings(time, output, mean / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise SupplyError(f"the ring gave {edges.size} rising edges after {start:.3g} s")
    return 1e-9 / mean_period(edges), mean


def edge_times(time, wave, level, start, direction="rise"):
    edges = crossings(np.asarray(time, dtype=float), wave, level, direction)
    return edges[edges >= start]


def paired_shift(low, high, name, reach=50e-12):
    """(edges of the low run, shift of each to its nearest edge of the high run) in s.

    An edge at either end of a window may have no partner within reach and is left out, but at
    least all but one on each side must pair."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.size == 0 or high.size == 0:
        raise SupplyError(f"{name}: no edges in one of the runs")
    nearest = np.argmin(np.abs(high[None, :] - low[:, None]), axis=1)
    shift = high[nearest] - low
    keep = np.abs(shift) <= reach
    if keep.sum() < max(1, min(low.size, high.size) - 2) or np.unique(nearest[keep]).size != keep.sum():
        raise SupplyError(f"{name}: the two runs' edges do not pair within {reach * 1e12:g} ps")
    return low[keep], shift[keep]


def shift_at(edges, shift, moments, name):
    """The shift of the last edge at or before each moment."""
    index = np.searchsorted(edges, moments, side="right") - 1
    if np.any(index < 0):
        raise SupplyError(f"no {name} edge before a later edge")
    return shift[index]


def delays_per_volt(low, high, half, step):
    """Delay per volt of the buffer (RINGOUT to CLKOUT and PRE_IN) and the divider (PRE_IN to DIV), in s/V.

    low and high are (time, waves) of the runs at -step and +step on the buffer's and divider's
    supplies, with RINGOUT at the same edges in both. Each delay is the shift of its output's
    edges less the shift of the edges that launched them. PRE_IN and CLKOUT are read at half of
    the clean supply, which the next stages use.
    """
    shifts = {}
    for label, run in (("low", low), ("high", high)):
        time, waves = run
        output, level, pre, clock, divided = waves
        ring_level = float(np.mean(np.asarray(level)[np.asarray(time) >= RING_START])) / 2
        shifts[label] = {"ring": edge_times(time, output, ring_level, DIVIDER_START),
                         "clock": edge_times(time, clock, half, BUFFER_START),
                         "pre": edge_times(time, pre, half, BUFFER_START, "fall"),
                         "pre_all": edge_times(time, pre, half, DIVIDER_START),
                         "div": edge_times(time, divided, half, DIVIDER_START)}
    ring = paired_shift(shifts["low"]["ring"], shifts["high"]["ring"], "RINGOUT")
    clock = paired_shift(shifts["low"]["clock"], shifts["high"]["clock"], "CLKOUT")
    pre = paired_shift(shifts["low"]["pre"], shifts["high"]["pre"], "PRE_IN")
    pre_all = paired_shift(shifts["low"]["pre_all"], shifts["high"]["pre_all"], "PRE_IN")
    divided = paired_shift(shifts["low"]["div"], shifts["high"]["div"], "DIV")
    clock_delay = clock[1] - shift_at(*ring, clock[0], "RINGOUT")
    pre_delay = pre[1] - shift_at(*ring, pre[0], "RINGOUT")
    divider_delay = divided[1] - shift_at(*pre_all, divided[0], "PRE_IN")
    return {"buffer_clkout": float(np.mean(clock_delay)) / (2 * step),
            "buffer_prein": float(np.mean(pre_delay)) / (2 * step),
            "divider": float(np.mean(divider_delay)) / (2 * step)}


# Small-signal paths

def ring_share(transfer, frequency, ring_conductance, output_admittance, capacitance):
    """Share of a current at IRING that reaches the ring's stages, with IRING's node free.

    The .ac run holds IRING, so the current it reads would all go into the ring. The free node
    splits it between the ring's own conductance, the sources' output admittance and the
    decoupling capacitor.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return transfer * ring_conductance / (ring_conductance + output_admittance + 1j * omega * capacitance)


def common_mode_transfer(frequency, per_volt_common, per_volt_supply, loop, reference_hz):
    """Control common mode per volt of the pump's supply: the supply's charge against the CMFB's
    correction, into one side's filter impedance."""
    impedance = loop.side_impedance(frequency)
    injected = per_volt_supply * reference_hz
    restoring = -per_volt_common * reference_hz
    return injected * impedance / (1 + restoring * impedance)


def time_deviation(frequency, loop, ring_hz=None, divider_s=None, outside_s=None, output_hz=TARGET_HZ):
    """Output time deviation in s per volt at each frequency, complex, a later edge positive.

    ring_hz is a frequency deviation inside the loop (shaped by 1 / (1 + G)), divider_s a delay
    in the feedback path (copied by G / (1 + G)), outside_s a delay after the loop (as is).
    """
    frequency = np.asarray(frequency, dtype=float)
    error = loop.error(frequency)
    total = np.zeros(frequency.shape, dtype=complex)
    if ring_hz is not None:
        total += -error * ring_hz / (2j * np.pi * frequency * output_hz)
    if divider_s is not None:
        total += -(1 - error) * divider_s
    if outside_s is not None:
        total += outside_s
    return total


def at(frequency, values, wanted):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if not frequency[0] <= wanted <= frequency[-1]:
        raise SupplyError(f"{wanted:g} Hz is outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    log = np.log10(frequency)
    return np.interp(math.log10(wanted), log, values.real) + 1j * np.interp(math.log10(wanted), log, values.imag)


def path_table(frequency, paths, tone_v=TONE_V):
    """{path: {worst_ps, worst_hz, ps_at_F}} of complex time deviations per volt, and the coherent sum."""
    rows = {}
    paths = dict(paths)
    paths["sum"] = sum(paths.values())
    for name, values in paths.items():
        magnitude = np.abs(np.asarray(values)) * tone_v * 1e12
        if not np.all(np.isfinite(magnitude)):
            raise SupplyError(f"the {name} path is not finite")
        worst = int(np.argmax(magnitude))
        row = {"worst_ps": float(magnitude[worst]), "worst_hz": float(frequency[worst])}
        for wanted in REPORT_HZ:
            row[f"ps_at_{wanted / 1e6:g}mhz"] = float(abs(at(frequency, values, wanted)) * tone_v * 1e12)
        rows[name] = row
    return rows


# Measurement

def measure(corner, folder, workers=WORKERS):
    folder = Path(folder)
    point = lock_point(corner)
    loop, (rscale, cscale) = point["loop"], point["passives"]
    figures = {"band": point["band"], "code": point["code"], "vdiff_v": point["vdiff"], "kvco_ghz_per_v": loop.kvco_hz_per_v / 1e9}

    current, level, chain_ghz = run_chain(corner, point, folder / "chain")
    figures.update(ring_a=current, iring_v=level, chain_ghz=chain_ghz)
    half = spice.corners()[corner]["vdd"] / 2

    short = {"current_low": dict(current=current * (1 - CURRENT_STEP)), "current_high": dict(current=current * (1 + CURRENT_STEP)),
             "ring_low": dict(current=current, dring=-RING_STEP_V), "ring_high": dict(current=current, dring=RING_STEP_V)}
    long = {"delay_low": dict(current=current, dbuf=-DELAY_STEP_V, ddiv=-DELAY_STEP_V),
            "delay_high": dict(current=current, dbuf=DELAY_STEP_V, ddiv=DELAY_STEP_V)}
    with ThreadPoolExecutor(max_workers=spice.pool_size(workers)) as pool:
        ac = pool.submit(run_ac, corner, point, level, folder)
        cmfb = {key: pool.submit(run_cmfb, corner, point, folder, cm, dpump, f"cmfb_{key}")
                for key, cm, dpump in (("nominal", 0, 0), ("common", CM_STEP_V, 0), ("supply", 0, PUMP_STEP_V))}
        waves = {key: pool.submit(run_fed, corner, point, value["current"], folder, key, SHORT_STOP,
                                  value.get("dring", 0.0)) for key, value in short.items()}
        waves.update({key: pool.submit(run_fed, corner, point, value["current"], folder, key, LONG_STOP, 0.0,
                                       value["dbuf"], value["ddiv"]) for key, value in long.items()})
        transfers, ac_current = ac.result()
        charges = {key: future.result() for key, future in cmfb.items()}
        waves = {key: future.result() for key, future in waves.items()}

    # the ring at fixed current
    ring = {key: ring_figures(*waves[key]) for key in short}
    ring_slope = (ring["current_high"][0] - ring["current_low"][0]) * 1e9 / (2 * CURRENT_STEP * current)
    ring_supply = (ring["ring_high"][0] - ring["ring_low"][0]) * 1e9 / (2 * RING_STEP_V)
    conductance = 2 * CURRENT_STEP * current / (ring["current_high"][1] - ring["current_low"][1])
    if not (ring_slope > 0 and conductance > 0):
        raise SupplyError(f"the ring's frequency or level does not rise with its current ({ring_slope:.3g} Hz/A, {conductance:.3g} S)")
    figures.update(ring_hz_per_a=ring_slope, ring_hz_per_v_own=ring_supply, ring_conductance_s=conductance,
                   ac_ring_a=ac_current, fed_ghz=ring["current_low"][0] / 2 + ring["current_high"][0] / 2)

    # bias, ring reference and V2I through the ring's current
    frequency = transfers["aciring"][0]
    admittance = -transfers["aciring"][1]
    capacitance = decoupling(osc.library_text(["ring"])) * cscale
    hz = {}
    for name, block in BLOCKS.items():
        frequency_x, transfer = transfers[name]
        if frequency_x.size != frequency.size or np.any(frequency_x != frequency):
            raise SupplyError("the .ac runs have different frequencies")
        hz[block] = ring_share(transfer, frequency, conductance, admittance, capacitance) * ring_slope
    hz["ring"] = np.full(frequency.size, ring_supply, dtype=complex)

    # The domain's current per volt at 100 MHz: its in-phase part is the sources' conductance and the
    # trim, its quadrature part the capacitance from VDD into IRING.
    together = sum(transfers[name][1] for name in BLOCKS)
    high = at(frequency, together, 100e6)
    figures["domain_a_per_v_100mhz_real"] = float(high.real)
    figures["domain_coupling_ff"] = float(high.imag / (2 * np.pi * 100e6) * 1e15)
    domain = sum(hz.values())
    for block, values in [*hz.items(), ("domain", domain)]:
        for wanted in (1e6, 10e6, 100e6):
            figures[f"ghz_per_v_{block}_{wanted / 1e6:g}mhz"] = float(abs(at(frequency, values, wanted))) / 1e9
    reference = OSC_TONE_GHZ_PER_V.get(corner)
    if reference:
        figures["ghz_per_v_domain_10mhz_against_osc"] = figures["ghz_per_v_domain_10mhz"] / reference

    # the pump's common mode and differential through the V2I
    nominal, common, supply = charges["nominal"], charges["common"], charges["supply"]
    per_volt_common = (common[0] - nominal[0]) / CM_STEP_V
    per_volt_supply = (supply[0] - nominal[0]) / PUMP_STEP_V
    per_volt_differential = (supply[1] - nominal[1]) / PUMP_STEP_V
    figures.update(cmfb_common_c_per_v=per_volt_common, cmfb_supply_c_per_v=per_volt_supply,
                   cmfb_differential_c_per_v=per_volt_differential)
    if per_volt_common >= 0:
        raise SupplyError(f"the CMFB does not oppose the common mode ({per_volt_common:.3g} C/V a cycle)")
    common_mode = common_mode_transfer(frequency, per_volt_common, per_volt_supply, loop, loop.reference_hz)
    differential = 2 * loop.side_impedance(frequency) * per_volt_differential * loop.reference_hz
    rejection = ring_share(transfers["accm"][1], frequency, conductance, admittance, capacitance) * ring_slope
    common_hz = common_mode * rejection
    differential_hz = differential * loop.kvco_hz_per_v
    figures["cmfb_common_v_per_v_1mhz"] = float(abs(at(frequency, common_mode, 1e6)))
    figures["v2i_common_ghz_per_v_10mhz"] = float(abs(at(frequency, rejection, 10e6))) / 1e9

    # the buffer and the divider
    delays = delays_per_volt(waves["delay_low"], waves["delay_high"], half, DELAY_STEP_V)
    figures.update({f"delay_{key}_ps_per_v": value * 1e12 for key, value in delays.items()})

    # to the output through the loop
    grid = TONE_GRID_HZ
    ring_paths = {block: time_deviation(grid, loop, ring_hz=np.array([at(frequency, values, f) for f in grid]))
                  for block, values in hz.items()}
    paths = {
        "ring_domain": sum(ring_paths.values()),
        "pump_common": time_deviation(grid, loop, ring_hz=np.array([at(frequency, common_hz, f) for f in grid])),
        "pump_differential": time_deviation(grid, loop, ring_hz=np.array([at(frequency, differential_hz, f) for f in grid])),
        "divider": time_deviation(grid, loop, divider_s=delays["divider"]),
        "buffer": time_deviation(grid, loop, divider_s=delays["buffer_prein"], outside_s=delays["buffer_clkout"]),
    }
    for block, values in ring_paths.items():
        paths[f"ring_domain_{block}"] = values
    table = path_table(grid, {name: values for name, values in paths.items() if not name.startswith("ring_domain_")})
    table.update({name: row for name, row in path_table(grid, {name: values for name, values in paths.items()
                                                               if name.startswith("ring_domain_")}).items() if name != "sum"})
    for name, row in table.items():
        for key, value in row.items():
            figures[f"tone_{name}_{key}"] = value
    return figures


# Headroom

def headroom_table(corner, folder, supply=osc.HEADROOM_SUPPLY, temperature=osc.HEADROOM_TEMPERATURE):
    """Every device's margin on the ring's supply path at the top control, with IRING from the ring
    itself at the same supply and temperature."""
    point = lock_point(corner)
    level = run_chain(corner, point, Path(folder) / "headroom_chain", supply, temperature, osc.VDIFFS[-1])[1]
    figures = osc.headroom(corner, level, folder, supply=supply, temperature=temperature)
    figures["headroom_iring_v"] = level
    return figures


def main():
    parser = argparse.ArgumentParser(description="Every supply path at one corner, and the headroom of the ring's supply path.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--folder", help="run folder (default build/run/supply/CORNER)")
    parser.add_argument("--out", help="also write the figures to this file")
    parser.add_argument("--headroom-at", nargs=2, type=float, metavar=("VDD", "TEMP"),
                        help="only the headroom, at this supply and temperature with the corner's models and passives")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "supply" / corner)
    try:
        if arguments.headroom_at:
            figures = headroom_table(corner, folder, *arguments.headroom_at)
        else:
            figures = measure(corner, folder, arguments.workers)
            figures.update(headroom_table(corner, folder))
    except (spice.SimulationError, SupplyError, ValueError) as error:
        sys.exit(f"supply: {error}")
    lines = [f"{key} = {value:.6g}" for key, value in figures.items()] + [f"cpu_minutes = {spice.cpu_minutes():.3g}"]
    print("\n".join(lines))
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
