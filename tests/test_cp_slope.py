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
    assert lines[1] == ".param offset=20e-12 vdiff=0 code=32"


def test_defaults_average_four_cycles_at_1_ps():
    assert ".param settled=2 cycles=4 step=1p reltol=1e-3" in DECK.read_text().split("\n")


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


MARGINS = {f"{side}_{pair}_{edge}_margin_ps" for side in ("up", "dn") for pair in ("source", "sink")
           for edge in ("rise", "fall")}


def test_only_the_charge_overlap_and_margins(tmp_path):
    assert set(run_case("cp_slope_up_first.sp", tmp_path)) == {"charge_fc", "overlap_ps"} | MARGINS


def test_aligned_edges_break_before_they_make(tmp_path):
    # 5 ps edges crossing at mid-rail pass the 0.2 and 0.5 V levels 2.14 ps apart
    found = run_case("cp_slope_up_first.sp", tmp_path)
    for name in MARGINS:
        assert found[name] == pytest.approx(-2.143, abs=0.05), name


def test_margins_of_skewed_complements(tmp_path):
    # UPB 3 ps early helps UP's source pair on the rise and its sink pair on the fall;
    # DNB 3 ps late does the opposite
    found = run_case("cp_slope_skewed.sp", tmp_path)
    expected = {"up_source_rise": 0.857, "up_sink_rise": -5.143, "up_source_fall": -5.143, "up_sink_fall": 0.857,
                "dn_source_rise": -5.143, "dn_sink_rise": 0.857, "dn_source_fall": 0.857, "dn_sink_fall": -5.143}
    for name, value in expected.items():
        assert found[f"{name}_margin_ps"] == pytest.approx(value, abs=0.05), name


def test_missing_complement_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_case("cp_slope_no_upb.sp", tmp_path)


def test_missing_sense_source_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_case("cp_slope_no_sense.sp", tmp_path)


def test_missing_dn_pulse_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_case("cp_slope_no_dn.sp", tmp_path)


# slope at lock

from bench import blocks  # noqa: E402


def test_lock_line_of_a_known_pump():
    # 70 uA through a charge of -0.2 fC at zero: the zero is 2.857 ps late.
    slope, zero = blocks.lock_line({-2e-12: -0.2e-15 - 140e-18, 2e-12: -0.2e-15 + 140e-18})
    assert slope == pytest.approx(70e-6, rel=1e-9)
    assert zero == pytest.approx(0.2e-15 / 70e-6, rel=1e-9)


def test_lock_line_zero_follows_the_charge_sign():
    _, early = blocks.lock_line({-2e-12: -0.1e-15, 2e-12: 0.2e-15})
    _, late = blocks.lock_line({-2e-12: -0.2e-15, 2e-12: 0.1e-15})
    assert early == pytest.approx(-2e-12 / 3, rel=1e-9)
    assert late == pytest.approx(2e-12 / 3, rel=1e-9)


def test_lock_line_takes_the_offsets_in_either_order():
    assert blocks.lock_line({2e-12: 0.3e-15, -2e-12: -0.1e-15}) == blocks.lock_line({-2e-12: -0.1e-15, 2e-12: 0.3e-15})


def test_lock_line_of_the_wrong_sign_fails():
    with pytest.raises(spice.SimulationError):
        blocks.lock_line({-2e-12: 0.14e-15, 2e-12: -0.14e-15})


@pytest.mark.parametrize("charges", [
    {-2e-12: -0.1e-15},
    {-2e-12: -0.1e-15, 2e-12: 0.1e-15, 5e-12: 0.3e-15},
    {1e-12: -0.1e-15, 2e-12: 0.1e-15},
    {-2e-12: float("nan"), 2e-12: 0.1e-15},
])
def test_lock_line_rejects(charges):
    with pytest.raises((ValueError, spice.SimulationError)):
        blocks.lock_line(charges)


def fake_runs(monkeypatch, charge_of):
    def run(text, folder, name, minutes):
        offset = float(re.search(r"(?m)^\.param offset=(\S+) ", text).group(1))
        step = float(re.search(r"(?m)^\.param settled=\S+ cycles=\S+ step=(\S+)", text).group(1))
        margins = "".join(f"{name} = -2\n" for name in blocks.MARGINS)
        return f"No. of Data Rows : 100\ncharge_fc = {charge_of(offset, step) * 1e15:.9g}\noverlap_ps = 20\n{margins}"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(blocks, "pump_current", lambda corner, code, vdiff, folder: 55e-6)


def test_charge_slope_gives_the_chord_and_the_lock_slope(monkeypatch, tmp_path):
    # a pump 1.25 times steeper within 5 ps of zero, as the kink at lock makes it
    def charge(offset, step):
        inner = max(-5e-12, min(5e-12, offset))
        return 56e-6 * offset + 14e-6 * inner + 0.01e-15

    fake_runs(monkeypatch, charge)
    result = blocks.charge_slope("tt", 12, 0.0, tmp_path)
    assert result["lock_slope_amps"] == pytest.approx(70e-6, rel=1e-6)
    assert result["zero_offset_s"] == pytest.approx(-0.01e-15 / 70e-6, rel=1e-5)
    assert 56e-6 < result["slope_amps"] < 60e-6


def test_lock_runs_step_at_1_ps(monkeypatch, tmp_path):
    steps = {}

    def charge(offset, step):
        steps[offset] = step
        return 60e-6 * offset

    fake_runs(monkeypatch, charge)
    blocks.charge_slope("tt", 12, 0.0, tmp_path)
    assert steps[-2e-12] == steps[2e-12] == pytest.approx(1e-12)
    assert steps[-20e-12] == pytest.approx(2e-12)


def test_a_missing_lock_charge_fails(monkeypatch, tmp_path):
    def run(text, folder, name, minutes):
        offset = float(re.search(r"(?m)^\.param offset=(\S+) ", text).group(1))
        charge = "" if abs(offset) < 5e-12 else f"charge_fc = {60e-6 * offset * 1e15:.9g}\n"
        margins = "".join(f"{name} = -2\n" for name in blocks.MARGINS)
        return f"No. of Data Rows : 100\n{charge}overlap_ps = 20\n{margins}"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(blocks, "pump_current", lambda corner, code, vdiff, folder: 55e-6)
    with pytest.raises(spice.SimulationError, match="charge_fc"):
        blocks.charge_slope("tt", 12, 0.0, tmp_path)
