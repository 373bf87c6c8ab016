"""Waveform measurements for the giliso benches: edges, delays, pulse widths, errors."""
import sys

import numpy as np


class MeasureError(RuntimeError):
    pass


def load(path, columns):
    """Read an ngspice wrdata file and return {name: array}, with the time of the first pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns and two rows at least, "
                           f"got shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time not increasing")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, signal, level):
    """Interpolated times where signal crosses level, with +1 for rising and -1 for falling."""
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = signal[change], signal[change + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(above[change + 1], 1, -1)
    return times, directions


def delays(time, data_in, data_out, level_in, level_out):
    """Pair each input edge with the first output edge of the same sense that follows it.

    Returns (tplh, tphl) as arrays of seconds. An input edge with no matching output edge
    before the next input edge raises, since the pattern was not carried.
    """
    t_in, d_in = crossings(time, data_in, level_in)
    t_out, d_out = crossings(time, data_out, level_out)
    tplh, tphl = [], []
    for index, (edge, sense) in enumerate(zip(t_in, d_in)):
        end = t_in[index + 1] if index + 1 < len(t_in) else np.inf
        match = np.nonzero((t_out > edge) & (t_out < end) & (d_out == sense))[0]
        if len(match) == 0:
            raise MeasureError(f"no output edge follows the input edge at {edge * 1e9:.2f} ns")
        (tplh if sense > 0 else tphl).append(t_out[match[0]] - edge)
    return np.array(tplh), np.array(tphl)


def pulse_widths(time, signal, level):
    """Widths of every complete high and low pulse, in order, with their levels (+1 high)."""
    t_edge, d_edge = crossings(time, signal, level)
    return np.diff(t_edge), d_edge[:-1]


def pwd(time, data_in, data_out, level_in, level_out):
    """Largest |output pulse width - input pulse width| over matched pulses."""
    w_in, s_in = pulse_widths(time, data_in, level_in)
    w_out, s_out = pulse_widths(time, data_out, level_out)
    if len(w_in) != len(w_out) or np.any(s_in != s_out):
        raise MeasureError(f"{len(w_in)} input pulses against {len(w_out)} output pulses")
    return float(np.max(np.abs(w_out - w_in))) if len(w_in) else 0.0


def bit_errors(time, data_in, data_out, level_in, level_out, bit_s, delay_s):
    """Bits sampled wrongly at mid-bit after delay_s, plus extra output edges."""
    t_in, _ = crossings(time, data_in, level_in)
    t_out, _ = crossings(time, data_out, level_out)
    samples_in = np.arange(time[0] + bit_s / 2, time[-1] - delay_s, bit_s)
    wrong = np.interp(samples_in, time, data_in) > level_in
    wrong ^= np.interp(samples_in + delay_s, time, data_out) > level_out
    return int(np.count_nonzero(wrong)) + max(0, len(t_out) - len(t_in))


def early_highs(time, data_out, level_out, ready_s):
    """Output rises before ready_s, whatever the input does, plus one for an output already high."""
    t_out, d_out = crossings(time, data_out, level_out)
    rises = int(np.count_nonzero((d_out > 0) & (t_out < ready_s)))
    return rises + int(data_out[0] > level_out)


def carrier_frequency(time, signal):
    """Mean frequency from the rising zero crossings of a differential carrier."""
    t_rise, d_rise = crossings(time, signal, 0.0)
    t_rise = t_rise[d_rise > 0]
    if len(t_rise) < 3:
        raise MeasureError("fewer than three carrier cycles")
    return (len(t_rise) - 1) / (t_rise[-1] - t_rise[0])


def main(argv):
    """Print the link figures of a wrdata file holding in, out and the carrier at the RX input."""
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m giliso.measure link FILE VDD_LS VDD_HS")
    _, path, vdd_ls, vdd_hs = argv
    waves = load(path, ["in", "out", "carrier"])
    level_in, level_out = float(vdd_ls) / 2, float(vdd_hs) / 2
    print(f"reading {path}", file=sys.stderr)
    tplh, tphl = delays(waves["time"], waves["in"], waves["out"], level_in, level_out)
    worst = max(tplh.max(initial=0), tphl.max(initial=0))
    print(f"errors = {bit_errors(waves['time'], waves['in'], waves['out'], level_in, level_out, 100e-9, worst)}")
    print(f"delay_ns = {worst * 1e9:.3f}")
    print(f"pwd_ns = {pwd(waves['time'], waves['in'], waves['out'], level_in, level_out) * 1e9:.3f}")
    print(f"carrier_ghz = {carrier_frequency(waves['time'], waves['carrier']) / 1e9:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
