* link: 15-bit pattern through the channel
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* drive the pattern and seed every burst
.include benches/link_stimulus.inc
.include benches/channel.inc

.option method=trap chgtol=1e-16
.save v(in) v(out) v(sp) v(sn) v(xdut.xrx.xcore.env) v(xdut.xrx.xcore.ref)

.control
set num_threads=1
tran 10p 1.8u 0 10p
linearize
let carrier = v(sp) - v(sn)
wrdata link.txt v(in) v(out) carrier v(xdut.xrx.xcore.env) v(xdut.xrx.xcore.ref)
.endc
.end
