import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import blocks  # noqa: E402
from bench import spice  # noqa: E402

CASES = Path(__file__).parent / "cases"
SLOPE_TEXT = ("* pump slope\n.param offset=20e-12 vdiff=0 code=16\n.param period=4n first=1n\n"
              ".param settled=2 cycles=4 step=1p reltol=1e-3\n.tran {step} 10n\n.end\n")


# Log parsing

def test_required_reads_named_values():
    found = spice.values((CASES / "blocks_ladder.log").read_text())
    assert blocks.required(found, ["ladder_v", "ladder_ohms"], "ladder") == [0.103358, 678.244]


@pytest.mark.parametrize("case", ["blocks_slope_garbled.log", "blocks_slope_missing.log", "blocks_slope_nan.log"])
def test_bad_slope_logs_fail(case):
    found = spice.values((CASES / case).read_text())
    with pytest.raises(spice.SimulationError):
        blocks.required(found, ["charge_fc", "overlap_ps"], case)


# Pump charge slope

# Plain decks

def test_with_parameters_sets_each_name_once():
    deck = blocks.with_parameters(SLOPE_TEXT, offset=-100e-12, vdiff=0.05, code=21, cycles=1)
    lines = deck.split("\n")
    assert lines[1] == ".param offset=-1.000000e-10 vdiff=5.000000e-02 code=21"
    assert lines[2] == ".param period=4n first=1n"
    assert lines[3] == ".param settled=2 cycles=1 step=1p reltol=1e-3"
    assert blocks.with_parameters(SLOPE_TEXT) == SLOPE_TEXT


@pytest.mark.parametrize("values", [{"width": 1}, {"offset": math.nan}, {"code": "16"}, {"step": True}])
def test_with_parameters_bad_name_or_value_fails(values):
    with pytest.raises(ValueError):
        blocks.with_parameters(SLOPE_TEXT, **values)


def test_with_parameters_twice_set_fails():
    with pytest.raises(ValueError):
        blocks.with_parameters(SLOPE_TEXT + ".param code=3\n", code=5)


def test_with_control_replaces_the_block():
    text = "* deck\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    assert blocks.with_control(text, ["tran 1p 1n", "wrdata a.txt v(a)"]) == \
        "* deck\nR1 a 0 1k\n.control\ntran 1p 1n\nwrdata a.txt v(a)\n.endc\n.end\n"
    with pytest.raises(ValueError):
        blocks.with_control("* deck\nR1 a 0 1k\n.end\n", ["op"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.run_deck(tmp_path / "absent.sp", "tt", tmp_path, "absent")


DECKS = ["cp_ladder.sp", "cp_noise.sp", "cp_slope.sp", "cp_up_current.sp", "edge_noise.sp", "edge_slopes.sp",
         "lpf_values.sp", "ring_kicks.sp", "ring_stage_noise.sp", "v2i_noise.sp"]


@pytest.mark.parametrize("name", DECKS)
def test_decks_are_plain(name):
    text = (blocks.BENCH / name).read_text()
    assert text.startswith("* Dahtex ")
    assert text.rstrip().endswith(".end")
    assert "{cwire}" in text or name in ("ring_stage_noise.sp",)
    assert not any(mark in text for mark in ("{{", "}}", ".include"))


def deck_parameters(text):
    """The .param values of a deck, evaluated in order, with floor and engineering suffixes."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    values = {"floor": math.floor, "vdd": 0.7}

    def number(word):
        word = word.strip("{}")
        if word[-1] in scale and word[:-1].replace(".", "").isdigit():
            return float(word[:-1]) * scale[word[-1]]
        return eval(re.sub(r"(\d)([fpnum])\b", lambda m: f"{m.group(1)}*{scale[m.group(2)]}", word), {}, values)

    for line in text.split("\n"):
        if line.startswith(".param"):
            for name, word in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                values[name] = number(word)
    return values, number


def test_kick_deck_places_the_kicks_of_the_schedule():
    period = 161e-12
    text = blocks.with_parameters((blocks.BENCH / "ring_kicks.sp").read_text(), period=period)
    values, number = deck_parameters(text)
    assert values["kicks"] == blocks.KICKS_PER_NODE and values["charge"] == pytest.approx(blocks.KICK_COULOMBS)
    assert (values["rise"], values["top"], values["fall"]) == pytest.approx(blocks.KICK_EDGES)
    schedule = blocks.kick_schedule(period)
    assert not any(line.lower().startswith("ikick_r3") for line in text.split("\n"))
    for node in blocks.KICKED_NODES:
        net = blocks.RING_NODES[node][0]
        line = next(line for line in text.split("\n") if line.lower().startswith(f"ikick_{node.lower()} 0 {net} "))
        words = re.findall(r"\{[^}]*\}|[^\s()]+", line[line.index("(") + 1:line.rindex(")")])
        peak, delay, rise, fall, top, every, count = (number(word) for word in words[1:])
        centres = delay + rise + top / 2 + every * np.arange(count)
        assert centres == pytest.approx([time for name, time in schedule if name == node], rel=1e-9)
        assert peak * (top + (rise + fall) / 2) == pytest.approx(blocks.KICK_COULOMBS)
    stop = number(re.search(r"(?m)^\.tran \S+ (\{[^}]*\})", text).group(1))
    assert schedule[-1][1] + (blocks.KICK_SPACING_CYCLES + 1) * period <= stop


def test_charge_fit_known_line():
    offsets = np.array(blocks.SLOPE_OFFSETS)
    slope, at_zero = blocks.charge_fit(offsets, 75e-6 * offsets + 0.4e-15)
    assert slope == pytest.approx(75e-6, rel=1e-9)
    assert at_zero == pytest.approx(0.4e-15, rel=1e-9)


def test_charge_fit_is_least_squares():
    # equal and opposite errors at +-20 ps leave the slope from the outer points
    offsets = np.array([-100e-12, -20e-12, 20e-12, 100e-12])
    charges = 80e-6 * offsets + np.array([0.0, 0.3e-15, -0.3e-15, 0.0])
    slope, _ = blocks.charge_fit(offsets, charges)
    deviation = offsets - offsets.mean()
    assert slope == pytest.approx(80e-6 + np.sum(deviation * [0.0, 0.3e-15, -0.3e-15, 0.0]) / np.sum(deviation ** 2))


@pytest.mark.parametrize("offsets, charges", [
    ([20e-12], [1e-15]),
    ([20e-12, 20e-12], [1e-15, 2e-15]),
    ([-20e-12, 20e-12], [1e-15, math.nan]),
    ([-20e-12, 20e-12, 100e-12], [1e-15, 2e-15]),
])
def test_charge_fit_bad_input_fails(offsets, charges):
    with pytest.raises(ValueError):
        blocks.charge_fit(offsets, charges)


def fake_slope_runs(monkeypatch, tmp_path, current, at_zero, overlap_ps=23.0, drop=None,
                    margin=lambda offset, name: -2.0):
    """charge_slope on a pump of known slope, with the ngspice runs replaced by their logs."""
    deck = tmp_path / "cp_slope.sp"
    deck.write_text(SLOPE_TEXT)
    monkeypatch.setattr(blocks, "SLOPE_DECK", deck)

    def run(text, folder, name, minutes):
        offset = float(re.search(r"(?m)^\.param offset=(\S+) ", text).group(1))
        lines = [f"charge_fc = {(current * offset + at_zero) * 1e15:.6g}", f"overlap_ps = {overlap_ps}"]
        lines += [f"{name} = {margin(offset, name):.6g}" for name in blocks.MARGINS]
        return "No. of Data Rows : 100\n" + "\n".join(line for line in lines if not (drop and line.startswith(drop)))

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(blocks, "pump_current", lambda corner, code, vdiff, folder: 75e-6)


def test_charge_slope_from_logs(monkeypatch, tmp_path):
    fake_slope_runs(monkeypatch, tmp_path, 90e-6, 0.2e-15)
    result = blocks.charge_slope("tt", 16, 0.0, tmp_path)
    assert result["slope_amps"] == pytest.approx(90e-6, rel=1e-4)
    assert result["dc_amps"] == 75e-6
    assert result["charge_at_zero"] == pytest.approx(0.2e-15, rel=1e-3)
    assert result["overlap_s"] == pytest.approx(23e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_slope_takes_each_pairs_least_margin(monkeypatch, tmp_path, sign):
    # each name's margin differs between the runs, its least at +20 ps or at -20 ps by the sign
    names = {name: index for index, name in enumerate(blocks.MARGINS)}
    fake_slope_runs(monkeypatch, tmp_path, 90e-6, 0.0,
                    margin=lambda offset, name: names[name] + sign * offset * 1e12 / 10)
    result = blocks.charge_slope("tt", 16, 0.0, tmp_path)
    assert result["margins_ps"] == {name: pytest.approx(index - 2.0) for name, index in names.items()}


def test_charge_slope_with_a_missing_margin_fails(monkeypatch, tmp_path):
    fake_slope_runs(monkeypatch, tmp_path, 90e-6, 0.0, drop="dn_sink_fall_margin_ps")
    with pytest.raises(spice.SimulationError, match="dn_sink_fall_margin_ps"):
        blocks.charge_slope("tt", 16, 0.0, tmp_path)


def test_least_margins_of_no_runs_fails():
    with pytest.raises(ValueError):
        blocks.least_margins([])


def test_charge_slope_of_the_wrong_sign_fails(monkeypatch, tmp_path):
    fake_slope_runs(monkeypatch, tmp_path, -90e-6, 0.0)
    with pytest.raises(spice.SimulationError):
        blocks.charge_slope("tt", 16, 0.0, tmp_path)


def test_charge_slope_with_a_missing_line_fails(monkeypatch, tmp_path):
    fake_slope_runs(monkeypatch, tmp_path, 90e-6, 0.0, drop="overlap_ps")
    with pytest.raises(spice.SimulationError):
        blocks.charge_slope("tt", 16, 0.0, tmp_path)


# Filter and ladder

def test_filter_values_from_log(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: (CASES / "blocks_filter.log").read_text())
    values = blocks.filter_values("ss", tmp_path)
    assert values["p"] == (5040.0, 3.84e-11, 4.8e-13)
    assert values["n"] == (5040.0, 3.84e-11, 4.8e-13)


def test_filter_values_with_a_missing_value_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: (CASES / "blocks_filter_missing.log").read_text())
    with pytest.raises(spice.SimulationError):
        blocks.filter_values("ss", tmp_path)


def ladder_log(answers):
    return "".join(f"ladder_v_{step} = {volts}\nladder_ohms_{step} = {ohms}\nladder_single_ohms_{step} = {single}\n"
                   for step, (volts, ohms, single) in answers.items())


def test_ladder_takes_the_largest_resistance(monkeypatch, tmp_path):
    answers = {0: (0.0, 500.0, 1200.0), 1: (0.1, 700.0, 1100.0), 2: (-0.1, 650.0, 1150.0)}
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: ladder_log(answers))
    result = blocks.ladder("tt", tmp_path)
    assert result["volts"] == {0: 0.0, 1: 0.1, 2: -0.1}
    assert result["ohms"] == 700.0
    assert result["single_ohms"] == 1200.0


def test_ladder_without_a_step_fails(monkeypatch, tmp_path):
    answers = {0: (0.0, 500.0, 1200.0), 1: (0.1, 700.0, 1100.0)}
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: ladder_log(answers))
    with pytest.raises(spice.SimulationError):
        blocks.ladder("tt", tmp_path)


# Ring frequency, search and gain

def test_ring_frequency_is_memoised(monkeypatch, tmp_path):
    calls = []

    def run_job(corner, bands, vdiff, folder):
        calls.append((bands[0], vdiff))
        return {bands[0]: (6.25, 400.0, 100.0)}

    monkeypatch.setattr(blocks.osc, "run_job", run_job)
    monkeypatch.setattr(blocks, "_frequencies", {})
    assert blocks.ring_frequency("tt", 21, 0.0, tmp_path) == pytest.approx(6.25e9)
    assert blocks.ring_frequency("tt", 21, 0.0, tmp_path) == pytest.approx(6.25e9)
    blocks.ring_frequency("tt", 21, 0.1, tmp_path)
    assert calls == [(21, 0.0), (21, 0.1)]


def test_ring_frequency_rejects_a_bad_result(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.osc, "run_job", lambda corner, bands, vdiff, folder: {bands[0]: (math.nan, 0.0, 0.0)})
    monkeypatch.setattr(blocks, "_frequencies", {})
    with pytest.raises(spice.SimulationError):
        blocks.ring_frequency("tt", 3, 0.0, tmp_path)


def test_search_finds_the_band_nearest_the_target(monkeypatch, tmp_path):
    # band b runs at 11 GHz / (1 + 0.0424 b): band 18 is 6.26 GHz, nearest 6.25 GHz
    visited = []

    def frequency(corner, band, vdiff, folder):
        visited.append(band)
        return 11e9 / (1 + 0.0424 * band)

    monkeypatch.setattr(blocks, "ring_frequency", frequency)
    band, count = blocks.search("tt", 25, tmp_path)
    assert band == 18
    assert count == math.floor(256 * 11e9 / (1 + 0.0424 * 18) / 6.25e9)
    assert len(set(visited)) <= 9


def test_gain_known_answer_and_order():
    assert blocks.gain([6.45e9, 6.05e9], [0.1, -0.1]) == pytest.approx(2.0e9)
    with pytest.raises(ValueError):
        blocks.gain([6.05e9, 6.45e9], [-0.1, 0.1])
    with pytest.raises(ValueError):
        blocks.gain([6.05e9, 6.45e9], [0.1, -0.1])
    with pytest.raises(ValueError):
        blocks.gain([6.45e9, 6.05e9], [0.1, 0.095])


def test_kvco_uses_the_measured_steps(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "ring_frequency", lambda corner, band, vdiff, folder: 6.25e9 + 2.2e9 * vdiff)
    assert blocks.kvco("tt", 21, {0: 0.0, 1: 0.1034, 2: -0.0912}, tmp_path) == pytest.approx(2.2e9)


# Impulse sensitivity

def phase_oscillator(isf, kicks, charge, period=160e-12, cycles=120, drift=0.0, settle_noise=0.0):
    """Rising edges of an oscillator whose phase jumps by isf(phase) * charge at each kick, and the kicks' phases.

    The phase is counted from a rising edge. drift adds a slow quadratic to the edge times,
    and settle_noise disturbs the two edges after each kick, which the fit must leave out.
    """
    omega = 2 * np.pi / period
    offset = 0.0
    edges, phases = [], []
    kicks = sorted(kicks)
    pending = list(kicks)
    for number in range(cycles):
        edge = (2 * np.pi * number - offset) / omega
        while pending and pending[0] < edge:
            kick = pending.pop(0)
            phase = np.mod(omega * kick + offset, 2 * np.pi)
            phases.append(phase)
            offset += isf(phase) * charge
            edge = (2 * np.pi * number - offset) / omega
        edges.append(edge + drift * number ** 2)
    edges = np.array(edges)
    if settle_noise:
        for kick in kicks:
            after = np.searchsorted(edges, kick)
            edges[after:after + 2] += settle_noise * np.array([1.0, -0.5])
    return edges, np.array(phases)


def isf_shape(phase):
    return 1e14 * np.sin(phase) + 3e13


def kick_times(period=160e-12, count=15, spacing=5):
    return np.array([(4 + spacing * index + (index + 0.5) / count) * period for index in range(count)])


def test_isf_recovers_a_known_function():
    period, charge = 160e-12, 2e-15
    kicks = kick_times(period)
    edges, true_phases = phase_oscillator(isf_shape, kicks, charge, period, drift=2e-17, settle_noise=0.5e-12)
    shifts, periods, previous = blocks.kick_shifts(edges, kicks)
    phases, isf = blocks.isf_from_shifts(kicks, shifts, periods, previous, charge)
    assert np.ptp(true_phases) > 4
    assert phases == pytest.approx(true_phases, abs=0.012)
    assert isf == pytest.approx(isf_shape(true_phases), rel=0.01, abs=1e12)


def test_isf_sign_and_scale_at_a_steep_edge():
    # A node rising at 3 mV/ps through 40 fF: 2 fC lifts it 50 mV, so it crosses 16.7 ps early,
    # which is +2 pi * 16.7 / 160 rad for 2 fC.
    period, charge, capacitance, slope = 160e-12, 2e-15, 40e-15, 3e-3 / 1e-12
    early = charge / capacitance / slope
    edges = np.arange(40) * period
    kick = 20.3 * period
    edges[21:] -= early
    shifts, periods, previous = blocks.kick_shifts(edges, [kick])
    phases, isf = blocks.isf_from_shifts([kick], shifts, periods, previous, charge)
    assert shifts[0] == pytest.approx(-early)
    assert phases[0] == pytest.approx(2 * np.pi * 0.3)
    assert isf[0] == pytest.approx(2 * np.pi * early / period / charge)
    assert isf[0] > 0


def test_isf_of_a_negative_charge_flips_sign():
    period = 160e-12
    kicks = kick_times(period)
    edges, true_phases = phase_oscillator(isf_shape, kicks, -2e-15, period)
    shifts, periods, previous = blocks.kick_shifts(edges, kicks)
    _, isf = blocks.isf_from_shifts(kicks, shifts, periods, previous, -2e-15)
    _, wrong = blocks.isf_from_shifts(kicks, shifts, periods, previous, 2e-15)
    assert isf == pytest.approx(isf_shape(true_phases), rel=0.01, abs=1e12)
    assert np.allclose(isf, -wrong)


def straddled_edges(period=160e-12, kick_edge=20, shift=-1e-12, moved_before=0.5):
    """Edges of a train whose edge kick_edge falls within a kick: moved by part of the shift, the later ones by all of it."""
    edges = np.arange(40) * period
    edges[kick_edge] += moved_before * shift
    edges[kick_edge + 1:] += shift
    return edges


@pytest.mark.parametrize("after_edge", [0.3e-12, 1.5e-12, -0.5e-12])
def test_kick_on_an_edge_counts_that_edge_as_after(after_edge):
    # A kick centred on a RINGOUT edge moved it by half of its charge, and taking that edge as
    # undisturbed put the ISF's sign wrong there.
    period = 160e-12
    edges = straddled_edges(period)
    kick = 20 * period + after_edge
    shifts, periods, previous = blocks.kick_shifts(edges, [kick])
    assert shifts[0] == pytest.approx(-1e-12, rel=1e-6)
    phases, _ = blocks.isf_from_shifts([kick], shifts, periods, previous, 2e-15)
    assert np.mod(phases[0] + np.pi, 2 * np.pi) - np.pi == pytest.approx(2 * np.pi * after_edge / period, abs=1e-6)
    wrong, _, _ = blocks.kick_shifts(edges, [kick], guard=0.0)
    if after_edge > 0:
        assert abs(wrong[0] + 1e-12) > 0.2e-12


def test_kick_past_the_guard_leaves_the_edge_before():
    # 3 ps after edge 19, that edge is whole and the shift starts at edge 20
    period = 160e-12
    edges = np.arange(40) * period + np.where(np.arange(40) >= 20, -1e-12, 0.0)
    kick = 19 * period + 3e-12
    shifts, periods, previous = blocks.kick_shifts(edges, [kick])
    assert shifts[0] == pytest.approx(-1e-12, rel=1e-6)
    phases, _ = blocks.isf_from_shifts([kick], shifts, periods, previous, 2e-15)
    assert phases[0] == pytest.approx(2 * np.pi * 3e-12 / period, abs=1e-6)


def test_kicks_too_close_fail():
    period = 160e-12
    kicks = kick_times(period, count=10, spacing=3)
    edges, _ = phase_oscillator(isf_shape, kicks, 2e-15, period)
    with pytest.raises(ValueError):
        blocks.kick_shifts(edges, kicks)


def test_kick_beyond_the_edges_fails():
    edges = np.arange(30) * 160e-12
    with pytest.raises(ValueError):
        blocks.kick_shifts(edges, [27.5 * 160e-12])
    with pytest.raises(ValueError):
        blocks.kick_shifts(edges[::-1], [10.5 * 160e-12])


def test_isf_rejects_zero_charge():
    with pytest.raises(ValueError):
        blocks.isf_from_shifts([1e-9], [1e-12], [160e-12], [0.95e-9], 0.0)


def fake_kicked_ring(monkeypatch, shapes, period=160e-12):
    """ring_isf's runs on a sine ring whose phase jumps at each kick by the kicked node's ISF, and a stage
    whose npup1 and npdn1 carry flicker of 2e-17 and 5e-17 A^2 and the other devices white noise alone."""
    kicks = blocks.kick_schedule(period)
    lags = {"RINGOUT": 0.0, "R2": 1 / 3, "R3": 2 / 3}
    axis = np.arange(0, kicks[-1][1] + 8 * period, period / 100)
    phase = axis / period
    jumped = 0.0
    for node, time in kicks:
        angle = 2 * np.pi * np.mod(time / period + jumped - lags[node], 1.0)
        jump = shapes[node](angle) * blocks.KICK_COULOMBS / (2 * np.pi)
        phase = phase + (axis >= time) * jump
        jumped += jump
    waves = {node: 0.35 + 0.3 * np.sin(2 * np.pi * (phase - lag)) for node, lag in lags.items()}
    waves.update(iring=np.full(axis.size, 0.42), ring_current=np.full(axis.size, 1.1e-3),
                 supply_current=np.full(axis.size, -1.3e-3))
    monkeypatch.setattr(blocks, "kick_period", lambda *arguments: period)
    monkeypatch.setattr(blocks, "ring_transient", lambda *arguments: (axis, waves, kicks))
    monkeypatch.setattr(blocks, "_operating_points", {})

    def stage(corner, band, points, folder):
        devices = {device: np.full((len(points), FREQUENCY.size), 1e-23) for device in blocks.STAGE_DEVICES}
        devices["npup1"] = devices["npup1"] + 2e-17 / FREQUENCY
        devices["npdn1"] = devices["npdn1"] + 5e-17 / FREQUENCY
        return FREQUENCY, np.sum(list(devices.values()), axis=0), devices

    monkeypatch.setattr(blocks, "stage_noise", stage)


def test_ring_isf_keeps_a_row_for_every_device(monkeypatch, tmp_path):
    shapes = {"RINGOUT": lambda angle: 1e14 * np.sin(angle) + 3e13, "R2": lambda angle: 0.6e14 * np.sin(angle) + 1e13,
              "R3": lambda angle: np.zeros_like(angle)}
    fake_kicked_ring(monkeypatch, shapes)
    result = blocks.ring_isf("tt", 16, 0.0, tmp_path)
    grid = 2 * np.pi * np.arange(blocks.NOISE_POINTS) / blocks.NOISE_POINTS
    # 12 kicks a node, interpolated linearly, round the peaks by up to 5%
    assert result["nodes"]["RINGOUT"]["isf_rad_per_c"] == pytest.approx(shapes["RINGOUT"](grid), abs=8e12)
    assert result["nodes"]["R2"]["isf_rad_per_c"] == pytest.approx(shapes["R2"](grid), abs=8e12)

    # R3 is not kicked and takes R2's ISF
    assert len(result["sources"]) == 3 * len(blocks.STAGE_DEVICES)
    rows = dict(zip(result["sources"], result["source_isf_rad_per_c"]))
    assert rows["R3.npup1"] == pytest.approx(rows["R2.npdn2"])
    assert rows["RINGOUT.npup1"] == pytest.approx(result["nodes"]["RINGOUT"]["isf_rad_per_c"])
    flicker = dict(zip(result["sources"], result["source_flicker_a2"]))
    assert flicker["R2.npup1"] == pytest.approx(np.full(blocks.NOISE_POINTS, 2e-17), rel=1e-6)
    assert flicker["R3.npdn1"] == pytest.approx(np.full(blocks.NOISE_POINTS, 5e-17), rel=1e-6)
    assert flicker["RINGOUT.nsw3"] == pytest.approx(np.zeros(blocks.NOISE_POINTS), abs=1e-24)
    assert result["rail_power_w"] == pytest.approx(0.42 * 1.1e-3)
    assert result["ring_power_w"] == pytest.approx(0.7 * 1.1e-3)


def test_kick_schedule_spreads_phases_and_nodes():
    kicks = blocks.kick_schedule(160e-12)
    assert len(kicks) == 2 * blocks.KICKS_PER_NODE
    assert {name for name, _ in kicks} == set(blocks.KICKED_NODES)
    for node in blocks.KICKED_NODES:
        fractions = sorted(np.mod(time / 160e-12, 1.0) for name, time in kicks if name == node)
        assert fractions == pytest.approx((np.arange(blocks.KICKS_PER_NODE) + 0.5) / blocks.KICKS_PER_NODE)
    gaps = np.diff([time for _, time in kicks]) / 160e-12
    assert gaps.min() > blocks.KICK_SPACING_CYCLES - 1


# Noise spectra

def test_white_and_flicker_known_parts():
    frequency = np.logspace(4, 8, 21)
    white, flicker = blocks.white_and_flicker(frequency, 5e-23 + 3e-17 / frequency)
    assert white == pytest.approx(5e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)


def test_white_and_flicker_of_pure_white():
    white, flicker = blocks.white_and_flicker(np.logspace(4, 8, 21), np.full(21, 2e-22))
    assert white == pytest.approx(2e-22)
    assert flicker == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("psd", [np.full(21, math.nan), np.zeros(21), np.full(5, 1e-22)])
def test_white_and_flicker_bad_input_fails(psd):
    with pytest.raises(ValueError):
        blocks.white_and_flicker(np.logspace(4, 8, 21), psd)


@pytest.mark.parametrize("case", ["blocks_noise_garbled.txt", "blocks_noise_empty.txt", "blocks_noise_nan.txt"])
def test_bad_noise_files_fail(case):
    with pytest.raises(ValueError):
        blocks.read_spectrum(CASES / case)


def test_on_cycle_interpolates_around_the_wrap():
    phases = np.array([0.5, 2.0, 3.5, 5.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    grid = np.array([0.0, 1.25, 6.0])
    # 0 lies between 6.0 (value 5) and 0.5 + 2 pi (value 1)
    span = 0.5 + 2 * np.pi - 6.0
    expected_zero = 5.0 + (1.0 - 5.0) * (2 * np.pi - 6.0) / span
    assert blocks.on_cycle(phases, values, grid) == pytest.approx([expected_zero, 1.5, 5.0])


def test_on_cycle_with_a_gap_fails():
    with pytest.raises(ValueError):
        blocks.on_cycle([0.1, 0.5, 1.0, 1.5], [1.0, 2.0, 3.0, 4.0], [0.0])


# Integrated noise and edge jitter

def test_integrated_known_spectra():
    frequency = np.logspace(4, 12, 81)
    assert blocks.integrated(frequency, np.full(81, 1e-16)) == pytest.approx(1e-16 * (1e12 - 1e4), rel=1e-9)
    assert blocks.integrated(frequency, 3e-12 / frequency) == pytest.approx(3e-12 * math.log(1e8), rel=1e-9)
    assert blocks.integrated(frequency, 1e4 / frequency ** 2) == pytest.approx(1e4 * (1e-4 - 1e-12), rel=1e-9)


@pytest.mark.parametrize("frequency, psd", [
    ([1e4], [1e-16]),
    ([1e5, 1e4], [1e-16, 1e-16]),
    ([1e4, 1e5], [1e-16, 0.0]),
    ([1e4, 1e5], [1e-16, math.nan]),
])
def test_integrated_bad_input_fails(frequency, psd):
    with pytest.raises(ValueError):
        blocks.integrated(frequency, psd)


def test_edge_sigma_known_answer():
    # 1e-16 V^2/Hz to 1 THz is 10 mV rms, and 10 mV/ps turns it into 1 ps
    frequency = np.logspace(4, 12, 81)
    assert blocks.edge_sigma(frequency, np.full(81, 1e-16), 1e10) == pytest.approx(1e-12, rel=1e-6)
    assert blocks.edge_sigma(frequency, np.full(81, 4e-16), 1e10) == pytest.approx(2e-12, rel=1e-6)
    assert blocks.edge_sigma(frequency, np.full(81, 1e-16), -2e10) == pytest.approx(0.5e-12, rel=1e-6)
    with pytest.raises(ValueError):
        blocks.edge_sigma(frequency, np.full(81, 1e-16), 0.0)


def test_crossing_slope_of_a_ramp():
    axis = np.arange(0, 200e-12, 0.5e-12)
    wave = np.clip((axis - 50e-12) * 9e10, 0, 0.7)
    assert blocks.crossing_slope(axis, wave, 0.35) == pytest.approx(9e10, rel=1e-9)
    with pytest.raises(ValueError):
        blocks.crossing_slope(axis, 0.7 - wave, 0.35)


def test_current_gain_known_answer_and_sign():
    assert blocks.current_gain(6.36e9, 6.14e9, 425e-6, 403e-6) == pytest.approx(1e13)
    with pytest.raises(spice.SimulationError):
        blocks.current_gain(6.14e9, 6.36e9, 425e-6, 403e-6)
    with pytest.raises(spice.SimulationError):
        blocks.current_gain(6.36e9, 6.14e9, 403e-6, 425e-6)


def write_spectrum(path, frequency, density):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f" {f:.10e}  {math.sqrt(d):.10e} \n" for f, d in zip(frequency, density)))


FREQUENCY = np.logspace(4, 8, 21)


def test_pump_current_from_log(monkeypatch, tmp_path):
    seen = []

    def run(text, folder, name, minutes):
        seen.append(text)
        return "up_current_a = 5.35533e-05\n"

    monkeypatch.setattr(spice, "run", run)
    assert blocks.pump_current("tt", 11, 0.1, tmp_path) == pytest.approx(53.5533e-6)
    assert re.search(r"(?m)^\.param code=11 vdiff=1\.000000e-01$", seen[0])


@pytest.mark.parametrize("log", ["up_current_a = -5.3e-05\n", "up_current_a = nan\n", "current = 5.3e-05\n"])
def test_pump_current_of_the_wrong_sign_or_missing_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: log)
    with pytest.raises(spice.SimulationError):
        blocks.pump_current("tt", 11, 0.0, tmp_path)


def test_quiet_mean_known_answer():
    axis = np.linspace(0, 10e-9, 1001)
    wave = 1e-3 + 2e-4 * np.sin(2 * np.pi * axis / 1e-9)
    assert blocks.quiet_mean(axis, wave, (2e-9, 5e-9)) == pytest.approx(1e-3, rel=1e-6)
    assert blocks.quiet_mean(axis, 3 * axis / 10e-9, (2e-9, 4e-9)) == pytest.approx(0.9, rel=1e-9)
    with pytest.raises(ValueError):
        blocks.quiet_mean(axis, wave, (11e-9, 12e-9))


def test_operating_point_without_a_kick_run(monkeypatch, tmp_path):
    # the kick deck with no charge: IRING at 0.42 V and 1.1 mA over the quiet cycles, other cycles far off
    period = 160e-12
    monkeypatch.setattr(blocks, "_operating_points", {})
    monkeypatch.setattr(blocks, "ring_frequency", lambda corner, band, vdiff, folder: 1 / period)

    def run(text, folder, name, minutes):
        assert re.search(r"(?m)charge=0\.000000e\+00", text)
        axis = np.arange(0, 40 * period, period / 50)
        quiet = (axis >= 14 * period) & (axis <= 20 * period)
        iring = np.where(quiet, 0.42, 0.1)
        current = np.where(quiet, 1.1e-3, 5e-3)
        Path(folder).mkdir(parents=True, exist_ok=True)
        rows = zip(axis, *[np.zeros(axis.size)] * 3, iring, current, -current)
        Path(folder, "kicks.txt").write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
        return "No. of Data Rows : 2000\n"

    monkeypatch.setattr(spice, "run", run)
    volts, amps = blocks.ring_operating_point("tt", 16, 0.0, tmp_path)
    assert volts == pytest.approx(0.42, rel=0.02)
    assert amps == pytest.approx(1.1e-3, rel=0.02)


def test_operating_point_left_by_the_kick_run_is_used(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "_operating_points", {blocks.operating_key("tt", 16, 0.0): (0.42, 1.1e-3)})
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: pytest.fail("no run expected"))
    assert blocks.ring_operating_point("tt", 16, 0.0, tmp_path) == (0.42, 1.1e-3)
    monkeypatch.setattr(blocks, "_operating_points", {blocks.operating_key("tt", 16, 0.0): (0.42, -1.1e-3)})
    with pytest.raises(spice.SimulationError):
        blocks.ring_operating_point("tt", 16, 0.0, tmp_path)


def write_stage_point(path, frequency, devices, total=None):
    """A stage noise point as the deck writes it: the total, then each device's density, each with its frequency."""
    powers = [devices.get(device, np.zeros(frequency.size)) for device in blocks.STAGE_DEVICES]
    total = np.sum(powers, axis=0) if total is None else total
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{f:.10e} {math.sqrt(power[row]):.10e}" for power in [total, *powers]) + "\n"
                            for row, f in enumerate(frequency)))


def test_stage_noise_runs_every_point(monkeypatch, tmp_path):
    seen = []

    def run(text, folder, name, minutes):
        seen.append(text)
        for index in range(2):
            write_stage_point(Path(folder) / f"point{index}.txt", FREQUENCY,
                              {"npup1": np.full(21, (index + 1) * 1e-22), "npdn2": np.full(21, 3e-22)})
        return ""

    monkeypatch.setattr(spice, "run", run)
    frequency, psd, devices = blocks.stage_noise("tt", 16, [(0.1, 0.6, 0.4), (0.6, 0.1, 0.41)], tmp_path)
    assert psd[:, 0] == pytest.approx([4e-22, 5e-22])
    assert devices["npup1"][:, 0] == pytest.approx([1e-22, 2e-22])
    assert devices["npdn2"][:, 0] == pytest.approx([3e-22, 3e-22])
    assert devices["npdn1"] == pytest.approx(np.zeros((2, 21)), abs=1e-40)
    control = seen[0][seen[0].index(".control"):]
    assert control.count("noise v(sense) vin") == 2 and "alter vout dc = 0.100000" in control
    assert control.count("onoise_n.xstage.npdn2") == 2
    assert "wrdata point0.txt" not in seen[0][:seen[0].index(".control")]


def test_stage_noise_with_a_missing_point_fails(monkeypatch, tmp_path):
    def run(text, folder, name, minutes):
        write_stage_point(Path(folder) / "point0.txt", FREQUENCY, {"npup1": np.full(21, 1e-22)})
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(ValueError):
        blocks.stage_noise("tt", 16, [(0.1, 0.6, 0.4), (0.6, 0.1, 0.41)], tmp_path)


@pytest.mark.parametrize("total", [1.05e-22, 0.95e-22])
def test_stage_noise_devices_short_of_the_total_fail(monkeypatch, tmp_path, total):
    # a device left out of the list, or counted twice, shows as a sum 5% off the total
    def run(text, folder, name, minutes):
        write_stage_point(Path(folder) / "point0.txt", FREQUENCY, {"npup1": np.full(21, 1e-22)}, np.full(21, total))
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        blocks.stage_noise("tt", 16, [(0.1, 0.6, 0.4)], tmp_path)


def test_stage_noise_with_a_device_column_missing_fails(monkeypatch, tmp_path):
    def run(text, folder, name, minutes):
        Path(folder).mkdir(parents=True, exist_ok=True)
        Path(folder, "point0.txt").write_text("".join(f"{f:.10e} 1e-11 {f:.10e} 1e-11\n" for f in FREQUENCY))
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(ValueError):
        blocks.stage_noise("tt", 16, [(0.1, 0.6, 0.4)], tmp_path)


def test_v2i_noise_from_logs(monkeypatch, tmp_path):
    def run(text, folder, name, minutes):
        write_spectrum(Path(folder) / "v2i.txt", FREQUENCY, 5e-23 + 4e-16 / FREQUENCY)
        return "v2i_a = 0.000414\nv2i_upper_a = 0.000425\nv2i_lower_a = 0.000403\n"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(blocks, "ring_operating_point", lambda corner, band, vdiff, folder: (0.42, 4e-4))
    monkeypatch.setattr(blocks, "ring_frequency", lambda corner, band, vdiff, folder: 6.25e9 + 2.2e9 * vdiff)
    result = blocks.v2i_noise("tt", 0.0, tmp_path, 21)
    assert result["gain_hz_per_amp"] == pytest.approx(2.2e9 * 0.1 / 22e-6)
    assert result["transconductance_a_per_v"] == pytest.approx(22e-6 / 0.1)
    assert result["white_a2_per_hz"] == pytest.approx(5e-23, rel=1e-4)
    assert result["flicker_a2"] == pytest.approx(4e-16, rel=1e-4)
    assert result["relative_at_1mhz_per_hz"] == pytest.approx((5e-23 + 4e-22) / 4e-4 ** 2, rel=1e-4)


def test_v2i_noise_between_given_controls(monkeypatch, tmp_path):
    seen = []

    def run(text, folder, name, minutes):
        seen.append(text)
        write_spectrum(Path(folder) / "v2i.txt", FREQUENCY, np.full(21, 1e-22))
        return "v2i_a = 0.000414\nv2i_upper_a = 0.000458\nv2i_lower_a = 0.000372\n"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(blocks, "ring_operating_point", lambda corner, band, vdiff, folder: (0.42, 4e-4))
    monkeypatch.setattr(blocks, "ring_frequency", lambda corner, band, vdiff, folder: 6.25e9 + 2.2e9 * vdiff)
    result = blocks.v2i_noise("tt", 0.0, tmp_path, 21, (0.1, -0.1))
    assert result["gain_hz_per_amp"] == pytest.approx(2.2e9 * 0.2 / 86e-6)
    assert result["transconductance_a_per_v"] == pytest.approx(86e-6 / 0.2)
    assert re.search(r"(?m)^\.param vdiff=0\.000000e\+00 upper=1\.000000e-01 lower=-1\.000000e-01 ", seen[0])
    with pytest.raises(ValueError):
        blocks.v2i_noise("tt", 0.0, tmp_path, 21, (-0.1, 0.1))


def test_v2i_noise_with_a_missing_current_fails(monkeypatch, tmp_path):
    def run(text, folder, name, minutes):
        write_spectrum(Path(folder) / "v2i.txt", FREQUENCY, np.full(21, 1e-22))
        return "v2i_a = 0.000414\nv2i_upper_a = 0.000425\n"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(blocks, "ring_operating_point", lambda corner, band, vdiff, folder: (0.42, 4e-4))
    with pytest.raises(spice.SimulationError):
        blocks.v2i_noise("tt", 0.0, tmp_path, 21)


def test_pump_noise_reads_both_spectra(monkeypatch, tmp_path):
    def run(text, folder, name, minutes):
        write_spectrum(Path(folder) / "pump_both.txt", FREQUENCY, 2e-23 + 4e-18 / FREQUENCY)
        write_spectrum(Path(folder) / "pump_up.txt", FREQUENCY, np.full(21, 6e-22))
        return ""

    monkeypatch.setattr(spice, "run", run)
    result = blocks.pump_noise("tt", 16, tmp_path)
    assert result["white_a2_per_hz"] == pytest.approx(2e-23, rel=1e-4)
    assert result["flicker_a2"] == pytest.approx(4e-18, rel=1e-4)
    assert result["up_psd_a2_per_hz"] == pytest.approx(np.full(21, 6e-22), rel=1e-6)


def test_pump_noise_without_a_spectrum_fails(monkeypatch, tmp_path):
    def run(text, folder, name, minutes):
        write_spectrum(Path(folder) / "pump_both.txt", FREQUENCY, np.full(21, 2e-23))
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(ValueError):
        blocks.pump_noise("tt", 16, tmp_path)


def fake_edge_runs(monkeypatch, slopes, levels=(0.35, 0.35, 0.35)):
    """edge_jitter on stages of known noise (1e-16, 4e-16 and 9e-16 V^2/Hz) and known slopes."""
    frequency = np.logspace(4, 12, 81)

    def run(text, folder, name, minutes):
        if name == "edge_noise":
            for stage, level in zip(blocks.EDGE_STAGES, (1, 4, 9)):
                write_spectrum(Path(folder) / f"edge_{stage}.txt", frequency, np.full(81, level * 1e-16))
            return "".join(f"{stage}_level_v = {level}\n" for stage, level in zip(blocks.EDGE_STAGES, levels))
        Path(folder).mkdir(parents=True, exist_ok=True)
        axis = np.arange(0, 1e-9, 0.5e-12)
        columns = [np.clip((axis - 300e-12) * slope + 0.35, 0, 0.7) for slope in slopes]
        Path(folder, "edges.txt").write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n"
                                                     for row in zip(axis, *columns)))
        return "No. of Data Rows : 2000\n"

    monkeypatch.setattr(spice, "run", run)


def test_edge_jitter_known_answer(monkeypatch, tmp_path):
    fake_edge_runs(monkeypatch, (1e10, 2e10, 6e10))
    result = blocks.edge_jitter("tt", tmp_path)
    assert result["sigma_s"]["up"] == pytest.approx(1e-12, rel=1e-5)
    assert result["sigma_s"]["dn"] == pytest.approx(1e-12, rel=1e-5)
    assert result["pfd_s"] == pytest.approx(math.sqrt(2) * 1e-12, rel=1e-5)
    assert result["divider_s"] == pytest.approx(0.5e-12, rel=1e-5)


def test_edge_jitter_off_the_switching_point_fails(monkeypatch, tmp_path):
    fake_edge_runs(monkeypatch, (1e10, 2e10, 6e10), levels=(0.35, 0.1, 0.35))
    with pytest.raises(spice.SimulationError):
        blocks.edge_jitter("tt", tmp_path)


def fake_period_run(monkeypatch, early_period, late_period, switch_cycles):
    """A period run whose RINGOUT runs at early_period for switch_cycles, then at late_period."""
    monkeypatch.setattr(blocks, "ring_frequency", lambda corner, band, vdiff, folder: 1 / early_period)
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments, **parameters: "")
    blocks._kick_periods.clear()

    def waves(path, count):
        switch = switch_cycles * early_period
        stop = switch + (blocks.WARM_UP_CYCLES + 6 * blocks.KICK_SPACING_CYCLES) * late_period
        axis = np.arange(0, stop, early_period / 100)
        phase = np.where(axis < switch, axis / early_period, switch_cycles + (axis - switch) / late_period)
        ringout = 0.35 + 0.3 * np.sin(2 * np.pi * phase)
        return axis, [ringout] + [np.zeros_like(axis)] * (count - 1)

    monkeypatch.setattr(blocks.measure, "read_wrdata", waves)


def test_kick_period_is_the_kick_decks_own_after_the_warm_up(monkeypatch, tmp_path):
    fake_period_run(monkeypatch, 160e-12, 161e-12, 10)
    assert blocks.kick_period("tt", 16, 0.0, tmp_path) == pytest.approx(161e-12, rel=2e-4)
    fake_period_run(monkeypatch, 161e-12, 160e-12, 10)
    assert blocks.kick_period("tt", 16, 0.0, tmp_path) == pytest.approx(160e-12, rel=2e-4)


def test_kick_period_without_edges_fails(monkeypatch, tmp_path):
    fake_period_run(monkeypatch, 160e-12, 160e-12, 10)
    monkeypatch.setattr(blocks.measure, "read_wrdata",
                        lambda path, count: (np.linspace(0, 10e-9, 1000), [np.full(1000, 0.35)] + [np.zeros(1000)] * 5))
    with pytest.raises((spice.SimulationError, ValueError)):
        blocks.kick_period("tt", 16, 0.0, tmp_path)


def test_slope_option_runs_only_the_slope(monkeypatch, tmp_path, capsys):
    fake_slope_runs(monkeypatch, tmp_path, 90e-6, 0.0)
    monkeypatch.setattr(blocks, "summary", lambda *arguments: pytest.fail("the whole summary ran"))
    monkeypatch.setattr(sys, "argv", ["blocks.py", "--corner", "tt", "--slope", "12", "--out", str(tmp_path)])
    blocks.main()
    printed = spice.values(capsys.readouterr().out)
    assert printed["icp_slope_ua"] == pytest.approx(90, rel=1e-4)
    assert printed["icp_slope_lock_ratio"] == pytest.approx(1, rel=1e-4)
    assert printed["up_source_rise_margin_ps"] == -2


# ring reference noise and ripple

def test_reference_spectrum_is_the_difference():
    frequency = np.array([1e4, 1e5, 1e6])
    result = blocks.reference_spectrum((frequency, np.array([3e-22, 2e-22, 1.5e-22])), (frequency, np.array([1e-22, 1e-22, 1e-22])))
    assert result["psd_a2_per_hz"] == pytest.approx([2e-22, 1e-22, 0.5e-22])
    assert np.all(result["frequency_hz"] == frequency)


def test_reference_spectrum_fails_in_the_wrong_order_or_on_other_frequencies():
    frequency = np.array([1e4, 1e5])
    high, low = np.array([3e-22, 2e-22]), np.array([1e-22, 1e-22])
    with pytest.raises(ValueError):
        blocks.reference_spectrum((frequency, low), (frequency, high))
    with pytest.raises(ValueError):
        blocks.reference_spectrum((frequency, high), (frequency * 2, low))
    with pytest.raises(ValueError):
        blocks.reference_spectrum((frequency, np.array([np.nan, 1e-22])), (frequency, low))


def test_reference_noise_runs_with_and_without_the_reference(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "ring_operating_point", lambda *args: (0.41, 1e-3))
    seen = []

    def fake_run(deck, corner, folder, name, **parameters):
        seen.append(parameters)
        level = 3e-22 if parameters["refnoise"] == 1 else 1e-22
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "v2i.txt").write_text("".join(f"{f:.6e} {math.sqrt(level):.6e}\n" for f in (1e4, 1e5, 1e6)))
        return ""

    monkeypatch.setattr(blocks, "run_deck", fake_run)
    result = blocks.reference_noise("tt", 0.0, tmp_path, 21)
    assert result["psd_a2_per_hz"] == pytest.approx([2e-22] * 3)
    assert [entry["refnoise"] for entry in seen] == [1, 0] and all(entry["iring"] == 0.41 for entry in seen)


def test_ripple_deck_takes_the_larger_step():
    deck = "* title\n.control\noption method=trap\ntran 1p 2.0000e-07 0 5.0000e-12\nmeas tran x avg i(v) from=1n to=2n\n.endc\n"
    changed = blocks.with_max_step(deck, blocks.RIPPLE_MAX_STEP)
    assert "tran 1p 2.0000e-07 0 1.0000e-11\n" in changed
    assert changed.replace("1.0000e-11", "5.0000e-12") == deck


@pytest.mark.parametrize("deck", ["* title\n.control\nop\n.endc\n",
                                  "* title\ntran 1p 2n 0 5p\ntran 1p 4n 0 5p\n",
                                  "* title\ntran 1p 2n\n"])
def test_ripple_deck_without_one_tran_line_fails(deck):
    with pytest.raises(ValueError):
        blocks.with_max_step(deck, 20e-12)


@pytest.mark.parametrize("step", [0.0, -1e-12, math.nan, "20p", None])
def test_ripple_step_must_be_a_positive_number(step):
    with pytest.raises(ValueError):
        blocks.with_max_step("tran 1p 2n 0 5p\n", step)


def test_ripple_run_that_stops_is_repeated_with_the_settle_step(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.osc, "settle_deck", lambda corner, final=False, start=None: (
        "* t\necho node_pfloor = 0.3\necho node_vreg = 0.68\n" if final else
        "* t\n.control\ntran 1p 2.0000e-07 0 5.0000e-12\necho switched_a = $&switched_a\n.endc\n"))
    monkeypatch.setattr(blocks.osc, "REFERENCE_NODES", ())
    steps = []

    def fake_run(deck, folder, name, minutes=30):
        if "node_pfloor" in deck:
            return "node_pfloor = 0.3\nnode_vreg = 0.68\n"
        steps.append(deck.split("tran 1p 2.0000e-07 0 ")[1].split("\n")[0])
        if len(steps) == 1:
            raise blocks.spice.SimulationError("timestep too small")
        time_axis = np.linspace(0, 200e-9, 20001)
        current = 1e-3 + 2e-6 * np.sin(2 * np.pi * 250e6 * time_axis)
        (Path(folder) / "ripple.txt").write_text("".join(f"{t:.9e} {i:.9e}\n" for t, i in zip(time_axis, current)))
        return ""

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    (tmp_path / "ripple").mkdir()
    figures = blocks.reference_ripple("tt", tmp_path)
    assert steps == ["1.0000e-11", "5.0000e-12"]
    assert figures["ripple_a"] == pytest.approx(2e-6, rel=1e-3)


def test_ripple_of_a_known_current():
    time_axis = np.linspace(0, 200e-9, 20001)
    current = 1e-3 + 2e-6 * np.sin(2 * np.pi * 250e6 * time_axis + 0.3) + 1e-6 * np.sin(2 * np.pi * 500e6 * time_axis)
    figures = blocks.ripple_figures(time_axis, current, 250e6, 20)
    assert figures["ripple_a"] == pytest.approx(2e-6, rel=1e-3)
    assert figures["ring_current_a"] == pytest.approx(1e-3, rel=1e-6)
    # half the rate gives nothing at f_REF
    slow = 1e-3 + 2e-6 * np.sin(2 * np.pi * 125e6 * time_axis)
    assert blocks.ripple_figures(time_axis, slow, 250e6, 20)["ripple_a"] < 2e-8


@pytest.mark.parametrize("cycles", [60, 0.5e9])
def test_ripple_fails_on_a_short_or_garbled_trace(cycles):
    time_axis = np.linspace(0, 200e-9, 2001)
    with pytest.raises(ValueError):
        blocks.ripple_figures(time_axis, np.ones_like(time_axis), 250e6, cycles)
    with pytest.raises(ValueError):
        blocks.ripple_figures(time_axis, np.full_like(time_axis, np.nan), 250e6, 20)


def test_icp_levels_are_six_bits_lowest_first():
    assert blocks.icp_levels(32) == "0 0 0 0 0 vdd"
    assert blocks.icp_levels(1) == "vdd 0 0 0 0 0"
    assert blocks.icp_levels(22) == "0 vdd vdd 0 vdd 0"
    assert blocks.icp_levels(63) == " ".join(["vdd"] * 6)
    for code in (0, 64, 16.0, True, "8"):
        with pytest.raises(ValueError):
            blocks.icp_levels(code)
