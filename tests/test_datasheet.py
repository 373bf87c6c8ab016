import hashlib
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from giliso import datasheet

ROOT = Path(__file__).parents[1]
SHEET = Path(__file__).parent / "cases" / "sheet"
CORNERS = ["tt", "ss_cold"]


def config():
    return datasheet.read_config(SHEET / "sheet.toml", root=ROOT)


def row(name):
    return next(entry for entry in config()["rows"] if entry["name"] == name)


def table():
    report = datasheet.read_report(SHEET / "run")
    lines = datasheet.table_rows(config(), report, datasheet.read_values(SHEET / "run"))
    return {line["row"]: line for line in lines}


def test_config_joins_the_included_limits_and_the_project_rows():
    names = [entry["name"] for entry in config()["rows"]]
    assert names[0] == "delay" and names[-1] == "pre_gain"
    assert datasheet.corner_names(config()) == CORNERS
    assert datasheet.supplies(config(), "ss_cold") == (1.62, 1.62)
    assert datasheet.supplies(config(), "tt") == (1.8, 1.8)


def test_min_typ_max_over_the_corners():
    lines = table()
    assert (lines["delay"]["min"], lines["delay"]["typ"], lines["delay"]["max"]) == \
        ("10.0", "10.0", "17.5")
    assert lines["delay"]["limit"] == "≤ 25 ns"
    assert lines["delay"]["source"] == "extracted"
    assert (lines["bias_start"]["min"], lines["bias_start"]["typ"]) == ("14.0", "21.0")
    assert lines["bias_start"]["limit"] == "≥ 1 uA"
    assert lines["pre_gain"]["source"] == "extracted"
    assert lines["pre_gain"]["state"] == "met"


def test_statistic_row_takes_the_side_its_limit_judges():
    line = table()["sensitivity"]
    assert (line["min"], line["typ"], line["max"]) == ("18.0", "18.0", "26.0")
    assert line["limit"] == "≤ 30 mV, mean + 3σ of 3 samples"


def test_typical_only_rows_print_no_min_or_max():
    lines = table()
    assert lines["cmti"]["typ"] == "0"
    assert (lines["power"]["min"], lines["power"]["typ"], lines["power"]["max"]) == \
        ("–", "8.25", "–")
    assert lines["delay_stretch"]["state"] == "met, stretch"


def test_missing_figure_prints_not_run():
    line = table()["ber"]
    assert line["typ"] == "not run"
    assert "0" not in (line["min"], line["typ"], line["max"])
    assert line["source"] == "model"
    assert line["state"] == "pending"


def test_markdown_names_every_row_once():
    text = datasheet.table_markdown(list(table().values()), CORNERS)
    for name in ("delay", "bias_start", "sensitivity", "cmti", "power", "ber", "pre_gain"):
        assert text.count(f"| `{name}` |") == 1
    assert "| `ber` | -log10 of the bit error rate | ≥ 12 decades | – | not run | – |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_collect_two_unequal_corners_in_both_orders(order):
    entries = [("delay", "tt", 10.0), ("delay", "ss_cold", 17.5), ("other", "tt", 99.0)][::order]
    assert datasheet.collect(row("delay"), entries, CORNERS) == {"tt": 10.0, "ss_cold": 17.5}

    # A min row keeps the least value of each corner, a max row the largest.
    samples = [("bias_start", "tt sample 1", 21.0), ("bias_start", "tt sample 2", 19.0),
               ("bias_start", "ss_cold sample 1", 14.0), ("bias_start", "ss_cold sample 2", 16.0)]
    assert datasheet.collect(row("bias_start"), samples[::order], CORNERS) == \
        {"tt": 19.0, "ss_cold": 14.0}
    cases = [("cmti", "tt data=0 ramp_ns=20", 0.0), ("cmti", "tt data=1 ramp_ns=20", 2.0)]
    assert datasheet.collect(row("cmti"), cases[::order], CORNERS) == {"tt": 2.0}


def test_location_must_name_a_corner():
    assert datasheet.corner_of("ss_cold, 3sigma of 3 samples", CORNERS) == "ss_cold"
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        datasheet.corner_of("ff_hot sample 1", CORNERS)


@pytest.mark.parametrize("folder", ["garbled_report", "garbled_values", "absent"])
def test_garbled_or_missing_run_fails(folder):
    with pytest.raises(datasheet.DatasheetError, match=folder):
        report = datasheet.read_report(SHEET / folder)
        datasheet.table_rows(config(), report, datasheet.read_values(SHEET / folder))


def test_values_that_disagree_with_the_report_fail():
    report = datasheet.read_report(SHEET / "run")
    report["figures"]["delay"] = 12.0
    with pytest.raises(datasheet.DatasheetError, match="delay"):
        datasheet.table_rows(config(), report, datasheet.read_values(SHEET / "run"))


def test_figure_without_values_fails():
    report = datasheet.read_report(SHEET / "run")
    entries = [entry for entry in datasheet.read_values(SHEET / "run") if entry[0] != "power"]
    with pytest.raises(datasheet.DatasheetError, match="power"):
        datasheet.table_rows(config(), report, entries)


@pytest.mark.parametrize("order", [1, -1])
def test_cmti_picks_the_largest_env_minus_ref_in_both_orders(order):
    cases = datasheet.cmti_cases(config(), 20)[::order]
    detector, moved, _, corner, conditions, _ = datasheet.worst_cmti(SHEET / "run", cases)
    assert detector and corner == "tt" and conditions["data"] == 1
    assert moved == pytest.approx(12e-3, rel=0.01)


def test_cmti_plot_is_written(tmp_path):
    datasheet.plot_cmti(SHEET / "run", tmp_path, config())
    assert (tmp_path / "cmti.png").stat().st_size > 10_000


def test_missing_waveform_is_named(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="spec/link/tt"):
        datasheet.plot_link(SHEET / "run", tmp_path, config())


def test_spice_numbers_and_deck_supply(tmp_path):
    assert datasheet.spice_number("1u", {}) == pytest.approx(1e-6)
    assert datasheet.spice_number("2.5meg", {}) == pytest.approx(2.5e6)
    assert datasheet.spice_number("{vdd}", {"vdd": 1.62}) == 1.62
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.62\nVls vdd_ls 0 pwl(0 0 1u {vdd})\nVhs vdd_hs 0 1.8\n")
    points, volts = datasheet.deck_supply(deck, "Vls")
    assert list(points) == pytest.approx([0, 1e-6]) and list(volts) == [0, 1.62]
    with pytest.raises(datasheet.DatasheetError, match="Vhs"):
        datasheet.deck_supply(deck, "Vhs")


def test_command_exits_non_zero_and_names_the_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "giliso.datasheet", str(tmp_path), str(tmp_path),
                             "table", "--config", str(SHEET / "sheet.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "report.json" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()


def test_report_figures_must_be_numbers(tmp_path):
    report = json.loads((SHEET / "run" / "report.json").read_text())
    report["figures"]["spec.delay"] = "17.5"
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="spec.delay"):
        datasheet.read_report(tmp_path)


def test_budget_tables_of_two_unequal_corners():
    blocks = datasheet.BUDGET_NS
    slow = {f"{block}_{edge}_ns": 2.0 if edge == "rise" else 1.0 for block in blocks
            for edge in ("rise", "fall")}
    fast = {name: value / 2 for name, value in slow.items()}
    for order in (["slow", "fast"], ["fast", "slow"]):
        figures = {name: {"slow": slow, "fast": fast}[name] for name in order}
        delay, width = datasheet.budget_markdown(figures)
        total = delay.splitlines()[-1]
        cells = {name: cell.strip() for name, cell in zip(order, total.split("|")[3:])}
        assert cells == {"slow": "10.00 / 5.00", "fast": "5.00 / 2.50"}
        pwd = width.splitlines()[-1].split("|")[3:-1]
        assert {name: cell.strip() for name, cell in zip(order, pwd)} == {
            "slow": "+5.00", "fast": "+2.50"}


def test_fill_replaces_only_its_part(tmp_path):
    path = tmp_path / "sheet.md"
    begin = "<!-- begin electrical: written by make datasheet -->"
    path.write_text(f"# Title\n\n{begin}\nold table\n<!-- end electrical -->\n\nText after.\n")
    datasheet.fill(path, "electrical", "| new | table |\n")
    assert path.read_text() == (f"# Title\n\n{begin}\n| new | table |\n"
                                "<!-- end electrical -->\n\nText after.\n")
    with pytest.raises(datasheet.DatasheetError, match="budget"):
        datasheet.fill(path, "budget", "x")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(tmp_path / "missing.md", "electrical", "x")



def absolute_paths(text):
    return re.findall(r"(?:^|[\s(`'\"])(/[\w.-]+|~)", text)


def test_provenance_names_the_command_and_commit_but_no_path(tmp_path):
    run = tmp_path / "build" / "signoff" / "giliso"
    shutil.copytree(SHEET / "run", run)
    report = json.loads((run / "report.json").read_text())
    makefile = hashlib.sha256(datasheet.git("show", "HEAD:Makefile")).hexdigest()
    report["inputs"] = {"Makefile": makefile, "giliso/measure.py": "0" * 64,
                        str(ROOT / "README.md"): "0" * 64, "/opt/pdk/models.spice": "0" * 64}
    (run / "report.json").write_text(json.dumps(report))
    (tmp_path / "datasheet.md").write_text("<!-- begin electrical: written by make datasheet -->\n"
                                          "<!-- end electrical -->\n")

    print(f"filling the table from {run}")
    datasheet.write_table(str(run), tmp_path, config(), SHEET / "sheet.toml")
    line = (tmp_path / "datasheet.md").read_text().splitlines()[1]
    commit = datasheet.git("rev-parse", "--short", "HEAD").decode().strip()
    assert line.startswith("Written by `make datasheet` from a run of "
                           f"`signoff run signoff/sheet.toml` at commit {commit} (verdict OPEN).")
    assert "1 of the 2 tracked inputs of the run differs from it (giliso/measure.py)" in line
    assert absolute_paths(line) == []
    for part in (str(tmp_path), str(ROOT), "/opt", "/work", "/home", "/tmp"):
        assert part not in line


def test_provenance_without_git_names_no_path(monkeypatch):
    def no_git(*arguments):
        raise OSError("git is not installed")

    monkeypatch.setattr(datasheet, "git", no_git)
    line = datasheet.provenance({"verdict": "PASS", "inputs": {"/work/giliso/Makefile": "0"}})
    assert line == ("Written by `make datasheet` from a run of `signoff run signoff/giliso.toml` "
                    "(verdict PASS). The run records no commit, and no git commit was found.")
    assert absolute_paths(line) == []


def test_absolute_path_finder_catches_a_run_folder():
    assert absolute_paths("from /tmp/ci/main/build/signoff/giliso (verdict PASS)") == ["/tmp"]
    assert absolute_paths("in ~/giliso and `/work/x`") == ["~", "/work"]
    assert absolute_paths("inputs (giliso/measure.py) of signoff/giliso.toml") == []
