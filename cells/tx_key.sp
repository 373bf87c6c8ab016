* data input buffer and key gate
.subckt tx_key in en rdy key vdd vss

* input inverter with keeper
* The keeper gives 0.07 V of hysteresis at tt (0.3 V at ss, -40 C) and costs less delay than a
* six-transistor Schmitt stack. The wide pmos centres both trips near mid-supply.
XMin1 inb in foot vss sky130_fd_pr__nfet_01v8 W=1.7 L=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMin2 inb in vdd vdd sky130_fd_pr__pfet_01v8 W=9.6 L=0.15 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
XMkeep1 inb data vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkeep2 inb data vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* standby gate of the input inverter
* en low opens the foot and pulls inb high, so data stays low and an input at mid-supply or
* left open draws nothing. The foot and the pull-up load the input pair, so the pair is 1.7 and
* 9.6 um rather than 1.5 and 9, which keeps both key delays within 2 ps of the stage without them.
XMfoot foot en vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMsleep inb en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* data inverter
XMdata1 data inb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdata2 data inb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ready gate, rdy and en
* rdy still sees one minimum gate. en has its own 6 um pfet onto rdyb and the enable inverter's
* nfet is 3 um, so en falling turns key off a little faster than a data fall does (0.22 against
* 0.25 ns at tt), while rdy stays high for 40 to 80 ns as the bias winds down.
XMrdy1 rdyb rdy ready_foot vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrdy2 rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrdyen1 ready_foot en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrdyen2 rdyb en vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrdy3 enable rdyb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMrdy4 enable rdyb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* key nand
XMnand1 keyb data vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnand2 keyb enable vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnand3 keyb data stack vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnand4 stack enable vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* key driver
* sized for edges under 100 ps into 100 fF of tail-switch gate
XMdrv1 key keyb vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMdrv2 key keyb vdd vdd sky130_fd_pr__pfet_01v8 W=26 L=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16

* wire estimate to the oscillator tail switch
Ckey_wire key vss 10f
.ends
