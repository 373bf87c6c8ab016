"""Tests of the wall-time table."""
import json
import os

import pytest

from giliso import walltime


def make_run(folder, seconds, deck="run.sp", log="run.log"):
    """A run folder whose log was written seconds after its deck."""
    folder.mkdir(parents=True)
    (folder / deck).write_text("* deck\n")
    (folder / log).write_text("done\n")
    os.utime(folder / deck, (1000.0, 1000.0))
    os.utime(folder / log, (1000.0 + seconds, 1000.0 + seconds))


def make_report(folder, checks):
    """A report.json with each check's seconds."""
    report = {"checks": {name: {"seconds": seconds} for name, seconds in checks.items()}}
    (folder / "report.json").write_text(json.dumps(report))


def build_tree(root, first, second):
    """A configuration with two link runs, a command bench, a tool and one fault."""
    make_run(root / "spec" / "link" / "tt", first)
    make_run(root / "spec" / "link" / "ss_hot", second)
    make_run(root / "spec" / "model" / "tt", 60, deck="command.log.cmd", log="command.log")
    make_report(root, {"spec": 999, "faults": 999, "drc": 30, "lock": 0})
    fault = root / "faults" / "tail" / "run"
    make_run(fault / "spec" / "cmp_block" / "tt", 12)
    make_report(fault, {"spec": 999})


@pytest.mark.parametrize("first, second", [(100, 40), (40, 100)])
def test_sums_and_longest_in_either_order(tmp_path, first, second):
    print("checking the table with the longer link run first and last")
    build_tree(tmp_path, first, second)
    table = {row[0]: row[1:] for row in walltime.rows(tmp_path)}
    assert table["link"] == (2, pytest.approx(100), pytest.approx(140))
    assert table["model"] == (1, pytest.approx(60), pytest.approx(60))
    assert table["drc"] == (1, 30, 30)
    assert table["fault tail: cmp_block"] == (1, pytest.approx(12), pytest.approx(12))
    assert "spec" not in table and "faults" not in table and "lock" not in table
    assert walltime.summary(walltime.rows(tmp_path)) == "4.0 core-minutes, longest run 100 s"


def test_sum_over_configurations(tmp_path, capsys):
    print("checking the total over two configurations")
    build_tree(tmp_path / "a", 100, 40)
    build_tree(tmp_path / "b", 20, 10)
    walltime.main(["--sum", str(tmp_path / "a"), str(tmp_path / "b")])
    assert "2 configurations: 6.2 core-minutes, longest run 100 s" in capsys.readouterr().out


def test_missing_report_fails(tmp_path):
    print("checking that a folder without its report fails")
    make_run(tmp_path / "spec" / "link" / "tt", 10)
    with pytest.raises(SystemExit):
        walltime.rows(tmp_path)


def test_garbled_report_fails(tmp_path):
    print("checking that an unreadable report fails")
    make_run(tmp_path / "spec" / "link" / "tt", 10)
    (tmp_path / "report.json").write_text("{\"checks\": {\"drc\": {}}}")
    with pytest.raises(SystemExit):
        walltime.rows(tmp_path)


def test_empty_folder_fails(tmp_path):
    print("checking that a folder with no runs fails")
    make_report(tmp_path, {"spec": 5})
    with pytest.raises(SystemExit):
        walltime.main([str(tmp_path)])
