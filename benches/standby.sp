* standby: the low side asleep from the start, then woken with the data high or toggling
.param toggle=0 seed_scale=1 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply each side on its own ground
Vls vdd_ls 0 {vdd}
Vhs vdd_hs vss_hs {vdd_hs}
Vgnd vss_hs 0 0

* hold the data high, or toggle 1 MHz PWM at 50 % from the low side's own supply
Vpwm pwm 0 pulse(0 1 50n 1n 1n 499n 1u)
Bdata drive 0 v = v(vdd_ls) * ({toggle} * v(pwm) + 1 - {toggle})

* wake the low side at 0.2 us and put it back to sleep while the data is high
* The data-high run sleeps at 0.6 us, since its carrier runs from the wake on and sets the run time.
Ven_source en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd} {1.15u - 0.55u * (1 - toggle)} {vdd}
+ {1.151u - 0.55u * (1 - toggle)} 0)
Ren_source en_drive en 50

* seed the bursts that follow a data rise
* The first burst of a run starts at the key edge that rdy sets, at a time no stimulus can know,
* so the kick alone starts it there.
.include benches/standby_stimulus.inc

* place the channel with en as a pin, its load and its bias monitors
.include top/tx.sp
.include top/rx_core.sp
.include top/rx.sp
.include top/giliso.sp
.include channel/resonator_pair.sp
Rsource drive in 50
Xdut in en out lp ln sp sn nb_ls nb_hs vdd_ls 0 vdd_hs vss_hs giliso skew_pct={skew_pct}
+ slew_v={slew_v} slew_t0={slew_t0} slew_ns={slew_ns}
.include benches/load.inc
XMmonls monls nb_ls 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmonls vdd_ls monls 0
XMmonhs monhs nb_hs vss_hs vss_hs sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmonhs vdd_hs monhs 0

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(in) v(en) v(out) i(Vls) i(Vmonls)

.control
set num_threads=1

* list every low-side node asleep
save all
op
set filetype=ascii
write standby_nodes.raw all
destroy all

* run the wake and the sleep, 100 ps steps outside the bursts
save v(in) v(en) v(out) i(Vls) i(Vmonls)
tran 0.1n 1.2u 0 100p
linearize
let i_ls = -i(Vls) - i(Vmonls)
wrdata standby.txt v(in) v(en) v(out) i_ls
.endc
.end
