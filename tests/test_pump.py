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
    assert pump.label(0.0, 20e-12) == "vp000_op020"
    assert pump.label(0.0, -20e-12) == "vp000_om020"


# log

def test_log_read():
    keys = [f"charge_fc_{pump.label(vdiff)}" for vdiff in pump.LOCK_OFFSETS]
    found = pump.parse((CASES / "pump_seed.log").read_text(), keys, "case")
    assert found == {"charge_fc_vp000": -0.0123, "charge_fc_vp250": 0.31, "charge_fc_vm250": -0.29}


@pytest.mark.parametrize("name", ["pump_seed_missing.log", "pump_seed_garbled.log"])
def test_log_missing_or_garbled_fails(name):
    keys = [f"charge_fc_{pump.label(vdiff)}" for vdiff in pump.LOCK_OFFSETS]
    with pytest.raises(pump.BenchError, match="charge_fc_vm250"):
        pump.parse((CASES / name).read_text(), keys, name)


def test_non_finite_value_fails():
    with pytest.raises(pump.BenchError, match="finite"):
        pump.required({"overlap_ps": float("inf")}, ["overlap_ps"], "case")


# the deck's measurement on known pulses

def test_edge_measurement_on_known_pulses(tmp_path):
    runs = [(0.0, 0.0), (0.0, 20e-12), (0.0, -20e-12), (0.25, 0.0)]
    circuit = (CASES / "pump_edge.sp").read_text()
    deck = circuit.replace("* measurement\n", pump.edge_control(runs, overlap=True))
    found = spice.values(spice.run(deck, tmp_path, "case", minutes=2))
    # 75 uA, UP 35 ps and DN 30 ps wide at zero offset, overlapping for 30 ps
    assert found["charge_fc_vp000"] == pytest.approx(75e-6 * 5e-12 / 2 * 1e15, rel=0.03)
    assert found["overlap_ps"] == pytest.approx(30, abs=0.5)
    # DIV 20 ps late: UP 55 ps, DN 30 ps, and 20 ps early: UP 30 ps, DN 45 ps
    assert found["charge_fc_vp000_op020"] == pytest.approx(75e-6 * 25e-12 / 2 * 1e15, rel=0.03)
    assert found["charge_fc_vp000_om020"] == pytest.approx(-75e-6 * 15e-12 / 2 * 1e15, rel=0.03)
    assert found["charge_fc_vp250"] == pytest.approx(found["charge_fc_vp000"], rel=0.01)


def test_edge_deck_runs_every_offset_at_one_picosecond():
    runs = [(vdiff, 0.0) for vdiff in pump.LOCK_OFFSETS]
    deck = pump.edge_deck("tt", ".include cells.sp\n", runs)
    assert "maxstep=1p" in deck
    assert deck.count("tran 1p ") == 3
    for vdiff in pump.LOCK_OFFSETS:
        assert f"alterparam vdiff={vdiff:.6f}" in deck
        assert f"echo charge_fc_{pump.label(vdiff)} = " in deck
    for name in ("rscale", "cscale", "cwire"):
        assert name in spice.header("tt") + deck


def test_leakage_is_carried_over_the_whole_cycle(tmp_path):
    circuit = (CASES / "pump_edge_leak.sp").read_text()
    deck = circuit.replace("* measurement\n", pump.edge_control([(0.0, 0.0)]))
    found = spice.values(spice.run(deck, tmp_path, "case", minutes=2))
    # 100 nA over the 4 ns reference cycle adds 0.2 fC to half the difference
    assert found["tail_na_vp000"] == pytest.approx(50, rel=0.01)
    assert found["charge_fc_vp000"] == pytest.approx(75e-6 * 5e-12 / 2 * 1e15 + 100e-9 * 4e-9 / 2 * 1e15, rel=0.03)


def test_draw_does_not_depend_on_line_order():
    text = (CASES / "pump_cells.sp").read_text()
    lines = text.split("\n")
    first, second = lines.index(next(line for line in lines if line.startswith("Np "))), None
    second = next(index for index, line in enumerate(lines) if line.startswith("Nn "))
    lines[first], lines[second:second + 2] = lines[second] + " " + lines[second + 1][1:].strip(), [lines[first]]
    swapped = "\n".join(lines)
    assert swapped != text
    assert shifts(pump.mismatched(swapped, 5)) == shifts(pump.mismatched(text, 5))
