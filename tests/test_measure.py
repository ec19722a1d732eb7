"""Unit tests of bench.measure on signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure

CASES = Path(__file__).resolve().parent / "cases"
TIME = [0, 1e-10, 2e-10, 3e-10, 4e-10]
OUTPUT = [0, 0.35, 0.7, 0.35, 0]
SUPPLY = [-1e-3, -2e-3, -3e-3, -2e-3, -1e-3]
PERIOD = 4e-9


def modulated_edges(output_frequency, index, modulation_frequency, count, phase=0.0):
    """Rising edges of a clock whose phase is 2*pi*f*t + index*sin(2*pi*fm*t + phase)."""
    cycles = np.arange(count)
    edges = cycles / output_frequency
    for _ in range(30):
        modulation = index * np.sin(2 * np.pi * modulation_frequency * edges + phase)
        edges = (cycles - modulation / (2 * np.pi)) / output_frequency
    return edges


# wrdata files

@pytest.mark.parametrize("name", ["paired", "single", "named"])
def test_read_wrdata_layouts(name):
    time, (output, supply) = measure.read_wrdata(CASES / f"measure_{name}.txt", 2)
    np.testing.assert_allclose(time, TIME, rtol=0, atol=1e-22)
    np.testing.assert_allclose(output, OUTPUT, rtol=0, atol=1e-12)
    np.testing.assert_allclose(supply, SUPPLY, rtol=0, atol=1e-15)


def test_read_wrdata_accepts_rounded_repeated_time():
    time, vectors = measure.read_wrdata(CASES / "measure_repeated.txt", 2)
    assert time[2] == time[3] == 2e-10
    assert len(vectors) == 2


@pytest.mark.parametrize("name, count", [
    ("missing", 2),
    ("empty", 2),
    ("garbled", 2),
    ("nan", 2),
    ("short", 2),
    ("backwards", 2),
    ("ragged", 2),
    ("skewed", 2),
    ("paired", 4),
    ("paired", 1),
    ("paired", 0),
])
def test_read_wrdata_rejects(name, count):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / f"measure_{name}.txt", count)


# crossings

def test_crossings_rise_and_fall():
    time = [0, 1, 2, 3, 4]
    value = [0, 1, 0, 1, 0]
    np.testing.assert_allclose(measure.crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(time, value, 0.25, "fall"), [1.75, 3.75])
    np.testing.assert_allclose(measure.crossings(time, value, 0.25), [0.25, 2.25])


def test_crossings_of_a_sine():
    time = np.linspace(0, 2.9e-9, 2901) + 0.3e-12
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * time)
    np.testing.assert_allclose(measure.crossings(time, value, 0.35, "rise"), [1e-9, 2e-9], atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, value, 0.35, "fall"), [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)


def test_crossings_sample_on_level_counts_once():
    time = [0, 1, 2, 3]
    value = [0, 0.5, 1, 0]
    np.testing.assert_allclose(measure.crossings(time, value, 0.5, "rise"), [1])
    np.testing.assert_allclose(measure.crossings(time, value, 0.5, "fall"), [2.5])


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1], [0, 1, 0], "rise"),
    ([0], [0], "rise"),
    ([], [], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
])
def test_crossings_rejects(time, value, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, edge)


# phase errors

def test_phase_errors_sign_follows_lag():
    reference = np.arange(6) * PERIOD
    np.testing.assert_allclose(measure.phase_errors(reference, reference + 30e-12, PERIOD), [30e-12] * 6, atol=1e-18)
    np.testing.assert_allclose(measure.phase_errors(reference, reference - 30e-12, PERIOD), [-30e-12] * 6, atol=1e-18)


def test_phase_errors_pick_the_nearest_edge_either_side():
    reference = np.arange(6) * PERIOD
    offsets = np.array([30e-12, -50e-12, 1.9e-9, -1.9e-9, 10e-12, -20e-12])
    errors = measure.phase_errors(reference, reference + offsets, PERIOD)
    np.testing.assert_allclose(errors, offsets, atol=1e-18)


def test_phase_errors_drop_unpaired_ends():
    reference = np.arange(10) * PERIOD
    divided = reference[2:8] + 40e-12
    errors = measure.phase_errors(reference, divided, PERIOD)
    np.testing.assert_allclose(errors, [40e-12] * 6, atol=1e-18)


def test_phase_errors_reject_missing_divided_edge():
    reference = np.arange(8) * PERIOD
    divided = np.delete(reference + 20e-12, 4)
    with pytest.raises(ValueError, match="no DIV edge"):
        measure.phase_errors(reference, divided, PERIOD)


def test_phase_errors_reject_extra_divided_edge():
    reference = np.arange(8) * PERIOD
    divided = np.sort(np.append(reference + 20e-12, 3.5 * PERIOD))
    with pytest.raises(ValueError, match="no REF edge"):
        measure.phase_errors(reference, divided, PERIOD)


def test_phase_errors_reject_a_faster_divider():
    reference = np.arange(8) * PERIOD
    divided = np.arange(9) * PERIOD * 0.9
    with pytest.raises(ValueError):
        measure.phase_errors(reference, divided, PERIOD)


@pytest.mark.parametrize("reference, divided, period", [
    ([], [0.0], PERIOD),
    ([0.0], [], PERIOD),
    ([0.0, PERIOD], [10e-12, PERIOD], 0),
    ([0.0, PERIOD], [10e-12, PERIOD], np.nan),
    ([PERIOD, 0.0], [10e-12, PERIOD], PERIOD),
    ([0.0, np.nan], [10e-12, PERIOD], PERIOD),
    ([0.0, PERIOD], [10 * PERIOD, 11 * PERIOD], PERIOD),
])
def test_phase_errors_reject_bad_input(reference, divided, period):
    with pytest.raises(ValueError):
        measure.phase_errors(reference, divided, period)


# held cycles

def test_held_cycles_counts_back_to_the_last_excursion():
    errors = np.array([50, 5, -12, 3, -4, 9]) * 1e-12
    assert measure.held_cycles(errors) == 3
    assert measure.held_cycles(errors[::-1]) == 0
    assert measure.held_cycles(errors, limit=20e-12) == 5
    assert measure.held_cycles(np.array([-30, 10, -10]) * 1e-12) == 2
    assert measure.held_cycles([1e-12, -1e-12]) == 2


@pytest.mark.parametrize("errors, limit", [([], 10e-12), ([0.0, np.nan], 10e-12), ([0.0], 0), ([0.0], -1e-12)])
def test_held_cycles_rejects(errors, limit):
    with pytest.raises(ValueError):
        measure.held_cycles(errors, limit)


# frequency, period and Kvco

def test_frequency_and_period():
    edges = np.arange(11) * 160e-12 + 3e-9
    assert measure.mean_period(edges) == pytest.approx(160e-12, rel=1e-12)
    assert measure.frequency(edges) == pytest.approx(6.25e9, rel=1e-12)
    assert measure.mean_period([0, 1, 3]) == pytest.approx(1.5)


@pytest.mark.parametrize("edges", [[], [1e-9], [0, 2e-9, 1e-9], [0, 1e-9, 1e-9], [0, np.inf]])
def test_frequency_rejects(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)


def test_kvco_slope_and_sign():
    controls = np.array([0.30, 0.35, 0.40])
    assert measure.kvco(5e9 + 3e9 * controls, controls) == pytest.approx(3e9, rel=1e-12)
    assert measure.kvco(7e9 - 3e9 * controls, controls) == pytest.approx(-3e9, rel=1e-12)
    assert measure.kvco([6.0e9, 6.2e9, 6.3e9], [0.30, 0.35, 0.40]) == pytest.approx(3e9, rel=1e-12)


@pytest.mark.parametrize("frequencies, controls", [
    ([6e9], [0.3]),
    ([6e9, 6.1e9], [0.3, 0.35, 0.4]),
    ([6e9, 6.1e9], [0.35, 0.35]),
    ([6e9, np.nan], [0.3, 0.35]),
])
def test_kvco_rejects(frequencies, controls):
    with pytest.raises(ValueError):
        measure.kvco(frequencies, controls)


# reference spur

@pytest.mark.parametrize("output_frequency, periods, phase", [
    (6.25e9, 10.4, 0.0),
    (6.25e9, 3.0, 1.0),
    (6.1e9, 7.7, 2.0),
    (5.0e9, 20.0, -0.5),
])
def test_spur_of_known_modulation(output_frequency, periods, phase):
    count = int(periods * output_frequency / 250e6)
    for index in (0.02, 0.04):
        edges = 1e-9 + modulated_edges(output_frequency, index, 250e6, count, phase)
        assert measure.reference_spur_dbc(edges, 250e6) == pytest.approx(20 * math.log10(index / 2), abs=0.3)


def test_spur_doubles_with_index():
    small = measure.reference_spur_dbc(modulated_edges(6.25e9, 0.01, 250e6, 300), 250e6)
    large = measure.reference_spur_dbc(modulated_edges(6.25e9, 0.02, 250e6, 300), 250e6)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_ignores_other_tones():
    harmonic = modulated_edges(6.25e9, 0.02, 500e6, 260)
    assert measure.reference_spur_dbc(harmonic, 250e6) < -80
    clean = np.arange(260) / 6.25e9
    assert measure.reference_spur_dbc(clean, 250e6) < -150


def test_spur_of_an_exact_clock_is_the_floor():
    # edges on a binary grid fit a tone of exactly zero
    exact = np.arange(260) * 2.0**-33
    assert measure.reference_spur_dbc(exact, 2.0**33 / 32) == measure.SPUR_FLOOR_DBC
    assert measure.reference_spur_dbc(np.arange(260) / 6.25e9, 250e6) == measure.SPUR_FLOOR_DBC
    assert measure.reference_spur_dbc(modulated_edges(6.25e9, 2e-9, 250e6, 300), 250e6) \
        == pytest.approx(20 * math.log10(1e-9), abs=0.3)


@pytest.mark.parametrize("edges, reference_frequency", [
    (np.arange(37) / 6.25e9, 250e6),
    (np.arange(260) / 6.25e9, 4e9),
    (np.arange(260) / 6.25e9, 0),
    ([], 250e6),
    (np.append(np.arange(260) / 6.25e9, np.nan), 250e6),
])
def test_spur_rejects(edges, reference_frequency):
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges, reference_frequency)


# supply power

def test_power_sign_follows_ngspice_current():
    time, (_, supply) = measure.read_wrdata(CASES / "measure_single.txt", 2)
    delivered = measure.average_power(time, supply, 0.7, time[0], time[-1])
    assert delivered == pytest.approx(0.7 * 2e-3, rel=1e-9)
    absorbed = measure.average_power(time, supply, 0.7, time[0], time[-1], delivered=False)
    assert absorbed == pytest.approx(-0.7 * 2e-3, rel=1e-9)


def test_power_window_between_samples():
    time = np.array([0, 2e-9, 4e-9])
    current = -1e-3 * time / 1e-9
    assert measure.average_power(time, current, 0.7, 1e-9, 3e-9) == pytest.approx(0.7 * 2e-3, rel=1e-12)
    assert measure.average_power(time, current, 0.7, 0.5e-9, 0.9e-9) == pytest.approx(0.7 * 0.7e-3, rel=1e-12)


def test_power_with_sampled_voltage():
    time = np.array([0, 1e-9, 2e-9])
    voltage = np.array([0.7, 0.6, 0.7])
    current = np.array([-1e-3, -2e-3, -1e-3])
    assert measure.average_power(time, current, voltage, 0, 2e-9) == pytest.approx((0.7e-3 + 1.2e-3) / 2, rel=1e-12)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0, 1e-9], [-1e-3, -1e-3], 0.5e-9, 0.5e-9),
    ([0, 1e-9], [-1e-3, -1e-3], 0.8e-9, 0.2e-9),
    ([0, 1e-9], [-1e-3, -1e-3], 0, 2e-9),
    ([0, 1e-9], [-1e-3, -1e-3], -1e-9, 1e-9),
    ([0, 1e-9], [-1e-3], 0, 1e-9),
    ([0], [-1e-3], 0, 0),
    ([0, 1e-9], [-1e-3, np.nan], 0, 1e-9),
])
def test_power_rejects(time, current, start, stop):
    with pytest.raises(ValueError):
        measure.average_power(time, current, 0.7, start, stop)


# model match

def decay(time_constant, lead=200e-12, cycles=200):
    return lead * np.exp(-np.arange(cycles) / time_constant)


def test_match_against_the_measured_offset_is_zero():
    transistors = decay(12)
    assert measure.match_error_pct(transistors, transistors + 5.6e-12, 5.6e-12) == pytest.approx(0, abs=1e-9)


def test_offset_not_taken_counts_as_error():
    transistors = decay(12)
    assert measure.match_error_pct(transistors, transistors + 5.6e-12) > 10


def test_the_model_is_not_shifted_to_the_transistors():
    # An offset in the model is error, since only the transistors' trace is taken less its offset.
    transistors = decay(12)
    assert measure.match_error_pct(transistors + 5.6e-12, transistors) > 10


def test_match_of_doubled_loop_gain_fails():
    transistors, model = decay(12), decay(6)
    assert measure.match_error_pct(model, transistors) > 30
    assert measure.match_error_pct(transistors, model) > 30


def test_match_known_ratio_in_both_orders():
    # The first sample is the shared start and is left out.
    transistors = np.array([9, 4, 2, 1, 0, 0, 0, 0]) * 1e-12
    model = 2 * transistors - 5e-12 * (np.arange(8) == 0)
    assert measure.match_error_pct(model, transistors) == pytest.approx(100, rel=1e-12)
    assert measure.match_error_pct(transistors, model) == pytest.approx(50, rel=1e-12)


def test_match_of_the_wrong_sign_is_200_percent():
    transistors = decay(12)
    assert measure.match_error_pct(-transistors, transistors) == pytest.approx(200, rel=1e-12)


def test_match_leaves_out_the_first_sample():
    transistors = decay(12)
    model = transistors.copy()
    model[0] = -1e-9
    assert measure.match_error_pct(model, transistors) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("model, transistors, offset", [
    ([1, 2, 3, 4, 5], [1, 2, 3, 4], 0),
    ([1, 2, 3], [1, 2, 3], 0),
    ([1, 2, np.nan, 4], [1, 2, 3, 4], 0),
    ([1, 2, 3, 4], [5, 2, 2, 2], 2),
    ([1, 2, 3, 4], [1, 2, 3, 4], np.nan),
    ([1, 2, 3, 4], [1, 2, "x", 4], 0),
])
def test_match_rejects(model, transistors, offset):
    with pytest.raises(ValueError):
        measure.match_error_pct(model, transistors, offset)


# tone deviation

def tone_edges(mean_hz, peak_hz, tone_hz, stop, drift=0.0):
    """Edges of a clock whose frequency is mean + drift t + peak sin(2 pi tone t)."""
    time = np.linspace(0, stop, 400001)
    rate = mean_hz + drift * time + peak_hz * np.sin(2 * np.pi * tone_hz * time)
    cycles = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


def test_tone_deviation_known_answer():
    edges = tone_edges(6.25e9, 30e6, 10e6, 300e-9)
    assert measure.tone_deviation(edges, 10e6, 50e-9) == pytest.approx(30e6, rel=0.02)


def test_tone_deviation_ignores_drift_and_other_tones():
    edges = tone_edges(6.25e9, 12e6, 10e6, 300e-9, drift=1e14)
    assert measure.tone_deviation(edges, 10e6, 50e-9) == pytest.approx(12e6, rel=0.03)
    assert measure.tone_deviation(edges, 30e6, 50e-9) < 2e6


def test_tone_deviation_needs_a_tone_period_and_rising_edges():
    edges = tone_edges(6.25e9, 30e6, 10e6, 300e-9)
    with pytest.raises(ValueError):
        measure.tone_deviation(edges, 10e6, 250e-9)
    with pytest.raises(ValueError):
        measure.tone_deviation(edges[::-1], 10e6, 50e-9)
    with pytest.raises(ValueError):
        measure.tone_deviation(edges[:2], 10e6, 0.0)
