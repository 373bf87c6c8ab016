* hs_only: the high side ramps with the low side dead
.param skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* hold the low side at 0 and ramp the high side in 1 us
Vls vdd_ls 0 0
Vhs vdd_hs vss_hs pwl(0 0 1u {vdd_hs})
Vgnd vss_hs 0 0

* toggle 1 MHz PWM at 50 % from the controller's supply, which is up
Vdata drive 0 pulse(0 {vdd} 50n 1n 1n 499n 1u)

.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) i(Vmonhs)

* allow 100 ps steps, since no carrier can start with the low side dead
.control
set num_threads=1
tran 0.1n 3u 0 100p
linearize
wrdata hs_only.txt v(in) v(out) i(Vmonhs)
.endc
.end
