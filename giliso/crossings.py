"""Crossing runs of the whole chain."""
import json
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from giliso import measure, stimulus

CONFIG = Path("benches/crossings/crossings.toml")
BUILD = Path("build/crossings")
REPORT = Path("doc/crossings.md")
STAMP = BUILD / "run.json"
WORKERS = 3

LATER_RAMP_S = 1e-6
ORDER_BIAS_S = 3e-6
SLOW_BIAS_S = 101e-6
FOLLOW_S = 25e-9
PRINT_LOCK = threading.Lock()

# files the runs read, whose uncommitted changes the report names
READ = ("benches/crossings/", "benches/channel.inc", "benches/load.inc", "benches/link",
        "benches/sens.sp", "cells/", "top/", "channel/", "layout/", "giliso/measure.py",
        "giliso/stimulus.py", "giliso/crossings.py")

# seeded data rises of the decks that make their own data
SEED_TIMES = {
    "order": [50e-9, 1.05e-6, 2.05e-6, 3.05e-6],
    "slow_ramp": [101.05e-6, 102.05e-6, 103.05e-6],
}


def hs_only_figures(path, vdd_ls, vdd_hs):
    """Every output rise with the low side dead, plus one for an output high at the start.

    A run whose high-side bias never starts proves nothing and fails.
    """
    waves = measure.load(path, ["in", "out", "bias_hs"])
    time_s = waves["time"]
    yield "data_edges", len(measure.crossings(time_s, waves["in"], vdd_ls / 2)[0])
    yield "out_peak_v", float(waves["out"].max())
    yield "bias_hs_ua", float(waves["bias_hs"][-1]) * 1e6
    if waves["bias_hs"][-1] < 1e-6:
        raise measure.MeasureError("the high-side bias is under 1 uA at the end")
    yield "highs", measure.early_highs(time_s, waves["out"], vdd_hs / 2, np.inf)


def order_figures(path, vdd_ls, vdd_hs):
    """Both biases 1 us after the later ramp ends, the ready instant from the later ramp's
    start, and the output rises before it."""
    waves = measure.load(path, ["in", "out", "bias_ls", "bias_hs"])
    time_s, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    for side in ("bias_ls", "bias_hs"):
        yield f"{side}_ua", float(np.interp(ORDER_BIAS_S, time_s, waves[side])) * 1e6

    # count every rise as early when the output never follows
    try:
        ready = measure.ready_time(time_s, waves["in"], waves["out"], level_in, level_out,
                                   FOLLOW_S)
    except measure.MeasureError:
        yield "early_highs", measure.early_highs(time_s, waves["out"], level_out, np.inf)
        raise
    yield "ready_us", (ready - LATER_RAMP_S) * 1e6
    yield "early_highs", measure.early_highs(time_s, waves["out"], level_out, ready)


def slow_ramp_figures(path, vdd_ls, vdd_hs):
    """Output rises while the data is held low through the ramps, both biases, and the
    instant from which the output follows the data toggled after them."""
    waves = measure.load(path, ["in", "out", "bias_ls", "bias_hs"])
    time_s, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    t_in, d_in = measure.crossings(time_s, waves["in"], level_in)
    if not np.any(d_in > 0):
        raise measure.MeasureError("the data never rises after the ramps")
    first = t_in[d_in > 0][0]
    yield "ramp_highs", measure.early_highs(time_s, waves["out"], level_out, first)
    for side in ("bias_ls", "bias_hs"):
        yield f"{side}_ua", float(np.interp(SLOW_BIAS_S, time_s, waves[side])) * 1e6

    ready = measure.ready_time(time_s, waves["in"], waves["out"], level_in, level_out, FOLLOW_S)
    yield "ready_ns", (ready - first) * 1e9
    yield "early_highs", measure.early_highs(time_s, waves["out"], level_out, ready)
    yield from measure.timing_figures(waves, vdd_ls, vdd_hs)


BENCHES = {
    "hs_only": hs_only_figures,
    "order_ls_first": order_figures,
    "order_hs_first": order_figures,
    "slow_ramp": slow_ramp_figures,
    "link": measure.link_figures,
    "sens": measure.sens_figures,
}


@dataclass
class Case:
    key: str
    title: str
    conditions: str
    bench: str
    corners: list
    shown: list
    limits: dict


ORDER_SHOWN = ["early_highs", "ready_us", "bias_ls_ua", "bias_hs_ua"]
ORDER_LIMITS = {"early_highs": ("max", 0), "ready_us": ("max", 2), "bias_ls_ua": ("min", 1),
                "bias_hs_ua": ("min", 1)}

LINK_SHOWN = ["errors", "delay_ns", "pwd_ns", "carrier_ghz", "carrier_mv"]
LINK_LIMITS = {"errors": ("max", 0), "delay_ns": ("max", 25), "pwd_ns": ("max", 6)}

CASES = [
    Case("hs_only", "High side powered, low side dead",
         "vdd_ls is held at 0 V throughout while vdd_hs ramps from 0 to full in 1 us. The data "
         "pin toggles as 1 MHz PWM at 50 % from the controller's own supply (high level vdd), so "
         "the data toggles rather than being held. Every output rise through half the full "
         "vdd_hs counts, plus one for an output high at the start. The output peak is the "
         "highest the output reaches in the run.",
         "hs_only", ["tt", "ss_hot", "ss_cold", "ff_cold"],
         ["highs", "out_peak_v", "bias_hs_ua", "data_edges"],
         {"highs": ("max", 0), "bias_hs_ua": ("min", 1)}),
    Case("order_ls_first", "Low side first, high side 1 us later",
         "vdd_ls ramps from 0 to full over 0 to 1 us and vdd_hs over 1 to 2 us, while the data "
         "toggles as 1 MHz PWM at 50 % with its high level on vdd_ls. The ready instant counts "
         "from the later ramp's start, and every output rise before it is an early high.",
         "order_ls_first", ["tt", "ss_hot", "ss_cold", "ff_cold"],
         ORDER_SHOWN, ORDER_LIMITS),
    Case("order_hs_first", "High side first, low side 1 us later",
         "vdd_hs ramps from 0 to full over 0 to 1 us and vdd_ls over 1 to 2 us, with the same "
         "data and figures as the case above.",
         "order_hs_first", ["tt", "ss_hot", "ss_cold", "ff_cold"],
         ORDER_SHOWN, ORDER_LIMITS),
    Case("ff_hot", "Fast process, hot, low supply",
         "The `link` bench (the 15-bit pattern at 10 Mb/s) at ff, 125 C and 1.62 V on both sides.",
         "link", ["ff_hot"],
         LINK_SHOWN, LINK_LIMITS),
    Case("q6_link", "Coil Q 6, slow and hot: pattern",
         "The `link` bench at ss, 125 C and 1.62 V with each coil half at 4.4 ohm (Q 6 at "
         "2.8 GHz) in place of 3.3 ohm (Q 8).",
         "link", ["ss_hot_q6"],
         LINK_SHOWN, LINK_LIMITS),
    Case("q6_sens", "Coil Q 6, slow and hot: sensitivity",
         "The `sens` bench at the same corner, one nominal sample without mismatch. The peak is "
         "the largest carrier that the bench reaches at the receiver input, which must lie "
         "above the trip for the output to rise.",
         "sens", ["ss_hot_q6"],
         ["carrier_mv", "false_detects", "release_mv", "peak_mv"],
         {"carrier_mv": ("max", 30), "false_detects": ("max", 0)}),
    Case("slow_ramp", "100 us supply ramps",
         "Both supplies ramp from 0 to full in 100 us with the data held low, so the oscillator "
         "stays off and the run can take steps of up to 1 ns. Every output rise before the first "
         "data edge counts. From 101 us the data toggles as 1 MHz PWM at 50 % for three periods, "
         "with its high level on vdd_ls, and the output must follow from the first rise, within "
         "the 25 ns of the delay limit. The delay and PWD of these toggles are shown only, "
         "because the 1 ns step moves the edges by up to 0.3 ns.",
         "slow_ramp", ["tt", "ss_cold"],
         ["ramp_highs", "ready_ns", "early_highs", "bias_ls_ua", "bias_hs_ua", "delay_ns",
          "pwd_ns"],
         {"ramp_highs": ("max", 0), "ready_ns": ("max", 25), "early_highs": ("max", 0),
          "bias_ls_ua": ("min", 1), "bias_hs_ua": ("min", 1)}),
]

FIGURES = {
    "highs": ("output rises", ""),
    "out_peak_v": ("output peak", "V"),
    "bias_hs_ua": ("high-side bias", "uA"),
    "bias_ls_ua": ("low-side bias", "uA"),
    "data_edges": ("data edges", ""),
    "early_highs": ("early highs", ""),
    "ready_us": ("ready after the later ramp", "us"),
    "errors": ("errors", ""),
    "delay_ns": ("delay", "ns"),
    "pwd_ns": ("PWD", "ns"),
    "carrier_ghz": ("carrier", "GHz"),
    "carrier_mv": ("carrier", "mV"),
    "false_detects": ("false detects", ""),
    "release_mv": ("release", "mV"),
    "peak_mv": ("peak", "mV"),
    "ramp_highs": ("rises in the ramps", ""),
    "ready_ns": ("ready after the first rise", "ns"),
}


def corners():
    """Each corner of the configuration by name."""
    with CONFIG.open("rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def supplies(corner):
    """vdd and vdd_hs of a corner."""
    return float(corner["vdd"]), float(corner["params"]["vdd_hs"])


def run_folder(case, corner):
    return BUILD / case.key / corner


def wave_folder(case, corner):
    return run_folder(case, corner) / "spec" / case.bench / corner


def figures(bench, folder, vdd_ls, vdd_hs):
    """A run's figures as far as they go, and the error that stopped them, if any."""
    found = {}
    try:
        for name, value in BENCHES[bench](folder / f"{bench}.txt", vdd_ls, vdd_hs):
            found[name] = float(value)
    except measure.MeasureError as error:
        return found, str(error)
    return found, None


def verdict(case, found, error):
    """Empty for a pass, else each miss in words."""
    misses = []
    for name, (sense, limit) in case.limits.items():
        label, unit = FIGURES[name]
        unit = f" {unit}" if unit else ""
        if name not in found:
            misses.append(f"no {label}")
        elif sense == "max" and found[name] > limit:
            misses.append(f"{label} {found[name]:.4g}{unit} over {limit}{unit}")
        elif sense == "min" and found[name] < limit:
            misses.append(f"{label} {found[name]:.4g}{unit} under {limit}{unit}")
    if error:
        misses.append(error)
    return misses


def say(line):
    """Print one progress line whole, from any worker."""
    with PRINT_LOCK:
        print(line, flush=True)


def simulate(case, corner):
    """One signoff sim of a case at a corner, with its log beside the run folder."""
    folder = run_folder(case, corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{corner}.log"
    command = ["signoff", "sim", str(CONFIG), case.bench, "--corner", corner, "-j", "1",
               "--out", str(folder)]
    say(f"start {case.key} at {corner}")
    start = time.monotonic()
    with log.open("w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    say(f"done  {case.key} at {corner} in {seconds:.0f} s (exit {code})")
    return seconds


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


def run(keys):
    """Simulate the chosen cases, three runs at a time, longest first, and record the run."""
    chosen = [case for case in CASES if not keys or case.key in keys]
    jobs = [(case, corner) for case in chosen for corner in case.corners]
    order = ["slow_ramp", "order_ls_first", "order_hs_first", "q6_link", "ff_hot", "q6_sens",
             "hs_only"]
    jobs.sort(key=lambda job: order.index(job[0].key))

    stamp = {
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": git("rev-parse", "--short", "HEAD"),
        "changed": sorted(path for path in
                          (line[3:] for line in git("status", "--porcelain").splitlines())
                          if path.startswith(READ)),
        "command": "python3 -m giliso.crossings run" + "".join(f" {key}" for key in keys),
        "seconds": {},
    }
    BUILD.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        times = list(pool.map(lambda job: simulate(*job), jobs))
    for (case, corner), seconds in zip(jobs, times):
        stamp["seconds"][f"{case.key}/{corner}"] = round(seconds)
    stamp["wall_s"] = round(time.monotonic() - start)
    print(f"all runs done in {stamp['wall_s']} s", flush=True)
    if len(chosen) == len(CASES):
        STAMP.write_text(json.dumps(stamp, indent=1) + "\n")
    return chosen, stamp


def cell(value):
    return "" if value is None else f"{value:.4g}"


def report(chosen, stamp):
    """Measure every run of the chosen cases, and write the report for a whole run."""
    table = corners()
    runs, failures, sections = 0, [], []
    for case in chosen:
        heads = []
        for name in case.shown:
            label, unit = FIGURES[name]
            head = f"{label} ({unit})" if unit else label
            if name in case.limits:
                sense, limit = case.limits[name]
                head += f", {'at most' if sense == 'max' else 'at least'} {limit}"
            heads.append(head)
        lines = [f"## {case.title}", "", wrap(case.conditions), "",
                 "| corner | " + " | ".join(heads) + " | verdict | run time (s) | run folder |",
                 "|---" * (len(heads) + 4) + "|"]
        for corner in case.corners:
            folder = wave_folder(case, corner)
            found, error = figures(case.bench, folder, *supplies(table[corner]))
            misses = verdict(case, found, error)
            runs += 1
            if misses:
                failures.append(f"{case.key} at {corner}")
            seconds = stamp["seconds"].get(f"{case.key}/{corner}")
            word = "**fail**: " + ", ".join(misses) if misses else "pass"
            print(f"{case.key} at {corner}: {word}", flush=True)
            values = [cell(found.get(name)) for name in case.shown]
            lines.append(f"| {corner} | " + " | ".join(values) +
                         f" | {word} | {cell(seconds)} | `{folder}` |")
        sections.append("\n".join(lines))

    summary = "every run passed"
    if failures:
        summary = f"{len(failures)} of {runs} runs failed ({', '.join(failures)})"
    if len(chosen) < len(CASES):
        print(f"{summary}; {REPORT} is written by a whole run only", flush=True)
        return

    changed = ""
    if stamp["changed"]:
        changed = (", with uncommitted changes to " +
                   " and ".join(f"`{path}`" for path in stamp["changed"]))
    paragraphs = [
        "# Crossings",
        "The chain is run here at conditions that the specification's ranges allow but the four "
        "locked corners do not cover: supply states and orders, slow ramps, fast process at high "
        "temperature and low supply, and a lower coil Q. Each run is a short transient of the "
        "whole channel with the receiver core extracted, as in the chain benches, and is held to "
        "the specification's limits for the chain. These runs are not part of `signoff run` and "
        "gate nothing in CI.",
        f"This file is written by `make crossings`, which runs every case with `signoff sim "
        f"{CONFIG}`, {WORKERS} runs at a time, and measures the waveforms with "
        f"`giliso/measure.py`. The run below was made on {stamp['date']} on commit "
        f"{stamp['commit']}{changed}, by `{stamp['command']}`. It took "
        f"{stamp['wall_s'] / 60:.0f} minutes, and {summary}. A run time is the wall time of one "
        f"`signoff sim`, the core's extraction included.",
        corner_table(table, chosen),
    ]
    text = "\n\n".join(wrap(paragraph) for paragraph in paragraphs)
    REPORT.write_text(text + "\n\n" + "\n\n".join(sections) + "\n")
    print(f"wrote {REPORT}: {summary}", flush=True)


def wrap(paragraph):
    """Fill a paragraph of prose to 98 columns, leaving headings and tables alone."""
    if paragraph.startswith(("#", "|")):
        return paragraph
    return textwrap.fill(paragraph, 98, break_on_hyphens=False)


def corner_table(table, chosen):
    """The corners that the chosen cases use."""
    names = [name for name in table if any(name in case.corners for case in chosen)]
    lines = ["| corner | process | vdd_ls (V) | vdd_hs (V) | temperature (C) | res, cap | "
             "coil half (ohm) |", "|---|---|---|---|---|---|---|"]
    for name in names:
        corner = table[name]
        vdd_ls, vdd_hs = supplies(corner)
        rescap = corner.get("res", "typical")
        half = corner["params"].get("coil_r_half", 3.3)
        lines.append(f"| {name} | {corner['process']} | {vdd_ls} | {vdd_hs} | {corner['temp']} | "
                     f"{rescap} | {half} |")
    return "\n".join(lines)


def write_stimulus(folder=Path("benches/crossings")):
    """Write the seed includes of the decks that make their own data."""
    for name, times in SEED_TIMES.items():
        path = folder / f"{name}_stimulus.inc"
        text = stimulus.include_text(name, rise_times=times)
        path.write_text(text.replace("giliso/stimulus.py", "giliso/crossings.py", 1))
        print(f"wrote {path}")


def main(argv):
    usage = ("usage: python3 -m giliso.crossings run [CASE ...] | report | stimulus | "
             "measure BENCH")
    if not argv:
        raise SystemExit(usage)
    command, rest = argv[0], argv[1:]
    unknown = set(rest) - {case.key for case in CASES}
    if command == "run" and not unknown:
        report(*run(rest))
    elif command == "report" and not rest:
        report(CASES, json.loads(STAMP.read_text()))
    elif command == "stimulus" and not rest:
        write_stimulus()
    elif command == "measure" and len(rest) == 1 and rest[0] in BENCHES:
        measure.print_figures(rest[0], BENCHES[rest[0]])
    else:
        raise SystemExit(usage)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
