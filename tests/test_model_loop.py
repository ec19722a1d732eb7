import math

import numpy as np
import pytest

from model.events import LoopParameters, Ring
from model.loop import (Loop, bandwidth_hz, crossover_hz, divide_figures, figures, peaking_db, phase_margin_deg,
                        step_bandwidth_hz)

DESIGN = Loop(pump_amps=75e-6, resistor_ohms=4.2e3, c1_farads=32e-12, c2_farads=0.4e-12, kvco_hz_per_v=2.0e9,
              divide=25)


def second_order(damping, natural_hz=1e6, delay=False):
    """Loop with a vanishing C2, so G = K (1 + s R C1) / s^2 with wn^2 = 2 Icp Kvco / (N C1)."""
    c1, pump, kvco, divide = 100e-12, 50e-6, 1e9, 25
    omega = 2 * math.pi * natural_hz
    pump = omega**2 * divide * c1 / (2 * kvco)
    resistor = 2 * damping / (omega * c1)
    return Loop(pump, resistor, c1, 1e-30, kvco, divide, delay=delay)


def test_design_point():
    found = figures(DESIGN)
    assert found["crossover_hz"] == pytest.approx(7.98e6, rel=2e-3)
    assert found["phase_margin_deg"] == pytest.approx(71.1, abs=0.1)
    # Half power is -3.01 dB, which puts the design's edge at 11.20 MHz (11.18 MHz at exactly -3.00 dB).
    assert found["bandwidth_hz"] == pytest.approx(11.18e6, rel=3e-3)
    assert found["peaking_db"] == pytest.approx(0.93, abs=0.01)


def test_second_order_bandwidth_at_damping_1_3():
    assert bandwidth_hz(second_order(1.3)) == pytest.approx(2.98e6, rel=2e-3)
    assert bandwidth_hz(second_order(1.3, natural_hz=2e6)) == pytest.approx(5.96e6, rel=2e-3)


def test_second_order_phase_margin():
    # With no C2 and no delay the phase margin is atan(2 zeta (wc / wn)), wc from |G| = 1.
    loop = second_order(1.3)
    crossover = crossover_hz(loop) / 1e6
    assert phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(2 * 1.3 * crossover)), abs=1e-6)


def test_delay_widens_the_loop_and_cuts_the_margin():
    plain, delayed = second_order(1.3, 5e6), second_order(1.3, 5e6, delay=True)
    assert bandwidth_hz(delayed) > 1.02 * bandwidth_hz(plain)
    assert peaking_db(delayed) > peaking_db(plain)
    # The half-period delay at the crossover costs wc * T / 2 of phase.
    expected = math.degrees(2 * math.pi * crossover_hz(plain) / (2 * 250e6))
    assert phase_margin_deg(plain) - phase_margin_deg(delayed) == pytest.approx(expected, rel=1e-6)


def test_pump_sign_and_scale():
    # Doubling the pump moves the crossover up; the sign of G at low frequency is negative real (two integrators).
    assert crossover_hz(Loop(150e-6, 4.2e3, 32e-12, 0.4e-12, 2.0e9, 25)) > 1.5 * crossover_hz(DESIGN)
    assert DESIGN.open_loop(1e3).real < 0
    assert abs(DESIGN.closed_loop(1e3)) == pytest.approx(25, rel=1e-4)


def test_bad_loop_fails():
    with pytest.raises(ValueError):
        Loop(0, 4.2e3, 32e-12, 0.4e-12, 2.0e9, 25)
    with pytest.raises(ValueError):
        Loop(75e-6, float("nan"), 32e-12, 0.4e-12, 2.0e9, 25)


def parameters_with_gains(gains):
    ring = Ring(np.linspace(11e9, 3e9, 64), gains)
    return LoopParameters(ring, 75e-6 / 16, 4.2e3, 32e-12, 0.4e-12, 1e3)


def test_divide_figures_picks_the_worst_in_both_orders():
    gains = np.full(64, 2.0e9)
    gains[10] = 1.2e9
    gains[40] = 3.0e9
    parameters = parameters_with_gains(gains)
    for settings in ([(20, 10, 16), (28, 40, 16)], [(28, 40, 16), (20, 10, 16)]):
        rows, worst = divide_figures(parameters, settings)
        assert len(rows) == 2
        assert worst["bandwidth_min_divide"] == 20 and worst["bandwidth_max_divide"] == 28
        assert worst["bandwidth_min_hz"] < worst["bandwidth_max_hz"]
        # The low-gain loop crosses over nearer the zero, so it peaks more.
        assert worst["peaking_max_divide"] == 20
        assert worst["peaking_max_db"] == max(row["peaking_db"] for row in rows) > min(row["peaking_db"] for row in rows)
    rows, _ = divide_figures(parameters, [(25, 20, 16)])
    assert rows[0]["bandwidth_hz"] == pytest.approx(bandwidth_hz(DESIGN), rel=1e-9)
    with pytest.raises(ValueError):
        divide_figures(parameters, [])


def first_order_bandwidth(pole, period):
    """Half-power edge of (1 - a) z^-1 / (1 - a z^-1), the step response 1 - a^k."""
    cosine = (1 + pole**2 - 2 * (1 - pole) ** 2) / (2 * pole)
    return math.acos(cosine) / (2 * math.pi * period)


@pytest.mark.parametrize("pole", [0.8, 0.9])
def test_step_bandwidth_of_a_first_order_sampled_loop(pole):
    errors = 1e-12 * pole ** np.arange(400)
    assert step_bandwidth_hz(errors, 1e-12, 4e-9) == pytest.approx(first_order_bandwidth(pole, 4e-9), rel=1e-6)
    # The sign of the step does not matter, and a wrong period scales the answer.
    assert step_bandwidth_hz(-errors, -1e-12, 4e-9) == pytest.approx(first_order_bandwidth(pole, 4e-9), rel=1e-6)
    assert step_bandwidth_hz(errors, 1e-12, 8e-9) == pytest.approx(first_order_bandwidth(pole, 4e-9) / 2, rel=1e-6)


def test_step_bandwidth_rejects_bad_records():
    with pytest.raises(ValueError):
        step_bandwidth_hz(1e-12 * 0.99 ** np.arange(100), 1e-12, 4e-9)
    with pytest.raises(ValueError):
        step_bandwidth_hz(np.full(50, np.nan), 1e-12, 4e-9)
    with pytest.raises(ValueError):
        step_bandwidth_hz(1e-12 * 0.8 ** np.arange(100), 0, 4e-9)


# the model bench's pump slopes

def fake_model_bench(monkeypatch, chord, lock, folder, spurs=None):
    """bench/model.py's model_bench with its block runs replaced; what relock and the jitter were given.

    A lock slope of None leaves it out of the pump's results. spurs gives the ripple's spur at each N.
    """
    from bench import model as bench_model

    given = {}
    monkeypatch.setattr(bench_model.calibration, "load_trim", lambda: 16 * 262)
    monkeypatch.setattr(bench_model.blocks, "filter_values", lambda corner, folder: {"p": (4.2e3, 32e-12, 0.4e-12)})
    monkeypatch.setattr(bench_model.blocks, "ladder", lambda corner, folder: {"volts": {0: 0.0, 1: 0.1, 2: -0.1},
                                                                             "ohms": 1e3})
    monkeypatch.setattr(bench_model, "calibrated", lambda corner, divide, steps, trim, folder: {
        "divide": divide, "band": 20, "count": 256, "difference": 262, "code": 16, "centre_hz": divide * 250e6,
        "gain_hz_per_v": 2.0e9, "lock_vdiff_v": 0.01, "lock_gain_hz_per_v": 2.4e9})
    slope = {"slope_amps": chord, "dc_amps": 75e-6, "overlap_s": 20e-12,
             "margins_ps": {name: -2.0 for name in bench_model.blocks.MARGINS}}
    if lock is not None:
        slope["lock_slope_amps"] = lock
    monkeypatch.setattr(bench_model.blocks, "charge_slope", lambda corner, code, vdiff, folder: slope)

    def relock(parameters, band, code, divide):
        given.setdefault("relock", []).append(parameters.pump_amps_per_code)
        given.setdefault("relock_gain", []).append(parameters.ring.gains_hz_per_v[band])
        return 0.4e-6

    def jitter(corner, setting, per_code, *arguments):
        given["jitter"] = per_code
        given["ripple"] = arguments[-1]
        spur = (spurs or {}).get(setting["divide"], -70.0)
        return {"jitter_ps": 1.0, "ring_fom_rail_db": 165.0, "v2i_relative_1mhz_per_hz": 1e-16,
                "reference_ripple_spur_dbc": spur}, {"divide": setting["divide"]}

    monkeypatch.setattr(bench_model.events, "relock_time", relock)
    monkeypatch.setattr(bench_model.blocks, "edge_jitter", lambda corner, folder: {"pfd_s": 1e-15, "divider_s": 1e-15})
    monkeypatch.setattr(bench_model, "jitter_budget", jitter)
    monkeypatch.setattr(bench_model.blocks, "reference_ripple",
                        lambda corner, folder: {"ripple_a": 10e-9, "ring_current_a": 140e-6}, raising=False)
    return bench_model.model_bench("tt", folder), given


@pytest.mark.parametrize("chord, lock", [(60e-6, 75e-6), (75e-6, 60e-6)])
def test_model_bench_feeds_the_lock_slope_to_the_linear_loop_and_the_chord_to_relock(monkeypatch, tmp_path, chord, lock):
    figures, given = fake_model_bench(monkeypatch, chord, lock, tmp_path)
    assert figures["icp_slope_ua"] == pytest.approx(chord * 1e6)
    assert figures["icp_slope_lock_ua"] == pytest.approx(lock * 1e6)
    assert figures["icp_slope_lock_ratio"] == pytest.approx(lock / chord)
    # the linear loop at the ring's lock-point gain, relock on the calibration's line
    loop = Loop(lock, 4.2e3, 32e-12, 0.4e-12, 2.4e9, 25)
    assert figures["bw_mhz_n25"] == pytest.approx(bandwidth_hz(loop) / 1e6, rel=1e-9)
    assert figures["peaking_db_n25"] == pytest.approx(peaking_db(loop), rel=1e-9)
    assert figures["kvco_lock_ghz_per_v_n25"] == pytest.approx(2.4)
    assert figures["kvco_ghz_per_v_n25"] == pytest.approx(2.0)
    assert given["jitter"] == pytest.approx(lock / 16)
    assert given["relock"] == pytest.approx([chord / 16] * 3)
    assert given["relock_gain"] == pytest.approx([2.0e9] * 3)


def test_model_bench_without_a_lock_slope_fails(monkeypatch, tmp_path):
    with pytest.raises(KeyError):
        fake_model_bench(monkeypatch, 60e-6, None, tmp_path)


@pytest.mark.parametrize("spurs, worst", [({20: -58.0, 25: -61.0, 28: -64.0}, -58.0),
                                          ({20: -64.0, 25: -61.0, 28: -58.0}, -58.0),
                                          ({20: -64.0, 25: -57.5, 28: -58.0}, -57.5)])
def test_model_bench_prints_the_highest_ripple_spur_of_every_n(monkeypatch, tmp_path, spurs, worst):
    figures, given = fake_model_bench(monkeypatch, 60e-6, 75e-6, tmp_path, spurs)
    assert figures["reference_ripple_spur_dbc"] == worst
    assert given["ripple"] == {"ripple_a": 10e-9, "ring_current_a": 140e-6}
