# giliso

giliso is the signal channel of an isolated half-bridge gate driver on SKY130. The low side keys a
2.8 GHz LC oscillator whose tank is the primary of a magnetically coupled resonator pair, and the
high side amplifies, detects the envelope and squares it up into the high-side output.

```
 in -50R-> tx_key -key-> tx_osc =lp/ln= resonator_pair =sp/sn=> rx_pre -ap/an-> rx_det -env/ref-> rx_cmp -> out
             ^ rdy         ^ nb     lct to vdd_ls      sct to vss_hs  ^ vb,nb        ^ nb              ^ nb,rdy
          ls_bias ---------+                                    hs_bias -------------+-----------------+
```

## State

The resonator pair model (`channel/resonator_pair.sp`), its mode check (`make ac`), the link
measurements (`giliso/measure.py`) with their tests, and the sign-off configuration are in place.
No cell, level or bench of the chain is built yet, so no row of the specification is measured.
Every row and part still open stands in `signoff/pending` with its reason.

| figure | value | run |
|---|---|---|
| lower (carrier) mode, nominal tanks | 2.801 GHz, 438 ohm at lp/ln | `make ac`, pair with tank stand-ins |
| upper mode, nominal tanks | 3.742 GHz, 147 ohm at lp/ln | `make ac`, pair with tank stand-ins |
| worst impedance ratio, dies at opposite capacitance corners | 381 / 215 ohm | `make ac`, pair with tank stand-ins |

These figures come from the lumped pair with ideal tank capacitances standing in for the cells,
not from a schematic or an extracted layout.

## Commands

Set up and run the pair's mode check:

    python3 -m pip install numpy scipy matplotlib pytest && make ac

Run the tests:

    make check

## Sign-off

The project needs the `signoff` command (`signoff run signoff/giliso.toml`). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.
`bash .ci/run` installs what it uses, runs `make check` and `signoff run` on every configuration
in `signoff/`.
