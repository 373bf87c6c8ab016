* Schmitt comparator with pulse filter and output gate
.subckt rx_cmp env ref rdy out nb vdd vss

* mirror four 20 uA units into a pmos reference
* pbias carries about 400 um of L 1 um gates. At one unit it took 75 ns to settle once the
* side woke, at ss_cold after the ramps, so the settle delay ended inside the first data pulse.
XMbn pbias nb vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* input pair, 480 uA tail
* The kit's pmos threshold climbs to about 1 V at L 1 um. L 0.15 um keeps the
* tail in saturation with env at 0.5 V down to 1.62 V and -40 C.
* 22 um2 each for 1.8 mV of offset; the tail's current density, not the area, sets the speed
XMt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=1 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5
XMi1 y1 env tail tail sky130_fd_pr__pfet_01v8 W=144 L=0.15 nf=6 ad=20.88 as=27.84 pd=145.7 ps=194.3
XMi2 y2 ref tail tail sky130_fd_pr__pfet_01v8 W=144 L=0.15 nf=6 ad=20.88 as=27.84 pd=145.7 ps=194.3

* trip points
* The pair flips where its differential current balances the two currents below,
* so env - ref trips at (Io + Ih)/gm rising and (Io - Ih)/gm falling. Both scale
* with the tail, and the trips at ap/an go as the square root of each current.
* Keep L at 1 um, as in the tail, so that both currents track the tail over corners.
* offset current Io into the env side, about 59 uA
XMo y1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=23.6 L=1 nf=2 ad=3.422 as=6.844 pd=24.18 ps=48.36
* hysteresis current Ih, about 5 uA, steered to the side the output holds
* Small, so the falling trip stays clear of the comparator's own 2.7 mV sigma at ss_cold while
* the rising trip keeps its margin at ss_hot.
XMh hyst pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh1 y1 out hyst vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2 y2 nd hyst vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* poly loads, about 1.8 kohm for a 0.45 V common mode
XRl1 y1 vss vss sky130_fd_pr__res_high_po w=1 l=5.6
XRl2 y2 vss vss sky130_fd_pr__res_high_po w=1 l=5.6

* second stage, 360 uA
XMt2 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=144 L=1 nf=18 ad=20.88 as=23.2 pd=149.2 ps=165.8
XMa da y1 tail2 tail2 sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMb z y2 tail2 tail2 sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMc da da vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMd z da vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* square up z, high while the carrier is on
* A current-source load at the mirror's own density puts this stage's threshold at
* the mirror diode's voltage, where z sits at balance. An inverter here would trip
* near half the supply, above what z reaches at ff and 1.98 V.
XMzn zb z vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMzp zb pbias vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* filter pulses shorter than the longest false pulse of a ground slew
* Two complementary RC nodes cross at half the supply after RC ln 2, whatever the thresholds
* of the inverters. 31 um of poly gives 2.3 ns at ff_cold, the shortest corner, 1.9 times the
* longest false pulse at zb (1.26 ns at ff_cold, make pulses); ss_hot and ss_cold are 1.8 times
* longer (cmp_block, first sample, schematic).
XMan fdrva zb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMap fdrva zb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn2 fdrvb fdrva vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp2 fdrvb fdrva vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Each resistor in two parts, 16 um at the driver and 15 um at the MIM.
XRfa1 fdrva ma vss sky130_fd_pr__res_high_po w=0.35 l=16
XRfa2 ma fa vss sky130_fd_pr__res_high_po w=0.35 l=15
XRfb1 fdrvb mb vss sky130_fd_pr__res_high_po w=0.35 l=16
XRfb2 mb fb vss sky130_fd_pr__res_high_po w=0.35 l=15
* When the carrier stops, a switch shorts each driver-side part, so the falling edge runs at
* 15/31 of the RC, plus the switch's few kohm. Between the detector's release and the quenched
* carrier the falling edge comes 1.2 to 2.2 ns after the rising one without it (link, extracted);
* this brings the two 0.9 ns closer at ff_cold, 1.2 ns at tt and 1.5 ns at ss_cold (cmp_block,
* schematic).
* While the carrier is on, each switch's gate sits at its own rail and it stays off.
XMsa fdrva fdrvb ma vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsb fdrvb fdrva mb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCfa fa vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCfb fb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* compare the two RC nodes
XMft ftail nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf1 fm fa ftail vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf2 fo fb ftail vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf3 fm fm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf4 fo fm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgn det fo vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp det fo vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
