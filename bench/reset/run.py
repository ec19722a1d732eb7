#!/usr/bin/env python3
"""Reset test of the logic in Icarus: counts output bits left unknown after reset."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "bench" / "reset" / "tb_reset.sv"
BUILD = ROOT / "build" / "reset"
# The testbench's scenario numbers, and whether REF runs in each
SCENARIOS = {"ref-running": (0, True), "ref-still-low": (1, False), "ref-still-high": (2, False)}
UNKNOWN = re.compile(r"^unknown (\w+)\[(\d+)\] in ([\w-]+), (.+)$")
EDGES = re.compile(r"^ref edges ([\w-]+), (\d+)$")
DONE = re.compile(r"^done ([\w-]+), (\d+) checks$")
TIMEOUT_S = 120


class ResetTestError(Exception):
    pass


def default_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no RTL in {ROOT / 'rtl'}")
    return sources


def build(sources, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), "-s", "tb_reset", str(TESTBENCH)]
    command += [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not image.exists():
        raise ResetTestError(f"the build failed:\n{result.stdout}{result.stderr}")
    return image


def parse(text, scenario):
    """Unknown bits reported by one scenario's run, as (name, bit) pairs with the moments seen,
    and REF's edges from the fall of PRESETn to the end."""
    unknown = {}
    edges = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if match := UNKNOWN.match(line):
            if match.group(3) != scenario:
                raise ResetTestError(f"a line of scenario {match.group(3)} in the run of {scenario}: {line}")
            unknown.setdefault((match.group(1), int(match.group(2))), []).append(match.group(4))
        elif match := EDGES.match(line):
            if match.group(1) != scenario or edges is not None:
                raise ResetTestError(f"unexpected edge count in the run of {scenario}: {line}")
            edges = int(match.group(2))
        elif match := DONE.match(line):
            if match.group(1) != scenario or int(match.group(2)) == 0:
                raise ResetTestError(f"unexpected end line in the run of {scenario}: {line}")
            finished = True
        elif line.startswith(("error", "ERROR")):
            raise ResetTestError(f"the run of {scenario} failed: {line}")
    if not finished or edges is None:
        raise ResetTestError(f"the run of {scenario} did not finish its checks")
    return unknown, edges


def unknown_outputs(sources, folder=BUILD, report=print):
    """Output bits that were X or Z at any check of any scenario."""
    image = build(sources, folder)
    bits = {}
    for scenario, (number, ref_running) in SCENARIOS.items():
        result = subprocess.run(["vvp", "-n", str(image), f"+scenario={number}"], capture_output=True,
                                text=True, timeout=TIMEOUT_S, cwd=folder)
        # vvp reports some run-time errors on stderr alone and still exits with 0.
        if result.returncode != 0 or result.stderr.strip():
            raise ResetTestError(f"vvp exited with {result.returncode} in {scenario}:\n{result.stderr}")
        unknown, edges = parse(result.stdout, scenario)
        if ref_running != (edges > 0):
            raise ResetTestError(f"REF made {edges} edges in {scenario}")
        report(f"{scenario}: {edges} REF edges")
        for bit, moments in unknown.items():
            bits.setdefault(bit, []).append(f"{scenario} {moments[0]}")
    for (name, index), where in sorted(bits.items()):
        report(f"unknown output {name}[{index}]: {', '.join(where)}")
    return len(bits)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sources", nargs="+", type=Path, help="RTL files in place of rtl/*.sv")
    parser.add_argument("--build", type=Path, default=BUILD, help="build folder")
    arguments = parser.parse_args()
    try:
        sources = arguments.sources or default_sources()
        count = unknown_outputs(sources, arguments.build)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test could not run: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
