#!/usr/bin/env python3
"""Every corner bench at the corners' own wire load and with it doubled, and the margins table."""

import argparse
import csv
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dahtex.toml"
LOADS = (0.15e-15, 0.30e-15)
RECORD = "wires-run.json"
SIM_LOG = "wires-sim.log"

# minutes of one core for one corner under signoff, to start the longest runs first
MINUTES = {"loop": 27, "tone": 15, "osc": 12, "model": 8, "pump": 5}

REASONS = {"flow": "the flow is not built yet"}
RTL_REASON = "the RTL does not see the analog wire loads"


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    corners: tuple = ()
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    load: float

    @property
    def name(self):
        return f"{self.bench}-{self.corner}-{self.load * 1e15:.2f}"

    def command(self, config=CONFIG):
        return ["signoff", "sim", config, self.bench, "--corner", self.corner, "--at", f"cwire={self.load:g}", "-j", "1"]


@dataclasses.dataclass(frozen=True)
class Figure:
    """One row's figure from one run: a value, or the reason that there is none."""
    run: str
    value: float | None = None
    problem: str = ""


@dataclasses.dataclass
class Setup:
    rows: list
    corners: list
    benches: dict
    name: str


# Configuration

def load_setup(config=CONFIG, root=ROOT):
    path = Path(root) / config
    table = tomllib.loads(path.read_text())
    includes = table.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [tomllib.loads((Path(root) / include).read_text()) for include in includes] + [table]
    corners = [entry["name"] for part in parts for entry in part.get("corner", [])]
    benches = {entry["name"]: entry for part in parts for entry in part.get("bench", [])}
    rows = []
    for part in parts:
        for entry in part.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise ValueError(f"{config}: row {entry.get('name')} has no min or max")
            rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            tuple(entry.get("corners", corners)), bool(entry.get("stretch", False))))
    return Setup(rows, corners, benches, table.get("name", path.stem))


def corner_benches(setup):
    """Benches that some row needs and that run at every corner, in the order that rows name them."""
    names = dict.fromkeys(row.bench for row in setup.rows)
    return [name for name in names if name in setup.benches and "no_corners" not in setup.benches[name]]


def skip_reason(setup, bench):
    if bench not in setup.benches:
        return REASONS.get(bench, f"there is no {bench} bench yet")
    if "no_corners" in setup.benches[bench]:
        return RTL_REASON
    return ""


def plan(setup):
    order = {name: index for index, name in enumerate(("ss", "tt", "ff"))}
    runs = [Run(bench, corner, load) for bench in corner_benches(setup) for corner in setup.corners for load in LOADS]
    return sorted(runs, key=lambda run: (-minutes(setup, run.bench), run.bench, order.get(run.corner, len(order)), run.load))


def minutes(setup, bench):
    return MINUTES.get(bench, setup.benches.get(bench, {}).get("minutes", 10))


# Margins

def margin(row, value):
    """How far a figure lies inside its limits, in the row's unit, negative when it misses."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


# Reading finished runs

def parse_where(text):
    """'tt cwire=1.5e-16' as ('tt', {'cwire': 1.5e-16}); a word that is not NAME=NUMBER raises."""
    words = text.split()
    if not words:
        raise ValueError("empty where")
    conditions = {}
    for word in words[1:]:
        name, _, number = word.partition("=")
        conditions[name] = float(number)
    return words[0], conditions


def same_load(one, other):
    return math.isclose(one, other, rel_tol=1e-6, abs_tol=0.0)


def read_run(folder, run, rows, setup_name):
    """{row name: Figure} for the rows of this run's bench at its corner."""
    mine = [row for row in rows if row.bench == run.bench and run.corner in row.corners]

    def every(problem):
        return {row.name: Figure(run.name, problem=problem) for row in mine}

    place = Path(folder) / run.name
    if not place.is_dir():
        return every("not run")
    record = read_record(folder, run)
    if not record:
        return every("no run record")
    if record.get("returncode") is None:
        return every("run did not finish")
    if record["returncode"] not in (0, 1):
        return every("run failed")
    values = place / "build" / "signoff" / f"{setup_name}.sim.{run.bench}" / "spec" / "values.csv"
    try:
        with open(values, newline="") as file:
            reader = csv.DictReader(file)
            if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
                return every("unreadable values.csv")
            lines = list(reader)
    except OSError:
        return every("no values.csv")

    found = {}
    for line in lines:
        try:
            corner, conditions = parse_where(line["where"] or "")
        except ValueError:
            continue
        if corner == run.corner and "cwire" in conditions and same_load(conditions["cwire"], run.load):
            found.setdefault(line["row"], []).append(line["value"])

    figures = {}
    for row in mine:
        texts = found.get(row.name)
        if not texts:
            figures[row.name] = Figure(run.name, problem="missing")
            continue
        numbers = []
        for text in texts:
            try:
                number = float(text)
            except (TypeError, ValueError):
                number = math.nan
            if not math.isfinite(number):
                figures[row.name] = Figure(run.name, problem=f"garbled value '{text}'")
                break
            numbers.append(number)
        else:
            figures[row.name] = Figure(run.name, worst(row, numbers))
    return figures


def read_record(folder, run):
    try:
        record = json.loads((Path(folder) / run.name / RECORD).read_text())
    except (OSError, ValueError):
        return {}
    return record if isinstance(record, dict) else {}


def sim_reasons(folder, run):
    """signoff's own words for the rows that a run left unmeasured or a bench run that failed."""
    try:
        text = (Path(folder) / run.name / SIM_LOG).read_text()
    except OSError:
        return []
    pattern = r"(?m)^(row \w+, not measured: .*|SIGNOFF ERROR.*|.*\b(exited with|runs failed|timed out).*)$"
    return [match.group(1).strip() for match in re.finditer(pattern, text)]


def collect(folder, setup):
    runs = plan(setup)
    figures = {}
    for run in runs:
        for name, figure in read_run(folder, run, setup.rows, setup.name).items():
            figures[name, run.corner, run.load] = figure
    return runs, figures


# The table

def number(value, digits=4):
    text = f"{value:.{digits}g}"
    return "0" if text in ("-0", "+0") else text


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}{unit}"
    if row.low is not None:
        return f"at least {number(row.low)}{unit}"
    return f"at most {number(row.high)}{unit}"


def figure_cells(row, figure):
    if figure is None:
        return "", ""
    if figure.value is None:
        return f"{figure.problem} ({figure.run})", ""
    return f"{number(figure.value)} ({figure.run})", number(margin(row, figure.value))


def moved_text(row, base, doubled):
    if base is None or doubled is None or base.value is None or doubled.value is None:
        return "unknown"
    change = margin(row, doubled.value) - margin(row, base.value)
    return "0" if change == 0 else f"{change:+.3g}"


def revision_text(records):
    seen = sorted({(record.get("revision") or "unknown", bool(record.get("dirty"))) for record in records})
    if not seen:
        return " with no run on record"
    texts = [f"{revision}{' with local changes' * dirty}" for revision, dirty in seen]
    return " on revision " + " and ".join(texts)


def render(folder, setup, display=None, config=CONFIG):
    """The margins document, and whether any run failed or any figure is missing."""
    display = display or str(folder)
    runs, figures = collect(folder, setup)
    records = [record for run in runs if (record := read_record(folder, run))]
    lines = [f"Generated by `make wires` (bench/wires.py){revision_text(records)}. "
             "The figures are the schematic's.", "",
             "# Margins with doubled wire loads", "",
             f"Every local net carries the corner's wire load of {LOADS[0] * 1e15:.2f} fF. "
             f"We run each corner bench again with it doubled to {LOADS[1] * 1e15:.2f} fF, because nothing analog is drawn yet. "
             "A margin is the limit less the figure for a maximum and the figure less the limit for a minimum, "
             "the smaller of the two for a range, in the row's unit. A negative margin misses the limit. "
             "The last column is the margin at the doubled load less the margin at the corner's own load.", "",
             f"| Row | Corner | Limit | {LOADS[0] * 1e15:.2f} fF | Margin | {LOADS[1] * 1e15:.2f} fF | Margin | Moved |",
             "|---|---|---|---|---|---|---|---|"]
    bad = False
    for row in setup.rows:
        title = f"{row.name} (stretch)" if row.stretch else row.name
        reason = skip_reason(setup, row.bench)
        for corner in row.corners:
            if reason:
                lines.append(f"| {title} | {corner} | {limit_text(row)} | not run: {reason} | | | | |")
                continue
            base, doubled = (figures.get((row.name, corner, load)) for load in LOADS)
            for figure in (base, doubled):
                bad |= figure is None or figure.value is None
            cells = [*figure_cells(row, base), *figure_cells(row, doubled), moved_text(row, base, doubled)]
            lines.append(f"| {title} | {corner} | {limit_text(row)} | " + " | ".join(cells) + " |")

    lines += ["", "## Runs", "",
              f"Each run works in its own copy of the project's tracked files, under {display}/RUN. "
              "Its log folder holds the deck and log of the bench, and signoff's printout is in "
              f"{SIM_LOG}.", "",
              "| Run | Command | Revision | Log folder | Exit |", "|---|---|---|---|---|"]
    for run in runs:
        record = read_record(folder, run)
        code = record.get("returncode")
        exit_text = "no record" if not record else "did not finish" if code is None else str(code)
        logs = f"{display}/{run.name}/build/signoff/{setup.name}.sim.{run.bench}/spec/{run.bench}"
        command = " ".join(record.get("command") or run.command(config))
        stamp = f"{record.get('revision') or 'unknown'}{' with local changes' * bool(record.get('dirty'))}" if record else ""
        lines.append(f"| {run.name} | `{command}` | {stamp} | {logs} | {exit_text} |")

    notes = [(run, reason) for run in runs for reason in sim_reasons(folder, run)]
    if notes:
        lines += ["", "## Problems", ""]
        lines += [f"- {run.name}: {reason}" for run, reason in notes]
    return "\n".join(lines) + "\n", bad


# Running

def revision():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return git("rev-parse", "--short", "HEAD").strip(), bool(git("status", "--porcelain", "--untracked-files=no").strip())


def copy_project(target):
    """The tracked files as they stand in the working tree, so local changes are run too."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    if target.exists():
        shutil.rmtree(target)
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def execute(folder, run, stamp, config=CONFIG):
    place = folder / run.name
    record = {"bench": run.bench, "corner": run.corner, "cwire": run.load, "command": run.command(config),
              "revision": stamp[0], "dirty": stamp[1], "returncode": None}
    (place / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    start = time.monotonic()
    print(f"wires: {run.name} started", flush=True)
    with open(place / SIM_LOG, "w") as log:
        try:
            code = subprocess.run(run.command(config), cwd=place, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            print(f"SIGNOFF ERROR: wires could not start signoff: {error}", file=log)
            code = 127
    record["returncode"] = code
    record["minutes"] = round((time.monotonic() - start) / 60, 1)
    (place / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    print(f"wires: {run.name} exit {code} after {record['minutes']} min", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the corner benches at the corners' wire load and doubled, "
                                                 "and write the margins table.")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="signoff sims at once")
    parser.add_argument("--from", dest="source", metavar="FOLDER", help="render from finished run folders, run nothing")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration, from the project's root")
    parser.add_argument("--folder", default="build/wires", help="run folders, from the project's root")
    parser.add_argument("--out", default="doc/margins.md", help="the table, from the project's root")
    arguments = parser.parse_args(argv)
    setup = load_setup(arguments.config)

    if arguments.source:
        folder, display = Path(arguments.source), arguments.source
        if not folder.is_absolute():
            folder = ROOT / folder
    else:
        folder, display = ROOT / arguments.folder, arguments.folder
        stamp = revision()
        runs = plan(setup)
        for run in runs:
            copy_project(folder / run.name)
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            list(pool.map(lambda run: execute(folder, run, stamp, arguments.config), runs))

    text, bad = render(folder, setup, display, arguments.config)
    out = Path(arguments.out)
    out = out if out.is_absolute() else ROOT / out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wires: wrote {arguments.out}")
    if bad:
        print("wires: a run failed or a figure is missing; see the table", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
