* giliso channel
* The tank nodes come out for the start-up seeds of the benches, nb_ls and nb_hs for their
* bias monitors.
.subckt giliso in en out lp ln sp sn nb_ls nb_hs vdd_ls vss_ls vdd_hs vss_hs
+ skew_pct=0 slew_v=0 slew_t0=1 slew_ns=20
Xtx in en lp ln nb_ls vdd_ls vss_ls tx
Xpair lp ln vdd_ls sp sn vss_hs resonator_pair skew_pct={skew_pct} slew_v={slew_v}
+ slew_t0={slew_t0} slew_ns={slew_ns}
Xrx sp sn out nb_hs vdd_hs vss_hs rx
.ends giliso
