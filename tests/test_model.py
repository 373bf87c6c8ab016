import dataclasses

import numpy as np
import pytest

from giliso import model, model_bench
from giliso.measure import MeasureError
from scipy.stats import ncx2

from giliso.stimulus import BOLTZMANN, PRIMARY_F, SECONDARY_F, SEED_KELVIN

ROOM_C = SEED_KELVIN - 273.15


def parameters(**changes):
    """A corner with round numbers: 1 ns from the data edge to the burst's growth, 20 mV trips."""
    values = dict(key_rise=0.5e-9, key_fall=0.5e-9, start=1e-9, tau_g=0.5e-9, kick=0.0,
                  amplitude=0.4,
                  ratio=0.8, stop=0.2e-9, tau_d=0.3e-9, trip_rise=20e-3, trip_fall=5e-3,
                  pre_rise=0.1e-9, pre_fall=0.1e-9, det_rise=0.5e-9, det_fall=1.5e-9,
                  cmp_rise=3e-9, cmp_fall=3e-9, temperature_c=ROOM_C)
    values.update(changes)
    return model.Parameters(**values)


def test_growth_time_known_answer():
    p = parameters()
    seed = p.trip_rise * np.exp(-4)
    assert model.build_time(p, seed) == pytest.approx(1e-9 + 4 * 0.5e-9, rel=1e-9)
    assert model.build_time(parameters(tau_g=1e-9), seed) == pytest.approx(5e-9, rel=1e-9)


def test_start_window_leaves_the_growth_term():
    # 25 ns less key 0.5, start 1, preamplifier 0.1, detector 0.5 and comparator 3 ns
    p = parameters()
    assert model.start_window(p) == pytest.approx(19.9e-9)
    seed = p.trip_rise * np.exp(-model.start_window(p) / p.tau_g)
    assert model.rise_delay(p, seed) == pytest.approx(model.DELAY_LIMIT_S)


def test_decay_time_known_answer():
    p = parameters()
    assert model.quench_time(p, p.trip_fall * np.exp(3)) == pytest.approx(0.2e-9 + 0.9e-9)


def test_delays_sum_the_blocks():
    p = parameters()
    seed = p.trip_rise * np.exp(-4)
    assert model.rise_delay(p, seed) == pytest.approx(0.5e-9 + 3e-9 + 0.1e-9 + 0.5e-9 + 3e-9)
    fall = 0.5e-9 + 0.2e-9 + 0.3e-9 * np.log(80) + 0.1e-9 + 1.5e-9 + 3e-9
    assert model.fall_delay(p) == pytest.approx(fall)
    budget = model.budget(p, seed)
    assert sum(rise for rise, _ in budget.values()) == pytest.approx(model.rise_delay(p, seed))
    assert sum(fall for _, fall in budget.values()) == pytest.approx(model.fall_delay(p))


def test_seed_projection_known_answer():
    charge = 1e-16
    amplitude = model.seed_amplitude([charge, 0], [0, 0], 0.8, ROOM_C)
    assert amplitude == pytest.approx(0.8 * charge / (PRIMARY_F + 0.64 * SECONDARY_F))

    # kicks a quarter period apart add in quadrature; opposite tanks cancel by the mode ratio
    both = model.seed_amplitude([charge, charge], [0, 0], 0.8, ROOM_C)
    assert both == pytest.approx(np.sqrt(2) * amplitude)
    assert model.seed_amplitude([charge, 0], [-charge / 0.8, 0], 0.8, ROOM_C) == pytest.approx(0)


def test_seed_scales_with_temperature():
    cold = model.seed_amplitude([1e-16, 0], [0, 0], 0.8, -40)
    hot = model.seed_amplitude([1e-16, 0], [0, 0], 0.8, 125)
    assert hot / cold == pytest.approx(np.sqrt(398.15 / 233.15))


def test_seed_sigma_matches_the_drawn_kicks():
    generator = np.random.default_rng(1)
    count = 20000
    primary = generator.normal(0, np.sqrt(BOLTZMANN * SEED_KELVIN * PRIMARY_F), (count, 2))
    secondary = generator.normal(0, np.sqrt(BOLTZMANN * SEED_KELVIN * SECONDARY_F), (count, 2))
    amplitudes = [model.seed_amplitude(p, s, 0.8, ROOM_C) for p, s in zip(primary, secondary)]
    sigma = np.sqrt(np.mean(np.square(amplitudes)) / 2)
    assert sigma == pytest.approx(model.seed_sigma(0.8, ROOM_C), rel=0.03)


def test_duty_of_a_known_delay_pair():
    # rise 10 ns and fall 8 ns shorten every pulse by 2 ns, 0.2 points of a microsecond
    p = parameters(cmp_rise=3e-9 + 2.9e-9)
    seed = p.trip_rise * np.exp(-4)
    rise, fall = model.rise_delay(p, seed), model.fall_delay(p)
    duty = model.output_duty(p, 0.05, [seed])
    assert duty[0] == pytest.approx(0.05 - (rise - fall) / 1e-6)
    assert duty[0] < 0.05

    # swapped, the pulse grows instead
    swapped = parameters(cmp_fall=3e-9 + 2.9e-9 + (rise - fall) * 2)
    assert model.output_duty(swapped, 0.05, [seed])[0] > 0.05


def test_duty_error_is_the_worst_seed_in_either_order():
    p = parameters()
    small, large = p.trip_rise * np.exp(-8), p.trip_rise * np.exp(-2)
    forward = model.duty_errors(p, [small, large])
    backward = model.duty_errors(p, [large, small])
    alone = model.duty_errors(p, [small])
    assert forward == backward == alone


def test_a_burst_that_never_trips_gives_no_pulse():
    p = parameters()
    tiny = p.trip_rise * np.exp(-600)
    assert model.output_duty(p, 0.05, [tiny])[0] == 0.0


def test_garbled_parameters_fail():
    with pytest.raises(MeasureError):
        parameters(tau_g=float("nan"))
    with pytest.raises(MeasureError):
        parameters(trip_fall=-1e-3)
    with pytest.raises(MeasureError):
        model.output_duty(parameters(), 0.05, [0.0])
    with pytest.raises(MeasureError):
        model.output_duty(parameters(), 1.5, [1e-5])
    with pytest.raises(MeasureError):
        model.seed_amplitude([1e-16], [0, 0], 0.8, ROOM_C)
    with pytest.raises(MeasureError):
        parameters(kick=-1e-3)


def test_envelope_of_a_known_carrier():
    time = np.arange(0, 8e-9, 5e-12)
    tau = 0.5e-9
    signal = 1e-3 * np.exp(time / tau) * np.sin(2 * np.pi * 2.8e9 * time)
    times, heights = model.peak_envelope(time, signal)
    # a growing sine peaks a little after its crest, 0.6 % under the envelope here
    assert np.allclose(heights[5:-1], 1e-3 * np.exp(times[5:-1] / tau), rtol=0.015)

    # the level's instant, up on a growing burst and down on a decaying one
    level = 1e-3 * np.exp(4)
    assert model.level_time(times, heights, level, 1) == pytest.approx(4 * tau, abs=10e-12)
    falling = heights[::-1]
    mirrored = times[-1] - times[::-1]
    assert model.level_time(mirrored, falling, level, -1) == pytest.approx(
        times[-1] - 4 * tau, abs=10e-12)
    with pytest.raises(MeasureError):
        model.level_time(times, heights, level, -1)


def test_decay_constant_known_answer():
    times = np.arange(0, 10e-9, 0.18e-9)
    heights = 0.4 * np.exp(-times / 0.3e-9)
    assert model.fit_decay(times, heights, 0.2, 0.008, -1) == pytest.approx(0.3e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        model.fit_decay(times, heights[::-1], 0.2, 0.008, -1)


def test_budget_table_lists_every_block():
    p = parameters()
    table = model.budget_table(p, p.trip_rise * np.exp(-4), "tt")
    for name in model.BUDGET_ROWS + ("total",):
        assert name in table
    assert [field.name for field in dataclasses.fields(p)][0] == "key_rise"


# the designed kick

def test_kick_adds_to_the_seed_as_a_phasor():
    charge = 1e-16
    first = model.seed_phasor([charge, 0], [0, 0], 0.8, ROOM_C)
    second = model.seed_phasor([0, charge], [0, 0], 0.8, ROOM_C)
    assert first.real > 0 and first.imag == 0
    assert second == pytest.approx(1j * first)

    # a kick in phase with the first quadrature adds, one in the second adds in quadrature
    kick = 10 * first
    unit = abs(first)
    assert model.seed_amplitude([charge, 0], [0, 0], 0.8, ROOM_C, kick) == pytest.approx(11 * unit)
    assert model.seed_amplitude([0, charge], [0, 0], 0.8, ROOM_C, kick) == pytest.approx(
        np.sqrt(101) * unit)
    assert model.seed_amplitude([-charge, 0], [0, 0], 0.8, ROOM_C, kick) == pytest.approx(9 * unit)


def test_primary_charges_leave_the_phasor_asked_for():
    phasor = 2e-3 * np.exp(1j * np.radians(-150))
    for temperature in (-40, ROOM_C, 125):
        charges = model.primary_charges(phasor, 0.8, temperature)
        assert model.seed_phasor(charges, [0, 0], 0.8, temperature) == pytest.approx(phasor)

    # 1 mV in the first quadrature at 300.15 K is a known charge on the primary
    charges = model.primary_charges(1e-3, 0.8, ROOM_C)
    assert charges == pytest.approx([1e-3 * (PRIMARY_F + 0.64 * SECONDARY_F) / 0.8, 0])


def two_mode_burst(time, phasor, reference, tau_g, ratio=0.8, carrier=2.8e9):
    """lp-ln and sp-sn of a growing mode of `phasor` at `reference`, plus a decaying other mode.

    The other mode has sp-sn at -Cp / (ratio Cs) of lp-ln, as it must to be orthogonal in the
    tanks' capacitances, and starts at twice the growing mode.
    """
    since = time - reference
    grow = np.exp(since / tau_g) * np.real(np.conj(phasor) * np.exp(2j * np.pi * carrier * since))
    other = 2 * abs(phasor) * np.exp(-since / 0.2e-9) * np.cos(2 * np.pi * 3.8e9 * since)
    primary = grow / ratio + other
    secondary = grow + other * (-PRIMARY_F / (ratio * SECONDARY_F))
    return primary, secondary


def test_mode_phasor_known_answer():
    time = np.arange(20e-9, 23e-9, 5e-12)
    kick = 3e-3 * np.exp(1j * np.radians(40))
    primary, secondary = two_mode_burst(time, kick, 21e-9, 0.4e-9)
    found = model.mode_phasor(time, primary, secondary, 0.8, 2.8e9, 0.4e-9, 21e-9,
                              (21.1e-9, 22e-9))
    assert abs(found) == pytest.approx(3e-3, rel=0.01)
    assert np.degrees(np.angle(found)) == pytest.approx(40, abs=1)

    # a seed instant a quarter period later reads the same burst 90 degrees behind
    later = model.mode_phasor(time, primary, secondary, 0.8, 2.8e9, 0.4e-9, 21e-9 + 0.25 / 2.8e9,
                              (21.1e-9, 22e-9))
    assert abs(later) == pytest.approx(3e-3 * np.exp(0.25 / 2.8e9 / 0.4e-9), rel=0.01)
    assert np.degrees(np.angle(later)) == pytest.approx(40 - 90, abs=1)


def test_mode_phasor_rejects_a_short_window_or_a_burst_of_no_mode():
    time = np.arange(20e-9, 23e-9, 5e-12)
    primary, secondary = two_mode_burst(time, 3e-3, 21e-9, 0.4e-9)
    with pytest.raises(MeasureError):
        model.mode_phasor(time, primary, secondary, 0.8, 2.8e9, 0.4e-9, 21e-9, (21.1e-9, 21.12e-9))
    with pytest.raises(MeasureError):
        model.mode_phasor(time, primary, secondary[:-1], 0.8, 2.8e9, 0.4e-9, 21e-9,
                          (21.1e-9, 22e-9))
    noise = np.random.default_rng(5).normal(0, 1e-3, len(time))
    with pytest.raises(MeasureError):
        model.mode_phasor(time, noise, noise, 0.8, 2.8e9, 0.4e-9, 21e-9, (21.1e-9, 22e-9))


def test_growth_constant_known_answer():
    times = np.arange(0, 5e-9, 0.18e-9)
    heights = 1e-4 * np.exp(times / 0.4e-9)
    assert model.fit_growth(times, heights, 0, 10e-3, 0, 5e-9) == pytest.approx(0.4e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        model.fit_growth(times, heights[::-1], 0, 10e-3, 0, 5e-9)
    with pytest.raises(MeasureError):
        model.fit_growth(times, heights, 0, 10e-3, 6e-9, 7e-9)


def test_seed_chance_without_kick_is_rayleigh():
    sigma, level = 50e-6, 30e-6
    rayleigh = np.log(-np.expm1(-level ** 2 / (2 * sigma ** 2)))
    assert model.log_seed_below(np.log(level), 0.0, sigma) == pytest.approx(rayleigh, rel=1e-9)
    assert model.log_seed_below(np.log(level), 1e-12, sigma) == pytest.approx(rayleigh, rel=1e-3)


def test_seed_chance_with_kick_known_answers():
    # near the kick, against the noncentral chi-square of two degrees of freedom
    sigma, kick = 50e-6, 150e-6
    for level in (60e-6, 140e-6, 250e-6):
        expected = ncx2.logcdf((level / sigma) ** 2, 2, (kick / sigma) ** 2)
        assert model.log_seed_below(np.log(level), kick, sigma) == pytest.approx(expected,
                                                                                  abs=1e-3)

    # far under a kick of 60 sigma, exp(-K^2 / 2 sigma^2) of the Rayleigh chance
    kick, level = 3e-3, 1e-12
    expected = -(kick / sigma) ** 2 / 2 + np.log(level ** 2 / (2 * sigma ** 2))
    assert model.log_seed_below(np.log(level), kick, sigma) == pytest.approx(expected, rel=1e-6)
    assert model.log_seed_below(np.log(10.0), kick, sigma) == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasureError):
        model.log_seed_below(np.log(level), -kick, sigma)
    with pytest.raises(MeasureError):
        model.log_seed_below(float("nan"), kick, sigma)


def test_burst_seeds_centre_on_the_kick():
    p = parameters(kick=2e-3)
    sigma = model.seed_sigma(p.ratio, p.temperature_c)
    draws = model.burst_seeds(p, 20000, np.random.default_rng(3))
    assert np.mean(draws) == pytest.approx(2e-3, rel=0.01)
    assert np.std(draws) == pytest.approx(sigma, rel=0.05)
    assert model.seed_median(p) == pytest.approx(np.median(draws), rel=0.01)
    assert model.seed_median(parameters()) == pytest.approx(sigma * np.sqrt(2 * np.log(2)))


def test_kick_shrinks_the_start_up_jitter():
    # a kick of 100 sigma leaves a spread of about tau_g / 100 in the rising delay
    p = parameters()
    sigma = model.seed_sigma(p.ratio, p.temperature_c)
    kicked = parameters(kick=100 * sigma)
    seeds = model.burst_seeds(kicked, 2000, np.random.default_rng(4))
    spread = np.ptp(model.rise_delay(kicked, seeds))
    assert spread < 0.1 * p.tau_g
    free = model.burst_seeds(p, 2000, np.random.default_rng(4))
    assert np.ptp(model.rise_delay(p, free)) > 2 * p.tau_g


# the oscillator run as the model bench reads it

def oscillator_run(path, kicks, tau_g=0.4e-9, tau_d=0.3e-9, amplitude=0.4, ratio=0.8):
    """A model_osc file of two bursts that grow in one mode from the given kicks, with each
    envelope limited sharply at the amplitude and quenched after the key falls."""
    carrier = 2.8e9
    time = np.arange(0, 200e-9, 10e-12)
    data = np.zeros_like(time)
    key = np.zeros_like(time)
    secondary = np.zeros_like(time)
    for rise, phasor in zip(model_bench.OSC_RISES_S, kicks):
        fall = rise + model_bench.OSC_WIDTH_S
        data += np.clip((time - rise) / 1e-9, 0, 1) - np.clip((time - fall) / 1e-9, 0, 1)
        key += (np.clip((time - rise - 0.3e-9) / 0.1e-9, 0, 1)
                - np.clip((time - fall - 0.3e-9) / 0.1e-9, 0, 1))
        seeded = rise + 1e-9
        linear = abs(phasor) * np.exp(np.clip((time - seeded) / tau_g, -60, 60))
        size = linear / (1 + (linear / amplitude) ** 8) ** (1 / 8)
        size *= np.exp(-np.clip(time - fall - 0.4e-9, 0, None) / tau_d)
        burst = (time > rise) & (time < rise + 90e-9)
        turn = np.conj(phasor) * np.exp(2j * np.pi * carrier * (time - seeded))
        secondary += np.where(burst, size * np.real(turn) / abs(phasor), 0.0)
    columns = [data * 1.8, key * 1.8, secondary / ratio, secondary]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_oscillator_run_gives_the_kick_known_answer(tmp_path):
    kick = 3e-3 * np.exp(1j * np.radians(40))
    oscillator_run(tmp_path / "model_osc.txt", (kick, kick))
    osc = model_bench.osc_parameters(tmp_path / "model_osc.txt", 1.8)
    assert abs(osc["kick"]) == pytest.approx(3e-3, rel=0.03)
    assert np.degrees(np.angle(osc["kick"])) == pytest.approx(40, abs=3)
    assert osc["tau_g"] == pytest.approx(0.4e-9, rel=0.05)
    assert osc["amplitude"] == pytest.approx(0.4, rel=0.02)
    assert osc["ratio"] == pytest.approx(0.8, rel=0.01)


def test_oscillator_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.osc_parameters(tmp_path / "absent.txt", 1.8)

    # a second burst kicked half as hard is not the same kick
    oscillator_run(tmp_path / "model_osc.txt", (3e-3, 1.5e-3))
    with pytest.raises(MeasureError):
        model_bench.osc_parameters(tmp_path / "model_osc.txt", 1.8)
