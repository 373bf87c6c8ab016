* Schmitt comparator with output gate
.subckt rx_cmp env ref rdy out nb vdd vss

* mirror the 20 uA unit into a pmos reference
XMbn pbias nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair, 80 uA tail
* The kit's pmos threshold climbs to about 1 V at L 1 um. L 0.15 um keeps the
* tail in saturation with env at 0.5 V down to 1.62 V and -40 C.
* 22 um2 each for 1.8 mV of offset, in weak inversion for gm
* (gm/ID 15 at 0.28 uA/um, tables/gmid_pfet_01v8_tt.csv)
XMt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMi1 y1 env tail tail sky130_fd_pr__pfet_01v8 W=144 L=0.15 nf=6 ad=20.88 as=27.84 pd=145.74 ps=194.32
XMi2 y2 ref tail tail sky130_fd_pr__pfet_01v8 W=144 L=0.15 nf=6 ad=20.88 as=27.84 pd=145.74 ps=194.32

* trip points
* The pair flips where its differential current balances the two currents below,
* so env - ref trips at (Io + Ih)/gm rising and (Io - Ih)/gm falling. Both scale
* with the tail, and the trips at ap/an go as the square root of each current.
* Keep L at 1 um, as in the tail, so that both currents track the tail over corners.
* offset current Io into the env side, about 13 uA
* Io - Ih sets the falling trip well clear of the 2.3 mV sigma of env - ref, so no
* sample holds out high after a burst.
XMo y1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=1 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
* hysteresis current Ih, about 3.5 uA, steered to the side the output holds
XMh hyst pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMh1 y1 out hyst vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2 y2 nd hyst vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* poly loads, about 10 kohm for a 0.45 V common mode
XRl1 y1 vss vss sky130_fd_pr__res_high_po w=1 l=31
XRl2 y2 vss vss sky130_fd_pr__res_high_po w=1 l=31

* second stage, 80 uA
XMt2 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMa da y1 tail2 tail2 sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87
XMb z y2 tail2 tail2 sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87
XMc da da vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMd z da vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* square up z, low while the carrier is on
* A current-source load at the mirror's own density puts this stage's threshold at
* the mirror diode's voltage, where z sits at balance. An inverter here would trip
* near half the supply, above what z reaches at ff and 1.98 V.
XMzn zb z vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMzp zb pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* filter pulses shorter than about 3 ns
* A ground slew rings the pair's upper mode for a nanosecond or two at each corner of
* the ramp, which the detector passes like a short burst. Equal 10 uA currents charge
* and discharge 35 fF through half the supply, so both edges are delayed alike.
XMfcp fcp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfp filt zb fcp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn filt zb fcn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcn fcn nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCfilt filt vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMgn det filt vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp det filt vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold rdy back until the comparator has settled
* rdy rises as soon as the bias loop runs, a few ns before this tail and the detector's
* followers carry their current, while z still reads a carrier. A 1 uA charge of
* 25 fF delays the gate by about 20 ns at tt; rdy falling clears it at once.
XMrn rdyb rdy vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrp rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMclear rdyc rdyb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcharge rdyc pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCdelay rdyc vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMsn settledb rdyc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsp settledb rdyc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtn settled settledb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp settled settledb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate with the settled rdy
XMn1 nd det nx vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 nx settled vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 nd det vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 nd settled vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive the output
XMon out nd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop out nd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
