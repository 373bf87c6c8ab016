"""Data patterns and start-up seeds for the chain benches."""
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
SEED_KELVIN = 300.15
CARRIER_HZ = 2.8e9
PRIMARY_F = 0.89e-12
SECONDARY_F = 0.74e-12
KICK_S = 10e-12
KEY_LAG_S = 0.5e-9
BIT_S = 100e-9
EDGE_S = 1e-9
IDLE_S = 200e-9
RANDOM_SEED = 2026


def prbs4():
    """One period of the 4-stage LFSR x^4 + x^3 + 1 (PRBS4), started from all ones."""
    state = [1, 1, 1, 1]
    bits = []
    for _ in range(15):
        bits.append(state[-1])
        state = [state[3] ^ state[2]] + state[:3]
    return bits


def edges(bits, start_s=IDLE_S, bit_s=BIT_S):
    """Start times of the data edges (each 1 ns long) and their senses, from an idle low."""
    times, senses = [], []
    level = 0
    for index, bit in enumerate(bits + [0]):
        if bit != level:
            times.append(start_s + index * bit_s)
            senses.append(1 if bit else -1)
            level = bit
    return np.array(times), np.array(senses)


def data_pwl(times, senses):
    """PWL points of the data source in units of {vdd}, with 1 ns linear edges."""
    points = ["0 0"]
    for time, sense in zip(times, senses):
        before, after = ("0", "{vdd}") if sense > 0 else ("{vdd}", "0")
        points.append(f"{time:.4e} {before} {time + EDGE_S:.4e} {after}")
    return " ".join(points)


def seed_pwl(times, charges):
    """PWL points of current pulses of KICK_S carrying the given charges, as volts for amps.

    Times are written in picoseconds, since a 1 ps ramp vanishes in a 5-digit mantissa beyond
    1 us and ngspice then reads points that do not increase.
    """
    width = round(KICK_S * 1e12)
    points = ["0 0"]
    for time, charge in zip(times, charges):
        current = charge / KICK_S
        start = round(time * 1e12)
        points.append(f"{start}p 0 {start + 1}p {current:.4e} "
                      f"{start + width}p {current:.4e} {start + width + 1}p 0")
    return " ".join(points)


def seeds(rise_times, generator):
    """Kick times and charges for both tanks: two quadratures a quarter period apart a burst.

    Each kick is a Gaussian charge of sigma sqrt(kT*C) at SEED_KELVIN on its tank, at the key
    edge (the data edge's middle plus the buffer's lag) and a quarter carrier period later.
    """
    quarter = 0.25 / CARRIER_HZ
    key_edges = rise_times + EDGE_S / 2 + KEY_LAG_S
    kick_times = np.sort(np.concatenate([key_edges, key_edges + quarter]))
    sigma_p = np.sqrt(BOLTZMANN * SEED_KELVIN * PRIMARY_F)
    sigma_s = np.sqrt(BOLTZMANN * SEED_KELVIN * SECONDARY_F)
    primary = generator.normal(0.0, sigma_p, len(kick_times))
    secondary = generator.normal(0.0, sigma_s, len(kick_times))
    return kick_times, primary, secondary


def seed_lines(rise_times):
    """The seed waveforms and the two sources that inject them, scaled to the run's temperature.

    The kT/C charge goes as sqrt(T), and signoff sets only .temp, so each source reads the
    circuit temperature (temper, in C) and scales the waveform drawn at SEED_KELVIN.
    """
    generator = np.random.default_rng(RANDOM_SEED)
    return seed_sources(*seeds(np.asarray(rise_times), generator))


def seed_sources(kick_times, primary, secondary):
    """The two seed waveforms of given kicks and the sources that inject them into the tanks."""
    scale = f"{{seed_scale}} * sqrt((temper + 273.15) / {SEED_KELVIN})"
    return [
        f"Vseed_primary seed_primary 0 pwl({seed_pwl(kick_times, primary)})",
        f"Vseed_secondary seed_secondary 0 pwl({seed_pwl(kick_times, secondary)})",
        f"Bseed_primary ln lp i = v(seed_primary) * {scale}",
        f"Bseed_secondary sn sp i = v(seed_secondary) * {scale}",
    ]


def include_text(name, bits=None, rise_times=None):
    """The SPICE lines of one bench's data source (given bits) and seed sources."""
    lines = [f"* {name} stimulus, written by giliso/stimulus.py (numpy seed {RANDOM_SEED}); "
             "do not edit"]
    if bits is not None:
        times, senses = edges(bits)
        lines.append(f"Vdata drive 0 pwl({data_pwl(times, senses)})")
        rise_times = times[senses > 0]
    return "\n".join(lines + seed_lines(rise_times)) + "\n"


PATTERNS = {
    "link": prbs4,
    "power": lambda: [1, 0] * 6,
}

# data edges of the benches that make their own data: the held steps, the PWM rises
SEED_TIMES = {
    "cmti": [20e-9],
    "carrier_mode": [20e-9],
    "powerup": [50e-9, 1.05e-6, 2.05e-6],
    "duty": [50e-9, 1.05e-6],
    "standby": [1.05e-6],
}


def main(folder):
    """Write one stimulus include a bench into folder."""
    texts = {name: include_text(name, bits=pattern()) for name, pattern in PATTERNS.items()}
    texts.update({name: include_text(name, rise_times=times) for name, times in SEED_TIMES.items()})
    for name, text in texts.items():
        path = Path(folder) / f"{name}_stimulus.inc"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
