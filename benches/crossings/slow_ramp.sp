* slow_ramp: both supplies ramp in 100 us, then the data toggles
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* ramp each side on its own ground in 100 us
Vls vdd_ls 0 pwl(0 0 100u {vdd})
Vhs vdd_hs vss_hs pwl(0 0 100u {vdd_hs})
Vgnd vss_hs 0 0

* hold the data low until 101 us, then toggle 1 MHz PWM at 50 % from the low side's supply
Vpwm pwm 0 pulse(0 1 101.05u 1n 1n 499n 1u)
Bdata drive 0 v = v(vdd_ls) * v(pwm)

* seed every burst
.include benches/crossings/slow_ramp_stimulus.inc

.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) i(Vmonls) i(Vmonhs)

* take steps of 1 ns at most, since ngspice keeps one TMAX for the whole run. Inside a burst the
* truncation error still cuts the step, and the edges move by less than 0.3 ns against 20 ps.
* Write the solver's own points, since a 1 ns grid would round every edge to a nanosecond.
.control
set num_threads=1
tran 1n 103.6u 0 1n
wrdata slow_ramp.txt v(in) v(out) i(Vmonls) i(Vmonhs)
.endc
.end
