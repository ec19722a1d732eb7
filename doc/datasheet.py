#!/usr/bin/env python3
"""Fills the generated tables of doc/datasheet.md from a sign-off run and the sweep records."""

import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import crossings, wires  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
CROSSINGS = ROOT / "doc" / "crossings.json"
CORNERS = ("tt", "ss", "ff")

SOURCES = {
    "osc": "schematic, oscillator bench",
    "pump": "schematic, pump bench (30 mismatch seeds)",
    "settle": "schematic, settle bench (bias, averaged ring reference and V2I)",
    "reference": "schematic, reference bench (bias, switched and averaged ring reference, V2I)",
    "model": "model, fed by block runs of the schematic",
    "loop": "schematic, ten cycles of the whole loop on transistors from lock",
    "logic": "RTL, cocotb on Verilator around the model",
    "reset": "RTL, Icarus",
    "flow": "routed layout, stock OpenROAD flow",
    "ldo": "schematic, regulator bench (its real load, VDD through 0.5 Ohm and 1 nH)",
    "supply": "model, every supply path from block runs of the schematic",
    "tone": "schematic, whole loop on transistors from lock, tones on VDD against a clean run",
}

# Loop rows that the settling run makes, the pump path on transistors around the fitted ring and divider
SETTLING_FIGURES = ("loop.held_cycles", "loop.match_error_pct")
SETTLING_SOURCE = "schematic, settling run (pump path on transistors, ring and divider fitted)"


def read_values(path):
    """{(row, corner): value} from a sign-off run's spec/values.csv."""
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
                raise ValueError(f"{path}: not a values table")
            lines = list(reader)
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    values = {}
    for line in lines:
        corner = (line["where"] or "").split()
        if len(corner) != 1:
            raise ValueError(f"{path}: unexpected where {line['where']!r}")
        try:
            values[line["row"], corner[0]] = float(line["value"])
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: row {line['row']} has value {line['value']!r}") from error
    return values


def printed_values(folder, setup):
    """{(row, corner): value} from the printed output of each bench's run in a sign-off spec folder.

    For a run whose values table is not written yet. A row's figure is BENCH.NAME, and a run
    prints NAME = VALUE lines; a name printed twice, or a value that is not a number, raises.
    """
    values = {}
    for row in setup.rows:
        bench, name = row.figure.split(".", 1)
        for corner in row.corners:
            log = Path(folder) / bench / corner / "command.log"
            if not log.is_file():
                continue
            found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", log.read_text(errors="replace"))
            if len(found) > 1:
                raise ValueError(f"{log}: {name} printed {len(found)} times")
            if found:
                try:
                    values[row.name, corner] = float(found[0])
                except ValueError:
                    raise ValueError(f"{log}: {name} = {found[0]!r}") from None
    return values


def results(values, setup, run):
    """The results table: every row at each of its corners, its limit and its least margin."""
    lines = [f"Every figure is from {run}. A margin is the limit less the figure for a maximum and the figure "
             "less the limit for a minimum, the smaller of the two for a range, in the row's unit. "
             "The stretch rows gate nothing.", "",
             "| Row | Limit | tt | ss | ff | Least margin | Source |", "|---|---|---|---|---|---|---|"]
    missing = []
    for row in setup.rows:
        cells, margins = [], []
        for corner in CORNERS:
            if corner not in row.corners:
                cells.append("")
                continue
            value = values.get((row.name, corner))
            if value is None:
                cells.append("no value")
                missing.append(f"{row.name} at {corner}")
                continue
            cells.append(wires.number(value))
            margins.append(wires.margin(row, value))
        least = wires.number(min(margins)) if margins else ""
        title = f"{row.name} (stretch)" if row.stretch else row.name
        source = SETTLING_SOURCE if row.figure in SETTLING_FIGURES else SOURCES.get(row.bench, row.bench)
        lines.append(f"| {title} | {wires.limit_text(row)} | " + " | ".join(cells) + f" | {least} | {source} |")
    return "\n".join(lines), missing


def margins(folder, setup):
    """Least margin of each row over the corners at the own and the doubled wire load."""
    _, figures = wires.collect(folder, setup)
    lines = ["| Row | Limit | Least margin at 0.15 fF | Least margin at 0.30 fF | Largest move |", "|---|---|---|---|---|"]
    for row in setup.rows:
        if wires.skip_reason(setup, row.bench):
            continue
        own, doubled, moves = [], [], []
        title = f"{row.name} (stretch)" if row.stretch else row.name
        for corner in row.corners:
            base, other = (figures.get((row.name, corner, load)) for load in wires.LOADS)
            if base is None or other is None or base.value is None or other.value is None:
                break
            own.append(wires.margin(row, base.value))
            doubled.append(wires.margin(row, other.value))
            moves.append(doubled[-1] - own[-1])
        else:
            lines.append(f"| {title} | {wires.limit_text(row)} | {wires.number(min(own))} | "
                         f"{wires.number(min(doubled))} | {max(moves, key=abs):+.3g} |")
            continue
        lines.append(f"| {title} | {wires.limit_text(row)} | not run | not run | |")
    return "\n".join(lines)


def crossing_rows(record_path, setup):
    """The crossings table's rows of the configuration, from its record."""
    record, _, _ = crossings.read_record(record_path)
    text, _ = crossings.render(record, setup)
    start = text.index("## Rows of the configuration")
    end = text.find("\n## ", start + 1)
    body = text[start:end if end > 0 else None].split("\n", 1)[1].strip()
    return f"From the runs of revision {record.get('revision', 'unknown')}, schematic.\n\n{body}"


def replace_section(text, name, body):
    pattern = re.compile(rf"(<!-- {name}: begin[^\n]*-->\n)(.*?)(<!-- {name}: end -->)", re.S)
    if not pattern.search(text):
        raise ValueError(f"the datasheet has no {name} section")
    return pattern.sub(lambda match: match.group(1) + body.rstrip("\n") + "\n" + match.group(3), text, count=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", help="spec/values.csv of a whole sign-off run")
    parser.add_argument("--printed", help="a sign-off run's spec folder, read from each bench's printed output")
    parser.add_argument("--run", help="the run that made the values, in words, for the table's caption")
    parser.add_argument("--wires", help="folder of a finished `make wires`")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--readme", help="also write the results table into this file's results section")
    arguments = parser.parse_args(argv)

    setup = wires.load_setup()
    path = Path(arguments.datasheet)
    text = path.read_text()
    if arguments.values or arguments.printed:
        if not arguments.run:
            parser.error("--values and --printed need --run")
        values = read_values(arguments.values) if arguments.values else printed_values(arguments.printed, setup)
        table, missing = results(values, setup, arguments.run)
        if missing:
            print("no value: " + ", ".join(missing), file=sys.stderr)
        text = replace_section(text, "results", table)
        if arguments.readme:
            readme = Path(arguments.readme)
            readme.write_text(replace_section(readme.read_text(), "results", table))
    text = replace_section(text, "crossings", crossing_rows(CROSSINGS, setup))
    if arguments.wires:
        text = replace_section(text, "margins", margins(arguments.wires, setup))
    path.write_text(text)


if __name__ == "__main__":
    main()
