from pathlib import Path

import pytest

from model import calibration
from model.calibration import divide_ratio, divided_count, plausible, scaled_code, search

CASES = Path(__file__).parent / "cases"


# Divider and counts

def test_divide_ratio_saturates_swallow():
    assert divide_ratio(0, 0) == 20
    assert divide_ratio(1, 1) == 25
    assert divide_ratio(1, 4) == 28
    assert [divide_ratio(psel, swallow) for psel in (0, 1) for swallow in (5, 6, 7)] == [24, 24, 24, 28, 28, 28]
    with pytest.raises(ValueError):
        divide_ratio(2, 0)


def test_divided_count_known_answers():
    assert divided_count(6.25e9, 25, 256) == 256
    assert divided_count(6.25e9 * 1.05, 25, 256) == 268
    assert divided_count(6.25e9 * 0.999, 25, 4096) == 4091
    assert divided_count(5.0e9, 20, 4096) == 4096
    with pytest.raises(ValueError):
        divided_count(float("nan"), 25, 256)
    with pytest.raises(ValueError):
        divided_count(6e9, 0, 256)


# Band search

def geometric_bands(fastest=11e9, ratio=0.978):
    return [fastest * ratio**band for band in range(64)]


def nearest_band(frequencies, divide):
    counts = [divided_count(frequency, divide, 256) for frequency in frequencies]
    return min(range(64), key=lambda band: (abs(counts[band] - 256), band))


@pytest.mark.parametrize("divide", [20, 23, 25, 28])
def test_search_finds_the_nearest_band(divide):
    frequencies = geometric_bands()
    band, count = search(lambda band: divided_count(frequencies[band], divide, 256))
    assert band == nearest_band(frequencies, divide)
    assert count == divided_count(frequencies[band], divide, 256)
    assert abs(count - 256) <= calibration.SEARCH_REACH_COUNTS


def test_search_known_band():
    # 6.25 GHz sits exactly on band 25 of this bank, so the search must land there.
    frequencies = [6.25e9 * 1.02 ** (25 - band) for band in range(64)]
    assert search(lambda band: divided_count(frequencies[band], 25, 256)) == (25, 256)


def counts_around(at_result, after_result, result=29):
    """Counts falling with band code, with the given counts at result and result + 1."""
    counts = {band: 256 + 10 * (result - band) + 4 for band in range(64)}
    counts[result], counts[result + 1] = at_result, after_result
    return counts


def test_search_picks_the_closer_neighbour_in_both_orders():
    assert search(counts_around(260, 253).__getitem__) == (30, 253)
    assert search(counts_around(259, 252).__getitem__) == (29, 259)


def test_search_tie_goes_to_the_lower_code():
    assert search(counts_around(260, 252).__getitem__) == (29, 260)


def test_search_recount_takes_the_neighbours_new_windows():
    # Band 29 counts 259 in its binary step and 261 when it is counted again as a neighbour.
    windows = {band: [count] for band, count in counts_around(259, 253).items()}
    windows[29].append(261)
    calls = []

    def count(band):
        calls.append(band)
        values = windows[band]
        return values.pop(0) if len(values) > 1 else values[0]

    assert search(count, recount=True) == (30, 253)
    assert calls == [32, 16, 24, 28, 30, 29, 28, 29, 30]
    assert search(counts_around(259, 253).__getitem__) == (29, 259)


def test_search_at_the_end_bands():
    assert search(lambda band: 1000) == (62, 1000)
    assert search(lambda band: 10) == (0, 10)


def test_search_rejects_a_bad_count():
    with pytest.raises(ValueError):
        search(lambda band: 256.5)
    with pytest.raises(ValueError):
        search(lambda band: -1)


# Plausibility and the scaled code

# code 16 at 262 counts
TRIM = 16 * 262


def test_plausible_is_what_the_code_can_correct():
    assert plausible(TRIM, 67) and not plausible(TRIM, 66)
    assert plausible(TRIM, 8384) and not plausible(TRIM, 8385)
    assert not plausible(TRIM, 0)
    assert not plausible(TRIM, -262)
    with pytest.raises(ValueError):
        plausible(0, 100)


def test_scaled_code_known_answers():
    assert scaled_code(TRIM, 262) == 16
    assert scaled_code(TRIM, 524) == 8
    assert scaled_code(TRIM, 310) == 14
    assert scaled_code(TRIM, 220) == 19
    # ss with passives 0.8: 178 counts against tt's 338
    assert scaled_code(4056, 178) == 23 and plausible(4056, 178)


def test_scaled_code_rounds_half_up_and_clamps():
    assert scaled_code(3, 2) == 2
    assert scaled_code(5, 2) == 3
    assert scaled_code(7, 2) == 4
    assert scaled_code(TRIM, 131) == 32
    assert scaled_code(TRIM, 65) == 63
    assert scaled_code(1, 5) == 1
    with pytest.raises(ValueError):
        scaled_code(TRIM, 0)
    with pytest.raises(ValueError):
        scaled_code(0, 262)
    with pytest.raises(ValueError):
        scaled_code(calibration.TRIM_MAX + 1, 262)


# Trim and its generator

def test_committed_trim_is_the_generators():
    from model.trim import design_trim

    assert calibration.load_trim() == design_trim()


@pytest.mark.parametrize("name", ["trim_missing.svh", "trim_twice.svh", "trim_width.svh", "trim_zero.svh"])
def test_bad_trim_header_fails(name):
    with pytest.raises(ValueError):
        calibration.load_trim(CASES / name)
    with pytest.raises(ValueError):
        calibration.load_trim(CASES / "none.svh")


def test_trim_header_reads_back(tmp_path):
    from model.trim import header

    path = tmp_path / "trim.svh"
    path.write_text(header(4321))
    assert calibration.load_trim(path) == 4321


def test_loop_gain_of_a_trim():
    from model.trim import loop_gain

    # a K fREF / (4096 span): 1 uA a code, K = 4096 and 0.25 V give 1000 A Hz / V
    assert loop_gain(4096, 1e-6, 0.25) == pytest.approx(1000)
    assert loop_gain(8192, 1e-6, 0.25) == pytest.approx(2000)
    assert loop_gain(4096, 1e-6, 0.5) == pytest.approx(500)


def test_design_trim_sets_the_bandwidth():
    from model.trim import TARGET_HZ, bandwidth_at, design_trim

    measured = {"pump_amps_per_code": 5e-6, "ladder_volts": {0: 0.0, 1: 0.1, 2: -0.1}}
    trim = design_trim(measured)
    assert bandwidth_at(trim, 5e-6, 0.2) == pytest.approx(TARGET_HZ, rel=0.002)
    # twice the current a code asks for half the trim
    doubled = design_trim(dict(measured, pump_amps_per_code=10e-6))
    assert abs(2 * doubled - trim) <= 2
    assert design_trim(measured, target_hz=9e6) < trim


def test_corner_parameters_follow_the_corner_table():
    from model.params import corner_parameters

    typical, slow, fast = (corner_parameters(name) for name in ("tt", "ss", "ff"))
    assert typical.resistor_ohms == pytest.approx(4.2e3) and typical.c1_farads == pytest.approx(32e-12)
    assert slow.resistor_ohms == pytest.approx(5.04e3) and slow.c2_farads == pytest.approx(0.48e-12)
    assert fast.c1_farads == pytest.approx(25.6e-12)
    assert slow.temperature_k == pytest.approx(398.15) and fast.temperature_k == pytest.approx(233.15)
    assert slow.resistor_ohms * slow.c1_farads == pytest.approx(193.5e-9, rel=1e-3)
    assert typical.pump_amps_per_code == pytest.approx(2.46e-6, rel=0.01)
    assert slow.ladder_ohms > typical.ladder_ohms > fast.ladder_ohms
    assert slow.ladder_volts[1] == pytest.approx(-slow.ladder_volts[2])
    assert typical.ring.centres_hz[0] > typical.ring.centres_hz[63]
    # each corner reads its own oscillator table
    assert len({slow.ring.centres_hz[21], typical.ring.centres_hz[21], fast.ring.centres_hz[21]}) == 3
    with pytest.raises(ValueError):
        corner_parameters("nokit")


@pytest.mark.parametrize("name", ["params_osc_short.txt", "params_osc_garbled.txt", "params_osc_empty.txt",
                                  "params_osc_nonmonotonic.txt", "params_osc_missing.txt"])
def test_bad_oscillator_results_fail(name):
    from model.params import read_ring

    with pytest.raises(ValueError):
        read_ring(CASES / name)


def test_sequence_on_the_typical_corner():
    from model.events import LoopParameters, Ring
    from model.params import corner_parameters

    parameters = corner_parameters("tt")
    trim = calibration.load_trim()
    for divide in (20, 25, 28):
        band, count, difference, good, code = calibration.sequence(parameters, divide, trim)
        assert abs(count - 256) <= calibration.SEARCH_REACH_COUNTS and good
        # code times difference stays within half a difference of K
        assert abs(code * difference - trim) <= difference / 2

    # A ring that can't reach N times the reference fails the search before any count.
    slow = Ring(parameters.ring.centres_hz * 0.5, parameters.ring.gains_hz_per_v)
    parameters = LoopParameters(slow, 75e-6 / 16, 4.2e3, 32e-12, 0.4e-12, 1e3)
    assert calibration.sequence(parameters, 28, trim)[2:] == (None, False, None)
