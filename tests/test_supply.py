"""Arithmetic of the supply-path bench, without ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import supply  # noqa: E402
from model import noise  # noqa: E402
from model.loop import Loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# a loop whose gain is tiny passes a ring path as is, and one whose gain is huge copies the divider
OPEN = Loop(pump_amps=1e-12, resistor_ohms=4.2e3, c1_farads=32e-12, c2_farads=0.4e-12, kvco_hz_per_v=1e3, divide=25)
TIGHT = Loop(pump_amps=1.0, resistor_ohms=4.2e3, c1_farads=32e-12, c2_farads=0.4e-12, kvco_hz_per_v=1e12, divide=25)


def test_ring_path_is_the_phase_of_a_frequency_tone():
    # 2 GHz/V at 10 MHz and 6.25 GHz: 2e9 / (2 pi 1e7 6.25e9) = 5.09 ps per volt, open loop
    value = supply.time_deviation([10e6], OPEN, ring_hz=2e9)[0]
    assert abs(value) == pytest.approx(2e9 / (2 * math.pi * 10e6 * 6.25e9), rel=1e-3)
    # a faster ring runs ahead, a quarter period after the tone's peak
    assert value.imag > 0 and abs(value.real) < 1e-3 * abs(value)


def test_divider_delay_is_copied_with_the_opposite_sign_and_the_buffer_passes():
    assert supply.time_deviation([1e5], TIGHT, divider_s=50e-12)[0] == pytest.approx(-50e-12, rel=1e-3)
    assert supply.time_deviation([1e5], OPEN, divider_s=50e-12)[0] == pytest.approx(0, abs=1e-15)
    # the buffer's CLKOUT delay less its PRE_IN delay, which the loop takes out in band
    assert supply.time_deviation([1e5], TIGHT, divider_s=-30e-12, outside_s=-80e-12)[0].real == pytest.approx(-50e-12, rel=1e-3)


def test_ring_share_splits_the_current_with_the_sources_and_the_capacitor():
    transfer = np.array([1e-3 + 0j, 1e-3 + 0j])
    assert np.allclose(supply.ring_share(transfer, [1e6, 1e8], 8e-3, 0, 0), transfer)
    assert np.allclose(supply.ring_share(transfer, [1e6, 1e8], 8e-3, 8e-3, 0), transfer / 2)
    # 8 mS against 1 / (2 pi 1 GHz 1.273 pF) = 8 mS: 45 degrees
    shared = supply.ring_share(np.array([1.0 + 0j]), [1e9], 8e-3, 0, 8e-3 / (2 * math.pi * 1e9))[0]
    assert abs(shared) == pytest.approx(1 / math.sqrt(2)) and np.angle(shared, deg=True) == pytest.approx(-45)


def test_common_mode_follows_the_supply_below_the_cmfb_and_falls_above():
    loop = Loop(pump_amps=50e-6, resistor_ohms=4.2e3, c1_farads=32e-12, c2_farads=0.4e-12, kvco_hz_per_v=3e9, divide=25)
    # 5 fC/V of supply against 10 fC/V of restoring charge a cycle: half the supply at DC
    low = supply.common_mode_transfer(np.array([1.0]), -10e-15, 5e-15, loop, 250e6)[0]
    assert abs(low) == pytest.approx(0.5, rel=1e-3)
    # far above the CMFB's 1 / (2 pi 3240 cycles), into R: 5e-15 * 250e6 * 4.2e3
    high = supply.common_mode_transfer(np.array([20e6]), -10e-15, 5e-15, loop, 250e6)[0]
    assert abs(high) == pytest.approx(5e-15 * 250e6 * abs(loop.side_impedance(20e6)), rel=0.01)


def square(time, period, delay, high=0.7):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def clock(time, period, rise, fall, high=0.7):
    """A clock that rises at rise and falls at fall in every period, fall within a period after rise."""
    return np.where(((time - rise) % period) < fall - rise, high, 0.0)


def run(shift_clock, shift_pre, shift_div, ring_shift=0.0, ring_fall=None, pre_fall=None):
    """Time and (RINGOUT, IRING, PRE_IN, CLKOUT, DIV) of a made-up run with each output's edges moved.

    PRE_IN is inverted, so its rising edge follows RINGOUT's fall and its falling edge RINGOUT's rise.
    Falling edges move as the rising ones unless ring_fall or pre_fall say otherwise."""
    ring_fall = ring_shift if ring_fall is None else ring_fall
    pre_fall = shift_pre if pre_fall is None else pre_fall
    time = np.arange(0, 10e-9, 0.1e-12)
    period = 160e-12
    # every edge half a sample off the time grid, so that rounding can't move it by a sample
    start = 3.05e-12
    pre_rise = start + 80e-12 + ring_fall + 24e-12 + shift_pre
    waves = [clock(time, period, start + ring_shift, start + 80e-12 + ring_fall, 0.36), np.full(time.size, 0.36),
             clock(time, period, pre_rise, start + ring_shift + 24e-12 + pre_fall + period),
             square(time, period, start + ring_shift + 38e-12 + shift_clock),
             square(time, 25 * period, pre_rise + 100e-12 + shift_div)]
    return time, waves


@pytest.mark.parametrize("ring_shift", [0.0, 0.7e-12])
def test_delays_per_volt_take_out_the_edges_that_launched_them(ring_shift):
    low = run(0.0, 0.0, 0.0)
    high = run(-1.6e-12, -0.6e-12, -1.2e-12, ring_shift)
    delays = supply.delays_per_volt(low, high, 0.35, 0.02)
    # 40 mV between the runs
    assert delays["buffer_clkout"] == pytest.approx(-1.6e-12 / 0.04, rel=0.02)
    assert delays["buffer_prein"] == pytest.approx(-0.6e-12 / 0.04, rel=0.02)
    assert delays["divider"] == pytest.approx(-1.2e-12 / 0.04, rel=0.02)


def test_the_prescaler_tap_is_timed_on_the_rising_edge_that_the_prescaler_counts():
    # PRE_IN's rising edge +25 ps/V and its falling edge -27.5 ps/V, with RINGOUT's two edges drifting apart
    low = run(0.0, 0.0, 0.0)
    high = run(-1.6e-12, 1.0e-12, -1.2e-12, ring_shift=0.3e-12, ring_fall=-0.5e-12, pre_fall=-1.1e-12)
    delays = supply.delays_per_volt(low, high, 0.35, 0.02)
    assert delays["buffer_prein"] == pytest.approx(1.0e-12 / 0.04, rel=0.02)
    assert delays["buffer_clkout"] == pytest.approx(-1.6e-12 / 0.04, rel=0.02)
    assert delays["divider"] == pytest.approx(-1.2e-12 / 0.04, rel=0.02)


def test_runs_whose_edges_do_not_pair_fail():
    with pytest.raises(supply.SupplyError):
        supply.paired_shift(np.array([1e-9, 2e-9, 3e-9]), np.array([1.5e-9, 2.5e-9, 3.5e-9]), "test")
    with pytest.raises(supply.SupplyError):
        supply.paired_shift(np.array([]), np.array([1e-9]), "test")


def test_ring_figures_from_a_known_ring_and_too_short_a_run():
    time = np.arange(0, 1.2e-9, 0.1e-12)
    waves = [square(time, 160e-12, 0.0, 0.36), np.full(time.size, 0.36)]
    gigahertz, level = supply.ring_figures(time, waves)
    assert gigahertz == pytest.approx(6.25, rel=1e-3) and level == pytest.approx(0.36)
    with pytest.raises(supply.SupplyError):
        supply.ring_figures(time[time < 0.5e-9], [wave[time < 0.5e-9] for wave in waves])


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_path_table_takes_the_worst_frequency_and_sums_coherently(first, second):
    frequency = np.array([1e5, 1e6, 1e7, 1e8])
    paths = {"a": np.array([first, 0.5, 0.2, 0.1]) * 1e-10, "b": np.array([-second, 0.5, 0.2, 0.1]) * 1e-10}
    table = supply.path_table(frequency, paths)
    assert table["a"]["worst_ps"] == pytest.approx(max(first, 0.5) * 1e-10 * 0.01 * 1e12)
    assert table["b"]["worst_hz"] == 1e5
    # opposite signs cancel at 100 kHz
    assert table["sum"]["worst_hz"] == 1e5
    assert table["sum"]["worst_ps"] == pytest.approx(1.0 * 1e-10 * 0.01 * 1e12)
    assert table["sum"]["ps_at_10mhz"] == pytest.approx(0.4 * 1e-10 * 0.01 * 1e12)
    with pytest.raises(supply.SupplyError):
        supply.path_table(frequency, {"a": np.array([math.nan, 1, 1, 1])})


def test_missing_or_garbled_figures_fail():
    assert supply.needed({"a": 1.0}, ("a",), "run") == [1.0]
    with pytest.raises(supply.SupplyError):
        supply.needed({"a": 1.0}, ("a", "b"), "run")
    with pytest.raises(supply.SupplyError):
        supply.needed({"a": math.nan}, ("a",), "run")
    with pytest.raises(supply.SupplyError):
        supply.at(np.array([1e5, 1e8]), np.array([1, 2]), 1e9)


def test_decoupling_is_read_from_the_ring_cell():
    library = (CASES / "supply_ring.sp").read_text()
    assert supply.decoupling(library) == pytest.approx(350e-15)
    assert supply.decoupling(library.replace("{350f*cscale}", "{0.7p*cscale}")) == pytest.approx(700e-15)
    with pytest.raises(supply.SupplyError):
        supply.decoupling(library.replace("Cdecouple IRING", "Cdecouple RINGOUT"))
    with pytest.raises(supply.SupplyError):
        supply.decoupling("* no ring\n")


def test_pump_instance_follows_the_cells_code_bits():
    deck = supply.CMFB_DECK.read_text()
    library = (CASES / "supply_pump.sp").read_text()
    made = supply.pump_pins(deck, library)
    assert "xcp up upb dn dnb outp outn icp0 icp1 icp2 icp3 icp4 hold step0 step1 ibcp vdd 0 dahtex_cp" in made
    assert "Vicp4 icp4 0 {(floor(code/16)-2*floor(code/32))*vdd}" in made
    wider = supply.pump_pins(deck, library.replace("ICP4 HOLD", "ICP4 ICP5 HOLD"))
    assert "icp4 icp5 hold" in wider and "Vicp5 icp5 0 {(floor(code/32)-2*floor(code/64))*vdd}" in wider
    assert wider.count("Vicp") == 6
    with pytest.raises(supply.SupplyError):
        supply.pump_pins(deck, library.replace("ICP0 ", ""))
    with pytest.raises(supply.SupplyError):
        supply.pump_pins(deck.replace("xcp ", "xpump "), library)


@pytest.mark.parametrize("first, second", [(0.01, 0.1), (0.1, 0.01)])
def test_rejection_is_the_least_over_the_band(first, second):
    frequency = np.array([1e4, 1e5, 1e7, 1e9, 2e9])
    # the points outside 100 kHz to 1 GHz are worse and must be left out
    rail = np.array([0.9, first, 0.001j, second, 0.9])
    worst, where = supply.rejection_db(frequency, rail)
    assert worst == pytest.approx(20.0) and where == (1e5 if first > second else 1e9)


def test_rejection_of_a_garbled_or_short_run_fails():
    frequency = np.array([1e5, 1e7, 1e9])
    with pytest.raises(supply.SupplyError):
        supply.rejection_db(frequency, np.array([0.1, math.nan, 0.1]))
    with pytest.raises(supply.SupplyError):
        supply.rejection_db(frequency, np.array([0.1, 0.0, 0.1]))
    with pytest.raises(supply.SupplyError):
        supply.rejection_db(frequency[:2], np.array([0.1, 0.1]))
    with pytest.raises(supply.SupplyError):
        supply.rejection_db(frequency, np.array([0.1, 0.1]))


def test_rail_noise_jitter_of_white_noise_through_an_open_loop():
    # 20 nV/rtHz on the rail, 1 mA/V into the ring and 2.5 THz/A: the phase PSD is K^2 |Y|^2 S_v / f^2
    # and its integral from 10 kHz to 100 MHz is K^2 |Y|^2 S_v (1 / 10 kHz - 1 / 100 MHz)
    noise_frequency = np.logspace(3, 9, 61)
    frequency = np.logspace(3, 9, 61)
    rail_psd = np.full(noise_frequency.size, (20e-9) ** 2)
    gain = 2.5e12
    variance = gain ** 2 * 1e-3 ** 2 * (20e-9) ** 2 * (1 / 10e3 - 1 / 100e6)
    expected = math.sqrt(variance) / (2 * math.pi * 6.25e9)
    for rail_current in (np.full(frequency.size, 1e-3 + 0j), np.full(frequency.size, -1e-3j)):
        jitter = supply.rail_noise_jitter(OPEN, noise_frequency, rail_psd, frequency, rail_current, gain)
        assert jitter == pytest.approx(expected, rel=0.01)
    # a tight loop takes most of it out
    assert supply.rail_noise_jitter(TIGHT, noise_frequency, rail_psd, frequency, np.full(frequency.size, 1e-3 + 0j),
                                    gain) < expected / 10


def test_rail_noise_jitter_needs_the_whole_band_and_clean_input():
    frequency = np.logspace(3, 9, 61)
    rail_current = np.full(frequency.size, 1e-3 + 0j)
    short = np.logspace(5, 9, 41)
    with pytest.raises(ValueError):
        supply.rail_noise_jitter(OPEN, short, np.full(short.size, 1e-16), frequency, rail_current, 2.5e12)
    garbled = np.full(frequency.size, 1e-16)
    garbled[20] = math.nan
    with pytest.raises(ValueError):
        supply.rail_noise_jitter(OPEN, frequency, garbled, frequency, rail_current, 2.5e12)
    with pytest.raises(ValueError):
        supply.rail_noise_jitter(OPEN, frequency, np.zeros(frequency.size), frequency, rail_current, 2.5e12)


def test_baseline_ties_the_rail_to_vdd_in_place_of_the_regulator():
    for path in (supply.AC_DECK, supply.CHAIN_DECK):
        text = path.read_text()
        assert "dahtex_ldo" in supply.wired(text, True)
        tied = supply.wired(text, False)
        assert "dahtex_ldo" not in tied and "vldo VREG VDD 0" in tied
    with pytest.raises(supply.SupplyError):
        supply.wired("* no regulator\n", False)
    text = supply.AC_DECK.read_text()
    with pytest.raises(supply.SupplyError):
        supply.wired(text + text, False)


def test_regulator_is_found_in_the_netlist(monkeypatch):
    monkeypatch.setattr(supply.osc, "library_text", lambda blocks: ".subckt dahtex_ldo EN SETTLE NCEIL VREG VDD VSS\n.ends\n")
    assert supply.regulated()
    monkeypatch.setattr(supply.osc, "library_text", lambda blocks: ".subckt dahtex_v2i VCP VCN IRING PFLOOR SETTLE VDD VSS\n.ends\n")
    assert not supply.regulated()


def test_without_a_regulator_the_bench_prints_the_rest_and_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(supply, "regulated", lambda: False)
    monkeypatch.setattr(supply, "measure", lambda corner, folder, workers, regulator: {"supply_jitter_ps": 69.1})
    monkeypatch.setattr(supply, "headroom_table", lambda corner, folder, regulator: {"headroom_mv": 120.0})
    monkeypatch.setattr(sys, "argv", ["supply.py", "--corner", "tt", "--folder", str(tmp_path)])
    with pytest.raises(SystemExit) as exit:
        supply.main()
    assert exit.value.code and "ldo_noise_jitter_ps" in str(exit.value.code)
    printed = capsys.readouterr().out
    assert "supply_jitter_ps = 69.1" in printed and "ldo_noise_jitter_ps" not in printed
    # the baseline asked for by name makes no claim about the regulator's noise, so it passes
    monkeypatch.setattr(sys, "argv", ["supply.py", "--corner", "tt", "--folder", str(tmp_path), "--baseline"])
    supply.main()


def test_rail_current_psd_and_its_garbled_input():
    assert noise.rail_current_psd(np.array([4e-16, 4e-16]), np.array([2e-3, -2e-3j])) == pytest.approx([1.6e-21, 1.6e-21])
    with pytest.raises(ValueError):
        noise.rail_current_psd(np.array([4e-16, 4e-16]), np.array([2e-3]))
    with pytest.raises(ValueError):
        noise.rail_current_psd(np.array([4e-16, 4e-16]), np.array([2e-3, math.nan]))
    with pytest.raises(ValueError):
        noise.rail_current_psd(np.array([4e-16, -4e-16]), np.array([2e-3, 2e-3]))


def test_a_contained_source_is_a_share_and_is_not_added_again():
    frequency = noise.grid()
    whole = noise.current_phase_noise(frequency, np.full(frequency.size, 4e-22), 2.5e12)
    part = whole / 4
    budget = noise.closed_loop(TIGHT, frequency, at_ring={"v2i_bias": whole, "ring": whole})
    shaped, share = noise.contained(TIGHT, budget, frequency, part)
    assert share == pytest.approx(budget.shares["v2i_bias"] / 4, rel=1e-6)
    assert share == pytest.approx(1 / 8, rel=1e-6)
    assert np.allclose(shaped, budget.spectra["v2i_bias"] / 4)
    # more than the whole total can't be inside it
    with pytest.raises(ValueError):
        noise.contained(TIGHT, budget, frequency, whole * 3)
    with pytest.raises(ValueError):
        noise.contained(TIGHT, budget, frequency[:-1], part[:-1])


@pytest.mark.parametrize("slip", [1, -1])
def test_a_divider_that_started_a_cycle_apart_gives_the_same_delay(slip):
    low = run(0.0, 0.0, 0.0)
    high = run(-1.6e-12, -0.6e-12, -1.2e-12 + slip * 160e-12)
    delays = supply.delays_per_volt(low, high, 0.35, 0.02)
    assert delays["divider"] == pytest.approx(-1.2e-12 / 0.04, rel=0.02)
    with pytest.raises(supply.SupplyError):
        supply.slipped_shift(np.array([1e-9, 2e-9]), np.array([1.08e-9, 2.08e-9]), 160e-12, "DIV")
    with pytest.raises(supply.SupplyError):
        supply.slipped_shift(np.array([1e-9, 2e-9]), np.array([1e-9, 2e-9]), 90e-12, "DIV")


def test_model_bench_knows_whether_the_v2i_noise_deck_holds_the_regulator(monkeypatch):
    from bench import model
    monkeypatch.setattr(model.blocks, "read_deck", lambda path: "* noise\nxldo en 0 nceil vreg vreg vdd 0 dahtex_ldo\n")
    assert model.regulator_in_v2i_noise()
    monkeypatch.setattr(model.blocks, "read_deck", lambda path: "* noise\n* xldo en 0 nceil vreg vreg vdd 0 dahtex_ldo\n"
                                                               "xv2i vcp vcn iring pfloor 0 vdd 0 dahtex_v2i\n")
    assert not model.regulator_in_v2i_noise()
