import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read(CASES / name)


def test_slack_in_ps_is_the_least_in_ns():
    assert flow.worst_slack(case("flow_setup_ps.rpt")) == pytest.approx(-0.39554)


def test_slack_in_ns_is_taken_as_it_is():
    assert flow.worst_slack(case("flow_setup_ns.rpt")) == pytest.approx(0.91)


def test_worst_corner_in_either_order():
    assert flow.worst({"slow": -0.12, "fast": 0.30}) == (-0.12, "slow")
    assert flow.worst({"slow": 0.30, "fast": -0.12}) == (-0.12, "fast")
    assert flow.worst({"fast": 0.05, "slow": 0.02}) == (0.02, "slow")


@pytest.mark.parametrize("name", ["flow_no_paths.rpt", "flow_garbled.rpt", "flow_no_units.rpt", "flow_cut.rpt"])
def test_a_report_without_a_clear_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case(name))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(flow.read(tmp_path / "slow.setup.rpt"))


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_route_violations_are_the_last_count():
    assert flow.route_violations(case("flow_route.log")) == 3


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_uncounted.log", "flow_route_rerun.log"])
def test_an_unfinished_or_uncounted_route_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_checks():
    assert flow.check_problems(case("flow_checks_clean.rpt")) == []
    problems = flow.check_problems(case("flow_checks_crossing.rpt"))
    assert len(problems) == 3 and problems[2].startswith("crossing without a bound (max): DIV to REF")
    with pytest.raises(flow.FlowError):
        flow.check_problems(case("flow_checks_cut.rpt"))
    with pytest.raises(flow.FlowError):
        flow.check_problems("")
