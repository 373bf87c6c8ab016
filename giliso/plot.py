"""Plot of one link run: data in, carrier at the receiver input, env and ref, and out."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from giliso import measure


def main(run_file, png, t_from_us=0.15, t_to_us=1.0):
    """Draw the four traces of a link run between two instants into a PNG."""
    waves = measure.load(run_file, measure.LINK_COLUMNS)
    time = waves["time"] * 1e6
    window = (time >= t_from_us) & (time <= t_to_us)
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 6.5))
    traces = [
        ("in (V)", [("in", None)]),
        ("sp - sn (V)", [("carrier", None)]),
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
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"link run {Path(run_file).parent.name}")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m giliso.plot RUN_FILE PNG")
    main(sys.argv[1], sys.argv[2])
