# Datasheet plots and electrical table

import argparse
import csv
import hashlib
import itertools
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from giliso import measure

CONFIG = Path("signoff/giliso.toml")
DATASHEET = "datasheet.md"

# Every chain bench simulates the extracted rx_core; the block benches judge schematics.
SOURCES = {
    "link": "extracted",
    "cmti": "extracted",
    "powerup": "extracted",
    "powerup_held": "extracted",
    "sens": "extracted",
    "power": "extracted",
    "carrier_mode": "extracted",
    "pre_ac": "extracted",
    "cmp_block": "schematic",
    "bias_ls": "schematic",
    "bias_hs": "schematic",
    "model": "model",
    "uvlo": "schematic",
    "standby": "extracted",
}

TYPICAL = "tt"
DPI = 90
WIDTH_IN = 8.0
LIMIT_STYLE = {"color": "tab:red", "linestyle": "--", "linewidth": 1.0}


class DatasheetError(RuntimeError):
    pass


# configuration

def read_config(path, root=Path(".")):
    """Corners and rows of a sign-off configuration, with every file it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error

    corners, rows = [], []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = read_config(Path(root) / name, root)
        corners += included["corners"]
        rows += included["rows"]
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name or BENCH.NAME figure")
    return {"corners": corners, "rows": rows}


def supplies(config, corner):
    """Low-side and high-side supply of a corner."""
    for entry in config["corners"]:
        if entry["name"] == corner:
            return float(entry["vdd"]), float(entry.get("params", {}).get("vdd_hs", entry["vdd"]))
    raise DatasheetError(f"no corner named {corner} in the configuration")


def corner_names(config):
    return [entry["name"] for entry in config["corners"]]


def rows_of(config, figure):
    return [row for row in config["rows"] if row["figure"] == figure]


# run folder

def read_report(run):
    """Each row's worst figure, its check item, the verdict and the inputs of a run's report."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        figures = {}
        for key, value in report["figures"].items():
            if not key.startswith("spec."):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"figure {key} is not a number")
            figures[key[len("spec."):]] = float(value)
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        if not all(isinstance(item["status"], str) for item in items.values()):
            raise ValueError("a check item's status is not text")

        # Take a stretch row's verdict from its note, since it gates nothing and has no item.
        for note in report["checks"]["spec"].get("notes", []):
            match = re.match(r"stretch row (\w+), (met|unmet|not met|missed)\b", note)
            if match:
                items[match.group(1)] = {"status": "stretch", "verdict": match.group(2)}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: {error!r}") from error
    return {"figures": figures, "items": items, "verdict": report.get("verdict", "unknown"),
            "inputs": report.get("inputs", {})}


def read_values(run):
    """Every judged value of a run as (row, where, value), from spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
        entries = [(line["row"], line["where"], float(line["value"])) for line in table]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: {error!r}") from error
    if not entries or not all(np.isfinite(value) for _, _, value in entries):
        raise DatasheetError(f"{path}: no values, or a value that is not finite")
    return entries


def printed(path, names):
    """Figures a bench printed as name = number into a log, checked for the names wanted."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", text, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)} printed")
    return found


def run_folder(run, bench, case):
    folder = Path(run) / "spec" / bench / case
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def core_view(folder):
    """Whether a run simulated the extracted or the schematic rx_core, from its cells."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if re.search(r"^\*\s*rx_core, extracted", text, re.M | re.I):
        return "extracted rx_core"
    if re.search(r"^\.subckt\s+rx_core\s", text, re.M | re.I):
        return "schematic rx_core"
    raise DatasheetError(f"{path}: no rx_core")


# per-corner values

def corner_of(where, corners):
    """The corner a values.csv location names, e.g. tt in 'tt sample 3' or 'tt, 3sigma ...'."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner
    raise DatasheetError(f"the location '{where}' names no corner of the configuration")


def worst(row, values):
    """The value nearest to failing the row: the largest under a max, the least over a min."""
    values = list(values)
    if "max" in row and "min" in row:
        middle = (row["max"] + row["min"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    raise DatasheetError(f"row {row['name']} has neither min nor max")


def collect(row, entries, corners):
    """Each corner's worst value of a row over its cases, samples and statistics.

    A 3sigma row lists mean - 3 sigma and mean + 3 sigma at each corner, so the worst of the
    two is the one its limit judges.
    """
    found = {}
    for name, where, value in entries:
        if name == row["name"]:
            found.setdefault(corner_of(where, corners), []).append(value)
    return {corner: worst(row, values) for corner, values in found.items()}


# electrical table

COUNTS = ("", "edges")


def number(value, unit=""):
    """Three significant digits, or a whole number for a count."""
    if unit in COUNTS and float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:#.3g}"
    return text.rstrip(".") if "e" not in text else text


def statistic_text(row):
    kind = row.get("statistic")
    if kind is None:
        return "every sample" if "samples" in row else ""
    if kind == "3sigma":
        kind = "mean + 3σ" if "max" in row else "mean − 3σ"
    return f"{kind} of {row['samples']} samples"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        bounds.append(f"≤ {row['max']:g}{unit}")
    text = " and ".join(bounds)
    detail = statistic_text(row)
    return f"{text}, {detail}" if detail else text


def about_text(row, longest=120):
    """The row's about, cut to its first clause when long."""
    text = row.get("about", "").strip()
    for mark in ("; ", ": "):
        if len(text) > longest and mark in text:
            text = text.split(mark)[0]
    for prefix in ("model: ", "stretch: "):
        text = text.removeprefix(prefix)
    return text[:1].upper() + text[1:]


def state_text(row, item, corners_missing):
    """met, unmet, pending or not run, as the run's check item (or a stretch row's note) has it."""
    if item is None:
        state = "not run"
    elif item["status"] == "stretch":
        state = item["verdict"]
    elif item["status"] == "pass":
        state = "met"
    elif item.get("pending"):
        state = "pending"
    else:
        state = "unmet"
    if row.get("stretch"):
        state += ", stretch"
    if corners_missing:
        state += f", {', '.join(corners_missing)} not run"
    return state


def table_rows(config, report, entries):
    """One dict of cells for every row of the configuration, in its order."""
    corners = corner_names(config)
    lines = []
    for row in config["rows"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        if bench not in SOURCES:
            raise DatasheetError(f"row {name}: no source is known for bench {bench}")
        per_corner = collect(row, entries, corners)
        figure = report["figures"].get(name)
        if figure is None and per_corner:
            raise DatasheetError(f"row {name}: values.csv has values but report.json no figure")
        if figure is not None and not per_corner:
            raise DatasheetError(f"row {name}: report.json has a figure but values.csv no value")
        if figure is not None and not np.isclose(worst(row, per_corner.values()), figure,
                                                 rtol=1e-4, atol=1e-9):
            raise DatasheetError(f"row {name}: the worst of values.csv is not report.json's "
                                 f"{figure}, so the two files are not of one run")

        judged = row.get("corners", corners)
        if figure is None:
            low, typical, high = "–", "not run", "–"
        elif len(judged) == 1:
            low, typical, high = "–", number(per_corner[judged[0]], unit), "–"
        else:
            low = number(min(per_corner.values()), unit)
            typical = number(per_corner[TYPICAL], unit) if TYPICAL in per_corner else "–"
            high = number(max(per_corner.values()), unit)
        missing = [corner for corner in judged if figure is not None and corner not in per_corner]
        lines.append({
            "row": name,
            "about": about_text(row),
            "limit": limit_text(row),
            "min": low,
            "typ": typical,
            "max": high,
            "source": SOURCES[bench],
            "state": state_text(row, report["items"].get(name), missing),
        })
    return lines


def table_markdown(lines, corners):
    heads = [("row", "Row"), ("about", "Parameter"), ("limit", "Limit"), ("min", "Min"),
             ("typ", "Typ"), ("max", "Max"), ("source", "Source"), ("state", "State")]
    text = ["| " + " | ".join(title for _, title in heads) + " |",
            "|" + "|".join("---" for _ in heads) + "|"]
    for line in lines:
        cells = [line[key].replace("|", "\\|") for key, _ in heads]
        cells[0] = f"`{cells[0]}`"
        text.append("| " + " | ".join(cells) + " |")
    text.append("")
    text.append(f"Min and Max are taken over the corners ({', '.join(corners)}) and Typ is "
                f"{TYPICAL}. Each corner's value is its worst over the cases and samples of the "
                "row, or the statistic that the limit names.")
    return "\n".join(text) + "\n"


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, check=True).stdout


def provenance(report, config=CONFIG):
    """The command and commit of the run the table comes from, never the run's folder."""
    command = f"`signoff run signoff/{Path(config).name}`"
    verdict = f"(verdict {report['verdict']})"
    try:
        commit = git("rev-parse", "--short", "HEAD").decode().strip()
    except (OSError, subprocess.CalledProcessError):
        return (f"Written by `make datasheet` from a run of {command} {verdict}. The run "
                "records no commit, and no git commit was found.")

    # Compare only inputs inside the checkout, so that no machine path is named.
    tracked, changed = 0, []
    for path, digest in sorted(report["inputs"].items()):
        if Path(path).is_absolute() or path.startswith("~"):
            continue
        try:
            blob = git("show", f"HEAD:{path}")
        except subprocess.CalledProcessError:
            continue
        tracked += 1
        if hashlib.sha256(blob).hexdigest() != digest:
            changed.append(path)
    head = (f"Written by `make datasheet` from a run of {command} at commit {commit} {verdict}. "
            "The run records no commit, so the commit is the checkout's HEAD")
    if not tracked:
        return head + ", and no input of the run is tracked."
    if not changed:
        return head + f", and all {tracked} tracked inputs of the run match it."
    verb = "differs" if len(changed) == 1 else "differ"
    return (head + f", and {len(changed)} of the {tracked} tracked inputs of the run {verb} "
            f"from it ({', '.join(changed)}).")


def fill(path, part, text):
    """Replace what stands between a document's begin and end marks of one part."""
    begin, end = f"<!-- begin {part}: written by make datasheet -->", f"<!-- end {part} -->"
    try:
        document = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if document.count(begin) != 1 or document.count(end) != 1:
        raise DatasheetError(f"{path}: needs exactly one '{begin}' and one '{end}'")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    Path(path).write_text(f"{head}{begin}\n{text.strip()}\n{end}{tail}")


def write_table(run, out, config, config_path=CONFIG):
    report = read_report(run)
    lines = table_rows(config, report, read_values(run))
    path = Path(out) / DATASHEET
    fill(path, "electrical", provenance(report, config_path) + "\n\n"
         + table_markdown(lines, corner_names(config)))
    print(f"wrote the electrical table into {path} ({len(lines)} rows)")


# the model's block budget and its agreement with the chain

# delays a block, tPLH and tPHL in ns, as the architecture budgets them
BUDGET_NS = {
    "tx_key": (0.5, 0.5),
    "tx_osc": (4.5, 1.5),
    "rx_pre": (0.4, 0.4),
    "rx_det": (1.0, 1.5),
    "rx_cmp": (1.2, 1.2),
}

AGREEMENT = [
    ("chain_tplh_ns", "chain tPLH (ns)"),
    ("model_tplh_ns", "model tPLH (ns)"),
    ("chain_tphl_ns", "chain tPHL (ns)"),
    ("model_tphl_ns", "model tPHL (ns)"),
    ("delay_err_ns", "worst difference (ns)"),
    ("tau_g_ns", "growth constant (ns)"),
    ("tau_d_ns", "quenched decay (ns)"),
    ("amplitude_mv", "carrier at sp-sn (mV)"),
    ("trip_rise_mv", "rising trip at sp-sn (mV)"),
    ("trip_fall_mv", "falling trip at sp-sn (mV)"),
    ("det_noise_uv", "noise at ap-an (mV rms)"),
    ("det_res_share_pct", "poly resistors' share at ap-an (%)"),
    ("cmp_noise_uv", "noise at env-ref (uV rms)"),
    ("cmp_res_share_pct", "poly resistors' share at env-ref (%)"),
    ("ber_decades", "-log10 bit error rate (estimate)"),
    ("ber_miss_startup_log10", "log10 of start-up misses a bit"),
    ("ber_false_rise_log10", "log10 of false rises a bit"),
    ("duty_err_pts", "worst duty error (points)"),
]


def model_figures(run, config):
    """The model bench's printed figures at each corner."""
    names = [f"{block}_{edge}_ns" for block in BUDGET_NS for edge in ("rise", "fall")]
    names += [name for name, _ in AGREEMENT]
    return {corner: printed(run_folder(run, "model", corner) / "command.log", names)
            for corner in corner_names(config)}


def budget_markdown(figures):
    """Both budget tables: each block's tPLH / tPHL, then its tPLH - tPHL, against the budget."""
    corners = list(figures)
    head = "| Block | Budget | " + " | ".join(corners) + " |\n"
    rule = "|---|---|" + "---|" * len(corners) + "\n"
    delay, width = head, head
    delay += rule
    width += rule
    for block, (rise, fall) in BUDGET_NS.items():
        cells = [f"{figures[c][block + '_rise_ns']:.2f} / {figures[c][block + '_fall_ns']:.2f}"
                 for c in corners]
        delay += f"| `{block}` | {rise:.1f} / {fall:.1f} | " + " | ".join(cells) + " |\n"
        cells = [f"{figures[c][block + '_rise_ns'] - figures[c][block + '_fall_ns']:+.2f}"
                 for c in corners]
        width += f"| `{block}` | {rise - fall:+.1f} | " + " | ".join(cells) + " |\n"
    totals = [sum(figures[c][f"{block}_{edge}_ns"] for block in BUDGET_NS)
              for c in corners for edge in ("rise", "fall")]
    rise, fall = (sum(pair[index] for pair in BUDGET_NS.values()) for index in (0, 1))
    cells = [f"{totals[2 * index]:.2f} / {totals[2 * index + 1]:.2f}" for index in range(len(corners))]
    delay += f"| total | {rise:.1f} / {fall:.1f} | " + " | ".join(cells) + " |\n"
    cells = [f"{totals[2 * index] - totals[2 * index + 1]:+.2f}" for index in range(len(corners))]
    width += f"| total | {rise - fall:+.1f} | " + " | ".join(cells) + " |\n"
    return delay, width


def agreement_markdown(figures):
    """The model's main figures and its agreement with the chain, a column a corner."""
    corners = list(figures)
    text = "| Figure | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners) + "\n"
    for name, label in AGREEMENT:
        scale = 1e-3 if name == "det_noise_uv" else 1.0
        text += (f"| {label} | " + " | ".join(number(figures[c][name] * scale) for c in corners)
                 + " |\n")
    return text


def write_model(run, out, config):
    figures = model_figures(run, config)
    delay, width = budget_markdown(figures)
    path = Path(out) / DATASHEET
    fill(path, "budget", "Delay a block, tPLH / tPHL in ns (model):\n\n" + delay
         + "\nPulse-width distortion a block, tPLH - tPHL in ns (model):\n\n" + width)
    fill(path, "model", agreement_markdown(figures))
    print(f"wrote the budget and the model's figures into {path}")


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size / 1024
    print(f"wrote {path} ({size:.0f} kB)")


def limit_line(axis, value, label):
    axis.axhline(value, **LIMIT_STYLE)
    bottom, top = axis.get_ylim()
    axis.set_ylim(min(bottom, 0), max(top, value * 1.12))
    axis.annotate(label, (1.0, value), xycoords=("axes fraction", "data"), xytext=(-4, 3),
                  textcoords="offset points", ha="right", va="bottom", fontsize=8,
                  color=LIMIT_STYLE["color"])


def corner_axis(axis, corners):
    axis.set_xticks(range(len(corners)), corners)
    axis.set_xlim(-0.6, len(corners) - 0.4)
    axis.grid(True, axis="y", alpha=0.3)


def agree(path, figures, names):
    """Check figures worked out from a run's waveform against those its post step logged."""
    logged = printed(path.parent / "post.log", names)
    for name in names:
        if not np.isclose(figures[name], logged[name], rtol=1e-3):
            raise DatasheetError(f"{path}: {name} is {figures[name]:.4g} from the waveform but "
                                 f"{logged[name]:.4g} in post.log")


def plot_link(run, out, config, corner=TYPICAL):
    """The pattern at one corner: in, the carrier at sp - sn, env and ref, and out."""
    path = run_folder(run, "link", corner) / "link.txt"
    waves = measure.load(path, measure.LINK_COLUMNS)
    vdd_ls, _ = supplies(config, corner)
    edges, _ = measure.crossings(waves["time"], waves["in"], vdd_ls / 2)
    if len(edges) == 0:
        raise DatasheetError(f"{path}: the input never crosses its mid-level")

    # Show the whole pattern from just before its first edge.
    time = waves["time"] * 1e6
    window = time >= edges[0] * 1e6 - 0.05
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(WIDTH_IN, 6.5))
    traces = [
        ("in (V)", [("in", None)]),
        ("sp − sn (V)", [("carrier", None)]),
        ("detector (V)", [("env", "env"), ("ref", "ref")]),
        ("out (V)", [("out", None)]),
    ]
    for axis, (label, signals) in zip(axes, traces):
        for name, legend in signals:
            axis.plot(time[window], waves[name][window], linewidth=0.6, label=legend)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
        if len(signals) > 1:
            axis.legend(loc="upper right", fontsize=8)
    axes[-1].set_xlabel("time (µs)")
    figure.suptitle(f"link at {corner}, 15-bit pattern at 10 Mb/s, {core_view(path.parent)}")
    save(figure, Path(out) / f"link_{corner}.png")


def link_timing(run, config, corner):
    """Per-edge delays and per-pulse width errors of one corner's pattern, in ns.

    The worst of each is checked against the figure the run printed for it, so that the plot
    and the table come from the same waveforms.
    """
    path = run_folder(run, "link", corner) / "link.txt"
    waves = measure.load(path, measure.LINK_COLUMNS)
    vdd_ls, vdd_hs = supplies(config, corner)
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    tplh, tphl = measure.delays(time, waves["in"], waves["out"], level_in, level_out)
    width_in, sense_in = measure.pulse_widths(time, waves["in"], level_in)
    width_out, sense_out = measure.pulse_widths(time, waves["out"], level_out)
    if len(width_in) != len(width_out) or np.any(sense_in != sense_out):
        raise DatasheetError(f"{path}: input and output pulses do not pair up")

    figures = dict(measure.timing_figures(waves, vdd_ls, vdd_hs))
    agree(path, figures, ["delay_ns", "pwd_ns"])
    return tplh * 1e9, tphl * 1e9, np.abs(width_out - width_in) * 1e9


def plot_delays(run, out, config):
    """tPLH and tPHL of every edge and the width error of every pulse, at each corner."""
    corners = corner_names(config)
    timing = {}
    for corner in corners:
        print(f"reading link at {corner}")
        timing[corner] = link_timing(run, config, corner)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 6.0))
    for index, corner in enumerate(corners):
        tplh, tphl, widths = timing[corner]
        top.plot(np.full(len(tplh), index - 0.12), tplh, "o", color="tab:blue", markersize=5,
                 label="tPLH" if index == 0 else None)
        top.plot(np.full(len(tphl), index + 0.12), tphl, "v", color="tab:orange", markersize=5,
                 label="tPHL" if index == 0 else None)
        bottom.plot(np.full(len(widths), index), widths, "o", color="tab:green", markersize=5,
                    label="each pulse" if index == 0 else None)
        bottom.plot([index - 0.2, index + 0.2], [widths.max()] * 2, color="black",
                    linewidth=1.5, label="PWD" if index == 0 else None)

    for row in rows_of(config, "link.delay_ns"):
        if not row.get("stretch"):
            limit_line(top, row["max"], f"{row['name']} ≤ {row['max']:g} ns")
    for row in rows_of(config, "link.pwd_ns"):
        limit_line(bottom, row["max"], f"{row['name']} ≤ {row['max']:g} ns")
    top.set_ylabel("delay (ns)")
    bottom.set_ylabel("|width out − width in| (ns)")
    for axis in (top, bottom):
        corner_axis(axis, corners)
        axis.legend(loc="upper left", fontsize=8)
    bottom.set_xlabel("corner")
    view = core_view(run_folder(run, "link", corners[0]))
    figure.suptitle(f"link, delay and pulse-width distortion at each corner, {view}")
    save(figure, Path(out) / "delay_corners.png")


def sens_samples(run, config, corner, count):
    """Rising and falling trip of every mismatch sample at one corner, in mV."""
    vdd_ls, vdd_hs = supplies(config, corner)
    rising, falling = [], []
    for sample in range(1, count + 1):
        path = run_folder(run, "sens", f"{corner}_sample_{sample}") / "sens.txt"
        figures = dict(measure.sens_figures(path, vdd_ls, vdd_hs))
        agree(path, figures, ["carrier_mv", "release_mv"])
        rising.append(figures["carrier_mv"])
        falling.append(figures["release_mv"])
    return np.array(rising), np.array(falling)


def plot_sensitivity(run, out, config):
    """Both trips of every mismatch sample at each corner, with the statistic each row judges."""
    sens_rows = rows_of(config, "sens.carrier_mv") + rows_of(config, "sens.release_mv")
    if not sens_rows:
        raise DatasheetError("the configuration has no row on sens.carrier_mv or release_mv")
    count = max(row.get("samples", 1) for row in sens_rows)
    corners = [corner for corner in corner_names(config)
               if all(corner in row.get("corners", [corner]) for row in sens_rows)]
    entries = read_values(run)

    figure, axis = plt.subplots(figsize=(WIDTH_IN, 4.8))
    for index, corner in enumerate(corners):
        print(f"reading {count} sens samples at {corner}")
        rising, falling = sens_samples(run, config, corner, count)
        axis.plot(np.full(count, index - 0.12), rising, "o", color="tab:blue", markersize=4,
                  alpha=0.8, label="rising trip, each sample" if index == 0 else None)
        axis.plot(np.full(count, index + 0.12), falling, "v", color="tab:orange", markersize=4,
                  alpha=0.8, label="falling trip, each sample" if index == 0 else None)

    # Mark each corner's judged statistic once per figure.
    marked = set()
    for row in sens_rows:
        if row["figure"] in marked or "statistic" not in row:
            continue
        marked.add(row["figure"])
        values = collect(row, entries, corners)
        offset, color = (-0.12, "tab:blue") if "max" in row else (0.12, "tab:orange")
        for index, corner in enumerate(corners):
            if corner in values:
                axis.plot([index + offset - 0.1, index + offset + 0.1], [values[corner]] * 2,
                          color=color, linewidth=2.0,
                          label=f"{statistic_text(row).split(' of ')[0]}"
                          if index == 0 else None)
    for row in sens_rows:
        bound = "max" if "max" in row else "min"
        sign = "≤" if bound == "max" else "≥"
        label = f"{row['name']} {sign} {row[bound]:g} mV, {statistic_text(row).split(' of ')[0]}"
        limit_line(axis, row[bound], label)

    corner_axis(axis, corners)
    axis.set_xlabel("corner")
    axis.set_ylabel("carrier at sp − sn (mV peak)")
    axis.legend(loc="upper left", fontsize=8, ncol=2)
    view = core_view(run_folder(run, "sens", f"{corners[0]}_sample_1"))
    axis.set_title(f"sens, {count} mismatch samples a corner, {view}")
    save(figure, Path(out) / "sensitivity.png")


CMTI_COLUMNS = ["in", "out", "slew"]
DETECTOR_COLUMNS = ["env", "ref"]


def load_cmti(path):
    """A cmti run, with env and ref when the bench wrote them."""
    try:
        return measure.load(path, CMTI_COLUMNS + DETECTOR_COLUMNS)
    except measure.MeasureError:
        return measure.load(path, CMTI_COLUMNS)


def cmti_cases(config, ramp_ns):
    """(folder, corner, conditions) of every case of the cmti rows at one slew time."""
    cases = []
    for row in rows_of(config, "cmti.toggles"):
        at = row.get("at", {})
        if at.get("ramp_ns") != ramp_ns:
            continue
        keys = list(at)
        choices = [value if isinstance(value, list) else [value] for value in at.values()]
        for corner in row.get("corners", corner_names(config)):
            for combination in itertools.product(*choices):
                conditions = dict(zip(keys, combination))
                words = [f"{key}_{value}" for key, value in conditions.items()]
                folder = "_".join([corner] + words)
                cases.append((folder, corner, conditions))
    if not cases:
        raise DatasheetError(f"the configuration has no cmti row at ramp_ns = {ramp_ns}")
    return cases


def excursion(waves, signal):
    """Largest departure of a signal from its value at the slew's start, until 100 ns after
    the slew's end."""
    time = waves["time"]
    start, end = measure.slew_window(time, waves["slew"])
    window = (time >= start) & (time <= end + 100e-9)
    return float(np.max(np.abs(signal[window] - np.interp(start, time, signal))))


def worst_cmti(run, cases):
    """The case whose env - ref moves most, or whose out moves most if no run wrote env."""
    ranked = []
    for folder, corner, conditions in cases:
        path = run_folder(run, "cmti", folder) / "cmti.txt"
        waves = load_cmti(path)
        detector = "env" in waves
        signal = waves["env"] - waves["ref"] if detector else waves["out"]
        ranked.append((detector, excursion(waves, signal), path.parent, corner, conditions, waves))
    if len({entry[0] for entry in ranked}) > 1:
        raise DatasheetError("some cmti runs wrote env and ref and some did not")
    return max(ranked, key=lambda entry: entry[1])


def plot_cmti(run, out, config, ramp_ns=20):
    """The slew, env - ref and out of the ramp case with the largest excursion."""
    cases = cmti_cases(config, ramp_ns)
    print(f"reading {len(cases)} cmti runs at {ramp_ns} ns")
    detector, moved, folder, corner, conditions, waves = worst_cmti(run, cases)
    _, vdd_hs = supplies(config, corner)
    time = waves["time"] * 1e9
    start, end = measure.slew_window(waves["time"], waves["slew"])
    window = (time >= start * 1e9 - 40) & (time <= end * 1e9 + 110)

    panels = [("slew (kV)", waves["slew"] / 1e3)]
    if detector:
        panels.append(("env − ref (mV)", (waves["env"] - waves["ref"]) * 1e3))
    panels.append(("out (V)", waves["out"]))
    height = 1.9 * len(panels) + 1
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(WIDTH_IN, height))
    for axis, (label, signal) in zip(axes, panels):
        axis.plot(time[window], signal[window], linewidth=0.8)
        axis.axvspan(start * 1e9, end * 1e9 + 100, color="0.9", zorder=0)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[-1].axhline(vdd_hs / 2, color="0.5", linestyle=":", linewidth=1.0)
    axes[-1].set_ylim(-0.1 * vdd_hs, 1.1 * vdd_hs)
    axes[-1].set_xlabel("time (ns)")

    split = conditions.get("skew_pct", 0)
    step = f"{conditions.get('dir', 1):+d} kV in {ramp_ns} ns"
    moved_text = f"env − ref moves {moved * 1e3:.1f} mV" if detector else \
        f"out moves {moved * 1e3:.2f} mV (the run wrote no env or ref)"
    figure.suptitle(f"cmti at {corner}, data {conditions.get('data', '?')}, {step}, barrier "
                    f"{100 + split:g}/{100 - split:g} fF, {core_view(folder)}\n"
                    f"{moved_text}; edges are counted in the shaded span", fontsize=10)
    save(figure, Path(out) / "cmti.png")


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


def spice_number(token, parameters):
    """A SPICE number with its scale suffix, or a {name} of the deck's parameters."""
    token = token.strip().lower()
    if token.startswith("{") and token.endswith("}"):
        name = token[1:-1].strip()
        if name not in parameters:
            raise DatasheetError(f"the deck sets no parameter {name}")
        return parameters[name]
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", token)
    if not match:
        raise DatasheetError(f"'{token}' is not a number this reader knows")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def deck_supply(deck, source):
    """The PWL points (seconds, volts) of a supply source as the deck that ran sets it."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise DatasheetError(f"{deck}: {error}") from error
    parameters = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M | re.I):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
            parameters[name.lower()] = float(value)
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{deck}: no PWL source {source}")
    points = [spice_number(token, parameters) for token in
              re.findall(r"\{[^}]*\}|\S+", match.group(1))]
    if len(points) < 4 or len(points) % 2:
        raise DatasheetError(f"{deck}: the PWL of {source} has no pairs of points")
    return np.array(points[0::2]), np.array(points[1::2])


def plot_powerup(run, out, config, corner=TYPICAL):
    """Both supplies, in and out, and both bias monitors through the ramps, with the ready
    instant."""
    folder = run_folder(run, "powerup", corner)
    path = folder / "powerup.txt"
    waves = measure.load(path, ["in", "out", "bias_ls", "bias_hs"])
    vdd_ls, vdd_hs = supplies(config, corner)
    ready = dict(measure.powerup_figures(path, vdd_ls, vdd_hs))["ready_us"]

    # Read the supplies from the deck's sources because the bench writes no supply waveform.
    time = waves["time"] * 1e6
    ramps = [(name, deck_supply(folder / "run.sp", source)) for name, source in
             (("vdd_ls", "Vls"), ("vdd_hs", "Vhs"))]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(WIDTH_IN, 6.0))
    for name, (points, volts) in ramps:
        axes[0].plot(time, np.interp(waves["time"], points, volts), linewidth=1.0,
                     label=f"{name}, as the deck's source sets it")
    axes[0].set_ylabel("supply (V)")
    axes[1].plot(time, waves["in"], linewidth=0.8, label="in")
    axes[1].plot(time, waves["out"], linewidth=0.8, label="out")
    axes[1].set_ylabel("data (V)")
    axes[2].plot(time, waves["bias_ls"] * 1e6, linewidth=1.0, label="low-side monitor")
    axes[2].plot(time, waves["bias_hs"] * 1e6, linewidth=1.0, linestyle="--",
                 label="high-side monitor")
    axes[2].set_ylabel("bias current (µA)")
    axes[2].set_xlabel("time from the ramps' start (µs)")

    for row in rows_of(config, "powerup.ready_us"):
        for axis in axes:
            axis.axvline(row["max"], **LIMIT_STYLE)
        axes[0].annotate(f"{row['name']} ≤ {row['max']:g} µs", (row["max"], 0.5),
                         xycoords=("data", "axes fraction"), xytext=(-4, 0),
                         textcoords="offset points", ha="right", fontsize=8,
                         color=LIMIT_STYLE["color"])
    for axis in axes:
        axis.axvline(ready, color="black", linewidth=1.0)
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper left", fontsize=8)
    axes[0].annotate(f"follows from {ready:.3f} µs", (ready, 0.15),
                     xycoords=("data", "axes fraction"), xytext=(4, 0),
                     textcoords="offset points", fontsize=8)
    figure.suptitle(f"powerup at {corner}, 1 µs supply ramps, 1 MHz PWM, {core_view(folder)}")
    save(figure, Path(out) / "powerup.png")


PLOTS = {
    "link": plot_link,
    "delay": plot_delays,
    "sensitivity": plot_sensitivity,
    "cmti": plot_cmti,
    "powerup": plot_powerup,
    "model": write_model,
}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m giliso.datasheet",
                                     description="Write the datasheet's plots and table from "
                                                 "one signoff run of giliso.")
    parser.add_argument("run", help="folder of the run, e.g. build/signoff/giliso")
    parser.add_argument("out", help="folder of the plots and of datasheet.md, whose tables are rewritten")
    parser.add_argument("parts", nargs="*", metavar="PART",
                        help=f"only these of {', '.join(PLOTS)} and table (default: all)")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration")
    arguments = parser.parse_args(argv)

    config = read_config(arguments.config)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    # Write the table first, so that a garbled report stops the run before the slow plots.
    parts = arguments.parts or ["table", *PLOTS]
    unknown = [part for part in parts if part not in PLOTS and part != "table"]
    if unknown:
        parser.error(f"unknown part {', '.join(unknown)}")
    for part in parts:
        if part == "table":
            write_table(arguments.run, arguments.out, config, arguments.config)
        else:
            PLOTS[part](arguments.run, arguments.out, config)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
