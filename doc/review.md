# Review findings and the runs that show them

Each finding of the plan's design review (R1 to R14) is listed with the run that shows it today.
Every figure below comes from the schematic, with no layout extracted. "Full run" is the
`signoff run signoff/giliso.toml` whose table is in the README, and a bench named alone was run
with `signoff sim signoff/giliso.toml BENCH --corner tt`.

| finding | state | run and figure |
|---|---|---|
| R1 preamp offset reaches the detector | shown: AC coupling into `rx_det`, all followers biased from one node | full run, `sens` at 10 samples x 4 corners: env - ref at zero carrier from -1.9 to 2.5 mV |
| R2 release trip not budgeted | shown at every corner on the schematic, margin still thin | full run, `sens.false_detects` 0 in all 40 samples; `det_block --samples 5` at tt: falling trip 48 to 123 mV at ap/an, mean - 3 sigma about 10 mV against a 40 mV target |
| R3 preamp gain at 2.8 GHz | shown: three stages | `pre_ac` at each corner: 26.4 dB (tt), 25.0 (ss_hot), 30.2 (ss_cold), 26.0 (ff_cold) at 2.8 GHz; the stage poles are 2.0 to 3.2 GHz, not well above the carrier, and the gain is flat within 0.8 dB from 2.6 to 3.0 GHz |
| R4 carrier mode | shown on tank and pair with the real cells | `pre_ac`: lower mode 2.799 GHz at 434 ohm against 146 ohm at 3.74 GHz (tt); full run, `link.carrier_ghz` 2.65 to 2.98 GHz over corners; die-to-die detuning waits for its bench (`carrier_mode` in the pending list) |
| R5 ring-down and quench | shown: pfet quench across lp/ln | full run, `link.pwd_ns` 1.66 to 2.38 ns over corners with the carrier at 226 to 497 mV; `rf_block` quenched decay to 10 mV 1.04 to 1.51 ns |
| R6 start-up seed | tenfold seed as expected, zero seed a listed miss | `link --at seed_scale=10` at tt: tPLH 3.73 ns against 4.61 ns seeded (0.9 ns, tau_g ln 10 is 0.74 to 1.26 ns); `link --at seed_scale=0`: tPLH 7.99 ns, so it starts where it must not (`seed_control` in the pending list) |
| R7 common-mode test by symmetry | run: missed at ff_cold | full run, `cmti` 0 edges at tt, ss_hot and ss_cold in all 16 cases; 4 edges at ff_cold with the 105/95 split and data low (`giliso:spec:cmti` in the pending list) |
| R8 bias stuck at zero | shown: start-up conducts at DC, guards in place | full run, `powerup.bias_ls_ua` and `bias_hs_ua` 14.1 to 22.5 uA; `bias_ls` prints no loop gain under 1 uA (checked with the supply at 0.3 V, 0.0011 uA); `power` prints only with the pattern carried and both biases up |
| R9 power-up with input low | shown | `powerup` at tt, ss_hot and ss_cold after the settling delay: ready 1.054 to 1.057 us, no early high in either run |
| R10 summed segment delays | waits for the model | `model.delay_err_ns` |
| R11 Rayleigh bit errors | waits for the model | `model.ber_decades`; `pre_ac` prints the preamp's input noise, 63 to 109 uV rms over 2.6 to 3.0 GHz |
| R12 simulation budget | shown | full run: 78 core-minutes, longest run 219 s (`powerup`), 10 minutes on 8 cores |
| R13 upper mode across dies | tuning in place | `make ac` on the pair with tank stand-ins; the row waits for its bench (`carrier_mode`) |
| R14 early highs while the data is high | shown | `make check` (`test_early_high_counted_whatever_the_input`, `test_powerup_ready_and_early_highs`), `powerup` at tt, ss_hot and ss_cold |

## Listed misses

- The zero-seed control run of R6 starts the oscillator about 8 ns after the key edge. The
  solver's own asymmetry at the key edge seeds the symmetric tank, and tighter tolerances only
  delay it (see `doc/design-notes.md`).
- `cmti` at ff_cold gives 1 to 3 ns output pulses at the start and the end of the slew, where
  the ramp's corners ring the pair. The same pulses miss the 100 kV/us stretch row at every
  corner but ss_hot.
- The falling trip's mismatch spread leaves about 10 mV at ap/an at mean - 3 sigma (tt, 5
  samples), under the 40 mV the architecture budgets. No sample stayed high in `sens`.
