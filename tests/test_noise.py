import math

import numpy as np
import pytest

from bench import model as bench_model
from model import noise
from model.loop import Loop

DESIGN = Loop(pump_amps=75e-6, resistor_ohms=4.2e3, c1_farads=32e-12, c2_farads=0.4e-12, kvco_hz_per_v=2.0e9,
              divide=25)
FREQUENCY = noise.grid()


def sine_isf(points=64, peak=1e14):
    return peak * np.sin(2 * np.pi * np.arange(points) / points)


# Ring

def test_white_current_into_a_known_isf():
    # A sine ISF of peak h has mean square h^2 / 2, so S_phi = h^2 S / (2 (2 pi f)^2).
    white = np.full(64, 1e-24)
    spectrum = noise.ring_phase_noise(FREQUENCY, sine_isf(), white, np.zeros(64))
    assert spectrum == pytest.approx(1e28 * 1e-24 / 2 / (2 * np.pi * FREQUENCY) ** 2, rel=1e-12)
    assert noise.ring_phase_noise(FREQUENCY, [sine_isf()] * 3, [white] * 3, [np.zeros(64)] * 3) \
        == pytest.approx(3 * spectrum, rel=1e-12)


def test_random_walk_matches_the_closed_form():
    # Fixed-seed white current through the ISF, sample by sample: the phase variance must grow at
    # half of the one-sided rate, mean(h^2) S / 2 a second.
    generator = np.random.default_rng(7)
    points, periods, runs = 32, 400, 2000
    period = 1 / 6.25e9
    step = period / points
    density = 1e-24
    isf = np.tile(sine_isf(points), periods)
    currents = generator.normal(0, math.sqrt(density / (2 * step)), (runs, isf.size))
    phase = currents @ isf * step
    expected = np.mean(isf**2) * density / 2 * periods * period
    assert np.var(phase) == pytest.approx(expected, rel=0.1)


def test_flicker_needs_the_isf_mean():
    flicker = np.full(64, 1e-18)
    symmetric = noise.ring_phase_noise(FREQUENCY, sine_isf(), np.zeros(64), flicker)
    offset = sine_isf() + 0.5e14
    shifted = noise.ring_phase_noise(FREQUENCY, offset, np.zeros(64), flicker)
    assert np.all(symmetric < 1e-20 * shifted)
    assert shifted == pytest.approx((0.5e14) ** 2 * 1e-18 / FREQUENCY / (2 * np.pi * FREQUENCY) ** 2, rel=1e-9)


def toy_stage(points=1024, peak=1e14, nmos=1e-18, pmos=1e-18):
    """A symmetric stage: the PMOS noisy on the rising half (ISF positive), the NMOS on the falling half."""
    isf = sine_isf(points, peak)
    rising = isf > 0
    return isf, np.where(rising, pmos, 0.0), np.where(rising, 0.0, nmos)


def test_flicker_of_each_device_adds():
    # mean(ISF sqrt(F)) over one half of a sine is +-h sqrt(F) / pi, so each device gives h^2 F / pi^2.
    isf, pmos, nmos = toy_stage()
    silent = np.zeros(1024)
    per_device = noise.ring_phase_noise(FREQUENCY, [isf, isf], [silent, silent], [pmos, nmos])
    expected = 2 * (1e14 / np.pi) ** 2 * 1e-18 / FREQUENCY / (2 * np.pi * FREQUENCY) ** 2
    assert per_device == pytest.approx(expected, rel=1e-3)

    # one row holding both devices, as the stage's total: the two halves cancel
    lumped = noise.ring_phase_noise(FREQUENCY, isf, silent, pmos + nmos)
    assert np.all(lumped < 1e-20 * per_device)


@pytest.mark.parametrize("nmos, pmos", [(4e-18, 1e-18), (1e-18, 4e-18)])
def test_unequal_devices_in_both_orders(nmos, pmos):
    isf, rising, falling = toy_stage(nmos=nmos, pmos=pmos)
    silent = np.zeros(1024)
    per_device = noise.ring_phase_noise(FREQUENCY, [isf, isf], [silent, silent], [rising, falling])
    assert per_device == pytest.approx(5 * (1e14 / np.pi) ** 2 * 1e-18 / FREQUENCY / (2 * np.pi * FREQUENCY) ** 2,
                                       rel=1e-3)
    # the lumped form keeps only the difference, (2 - 1)^2 of 5
    lumped = noise.ring_phase_noise(FREQUENCY, isf, silent, rising + falling)
    assert lumped == pytest.approx(per_device / 5, rel=1e-3)


def test_white_is_the_same_lumped_or_per_device():
    isf, rising, falling = toy_stage(nmos=3e-24, pmos=1e-24)
    silent = np.zeros(1024)
    per_device = noise.ring_phase_noise(FREQUENCY, [isf, isf], [rising, falling], [silent, silent])
    lumped = noise.ring_phase_noise(FREQUENCY, isf, rising + falling, silent)
    assert per_device == pytest.approx(lumped, rel=1e-12)
    assert per_device == pytest.approx(1e28 * 2e-24 / 2 / (2 * np.pi * FREQUENCY) ** 2, rel=1e-3)


def test_flicker_corner():
    isf, rising, falling = toy_stage()
    white = np.full(1024, 1e-24)
    corner = noise.ring_flicker_corner_hz([isf, isf], [white / 2, white / 2], [rising, falling])
    assert corner == pytest.approx(2 * (1e14 / np.pi) ** 2 * 1e-18 / (1e28 * 1e-24 / 2), rel=1e-3)
    with pytest.raises(ValueError):
        noise.ring_flicker_corner_hz([isf], [np.zeros(1024)], [rising])


def test_bad_ring_input_fails():
    with pytest.raises(ValueError):
        noise.ring_phase_noise(FREQUENCY, sine_isf(), np.full(63, 1e-24), np.zeros(64))
    with pytest.raises(ValueError):
        noise.ring_phase_noise(FREQUENCY, [], [], [])
    with pytest.raises(ValueError):
        noise.ring_phase_noise(FREQUENCY, np.full(64, np.nan), np.full(64, 1e-24), np.zeros(64))
    with pytest.raises(ValueError):
        noise.ring_phase_noise(FREQUENCY, sine_isf(), np.full(64, -1e-24), np.zeros(64))
    with pytest.raises(ValueError):
        noise.ring_phase_noise(FREQUENCY, [[sine_isf()]], [[np.zeros(64)]], [[np.zeros(64)]])


# Other sources

def test_current_into_the_ring():
    spectrum = noise.current_phase_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-22), 1e13)
    assert spectrum[0] == pytest.approx(1e26 * 1e-22 / 1e8)
    with pytest.raises(ValueError):
        noise.current_phase_noise(FREQUENCY, np.full(5, 1e-22), 1e13)


def test_filter_resistors_at_low_and_high_offset():
    spectrum = noise.resistor_phase_noise(FREQUENCY, 4.2e3, 32e-12, 0.4e-12, 2.0e9, 300)
    low = 2 * 4 * noise.BOLTZMANN * 300 * 4.2e3 * (32 / 32.4) ** 2 * (2.0e9 / 10e3) ** 2
    assert spectrum[0] == pytest.approx(low, rel=1e-3)
    # Well above the C2 pole C2 alone loads R, so the share falls as 1 / (2 pi f R C2).
    above = noise.resistor_phase_noise([1e12], 4.2e3, 32e-12, 0.4e-12, 2.0e9, 300)[0]
    share = 1 / (2 * np.pi * 1e12 * 4.2e3 * 0.4e-12)
    assert above == pytest.approx(2 * 4 * noise.BOLTZMANN * 300 * 4.2e3 * share**2 * (2.0e9 / 1e12) ** 2, rel=1e-3)


def test_pump_and_edges_referred_to_the_input():
    pump = noise.pump_input_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-22), 40e-12, 75e-6, 250e6)
    assert pump[0] == pytest.approx(1e-22 * 0.01 * (2 * np.pi / 75e-6) ** 2)
    edges = noise.edge_input_noise(FREQUENCY, 100e-15, 250e6)
    assert edges[0] == pytest.approx(2 * (2 * np.pi * 250e6 * 100e-15) ** 2 / 250e6)
    with pytest.raises(ValueError):
        noise.pump_input_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-22), 5e-9, 75e-6, 250e6)
    with pytest.raises(ValueError):
        noise.edge_input_noise(FREQUENCY, -1e-15, 250e6)


# Loop and integral

def test_in_band_input_noise_comes_out_times_n_squared():
    flat = np.full(FREQUENCY.size, 1e-15)
    budget = noise.closed_loop(DESIGN, FREQUENCY, at_input={"pfd": flat})
    assert budget.spectra["pfd"][0] == pytest.approx(625 * 1e-15, rel=1e-3)
    assert budget.spectra["pfd"][-1] < 1e-2 * 625 * 1e-15


def test_ring_noise_is_suppressed_in_band():
    free = 1e-8 * (1e6 / FREQUENCY) ** 2
    budget = noise.closed_loop(DESIGN, FREQUENCY, at_ring={"ring": free})
    assert budget.spectra["ring"][0] < 1e-4 * free[0]
    assert budget.spectra["ring"][-1] == pytest.approx(free[-1], rel=0.01)


def test_flat_spectrum_integral():
    flat = np.full(FREQUENCY.size, 1e-14)
    assert noise.integrated_phase(FREQUENCY, flat) == pytest.approx(1e-14 * (100e6 - 10e3), rel=1e-9)
    jitter = noise.integrated_jitter_s(FREQUENCY, flat, 6.25e9)
    assert jitter == pytest.approx(math.sqrt(1e-14 * (100e6 - 10e3)) / (2 * np.pi * 6.25e9), rel=1e-9)
    wide = noise.grid(1e3, 1e9)
    assert noise.integrated_phase(wide, np.full(wide.size, 1e-14)) == pytest.approx(1e-14 * (100e6 - 10e3), rel=1e-6)
    with pytest.raises(ValueError):
        noise.integrated_phase(noise.grid(1e5, 1e8), np.full(noise.grid(1e5, 1e8).size, 1e-14))


def test_one_over_f_squared_integral():
    spectrum = 1e-8 * (1e6 / FREQUENCY) ** 2
    assert noise.integrated_phase(FREQUENCY, spectrum) == pytest.approx(1e4 * (1 / 10e3 - 1 / 100e6), rel=1e-9)
    cubic = 1e-8 * (1e6 / FREQUENCY) ** 3
    assert noise.integrated_phase(FREQUENCY, cubic) == pytest.approx(1e10 / 2 * (1 / 10e3**2 - 1 / 100e6**2), rel=1e-9)


def test_shares_in_both_orders():
    large, small = np.full(FREQUENCY.size, 3e-15), np.full(FREQUENCY.size, 1e-15)
    for first, second in ((large, small), (small, large)):
        budget = noise.closed_loop(DESIGN, FREQUENCY, at_input={"a": first, "b": second})
        assert budget.shares["a"] + budget.shares["b"] == pytest.approx(1)
        assert (budget.shares["a"] > budget.shares["b"]) == (first is large)
        assert budget.shares["a"] == pytest.approx(0.75 if first is large else 0.25, rel=1e-9)


def test_bad_loop_input_fails():
    with pytest.raises(ValueError):
        noise.closed_loop(DESIGN, FREQUENCY)
    with pytest.raises(ValueError):
        noise.closed_loop(DESIGN, FREQUENCY, at_ring={"ring": np.ones(3)})
    with pytest.raises(ValueError):
        noise.on_grid(FREQUENCY, noise.grid(1e5, 1e8), np.ones(noise.grid(1e5, 1e8).size))


def test_on_grid_is_exact_for_a_power_law():
    source = np.logspace(3, 9, 25)
    spectrum = noise.on_grid(FREQUENCY, source, 1e-20 * (1e6 / source) ** 3)
    assert spectrum == pytest.approx(1e-20 * (1e6 / FREQUENCY) ** 3, rel=1e-9)


def test_figure_of_merit_of_a_known_ring():
    # -82 dBc/Hz at 1 MHz from 6.25 GHz at 1 mW is a figure of merit of 157.9 dB.
    free = 2 * 10 ** (-8.2) * (1e6 / FREQUENCY) ** 2
    assert noise.figure_of_merit_db(FREQUENCY, free, 6.25e9, 1e-3) == pytest.approx(157.92, abs=0.01)
    assert noise.figure_of_merit_db(FREQUENCY, free, 6.25e9, 0.2e-3) == pytest.approx(164.91, abs=0.01)
    with pytest.raises(ValueError):
        noise.figure_of_merit_db(FREQUENCY, free, 6.25e9, 0)


# Worst N

def test_worst_jitter_in_both_orders():
    assert bench_model.worst_jitter({20: 1.40, 25: 1.39, 28: 1.37}) == 20
    assert bench_model.worst_jitter({20: 1.37, 25: 1.39, 28: 1.40}) == 28
    assert bench_model.worst_jitter({28: 1.40, 25: 1.39, 20: 1.37}) == 28


@pytest.mark.parametrize("jitters", [{}, {20: 1.4, 25: math.nan}, {20: 1.4, 28: 0.0}, {25: -1.0}])
def test_worst_jitter_of_a_missing_or_bad_figure_fails(jitters):
    with pytest.raises(ValueError):
        bench_model.worst_jitter(jitters)


# Ring reference: noise and ripple

def test_ripple_of_known_amplitude():
    # 10 nA at 250 MHz through 50 GHz/mA is beta = 2e-3, so each spur is 1e-3 of the carrier
    variance = noise.ripple_phase_variance(10e-9, 5e13, 250e6)
    assert variance == pytest.approx(2e-6, rel=1e-12)
    assert noise.tone_dbc(variance) == pytest.approx(-60.0, abs=1e-9)
    assert noise.tone_dbc(noise.ripple_phase_variance(20e-9, 5e13, 250e6)) == pytest.approx(-53.98, abs=0.01)
    assert noise.tone_dbc(noise.ripple_phase_variance(10e-9, 5e13, 500e6)) == pytest.approx(-66.02, abs=0.01)


@pytest.mark.parametrize("ripple, gain, tone", [(0, 5e13, 250e6), (-1e-9, 5e13, 250e6), (math.nan, 5e13, 250e6),
                                               (1e-9, 0, 250e6), (1e-9, 5e13, 0), ("ten", 5e13, 250e6)])
def test_bad_ripple_fails(ripple, gain, tone):
    with pytest.raises(ValueError):
        noise.ripple_phase_variance(ripple, gain, tone)


def test_tone_at_the_reference_is_not_suppressed_and_in_band_one_is():
    flat = np.full(FREQUENCY.size, 1e-16)
    budget = noise.closed_loop(DESIGN, FREQUENCY, at_ring={"ring": flat},
                               ring_tones={"at_reference": (250e6, 2e-6), "in_band": (1e6, 2e-6)})
    assert budget.tones["at_reference"] == (250e6, pytest.approx(2e-6, rel=1e-12))
    assert budget.tones["in_band"][1] == pytest.approx(2e-6 * abs(DESIGN.error(1e6)) ** 2, rel=1e-12)
    assert budget.tones["in_band"][1] < 0.1 * 2e-6


def test_tones_count_in_the_jitter_only_inside_the_band():
    flat = np.full(FREQUENCY.size, 1e-16)
    quiet = noise.closed_loop(DESIGN, FREQUENCY, at_ring={"ring": flat})
    outside = noise.closed_loop(DESIGN, FREQUENCY, at_ring={"ring": flat}, ring_tones={"ripple": (250e6, 2e-6)})
    assert outside.jitter_s == quiet.jitter_s
    assert outside.shares["ripple"] == 0
    inside = noise.closed_loop(DESIGN, FREQUENCY, at_ring={"ring": flat}, ring_tones={"ripple": (50e6, 2e-6)})
    tone = 2e-6 * abs(DESIGN.error(50e6)) ** 2
    variance = noise.integrated_phase(FREQUENCY, quiet.total) + tone
    assert inside.jitter_s == pytest.approx(math.sqrt(variance) / (2 * np.pi * 6.25e9), rel=1e-12)
    assert inside.shares["ripple"] == pytest.approx(tone / variance, rel=1e-12)
    assert noise.tones_in_band({"low": (10e3, 1.0), "high": (100e6, 2.0), "out": (100.1e6, 4.0)}) == 3.0


@pytest.mark.parametrize("tones", [{"ripple": (250e6,)}, {"ripple": (250e6, math.nan)}, {"ripple": (0, 1e-6)},
                                   {"ripple": (250e6, -1e-6)}, {"ring": (250e6, 1e-6)}])
def test_bad_tone_fails(tones):
    with pytest.raises(ValueError):
        noise.closed_loop(DESIGN, FREQUENCY, at_ring={"ring": np.full(FREQUENCY.size, 1e-16)}, ring_tones=tones)


# The model bench's budget at one N, with stand-ins for the block runs

GAIN_HZ_PER_AMP = 5e13


def stand_in_blocks(monkeypatch, reference_psd=1e-24, ripple=None):
    """Block results of a plausible size in place of the runs; reference_psd is the reference's white current noise."""
    points = 64
    spectrum_hz = np.logspace(3, 9, 61)
    isf = {"source_isf_rad_per_c": [sine_isf(points)], "source_white_a2_per_hz": [np.full(points, 1e-24)],
           "source_flicker_a2": [np.full(points, 1e-18)], "isf_rad_per_c": sine_isf(points),
           "white_a2_per_hz": np.full(points, 1e-24), "flicker_a2": np.full(points, 1e-18),
           "frequency_hz": 6.25e9, "ring_power_w": 100e-6, "rail_power_w": 60e-6, "ring_current_a": 140e-6,
           "iring_v": 0.42, "sources": ["stage"]}
    isf.update({key: np.array(isf[key]) for key in ("source_isf_rad_per_c", "source_white_a2_per_hz", "source_flicker_a2")})
    v2i = {"frequency_hz": spectrum_hz, "psd_a2_per_hz": np.full(61, 1e-23), "gain_hz_per_amp": GAIN_HZ_PER_AMP,
           "relative_at_1mhz_per_hz": 1e-16}
    pump = {"frequency_hz": spectrum_hz, "psd_a2_per_hz": np.full(61, 1e-22)}
    monkeypatch.setattr(bench_model, "_pump_spectra", {})
    monkeypatch.setattr(bench_model.blocks, "ring_isf", lambda corner, band, vdiff, folder: isf)
    monkeypatch.setattr(bench_model.blocks, "v2i_noise", lambda corner, vdiff, folder, band, controls=None: v2i)
    monkeypatch.setattr(bench_model.blocks, "pump_noise", lambda corner, code, folder, vdiff=0.0: pump)
    monkeypatch.setattr(bench_model.blocks, "reference_noise", lambda corner, vdiff, folder, band: {
        "frequency_hz": spectrum_hz, "psd_a2_per_hz": np.full(61, reference_psd)}, raising=False)


def stand_in_budget(folder, ripple_amps=10e-9, ripple=None):
    setting = {"band": 20, "divide": 25, "code": 16, "gain_hz_per_v": 2.0e9, "lock_gain_hz_per_v": 2.0e9}
    ripple = ripple if ripple is not None else {"ripple_a": ripple_amps, "ring_current_a": 140e-6}
    return bench_model.jitter_budget("tt", setting, 75e-6 / 16, (4.2e3, 32e-12, 0.4e-12), {"overlap_s": 40e-12},
                                     (0.1, -0.1), {"pfd_s": 100e-15, "divider_s": 100e-15}, folder, ripple)


def test_white_reference_noise_gives_the_known_phase_noise(monkeypatch, tmp_path):
    stand_in_blocks(monkeypatch, reference_psd=1e-24)
    figures, spectra = stand_in_budget(tmp_path)
    frequency = np.array(spectra["frequency_hz"])
    free = GAIN_HZ_PER_AMP**2 * 1e-24 / frequency**2
    assert np.array(spectra["free_running"]["reference"]) == pytest.approx(free, rel=1e-9)
    assert np.array(spectra["closed_loop"]["reference"]) == pytest.approx(free * np.abs(DESIGN.error(frequency)) ** 2,
                                                                          rel=1e-9)
    closed = np.array(spectra["closed_loop"]["reference"])
    jitter = math.sqrt(noise.integrated_phase(frequency, closed)) / (2 * np.pi * 6.25e9)
    assert figures["jitter_reference_ps"] == pytest.approx(jitter * 1e12, rel=1e-9)
    assert figures["jitter_share_reference"] == pytest.approx(
        noise.integrated_phase(frequency, closed) / noise.integrated_phase(frequency, np.array(spectra["total"])), rel=1e-9)

    # four times the current noise is twice the jitter
    stand_in_blocks(monkeypatch, reference_psd=4e-24)
    louder, _ = stand_in_budget(tmp_path)
    assert louder["jitter_reference_ps"] == pytest.approx(2 * figures["jitter_reference_ps"], rel=1e-9)
    assert louder["jitter_ps"] > figures["jitter_ps"]


def test_ripple_gives_the_known_spur_and_leaves_the_jitter(monkeypatch, tmp_path):
    stand_in_blocks(monkeypatch)
    small, spectra = stand_in_budget(tmp_path, ripple_amps=10e-9)
    large, _ = stand_in_budget(tmp_path, ripple_amps=20e-9)
    assert small["reference_ripple_spur_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert large["reference_ripple_spur_dbc"] == pytest.approx(-53.98, abs=0.01)
    assert spectra["tones"]["reference_ripple"]["level_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert small["reference_ripple_relative"] == pytest.approx(10e-9 / 140e-6)
    # 250 MHz lies outside 10 kHz to 100 MHz
    assert large["jitter_ps"] == small["jitter_ps"] and large["jitter_share_reference_ripple"] == 0


@pytest.mark.parametrize("ripple", [{}, {"ripple_a": 1e-9}, {"ripple_a": "none", "ring_current_a": 1e-4},
                                    {"ripple_a": math.nan, "ring_current_a": 1e-4}, {"ripple_a": 0.0, "ring_current_a": 1e-4},
                                    {"ripple_a": 1e-9, "ring_current_a": 0.0}, {"ripple_a": 2e-4, "ring_current_a": 1e-4},
                                    None])
def test_missing_or_garbled_ripple_fails(monkeypatch, tmp_path, ripple):
    stand_in_blocks(monkeypatch)
    with pytest.raises(ValueError):
        bench_model.ripple_amps(ripple)


@pytest.mark.parametrize("reference", [{"frequency_hz": np.logspace(3, 9, 61), "psd_a2_per_hz": np.full(61, math.nan)},
                                       {"frequency_hz": np.logspace(5, 9, 41), "psd_a2_per_hz": np.full(41, 1e-24)},
                                       {"frequency_hz": np.logspace(3, 9, 61), "psd_a2_per_hz": np.full(60, 1e-24)},
                                       {"frequency_hz": np.logspace(3, 9, 61), "psd_a2_per_hz": np.zeros(61)},
                                       {"psd_a2_per_hz": np.full(61, 1e-24)}])
def test_missing_or_garbled_reference_noise_fails(monkeypatch, tmp_path, reference):
    stand_in_blocks(monkeypatch)
    monkeypatch.setattr(bench_model.blocks, "reference_noise", lambda corner, vdiff, folder, band: reference,
                        raising=False)
    with pytest.raises((ValueError, KeyError)):
        stand_in_budget(tmp_path)
