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


def test_parse_reads_bits_and_needs_the_end_line():
    text = "unknown BAND[3] in ref-running, after release\nunknown BAND[3] in ref-running, at the end\n" \
           "done ref-running, 12 checks\n"
    assert reset.parse(text, "ref-running") == {("BAND", 3): ["after release", "at the end"]}
    with pytest.raises(reset.ResetTestError):
        reset.parse("unknown BAND[3] in ref-running, after release\n", "ref-running")
    with pytest.raises(reset.ResetTestError):
        reset.parse("done ref-still-low, 12 checks\n", "ref-running")
    with pytest.raises(reset.ResetTestError):
        reset.parse("done ref-running, 0 checks\n", "ref-running")
