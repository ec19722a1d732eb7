import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "bench" / "reset" / "run.py"

spec = importlib.util.spec_from_file_location("reset_run", SCRIPT)
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)


def run_script(tmp_path, *sources, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    command = [sys.executable, str(SCRIPT), "--build", str(tmp_path)]
    if sources:
        command += ["--sources"] + [str(CASES / source) for source in sources]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=300)


def figures(output):
    return [line for line in output.splitlines() if " = " in line]


def test_undriven_and_unreset_outputs_are_counted(tmp_path):
    result = run_script(tmp_path, "reset_undriven.sv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["unknown_outputs = 3"]
    assert "unknown output IRQ[0]" in result.stdout
    assert "unknown output STEP[1]" in result.stdout


def test_tied_outputs_give_zero(tmp_path):
    result = run_script(tmp_path, "reset_tied.sv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["unknown_outputs = 0"]


def test_garbled_source_fails_without_a_figure(tmp_path):
    result = run_script(tmp_path, "reset_garbled.sv")
    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert "build failed" in result.stderr


def test_run_that_stops_early_fails(tmp_path):
    result = run_script(tmp_path, "reset_early_finish.sv")
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_missing_icarus_fails(tmp_path):
    result = run_script(tmp_path, "reset_tied.sv", path=str(tmp_path))
    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert "iverilog is not on PATH" in result.stderr


def test_outputs_reset_only_by_ref_are_unknown_with_ref_still(tmp_path):
    result = run_script(tmp_path, "reset_ref_clocked.sv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["unknown_outputs = 4"]
    assert "unknown output PSEL_DIV[0]: ref-still-low during reset, ref-still-high during reset" in result.stdout
    assert "ref-running during reset" not in result.stdout
    assert "ref-running: 0 REF edges" not in result.stdout
    assert "ref-still-low: 0 REF edges" in result.stdout


def test_a_line_on_stderr_fails(tmp_path):
    result = run_script(tmp_path, "reset_stderr.sv")
    assert result.returncode != 0
    assert figures(result.stdout) == []
    assert "a stand-in's message" in result.stderr


def test_parse_reads_bits_edges_and_needs_the_end_line():
    text = "unknown BAND[3] in ref-running, after release\nunknown BAND[3] in ref-running, at the end\n" \
           "ref edges ref-running, 291\ndone ref-running, 12 checks\n"
    assert reset.parse(text, "ref-running") == ({("BAND", 3): ["after release", "at the end"]}, 291)
    assert reset.parse("ref edges ref-still-low, 0\ndone ref-still-low, 12 checks\n", "ref-still-low") == ({}, 0)
    with pytest.raises(reset.ResetTestError):
        reset.parse("unknown BAND[3] in ref-running, after release\n", "ref-running")
    with pytest.raises(reset.ResetTestError):
        reset.parse("ref edges ref-running, 12\ndone ref-still-low, 12 checks\n", "ref-running")
    with pytest.raises(reset.ResetTestError):
        reset.parse("ref edges ref-running, 12\ndone ref-running, 0 checks\n", "ref-running")
    with pytest.raises(reset.ResetTestError):
        reset.parse("done ref-running, 12 checks\n", "ref-running")
    with pytest.raises(reset.ResetTestError):
        reset.parse("ref edges ref-still-low, 0\ndone ref-running, 12 checks\n", "ref-running")


def test_ref_edges_must_match_the_scenario(tmp_path, monkeypatch):
    # REF still where it should run, and running where it should be still
    for scenarios in ({"ref-still-low": (1, True)}, {"ref-running": (0, False)}):
        monkeypatch.setattr(reset, "SCENARIOS", scenarios)
        with pytest.raises(reset.ResetTestError, match="REF made"):
            reset.unknown_outputs([CASES / "reset_tied.sv"], tmp_path, report=lambda line: None)
