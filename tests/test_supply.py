"""Arithmetic of the supply-path bench, without ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import supply  # noqa: E402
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


def run(shift_clock, shift_pre, shift_div, ring_shift=0.0):
    """Time and (RINGOUT, IRING, PRE_IN, CLKOUT, DIV) of a made-up run with each output's edges moved."""
    time = np.arange(0, 10e-9, 0.1e-12)
    period = 160e-12
    waves = [square(time, period, 3e-12 + ring_shift, 0.36), np.full(time.size, 0.36),
             0.7 - square(time, period, 3e-12 + ring_shift + 24e-12 + shift_pre),
             square(time, period, 3e-12 + ring_shift + 38e-12 + shift_clock),
             square(time, 25 * period, 50e-12 + ring_shift + 24e-12 + shift_pre + 100e-12 + shift_div)]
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
