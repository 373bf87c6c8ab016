* powerup_held: both supplies ramp with the data held low
.param skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* ramp each side on its own ground in 1 us
Vls vdd_ls 0 pwl(0 0 1u {vdd})
Vhs vdd_hs vss_hs pwl(0 0 1u {vdd_hs})
Vgnd vss_hs 0 0

* hold the data low
Vdata drive 0 0

.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) i(Vmonhs)

* allow 100 ps steps, since no burst can start with the data low and a false output pulse of
* a nanosecond still spans ten steps
.control
set num_threads=1
tran 0.1n 3u 0 100p
linearize
wrdata powerup_held.txt v(in) v(out) i(Vmonhs)
.endc
.end
