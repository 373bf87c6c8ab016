* high-side bias
.subckt hs_bias vdd vss nb vb rdy

* close the loop
* sense_vdd and start_vss go straight to vdd and vss, so the core is the signed-off one.
Xcore vdd vss nb rdy loop loop vdd vss cgm_core

* vb branch, a replica of the preamplifier's first stage
* The lvt diode runs at the input pair's current density (0.64 um for 20 uA against 16 um for
* 0.5 mA), and the poly lifts its source as the pair's tail does: vb is 1.09 V at tt.
XMp vb loop vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMvb vb vb vbs vss sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
XRvb vbs vss vss sky130_fd_pr__res_high_po w=1 l=40

* wire estimates for the nets that cross the die
Cnb_wire nb vss 50f
Cvb_wire vb vss 20f
Crdy_wire rdy vss 5f
.ends
