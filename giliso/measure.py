"""Waveform measurements for the giliso benches: edges, delays, pulse widths, errors."""
import os
import sys
from pathlib import Path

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


def edge_delays(time, data_in, data_out, level_in, level_out):
    """Input edges, their senses, and the delay to the first output edge of the same sense.

    The delay is nan for an input edge with no such output edge before the next input edge.
    """
    t_in, d_in = crossings(time, data_in, level_in)
    t_out, d_out = crossings(time, data_out, level_out)
    lags = np.full(len(t_in), np.nan)
    for index, (edge, sense) in enumerate(zip(t_in, d_in)):
        end = t_in[index + 1] if index + 1 < len(t_in) else np.inf
        match = np.nonzero((t_out > edge) & (t_out < end) & (d_out == sense))[0]
        if len(match):
            lags[index] = t_out[match[0]] - edge
    return t_in, d_in, lags


def delays(time, data_in, data_out, level_in, level_out):
    """Pair each input edge with the first output edge of the same sense that follows it.

    Returns (tplh, tphl) as arrays of seconds. An input edge with no matching output edge
    before the next input edge raises, since the pattern was not carried.
    """
    t_in, d_in, lags = edge_delays(time, data_in, data_out, level_in, level_out)
    lost = t_in[np.isnan(lags)]
    if len(lost):
        raise MeasureError(f"no output edge follows the input edge at {lost[0] * 1e9:.2f} ns")
    return lags[d_in > 0], lags[d_in < 0]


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
    """Bits sampled wrongly at mid-bit after delay_s, plus extra output edges.

    The bit grid is anchored at the first input edge, so an idle of any length before the
    pattern keeps every sample clear of the edges. The grid runs back over the idle too.
    """
    t_in, _ = crossings(time, data_in, level_in)
    t_out, _ = crossings(time, data_out, level_out)
    if len(t_in) == 0:
        raise MeasureError("the input never crosses its mid-level, so there is no bit grid")
    first = t_in[0] + bit_s / 2
    earliest = int(np.ceil((time[0] - first) / bit_s))
    latest = int(np.floor((time[-1] - delay_s - first) / bit_s))
    samples_in = first + np.arange(earliest, latest + 1) * bit_s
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


def envelope(time, signal, window_s):
    """Running peak of |signal| over the window_s that ends at each sample."""
    magnitude = np.abs(signal)
    start = np.searchsorted(time, time - window_s)
    peak = np.empty_like(magnitude)
    for index in range(len(time)):
        peak[index] = magnitude[start[index]:index + 1].max()
    return peak


def toggles(time, data_out, level_out, t_from, t_to):
    """Output edges between two instants."""
    t_out, _ = crossings(time, data_out, level_out)
    return int(np.count_nonzero((t_out >= t_from) & (t_out <= t_to)))


SLEW_AFTER_S = 100e-9


def slew_window(time, slew):
    """Start and end of a ground slew: first departure from zero and first arrival at its end."""
    final = slew[-1]
    if abs(final) < 1.0:
        raise MeasureError("the slew source never moves")
    start = time[np.nonzero(np.abs(slew) > 1e-3 * abs(final))[0][0]]
    end = time[np.nonzero(np.abs(slew) >= 0.999 * abs(final))[0][0]]
    if time[-1] < end + SLEW_AFTER_S:
        raise MeasureError(f"the run ends {(end + SLEW_AFTER_S - time[-1]) * 1e9:.1f} ns before "
                           "the counting window after the slew does")
    return start, end


def ready_time(time, data_in, data_out, level_in, level_out, max_delay_s):
    """Instant of the first output edge from which the output follows every input edge.

    Following means: each input edge is matched by an output edge of the same sense within
    max_delay_s, and no other output edge occurs. Raises if the output never follows.
    """
    t_in, d_in = crossings(time, data_in, level_in)
    t_out, d_out = crossings(time, data_out, level_out)
    matched = []
    for edge, sense in zip(t_in, d_in):
        hit = np.nonzero((t_out > edge) & (t_out < edge + max_delay_s) & (d_out == sense))[0]
        matched.append(hit[0] if len(hit) else -1)
    for first in range(len(t_in)):
        tail = matched[first:]
        if min(tail) < 0 or len(tail) < 2:
            continue
        if len(t_out) - tail[0] == len(tail) and np.all(np.diff(tail) == 1):
            return float(t_out[tail[0]])
    raise MeasureError("the output never follows the input to the end of the run")


def followed_from(t_in, d_in, t_out, d_out, start_s, max_delay_s):
    """True if after start_s every input edge has its own output edge of the same sense within
    max_delay_s, in order, and no other output edge occurs."""
    later_in, later_out = t_in > start_s, t_out > start_s
    edges, senses = t_in[later_in], d_in[later_in]
    answers, answer_senses = t_out[later_out], d_out[later_out]
    if len(edges) != len(answers) or np.any(senses != answer_senses):
        return False
    lags = answers - edges
    return bool(np.all((lags > 0) & (lags < max_delay_s)))


def exit_time(time, data_in, data_out, level_in, level_out, max_delay_s, wake_s):
    """First output edge after wake_s from which the output follows the input to the end of the run.

    This is ready_time's instant, unless the output starts earlier by going to the level that the
    input already holds with no input edge before it, as it does when the low side wakes under data
    held high. An output that merely stays low under low data has not shown that it follows.
    Raises if the output never follows.
    """
    window = time >= wake_s
    time, data_in, data_out = time[window], data_in[window], data_out[window]
    t_in, d_in = crossings(time, data_in, level_in)
    t_out, d_out = crossings(time, data_out, level_out)

    # try every output edge as the start of following a held level
    found = []
    for start, sense in zip(t_out, d_out):
        holds = (np.interp(start, time, data_in) > level_in) == (sense > 0)
        if holds and followed_from(t_in, d_in, t_out, d_out, start, max_delay_s):
            found.append(float(start))
            break

    # try the first output edge that answers an input edge
    try:
        found.append(ready_time(time, data_in, data_out, level_in, level_out, max_delay_s))
    except MeasureError:
        pass
    if not found:
        raise MeasureError("the output never follows the input after the wake")
    return min(found)


def first_edge(time, signal, level, sense, after_s=-np.inf, name="signal"):
    """First crossing of level in one sense (+1 rising, -1 falling) after after_s."""
    t_edge, d_edge = crossings(time, signal, level)
    found = t_edge[(d_edge == sense) & (t_edge > after_s)]
    if len(found) == 0:
        word = "rises" if sense > 0 else "falls"
        raise MeasureError(f"the {name} never {word} through {level:.3g} after "
                           f"{after_s * 1e6:.3f} us")
    return float(found[0])


def carrier_at_edge(time, carrier, data_out, level_out, after_s, lag_s, window_s, sense):
    """Carrier envelope lag_s before the output's first edge of one sense after after_s, and
    that edge's time."""
    edge = first_edge(time, data_out, level_out, sense, after_s, "output")
    peak = envelope(time, carrier, window_s)
    return float(np.interp(edge - lag_s, time, peak)), edge


def carrier_at_rise(time, carrier, data_out, level_out, after_s, lag_s, window_s):
    """Carrier envelope lag_s before the output's first rise after after_s, and that rise's time.

    Rises before after_s (the carrier's start) are false detections, counted elsewhere, and
    would otherwise read as a detected carrier of almost nothing.
    """
    return carrier_at_edge(time, carrier, data_out, level_out, after_s, lag_s, window_s, 1)


def carrier_at_fall(time, carrier, data_out, level_out, after_s, lag_s, window_s):
    """Carrier envelope lag_s before the output's first fall after after_s (the detecting
    rise), and that fall's time."""
    return carrier_at_edge(time, carrier, data_out, level_out, after_s, lag_s, window_s, -1)


def false_detects(time, data_out, level_out, carrier_on_s, carrier_off_s, release_s):
    """Rises before the carrier starts, plus one each for an output high at the start and
    release_s after the carrier stops."""
    t_out, d_out = crossings(time, data_out, level_out)
    early = int(np.count_nonzero((d_out > 0) & (t_out < carrier_on_s)))
    stuck = int(np.interp(carrier_off_s + release_s, time, data_out) > level_out)
    return early + stuck + int(data_out[0] > level_out)


def mean_power(time, supplies):
    """Mean of the summed supply powers (volts, drawn amps pairs), by the trapezoid rule."""
    total = np.zeros_like(time)
    for volts, amps in supplies:
        total += volts * amps
    return float(np.trapezoid(total, time) / (time[-1] - time[0]))


def run_file(bench):
    """The waveform file of a bench's run, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / f"{bench}.txt"


def supply(name):
    """A supply voltage of the run's corner, from the environment."""
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{name} missing or not a number") from error


LINK_COLUMNS = ["in", "out", "carrier", "env", "ref"]
BIT_S = 100e-9


def link_figures(path, vdd_ls, vdd_hs):
    """Errors, the carrier, then delays and pulse-width distortion of a pattern run."""
    waves = load(path, LINK_COLUMNS)
    yield "errors", pattern_errors(waves, vdd_ls, vdd_hs)

    t_in, d_in = crossings(waves["time"], waves["in"], vdd_ls / 2)
    if not np.any(d_in > 0):
        raise MeasureError("the input never rises, so no burst is sent")
    first_rise = t_in[d_in > 0][0]
    burst = clip(waves["time"], waves["carrier"], first_rise + 20e-9, first_rise + 60e-9)
    yield "carrier_ghz", carrier_frequency(*burst) / 1e9
    yield "carrier_mv", float(np.abs(burst[1]).max()) * 1e3

    yield from timing_figures(waves, vdd_ls, vdd_hs)


def pattern_errors(waves, vdd_ls, vdd_hs):
    """Bit errors of in against out, sampled after the worst delay of the edges carried."""
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    _, _, lags = edge_delays(time, waves["in"], waves["out"], level_in, level_out)
    worst = float(np.nanmax(lags)) if np.any(np.isfinite(lags)) else 0.0
    return bit_errors(time, waves["in"], waves["out"], level_in, level_out, BIT_S, worst)


def timing_figures(waves, vdd_ls, vdd_hs):
    """Worst delays and pulse-width distortion of in against out; a lost edge raises."""
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    tplh, tphl = delays(time, waves["in"], waves["out"], level_in, level_out)
    yield "delay_ns", max(tplh.max(initial=0), tphl.max(initial=0)) * 1e9
    yield "tplh_ns", tplh.max(initial=0) * 1e9
    yield "tphl_ns", tphl.max(initial=0) * 1e9
    yield "pwd_ns", pwd(time, waves["in"], waves["out"], level_in, level_out) * 1e9


def clip(time, signal, t_from, t_to):
    """The part of a waveform between two instants."""
    window = (time >= t_from) & (time <= t_to)
    return time[window], signal[window]


def cmti_figures(path, vdd_ls, vdd_hs):
    """Output edges from the start of the slew until 100 ns after its end."""
    waves = load(path, ["in", "out", "slew"])
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    start, end = slew_window(time, waves["slew"])
    data_high = np.interp(start, time, waves["in"]) > level_in
    out_high = np.interp(start, time, waves["out"]) > level_out
    if data_high != out_high:
        raise MeasureError("the output does not carry the held data before the slew")
    yield "toggles", toggles(time, waves["out"], level_out, start, end + SLEW_AFTER_S)


def excursions(time, signal, level, held_high, t_from, t_to):
    """Widths of every excursion of signal to the side opposite its held state within a window.

    An excursion still open at either end of the window counts from or up to that end, so a
    signal stuck on the wrong side is never shorter than it looks.
    """
    inside = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two samples")
    t, v = time[inside], signal[inside]
    wrong_sense = -1 if held_high else 1
    times, senses = crossings(t, v, level)
    starts = list(times[senses == wrong_sense])
    ends = list(times[senses != wrong_sense])
    if (v[0] > level) != held_high:
        starts.insert(0, t[0])
    if (v[-1] > level) != held_high:
        ends.append(t[-1])
    return np.array(ends) - np.array(starts)


def cmti_pulse_figures(path, vdd_ls, vdd_hs):
    """The longest false pulse at the filter's input during a slew, and the output's edges."""
    waves = load(path, ["in", "out", "slew", "filter_in"])
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    start, end = slew_window(time, waves["slew"])
    data_high = bool(np.interp(start, time, waves["in"]) > level_in)
    widths = excursions(time, waves["filter_in"], level_out, data_high, start, end + SLEW_AFTER_S)
    yield "pulses", len(widths)
    yield "longest_ns", float(widths.max()) * 1e9 if len(widths) else 0.0
    yield "toggles", toggles(time, waves["out"], level_out, start, end + SLEW_AFTER_S)


POWERUP_BIAS_S = 2e-6


def powerup_figures(path, vdd_ls, vdd_hs):
    """Both bias currents 1 us after the ramps, the ready instant and the early highs."""
    waves = load(path, ["in", "out", "bias_ls", "bias_hs"])
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    yield "bias_ls_ua", float(np.interp(POWERUP_BIAS_S, time, waves["bias_ls"])) * 1e6
    yield "bias_hs_ua", float(np.interp(POWERUP_BIAS_S, time, waves["bias_hs"])) * 1e6

    ready = ready_time(time, waves["in"], waves["out"], level_in, level_out, 25e-9)
    yield "ready_us", ready * 1e6
    yield "early_highs", early_highs(time, waves["out"], level_out, ready)


def powerup_held_figures(path, vdd_ls, vdd_hs):
    """Every output rise, plus one for an output high at the start, with the data held low.

    A run whose data is not held low, or whose high-side bias never starts, proves nothing
    and fails.
    """
    waves = load(path, ["in", "out", "bias_hs"])
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    if np.any(waves["in"] > level_in):
        raise MeasureError("the data pin rises, so the data is not held low")
    if waves["bias_hs"][-1] < 1e-6:
        raise MeasureError("the high-side bias is under 1 uA at the end, so the side never woke")
    yield "early_highs", early_highs(time, waves["out"], level_out, np.inf)


STANDBY_READ_FROM_S = 0.1e-6
STANDBY_READ_GAP_S = 10e-9

# Count early highs from 20 ns on. The run starts from an operating point, and at ss_hot that
# leaves the receiver's Schmitt comparator undecided, so the output starts high and falls within
# 4 ns with no carrier at all.
STANDBY_SETTLE_S = 20e-9


def standby_figures(path, vdd_ls, vdd_hs):
    """Low-side current asleep, the time from en rising until the output follows, the output
    rises before that, and the time from en falling with the data high to the output low."""
    waves = load(path, ["in", "en", "out", "i_ls"])
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    if waves["en"][0] > level_in:
        raise MeasureError("en is high at the start, so the low side never slept")
    wake = first_edge(time, waves["en"], level_in, 1, name="en")
    if wake < STANDBY_READ_FROM_S + 2 * STANDBY_READ_GAP_S:
        raise MeasureError(f"en rises at {wake * 1e6:.3f} us, before the current is settled")
    asleep = (time >= STANDBY_READ_FROM_S) & (time <= wake - STANDBY_READ_GAP_S)
    current = np.trapezoid(waves["i_ls"][asleep], time[asleep]) / np.ptp(time[asleep])
    yield "standby_ua", float(current) * 1e6

    sleep = first_edge(time, waves["en"], level_in, -1, wake, "en")
    awake = time < sleep
    follow = exit_time(time[awake], waves["in"][awake], waves["out"][awake], level_in, level_out,
                       25e-9, wake)
    yield "exit_us", (follow - wake) * 1e6
    settled = time >= STANDBY_SETTLE_S
    yield "early_highs", early_highs(time[settled], waves["out"][settled], level_out, follow)

    if np.interp(sleep, time, waves["in"]) < level_in:
        raise MeasureError("the data is low when en falls, so the output has nothing to drop")
    if np.interp(sleep, time, waves["out"]) < level_out:
        raise MeasureError("the output is already low when en falls")
    low = first_edge(time, waves["out"], level_out, -1, sleep, "output")
    if toggles(time, waves["out"], level_out, low + 1e-12, time[-1]):
        raise MeasureError("the output rises again after en falls")
    yield "entry_ns", (low - sleep) * 1e9


SENS_IDLE_S = 10e-9
SENS_ON_S = 30e-9
SENS_LAG_S = 5e-9
SENS_WINDOW_S = 1 / 2.8e9
SENS_COLUMNS = ["carrier", "out", "env", "ref", "drive"]

# Read sens and core a chain's lag before each output edge, the longest lag for the rise and the
# shortest for the fall, so that neither trip reads better than it is. From the trip to out the
# receiver takes 2.9 (ff_cold) to 5.3 ns (ss_cold) on the rise and 1.8 to 3.7 ns on the fall
# (cmp_block's attack and release, schematic, plus the detector's), and the ramp moves the carrier
# by 0.13 to 0.2 mV/ns, so a reading errs by at most 0.5 mV and only upward on the rise, downward
# on the fall.
SENS_RISE_LAG_S = 5.5e-9
SENS_FALL_LAG_S = 1.5e-9


def carrier_stop(time, drive, after_s):
    """Instant the drive level falls back to zero after after_s, or the run's end if it never
    does."""
    t_edge, d_edge = crossings(time, drive, 1e-3)
    found = t_edge[(d_edge < 0) & (t_edge > after_s)]
    return float(found[0]) if len(found) else float(time[-1])


def sens_figures(path, vdd_ls, vdd_hs):
    """env - ref at zero carrier, false detections and both trips of one sample.

    The release is read at the first fall after the detecting rise, so a sample whose output
    never falls prints every other figure first and then fails.
    """
    waves = load(path, SENS_COLUMNS)
    time, level_out = waves["time"], vdd_hs / 2
    idle = (time > SENS_IDLE_S) & (time < SENS_ON_S)
    if not np.any(idle):
        raise MeasureError("the run has no idle before the carrier")
    yield "env_ref_mv", float(np.mean(waves["env"][idle] - waves["ref"][idle])) * 1e3
    stop = carrier_stop(time, waves["drive"], SENS_ON_S)
    yield "false_detects", false_detects(time, waves["out"], level_out, SENS_ON_S, stop, 50e-9)
    yield "peak_mv", float(envelope(time, waves["carrier"], SENS_WINDOW_S).max()) * 1e3

    rise_mv, rise = carrier_at_rise(time, waves["carrier"], waves["out"], level_out, SENS_ON_S,
                                    SENS_RISE_LAG_S, SENS_WINDOW_S)
    yield "carrier_mv", rise_mv * 1e3
    fall_mv, _ = carrier_at_fall(time, waves["carrier"], waves["out"], level_out, rise,
                                 SENS_FALL_LAG_S, SENS_WINDOW_S)
    yield "release_mv", fall_mv * 1e3


def core_figures(path, vdd_ls, vdd_hs, window_s=SENS_WINDOW_S):
    """Carrier at sp/sn at the core's first output rise; the core runs from the low side's vdd."""
    waves = load(path, ["carrier", "out"])
    rise_mv, _ = carrier_at_rise(waves["time"], waves["carrier"], waves["out"], vdd_ls / 2,
                                 SENS_ON_S, SENS_RISE_LAG_S, window_s)
    yield "carrier_mv", rise_mv * 1e3


def power_figures(path, vdd_ls, vdd_hs):
    """Both sides' mean supply power, printed only if the pattern crossed and both biases run."""
    waves = load(path, ["in", "out", "i_ls", "i_hs", "bias_ls", "bias_hs"])
    time, level_in = waves["time"], vdd_ls / 2
    if pattern_errors(waves, vdd_ls, vdd_hs):
        raise MeasureError("the pattern did not cross, so the power is not that of a working link")
    for side in ("bias_ls", "bias_hs"):
        if waves[side].min() < 1e-6:
            raise MeasureError(f"{side} under 1 uA, so a bias is stuck in its zero state")
    t_in, d_in = crossings(time, waves["in"], level_in)
    rises = t_in[d_in > 0]
    start, stop = rises[0], rises[-1]
    window = (time >= start) & (time <= stop)
    supplies = [(vdd_ls, waves["i_ls"][window]), (vdd_hs, waves["i_hs"][window])]
    yield "total_mw", mean_power(time[window], supplies) * 1e3


PWM_PERIOD_S = 1e-6


def duty_figures(path, vdd_ls, vdd_hs):
    """Output duty of each PWM pulse, and the worst |output duty - input duty| in points."""
    waves = load(path, ["in", "out"])
    time, level_in, level_out = waves["time"], vdd_ls / 2, vdd_hs / 2
    w_in, s_in = pulse_widths(time, waves["in"], level_in)
    w_out, s_out = pulse_widths(time, waves["out"], level_out)
    high_in, high_out = w_in[s_in > 0], w_out[s_out > 0]
    if len(high_in) == 0 or len(high_in) != len(high_out):
        raise MeasureError(f"{len(high_in)} input pulses against {len(high_out)} output pulses")
    for index, width in enumerate(high_out):
        yield f"out_duty_{index + 1}_pct", width / PWM_PERIOD_S * 100
    yield "in_duty_pct", float(np.mean(high_in)) / PWM_PERIOD_S * 100
    yield "duty_err_pts", float(np.max(np.abs(high_out - high_in))) / PWM_PERIOD_S * 100


UVLO_HOLD_S = 2e-6


def ok_edges(time, supply, ok, level):
    """Edges of ok through level, as (time, supply there, +1 rising or -1 falling)."""
    t_edge, d_edge = crossings(time, ok, level)
    return [(float(t), float(np.interp(t, time, supply)), int(d)) for t, d in zip(t_edge, d_edge)]


def extra_edges(edges, rises, falls):
    """Edges beyond the given numbers of rises and falls; a missing edge raises."""
    found_rises = sum(1 for edge in edges if edge[2] > 0)
    found_falls = len(edges) - found_rises
    if found_rises < rises or found_falls < falls:
        raise MeasureError(f"ok makes {found_rises} rises and {found_falls} falls, "
                           f"fewer than {rises} and {falls}")
    return found_rises - rises + found_falls - falls


def uvlo_ramp(waves):
    """Both thresholds, the hysteresis and the extra edges of the slow ramp, and the supply
    current with ok high at the full supply."""
    time, supply, ok = waves["time"], waves["supply"], waves["ok"]
    full = float(supply.max())
    edges = ok_edges(time, supply, ok, full / 2)
    if ok[0] > full / 2:
        raise MeasureError("ok is high before the supply has risen")
    extra = extra_edges(edges, 1, 1)
    von = next(edge[1] for edge in edges if edge[2] > 0)
    voff = next(edge[1] for edge in reversed(edges) if edge[2] < 0)
    hold = supply > full - 1e-3
    if np.count_nonzero(hold) < 2 or time[hold][-1] - time[hold][0] < UVLO_HOLD_S / 2:
        raise MeasureError("the ramp does not hold the full supply")
    if np.any(ok[hold] < full / 2):
        raise MeasureError("ok is not high throughout the hold at the full supply")
    return von, voff, extra, float(np.mean(waves["drawn"][hold]))


def uvlo_creep(waves, sense):
    """Extra ok edges while the supply creeps through one threshold with ripple on it.

    The creep starts in the state the monitor holds on its own side of the window, so
    exactly one edge of the given sense is expected.
    """
    time, supply, ok = waves["time"], waves["supply"], waves["ok"]
    level = float(np.median(supply)) / 2
    if (ok[0] > level) == (sense > 0):
        raise MeasureError("ok starts the creep already past its edge")
    edges = ok_edges(time, supply, ok, level)
    return extra_edges(edges, int(sense > 0), int(sense < 0))


def uvlo_files(path):
    """The slow ramp, the two creeps and the standby hold of one uvlo run."""
    folder, stem = Path(path).parent, Path(path).stem
    return (path, folder / f"{stem}_rise.txt", folder / f"{stem}_fall.txt",
            folder / f"{stem}_standby.txt")


def uvlo_figures(path, vdd_ls, vdd_hs):
    """Thresholds, hysteresis and supply current on the slow ramp, ok edges beyond one rise
    and one fall over the ramp and both creeps, and the low side's standby current."""
    ramp, rise, fall, standby = uvlo_files(path)
    von, voff, extra, drawn = uvlo_ramp(load(ramp, ["supply", "ok", "drawn"]))
    yield "von_v", von
    yield "voff_v", voff
    yield "hyst_mv", (von - voff) * 1e3
    yield "supply_ua", drawn * 1e6
    extra += uvlo_creep(load(rise, ["supply", "ok"]), 1)
    extra += uvlo_creep(load(fall, ["supply", "ok"]), -1)
    yield "chatter", extra
    held = load(standby, ["supply", "drawn"])
    settled = held["time"] > 0.8 * held["time"][-1]
    yield "standby_na", float(np.mean(held["drawn"][settled])) * 1e9


BENCHES = {
    "link": link_figures,
    "cmti": cmti_figures,
    "cmti_pulse": cmti_pulse_figures,
    "powerup": powerup_figures,
    "powerup_held": powerup_held_figures,
    "standby": standby_figures,
    "sens": sens_figures,
    "core": core_figures,
    "power": power_figures,
    "duty": duty_figures,
    "uvlo": uvlo_figures,
}


def print_figures(bench, figures):
    """Print the figures of one run of a bench as name = number, each as soon as it is known."""
    path = run_file(bench)
    print(f"reading {path}", file=sys.stderr)
    for name, value in figures(path, supply("SIGNOFF_VDD"), supply("SIGNOFF_VDD_HS")):
        print(f"{name} = {value:.6g}", flush=True)


def main(argv):
    """Print the figures of one bench's run as name = number, each as soon as it is known."""
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m giliso.measure {{{','.join(BENCHES)}}}")
    print_figures(argv[0], BENCHES[argv[0]])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
