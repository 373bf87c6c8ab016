# Crossings

The chain is run here at conditions that the specification's ranges allow but the four locked
corners do not cover: supply states and orders, slow ramps, fast process at high temperature and
low supply, and a lower coil Q. Each run is a short transient of the whole channel with the
receiver core extracted, as in the chain benches, and is held to the specification's limits for
the chain. These runs are not part of `signoff run` and gate nothing in CI.

This file is written by `make crossings`, which runs every case with `signoff sim
benches/crossings/crossings.toml`, 3 runs at a time, and measures the waveforms with
`giliso/measure.py`. The run below was made on 2026-12-23 02:16 UTC on commit 1784ca7, with
uncommitted changes to `benches/crossings/` and `giliso/crossings.py`, by `python3 -m
giliso.crossings run`. It took 20 minutes, and every run passed. A run time is the wall time of
one `signoff sim`, the core's extraction included.

| corner | process | vdd_ls (V) | vdd_hs (V) | temperature (C) | res, cap | coil half (ohm) |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 1.8 | 27 | typical | 3.3 |
| ss_hot | ss | 1.62 | 1.62 | 125 | high | 3.3 |
| ss_cold | ss | 1.62 | 1.62 | -40 | high | 3.3 |
| ff_cold | ff | 1.98 | 1.98 | -40 | low | 3.3 |
| ff_hot | ff | 1.62 | 1.62 | 125 | low | 3.3 |
| ss_hot_q6 | ss | 1.62 | 1.62 | 125 | high | 4.4 |

## High side powered, low side dead

vdd_ls is held at 0 V throughout while vdd_hs ramps from 0 to full in 1 us. The data pin toggles
as 1 MHz PWM at 50 % from the controller's own supply (high level vdd), so the data toggles rather
than being held. Every output rise through half the full vdd_hs counts, plus one for an output
high at the start. The output peak is the highest the output reaches in the run.

| corner | output rises, at most 0 | output peak (V) | high-side bias (uA), at least 1 | data edges | verdict | run time (s) | run folder |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.2162 | 21.1 | 6 | pass | 32 | `build/crossings/hs_only/tt/spec/hs_only/tt` |
| ss_hot | 0 | 0.1863 | 21.17 | 6 | pass | 32 | `build/crossings/hs_only/ss_hot/spec/hs_only/ss_hot` |
| ss_cold | 0 | 0.2737 | 14.05 | 6 | pass | 33 | `build/crossings/hs_only/ss_cold/spec/hs_only/ss_cold` |
| ff_cold | 0 | 0.2481 | 22.46 | 6 | pass | 33 | `build/crossings/hs_only/ff_cold/spec/hs_only/ff_cold` |

## Low side first, high side 1 us later

vdd_ls ramps from 0 to full over 0 to 1 us and vdd_hs over 1 to 2 us, while the data toggles as 1
MHz PWM at 50 % with its high level on vdd_ls. The ready instant counts from the later ramp's
start, and every output rise before it is an early high.

| corner | early highs, at most 0 | ready after the later ramp (us), at most 2 | low-side bias (uA), at least 1 | high-side bias (uA), at least 1 | verdict | run time (s) | run folder |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.06 | 21.1 | 21.1 | pass | 293 | `build/crossings/order_ls_first/tt/spec/order_ls_first/tt` |
| ss_hot | 0 | 1.067 | 21.17 | 21.17 | pass | 263 | `build/crossings/order_ls_first/ss_hot/spec/order_ls_first/ss_hot` |
| ss_cold | 0 | 1.064 | 14.05 | 14.05 | pass | 247 | `build/crossings/order_ls_first/ss_cold/spec/order_ls_first/ss_cold` |
| ff_cold | 0 | 1.058 | 22.46 | 22.46 | pass | 365 | `build/crossings/order_ls_first/ff_cold/spec/order_ls_first/ff_cold` |

## High side first, low side 1 us later

vdd_hs ramps from 0 to full over 0 to 1 us and vdd_ls over 1 to 2 us, with the same data and
figures as the case above.

| corner | early highs, at most 0 | ready after the later ramp (us), at most 2 | low-side bias (uA), at least 1 | high-side bias (uA), at least 1 | verdict | run time (s) | run folder |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.06 | 21.1 | 21.1 | pass | 263 | `build/crossings/order_hs_first/tt/spec/order_hs_first/tt` |
| ss_hot | 0 | 1.063 | 21.17 | 21.17 | pass | 240 | `build/crossings/order_hs_first/ss_hot/spec/order_hs_first/ss_hot` |
| ss_cold | 0 | 1.067 | 14.05 | 14.05 | pass | 218 | `build/crossings/order_hs_first/ss_cold/spec/order_hs_first/ss_cold` |
| ff_cold | 0 | 1.058 | 22.46 | 22.46 | pass | 327 | `build/crossings/order_hs_first/ff_cold/spec/order_hs_first/ff_cold` |

## Fast process, hot, low supply

The `link` bench (the 15-bit pattern at 10 Mb/s) at ff, 125 C and 1.62 V on both sides.

| corner | errors, at most 0 | delay (ns), at most 25 | PWD (ns), at most 6 | carrier (GHz) | carrier (mV) | verdict | run time (s) | run folder |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 0 | 7.144 | 0.5718 | 2.933 | 674.2 | pass | 233 | `build/crossings/ff_hot/ff_hot/spec/link/ff_hot` |

## Coil Q 6, slow and hot: pattern

The `link` bench at ss, 125 C and 1.62 V with each coil half at 4.4 ohm (Q 6 at 2.8 GHz) in place
of 3.3 ohm (Q 8).

| corner | errors, at most 0 | delay (ns), at most 25 | PWD (ns), at most 6 | carrier (GHz) | carrier (mV) | verdict | run time (s) | run folder |
|---|---|---|---|---|---|---|---|---|
| ss_hot_q6 | 0 | 14.64 | 2.917 | 2.604 | 238.7 | pass | 207 | `build/crossings/q6_link/ss_hot_q6/spec/link/ss_hot_q6` |

## Coil Q 6, slow and hot: sensitivity

The `sens` bench at the same corner, one nominal sample without mismatch. The peak is the largest
carrier that the bench reaches at the receiver input, which must lie above the trip for the output
to rise.

| corner | carrier (mV), at most 30 | false detects, at most 0 | release (mV) | peak (mV) | verdict | run time (s) | run folder |
|---|---|---|---|---|---|---|---|
| ss_hot_q6 | 22.29 | 0 | 14.01 | 36.27 | pass | 137 | `build/crossings/q6_sens/ss_hot_q6/spec/sens/ss_hot_q6` |

## 100 us supply ramps

Both supplies ramp from 0 to full in 100 us with the data held low, so the oscillator stays off
and the run can take steps of up to 1 ns. Every output rise before the first data edge counts.
From 101 us the data toggles as 1 MHz PWM at 50 % for three periods, with its high level on
vdd_ls, and the output must follow from the first rise, within the 25 ns of the delay limit. The
delay and PWD of these toggles are shown only, because the 1 ns step moves the edges by up to 0.3
ns.

| corner | rises in the ramps, at most 0 | ready after the first rise (ns), at most 25 | early highs, at most 0 | low-side bias (uA), at least 1 | high-side bias (uA), at least 1 | delay (ns) | PWD (ns) | verdict | run time (s) | run folder |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 9.737 | 0 | 21.1 | 21.1 | 10.19 | 0.8575 | pass | 320 | `build/crossings/slow_ramp/tt/spec/slow_ramp/tt` |
| ss_cold | 0 | 16.31 | 0 | 14.05 | 14.05 | 16.57 | 1.298 | pass | 224 | `build/crossings/slow_ramp/ss_cold/spec/slow_ramp/ss_cold` |
