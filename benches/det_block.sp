envelope detector and comparator block bench

* supply and bias stand-ins
Vsupply vdd 0 {vdd_hs}
Ibias vdd nb 20u
XMbias nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release rdy at 30 ns
Vrdy rdy 0 pulse(0 {vdd_hs} 30n 0.2n 0.2n 1u 2u)

* set the carrier peak at ap-an
* 400 mV under rdy low, silence, a 400 mV burst, then a slow ramp up and down
* The source is driven 1.23 times harder because the 1 kohm loads and the
* detector's input capacitance lose about a fifth of it at 2.8 GHz.
.param drive=1.23
Vamp amp 0 pwl(0 0 2.5n 0 2.51n 0.4 25n 0.4 25.01n 0 160n 0 160.01n 0.4 180n 0.4 180.01n 0
+ 190n 0 290n 0.5 390n 0 400n 0)

* drive ap and an through the preamplifier's 1 kohm loads
Bp sp 0 V=1.3+drive*v(amp)/2*sin(2*pi*2.8e9*time)
Bn sn 0 V=1.3-drive*v(amp)/2*sin(2*pi*2.8e9*time)
XRp sp ap 0 sky130_fd_pr__res_high_po w=1 l=2.1
XRn sn an 0 sky130_fd_pr__res_high_po w=1 l=2.1

* detector and comparator
Xdet ap an env ref nb vdd 0 rx_det
Xcmp env ref rdy out nb vdd 0 rx_cmp

* estimated wire load between the two cells
Cwire_env env 0 5f
Cwire_ref ref 0 5f

* load inverter and output wire
XMln outb out 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlp outb out vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cout out 0 20f

.save v(vdd) v(amp) v(ap) v(an) v(env) v(ref) v(out) v(rdy) i(Vsupply)

.control
set num_threads=1
tran 5p 400n 0 10p

* zero-carrier offset and supply current
let spread = v(env)-v(ref)
let apan = v(ap)-v(an)
meas tran dzero avg spread from=150n to=160n
meas tran envzero avg v(env) from=150n to=160n
meas tran isupply avg i(Vsupply) from=150n to=160n
let env_ref_mv = dzero*1e3
let env_v = envzero
let supply_ua = -isupply*1e6
echo "env_ref_mv = $&env_ref_mv"
echo "env_v = $&env_v"
echo "supply_ua = $&supply_ua"

* scale the source ramp to the carrier peak at ap-an
meas tran burstpk max apan from=175n to=180n
let scale = burstpk/0.4
let burst_mv = burstpk*1e3
echo "burst_mv = $&burst_mv"

* attack and release through the whole block
meas tran supply avg v(vdd) from=150n to=160n
let half = supply/2
meas tran trise when v(out)=$&half rise=1 from=160n to=180n
meas tran tfall when v(out)=$&half fall=1 from=180n to=190n
let attack_ns = (trise-160n)*1e9
let release_ns = (tfall-180n)*1e9
echo "attack_ns = $&attack_ns"
echo "release_ns = $&release_ns"

* trip points on the slow ramps
meas tran tup when v(out)=$&half rise=1 from=190n to=290n
meas tran tdown when v(out)=$&half fall=1 from=290n to=400n
meas tran ampup find v(amp) at=tup
meas tran ampdown find v(amp) at=tdown
let trip_rise_mv = ampup*scale*1e3
let trip_fall_mv = ampdown*scale*1e3
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"

* count rises and highs without carrier, and check the hold while rdy is low
meas tran outmax_idle max v(out) from=30n to=160n
meas tran outmax_held max v(out) from=2.5n to=29n
let held_low = outmax_held lt half
echo "held_low = $&held_low"
set threshold = $&half
linearize v(out)
let high = v(out) gt $threshold
let count = length(high)
let now = high[1,count-1]
let before = high[0,count-2]
let stamp = time[1,count-1]
let window = (stamp gt 30n) and (stamp lt 160n)
let edges = now*(1-before)*window
let false_rises = mean(edges)*length(edges)
echo "false_rises = $&false_rises"
.endc
.end
