"""Wall time of every bench run that a sign-off run left."""
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from writing a run's deck, or a command bench's command line, to the last log
    it left."""
    starts = [path for path in (folder / "run.sp", folder / "command.log.cmd") if path.exists()]
    logs = [path for path in (folder / "run.log", folder / "post.log", folder / "command.log")
            if path.exists()]
    if not starts or not logs:
        return None
    return max(path.stat().st_mtime for path in logs) - starts[0].stat().st_mtime


def main(root):
    """Print each bench's runs with their longest and summed wall times."""
    benches = sorted(path for path in Path(root).iterdir() if path.is_dir())
    total = 0.0
    for bench in benches:
        times = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        times = [seconds for seconds in times if seconds is not None]
        if not times:
            continue
        total += sum(times)
        print(f"{bench.name}: {len(times)} runs, longest {max(times):.0f} s, "
              f"{sum(times) / 60:.1f} core-minutes")
    print(f"all benches: {total / 60:.1f} core-minutes")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/giliso/spec")
