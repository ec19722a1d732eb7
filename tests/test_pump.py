import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import pump  # noqa: E402
from bench import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def shifts(text):
    """delvtrand of each N line, by device name."""
    found = {}
    for line in text.split("\n"):
        if line.startswith("N"):
            match = re.search(r"delvtrand=(\S+)$", line)
            assert match, f"no delvtrand at the end of {line!r}"
            found[line.split()[0]] = float(match.group(1))
    return found


# delvtrand insertion

def test_every_device_line_gets_one_delvtrand():
    text = (CASES / "pump_cells.sp").read_text()
    copy = pump.mismatched(text, 7)
    lines = copy.split("\n")
    devices = [line for line in lines if line.startswith("N")]
    # two copies of the leaf with two devices each, and the top's own device
    assert len(devices) == 5
    assert all(line.count("delvtrand=") == 1 for line in devices)
    assert not any("delvtrand" in line for line in lines if not line.startswith("N"))
    assert "R1 OUT VSS 1k" in lines


def test_continued_line_keeps_its_fins():
    copy = pump.mismatched((CASES / "pump_cells.sp").read_text(), 7)
    assert not any(line.startswith("+") for line in copy.split("\n"))
    assert sum("nmos_lvt l=20n nfin=4 delvtrand=" in line for line in copy.split("\n")) == 2


def test_each_instance_gets_its_own_copy():
    copy = pump.mismatched((CASES / "pump_cells.sp").read_text(), 7)
    assert re.search(r"(?m)^xfirst IN mid VDD VSS pump_leaf_1$", copy)
    assert re.search(r"(?m)^xsecond mid OUT VDD VSS pump_leaf_2$", copy)
    assert re.search(r"(?m)^\.subckt pump_top ", copy)
    first = copy.split(".subckt pump_leaf_1")[1].split(".ends")[0]
    second = copy.split(".subckt pump_leaf_2")[1].split(".ends")[0]
    assert shifts(first)["Np"] != shifts(second)["Np"]


def test_sigma_falls_with_the_square_root_of_the_fins():
    lines = [".subckt many A VSS"]
    lines += [f"Nsmall{index} A A VSS VSS nmos_lvt l=20n nfin=1" for index in range(3000)]
    lines += [f"Nlarge{index} A A VSS VSS nmos_lvt l=20n nfin=16" for index in range(3000)]
    lines += [".ends many"]
    found = shifts(pump.mismatched("\n".join(lines), 3))
    small = np.array([value for name, value in found.items() if name.startswith("Nsmall")])
    large = np.array([value for name, value in found.items() if name.startswith("Nlarge")])
    assert small.std() == pytest.approx(10e-3, rel=0.05)
    assert large.std() == pytest.approx(2.5e-3, rel=0.05)
    assert abs(small.mean()) < 1e-3


def test_fin_count_from_a_parameter_is_left_to_ngspice():
    copy = pump.mismatched(".subckt one A VSS\nNx A A VSS VSS nmos_lvt l=20n nfin=NFIN $ set above\n.ends one", 3)
    assert re.search(r"(?m)nfin=NFIN delvtrand=\{[-0-9.e+]+/sqrt\(NFIN\)\}$", copy)


def test_fixed_by_seed():
    text = (CASES / "pump_cells.sp").read_text()
    assert pump.mismatched(text, 11) == pump.mismatched(text, 11)
    assert shifts(pump.mismatched(text, 11)) != shifts(pump.mismatched(text, 12))


def test_seeds_and_sigma_are_stated():
    assert pump.SIGMA_ONE_FIN == 10e-3
    assert len(pump.SEEDS) == 30 and len(set(pump.SEEDS)) == 30


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError, match="no N device"):
        pump.mismatched((CASES / "pump_no_devices.sp").read_text(), 1)
    with pytest.raises(ValueError):
        pump.mismatched("", 1)


def test_device_without_fins_fails():
    with pytest.raises(ValueError, match="fin"):
        pump.mismatched(".subckt one A VSS\nNx A A VSS VSS nmos_lvt l=20n\n.ends one", 1)
    with pytest.raises(ValueError, match="fin"):
        pump.mismatched(".subckt one A VSS\nNx A A VSS VSS nmos_lvt l=20n nfin=0\n.ends one", 1)


def test_device_with_a_delvtrand_fails():
    with pytest.raises(ValueError, match="already"):
        pump.mismatched(".subckt one A VSS\nNx A A VSS VSS nmos_lvt l=20n nfin=2 delvtrand=1m\n.ends one", 1)


# statistics

def test_spread_known_answer():
    mean, sigma, bound = pump.spread([1, 2, 3, 4, 5])
    assert mean == pytest.approx(3)
    assert sigma == pytest.approx(math.sqrt(2.5))
    assert bound == pytest.approx(3 + 3 * math.sqrt(2.5))


def test_spread_takes_the_size_of_a_negative_mean():
    mean, sigma, bound = pump.spread([-3, -5])
    assert mean == pytest.approx(-4)
    assert bound == pytest.approx(4 + 3 * math.sqrt(2))


def test_spread_needs_finite_errors():
    with pytest.raises(pump.BenchError):
        pump.spread([1.0])
    with pytest.raises(pump.BenchError):
        pump.spread([1.0, float("nan"), 2.0])


def test_worst_offset_in_both_orders():
    # the smaller mean carries the larger spread
    wide = [-2.0, 2.0, -2.0, 2.0]
    shifted = [4.0, 4.2, 4.0, 4.2]
    assert pump.worst({"vp000": wide, "vp250": shifted}) == pump.worst({"vp250": shifted, "vp000": wide})
    key, figure = pump.worst({"vp250": shifted, "vp000": wide})
    assert key == "vp000"
    assert figure == pytest.approx(3 * np.std(wide, ddof=1))
    key, _ = pump.worst({"vm250": [-6.0, -6.1], "vp000": [0.1, -0.1]})
    assert key == "vm250"
    key, _ = pump.worst({"vp000": [0.1, -0.1], "vm250": [-6.0, -6.1]})
    assert key == "vm250"
    with pytest.raises(pump.BenchError):
        pump.worst({})


def test_codes_of_a_corner():
    assert pump.codes("tt", {"tt": 12}, 9) == [9, 12]
    assert pump.codes("ff", {"ff": 9}, 9) == [9]
    assert pump.codes("ss", {"ss": 63}, 11) == [11, 63]
    for corner in ("tt", "ss", "ff"):
        assert pump.LOWEST_CODE in pump.codes(corner)
        assert pump.CORNER_CODES[corner] in pump.codes(corner)


@pytest.mark.parametrize("table, lowest", [({"tt": 64}, 9), ({"tt": 0}, 9), ({"tt": 12}, 0), ({"tt": 12.0}, 9),
                                           ({"tt": 12}, "9"), ({"ss": 12}, 9)])
def test_code_outside_the_range_fails(table, lowest):
    with pytest.raises(pump.BenchError):
        pump.codes("tt", table, lowest)


def figures_with(error_high):
    """A code's figures from a nominal run and two seeds whose +0.25 V charge gives error_high ps."""
    nominal = {"charge_fc_zero": 0.0, "charge_fc_high": 0.0, "charge_fc_low": 0.0, "charge_fc_late": 1.0,
               "charge_fc_early": -1.0, "overlap_ps": 20.0}
    slope = 2.0 / 40
    seeds = [{"charge_fc_zero": 0.0, "charge_fc_high": -(error_high + step) * slope, "charge_fc_low": 0.0}
             for step in (-0.5, 0.5)]
    return pump.code_figures(nominal, seeds)


def test_code_figures_take_the_worst_offset():
    figures = figures_with(3.0)
    sigma = math.sqrt(0.5)
    assert figures["mean_ps_vp250"] == pytest.approx(3.0)
    assert figures["spe_ps"] == pytest.approx(3.0 + 3 * sigma)
    assert figures["bound_ps_vp000"] == pytest.approx(0.0)


def test_worst_code_in_either_order():
    low, high = figures_with(5.0), figures_with(2.0)
    assert pump.worst_code({9: low, 12: high}) == (9, low["spe_ps"])
    assert pump.worst_code({12: high, 9: low}) == (9, low["spe_ps"])
    assert pump.worst_code({9: high, 12: low}) == (12, low["spe_ps"])
    with pytest.raises(pump.BenchError):
        pump.worst_code({})


# starting guess for the seeds

START_DECK = ".ic v(filterp)={vdd/2+vdiff/2} v(xlpf.zerop)={vdd/2}\n"


def test_nodesets_take_the_first_point_of_the_node_voltages():
    lines = pump.nodesets((CASES / "pump_start_raw.txt").read_text(), START_DECK).split("\n")
    assert lines == [".nodeset v(dumpp)=0.353683032", ".nodeset v(xcp.vbp)=0.4123", ""]


@pytest.mark.parametrize("name", ["pump_start_cut_raw.txt", "pump_start_nan_raw.txt", "pump_seed.log"])
def test_nodesets_from_a_cut_or_garbled_file_fail(name):
    with pytest.raises(pump.BenchError):
        pump.nodesets((CASES / name).read_text(), START_DECK)


def test_seed_deck_starts_from_the_nodesets():
    deck = pump.seed_deck("tt", ".include cells.sp\n", 9, "/runs/start.sp")
    assert deck.index(".include cells.sp") < deck.index('.include "/runs/start.sp"') < deck.index("xcp ")
    assert re.search(r"(?m)^\.options .*gminsteps=0$", deck)
    start = pump.start_deck("tt", ".include cells.sp\n", 9, "/runs/start.raw")
    assert "write /runs/start.raw all" in start and start.count("tran ") == 1
    assert re.search(r"(?m)^\.options .*noopiter$", start)


def test_slope_and_sign():
    # DIV late gives positive charge, so a positive charge at zero offset locks with DIV early
    slope = pump.slope_of(1.27, -1.25)
    assert slope == pytest.approx(2.52 / 40)
    assert pump.phase_error_ps(0.126, slope) == pytest.approx(-2.0)
    assert pump.phase_error_ps(-0.126, slope) == pytest.approx(2.0)
    with pytest.raises(pump.BenchError, match="sign"):
        pump.slope_of(-1.27, 1.25)


def test_labels():
    assert pump.label(0.0) == "vp000"
    assert pump.label(0.25) == "vp250"
    assert pump.label(-0.25) == "vm250"


# log

def test_log_read():
    keys = [f"charge_fc_{name}" for name in pump.LOCK_OFFSETS]
    found = pump.parse((CASES / "pump_seed.log").read_text(), keys, "case")
    assert found == {"charge_fc_zero": -0.0123, "charge_fc_high": 0.31, "charge_fc_low": -0.29}


@pytest.mark.parametrize("name", ["pump_seed_missing.log", "pump_seed_garbled.log"])
def test_log_missing_or_garbled_fails(name):
    keys = [f"charge_fc_{name}" for name in pump.LOCK_OFFSETS]
    with pytest.raises(pump.BenchError, match="charge_fc_low"):
        pump.parse((CASES / name).read_text(), keys, name)


def test_non_finite_value_fails():
    with pytest.raises(pump.BenchError, match="finite"):
        pump.required({"overlap_ps": float("inf")}, ["overlap_ps"], "case")


# the deck's measurement on known pulses

def measured(case, tmp_path, **values):
    """The case circuit run under the plain deck's own control section."""
    control = re.search(r"(?ms)^\.csparam .*^\.endc$", pump.EDGE_DECK.read_text()).group(0)
    circuit = pump.with_parameters((CASES / case).read_text(), **values)
    return spice.values(spice.run(circuit.replace("* measurement\n", control + "\n"), tmp_path, "case", minutes=2))


def test_edge_measurement_on_known_pulses(tmp_path):
    found = measured("pump_edge.sp", tmp_path)
    # 75 uA, UP 35 ps and DN 30 ps wide at zero offset, overlapping for 30 ps
    assert found["charge_fc_zero"] == pytest.approx(75e-6 * 5e-12 / 2 * 1e15, rel=0.03)
    assert found["overlap_ps"] == pytest.approx(30, abs=0.5)
    # DIV 20 ps late: UP 55 ps, DN 30 ps, and 20 ps early: UP 30 ps, DN 45 ps
    assert found["charge_fc_late"] == pytest.approx(75e-6 * 25e-12 / 2 * 1e15, rel=0.03)
    assert found["charge_fc_early"] == pytest.approx(-75e-6 * 15e-12 / 2 * 1e15, rel=0.03)
    assert found["charge_fc_high"] == pytest.approx(found["charge_fc_zero"], rel=0.01)
    assert found["charge_fc_low"] == pytest.approx(found["charge_fc_zero"], rel=0.01)


def test_edge_measurement_skips_the_slope_runs(tmp_path):
    found = measured("pump_edge.sp", tmp_path, slope=0)
    assert "charge_fc_low" in found
    assert "charge_fc_late" not in found and "charge_fc_early" not in found


def test_edge_deck_sets_its_parameters():
    seed = pump.edge_deck("tt", ".include cells.sp\n", 9)
    nominal = pump.edge_deck("tt", ".include cells.sp\n", 9, slope=True)
    for deck, slope in ((seed, 0), (nominal, 1)):
        assert deck.startswith("* Dahtex pump")
        assert "maxstep=1p" in deck
        assert deck.count("tran 1p ") == 5
        assert re.search(rf"(?m)^\.param lock=0.25 skew=2e-11 slope={slope}$", deck)
        assert re.search(r"(?m)^\.param code=9 ", deck)
        assert deck.index(".include cells.sp") < deck.index("xcp ")
        for name in ("rscale", "cscale", "cwire"):
            assert name in deck


def test_parameter_that_is_not_in_the_deck_fails():
    with pytest.raises(pump.BenchError, match="nokit"):
        pump.with_parameters(".param code=16\n", nokit=1)
    with pytest.raises(pump.BenchError, match="code"):
        pump.with_parameters(".param code=16\n.param code=8\n", code=4)
    assert pump.with_parameters(".param code=16 slope=1\n", slope=0) == ".param code=16 slope=0\n"


def test_hold_decks_take_the_deck_circuit():
    leakage = pump.leakage_deck("ss", ".include cells.sp\n", 16)
    assert "xlpf" not in leakage and "Vsensep outp 0 {vdd/2+vdiff/2}" in leakage
    assert re.search(r"(?m)^\.param code=16 vdiff=0 offset=0 pulses=0$", leakage)
    assert leakage.count("\nop\n") == 3 and "tran" not in leakage.split(".control")[1]
    drift = pump.drift_deck("ss", ".include cells.sp\n", 16)
    assert "xlpf filterp filtern" in drift and "maxstep=10n" in drift and "maxstep=1p" not in drift
    assert drift.count("tran 1n 1u 0 10n\n") == 3
    assert re.search(r"(?m)^\.param first=\S+ period=2e-06 ", drift)
    assert re.search(r"(?m)^\.param first=\S+ period=4n ", leakage + pump.edge_deck("ss", "", 16))


def test_deck_without_its_filter_fails(tmp_path):
    deck = tmp_path / "edge.sp"
    deck.write_text(pump.EDGE_DECK.read_text().replace("xlpf filterp", "xfilter filterp"))
    with pytest.raises(pump.BenchError, match="filter"):
        pump.leakage_deck("ss", "", 16, deck=deck)


def test_leakage_is_carried_over_the_whole_cycle(tmp_path):
    found = measured("pump_edge_leak.sp", tmp_path, slope=0)
    # 100 nA over the 4 ns reference cycle adds 0.2 fC to half the difference
    assert found["tail_na_zero"] == pytest.approx(50, rel=0.01)
    assert found["charge_fc_zero"] == pytest.approx(75e-6 * 5e-12 / 2 * 1e15 + 100e-9 * 4e-9 / 2 * 1e15, rel=0.03)


def test_draw_does_not_depend_on_line_order():
    text = (CASES / "pump_cells.sp").read_text()
    lines = text.split("\n")
    first, second = lines.index(next(line for line in lines if line.startswith("Np "))), None
    second = next(index for index, line in enumerate(lines) if line.startswith("Nn "))
    lines[first], lines[second:second + 2] = lines[second] + " " + lines[second + 1][1:].strip(), [lines[first]]
    swapped = "\n".join(lines)
    assert swapped != text
    assert shifts(pump.mismatched(swapped, 5)) == shifts(pump.mismatched(text, 5))
