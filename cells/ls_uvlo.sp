* low-side supply monitor with enable
.subckt ls_uvlo vdd vss nb en ok

* invert en
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* top switch, off in standby
XMen top enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply divider, upper part
* Rhys (18 kohm) is shorted while ok is high.
XRhys top m vss sky130_fd_pr__res_high_po w=0.35 l=17.85
XMhys top okb m vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRt1 m t1 vss sky130_fd_pr__res_high_po w=0.35 l=126.4
XRt2 t1 s vss sky130_fd_pr__res_high_po w=0.35 l=126.4

* supply divider, lower part
* The Rl string is shorted while ok is low. Part of the hysteresis comes from each end of the
* divider, because shorting upper poly alone gives V_off a falling slope over temperature
* and adding lower poly alone a rising one.
XRd1 s b1 vss sky130_fd_pr__res_high_po w=0.35 l=175
XRd2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=175
XRd3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=175
XRd4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=175
XRd5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=175
XRd6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=175
XRd7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=175
XRd8 b7 g vss sky130_fd_pr__res_high_po w=0.35 l=175
XRl1 g l1 vss sky130_fd_pr__res_high_po w=0.35 l=220.1
XRl2 l1 l2 vss sky130_fd_pr__res_high_po w=0.35 l=220.1
XRl3 l2 l3 vss sky130_fd_pr__res_high_po w=0.35 l=220.1
XRl4 l3 vss vss sky130_fd_pr__res_high_po w=0.35 l=220.1
XMlow g okb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter the sensed node
* 0.1 pF here, with the pair's gate capacitance at a and b, keeps the supply ripple off the pair.
XCs s vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bandgap branches, 1:24 pnp in a 5 x 5 array with Qa at the centre
* Unit poly w 1 l 86.1 (27.7 kohm): four units above each pnp and three as the dVbe resistor,
* so b rises past a when the branch current reaches 83 mV / 83 kohm, 1 uA at 27 C.
* The trip is then 1.21 times a bandgap voltage (V_on 1.486 V at tt), and each mV of
* offset at a and b moves it by about 14.5 mV.
XRa1 s a1 vss sky130_fd_pr__res_high_po w=1 l=86.1
XRa2 a1 a2 vss sky130_fd_pr__res_high_po w=1 l=86.1
XRa3 a2 a3 vss sky130_fd_pr__res_high_po w=1 l=86.1
XRa4 a3 a vss sky130_fd_pr__res_high_po w=1 l=86.1
XQa vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
XRb1 s bb1 vss sky130_fd_pr__res_high_po w=1 l=86.1
XRb2 bb1 bb2 vss sky130_fd_pr__res_high_po w=1 l=86.1
XRb3 bb2 bb3 vss sky130_fd_pr__res_high_po w=1 l=86.1
XRb4 bb3 b vss sky130_fd_pr__res_high_po w=1 l=86.1
XRp1 b p1 vss sky130_fd_pr__res_high_po w=1 l=86.1
XRp2 p1 p2 vss sky130_fd_pr__res_high_po w=1 l=86.1
XRp3 p2 e vss sky130_fd_pr__res_high_po w=1 l=86.1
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

* input pair
* lvt for headroom: a and b sit at 0.5 V (ss, 125 C) to 0.83 V (-40 C).
* Short and wide, 0.34 mV sigma each. A pair's inversion charge grows with L squared, and an
* 8 um pair pumped dg and o1 above vdd when nb started, which read as ok for 0.6 us.
XMpa o1 a tail vss sky130_fd_pr__nfet_01v8_lvt W=128 L=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XMpb dg b tail vss sky130_fd_pr__nfet_01v8_lvt W=128 L=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XMt tail nbl vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass nb to the tail while enabled, else hold the tail's gate at vss
* Only the tail takes nbl. With the foot below on nbl too, each ok edge kicked the tail
* through the foot's gate and ok chattered once on the slow ramp (ss -40 C, ff -40 C).
XMnbp nb en nbl vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnbo nbl enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set every node of the comparator in standby, o1 low so that x and okb read not ok
XMsto tail enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsdg dg en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMso1 o1 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsmid mid enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror load
* lvt to keep the pair out of triode at 1.3 V, ss -40 C. 64 um2 each, 1.4 mV sigma.
* A 16 um mirror halved its share of the spread but loaded dg with 2.9 pF, which the
* tail took 1.2 us to slew after a 1 us power-up ramp at ss -40 C.
XMla dg dg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMlb o1 dg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* second stage, o1's current against a copy of the mirror's
* x falls only once o1 rises above dg, so a first stage that is starved (bias starting)
* or out of headroom (vdd under 1.2 V at ss, -40 C, with nb still running) reads not ok.
XMsr r dg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsd r r vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp x o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsn x r vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keep x high when both stages are dead, 0.4 uA at tt
XMxu1 xu vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMxu2 xv vss xu vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMxu3 x vss xv vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* invert x
XMyn y x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMyp y x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate with the bias
* okb falls only with y high and nb running (5 uA foot from the 20 uA unit).
* The long keeper, 0.6 uA at tt, holds okb high while nb is dead and y is high.
XMna okb y mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb mid nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpy okb y vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpu1 pu vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpu2 okb vss pu vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
XMon ok okb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop ok okb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
