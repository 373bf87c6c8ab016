# giliso datasheet

giliso carries a PWM signal from the low side of a half-bridge gate driver to its high side
across an isolation barrier, on SKY130. A high input turns on a 2.8 GHz carrier in a
cross-coupled LC oscillator whose tank is the primary of two magnetically coupled resonators.
The high side amplifies the carrier at the secondary, detects its envelope and squares it up,
so the output follows the input within 5 to 10 ns. A dead low side, a lost carrier or a cut coil
leaves the output low, which keeps the high-side switch off.

All circuits are transistors on the kit's devices. The receiver core (`rx_pre`, `rx_det`,
`rx_cmp`) is drawn, and every chain figure below comes from its extracted netlist. The coils are
a lumped model, since the kit has no inductor.

## Ports and supplies

| Port | Side | Direction | Description |
|---|---|---|---|
| `in` | low | input | data, CMOS levels on `vdd_ls`, driven through 50 ohm with 1 ns edges |
| `en` | low | input | low puts the low side in standby (bias, key and oscillator off), CMOS levels on `vdd_ls` |
| `out` | high | output | data to the high-side driver, CMOS levels on `vdd_hs`, loaded by one inverter (2/4 um) and 20 fF |
| `lp`, `ln` | low | analog | primary coil, 3 nH, centre tap to `vdd_ls` |
| `sp`, `sn` | high | analog | secondary coil, 3 nH, centre tap to `vss_hs` |
| `vdd_ls`, `vss_ls` | low | supply | low-side supply and ground |
| `vdd_hs`, `vss_hs` | high | supply | high-side supply and ground |
| `nb_ls`, `nb_hs` | both | bias | each side's 20 uA bias unit, brought out for monitoring only |

Each side has its own bias, which starts by itself when its supply comes up. The output is held
low until the high side's bias is ready, and the oscillator is held off until the low side's is.
While `en` is low, the low side draws only leakage and the output is low, since no carrier is
sent. When `en` rises, the low side's bias restarts from its own start-up, as it does at
power-up, and the output follows the input once `rdy` is up. Tie `en` to `vdd_ls` if you do not
use standby.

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
The run is `bash .ci/run` on a fresh clone of commit 2fa4272 with an empty HOME, held to two
cores, which ended `SIGNOFF PASS` for both configurations. The plots below come from the same run.

<!-- begin electrical: written by make datasheet -->
Written by `make datasheet` from a run of `signoff run signoff/giliso.toml` at commit 2fa4272 (verdict PASS). The run records no commit, so the commit is the checkout's HEAD, and all 38 tracked inputs of the run match it.

| Row | Parameter | Limit | Min | Typ | Max | Source | State |
|---|---|---|---|---|---|---|---|
| `link_tt` | 15-bit pseudo-random pattern at 10 Mb/s, bits in error plus extra output edges, typical corner | ≤ 0 | – | 0 | – | extracted | met |
| `link` | 15-bit pseudo-random pattern at 10 Mb/s through the whole transistor circuit: bits in error plus extra output edges | ≤ 0 | 0 | 0 | 0 | extracted | met |
| `delay` | Largest tPLH or tPHL over the pattern, input pin 50% to output 50%, receiver core extracted | ≤ 25 ns | 5.33 | 6.55 | 9.58 | extracted | met |
| `pwd` | Largest \|output pulse width - input pulse width\| over every high and low pulse of the pattern, extracted | ≤ 6 ns | 0.198 | 0.198 | 0.594 | extracted | met |
| `cmti` | Output edges from the start of a 1 kV ground slew in 20 ns (50 kV/us) until 100 ns after its end | ≤ 0 edges | 0 | 0 | 0 | extracted | met |
| `powerup_low` | Both supplies ramp 0 to full in 1 us: output rising edges before the output follows the input | ≤ 0 edges | 0 | 0 | 0 | extracted | met |
| `powerup_ready` | From the start of the supply ramps until the output follows the input, and keeps following it | ≤ 2 us | 1.06 | 1.06 | 1.07 | extracted | met |
| `bias_ls_start` | Low-side constant-gm bias current 1 us after the ramps end; a bias stuck in its zero state carries only leakage | ≥ 1 uA | 14.1 | 21.1 | 22.5 | extracted | met |
| `bias_hs_start` | High-side constant-gm bias current 1 us after the ramps end; a bias stuck in its zero state carries only leakage | ≥ 1 uA | 14.1 | 21.1 | 22.5 | extracted | met |
| `bias_ls_loop` | Peak magnitude over frequency of the low-side bias loop's return ratio (a positive-feedback loop latches at 1) | ≤ 0.8 | 0.571 | 0.596 | 0.596 | schematic | met |
| `bias_hs_loop` | Peak magnitude over frequency of the high-side bias loop's return ratio (a positive-feedback loop latches at 1) | ≤ 0.8 | 0.571 | 0.596 | 0.596 | schematic | met |
| `sensitivity` | Smallest differential 2.8 GHz carrier (peak) at the receiver input that the output detects | ≤ 30 mV, mean + 3σ of 10 samples | 12.0 | 16.4 | 20.9 | extracted | met |
| `no_false_detect` | Output rises with no carrier at the receiver input, plus an output still high 50 ns after the carrier stops, in every mismatch sample | ≤ 0 edges, every sample | 0 | 0 | 0 | extracted | met |
| `power` | Both sides' supplies at 10 Mb/s with 50% data, 1.8 V, typical corner, on transistors | ≤ 12 mW | – | 9.70 | – | extracted | met |
| `ber` | -log10 of the bit error rate at 10 Mb/s; noise is an estimate from .noise at detector and comparator | ≥ 12 decades | 231 | 323 | 419 | model | met |
| `duty` | Worst \|output duty - input duty\| for 1 MHz PWM at 5, 30, 70 and 95% | ≤ 1 points | 0.0211 | 0.0211 | 0.0579 | model | met |
| `model_delay` | Model against transistors: larger of \|tPLH difference\| and \|tPHL difference\| at the same corner | ≤ 2 ns | 0.0783 | 0.211 | 0.354 | model | met |
| `delay_stretch` | Largest delay at the typical corner, extracted | ≤ 15 ns | – | 6.55 | – | extracted | met, stretch |
| `cmti_stretch` | No output edge while the grounds slew 1 kV in 10 ns (100 kV/us) | ≤ 0 edges | 0 | 0 | 0 | extracted | met, stretch |
| `powerup_held_low` | Both supplies ramp 0 to full in 1 us with the data held low: every output rise, plus one for an output already high | ≤ 0 edges | 0 | 0 | 0 | extracted | met |
| `trip_rise` | Rising trip at the receiver input, mean + 3 sigma | ≤ 24 mV, mean + 3σ of 10 samples | 12.0 | 16.4 | 20.9 | extracted | met |
| `trip_fall` | Falling trip at the receiver input, mean - 3 sigma | ≥ 3.3 mV, mean − 3σ of 10 samples | 4.44 | 8.15 | 11.9 | extracted | met |
| `pre_gain` | Preamplifier gain from sp/sn to ap/an inside the extracted core, the detector as its load, the least over 2.5 to 3.1 GHz, the band the carrier may take | ≥ 20 dB | 21.0 | 22.2 | 25.5 | extracted | met |
| `band` | Preamplifier gain at 2.8 GHz less its gain at 300 MHz, inside the extracted core, so that neither a stage's offset nor a ground slew's differential step is amplified | ≥ 20 dB | 21.6 | 30.3 | 36.2 | extracted | met |
| `carrier_split_low` | Carrier frequency with the low-side MIMs at -10 % and the high-side ones at +10 %, and the reverse | ≥ 2.5 GHz | 2.57 | 2.73 | 2.90 | extracted | met |
| `carrier_split_high` | Carrier frequency with the dies at opposite capacitance corners, the higher of the two | ≤ 3.1 GHz | 2.64 | 2.79 | 2.96 | extracted | met |
| `delay_fast` | Largest tPLH or tPHL over the pattern at every corner, the pattern's own seeds, extracted core | ≤ 11 ns | 5.33 | 6.55 | 9.58 | extracted | met |
| `delay_typ` | Largest tPLH or tPHL over the pattern at the typical corner, extracted core | ≤ 7.5 ns | – | 6.55 | – | extracted | met |
| `pwd_tight` | Largest \|output pulse width - input pulse width\| over the pattern at every corner, extracted core | ≤ 1.5 ns | 0.198 | 0.198 | 0.594 | extracted | met |
| `ber_margin` | -log10 of the bit error rate at 10 Mb/s at every corner, eight decades inside the specification's limit | ≥ 20 decades | 231 | 323 | 419 | model | met |
| `cmti_200` | No output edge while the grounds slew 1 kV in 5 ns (200 kV/us), either direction, data held low or high, barrier split 100/100 and 105/95 fF, until 100 ns after the slew | ≤ 0 edges | 0 | 0 | 0 | extracted | met |
| `cmp_rise` | Comparator from env - ref crossing its rising trip to the filter's input at half the supply, env - ref stepped 20 mV past each sample's own trip | ≤ 1.2 ns, every sample | 0.500 | 0.628 | 0.909 | schematic | met |
| `cmp_fall` | Comparator from env - ref crossing its falling trip to the filter's input at half the supply, env - ref released from 150 mV to zero, so the overdrive is each sample's own falling trip | ≤ 1.2 ns, every sample | 0.474 | 0.602 | 0.839 | schematic | met |
| `uvlo_on` | Supply at which the monitor's ok rises on a slow ramp up, mean + 3 sigma, high side (side 0) and low side (side 1), each on its own bias | ≤ 1.55 V, mean + 3σ of 10 samples | 1.49 | 1.51 | 1.51 | schematic | met |
| `uvlo_off` | Supply at which ok falls on a slow ramp down, mean - 3 sigma, both sides | ≥ 1.3 V, mean − 3σ of 10 samples | 1.33 | 1.35 | 1.35 | schematic | met |
| `uvlo_hyst` | V_on - V_off of each sample, mean - 3 sigma, both sides | ≥ 40 mV, mean − 3σ of 10 samples | 96.2 | 102 | 102 | schematic | met |
| `uvlo_chatter` | Ok edges beyond one rise on the ramp up (to 1.25 V in 1 us, then slowly to 1.6 V) and one fall on the way down, plus any edge but the one expected while the supply creeps 10 mV past each threshold with 50 mV of 2.8 GHz ripple | ≤ 0 edges, every sample | 0 | 0 | 0 | schematic | met |
| `standby_ua` | Low side's supply current with en low, settled from its operating point, data held high or toggling at 1 MHz | ≤ 1 uA | – | 0.00752 | – | extracted | met |
| `standby_ua_hot` | As standby_ua, at ss_hot, where leakage is highest | ≤ 10 uA | – | 0.0837 | – | extracted | met |
| `standby_exit` | From en rising until the output follows the input and keeps following it, data held high or toggling | ≤ 2 us | 0.0689 | – | 0.137 | extracted | met |
| `standby_exit_early` | Output rises the data does not ask for, from 20 ns (the comparator's undecided operating point) until the output follows after en rises | ≤ 0 edges | 0 | – | 0 | extracted | met |

Min and Max are taken over the corners (tt, ss_hot, ss_cold, ff_cold) and Typ is tt. Each corner's value is its worst over the cases and samples of the row, or the statistic that the limit names.
<!-- end electrical -->

A transistor run of 1 MHz PWM at 5 % (two 50 ns pulses, `duty` bench at tt, extracted core),
made before the receiver was rebuilt and not rerun since, gave output duties of 5.05 and
5.11 %. The model gives 0.017 points at tt and 0.054 points at ss_cold for the worst of 20000
seeded bursts.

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
| `tx_key` | 0.5 / 0.5 | 0.28 / 0.25 | 0.41 / 0.30 | 0.42 / 0.46 | 0.19 / 0.19 |
| `tx_osc` | 4.5 / 1.5 | 0.56 / 1.24 | 1.10 / 1.19 | 0.73 / 1.30 | 0.37 / 1.51 |
| `rx_pre` | 0.4 / 0.4 | 0.13 / 0.14 | 0.13 / 0.14 | 0.13 / 0.13 | 0.11 / 0.14 |
| `rx_det` | 1.0 / 1.5 | 0.13 / 1.33 | 0.20 / 1.57 | 0.23 / 1.79 | 0.14 / 0.86 |
| `rx_cmp` | 1.2 / 1.2 | 5.25 / 3.60 | 6.77 / 4.95 | 7.42 / 5.79 | 4.13 / 2.71 |
| total | 7.6 / 5.1 | 6.36 / 6.56 | 8.62 / 8.15 | 8.93 / 9.48 | 4.93 / 5.41 |

Pulse-width distortion a block, tPLH - tPHL in ns (model):

| Block | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `tx_key` | +0.0 | +0.04 | +0.11 | -0.04 | +0.00 |
| `tx_osc` | +3.0 | -0.68 | -0.09 | -0.57 | -1.14 |
| `rx_pre` | +0.0 | -0.01 | -0.01 | -0.01 | -0.03 |
| `rx_det` | -0.5 | -1.20 | -1.36 | -1.56 | -0.72 |
| `rx_cmp` | +0.0 | +1.66 | +1.82 | +1.62 | +1.41 |
| total | +2.5 | -0.20 | +0.47 | -0.55 | -0.48 |
<!-- end budget -->

The comparator still takes more than its 1.2 ns share. Most of its time is the pulse filter,
which must outlast the ground slew's false pulses (2.3 to 4.3 ns on the rising edge, `cmp_block`),
while the comparator proper takes under 1 ns. The kick has cut the oscillator's growth to 0.4 to
1.1 ns, so the total is 4.9 to 9.4 ns, against 9.58 ns at ss_cold in the transistor run. The
detector's release is the largest source of pulse-width distortion, and the filter's faster
falling edge cancels most of it.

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
| chain tPLH (ns) | 6.59 | 9.20 | 9.47 | 4.86 |
| model tPLH (ns) | 6.80 | 9.28 | 9.52 | 5.20 |
| chain tPHL (ns) | 6.54 | 8.19 | 9.57 | 5.33 |
| model tPHL (ns) | 6.56 | 8.15 | 9.48 | 5.41 |
| worst difference (ns) | 0.211 | 0.0783 | 0.0943 | 0.354 |
| growth constant (ns) | 0.266 | 0.440 | 0.381 | 0.166 |
| quenched decay (ns) | 0.257 | 0.295 | 0.318 | 0.344 |
| carrier at sp-sn (mV) | 413 | 359 | 222 | 505 |
| rising trip at sp-sn (mV) | 14.0 | 17.7 | 9.99 | 14.5 |
| falling trip at sp-sn (mV) | 12.0 | 14.5 | 7.17 | 12.8 |
| noise at ap-an (mV rms) | 4.89 | 6.01 | 4.76 | 3.76 |
| poly resistors' share at ap-an (%) | 10.4 | 10.1 | 10.9 | 10.9 |
| noise at env-ref (uV rms) | 380 | 451 | 311 | 339 |
| poly resistors' share at env-ref (%) | 23.3 | 21.3 | 22.7 | 24.4 |
| -log10 bit error rate (estimate) | 323 | 320 | 231 | 419 |
| log10 of start-up misses a bit | -2.42e+03 | -323 | -508 | -4.73e+04 |
| log10 of false rises a bit | -323 | -319 | -230 | -418 |
| worst duty error (points) | 0.0211 | 0.0521 | 0.0579 | 0.0477 |
<!-- end model -->

The bit error rate is an estimate. Its noise comes from `.noise` at the receiver's idle operating
point, because ngspice has no periodic noise analysis. It counts, per bit at 10 Mb/s, the noise
envelope at `ap`/`an` crossing the rising trip with no carrier (Rice's rate over the noise's rms
bandwidth), the noise at `env`/`ref` crossing the comparator's margin in either direction, false
falls with the carrier on, and bursts whose seed is so small that the output would rise later
than the 25 ns delay limit. With the kick, the start-up term lies hundreds of decades down, and
the noise envelope crossing the rising trip sets the rate at every corner. The poly resistors make 10 to 11 % of the noise power at `ap`/`an`
and 21 to 24 % at `env`/`ref`.

## Supply monitors and standby

Each side has a supply monitor, `hs_uvlo` and `ls_uvlo`, whose `ok` rises once the supply passes
V_on and falls again below V_off while the bias's `rdy` is high. On a slow supply ramp from zero,
`ok` can pulse high well below V_on while `rdy` is still low, so use `ok` only together with `rdy`.
The reference is a 1:24 pair of the kit's vertical pnps, and the trip sits where a poly divider of
the supply puts the pair at 1.21 times a bandgap voltage. MIM caps from the divider's top hand the
pair's gates their share of a supply step at once, so `ok` falls 14 to 31 ns after the supply
crosses V_off on a 10 ns dip to 1.0 V, and rises 0.78 to 1.02 us after a 1 us supply ramp starts
(`uvlo_powerup`, no mismatch, schematic, f046c5a). The monitors are built and judged on their own
biases (`uvlo`), but they are not yet wired into the channel, so the output does not yet follow
them.

The `uvlo` rows of the table above come from the full run on 2fa4272, before the monitors'
comparator was rebuilt for speed. The `uvlo_chatter` row's parameter text was set to the
configuration's present wording after that run; its figures are that run's. The table below is of
the rebuilt monitors, from `signoff sim signoff/giliso.toml uvlo --corner tt,ss_hot,ss_cold,ff_cold`
on f046c5a with the configuration's mismatch draw. The mean V_on of 10 samples lies between 1.466
and 1.486 V over the corners and sides, and the mean V_off between 1.361 and 1.383 V.

| Figure | Min | Max | Source |
|---|---|---|---|
| V_on, mean + 3 sigma of 10 samples, each corner and side | 1.428 V | 1.526 V | schematic |
| V_off, mean - 3 sigma | 1.325 V | 1.419 V | schematic |
| hysteresis, mean - 3 sigma | 80.6 mV | 132.9 mV | schematic |
| `ok` edges beyond the expected ones, with 50 mV of 2.8 GHz ripple | 0 | 0 | schematic |
| supply current with `ok` high, tt, 20 runs | 14.2 uA | 15.0 uA | schematic |
| `ls_uvlo` supply current with `en` low, tt, 20 runs | 0.87 nA | 1.38 nA | schematic |

With `en` low the low side's bias, key and oscillator are off. The table comes from `standby`,
the whole channel with the extracted core, asleep from its operating point and woken at 0.2 us,
in the full run on 2fa4272.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| low side's supply current asleep, data high / toggling (uA) | 0.0049 / 0.0075 | 0.080 / 0.084 | 0.00006 / 0.0023 | 0.0015 / 0.0035 |
| `out` low after `en` falls with the data high (ns) | 6.47 | 8.20 | 9.53 | 5.28 |
| following the input after `en` rises (us) | 0.116 | 0.205 | 0.137 | 0.069 |
| output rises the data does not ask for | 0 | 0 | 0 | 0 |

`out` falls after `en` within the falling delay of the same corner (6.54 ns at tt, 9.57 ns at
ss_cold in `link`). At the standby operating point, 30 of the 33 low-side nodes sit within
0.1 V of a rail. The other three are each held by a conducting device: the bias loop's diode
node `n1` at 0.14 to 0.22 V, the input stage's cut-off foot at 1.13 to 1.56 V with the data high,
and the oscillator's tail at 1.24 to 1.66 V, the pair's common source under gates at vdd.
These levels come from the operating points that `standby` writes (`standby_nodes.raw`); no row
judges them.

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

The drawn receiver core, 236.5 x 73.3 um.

## Crossings

The conditions between the corners were run once outside CI with `make crossings`, before the
receiver was rebuilt, each a short run of the whole channel with the extracted core: the high side powered with the low side dead,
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
- The crossings above have not been rerun on the rebuilt receiver.
- The zero-seed control run of `link` no longer shows a kT/C start, since the kick seeds every
  burst. It is listed in `signoff/pending`.
- Before its bias starts, `out` drifts up to 0.19 to 0.27 V while the high-side supply ramps,
  a third of the supply at that instant. It stays under the next inverter's threshold and is not
  counted as an output rise.
- The DC-state refresh for long idle periods is not built.
- The supply monitors are not wired into the channel, and the brown-out bench is not built; both
  stand in `signoff/pending`. The monitors' timing above is from the nominal circuit only.
