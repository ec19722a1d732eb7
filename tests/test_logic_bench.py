import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import closed_loop as loop  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def write_results(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))


def test_case_names_are_the_decorated_cases_in_order():
    names = logic.case_names()
    assert names[:3] == ["bring_up_tt_n20", "bring_up_tt_n25", "bring_up_tt_n28"]
    assert "check_search" not in names and "bring_up" not in names
    assert len(names) == len(set(names))
    assert set(logic.KNOWN_MISSES) <= set(names)


def test_summary_counts_failures_that_are_not_listed(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_results(path, [{"case": "b", "result": "FAIL", "reason": "BAND 3 where 4", "seconds": 2},
                         {"case": "a", "result": "PASS", "reason": "fine", "seconds": 1},
                         {"case": "c", "result": "FAIL", "reason": "known", "seconds": 1}])
    results = logic.read_results(path, ["a", "b", "c"])
    lines, failures = logic.summary(results, ["a", "b", "c"], {"c": "a listed reason"})
    assert failures == 1
    assert lines[0].startswith("PASS a ")
    assert lines[1].startswith("FAIL b ")
    assert lines[2].startswith("MISS c ") and "a listed reason" in lines[2]

    lines, failures = logic.summary(results, ["a", "b", "c"], {})
    assert failures == 2


def test_a_listed_case_that_passes_is_a_pass(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_results(path, [{"case": "a", "result": "PASS", "reason": "fine", "seconds": 1}])
    lines, failures = logic.summary(logic.read_results(path, ["a"]), ["a"], {"a": "was failing"})
    assert failures == 0 and lines[0].startswith("PASS a ")


def test_case_lines_never_look_like_figures(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_results(path, [{"case": "a", "result": "FAIL", "reason": "ICP = 3", "seconds": 1}])
    lines, _ = logic.summary(logic.read_results(path, ["a"]), ["a"], {})
    assert "=" not in lines[0]


def test_missing_result_fails_the_run(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_results(path, [{"case": "a", "result": "PASS", "reason": "fine", "seconds": 1}])
    with pytest.raises(logic.BenchError, match="no result for b"):
        logic.read_results(path, ["a", "b"])
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "absent.jsonl", ["a"])


@pytest.mark.parametrize("line", ['{"case": "a", "result": "OK", "reason": "x"}', '{"case": "z", "result": "PASS", '
                                  '"reason": "x"}', 'PASS a', '{"case": "a"}'])
def test_garbled_result_fails_the_run(tmp_path, line):
    path = tmp_path / "cases.jsonl"
    path.write_text(line + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_results(path, ["a"])


def test_status_fields_and_signed_difference():
    word = 1 | 1 << 2 | 1 << 4 | 6 << 8 | 45 << 16 | 13 << 24
    fields = loop.status_fields(word)
    assert fields == {"locked": 1, "lol": 0, "ref_lost": 1, "cal_done": 0, "cal_fail": 1, "state": "FAILED",
                      "band": 45, "icp": 13}
    assert loop.status_fields(1 << 30 | 45 << 24 | 13 << 16)["icp"] == 45
    assert loop.status_fields(1 << 30 | 45 << 24 | 13 << 16)["band"] == 13
    assert loop.measured_difference(0x0103) == 259
    assert loop.measured_difference(0xFEFD) == -259
    assert loop.measured_difference(3 << 16 | 0x0010) == 16


def test_cycles_of_band_is_the_unrounded_count():
    from model.params import corner_parameters
    parameters = corner_parameters("tt")
    frequency = parameters.ring.frequency(21, 0.0)
    assert loop.cycles_of_band(parameters, 25, 21) == pytest.approx(256 * frequency / (25 * 250e6))
    assert loop.cycles_of_band(parameters, 20, 21) == pytest.approx(1.25 * loop.cycles_of_band(parameters, 25, 21))


def test_steady_divider_edges_follow_ref_and_the_error():
    divider = loop.SteadyDivider(4000, seed=3, spread_ps=30, exact_share=0.3)
    edges = []
    for step in range(200):
        edges += divider(step * 2e-9, (step + 1) * 2e-9)
    edges_ps = [edge * 1e12 for edge in edges]
    ideal = [4000 + 4000 * index for index in range(len(edges_ps))]
    assert len(edges_ps) == 100
    assert max(abs(edge - want) for edge, want in zip(edges_ps, ideal)) <= 30
    assert sum(edge == want for edge, want in zip(edges_ps, ideal)) >= 15

    divider = loop.SteadyDivider(4000, seed=3, spread_ps=0)
    divider.set_error(0.003)
    edges = divider(0, 1e-6)
    assert len(edges) == 249
    assert (edges[-1] - edges[0]) / (len(edges) - 1) == pytest.approx(4.012e-9)


def test_crossing_plant_moves_the_corner_to_its_passives():
    from model.params import corner_parameters
    corner = corner_parameters("ss")
    parameters = loop.crossing_parameters("ss-passives-low", ROOT / "tests" / "cases" / "logic_crossing.json")
    assert parameters.ring.centres_hz[38] == pytest.approx(5.53067e9)
    assert parameters.ring.gains_hz_per_v[38] == pytest.approx(3.00296e9)
    assert parameters.resistor_ohms == pytest.approx(3360)
    assert parameters.c1_farads == pytest.approx(25.6e-12)
    assert parameters.c2_farads == pytest.approx(0.32e-12)
    # ss has passives 1.2, so the pump's current grows and the ladder's resistance shrinks by 1.5
    assert parameters.pump_amps_per_code == pytest.approx(1.5 * corner.pump_amps_per_code)
    assert parameters.ladder_ohms == pytest.approx(corner.ladder_ohms / 1.5)
    assert parameters.ladder_volts == corner.ladder_volts
    assert parameters.temperature_k == corner.temperature_k


def test_the_committed_record_gives_the_same_crossing_ring():
    committed = loop.crossing_parameters("ss-passives-low")
    written = loop.crossing_parameters("ss-passives-low", ROOT / "tests" / "cases" / "logic_crossing.json")
    assert list(committed.ring.centres_hz) == list(written.ring.centres_hz)


@pytest.mark.parametrize("name", ["logic_crossing_garbled.json", "logic_crossing_no_osc.json", "absent.json",
                                  "crossings_garbled_run.json"])
def test_a_crossing_without_a_whole_oscillator_run_fails(name):
    with pytest.raises(ValueError):
        loop.crossing_parameters("ss-passives-low", ROOT / "tests" / "cases" / name)


def test_an_unknown_crossing_fails():
    with pytest.raises(ValueError):
        loop.crossing_parameters("ss-passives-high", ROOT / "tests" / "cases" / "logic_crossing.json")


def test_settle_word_packs_both_fields():
    assert loop.settle_word() == 300 | 32768 << 16
    assert loop.settle_word(16, 0) == 16
    assert loop.settle_word(250, 64) == 250 | 64 << 16
    for settle, wait in ((4096, 64), (300, 65536), (-1, 64), (300, -1)):
        with pytest.raises(ValueError):
            loop.settle_word(settle, wait)
