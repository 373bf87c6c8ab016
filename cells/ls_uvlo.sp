* low-side supply monitor with enable
.subckt ls_uvlo vdd vss nb en ok

* invert en
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* top switch, off in standby
XMen top enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply divider, upper part
* Rhys (12 kohm) is shorted while ok is high.
* Every string stays at 0.35 um and is kept short, because its distributed RC grows with the
* square of its length: the 840 um lower string settles in about 10 ns. Rt sets V_on at 1.48 V
* at tt.
XRhys top m vss sky130_fd_pr__res_high_po w=0.35 l=10.71
XMhys top okb m vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRt1 m t1 vss sky130_fd_pr__res_high_po w=0.35 l=71.29
XRt2 t1 s vss sky130_fd_pr__res_high_po w=0.35 l=71.29

* supply divider, lower part
* The Rl string is shorted while ok is low. Part of the hysteresis comes from each end of the
* divider, because shorting upper poly alone gives V_off a falling slope over temperature
* and adding lower poly alone a rising one.
XRd1 s b1 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRd2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRd3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRd4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRd5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRd6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRd7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=105
XRd8 b7 g vss sky130_fd_pr__res_high_po w=0.35 l=105
XRl1 g l1 vss sky130_fd_pr__res_high_po w=0.35 l=132.06
XRl2 l1 l2 vss sky130_fd_pr__res_high_po w=0.35 l=132.06
XRl3 l2 l3 vss sky130_fd_pr__res_high_po w=0.35 l=132.06
XRl4 l3 vss vss sky130_fd_pr__res_high_po w=0.35 l=132.06
XMlow g okb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bandgap branches, 1:24 pnp in a 5 x 5 array with Qa at the centre
* Unit poly w 1.4 l 70.3 (16.6 kohm, 98 um2 for matching): four units above each pnp and
* three as the dVbe resistor, so b rises past a when the branch current reaches 83 mV / 50 kohm,
* 1.7 uA at 27 C. Each mV of offset at the pair moves a threshold by 12.7 mV.
XRa1 s a1 vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRa2 a1 a2 vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRa3 a2 a3 vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRa4 a3 a vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XQa vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
XRb1 s bb1 vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRb2 bb1 bb2 vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRb3 bb2 bb3 vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRb4 bb3 b vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRp1 b p1 vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRp2 p1 p2 vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XRp3 p2 e vss sky130_fd_pr__res_high_po w=1.4 l=70.3
XQb1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb2 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb3 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb4 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb5 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb6 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb7 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb8 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb9 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb10 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb11 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb12 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb13 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb14 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb15 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb16 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb17 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb18 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb19 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb20 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb21 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb22 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb23 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb24 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40

* balance the pair's gates
* One more unit in front of Mpa's gate gives ag the source resistance of b, so the charge the
* pair draws while nb starts moves both gates alike. It carries no current and adds no offset.
XRga a ag vss sky130_fd_pr__res_high_po w=1.4 l=70.3

* speed-up caps
* A 10 ns dip must reach b - a within 1.4 mV (20 mV of supply) at once. Cta and Ctb hand ag
* and b their share of a supply step (0.05 and 0.12) against 0.13 pF of mim beside each gate,
* so the ratio is set by mim against mim and not by the pair's gate charge, whose corners run
* opposite to the mim's. They are sized 1 to 4 % short of the full share at every corner,
* because an overshoot trips ok on a fast dip that ends just above V_off.
XCta top ag sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XCtb top b sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
XCga ag vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCgb b vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* input pair
* Regular Vt for its matching (3.4 against 5.5 mV um for lvt): 64 um2, 0.42 mV sigma each and
* 0.3 pF of gate. At ss 125 C the gates sit at 0.51 V and the tail runs into triode, which
* halves the first stage's gain there: L 1 rather than 2 gives the tail 60 mV more, and
* narrowed V_on's spread at ss_hot from 14 to 11 mV.
XMpa ca ag tail vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMpb cb b tail vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* cascodes on s
* s sits 0.11 V above the gates, so lvt cascodes leave the pair 0.2 V of drain. They keep the
* pair's drain and Miller charge off pa and pb and off the gates, where the Miller charge made
* the speed-up caps' share follow the stage's gain.
XMca pa s ca vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcb pb s cb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage tail and loads
* 3.8 uA into 225 kohm, a gain of 12 at 27 C and a 5 ns pole. A resistor load saturates at
* +-0.4 V and recovers in a few poles, where a mirror load pinned its output at a rail.
* Rpre (0.75 Mohm) keeps 0.25 uA in the pair while nb starts, so the first stage wakes before
* the later ones instead of first discharging 0.6 pF of tail by 0.2 V.
XMt tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRpre tail vss vss sky130_fd_pr__res_high_po w=0.35 l=750
XRla1 vdd pa1 vss sky130_fd_pr__res_high_po w=0.35 l=120
XRla2 pa1 pa vss sky130_fd_pr__res_high_po w=0.35 l=120
XRlb1 vdd pb1 vss sky130_fd_pr__res_high_po w=0.35 l=120
XRlb2 pb1 pb vss sky130_fd_pr__res_high_po w=0.35 l=120

* set the comparator's nodes in standby, x high so that okb reads not ok
* ls_bias pulls nb to vss in standby, which turns every tail and the foot off. The tails take
* nb itself, because an nfet pass on en could not lift a tail's gate past 0.6 V at 1.25 V.
XMsto tail enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsca ca enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMscb cb enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsx x en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsmid mid enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
* 2 um2 pair, 3.4 mV sigma between them, 0.3 mV at the first stage's input, with 17 fF on pa
* and pb.
XMqa qa pa qtail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqb qb pb qtail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRqa1 vdd qa1 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRqa2 qa1 qa vss sky130_fd_pr__res_high_po w=0.35 l=160
XRqb1 vdd qb1 vss sky130_fd_pr__res_high_po w=0.35 l=160
XRqb2 qb1 qb vss sky130_fd_pr__res_high_po w=0.35 l=160

* second stage tail, 2 uA
* Every tail is a plain mirror of nb, so no later stage wakes before the first and reads its
* own offset as ok.
XMqt qtail nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* third stage
* The output mirror is 1.5 times its diode, so x goes high whenever the stage sees no input,
* with the bias dead or the stages before it out of headroom.
XMra dx qa rtail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb x qb rtail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMda dx dx vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdb x dx vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* third stage tail, 2 uA
XMrt rtail nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold x at vdd through a supply ramp
* Before the bias starts only leakage drives x, so its capacitance must go to vdd. A keeper of
* long pfets to vss held it at half the supply at 125 C, and ok followed the supply to 1 V.
XCx vdd x sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* invert x with hysteresis
* On a slow ramp x crosses y's threshold slowly, and the kick of the hysteresis switches on s
* reversed it once (ls, ff -40 C). The Schmitt input holds y through that kick and through the
* dip of x while the third tail wakes before its mirror.
XMyn1 y x yn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMyn2 yn x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMyn3 yn y vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMyp1 y x yp vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMyp2 yp x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMyp3 yp y vss vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate with the bias
* okb falls only with y high and nb running (5 uA foot from the 20 uA unit).
* The long keeper, 0.4 uA at tt, holds okb high while nb is dead and y is high.
XMna okb y mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb mid nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpy okb y vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpu1 pu vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpu2 pv vss pu vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpu3 okb vss pv vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
XMon ok okb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop ok okb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
