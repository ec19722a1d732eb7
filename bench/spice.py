"""ngspice runs for the Dahtex benches, under signoff or by hand."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from model.params import ROOT, corners

LEAF_BLOCKS = ["bias", "ringref", "ringref_mean", "pfd", "cp", "lpf", "v2i", "ldo", "ring", "outbuf", "prescaler", "counters"]

# ngspice exits 0 on most of these, so the log is read instead.
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                      r"no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                      r"could not find a valid modelname|unknown subckt")


# With the default abstol and no shunt, the operating point and the transient stall on the
# bias's enable node at ff. The shunt is 1 GOhm on every node, far below any leakage that matters.
SOLVER_OPTIONS = ".options method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9"


class SimulationError(RuntimeError):
    pass


def corner_from_environment():
    """The corner that signoff runs us at, or None by hand."""
    if "SIGNOFF_HEADER" not in os.environ:
        return None
    return os.environ["SIGNOFF_CORNER"]


def header(corner):
    """Models, temperature and parameters of a corner, as signoff writes them."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == corner:
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    entry = corners()[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def netlist(blocks=LEAF_BLOCKS):
    """The leaf blocks: signoff's netlist of them when it runs us, else the sources in ip/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{ROOT}/ip/dahtex_{block}.sp"\n' for block in blocks if (ROOT / "ip" / f"dahtex_{block}.sp").exists())


def pool_size(wanted):
    """ngspice runs at once for one bench: one under signoff, which runs every bench and corner
    side by side with a core each, and at most the machine's cores by hand."""
    if os.environ.get("SIGNOFF_DIR"):
        return 1
    return max(1, min(int(wanted), os.cpu_count() or 1))


def spiceinit(folder):
    """A start-up file that loads the kit's BSIM-CMG, one thread a run."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return str(folder)


def with_parameters(text, values, number):
    """Deck text with each named .param set to number(value), or ValueError unless the deck sets the name exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\b[^\n]*?\s){re.escape(name)}=\S+")
        found = len(pattern.findall(text))
        if found != 1:
            raise ValueError(f"the deck sets .param {name} {found} times, once expected")
        written = number(value)
        text = pattern.sub(lambda match: f"{match.group(1)}{name}={written}", text)
    return text


def run(deck, folder, name="run", minutes=30):
    """Run a whole deck text in folder and return the log. Any error or an unfinished run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit code {done.returncode}")
    if found := FAILURES.search(log):
        raise SimulationError(f"{path}: {found.group(0).strip()} (see {folder / (name + '.log')})")
    if ".tran" in deck.lower() or re.search(r"(?im)^\s*tran\s", deck):
        if not re.search(r"(?m)^\s*(No\. of Data Rows|Total analysis time|Note: Simulation executed)", log):
            raise SimulationError(f"{path}: the transient did not finish (see {folder / (name + '.log')})")
    return log


NOOPITER = re.compile(r"(?im)^(\.options\s.*?)\s+noopiter\b")


def cpu_minutes():
    """User and system time of this process and of every child it has waited for, in minutes."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def values(log):
    """'name = number' lines of a log, the last of each name."""
    found = {}
    for key, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?!bytes)|$)", log):
        found[key.lower()] = float(number)
    return found


def deck_with_setup(body, corner, title="dahtex bench"):
    """A plain bench deck completed with a corner's models and the leaf blocks, for runs by hand."""
    lines = body.split("\n")
    if lines and not lines[0].startswith("."):
        title, lines = lines[0].lstrip("* "), lines[1:]
    return f"* {title}\n{header(corner)}{netlist()}" + "\n".join(lines) + ("" if body.rstrip().lower().endswith(".end") else "\n.end\n")


def main():
    parser = argparse.ArgumentParser(description="Run a plain bench deck at one corner, with the kit's models and ip/.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("--minutes", type=float, default=30)
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's, for the crossing runs")
    parser.add_argument("--vdd", type=float, help="supply in V in place of the corner's, for the crossing runs")
    arguments = parser.parse_args()
    deck = Path(arguments.deck)
    folder = Path(arguments.out or ROOT / "build" / "run" / f"{deck.stem}-{arguments.corner}")
    text = deck_with_setup(deck.read_text(), arguments.corner)
    if arguments.temp is not None or arguments.vdd is not None:
        if os.environ.get("SIGNOFF_HEADER"):
            sys.exit("spice: --temp and --vdd need the corner header that this module writes, not signoff's")
        if arguments.temp is not None:
            text = re.sub(r"(?m)^\.temp .*$", f".temp {arguments.temp:g}", text, count=1)
        if arguments.vdd is not None:
            text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={arguments.vdd:g}", text, count=1)
    try:
        log = run(text, folder, deck.stem, arguments.minutes)
    except SimulationError as error:
        sys.exit(f"spice: {error}")
    for key, number in values(log).items():
        print(f"{key} = {number:.6g}")


if __name__ == "__main__":
    main()
