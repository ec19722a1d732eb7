import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sweep  # noqa: E402


def test_no_spread_is_the_design_point():
    rows = sweep.spread(0.0, 0.0, divides=(25,), points=(0,))
    assert len(rows) == 1
    assert rows[0][4] == pytest.approx(11.2e6, rel=0.01)
    assert rows[0][5] == pytest.approx(0.93, abs=0.02)


def test_more_gain_widens_the_loop():
    rows = sweep.spread(0.2, 0.0, divides=(25,), points=(-1, 1))
    low = [row for row in rows if row[0] < 1][0]
    high = [row for row in rows if row[0] > 1][0]
    assert high[4] > 1.1 * low[4]


def test_calibrated_loop_does_not_depend_on_n():
    rows = sweep.spread(0.0, 0.0, divides=(20, 28), points=(0,))
    assert rows[0][4] == pytest.approx(rows[1][4], rel=1e-9)


def test_spread_of_the_plan():
    rows = sweep.spread()
    assert min(row[4] for row in rows) == pytest.approx(8.71e6, rel=0.01)
    assert max(row[4] for row in rows) == pytest.approx(14.15e6, rel=0.01)
    assert max(row[5] for row in rows) == pytest.approx(1.57, abs=0.02)
