"""Static phase error of the PFD and pump over threshold mismatch seeds, one corner."""

import argparse
import math
import os
import re
import sys
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice  # noqa: E402

BLOCKS = ["bias", "pfd", "cp", "lpf"]
SLOPE_DECK = spice.ROOT / "bench" / "cp_slope.sp"

# Mismatch: delvtrand of 10 mV on one fin, over the square root of the fins, drawn
# for each seed and device. The REF and DIV drivers are bench parts standing in for the
# reference input and the divider, so they stay without mismatch.
SIGMA_ONE_FIN = 10e-3
SEEDS = tuple(range(1, 31))

LOCK_OFFSETS = (0.0, 0.25, -0.25)
SLOPE_OFFSET = 20e-12
CODE = 16
WORKERS = 2

# Sign: a positive REF to DIV offset is DIV later than REF, which gives positive charge
# into OUTP. The static phase error is the offset at which the charge is zero, so a
# positive error means the loop locks with DIV late.

DEVICE = re.compile(r"(?i)^N\S*\s")
FINS = re.compile(r"(?i)\bnfin\s*=\s*(\{[^}]*\}|\S+)")


class BenchError(RuntimeError):
    pass


# Netlist copy with mismatch

def logical_lines(text):
    """Lines of a netlist with '+' continuations joined onto the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_target(line):
    """The subcircuit that an X line instantiates."""
    words = line.split("$")[0].split()
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else None


def unique_instances(lines):
    """The netlist with every X instance inside a subcircuit given its own copy of the child,
    as (line, path) pairs, path being the instance path of the copy that holds the line.

    delvtrand sits on the definition's device lines, so two instances of one definition
    (the PFD's two flip-flops, the pump's inverters) would otherwise get the same offsets.
    """
    bodies, order, top = {}, [], []
    current = None
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            current = line.split()[1].lower()
            bodies[current] = [line]
            order.append(current)
        elif head == ".ends" and current:
            bodies[current].append(line)
            current = None
        elif current:
            bodies[current].append(line)
        else:
            top.append(line)

    copies = []
    used = {}

    def expand(name, new_name, path):
        body = list(bodies[name])
        first = body[0].split()
        first[1] = new_name
        body[0] = " ".join(first)
        if body[-1].split()[0].lower() == ".ends":
            body[-1] = f".ends {new_name}"
        for index, line in enumerate(body[1:-1], start=1):
            if line[:1].lower() != "x":
                continue
            child = instance_target(line)
            if child not in bodies:
                continue
            used[child] = used.get(child, 0) + 1
            child_name = f"{child}_{used[child]}"
            words = line.split("$")[0].split()
            expand(child, child_name, f"{path}.{words[0].lower()}")
            position = max(i for i, word in enumerate(words) if word.lower() == child)
            words[position] = child_name
            body[index] = " ".join(words)
        copies.append([(line, path) for line in body])

    children = {instance_target(line) for name in order for line in bodies[name][1:] if line[:1].lower() == "x"}
    for name in order:
        if name not in children:
            expand(name, name, name)
    return [(line, "") for line in top] + [pair for body in copies for pair in body]


def device_generator(seed, path, device):
    """A generator for one device, so that its draw depends on its seed and instance path only,
    not on where the netlist happens to place it."""
    return np.random.default_rng([seed, zlib.crc32(f"{path}.{device}".lower().encode())])


def mismatched(text, seed, sigma=SIGMA_ONE_FIN):
    """The netlist text with a delvtrand on every N device, drawn for the seed."""
    out, changed = [], 0
    for line, path in unique_instances(logical_lines(text)):
        if not DEVICE.match(line):
            out.append(line)
            continue
        device = line.split("$")[0].rstrip()
        if re.search(r"(?i)\bdelvtrand\s*=", device):
            raise ValueError(f"device already has a delvtrand: {device}")
        fins = FINS.search(device)
        if not fins:
            raise ValueError(f"device without a fin count: {device}")
        draw = device_generator(seed, path, device.split()[0]).normal(0.0, sigma)
        count = fins.group(1).strip("{}")
        try:
            number = float(count)
        except ValueError:
            # a fin count set by a parameter is left to ngspice
            out.append(f"{device} delvtrand={{{draw:.6e}/sqrt({count})}}")
        else:
            if not number >= 1:
                raise ValueError(f"device with {count} fins: {device}")
            out.append(f"{device} delvtrand={draw / math.sqrt(number):.6e}")
        changed += 1
    if changed == 0:
        raise ValueError("the netlist has no N device lines to mismatch")
    return "\n".join(out)


def netlist_text():
    """The cells as this run sees them: signoff's netlist, else the sources in ip/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((spice.ROOT / "ip" / f"dahtex_{block}.sp").read_text() for block in BLOCKS)


# Decks

TESTBENCH = """
.param offset=0 vdiff=0 code={code}
.param b0={{floor(code/1)-2*floor(code/2)}} b1={{floor(code/2)-2*floor(code/4)}} b2={{floor(code/4)-2*floor(code/8)}}
.param b3={{floor(code/8)-2*floor(code/16)}} b4={{floor(code/16)-2*floor(code/32)}}
.param first={first} period={period} pulses={pulses}

Vsupply vdd 0 {{vdd}}

* REF and DIV through two inverters each, on their own supply
Vclocks vddclk 0 {{vdd}}
Vrefsrc refsrc 0 pulse(0 {{pulses*vdd}} {{first}} 20p 20p {{period/2-20p}} {{period}})
Nrefp1 refmid refsrc vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn1 refmid refsrc 0 0 nmos_lvt l=20n nfin=4
Nrefp2 ref refmid vddclk vddclk pmos_lvt l=20n nfin=4
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=4
Vdivsrc divsrc 0 pulse(0 {{pulses*vdd}} {{first+offset}} 20p 20p {{period/2-20p}} {{period}})
Ndivp1 divmid divsrc vddclk vddclk pmos_lvt l=20n nfin=4
Ndivn1 divmid divsrc 0 0 nmos_lvt l=20n nfin=4
Ndivp2 div divmid vddclk vddclk pmos_lvt l=20n nfin=4
Ndivn2 div divmid 0 0 nmos_lvt l=20n nfin=4

* static controls
Ven en 0 {{vdd}}
Vicp0 icp0 0 {{b0*vdd}}
Vicp1 icp1 0 {{b1*vdd}}
Vicp2 icp2 0 {{b2*vdd}}
Vicp3 icp3 0 {{b3*vdd}}
Vicp4 icp4 0 {{b4*vdd}}
Vhold hold 0 0
Vstep0 step0 0 0
Vstep1 step1 0 0

xbias en 0 ibcp pfloor pceil nceil vdd 0 dahtex_bias
xpfd ref div up upb dn dnb vdd 0 dahtex_pfd
xcp up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 hold step0 step1 ibcp vdd 0 dahtex_cp
{load}

* wires between blocks
Cw_ibcp ibcp 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
Cw_outp outp 0 {{cwire}}
Cw_outn outn 0 {{cwire}}

.ic v(xpfd.stateup)=1m v(xpfd.statedn)=1m
"""

FILTER = """Vsensep outp filterp 0
Vsensen outn filtern 0
xlpf filterp filtern vdd 0 dahtex_lpf
.ic v(filterp)={vdd/2+vdiff/2} v(xlpf.zerop)={vdd/2+vdiff/2} v(filtern)={vdd/2-vdiff/2} v(xlpf.zeron)={vdd/2-vdiff/2}"""

HELD = """Vsensep outp 0 {vdd/2+vdiff/2}
Vsensen outn 0 {vdd/2-vdiff/2}"""

# The edge's charge, and the current at the window's end carried on over the rest
# of the reference cycle, because the off-state leakage at 125 C is tens of nA.
CYCLE = """meas tran chargep integ i(vsensep) from=0 to={stop} > /dev/null
meas tran chargen integ i(vsensen) from=0 to={stop} > /dev/null
meas tran tailp avg i(vsensep) from={tail} to={stop} > /dev/null
meas tran tailn avg i(vsensen) from={tail} to={stop} > /dev/null
let charge = ((chargep - chargen) + (tailp - tailn)*{rest})/2*1e15
let tail = (tailp - tailn)/2*1e9
echo charge_fc_{label} = $&charge
echo tail_na_{label} = $&tail"""

OVERLAP = """let half = v(vdd)[0]/2
meas tran uprise when v(up)=$&half rise=1 > /dev/null
meas tran upfall when v(up)=$&half fall=1 > /dev/null
meas tran dnrise when v(dn)=$&half rise=1 > /dev/null
meas tran dnfall when v(dn)=$&half fall=1 > /dev/null
let later = (uprise + dnrise + abs(uprise - dnrise))/2
let earlier = (upfall + dnfall - abs(upfall - dnfall))/2
let overlap = (earlier - later)*1e12
echo overlap_ps = $&overlap"""

FIRST = 0.1e-9
PERIOD = 4e-9
WINDOW = 0.25e-9
TAIL = 50e-12


def label(vdiff, offset=0.0):
    """A log name for one lock offset and REF to DIV offset (vdiff in V, offset in s)."""
    text = f"v{'m' if vdiff < 0 else 'p'}{round(abs(vdiff) * 1000):03d}"
    if offset:
        text += f"_o{'m' if offset < 0 else 'p'}{round(abs(offset) * 1e12):03d}"
    return text


def edge_control(runs, overlap=False, window=WINDOW):
    """The control block: one reference edge for each (vdiff, offset) in runs, and its charge."""
    stop = FIRST + window
    control = [".control"]
    for vdiff, offset in runs:
        control += [f"alterparam vdiff={vdiff:.6f}", f"alterparam offset={offset:.6e}", "reset",
                    f"tran 1p {stop:.6e}", CYCLE.format(stop=f"{stop:.6e}", tail=f"{stop - TAIL:.6e}",
                                                         rest=f"{PERIOD - stop:.6e}", label=label(vdiff, offset))]
        if overlap and vdiff == 0 and offset == 0:
            control.append(OVERLAP)
    return "\n".join(control + [".endc"]) + "\n"


def edge_deck(corner, include, runs, overlap=False, window=WINDOW):
    body = TESTBENCH.format(code=CODE, first=FIRST, period=PERIOD, pulses=1, load=FILTER)
    return (f"* Dahtex pump charge a reference edge\n{spice.header(corner)}{include}{body}\n"
            f"{spice.SOLVER_OPTIONS} maxstep=1p\n{edge_control(runs, overlap, window)}.end\n")


def leakage_deck(corner, include):
    """Outputs held at each lock point with no pulses, and the current into each."""
    control = [".control"]
    for vdiff in LOCK_OFFSETS:
        control += [f"alterparam vdiff={vdiff:.6f}", "reset", "op",
                    "let leakp = i(vsensep)*1e9", "let leakn = i(vsensen)*1e9",
                    f"echo leak_outp_na_{label(vdiff)} = $&leakp", f"echo leak_outn_na_{label(vdiff)} = $&leakn"]
    control += [".endc", ".end"]
    body = TESTBENCH.format(code=CODE, first=FIRST, period=PERIOD, pulses=0, load=HELD)
    return (f"* Dahtex pump leakage with no pulses\n{spice.header(corner)}{include}{body}\n"
            f"{spice.SOLVER_OPTIONS}\n" + "\n".join(control) + "\n")


def drift_deck(corner, include):
    """The filter preset to each lock point and left for 1 us with no pulses."""
    control = [".control"]
    for vdiff in LOCK_OFFSETS:
        control += [f"alterparam vdiff={vdiff:.6f}", "reset", "tran 1n 1u",
                    "meas tran cmstart find v(filterp) at=0 > /dev/null",
                    "meas tran cmstartn find v(filtern) at=0 > /dev/null",
                    "meas tran cmend find v(filterp) at=1u > /dev/null",
                    "meas tran cmendn find v(filtern) at=1u > /dev/null",
                    "let drift = ((cmend + cmendn) - (cmstart + cmstartn))/2*1e3",
                    f"echo cm_drift_mv_{label(vdiff)} = $&drift"]
    control += [".endc", ".end"]
    body = TESTBENCH.format(code=CODE, first=FIRST, period=PERIOD, pulses=0, load=FILTER)
    return (f"* Dahtex filter common mode with no pulses\n{spice.header(corner)}{include}{body}\n"
            f"{spice.SOLVER_OPTIONS} maxstep=1n\n" + "\n".join(control) + "\n")


# Log and statistics

def required(found, keys, where):
    """The named numbers of a log, or BenchError naming the missing or non-finite ones."""
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)} in the log")
    bad = [key for key in keys if not math.isfinite(found[key])]
    if bad:
        raise BenchError(f"{where}: {', '.join(bad)} is not a finite number")
    return [found[key] for key in keys]


def parse(log, keys, where):
    return dict(zip(keys, required(spice.values(log), keys, where)))


def slope_of(charge_late, charge_early, offset=SLOPE_OFFSET):
    """Charge slope in fC/ps from the charges at +offset and -offset (DIV late and early)."""
    slope = (charge_late - charge_early) / (2 * offset * 1e12)
    if not slope > 0:
        raise BenchError(f"charge slope {slope:.4g} fC/ps is not positive, the pump's sign is wrong")
    return slope


def phase_error_ps(charge, slope):
    """REF to DIV offset in ps at which the charge is zero, from the charge at zero offset."""
    return -charge / slope


def spread(errors):
    """(mean, sigma, |mean| + 3 sigma) of one offset's errors, sigma over seeds - 1."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise BenchError(f"need two or more finite errors, got {errors.tolist()}")
    mean, sigma = float(errors.mean()), float(errors.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def worst(by_offset):
    """The offset key with the largest |mean| + 3 sigma, and that figure."""
    if not by_offset:
        raise BenchError("no lock offsets to judge")
    key = max(by_offset, key=lambda name: spread(by_offset[name])[2])
    return key, spread(by_offset[key])[2]


# Runs

SECONDS = []


def timed(run):
    """spice.run that adds its own seconds to SECONDS, one core each."""
    def wrapper(*arguments, **options):
        began = time.time()
        try:
            return run(*arguments, **options)
        finally:
            SECONDS.append(time.time() - began)
    return wrapper


simulate = timed(spice.run)


def run_nominal(corner, folder):
    include = f'.include "{folder / "nominal.sp"}"\n'
    runs = [(0.0, 0.0), (0.0, SLOPE_OFFSET), (0.0, -SLOPE_OFFSET), (0.25, 0.0), (-0.25, 0.0)]
    log = simulate(edge_deck(corner, include, runs, overlap=True), folder / "nominal", "nominal", minutes=20)
    keys = [f"charge_fc_{label(v, o)}" for v, o in runs] + ["overlap_ps"]
    return parse(log, keys, "nominal")


def run_seed(corner, folder, seed):
    path = folder / f"seed{seed:02d}" / "netlist.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mismatched(netlist_text(), seed))
    runs = [(vdiff, 0.0) for vdiff in LOCK_OFFSETS]
    log = simulate(edge_deck(corner, f'.include "{path}"\n', runs), path.parent, "seed", minutes=20)
    keys = [f"charge_fc_{label(vdiff)}" for vdiff in LOCK_OFFSETS]
    return parse(log, keys, f"seed {seed}")


def run_hold(corner, folder):
    include = f'.include "{folder / "nominal.sp"}"\n'
    found = {}
    log = simulate(leakage_deck(corner, include), folder / "leakage", "leakage", minutes=10)
    found.update(parse(log, [f"leak_out{side}_na_{label(v)}" for v in LOCK_OFFSETS for side in "pn"], "leakage"))
    log = simulate(drift_deck(corner, include), folder / "drift", "drift", minutes=10)
    found.update(parse(log, [f"cm_drift_mv_{label(v)}" for v in LOCK_OFFSETS], "drift"))
    return found


def compare(corner, folder):
    """cp_slope.sp's charge over its averaged cycles beside the edge form's, nominal cells, zero offset."""
    include = f'.include "{folder / "nominal.sp"}"\n'
    runs = [(0.0, 0.0), (0.25, 0.0)]
    found = parse(simulate(edge_deck(corner, include, runs), folder / "compare", "edge", minutes=20),
                  [f"charge_fc_{label(v, o)}" for v, o in runs], "edge")
    for vdiff, offset in runs:
        lines = SLOPE_DECK.read_text().split("\n")
        lines[1] = f".param offset={offset:.6e} vdiff={vdiff:.6f} code={CODE}"
        deck = "\n".join([lines[0], spice.header(corner) + include.rstrip()] + lines[1:])
        name = f"slope_{label(vdiff, offset)}"
        log = simulate(deck, folder / "compare" / name, name, minutes=30)
        found[f"slope_deck_fc_{label(vdiff, offset)}"] = parse(log, ["charge_fc"], name)["charge_fc"]
    return found


def main():
    parser = argparse.ArgumentParser(description="Static phase error over mismatch seeds at one corner.")
    parser.add_argument("--corner", default=spice.corner_from_environment() or "tt", choices=sorted(spice.corners()))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first so many seeds, for trials")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once by hand")
    parser.add_argument("--compare", action="store_true", help="only the edge form against cp_slope.sp at the nominal cells")
    arguments = parser.parse_args()
    corner = arguments.corner
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "pump" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()
    seeds = SEEDS[:arguments.seeds]
    (folder / "nominal.sp").write_text(netlist_text())

    if arguments.compare:
        try:
            found = compare(corner, folder)
        except (spice.SimulationError, BenchError) as error:
            sys.exit(f"pump: {error}")
        for key, number in found.items():
            print(f"{key} = {number:.6g}")
        return

    try:
        with ThreadPoolExecutor(spice.pool_size(arguments.workers)) as pool:
            nominal = pool.submit(run_nominal, corner, folder)
            hold = pool.submit(run_hold, corner, folder) if corner == "ss" else None
            charges = list(pool.map(lambda seed: run_seed(corner, folder, seed), seeds))
            nominal = nominal.result()
            hold = hold.result() if hold else {}
    except (spice.SimulationError, BenchError, ValueError) as error:
        sys.exit(f"pump: {error}")

    slope = slope_of(nominal[f"charge_fc_{label(0, SLOPE_OFFSET)}"], nominal[f"charge_fc_{label(0, -SLOPE_OFFSET)}"])
    errors = {label(vdiff): [phase_error_ps(seed[f"charge_fc_{label(vdiff)}"], slope) for seed in charges]
              for vdiff in LOCK_OFFSETS}
    _, figure = worst(errors)

    print(f"spe_ps = {figure:.6g}")
    print(f"overlap_ps = {nominal['overlap_ps']:.6g}")
    print(f"slope_fc_per_ps = {slope:.6g}")
    for vdiff in LOCK_OFFSETS:
        mean, sigma, bound = spread(errors[label(vdiff)])
        nominal_error = phase_error_ps(nominal[f"charge_fc_{label(vdiff)}"], slope)
        print(f"mean_ps_{label(vdiff)} = {mean:.6g}")
        print(f"sigma_ps_{label(vdiff)} = {sigma:.6g}")
        print(f"bound_ps_{label(vdiff)} = {bound:.6g}")
        print(f"nominal_ps_{label(vdiff)} = {nominal_error:.6g}")
    for key, number in hold.items():
        print(f"{key} = {number:.6g}")
    print(f"seeds = {len(seeds)}")
    print(f"minutes = {(time.time() - began) / 60:.3g}")
    print(f"core_minutes = {sum(SECONDS) / 60:.3g}")


if __name__ == "__main__":
    main()
