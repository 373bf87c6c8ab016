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
has no inductor model. The chain benches in `benches/` place the whole channel, so the whole
circuit from the data pin to the output is transistors.

| block | what it is | current at tt, 1.8 V |
|---|---|---|
| `ls_bias`, `hs_bias` | constant-gm loop (`cgm_core`) with a start-up that conducts at DC, `rdy` once the loop runs; `hs_bias` adds `vb`, a replica of the preamplifier's first stage | 71 and 88 uA |
| `tx_key` | input inverter with a keeper for hysteresis, `key` = in AND rdy | a few uA at 10 Mb/s |
| `tx_osc` | cross-coupled nfet pair, 2 mA tail switched by `key`, pfet quench across the tank while `key` is low | 2.0 mA keyed, 0.12 mA always |
| `rx_pre` | tuning MIM, AC coupling, three lvt differential stages with poly loads | 3.1 mA |
| `rx_det` | AC-coupled source-follower max detector (`env`) and its replica fed from the gates' midpoint (`ref`) | 121 uA |
| `rx_cmp` | Schmitt comparator with designed trip currents, output held low until `rdy` has settled | 206 uA |

## Results

The table comes from the full sign-off run named below it, on the schematic (no layout is
extracted yet). Delay, pulse-width distortion and sensitivity are specified on the extracted
receiver core and must be shown again once the core is drawn.

| row | limit | worst | where | state |
|---|---|---|---|---|
| `link_tt`, `link`: bit errors of the 15-bit pattern at 10 Mb/s | 0 | 0 | every corner | met |
| `delay`: largest tPLH or tPHL | 25 ns | 7.24 ns (4.45 to 7.24) | ss_cold | met on the schematic |
| `pwd`: pulse-width distortion | 6 ns | 2.38 ns (1.66 to 2.38) | ss_cold | met on the schematic |
| `cmti`: output edges, 1 kV in 20 ns | 0 | 4 | ff_cold, data low, 105/95 split | missed (open) |
| `powerup_low`: output rises before it follows | 0 | 0 | every corner | met |
| `powerup_ready`: from the ramps' start until it follows | 2 us | 1.057 us | ss_hot | met |
| `bias_ls_start`, `bias_hs_start`: bias current after the ramps | at least 1 uA | 14.1 uA (14.1 to 22.5) | ss_cold | met |
| `bias_ls_loop`: peak return ratio | 0.8 | 0.596 | tt | met |
| `bias_hs_loop`: peak return ratio | 0.8 | not run | | open (tool) |
| `sensitivity`: detected carrier, mean + 3 sigma of 10 samples | 30 mV | 13.7 mV (4.1 to 13.7) | ss_hot | met on the schematic |
| `no_false_detect`: false or stuck outputs | 0 | 0 | all 40 samples | met |
| `power`: both sides, 10 Mb/s, 50 % data | 12 mW | 8.45 mW | tt | met |
| `ber`, `duty`, `model_delay` | | not run | | open (no model yet) |
| stretch `delay_stretch` | 15 ns | 5.29 ns | tt | met on the schematic |
| stretch `cmti_stretch`: 1 kV in 10 ns | 0 | 4 | tt, ss_cold, ff_cold | missed |

Run: `bash .ci/run` on a fresh clone of commit 32111e0, `signoff run
signoff/giliso.toml`, 12 of 17 rows passed, `SIGNOFF OPEN`, 9 minutes and 70 core-minutes on 8
cores. The `bias_hs` bench stops in signoff, which asks for `{vdd}` in a deck that runs from
`{vdd_hs}`. The same loop at `{vdd}` (`bias_ls`) gives 0.571 to 0.596, and `signoff sim
signoff/giliso.toml bias_hs --corner tt` prints 0.596.

The figures of single benches at tt (`signoff sim signoff/giliso.toml BENCH --corner tt`,
schematic):

| figure | value | bench |
|---|---|---|
| carrier at the RX input | 2.804 GHz, 411 mV differential peak | `link` |
| preamplifier gain at 2.6, 2.8 and 3.0 GHz | 26.8, 26.4 and 26.0 dB | `pre_ac` |
| pair's modes at lp/ln with the real cells | 2.799 GHz at 434 ohm, 3.740 GHz at 146 ohm | `pre_ac` |
| comparator trips at ap/an, rising and falling | 191 and 85 mV differential peak | `det_block` |
| key delay, rising and falling | 0.29 and 0.25 ns | `bias_block` |
| bias loop gain and current | 0.596 at 19.9 uA | `bias_ls` |

![link run at tt](doc/link_tt.png)

The plot shows the start of the pattern at tt on the schematic (`make link-plot`).

## Commands

Set up and run the pattern through the whole channel at tt, which writes `doc/link_tt.png`:

    python3 -m pip install numpy scipy matplotlib pytest && make link-plot

Run the tests:

    make check

Other jobs: `make sim BENCH=cmti CORNER=ff_cold` runs one bench at one corner, `make tables`
writes the gm/ID and inverter delay tables in `tables/`, `make stimulus` writes the pattern and
seed stimulus of the chain benches, `make cases` writes the measurement test inputs, and `make ac`
prints the pair's modes with ideal tank stand-ins, then the preamplifier's gain and the modes
with the cells (`pre_ac`).

## Sign-off

The project needs the `signoff` command (`signoff run signoff/giliso.toml`). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.
`bash .ci/run` installs what it uses, runs `make check` and `signoff run` on every configuration
in `signoff/`, and prints the wall time of every bench.

Everything still open stands in `signoff/pending` with its reason, which CI prints. The review
findings and the runs that show them are in `doc/review.md`, and each design failure met on the
way is in `doc/design-notes.md`.
