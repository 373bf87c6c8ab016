* link: PRBS4 pattern through the channel
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* drive the pattern and seed every burst
.include benches/link_stimulus.inc
.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) v(sp) v(sn) v(xdut.xrx.xcore.env) v(xdut.xrx.xcore.ref)
.save v(seed_primary) @bseed_primary[i]

.control
set num_threads=1
tran 10p 1.7u 0 100p

* report the seed's scale against its 300.15 K draw, before linearize smears the kicks
let seed_gain = vecmax(abs(@bseed_primary[i])) / vecmax(abs(v(seed_primary)))
echo "seed_gain = $&seed_gain"

linearize
let carrier = v(sp) - v(sn)
wrdata link.txt v(in) v(out) carrier v(xdut.xrx.xcore.env) v(xdut.xrx.xcore.ref)
.endc
.end
