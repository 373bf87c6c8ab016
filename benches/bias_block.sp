* bias cells and key buffer at power-up

* ramp both supplies over 1 us
Vls vdd_ls 0 pwl(0 0 1u {vdd})
Vhs vdd_hs 0 pwl(0 0 1u {vdd_hs})

* drive the data pin through 50 ohm, high level on vdd_ls
* Three pulses while the biases start, then one after rdy for the delays.
Vpattern pattern 0 pwl(0 0 0.1u 0 0.101u 1 0.3u 1 0.301u 0 0.5u 0 0.501u 1 0.7u 1 0.701u 0
+ 0.9u 0 0.901u 1 1.1u 1 1.101u 0 1.5u 0 1.501u 1 1.6u 1 1.601u 0)
Bdata source 0 v=v(vdd_ls)*v(pattern)
Rsource source in 50

* devices under test
Xls vdd_ls 0 nb_ls rdy_ls vdd_ls ls_bias
Xhs vdd_hs 0 nb_hs vb_hs rdy_hs hs_bias
Xkey in vdd_ls rdy_ls key vdd_ls 0 tx_key

* load nb_ls with the oscillator tail mirror (2 mA, W 400 L 1)
XMtail vdd_ls nb_ls 0 0 sky130_fd_pr__nfet_01v8 W=400 L=1 nf=40 ad=58 as=59.45 pd=423.2 ps=433.78

* load nb_hs with the receiver mirrors (3.4 mA, W 680 L 1)
XMrx vdd_hs nb_hs 0 0 sky130_fd_pr__nfet_01v8 W=680 L=1 nf=68 ad=98.6 as=100.05 pd=717.44 ps=728.02

* load key with the tail-switch gate
Ckey key 0 100f

* load rdy_hs with two minimum gates of the comparator
XMload1 hold rdy_hs 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMload2 hold rdy_hs vdd_hs vdd_hs sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMload3 hold2 rdy_hs 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMload4 hold2 rdy_hs vdd_hs vdd_hs sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* load vb with the preamplifier's gate resistors
XRvb1 vb_hs gate1 0 sky130_fd_pr__res_high_po w=0.35 l=50
XRvb2 vb_hs gate2 0 sky130_fd_pr__res_high_po w=0.35 l=50
Cgate1 gate1 0 50f
Cgate2 gate2 0 50f

.save v(vdd_ls) v(vdd_hs) v(in) v(key) v(rdy_ls) v(rdy_hs) v(vb_hs)
.save @m.xls.xcore.xmnb.msky130_fd_pr__nfet_01v8[id] @m.xhs.xcore.xmnb.msky130_fd_pr__nfet_01v8[id]
.save @m.xhs.xmp.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 10p 2u 0 20p

* bias currents 1 us after the ramps
meas tran ls_amps find @m.xls.xcore.xmnb.msky130_fd_pr__nfet_01v8[id] at=2u
meas tran hs_amps find @m.xhs.xcore.xmnb.msky130_fd_pr__nfet_01v8[id] at=2u
let bias_ls_ua = ls_amps * 1e6
let bias_hs_ua = hs_amps * 1e6
echo "bias_ls_ua = $&bias_ls_ua"
echo "bias_hs_ua = $&bias_hs_ua"

* ready instants against the full supplies
let half_ls = 0.5 * vecmax(v(vdd_ls))
let half_hs = 0.5 * vecmax(v(vdd_hs))
meas tran rdy_ls_s when v(rdy_ls)=$&half_ls rise=1
meas tran rdy_hs_s when v(rdy_hs)=$&half_hs rise=1
let rdy_ls_us = rdy_ls_s * 1e6
let rdy_hs_us = rdy_hs_s * 1e6
echo "rdy_ls_us = $&rdy_ls_us"
echo "rdy_hs_us = $&rdy_hs_us"

* vb once settled
meas tran vb_v find v(vb_hs) at=2u
meas tran vb_amps find @m.xhs.xmp.msky130_fd_pr__pfet_01v8_lvt[id] at=2u
let vb_ua = vb_amps * 1e6
echo "vb = $&vb_v"
echo "vb_ua = $&vb_ua"

* key delays on the pulse after rdy
meas tran in_rise when v(in)=$&half_ls rise=1 from=1.4u
meas tran key_rise when v(key)=$&half_ls rise=1 from=1.4u
meas tran in_fall when v(in)=$&half_ls fall=1 from=1.4u
meas tran key_fall when v(key)=$&half_ls fall=1 from=1.4u
let key_rise_ns = (key_rise - in_rise) * 1e9
let key_fall_ns = (key_fall - in_fall) * 1e9
echo "key_rise_ns = $&key_rise_ns"
echo "key_fall_ns = $&key_fall_ns"

* measure key edges, 10 to 90 percent
let low_ls = 0.2 * half_ls
let high_ls = 1.8 * half_ls
meas tran edge_r1 when v(key)=$&low_ls rise=1 from=1.4u
meas tran edge_r2 when v(key)=$&high_ls rise=1 from=1.4u
meas tran edge_f1 when v(key)=$&high_ls fall=1 from=1.4u
meas tran edge_f2 when v(key)=$&low_ls fall=1 from=1.4u
let key_rise_ps = (edge_r2 - edge_r1) * 1e12
let key_fall_ps = (edge_f2 - edge_f1) * 1e12
echo "key_rise_ps = $&key_rise_ps"
echo "key_fall_ps = $&key_fall_ps"

* check key stays low before rdy
let before = time lt rdy_ls_s
let key_early_v = vecmax(v(key) * before)
echo "key_early_v = $&key_early_v"
.endc
.end
