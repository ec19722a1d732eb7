import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = Path(__file__).resolve().parent.parent / "bench" / "cp_cmfb.sp"

# The filter's common-mode capacitance that the deck takes, 32.4 pF at cscale 1
CFILTER = 32.4e-12


def measured(case, tmp_path):
    """The case circuit run under the deck's own control section."""
    control = re.search(r"(?ms)^\.csparam first=.*^\.endc$", DECK.read_text()).group(0)
    circuit = (CASES / case).read_text().replace("* measurement\n", control + "\n")
    return spice.values(spice.run(circuit, tmp_path, "case", minutes=2))


def test_known_loop(tmp_path):
    found = measured("cp_cmfb_known.sp", tmp_path)
    # 10 uA per V over a 4 ns cycle on 32.4 pF, settling 5 mV below VDD/2
    share = 10e-6 * 4e-9 / CFILTER
    assert found["cm_charge_fc_mid"] == pytest.approx(-50e-9 * 4e-9 * 1e15, rel=1e-3)
    assert found["cm_charge_fc_high"] == pytest.approx((-50e-9 - 10e-6 * 0.05) * 4e-9 * 1e15, rel=1e-3)
    assert found["cm_tau_cycles"] == pytest.approx(1 / share, rel=1e-3)
    assert found["cm_rest_mv"] == pytest.approx(-5.0, rel=1e-3)
    assert found["cm_error_mv_100"] == pytest.approx(-5 + 55 * (1 - share) ** 100, rel=1e-3)
    assert found["cm_error_mv_1000"] == pytest.approx(-5 + 55 * (1 - share) ** 1000, rel=1e-3)
    assert found["cm_bend"] == pytest.approx(0, abs=1e-6)


def test_uneven_sides_average(tmp_path):
    found = measured("cp_cmfb_uneven.sp", tmp_path)
    share = 15e-6 * 4e-9 / CFILTER
    assert found["cm_tau_cycles"] == pytest.approx(1 / share, rel=1e-3)
    assert found["cm_rest_mv"] == pytest.approx(-50e-9 / 15e-6 * 1e3, rel=1e-3)


def test_missing_sense_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        measured("cp_cmfb_no_sense.sp", tmp_path)


def test_deck_is_plain():
    text = DECK.read_text()
    assert text.startswith("* Dahtex ")
    assert text.rstrip().endswith(".end")
    assert "{cwire}" in text and "cscale" in text
    assert ".include" not in text
