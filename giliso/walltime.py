"""Wall time of every bench run and tool check that a sign-off run left."""
import json
import sys
from pathlib import Path

# checks whose own time is already counted run by run
COUNTED_BY_RUNS = {"spec", "faults"}


def run_seconds(folder):
    """Seconds from writing a run's deck, or a command bench's command line, to the last log
    it left."""
    starts = [path for path in (folder / "run.sp", folder / "command.log.cmd") if path.exists()]
    logs = [path for path in (folder / "run.log", folder / "post.log", folder / "command.log")
            if path.exists()]
    if not starts or not logs:
        return None
    return max(path.stat().st_mtime for path in logs) - starts[0].stat().st_mtime


def bench_times(spec):
    """Each bench's run times under a spec folder, by bench name."""
    times = {}
    if not spec.is_dir():
        return times
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        runs = [seconds for seconds in runs if seconds is not None]
        if runs:
            times[bench.name] = runs
    return times


def tool_times(folder):
    """Seconds of each check in a report that is not counted run by run, by check name.

    A report that is missing or unreadable fails, since the table would leave its tools out.
    """
    path = folder / "report.json"
    if not path.exists():
        raise SystemExit(f"walltime: no report at {path}")
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()
                if name not in COUNTED_BY_RUNS}
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"walltime: unreadable report {path}: {error}")


def rows(root):
    """Lines of the table as (label, runs, longest, seconds), the configuration's own benches
    and tools first, then each planted fault's."""
    parts = [("", root)]
    faults = root / "faults"
    if faults.is_dir():
        parts += [(f"fault {fault.name}: ", fault / "run")
                  for fault in sorted(faults.iterdir()) if (fault / "run").is_dir()]
    table = []
    for prefix, folder in parts:
        for bench, runs in bench_times(folder / "spec").items():
            table.append((prefix + bench, len(runs), max(runs), sum(runs)))
        for check, seconds in tool_times(folder).items():
            if seconds > 0:
                table.append((prefix + check, 1, seconds, seconds))
    return table


def table_of(root):
    """The rows of one configuration's build folder; a folder with none fails."""
    table = rows(Path(root))
    if not table:
        raise SystemExit(f"walltime: no runs under {root}")
    return table


def summary(table):
    """Summed core-minutes and the longest run of a table."""
    total = sum(row[3] for row in table)
    longest = max(row[2] for row in table)
    return f"{total / 60:.1f} core-minutes, longest run {longest:.0f} s"


def main(arguments):
    """Print each bench's and tool's runs with their longest and summed wall times, one core a
    run; with --sum, only the total over several configurations' build folders."""
    if arguments[:1] == ["--sum"]:
        roots = arguments[1:]
        if not roots:
            raise SystemExit("walltime: --sum needs build folders")
        table = [row for root in roots for row in table_of(root)]
        print(f"whole sign-off, {len(roots)} configurations: {summary(table)}")
        return
    root = arguments[0] if arguments else "build/signoff/giliso"
    table = table_of(root)
    for label, count, longest, seconds in table:
        print(f"{label}: {count} runs, longest {longest:.0f} s, {seconds / 60:.1f} core-minutes")
    print(f"all runs: {summary(table)}")


if __name__ == "__main__":
    main(sys.argv[1:])
