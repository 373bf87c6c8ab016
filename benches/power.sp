* power: both sides at 10 Mb/s with 50 % data
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* drive 1010 data and seed every burst
.include benches/power_stimulus.inc
.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) i(Vls) i(Vhs) i(Vmonls) i(Vmonhs)

.control
set num_threads=1
tran 10p 1.5u 0 100p
linearize
let i_ls = -i(Vls) - i(Vmonls)
let i_hs = -i(Vhs) - i(Vmonhs)
wrdata power.txt v(in) v(out) i_ls i_hs i(Vmonls) i(Vmonhs)
.endc
.end
