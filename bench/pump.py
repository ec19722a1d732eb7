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

# Mismatch: delvtrand of 10 mV on one fin, over the square root of the fins, drawn
# for each seed and device. The REF and DIV drivers are bench parts standing in for the
# reference input and the divider, so they stay without mismatch.
SIGMA_ONE_FIN = 10e-3
SEEDS = tuple(range(1, 31))
CODE_MAX = 63

EDGE_DECK = Path(__file__).resolve().with_name("pump_edge.sp")
SLOPE_DECK = Path(__file__).resolve().with_name("cp_slope.sp")

# lock offsets by the deck's run names, filter preset in V differential
LOCK = 0.25
LOCK_OFFSETS = {"zero": 0.0, "high": LOCK, "low": -LOCK}
SLOPE_OFFSET = 20e-12
WORKERS = 2

# Pump codes the bench judges, the worst of them giving the row's figure. Each corner runs at
# the lowest code that the model bench's calibration chose there over N = 20, 25 and 28 with
# K = 8397 (16 at tt, 21 at ss and 11 at ff, from the held ring's count differences), and every
# corner also runs at the lowest code of any corner or crossing (11 at ff, where the crossings'
# differences give 15 to 18). A lower code is worse, because part of the error is a fixed
# charge. Update both when the ring or K changes.
CORNER_CODES = {"tt": 16, "ss": 21, "ff": 11}
LOWEST_CODE = 11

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

# The REF edge and the measurement are in the plain deck. The leakage and drift runs
# take its circuit with the pulses off and their own control section.
HELD = """Vsensep outp 0 {vdd/2+vdiff/2}
Vsensen outn 0 {vdd/2-vdiff/2}"""

ICS = re.compile(r"(?im)^\.ic\s.*$")
FILTER = re.compile(r"(?m)^Vsensep outp filterp 0\nVsensen outn filtern 0\nxlpf .*\n\.ic v\(filterp\).*$")
CONTROL = re.compile(r"(?ms)^\.control$.*^\.endc$")
MAXSTEP = re.compile(r"(?im)^(\.options\s.*\bmaxstep=)\S+")


def label(vdiff):
    """A printed name for one lock offset (vdiff in V)."""
    return f"v{'m' if vdiff < 0 else 'p'}{round(abs(vdiff) * 1000):03d}"


def replace_once(pattern, replacement, text, what):
    changed, count = pattern.subn(replacement, text)
    if count != 1:
        raise BenchError(f"the edge deck has {count} {what} where one was expected")
    return changed


def with_parameters(text, **values):
    """The deck text with each named .param given a new value."""
    try:
        return spice.with_parameters(text, values, "{:.6g}".format)
    except ValueError as error:
        raise BenchError(str(error)) from None


def codes(corner, table=None, lowest=None):
    """The pump codes run at a corner, lowest first, or BenchError for a code outside 1 to 63."""
    table = CORNER_CODES if table is None else table
    lowest = LOWEST_CODE if lowest is None else lowest
    if corner not in table:
        raise BenchError(f"no pump code for corner {corner}")
    found = {table[corner], lowest}
    for code in found:
        if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code <= CODE_MAX:
            raise BenchError(f"pump code {code!r} is not an integer from 1 to {CODE_MAX}")
    return sorted(found)


def code_label(code):
    """A printed name for one pump code."""
    return f"c{code:02d}"


def edge_text(corner, include, code, deck=EDGE_DECK, **values):
    """The plain deck at a corner and code with the given cells, and its parameters set."""
    title, _, body = deck.read_text().partition("\n")
    body = with_parameters(body, code=code, lock=LOCK, skew=SLOPE_OFFSET, **values)
    return f"{title}\n{spice.header(corner)}{include}{body}"


def edge_deck(corner, include, code, slope=False):
    """One reference edge at each lock offset, and at the common mode DIV late and early where slope is set."""
    return edge_text(corner, include, code, slope=int(slope))


def leakage_deck(corner, include, code, deck=EDGE_DECK):
    """Outputs held at each lock point with no pulses, and the current into each."""
    control = [".control"]
    for vdiff in LOCK_OFFSETS.values():
        control += [f"alterparam vdiff={vdiff:.6f}", "reset", "op",
                    "let leakp = i(vsensep)*1e9", "let leakn = i(vsensen)*1e9",
                    f"echo leak_outp_na_{label(vdiff)} = $&leakp", f"echo leak_outn_na_{label(vdiff)} = $&leakn"]
    control.append(".endc")
    text = edge_text(corner, include, code, deck, pulses=0, slope=0)
    text = replace_once(FILTER, lambda match: HELD, text, "filter blocks")
    return replace_once(CONTROL, lambda match: "\n".join(control), text, "control sections")


# Nothing switches in the drift runs, so their steps may grow to 10 ns. The drifts at ss
# came out the same to six digits as with 1 ns steps, on 126 points a run in place of 1023.
DRIFT_MAX_STEP = "10n"


def drift_deck(corner, include, code, deck=EDGE_DECK):
    """The filter preset to each lock point and left for 1 us with no pulses."""
    control = [".control"]
    for vdiff in LOCK_OFFSETS.values():
        control += [f"alterparam vdiff={vdiff:.6f}", "reset", f"tran 1n 1u 0 {DRIFT_MAX_STEP}",
                    "meas tran cmstart find v(filterp) at=0 > /dev/null",
                    "meas tran cmstartn find v(filtern) at=0 > /dev/null",
                    "meas tran cmend find v(filterp) at=1u > /dev/null",
                    "meas tran cmendn find v(filtern) at=1u > /dev/null",
                    "let drift = ((cmend + cmendn) - (cmstart + cmstartn))/2*1e3",
                    f"echo cm_drift_mv_{label(vdiff)} = $&drift"]
    control.append(".endc")
    # A reference period longer than the run keeps the idle sources' edges, and the
    # short steps after each, out of it. This cut a run at ss from 7149 points to 1022.
    text = edge_text(corner, include, code, deck, pulses=0, slope=0, period=2e-6)
    text = replace_once(MAXSTEP, lambda match: f"{match.group(1)}{DRIFT_MAX_STEP}", text, "maxstep options")
    return replace_once(CONTROL, lambda match: "\n".join(control), text, "control sections")


# Starting guess for the seeds' operating points
# A seed's operating point from source stepping took about 200 of a run's 790 Newton
# iterations. From the nominal cells' operating point at the common mode it takes under 10 at
# every lock offset, and the charges agree within 1e-4 fC.

def start_deck(corner, include, code, raw):
    """The plain deck at a code that writes its operating point at the common mode to raw."""
    control = "\n".join([".control", "tran 1p 1p", "set filetype=ascii", f"write {raw} all", ".endc"])
    text = edge_text(corner, include, code, slope=0)
    return replace_once(CONTROL, lambda match: control, text, "control sections")


def nodesets(raw, deck):
    """.nodeset lines for every node voltage at the first point of an ascii raw file, less the
    nodes that the deck already sets with .ic. BenchError when the file is not such a raw file."""
    lines = raw.split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError):
        raise BenchError("the operating point's raw file has no variables or values") from None
    entries = [line.split() for line in lines[names + 1:names + 1 + count]]
    numbers = [line.split()[-1] for line in lines[values + 1:values + 1 + count] if line.strip()]
    if len(numbers) != count or any(len(entry) != 3 for entry in entries):
        raise BenchError(f"the operating point's raw file is cut short ({len(numbers)} of {count} values)")
    fixed = {name.lower() for line in ICS.findall(deck) for name in re.findall(r"(?i)v\(([^)]+)\)", line)}
    found = []
    for (_, name, kind), number in zip(entries, numbers):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind != "voltage" or "#" in node or node.lower() in fixed:
            continue
        try:
            value = float(number)
        except ValueError:
            raise BenchError(f"the operating point's raw file gives {number!r} for {name}") from None
        if not math.isfinite(value):
            raise BenchError(f"the operating point's raw file gives {number!r} for {name}")
        found.append(f".nodeset v({node})={value:.9g}")
    if not found:
        raise BenchError("the operating point's raw file has no node voltages")
    return "\n".join(found) + "\n"


def seed_deck(corner, include, code, start):
    """The seed's deck at a code, started from the nominal operating point in the file start."""
    text = edge_deck(corner, f'{include}.include "{start}"\n', code)
    return replace_once(spice.NOOPITER, lambda match: match.group(1), text, "noopiter options")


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

def run_nominal(corner, folder, code):
    include = f'.include "{folder / "nominal.sp"}"\n'
    name = f"nominal_{code_label(code)}"
    log = spice.run(edge_deck(corner, include, code, slope=True), folder / name, "nominal", minutes=20)
    keys = [f"charge_fc_{name}" for name in (*LOCK_OFFSETS, "late", "early")] + ["overlap_ps"]
    return parse(log, keys, name)


def run_start(corner, folder, code):
    """The nominal operating point at a code as a file of .nodeset lines, its path returned."""
    include = f'.include "{folder / "nominal.sp"}"\n'
    run_folder = folder / f"start_{code_label(code)}"
    raw = run_folder / "start.raw"
    deck = start_deck(corner, include, code, raw)
    spice.run(deck, run_folder, "start", minutes=5)
    try:
        text = raw.read_text()
    except OSError as error:
        raise BenchError(f"no operating point at code {code} ({error})") from None
    path = run_folder / "nodeset.sp"
    path.write_text(nodesets(text, deck))
    return path


def run_seed(corner, folder, seed, starts):
    """The seed's charges at each code, by code, from the codes' nodeset files."""
    path = folder / f"seed{seed:02d}" / "netlist.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mismatched(netlist_text(), seed))
    found = {}
    for code, start in starts.items():
        deck = seed_deck(corner, f'.include "{path}"\n', code, start)
        log = spice.run(deck, path.parent, f"seed_{code_label(code)}", minutes=20)
        found[code] = parse(log, [f"charge_fc_{name}" for name in LOCK_OFFSETS], f"seed {seed} at code {code}")
    return found


def run_hold(corner, folder, code):
    include = f'.include "{folder / "nominal.sp"}"\n'
    found = {}
    log = spice.run(leakage_deck(corner, include, code), folder / "leakage", "leakage", minutes=10)
    found.update(parse(log, [f"leak_out{side}_na_{label(v)}" for v in LOCK_OFFSETS.values() for side in "pn"], "leakage"))
    log = spice.run(drift_deck(corner, include, code), folder / "drift", "drift", minutes=10)
    found.update(parse(log, [f"cm_drift_mv_{label(v)}" for v in LOCK_OFFSETS.values()], "drift"))
    return found


def compare(corner, folder, code):
    """cp_slope.sp's charge over its averaged cycles beside the edge form's, nominal cells, zero offset."""
    include = f'.include "{folder / "nominal.sp"}"\n'
    found = parse(spice.run(edge_deck(corner, include, code), folder / "compare", "edge", minutes=20),
                  [f"charge_fc_{name}" for name in LOCK_OFFSETS], "edge")
    for vdiff in (0.0, LOCK):
        lines = SLOPE_DECK.read_text().split("\n")
        lines[1] = f".param offset=0 vdiff={vdiff:.6f} code={code}"
        deck = "\n".join([lines[0], spice.header(corner) + include.rstrip()] + lines[1:])
        name = f"slope_{label(vdiff)}"
        log = spice.run(deck, folder / "compare" / name, name, minutes=30)
        found[f"slope_deck_fc_{label(vdiff)}"] = parse(log, ["charge_fc"], name)["charge_fc"]
    return found


def code_figures(nominal, charges):
    """Printed figures of one code from its nominal run and its seeds' charges, the row's figure first."""
    slope = slope_of(nominal["charge_fc_late"], nominal["charge_fc_early"])
    errors = {label(vdiff): [phase_error_ps(seed[f"charge_fc_{name}"], slope) for seed in charges]
              for name, vdiff in LOCK_OFFSETS.items()}
    _, figure = worst(errors)
    figures = {"spe_ps": figure, "overlap_ps": nominal["overlap_ps"], "slope_fc_per_ps": slope}
    for name, vdiff in LOCK_OFFSETS.items():
        mean, sigma, bound = spread(errors[label(vdiff)])
        figures[f"mean_ps_{label(vdiff)}"] = mean
        figures[f"sigma_ps_{label(vdiff)}"] = sigma
        figures[f"bound_ps_{label(vdiff)}"] = bound
        figures[f"nominal_ps_{label(vdiff)}"] = phase_error_ps(nominal[f"charge_fc_{name}"], slope)
    return figures


def worst_code(by_code):
    """The code with the largest spe_ps, and that figure."""
    if not by_code:
        raise BenchError("no pump codes to judge")
    code = max(by_code, key=lambda key: by_code[key]["spe_ps"])
    return code, by_code[code]["spe_ps"]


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
            found = compare(corner, folder, CORNER_CODES[corner])
        except (spice.SimulationError, BenchError) as error:
            sys.exit(f"pump: {error}")
        for key, number in found.items():
            print(f"{key} = {number:.6g}")
        return

    try:
        judged = codes(corner)
        starts = {code: run_start(corner, folder, code) for code in judged}
        with ThreadPoolExecutor(spice.pool_size(arguments.workers)) as pool:
            nominal = {code: pool.submit(run_nominal, corner, folder, code) for code in judged}
            hold = pool.submit(run_hold, corner, folder, CORNER_CODES[corner]) if corner == "ss" else None
            by_seed = list(pool.map(lambda seed: run_seed(corner, folder, seed, starts), seeds))
            nominal = {code: future.result() for code, future in nominal.items()}
            hold = hold.result() if hold else {}
        by_code = {code: code_figures(nominal[code], [found[code] for found in by_seed]) for code in judged}
        code, figure = worst_code(by_code)
    except (spice.SimulationError, BenchError, ValueError) as error:
        sys.exit(f"pump: {error}")

    print(f"spe_ps = {figure:.6g}")
    print(f"spe_code = {code}")
    print(f"overlap_ps = {max(figures['overlap_ps'] for figures in by_code.values()):.6g}")
    for code, figures in by_code.items():
        for key, number in figures.items():
            print(f"{key}_{code_label(code)} = {number:.6g}")
    for key, number in hold.items():
        print(f"{key} = {number:.6g}")
    print(f"seeds = {len(seeds)}")
    print(f"minutes = {(time.time() - began) / 60:.3g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")


if __name__ == "__main__":
    main()
