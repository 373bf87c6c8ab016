* data input buffer and key gate
.subckt tx_key in rdy key vdd vss

* input inverter with keeper
* The keeper gives 0.07 V of hysteresis at tt (0.3 V at ss, -40 C) and costs less delay than a
* six-transistor Schmitt stack. The wide pmos centres both trips near mid-supply.
XMin1 inb in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMin2 inb in vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMkeep1 inb data vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkeep2 inb data vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* data inverter
XMdata1 data inb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdata2 data inb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ready buffer
* Two minimum inverters, so rdy sees one minimum gate.
XMrdy1 rdyb rdy vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrdy2 rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrdy3 enable rdyb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
