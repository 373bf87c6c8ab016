* low-side bias
.subckt ls_bias vdd vss nb rdy en

* close the loop
* The standby switches stay outside the shared core and reach it through sense_vdd and
* start_vss, so hs_bias keeps the core device for device and only ls_bias carries them.
Xcore vdd vss nb rdy loop loop sense_vdd sleep cgm_core

* standby inverter
* Its output is also the start-up injector's source, so it sinks the injector's few uA at start-up.
XMsleep1 sleep en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsleep2 sleep en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply sense switch
* W 4 keeps the drop under 10 mV at the sense's 12 to 16 uA, so the threshold stays where it was.
XMsense1 sense_vdd sleep vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsense2 sense_vdd sleep vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the loop off in standby
* The loop gates go to vdd and nb to vss, so the mirrors that nb feeds carry leakage only.
XMloopoff loop en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnboff nb sleep vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates for the nets that cross the die
Cnb_wire nb vss 50f
Crdy_wire rdy vss 5f
.ends
