* keyed LC oscillator
.subckt tx_osc lp ln key nb en vdd vss

* cross-coupled pair
* W 80 um gives gm/ID 12.6 at 1 mA a side (13.4 at 0.9 V in tables/gmid_nfet_01v8_tt.csv),
* -6.1 mS across lp/ln against 2.3 mS of tank loss
XM1 lp ln tail vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XM2 ln lp tail vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* key switch
XMkey tail key sink vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* local bias, 20 uA from nb turned into 100 uA on tailbias
* The tail's drain steps 0.8 V at every key edge. Re-mirroring keeps that kick off nb and lets
* a 100 uA diode settle it in about 1.5 ns.
XMin pgate nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpmirror tailbias pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMndiode tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* standby inverter
XMsleep1 sleep en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsleep2 sleep en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* re-mirror off in standby
* pgate to vdd and tailbias to vss, so the tail does not scale the leakage left on nb by 100.
XMpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnoff tailbias sleep vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail mirror, 2 mA
XMtail sink tailbias vss vss sky130_fd_pr__nfet_01v8 W=400 L=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* quench switch
* lp and ln sit at vdd, so the switch is a pfet that conducts while key is low.
* About 135 ohm. A wider switch damps the primary so hard that the secondary rings on alone.
* Two halves face opposite ways, so lp and ln see equal junctions and key couples
* no differential charge into the tank.
XMquenchp lp key ln vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMquenchn ln key lp vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* start-up kick
* A rising key edge steps kickn down and kickp up, each through a 1 um MIM (2.8 fF, the kit's
* smallest) onto the tank, so every burst starts from about 5e-15 C of differential charge of
* one sign, 80 times the primary's kT/C charge.
* The steps land 50 and 90 ps after the middle of the key edge at tt, as the quench lets go.
* The steps back at the falling edge land in the quench and do not slow the decay.
XMkick1 kickn key vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkick2 kickn key vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMkick3 kickp kickn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkick4 kickp kickn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xkickp lp kickp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xkickn ln kickn sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* tank capacitor
* 0.80 pF, sized for a 2.80 GHz carrier at tt with about 0.1 pF of devices and wiring
Xtank lp ln sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9

* wire to the coil, estimate
Cwirep lp vss 5f
Cwiren ln vss 5f
.ends tx_osc
