
import pytest

from bench import wires
from doc import datasheet

CASES = "tests/cases/"


def row_line(table, name):
    return next(line for line in table.splitlines() if line.startswith(f"| {name} |"))


def test_results_give_each_corner_and_the_least_margin():
    values = datasheet.read_values(CASES + "datasheet_values.csv")
    table, missing = datasheet.results(values, wires.load_setup(), "run X")
    assert row_line(table, "band_overlap").split(" | ")[2:6] == ["4.5", "3.5", "5", "0.5"]
    # a range row: 1 MHz inside the top at tt, 1 MHz above the bottom at ss
    assert row_line(table, "bandwidth").split(" | ")[5] == "1"
    # a miss shows as a negative margin, and a corner without a value is named
    assert row_line(table, "spur").split(" | ")[2:6] == ["-40", "-31", "no value", "-1"]
    assert "spur at ff" in missing
    # the loop's rows name the run of the two that made them
    assert "settling run" in row_line(table, "lock_corners") and "settling run" in row_line(table, "model_match")
    assert "ten cycles" in row_line(table, "spur") and "ten cycles" in row_line(table, "power")


def test_least_margin_does_not_depend_on_the_order(tmp_path):
    lines = (CASES + "datasheet_values.csv")
    text = open(lines).read().splitlines()
    swapped = [text[0], text[2], text[1], *text[3:]]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(swapped) + "\n")
    table, _ = datasheet.results(datasheet.read_values(path), wires.load_setup(), "run X")
    assert row_line(table, "band_overlap").split(" | ")[5] == "0.5"


def test_garbled_or_missing_values_raise(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_values(CASES + "datasheet_garbled.csv")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "none.csv")


def test_a_missing_section_raises():
    with pytest.raises(ValueError):
        datasheet.replace_section("no markers here", "results", "body")
    text = "a\n<!-- results: begin (x) -->\nold\n<!-- results: end -->\nb\n"
    assert datasheet.replace_section(text, "results", "new") == "a\n<!-- results: begin (x) -->\nnew\n<!-- results: end -->\nb\n"


def test_crossing_rows_come_from_the_record():
    rows = datasheet.crossing_rows(CASES + "crossings_record.json", wires.load_setup(CASES + "crossings_config.toml"))
    assert rows.splitlines()[0].startswith("From the runs of revision")
    assert rows.splitlines()[2].startswith("| Row | Limit |")
    with pytest.raises(ValueError):
        datasheet.crossing_rows(CASES + "crossings_garbled_run.json", wires.load_setup())


def test_printed_values_read_each_run(tmp_path):
    import shutil
    folder = tmp_path / "spec"
    shutil.copytree(CASES + "datasheet_printed", folder)
    (folder / "osc" / "ss" / "command.log").write_text("overlap_min_pct = 3.5\n")
    (folder / "pump" / "tt" / "command.log").unlink()
    values = datasheet.printed_values(folder, wires.load_setup())
    assert values[("band_overlap", "tt")] == 4.5 and values[("band_overlap", "ss")] == 3.5
    assert values[("range_low", "tt")] == 2.5 and ("band_overlap", "ff") not in values


def test_printed_values_twice_or_garbled_raise():
    with pytest.raises(ValueError, match="printed 2 times|five"):
        datasheet.printed_values(CASES + "datasheet_printed", wires.load_setup())


def test_every_bench_with_rows_has_a_source():
    assert {row.bench for row in wires.load_setup().rows} <= set(datasheet.SOURCES)
