import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import supply, tone  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 160e-12
LOW, HIGH = 11.25e6, 33.75e6


def edge_train(low_ps, high_ps, low_phase=0.0, high_phase=0.0, stop=170e-9, drift=0.0):
    """Clean CLKOUT edges and toned ones shifted by two tones that grow in over 10 ns, as a run's do."""
    clean = 3.3e-9 + np.arange(0, stop, PERIOD)
    grow = 1 - np.exp(-clean / 10e-9)
    shift = (low_ps * np.sin(2 * np.pi * LOW * clean + low_phase)
             + high_ps * np.sin(2 * np.pi * HIGH * clean + high_phase)) * 1e-12 * grow
    return clean, clean + shift + drift * (clean - clean[0])


def test_known_tones():
    clean, toned = edge_train(44.6, 18.9)
    figures = tone.tone_figures(clean, toned, (LOW, HIGH))
    assert figures["tone_low_ps"] == pytest.approx(44.6, abs=0.05)
    assert figures["tone_high_ps"] == pytest.approx(18.9, abs=0.05)
    assert figures["supply_tone_ps"] == figures["tone_low_ps"]
    assert figures["tone_floor_ps"] < 0.05


def test_tones_stay_with_their_frequencies():
    clean, toned = edge_train(3.0, 7.0)
    figures = tone.tone_figures(clean, toned, (LOW, HIGH))
    assert figures["tone_low_ps"] == pytest.approx(3.0, abs=0.02)
    assert figures["tone_high_ps"] == pytest.approx(7.0, abs=0.02)
    assert figures["supply_tone_ps"] == figures["tone_high_ps"]


def test_later_edges_with_higher_supply_read_zero_phase():
    clean, toned = edge_train(20.0, 5.0)
    figures = tone.tone_figures(clean, toned, (LOW, HIGH))
    assert figures["tone_low_phase_deg"] == pytest.approx(0.0, abs=1.0)
    assert figures["tone_high_phase_deg"] == pytest.approx(0.0, abs=1.0)

    clean, toned = edge_train(-20.0, -5.0)
    figures = tone.tone_figures(clean, toned, (LOW, HIGH))
    assert abs(figures["tone_low_phase_deg"]) == pytest.approx(180.0, abs=1.0)
    assert abs(figures["tone_high_phase_deg"]) == pytest.approx(180.0, abs=1.0)


def test_quadrature_phase():
    clean, toned = edge_train(20.0, 5.0, low_phase=math.pi / 2)
    figures = tone.tone_figures(clean, toned, (LOW, HIGH))
    assert figures["tone_low_phase_deg"] == pytest.approx(90.0, abs=1.0)


def test_drift_and_offset_are_not_tones():
    clean, toned = edge_train(0.0, 0.0, drift=2e-5)
    figures = tone.tone_figures(clean, toned, (LOW, HIGH))
    assert figures["supply_tone_ps"] < 0.01


def test_identical_runs_fit_to_zero():
    clean, _ = edge_train(0.0, 0.0)
    figures = tone.tone_figures(clean, clean.copy(), (LOW, HIGH))
    assert figures["supply_tone_ps"] == 0.0


def test_tone_past_half_a_period_pairs_by_count():
    clean, toned = edge_train(95.0, 0.0)
    figures = tone.tone_figures(clean, toned, (LOW, HIGH))
    assert figures["tone_low_ps"] == pytest.approx(95.0, abs=0.1)


def test_missing_edge_fails():
    clean, toned = edge_train(10.0, 3.0)
    with pytest.raises(tone.ToneError, match="missing or extra"):
        tone.tone_figures(clean, np.delete(toned, 400), (LOW, HIGH))


def test_runs_that_start_apart_fail():
    clean, toned = edge_train(10.0, 3.0)
    with pytest.raises(tone.ToneError, match="do not start alike"):
        tone.tone_figures(clean, toned + 30e-12, (LOW, HIGH))


def test_short_window_fails():
    clean, toned = edge_train(10.0, 3.0, stop=60e-9)
    with pytest.raises(ValueError):
        tone.tone_figures(clean, toned, (LOW, HIGH))


def test_unknown_frequency_fails():
    clean, toned = edge_train(10.0, 3.0)
    with pytest.raises(ValueError):
        tone.tone_figures(clean, toned, (LOW, float("nan")))


@pytest.mark.parametrize("name", ["tone_garbled.json", "tone_truncated.json", "tone_no_toned.json", "tone_absent.json"])
def test_bad_records_fail(name):
    with pytest.raises(tone.ToneError):
        tone.read_edges(CASES / name)


def test_record_reads_back(tmp_path):
    clean, toned = edge_train(10.0, 3.0)
    path = tmp_path / "tone_edges.json"
    path.write_text('{"clean_s": %s, "toned_s": %s, "tones_hz": [%r, %r]}' % (clean.tolist(), toned.tolist(), LOW, HIGH))
    read_clean, read_toned, frequencies = tone.read_edges(path)
    assert frequencies == [LOW, HIGH]
    assert tone.tone_figures(read_clean, read_toned, frequencies)["tone_low_ps"] == pytest.approx(10.0, abs=0.05)


DECK = "* loop\n.param vdd=0.7\nvdd vdd 0 {vdd}\nvrefsupply vddref 0 {vdd}\n.end\n"


def supply_points(text):
    """(times, tones) of the PWL on VDD, the tones read from the {vdd+x} expressions."""
    line = text[text.index("vdd vdd 0 pwl(") + len("vdd vdd 0 pwl("):text.index(")\nvrefsupply")]
    fields = line.replace("\n+", " ").split()
    times = np.array([float(field) for field in fields[0::2]])
    tones = np.array([float(field.strip("{}")[3:]) for field in fields[1::2]])
    return times, tones


def test_toned_deck_puts_both_tones_on_vdd_alone():
    text = tone.toned_deck(DECK, LOW, HIGH, 100e-9, 0.01)
    assert "vdd vdd 0 {vdd}" not in text
    assert "vrefsupply vddref 0 {vdd}" in text
    times, tones = supply_points(text)
    assert times[0] == 0 and times[-1] >= 100e-9
    assert np.allclose(np.diff(times), tone.TONE_POINT)
    expected = 0.01 * (np.sin(2 * np.pi * LOW * times) + np.sin(2 * np.pi * HIGH * times))
    assert np.allclose(tones, expected, atol=1e-8)
    assert tones[0] == 0


def test_untoned_deck_holds_vdd():
    _, tones = supply_points(tone.toned_deck(DECK, LOW, HIGH, 100e-9, 0.0))
    assert np.all(tones == 0)


def test_toned_deck_needs_one_supply_line():
    with pytest.raises(tone.ToneError):
        tone.toned_deck(DECK.replace("vdd vdd 0 {vdd}\n", ""), LOW, HIGH, 100e-9)
    with pytest.raises(tone.ToneError):
        tone.toned_deck(DECK + "vdd vdd 0 {vdd}\n", LOW, HIGH, 100e-9)
    with pytest.raises(ValueError):
        tone.toned_deck(DECK, LOW, HIGH, float("nan"))


def test_model_figures_at_the_tones(monkeypatch):
    reported = supply.REPORT_HZ

    def fake(corner, folder, workers):
        assert LOW in supply.REPORT_HZ and HIGH in supply.REPORT_HZ
        return {f"tone_sum_ps_at_{frequency / 1e6:g}mhz": frequency / 1e6 for frequency in supply.REPORT_HZ}

    monkeypatch.setattr(supply, "measure", fake)
    assert tone.model_figures("tt", Path("unused"), (LOW, HIGH)) == [11.25, 33.75]
    assert supply.REPORT_HZ == reported


def test_model_figures_missing_fail(monkeypatch):
    monkeypatch.setattr(supply, "measure", lambda corner, folder, workers: {"tone_sum_ps_at_10mhz": 1.0})
    with pytest.raises(tone.ToneError):
        tone.model_figures("tt", Path("unused"), (LOW, HIGH))


RECORD = """# Supply tone

## Results

""" + tone.RESULTS_HEADER + """
|---|---|---|---|---|---|---|---|
| tt | 6b946f6 | 11.25 / 33.75 | 44.00 / 19.00 | 50.0 / 20.0 | 0.88 / 0.95 | 0.010 | 14.0 |

The text below.
"""

FIGURES = {"tone_low_mhz": 11.47, "tone_high_mhz": 34.43, "tone_low_ps": 40.0, "tone_high_ps": 17.0,
           "model_tone_low_ps": 45.0, "model_tone_high_ps": 18.0, "tone_low_against_model": 40 / 45,
           "tone_high_against_model": 17 / 18, "tone_floor_ps": 0.02, "cpu_minutes": 16.0}


def test_record_adds_a_corner_and_keeps_the_others():
    text = tone.recorded(RECORD, "ss", tone.result_row("ss", FIGURES, "abc1234"))
    lines = text.split("\n")
    row = lines.index(tone.RESULTS_HEADER)
    assert lines[row + 2].startswith("| tt | 6b946f6 |")
    assert lines[row + 3] == "| ss | abc1234 | 11.47 / 34.43 | 40.00 / 17.00 | 45.0 / 18.0 | 0.89 / 0.94 | 0.020 | 16.0 |"
    assert text.endswith("The text below.\n")


def test_record_replaces_its_corner():
    text = tone.recorded(RECORD, "tt", tone.result_row("tt", FIGURES, "abc1234"))
    assert "6b946f6" not in text
    assert text.count("| tt |") == 1


def test_record_without_model():
    figures = {key: value for key, value in FIGURES.items() if "model" not in key}
    assert "| not run | not run |" in tone.result_row("ff", figures, "abc1234")


def test_record_without_table_fails():
    with pytest.raises(tone.ToneError):
        tone.recorded("# Supply tone\n\nNo table.\n", "tt", "| tt |")
    with pytest.raises(tone.ToneError):
        tone.recorded(RECORD.replace("|---|---|---|---|---|---|---|---|\n", ""), "tt", "| tt |")
