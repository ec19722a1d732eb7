import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("div_load", ROOT / "flow" / "div_load.py")
div_load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(div_load)


def case(name):
    return (CASES / name).read_text()


def test_two_loads_in_ff():
    load = div_load.net_load(case("div_load_two.rpt"), "DIV")
    assert (load["pin"], load["wire"], load["total"]) == pytest.approx((1.5, 2.0, 3.5))
    assert [(pin, cell) for pin, cell, _ in load["loads"]] == [
        ("clkbuf_0_DIV/A", "BUFx8_ASAP7_75t_R"), ("watchdog_DIV/CLK", "DFFHQNx1_ASAP7_75t_R")]
    assert [cap for _, _, cap in load["loads"]] == pytest.approx([0.9, 0.6])


def test_a_report_in_pf_is_read_in_ff():
    load = div_load.net_load(case("div_load_pf.rpt"), "DIV")
    assert (load["pin"], load["wire"], load["total"]) == pytest.approx((1.5, 2.0, 3.5))


def test_the_larger_end_of_a_range_in_either_order():
    text = case("div_load_two.rpt")
    swapped = text.replace("1.0000-1.5000", "1.5000-1.0000").replace("0.6000-0.9000", "0.9000-0.6000")
    for report in (text, swapped):
        assert div_load.net_load(report, "DIV")["pin"] == pytest.approx(1.5)


@pytest.mark.parametrize("name", ["div_load_cut.rpt", "div_load_no_units.rpt", "div_load_garbled.rpt",
                                  "div_load_miscounted.rpt", "div_load_no_wire.rpt", "div_load_unsummed.rpt",
                                  "div_load_other_net.rpt", "div_load_no_pins.rpt"])
def test_a_report_without_a_clear_load_fails(name):
    with pytest.raises(div_load.FlowError):
        div_load.net_load(case(name), "DIV")


def test_an_empty_report_fails():
    with pytest.raises(div_load.FlowError):
        div_load.net_load("", "DIV")


def corner(pin, wire):
    return {"pin": pin, "wire": wire, "total": pin + wire, "loads": [("clkbuf_0_DIV/A", "BUFx8_ASAP7_75t_R", pin)]}


@pytest.mark.parametrize("slow, fast", [(0.8, 0.94), (0.94, 0.8)])
def test_the_written_figures_are_the_larger_corner(tmp_path, slow, fast):
    path = tmp_path / "div_load.txt"
    div_load.write(path, "abc1234", "0" * 64, {"slow": corner(slow, 1.344), "fast": corner(fast, 1.344)})
    assert path.read_text().startswith("# Written by flow/div_load.py from the routed dahtex_ctrl of commit abc1234")
    figures = div_load.read_figures(path)
    assert figures["cdiv_pins"] == pytest.approx(0.94e-15)
    assert figures["cdiv_wire"] == pytest.approx(1.344e-15)


def test_a_figures_file_not_written_by_the_script_fails(tmp_path):
    path = tmp_path / "div_load.txt"
    path.write_text("cdiv_pins = 0.938f\ncdiv_wire = 1.344f\n")
    with pytest.raises(div_load.FlowError):
        div_load.read_figures(path)
    with pytest.raises(div_load.FlowError):
        div_load.read_figures(tmp_path / "absent.txt")


def test_a_figure_given_twice_fails(tmp_path):
    path = tmp_path / "div_load.txt"
    div_load.write(path, "abc1234", "0" * 64, {"slow": corner(0.8, 1.3)})
    path.write_text(path.read_text() + "cdiv_wire = 2.000f\n")
    with pytest.raises(div_load.FlowError):
        div_load.read_figures(path)


# The behavioural loop's DIV is a B source, which a capacitor does not load.
BEHAVIOURAL = {"loop_behavioural.sp"}


def div_decks():
    decks = []
    for path in sorted((ROOT / "bench").glob("*.sp")):
        text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", path.read_text())
        lines = [line for line in text.splitlines() if line.strip() and line.strip()[0] not in "*."]
        if any(re.search(r"\bdiv\b", line, re.I) for line in lines):
            decks.append(path)
    return decks


def test_the_divider_decks_are_found():
    names = {path.name for path in div_decks()}
    assert {"div_count.sp", "div_speed.sp", "pump_edge.sp", "loop_transistor.sp", "edge_noise.sp"} <= names


@pytest.mark.parametrize("path", [path for path in div_decks() if path.name not in BEHAVIOURAL], ids=lambda path: path.name)
def test_every_deck_loads_div_with_the_routed_logic(path):
    figures = div_load.read_figures()
    text = path.read_text()
    found = re.findall(r"(?m)^\.param cdiv_pins=(\S+)f cdiv_wire=(\S+)f\s*$", text)
    assert len(found) == 1
    assert float(found[0][0]) * 1e-15 == pytest.approx(figures["cdiv_pins"], abs=1e-19)
    assert float(found[0][1]) * 1e-15 == pytest.approx(figures["cdiv_wire"], abs=1e-19)
    assert re.search(r"(?m)^\.param cdiv_logic=\{cdiv_pins\+cdiv_wire\*cwire/0\.15e-15\}\s*$", text)
    assert len(re.findall(r"(?im)^C\w* div (0|vss) \{cdiv_logic\}\s*$", text)) == 1
