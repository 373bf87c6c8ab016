* output load: the next stage's inverter and its wire
XMloadn load out vss_hs vss_hs sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMloadp load out vdd_hs vdd_hs sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire out vss_hs 20f
