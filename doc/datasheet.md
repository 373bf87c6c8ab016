# giliso datasheet

giliso carries a PWM signal from the low side of a half-bridge gate driver to its high side
across an isolation barrier, on SKY130. A high input turns on a 2.8 GHz carrier in a
cross-coupled LC oscillator whose tank is the primary of two magnetically coupled resonators.
The high side amplifies the carrier at the secondary, detects its envelope and squares it up,
so the output follows the input within 8 to 18 ns. A dead low side, a lost carrier or a cut coil
leaves the output low, which keeps the high-side switch off.

All circuits are transistors on the kit's devices. The receiver core (`rx_pre`, `rx_det`,
`rx_cmp`) is drawn, and every chain figure below comes from its extracted netlist. The coils are
a lumped model, since the kit has no inductor.

## Ports and supplies

| Port | Side | Direction | Description |
|---|---|---|---|
| `in` | low | input | data, CMOS levels on `vdd_ls`, driven through 50 ohm with 1 ns edges |
| `out` | high | output | data to the high-side driver, CMOS levels on `vdd_hs`, loaded by one inverter (2/4 um) and 20 fF |
| `lp`, `ln` | low | analog | primary coil, 3 nH, centre tap to `vdd_ls` |
| `sp`, `sn` | high | analog | secondary coil, 3 nH, centre tap to `vss_hs` |
| `vdd_ls`, `vss_ls` | low | supply | low-side supply and ground |
| `vdd_hs`, `vss_hs` | high | supply | high-side supply and ground |
| `nb_ls`, `nb_hs` | both | bias | each side's 20 uA bias unit, brought out for monitoring only |

Each side has its own bias, which starts by itself when its supply comes up. The output is held
low until the high side's bias is ready, and the oscillator is held off until the low side's is.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply, each side | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| data rate (pattern) | | | 10 | Mb/s |
| PWM frequency, 5 to 95 % duty | | 1 | | MHz |
| supply ramp time | | 1 | 100 | us |
| ground slew between the sides | | | 50 | kV/us |
| coil | | 3 nH, Q 8, k 0.3 | | |
| barrier capacitance, split across the coil ends | | 200 | | fF |

The four corners of the sign-off are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V,
-40 C) and ff_cold (1.98 V, -40 C), with the resistor and capacitor corners following the process.

## Electrical characteristics

The table below is written by `make datasheet` from the whole sign-off run that it names. Min,
typical and max are over the four corners, and for a mismatch row the side its statistic judges.
The source column tells whether a figure comes from the extracted core, a schematic or the model.
The run is `bash .ci/run` on a fresh clone of commit cb7a030 with an empty HOME, which ended
`SIGNOFF PASS` for both configurations. The plots below come from the same run.

<!-- begin electrical: written by make datasheet -->
Written by `make datasheet` from /tmp/ci/main/build/signoff/giliso (verdict PASS). The run records no commit; HEAD is cb7a030, and all 31 tracked inputs of the run match it.

| Row | Parameter | Limit | Min | Typ | Max | Source | State |
|---|---|---|---|---|---|---|---|
| `link_tt` | 15-bit pseudo-random pattern at 10 Mb/s, bits in error plus extra output edges, typical corner | ≤ 0 | – | 0 | – | extracted | met |
| `link` | 15-bit pseudo-random pattern at 10 Mb/s through the whole transistor circuit: bits in error plus extra output edges | ≤ 0 | 0 | 0 | 0 | extracted | met |
| `delay` | Largest tPLH or tPHL over the pattern, input pin 50% to output 50%, receiver core extracted | ≤ 25 ns | 8.60 | 10.2 | 17.4 | extracted | met |
| `pwd` | Largest \|output pulse width - input pulse width\| over every high and low pulse of the pattern, extracted | ≤ 6 ns | 1.09 | 1.09 | 2.00 | extracted | met |
| `cmti` | Output edges from the start of a 1 kV ground slew in 20 ns (50 kV/us) until 100 ns after its end | ≤ 0 edges | 0 | 0 | 0 | extracted | met |
| `powerup_low` | Both supplies ramp 0 to full in 1 us: output rising edges before the output follows the input | ≤ 0 edges | 0 | 0 | 0 | extracted | met |
| `powerup_ready` | From the start of the supply ramps until the output follows the input, and keeps following it | ≤ 2 us | 1.06 | 1.06 | 1.07 | extracted | met |
| `bias_ls_start` | Low-side constant-gm bias current 1 us after the ramps end; a bias stuck in its zero state carries only leakage | ≥ 1 uA | 14.1 | 21.1 | 22.5 | extracted | met |
| `bias_hs_start` | High-side constant-gm bias current 1 us after the ramps end; a bias stuck in its zero state carries only leakage | ≥ 1 uA | 14.1 | 21.1 | 22.5 | extracted | met |
| `bias_ls_loop` | Peak magnitude over frequency of the low-side bias loop's return ratio (a positive-feedback loop latches at 1) | ≤ 0.8 | 0.571 | 0.596 | 0.596 | schematic | met |
| `bias_hs_loop` | Peak magnitude over frequency of the high-side bias loop's return ratio (a positive-feedback loop latches at 1) | ≤ 0.8 | 0.571 | 0.596 | 0.596 | schematic | met |
| `sensitivity` | Smallest differential 2.8 GHz carrier (peak) at the receiver input that the output detects | ≤ 30 mV, mean + 3σ of 10 samples | 14.9 | 18.9 | 25.0 | extracted | met |
| `no_false_detect` | Output rises with no carrier at the receiver input, plus an output still high 50 ns after the carrier stops, in every mismatch sample | ≤ 0 edges, every sample | 0 | 0 | 0 | extracted | met |
| `power` | Both sides' supplies at 10 Mb/s with 50% data, 1.8 V, typical corner, on transistors | ≤ 12 mW | – | 8.44 | – | extracted | met |
| `ber` | -log10 of the bit error rate at 10 Mb/s; noise is an estimate from .noise at detector and comparator | ≥ 12 decades | 13.2 | 36.7 | 69.9 | model | met |
| `duty` | Worst \|output duty - input duty\| for 1 MHz PWM at 5, 30, 70 and 95% | ≤ 1 points | 0.128 | 0.130 | 0.379 | model | met |
| `model_delay` | Model against transistors: larger of \|tPLH difference\| and \|tPHL difference\| at the same corner | ≤ 2 ns | 0.301 | 0.301 | 0.671 | model | met |
| `delay_stretch` | Largest delay at the typical corner, extracted | ≤ 15 ns | – | 10.2 | – | extracted | met, stretch |
| `cmti_stretch` | No output edge while the grounds slew 1 kV in 10 ns (100 kV/us) | ≤ 0 edges | 0 | 0 | 0 | extracted | met, stretch |
| `powerup_held_low` | Both supplies ramp 0 to full in 1 us with the data held low: every output rise, plus one for an output already high | ≤ 0 edges | 0 | 0 | 0 | extracted | met |
| `trip_rise` | Rising trip at the receiver input, mean + 3 sigma | ≤ 26 mV, mean + 3σ of 10 samples | 14.9 | 18.9 | 25.0 | extracted | met |
| `trip_fall` | Falling trip at the receiver input, mean - 3 sigma | ≥ 3 mV, mean − 3σ of 10 samples | 3.88 | 7.06 | 10.8 | extracted | met |
| `pre_gain` | Preamplifier gain from sp/sn to ap/an, the least over 2.5 to 3.1 GHz, the band the carrier may take | ≥ 20 dB | 22.8 | 24.7 | 28.5 | schematic | met |
| `band` | Preamplifier gain at 2.8 GHz less its gain at 300 MHz, so that neither a stage's offset nor a ground slew's differential step is amplified | ≥ 20 dB | 23.0 | 31.4 | 37.1 | schematic | met |
| `carrier_split_low` | Carrier frequency with the low-side MIMs at -10 % and the high-side ones at +10 %, and the reverse | ≥ 2.5 GHz | 2.58 | 2.73 | 2.90 | extracted | met |
| `carrier_split_high` | Carrier frequency with the dies at opposite capacitance corners, the higher of the two | ≤ 3.1 GHz | 2.64 | 2.79 | 2.97 | extracted | met |

Min and Max are taken over the corners (tt, ss_hot, ss_cold, ff_cold) and Typ is tt. Each corner's value is its worst over the cases and samples of the row, or the statistic that the limit names.
<!-- end electrical -->

A transistor run of 1 MHz PWM at 5 % (two 50 ns pulses, `duty` bench at tt, extracted core)
gives output duties of 5.05 and 5.11 %, 0.11 points over the input at worst. The model gives
0.13 points at tt for the worst of 20000 seeded bursts.

## Block budget

The model splits each edge into blocks at the receiver's own trips: the key delay, the burst's
growth from its seed to the rising trip at `sp`/`sn` (or its quenched decay from the full carrier
to the falling trip), the preamplifier's delay to the same trips at `ap`/`an`, the detector's
delay until `env` - `ref` crosses the comparator's trip, and the comparator with its pulse
filter and buffer. The growth is shown for the median seed. The budget column is the plan's.

<!-- begin budget: written by make datasheet -->
Delay a block, tPLH / tPHL in ns (model):

| Block | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `tx_key` | 0.5 / 0.5 | 0.28 / 0.24 | 0.41 / 0.29 | 0.42 / 0.46 | 0.19 / 0.18 |
| `tx_osc` | 4.5 / 1.5 | 2.42 / 1.27 | 3.71 / 1.27 | 3.50 / 1.44 | 1.67 / 1.58 |
| `rx_pre` | 0.4 / 0.4 | 0.12 / 0.12 | 0.12 / 0.14 | 0.14 / 0.14 | 0.11 / 0.12 |
| `rx_det` | 1.0 / 1.5 | 0.13 / 1.43 | 0.22 / 1.57 | 0.24 / 1.91 | 0.17 / 0.96 |
| `rx_cmp` | 1.2 / 1.2 | 6.50 / 7.17 | 6.86 / 8.69 | 11.44 / 11.45 | 5.56 / 5.85 |
| total | 7.6 / 5.1 | 9.45 / 10.24 | 11.33 / 11.96 | 15.73 / 15.41 | 7.71 / 8.69 |

Pulse-width distortion a block, tPLH - tPHL in ns (model):

| Block | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `tx_key` | +0.0 | +0.04 | +0.12 | -0.04 | +0.01 |
| `tx_osc` | +3.0 | +1.16 | +2.45 | +2.06 | +0.09 |
| `rx_pre` | +0.0 | -0.00 | -0.01 | -0.01 | -0.01 |
| `rx_det` | -0.5 | -1.30 | -1.35 | -1.67 | -0.79 |
| `rx_cmp` | +0.0 | -0.67 | -1.83 | -0.02 | -0.28 |
| total | +2.5 | -0.78 | -0.63 | +0.32 | -0.98 |
<!-- end budget -->

The comparator takes far more than its share at every corner. Its 3 ns pulse filter, added to
reject the ground slew's ringing, delays both edges equally, and its 13 uA output stage is slow
at -40 C. The total still stays under the 25 ns limit, with 17.4 ns at ss_cold in the transistor
run. The detector's release is the largest source of pulse-width distortion, and the
oscillator's growth, which is longer than its quenched decay, cancels most of it.

## The model

`giliso/model.py` computes each edge as

    tPLH = t_key,r + t_start + tau_g ln(V_trip,r / V_seed) + t_pre,r + t_det,r + t_cmp,r
    tPHL = t_key,f + t_stop  + tau_d ln(A / V_trip,f)      + t_pre,f + t_det,f + t_cmp,f

where V_seed is the carrier that the tanks' kT/C charge leaves in the growing mode at the key
edge. It is Rayleigh distributed, so the growth term is the start-up jitter. The `model` bench
takes every parameter from three runs at the corner in hand: the transmitter keyed twice into
the pair and the receiver (the second burst seeded ten times harder, for tau_g), the receiver
driven with a burst of the same growth and decay and then with a slow ramp (for the trips and
each block's lag), and `.noise` at `ap`/`an` and at `env`/`ref`. It then runs two bursts through
the whole chain and compares each edge with the model's, for the same seeds.

<!-- begin model: written by make datasheet -->
| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| chain tPLH (ns) | 9.95 | 12.3 | 16.7 | 8.19 |
| model tPLH (ns) | 9.65 | 11.7 | 16.1 | 7.82 |
| chain tPHL (ns) | 10.2 | 12.1 | 15.4 | 8.62 |
| model tPHL (ns) | 10.2 | 12.0 | 15.4 | 8.69 |
| worst difference (ns) | 0.301 | 0.640 | 0.671 | 0.373 |
| growth constant (ns) | 0.372 | 0.613 | 0.633 | 0.216 |
| quenched decay (ns) | 0.243 | 0.319 | 0.329 | 0.337 |
| carrier at sp-sn (mV) | 414 | 361 | 224 | 504 |
| rising trip at sp-sn (mV) | 17.0 | 21.9 | 13.7 | 16.2 |
| falling trip at sp-sn (mV) | 9.65 | 12.4 | 5.34 | 9.43 |
| noise at ap-an (mV rms) | 5.10 | 6.21 | 4.96 | 3.92 |
| poly resistors' share at ap-an (%) | 10.4 | 10.1 | 11.0 | 11.0 |
| noise at env-ref (uV rms) | 392 | 470 | 322 | 345 |
| poly resistors' share at env-ref (%) | 22.6 | 20.6 | 22.1 | 23.9 |
| -log10 bit error rate (estimate) | 36.7 | 19.8 | 13.2 | 69.9 |
| log10 of start-up misses a bit | -36.4 | -19.5 | -12.9 | -69.6 |
| log10 of false rises a bit | -485 | -486 | -442 | -572 |
| worst duty error (points) | 0.130 | 0.273 | 0.379 | 0.128 |
<!-- end model -->

The bit error rate is an estimate. Its noise comes from `.noise` at the receiver's idle operating
point, because ngspice has no periodic noise analysis. It counts, per bit at 10 Mb/s, the noise
envelope at `ap`/`an` crossing the rising trip with no carrier (Rice's rate over the noise's rms
bandwidth), the noise at `env`/`ref` crossing the comparator's margin in either direction, false
falls with the carrier on, and bursts whose seed is so small that the output would rise later
than the 25 ns delay limit. The last term sets the rate at every corner. The noise terms lie
hundreds of decades lower. The poly resistors make 10 to 11 % of the noise power at `ap`/`an`
and 21 to 24 % at `env`/`ref`.

## Curves

![pattern at tt](link_tt.png)

The 15-bit pattern at tt: input, carrier at the receiver input, `env` and `ref`, and output.

![delay and PWD over corners](delay_corners.png)

Every edge's delay and every pulse's width error in the pattern run at each corner.

![sensitivity samples](sensitivity.png)

Rising and falling trips at the receiver input of each mismatch sample, with the limits on the
mean plus or minus 3 sigma.

![CMTI ramp](cmti.png)

A 1 kV ground slew in 20 ns with the output held, the case whose output moves most.

![power-up](powerup.png)

Both supplies ramping in 1 us with the data toggling, and the instant the output follows.

![drawn receiver core](rx_core_layout.png)

The drawn receiver core, 208.7 x 67.5 um.

## Crossings

The conditions between the corners were run once outside CI with `make crossings`, each a short
run of the whole channel with the extracted core: the high side powered with the low side dead,
each supply order with the other side 1 us late, fast process at 125 C and 1.62 V, coil Q 6 at
125 C on the slow process, and 100 us supply ramps. All 17 runs passed. The figures and run
folders are in [crossings.md](crossings.md).

| Case | Worst figure |
|---|---|
| low side dead | no output rise at any corner |
| low side first, high side 1 us later | ready 1.067 us after the later ramp starts, no early high |
| high side first, low side 1 us later | ready 1.067 us after the later ramp starts, no early high |
| ff, 125 C, 1.62 V, pattern | no error, delay 7.14 ns, PWD 0.57 ns |
| coil Q 6, ss, 125 C, 1.62 V, pattern | no error, delay 14.6 ns, PWD 2.92 ns, carrier 2.60 GHz |
| coil Q 6, ss, 125 C, 1.62 V, sensitivity | 22.3 mV, no false detection |
| 100 us ramps, tt and ss_cold | no output rise during the ramps, follows from the first data edge |

## Estimates and open items

- The bit error rate is an estimate from `.noise`, as described above.
- The extracted preamplifier alone rejects 300 MHz by 19.5 dB at ss_hot, 0.5 dB short of the
  20 dB that the `band` row holds on its schematic. It is listed in `signoff/pending`.
- The zero-seed control run of `link` starts within a bit, because the solver's own asymmetry at
  the key edge seeds the tank. It is listed in `signoff/pending`.
- Before its bias starts, `out` drifts up to 0.19 to 0.27 V while the high-side supply ramps,
  a third of the supply at that instant. It stays under the next inverter's threshold and is not
  counted as an output rise.
- The DC-state refresh for long idle periods is not built.
