"""Write the measurement test inputs in this folder (generated files, committed with this script)."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def square(time, edges, vdd):
    """A 0/vdd square wave toggling at the given times, starting low, with 1 ns ramps."""
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        step = np.clip((time - edge) / 1e-9 + 0.5, 0, 1) * vdd
        level = level + step if index % 2 == 0 else level - step
    return level


def write(name, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(HERE / name, np.column_stack(columns), fmt="%.6e")
    print(f"wrote {name}")


def main():
    time = np.arange(0, 700e-9, 0.25e-9)
    edges_in = np.array([100e-9, 200e-9, 400e-9, 500e-9])
    data_in = square(time, edges_in, 1.8)
    carrier = np.zeros_like(time)

    # rising edges 7 ns late, falling 4 ns late
    late = edges_in + np.array([7e-9, 4e-9, 7e-9, 4e-9])
    write("known_delay.txt", time, data_in, square(time, late, 1.8), carrier)

    # output inverted: every edge has the wrong sense
    write("swapped_edges.txt", time, data_in, 1.8 - square(time, late, 1.8), carrier)

    # a false output pulse during power-up, while the input is high
    write("early_high.txt", time, data_in, square(time, [150e-9, 160e-9, 407e-9, 504e-9], 1.8), carrier)

    # 2.8 GHz carrier, 20 ns
    fine = np.arange(0, 20e-9, 5e-12)
    write("carrier.txt", fine, np.zeros_like(fine), np.zeros_like(fine),
          0.3 * np.sin(2 * np.pi * 2.8e9 * fine + 0.4))

    (HERE / "garbled.txt").write_text("1.0e-9 0.0 1.0e-9\nnot a number here\n")


if __name__ == "__main__":
    main()
