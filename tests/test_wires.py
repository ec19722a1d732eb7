"""The margins table at both wire loads, from made-up run folders."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import wires  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/wires_config.toml"


def lay_out(target, runs=CASES / "wires_runs"):
    """Run folders as signoff leaves them, from the flat case files."""
    for source in sorted(Path(runs).iterdir()):
        bench = source.name.split("-")[0]
        place = target / source.name
        place.mkdir(parents=True)
        for name in (wires.RECORD, wires.SIM_LOG):
            if (source / name).exists():
                shutil.copy(source / name, place / name)
        if (source / "values.csv").exists():
            spec = place / "build" / "signoff" / f"dahtex.sim.{bench}" / "spec"
            spec.mkdir(parents=True)
            shutil.copy(source / "values.csv", spec / "values.csv")
    return target


def values_file(folder, run):
    return folder / run / "build" / "signoff" / f"dahtex.sim.{run.split('-')[0]}" / "spec" / "values.csv"


@pytest.fixture
def setup():
    return wires.load_setup(CONFIG)


@pytest.fixture
def runs(tmp_path):
    return lay_out(tmp_path / "runs")


def row(low=None, high=None):
    return wires.Row("probe", "osc.probe", "GHz", low, high, ("tt",))


# Margins

def test_margin_of_a_minimum():
    assert wires.margin(row(low=3), 4.8) == pytest.approx(1.8)
    assert wires.margin(row(low=3), 2.5) == pytest.approx(-0.5)


def test_margin_of_a_maximum():
    assert wires.margin(row(high=-35), -45) == pytest.approx(10)
    assert wires.margin(row(high=5.0), 5.5) == pytest.approx(-0.5)


def test_margin_of_a_range_takes_the_nearer_limit():
    assert wires.margin(row(8, 16), 15.0) == pytest.approx(1.0)
    assert wires.margin(row(8, 16), 9.0) == pytest.approx(1.0)
    assert wires.margin(row(8, 16), 12.5) == pytest.approx(3.5)
    assert wires.margin(row(8, 16), 17.0) == pytest.approx(-1.0)


@pytest.mark.parametrize("values", [[4.0, 9.0], [9.0, 4.0]])
def test_worst_of_several_values_for_a_minimum(values):
    assert wires.worst(row(low=3), values) == 4.0


@pytest.mark.parametrize("values", [[4.0, 9.0], [9.0, 4.0]])
def test_worst_of_several_values_for_a_maximum(values):
    assert wires.worst(row(high=10), values) == 9.0


@pytest.mark.parametrize("values", [[9.0, 14.0], [14.0, 9.0]])
def test_worst_of_several_values_for_a_range(values):
    assert wires.worst(row(8, 16), values) == 9.0


def test_where_names_the_corner_and_the_load():
    assert wires.parse_where("ss cwire=3e-16") == ("ss", {"cwire": 3e-16})
    assert wires.parse_where("tt") == ("tt", {})
    with pytest.raises(ValueError):
        wires.parse_where("tt cwire=lots")


# Configuration and plan

def test_config_reads_included_rows_first(setup):
    names = [entry.name for entry in setup.rows]
    assert names[0] == "band_overlap" and names[-1] == "drift_margin"
    assert setup.corners == ["tt", "ss"]
    bandwidth = next(entry for entry in setup.rows if entry.name == "bandwidth")
    assert (bandwidth.low, bandwidth.high, bandwidth.corners) == (8, 16, ("tt", "ss"))


def test_plan_runs_the_longest_first(setup):
    names = [run.name for run in wires.plan(setup)]
    assert names == ["loop-ss-0.15", "loop-ss-0.30", "loop-tt-0.15", "loop-tt-0.30",
                     "osc-ss-0.15", "osc-ss-0.30", "osc-tt-0.15", "osc-tt-0.30"]


def test_plan_of_the_project():
    setup = wires.load_setup()
    plan = wires.plan(setup)
    benches = wires.corner_benches(setup)
    assert {"osc", "pump", "model", "loop"} <= set(benches)
    assert {run.bench for run in plan} == set(benches)
    assert len(plan) == len(benches) * len(setup.corners) * len(wires.LOADS)
    assert plan[0].bench == "loop"
    assert wires.minutes(setup, plan[-1].bench) == min(wires.minutes(setup, bench) for bench in benches)
    assert {run.load for run in plan} == set(wires.LOADS)


def test_command_doubles_the_wire_load():
    run = wires.Run("osc", "ff", 0.30e-15)
    assert run.name == "osc-ff-0.30"
    assert run.command() == ["signoff", "sim", "signoff/dahtex.toml", "osc", "--corner", "ff",
                             "--at", "cwire=3e-16", "-j", "1"]


def test_row_without_limits_raises(tmp_path):
    (tmp_path / "broken.toml").write_text('[[spec]]\nname = "x"\nfigure = "osc.x"\nunit = "V"\n')
    with pytest.raises(ValueError):
        wires.load_setup("broken.toml", root=tmp_path)


# Reading runs

def figures_of(folder, setup):
    return wires.collect(folder, setup)[1]


def test_figures_at_both_loads(runs, setup):
    figures = figures_of(runs, setup)
    assert figures["band_overlap", "tt", 0.15e-15] == wires.Figure("osc-tt-0.15", 4.8)
    assert figures["band_overlap", "tt", 0.30e-15] == wires.Figure("osc-tt-0.30", 4.5)
    assert figures["spur_stretch", "ss", 0.15e-15].value == -40


def test_row_judged_at_tt_alone(runs, setup):
    figures = figures_of(runs, setup)
    assert ("lock_typical", "tt", 0.15e-15) in figures
    assert not any(key[0] == "lock_typical" and key[1] == "ss" for key in figures)


def test_missing_figure_is_marked_and_another_load_is_not_taken(runs, setup):
    figure = figures_of(runs, setup)["drift_margin", "ss", 0.30e-15]
    assert figure.value is None and figure.problem == "missing"


def test_garbled_value_is_marked(runs, setup):
    figure = figures_of(runs, setup)["drift_margin", "tt", 0.30e-15]
    assert figure.value is None and figure.problem == "garbled value 'abc'"


@pytest.mark.parametrize("text", ["nan", "", "inf"])
def test_value_that_is_not_a_finite_number_is_marked(runs, setup, text):
    path = values_file(runs, "osc-tt-0.15")
    path.write_text(path.read_text().replace(",4.8,", f",{text},"))
    figure = figures_of(runs, setup)["band_overlap", "tt", 0.15e-15]
    assert figure.value is None and figure.problem.startswith("garbled")


def test_failed_run_marks_every_figure(runs, setup):
    figures = figures_of(runs, setup)
    for name in ("bandwidth", "spur_stretch"):
        assert figures[name, "ss", 0.30e-15] == wires.Figure("loop-ss-0.30", problem="run failed")


def test_run_not_run_or_unfinished(runs, setup):
    shutil.rmtree(runs / "osc-tt-0.15")
    record = json.loads((runs / "osc-ss-0.15" / wires.RECORD).read_text())
    (runs / "osc-ss-0.15" / wires.RECORD).write_text(json.dumps(dict(record, returncode=None)))
    figures = figures_of(runs, setup)
    assert figures["band_overlap", "tt", 0.15e-15].problem == "not run"
    assert figures["band_overlap", "ss", 0.15e-15].problem == "run did not finish"


def test_unreadable_values_file(runs, setup):
    values_file(runs, "osc-tt-0.15").write_text("garbage;here\n1;2\n")
    values_file(runs, "osc-tt-0.30").unlink()
    figures = figures_of(runs, setup)
    assert figures["range_low", "tt", 0.15e-15].problem == "unreadable values.csv"
    assert figures["range_low", "tt", 0.30e-15].problem == "no values.csv"


def test_missing_record_is_not_a_figure(runs, setup):
    (runs / "osc-tt-0.15" / wires.RECORD).unlink()
    figure = figures_of(runs, setup)["range_low", "tt", 0.15e-15]
    assert figure.value is None and figure.problem == "no run record"


# The table

def test_known_table(runs, setup):
    text, bad = wires.render(runs, setup, "build/wires")
    assert text == (CASES / "wires_table.md").read_text()
    assert bad


def test_table_lines(runs, setup):
    text, _ = wires.render(runs, setup, "build/wires")
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `make wires` (bench/wires.py) on revision 1a2b3c4.")
    assert "| bandwidth | tt | 8 to 16 MHz | 12.5 (loop-tt-0.15) | 3.5 | 15 (loop-tt-0.30) | 1 | -2.5 |" in lines
    assert "| spur_stretch (stretch) | tt | at most -35 dBc | -45 (loop-tt-0.15) | 10 | -44 (loop-tt-0.30) | 9 | -1 |" in lines
    assert "| drift_margin | ss | at least 0 % | 0.9 (osc-ss-0.15) | 0.9 | missing (osc-ss-0.30) |  | unknown |" in lines
    assert any(line.startswith("| flow_setup | tt |") and "the flow is not built yet" in line for line in lines)
    assert any(line.startswith("| logic_bench | tt |") and "wire loads" in line for line in lines)


def test_dirty_tree_is_named(runs, setup):
    path = runs / "osc-tt-0.15" / wires.RECORD
    path.write_text(json.dumps(dict(json.loads(path.read_text()), dirty=True)))
    first = wires.render(runs, setup)[0].splitlines()[0]
    assert "revision 1a2b3c4 and 1a2b3c4 with local changes" in first


def test_from_writes_the_table_and_fails(runs, tmp_path):
    out = tmp_path / "margins.md"
    assert wires.main(["--config", CONFIG, "--from", str(runs), "--out", str(out)]) == 1
    assert "run failed (loop-ss-0.30)" in out.read_text()


def test_from_passes_when_every_figure_is_there(runs, tmp_path):
    for name in ("osc-tt-0.30", "osc-ss-0.30"):
        path = values_file(runs, name)
        corner = name.split("-")[1]
        text = path.read_text().replace(",abc,", ",1.1,")
        path.write_text(text + f"drift_margin,{corner} cwire=3e-16,0.8,%,schematic\n")
    shutil.rmtree(runs / "loop-ss-0.30")
    shutil.copytree(runs / "loop-ss-0.15", runs / "loop-ss-0.30")
    (runs / "osc-ss-0.30" / wires.SIM_LOG).unlink()
    for path in (values_file(runs, "loop-ss-0.30"), runs / "loop-ss-0.30" / wires.RECORD):
        path.write_text(path.read_text().replace("1.5e-16", "3e-16"))
    out = tmp_path / "margins.md"
    assert wires.main(["--config", CONFIG, "--from", str(runs), "--out", str(out)]) == 0
    text = out.read_text()
    assert "| drift_margin | tt | at least 0 % | 1.2 (osc-tt-0.15) | 1.2 | 0.8 (osc-tt-0.30) | 0.8 | -0.4 |" in text
    assert not any(word in text for word in ("missing", "garbled", "failed", "unknown"))


# Running, with a stand-in for signoff

FAKE_SIGNOFF = """#!/usr/bin/env python3
import sys
from pathlib import Path

_, _, config, bench, _, corner, _, at, _, cores = sys.argv
load = float(at.split("=")[1])
if not Path("signoff/dahtex.toml").is_file() or cores != "1":
    sys.exit(3)
if bench == "loop" and corner == "ss" and load > 2e-16:
    print("SIGNOFF ERROR: made-up failure")
    sys.exit(2)
rows = {"osc": {"band_overlap": 4.8, "range_low": 3.6, "drift_margin": 1.0},
        "loop": {"bandwidth": 12.0, "lock_typical": 40, "spur_stretch": -45}}[bench]
spec = Path("build/signoff/dahtex.sim." + bench + "/spec")
spec.mkdir(parents=True)
lines = ["row,where,value,unit,netlist"]
lines += [f"{name},{corner} cwire={load:g},{value - 1e15 * load},x,schematic" for name, value in rows.items()]
(spec / "values.csv").write_text("\\n".join(lines) + "\\n")
print("row band_overlap, met")
"""


def test_runs_in_copies_and_writes_the_table(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin")
    folder, out = tmp_path / "wires", tmp_path / "margins.md"

    assert wires.main(["--config", CONFIG, "--folder", str(folder), "--out", str(out), "--jobs", "3"]) == 1

    record = json.loads((folder / "osc-tt-0.30" / wires.RECORD).read_text())
    assert record["returncode"] == 0 and record["command"][-5:] == ["tt", "--at", "cwire=3e-16", "-j", "1"]
    assert (folder / "osc-tt-0.30" / "bench" / "osc.py").is_file()
    text = out.read_text()
    assert "| band_overlap | tt | at least 3 % | 4.65 (osc-tt-0.15) | 1.65 | 4.5 (osc-tt-0.30) | 1.5 | -0.15 |" in text
    assert "run failed (loop-ss-0.30)" in text
    assert "- loop-ss-0.30: SIGNOFF ERROR: made-up failure" in text


@pytest.mark.parametrize("text", ["", "[1, 2]", "{not json"])
def test_garbled_record_is_not_a_run(runs, setup, text):
    (runs / "osc-tt-0.15" / wires.RECORD).write_text(text)
    assert figures_of(runs, setup)["range_low", "tt", 0.15e-15].problem == "no run record"
