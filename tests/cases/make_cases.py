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

    # rising edges 4 ns late, falling 7 ns late: the worst delay is now a falling one
    late_fall = edges_in + np.array([4e-9, 7e-9, 4e-9, 7e-9])
    write("late_fall.txt", time, data_in, square(time, late_fall, 1.8), carrier)

    # the second output pulse lost: one bit wrong, then no delay can be had
    lost = square(time, late[:2], 1.8)
    write("lost_pulse.txt", time, data_in, lost, carrier)

    # the same as a pattern run, with a 2.8 GHz burst where the carrier is read
    link_time = np.concatenate([np.arange(0, 120e-9, 0.25e-9), np.arange(120e-9, 160e-9, 10e-12),
                                np.arange(160e-9, 700e-9, 0.25e-9)])
    burst = (link_time >= 120e-9) & (link_time < 160e-9)
    link_carrier = np.where(burst, 0.3 * np.sin(2 * np.pi * 2.8e9 * link_time), 0.0)
    idle = np.zeros_like(link_time)
    write("lost_pulse_link.txt", link_time, square(link_time, edges_in, 1.8),
          square(link_time, late[:2], 1.8), link_carrier, idle, idle)

    # a 252 ns idle puts a grid from t = 0 two nanoseconds before every edge
    shifted_in = np.array([252e-9, 352e-9, 552e-9, 652e-9])
    shifted_out = shifted_in + np.array([4e-9, 7e-9, 4e-9, 7e-9])
    write("shifted_idle.txt", time, square(time, shifted_in, 1.8), square(time, shifted_out, 1.8),
          carrier)

    # unequal delays edge to edge, the worst rise and the worst pulse first, then last
    first_worst = edges_in + np.array([8e-9, 3e-9, 6e-9, 5e-9])
    last_worst = edges_in + np.array([6e-9, 5e-9, 8e-9, 3e-9])
    write("uneven_first.txt", time, data_in, square(time, first_worst, 1.8), carrier)
    write("uneven_last.txt", time, data_in, square(time, last_worst, 1.8), carrier)

    # data held high, a 20 ns slew from 300 ns, one glitch inside the window, one after it
    slew = np.clip((time - 300e-9) / 20e-9, 0, 1) * 1000.0
    held = np.full_like(time, 1.8)
    glitched = held - square(time, [330e-9, 335e-9, 460e-9, 465e-9], 1.8)
    write("cmti_glitch.txt", time, held, glitched, slew)
    write("cmti_dead.txt", time, held, np.zeros_like(time), slew)

    # 1 MHz PWM during power-up: a false pulse at 0.3 us, following from 1.0 us with 10 ns delay
    slow = np.arange(0, 3e-6, 1e-9)
    pwm_edges = np.arange(0, 3e-6, 0.5e-6) + 0.1e-6
    pwm = square(slow, pwm_edges, 1.8)
    follow = pwm_edges[pwm_edges >= 1.0e-6] + 10e-9
    output = square(slow, np.concatenate([[0.3e-6, 0.35e-6], follow]), 1.8)
    bias = np.clip(slow / 1e-6, 0, 1) * 20e-6
    write("powerup.txt", slow, pwm, output, bias, 0.5 * bias)

    # data held low through the ramps: one false pulse, then the same with a dead high side
    low = np.zeros_like(slow)
    pulse = square(slow, [1.5e-6, 1.6e-6], 1.8)
    write("powerup_held.txt", slow, low, pulse, bias)
    write("powerup_held_quiet.txt", slow, low, low, bias)
    write("powerup_held_dead.txt", slow, low, low, np.full_like(slow, 1e-9))
    write("powerup_held_toggling.txt", slow, pwm, low, bias)

    # 280 MHz carrier ramped 0 to 40 mV from 0.2 to 0.7 us and back to 0 at 1.2 us; out rises
    # 5 ns after 15 mV going up and falls 5 ns after 6 mV going down
    ramp_time = np.arange(0, 1.3e-6, 0.25e-9)
    up = np.clip((ramp_time - 0.2e-6) / 0.5e-6, 0, 1)
    down = np.clip((1.2e-6 - ramp_time) / 0.5e-6, 0, 1)
    level = np.minimum(up, down) * 40e-3
    carrier_ramp = level * np.sin(2 * np.pi * 280e6 * ramp_time)
    trip = 0.2e-6 + 15e-3 / 40e-3 * 0.5e-6 + 5e-9
    release = 0.7e-6 + (40e-3 - 6e-3) / 40e-3 * 0.5e-6 + 5e-9
    env = 0.5 + 0.002 + level
    ref = np.full_like(env, 0.5)
    detected = square(ramp_time, [trip, release], 1.8)
    write("sens_ramp.txt", ramp_time, carrier_ramp, detected, env, ref)
    false_first = square(ramp_time, [0.1e-6, 0.11e-6, trip, release], 1.8)
    write("sens_false_first.txt", ramp_time, carrier_ramp, false_first, env, ref)
    write("sens_stuck.txt", ramp_time, carrier_ramp, square(ramp_time, [trip], 1.8), env, ref)
    late = square(ramp_time, [trip, 1.2e-6 + 60e-9], 1.8)
    write("sens_late_release.txt", ramp_time, carrier_ramp, late, env, ref)

    # the core's ramp: 280 MHz carrier 0 to 40 mV from 0.2 to 0.7 us, then off; out rises
    # 5 ns after 15 mV, then a run whose output never rises
    core_level = 40e-3 * up * (ramp_time < 0.7e-6)
    core_carrier = core_level * np.sin(2 * np.pi * 280e6 * ramp_time)
    write("core_ramp.txt", ramp_time, core_carrier, square(ramp_time, [trip, 0.72e-6], 1.8))
    write("core_dead.txt", ramp_time, core_carrier, np.zeros_like(ramp_time))

    # 10 Mb/s 1010 pattern carried with 5 ns delay; 1 mA low side, 2 mA high side
    power_time = np.arange(0, 1.5e-6, 0.5e-9)
    power_edges = np.arange(200e-9, 1400e-9, 100e-9)
    ones = np.ones_like(power_time)
    power_in = square(power_time, power_edges, 1.8)
    power_out = square(power_time, power_edges + 5e-9, 1.8)
    write("power.txt", power_time, power_in, power_out, 1e-3 * ones, 2e-3 * ones,
          20e-6 * ones, 20e-6 * ones)
    write("power_dead_bias.txt", power_time, power_in, power_out, 1e-3 * ones, 2e-3 * ones,
          20e-6 * ones, 1e-9 * ones)

    (HERE / "garbled.txt").write_text("1.0e-9 0.0 1.0e-9\nnot a number here\n")


if __name__ == "__main__":
    main()
