* model_chain: two bursts through the whole channel, for the model's delays
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* drive the data and seed every burst, written into the run folder by the model bench
.include model_chain_stimulus.inc
.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) v(sp) v(sn)

.control
set num_threads=1
tran 10p 340n 0 20p
linearize
let secondary = v(sp) - v(sn)
wrdata model_chain.txt v(in) v(out) secondary
.endc
.end
