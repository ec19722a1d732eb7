"""Arithmetic of the oscillator bench, without ngspice."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import osc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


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
    log = ("reached_b3 = 1\nfreq_b3 = 6.1\nsupply_b3 = 470\niring_b3 = 0.4\n"
           "reached_b4 = 1\nfreq_b4 = 5.9\nsupply_b4 = 468\nbuffer_b4 = 120\niring_b4 = 0.4\n")
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(osc.spice.SimulationError):
        osc.run_job("tt", [3, 4], 0.0, tmp_path)


def test_run_job_reads_every_band(monkeypatch, tmp_path):
    log = "reached_b3 = 1\nfreq_b3 = 6.1\nsupply_b3 = 470\nbuffer_b3 = 121\niring_b3 = 0.41\n"
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    assert osc.run_job("tt", [3], 0.25, tmp_path) == {3: (6.1, 470.0, 121.0, 0.41)}


def test_deck_times_every_band():
    text = osc.deck("tt", [0, 63], -0.25)
    assert text.count("\ntran ") == 2
    assert "freq_b63" in text and "\nalterparam band=63\nalterparam vdiff=-0.25\nreset\n" in text


# drift margin

DRIFT_ROWS = [
    (7.4, 8.0, 8.6),
    (6.4, 7.0, 7.7),
    (5.5, 6.0, 6.6),
    (4.55, 5.0, 5.55),
    (3.8, 4.0, 4.3),
]


def drift_of(centre, temperature_pct, supply_pct):
    """Drift runs whose temperature and supply moves are the given percentages of centre."""
    half_t = centre * temperature_pct / 200
    half_v = centre * supply_pct / 200
    return {"cold": centre - half_t, "hot": centre + half_t, "vlow": centre + half_v, "vhigh": centre - half_v}


def drifts(moves):
    return {band: drift_of(DRIFT_ROWS[band][1], *moves[band]) for band in moves}


def expected_margin(band, rows, temperature_pct, supply_pct):
    low, centre, high = rows[band]
    upper = (centre + (rows[band - 1][1] - centre) / 2) * (1 + 1 / 256)
    lower = (centre - (centre - rows[band + 1][1]) / 2) * (1 - 1 / 256)
    return 100 * min((high - upper) / upper, (lower - low) / lower) - temperature_pct - supply_pct


def test_serving_bands_cover_5_to_7_ghz():
    # band 1 is nearest from 6.5 to 7.5 GHz, band 3 from 4.5 to 5.5 GHz
    assert osc.serving_bands(table_from(DRIFT_ROWS)) == [1, 2, 3]


def test_drift_margin_of_a_known_table():
    moves = {1: (0.5, 0.2), 2: (1.0, 0.5), 3: (0.4, 0.3)}
    figures = osc.drift_margin(table_from(DRIFT_ROWS), drifts(moves))
    # band 2: upper lock point 6.5 * 257/256, lower 5.5 * 255/256
    tuning = 100 * min((6.6 - 6.5 * 257 / 256) / (6.5 * 257 / 256), (5.5 * 255 / 256 - 5.5) / (5.5 * 255 / 256))
    assert figures["tuning_left_pct_b2"] == pytest.approx(tuning)
    assert figures["drift_temp_pct_b2"] == pytest.approx(1.0)
    assert figures["drift_vdd_pct_b2"] == pytest.approx(0.5)
    assert figures["centre_hot_ghz_b2"] == pytest.approx(6.03)
    assert figures["centre_cold_ghz_b2"] == pytest.approx(5.97)
    worst = min((expected_margin(band, DRIFT_ROWS, *moves[band]), band) for band in moves)
    assert figures["drift_margin_pct"] == pytest.approx(worst[0])
    assert figures["drift_margin_band"] == worst[1]
    assert "tuning_left_pct_b0" not in figures and "tuning_left_pct_b4" not in figures


def test_drift_margin_known_value():
    rows = [(7.0, 7.6, 8.2), (6.0, 6.5, 7.0), (5.3, 5.8, 6.3), (4.6, 5.1, 5.6), (4.0, 4.5, 5.0)]
    drift = {band: drift_of(rows[band][1], 1.0, 0.5) for band in (1, 2, 3)}
    figures = osc.drift_margin(table_from(rows), drift)
    # band 1 locks up to 7.05 * 257/256 = 7.0775 GHz against a top of 7.0, so -1.0956 %
    # is left, less 1 % for temperature and 0.5 % for supply
    assert figures["tuning_left_pct_b1"] == pytest.approx(-1.09556, abs=1e-4)
    assert figures["drift_margin_band"] == 1
    assert figures["drift_margin_pct"] == pytest.approx(-2.59556, abs=1e-4)


@pytest.mark.parametrize("worst", [1, 3])
def test_drift_margin_picks_the_worst_band_in_either_order(worst):
    moves = {1: (0.2, 0.1), 2: (0.2, 0.1), 3: (0.2, 0.1)}
    moves[worst] = (3.0, 1.0)
    figures = osc.drift_margin(table_from(DRIFT_ROWS), drifts(moves))
    assert figures["drift_margin_band"] == worst
    assert figures["drift_margin_pct"] == pytest.approx(expected_margin(worst, DRIFT_ROWS, 3.0, 1.0))


def test_band_with_one_neighbour_uses_its_step_on_both_sides():
    rows = [(6.0, 6.5, 7.0), (5.4, 5.8, 6.3)]
    table = table_from(rows)
    figures = osc.drift_margin(table, {0: drift_of(6.5, 0, 0), 1: drift_of(5.8, 0, 0)})
    upper = (6.5 + 0.35) * (1 + 1 / 256)
    lower = (6.5 - 0.35) * (1 - 1 / 256)
    assert figures["tuning_left_pct_b0"] == pytest.approx(100 * min((7.0 - upper) / upper, (lower - 6.0) / lower))


def test_temperature_and_supply_moves_are_magnitudes():
    moves = {1: (0.5, 0.2), 2: (1.0, 0.5), 3: (0.4, 0.3)}
    drift = drifts(moves)
    drift[2]["cold"], drift[2]["hot"] = drift[2]["hot"], drift[2]["cold"]
    figures = osc.drift_margin(table_from(DRIFT_ROWS), drift)
    assert figures["drift_temp_pct_b2"] == pytest.approx(1.0)


def test_drift_margin_without_a_serving_band_fails():
    drift = drifts({1: (0.5, 0.2), 3: (0.4, 0.3)})
    with pytest.raises(ValueError):
        osc.drift_margin(table_from(DRIFT_ROWS), drift)


def test_drift_margin_without_a_condition_fails():
    drift = drifts({1: (0.5, 0.2), 2: (1.0, 0.5), 3: (0.4, 0.3)})
    del drift[3]["vhigh"]
    with pytest.raises(ValueError):
        osc.drift_margin(table_from(DRIFT_ROWS), drift)


@pytest.mark.parametrize("garbled", [None, "6.0", math.nan, -6.0, 0.0, True])
def test_drift_margin_with_a_garbled_value_fails(garbled):
    drift = drifts({1: (0.5, 0.2), 2: (1.0, 0.5), 3: (0.4, 0.3)})
    drift[2]["hot"] = garbled
    with pytest.raises(ValueError):
        osc.drift_margin(table_from(DRIFT_ROWS), drift)


def test_drift_margin_with_a_missing_control_limit_fails():
    table = table_from(DRIFT_ROWS)
    del table[2, 0.25]
    with pytest.raises(ValueError):
        osc.drift_margin(table, drifts({1: (0.5, 0.2), 2: (1.0, 0.5), 3: (0.4, 0.3)}))


# drift decks

def test_drift_deck_moves_the_temperature_inside_the_deck():
    text, temperature = osc.drift_deck("tt", [20, 21], "cold")
    assert temperature == -40
    assert text.count("\nreset\noption temp=-40\ntran ") == 2 and "alterparam vdd" not in text
    assert "freq_cold_b21" in text


def test_drift_deck_moves_the_supply_and_keeps_the_corner_temperature():
    text, temperature = osc.drift_deck("ss", [7], "vhigh")
    control = text[text.index(".control"):]
    assert temperature == 125
    assert control.index("alterparam vdd=0.735") < control.index("\nreset") < control.index("option temp=125")
    assert "alterparam band=7\nalterparam vdiff=0.0\n" in control


def test_drift_deck_rejects_an_unknown_condition():
    with pytest.raises(ValueError):
        osc.drift_deck("tt", [3], "warm")


def test_drift_job_fails_when_the_temperature_did_not_move(monkeypatch, tmp_path):
    log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nreached_hot_b3 = 1\nfreq_hot_b3 = 6.1\n"
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(osc.spice.SimulationError):
        osc.run_drift_job("tt", [3], "hot", tmp_path)


def test_drift_job_reads_its_bands(monkeypatch, tmp_path):
    log = ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nreached_hot_b3 = 1\nfreq_hot_b3 = 6.1\n"
           "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nreached_hot_b4 = 1\nfreq_hot_b4 = 5.9\n")
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    assert osc.run_drift_job("tt", [3, 4], "hot", tmp_path) == {3: 6.1, 4: 5.9}


def test_drift_job_fails_on_a_missing_band(monkeypatch, tmp_path):
    log = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nreached_cold_b3 = 1\nfreq_cold_b3 = 6.1\n"
           "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nreached_cold_b4 = 1\n")
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(osc.spice.SimulationError):
        osc.run_drift_job("tt", [3, 4], "cold", tmp_path)


# retry of a stopped transient

def stopping_run(stopped, other_error=False, retry_log=None):
    """A fake spice.run whose first deck stops the given bands on their step, and the calls it saw."""
    calls = []

    def run(deck, folder, name, minutes=30):
        bands = [int(band) for band in re.findall(r"(?m)^alterparam band=(\d+)$", deck)]
        step = float(re.search(r"(?m)^tran (\S+) ", deck).group(1))
        calls.append((name, bands, step))
        lines = []
        for band in bands:
            short = band in stopped and not name.endswith("_retry")
            lines += [f"reached_b{band} = {0.4 if short else 1}", f"freq_b{band} = {6 + band / 100}",
                      f"supply_b{band} = 470", f"buffer_b{band} = 120", f"iring_b{band} = 0.4"]
            if short:
                lines.append("doAnalyses: TRAN:  Timestep too small; time = 4e-10")
        if other_error:
            lines.append("Error: unknown subckt")
        last_stopped = bands[-1] in stopped and not name.endswith("_retry")
        if last_stopped:
            lines += ["Error: incomplete or empty netlist",
                      '       or no ".plot", ".print", or ".fourier" lines in batch mode;', "no simulations run!"]
        log = retry_log if retry_log is not None and name.endswith("_retry") else "\n".join(lines) + "\n"
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text(log)
        if last_stopped:
            raise osc.spice.SimulationError(f"{name}: ngspice exit code 1")
        found = osc.spice.FAILURES.search(log)
        if found:
            raise osc.spice.SimulationError(f"{name}: {found.group(0)}")
        return log

    return run, calls


def test_a_stopped_band_runs_again_at_the_retry_step(monkeypatch, tmp_path):
    run, calls = stopping_run({51})
    monkeypatch.setattr(osc.spice, "run", run)
    result = osc.run_job("tt", [50, 51, 52], 0.0, tmp_path)
    assert [(name, bands) for name, bands, _ in calls] == [("osc_p000_b50", [50, 51, 52]), ("osc_p000_b50_retry", [51])]
    assert calls[1][2] == osc.RETRY_STEP < calls[0][2] <= osc.MAX_STEP["tt"]
    assert result == {50: (6.5, 470.0, 120.0, 0.4), 51: (6.51, 470.0, 120.0, 0.4), 52: (6.52, 470.0, 120.0, 0.4)}


def test_a_stop_of_the_last_band_exits_with_an_error_and_runs_again(monkeypatch, tmp_path):
    run, calls = stopping_run({52})
    monkeypatch.setattr(osc.spice, "run", run)
    assert osc.run_job("tt", [50, 51, 52], 0.0, tmp_path)[52] == (6.52, 470.0, 120.0, 0.4)
    assert [bands for _, bands, _ in calls] == [[50, 51, 52], [52]]


def test_an_exit_error_without_a_stop_of_the_last_band_fails(monkeypatch, tmp_path):
    def run(deck, folder, name, minutes=30):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text("reached_b50 = 0.5\nTimestep too small\nreached_b51 = 1\n")
        raise osc.spice.SimulationError(f"{name}: ngspice exit code 1")

    monkeypatch.setattr(osc.spice, "run", run)
    with pytest.raises(osc.spice.SimulationError, match="exit code"):
        osc.run_job("tt", [50, 51], 0.0, tmp_path)


def test_a_deck_without_a_stop_runs_once(monkeypatch, tmp_path):
    run, calls = stopping_run(set())
    monkeypatch.setattr(osc.spice, "run", run)
    osc.run_job("tt", [4, 5], 0.0, tmp_path)
    assert len(calls) == 1


def test_another_failure_beside_a_stop_is_not_retried(monkeypatch, tmp_path):
    run, calls = stopping_run({5}, other_error=True)
    monkeypatch.setattr(osc.spice, "run", run)
    with pytest.raises(osc.spice.SimulationError):
        osc.run_job("tt", [4, 5], 0.0, tmp_path)
    assert len(calls) == 1


def test_a_retry_that_stops_again_fails(monkeypatch, tmp_path):
    run, _ = stopping_run({5}, retry_log="reached_b5 = 0.3\ndoAnalyses: TRAN:  Timestep too small; time = 2e-10\n")
    monkeypatch.setattr(osc.spice, "run", run)
    with pytest.raises(osc.spice.SimulationError):
        osc.run_job("tt", [4, 5], 0.0, tmp_path)


def test_a_short_transient_without_a_stop_message_fails(monkeypatch, tmp_path):
    log = "reached_b3 = 0.5\nfreq_b3 = 6.1\nsupply_b3 = 470\nbuffer_b3 = 121\niring_b3 = 0.4\n"
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(osc.spice.SimulationError):
        osc.run_job("tt", [3], 0.0, tmp_path)


def test_a_stopped_drift_band_runs_again_at_the_temperature(monkeypatch, tmp_path):
    def run(deck, folder, name, minutes=30):
        bands = [int(band) for band in re.findall(r"(?m)^alterparam band=(\d+)$", deck)]
        assert deck.count("\noption temp=125\n") == len(bands)
        retry = name.endswith("_retry")
        log = "".join(f"Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
                      f"reached_hot_b{band} = {0.2 if band == 8 and not retry else 1}\nfreq_hot_b{band} = {band}\n"
                      for band in bands)
        if not retry:
            log += "Timestep too small\n"
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text(log)
        if not retry:
            raise osc.spice.SimulationError(f"{name}: Timestep too small")
        return log

    monkeypatch.setattr(osc.spice, "run", run)
    assert osc.run_drift_job("tt", [7, 8], "hot", tmp_path) == {7: 7.0, 8: 8.0}


# the decks

def test_band_bits_of_the_ring_deck_decode_every_band():
    text = osc.RING_DECK.read_text()
    bits = dict(re.findall(r"(?m)^\.param (bit\d)=\{(.*)\}$", text))
    assert sorted(bits) == [f"bit{bit}" for bit in range(6)]
    for band in range(64):
        decoded = [eval(bits[f"bit{bit}"], {"floor": math.floor, "band": band}) for bit in range(6)]
        assert decoded == [band >> bit & 1 for bit in range(6)]


def test_kicked_stage_starts_its_open_band_capacitors_charged():
    text = osc.deck("tt", [21], 0.0)
    assert ".ic v(RINGOUT)=0 v(xring.R2)={kick} v(xring.R3)=0" in text
    for bit in range(6):
        assert f"v(xring.xstage2.bank{bit})={{kick*(1 - bit{bit})}}" in text


def test_deck_times_the_ring_output_after_the_start():
    text = osc.deck("tt", [21], 0.0)
    control = text[text.index(".control"):]
    # two periods between crossings of the same direction
    assert "meas tran first when v(ringout)=$&level cross=1 td=2.500e-10" in control
    assert "meas tran last when v(ringout)=$&level cross=5 td=2.500e-10" in control
    assert "let freq_b21 = 2 / (last - first) / 1e9" in control
    assert text.count(".control") == 1 and "tran 2p 1.2n" not in text


def test_supplies_are_read_after_the_buffer_settles(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, minutes=30):
        decks.append(deck)
        return "reached_settled_b16 = 1\nfreq_settled_b16 = 6.26\nsupply_settled_b16 = 1473\nbuffer_settled_b16 = 122\n"

    monkeypatch.setattr(osc.spice, "run", run)
    assert osc.settled_supplies("tt", 16, tmp_path) == (6.26, 1473.0, 122.0)
    [deck] = decks
    assert "alterparam band=16\nalterparam vdiff=0.0\n" in deck
    # eight periods from the first crossing after 2 ns
    assert "cross=1 td=2.000e-09" in deck and "cross=17 td=2.000e-09" in deck and "let freq_settled_b16 = 8 /" in deck


def test_supplies_fail_without_the_buffer_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: "reached_settled_b16 = 1\nfreq_settled_b16 = 6.26\nsupply_settled_b16 = 1473\n")
    with pytest.raises(osc.spice.SimulationError):
        osc.settled_supplies("tt", 16, tmp_path)


@pytest.mark.parametrize("corner, limit", [("tt", 4e-12), ("ss", 4e-12), ("ff", 2.5e-12)])
def test_slow_bands_keep_the_corner_step_limit(corner, limit):
    [(step, _)] = timing(osc.deck(corner, [63], -0.25))
    assert step == limit


@pytest.mark.parametrize("text", ["no title\n.control\nop\n.endc\n.end\n", "* title\nr1 a 0 1\n.end\n",
                                  "* title\n.control\nop\n.control\n.endc\n.end\n"])
def test_a_deck_without_a_title_or_one_control_section_fails(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    with pytest.raises(ValueError):
        osc.plain_deck(path)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(ValueError):
        osc.plain_deck(tmp_path / "absent.sp")


def test_deck_loads_the_tap_with_the_prescaler():
    text = osc.deck("tt", [21], 0.0)
    assert "xprescaler PRE_IN MC PRE_OUT VDDPRE 0 dahtex_prescaler" in text
    assert "Cprescaler" not in text and "dahtex_prescaler.sp" in text


def test_drift_reuses_the_corner_own_runs(monkeypatch, tmp_path):
    ran = []

    def fake(corner, bands, condition, folder):
        ran.append(condition)
        return {band: 6.0 for band in bands}

    monkeypatch.setattr(osc, "run_drift_job", fake)
    table = {(3, 0.0): 6.2, (4, 0.0): 5.9}
    drift = osc.measure_drift("ss", [3, 4], table, tmp_path, workers=1)
    assert sorted(ran) == ["cold", "vhigh"]
    assert drift[3] == {"cold": 6.0, "hot": 6.2, "vlow": 6.2, "vhigh": 6.0}
    ran.clear()
    osc.measure_drift("tt", [3], table, tmp_path, workers=1)
    assert sorted(ran) == sorted(osc.CONDITIONS)


def test_estimate_follows_the_bank():
    assert 9.0 < osc.estimate_ghz("tt", 0) < 10.5
    # ff takes tt's fit with periods 8% longer
    assert osc.estimate_ghz("ff", 21) == pytest.approx(osc.estimate_ghz("tt", 21) / 1.08, rel=1e-3)
    assert osc.estimate_ghz("tt", 63) < osc.estimate_ghz("tt", 62)


def test_estimate_follows_the_control():
    centre = osc.estimate_ghz("tt", 21)
    assert osc.estimate_ghz("tt", 21, -0.25) == pytest.approx(0.85 * centre)
    assert osc.estimate_ghz("tt", 21, 0.25) == pytest.approx(1.15 * centre)
    # ff's control moves a band furthest, ss's least
    assert osc.estimate_ghz("ff", 21, -0.25) == pytest.approx(0.725 * osc.estimate_ghz("ff", 21))
    assert osc.estimate_ghz("ss", 21, -0.25) == pytest.approx(0.91 * osc.estimate_ghz("ss", 21))


# transient windows against the header's passives

def use_header(monkeypatch, corner, name):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / name))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)


def timing(text):
    """(step, stop) in s of every transient in a deck."""
    return [(float(step), float(stop)) for step, stop in re.findall(r"(?m)^tran (\S+) (\S+) 0 \S+$", text)]


# the fits' periods at band 20, in s
FF_BAND_20 = 0.1540570e-9
SS_BAND_20 = 0.1346872e-9


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_corner_own_passives_keep_the_fit(monkeypatch, corner):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert osc.period_span(corner) == (1.0, 1.0)


def test_passives_high_lengthen_the_windows(monkeypatch):
    # periods up to 1.2 * 1.2 / 0.64 longer than the ff fit's
    use_header(monkeypatch, "ff", "osc_header_passives_high.spice")
    assert osc.period_span("ff") == pytest.approx((1.0, 2.25))
    [(step, stop)] = timing(osc.deck("ff", [20], -0.25))
    # 0.725 of the centre at -0.25 V, the first crossing after 0.25 ns and two periods, at 0.85 of the estimate
    assert stop == pytest.approx(0.25e-9 + 2.7 * 2.25 * FF_BAND_20 / 0.725 / 0.85, rel=2e-3, abs=0)
    # 50 steps a cycle would be above the ff limit
    assert FF_BAND_20 / 0.725 / 1.05 / 50 > step == 2.5e-12


def test_passives_low_shorten_the_steps(monkeypatch):
    # periods down to 0.64 / 1.44 of the ss fit's
    use_header(monkeypatch, "ss", "osc_header_passives_low.spice")
    [(step, stop)] = timing(osc.deck("ss", [20], 0.0))
    assert stop == pytest.approx(0.25e-9 + 2.7 * SS_BAND_20 / 0.85, rel=2e-3, abs=0)
    assert step == pytest.approx(0.64 / 1.44 * SS_BAND_20 / 1.05 / 50, rel=2e-3, abs=0)
    text, _ = osc.drift_deck("ss", [20], "cold")
    assert timing(text) == [(step, stop)]


@pytest.mark.parametrize("rscale, cscale", [(1.2, 0.8), (0.8, 1.2)])
def test_opposite_passives_widen_the_span_in_either_order(monkeypatch, rscale, cscale):
    monkeypatch.setattr(osc.spice, "header", lambda corner: f".temp 25\n.param rscale={rscale}\n.param cscale={cscale}\n")
    assert osc.period_span("tt") == pytest.approx((0.8, 1.2))


@pytest.mark.parametrize("name", ["osc_header_no_cscale.spice", "osc_header_garbled.spice", "osc_header_absent.spice"])
def test_bad_header_fails(monkeypatch, name):
    use_header(monkeypatch, "ff", name)
    with pytest.raises(ValueError):
        osc.deck("ff", [20], -0.25)


@pytest.mark.parametrize("text", [".param rscale=1\n.param rscale=1.2\n.param cscale=1\n",
                                  ".param rscale=0\n.param cscale=1\n", ".param rscale=nan\n.param cscale=1\n"])
def test_ambiguous_or_unphysical_passives_fail(monkeypatch, text):
    monkeypatch.setattr(osc.spice, "header", lambda corner: text)
    with pytest.raises(ValueError):
        osc.period_span("tt")


# floor settling

def exponential(tau=100e-9, final=-1e-3, start=10e-9, stop=1e-6, step=1e-9):
    time = np.arange(0, stop, step)
    return time, np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


def test_settle_time_of_an_exponential():
    time, current = exponential()
    # within 1% after tau ln(100) from the start of the ramp
    assert osc.settle_time(time, current, -1e-3, 10e-9) == pytest.approx(100e-9 * math.log(100), abs=0.5e-9)
    assert osc.settle_time(time, current, -1e-3, 10e-9, band=0.1) == pytest.approx(100e-9 * math.log(10), abs=0.5e-9)


def test_settle_time_takes_the_last_excursion():
    time, current = exponential()
    late = current.copy()
    late[(time > 700e-9) & (time < 720e-9)] *= 1.05
    early = current.copy()
    early[(time > 300e-9) & (time < 320e-9)] *= 1.05
    assert osc.settle_time(time, late, -1e-3, 10e-9) == pytest.approx(710e-9, abs=1.5e-9)
    assert osc.settle_time(time, early, -1e-3, 10e-9) == pytest.approx(100e-9 * math.log(100), abs=0.5e-9)


def test_settle_time_is_the_whole_span_when_the_trace_ends_outside_the_band():
    time, current = exponential(tau=400e-9)
    assert osc.settle_time(time, current, -1e-3, 10e-9) == pytest.approx(time[-1] - 10e-9, abs=0)


@pytest.mark.parametrize("final", [0.0, math.nan])
def test_settle_time_needs_a_final_value(final):
    time, current = exponential()
    with pytest.raises(ValueError):
        osc.settle_time(time, current, final, 10e-9)


def known():
    time, waves = osc.read_settle(CASES / "bias_settle_known.txt")
    return time, waves, -1e-3


def test_settle_figures_of_a_known_run():
    figures = osc.settle_figures(*known())
    # EN crosses half VDD at 9.995 ns and the current ramps from 10 ns with tau 100 ns
    assert figures["floor_settle_us"] == pytest.approx(0.1 * math.log(100) + 0.000005, abs=0.001)
    assert figures["floor_injection_mv"] == pytest.approx(-5.0, abs=0.01)
    # +2 uA on -1 mA, less the last of the settling
    assert figures["floor_injection_ppm"] == pytest.approx(1995, abs=2)
    assert figures["floor_current_ua"] == pytest.approx(1000)


def test_settle_figures_fail_without_a_settle_fall():
    time, waves, final = known()
    waves["settle"] = waves["enable"].copy()
    with pytest.raises(ValueError):
        osc.settle_figures(time, waves, final)


def test_settle_figures_fail_on_a_falling_enable():
    time, waves, final = known()
    waves["enable"] = waves["enable"].max() - waves["enable"]
    with pytest.raises(ValueError):
        osc.settle_figures(time, waves, final)


def test_settle_figures_never_settle_against_a_wrong_final_current():
    # 10% off the trace's end: the whole span from EN's rise
    time, waves, _ = known()
    settle = osc.settle_figures(time, waves, -1.1e-3)["floor_settle_us"]
    assert time[-1] * 1e6 - 0.011 <= settle <= time[-1] * 1e6


def test_settle_figures_fail_on_a_missing_wave():
    time, waves, final = known()
    del waves["floor"]
    with pytest.raises(ValueError):
        osc.settle_figures(time, waves, final)


@pytest.mark.parametrize("name", ["bias_settle_garbled.txt", "bias_settle_absent.txt"])
def test_read_settle_fails_on_a_bad_file(name):
    with pytest.raises(ValueError):
        osc.read_settle(CASES / name)


def test_reference_figures_of_known_currents():
    figures = osc.reference_figures(-0.95e-3, -1e-3, {"low": -0.2e-3, "high": -0.3e-3})
    assert figures["ref_ratio"] == pytest.approx(0.95)
    assert figures["ref_mean_ua"] == pytest.approx(1000) and figures["ref_switched_ua"] == pytest.approx(950)
    assert figures["ref_held_low_ua"] == pytest.approx(200) and figures["ref_held_high_ua"] == pytest.approx(300)
    assert figures["ref_held_low_ratio"] == pytest.approx(0.2) and figures["ref_held_high_ratio"] == pytest.approx(0.3)
    # a switched current above the averaged one gives a ratio above 1
    assert osc.reference_figures(-1.05e-3, -1e-3, {})["ref_ratio"] == pytest.approx(1.05)


@pytest.mark.parametrize("switched, averaged, held", [
    (None, -1e-3, {}), (-1e-3, 0.0, {}), (-1e-3, math.nan, {}), (-1e-3, -1e-3, {"low": None}), (True, -1e-3, {})])
def test_reference_figures_fail_on_a_missing_or_garbled_current(switched, averaged, held):
    with pytest.raises(ValueError):
        osc.reference_figures(switched, averaged, held)


def test_switched_deck_starts_from_the_given_voltages():
    start = {name: 0.1 * index for index, name in enumerate((*osc.TOP_NODES, *osc.REFERENCE_NODES))}
    text = osc.settle_deck("tt", start=start)
    assert "refmean=0" in text and "refrun=1" in text and "bypass=1" in text and "final=1" in text
    assert ".ic v(pfloor)=0" in text and ".ic v(vreg)=0.1" in text
    assert f".ic v(xringref.{osc.REFERENCE_NODES[1]})=0.3" in text
    assert "\ntran 1p 2.0000e-07 0 5.0000e-12\n" in text and "from=1.0000e-07 to=2.0000e-07" in text
    # SETTLE high from the start
    values = settle_parameters(text, 1, 1)
    assert {level for _, level in source_points(text, "vsettle", values)} == {0.7}
    del start["psum"]
    with pytest.raises(ValueError):
        osc.settle_deck("tt", start=start)


@pytest.mark.parametrize("level", [0, 1])
def test_held_deck_holds_ref_at_its_level(level):
    text = osc.settle_deck("tt", held=level)
    assert "refmean=0" in text and "refrun=0" in text and f"reflevel={level}" in text
    assert "meas tran held_a avg i(viring) from=1.4000e-06 to=1.5000e-06" in text


FINAL_LOG = "floor_final_a = -1e-3\n" + "".join(f"node_{name} = 0.3\n" for name in (*osc.TOP_NODES, *osc.REFERENCE_NODES))


def test_reference_check_fails_without_the_switched_current(monkeypatch, tmp_path):
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: FINAL_LOG + "held_a = -2e-4\n")
    with pytest.raises(osc.spice.SimulationError):
        osc.reference_check("tt", tmp_path)


@pytest.mark.parametrize("part", [osc.floor_settling, osc.reference_check])
def test_both_parts_fail_without_the_final_current(monkeypatch, tmp_path, part):
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: "floor_final = -1e-3\n")
    with pytest.raises(osc.spice.SimulationError):
        part("tt", tmp_path)


def test_reference_check_fails_without_a_starting_voltage(monkeypatch, tmp_path):
    log = FINAL_LOG.replace("node_psum = 0.3\n", "") + "switched_a = -1e-3\nheld_a = -2e-4\n"
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(osc.spice.SimulationError, match="node_psum"):
        osc.reference_check("tt", tmp_path)


def test_floor_settling_fails_without_its_wave_file(monkeypatch, tmp_path):
    # a file left from an earlier run must not be read
    (tmp_path / "settle").mkdir()
    (tmp_path / "settle" / "settle.txt").write_text((CASES / "bias_settle_known.txt").read_text())
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: FINAL_LOG)
    with pytest.raises(ValueError):
        osc.floor_settling("tt", tmp_path)


def test_floor_settling_runs_the_averaged_view_alone(monkeypatch, tmp_path):
    names = []

    def fake_run(text, folder, name, minutes):
        names.append(name)
        assert "refmean=1" in text and Path(folder) == tmp_path / "settle"
        Path(folder).mkdir(parents=True, exist_ok=True)
        if name == "settle":
            (Path(folder) / "settle.txt").write_text((CASES / "bias_settle_known.txt").read_text())
        return FINAL_LOG

    monkeypatch.setattr(osc.spice, "run", fake_run)
    figures = osc.floor_settling("tt", tmp_path)
    assert names == ["final", "settle"]
    assert set(figures) == {"floor_settle_us", "floor_settled_at_fall_pct", "floor_injection_mv", "floor_injection_ppm",
                            "floor_current_ua"}
    assert figures["floor_current_ua"] == pytest.approx(1000)


def test_reference_check_runs_the_switched_view_from_the_final_point(monkeypatch, tmp_path):
    decks = {}

    def fake_run(text, folder, name, minutes):
        decks[name] = text
        assert Path(folder) == tmp_path / "reference"
        return {"final": FINAL_LOG, "switched": "switched_a = -1.01e-3\n"}.get(name, "held_a = -2.5e-4\n")

    monkeypatch.setattr(osc.spice, "run", fake_run)
    figures = osc.reference_check("tt", tmp_path)
    assert list(decks) == ["final", "switched", "held_low", "held_high"]
    assert ".ic v(xringref.psum)=0.3" in decks["switched"] and "\ntran 1p 2.0000e-07 0 5.0000e-12\n" in decks["switched"]
    assert "reflevel=0" in decks["held_low"] and "reflevel=1" in decks["held_high"]
    assert figures["ref_ratio"] == pytest.approx(1.01) and figures["ref_held_high_ratio"] == pytest.approx(0.25)
    assert all(name.startswith("ref_") for name in figures)


@pytest.mark.parametrize("option, part, figures", [
    ("--settle", "floor_settling", {"floor_settle_us": 1.5}),
    ("--reference", "reference_check", {"ref_ratio": 1.002, "ref_held_low_ratio": 0.3})])
def test_each_part_prints_only_its_own_figures(monkeypatch, capsys, option, part, figures):
    monkeypatch.setattr(osc, part, lambda corner, folder: figures)
    monkeypatch.setattr(sys, "argv", ["osc.py", option, "--corner", "tt"])
    osc.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {*figures, "cpu_minutes"}


def test_settle_and_reference_are_not_run_together(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["osc.py", "--settle", "--reference"])
    with pytest.raises(SystemExit):
        osc.main()


def source_points(text, name, values):
    """(time, level) points of a deck's pwl source, its braces evaluated with the given parameters."""
    line = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*(?:\n\+.*)*)\)$", text).group(1).replace("\n+", " ")
    numbers = [eval(part[1:-1], {}, values) if part.startswith("{") else float(part)
               for part in re.findall(r"\{[^}]*\}|\S+", line)]
    return list(zip(numbers[::2], numbers[1::2]))


def settle_parameters(text, final, bypass=0):
    values = {"vdd": 0.7, "final": final, "bypass": bypass, "max": max}
    units = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    for name, number, unit in re.findall(r"(?m)^\.param (enable_at|bias_state|edge)=([0-9.]+)([nup])$", text):
        values[name] = float(number) * units[unit]
    return values


def test_settle_deck_holds_settle_over_the_bias_state():
    text = osc.settle_deck("tt")
    assert "xringref REF EN SETTLE PCEIL PFLOOR VREG 0 dahtex_ringref_mean" in text
    assert "xldo EN SETTLE NCEIL VREG VREG VDD 0 dahtex_ldo" in text
    # EN at 10 ns and SETTLE falling 1024 REF cycles at 250 MHz later, with 100 ps edges
    values = settle_parameters(text, 0)
    assert sum(source_points(text, "ven", values), ()) == pytest.approx((0, 0, 10e-9, 0, 10.1e-9, 0.7))
    assert sum(source_points(text, "vsettle", values), ()) == pytest.approx(
        (0, 0, 10e-9, 0, 10.1e-9, 0.7, 4.106e-6, 0.7, 4.1061e-6, 0))
    assert "\n.csparam settle_stop={enable_at + bias_state + settled_run}\n" in text
    assert "\n.param settled_run=0.2u\n" in text and "\ntran 10p $&settle_stop 0 1n\n" in text
    # the averaged view with REF held
    assert "refmean=1" in text and "refrun=0" in text


def test_final_settle_deck_holds_enable_high_and_settle_low():
    text = osc.settle_deck("tt", final=True)
    values = settle_parameters(text, 1)
    assert {level for _, level in source_points(text, "ven", values)} == {0.7}
    assert {level for _, level in source_points(text, "vsettle", values)} == {0}
    control = text[text.index(".control"):]
    assert "\nalterparam final=1\nreset\nop\n" in control and "tran" not in control


def test_held_current_repeats_a_failed_run_without_noopiter(monkeypatch, tmp_path):
    texts = []

    def fake_run(text, folder, name, minutes):
        texts.append((name, text))
        if "noopiter" in text:
            raise osc.spice.SimulationError("ngspice exit code 1")
        return "held_a = -2.5e-4\n"

    monkeypatch.setattr(osc.spice, "run", fake_run)
    assert osc.held_current("tt", 1, tmp_path, "held_high") == -2.5e-4
    assert [name for name, _ in texts] == ["held_high", "held_high_plain"]
    assert "reltol=1e-5\n" in texts[1][1] and "noopiter" not in texts[1][1]


def test_held_current_keeps_the_first_run_when_it_converges(monkeypatch, tmp_path):
    names = []
    monkeypatch.setattr(osc.spice, "run", lambda text, folder, name, minutes: names.append(name) or "held_a = -1e-4\n")
    assert osc.held_current("tt", 0, tmp_path, "held_low") == -1e-4
    assert names == ["held_low"]


def test_held_current_gives_none_when_both_runs_lack_the_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(osc.spice, "run", lambda *args, **kwargs: "held = -1e-4\n")
    assert osc.held_current("tt", 0, tmp_path, "held_low") is None


def test_final_point_repeats_a_failed_run_without_noopiter(monkeypatch, tmp_path):
    texts = []

    def fake_run(text, folder, name, minutes):
        texts.append((name, text))
        if "noopiter" in text:
            raise osc.spice.SimulationError("ngspice exit code 1")
        return "floor_final_a = -8e-4\n"

    monkeypatch.setattr(osc.spice, "run", fake_run)
    assert osc.final_point("ff", tmp_path)["floor_final_a"] == -8e-4
    assert [name for name, _ in texts] == ["final", "final_plain"]
    assert "rshunt=1e10" in texts[1][1] and "noopiter" not in texts[1][1]


def test_final_point_fails_when_the_plain_run_fails_too(monkeypatch, tmp_path):
    def fake_run(text, folder, name, minutes):
        raise osc.spice.SimulationError("ngspice exit code 1")

    monkeypatch.setattr(osc.spice, "run", fake_run)
    with pytest.raises(osc.spice.SimulationError):
        osc.final_point("ff", tmp_path)


def test_only_the_final_operating_point_drops_the_node_shunts():
    assert "rshunt=1e10" in osc.settle_deck("tt", final=True) and "rshunt=1e9" not in osc.settle_deck("tt", final=True)
    assert "rshunt=1e9" in osc.settle_deck("tt") and "rshunt=1e9" in osc.settle_deck("tt", held=1)


# headroom

JUDGED_MV = {"ringref_vgs": 383.0, "ringref_follow": 160.0, "ringref_ffeed": 182.0, "ringref_pfallb": 195.0,
             "ringref_sinka": 223.0, "ringref_steal": 181.0, "v2i_floor2": 73.0, "v2i_feed2": 251.0, "v2i_gmp": 122.0,
             "v2i_gmn": 508.0, "v2i_tailp": 101.0, "v2i_mirout": 87.0}


def headroom_found(**changes):
    found = {"headroom_floor_mv": 73.0, "headroom_mirout_mv": 87.0, "headroom_gm_mv": 122.0, "headroom_tail_mv": 101.0,
             "headroom_device_v2i_floor1_mv": -118.0, "headroom_device_v2i_floor1_ua": -600.0,
             "headroom_device_ringref_foff_mv": -300.0, "headroom_device_ringref_foff_ua": 0.0}
    for device, margin in JUDGED_MV.items():
        found[f"headroom_device_{device}_mv"] = margin
        found[f"headroom_device_{device}_ua"] = -10.0
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_headroom_judges_its_own_devices_and_lists_every_one():
    figures = osc.headroom_figures(headroom_found(), [125])
    assert figures["headroom_mv"] == 73.0
    assert figures["headroom_device_v2i_floor1_mv"] == -118.0
    assert figures["headroom_device_ringref_foff_ua"] == 0.0


@pytest.mark.parametrize("floor, gm, worst", [(73.0, 122.0, 73.0), (122.0, 73.0, 73.0)])
def test_headroom_takes_the_least_in_either_order(floor, gm, worst):
    assert osc.headroom_figures(headroom_found(headroom_floor_mv=floor, headroom_gm_mv=gm), [125])["headroom_mv"] == worst


@pytest.mark.parametrize("changes", [{"headroom_gm_mv": None}, {"headroom_tail_mv": math.nan},
                                     {"headroom_device_v2i_floor2_ua": None}, {"headroom_device_v2i_floor1_mv": math.inf}])
def test_headroom_with_a_missing_or_garbled_figure_fails(changes):
    with pytest.raises(osc.spice.SimulationError):
        osc.headroom_figures(headroom_found(**changes), [125])


@pytest.mark.parametrize("follow, floor, worst", [(40.0, 73.0, 40.0), (73.0, 40.0, 40.0)])
def test_headroom_judges_the_ring_reference_in_either_order(follow, floor, worst):
    figures = osc.headroom_figures(headroom_found(headroom_device_ringref_follow_mv=follow,
                                                  headroom_device_v2i_floor2_mv=floor, headroom_floor_mv=floor), [125])
    assert figures["headroom_mv"] == worst
    assert figures["headroom_ringref_mv"] == follow
    assert figures["headroom_v2i_mv"] == floor


def test_headroom_leaves_out_the_excluded_devices():
    figures = osc.headroom_figures(headroom_found(headroom_device_ringref_fpref_mv=-12.0,
                                                  headroom_device_ringref_fpref_ua=-9.0), [125])
    assert figures["headroom_mv"] == 73.0
    assert figures["headroom_device_ringref_fpref_mv"] == -12.0


def test_headroom_with_an_unplaced_or_absent_device_fails():
    with pytest.raises(osc.spice.SimulationError):
        osc.headroom_figures(headroom_found(headroom_device_ringref_spare_mv=90.0, headroom_device_ringref_spare_ua=-1.0), [125])
    with pytest.raises(osc.spice.SimulationError):
        osc.headroom_figures(headroom_found(headroom_device_ringref_ffeed_mv=None, headroom_device_ringref_ffeed_ua=None), [125])
    other = osc.headroom_figures(headroom_found(headroom_device_ldo_pass_mv=-5.0, headroom_device_ldo_pass_ua=-900.0), [125])
    assert other["headroom_mv"] == 73.0


def test_headroom_places_every_device_of_the_ring_reference_and_the_v2i():
    root = Path(__file__).resolve().parent.parent / "ip"
    for cell, instance in [("ringref", "ringref"), ("ringref_mean", "ringref"), ("v2i", "v2i")]:
        body = osc.subcircuits((root / f"dahtex_{cell}.sp").read_text())[f"dahtex_{cell}"][1]
        labels = [f"{instance}_{device[0].lower()[1:]}" for device in body]
        assert labels
        assert [label for label in labels if label not in osc.HEADROOM_JUDGED and label not in osc.HEADROOM_EXCLUDED] == []
    assert not set(osc.HEADROOM_JUDGED) & set(osc.HEADROOM_EXCLUDED)


def test_headroom_at_the_wrong_temperature_fails():
    with pytest.raises(osc.spice.SimulationError):
        osc.headroom_figures(headroom_found(), [-40])
    with pytest.raises(osc.spice.SimulationError):
        osc.headroom_figures(headroom_found(), [-40], temperature=125)
    assert osc.headroom_figures(headroom_found(), [-40], temperature=-40)["headroom_mv"] == 73.0


def test_headroom_lists_the_ring_domain_devices_with_their_nodes():
    devices = osc.headroom_devices((CASES / "headroom_deck.sp").read_text(), (CASES / "headroom_library.sp").read_text())
    assert devices == [("xringref", "npsuma", "v(xringref.psumb)", "v(vdd)"),
                       ("xv2i", "nfloor1", "v(xv2i.floormid)", "v(vdd)"),
                       ("xv2i", "nfloor2", "v(iring)", "v(xv2i.floormid)"),
                       ("xv2i", "ntailp", "v(xv2i.srcp)", "0")]
    lines = osc.headroom_lines(devices[2:3])
    assert lines[0] == "let dev_mv = 1000 * (abs(v(iring) - v(xv2i.floormid)) - abs(@n.xv2i.nfloor2[vdssat]))"
    assert lines[1] == 'echo "headroom_device_v2i_floor2_mv = $&dev_mv"'


def test_headroom_without_the_cells_or_with_wrong_ports_fails():
    deck = (CASES / "headroom_deck.sp").read_text()
    with pytest.raises(ValueError):
        osc.headroom_devices(deck, "* no cells\n")
    with pytest.raises(ValueError):
        osc.headroom_devices(deck.replace("xv2i VCP VCN", "xv2i VCN"), (CASES / "headroom_library.sp").read_text())


def test_headroom_point_is_the_crossings_own_only_when_asked():
    assert osc.headroom_point("tt", {}) == (0.665, 125)
    assert osc.headroom_point("tt", {osc.HEADROOM_OWN: "0"}) == (0.665, 125)
    assert osc.headroom_point("tt", {osc.HEADROOM_OWN: "1"}) == (0.7, 25)
    with pytest.raises(ValueError):
        osc.headroom_point("tt", {osc.HEADROOM_OWN: "yes"})


@pytest.mark.parametrize("first, second", [(73.0, 90.0), (90.0, 73.0)])
def test_headroom_conducting_leaves_out_devices_that_are_off(first, second):
    figures = {"headroom_device_a_mv": first, "headroom_device_a_ua": 10.0,
               "headroom_device_b_mv": second, "headroom_device_b_ua": -10.0,
               "headroom_device_c_mv": -300.0, "headroom_device_c_ua": 0.01}
    margins, worst = osc.headroom_conducting(figures)
    assert set(margins) == {"a", "b"}
    assert margins[worst] == 73.0
    with pytest.raises(ValueError):
        osc.headroom_conducting({"headroom_device_a_mv": 1.0})
