* sens: rising and falling trips at the receiver input
.param drive_ua=210 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply the high side on its own ground, the primary's tap from the low side
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* ramp a 2.8 GHz carrier up from 0.2 us to 0.7 us, back to zero at 1.2 us, then stay silent
* The 210 uA peak puts 68 mV across sp/sn at tt but only 43 to 45 mV at the other corners,
* where the cap corner detunes the pair from 2.8 GHz.
Vramp ramp 0 pwl(0 0 0.2u 0 0.7u 1 1.2u 0)
Bdrive ln lp i = {drive_ua*1u} * v(ramp) * sin(2 * pi * 2.8e9 * time)

* stand in for the oscillator's tank
XCtank lp ln sky130_fd_pr__cap_mim_m3_1 W=21.1 L=21.1

* place the pair and the receiver
.include top/rx_core.sp
.include top/rx.sp
.include channel/resonator_pair.sp
Xpair lp ln vdd_ls sp sn vss_hs resonator_pair skew_pct={skew_pct} slew_v={slew_v}
+ slew_t0={slew_t0} slew_ns={slew_ns}
Xrx sp sn out nb_hs vdd_hs vss_hs rx

* load the output with the next stage
.include benches/load.inc

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(sp) v(sn) v(out) v(xrx.xcore.env) v(xrx.xcore.ref)

.control
set num_threads=1
tran 10p 1.3u 0 10p
linearize
let carrier = v(sp) - v(sn)
wrdata sens.txt carrier v(out) v(xrx.xcore.env) v(xrx.xcore.ref)
.endc
.end
