* duty: 1 MHz PWM at 5 % through the channel
.param seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* send two 50 ns pulses a microsecond apart, 50 % to 50 %
Vdata drive 0 pulse(0 {vdd} 50n 1n 1n 49n 1u)

* seed every burst
.include benches/duty_stimulus.inc
.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out)

.control
set num_threads=1
tran 10p 1.2u 0 10p
linearize
wrdata duty.txt v(in) v(out)
.endc
.end
