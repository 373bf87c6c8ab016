* powerup: both supplies ramp while the data toggles
.param held=0 seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* ramp each side on its own ground in 1 us
Vls vdd_ls 0 pwl(0 0 1u {vdd})
Vhs vdd_hs vss_hs pwl(0 0 1u {vdd_hs})
Vgnd vss_hs 0 0

* toggle 1 MHz PWM at 50 % from the low side's own supply
Vpwm pwm 0 pulse(0 {1-held} 50n 1n 1n 499n 1u)
Bdata drive 0 v = v(vdd_ls) * v(pwm)

* seed every burst
.include benches/powerup_stimulus.inc

.include benches/channel.inc

.option method=trap chgtol=1e-16
.save v(in) v(out) i(Vmonls) i(Vmonhs)

.control
set num_threads=1
tran 0.1n 3u 0 20p
linearize
wrdata powerup.txt v(in) v(out) i(Vmonls) i(Vmonhs)
alterparam held=1
reset
tran 0.1n 3u 0 20p
linearize
wrdata powerup_low.txt v(in) v(out)
.endc
.end
