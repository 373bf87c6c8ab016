"""Channel model: edge delays, start-up jitter, duty and the block budget."""
from dataclasses import dataclass, fields

import numpy as np
from scipy.special import i0e, logsumexp
from scipy.stats import rice

from giliso.measure import MeasureError
from giliso.stimulus import BOLTZMANN, PRIMARY_F, SECONDARY_F, SEED_KELVIN

PERIOD_S = 1e-6
DUTIES_PCT = (5, 30, 70, 95)
DELAY_LIMIT_S = 25e-9


@dataclass
class Parameters:
    """Block figures at one corner, in volts and seconds.

    Trips and amplitudes are carrier peaks at sp-sn unless named for ap-an or env-ref. `kick`
    is the seed that the designed start-up kick alone leaves in the growing mode.
    """
    key_rise: float
    key_fall: float
    start: float
    tau_g: float
    kick: float
    amplitude: float
    ratio: float
    stop: float
    tau_d: float
    trip_rise: float
    trip_fall: float
    pre_rise: float
    pre_fall: float
    det_rise: float
    det_fall: float
    cmp_rise: float
    cmp_fall: float
    temperature_c: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not np.isfinite(value):
                raise MeasureError(f"model parameter {field.name} is {value}")
        for name in ("tau_g", "tau_d", "amplitude", "trip_rise", "trip_fall"):
            if getattr(self, name) <= 0:
                raise MeasureError(f"model parameter {name} must be positive")
        if self.kick < 0:
            raise MeasureError("model parameter kick must not be negative")


# start-up seed

def seed_phasor(primary_charges, secondary_charges, ratio, temperature_c):
    """Phasor at sp-sn that the two quadrature kicks of one burst leave in the growing mode.

    The kicks are charges drawn at SEED_KELVIN and scaled to the run's temperature, as the
    benches do. A mode with sp-sn at `ratio` times lp-ln takes (qp + ratio qs) / (Cp + ratio^2 Cs)
    of each kick at lp-ln. The first kick is the real part and the one a quarter period later
    the imaginary part, so the burst's carrier goes as the real part of conj(phasor) exp(j w t).
    """
    scale = np.sqrt((temperature_c + 273.15) / SEED_KELVIN)
    primary = np.asarray(primary_charges, dtype=float) * scale
    secondary = np.asarray(secondary_charges, dtype=float) * scale
    if primary.shape != (2,) or secondary.shape != (2,):
        raise MeasureError("a burst's seed is two kicks on each tank")
    projection = (primary + ratio * secondary) / (PRIMARY_F + ratio ** 2 * SECONDARY_F)
    return complex(ratio * projection[0], ratio * projection[1])


def primary_charges(phasor, ratio, temperature_c):
    """The two quadrature kicks on the primary alone that leave `phasor` at sp-sn, as drawn at
    SEED_KELVIN: seed_phasor turned round."""
    scale = np.sqrt((temperature_c + 273.15) / SEED_KELVIN)
    charge = complex(phasor) * (PRIMARY_F + ratio ** 2 * SECONDARY_F) / (ratio * scale)
    return np.array([charge.real, charge.imag])


def seed_amplitude(primary_charges, secondary_charges, ratio, temperature_c, kick=0j):
    """Carrier peak at sp-sn that one burst starts from: its kT/C kicks plus the designed kick.

    `kick` is the designed kick's phasor at sp-sn, as mode_phasor reads it from the block run.
    """
    return abs(seed_phasor(primary_charges, secondary_charges, ratio, temperature_c) + kick)


def seed_sigma(ratio, temperature_c):
    """Per-quadrature sigma at sp-sn of the seed's kT/C part, from the tanks' kT/C."""
    kelvin = temperature_c + 273.15
    return abs(ratio) * np.sqrt(BOLTZMANN * kelvin / (PRIMARY_F + ratio ** 2 * SECONDARY_F))


def log_seed_below(log_level, kick, sigma):
    """Natural log of the chance that a burst's seed is under exp(log_level).

    The seed is |kick + n| with n complex Gaussian of `sigma` a quadrature, so its amplitude is
    Rice distributed. With no kick this is log(1 - exp(-y)), y = level^2 / (2 sigma^2). With a
    kick the Rice density is integrated in logs, since the chance is far below what a double
    holds as a number.
    """
    if not (np.isfinite(log_level) and np.isfinite(kick) and kick >= 0 and sigma > 0):
        raise MeasureError(f"seed chance of level e^{log_level}, kick {kick}, sigma {sigma}")
    log_y = 2 * (log_level - np.log(sigma)) - np.log(2)
    if kick == 0:
        if log_y < -30:
            return float(log_y)
        return float(np.log(-np.expm1(-np.exp(min(log_y, 700.0)))))
    level = np.exp(log_level)

    # sample the density finely near zero, under the level, and across the kick's peak
    steps = np.geomspace(1e-12, 1.0, 1500)
    radii = np.concatenate([level * steps, level * (1 - steps),
                            np.linspace(kick - 12 * sigma, kick + 12 * sigma, 1500)])
    radii = np.unique(radii[(radii > 0) & (radii <= level)])
    log_density = (np.log(radii / sigma ** 2) + np.log(i0e(radii * kick / sigma ** 2))
                   - (radii - kick) ** 2 / (2 * sigma ** 2))

    # add the trapezoids in logs
    pairs = np.logaddexp(log_density[1:], log_density[:-1]) - np.log(2)
    return float(min(logsumexp(pairs + np.log(np.diff(radii))), 0.0))


# edge delays

def build_time(p, seed):
    """Key edge to the burst's crossing of the rising trip at sp-sn: t = start + tau_g ln(Vth/Vseed)."""
    return p.start + p.tau_g * np.log(p.trip_rise / seed)


def quench_time(p, peak):
    """Key fall to the burst's fall through the falling trip: t = stop + tau_d ln(A/Vrel)."""
    return p.stop + p.tau_d * np.log(peak / p.trip_fall)


def rise_delay(p, seed):
    """Input rise to output rise for a burst that starts from `seed` at sp-sn."""
    return p.key_rise + build_time(p, seed) + p.pre_rise + p.det_rise + p.cmp_rise


def fall_delay(p, peak=None):
    """Input fall to output fall for a burst that had grown to `peak` (default: full amplitude)."""
    peak = p.amplitude if peak is None else peak
    return p.key_fall + quench_time(p, peak) + p.pre_fall + p.det_fall + p.cmp_fall


def peak_reached(p, seed, width):
    """Carrier peak at sp-sn when the key falls after a data pulse of `width`."""
    growth = (width - p.key_rise - build_time(p, seed)) / p.tau_g
    grown = p.trip_rise * np.exp(np.minimum(growth, 50.0))
    return np.minimum(p.amplitude, grown)


# duty of a PWM stream

def output_duty(p, duty, seeds, period=PERIOD_S):
    """Output duty of each period of a PWM stream at `duty` (a fraction), one seed a burst.

    A burst whose carrier never reaches the rising trip gives no output pulse.
    """
    if not 0 < duty < 1:
        raise MeasureError(f"duty {duty} is not between 0 and 1")
    seeds = np.asarray(seeds, dtype=float)
    if seeds.size == 0 or np.any(seeds <= 0) or not np.all(np.isfinite(seeds)):
        raise MeasureError("seeds must be positive and finite")
    width = duty * period
    peak = peak_reached(p, seeds, width)
    high = width - rise_delay(p, seeds) + fall_delay(p, np.maximum(peak, p.trip_fall))
    high = np.where(peak >= p.trip_rise, high, 0.0)
    return np.clip(high, 0.0, period) / period


def duty_errors(p, seeds, duties_pct=DUTIES_PCT, period=PERIOD_S):
    """Worst |output duty - input duty| in points at each input duty, over the seeds given."""
    return {pct: float(np.max(np.abs(output_duty(p, pct / 100, seeds, period) * 100 - pct)))
            for pct in duties_pct}


def burst_seeds(p, count, generator):
    """Seed amplitudes at sp-sn of `count` bursts: the kick plus a kT/C draw, Rice distributed."""
    sigma = seed_sigma(p.ratio, p.temperature_c)
    draws = generator.normal(0.0, sigma, (count, 2))
    return np.hypot(p.kick + draws[:, 0], draws[:, 1])


def seed_median(p):
    """Median seed amplitude at sp-sn, the kick with its kT/C jitter."""
    sigma = seed_sigma(p.ratio, p.temperature_c)
    return float(rice.median(p.kick / sigma, scale=sigma))


def start_window(p):
    """Time left for the growth term tau_g ln(Vth/Vseed) if the delay limit is to hold."""
    return DELAY_LIMIT_S - rise_delay(p, p.trip_rise)


# block budget

BUDGET_ROWS = ("tx_key", "tx_osc", "rx_pre", "rx_det", "rx_cmp")


def budget(p, seed):
    """Rise and fall delay of each block for a burst seeded at `seed`, in seconds."""
    return {
        "tx_key": (p.key_rise, p.key_fall),
        "tx_osc": (build_time(p, seed), quench_time(p, p.amplitude)),
        "rx_pre": (p.pre_rise, p.pre_fall),
        "rx_det": (p.det_rise, p.det_fall),
        "rx_cmp": (p.cmp_rise, p.cmp_fall),
    }


def budget_table(p, seed, corner):
    """The budget as a text table in ns, with the total and its pulse-width distortion."""
    rows = budget(p, seed)
    lines = [f"block budget at {corner}, model (ns)",
             f"{'block':<8} {'tPLH':>6} {'tPHL':>6} {'PWD':>6}"]
    for name, (rise, fall) in rows.items():
        lines.append(f"{name:<8} {rise * 1e9:6.2f} {fall * 1e9:6.2f} {(rise - fall) * 1e9:6.2f}")
    rise, fall = rise_delay(p, seed), fall_delay(p)
    lines.append(f"{'total':<8} {rise * 1e9:6.2f} {fall * 1e9:6.2f} {(rise - fall) * 1e9:6.2f}")
    return "\n".join(lines)


# parameters from block runs

def peak_envelope(time, signal):
    """Times and heights of the peaks of |signal|, one a half carrier cycle."""
    sign = np.signbit(signal)
    starts = np.concatenate([[0], np.nonzero(sign[1:] != sign[:-1])[0] + 1])
    if len(starts) < 3:
        raise MeasureError("the carrier has fewer than three half cycles")
    magnitude = np.abs(signal)
    ends = np.append(starts[1:], len(signal))
    where = np.array([start + np.argmax(magnitude[start:end])
                      for start, end in zip(starts, ends)])
    return time[where], magnitude[where]


def level_time(times, heights, level, sense, after=-np.inf, before=np.inf):
    """First instant in (after, before) where the envelope passes `level` up (+1) or down (-1).

    The envelope is taken as exponential between its peaks, so the instant is interpolated
    on the log of the heights.
    """
    keep = (times > after) & (times < before)
    times, heights = times[keep], np.maximum(heights[keep], 1e-12)
    above = heights >= level
    if sense > 0:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(found) == 0:
        word = "rises" if sense > 0 else "falls"
        raise MeasureError(f"the envelope never {word} through {level * 1e3:.3g} mV")
    index = found[0]
    t0, t1 = times[index], times[index + 1]
    h0, h1 = heights[index], heights[index + 1]
    return float(t0 + (t1 - t0) * np.log(level / h0) / np.log(h1 / h0))


def fit_decay(times, heights, upper, lower, after):
    """Time constant of an exponential fall from `upper` to `lower`, by a line through log heights."""
    keep = (times > after) & (heights <= upper) & (heights >= lower)
    index = np.nonzero(keep)[0]
    if len(index) < 3:
        raise MeasureError("fewer than three carrier peaks in the decay")
    # keep the first run of peaks only, before any later burst
    run = index[: np.argmax(np.diff(np.append(index, index[-1] + 2)) > 1) + 1]
    slope = np.polyfit(times[run], np.log(heights[run]), 1)[0]
    if slope >= 0:
        raise MeasureError("the carrier does not decay")
    return -1.0 / slope


def fit_growth(times, heights, lower, upper, after, before):
    """Time constant of the growth from `lower` to `upper`, by a line through log heights."""
    keep = (times > after) & (times < before) & (heights >= lower) & (heights <= upper)
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three carrier peaks in the growth")
    slope = np.polyfit(times[keep], np.log(heights[keep]), 1)[0]
    if slope <= 0:
        raise MeasureError("the carrier does not grow")
    return 1.0 / slope


def mode_phasor(time, primary, secondary, ratio, carrier_hz, tau_g, reference, window):
    """Phasor at sp-sn, in the seeds' quadratures at `reference`, of the growing mode of a burst.

    The mode is taken out of lp-ln and sp-sn with the tanks' capacitances as weights, which
    leaves out the other mode of the pair, and fitted over `window` as
    exp((t - t0) / tau_g) (a cos w(t - t0) + b sin w(t - t0)) with t0 = `reference`, so a + jb
    is the phasor that a seed at t0 would need to start the same burst.
    """
    time, primary, secondary = (np.asarray(a, dtype=float) for a in (time, primary, secondary))
    if not (time.shape == primary.shape == secondary.shape):
        raise MeasureError("the mode needs both tanks on one time axis")
    keep = (time >= window[0]) & (time < window[1])
    if np.count_nonzero(keep) < 8 or window[1] - window[0] < 0.25 / carrier_hz:
        raise MeasureError("the growing mode's window is shorter than a quarter period")
    mode = ratio * (PRIMARY_F * primary + ratio * SECONDARY_F * secondary) / (
        PRIMARY_F + ratio ** 2 * SECONDARY_F)
    since = time[keep] - reference
    growth = np.exp(since / tau_g)
    basis = np.column_stack([growth * np.cos(2 * np.pi * carrier_hz * since),
                             growth * np.sin(2 * np.pi * carrier_hz * since)])
    fit, residual = np.linalg.lstsq(basis, mode[keep], rcond=None)[:2]
    if residual.size and residual[0] > 0.05 * np.sum(mode[keep] ** 2):
        raise MeasureError("the burst does not grow as one mode over the window")
    return complex(*fit)
