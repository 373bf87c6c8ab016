# Review findings and the runs that show them

| finding | state | run |
|---|---|---|
| R1 preamp offset reaches the detector | waits for rx_pre, rx_det and the `sens` bench | `sens`, env - ref at zero carrier |
| R2 release trip not budgeted | waits for rx_cmp and `sens` | `sens.false_detects` |
| R3 preamp gain at 2.8 GHz | waits for rx_pre | `.ac` of rx_pre |
| R4 carrier mode | pair tuned, primary 0.89 pF and secondary 0.74 pF, lower mode 2.80 GHz | `make ac`, pair with tank stand-ins |
| R5 ring-down and quench | waits for tx_osc and `link` | `link.pwd_ns` |
| R6 start-up seed | waits for `link` | link control runs, zero and tenfold seed |
| R7 common-mode test by symmetry | waits for `cmti` | `cmti` with skew_pct 0 and 5 |
| R8 bias stuck at zero | waits for the bias cells | `powerup`, `bias_ls`, `bias_hs` guards |
| R9 power-up with input low | counting rule written, bench waits | `make check`, then `powerup` |
| R10 summed segment delays | waits for the model | `model.delay_err_ns` |
| R11 Rayleigh bit errors | waits for the model | `model.ber_decades` |
| R12 simulation budget | waits for the benches | wall times printed by `.ci/run` |
