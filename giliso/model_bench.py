"""Model bench: the channel model at one corner, from block runs, against the chain."""
import os
import sys
from pathlib import Path

import numpy as np

from giliso import model, noise, spice
from giliso.measure import (MeasureError, SENS_LAG_S, carrier_frequency, crossings, delays,
                            first_edge, load)
from giliso.stimulus import (EDGE_S, KEY_LAG_S, RANDOM_SEED, data_pwl, edges, prbs4,
                             seed_sources, seeds)

# oscillator run: two 40 ns bursts from the kick alone
OSC_RISES_S = (20e-9, 110e-9)
OSC_WIDTH_S = 40e-9
KICK_LANDED_S = 0.15e-9
MODE_FRACTION = 0.1
GROWTH_FRACTION = 0.25

# receiver run: idle, one burst, then a slow ramp up and down
RX_IDLE_S = (30e-9, 50e-9)
RX_BURST_S = 50e-9
RX_HOLD_S = (90e-9, 110e-9)
RX_RAMP_S = (170e-9, 320e-9, 470e-9)
RX_RAMP_TOP_V = 40e-3
RX_START_FRACTION = 1e-4

# chain run: a 100 ns and a 50 ns burst, the second with four fifths of the kick taken away
# so that its growth from a small seed is compared too
CHAIN_RISES_S = (30e-9, 230e-9)
CHAIN_WIDTHS_S = (100e-9, 50e-9)
CHAIN_CANCEL = 0.8

# fixed draws of the model's own runs and of its duty streams
RUN_SEED = 2029
DUTY_SEED = 2030
DUTY_BURSTS = 20000
BIT_S = 100e-9


def pulse_times(rises, widths):
    """Data edge times and senses of a few pulses."""
    times, senses = [], []
    for rise, width in zip(rises, widths):
        times += [rise, rise + width]
        senses += [1, -1]
    return np.array(times), np.array(senses)


def osc_stimulus():
    """Data of the oscillator run. No burst has a kT/C seed, so the kick alone starts each."""
    times, senses = pulse_times(OSC_RISES_S, [OSC_WIDTH_S] * 2)
    return f"Vdata drive 0 pwl({data_pwl(times, senses)})\n"


def chain_stimulus(generator, counter):
    """Data and seeds of the chain run, and each burst's two kicks on each tank.

    `counter` is a pair of primary charges added to the second burst's kT/C draw.
    """
    times, senses = pulse_times(CHAIN_RISES_S, CHAIN_WIDTHS_S)
    kicks, primary, secondary = seeds(np.array(CHAIN_RISES_S), generator)
    primary[2:4] += counter
    lines = [f"Vdata drive 0 pwl({data_pwl(times, senses)})"]
    lines += seed_sources(kicks, primary, secondary)
    bursts = [(primary[2 * index:2 * index + 2], secondary[2 * index:2 * index + 2])
              for index in range(len(CHAIN_RISES_S))]
    return "\n".join(lines) + "\n", bursts


def rx_shape(amplitude, tau_g, tau_d):
    """PWL points of the envelope at sp-sn: a burst that grows and decays as the carrier
    does, then the slow ramp for the static trips."""
    step = 20e-12
    grow = RX_BURST_S + np.arange(0, tau_g * np.log(1 / RX_START_FRACTION), step)
    points = [(0.0, 0.0), (RX_BURST_S - step, 0.0)]
    points += [(t, amplitude * RX_START_FRACTION * np.exp((t - RX_BURST_S) / tau_g))
               for t in grow]
    points.append((grow[-1] + step, amplitude))
    decay = RX_HOLD_S[1] + np.arange(0, tau_d * np.log(1e5), step)
    points += [(t, amplitude * np.exp(-(t - RX_HOLD_S[1]) / tau_d)) for t in decay]
    points.append((decay[-1] + step, 0.0))
    points += [(RX_RAMP_S[0], 0.0), (RX_RAMP_S[1], RX_RAMP_TOP_V), (RX_RAMP_S[2], 0.0)]
    return " ".join(f"{t * 1e12:.1f}p {v:.6e}" for t, v in points)


def pattern_bursts():
    """Each burst's kT/C kicks on each tank in the link bench's pattern."""
    times, senses = edges(prbs4())
    _, primary, secondary = seeds(times[senses > 0], np.random.default_rng(RANDOM_SEED))
    return [(primary[index:index + 2], secondary[index:index + 2])
            for index in range(0, len(primary), 2)]


def osc_parameters(path, vdd):
    """Key delays, growth, amplitude, decay and the kick of the transmitter into the pair."""
    waves = load(path, ["in", "key", "primary", "secondary"])
    time = waves["time"]
    t_in, d_in = crossings(time, waves["in"], vdd / 2)
    t_key, d_key = crossings(time, waves["key"], vdd / 2)
    if len(t_in) != 4 or len(t_key) != 4 or np.any(d_in != d_key):
        raise MeasureError(f"expected 4 data and key edges, got {len(t_in)} and {len(t_key)}")
    lags = t_key - t_in
    found = {"key_rise": float(np.mean(lags[d_in > 0])), "key_fall": float(np.mean(lags[d_in < 0])),
             "in_edges": t_in, "key_edges": t_key}

    steady = (time > t_in[1] - 15e-9) & (time < t_in[1] - 2e-9)
    peaks_t, peaks = model.peak_envelope(time, waves["secondary"])
    _, primary_peaks = model.peak_envelope(time[steady], waves["primary"][steady])
    in_window = (peaks_t > t_in[1] - 15e-9) & (peaks_t < t_in[1] - 2e-9)
    amplitude = float(np.median(peaks[in_window]))
    sign = np.sign(np.mean(waves["primary"][steady] * waves["secondary"][steady]))
    found.update(amplitude=amplitude, ratio=float(sign * amplitude / np.median(primary_peaks)),
                 carrier_hz=carrier_frequency(time[steady], waves["secondary"][steady]),
                 peaks=(peaks_t, peaks))

    # growth, then the kick as the seed it stands for at the benches' seed instant, once it has
    # landed and while the mode is small
    # Both bursts must give one kick, since each starts from the state the last one left.
    landed = t_key[0] + KICK_LANDED_S
    found["tau_g"] = model.fit_growth(peaks_t, peaks, 0, GROWTH_FRACTION * amplitude, landed,
                                      t_in[1])
    kicks = []
    for index, rise in enumerate(OSC_RISES_S):
        reference = rise + EDGE_S / 2 + KEY_LAG_S
        begin = max(reference, t_key[2 * index] + KICK_LANDED_S)
        end = model.level_time(peaks_t, peaks, MODE_FRACTION * amplitude, 1, begin,
                               t_in[2 * index + 1])
        kicks.append(model.mode_phasor(time, waves["primary"], waves["secondary"], found["ratio"],
                                       found["carrier_hz"], found["tau_g"], reference,
                                       (begin, end)))
    change = kicks[1] / kicks[0]
    if abs(abs(change) - 1) > 0.05 or abs(np.angle(change)) > 0.1:
        raise MeasureError(f"the kick reads {abs(kicks[0]) * 1e3:.3g} and "
                           f"{abs(kicks[1]) * 1e3:.3g} mV on the two bursts")
    found["kick"] = kicks[0]
    found["tau_d"] = model.fit_decay(peaks_t, peaks, amplitude / 2, amplitude / 50, t_key[1])
    return found


def osc_times(osc, trip_rise, trip_fall):
    """Start and stop of the model, read at the receiver's own trips on the first burst."""
    peaks_t, peaks = osc["peaks"]
    t_in, t_key = osc["in_edges"], osc["key_edges"]
    crossing = model.level_time(peaks_t, peaks, trip_rise, 1, t_in[0], t_in[1])
    start = crossing - t_key[0] - osc["tau_g"] * np.log(trip_rise / abs(osc["kick"]))
    release = model.level_time(peaks_t, peaks, trip_fall, -1, t_key[1], t_in[2])
    stop = release - t_key[1] - osc["tau_d"] * np.log(osc["amplitude"] / trip_fall)
    return float(start), float(stop)


def rx_parameters(path, vdd_hs):
    """Static trips and the receiver's lags from sp-sn to out on a set envelope."""
    waves = load(path, ["secondary", "amplified", "env", "ref", "out"])
    time, level = waves["time"], vdd_hs / 2
    spread = waves["env"] - waves["ref"]
    sp_t, sp = model.peak_envelope(time, waves["secondary"])
    ap_t, ap = model.peak_envelope(time, waves["amplified"])
    idle = (time > RX_IDLE_S[0]) & (time < RX_IDLE_S[1])
    hold = (time > RX_HOLD_S[0]) & (time < RX_HOLD_S[1])
    found = {"spread_idle": float(np.mean(spread[idle])), "spread_on": float(np.mean(spread[hold])),
             "amplitude_ap": float(np.median(ap[(ap_t > RX_HOLD_S[0]) & (ap_t < RX_HOLD_S[1])]))}

    # static trips on the slow ramp, read a detector lag before each output edge
    ramp_rise = first_edge(time, waves["out"], level, 1, RX_RAMP_S[0])
    ramp_fall = first_edge(time, waves["out"], level, -1, ramp_rise)
    for name, edge in (("rise", ramp_rise), ("fall", ramp_fall)):
        found[f"trip_{name}"] = float(np.interp(edge - SENS_LAG_S, sp_t, sp))
        found[f"trip_{name}_ap"] = float(np.interp(edge - SENS_LAG_S, ap_t, ap))
        found[f"spread_{name}"] = float(np.interp(edge - SENS_LAG_S, time, spread))

    # lags of the burst, block by block
    rise = [model.level_time(sp_t, sp, found["trip_rise"], 1, RX_BURST_S, RX_HOLD_S[1]),
            model.level_time(ap_t, ap, found["trip_rise_ap"], 1, RX_BURST_S, RX_HOLD_S[1]),
            first_edge(time, spread, found["spread_rise"], 1, RX_BURST_S),
            first_edge(time, waves["out"], level, 1, RX_BURST_S)]
    fall = [model.level_time(sp_t, sp, found["trip_fall"], -1, RX_HOLD_S[1], RX_RAMP_S[0]),
            model.level_time(ap_t, ap, found["trip_fall_ap"], -1, RX_HOLD_S[1], RX_RAMP_S[0]),
            first_edge(time, spread, found["spread_fall"], -1, RX_HOLD_S[1]),
            first_edge(time, waves["out"], level, -1, RX_HOLD_S[1])]
    for name, edges in (("rise", rise), ("fall", fall)):
        steps = np.diff(edges)
        found[f"pre_{name}"], found[f"det_{name}"], found[f"cmp_{name}"] = map(float, steps)
    return found


def chain_delays(path, vdd, vdd_hs):
    """Each burst's rise and fall delay through the transistor chain."""
    waves = load(path, ["in", "out", "secondary"])
    tplh, tphl = delays(waves["time"], waves["in"], waves["out"], vdd / 2, vdd_hs / 2)
    if len(tplh) != len(CHAIN_RISES_S) or len(tphl) != len(CHAIN_RISES_S):
        raise MeasureError(f"the chain carried {len(tplh)} rises and {len(tphl)} falls")
    return tplh, tphl


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Run:
    """One corner's run folder, header and cells, and the simulations made in it."""

    def __init__(self):
        self.root = Path.cwd()
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        self.corner = os.environ.get("SIGNOFF_CORNER", "corner")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vdd_hs = float(os.environ["SIGNOFF_VDD_HS"])
        self.temperature_c = float(os.environ["SIGNOFF_TEMP"])
        self.generator = np.random.default_rng(RUN_SEED)

    def simulate(self, name, stimulus, tokens=None):
        """Run benches/NAME.sp with its stimulus written beside it; return its waveform file."""
        (self.folder / f"{name}_stimulus.inc").write_text(stimulus)
        body = (self.root / f"benches/{name}.sp").read_text()
        for token, value in (tokens or {}).items():
            body = body.replace(token, value)
        deck = spice.compose(f"{name} run", self.header, self.netlist, body, self.root)
        spice.run(self.folder, name, deck)
        return self.folder / f"{name}.txt"


def parameters(run):
    """The model's parameters from the transmitter and receiver runs."""
    osc = osc_parameters(run.simulate("model_osc", osc_stimulus()), run.vdd)
    print(f"oscillator: tau_g {osc['tau_g'] * 1e9:.3f} ns, tau_d {osc['tau_d'] * 1e9:.3f} ns, "
          f"{osc['amplitude'] * 1e3:.0f} mV at sp-sn, ratio {osc['ratio']:.3f}, kick "
          f"{abs(osc['kick']) * 1e3:.3f} mV at {np.degrees(np.angle(osc['kick'])):.0f} degrees",
          file=sys.stderr)

    # receiver on a burst of the same shape
    shape = rx_shape(osc["amplitude"], osc["tau_g"], osc["tau_d"])
    carrier = f"{osc['carrier_hz']:.6e}"
    stimulus = f".param carrier_hz={carrier}\nVshape shape 0 pwl({shape})\n"
    rx = rx_parameters(run.simulate("model_rx", stimulus, {"@CARRIER_HZ@": carrier}), run.vdd_hs)
    start, stop = osc_times(osc, rx["trip_rise"], rx["trip_fall"])
    p = model.Parameters(
        key_rise=osc["key_rise"], key_fall=osc["key_fall"], start=start, tau_g=osc["tau_g"],
        kick=abs(osc["kick"]), amplitude=osc["amplitude"], ratio=osc["ratio"], stop=stop,
        tau_d=osc["tau_d"],
        trip_rise=rx["trip_rise"], trip_fall=rx["trip_fall"],
        pre_rise=rx["pre_rise"], pre_fall=rx["pre_fall"], det_rise=rx["det_rise"],
        det_fall=rx["det_fall"], cmp_rise=rx["cmp_rise"], cmp_fall=rx["cmp_fall"],
        temperature_c=run.temperature_c)
    return p, osc, rx


def compare(run, p, kick):
    """Each chain burst's delays, from the transistors and from the model with the same seeds."""
    counter = model.primary_charges(-CHAIN_CANCEL * kick, p.ratio, run.temperature_c)
    stimulus, bursts = chain_stimulus(run.generator, counter)
    tplh, tphl = chain_delays(run.simulate("model_chain", stimulus), run.vdd, run.vdd_hs)
    seeds_sp = np.array([model.seed_amplitude(*burst, p.ratio, run.temperature_c, kick)
                         for burst in bursts])
    model_plh = model.rise_delay(p, seeds_sp)
    model_phl = model.fall_delay(p, model.peak_reached(p, seeds_sp, np.array(CHAIN_WIDTHS_S)))
    for index in range(len(bursts)):
        print(f"burst {index + 1}: seed {seeds_sp[index] * 1e3:.3f} mV, "
              f"tPLH {tplh[index] * 1e9:.2f} ns against {model_plh[index] * 1e9:.2f} ns, "
              f"tPHL {tphl[index] * 1e9:.2f} ns against "
              f"{model_phl[index] * 1e9:.2f} ns", file=sys.stderr)
    return (tplh, tphl), (model_plh, model_phl)


def main():
    run = Run()
    p, osc, rx = parameters(run)
    (tplh, tphl), (model_plh, model_phl) = compare(run, p, osc["kick"])
    error = max(np.max(np.abs(model_plh - tplh)), np.max(np.abs(model_phl - tphl)))
    print_figure("delay_err_ns", error * 1e9)

    # noise at the detector's and the comparator's inputs
    figures = noise.run(run.folder, run.root, run.header, run.netlist)

    # error rate, duty and the budget
    sigma = model.seed_sigma(p.ratio, run.temperature_c)
    log10_ber, terms = noise.log10_bit_error_rate(
        sigma_ap=figures["det_noise_uv"] * 1e-6, bandwidth_ap=figures["det_bandwidth_mhz"] * 1e6,
        sigma_cmp=figures["cmp_noise_uv"] * 1e-6, rate_cmp=figures["cmp_rate_mhz"] * 1e6,
        peak_ap=rx["amplitude_ap"], rise_trip_ap=rx["trip_rise_ap"],
        fall_trip_ap=rx["trip_fall_ap"], rise_step_cmp=rx["spread_rise"] - rx["spread_idle"],
        fall_step_cmp=rx["spread_on"] - rx["spread_fall"], sigma_seed=sigma,
        growth_time=p.tau_g, available_time=model.start_window(p), rise_trip_in=p.trip_rise,
        kick_seed=p.kick, bit_time=BIT_S)
    print("ber_decades is an estimate: its noise is from .noise at the receiver's idle "
          "operating point", file=sys.stderr)
    print_figure("ber_decades", -log10_ber)
    duty = model.duty_errors(p, model.burst_seeds(p, DUTY_BURSTS,
                                                  np.random.default_rng(DUTY_SEED)))
    print_figure("duty_err_pts", max(duty.values()))

    # details for the datasheet
    seed_median = model.seed_median(p)
    table = model.budget_table(p, seed_median, run.corner)
    (run.folder / "model_budget.txt").write_text(table + "\n")
    print(table, file=sys.stderr)
    for pct, value in duty.items():
        print_figure(f"duty_err_{pct}_pts", value)
    for name, value in figures.items():
        if isinstance(value, (int, float)):
            print_figure(name, value)
    for name, value in terms.items():
        print_figure(f"ber_{name}_log10", value)
    print_figure("model_tplh_ns", float(np.max(model_plh)) * 1e9)
    print_figure("model_tphl_ns", float(np.max(model_phl)) * 1e9)
    print_figure("chain_tplh_ns", float(np.max(tplh)) * 1e9)
    print_figure("chain_tphl_ns", float(np.max(tphl)) * 1e9)
    for name, (rise, fall) in model.budget(p, seed_median).items():
        print_figure(f"{name}_rise_ns", rise * 1e9)
        print_figure(f"{name}_fall_ns", fall * 1e9)
    # the kick against kT/C, and the growth at the link pattern's smallest seed
    seed_worst = min(model.seed_amplitude(*burst, p.ratio, run.temperature_c, osc["kick"])
                     for burst in pattern_bursts())
    print_figure("kick_mv", p.kick * 1e3)
    print_figure("kick_sigmas", p.kick / sigma)
    print_figure("build_median_ns", model.build_time(p, seed_median) * 1e9)
    print_figure("build_worst_ns", model.build_time(p, seed_worst) * 1e9)
    for name in ("tau_g", "tau_d", "start", "stop"):
        print_figure(f"{name}_ns", getattr(p, name) * 1e9)
    for name in ("amplitude", "trip_rise", "trip_fall"):
        print_figure(f"{name}_mv", getattr(p, name) * 1e3)
    print_figure("carrier_ghz", osc["carrier_hz"] / 1e9)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
