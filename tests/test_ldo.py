"""Arithmetic of the supply regulator's bench, without ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import ldo  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = np.logspace(5, 9, 81)


def two_pole_loop(frequency, gain, first_hz, second_hz):
    s = 1j * np.asarray(frequency) / 1.0
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_rejection_is_supply_over_rail_in_db():
    assert ldo.rejection_db(np.array([1.0 + 0j]), np.array([0.1 + 0j]))[0] == pytest.approx(20)
    # a rail that moves more than the supply gives a negative rejection, not its inverse
    assert ldo.rejection_db(np.array([0.1j]), np.array([0.2 + 0j]))[0] == pytest.approx(-20 * math.log10(2))


def test_worst_in_band_ignores_points_outside_it_in_both_orders():
    frequency = np.array([1e4, 1e5, 1e7, 1e9, 1e10])
    low_first = np.array([1.0, 15.0, 12.0, 25.0, 2.0])
    assert ldo.worst_in_band(frequency, low_first) == (12.0, 1e7)
    high_first = np.array([2.0, 12.0, 15.0, 25.0, 1.0])
    assert ldo.worst_in_band(frequency, high_first) == (12.0, 1e5)


def test_worst_in_band_needs_the_whole_band():
    with pytest.raises(ValueError):
        ldo.worst_in_band(np.array([1e5, 1e8]), np.array([20.0, 30.0]))
    with pytest.raises(ValueError):
        ldo.worst_in_band(np.array([1e9, 1e5]), np.array([20.0, 30.0]))


def test_value_at_interpolates_in_log_frequency():
    assert ldo.value_at([1e6, 1e8], [10.0, 30.0], 1e7) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        ldo.value_at([1e6, 1e8], [10.0, 30.0], 1e9)


def test_phase_margin_of_a_two_pole_loop():
    # 100 / ((1 + s/1 kHz)(1 + s/100 kHz)) crosses unity near 78.6 kHz, where the second pole
    # leaves 180 - 90 - 38.2 = 51.8 degrees
    frequency = np.logspace(2, 8, 601)
    margin = ldo.phase_margin(frequency, two_pole_loop(frequency, 100, 1e3, 1e5))
    # |T| = 1 where (1 + y)(1 + y / 1e4) = 1e4 with y = (f / 1 kHz)^2
    y = (-(1 + 1e-4) + math.sqrt((1 + 1e-4) ** 2 + 4e-4 * (1e4 - 1))) / 2e-4
    crossing = math.sqrt(y) * 1e3
    expected = 180 - math.degrees(math.atan(crossing / 1e3)) - math.degrees(math.atan(crossing / 1e5))
    assert margin == pytest.approx(expected, abs=0.3)
    # twice the gain pushes the crossing up and the margin down
    assert ldo.phase_margin(frequency, two_pole_loop(frequency, 200, 1e3, 1e5)) < margin - 5


def test_phase_margin_takes_the_worst_of_several_crossings():
    frequency = np.array([1e5, 1e6, 2e6, 1e7, 2e7, 1e8])
    # crosses down at 1.5 MHz with 100 degrees, up again, and down at 15 MHz with 40 degrees
    loop = np.array([10, 2, 0.5, 2, 0.5, 0.1]) * np.exp(1j * np.radians([-10, -70, -90, -120, -160, -170]))
    assert ldo.phase_margin(frequency, loop) == pytest.approx(180 - 140, abs=1e-6)
    # the same with the poorer crossing first
    loop = np.array([10, 2, 0.5, 2, 0.5, 0.1]) * np.exp(1j * np.radians([-10, -130, -150, -120, -100, -170]))
    assert ldo.phase_margin(frequency, loop) == pytest.approx(180 - 140, abs=1e-6)


def test_phase_margin_refuses_a_loop_without_negative_feedback_or_crossing():
    frequency = np.logspace(5, 9, 41)
    with pytest.raises(ValueError):
        ldo.phase_margin(frequency, -two_pole_loop(frequency, 100, 1e6, 1e8))
    with pytest.raises(ValueError):
        ldo.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e6, 1e8))
    with pytest.raises(ValueError):
        ldo.phase_margin(frequency, np.full(frequency.size, 50 + 0j))


def test_settle_time_counts_from_the_start_to_the_last_exit():
    time = np.linspace(0, 1e-6, 1001)
    rail = 0.68 * (1 - 0.5 * np.exp(-time / 50e-9))
    # 1% of 0.68 V reached when 0.5 exp(-t / 50 ns) = 0.01: 50 ns ln 50 = 195.6 ns
    assert ldo.settle_time(time, rail, 0.0, 0.68) == pytest.approx(50e-9 * math.log(50), abs=1.5e-9)
    assert ldo.settle_time(time, rail, 100e-9, 0.68) == pytest.approx(50e-9 * math.log(50) - 100e-9, abs=1.5e-9)
    # an overshoot from above settles the same way
    above = 0.68 * (1 + 0.5 * np.exp(-time / 50e-9))
    assert ldo.settle_time(time, above, 0.0, 0.68) == pytest.approx(50e-9 * math.log(50), abs=1.5e-9)


def test_settle_time_fails_on_a_trace_that_never_settles():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        ldo.settle_time(time, np.full(time.size, 0.60), 0.0, 0.68)
    with pytest.raises(ValueError):
        ldo.settle_time(time, np.full(time.size, 0.68), 0.0, 0.0)
    with pytest.raises(ValueError):
        ldo.settle_time(time, np.full(time.size, 0.68), 2e-6, 0.68)


def point(worst, tone, margin, quiescent, ring):
    return {"psrr_worst_db": worst, "psrr_10mhz_db": tone, "phase_margin_deg": margin, "quiescent_a": quiescent,
            "ring_a": ring, "psrr_worst_hz": 1e7, "loop_gain_db": 40.0, "drop_mv": 20.0}


def test_summary_takes_the_worse_control_in_both_orders():
    least = point(12.0, 25.0, 70.0, 100e-6, 1.0e-3)
    largest = point(9.0, 31.0, 50.0, 120e-6, 2.0e-3)
    for points in ([least, largest], [largest, least]):
        figures = ldo.summary(points)
        assert figures["psrr_worst_db"] == 9.0
        assert figures["psrr_10mhz_db"] == 25.0
        assert figures["phase_margin_deg"] == 50.0
        # 100 uA against 1 mA is the larger share
        assert figures["iq_pct"] == pytest.approx(10.0)


def test_summary_needs_both_ends():
    with pytest.raises(ValueError):
        ldo.summary([point(12.0, 25.0, 70.0, 100e-6, 1.0e-3)])


def test_reading_a_garbled_or_truncated_file_fails():
    with pytest.raises(ValueError):
        ldo.read_complex(CASES / "ldo_garbled.txt", 2)
    with pytest.raises(ValueError):
        ldo.read_complex(CASES / "ldo_truncated.txt", 2)
    with pytest.raises(ValueError):
        ldo.read_wrdata(CASES / "ldo_garbled.txt", 2)
    with pytest.raises(ValueError):
        ldo.read_complex(CASES / "ldo_missing.txt", 2)


def test_reading_pairs_of_complex_columns(tmp_path):
    rows = [f"{f:.6e} {0.5:.6e} {f:.6e} {-0.25:.6e} {f:.6e} {0.01:.6e} {f:.6e} {0.02:.6e}" for f in (1e5, 1e6)]
    path = tmp_path / "rejection"
    path.write_text("\n".join(rows) + "\n")
    frequency, (supply, rail) = ldo.read_complex(path, 2)
    assert list(frequency) == [1e5, 1e6]
    assert supply[0] == 0.5 - 0.25j and rail[1] == 0.01 + 0.02j
