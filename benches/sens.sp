* sens: rising and falling trips at the receiver input
.param drive_ua=210 ramp_per_us=3 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply the high side on its own ground, the primary's tap from the low side
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* ramp a 2.8 GHz carrier up at 630 uA/us from 30 ns, back down once the output rises, and
* off in 5 ns once it falls
* Turning at each edge ends a run soon after the falling trip, instead of sweeping the full
* 210 uA each way. 210 uA puts 68 mV across sp/sn at tt but only 42 mV at ss, where the cap
* corner detunes the pair from 2.8 GHz.
Cseen seen 0 1p
Bseen 0 seen i = 1m * (time > 30n) * (v(out) > {vdd_hs / 2}) * (v(seen) < 1)
Cgone gone 0 1p
Bgone 0 gone i = 1m * (v(seen) > 0.5) * (v(out) < {vdd_hs / 2}) * (v(gone) < 1)
Clevel level 0 1p
Blevel 0 level i = 1p * {ramp_per_us * 1e6} * (time > 30n)
+ * (v(seen) < 0.5 ? (v(level) < 1) : (v(gone) < 0.5 ? -1 : -70))
Bdrive ln lp i = {drive_ua*1u} * max(v(level), 0) * sin(2 * pi * 2.8e9 * time)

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
.save v(sp) v(sn) v(out) v(xrx.xcore.env) v(xrx.xcore.ref) v(level)

* stop 57 ns after the carrier does, once the output has had 50 ns to fall
.control
set num_threads=1
stop when v(level) < -12
tran 10p 0.8u 0 10p
let carrier = v(sp) - v(sn)
wrdata sens.txt carrier v(out) v(xrx.xcore.env) v(xrx.xcore.ref) v(level)
.endc
.end
