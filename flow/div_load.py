#!/usr/bin/env python3
"""DIV's load from the routed logic, at the slow and fast Liberty corners, into flow/div_load.txt."""

import argparse
import hashlib
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

spec = importlib.util.spec_from_file_location("flow_run", HERE / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

FlowError = run.FlowError
OUTPUT = HERE / "div_load.txt"
CAPACITANCE_UNITS = {"aF": 1e-3, "fF": 1.0, "pF": 1e3}
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
RANGE = rf"({NUMBER})(?:-({NUMBER}))?"


def capacitance_unit(text):
    """fF in one capacitance unit of an OpenSTA report, from report_units at its head."""
    match = re.search(r"^\s*capacitance\s+(\d+(?:\.\d+)?)?\s*(aF|fF|pF)\s*$", text, re.M)
    if not match:
        raise FlowError("the report names no capacitance unit")
    return float(match[1] or 1) * CAPACITANCE_UNITS[match[2]]


def largest(match):
    """The larger end of a 'low-high' range, or the one value."""
    return max(float(value) for value in match.groups() if value is not None)


def net_load(text, net):
    """Pin, wire and total capacitance in fF of one net from report_net, each the largest of its
    rise and fall figures, and the load pins as (pin, cell, fF)."""
    if not re.search(r"^end of report\s*$", text, re.M):
        raise FlowError("the net report stopped early")
    unit = capacitance_unit(text)
    block = re.search(rf"^Net {re.escape(net)}\s*$(.*?)(?=^Net |^end of report)", text, re.M | re.S)
    if not block:
        raise FlowError(f"the report has no net {net}")
    body = block[1]

    figures = {}
    for name in ("Pin", "Wire", "Total"):
        match = re.search(rf"^\s*{name} capacitance:\s*{RANGE}\s*$", body, re.M)
        if not match:
            raise FlowError(f"the report gives {net} no {name.lower()} capacitance")
        figures[name.lower()] = largest(match) * unit
    counted = re.search(r"^\s*Number of loads:\s*(\d+)\s*$", body, re.M)
    if not counted:
        raise FlowError(f"the report gives {net} no count of loads")

    listed = re.search(r"^Load pins\s*$(.*)", body, re.M | re.S)
    loads = []
    for line in (listed[1] if listed else "").splitlines():
        if not line.strip():
            continue
        match = re.match(rf"^\s*(\S+) input \((\S+)\) {RANGE}\s+\(", line)
        if not match:
            raise FlowError(f"unreadable load pin line: {line.strip()!r}")
        loads.append((match[1], match[2], max(float(value) for value in match.groups()[2:] if value) * unit))

    if not loads or len(loads) != int(counted[1]):
        raise FlowError(f"{net} lists {len(loads)} load pins where the report counts {counted[1]}")
    if figures["wire"] <= 0:
        raise FlowError(f"{net} has no wire capacitance, so the SPEF was not read onto it")
    if abs(figures["pin"] + figures["wire"] - figures["total"]) > 2e-3:
        raise FlowError(f"{net}'s pin and wire capacitance do not add up to its total")
    if abs(sum(load[2] for load in loads) - figures["pin"]) > 2e-3 * len(loads):
        raise FlowError(f"{net}'s load pins do not add up to its pin capacitance")
    return {**figures, "loads": loads}


def commit_digest(commit):
    """The flow's inputs digest (run.inputs_digest) of a committed revision in place of the working tree."""
    def git(*words, text=True):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=text)
        if done.returncode:
            raise FlowError(f"git {' '.join(words)} failed")
        return done.stdout

    names = git("ls-tree", "--name-only", commit, "rtl/").split()
    paths = sorted(name for name in names if name.endswith(".sv")) + sorted(name for name in names if name.endswith(".svh"))
    digest = hashlib.sha256(os.environ.get("FLOW_HOME", "/opt/orfs/flow").encode())
    for path in [*paths, "flow/config.mk", "flow/constraint.sdc"]:
        digest.update(Path(path).name.encode() + b"\0" + git("show", f"{commit}:{path}", text=False))
    return digest.hexdigest()


def measure(routed, work, corner, files, net="DIV"):
    work.mkdir(parents=True, exist_ok=True)
    report = work / f"{corner}.net.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, LIBRARIES=" ".join(files), ODB=str(routed / run.RESULTS / "6_final.odb"),
                       SPEF=str(routed / run.RESULTS / "6_final.spef"), NET=net, REPORT=str(report))
    log = work / f"{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(HERE / "div_load.tcl")],
                              stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode or re.search(r"^(\[ERROR|Error)", run.read(log), re.M):
        raise FlowError(f"the net report at {corner} failed; see {log}")
    return net_load(run.read(report), net)


def write(path, commit, digest, loads):
    pins = max(load["pin"] for load in loads.values())
    wire = max(load["wire"] for load in loads.values())
    lines = [f"# Written by flow/div_load.py from the routed dahtex_ctrl of commit {commit} (inputs digest {digest[:12]}),"
             " read with OpenROAD; not edited by hand.",
             "# DIV at the logic's port: the SPEF's wire and the first stage's input pins, each the larger of rise and fall, in fF",
             "corner  pins   wire   total  first stage"]
    for corner, load in loads.items():
        stage = ", ".join(f"{pin} ({cell})" for pin, cell, _ in load["loads"])
        lines.append(f"{corner:<7} {load['pin']:.3f}  {load['wire']:.3f}  {load['total']:.3f}  {stage}")
    lines += [f"cdiv_pins = {pins:.3f}f", f"cdiv_wire = {wire:.3f}f"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(path=OUTPUT):
    """cdiv_pins and cdiv_wire in farads from a file that this script wrote."""
    text = run.read(path)
    if not text.startswith("# Written by flow/div_load.py"):
        raise FlowError(f"{Path(path).name} was not written by flow/div_load.py")
    figures = {}
    for name in ("cdiv_pins", "cdiv_wire"):
        found = re.findall(rf"^{name} = ({NUMBER})f\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{Path(path).name} gives {name} {len(found)} times, once expected")
        figures[name] = float(found[0]) * 1e-15
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--routed", type=Path, default=run.WORK, help="the flow's WORK_HOME of a finished run")
    parser.add_argument("--commit", required=True, help="the commit that the routed run was made from")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    routed = arguments.routed.resolve()
    work = ROOT / "build" / "flow" / "div_load"

    try:
        stamp = run.read(routed / "inputs.sha256").strip()
        digest = commit_digest(arguments.commit)
        if stamp != digest:
            raise FlowError(f"the routed run was not made from {arguments.commit}'s RTL, configuration and SDC")
        if digest != run.inputs_digest():
            print(f"div_load: the working tree's logic differs from {arguments.commit}'s", file=sys.stderr)
        loads = {}
        work.mkdir(parents=True, exist_ok=True)
        for corner, variable in run.CORNERS.items():
            loads[corner] = measure(routed, work, corner, run.libraries(work, variable))
    except FlowError as error:
        print(f"div_load failed: {error}", file=sys.stderr)
        return 1

    write(arguments.out, arguments.commit, digest, loads)
    for corner, load in loads.items():
        print(f"{corner}: pins {load['pin']:.3f} fF, wire {load['wire']:.3f} fF, total {load['total']:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
