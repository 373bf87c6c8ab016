* cmti_pulse: ground slew in 5 ns, saving the pulse filter's input
.param data=0 dir=1 ramp_ns=5 skew_pct=0 seed_scale=1
.param slew_v={1000*dir} slew_t0=0.06 slew_ns={ramp_ns}

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* step the data to its held level and seed the burst
Vdata drive 0 pwl(0 0 20n 0 21n {data*vdd})
.include benches/cmti_stimulus.inc

* copy the slew for the measurement
Vslew slew 0 pwl(0 0 {slew_t0*1u} 0 {slew_t0*1u+ramp_ns*1n} {1000*dir})

.include benches/channel.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(out) v(slew) v(xdut.xrx.xcore.xcmp_zb)

.control
set num_threads=1
tran 20p 0.17u 0 100p
linearize
wrdata cmti_pulse.txt v(in) v(out) v(slew) v(xdut.xrx.xcore.xcmp_zb)
.endc
.end
