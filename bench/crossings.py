#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of process, temperature, supply and passives that the corners leave out."""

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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wires  # noqa: E402

ROOT = wires.ROOT
CONFIG = wires.CONFIG
LIMITS = "signoff/dahtex.limits.toml"
RECORD = "crossings-run.json"
SIM_LOG = "crossings-sim.log"
GENERATOR = "bench/crossings.py"
TOLERANCE = 1e-6
HEADROOM_OWN = "DAHTEX_HEADROOM_OWN"


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    vdd: float
    temp: float
    passives: float
    title: str

    @property
    def conditions(self):
        return {"vdd": self.vdd, "temp": self.temp, "rscale": self.passives, "cscale": self.passives}


CROSSINGS = (
    Crossing("ss-cold", "ss", 0.665, -40, 1.2, "slow and cold"),
    Crossing("ff-hot", "ff", 0.665, 125, 0.8, "fast and hot at low supply"),
    Crossing("ss-passives-low", "ss", 0.665, 125, 0.8, "slow transistors, passives 20% low"),
    Crossing("ff-passives-high", "ff", 0.735, -40, 1.2, "fast transistors, passives 20% high"),
)


@dataclasses.dataclass(frozen=True)
class Job:
    """One bench of the configuration (run by signoff) or one plain deck (run by the project's harness)."""
    name: str
    blocks: tuple
    minutes: float
    deck: str = ""
    variant: str = ""
    only: tuple = ()
    edit: tuple = ()

    @property
    def bench(self):
        return not self.deck


# minutes of one core, to start the longest first
JOBS = (
    Job("osc", ("bias", "ringref", "ringref_mean", "v2i", "ldo", "ring", "outbuf", "prescaler"), 22),
    Job("model", ("bias", "ringref", "ringref_mean", "pfd", "cp", "lpf", "v2i", "ldo", "ring", "outbuf", "prescaler", "counters"), 10),
    Job("div_speed", ("prescaler", "counters"), 6, "bench/div_speed.sp"),
    Job("pump", ("bias", "pfd", "cp", "lpf"), 5),
    Job("prescaler_speed", ("prescaler",), 4, "bench/prescaler_speed.sp"),
    Job("cp_hold", ("bias", "cp", "lpf"), 4, "bench/cp_hold.sp"),
    Job("div_count", ("prescaler", "counters"), 3, "bench/div_count.sp"),
    Job("cp_tap", ("bias", "cp"), 1, "bench/cp_tap.sp"),
    Job("reference", ("bias", "ringref", "ringref_mean", "v2i", "ldo"), 2),
    Job("ldo", ("bias", "ringref_mean", "v2i", "ring", "ldo"), 2),
    Job("settle", ("bias", "ringref", "ringref_mean", "v2i", "ldo"), 1),
)

# Runs that edit a copy before running, each for the crossings it names, after the plain runs. The
# model bench's kick spacing from the kick deck's own period, which the ff crossing with passives
# 20% high needed as such an edit in the runs of 67c749a, is in the bench now.
RETRIES = ()


@dataclasses.dataclass(frozen=True)
class Check:
    """A limit from the architecture or the design review on a figure that a bench or deck prints.

    key is a pattern, and the worst of every printed figure that it matches is judged. A limit
    scaled by rscale follows the crossing's resistors.
    """
    name: str
    job: str
    key: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    source: str = ""
    scale: str = ""
    information: bool = False


# The filter's R is 4.2 kOhm times rscale.
FILTER_OHMS = 4.2e3

CHECKS = (
    Check("pump_overlap", "pump", "overlap_ps", high=45, unit="ps", source="architecture, static phase error budget"),
    Check("ladder_below_r", "model", "ladder_ohms", high=FILTER_OHMS, unit="ohm", scale="rscale",
          source="design review M3, hold ladder against R"),
    Check("tap_below_r", "cp_tap", r"tap_[pn]_ohm_\d", high=FILTER_OHMS, unit="ohm", scale="rscale",
          source="design review M3, hold ladder against R"),
    Check("hold_leakage", "pump", r"leak_out[pn]_na_\w+", unit="nA", source="filter leakage with no pulses, ss only",
          information=True),
    Check("hold_common_mode", "pump", r"cm_drift_mv_\w+", unit="mV", source="filter common-mode drift, ss only",
          information=True),
    Check("hold_step_1", "cp_hold", "step_mv_1", unit="mV", source="hold ladder STEP 1 after 1 us", information=True),
    Check("hold_step_2", "cp_hold", "step_mv_2", unit="mV", source="hold ladder STEP 2 after 1 us", information=True),
    Check("divide_20", "div_count", "div_(first_)?n20", low=19.95, high=20.05, source="N = 4P + S"),
    Check("divide_25", "div_count", "div_(first_)?n25", low=24.95, high=25.05, source="N = 4P + S"),
    Check("divide_28", "div_count", "div_(first_)?n28", low=27.95, high=28.05, source="N = 4P + S"),
    Check("divider_fmax", "div_speed", "div_fmax_ghz", low=12, unit="GHz", source="architecture, divider speed"),
    Check("divider_fmin", "div_speed", "div_fmin_ghz", unit="GHz", source="lowest input counted of 4, 2 and 1.5 GHz",
          information=True),
    Check("prescaler_fmax", "prescaler_speed", "prescaler_fmax_ghz", low=12, unit="GHz",
          source="architecture, divider speed"),
    Check("divider_power", "div_count", "div_power_mw", unit="mW", source="divider at N = 25", information=True),
)


@dataclasses.dataclass(frozen=True)
class Verdict:
    value: float | None
    status: str
    margin: float | None = None
    note: str = ""


# Running

def job_names(jobs=JOBS):
    return [job.name for job in jobs]


def plan(crossings=CROSSINGS, jobs=JOBS + RETRIES):
    """(crossing, job) pairs, longest job first and retries last."""
    pairs = [(crossing, job) for job in jobs for crossing in crossings if not job.only or crossing.name in job.only]
    return sorted(pairs, key=lambda pair: (bool(pair[1].variant), -pair[1].minutes))


def run_name(crossing, job):
    return f"{crossing.name}-{job.name}" + (f"-{job.variant}" if job.variant else "")


def apply_edit(place, edit):
    """A change to a bench in the copy, which must find its text exactly once."""
    path, old, new, _ = edit
    text = (Path(place) / path).read_text()
    if text.count(old) != 1:
        raise ValueError(f"{path}: the text to change is not there exactly once")
    (Path(place) / path).write_text(text.replace(old, new))


def edit_text(edit):
    return edit[3]


def command(crossing, job, config=CONFIG):
    if job.bench:
        words = ["signoff", "sim", config, job.name, "--corner", crossing.corner]
        for name, value in crossing.conditions.items():
            words += ["--at", f"{name}={value:g}"]
        return words + ["-j", "1"]
    stem = Path(job.deck).stem
    return ["python3", "-m", "bench.spice", job.deck, "--corner", crossing.corner,
            "--out", f"build/run/crossing/{stem}", "--minutes", str(int(job.minutes * 5))]


def export(revision, target):
    """The committed tree at revision, never the working tree, which others edit meanwhile."""
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "--format=tar", revision], cwd=ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(target)], input=archive, check=True)


def move_corner(text, crossing):
    """The limits file with the crossing's supply, temperature and passives in its corner's entry.

    The benches read the corner's vdd, temp and passives from this file as well as from signoff's
    header (drift points, stimulus levels, the model's filter), so both must agree. Only the copy's
    file is changed, and the result is checked by reading it back.
    """
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    found = 0
    for index, block in enumerate(blocks):
        if not block.startswith("[[corner]]") or not re.search(rf'(?m)^name\s*=\s*"{crossing.corner}"\s*$', block):
            continue
        found += 1
        block, count_vdd = re.subn(r"(?m)^vdd\s*=.*$", f"vdd = {crossing.vdd!r}", block)
        block, count_temp = re.subn(r"(?m)^temp\s*=.*$", f"temp = {crossing.temp!r}", block)
        for name in ("rscale", "cscale"):
            block, count = re.subn(rf"\b{name}\s*=\s*[-+0-9.eE]+", f"{name} = {crossing.passives!r}", block)
            if count != 1:
                raise ValueError(f"corner {crossing.corner}: no single {name} to move")
        if count_vdd != 1 or count_temp != 1:
            raise ValueError(f"corner {crossing.corner}: no single vdd and temp to move")
        blocks[index] = block
    if found != 1:
        raise ValueError(f"no single corner {crossing.corner} in the limits file")
    moved = "".join(blocks)
    entry = next(entry for entry in tomllib.loads(moved)["corner"] if entry["name"] == crossing.corner)
    seen = {"vdd": entry["vdd"], "temp": entry["temp"], **{name: entry["params"][name] for name in ("rscale", "cscale")}}
    if any(not math.isclose(seen[name], value, abs_tol=TOLERANCE) for name, value in crossing.conditions.items()):
        raise ValueError(f"corner {crossing.corner} reads back as {seen}")
    return moved


def header_conditions(text):
    """Models, vdd, temp, rscale and cscale as a deck or header sets them."""
    found = {}
    for match in re.finditer(r"(?im)^\.include\s+\S*7nm_(\w+)\.pm\b", text):
        found["models"] = match.group(1).lower()
    for match in re.finditer(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", text):
        found["temp"] = float(match.group(1))
    for match in re.finditer(r"(?im)^\.param\s+(vdd|rscale|cscale)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def conditions_problem(crossing, texts):
    """Why the decks or headers did not run at the crossing, or ""."""
    if not texts:
        return "no header or deck to show the conditions"
    for text in texts:
        seen = header_conditions(text)
        wrong = [f"{name} {seen.get(name)}" for name, value in crossing.conditions.items()
                 if name not in seen or not math.isclose(seen[name], value, abs_tol=TOLERANCE)]
        if seen.get("models") != crossing.corner:
            wrong.insert(0, f"models {seen.get('models')}")
        if wrong:
            return "ran at " + ", ".join(wrong) + " in place of the crossing's"
    return ""


def signoff_folder(place, job, setup_name="dahtex"):
    return Path(place) / "build" / "signoff" / f"{setup_name}.sim.{job.name}" / "spec"


def condition_texts(place, job, setup_name="dahtex"):
    if job.bench:
        paths = sorted(signoff_folder(place, job, setup_name).glob(f"{job.name}/*/header.spice"))
    else:
        stem = Path(job.deck).stem
        paths = [Path(place) / "build" / "run" / "crossing" / stem / f"{stem}.sp"]
    return [path.read_text() for path in paths if path.is_file()]


def execute(folder, crossing, job, revision, config=CONFIG):
    place = folder / run_name(crossing, job)
    words = command(crossing, job, config)
    record = {"crossing": crossing.name, "job": job.name, "variant": job.variant, "command": words, "revision": revision,
              "edit": edit_text(job.edit) if job.edit else "", "returncode": None}
    (place / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    start = time.monotonic()
    print(f"crossings: {place.name} started", flush=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    # The oscillator bench's headroom then runs at the crossing's own supply and temperature, as its IRING level does.
    environment[HEADROOM_OWN] = "1"
    with open(place / SIM_LOG, "w") as log:
        try:
            done = subprocess.run(words, cwd=place, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                  timeout=job.minutes * 6 * 60)
            code = done.returncode
        except subprocess.TimeoutExpired:
            record["problem"] = f"stopped after {job.minutes * 6:g} minutes"
            code = None
        except OSError as error:
            record["problem"] = f"could not start: {error}"
            code = None
    record["returncode"] = code
    record["minutes"] = round((time.monotonic() - start) / 60, 1)
    (place / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    print(f"crossings: {place.name} exit {code} after {record['minutes']} min", flush=True)


# Collecting

def printed(text):
    """'name = number' lines, the last of each name, kept as text so that a garbled one shows."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text):
        found[name.lower()] = value
    return found


def row_values(path, crossing):
    """{row: [value text]} from signoff's values.csv, the lines at the crossing's corner only."""
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise ValueError(f"{path}: no row, where and value columns")
        lines = list(reader)
    found = {}
    for line in lines:
        words = (line["where"] or "").split()
        if not words or words[0] != crossing.corner:
            continue
        conditions = dict(word.partition("=")[::2] for word in words[1:])
        moved = [name for name, value in crossing.conditions.items()
                 if name in conditions and not math.isclose(float(conditions[name]), value, abs_tol=TOLERANCE)]
        if not moved:
            found.setdefault(line["row"], []).append(line["value"])
    return found


def collect_run(folder, crossing, job, setup_name="dahtex"):
    """One run's entry of the record: how it ended and what it printed."""
    place = Path(folder) / run_name(crossing, job)
    entry = {"crossing": crossing.name, "job": job.name, "variant": job.variant, "rows": {}, "printed": {}, "problem": ""}
    try:
        record = json.loads((place / RECORD).read_text())
    except (OSError, ValueError):
        record = None
    if not isinstance(record, dict):
        entry["problem"] = "not run" if not place.is_dir() else "no run record"
        return entry
    entry.update({key: record.get(key) for key in ("command", "revision", "returncode", "minutes")})
    entry["edit"] = edit_text(job.edit) if job.edit else ""
    try:
        log = (place / SIM_LOG).read_text()
    except OSError:
        log = ""
    code = record.get("returncode")
    if record.get("problem"):
        entry["problem"] = record["problem"]
    elif code is None:
        entry["problem"] = "did not finish"
    elif code not in ((0, 1) if job.bench else (0,)):
        entry["problem"] = f"exit {code}: {last_words(log)}"

    if job.bench:
        spec = signoff_folder(place, job, setup_name)
        for path in sorted(spec.glob(f"{job.name}/*/command.log")):
            entry["printed"].update(printed(path.read_text()))
        try:
            entry["rows"] = row_values(spec / "values.csv", crossing)
        except OSError:
            pass
        entry["signoff"] = sim_reasons(log)
        if not entry["problem"] and not entry["rows"] and entry["signoff"]:
            entry["problem"] = short_reason(entry["signoff"][0])
    else:
        entry["printed"] = printed(log)
    if not entry["problem"] and (entry["printed"] or entry["rows"]):
        entry["problem"] = conditions_problem(crossing, condition_texts(place, job, setup_name))
    return entry


def sim_reasons(log):
    """signoff's own words for rows left unmeasured or bench runs that failed."""
    pattern = r"(?m)^(row \w+, not measured: .*|SIGNOFF ERROR.*|.*\b(exited with|runs failed|timed out).*)$"
    return [match.group(1).strip() for match in re.finditer(pattern, log)]


def short_reason(text):
    """signoff's line without the run's conditions and the pointer to its log."""
    found = re.search(r"exited with (-?\d+): (.*?)(?:; see \S+)?$", text)
    return f"exit {found.group(1)}: {found.group(2)}"[:300] if found else text[:300]


def last_words(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line for line in lines if re.search(r"(?i)error|failed|timed out|too small|aborted", line)]
    return (errors or lines or ["no output"])[-1][:200]


def collect(folder, crossings=CROSSINGS, jobs=JOBS + RETRIES, setup_name="dahtex"):
    return [collect_run(folder, crossing, job, setup_name) for crossing, job in plan(crossings, jobs)]


def make_record(entries, revision, crossings=CROSSINGS, jobs=JOBS):
    return {"generator": GENERATOR, "revision": revision,
            "crossings": [dataclasses.asdict(crossing) for crossing in crossings],
            "jobs": [{"name": job.name, "blocks": list(job.blocks), "deck": job.deck} for job in jobs],
            "runs": entries}


def read_record(path):
    """The record, checked for every field that the table uses. A garbled one raises."""
    try:
        record = json.loads(Path(path).read_text())
    except ValueError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or record.get("generator") != GENERATOR:
        raise ValueError(f"{path}: not a record of {GENERATOR}")
    try:
        crossings = [Crossing(**entry) for entry in record["crossings"]]
        jobs = [Job(entry["name"], tuple(entry["blocks"]), 0, entry["deck"]) for entry in record["jobs"]]
        runs = record["runs"]
        for run in runs:
            if not isinstance(run["rows"], dict) or not isinstance(run["printed"], dict) or not isinstance(run["problem"], str):
                raise TypeError("a run's rows, printed figures or problem")
            if run["crossing"] not in {crossing.name for crossing in crossings} or run["job"] not in job_names(jobs):
                raise KeyError(f"run {run['crossing']}-{run['job']}")
            if not isinstance(run.get("variant", ""), str):
                raise TypeError("a run's variant")
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: garbled record ({error})") from None
    if not crossings or not jobs:
        raise ValueError(f"{path}: no crossings or jobs")
    return record, crossings, jobs


# Judging

def bound(low, high, crossing, scale):
    factor = crossing.conditions[scale] if scale else 1.0
    return (None if low is None else low * factor), (None if high is None else high * factor)


def judge(texts, low, high, information=False, problem=""):
    """The worst of the values against low and high."""
    if problem:
        return Verdict(None, f"failed: {problem}")
    if not texts:
        return Verdict(None, "missing")
    numbers = []
    for text in texts:
        try:
            number = float(text)
        except (TypeError, ValueError):
            number = math.nan
        if not math.isfinite(number):
            return Verdict(None, f"garbled value '{text}'")
        numbers.append(number)
    if low is None and high is None:
        return Verdict(max(numbers, key=abs), "information")
    row = wires.Row("", "", low=low, high=high)
    value = wires.worst(row, numbers)
    edge = wires.margin(row, value)
    status = "met" if edge >= 0 else "missed"
    return Verdict(value, f"information, {status}" if information else status, edge)


def find_run(runs, crossing, job):
    """The plain run, or a retry that finished where the plain run failed."""
    matches = [run for run in runs if run["crossing"] == crossing.name and run["job"] == job]
    plain = [run for run in matches if not run.get("variant")]
    if len(plain) > 1:
        return None
    retries = [run for run in matches if run.get("variant") and not run["problem"]]
    if (not plain or plain[0]["problem"]) and retries:
        return retries[0]
    return plain[0] if plain else None


def row_verdict(row, crossing, runs):
    run = find_run(runs, crossing, row.bench)
    if run is None:
        return Verdict(None, "not run")
    information = crossing.corner not in row.corners
    verdict = judge(run["rows"].get(row.name, []), row.low, row.high, information, run["problem"])
    return dataclasses.replace(verdict, note=run.get("variant", ""))


def check_verdict(check, crossing, runs):
    run = find_run(runs, crossing, check.job)
    if run is None:
        return Verdict(None, "not run")
    pattern = re.compile(rf"{check.key}$")
    texts = [value for key, value in sorted(run["printed"].items()) if pattern.match(key)]
    low, high = bound(check.low, check.high, crossing, check.scale)
    verdict = judge(texts, low, high, check.information, run["problem"])
    return dataclasses.replace(verdict, note=run.get("variant", ""))


def verdict_cell(verdict):
    note = f" ({verdict.note} run)" if verdict.note else ""
    if verdict.value is None:
        return ("failed" if verdict.status.startswith("failed") else verdict.status) + note
    if verdict.status == "information":
        return wires.number(verdict.value) + note
    return f"{wires.number(verdict.value)} {verdict.status}{note}"


def limit_text(low, high, unit, scale=""):
    if low is None and high is None:
        return "none"
    text = wires.limit_text(wires.Row("", "", unit, low, high))
    return text + (f" times {scale}" if scale else "")


def bad(verdict, stretch=False):
    return verdict.status.startswith(("failed", "missing", "garbled", "not run")) or (verdict.status == "missed" and not stretch)


def render(record, setup):
    """The crossings document, and whether any run failed, any figure is missing or any limit is missed."""
    record_crossings = [Crossing(**entry) for entry in record["crossings"]]
    jobs = {entry["name"]: entry for entry in record["jobs"]}
    runs = record["runs"]
    revision = record.get("revision") or "unknown"
    # A record from before a bench joined JOBS has no runs of it, so its rows show as not run.
    rows = [row for row in setup.rows if row.bench in jobs or row.bench in job_names()]
    failed = False

    lines = [f"Generated by `make crossings` ({GENERATOR}) from runs of revision {revision}. "
             "The figures are the schematic's.", "",
             "# Crossing runs", "",
             "The three corners tie the slow models to low supply, heat and large passives, and the fast models "
             "to high supply, cold and small passives. The specification's ranges also allow the crossings below, "
             "which we run once, outside CI, with each block's shortest bench. Every run keeps its corner's models "
             "and wire load, and only the supply, the temperature and the passives move. "
             "A figure is the worst of the bench's values, and a row that the configuration keeps to other "
             "corners is shown as information.", "",
             "| Crossing | Models | Supply | Temperature | rscale, cscale |", "|---|---|---|---|---|"]
    lines += [f"| {crossing.name} ({crossing.title}) | {crossing.corner} | {crossing.vdd:g} V | {crossing.temp:g} C | "
              f"{crossing.passives:g} |" for crossing in record_crossings]

    header = "| Row | Limit | " + " | ".join(crossing.name for crossing in record_crossings) + " |"
    rule = "|---|---|" + "---|" * len(record_crossings)
    lines += ["", "## Rows of the configuration", "", header, rule]
    for row in rows:
        verdicts = [row_verdict(row, crossing, runs) for crossing in record_crossings]
        failed |= any(bad(verdict, row.stretch) for verdict in verdicts)
        title = f"{row.name} (stretch)" if row.stretch else row.name
        lines.append(f"| {title} ({row.figure}) | {limit_text(row.low, row.high, row.unit)} | "
                     + " | ".join(map(verdict_cell, verdicts)) + " |")

    checks = [check for check in CHECKS if check.job in jobs]
    if checks:
        lines += ["", "## Limits of the architecture and the design review", "",
                  "These figures have no row in the configuration. A resistance limit follows the crossing's rscale.", "",
                  header.replace("| Row |", "| Figure |"), rule]
        for check in checks:
            verdicts = [check_verdict(check, crossing, runs) for crossing in record_crossings]
            failed |= any(bad(verdict) for verdict in verdicts if not check.information)
            limit = "information" if check.information else limit_text(check.low, check.high, check.unit, check.scale)
            lines.append(f"| {check.name} ({check.job}.{check.key.replace('|', '/')}, {check.source}) | {limit} | "
                         + " | ".join(map(verdict_cell, verdicts)) + " |")

    lines += ["", "## Benches and blocks", "",
              "Every leaf block runs in at least one bench at every crossing. The model bench is the only one under "
              "signoff that places the counters, and only for their edge noise, so the divider's own decks "
              "count and time them.", "",
              "| Bench or deck | Blocks |", "|---|---|"]
    for name, entry in jobs.items():
        label = f"`{entry['deck']}`" if entry.get("deck") else f"{name} (signoff bench)"
        lines.append(f"| {label} | {', '.join(entry['blocks'])} |")
    blocks = dict.fromkeys(block for entry in jobs.values() for block in entry["blocks"])
    lines += ["", "| Block | Exercised by |", "|---|---|"]
    for block in blocks:
        lines.append(f"| dahtex_{block} | " + ", ".join(name for name, entry in jobs.items() if block in entry["blocks"]) + " |")

    lines += ["", "## Runs", "",
              "Each run works in its own export of the committed tree under build/crossings/CROSSING-BENCH. "
              "The benches read their corner's supply, temperature and passives from the limits file as well as "
              "from signoff's header (the oscillator's drift points, stimulus levels, the model's filter), so the "
              "export's limits file carries the crossing in its corner's entry, and every header and deck is "
              "checked for the crossing's models, supply, temperature and passives after the run. "
              "A run named with a suffix repeats a failed run with the bench changed in its copy only, and its "
              f"figures stand in the tables where the first run failed. The printout is in {SIM_LOG} there.", "",
              "| Run | Command | Revision | Minutes | Result |", "|---|---|---|---|---|"]
    for run in runs:
        failed |= bool(run["problem"])
        words = " ".join(run.get("command") or [])
        result = run["problem"] or f"exit {run.get('returncode')}"
        if run.get("edit"):
            result += f" (in this copy {run['edit']})"
        name = f"{run['crossing']}-{run['job']}" + (f"-{run['variant']}" if run.get("variant") else "")
        minutes = run.get("minutes")
        lines.append(f"| {name} | `{words}` | {run.get('revision') or 'unknown'} | {'' if minutes is None else minutes} | {result} |")
    return "\n".join(lines) + "\n", failed


# Entry

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings and write the table.")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one ngspice each")
    parser.add_argument("--from", dest="source", metavar="RECORD", help="render from a record, run nothing")
    parser.add_argument("--collect", action="store_true", help="read finished run folders, run nothing")
    parser.add_argument("--only", nargs="+", metavar="CROSSING-BENCH", help="run only these, for trials")
    parser.add_argument("--revision", default="HEAD", help="committed revision to run")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration, from the project's root")
    parser.add_argument("--folder", default="build/crossings", help="run folders, from the project's root")
    parser.add_argument("--out", default="doc/crossings.md", help="the table, from the project's root")
    arguments = parser.parse_args(argv)
    setup = wires.load_setup(arguments.config)
    out = Path(arguments.out) if Path(arguments.out).is_absolute() else ROOT / arguments.out
    record_path = out.with_suffix(".json")
    out.parent.mkdir(parents=True, exist_ok=True)

    if arguments.source:
        record, _, _ = read_record(arguments.source)
    else:
        folder = ROOT / arguments.folder
        if not arguments.collect:
            revision = subprocess.run(["git", "rev-parse", "--short", arguments.revision], cwd=ROOT, capture_output=True,
                                      text=True, check=True).stdout.strip()
            pairs = [pair for pair in plan() if not arguments.only or run_name(*pair) in arguments.only]
            for crossing, job in pairs:
                place = folder / run_name(crossing, job)
                export(revision, place)
                (place / LIMITS).write_text(move_corner((place / LIMITS).read_text(), crossing))
                if job.edit:
                    apply_edit(place, job.edit)
            with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
                list(pool.map(lambda pair: execute(folder, *pair, revision, arguments.config), pairs))
        entries = collect(folder, setup_name=setup.name)
        revisions = sorted({entry.get("revision") for entry in entries if entry.get("revision")})
        record = make_record(entries, " and ".join(revisions) or "unknown")
        record_path.write_text(json.dumps(record, indent=1) + "\n")
        record, _, _ = read_record(record_path)

    text, failed = render(record, setup)
    out.write_text(text)
    print(f"crossings: wrote {arguments.out}")
    if failed:
        print("crossings: a run failed, a figure is missing or a limit is missed; see the table", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
