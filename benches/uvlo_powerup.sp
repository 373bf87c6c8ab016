* uvlo_powerup: both supply monitors through a 1 us power-up ramp and dips to 1.0 V, to just under V_off and to just above it

.param phase=0 deep=1.0 under=0.02 near_ls=1.35 near_hs=1.35 above_ls=1.4 above_hs=1.4
.csparam under_v={under}

* ramp both supplies over 1 us, then dip each to deep, to its V_off less under and to its V_off plus under
* Each dip lasts 300 ns with 10 ns edges, and ok is back high long before the next. The last
* one must leave ok high.
Vdip_ls dip_ls 0 pwl(0 0 1u {vdd} 4u {vdd} 4.01u {deep} 4.31u {deep} 4.32u {vdd}
+ 6u {vdd} 6.01u {near_ls} 6.31u {near_ls} 6.32u {vdd}
+ 8u {vdd} 8.01u {above_ls} 8.31u {above_ls} 8.32u {vdd} 9u {vdd})
Vdip_hs dip_hs 0 pwl(0 0 1u {vdd_hs} 4u {vdd_hs} 4.01u {deep} 4.31u {deep} 4.32u {vdd_hs}
+ 6u {vdd_hs} 6.01u {near_hs} 6.31u {near_hs} 6.32u {vdd_hs}
+ 8u {vdd_hs} 8.01u {above_hs} 8.31u {above_hs} 8.32u {vdd_hs} 9u {vdd_hs})

* or walk both supplies down through V_off and back up through V_on at 20 mV/us
Vwalk_ls walk_ls 0 pwl(0 0 1u {vdd} 2u {vdd} 17u 1.3 32u {vdd})
Vwalk_hs walk_hs 0 pwl(0 0 1u {vdd_hs} 2u {vdd_hs} 17u 1.3 32u {vdd_hs})

* drive each side from the shape the phase picks
Bls vdd_ls 0 v = {phase} > 0.5 ? v(dip_ls) : v(walk_ls)
Bhs vdd_hs 0 v = {phase} > 0.5 ? v(dip_hs) : v(walk_hs)

* bias and monitor each side, en on the low side's supply
Xbias_hs vdd_hs 0 nb_hs vb_hs rdy_hs hs_bias
Xmon_hs vdd_hs 0 nb_hs ok_hs hs_uvlo
Xbias_ls vdd_ls 0 nb_ls rdy_ls vdd_ls ls_bias
Xmon_ls vdd_ls 0 nb_ls vdd_ls ok_ls ls_uvlo

* load each ok with the gate it will drive
Cok_hs ok_hs 0 5f
Cok_ls ok_ls 0 5f

.save v(vdd_ls) v(vdd_hs) v(ok_ls) v(ok_hs)

.control
set num_threads=1

* find each side's thresholds on the walk
tran 10n 32u 0 20n
let half_ls = 0.5 * vecmax(v(vdd_ls))
let half_hs = 0.5 * vecmax(v(vdd_hs))
meas tran off_ls when v(ok_ls)=$&half_ls fall=1 from=2u
meas tran off_hs when v(ok_hs)=$&half_hs fall=1 from=2u
meas tran on_ls when v(ok_ls)=$&half_ls rise=1 from=17u
meas tran on_hs when v(ok_hs)=$&half_hs rise=1 from=17u
meas tran voff_ls find v(vdd_ls) at=off_ls
meas tran voff_hs find v(vdd_hs) at=off_hs
meas tran von_ls find v(vdd_ls) at=on_ls
meas tran von_hs find v(vdd_hs) at=on_hs
echo "voff_v_ls = $&voff_ls"
echo "voff_v_hs = $&voff_hs"
echo "von_v_ls = $&von_ls"
echo "von_v_hs = $&von_hs"

* keep the thresholds across the reset as variables
let near_ls_v = voff_ls - under_v
let near_hs_v = voff_hs - under_v
let above_ls_v = voff_ls + under_v
let above_hs_v = voff_hs + under_v
set voff_ls_s = $&voff_ls
set voff_hs_s = $&voff_hs
set von_ls_s = $&von_ls
set von_hs_s = $&von_hs
set near_ls_s = $&near_ls_v
set near_hs_s = $&near_hs_v
set above_ls_s = $&above_ls_v
set above_hs_s = $&above_hs_v

* ramp up and dip three times
alterparam phase=1
alterparam near_ls=$near_ls_s
alterparam near_hs=$near_hs_s
alterparam above_ls=$above_ls_s
alterparam above_hs=$above_hs_s
reset
tran 1n 9u 0 2n
wrdata uvlo_powerup.txt v(vdd_ls) v(ok_ls) v(vdd_hs) v(ok_hs)
let half_ls = 0.5 * vecmax(v(vdd_ls))
let half_hs = 0.5 * vecmax(v(vdd_hs))

* time ok's rise from the ramp's start, and from the supply crossing V_on
meas tran up_ls when v(ok_ls)=$&half_ls rise=1
meas tran up_hs when v(ok_hs)=$&half_hs rise=1
meas tran cross_on_ls when v(vdd_ls)=$von_ls_s rise=1
meas tran cross_on_hs when v(vdd_hs)=$von_hs_s rise=1
let ok_on_us_ls = up_ls * 1e6
let ok_on_us_hs = up_hs * 1e6
let on_after_von_ns_ls = (up_ls - cross_on_ls) * 1e9
let on_after_von_ns_hs = (up_hs - cross_on_hs) * 1e9
echo "ok_on_us_ls = $&ok_on_us_ls"
echo "ok_on_us_hs = $&ok_on_us_hs"
echo "on_after_von_ns_ls = $&on_after_von_ns_ls"
echo "on_after_von_ns_hs = $&on_after_von_ns_hs"

* time ok's fall from the supply crossing V_off, on the deep dip and on the near one
meas tran deep_cross_ls when v(vdd_ls)=$voff_ls_s fall=1 from=4u
meas tran deep_cross_hs when v(vdd_hs)=$voff_hs_s fall=1 from=4u
meas tran deep_down_ls when v(ok_ls)=$&half_ls fall=1 from=4u
meas tran deep_down_hs when v(ok_hs)=$&half_hs fall=1 from=4u
meas tran near_cross_ls when v(vdd_ls)=$voff_ls_s fall=1 from=6u
meas tran near_cross_hs when v(vdd_hs)=$voff_hs_s fall=1 from=6u
meas tran near_down_ls when v(ok_ls)=$&half_ls fall=1 from=6u
meas tran near_down_hs when v(ok_hs)=$&half_hs fall=1 from=6u
let deep_fall_ns_ls = (deep_down_ls - deep_cross_ls) * 1e9
let deep_fall_ns_hs = (deep_down_hs - deep_cross_hs) * 1e9
let near_fall_ns_ls = (near_down_ls - near_cross_ls) * 1e9
let near_fall_ns_hs = (near_down_hs - near_cross_hs) * 1e9
echo "deep_fall_ns_ls = $&deep_fall_ns_ls"
echo "deep_fall_ns_hs = $&deep_fall_ns_hs"
echo "near_fall_ns_ls = $&near_fall_ns_ls"
echo "near_fall_ns_hs = $&near_fall_ns_hs"

* time ok's return after the deep dip, from the supply's rise
meas tran back_ls when v(ok_ls)=$&half_ls rise=1 from=4.31u
meas tran back_hs when v(ok_hs)=$&half_hs rise=1 from=4.31u
let deep_back_ns_ls = (back_ls - 4.31u) * 1e9
let deep_back_ns_hs = (back_hs - 4.31u) * 1e9
echo "deep_back_ns_ls = $&deep_back_ns_ls"
echo "deep_back_ns_hs = $&deep_back_ns_hs"

* read ok's lowest level through the dip that ends above V_off
meas tran above_min_ls min v(ok_ls) from=8u to=8.4u
meas tran above_min_hs min v(ok_hs) from=8u to=8.4u
let above_ok_min_v_ls = above_min_ls
let above_ok_min_v_hs = above_min_hs
echo "above_ok_min_v_ls = $&above_ok_min_v_ls"
echo "above_ok_min_v_hs = $&above_ok_min_v_hs"
.endc
.end
