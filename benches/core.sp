* core: smallest carrier at sp/sn that sets the core's output high
.param drive_ua=210 skew_pct=0 slew_v=0 slew_t0=10 slew_ns=20

* supply the high side and the primary's tap
Vdd vdd 0 {vdd}

* ramp a 2.8 GHz carrier up from 30 ns at the rate of sens, to 210 uA at 363 ns
Vramp ramp 0 pwl(0 0 30n 0 363.3n 1)
Bdrive ln lp i = {drive_ua*1u} * v(ramp) * sin(2 * pi * 2.8e9 * time)

* stand in for the oscillator's tank
XCtank lp ln sky130_fd_pr__cap_mim_m3_1 W=21.1 L=21.1

* bias the core as hs_bias does: the 20 uA unit on nb, vb from a first-stage replica
Inb vdd nb 20u
XMnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ivb vdd vb 20u
XMvb vb vb vbs 0 sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRvb vbs 0 0 sky130_fd_pr__res_high_po w=1 l=40
Vrdy rdy 0 {vdd}

* place the pair and the core, with the coil's wire
.include top/rx_core.sp
.include channel/resonator_pair.sp
Xpair lp ln vdd sp sn 0 resonator_pair skew_pct={skew_pct} slew_v={slew_v}
+ slew_t0={slew_t0} slew_ns={slew_ns}
Xcore sp sn out vb nb rdy vdd 0 rx_core
Cwirep sp 0 5f
Cwiren sn 0 5f

* load the output with the next stage
XMloadn load out 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMloadp load out vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire out 0 20f

* KLU is kept to transients, since it breaks .noise
.option method=trap chgtol=1e-16 klu
.save v(sp) v(sn) v(out)

* stop at the output's first rise
.control
set num_threads=1
stop when v(out) > 1.2
tran 10p 0.4u 0 10p
let carrier = v(sp) - v(sn)
wrdata core.txt carrier v(out)
.endc
.end
