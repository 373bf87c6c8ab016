* cmp_block: comparator trips, and its delays at 20 mV of overdrive and at the release

* supply and bias the block from the high side's own bias
Vsupply vdd 0 {vdd_hs}
Xbias vdd 0 nb vb rdy hs_bias

* shape env - ref: a ramp 0 -> 60 mV -> 0 over 100..300 ns for both trips, then a step to
* v(over) from 340 to 370 ns for the attack, and a step to 150 mV from 390 to 420 ns for the release
Vramp ramp 0 pwl(0 0 100n 0 200n 0.06 300n 0)
Vattack attack 0 pwl(0 0 340n 0 340.1n 1 370n 1 370.1n 0)
Vrelease release 0 pwl(0 0 390n 0 390.1n 1 420n 1 420.1n 0)
Vover over 0 dc 0
Benvsrc envsrc 0 V=0.48 + v(ramp) + v(attack)*v(over) + 0.15*v(release)
Vrefsrc refsrc 0 dc 0.48

* drive env and ref through 0.3 kohm onto the detector's hold caps
XRenv envsrc env 0 sky130_fd_pr__res_high_po w=1 l=1
XRref refsrc ref 0 sky130_fd_pr__res_high_po w=1 l=1
XChenv env 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XChref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cwire_env env 0 5f
Cwire_ref ref 0 5f

* comparator
Xcmp env ref rdy out nb vdd 0 rx_cmp

* load inverter and output wire
XMln outb out 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlp outb out vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cout out 0 20f

.option method=trap
.save v(vdd) v(env) v(ref) v(out) v(xcmp.zb) v(xcmp.det) i(Vsupply)

.control
set num_threads=1

* find both trips on the slow ramp, at the filter's input, which lags the spread by under 1 ns
tran 20p 300n 0 50p
let spread = v(env) - v(ref)
meas tran supply avg v(vdd) from=90n to=100n
meas tran isupply avg i(Vsupply) from=90n to=100n
let half = supply / 2
let supply_ua = -isupply * 1e6
meas tran tup when v(xcmp.zb)=$&half rise=1 from=100n to=200n
meas tran tdown when v(xcmp.zb)=$&half fall=1 from=200n to=300n
meas tran vup find spread at=tup
meas tran vdown find spread at=tdown
let trip_rise_mv = vup * 1e3
let trip_fall_mv = vdown * 1e3
echo "supply_ua = $&supply_ua"
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"

* step 20 mV past this sample's rising trip, then release from 150 mV to zero
* The release's overdrive is the sample's own falling trip, the most that edge ever gets.
set risetrip = $&vup
set falltrip = $&vdown
set halfv = $&half
let over_v = vup + 0.02
alter vover dc = $&over_v
tran 10p 440n 330n 20p
let spread = v(env) - v(ref)

* time the comparator to the filter's input, the filter, and the block to out
meas tran tcross when spread=$risetrip rise=1 from=335n to=370n
meas tran tzb when v(xcmp.zb)=$halfv rise=1 from=335n to=370n
meas tran tdet when v(xcmp.det)=$halfv rise=1 from=335n to=370n
meas tran tout when v(out)=$halfv rise=1 from=335n to=370n
meas tran tcrossf when spread=$falltrip fall=1 from=419n to=440n
meas tran tzbf when v(xcmp.zb)=$halfv fall=1 from=419n to=440n
meas tran tdetf when v(xcmp.det)=$halfv fall=1 from=419n to=440n
meas tran toutf when v(out)=$halfv fall=1 from=419n to=440n
let cmp_rise_ns = (tzb - tcross) * 1e9
let cmp_fall_ns = (tzbf - tcrossf) * 1e9
let filter_rise_ns = (tdet - tzb) * 1e9
let filter_fall_ns = (tdetf - tzbf) * 1e9
let attack_ns = (tout - tcross) * 1e9
let release_ns = (toutf - tcrossf) * 1e9
echo "cmp_rise_ns = $&cmp_rise_ns"
echo "cmp_fall_ns = $&cmp_fall_ns"
echo "filter_rise_ns = $&filter_rise_ns"
echo "filter_fall_ns = $&filter_fall_ns"
echo "attack_ns = $&attack_ns"
echo "release_ns = $&release_ns"
.endc
.end
