"""Write the measurement test inputs in this folder (generated files, committed with this script)."""
import json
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

    # the filter's input during a 5 ns slew from 300 ns: data low with pulses of 1.2 and 1.7 ns
    # and one after the window; data high with dropouts of 1.4 and 0.8 ns, the longer first
    fast = np.clip((time - 300e-9) / 5e-9, 0, 1) * 1000.0
    low = np.zeros_like(time)
    pulsed = square(time, [301e-9, 302.2e-9, 320e-9, 321.7e-9, 450e-9, 455e-9], 1.8)
    write("pulse_low.txt", time, low, low, fast, pulsed)
    dropped = held - square(time, [302e-9, 303.4e-9, 330e-9, 330.8e-9], 1.8)
    write("pulse_high.txt", time, held, held, fast, dropped)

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

    # 1 GHz carrier ramped 0 to 40 mV from 30 to 170 ns and back to 0 at 310 ns, sampled on its
    # peaks, with the drive level going on below zero as the bench's does; out rises 5.5 ns after
    # 15 mV going up and falls 1.5 ns after 6 mV going down
    ramp_time = np.arange(0, 365e-9, 0.125e-9)
    up = np.clip((ramp_time - 30e-9) / 140e-9, 0, 1)
    down = (310e-9 - ramp_time) / 140e-9
    drive = np.minimum(up, down)
    level = np.clip(drive, 0, 1) * 40e-3
    carrier_ramp = level * np.sin(2 * np.pi * 1e9 * ramp_time)
    trip = 30e-9 + 15e-3 / 40e-3 * 140e-9 + 5.5e-9
    release = 170e-9 + (40e-3 - 6e-3) / 40e-3 * 140e-9 + 1.5e-9
    env = 0.5 + 0.002 + level
    ref = np.full_like(env, 0.5)
    detected = square(ramp_time, [trip, release], 1.8)
    write("sens_ramp.txt", ramp_time, carrier_ramp, detected, env, ref, drive)
    false_first = square(ramp_time, [12e-9, 20e-9, trip, release], 1.8)
    write("sens_false_first.txt", ramp_time, carrier_ramp, false_first, env, ref, drive)
    write("sens_stuck.txt", ramp_time, carrier_ramp, square(ramp_time, [trip], 1.8), env, ref,
          drive)
    late = square(ramp_time, [trip, 310e-9 + 52e-9], 1.8)
    write("sens_late_release.txt", ramp_time, carrier_ramp, late, env, ref, drive)

    # the core's ramp: the same carrier up to 40 mV at 170 ns, then off; out rises 5.5 ns after
    # 15 mV, then a run whose output never rises
    core_level = 40e-3 * up * (ramp_time < 170e-9)
    core_carrier = core_level * np.sin(2 * np.pi * 1e9 * ramp_time)
    write("core_ramp.txt", ramp_time, core_carrier, square(ramp_time, [trip, 175e-9], 1.8))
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

    # a flat noise band from 2 to 4 GHz, 1 uV/rtHz, written as wrdata writes onoise_spectrum
    frequency = np.arange(0.5e9, 5e9 + 1, 10e6)
    density = np.where((frequency >= 2e9) & (frequency <= 4e9), 1e-6, 0.0)
    np.savetxt(HERE / "noise_flat.txt", np.column_stack([frequency, density]), fmt="%.8e")
    print("wrote noise_flat.txt")

    write_noise_logs()
    sheet_cases()
    crossing_cases()
    duty_cases()
    uvlo_cases()
    standby_cases()


NOISE_LOG = """\
Note: No compatibility mode selected!
v(out) = 1.776185e-07
v(vdd_hs) = 1.800000e+00
noise_section det
inoise_total = 4.317859e+05
onoise_total = 5.000000e-03
onoise_total.m.xrx.xcore.x4.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-03
onoise_total.m.xrx.xcore.x4.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.000000e-04
onoise_total.m.xrx.xcore.x4.msky130_fd_pr__nfet_01v8_lvt.id = 2.998333e-03
onoise_total_r.xpair.rpa = 2.645751e-03
onoise_total_r.xpair.rpa_1overf = 0.000000e+00
onoise_total_r.xpair.rpa_thermal = 2.645751e-03
onoise_total_r.xrx.xcore.x5.rbody = 2.000000e-03
onoise_total_r.xrx.xcore.x5.rbody_1overf = 0.000000e+00
onoise_total_r.xrx.xcore.x5.rbody_thermal = 2.000000e-03
onoise_total_r.xrx.xcore.x5.rhead = 1.000000e-03
onoise_total_r.xrx.xcore.x5.rhead_thermal = 1.000000e-03
onoise_total_r.xpair.rsb = 2.000000e-03
onoise_total_r.xpair.rsb_thermal = 2.000000e-03
noise_section cmp
onoise_total = 4.000000e-04
onoise_total.m.xrx.xcore.x46.msky130_fd_pr__nfet_01v8 = 2.400000e-04
onoise_total.m.xrx.xcore.x46.msky130_fd_pr__nfet_01v8.id = 2.400000e-04
onoise_total_r.xrx.xcore.x113.x0.rbody = 3.200000e-04
onoise_total_r.xrx.xcore.x113.x0.rbody_thermal = 3.200000e-04
noise_section end
"""


def write_noise_logs():
    """A noise log with both sections, and one whose sections are garbled."""
    (HERE / "noise_log.txt").write_text(NOISE_LOG)
    print("wrote noise_log.txt")

    # a device lost from det, and a cmp total that is not a number
    garbled = "".join(line for line in NOISE_LOG.splitlines(keepends=True) if ".xpair." not in line)
    garbled = garbled.replace("onoise_total = 4.000000e-04", "onoise_total = nan")
    (HERE / "noise_log_garbled.txt").write_text(garbled)
    print("wrote noise_log_garbled.txt")


SHEET_LIMITS = """\
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
params = {vdd_hs = 1.62}

[[spec]]
name = "delay"
figure = "link.delay_ns"
max = 25
unit = "ns"
about = "largest tPLH or tPHL"

[[spec]]
name = "bias_start"
figure = "powerup.bias_ls_ua"
min = 1
unit = "uA"
about = "bias current after the ramps; a stuck bias carries only leakage"

[[spec]]
name = "sensitivity"
figure = "sens.carrier_mv"
max = 30
samples = 3
statistic = "3sigma"
unit = "mV"
about = "smallest detected carrier"

[[spec]]
name = "cmti"
figure = "cmti.toggles"
max = 0
at = {data = [0, 1], ramp_ns = 20}
corners = ["tt"]
unit = "edges"
about = "output edges during the slew"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 12
corners = ["tt"]
unit = "mW"
about = "both supplies at tt"

[[spec]]
name = "ber"
figure = "model.ber_decades"
min = 12
unit = "decades"
about = "model: -log10 of the bit error rate"

[[spec]]
name = "delay_stretch"
figure = "link.delay_ns"
max = 15
corners = ["tt"]
stretch = true
unit = "ns"
about = "stretch: delay at tt"
"""

SHEET_CONFIG = """\
include = "tests/cases/sheet/sheet.limits.toml"

[[spec]]
name = "pre_gain"
figure = "pre_ac.gain_db_min"
min = 20
unit = "dB"
about = "preamplifier gain over the band"
"""

# Rows as values.csv lists them: delay 10 ns at tt and 17.5 ns at ss_cold, the bias 21 and
# 14 uA, mean -/+ 3 sigma of the sensitivity, two cmti cases, power at tt, the gain at both.
SHEET_VALUES = """\
row,where,value,unit,netlist
delay,tt,10.0,ns,schematic
delay,ss_cold,17.5,ns,schematic
bias_start,tt,21.0,uA,schematic
bias_start,ss_cold,14.0,uA,schematic
sensitivity,"tt, 3sigma of 3 samples",12.0,mV,schematic
sensitivity,"tt, 3sigma of 3 samples",18.0,mV,schematic
sensitivity,"ss_cold, 3sigma of 3 samples",16.0,mV,schematic
sensitivity,"ss_cold, 3sigma of 3 samples",26.0,mV,schematic
cmti,tt data=0 ramp_ns=20,0.0,edges,schematic
cmti,tt data=1 ramp_ns=20,0.0,edges,schematic
power,tt,8.25,mW,schematic
delay_stretch,tt,10.0,ns,schematic
pre_gain,tt,24.5,dB,schematic
pre_gain,ss_cold,28.5,dB,schematic
"""


def sheet_report(figures, items, notes):
    """A report.json cut down to what the datasheet reads."""
    return json.dumps({
        "verdict": "OPEN",
        "figures": {f"spec.{name}": value for name, value in figures.items()},
        "checks": {"spec": {"status": "open", "items": items, "notes": notes}},
        "inputs": {},
    }, indent=1) + "\n"


def sheet_cases():
    """A two-corner configuration and a run folder for the datasheet, plus two garbled runs."""
    sheet = HERE / "sheet"
    run = sheet / "run"
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (sheet / "sheet.limits.toml").write_text(SHEET_LIMITS)
    (sheet / "sheet.toml").write_text(SHEET_CONFIG)
    (run / "spec" / "values.csv").write_text(SHEET_VALUES)

    figures = {"delay": 17.5, "bias_start": 14.0, "sensitivity": 26.0, "cmti": 0.0,
               "power": 8.25, "delay_stretch": 10.0, "pre_gain": 24.5}
    passed = ["delay", "bias_start", "sensitivity", "cmti", "power", "pre_gain"]
    items = [{"name": name, "status": "pass", "text": ""} for name in passed]
    items.append({"name": "ber", "status": "fail", "text": "there is no [[bench]] named model",
                  "pending": "the model is not built yet"})
    notes = ["stretch row delay_stretch, met on the schematic: 10 ns (at most 15) at tt"]
    (run / "report.json").write_text(sheet_report(figures, items, notes))
    print("wrote sheet/run")

    # a report cut short, and a value that is not a number
    for name, report, values in (
            ("garbled_report", sheet_report(figures, items, notes)[:200], SHEET_VALUES),
            ("garbled_values", sheet_report(figures, items, notes),
             SHEET_VALUES.replace("17.5", "seventeen"))):
        (sheet / name / "spec").mkdir(parents=True, exist_ok=True)
        (sheet / name / "report.json").write_text(report)
        (sheet / name / "spec" / "values.csv").write_text(values)
        print(f"wrote sheet/{name}")

    # cmti at tt with env and ref: env - ref moves 5 mV with data low and 12 mV with it high
    time = np.arange(0, 300e-9, 1e-9)
    slew = np.clip((time - 100e-9) / 20e-9, 0, 1) * 1000.0
    bump = np.exp(-((time - 120e-9) / 5e-9) ** 2)
    for data, moved in ((0, 5e-3), (1, 12e-3)):
        folder = run / "spec" / "cmti" / f"tt_data_{data}_ramp_ns_20"
        folder.mkdir(parents=True, exist_ok=True)
        level = np.full_like(time, 1.8 * data)
        env = 0.5 + 0.25 * data + moved * bump
        columns = []
        for signal in (level, level, slew, env, np.full_like(time, 0.5)):
            columns += [time, signal]
        np.savetxt(folder / "cmti.txt", np.column_stack(columns), fmt="%.6e")
        (folder / "cells.spice").write_text("* rx_core, extracted by Magic\n"
                                            ".subckt rx_core sp sn out vb nb rdy vdd vss\n.ends\n")
    print("wrote sheet/run/spec/cmti")



def steps(edges, vdd, grid):
    """A 0/vdd wave toggling at each edge's middle with 1 ns ramps, starting low, and the time
    points that hold every ramp's corners on a coarse grid."""
    corners = np.concatenate([[edge - 0.5e-9, edge + 0.5e-9] for edge in edges]) if len(edges) \
        else np.array([])
    time = np.unique(np.concatenate([grid, corners]))
    points_t, points_v, level = [0.0], [0.0], 0.0
    for edge in edges:
        points_t += [edge - 0.5e-9, edge + 0.5e-9]
        points_v += [level, vdd - level]
        level = vdd - level
    points_t.append(time[-1])
    points_v.append(level)
    return time, np.interp(time, points_t, points_v)


def crossing_cases():
    """Supply-order and slow-ramp runs of the crossings, on coarse grids with exact edges."""
    grid = np.arange(0, 4e-6, 20e-9)
    pwm = [50e-9 + 500e-9 * index for index in range(8)]
    rise_late, fall_late = 10e-9, 8e-9
    follow = [edge + (rise_late if index % 2 == 0 else fall_late)
              for index, edge in enumerate(pwm) if edge > 2e-6]
    early = [500e-9, 520e-9]
    every = pwm + follow + early
    time = steps(every, 1.8, grid)[0]
    data = np.interp(time, *steps(pwm, 1.8, time))
    out = np.interp(time, *steps(early + follow, 1.8, time))
    bias_ls = np.full_like(time, 20e-6)
    bias_hs = np.full_like(time, 10e-6)
    write("order.txt", time, data, out, bias_ls, bias_hs)

    # the output never follows
    write("order_never.txt", time, data, np.zeros_like(time), bias_ls, bias_hs)

    # the low side dead: data toggles, the output stays low, then one false pulse
    write("hs_only.txt", time, data, np.zeros_like(time), bias_hs)
    write("hs_only_glitch.txt", time, data, np.interp(time, *steps(early, 1.8, time)), bias_hs)
    write("hs_only_dead.txt", time, data, np.zeros_like(time), np.full_like(time, 1e-9))

    # 100 us ramps: data held low, then toggled from 101.05 us with 10 ns rises and 8 ns falls
    pwm = [101.05e-6 + 500e-9 * index for index in range(6)]
    follow = [edge + (rise_late if index % 2 == 0 else fall_late) for index, edge in enumerate(pwm)]
    grid = np.concatenate([np.arange(0, 101e-6, 1e-6), np.arange(101e-6, 104e-6, 20e-9)])
    time = steps(pwm + follow, 1.8, grid)[0]
    data = np.interp(time, *steps(pwm, 1.8, time))
    out = np.interp(time, *steps(follow, 1.8, time))
    write("slow_ramp.txt", time, data, out, np.full_like(time, 20e-6), np.full_like(time, 10e-6))

    # the same with a false pulse in the ramps
    glitch = [50e-6, 50.02e-6]
    time = np.unique(np.concatenate([time, steps(glitch, 1.8, time)[0]]))
    data = np.interp(time, *steps(pwm, 1.8, time))
    out = np.interp(time, *steps(glitch + follow, 1.8, time))
    write("slow_ramp_glitch.txt", time, data, out, np.full_like(time, 20e-6),
          np.full_like(time, 10e-6))


def duty_cases():
    """Two 50 ns PWM pulses a microsecond apart, the outputs 0.5 and 1 ns wider."""
    data = [50e-9, 100e-9, 1050e-9, 1100e-9]
    out = [60e-9, 110.5e-9, 1060e-9, 1111e-9]
    time = steps(data + out, 1.8, np.arange(0, 1.2e-6, 20e-9))[0]
    write("duty.txt", time, np.interp(time, *steps(data, 1.8, time)),
          np.interp(time, *steps(out, 1.8, time)))

    # the second output pulse lost
    write("duty_lost.txt", time, np.interp(time, *steps(data, 1.8, time)),
          np.interp(time, *steps(out[:2], 1.8, time)))


def uvlo_ramp(time):
    """The uvlo bench's slow supply ramp to 1.8 V and back."""
    corners_t = np.array([0, 1, 81, 82, 84, 85, 165, 166]) * 1e-6
    corners_v = [0, 1.25, 1.6, 1.8, 1.8, 1.6, 1.25, 0]
    return np.interp(time, corners_t, corners_v)


def logic(time, edges, high):
    """A level that steps between 0 and high at each edge over 1 ns, starting low."""
    state = np.zeros_like(time)
    for index, edge in enumerate(edges):
        step = np.clip((time - edge) / 1e-9, 0, 1)
        state = state + step if index % 2 == 0 else state - step
    return state * high


def uvlo_cases():
    """uvlo runs: ok rises at 1.480 V and falls at 1.370 V on the ramp, 8 uA drawn at
    1.8 V, one clean edge in each creep, 2 nA in standby; then a run with chatter, a ramp
    with ok inverted and a run whose falling creep is missing."""
    on_s = 1e-6 + (1.48 - 1.25) / 0.35 * 80e-6
    off_s = 85e-6 + (1.6 - 1.37) / 0.35 * 80e-6
    time = np.unique(np.concatenate([np.arange(0, 166e-6, 200e-9),
                                     [on_s, on_s + 1e-9, off_s, off_s + 1e-9]]))
    supply = uvlo_ramp(time)
    drawn = 8e-6 * supply / 1.8
    write("uvlo_known.txt", time, supply, logic(time, [on_s, off_s], supply), drawn)
    write("uvlo_inverted.txt", time, supply, supply - logic(time, [on_s, off_s], supply), drawn)
    write("uvlo_nofall.txt", time, supply, logic(time, [on_s, off_s], supply), drawn)
    bounce = [on_s, on_s + 200e-9, on_s + 300e-9, off_s]
    time_bounce = np.unique(np.concatenate([time, np.array(bounce) + 0.5e-9]))
    supply_bounce = uvlo_ramp(time_bounce)
    write("uvlo_chatter.txt", time_bounce, supply_bounce,
          logic(time_bounce, bounce, supply_bounce), 8e-6 * supply_bounce / 1.8)

    # creeps with 50 mV of 2.8 GHz ripple, ok flipping after 5 ns and 1 ns
    fine = np.arange(0, 24e-9, 20e-12)
    ripple = 0.05 * np.sin(2 * np.pi * 2.8e9 * fine)
    rise = 1.482 + 0.01 * fine / 24e-9 + ripple
    fall = 1.368 - 0.01 * fine / 24e-9 + ripple
    for name in ("uvlo_known", "uvlo_nofall"):
        write(f"{name}_rise.txt", fine, rise, logic(fine, [5e-9], rise))
    write("uvlo_known_fall.txt", fine, fall, fall - logic(fine, [1e-9], fall))
    write("uvlo_chatter_rise.txt", fine, rise, logic(fine, [5e-9, 8e-9, 10e-9], rise))
    write("uvlo_chatter_fall.txt", fine, fall, fall - logic(fine, [1e-9], fall))

    # standby at the full supply
    slow = np.arange(0, 2e-6, 50e-9)
    for name in ("uvlo_known", "uvlo_nofall", "uvlo_chatter"):
        write(f"{name}_standby.txt", slow, np.full_like(slow, 1.8), np.full_like(slow, 2e-9))


def standby_cases():
    """Standby runs: 0.5 uA asleep, 1 mA awake; en rises at 200 ns and falls with the data high."""
    time = np.arange(0, 1.3e-6, 0.5e-9)
    current = np.where((time > 200e-9) & (time < 650e-9), 1e-3, 0.5e-6)

    # data held high: out rises 116 ns after en and falls 7 ns after en falls
    held = np.full_like(time, 1.8)
    en = square(time, [200e-9, 650e-9], 1.8)
    write("standby_high.txt", time, held, en, square(time, [316e-9, 657e-9], 1.8), current)

    # the same with a false pulse at 250 ns, before the output's rise at 316 ns
    glitch = square(time, [250e-9, 260e-9, 316e-9, 657e-9], 1.8)
    write("standby_glitch.txt", time, held, en, glitch, current)

    # 1 MHz PWM from 50 ns, en from 600 to 1250 ns: the output follows from the rise at 1050 ns
    # with 10 ns rises and 8 ns falls, then falls 7 ns after en
    pwm = square(time, [50e-9, 550e-9, 1050e-9], 1.8)
    en = square(time, [600e-9, 1250e-9], 1.8)
    current = np.where((time > 600e-9) & (time < 1250e-9), 1e-3, 0.5e-6)
    write("standby_toggle.txt", time, pwm, en, square(time, [1060e-9, 1257e-9], 1.8), current)

    # the output high while the data is low: it never follows
    inverted = square(time, [600e-9, 1058e-9], 1.8)
    write("standby_inverted.txt", time, pwm, en, inverted, current)

    # en high from the start
    write("standby_awake.txt", time, pwm, np.full_like(time, 1.8),
          square(time, [1060e-9, 1257e-9], 1.8), current)


if __name__ == "__main__":
    main()
