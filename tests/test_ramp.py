import shutil
from pathlib import Path

import numpy as np
import pytest

from model import ramp
from model.params import corner_parameters, read_values

CASES = Path(__file__).parent / "cases"
RING = CASES / "ramp_osc.txt"


def three_bands(**changes):
    values = {"centre_ghz_b20": 6.3, "centre_ghz_b21": 6.0, "centre_ghz_b22": 5.7, "kvco_ghz_per_v_b21": 1.8,
              "centre_cold_ghz_b21": 5.9, "centre_hot_ghz_b21": 6.2}
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("params")
    shutil.copy(RING, path / "osc-tt.txt")
    return path


# A trim of the product's order, fixed here so that the tests don't follow the product's K
TRIM = 4194


@pytest.fixture(scope="module")
def typical(folder):
    return read_values(folder / "osc-tt.txt"), corner_parameters("tt", folder)


# Temperature interpolation

def test_centre_and_gain_at_both_ends_and_between():
    drift = ramp.Drift(three_bands(), 25)
    assert drift.centre_hz(21, -40) == pytest.approx(5.9e9)
    assert drift.centre_hz(21, 25) == pytest.approx(6.0e9)
    assert drift.centre_hz(21, 125) == pytest.approx(6.2e9)
    assert drift.centre_hz(21, -7.5) == pytest.approx(5.95e9)
    assert drift.centre_hz(21, 75) == pytest.approx(6.1e9)
    assert drift.gain_hz_per_v(21, 125) == pytest.approx(1.8e9 * 6.2 / 6.0)
    assert drift.gain_hz_per_v(21, -40) == pytest.approx(1.8e9 * 5.9 / 6.0)


@pytest.mark.parametrize("own_c, end", [(125, "hot"), (-40, "cold")])
def test_corner_at_an_end_uses_the_end_and_catches_a_swap(own_c, end):
    matching = three_bands(**{f"centre_{end}_ghz_b21": 6.01})
    drift = ramp.Drift(matching, own_c)
    other = 5.9 if end == "hot" else 6.2
    assert drift.centre_hz(21, own_c) == pytest.approx(6.01e9)
    assert drift.centre_hz(21, 42.5) == pytest.approx((6.01e9 + other * 1e9) / 2)

    swapped = three_bands(centre_cold_ghz_b21=6.2, centre_hot_ghz_b21=5.9)
    with pytest.raises(ValueError, match=end):
        ramp.Drift(swapped, own_c).centre_hz(21, 42.5)


def test_band_without_cold_or_hot_is_not_ramped(typical):
    values, parameters = typical
    drift = ramp.Drift(three_bands(), 25)
    assert drift.ramped(21) and not drift.ramped(20)
    with pytest.raises(ValueError, match="centre_cold_ghz_b20"):
        drift.centre_hz(20, 25)
    with pytest.raises(ValueError):
        ramp.Drift(values, 25).centre_hz(21, 130)
    with pytest.raises(ValueError, match="band 5"):
        ramp.ramp("tt", parameters, ramp.Drift(values, 25), 5, "above", -40, 125, TRIM)


# Worst lock points

def test_lock_points_known_answer():
    drift = ramp.Drift(three_bands(), 25)
    points = drift.lock_points(21, 25)
    assert points["above"] == pytest.approx(6.15e9 * 257 / 256)
    assert points["below"] == pytest.approx(5.85e9 * 255 / 256)

    cold = drift.lock_points(21, -40)
    assert cold["above"] == pytest.approx((5.9e9 + 5.9e9 * 6.3 / 6.0) / 2 * 257 / 256)
    assert cold["below"] == pytest.approx((5.9e9 + 5.9e9 * 5.7 / 6.0) / 2 * 255 / 256)
    with pytest.raises(ValueError):
        ramp.Drift({"centre_ghz_b0": 11.0, "centre_cold_ghz_b0": 11.0, "centre_hot_ghz_b0": 11.0}, 25).lock_points(0, 25)


def test_control_needed_at_the_far_end():
    drift = ramp.Drift(three_bands(), 25)
    above = 6.15e9 * 257 / 256 * 5.9 / 6.0
    assert drift.end_control(21, "above", -40, 125) == pytest.approx((above - 6.2e9) / (1.8e9 * 6.2 / 6.0))
    below = 5.85e9 * 255 / 256 * 6.2 / 6.0
    assert drift.end_control(21, "below", 125, -40) == pytest.approx((below - 5.9e9) / (1.8e9 * 5.9 / 6.0))
    assert drift.end_control(21, "below", 125, -40) > 0 > drift.end_control(21, "above", -40, 125)


def test_bands_picks_the_least_margin_then_the_worst_ramp():
    values = three_bands(centre_ghz_b19=6.6, centre_ghz_b23=5.4, kvco_ghz_per_v_b20=1.9, kvco_ghz_per_v_b22=1.7,
                         drift_margin_band=21)
    flat = dict(values, centre_cold_ghz_b20=6.3, centre_hot_ghz_b20=6.3, centre_cold_ghz_b22=5.7, centre_hot_ghz_b22=5.7)
    assert ramp.ramp_bands(flat, ramp.Drift(flat, 25)) == [21]
    for steep, calm in ((20, 22), (22, 20)):
        centre = values[f"centre_ghz_b{steep}"]
        changed = dict(flat, **{f"centre_cold_ghz_b{steep}": centre * 0.95, f"centre_hot_ghz_b{steep}": centre * 1.05})
        assert ramp.ramp_bands(changed, ramp.Drift(changed, 25)) == [21, steep]
    with pytest.raises(ValueError, match="drift_margin_band"):
        ramp.ramp_bands(three_bands(), ramp.Drift(three_bands(), 25))
    with pytest.raises(ValueError, match="no cold or hot"):
        ramp.ramp_bands(dict(flat, drift_margin_band=19), ramp.Drift(flat, 25))


# Runs on the made-up ring

def test_small_drift_holds_and_tracks(typical):
    values, parameters = typical
    drift = ramp.Drift(values, 25)
    result = ramp.ramp("tt", parameters, drift, 21, "above", -40, 125, TRIM, rate_c_per_us=5)
    assert result.holds and result.slips == 0 and result.lost_at_c is None
    assert result.final_vdiff_v == pytest.approx(drift.end_control(21, "above", -40, 125), abs=2e-3)
    assert result.final_vdiff_v < 0

    # a frequency ramp gives the type II loop a steady phase error of df/dt T C / (2 Icp Kvco)
    slope = (drift.centre_hz(21, 25) - drift.centre_hz(21, -40)) / 65 * 5e6
    capacitance = parameters.c1_farads + parameters.c2_farads
    pump = result.code * parameters.pump_amps_per_code
    expected = slope / result.reference_hz * capacitance / (2 * pump * drift.gain_hz_per_v(21, -40))
    assert result.largest_error_s == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("side, start_c, stop_c, key, factor", [("below", -40, 125, "hot", 1.10),
                                                                ("above", 125, -40, "cold", 0.90)])
def test_drift_beyond_the_tuning_is_lost(typical, side, start_c, stop_c, key, factor):
    values, parameters = typical
    drift = ramp.Drift(dict(values, **{f"centre_{key}_ghz_b21": values["centre_ghz_b21"] * factor}), 25)
    result = ramp.ramp("tt", parameters, drift, 21, side, start_c, stop_c, TRIM)
    assert not result.holds
    assert result.largest_vdiff_v >= ramp.TUNING_V

    temperatures = np.linspace(start_c, stop_c, 3301)
    lock = drift.lock_points(21, start_c)[side]
    needed = np.array([(lock - drift.centre_hz(21, t)) / drift.gain_hz_per_v(21, t) for t in temperatures])
    crossing = temperatures[np.argmax(np.abs(needed) >= ramp.TUNING_V)]
    assert result.lost_at_c == pytest.approx(crossing, abs=1.0)


def test_implausible_gain_ends_in_cal_fail(typical):
    # At 0.2 of the gain the code before its clamp is about 81, which the pump can't reach.
    values, parameters = typical
    drift = ramp.Drift(dict(values, kvco_ghz_per_v_b21=values["kvco_ghz_per_v_b21"] * 0.2), 25)
    result = ramp.ramp("tt", parameters, drift, 21, "above", -40, 125, TRIM)
    assert result.note == "CAL_FAIL" and not result.holds


# Command

def test_command_writes_the_record(folder, tmp_path):
    out = tmp_path / "ramp.md"
    assert ramp.main(["--corners", "tt", "--params", str(folder), "--out", str(out), "--rate", "10"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("Generated by `make ramp` (`python3 -m model.ramp`)") and "osc-tt.txt" in lines[0]
    rows = [line for line in lines if line.startswith("| tt |")]
    assert len(rows) == 4 and all(row.endswith("| yes |") for row in rows)
    assert "4 of 4 runs hold lock." in lines


@pytest.mark.parametrize("edit", ["centre_hot_ghz_b21", "centre_cold_ghz_b21", "drift_margin_band", "garbled", "gone"])
def test_command_fails_on_a_bad_file(tmp_path, edit):
    folder = tmp_path / "params"
    folder.mkdir()
    text = RING.read_text()
    if edit == "garbled":
        text = text.replace("centre_hot_ghz_b21 = ", "centre_hot_ghz_b21 = 6.3x")
    elif edit != "gone":
        text = "\n".join(line for line in text.splitlines() if not line.startswith(f"{edit} "))
    if edit != "gone":
        (folder / "osc-tt.txt").write_text(text)
    out = tmp_path / "ramp.md"
    assert ramp.main(["--corners", "tt", "--params", str(folder), "--out", str(out)]) == 1
    record = out.read_text()
    assert "could not be made" in record and "0 of 0 runs hold lock." in record
