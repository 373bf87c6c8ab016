* model_osc: transmitter start-up and quench into the receiver
.param skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* key two bursts with no kT/C seed, so the kick alone starts each
* The stimulus is written into the run folder by the model bench.
.include model_osc_stimulus.inc
.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(xdut.xtx.key) v(lp) v(ln) v(sp) v(sn)

.control
set num_threads=1
tran 10p 200n 0 20p
linearize
let primary = v(lp) - v(ln)
let secondary = v(sp) - v(sn)
wrdata model_osc.txt v(in) v(xdut.xtx.key) primary secondary
.endc
.end
