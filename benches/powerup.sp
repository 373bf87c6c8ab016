* powerup: both supplies ramp while the data toggles
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* ramp each side on its own ground in 1 us
Vls vdd_ls 0 pwl(0 0 1u {vdd})
Vhs vdd_hs vss_hs pwl(0 0 1u {vdd_hs})
Vgnd vss_hs 0 0

* toggle 1 MHz PWM at 50 % from the low side's own supply
Vpwm pwm 0 pulse(0 1 50n 1n 1n 499n 1u)
Bdata drive 0 v = v(vdd_ls) * v(pwm)

* seed every burst
.include benches/powerup_stimulus.inc

.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) i(Vmonls) i(Vmonhs)

* end 50 ns after the last data fall, once the output has followed it
* The step may reach 100 ps between bursts, while the carrier's truncation error holds it near
* 17 ps inside them.
.control
set num_threads=1
tran 0.1n 2.6u 0 100p
linearize
wrdata powerup.txt v(in) v(out) i(Vmonls) i(Vmonhs)
.endc
.end
