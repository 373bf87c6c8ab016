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

<!-- begin electrical: written by make datasheet -->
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
