* three-stage differential preamplifier
.subckt rx_pre sp sn ap an vb nb vdd vss

* tuning capacitor
* 0.724 pF as two anti-parallel halves, so each side carries half a bottom plate.
* With 16 fF of input and wiring the secondary totals 0.74 pF.
Xtunea sp sn sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
Xtuneb sn sp sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4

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
XM1p o1n g1p s1p vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM1n o1p g1n s1n vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* One tail a side with the sources joined by a capacitor: no gain at DC, so neither
* the pair's offset nor a slow differential step is amplified. The zero sits at
* gm/(2 Cs), and the band's lower edge near 1.3 GHz at tt (pre_ac).
XMt1p s1p nb vss vss sky130_fd_pr__nfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XMt1n s1n nb vss vss sky130_fd_pr__nfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XCs1a s1p s1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCs1b s1n s1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* About 950 ohm, so the drop stays near 0.48 V and the gain near 2.6 a stage at the carrier
Xr1p vdd o1p vss sky130_fd_pr__res_high_po w=1 l=1.7
Xr1n vdd o1n vss sky130_fd_pr__res_high_po w=1 l=1.7

* stage 2
XM2p o2n o1p s2p vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2n o2p o1n s2n vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMt2p s2p nb vss vss sky130_fd_pr__nfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XMt2n s2n nb vss vss sky130_fd_pr__nfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XCs2a s2p s2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCs2b s2n s2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xr2p vdd o2p vss sky130_fd_pr__res_high_po w=1 l=1.7
Xr2n vdd o2n vss sky130_fd_pr__res_high_po w=1 l=1.7

* stage 3
XM3p ap o2p s3p vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM3n an o2n s3n vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMt3p s3p nb vss vss sky130_fd_pr__nfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XMt3n s3n nb vss vss sky130_fd_pr__nfet_01v8 W=100 L=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XCs3a s3p s3n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCs3b s3n s3p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xr3p vdd ap vss sky130_fd_pr__res_high_po w=1 l=1.7
Xr3n vdd an vss sky130_fd_pr__res_high_po w=1 l=1.7
.ends rx_pre
