* envelope detector with replica reference
.subckt rx_det ap an env ref nb vdd vss

* couple ap and an into the follower gates
* 250 fF against about 35 fF of gate keeps 0.88 of the carrier at the gates
XCp ap gp sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCn an gn sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* bias the gates from vbias through the replica gate
* gr sits at the resistive midpoint of gp and gn, so the replica sees their common
* mode up to about 200 MHz, the gate shift a burst pumps included, and no carrier.
* About 19 kohm each, far above the 0.2 kohm of the gate nodes at the carrier.
XRb vbias gr vss sky130_fd_pr__res_high_po w=0.35 l=20
XRp gr gp vss sky130_fd_pr__res_high_po w=0.35 l=20
XRn gr gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* carry faster common mode to the replica gate
* The midpoint is an AC ground for the carrier, so each of these loads ap and an
* by its full 8 fF. They carry 0.2 of a fast common mode, against 0.88 at gp and gn.
XCrp ap gr sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCrn an gr sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* mirror 20 uA into the bias string
XMbn pbias nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMbo vbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* one follower at the followers' own density over a 25 kohm level shift
* env and ref then sit at 20 uA times the poly resistor, about 0.5 V
XMbr vbias vbias level vss sky130_fd_pr__nfet_01v8 W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRlevel level vss vss sky130_fd_pr__res_high_po w=1 l=75
XCb vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* envelope followers, 20 uA each at zero carrier
* W/L 46 keeps them near weak inversion, where the rectified shift is largest
* (gm/ID 19 at 1.25 uA/um, tables/gmid_nfet_01v8_tt.csv).
* The 40 uA sink sets the release slope against the comparator's input capacitance.
XM1 vdd gp env vss sky130_fd_pr__nfet_01v8 W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2 vdd gn env vss sky130_fd_pr__nfet_01v8 W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMs1 env nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCh1 env vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* replica followers
XM3 vdd gr ref vss sky130_fd_pr__nfet_01v8 W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM4 vdd gr ref vss sky130_fd_pr__nfet_01v8 W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMs2 ref nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCh2 ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
