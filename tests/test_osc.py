"""Arithmetic of the oscillator bench, without ngspice."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import osc  # noqa: E402


def table_from(rows):
    """{(band, vdiff): GHz} from rows of (low, middle, high) frequencies."""
    return {(band, vdiff): value for band, row in enumerate(rows) for vdiff, value in zip(osc.VDIFFS, row)}


ROWS = [
    (9.0, 10.0, 11.0),
    (8.5, 9.5, 10.5),
    (8.2, 9.0, 9.6),
]


def test_range_comes_from_the_end_bands():
    figures = osc.summary(table_from(ROWS))
    assert figures["f_low_ghz"] == 8.2
    assert figures["f_high_ghz"] == 11.0


def test_overlap_picks_the_worst_pair():
    figures = osc.summary(table_from(ROWS))
    # band 0 to 1: 100 * (10.5 - 9.0) / 10.0 = 15, band 1 to 2: 100 * (9.6 - 8.5) / 9.5
    assert figures["overlap_min_pct"] == pytest.approx(100 * 1.1 / 9.5)
    assert figures["overlap_min_band"] == 1


def test_overlap_worst_pair_in_the_other_order():
    rows = [(9.0, 10.0, 11.0), (8.0, 9.0, 9.2), (7.0, 8.0, 9.0)]
    figures = osc.summary(table_from(rows))
    assert figures["overlap_min_pct"] == pytest.approx(100 * (9.2 - 9.0) / 10.0)
    assert figures["overlap_min_band"] == 0


def test_gap_is_negative():
    rows = [(9.0, 10.0, 11.0), (7.0, 8.0, 8.5)]
    assert osc.summary(table_from(rows))["overlap_min_pct"] == pytest.approx(-5.0)


def test_extremes_do_not_depend_on_band_order():
    rows = [(7.0, 8.0, 12.0), (6.0, 9.0, 10.0)]
    figures = osc.summary(table_from(rows))
    assert figures["f_low_ghz"] == 6.0
    assert figures["f_high_ghz"] == 12.0


def test_gain_and_band_nearest_target():
    rows = [(7.0, 7.5, 8.0), (6.0, 6.3, 6.5), (5.0, 5.2, 5.4)]
    figures = osc.summary(table_from(rows))
    assert figures["band_nearest_6g25"] == 1
    assert figures["kvco_ghz_per_v_b1"] == pytest.approx(0.5 / 0.5)
    assert figures["centre_ghz_b2"] == 5.2
    # 6.25 lies between 6.0 at -0.25 V and 6.3 at 0 V
    assert figures["vdiff_at_6g25"] == pytest.approx(-0.25 + 0.25 * 0.25 / 0.3)


def test_missing_measurement_fails():
    table = table_from(ROWS)
    del table[1, 0.0]
    with pytest.raises(ValueError):
        osc.summary(table)


@pytest.mark.parametrize("garbled", [None, "1.2", math.nan, math.inf, 0.0, -3.0])
def test_garbled_measurement_fails(garbled):
    table = table_from(ROWS)
    table[2, 0.25] = garbled
    with pytest.raises(ValueError):
        osc.summary(table)


def test_run_job_fails_on_a_missing_figure(monkeypatch, tmp_path):
    log = "freq_b3 = 6.1\nsupply_b3 = 470\nfreq_b4 = 5.9\nsupply_b4 = 468\nbuffer_b4 = 120\n"
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(osc.spice.SimulationError):
        osc.run_job("tt", [3, 4], 0.0, tmp_path)


def test_run_job_reads_every_band(monkeypatch, tmp_path):
    log = "freq_b3 = 6.1\nsupply_b3 = 470\nbuffer_b3 = 121\n"
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    assert osc.run_job("tt", [3], 0.25, tmp_path) == {3: (6.1, 470.0, 121.0)}


def test_deck_times_every_band():
    text = osc.deck("tt", [0, 63], -0.25)
    assert text.count("\ntran ") == 2
    assert "freq_b63" in text and "alter vband5 dc = 0.7" in text
