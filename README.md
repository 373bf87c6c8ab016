# giliso

giliso is the signal channel of an isolated half-bridge gate driver on SKY130. The low side keys a
2.8 GHz cross-coupled LC oscillator whose tank is the primary of a magnetically coupled resonator
pair. The high side amplifies the carrier, detects its envelope and squares it up into the
high-side output, so a high input turns the carrier on and the output follows within nanoseconds.

```
 in -50R-> tx_key -key-> tx_osc =lp/ln= resonator_pair =sp/sn=> rx_pre -ap/an-> rx_det -env/ref-> rx_cmp -> out
           ^ rdy,en      ^ nb,en    lct to vdd_ls      sct to vss_hs  ^ vb,nb        ^ nb              ^ nb,rdy
 en ---> ls_bias --------+                                      hs_bias -------------+-----------------+
```

Every block is a hand-written SKY130 subcircuit in `cells/`, and the levels above it are in
`top/` (`tx`, `rx_core`, `rx`, `giliso`). The pair is a lumped model in `channel/`, since the kit
has no inductor model. The receiver core (`rx_pre`, `rx_det`, `rx_cmp`) is drawn, and every chain
bench in `benches/` runs its extracted netlist with the rest as transistors, so the whole circuit
from the data pin to the output is transistors.

| block | what it is | current at tt, 1.8 V |
|---|---|---|
| `ls_bias`, `hs_bias` | constant-gm loop (`cgm_core`) with a start-up that conducts at DC, `rdy` once the loop runs; `hs_bias` adds `vb`, a replica of the preamplifier's first stage; `ls_bias` holds its loop off, its start-up and its supply sense open while `en` is low | 71 and 88 uA |
| `tx_key` | input inverter with a keeper for hysteresis, `key` = in AND rdy AND en; the input inverter is cut off while `en` is low | a few uA at 10 Mb/s |
| `tx_osc` | cross-coupled nfet pair, 2 mA tail switched by `key`, pfet quench across the tank while `key` is low, a fixed differential kick into the tank at the rising `key` edge; the tail's re-mirror is off while `en` is low | 2.0 mA keyed, 0.12 mA while awake |
| `rx_pre` | tuning MIM as two anti-parallel halves, AC coupling, three lvt differential stages with one tail a side and a capacitor between the sources, so no gain at DC | 3.1 mA |
| `rx_det` | AC-coupled source-follower max detector (`env`) and its replica fed from the gates' midpoint (`ref`) | 1.01 mA with `rx_cmp` |
| `rx_cmp` | Schmitt comparator at a 480 uA tail with designed trip currents, a pulse filter of two complementary RC nodes (2.3 to 4.3 ns rising, 1.3 to 2.7 ns falling, `cmp_block` first sample at each corner, schematic), output held low until `rdy` has settled | |
| `hs_uvlo`, `ls_uvlo` | supply monitors: a 1:24 pnp bandgap reference on a poly divider of the side's supply with MIM speed-up caps, a cascoded pair into resistor loads, two more stages and a Schmitt inverter; hysteresis from switching both ends of the divider, `ok` valid only while the bias's `rdy` is high, since on a slow ramp from zero it can pulse high well below V_on; `ls_uvlo` has `en`. Run on their own biases in `uvlo`, not yet wired into the channel | 14.2 to 15.0 uA each with `ok` high (`uvlo`, 10 samples, schematic, f046c5a) |

## The drawn core

`layout/rx_core.py` draws `rx_core` with gdstk as one cell of 236.5 x 73.3 um, with `rx_pre`,
`rx_det` and `rx_cmp` as subcells joined by mirror-image wires. The input pairs are
interdigitated with dummies at the row ends, the detector's followers are common-centroid, and
every differential half is the mirror image of the other. Each nfet group has a p-tap ring and
each pfet group an n-well ring, on one substrate ground. `make layout` writes
`build/gds/rx_core.gds`, and `signoff run signoff/rx_core.toml` checks it in Magic and KLayout
DRC, matches it in netgen LVS, extracts its capacitance and runs the `core` bench on it.

![drawn receiver core](doc/rx_core_layout.png)

The picture is written by `make layout-plot`.

## Results

The table comes from a whole `signoff run signoff/giliso.toml` on commit 2fa4272 (`bash .ci/run`
on a fresh clone, empty HOME, held to two cores with `taskset -c 2,3`), with every chain row on
the extracted receiver core. Every row of the configuration was met, and the four planted faults
were caught. The datasheet, `doc/datasheet.md`, is filled from the same run (`make datasheet`).
The supply monitors are judged on their own biases only, since they are not yet wired into the
channel. Their comparator was rebuilt for speed after that run, so the four `uvlo` rows come from
`signoff sim signoff/giliso.toml uvlo --corner tt,ss_hot,ss_cold,ff_cold` on commit f046c5a,
with the configuration's mismatch draw.

| row | limit | worst | where | state |
|---|---|---|---|---|
| `link_tt`, `link`: bit errors of the PRBS4 pattern | 0 | 0 | every corner | met, extracted |
| `delay`, `delay_fast`: largest tPLH or tPHL | 25 ns, 11 ns | 9.58 ns (5.33 to 9.58) | ss_cold | met, extracted |
| `delay_typ`, stretch `delay_stretch` at tt | 7.5 ns, 15 ns | 6.54 ns | tt | met, extracted |
| `pwd`, `pwd_tight`: pulse-width distortion | 6 ns, 1.5 ns | 0.59 ns (0.19 to 0.59) | ss_cold | met, extracted |
| `cmti`, `cmti_stretch`, `cmti_200`: output edges at 1 kV in 20, 10 and 5 ns | 0 | 0 | every corner and case | met, extracted |
| `powerup_low`, `powerup_ready` | 0, 2 us | 0, 1.069 us | ss_hot | met, extracted |
| `powerup_held_low` | 0 | 0 | every corner | met, extracted |
| `sensitivity`, `trip_rise`: rising trip, mean + 3 sigma of 10 samples | 30 mV, 24 mV | 20.90 mV | ss_hot | met, extracted |
| `trip_fall`: falling trip, mean - 3 sigma | at least 3.3 mV | 4.44 mV | ss_cold | met, extracted |
| `no_false_detect` | 0 | 0 | all 40 samples | met, extracted |
| `power` at tt | 12 mW | 9.70 mW | tt | met, extracted |
| `ber`, `ber_margin`: error rate at 10 Mb/s | at least 12, 20 decades | 231 decades | ss_cold | met, model |
| `model_delay`, `duty` | 2 ns, 1 point | 0.35 ns, 0.058 points | ff_cold, ss_cold | met, model |
| `bias_ls_loop`, `bias_hs_loop` | 0.8 | 0.596 | tt | met, schematic |
| `pre_gain`, `band`: inside the extracted core | at least 20 dB | 20.99 dB, 21.63 dB | ff_cold, ss_hot | met, extracted |
| `carrier_split_low`, `_high` | 2.5 to 3.1 GHz | 2.57 to 2.96 GHz | ss_cold, ff_cold | met, extracted |
| `cmp_rise`, `cmp_fall`: comparator to the filter's input, 10 samples | 1.2 ns | 0.91 ns, 0.84 ns | ss_cold | met, schematic |
| `uvlo_on`: monitor's rising threshold, mean + 3 sigma of 10 samples, both sides | 1.55 V | 1.526 V (1.428 to 1.526) | ss_hot, low side | met, schematic, f046c5a |
| `uvlo_off`: falling threshold, mean - 3 sigma | at least 1.30 V | 1.325 V (1.325 to 1.419) | ss_hot, low side | met, schematic, f046c5a |
| `uvlo_hyst`, `uvlo_chatter`: hysteresis, extra `ok` edges with 50 mV of 2.8 GHz ripple | at least 40 mV, 0 | 80.6 mV, 0 | ss_cold, high side | met, schematic, f046c5a |
| `standby_ua`, `standby_ua_hot`: low side with `en` low, data high or toggling | 1 uA at tt, 10 uA at ss_hot | 0.0075 uA, 0.084 uA | tt, ss_hot | met, extracted |
| `standby_exit`, `standby_exit_early`: following after `en` rises | 2 us, 0 | 0.137 us, 0 | ss_cold | met, extracted |

`signoff run signoff/rx_core.toml` on the same commit ended SIGNOFF PASS (DRC, LVS, extraction,
`core`, both faults caught). The whole `bash .ci/run` took 73 minutes of wall time on its two
cores, 4313 s of it for the `giliso` rows and faults, while other jobs ran on the machine's other
cores. Its wall-time table, one core a run, sums 156.2 core-minutes for the whole sign-off, within
the 180 that CI may take: 121.2 for the `giliso` rows (cmti 32.5, sens 22.9, powerup 14.3, link
14.0, standby 10.3), 33.5 for its four planted faults and 1.5 for `rx_core`. Its longest run is
291 s (`link` at one corner), under the 5 minutes a run may take.

The planted faults are patches in `tests/faults/`: a constant-gm loop drawn 1:1 instead of 4:1
(caught by `bias_ls_loop`), the model's growth time with its log turned upside down
(`model_delay`), the comparator's second tail left at its former 32 um (`cmp_fall`), the high-side
monitor's hysteresis switches tied off (`uvlo_hyst`), and, in
`signoff/rx_core.toml`, the first stage's n-side source on the p-side node and a missing row of
contacts in the device cells (both `lvs`).

The figures of single benches at tt (`signoff sim signoff/giliso.toml BENCH --corner tt`), run before the receiver was rebuilt, except where a row says otherwise. They were not rerun on 2fa4272:

| figure | value | bench |
|---|---|---|
| 5 % PWM at 1 MHz: output duty of two pulses | 5.05 and 5.11 %, extracted core | `duty` |
| carrier at the RX input | 2.771 GHz, 414 mV differential peak, extracted core | `link` |
| preamplifier gain at 2.8 GHz and rejection at 300 MHz | 25.0 dB and 31.4 dB, schematic | `pre_ac` |
| comparator trips at ap/an, rising and falling | 260 and 122 mV differential peak, schematic | `det_block` |
| detector and comparator attack and release, pulse filter included | 5.4 and 5.6 ns, schematic | `det_block` |
| rebuilt comparator, trip to the filter's input, rise at 20 mV overdrive and fall, 10 samples at every corner | 0.46 to 0.91 ns and 0.36 to 0.84 ns, schematic, full run on 2fa4272 | `cmp_block` |
| key delay, rising and falling | 0.29 and 0.25 ns, schematic | `bias_block` |
| bias loop gain and current | 0.596 at 19.9 uA, schematic | `bias_ls` |

![link run at tt](doc/link_tt.png)

The plot shows the start of the pattern at tt with the extracted core (`make link-plot`).

## Commands

Set up, draw the core and run the pattern through the whole channel at tt, which writes
`doc/link_tt.png`:

    python3 -m pip install numpy scipy matplotlib pytest gdstk && make link-plot

Run the tests:

    make check

Other jobs: `make sim BENCH=cmti CORNER=ff_cold` runs one bench at one corner, `make layout`
draws the receiver core into `build/gds/rx_core.gds`, `make layout-plot` writes its picture,
`make tables` writes the gm/ID and inverter delay tables in `tables/`, `make stimulus` writes the
pattern and seed stimulus of the chain benches, `make cases` writes the measurement test inputs,
`make ac` prints the pair's modes with ideal tank stand-ins, then the preamplifier's gain and
the modes with the cells (`pre_ac`), and `make sim BENCH=model` runs the channel's model at one
corner. After a whole `signoff run signoff/giliso.toml`, `make datasheet` writes the datasheet's
plots and fills its tables from that run (`RUN=` names another run folder), and `make crossings`
runs the conditions between the corners and writes `doc/crossings.md`; neither is part of CI.

## Sign-off

The project needs the `signoff` command (`signoff run signoff/giliso.toml` and `signoff run
signoff/rx_core.toml`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failing item is on the pending list. `bash .ci/run` installs what it uses, runs
`make check`, draws the core and runs `signoff run` on every configuration in `signoff/`, and
prints the wall time of every bench.

Everything still open stands in `signoff/pending` with its reason, which CI prints. The review
findings and the runs that show them are in `doc/design_review.rst`, and each design failure met
on the way is in `doc/design-notes.md`.
