import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import loop, model  # noqa: E402

VDD = 0.7


def square(time_axis, edges, high_time):
    """A full-swing clock with 5 ps linear edges rising at the given times."""
    wave = np.zeros_like(time_axis)
    for edge in edges:
        rise = np.clip((time_axis - edge) / 5e-12 + 0.5, 0, 1)
        fall = np.clip((time_axis - edge - high_time) / 5e-12 + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def synthetic_run(divided_offsets, modulation=0.0, current=-1e-3):
    """REF, DIV and CLKOUT of a loop whose DIV lags REF by the given offsets, cycle by cycle."""
    cycles = len(divided_offsets)
    time_axis = np.arange(0, (cycles + 1) * loop.PERIOD, 1.25e-12)
    reference = 1e-9 + np.arange(cycles) * loop.PERIOD
    divided = reference + np.asarray(divided_offsets)
    output_period = loop.PERIOD / loop.DIVIDE
    count = int((cycles + 1) * loop.DIVIDE)
    ideal = np.arange(count) * output_period + 0.3e-9
    output = ideal + modulation / (2 * math.pi / output_period) * np.sin(2 * math.pi * loop.REFERENCE_HZ * ideal)
    return {"time": time_axis, "ref": square(time_axis, reference, 2e-9), "div": square(time_axis, divided, 0.6e-9),
            "clkout": square(time_axis, output[output < time_axis[-1] - 0.1e-9], output_period / 2),
            "vcp": np.zeros_like(time_axis), "vcn": np.zeros_like(time_axis), "current": np.full_like(time_axis, current)}


def held_steps(high, low, middle=6.25e9):
    return {0: (middle, 0.0), 1: (high, 0.1), 2: (low, -0.1)}


# code 16 at 262 counts
TRIM = 16 * 262


def test_held_code_follows_the_logic():
    # 2.0 GHz/V over 0.2 V at N = 25: 262 counts
    difference, code = loop.held_code(held_steps(6.45e9, 6.05e9), 25, TRIM)
    assert difference == 263
    assert code == 16


def test_held_code_scales_inversely_with_the_difference():
    difference, code = loop.held_code(held_steps(6.40e9, 6.10e9), 25, TRIM)
    assert difference == 197
    assert code == 21
    difference, code = loop.held_code(held_steps(6.55e9, 5.95e9), 25, TRIM)
    assert difference == 393
    assert code == 11


def test_held_code_needs_the_upper_step_faster():
    with pytest.raises(loop.spice.SimulationError, match="CAL_FAIL"):
        loop.held_code(held_steps(6.05e9, 6.45e9), 25, TRIM)


def test_held_code_refuses_a_difference_beyond_the_codes():
    # 65 counts ask for code 64 before the clamp, and 67 give 63
    with pytest.raises(loop.spice.SimulationError, match="CAL_FAIL"):
        loop.held_code(held_steps(6.30e9, 6.20e9), 25, TRIM)
    assert loop.held_code(held_steps(6.30e9, 6.198e9), 25, TRIM) == (67, 63)


def test_lock_control_is_where_the_line_meets_the_target():
    assert model.lock_control(6.0e9, 4.0e9, 6.25e9) == pytest.approx(0.0625)
    assert model.lock_control(6.5e9, 4.0e9, 6.25e9) == pytest.approx(-0.0625)


def test_lock_control_stays_inside_the_measured_control():
    assert model.lock_control(5.0e9, 2.0e9, 6.25e9) == pytest.approx(model.LOCK_REACH)
    assert model.lock_control(7.5e9, 2.0e9, 6.25e9) == pytest.approx(-model.LOCK_REACH)
    assert model.LOCK_REACH + model.LOCK_SPAN / 2 == pytest.approx(0.25)


def test_lock_control_needs_a_rising_line():
    for centre, gain in ((6.0e9, 0.0), (6.0e9, -4.0e9), (float("nan"), 4.0e9), (6.0e9, float("inf"))):
        with pytest.raises(ValueError):
            model.lock_control(centre, gain, 6.25e9)


def test_worst_bandwidth_is_the_one_nearest_a_limit():
    assert model.worst_bandwidth([11e6, 15e6, 9.5e6], 8e6, 16e6) == 15e6
    assert model.worst_bandwidth([9.5e6, 15e6, 11e6], 8e6, 16e6) == 15e6
    assert model.worst_bandwidth([12e6, 8.5e6], 8e6, 16e6) == 8.5e6
    assert model.worst_bandwidth([8.5e6, 12e6], 8e6, 16e6) == 8.5e6


def test_worst_bandwidth_outside_the_limits():
    assert model.worst_bandwidth([17e6, 12e6, 7.5e6], 8e6, 16e6) == 17e6
    assert model.worst_bandwidth([7.0e6, 12e6, 16.5e6], 8e6, 16e6) == 7.0e6


def test_ring_model_runs_at_the_held_frequency():
    ring = loop.ring_model(6.3e9, 0.05, 2.0e9)
    assert ring.frequency(0, 0.05) == pytest.approx(6.3e9)
    assert ring.frequency(63, 0.0) == pytest.approx(6.2e9)
    assert ring.frequency(21, -0.05) == pytest.approx(6.2e9 - 0.1e9)


def test_held_cycles_from_settling_trace():
    offsets = [200e-12 * 0.8 ** cycle for cycle in range(40)]
    figures, errors = loop.loop_figures(synthetic_run(offsets), VDD)
    settled = sum(1 for offset in offsets if abs(offset) <= 10e-12)
    assert figures["held_cycles"] == settled
    assert errors[0] == pytest.approx(200e-12, abs=0.5e-12)


def test_leading_divider_reads_negative():
    offsets = [-30e-12] * 5 + [-3e-12] * 25
    figures, errors = loop.loop_figures(synthetic_run(offsets), VDD)
    assert figures["held_cycles"] == 25
    assert errors[0] == pytest.approx(-30e-12, abs=0.5e-12)


def test_power_and_spur_over_held_window():
    beta = 0.02
    figures, _ = loop.loop_figures(synthetic_run([2e-12] * 30, modulation=beta, current=-2e-3), VDD)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.5)
    assert figures["frequency_ghz"] == pytest.approx(6.25, rel=1e-4)


def test_unlocked_run_has_no_spur_window():
    offsets = [300e-12 - 5e-12 * cycle for cycle in range(30)]
    figures, _ = loop.loop_figures(synthetic_run(offsets), VDD)
    assert figures["held_cycles"] == 0
    assert "spur_dbc" not in figures and "power_mw" not in figures


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.read_loop(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(ref)\n0 0 0 0 0 0 0\n1e-12 x 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        loop.read_loop(tmp_path)


def test_cycle_slip_at_start_is_skipped():
    offsets = [5e-12, 2.2e-9] + [5e-12] * 28
    figures, errors = loop.loop_figures(synthetic_run(offsets), VDD)
    assert 1 <= figures["slipped_cycles"] <= 2
    assert figures["held_cycles"] == 28
    assert errors[-1] == pytest.approx(5e-12, abs=0.5e-12)


def test_never_paired_fails():
    with pytest.raises(ValueError):
        loop.paired_from(np.array([1e-9, 5e-9, 9e-9]), np.array([100e-9]))


def fake_runs(monkeypatch, tmp_path, logs):
    """spice.run replaced by one that writes each given log in turn, and fails on all but 'ok'."""
    decks = []

    def run(deck, folder, name, minutes=30):
        decks.append(deck)
        log = logs[len(decks) - 1]
        (Path(folder) / f"{name}.log").write_text(log)
        if log != "ok":
            raise loop.spice.SimulationError(log)
        return log

    monkeypatch.setattr(loop.spice, "run", run)
    return decks


def test_failed_operating_point_is_retried(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["Error: Transient op failed, timestep too small", "ok"])
    assert loop.simulate(f"* deck\n{loop.spice.SOLVER_OPTIONS}\n.end\n", tmp_path, 1) == "ok"
    assert "noopiter" not in decks[0] and "noopiter" in decks[1]
    assert "xbias.enb" not in decks[0] + decks[1]


def test_operating_point_methods_are_tried_in_turn(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, tmp_path, [failed] * 3 + ["ok"])
    assert loop.simulate(f"* deck\n{loop.spice.SOLVER_OPTIONS}\n.end\n", tmp_path, 1) == "ok"
    held = [".ic v(xpll.xbias.enb)=0" in deck for deck in decks]
    first_iteration = ["noopiter" not in deck for deck in decks]
    assert held == [False, False, True, True] and first_iteration == [True, False, False, True]


def test_stopped_transient_is_retried_with_damped_trap_then_gear(monkeypatch, tmp_path):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 7.48e-09, timestep = 2.5e-24"
    decks = fake_runs(monkeypatch, tmp_path, [stopped, "ok"])
    assert loop.simulate(f"* deck\n{loop.spice.SOLVER_OPTIONS}\n.end\n", tmp_path, 1) == "ok"
    assert "xmu" not in decks[0] and "method=trap xmu=0.49" in decks[1]
    decks = fake_runs(monkeypatch, tmp_path, [stopped, stopped, "ok"])
    assert loop.simulate(f"* deck\n{loop.spice.SOLVER_OPTIONS}\n.end\n", tmp_path, 1) == "ok"
    assert "method=gear" in decks[2] and "method=trap" not in decks[2] and "xmu" not in decks[2]
    decks = fake_runs(monkeypatch, tmp_path, [stopped] * 4)
    with pytest.raises(loop.spice.SimulationError):
        loop.simulate(f"* deck\n{loop.spice.SOLVER_OPTIONS}\n.end\n", tmp_path, 1)
    assert len(decks) == 3


def test_stopped_transient_keeps_its_operating_point_method(monkeypatch, tmp_path):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 7.48e-09, timestep = 2.5e-24"
    decks = fake_runs(monkeypatch, tmp_path, ["Error: Transient op failed", stopped, "ok"])
    assert loop.simulate(f"* deck\n{loop.spice.SOLVER_OPTIONS}\n.end\n", tmp_path, 1) == "ok"
    assert "noopiter" in decks[1] and "noopiter" in decks[2] and "xmu=0.49" in decks[2]


def test_timed_out_retry_is_not_taken_for_the_stop_before(monkeypatch, tmp_path):
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 7.48e-09, timestep = 2.5e-24"
    decks = []

    def run(deck, folder, name, minutes=30):
        decks.append(deck)
        if len(decks) == 1:
            (Path(folder) / f"{name}.log").write_text(stopped)
        raise loop.spice.SimulationError("ngspice ran past 1 minutes")

    monkeypatch.setattr(loop.spice, "run", run)
    with pytest.raises(loop.spice.SimulationError):
        loop.simulate(f"* deck\n{loop.spice.SOLVER_OPTIONS}\n.end\n", tmp_path, 1)
    assert len(decks) == 2


def test_deck_without_the_solver_options_fails(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["ok"])
    with pytest.raises(ValueError):
        loop.simulate("* deck\n.options method=gear\n.end\n", tmp_path, 1)
    assert decks == []


SETTLING = {"code": 12, "vdiff": 0.0014, "centre": 6.246e9, "gain": 2.83e9, "lead": 200e-12, "cycles": 80}
TRANSISTOR = {"band": 16, "code": 12, "vdiff": 0.007, "hold": 0, "step": 0, "refon": 1, "divedge": 3.66e-9,
              "lead": 10e-12, "drive": 8e-12, "stop": 41.6e-9}


def test_loop_deck_step_by_corner():
    for corner, step in (("tt", "2.500000000e-12"), ("ss", "2.500000000e-12"), ("ff", "2.000000000e-12")):
        for path, values in ((loop.TRANSISTOR_DECK, TRANSISTOR), (loop.SETTLING_DECK, SETTLING)):
            deck = loop.loop_deck(path, corner, values)
            assert f"tstep={step}" in deck
            assert loop.spice.SOLVER_OPTIONS in deck and loop.INTEGRATION_RETRIES[0] in deck


def test_loop_deck_sets_each_parameter():
    deck = loop.loop_deck(loop.TRANSISTOR_DECK, "tt", TRANSISTOR)
    assert ".param band=16 code=12 vdiff=7.000000000e-03\n" in deck
    assert "divedge=3.660000000e-09 lead=1.000000000e-11 drive=8.000000000e-12 refon=1\n" in deck
    assert f'.include "{loop.spice.ROOT}/ip/dahtex_pll.sp"' in deck and loop.TOP_LEVEL not in deck
    deck = loop.loop_deck(loop.SETTLING_DECK, "ss", SETTLING)
    assert ".param code=12 vdiff=1.400000000e-03\n" in deck and "cycles=80\n" in deck


def test_parameter_not_in_the_deck_fails():
    with pytest.raises(ValueError, match="swallow"):
        loop.with_parameters(".param band=1 code=2\n", {"swallow": 1})


def test_parameter_defined_twice_fails():
    with pytest.raises(ValueError, match="2 times"):
        loop.with_parameters(".param band=1\n.param code=2 band=3\n", {"band": 4})


def test_parameter_is_not_matched_inside_another_name():
    assert loop.with_parameters(".param subband=1 band=2\n", {"band": 5}) == ".param subband=1 band=5\n"


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        loop.loop_deck(tmp_path / "loop_transistor.sp", "tt", {})


def test_transistor_deck_without_its_top_level_fails(monkeypatch, tmp_path):
    path = tmp_path / "loop_transistor.sp"
    text = loop.TRANSISTOR_DECK.read_text().replace(loop.TOP_LEVEL + "\n", "")
    path.write_text(text)
    monkeypatch.setattr(loop, "TRANSISTOR_DECK", path)
    with pytest.raises(ValueError, match="top level"):
        loop.loop_deck(path, "tt", TRANSISTOR)


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 1.00435e-09, timestep = 1.25e-23"


def test_settling_run_steps_at_20_ps(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["ok"])
    assert loop.settle("ff", SETTLING, tmp_path) == 20e-12
    assert "tstep=2.000000000e-11" in decks[0] and loop.SETTLING_OPTIONS in decks[0]


def test_stopped_settling_run_falls_back_to_the_corner_step(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [STOPPED, "ok"])
    assert loop.settle("ff", SETTLING, tmp_path) == 2e-12
    assert "tstep=2.000000000e-12" in decks[1] and loop.SETTLING_OPTIONS not in decks[1]
    assert "method=gear" not in decks[1] and "xmu" not in decks[1]


def test_settling_run_retries_integration_only_at_the_corner_step(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [STOPPED] * 4 + ["ok"])
    with pytest.raises(loop.spice.SimulationError):
        loop.settle("tt", SETTLING, tmp_path)
    assert len(decks) == 4
    assert "tstep=2.000000000e-11" in decks[0] and "xmu" not in decks[0]
    assert all("tstep=2.500000000e-12" in deck and loop.SETTLING_OPTIONS not in deck for deck in decks[1:])
    assert "xmu=0.49" in decks[2] and "method=gear" in decks[3]


def test_settling_run_keeps_its_operating_point_retries(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["Error: Transient op failed", "ok"])
    assert loop.settle("tt", SETTLING, tmp_path) == 20e-12
    assert "noopiter" in decks[1] and loop.SETTLING_OPTIONS in decks[1]


def test_settling_run_failing_otherwise_is_not_run_again(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["Error: no such vector xpll.vcp"])
    with pytest.raises(loop.spice.SimulationError):
        loop.settle("tt", SETTLING, tmp_path)
    assert len(decks) == 1


def test_settling_deck_without_its_options_fails(monkeypatch, tmp_path):
    path = tmp_path / "loop_settling.sp"
    path.write_text(loop.SETTLING_DECK.read_text().replace(loop.SETTLING_OPTIONS, ""))
    monkeypatch.setattr(loop, "SETTLING_DECK", path)
    decks = fake_runs(monkeypatch, tmp_path, ["ok"])
    with pytest.raises(ValueError, match="larger step"):
        loop.settle("tt", SETTLING, tmp_path)
    assert decks == []


def locked_edges(divided_offset=5e-12, cycles=10, per_period=25, divided_period=None):
    """REF, DIV and CLKOUT edges of a run in lock: DIV behind REF by divided_offset, CLKOUT per_period to a DIV period."""
    reference = 4e-9 + np.arange(cycles) * loop.PERIOD
    divided = reference[0] + divided_offset + np.arange(cycles) * (divided_period or loop.PERIOD)
    output_period = (divided_period or loop.PERIOD) / per_period
    output = np.arange(0.3e-9, divided[-1] + 2 * output_period, output_period)
    return reference, divided, output


def test_count_in_lock():
    ok, figures = loop.count_check(*locked_edges())
    assert ok
    assert figures["clkout_per_div_min"] == figures["clkout_per_div_max"] == 25
    assert figures["div_periods"] == 9 and figures["unpaired_ref_edges"] == 0
    assert figures["div_period_error_pct"] == pytest.approx(0, abs=1e-9)


def test_count_of_24_or_26_fails():
    for wrong in (24, 26):
        reference, divided, _ = locked_edges()
        output = np.arange(0.3e-9, divided[-1] + 1e-9, loop.PERIOD / wrong)
        ok, figures = loop.count_check(reference, divided, output)
        assert not ok
        assert figures["clkout_per_div_min"] == figures["clkout_per_div_max"] == wrong


def test_one_missing_output_edge_fails():
    reference, divided, output = locked_edges()
    output = np.delete(output, np.searchsorted(output, divided[4]) + 3)
    ok, figures = loop.count_check(reference, divided, output)
    assert not ok
    assert figures["clkout_per_div_min"] == 24 and figures["clkout_per_div_max"] == 25


def test_div_period_off_reference_fails():
    ok, figures = loop.count_check(*locked_edges(divided_period=1.01 * loop.PERIOD))
    assert not ok
    assert figures["div_period_error_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["clkout_per_div_min"] == 25


def test_div_period_within_tolerance_passes():
    ok, figures = loop.count_check(*locked_edges(divided_period=1.001 * loop.PERIOD))
    assert ok
    assert figures["div_period_error_pct"] == pytest.approx(0.1, rel=1e-3)


def test_count_with_too_few_or_garbled_edges_fails():
    reference, divided, output = locked_edges()
    with pytest.raises(ValueError):
        loop.count_check(reference, divided[:2], output)
    with pytest.raises(ValueError):
        loop.count_check(reference, np.where(np.arange(divided.size) == 3, np.nan, divided), output)
    with pytest.raises(ValueError, match="span"):
        loop.count_check(reference, divided, output[output < divided[-2]])


def control_ramp(reference, start, move):
    """A control that holds at start until the first REF edge, then moves linearly by `move` to the last."""
    time_axis = np.linspace(0, reference[-1] + 1e-9, 20001)
    control = start + move * np.clip((time_axis - reference[0]) / (reference[-1] - reference[0]), 0, 1)
    return time_axis, control


def test_lagging_div_raising_the_control_is_the_right_sign():
    reference = 4e-9 + np.arange(10) * loop.PERIOD
    errors = np.full(10, 10e-12)
    time_axis, control = control_ramp(reference, 0.007, 0.3e-3)
    sign, figures = loop.correction_sign(reference, errors, time_axis, control)
    assert sign == 1
    # sampled half a nanosecond early: 8.875 of the 9 periods' move
    assert figures["control_move_mv"] == pytest.approx(0.3 * 8.875 / 9, rel=1e-3)
    assert figures["mean_error_ps"] == pytest.approx(10)


def test_correction_sign_in_both_directions():
    reference = 4e-9 + np.arange(10) * loop.PERIOD
    rising = control_ramp(reference, 0.0, 0.3e-3)
    falling = control_ramp(reference, 0.0, -0.3e-3)
    assert loop.correction_sign(reference, np.full(10, 10e-12), *falling)[0] == -1
    assert loop.correction_sign(reference, np.full(10, -10e-12), *falling)[0] == 1
    assert loop.correction_sign(reference, np.full(10, -10e-12), *rising)[0] == -1


def test_correction_without_a_sign_fails():
    reference = 4e-9 + np.arange(10) * loop.PERIOD
    with pytest.raises(ValueError, match="too small"):
        loop.correction_sign(reference, np.full(10, 1e-12), *control_ramp(reference, 0.0, 0.3e-3))
    with pytest.raises(ValueError, match="too little"):
        loop.correction_sign(reference, np.full(10, 10e-12), *control_ramp(reference, 0.0, 5e-6))


def test_correction_with_bad_inputs_fails():
    reference = 4e-9 + np.arange(10) * loop.PERIOD
    time_axis, control = control_ramp(reference, 0.0, 0.3e-3)
    with pytest.raises(ValueError):
        loop.correction_sign(reference, np.full(9, 10e-12), time_axis, control)
    with pytest.raises(ValueError):
        loop.correction_sign(reference, np.full(10, 10e-12), time_axis, control[:-1])
    with pytest.raises(ValueError):
        loop.correction_sign(reference, np.full(10, 10e-12), time_axis, np.where(control > 1e-4, np.nan, control))
    with pytest.raises(ValueError, match="outside the record"):
        loop.correction_sign(reference, np.full(10, 10e-12), time_axis[time_axis < reference[-1] - 1e-9],
                             control[time_axis < reference[-1] - 1e-9])


def locked_run(move, per_period=25):
    """Waves of ten REF cycles in lock, DIV behind, the integrated control moving by `move`."""
    waves = synthetic_run([10e-12] * 10)
    reference = 1e-9 + np.arange(10) * loop.PERIOD
    ramp = move * np.clip((waves["time"] - reference[0]) / (reference[-1] - reference[0]), 0, 1)
    waves["zerop"], waves["zeron"] = 0.35 + ramp / 2, 0.35 - ramp / 2
    if per_period != 25:
        edges = np.arange(0.3e-9, waves["time"][-1] - 0.1e-9, loop.PERIOD / per_period)
        waves["clkout"] = square(waves["time"], edges, loop.PERIOD / per_period / 2)
    return waves


def test_locked_figures_of_a_run_in_lock():
    figures = loop.locked_figures(locked_run(0.3e-3), VDD)
    assert figures["count_ok"] == 1 and figures["correction_sign"] == 1
    assert figures["transistor_first_error_ps"] == pytest.approx(10, abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert figures["frequency_ghz"] == pytest.approx(6.25, rel=1e-4)


def test_locked_figures_of_a_wrong_run():
    assert loop.locked_figures(locked_run(-0.3e-3), VDD)["correction_sign"] == -1
    assert loop.locked_figures(locked_run(0.3e-3, per_period=26), VDD)["count_ok"] == 0


def test_bench_fails_on_a_wrong_count_or_sign(monkeypatch, tmp_path, capsys):
    good = {"held_cycles": 30, "count_ok": 1, "correction_sign": 1, "clkout_per_div_min": 25, "clkout_per_div_max": 25,
            "unpaired_ref_edges": 0, "div_period_error_pct": 0.0, "control_move_mv": 0.3, "mean_error_ps": 8.0}
    for changed, message in (({}, None), ({"count_ok": 0, "clkout_per_div_min": 24}, "counts wrong"),
                             ({"correction_sign": -1, "control_move_mv": -0.3}, "wrong way")):
        monkeypatch.setattr(loop, "two_runs", lambda corner, folder, figures=dict(good, **changed): figures)
        monkeypatch.setattr(sys, "argv", ["loop.py", "--corner", "tt", "--out", str(tmp_path)])
        if message is None:
            loop.main()
            assert "count_ok = 1" in capsys.readouterr().out
        else:
            with pytest.raises(SystemExit, match=message):
                loop.main()


def test_reference_driver_delay():
    waves = synthetic_run([10e-12] * 5)
    # the synthetic REF crosses mid-level at its listed edge, 1 ns
    assert loop.reference_delay(waves, VDD, 1e-9 - 8e-12) == pytest.approx(8e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        loop.reference_delay(waves, VDD, 1e-9 + 8e-12)
    with pytest.raises(ValueError):
        loop.reference_delay(waves, VDD, 1e-9 - 150e-12)
    with pytest.raises(ValueError):
        loop.reference_delay(dict(waves, ref=np.zeros_like(waves["ref"])), VDD, 1e-9)


# comparison with the model

CASES = Path(__file__).resolve().parent / "cases"


def settling_case(corner="tt"):
    """A settling run's phase errors and model loop from a run of the loop bench's deck (see made_by)."""
    return loop.json.loads((CASES / f"loop_settling_{corner}.json").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_model_matches_the_settling_run(corner):
    figures, _ = loop.compare(settling_case(corner))
    assert figures["match_error_pct"] < 5
    assert 0.95 < figures["fitted_gain_ratio"] < 1.05
    assert 0.95 < figures["fitted_bw_ratio"] < 1.05


# At ss a model gain 1.25 times the run's gives 19.5%, so the row does not catch it there.
@pytest.mark.parametrize("corner, gain_scale", [
    ("tt", 0.8), ("tt", 1.25), ("ss", 0.8),
    pytest.param("ss", 1.25, marks=pytest.mark.xfail(strict=True, reason="listed miss: 19.5% at ss")),
])
def test_model_gain_a_quarter_off_fails_the_row(corner, gain_scale):
    figures, _ = loop.compare(settling_case(corner), gain_scale, fit=False)
    assert figures["match_error_pct"] > 20


def test_match_grows_with_the_gain_error_either_way():
    record = settling_case()
    errors = [loop.compare(record, scale, fit=False)[0]["match_error_pct"] for scale in (0.7, 0.9, 1.0, 1.1, 1.4)]
    assert errors[0] > errors[1] > errors[2] < errors[3] < errors[4]


def model_as_run(gain_scale, offset=1.5e-12):
    """The case's model at a gain scale standing in for the transistors, with a static offset added."""
    record = dict(settling_case(), static_offset_s=offset)
    record["errors_s"] = list(loop.modelled_errors(record, gain_scale) + offset)
    return record


def test_model_against_its_own_trace_matches_exactly():
    figures, _ = loop.compare(model_as_run(1.0))
    assert figures["match_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["fitted_gain_ratio"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("run_scale, model_scale", [(1.0, 0.8), (1.0, 1.25), (1.25, 1.0), (0.8, 1.0)])
def test_fit_finds_the_run_gain_against_the_model(run_scale, model_scale):
    record = model_as_run(run_scale)
    figures, _ = loop.compare(record, model_scale)
    assert figures["fitted_gain_ratio"] == pytest.approx(run_scale / model_scale, rel=2e-3)
    fitted, _ = loop.linear_figures(record, run_scale)
    modelled, _ = loop.linear_figures(record, model_scale)
    assert figures["fitted_bw_ratio"] == pytest.approx(fitted / modelled, rel=3e-3)
    assert figures["fitted_bw_mhz"] == pytest.approx(fitted / 1e6, rel=3e-3)
    assert (figures["fitted_bw_ratio"] > 1) == (run_scale > model_scale)


def test_offset_not_in_the_model_counts_against_it():
    record = dict(model_as_run(1.0), static_offset_s=0.0)
    assert loop.compare(record, fit=False)[0]["match_error_pct"] > 2


def test_fit_beyond_its_range_fails():
    with pytest.raises(ValueError, match="at an end"):
        loop.compare(model_as_run(6.0))


@pytest.mark.parametrize("change", [
    {"static_offset_s": None},
    {"static_offset_s": float("nan")},
    {"code": "11"},
    {"errors_s": [1e-12, 2e-12]},
    {"errors_s": [200e-12, float("nan")] + [0.0] * 78},
])
def test_garbled_record_fails(change):
    record = dict(settling_case(), **change)
    with pytest.raises(ValueError):
        loop.compare(record)


def test_record_without_its_offset_fails():
    record = settling_case()
    del record["static_offset_s"]
    with pytest.raises(ValueError, match="static_offset_s"):
        loop.compare(record)
