* order_hs_first: the high side ramps first, the low side 1 us later
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* ramp the high side from 0 us and the low side from 1 us, each in 1 us
Vls vdd_ls 0 pwl(0 0 1u 0 2u {vdd})
Vhs vdd_hs vss_hs pwl(0 0 1u {vdd_hs})
Vgnd vss_hs 0 0

* toggle 1 MHz PWM at 50 % from the low side's own supply
Vpwm pwm 0 pulse(0 1 50n 1n 1n 499n 1u)
Bdata drive 0 v = v(vdd_ls) * v(pwm)

* seed every burst
.include benches/crossings/order_stimulus.inc

.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) i(Vmonls) i(Vmonhs)

* end 50 ns after the last data fall, once the output has followed it
.control
set num_threads=1
tran 0.1n 3.6u 0 20p
linearize
wrdata order_hs_first.txt v(in) v(out) i(Vmonls) i(Vmonhs)
.endc
.end
