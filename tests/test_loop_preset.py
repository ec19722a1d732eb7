import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import loop  # noqa: E402

TARGET = 6.25e9


def parabola(square, linear, constant, controls=(-0.0003, 0.1015, -0.1028), common=0.3306):
    """Held steps 0, 1 and 2 of a ring running at constant + linear*x + square*x^2."""
    return {step: (constant + linear * x + square * x * x, x, common) for step, x in zip(loop.STEPS, controls)}


def test_line_meets_the_target():
    control, gain = loop.held_preset(parabola(0.0, 2.84e9, 6.3271e9), TARGET)
    assert control == pytest.approx((TARGET - 6.3271e9) / 2.84e9, abs=1e-9)
    assert gain == pytest.approx(2.84e9, rel=1e-9)


def test_curved_ring_as_at_ss():
    # ss on 2c52dc3: the parabola through the held steps crosses 6.25 GHz at -26.90 mV, where
    # the line through them gave -27.42 mV
    control, gain = loop.held_preset(parabola(-2.148e9, 2.838e9, 6.3279e9), TARGET)
    expected = (-2.838e9 + np.sqrt(2.838e9 ** 2 - 4 * -2.148e9 * (6.3279e9 - TARGET))) / (2 * -2.148e9)
    assert control == pytest.approx(expected, abs=1e-9)
    assert control == pytest.approx(-0.02690, abs=2e-5)
    assert gain == pytest.approx(2.838e9 + 2 * -2.148e9 * expected, rel=1e-9)
    assert -2.148e9 * control ** 2 + 2.838e9 * control + 6.3279e9 == pytest.approx(TARGET, abs=1.0)


def test_preset_follows_the_side_of_the_target():
    below, _ = loop.held_preset(parabola(1e9, 3e9, 6.30e9), TARGET)
    above, _ = loop.held_preset(parabola(1e9, 3e9, 6.20e9), TARGET)
    assert below < 0 < above


def test_steps_in_any_order_give_one_preset():
    held = parabola(-2e9, 3e9, 6.28e9)
    swapped = {0: held[0], 1: held[2], 2: held[1]}
    assert loop.held_preset(held, TARGET) == pytest.approx(loop.held_preset(swapped, TARGET))


def test_only_the_rising_crossing_counts():
    # The curve peaks inside the held span and meets the target at -5.9 mV rising and at +56 mV
    # falling, the latter nearer STEP 0.
    held = parabola(-30e9, 1.5e9, 6.26e9, controls=(0.05, 0.1015, -0.1028))
    control, gain = loop.held_preset(held, TARGET)
    assert control == pytest.approx(-0.00595, abs=1e-5) and gain > 0


def test_target_beyond_the_held_steps_fails():
    with pytest.raises(ValueError, match="nowhere"):
        loop.held_preset(parabola(0.0, 2.84e9, 6.70e9), TARGET)
    with pytest.raises(ValueError, match="nowhere"):
        loop.held_preset(parabola(0.0, -2.84e9, 6.27e9), TARGET)
    with pytest.raises(ValueError, match="never"):
        loop.held_preset(parabola(5e9, 0.0, 6.30e9), TARGET)


def test_missing_or_garbled_steps_fail():
    held = parabola(0.0, 2.84e9, 6.3e9)
    with pytest.raises(KeyError):
        loop.held_preset({0: held[0], 1: held[1]}, TARGET)
    with pytest.raises(ValueError):
        loop.held_preset({**held, 1: (float("nan"), 0.1, 0.33)}, TARGET)
    with pytest.raises(ValueError, match="1 mV"):
        loop.held_preset(parabola(0.0, 2.84e9, 6.3e9, controls=(0.0, 0.1, 0.1)), TARGET)


def test_transistor_deck_starts_at_the_common_mode_it_is_given():
    deck = loop.loop_deck(loop.TRANSISTOR_DECK, "ss", {"vcm": 0.3305843, "vdiff": -0.0269})
    assert "vcm=3.305843000e-01" in deck
    assert "v(xpll.vcp)={vcm+vdiff/2} v(xpll.xlpf.zerop)={vcm+vdiff/2}" in deck
    assert "v(xpll.vcn)={vcm-vdiff/2} v(xpll.xlpf.zeron)={vcm-vdiff/2}" in deck
    assert ".param vcm={vdd/2}" in loop.TRANSISTOR_DECK.read_text()


def test_timing_run_passes_the_common_mode_on(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(loop, "simulate", lambda deck, folder, minutes: decks.append(deck))
    time_axis = np.linspace(0, 10e-9, 4001)
    divided = np.where(time_axis > 3.8e-9, 0.665, 0.0)
    monkeypatch.setattr(loop, "read_loop", lambda folder: {"time": time_axis, "div": divided})
    setup = {"band": 25, "code": 11, "vdiff": -0.0269}
    edge, _ = loop.first_divided_edge("ss", dict(setup, vcm=0.3306), tmp_path)
    assert edge == pytest.approx(3.8e-9, abs=5e-12) and "vcm=3.306000000e-01" in decks[0]
    loop.first_divided_edge("ss", setup, tmp_path)
    assert ".param vcm={vdd/2}" in decks[1]


def test_held_ring_reads_the_common_mode(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(loop, "simulate", lambda deck, folder, minutes: decks.append(deck))
    time_axis = np.arange(0, 16e-9, 2e-12)
    clock = 0.3325 * (1 + np.sin(2 * np.pi * 6.3e9 * time_axis))
    waves = {"time": time_axis, "clkout": clock, "div": np.where(time_axis > 3.7e-9, 0.665, 0.0),
             "vcp": np.full_like(time_axis, 0.3506), "vcn": np.full_like(time_axis, 0.3106)}
    monkeypatch.setattr(loop, "read_loop", lambda folder: waves)
    frequency, control, common, edge = loop.held_ring("ss", {"band": 25, "code": 32}, 1, tmp_path)
    assert frequency == pytest.approx(6.3e9, rel=1e-5)
    assert control == pytest.approx(0.04, abs=1e-9) and common == pytest.approx(0.3306, abs=1e-9)
    assert edge == pytest.approx(3.7e-9, abs=3e-12) and "hold=1" in decks[0]
