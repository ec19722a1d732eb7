import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "cp_slope.sp"
CASES = ROOT / "tests" / "cases"


def measurement():
    """The deck's own .csparam line and .control block, which the synthetic circuits below feed."""
    text = DECK.read_text()
    found = re.search(r"(?ms)^\.csparam .*?^\.endc\n", text)
    assert found, "bench/cp_slope.sp has no .csparam line before its .control block"
    return found.group(0)


def run_case(name, tmp_path, window=None, first=None):
    circuit = (CASES / name).read_text()
    if window:
        circuit = circuit.replace("settled=2 cycles=4", window)
    if first:
        circuit = circuit.replace(".param first=1n\n", f".param first={first}\n")
    deck = circuit.replace("* measurement\n", measurement())
    log = spice.run(deck, tmp_path, "case", minutes=2)
    return spice.values(log)


def test_first_line_is_the_parameter_line():
    lines = DECK.read_text().split("\n")
    assert lines[0].startswith("*")
    assert lines[1] == ".param offset=20e-12 vdiff=0 code=16"


def test_defaults_average_four_cycles_at_1_ps():
    assert ".param settled=2 cycles=4 step=1p" in DECK.read_text().split("\n")


def test_one_cycle_after_the_first_edge(tmp_path):
    found = run_case("cp_slope_up_first.sp", tmp_path, "settled=1 cycles=1")
    assert found["charge_fc"] == pytest.approx(1.875, rel=0.02)
    assert found["overlap_ps"] == pytest.approx(50, abs=1)


def test_the_first_edge_alone(tmp_path):
    found = run_case("cp_slope_up_first.sp", tmp_path, "settled=0 cycles=1", first="2n")
    assert found["charge_fc"] == pytest.approx(1.875, rel=0.02)
    assert found["overlap_ps"] == pytest.approx(50, abs=1)


def test_window_past_the_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_case("cp_slope_up_first.sp", tmp_path, "settled=2 cycles=6")


def test_up_first(tmp_path):
    # 75 uA for 100 ps into OUTP and for 50 ps out of OUTN's sense, DN rising 50 ps later
    found = run_case("cp_slope_up_first.sp", tmp_path)
    assert found["charge_fc"] == pytest.approx(1.875, rel=0.02)
    assert found["overlap_ps"] == pytest.approx(50, abs=1)


def test_dn_first(tmp_path):
    found = run_case("cp_slope_dn_first.sp", tmp_path)
    assert found["charge_fc"] == pytest.approx(-1.875, rel=0.02)
    assert found["overlap_ps"] == pytest.approx(50, abs=1)


def test_dn_inside_up(tmp_path):
    # DN rises later and falls earlier than UP, so the overlap is DN's width
    found = run_case("cp_slope_dn_inside.sp", tmp_path)
    assert found["overlap_ps"] == pytest.approx(30, abs=1)


def test_only_two_names(tmp_path):
    assert set(run_case("cp_slope_up_first.sp", tmp_path)) == {"charge_fc", "overlap_ps"}


def test_missing_sense_source_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_case("cp_slope_no_sense.sp", tmp_path)


def test_missing_dn_pulse_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_case("cp_slope_no_dn.sp", tmp_path)
