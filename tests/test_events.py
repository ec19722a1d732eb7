import dataclasses
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import calibration
from model.events import LoopParameters, Plant, Ring, held_counts, lock_transient, relock_time
from model.loop import Loop, bandwidth_hz, step_bandwidth_hz
from bench.measure import match_error_pct

PERIOD = 4e-9
CENTRES = 6.25e9 * 1.02 ** (20 - np.arange(64))


def design(gain=2.0e9, ladder_ohms=1e3, centres=CENTRES, **changes):
    ring = Ring(centres, np.full(64, gain))
    return LoopParameters(ring, 75e-6 / 16, 4.2e3, 32e-12, 0.4e-12, ladder_ohms, **changes)


def held(parameters, band=20, step=0, divide=25):
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=band, icp=16, hold=True, step=step, settle=False, divide=divide)
    plant.preset(vdiff=parameters.ladder_volts[step], floor=1.0)
    return plant


def run(plant, cycles, first=PERIOD, chunk=PERIOD / 2):
    """Advance in half-period calls, as the logic bench does, and return REF and DIV edges."""
    references = first + PERIOD * np.arange(cycles)
    divided = []
    time = plant.time
    while time < references[-1]:
        stop = min(time + chunk, references[-1])
        inside = references[(references > time) & (references <= stop)]
        divided += plant.advance(stop, inside)
        time = stop
    return references, np.array(divided)


# Held ring and ladder

@pytest.mark.parametrize("step, divide", [(0, 25), (1, 20), (2, 28)])
def test_held_ring_divides_exactly(step, divide):
    parameters = design()
    plant = held(parameters, step=step, divide=divide)
    references, divided = run(plant, 4096)
    frequency = parameters.ring.frequency(20, parameters.ladder_volts[step])
    assert references[-1] == pytest.approx(4096 * PERIOD)
    assert divided.size == calibration.divided_count(frequency, divide, 4096)
    assert np.diff(divided) == pytest.approx(divide / frequency, rel=1e-12)


def test_disabled_ring_gives_no_divided_edges():
    plant = held(design())
    plant.set_controls(enable=False)
    assert plant.advance(100e-9, []) == []
    assert plant.frequency() == 0


def test_ladder_step_settles_with_r_plus_ladder_c1():
    parameters = design(ladder_ohms=3e3)
    plant = held(parameters)
    plant.set_controls(step=1)
    tau = (parameters.resistor_ohms + parameters.ladder_ohms) * parameters.c1_farads
    plant.advance(tau, [])
    assert plant.capacitor_v == pytest.approx(0.1 * (1 - math.exp(-1)), rel=0.01)
    plant.advance(6 * tau, [])
    assert plant.capacitor_v == pytest.approx(0.1 * (1 - math.exp(-6)), rel=0.01)
    plant.advance(30 * tau, [])
    assert plant.vdiff == pytest.approx(0.1, abs=1e-9)


def test_floor_start_up():
    parameters = design()
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=20, hold=True, step=0, settle=True)
    plant.advance(parameters.settle_tau_s, [])
    assert plant.frequency() == pytest.approx(CENTRES[20] * (1 - math.exp(-1)), rel=1e-9)
    plant.set_controls(settle=False)
    plant.advance(parameters.settle_tau_s + parameters.floor_tau_s, [])
    assert plant.floor == pytest.approx(1 - math.exp(-1) * math.exp(-1), rel=1e-9)


# Closed form against a numerical solution

def reference_solution(parameters, band, state, current, hold_volts, settle, stop):
    """The filter, floor and ring phase by an ODE solver, with the ring's control clipped."""
    r, c1, c2, ladder = (parameters.resistor_ohms, parameters.c1_farads, parameters.c2_farads,
                         parameters.ladder_ohms)
    tau = parameters.settle_tau_s if settle else parameters.floor_tau_s

    def slope(time, values):
        control, capacitor, floor, phase = values
        into = current if hold_volts is None else (hold_volts - control) / ladder
        return [(into - (control - capacitor) / r) / c2, (control - capacitor) / (r * c1), (1 - floor) / tau,
                floor * parameters.ring.frequency(band, control)]

    return solve_ivp(slope, (0, stop), state, method="DOP853", rtol=1e-12, atol=[1e-15, 1e-15, 1e-15, 1e-9],
                     dense_output=True, max_step=stop / 2000)


def edges_of(solution, divide, stop, start_cycles):
    times = np.linspace(0, stop, 200001)
    phase = solution.sol(times)[3] + start_cycles
    targets = divide * np.arange(1, int(phase[-1] // divide) + 1)
    edges = []
    for target in targets:
        index = np.searchsorted(phase, target)
        low, high = times[index - 1], times[index]
        for _ in range(60):
            middle = (low + high) / 2
            if solution.sol(middle)[3] + start_cycles < target:
                low = middle
            else:
                high = middle
        edges.append((low + high) / 2)
    return np.array(edges)


def test_held_edges_match_an_ode_solver_with_floor_and_step():
    parameters = design(ladder_ohms=3e3)
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=20, hold=True, step=1, settle=True, divide=25)
    stop = 400e-9
    divided = np.array(plant.advance(stop, []))
    solution = reference_solution(parameters, 20, [0, 0, 0, 0], 0, 0.1, True, stop)
    expected = edges_of(solution, 25, stop, 0)
    assert divided.size == expected.size > 50
    assert np.max(np.abs(divided - expected)) < 0.01e-12


def test_pump_edges_match_an_ode_solver_through_the_clip():
    # DN alone stays set after the DIV edge near 2 ns, so the pump sinks a steady current and the
    # control runs through the ring's lower limit.
    parameters = design()
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=20, icp=16, hold=False, divide=25)
    plant.preset(vdiff=0.25, floor=1.0, cycles=25 - CENTRES[20] * 2e-9)
    assert len(plant.advance(2.2e-9, [])) == 1 and plant.down and not plant.up
    state, start, cycles = [plant.control_v, plant.capacitor_v, plant.floor, 0.0], plant.time, plant.cycles
    stop = 60e-9
    divided = np.array(plant.advance(start + stop, [])) - start
    solution = reference_solution(parameters, 20, state, -2 * 16 * parameters.pump_amps_per_code, None, False, stop)
    expected = edges_of(solution, 25, stop, cycles)
    assert plant.vdiff < -parameters.ring.control_limit_v
    assert divided.size == expected.size > 5
    assert np.max(np.abs(divided - expected)) < 0.01e-12


# PFD and the released loop

def test_reference_leading_raises_the_control_and_the_frequency():
    parameters = design()
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=20, icp=16, hold=False, divide=25)
    plant.preset(vdiff=0.0, floor=1.0, cycles=25 - CENTRES[20] * 2e-9)
    before = plant.frequency()
    plant.advance(1.9e-9, [1.8e-9])
    assert plant.up and not plant.down
    assert plant.vdiff > 0 and plant.frequency() > before
    divided = plant.advance(2.1e-9, [])
    assert len(divided) == 1
    plant.advance(2.1e-9 + 2 * parameters.overlap_s, [])
    assert not plant.up and not plant.down


def test_divider_leading_lowers_the_control():
    plant = Plant(design())
    plant.set_controls(enable=True, band=20, icp=16, hold=False, divide=25)
    plant.preset(vdiff=0.0, floor=1.0, cycles=25 - CENTRES[20] * 1.8e-9)
    plant.advance(1.95e-9, [])
    assert plant.down and not plant.up and plant.vdiff < 0


def locked_vdiff(parameters, band=20, divide=25):
    ring = parameters.ring
    return (divide * parameters.reference_hz - ring.centres_hz[band]) / ring.gains_hz_per_v[band]


def test_pulls_in_from_200_ps():
    parameters = design()
    errors = lock_transient(parameters, 20, 16, 25, locked_vdiff(parameters), 200e-12, 90)
    assert errors.size == 90
    assert 190e-12 < errors[0] <= 200e-12
    assert errors.min() < -10e-12
    assert np.all(np.abs(errors[-20:]) < 10e-12)
    assert np.all(np.diff(np.abs(errors[-20:])) < 0)


def sampled_loop(parameters, code, lead, cycles, gain=2.0e9, divide=25):
    """The loop as a linear sampled system: a charge of 2 Icp e_k at each REF edge moves the
    control by the filter's impulse response, and the ring's gained phase moves the next DIV edge."""
    current = code * parameters.pump_amps_per_code
    c1, c2, r = parameters.c1_farads, parameters.c2_farads, parameters.resistor_ohms
    total = c1 + c2
    pole = r * c1 * c2 / total
    lags = np.arange(cycles)
    # Control voltage a coulomb leaves, integrated over each later reference period
    weight = PERIOD / total + c1 * pole / (c2 * total) * (np.exp(-lags * PERIOD / pole)
                                                          - np.exp(-(lags + 1) * PERIOD / pole))
    errors = np.zeros(cycles)
    errors[0] = lead
    for k in range(cycles - 1):
        charges = 2 * current * errors[:k + 1]
        errors[k + 1] = errors[k] - gain * PERIOD / divide * np.sum(charges * weight[k::-1])
    return errors


@pytest.mark.parametrize("code", [8, 16, 24])
def test_small_step_matches_the_sampled_linear_loop(code):
    parameters = design()
    errors = lock_transient(parameters, 20, code, 25, locked_vdiff(parameters), 2e-12, 200)
    assert match_error_pct(errors, sampled_loop(parameters, code, 2e-12, 200)) < 0.5


@pytest.mark.parametrize("code, tolerance", [(8, 0.04), (16, 0.08)])
def test_small_step_bandwidth_against_the_linear_transfer(code, tolerance):
    # The sampled loop sits between the transfer without and with the half-period delay, closer
    # to the delayed one at low gain. At 11 MHz against 250 MHz the gap is 7%.
    parameters = design()
    errors = lock_transient(parameters, 20, code, 25, locked_vdiff(parameters), 2e-12, 600)
    sampled = step_bandwidth_hz(errors, 2e-12, PERIOD)
    loop = Loop(code * parameters.pump_amps_per_code, 4.2e3, 32e-12, 0.4e-12, 2.0e9, 25)
    assert sampled == pytest.approx(bandwidth_hz(loop), rel=tolerance)
    assert bandwidth_hz(dataclasses.replace(loop, delay=False)) < sampled < bandwidth_hz(loop)


def test_doubling_the_pump_shortens_the_settling():
    parameters = design()
    vdiff = locked_vdiff(parameters)

    def settled(code):
        errors = lock_transient(parameters, 20, code, 25, vdiff, 200e-12, 150)
        return int(np.flatnonzero(np.abs(errors) > 10e-12)[-1])

    assert settled(16) < 0.8 * settled(8)
    assert settled(24) < settled(12)


def test_large_frequency_error_slips_and_locks():
    # Band 20 runs 8% fast at the common mode and the pump is at a quarter of its design current,
    # so DIV gains cycles on REF before the loop catches it.
    centres = CENTRES.copy()
    centres[20] = 6.25e9 * 1.08
    parameters = design(centres=centres)
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=20, icp=4, hold=False, divide=25)
    plant.preset(vdiff=0.0, floor=1.0, cycles=10.0)
    references, divided = run(plant, 1500)
    assert divided.size >= references.size + 1
    tail = references[-100:]
    nearest = divided[np.clip(np.searchsorted(divided, tail - PERIOD / 2), 0, divided.size - 1)]
    assert np.all(np.abs(nearest - tail) < 10e-12)
    assert plant.vdiff == pytest.approx(-0.25, abs=0.01)


def test_stopped_reference_drives_the_control_to_the_low_clip():
    parameters = design()
    plant = Plant(parameters)
    plant.set_controls(enable=True, band=20, icp=16, hold=False, divide=25)
    plant.preset(vdiff=locked_vdiff(parameters), floor=1.0, cycles=12.0)
    references, _ = run(plant, 50)
    run_to = references[-1] + 2e-6
    plant.advance(run_to, [])
    limit = parameters.ring.control_limit_v
    assert plant.vdiff < -limit
    assert plant.frequency() == pytest.approx(parameters.ring.frequency(20, -limit), rel=1e-12)


def test_relock_time():
    parameters = design()
    time = relock_time(parameters, 20, 16, 25)
    assert 50e-9 < time < 2e-6
    # A gain a quarter as large settles slower.
    assert relock_time(parameters, 20, 4, 25) > time


def test_relock_that_never_happens_raises():
    centres = CENTRES.copy()
    centres[20] = 6.25e9 * 1.2
    with pytest.raises(RuntimeError):
        relock_time(design(centres=centres), 20, 16, 25, phases=1, max_cycles=500)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        Ring(CENTRES[:63], np.full(63, 2e9))
    with pytest.raises(ValueError):
        Ring(CENTRES, np.full(64, float("nan")))
    with pytest.raises(ValueError):
        design(ladder_ohms=0)
    plant = held(design())
    with pytest.raises(ValueError):
        plant.set_controls(band=64)
    with pytest.raises(ValueError):
        plant.advance(1e-9, [2e-9])
    plant.advance(1e-9, [])
    with pytest.raises(ValueError):
        plant.advance(0.5e-9, [])


# Calibration on the model plant

def design_trim(nominal=262, code=16):
    return code * nominal


def test_calibration_at_the_design_point():
    difference, good, code = calibration.calibrate(design(), 20, 25, design_trim())
    assert difference in (261, 262, 263)
    assert good and code == 16


def test_calibration_follows_gain_and_divide():
    difference, good, code = calibration.calibrate(design(gain=2.4e9), 20, 25, design_trim())
    assert good and difference == pytest.approx(262.1 * 1.2, abs=1.5) and code == 13
    difference, good, code = calibration.calibrate(design(), 20, 20, design_trim())
    assert good and difference == pytest.approx(262.1 * 25 / 20, abs=1.5) and code == 13
    difference, good, code = calibration.calibrate(design(), 20, 28, design_trim())
    assert good and code == 18


def test_calibration_fails_where_the_code_cannot_reach():
    # 0.5 GHz/V asks for code 64 before the clamp, and 0.9 GHz/V gets 36
    assert calibration.calibrate(design(gain=0.5e9), 20, 25, design_trim())[1:] == (False, None)
    assert calibration.calibrate(design(gain=0.9e9), 20, 25, design_trim())[1:] == (True, 36)
    difference, good, code = calibration.calibrate(design(gain=4.5e9), 20, 25, design_trim())
    assert good and code == 7


def test_early_count_reads_the_gain_low():
    # With the ladder's resistance above R much of a step settles slowly, so 16 cycles are not
    # enough while the sequencer's 300 are. K = 16 x 250 puts the settled code (15.3) near
    # a rounding step, so the few counts lost move the code.
    parameters = design(ladder_ohms=6e3)
    settled = calibration.calibrate(parameters, 20, 25, design_trim(nominal=250))
    early = calibration.calibrate(parameters, 20, 25, design_trim(nominal=250), settle_cycles=16)
    high, low = held_counts(parameters, 20, 25, [1, 2], 3000, 4096)
    assert abs(settled[0] - (high - low)) <= 1
    assert settled[0] - early[0] >= 3
    assert (settled[2], early[2]) == (15, 16)
