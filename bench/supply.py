#!/usr/bin/env python3
"""Supply paths: how a tone on VDD reaches the output, path by path, and the regulator's own noise, at one corner."""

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
from bench.blocks import read_spectrum  # noqa: E402
from bench.measure import crossings, mean_period, read_wrdata  # noqa: E402
from model import calibration, noise, params  # noqa: E402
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

AC_INPUTS = ("acvdd", "accm", "aciring", "acrail")
RAIL_BLOCKS = ["ldo", "bias", "ringref", "ringref_mean", "v2i"]
REGULATOR = "dahtex_ldo"
REJECTION_HZ = (100e3, 1e9)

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

def regulated(blocks=RAIL_BLOCKS):
    """True when the netlist that the decks include holds the regulator cell."""
    return REGULATOR in osc.subcircuits(osc.library_text(blocks))


def wired(text, regulator=True):
    """A deck's text with the regulator in place, or with VREG tied to VDD where it stood."""
    if regulator:
        return text
    text, count = re.subn(r"(?im)^xldo\s.*$", "vldo VREG VDD 0", text)
    if count != 1:
        raise SupplyError(f"the deck has {count} xldo lines, one expected")
    return text


def deck(corner, path, blocks, values, control=None, regulator=True):
    regulator = regulated() if regulator is None else regulator
    text = wired(osc.deck_text(corner, path, blocks, control), regulator)
    return spice.with_parameters(text, values, lambda value: f"{value:.9g}")


def run_chain(corner, point, folder, supply=None, temperature=None, vdiff=None, regulator=None):
    """(current A, IRING V, GHz, rail V) of the regulator, bias, ring reference, V2I and ring together."""
    control = None
    if supply is not None or temperature is not None:
        control = osc.plain_deck(CHAIN_DECK)[2]
        head = ([f"alterparam vdd={supply}"] if supply is not None else []) + ["reset"]
        control = head + ([f"option temp={temperature}"] if temperature is not None else []) + control
    values = {"band": point["band"], "vdiff": point["vdiff"] if vdiff is None else vdiff}
    text = deck(corner, CHAIN_DECK, [*RAIL_BLOCKS, "ring", "outbuf", "prescaler"], values, control, regulator)
    log = spice.run(text, folder, "chain", minutes=5)
    if temperature is not None and osc.analysis_temperatures(log)[-1:] != [temperature]:
        raise SupplyError(f"{folder}: the chain did not run at {temperature} C")
    return needed(spice.values(log), ("chain_a", "chain_v", "chain_ghz", "chain_rail_v"), folder)


def run_fed(corner, point, current, folder, name, stop, dring=0.0, dbuf=0.0, ddiv=0.0, rail=None):
    """Time and waves (RINGOUT, IRING, PRE_IN, CLKOUT, DIV) of the current-fed ring, its wells at rail."""
    control = [f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}", "wrdata fed.txt v(ringout) v(iring) v(pre_in) v(clkout) v(div)"]
    vdd = spice.corners()[corner]["vdd"]
    values = {"band": point["band"], "iring": current, "dring": dring, "dbuf": dbuf, "ddiv": ddiv,
              "rail": vdd if rail is None else rail}
    text = deck(corner, FED_DECK, ["ring", "outbuf", "prescaler", "counters", "pfd"], values, control)
    place = Path(folder) / name
    (place / "fed.txt").unlink(missing_ok=True)
    spice.run(text, place, name, minutes=10)
    return read_wrdata(place / "fed.txt", 5)


def run_ac(corner, point, level, folder, regulator=None):
    """{input: (frequencies, ring current per volt, rail per volt, the ideal rail's ring current per volt)},
    the DC ring current and rail, and (frequencies, V^2/Hz) of the noise at VREG."""
    values = {"vdiff": point["vdiff"], "iring": level}
    text = deck(corner, AC_DECK, RAIL_BLOCKS, values, regulator=regulator)
    place = Path(folder) / "ac"
    for name in (*AC_INPUTS, "railnoise"):
        (place / name).unlink(missing_ok=True)
    found = spice.values(spice.run(text, place, "ac", minutes=5))
    transfers = {}
    for name in AC_INPUTS:
        frequency, parts = read_wrdata(place / name, 6)
        transfers[name] = (frequency, *(parts[index] + 1j * parts[index + 1] for index in (0, 2, 4)))
    frequency, density = read_spectrum(place / "railnoise")
    return transfers, needed(found, ("ac_ring_a", "ac_rail_v"), place), (frequency, density ** 2)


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


def slipped_shift(low, high, period, name, reach=50e-12, slips=2):
    """paired_shift of edges that may also sit whole periods apart, with the slip taken out.

    The counters can start one PRE_IN cycle apart in two runs, because the buffer's self-bias is
    still settling over the first nanoseconds. That moves every DIV edge by a ring period, which
    is a count and not a delay."""
    if not (math.isfinite(period) and 2 * reach < period):
        raise SupplyError(f"{name}: a period of {period:.3g} s can't be told from a shift of up to {reach:.3g} s")
    for slip in sorted(range(-slips, slips + 1), key=abs):
        try:
            return paired_shift(low, np.asarray(high, dtype=float) - slip * period, name, reach)
        except SupplyError:
            continue
    raise SupplyError(f"{name}: the two runs' edges do not pair within {reach * 1e12:g} ps, "
                      f"even {slips} periods apart")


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

    PRE_IN is timed on its rising edge, the one the prescaler counts on, which RINGOUT's falling
    edge launches through the buffer's three inversions. Its two edges move with VDD by different
    amounts and can move in opposite directions, so the falling edge says nothing about the loop.
    """
    shifts = {}
    for label, run in (("low", low), ("high", high)):
        time, waves = run
        output, level, pre, clock, divided = waves
        ring_level = float(np.mean(np.asarray(level)[np.asarray(time) >= RING_START])) / 2
        shifts[label] = {"ring_rise": edge_times(time, output, ring_level, DIVIDER_START),
                         "ring_fall": edge_times(time, output, ring_level, DIVIDER_START, "fall"),
                         "clock": edge_times(time, clock, half, BUFFER_START),
                         "pre": edge_times(time, pre, half, DIVIDER_START),
                         "div": edge_times(time, divided, half, DIVIDER_START)}
    pair = {key: paired_shift(shifts["low"][key], shifts["high"][key], name)
            for key, name in (("ring_rise", "RINGOUT"), ("ring_fall", "RINGOUT"), ("clock", "CLKOUT"), ("pre", "PRE_IN"))}
    period = float(np.mean(np.diff(shifts["low"]["pre"])))
    divided = slipped_shift(shifts["low"]["div"], shifts["high"]["div"], period, "DIV")

    # the buffer's PRE_IN delay over the same settled window as CLKOUT's
    pre_edges, pre_shift = pair["pre"]
    settled = pre_edges >= BUFFER_START
    if not np.any(settled):
        raise SupplyError(f"PRE_IN: no paired rising edge after {BUFFER_START:.3g} s")

    clock_delay = pair["clock"][1] - shift_at(*pair["ring_rise"], pair["clock"][0], "RINGOUT")
    pre_delay = pre_shift[settled] - shift_at(*pair["ring_fall"], pre_edges[settled], "RINGOUT")
    divider_delay = divided[1] - shift_at(pre_edges, pre_shift, divided[0], "PRE_IN")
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


def rejection_db(frequency, rail_per_volt, low=REJECTION_HZ[0], high=REJECTION_HZ[1]):
    """(least rejection in dB from VDD to the rail over low to high, the frequency where it is least)."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.abs(np.asarray(rail_per_volt))
    if frequency.shape != values.shape or frequency.size < 2:
        raise SupplyError(f"{values.size} rail values at {frequency.size} frequencies")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise SupplyError(f"the run covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.all(np.isfinite(values[inside]) & (values[inside] > 0)):
        raise SupplyError("the rail's transfer from VDD is not a positive number everywhere")
    worst = int(np.argmax(values[inside]))
    return float(-20 * np.log10(values[inside][worst])), float(frequency[inside][worst])


def rail_noise_jitter(loop, noise_frequency, rail_psd, frequency, rail_current, ring_hz_per_amp):
    """Rms jitter in s from the rail's own noise (V^2/Hz), through the ring current per volt of the
    rail (complex, at frequency), the ring's Hz/A and the loop's error transfer.

    The model bench integrates the ring current's noise the same way. The noise at VREG holds every
    device that reaches the rail, the regulator's own and its load's."""
    grid = noise.grid()
    gain = np.array([at(frequency, rail_current, offset) for offset in grid])
    current = noise.rail_current_psd(noise.on_grid(grid, noise_frequency, rail_psd), gain)
    phase = noise.current_phase_noise(grid, current, ring_hz_per_amp)
    return noise.closed_loop(loop, grid, at_ring={"regulator": phase}).jitter_s


# Measurement

def measure(corner, folder, workers=WORKERS, regulator=None):
    """Every path's figures at one corner, with the regulator where the netlist has one (None), or with
    or without it as asked. Only a run with the regulator gives the rail's noise."""
    folder = Path(folder)
    regulator = regulated() if regulator is None else regulator
    point = lock_point(corner)
    loop, (rscale, cscale) = point["loop"], point["passives"]
    figures = {"regulated": int(regulator), "band": point["band"], "code": point["code"],
               "vdiff_v": point["vdiff"], "kvco_ghz_per_v": loop.kvco_hz_per_v / 1e9}

    current, level, chain_ghz, rail = run_chain(corner, point, folder / "chain", regulator=regulator)
    figures.update(ring_a=current, iring_v=level, chain_ghz=chain_ghz, rail_v=rail)
    half = spice.corners()[corner]["vdd"] / 2

    short = {"current_low": dict(current=current * (1 - CURRENT_STEP)), "current_high": dict(current=current * (1 + CURRENT_STEP)),
             "ring_low": dict(current=current, dring=-RING_STEP_V), "ring_high": dict(current=current, dring=RING_STEP_V)}
    long = {"delay_low": dict(dbuf=-DELAY_STEP_V, ddiv=-DELAY_STEP_V), "delay_high": dict(dbuf=DELAY_STEP_V, ddiv=DELAY_STEP_V)}
    with ThreadPoolExecutor(max_workers=spice.pool_size(workers)) as pool:
        ac = pool.submit(run_ac, corner, point, level, folder, regulator)
        cmfb = {key: pool.submit(run_cmfb, corner, point, folder, cm, dpump, f"cmfb_{key}")
                for key, cm, dpump in (("nominal", 0, 0), ("common", CM_STEP_V, 0), ("supply", 0, PUMP_STEP_V))}
        waves = {key: pool.submit(run_fed, corner, point, value["current"], folder, key, SHORT_STOP,
                                  value.get("dring", 0.0), rail=rail) for key, value in short.items()}
        waves.update({key: pool.submit(run_fed, corner, point, current, folder, key, LONG_STOP, rail=rail, **value)
                      for key, value in long.items()})
        transfers, (ac_current, ac_rail), rail_noise = ac.result()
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
                   ac_ring_a=ac_current, ac_rail_v=ac_rail, fed_ghz=ring["current_low"][0] / 2 + ring["current_high"][0] / 2)

    # VDD through the regulator, bias, ring reference and V2I into the ring's current, and through
    # the rail into the ring's wells
    frequency = transfers["aciring"][0]
    for name in AC_INPUTS:
        if transfers[name][0].size != frequency.size or np.any(transfers[name][0] != frequency):
            raise SupplyError("the .ac runs have different frequencies")
    admittance = -transfers["aciring"][1]
    capacitance = decoupling(osc.library_text(["ring"])) * cscale
    _, supplied, rail_per_volt, _ = transfers["acvdd"]
    hz = {"sources": ring_share(supplied, frequency, conductance, admittance, capacitance) * ring_slope,
          "wells": ring_supply * rail_per_volt}
    if regulator:
        worst, worst_hz = rejection_db(frequency, rail_per_volt)
        figures.update(rail_rejection_db=worst, rail_rejection_hz=worst_hz,
                       rail_rejection_db_10mhz=-20 * math.log10(abs(at(frequency, rail_per_volt, 10e6))))

    # Without a regulator the domain's current per volt at 100 MHz has the sources' conductance and
    # the trim as its in-phase part and the capacitance from VDD into IRING as its quadrature part.
    # The regulator's own phase mixes the two, so the split is printed for the baseline alone.
    high = at(frequency, supplied, 100e6)
    figures["domain_a_per_v_100mhz"] = float(abs(high))
    if not regulator:
        figures["domain_a_per_v_100mhz_real"] = float(high.real)
        figures["domain_coupling_ff"] = float(high.imag / (2 * np.pi * 100e6) * 1e15)
    domain = sum(hz.values())
    for block, values in [*hz.items(), ("domain", domain)]:
        for wanted in (1e6, 10e6, 100e6):
            figures[f"ghz_per_v_{block}_{wanted / 1e6:g}mhz"] = float(abs(at(frequency, values, wanted))) / 1e9
    reference = OSC_TONE_GHZ_PER_V.get(corner)
    if reference and not regulator:
        figures["ghz_per_v_domain_10mhz_against_osc"] = figures["ghz_per_v_domain_10mhz"] / reference

    # the ring per volt of the rail alone, and the rail's own noise through it
    rail_current = ring_share(transfers["acrail"][3], frequency, conductance, admittance, capacitance)
    figures["rail_ghz_per_v_10mhz"] = float(abs(at(frequency, rail_current, 10e6))) * ring_slope / 1e9
    if regulator:
        noise_frequency, noise_psd = rail_noise
        figures["rail_noise_nv_1mhz"] = float(np.sqrt(np.interp(6.0, np.log10(noise_frequency), noise_psd))) * 1e9
        figures["ldo_noise_jitter_ps"] = rail_noise_jitter(loop, noise_frequency, noise_psd, frequency, rail_current,
                                                           ring_slope) * 1e12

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
    table = path_table(grid, paths)
    table.update({f"ring_domain_{block}": row for block, row in path_table(grid, ring_paths).items() if block != "sum"})
    for name, row in table.items():
        for key, value in row.items():
            figures[f"tone_{name}_{key}"] = value
    figures["supply_jitter_ps"] = table["sum"]["worst_ps"]
    return figures


# Headroom

def headroom_table(corner, folder, supply=osc.HEADROOM_SUPPLY, temperature=osc.HEADROOM_TEMPERATURE, regulator=None):
    """Every device's margin on the ring's supply path at the top control, with IRING from the ring
    itself at the same supply and temperature."""
    point = lock_point(corner)
    level = run_chain(corner, point, Path(folder) / "headroom_chain", supply, temperature, osc.VDIFFS[-1], regulator)[1]
    figures = osc.headroom(corner, level, folder, supply=supply, temperature=temperature)
    figures["headroom_iring_v"] = level
    return figures


def main():
    parser = argparse.ArgumentParser(description="Every supply path at one corner, the regulator's noise, and the headroom of the ring's supply path.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--folder", help="run folder (default build/run/supply/CORNER)")
    parser.add_argument("--out", help="also write the figures to this file")
    parser.add_argument("--headroom-at", nargs=2, type=float, metavar=("VDD", "TEMP"),
                        help="only the headroom, at this supply and temperature with the corner's models and passives")
    parser.add_argument("--baseline", action="store_true", help="VREG tied to VDD in place of the regulator")
    parser.add_argument("--with-baseline", action="store_true",
                        help="also the baseline, its figures printed with the prefix baseline_")
    parser.add_argument("--curve", action="store_true", help="every path at each tone frequency, for the datasheet's plot")
    arguments = parser.parse_args()
    if arguments.curve:
        global REPORT_HZ
        REPORT_HZ = tuple(float(frequency) for frequency in TONE_GRID_HZ)
    corner = spice.corner_from_environment() or arguments.corner
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "supply" / corner)
    failure = None
    try:
        regulator = not arguments.baseline and regulated()
        if arguments.headroom_at:
            figures = headroom_table(corner, folder, *arguments.headroom_at, regulator=regulator)
        else:
            figures = measure(corner, folder, arguments.workers, regulator)
            figures.update(headroom_table(corner, folder, regulator=regulator))
            if arguments.with_baseline and regulator:
                baseline = measure(corner, folder / "baseline", arguments.workers, False)
                figures.update({f"baseline_{key}": value for key, value in baseline.items()})
            if not (regulator or arguments.baseline):
                # The row must fail until there is a regulator, never read as a rail without noise.
                failure = (f"supply: no {REGULATOR} in the netlist, so ldo_noise_jitter_ps can't be measured "
                           "(the figures above have VREG tied to VDD)")
    except (spice.SimulationError, SupplyError, ValueError) as error:
        sys.exit(f"supply: {error}")
    lines = [f"{key} = {value:.6g}" for key, value in figures.items()] + [f"cpu_minutes = {spice.cpu_minutes():.3g}"]
    print("\n".join(lines))
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text("\n".join(lines) + "\n")
    if failure:
        sys.exit(failure)


if __name__ == "__main__":
    main()
