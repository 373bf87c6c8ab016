* constant-gm bias core
.subckt cgm_core vdd vss nb rdy diode gates sense_vdd start_vss

* loop nmos, 4:1
* L 2 and 8 um units to keep the loop current within 4 % (1 sigma) under mismatch
XMn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMn2 diode n1 ns vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* loop resistor
* Length sets I_U at 20 uA at tt (about 4.4 kohm with the heads).
XRs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=18.1

* pmos mirror
* lvt for headroom at 1.62 V, L 4 for matching and a flatter supply dependence
XMp1 n1 gates vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMp2 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* nb reference diode
* W 4 L 1, the density every consumer of nb mirrors (gm/ID 9.5 at 5 uA/um,
* tables/gmid_nfet_01v8_tt.csv)
XMp3 nb gates vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up pull-up, about 1 uA
XMpu start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold start at vdd during the ramp
* The pull-up carries only picoamps below 0.5 V and start would lag the supply, letting rdy rise early.
XCramp vdd start sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* supply threshold
* start can only fall once vdd clears a pmos and an nmos threshold (1.15 V at tt, 1.47 V at
* ss -40 C, 0.92 V at ss 125 C), since below that the nb sense alone would pass a starved loop.
* The resistor sink keeps the threshold from depending on the loop current.
* sense_vdd is vdd in hs_bias. ls_bias grounds it in standby, where the sense would draw 12 uA.
XMxd supply supply sense_vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRxs supply vss vss sky130_fd_pr__res_high_po w=0.35 l=107

* nb sense path
* half of I_U against the 1 uA pull-up
XMth start supply sense vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsen sense nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up injector
* Pulls the pmos diode to vss while start is high; into vss rather than n1, so it conducts from
* about 1 V at ss, -40 C instead of needing a pmos and an nmos threshold in series.
* start_vss is vss in hs_bias. ls_bias lifts it to vdd in standby, so the injector cannot restart
* the loop it holds off.
XMst diode start start_vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready buffer, three inverters
* Skewed towards rdy low. Below about 0.7 V every device here is off and rdy floats, at most
* 0.42 V (ss, -40 C), under any threshold of the gates it drives.
XMa1 running start vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2 running start vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb1 waiting running vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb2 waiting running vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMc1 rdy waiting vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2 rdy waiting vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
