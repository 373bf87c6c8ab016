* channel under test, its load and bias monitors
.include top/tx.sp
.include top/rx_core.sp
.include top/rx.sp
.include top/giliso.sp
.include channel/resonator_pair.sp

* drive the data pin through 50 ohm
Rsource drive in 50

* place the channel awake, en tied to vdd_ls
Xdut in vdd_ls out lp ln sp sn nb_ls nb_hs vdd_ls 0 vdd_hs vss_hs giliso skew_pct={skew_pct}
+ slew_v={slew_v} slew_t0={slew_t0} slew_ns={slew_ns}

* load the output with the next stage
.include benches/load.inc

* mirror each side's bias into a monitor
XMmonls monls nb_ls 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmonls vdd_ls monls 0
XMmonhs monhs nb_hs vss_hs vss_hs sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmonhs vdd_hs monhs 0
