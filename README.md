# giliso

giliso is the signal channel of an isolated half-bridge gate driver on SKY130. The low side keys a
2.8 GHz cross-coupled LC oscillator whose tank is the primary of a magnetically coupled resonator
pair. The high side amplifies the carrier, detects its envelope and squares it up into the
high-side output, so a high input turns the carrier on and the output follows within nanoseconds.

```
 in -50R-> tx_key -key-> tx_osc =lp/ln= resonator_pair =sp/sn=> rx_pre -ap/an-> rx_det -env/ref-> rx_cmp -> out
             ^ rdy         ^ nb     lct to vdd_ls      sct to vss_hs  ^ vb,nb        ^ nb              ^ nb,rdy
          ls_bias ---------+                                    hs_bias -------------+-----------------+
```

Every block is a hand-written SKY130 subcircuit in `cells/`, and the levels above it are in
`top/` (`tx`, `rx_core`, `rx`, `giliso`). The pair is a lumped model in `channel/`, since the kit
has no inductor model. The receiver core (`rx_pre`, `rx_det`, `rx_cmp`) is drawn, and every chain
bench in `benches/` runs its extracted netlist with the rest as transistors, so the whole circuit
from the data pin to the output is transistors.

| block | what it is | current at tt, 1.8 V |
|---|---|---|
| `ls_bias`, `hs_bias` | constant-gm loop (`cgm_core`) with a start-up that conducts at DC, `rdy` once the loop runs; `hs_bias` adds `vb`, a replica of the preamplifier's first stage | 71 and 88 uA |
| `tx_key` | input inverter with a keeper for hysteresis, `key` = in AND rdy | a few uA at 10 Mb/s |
| `tx_osc` | cross-coupled nfet pair, 2 mA tail switched by `key`, pfet quench across the tank while `key` is low, a fixed differential kick into the tank at the rising `key` edge | 2.0 mA keyed, 0.12 mA always |
| `rx_pre` | tuning MIM as two anti-parallel halves, AC coupling, three lvt differential stages with one tail a side and a capacitor between the sources, so no gain at DC | 3.1 mA |
| `rx_det` | AC-coupled source-follower max detector (`env`) and its replica fed from the gates' midpoint (`ref`) | 1.01 mA with `rx_cmp` |
| `rx_cmp` | Schmitt comparator at a 480 uA tail with designed trip currents, a pulse filter of two complementary RC nodes, 2.0 to 4.0 ns on either edge, output held low until `rdy` has settled | |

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

The datasheet, `doc/datasheet.md`, gives every row's minimum, typical and maximum over the
corners, the block budget and the curves. The table here comes from the full sign-off run named
below it. Every chain row ran on the extracted
receiver core, with the biases, the transmitter and the coupled pair as schematics. `pre_gain`
and `band` judge the schematic of `rx_pre` alone.

| row | limit | worst | where | state |
|---|---|---|---|---|
| `link_tt`, `link`: bit errors of the PRBS4 pattern at 10 Mb/s | 0 | 0 | every corner | met, extracted |
| `delay`: largest tPLH or tPHL | 25 ns | 17.4 ns (8.6 to 17.4) | ss_cold | met, extracted |
| `pwd`: pulse-width distortion | 6 ns | 2.0 ns (1.1 to 2.0) | ss_cold | met, extracted |
| `cmti`: output edges, 1 kV in 20 ns | 0 | 0 | every corner, both data levels, directions and splits | met, extracted |
| `powerup_low`: output rises before it follows | 0 | 0 | every corner | met, extracted |
| `powerup_ready`: from the ramps' start until it follows | 2 us | 1.067 us | ss_hot | met, extracted |
| `bias_ls_start`, `bias_hs_start`: bias current after the ramps | at least 1 uA | 14.1 uA (14.1 to 22.5) | ss_cold | met, schematic |
| `bias_ls_loop`, `bias_hs_loop`: peak return ratio | 0.8 | 0.596 | tt | met, schematic |
| `sensitivity`: detected carrier, mean + 3 sigma of 10 samples | 30 mV | 25.0 mV | ss_hot | met, extracted |
| `no_false_detect`: false or stuck outputs | 0 | 0 | all 40 samples | met, extracted |
| `power`: both sides, 10 Mb/s, 50 % data | 12 mW | 8.44 mW | tt | met, extracted |
| `ber`: -log10 of the bit error rate at 10 Mb/s, an estimate | at least 12 | 13.2 | ss_cold | met, model |
| `duty`: output duty against input, 1 MHz PWM at 5 to 95 % | 1 point | 0.38 points | ss_cold | met, model |
| `model_delay`: model against a chain run, worst edge | 2 ns | 0.67 ns | ss_cold | met, model and extracted |
| stretch `delay_stretch` | 15 ns | 10.2 ns | tt | met, extracted |
| stretch `cmti_stretch`: 1 kV in 10 ns | 0 | 0 | every corner | met, extracted |
| project `powerup_held_low`: output rises with data held low | 0 | 0 | every corner | met, extracted |
| project `trip_rise`: rising trip at the input, mean + 3 sigma | 26 mV | 25.0 mV | ss_hot | met, extracted |
| project `trip_fall`: falling trip at the input, mean - 3 sigma | at least 3 mV | 3.9 mV | ss_cold | met, extracted |
| project `pre_gain`: least gain over 2.5 to 3.1 GHz | at least 20 dB | 22.8 dB | ff_cold | met, schematic |
| project `band`: gain at 2.8 GHz less gain at 300 MHz | at least 20 dB | 23.0 dB | ss_hot | met, schematic |
| project `carrier_split_low`, `_high`: carrier with the dies at opposite capacitance corners | 2.5 to 3.1 GHz | 2.58 to 2.97 GHz | ss_cold, ff_cold | met, extracted |
| `rx_core`: `core_threshold`, smallest carrier that sets `out` | 30 mV | 22.4 mV (9.2 to 22.4) | ss_hot | met, extracted |
| `rx_core`: `drc`, `lvs`, `pex` | | clean, matched, 969 fF of wiring | | met |

Run: `bash .ci/run` on a fresh clone of commit cb7a030, with an empty HOME and `../shared` beside
it. `signoff run signoff/giliso.toml` ended `SIGNOFF PASS` with all 24 rows met and the three
faults caught, and `signoff run signoff/rx_core.toml` ended `SIGNOFF PASS`. The whole job took
29 minutes on 8 cores (187 core-minutes of benches). The longest single runs were `link` at
281 s and `powerup` at 272 s, and the `model` bench took at most 136 s a corner.

The planted faults are caught: a constant-gm loop drawn 1:1 instead of 4:1 fails `bias_ls_loop`
(return ratio up to 24), the first stage's n-side source on the p-side node fails `band` (14.1 dB at
ss_hot), the model's growth time with its log turned upside down fails `model_delay` (3.1 to 8.6 ns
at every corner), and a missing row of contacts in the device cells fails `lvs` of `rx_core`. The
patches are in `tests/faults/`.

The figures of single benches at tt (`signoff sim signoff/giliso.toml BENCH --corner tt`):

| figure | value | bench |
|---|---|---|
| 5 % PWM at 1 MHz: output duty of two pulses | 5.05 and 5.11 %, extracted core | `duty` |
| carrier at the RX input | 2.771 GHz, 414 mV differential peak, extracted core | `link` |
| preamplifier gain at 2.8 GHz and rejection at 300 MHz | 25.0 dB and 31.4 dB, schematic | `pre_ac` |
| comparator trips at ap/an, rising and falling | 260 and 122 mV differential peak, schematic | `det_block` |
| detector and comparator attack and release, pulse filter included | 5.4 and 5.6 ns, schematic | `det_block` |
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
