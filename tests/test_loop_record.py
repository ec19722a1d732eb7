import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import loop_record  # noqa: E402


def corner_run(folder, corner, output, exit_code=0, errors=""):
    run = folder / f"whole-{corner}"
    run.mkdir(parents=True)
    (run / "output.log").write_text(output)
    (run / "errors.log").write_text(errors)
    (run / "record.json").write_text(json.dumps({"corner": corner, "exit": exit_code, "revision": "abc1234",
                                                 "wall_minutes": 31.5, "cpu_minutes": 30.25}))


def test_finished_corner_in_the_record(tmp_path):
    corner_run(tmp_path, "tt", "band = 16\nheld_cycles = 37\nspur_dbc = -53.04\npower_mw = 1.321\n"
                               "match_error_pct = 2.735\nloop_run_minutes = 24.6\n")
    row = loop_record.read_corner(tmp_path, "tt")
    assert row["figures"]["held_cycles"] == 37 and row["figures"]["spur_dbc"] == pytest.approx(-53.04)
    text = loop_record.table([row])
    assert "| tt | 37 | -53.0 | 1.32 | 2.7 | 24.6 | 30.2 | 31.5 | finished |" in text


def test_failed_corner_keeps_its_message(tmp_path):
    corner_run(tmp_path, "ff", "band = 20\n", exit_code=1,
               errors="loop: transient of loop retried with method=gear\nloop: REF and DIV never pair\n")
    row = loop_record.read_corner(tmp_path, "ff")
    text = loop_record.table([row])
    assert "| ff | not printed |" in text and "failed: loop: REF and DIV never pair |" in text


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no complete record"):
        loop_record.read_corner(tmp_path, "ss")
    corner_run(tmp_path, "ss", "held_cycles = 71\n")
    (tmp_path / "whole-ss" / "record.json").write_text("{\"corner\": ")
    with pytest.raises(ValueError, match="no complete record"):
        loop_record.read_corner(tmp_path, "ss")
    (tmp_path / "whole-ss" / "record.json").write_text(json.dumps({"corner": "ss", "exit": 0}))
    with pytest.raises(ValueError, match="no revision"):
        loop_record.read_corner(tmp_path, "ss")


def finished_rows(folder, corners):
    for corner in corners:
        corner_run(folder, corner, "held_cycles = 40\nspur_dbc = -54.0\npower_mw = 1.1\nmatch_error_pct = 3.0\n"
                                   "loop_run_minutes = 12.0\n")
    return [loop_record.read_corner(folder, corner) for corner in corners]


def test_partial_run_leaves_the_record(tmp_path, capsys):
    record = tmp_path / "loop.md"
    record.write_text("kept\n")
    assert not loop_record.finish(finished_rows(tmp_path, ["ss"]), record)
    assert not loop_record.finish(finished_rows(tmp_path / "twice", ["tt", "ss"]) * 2, record)
    assert record.read_text() == "kept\n"
    assert "| ss | 40 | -54.0 | 1.10 | 3.0 | 12.0 |" in capsys.readouterr().out


def test_every_corner_writes_the_record(tmp_path):
    record = tmp_path / "loop.md"
    assert loop_record.finish(finished_rows(tmp_path, ["ff", "tt", "ss"]), record)
    text = record.read_text()
    assert all(f"| {corner} | 40 |" in text for corner in ("tt", "ss", "ff"))
