import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice  # noqa: E402


def test_values_reads_measures_and_prints():
    log = ("tpd                 =  1.339002e-11 targ=  1.183900e-10 trig=  1.050000e-10\n"
           "freq_b3 = 6.25\n"
           "Stack = 0 bytes.\n"
           "freq_b3 = 6.5\n")
    found = spice.values(log)
    assert found["tpd"] == pytest.approx(1.339002e-11)
    assert found["freq_b3"] == 6.5
    assert "stack" not in found


def test_values_skips_text():
    assert spice.values("Circuit: * dahtex\nNote: No compatibility mode selected!\n") == {}


@pytest.mark.parametrize("line", [
    "Error: no such vector v(ref)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.75884e-09, timestep = 3.75e-24: trouble with node \"x.enb\"",
    "run simulation(s) aborted",
    "Undefined parameter [cwire]",
    "Too few parameters for subcircuit type \"dahtex_ring\" (instance: xxring)",
])
def test_failure_lines_are_caught(line):
    assert spice.FAILURES.search("Circuit: * deck\n" + line + "\n")


def test_recovered_warning_is_not_a_failure():
    assert not spice.FAILURES.search("Warning: singular matrix:  check node pf\nNote: Dynamic gmin stepping completed\n")


def test_corners_are_the_locked_three():
    table = spice.corners()
    assert sorted(table) == ["ff", "ss", "tt"]
    assert table["ss"]["vdd"] < table["tt"]["vdd"] < table["ff"]["vdd"]


def test_header_by_hand_carries_corner_parameters(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.header("ss")
    assert "7nm_SS.pm" in text and ".temp 125" in text and "rscale=1.2" in text


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        spice.header("nokit")


def test_pool_is_one_run_under_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/somewhere")
    assert spice.pool_size(4) == 1


def test_pool_by_hand_keeps_to_the_cores(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 2)
    assert spice.pool_size(4) == 2
    assert spice.pool_size(1) == 1
    assert spice.pool_size(0) == 1


def test_cpu_minutes_counts_a_waited_child():
    import subprocess

    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = (spice.cpu_minutes() - before) * 60
    assert 0.55 <= spent <= 1.1
