* uvlo: both supply monitors on their own biases, thresholds, ripple and standby

.param side=0 phase=1 ripple=0 on_v=1.48 off_v=1.37

* shape the supplies: a slow ramp through the window, then a creep past each threshold
* The window is crossed at 4.4 mV/us, where the monitor lags by 1 to 3 mV (half the rate
* moves the thresholds by 0.6 to 1.5 mV).
Vslow_ls slow_ls 0 pwl(0 0 1u 1.25 81u 1.6 82u {vdd} 84u {vdd} 85u 1.6 165u 1.25 166u 0)
Vslow_hs slow_hs 0 pwl(0 0 1u 1.25 81u 1.6 82u {vdd_hs} 84u {vdd_hs} 85u 1.6 165u 1.25 166u 0)
Vrise rise 0 pwl(0 {on_v+0.002} 24n {on_v+0.012})
Vfall fall 0 pwl(0 {off_v-0.002} 24n {off_v-0.012})

* drive each side from its own source, with 50 mV of 2.8 GHz ripple while creeping
Bls vdd_ls 0 v = ({phase} < 1.5 ? v(slow_ls) : ({phase} < 2.5 ? v(rise) : ({phase} < 3.5 ? v(fall) : {vdd})))
+ + {ripple}*sin(6.2831853*2.8e9*time)
Bhs vdd_hs 0 v = ({phase} < 1.5 ? v(slow_hs) : ({phase} < 2.5 ? v(rise) : ({phase} < 3.5 ? v(fall) : {vdd_hs})))
+ + {ripple}*sin(6.2831853*2.8e9*time)

* start each creep from the state ok held before the threshold, and standby with ok low
* A creep starts 2 mV past the threshold that the ramp found, so ok must make exactly one
* edge with the ripple on. okb is the monitor's latch node, high while ok is low.
.ic v(xmon_hs.okb)={phase > 3.5 ? vdd_hs : (phase > 2.5 ? 0 : (phase > 1.5 ? on_v : 0))}
+ v(xmon_ls.okb)={phase > 3.5 ? vdd : (phase > 2.5 ? 0 : (phase > 1.5 ? on_v : 0))}

* bias and monitor the high side, the monitor through its own meter
Xbias_hs vdd_hs 0 nb_hs vb_hs rdy_hs hs_bias
Vmeter_hs vdd_hs mon_hs 0
Xmon_hs mon_hs 0 nb_hs ok_hs hs_uvlo

* bias and monitor the low side, en on its supply but in standby
Xbias_ls vdd_ls 0 nb_ls rdy_ls en_ls ls_bias
Vmeter_ls vdd_ls mon_ls 0
Ben en_ls 0 v = ({phase} > 3.5 ? 0 : v(vdd_ls))
Xmon_ls mon_ls 0 nb_ls en_ls ok_ls ls_uvlo

* load each ok with the gate it will drive
Cok_hs ok_hs 0 5f
Cok_ls ok_ls 0 5f

* pick the side under test
Bsupply supply 0 v = ({side} > 0.5) ? v(vdd_ls) : v(vdd_hs)
Bok ok 0 v = ({side} > 0.5) ? v(ok_ls) : v(ok_hs)
Bdrawn drawn 0 v = ({side} > 0.5) ? i(Vmeter_ls) : i(Vmeter_hs)

.save v(supply) v(ok) v(drawn) v(vdd_ls) i(Vmeter_ls)

.control
set num_threads=1

* find both thresholds on the slow ramp
tran 10n 166u 0 100n
wrdata uvlo.txt v(supply) v(ok) v(drawn)
let half = 0.5 * vecmax(v(supply))
meas tran t_on when v(ok)=$&half rise=1
meas tran t_off when v(ok)=$&half fall=last
meas tran v_on find v(supply) at=t_on
meas tran v_off find v(supply) at=t_off

* creep up through the rising threshold with the ripple on
alterparam phase=2
alterparam ripple=0.05
alterparam on_v=$&v_on
alterparam off_v=$&v_off
reset
tran 5p 24n 0 20p
wrdata uvlo_rise.txt v(supply) v(ok)

* creep down through the falling threshold
alterparam phase=3
reset
tran 5p 24n 0 20p
wrdata uvlo_fall.txt v(supply) v(ok)

* hold the low side in standby at its full supply
alterparam phase=4
alterparam ripple=0
reset
tran 10n 2u 0 50n
wrdata uvlo_standby.txt v(vdd_ls) i(Vmeter_ls)
.endc
.end
