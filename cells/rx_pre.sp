* three-stage differential preamplifier
.subckt rx_pre sp sn ap an vb nb vdd vss

* tuning capacitor
* 0.724 pF, with 16 fF of input and wiring the secondary totals 0.74 pF
Xtune sp sn sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

* wire from the coil, estimate
Cwirep sp vss 5f
Cwiren sn vss 5f

* input coupling
* 0.2 pF against about 25 fF of gate, so the divider loses under 1 dB
Xcouplep sp g1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcouplen sn g1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate bias from vb
* About 100 kohm each, a corner near 7 MHz and no load on the tank.
Xbiasp vb g1p vss sky130_fd_pr__res_high_po w=0.35 l=100
Xbiasn vb g1n vss sky130_fd_pr__res_high_po w=0.35 l=100

* stage 1
* lvt pairs at 0.5 mA a side leave the tails 0.3 V at ss with the stages DC-coupled
* 31 uA/um gives gm/ID 10.5 and fT 71 GHz (tables/gmid_nfet_01v8_lvt_tt.csv)
XM1p o1n g1p t1 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM1n o1p g1n t1 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* About 820 ohm, so the drop stays near 0.4 V and the gain near 2.7 at the carrier
Xr1p vdd o1p vss sky130_fd_pr__res_high_po w=1 l=1.4
Xr1n vdd o1n vss sky130_fd_pr__res_high_po w=1 l=1.4

* stage 2
XM2p o2n o1p t2 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2n o2p o1n t2 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
Xr2p vdd o2p vss sky130_fd_pr__res_high_po w=1 l=1.4
Xr2n vdd o2n vss sky130_fd_pr__res_high_po w=1 l=1.4

* stage 3
XM3p ap o2p t3 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM3n an o2n t3 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMt3 t3 nb vss vss sky130_fd_pr__nfet_01v8 W=200 L=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
Xr3p vdd ap vss sky130_fd_pr__res_high_po w=1 l=1.4
Xr3n vdd an vss sky130_fd_pr__res_high_po w=1 l=1.4
.ends rx_pre
