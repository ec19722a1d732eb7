#!/usr/bin/env python3
"""dahtex_ctrl through the stock OpenROAD flow for asap7 to a routed block, timed at the slow and fast corners."""

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench import spice  # noqa: E402

HERE = ROOT / "flow"
WORK = ROOT / "build" / "flow" / "run"
CONFIG = HERE / "config.mk"
RESULTS = Path("results/asap7/dahtex/base")
LOGS = Path("logs/asap7/dahtex/base")

# Liberty lists of the platform, by the flow's own names
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"no {Path(path).name} ({error})") from None


def time_unit(text):
    """Nanoseconds in one time unit of an OpenSTA report, from report_units at its head."""
    match = re.search(r"^\s*time\s+(\d+(?:\.\d+)?)?\s*(fs|ps|ns|us)\s*$", text, re.M)
    if not match:
        raise FlowError("the report names no time unit")
    return float(match[1] or 1) * TIME_UNITS[match[2]]


def worst_slack(text):
    """The least slack in ns over the paths of a report_checks report."""
    if re.search(r"No paths found", text):
        raise FlowError("the report found no paths")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if not slacks:
        raise FlowError("the report has no slack")
    try:
        values = [float(slack) for slack in slacks]
    except ValueError:
        raise FlowError(f"unreadable slack among {slacks}") from None
    if any(value != value for value in values):
        raise FlowError("a slack is not a number")
    return min(values) * time_unit(text)


def worst(by_corner):
    """(slack, corner) of the least slack over the corners."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=by_corner.get)
    return by_corner[corner], corner


def route_violations(text):
    """Violations left by detailed routing: its last count, which a completed route must follow."""
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M))
    if not counts:
        raise FlowError("the detailed route log gives no count of violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text[counts[-1].end():], re.M):
        raise FlowError("detailed routing did not complete")
    return int(counts[-1][1])


def check_problems(text):
    """The lines of a constraint check that show a problem. The check must have run to its end."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines[-1:] != ["end of checks"]:
        raise FlowError("the constraint check stopped early")
    return lines[:-1]


def inputs_digest():
    """What the routed result is made from: the RTL, the configuration, the SDC and the flow's own place."""
    digest = hashlib.sha256(os.environ.get("FLOW_HOME", "/opt/orfs/flow").encode())
    for path in [*sorted((ROOT / "rtl").glob("*.sv")), *sorted((ROOT / "rtl").glob("*.svh")), CONFIG,
                 HERE / "constraint.sdc"]:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def make(work, cores, target, log):
    command = ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", target]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"make {target} exited with {done.returncode}; see {log}")


def libraries(work, variable):
    """The platform's Liberty files of one corner, as the flow itself lists them."""
    log = work / f"print-{variable}.log"
    make(work, 1, f"print-{variable}", log)
    match = re.search(rf"^{variable}: (.+)$", read(log), re.M)
    files = match[1].split() if match else []
    if not files or not all(Path(name).is_file() for name in files):
        raise FlowError(f"the flow lists no readable {variable}")
    return files


def time_corner(work, corner, files):
    # Both corners read the flow's one SPEF, extracted by OpenRCX with the platform's rules, as asap7 has one RC set.
    reports = work / "timing"
    reports.mkdir(exist_ok=True)
    for old in reports.glob(f"{corner}.*"):
        old.unlink()
    environment = dict(os.environ, CORNER=corner, REPORTS=str(reports), LIBRARIES=" ".join(files),
                       ODB=str(work / RESULTS / "6_final.odb"), SPEF=str(work / RESULTS / "6_final.spef"),
                       SDC=str(HERE / "constraint.sdc"))
    log = reports / f"{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(HERE / "timing.tcl")],
                              stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode or re.search(r"^(\[ERROR|Error)", read(log), re.M):
        raise FlowError(f"timing at {corner} failed; see {log}")
    problems = check_problems(read(reports / f"{corner}.checks.rpt"))
    if problems:
        raise FlowError(f"constraint check at {corner}: " + "; ".join(problems[:5]))
    setup = worst_slack(read(reports / f"{corner}.setup.rpt"))
    hold = worst_slack(read(reports / f"{corner}.hold.rpt"))
    return setup, hold


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's WORK_HOME (emptied first)")
    # Four threads under signoff too, although signoff counts the bench as one core. They route
    # to the same result as one thread in less than half the time.
    parser.add_argument("--cores", type=int, default=min(4, os.cpu_count() or 1),
                        help="NUM_CORES for the flow (the timing runs keep one thread)")
    parser.add_argument("--timing-only", action="store_true", help="time the last routed result again")
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    began = time.time()
    try:
        # A routed result from the same inputs is timed again without a new run, as when only the
        # timing script has changed. The stamp is written last, so a broken run is never reused.
        stamp = work / "inputs.sha256"
        digest = inputs_digest()
        reuse = stamp.is_file() and stamp.read_text().strip() == digest
        if not arguments.timing_only and not reuse:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            make(work, arguments.cores, "finish", work / "make.log")
            stamp.write_text(digest + "\n")
        elif reuse:
            print(f"flow: the routed result in {work} was made from the same inputs, so only the timing runs",
                  file=sys.stderr)
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (work / RESULTS / name).is_file():
                raise FlowError(f"the flow left no {name}")
        violations = route_violations(read(work / LOGS / "5_2_route.log"))
        setups, holds = {}, {}
        for corner, variable in CORNERS.items():
            setups[corner], holds[corner] = time_corner(work, corner, libraries(work, variable))
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {setups[corner]:.3f} ns, hold slack {holds[corner]:.3f} ns")
    setup, setup_corner = worst(setups)
    hold, hold_corner = worst(holds)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}, run time {time.time() - began:.0f} s "
          f"with NUM_CORES {arguments.cores}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
